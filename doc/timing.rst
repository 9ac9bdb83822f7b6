Simulation time
===============

Every ngspice run is single-threaded. The drawn cells are simulated from Magic's extraction,
which holds about 1,900 coupling capacitors and one device per finger, so the mixer's benches and
the crossings run with KLU (design failure "Extracted runs twenty times slower"). Every
transient of the whole mixer starts from the settled state of the AC-coupled gates. Finding it
costs one operating point and two to four LO-only runs of four LO periods, about a third of a
two-tone run, once per condition, code and sample in each bench process.

Sharing the cores
-----------------

``make signoff`` runs the four drawn leaves first, two cores each. It then runs the mixer and
the crossings side by side with ``signoff run -j 8``, and every ngspice run of their benches
takes one of eight slot files in build/slots (``OSSICLE_SLOTS``) for as long as it runs. The
benches' own thread pools queue on the slots, so no more than eight ngspice processes run at
once. The decks with rows (dac, lo_swing and if_buffer)
run through benches/deck.py for the same reason. The benches' time limits are 60 minutes, and
30 for the decks and the bias bench, because a bench that waits for slots is timed while it
waits.

Bench CPU time
--------------

CPU time is user plus system time of ``signoff sim CONFIG BENCH --corner tt`` (with
``--samples 2`` where a row has samples), measured with ``/usr/bin/time`` on this tree on
25 December 2026, with the benches sharing eight slots.

.. list-table::
   :header-rows: 1
   :widths: 22 12 50

   * - Bench
     - CPU at tt
     - Runs
   * - twotone
     - 87 s
     - one settled two-tone transient (25 ns)
   * - trim
     - 615 s
     - three tester codes, the held code, the model (DC sweeps, gate transfer and a code-0 two-tone), one small-signal and six P1dB one-tone runs
   * - trim, each mismatch sample
     - 366 s
     - the three tester codes and the held code only (1,347 s with 2 samples beside the nominal run)
   * - codesweep
     - 1,444 s
     - 16 codes and the one-tone self-test, four at a time
   * - headroom
     - 68 s
     - operating point and the 10 ns LO-only transient
   * - headroom at ss_cold
     - 168 s
     - the same and the -20 dBm and -10 dBm troughs, which run only at ss_cold and ff_hot_low
   * - model
     - 101 s
     - DC sweeps, gate transfer, operating point and a code-0 two-tone at one condition
   * - model, each mismatch sample
     - 298 s
     - the same with the feedthrough and commutation transients (696 s with 2 samples)
   * - iip2, each mismatch sample
     - 307 s
     - a two-tone run and the model's runs side by side, then a one-tone conversion run (613 s for 2 samples, 95 s of wall time)
   * - gm_alone
     - 90 s
     - the model's transconductor at every code and two drains-held transients of mixer_gm
   * - noise
     - 52 s
     - two noise analyses (sparse solver) and a 9 ns one-tone run
   * - dac, each mismatch sample
     - 4 s
     - one DC sweep over the 16 codes
   * - stress
     - 104 s
     - one settled two-tone transient with every terminal voltage saved
   * - bias
     - 4 s
     - two operating points
   * - lo_swing
     - 22 s
     - one 8.1 ns transient of the LO buffer on the quad
   * - if_buffer
     - 4 s
     - one 12 ns transient of the followers
   * - diagnose (no row, not in CI)
     - 581 s
     - the transconductor alone, the mixer with its IF nodes held and behind an ideal cascode at four codes
   * - pinsweep (make pinsweep, not in CI)
     - 1,101 s
     - seven two-tone levels at tt and at ss_cold, four at a time; both corners, from the shell's time on the clean clone after CI

Sign-off runs each bench at its rows' corners and samples, so the CI run adds up to about
12,400 s of CPU: the mixer about 10,600 s (the model on 10 samples about 3,000 s, trim at three
corners and 4 samples about 3,600 s, codesweep 1,440 s and iip2 on 4 samples 1,180 s) and the
crossings about 1,800 s. On eight cores that alone is about 26 minutes.

A two-tone run on the extracted core misses the 60 s budget by about half. Most of its time
goes into the coupling capacitors; joining the fingers would halve it but changes the gate
capacitance, so we have not done it.

CI wall time
------------

``.ci/run`` on a clean clone of commit 7472448, which holds the design and benches of these
figures, with an empty HOME, took 1,689 s of wall time and 12,295 s of CPU on 25 December 2026,
under the 30 minutes that CI aims at. The drawn leaves took about a minute and a half, the
crossings 844 s of checks beside the mixer, and the mixer 1,529 s for its rows and 84 s for its
two planted faults.

Runs of the two commits before it (39ac9f4 and 636def6, which differ only in documents), in which
the iip2 bench still ran each sample's runs one after another, took 1,716 s (11,849 s of CPU) and 1,838 s (12,626 s of CPU), with every figure the
same, so the wall time of one tree spreads by about 7 % from run to run and the 30-minute aim is
met with little room. In those runs the last minutes held only the iip2 bench's four samples;
it now runs each sample's independent runs side by side.

An earlier commit of this change, which ran the mixer on two bench processes of three runs each
beside the crossings on two single runs, took 3,642 s and 14,810 s of CPU with every figure the
same: the crossings finished after 19 minutes and left their cores idle, and the mixer ran fewer than six
runs at once for most of its time. The run before this change took 2,224 s, with the
twotone_layout and trim_layout benches repeating twotone and trim, the model and P1dB runs on
every trim sample and the headroom troughs at every corner.

The feedthrough transient cannot take a coarser time step: 5 ps instead of 2 ps moved its
result by up to 25 % on tt sample 5.
