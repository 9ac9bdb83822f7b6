Corners, crossings and mismatch
===============================

The sign-off corners are tt, ss_cold (ss, 1.08 V, -40 C, wcs passives) and ff_hot (ff, 1.32 V,
85 C, bcs passives). signoff/crossings.toml adds the crossings that the ranges allow: ss_hot
(ss, 1.08 V, 85 C, bcs), where gain is lowest on slow MOS, ff_hot_low (ff, 1.08 V, 85 C, bcs),
where it is lowest of all, and ff_cold (ff, 1.32 V, -40 C, wcs). Its rows hold at all six,
except gain, which the mixer's own rows hold at the three sign-off corners. Like the mixer's
configuration, it simulates the drawn cells from their extracted layout, because their
schematics carry no estimated wire loads.

The figures below were printed by ``make crossings`` (each leaf bench, the headroom bench and
the two-tone bench at all six, on the schematic) on 25 December 2026, and the terminal voltages
by ``signoff run signoff/crossings.toml`` on the same day.

Whole mixer and headroom
------------------------

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain, code 8
     - IIP3, code 8
     - Main rest margin
     - Quad rest margin
     - -10 dBm trough
     - Main current
     - Commutation
     - Peak terminal
   * - tt
     - 5.27 dB
     - +3.33 dBm
     - 58.8 mV
     - 168.9 mV
     - -75.0 mV
     - 2.01 mA
     - 7.2 %
     - 1.35 V
   * - ss_cold
     - 5.67 dB
     - +1.79 dBm
     - 48.1 mV
     - 125.3 mV
     - -126.6 mV
     - 1.82 mA
     - 4.5 %
     - 1.32 V
   * - ff_hot
     - 5.13 dB
     - +3.80 dBm
     - 39.0 mV
     - 270.8 mV
     - -81.7 mV
     - 2.17 mA
     - 8.0 %
     - 1.36 V
   * - ss_hot
     - 3.53 dB
     - +3.23 dBm
     - 2.98 mV
     - 177.3 mV
     - -126.0 mV
     - 1.87 mA
     - 7.1 %
     - 1.21 V
   * - ff_hot_low
     - 3.31 dB
     - +3.02 dBm
     - 9.39 mV
     - 99.7 mV
     - -113.3 mV
     - 2.02 mA
     - 8.0 %
     - 1.19 V
   * - ff_cold
     - 6.82 dB
     - +2.46 dBm
     - 116.7 mV
     - 146.8 mV
     - -35.1 mV
     - 2.18 mA
     - 7.2 %
     - 1.45 V

The commutation window is the share of the LO period in which both switches of a pair carry
more than 10 % of its current, aimed at 15 % at most. The peak terminal voltage is the largest
Vgs, Vgd or Vgb of any lv MOS over a two-tone transient, against 1.65 V (SG13G2 Process
Specification, section 2, Process Control Parameters). At every corner it is a switch's or a
follower's Vgb. The -10 dBm trough is listed as ``dynamic`` in the pending list.

Leaf benches
------------

.. list-table::
   :header-rows: 1

   * - Corner
     - LO at the quad gates
     - LO buffer current
     - Follower sink margin
     - Follower gain
     - Bias current
     - DAC at code 8
   * - tt
     - 0.401 V
     - 3.11 mA
     - 223 mV
     - -2.58 dB
     - 369 uA
     - 25.3 uA
   * - ss_cold
     - 0.398 V
     - 2.79 mA
     - 79 mV
     - -2.45 dB
     - 330 uA
     - 17.0 uA
   * - ff_hot
     - 0.389 V
     - 3.40 mA
     - 372 mV
     - -2.70 dB
     - 401 uA
     - 34.1 uA
   * - ss_hot
     - 0.351 V
     - 2.82 mA
     - 76 mV
     - -2.76 dB
     - 356 uA
     - 29.1 uA
   * - ff_hot_low
     - 0.348 V
     - 3.04 mA
     - 164 mV
     - -2.80 dB
     - 378 uA
     - 31.3 uA
   * - ff_cold
     - 0.438 V
     - 3.38 mA
     - 366 mV
     - -2.36 dB
     - 384 uA
     - 20.6 uA

The DAC is monotonic at every corner and crossing. Its unit current carries the temperature
slope of the bias cell's PTAT-minus-flat source, so the code-8 current moves with temperature
as listed under ``slope`` in the pending list.

Mismatch
--------

The project row dac_monotonic_mismatch holds the DAC monotonic, with mixer_bias, over 10
fixed-seed samples at tt, and reads 1 in every sample.
iip3_trim_mismatch runs the trim procedure on 4 samples. ``make iip2-mismatch`` runs the iip2
bench on the same 10 fixed-seed samples at tt: the two-tone IIP2 of the extracted core at code 8
and the model's IIP2 of the same sample, with the quad's own term (note "Error and noise model").
The run below was made on the saturated-switch design on 25 December 2026 and took about
30 minutes on two cores, beside other runs.

.. list-table::
   :header-rows: 1

   * - Sample
     - IIP2, transistors
     - IIP2, model
     - Error
     - Model without the quad's term
   * - 1
     - +73.8 dBm
     - +63.5 dBm
     - 10.29 dB
     - +70.6 dBm
   * - 2
     - +52.7 dBm
     - +58.9 dBm
     - 6.18 dB
     - +56.1 dBm
   * - 3
     - +79.3 dBm
     - +62.8 dBm
     - 16.51 dB
     - +71.3 dBm
   * - 4
     - +64.8 dBm
     - +49.9 dBm
     - 14.89 dB
     - +68.5 dBm
   * - 5
     - +57.8 dBm
     - +49.2 dBm
     - 8.62 dB
     - +69.5 dBm
   * - 6
     - +49.8 dBm
     - +58.6 dBm
     - 8.80 dB
     - +51.2 dBm
   * - 7
     - +47.5 dBm
     - +45.8 dBm
     - 1.66 dB
     - +53.8 dBm
   * - 8
     - +54.5 dBm
     - +55.1 dBm
     - 0.64 dB
     - +54.6 dBm
   * - 9
     - +73.8 dBm
     - +71.3 dBm
     - 2.55 dB
     - +71.7 dBm
   * - 10
     - +59.5 dBm
     - +56.7 dBm
     - 2.89 dB
     - +54.6 dBm

The least sample on transistors reads +47.5 dBm, 12.5 dB above the stretch row's 35 dBm. On
the design before it (0.6 mA of bleed, switches in triode) the same samples read +41.8 to
+71.3 dBm, and the model was within 1.4 dB in 7 of 10. With the switches saturated the
transistors' IIP2 rose in 9 of the 10 samples, by up to 35 dB, and fell in sample 8, while the
model's quad term,
which takes each pair's quasi-static curvature, stayed about as large. The model is now
within 3 dB in samples 7 to 10 only and reads 6 to 17 dB low or high in the others, and the
project row iip2_model_error, which takes samples 1 to 4, misses at 16.5 dB. Its three
recorded attempts are "IIP2 model attempt 1" to "attempt 3"; the row stands in the pending
list with its best figure.

Code sweep at the extreme corners
---------------------------------

The trim code is found at the tester condition (the corner's process and passives at 1.2 V
and 27 C) and then held at the corner's supply and temperature, where the locked row
code_loss_tt judges the loss on transistors at tt alone. ``make codesweep-corners`` runs the
codesweep bench at ss_cold and at ff_hot on the extracted core. At each corner it takes the
two-tone run at all 16 codes, and the procedure on its own runs at codes 4, 8 and 12 at the
tester condition. It is a design run and not part of CI, because each corner takes about 17
minutes of wall time with ``-j 2``. The figures below come from the target's two commands,
run on the saturated-switch design on 25 December 2026, with every run started from the
settled state of the AC-coupled gates::

    signoff sim signoff/mixer.toml codesweep --corner ss_cold -j 2 --out build/signoff/codesweep.ss_cold
    signoff sim signoff/mixer.toml codesweep --corner ff_hot -j 2 --out build/signoff/codesweep.ff_hot

.. list-table::
   :header-rows: 1

   * - Code
     - IIP3 at ss_cold
     - IIP3 at ff_hot
   * - 0
     - +1.619 dBm
     - +4.352 dBm
   * - 1
     - +1.860 dBm
     - +4.590 dBm
   * - 2
     - +1.861 dBm
     - +4.595 dBm
   * - 3
     - +1.861 dBm
     - +4.598 dBm
   * - 4
     - +1.860 dBm
     - +4.600 dBm
   * - 5
     - +1.858 dBm
     - +4.600 dBm
   * - 6
     - +1.854 dBm
     - +4.600 dBm
   * - 7
     - +1.850 dBm
     - +4.599 dBm
   * - 8
     - +1.846 dBm
     - +4.598 dBm
   * - 9
     - +1.841 dBm
     - +4.597 dBm
   * - 10
     - +1.836 dBm
     - +4.595 dBm
   * - 11
     - +1.830 dBm
     - +4.593 dBm
   * - 12
     - +1.825 dBm
     - +4.591 dBm
   * - 13
     - +1.819 dBm
     - +4.589 dBm
   * - 14
     - +1.813 dBm
     - +4.586 dBm
   * - 15
     - +1.807 dBm
     - +4.584 dBm

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold
     - ff_hot
   * - Procedure's code, from the tester condition
     - 1
     - 1
   * - Best code at the corner
     - 2
     - 5
   * - Code loss on transistors
     - 0.002 dB
     - 0.010 dB
   * - Procedure's code against code 0
     - +0.241 dB
     - +0.239 dB
   * - One-tone self-test, worst bin (200 MHz)
     - -99.8 dBc
     - -105.0 dBc

At both corners the auxiliary pair gains 0.24 dB over code 0 at code 1, and IIP3 then stays
within 0.06 dB over codes 1 to 15, because the back end sets the mixer's IIP3. The procedure
returns code 1 at both corners, and holding it costs 0.002 dB at ss_cold and 0.010 dB at
ff_hot, so the code trimmed at 27 C loses nothing measurable at the extremes of supply and
temperature. The self-test bins sit 14 to 20 dB under the -85 dBc aim.

The same target on the design before it (0.6 mA of bleed, switches in triode, runs started
from the operating point) read IIP3 falling by about 0.01 dB per code from +2.09 dBm at code 0
at ss_cold and +3.76 dBm at ff_hot, the procedure's code 4 at both corners, code losses of
0.064 and 0.166 dB, and a self-test of -73.3 dBc at ss_cold. A gate bias creeping back
through the window, as the unsettled runs had (design failure "Benches ran before the
AC-coupled gates had settled"), puts such a residue in the IF bins, and we have not separated
that from the redesign.
