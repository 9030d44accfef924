Output stack stress, attempt 3: lower tail and higher cascode gate at tt
========================================================================

Change on a copy of the bias schematic of commit 9313913, extracted core unchanged: the tail replica's feed narrowed (146 to 128 um, tail 12% lower; then 124 um, 15% lower) and poly in the VBOC replica's level (3 kohm, then 3.5 kohm, VBOC about 0.3 and 0.35 V higher), which stands for the same supply-dependent levers as attempt 2 at 3.3 V. Runs: the sparam and compression testbenches at tt, no mismatch.

| figure | committed | tail -12%, VBOC +0.3 V | tail -15%, VBOC +0.35 V |
|---|---|---|---|
| output 1 dB compression (dBm) | 11.18 | 11.19 | 11.06 |
| largest stack Vgd (V) | 3.54 | 3.36 | 3.27 |
| largest stack Vds (V) | 4.68 | 4.49 | 4.40 |
| lowest gain (dB) | 14.21 | 14.75 | 14.71 |
| Mu1 / Mu2 | 1.052 / 1.114 | 1.052 / 1.114 | 1.052 / 1.114 |

The second setting holds every stack row at tt. The raised gate adds 0.5 dB of gain and keeps the compression point. Together with attempt 2, the two supply-dependent levers that the plan names reach the ratings at both corners where they bind, at 3.0 V they are to do nothing, and ss_hot and ss_cold already hold every stack row (2.61 and 3.19 V of Vgd, 3.85 and 4.37 V of Vds). What is missing is the generator that makes them from the supply across process and temperature.

These runs held the compression steps 80 ns. The committed testbench holds them 100 ns, which moves the committed circuit's figures by under 0.005 dB and 0.002 V at these corners.
