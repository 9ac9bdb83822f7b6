Simulation time
===============

Every ngspice run is single-threaded. All eight leaves are simulated from Magic's extraction,
which holds about 3,500 coupling capacitors and one device per finger, so the mixer's benches
and the crossings run with KLU (design failure "Extracted runs twenty times slower"). Every
transient of the whole mixer starts from the settled state of the AC-coupled gates. Finding it
costs one operating point and two to six LO-only runs of four LO periods, about a third of a
two-tone run, once per condition, code and sample in each bench process.

The whole mixer extracted
-------------------------

Before the configurations took the new leaves' layouts, one two-tone run at tt with every leaf
extracted was timed (``signoff sim`` of the twotone bench on a copy of the mixer's configuration
with all eight layout keys, 25 December 2026). It took 177 s of CPU against 87 s with the four
core cells extracted. Its netlist holds 911 devices (576 MOS fingers, 319 rppd stripes and 16
MIM capacitors) and 3,473 capacitors, against 507 devices and 1,914 capacitors before. The
flattened macro's own two-tone run (macro bench at tt, settling included) took 167 s with the
same 911 devices. So every whole-mixer run costs about twice what it did, and the CI budget
below follows from that.

The MOS fingers set the cost. The LO tail alone has 55, because a tail copies its 10 um diode in
mixer_bias only with 10 um fingers (design failure "Wider fingers change a mirror's ratio"), and
the LO pair has 64 of 2 um for its gate resistance. The PMOS mirrors of mixer_bias went from 5 to
10 um fingers with their diode, which took that cell from 190 fingers to 116.

Sharing the cores
-----------------

``make signoff`` runs the eight leaves' own configurations first, two cores each, which takes
about four minutes. It then runs the mixer, the crossings and the macro side by side with
``signoff run -j 8``, and every ngspice run of their benches takes one of eight slot files in
build/slots (``OSSICLE_SLOTS``) for as long as it runs. The benches' own thread pools queue on
the slots, so no more than eight ngspice processes run at once. The decks with rows (dac,
lo_swing and if_buffer) run through benches/deck.py for the same reason. The benches' time
limits are 60 minutes, and 30 for the decks and the bias bench, because a bench that waits for
slots is timed while it waits.

Bench CPU time
--------------

CPU time is user plus system time of ``signoff sim CONFIG BENCH --corner tt`` (with the row's
samples where a row has samples), measured with ``/usr/bin/time`` on this tree on 25 December
2026 with every leaf extracted, eight benches at a time sharing eight slots. The figure before
is the same bench with the four core cells extracted, from this note's previous version.

.. list-table::
   :header-rows: 1
   :widths: 22 12 12 50

   * - Bench
     - CPU at tt
     - Before
     - Runs
   * - twotone
     - 177 s
     - 87 s
     - one settled two-tone transient (25 ns)
   * - macro (mixer_macro)
     - 167 s
     - none
     - the same on the flattened, extracted macro, with the LO at the quad gates
   * - trim with its 4 samples
     - 4,315 s
     - 2,079 s
     - the procedure, the held code, the model and P1dB nominally, and the three tester codes and the held code on each sample
   * - codesweep
     - 3,126 s
     - 1,444 s
     - 16 codes and the one-tone self-test, four at a time
   * - model with its 10 samples
     - 5,718 s
     - 3,081 s
     - DC sweeps, gate transfer, operating point and a code-0 two-tone, with the feedthrough and commutation transients on each sample
   * - iip2 with 2 samples
     - 1,339 s
     - 613 s
     - on each sample a two-tone run and the model's runs side by side, then a one-tone conversion run
   * - headroom at ss_cold, with the troughs
     - 323 s
     - 168 s
     - operating point, the 10 ns LO-only transient, and the -20 dBm and -10 dBm troughs, which only ``make dynamic`` runs now
   * - gm_alone
     - 137 s
     - 90 s
     - the model's transconductor at every code and two drains-held transients of mixer_gm
   * - noise
     - 110 s
     - 52 s
     - two noise analyses (sparse solver) and a 9 ns one-tone run
   * - stress
     - 196 s
     - 104 s
     - one settled two-tone transient with every terminal voltage saved
   * - bias, lo_swing, if_buffer, dac
     - not measured again
     - 4, 22, 4 and 4 s
     - operating points and short transients of parts of the mixer

``make pinsweep``, which is not part of CI, took 2,267 s of CPU for its two corners (1,101 s
before), and ``make dynamic`` runs the troughs at two corners. The diagnose bench (581 s before)
is not part of CI and was not run again.

CI wall time
------------

``.ci/run`` on a clean clone of commit e093da2, with every leaf extracted and an empty HOME,
took 3,676 s of wall time on 25 December 2026, against the aim of 45 minutes for the whole macro
and the hard limit of 120 minutes. The leaves' own configurations and the macro took about nine
minutes, most of it the macro's gain row at three corners on two cores. The crossings then took
1,936 s of checks beside the mixer, and the mixer 3,095 s for its rows and 170 s for its two
planted faults, which run after the rows. Since that run the macro's configuration runs beside
the mixer and the crossings on the shared slots, and the stack troughs run only in
``make dynamic``.

``.ci/run`` on a clean clone of commit 382ac08, which holds those two changes, took 3,582 s of
wall time and 25,886 s of CPU (user and system, from ``/usr/bin/time`` around ``.ci/run``), with
every verdict and every row's figure the same as in the run of e093da2. The mixer took 3,251 s for
its rows and 221 s for its faults, so the mixer's own benches set the wall time, and the eight
cores were busy for about 7.2 of every 8 core-seconds. Commit 828f550, which
only moves the LEF into draw.sh and adds a design note, took 4,253 s and 31,539 s of CPU on a clean
clone, again with every verdict and row figure the same; it ran beside no other work of ours, and the spread between the three runs (3,582 to 4,253 s) is larger than the 7 % seen before.
Commit 780c313, which changes only the README, the datasheet and the design review, took
4,859 s on a clean clone with an empty HOME, the mixer 4,460 s for its rows and 264 s for its
faults, the crossings 2,293 s and the macro 1,117 s, again with every verdict and row figure the
same. Its CPU time was not measured, and it too ran beside no other work of ours.

The run before the leaves were drawn (commit 7472448, the four core cells extracted) took
1,689 s and 12,295 s of CPU, and runs of the same tree spread by about 7 %. So every
whole-mixer run costs about twice what it did (25,886 against 12,295 s of CPU). Every row-bearing
bench stays in CI, so the aim is missed by the doubled cost of each whole-mixer run and stands
in the pending list as ``ci_time``. The CPU goes into the MOS fingers (576 of the 911 devices):
fewer would need the diodes of the LO tail and the IF sinks redrawn with wider fingers and
proportionally more reference current (about 0.1 mW more for 25 um tail fingers, 33 devices
fewer), or the mirrors of mixer_bias at 20 um fingers (about 50 fewer). Neither has been tried.

The feedthrough transient cannot take a coarser time step: 5 ps instead of 2 ps moved its
result by up to 25 % on tt sample 5.
