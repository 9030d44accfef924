Output compression at ss_hot, attempt 2: lower drain impedance
==============================================================

Change on top of attempt 1: the primary scaled to 0.88 of its inductance (halves of 7.04 nH, 21.1 nH across the drains, the loss scaled so that Q stays 10 at 1.9 GHz) and the drain MIMs CD from 12 to 13.7 um, so that the drain resonance stays where it was. Runs: the sparam and compression testbenches at ss_hot on a copy of commit 9313913 with the changes, extracted core, no mismatch.

| figure | committed | attempt 1 | attempt 2 |
|---|---|---|---|
| lowest gain, ss_hot (dB) | 12.23 | 12.81 | 12.29 |
| output 1 dB compression, ss_hot (dBm) | 9.54 | 9.40 | 9.13 |
| drain trough 3 dB past compression, ss_hot (V) | 1.53 | 1.54 | 1.60 |
| balun / output stage share of the compression (dB) | -0.59 / -0.66 | -0.58 / -0.65 | -0.61 / -0.63 |

The lower impedance costs gain, as planned, but lowers the compression point too. At ss_hot the drains are not at their trough (1.60 V against cascode sources near 1.29 V), and the balun and the pair's input share the compression equally. At -3 dBm of available input the matched input carries about 4.5 mA of peak signal current against the 3.9 mA bias of the common-gate device, so the balun clips near -3 dBm of input whatever follows it, and a lower drain impedance only moves more of the compression onto the pair's input.

These runs held the compression steps 80 ns. The committed testbench holds them 100 ns, which moves the committed circuit's figures by under 0.005 dB and 0.002 V at these corners.
