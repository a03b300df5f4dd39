* two-stage fragment, extracted by Magic
.subckt pair A B OUT VDD VSS
X0 OUT A mid VSS sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=0.5u pre_layout=0
X1 mid A OUT VSS sg13_lv_nmos ad=3p pd=8u as=1p ps=4u w=2u l=0.5u pre_layout=0
X2 OUT A mid VSS sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=1u pre_layout=0
X3 VSS VSS VSS VSS sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=0.5u pre_layout=0
X4 OUT B VDD VDD sg13_lv_pmos ad=1p pd=4u as=1p ps=4u w=4u l=0.5u pre_layout=0
X5 OUT B VDD VDD sg13_lv_pmos ad=1p pd=4u as=1p ps=4u w=4u l=0.5u pre_layout=0
X6 OUT mid VSS rsil l=10u w=1u
Cw0 OUT VSS 1e-15
Cw1 VSS OUT 2.5e-15
Cw2 A VSS 3e-16
.ends pair
