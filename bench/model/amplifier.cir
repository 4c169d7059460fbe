*-------------------------------------------------------------------------------
* amplifier.cir -- amplifying phase of the model's transistor runs
*-------------------------------------------------------------------------------
* Built from the leaf cells, not the slice, so that a 0 V source can sit
* between each auto-zero switch and its stage's gates. Its current gives the
* stage's input capacitance with the Miller part. The gate ties, C_T and the
* auto-zero capacitors stay on the switch side of the probe. The gain code
* comes from the parameters g1_level and g0_level. The sampling run closes
* stage two's switch by altering vaz2.

vdda vdda 0 {vdd}
vssa vssa 0 0

* logic pins
vpd  pd       0 0
vaz1 az1      0 0
vaz2 az2      0 0
vg1  g1       0 {g1_level}
vg0  g0       0 {g0_level}
vte  tst_en   0 0
vts  tst_step 0 0

* TIA at 0.9 V, noiseless source resistors
vtn tian 0 0.9
vin tiap tian dc 0 ac 1
rtp tiap inp 5k noisy=0
rtn tian inn 5k noisy=0

* bias and divider
xbias vdda vssa pd vbn vbp                                                   bias_cgm
xdiv  vdda vssa pd tst_en tst_step vocm c1p c1n                              step_div
vqtp  c1p a1p 0
vqtn  c1n a1n 0

* stage one
xaz1  vdda vssa az1 inp inn a1p a1n o1n o1p                                  az_switch
vq1p  a1p g1p 0
vq1n  a1n g1n 0
xamp1 vdda vssa pd g1 g0 vbn vbp vcmfb1 g1p g1n o1p o1n cm1                  vga_stage
xcm1  vdda vssa pd cm1 vocm vbn vcmfb1                                       cmfb_ota
rt1p  a1p o1n 1g noisy=0
rt1n  a1n o1p 1g noisy=0

* stage two
xaz2  vdda vssa az2 o1p o1n a2p a2n outn outp                                az_switch
vq2p  a2p g2p 0
vq2n  a2n g2n 0
xamp2 vdda vssa pd g1 g0 vbn vbp vcmfb2 g2p g2n outp outn cm2                vga_stage
xcm2  vdda vssa pd cm2 vocm vbn vcmfb2                                       cmfb_ota
rt2p  a2p outn 1g noisy=0
rt2n  a2n outp 1g noisy=0

* ADC
cadp  outp vssa 1p
cadn  outn vssa 1p
