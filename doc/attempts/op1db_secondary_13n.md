Output compression at ss_hot, attempt 3: 13 nH secondary
========================================================

Change on top of attempt 2: the secondary of the transformer candidates with the best efficiency over drain resistance at constant transimpedance at 0.7 GHz, 13 nH (1.625 ohm DC and 13.9 ohm in parallel with 50 nH) with a 0.47 pF MIM (17.6 um) on the damping resistor. It passes 62.9% of the primary power at 1.9 GHz against 61.2% (transformer testbench at tt on a copy of commit 9313913, model). Runs: the sparam and compression testbenches at ss_hot on a copy of commit 9313913 with the changes, extracted core, no mismatch.

| figure | committed | attempt 2 | attempt 3 |
|---|---|---|---|
| lowest gain, ss_hot (dB) | 12.23 | 12.29 | 11.83 (2.2 GHz, missed) |
| output 1 dB compression, ss_hot (dBm) | 9.54 | 9.13 | 9.16 |
| Mu1 | 1.052 | 1.052 | 1.047 |

The extra 1.7 points of efficiency give 0.03 dB of compression and cost 0.45 dB of gain at 2.2 GHz. With the common-gate device's input current as the limit (attempt 2), the row needs about 0.5 dB more gain at 1.9 GHz ahead of the balun's clipping point or more bias current in the balun, and the quiescent power has 0.66 mW left at tt (149.34 mW, quiescent testbench, extracted core, commit 9313913).

These runs held the compression steps 80 ns. The committed testbench holds them 100 ns, which moves the committed circuit's figures by under 0.005 dB and 0.002 V at these corners.
