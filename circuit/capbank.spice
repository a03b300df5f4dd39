.subckt capbank TOP BOT PARK C0 C1 C2 C3 C4 C5 CB0 CB1 CB2 CB3 CB4 CB5
+ PB0 PB1 PB2 PB3 PB4 PB5 AVDD AVSS params: cnom=1p
.param scale={cnom/4.7p}

* square cmim side for a capacitance c, with 1.5 fF/um2 and 0.04 fF/um of edge
.func side(c) {(sqrt(2.56e-8 + 6e-3*c*1e12) - 1.6e-4)/3e-3*1e-6}

* fixed half
xcf TOP BOT cap_cmim w={side(cnom/2)} l={side(cnom/2)}

* binary units; a unit out of use hangs between TOP and PARK, so it joins and
* leaves the summing node at the voltage of the rest of the bank
xc0 TOP n0 cap_cmim w={side(cnom/64)} l={side(cnom/64)}
xc1 TOP n1 cap_cmim w={side(cnom/32)} l={side(cnom/32)}
xc2 TOP n2 cap_cmim w={side(cnom/16)} l={side(cnom/16)}
xc3 TOP n3 cap_cmim w={side(cnom/8)} l={side(cnom/8)}
xc4 TOP n4 cap_cmim w={side(cnom/4)} l={side(cnom/4)}
xc5 TOP n5 cap_cmim w={side(cnom/2)} l={side(cnom/2)}

* connect gates, width follows the unit so that every unit has the same rc
* l=0.5u beats both 0.13u and 1u on resistance at 0.6 V at slow_cold; twice the
* first bank's width per unit of capacitance, because at 0.6 V the nmos half barely
* conducts at slow_cold and the series rc would show as a short against the replica
xnc0 n0 C0 BOT AVSS sg13_lv_nmos w={max(scale*1.25u,0.3u)} l=0.5u ng=1
xpc0 n0 CB0 BOT AVDD sg13_lv_pmos w={max(scale*2.5u,0.3u)} l=0.5u ng=1
xnc1 n1 C1 BOT AVSS sg13_lv_nmos w={max(scale*2.5u,0.3u)} l=0.5u ng=1
xpc1 n1 CB1 BOT AVDD sg13_lv_pmos w={max(scale*5u,0.3u)} l=0.5u ng=1
xnc2 n2 C2 BOT AVSS sg13_lv_nmos w={scale*5u} l=0.5u ng=1
xpc2 n2 CB2 BOT AVDD sg13_lv_pmos w={scale*10u} l=0.5u ng=2
xnc3 n3 C3 BOT AVSS sg13_lv_nmos w={scale*10u} l=0.5u ng=2
xpc3 n3 CB3 BOT AVDD sg13_lv_pmos w={scale*20u} l=0.5u ng=4
xnc4 n4 C4 BOT AVSS sg13_lv_nmos w={scale*20u} l=0.5u ng=4
xpc4 n4 CB4 BOT AVDD sg13_lv_pmos w={scale*40u} l=0.5u ng=8
xnc5 n5 C5 BOT AVSS sg13_lv_nmos w={scale*40u} l=0.5u ng=8
xpc5 n5 CB5 BOT AVDD sg13_lv_pmos w={scale*80u} l=0.5u ng=16

* park gates, weak on purpose: each parked unit sees a few ns of rc to its park level,
* so above about 30 MHz it loads the ota output as a resistor, not as a capacitor
* pmos only: at 0.60 V an nmos half barely conducts at slow_cold
xpp0 n0 PB0 PARK AVDD sg13_lv_pmos w=0.3u l={max(0.5u,0.5u*0.3u/(scale*0.5625u))} ng=1
xpp1 n1 PB1 PARK AVDD sg13_lv_pmos w={max(scale*1.125u,0.3u)} l=0.5u ng=1
xpp2 n2 PB2 PARK AVDD sg13_lv_pmos w={max(scale*2.25u,0.3u)} l=0.5u ng=1
xpp3 n3 PB3 PARK AVDD sg13_lv_pmos w={scale*4.5u} l=0.5u ng=1
xpp4 n4 PB4 PARK AVDD sg13_lv_pmos w={scale*9u} l=0.5u ng=2
xpp5 n5 PB5 PARK AVDD sg13_lv_pmos w={scale*18u} l=0.5u ng=4
.ends
