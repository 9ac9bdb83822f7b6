Design review
=============

Figures that name the CI run of 25 December 2026 without a commit come from the clean-clone run
of commit 72c8d7c, with the four core cells extracted and the bias, LO buffer and IF buffer from
the schematic. Figures of the whole drawn macro name commit e093da2.

Findings R1 to R14 come from the design review of the mixer plan, which was made by hand
calculation before any simulation. Each line gives the case that failed on the plan, the fix
that the design carries, and the run that covers it. "Waits" means the test belongs to work
that is not built yet and stands in the pending list. Each figure names the run that made it.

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
     - Covered now for P1dB: trim bench p1db at every corner, -7.81 dBm worst at ss_cold on the extracted core at the part's code (CI run of 25 December 2026, with the saturated bias). Open for the dynamic margin: with a -10 dBm tone and the LO running the headroom bench prints -46 mV on the Gm devices (ff_hot_low) and -120 mV on the conducting switches (ss_cold) (design failure "Main devices leave saturation at the peaks of a -10 dBm tone"). Listed as ``dynamic``.
   * - R2
     - rppd spread breaks either the gain at ff_hot or the load drop at ss_cold.
     - serious
     - Bleed lets R_L rise at the same drop; gain designed with R_L at bcs and 85 C, headroom with R_L at wcs and -40 C.
     - Covered now: rows function and gain_layout on the extracted core, 4.65 dB worst (ff_hot) at the part's code, and the crossings of R3 (CI run of 25 December 2026, with the saturated bias).
   * - R3
     - The worst gain case (ss, 85 C, bcs) is not a sign-off corner.
     - serious
     - Gain designed to 4 dB there on the schematic.
     - Covered now: signoff/crossings.toml holds ss, 1.08 V, 85 C with bcs passives as the corner ss_hot, and on the extracted core its row gain_crossing reads 3.53 dB there at code 8 and 3.45 dB at the part's code, and 4.17 dB at ff_hot_low (CI run of 25 December 2026, with the saturated bias), short of the 4 dB design aim at ss_hot (design failure "Gain lost at the worst crossing").
   * - R4
     - LO buffer cannot drive DC-coupled wide switches at 2.25 GHz.
     - serious
     - LO AC-coupled to the quad, gates biased at VB_QUAD from a replica, buffer at 3 mA.
     - Covered now: row lo_at_quad in crossings.toml, 0.337 V worst (ss_hot) and 0.403 V at ff_hot on the extracted core (CI run of 25 December 2026, with the saturated bias), after the fix of design failure "LO swing short of 0.3 V at ff_hot" and the 275 ohm LO load.
   * - R5
     - IF follower clips at 1.08 V with its gate at VDD - 0.15 V.
     - serious
     - Follower gate biased at VDD through rppd, wide follower at low Vov, sink with small Vdsat.
     - Covered now: row follower_sink in crossings.toml, +117.6 mV worst at ss_cold with 0.2 V peak per side at the load and the mixer's rest current of 0.37 mA per side (CI run of 25 December 2026); p1db at ss_cold.
   * - R6
     - Coupling start-up offsets fall in the DFT bins and fake IM2 and IM3.
     - serious
     - Coupling time constants of 200 ns or more, LO starting at its mean, one-tone self-test.
     - Covered now: the one-tone self-test in codesweep reads -87.3 dBc in the worst bin at tt on the extracted core (signoff run of 25 December 2026). See the design failures "Bias drift after start-up in the self-test bins" and "Start-up drift of the quad gate bias".
   * - R7
     - The auxiliary pair is not small-signal, so a gm3-only model misplaces the null.
     - serious
     - Termination halves the gate swing; the model uses the swept I(V) at the bench amplitude.
     - Covered now: the model takes IM3 from the swept curves at the bench's gate amplitude (note "Error and noise model"). model_error reads 0.049, 0.082 and 0.142 dB at tt, ss_cold and ff_hot on the extracted core at the part's code, and gm_model_error 0.376 dB at tt (CI run of 25 December 2026, with the saturated bias). The trivial predictor of L5 reads 0.23 to 0.27 dB.
   * - R8
     - The model omits the quad's IM3.
     - serious
     - Back end budgeted above +16 dBm; the model calibrates the quad's share from a code-0 run.
     - Open for the budget: the back end sets IIP3 near +4.1 dBm at tt, not +16 dBm (note "Cancellation and the back end's IM3"). Covered for the model: it calibrates the back end from the code-0 run at each corner and is compared at the procedure's code, model_error 0.142 dB worst at ff_hot (CI run of 25 December 2026, with the saturated bias). The back end alone sets +3.33 dBm at tt in the model.
   * - R9
     - Re-trimming at each corner is not a production trim.
     - serious
     - Procedure at the tester condition (corner process and passives, 1.2 V, 27 C), code held at the corner; DAC unit carries a temperature slope.
     - Covered now: the trim bench trims at the tester condition and judges at the corner, and code_loss (model) reads 0.00 dB at tt, ss_cold and ff_hot and in each of 10 mismatch samples (signoff run of 25 December 2026), because the back end leaves IIP3 nearly flat from code 1 to 15.
   * - R10
     - DAC full scale five times too large.
     - minor
     - Full scale near 30 to 40 uA per side.
     - Covered now: dac leaf bench (36.4 uA at code 15, tt, 24 December 2026).
   * - R11
     - Three equal IM3 readings give a NaN vertex.
     - minor
     - No curvature returns the least measured code.
     - Covered now: the unit tests of the trim procedure (flat data).
   * - R12
     - CPU time of the trim bench.
     - minor
     - P1dB by bisection in 6 runs, faults at typical-only rows, ``minutes`` on long benches.
     - Covered now: the note "Simulation time" records each bench's CPU time and the CI wall time. A two-tone run takes about 100 s on the extracted core with KLU.
   * - R13
     - Gain and IIP2 read at the wrong node.
     - minor
     - Both read at IF_P - IF_N on the load; follower coupling corner below 1 MHz.
     - Covered now: twotone deck and tests/test_tones.py.
   * - R14
     - Follower loss and MIM area underestimated.
     - minor
     - Both carried in the budgets.
     - Covered now for the loss: if_buffer leaf bench, 1.65 to 2.06 dB over the six corners with the followers in isolated p-wells (crossings configuration, CI run of 25 December 2026). The drawn core's area is in the design note "Drawn core"; the coupling capacitors of the buffers outside the core are not drawn.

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
     - Covered by code_loss. The DAC current at code 8 reads 20.8, 25.3 and 29.2 uA at -40, 27 and 85 C (signoff sim dac at tt with the temperature moved), a ratio of 0.82 and 1.16. The case's hand factors ask for about 0.69 and 1.30, so the slope looks about half as steep as needed. Its effect on the held code is judged by code_loss, which reads 0.00 dB at the corners and in each of 10 mismatch samples (model, signoff run of 25 December 2026), so the slope costs nothing measurable in this design. The ``slope`` item is closed.
   * - T2
     - With codes starting from zero current, one LSB is an eighth of the main IM3, too coarse for 1 dB of code loss at a deep null.
     - serious
     - Codes 1 to 15 add a pedestal of eight units, so the null sits near 16 units and one code is a sixteenth of it. Code 0 stays off.
     - Covered now for the circuit: dac leaf bench. The step against 1 dB at the deepest null waits for the null itself (cancellation row).

Findings F1 to F7 and G1 to G6
------------------------------

F1 to F7 come from the review of the first cut on transistors, which ran its netlists and
diagnostic copies of the two-tone deck. G1 to G6 come from the review of the revised plan.
The runs named below were made on 25 December 2026. Rows of signoff/mixer.toml are on the
extracted core (the four drawn cells extracted, the rest from the schematic), and so are the
rows of signoff/crossings.toml since the fix of K1.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - The back end sets IIP3 (+1.9 and +1.6 dBm at codes 0 and 8, against +12.4 and +24 dBm for the transconductor alone), so cancellation cannot show.
     - serious
     - The mechanism was found one held node at a time (the switches' common source loses a signal-dependent share of the RF current into the transconductor's output admittance), and the LO path and Gm drain level were sized from it. The row carries out_of_reach with three records.
     - codesweep at tt: -0.16 dB on the schematic (attempt 3) and -0.14 dB on the extracted core; the bench diagnose gives the two diagnostic runs. Listed as mixer:spec:cancellation, out of reach.
   * - F2
     - The 'tool:' row on crossings was false, since a configuration of the project can define corners with their passives.
     - serious
     - signoff/crossings.toml defines ss_hot, ff_hot_low and ff_cold with the project's rows; the header swap and its bench are gone.
     - signoff run of crossings.toml in CI; gain_crossing reads 3.53 dB worst, at ss_hot, on the extracted core (CI run of 25 December 2026, with the saturated bias).
   * - F3
     - The LO reached the quad gates at 0.271 V per side at ff_hot, near-sinusoidal.
     - serious
     - The LO buffer's gates were biased at three quarters of VDD, so its pair kept headroom at 1.32 V, with 4.4 um loads and 2 pF quad coupling. No tail current was added. Since L1 the gates take their bias from a replica of the pair's VGS over 0.2 V.
     - row lo_at_quad in crossings.toml: 0.337 V worst (ss_hot), 0.389 V at tt. The headroom bench prints the commutation window, 2.7 to 3.6 % of the LO period over the six corners (CI run of 25 December 2026, with the saturated bias).
   * - F4
     - Gate peaks above VDD were not compared with the kit's limit.
     - serious
     - The stress bench compares the peak Vgs, Vgd and Vgb of every lv MOS over a two-tone transient with 1.65 V; the LO buffer's gates now peak near 1.25 V.
     - row terminal_voltage in crossings.toml at every corner and crossing: 1.39 V worst, a switch's Vgb at ff_cold (CI run of 25 December 2026).
   * - F5
     - Main devices in triode at rest at ss_hot (-29.5 mV) and ff_hot (-5.6 mV); main current spread.
     - minor
     - VB_QUAD about 50 mV higher. The spread of the main current is listed.
     - rows rest_margin_main (8.2 mV worst, ss_hot), rest_margin_quad (431.8 mV worst, ff_hot_low) and saturation_running (64.5 mV worst, ss_hot, LO running) in crossings.toml; saturation 87.4 mV at ss_cold with the LO running; the headroom bench prints the main current, 1.83 to 2.21 mA (CI run of 25 December 2026). Listed as main_current.
   * - F6
     - The auxiliary replica sat in mixer_trim_dac, away from the pair it must match.
     - serious
     - The replica is in mixer_gm and IAUX is a current port.
     - dac and bias benches unchanged in figure; LVS of mixer_gm matches with the replica in the auxiliary array (signoff run of mixer_gm.toml).
   * - F7
     - make sim needed numpy, which only .ci/run installed.
     - minor
     - make deps installs numpy, scipy and pytest, and sim, test and signoff depend on it.
     - both README commands from a clean clone with an empty HOME.
   * - G1
     - No power was left to buy a 15 % commutation window with more tail current.
     - serious
     - Swing from headroom (gate bias), not current; the buffer draws 3.1 mA at tt.
     - power 11.64 mW at tt on the extracted core; commutation window 2.7 % at tt (headroom bench, CI run of 25 December 2026).
   * - G2
     - The headroom table cannot close at ss_cold at -10 dBm.
     - serious
     - Rest margins held at every corner and crossing, the trough printed, p1db judges compression.
     - headroom bench: -35.8 mV on the Gm devices and -118.7 mV on the conducting switches at ss_cold at -10 dBm on the extracted core; p1db -8.19 dBm at ss_cold (trim, CI run of 25 December 2026). Listed as dynamic.
   * - G3
     - A 4 dB crossing gain and the IIP3 margin exclude each other.
     - serious
     - Crossings hold 3 dB; IIP3 raised by the LO path, not R_L; GM_P and GM_N wiring at most 40 fF each.
     - gain_crossing 3.74 dB on the extracted core; make wiring: GM_P 32.9 fF and GM_N 32.4 fF with mixer_gm and mixer_quad joined.
   * - G4
     - model_error hardly sees the transconductor.
     - minor
     - Project rows gm_cancellation and gm_model_error on a gm_alone bench.
     - Covered now: the gm_alone bench at tt reads gm_cancellation 9.85 dB (model, code 1 over code 0) and gm_model_error 0.32 dB against the drains-held transistors (+13.60 and +23.82 dBm), and the planted fault aux_bias_from_main takes gm_cancellation to 0.00 dB (signoff run of 25 December 2026).
   * - G5
     - A 200 ohm termination breaks p1db and iip3_trim at ss_cold.
     - minor
     - The option is struck; the termination stays at 100 ohm.
     - None needed.
   * - G6
     - The trim clamp ignored the DAC pedestal and could return code 0 from a vertex at 0.4.
     - minor
     - The vertex is clamped to 1 to 15, and code 0 is returned only when it was measured and read the least IM3.
     - unit tests test_vertex_outside_range_clamps and test_code_zero_only_when_measured_least.

Findings K1 to K5 and H1 to H9
------------------------------

K1 to K5 come from the review of the drawn core and the model, which ran the CI run's own decks.
H1 to H9 come from the review of the plan for the whole macro and the I/Q pair. The macro is
built (H1, H7 to H9); the I/Q pair is not, so H2 to H6 wait for it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - K1
     - The crossings ran on the schematic, whose drawn cells carry no wire loads, and the extracted core read 2.97 dB at ff_hot_low at the procedure's code.
     - serious
     - crossings.toml simulates the drawn cells from their layout. The redesign of K2 and the isolated followers raise the gain.
     - Rows gain_crossing (code 8) and gain_crossing_trimmed (code 1, the procedure's code at tt) on the extracted core in crossings.toml.
   * - K2
     - Saturation was taken with the LO at its mean; with the LO running the switch that carries the current sat in triode and the main devices dipped at the LO crossings.
     - serious
     - Benches start from the settled state of the AC-coupled gates; 1.5 mA of bleed, the quad replica at the switches' density, a 341 ohm load and a 275 ohm LO load (design failure "On switches in triode with the LO running").
     - Locked row saturation at ss_cold and project row saturation_running at every corner and crossing, both on the headroom bench with the LO running; the -20 dBm and -10 dBm troughs are printed at ss_cold and ff_hot_low, where the datasheet reads them, and the -10 dBm check stays listed as ``dynamic``.
   * - K3
     - The noise estimate referred the held noise with pi/2 instead of the measured conversion gain.
     - serious
     - The noise bench runs its own one-tone conversion and refers the held IF noise to the source with it, counting both sidebands.
     - noise bench at every corner (stretch row nf_dsb) and the unit tests of the noise equation with a known gain ratio.
   * - K4
     - The model's IIP2 left out the quad's own IM2 and read 6 to 31 dB high.
     - serious
     - The model adds each switch pair's commutation curvature, measured with DC test currents at the Gm drains, to the transconductor's term.
     - Project row iip2_model_error on 4 samples (iip2 bench); ``make iip2-mismatch`` on 10 samples, recorded in the note "Corners, crossings and mismatch".
   * - K5
     - The model's code loss was read at the model's own code, never at the part's.
     - minor
     - The trim bench prints the model's loss at the code that the procedure returns on transistors.
     - Project row code_loss_part at every corner; ``make codesweep-corners`` recorded in the note "Corners, crossings and mismatch".
   * - H1
     - Moving the termination out of mixer_gm doubles the gate swing on every bench that drives mixer_gm alone.
     - serious
     - mixer_rf_term is a leaf of its own, and gm_alone, the model's gate transfer, mixer_gm's leaf bench and the LO swing bench put it in front of mixer_gm.
     - Covered now: with the termination moved and the bias still from the schematic, gm_alone read gm_cancellation 7.201 dB and gm_model_error 0.377 dB at tt, against 7.20 and 0.376 dB before (``signoff sim signoff/mixer.toml gm_alone --corner tt``, 25 December 2026); the runs are deterministic, so these are the same within their printed digits. mixer_gm's leaf bench prints the gate-to-EMF ratio, -6.06 dB at tt. With mixer_bias drawn as well, the CI run of commit e093da2 reads 7.07 and 0.37 dB, because the drawn bias moves the DAC reference by about 1 % (design failure "Wider fingers change a mirror's ratio").
   * - H2
     - Nothing shows that the LO divider drives the LO buffers as they need.
     - serious
     - The divider is sized on the extracted LO buffer input, with a row on the LO at each path's quad gates.
     - Waits for the I/Q pair.
   * - H3
     - The divider's latches start from an exactly balanced state in ngspice.
     - serious
     - Start-up judged under mismatch samples and from each .ic state.
     - Waits for the I/Q pair (iq_startup).
   * - H4
     - Counting periods accepts a divider that is not in quadrature.
     - serious
     - The master-to-slave delay is judged as a quarter period, and the planted fault aims at it.
     - Waits for the I/Q pair (iq_quadrature).
   * - H5
     - The I/Q runs are not in the CPU budget.
     - serious
     - Short divider bench; one eight-leaf run timed before the configuration lands.
     - Waits for the I/Q pair; the note "Simulation time" holds the single mixer's budget.
   * - H6
     - The sign of Q depends on where the loop's crossing sits.
     - minor
     - The crossing and the expected sign are stated together, and the phase is judged as signed.
     - Waits for the I/Q pair.
   * - H7
     - The ideal-cascode figures contradicted a claimed output limit.
     - minor
     - The plan no longer claims an output limit.
     - The ideal-cascode sweep of the diagnose bench, recorded in the note "Cancellation and the back end's IM3".
   * - H8
     - The macro's gain row ran at tt alone.
     - minor
     - The macro's row runs at every corner.
     - Covered now: row gain_macro of signoff/mixer_macro.toml on the extracted macro, 4.60 dB worst (ff_hot), 5.71 dB at tt and 6.45 dB at ss_cold (CI run of commit e093da2), with IIP3 and the LO at the quad gates printed beside it.
   * - H9
     - The power figures disagreed with each other.
     - minor
     - One set of figures from a measured run.
     - Row power in the CI run of commit e093da2, 11.63 mW at tt with every leaf extracted; the README and the datasheet take it from there.

Findings L1 to L9
-----------------

L1 to L8 come from the review of the saturated-switch design and of the plan for the rest of
the work, which read the netlists, benches and crossing logs and checked its serious findings
with an operating point of the whole mixer on the extracted core. The figures below come from
the CI run of a clean clone on 25 December 2026 (extracted core, the part's code) unless a line
says otherwise. L9 was raised later against the README and the datasheet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The bleed reference sink XMN3 and the LO tail XMT sat in triode at every 1.08 V condition, so the bleed, the switch currents and the LO tail followed supply and temperature.
     - serious
     - Bleed devices and master at 0.25 um, XMN3 on a 2.5 uA/sq diode of its own, a 10/0.5 um tail unit at 2.5 uA/sq, and the LO gates biased from a replica of the pair's VGS over 0.2 V (design failure "Bleed reference sink and LO tail in triode at 1.08 V").
     - Project row bias_saturation in crossings.toml over 48 sources, mirrors and tails: +21.7 mV worst (XMP3, ss_cold, unchanged by this fix), the LO tail +38.3 mV (ss_hot) and XMN3 +66 mV (ss_hot). The tail carries 2.41 to 3.16 mA and the bleed master 117 to 163 uA over the six conditions (bias bench). The headroom bench prints the bleed and each switch pair's current at rest, 0.13 to 0.215 mA a pair.
   * - L2
     - The divider's load is about half again the plan's, and the I/Q power row does not close as planned.
     - serious
     - The latch current is set on the extracted load of what it drives, and iq_power stays at 26 mW.
     - Waits for the I/Q pair (iq_lo_at_quad, iq_power).
   * - L3
     - iq_startup would be judged before the divider's bias has settled.
     - serious
     - Divider bias networks of 10 to 20 ns, a 100 ns supply ramp and a run of about 300 ns.
     - Waits for the I/Q pair (iq_startup).
   * - L4
     - The remaining work would push CI towards its hard limit.
     - serious
     - The layout rows read twotone and trim, the trim bench runs only the procedure and the held code on a mismatch sample, ``make signoff`` holds every ngspice run of the mixer, the crossings and the macro to one slot a core, the rest margins at ss_cold come from the mixer's own headroom run, and the stack troughs, which feed no row, run in ``make dynamic``. Tails and mirrors are drawn with as few fingers as their diodes' finger width allows.
     - One two-tone run with every leaf extracted was timed before the configurations changed: 177 s against 87 s, with 911 devices against 507 (note "Simulation time"). The clean-clone CI runs of commits e093da2, 382ac08, 828f550 and 780c313 took 3,676 s, 3,582 s, 4,253 s and 4,859 s against the 45-minute aim for the whole macro, under the 120-minute limit; the aim is missed and listed as ``ci_time``.
   * - L5
     - The model's IIP3 agreement is close to a tautology, because the back end is calibrated from a code-0 run at the same corner.
     - minor
     - The trim bench prints, beside model_error, the error that the transistors' own code-0 IIP3 makes as a prediction of the IIP3 at the chosen code.
     - Trim bench: model_error 0.049, 0.082 and 0.142 dB at tt, ss_cold and ff_hot, against 0.274, 0.229 and 0.272 dB for the code-0 predictor. The model does better than the trivial predictor by 0.13 to 0.22 dB, which is about all that the code moves IIP3.
   * - L6
     - Most rows ran at code 8, while every part ships at code 1.
     - minor
     - spice/part.spice holds the part's code once; every bench and deck takes it, and a row that needs another code names it with ``at``.
     - Every whole-mixer bench prints ``code = 1``; gain_crossing names code 8 and gain_crossing_trimmed runs at the part's code.
   * - L7
     - IIP3 was measured where the IM3 slope had begun to steepen at ss_cold.
     - minor
     - ``make pinsweep`` runs at tt and at ss_cold, and the datasheet plots IIP3 against input level at both.
     - ``make pinsweep`` on the extracted core, recorded in the datasheet (section Plots).
   * - L8
     - Stale leaf benches: if_buffer.sp injected 1.4 mA per side, and the bias bench printed no saturation figure.
     - minor
     - The IF buffer, quad and load leaf benches carry the mixer's rest current of 0.37 mA per side (the quad's IF nodes sit at the load's rest level), and bias_leaf loads IB_LO with the LO buffer and prints the bleed reference and the LO feed with their margins.
     - Rows follower_sink (+117.6 mV, ss_cold), current_gain (0.606, ff_hot) and if_pole (0.78 GHz, ss_cold); the bias bench's row bias_saturation.
   * - L9
     - The power, IIP3 and P1dB rows held under fewer conditions than the documents gave.
     - minor
     - The documents name the IF load's DC condition and the corners behind each worst figure.
     - Documents only, no new run.
