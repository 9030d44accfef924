Output stack stress, attempt 2: lower tail and higher cascode gate at ff_cold
============================================================================

Change on a copy of the bias schematic of commit 9313913, extracted core unchanged: the tail replica's feed narrowed (146 to 110 um, tail 25% lower; then 96 um, 34% lower) and a poly resistor in the VBOC replica's level (6 kohm, then 7 kohm), which raises VBOC by about 0.6 and 0.7 V. These stand for what a tail current falling with the supply above 3.0 V and a cascode gate rising with it would give at 3.6 V. Runs: the sparam, compression and burst testbenches at ff_cold, no mismatch.

| figure | committed | tail -25%, VBOC +0.6 V | tail -34%, VBOC +0.7 V |
|---|---|---|---|
| output 1 dB compression (dBm) | 11.55 | 11.02 | 10.09 |
| largest stack Vgd, at compression and 3 dB past (V) | 4.06 | 3.51 | 3.03 |
| largest stack Vds (V) | 5.11 | 4.58 | 4.11 |
| largest stack Vgs (V) | 1.68 | 1.67 | 1.64 |
| lowest gain (dB) | 15.47 | 15.45 | 15.04 |
| Mu1 / Mu2 | 1.052 / 1.124 | 1.052 / 1.124 | 1.052 / 1.124 |
| burst residual (%) | | | 0.016 |

The second setting holds every stack row at ff_cold with 0.09 dB of compression margin. No circuit in the bias block makes these levels from the supply yet; the emulation fixes them at this corner only.

These runs held the compression steps 80 ns. The committed testbench holds them 100 ns, which moves the committed circuit's figures by under 0.005 dB and 0.002 V at these corners.
