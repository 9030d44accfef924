# dockside-balun

A wideband active-balun PA driver, a hard RF macro for the NB-IoT radio of a wearable patient monitor, on IHP SG13G2 with sg13_hv MOS only. It takes a single-ended 50 ohm input from 0.7 to 2.2 GHz to a balanced 100 ohm output for the external power amplifier, from one supply of 3.0 to 3.6 V over -20 to 85 C. Every figure is untrimmed.

The input stage is a cascoded common-gate/common-source balun. The common-gate device MCG sets the input match through gm + gmb, and the common-source device MCS takes the same input node through a coupling capacitor and gives the inverted path. The two outputs BALP and BALN are AC-coupled to a cascode differential pair on a tail current source, which drives the centre-tapped primary of a lumped output transformer. A series RC from each drain back to its gate is the stability network, and a damping resistor from each pair gate to VBOUT holds the common mode there. A current mirror fed with 100 uA at IREF makes every bias line. Each cascode gate comes from its own ground-referenced replica stack: VBCAS for the common-gate path, VBCSC for the common-source path (over the replica VBCS that also biases MCS, so that MCS sees its replica's drain voltage) and VBOC for the output cascodes. VBOUT, which takes the common-mode step of the coupling capacitors at every change of drive, is driven by a PMOS follower of its replica so that the bias settles within about 80 ns (probe deck at ss_hot on the extracted core, doc/failures.rst).

Two corrections ride on the mirror. Above a knee of 3.05 V the supply knee (balun_knee) takes up to 28% of the tail and lifts VBOC over its floor by about 1.35 V per volt (supply testbench, extracted core with the bias blocks as schematics, `make results` on commit 78437dc; knee 3.032 to 3.066 V at the four corners), so that the output stack stays within its ratings at 3.3 and 3.6 V. Its knee is the balance point of a Brokaw pair of the kit's HBTs whose bases sit on a poly divider of VDD, so it is set by a bandgap voltage and a resistor ratio and not by the sheet resistance. Above about 40 C the hot share (balun_hot), a ptat voltage less a vbe over poly, adds up to a fifth to the tail and to the pair's replica (42.0 mA of tail at ss_hot against 35.4 mA at 27 C, supply testbench of the same runs), because the compression point binds at 85 C and 3.0 V while the stack's stress binds cold.

```
             +------------------------------ balun_core (drawn) ---------------------------------+
 RFIN --+-Cin-+-- MCG (VBCG) -- MCGC (VBCAS) -- RLP -- BALP --Cc-- GP -- MOP -- MOPC (VBOC) -- DP --+-- balun_xfmr -- OUTP
 50 ohm |     |   sink MSRC (VBSRC)                                                           |  CD |   (lumped)     OUTN
       RSH    +-Cs-- MCS (VBCS) -- MCSC (VBCSC) -- RLN -- BALN --Cc-- GN -- MON -- MONC (VBOC) -- DN --+   centre tap to VDD
        |           tail MTAIL (VBTAIL), RC from DP to GP and DN to GN, damping from GP and GN to VBOUT       |
       VSS    +-------------------------------------------------------------------------------------+
 IREF -- balun_bias (current mirror, replicas, VBOUT follower) -- VBCG VBCS VBCAS VBCSC VBOC VBOUT VBTAIL VBSRC
 VDD  -- balun_knee (HBT comparator on a VDD divider) -- cut from VBTAIL, lift of VBOC over its floor VBOCF
 IREF -- balun_hot (ptat less vbe) -- share into VBTAIL and the pair replica VBREF above about 40 C
```

## Pins

| pin | direction | DC level | function |
|---|---|---|---|
| RFIN | input | 0 V (1 kohm to VSS behind the DC block) | single-ended 50 ohm RF input |
| OUTP, OUTN | output | set by the load (floating secondary) | balanced output into 100 ohm differential |
| IREF | input | 1.12 to 1.37 V (headroom testbench, schematic, `make headroom` on commit 78437dc) | sinks the 100 uA reference current from the bench source |
| VDD | supply | 3.0 to 3.6 V | 125.9 mW at 3.3 V, 27 C (quiescent testbench, extracted core, `make results` on commit 78437dc) |
| VSS | ground | 0 V | ground and substrate, on the ground of the source and load with no inductance between them, which the stability needs |

## Blocks

| cell | file | contents |
|---|---|---|
| balun_driver | circuit/balun_driver.sp | top level (RFIN OUTP OUTN IREF VDD VSS), included by every testbench |
| balun_core | circuit/balun_core.sp, layout/balun_core.tcl | balun, output pair, drain MIMs CD, stability and damping networks, bias decoupling; drawn |
| balun_bias | circuit/balun_bias.sp | current mirror, replica stacks, the VBOC floor and its lift resistor, and the VBOUT follower from IREF; schematic |
| balun_knee | circuit/balun_knee.sp | supply knee: HBT comparator on a filtered divider of VDD, sink of the tail replica's current and lift current for VBOC; schematic |
| balun_hot | circuit/balun_hot.sp | ptat core and ptat-less-vbe difference, clipped at zero, into the tail and pair replicas; schematic |
| balun_xfmr | circuit/balun_xfmr.sp | 24 nH centre-tapped primary, 16 nH secondary, coupling 0.75, winding Q 10 at 1.9 GHz; a model |
| balun_driver_model | model/balun_driver.va | Verilog-A model of the whole driver: input resistance, gain with band edges, Rapp AM-AM curve; compiled by OpenVAF (`make model`) |

The datasheet for users of the block is doc/datasheet.rst: pins, operating conditions, every row at every corner with schematic, extracted and model figures, the main curves, the model, what the bulk process forced, absolute maximum ratings and a comparison with published work.

The transformer's winding loss is a DC resistance of top metal (1.5 ohm a primary half, 2 ohm for the secondary) in series with a resistor shunted by 50 nH, so that Q is 10 at 1.9 GHz while the centre tap drops only 26 mV at 17 mA. Q then rises with frequency: 3.7 at 0.7 GHz, 6.6 at 1.24 GHz, 10.0 at 1.9 GHz and 11.6 at 2.2 GHz (transformer testbench at tt on commit 5a6122c, model). With 0.61 pF a drain (0.22 pF MIM, 0.27 pF of the 800 um cascode's drain, 0.12 pF of extracted wiring) it passes 61% of the primary power to the load at 1.9 GHz and presents 315 + j49 ohm between the drains (transformer testbench at tt, `make results` on commit 69c6b08). The primary halves couple at 0.5. The secondary capacitor, a 0.3 pF MIM, sits across the secondary in series with its damping resistor of salicided poly.

The core layout (doc/balun_core_layout.png, drawn by `make layout-png`) is 381 by 280 um. The balun and the 20.6 pF input MIM array sit on the input side, the output pair and cascodes below, in common-centroid groups mirrored about the line between DP and DN, with RLP and RLN interleaved on the axis and the decoupling MIMs down both edges. DP and DN leave on TopMetal2 at the bottom edge.

## Results

The figures come from `make results` on commit 78437dc, which runs every testbench at every corner through `signoff sim`, on the schematic and on the extracted core: Magic's netlist of the drawn core with the fingers of each device merged (`make extracted`), the bias, knee and hot-share blocks as schematics and the transformer as its model. The compression testbench lets the bias settle at every step (a 200 ns reference, then 100 ns steps). doc/datasheet.rst holds the whole table at every corner, with the model's figures beside them. Rows that are missed stand in signoff/pending.

| row | limit | corner | schematic | extracted core |
|---|---|---|---|---|
| lowest gain, 0.7 to 2.2 GHz (dB) | at least 12 | tt | 14.96 | 14.73 |
| | | ss_hot | 11.71 (missed) | 13.05 |
| | | ss_cold | 15.49 | 16.08 |
| | | ff_cold | 15.74 | 15.50 |
| highest S11, 0.7 to 2.2 GHz (dB) | at most -8 | worst | -12.69 (ff_cold) | -9.19 (ss_hot) |
| lowest Mu1 / Mu2, 10 MHz to 10 GHz | above 1 | worst | 1.052 / 1.107 | 1.052 / 1.107 |
| output 1 dB compression at 1.9 GHz (dBm) | at least 10 | tt | 9.48 (missed) | 11.22 |
| | | ss_hot | 8.32 (missed) | 10.50 |
| | | ss_cold | 9.54 (missed) | 11.63 |
| | | ff_cold | 9.67 (missed) | 11.18 |
| power-added efficiency at compression (%), stretch | at least 10 | tt | 6.8 | 10.2 |
| amplitude imbalance, worst of 20 mismatch samples (dB) | at most 1 | worst | 1.32 (ss_hot, missed) | 0.99 (ff_cold) |
| phase error, worst of 20 mismatch samples (deg) | at most 10 | worst | 3.27 (ss_hot) | 3.18 (ff_cold) |
| envelope residual 10 to 100 ns after a burst (%) | at most 2 | worst | 0.016 (ss_cold) | 0.015 (ss_cold) |
| quiescent power (mW) | at most 150 | tt | 125.92 | 125.92 |
| gain of a -25 dBm 1.9 GHz tone after power-up (dB) | at least 12 | tt / worst, ss_hot | 16.19 / 13.35 | 16.93 / 14.45 |
| Verilog-A model against transistors, output 1 dB compression (dB) | at most 1 | worst, ff_cold | 0.198 | 0.145 |
| transformer efficiency at 1.9 GHz (%), own row | at least 60 | worst, ss_hot | 60.6 (model) | 60.6 (model) |
| gain at 1.9 GHz, own row (dB) | at least 18 | tt / worst, ss_hot | 16.23 / 13.38 (missed) | 16.96 / 14.46 (missed) |
| stack Vgd at compression and 3 dB past (V), own rows stack_vgd and cascode_vgd | at most 3.3 | tt / ss_hot / ss_cold / ff_cold | 2.45 / 2.21 / 2.53 / 2.55 | 3.12 / 2.89 / 3.28 / 3.24 |
| stack Vgs (V), own row | at most 3.3 | worst, ss_hot | 2.06 | 2.07 |
| stack Vds (V), own row | at most 4.5 | tt / ss_hot / ss_cold / ff_cold | 3.47 / 3.46 / 3.65 / 3.51 | 4.18 / 4.13 / 4.42 / 4.25 |
| supply knee (V), own row | 3.01 to 3.09 | tt / ss_hot / ss_cold / ff_cold | | 3.046 / 3.066 / 3.044 / 3.032 |
| tail cut by the knee at 3.0 V (%), own row | at most 2 | worst, ss_hot | 0.062 | 0.062 |
| VBOC lift at 3.0 V (mV), own row | at most 10 | worst, ss_hot | 1.11 | 1.11 |
| tail settled after a 1 us supply ramp (ns), own row | at most 4000 | worst, ss_cold | 2261 | 2261 |

The corners are tt (3.3 V, 27 C), ss_hot (3.0 V, 85 C), ss_cold (3.0 V, -20 C) and ff_cold (3.6 V, -20 C), with the kit's worst-case resistors and capacitors at the slow corners and best-case ones at the fast corner. On the extracted core every row of the specification holds at the four corners. The compression point at ss_hot, which missed at 9.57 dBm in revision 3, reads 10.50 dBm with the tail raised to 42 mA by the hot share, and the output stack holds its ratings 3 dB past compression at every corner now that the supply knee cuts the tail and lifts VBOC above 3.05 V. The tightest margins are the stack's gate-to-drain voltage at ss_cold and ff_cold (3.28 and 3.24 V) and the amplitude balance at ff_cold (0.99 dB in the worst of 20 samples, with the samples' mean and spread unchanged from the previous results). The gain at 1.9 GHz (an own row of 18 dB) stays out of reach. The schematic, which carries no wire capacitance and whose many-finger devices have a larger gate conductance than the drawn fingers in the kit's model card, misses more rows, so every row is judged on the extracted core. At points of the ranges outside the corners a row misses: the lowest gain at ss, 85 C with best-case passives (11.53 dB), and the stack's gate-to-drain voltage 3 dB past compression at ff, 85 C, 3.0 V (3.63 V), at tt, 27 C, 3.0 V (3.41 V) and at tt, 85 C, 3.3 V. Both rows are listed in signoff/pending, and the cases at 3.0 V are described in doc/crossings.rst, with the headroom of every signal-path device; the transformer tolerance set is in doc/xfmr_tolerance.rst, and the design failures and attempts in doc/failures.rst.

CPU time of one run at tt on this project's machine, ngspice on one thread a run, each testbench started with `signoff sim` while seven others ran beside it (balance runs its 20 samples on several cores and gives their sum):

| testbench | commit c099085, finger by finger, 20 ns steps | commit 756379f, merged fingers, settled steps |
|---|---|---|
| sparam | 12.4 s | 5.6 s |
| balance, 20 samples | 73.3 s | 16.8 s |
| transformer | 1.9 s | 1.6 s |
| compression | 1232 s | 253 s |
| burst | 234 s | 23.0 s |
| quiescent | 57.6 s | 9.4 s |
| function | 192 s | 19.6 s |
| model | 331 s | 129 s |

The whole CI run, `.ci/run` in a fresh clone of commit 3d4a243 with an empty HOME, took 404 s of wall time and 34.3 minutes of CPU (user time) on this 8-core machine, with both configurations whole and the four planted faults: balun_core SIGNOFF PASS, balun_driver SIGNOFF OPEN with 22 of 25 spec items met and every failing row on the pending list. A small simulation of another block ran beside it. On commit f89d3e8, on a machine whose runs are about 1.6 times slower (the quiescent testbench alone at tt takes 15.2 s), `.ci/run` in a fresh clone with nothing beside it took 601 s of wall time and 57.4 minutes of CPU, with the same verdicts. The compression testbench took 220 to 280 s a corner and the model testbench 170 to 220 s, in wall time with the runs sharing the cores (run folders of that CI run). On commit 3d6ed18 the same run took 91 minutes of CPU, because the knee's 84 HBTs and the hot share's 10 enlarged the matrix of every transient; the knee now has 17 and the hot share 3, the compression sweep is shorter and the two stepped-tone decks use ngspice's KLU solver (doc/failures.rst).

## Use

`make check` runs the tests of the measurement code, draws the core (`make layout`), extracts it and merges the fingers of each device (`make extracted`), runs `signoff run` on signoff/balun_core.toml (DRC, LVS, Magic's extraction and its one row) and on signoff/balun_driver.toml (every row on the merged netlist of the extracted core), then prints signoff/pending. `make bench BENCH=compression CORNER=ss_hot` runs one testbench at one corner. `make crossings` runs the sparam, balance and supply testbenches at the crossings of the ranges that the four corners leave out, and the compression and function testbenches at the two hot ones and at ss_cold_3v6, and `make headroom` prints the headroom of the signal-path devices on the schematic at the four corners and the four crossings; both are outside CI and recorded in doc/crossings.rst. `make layout-png` redraws doc/balun_core_layout.png. `make xfmr-tolerance`, outside CI, runs the sparam and compression testbenches at ss_hot over the transformer's tolerance set and writes doc/xfmr_tolerance.rst.

`make model` compiles the Verilog-A model with OpenVAF into build/model/balun_driver.osdi, which the model testbench loads. Outside CI, `make results` runs every testbench at every corner on the schematic and on the extracted core and writes the datasheet's tables (doc/results.rst, doc/stress.rst, doc/model_fit.rst), `make plots` draws its curves (doc/plot_*.png) from the same runs, `make model-sweep` fits the model at the four corners and sweeps it alone over the band (doc/model_sweep.txt and doc/model_sweep.png), and `make body-effect` tabulates the body effect of the signal-path devices (doc/body_effect.txt).

Planted faults, each applied by signoff to a copy of the project:

| fault | slip | caught by |
|---|---|---|
| tests/faults/bias_lines_swapped.patch | VBCG and VBCS swapped at the top level | function row, tone gain 4.8 to 8.5 dB over the corners (function testbench, extracted core, signoff run on commit 93f1b7f) |
| tests/faults/tail_replica_two_fingers.patch | tail replica drawn with two fingers, tail current halved | gain row, 11.57 dB at ss_hot (sparam testbench, extracted core, signoff run on commit 93f1b7f) |
| tests/faults/knee_divider_digits_swapped.patch | the knee divider's lower resistor typed 276 um for 267 um | knee row, 2.948 to 2.998 V at the four corners (supply testbench, `signoff sim` on a patched copy of the slimmed knee) |
| tests/faults/gn_tower_on_gp.patch | the GN gate tower's via dropped on GP in the layout | LVS of balun_core |

The project needs `signoff`, the sign-off command installed on the design machines, together with ngspice, OpenVAF, Magic, Netgen, KLayout, Tcl and the IHP SG13G2 PDK under `$PDK_ROOT`, and gnuplot for the plots. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

| folder | contents |
|---|---|
| circuit/ | hand-written SPICE, one block a file |
| layout/ | Magic Tcl script that draws balun_core, the finger merge of its extracted netlist, and the KLayout script of its picture |
| benches/ | ngspice testbenches, one a figure group, and the configurations of the crossings and the headroom runs |
| measure/ | Tcl that turns waveforms into compression, stress, efficiency, burst and tone figures, and fits the model |
| model/ | the Verilog-A model and the generator of its sweep over the band |
| tests/ | tests of measure/ and of the finger merge (`tclsh tests/run.tcl`), hand-written inputs in tests/cases/, planted faults in tests/faults/ |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| doc/ | datasheet with its generated tables and plots, design review, design failures, crossings and the layout picture |
