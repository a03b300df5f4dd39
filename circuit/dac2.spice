.subckt dac2 OUTP OUTN T2 T1 T0 W VBP AVDD AVSS DVDD params: iu2_scale=1

* Every source and sink is split into halves a and b. While W is low half a returns
* through OUTP and half b through OUTN, so a source-sink difference stays common mode
* and every drain sits at its summing node when the window opens.
* holdp is low only in a positive window (W and T), holdn only in a negative one.
* holdp comes from a nand of W and T, firen from a nor of the complement of W and T,
* so no cell needs its own complement of T.

* sink bias, one unit into 11 fingers
xbp bs VBP AVDD AVDD sg13_lv_pmos w=4u l=1u ng=1
xbc nb AVSS bs AVDD sg13_lv_pmos w=4u l=0.13u ng=1
xbn nb nb AVSS AVSS sg13_lv_nmos w=11u l=16u ng=11

* sink cascode gate, a weak copy into a stacked replica
xbq nc VBP AVDD AVDD sg13_lv_pmos w=1u l=1u ng=1
xbk nc nc nk AVSS sg13_lv_nmos w=3u l=1u ng=3
xbd nk nk AVSS AVSS sg13_lv_nmos w=3u l=16u ng=3

* window complement, shared by the three cells and sized so that W carries the load
* it had with two nand gates a cell, because the window length follows W's edge rate
xwbp wb W DVDD DVDD sg13_lv_pmos w=4u l=0.13u ng=1
xwbn wb W AVSS AVSS sg13_lv_nmos w=2u l=0.13u ng=1

* cell 0 source and sink halves
* Each source half is 1.355u wide, not 1.46u, to undo its narrow-width shift at tt.
xpa0 dpa0 VBP AVDD AVDD sg13_lv_pmos w={1.355u*iu2_scale} l=1u ng=1
xpb0 dpb0 VBP AVDD AVDD sg13_lv_pmos w={1.355u*iu2_scale} l=1u ng=1
xna0 ma0 nb AVSS AVSS sg13_lv_nmos w={4u*iu2_scale} l=16u ng=4
xnb0 mb0 nb AVSS AVSS sg13_lv_nmos w={4u*iu2_scale} l=16u ng=4
xka0 dna0 nc ma0 AVSS sg13_lv_nmos w={4u*iu2_scale} l=1u ng=4
xkb0 dnb0 nc mb0 AVSS sg13_lv_nmos w={4u*iu2_scale} l=1u ng=4

* cell 0 steering
* The switches on the sink drains are wider and shorter than those on the source drains:
* their source is the summing node, so they see only 0.6 V of gate drive, and a drain cut
* off at the close of a window recovers through them (52 mV at 8u by 0.5u, 37 mV here,
* at ss, 1.08 V, 0 C with fast passives).
xs00 dpa0 firen0 OUTP AVDD sg13_lv_pmos w=4u l=0.5u ng=1
xs01 dpa0 holdn0 OUTN AVDD sg13_lv_pmos w=4u l=0.5u ng=1
xs02 dpb0 holdp0 OUTP AVDD sg13_lv_pmos w=4u l=0.5u ng=1
xs03 dpb0 firep0 OUTN AVDD sg13_lv_pmos w=4u l=0.5u ng=1
xs04 dna0 firep0 OUTP AVDD sg13_lv_pmos w=6u l=0.3u ng=1
xs05 dna0 holdp0 OUTN AVDD sg13_lv_pmos w=6u l=0.3u ng=1
xs06 dnb0 firen0 OUTN AVDD sg13_lv_pmos w=6u l=0.3u ng=1
xs07 dnb0 holdn0 OUTP AVDD sg13_lv_pmos w=6u l=0.3u ng=1

* cell 0 drivers on DVDD
xhpw0 holdp0 W DVDD DVDD sg13_lv_pmos w=1u l=0.13u ng=1
xhpt0 holdp0 T0 DVDD DVDD sg13_lv_pmos w=1u l=0.13u ng=1
xhnw0 holdp0 W stack0 AVSS sg13_lv_nmos w=1u l=0.13u ng=1
xhnt0 stack0 T0 AVSS AVSS sg13_lv_nmos w=1u l=0.13u ng=1
xfpp0 firep0 holdp0 DVDD DVDD sg13_lv_pmos w=1u l=0.13u ng=1
xfpn0 firep0 holdp0 AVSS AVSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xfnpw0 series0 wb DVDD DVDD sg13_lv_pmos w=2u l=0.13u ng=1
xfnpt0 firen0 T0 series0 DVDD sg13_lv_pmos w=2u l=0.13u ng=1
xfnnw0 firen0 wb AVSS AVSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xfnnt0 firen0 T0 AVSS AVSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xhnp0 holdn0 firen0 DVDD DVDD sg13_lv_pmos w=1u l=0.13u ng=1
xhnn0 holdn0 firen0 AVSS AVSS sg13_lv_nmos w=0.5u l=0.13u ng=1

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
xs14 dna1 firep1 OUTP AVDD sg13_lv_pmos w=6u l=0.3u ng=1
xs15 dna1 holdp1 OUTN AVDD sg13_lv_pmos w=6u l=0.3u ng=1
xs16 dnb1 firen1 OUTN AVDD sg13_lv_pmos w=6u l=0.3u ng=1
xs17 dnb1 holdn1 OUTP AVDD sg13_lv_pmos w=6u l=0.3u ng=1

* cell 1 drivers on DVDD
xhpw1 holdp1 W DVDD DVDD sg13_lv_pmos w=1u l=0.13u ng=1
xhpt1 holdp1 T1 DVDD DVDD sg13_lv_pmos w=1u l=0.13u ng=1
xhnw1 holdp1 W stack1 AVSS sg13_lv_nmos w=1u l=0.13u ng=1
xhnt1 stack1 T1 AVSS AVSS sg13_lv_nmos w=1u l=0.13u ng=1
xfpp1 firep1 holdp1 DVDD DVDD sg13_lv_pmos w=1u l=0.13u ng=1
xfpn1 firep1 holdp1 AVSS AVSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xfnpw1 series1 wb DVDD DVDD sg13_lv_pmos w=2u l=0.13u ng=1
xfnpt1 firen1 T1 series1 DVDD sg13_lv_pmos w=2u l=0.13u ng=1
xfnnw1 firen1 wb AVSS AVSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xfnnt1 firen1 T1 AVSS AVSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xhnp1 holdn1 firen1 DVDD DVDD sg13_lv_pmos w=1u l=0.13u ng=1
xhnn1 holdn1 firen1 AVSS AVSS sg13_lv_nmos w=0.5u l=0.13u ng=1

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
xs24 dna2 firep2 OUTP AVDD sg13_lv_pmos w=6u l=0.3u ng=1
xs25 dna2 holdp2 OUTN AVDD sg13_lv_pmos w=6u l=0.3u ng=1
xs26 dnb2 firen2 OUTN AVDD sg13_lv_pmos w=6u l=0.3u ng=1
xs27 dnb2 holdn2 OUTP AVDD sg13_lv_pmos w=6u l=0.3u ng=1

* cell 2 drivers on DVDD
xhpw2 holdp2 W DVDD DVDD sg13_lv_pmos w=1u l=0.13u ng=1
xhpt2 holdp2 T2 DVDD DVDD sg13_lv_pmos w=1u l=0.13u ng=1
xhnw2 holdp2 W stack2 AVSS sg13_lv_nmos w=1u l=0.13u ng=1
xhnt2 stack2 T2 AVSS AVSS sg13_lv_nmos w=1u l=0.13u ng=1
xfpp2 firep2 holdp2 DVDD DVDD sg13_lv_pmos w=1u l=0.13u ng=1
xfpn2 firep2 holdp2 AVSS AVSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xfnpw2 series2 wb DVDD DVDD sg13_lv_pmos w=2u l=0.13u ng=1
xfnpt2 firen2 T2 series2 DVDD sg13_lv_pmos w=2u l=0.13u ng=1
xfnnw2 firen2 wb AVSS AVSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xfnnt2 firen2 T2 AVSS AVSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xhnp2 holdn2 firen2 DVDD DVDD sg13_lv_pmos w=1u l=0.13u ng=1
xhnn2 holdn2 firen2 AVSS AVSS sg13_lv_nmos w=0.5u l=0.13u ng=1

.ends
