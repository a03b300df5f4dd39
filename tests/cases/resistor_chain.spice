* resistor segments in series, extracted by Magic
.subckt chain A B OUT VDD VSS
X0 A j1 VSS rsil l=47u w=1u
X1 j1 j2 VSS rsil l=47u w=1u
X2 j3 j2 VSS rsil l=47u w=1u
X3 j3 j4 VSS rsil l=47u w=1u
X4 j4 j5 VSS rsil l=47u w=1u
X5 j5 mid VSS rsil l=47u w=1u
X6 mid B VSS rsil l=47u w=2u
X7 OUT mid VSS VSS sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=0.5u pre_layout=0
X8 B k1 VSS rhigh l=8u w=0.5u b=0
X9 k1 OUT VSS rhigh l=8u w=0.5u b=0
Cw0 j1 VSS 1e-15
Cw1 j2 VSS 1e-15
Cw2 j3 VSS 1e-15
Cw3 j4 VSS 1e-15
Cw4 j5 VSS 1e-15
Cw5 k1 OUT 2e-15
Cw6 j2 k1 4e-15
.ends chain
