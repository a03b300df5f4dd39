.include loop_coefficients.spice
.include loopfilter.spice
.include quantizer.spice
.include rccal.spice
.include rotator.spice

.subckt gavia INP INN VREF CKQ CKC W1 W2 CHG CRST IRST C0 C1 C2 C3 C4 C5 P0 P1 P2 P3 P4 P5 R0 R1 R2 R3 R4 R5
+ TEN TAPSEL T2 T1 T0 CAL ROT2 ROT1 ROT0 AVDD AVSS DVDD

xref VREF VBP VBO AVDD AVSS refcell
xmux INP INN VREF TEN TAPSEL s1p s1n AVDD AVSS inmux
xloop s1p s1n o1p o1n o2p o2n VREF VBP VBO IRST C0 C1 C2 C3 C4 C5 P0 P1 P2 P3 P4 P5
+ T2 T1 T0 cell2 cell1 cell0 W1 W2 AVDD AVSS DVDD loopfilter
+ r2_scale={r2_scale} iu2_scale={iu2_scale}
xquant o2p o2n CKQ IRST VBP T2 T1 T0 AVDD AVSS quantizer
xrot T2 T1 T0 ROT2 ROT1 ROT0 cell2 cell1 cell0 DVDD AVSS rotator
xcal VREF VBP CHG CRST CKC R0 R1 R2 R3 R4 R5 CAL AVDD AVSS rccal

* estimated wiring
cw_vbp VBP AVSS 60f
cw_vbo VBO AVSS 60f
cw_vref VREF AVSS 60f
cw_t2 T2 AVSS 20f
cw_t1 T1 AVSS 20f
cw_t0 T0 AVSS 20f
cw_cell2 cell2 AVSS 10f
cw_cell1 cell1 AVSS 10f
cw_cell0 cell0 AVSS 10f
cw_rot2 ROT2 AVSS 10f
cw_rot1 ROT1 AVSS 10f
cw_rot0 ROT0 AVSS 10f

.ends
