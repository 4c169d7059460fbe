lomar-vga test-step bench: tm_step frames, and bypass frames against their auto-zero frames
*-------------------------------------------------------------------------------
* teststep.sp -- internal test step and bypass frames on stored charge
*-------------------------------------------------------------------------------
* The TIA is held at its dark level throughout. The first two frames run at
* 24 dB with tm_step high, so each frame's step is the charge injected through
* C_T. tm_az_bypass rises during the first frame, after the sequencer has
* latched it low, so that frame auto-zeroes and pd stays low at its end. The
* second frame then runs on the stored charge. Both steps must agree, and the
* second frame must raise valid.
*
* Three shorter pairs follow, each an auto-zero frame and a bypass frame whose
* pins were changed while the amplifier idled powered: tm_step raised, tm_step
* dropped, and the gain code moved from 11 to 00. The bypass frame must keep
* the output baseline of its auto-zero frame.

.include sequencer.inc
.include ../netlist/lomar_vga.sp

.param vddd      = 1.8
.param t_wake_on = 5.5u
.param t_short   = 2.5u

* step pair
.param t_wa      = 0.5u
.param t_wb      = {t_wa + 6.5u}
.param t_bypass  = {t_wa + 2u}
.param t_release = {t_wb + 6u}

* shorter pairs: auto-zero frame, pins changed while held, bypass frame
.param t_raised  = {t_release + 1u}
.param t_dropped = {t_raised + 7u}
.param t_code    = {t_dropped + 7u}
.param t_held    = 2u
.param t_change  = 3u
.param t_second  = 3.5u
.param t_free    = 6.5u
.param t_stop    = {t_code + t_second + 2u}

*-------------------------------------------------------------------------------
* Supplies
*-------------------------------------------------------------------------------
vdda vdda 0 {vdd}
vssa vssa 0 0

*-------------------------------------------------------------------------------
* Sequencer inputs
*-------------------------------------------------------------------------------
vseq_wake seq_wake 0 pwl(0 0
+ {t_wa} 0 {t_wa + t_edge} {vddd} {t_wa + t_wake_on} {vddd} {t_wa + t_wake_on + t_edge} 0
+ {t_wb} 0 {t_wb + t_edge} {vddd} {t_wb + t_wake_on} {vddd} {t_wb + t_wake_on + t_edge} 0
+ {t_raised} 0 {t_raised + t_edge} {vddd} {t_raised + t_short} {vddd} {t_raised + t_short + t_edge} 0
+ {t_raised + t_second} 0 {t_raised + t_second + t_edge} {vddd}
+ {t_raised + t_second + t_short} {vddd} {t_raised + t_second + t_short + t_edge} 0
+ {t_dropped} 0 {t_dropped + t_edge} {vddd} {t_dropped + t_short} {vddd} {t_dropped + t_short + t_edge} 0
+ {t_dropped + t_second} 0 {t_dropped + t_second + t_edge} {vddd}
+ {t_dropped + t_second + t_short} {vddd} {t_dropped + t_second + t_short + t_edge} 0
+ {t_code} 0 {t_code + t_edge} {vddd} {t_code + t_short} {vddd} {t_code + t_short + t_edge} 0
+ {t_code + t_second} 0 {t_code + t_second + t_edge} {vddd})

vseq_gs1 seq_gs1 0 pwl(0 {vddd} {t_code + t_change} {vddd} {t_code + t_change + t_edge} 0)
vseq_gs0 seq_gs0 0 pwl(0 {vddd} {t_code + t_change} {vddd} {t_code + t_change + t_edge} 0)

vseq_tmb seq_tmb 0 pwl(0 0
+ {t_bypass} 0 {t_bypass + t_edge} {vddd} {t_release} {vddd} {t_release + t_edge} 0
+ {t_raised + t_held} 0 {t_raised + t_held + t_edge} {vddd}
+ {t_raised + t_free} {vddd} {t_raised + t_free + t_edge} 0
+ {t_dropped + t_held} 0 {t_dropped + t_held + t_edge} {vddd}
+ {t_dropped + t_free} {vddd} {t_dropped + t_free + t_edge} 0
+ {t_code + t_held} 0 {t_code + t_held + t_edge} {vddd})

vseq_tmh seq_tmh 0 0

vseq_tms seq_tms 0 pwl(0 {vddd}
+ {t_release + 0.5u} {vddd} {t_release + 0.5u + t_edge} 0
+ {t_raised + t_change} 0 {t_raised + t_change + t_edge} {vddd}
+ {t_dropped + t_change} {vddd} {t_dropped + t_change + t_edge} 0)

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

.save v(outp) v(outn) v(pd) v(valid) v(led_en) v(tst_step) v(seq_wake) v(half)
+ v(xdut.xdiv.plate_p) v(xdut.xdiv.plate_n)
.tran 1n {t_stop} 0 5n

*-------------------------------------------------------------------------------
* Measures
*-------------------------------------------------------------------------------
* Every frame is found from its own wake edge at the pin. Its LED or step time
* is the first rise of led_en or tst_step after that edge, and the step pair's
* frames end at the fall that follows. A failed measure keeps its old value, so each one is
* preset to -1 and counted as missing if it is still there.
*
* The baselines are referred to the input by the gain of the first frame's
* test step. That step's input-referred size is the plates' differential step
* times C_T/C1, which is 0.0489 for the kit's MIM area and perimeter
* capacitance at typical (0.0481 to 0.0493 over the capacitor corners).

.control
set num_threads=1
run
let half = v(half)[0]
let cue = v(led_en) + v(tst_step)
let plates = v(xdut.xdiv.plate_p) - v(xdut.xdiv.plate_n)
let ct_over_c1 = 0.0489
let missing = 0
let frame = 0
while frame < 8
  let wake_at = -1
  let cue_at = -1
  let outp_base = -1
  let outn_base = -1
  let plates_base = -1
  let rise_number = frame + 1
  meas tran wake_at when v(seq_wake)=$&half rise=$&rise_number
  meas tran cue_at when cue=$&half rise=1 td=$&wake_at
  let base_to = cue_at - 20n
  let base_from = base_to - 20n
  meas tran outp_base   avg v(outp) from=$&base_from to=$&base_to
  meas tran outn_base   avg v(outn) from=$&base_from to=$&base_to
  meas tran plates_base avg plates  from=$&base_from to=$&base_to
  let missing = missing + (wake_at lt 0) + (cue_at lt 0)
  let missing = missing + (outp_base lt -0.5) + (outn_base lt -0.5) + (plates_base lt -0.5)
  let base_{$&frame} = outp_base - outn_base

  * step pair: step size, settling and valid
  if frame < 2
    let end_at = -1
    meas tran end_at when cue=$&half fall=1 td=$&cue_at
    let outp_late = -1
    let outn_late = -1
    let outp_early = -1
    let outn_early = -1
    let plates_late = -1
    let valid_end = -1
    let late_to = end_at - 50n
    let late_from = late_to - 100n
    let early_to = late_from
    let early_from = early_to - 100n
    let valid_at = end_at - 60n
    meas tran outp_late   avg v(outp)  from=$&late_from  to=$&late_to
    meas tran outn_late   avg v(outn)  from=$&late_from  to=$&late_to
    meas tran outp_early  avg v(outp)  from=$&early_from to=$&early_to
    meas tran outn_early  avg v(outn)  from=$&early_from to=$&early_to
    meas tran plates_late avg plates   from=$&late_from  to=$&late_to
    meas tran valid_end   find v(valid) at=$&valid_at
    let missing = missing + (end_at lt 0) + (outp_late lt -0.5) + (outn_late lt -0.5) + (outp_early lt -0.5)
    let missing = missing + (outn_early lt -0.5) + (plates_late lt -0.5) + (valid_end lt -0.5)
    let step_{$&frame} = (outp_late - outn_late) - base_{$&frame}
    let drift_{$&frame} = (outp_late - outn_late) - (outp_early - outn_early)
    let plate_step_{$&frame} = plates_late - plates_base
    let valid_{$&frame} = valid_end
    let cue_{$&frame} = cue_at
    let end_{$&frame} = end_at
  end
  let frame = frame + 1
end

* pd between the step pair's frames
let pd_high_a = -1
meas tran pd_high_a max v(pd) from=$&end_0 to=$&cue_1
let missing = missing + (pd_high_a lt -0.5)

if missing > 0
  echo "no figures: $&missing measures did not run"
  quit
end

* step pair figures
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

* baseline of each bypass frame against its auto-zero frame, input-referred
let step_gain = step_0/(plate_step_0*ct_over_c1)
let step_gain_db = 20*log10(step_gain)
let base_step_raised_mv = 1000*(base_3 - base_2)/step_gain
let base_step_dropped_mv = 1000*(base_5 - base_4)/step_gain
let base_code_changed_mv = 1000*(base_7 - base_6)/step_gain
print step_gain_db base_step_raised_mv base_step_dropped_mv base_code_changed_mv
quit
.endc

.end
