Output stack stress, attempt 1: capacitive share on the cascode gates
=====================================================================

Change on the extracted core of commit 9313913 (merged netlist, same change in a copy of the schematic): MOPC and MONC get their own gate nodes, each fed from VBOC through 20 kohm of poly with a MIM to VSS at the gate, 0.5 pF (18 um) or 1.0 pF (25.5 um). Each gate then follows its drain through the device's own gate-to-drain capacitance. Runs: the sparam and compression testbenches at tt and ff_cold, extracted core, no mismatch.

| figure | committed | 0.5 pF | 1.0 pF |
|---|---|---|---|
| output 1 dB compression, tt / ff_cold (dBm) | 11.18 / 11.55 | 6.24 / 5.88 | 8.07 / not run |
| cascode Vgd 3 dB past compression, tt / ff_cold (V) | 3.54 / 4.06 | 1.91 / 2.46 | 2.36 / not run |
| largest stack Vds, tt / ff_cold (V) | 4.68 / 5.11 | 3.22 / 3.67 | 3.61 / not run |
| lowest gain, tt (dB) | 14.21 | 12.86 | not run |
| Mu1 / Mu2, tt | 1.052 / 1.114 | 1.052 / 1.114 | not run |

The stress falls well inside the ratings, but the compression point falls 3 to 5 dB, because the cascode sources now follow the drains and hand the trough to MOP, and the gate impedance costs 1.35 dB of gain. A smaller share keeps more compression and less relief. The lever is not taken.

These runs held the compression steps 80 ns. The committed testbench holds them 100 ns, which moves the committed circuit's figures by under 0.005 dB and 0.002 V at these corners.
