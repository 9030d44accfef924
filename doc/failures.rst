Design failures
===============

Each entry is a failure met while the schematic was designed, with its cause and the fix. Figures are from ngspice on the schematic at the corner named. Gain, match, balance and operating points were measured with short decks of the same analyses as the sparam and balance testbenches, run outside signoff, and the compression figures with the compression testbench through `signoff sim`.

Common-gate path lost behind undecoupled bias lines
---------------------------------------------------

The first assembly had no decoupling on the bias lines. The gate of MCG and the gate of MSRC then followed the input through the gate capacitances, so MCG carried almost no signal and the balun output BALP was a third of BALN. Every bias line now has a 2.4 pF MIM capacitor inside the core.

Input sink in triode
--------------------

With the sink replica at the wrong ratio, MSRC carried 5 mA at 0.35 V and sat in triode. The input was then matched by the sink's channel resistance instead of MCG (S11 read -16 dB while the gain was 3 dB). The replica now sets 150 uA in one finger of MSRC, and the common-gate replica runs over 5 kohm so that the input node sits near 0.55 V.

Mirror error from unequal finger widths
---------------------------------------

The reference device had one 4 um finger and the device that feeds the PMOS master one 1 um finger. The narrow-width shift of the threshold made the 1 to 4 ratio 1.06 at tt and 1.29 at ss_cold, so every bias current moved by up to 29% with temperature. Both are now built of 1 um fingers, and the master current stays within 1% of 25 uA at every corner.

Common-source current set by drain-induced barrier lowering
-----------------------------------------------------------

With the common-source cascode on VBCAS, MCS worked at 1.4 to 1.8 V of drain voltage while its diode replica worked at 0.93 V. Its current was 30% above the mirrored value and 4.9 mA at ff_cold, where the cascode MCSC kept only 0.04 V above saturation. The cascode gate of the common-source path is now VBCG, which puts the drain of MCS at 0.42 to 0.55 V, close to its replica, and MCS tracks MCG within 20% at every corner.

Phase error from unequal cascode poles
--------------------------------------

MCS is wider than MCG, so the cascode node of the common-source path carried more capacitance, and the phase error grew to 8 degrees at 2.2 GHz. An 80 fF capacitor on the common-gate cascode node matches the two poles and holds the phase error under 3 degrees with no mismatch.

Mu1 resting on rounding at 10 GHz
---------------------------------

The secondary tuning capacitor shorts the output at 10 GHz, so |S22| approached 1 and Mu1 read 1.002. An 11 ohm salicided poly resistor in series with that capacitor gives the output some loss there, and Mu1 stays above 1.04 at every corner.

Gain at ss_hot (open)
---------------------

At the fixed 100 uA reference the bias currents do not rise with temperature, and the gm of the balun and of the output pair falls about 2 dB each from -20 to 85 C. The lowest gain is 11.55 dB at ss_hot against 12 dB. Attempts so far, each measured with the sparam bench at tt and ss_hot:

.. list-table::
   :header-rows: 1

   * - attempt
     - change
     - lowest gain, tt / ss_hot
   * - 1
     - 26 nH primary, 300 um output pair, stability network lightened to 5 kohm and 15 fF
     - 14.9 / 11.5 dB
   * - 2
     - 42 nH primary, 28 nH secondary
     - 15.5 / 12.1 dB, with the tail node at 0.45 V, which left the tail 0.02 V above saturation
   * - 3
     - tail node raised to 0.55 V, cascode gate 0.32 V below VDD
     - 15.6 / 11.6 dB

Output compression (open)
-------------------------

The output 1 dB compression point is 7.5 dBm at tt and 5.3 dBm at ss_hot. At the compression point the input is near -7.5 dBm, and the peak signal current into the input, about 2.7 mA, reaches the 2.9 mA bias of MCG. The common-source path is driven as hard. A first attempt raised MCG and MSRC to 4.5 mA with MCG narrowed to 100 um to keep the match. It moved the compression point only 0.3 dB at tt (7.8 dBm), because MCS compresses at nearly the same level, and it cost 6 mW, so it was not kept.

Amplitude balance (open)
------------------------

With no mismatch the balun outputs differ by up to 0.91 dB (tt), and the error falls across the band, from +0.9 dB at 0.7 GHz to +0.3 dB at 2.2 GHz at tt and from +0.4 to -0.6 dB at ss_cold. The 20 mismatch samples then reach 1.33 dB at ff_cold. Attempts, each run with the balance testbench's circuit at the four corners with no mismatch:

.. list-table::
   :header-rows: 1

   * - attempt
     - change
     - signed error from 0.7 to 2.2 GHz
   * - 1
     - 80 fF pole-equalising capacitor, MCS at 3.5 mA (the circuit as it stands)
     - +0.91 to +0.29 dB at tt, +0.36 to -0.57 dB at ss_cold
   * - 2
     - MCS narrowed to 180 um with no equalising capacitor
     - flat across the band but +2.1 to +2.2 dB at tt, because MCS sits 0.1 V above saturation and loses gm
   * - 3
     - 40 fF equalising capacitor and 4.1 mA in MCS
     - +0.68 to 0.00 dB at tt, -0.10 to -1.20 dB at ss_cold
