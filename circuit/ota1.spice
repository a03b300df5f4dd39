.subckt ota1 INP INN OUTP OUTN VCM VBP RST AVDD AVSS

* cascode bias: vbc sits 0.2 V above a cascode gate-source drop for the first
* stage, vbc2 another 0.12 V higher so that the second stage's gm device keeps
* its saturation voltage at fast_hot
xpb1 vbc2 VBP AVDD AVDD sg13_lv_pmos w=16u l=1u ng=4
xrb2 vbc2 vbc AVSS rsil w=1u l=857u b=0
xnbc vbc vbc nr AVSS sg13_lv_nmos w=8u l=0.5u ng=2
xrb nr AVSS AVSS rsil w=1u l=1410u b=0

* wide-swing mirror reference, 20 uA
xpb2 nbd VBP AVDD AVDD sg13_lv_pmos w=16u l=1u ng=4
xnbx nbd vbc nbs AVSS sg13_lv_nmos w=8u l=0.5u ng=2
xnb nbs nbd AVSS AVSS sg13_lv_nmos w=16u l=1u ng=4

* input pair tail, 60 uA fixed plus about 60 uA from the common-mode loop
xpt tail VBP AVDD AVDD sg13_lv_pmos w=48u l=1u ng=12
xptc tail cmc AVDD AVDD sg13_lv_pmos w=12u l=0.3u ng=6

* input pair, bulk tied to the tail for headroom at 0.30 V
xp1 n1p INP tail tail sg13_lv_pmos w=80u l=1.5u ng=16
xp2 n1n INN tail tail sg13_lv_pmos w=80u l=1.5u ng=16

* cascoded first-stage loads, 60 uA each
* an uncascoded nmos load held this stage near 28 dB
xn3 s3p nbd AVSS AVSS sg13_lv_nmos w=48u l=1u ng=12
xn4 s3n nbd AVSS AVSS sg13_lv_nmos w=48u l=1u ng=12
xn3c n1p vbc s3p AVSS sg13_lv_nmos w=24u l=0.5u ng=6
xn4c n1n vbc s3n AVSS sg13_lv_nmos w=24u l=0.5u ng=6

* second stage, 250 uA each, cascoded so that r2 alone loads it
* gm device wide for gm/id near 12, since the parked units load this node
xn5 x5p n1p AVSS AVSS sg13_lv_nmos w=42u l=0.3u ng=6
xn6 x5n n1n AVSS AVSS sg13_lv_nmos w=42u l=0.3u ng=6
xn5c OUTP vbc2 x5p AVSS sg13_lv_nmos w=35u l=0.3u ng=5
xn6c OUTN vbc2 x5n AVSS sg13_lv_nmos w=35u l=0.3u ng=5
xp7 OUTP VBP AVDD AVDD sg13_lv_pmos w=200u l=1u ng=50
xp8 OUTN VBP AVDD AVDD sg13_lv_pmos w=200u l=1u ng=50

* reset clamp: shorting the first-stage outputs removes the differential gain,
* so the output and summing-node shorts of the integrator leave no residue
xnclamp n1p RST n1n AVSS sg13_lv_nmos w=4u l=0.13u ng=1

* miller compensation, 21.5 um square for 80 MHz at 1.08 V and 100 C with slow transistors
* and passives at code 8; the nulling zero sits near the second pole with the heaviest
* bank load, and a longer resistor lets the light load ring
xrzp n1p zp AVSS rsil w=1u l=140u b=0
xrzn n1n zn AVSS rsil w=1u l=140u b=0
xccp zp OUTP cap_cmim w=21.5u l=21.5u
xccn zn OUTN cap_cmim w=21.5u l=21.5u

* common-mode sense, rppd because 150 kOhm of rsil would be 10 mm long
xrsp OUTP cms AVSS rppd w=0.5u l=290u b=0
xrsn OUTN cms AVSS rppd w=0.5u l=290u b=0
xcsp OUTP cms cap_cmim w=8u l=8u
xcsn OUTN cms cap_cmim w=8u l=8u

* common-mode amplifier, 20 uA, steering the tail share above; a one-finger pair keeps the
* loop's crossing low enough for 45 degrees with the smaller miller capacitors, and short
* mirror devices keep the pole at cmc well above it
xnc1 cmc cms cmt AVSS sg13_lv_nmos w=4u l=1u ng=1
xnc2 cmo VCM cmt AVSS sg13_lv_nmos w=4u l=1u ng=1
xnct cmt nbd AVSS AVSS sg13_lv_nmos w=16u l=1u ng=4
xpc1 cmc cmc AVDD AVDD sg13_lv_pmos w=2u l=0.3u ng=1
xpc2 cmo cmo AVDD AVDD sg13_lv_pmos w=2u l=0.3u ng=1
.ends
