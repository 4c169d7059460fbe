lomar-vga droop bench: bypass frames 1 ms and 10 ms after auto-zero
*-------------------------------------------------------------------------------
* droop.sp -- stored charge after long holds, auto-zero bypassed
*-------------------------------------------------------------------------------
* One 24 dB auto-zero frame, then two bypass frames 1 ms and 10 ms after
* stage two's release. pd stays low between them, as the sequencer keeps it
* while tm_az_bypass is high, and the switches stay open. Each frame has the
* same LED step. The gate common mode and the output before each step show what
* the off switches' leakage has done to the stored charge.
* The time step grows to 20 us in the holds, so the measures interpolate at one
* time each rather than average over windows that may hold no time point.

.include ../netlist/lomar_vga.sp

.param vddd    = 1.8
.param t_on    = 200n
.param t_az1   = {t_on + 1u}
.param t_az2   = {t_az1 + 62.5n}
.param t_led0  = {t_az2 + 62.5n}
.param t_led1  = {t_az2 + 1m}
.param t_led2  = {t_az2 + 10m}
.param t_led   = 1u
.param t_stop  = {t_led2 + 1.2u}
.param v_step  = 9.4m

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
* TIA: 0.9 V common mode, 30 mV dark level, one LED step a frame
*-------------------------------------------------------------------------------
vled led 0 pwl(0 0
+ {t_led0} 0 {t_led0 + 10n} {v_step} {t_led0 + t_led} {v_step} {t_led0 + t_led + 10n} 0
+ {t_led1} 0 {t_led1 + 10n} {v_step} {t_led1 + t_led} {v_step} {t_led1 + t_led + 10n} 0
+ {t_led2} 0 {t_led2 + 10n} {v_step} {t_led2 + t_led} {v_step} {t_led2 + t_led + 10n} 0)
btp tiap 0 v = 0.915 + 0.5*v(led)
btn tian 0 v = 0.885 - 0.5*v(led)
rtp tiap inp 5k
rtn tian inn 5k

*-------------------------------------------------------------------------------
* Amplifier and ADC load
*-------------------------------------------------------------------------------
xdut vdda vssa inp inn outp outn pd az1 az2 g1 g0 tst_en tst_step lomar_vga
cadp outp vssa 1p
cadn outn vssa 1p

.save v(outp) v(outn) v(inp) v(inn) v(xdut.g1p) v(xdut.g1n) v(xdut.g2p) v(xdut.g2n)
+ v(time_led0) v(time_led1) v(time_led2) v(time_on)
.tran 1n {t_stop} 0 20u

* The frame times reach .control through these bench-only nodes.
vtime_led0 time_led0 0 {t_led0}
vtime_led1 time_led1 0 {t_led1}
vtime_led2 time_led2 0 {t_led2}
vtime_on   time_on   0 {t_led}

*-------------------------------------------------------------------------------
* Measures, one set a frame
*-------------------------------------------------------------------------------
.control
set num_threads=1
run
let t_on = v(time_on)[0]
let frame = 0
while frame <= 2
  let led = v(time_led{$&frame})[0]
  let base_at = led - 20n
  let final_at = led + t_on - 50n
  meas tran outp_base find v(outp) at=$&base_at
  meas tran outn_base find v(outn) at=$&base_at
  meas tran inp_base find v(inp) at=$&base_at
  meas tran inn_base find v(inn) at=$&base_at
  meas tran g1p_base find v(xdut.g1p) at=$&base_at
  meas tran g1n_base find v(xdut.g1n) at=$&base_at
  meas tran g2p_base find v(xdut.g2p) at=$&base_at
  meas tran g2n_base find v(xdut.g2n) at=$&base_at
  meas tran outp_final find v(outp) at=$&final_at
  meas tran outn_final find v(outn) at=$&final_at
  meas tran inp_final find v(inp) at=$&final_at
  meas tran inn_final find v(inn) at=$&final_at
  let vod_base = outp_base - outn_base
  let gain_{$&frame} = (outp_final - outn_final - vod_base)/(inp_final - inn_final - inp_base + inn_base)
  let base_{$&frame} = vod_base
  let one_{$&frame} = 0.5*(g1p_base + g1n_base)
  let two_{$&frame} = 0.5*(g2p_base + g2n_base)
  let frame = frame + 1
end
let gain_db_az = 20*log10(gain_0)
let gain_db_1ms = 20*log10(gain_1)
let gain_db_10ms = 20*log10(gain_2)
let gate_one_mv_1ms = 1000*(one_0 - one_1)
let gate_one_mv_10ms = 1000*(one_0 - one_2)
let gate_two_mv_1ms = 1000*(two_0 - two_1)
let gate_two_mv_10ms = 1000*(two_0 - two_2)
let offset_mv_az = 1000*base_0/gain_0
let offset_mv_1ms = 1000*base_1/gain_1
let offset_mv_10ms = 1000*base_2/gain_2
print gain_db_az gain_db_1ms gain_db_10ms
print gate_one_mv_1ms gate_one_mv_10ms gate_two_mv_1ms gate_two_mv_10ms
print offset_mv_az offset_mv_1ms offset_mv_10ms
quit
.endc

.end
