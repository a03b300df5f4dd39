.subckt capbank TOP BOT D0 D1 D2 D3 D4 D5 AVDD AVSS params: cnom=1p
.param scale={cnom/4.7p}

* square cmim side for a capacitance c, with 1.5 fF/um2 and 0.04 fF/um of edge
.func side(c) {(sqrt(2.56e-8 + 6e-3*c*1e12) - 1.6e-4)/3e-3*1e-6}

* fixed half
xcf TOP BOT cap_cmim w={side(cnom/2)} l={side(cnom/2)}

* binary units, switch on the summing-node side
xc0 TOP n0 cap_cmim w={side(cnom/64)} l={side(cnom/64)}
xc1 TOP n1 cap_cmim w={side(cnom/32)} l={side(cnom/32)}
xc2 TOP n2 cap_cmim w={side(cnom/16)} l={side(cnom/16)}
xc3 TOP n3 cap_cmim w={side(cnom/8)} l={side(cnom/8)}
xc4 TOP n4 cap_cmim w={side(cnom/4)} l={side(cnom/4)}
xc5 TOP n5 cap_cmim w={side(cnom/2)} l={side(cnom/2)}

* transmission gates, width follows the unit so that every unit has the same rc
* l=0.5u beats both 0.13u and 1u on resistance at 0.6 V at slow_cold
xn0 n0 g0 BOT AVSS sg13_lv_nmos w={max(scale*0.625u,0.3u)} l=0.5u ng=1
xp0 n0 b0 BOT AVDD sg13_lv_pmos w={max(scale*1.25u,0.3u)} l=0.5u ng=1
xn1 n1 g1 BOT AVSS sg13_lv_nmos w={max(scale*1.25u,0.3u)} l=0.5u ng=1
xp1 n1 b1 BOT AVDD sg13_lv_pmos w={max(scale*2.5u,0.3u)} l=0.5u ng=1
xn2 n2 g2 BOT AVSS sg13_lv_nmos w={max(scale*2.5u,0.3u)} l=0.5u ng=1
xp2 n2 b2 BOT AVDD sg13_lv_pmos w={max(scale*5u,0.3u)} l=0.5u ng=1
xn3 n3 g3 BOT AVSS sg13_lv_nmos w={scale*5u} l=0.5u ng=1
xp3 n3 b3 BOT AVDD sg13_lv_pmos w={scale*10u} l=0.5u ng=2
xn4 n4 g4 BOT AVSS sg13_lv_nmos w={scale*10u} l=0.5u ng=2
xp4 n4 b4 BOT AVDD sg13_lv_pmos w={scale*20u} l=0.5u ng=4
xn5 n5 g5 BOT AVSS sg13_lv_nmos w={scale*20u} l=0.5u ng=4
xp5 n5 b5 BOT AVDD sg13_lv_pmos w={scale*40u} l=0.5u ng=8

* code buffers
xib0 b0 D0 AVDD AVDD sg13_lv_pmos w=1u l=0.13u ng=1
xnb0 b0 D0 AVSS AVSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xig0 g0 b0 AVDD AVDD sg13_lv_pmos w=1u l=0.13u ng=1
xng0 g0 b0 AVSS AVSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xib1 b1 D1 AVDD AVDD sg13_lv_pmos w=1u l=0.13u ng=1
xnb1 b1 D1 AVSS AVSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xig1 g1 b1 AVDD AVDD sg13_lv_pmos w=1u l=0.13u ng=1
xng1 g1 b1 AVSS AVSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xib2 b2 D2 AVDD AVDD sg13_lv_pmos w=1u l=0.13u ng=1
xnb2 b2 D2 AVSS AVSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xig2 g2 b2 AVDD AVDD sg13_lv_pmos w=1u l=0.13u ng=1
xng2 g2 b2 AVSS AVSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xib3 b3 D3 AVDD AVDD sg13_lv_pmos w=1u l=0.13u ng=1
xnb3 b3 D3 AVSS AVSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xig3 g3 b3 AVDD AVDD sg13_lv_pmos w=1u l=0.13u ng=1
xng3 g3 b3 AVSS AVSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xib4 b4 D4 AVDD AVDD sg13_lv_pmos w=1u l=0.13u ng=1
xnb4 b4 D4 AVSS AVSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xig4 g4 b4 AVDD AVDD sg13_lv_pmos w=1u l=0.13u ng=1
xng4 g4 b4 AVSS AVSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xib5 b5 D5 AVDD AVDD sg13_lv_pmos w=1u l=0.13u ng=1
xnb5 b5 D5 AVSS AVSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xig5 g5 b5 AVDD AVDD sg13_lv_pmos w=1u l=0.13u ng=1
xng5 g5 b5 AVSS AVSS sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends
