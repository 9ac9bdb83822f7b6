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
fixed-seed samples at tt, and reads 1 in every sample (signoff run, 25 December 2026).
iip3_trim_mismatch runs the trim procedure on 4 samples. ``make iip2-mismatch`` runs the iip2
bench on the same 10 fixed-seed samples at tt: the two-tone IIP2 of the extracted core at code 8
and the model's IIP2 of the same sample, with the quad's own term (note "Error and noise model").
The run of 25 December 2026 took 22.5 minutes on two cores.

.. list-table::
   :header-rows: 1

   * - Sample
     - IIP2, transistors
     - IIP2, model
     - Error
     - Model without the quad's term
   * - 1
     - +51.9 dBm
     - +52.6 dBm
     - 0.67 dB
     - +65.6 dBm
   * - 2
     - +45.6 dBm
     - +46.8 dBm
     - 1.26 dB
     - +61.2 dBm
   * - 3
     - +44.0 dBm
     - +43.2 dBm
     - 0.79 dB
     - +61.1 dBm
   * - 4
     - +52.0 dBm
     - +50.6 dBm
     - 1.40 dB
     - +56.9 dBm
   * - 5
     - +45.8 dBm
     - +55.2 dBm
     - 9.38 dB
     - +60.4 dBm
   * - 6
     - +45.9 dBm
     - +47.1 dBm
     - 1.11 dB
     - +60.6 dBm
   * - 7
     - +41.8 dBm
     - +42.0 dBm
     - 0.20 dB
     - +64.3 dBm
   * - 8
     - +71.3 dBm
     - +64.6 dBm
     - 6.66 dB
     - +66.8 dBm
   * - 9
     - +46.3 dBm
     - +45.1 dBm
     - 1.13 dB
     - +59.3 dBm
   * - 10
     - +53.8 dBm
     - +57.1 dBm
     - 3.23 dB
     - +59.3 dBm

With no mismatch the extracted core reads +72.1 dBm. The least sample on transistors, +41.8 dBm,
is 6.8 dB above the stretch row's 35 dBm.

The model is within 1.4 dB of the transistors in 7 of the 10 samples and ranks the samples
nearly as they do. It misses by 3.2, 6.7 and 9.4 dB in samples 10, 8 and 5, where the two pairs'
commutation curvatures cancel (their sums are +0.23, +0.32 and -0.54 per ampere, against 1.5 to
6.1 per ampere in magnitude in the others). There the model is left with the transconductor's
term, which reads about 7 dB high, and with whatever the DC test currents cannot show. A
dependence of the pair's output on how fast the tail current moves through the crossing would
be such a term, and we have not measured it. In sample 5 the transistors keep their IM2 and the
model reads high, and in sample 8 the transistors have almost none and the model reads low. The
project row iip2_model_error takes samples 1 to 4, where it reads 0.67 to 1.40 dB, so it does
not see these three samples.

Code sweep at the extreme corners
---------------------------------

The trim code is found at the tester condition (the corner's process and passives at 1.2 V
and 27 C) and then held at the corner's supply and temperature, where the locked row
code_loss_tt judges the loss on transistors at tt alone. ``make codesweep-corners`` runs the
codesweep bench at ss_cold and at ff_hot on the extracted core. At each corner it takes the
two-tone run at all 16 codes, and the procedure on its own runs at codes 4, 8 and 12 at the
tester condition. It is a design run and not part of CI, because each corner takes about 17
minutes of wall time with ``-j 2``. The figures below come from the target's two commands,
run on 25 December 2026::

    signoff sim signoff/mixer.toml codesweep --corner ss_cold -j 2 --out build/signoff/codesweep.ss_cold
    signoff sim signoff/mixer.toml codesweep --corner ff_hot -j 2 --out build/signoff/codesweep.ff_hot

.. list-table::
   :header-rows: 1

   * - Code
     - IIP3 at ss_cold
     - IIP3 at ff_hot
   * - 0
     - +2.094 dBm
     - +3.755 dBm
   * - 1
     - +2.066 dBm
     - +3.644 dBm
   * - 2
     - +2.054 dBm
     - +3.624 dBm
   * - 3
     - +2.041 dBm
     - +3.606 dBm
   * - 4
     - +2.030 dBm
     - +3.589 dBm
   * - 5
     - +2.019 dBm
     - +3.573 dBm
   * - 6
     - +2.008 dBm
     - +3.559 dBm
   * - 7
     - +1.998 dBm
     - +3.545 dBm
   * - 8
     - +1.988 dBm
     - +3.533 dBm
   * - 9
     - +1.979 dBm
     - +3.522 dBm
   * - 10
     - +1.970 dBm
     - +3.512 dBm
   * - 11
     - +1.961 dBm
     - +3.502 dBm
   * - 12
     - +1.953 dBm
     - +3.494 dBm
   * - 13
     - +1.945 dBm
     - +3.486 dBm
   * - 14
     - +1.938 dBm
     - +3.479 dBm
   * - 15
     - +1.931 dBm
     - +3.472 dBm

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold
     - ff_hot
   * - Procedure's code, from the tester condition
     - 4
     - 4
   * - Best code at the corner
     - 0
     - 0
   * - Code loss on transistors
     - 0.064 dB
     - 0.166 dB
   * - Procedure's code against code 0
     - -0.064 dB
     - -0.166 dB
   * - One-tone self-test, worst bin (200 MHz)
     - -73.3 dBc
     - -91.0 dBc
   * - Wall time
     - 16.9 min
     - 17.4 min

At both corners IIP3 falls by about 0.01 dB per code from code 1 to 15, and code 0, with the
auxiliary pair off, is the best code, because the back end sets the mixer's IIP3. The
procedure returns code 4 at both corners, as it does at tt. Holding that code costs 0.064 dB
at ss_cold and 0.166 dB at ff_hot, against 0.14 dB at tt (row code_loss_tt, CI run of 25
December 2026), so the code trimmed at 27 C loses under 0.2 dB at the extremes of supply and
temperature. Among codes 1 to 15, which the procedure can return, code 1 is the best, and the
loss at code 4 against it is 0.036 dB at ss_cold and 0.055 dB at ff_hot.

Note that the one-tone self-test at ss_cold reads -73.3 dBc in its 200 MHz bin (-85.0 dBc at
50 MHz, -78.1 dBc at 350 MHz), well above the -85 dBc that the self-test aims for. The IM3 sits
about 44 dB below the tones at ss_cold, so a residue 29 dB under it can move IIP3 by up to
0.15 dB either way, which is as large as the whole curve's span there. We have not traced the
residue. The ss_cold curve therefore shows only that IIP3 is flat within about 0.2 dB over
the codes, and its slope is not resolved.
