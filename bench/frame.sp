lomar-vga frame bench: four LED frames, one at each gain code
*-------------------------------------------------------------------------------
* frame.sp -- LED-pulse frames through the whole amplifier
*-------------------------------------------------------------------------------
* The sequencer runs in d_cosim from build/rtl (make rtl). The measurement of
* frames_ok, wake_us, gain_db_* and step_db_* is python/lomar/frame.py, run
* on frame.txt after this deck.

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

.save v(pd) v(valid) v(led_en) v(g1) v(g0) v(outp) v(outn) v(inp) v(inn)
+ v(xdut.g1p) v(xdut.g2p)
.tran 1n {t_stop} 0 5n

*-------------------------------------------------------------------------------
* Gate DC in the amplifying phase, for the small-signal benches
*-------------------------------------------------------------------------------
.meas tran gate1_dc_v avg v(xdut.g1p) from={t_w1 + 3u} to={t_w1 + 4u}
.meas tran gate2_dc_v avg v(xdut.g2p) from={t_w1 + 3u} to={t_w1 + 4u}

.control
run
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
* quit ends the batch run here, so the analysis is not run a second time
quit
.endc

.end
