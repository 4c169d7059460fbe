lomar-vga linearity bench: 24 dB transfer over 600 mVpp out
*-------------------------------------------------------------------------------
* linearity.sp -- DC transfer nonlinearity at 24 dB
*-------------------------------------------------------------------------------
* After auto-zero on the dark level the input steps through five levels that
* take the output to -300, -150, 0, +150 and +300 mV. The nonlinearity is the
* largest departure of the middle three from the line through the two ends,
* over the 600 mV span.

.include ../netlist/lomar_vga.sp

.param vddd   = 1.8
.param t_on   = 200n
.param t_az   = {t_on + 1u}
.param t_lev  = 700n
.param t_one  = {t_az + 300n}
.param t_stop = {t_one + 5*t_lev}
.param v_fs   = 18.75m

vdda vdda 0 {vdd}
vssa vssa 0 0

*-------------------------------------------------------------------------------
* Logic pins: 200 ps edges through 2 kohm
*-------------------------------------------------------------------------------
vpd  pd_s  0 pwl(0 {vddd} {t_on} {vddd} {t_on + 200p} 0)
vaz1 az1_s 0 pwl(0 0 {t_on} 0 {t_on + 200p} {vddd} {t_az} {vddd} {t_az + 200p} 0)
vaz2 az2_s 0 pwl(0 0 {t_on} 0 {t_on + 200p} {vddd} {t_az + 62.5n} {vddd} {t_az + 62.7n} 0)
vg1  g1_s  0 {vddd}
vg0  g0_s  0 {vddd}
vte  te_s  0 0
vts  ts_s  0 0
rpd  pd_s  pd  2k
raz1 az1_s az1 2k
raz2 az2_s az2 2k
rg1  g1_s  g1  2k
rg0  g0_s  g0  2k
rte  te_s  tst_en 2k
rts  ts_s  tst_step 2k

*-------------------------------------------------------------------------------
* TIA staircase around the 0.9 V, 30 mV dark point
*-------------------------------------------------------------------------------
vstair stair 0 pwl(0 0
+ {t_one}           0         {t_one + 10n}           {-v_fs}
+ {t_one + t_lev}   {-v_fs}   {t_one + t_lev + 10n}   {-v_fs/2}
+ {t_one + 2*t_lev} {-v_fs/2} {t_one + 2*t_lev + 10n} 0
+ {t_one + 3*t_lev} 0         {t_one + 3*t_lev + 10n} {v_fs/2}
+ {t_one + 4*t_lev} {v_fs/2}  {t_one + 4*t_lev + 10n} {v_fs})
btp tiap 0 v = 0.915 + 0.5*v(stair)
btn tian 0 v = 0.885 - 0.5*v(stair)
rtp tiap inp 5k
rtn tian inn 5k

xdut vdda vssa inp inn outp outn pd az1 az2 g1 g0 tst_en tst_step lomar_vga
cadp outp vssa 1p
cadn outn vssa 1p

.save v(outp) v(outn) v(time_one) v(time_level)
.tran 1n {t_stop} 0 5n

* The staircase times reach .control through these bench-only nodes.
vtime_one   time_one   0 {t_one}
vtime_level time_level 0 {t_lev}

.control
run
let t_one = v(time_one)[0]
let t_lev = v(time_level)[0]
let level = 1
while level <= 5
  let to = t_one + level*t_lev - 20n
  let from = to - 180n
  meas tran outp_level avg v(outp) from=$&from to=$&to
  meas tran outn_level avg v(outn) from=$&from to=$&to
  let out_{$&level} = outp_level - outn_level
  let level = level + 1
end
let span = out_5 - out_1
let dev_2 = abs(out_2 - (out_1 + 0.25*span))
let dev_3 = abs(out_3 - (out_1 + 0.50*span))
let dev_4 = abs(out_4 - (out_1 + 0.75*span))
let worst = dev_2
if dev_3 > worst
  let worst = dev_3
end
if dev_4 > worst
  let worst = dev_4
end
let span_mv = 1000*span
let nonlin_pct = 100*worst/abs(span)
print span_mv nonlin_pct
quit
.endc

.end
