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
sequencer is `rtl/lomar_seq.sv`.

## 2 Results

The table below gives every row of the specification at the typical corner
(tt, 1.8 V, 27 C), from the schematic with estimated wire loads. Each figure was
printed by `signoff run signoff/lomar_vga.toml` on this version, in the bench
named in the last column. The transistor rows were also met at slow_cold (ss,
1.62 V, -20 C) and fast_hot (ff, 1.98 V, 85 C) in the same run. No layout is
drawn yet, so no figure comes from an extracted netlist, and the model is not
built yet.

| row | limit | typical | status | bench |
|---|---|---|---|---|
| function_typical | 4 frames | 4 | met | frame |
| function | 4 frames, every corner | 4 | met | frame |
| wakeup | at most 3 us | 1.346 us | met | frame |
| gain_6db | 4.5 to 7.5 dB | 5.93 dB | met | frame |
| gain_12db | 10.5 to 13.5 dB | 11.87 dB | met | frame |
| gain_18db | 16.5 to 19.5 dB | 17.87 dB | met | frame |
| gain_24db | 22.5 to 25.5 dB | 23.97 dB | met | frame |
| step_12db | 5.6 to 6.4 dB | 5.94 dB | met | frame |
| step_18db | 5.6 to 6.4 dB | 6.00 dB | met | frame |
| step_24db | 5.6 to 6.4 dB | 6.09 dB | met | frame |
| offset | within 1 mV, mean plus 3 sigma, 30 seeds | 0.349 mV | met | offset |
| offset_stretch | within 0.3 mV (stretch) | 0.349 mV | not met, pending | offset |
| noise | at most 40 nV/rtHz | 35.8 nV/rtHz | met | noise |
| cmfb_pm | at least 55 deg | 66.8 deg | met | loops |
| az_loop_pm | at least 55 deg | 94.1 deg | met | loops |
| bias_startup | at most 1000 ns | 218 ns | met | startup |
| idd_active | at most 300 uA | 219 uA | met | supply |
| idd_pd | at most 1 uA at fast_hot | 0.371 uA at fast_hot | met | supply |
| linearity | at most 0.3% (stretch) | 0.145% | met | linearity |
| model_gain | at most 0.3 dB | not built | pending | model |
| logic_bench | 0 failures | not built | pending | logic |
| logic_reset | 0 unknown outputs | not built | pending | logic |
| flow_route | 0 violations | not built | pending | flow |
| flow_setup_slow, flow_hold_slow | slack at least 0 ns | not built | pending | flow |
| flow_setup_fast, flow_hold_fast | slack at least 0 ns | not built | pending | flow |

Two rows of the project's own configuration guard cases found in the plan's
review. Their figures at typical are given below.

| row | limit | typical | status | bench |
|---|---|---|---|---|
| output_cm | either stage's output common mode within 50 mV of vocm | 10.2 mV | met | offset |
| valid_margin | every frame settled before valid rises | 0.279 us | met | frame |

`doc/frame.png` shows the four frames at typical. The review of the plan and
the runs that answer it are in `doc/design_review.rst`, and the failures met on
the way in `doc/failures.rst`.

## 3 Use

Two commands do all the set-up on a fresh machine of this project's kind, from
the project's root. The first runs the main job, the frame bench at typical, and
writes `doc/frame.png`. The second builds everything from source and passes the
tests: `signoff run` on each configuration in `signoff/`, then pytest.

```
make frame
make test
```

CI runs `bash .ci/run`, which installs what it uses and then calls `make test`.

## 4 Sign-off

The project needs the sign-off command `signoff`, which is installed on the
machine, together with ngspice 45 with XSPICE (d_cosim with Icarus, `ivlng`),
Icarus Verilog 13 and the SKY130 kit under `$PDK_ROOT`. Python 3.11 with numpy,
matplotlib and pytest runs the frame measurement, the plot and the tests
(`make setup` installs the packages). The last line of `signoff run` is the
verdict, and only SIGNOFF PASS is signed off. While any item stands in
`signoff/pending` the verdict is at best SIGNOFF OPEN, and that list gives
every unmet figure and every part of the specification not built yet.

## 5 Project layout

The folders hold the following.

| folder | contents |
|---|---|
| netlist/ | one subcircuit a file, the reason for each size beside the device |
| rtl/ | lomar_seq.sv and its d_cosim wrapper |
| bench/ | ngspice decks and the frame bench's sequencer stimulus |
| python/lomar/ | frame measurement and plot |
| signoff/ | configuration, copy of the locked limits, pending list |
| tests/ | pytest, with the inputs it writes in tests/cases/ |
| doc/ | design review, failures, plots |
