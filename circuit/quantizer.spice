.subckt quantizer VP VN CK IRST VBP T2 T1 T0 AVDD AVSS

* threshold string current, six units off VBP
xstring tap_hi VBP AVDD AVDD sg13_lv_pmos w=24u l=1u ng=6

* rsil string of 2 kohm units, with the reference cell's input switch replica at its 0.30 v point,
* so that everything below tap_mid copies rref and tap_mid sits at VREF
xr_hi tap_hi tap_mid AVSS rsil w=1u l=290u b=0
xr_mid tap_mid tap_lo AVSS rsil w=1u l=290u b=0
xr_upper tap_lo half AVSS rsil w=1u l=1160u b=0
xsw half AVDD half_low AVSS sg13_lv_nmos w=13u l=0.5u ng=1
xr_lower half_low AVSS AVSS rsil w=1u l=1450u b=0

* tap decoupling against comparator kickback
xc_hi tap_hi AVSS cap_cmim w=18u l=18u
xc_mid tap_mid AVSS cap_cmim w=18u l=18u
xc_lo tap_lo AVSS cap_cmim w=18u l=18u

* clock buffer shared by the three comparators
xclock CK clk AVDD AVSS quantizer_clock

* comparators at +120, 0 and -120 mv; reset presets the code to +1 (011) straight from
* IRST, whose bridge drives the six small preset gates
xcmp2 VP VN tap_hi tap_lo clk AVSS IRST T2 t2_n AVDD AVSS comparator
xcmp1 VP VN tap_mid tap_mid clk IRST AVSS T1 t1_n AVDD AVSS comparator
xcmp0 VP VN tap_lo tap_hi clk IRST AVSS T0 t0_n AVDD AVSS comparator

* wire loads
cw_vp VP AVSS 15f
cw_vn VN AVSS 15f
cw_ck CK AVSS 5f
cw_clk clk AVSS 15f
cw_irst IRST AVSS 5f
cw_hi tap_hi AVSS 5f
cw_mid tap_mid AVSS 5f
cw_lo tap_lo AVSS 5f

.ends

* clock buffer, also placed by the comparator testbenches
.subckt quantizer_clock CK CLK AVDD AVSS
xckn_p ckn CK AVDD AVDD sg13_lv_pmos w=3u l=0.13u ng=1
xckn_n ckn CK AVSS AVSS sg13_lv_nmos w=1.5u l=0.13u ng=1
xclk_p CLK ckn AVDD AVDD sg13_lv_pmos w=18u l=0.13u ng=6
xclk_n CLK ckn AVSS AVSS sg13_lv_nmos w=9u l=0.13u ng=3
.ends
