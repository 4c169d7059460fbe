*-------------------------------------------------------------------------------
* vga_slice.sp -- one auto-zeroed gain stage with its CMFB
*-------------------------------------------------------------------------------
* The gate nets are ports, for test injection into stage one and for the
* bench-only gate ties of the small-signal benches. The slice is drawn, so its
* wiring comes from extraction and no wire load is estimated here.

.include vga_stage.sp
.include cmfb_ota.sp
.include az_switch.sp

.subckt vga_slice vdda vssa pd az g1 g0 vbn vbp vocm inp inn gp gn outp outn

xaz   vdda vssa az inp inn gp gn outn outp                                   az_switch
xamp  vdda vssa pd g1 g0 vbn vbp vcmfb gp gn outp outn cm                    vga_stage
xcm   vdda vssa pd cm vocm vbn vcmfb                                         cmfb_ota

.ends vga_slice
