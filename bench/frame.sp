lomar-vga frame bench: four LED frames, one at each gain code
*-------------------------------------------------------------------------------
* frame.sp -- LED-pulse frames through the whole amplifier
*-------------------------------------------------------------------------------
* The sequencer runs in d_cosim from build/rtl (make rtl). The measurement of
* frames_ok, wake_us, gain_db_* and step_db_* is python/lomar/frame.py, run
* on frame.txt after this deck. The deck itself measures the gate common modes
* before each LED pulse against a static slice with tied gates.

.include frame_logic.inc
.include ../netlist/lomar_vga.sp

.param vddd = 1.8

*-------------------------------------------------------------------------------
* Supplies
*-------------------------------------------------------------------------------
vdda vdda 0 {vdd}
vssa vssa 0 0

*-------------------------------------------------------------------------------
* TIA: 5 kohm a side, 10 ns LED edges
*-------------------------------------------------------------------------------
* Frame k: common mode 0.6, 0.9, 1.2, 0.9 V and LED step 50, 37.5, 18.75,
* 9.4 mV on a 30 mV dark level. Both change while the amplifier is powered down.
.param v_dark = 30m
.param t_set  = 300n
vtcm tcm 0 pwl(0 0.6
+ {t_w1 - t_set} 0.6 {t_w1 - t_set + 10n} 0.9
+ {t_w2 - t_set} 0.9 {t_w2 - t_set + 10n} 1.2
+ {t_w3 - t_set} 1.2 {t_w3 - t_set + 10n} 0.9)
vled_step led_step 0 pwl(0 50m
+ {t_w1 - t_set} 50m    {t_w1 - t_set + 10n} 37.5m
+ {t_w2 - t_set} 37.5m  {t_w2 - t_set + 10n} 18.75m
+ {t_w3 - t_set} 18.75m {t_w3 - t_set + 10n} 9.4m)

aled [seq_led_en_d] [led] led_dac
.model led_dac dac_bridge out_low=0 out_high=1 t_rise=10n t_fall=10n

btp tiap 0 v = v(tcm) + 0.5*(v_dark + v(led_step)*v(led))
btn tian 0 v = v(tcm) - 0.5*(v_dark + v(led_step)*v(led))
rtp tiap inp 5k
rtn tian inn 5k

*-------------------------------------------------------------------------------
* Amplifier and ADC load
*-------------------------------------------------------------------------------
xdut vdda vssa inp inn outp outn pd az1 az2 g1 g0 tst_en tst_step lomar_vga
cadp outp vssa 1p
cadn outn vssa 1p

*-------------------------------------------------------------------------------
* Static slice with the gate ties of the small-signal benches
*-------------------------------------------------------------------------------
* Its gates are tied to their own drains through 1 Gohm as in the noise bench,
* at 24 dB with the TIA at the dark level of the 24 dB frame, so their common
* mode is the tied value. One slice stands for both stages to halve the cost
* of the copy. At DC each stage's gates see only their own slice, since C_az
* blocks the stage before, and both share the bias, vocm and gain code. A run
* with both slices gave both stages this slice's value at typical, within 1 uV.
vtied_low  tied_low  0 0
vtied_high tied_high 0 {vddd}
rtied_pd   tied_low  tied_pd  2k
rtied_az1  tied_low  tied_az1 2k
rtied_g1   tied_high tied_g1  2k
rtied_g0   tied_high tied_g0  2k
rtied_te   tied_low  tied_te  2k
rtied_ts   tied_low  tied_ts  2k

vtied_tp   tied_tiap 0 {0.9 + 0.5*v_dark}
vtied_tn   tied_tian 0 {0.9 - 0.5*v_dark}
rtied_tp   tied_tiap tied_inp 5k
rtied_tn   tied_tian tied_inn 5k

xtied_bias vdda vssa tied_pd tied_vbn tied_vbp bias_cgm
xtied_div  vdda vssa tied_pd tied_te tied_ts tied_vocm tied_g1p tied_g1n step_div
xtied_slice vdda vssa tied_pd tied_az1 tied_g1 tied_g0 tied_vbn tied_vbp tied_vocm
+          tied_inp tied_inn tied_g1p tied_g1n tied_o1p tied_o1n vga_slice
rtied_gp   tied_g1p tied_o1n 1g
rtied_gn   tied_g1n tied_o1p 1g

* half the logic supply reaches .control through this bench-only node
vhalf half 0 {0.5*vddd}

.save v(pd) v(valid) v(led_en) v(az2) v(g1) v(g0) v(outp) v(outn) v(inp) v(inn)
+ v(xdut.g1p) v(xdut.g1n) v(xdut.g2p) v(xdut.g2n)
+ v(tied_g1p) v(tied_g1n) v(half)
.tran 1n {t_stop} 0 5n

.control
set num_threads=1
run

*-------------------------------------------------------------------------------
* Waveforms for python/lomar/frame.py
*-------------------------------------------------------------------------------
let vod = v(outp) - v(outn)
let vid = v(inp) - v(inn)
let pd = v(pd)
let valid = v(valid)
let led_en = v(led_en)
let g1 = v(g1)
let g0 = v(g0)
set wr_singlescale
set wr_vecnames
wrdata frame.txt pd valid led_en g1 g0 vod vid

*-------------------------------------------------------------------------------
* Gate common mode before each LED pulse
*-------------------------------------------------------------------------------
* The window ends 5 ns before led_en crosses half the supply, because the TIA
* source starts its 10 ns LED edge at the sequencer's own edge, ahead of the
* 2 kohm led_en net. It starts after az2 has fallen.
let half = v(half)[0]
let gate1_cm = 0.5*(v(xdut.g1p) + v(xdut.g1n))
let gate2_cm = 0.5*(v(xdut.g2p) + v(xdut.g2n))
let tied_cm = 0.5*(v(tied_g1p) + v(tied_g1n))
let ran = 1
let worst = 0
let frame = 1
while frame <= 4
  let led_at = -1
  let az2_at = -1
  let gate1_mean = -1
  let gate2_mean = -1
  let tied_mean = -1
  meas tran led_at when v(led_en)=$&half rise=$&frame
  meas tran az2_at when v(az2)=$&half fall=$&frame
  let window_to = led_at - 5n
  let window_from = window_to - 40n
  if led_at > 0 and az2_at > 0 and az2_at < window_from
    meas tran gate1_mean avg gate1_cm from=$&window_from to=$&window_to
    meas tran gate2_mean avg gate2_cm from=$&window_from to=$&window_to
    meas tran tied_mean  avg tied_cm  from=$&window_from to=$&window_to
  end
  if gate1_mean > 0 and gate2_mean > 0 and tied_mean > 0
    let error1 = abs(gate1_mean - tied_mean)
    let error2 = abs(gate2_mean - tied_mean)
    if error1 > worst
      let worst = error1
    end
    if error2 > worst
      let worst = error2
    end
  else
    let ran = 0
    echo gate common mode not measured in frame $&frame
  end
  let frame = frame + 1
end

* the last frame is the 24 dB one, whose figures are printed beside the worst
if ran
  let gate_cm_error_mv = 1000*worst
  let gate1_cm_v = gate1_mean
  let gate2_cm_v = gate2_mean
  let tied_cm_v = tied_mean
  print gate_cm_error_mv gate1_cm_v gate2_cm_v tied_cm_v
end

* quit ends the batch run here, so the analysis is not run a second time
quit
.endc

.end
