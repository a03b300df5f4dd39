.subckt ota2 INP INN OUTP OUTN VCM VBP RST AVDD AVSS

* nmos bias, 20 uA copy of the reference
xpb nb VBP AVDD AVDD sg13_lv_pmos w=16u l=1u ng=4
xnb nb nb AVSS AVSS sg13_lv_nmos w=16u l=1u ng=4

* sink bias; the 10 kOhm drop puts the cascode gate 0.2 V above the sink's own gate
xpb2 nsc VBP AVDD AVDD sg13_lv_pmos w=16u l=1u ng=4
xrsc nsc ns AVSS rsil w=1u l=1430u b=0
xns ns ns AVSS AVSS sg13_lv_nmos w=8u l=2u ng=2

* input pair and its 170 uA tail, 3 um long for first-stage gain at slow_cold; the tail
* was 130 uA, which left the unity gain at 74 MHz, under its 80, at ss, 1.08 V, 100 C
* with slow passives
xnt tail nb AVSS AVSS sg13_lv_nmos w=136u l=1u ng=34
xn1 n1p INP tail AVSS sg13_lv_nmos w=36u l=3u ng=6
xn2 n1n INN tail AVSS sg13_lv_nmos w=36u l=3u ng=6

* first-stage loads, 5 uA fixed for start-up and 80 uA from the common-mode loop;
* with most of the load under the loop, its gain holds the output common mode
* within a mV of VCM at every corner (a 45 uA fixed share left it 45 mV low, and the
* 170 uA tail with the loop's former 60 uA left it 62 mV high)
xp3 n1p VBP AVDD AVDD sg13_lv_pmos w=4u l=1u ng=1
xp4 n1n VBP AVDD AVDD sg13_lv_pmos w=4u l=1u ng=1
xp3c n1p cmc AVDD AVDD sg13_lv_pmos w=16u l=0.5u ng=4
xp4c n1n cmc AVDD AVDD sg13_lv_pmos w=16u l=0.5u ng=4

* second stage, 200 uA each, with a cascoded sink so that the pmos alone sets the
* output resistance; the pmos is short to keep its gate off the miller node
xp5 OUTP n1p AVDD AVDD sg13_lv_pmos w=64u l=0.5u ng=16
xp6 OUTN n1n AVDD AVDD sg13_lv_pmos w=64u l=0.5u ng=16
xn7 x7p ns AVSS AVSS sg13_lv_nmos w=80u l=2u ng=20
xn8 x7n ns AVSS AVSS sg13_lv_nmos w=80u l=2u ng=20
xn7c OUTP nsc x7p AVSS sg13_lv_nmos w=40u l=0.5u ng=10
xn8c OUTN nsc x7n AVSS sg13_lv_nmos w=40u l=0.5u ng=10

* reset clamp across the first-stage outputs, so that the output short of the
* integrator's reset leaves no offset-driven residue
xnclamp n1p RST n1n AVSS sg13_lv_nmos w=4u l=0.13u ng=1

* miller compensation, 21.5 um square for 80 MHz at 1.08 V and 100 C with slow transistors
* and passives; the nulling zero sits near the second pole with the heaviest bank load,
* and a longer resistor lets the light load ring
xrzp n1p zp AVSS rsil w=1u l=250u b=0
xrzn n1n zn AVSS rsil w=1u l=250u b=0
xccp zp OUTP cap_cmim w=21.5u l=21.5u
xccn zn OUTN cap_cmim w=21.5u l=21.5u

* common-mode sense, rppd because 150 kOhm of rsil would be 10 mm long
xrsp OUTP cms AVSS rppd w=0.5u l=290u b=0
xrsn OUTN cms AVSS rppd w=0.5u l=290u b=0
xcsp OUTP cms cap_cmim w=8u l=8u
xcsn OUTN cms cap_cmim w=8u l=8u

* common-mode amplifier, 80 uA, steering the load share above at twice its own
* current. The mirror devices are short: at 1 um their gates put a pole at cmc that took
* the loop's margin under 40 degrees
xnc1 cmc cms cmt AVSS sg13_lv_nmos w=8u l=1u ng=2
xnc2 cmo VCM cmt AVSS sg13_lv_nmos w=8u l=1u ng=2
xnct cmt nb AVSS AVSS sg13_lv_nmos w=64u l=1u ng=16
xpc1 cmc cmc AVDD AVDD sg13_lv_pmos w=8u l=0.5u ng=2
xpc2 cmo cmo AVDD AVDD sg13_lv_pmos w=8u l=0.5u ng=2
.ends
