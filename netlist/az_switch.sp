*-------------------------------------------------------------------------------
* az_switch.sp -- auto-zero capacitors and gate-to-drain switches
*-------------------------------------------------------------------------------
* C_az is twenty-four units a side of the test-step capacitor C_T's 6.9 um square.
* The kit's MIM model adds a perimeter term and a width shift to the area
* term, so only capacitors built of one unit keep C_T/C_az at every
* capacitor corner.
*
* At vocm a gate of regular devices does not conduct at slow_cold, so the
* PMOS half is LVT and carries the on-resistance. Its well sits at vdda rather
* than at the signal, because in power-down the drains are pulled to vssa and a
* well at the drain would forward-bias and discharge the stored gate.

.subckt az_switch vdda vssa az inp inn gp gn dp dn

*-------------------------------------------------------------------------------
* Storage capacitors, bottom plate to the driving side
*-------------------------------------------------------------------------------
* The sides alternate by rows in the layout, so a gradient moves both alike.
xcp1   gp    inp   sky130_fd_pr__cap_mim_m3_1  w=6.9 l=6.9  $ C_T's unit, 0.1 pF, 24 give 2.4 pF, 9 x the eight-finger input at 24 dB
xcp2   gp    inp   sky130_fd_pr__cap_mim_m3_1  w=6.9 l=6.9  $ unit of C_az
xcp3   gp    inp   sky130_fd_pr__cap_mim_m3_1  w=6.9 l=6.9  $ unit of C_az
xcp4   gp    inp   sky130_fd_pr__cap_mim_m3_1  w=6.9 l=6.9  $ unit of C_az
xcp5   gp    inp   sky130_fd_pr__cap_mim_m3_1  w=6.9 l=6.9  $ unit of C_az
xcp6   gp    inp   sky130_fd_pr__cap_mim_m3_1  w=6.9 l=6.9  $ unit of C_az
xcp7   gp    inp   sky130_fd_pr__cap_mim_m3_1  w=6.9 l=6.9  $ unit of C_az
xcp8   gp    inp   sky130_fd_pr__cap_mim_m3_1  w=6.9 l=6.9  $ unit of C_az
xcp9   gp    inp   sky130_fd_pr__cap_mim_m3_1  w=6.9 l=6.9  $ unit of C_az
xcp10  gp    inp   sky130_fd_pr__cap_mim_m3_1  w=6.9 l=6.9  $ unit of C_az
xcp11  gp    inp   sky130_fd_pr__cap_mim_m3_1  w=6.9 l=6.9  $ unit of C_az
xcp12  gp    inp   sky130_fd_pr__cap_mim_m3_1  w=6.9 l=6.9  $ unit of C_az
xcp13  gp    inp   sky130_fd_pr__cap_mim_m3_1  w=6.9 l=6.9  $ unit of C_az
xcp14  gp    inp   sky130_fd_pr__cap_mim_m3_1  w=6.9 l=6.9  $ unit of C_az
xcp15  gp    inp   sky130_fd_pr__cap_mim_m3_1  w=6.9 l=6.9  $ unit of C_az
xcp16  gp    inp   sky130_fd_pr__cap_mim_m3_1  w=6.9 l=6.9  $ unit of C_az
xcp17  gp    inp   sky130_fd_pr__cap_mim_m3_1  w=6.9 l=6.9  $ unit of C_az
xcp18  gp    inp   sky130_fd_pr__cap_mim_m3_1  w=6.9 l=6.9  $ unit of C_az
xcp19  gp    inp   sky130_fd_pr__cap_mim_m3_1  w=6.9 l=6.9  $ unit of C_az
xcp20  gp    inp   sky130_fd_pr__cap_mim_m3_1  w=6.9 l=6.9  $ unit of C_az
xcp21  gp    inp   sky130_fd_pr__cap_mim_m3_1  w=6.9 l=6.9  $ unit of C_az
xcp22  gp    inp   sky130_fd_pr__cap_mim_m3_1  w=6.9 l=6.9  $ unit of C_az
xcp23  gp    inp   sky130_fd_pr__cap_mim_m3_1  w=6.9 l=6.9  $ unit of C_az
xcp24  gp    inp   sky130_fd_pr__cap_mim_m3_1  w=6.9 l=6.9  $ unit of C_az
xcn1   gn    inn   sky130_fd_pr__cap_mim_m3_1  w=6.9 l=6.9  $ matched to xcp1
xcn2   gn    inn   sky130_fd_pr__cap_mim_m3_1  w=6.9 l=6.9  $ unit of C_az
xcn3   gn    inn   sky130_fd_pr__cap_mim_m3_1  w=6.9 l=6.9  $ unit of C_az
xcn4   gn    inn   sky130_fd_pr__cap_mim_m3_1  w=6.9 l=6.9  $ unit of C_az
xcn5   gn    inn   sky130_fd_pr__cap_mim_m3_1  w=6.9 l=6.9  $ unit of C_az
xcn6   gn    inn   sky130_fd_pr__cap_mim_m3_1  w=6.9 l=6.9  $ unit of C_az
xcn7   gn    inn   sky130_fd_pr__cap_mim_m3_1  w=6.9 l=6.9  $ unit of C_az
xcn8   gn    inn   sky130_fd_pr__cap_mim_m3_1  w=6.9 l=6.9  $ unit of C_az
xcn9   gn    inn   sky130_fd_pr__cap_mim_m3_1  w=6.9 l=6.9  $ unit of C_az
xcn10  gn    inn   sky130_fd_pr__cap_mim_m3_1  w=6.9 l=6.9  $ unit of C_az
xcn11  gn    inn   sky130_fd_pr__cap_mim_m3_1  w=6.9 l=6.9  $ unit of C_az
xcn12  gn    inn   sky130_fd_pr__cap_mim_m3_1  w=6.9 l=6.9  $ unit of C_az
xcn13  gn    inn   sky130_fd_pr__cap_mim_m3_1  w=6.9 l=6.9  $ unit of C_az
xcn14  gn    inn   sky130_fd_pr__cap_mim_m3_1  w=6.9 l=6.9  $ unit of C_az
xcn15  gn    inn   sky130_fd_pr__cap_mim_m3_1  w=6.9 l=6.9  $ unit of C_az
xcn16  gn    inn   sky130_fd_pr__cap_mim_m3_1  w=6.9 l=6.9  $ unit of C_az
xcn17  gn    inn   sky130_fd_pr__cap_mim_m3_1  w=6.9 l=6.9  $ unit of C_az
xcn18  gn    inn   sky130_fd_pr__cap_mim_m3_1  w=6.9 l=6.9  $ unit of C_az
xcn19  gn    inn   sky130_fd_pr__cap_mim_m3_1  w=6.9 l=6.9  $ unit of C_az
xcn20  gn    inn   sky130_fd_pr__cap_mim_m3_1  w=6.9 l=6.9  $ unit of C_az
xcn21  gn    inn   sky130_fd_pr__cap_mim_m3_1  w=6.9 l=6.9  $ unit of C_az
xcn22  gn    inn   sky130_fd_pr__cap_mim_m3_1  w=6.9 l=6.9  $ unit of C_az
xcn23  gn    inn   sky130_fd_pr__cap_mim_m3_1  w=6.9 l=6.9  $ unit of C_az
xcn24  gn    inn   sky130_fd_pr__cap_mim_m3_1  w=6.9 l=6.9  $ unit of C_az

*-------------------------------------------------------------------------------
* Gate-to-own-drain transmission gates
*-------------------------------------------------------------------------------
xsp   gp    azb   dp    vdda  sky130_fd_pr__pfet_01v8_lvt w=1   l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 16 kohm at slow_cold, tau 32 ns on 2 pF
xsn   gn    azb   dn    vdda  sky130_fd_pr__pfet_01v8_lvt w=1   l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to xsp
xnp   gp    az    dp    vssa  sky130_fd_pr__nfet_01v8     w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ about the PMOS channel charge
xnn   gn    az    dn    vssa  sky130_fd_pr__nfet_01v8     w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ matched to xnp

*-------------------------------------------------------------------------------
* Local driver
*-------------------------------------------------------------------------------
xin   azb   az    vssa  vssa  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
xip   azb   az    vdda  vdda  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum inverter

.ends az_switch
