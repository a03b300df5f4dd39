.subckt dac1 OUTP OUTN T2 T1 T0 W VBP AVDD AVSS DVDD

* Each cell is two PMOS halves of Iu1 over fixed sinks of 3 Iu1, one on each side.
* In a window both halves of a cell go to OUTP (T high) or to OUTN (T low). Between
* windows half a returns to OUTP and half b to OUTN, so the sinks stay balanced and
* no half is ever split between two switches.
* The a and b drivers are mirror images (a NAND, then its inverter), so the switch
* charge of a positive and a negative window cancels in the offset.

* bias chain, a long copy of the reference current into a cascoded diode
* The copy is 45 fingers of the source halves' 12 um by 18 um, so its own flicker noise no
* longer moves all cells together inside the window; at VBP it runs near 10 /V like the
* 1 um reference units and tracks them within 2 % over the corners.
* The resistor drop sets the cascodes so that the diode and the source-bias mirror see the
* same drain.
xref na VBP AVDD AVDD sg13_lv_pmos w=540u l=18u ng=45
xrb na nb AVSS rsil w=1u l=520u b=0
xndc nb na nd AVSS sg13_lv_nmos w=75u l=4u ng=25
xnd nd nb AVSS AVSS sg13_lv_nmos w=75u l=24u ng=25

* fixed sinks, 12 of the diode's 25 fingers each
xksp OUTP nb AVSS AVSS sg13_lv_nmos w=36u l=24u ng=12
xksn OUTN nb AVSS AVSS sg13_lv_nmos w=36u l=24u ng=12

* source bias, three halves of current into a diode of three halves
* The diode is 106.56u wide, not 108u, which trims the full-scale level at tt.
xnmc pg na nm AVSS sg13_lv_nmos w=36u l=4u ng=12
xnm nm nb AVSS AVSS sg13_lv_nmos w=36u l=24u ng=12
xpd pg pg AVDD AVDD sg13_lv_pmos w=106.56u l=18u ng=9

* cell 0 source halves
* 648 um2 a half keeps the even-order sigma near 0.05 % of a unit at every corner.
xpa0 dpa0 pg AVDD AVDD sg13_lv_pmos w=36u l=18u ng=3
xpb0 dpb0 pg AVDD AVDD sg13_lv_pmos w=36u l=18u ng=3

* cell 0 steering
* switches of four 1 um fingers: the charge that a source node's wiring moves at
* each edge follows the switches' drain-source voltage and its mismatch
xs0ap dpa0 keepa0 OUTP AVSS sg13_lv_nmos w=4u l=0.13u ng=4
xs0an dpa0 swapa0 OUTN AVSS sg13_lv_nmos w=4u l=0.13u ng=4
xs0bp dpb0 swapb0 OUTP AVSS sg13_lv_nmos w=4u l=0.13u ng=4
xs0bn dpb0 keepb0 OUTN AVSS sg13_lv_nmos w=4u l=0.13u ng=4

* cell 0 drivers
* nand stacks with W at the bottom, so that when W rises the idle half's stack node
* shares no charge with its keep line; two fingers a device, so that wiring loads
* move the keep and swap edges less
xd0pt tb0 T0 DVDD DVDD sg13_lv_pmos w=1u l=0.13u ng=1
xd0nt tb0 T0 AVSS AVSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xd0pb1 keepb0 W DVDD DVDD sg13_lv_pmos w=2u l=0.13u ng=2
xd0pb2 keepb0 T0 DVDD DVDD sg13_lv_pmos w=2u l=0.13u ng=2
xd0nb1 keepb0 T0 mb0 AVSS sg13_lv_nmos w=2u l=0.13u ng=2
xd0nb2 mb0 W AVSS AVSS sg13_lv_nmos w=2u l=0.13u ng=2
xd0pb3 swapb0 keepb0 DVDD DVDD sg13_lv_pmos w=2u l=0.13u ng=2
xd0nb3 swapb0 keepb0 AVSS AVSS sg13_lv_nmos w=1u l=0.13u ng=2
xd0pa1 keepa0 W DVDD DVDD sg13_lv_pmos w=2u l=0.13u ng=2
xd0pa2 keepa0 tb0 DVDD DVDD sg13_lv_pmos w=2u l=0.13u ng=2
xd0na1 keepa0 tb0 ma0 AVSS sg13_lv_nmos w=2u l=0.13u ng=2
xd0na2 ma0 W AVSS AVSS sg13_lv_nmos w=2u l=0.13u ng=2
xd0pa3 swapa0 keepa0 DVDD DVDD sg13_lv_pmos w=2u l=0.13u ng=2
xd0na3 swapa0 keepa0 AVSS AVSS sg13_lv_nmos w=1u l=0.13u ng=2

* cell 1 source halves
xpa1 dpa1 pg AVDD AVDD sg13_lv_pmos w=36u l=18u ng=3
xpb1 dpb1 pg AVDD AVDD sg13_lv_pmos w=36u l=18u ng=3

* cell 1 steering
xs1ap dpa1 keepa1 OUTP AVSS sg13_lv_nmos w=4u l=0.13u ng=4
xs1an dpa1 swapa1 OUTN AVSS sg13_lv_nmos w=4u l=0.13u ng=4
xs1bp dpb1 swapb1 OUTP AVSS sg13_lv_nmos w=4u l=0.13u ng=4
xs1bn dpb1 keepb1 OUTN AVSS sg13_lv_nmos w=4u l=0.13u ng=4

* cell 1 drivers
xd1pt tb1 T1 DVDD DVDD sg13_lv_pmos w=1u l=0.13u ng=1
xd1nt tb1 T1 AVSS AVSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xd1pb1 keepb1 W DVDD DVDD sg13_lv_pmos w=2u l=0.13u ng=2
xd1pb2 keepb1 T1 DVDD DVDD sg13_lv_pmos w=2u l=0.13u ng=2
xd1nb1 keepb1 T1 mb1 AVSS sg13_lv_nmos w=2u l=0.13u ng=2
xd1nb2 mb1 W AVSS AVSS sg13_lv_nmos w=2u l=0.13u ng=2
xd1pb3 swapb1 keepb1 DVDD DVDD sg13_lv_pmos w=2u l=0.13u ng=2
xd1nb3 swapb1 keepb1 AVSS AVSS sg13_lv_nmos w=1u l=0.13u ng=2
xd1pa1 keepa1 W DVDD DVDD sg13_lv_pmos w=2u l=0.13u ng=2
xd1pa2 keepa1 tb1 DVDD DVDD sg13_lv_pmos w=2u l=0.13u ng=2
xd1na1 keepa1 tb1 ma1 AVSS sg13_lv_nmos w=2u l=0.13u ng=2
xd1na2 ma1 W AVSS AVSS sg13_lv_nmos w=2u l=0.13u ng=2
xd1pa3 swapa1 keepa1 DVDD DVDD sg13_lv_pmos w=2u l=0.13u ng=2
xd1na3 swapa1 keepa1 AVSS AVSS sg13_lv_nmos w=1u l=0.13u ng=2

* cell 2 source halves
xpa2 dpa2 pg AVDD AVDD sg13_lv_pmos w=36u l=18u ng=3
xpb2 dpb2 pg AVDD AVDD sg13_lv_pmos w=36u l=18u ng=3

* cell 2 steering
xs2ap dpa2 keepa2 OUTP AVSS sg13_lv_nmos w=4u l=0.13u ng=4
xs2an dpa2 swapa2 OUTN AVSS sg13_lv_nmos w=4u l=0.13u ng=4
xs2bp dpb2 swapb2 OUTP AVSS sg13_lv_nmos w=4u l=0.13u ng=4
xs2bn dpb2 keepb2 OUTN AVSS sg13_lv_nmos w=4u l=0.13u ng=4

* cell 2 drivers
xd2pt tb2 T2 DVDD DVDD sg13_lv_pmos w=1u l=0.13u ng=1
xd2nt tb2 T2 AVSS AVSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xd2pb1 keepb2 W DVDD DVDD sg13_lv_pmos w=2u l=0.13u ng=2
xd2pb2 keepb2 T2 DVDD DVDD sg13_lv_pmos w=2u l=0.13u ng=2
xd2nb1 keepb2 T2 mb2 AVSS sg13_lv_nmos w=2u l=0.13u ng=2
xd2nb2 mb2 W AVSS AVSS sg13_lv_nmos w=2u l=0.13u ng=2
xd2pb3 swapb2 keepb2 DVDD DVDD sg13_lv_pmos w=2u l=0.13u ng=2
xd2nb3 swapb2 keepb2 AVSS AVSS sg13_lv_nmos w=1u l=0.13u ng=2
xd2pa1 keepa2 W DVDD DVDD sg13_lv_pmos w=2u l=0.13u ng=2
xd2pa2 keepa2 tb2 DVDD DVDD sg13_lv_pmos w=2u l=0.13u ng=2
xd2na1 keepa2 tb2 ma2 AVSS sg13_lv_nmos w=2u l=0.13u ng=2
xd2na2 ma2 W AVSS AVSS sg13_lv_nmos w=2u l=0.13u ng=2
xd2pa3 swapa2 keepa2 DVDD DVDD sg13_lv_pmos w=2u l=0.13u ng=2
xd2na3 swapa2 keepa2 AVSS AVSS sg13_lv_nmos w=1u l=0.13u ng=2
.ends
