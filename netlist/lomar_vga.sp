*-------------------------------------------------------------------------------
* lomar_vga.sp -- analog top of the variable-gain amplifier
*-------------------------------------------------------------------------------

.include vga_slice.sp
.include bias_cgm.sp
.include step_div.sp

.subckt lomar_vga vdda vssa inp inn outp outn pd az1 az2 g1 g0 tst_en tst_step

xbias vdda vssa pd vbn vbp                                                   bias_cgm
xdiv  vdda vssa pd tst_en tst_step vocm g1p g1n                              step_div
xs1   vdda vssa pd az1 g1 g0 vbn vbp vocm inp inn g1p g1n o1p o1n            vga_slice
xs2   vdda vssa pd az2 g1 g0 vbn vbp vocm o1p o1n g2p g2n outp outn          vga_slice

.ends lomar_vga
