Layout
======

Every leaf of the mixer is drawn by a short Magic Tcl script in layout/ with the kit's own
device procedures, and layout/mixer.tcl assembles them into the macro. ``make layout`` runs each
script through layout/draw.sh, which writes build/gds/CELL.gds and adds the EXTBlock layer over
the rppd bodies, which Magic does not write. The macro reads its leaves' GDS back unchanged and
adds only its straps, pins and net names. draw.sh also writes each cell's LEF abstract, the
macro's into build/lef/mixer.lef. Neither the GDS nor the LEF is committed. Extraction is capacitance only.

Each leaf has its own configuration of kind analog (signoff/CELL.toml) with the kit's DRC deck,
LVS, extraction and one row from a leaf bench of that cell alone. The mixer's configuration and
the crossings simulate all eight leaves from their extracted netlists, with the top level
spice/mixer.spice around them. signoff/mixer_macro.toml signs off the flattened macro: DRC, LVS
against spice/mixer.spice, the LEF check, and its gain row at every corner on the extracted
macro.

Leaves
------

- mixer_rf_term (24 x 9 um). One 4 um by 1.4 um rppd stripe across the axis in a guard ring on
  VSS, each head taken up to TopMetal1 and out to a bar that runs from edge to edge. The bars
  carry the RF pins on the macro's bottom edge and meet mixer_gm's feeds above.
- mixer_gm (127.4 x 73 um). The main pair is interdigitated ABBA with a dummy at each end.
  The auxiliary pair and its replica share one array, PNXXNP three times, with two dummies at
  each end. The PMOS bleed is an ABBA row with dummies, each unit two 5/0.25 um fingers. The
  coupling capacitors sit at the corners and under the arrays, each gate resistor under its own
  capacitor as straight rppd stripes. GM_P and GM_N leave the arrays on Metal5 at the two ends
  of the rows, sized for 2.6 mA per side, with their pins on the top edge. The RF feeds come
  down from the top plates on TopMetal1 to the bottom edge.
- mixer_quad (130.4 x 51.6 um). Each switch is split into two halves of 10 fingers in one row,
  M1 M2 M2 M1 for the GM_P pair and its mirror M4 M3 M3 M4 for GM_N. QP and QN run on two
  gate lines that swap once at the axis, and the two IFL buses cross every drain riser of the
  other net, so both nets see the same wiring. The 36 um coupling capacitors sit left and
  right, and each 960 um gate resistor is 25 stripes of 38.4 um between them.
- mixer_lo_buffer (130.4 x 41 um). The pair sits on the axis in two groups, A B B A and its
  mirror B A A B, each of four halves of eight 2 um fingers with a dummy at each end. The loads
  lie between the groups in one guard ring as ten 1 um stripes, dummy P N N P N P P N dummy,
  four in parallel per side. The tail is one 55-finger device above the pair, under the filter
  and decoupling capacitors, whose VSS bottom plates shield it. The coupling capacitors sit at
  the outer edges above the LOB pins, with their 385 um gate resistors under them. The LOB
  tracks run 1.5 um apart on Metal3 and cross once at the axis. No TopMetal2 is drawn, and
  between 8 and 14 um from the axis the LO nets keep to Metal1 to Metal3, because the IFL pair
  crosses there on TopMetal2.
- mixer_load (41.2 x 31.1 um). Six rppd stripes of 2 um by 5 um in one guard ring, dummy P N N P
  dummy, with each side two stripes in parallel. The two 18 um capacitors sit side by side on
  one VDD bottom plate.
- mixer_if_buffer (120.3 x 37.7 um). Mirrored about the axis: the sink gate filter in the
  middle, then on each side the follower in its isolated p-well (nBuLay under an N-well ring on
  VDD, the body tied to the output), the 14-finger sink turned on its side with a substrate tie
  outside it, and the coupling capacitor over its 960 um bias resistor. VDD and VSS run as
  Metal3 rails along the bottom edge.
- mixer_bias (48.6 x 66.5 um). The PMOS mirrors of VBP are two rows of 13 finger pairs of 10 um,
  the lower row the upper one reversed, so that every mirror shares the diode's centroid, each
  row ending in dummies. The VBL mirror is one row of 11 pairs, symmetric about its middle pair.
  The NMOS sinks share a row with MN3 split round the MN5 and MN7 pair, the replicas of the main
  device and of the switch stand side by side, and the reference row holds MN0 beside MN1 and
  MNA between the two halves of MNB. Every signal pin is on the top edge on Metal3.
- mixer_trim_dac (19.1 x 36.2 um). The 23 unit sources form a 5 x 5 core, point-symmetric about
  the single unit of bit 0, inside a ring of 26 dummies. The switches, inverters and NOR4 sit
  below. TRIM0 to TRIM3 leave on Metal3 at the bottom edge and IAUX on Metal3 at the left edge.

A tail or mirror is drawn with its diode's finger width, because the kit's model gives a wider
finger more current per um at these biases (design failure "Wider fingers change a mirror's
ratio"). The LO tail therefore keeps 55 fingers of 10 um and the IF sinks 14 of 5 um, and the
PMOS mirrors of mixer_bias went to 10 um fingers together with their diode, from 190 fingers in
the cell to 116.

The macro
---------

.. image:: macro_layout.png
   :width: 40%

The signal path runs up the macro's axis (x = 0): the RF pins and mixer_rf_term on the bottom
edge, a channel for the bias lines, mixer_gm, the abutting mixer_quad, mixer_lo_buffer over the
quad's coupling capacitors, mixer_load, and mixer_if_buffer with the IF pins on the top edge.
mixer_bias sits left of the termination and mixer_trim_dac right of it, under the Gm cell's bias
pins. The LO comes in on the two side edges, LO_P left and LO_N right, because the two input
routes can then be mirror images of each other, which every paired route of the macro is.

- The RF lines are straight TopMetal1 bars from the termination up to the Gm feeds.
- Each Gm drain takes a Metal5 jog in the 2.4 um gap between mixer_gm and mixer_quad, from
  x = 18.66 um to x = 12 um.
- The LO buffer's outputs drop straight onto the quad's plates on TopMetal1, 2 um.
- Each IFL bus of the quad rises at x = 11 um to a TopMetal2 line over the LO buffer, lands on
  the load's top plate, and the plate's tab goes on up to the IF buffer's input on TopMetal1.
- The bias lines leave mixer_bias on Metal3, cross the channel under mixer_gm on Metal2 tracks,
  and those for the quad, the LO buffer and the IF buffer rise on Metal3 in a channel left of
  the leaves.
- VSS and VDD run up both sides as TopMetal2 trunks, VSS inside VDD. Each leaf's supply pins are
  strapped out to both sides where the leaf has them on both, and a VDD strap crosses the VSS
  trunk under it on TopMetal1 or a lower metal. A Metal2 VSS rail runs along the bottom edge
  under the termination, the bias and the DAC.

Every pin is labelled on metal at the macro's edge:

.. list-table::
   :header-rows: 1

   * - Pin
     - Edge
     - Metal
   * - RF_P, RF_N
     - bottom, x = -10.5 and +10.5 um
     - TopMetal1
   * - TRIM0 to TRIM3
     - bottom, right of the termination
     - Metal3
   * - IREF
     - left
     - Metal2
   * - LO_P, LO_N
     - left and right
     - TopMetal1
   * - IF_P, IF_N
     - top, x = -20.2 and +20.2 um
     - Metal5
   * - VDD, VSS
     - top ends of the trunks, both sides
     - TopMetal2

The LEF abstract is CLASS BLOCK, 158.6 um by 314.3 um, with its origin on the axis 146 um above
the bottom edge (the top of mixer_gm), with each pin on its metal and every other shape of a layer as one obstruction over the
whole macro. The macro is 49,848 um2 (0.0498 mm2) against the aim of 0.05 mm2; the eight leaves
take 31,333 um2 of it.

Figures
-------

From ``signoff run signoff/CELL.toml`` in the CI run of commit e093da2 (extracted, at tt, ss_cold
and ff_hot; the macro's wiring is its pex figure).

.. list-table::
   :header-rows: 1

   * - Cell
     - Area
     - Wiring
     - Row of its configuration
     - Worst
   * - mixer_rf_term
     - 216 um2
     - 7.8 fF
     - input return loss at 2.5 GHz against 100 ohm, at least 15 dB
     - 21.9 dB (ss_cold)
   * - mixer_gm
     - 9300 um2
     - 676 fF
     - transconductance at 2.5 GHz, drains held at 0.3 V, at least 10.4 mS
     - 11.72 mS (ff_hot)
   * - mixer_quad
     - 6731 um2
     - 347 fF
     - conversion current gain at 0.37 mA per side, at least 0.56
     - 0.606 (ff_hot)
   * - mixer_lo_buffer
     - 5346 um2
     - 498 fF
     - LO at the outputs on 120 fF per side, least peak per side, at least 0.35 V
     - 0.378 V (ss_cold)
   * - mixer_load
     - 1281 um2
     - 42 fF
     - IF pole with 0.37 mA per side, at least 0.6 GHz
     - 0.780 GHz (ss_cold)
   * - mixer_if_buffer
     - 4535 um2
     - 541 fF
     - follower gain at 250 MHz into 1 kohm and 0.5 pF, at least -2.2 dB
     - -1.97 dB (ff_hot)
   * - mixer_bias
     - 3234 um2
     - 323 fF
     - least Vds - Vdsat of the cell's mirrors at rest, at least 0 mV
     - +21.5 mV (ss_cold, MP3)
   * - mixer_trim_dac
     - 690 um2
     - 96 fF
     - monotonic over codes 0 to 15
     - met at every corner
   * - mixer (macro)
     - 49,848 um2
     - 2,757 fF
     - conversion gain of the extracted macro, at least 3 dB
     - 4.60 dB (ff_hot)

Wiring budgets
--------------

``make wiring`` extracts every leaf and the macro and prints the macro's own wiring on its signal
nets, the macro's total on a net less what the leaves carry on it themselves. The Gm drains are
judged whole, as before, and the two RF routes against each other. Figures from the CI run of
commit e093da2 (layout/wiring.py).

.. list-table::
   :header-rows: 1

   * - Net
     - Budget
     - Figure
   * - LOB_P, LOB_N, added
     - at most 25 fF each
     - 0.57 and 0.28 fF
   * - IFL_P, IFL_N, added
     - at most 30 fF each
     - 11.23 and 11.45 fF
   * - GM_P, GM_N, whole net
     - at most 40 fF each
     - 34.54 and 34.26 fF
   * - RF_P against RF_N, whole net
     - within 2 fF
     - 31.69 and 31.27 fF, 0.42 fF apart

LOB_P carries more than LOB_N because the VB_QUAD strap crosses under its drop only.

Own rule check
--------------

layout/rules.py measures LU.b and the wide-line spacing rules of the customer's specification
on the built GDS of every leaf and of the macro, and ``make rules`` fails on any violation.
Its tests draw known-answer layouts with the klayout module when they run. Every leaf and the
macro read no violation. The kit's deck does not compare two wide lines with each other,
because each one's wide copy shields the other; the script does, and it found two 0.22 um
spaces between 0.40 um Metal4 lines in an early mixer_gm that the kit's deck passed.

Planted layout fault
--------------------

tests/faults/dac_unit_left_out.patch draws one unit of bit 3 as a dummy in the DAC script.
The fault entry of signoff/mixer_trim_dac.toml rebuilds the GDS and expects LVS to fail, and
it does.

The picture doc/macro_layout.png is written by ``make plot`` (layout/plot.py) from the built
GDS of the macro.
