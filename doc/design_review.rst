Design review
=============

The plan was reviewed four times: before any circuit existed, by hand calculation from the process specification and the kit's model cards, after the first cut, from its netlists, operating points and waveforms, after the drawn core and the model, from the landed design, its testbenches and longer compression runs, and after the settled compression testbench, from the landed netlists, attempts and corner cards. Each finding below gives the case that failed, its severity, what was changed, and the testbench or run that now covers it. Results quoted here come from the runs named in the README (extracted core unless the row says schematic). Sizing steps and the attempts on open rows are in doc/failures.rst.

Before the first cut
--------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - 1
     - The balance condition left out the body transconductance of the common-gate device and the divider of the coupling capacitor into the common-source device. With gmb/gm near 0.2 and a 2 pF coupling capacitor the planned sizes gave 0.6 to 1.8 dB of amplitude error at tt.
     - high
     - Sized from gm(MCS) k RLN = (1 + eta) gm(MCG) RLP, with 2.75 pF of coupling capacitance into MCS, and trimmed on the balance testbench with no mismatch at the corners and crossings (MCS at 235 um). An 80 fF capacitor on the common-gate cascode node matches its pole to the common-source path.
     - balance testbench, 20 mismatch samples at every corner
   * - 2
     - A current imbalance of the balun is common mode, and the output pair rejects common mode, so the imbalance is magnified at BALP and BALN by the ratio of common-mode to differential impedance there.
     - high
     - 2 kohm damping resistors from GP and GN to the decoupled VBOUT. Halving them moved the largest error with no mismatch by under 0.04 dB at every corner (balance testbench, schematic of commit 11bf301 with only that change), so they were kept.
     - balance testbench
   * - 3
     - The output branch stacks three devices and the half winding drops DC, so at 3.0 V and ss_hot the planned swing clipped near +9.7 dBm.
     - high
     - The half winding carries its DC through 1.5 ohm (26 mV), VBOC comes from a replica stack (A1), and the tail and cascodes are wide. The compression testbench prints the lowest drain voltage 3 dB past compression.
     - compression testbench at every corner
   * - 4
     - The first transformer passed much less transimpedance at 0.7 GHz than at 1.9 GHz, so a mid-band gain budget hid a miss at the low band edge.
     - high
     - The gain is printed at 0.7, 1.24, 1.9 and 2.2 GHz, and the transformer testbench prints the transimpedance at the same points. The low edge binds at ss_hot on the extracted core.
     - sparam and transformer testbenches
   * - 5
     - With the cascode gate from replicas, ff_cold at 3.6 V driven past compression puts more than 3.3 V from gate to drain on the output cascodes.
     - high
     - Output cascodes at L = 0.6 um. The case holds with the transformer as built: project rows hold the gate-to-drain voltage of the stack to 3.3 V and its drain-to-source voltage to 4.5 V at compression and 3 dB past it, and they are missed at tt and ff_cold and pending (C1).
     - compression testbench, cascode_vgd and stack rows
   * - 6
     - The input node carries 0.55 to 0.75 pF, and a 10 pF DC block alone limits S11 at 0.7 GHz.
     - medium
     - 20.6 pF DC block in 30 um MIM units with the bottom plates on RFIN.
     - sparam testbench at every corner
   * - 7
     - Drain capacitances sit in series across the primary, so the planned primary tuning did not add up.
     - medium
     - A MIM CD from each drain to VSS tunes the primary together with the drains' own capacitance, counted beside CD in the core's netlist (C3).
     - sparam and transformer testbenches
   * - 8
     - Behind a series DC block, S11 at 10 MHz is 0.998, so Mu2 rests on rounding.
     - medium
     - 1 kohm RSH from RFIN to VSS. The same case at 10 GHz, where the secondary tuning shorts the output, is held by a damping resistor in series with the secondary capacitor.
     - sparam testbench, which prints Mu2 at 10 MHz
   * - 9
     - The model bench and the faults repeat the slow transients at every corner, so CI would take far longer than planned.
     - medium
     - The circuit faults are aimed at the function and sparam testbenches and the layout fault at LVS. The driver is simulated on a merged netlist of the drawn core (C2). CPU time of each testbench is recorded in the README.
     - CI log
   * - 10
     - Arithmetic slips in the gain and efficiency budgets.
     - low
     - Budgets recomputed.
     - none needed
   * - R1
     - At the worst corner the gain at 1.9 GHz leaves the input near -3 dBm at the compression point, which needs more signal current than the common-gate device carries, so the balun compresses before the output stage.
     - high
     - The case holds in part. At ss_hot the balun and the output stage share the compression almost equally (B2). The project's gain_1g9 row of 18 dB stays missed and pending.
     - compression testbench (stage shares), gain_1g9 row

After the first cut
-------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - A1
     - The output cascode gate was a drop of 0.32 V below VDD, which at ss_hot left MOP 0.1 V above saturation and cost most of the gain there.
     - high
     - VBOC is its own line from a replica of MOPC on a diode level that follows the threshold and overdrive of the stack below it (2.42 V at ff_cold, 2.83 V at ss_hot, headroom testbench). Every cascode gate is ground-referenced. MOP keeps 0.10 to 0.20 V above saturation at every corner and crossing (schematic, `make headroom`).
     - `make headroom`; sparam gain rows
   * - A2
     - The first-cut transformer presented about 570 ohm at 1.9 GHz and passed about half the power, so the drains swung to 5.3 V at +7.5 dBm.
     - high
     - 24 nH centre-tapped primary and 16 nH secondary, 61% of the primary power to the load at 1.9 GHz, 313 + j54 ohm between the drains. The 150 to 200 ohm target was tried and lost gain and compression together (doc/failures.rst, attempt 1).
     - transformer testbench (efficiency and Q at 0.7, 1.24, 1.9 and 2.2 GHz); compression testbench
   * - A3
     - The flat gain rested on opposed slopes of the balun and the output stage, so the lowest gain moved between band edges with the corner.
     - medium
     - The slopes remain opposed, and the binding edge is 0.7 GHz at ss_hot on the extracted core. The gain at the four band points is printed at every corner.
     - sparam testbench
   * - A4
     - Devices sat at the saturation edge (the tail 16 mV above at ff, 85 C, 3.0 V).
     - medium
     - A headroom testbench prints Vds minus the saturation voltage of the ten signal-path devices. The smallest is 0.107 V (MTAIL at ff_hot_3v0, 0.108 V on MOP at ss_hot) over the four corners and four crossings (schematic, `make headroom` on commit 756379f).
     - `make headroom`, recorded in doc/crossings.rst
   * - A5
     - The stress figures were taken at the end of a sweep 7 to 8 dB past compression, which described no operating condition.
     - medium
     - The compression testbench interpolates them at the input compression point and 3 dB past it, and fails if the sweep does not reach that point. The cascode_vgd and stack rows hold them there.
     - compression testbench; tests/compression_test.tcl
   * - A6
     - At the hot crossings with best-case passives the amplitude error was 1.9 to 2.0 dB with no mismatch, because MCS sat 0.05 V above saturation under a cascode on VBCG.
     - high
     - MCS and MCSC have their own replica stack (VBCS, VBCSC), and MCS keeps 0.54 V or more above saturation. With no mismatch the largest error on the extracted core is 0.35 dB (ff_cold) at the four corners and 0.49 dB at the crossings (doc/crossings.rst). The schematic, which has no wire estimates, reads up to 0.94 dB at ss_hot, so the balance is judged on the extracted core.
     - balance testbench at the crossings (`make crossings`); `make headroom`
   * - A7
     - The drain-to-gate RC (5 kohm, 15 fF) cost 1.3 dB at 1.9 GHz while the lowest Mu sat at the analysis edges.
     - medium
     - 20 kohm and 6 fF, the smallest MIM the generator draws. Mu1 and Mu2 are the same with and without the network (1.052 and 1.114 at tt, sparam testbench, schematic of commit 11bf301 with only the network removed).
     - sparam testbench
   * - B1
     - A transformer tuned near 1.1 GHz with 2 pF across the secondary would pass only 36% at 1.9 GHz.
     - high
     - 0.3 pF across the secondary with its damping resistor.
     - transformer testbench
   * - B2
     - The balun compresses first at ss_hot, because the common-gate device carries as much signal as bias current.
     - high
     - The compression testbench prints each stage's share at the crossing. On the settled extracted core at ss_hot the balun gives -0.59 dB and the output stage -0.66 dB, and op1db is +9.57 dBm, under the row (C2).
     - compression testbench
   * - B3
     - With VBOC near 2.2 V MOP has no margin at ss_hot, and +10 dBm at ss_hot has none on paper.
     - high
     - VBOC from the replica, wide tail and cascodes, the half winding's DC resistance cut to 1.5 ohm, and the tail raised to 36.2 mA at tt (headroom testbench) within the 150 mW there.
     - compression testbench at ss_hot; `make headroom`
   * - B4
     - The transformer alone does not lift the compression point, because the balun and the pair's input compress together.
     - high
     - Gain and compression were judged together at every attempt (doc/failures.rst). The transformer's impedance is set high, as the case suggests, and the stress that follows is the open cascode_vgd row.
     - compression testbench with stage shares; sparam gain rows

After the drawn core and the model
----------------------------------

Findings C1 to C7 come from the landed design of revision 2, D1 and D2 from the review of plan revision 3. D3 and D4 concern the gain steps and power-down, which are not built. Runs are on the extracted core at commit 756379f (`make results`, `signoff sim`) unless the row names the commit of an attempt.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - C1
     - The output cascodes pass their 3.3 V gate rating below compression at ff_cold, and 3 dB past it see 4.2 V gate to drain and 5.3 V drain to source.
     - high
     - The compression testbench prints Vgs, Vgd and Vds of MOP, MON, MOPC and MONC at compression and 3 dB past, and project rows hold them (stack_vgd, stack_vgs, stack_vds, cascode_vgd). Settled, the stack holds at ss_hot and ss_cold and misses at tt (3.55 V, 4.69 V) and ff_cold (4.07 V, 5.12 V). A capacitive share costs 3 to 5 dB of compression. A lower tail with a higher cascode gate, set at each corner, holds every stack row at tt and ff_cold. The generator that makes them from the supply is not built, and the rows are pending (doc/failures.rst).
     - compression testbench at every corner; doc/attempts/stack_*.md
   * - C2
     - The compression testbench stepped every 20 ns against bias networks of 12 to 50 ns and read 0.6 dB high at ss_hot.
     - high
     - VBOUT from a PMOS follower of its replica and a 3.3 kohm gate feed for MCS, so the output settles to 0.01 dB about 80 ns into a step. The testbench holds a 300 ns reference and 100 ns steps. 200 ns steps move op1db at ss_hot by 0.001 dB (9.574 and 9.575 dBm). The model testbench's sweep holds the same steps. Settled, op1db misses at ss_hot (9.57 dBm) and is pending.
     - compression testbench, run once at 100 and 200 ns at ss_hot (doc/failures.rst)
   * - C3
     - The binding rows at ss_hot rested on extracted drain capacitance and had 0.17 to 0.31 dB of margin.
     - high
     - The drain capacitance is counted beside CD (0.22 pF MIM, 0.18 pF of MOPC's drain and 0.09 pF of wiring, about 0.49 pF a drain at tt). The 0.5 dB design target is not reached: the lowest gain at ss_hot is 12.30 dB and op1db 9.57 dBm. The transformer tolerance set is run by `make xfmr-tolerance` (doc/xfmr_tolerance.rst).
     - sparam and compression at ss_hot; `make xfmr-tolerance`
   * - C4
     - At ss, 3.0 V, 85 C with best-case passives the lowest gain is 10.82 dB.
     - medium
     - Rerun on the revision 3 layout: 10.81 dB and 9.62 dBm, still listed. The lowest gain at ss_hot is 11.55 dB with IREF at 80 uA and 12.04 dB at 120 uA (sparam testbench, extracted core, commit 9313913, 12.23 dB at 100 uA there). The datasheet states both beside the operating conditions.
     - `make crossings` (doc/crossings.rst); datasheet
   * - C5
     - Power-down would put the drains at VDD with the cascode gates low.
     - medium
     - Not built. Power-down comes with the modes, and signoff/pending lists its row.
     - signoff/pending
   * - C6
     - Gain steps in the output cascodes would put 3.6 V across an off segment's oxide.
     - medium
     - Not built. The gain steps come with the modes, in the balun's cascodes.
     - signoff/pending
   * - C7
     - Capping the secondary capacitance at 0.3 pF kept the transformer far from its 77% bound.
     - high
     - The transformer testbench prints the bound (76.7%) and the efficiency over the drain resistance beside the efficiency. Judged with the transimpedance at 0.7 GHz held, the best secondary found (13 nH with 0.47 pF) gives 62.9% against 61.2% (transformer testbench at tt, commit 9313913, model), and in the whole driver it costs 0.45 dB of gain at 2.2 GHz for 0.03 dB of compression at ss_hot, so the committed secondary is kept.
     - transformer testbench; doc/attempts/op1db_secondary_13n.md
   * - D1
     - A cascode gate that follows a third of its drain hands the trough to MOP at ss_hot.
     - high
     - Confirmed on the extracted core: a share from 0.5 or 1.0 pF at the gate took op1db at tt to 6.24 and 8.07 dBm. The share is not used.
     - doc/attempts/stack_cascode_gate_share.md
   * - D2
     - A more efficient secondary costs transimpedance at 0.7 GHz, where the gain binds at ss_hot.
     - high
     - Secondaries are judged at constant transimpedance at 0.7 GHz (C7). Margin was sought in the balun's gain at the low edge: PMOS sources beside the balun loads raise the lowest gain at ss_hot to 12.81 dB, but op1db there falls to 9.40 dBm, because the balun's input current sets it. Not kept.
     - doc/attempts/op1db_*.md

The review's lesser points: the RF model cards move every figure by under 0.1 dB (doc/failures.rst); the model testbench fits and compares on the same settled steps and reads the transistors' compression point within 0.01 dB of the compression testbench at every corner; the crossings were rerun on the revision 3 layout; the compression testbench takes about 4 minutes of CPU a corner on the merged netlist against 20 minutes for the finger-by-finger one (README).

After the settled compression testbench
---------------------------------------

Findings E1 to E3 come from the landed design of revision 3, E4 to E8 from the review of plan revision 4. Figures are from `make results` on commit 78437dc with the extracted core (merged netlist of `make extracted`), the bias, knee and hot-share blocks as schematics and the transformer as its model, unless the row names another run; the probes are described in doc/failures.rst.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - E1
     - The op1db row missed at ss_hot (9.57 dBm), shared by the balun and the output stage.
     - high
     - More tail current at 85 C: balun_hot adds a ptat-less-vbe share to the tail and pair replicas above about 40 C (tail 42.0 mA at ss_hot against 35.4 mA at 27 C, supply testbench), MTAIL at 2800 um and MOPC and MONC at 800 um keep MOP and MTAIL 0.1 V above saturation. op1db at ss_hot is 10.50 dBm (balun share -0.62 dB, output stage -0.63 dB) and the lowest gain 13.05 dB, at the 10.5 dBm design target. The adaptive tail and the larger overdrive were not needed.
     - compression testbench at every corner, shares printed
   * - E2
     - The stack rows missed at tt and ff_cold; no circuit made the hand-set levels from the supply.
     - high
     - balun_knee cuts the tail replica above 3.05 V (20% at 3.3 V, capped near 28% from about 3.45 V) and lifts VBOC by about 1.35 V/V over its floor. Largest gate-to-drain voltage 3.12 V at tt and 3.24 V at ff_cold, largest drain-to-source 4.42 V (ss_cold).
     - stack rows at every corner; supply testbench
   * - E3
     - A bias that follows the supply turns supply changes into gain and compression changes.
     - medium
     - At tt the lowest gain moves by 0.12 dB and op1db from 11.46 to 10.78 dBm between 3.0 and 3.6 V, and the supply current from 44.3 to 35.8 mA (`signoff sim --at vdd=3.0,3.6` on commit 78437dc, doc/crossings.rst). With a -10 dBm tone at tt, 100 ns supply steps move the gain by up to +0.11 dB (to 3.6 V) and -0.55 dB for about 0.1 us (to 3.0 V), and it settles within 0.01 dB about 1 us after each step (supply step testbench, datasheet).
     - supply testbench; the runs at 3.0 and 3.6 V and benches/supply_step.sp, once outside CI
   * - E4
     - A knee made from IREF through poly moves about +/-0.3 V with the sheet resistance.
     - high
     - The knee is the balance voltage of a Brokaw pair of the kit's HBTs whose bases sit on a poly divider of VDD, so it is set by a bandgap voltage and a resistor ratio. It reads 3.032 to 3.066 V at the four corners, and 3.012 to 3.089 V over 30 mismatch samples at tt.
     - knee row at every corner; supply testbench at the crossings
   * - E5
     - At 3.6 V the tail alone has a window of about 29 to 35% cut between the gate rating and the op1db row.
     - high
     - Most of the relief comes from VBOC (0.79 V of lift at ff_cold), the cut is capped near 28%, and op1db at ff_cold is 11.18 dBm with 3.24 V gate to drain.
     - compression at ff_cold; ss_cold_3v6 in `make crossings`
   * - E6
     - VBOC = max(floor, alpha VDD) fits no single alpha.
     - medium
     - VBOC is its floor plus the knee's lift current through 2.15 kohm (poly against the knee's poly, so the slope is a resistor ratio). The lift at 3.0 V is 0.7 to 1.1 mV at the corners.
     - vboc_lift_3v0 row
   * - E7
     - Fixed PMOS sources beside the balun loads would break the gain steps.
     - high
     - No PMOS sources are used; the balun is unchanged.
     - none needed
   * - E8
     - More current in MCG at the same gm + gmb leaves MCG and MCGC under 0.1 V of headroom.
     - high
     - The balun's current is unchanged, so the case does not arise; its share at ss_hot stays at -0.62 dB.
     - headroom testbench (`make headroom`)
   * - F1
     - As built: a tail raised at 3.0 V, the fix that E1 proposed, takes ss_cold (3.0 V, -20 C) to 3.62 V gate to drain and 4.85 V drain to source with 22% more tail (probe on commit 7ca4442), and the knee cannot act at 3.0 V.
     - high
     - The extra tail follows temperature instead (balun_hot, zero at 27 C and below). ss_cold reads 3.28 V and 4.42 V.
     - stack rows at ss_cold
   * - F2
     - As built: the knee's comparator tripped during power-up at 3.0 V and held the cut on for about 2 us, because its mirror gate charged from 1 uA after the cascodes came up.
     - medium
     - The unit side's cascode follower is fed from the mirror, so the unit side cannot pull the output down before the mirror conducts. The tail settled 0.01 to 1.55 us after a 1 us supply ramp with 40 HBTs a side, and settles 1.90 to 2.26 us after it with 8 a side (F3).
     - startup testbench, tail_startup row
   * - F3
     - As built: the knee's 84 HBTs and the hot share's 10 made CI take 91 minutes of CPU against the plan's 40.
     - medium
     - 8 HBTs a side, one in the bias branch, one eight-emitter device in the hot share's pair, the knee retuned. The knee's mismatch sigma rises from 12.0 to 18.2 mV at tt. The compression testbench steps from -8 to +1 dBm with 150 ns references, and it and the model testbench use KLU. `.ci/run` on a fresh clone of commit 3d4a243 takes 34.3 minutes of CPU.
     - CI run; supply testbench with 30 samples
   * - F4
     - As built: with the steps doubled, op1db at ss_hot moved by 0.032 dB, because VBOC sat behind the 21.5 kohm lift resistor (about 150 ns).
     - high
     - Lift resistor 2.15 kohm with ten times the lift and return currents, floor replica at twice its current. Doubled steps now move op1db at ss_hot by 0.001 dB (10.502 and 10.503 dBm, `signoff sim` on copies of commit 78437dc).
     - compression testbench, once with doubled steps
   * - F5
     - As built: at tt with VDD at 3.0 V, 3 dB past compression, MOPC sees 3.41 V gate to drain.
     - high
     - None yet. The knee does not act at 3.0 V and the stack rows are judged at 3.0 V only with slow devices (ss_cold, 3.28 V). Listed with the crossing ff_hot_3v0 in signoff/pending.
     - compression at tt with `--at vdd=3.0`
   * - F6
     - As documented: the Mu rows without their ground condition, the model's compression point across the band, and tt at 3.3 V and 85 C safe 3 dB past compression.
     - medium
     - Datasheet, README and signoff/pending state each limit.
     - no run

The review's lesser points: the bias block gained a bandgap comparator and a ptat core, both shown to start at every corner; the core was redrawn and the merged extraction rerun; the worst amplitude balance rose from 0.81 to 0.93 dB (ff_cold, sample 18), about half of it from the cut and lift at 3.6 V (0.89 dB with the cut removed and 0.87 dB with the lift removed, probe copies of commit 93f1b7f), and with the knee slimmed it reads 0.99 dB (ff_cold, sample 2) while the mean and spread of the 20 samples move by less than their standard error (0.37 and 0.22 dB before, 0.42 and 0.22 dB after); the datasheet's rated input power follows the stress table of the results run. On the finger-by-finger netlist of the redrawn core the compression testbench gives the merged netlist's op1db within 0.001 dB at tt and ss_hot, and its stack figures within 1.3 mV (`signoff sim` on copies of commit 78437dc with the extracted key removed and patience 3, doc/failures.rst).
