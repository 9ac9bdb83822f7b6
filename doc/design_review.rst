Design review
=============

The plan was reviewed before design by reviewers who had no part in it. Each finding below
is a case that failed on the plan, the fix that the design carries, and the run that shows it.
"Waits" means the test belongs to work that is not built yet and stands in the pending list.

Findings R1 to R14
------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Stack collapses at ss_cold under a -10 dBm tone, so P1dB fails while the rest margin passes.
     - serious
     - 100 ohm termination across the RF pins, PMOS bleed of 30 % into the Gm drains, headroom budgeted at -10 dBm with the LO running.
     - Covered now: trim bench p1db at every corner (-7.1 dBm worst, at ss_cold); headroom bench prints the dynamic margin at -10 dBm.
   * - R2
     - rppd spread breaks either the gain at ff_hot or the load drop at ss_cold.
     - serious
     - Bleed lets R_L rise at the same drop; gain designed with R_L at bcs and 85 C, headroom with R_L at wcs and -40 C.
     - Covered now: twotone at every corner (function row). The layout half waits for the drawn core.
   * - R3
     - The worst gain case (ss, 85 C, bcs) is not a sign-off corner.
     - serious
     - Gain designed to 4 dB there on the schematic.
     - Partly open: ``make crossings`` runs ss at 85 C, but with wcs passives, because signoff sim cannot move the passive corner. Listed as ``crossings``.
   * - R4
     - LO buffer cannot drive DC-coupled wide switches at 2.25 GHz.
     - serious
     - LO AC-coupled to the quad, gates biased at VB_QUAD from a replica, buffer at 3 mA.
     - Covered now: lo_swing leaf bench. It reads 0.31 V at tt, 0.32 V at ss_cold and 0.27 V at ff_hot, so ff_hot is short of 0.3 V (note on the LO buffer).
   * - R5
     - IF follower clips at 1.08 V with its gate at VDD - 0.15 V.
     - serious
     - Follower gate biased at VDD through rppd, wide follower at low Vov, sink with small Vdsat.
     - Covered now: if_buffer leaf bench at ss_cold (sink margin 149 mV at 0.2 V peak per side); p1db at ss_cold.
   * - R6
     - Coupling start-up offsets fall in the DFT bins and fake IM2 and IM3.
     - serious
     - Coupling time constants of 200 ns or more, LO starting at its mean, one-tone self-test.
     - Partly open: the self-test in codesweep reads -79.3 dBc at 200 MHz against -85 dBc. Listed as ``selftest``.
   * - R7
     - The auxiliary pair is not small-signal, so a gm3-only model misplaces the null.
     - serious
     - Termination halves the gate swing; the model uses the swept I(V) at the bench amplitude.
     - Waits for the model (model_error).
   * - R8
     - The model omits the quad's IM3.
     - serious
     - Back end budgeted above +16 dBm; the model calibrates the quad's share from a code-0 run.
     - Open: the back end measures near +5 dBm, not +16 dBm (note on quad IM3). model_error waits for the model.
   * - R9
     - Re-trimming at each corner is not a production trim.
     - serious
     - Procedure at the tester condition (corner process and passives, 1.2 V, 27 C), code held at the corner; DAC unit carries a temperature slope.
     - Covered now for the procedure: the trim bench trims at the tester condition and judges at the corner. The slope's effect waits for code_loss.
   * - R10
     - DAC full scale five times too large.
     - minor
     - Full scale near 30 to 40 uA per side.
     - Covered now: dac leaf bench (36 uA at code 15, tt).
   * - R11
     - Three equal IM3 readings give a NaN vertex.
     - minor
     - No curvature returns the least measured code.
     - Covered now: tests/test_trim.py.
   * - R12
     - CPU time of the trim bench.
     - minor
     - P1dB by bisection in 6 runs, faults at typical-only rows, ``minutes`` on long benches.
     - Covered now: CPU figures in doc/timing.rst.
   * - R13
     - Gain and IIP2 read at the wrong node.
     - minor
     - Both read at IF_P - IF_N on the load; follower coupling corner below 1 MHz.
     - Covered now: twotone deck and tests/test_tones.py.
   * - R14
     - Follower loss and MIM area underestimated.
     - minor
     - Both carried in the budgets.
     - Covered now for the loss: if_buffer bench (2.5 to 2.7 dB). Area waits for the layout.

Later cases
-----------

Two more cases were raised on the plan after design had started.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - The DAC unit is a flat mirror of IREF, but the held code needs a temperature slope. With a flat unit the best code moves by about 2.5 codes from 27 C to either end.
     - serious
     - mixer_bias derives the DAC unit from a weak-inversion pair whose Vgs difference sits across an rppd resistor (PTAT, fed by IREF, not self-biased), less a flat share of IREF to steepen the slope. IREF is flat with temperature.
     - Open: the slope's effect on the held code is judged by code_loss, which waits for the model. Listed as ``slope``.
   * - T2
     - With codes starting from zero current, one LSB is an eighth of the main IM3, too coarse for 1 dB of code loss at a deep null.
     - serious
     - Codes 1 to 15 add a pedestal of eight units, so the null sits near 16 units and one code is a sixteenth of it. Code 0 stays off.
     - Covered now for the circuit: dac leaf bench. The step against 1 dB at the deepest null waits for the null itself (cancellation row).
