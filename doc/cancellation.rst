Cancellation and the back end's IM3
===================================

The transconductor cancels its own third-order term, but the mixer's IIP3 is set by the back
end (quad, load and the nodes between them). The cancellation row, IIP3 at the procedure's code
against code 0 at tt, is therefore out of reach in this topology at this supply. The locked
row carries ``out_of_reach`` with the three records below, and it is still run and printed as
unmet with its figure.

.. list-table::
   :header-rows: 1

   * - Record
     - Design
     - Code 0
     - Best code
     - Cancellation
   * - attempt-1.rst
     - the first cut
     - +1.86 dBm
     - +1.86 dBm
     - -0.15 dB
   * - attempt-2.rst
     - back-end sizing, and six times the auxiliary current (two scratch clones)
     - +5.30, +4.20 dBm
     - +5.45, +4.20 dBm
     - +0.19, 0 dB
   * - attempt-3.rst
     - the back end sized from the mechanism below (the tree)
     - +3.73 dBm
     - +3.73 dBm
     - -0.16 dB

Attempt 2 ran with a 275 ohm load. The other two run with the 375 ohm load that the gain at the
worst crossing needs.

Diagnostic runs
---------------

The bench ``diagnose`` (no row) runs three diagnostic cases at any corner::

    signoff sim signoff/mixer.toml diagnose --corner tt

- The transconductor alone, with mixer_bias and mixer_trim_dac, its drains held by DC sources at
  the rest level of the whole mixer, and IM3 read at 2.45 and 2.60 GHz in those sources.
- The whole mixer with IFL_P and IFL_N held by DC sources at their rest level, and the IF read as
  the difference of their currents.
- The whole mixer behind an ideal cascode at codes 0, 4, 8 and 12. GM_P and GM_N are held by DC
  sources at their rest level, an ideal current-controlled source copies each holding source's
  current into the quad's source on that side, and the IF is read at the pins as in the
  two-tone bench. The wiring that the quad's extracted netlist carries on its sources stays on
  the switches' side.

The rest levels come from the operating point of the whole mixer at the same corner (code 8,
LO at its mean), so no hold level is typed into the bench. The holding sources and the copying
sources exist only in the bench's own copy of the top level, never in the product.

.. list-table::
   :header-rows: 1

   * - Design
     - Transconductor alone, code 0 and 8
     - IF nodes held, code 0 and 8
     - Whole mixer, code 0 and 8
   * - first cut (review F1, drains held at 0.27 V)
     - +12.4, +24 dBm
     - +8.5, +9.7 dBm
     - +1.86, +1.65 dBm
   * - attempt 3, the tree (25 December 2026, drains at 0.311 V)
     - +13.8, +19.5 dBm
     - +11.0, +13.3 dBm
     - +3.73, +3.50 dBm
   * - the tree, extracted core (diagnose at tt, 25 December 2026, drains at 0.311 V)
     - +13.6, +20.5 dBm
     - +9.41, +10.29 dBm
     - not in this bench

The first two rows were taken on the schematic.

The ideal cascode takes the signal off the Gm drains. The earlier figures come from a scratch
copy of the two-tone deck at the review of the drawn core, on the schematic at tt. The later
ones come from the bench at tt on the extracted core, with the hold level taken from the
operating point (0.3108 V), in 4.8 minutes of wall time on two cores::

    signoff sim signoff/mixer.toml diagnose --corner tt -j 2

.. list-table::
   :header-rows: 1

   * - Run
     - Code 0
     - Code 4
     - Code 8
     - Code 12
     - Best code over code 0
     - Gain
   * - scratch copy, schematic, drains held at 0.311 V
     - +7.05 dBm
     - +7.95 dBm
     - +7.90 dBm
     - +7.83 dBm
     - 0.90 dB
     - 6.6 to 6.9 dB
   * - diagnose, extracted core, 25 December 2026
     - +6.28 dBm
     - +7.07 dBm
     - +7.05 dBm
     - +7.01 dBm
     - 0.79 dB
     - 6.48 to 6.82 dB

These cascode runs were made on the design before the saturated-switch redesign (design
failure "On switches in triode with the LO running"), whose 1.5 mA of bleed and saturated
switches now give the Gm drains some of a cascode's isolation. The sweep has not been repeated
on the new design.

Even with an ideal cascode the best code (code 4) is only 0.79 dB above code 0 on the
extracted core, against the 3 dB that the cancellation row asks, so the row stays out of
reach in this topology. At code 4 the cascode raises IIP3 from +3.56 dBm (trim bench, same
corner and netlist, 25 December 2026) by 3.5 dB and gain from 4.82 to 6.71 dB, so OIP3 rises
from +8.4 to +13.8 dBm. The extracted core reads 0.8 to 0.9 dB below the schematic at every
code. The quad's extracted wiring stays on the switches' side of the ideal cascode, where
added capacitance costs IIP3 (next section), but we have not separated it from the rest of the
extraction.

IM3 of the back end
-------------------

We found the mechanism on the first cut at tt, code 8, by holding one node at a time in scratch
copies of the two-tone deck (not in the tree), on 25 December 2026:

.. list-table::
   :header-rows: 1

   * - Change in the scratch copy
     - IIP3
     - Gain
   * - none
     - +1.65 dBm
     - 5.61 dB
   * - IFL_P/N held at their mean level under the LO (0.592 V)
     - +9.8 dBm
     -
   * - ideal cascode: Gm drains held at 0.381 V, their current copied into the switches
     - +7.2 dBm
     - 7.36 dB
   * - the same with IFL_P/N held
     - +16.9 dBm
     -
   * - ideal cascode, 50, 100 or 150 fF added on the switches' side
     - +4.8, +3.2, +1.9 dBm
     - 7.1, 6.7, 6.3 dB
   * - ideal cascode, 645 ohm added on the switches' side
     - +0.8 dBm
     - 4.4 dB
   * - bleed at 1.0 mA instead of 0.6 mA
     - +2.1 dBm
     - 6.2 dB
   * - ideal LO at the quad gates, 40 ps edges, 0.34 and 0.40 V peak
     - +1.5, +2.9 dBm
     - 5.6, 5.2 dB

An AC run of the transconductor with its drains held at 0.381 V gives an output admittance of
1.55 mS and 103 fF per side at 2.5 GHz. The main pair gives 1.43 mS of it, and longer main
devices (0.2 to 0.4 um at the same W/L) leave it unchanged: their gds falls from 1.27 to
0.88 mS, but the larger gate-drain capacitance takes the difference back.

So the IM3 is made at the switches' common source. The RF current divides between the
switches and the admittance that the transconductor and the wiring put on that node. The
switches' input impedance depends on the signal current (their Vgs, and during commutation the
IF swing on their drains), so the share lost into the admittance is signal dependent. An ideal
cascode hides the admittance and gains 5.6 dB, and a plain 645 ohm on the node costs more than
the whole transconductor does. A real cascode does not fit in 1.08 V with the load drop that
the gain at the crossings needs.

The levers left are a larger and faster LO at the gates, which shortens commutation, a higher
Gm drain level, which lowers the main devices' gds, and less capacitance on GM_P and GM_N. The
tree takes the first two (attempt 3). The third is held by the layout, which allows at most
40 fF of wiring on each of GM_P and GM_N.
