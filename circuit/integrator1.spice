.subckt integrator1 SP SN OP ON VCM VBO IRST C0 C1 C2 C3 C4 C5 P0 P1 P2 P3 P4 P5 PARK AVDD AVSS
xota SP SN OP ON VCM VBO rst AVDD AVSS ota1
xnet SP SN OP ON rst IRST C0 C1 C2 C3 C4 C5 P0 P1 P2 P3 P4 P5 PARK AVDD AVSS integrator1_network
.ends

* everything around the ota, so that a testbench can open the loop at the ota's gates
.subckt integrator1_network SP SN OP ON RST IRST C0 C1 C2 C3 C4 C5 P0 P1 P2 P3 P4 P5 PARK AVDD AVSS
* integrating banks, summing node on the switched side
xcp ON SP PARK C0 C1 C2 C3 C4 C5 P0 P1 P2 P3 P4 P5 AVSS capbank_n cnom=4.7p
xcn OP SN PARK C0 C1 C2 C3 C4 C5 P0 P1 P2 P3 P4 P5 AVSS capbank_n cnom=4.7p

* reset buffers
xpi1 rstb IRST AVDD AVDD sg13_lv_pmos w=2u l=0.13u ng=1
xni1 rstb IRST AVSS AVSS sg13_lv_nmos w=1u l=0.13u ng=1
xpi2 RST rstb AVDD AVDD sg13_lv_pmos w=2u l=0.13u ng=1
xni2 RST rstb AVSS AVSS sg13_lv_nmos w=1u l=0.13u ng=1

* reset shorts the outputs together and the summing nodes together, never a
* capacitor alone, so that the summing nodes keep 0.30 V and the outputs 0.60 V,
* and the ota's own clamp stops it amplifying its offset into the output short
xnro OP RST ON AVSS sg13_lv_nmos w=20u l=0.5u ng=4
xpro OP rstb ON AVDD sg13_lv_pmos w=40u l=0.5u ng=8
xnrs SP RST SN AVSS sg13_lv_nmos w=20u l=0.5u ng=4
xprs SP rstb SN AVDD sg13_lv_pmos w=20u l=0.5u ng=4

* wiring estimate
cwsp SP AVSS 50f
cwsn SN AVSS 50f
cwop OP AVSS 50f
cwon ON AVSS 50f
.ends
