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
gains stay within the rows (at least 0.9 dB of margin at every corner). Moving
the taps up by about 2.5% would centre them again, which means redrawing the
strings, and is not done.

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
