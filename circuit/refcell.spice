.subckt refcell VREF VBP VBO AVDD AVSS

* reference pmos, six units of 5 uA
xref1 u VBP AVDD AVDD sg13_lv_pmos w=4u l=1u ng=1
xref2 u VBP AVDD AVDD sg13_lv_pmos w=4u l=1u ng=1
xref3 u VBP AVDD AVDD sg13_lv_pmos w=4u l=1u ng=1
xref4 u VBP AVDD AVDD sg13_lv_pmos w=4u l=1u ng=1
xref5 u VBP AVDD AVDD sg13_lv_pmos w=4u l=1u ng=1
xref6 u VBP AVDD AVDD sg13_lv_pmos w=4u l=1u ng=1

* cascode on the units
* Without it the loop trims VSG for the units' own output conductance, which DAC1's
* 18 um copy does not share, and at 300 kHz only part of the trim arrives. The gate
* sits a narrow diode's VSG below AVDD, so the units' drain follows AVDD. Wide and in
* weak inversion, the cascode keeps 0.14 V at ff, 1.08 V, 100 C, where it has least.
xrc x vcp u u sg13_lv_pmos w=96u l=0.5u ng=24
xcd vcp vcp AVDD AVDD sg13_lv_pmos w=1u l=1u ng=1
xcn vcp nb AVSS AVSS sg13_lv_nmos w=4u l=2u ng=1

* rref, input switch replica at the 0.30 V midpoint
* 1501.5 um halves put VBP where the units held it with their drains at 0.6 V
xr1 x mid AVSS rsil w=1u l=1501.5u
xsw mid AVDD low AVSS sg13_lv_nmos w=13u l=0.5u ng=1
xr2 low AVSS AVSS rsil w=1u l=1501.5u

* error amplifier
xin1 d1 x tail AVSS sg13_lv_nmos w=4u l=2u ng=1
xin2 VBP VREF tail AVSS sg13_lv_nmos w=4u l=2u ng=1
xld1 d1 d1 AVDD AVDD sg13_lv_pmos w=2u l=1u ng=1
xld2 VBP d1 AVDD AVDD sg13_lv_pmos w=2u l=1u ng=1
xtail tail nb AVSS AVSS sg13_lv_nmos w=4u l=2u ng=1

* tail bias from a vbp copy
xbp nb VBP AVDD AVDD sg13_lv_pmos w=4u l=1u ng=1
xbn nb nb AVSS AVSS sg13_lv_nmos w=4u l=2u ng=1

* start-up, released once x passes about 0.3 V
xsup s AVSS AVDD AVDD sg13_lv_pmos w=0.3u l=10u ng=1
xsun s x AVSS AVSS sg13_lv_nmos w=1u l=1u ng=1
xsu VBP s AVSS AVSS sg13_lv_nmos w=1u l=1u ng=1

* compensation
xcc AVDD VBP cap_cmim w=30u l=30u

* ota bias, six units of 5.2 uA with VREF across rppd: the OTAs need a current that holds
* their bandwidth over temperature, where rsil's +3100 ppm/K would take a fifth of it at 100 C
xbo1 y VBO AVDD AVDD sg13_lv_pmos w=4u l=1u ng=1
xbo2 y VBO AVDD AVDD sg13_lv_pmos w=4u l=1u ng=1
xbo3 y VBO AVDD AVDD sg13_lv_pmos w=4u l=1u ng=1
xbo4 y VBO AVDD AVDD sg13_lv_pmos w=4u l=1u ng=1
xbo5 y VBO AVDD AVDD sg13_lv_pmos w=4u l=1u ng=1
xbo6 y VBO AVDD AVDD sg13_lv_pmos w=4u l=1u ng=1
xro y AVSS AVSS rppd w=1u l=74.5u b=0

* its error amplifier, on the same tail bias
xio1 e1 y otail AVSS sg13_lv_nmos w=4u l=2u ng=1
xio2 VBO VREF otail AVSS sg13_lv_nmos w=4u l=2u ng=1
xlo1 e1 e1 AVDD AVDD sg13_lv_pmos w=2u l=1u ng=1
xlo2 VBO e1 AVDD AVDD sg13_lv_pmos w=2u l=1u ng=1
xto otail nb AVSS AVSS sg13_lv_nmos w=4u l=2u ng=1
xcco AVDD VBO cap_cmim w=30u l=30u

.ends
