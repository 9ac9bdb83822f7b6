# ossicle mixer

A trimmable double-balanced Gilbert downconversion mixer, built as a hard macro for a 2.4 GHz
low-power receiver on IHP SG13G2. RF is 2.50 GHz, LO 2.25 GHz and IF 250 MHz, from 1.08 to
1.32 V over -40 to 85 C. The RF transconductor cancels its own third-order term: a main
pseudo-differential pair in strong inversion sits in parallel with an auxiliary pair in weak
inversion, whose current a 4-bit DAC sets. The trim code is chosen once per part at the tester
and held. The macro is drawn whole, 158.6 um by 314.3 um, with its pins on the edges and a LEF
abstract. A PMOS bleed carries three quarters of the main current past the quad and the load, so
that every device of the stack stays saturated with the LO running, down to 1.08 V and -40 C,
and the IF followers sit in isolated p-wells.

```
                   VDD ────────────┬──────────────────────────┐
                            mixer_load (rppd, IF pole)        │
 LO_P/N ─► mixer_lo_buffer ═╗      │ IFL_P/N                  │
          (CML, AC-coupled) ╚═► mixer_quad ─────► mixer_if_buffer ─► IF_P/N ─► 1 k / 0.5 pF
                                   ▲ GM_P/N       (AC-coupled followers)
 RF_P/N ─► mixer_rf_term ─► mixer_gm (main pair + aux pair, PMOS bleed, AC-coupled gates)
            (100 ohm)   ▲ VB_MAIN  ▲ IAUX
 IREF ─► mixer_bias ───────────► mixer_trim_dac ◄─ TRIM[3:0]
            └─ VB_QUAD, VB_BLEED, VB_N, VB_DAC, VB_T, IB_LO
```

## Results

Rows of `signoff/mixer.toml` and `signoff/crossings.toml` are measured with all eight leaves
from their drawn layout (capacitance extraction) inside the hand-written top level, and the row
of `signoff/mixer_macro.toml` on the flattened, extracted macro. Every transient starts from
the settled state of the AC-coupled gates with the LO running. Every figure below comes from the
CI run of a clean clone of commit e093da2 (`.ci/run`, empty HOME) on 25 December 2026. Rows
judged at every corner
give the worst of tt, ss_cold (ss, 1.08 V, -40 C, wcs passives) and ff_hot (ff, 1.32 V, 85 C,
bcs passives). The crossings add ss_hot (ss, 1.08 V, 85 C, bcs), ff_hot_low (ff, 1.08 V,
85 C, bcs) and ff_cold (ff, 1.32 V, -40 C, wcs).

| Row | Limit | Figure | Where | Source | Status |
|---|---|---|---|---|---|
| Conversion gain at tt | at least 3 dB | 5.74 dB | tt | extracted | met |
| Conversion gain, every corner (also the extracted-core row) | at least 3 dB | 4.63 dB | ff_hot | extracted | met |
| Conversion gain of the extracted macro, every corner | at least 3 dB | 4.60 dB | ff_hot | extracted macro | met |
| Conversion gain where the ranges cross, code 8 | at least 3 dB | 3.51 dB | ss_hot | extracted | met |
| The same at the part's code | at least 3 dB | 3.43 dB | ss_hot | extracted | met |
| IIP3 at the procedure's code, worst of tt, ss_cold and ff_hot. Fast MOS at -40 C reads lower, +1.79 dBm at ff_cold in the crossings' two-tone run at the same code, and fast MOS at 1.08 V and -40 C is not among the project's runs | at least 0 dBm | +2.40 dBm | ss_cold | extracted | met |
| IIP3 at the procedure's code, 4 mismatch samples | at least 0 dBm | +2.55 dBm | tt | extracted | met |
| IIP3 after trim, extracted core | at least -1 dBm | +3.16 dBm | tt | extracted | met |
| IIP3 gain over the auxiliary pair disabled | at least 3 dB | +0.25 dB | tt | extracted | missed, out of reach |
| The same, transconductor alone | none | +7.07 dB (model), +7.51 dB (transistors) | tt | model, extracted mixer_gm | printed |
| Input 1 dB compression, worst of tt, ss_cold and ff_hot, the only corners where it is run. Fast MOS at -40 C, where IIP3 reads lower, is not among its runs, at 1.32 V (ff_cold) or at 1.08 V | at least -10 dBm | -7.44 dBm | ss_cold | extracted | met |
| Code loss, every corner | at most 1 dB | 0.019 dB | ss_cold | model | met |
| Code loss, 10 mismatch samples | at most 1 dB | 0.016 dB | tt sample 10 | model | met |
| Model's loss at the code found on transistors | at most 1 dB | 0.028 dB | ss_cold | model | met |
| Code loss on transistors | at most 1 dB | 0.022 dB | tt | extracted | met |
| Model against transistors at the procedure's code | at most 2 dB | 0.132 dB | ff_hot | model, extracted | met |
| The transistors' code-0 IIP3 as the same prediction | none | 0.248 dB | tt | extracted | printed |
| Model's transconductor, best code over code 0 | at least 6 dB | 7.07 dB | tt | model | met |
| Model's transconductor against mixer_gm, drains held | at most 1 dB | 0.37 dB | tt | model, extracted mixer_gm | met |
| Supply power, LO running, with an IF load that draws no DC current from the IF pins | at most 12 mW | 11.63 mW | tt | extracted | met |
| Least Vds - Vdsat, LO running, RF at rest (every Gm device, each switch while it carries more than half its pair's current) | at least 0 mV | +90.5 mV | ss_cold | extracted | met |
| The same, every corner and crossing | at least 0 mV | +90.5 mV | ss_cold | extracted | met |
| Main devices at rest, LO at its mean, every corner and crossing | at least 0 mV | +35.8 mV | ss_hot | extracted | met |
| Quad switches at rest, LO at its crossing, every corner and crossing | at least 0 mV | +468.2 mV | ff_hot_low | extracted | met |
| Every bias source, mirror and tail at rest, every corner and crossing (aim 30 mV) | at least 0 mV | +21.5 mV | ss_cold | extracted | met |
| LO at the quad gates | at least 0.3 V | 0.333 V | ss_hot | extracted | met |
| Follower sink margin | at least 0 mV | +117.6 mV | ss_cold | extracted | met |
| Peak Vgs, Vgd, Vgb of every lv MOS | at most 1.65 V | 1.32 V | ff_hot | extracted | met |
| IIP2 of the extracted core, no mismatch | at least 45 dBm | +68.8 dBm | tt | extracted | met |
| IIP2 under mismatch, 10 samples (stretch) | at least 35 dBm | +42.3 dBm | tt | model | met |
| Model's IIP2 against the transistors, 4 samples | at most 6 dB | 11.71 dB | tt | model, extracted | missed after three attempts |
| DSB noise figure, estimate (stretch) | at most 12 dB | 14.12 dB | ff_hot | model on the extracted mixer's .noise and conversion gain | missed |
| Trim DAC monotonic, 10 mismatch samples | monotonic | every sample | tt | extracted | met |
| mixer_rf_term return loss at 2.5 GHz | at least 15 dB | 21.9 dB | ss_cold | extracted mixer_rf_term | met |
| mixer_gm transconductance, drains held | at least 10.4 mS | 11.72 mS | ff_hot | extracted mixer_gm | met |
| mixer_quad current gain at 0.37 mA per side | at least 0.56 | 0.606 | ff_hot | extracted mixer_quad | met |
| mixer_lo_buffer LO at its outputs on 120 fF per side | at least 0.35 V | 0.378 V | ss_cold | extracted mixer_lo_buffer | met |
| mixer_load IF pole | at least 0.6 GHz | 0.780 GHz | ss_cold | extracted mixer_load | met |
| mixer_if_buffer follower gain | at least -2.2 dB | -1.97 dB | ff_hot | extracted mixer_if_buffer | met |
| mixer_bias mirrors at rest | at least 0 mV | +21.5 mV | ss_cold | extracted mixer_bias | met |
| mixer_trim_dac monotonic | monotonic | every corner | every corner | extracted mixer_trim_dac | met |

The noise figure is an estimate from `.noise` with the switches held in each state, because
ngspice has no periodic noise analysis. The cancellation row is out of reach in this
topology: the back end's IM3 at the switches' common source sets IIP3, and three recorded
attempts are in doc/cancellation/. The model's IIP2 misses the transistors by up to 11.71 dB
with every leaf extracted (7.08 dB with the core alone), reading under them, and that row
stands after three recorded attempts in doc/iip2_model_error/; on transistors the least of 10 mismatch samples read +47.5 dBm in a run
at code 8 before the bias fix. Each switch pair carries only 0.13 to 0.215 mA at rest, so at
-20 dBm per tone its current nears zero at the two-tone envelope's peaks, and that IM3 is in the
measured IIP3. CI took 4,859 s with every leaf extracted (clean clone of commit 780c313, the same figures), over
its 45-minute aim (note "Simulation time"). Every open item stands in `signoff/pending` with its figure and reason.

The datasheet in doc/ ("Datasheet") holds the same figures with the run behind each, and its
plots. The design notes give the error and noise model ("Error and noise model"), the design
review table ("Design review"), the corner and crossing figures with mismatch ("Corners,
crossings and mismatch"), the layout of the leaves and the macro ("Layout", with the picture
macro_layout.png),
the back end's IM3 ("Cancellation and the back end's IM3"), the causes and fixes of design
failures ("Design failures") and the CPU time of each bench ("Simulation time").

## Ports

| Pin | Direction | Meaning |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| RF_P, RF_N | input | RF, 100 ohm across the pins, AC-coupled to the gates |
| LO_P, LO_N | input | LO, AC-coupled inside the macro |
| IF_P, IF_N | output | IF, source-follower outputs for 1 kohm and 0.5 pF per side, the load's common node drawing no DC current from the pins (an AC-coupled next stage, or a virtual ground at the pins' own DC level) |
| IREF | input | 50 uA into the pin, flat over temperature |
| TRIM0 to TRIM3 | input | static CMOS trim code, TRIM3 is the MSB, code 0 turns the auxiliary pair off |

## Use

The project needs `signoff`, the sign-off command installed on this machine, together with
ngspice, xschem, Magic, the klayout Python module and the IHP SG13G2 PDK under `$PDK_ROOT`.
Only a last line of `SIGNOFF PASS` from `signoff run` means signed off. `SIGNOFF OPEN` means
that everything that failed is on the pending list.

Simulate the mixer at the typical corner and print its figures:

    make sim

Run the whole check (unit tests, the own layout rule check on every leaf and the macro, the
macro's wiring budgets, then `signoff run` on every configuration in `signoff/` side by side):

    make check

Both install numpy, scipy, pytest, klayout and matplotlib with pip first (`make deps`).

Every bench runs the part at its trim code, the code that the procedure returns at tt on the
extracted core (code 1; the trim bench still returns it with every leaf extracted). It is held
once, in `spice/part.spice`, and a row that needs another code names it with `at`.
`make signoff` runs the leaves first and then the mixer beside the crossings and the macro,
with no more ngspice runs at once than the machine's cores: every run of their benches holds
one of the slot files in build/slots (`OSSICLE_SLOTS`) while it runs.

Design runs that are not part of CI:

| Command | What it does |
|---|---|
| `make crossings` | bias, leaf benches, headroom and two-tone bench at the six corners and crossings, every leaf extracted |
| `make iip2-mismatch` | the iip2 bench (two-tone IIP2 and the model's IIP2 of the same sample) over 10 fixed-seed mismatch samples at tt, every leaf extracted |
| `make pinsweep` | fundamental, IM3 and IIP3 against input power at tt and at ss_cold, at the part's code, every leaf extracted |
| `make codesweep-corners` | IIP3 at every code and the procedure's code at ss_cold and at ff_hot, every leaf extracted, into build/signoff/codesweep.ss_cold and codesweep.ff_hot |
| `make plot` | redraws doc/macro_layout.png from the built GDS of the macro |
| `make dynamic` | stack margins at the troughs of a -20 dBm two-tone and a -10 dBm tone at ss_cold and ff_hot_low, extracted mixer, into build/signoff/dynamic |
| `make plots` | redraws the datasheet's plots from the runs in build/ (a `make check` and `make pinsweep` first) |
| `signoff sim signoff/mixer.toml diagnose --corner tt` | the transconductor alone, the mixer with its IF nodes held, and the mixer behind an ideal cascode at codes 0, 4, 8 and 12 |

## Planted faults

Each is a patch in tests/faults/ that `signoff run` applies to a copy of the project, and each
must make its row fail there.

| Fault | Configuration | Slip | Row that fails |
|---|---|---|---|
| aux_bias_from_main | mixer | the auxiliary gate resistors tied to VB_MAIN instead of IAUX, in the schematic and the layout of mixer_gm | gm_cancellation (model), 0.00 dB against 6 dB |
| if_follower_same_side | mixer | the IF buffer's IFL_N input wired to IFL_P in the top level | function_tt |
| dac_unit_left_out | mixer_trim_dac | one DAC unit drawn as a dummy | LVS |

## Layout of the tree

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics and symbols, and the netlisting script |
| spice/ | mixer.spice, the hand-written top level, and part.spice, the part's trim code |
| benches/ | ngspice decks and the drivers of the command benches |
| ossicle/ | tone measurement, trim procedure, error and noise model, the model's block simulations, simulation helpers |
| layout/ | Magic scripts of the leaves and of the macro, the build script, which also writes each LEF abstract, the own rule check, the wiring figures and the picture |
| signoff/ | the configurations, the locked corners and rows, and the pending list |
| tests/ | pytest, with cases/, fixtures/ and faults/ |
| doc/ | datasheet and its plot script, design review table, design notes, cancellation records, plots |
