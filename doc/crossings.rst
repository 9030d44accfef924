Crossings of the ranges
=======================

The four corners of the specification leave out some combinations that its ranges allow. The shortest testbenches of the driver (sparam and balance) were run once at the crossings below, on the schematic with no mismatch, by `make crossings`, which uses benches/crossings.toml. That configuration repeats the specification's limits for these rows. It is not part of CI.

.. list-table::
   :header-rows: 1

   * - crossing
     - process, supply, temperature, passives
     - lowest gain (dB)
     - highest S11 (dB)
     - Mu1, Mu2
     - amplitude error (dB)
     - phase error (deg)
   * - ss_cold_3v6
     - ss, 3.6 V, -20 C, wcs
     - 16.94
     - -14.16
     - 1.052, 1.107
     - 0.57
     - 2.8
   * - ff_hot_3v0
     - ff, 3.0 V, 85 C, bcs
     - 13.01
     - -13.04
     - 1.047, 1.125
     - 1.89 (missed)
     - 3.0
   * - ss_hot_passives_bcs
     - ss, 3.0 V, 85 C, bcs
     - 11.46 (missed)
     - -12.73
     - 1.047, 1.125
     - 2.03 (missed)
     - 2.7
   * - ff_cold_passives_wcs
     - ff, 3.6 V, -20 C, wcs
     - 18.21
     - -13.89
     - 1.051, 1.106
     - 0.75
     - 3.1

Two crossings miss the amplitude balance with no mismatch at all, both hot with best-case passives, and the gain at ss_hot with best-case passives misses by 0.5 dB, as it does at ss_hot. Their cause has not been analysed yet. The cases stay as rows in benches/crossings.toml and on the pending list until the balun is mended.
