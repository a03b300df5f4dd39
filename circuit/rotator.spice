.subckt rotator T2 T1 T0 ROT2 ROT1 ROT0 CELL2 CELL1 CELL0 DVDD AVSS

* Cell c takes line T((c - p) mod 3) while ROTp is high. The pointer is one-hot, so every
* T line reaches exactly one cell and the latches see the same load in every state.

* select complements, each driving three pmos gates
xrb0_p rotb0 ROT0 DVDD DVDD sg13_lv_pmos w=1u l=0.13u ng=1
xrb0_n rotb0 ROT0 AVSS AVSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xrb1_p rotb1 ROT1 DVDD DVDD sg13_lv_pmos w=1u l=0.13u ng=1
xrb1_n rotb1 ROT1 AVSS AVSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xrb2_p rotb2 ROT2 DVDD DVDD sg13_lv_pmos w=1u l=0.13u ng=1
xrb2_n rotb2 ROT2 AVSS AVSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* cell 0 from T0, T2, T1
* 1 um gates pass a latch edge to a driver input in tens of picoseconds, and their
* drains add little to the T lines, which the weak sr latches drive
xc0_0n T0 ROT0 CELL0 AVSS sg13_lv_nmos w=1u l=0.13u ng=1
xc0_0p T0 rotb0 CELL0 DVDD sg13_lv_pmos w=1u l=0.13u ng=1
xc0_1n T2 ROT1 CELL0 AVSS sg13_lv_nmos w=1u l=0.13u ng=1
xc0_1p T2 rotb1 CELL0 DVDD sg13_lv_pmos w=1u l=0.13u ng=1
xc0_2n T1 ROT2 CELL0 AVSS sg13_lv_nmos w=1u l=0.13u ng=1
xc0_2p T1 rotb2 CELL0 DVDD sg13_lv_pmos w=1u l=0.13u ng=1

* cell 1 from T1, T0, T2
xc1_0n T1 ROT0 CELL1 AVSS sg13_lv_nmos w=1u l=0.13u ng=1
xc1_0p T1 rotb0 CELL1 DVDD sg13_lv_pmos w=1u l=0.13u ng=1
xc1_1n T0 ROT1 CELL1 AVSS sg13_lv_nmos w=1u l=0.13u ng=1
xc1_1p T0 rotb1 CELL1 DVDD sg13_lv_pmos w=1u l=0.13u ng=1
xc1_2n T2 ROT2 CELL1 AVSS sg13_lv_nmos w=1u l=0.13u ng=1
xc1_2p T2 rotb2 CELL1 DVDD sg13_lv_pmos w=1u l=0.13u ng=1

* cell 2 from T2, T1, T0
xc2_0n T2 ROT0 CELL2 AVSS sg13_lv_nmos w=1u l=0.13u ng=1
xc2_0p T2 rotb0 CELL2 DVDD sg13_lv_pmos w=1u l=0.13u ng=1
xc2_1n T1 ROT1 CELL2 AVSS sg13_lv_nmos w=1u l=0.13u ng=1
xc2_1p T1 rotb1 CELL2 DVDD sg13_lv_pmos w=1u l=0.13u ng=1
xc2_2n T0 ROT2 CELL2 AVSS sg13_lv_nmos w=1u l=0.13u ng=1
xc2_2p T0 rotb2 CELL2 DVDD sg13_lv_pmos w=1u l=0.13u ng=1

* wire loads
cw_rotb0 rotb0 AVSS 3f
cw_rotb1 rotb1 AVSS 3f
cw_rotb2 rotb2 AVSS 3f

.ends
