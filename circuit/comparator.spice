.subckt comparator INP INN REFP REFN CK PSET PCLR Q QB AVDD AVSS

* CK drives the tail and the precharge devices directly, so it must come from a buffer
* (the quantizer's own, or a bridge output for the calibration comparator)

* tail switch, wide enough to keep the decision within 1.4 ns at slow_cold
xtail tail CK AVSS AVSS sg13_lv_nmos w=12u l=0.13u ng=4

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
xpre_oa oa CK AVDD AVDD sg13_lv_pmos w=1u l=0.13u ng=1
xpre_ob ob CK AVDD AVDD sg13_lv_pmos w=1u l=0.13u ng=1
xpre_xa xa CK AVDD AVDD sg13_lv_pmos w=1u l=0.13u ng=1
xpre_xb xb CK AVDD AVDD sg13_lv_pmos w=1u l=0.13u ng=1

* sr latch on the precharged outputs, Q = not(PCLR or oa and QB)
* a preset turns off the pull-up that the opposite decision would use, so it holds
* while the clock runs, and precharge (oa and ob high) leaves the state as it is.
* The oa and ob devices load the latch differently in the two states. Their nmos sit
* at ground, where the load does not depend on the state, and their pmos are 1 um,
* which keeps the resulting hysteresis near -1 mV (it favours a change of decision).
xq_pc q_m PCLR AVDD AVDD sg13_lv_pmos w=2u l=0.13u ng=1
xq_pa Q oa q_m AVDD sg13_lv_pmos w=1u l=0.13u ng=1
xq_pb Q QB q_m AVDD sg13_lv_pmos w=2u l=0.13u ng=1
xq_nb Q QB q_s AVSS sg13_lv_nmos w=1u l=0.13u ng=1
xq_na q_s oa AVSS AVSS sg13_lv_nmos w=1u l=0.13u ng=1
xq_nc Q PCLR AVSS AVSS sg13_lv_nmos w=1u l=0.13u ng=1
xqb_pc qb_m PSET AVDD AVDD sg13_lv_pmos w=2u l=0.13u ng=1
xqb_pa QB ob qb_m AVDD sg13_lv_pmos w=1u l=0.13u ng=1
xqb_pb QB Q qb_m AVDD sg13_lv_pmos w=2u l=0.13u ng=1
xqb_nb QB Q qb_s AVSS sg13_lv_nmos w=1u l=0.13u ng=1
xqb_na qb_s ob AVSS AVSS sg13_lv_nmos w=1u l=0.13u ng=1
xqb_nc QB PSET AVSS AVSS sg13_lv_nmos w=1u l=0.13u ng=1

.ends
