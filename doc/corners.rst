Corners, crossings and mismatch
===============================

The sign-off corners are tt, ss_cold (ss, 1.08 V, -40 C, wcs passives) and ff_hot (ff, 1.32 V,
85 C, bcs passives). signoff/crossings.toml adds the crossings that the ranges allow: ss_hot
(ss, 1.08 V, 85 C, bcs), where gain is lowest of all, ff_hot_low (ff, 1.08 V, 85 C, bcs),
where it is lowest on fast MOS, and ff_cold (ff, 1.32 V, -40 C, wcs). Its rows hold at all six,
except gain, which the mixer's own rows hold at the three sign-off corners. Like the mixer's
configuration, it simulates the drawn cells from their extracted layout, because their
schematics carry no estimated wire loads.

The figures below come from the CI run of commit e093da2 on a clean clone on 25 December 2026,
with every leaf extracted: the two-tone bench of signoff/mixer.toml at tt, ss_cold and ff_hot,
its headroom bench at ss_cold, and signoff/crossings.toml for the crossings' two-tone runs and
for every other column at the rest. The troughs come from ``make dynamic`` on the same tree.
Every transient starts from the settled state of the AC-coupled gates. The sections "Before and
after the saturated bias", "Mismatch" and "Code sweep at the extreme corners" keep the runs they
name, made with the four core cells extracted and the rest from the schematic.

Whole mixer and headroom
------------------------

The saturation margins are the least Vds - Vdsat over 10 ns with the LO running and RF at rest,
for every Gm device and for each quad switch while it carries more than half of its pair's
current, given as Gm devices / switches. The troughs are the same figures under the -20 dBm
two-tone and under a -10 dBm tone; they are printed, not judged, and ``make dynamic`` runs them
at ss_cold and ff_hot_low, where this note and the pending list read them. Gain and IIP3 are at the part's
code (code 1). Main current, bleed and switch pair are per side at rest: the bleed is the sum of
one side's bleed devices, and a switch pair joins one Gm drain to one IF node.

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain
     - IIP3
     - Saturation, LO running
     - Main devices at rest
     - -20 dBm trough
     - -10 dBm trough
     - Main current
     - Bleed
     - Switch pair
     - Commutation
     - Peak terminal
* - tt
     - 5.74 dB
     - +3.16 dBm
     - +192.6 / +189.1 mV
     - +108.1 mV
     - not run
     - not run
     - 1.02 mA
     - 3.38 mA
     - 0.182 mA
     - 2.7 %
     - 1.20 V
   * - ss_cold
     - 6.48 dB
     - +2.40 dBm
     - +163.0 / +90.5 mV
     - +90.1 mV
     - +29.4 / -38.3 mV
     - -31.9 / -113.8 mV
     - 1.82 mA
     - 1.40 mA
     - 0.214 mA
     - 2.7 %
     - 1.20 V
   * - ff_hot
     - 4.63 dB
     - +3.19 dBm
     - +125.0 / +317.1 mV
     - +109.6 mV
     - not run
     - not run
     - 2.24 mA
     - 1.96 mA
     - 0.147 mA
     - 3.6 %
     - 1.32 V
   * - ss_hot
     - 3.43 dB
     - +3.71 dBm
     - +93.6 / +184.2 mV
     - +35.8 mV
     - not run
     - not run
     - 1.88 mA
     - 1.46 mA
     - 0.215 mA
     - 4.1 %
     - 1.13 V
   * - ff_hot_low
     - 4.07 dB
     - +3.24 dBm
     - +121.6 / +130.6 mV
     - +60.6 mV
     - +5.2 / +38.5 mV
     - -49.4 / -18.5 mV
     - 2.06 mA
     - 1.68 mA
     - 0.195 mA
     - 4.5 %
     - 1.08 V
   * - ff_cold
     - 7.66 dB
     - +1.79 dBm
     - +247.0 / +196.2 mV
     - +192.9 mV
     - not run
     - not run
     - 2.23 mA
     - 1.99 mA
     - 0.129 mA
     - 2.7 %
     - 1.32 V

The commutation window is the share of the LO period in which both switches of a pair carry
more than 10 % of its current, aimed at 15 % at most. The peak terminal voltage is the largest
Vgs, Vgd or Vgb of any lv MOS over a two-tone transient, against 1.65 V (SG13G2 Process
Specification, section 2, Process Control Parameters). The -10 dBm trough is listed as
``dynamic`` in the pending list. Gain at code 8 reads 3.51 dB at ss_hot, 4.16 dB at ff_hot_low
and 7.74 dB at ff_cold.

The bleed takes more of the main current at the fast corners, because its master follows the
supply through its mirror chain (design failure "Bleed master follows the supply through its
mirror chain"), so the switch pairs carry 0.13 mA at ff_cold against 0.215 mA at ss_cold.

Before and after the saturated bias
-----------------------------------

The bias fix of design review L1 moved the figures below. "Before" is the design of the previous
CI run: its two-tone bench at code 1 (``signoff sim signoff/mixer.toml twotone --at code=1`` on
that commit, 25 December 2026) for gain, IIP3 and power, and its CI run for the rest. "After" is
this CI run.

.. list-table::
   :header-rows: 1

   * - Figure
     - Before
     - After
   * - Gain at tt, code 1
     - 5.85 dB
     - 5.75 dB
   * - Gain at ss_cold, code 1
     - 6.45 dB
     - 6.48 dB
   * - IIP3 at tt, code 1
     - +3.45 dBm
     - +3.32 dBm
   * - IIP3 at ss_cold, code 1 (row iip3_trim)
     - +1.86 dBm
     - +2.44 dBm
   * - Power at tt, code 1
     - 11.62 mW
     - 11.64 mW
   * - P1dB at ss_cold
     - -8.19 dBm
     - -7.81 dBm
   * - Gain at ss_hot, code 1 (row gain_crossing_trimmed)
     - 3.66 dB
     - 3.45 dB
   * - LO at the quad gates, ss_hot and ss_cold
     - 0.345 and 0.398 V
     - 0.337 and 0.365 V
   * - Main current at rest over the six conditions
     - 1.83 to 2.21 mA
     - 1.82 to 2.24 mA
   * - Least saturation margin, LO running, every condition
     - +64.5 mV (ss_hot)
     - +83.8 mV (ss_cold)
   * - Least bias source margin, every condition
     - -143.7 mV (XMN3, ss_hot)
     - +21.7 mV (XMP3, ss_cold)

The LO tail now carries 2.41 to 3.16 mA where it carried 2.17 to 3.32 mA, and the swing at the
quad gates follows its smaller spread. The main current is set by the same replica as before, so
main_current in the pending list does not narrow. Gain at ss_hot fell by 0.2 dB. The
saturated bleed takes more of the main current there (1.46 mA a side against about 1.23 mA), so
each switch pair carries less, which is the likely cause; no run separated it from the rest of
the fix.

Leaf benches
------------

The follower bench carries the mixer's rest current of 0.37 mA per side with 0.2 V peak per side
at the load. Bias saturation is the least Vds - Vdsat at rest over the current sources,
mirrors and tails of mixer_bias, mixer_lo_buffer, mixer_if_buffer and the DAC units that the
bias bench finds in the netlist, 173 fingers now that every leaf is extracted, with the device
that sets it.

.. list-table::
   :header-rows: 1

   * - Corner
     - LO at the quad gates
     - LO buffer current
     - Follower sink margin
     - Follower gain
     - Bias saturation
     - Bleed master
     - LO tail
   * - tt
     - 0.383 V
     - 3.08 mA
     - 278 mV
     - -1.80 dB
     - +111.0 mV (LO tail)
     - 140 uA
     - 2.81 mA
   * - ss_cold
     - 0.360 V
     - 2.69 mA
     - 118 mV
     - -1.71 dB
     - +21.5 mV (XMP3)
     - 117 uA
     - 2.41 mA
   * - ff_hot
     - 0.397 V
     - 3.41 mA
     - 442 mV
     - -1.89 dB
     - +106.2 mV (LO tail)
     - 160 uA
     - 3.12 mA
   * - ss_hot
     - 0.333 V
     - 2.83 mA
     - 120 mV
     - -1.98 dB
     - +38.2 mV (LO tail)
     - 122 uA
     - 2.54 mA
   * - ff_hot_low
     - 0.342 V
     - 3.06 mA
     - 217 mV
     - -1.99 dB
     - +62.6 mV (LO tail)
     - 140 uA
     - 2.89 mA
   * - ff_cold
     - 0.431 V
     - 3.35 mA
     - 430 mV
     - -1.59 dB
     - +199.1 mV (LO tail)
     - 163 uA
     - 3.16 mA

The bias and DAC leaf decks have no row and are not part of the CI run. The dac bench, run
through a command, reads the DAC monotonic in each of 10 mismatch samples at tt (CI run).

Mismatch
--------

The project row dac_monotonic_mismatch holds the DAC monotonic, with mixer_bias, over 10
fixed-seed samples at tt, and reads 1 in every sample.
iip3_trim_mismatch runs the trim procedure on 4 samples, and on a sample the trim bench runs
only the procedure and the held code. ``make iip2-mismatch`` runs the iip2 bench on the same
10 fixed-seed samples at tt: the two-tone IIP2 of the extracted core and the model's IIP2 of the
same sample, with the quad's own term (note "Error and noise model"). The bench now runs at the
part's code. The run below was made at code 8 on the saturated-switch design before the bias
fix, on 25 December 2026, and took about 30 minutes on two cores, beside other runs; it was not
repeated. In the CI run of commit 72c8d7c (core extracted) the 4 samples of iip2_model_error
read errors of 0.62 to 7.08 dB at the part's code, and in that of commit e093da2 (every leaf
extracted) 6.08 to 11.71 dB, the model reading under the transistors (53.3 to 58.6 dBm on
transistors, 44.6 to 59.3 dBm from the model).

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
