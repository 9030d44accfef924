# dockside-balun

A wideband active-balun PA driver, a hard RF macro for the NB-IoT radio of a wearable patient monitor, on IHP SG13G2 with sg13_hv MOS only. It takes a single-ended 50 ohm input from 0.7 to 2.2 GHz to a balanced 100 ohm output for the external power amplifier, from one supply of 3.0 to 3.6 V over -20 to 85 C. Every figure is untrimmed.

The input stage is a cascoded common-gate/common-source balun. The common-gate device MCG sets the input match through gm + gmb, and the common-source device MCS takes the same input node through a coupling capacitor and gives the inverted path. The two outputs BALP and BALN are AC-coupled to a cascode differential pair on a tail current source, which drives the centre-tapped primary of a lumped output transformer. A series RC from each drain back to its gate is the stability network, and a damping resistor from each pair gate to VBOUT holds the common mode there. A current mirror fed with 100 uA at IREF makes every bias line. Each cascode gate comes from its own ground-referenced replica stack: VBCAS for the common-gate path, VBCSC for the common-source path (over the replica VBCS that also biases MCS, so that MCS sees its replica's drain voltage) and VBOC for the output cascodes. VBOUT, which takes the common-mode step of the coupling capacitors at every change of drive, is driven by a PMOS follower of its replica so that the bias settles within about 80 ns.

```
             +------------------------------ balun_core (drawn) ---------------------------------+
 RFIN --+-Cin-+-- MCG (VBCG) -- MCGC (VBCAS) -- RLP -- BALP --Cc-- GP -- MOP -- MOPC (VBOC) -- DP --+-- balun_xfmr -- OUTP
 50 ohm |     |   sink MSRC (VBSRC)                                                           |  CD |   (lumped)     OUTN
       RSH    +-Cs-- MCS (VBCS) -- MCSC (VBCSC) -- RLN -- BALN --Cc-- GN -- MON -- MONC (VBOC) -- DN --+   centre tap to VDD
        |           tail MTAIL (VBTAIL), RC from DP to GP and DN to GN, damping from GP and GN to VBOUT       |
       VSS    +-------------------------------------------------------------------------------------+
 IREF -- balun_bias (current mirror, schematic) -- VBCG VBCS VBCAS VBCSC VBOC VBOUT VBTAIL VBSRC
```

## Pins

| pin | direction | DC level | function |
|---|---|---|---|
| RFIN | input | 0 V (1 kohm to VSS behind the DC block) | single-ended 50 ohm RF input |
| OUTP, OUTN | output | set by the load (floating secondary) | balanced output into 100 ohm differential |
| IREF | input | 1.12 to 1.37 V (headroom testbench, schematic, `make headroom` on commit 214ec4d) | sinks the 100 uA reference current from the bench source |
| VDD | supply | 3.0 to 3.6 V | 148.7 mW at 3.3 V, 27 C (quiescent testbench, extracted core, CI run on commit 214ec4d) |
| VSS | ground | 0 V | ground and substrate |

## Blocks

| cell | file | contents |
|---|---|---|
| balun_driver | circuit/balun_driver.sp | top level (RFIN OUTP OUTN IREF VDD VSS), included by every testbench |
| balun_core | circuit/balun_core.sp, layout/balun_core.tcl | balun, output pair, drain MIMs CD, stability and damping networks, bias decoupling; drawn |
| balun_bias | circuit/balun_bias.sp | current mirror, replica stacks and the VBOUT follower from IREF; stays schematic |
| balun_xfmr | circuit/balun_xfmr.sp | 24 nH centre-tapped primary, 16 nH secondary, coupling 0.75, winding Q 10 at 1.9 GHz; a model |
| balun_driver_model | model/balun_driver.va | Verilog-A model of the whole driver: input resistance, gain with band edges, Rapp AM-AM curve; compiled by OpenVAF (`make model`) |

The datasheet for users of the block is doc/datasheet.rst: pins, operating conditions, every row at every corner with schematic, extracted and model figures, the main curves, the model, what the bulk process forced, absolute maximum ratings and a comparison with published work.

The transformer's winding loss is a DC resistance of top metal (1.5 ohm a primary half, 2 ohm for the secondary) in series with a resistor shunted by 50 nH, so that Q is 10 at 1.9 GHz while the centre tap drops only 26 mV at 17 mA. Q then rises with frequency: 3.7 at 0.7 GHz, 6.6 at 1.24 GHz, 10.0 at 1.9 GHz and 11.6 at 2.2 GHz (transformer testbench at tt on commit 5a6122c, model). With 0.6 pF a drain it passes 61% of the primary power to the load at 1.9 GHz and presents 313 + j54 ohm between the drains. The primary halves couple at 0.5. The secondary capacitor, a 0.3 pF MIM, sits across the secondary in series with its damping resistor of salicided poly.

The core layout (doc/balun_core_layout.png, drawn by `make layout-png`) is 286 by 280 um. The balun and the 20.6 pF input MIM array sit on the input side, the output pair and cascodes below, in common-centroid groups mirrored about the line between DP and DN, with RLP and RLN interleaved on the axis and the decoupling MIMs down both edges. DP and DN leave on TopMetal2 at the bottom edge.

## Results

The extracted figures come from the whole sign-off run (`make check`, the CI command) on commit 7869fd8, with the core extracted from its layout, the bias as schematic and the transformer as its model, and the schematic figures from `signoff sim` runs of the same testbenches with `--schematic` on commit 5a6122c, whose circuit is the same. The balance on the schematic and the model rows come from `make results` on commit ec17d72, which repeats every testbench at every corner on the schematic and on the extracted core and reproduced the extracted figures of the sign-off run. doc/datasheet.rst holds the whole table at every corner, with the model's figures beside them. The schematic no longer carries estimated wire capacitance, so it is lighter than the layout. Rows that are missed stand in signoff/pending.

| row | limit | corner | schematic | extracted core |
|---|---|---|---|---|
| lowest gain, 0.7 to 2.2 GHz (dB) | at least 12 | tt | 14.55 | 14.31 |
| | | ss_hot | 11.77 (missed) | 12.31 |
| | | ss_cold | 15.46 | 15.54 |
| | | ff_cold | 15.47 | 15.26 |
| highest S11, 0.7 to 2.2 GHz (dB) | at most -8 | worst | -12.74 (ff_cold) | -9.15 (ss_hot) |
| lowest Mu1 / Mu2, 10 MHz to 10 GHz | above 1 | worst | 1.052 / 1.107 | 1.052 / 1.107 |
| output 1 dB compression at 1.9 GHz (dBm) | at least 10 | tt | 10.08 | 11.63 |
| | | ss_hot | 8.44 (missed) | 10.17 |
| | | ss_cold | 9.83 (missed) | 11.46 |
| | | ff_cold | 10.37 | 11.93 |
| power-added efficiency at compression (%), stretch | at least 10 | tt | 6.6 | 9.4 (missed, stretch) |
| amplitude imbalance, worst of 20 mismatch samples (dB) | at most 1 | tt / ss_hot / ss_cold / ff_cold | 1.04 / 1.28 / 1.24 / 1.01 (missed) | 0.48 / 0.60 / 0.52 / 0.62 |
| phase error, worst of 20 mismatch samples (deg) | at most 10 | worst | 2.64 (ss_hot) | 2.35 (ff_cold) |
| envelope residual 10 to 100 ns after a burst (%) | at most 2 | worst, ff_cold | | 0.017 |
| quiescent power (mW) | at most 150 | tt | 148.7 | 148.7 |
| gain of a -25 dBm 1.9 GHz tone after power-up (dB) | at least 12 | tt / worst, ss_hot | | 16.03 / 13.50 |
| transformer efficiency at 1.9 GHz (%), own row | at least 60 | worst, ss_hot | 60.6 (model) | 60.6 (model) |
| Verilog-A model against transistors, output 1 dB compression (dB) | at most 1 | worst | 0.115 (ff_cold) | 0.048 (ss_cold) |
| gain at 1.9 GHz, own row (dB) | at least 18 | tt / worst, ss_hot | 15.67 / 12.97 (missed) | 16.07 / 13.55 (missed) |
| output cascode Vgd 3 dB past compression (V), own row | at most 3.3 | tt | 3.34 (missed) | 3.88 (missed) |
| | | ss_hot | 2.41 | 2.90 |
| | | ss_cold | 2.95 | 3.52 (missed) |
| | | ff_cold | 3.89 (missed) | 4.36 (missed) |

The corners are tt (3.3 V, 27 C), ss_hot (3.0 V, 85 C), ss_cold (3.0 V, -20 C) and ff_cold (3.6 V, -20 C), with the kit's worst-case resistors and capacitors at the slow corners and best-case ones at the fast corner. The extracted core meets every locked transistor row at the four corners. On the schematic the lowest gain misses at ss_hot, the compression point at ss_hot and ss_cold, and the amplitude balance in its worst mismatch sample at every corner, because the extracted drain capacitance (about 90 fF a drain in the netlist of `signoff extract`) moves the transformer's tuning down and raises its impedance. With no mismatch the schematic reads up to 0.94 dB of amplitude error at ss_hot, against 0.26 dB on the extracted core (balance testbench, commit 11bf301). At ss_hot the balun and the output stage share the compression at the crossing (-0.64 dB and -0.65 dB), while at the other corners the output stage takes most of it.

The output cascodes' gate-to-drain voltage 3 dB past compression is over their 3.3 V rating at tt, ss_cold and ff_cold, where the drains peak near 6.8 V (ff_cold). The largest drain-to-source voltage of MOPC and MONC there is 5.4 V, and the drain junctions see at most the 6.8 V peak to the substrate. The balance at the crossings of the ranges and the headroom of every signal-path device are in doc/crossings.rst, and the design failures and the attempts on the open rows in doc/failures.rst.

CPU time of one run on the extracted core, ngspice on one thread, from `signoff sim` runs on commit 5b46c70 (the final circuit but for a wider tail level diode, 160 um against 120 um): sparam 4.9 s, balance 1.6 s a sample, compression 630 to 670 s, burst 110 to 119 s, quiescent 22 s, function 82 to 89 s, transformer 0.8 s. The model testbench took 183 s of CPU at tt on commit afc2890 (177 to 184 s of wall time a corner in the parallel runs of `make results` on commit ec17d72), within its budget of 4 minutes. The whole CI run took 14 minutes on 8 cores (828 s wall, `.ci/run` in a fresh clone of commit 214ec4d with an empty HOME, with the model testbench at the four corners and three planted faults). On the schematic the compression testbench takes 45 to 48 s, because Magic extracts every finger as a device (500 transistors against 10 in the core's schematic). The compression time is over the design budget of 3 minutes a corner.

## Use

`make check` runs the tests of the measurement code, draws the core (`make layout`), extracts it and merges the fingers of each device (`make extracted`), runs `signoff run` on signoff/balun_core.toml (DRC, LVS, Magic's extraction and its one row) and on signoff/balun_driver.toml (every row on the merged netlist of the extracted core), then prints signoff/pending. `make bench BENCH=compression CORNER=ss_hot` runs one testbench at one corner. `make crossings` runs the sparam and balance testbenches at the crossings of the ranges that the four corners leave out, and the compression and function testbenches at the two hot ones, and `make headroom` prints the headroom of the signal-path devices on the schematic at the four corners and the four crossings; both are outside CI and recorded in doc/crossings.rst. `make layout-png` redraws doc/balun_core_layout.png. `make xfmr-tolerance`, outside CI, runs the sparam and compression testbenches at ss_hot over the transformer's tolerance set and writes doc/xfmr_tolerance.rst.

`make model` compiles the Verilog-A model with OpenVAF into build/model/balun_driver.osdi, which the model testbench loads. Outside CI, `make results` runs every testbench at every corner on the schematic and on the extracted core and writes the datasheet's tables (doc/results.rst, doc/stress.rst, doc/model_fit.rst), `make plots` draws its curves (doc/plot_*.png) from the same runs, `make model-sweep` fits the model at the four corners and sweeps it alone over the band (doc/model_sweep.txt and doc/model_sweep.png), and `make body-effect` tabulates the body effect of the signal-path devices (doc/body_effect.txt).

Planted faults, each applied by signoff to a copy of the project:

| fault | slip | caught by |
|---|---|---|
| tests/faults/bias_lines_swapped.patch | VBCG and VBCS swapped at the top level | function row, tone gain 6.33 dB at tt (function testbench, extracted core, commit 214ec4d with the patch) |
| tests/faults/tail_replica_two_fingers.patch | tail replica drawn with two fingers, tail current halved; the model's fitted gain and saturation level fall | gain row, 10.85 dB at ss_hot (sparam testbench, extracted core, commit 214ec4d with the patch) |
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
