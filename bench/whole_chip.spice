* the analog top with the shared supplies, reference and pins

.include ../circuit/gavia.spice
.include logic_hookup.spice

.include supplies.spice

xdut inp inn vref ckq ckc w1 w2 chg crst irst c0 c1 c2 c3 c4 c5 p0 p1 p2 p3 p4 p5 r0 r1 r2 r3 r4 r5
+ ten tapsel t2 t1 t0 cal rot2 rot1 rot0 avdd 0 dvdd gavia
