lomar-vga noise bench: input noise at 100 kHz, 24 dB, amplifying phase
*-------------------------------------------------------------------------------
* noise.sp -- input-referred noise by .noise, amplifying phase
*-------------------------------------------------------------------------------
* The amplifier is built here from its slices so that each floating gate can be
* tied to its own drain through a noiseless 1 Gohm resistor, whose pole lies
* below 100 Hz. The TIA resistors are noiseless too. .noise does not see the
* kT/C sampled on the auto-zero capacitors, so this is an estimate of the
* amplifying phase alone.

.include ../netlist/vga_slice.sp
.include ../netlist/bias_cgm.sp
.include ../netlist/step_div.sp

.param vddd = 1.8
.option sparse

vdda vdda 0 {vdd}
vssa vssa 0 0

*-------------------------------------------------------------------------------
* Logic pins: amplifying phase at 24 dB
*-------------------------------------------------------------------------------
vpd  pd       0 0
vaz1 az1      0 0
vaz2 az2      0 0
vg1  g1       0 {vddd}
vg0  g0       0 {vddd}
vte  tst_en   0 0
vts  tst_step 0 0

*-------------------------------------------------------------------------------
* TIA at 0.9 V, the input source floating between its two sides
*-------------------------------------------------------------------------------
vtn tian 0 0.885
vin tiap tian dc 30m ac 1
rtp tiap inp 5k noisy=0
rtn tian inn 5k noisy=0

*-------------------------------------------------------------------------------
* Amplifier with gate ties
*-------------------------------------------------------------------------------
xbias vdda vssa pd vbn vbp                                                   bias_cgm
xdiv  vdda vssa pd tst_en tst_step vocm g1p g1n                              step_div
xs1   vdda vssa pd az1 g1 g0 vbn vbp vocm inp inn g1p g1n o1p o1n            vga_slice
xs2   vdda vssa pd az2 g1 g0 vbn vbp vocm o1p o1n g2p g2n outp outn          vga_slice
rt1p  g1p o1n 1g noisy=0
rt1n  g1n o1p 1g noisy=0
rt2p  g2p outn 1g noisy=0
rt2n  g2n outp 1g noisy=0
cadp  outp vssa 1p
cadn  outn vssa 1p

.control
op
let gate1_dc_v = v(g1p)
let gate2_dc_v = v(g2p)
print gate1_dc_v gate2_dc_v
noise v(outp,outn) vin lin 1 100k 100k
setplot noise1
let vn_nv = 1e9*inoise_spectrum
let gain_db = 20*log10(onoise_spectrum/inoise_spectrum)
print vn_nv gain_db
quit
.endc

.end
