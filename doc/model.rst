Error and noise model
=====================

The model (ossicle/model.py) predicts the mixer's IIP3 against trim code, the code that the
trim procedure returns and the IIP3 it loses against the best code, IIP2 under mismatch, and
the DSB noise figure. Its parameters come from short simulations of the same netlists at the
same corner, made in CI by the benches model, trim and gm_alone (ossicle/characterize.py), so a
model figure is only as good as the netlist it was taken from. In signoff/mixer.toml that is
the extracted core.

Transconductor
--------------

The drains of mixer_gm are held by DC sources at the quad-source level, which is the whole
mixer's GM_P and GM_N at rest (code 8, LO at its mean). With the drains held,
each device half carries a current that depends on its own gate alone, so the differential
drain current is

.. math::

   I_d(t) = \sum_{k \in \{main, aux\}} i_{k,p}\big(u_{k,p}(t)\big) - i_{k,n}\big(u_{k,n}(t)\big)

where :math:`i_{k,s}(u)` is the drain current of half *s* of pair *k* against its gate voltage
from rest. Each curve is a DC sweep of that pair's gates, forced differentially over ±120 mV in
2 mV steps about the rest level that the operating point gives them when they are free, with
the other pair at rest. The bias therefore comes from the circuit as drawn, and forcing the
gates differentially keeps the bias resistors' currents from moving the rest point. gm1, gm2 and gm3
are the first three derivatives at rest, from a fifth-order fit over ±50 mV, and are printed.

Each gate sees :math:`u_{k,s}(t) = \mathrm{Re}\{H_{k,s}\, e\, (e^{j\omega_1 t} + e^{j\omega_2 t})\}`,
where *e* is the source EMF per tone on RF_P and :math:`H_{k,s}` the complex gate voltage per
volt of EMF at 2.5 GHz, from an AC run with the 50 ohm sources and the 100 ohm termination
(0.497 at tt). The IM3 is taken from the swept curves themselves at the bench's gate amplitude,
by passing the two tones through the curves and reading the products from a DFT. Near the null
the fifth-order terms matter, and a gm3-only estimate misplaces it (review finding R7).

For each side the IM3 phasor is divided by its own fundamental, with the tones' phases taken
out:

.. math::

   \rho_{low} = \frac{P_{2\omega_1-\omega_2}}{|F_1|}\, e^{-j(2\varphi_1 - \varphi_2)}, \qquad
   \rho_{high} = \frac{P_{2\omega_2-\omega_1}}{|F_2|}\, e^{-j(2\varphi_2 - \varphi_1)}

This ratio does not depend on the LO phase, the time origin or a delay that is linear in
frequency, so the same formula applies to the model, to the drains-held transistor run and to
the IF of the whole mixer (tones.im3_ratios). A memoryless stage gives a real ratio, negative
where it compresses. IIP3 is :math:`P_{in} - 10 \log_{10} \max |\rho|`.

Back end
--------

The quad, load and IF buffer set most of the mixer's IM3 (note "Cancellation and the back end's
IM3"), so the model carries their term from one two-tone run of the whole mixer at code 0 at the
same corner:

.. math::

   \rho_{be} = \rho_{mixer}(0) - \rho_{gm}(0), \qquad
   \rho(c) = \rho_{gm}(c) + \rho_{be} \left|\frac{F(c)}{F(0)}\right|^2

The two terms add as phasors and not in power. They are made by the same two tones on one
signal path, so they are coherent, and their relative phase is a property of the circuit. The
code-0 run gives that phase directly once the tones' phases are taken out, so no second code is
needed to fix it, and the comparison at the procedure's code stays a test of the model. The back
end's ratio is scaled by the square of the transconductor's fundamental, because a third-order
product of the back end grows as the cube of its drive and the fundamental as its first power.
The same run gives the conversion from drain current to IF volts, which turns the model's ratio
into the IM3 power that the procedure reads.

Procedure and code loss
-----------------------

At the tester condition (the corner's process and passives, 1.2 V, 27 C) the model's IM3 power
at codes 4, 8 and 12 goes through the trim procedure itself (ossicle/trim.py). At the corner the
model gives IIP3 at every code, and code_loss is the best code's IIP3 less that of the
procedure's code. At corners other than tt the bench builds the model twice, once at each
condition, each with its own code-0 run.

IIP2 under mismatch
-------------------

On a mismatch sample the IF product at the tones' difference frequency (50 MHz) has two sources,
and the model adds them as phasors:

.. math::

   V_2 = T_p\, I_{2,p} + T_n\, I_{2,n}
       + Z_L \sum_{k \in \{p, n\}} \tfrac{1}{2}\, O_k''\, A_k^{*} B_k, \qquad
   IIP2 = P_{in} + 20 \log_{10} \frac{G\,|F_1|}{|V_2|}

The first two terms are the transconductor's own. Each half's current at 50 MHz
(:math:`I_{2,p}`, :math:`I_{2,n}`) is taken from its own swept curve, and it reaches the IF only
through the mismatch of the switches and loads. A run of the whole mixer with the LO running, RF
quiet and test currents of 200 uA sunk at GM_P (100 MHz) and GM_N (150 MHz) measures that path as
IF volts per ampere of each drain (:math:`T_p`, :math:`T_n`). The test frequencies are chosen so
that no product below fourth order of the two test currents lands on either of them, and the IF
pole (0.71 GHz or more) moves the paths by about 0.2 dB between 50 and 150 MHz.

The sum is the quad's own IM2. Each switch pair commutes its tail current, and with the LO
running its DC output :math:`O_k` (the current drawn from IFL_P less that from IFL_N) depends on
the tail current :math:`I_k`. A balanced pair gives no DC output at any tail current. An offset
between its switches gives one, and the curvature :math:`O_k'' = d^2 O_k / d I_k^2` turns the
square of the tail's two tones into a 50 MHz output. :math:`A_k` and :math:`B_k` are that half's
drain-current phasors at 2.50 and 2.55 GHz from the model's transconductor, and
:math:`A_k^{*} B_k` is the difference term of their square. The curvature comes from three
short runs (9 ns, a 4 ns window of nine LO periods) with the LO running, RF quiet and DC test
currents of -400, 0 and +400 uA sunk at both Gm drains. The switches' own currents, summed over
their fingers, give the tail and the output of each pair, so the tail moves by about ±300 uA
(the transconductor's output conductance takes the rest) and the three points are fitted as
measured. :math:`Z_L` is the IF voltage per ampere of differential current at the quad's output
at 50 MHz, from a 10 uA test current at IFL_P and IFL_N in the feedthrough run (about 264 ohm at
tt).

*G* is the conversion from drain current to IF volts. The model bench takes it from its code-0
two-tone run, and the iip2 bench from a one-tone run at -30 dBm at the part's code (the same
9 ns length), so that neither uses the IM2 of a two-tone run.

On the design before the saturated-switch redesign the curvature was large because the switches
nearly stopped conducting at every LO crossing. In a two-tone run of that extracted core at tt, with no mismatch and on samples 1 and 2 (scratch
copies saving every switch finger's current), each pair carries 0.35 to 0.41 mA at its
crossing instants against 1.61 to 1.66 mA on average, while the common-source node falls at
about 5 V/ns and its capacitance (about 200 fF per side by that slope) supplies the
transconductor instead. How much of the tail current the switches see at the crossing depends
strongly on the tail current itself, so any imbalance of the pair there gives a second-order
output.

Each pair's input offset (current difference over the mean transconductance of its two switches,
at an operating point with the LO at its mean) and the duty error it would give by moving the
crossings, :math:`4 V_{os} f_{LO} / S` with the LO slope *S* at the quad gates (21.1 to
22.5 V/ns at tt), are printed beside the model. They are not used in it, because the offset
alone does not predict the curvature. Over the 10 samples of ``make iip2-mismatch`` the sum of
the two pairs' curvatures has the sign of the sum of their offsets in 8 samples, but its size
does not follow. Sample 5 has the largest summed offset (-3.3 mV) and almost no curvature, so
other mismatch acts at the crossing too.

Which term dominates
~~~~~~~~~~~~~~~~~~~~

The iip2 bench prints each term at the IF on its own. In the run below (``signoff sim
signoff/mixer.toml iip2 --corner tt -j 2``, extracted core, 25 December 2026) the quad's own term
is 10 to 19 dB above the transconductor's in every sample, and the model without it reads
5 to 17 dB above the transistors.

.. list-table::
   :header-rows: 1

   * - Sample
     - Transconductor's term
     - Quad's own term
     - Model without the quad
     - Model
     - Transistors
     - Error
   * - 1
     - 4.16 uV
     - 21.5 uV
     - +65.6 dBm
     - +52.6 dBm
     - +51.9 dBm
     - 0.67 dB
   * - 2
     - 7.02 uV
     - 43.5 uV
     - +61.2 dBm
     - +46.8 dBm
     - +45.6 dBm
     - 1.26 dB
   * - 3
     - 7.16 uV
     - 63.3 uV
     - +61.1 dBm
     - +43.2 dBm
     - +44.0 dBm
     - 0.79 dB
   * - 4
     - 11.3 uV
     - 34.8 uV
     - +56.9 dBm
     - +50.6 dBm
     - +52.0 dBm
     - 1.40 dB

The same bench on 10 samples (``make iip2-mismatch``, note "Corners, crossings and mismatch")
reads within 1.4 dB in 7 of them. In the other three the two pairs' curvatures cancel, the quad's
term falls below the transconductor's, and the model misses by 3.2, 6.7 and 9.4 dB.

These runs and the two below were made on the design before the saturated-switch redesign, with
0.6 mA of bleed. On the landed design (1.5 mA of bleed, every switch saturated while it
conducts) the same bench misses. Each pair's quasi-static curvature keeps about its old size
while the transistors' IIP2 rises in 9 of 10 samples, so the model reads 6 to 17 dB off in
samples 1 to 6, and the row iip2_model_error misses at 16.5 dB on samples 1 to 4. Three
attempts are recorded ("IIP2 model attempt 1" to "attempt 3"). A smaller test step leaves the
curvatures within 15 %, and the transconductor's term alone comes closest, at 8.0 dB. The row
stands in the pending list with that figure. A model of the quad's IM2 for saturated switches
would have to follow the RF current within each LO period, which a DC curvature cannot.

Two diagnostic runs on sample 1 (scratch copies, not in the product) complete the picture:

- The transconductor's current at 50 MHz in the two-tone run, summed over the Gm devices, is
  6.8 uA per side, against 15.7 uA from the drains-held curves. The model's transconductor term
  therefore reads about 7 dB high. That hardly moves the total where the quad's term is 10 dB
  or more above it, and it does where the pairs' curvatures cancel.
- An ideal 100 fF added from each Gm drain to ground raised the pairs' curvatures from -15.7
  and +14.1 to -25.4 and +24.1 per ampere, but their sum, which sets the IF product, moved from
  -1.5 to -1.3 per ampere. The two-tone IIP2 moved from +51.9 to +52.1 dBm while the gain fell
  from 4.72 to 3.42 dB. The common-source capacitance sets how hard the switches are starved at
  the crossing, but the part that reaches the IF follows the pairs' imbalance, not the
  capacitance.

The bench prints IIP2 only on mismatch samples and fails on a header without mismatch models.
The layout's own balance is judged by layout_iip2 on transistors.

Noise estimate
--------------

ngspice has no periodic noise analysis, so the noise bench estimates the DSB noise figure from
two runs at its own corner, both at the part's code:

- ``.noise`` with the quad's gate nets forced 0.3 V either side of VB_QUAD, once with the QP
  switches on and once with the QN switches on. It gives the noise density at the IF output
  at 250 MHz with the RF source's resistors noiseless. The deck selects the sparse solver,
  because KLU does not run ``.noise``.
- a one-tone transient at 2.50 GHz and -30 dBm with the LO running, which gives the conversion
  gain *G* from the differential source EMF to the IF over a 4 ns window after 5 ns of settling.

With :math:`N_{out}` the mean of the two held states' IF noise power density,

.. math::

   F_{DSB} = 1 + \frac{N_{out}}{2\, G^2 \cdot 4kT_0 \cdot 100\ \Omega}

The denominator is the source noise that reaches the IF. Its differential EMF noise is
:math:`4kT_0 \cdot 100\ \Omega` at 290 K, and it reaches the IF from the RF and the image
sideband, each with the conversion gain.

Both *G* and the source noise refer to the source EMF, and :math:`N_{out}` is read at the IF,
so no input plane enters the noise itself. The pins see about half of the EMF across the
termination, and a gain taken at the pins would make the estimate read about 5 dB low at tt.
The transient reads the EMF from the source nodes (RFSP - RFSN). The ``.noise`` run drives
RF_P alone through its 50 ohm from a 1 V source, which is 1 V of differential EMF as well.

The bench prints the held gain at 250 MHz (from the EMF, and from the pins at one AC point in
each held state) and the conversion gain at both planes, beside nf_dsb_db. nf_dsb_half_pi_db
is the same estimate with *G* taken as 2/π of the held gain, as the earlier formula assumed.

Holding the switches turns the mixer into a linear circuit at 250 MHz, and every noise source
of the circuit is counted at that frequency through the held path. We leave out:

- the switches' own noise during commutation. A held switch is either off or a common-gate
  device on the high impedance of the Gm drain, which adds little, while in the running mixer
  both switches of a pair conduct around each LO crossing and their noise reaches the IF.
- the LO buffer's noise. The quad gates are held by ideal sources, so neither the buffer nor
  the quad's gate bias resistors add noise at the switches.
- noise folded from the LO harmonics. In the running mixer noise near 3 LO ± IF, 5 LO ± IF and
  higher also converts to the IF. The source's share of it is not counted at all, because the
  source is noiseless in ``.noise``. The circuit's own noise at those sidebands is stood in for
  by its density at 250 MHz, which holds only for white noise and a path that stays flat up to
  the harmonics.

The first two can only add noise, so the mixer's DSB figure is expected above the estimate.

The figures below come from the noise bench in the CI run of commit 72c8d7c (25 December 2026), on the extracted
core at the part's code, with the saturated bias. Each noise figure is an estimate from ``.noise``
with the switches held, referred with the conversion gain of the same corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Held gain, EMF
     - Conversion gain, EMF
     - Ratio
     - Held gain, pins
     - Conversion gain, pins
     - nf_dsb_db
     - nf_dsb_half_pi_db
   * - tt
     - 4.67 dB
     - 0.04 dB
     - 4.63 dB
     - 10.37 dB
     - 5.85 dB
     - 12.70 dB
     - 12.03 dB
   * - ss_cold
     - 5.85 dB
     - 1.13 dB
     - 4.72 dB
     - 11.21 dB
     - 6.60 dB
     - 11.30 dB
     - 10.57 dB
   * - ff_hot
     - 3.15 dB
     - -1.43 dB
     - 4.58 dB
     - 9.22 dB
     - 4.76 dB
     - 14.05 dB
     - 13.42 dB

The conversion gain lies 4.58 to 4.72 dB below the held gain, not the 3.92 dB of π/2. Before the
saturated-switch redesign the ratio was 4.85 to 5.24 dB, and the estimate rose from 11.06 to
12.21 dB at tt and from 12.27 to 13.10 dB at ff_hot when the measured gain replaced π/2
(``signoff sim`` runs of 25 December 2026 on that design). The IF noise of the two held states
agrees within 0.001 %.

A 25 ns one-tone run at tt on the earlier design read the same gain within 0.002 dB over a
20 ns window as over the bench's 4 ns. The bench takes about 30 s of wall time per corner on
two cores when it runs alone, most of it in the transient.

Agreement with the transistors
------------------------------

The figures below are from the CI run of commit 72c8d7c (25 December 2026) on the extracted core with the
saturated bias, at tt: the benches gm_alone and model for the model, gm_alone for the
drains-held transconductor, and codesweep for the whole mixer on transistors.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Model
     - Transistors
   * - Transconductor alone, code 0
     - +14.92 dBm
     - +14.85 dBm
   * - Transconductor alone, code 1 (the model's best)
     - +22.13 dBm
     - +22.50 dBm
   * - Whole mixer, code 0 (the calibration)
     - +3.04 dBm
     - +3.04 dBm
   * - Whole mixer, code 1 (the procedure's code on transistors)
     - +3.27 dBm
     - +3.32 dBm
   * - Whole mixer, code 15
     - +3.24 dBm
     - +3.34 dBm

Main pair at tt: gm1 14.6 mS, gm3 -0.076 A/V³ per half. The auxiliary half at code 8 gives
0.30 mS and +0.116 A/V³. With the main devices further from triode than in the first design,
their gm3 is smaller, and the DAC reference is sixteen units so that the null still sits near
code 1 (design failure "A wide main pair lost the cancellation").

Both the model and the transistors gain about 0.23 to 0.27 dB from code 0 to code 1 and stay
within 0.1 dB from code 1 to 15, because the back end holds the mixer's IIP3. model_error reads
0.049 dB at tt, 0.082 dB at ss_cold and 0.142 dB at ff_hot. The transistors' own code-0 IIP3,
taken as the same prediction, misses by 0.274, 0.229 and 0.272 dB, so the row mostly shows that
the model places the step from code 0. The procedure returns code 1 on transistors at every
corner and in samples 1, 3 and 4 of the trim bench, and code 3 in sample 2. The model's own
procedure returns code 1 to 3, its best code lies at 1 to 8, and the project row
code_loss_part, the model's loss at the transistors' code, reads 0.032 dB at worst (ss_cold).

Under mismatch the project row iip2_model_error compares the model's IIP2 with the two-tone
IIP2 of the extracted core on the same 4 samples at tt, at most 6 dB with an aim of 3 dB. It
read 0.67 to 1.40 dB on the design before the saturated-switch redesign, missed at 16.5 dB on
that design at code 8, and reads 0.62 to 7.08 dB at the part's code with the saturated bias
(CI run of commit 72c8d7c, 25 December 2026; 11.71 dB with every leaf extracted in that of commit e093da2), where it stands in the pending list after three recorded
attempts. Before the quad's own term was taken in, the model read 6 to 31 dB
above the transistors in 9 of 10 samples on the schematic of the first design.

Cost
----

At each condition the model takes one operating point of the whole mixer, one DC run of 32
sweeps of 121 points and one AC run of 16 points, about 20 s together on the extracted core,
besides the code-0 two-tone run (about 90 s). The feedthrough run on mismatch samples is a
further two-tone-length transient, and the commutation curves take three 9 ns transients. On
the extracted core the iip2 bench takes about 4.7 minutes a sample, one run at a time.
