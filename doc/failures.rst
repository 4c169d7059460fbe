=====================================
lomar-vga design failures
=====================================

1 Design failures met
=====================

Each failure below was seen in a simulation, at the typical corner unless it
says otherwise, in the bench named beside it (``signoff sim`` while the design
moved, ``signoff run`` for the final figures). Sections 1.1 to 1.5 were met in
the first cut, on the schematic with estimated wire loads. Later sections say
whether a figure comes from the schematic or from the drawn leaves, extracted.
The entries are in the order in which they were met.

1.1 Loads short of the tail current
-----------------------------------

The first stage loads used one W = 28 um device for the fixed part. At the
operating point its V_SD is 0.72 V against 1.25 V in the bias diode, so
channel-length modulation left it 13% below its nominal 35 uA. The CMFB
amplifier ran out of range and the output common mode sat 55 mV below vocm in
auto-zero. The fix builds the fixed part from the bias unit device and doubles
the CMFB part's share of the load current, so the amplifier works near its
balance point. The output common mode is now 10 mV from vocm (offset bench,
schematic).

1.2 Tail current set by a wide device
-------------------------------------

A single W = 32 um tail gave 7% more current than eight W = 4 um units,
because of the narrow-width shift of the reference device. The tails are now
eight separate units each, like the reference.

1.3 Gain taps off by r_o loading
--------------------------------

With integer taps of 12, 17, 24 and 34 units and R_S of 7 units, the gains were
0.7 to 1.1 dB low and the steps shrank with the code (5.93, 5.86, 5.81 dB, frame bench). The
output resistance of the stage is about 500 units of R_U, so the loading grows
with the tap. The taps were fitted to the measured loading with half-unit
resolution (two units in parallel): R_S of 8 units and taps at 13, 18.5, 26.5
and 38.5 units. The frame bench now gives steps of 5.94, 6.00 and 6.09 dB.

1.4 Input noise of the regular NMOS pair
----------------------------------------

With nfet_01v8 in the pair the input noise at 100 kHz and 24 dB was
53.5 nV/rtHz (noise bench), 39 nV/rtHz of it the pair's 1/f noise. The LVT device of the same
size has a third of that gate-referred noise in the kit's models (a single
device at 40 uA in .noise gave 7.5 against 25.4 nV/rtHz). The pair is
now LVT and the noise bench gives 35.8 nV/rtHz. The branch is still cut in
power-down by the regular tails and loads.

1.5 CM loop margin at the lightest load
---------------------------------------

Stage one drives only C2 in series with stage two's input while it amplifies.
There the CM loop crossed at 17 MHz with 63 degrees (loops bench), and at the 24 dB code the
sense node (R_cm/2 with the tap switches) fell to 55 degrees. A 0.6 pF MIM
capacitor on each stage output and a 0.5 pF MIM capacitor across each sense
string raised the worst case to 66.8 degrees (loops bench, schematic).

1.6 Noise hot with high-resistance passives
-------------------------------------------

With a tail on each side of R_S the tail noise current was differential and
reached the input as i_n R_S/2. The noise bench gave 40.47 nV/rtHz at ff,
1.98 V, 85 C with R and C high, against at most 40 (crossing run, schematic).
One tail of the same sixteen units now sits at the midpoint of R_S, so its
noise is common mode. The noise bench gives 23.2 nV/rtHz at typical and
26.7 nV/rtHz at that crossing (``signoff sim`` at each corner, schematic), and
the project row noise_hot runs the bench at 85 C at every corner.

1.7 Residual offset against the stretch row
-------------------------------------------

The offset stretch row asks for 0.3 mV as mean plus three sigma of 30 seeds.
The first cut gave 0.349 mV at typical, and the single tail of section 1.6 gave
0.326 mV (offset bench, schematic). Two further attempts were aimed at the
charge that the auto-zero switches inject into C_az, and both were run with 30
seeds at typical on the schematic.

The attempts and their figures are listed below.

.. list-table::
   :header-rows: 1
   :widths: 8 52 20 20

   * - attempt
     - change
     - offset, 3 sigma
     - kept
   * - 1
     - first cut: 1/0.35 um LVT PMOS and 0.5/0.35 um NMOS a side on 2 pF
     - 0.349 mV
     - yes
   * - 2
     - half-size LVT PMOS dummies on the gate side, driven by az, to take back
       the channel charge of the switch as it opens
     - 0.332 mV
     - no
   * - 3
     - switch area halved against C_az (0.5/0.35 um PMOS, 0.42/0.35 um NMOS),
       beside the unchanged switch in the same netlist
     - 0.335 mV against 0.334 mV
     - no

Neither attempt moved the figure beyond the spread of 30 seeds, so the charge
injection is not the term that sets it. Nominal runs of the offset bench with one
deliberate error at a time show why (scratch copies of the netlist, typical,
no mismatch):

- 1 mV in series with a stage-two gate gives 0.051 mV at the input, a factor
  of 19.5, which is (1 + A2)·A1 with A1 = A2 ≈ 4 at the 24 dB code;
- 1 mV in series with a stage-one gate gives 0.0003 mV, because stage two
  stores stage one's residue;
- a 20% width error in one of stage two's PMOS switches gives 0.019 mV, far
  more than the few percent of charge that threshold mismatch of a 0.35 um²
  device can give;
- releasing stage two 250 ns after stage one instead of 62.5 ns gives 0.337 mV
  over 30 seeds, so the release order does not set it either.

The residue is therefore stage two's own offset (about 2 mV sigma from its pair
and loads) divided by (1 + A2)·A1. Reaching 0.3 mV needs that offset about 15%
lower, which means larger pair and load devices in both stages, with more
capacitance on the CM loop and the auto-zero loop. That change is not made, and
the stretch row stays listed in signoff/pending with its best figure.

With the slice's leaves drawn and extracted, the sign-off run gives 0.382 mV at
typical and 0.390 mV at fast_hot, with a sigma of 0.126 mV against 0.105 to
0.112 mV on the schematic. The extracted netlists hold the dummy devices as
well, so the 30 seeds draw different mismatch for the same devices, and that
difference lies within the spread that 30 seeds allow.

Contributions by device group
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The kit's mismatch model shifts only the threshold of each device, by
A/sqrt(W L) with A = 5.46 mV um for nfet_01v8_lvt and 5.86 mV um for
pfet_01v8, and each unit resistor by about 1.2% (head 4.2 ohm, body 2.2 ohm of
its 405 ohm). Each group below was given one deliberate shift on its p side in
a scratch copy, in stage two only and then in stage one only, and the nominal
offset bench gave the input-referred offset per mV of shift (``signoff sim``
offset, typical, ``--samples 0 --schematic``, on 692a9b7). That sensitivity
times the group's sigma of the difference between its sides is its
contribution, listed below.

.. list-table::
   :header-rows: 1
   :widths: 34 18 16 16 16

   * - group (stage two)
     - sigma of side difference
     - offset per mV
     - contribution, sigma
     - share of variance
   * - input pair, four 7/1 LVT fingers a side
     - 1.458 mV
     - 0.0509
     - 0.0742 mV
     - 55%
   * - fixed loads, six 4/2 units a side
     - 1.195 mV
     - 0.0368
     - 0.0440 mV
     - 19%
   * - CMFB copies, two 10/1 a side
     - 1.852 mV
     - 0.0216
     - 0.0400 mV
     - 16%
   * - R_S, four units a half
     - 13.4 ohm
     - 0.0023 per ohm
     - 0.0306 mV
     - 9%
   * - auto-zero switches, PMOS and NMOS
     - 26.0 and 11.4 mV
     - 0.00017 and 0.00005
     - 0.0045 mV
     - 0.2%
   * - R_cm strings, CMFB amplifier pair
     - 
     - 0
     - 0
     - 0

The groups add to 0.100 mV of sigma, which is 1.96 mV of stage two's own offset
at its input, and the 30-seed run of the same schematic gives 0.094 mV. The
R_cm strings carry no current at balance and the CMFB amplifier moves only the
common mode, so both read exactly zero. The single tail carries both sides'
current and was not shifted. Stage one's groups each give under 0.0005 mV,
because stage two stores their residue. The same shifts on the extracted leaves
(copies of the offset deck with the leaves extracted) read 5% higher: 0.0535,
0.0387 and 0.0227 per mV for the pair, the loads and the CMFB copies.

The extracted figure of 0.382 mV is mostly the draw of CI's 30 seeds. The
offset bench at typical with 100 samples on the extracted leaves of 692a9b7
gives a sigma of 0.105 mV, the sum above, and mean plus three sigma of 0.382,
0.326 and 0.274 mV for seeds 1 to 30, 31 to 60 and 61 to 90. A row that holds
on a set of 30 seeds therefore wants a sigma near 0.085 mV, which is stage
two's own offset at about 1.7 mV.

Attempts four to six
^^^^^^^^^^^^^^^^^^^^

Attempts four to six were aimed at that cause. Attempt four is commit 8786dfb,
and five and six were scratch copies of it with the change named. Each was run
with ``signoff sim`` offset and 30 seeds at each corner on the leaves extracted
unless it says otherwise, and the figures are listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 44 30 20

   * - attempt
     - change
     - offset, mean plus 3 sigma
     - kept
   * - 4
     - six pair fingers a side (the dummy positions of the pair's rows), fixed
       loads and the bias's UP devices at W=4 L=4 in two load rows
     - 0.293, 0.286 and 0.304 mV at typical, slow_cold and fast_hot
     - yes
   * - 5
     - eight pair fingers a side, in a third row with two dummies
     - 0.249, 0.239 and 0.266 mV
     - no, the 6 dB setting reads 6.149 dB at typical
   * - 6
     - CMFB copies at half the diode's W/L and a seventh fixed unit a side, so
       the copies carry half the current (schematic, typical)
     - 0.261 mV over 28 samples, sigma 0.079 mV
     - no, two samples lose the common mode

Attempt four moves the pair's share down by area and the loads' by area and
lower gm at the same current. Its contribution runs on the extracted leaves
give 0.0614 mV for the pair (56%), 0.0385 mV for the CMFB copies (22%),
0.0310 mV for R_S (14%) and 0.0214 mV for the loads (7%), 0.082 mV in all. With
100 samples at fast_hot (``--samples 100``) its sigma is 0.088 mV and mean plus
three sigma 0.270 mV, so stage two's own offset is about 1.7 mV, within the 1.9 mV that the
row needs. CI's seeds 1 to 30 draw 0.0974 mV at fast_hot, 0.004 mV outside the
row. The sixth fingers also raise G_m by about 3% a stage, which takes back the
gain that the extracted gate nodes lose (section 1.11), so every code lies
within 0.1 dB of nominal at typical without moving a tap.

Attempt five meets the row at the three corners, but the eighth fingers add
gate-to-drain capacitance whose Miller part weighs most at the high codes. The
codes spread to +0.149, +0.036, -0.033 and -0.050 dB from nominal at typical,
0.2 dB from end to end, against the 0.2 dB that a centring within 0.1 dB
allows. No trim available in the slice moves the 6 dB code alone: a tap moves
in half units, 3.8% at the first tap, and R_B or R_S move every code alike.

Attempt six cuts the CMFB copies' share to an eighth, and the CM loop margin
rises to 74.8 degrees at worst (loops, schematic, three corners). The loop's
gain and its range of correction both halve, so the output common mode sits
15.8 mV from vocm at nominal and beyond 50 mV in two of 30 samples, where the
offset bench prints no offset. The 28 others give no lower sigma than attempt
four on the same schematic (0.079 against 0.077 mV).

Attempt four is kept. The stretch row stays in signoff/pending with its figure
at fast_hot. The next step toward it is more pair area without more
gate-to-drain capacitance, which means longer pair fingers with C_az grown in
proportion, or a finer trim of the first tap.

Attempt five taken again
^^^^^^^^^^^^^^^^^^^^^^^^

Attempt five was taken again with C_az of twenty-four of C_T's units a side
(section 1.15) and the bias cell of sections 1.16 to 1.18. The larger C_az
takes part of the Miller term back, so at typical the codes lay within
0.151 dB of each other, and a quarter unit of R_B centred them without moving
a tap: 6.065, 11.970, 17.932 and 23.955 dB (``signoff run`` on 7ad6517, leaves
extracted). The offset stretch row reads 0.222, 0.215 and 0.232 mV at
typical, slow_cold and fast_hot on CI's 30 seeds. With 100 samples at fast_hot
(``signoff sim signoff/lomar_vga.toml offset --corner fast_hot --samples 100``
on 6a19c2a) the mean is -0.007 mV and the sigma 0.078 mV, -0.241 to 0.228 mV
at mean minus and plus three sigma, so stage two's own offset is about
1.5 mV. At ss, 1.62 V, -20 C with R low the row reads 0.228 mV on the same 30
seeds. The row is met, and it left signoff/pending.

1.8 Gain moving with the supply
-------------------------------

At the crossings of process against passives the 6 dB setting read 5.34 dB at
ss, 1.62 V, -20 C with R low and 6.44 dB at ff, 1.98 V, 85 C with R high (frame
bench, schematic). Operating-point runs of the bias cell with one stage showed
that gm R_B of the bias cell followed the drain voltage of M2, which sat at vbp
and so moved from 0.21 V to 0.70 V with the supply. The pair's device type,
which differs from M1's, moved the gain by less than 0.1 dB, and making M1 and
M2 LVT widened the spread. LVT cascodes now hold the drains of M1 and M2 near
0.17 V. The 6 dB setting reads 5.59 to 6.33 dB at those crossings and 5.86 to
5.91 dB over the three sign-off corners (frame bench, schematic).

1.9 Clock coupled unequally into the stored gates
-------------------------------------------------

The first drawing of az_switch ran its gate and drain tracks at four different
heights past the switch clock lines. Extraction gave 0.223 fF from azb to gp
against 0.083 fF to gn, and 0.034 fF from az to gp against 0.056 fF to gn. When
stage two leaves auto-zero, the difference puts about 0.29 fC of differential
charge on its 2 pF gates, and the offset bench read a systematic 0.075 mV at
typical (nominal, extracted leaves), which raised the sign-off run's offset to
0.462 to 0.475 mV. Runs with each leaf extracted alone, and then with only the
two clock couplings made equal in the extracted netlist, gave 0.0717 mV and
-0.0035 mV, which placed the cause. The gate and drain tracks now swap places
on the inverter's axis, so both gates pass the clock lines over the same
lengths, and guard-ring straps screen the capacitor columns. The couplings are
now 0.158 and 0.166 fF to azb and 0.026 and 0.031 fF to az, and the nominal
offset is -0.006 mV at every corner (offset bench, extracted).

1.10 Model gain high by the pair's own r_o
------------------------------------------

The first model put G_m = gm/(1 + (gm + gmb) R_S/2) into each stage and read
0.09 dB above the model bench's AC run of the transistors at every code
(23.69 against 23.60 dB at 24 dB, model bench at typical, leaves extracted). Its attenuation matched the
transistors' to 0.03%, and its stage gain was 0.5% high. The degenerated
device's own gds also carries the source current back, and gds R_S/2 is 0.0105
against 1.17 for gm + gmb. With gds in the denominator the model reads within
0.007 dB of the transistors at every corner and code.

1.11 Gain lost to the extracted gate nodes
-------------------------------------------

With the slice's leaves extracted every gain reads about 0.4 dB below the
schematic (frame bench at typical: 5.59 against 5.91 dB at 6 dB), although
the taps were centred on the schematic. The model bench at typical, once with
``--schematic`` and once with the leaves extracted, splits the shift. Each
stage's gain G_m R_L is 4.322 in both, and the whole loss lies in the
capacitive dividers at the gates. Stage one's divider falls from 0.902 to
0.882 and stage two's from 0.944 to 0.920 at 24 dB, because extraction adds
about 50 fF of wiring to the switch cell's gate node (to vssa, to the other
gate and to the clock) and 20 fF to the stage's input. The model's 24 dB gain
follows, 24.03 and 23.61 dB against the transistors' 24.03 and 23.60 dB. The
gains stay within the rows (at least 0.9 dB of margin at every corner). The
sixth pair fingers of section 1.7 raise G_m by about 3% a stage, which takes
this loss back without moving a tap. The frame bench at typical with the leaves
extracted then gives 6.057, 11.971, 17.940 and 23.980 dB (on 8786dfb).

1.12 Bias mirrors of another length
-----------------------------------

To give the bias mirrors area for the gain's spread under mismatch, XP1, XP2,
XP3 and XN3 were first drawn as W=8 L=4, which has the W/L of the 4/2 loads and
tails they mirror. The output common mode then sat 525 mV from vocm and every
frame failed (offset and frame benches, typical, schematic). The kit's
threshold carries terms in 1/L and 1/W, so a reference of another size than its
copies sets another current. The fix keeps every mirror and its copies in one
unit, W=4 L=4 for the PMOS, and leaves XN3 at the tails' 4/2.

1.13 Bias core of another width
-------------------------------

M1 was first widened to three 3.5/1 fingers, to put it at the pair's current
per micron after the sixth pair fingers. The beta multiplier's current falls as
1/(W/L), so the core ran near 6.7 uA, the loads outran the tails and the output
common mode sat 506 to 538 mV from vocm (offset bench, typical, schematic). M1
stays one 7/1 device at 10 uA, while a pair finger now carries 6.7 uA. The two
run at different inversion levels, which costs some gain tracking: over the
crossings the 6 dB setting spans 5.455 to 6.491 dB against 5.179 to 6.035 dB
before, 1.04 against 0.86 dB, and the 24 dB setting 23.38 to 24.41 dB against
23.04 to 24.02 dB (``make crossings`` on 52c3390 and the table before it).
Every crossing keeps at least 0.88 dB to the gain rows. Putting M1 at the
pair's current per finger would take a third M1 finger and twice the core
current, or a bias current that the mirrors to the tails no longer copy.

1.14 Longer CMFB copies
-----------------------

With the CMFB copies at 10/2 and the CMFB amplifier's diodes at 5/2, the CM loop
margin fell to 48.7 degrees at typical and 45.0 degrees at fast_hot (loops,
schematic), because the diodes' gm fell while the copies' gate capacitance on
vcmfb doubled. The offset moved from 0.077 to 0.075 mV of sigma. Both stay at
L = 1.

1.15 C_az against the eight-finger stage input
----------------------------------------------

C_az was first rebuilt of twenty units a side of C_T's 6.9 um square, so that
C_T/C_az no longer moves with the capacitor corner. With eight pair fingers
the stage input with its Miller part at the 24 dB code is 0.270 pF, against
0.203 pF with six, and C_az with its extracted wiring (2.092 pF) was only 7.75
times that input, short of the 8 that the plan asks for. The dividers at
24 dB were 0.833 and 0.868 (model bench, typical, leaves extracted, on
ad894de). Twenty units had been sized against the six-finger input. C_az is
now twenty-four units a side in eight rows of six, 2.511 pF with its wiring
and 9.30 times the input, and every code reads about 0.4 dB higher, which the
centring takes back (model bench, typical, leaves extracted, on 37d50d4).

1.16 Beta multiplier at K = 16 with R_B under M2
-------------------------------------------------

To bring M1 to a pair finger's size and current (one 7/1 device at 5 uA) and
halve its share of the gain's spread, M2 was first made sixteen units with all
of R_B (52 units) under its sources. At slow_cold XM4 then had -29 mV of
headroom and M2 95 mV of V_DS (bias bench, schematic), and the bias groups
added to 0.105 dB of the 24 dB gain's sigma. The drop across R_B, 0.09 to
0.12 V, stacks with M2 and XM4 under vbp, which is only 0.20 V at slow_cold.
Most of R_B now sits between the gates of M1 and M2, where M1's current passes
through it on its way from the mirror, so V_GS1 - V_GS2 is still I R_B while
M2's sources stay within 36 mV of vssa.

1.17 vbn copy switch at three times the current
-----------------------------------------------

The vbn copy was raised to three units at 15 uA for the diode's area, with its
cut-off switch XS3 left at 4/0.5. At ss, 1.62 V, -20 C with R low the tail unit
then carried 4.25 uA against 5.37 uA in M1 (bias bench) and the 6 dB setting
read 4.64 dB (frame bench, crossing, schematic). XS3's source sits at vbn,
about 0.8 V there, which leaves it near its threshold, and its drop pushed XP3
out of saturation. XS3 is now 12/0.5 and drops 36 mV at that crossing, where
the 6 dB setting reads 6.21 dB.

1.18 All of R_B between the gates
---------------------------------

With all 63 units of R_B between the gates the start-up bench stopped with an
.ic syntax error, because its initial states name src2 and rb1 to rb14. A
scratch copy of the bench that named the new nodes started in 113 ns. Fifteen
units went back under M2 under those names, which also holds the core's loop
gain near -0.5 against -1.6.

1.19 Gain spread over the crossings from the bias
--------------------------------------------------

With M1 at a pair finger's inversion level and K = 16 the gain's spread under
mismatch fell as planned, but the spans over the seven crossings did not. On
the schematic before the centring the 6 dB setting spanned 6.084 to 7.123 dB
and the 24 dB setting 23.931 to 24.961 dB, 1.04 and 1.03 dB, against 1.03 and
1.02 dB with the old bias cell (frame bench at each crossing,
``--schematic``). On the final design, with the slice's leaves extracted,
``make crossings`` on 6a19c2a gives 5.552 to 6.673 dB and 23.427 to 24.548 dB,
1.12 dB each, against 1.04 and 1.03 dB on 52c3390. Every crossing keeps at
least 0.83 dB to the gain rows.

Over the crossings the 6 dB gain rises with the bias bench's pair_gm_rb in the
same order, about 0.11 dB per percent, and pair_gm_rb spans 2.263 to 2.486
(9.8%) while gm R_B of M1 spans 2.155 to 2.274 (5.5%). The bias bench puts the
cause in three terms. gm R_B of M1 falls about 4% from R high to R low,
because in moderate inversion it depends on the inversion level, which R sets
through the current. The ratio of the LVT pair's gm to the regular M1's moves
about 2% from ss cold to ff hot, and about 2% more with the supply through the
pair's body bias at vocm = 0.6 vdda. Matching the inversion levels removed none
of these. An M1 denser than the pair, LVT M1 and M2 under a cascode bias of
their own, or a pair whose sources sit at a fixed level would each address one
term. None was tried, so the aim of 0.5 dB of span stays open in
signoff/pending.

2 Bench failures met
====================

2.1 Analysis run twice in batch mode
------------------------------------

ngspice in batch mode runs the deck's analysis again after a .control section
that already ran it. The second d_cosim instance then reported mismatched port
counts, a message that voids a sign-off run. Every deck now ends its .control
section with quit.

2.2 Measures on a node difference
---------------------------------

.meas with v(a,b) or par() found no vector once .save limited the saved
nodes, and .meas results in the netlist are not vectors in .control. The
benches measure single nodes with the meas command inside .control and take
the differences there.

2.3 Start-up that never finishes printed nothing
------------------------------------------------

With the start-up branch left on, the bias current never came within 1% of the
reference, the settling measure found nothing and the start-up bench printed no
figure, so the run was void rather than failed. The bench now prints the whole
window as the start-up time whenever a cell has not settled with its start-up
off by the end, which fails the row (2999.8 ns at typical with the planted
fault).

2.4 Gain code changed inside the measuring window
-------------------------------------------------

The first slice bench changed the gain code 100 ns before each auto-zero, which
fell inside the previous code's final window, and read stage one at 3.89 dB for
the 3 dB code. The code now changes as its own auto-zero starts, and stage one
reads 2.74, 5.73, 8.72 and 11.76 dB at typical (schematic).

2.5 Droop measures in windows without a time point
---------------------------------------------------

The first droop bench averaged each frame's output over windows of 40 and
300 ns, and found nothing in them. Between the frames the time step grows to
the bench's 20 us limit and shrinks only at the LED edges, so a window can
hold no time point. The bench now reads each value at one time, which ngspice
interpolates.


2.6 Flow stopped in synthesis under CI
--------------------------------------

The first run of the whole CI in a fresh clone stopped in the sequencer's
synthesis. The three yosys-abc processes sat idle, because ABC hangs when TERM
is unset and TMPDIR is long, and the flow script had put TMPDIR in its own deep
work folder. Runs from a terminal had TERM set and passed. The script now gives
the flow a short temporary folder under /tmp and removes it at exit, and a run
with an empty environment finishes in 52 s.

2.7 Sign-off run on a stale co-simulation model
-----------------------------------------------

A manual ``make signoff`` after the sequencer changed ran the frame and
teststep benches on the co-simulation model built an hour before, because the
target did not build the sources. The teststep rows for a bypass frame after a
tm_step change read -6.47 and +6.46 mV, the old sequencer's failing case. The
target now depends on ``all``, and the rebuilt model gives -0.005 to -0.006 mV.

