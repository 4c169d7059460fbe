# lomar-vga

lomar-vga is a duty-cycled, auto-zeroed, fully differential variable-gain
amplifier for the receiver of a wearable photoplethysmography chip, on SKY130
1.8 V devices. It sits between the transimpedance amplifier (TIA) and the SAR
ADC, wakes for each LED pulse, auto-zeroes on the dark level and amplifies the
LED step by 6, 12, 18 or 24 dB, settled to 0.5% well within 3 us of power-up.
Each of its two gain stages is a degenerated NMOS pair whose resistive
common-mode detector is also its differential load, and a constant-gm bias
built on the same poly resistor makes the gain a resistor ratio.

## 1 Block diagram

```
 inp ─┤C1├─ g1p/g1n ─ stage 1 ─ o1p/o1n ─┤C2├─ g2p/g2n ─ stage 2 ─ outp/outn ─ 1 pF each (ADC)
 inn ─┤C1├─    │ az1: gate to own drain        │ az2: gate to own drain
   bottom plates │ R_cm taps ◄ g1,g0            │ R_cm taps ◄ g1,g0
   to the left   cmfb_ota ◄ vocm               cmfb_ota ◄ vocm
 step_div ─ vocm = 0.6 vdda, test taps ─┤C_T├─ g1p/g1n (test step by charge injection)
 bias_cgm ─ vbn, vbp to the tails, the fixed part of the loads and the OTAs
 lomar_seq (16 MHz) ─ pd, az1, az2, g1, g0, tst_en, tst_step, led_en, valid
```

The analog blocks are hand-written SPICE subcircuits in `netlist/`
(`vga_stage.sp` is typed out by `vga_stage.py` from its design table), and the
sequencer is `rtl/lomar_seq.sv`. The slice, one stage with its auto-zero
switches and its CMFB amplifier, is drawn by one Magic script,
`layout/vga_slice.tcl`, from the kit's device generators.

## 2 Results

The table below gives every row of the specification at the three sign-off
corners: typical (tt, 1.8 V, 27 C), slow_cold (ss, 1.62 V, -20 C, R and C
high) and fast_hot (ff, 1.98 V, 85 C, R and C low). Each figure was printed by
`signoff run signoff/lomar_vga.toml` on this version, in the bench named in the
last column. The slice's three leaves (vga_stage, cmfb_ota and az_switch) are
simulated from their drawn layouts with extracted capacitance, while bias_cgm
and step_div are not drawn and stay schematic. The sign-off command labels such
a mixed run "schematic", because part of it is. The start-up row runs bias_cgm
alone and is schematic only. The margin is taken at the worst corner. No figure
comes from the model, which is not built yet.

| row | limit | typical | slow_cold | fast_hot | margin | status | bench |
|---|---|---|---|---|---|---|---|
| function_typical | 4 frames at typical | 4 | | | 0 | met | frame |
| function | 4 frames | 4 | 4 | 4 | 0 | met | frame |
| wakeup | at most 3 us | 1.355 us | 1.401 us | 1.315 us | 1.60 us | met | frame |
| gain_6db | 4.5 to 7.5 dB | 5.59 dB | 5.59 dB | 5.53 dB | 1.03 dB | met | frame |
| gain_12db | 10.5 to 13.5 dB | 11.52 dB | 11.53 dB | 11.44 dB | 0.94 dB | met | frame |
| gain_18db | 16.5 to 19.5 dB | 17.51 dB | 17.56 dB | 17.40 dB | 0.90 dB | met | frame |
| gain_24db | 22.5 to 25.5 dB | 23.59 dB | 23.66 dB | 23.44 dB | 0.94 dB | met | frame |
| step_12db | 5.6 to 6.4 dB | 5.93 dB | 5.95 dB | 5.92 dB | 0.32 dB | met | frame |
| step_18db | 5.6 to 6.4 dB | 5.99 dB | 6.02 dB | 5.96 dB | 0.36 dB | met | frame |
| step_24db | 5.6 to 6.4 dB | 6.08 dB | 6.10 dB | 6.04 dB | 0.30 dB | met | frame |
| offset | within 1 mV, mean plus 3 sigma, 30 seeds | 0.382 mV | 0.382 mV | 0.390 mV | 0.61 mV | met | offset |
| offset_stretch | within 0.3 mV (stretch) | 0.382 mV | 0.382 mV | 0.390 mV | -0.09 mV | not met, pending | offset |
| noise | at most 40 nV/rtHz | 23.6 | 22.4 | 25.1 | 14.9 | met | noise |
| cmfb_pm | at least 55 deg | 69.9 deg | 72.5 deg | 68.0 deg | 13.0 deg | met | loops |
| az_loop_pm | at least 55 deg | 94.9 deg | 93.2 deg | 96.5 deg | 38.2 deg | met | loops |
| bias_startup | at most 1000 ns | 228 ns | 254 ns | 222 ns | 746 ns | met | startup |
| idd_active | at most 300 uA at typical | 220 uA | | | 80 uA | met | supply |
| idd_pd | at most 1 uA at fast_hot | | | 0.372 uA | 0.63 uA | met | supply |
| linearity | at most 0.3% (stretch) | 0.132% | 0.191% | 0.097% | 0.109% | met | linearity |
| model_gain | at most 0.3 dB | not built | | | | pending | model |
| logic_bench | 0 failures | not built | | | | pending | logic |
| logic_reset | 0 unknown outputs | not built | | | | pending | logic |
| flow_route | 0 violations | not built | | | | pending | flow |
| flow_setup_slow, flow_hold_slow | slack at least 0 ns | not built | | | | pending | flow |
| flow_setup_fast, flow_hold_fast | slack at least 0 ns | not built | | | | pending | flow |

Three rows of the project's own configuration guard cases found in the reviews
of the plan and of the first cut. Their figures, from the same run, are given
below.

| row | limit | typical | slow_cold | fast_hot | status | bench |
|---|---|---|---|---|---|---|
| output_cm | either stage's output common mode within 50 mV of vocm | 0.12 mV | 6.07 mV | 5.65 mV | met | offset |
| noise_hot | the noise row again at 85 C | 26.2 | 27.3 | 25.1 | met | noise |
| valid_margin | every frame settled before valid rises | 0.270 us | 0.225 us | 0.310 us | met | frame |

The drawn slice has its own configuration, whose one row is stage one's gain
alone, driven by the 5 kohm TIA and loaded by stage two's input as drawn.
`signoff run signoff/vga_slice.toml` on this version extracted the whole slice
with its wiring and gave the figures below (gain_error_db is the worst distance
from 3, 6, 9 and 12 dB).

| row | limit | typical | slow_cold | fast_hot | status | bench |
|---|---|---|---|---|---|---|
| stage_gain | at most 1.5 dB | 0.43 dB | 0.41 dB | 0.48 dB | met | slice |

Stage one alone gives 2.60, 5.59, 8.57 and 11.61 dB at the four codes at
typical. The whole amplifier with its leaves extracted reads about 0.3 dB below
its schematic (frame bench at typical, 5.59 against 5.91 dB at the 6 dB
setting). The cause of that shift has not been isolated.

`doc/frame.png` shows the four frames at typical, with the leaves extracted
(`make frame`). The review of the plan and
of the first cut, with the runs that answer them, is in
`doc/design_review.rst`, the crossing corners are in `doc/crossings.rst`, and
the failures met on the way are in `doc/failures.rst`.

## 3 Layout

The slice is drawn by `layout/vga_slice.tcl`, which `make layout` runs in Magic
in batch. It writes every cell as .mag under `build/layout/`, for the sign-off
to read, and one GDS of the slice for the picture. Its area is 21967 um²
(vga_slice.area_um2 from the sign-off run), 253.1 x 86.8 um. The matching that
it draws is listed below.

| group | arrangement |
|---|---|
| input pair | two rows, A B B A over B A A B, shorted dummy fingers at both ends |
| tail and loads | unit arrays, p and n units alternating, dummies at the ends |
| R_cm strings and R_S | one array of unit resistors, the two sides alternating, dummy columns at both ends |
| C_az | 2 x 4 units, P N P N over N P N P, gate and drain tracks twisted about the clock axis |
| stage capacitors | 2 x 2 units, each pair on a diagonal |
| CMFB pair and loads | D A B B A D rows with shorted dummies |

`doc/vga_slice.png` is the layout, written by `make layout-plot`.

![vga_slice](doc/vga_slice.png)

## 4 Use

Two commands do all the set-up on a fresh machine of this project's kind, from
the project's root. The first runs the main job, the frame bench at typical, and
writes `doc/frame.png`. The second builds everything from source (the
sequencer's co-simulation model, the stage netlist and the slice layout), runs
pytest and then `signoff run` on each configuration in `signoff/`.

```
make frame
make test
```

CI runs `bash .ci/run`, which installs what it uses and then calls `make test`.
Two longer records are make targets outside CI. `make crossings` runs every
bench of the amplifier once at seven crossing corners and writes
`doc/crossings.rst` from the runs. `make layout-plot` draws `doc/vga_slice.png`
with the Python that carries the klayout module (`$PYTHON_EXE`).

## 5 Sign-off

The project needs the sign-off command `signoff`, which is installed on the
machine, together with ngspice 45 with XSPICE (d_cosim with Icarus, `ivlng`),
Icarus Verilog 13, Magic, Netgen, KLayout and the SKY130 kit under `$PDK_ROOT`.
Python 3.11 with numpy, matplotlib and pytest runs the frame measurement, the
plots, the crossing table and the tests (`make setup` installs the packages).
The last line of `signoff run` is the verdict, and only SIGNOFF PASS is signed
off. While any item stands in `signoff/pending` the verdict is at best SIGNOFF
OPEN, and that list gives every unmet figure and every part of the
specification not built yet.

The configurations are listed below.

| configuration | kind | judges |
|---|---|---|
| signoff/lomar_vga.toml | models | every row of the specification on the whole amplifier, the slice's leaves extracted, and the planted start-up fault |
| signoff/vga_slice.toml | analog | DRC in Magic and KLayout, LVS and extraction of the drawn slice, stage_gain, and the planted layout fault |

Each planted fault is a patch in `tests/faults/` that the sign-off applies to a
copy of the project. One leaves the bias start-up branch on, which the start-up
row catches, and one straps the gates of half the input pair's fingers to the
other side, which LVS catches.

## 6 Project layout

The folders hold the following.

| folder | contents |
|---|---|
| netlist/ | one subcircuit a file, the reason for each size beside the device |
| rtl/ | lomar_seq.sv and its d_cosim wrapper |
| bench/ | ngspice decks and the frame bench's sequencer stimulus |
| layout/ | vga_slice.tcl, the slice drawn from the kit's device generators |
| python/lomar/ | frame measurement and plot, crossing table, layout picture |
| signoff/ | configurations, copies of the locked limits, pending list |
| crossings/ | the crossing-corner configuration, outside CI |
| tests/ | pytest, with the inputs it writes in tests/cases/ and the planted faults in tests/faults/ |
| doc/ | design review, crossings, failures, plots |
