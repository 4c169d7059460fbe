lomar-vga linearity bench: 24 dB transfer over 600 mVpp out
*-------------------------------------------------------------------------------
* linearity.sp -- DC transfer nonlinearity at 24 dB
*-------------------------------------------------------------------------------
* After auto-zero on the dark level the input steps through five levels, the
* ends at -v_fs and +v_fs. The nonlinearity is the largest departure of the
* middle three from the line through the two ends, over the span.
*
* The gain at 24 dB lies anywhere in 22.5 to 25.5 dB, so a fixed v_fs does not
* give 600 mVpp out. The first pass takes the staircase at the nominal 18.75 mV
* and its ends give the gain. Later passes scale v_fs to 603 mVpp, 0.5% over
* the row's span because the ends compress a little more as v_fs grows.
* nonlin_pct is printed only from a scaled pass whose span reaches 600 mV.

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

.save v(outp) v(outn) v(time_one) v(time_level) v(full_scale)
.tran 1n {t_stop} 0 5n

* The staircase times and v_fs reach .control through these bench-only nodes.
vtime_one   time_one   0 {t_one}
vtime_level time_level 0 {t_lev}
vfull       full_scale 0 {v_fs}

.control
set num_threads=1
set target = 0.603
set scaled = 0
set measured = 1

foreach pass 1 2 3
  if $pass > 1
    alterparam v_fs = $next_fs
    reset
    set scaled = 1
  end
  run
  let t_one = v(time_one)[0]
  let t_lev = v(time_level)[0]
  let v_in = v(full_scale)[0]

  * five levels, each checked against a sentinel that a failed meas keeps
  let level = 1
  while level <= 5
    let to = t_one + level*t_lev - 20n
    let from = to - 180n
    let outp_level = -1
    let outn_level = -1
    meas tran outp_level avg v(outp) from=$&from to=$&to
    meas tran outn_level avg v(outn) from=$&from to=$&to
    if outp_level < 0
      set measured = 0
    end
    if outn_level < 0
      set measured = 0
    end
    let out_{$&level} = outp_level - outn_level
    let level = level + 1
  end
  let span = out_5 - out_1

  if $measured = 0
    echo linearity: a level was not measured in pass $pass
    break
  end
  if $scaled = 1
    if span >= 0.6
      break
    end
  end
  if span < 0.3
    echo linearity: the span of pass $pass is under half the target, so v_fs is not scaled
    break
  end
  let next = v_in*$target/span
  set next_fs = "$&next"
end

* span and nonlinearity of the last pass
let span_mv = 1000*span
let v_fs_mv = 1000*v_in
print span_mv v_fs_mv
let reached = 0
if $measured = 1
  if $scaled = 1
    if span >= 0.6
      let reached = 1
    end
  end
end
if reached = 1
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
  let nonlin_pct = 100*worst/span
  print nonlin_pct
else
  echo linearity: nonlin_pct is not printed because no scaled pass reached 600 mV
end
quit
.endc

.end
