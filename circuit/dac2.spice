.subckt dac2 OUTP OUTN T2 T1 T0 W VBP AVDD AVSS DVDD params: iu2_scale=1

* Every source and sink is split into halves a and b. While W is low half a returns
* through OUTP and half b through OUTN, so a source-sink difference stays common mode
* and every drain sits at its summing node when the window opens.
* holdp is low only in a positive window (W and T), holdn only in a negative one.

* sink bias, one unit into 11 fingers
xbp bs VBP AVDD AVDD sg13_lv_pmos w=4u l=1u ng=1
xbc nb AVSS bs AVDD sg13_lv_pmos w=4u l=0.13u ng=1
xbn nb nb AVSS AVSS sg13_lv_nmos w=11u l=16u ng=11

* sink cascode gate, a weak copy into a stacked replica
xbq nc VBP AVDD AVDD sg13_lv_pmos w=1u l=1u ng=1
xbk nc nc nk AVSS sg13_lv_nmos w=3u l=1u ng=3
xbd nk nk AVSS AVSS sg13_lv_nmos w=3u l=16u ng=3

* cell 0 source and sink halves
* Each source half is 1.355u wide, not 1.46u, to undo its narrow-width shift at tt.
xpa0 dpa0 VBP AVDD AVDD sg13_lv_pmos w={1.355u*iu2_scale} l=1u ng=1
xpb0 dpb0 VBP AVDD AVDD sg13_lv_pmos w={1.355u*iu2_scale} l=1u ng=1
xna0 ma0 nb AVSS AVSS sg13_lv_nmos w={4u*iu2_scale} l=16u ng=4
xnb0 mb0 nb AVSS AVSS sg13_lv_nmos w={4u*iu2_scale} l=16u ng=4
xka0 dna0 nc ma0 AVSS sg13_lv_nmos w={4u*iu2_scale} l=1u ng=4
xkb0 dnb0 nc mb0 AVSS sg13_lv_nmos w={4u*iu2_scale} l=1u ng=4

* cell 0 steering
xs00 dpa0 firen0 OUTP AVDD sg13_lv_pmos w=4u l=0.5u ng=1
xs01 dpa0 holdn0 OUTN AVDD sg13_lv_pmos w=4u l=0.5u ng=1
xs02 dpb0 holdp0 OUTP AVDD sg13_lv_pmos w=4u l=0.5u ng=1
xs03 dpb0 firep0 OUTN AVDD sg13_lv_pmos w=4u l=0.5u ng=1
xs04 dna0 firep0 OUTP AVDD sg13_lv_pmos w=4u l=0.5u ng=1
xs05 dna0 holdp0 OUTN AVDD sg13_lv_pmos w=4u l=0.5u ng=1
xs06 dnb0 firen0 OUTN AVDD sg13_lv_pmos w=4u l=0.5u ng=1
xs07 dnb0 holdn0 OUTP AVDD sg13_lv_pmos w=4u l=0.5u ng=1

* cell 0 drivers on DVDD
xtip0 tb0 T0 DVDD DVDD sg13_lv_pmos w=1u l=0.13u ng=1
xtin0 tb0 T0 AVSS AVSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xgppw0 holdp0 W DVDD DVDD sg13_lv_pmos w=1u l=0.13u ng=1
xgppt0 holdp0 T0 DVDD DVDD sg13_lv_pmos w=1u l=0.13u ng=1
xgpnw0 holdp0 W stackp0 AVSS sg13_lv_nmos w=1u l=0.13u ng=1
xgpnt0 stackp0 T0 AVSS AVSS sg13_lv_nmos w=1u l=0.13u ng=1
xipp0 firep0 holdp0 DVDD DVDD sg13_lv_pmos w=1u l=0.13u ng=1
xipn0 firep0 holdp0 AVSS AVSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xgnpw0 holdn0 W DVDD DVDD sg13_lv_pmos w=1u l=0.13u ng=1
xgnpt0 holdn0 tb0 DVDD DVDD sg13_lv_pmos w=1u l=0.13u ng=1
xgnnw0 holdn0 W stackn0 AVSS sg13_lv_nmos w=1u l=0.13u ng=1
xgnnt0 stackn0 tb0 AVSS AVSS sg13_lv_nmos w=1u l=0.13u ng=1
xinp0 firen0 holdn0 DVDD DVDD sg13_lv_pmos w=1u l=0.13u ng=1
xinn0 firen0 holdn0 AVSS AVSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* cell 1 source and sink halves
xpa1 dpa1 VBP AVDD AVDD sg13_lv_pmos w={1.355u*iu2_scale} l=1u ng=1
xpb1 dpb1 VBP AVDD AVDD sg13_lv_pmos w={1.355u*iu2_scale} l=1u ng=1
xna1 ma1 nb AVSS AVSS sg13_lv_nmos w={4u*iu2_scale} l=16u ng=4
xnb1 mb1 nb AVSS AVSS sg13_lv_nmos w={4u*iu2_scale} l=16u ng=4
xka1 dna1 nc ma1 AVSS sg13_lv_nmos w={4u*iu2_scale} l=1u ng=4
xkb1 dnb1 nc mb1 AVSS sg13_lv_nmos w={4u*iu2_scale} l=1u ng=4

* cell 1 steering
xs10 dpa1 firen1 OUTP AVDD sg13_lv_pmos w=4u l=0.5u ng=1
xs11 dpa1 holdn1 OUTN AVDD sg13_lv_pmos w=4u l=0.5u ng=1
xs12 dpb1 holdp1 OUTP AVDD sg13_lv_pmos w=4u l=0.5u ng=1
xs13 dpb1 firep1 OUTN AVDD sg13_lv_pmos w=4u l=0.5u ng=1
xs14 dna1 firep1 OUTP AVDD sg13_lv_pmos w=4u l=0.5u ng=1
xs15 dna1 holdp1 OUTN AVDD sg13_lv_pmos w=4u l=0.5u ng=1
xs16 dnb1 firen1 OUTN AVDD sg13_lv_pmos w=4u l=0.5u ng=1
xs17 dnb1 holdn1 OUTP AVDD sg13_lv_pmos w=4u l=0.5u ng=1

* cell 1 drivers on DVDD
xtip1 tb1 T1 DVDD DVDD sg13_lv_pmos w=1u l=0.13u ng=1
xtin1 tb1 T1 AVSS AVSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xgppw1 holdp1 W DVDD DVDD sg13_lv_pmos w=1u l=0.13u ng=1
xgppt1 holdp1 T1 DVDD DVDD sg13_lv_pmos w=1u l=0.13u ng=1
xgpnw1 holdp1 W stackp1 AVSS sg13_lv_nmos w=1u l=0.13u ng=1
xgpnt1 stackp1 T1 AVSS AVSS sg13_lv_nmos w=1u l=0.13u ng=1
xipp1 firep1 holdp1 DVDD DVDD sg13_lv_pmos w=1u l=0.13u ng=1
xipn1 firep1 holdp1 AVSS AVSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xgnpw1 holdn1 W DVDD DVDD sg13_lv_pmos w=1u l=0.13u ng=1
xgnpt1 holdn1 tb1 DVDD DVDD sg13_lv_pmos w=1u l=0.13u ng=1
xgnnw1 holdn1 W stackn1 AVSS sg13_lv_nmos w=1u l=0.13u ng=1
xgnnt1 stackn1 tb1 AVSS AVSS sg13_lv_nmos w=1u l=0.13u ng=1
xinp1 firen1 holdn1 DVDD DVDD sg13_lv_pmos w=1u l=0.13u ng=1
xinn1 firen1 holdn1 AVSS AVSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* cell 2 source and sink halves
xpa2 dpa2 VBP AVDD AVDD sg13_lv_pmos w={1.355u*iu2_scale} l=1u ng=1
xpb2 dpb2 VBP AVDD AVDD sg13_lv_pmos w={1.355u*iu2_scale} l=1u ng=1
xna2 ma2 nb AVSS AVSS sg13_lv_nmos w={4u*iu2_scale} l=16u ng=4
xnb2 mb2 nb AVSS AVSS sg13_lv_nmos w={4u*iu2_scale} l=16u ng=4
xka2 dna2 nc ma2 AVSS sg13_lv_nmos w={4u*iu2_scale} l=1u ng=4
xkb2 dnb2 nc mb2 AVSS sg13_lv_nmos w={4u*iu2_scale} l=1u ng=4

* cell 2 steering
xs20 dpa2 firen2 OUTP AVDD sg13_lv_pmos w=4u l=0.5u ng=1
xs21 dpa2 holdn2 OUTN AVDD sg13_lv_pmos w=4u l=0.5u ng=1
xs22 dpb2 holdp2 OUTP AVDD sg13_lv_pmos w=4u l=0.5u ng=1
xs23 dpb2 firep2 OUTN AVDD sg13_lv_pmos w=4u l=0.5u ng=1
xs24 dna2 firep2 OUTP AVDD sg13_lv_pmos w=4u l=0.5u ng=1
xs25 dna2 holdp2 OUTN AVDD sg13_lv_pmos w=4u l=0.5u ng=1
xs26 dnb2 firen2 OUTN AVDD sg13_lv_pmos w=4u l=0.5u ng=1
xs27 dnb2 holdn2 OUTP AVDD sg13_lv_pmos w=4u l=0.5u ng=1

* cell 2 drivers on DVDD
xtip2 tb2 T2 DVDD DVDD sg13_lv_pmos w=1u l=0.13u ng=1
xtin2 tb2 T2 AVSS AVSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xgppw2 holdp2 W DVDD DVDD sg13_lv_pmos w=1u l=0.13u ng=1
xgppt2 holdp2 T2 DVDD DVDD sg13_lv_pmos w=1u l=0.13u ng=1
xgpnw2 holdp2 W stackp2 AVSS sg13_lv_nmos w=1u l=0.13u ng=1
xgpnt2 stackp2 T2 AVSS AVSS sg13_lv_nmos w=1u l=0.13u ng=1
xipp2 firep2 holdp2 DVDD DVDD sg13_lv_pmos w=1u l=0.13u ng=1
xipn2 firep2 holdp2 AVSS AVSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xgnpw2 holdn2 W DVDD DVDD sg13_lv_pmos w=1u l=0.13u ng=1
xgnpt2 holdn2 tb2 DVDD DVDD sg13_lv_pmos w=1u l=0.13u ng=1
xgnnw2 holdn2 W stackn2 AVSS sg13_lv_nmos w=1u l=0.13u ng=1
xgnnt2 stackn2 tb2 AVSS AVSS sg13_lv_nmos w=1u l=0.13u ng=1
xinp2 firen2 holdn2 DVDD DVDD sg13_lv_pmos w=1u l=0.13u ng=1
xinn2 firen2 holdn2 AVSS AVSS sg13_lv_nmos w=0.5u l=0.13u ng=1

.ends
