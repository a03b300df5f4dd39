.subckt integrator2 VIP VIN SP SN OP ON VCM VBO IRST C0 C1 C2 C3 C4 C5
+ CB0 CB1 CB2 CB3 CB4 CB5 PB0 PB1 PB2 PB3 PB4 PB5 PARK AVDD AVSS params: r2_scale=1
xota SP SN OP ON VCM VBO rst AVDD AVSS ota2
xnet VIP VIN SP SN OP ON rst IRST C0 C1 C2 C3 C4 C5 CB0 CB1 CB2 CB3 CB4 CB5 PB0 PB1 PB2 PB3 PB4 PB5 PARK AVDD AVSS
+ integrator2_network r2_scale={r2_scale}
.ends

* everything around the ota, so that a testbench can open the loop at the ota's gates
.subckt integrator2_network VIP VIN SP SN OP ON RST IRST C0 C1 C2 C3 C4 C5
+ CB0 CB1 CB2 CB3 CB4 CB5 PB0 PB1 PB2 PB3 PB4 PB5 PARK AVDD AVSS params: r2_scale=1
* input resistors, 14.3 kOhm at r2_scale=1
xr2p VIP SP AVSS rsil w=1u l={207.2u*r2_scale} b=9
xr2n VIN SN AVSS rsil w=1u l={207.2u*r2_scale} b=9

* integrating banks, summing node on the switched side
xcp ON SP PARK C0 C1 C2 C3 C4 C5 CB0 CB1 CB2 CB3 CB4 CB5 PB0 PB1 PB2 PB3 PB4 PB5 AVDD AVSS capbank cnom=2p
xcn OP SN PARK C0 C1 C2 C3 C4 C5 CB0 CB1 CB2 CB3 CB4 CB5 PB0 PB1 PB2 PB3 PB4 PB5 AVDD AVSS capbank cnom=2p

* reset buffers
xpi1 rstb IRST AVDD AVDD sg13_lv_pmos w=2u l=0.13u ng=1
xni1 rstb IRST AVSS AVSS sg13_lv_nmos w=1u l=0.13u ng=1
xpi2 RST rstb AVDD AVDD sg13_lv_pmos w=2u l=0.13u ng=1
xni2 RST rstb AVSS AVSS sg13_lv_nmos w=1u l=0.13u ng=1

* reset shorts the outputs together and the summing nodes together, as in the first
* integrator: a short from output to summing node let the ota2 sink pull both to
* ground, where its nmos pair is off, and hold them there through reset
xnro OP RST ON AVSS sg13_lv_nmos w=20u l=0.5u ng=4
xpro OP rstb ON AVDD sg13_lv_pmos w=40u l=0.5u ng=8
xnrs SP RST SN AVSS sg13_lv_nmos w=20u l=0.5u ng=4
xprs SP rstb SN AVDD sg13_lv_pmos w=40u l=0.5u ng=8

* wiring estimate
cwsp SP AVSS 50f
cwsn SN AVSS 50f
cwop OP AVSS 50f
cwon ON AVSS 50f
.ends
