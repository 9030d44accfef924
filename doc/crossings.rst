Crossings of the ranges
=======================

The four corners of the specification leave out some combinations that its ranges allow: slow and cold at the high supply, fast and hot at the low supply, and the passives against the transistors at the hot-slow and cold-fast ends. The driver was run once at these crossings with `signoff sim` on benches/crossings.toml (`make crossings` on commit 78437dc), with no mismatch, on the extracted core. The configuration repeats the specification's limits and the project's stack and knee rows. The headroom of the signal-path devices was run by `make headroom` on the schematic of commit 78437dc, at the crossings and at the four corners. Neither is part of CI.

.. list-table::
   :header-rows: 1

   * - crossing
     - process, supply, temperature, passives
     - lowest gain (dB)
     - highest S11 (dB)
     - Mu1, Mu2
     - amplitude error (dB)
     - phase error (deg)
     - knee (V)
     - op1db (dBm)
     - stack Vgd, Vds (V)
     - tone gain (dB)
   * - ss_cold_3v6
     - ss, 3.6 V, -20 C, wcs
     - 16.19
     - -9.78
     - 1.052, 1.106
     - 0.12
     - 1.2
     - 3.044
     - 11.47
     - 2.94, 4.08
     - 18.05
   * - ff_hot_3v0
     - ff, 3.0 V, 85 C, bcs
     - 12.87
     - -9.30
     - 1.052, 1.124
     - 0.51
     - 1.7
     - 3.043
     - 11.38
     - 3.63, 4.68 (missed)
     - 15.19
   * - ss_hot_passives_bcs
     - ss, 3.0 V, 85 C, bcs
     - 11.53 (missed)
     - -9.34
     - 1.052, 1.125
     - 0.53
     - 1.1
     - 3.036
     - 10.85
     - 3.18, 4.41
     - 13.95
   * - ff_cold_passives_wcs
     - ff, 3.6 V, -20 C, wcs
     - 17.26
     - -9.54
     - 1.052, 1.106
     - 0.46
     - 1.3
     - 3.056
     - not run
     - not run
     - not run

The compression runs use the settled testbench (100 ns steps), with the stack stress 3 dB past the compression point. At 3.0 V the supply testbench reads the tail at 43.0 mA at both hot crossings, against 35.5 to 35.7 mA at the cold ones, and at 3.6 V 28.2 to 31.9 mA. Every knee lies within 3.05 +/- 0.04 V, from 3.036 V at ss_hot_passives_bcs to 3.056 V at ff_cold_passives_wcs.

The nominal amplitude error stays under 0.6 dB at every crossing. It is nearly flat across the band, and it moves with temperature and the passives: BALP leads by 0.53 dB hot with best-case passives and trails by 0.46 dB cold with worst-case passives.

The lowest gain misses at ss, 85 C, 3.0 V with best-case passives (11.53 dB at 0.7 GHz, against 10.81 dB before the hot share). There the best-case poly resistance of the balun loads, 18% under the worst case used at ss_hot, meets the lowest gm of the balun, whose bias is a plain mirror of the 100 uA reference and does not follow the resistors. The hot share raises the tail, and the gain with it, but not the balun. The case stays on the pending list.

The stack rows miss at ff, 85 C, 3.0 V with best-case passives: 3 dB past compression (11.38 dBm) MOPC sees 3.63 V gate to drain and 4.68 V drain to source. The hot share adds to the tail there as it does at ss_hot (slightly more, since it follows the best-case poly), while the fast devices give more gain and swing. The supply knee does not act at 3.0 V, and VBOC cannot rise at 3.0 V because its replica's feed leaves saturation. At the compression point itself the stack is within its ratings. The case stays on the pending list; a hot share that falls with the devices' strength would remove it.

Typical devices at the supply's ends
------------------------------------

The compression, sparam and quiescent testbenches were run once at tt (27 C) with the supply at 3.0 and 3.6 V (`signoff sim ... --corner tt --at vdd=3.0,3.6` on commit 78437dc, extracted core):

.. list-table::
   :header-rows: 1

   * - supply (V)
     - lowest gain (dB)
     - gain at 1.9 GHz (dB)
     - op1db (dBm)
     - stack Vgd, Vds 3 dB past compression (V)
     - supply current, quiescent (mA)
   * - 3.0
     - 14.75
     - 16.82
     - 11.46
     - 3.41, 4.47 (Vgd missed)
     - 44.3
   * - 3.3
     - 14.73
     - 16.96
     - 11.22
     - 3.12, 4.18
     - 38.2
   * - 3.6
     - 14.63
     - 16.92
     - 10.78
     - 2.82, 3.90
     - 35.8

The 3.3 V figures are those of the results table (`make results` on the same commit). At 3.0 V the knee does not act, so the tail keeps its full 35.4 mA and VBOC its floor, and typical devices swing further than the slow ones of ss_cold, where the stack rows are judged at 3.0 V (3.28 V). MOPC then sees 3.41 V from gate to drain 3 dB past compression, 11.46 dBm; at the compression point itself it is within its rating. The case stays on the pending list with ff_hot_3v0: both are the low-supply end with devices faster than ss, which the corners do not hold.

Headroom
--------

Vds minus the saturation voltage of each signal-path device in the quiescent state, from the headroom testbench (schematic, `make headroom` on commit 78437dc), at the end of a 6 us transient after the supply ramp so that the knee has settled. The design target is at least 0.1 V. The tail column shows MTAIL; the quiescent tail current reads 28.9 mA at tt, 42.0 mA at ss_hot, 35.4 mA at ss_cold and 26.8 mA at ff_cold.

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
     - 0.233
     - MSRC
     - 0.577
     - 0.360
     - 0.252
     - 0.709
   * - ss_hot
     - 0.121
     - MOP
     - 0.121
     - 0.243
     - 0.247
     - 0.163
   * - ss_cold
     - 0.244
     - MOP
     - 0.244
     - 0.356
     - 0.259
     - 0.355
   * - ff_cold
     - 0.213
     - MSRC
     - 0.938
     - 0.369
     - 0.222
     - 1.246
   * - ss_cold_3v6
     - 0.268
     - MCG
     - 0.872
     - 0.474
     - 0.268
     - 0.894
   * - ff_hot_3v0
     - 0.136
     - MTAIL
     - 0.175
     - 0.136
     - 0.229
     - 0.504
   * - ss_hot_passives_bcs
     - 0.107
     - MOP
     - 0.107
     - 0.241
     - 0.367
     - 0.375
   * - ff_cold_passives_wcs
     - 0.109
     - MCG
     - 0.899
     - 0.349
     - 0.109
     - 1.023

Every signal-path device keeps 0.1 V at the corners and crossings. The tightest are MOP at ss_hot with best-case passives (0.107 V), where the hot share runs a tenth higher than with worst-case passives, MCG at ff_cold with worst-case passives (0.109 V) and MTAIL at ff_hot_3v0 (0.136 V).
