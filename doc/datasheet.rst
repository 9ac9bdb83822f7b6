Datasheet
=========

The ossicle mixer is a double-balanced Gilbert downconversion mixer for a 2.4 GHz receiver,
built as a hard macro on IHP SG13G2 with sg13_lv MOS, rppd resistors and MIM capacitors. Its RF
transconductor places a main pseudo-differential pair in strong inversion beside an auxiliary
pair biased near threshold, whose gm3 terms have opposite signs. A 4-bit current DAC sets the
auxiliary bias, and the code is trimmed once per part at the tester (1.2 V, 27 C) and held.
A CML LO buffer drives the switching quad through coupling capacitors, rppd loads set the IF
gain, and source followers drive the next stage. A PMOS bleed carries three quarters of the
main current past the quad and the load, so that the load drops only about 0.2 V and every
device of the stack, the conducting switch included, stays saturated with the LO running at
1.08 V and -40 C. The switches then act as cascodes for the transconductor. The followers sit
in isolated p-wells with their bulk on their source.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - VDD, VSS
     - supply
     - 1.08 to 1.32 V
   * - RF_P, RF_N
     - input
     - RF, 100 ohm across the pins, AC-coupled to the transconductor gates
   * - LO_P, LO_N
     - input
     - LO, AC-coupled inside the macro
   * - IF_P, IF_N
     - output
     - IF from source followers, each for 1 kohm to a common node and 0.5 pF, the common node
       drawing no DC current from the pins (an AC-coupled next stage, or a virtual ground at the
       pins' own DC level)
   * - IREF
     - input
     - 50 uA into the pin, flat over temperature
   * - TRIM0 to TRIM3
     - input
     - static trim code, TRIM3 the MSB; code 0 turns the auxiliary pair off

Operating range and test conditions
-----------------------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - Supply
     - 1.08 to 1.32 V
   * - Temperature
     - -40 to 85 C
   * - RF
     - 2.50 GHz; two tones at 2.50 and 2.55 GHz, -20 dBm available each, from 50 ohm per side
   * - LO
     - 2.25 GHz trapezoid with 40 ps edges, 0.6 V peak-to-peak EMF per side from 50 ohm
   * - IF
     - 250 MHz, into 1 kohm per side to a common node and 0.5 pF per side. The common node has
       no DC path, so the load draws no DC current from the IF pins.
   * - Corners
     - tt (1.2 V, 27 C); ss_cold (ss, 1.08 V, -40 C, wcs passives); ff_hot (ff, 1.32 V, 85 C, bcs passives)
   * - Crossings
     - ss_hot (ss, 1.08 V, 85 C, bcs); ff_hot_low (ff, 1.08 V, 85 C, bcs); ff_cold (ff, 1.32 V, -40 C, wcs)

Gain is the 250 MHz phasor of IF_P - IF_N at the load over the 2.50 GHz phasor of RF_P - RF_N
at the pins. IIP3 takes the worse of the IM3 products at 200 and 350 MHz. The trim procedure
measures IM3 power at codes 4, 8 and 12 at the tester condition and returns the vertex of the
quadratic, clamped to codes 1 to 15.

Macro
-----

The mixer is delivered as one hard macro, 158.6 um by 314.3 um (0.0498 mm2), with a LEF abstract
of CLASS BLOCK that ``make`` writes into build/lef/mixer.lef from the layout. VDD and VSS are
TopMetal2 trunks up both sides, VSS inside VDD, each a pin at its top end. The chip's router
sees every other shape as obstruction.

.. list-table::
   :header-rows: 1

   * - Pin
     - Edge
     - Metal
   * - RF_P, RF_N
     - bottom, x = -10.5 and +10.5 um from the axis
     - TopMetal1
   * - TRIM0 to TRIM3
     - bottom, x = 19.8 to 29.4 um
     - Metal3
   * - IREF
     - left
     - Metal2
   * - LO_P, LO_N
     - left and right, at the same height
     - TopMetal1
   * - IF_P, IF_N
     - top, x = -20.2 and +20.2 um
     - Metal5
   * - VDD, VSS
     - top ends of the trunks on both sides
     - TopMetal2

The LO pins sit on opposite edges so that the two LO routes inside the macro are mirror images;
the chip's LO pair is split to reach them. signoff/mixer_macro.toml signs off the macro as one
flattened cell (DRC, LVS against spice/mixer.spice, the LEF check) and simulates the extracted
macro at the part's code:

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain (at least 3 dB)
     - IIP3
     - LO at the quad gates
   * - tt
     - 5.71 dB
     - +3.16 dBm
     - 0.373 V
   * - ss_cold
     - 6.45 dB
     - +2.41 dBm
     - 0.348 V
   * - ff_hot
     - 4.60 dB
     - +3.20 dBm
     - 0.386 V

From the macro bench in the CI run of commit e093da2, with the same two tones, LO and IF load
as the mixer's rows.

Figures
-------

Every figure below comes from the CI run of a clean clone of commit e093da2 (``.ci/run``, which
runs ``signoff run`` on each configuration in signoff/) on 25 December 2026, except where the run
is named. Every bench runs the part at its trim code, code 1, unless the row names another. The
source says what was simulated. "Extracted" means all eight leaves from Magic's capacitance
extraction of their layout, inside the hand-written top level spice/mixer.spice, and "extracted
macro" the flattened macro extracted as one cell. "Model" means the error and noise model (note
"Error and noise model"), whose parameters come from simulations of the extracted mixer made in
the same run. signoff/crossings.toml simulates the same extracted leaves. Every transient starts
from the settled state of the AC-coupled gates with the LO running. Rows judged at every corner
give the worst of tt, ss_cold and ff_hot, and the crossing rows the worst of all six.

.. list-table::
   :header-rows: 1
   :widths: 30 12 12 12 14 20

   * - Figure
     - Limit
     - Worst
     - Where
     - Source
     - Run
   * - Conversion gain at tt
     - at least 3 dB
     - 5.74 dB
     - tt
     - extracted
     - twotone, rows function_tt and gain_layout
   * - Conversion gain, every corner
     - at least 3 dB
     - 4.63 dB
     - ff_hot
     - extracted
     - twotone, rows function and gain_layout
   * - Conversion gain where the ranges cross, code 8
     - at least 3 dB
     - 3.51 dB
     - ss_hot
     - extracted
     - signoff/crossings.toml, twotone, row gain_crossing
   * - The same at the part's code
     - at least 3 dB
     - 3.43 dB
     - ss_hot
     - extracted
     - signoff/crossings.toml, twotone, row gain_crossing_trimmed
   * - IIP3 at the procedure's code, worst of tt, ss_cold and ff_hot. Fast MOS at -40 C reads
       lower, +1.79 dBm at ff_cold (signoff/crossings.toml, twotone, same run and code), and
       fast MOS at 1.08 V and -40 C is not among the project's runs
     - at least 0 dBm
     - +2.40 dBm
     - ss_cold
     - extracted
     - trim, row iip3_trim
   * - IIP3 at the procedure's code, 4 mismatch samples
     - at least 0 dBm
     - +2.55 dBm
     - tt sample 4
     - extracted
     - trim, row iip3_trim_mismatch
   * - IIP3 after trim, extracted core
     - at least -1 dBm
     - +3.16 dBm
     - tt
     - extracted
     - trim, row iip3_trim_layout
   * - IIP3 gain of the procedure's code over code 0 (cancellation)
     - at least 3 dB
     - +0.25 dB, out of reach
     - tt
     - extracted
     - codesweep, row cancellation
   * - The same for the transconductor alone, beside it
     - none
     - +7.07 dB (model), +7.51 dB (transistors)
     - tt
     - model and extracted mixer_gm
     - gm_alone
   * - Input 1 dB compression, worst of tt, ss_cold and ff_hot, the only corners where it is
       run. Fast MOS at -40 C, where IIP3 reads lower, is not among its runs, at 1.32 V
       (ff_cold) or at 1.08 V
     - at least -10 dBm
     - -7.44 dBm
     - ss_cold
     - extracted
     - trim, row p1db
   * - Code loss, every corner
     - at most 1 dB
     - 0.019 dB
     - ss_cold
     - model
     - model, row code_loss
   * - Code loss, 10 mismatch samples
     - at most 1 dB
     - 0.016 dB
     - tt sample 10
     - model
     - model, row code_loss_mismatch
   * - Model's loss at the code that the procedure returns on transistors
     - at most 1 dB
     - 0.028 dB
     - ss_cold
     - model
     - trim, project row code_loss_part
   * - Code loss on transistors
     - at most 1 dB
     - 0.022 dB
     - tt
     - extracted
     - codesweep, row code_loss_tt
   * - Model against transistors at the procedure's code
     - at most 2 dB
     - 0.132 dB
     - ff_hot
     - model and extracted
     - trim, row model_error
   * - The transistors' code-0 IIP3 as a predictor of the same, beside it
     - none
     - 0.248 dB
     - tt
     - extracted
     - trim, code0_error_db
   * - Model's transconductor, best code over code 0
     - at least 6 dB
     - 7.07 dB
     - tt
     - model
     - gm_alone, project row gm_cancellation
   * - Model's transconductor against mixer_gm, drains held
     - at most 1 dB
     - 0.37 dB
     - tt
     - model and extracted mixer_gm
     - gm_alone, project row gm_model_error
   * - Supply power, LO running, with an IF load that draws no DC current from the IF pins
     - at most 12 mW
     - 11.63 mW
     - tt
     - extracted
     - twotone, row power
   * - Least Vds - Vdsat, LO running, RF at rest
     - at least 0 mV
     - +90.5 mV
     - ss_cold
     - extracted
     - headroom, row saturation
   * - The same, every corner and crossing
     - at least 0 mV
     - +93.6 mV
     - ss_hot
     - extracted
     - signoff/crossings.toml, headroom, row saturation_running (ss_cold in the row above)
   * - Main devices at rest, LO at its mean, every corner and crossing
     - at least 0 mV
     - +35.8 mV
     - ss_hot
     - extracted
     - headroom, rows rest_margin_main (crossings.toml, and mixer.toml at ss_cold)
   * - Quad switches at rest, LO at its crossing, every corner and crossing
     - at least 0 mV
     - +468.2 mV
     - ff_hot_low
     - extracted
     - headroom, rows rest_margin_quad (crossings.toml, and mixer.toml at ss_cold)
   * - Every current source, mirror and tail of the bias, LO buffer, IF buffer and DAC at rest, every corner and crossing
     - at least 0 mV, aim 30 mV
     - +21.5 mV
     - ss_cold
     - extracted
     - signoff/crossings.toml, bias, project row bias_saturation
   * - LO at the quad gates, peak per side
     - at least 0.3 V
     - 0.333 V
     - ss_hot
     - extracted
     - signoff/crossings.toml, lo_swing, row lo_at_quad
   * - Follower sink margin at 0.2 V peak per side
     - at least 0 mV
     - +117.6 mV
     - ss_cold
     - extracted
     - signoff/crossings.toml, if_buffer, row follower_sink
   * - Peak Vgs, Vgd and Vgb of every lv MOS
     - at most 1.65 V
     - 1.32 V
     - ff_hot
     - extracted
     - signoff/crossings.toml, stress, row terminal_voltage
   * - IIP2 of the extracted core, no mismatch
     - at least 45 dBm
     - +68.8 dBm
     - tt
     - extracted
     - twotone, row layout_iip2
   * - IIP2 under mismatch, 10 samples (stretch)
     - at least 35 dBm
     - +42.3 dBm
     - tt sample 6
     - model
     - model, row iip2_model
   * - Model's IIP2 against the transistors, 4 samples
     - at most 6 dB
     - 11.71 dB, missed
     - tt sample 2
     - model and extracted
     - iip2, project row iip2_model_error
   * - IIP2 under mismatch on transistors, 10 samples, beside it
     - none
     - +47.5 dBm
     - tt sample 7
     - extracted core
     - ``make iip2-mismatch`` at code 8, before the bias fix, 25 December 2026
   * - DSB noise figure, estimate (stretch)
     - at most 12 dB
     - 14.12 dB
     - ff_hot
     - model on the extracted's .noise and conversion gain
     - noise, row nf_dsb
   * - Trim DAC monotonic, 10 mismatch samples
     - monotonic
     - every sample
     - tt
     - extracted
     - dac, row dac_monotonic_mismatch
   * - mixer_gm transconductance at 2.5 GHz, drains held
     - at least 10.4 mS
     - 11.72 mS
     - ff_hot
     - extracted mixer_gm
     - signoff/mixer_gm.toml
   * - mixer_quad current gain at 0.37 mA per side
     - at least 0.56
     - 0.606
     - ff_hot
     - extracted mixer_quad
     - signoff/mixer_quad.toml
   * - mixer_load IF pole
     - at least 0.6 GHz
     - 0.780 GHz
     - ss_cold
     - extracted mixer_load
     - signoff/mixer_load.toml
   * - mixer_trim_dac monotonic
     - monotonic
     - monotonic
     - every corner
     - extracted mixer_trim_dac
     - signoff/mixer_trim_dac.toml
   * - mixer_rf_term return loss at 2.5 GHz against 100 ohm
     - at least 15 dB
     - 21.9 dB
     - ss_cold
     - extracted mixer_rf_term
     - signoff/mixer_rf_term.toml
   * - mixer_lo_buffer LO at its outputs on 120 fF per side
     - at least 0.35 V
     - 0.378 V
     - ss_cold
     - extracted mixer_lo_buffer
     - signoff/mixer_lo_buffer.toml
   * - mixer_if_buffer follower gain at 250 MHz
     - at least -2.2 dB
     - -1.97 dB
     - ff_hot
     - extracted mixer_if_buffer
     - signoff/mixer_if_buffer.toml
   * - mixer_bias mirrors at rest, least Vds - Vdsat
     - at least 0 mV
     - +21.5 mV
     - ss_cold
     - extracted mixer_bias
     - signoff/mixer_bias.toml
   * - Conversion gain of the extracted macro, every corner
     - at least 3 dB
     - 4.60 dB
     - ff_hot
     - extracted macro
     - signoff/mixer_macro.toml, macro, row gain_macro

Areas of the leaves: mixer_gm 9,300 um², mixer_quad 6,731 um², mixer_lo_buffer 5,346 um²,
mixer_if_buffer 4,535 um², mixer_bias 3,234 um², mixer_load 1,281 um², mixer_trim_dac 690 um²
and mixer_rf_term 216 um², each DRC-clean and LVS-matched in its own configuration. The macro
is 49,848 um², DRC-clean and LVS-matched as one flattened cell.

Cancellation is out of reach in this topology. The back end (quad, load and the nodes between
them) sets IIP3 about 10 dB below the transconductor's uncancelled IIP3, so removing the
transconductor's IM3 cannot move the mixer by 3 dB, and the row carries three recorded attempts
(note "Cancellation and the back end's IM3").

model_error compares the model with the transistors at the procedure's code, but the model
calibrates its back end from a code-0 run at the same corner, and the code moves IIP3 by only
about 0.25 dB. The transistors' own code-0 IIP3, taken as a prediction of the IIP3 at code 1,
misses by 0.248, 0.219 and 0.250 dB at tt, ss_cold and ff_hot, against model_error of 0.038,
0.081 and 0.132 dB. The row therefore shows that the model places the small step from code 0
correctly, not that it predicts the back end.

The model's IIP2 takes in the quad's own IM2 from each switch pair's DC curvature. With the
switches saturated that curvature overstates the quad's IM2. With every leaf extracted the
model reads 6.1 to 11.7 dB under the transistors on the 4 samples of iip2_model_error at the
part's code (7.08 dB at most with the core alone extracted), which stands in the pending list
after three recorded attempts. On transistors the least of 10 samples reads +47.5 dBm
(``make iip2-mismatch``, note "Corners, crossings and mismatch"), so the stretch row iip2_model
is shown with the transistors' figure beside it.

At rest each switch pair carries 0.13 to 0.215 mA over the corners and crossings (0.18 mA at
tt), the main current less the bleed, so at -20 dBm per tone the pairs' current nears zero at
the peaks of the two-tone envelope. The IM3 that this makes is part of the measured IIP3, and
compression is judged by p1db. The pin sweep below shows where it begins.

The noise figure is an estimate, because ngspice has no periodic noise analysis. The IF noise
is taken from .noise on the extracted mixer with the switches held each way, and it is referred
to the source with the conversion gain of a one-tone run at the same corner, counting the
source noise in both sidebands (note "Error and noise model"). It reads 12.75 dB at tt,
11.34 dB at ss_cold and 14.12 dB at ff_hot with every leaf extracted (12.70, 11.30 and 14.05 dB
with the core alone). The design before the bias fix reads 12.24 dB at tt
and 13.48 dB at ff_hot at the same code (``signoff sim`` of its noise bench, 25 December 2026),
so the fix costs about 0.5 dB, most of it in IF noise (7.55 against 7.22 nV/√Hz at tt). The
0.25 um bleed devices, which have more transconductance and drain noise at the same current,
are the likely cause, but no run separated them from the rest of the fix.
Holding the switches leaves out three terms:

- the switches' own noise while both switches of a pair conduct around each LO crossing,
- the LO buffer's noise, because the quad gates are held by ideal sources,
- noise folded to the IF from the sidebands of the LO harmonics.

The first two can only raise the figure, so the mixer's DSB noise figure is expected above
the estimate.

Plots
-----

``make plots`` draws the first three plots with doc/plots.py from the logs of a run in build/,
and each plot names its run in its caption. The ones here come from the CI run of the table
above and from ``make pinsweep`` on the same design, both of 25 December 2026.

.. image:: iip3_code.png

IIP3 against trim code at tt: the whole mixer on transistors (codesweep) and from the model,
and the transconductor alone from the model and on transistors with its drains held
(gm_alone). The model follows the mixer within 0.11 dB at every code, including the step from
code 0.

.. image:: corners.png

Conversion gain and IIP3 at the part's code over the sign-off corners and the crossings, both
with every leaf extracted.

.. image:: pin_sweep.png

Left, the fundamental and the worse IM3 at the IF against input power per tone at tt, with the
slope-1 and slope-3 lines fitted from -30 to -20 dBm. Right, the IIP3 that each level gives, at
tt and at ss_cold, from ``make pinsweep`` (``signoff sim signoff/mixer.toml pinsweep --corner
tt,ss_cold``) with every leaf extracted, at the part's code.

At tt the IM3 rises by 3.14, 3.06 and 3.09 dB per dB over the three 5 dB steps from -35 to
-20 dBm per tone, and the IIP3 read from a level falls from +3.80 dBm at -35 dBm to +3.16 dBm at
-20 dBm. At ss_cold the slope reaches 3.18 between -25 and -20 dBm, so the 3:1 region ends near
-25 dBm, and the IIP3 falls from +3.41 dBm to +2.40 dBm at -20 dBm. The IIP3 rows are read at
-20 dBm, so at ss_cold they stand about 1.0 dB under the small-signal intercept, against 0.64 dB
at tt. Above -15 dBm both corners compress. The sweep is ``make pinsweep`` on the tree of commit
2b900a3 with every leaf extracted (2,267 s of CPU for both corners).

.. image:: macro_layout.png
   :width: 40%

The drawn macro, 158.6 um by 314.3 um, RF at the bottom and IF at the top (note "Layout").
