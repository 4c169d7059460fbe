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

Every row of the specification and of the project's own configurations is
given below at the three sign-off corners: typical (tt, 1.8 V, 27 C),
slow_cold (ss, 1.62 V, -20 C, R and C high) and fast_hot (ff, 1.98 V, 85 C, R
and C low). The table is written by `make datasheet` (python/lomar/datasheet.py)
from the spec/values.csv files of the sign-off runs it names, and from the
bench logs of those runs at corners where a row is not judged. The datasheet's
characteristics table is written from the same runs. The slice's
three leaves (vga_stage, cmfb_ota and az_switch) are simulated from their drawn
layouts with extracted capacitance, while bias_cgm and step_div are not drawn
and stay schematic. The sign-off command labels such a mixed run "schematic",
because part of it is. stage_gain comes from the whole slice extracted with its
wiring. model_gain compares the model with the transistors, the logic rows come
from Icarus, and the flow rows from the routed sequencer.

<!-- characteristics begin: written by python/lomar/datasheet.py -->

The figures come from the sign-off runs of the configurations lomar_vga and
vga_slice, made on 7ad6517 of 2026-12-25 19:24.

Every row of the specification is listed below, the project's own rows after
those of the limits files. Min, typical and max are taken over the three
corners (typical, slow_cold and fast_hot), whether or not the row's limit
applies at all of them, and for a 3-sigma row over the lower and upper bounds
of its samples at each corner. A limit that applies at fewer corners names
them, and the status judges those corners alone. A figure at a corner where its
row is not judged is read from the log of the bench's run there, and a corner
at which the bench did not run is named in the status.

| parameter | min | typical | max | limit | unit | source | status |
|---|---|---|---|---|---|---|---|
| LED frames, one at each gain setting, settled and within gain tolerance | 4 | 4 | 4 | at least 4 at typical | frames | schematic | met |
| LED frames, one at each gain setting, settled and within gain tolerance | 4 | 4 | 4 | at least 4 | frames | schematic | met |
| Power-down release to output within 0.5% of final, whole circuit | 1.32 | 1.37 | 1.41 | at most 3 | us | schematic | met |
| Gain at the 6 dB setting | 6.03 | 6.06 | 6.06 | 4.5 to 7.5 | dB | schematic | met |
| Gain at the 12 dB setting | 11.91 | 11.97 | 11.98 | 10.5 to 13.5 | dB | schematic | met |
| Gain at the 18 dB setting | 17.83 | 17.93 | 17.97 | 16.5 to 19.5 | dB | schematic | met |
| Gain at the 24 dB setting | 23.81 | 23.95 | 24.02 | 22.5 to 25.5 | dB | schematic | met |
| Gain step from the 6 dB to the 12 dB setting | 5.88 | 5.91 | 5.92 | 5.6 to 6.4 | dB | schematic | met |
| Gain step from the 12 dB to the 18 dB setting | 5.92 | 5.96 | 6.00 | 5.6 to 6.4 | dB | schematic | met |
| Gain step from the 18 dB to the 24 dB setting | 5.98 | 6.02 | 6.05 | 5.6 to 6.4 | dB | schematic | met |
| Input-referred residual offset after auto-zero, untrimmed, 24 dB, mean plus three sigma | -0.232 | -0.222 to 0.185 | 0.195 | -1 to 1 | mV | schematic | met |
| Stretch: residual offset, mean plus three sigma | -0.232 | -0.222 to 0.185 | 0.195 | -0.3 to 0.3 | mV | schematic | met |
| Input noise at 100 kHz, 24 dB, amplifying phase, .noise without sampled kT/C | 19.3 | 20.3 | 21.5 | at most 40 | nV/rtHz | schematic | met |
| Common-mode feedback phase margin, worst stage, phase and gain setting | 66.2 | 67.6 | 69.4 | at least 55 | deg | schematic | met |
| Phase margin of each stage in its auto-zero feedback loop, worst case | 95.4 | 96.2 | 97.2 | at least 55 | deg | schematic | met |
| Power-down release to bias current within 1% of final, from every initial state | 183 | 197 | 197 | at most 1000 | ns | schematic | met |
| Active supply current, amplifying phase | 162 | 209 | 280 | at most 300 at typical | uA | schematic | met |
| Power-down supply current | 0.000609 | 0.00407 | 0.372 | at most 1 at fast_hot | uA | schematic | met |
| Stretch: transfer nonlinearity over 600 mVpp differential output at 24 dB | 0.139 | 0.174 | 0.235 | at most 0.3 | % | schematic | met |
| Model against transistors, gain at the 24 dB setting | 0.000669 | 0.000669 | 0.00240 | at most 0.3 | dB | model against schematic | met |
| Sequencer self-checking bench against its reference model | 0 | 0 | 0 | at most 0 | checks | RTL | met |
| Sequencer outputs unknown after reset, Icarus | 0 | 0 | 0 | at most 0 | outputs | RTL | met |
| Sequencer routed by the kit's stock flow | 0 | 0 | 0 | at most 0 | violations | routed layout | met |
| Worst setup slack, slow corner, 5% derate | 4.29 | 4.29 | 4.29 | at least 0 | ns | routed layout | met |
| Worst hold slack, slow corner, 5% derate | 0.544 | 0.544 | 0.544 | at least 0 | ns | routed layout | met |
| Worst setup slack, fast corner, 5% derate | 4.81 | 4.81 | 4.81 | at least 0 | ns | routed layout | met |
| Worst hold slack, fast corner, 5% derate | 0.108 | 0.108 | 0.108 | at least 0 | ns | routed layout | met |
| Either stage's output common mode from vocm, amplifying phase | 0.673 | 0.673 | 6.17 | at most 50 | mV | schematic | met |
| Gain at the 24 dB setting over the mismatch samples, mean minus and plus three sigma | 23.57 | 23.66 to 24.29 | 24.44 | 22.5 to 25.5 | dB | schematic | met |
| Power-down supply current again at every corner | 0.000609 | 0.00407 | 0.372 | at most 1 | uA | schematic | met |
| Input noise again at 85 C, so high-resistance passives also run hot | 21.5 | 22.6 | 23.5 | at most 40 | nV/rtHz | schematic | met |
| Internal test step settled within 0.5% of its size in the last 200 ns of the frame | 0 | 0 | 0 | at most 0.5 | % | schematic | met |
| Test step of a bypass frame against that of the auto-zero frame before it | 0.000325 | 0.000756 | 0.000974 | -0.1 to 0.1 | dB | schematic | met |
| Input-referred baseline of a bypass frame against its auto-zero frame, tm_step raised between them | -0.00117 | -0.000940 | -0.000482 | -0.1 to 0.1 | mV | schematic | met |
| Input-referred baseline of a bypass frame against its auto-zero frame, tm_step dropped between them | -0.00129 | -0.000862 | -0.000562 | -0.1 to 0.1 | mV | schematic | met |
| Input-referred baseline of a bypass frame against its auto-zero frame, gain code changed between them | -0.00128 | -0.00102 | -0.000562 | -0.1 to 0.1 | mV | schematic | met |
| Every frame settled within 0.5% before valid rises, worst frame | 0.212 | 0.259 | 0.301 | at least 0 | us | schematic | met |
| Gate common mode before the LED pulse, worst stage and frame, from the tied value of the small-signal benches | 0.632 | 0.632 | 1.07 | at most 10 | mV | schematic | met |
| Stretch: differential output span of the linearity staircase at 24 dB | 603 | 603 | 603 | at least 600 | mV | schematic | met |
| Extracted stage one, worst gain error from its share (3, 6, 9, 12 dB) over the four settings, loaded by stage two's input | 0.160 | 0.182 | 0.245 | at most 1.5 | dB | extracted | met |

<!-- characteristics end -->

The datasheet is `doc/datasheet.rst`. `doc/frame.png` shows the settling of
the four frames at typical from the same sign-off run (`make datasheet`). The
reviews of the design, with the runs that answer them, are in
`doc/design_review.rst`, the crossing corners are in `doc/crossings.rst`, and
the failures met on the way are in `doc/failures.rst`.

## 3 Layout

The slice is drawn by `layout/vga_slice.tcl`, which `make layout` runs in Magic
in batch. It writes every cell as .mag under `build/layout/`, for the sign-off
to read, and one GDS of the slice for the picture. Its area is 20641 um²
(vga_slice.area_um2 from the sign-off run), 237.8 x 86.8 um. The matching that
it draws is listed below.

| group | arrangement |
|---|---|
| input pair | three rows, A B B A A B over D A B B A D over B A A B B A, eight fingers a side and two shorted dummies |
| tail | unit array, dummies at the ends |
| fixed loads | two abutting rows of eight W=4 L=4 units, p n p n n p over n p n p p n, dummies at the ends |
| CMFB copies | one row, D p n n p D |
| R_cm strings and R_S | one array of unit resistors, the two sides alternating, dummy columns at both ends |
| C_az | eight rows of six units of C_T's size, each row one side, P N N P N P P N from the bottom, gate and drain tracks twisted about the clock axis |
| stage capacitors | 2 x 2 units, each pair on a diagonal |
| CMFB pair and loads | D A B B A D rows with shorted dummies |

`doc/vga_slice.png` is the layout, written by `make layout-plot`.

![vga_slice](doc/vga_slice.png)

## 4 Use

Two commands do all the set-up on a fresh machine of this project's kind, from
the project's root. The first runs the main job, the frame bench at typical, and
plots the settling of its four frames in `build/frame/frame.png`. The second
builds everything from source (the sequencer's co-simulation model, the stage
netlist and the slice layout), runs pytest and then `signoff run` on each
configuration in `signoff/`, which also takes the sequencer through the
OpenROAD flow.

```
make frame
make test
```

Both begin with `make setup`, which makes a virtual environment in
`build/venv` from the first python3 on PATH and installs pytest, numpy,
matplotlib and Pillow into it. The versions installed are listed in
`build/venv/installed.txt`, and the environment stays until `make clean`. Every
Python step of the Makefile depends on it, the stage netlist's generator
included, and the Makefile puts `build/venv/bin` first on PATH for everything
that it starts. The bench lines of the sign-off configurations that call
python3 (the frame bench's post line and the model bench) therefore run in the
environment as well, and the frame bench's post log
(`spec/frame/CORNER/post.log`) names the interpreter that ran it.

`doc/frame.png` is written by `make datasheet` alone, from the frame bench at
typical in the sign-off run whose figures the tables give, and the datasheet
refuses a frame record whose gains differ from that run's values.csv. The plot
of `make frame` stays under `build/`, so a working run never replaces the
datasheet's figure.

CI runs `bash .ci/run`, which installs what it uses and then calls `make test`.
The other make targets are listed below. None of them runs in CI.

| target | does |
|---|---|
| make datasheet | writes doc/characteristics.rst, doc/model_agreement.rst, the gain, noise, linearity and frame plots and the README's results table from the last sign-off runs (run `make signoff` first) |
| make droop | runs the amplifier at fast_hot through bypass frames 1 ms and 10 ms after auto-zero, and the model at the same corner, and writes doc/droop.rst |
| make crossings | runs every bench of the amplifier once at seven crossing corners and writes doc/crossings.rst |
| make layout-plot | draws doc/vga_slice.png with the Python that carries the klayout module (`$PYTHON_EXE`) |

The tester routine reads step records, one CSV file a device, whose format is
given in the datasheet, section 6.

```
PYTHONPATH=python build/venv/bin/python3 -m lomar.tester records/*.csv
```

## 5 Sign-off

The project needs the sign-off command `signoff`, which is installed on the
machine, together with ngspice 45 with XSPICE (d_cosim with Icarus, `ivlng`),
Icarus Verilog 13, Magic, Netgen, KLayout, OpenROAD with OpenROAD-flow-scripts
under `$FLOW_HOME`, Yosys with read_slang, and the SKY130 kit under
`$PDK_ROOT`. Python 3.11 or later with its venv module and ensurepip (on
Debian the package python3-venv) runs the model, the measurements, the plots,
the tester routine and the tests. `make setup` installs numpy, matplotlib,
Pillow and pytest from PyPI into `build/venv`, so it needs the package index
once, and the machine's own python3 may be one that is externally managed. The
sign-off command and the OpenROAD flow run on interpreters of their own, which
the environment does not change. The last line of `signoff run` is the
verdict, and only SIGNOFF PASS is signed off. While any item stands in
`signoff/pending` the verdict is at best SIGNOFF OPEN, and that list gives every
unmet figure and every part of the specification not built yet.

The configurations are listed below.

| configuration | kind | judges |
|---|---|---|
| signoff/lomar_vga.toml | models | every row of the specification on the whole amplifier with the slice's leaves extracted, the model against the transistors, the sequencer's bench and flow, and three planted faults |
| signoff/vga_slice.toml | analog | DRC in Magic and KLayout, LVS and extraction of the drawn slice, stage_gain, and the planted layout fault |

Each planted fault is a patch in `tests/faults/` that the sign-off applies to a
copy of the project. The faults are listed below.

| fault | slip | caught by |
|---|---|---|
| startup_left_on | the bias start-up's clear device senses the wrong node, so the start-up keeps injecting | bias_startup |
| bias_resistor_short | the first unit of R_B under M2 ends on vssa, so R_B is 49.25 of its 63.25 units and gm, the model's gain and the frames' gain rise | gain_6db |
| pair_gate_swapped | half the input pair's fingers have their gates on the other side | LVS of vga_slice |
| az_record_kept | the sequencer keeps its auto-zero record when pd rises, so a bypass frame after power-down raises valid | logic_bench |

## 6 Project layout

The folders hold the following.

| folder | contents |
|---|---|
| netlist/ | one subcircuit a file, the reason for each size beside the device |
| rtl/ | lomar_seq.sv and its d_cosim wrapper |
| bench/ | ngspice decks, the sequencer's co-simulation stimulus, the model's block runs (bench/model/) and the sequencer's self-checking bench (bench/logic/) |
| layout/ | vga_slice.tcl, the slice drawn from the kit's device generators |
| flow/ | OpenROAD flow configuration, SDC, flow and timing scripts of lomar_seq |
| python/lomar/ | model and its block runs, tester routine, frame measurement, datasheet tables and plots, crossing table, layout picture |
| signoff/ | configurations, copies of the locked limits, pending list |
| crossings/, longruns/ | configurations outside CI, for the crossing corners and the droop record |
| tests/ | pytest, with the inputs it writes in tests/cases/ and the planted faults in tests/faults/ |
| doc/ | datasheet, design review, crossings, failures, plots |
