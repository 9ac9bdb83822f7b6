Drawn core
==========

The core is mixer_gm, mixer_quad, mixer_load and mixer_trim_dac, each drawn by a Magic Tcl
script in layout/ with the kit's own device procedures. ``make layout`` runs each script
through layout/draw.sh, which writes build/gds/CELL.gds and adds the EXTBlock layer over the
rppd bodies, which Magic does not write. Extraction is capacitance only.

Each cell has its own configuration of kind analog (signoff/CELL.toml) with the kit's DRC
deck, LVS, extraction and one row from a leaf bench of that cell alone. The mixer's
configuration simulates the four cells from their extracted netlists, so every row of
signoff/mixer.toml is measured on the extracted core with mixer_bias, mixer_lo_buffer and
mixer_if_buffer from the schematic. signoff/crossings.toml does the same.

Floorplans
----------

- mixer_gm (127.4 x 73 um). The main pair is interdigitated ABBA with a dummy at each end.
  The auxiliary pair and its replica share one array, PNXXNP three times, with two dummies at
  each end. The PMOS bleed is an ABBA row with dummies, each unit two 5/0.25 um fingers (design
  failure "Bleed reference sink and LO tail in triode at 1.08 V"). The coupling capacitors sit at the
  corners and under the arrays, each gate resistor under its own capacitor as straight rppd
  stripes. GM_P and GM_N leave the arrays on Metal5 at the two ends of the rows, sized for
  2.6 mA per side, with their pins on the top edge where the quad abuts.
- mixer_quad (130.4 x 51.6 um). Each switch is split into two halves of 10 fingers in one row,
  M1 M2 M2 M1 for the GM_P pair and its mirror M4 M3 M3 M4 for GM_N. QP and QN run on two
  gate lines that swap once at the axis, and the two IFL buses cross every drain riser of the
  other net, so both nets see the same wiring. The 36 um coupling capacitors sit left and
  right, and each 960 um gate resistor is 25 stripes of 38.4 um between them.
- mixer_load. Six rppd stripes of 2 um by 5 um in one guard ring, dummy P N N P dummy, with each side
  two stripes in parallel. The two 18 um capacitors sit side by side on one VDD bottom plate.
- mixer_trim_dac. The 23 unit sources form a 5 x 5 core, point-symmetric about the single
  unit of bit 0, inside a ring of 26 dummies. The switches, inverters and NOR4 sit below.

Figures
-------

From ``signoff run signoff/CELL.toml`` in the CI run of 25 December 2026 (extracted, at tt, ss_cold and
ff_hot), and ``make wiring`` for the Gm drains.

.. list-table::
   :header-rows: 1

   * - Cell
     - Area
     - Wiring
     - Row of its configuration
     - Worst
   * - mixer_gm
     - 9300 um2
     - 684 fF
     - transconductance at 2.5 GHz, drains held at 0.3 V, at least 10.4 mS
     - 11.72 mS (ff_hot)
   * - mixer_quad
     - 6731 um2
     - 348 fF
     - conversion current gain, at least 0.56
     - 0.626 (ff_hot)
   * - mixer_load
     - 1281 um2
     - 42 fF
     - IF pole with 0.7 mA per side, at least 0.6 GHz
     - 0.780 GHz (ss_cold)
   * - mixer_trim_dac
     - 664 um2
     - 94 fF
     - monotonic over codes 0 to 15
     - met at every corner

The Gm drains carry 16.7 and 16.2 fF in mixer_gm and 16.6 fF each in mixer_quad, most of the
latter inside the switches' own Metal1. Joined, GM_P and GM_N carry 33.3 and 32.8 fF against
the budget of 40 fF (``make wiring`` in the CI run of 25 December 2026, with the 0.25 um bleed). The pins of the two cells are 6.7 um apart per side (x = 18.7 um in
mixer_gm, 12 um in mixer_quad), so the top level needs a short jog that neither figure holds.

Own rule check
--------------

layout/rules.py measures LU.b and the wide-line spacing rules of the customer's specification
on the built GDS, and ``make rules`` fails on any violation. Its tests draw known-answer
layouts with the klayout module when they run. All four cells read no violation. The kit's
deck does not compare two wide lines with each other, because each one's wide copy shields
the other; the script does, and it found two 0.22 um spaces between 0.40 um Metal4 lines in
an early mixer_gm that the kit's deck passed.

Planted layout fault
--------------------

tests/faults/dac_unit_left_out.patch draws one unit of bit 3 as a dummy in the DAC script.
The fault entry of signoff/mixer_trim_dac.toml rebuilds the GDS and expects LVS to fail, and
it does.

The picture doc/core_layout.png is written by ``python3 layout/plot.py build/gds
doc/core_layout.png`` from the built GDS, with the four cells side by side.
