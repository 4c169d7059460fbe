lomar-vga supply bench: active and power-down current
*-------------------------------------------------------------------------------
* supply.sp -- supply current, amplifying phase and power-down
*-------------------------------------------------------------------------------
* Both currents come from one transient, because a failed operating point
* would silently fall back to a transient one and could leave a node floating.

.include ../netlist/lomar_vga.sp

.param vddd   = 1.8
.param t_on   = 200n
.param t_az   = {t_on + 1u}
.param t_off  = {t_on + 3u}
.param t_stop = {t_off + 6u}

vdda vdda 0 {vdd}
vssa vssa 0 0

*-------------------------------------------------------------------------------
* Logic pins: 200 ps edges through 2 kohm
*-------------------------------------------------------------------------------
vpd  pd_s  0 pwl(0 {vddd} {t_on} {vddd} {t_on + 200p} 0 {t_off} 0 {t_off + 200p} {vddd})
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
* TIA at 0.9 V with the dark level, ADC load
*-------------------------------------------------------------------------------
vtp tiap 0 0.915
vtn tian 0 0.885
rtp tiap inp 5k
rtn tian inn 5k
xdut vdda vssa inp inn outp outn pd az1 az2 g1 g0 tst_en tst_step lomar_vga
cadp outp vssa 1p
cadn outn vssa 1p

.save i(vdda) v(time_off) v(time_stop)
.tran 1n {t_stop} 0 10n

* The window times reach .control through these bench-only nodes.
vtime_off  time_off  0 {t_off}
vtime_stop time_stop 0 {t_stop}

.control
run
let active_to = v(time_off)[0] - 100n
let active_from = active_to - 900n
let off_to = v(time_stop)[0]
let off_from = off_to - 2u
meas tran idd_active avg i(vdda) from=$&active_from to=$&active_to
meas tran idd_pd     avg i(vdda) from=$&off_from to=$&off_to
let idd_active_ua = -1e6*idd_active
let idd_pd_ua = -1e6*idd_pd
print idd_active_ua idd_pd_ua
quit
.endc

.end
