* ------------------------------------------------------------------------------
* bias_cgm.sp -- constant-gm bias with power-down and start-up
* ------------------------------------------------------------------------------
* M1 runs at the current density and length of the stage pair, so the pair's gm
* follows 1/R_B over process and temperature. M1 and M2 stay regular devices
* although the pair is LVT. The type difference moves the gain by less than
* 0.1 dB over the corners, and the LVT cascodes XM3 and XM4 need a threshold
* below that of the devices they sit on.
* XM3 and XM4 hold the drains of M1 and M2 near 0.17 V over the corners. Left at
* vbp, M2's drain followed the supply and moved the gain by 0.5 dB between
* 1.62 V and 1.98 V.
* They are LVT devices in the core's branches, which the regular XS1 and XS2
* still cut in power-down.
* The start-up injects into vbp while vbp - core_gate exceeds the threshold of
* XU2, which holds only while the core is off. In the normal state that
* difference lies between -0.4 V and 0.1 V over the corners, so the start-up
* draws no standing current.
* The UP devices are W=4 L=4, the unit of the stage's fixed loads, which they
* must match exactly to set the load current. L = 4 halves their gm against
* mismatch, and at L = 2 they set a third of the gain's spread under mismatch.
* The cut-off switches sit at the drains, so their drop leaves the loop alone
* and the sources of M1 and M2 stay at vssa in power-down. XC4 and XC5 keep
* the isolated pmos drains from being pumped above vdda at power-down.

.subckt bias_cgm vdda vssa pd vbn vbp

* power-down receiver
XIP   enable     pd         vdda       vdda  sky130_fd_pr__pfet_01v8   w=1    l=0.5  ad=0.29   as=0.29   pd=2.58  ps=2.58  $ long for low leakage
XIN   enable     pd         vssa       vssa  sky130_fd_pr__nfet_01v8   w=1    l=0.5  ad=0.29   as=0.29   pd=2.58  ps=2.58  $ long for low leakage

* pmos mirror
XP1A  mirror_out vbp        vdda       vdda  sky130_fd_pr__pfet_01v8   w=4    l=4    ad=1.16   as=1.16   pd=8.58  ps=8.58  $ UP, 5 uA of the M1 branch
XP1B  mirror_out vbp        vdda       vdda  sky130_fd_pr__pfet_01v8   w=4    l=4    ad=1.16   as=1.16   pd=8.58  ps=8.58  $ UP, 5 uA of the M1 branch
XP2A  vbp        vbp        vdda       vdda  sky130_fd_pr__pfet_01v8   w=4    l=4    ad=1.16   as=1.16   pd=8.58  ps=8.58  $ UP diode, 5 uA sets vbp
XP2B  vbp        vbp        vdda       vdda  sky130_fd_pr__pfet_01v8   w=4    l=4    ad=1.16   as=1.16   pd=8.58  ps=8.58  $ UP diode, 5 uA sets vbp

* beta multiplier, K = 4
XM1   m1_drain   core_gate  vssa       vssa  sky130_fd_pr__nfet_01v8   w=7    l=1    ad=2.03   as=2.03   pd=14.58 ps=14.58 $ 10 uA at the pair's density
XM2A  m2_drain   core_gate  src2       vssa  sky130_fd_pr__nfet_01v8   w=7    l=1    ad=2.03   as=2.03   pd=14.58 ps=14.58 $ one of four M1 units
XM2B  m2_drain   core_gate  src2       vssa  sky130_fd_pr__nfet_01v8   w=7    l=1    ad=2.03   as=2.03   pd=14.58 ps=14.58 $ one of four M1 units
XM2C  m2_drain   core_gate  src2       vssa  sky130_fd_pr__nfet_01v8   w=7    l=1    ad=2.03   as=2.03   pd=14.58 ps=14.58 $ one of four M1 units
XM2D  m2_drain   core_gate  src2       vssa  sky130_fd_pr__nfet_01v8   w=7    l=1    ad=2.03   as=2.03   pd=14.58 ps=14.58 $ one of four M1 units

* drain cascodes
XM3   core_gate  core_gate  m1_drain   vssa  sky130_fd_pr__nfet_01v8_lvt w=28   l=0.5  ad=8.12   as=8.12   pd=56.58 ps=56.58 $ wide LVT, leaves M1 0.15 to 0.19 V
XM4   m4_drain   core_gate  m2_drain   vssa  sky130_fd_pr__nfet_01v8_lvt w=28   l=0.5  ad=8.12   as=8.12   pd=56.58 ps=56.58 $ matched to XM3, same current

* R_B, 15 units for 10 uA
XRB1  src2       rb1        vssa             sky130_fd_pr__res_high_po w=2.85 l=2.3 $ R_U, 15 set 10 uA
XRB2  rb1        rb2        vssa             sky130_fd_pr__res_high_po w=2.85 l=2.3 $ R_U, 15 set 10 uA
XRB3  rb2        rb3        vssa             sky130_fd_pr__res_high_po w=2.85 l=2.3 $ R_U, 15 set 10 uA
XRB4  rb3        rb4        vssa             sky130_fd_pr__res_high_po w=2.85 l=2.3 $ R_U, 15 set 10 uA
XRB5  rb4        rb5        vssa             sky130_fd_pr__res_high_po w=2.85 l=2.3 $ R_U, 15 set 10 uA
XRB6  rb5        rb6        vssa             sky130_fd_pr__res_high_po w=2.85 l=2.3 $ R_U, 15 set 10 uA
XRB7  rb6        rb7        vssa             sky130_fd_pr__res_high_po w=2.85 l=2.3 $ R_U, 15 set 10 uA
XRB8  rb7        rb8        vssa             sky130_fd_pr__res_high_po w=2.85 l=2.3 $ R_U, 15 set 10 uA
XRB9  rb8        rb9        vssa             sky130_fd_pr__res_high_po w=2.85 l=2.3 $ R_U, 15 set 10 uA
XRB10 rb9        rb10       vssa             sky130_fd_pr__res_high_po w=2.85 l=2.3 $ R_U, 15 set 10 uA
XRB11 rb10       rb11       vssa             sky130_fd_pr__res_high_po w=2.85 l=2.3 $ R_U, 15 set 10 uA
XRB12 rb11       rb12       vssa             sky130_fd_pr__res_high_po w=2.85 l=2.3 $ R_U, 15 set 10 uA
XRB13 rb12       rb13       vssa             sky130_fd_pr__res_high_po w=2.85 l=2.3 $ R_U, 15 set 10 uA
XRB14 rb13       rb14       vssa             sky130_fd_pr__res_high_po w=2.85 l=2.3 $ R_U, 15 set 10 uA
XRB15 rb14       vssa       vssa             sky130_fd_pr__res_high_po w=2.85 l=2.3 $ R_U, 15 set 10 uA

* core cut-off
XS1   mirror_out enable     core_gate  vssa  sky130_fd_pr__nfet_01v8   w=4    l=0.5  ad=1.16   as=1.16   pd=8.58  ps=8.58  $ 20 mV at ss, long against leakage
XS2   vbp        enable     m4_drain   vssa  sky130_fd_pr__nfet_01v8   w=4    l=0.5  ad=1.16   as=1.16   pd=8.58  ps=8.58  $ mV drop, XM4 keeps 0.1 V at ss

* vbn output
XP3   copy       vbp        vdda       vdda  sky130_fd_pr__pfet_01v8   w=4    l=4    ad=1.16   as=1.16   pd=8.58  ps=8.58  $ UP, 5 uA copy
XS3   copy       enable     vbn        vssa  sky130_fd_pr__nfet_01v8   w=4    l=0.5  ad=1.16   as=1.16   pd=8.58  ps=8.58  $ 20 mV at ss, long against leakage
XN3   vbn        vbn        vssa       vssa  sky130_fd_pr__nfet_01v8   w=4    l=2    ad=1.16   as=1.16   pd=8.58  ps=8.58  $ UN diode, 5 uA sets vbn

* power-down clamps
XC1   vbp        enable     vdda       vdda  sky130_fd_pr__pfet_01v8   w=0.5  l=0.5  ad=0.145  as=0.145  pd=1.58  ps=1.58  $ small, leaks little when off
XC2   vbn        pd         vssa       vssa  sky130_fd_pr__nfet_01v8   w=0.5  l=0.5  ad=0.145  as=0.145  pd=1.58  ps=1.58  $ small, leaks little when off
XC3   core_gate  pd         vssa       vssa  sky130_fd_pr__nfet_01v8   w=0.5  l=0.5  ad=0.145  as=0.145  pd=1.58  ps=1.58  $ small, leaks little when off
XC4   copy       enable     vdda       vdda  sky130_fd_pr__pfet_01v8   w=0.5  l=0.5  ad=0.145  as=0.145  pd=1.58  ps=1.58  $ small, leaks little when off
XC5   mirror_out enable     vdda       vdda  sky130_fd_pr__pfet_01v8   w=0.5  l=0.5  ad=0.145  as=0.145  pd=1.58  ps=1.58  $ small, leaks little when off

* start-up
XK1   kick       core_gate  sense      vssa  sky130_fd_pr__nfet_01v8   w=1    l=1    ad=0.29   as=0.29   pd=2.58  ps=2.58  $ clears kick once the core gate is up
XK2   sense      up_sense   vssa       vssa  sky130_fd_pr__nfet_01v8   w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ weak at a half-way up_sense
XK3   kick       up_sense   vdda       vdda  sky130_fd_pr__pfet_01v8   w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ sets kick in ns, long against leakage
XK4   vbp        kick       start_src  vssa  sky130_fd_pr__nfet_01v8   w=0.5  l=1    ad=0.145  as=0.145  pd=1.58  ps=1.58  $ pulls vbp down in ns, pA when off
XK5   start_src  enable     vssa       vssa  sky130_fd_pr__nfet_01v8   w=1    l=0.5  ad=0.29   as=0.29   pd=2.58  ps=2.58  $ cut-off, carries only the kick

* mirror current sense
XU1   up_sense   vbp        vdda       vdda  sky130_fd_pr__pfet_01v8   w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ UP / 10, lifts up_sense in ns
XU2   up_sense   vbp        core_gate  vssa  sky130_fd_pr__nfet_01v8   w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ on only if vbp - core_gate > Vtn

.ends bias_cgm
