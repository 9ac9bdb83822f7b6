Design review
=============

Findings R1 to R14 come from the design review of the mixer plan, which was made by hand
calculation before any simulation. Each line gives the case that failed on the plan, the fix
that the design carries, and the run that covers it. "Waits" means the test belongs to work
that is not built yet and stands in the pending list. Figures are from the schematic, made on
24 December 2026 by the runs named in each line.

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
     - Covered now for P1dB: trim bench p1db at every corner (-8.19 dBm worst, at ss_cold, signoff run). Open for the dynamic margin: the headroom bench prints -102 mV at ss_cold with a -10 dBm tone and the LO running (design failure "Main devices leave saturation at the peaks of a -10 dBm tone"). Listed as ``dynamic``.
   * - R2
     - rppd spread breaks either the gain at ff_hot or the load drop at ss_cold.
     - serious
     - Bleed lets R_L rise at the same drop; gain designed with R_L at bcs and 85 C, headroom with R_L at wcs and -40 C.
     - Covered now at the sign-off corners: twotone function row, 5.06 dB worst at ff_hot (signoff run), and the crossing of R3. The layout half waits for the drawn core.
   * - R3
     - The worst gain case (ss, 85 C, bcs) is not a sign-off corner.
     - serious
     - Gain designed to 4 dB there on the schematic.
     - Covered now: the crossing bench builds ss, 1.08 V, 85 C with bcs passives from the ss_cold corner, and the project's row gain_crossing holds 3 dB there. It reads 3.48 dB (signoff run), short of the 4 dB design aim (design failure "Gain lost at the worst crossing"). The tool limit stands in the pending list as ``crossings``.
   * - R4
     - LO buffer cannot drive DC-coupled wide switches at 2.25 GHz.
     - serious
     - LO AC-coupled to the quad, gates biased at VB_QUAD from a replica, buffer at 3 mA.
     - Open at ff_hot: the lo_swing leaf bench reads 0.303 V at tt, 0.321 V at ss_cold and 0.271 V at ff_hot (signoff sim lo_swing at each corner). See the design failure "LO swing short of 0.3 V at ff_hot". Listed as ``lo_swing``.
   * - R5
     - IF follower clips at 1.08 V with its gate at VDD - 0.15 V.
     - serious
     - Follower gate biased at VDD through rppd, wide follower at low Vov, sink with small Vdsat.
     - Covered now: if_buffer leaf bench at ss_cold (sink margin 80 mV at 0.21 V peak per side at the load, signoff sim if_buffer at ss_cold); p1db at ss_cold.
   * - R6
     - Coupling start-up offsets fall in the DFT bins and fake IM2 and IM3.
     - serious
     - Coupling time constants of 200 ns or more, LO starting at its mean, one-tone self-test.
     - Covered now: the one-tone self-test in codesweep reads -86.7 dBc in the worst bin at tt (signoff run). See the design failure "Bias drift after start-up in the self-test bins".
   * - R7
     - The auxiliary pair is not small-signal, so a gm3-only model misplaces the null.
     - serious
     - Termination halves the gate swing; the model uses the swept I(V) at the bench amplitude.
     - Waits for the model (model_error).
   * - R8
     - The model omits the quad's IM3.
     - serious
     - Back end budgeted above +16 dBm; the model calibrates the quad's share from a code-0 run.
     - Open: the back end measures near +5 dBm, not +16 dBm (design failure "IM3 of the quad sets IIP3 at every code", and the note "Cancellation attempts"). model_error waits for the model.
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
     - Covered now: the unit tests of the trim procedure (flat data).
   * - R12
     - CPU time of the trim bench.
     - minor
     - P1dB by bisection in 6 runs, faults at typical-only rows, ``minutes`` on long benches.
     - Covered now: the note "Simulation time" records each bench's CPU time and the CI wall time. A two-tone run takes 10 s.
   * - R13
     - Gain and IIP2 read at the wrong node.
     - minor
     - Both read at IF_P - IF_N on the load; follower coupling corner below 1 MHz.
     - Covered now: twotone deck and tests/test_tones.py.
   * - R14
     - Follower loss and MIM area underestimated.
     - minor
     - Both carried in the budgets.
     - Covered now for the loss: if_buffer leaf bench (2.5 to 2.7 dB over tt, ss_cold and ff_hot). Area waits for the layout.

Later cases
-----------

Two more cases were raised in a second review of the plan, made by reading it, after design had
started.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - The DAC unit is a flat mirror of IREF, but the held code needs a temperature slope. The case estimates by hand that with a flat unit the best code moves from 8 to about 5.5 at -40 C and 10.5 at 85 C, which costs about 4 dB cold when code 8 is held.
     - serious
     - mixer_bias derives the DAC unit from a weak-inversion pair whose Vgs difference sits across an rppd resistor (PTAT, fed by IREF, not self-biased), less a flat share of IREF to steepen the slope. IREF is flat with temperature.
     - Open: the DAC current at code 8 reads 20.8, 25.3 and 29.2 uA at -40, 27 and 85 C (signoff sim dac at tt with the temperature moved), a ratio of 0.82 and 1.16. The case's hand factors ask for about 0.69 and 1.30, so the slope looks about half as steep as needed. Its effect on the held code is judged by code_loss, which waits for the model. Listed as ``slope``.
   * - T2
     - With codes starting from zero current, one LSB is an eighth of the main IM3, too coarse for 1 dB of code loss at a deep null.
     - serious
     - Codes 1 to 15 add a pedestal of eight units, so the null sits near 16 units and one code is a sixteenth of it. Code 0 stays off.
     - Covered now for the circuit: dac leaf bench. The step against 1 dB at the deepest null waits for the null itself (cancellation row).
