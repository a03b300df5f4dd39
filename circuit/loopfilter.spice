.include integrator1.spice
.include integrator2.spice
.include bankdrive.spice

.subckt loopfilter S1P S1N O1P O1N O2P O2N VREF VBP VBO IRST C0 C1 C2 C3 C4 C5 P0 P1 P2 P3 P4 P5
+ T2 T1 T0 CELL2 CELL1 CELL0 W1 W2 AVDD AVSS DVDD params: r2_scale=1 iu2_scale=1

xdrive C0 C1 C2 C3 C4 C5 P0 P1 P2 P3 P4 P5 cb0 cb1 cb2 cb3 cb4 cb5 pb0 pb1 pb2 pb3 pb4 pb5 park1 park2 VBP AVDD AVSS bankdrive
xint1 S1P S1N O1P O1N VREF VBO IRST C0 C1 C2 C3 C4 C5 P0 P1 P2 P3 P4 P5 park1 AVDD AVSS integrator1
xint2 O1P O1N s2p s2n O2P O2N VREF VBO IRST C0 C1 C2 C3 C4 C5
+ cb0 cb1 cb2 cb3 cb4 cb5 pb0 pb1 pb2 pb3 pb4 pb5 park2 AVDD AVSS integrator2 r2_scale={r2_scale}

* feedback, a high code takes current from the positive side; DAC1's cells take
* their lines through the rotator, DAC2 takes the thermometer as it is
xdac1 S1N S1P CELL2 CELL1 CELL0 W1 VBP AVDD AVSS DVDD dac1
xdac2 s2n s2p T2 T1 T0 W2 VBP AVDD AVSS DVDD dac2 iu2_scale={iu2_scale}

* estimated wiring
cw_s1p S1P AVSS 30f
cw_s1n S1N AVSS 30f
cw_o1p O1P AVSS 40f
cw_o1n O1N AVSS 40f
cw_s2p s2p AVSS 30f
cw_s2n s2n AVSS 30f
cw_o2p O2P AVSS 40f
cw_o2n O2N AVSS 40f

.ends
