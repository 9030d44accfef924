Design failures
===============

Each entry is a failure met while the circuit was designed, with its cause and the fix. Figures of the first cut are from its schematic with estimated wire capacitance. Where a figure of revision 2 comes from a variant of the circuit, the variant is named and was run with the project's own testbench decks (sparam, balance, compression, transformer) on a copy of the tree with only that change; the rest are `signoff sim` runs on the commit named. Operating points of variants were read with short .op decks that are not kept, so they are described here without figures.

First cut
---------

Common-gate path lost behind undecoupled bias lines
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first assembly had no decoupling on the bias lines. The gate of MCG and the gate of MSRC then followed the input through the gate capacitances, so MCG carried almost no signal and the balun output BALP was a third of BALN. Every bias line now has MIM decoupling inside the core.

Input sink in triode
~~~~~~~~~~~~~~~~~~~~

With the sink replica at the wrong ratio, MSRC carried 5 mA at 0.35 V and sat in triode. The input was then matched by the sink's channel resistance instead of MCG (S11 read -16 dB while the gain was 3 dB). The sink replica is now one finger of MSRC at the same current density, and the common-gate replica runs over 5.2 kohm so that the input node sits near 0.53 V.

Mirror error from unequal finger widths
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The reference device had one 4 um finger and the device that feeds the PMOS master one 1 um finger. The narrow-width shift of the threshold made the 1 to 4 ratio 1.06 at tt and 1.29 at ss_cold, so every bias current moved by up to 29% with temperature. Both are now built of 1 um fingers.

Common-source current set by drain-induced barrier lowering
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the common-source cascode on the balun's cascode line, MCS worked at 1.4 to 1.8 V of drain voltage while its diode replica worked at 0.93 V, and its current was 30% above the mirrored value. The first fix put the cascode gate on VBCG, which left MCS 0.05 V above saturation at the hot crossings with best-case resistors (second review, A6). MCS and MCSC now have their own replica stack (VBCS under VBCSC), so MCS works at the drain voltage of its own replica, 0.54 V or more above saturation at every corner and crossing (headroom testbench, `make headroom`).

Phase error from unequal cascode poles
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

MCS is wider than MCG, so the cascode node of the common-source path carried more capacitance, and the phase error grew to 8 degrees at 2.2 GHz. An 80 fF capacitor on the common-gate cascode node matches the two poles. Without it the phase error is 6.4 degrees at tt, and with it 0.9 degrees (balance testbench, no mismatch, schematic of commit 11bf301).

Mu1 resting on rounding at 10 GHz
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The secondary capacitor shorts the output at 10 GHz, so |S22| approached 1 and Mu1 read 1.002. A salicided poly resistor in series with that capacitor gives the output some loss there, and Mu1 stays at 1.05.

Revision 2
----------

Common-gate path too weak after narrowing MCG
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

MCG was first narrowed to 100 um at 3.9 mA to cut the input capacitance. Its gm fell well under that of MCS, and BALP read 4 to 5.7 dB below BALN across the band at tt. MCG went back to 150 um (gm + gmb near 21 mS by design), which also keeps the match.

Tail current set by a narrow replica
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A 4.2 um single-finger tail replica gave clearly less tail current than the width ratio promised, because a narrow finger has another threshold than the 10 um fingers of the tail. Every replica that sets a current (tail, sink, common-source device) is now one finger of its device at the same finger width. The tail carries 36.2 mA at tt (headroom testbench).

Output pair at the saturation edge across the passives
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the tail node set by a poly resistor in the pair's replica and VBOC set by a diode level, the two moved apart when transistors and passives went opposite ways. MOP was left at the edge of saturation at ff, -20 C, 3.6 V with worst-case passives. Both levels now come from diodes, so the margin of MOP stays between 0.10 and 0.20 V at every corner and crossing (`make headroom`, commit 5a6122c).

VBOC feed in triode at 3.0 V
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At ss_hot VBOC has to reach 2.83 V (headroom testbench), and its PMOS feed, at the master's density of 3.1 uA/um, went into triode. VBOC stopped short and left MOP close to saturation. The PMOS master now runs at 1.6 uA/um, and every copy is twice as wide.

Output cascode stress and the coupling of the primary halves
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the primary halves coupled at 0.5, the common-mode inductance at the centre tap and the drain capacitance resonate near 3.3 GHz by hand estimate, close to the second harmonic. Past compression the second harmonic adds to the drain peaks. On the schematic with wire estimates, coupling the halves at 0.7 lowered the gate-to-drain voltage of MOPC at ff_cold, 3 dB past compression, from 3.76 V to 3.35 V, but it cost 0.75 dB of compression at ss_hot. On the extracted core the extra drain capacitance moves that resonance, and the coupling no longer helps (compression testbench, extracted core, tail at 34.7 mA):

.. list-table::
   :header-rows: 1

   * - coupling of the primary halves
     - op1db at ss_hot (dBm)
     - Vgd at ff_cold (V)
   * - 0.3
     - 10.07
     - 4.21
   * - 0.5
     - 10.05
     - 4.29
   * - 0.7
     - 9.02
     - 3.77
   * - 0.85
     - 9.37
     - 3.87

The halves are coupled at 0.5, and the tail was raised by 3.5% within the power limit, which gave 10.19 dBm at ss_hot.

Open rows of revision 2
-----------------------

These rows were judged with the revision 2 compression testbench, which stepped every 20 ns before the bias had settled (see Revision 3 below). Each attempt changed the circuit, was run with the sparam and compression testbenches, and was judged on gain and compression together. The design budget had put the output 1 dB compression point at ss_hot exactly at the limit.

Gain and output compression at ss_hot
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The bias currents are fixed by the 100 uA reference, so the gm of the balun and of the pair falls with temperature, and the lowest gain and compression sit at ss_hot. There the balun and the output stage share the compression almost equally at the crossing. The attempts below were on the revision 2 schematic with wire estimates (commit a0f5ae0 with only the transformer changed); stress is the largest gate-to-drain voltage of MOPC and MONC at ff_cold, 3 dB past compression.

.. list-table::
   :header-rows: 1

   * - attempt
     - transformer
     - lowest gain, tt / ss_hot (dB)
     - op1db, ss_hot / ff_cold (dBm)
     - stress (V)
   * - 1
     - the plan's estimate: 18 nH centre-tapped primary, halves coupled 0.5, 16 nH secondary
     - 12.38 / 10.08
     - 7.50 / 9.46
     - 2.96
   * - 2
     - 24 nH primary, halves coupled 0.5
     - 13.86 / 11.44
     - 8.62 / 10.39
     - 3.76
   * - 3
     - 28 nH primary, halves coupled 0.5
     - 14.66 / 11.69
     - 8.36 / 10.56
     - 4.23
   * - 4
     - 24 nH primary, halves coupled 0.7
     - 13.86 / 11.44
     - 7.86 / 10.58
     - 3.35

A transformer designed alone for 194 + j95 ohm between the drains (14.4 nH primary, 12.5 nH secondary, 0.7 pF a drain) gave 11.09 dB of lowest gain at tt in the whole driver, under the row at the typical corner, and was not kept. Changes outside the transformer were tried on earlier steps of the revision 2 schematic with the transformer of attempt 2, and not kept: MOP at 200 um (lowest gain 11.85 dB at tt) and 400 um (13.54 dB), the balun currents raised 30% with the tail lowered to keep the power (ss_hot gain 11.57 dB, S11 -11.6 dB, and MCGC left saturation at ss_hot), and a 300 ohm balun load (ss_hot gain 11.11 dB with a smaller drain MIM). The 150 to 200 ohm, nearly real drain impedance of the plan was not kept, because every design near it lost gain and compression at once (attempt 1).

Once the core was drawn, the extracted drain capacitance (about 90 fF a drain in the netlist of `signoff extract`) moved the transformer's tuning down and raised its impedance, and with a 275 ohm balun load (the most that keeps MCGC in saturation at ss_hot) and the tail at 36.2 mA the extracted core meets the gain (12.31 dB) and the compression point (10.17 dBm) at ss_hot. The schematic, now without wire estimates, still misses both there (11.77 dB and 8.44 dBm on commit 5a6122c). Both rows are judged on the extracted core. The project's own gain_1g9 row (18 dB at 1.9 GHz) stays open at 16.14 dB at tt on the extracted core.

Gain at 1.9 GHz
~~~~~~~~~~~~~~~

At 1.9 GHz and ss_hot the extracted gain splits into -5.9 dB at the input node, 10.0 dB in the balun, -1.0 dB across the coupling capacitors, 14.6 dB in the output pair and -7.2 dB in the transformer (node voltages of an AC trial deck on the extracted core of commit 5c236cc). Each balun output sees 731 fF in parallel with 246 ohm, so its load is 104 ohm at 1.9 GHz, and the gate of the pair device is about 55% of that capacitance. Three changes to the core were made from commit 5c236cc, each with the schematic and the layout's size table changed together (DRC and LVS clean), and run with the sparam testbench at ss_hot and tt and the quiescent testbench at tt on the extracted core.

.. list-table::
   :header-rows: 1

   * - attempt
     - change
     - gain at 1.9 GHz, ss_hot / tt (dB)
     - lowest gain, ss_hot / tt (dB)
     - quiescent power (mW)
   * - committed
     - 
     - 13.55 / 16.07
     - 12.31 / 14.31
     - 148.73
   * - 1
     - drain MIM CD 12 to 15 um (0.22 to 0.34 pF)
     - 13.95 / 16.57
     - 12.56 / 14.53
     - 148.73
   * - 2
     - MOP and MON 300 to 260 um
     - 13.67 / 16.14
     - 12.03 / 13.96
     - 147.67
   * - 3
     - coupling capacitors Cc 5.5 to 2.75 pF a side
     - 13.51 / 16.00
     - 11.93 (missed) / 13.84
     - 148.73

S11, Mu1 and Mu2 did not move. Wider pairs lose more to their gate capacitance than they gain in gm (400 um lost 0.79 dB at 1.9 GHz in a trial deck on the schematic of commit 5c236cc), a higher balun load is capped by the capacitance and by MCGC's saturation at ss_hot (309 ohm left it 0.031 V above saturation, headroom testbench on the schematic of the same commit), and the balun's gm is set by the input match. The power has 1.3 mW left, so no current can be added. Only a tuned load at BALP and BALN reaches 18 dB (in trial decks on the extracted core of commit 5c236cc with ideal inductors added, 10 nH with Q 10 across each balun output gave 19.58 dB at 1.9 GHz and 0.03 dB at 0.7 GHz, and 14 nH of shunt peaking gave 14.95 dB), and the core has no inductor. Attempt 1 raises the gain by 0.4 dB but lowers the transformer's tuning, which would raise the output cascode stress, an open row, so it was not taken without a compression run. The gain_1g9 row stays open with 13.55 dB at ss_hot. The three attempts are recorded in doc/attempts/ and named in the row's out_of_reach list, as are transformer attempts 2 to 4 for the cascode_vgd row.

The first drawing of attempt 3 shorted BALP and BALN to VBOUT: with the coupling capacitors in one row, the layout script placed the load resistors on the VBOUT line. DRC passed and LVS caught it. The script now keeps the resistors clear of that line, which leaves the committed layout unchanged.

Output cascode stress
~~~~~~~~~~~~~~~~~~~~~

VBOC follows the stack, not the supply, so at ff_cold (3.6 V) it is 2.42 V while the drains peak near 6.8 V 3 dB past compression on the extracted core, and the gate-to-drain voltage of MOPC reaches 4.39 V against the 3.3 V rating (3.91 V at tt, 3.52 V at ss_cold). The only transformer that held the stress under 3.3 V (attempt 1) lost 1.4 dB of gain and 1.1 dB of compression at ss_hot, where both rows of the specification bind. Raising VBOC at the high supply would make it a drop from VDD, which the second review ruled out. The cascode_vgd row stays open with these figures.

Model testbench
---------------

The model testbench must fit a transistor compression sweep on the extracted core, the fit and the model's own runs into 4 minutes of CPU a corner, while the 36-step compression testbench takes 630 to 670 s. The sweep was shortened in three steps, each checked against the 36-step sweep on the schematic at tt (10.08 dBm), with trial decks on the circuit of commit d68e19f.

.. list-table::
   :header-rows: 1

   * - sweep
     - op1db at tt, schematic (dBm)
     - cause, and what was kept
   * - evenly spaced 1 dB steps of 20 ns from -16 dBm
     - 10.30
     - The gain compresses softly (0.075 dB already at -16 dBm), so a first step that high is no small-signal reference. A reference step at -30 dBm was added to the sweep code and the compression testbench (key pref), which leaves the testbench's own figures unchanged.
   * - the same with 10 ns steps
     - 10.59
     - The bias lines (VBOUT and the tail node) settle over many steps, so shorter steps read less compression. 20 ns steps were kept (16 ns steps read 0.10 dB high).
   * - reference step, then -9 to 0 dBm
     - 10.10
     - Close to the full sweep, but the transistor runs alone took 235 s of CPU at tt on the extracted core, over the budget once the fit and the model's runs are added. The sweep now runs from -7 to 0 dBm (10.17 dBm on the schematic, and 183 s for the whole testbench on the extracted core at tt). Starting at -6 dBm read 10.26 dBm.

The first run of `make model-sweep` failed at every corner, because 8 periods of 0.7 GHz do not fit in a 6 ns step. The model's steps are 15 ns long, and a failed frequency is now recorded on its own row of doc/model_sweep.txt instead of ending the corner.

The out-of-reach records of the open rows were first written as text in the configuration. The CI run on commit 07fefd2 reported that signoff takes them as files, so each attempt now has its own record in doc/attempts/.


Revision 3
----------

Compression read before the bias settled
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The revision 2 compression testbench stepped every 20 ns and read 10.17 dBm at ss_hot on the extracted core. A probe deck on the extracted core of commit c099085 at ss_hot held a -30 dBm reference for 600 ns and then -3.0, -1.5 and 0 dBm for 600 ns each. At the first step BALN fell 173 mV at once and kept moving for about 200 ns, because MCS rectifies the signal while its gate is held at its average through Cs, and the input node's upward shift (22 mV) reached the gate of MCS through Cs and decayed through the 10 kohm feed with about 50 ns. The common-mode part of that step reached GP and GN through the coupling capacitors, and VBOUT, the replica's own node at about 3 kohm, dipped 48 mV and recovered with about 45 ns. The output at -3.0 dBm read 9.62 to 9.80 dBm in the first 80 ns of the step and 9.54 dBm once settled, so the 20 ns steps read the dip, not the circuit.

VBOUT is now driven by a PMOS source follower of the replica (102 uA, about 350 ohm), with a PMOS level diode at the follower's density so that the level is kept, and the gate feed of MCS is 3.3 kohm (about 10 ns with Cs). The same probe on commit 9313913 shows VBOUT dipping 32 mV and back within 40 ns, and the output within 0.01 dB of its settled value about 80 ns into the step, where before it was still 0.05 dB high after 200 ns. The gate of MCS keeps a small tail of about 27 ns (9 mV falling to 0.3 mV over 100 ns) that moves the output by under 0.002 dB. The compression testbench holds a 300 ns reference and 100 ns steps from -16 to +2 dBm. At ss_hot on the extracted core it reads 9.574 dBm with 100 ns steps and 9.575 dBm with 200 ns steps (the same deck with tref and tstep doubled, `signoff sim` on commit 756379f). On commit 9313913, before the follower's level diode was trimmed, 80 and 160 ns steps gave 9.539 and 9.535 dBm. The model testbench's transistor sweep holds its steps just as long.

Settled, the row misses at ss_hot by 0.43 dB. The other corners hold it: 11.20 dBm at tt, 11.07 at ss_cold and 11.57 at ff_cold (`make results` on commit 756379f).

Quiescent power after the follower
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A first follower at 205 uA took the quiescent power at tt to 149.73 mW. The follower now runs at 102 uA, and the replica below it keeps its 102 uA feed with one unit leaving through the level diode (the replica devices narrowed to 1.35 um and 90 um so that their densities stay those of MOP and its level), which gives 149.34 mW on commit 9313913 and 149.13 mW on commit 756379f (quiescent testbench, extracted core).

Offset of the VBOUT follower
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the level diode at the follower's density (40 um against 160 um at a quarter of the current), VBOUT came out about 10 mV above the replica at ss_hot, because the follower works at 2.2 V of Vsd and its feed's copy ratio is a little over four. The tail node rose with it, and the headroom testbench read 0.097 V above saturation on MOP at ss_hot and at ss_hot_passives_bcs, under the 0.1 V design target (`make headroom`, schematic, commit 9313913). A 36 um level diode takes the offset out (0.108 V on MOP at ss_hot, 0.107 V on the tail at ff_hot_3v0), and a 30 um one overshoots (0.130 V on MOP, the tail down to 0.192 V at ss_hot).

Gate conductance of a many-finger device
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The drawn core is extracted finger by finger (about 500 devices), which made the compression testbench take 1232 s of CPU at tt on this machine (commit c099085). Merging the fingers into one device with w summed and ng counted changed the driver's figures (gain at 1.9 GHz 15.24 against 16.07 dB, S11 -11.0 against -9.6 dB, sparam testbench at tt on the extracted core of commit c099085), although the operating point was the same to every printed digit (.op of the same deck). In a trial deck at tt (Vgs 1.0 V, Vds 2.0 V), the kit's PSP card gives a device of w=300u ng=30 a real gate current at 2 GHz of 1.36 mA per volt of drive against 0.095 mA for thirty 10 um fingers, about 14 times as much, while m=30 on one finger reproduces the thirty fingers exactly. The merged netlist (`make extracted`, layout/merge_fingers.tcl) therefore counts fingers with m. It gives the same sparam figures as Magic's netlist to the last printed digit at tt (same run), and the circuit rows are simulated on it. The schematics keep their ng devices, so their input network is lossier than the drawn core's, which is part of why the schematic reads a better S11 than the extraction.

Compression at ss_hot
~~~~~~~~~~~~~~~~~~~~~

Three changes were tried on copies of commit 9313913 with the sparam and compression testbenches at ss_hot on the extracted core (doc/attempts/op1db_pmos_load_source.md, op1db_lower_drain_impedance.md and op1db_secondary_13n.md).

.. list-table::
   :header-rows: 1

   * - attempt
     - change
     - lowest gain (dB)
     - op1db (dBm)
   * - committed
     - 
     - 12.23
     - 9.54
   * - 1
     - PMOS sources carry 1.34 mA of each balun path, loads 275 to 440 ohm
     - 12.81
     - 9.40
   * - 2
     - attempt 1 and a primary 0.88 times as large, CD retuned
     - 12.29
     - 9.13
   * - 3
     - attempt 2 and a 13 nH secondary with 0.47 pF
     - 11.83
     - 9.16

The plan expected a drain impedance 10% lower to give about 0.45 dB more output. On the settled extracted core it gave less, because at ss_hot the drains do not reach their trough (1.53 to 1.60 V against cascode sources near 1.29 V) and the compression is shared equally by the balun and the pair's input. At the input compression point (-2.9 dBm available) the matched input carries about 4.5 mA of peak signal current against the 3.9 mA bias of MCG, so the balun clips there whatever follows it. The row needs more gain at 1.9 GHz ahead of that point or more bias in the balun, and the quiescent power has 0.87 mW left at tt. It stays open with 9.57 dBm (commit 756379f).

Output stack stress
~~~~~~~~~~~~~~~~~~~

On the settled extracted core the largest gate-to-drain voltage of the stack 3 dB past compression is 3.55 V at tt and 4.07 V at ff_cold (MOPC and MONC), and the largest drain-to-source voltage 4.69 and 5.12 V. ss_hot and ss_cold hold the rows (2.62 and 3.21 V, 3.86 and 4.38 V), and every gate-to-source voltage is 2.0 V or less. At compression itself ff_cold reads 3.27 V and 4.39 V (`make results` on commit 756379f).

A capacitive share on the cascode gates (doc/attempts/stack_cascode_gate_share.md) brought the stress well inside the ratings but took 3 to 5 dB off the compression point, as the second review's D1 foresaw. A lower tail with a higher cascode gate, set by hand at each corner (doc/attempts/stack_tail_and_gate_ff_cold.md and stack_tail_and_gate_tt.md), holds every stack row: at ff_cold with the tail 34% lower and VBOC 0.7 V higher (3.03 V and 4.11 V, 10.09 dBm), and at tt with 15% and 0.35 V (3.27 V and 4.40 V, 11.06 dBm). At 3.0 V the rows hold with no change. The rows stay open until a generator in the bias block makes the tail and the cascode level from the supply over process and temperature; its knee must stay above 3.0 V at ss_hot, where the thresholds are low, and reach down to act at 3.3 V at tt.

RF model cards
~~~~~~~~~~~~~~

With rfmode=1 on the signal-path devices of the extracted core (MSRC, MCG, MCGC, MCS, MCSC, MOP, MON, MOPC and MONC, on a copy of the merged netlist of commit 9313913) the lowest gain reads 14.26 dB at tt and 12.28 dB at ss_hot, against 14.21 and 12.23 dB, and the highest S11 -9.65 and -9.23 dB against -9.62 and -9.19 dB (sparam testbench). Mu1 and Mu2 do not move. The compression point reads 11.10 dBm at tt and 9.47 dBm at ss_hot, against 11.18 and 9.54 dBm (compression testbench with 80 ns steps on both). The RF cards move every figure by under 0.1 dB, and the rows are judged with the plain cards, which the kit's LVS and extraction use.

Revision 4
----------

Compression at ss_hot from the tail
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The settled compression point at ss_hot (9.57 dBm) was shared by the balun (-0.6 dB) and the output stage (-0.66 dB). The runs below were made on copies of commit 7ca4442, each with only the named change, with the compression and sparam testbenches at ss_hot on the merged extracted core (`signoff sim`); the headroom is from the headroom testbench on the schematic of the same copy. The tail current is what the headroom testbench reads.

.. list-table::
   :header-rows: 1

   * - change
     - tail at ss_hot (mA)
     - op1db (dBm)
     - balun / output stage share (dB)
     - lowest gain (dB)
     - smallest headroom at ss_hot and ff_hot_3v0 (V)
   * - committed
     - 36.2
     - 9.57
     - -0.59 / -0.66
     - 12.30
     - 0.108 (MOP), 0.107 (MTAIL)
   * - tail replica feed +10%
     - 
     - 9.85
     - -0.62 / -0.64
     - 12.42
     - 
   * - tail replica feed +20%
     - 41.2
     - 10.08
     - -0.65 / -0.62
     - 12.53
     - 0.085 (MOP), 0.027 (MTAIL)
   * - tail replica feed +30%
     - 44.1
     - 10.26
     - -0.67 / -0.61
     - 12.61
     - 0.075 (MOP), -0.011 (MTAIL)
   * - tail replica feed +40%
     - 
     - 10.39
     - -0.68 / -0.60
     - 12.67
     - 
   * - MTAIL 2800 um, MOPC and MONC 800 um, tail level 240 um, tail and pair replica +19%
     - 42.5
     - 10.52
     - -0.62 / -0.63
     - 13.10
     - 0.111 (MOP), 0.137 (MTAIL)

The tail is the lever that moves the output stage's share: at equal output power each added tenth of tail current takes about a tenth off that share, while more current in the balun's input (fourth review, first probe) leaves it unchanged. The balun's share at the compression point stays near 0.6 dB because the input power at compression rises with the point.

A tail raised at 3.0 V overstresses the stack when cold. With the feed 30% and 40% higher, ss_cold (3.0 V, -20 C), where the gain and the swing are highest at the low supply, read 3.62 and 3.70 V gate to drain and 4.85 and 4.95 V drain to source on MOPC 3 dB past compression (11.81 and 11.94 dBm), against 3.21 and 4.38 V committed. The supply knee cannot help there, because ss_cold is at 3.0 V. The extra tail is therefore made to follow temperature: balun_hot adds a ptat-less-vbe current to the tail replica and to the pair replica above about 40 C, zero at 27 C and below, and the supply knee takes current away above 3.05 V. ss_cold keeps the committed tail.

More tail current squeezes MOP and MTAIL at 3.0 V. With the tail 20 to 30% higher, MOP's saturation voltage and MOPC's gate voltage both rise, and with the tail mirror unchanged MTAIL fell to 0.03 V above saturation at ff_hot_3v0. Raising VBOC does not help at 3.0 V: a 1.1 kohm level resistor in the VBOC replica, which should lift it by about 0.11 V, lifted it by 39 mV at ss_hot, because the replica's PMOS feed leaves saturation with VBOC near 2.87 V under a 3.0 V supply. MOPC and MONC at 800 um lower their gate voltage and give MOP about 0.07 V back, MTAIL at 2800 um lowers its saturation voltage, and a wider tail level device (190 um at 77 uA) puts the tail node where both keep 0.1 V. MOPC's extra drain capacitance moves the transformer's tuning down and raises the lowest gain at ss_hot from 12.30 to 13.01 dB.

Hot share against the supply
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first hot cell took the difference of two mirrored currents near 30 uA each. Its output at ss_hot moved from 1.4 to 5.8 uA between 3.0 and 3.6 V, because the collector of the vbe device sat a long-channel PMOS gate voltage under VDD and only 0.3 V over its base at 3.0 V, so it left the forward region. The cell now subtracts the core's current at the collector node itself, with a short PMOS diode there, and scales the difference up in the outputs; the output at ss_hot is 27.2 uA at 3.0 V and 29.0 uA at 3.6 V (sweep deck on balun_hot alone).

Supply knee
~~~~~~~~~~~

The knee block was designed alone (balun_knee with its outputs held at fixed voltages, `signoff sim` at the corners and crossings) before it was joined to the bias.

- The kit's HBT mismatch model gives each instance about 8% of area error whatever its emitter count, so one pair spread the knee by about +/-60 mV. Each side of the comparator is now 40 instances (ten-emitter devices against single-emitter ones at a 1:8 current ratio), and 20 mismatch samples at tt put the knee at 3.029 to 3.061 V (sigma 9 mV).
- Bias HBTs that shared the comparator's emitter node added their mismatch to the balance point. They now have their own emitter resistor.
- 1% of error in the 1:8 mirror moves the balance voltage by 4.7 mV, because the emitter resistor's current scales with the ratio. The mirror uses 14 um long PMOS.
- At power-up the sink could hold tap below the HBTs' turn-on before the comparator ran. The sink's current is capped from the HBT bias branch, which starts with the divider.
- With the collector cascodes' gates on a divider tap, a supply step reached the mirror through the wide side's collector capacitance and stretched the settling to about 2 us. The gates are driven from tap through PMOS followers.
- The unit side conducted before the mirror sourced, so tap overshot by about 15% at power-up, and in the whole driver the comparator tripped at 3.0 V and held the cut on for about 2 us (startup testbench at ss_hot, commit cfb73be). The unit side's cascode follower is now fed from the mirror, and the tail settles 0.01 to 1.55 us after a 1 us supply ramp (startup testbench, commit 93f1b7f). A 4.7 pF tap capacitor, tried first, stopped the overshoot but not the trip and slowed the loop, and was not kept.
- At ff, 85 C the output clamp let the sink leak 1.6 uA at 3.0 V. A level diode and a smaller sink PMOS bring it to 0.23 uA.
- The output clamp's gate saw the whole supply during a ramp while its drain sat at ground. It drains into the filter node instead.

As first joined, the cut was scaled for a tail replica of 228 uA and took 90% of the 128 uA replica at 3.6 V (tail 3.9 mA). The cut's output device was narrowed to 44 um and its clamp device to 8 um, which gives 20% at 3.3 V and a cap near 28%.

Merged and finger-by-finger netlists of the redrawn core
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The sparam testbench on Magic's finger-by-finger netlist of the redrawn core (a copy of commit 3d6ed18 with the driver's extracted key removed) gives a lowest gain of 14.726 dB at tt and 13.052 dB at ss_hot and the same S11 to the printed digit (-9.624 and -9.190 dB) as the merged netlist. The compression testbench on the finger-by-finger netlist did not finish within signoff's 30 minutes at either corner on the loaded machine, so the compression rows were not compared between the two netlists. With the slimmed knee, and signoff's time-outs tripled (patience 3), it finished at both corners on copies of commit 78437dc: op1db 11.2208 and 10.5020 dBm against 11.2209 and 10.5021 dBm on the merged netlist (results table of the same commit), the largest gate-to-drain voltage 3.1208 and 2.8885 V against 3.1221 and 2.8889 V, and the largest drain-to-source voltage 4.1770 and 4.1293 V against 4.1781 and 4.1294 V, at tt and ss_hot. Each run took over 35 minutes of CPU, about eight times the merged netlist's.

Simulation time of the knee and the hot share
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With 40 HBTs a side in the knee's comparator, four in its bias branch and ten in the hot share, every transient testbench ran three to four times longer, and the whole CI took 91 minutes of CPU (commit 3d6ed18). In a 500 ns stretch of the compression testbench at tt (signoff's deck cut to three steps, ngspice alone on one thread) the driver took 138 s, and 36 s with both blocks replaced by open outputs; the matrix's load and factor times grew with every device.

- Each side of the comparator is now 8 instances, the bias branch one, and the hot share's 1:8 pair one eight-emitter device (its single Q1 already sets that pair's mismatch). The same stretch takes 79 s.
- The fewer devices run at five times the current density, so their VBE rose and the knee moved to 3.17 V. The emitter resistor was shortened from 178 to 166 um, which brings the knee's spread over the corners back to about 15 mV, and the divider's lower resistor lengthened from 261.7 to 267 um. The single bias HBT carried 5% less current, the cut's cap fell from 28.6 to 27.2% at ff_cold, and MOPC saw 3.32 V gate to drain there 3 dB past compression (`signoff run` on a copy). The bias branch's resistor went from 393 to 373 um, which restores the cap.
- The knee's mismatch is the price. 30 samples of the supply testbench at tt on the whole driver put the knee at 3.006 to 3.092 V (sigma 18.5 mV), against 3.017 to 3.071 V (sigma 12.0 mV) with 40 a side. 20 samples with one kind of mismatch at a time give sigma 18.9 mV from the HBTs, 6.8 mV from the MOS and 3.3 mV from the resistors. The knee's straight line is not where the cut begins: at 3.0 V the cut stays near 0.06% of the tail at every corner, even with the line at 2.95 V (the planted divider fault).
- The compression testbench's steps now run from 2 dB under the lowest compression point at the corners (-6.0 dBm at ff_cold) to +1 dBm, past 3 dB over the highest (-2.9 dBm at ss_hot), instead of from -16 to +2 dBm, and its reference and the model testbench's are 150 ns (five and a half times the 27 ns tail of the common-source gate) instead of 300 ns. At tt the 13-step sweep from -9 dBm with a 300 ns reference gave the same compression point and stress to the printed digit as the 20-step sweep from -16 dBm on the same circuit (11.2145 dBm, 3.1241 V). The results table of commit 78437dc was made with steps from -9 to +2 dBm and a 200 ns reference; the final sweep, with KLU, gives the same op1db, small-signal gain, PAE and stack figures to the printed digits at the four corners (`signoff sim` on a copy of commit 3d4a243).
- The KLU solver of ngspice takes about a seventh off a transient of the driver, and gave the same figures to the printed digit in the sparam and compression testbenches at tt. Under it the operating point of one balance sample at ff_cold failed, so it is set only in the compression and model testbenches' decks, which ran under it at every corner.

Cascode gate behind the lift resistor
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the compression testbench's steps and reference doubled (400 ns reference, 200 ns steps), op1db at ss_hot read 10.498 dBm against 10.466 dBm with 100 ns steps (slimmed knee, `signoff sim` on copies). The settling proof of revision 3 (0.001 dB) no longer held. VBOC dipped by 2 to 5 mV at each step and was still rising by 1.7 mV over the last 40 ns of a step near compression, and the tail and cascode source nodes crept with it. VBOC's source was the 21.5 kohm lift resistor in series with the floor replica, about 150 ns with the cascode gates and their MIM. With the lift resistor replaced by 1 ohm (the lift is zero at 3.0 V) the two step lengths agree, 10.492 dBm both.

The lift resistor is now 2.15 kohm and the knee's lift and return currents ten times larger (650 uA/V), so the lift's slope is kept. The return current comes from its own NMOS diode instead of the sense node, whose response the larger copy would have slowed. The return copy is sized 5% under the lift device, because the lift PMOS works with VBOC 0.1 to 0.3 V under VDD and gives about 5% less than its diode promises. The floor replica carries twice its current at the same density, which halves its impedance and halves the floor's shift from any difference between the two currents. The lift costs 0.16 mA at 3.3 V.
