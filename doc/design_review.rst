Design review
=============

The plan was reviewed before any circuit existed, by hand calculation from the process specification and the kit's model cards. A second reading of the plan added one case (R1 below). Each finding below gives the case that failed, its severity, what was changed, and the bench or run that now covers it. Figures quoted as results come from the schematic at the corner named, from the `make signoff` run listed in the README or, where a sizing figure is quoted (eta, k, bias currents), from the short ngspice decks described in doc/failures.rst.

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
     - Sized from gm(MCS) k RLN = (1 + eta) gm(MCG) RLP with eta = 0.17 taken from the kit at the 0.51 to 0.59 V source of MCG and k = 0.85 measured on the schematic (Cs = 3 pF against 0.53 pF of gate and Miller capacitance). An 80 fF capacitor on the common-gate cascode node matches its pole to the larger common-source drain.
     - balance bench, 20 mismatch samples at every corner
   * - 2
     - A current imbalance of the balun is common mode, and the output pair rejects common mode, so the imbalance is magnified at BALP and BALN by the ratio of common-mode to differential impedance there.
     - high
     - 2 kohm damping resistors from GP and GN to the decoupled VBOUT. The stability network was made light (5 kohm, 15 fF) so that it adds little differential loading in the band.
     - balance bench
   * - 3
     - The output branch stacks three devices and the half winding drops DC, so at 3.0 V and ss_hot the planned swing clipped near +9.7 dBm.
     - high
     - VBCAS sits 0.32 V below VDD, the tail replica puts the tail node at 0.55 V, and the cascodes are 600 um wide for 0.43 V of saturation voltage. The compression bench prints the lowest drain voltage.
     - compression bench at ss_hot and ss_cold
   * - 4
     - The first transformer passed much less transimpedance at 0.7 GHz than at 1.9 GHz, so a mid-band gain budget hid a miss at the low band edge.
     - high
     - A 42 nH primary and 28 nH secondary tuned by the drain capacitance. The balun load pole near 0.9 GHz tilts the response against the transformer's rise, and the gain is printed at 0.7, 1.24, 1.9 and 2.2 GHz.
     - sparam bench
   * - 5
     - With VBCAS from replicas, ff_cold at 3.6 V driven past compression put 3.3 to 3.6 V from gate to drain on the output cascodes.
     - high
     - VBCAS is a resistor drop below VDD, so it follows the supply. Output cascodes are drawn at L = 0.6 um. Still open: the compression sweep ends 7 to 8 dB past compression because the gain is lower than budgeted, and there Vgd reaches 5.4 V at ff_cold. It stands in the pending list.
     - compression bench at ff_cold, which prints the largest Vgd and Vds of MOPC and MONC
   * - 6
     - The input node carries 0.55 to 0.75 pF, and a 10 pF DC block alone limits S11 at 0.7 GHz.
     - medium
     - 20 pF DC block with its bottom plate on RFIN.
     - sparam bench at every corner
   * - 7
     - Drain capacitances sit in series across the primary, so the planned primary tuning did not add up.
     - medium
     - The primary is tuned by the drains alone, and the transformer figures were recomputed with the drain capacitance of the schematic.
     - sparam and compression benches
   * - 8
     - Behind a series DC block, S11 at 10 MHz is 0.998, so Mu2 rests on rounding.
     - medium
     - 1 kohm RSH from RFIN to VSS. A further case of the same kind was found at 10 GHz, where the secondary tuning shorts the output and Mu1 read 1.002. An 11 ohm resistor in series with the secondary capacitor holds Mu1 above 1.04.
     - sparam bench, which prints Mu2 at 10 MHz
   * - 9
     - The model bench and the faults repeat the slow transients at every corner, so CI would take far longer than planned.
     - medium
     - The planted fault is aimed at the function testbench, about 10 s a corner. CPU time of each testbench is recorded in the README.
     - CI log
   * - 10
     - Arithmetic slips in the gain and efficiency budgets.
     - low
     - Budgets recomputed.
     - none needed
   * - R1
     - At the worst corner the gain at 1.9 GHz leaves the input near -3 dBm at the compression point, which needs more signal current than a 2.2 mA common-gate device can carry, so the balun compresses before the output stage.
     - high
     - The case holds. At the compression point of 7.5 dBm (tt) the input is near -7.5 dBm, and its peak current of 2.7 mA reaches the 2.9 mA bias of MCG. Raising MCG to 4.5 mA moved the point by only 0.3 dB, because the common-source path compresses at nearly the same level. The gain at 1.9 GHz is held to 18 dB at every corner by a row of the project's own configuration, which is missed (16.1 dB at tt) and pending.
     - compression bench and the gain_1g9 row of the sparam bench at every corner
