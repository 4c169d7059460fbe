lomar-vga slice bench: stage one's gain at each code
*-------------------------------------------------------------------------------
* slice.sp -- gain of stage one alone at the four codes
*-------------------------------------------------------------------------------
* Stage one is driven by the 5 kohm TIA and loaded by a second slice, which
* is stage two's input as drawn. Each code gets its own auto-zero, then a step
* whose sign alternates, so the TIA level stays within 60 mV of its start.
* gain_error_db is the worst distance of a code's gain from its share of 3,
* 6, 9 and 12 dB.

.include ../netlist/vga_slice.sp
.include ../netlist/bias_cgm.sp
.include ../netlist/step_div.sp

.param vddd   = 1.8
.param t_on   = 200n
.param t_code = 2u
.param t_az   = 800n
.param t_step = 1.2u
.param t_stop = {t_on + 4*t_code}

*-------------------------------------------------------------------------------
* Supplies
*-------------------------------------------------------------------------------
vdda vdda 0 {vdd}
vssa vssa 0 0

*-------------------------------------------------------------------------------
* Logic pins: 200 ps edges through 2 kohm
*-------------------------------------------------------------------------------
* Code k runs from t_on + k t_code, where the code changes and auto-zero starts
* for t_az. The step follows at t_step into the code.
.param ta0 = {t_on}
.param ta1 = {t_on + t_code}
.param ta2 = {t_on + 2*t_code}
.param ta3 = {t_on + 3*t_code}
vpd  pd_s  0 pwl(0 {vddd} {t_on} {vddd} {t_on + 200p} 0)
vaz  az_s  0 pwl(0 0
+ {ta0} 0 {ta0 + 200p} {vddd} {ta0 + t_az} {vddd} {ta0 + t_az + 200p} 0
+ {ta1} 0 {ta1 + 200p} {vddd} {ta1 + t_az} {vddd} {ta1 + t_az + 200p} 0
+ {ta2} 0 {ta2 + 200p} {vddd} {ta2 + t_az} {vddd} {ta2 + t_az + 200p} 0
+ {ta3} 0 {ta3 + 200p} {vddd} {ta3 + t_az} {vddd} {ta3 + t_az + 200p} 0)
vg1  g1_s  0 pwl(0 0 {ta2} 0 {ta2 + 200p} {vddd})
vg0  g0_s  0 pwl(0 0 {ta1} 0 {ta1 + 200p} {vddd}
+ {ta2} {vddd} {ta2 + 200p} 0 {ta3} 0 {ta3 + 200p} {vddd})
vte  te_s  0 0
vts  ts_s  0 0
rpd  pd_s  pd  2k
raz1 az_s  az1 2k
raz2 az_s  az2 2k
rg1  g1_s  g1  2k
rg0  g0_s  g0  2k
rte  te_s  tst_en 2k
rts  ts_s  tst_step 2k

*-------------------------------------------------------------------------------
* TIA: 0.9 V common mode, 30 mV dark level, steps +60, -40, +30, -25 mV
*-------------------------------------------------------------------------------
vstep step 0 pwl(0 0
+ {ta0 + t_step} 0   {ta0 + t_step + 10n} 60m
+ {ta1 + t_step} 60m {ta1 + t_step + 10n} 20m
+ {ta2 + t_step} 20m {ta2 + t_step + 10n} 50m
+ {ta3 + t_step} 50m {ta3 + t_step + 10n} 25m)
btp tiap 0 v = 0.915 + 0.5*v(step)
btn tian 0 v = 0.885 - 0.5*v(step)
rtp tiap inp 5k
rtn tian inn 5k

*-------------------------------------------------------------------------------
* Stage one, stage two as its load, bias and vocm
*-------------------------------------------------------------------------------
xbias vdda vssa pd vbn vbp                                                   bias_cgm
xdiv  vdda vssa pd tst_en tst_step vocm g1p g1n                              step_div
xs1   vdda vssa pd az1 g1 g0 vbn vbp vocm inp inn g1p g1n o1p o1n            vga_slice
xs2   vdda vssa pd az2 g1 g0 vbn vbp vocm o1p o1n g2p g2n outp outn          vga_slice
cadp  outp vssa 1p
cadn  outn vssa 1p

.save v(o1p) v(o1n) v(inp) v(inn) v(time_on) v(time_code) v(time_step)
.tran 1n {t_stop} 0 5n

* The schedule reaches .control through these bench-only nodes.
vtime_on   time_on   0 {t_on}
vtime_code time_code 0 {t_code}
vtime_step time_step 0 {t_step}

.control
run
let t_on = v(time_on)[0]
let t_code = v(time_code)[0]
let t_step = v(time_step)[0]
let gain_error_db = 0
let ran = 1
let code = 0
while code < 4
  let start = t_on + code*t_code
  let base_to = start + t_step - 20n
  let base_from = base_to - 200n
  let final_to = start + t_code - 20n
  let final_from = final_to - 200n
  let o1p_base = -1
  let o1p_final = -1
  meas tran o1p_base  avg v(o1p) from=$&base_from  to=$&base_to
  meas tran o1n_base  avg v(o1n) from=$&base_from  to=$&base_to
  meas tran inp_base  avg v(inp) from=$&base_from  to=$&base_to
  meas tran inn_base  avg v(inn) from=$&base_from  to=$&base_to
  meas tran o1p_final avg v(o1p) from=$&final_from to=$&final_to
  meas tran o1n_final avg v(o1n) from=$&final_from to=$&final_to
  meas tran inp_final avg v(inp) from=$&final_from to=$&final_to
  meas tran inn_final avg v(inn) from=$&final_from to=$&final_to
  if o1p_base < 0 or o1p_final < 0
    let ran = 0
  end
  let gain = ((o1p_final - o1n_final) - (o1p_base - o1n_base))/((inp_final - inn_final) - (inp_base - inn_base))
  let stage_gain_db = 20*log10(abs(gain))
  let share_db = 3*(code + 1)
  let error_db = abs(stage_gain_db - share_db)
  echo "stage_gain_db_$&share_db = $&stage_gain_db"
  if error_db > gain_error_db
    let gain_error_db = error_db
  end
  let code = code + 1
end
if ran
  print gain_error_db
else
  echo "gain not judged: a measure did not run"
end
quit
.endc

.end
