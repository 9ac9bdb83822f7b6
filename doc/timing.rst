Simulation time
===============

Every ngspice run is single-threaded, and the command benches run their simulations one
after the other. signoff runs the corners of a bench side by side, so the wall time of a
whole check is set by the longest bench at one corner, which is codesweep.

Bench CPU time
--------------

CPU time is user plus system time of ``signoff sim signoff/mixer.toml BENCH --corner tt``,
measured with ``/usr/bin/time`` on the schematic on 24 December 2026 on this machine (8
cores).

.. list-table::
   :header-rows: 1
   :widths: 16 14 50

   * - Bench
     - CPU at tt
     - Runs
   * - twotone
     - 10 s
     - one two-tone transient (25 ns), within the 60 s asked of a two-tone run
   * - trim
     - 63 s
     - 11 transients: three tester codes, the held code, one small-signal run and six P1dB probes
   * - trim, tt with 4 mismatch samples
     - 313 s
     - five trim runs in parallel, 66 s of wall time
   * - codesweep
     - 150 s
     - 16 codes and the one-tone self-test
   * - headroom
     - 5 s
     - one operating point and one transient
   * - noise
     - 1.3 s
     - one noise analysis per switch state
   * - bias, dac, lo_swing, if_buffer
     - 1 to 4 s each
     - leaf benches, not run by signoff run because no row uses them

CI wall time
------------

``.ci/run`` on a clean clone, with an empty HOME, took 195 s of wall time and 11.7 minutes of
user CPU on 24 December 2026. The specification check takes 181 s of that, and the planted
fault 11 s. The bench times above were measured on the sizes before the load change of the
design failure "Gain lost at the worst crossing", which changes no bench's set of runs.
