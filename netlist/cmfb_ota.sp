*-------------------------------------------------------------------------------
* cmfb_ota.sp -- five-transistor CMFB amplifier, diode loads
*-------------------------------------------------------------------------------
* Both PMOS are diode-connected, so the pair steers its whole tail. With a
* mirror load the sense-side drain would force equal currents and the loop
* could not pull the loads below half their CMFB current. vcmfb is the
* vocm-side diode and sets the CMFB part of both stage loads, so a high output
* common mode lowers that current and the loop is negative. vcmfb is a low
* impedance node, so the stage output is the loop's only slow pole.

.subckt cmfb_ota vdda vssa pd cm vocm vbn vcmfb

*-------------------------------------------------------------------------------
* Sense pair and tail
*-------------------------------------------------------------------------------
xms1  dsen  cm    tail  vssa  sky130_fd_pr__nfet_01v8  w=5  l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ two units near weak inversion, low Vgs for headroom at 0.97 V
xms2  dsen  cm    tail  vssa  sky130_fd_pr__nfet_01v8  w=5  l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ unit of xms
xmr1  vcmfb vocm  tail  vssa  sky130_fd_pr__nfet_01v8  w=5  l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ matched to xms, common centroid
xmr2  vcmfb vocm  tail  vssa  sky130_fd_pr__nfet_01v8  w=5  l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ unit of xmr
xmt   tail  vbn   vssa  vssa  sky130_fd_pr__nfet_01v8  w=8  l=2   ad=2.32 as=2.32 pd=16.58 ps=16.58 $ two UN, 10 uA

*-------------------------------------------------------------------------------
* Diode loads
*-------------------------------------------------------------------------------
xds1  dsen  dsen  vdda  vdda  sky130_fd_pr__pfet_01v8  w=5  l=1   ad=1.45 as=1.45 pd=10.58 ps=10.58 $ matched to xdr, common centroid
xds2  dsen  dsen  vdda  vdda  sky130_fd_pr__pfet_01v8  w=5  l=1   ad=1.45 as=1.45 pd=10.58 ps=10.58 $ unit of xds
xdr1  vcmfb vcmfb vdda  vdda  sky130_fd_pr__pfet_01v8  w=5  l=1   ad=1.45 as=1.45 pd=10.58 ps=10.58 $ two units wide for low Vsg, keep xmr saturated at slow_cold
xdr2  vcmfb vcmfb vdda  vdda  sky130_fd_pr__pfet_01v8  w=5  l=1   ad=1.45 as=1.45 pd=10.58 ps=10.58 $ unit of xdr

*-------------------------------------------------------------------------------
* Power-down
*-------------------------------------------------------------------------------
* vcmfb is pulled to vdda so the CMFB part of the loads is cut with the tail.
xin   pdb   pd    vssa  vssa  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
xip   pdb   pd    vdda  vdda  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum inverter
xpu   vcmfb pdb   vdda  vdda  sky130_fd_pr__pfet_01v8  w=1    l=0.5  ad=0.29 as=0.29 pd=2.58 ps=2.58     $ small, off in the active state

.ends cmfb_ota
