Simulation time
===============

Every ngspice run is single-threaded. The trim bench runs its three tester codes side by side
and codesweep runs four codes at a time, each in its own folder. signoff runs the corners and
samples of a bench side by side, and ``make signoff`` runs the configurations side by side, so
the wall time of the check is set by the mixer's configuration.

The drawn cells are simulated from Magic's extraction, which holds about 1,900 coupling
capacitors and one device per finger. The mixer's benches therefore run with KLU (design
failure "Extracted runs twenty times slower"). The crossings stay on the schematic, where a
two-tone run takes about 10 s.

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

The benches of the error and noise model were added later and were not timed this way. Each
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

``.ci/run`` on a clean clone, with an empty HOME, took 1,761 s of wall time on 25 December
2026, with the model's benches in. The unit tests took 22 s, and the mixer's configuration
1,643 s for its rows and 83 s for its two planted faults, while the crossings and the four
drawn cells' configurations ran beside it. That is 39 s inside the 30 minutes CI is allowed.
Before the model's benches were added the same check took 1,093 s. The trim bench is the
largest cost (eight runs of the command). After that run, trim stopped repeating the tester's
run at the chosen code where the corner is the tester condition, which saves one two-tone run
in six of the eight. The feedthrough transient cannot take a coarser time step: 5 ps instead of 2 ps moved its
result by up to 25 % on tt sample 5.
