Crossings of the ranges
=======================

The four corners of the specification leave out some combinations that its ranges allow: slow and cold at the high supply, fast and hot at the low supply, and the passives against the transistors at the hot-slow and cold-fast ends. The driver was run once at these crossings with `signoff sim` on benches/crossings.toml (the runs that `make crossings` makes, each started alone in its own folder), with no mismatch, on the extracted core of commit 756379f. The configuration repeats the specification's limits for these rows. The headroom of the signal-path devices was run by `make headroom` on the schematic of the same commit, at the crossings and at the four corners. Neither is part of CI.

.. list-table::
   :header-rows: 1

   * - crossing
     - process, supply, temperature, passives
     - lowest gain (dB)
     - highest S11 (dB)
     - Mu1, Mu2
     - amplitude error (dB)
     - phase error (deg)
     - op1db (dBm)
     - tone gain (dB)
   * - ss_cold_3v6
     - ss, 3.6 V, -20 C, wcs
     - 15.76
     - -9.78
     - 1.052, 1.106
     - 0.10
     - 1.1
     - not run
     - not run
   * - ff_hot_3v0
     - ff, 3.0 V, 85 C, bcs
     - 12.09
     - -9.29
     - 1.052, 1.124
     - 0.52
     - 1.9
     - 10.03
     - 14.15
   * - ss_hot_passives_bcs
     - ss, 3.0 V, 85 C, bcs
     - 10.81 (missed)
     - -9.33
     - 1.052, 1.125
     - 0.53
     - 1.3
     - 9.62 (missed)
     - 12.96
   * - ff_cold_passives_wcs
     - ff, 3.6 V, -20 C, wcs
     - 16.69
     - -9.54
     - 1.052, 1.106
     - 0.43
     - 1.2
     - not run
     - not run

The compression runs use the settled testbench (100 ns steps). At ss_hot_passives_bcs the compression point misses like that of ss_hot (9.57 dBm), and for the same reason.

The nominal amplitude error stays under 0.5 dB at every crossing. It is nearly flat across the band, and it moves with temperature and the passives: BALP leads by 0.53 dB hot with best-case passives and trails by 0.43 dB cold with worst-case passives.

The lowest gain misses at ss, 85 C, 3.0 V with best-case passives (10.81 dB at 0.7 GHz). There the best-case poly resistance of the balun loads, 18% under the worst case used at ss_hot, meets the lowest gm of the fixed bias currents, and the low band edge, where the balun's gain is set by its load resistor, falls 1.5 dB under ss_hot with worst-case passives. The bias is a plain mirror of the 100 uA reference, so no bias current follows the resistors. The case stays on the pending list.

Headroom
--------

Vds minus the saturation voltage of each signal-path device in the quiescent state, from the headroom testbench (schematic). The design target is at least 0.1 V.

.. list-table::
   :header-rows: 1

   * - corner
     - smallest (V)
     - device
     - MOP, MON (V)
     - tail (V)
     - MCG (V)
     - MCGC (V)
   * - tt
     - 0.166
     - MOP
     - 0.166
     - 0.224
     - 0.252
     - 0.709
   * - ss_hot
     - 0.108
     - MOP
     - 0.108
     - 0.209
     - 0.247
     - 0.163
   * - ss_cold
     - 0.148
     - MOP
     - 0.148
     - 0.316
     - 0.259
     - 0.355
   * - ff_cold
     - 0.139
     - MOP
     - 0.139
     - 0.204
     - 0.222
     - 1.246
   * - ss_cold_3v6
     - 0.167
     - MOP
     - 0.167
     - 0.320
     - 0.268
     - 0.894
   * - ff_hot_3v0
     - 0.107
     - MTAIL
     - 0.179
     - 0.107
     - 0.229
     - 0.504
   * - ss_hot_passives_bcs
     - 0.108
     - MOP
     - 0.108
     - 0.209
     - 0.367
     - 0.375
   * - ff_cold_passives_wcs
     - 0.109
     - MCG
     - 0.139
     - 0.204
     - 0.109
     - 1.023

MSRC, MCS, MCSC, MOPC and MONC keep at least 0.15 V everywhere (MSRC 0.151 V at ss_hot_passives_bcs). These figures come from `make headroom` on commit 756379f.
