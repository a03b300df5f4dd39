.subckt comparator INP INN REFP REFN CK PSET PCLR Q QB AVDD AVSS

* CK drives the latch's tail and the precharge devices directly, so it must come from a
* buffer (the quantizer's own, or a bridge output for the calibration comparator)

* preamplifier, biased at all times so that the input gates carry the same channel charge
* in both clock phases and the latch's kick reaches them only through Cgd.
* Input pairs 12 um2 each, for an offset sigma near 4 mV
xsig_p dn INP src_sig AVSS sg13_lv_nmos w=12u l=1u ng=6
xsig_n up INN src_sig AVSS sg13_lv_nmos w=12u l=1u ng=6
xref_p up REFP src_ref AVSS sg13_lv_nmos w=12u l=1u ng=6
xref_n dn REFN src_ref AVSS sg13_lv_nmos w=12u l=1u ng=6

* one tail for each pair, about 4 uA at tt. With a shared tail the pairs' currents follow
* their common modes, and the taps' 4 mV under the signal moved the outer thresholds by 10 mV
xrtail_sig src_sig AVSS AVSS rhigh w=0.5u l=24u
xrtail_ref src_ref AVSS AVSS rhigh w=0.5u l=24u

* loads for a gain near 3, short enough that the outputs sit near 0.95 V, where the latch's
* input pair still decides within 1.5 ns at slow_cold with its wiring
xrload_up AVDD up AVSS rhigh w=0.5u l=16u
xrload_dn AVDD dn AVSS rhigh w=0.5u l=16u

* latch tail
xtail tail CK AVSS AVSS sg13_lv_nmos w=8u l=0.13u ng=4

* latch input pair, 2 um2, whose offset is divided by the preamplifier's gain
xin_a xa up tail AVSS sg13_lv_nmos w=4u l=0.5u ng=2
xin_b xb dn tail AVSS sg13_lv_nmos w=4u l=0.5u ng=2

* regenerative latch, 0.2 um long, since its mismatch reaches the input divided by the
* preamplifier's gain
xlatn_a oa ob xa AVSS sg13_lv_nmos w=4u l=0.2u ng=2
xlatn_b ob oa xb AVSS sg13_lv_nmos w=4u l=0.2u ng=2
xlatp_a oa ob AVDD AVDD sg13_lv_pmos w=4u l=0.2u ng=2
xlatp_b ob oa AVDD AVDD sg13_lv_pmos w=4u l=0.2u ng=2

* precharge, minimum size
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
* The stacked nmos are 2 um, so that the drawn cell decides within 1.5 ns at slow_cold
* with 20 fF on Q. With 2 um oa and ob pmos as well the hysteresis reached -2.6 mV.
xq_pc q_m PCLR AVDD AVDD sg13_lv_pmos w=2u l=0.13u ng=1
xq_pa Q oa q_m AVDD sg13_lv_pmos w=1u l=0.13u ng=1
xq_pb Q QB q_m AVDD sg13_lv_pmos w=2u l=0.13u ng=1
xq_nb Q QB q_s AVSS sg13_lv_nmos w=2u l=0.13u ng=1
xq_na q_s oa AVSS AVSS sg13_lv_nmos w=2u l=0.13u ng=1
xq_nc Q PCLR AVSS AVSS sg13_lv_nmos w=1u l=0.13u ng=1
xqb_pc qb_m PSET AVDD AVDD sg13_lv_pmos w=2u l=0.13u ng=1
xqb_pa QB ob qb_m AVDD sg13_lv_pmos w=1u l=0.13u ng=1
xqb_pb QB Q qb_m AVDD sg13_lv_pmos w=2u l=0.13u ng=1
xqb_nb QB Q qb_s AVSS sg13_lv_nmos w=2u l=0.13u ng=1
xqb_na qb_s ob AVSS AVSS sg13_lv_nmos w=2u l=0.13u ng=1
xqb_nc QB PSET AVSS AVSS sg13_lv_nmos w=1u l=0.13u ng=1

.ends
