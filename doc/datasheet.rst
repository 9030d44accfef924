Wideband active-balun PA driver
===============================

The driver takes a single-ended 50 ohm signal from 0.7 to 2.2 GHz to a balanced 100 ohm output for an external power amplifier. It is a hard macro on IHP SG13G2 with sg13_hv MOS only, supplied from 3.0 to 3.6 V over -20 to 85 C, and it is untrimmed.

A cascoded common-gate/common-source balun splits the input. The common-gate device MCG sets the input match through gm + gmb, and the common-source device MCS takes the same input node through a coupling capacitor and gives the inverted path. Both paths are cascoded (MCGC, MCSC) and loaded by 275 ohm poly resistors. The balun outputs BALP and BALN are AC-coupled to a cascode differential pair (MOP/MON under MOPC/MONC) on a tail MTAIL, whose drains DP and DN drive the centre-tapped primary of a lumped output transformer. A series RC from each drain back to its pair gate is the stability network, and 2 kohm from each pair gate to the decoupled VBOUT holds the common mode there. A current mirror fed with 100 uA at IREF makes every bias line, every cascode gate comes from a ground-referenced replica stack, and VBOUT is driven by a PMOS follower of its replica so that the common-mode step of the coupling capacitors at a change of drive is gone within about 80 ns (probe deck at ss_hot on the extracted core, doc/failures.rst).

The tail follows the supply and the temperature. At 27 C and up to the supply knee of 3.05 V it carries about 35.5 mA. Above the knee, balun_knee takes current from the tail's replica (20% of the tail at 3.3 V, capped near 28% from about 3.45 V) and lifts the output cascodes' gate VBOC over its replica floor by about 1.35 V per volt, so that the drains' swing above the supply stays within the devices' ratings. The knee is the balance point of a Brokaw pair of the kit's HBTs whose bases sit on a filtered poly divider of VDD, so it follows a bandgap voltage and a resistor ratio, not the sheet resistance. Above about 40 C, balun_hot adds a ptat-less-vbe current to the tail's replica and to the pair's replica, which raises the tail to about 42 mA at 85 C and 3.0 V, where the compression point binds. Below 27 C it adds nothing, because cold at 3.0 V the swing, not the compression, binds. The gain steps and power-down of the later revision are not built.

::

               +---------------------------- balun_core (drawn) ---------------------------+
   RFIN --+-Cin-+- MCG -- MCGC -- RLP -- BALP --Cc-- GP -- MOP -- MOPC -- DP --+-- balun_xfmr -- OUTP
   50 ohm |     |  MSRC                                                        | CD    (model)    OUTN
         RSH    +-Cs- MCS -- MCSC -- RLN -- BALN --Cc-- GN -- MON -- MONC -- DN --+  centre tap to VDD
          |              MTAIL, RC from DP to GP and DN to GN, 2 kohm from GP and GN to VBOUT
         VSS   +---------------------------------------------------------------------------+
   IREF -- balun_bias (current mirror, replica stacks, VBOUT follower) -- VBCG VBCS VBCAS VBCSC VBOC VBOUT VBTAIL VBSRC
   VDD  -- balun_knee (HBT comparator on a VDD divider) -- cut from VBTAIL, lift of VBOC over its floor
   IREF -- balun_hot (ptat less vbe) -- share into VBTAIL and the pair replica above about 40 C

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - DC level
     - function
   * - RFIN
     - input
     - 0 V (1 kohm to VSS behind the 20.6 pF DC block)
     - single-ended 50 ohm RF input
   * - OUTP, OUTN
     - output
     - set by the load (floating secondary)
     - balanced output into 100 ohm differential
   * - IREF
     - input
     - 1.12 to 1.37 V over the corners (headroom testbench, schematic, `make headroom` on commit 78437dc)
     - sinks the 100 uA reference current
   * - VDD
     - supply
     - 3.0 to 3.6 V
     - supply of the core, the bias and the transformer's centre tap
   * - VSS
     - ground
     - 0 V
     - ground and substrate

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - quantity
     - range
   * - supply VDD
     - 3.0 to 3.6 V
   * - temperature
     - -20 to 85 C
   * - reference current into IREF
     - 100 uA
   * - frequency
     - 0.7 to 2.2 GHz
   * - source
     - 50 ohm, single-ended
   * - load
     - 100 ohm differential, common mode terminated in 50 ohm
   * - ground
     - VSS on the ground of the source, the load and the supply's decoupling, with no inductance between them

The corners are tt (3.3 V, 27 C), ss_hot (3.0 V, 85 C), ss_cold (3.0 V, -20 C) and ff_cold (3.6 V, -20 C), with the kit's worst-case resistors and capacitors at the slow corners and best-case ones at the fast corner. Mismatch rows take 20 samples with fixed seeds at each corner.

Four conditions inside these ranges fall outside the corners and miss a row (the three at 3.0 V in doc/crossings.rst). With slow transistors at 3.0 V and 85 C but best-case passives, the lowest gain is 11.53 dB, because the best-case balun loads meet the lowest gm of the balun's fixed bias. With fast transistors at 3.0 V and 85 C, 3 dB past the compression point (11.38 dBm) the output cascodes see 3.63 V from gate to drain and 4.68 V from drain to source, because the hot share raises the tail there as at ss_hot while the fast devices swing further. With typical transistors at 3.0 V and 27 C they see 3.41 V from gate to drain 3 dB past compression, because the knee does not act at 3.0 V. With typical transistors at 3.3 V and 85 C they also exceed the gate rating 3 dB past compression. Drive the input no further than the compression point at the low supply. The gain also follows the reference current; that dependence was measured before revision 4 (at ss_hot the lowest gain was 11.55 dB with 80 uA into IREF, 12.23 dB with 100 uA and 12.04 dB with 120 uA, sparam testbench, extracted core, commit 9313913) and was not rerun.

Bias against supply and temperature
-----------------------------------

The supply testbench ramps VDD from 2.9 to 3.7 V over 40 us after the power-up, with no signal, and reads the tail current from the primary's DC, VBOC and its lift over the replica floor. The knee is where the straight line of the lift between 3.3 and 3.6 V meets zero. Figures come from `make results` on commit 78437dc (extracted core, bias, knee and hot share as schematics).

.. list-table::
   :header-rows: 1

   * - corner
     - tail at 3.0 / 3.3 / 3.6 V (mA)
     - VBOC at 3.0 / 3.3 / 3.6 V (V)
     - knee (V)
     - lift slope (V/V)
     - tail change at 3.0 V (%)
   * - tt, 27 C
     - 35.4 / 29.0 / 26.2
     - 2.656 / 3.013 / 3.430
     - 3.046
     - 1.36
     - 0.06
   * - ss, 85 C
     - 42.0 / 37.4 / 32.6
     - 2.827 / 3.196 / 3.499
     - 3.066
     - 1.21
     - 0.06
   * - ss, -20 C
     - 35.5 / 29.6 / 28.2
     - 2.738 / 3.092 / 3.481
     - 3.044
     - 1.32
     - 0.05
   * - ff, -20 C
     - 35.7 / 28.0 / 26.8
     - 2.407 / 2.791 / 3.235
     - 3.032
     - 1.39
     - 0.05

At ss, 85 C the lift flattens above 3.3 V because VBOC nears the supply and its feed leaves saturation; only the hot corner at the high supply is affected, and it is not a corner of the specification. Over 30 mismatch samples of the supply testbench at tt on the whole driver the knee lies between 3.012 and 3.089 V (sigma 18.2 mV, `signoff sim` on commit 78437dc); the comparator has 8 HBTs a side, and the kit draws one area error per HBT whatever its emitter count (doc/failures.rst). The knee block draws 234 uA at 3.3 V, 27 C, of which about 160 uA is the lift current through VBOC's 2.15 kohm resistor, and the hot share 59 uA (quiescent testbench at tt with the blocks' supplies split out, on commit 78437dc).

The knee's divider is filtered with about 150 ns, so the bias follows a sagging battery and passes supply ripple above a few MHz only weakly. At tt (27 C), against the supply (compression, sparam and quiescent testbenches, `signoff sim` with `--at vdd=3.0,3.6` on commit 78437dc, extracted core; 3.3 V from the results table):

.. list-table::
   :header-rows: 1

   * - supply (V)
     - lowest gain (dB)
     - gain at 1.9 GHz (dB)
     - op1db (dBm)
     - supply current, quiescent (mA)
   * - 3.0
     - 14.75
     - 16.82
     - 11.46
     - 44.3
   * - 3.3
     - 14.73
     - 16.96
     - 11.22
     - 38.2
   * - 3.6
     - 14.63
     - 16.92
     - 10.78
     - 35.8

A supply step with a -10 dBm tone running at 1.9 GHz, tt (benches/supply_step.sp: 100 ns steps from 3.3 to 3.6 V and then to 3.0 V, extracted core, circuit of commit 78437dc; `signoff sim` stopped at its 30-minute limit, and the deck it wrote was run by ngspice alone) moves the gain for about a microsecond. On the rise to 3.6 V the gain first rises by 0.11 dB, falls 0.05 dB under its final value 0.2 us later, and settles within 0.01 dB about 0.8 us after the step. On the fall to 3.0 V it dips by 0.55 dB for about 0.1 us, overshoots by 0.08 dB, and settles within 0.01 dB about 1.0 us after the step. The settled gains at that level are 16.68 dB at 3.3 V, 16.61 dB at 3.6 V and 16.58 dB at 3.0 V. The waveform was not split by node, so the share of the knee and of the bias lines in the dip is not known.

After a 1 us supply ramp the ptat core of the hot share settles within 62 to 187 ns and the tail within 1.90 to 2.26 us (startup testbench, same run); above the knee most of that time is the comparator's output slewing through its dead zone. During the ramp itself, before the knee's internal bias is up, two of its devices see 3.2 to 3.5 V from gate to drain for under 1 us (the block run alone); power-down, which comes with the modes, must hold them.

Electrical characteristics
--------------------------

The table holds every row of the specification and the project's own rows at every corner where they apply. The schematic and extracted columns come from the testbenches, run through `signoff sim` by `make results` on commit 78437dc. The extracted column simulates the core extracted from its layout by Magic, with the fingers of each device merged (`make extracted`), the bias, knee and hot-share blocks as schematics and the transformer as its model, and the schematic column simulates the hand-written core netlist, which carries no wire capacitance. The model column comes from the model testbench of the same run (the Verilog-A model fitted at that corner on the extracted core). Mismatch rows give the worst of the 20 samples. The sign-off itself is the CI run of `make check`.

.. include:: results.rst

On the extracted core every row of the specification holds at the four corners. The output compression point is 10.50 dBm at ss_hot, where the hot share raises the tail to 42 mA, and 11.18 to 11.63 dBm elsewhere. The output stack holds its ratings 3 dB past compression at every corner, with the least margin at ss_cold (3.28 V gate to drain, 4.42 V drain to source), where neither correction acts. The worst amplitude balance is 0.99 dB (ff_cold, sample 2), 0.01 dB inside the row; the balun is unchanged since the previous results (0.93 dB), and over the 20 samples at ff_cold the mean and spread of the error are 0.42 and 0.22 dB against 0.37 and 0.22 dB then, so the worst sample moved with the mismatch draws, which change whenever devices are added or removed anywhere in the netlist. The gain at 1.9 GHz (an own row asking 18 dB) is missed and stands in signoff/pending with its attempts in doc/failures.rst. The schematic misses the lowest gain at ss_hot and the compression point at every corner, and the amplitude balance in its worst mismatch sample at every corner, because it carries no wire capacitance and its many-finger devices have a larger gate conductance in the kit's model card than the drawn fingers. Every row is judged on the extracted core. The power-added efficiency, a stretch row, is 10.2% at tt.

Main curves
-----------

The curves are drawn by `make plots` from the extracted-core runs of `make results` on commit 78437dc.

.. figure:: plot_sparam.png

   S21 and S11 across the band at the four corners.

.. figure:: plot_stability.png

   Mu1 and Mu2 from 10 MHz to 10 GHz at the four corners, with the common-mode output terminated in 50 ohm. They hold only with VSS on the ground of the source and load. Inductance in that return, even that of a short bond wire, takes both below 1. The lowest values (1.052 and 1.107) sit at the ends of the sweep, where they are set by the output and input losses.

.. figure:: plot_compression.png

   Output power, gain and power-added efficiency against available input power at 1.9 GHz, tt, from the stepped-tone compression testbench (a -30 dBm reference of 200 ns, then 1 dB steps of 100 ns from -9 dBm).

.. figure:: plot_balance.png

   Amplitude and phase error between BALP and BALN across the band at tt, with no mismatch and in each of the 20 mismatch samples.

.. figure:: plot_burst.png

   Output envelope after the end of a 1.9 GHz burst at tt. It falls under 0.02% within 10 ns and shows no sustained oscillation.

.. figure:: balun_core_layout.png

   The drawn core, 381 by 280 um (`make layout-png`). The balun and the 20.6 pF input MIM array sit on the input side, the output pair and cascodes below in common-centroid groups mirrored about the line between DP and DN, and the decoupling MIMs down both edges.

Behavioural model
-----------------

model/balun_driver.va is a Verilog-A model of the two-port from RFIN to OUTP and OUTN, compiled by OpenVAF into build/model/balun_driver.osdi (`make model`) and loaded in ngspice with ``pre_osdi``. Its instance is ``nNAME rfin outp outn vss balun_driver_model``. It carries the input resistance, the small-signal gain with one pole at each band edge, and a Rapp AM-AM curve on the instantaneous output:

.. math::

   v_{lin} = A \, \frac{s\tau_L}{1 + s\tau_L} \, \frac{1}{1 + s\tau_H} \, v_{RFIN}, \qquad
   v_{open} = \frac{v_{lin}}{\left(1 + |v_{lin}/V_{sat}|^{2p}\right)^{1/(2p)}}

with tau_L = 1/(2 pi f_L) and tau_H = 1/(2 pi f_H). The band edges are internal RC nodes written with ``ddt``, because OpenVAF is continuous-time only. The output is the open-circuit voltage v_open behind the output resistance, split into two halves about VSS. The input draws V(RFIN)/R_in.

.. list-table::
   :header-rows: 1

   * - parameter
     - meaning
     - fitted from
   * - input_resistance
     - R_in, input resistance (ohm)
     - the input voltage that the transistors draw from a 50 ohm source at 1.9 GHz
   * - voltage_gain
     - A, open-circuit voltage gain at the middle of the band
     - the transducer gain at 1.9 GHz, which the model meets exactly
   * - low_edge, high_edge
     - f_L and f_H (Hz)
     - least squares on the transducer gain in dB from 0.5 to 3.1 GHz
   * - saturation_voltage
     - V_sat, open-circuit saturation level (V)
     - least squares in dB on the fundamental of the stepped tone at 1.9 GHz
   * - rapp_exponent
     - p, sharpness of the knee
     - as V_sat, both together
   * - output_resistance
     - output resistance (ohm), 100 by default
     - not fitted

The model testbench (`model` in signoff/balun_driver.toml, benches/model.tcl) runs at each corner: an AC run and a stepped tone at 1.9 GHz on the transistors with the core extracted, the fit (measure/fit.tcl), and then the same two decks on the fitted model. The stepped tone has a 200 ns reference step at -30 dBm and then steps from -7 to 0 dBm of 100 ns each, held as long as those of the compression testbench. Both sweeps go through the same measurement code as the compression testbench (measure/sweep.tcl), and the transistors' compression point from this sweep lies within 0.01 dB of the compression testbench's at every corner (runs of the results table).

The fitted parameters and the agreement at each corner come from the model testbench on the extracted core, in the runs of the results table.

.. include:: model_fit.rst

The fit reproduces the transistors' AM-AM curve at 1.9 GHz within 0.016 to 0.056 dB rms. Across the band it is rougher than before revision 4: the largest gain error is 0.58 to 0.84 dB, at the band edges, and the model's lowest gain in the band is 0.6 to 0.8 dB above that of the transistors. The two band-edge poles sit close together (f_L from 1.23 to 1.49 GHz, f_H from 1.25 to 1.55 GHz), so the model's gain peaks near 1.4 GHz like the transistors', and its midband voltage gain is the asymptote of the two poles rather than a gain that the block reaches. The lower primary tuning of revision 4 widened the transistors' response at the low edge, which two first-order edges follow less well.

The model has a single saturation level after its band filter, so its output compression point is the same at every frequency. The transistors' compression point was compared with it only at 1.9 GHz. Away from 1.9 GHz the transistors compress at a lower output power, most at the low band edge, so the model overstates the compression point there and holds it at 1.9 GHz only. The model carries no output match (S22), no AM-PM, no memory of the bias lines, no gain steps or power-down, and no noise. It has no supply or temperature input, so each corner has its own fitted parameters.

`make model-sweep` fits the model at the four corners and then sweeps it alone from -30 to +9 dBm at six frequencies across the band and its small-signal gain from 0.7 to 2.2 GHz. Its table, doc/model_sweep.txt, and plot, doc/model_sweep.png, are written by model/sweep.tcl and record any failed corner or frequency in the table.

.. figure:: model_sweep.png

   AM-AM of the model at tt at six frequencies, and its small-signal gain at the four corners (`make model-sweep` on commit 5d41e6f).

What the bulk process forced
----------------------------

Drain and well junctions
~~~~~~~~~~~~~~~~~~~~~~~~

The output drains swing above the supply, because the transformer's centre tap holds them at VDD on average. Every NMOS body and the p-substrate are at VSS, so the n+ drain junctions of MOPC and MONC see the whole drain voltage to the substrate, and the drain MIMs CD see it across their dielectric. The table gives the largest voltages from the compression testbench on the extracted core at the 1 dB compression point and 3 dB past it (`make results` on commit 78437dc), against the limits of the SG13G2 process specification (section 2.4, HV-NMOS, and section 2.12, MIM capacitor). Each figure is interpolated in input power between the steps of the sweep, as are the stack rows of the results table. The last column is the available input power at which the gate-to-drain voltage of MOPC or MONC first reaches 3.3 V.

.. include:: stress.rst

The junction and MIM limits (12 V from n+ to p-well, 15 V for the MIM) leave wide margin, since the drains peak at 6.5 V. The binding limits are those of the device itself. At the compression point and 3 dB past it every stack device is within its 3.3 V gate rating and the 4.5 V drain-to-source bound of the design at every corner. The highest figures 3 dB past compression are 3.28 V gate to drain and 4.42 V drain to source at ss_cold, against the 5.3 V minimum breakdown that the process specification gives for a 0.45 um device (it gives no figure for the 0.6 um length of MOPC and MONC). Because the drains swing about VDD while a ground-referenced cascode gate would not, VBOC rises over its replica floor above the knee, and the tail falls there. Gate-to-source voltages stay at 2.1 V or less.

Body effect
~~~~~~~~~~~

There is no floating body. The sources of MCG, the cascodes and the output pair sit above the grounded substrate, so their thresholds rise with source voltage. The threshold testbench (one finger alone, Vds = 1 V, schematic, `make body-effect` on commit afc2890) gives 0.17 to 0.18 V of threshold per volt of source-to-body voltage from 0 to 1 V at L = 0.45 um, and 0.20 to 0.22 V/V at L = 0.6 um, falling to 0.13 to 0.17 V/V from 1 to 2 V.

.. list-table:: Quiescent body effect of the signal-path devices (body_effect testbench, schematic, `make body-effect` on commit afc2890, doc/body_effect.txt)
   :header-rows: 1

   * - device
     - Vsb (V), tt / ss_hot / ss_cold / ff_cold
     - Vth (V)
     - gmb/gm
   * - MCG
     - 0.53 / 0.58 / 0.57 / 0.49
     - 0.73 / 0.78 / 0.83 / 0.67
     - 0.178 / 0.183 / 0.177 / 0.175
   * - MCGC
     - 1.12 / 1.21 / 1.13 / 1.01
     - 0.81 / 0.88 / 0.91 / 0.72
     - 0.148 / 0.155 / 0.153 / 0.144
   * - MCSC
     - 0.91 / 0.98 / 0.95 / 0.84
     - 0.78 / 0.84 / 0.88 / 0.70
     - 0.155 / 0.162 / 0.158 / 0.150
   * - MOP, MON
     - 0.59 / 0.63 / 0.66 / 0.53
     - 0.74 / 0.79 / 0.84 / 0.68
     - 0.179 / 0.184 / 0.179 / 0.178
   * - MOPC, MONC
     - 1.25 / 1.29 / 1.25 / 1.12
     - 0.87 / 0.91 / 0.95 / 0.80
     - 0.169 / 0.179 / 0.173 / 0.165

The body effect enters the design in three places. First, the input conductance of MCG is gm + gmb, so the match needs 15% less gm than a floating-body device, and the match moves with eta across the corners. Second, the balun is balanced when gm(MCS) k RLN = (1 + eta) gm(MCG) RLP, where eta = gmb/gm of MCG at its own source voltage (0.175 to 0.183) and k = Cs/(Cs + Cin(MCS)). With equal loads the common-source path needs (1 + eta) times the common-gate gm through its divider, which is about 1.4 dB of amplitude error if eta is left out. The simulated error with no mismatch (0.31 dB at tt, BALP leading, in the balance plot above from the extracted core, `make results` on commit 78437dc) shows the condition met to within about 4%. Third, the cascode and output-pair thresholds rise by 0.1 to 0.25 V above their zero-bias value, which is why VBOC's floor comes out at 2.41 to 2.83 V over the four corners (supply testbench at 3.0 V, extracted core, `make results` on commit 78437dc) and why each cascode gate is made by a replica stack of the devices below it rather than by a drop from VDD.

Stack height
~~~~~~~~~~~~

The output branch stacks three devices (MTAIL, MOP, MOPC) under the transformer's half primary, and the balun stacks four elements (MSRC under the input node, MCG, MCGC and the load resistor). At ss_hot the drains fall to 1.42 V at their trough 3 dB past compression (compression testbench, extracted core, runs of the results table), so a fourth device in the output branch has no room at 3.0 V. At 3.0 V and ss_hot the headroom testbench (schematic, `make headroom` on commit 78437dc) leaves 0.121 V of Vds above saturation on MOP, the least of every signal-path device there, 0.163 V on MCGC and at least 0.24 V on the rest; the 42 mA hot tail is why MTAIL is 2800 um and MOPC 800 um wide. MCG and MCS are cascoded so that the load swing stays off the input node, and MOP is cascoded so that MOPC, with L = 0.6 um, takes the drain swing above the supply.

Absolute maximum ratings
------------------------

.. list-table::
   :header-rows: 1

   * - quantity
     - rating
     - basis
   * - supply VDD
     - 3.6 V
     - top of the specified range, the highest supply simulated
   * - available input power at 1.9 GHz, 3.6 V, -20 C
     - -2.7 dBm
     - the output cascodes reach their 3.3 V gate-to-drain rating (stress table above, extracted core, ff_cold)
   * - available input power at 1.9 GHz, 3.3 V, 27 C
     - -0.7 dBm
     - as above, tt
   * - available input power at 1.9 GHz, 3.0 V, -20 C
     - -2.1 dBm
     - as above, ss_cold
   * - available input power at 1.9 GHz, 3.0 V, 85 C
     - +2.0 dBm
     - the highest step simulated at ss_hot, where the rating is not reached
   * - DP, DN to VSS
     - 12 V
     - n+ to p-well junction breakdown of the process specification. The drains peak at 6.5 V 3 dB past compression (stress table above)
   * - temperature
     - -20 to 85 C
     - the specified range, the only one simulated

The rated input power lies above the input compression point at every corner, by 3.3 dB at 3.6 V and -20 C (-6.04 dBm), 4.0 dB at tt and 3.0 dB at ss_cold, so the output 1 dB compression point and 3 dB past it are reached with every stack device within its rating. At 3.0 V with fast devices at 85 C and best-case passives, and with typical devices at 27 C, 3 dB past compression exceeds the gate rating (doc/crossings.rst), so the rating at 3.0 V is the compression point itself.

Transformer model
-----------------

The transformer is the project's own lumped model, since the kit has no inductor model, and it is not drawn. It has a 24 nH centre-tapped primary made of two coupled 8 nH halves (coupling 0.5 between the halves), a 16 nH secondary, and a coupling of 0.75 from the whole primary to the secondary. Each winding has a Q of 10 at 1.9 GHz. Its loss is split into a DC resistance of top metal (1.5 ohm a primary half, 2 ohm for the secondary) in series with a resistor shunted by 50 nH, so that Q rises with frequency (3.7 at 0.7 GHz, 6.6 at 1.24 GHz, 10.0 at 1.9 GHz and 11.6 at 2.2 GHz, transformer testbench at tt on commit 5a6122c, model) while the centre tap drops only 26 mV at 17 mA. A 0.3 pF MIM across the secondary, in series with a salicided-poly damping resistor, completes the tuning. Each drain carries about 0.61 pF: the 0.22 pF MIM CD, 0.27 pF of the 800 um MOPC's drain (0.09 pF of junction and 0.18 pF of overlap, from the operating point of the sparam deck at tt on the extracted core of commit 93f1b7f) and 0.12 pF of wiring (the merged netlist of `make extracted`). With that the model passes 61% of the primary power to the load at 1.9 GHz, against a bound of 76.7% that its Q and coupling set, and presents 315 + j49 ohm between the drains (transformer testbench at tt, `make results` on commit 69c6b08). The results table gives its efficiency at every corner (60.6 to 61.6%). The cascodes were widened from 600 to 800 um in revision 4, which moved the drain capacitance from 0.49 to 0.61 pF and the primary's tuning down from about 2.1 to 1.9 GHz, and raised the lowest gain at ss_hot. A secondary closer to the bound costs transimpedance at 0.7 GHz, where the gain binds, and the best one found at constant transimpedance there (13 nH with 0.47 pF, 62.9% in the transformer testbench at tt on commit 9313913, model) lost 0.45 dB of gain at 2.2 GHz in the whole driver (doc/attempts/op1db_secondary_13n.md). doc/xfmr_tolerance.rst gives the sparam and compression figures at ss_hot over the model's tolerance set (`make xfmr-tolerance` on commit f5db6e3). Every case meets the gain and compression rows there; the least margins are 12.48 dB of lowest gain with the primary 10% low and 10.00 dBm with the primary halves coupled at 0.6, and the largest stack stress is 3.16 V gate to drain with the coupling at 0.70. A real transformer will differ in its coupling, its capacitance between windings and its self-resonance, none of which the model carries.

Not simulated
-------------

- Noise. The devices of ngspice are silent in transient, and no noise figure is specified. No .noise run was made.
- The layout of the bias generator and of the transformer, which stay a schematic and a model. Only the core is drawn and extracted, and its extraction carries capacitance only, no resistance or inductance of the wiring.
- The package, ESD protection and the supply network's impedance.
- Self-heating, ageing and electromigration of the tail (26 to 43 mA over the corners) and the output devices.
- Compression and the tone gain at ff_cold_passives_wcs, a cold crossing of the ranges (doc/crossings.rst).
- The gain and compression point at 3.0, 3.3 and 3.6 V at one process corner, and a supply step during a tone.
- The knee's behaviour under fast supply steps in the whole driver; the block alone overshoots once, by up to 67%, on a 3.0 to 3.6 V step in 100 ns, and settles in 0.6 to 1.6 us.
- The kit's RF model cards (rfmode) in the sign-off. One sparam and one compression run at tt and ss_hot with them moved every figure by under 0.1 dB (doc/failures.rst).
- The gain steps and power-down, which are not built.

Comparison with published work
------------------------------

.. list-table::
   :header-rows: 1

   * -
     - this block
     - 130 nm PDSOI driver [1]
     - 28 nm FD-SOI driver [2]
     - balun-LNA [3]
   * - technology
     - SG13G2 bulk CMOS, sg13_hv MOS
     - 130 nm partially depleted SOI
     - 28 nm FD-SOI
     - 65 nm bulk CMOS
   * - topology
     - CG/CS balun, cascode pair, transformer
     - cascoded differential pair with tail source
     - two cascaded cascode stages
     - CG/CS balun, noise-cancelling
   * - supply (V)
     - 3.0 to 3.6
     - 5
     - not stated for the driver
     - 1.2
   * - band (GHz)
     - 0.7 to 2.2
     - 0.046 to 2.3 (3 dB)
     - 1.4 to 2.3 (balance within 1 dB)
     - 0.3 to 3.5 (best balance)
   * - gain (dB)
     - 13.1 lowest, 17.0 at 1.9 GHz at tt (S21)
     - 19.1 at 1.85 GHz (S21)
     - 20 (small-signal)
     - 15
   * - output 1 dB compression (dBm)
     - 10.5 at ss_hot, 11.2 at tt
     - 25
     - 18.2
     - not given
   * - amplitude / phase error
     - 0.93 dB / 2.5 deg (mismatch, worst corner)
     - about 3 dB / not given
     - under 1 dB / up to 9 deg
     - under 0.3 dB / within 2 deg
   * - DC power (mW)
     - 124.8 at tt
     - not given
     - not given
     - 21
   * - result
     - simulated, extracted core
     - simulated after layout
     - simulated after layout
     - measured

The figures of this block are those of the extracted core in the results table (worst corner unless stated). The others are as published, simulated or measured as the last row says.

[1] T. Lecocq, "Design of power amplifiers in 130 nm CMOS SOI and 28 nm FD-SOI technology for 5G NB-IoT applications" (translated title), doctoral thesis, University of Bordeaux, 2023, section 3.4 and table 3.8. [2] The same thesis, section 3.5.4 and table 3.9. [3] S. C. Blaakmeer, E. A. M. Klumperink, D. M. W. Leenaerts and B. Nauta, "Wideband Balun-LNA With Simultaneous Output Balancing, Noise-Canceling and Distortion-Canceling", IEEE Journal of Solid-State Circuits, vol. 43, no. 6, 2008, abstract.

Neither driver of the thesis is a common-gate/common-source balun: the 130 nm one splits the phase in a differential pair on a tail source, and the 28 nm one takes the inverted signal from part of its first stage. Both drive their own power stage at higher supply (5 V and 3 V), so their output power is not comparable with this block, which drives an external amplifier from a 100 ohm load. The 130 nm driver's balance was limited by an error in its tail bias (about 3 dB between the paths and 15 dB of common-mode rejection), which this block avoids with a stiff, decoupled tail line from a replica. The balun-LNA of [3] is the same CG/CS balun, with the common-source stage scaled in admittance and replica-biased for balance, at low power and small signal. In bulk silicon the common-gate device adds gmb to its input conductance, so the common-source path must carry (1 + eta) more gain than the plain equal-gain condition, as described above. SOI and FD-SOI devices with a floating or biased body have a smaller correction.
