Output compression at ss_hot, attempt 1: PMOS current source beside the balun loads
===================================================================================

Change on the extracted core of commit 9313913 (the merged netlist of `make extracted` with the same devices added to a copy of the schematic): a 70 um, 0.4 um PMOS from VDD to each of BALP and BALN carries about 1.34 mA of the balun's 3.9 mA, mirrored from a 1.25 um diode on a 24 uA sink at the density of the VBCS replica, and each balun load rises from 275 to about 440 ohm for the same DC drop. Runs: the sparam and compression testbenches at ss_hot (and compression at tt) on that copy, no mismatch.

| figure | committed | attempt |
|---|---|---|
| lowest gain, ss_hot (dB) | 12.23 (0.7 GHz) | 12.81 (2.2 GHz) |
| gain at 0.7 GHz, ss_hot (dB) | 12.23 | 13.56 |
| output 1 dB compression, ss_hot / tt (dBm) | 9.54 / 11.18 | 9.40 / 11.17 |
| highest S11, ss_hot (dB) | -9.19 | -9.20 |

The balun's gain rises by 1.33 dB at 0.7 GHz and by 0.02 dB at 2.2 GHz, where the 731 fF on each balun output sets the load. The compression point does not move up, because it is set by the input current that the common-gate device can carry (attempt 2).

These runs held the compression steps 80 ns. The committed testbench holds them 100 ns, which moves the committed circuit's figures by under 0.005 dB and 0.002 V at these corners.
