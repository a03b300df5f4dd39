.subckt inmux INP INN VREF TEN TAPSEL SP SN AVDD AVSS

* control decode
xtenp tenb TEN AVDD AVDD sg13_lv_pmos w=2u l=0.13u ng=1
xtenn tenb TEN AVSS AVSS sg13_lv_nmos w=1u l=0.13u ng=1
xenp enable tenb AVDD AVDD sg13_lv_pmos w=2u l=0.13u ng=1
xenn enable tenb AVSS AVSS sg13_lv_nmos w=1u l=0.13u ng=1
xselp selb TAPSEL AVDD AVDD sg13_lv_pmos w=1u l=0.13u ng=1
xseln selb TAPSEL AVSS AVSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* straight = TEN and not TAPSEL
xstp1 stm tenb AVDD AVDD sg13_lv_pmos w=4u l=0.13u ng=1
xstp2 straight TAPSEL stm AVDD sg13_lv_pmos w=4u l=0.13u ng=1
xstn1 straight tenb AVSS AVSS sg13_lv_nmos w=1u l=0.13u ng=1
xstn2 straight TAPSEL AVSS AVSS sg13_lv_nmos w=1u l=0.13u ng=1

* cross = TEN and TAPSEL
xcrp1 crm tenb AVDD AVDD sg13_lv_pmos w=4u l=0.13u ng=1
xcrp2 cross selb crm AVDD sg13_lv_pmos w=4u l=0.13u ng=1
xcrn1 cross tenb AVSS AVSS sg13_lv_nmos w=1u l=0.13u ng=1
xcrn2 cross selb AVSS AVSS sg13_lv_nmos w=1u l=0.13u ng=1

* signal r1 pair, each two 10 kOhm rsil devices like rref's two halves, so that
* both carry the same number of contact heads
xrp1 INP ip1 AVSS rsil w=1u l=1454u
xrp2 ip1 ip AVSS rsil w=1u l=1454u
xrn1 INN in1 AVSS rsil w=1u l=1454u
xrn2 in1 in AVSS rsil w=1u l=1454u

* signal switches, same device as the reference cell replica
xsip ip tenb SP AVSS sg13_lv_nmos w=13u l=0.5u ng=1
xsin in tenb SN AVSS sg13_lv_nmos w=13u l=0.5u ng=1

* tap r1 pair
xtp1 tapp tp1 AVSS rsil w=1u l=1454u
xtp2 tp1 tp AVSS rsil w=1u l=1454u
xtn1 tapn tn1 AVSS rsil w=1u l=1454u
xtn2 tn1 tn AVSS rsil w=1u l=1454u

* tap switches, swapped by TAPSEL
xspp tp straight SP AVSS sg13_lv_nmos w=13u l=0.5u ng=1
xsnn tn straight SN AVSS sg13_lv_nmos w=13u l=0.5u ng=1
xspn tp cross SN AVSS sg13_lv_nmos w=13u l=0.5u ng=1
xsnp tn cross SP AVSS sg13_lv_nmos w=13u l=0.5u ng=1

* ladder, taps at 2/3 and 1/3 of VREF
* The middle segment is longer because the tap pair loads it with about 40 kOhm,
* and the bottom segment is short by the enable switch resistance. Segments of
* 1 kOhm keep that loading at 2.5 %, so that the rppd ladder and the rsil tap pair
* can drift apart over temperature and the passive corners.
xlt VREF tapp AVSS rppd w=4u l=15.16u
xlm tapp tapn AVSS rppd w=4u l=15.54u
xlb tapn lb AVSS rppd w=4u l=14.86u
xlen lb enable AVSS AVSS sg13_lv_nmos w=40u l=0.13u ng=8

.ends
