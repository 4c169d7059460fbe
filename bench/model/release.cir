*-------------------------------------------------------------------------------
* release.cir -- charge injected as stage two's auto-zero switch opens
*-------------------------------------------------------------------------------
* A copy of the switch cell beside the amplifier, its drains held through the
* stage's load resistance and its gates loaded by the stage's input
* capacitance. az falls at 10 ns through the sequencer's 2 kohm.

vazr  azr_s 0 pwl(0 {vddd} 10n {vddd} 10.2n 0)
razr  azr_s azr 2k
virp  irp 0 {v_output}
virn  irn 0 {v_output}
vdrp  drp_s 0 {v_output}
vdrn  drn_s 0 {v_output}
rdrp  drp_s drp {r_load}
rdrn  drn_s drn {r_load}
xswr  vdda vssa azr irp irn grp grn drp drn                                  az_switch
cinp  grp vssa {c_input}
cinn  grn vssa {c_input}
