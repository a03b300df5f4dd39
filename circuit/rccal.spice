.subckt rccal VREF VBP CHG CRST CK R0 R1 R2 R3 R4 R5 CAL AVDD AVSS

* iref copy, six units
* the steering switch is the cascode: with its gate at AVSS it holds the drain near 0.6 v,
* the refcell's own drain level, which a separate cascode could not do above a 0.6 v plate at 1.08 v
xsrc cas VBP AVDD AVDD sg13_lv_pmos w=24u l=1u ng=6

* steering: the copy flows into the replica while CHG is high and into the dump otherwise
* the dump sits near VREF, so the switch node ends each charge where it started
xsw_top TOP chg_n cas AVDD sg13_lv_pmos w=8u l=0.13u ng=2
xsw_dump dump chg_b cas AVDD sg13_lv_pmos w=8u l=0.13u ng=2
xr_dump dump AVSS AVSS rsil w=1u l=290u b=9

* control buffers
xchg1_p chg_n CHG AVDD AVDD sg13_lv_pmos w=2u l=0.13u ng=1
xchg1_n chg_n CHG AVSS AVSS sg13_lv_nmos w=1u l=0.13u ng=1
xchg2_p chg_b chg_n AVDD AVDD sg13_lv_pmos w=2u l=0.13u ng=1
xchg2_n chg_b chg_n AVSS AVSS sg13_lv_nmos w=1u l=0.13u ng=1
xcrst1_p crst_n CRST AVDD AVDD sg13_lv_pmos w=1u l=0.13u ng=1
xcrst1_n crst_n CRST AVSS AVSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xcrst2_p crst_b crst_n AVDD AVDD sg13_lv_pmos w=2u l=0.13u ng=1
xcrst2_n crst_b crst_n AVSS AVSS sg13_lv_nmos w=1u l=0.13u ng=1

* replica discharge
xrst TOP crst_b AVSS AVSS sg13_lv_nmos w=2u l=0.13u ng=1

* replica bank
* 1.195 pF in place of 1.25 pF, so that 32 is the smallest code that reaches 25 ns at
* tt with the drawn comparator, with the plate half a code under VREF there: the plate
* also carries the comparator gate (about 0.1 pF), switches and wiring, and Iref is
* 1.5 % low across the switch replica
* park and bottom plate are both AVSS, so the park lines stay low and a unit out of
* use floats on TOP
xbank TOP AVSS AVSS R0 R1 R2 R3 R4 R5 AVSS AVSS AVSS AVSS AVSS AVSS AVSS capbank_n cnom=1.195p

* decision against a filtered copy of VREF, so that the comparator's kickback lands
* on the local capacitor and not on the VREF pin that the reference cell regulates
* against; three gates hang on the local node and one on the plate, so the local
* capacitor is three times the plate's to make both sides kick alike
xrf VREF vref_local AVSS rsil w=1u l=715u b=0
xcf vref_local AVSS cap_cmim w=51u l=51u
xcmp TOP vref_local vref_local vref_local CK AVSS AVSS CAL cal_n AVDD AVSS comparator

* wire loads
cw_top TOP AVSS 10f
cw_cas cas AVSS 10f

.ends
