* common-mode sense and amplifier fragments, as written by hand and as extracted
.subckt amp_schematic OUTP OUTN VCM AVDD AVSS
xrsp OUTP cms AVSS rppd w=0.5u l=290u b=0
xrsn OUTN cms AVSS rppd w=0.5u l=290u b=0
xnc1 cmc cms cmt AVSS sg13_lv_nmos w=8u l=1u ng=2
xnc2 cmo VCM cmt AVSS sg13_lv_nmos
+ w=8u l=1u ng=2
xpc1 cmc cmc AVDD AVDD sg13_lv_pmos w=16u l=1u ng=4
xpc2 cmo cmo AVDD AVDD sg13_lv_pmos w=16u l=1u ng=4
.ends amp_schematic

.subckt amp_extracted OUTP OUTN VCM AVDD AVSS params: trim=0
X3 cmo VCM cmt AVSS sg13_lv_nmos ad=1.52e-12 pd=8.76e-06 as=2.72e-12 ps=1.736e-05 w=8e-06 l=1u pre_layout=0 ng=2
X18 cmt cms cmc AVSS sg13_lv_nmos ad=2.72e-12 pd=1.736e-05 as=1.52e-12 ps=8.76e-06 w=8e-06 l=1u pre_layout=0 ng=2
X20 cms X20_section1 AVSS rppd l=7.25025e-05 w=0.5u b=0 rzspec=5.25e-05
X21 cmc cmc AVDD AVDD sg13_lv_pmos ad=2.72e-12 pd=1.736e-05 as=1.52e-12 ps=8.76e-06 w=1.6e-05 l=1u pre_layout=0 ng=4
Cw24 AVSS cms 1.17265e-14
Cw297 cmc cms 2.15265e-15
.ends

* the sense net drives a second device on cmc
.subckt amp_twice OUTP OUTN VCM AVDD AVSS
xrsp OUTP cms AVSS rppd w=0.5u l=290u b=0
xnc1 cmc cms cmt AVSS sg13_lv_nmos w=8u l=1u ng=2
xnc3 cmt cms cmc AVSS sg13_lv_nmos w=8u l=1u ng=2
xpc1 cmc cmc AVDD AVDD sg13_lv_pmos w=16u l=1u ng=4
.ends amp_twice

* the sense net only reaches a device off cmc
.subckt amp_elsewhere OUTP OUTN VCM AVDD AVSS
xrsp OUTP cms AVSS rppd w=0.5u l=290u b=0
xnc1 cmo cms cmt AVSS sg13_lv_nmos w=8u l=1u ng=2
xpc1 cmc cmc AVDD AVDD sg13_lv_pmos w=16u l=1u ng=4
.ends amp_elsewhere

* no sense net at all
.subckt amp_unsensed OUTP OUTN VCM AVDD AVSS
xnc1 cmc VCM cmt AVSS sg13_lv_nmos w=8u l=1u ng=2
xpc1 cmc cmc AVDD AVDD sg13_lv_pmos w=16u l=1u ng=4
.ends amp_unsensed
