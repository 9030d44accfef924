Crossings of the ranges
=======================

The four corners of the specification leave out some combinations that its ranges allow: slow and cold at the high supply, fast and hot at the low supply, and the passives against the transistors at the hot-slow and cold-fast ends. The driver was run once at these crossings by `make crossings` (its compression runs repeated by `signoff sim` on the same configuration after a clash of run folders), with no mismatch, on the extracted core of commit 5a6122c (benches/crossings.toml, which repeats the specification's limits for these rows). The headroom of the signal-path devices was run by `make headroom` on the schematic of the same commit, at the crossings and at the four corners. Neither is part of CI.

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
     - 15.81
     - -9.77
     - 1.052, 1.106
     - 0.11
     - 0.3
     - not run
     - not run
   * - ff_hot_3v0
     - ff, 3.0 V, 85 C, bcs
     - 12.13
     - -9.27
     - 1.052, 1.124
     - 0.48
     - 2.3
     - 10.33
     - 14.17
   * - ss_hot_passives_bcs
     - ss, 3.0 V, 85 C, bcs
     - 10.82 (missed)
     - -9.30
     - 1.052, 1.125
     - 0.49
     - 1.7
     - 10.13
     - 12.96
   * - ff_cold_passives_wcs
     - ff, 3.6 V, -20 C, wcs
     - 16.76
     - -9.54
     - 1.052, 1.106
     - 0.44
     - 0.6
     - not run
     - not run

The nominal amplitude error stays under 0.5 dB at every crossing. It is nearly flat across the band, and it moves with temperature and the passives: BALP leads by 0.48 dB hot with best-case passives and trails by 0.44 dB cold with worst-case passives.

The lowest gain misses at ss, 85 C, 3.0 V with best-case passives (10.82 dB at 0.7 GHz). There the best-case poly resistance of the balun loads, 18% under the worst case used at ss_hot, meets the lowest gm of the fixed bias currents, and the low band edge, where the balun's gain is set by its load resistor, falls 1.5 dB under ss_hot with worst-case passives. The bias is a plain mirror of the 100 uA reference, so no bias current follows the resistors. The case stays on the pending list.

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
     - 0.169
     - MOP
     - 0.169
     - 0.221
     - 0.252
     - 0.709
   * - ss_hot
     - 0.105
     - MOP
     - 0.105
     - 0.212
     - 0.247
     - 0.163
   * - ss_cold
     - 0.147
     - MOP
     - 0.147
     - 0.316
     - 0.259
     - 0.355
   * - ff_cold
     - 0.148
     - MOP
     - 0.148
     - 0.196
     - 0.222
     - 1.246
   * - ss_cold_3v6
     - 0.172
     - MOP
     - 0.172
     - 0.316
     - 0.268
     - 0.894
   * - ff_hot_3v0
     - 0.106
     - MTAIL
     - 0.180
     - 0.106
     - 0.229
     - 0.504
   * - ss_hot_passives_bcs
     - 0.105
     - MOP
     - 0.105
     - 0.212
     - 0.367
     - 0.375
   * - ff_cold_passives_wcs
     - 0.109
     - MCG
     - 0.148
     - 0.196
     - 0.109
     - 1.023

MSRC, MCS, MCSC, MOPC and MONC keep at least 0.15 V everywhere (MSRC 0.151 V at ss_hot_passives_bcs).
