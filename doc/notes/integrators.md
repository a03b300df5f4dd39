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

## Parked units load the OTA output
Every unit out of use now hangs between the integrator output and its park level, so that a code change carries no charge (the carry bench holds the output step under 0.2 % of a 0.3 V state at every corner).
At code 8 this puts 4.0 pF of OTA1's bank and 1.7 pF of OTA2's straight onto the outputs.
The first OTA1 then showed 44 degrees and 64 MHz at fast_hot (ota1 bench at code 0 and 8), and OTA2 55 degrees and 60 MHz.
The park switches are now weak on purpose, with about 4 to 6 ns of RC to the park level for every unit (capbank bench, `int1_park_ns`).
Above about 30 MHz a parked unit then loads the output as a resistor of a few kOhm and no longer sets the second pole.
The park path still settles a unit to its park level within a fraction of a clock.

## Compensation over the code range
The stability benches now run at code 8 (heaviest parked load, smallest feedback factor) and code 56 (lightest load, largest feedback factor) and report the worse.
Three compensations were tried on OTA1 before the weak park switches:
- Miller with a larger nulling resistor (zero near the heavy-load second pole) met code 8 but rang at code 56 once the resistor passed about 1.3 kOhm.
- Cc to the cascode node of the first-stage load (indirect compensation) gave 60 to 90 degrees at code 8, but at code 56 the internal loop peaked near 500 MHz and lifted the loop gain through 0 dB a second time with about -215 degrees of phase.
- Miller with 250 uA in the second stage met code 56 but reached only 58 degrees at code 8.
The second of these read 88 degrees in the bench, because the measure took the first 0 dB crossing only. The measure now takes the worse of the first and the last crossing.
With the weak park switches, Miller compensation with a 1 kOhm rsil nulling resistor and 23 um sides meets both codes with OTA1's second stage at 250 uA.

## Second-stage cascodes
The OTA1 second stage now has an NMOS cascode, so that R2 alone loads it (gain 62.5 dB at fast_hot, against 55.8 dB before).
Its gate first came from vbc, which left the gm device at 0.13 V of drain voltage at fast_hot, in triode, and the gain fell to 52.9 dB.
A 6 kOhm rsil above the vbc diode gives vbc2, 0.12 V higher, and keeps the gm device saturated at every corner.
OTA2's sink is cascoded the same way, with its gate 0.2 V above the sink's own through a 10 kOhm rsil, and its input pair now has room at fs, 1.08 V and 100 C, where it had been at the edge of triode (0.221 V against 0.219 V of saturation voltage) and the gain was 48.9 dB.

## OTA2 held at ground through reset
The first carry runs at slow_cold found the second integrator's outputs and summing nodes near 0 V for 200 ns after reset.
The reset shorted each output to its own summing node. The OTA2 sink could then pull both to ground, where its NMOS pair is off and no loop acts, and hold them there through reset.
The second integrator now resets like the first: the outputs are shorted together and the summing nodes together, and a clamp across OTA2's first-stage outputs removes the differential gain.

## Second bank ran short against the replica at slow_cold
The second bank against the replica read -0.77 % (mean and 3 sigma) at slow_cold against +-0.78. Its largest unit's transmission gate measured 1668 Ohm there, because at 0.60 V the NMOS half barely conducts at ss and 0 C, and that series resistance made the bank read low at the bench's 10 MHz. The connect gates of the second bank are now twice as wide per unit of capacitance, which gives 882 Ohm and -0.28 % (capbank bench, 16 samples, schematic), with the carry steps and OTA2's margins still met.

## Parking the second bank through PMOS only
The second bank's park switches were transmission gates whose NMOS half adds little at 0.60 V. With PMOS alone at the former width the parked units' time constant reached 33 ns at tt; at four times that width it is 6.1, 9.2 and 4.2 ns at tt, slow_cold and fast_hot, against 7.7, 110 and 4.6 ns for the old gates (capbank bench, schematic). OTA2's bandwidth at fast_hot fell from 111 to 99 MHz with the heavier park load, 10 % above its margin.

## OTA2's unity-gain frequency at hot, low-supply crossings
At ss, 1.08 V, 100 C with slow passives and at sf, 1.08 V, 100 C, OTA2's unity-gain frequency reads 74.0 and 79.1 MHz against 80 (`make cross` on f6d0ec8), with 80 and 75 degrees of phase margin, while ff, 1.32 V, 0 C with fast passives has only 63.9 degrees. Smaller Miller capacitors, with the nulling resistors lengthened to keep the zero near the second pole, were tried on a scratch copy at the ten corners (locked and crossed) with the OTA2 bench, and the best also with the open-loop impulse bench:

| Miller capacitor (um square) / nulling rsil (um) | worst UGB (MHz) | worst PM (deg) | tt UGB / PM | fast_hot UGB / PM |
|---|---|---|---|---|
| 23 / 250, as drawn in the schematic | 74.0 | 63.9 | 122 / 72.1 | 98.9 / 68.6 |
| 21.5 / 250 | 80.7 | 57.0 | 137 / 65.2 | 110 / 61.8 |
| 21.5 / 290 | 90.3 | 58.2 | 165 / 65.7 | 120 / 63.2 |
| 21 / 300 | 96.1 | 51.8, misses 55 | 183 / 62.7 | 128 / 60.5 |
| 22 / 280 | 85.1 | 60.8 | 150 / 68.4 | 113 / 65.5 |

With 22 / 280 the OTA rows hold everywhere, but the loop filter, whose R2 and DAC2 current were fitted to the present OTA2, moved from 1.49, 1.30 and 1.35 % of peak to 1.08, 0.77 and 2.40 % at tt, slow_cold and fast_hot, the loop-filter crossing at ss, 1.08 V, 100 C with slow passives only from 8.45 to 7.56 % against 6, and the open-loop impulse deck at slow_cold with CALEN low stopped with "timestep too small" at the impulse edge. A change of OTA2 needs a refit of the loop coefficients and a new run of every whole-circuit bench, so it was not kept; the miss stays listed.
