* ------------------------------------------------------------------------------
* bias_cgm.sp -- constant-gm bias with power-down and start-up
* ------------------------------------------------------------------------------
* M1 is one W=7 L=1 device at 5 uA, the size and current of a stage pair
* finger, so the pair runs at M1's inversion level and its gm follows 1/R_B.
* M2 is sixteen M1 units (K = 16). That raises I*R_B to about 120 mV, against
* 61 mV at K = 4, and halves the M1 and M2 terms of the gain's spread under
* mismatch.
* Of the 63.25 R_B units, 48.25 sit between the gates of M1 and M2 and 15 under
* the sources of M2. The quarter unit XRTA to XRTD, four in parallel, centres
* every code within 0.1 dB of nominal at typical with the slice extracted.
* M2's sources stay within 36 mV of vssa, so M2 and XM4 fit under vbp, which is
* 0.15 V at ss, 1.62 V, -20 C with R low. With all of R_B under M2 at K = 16,
* XM4 lost its headroom at slow_cold. The 15 units under M2 hold the core's
* loop gain near -0.5 (-1.6 with all of R_B between the gates), and their
* nodes keep the names that the start-up bench sets.
* M1 and M2 stay regular devices although the pair is LVT. The kit's LVT
* threshold mismatch is 5.46 mV um against 3.36 mV um, and LVT devices would
* need the cascode gates raised by about 0.1 V, for which XM4 has no room under
* vbp.
* XM3 and XM4 take their gates from the M1 gate and hold M1 at 0.14 to 0.17 V
* and M2 at 0.09 to 0.14 V of V_DS over the corners and crossings. At ss,
* 1.62 V, -20 C XM4 runs out of headroom under vbp, which moves gm*R_B by
* 0.5% against 1.98 V. They are LVT devices in the core's branches, which the
* regular XS1 and XS2 still cut in power-down.
* The vbn copy is three UP and three UN units at 15 uA, so the vbn diode has
* three times the area it had. The core takes 10 uA of the cell's 25 uA.
* The start-up injects into vbp while vbp - core_gate exceeds the threshold of
* XU2, which holds only while the core is off. In the normal state XU2 sits at
* least 0.5 V below its threshold over the corners, so the start-up draws no
* standing current.
* The UP devices are W=4 L=4, the unit of the stage's fixed loads, which they
* must match exactly to set the load current. L = 4 halves their gm against
* mismatch.
* The cut-off switches sit at the drains, so their drop leaves the loop alone
* and the sources of M1 and M2 stay at vssa in power-down. XC4 and XC5 keep
* the isolated pmos drains from being pumped above vdda at power-down.

.subckt bias_cgm vdda vssa pd vbn vbp

* power-down receiver
XIP   enable     pd         vdda       vdda  sky130_fd_pr__pfet_01v8     w=1    l=0.5  ad=0.29   as=0.29   pd=2.58  ps=2.58  $ long for low leakage
XIN   enable     pd         vssa       vssa  sky130_fd_pr__nfet_01v8     w=1    l=0.5  ad=0.29   as=0.29   pd=2.58  ps=2.58  $ long for low leakage

* pmos mirror
XP1   mirror_out vbp        vdda       vdda  sky130_fd_pr__pfet_01v8     w=4    l=4    ad=1.16   as=1.16   pd=8.58  ps=8.58  $ UP, 5 uA into the M1 branch
XP2   vbp        vbp        vdda       vdda  sky130_fd_pr__pfet_01v8     w=4    l=4    ad=1.16   as=1.16   pd=8.58  ps=8.58  $ UP diode, 5 uA of M2 sets vbp

* beta multiplier, K = 16
XM1   m1_drain   core_gate  vssa       vssa  sky130_fd_pr__nfet_01v8     w=7    l=1    ad=2.03   as=2.03   pd=14.58 ps=14.58 $ a pair finger's size and current
XM2A  m2_drain   m2_gate    src2       vssa  sky130_fd_pr__nfet_01v8     w=7    l=1    ad=2.03   as=2.03   pd=14.58 ps=14.58 $ one of sixteen M1 units
XM2B  m2_drain   m2_gate    src2       vssa  sky130_fd_pr__nfet_01v8     w=7    l=1    ad=2.03   as=2.03   pd=14.58 ps=14.58 $ one of sixteen M1 units
XM2C  m2_drain   m2_gate    src2       vssa  sky130_fd_pr__nfet_01v8     w=7    l=1    ad=2.03   as=2.03   pd=14.58 ps=14.58 $ one of sixteen M1 units
XM2D  m2_drain   m2_gate    src2       vssa  sky130_fd_pr__nfet_01v8     w=7    l=1    ad=2.03   as=2.03   pd=14.58 ps=14.58 $ one of sixteen M1 units
XM2E  m2_drain   m2_gate    src2       vssa  sky130_fd_pr__nfet_01v8     w=7    l=1    ad=2.03   as=2.03   pd=14.58 ps=14.58 $ one of sixteen M1 units
XM2F  m2_drain   m2_gate    src2       vssa  sky130_fd_pr__nfet_01v8     w=7    l=1    ad=2.03   as=2.03   pd=14.58 ps=14.58 $ one of sixteen M1 units
XM2G  m2_drain   m2_gate    src2       vssa  sky130_fd_pr__nfet_01v8     w=7    l=1    ad=2.03   as=2.03   pd=14.58 ps=14.58 $ one of sixteen M1 units
XM2H  m2_drain   m2_gate    src2       vssa  sky130_fd_pr__nfet_01v8     w=7    l=1    ad=2.03   as=2.03   pd=14.58 ps=14.58 $ one of sixteen M1 units
XM2I  m2_drain   m2_gate    src2       vssa  sky130_fd_pr__nfet_01v8     w=7    l=1    ad=2.03   as=2.03   pd=14.58 ps=14.58 $ one of sixteen M1 units
XM2J  m2_drain   m2_gate    src2       vssa  sky130_fd_pr__nfet_01v8     w=7    l=1    ad=2.03   as=2.03   pd=14.58 ps=14.58 $ one of sixteen M1 units
XM2K  m2_drain   m2_gate    src2       vssa  sky130_fd_pr__nfet_01v8     w=7    l=1    ad=2.03   as=2.03   pd=14.58 ps=14.58 $ one of sixteen M1 units
XM2L  m2_drain   m2_gate    src2       vssa  sky130_fd_pr__nfet_01v8     w=7    l=1    ad=2.03   as=2.03   pd=14.58 ps=14.58 $ one of sixteen M1 units
XM2M  m2_drain   m2_gate    src2       vssa  sky130_fd_pr__nfet_01v8     w=7    l=1    ad=2.03   as=2.03   pd=14.58 ps=14.58 $ one of sixteen M1 units
XM2N  m2_drain   m2_gate    src2       vssa  sky130_fd_pr__nfet_01v8     w=7    l=1    ad=2.03   as=2.03   pd=14.58 ps=14.58 $ one of sixteen M1 units
XM2O  m2_drain   m2_gate    src2       vssa  sky130_fd_pr__nfet_01v8     w=7    l=1    ad=2.03   as=2.03   pd=14.58 ps=14.58 $ one of sixteen M1 units
XM2P  m2_drain   m2_gate    src2       vssa  sky130_fd_pr__nfet_01v8     w=7    l=1    ad=2.03   as=2.03   pd=14.58 ps=14.58 $ one of sixteen M1 units

* drain cascodes
XM3   m2_gate    core_gate  m1_drain   vssa  sky130_fd_pr__nfet_01v8_lvt w=28   l=0.5  ad=8.12   as=8.12   pd=56.58 ps=56.58 $ wide LVT, leaves M1 0.14 to 0.17 V
XM4   m4_drain   core_gate  m2_drain   vssa  sky130_fd_pr__nfet_01v8_lvt w=28   l=0.5  ad=8.12   as=8.12   pd=56.58 ps=56.58 $ matched to XM3, same current

* R_B between the gates, 48.25 units
XRG1  core_gate  rg1        vssa             sky130_fd_pr__res_high_po w=2.85 l=2.3 $ R_U, 63.25 in all set 5 uA
XRG2  rg1        rg2        vssa             sky130_fd_pr__res_high_po w=2.85 l=2.3 $ R_U, 63.25 in all set 5 uA
XRG3  rg2        rg3        vssa             sky130_fd_pr__res_high_po w=2.85 l=2.3 $ R_U, 63.25 in all set 5 uA
XRG4  rg3        rg4        vssa             sky130_fd_pr__res_high_po w=2.85 l=2.3 $ R_U, 63.25 in all set 5 uA
XRG5  rg4        rg5        vssa             sky130_fd_pr__res_high_po w=2.85 l=2.3 $ R_U, 63.25 in all set 5 uA
XRG6  rg5        rg6        vssa             sky130_fd_pr__res_high_po w=2.85 l=2.3 $ R_U, 63.25 in all set 5 uA
XRG7  rg6        rg7        vssa             sky130_fd_pr__res_high_po w=2.85 l=2.3 $ R_U, 63.25 in all set 5 uA
XRG8  rg7        rg8        vssa             sky130_fd_pr__res_high_po w=2.85 l=2.3 $ R_U, 63.25 in all set 5 uA
XRG9  rg8        rg9        vssa             sky130_fd_pr__res_high_po w=2.85 l=2.3 $ R_U, 63.25 in all set 5 uA
XRG10 rg9        rg10       vssa             sky130_fd_pr__res_high_po w=2.85 l=2.3 $ R_U, 63.25 in all set 5 uA
XRG11 rg10       rg11       vssa             sky130_fd_pr__res_high_po w=2.85 l=2.3 $ R_U, 63.25 in all set 5 uA
XRG12 rg11       rg12       vssa             sky130_fd_pr__res_high_po w=2.85 l=2.3 $ R_U, 63.25 in all set 5 uA
XRG13 rg12       rg13       vssa             sky130_fd_pr__res_high_po w=2.85 l=2.3 $ R_U, 63.25 in all set 5 uA
XRG14 rg13       rg14       vssa             sky130_fd_pr__res_high_po w=2.85 l=2.3 $ R_U, 63.25 in all set 5 uA
XRG15 rg14       rg15       vssa             sky130_fd_pr__res_high_po w=2.85 l=2.3 $ R_U, 63.25 in all set 5 uA
XRG16 rg15       rg16       vssa             sky130_fd_pr__res_high_po w=2.85 l=2.3 $ R_U, 63.25 in all set 5 uA
XRG17 rg16       rg17       vssa             sky130_fd_pr__res_high_po w=2.85 l=2.3 $ R_U, 63.25 in all set 5 uA
XRG18 rg17       rg18       vssa             sky130_fd_pr__res_high_po w=2.85 l=2.3 $ R_U, 63.25 in all set 5 uA
XRG19 rg18       rg19       vssa             sky130_fd_pr__res_high_po w=2.85 l=2.3 $ R_U, 63.25 in all set 5 uA
XRG20 rg19       rg20       vssa             sky130_fd_pr__res_high_po w=2.85 l=2.3 $ R_U, 63.25 in all set 5 uA
XRG21 rg20       rg21       vssa             sky130_fd_pr__res_high_po w=2.85 l=2.3 $ R_U, 63.25 in all set 5 uA
XRG22 rg21       rg22       vssa             sky130_fd_pr__res_high_po w=2.85 l=2.3 $ R_U, 63.25 in all set 5 uA
XRG23 rg22       rg23       vssa             sky130_fd_pr__res_high_po w=2.85 l=2.3 $ R_U, 63.25 in all set 5 uA
XRG24 rg23       rg24       vssa             sky130_fd_pr__res_high_po w=2.85 l=2.3 $ R_U, 63.25 in all set 5 uA
XRG25 rg24       rg25       vssa             sky130_fd_pr__res_high_po w=2.85 l=2.3 $ R_U, 63.25 in all set 5 uA
XRG26 rg25       rg26       vssa             sky130_fd_pr__res_high_po w=2.85 l=2.3 $ R_U, 63.25 in all set 5 uA
XRG27 rg26       rg27       vssa             sky130_fd_pr__res_high_po w=2.85 l=2.3 $ R_U, 63.25 in all set 5 uA
XRG28 rg27       rg28       vssa             sky130_fd_pr__res_high_po w=2.85 l=2.3 $ R_U, 63.25 in all set 5 uA
XRG29 rg28       rg29       vssa             sky130_fd_pr__res_high_po w=2.85 l=2.3 $ R_U, 63.25 in all set 5 uA
XRG30 rg29       rg30       vssa             sky130_fd_pr__res_high_po w=2.85 l=2.3 $ R_U, 63.25 in all set 5 uA
XRG31 rg30       rg31       vssa             sky130_fd_pr__res_high_po w=2.85 l=2.3 $ R_U, 63.25 in all set 5 uA
XRG32 rg31       rg32       vssa             sky130_fd_pr__res_high_po w=2.85 l=2.3 $ R_U, 63.25 in all set 5 uA
XRG33 rg32       rg33       vssa             sky130_fd_pr__res_high_po w=2.85 l=2.3 $ R_U, 63.25 in all set 5 uA
XRG34 rg33       rg34       vssa             sky130_fd_pr__res_high_po w=2.85 l=2.3 $ R_U, 63.25 in all set 5 uA
XRG35 rg34       rg35       vssa             sky130_fd_pr__res_high_po w=2.85 l=2.3 $ R_U, 63.25 in all set 5 uA
XRG36 rg35       rg36       vssa             sky130_fd_pr__res_high_po w=2.85 l=2.3 $ R_U, 63.25 in all set 5 uA
XRG37 rg36       rg37       vssa             sky130_fd_pr__res_high_po w=2.85 l=2.3 $ R_U, 63.25 in all set 5 uA
XRG38 rg37       rg38       vssa             sky130_fd_pr__res_high_po w=2.85 l=2.3 $ R_U, 63.25 in all set 5 uA
XRG39 rg38       rg39       vssa             sky130_fd_pr__res_high_po w=2.85 l=2.3 $ R_U, 63.25 in all set 5 uA
XRG40 rg39       rg40       vssa             sky130_fd_pr__res_high_po w=2.85 l=2.3 $ R_U, 63.25 in all set 5 uA
XRG41 rg40       rg41       vssa             sky130_fd_pr__res_high_po w=2.85 l=2.3 $ R_U, 63.25 in all set 5 uA
XRG42 rg41       rg42       vssa             sky130_fd_pr__res_high_po w=2.85 l=2.3 $ R_U, 63.25 in all set 5 uA
XRG43 rg42       rg43       vssa             sky130_fd_pr__res_high_po w=2.85 l=2.3 $ R_U, 63.25 in all set 5 uA
XRG44 rg43       rg44       vssa             sky130_fd_pr__res_high_po w=2.85 l=2.3 $ R_U, 63.25 in all set 5 uA
XRG45 rg44       rg45       vssa             sky130_fd_pr__res_high_po w=2.85 l=2.3 $ R_U, 63.25 in all set 5 uA
XRG46 rg45       rg46       vssa             sky130_fd_pr__res_high_po w=2.85 l=2.3 $ R_U, 63.25 in all set 5 uA
XRG47 rg46       rg47       vssa             sky130_fd_pr__res_high_po w=2.85 l=2.3 $ R_U, 63.25 in all set 5 uA
XRG48 rg47       rg48       vssa             sky130_fd_pr__res_high_po w=2.85 l=2.3 $ R_U, 63.25 in all set 5 uA
XRTA  rg48       m2_gate    vssa             sky130_fd_pr__res_high_po w=2.85 l=2.3 $ quarter unit, four in parallel, centres the gain
XRTB  rg48       m2_gate    vssa             sky130_fd_pr__res_high_po w=2.85 l=2.3 $ quarter unit, four in parallel, centres the gain
XRTC  rg48       m2_gate    vssa             sky130_fd_pr__res_high_po w=2.85 l=2.3 $ quarter unit, four in parallel, centres the gain
XRTD  rg48       m2_gate    vssa             sky130_fd_pr__res_high_po w=2.85 l=2.3 $ quarter unit, four in parallel, centres the gain

* R_B under M2, 15 units
XRB1  src2       rb1        vssa             sky130_fd_pr__res_high_po w=2.85 l=2.3 $ R_U, 63.25 in all set 5 uA
XRB2  rb1        rb2        vssa             sky130_fd_pr__res_high_po w=2.85 l=2.3 $ R_U, 63.25 in all set 5 uA
XRB3  rb2        rb3        vssa             sky130_fd_pr__res_high_po w=2.85 l=2.3 $ R_U, 63.25 in all set 5 uA
XRB4  rb3        rb4        vssa             sky130_fd_pr__res_high_po w=2.85 l=2.3 $ R_U, 63.25 in all set 5 uA
XRB5  rb4        rb5        vssa             sky130_fd_pr__res_high_po w=2.85 l=2.3 $ R_U, 63.25 in all set 5 uA
XRB6  rb5        rb6        vssa             sky130_fd_pr__res_high_po w=2.85 l=2.3 $ R_U, 63.25 in all set 5 uA
XRB7  rb6        rb7        vssa             sky130_fd_pr__res_high_po w=2.85 l=2.3 $ R_U, 63.25 in all set 5 uA
XRB8  rb7        rb8        vssa             sky130_fd_pr__res_high_po w=2.85 l=2.3 $ R_U, 63.25 in all set 5 uA
XRB9  rb8        rb9        vssa             sky130_fd_pr__res_high_po w=2.85 l=2.3 $ R_U, 63.25 in all set 5 uA
XRB10 rb9        rb10       vssa             sky130_fd_pr__res_high_po w=2.85 l=2.3 $ R_U, 63.25 in all set 5 uA
XRB11 rb10       rb11       vssa             sky130_fd_pr__res_high_po w=2.85 l=2.3 $ R_U, 63.25 in all set 5 uA
XRB12 rb11       rb12       vssa             sky130_fd_pr__res_high_po w=2.85 l=2.3 $ R_U, 63.25 in all set 5 uA
XRB13 rb12       rb13       vssa             sky130_fd_pr__res_high_po w=2.85 l=2.3 $ R_U, 63.25 in all set 5 uA
XRB14 rb13       rb14       vssa             sky130_fd_pr__res_high_po w=2.85 l=2.3 $ R_U, 63.25 in all set 5 uA
XRB15 rb14       vssa       vssa             sky130_fd_pr__res_high_po w=2.85 l=2.3 $ R_U, 63.25 in all set 5 uA

* core cut-off
XS1   mirror_out enable     core_gate  vssa  sky130_fd_pr__nfet_01v8     w=4    l=0.5  ad=1.16   as=1.16   pd=8.58  ps=8.58  $ 20 mV at ss, long against leakage
XS2   vbp        enable     m4_drain   vssa  sky130_fd_pr__nfet_01v8     w=4    l=0.5  ad=1.16   as=1.16   pd=8.58  ps=8.58  $ 6 mV at most, long against leakage

* vbn output
XP3A  copy       vbp        vdda       vdda  sky130_fd_pr__pfet_01v8     w=4    l=4    ad=1.16   as=1.16   pd=8.58  ps=8.58  $ UP, one of three for 15 uA
XP3B  copy       vbp        vdda       vdda  sky130_fd_pr__pfet_01v8     w=4    l=4    ad=1.16   as=1.16   pd=8.58  ps=8.58  $ UP, one of three for 15 uA
XP3C  copy       vbp        vdda       vdda  sky130_fd_pr__pfet_01v8     w=4    l=4    ad=1.16   as=1.16   pd=8.58  ps=8.58  $ UP, one of three for 15 uA
XS3   copy       enable     vbn        vssa  sky130_fd_pr__nfet_01v8     w=12   l=0.5  ad=3.48   as=3.48   pd=24.58 ps=24.58 $ three of XS1 for 15 uA, 36 mV at ss
XN3A  vbn        vbn        vssa       vssa  sky130_fd_pr__nfet_01v8     w=4    l=2    ad=1.16   as=1.16   pd=8.58  ps=8.58  $ UN diode, one of three at 5 uA
XN3B  vbn        vbn        vssa       vssa  sky130_fd_pr__nfet_01v8     w=4    l=2    ad=1.16   as=1.16   pd=8.58  ps=8.58  $ UN diode, one of three at 5 uA
XN3C  vbn        vbn        vssa       vssa  sky130_fd_pr__nfet_01v8     w=4    l=2    ad=1.16   as=1.16   pd=8.58  ps=8.58  $ UN diode, one of three at 5 uA

* power-down clamps
XC1   vbp        enable     vdda       vdda  sky130_fd_pr__pfet_01v8     w=0.5  l=0.5  ad=0.145  as=0.145  pd=1.58  ps=1.58  $ small, leaks little when off
XC2   vbn        pd         vssa       vssa  sky130_fd_pr__nfet_01v8     w=0.5  l=0.5  ad=0.145  as=0.145  pd=1.58  ps=1.58  $ small, leaks little when off
XC3   core_gate  pd         vssa       vssa  sky130_fd_pr__nfet_01v8     w=0.5  l=0.5  ad=0.145  as=0.145  pd=1.58  ps=1.58  $ small, leaks little when off
XC4   copy       enable     vdda       vdda  sky130_fd_pr__pfet_01v8     w=0.5  l=0.5  ad=0.145  as=0.145  pd=1.58  ps=1.58  $ small, leaks little when off
XC5   mirror_out enable     vdda       vdda  sky130_fd_pr__pfet_01v8     w=0.5  l=0.5  ad=0.145  as=0.145  pd=1.58  ps=1.58  $ small, leaks little when off

* start-up
XK1   kick       core_gate  sense      vssa  sky130_fd_pr__nfet_01v8     w=1    l=1    ad=0.29   as=0.29   pd=2.58  ps=2.58  $ clears kick once the core gate is up
XK2   sense      up_sense   vssa       vssa  sky130_fd_pr__nfet_01v8     w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ weak at a half-way up_sense
XK3   kick       up_sense   vdda       vdda  sky130_fd_pr__pfet_01v8     w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ sets kick in ns, long against leakage
XK4   vbp        kick       start_src  vssa  sky130_fd_pr__nfet_01v8     w=0.5  l=1    ad=0.145  as=0.145  pd=1.58  ps=1.58  $ pulls vbp down in ns, pA when off
XK5   start_src  enable     vssa       vssa  sky130_fd_pr__nfet_01v8     w=1    l=0.5  ad=0.29   as=0.29   pd=2.58  ps=2.58  $ cut-off, carries only the kick

* mirror current sense
XU1   up_sense   vbp        vdda       vdda  sky130_fd_pr__pfet_01v8     w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ UP / 10, lifts up_sense in ns
XU2   up_sense   vbp        core_gate  vssa  sky130_fd_pr__nfet_01v8     w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ on only if vbp - core_gate > Vtn

.ends bias_cgm
