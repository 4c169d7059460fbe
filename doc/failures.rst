=====================================
lomar-vga design failures
=====================================

1 Design failures met
=====================

Each failure below was seen in a simulation of the first cut, at the typical
corner unless it says otherwise. Every figure comes from the schematic with
estimated wire loads, in the bench named beside it (``signoff sim`` at typical
while the design moved, ``signoff run`` for the final ones). The entries are in
the order in which they were met.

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
