* the analog top with the shared supplies, reference and pins

.include ../circuit/gavia.spice
.include logic_hookup.spice

.include supplies.spice

xdut inp inn vref ckq w1 w2 chg crst irst d0 d1 d2 d3 d4 d5 ten tapsel t2 t1 t0 cal avdd 0 dvdd gavia
