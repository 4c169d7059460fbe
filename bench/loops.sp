lomar-vga loops bench: CMFB and auto-zero loop margins
*-------------------------------------------------------------------------------
* loops.sp -- CM and auto-zero loop gain by series voltage injection
*-------------------------------------------------------------------------------
* The slices are built here from their leaf cells so that a 0 V source can sit
* at each OTA sense gate and at each pair gate. Both are gate inputs, so a
* series voltage injection there reads the return ratio. All probes carry no
* AC except the one being read, so the loads stay those of the real circuit
* (stage one drives stage two through C2, stage two drives 1 pF).
* Each leaf's own wiring comes with its extracted netlist.

.include ../netlist/vga_stage.sp
.include ../netlist/cmfb_ota.sp
.include ../netlist/az_switch.sp
.include ../netlist/bias_cgm.sp
.include ../netlist/step_div.sp

.param vddd = 1.8

vdda vdda 0 {vdd}
vssa vssa 0 0

*-------------------------------------------------------------------------------
* Logic pins, set by alter
*-------------------------------------------------------------------------------
vlog vlogic   0 {vddd}
vpd  pd       0 0
vaz1 az1      0 {vddd}
vaz2 az2      0 {vddd}
vg1  g1       0 0
vg0  g0       0 0
vte  tst_en   0 0
vts  tst_step 0 0

*-------------------------------------------------------------------------------
* TIA at 0.9 V with the dark level
*-------------------------------------------------------------------------------
vtp tiap 0 0.915
vtn tian 0 0.885
rtp tiap inp 5k noisy=0
rtn tian inn 5k noisy=0

xbias vdda vssa pd vbn vbp                     bias_cgm
xdiv  vdda vssa pd tst_en tst_step vocm a1p a1n step_div

*-------------------------------------------------------------------------------
* Slice one
*-------------------------------------------------------------------------------
xaz1  vdda vssa az1 inp inn a1p a1n o1n o1p                  az_switch
xamp1 vdda vssa pd g1 g0 vbn vbp fb1 s1p s1n o1p o1n cs1     vga_stage
xcm1  vdda vssa pd co1 vocm vbn fb1                          cmfb_ota
vaz1p s1p a1p dc 0 ac 0
vaz1n s1n a1n dc 0 ac 0
vcm1  co1 cs1 dc 0 ac 0
rt1p  a1p o1n 1g noisy=0
rt1n  a1n o1p 1g noisy=0

*-------------------------------------------------------------------------------
* Slice two
*-------------------------------------------------------------------------------
xaz2  vdda vssa az2 o1p o1n a2p a2n outn outp                az_switch
xamp2 vdda vssa pd g1 g0 vbn vbp fb2 s2p s2n outp outn cs2   vga_stage
xcm2  vdda vssa pd co2 vocm vbn fb2                          cmfb_ota
vaz2p s2p a2p dc 0 ac 0
vaz2n s2n a2n dc 0 ac 0
vcm2  co2 cs2 dc 0 ac 0
rt2p  a2p outn 1g noisy=0
rt2n  a2n outp 1g noisy=0

cadp outp vssa 1p
cadn outn vssa 1p

.op

.control
op
let vhigh = v(vlogic)
* running worst cases, kept in variables because vectors die with their plot
set cmfb_worst = 180
set az_worst = 180

foreach phase 11 01 00
  foreach code 00 01 10 11

    * logic levels of this phase state and gain code
    if $phase = 11
      alter vaz1 dc = $&vhigh
      alter vaz2 dc = $&vhigh
    end
    if $phase = 01
      alter vaz1 dc = 0
      alter vaz2 dc = $&vhigh
    end
    if $phase = 00
      alter vaz1 dc = 0
      alter vaz2 dc = 0
    end
    if $code = 00
      alter vg1 dc = 0
      alter vg0 dc = 0
    end
    if $code = 01
      alter vg1 dc = 0
      alter vg0 dc = $&vhigh
    end
    if $code = 10
      alter vg1 dc = $&vhigh
      alter vg0 dc = 0
    end
    if $code = 11
      alter vg1 dc = $&vhigh
      alter vg0 dc = $&vhigh
    end

    * CM loop of each slice
    foreach slice 1 2
      alter @vcm{$slice}[acmag] = 1
      ac dec 40 10k 2g
      let loop = -v(cs{$slice})/v(co{$slice})
      let loop_db = db(loop)
      let loop_ph = 180/pi*cph(loop)
      meas ac fc when loop_db = 0 fall = 1
      meas ac phase_fc find loop_ph when loop_db = 0 fall = 1
      let pm = 180 + phase_fc
      let fc_mhz = fc/1e6
      echo "cmfb_fc_mhz_s{$slice}_p{$phase}_g{$code} = $&fc_mhz"
      echo "cmfb_pm_deg_s{$slice}_p{$phase}_g{$code} = $&pm"
      if pm < $cmfb_worst
        set cmfb_worst = $&pm
      end
      alter @vcm{$slice}[acmag] = 0
      destroy
    end

    * auto-zero loop of each slice in auto-zero
    foreach slice 1 2
      set inaz = 0
      if $slice = 1
        if $phase = 11
          set inaz = 1
        end
      end
      if $slice = 2
        if $phase <> 00
          set inaz = 1
        end
      end
      if $inaz = 1
        alter @vaz{$slice}p[acmag] = 0.5
        alter @vaz{$slice}n[acmag] = 0.5
        alter @vaz{$slice}n[acphase] = 180
        ac dec 40 10k 2g
        let loop = -(v(a{$slice}p) - v(a{$slice}n))/(v(s{$slice}p) - v(s{$slice}n))
        let loop_db = db(loop)
        let loop_ph = 180/pi*cph(loop)
        meas ac fc when loop_db = 0 fall = 1
        meas ac phase_fc find loop_ph when loop_db = 0 fall = 1
        let pm = 180 + phase_fc
        let fc_mhz = fc/1e6
        echo "az_fc_mhz_s{$slice}_p{$phase}_g{$code} = $&fc_mhz"
        echo "az_pm_deg_s{$slice}_p{$phase}_g{$code} = $&pm"
        if pm < $az_worst
          set az_worst = $&pm
        end
        alter @vaz{$slice}p[acmag] = 0
        alter @vaz{$slice}n[acmag] = 0
        destroy
      end
    end

  end
end

* gate DC in the amplifying phase at 24 dB, beside the frame bench's
op
let gate1_dc_v = v(a1p)
let gate2_dc_v = v(a2p)
print gate1_dc_v gate2_dc_v
echo "cmfb_pm_deg = $cmfb_worst"
echo "az_pm_deg = $az_worst"
quit
.endc

.end
