# Integrators, OTAs and capacitor banks: design notes

## NMOS output conductance limits the OTA gain
The first OTA1 sizing gave 46 dB at tt against the 55 dB limit.
The sg13_lv NMOS has an intrinsic gain gm/gds of only 20 to 30 at any length from 0.13 to 2 um, and it is worse in weak inversion; the PMOS reaches about 100.
Plain NMOS first-stage loads held that stage near 28 dB, and the 14.3 kOhm R2 load caps the second stage near 22 dB.
OTA1 now has cascoded NMOS loads with a wide-swing bias and a 1.5 um PMOS pair, giving 58.1 dB at tt and 55.8 dB at fast_hot.
OTA2 still shows about 52 dB at every corner because of its NMOS input pair (gds 2e-5 at 47 uA); it needs the same treatment.

## Cascode loads fall into triode at fast_hot
With the second-stage NMOS at 20 um the first-stage output sat at 0.35 V at fast_hot, and both the cascode and the bottom device left saturation (gain 52 dB).
A narrower second-stage device (14 um) raises that node, and a wider 1 um bottom device with 0.20 V across it keeps the cascode output resistance near 200 kOhm at fast_hot.

## Mirror finger width sets the current ratio
A 12 um, two-finger load copied a 4 um single-finger diode as 65 uA instead of 60 uA, and the output common mode settled 78 mV high because the common-mode amplifier ran out of linear range.
Every mirror now uses the reference finger width (4 um) so that the ratio is a finger count.

## Common-mode loop phase margin
The first common-mode loop had 43 degrees at tt. The tail share and its diode were 1 um long, which put a pole near 40 MHz at their shared gate, close to the 31 MHz crossing.
At 0.3 um the same currents give 68 to 81 degrees over the corners.

## Loop-gain measure caught the wrong crossing
The integrator loop gain rises through 0 dB near 9 kHz, because R1 and C1 form a high-pass feedback factor, and the first phase-margin figure read 269 degrees from that crossing.
The measure now takes the first falling crossing.

## Switch resistance read through off-unit leakage
The capacitor-bank bench took the largest unit as the difference of codes 32 and 0 at 1 MHz, and gave -787 Ohm for the replica at 0 V.
The off units at 0 V leak enough at 100 C to show as a real admittance of about 1e-8 S, which swamps a few hundred Ohm behind a 250 kOhm reactance.
Resistance is now read at 100 MHz and capacitance at 10 MHz.

## Reset by differential shorts leaves an offset-driven residue
Shorting OP to ON and SP to SN keeps every common mode in place, but the OTA then runs open loop for differential signals, and its offset times its gain drives current into the output switch.
The residue is roughly the offset times the first-stage gain times gm2 times the switch resistance, which can reach several mV with mismatch.
A plain ngspice transient at tt without mismatch (integrator1, 50 mV differential input held through reset) left 35 mV between the outputs after 95 ns of reset, against the 1 mV aim.
The input current through the summing-node switch puts 0.2 mV on the OTA input, and the OTA amplifies it.
A DC feedback path during reset that does not pull the summing nodes to 0.60 V is still to be found, and no signoff reset testbench exists yet.
