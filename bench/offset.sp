lomar-vga offset bench: residual offset after auto-zero at 24 dB
*-------------------------------------------------------------------------------
* offset.sp -- residual offset and stage output common mode
*-------------------------------------------------------------------------------
* One 24 dB frame with the dark level held, then a known input step. The
* residual output before the step, divided by the gain the step measures, is
* the input-referred offset. No offset is printed while either stage's output
* common mode sits more than 50 mV from vocm, because a CM loop that has run
* out of range gives a wrong gain and a wrong offset.

.include ../netlist/lomar_vga.sp

.param vddd   = 1.8
.param t_on   = 200n
.param t_az1  = {t_on + 1u}
.param t_az2  = {t_az1 + 62.5n}
.param t_step = {t_on + 2.5u}
.param t_stop = {t_on + 4.5u}
.param v_step = 9.4m

*-------------------------------------------------------------------------------
* Supplies
*-------------------------------------------------------------------------------
vdda vdda 0 {vdd}
vssa vssa 0 0

*-------------------------------------------------------------------------------
* Logic pins: 200 ps edges through 2 kohm
*-------------------------------------------------------------------------------
vpd  pd_s  0 pwl(0 {vddd} {t_on} {vddd} {t_on + 200p} 0)
vaz1 az1_s 0 pwl(0 0 {t_on} 0 {t_on + 200p} {vddd} {t_az1} {vddd} {t_az1 + 200p} 0)
vaz2 az2_s 0 pwl(0 0 {t_on} 0 {t_on + 200p} {vddd} {t_az2} {vddd} {t_az2 + 200p} 0)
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
* TIA: 0.9 V common mode, 30 mV dark level, one step, 5 kohm a side
*-------------------------------------------------------------------------------
vtp tiap 0 pwl(0 0.915 {t_step} 0.915 {t_step + 10n} {0.915 + v_step/2})
vtn tian 0 pwl(0 0.885 {t_step} 0.885 {t_step + 10n} {0.885 - v_step/2})
rtp tiap inp 5k
rtn tian inn 5k

*-------------------------------------------------------------------------------
* Amplifier and ADC load
*-------------------------------------------------------------------------------
xdut vdda vssa inp inn outp outn pd az1 az2 g1 g0 tst_en tst_step lomar_vga
cadp outp vssa 1p
cadn outn vssa 1p

.save v(outp) v(outn) v(inp) v(inn) v(xdut.o1p) v(xdut.o1n) v(xdut.vocm) v(time_zero) v(time_stop)
.tran 1n {t_stop} 0 5n

*-------------------------------------------------------------------------------
* Measures
*-------------------------------------------------------------------------------
* The window times reach .control through these bench-only nodes.
vtime_zero time_zero 0 {t_step}
vtime_stop time_stop 0 {t_stop}

.control
run
let zero_to = v(time_zero)[0] - 50n
let zero_from = zero_to - 350n
let step_to = v(time_stop)[0] - 50n
let step_from = step_to - 350n
meas tran outp_zero avg v(outp)      from=$&zero_from to=$&zero_to
meas tran outn_zero avg v(outn)      from=$&zero_from to=$&zero_to
meas tran inp_zero  avg v(inp)       from=$&zero_from to=$&zero_to
meas tran inn_zero  avg v(inn)       from=$&zero_from to=$&zero_to
meas tran one_p     avg v(xdut.o1p)  from=$&zero_from to=$&zero_to
meas tran one_n     avg v(xdut.o1n)  from=$&zero_from to=$&zero_to
meas tran vocm_avg  avg v(xdut.vocm) from=$&zero_from to=$&zero_to
meas tran outp_step avg v(outp)      from=$&step_from to=$&step_to
meas tran outn_step avg v(outn)      from=$&step_from to=$&step_to
meas tran inp_step  avg v(inp)       from=$&step_from to=$&step_to
meas tran inn_step  avg v(inn)       from=$&step_from to=$&step_to

let vod_zero = outp_zero - outn_zero
let vod_step = outp_step - outn_step
let vid_zero = inp_zero - inn_zero
let vid_step = inp_step - inn_step
let gain = (vod_step - vod_zero)/(vid_step - vid_zero)
let gain_db = 20*log10(gain)
let cm_one = 0.5*(one_p + one_n) - vocm_avg
let cm_two = 0.5*(outp_zero + outn_zero) - vocm_avg
let cm_error_mv = 1000*abs(cm_one)
if abs(cm_two) > abs(cm_one)
  let cm_error_mv = 1000*abs(cm_two)
end
print gain_db cm_error_mv
if cm_error_mv < 50
  let offset_mv = 1000*vod_zero/gain
  print offset_mv
else
  echo "no offset: a stage output common mode is more than 50 mV from vocm"
end
quit
.endc

.end
