*-------------------------------------------------------------------------------
* vga_stage.sp -- degenerated pair, R_cm load, gain taps
*-------------------------------------------------------------------------------
* Typed out by netlist/vga_stage.py; edit the script, not this file.
*
* Gain is G_m R_cm with G_m = gm/(1 + gm R_S/2). gm comes from the constant-gm
* bias through a device of the same W, L and current (5 uA in a pair finger),
* so the gain is a ratio of R_U units. outp is the drain of the
* gn device, so the stage does not invert. The tap counts and R_S include the
* r_o loading of about 500 units, and with the leaves extracted every code
* lies within 0.1 dB of nominal at typical.
*
* The pair is LVT because its 1/f noise at 100 kHz is a third of the regular
* device's at the same area, and it leaves the tails more headroom. Its branch
* is still cut in power-down by the regular tail and loads.
*
* One tail of sixteen units sits at the midpoint of R_S, so its noise current
* is common mode. Split tails made it differential, and it reached the input
* as i_n R_S/2: 59% of the noise power hot with high-resistance passives.
*
* The residual offset is this stage's own offset over (1 + A2) A1 when it is the
* output stage. Runs with one threshold shift a device group put 55% of its
* variance in the pair, 19% in the fixed loads, 16% in the CMFB copies and 9% in
* R_S. The pair has eight fingers a side in three rows, and the fixed loads are
* UP units of L = 4, which doubles their area and lowers their gm at the same
* current. The eighth fingers add gate-to-drain capacitance whose Miller part
* weighs most at the high codes, so the first taps take fractions of a unit.
* Longer CMFB copies were tried and cost the CM loop 20 degrees for a 2%
* smaller offset, so they stay at L = 1.

.subckt vga_stage vdda vssa pd g1 g0 vbn vbp vcmfb gp gn outp outn cm

*-------------------------------------------------------------------------------
* Input pair and tail at the midpoint of R_S
*-------------------------------------------------------------------------------
xmp1      outn   gp     sp     vssa  sky130_fd_pr__nfet_01v8_lvt   w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ bias M1 device and density, eight a side for offset area
xmp2      outn   gp     sp     vssa  sky130_fd_pr__nfet_01v8_lvt   w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ finger of xmp
xmp3      outn   gp     sp     vssa  sky130_fd_pr__nfet_01v8_lvt   w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ finger of xmp
xmp4      outn   gp     sp     vssa  sky130_fd_pr__nfet_01v8_lvt   w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ finger of xmp
xmp5      outn   gp     sp     vssa  sky130_fd_pr__nfet_01v8_lvt   w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ finger of xmp
xmp6      outn   gp     sp     vssa  sky130_fd_pr__nfet_01v8_lvt   w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ finger of xmp
xmp7      outn   gp     sp     vssa  sky130_fd_pr__nfet_01v8_lvt   w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ finger of xmp
xmp8      outn   gp     sp     vssa  sky130_fd_pr__nfet_01v8_lvt   w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ finger of xmp
xmn1      outp   gn     sn     vssa  sky130_fd_pr__nfet_01v8_lvt   w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ matched to xmp
xmn2      outp   gn     sn     vssa  sky130_fd_pr__nfet_01v8_lvt   w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ finger of xmn
xmn3      outp   gn     sn     vssa  sky130_fd_pr__nfet_01v8_lvt   w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ finger of xmn
xmn4      outp   gn     sn     vssa  sky130_fd_pr__nfet_01v8_lvt   w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ finger of xmn
xmn5      outp   gn     sn     vssa  sky130_fd_pr__nfet_01v8_lvt   w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ finger of xmn
xmn6      outp   gn     sn     vssa  sky130_fd_pr__nfet_01v8_lvt   w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ finger of xmn
xmn7      outp   gn     sn     vssa  sky130_fd_pr__nfet_01v8_lvt   w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ finger of xmn
xmn8      outp   gn     sn     vssa  sky130_fd_pr__nfet_01v8_lvt   w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ finger of xmn
xt1       tail   vbn    vssa   vssa  sky130_fd_pr__nfet_01v8       w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ UN, 80 uA in sixteen, area for 1/f
xt2       tail   vbn    vssa   vssa  sky130_fd_pr__nfet_01v8       w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ UN unit
xt3       tail   vbn    vssa   vssa  sky130_fd_pr__nfet_01v8       w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ UN unit
xt4       tail   vbn    vssa   vssa  sky130_fd_pr__nfet_01v8       w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ UN unit
xt5       tail   vbn    vssa   vssa  sky130_fd_pr__nfet_01v8       w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ UN unit
xt6       tail   vbn    vssa   vssa  sky130_fd_pr__nfet_01v8       w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ UN unit
xt7       tail   vbn    vssa   vssa  sky130_fd_pr__nfet_01v8       w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ UN unit
xt8       tail   vbn    vssa   vssa  sky130_fd_pr__nfet_01v8       w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ UN unit
xt9       tail   vbn    vssa   vssa  sky130_fd_pr__nfet_01v8       w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ UN unit
xt10      tail   vbn    vssa   vssa  sky130_fd_pr__nfet_01v8       w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ UN unit
xt11      tail   vbn    vssa   vssa  sky130_fd_pr__nfet_01v8       w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ UN unit
xt12      tail   vbn    vssa   vssa  sky130_fd_pr__nfet_01v8       w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ UN unit
xt13      tail   vbn    vssa   vssa  sky130_fd_pr__nfet_01v8       w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ UN unit
xt14      tail   vbn    vssa   vssa  sky130_fd_pr__nfet_01v8       w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ UN unit
xt15      tail   vbn    vssa   vssa  sky130_fd_pr__nfet_01v8       w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ UN unit
xt16      tail   vbn    vssa   vssa  sky130_fd_pr__nfet_01v8       w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ UN unit
xrsp1     sp     rsp1   vssa  sky130_fd_pr__res_high_po w=2.85 l=2.3                                     $ R_U, R_S of 8 sets G_m with the taps
xrsp2     rsp1   rsp2   vssa  sky130_fd_pr__res_high_po w=2.85 l=2.3                                     $ R_U, R_S of 8 sets G_m with the taps
xrsp3     rsp2   rsp3   vssa  sky130_fd_pr__res_high_po w=2.85 l=2.3                                     $ R_U, R_S of 8 sets G_m with the taps
xrsp4     rsp3   tail   vssa  sky130_fd_pr__res_high_po w=2.85 l=2.3                                     $ R_U, R_S of 8 sets G_m with the taps
xrsn1     sn     rsn1   vssa  sky130_fd_pr__res_high_po w=2.85 l=2.3                                     $ R_U, other half of R_S
xrsn2     rsn1   rsn2   vssa  sky130_fd_pr__res_high_po w=2.85 l=2.3                                     $ R_U, other half of R_S
xrsn3     rsn2   rsn3   vssa  sky130_fd_pr__res_high_po w=2.85 l=2.3                                     $ R_U, other half of R_S
xrsn4     rsn3   tail   vssa  sky130_fd_pr__res_high_po w=2.85 l=2.3                                     $ R_U, other half of R_S

*-------------------------------------------------------------------------------
* Loads: fixed part and CMFB part
*-------------------------------------------------------------------------------
xlfp1     outn   vbp    vdda   vdda  sky130_fd_pr__pfet_01v8       w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ UP, 6 balance the tail, L = 4 halves gm against offset
xlfp2     outn   vbp    vdda   vdda  sky130_fd_pr__pfet_01v8       w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ UP unit
xlfp3     outn   vbp    vdda   vdda  sky130_fd_pr__pfet_01v8       w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ UP unit
xlfp4     outn   vbp    vdda   vdda  sky130_fd_pr__pfet_01v8       w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ UP unit
xlfp5     outn   vbp    vdda   vdda  sky130_fd_pr__pfet_01v8       w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ UP unit
xlfp6     outn   vbp    vdda   vdda  sky130_fd_pr__pfet_01v8       w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ UP unit
xlcp1     outn   vcmfb  vdda   vdda  sky130_fd_pr__pfet_01v8       w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ OTA diode size, twice its current, 10 uA
xlcp2     outn   vcmfb  vdda   vdda  sky130_fd_pr__pfet_01v8       w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ copy of the OTA diode
xlfn1     outp   vbp    vdda   vdda  sky130_fd_pr__pfet_01v8       w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ UP unit
xlfn2     outp   vbp    vdda   vdda  sky130_fd_pr__pfet_01v8       w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ UP unit
xlfn3     outp   vbp    vdda   vdda  sky130_fd_pr__pfet_01v8       w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ UP unit
xlfn4     outp   vbp    vdda   vdda  sky130_fd_pr__pfet_01v8       w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ UP unit
xlfn5     outp   vbp    vdda   vdda  sky130_fd_pr__pfet_01v8       w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ UP unit
xlfn6     outp   vbp    vdda   vdda  sky130_fd_pr__pfet_01v8       w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ UP unit
xlcn1     outp   vcmfb  vdda   vdda  sky130_fd_pr__pfet_01v8       w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ copy of the OTA diode
xlcn2     outp   vcmfb  vdda   vdda  sky130_fd_pr__pfet_01v8       w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ copy of the OTA diode

*-------------------------------------------------------------------------------
* CM loop load
*-------------------------------------------------------------------------------
* Stage one drives only C2 in series with stage two's input when amplifying,
* and the CM crossover there would come too near the vcmfb pole.
xclp      outp   vssa   sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8                                         $ one unit, CM crossover near 10 MHz at the lightest load
xcln      outn   vssa   sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8                                         $ matched to xclp
* The sense node sees R_cm/2 and the tap switches, and that pole falls with
* the code. A capacitor across each string cancels it and loads only the
* differential mode. Bottom plates sit on the outputs.
xcfp      cm     outp   sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8                                         $ one unit, about twice the switch capacitance on cm
xcfn      cm     outn   sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8                                         $ matched to xcfp

*-------------------------------------------------------------------------------
* R_cm strings
*-------------------------------------------------------------------------------
xrp1      outp   rp1    vssa  sky130_fd_pr__res_high_po w=2.85 l=2.3                                     $ R_U, R_cm unit
xrp2      rp1    rp2    vssa  sky130_fd_pr__res_high_po w=2.85 l=2.3                                     $ R_U, R_cm unit
xrp3      rp2    rp3    vssa  sky130_fd_pr__res_high_po w=2.85 l=2.3                                     $ R_U, R_cm unit
xrp4      rp3    rp4    vssa  sky130_fd_pr__res_high_po w=2.85 l=2.3                                     $ R_U, R_cm unit
xrp5      rp4    rp5    vssa  sky130_fd_pr__res_high_po w=2.85 l=2.3                                     $ R_U, R_cm unit
xrp6      rp5    rp6    vssa  sky130_fd_pr__res_high_po w=2.85 l=2.3                                     $ R_U, R_cm unit
xrp7      rp6    rp7    vssa  sky130_fd_pr__res_high_po w=2.85 l=2.3                                     $ R_U, R_cm unit
xrp8      rp7    rp8    vssa  sky130_fd_pr__res_high_po w=2.85 l=2.3                                     $ R_U, R_cm unit
xrp9      rp8    rp9    vssa  sky130_fd_pr__res_high_po w=2.85 l=2.3                                     $ R_U, R_cm unit
xrp10     rp9    rp10   vssa  sky130_fd_pr__res_high_po w=2.85 l=2.3                                     $ R_U, R_cm unit
xrp11     rp10   rp11   vssa  sky130_fd_pr__res_high_po w=2.85 l=2.3                                     $ R_U, R_cm unit
xrp12     rp11   rp12   vssa  sky130_fd_pr__res_high_po w=2.85 l=2.3                                     $ R_U, R_cm unit
xrp13     rp12   tp00   vssa  sky130_fd_pr__res_high_po w=2.85 l=2.3                                     $ R_U, R_cm unit
xrp14     tp00   rp14   vssa  sky130_fd_pr__res_high_po w=2.85 l=2.3                                     $ R_U, R_cm unit
xrp15     rp14   rp15   vssa  sky130_fd_pr__res_high_po w=2.85 l=2.3                                     $ R_U, R_cm unit
xrp16     rp15   rp16   vssa  sky130_fd_pr__res_high_po w=2.85 l=2.3                                     $ R_U, R_cm unit
xrp17     rp16   rp17   vssa  sky130_fd_pr__res_high_po w=2.85 l=2.3                                     $ R_U, R_cm unit
xrp18     rp17   rp18   vssa  sky130_fd_pr__res_high_po w=2.85 l=2.3                                     $ R_U, R_cm unit
xrp19a    rp18   tp01   vssa  sky130_fd_pr__res_high_po w=2.85 l=2.3                                     $ 1/2 unit, 2 in parallel
xrp19b    rp18   tp01   vssa  sky130_fd_pr__res_high_po w=2.85 l=2.3                                     $ 1/2 unit, 2 in parallel
xrp20     tp01   rp20   vssa  sky130_fd_pr__res_high_po w=2.85 l=2.3                                     $ R_U, R_cm unit
xrp21     rp20   rp21   vssa  sky130_fd_pr__res_high_po w=2.85 l=2.3                                     $ R_U, R_cm unit
xrp22     rp21   rp22   vssa  sky130_fd_pr__res_high_po w=2.85 l=2.3                                     $ R_U, R_cm unit
xrp23     rp22   rp23   vssa  sky130_fd_pr__res_high_po w=2.85 l=2.3                                     $ R_U, R_cm unit
xrp24     rp23   rp24   vssa  sky130_fd_pr__res_high_po w=2.85 l=2.3                                     $ R_U, R_cm unit
xrp25     rp24   rp25   vssa  sky130_fd_pr__res_high_po w=2.85 l=2.3                                     $ R_U, R_cm unit
xrp26     rp25   rp26   vssa  sky130_fd_pr__res_high_po w=2.85 l=2.3                                     $ R_U, R_cm unit
xrp27     rp26   tp10   vssa  sky130_fd_pr__res_high_po w=2.85 l=2.3                                     $ R_U, R_cm unit
xrp28     tp10   rp28   vssa  sky130_fd_pr__res_high_po w=2.85 l=2.3                                     $ R_U, R_cm unit
xrp29     rp28   rp29   vssa  sky130_fd_pr__res_high_po w=2.85 l=2.3                                     $ R_U, R_cm unit
xrp30     rp29   rp30   vssa  sky130_fd_pr__res_high_po w=2.85 l=2.3                                     $ R_U, R_cm unit
xrp31     rp30   rp31   vssa  sky130_fd_pr__res_high_po w=2.85 l=2.3                                     $ R_U, R_cm unit
xrp32     rp31   rp32   vssa  sky130_fd_pr__res_high_po w=2.85 l=2.3                                     $ R_U, R_cm unit
xrp33     rp32   rp33   vssa  sky130_fd_pr__res_high_po w=2.85 l=2.3                                     $ R_U, R_cm unit
xrp34     rp33   rp34   vssa  sky130_fd_pr__res_high_po w=2.85 l=2.3                                     $ R_U, R_cm unit
xrp35     rp34   rp35   vssa  sky130_fd_pr__res_high_po w=2.85 l=2.3                                     $ R_U, R_cm unit
xrp36     rp35   rp36   vssa  sky130_fd_pr__res_high_po w=2.85 l=2.3                                     $ R_U, R_cm unit
xrp37     rp36   rp37   vssa  sky130_fd_pr__res_high_po w=2.85 l=2.3                                     $ R_U, R_cm unit
xrp38     rp37   rp38   vssa  sky130_fd_pr__res_high_po w=2.85 l=2.3                                     $ R_U, R_cm unit
xrp39     rp38   tp11   vssa  sky130_fd_pr__res_high_po w=2.85 l=2.3                                     $ R_U, R_cm unit
xrn1      outn   rn1    vssa  sky130_fd_pr__res_high_po w=2.85 l=2.3                                     $ R_U, R_cm unit
xrn2      rn1    rn2    vssa  sky130_fd_pr__res_high_po w=2.85 l=2.3                                     $ R_U, R_cm unit
xrn3      rn2    rn3    vssa  sky130_fd_pr__res_high_po w=2.85 l=2.3                                     $ R_U, R_cm unit
xrn4      rn3    rn4    vssa  sky130_fd_pr__res_high_po w=2.85 l=2.3                                     $ R_U, R_cm unit
xrn5      rn4    rn5    vssa  sky130_fd_pr__res_high_po w=2.85 l=2.3                                     $ R_U, R_cm unit
xrn6      rn5    rn6    vssa  sky130_fd_pr__res_high_po w=2.85 l=2.3                                     $ R_U, R_cm unit
xrn7      rn6    rn7    vssa  sky130_fd_pr__res_high_po w=2.85 l=2.3                                     $ R_U, R_cm unit
xrn8      rn7    rn8    vssa  sky130_fd_pr__res_high_po w=2.85 l=2.3                                     $ R_U, R_cm unit
xrn9      rn8    rn9    vssa  sky130_fd_pr__res_high_po w=2.85 l=2.3                                     $ R_U, R_cm unit
xrn10     rn9    rn10   vssa  sky130_fd_pr__res_high_po w=2.85 l=2.3                                     $ R_U, R_cm unit
xrn11     rn10   rn11   vssa  sky130_fd_pr__res_high_po w=2.85 l=2.3                                     $ R_U, R_cm unit
xrn12     rn11   rn12   vssa  sky130_fd_pr__res_high_po w=2.85 l=2.3                                     $ R_U, R_cm unit
xrn13     rn12   tn00   vssa  sky130_fd_pr__res_high_po w=2.85 l=2.3                                     $ R_U, R_cm unit
xrn14     tn00   rn14   vssa  sky130_fd_pr__res_high_po w=2.85 l=2.3                                     $ R_U, R_cm unit
xrn15     rn14   rn15   vssa  sky130_fd_pr__res_high_po w=2.85 l=2.3                                     $ R_U, R_cm unit
xrn16     rn15   rn16   vssa  sky130_fd_pr__res_high_po w=2.85 l=2.3                                     $ R_U, R_cm unit
xrn17     rn16   rn17   vssa  sky130_fd_pr__res_high_po w=2.85 l=2.3                                     $ R_U, R_cm unit
xrn18     rn17   rn18   vssa  sky130_fd_pr__res_high_po w=2.85 l=2.3                                     $ R_U, R_cm unit
xrn19a    rn18   tn01   vssa  sky130_fd_pr__res_high_po w=2.85 l=2.3                                     $ 1/2 unit, 2 in parallel
xrn19b    rn18   tn01   vssa  sky130_fd_pr__res_high_po w=2.85 l=2.3                                     $ 1/2 unit, 2 in parallel
xrn20     tn01   rn20   vssa  sky130_fd_pr__res_high_po w=2.85 l=2.3                                     $ R_U, R_cm unit
xrn21     rn20   rn21   vssa  sky130_fd_pr__res_high_po w=2.85 l=2.3                                     $ R_U, R_cm unit
xrn22     rn21   rn22   vssa  sky130_fd_pr__res_high_po w=2.85 l=2.3                                     $ R_U, R_cm unit
xrn23     rn22   rn23   vssa  sky130_fd_pr__res_high_po w=2.85 l=2.3                                     $ R_U, R_cm unit
xrn24     rn23   rn24   vssa  sky130_fd_pr__res_high_po w=2.85 l=2.3                                     $ R_U, R_cm unit
xrn25     rn24   rn25   vssa  sky130_fd_pr__res_high_po w=2.85 l=2.3                                     $ R_U, R_cm unit
xrn26     rn25   rn26   vssa  sky130_fd_pr__res_high_po w=2.85 l=2.3                                     $ R_U, R_cm unit
xrn27     rn26   tn10   vssa  sky130_fd_pr__res_high_po w=2.85 l=2.3                                     $ R_U, R_cm unit
xrn28     tn10   rn28   vssa  sky130_fd_pr__res_high_po w=2.85 l=2.3                                     $ R_U, R_cm unit
xrn29     rn28   rn29   vssa  sky130_fd_pr__res_high_po w=2.85 l=2.3                                     $ R_U, R_cm unit
xrn30     rn29   rn30   vssa  sky130_fd_pr__res_high_po w=2.85 l=2.3                                     $ R_U, R_cm unit
xrn31     rn30   rn31   vssa  sky130_fd_pr__res_high_po w=2.85 l=2.3                                     $ R_U, R_cm unit
xrn32     rn31   rn32   vssa  sky130_fd_pr__res_high_po w=2.85 l=2.3                                     $ R_U, R_cm unit
xrn33     rn32   rn33   vssa  sky130_fd_pr__res_high_po w=2.85 l=2.3                                     $ R_U, R_cm unit
xrn34     rn33   rn34   vssa  sky130_fd_pr__res_high_po w=2.85 l=2.3                                     $ R_U, R_cm unit
xrn35     rn34   rn35   vssa  sky130_fd_pr__res_high_po w=2.85 l=2.3                                     $ R_U, R_cm unit
xrn36     rn35   rn36   vssa  sky130_fd_pr__res_high_po w=2.85 l=2.3                                     $ R_U, R_cm unit
xrn37     rn36   rn37   vssa  sky130_fd_pr__res_high_po w=2.85 l=2.3                                     $ R_U, R_cm unit
xrn38     rn37   rn38   vssa  sky130_fd_pr__res_high_po w=2.85 l=2.3                                     $ R_U, R_cm unit
xrn39     rn38   tn11   vssa  sky130_fd_pr__res_high_po w=2.85 l=2.3                                     $ R_U, R_cm unit

*-------------------------------------------------------------------------------
* Tap switches to the centre node
*-------------------------------------------------------------------------------
* One LVT PMOS a side a code, W inversely proportional to the tap's units, so
* R_on/R_cm is the same at every code and cancels in the steps. Wells sit at
* vdda so no junction can forward-bias in power-down.
xsp00     tp00   sel00  cm     vdda  sky130_fd_pr__pfet_01v8_lvt   w=100 l=0.35 ad=29 as=29 pd=200.58 ps=200.58 $ R_on under 3% of R_cm at slow_cold
xsn00     tn00   sel00  cm     vdda  sky130_fd_pr__pfet_01v8_lvt   w=100 l=0.35 ad=29 as=29 pd=200.58 ps=200.58 $ R_on under 3% of R_cm at slow_cold
xsp01     tp01   sel01  cm     vdda  sky130_fd_pr__pfet_01v8_lvt   w=70.27 l=0.35 ad=20.3783 as=20.3783 pd=141.12 ps=141.12 $ W x 13/18.5
xsn01     tn01   sel01  cm     vdda  sky130_fd_pr__pfet_01v8_lvt   w=70.27 l=0.35 ad=20.3783 as=20.3783 pd=141.12 ps=141.12 $ W x 13/18.5
xsp10     tp10   sel10  cm     vdda  sky130_fd_pr__pfet_01v8_lvt   w=49.06 l=0.35 ad=14.2274 as=14.2274 pd=98.7 ps=98.7 $ W x 13/26.5
xsn10     tn10   sel10  cm     vdda  sky130_fd_pr__pfet_01v8_lvt   w=49.06 l=0.35 ad=14.2274 as=14.2274 pd=98.7 ps=98.7 $ W x 13/26.5
xsp11     tp11   sel11  cm     vdda  sky130_fd_pr__pfet_01v8_lvt   w=33.77 l=0.35 ad=9.7933 as=9.7933 pd=68.12 ps=68.12 $ W x 13/38.5
xsn11     tn11   sel11  cm     vdda  sky130_fd_pr__pfet_01v8_lvt   w=33.77 l=0.35 ad=9.7933 as=9.7933 pd=68.12 ps=68.12 $ W x 13/38.5

*-------------------------------------------------------------------------------
* Code decoder
*-------------------------------------------------------------------------------
xig1n     g1b    g1     vssa   vssa  sky130_fd_pr__nfet_01v8       w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
xig1p     g1b    g1     vdda   vdda  sky130_fd_pr__pfet_01v8       w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum inverter
xig0n     g0b    g0     vssa   vssa  sky130_fd_pr__nfet_01v8       w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
xig0p     g0b    g0     vdda   vdda  sky130_fd_pr__pfet_01v8       w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum inverter
xd00a     sel00  g1b    vdda   vdda  sky130_fd_pr__pfet_01v8       w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NAND2, low selects
xd00b     sel00  g0b    vdda   vdda  sky130_fd_pr__pfet_01v8       w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NAND2, minimum
xd00c     sel00  g1b    m00    vssa  sky130_fd_pr__nfet_01v8       w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NAND2, twice minimum in series
xd00d     m00    g0b    vssa   vssa  sky130_fd_pr__nfet_01v8       w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NAND2, twice minimum in series
xd01a     sel01  g1b    vdda   vdda  sky130_fd_pr__pfet_01v8       w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NAND2, low selects
xd01b     sel01  g0     vdda   vdda  sky130_fd_pr__pfet_01v8       w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NAND2, minimum
xd01c     sel01  g1b    m01    vssa  sky130_fd_pr__nfet_01v8       w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NAND2, twice minimum in series
xd01d     m01    g0     vssa   vssa  sky130_fd_pr__nfet_01v8       w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NAND2, twice minimum in series
xd10a     sel10  g1     vdda   vdda  sky130_fd_pr__pfet_01v8       w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NAND2, low selects
xd10b     sel10  g0b    vdda   vdda  sky130_fd_pr__pfet_01v8       w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NAND2, minimum
xd10c     sel10  g1     m10    vssa  sky130_fd_pr__nfet_01v8       w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NAND2, twice minimum in series
xd10d     m10    g0b    vssa   vssa  sky130_fd_pr__nfet_01v8       w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NAND2, twice minimum in series
xd11a     sel11  g1     vdda   vdda  sky130_fd_pr__pfet_01v8       w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NAND2, low selects
xd11b     sel11  g0     vdda   vdda  sky130_fd_pr__pfet_01v8       w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NAND2, minimum
xd11c     sel11  g1     m11    vssa  sky130_fd_pr__nfet_01v8       w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NAND2, twice minimum in series
xd11d     m11    g0     vssa   vssa  sky130_fd_pr__nfet_01v8       w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NAND2, twice minimum in series

*-------------------------------------------------------------------------------
* Output pull-downs in power-down
*-------------------------------------------------------------------------------
xpdp      outn   pd     vssa   vssa  sky130_fd_pr__nfet_01v8       w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ discharges 1 pF in well under 1 us
xpdn      outp   pd     vssa   vssa  sky130_fd_pr__nfet_01v8       w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to xpdp

.ends vga_stage
