Simulation time
===============

Every ngspice run is single-threaded. The trim bench runs its three tester codes side by side
and codesweep runs four codes at a time, each in its own folder. signoff runs the corners and
samples of a bench side by side, and ``make signoff`` runs the configurations side by side, so
the wall time of the check is set by the mixer's configuration.

The drawn cells are simulated from Magic's extraction, which holds about 1,900 coupling
capacitors and one device per finger. The mixer's benches and the crossings therefore run with
KLU (design failure "Extracted runs twenty times slower").

Every transient of the whole mixer starts from the settled state of the AC-coupled gates
(design failure "Benches ran before the AC-coupled gates had settled"). Finding it costs one
operating point and two to four LO-only runs of 1.8 ns, about a third of a two-tone run, once
per condition, code and sample in each bench process, because the state does not depend on the
RF level.

Bench CPU time
--------------

CPU time is user plus system time of ``signoff sim signoff/mixer.toml BENCH --corner tt``,
measured with ``/usr/bin/time`` on 25 December 2026 on this machine (8 cores), with the four
core cells extracted. Five benches ran at once, so the wall times are longer than alone.

.. list-table::
   :header-rows: 1
   :widths: 16 14 50

   * - Bench
     - CPU at tt
     - Runs
   * - twotone
     - 93 s
     - one two-tone transient (25 ns), over the 60 s asked of a two-tone run
   * - trim, tt with 4 mismatch samples
     - 2,717 s
     - five trim runs of about 540 s each (three tester codes, the held code, one small-signal run and six P1dB probes), 545 s of wall time
   * - codesweep
     - 1,331 s
     - 16 codes and the one-tone self-test, four at a time, 565 s of wall time
   * - headroom
     - 73 s
     - one operating point and two transients (commutation window and the -10 dBm tone)
   * - noise
     - 6.4 s
     - one noise analysis per switch state, sparse solver

These times were taken before the settled start, the crossings on the extracted core, the noise
command bench and the iip2 bench were added, and were not taken again. The headroom bench now
runs an operating point and three settled transients (10 ns with the LO alone, the 25 ns
two-tone and 9 ns at -10 dBm), the noise bench two noise analyses and a 9 ns one-tone run, and
the iip2 bench about 4.7 minutes a sample on one core. The benches of the error and noise model
were added later than the table too. Each
model condition adds one two-tone run at code 0 (about 93 s) to its DC sweeps, AC points and
operating point (about 20 s of wall time together), so trim now runs five two-tone runs (four
where the corner is the tester condition, whose own run at the chosen code serves), the
model bench one at tt and two at ss_cold and ff_hot, with a feedthrough transient beside it on
each mismatch sample, and gm_alone two drains-held transients of mixer_gm.

A two-tone run on the extracted core misses the 60 s budget by about half. Most of its time
goes into the coupling capacitors; joining the fingers would halve it but changes the gate
capacitance, so we have not done it.

CI wall time
------------

``.ci/run`` on a clean clone, with an empty HOME, took 2,817 s of wall time on 25 December
2026, against the 30 minutes that CI aims at. The mixer's configuration took 2,695 s for its
rows and 84 s for its two planted faults, and the crossings' configuration, now on the extracted
core, 1,416 s beside it, with the four drawn cells' configurations. The run before this change
took 1,355 s. The added cost is the crossings on the extracted core at six corners (the headroom
bench with its settled transients, two-tone runs at two codes, the stress and leaf benches), the
iip2 bench on 4 samples, the noise bench's one-tone runs and the settling runs in front of every
transient. The last minutes of the run had a ``make pinsweep`` beside them. A second run on the
final commit, with nothing beside it, took 2,224 s, with every verdict and figure the same.

Nothing was moved out of CI in this change, because each of these benches carries a row. The
CI time stands in the pending list as ``ci_time``. The cheapest cuts are the headroom bench's
printed troughs at the crossings, which no row judges, and a looser settling tolerance.

The benches' time limits (``minutes``) were raised to 15 to 45 minutes, because under the
load of the full run an extracted two-tone run takes five to ten times as long as alone, and
the first full run timed out the crossings' two-tone, headroom and stress benches at 5 and
10 minutes.

The feedthrough transient cannot take a coarser time step: 5 ps instead of 2 ps moved its
result by up to 25 % on tt sample 5.
