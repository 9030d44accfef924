# dockside-balun

A wideband active-balun PA driver, a hard RF macro for the NB-IoT radio of a wearable patient monitor, on IHP SG13G2 with sg13_hv MOS only. It takes a single-ended 50 ohm input from 0.7 to 2.2 GHz to a balanced 100 ohm output for the external power amplifier, from one supply of 3.0 to 3.6 V over -20 to 85 C. Every figure is untrimmed.

The input stage is a cascoded common-gate/common-source balun. The common-gate device MCG sets the input match through gm + gmb, and the common-source device MCS takes the same input node through a coupling capacitor and gives the inverted path. The two outputs BALP and BALN are AC-coupled to a cascode differential pair on a tail current source, which drives the centre-tapped primary of a lumped output transformer. A series RC from each drain back to its gate is the stability network. A current mirror fed with 100 uA at IREF makes every bias line.

```
             +--------------------------- balun_core ----------------------------+
 RFIN --+-Cin-+-- MCG (common gate) -- MCGC -- RLP -- BALP --Cc-- GP -- MOP -- MOPC -- DP --+
 50 ohm |     |   sink MSRC                                                          |     |
       RSH    +-Cs-- MCS (common source) -- MCSC -- RLN -- BALN --Cc-- GN -- MON -- MONC -- DN --+-- balun_xfmr -- OUTP
        |          tail MTAIL, RC from DP to GP and DN to GN, damping from GP and GN to VBOUT  |   (lumped)     OUTN
       VSS    +------------------------------------------------------------------------+  centre tap to VDD
 IREF -- balun_bias (current mirror) -- VBCG VBCS VBCAS VBOUT VBTAIL VBSRC
```

| cell | file | contents |
|---|---|---|
| balun_driver | circuit/balun_driver.sp | top level (RFIN OUTP OUTN IREF VDD VSS), included by every testbench |
| balun_core | circuit/balun_core.sp | balun, output pair, stability and damping networks, bias decoupling |
| balun_bias | circuit/balun_bias.sp | current mirror from IREF |
| balun_xfmr | circuit/balun_xfmr.sp | 42 nH centre-tapped primary, 28 nH secondary, coupling 0.75, winding Q 10 at 1.9 GHz |

## Results

All figures come from the schematic (transistors with estimated wire capacitance, no layout yet), from `make signoff` on the circuit of commit df7dc6c. The core has not been drawn, so nothing here is from an extracted layout. Rows that are missed stand in signoff/pending.

| row | limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| lowest gain, 0.7 to 2.2 GHz | at least 12 dB | 15.59 | 11.55 (missed) | 15.91 | 17.48 |
| highest S11, 0.7 to 2.2 GHz | at most -8 dB | -13.77 | -12.72 | -14.10 | -13.73 |
| lowest Mu1, 10 MHz to 10 GHz | above 1 | 1.049 | 1.062 | 1.052 | 1.041 |
| lowest Mu2, 10 MHz to 10 GHz | above 1 | 1.115 | 1.108 | 1.107 | 1.124 |
| output 1 dB compression at 1.9 GHz | at least 10 dBm | 7.51 (missed) | 5.34 (missed) | 7.49 (missed) | 8.04 (missed) |
| power-added efficiency at compression (stretch) | at least 10% | 3.9 | | | |
| amplitude imbalance, worst of 20 mismatch samples | at most 1 dB | 1.23 (missed) | 1.16 (missed) | 1.20 (missed) | 1.33 (missed) |
| phase error, worst of 20 mismatch samples | at most 10 deg | 2.3 | 2.2 | 4.3 | 3.5 |
| envelope residual 10 to 100 ns after a burst | at most 2% | 0.02 | 0.02 | 0.02 | 0.03 |
| quiescent power | at most 150 mW | 139.2 | | | |
| gain of a -25 dBm 1.9 GHz tone after power-up | at least 12 dB | 16.01 | 12.19 | 16.36 | 17.88 |
| gain at 1.9 GHz (own row) | at least 18 dB | 16.05 (missed) | 12.26 (missed) | 16.42 (missed) | 17.91 (missed) |

The corners are tt (3.3 V, 27 C), ss_hot (3.0 V, 85 C), ss_cold (3.0 V, -20 C) and ff_cold (3.6 V, -20 C), with the kit's worst-case resistors and capacitors at the slow corners and best-case ones at the fast corner. With no mismatch the amplitude imbalance is 0.6 to 0.9 dB and the phase error under 3 degrees.

The compression testbench also prints the lowest drain voltage and the largest gate-to-drain and drain-to-source voltages of the output cascodes over the whole sweep, which ends at 0 dBm of available input power, 7 to 8 dB past compression.

| corner | lowest drain voltage | largest Vgd of MOPC, MONC | largest Vds of MOPC, MONC |
|---|---|---|---|
| tt | 1.17 V | 4.52 V | 5.54 V |
| ss_hot | 1.23 V | 3.09 V | 4.28 V |
| ss_cold | 0.93 V | 4.47 V | 5.47 V |
| ff_cold | 1.23 V | 5.39 V | 6.30 V |

CPU time of one run at tt, ngspice on one thread: sparam 2.6 s, balance 2.2 s a sample, compression 65 to 69 s, burst 15 s, quiescent 4 s, function 10 s. A whole `make signoff` took 85 s on 8 cores (7.4 CPU minutes).

## Use

`make sim` simulates the driver at tt and prints its main figures (the function and sparam testbenches). `make check` runs the tests of the measurement code, then `signoff run signoff/balun_driver.toml`, then prints signoff/pending. `make bench BENCH=compression CORNER=ss_hot` runs one testbench at one corner, and `make crossings` runs the sparam and balance testbenches once at the crossings of the ranges that the four corners leave out (results in doc/crossings.rst).

The project needs `signoff`, the sign-off command installed on the design machines, together with ngspice, Tcl and the IHP SG13G2 PDK under `$PDK_ROOT`. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

| folder | contents |
|---|---|
| circuit/ | hand-written SPICE, one block a file |
| benches/ | ngspice testbenches, one a figure group |
| measure/ | Tcl that turns waveforms into compression, efficiency, burst and tone figures |
| tests/ | tests of measure/ (`tclsh tests/run.tcl`), hand-written bad inputs in tests/cases/, planted faults in tests/faults/ |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | design review and design failures |
