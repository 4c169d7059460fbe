*-------------------------------------------------------------------------------
* switch.cir -- auto-zero switch cell alone, held at the amplifier's levels
*-------------------------------------------------------------------------------
* Copy a has its gates driven and copy b its inputs, the other side held at
* AC ground, so one AC point gives the gate capacitance and the coupling
* through C_az. The operating point of copy a gives the off switches' leakage.

vdda vdda 0 {vdd}
vssa vssa 0 0
vaz  az   0 0

* copy a: gates driven
vgpa gpa 0 dc {v_gate} ac 0.5
vgna gna 0 dc {v_gate} ac -0.5
vipa ipa 0 {v_input}
vina ina 0 {v_input}
vdpa dpa 0 {v_output}
vdna dna 0 {v_output}
xswa vdda vssa az ipa ina gpa gna dpa dna                                    az_switch

* copy b: inputs driven
vgpb gpb 0 {v_gate}
vgnb gnb 0 {v_gate}
vipb ipb 0 dc {v_input} ac 0.5
vinb inb 0 dc {v_input} ac -0.5
vdpb dpb 0 {v_output}
vdnb dnb 0 {v_output}
xswb vdda vssa az ipb inb gpb gnb dpb dnb                                    az_switch
