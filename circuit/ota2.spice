.subckt ota2 INP INN OUTP OUTN VCM VBP AVDD AVSS

* nmos bias, 20 uA copy of the reference
xpb nb VBP AVDD AVDD sg13_lv_pmos w=16u l=1u ng=4
xnb nb nb AVSS AVSS sg13_lv_nmos w=16u l=1u ng=4

* long sink bias, because short nmos sinks cost 6 dB of gain here
xpb2 ns VBP AVDD AVDD sg13_lv_pmos w=16u l=1u ng=4
xns ns ns AVSS AVSS sg13_lv_nmos w=4u l=2u ng=1

* input pair and its 100 uA tail, 3 um long for first-stage gain at slow_cold
xnt tail nb AVSS AVSS sg13_lv_nmos w=80u l=1u ng=20
xn1 n1p INP tail AVSS sg13_lv_nmos w=36u l=3u ng=6
xn2 n1n INN tail AVSS sg13_lv_nmos w=36u l=3u ng=6

* first-stage loads, 30 uA fixed plus about 20 uA from the common-mode loop,
* all long because every device on these nodes sets the gain
xp3 n1p VBP AVDD AVDD sg13_lv_pmos w=48u l=2u ng=12
xp4 n1n VBP AVDD AVDD sg13_lv_pmos w=48u l=2u ng=12
xp3c n1p cmc AVDD AVDD sg13_lv_pmos w=12u l=1u ng=3
xp4c n1n cmc AVDD AVDD sg13_lv_pmos w=12u l=1u ng=3

* second stage, 150 uA each, 0.8 um for output resistance
xp5 OUTP n1p AVDD AVDD sg13_lv_pmos w=48u l=0.8u ng=8
xp6 OUTN n1n AVDD AVDD sg13_lv_pmos w=48u l=0.8u ng=8
xn7 OUTP ns AVSS AVSS sg13_lv_nmos w=30u l=2u ng=8
xn8 OUTN ns AVSS AVSS sg13_lv_nmos w=30u l=2u ng=8

* miller compensation with nulling resistors, zero placed for phase margin at fast_hot
xrzp n1p zp AVSS rppd w=1u l=7u b=0
xrzn n1n zn AVSS rppd w=1u l=7u b=0
xccp zp OUTP cap_cmim w=23u l=23u
xccn zn OUTN cap_cmim w=23u l=23u

* common-mode sense
xrsp OUTP cms AVSS rppd w=0.5u l=290u b=0
xrsn OUTN cms AVSS rppd w=0.5u l=290u b=0
xcsp OUTP cms cap_cmim w=8u l=8u
xcsn OUTN cms cap_cmim w=8u l=8u

* common-mode amplifier, 20 uA, steering the load share above
xnc1 cmc cms cmt AVSS sg13_lv_nmos w=8u l=1u ng=2
xnc2 cmo VCM cmt AVSS sg13_lv_nmos w=8u l=1u ng=2
xnct cmt nb AVSS AVSS sg13_lv_nmos w=16u l=1u ng=4
xpc1 cmc cmc AVDD AVDD sg13_lv_pmos w=6u l=1u ng=1
xpc2 cmo cmo AVDD AVDD sg13_lv_pmos w=6u l=1u ng=1
.ends
