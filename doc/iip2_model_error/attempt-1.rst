IIP2 model attempt 1: the quad's curvature from 400 uA steps
=============================================================

The model as it was first built (note "Error and noise model", section IIP2): the
transconductor halves' difference-frequency currents through the measured feedthrough, plus
each switch pair's own IM2 from the curvature of its DC output against its tail current. The
curvature comes from three short runs with -400, 0 and +400 uA of DC test current at the Gm
drains. On the design of its time (0.6 mA of bleed, switches in triode) the row read 0.67 to
1.40 dB.

After the redesign for saturated switches (design failure "On switches in triode with the LO
running"), the same bench was run through ``make iip2-mismatch`` on 25 December 2026, which is
the iip2 bench at tt on the extracted core over 10 fixed-seed samples; samples 1 to 4 are the
row's own::

    signoff sim signoff/mixer.toml iip2 --corner tt --samples 10 -j 2 --out build/signoff/iip2.mismatch

.. list-table::
   :header-rows: 1

   * - Sample
     - Transistors
     - Model
     - Error
   * - 1
     - +73.8 dBm
     - +63.5 dBm
     - 10.3 dB
   * - 2
     - +52.7 dBm
     - +58.9 dBm
     - 6.2 dB
   * - 3
     - +79.3 dBm
     - +62.8 dBm
     - 16.5 dB
   * - 4
     - +64.8 dBm
     - +49.9 dBm
     - 14.9 dB

What it shows: the saturated switches raised the transistors' IIP2 by 5 to 27 dB, while the
model's quad term stayed about as large, so the model now reads low in three of the four
samples. The bleed leaves the quad about 0.45 mA per side at rest, so a 400 uA step nearly
cuts the pair off and the three points span a region that the signal does not stay in.
