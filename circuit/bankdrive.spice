.subckt bankdrive C0 C1 C2 C3 C4 C5 P0 P1 P2 P3 P4 P5 CB0 CB1 CB2 CB3 CB4 CB5
+ PB0 PB1 PB2 PB3 PB4 PB5 PARK1 PARK2 VBP AVDD AVSS

* complements for the transmission gates of the second integrator's banks;
* the true lines come straight from the logic, which times them break-before-make
xcp0 CB0 C0 AVDD AVDD sg13_lv_pmos w=2u l=0.13u ng=1
xcn0 CB0 C0 AVSS AVSS sg13_lv_nmos w=1u l=0.13u ng=1
xcp1 CB1 C1 AVDD AVDD sg13_lv_pmos w=2u l=0.13u ng=1
xcn1 CB1 C1 AVSS AVSS sg13_lv_nmos w=1u l=0.13u ng=1
xcp2 CB2 C2 AVDD AVDD sg13_lv_pmos w=2u l=0.13u ng=1
xcn2 CB2 C2 AVSS AVSS sg13_lv_nmos w=1u l=0.13u ng=1
xcp3 CB3 C3 AVDD AVDD sg13_lv_pmos w=2u l=0.13u ng=1
xcn3 CB3 C3 AVSS AVSS sg13_lv_nmos w=1u l=0.13u ng=1
xcp4 CB4 C4 AVDD AVDD sg13_lv_pmos w=2u l=0.13u ng=1
xcn4 CB4 C4 AVSS AVSS sg13_lv_nmos w=1u l=0.13u ng=1
xcp5 CB5 C5 AVDD AVDD sg13_lv_pmos w=2u l=0.13u ng=1
xcn5 CB5 C5 AVSS AVSS sg13_lv_nmos w=1u l=0.13u ng=1
xpp0 PB0 P0 AVDD AVDD sg13_lv_pmos w=2u l=0.13u ng=1
xpn0 PB0 P0 AVSS AVSS sg13_lv_nmos w=1u l=0.13u ng=1
xpp1 PB1 P1 AVDD AVDD sg13_lv_pmos w=2u l=0.13u ng=1
xpn1 PB1 P1 AVSS AVSS sg13_lv_nmos w=1u l=0.13u ng=1
xpp2 PB2 P2 AVDD AVDD sg13_lv_pmos w=2u l=0.13u ng=1
xpn2 PB2 P2 AVSS AVSS sg13_lv_nmos w=1u l=0.13u ng=1
xpp3 PB3 P3 AVDD AVDD sg13_lv_pmos w=2u l=0.13u ng=1
xpn3 PB3 P3 AVSS AVSS sg13_lv_nmos w=1u l=0.13u ng=1
xpp4 PB4 P4 AVDD AVDD sg13_lv_pmos w=2u l=0.13u ng=1
xpn4 PB4 P4 AVSS AVSS sg13_lv_nmos w=1u l=0.13u ng=1
xpp5 PB5 P5 AVDD AVDD sg13_lv_pmos w=2u l=0.13u ng=1
xpn5 PB5 P5 AVSS AVSS sg13_lv_nmos w=1u l=0.13u ng=1

* park levels, 20 uA copy of iref into 15 + 15 kOhm of rsil: 0.60 V and 0.30 V,
* ratiometric to VREF like the summing nodes they stand in for
xsrc PARK2 VBP AVDD AVDD sg13_lv_pmos w=16u l=1u ng=4
xrhi PARK2 PARK1 AVSS rsil w=1u l=2181u b=0
xrlo PARK1 AVSS AVSS rsil w=1u l=2181u b=0

* decoupling, so that a unit changing over moves neither level by more than a few mV
xc2 PARK2 AVSS cap_cmim w=26u l=26u
xc1 PARK1 AVSS cap_cmim w=26u l=26u
.ends
