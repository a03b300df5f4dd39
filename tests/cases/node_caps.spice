* two cells' worth of switching nodes, values in the three forms Magic writes
.subckt dac1 OUTP OUTN
X0 dpa0 keepa0 OUTP AVSS sg13_lv_nmos w=1u l=0.13u
C0 dpa0 AVSS 10f
C1 dpa0 dpb0 2e-15
C2 dpb0 AVSS 9f
C3 keepa0 AVSS 3f
C4 keepb0 AVSS 4f
C5 swapa0 AVSS 5f
C6 swapb0 AVSS 1.5e-15
C7 dpa1 AVSS 11f
C8 dpb1 AVSS 11f
C9 keepa1 AVSS 3f
C10 keepb1 AVSS 3f
C11 swapa1 AVSS 6f
C12 swapb1 AVSS 6f
C13 dpa2 AVSS 12f
C14 dpb2 AVSS 14f
C15 keepa2 keepb2 1f
C16 swapa2 AVSS 2f
C17 swapb2 AVSS 2.5f
.ends
