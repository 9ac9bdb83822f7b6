Corners, crossings and mismatch
===============================

The sign-off corners are tt, ss_cold (ss, 1.08 V, -40 C, wcs passives) and ff_hot (ff, 1.32 V,
85 C, bcs passives). signoff/crossings.toml adds the crossings that the ranges allow: ss_hot
(ss, 1.08 V, 85 C, bcs), where gain is lowest of all, ff_hot_low (ff, 1.08 V, 85 C, bcs),
where it is lowest on fast MOS, and ff_cold (ff, 1.32 V, -40 C, wcs). Its rows hold at all six,
except gain, which the mixer's own rows hold at the three sign-off corners. Like the mixer's
configuration, it simulates the drawn cells from their extracted layout, because their
schematics carry no estimated wire loads.

The figures below come from the CI run of a clean clone on 25 December 2026: the two-tone
bench of signoff/mixer.toml at tt, ss_cold and ff_hot, and signoff/crossings.toml for the
crossings' two-tone runs and for every other column at all six. Every transient starts from the
settled state of the AC-coupled gates.

Whole mixer and headroom
------------------------

The saturation margins are the least Vds - Vdsat over 10 ns with the LO running and RF at rest,
for every Gm device and for each quad switch while it carries more than half of its pair's
current, given as Gm devices / switches. The troughs are the same figures under the -20 dBm
two-tone and under a -10 dBm tone; they are printed, not judged.

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain, code 8
     - IIP3, code 8
     - Saturation, LO running
     - Main devices at rest
     - -20 dBm trough
     - -10 dBm trough
     - Main current
     - Commutation
     - Peak terminal
   * - tt
     - 5.92 dB
     - +3.46 dBm
     - +125.4 / +157.4 mV
     - +99.4 mV
     - +53.8 / +38.6 mV
     - -6.1 / -37.0 mV
     - 2.04 mA
     - 2.7 %
     - 1.28 V
   * - ss_cold
     - 6.51 dB
     - +1.85 dBm
     - +97.1 / +87.4 mV
     - +98.9 mV
     - +22.3 / -42.8 mV
     - -35.8 / -118.7 mV
     - 1.83 mA
     - 2.7 %
     - 1.34 V
   * - ff_hot
     - 5.07 dB
     - +4.60 dBm
     - +147.6 / +268.5 mV
     - +75.5 mV
     - +34.1 / +165.2 mV
     - -22.5 / +99.3 mV
     - 2.19 mA
     - 3.6 %
     - 1.32 V
   * - ss_hot
     - 3.74 dB
     - +4.92 dBm
     - +64.5 / +125.6 mV
     - +8.2 mV
     - -21.7 / +37.9 mV
     - -63.6 / -15.6 mV
     - 1.84 mA
     - 3.6 %
     - 1.18 V
   * - ff_hot_low
     - 4.33 dB
     - +3.91 dBm
     - +87.5 / +78.4 mV
     - +33.3 mV
     - -15.1 / -15.9 mV
     - -64.0 / -72.9 mV
     - 2.02 mA
     - 3.5 %
     - 1.12 V
   * - ff_cold
     - 8.01 dB
     - +2.65 dBm
     - +163.1 / +142.7 mV
     - +169.0 mV
     - +78.6 / -11.1 mV
     - +10.9 / -107.0 mV
     - 2.21 mA
     - 2.7 %
     - 1.39 V

The commutation window is the share of the LO period in which both switches of a pair carry
more than 10 % of its current, aimed at 15 % at most. The peak terminal voltage is the largest
Vgs, Vgd or Vgb of any lv MOS over a two-tone transient, against 1.65 V (SG13G2 Process
Specification, section 2, Process Control Parameters). The -10 dBm trough is listed as
``dynamic`` in the pending list. Gain at code 1, the procedure's code at tt, reads 3.66 dB at
ss_hot, 4.25 dB at ff_hot_low and 7.94 dB at ff_cold.

Leaf benches
------------

.. list-table::
   :header-rows: 1

   * - Corner
     - LO at the quad gates
     - LO buffer current
     - Follower sink margin
     - Follower gain
   * - tt
     - 0.399 V
     - 3.12 mA
     - 278 mV
     - -1.86 dB
   * - ss_cold
     - 0.398 V
     - 2.81 mA
     - 118 mV
     - -1.77 dB
   * - ff_hot
     - 0.386 V
     - 3.41 mA
     - 443 mV
     - -1.96 dB
   * - ss_hot
     - 0.345 V
     - 2.85 mA
     - 120 mV
     - -2.05 dB
   * - ff_hot_low
     - 0.348 V
     - 3.07 mA
     - 217 mV
     - -2.06 dB
   * - ff_cold
     - 0.445 V
     - 3.39 mA
     - 431 mV
     - -1.65 dB

The bias and DAC leaf benches were not run again after the redesign. The DAC reference diode is
now sixteen units, which halves the unit current, and the dac bench reads it monotonic in each of
10 mismatch samples at tt (CI run).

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
