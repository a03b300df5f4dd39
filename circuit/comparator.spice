.subckt comparator INP INN REFP REFN CK PSET PCLR Q QB AVDD AVSS

* clock buffer
xckn_p ckn CK AVDD AVDD sg13_lv_pmos w=2u l=0.13u ng=1
xckn_n ckn CK AVSS AVSS sg13_lv_nmos w=1u l=0.13u ng=1
xclk_p clk ckn AVDD AVDD sg13_lv_pmos w=6u l=0.13u ng=2
xclk_n clk ckn AVSS AVSS sg13_lv_nmos w=3u l=0.13u ng=1

* tail switch, wide enough to keep the decision within 1.4 ns at slow_cold
xtail tail clk AVSS AVSS sg13_lv_nmos w=12u l=0.13u ng=4

* input pairs, 12 um2 each so that the offset sigma stays near 5 mV; long enough
* for 0.1 v overdrive at ss and 0 c
xsig_p xa INP tail AVSS sg13_lv_nmos w=12u l=1u ng=6
xsig_n xb INN tail AVSS sg13_lv_nmos w=12u l=1u ng=6
xref_p xb REFP tail AVSS sg13_lv_nmos w=12u l=1u ng=6
xref_n xa REFN tail AVSS sg13_lv_nmos w=12u l=1u ng=6

* regenerative latch, 0.3 um long because its mismatch reaches the input nearly undivided
xlatn_a oa ob xa AVSS sg13_lv_nmos w=4u l=0.3u ng=1
xlatn_b ob oa xb AVSS sg13_lv_nmos w=4u l=0.3u ng=1
xlatp_a oa ob AVDD AVDD sg13_lv_pmos w=4u l=0.3u ng=1
xlatp_b ob oa AVDD AVDD sg13_lv_pmos w=4u l=0.3u ng=1

* precharge
xpre_oa oa clk AVDD AVDD sg13_lv_pmos w=1u l=0.13u ng=1
xpre_ob ob clk AVDD AVDD sg13_lv_pmos w=1u l=0.13u ng=1
xpre_xa xa clk AVDD AVDD sg13_lv_pmos w=1u l=0.13u ng=1
xpre_xb xb clk AVDD AVDD sg13_lv_pmos w=1u l=0.13u ng=1

* set and reset pulses
* each pulse is blocked by the opposite preset, so a preset holds even while the clock runs
xset_p1 set_m oa AVDD AVDD sg13_lv_pmos w=1u l=0.13u ng=1
xset_p2 set PCLR set_m AVDD sg13_lv_pmos w=1u l=0.13u ng=1
xset_n1 set oa AVSS AVSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xset_n2 set PCLR AVSS AVSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xrst_p1 rst_m ob AVDD AVDD sg13_lv_pmos w=1u l=0.13u ng=1
xrst_p2 rst PSET rst_m AVDD sg13_lv_pmos w=1u l=0.13u ng=1
xrst_n1 rst ob AVSS AVSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xrst_n2 rst PSET AVSS AVSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* nor sr latch
xq_p1 q_m1 rst AVDD AVDD sg13_lv_pmos w=3u l=0.13u ng=1
xq_p2 q_m2 PCLR q_m1 AVDD sg13_lv_pmos w=3u l=0.13u ng=1
xq_p3 Q QB q_m2 AVDD sg13_lv_pmos w=3u l=0.13u ng=1
xq_n1 Q rst AVSS AVSS sg13_lv_nmos w=1u l=0.13u ng=1
xq_n2 Q PCLR AVSS AVSS sg13_lv_nmos w=1u l=0.13u ng=1
xq_n3 Q QB AVSS AVSS sg13_lv_nmos w=1u l=0.13u ng=1
xqb_p1 qb_m1 set AVDD AVDD sg13_lv_pmos w=3u l=0.13u ng=1
xqb_p2 qb_m2 PSET qb_m1 AVDD sg13_lv_pmos w=3u l=0.13u ng=1
xqb_p3 QB Q qb_m2 AVDD sg13_lv_pmos w=3u l=0.13u ng=1
xqb_n1 QB set AVSS AVSS sg13_lv_nmos w=1u l=0.13u ng=1
xqb_n2 QB PSET AVSS AVSS sg13_lv_nmos w=1u l=0.13u ng=1
xqb_n3 QB Q AVSS AVSS sg13_lv_nmos w=1u l=0.13u ng=1

.ends
