Bias start-up from the zero state and from the full state
* ------------------------------------------------------------------------------
* startup.sp -- bias start-up time from two initial states
* ------------------------------------------------------------------------------
* xzero starts with every node at 0 and xfull with every node at vdda, and pd
* is released at once. xref has its start-up gate held at 0 by a bench source
* and the nodesets put it in its normal state, so its meters give the final
* current without start-up. The injection current of each starting cell is
* read from a bench copy of its start-up device, driven by the voltages on the
* cell's own start-up gate, start-up source and vbp. bias_start_ns is printed
* only when both cells end within 1% and each start-up device then carries
* less than 1% of the UN current.

.include ../netlist/bias_cgm.sp

* supplies
Vdz    vddz   0      {vdd}
Vdf    vddf   0      {vdd}
Vdr    vddr   0      {vdd}
Vload  vload  0      {vdd}
Vhalf  half   0      {vdd/2}

* power-down pins
Vpd    pdsrc  0      pwl(0 {vdd} 0.1n {vdd} 0.3n 0)
Rpdz   pdsrc  pdz    2k
Rpdf   pdsrc  pdf    2k
Vpdr   pdr    0      0

* cells
xzero  vddz   0      pdz    vbnz   vbpz   bias_cgm
xfull  vddf   0      pdf    vbnf   vbpf   bias_cgm
xref   vddr   0      pdr    vbnr   vbpr   bias_cgm
Vkill  xref.kick     0      0

* meters at a fixed drain
Vmnz   mnz    0      {vdd/2}
Vmnf   mnf    0      {vdd/2}
Vmnr   mnr    0      {vdd/2}
Vmpz   mpz    0      {vdd/2}
Vmpf   mpf    0      {vdd/2}
Vmpr   mpr    0      {vdd/2}
Xmnz   mnz    vbnz   0      0      sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xmnf   mnf    vbnf   0      0      sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xmnr   mnr    vbnr   0      0      sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xmpz   mpz    vbpz   vload  vload  sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xmpf   mpf    vbpf   vload  vload  sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xmpr   mpr    vbpr   vload  vload  sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* gate loads, 35 UN and 23 UP besides the meters
Xlnz   half   vbnz   0      0      sky130_fd_pr__nfet_01v8 w=140 l=2
Xlnf   half   vbnf   0      0      sky130_fd_pr__nfet_01v8 w=140 l=2
Xlnr   half   vbnr   0      0      sky130_fd_pr__nfet_01v8 w=140 l=2
Xlpz   half   vbpz   vload  vload  sky130_fd_pr__pfet_01v8 w=92 l=2
Xlpf   half   vbpf   vload  vload  sky130_fd_pr__pfet_01v8 w=92 l=2
Xlpr   half   vbpr   vload  vload  sky130_fd_pr__pfet_01v8 w=92 l=2

* start-up device copies
Egz    gz     0      xzero.kick       0  1
Esz    sz     0      xzero.start_src  0  1
Edz    dz     0      vbpz             0  1
Vkz    dz     kz     0
Xkz    kz     gz     sz     0      sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
Egf    gf     0      xfull.kick       0  1
Esf    sf     0      xfull.start_src  0  1
Edf    df     0      vbpf             0  1
Vkf    df     kf     0
Xkf    kf     gf     sf     0      sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* zero state
.ic v(vbnz)=0 v(vbpz)=0 v(xzero.enable)=0 v(xzero.mirror_out)=0 v(xzero.core_gate)=0
.ic v(xzero.m2_drain)=0 v(xzero.src2)=0 v(xzero.rb1)=0 v(xzero.rb2)=0 v(xzero.rb3)=0 v(xzero.rb4)=0
.ic v(xzero.rb5)=0 v(xzero.rb6)=0 v(xzero.rb7)=0 v(xzero.rb8)=0 v(xzero.rb9)=0 v(xzero.rb10)=0
.ic v(xzero.rb11)=0 v(xzero.rb12)=0 v(xzero.rb13)=0 v(xzero.rb14)=0 v(xzero.copy)=0 v(xzero.kick)=0
.ic v(xzero.sense)=0 v(xzero.up_sense)=0 v(xzero.start_src)=0 v(xzero.m1_drain)=0 v(xzero.m4_drain)=0

* full state
.ic v(vbnf)={vdd} v(vbpf)={vdd} v(xfull.enable)={vdd} v(xfull.mirror_out)={vdd}
.ic v(xfull.core_gate)={vdd} v(xfull.m2_drain)={vdd} v(xfull.src2)={vdd} v(xfull.rb1)={vdd}
.ic v(xfull.rb2)={vdd} v(xfull.rb3)={vdd} v(xfull.rb4)={vdd} v(xfull.rb5)={vdd} v(xfull.rb6)={vdd}
.ic v(xfull.rb7)={vdd} v(xfull.rb8)={vdd} v(xfull.rb9)={vdd} v(xfull.rb10)={vdd} v(xfull.rb11)={vdd}
.ic v(xfull.rb12)={vdd} v(xfull.rb13)={vdd} v(xfull.rb14)={vdd} v(xfull.copy)={vdd}
.ic v(xfull.kick)={vdd} v(xfull.sense)={vdd} v(xfull.up_sense)={vdd} v(xfull.start_src)={vdd}
.ic v(xfull.m1_drain)={vdd} v(xfull.m4_drain)={vdd}

* reference in its normal state
.nodeset v(xref.core_gate)=0.69 v(vbpr)=0.5 v(vbnr)=0.69 v(xref.copy)=0.72

.save v(pdz) v(pdf) v(half) i(Vmnz) i(Vmpz) i(Vmnf) i(Vmpf) i(Vmnr) i(Vmpr) i(Vkz) i(Vkf)

* Gear integration, since trapezoidal ringing shows up as nA in the copied
* start-up current, far above its pA level.
.option method=gear

.control
tran 0.2n 3u

* error against the reference
let in_ref = -i(Vmnr)[0]
let ip_ref = i(Vmpr)[0]
let en = abs(i(Vmnz)/in_ref + 1)
let ep = abs(i(Vmpz)/ip_ref - 1)
let err_zero = 0.5*(en + ep + abs(en - ep))
let en = abs(i(Vmnf)/in_ref + 1)
let ep = abs(i(Vmpf)/ip_ref - 1)
let err_full = 0.5*(en + ep + abs(en - ep))
let last = length(time) - 1

* measures, preset so that a failed one shows
let release_zero = -1
let release_full = -1
let settle_zero = -1
let settle_full = -1
let kick_zero = 1
let kick_full = 1
meas tran release_zero when v(pdz)=v(half) fall=1
meas tran release_full when v(pdf)=v(half) fall=1
meas tran settle_zero when err_zero=0.01 cross=last
meas tran settle_full when err_full=0.01 cross=last
meas tran kick_zero avg i(Vkz) from=2.8u to=3u
meas tran kick_full avg i(Vkf) from=2.8u to=3u

* figures
* A cell that is not within 1% of the reference with its start-up off by the
* end of the window has not started, and the whole window is printed as its
* start-up time, which fails the row.
let released = release_zero gt 0 and release_full gt 0
let ran = settle_zero gt 0 and settle_full gt 0
let settled = err_zero[last] lt 0.01 and err_full[last] lt 0.01 and in_ref gt 1u
let quiet = abs(kick_zero) lt 0.01*in_ref and abs(kick_full) lt 0.01*in_ref
if released and ran and settled and quiet
  let bias_start_zero_ns = 1e9*(settle_zero - release_zero)
  let bias_start_full_ns = 1e9*(settle_full - release_full)
  let bias_start_ns = bias_start_zero_ns
  if bias_start_full_ns gt bias_start_ns
    let bias_start_ns = bias_start_full_ns
  end
  print bias_start_zero_ns bias_start_full_ns bias_start_ns
else
  if released
    let bias_start_ns = 1e9*(time[last] - release_zero)
    echo not started within the window: settled $&settled start-up off $&quiet
    print bias_start_ns
  else
    echo start-up not judged: the power-down release was not found
  end
end
.endc

.end
