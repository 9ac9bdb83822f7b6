Design failures
===============

Each note gives what failed, why, and what was done. Figures come from ngspice runs of the
schematic netlists at the typical corner unless a note says otherwise.

IM3 of the quad sets IIP3 at every code
---------------------------------------

The first whole-mixer run gave IIP3 near +4 dBm at tt, and the code moved it by less than
0.3 dB from code 0 to code 15, so the cancellation row reads -0.05 dB. The transconductor
alone is not the limit: a DC sweep of the main and auxiliary pairs with their drains held
gives +12.4 dBm at code 0 and a near-perfect null at code 8.

Replacing the transconductor by ideal linear transconductance in a copy of the netlist left
the quad, load and followers at +5.1 dBm with 150 fF at the Gm drains and +8.5 dBm with the
devices' own capacitance only. The IM3 therefore comes from the current division at the
switches' source node. The switches' source conductance follows the signal current, while
the node capacitance (switch Cgs and junctions, main, auxiliary and bleed drains) does not,
so a cubic term appears in quadrature with the fundamental. A quadrature term cannot be
nulled by the real gm3 of the auxiliary pair, which is why the code does nothing.

In the same experiment the back end reached +11.2 dBm with 16 um switches, +5.7 dBm with
80 um switches, and +12.4 dBm with the full 2 mA per side through the quad and no bleed.
The first cut keeps 40 um switches for gain and headroom. The attempts are recorded in
doc/cancellation/, and the note "Cancellation and the back end's IM3" gives the mechanism that
later runs found at the switches' common source. Untried candidates are
narrower switches with more quad current, and a phase shift on the auxiliary gates so that
their IM3 can meet the quadrature term.

Quad bias ran out of headroom at 1.08 V
---------------------------------------

VB_QUAD is the gate of a half-on switch replica stacked on a resistor at the Gm drain
target. Its PMOS current source needs about 0.15 V, and at ss_cold the first sizes left it
under 0.1 V, so the replica current and the Gm drain level fell. The PMOS master was
widened to 80 um (near weak inversion), the replica current lowered to 25 uA, and the
switches widened to 40 um. The saturation row then read +23 mV at ss_cold, and reads +18.6 mV
since the load change of "Gain lost at the worst crossing".

Main current 20 % low
---------------------

The first main replica was a plain diode, so it sat at Vds = Vgs (0.72 V) while the main
devices sat near 0.3 V. Drain-induced barrier lowering at L = 0.13 um then left the main
devices at 1.63 mA instead of 2 mA. The replica's drain is now held at the Gm drain level
by a switch replica at the quad's rest density, as in a wide-swing cascode mirror.

Bias drift after start-up in the self-test bins
-----------------------------------------------

The one-tone self-test first read -70 dBc at 200 MHz and -74 dBc at 350 MHz. These bins
cannot hold any steady product of one tone and the LO, and a later window gave the same
levels, so something was modulating the IF tone. The LO tail and the bleed devices kick
their shared gate lines through Cgd when the LO starts, and those lines settled within the
window. Each of the two got its own rppd and cap_cmim filter (100 ns), and the main and
follower gate resistors were raised to 500 kohm, which brought the worst bin to -79.3 dBc.

Holding one net at a time in scratch copies (a large capacitor added, so the operating point
stays) then showed two more causes, both at tt on the schematic:

- The testbench LO repeated every 444.444 ps, which is 2.25 kHz above 2.25 GHz. The IF
  phase then drifts across the window, and with every net held this alone read -87.8 dBc at
  200 MHz. The pwl times are now written to ten digits.
- The common-mode steps at LO start-up (+128 mV on the Gm drains, -69 mV on the load, -55 mV
  on the IF outputs) kick VB_N at the follower sinks, which settled in about 3 ns, and the
  100 ns bleed and tail filters, which settle inside the run.

The bleed and tail filters now have 493 kohm (1 us), and the follower sinks have their own
gate filter from VB_N (493 kohm with 1 pF). With the exact LO period the self-test reads
-91.7 dBc at 200 MHz, -97.5 dBc at 350 MHz and -102.2 dBc at 50 MHz (codesweep at tt), and
the gain, power and LO swing at tt moved by less than 0.02 dB, 0.03 mW and 1 mV. The
larger load of "Gain lost at the worst crossing" raised the IF swing, and the worst bin now
reads -86.7 dBc (codesweep at tt, CI run of 24 December 2026).

LO swing short of 0.3 V at ff_hot
---------------------------------

The LO buffer reaches 0.31 V peak per side at the quad gates at tt and 0.32 V at ss_cold, but
only 0.27 V at ff_hot, against the budget of 0.3 V at both corners (lo_swing leaf bench,
``signoff sim signoff/mixer.toml lo_swing --corner X``, schematic, 24 December 2026). At
ff_hot the buffer output's mean sits 0.37 V below VDD, which is half the tail current times
the load, so a fully steered buffer would swing 0.37 V peak per side. It swings 0.31 V at its
own output. The pair's gates swing 0.27 V per side, while its overdrive at rest is 0.25 V (operating
point at ff_hot), so it steers fully at about 0.18 V per side. Steering is therefore not the
limit, and the output pole is. Each buffer output carries the gates of two 40 um switches, its own 48 um
drain, the coupling capacitor's bottom plate and the wire, which we estimate at 0.35 pF, so
the pole sits near 2 GHz instead of at twice the LO. The 1 pF coupling into the quad gates
then loses another 11 %.

A longer load (280 ohm) was tried and made ff_hot worse (0.268 V), because it lowers the pole
as much as it raises the gain, so the first sizes were kept. A real fix needs less gate load
(narrower switches, which trade against the quad IM3 in the cancellation note) or more
buffer current, which the 12 mW power row does not leave room for at present (11.52 mW at
tt). The conversion gain row still holds at ff_hot (5.06 dB).

The pole was not the limit. Later runs of the buffer alone showed that a longer load lowered
the swing at ff_hot further (0.239 V with 5.0 um, 0.191 V with 6.0 um), which a pole cannot do.
The gates sat at VDD, so the tail sat near 0.87 V at 1.32 V, and the low side of the output
fell into the pair's triode region. The gates are now biased at three quarters of VDD by an
rppd divider with its own MIM, the loads are 4.4 um long and the quad coupling is 2 pF. The
LO at the quad gates reads 0.348 V at the worst crossing and 0.41 V at tt, with no more tail
current (crossings.toml, row lo_at_quad, 25 December 2026), and the buffer gates peak near
1.25 V instead of 1.58 V. The divider left the tail in triode at 1.08 V, and the gates now take
their bias from a replica of the pair's VGS (design failure "Bleed reference sink and LO tail in
triode at 1.08 V").

Main devices leave saturation at the peaks of a -10 dBm tone
------------------------------------------------------------

The headroom plan asks for margin at ss_cold both at rest and at the trough of a -10 dBm tone
with the LO running. At rest the least Vds - Vdsat is +18.6 mV, on the main devices. With
the LO running and the headroom bench's tone at three levels (``signoff sim
signoff/mixer.toml headroom --corner ss_cold`` in a scratch clone with the tone level
changed, schematic with the 375 ohm load, 24 December 2026), the least instantaneous margin of
the Gm devices reads:

.. list-table::
   :header-rows: 1

   * - Tone
     - Least Vds - Vdsat
   * - none, LO only
     - -0.4 mV
   * - -20 dBm
     - -35.6 mV
   * - -10 dBm
     - -102 mV

The LO commutation alone costs 19 mV. The rest follows the tone, because each peak of gate
drive raises the main device's Vdsat while its drain at the switches' source node falls. P1dB
at ss_cold still meets at -8.19 dBm, so the excursion is brief. The main devices' drain level
is set by the quad replica (RQ in mixer_bias), not by the load drop, so a fix must lift the
Gm node without taking the quad out of saturation. The miss stands in the pending list as
``dynamic``.

After the back end was redesigned and the core drawn, the trough reads -121 mV at ss_cold on
the extracted core and P1dB -7.06 dBm (signoff run, 25 December 2026). VB_QUAD is about 50 mV
higher, which raised the rest margin to +48 mV, but the larger LO deepens each commutation dip
by about as much.

Gain lost at the worst crossing
-------------------------------

With the first load (rppd 4u/4.45u, 306 ohm at typical) and the follower at L = 0.3 um, the
gain at slow MOS, 1.08 V, 85 C with bcs passives read 2.13 dB, against 4.69 dB at tt and
3.64 dB at ff_hot (the crossing bench of the time, since replaced by signoff/crossings.toml, schematic). Probing the stages in a copy of the two-tone
testbench at code 8 split the 2.56 dB lost against tt as follows:

- The signal current into the quad fell from 13.0 to 10.9 mS per RF volt (-1.5 dB). Hot
  slow MOS loses mobility, and the main current was 7 % low (1.87 mA).
- The load at 250 MHz fell from 292 to 270 ohm (-0.7 dB), because rppd at bcs is 10 % low and
  barely rises with temperature.
- The follower lost 0.34 dB more than at tt.
- The LO swing was not a cause: the quad's conversion matched tt.

The load is now 4u/5.5u (375 ohm at typical), and the follower is 60u/0.13u, for more gm at
the same current. The crossing reads 3.48 dB, and every locked row still holds (signoff run,
24 December 2026). The price is IIP3: the larger IF swing brings the switches nearer triode,
and IIP3 at tt fell from about +4 dBm to +1.7 dBm. A 4 dB crossing was reached in a scratch
copy with a 407 ohm load and a wider bleed, but it moved the one-tone self-test to -84.4 dBc,
past its -85 dBc limit, so it was not taken.

Note that the main devices sat in triode at rest at this crossing (-29.5 mV) and at ff_hot
(-5.6 mV) in the first-cut sizes. The saturation row is judged at ss_cold only, as the
specification asks, so no row shows it.

VB_QUAD was later raised by about 50 mV (RQ 40 to 48 um). The main devices' rest margin is
now +2.98 mV at this crossing and positive at every corner and crossing (crossings.toml, row
rest_margin_main), and the crossing's gain is 3.55 dB on the schematic.

Start-up drift of the quad gate bias
------------------------------------

After the LO redesign the one-tone self-test read -81.6 dBc in its 200 MHz bin at tt
(codesweep bench, schematic, 25 December 2026), against -86.7 dBc before. The larger LO shifts
the mean of the quad gates through their nonlinear capacitance when it starts, and the gate
bias (2 pF with 200 kohm) settles that shift within the run. In scratch copies of the one-tone
deck the quad gate resistors at 600, 800 and 960 um read -85.6, -88.0 and -89.5 dBc, while the
LO buffer's own gate resistors changed nothing. The quad gate resistors are now 960 um
(493 kohm, 1 us), and the self-test reads -87.3 dBc on the extracted core (codesweep in the
signoff run of 25 December 2026).

Extracted runs twenty times slower
----------------------------------

With the four core cells extracted, a two-tone run took about 17 s per nanosecond instead of
0.5 s, because Magic's netlist holds about 1,900 coupling capacitors and every finger as a
device of its own (290 instead of about 60), and the sparse solver fills in. The benches of
the mixer now run with KLU, which brings a 25 ns two-tone run to about 100 s. KLU does not run
.noise, so the noise deck selects the sparse solver itself.

We also tried joining the parallel fingers into one device each. That ran 2.5 times faster
again, but it is not the same netlist: a single finger has about 40 % more gate capacitance
in the kit's model than its share of a multi-finger device (52 against 37 fF for the 20 main
fingers at 2.5 GHz), and with the first mixer_gm layout the gain at tt read 5.02 instead of
4.64 dB. The benches simulate
Magic's netlist as extracted.

Probes by device name on the extracted core
-------------------------------------------

The headroom bench found the main devices and switches by their schematic names (XMMP, XM1),
which the extracted netlist does not keep. It now groups the devices by their gate nets (GP
and GN for the main pair, QP and QN for the switches), which both netlists name alike, and
leaves out dummies, whose drain and source share a net. The commutation window moved from the
LO leaf bench into the headroom bench for the same reason.


Model sweep took the auxiliary bias for granted
-----------------------------------------------

The first cut of the model's DC sweep forced the auxiliary gates about V(IAUX) and the main
gates about VB_MAIN, as the schematic wires them. The planted fault that ties the auxiliary
bias resistors to VB_MAIN then left the model's transconductor cancelling at 9.93 dB, while the
drains-held transistors read 0.00 dB, so gm_cancellation could not catch the slip and
gm_model_error read 10.1 dB (``signoff run signoff/mixer.toml --only faults``, extracted core).
The sweep now forces each gate about the rest level that the transfer run's operating point
gives it with the gates free, so the bias comes from the circuit as drawn. On the clean design
the figures moved by 0.01 dB, and under the fault gm_cancellation reads 0.00 dB, with the
model 0.03 dB from the transistors.

Model IIP2 misses the term that sets the transistors'
-----------------------------------------------------

Over the 10 mismatch samples of the first ``make iip2-mismatch`` (schematic, code 8) the
model's IIP2 read 6 to 31 dB above the two-tone IIP2 of the transistors in nine samples and
3.1 dB below in one. The model held the transconductor halves' second-order currents, from their own
swept curves, and the measured linear feedthrough of the quad, loads and followers.

Scratch runs of the extracted core that saved every switch finger's current found the missing
term in the quad itself. At each LO crossing the switches carry about a quarter of the tail
current, because the common-source node slews down and its capacitance feeds the
transconductor, so the DC output of a pair with any imbalance bends with its tail current. The
model now takes each pair's curvature from three short runs with the LO running and DC test
currents at the Gm drains, and adds its IF product to the transconductor's (note "Error and
noise model"). On the 4 samples of the iip2 bench (extracted core, tt, 25 December 2026) the
quad's term is 10 to 19 dB above the transconductor's, and the project row iip2_model_error
reads 0.67 to 1.40 dB. ``make iip2-mismatch`` on 10 samples reads within 1.4 dB in 7 of
them and misses by 3.2, 6.7 and 9.4 dB in the three where the pairs' curvatures cancel (note
"Corners, crossings and mismatch"). The least sample on transistors was then +41.8 dBm.

After the saturated-switch redesign the same curvature overstates the quad's IM2, and the row
misses at 16.5 dB on its 4 samples (CI run of 25 December 2026). Three attempts are recorded
("IIP2 model attempt 1" to "attempt 3"), and the row stands in the pending list.

Benches ran before the AC-coupled gates had settled
---------------------------------------------------

The quad gates, the follower gates and the filtered bias gates are each fed through 0.2 to 1 us
of RC, and every whole-mixer bench started them at their operating point with the LO at its
mean. When the LO starts, the mean of each such gate moves within the first LO period and then
creeps back to its bias over microseconds, far beyond a 25 ns run. Scratch LO-only runs
(schematic, 25 December 2026) put the quad gates 19 mV below VB_QUAD at tt and 90 mV below at
ss_cold, and the follower gates 42 to 79 mV below VDD. The benches therefore judged a state that
the part passes through once at power-up. The cause at the quad is the LO buffer output, whose
mean falls by 99 mV at ss_cold because its high side is held near VDD while the low side swings
on.

Every transient of the whole mixer now starts from a settled state. ossicle.sim finds it with
short LO-only runs: each gate's mean offset over LO periods 1 to 4 is taken out of its initial
level by .ic, with a secant step, until every offset is under 1 mV (four runs at most, or the
bench fails). The bias nets are held at their own levels in those runs too, because IAUX is
weakly driven at code 0 and otherwise followed its gates, so the offset there never moved (the
first version failed at code 0 for that reason). With the quad gates settled, the main devices
of the landed design read +51 mV instead of -11 mV with the LO running at ss_cold (headroom
bench, extracted core).

On switches in triode with the LO running
-----------------------------------------

With the LO running and RF at rest, the switch that carries its pair's current sat deep in
triode at every corner: -133 to -240 mV of Vds - Vdsat on the extracted core, settled (crossings
configuration, headroom bench, 25 December 2026), and the main devices dipped below Vdsat at
the LO crossings at ff_hot_low. A probe of one switch at ss_cold showed why: its gate rises to
1.38 V, 0.4 V above VB_QUAD, so it carries 1.47 mA with 0.94 V of Vgs and needs 0.29 V of Vds,
while its drain (IFL) sits only 0.06 V above its source. Summed over the stack, the IF node
must sit above the main device's Vdsat, the Gm node's swing between an LO crossing and full
commutation (about 0.2 V) and the on switch's Vdsat, about 0.68 V at ss_cold, while the load
left 0.51 V.

Steps that were simulated on the schematic at ss_cold, ff_hot_low and ss_hot before the fix
(scratch copies, 25 December 2026):

- More bleed alone (0.9 to 1.5 mA) raised the sum of the two margins by up to 125 mV, but with
  the switches still in triode IIP3 at ss_cold fell by about 0.7 dB for each 6 % of bleed.
- A lower VB_QUAD moves margin from the main devices to the switches at about two for one.
- The main pair at 80 um and 1.3 mA met every margin with 54 mV to spare and raised IIP3 at
  code 8 to +2.4 dBm at ss_cold, but at 16 uA/um its gm3 is positive, so the auxiliary pair
  added to it and gm_cancellation read -2.2 dB (note "A wide main pair lost the cancellation").
- The main pair at 40 um must stay near 50 uA/um for its negative gm3, so its Vdsat stays near
  0.23 V, and the room has to come from the load current and the quad bias.

The fix keeps the transconductor and raises the bleed to 1.5 mA, so the switches and the load
carry about 0.5 mA per side. The load is 341 ohm (rppd 4 um by 5.0 um) and drops 0.2 V at
ss_cold. The quad replica in mixer_bias runs at the switches' new density (4 um at 25 uA, with
the main replica's drain holder at 20 um), so VB_QUAD tracks the switches over the corners, and
RQ sets the Gm drain near 0.3 V. The LO buffer load is 4.2 um long, which keeps the LO at the
quad gates above 0.345 V where it is least and no higher than needed elsewhere. The followers
sit in isolated p-wells with their bulk on their source, which returns the gain that the
smaller load costs. In the CI run of 25 December 2026 (extracted core) every device keeps
+64.5 mV or more at every corner and crossing (ss_hot is the least), the gain where the ranges
cross is 3.74 dB at code 8 and 3.66 dB at code 1 (ss_hot), IIP3 after trim is +1.86 dBm at
ss_cold, and the power at tt is 11.64 mW. Under the -20 dBm two-tone the Gm devices and the
conducting switches still dip by up to 22 mV and 43 mV, which the headroom bench prints.

The price is the switches' current. With 1.5 mA of bleed they carry about 0.5 mA per side at
rest, and at -20 dBm per tone the pair's current on one side touches zero at the peaks of the
two-tone envelope at tt and ss_cold (schematic probe, 25 December 2026). The IM3 that this
makes is part of the measured IIP3 and the compression part of p1db (-8.19 dBm at ss_cold).
1.3 mA of bleed still touched zero and left only 15 mV of switch margin at ff_hot_low on the
schematic, so it was not taken.

A wide main pair lost the cancellation
--------------------------------------

The first fix for the triode switches made the main pair 80 um wide (4 um fingers) at 1.3 mA,
which halved the load current and lowered the main devices' Vdsat. Every margin held with 54 mV
or more on the extracted core, but gm_alone at tt read gm_cancellation -2.2 dB against 6 dB:
IIP3 of the transconductor alone fell from +11.9 dBm at code 0 with every code. A DC sweep of
one 4 um finger at 0.3 V of Vds shows why. Its gm3 changes sign near 26 to 35 uA/um over the
corners, and the main pair then ran at 16 uA/um, where its gm3 is positive like the auxiliary
pair's. The main pair returned to 40 um at 2 mA (50 uA/um), and the headroom came from the
bleed and the quad bias instead.

The main devices now sit about 0.35 V above ground at rest, so they compress less at the LO
crossings, and the auxiliary current that nulls their gm3 fell by about half. With the DAC
reference diode at eight units, gm_cancellation read 3.86 dB because code 1 already overshot
the null. The reference diode is now sixteen units, which halves the DAC unit, and gm_alone at
tt reads 8.74 dB, with gm_model_error 0.40 dB (scratch copies, extracted mixer_gm, 25 December
2026). A reference of 24 units read 18.4 dB with the null at code 2, but the model then missed
the transistors by 6.2 dB at that sharp null, so it was not taken.

LO leaf bench stopped at its last point
---------------------------------------

On the extracted core lo_swing failed with "timestep too small" at exactly 8 ns at every
corner. The LO sources repeat every 444.444 ps, so their 18th period ends within a femtosecond
of the run's stop time, and KLU could not take a step that short. The run now stops at
8.1 ns, and its window is unchanged.

Bleed reference sink and LO tail in triode at 1.08 V
----------------------------------------------------

The review of the saturated-switch design found the bleed reference sink (XMN3 of mixer_bias)
and the LO tail (XMT of mixer_lo_buffer) in triode at every 1.08 V condition. The new bias
bench reproduced it before any change: -6.3 mV on the tail at tt, -83.9 mV at ss_cold,
-143.7 mV on XMN3 at ss_hot and -84.3 mV at ff_hot_low (``signoff sim signoff/crossings.toml
bias``, extracted core, code 1, 25 December 2026). The bleed master needed 0.94 to 1.00 V of
VSG at 0.5 um, which left XMN3 0.14 to 0.20 V of drain, and the LO gates sat at three quarters
of VDD, about 0.7 V of pair VGS above a tail at 10 uA/sq.

The fix has three parts:

- The bleed devices in mixer_gm and their master are 0.25 um long, so the master's VSG is
  about 0.83 V at 85 C, and XMN3 is five 10 um units at 2.5 uA/sq from a diode of its own
  (VB_B), with a Vdsat under 0.19 V.
- The tail is 55 units of 10/0.5 um at 2.5 uA/sq from a diode of the same unit (VB_T).
- The LO gates take their bias from a replica of one LO device at the pair's density, over a
  resistor that holds 0.2 V under it, so the tail keeps that much Vds whatever the pair's VGS.
  A PMOS mirror at 0.3 uA/sq feeds the replica, so it saturates with about 0.14 V of Vsd, and
  the pair is 64 um wide, which takes about 25 mV off its VGS.

The mixer_gm layout kept its pitch, and its DRC and LVS pass with the shorter bleed. The noise
estimate rose by about 0.5 dB with the fix (12.70 against 12.24 dB at tt, 14.05 against
13.48 dB at ff_hot, both at code 1), most likely from the shorter bleed devices.

Mirror units of unequal finger width
------------------------------------

The first cut of the new LO tail mirrored 40 um fingers from a 5 um diode and carried 5.2 mA
at tt instead of 3.6 mA. A DC run of the two units at the same VGS showed the 40 um finger
carrying 1.8 times the current per micron at 0.36 V and 1.5 times at 0.48 V, because the
narrow diode's threshold is higher. Every mirror in the bias now copies a diode of its own
finger width (10 um for VB_B, VB_T and their sinks, 5 um for VB_N and the IF sinks).

Low-density diode on the reference pin
--------------------------------------

Making the IREF diode itself 2.5 uA/sq, so that XMN3 could sit on it, put 59 uA into the PMOS
master at tt instead of 53 uA. At that density the mirror MN1, with 0.73 V of Vds, carries
about 18 % more than its diode at 0.33 V, and every PMOS-fed bias would have moved with it. The
IREF diode stays at 10 uA/sq, and the low-density sinks hang from the separate VB_B diode.

LO replica feed out of headroom
-------------------------------

With the 48 um pair, a 1 um replica and a feed at 0.54 uA/sq, the feed PMOS read -22 mV at
ss_cold and -14 mV at ss_hot while the tail read +115 and +54 mV (operating point of scratch
copies, extracted core, 25 December 2026). The tail's Vdsat is 0.13 V cold and 0.18 V hot,
the pair's VGS about 0.74 V, and the PMOS needs about 0.10 V cold and 0.15 V hot, so 1.08 V
leaves only 0.1 V to share. The feed reference went to 0.3 uA/sq, the pair to 64 um, the
replica to 1.3 um (its density was above the pair's) and the resistor to 12 um. The least
margins are now +36 mV on the feed at ss_cold and +38 mV on the tail at ss_hot.

Quad feed just above zero at ss_cold
------------------------------------

XMP3, which feeds the VB_QUAD replica from VBP, keeps +21.7 mV at ss_cold, under the 30 mV aim
of bias_saturation, as it did before this change. Moving its gate to the low-density feed
reference raised its margin but changed its current by up to 7 % over the corners (22.9 against
24.7 uA at ss_hot) through the longer mirror chain, and VB_QUAD sets the Gm drain level that
the saturation rows depend on. It was put back.

Bleed row strap against the shorter drain
-----------------------------------------

After the bleed went to 0.25 um, DRC of mixer_gm failed M1.b six times at the ends of the
bleed row. The Metal1 strap that joins the top VDD rail through the end columns was 0.6 um
wide, sized for the outer source stub of a 0.5 um device, and now came within 0.03 um of the
end dummy's drain. The strap is now as wide as the stub.

Bleed master follows the supply through its mirror chain
--------------------------------------------------------

The saturated bleed master carries 117 uA at ss_cold, 140 uA at tt and 160 to 163 uA at ff_hot
and ff_cold (bias bench, extracted core, code 1, 25 December 2026), against 102 to 152 uA
before, when XMN3 sat in triode at 1.08 V. The rise at 1.32 V comes from the Vds of MN1, MP10
and MN3 against their diodes. A copy with 2 um sinks read 131 to 177 uA, no narrower in ratio,
so the 1 um sinks were kept. The quad's rest current per side, the main current less the
bleed, follows the same spread, and the main_current item in the pending list holds it.

Wider fingers change a mirror's ratio
-------------------------------------

Three leaves were first drawn with fewer, wider fingers to cut the device count of the whole
mixer. In the kit's model the current per um of an lv MOS rises with finger width at these biases,
so a mirror copies its diode only with the diode's finger width. The IF sinks as two 35 um
fingers carried 1.03 mA at tt instead of 0.70 mA. The LO tail as ten 55 um fingers carried 4.5 mA
instead of 2.8 mA and came within 10 to 31 mV of triode (5.15 against 8.64 uA/um at the same
gate voltage). In mixer_bias, MP5 redrawn as three 6.4 um fingers raised the DAC reference by
18 %, and MNQ2 as two 10 um fingers lowered DR by 15 mV. The sinks keep 14 fingers and the tail
55, each as wide as its diode, and MP5 and MNQ2 keep their single fingers. The PMOS mirrors of
VBP went from 5 to 10 um fingers together with their diode MP0, which keeps every ratio (190 to
116 fingers in mixer_bias), and moved VB_DAC by 0.85 mV and the DAC reference by 1 %. Fewer tail
fingers would need the tail's diode in mixer_bias redrawn at the tail's finger width and a larger
reference current.

Dummies kept by LVS
-------------------

The first drawing of mixer_bias left each dummy's gate on the mirror's gate bar, with its drain
and source on the rail. Netgen drops a dummy only when its gate, drain and source are one net,
so LVS counted extra devices. Each finger now has its own gate contact, the gate bar runs over
the active fingers only, and each dummy's gate is tied to its outer rail stub.

Coupling between the LO lines in antiphase
------------------------------------------

The first cut of mixer_lo_buffer ran the two LOB tracks 0.6 um apart and the two gate lines
0.3 um apart, which gave 5.0 fF between LOB_P and LOB_N and 6.9 fF between LGP and LGN. A
capacitor between antiphase nodes counts twice. At 1.5 um and 0.6 um they read 2.7 and 3.5 fF,
and LOB carries 22.2 fF per side in the cell instead of 24.2 fF.

Magic's orientation names turn the other way
--------------------------------------------

A transistor of mixer_bias placed with ``getcell ... 270`` came out with its gate contacts on
the wrong side and broke the VBP and VDD wiring in LVS. Magic's orientation names turn
clockwise, so its 270 is GDS r90. The two devices drawn on their sides use 90 and 270 to match.

The macro shorted resistor heads under the IF buffer's rails
------------------------------------------------------------

The first top level brought the load's VDD and its guard ring up to the IF buffer's supply rails
on Metal2. The IF buffer has resistor heads on Metal2 under those rails, so two stripes of the
sink gate filter went to VDD and VSS, and LVS of the macro read two resistors more than the
schematic (each leaf passed LVS on its own). The load's supply now comes up on Metal3 from its
own VDD stack and on Metal4 from its guard ring.

TopVia2 not written
-------------------

The first top level joined its supply straps to the TopMetal2 trunks with 0.9 um TopVia2 areas,
and LVS found every trunk open. Magic writes a TopVia2 only into an area of at least 1.9 um, a
0.9 um cut with its 0.5 um border, so the areas are now that size.

Net names of the flattened macro in lower case
----------------------------------------------

Magic names a net that is labelled only in the macro's top cell in lower case, so the wiring
script found no capacitance on GM_P, LOB_P or IFL_P. Net names are now compared without case.

Settling took five short runs on one sample
-------------------------------------------

With every leaf extracted, the model bench failed on mismatch sample 8 at tt: the quad gates
were still 1.4 mV off their bias after the four LO-only runs that the settling allowed (1 mV is
the tolerance). The gate offsets had gone -38.9, -5.4, +0.3 and -1.4 mV while the LO buffer's
gate moved by 1 mV, so the per-gate secant steps were pulling against each other. A fifth run
brings every gate within 0.23 mV. The settling now allows six runs; a start that settles in
fewer is unchanged.

The isolated p-wells cannot be judged with their isolbox
--------------------------------------------------------

With the kit's isolbox elements XIBP and XIBN in the mixer_if_buffer schematic, LVS of the drawn
cell stopped at "isolbox, which is neither a defined subcircuit nor a device of the kit", and
signoff refused Magic's extraction of the cell, so its row had no netlist. The wells stay drawn
(nBuLay under an N-well ring on VDD, each follower's body tied to its output), and the two
elements left the schematic. Their junctions, about 100 fF on each IF node, are then not
simulated; on the schematic they moved the follower gain by 0.012 to 0.015 dB. The item stands
in the pending list as ``isolbox``, with that comparison as its own check.

First DRC and LVS slips of the new drawings
-------------------------------------------

The kit's deck and LVS caught these in the first runs of the new cells, and each was mended in the
script:

- mixer_lo_buffer: the LOB pins on TopMetal1 were 1.46 um tall, under TM1.a (1.64 um); lone via
  pads and free resistor heads were under the Metal2 and Metal3 minimum areas; two jogs at the
  axis left 10 nm notches against their pads. The decoupling capacitor's VSS plate reached the
  left VSS pin on its own Metal5 strap but touched no other VSS metal, so LVS found VSS open; a
  Metal5 bridge along the top edge joins it to the filter capacitor's plate.
- mixer_if_buffer: head pads on the free resistor ends under the Metal2 minimum area (M2.d), the
  ring tie's contact strips meeting at the corners (Cnt.b), and the IFL TopMetal1 strip meeting
  the plate's TopMetal1 at a step (TM1.a). The pads were extended, the side strips end 0.3 um
  short, and the strip runs 2 um into the plate.
- mixer_trim_dac: the new Metal3 exits of TRIM1 to TRIM3 put a 0.6 um tall Metal2 pad 0.05 um from
  the inverter chain's Metal2 line (M2.b). The pad is now 0.3 um tall and sits 0.06 um lower.
- mixer: a Metal3 pad of the IAUX stack was under the minimum area (M3.d), and the Gm VDD strap's
  TopMetal2 pad came 1 um from the VSS trunk (TM2.b, 2 um). The pad was enlarged and the strap
  drops to TopMetal1 at 67.5 um from the axis.
