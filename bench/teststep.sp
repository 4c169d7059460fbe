lomar-vga test-step bench: tm_step frame, then tm_step with auto-zero bypass
*-------------------------------------------------------------------------------
* teststep.sp -- internal test step with and without auto-zero bypass
*-------------------------------------------------------------------------------
* Two 24 dB frames with the TIA held at its dark level and tm_step high, so
* each frame's step is the charge injected through C_T. tm_az_bypass rises
* during the first frame, after the sequencer has latched it low, so that frame
* auto-zeroes and pd stays low at its end. The second frame then runs on the
* stored charge. Both steps must agree, and the second frame must raise valid.

.include sequencer.inc
.include ../netlist/lomar_vga.sp

.param vddd      = 1.8
.param t_wa      = 0.5u
.param t_wb      = {t_wa + 6.5u}
.param t_wake_on = 5.5u
.param t_bypass  = {t_wa + 2u}
.param t_release = {t_wb + 6u}
.param t_stop    = {t_wb + 6.5u}

*-------------------------------------------------------------------------------
* Supplies
*-------------------------------------------------------------------------------
vdda vdda 0 {vdd}
vssa vssa 0 0

*-------------------------------------------------------------------------------
* Sequencer inputs: gain code 11 and tm_step from the start
*-------------------------------------------------------------------------------
vseq_wake seq_wake 0 pwl(0 0
+ {t_wa} 0 {t_wa + t_edge} {vddd} {t_wa + t_wake_on} {vddd} {t_wa + t_wake_on + t_edge} 0
+ {t_wb} 0 {t_wb + t_edge} {vddd} {t_wb + t_wake_on} {vddd} {t_wb + t_wake_on + t_edge} 0)
vseq_gs1 seq_gs1 0 {vddd}
vseq_gs0 seq_gs0 0 {vddd}
vseq_tmb seq_tmb 0 pwl(0 0 {t_bypass} 0 {t_bypass + t_edge} {vddd} {t_release} {vddd} {t_release + t_edge} 0)
vseq_tmh seq_tmh 0 0
vseq_tms seq_tms 0 {vddd}

*-------------------------------------------------------------------------------
* TIA at its dark level: 0.9 V common mode, 30 mV, 5 kohm a side
*-------------------------------------------------------------------------------
vtp tiap 0 0.915
vtn tian 0 0.885
rtp tiap inp 5k
rtn tian inn 5k

*-------------------------------------------------------------------------------
* Amplifier and ADC load
*-------------------------------------------------------------------------------
xdut vdda vssa inp inn outp outn pd az1 az2 g1 g0 tst_en tst_step lomar_vga
cadp outp vssa 1p
cadn outn vssa 1p

* half the logic supply reaches .control through this bench-only node
vhalf half 0 {0.5*vddd}

.save v(outp) v(outn) v(pd) v(valid) v(tst_en) v(tst_step) v(half)
.tran 1n {t_stop} 0 5n

*-------------------------------------------------------------------------------
* Measures
*-------------------------------------------------------------------------------
.control
set num_threads=1
run
let half = v(half)[0]
let vod = v(outp) - v(outn)
meas tran step_at_a when v(tst_step)=$&half rise=1
meas tran step_at_b when v(tst_step)=$&half rise=2
meas tran end_at_a  when v(tst_en)=$&half fall=1
meas tran end_at_b  when v(tst_en)=$&half fall=2
meas tran pd_high_a max v(pd) from=$&end_at_a to=$&step_at_b
let frame = 0
while frame <= 1
  if frame = 0
    let step_at = step_at_a
    let end_at = end_at_a
  else
    let step_at = step_at_b
    let end_at = end_at_b
  end
  let base_to = step_at - 20n
  let base_from = base_to - 20n
  let late_to = end_at - 50n
  let late_from = late_to - 100n
  let early_to = late_from
  let early_from = early_to - 100n
  let valid_at = end_at - 60n
  meas tran outp_base  avg v(outp)  from=$&base_from  to=$&base_to
  meas tran outn_base  avg v(outn)  from=$&base_from  to=$&base_to
  meas tran outp_late  avg v(outp)  from=$&late_from  to=$&late_to
  meas tran outn_late  avg v(outn)  from=$&late_from  to=$&late_to
  meas tran outp_early avg v(outp)  from=$&early_from to=$&early_to
  meas tran outn_early avg v(outn)  from=$&early_from to=$&early_to
  meas tran valid_end  find v(valid) at=$&valid_at
  let step_{$&frame} = (outp_late - outn_late) - (outp_base - outn_base)
  let drift_{$&frame} = (outp_late - outn_late) - (outp_early - outn_early)
  let valid_{$&frame} = valid_end
  let frame = frame + 1
end
let test_step_mv = 1000*step_0
let bypass_step_mv = 1000*step_1
let step_pair_db = 20*log10(step_1/step_0)
let drift_pct = 100*abs(drift_0)/abs(step_0)
if abs(drift_1) > abs(drift_0)
  let drift_pct = 100*abs(drift_1)/abs(step_1)
end
let valid_az = 0
if valid_0 > half
  let valid_az = 1
end
let valid_bypass = 0
if valid_1 > half
  let valid_bypass = 1
end
let pd_held = 1
if pd_high_a > half
  let pd_held = 0
end
print test_step_mv bypass_step_mv step_pair_db drift_pct valid_az valid_bypass pd_held
quit
.endc

.end
