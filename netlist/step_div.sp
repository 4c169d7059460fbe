* ------------------------------------------------------------------------------
* step_div.sp -- vocm divider and test step injection
* ------------------------------------------------------------------------------
* The string holds 30 R_D units, so vocm sits at 18/30 of vdda and the test taps
* at 2/30 and 4/30 (vdda/15 and 2 vdda/15). Each plate swings by vdda/15, which
* is 11.2 mV at the input at 1.8 V, (2 vdda/15) C_T/(C_az + C_gi). The gate's own
* capacitance divides the injected and an input step alike, so it drops out.
* XDC holds vocm against charge coupled in from the loads, and is as large as
* the 300 ns settling from power-down release allows.

.subckt step_div vdda vssa pd tst_en tst_step vocm ctp ctn

* power-down buffer
XIP1  enable      pd          vdda        vdda  sky130_fd_pr__pfet_01v8   w=1    l=0.5  ad=0.29   as=0.29   pd=2.58  ps=2.58  $ long for low leakage
XIN1  enable      pd          vssa        vssa  sky130_fd_pr__nfet_01v8   w=0.5  l=0.5  ad=0.145  as=0.145  pd=1.58  ps=1.58  $ long for low leakage
XIP2  divider_off enable      vdda        vdda  sky130_fd_pr__pfet_01v8   w=1    l=0.5  ad=0.29   as=0.29   pd=2.58  ps=2.58  $ long for low leakage
XIN2  divider_off enable      vssa        vssa  sky130_fd_pr__nfet_01v8   w=0.5  l=0.5  ad=0.145  as=0.145  pd=1.58  ps=1.58  $ long for low leakage

* divider switch
XPS   string_top  divider_off vdda        vdda  sky130_fd_pr__pfet_01v8   w=40   l=0.5  ad=11.6   as=11.6   pd=80.58 ps=80.58 $ 240 ohm, vocm 0.25 % low, pA off

* divider, 30 units
XR1   vssa        d1          vssa               sky130_fd_pr__res_high_po w=1.41 l=12.7 $ R_D, 30 set 18 uA at 1.8 V
XR2   d1          tap_low     vssa               sky130_fd_pr__res_high_po w=1.41 l=12.7 $ R_D, 30 set 18 uA at 1.8 V
XR3   tap_low     d3          vssa               sky130_fd_pr__res_high_po w=1.41 l=12.7 $ R_D, 30 set 18 uA at 1.8 V
XR4   d3          tap_high    vssa               sky130_fd_pr__res_high_po w=1.41 l=12.7 $ R_D, 30 set 18 uA at 1.8 V
XR5   tap_high    d5          vssa               sky130_fd_pr__res_high_po w=1.41 l=12.7 $ R_D, 30 set 18 uA at 1.8 V
XR6   d5          d6          vssa               sky130_fd_pr__res_high_po w=1.41 l=12.7 $ R_D, 30 set 18 uA at 1.8 V
XR7   d6          d7          vssa               sky130_fd_pr__res_high_po w=1.41 l=12.7 $ R_D, 30 set 18 uA at 1.8 V
XR8   d7          d8          vssa               sky130_fd_pr__res_high_po w=1.41 l=12.7 $ R_D, 30 set 18 uA at 1.8 V
XR9   d8          d9          vssa               sky130_fd_pr__res_high_po w=1.41 l=12.7 $ R_D, 30 set 18 uA at 1.8 V
XR10  d9          d10         vssa               sky130_fd_pr__res_high_po w=1.41 l=12.7 $ R_D, 30 set 18 uA at 1.8 V
XR11  d10         d11         vssa               sky130_fd_pr__res_high_po w=1.41 l=12.7 $ R_D, 30 set 18 uA at 1.8 V
XR12  d11         d12         vssa               sky130_fd_pr__res_high_po w=1.41 l=12.7 $ R_D, 30 set 18 uA at 1.8 V
XR13  d12         d13         vssa               sky130_fd_pr__res_high_po w=1.41 l=12.7 $ R_D, 30 set 18 uA at 1.8 V
XR14  d13         d14         vssa               sky130_fd_pr__res_high_po w=1.41 l=12.7 $ R_D, 30 set 18 uA at 1.8 V
XR15  d14         d15         vssa               sky130_fd_pr__res_high_po w=1.41 l=12.7 $ R_D, 30 set 18 uA at 1.8 V
XR16  d15         d16         vssa               sky130_fd_pr__res_high_po w=1.41 l=12.7 $ R_D, 30 set 18 uA at 1.8 V
XR17  d16         d17         vssa               sky130_fd_pr__res_high_po w=1.41 l=12.7 $ R_D, 30 set 18 uA at 1.8 V
XR18  d17         vocm        vssa               sky130_fd_pr__res_high_po w=1.41 l=12.7 $ R_D, 30 set 18 uA at 1.8 V
XR19  vocm        d19         vssa               sky130_fd_pr__res_high_po w=1.41 l=12.7 $ R_D, 30 set 18 uA at 1.8 V
XR20  d19         d20         vssa               sky130_fd_pr__res_high_po w=1.41 l=12.7 $ R_D, 30 set 18 uA at 1.8 V
XR21  d20         d21         vssa               sky130_fd_pr__res_high_po w=1.41 l=12.7 $ R_D, 30 set 18 uA at 1.8 V
XR22  d21         d22         vssa               sky130_fd_pr__res_high_po w=1.41 l=12.7 $ R_D, 30 set 18 uA at 1.8 V
XR23  d22         d23         vssa               sky130_fd_pr__res_high_po w=1.41 l=12.7 $ R_D, 30 set 18 uA at 1.8 V
XR24  d23         d24         vssa               sky130_fd_pr__res_high_po w=1.41 l=12.7 $ R_D, 30 set 18 uA at 1.8 V
XR25  d24         d25         vssa               sky130_fd_pr__res_high_po w=1.41 l=12.7 $ R_D, 30 set 18 uA at 1.8 V
XR26  d25         d26         vssa               sky130_fd_pr__res_high_po w=1.41 l=12.7 $ R_D, 30 set 18 uA at 1.8 V
XR27  d26         d27         vssa               sky130_fd_pr__res_high_po w=1.41 l=12.7 $ R_D, 30 set 18 uA at 1.8 V
XR28  d27         d28         vssa               sky130_fd_pr__res_high_po w=1.41 l=12.7 $ R_D, 30 set 18 uA at 1.8 V
XR29  d28         d29         vssa               sky130_fd_pr__res_high_po w=1.41 l=12.7 $ R_D, 30 set 18 uA at 1.8 V
XR30  d29         string_top  vssa               sky130_fd_pr__res_high_po w=1.41 l=12.7 $ R_D, 30 set 18 uA at 1.8 V

* vocm hold
XDC   vssa        vocm        vssa        vssa  sky130_fd_pr__nfet_01v8   w=20   l=8    ad=5.8    as=5.8    pd=40.58 ps=40.58 $ 1.3 pF, 300 ns settling with R_th

* test logic
XIP3  enable_b    tst_en      vdda        vdda  sky130_fd_pr__pfet_01v8   w=1    l=0.5  ad=0.29   as=0.29   pd=2.58  ps=2.58  $ long for low leakage
XIN3  enable_b    tst_en      vssa        vssa  sky130_fd_pr__nfet_01v8   w=0.5  l=0.5  ad=0.145  as=0.145  pd=1.58  ps=1.58  $ long for low leakage
XIP4  step_b      tst_step    vdda        vdda  sky130_fd_pr__pfet_01v8   w=1    l=0.5  ad=0.29   as=0.29   pd=2.58  ps=2.58  $ long for low leakage
XIN4  step_b      tst_step    vssa        vssa  sky130_fd_pr__nfet_01v8   w=0.5  l=0.5  ad=0.145  as=0.145  pd=1.58  ps=1.58  $ long for low leakage

* select_a = tst_en and not tst_step
XPA1  nor_a       enable_b    vdda        vdda  sky130_fd_pr__pfet_01v8   w=2    l=0.5  ad=0.58   as=0.58   pd=4.58  ps=4.58  $ series pair, twice the inverter
XPA2  select_a    tst_step    nor_a       vdda  sky130_fd_pr__pfet_01v8   w=2    l=0.5  ad=0.58   as=0.58   pd=4.58  ps=4.58  $ series pair, twice the inverter
XNA1  select_a    enable_b    vssa        vssa  sky130_fd_pr__nfet_01v8   w=0.5  l=0.5  ad=0.145  as=0.145  pd=1.58  ps=1.58  $ long for low leakage
XNA2  select_a    tst_step    vssa        vssa  sky130_fd_pr__nfet_01v8   w=0.5  l=0.5  ad=0.145  as=0.145  pd=1.58  ps=1.58  $ long for low leakage

* select_b = tst_en and tst_step
XPB1  nor_b       enable_b    vdda        vdda  sky130_fd_pr__pfet_01v8   w=2    l=0.5  ad=0.58   as=0.58   pd=4.58  ps=4.58  $ series pair, twice the inverter
XPB2  select_b    step_b      nor_b       vdda  sky130_fd_pr__pfet_01v8   w=2    l=0.5  ad=0.58   as=0.58   pd=4.58  ps=4.58  $ series pair, twice the inverter
XNB1  select_b    enable_b    vssa        vssa  sky130_fd_pr__nfet_01v8   w=0.5  l=0.5  ad=0.145  as=0.145  pd=1.58  ps=1.58  $ long for low leakage
XNB2  select_b    step_b      vssa        vssa  sky130_fd_pr__nfet_01v8   w=0.5  l=0.5  ad=0.145  as=0.145  pd=1.58  ps=1.58  $ long for low leakage

* bottom-plate switches
XGP   plate_p     enable_b    vssa        vssa  sky130_fd_pr__nfet_01v8   w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ 1 kohm, plate settles in ns
XGN   plate_n     enable_b    vssa        vssa  sky130_fd_pr__nfet_01v8   w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ 1 kohm, plate settles in ns
XLP   plate_p     select_a    tap_low     vssa  sky130_fd_pr__nfet_01v8   w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ 1 kohm, plate settles in ns
XHN   plate_n     select_a    tap_high    vssa  sky130_fd_pr__nfet_01v8   w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ 1 kohm, plate settles in ns
XHP   plate_p     select_b    tap_high    vssa  sky130_fd_pr__nfet_01v8   w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ 1 kohm, plate settles in ns
XLN   plate_n     select_b    tap_low     vssa  sky130_fd_pr__nfet_01v8   w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ 1 kohm, plate settles in ns

* step capacitors, C_T
XCP   ctp         plate_p     sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9  $ 0.1 pF, about C_az/20, a step of vdda/160 at the input
XCN   ctn         plate_n     sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9  $ 0.1 pF, about C_az/20, a step of vdda/160 at the input
CBP   plate_p     vssa        3f  $ estimate, m3 bottom plate to substrate
CBN   plate_n     vssa        3f  $ estimate, m3 bottom plate to substrate

.ends step_div
