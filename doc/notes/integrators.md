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

## Common-mode loop gain read at the sense gate
The OTA benches measure the common-mode loop as a loop gain, broken at the gate of the sense device (the one MOS with its gate on cms and its drain or source on cmc, xnc1 in the schematic). The break is made in a renamed copy of the cell that sign-off simulates, so an extracted OTA is broken in its own netlist, where the device has another name and may have drain and source swapped. A voltage source in series at the break and a current source into it give the ratios Tv and Ti, which are combined as T = (Tv Ti - 1)/(Tv + Ti + 2) (R. D. Middlebrook, "Measurement of loop gain in feedback systems"). Neither side's impedance needs to be known. The sense network and the wiring capacitance of cms stay on the return side, and the gate side carries the device's own gate alone. The runs are repeated at codes 8 and 60, and the lower figure of the two is printed.

The earlier measure drove VCM and took cms/(vcm - cms) as the loop gain. VCM reaches cmc only through the pair's tail, because xnc2 drains into its own diode, so that ratio is not the loop gain. It read 15 to 22 dB at DC where the loop has 58 to 71 dB, and its phase margins were 9 to 14 degrees high. In the measurement's own test (an ideal transconductor into R and C, fed back through 10 kOhm into 1 pF) the voltage run alone never falls through 0 dB.

Both measures on the extracted OTAs, with the benches' ideal 30 uA bias and estimated output loads (`signoff sim` of ota1 and ota2, the ratio on 4d5c087 and the loop gain on 1686303):

| OTA | Corner | Ratio: DC (dB), crossing (MHz), PM (deg) | Loop gain: DC (dB), crossing (MHz), PM (deg) |
|---|---|---|---|
| OTA1 | tt | 21.6, 30.2, 72.5 | 69.7, 30.7, 63.5 |
| OTA1 | slow_cold | 20.4, 24.8, 79.9 | 68.7, 25.7, 70.2 |
| OTA1 | fast_hot | 22.0, 29.4, 66.8 | 58.1, 29.9, 58.1 |
| OTA2 | tt | 16.7, 40.3, 65.8 | 70.6, 41.7, 53.2 |
| OTA2 | slow_cold | 15.4, 38.2, 72.6 | 69.7, 40.2, 58.4 |
| OTA2 | fast_hot | 16.5, 38.2, 61.4 | 68.8, 39.4, 48.8 |

The margin is the angle of T from -1 at each 0 dB crossing, within -180 to 180 degrees. With the reference cell's bias in the benches, the opened common-mode loop has a pair of right-half-plane poles (at 330 kHz, where the reference loop crosses, while VBP biased the OTAs): the phase rises through them by 180 degrees, and 180 plus that phase read 400.3 degrees for OTA2 at tt where the angle from -1 is 40.3.

A deck for these benches has one line starting with `xota ` that instantiates the cell, one control section, and an ac analysis in it, and it prints gain_db, ugb_mhz and pm_deg but no cmfb_ figure. The common-mode runs keep everything in the control section ahead of its first ac line (the operating point and the settings of each pass of a foreach loop), switch off every top-level source that has an ac value, and run once for each value of the foreach loop around that line.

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

## OTA2's tail raised to 170 uA
OTA2's unity-gain frequency falls by 39 % from tt to ss, 1.08 V, 100 C with slow passives in its own bench, whose bias is a fixed 30 uA, so the fall comes from the devices and the Miller capacitor's corner, not from the bias line. The input pair's tail is now 170 uA instead of 130 uA (tail device 136 um in 34 fingers). The first try raised the tail alone. The common-mode loop then had to supply 80 uA a side through a mirror set up for 60, and the output common mode rose by 62 mV at that crossing. The common-mode amplifier's tail is therefore 80 uA as well (64 um in 16 fingers), which holds the output common mode within 1 mV of VCM at tt, at the crossing and at ff, 1.32 V, 0 C with fast passives. All figures are from the OTA2 bench on the schematic at code 8 and code 60, the worse of the two.

| | tt gain / UGB / PM | slow_cold | fast_hot | worst UGB of the seven crossings | worst PM of the crossings | supply current at tt |
|---|---|---|---|---|---|---|
| 130 uA tail, 60 uA common-mode amplifier (CI run of 133bb9c, `make cross` on f6d0ec8) | 63.6 dB / 122 MHz / 72.1 deg | 61.6 / 122 / 76.8 | 63.8 / 98.9 / 68.6 | 74.0 MHz (ss, 1.08 V, 100 C, slow passives) | 63.9 deg (ff, 1.32 V, 0 C, fast passives) | 591 uA |
| 170 uA tail, 80 uA common-mode amplifier | 63.5 / 155 / 68.5 | 61.6 / 163 / 72.7 | 63.5 / 118 / 65.6 | 88.3 MHz (same crossing) | 60.5 deg (same crossing) | 643 uA |

The common-mode loop's phase margin stays at 54.0 degrees at the worst crossing and 60.0 at fast_hot. The loop coefficients were fitted again at tt (`make coefficients`: r2_scale 0.93733 to 0.93579, iu2_scale 1.20412 to 1.19460). The open-loop impulse bench then reads 0.91 % of peak at tt, against 1.63 % before (`signoff sim` of the impulse bench at tt on 1760506). At the crossings of `make cross` (impulse, OTA2 and DAC benches run on 1760506, outside CI) the loop filter reads 7.20 % at ss, 1.08 V, 100 C with slow passives against 8.45 % before, 4.81 % at ff, 1.32 V, 100 C with slow passives against 5.99 %, and at most 3.50 % elsewhere. DAC2's drain return is unchanged at 52.1 mV at ss, 1.08 V, 0 C with fast passives.

## Why the loop filter reads low at the hot slow crossing
The impulse bench was run at tt and at ss, 1.08 V, 100 C with slow passives with one DAC at a time (`dac1_on`, `dac2_on`; 130 uA OTA2, coefficients of 133bb9c). DAC2's part of the three samples reads 1.43 there against 1.54 at tt, 7 % low, which is more than the share of its charge that leaves through R2 while OTA2 settles (from 4.6 % to 7.4 % as OTA2's bandwidth falls from 122 to 74 MHz). DAC1's part rises with the same slope, but its first sample reads 0.309 against 0.434. The first integrator's output shows why: there its ramp starts about 2 ns later than at tt and ends about 2 ns later, with the same step at the end. DAC1's switch drivers run on DVDD, here 1.08 V at ss and 100 C, and they turn the switches on and off later, so the DAC1 pulse is late, not short. The second integrator has integrated less of it by the first sample.

The loop coefficients are fitted at tt, and every corner's samples except two fall below the prototype, so a fit that sits between the corners would help the hot crossings. With DAC2's current raised 7.5 % on the 130 uA OTA2 (iu2_scale 1.29443, a scratch copy), the crossing read 5.59 % and tt 2.25 %, against 8.45 % and 1.63 %. Raising it was not kept. It gives up a third of tt's figure for one crossing, and the coefficients are fitted at tt by their generator.

## OTA bandwidth followed the reference resistor
Every OTA current was a copy of VBP, which carries VREF over the rsil reference resistor. That current falls with rsil's +3100 ppm/K and with slow passives: a 4 um by 1 um unit on VBP carries 5.05 uA at tt, 4.10 uA at tt, 1.08 V, 100 C and 3.60 uA at ss, 1.08 V, 100 C with slow passives. The OTA benches then biased each OTA from an ideal 30 uA and loaded it with estimates, so they never saw the fall. Rebuilt with the reference cell's bias and the loop filter's own loads (below), they read OTA1 at 65.5 and 57.6 MHz and OTA2 at 70.5 and 61.3 MHz at those two crossings against 80 (`signoff sim` of ota1 and ota2 on 15ba165, extracted, worse of codes 8 and 60).

The reference cell now has a second loop that forces VREF across rppd (+170 ppm/K), and its output VBO biases the OTAs alone (refcell notes). That alone gave 70.3 and 76.5 MHz at ss, 1.08 V, 100 C with slow passives, because the devices, the wcs Miller capacitors and rppd's own corner still take about 20 % from tt. The Miller capacitors are therefore 21.5 um square instead of 23 in both OTAs, and VBO's unit carries 5 % more than VBP's at tt (5.20 against 4.96 uA with the drain at 0.6 V, refcell bench in the CI run of 2e26591). With 21.5 um OTA2's drawn-block deck reached its slow_cold operating point only through source stepping, which the deck's script takes as a failure, so the deck now starts its nodes at the common mode. Smaller capacitors were tried and not kept: 20 um took OTA1's own drawn-block margin (4.7 pF cmim feedback, light load) to 49.3 degrees at fast_hot, and 21 um took OTA2's to 54.5 degrees at slow_cold. Neither nulling resistor helped (OTA1 110 and 185 um of rsil gave 47.0 and 47.4 degrees at 20 um, OTA2 200 to 230 um gave at most 58.2 at 21 um, schematic).

| At the crossings of 1.08 and 1.32 V with 0 and 100 C, over the locked corners | worst UGB (MHz) | worst PM (deg) | worst gain (dB) | worst common-mode PM (deg) |
|---|---|---|---|---|
| OTA1 on 15ba165, VBP bias, 23 um | 57.6 | 70.1 | 70.6 | 51.0 |
| OTA1 on 2e26591, VBO bias, 21.5 um | 81.7 | 66.2 | 67.8 | 52.9 |
| OTA2 on 15ba165 | 61.3 | 79.3 | 59.3 | 34.4 |
| OTA2 on 2e26591 | 87.0 | 72.8 | 57.7 | 54.5 |

All from `signoff sim` of ota1 and ota2 at the three locked corners with the crossings, extracted OTAs, worse of codes 8 and 60. The worst UGB sits at ss, 1.08 V, 100 C with slow passives, the worst common-mode margins at ff with fast passives. The power at tt rose from 3.03 to 3.15 mW (`signoff sim` of the power bench on c689dc5, before the loop coefficients were fitted again), the extra 0.12 mW being the second loop and the 5 % more OTA current.

## OTA benches with the loop filter's loads
Each OTA bench places its OTA in the loop filter as the top level connects it: the reference cell from VREF through 50 Ohm, the input mux with its inputs at 0.30 V through 100 Ohm, DAC1 and DAC2 between windows, the bank drive, the other integrator, and the loop filter's and top level's wiring estimates. The integrators are split into the OTA and the network around it (`integrator1_network`, `integrator2_network`), so that the bench opens the loop with a differential source between the summing nodes and the OTA gates and keeps every load. The integrators have no DC path of their own, so a differential servo through 1 GH holds each output pair balanced at DC.

The quantizer sits in OTA2's deck only. It loads OTA1 only through the second integrator's closed loop and took half of every operating point. The calibration cell is left out of both, because its comparator with the clock low leaves a node with no DC path, and it loads neither OTA. A start near the solution (`.nodeset` of the summing nodes, outputs and bias lines) takes the operating point from about a minute of gmin stepping to 5 s. One bench costs about 55 s of one core a run (the differential runs and the common-mode runs at two codes), and CI runs each 15 times.

## OTA2's common-mode margin in the loop filter
Measured as a loop gain with the loop filter's loads and the reference cell's bias, OTA2's common-mode loop had 40.3 degrees at tt and 35.2 at fast_hot, and 34.4 at ff, 1.32 V, 0 C with fast passives (15ba165). The common-mode mirror (the cmc diode and the 80 uA load share) was 1 um long, and its 80 um2 of gate put a pole at cmc close to the 40 MHz crossing. The mirror now keeps its W/L at 0.5 um length (diode 8 um in two fingers, each load share 16 um in four), which gives 54.5 degrees at the worst crossing and 56.4 at fast_hot, and OTA2's gain still holds 57.7 dB at the worst crossing.

Tried first on the broken copy at slow_cold (schematic, 21 um Miller capacitors) and not kept: common-mode pairs of 4 um by 1 um, 2 um by 1 um and 4 um by 0.5 um (37.9 to 41.7 degrees; a lower crossing does not help, because the phase there is no better, and 4 um by 2 um read 34.0 degrees at tt, 1.08 V, 100 C), sense capacitors of 16 um square (35.6) and a diode of twice the width (50.5, but the load share then runs at half the amplifier's current, and the output common mode must move to make up the rest).
