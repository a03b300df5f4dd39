# Design notes: reference cell, DACs and input mux

## Scaled-width mirrors missed their ratio
The first DAC sources were scaled from the 4 um reference unit by width alone (2.564 um halves for DAC1, 1.46 um for DAC2).
At tt they gave 3.5 % and 7 % more current than the ratio, and the error moved by about 1.8 % between ss and ff.
The cause is the narrow-width shift of the threshold in sg13_lv_pmos at l = 1 um, which a width ratio does not cancel.
DAC1 then used one 5.16 um source per cell split by two cascodes, and DAC2 uses 1.355 um halves, both trimmed at tt.
DAC1 has since been redrawn with long-channel halves on a bias chain of its own (see below).
The NMOS sinks are built from 1 um fingers with the same geometry as their bias diode, so their ratio is a finger count.
The corner spread of the PMOS ratio is not removed and is recorded with the DAC results.

## DAC2 sink ran 26 % high
With its drain at 0.58 V the DAC2 sink carried about 26 % more than its diode, whose drain sits at VGS (0.25 V).
The cell current measured 4.13 uA against 3.65 uA.
A cascode was added. Its first gate bias, a narrow NMOS diode, gave only 0.47 V and pushed the sink into triode (5 % low).
The cascode gate now comes from a stacked replica (a 1u/1u copy into a cascode-like diode over a sink-like diode).

## Return-to-zero into one node would have made offset
The first design returned both the source and the sink of every cell through OUTP while W is low.
Any source-sink difference then lands on one side only, and a 3 % systematic difference gives about 0.8 % FS of offset.
Each source and sink is now split into halves that return through OUTP and OUTN, so the difference is common mode.
PMOS switches cannot be used at 0.30 V (VSG of 0.30 V), so DAC1 steers both halves with NMOS and DAC2 with long PMOS.

## DAC1 sink current followed the corner
The first DAC1 sink had its drain at 0.29 V, but its diode's drain was at VGS, which is 0.35 V at slow_cold and 0.24 V at fast_hot.
The sink current therefore moved from -0.8 % to +2.8 % of its ratio across the corners, even with l = 16 um, and the sink was part of every level.
In the present DAC1 the sinks carry no code-dependent current, so their ratio sets only the common-mode current of the summing nodes.

## Testbench traps
The first code sequence of the DAC testbench did not match its comment, and two cell steps read zero.
The first return-to-zero excursion measure included the switching edge itself and read 436 mV for DAC2.
It is now taken from 1 ns after the closing edge to the next opening, where the requirement applies.
In ngspice a vector made before an `op` is not found after a second `op`, so the supply value is kept in a variable.
Without its start-up branch the reference cell stays at zero current at slow_cold, so the branch is needed.
In an ngspice `if` a missing vector reads as false, so every check of the noise testbench passes only on a true condition and quits with an error otherwise.
Each .noise run starts two new plots, and the noise testbench integrates each spectrum inside its own plot, which it names.

## Splitting cascodes of DAC1 dominated the noise
A .noise run of the first integrator with the input mux, the reference cell and the first DAC1 between windows gave 328 uV rms input-referred in 1 kHz to 500 kHz at tt.
Nearly all of it was flicker noise of the six PMOS cascodes that split each DAC1 source into its halves (w = 2.58 um, l = 0.13 um).
Between windows the halves returned to opposite summing nodes, so the noise of the split appeared differentially.
The present DAC1 splits no current. Each half is a device of its own and passes through exactly one switch that is fully on, whose noise the half's output resistance suppresses.

## DAC1 cells
Each of the three cells is two PMOS halves of Iu1 (w = 36 um in three fingers, l = 18 um), steered by NMOS switches, over two fixed NMOS sinks of 3 Iu1, one on each summing node.
In a window both halves of a cell go to OUTP (T high) or to OUTN (T low). Between windows half a returns to OUTP and half b to OUTN, so the sinks are balanced in every state and every drain stays at its summing node.
The sinks never switch, and their mismatch gives offset only.

| Choice | Even-order sigma | Gate area for 0.065 % | In-band thermal noise, referred to the input |
|---|---|---|---|
| complementary cells, sink at gm/ID 10 | sqrt((sP^2 + sN^2)/2) | about 3,700 um2 of NMOS for each of three sinks, plus sources | sources and sinks carry 3 Iu1 in all |
| PMOS halves over fixed sinks (chosen) | sqrt(2) sP of a cell of 2 Iu1 | 864 um2 of PMOS for each cell | sources and sinks carry 6 Iu1 in all |

Note that a PMOS-only cell must carry 2 Iu1, because it moves a level by steering alone, and its relative mismatch sP enters the even-order error as sqrt(2) sP, not sP/sqrt(2).
The needed sP is therefore 0.046 %, which at a gm/ID near 5 /V takes about 620 um2 for each cell, four times the area first estimated.
The halves run at 5.1 /V at tt and 5.6 /V at slow_cold, which gives an even-order sigma of 0.056 % and 0.061 % from the kit's coefficients.
PMOS-only steering was chosen because it needs about a third of the matched area of complementary cells.
It carries twice the current, so its thermal noise is higher, and the noise row is met with the sinks at a gm/ID near 7 /V and 864 um2 each.

The halves cannot take their gate from VBP. At VBP's density a PMOS runs at about 10 /V, and a long channel at that gate voltage tracks the 4 um by 1 um reference unit badly (a 16 um long copy moved by -10 % and +12 % between slow_cold and fast_hot).
DAC1 therefore has its own bias chain. A long copy of the reference current (xref, 540 um by 18 um in 45 fingers, see "A quieter DAC1 bias" below) feeds a cascoded NMOS diode, which sets the sinks and a cascoded mirror into a PMOS diode of the halves' geometry.
A 3.6 kOhm rsil between the cascode gates and the diode gate holds both NMOS bottom devices at the same drain voltage.
The PMOS diode is 106.56 um wide, not 108 um, which trims the full-scale level at tt.

## DAC1 gain, offset and even-order error
The DAC1 mismatch testbench drives codes -3, -1, +1 and +3 through 1 kOhm with 100 ps edges, one a clock, and takes each level as the differential charge of its clock over the window length.
Each summing node is held at 0.30 V through 200 Ohm for the first integrator's virtual ground and through R1 to the input.
The gain error is the full-scale level against 3 Iu1 for the measured Iref (6.41 uA for each 30 uA of Iref), and the offset and even-order error are in % of the measured unit.

| Full-scale gain error, nominal (dac1_match, schematic) | tt | slow_cold | fast_hot |
|---|---|---|---|
| first DAC1 (5.16 um sources split by cascodes, complementary sinks) | +0.58 % | -0.24 % | +1.57 % |
| first cut of the present DAC1 (24 um halves, rppd bias resistor) | -0.04 % | -0.55 % | +0.57 % |
| present DAC1 (36 um halves, rsil bias resistor) | +0.03 % | -0.37 % | +0.48 % |

| 16 fixed-seed mismatch samples (dac1_match, schematic) | tt | slow_cold | fast_hot |
|---|---|---|---|
| even-order error, range, 24 um halves (% of a unit) | -0.127 to +0.101 | -0.130 to +0.137 | -0.120 to +0.099 |
| even-order error, sigma, 24 um halves (% of a unit) | 0.064 | 0.070 | 0.061 |
| even-order error, range, 36 um halves (% of a unit) | -0.074 to +0.090 | -0.104 to +0.159 | -0.065 to +0.096 |
| even-order error, sigma, 36 um halves (% of a unit) | 0.047 | 0.068 | 0.046 |
| offset, sigma (% of a unit) | 0.16 | 0.18 | 0.13 |
| gain error, sigma (%) | 0.36 | 0.37 | 0.34 |

The gain spread over the samples comes mostly from the eight reference units at the head of the bias chain against the reference cell's own units.
The sinks carry about 2.7 % more than the six halves at tt, which draws about 0.5 uA from each summing node and lowers its common mode by about 10 mV.

## DAC1 noise
The noise testbench runs .noise twice, with DAC1 between windows and inside W1 at code +1, and combines the two mean-square figures with weights 0.35 and 0.65.
A witness rsil segment fed 1 uA must show 4kTR within 2 %, and the input-referred density must stay above that of the R1 pair alone, or the run exits with an error.

| Input-referred noise in 1 kHz to 500 kHz (noise, schematic) | tt | slow_cold | fast_hot |
|---|---|---|---|
| between windows (uV rms) | 47.5 | 47.7 | 52.5 |
| inside W1, code +1 (uV rms) | 72.9 | 73.4 | 77.5 |
| weighted (uV rms) | 65.1 | 65.5 | 69.8 |

Inside the window the noise of the bias line no longer cancels, because four halves reach one summing node and two the other.
A .noise run of a large VBP mirror at tt put the reference cell's own noise at about 170 ppm of the mirrored current in band, which at code +1 alone is about 44 uV at the input.
The 45 uV of the stretch row is out of reach without a quieter reference cell.

## DAC1 driver asymmetry made offset
The first drivers of the present DAC1 used a NAND for half b and a NOR for half a, to save a gate.
Half b then broke before it made and half a made before it broke, so the switch charge of a positive and a negative window did not cancel, and the offset was +1.6 % of a unit (0.5 % FS).
Both halves now have a NAND and its inverter, mirror images of each other, and the offset at tt is 0.001 % of a unit.

## Wide single fingers shift the PMOS threshold
At the same current density a 72 um single-finger PMOS (l = 18 um) needed 0.82 V of VSG against 0.70 V for a 24 um one.
Every PMOS in the DAC1 chain now uses 12 um fingers, so the diode and the halves differ only in finger count.

## NMOS mirror ratio followed the PMOS diode's level
The first bias chain mirrored the sink diode straight into the PMOS diode. The mirror's drain sits at AVDD less the halves' VSG (0.36 V at slow_cold, 0.70 V at fast_hot) while the diode's drain sits at its VGS.
Even at l = 24 um the ratio moved by -2.1 % and +1.7 %, and DAC1's gain by -1.8 % and +1.6 % about tt.
Cascodes on both NMOS bottom devices, biased through the resistor drop, hold both drains together, and the gain now moves by -0.5 % and +0.6 %.

## Halves enlarged for margin
With 24 um halves a later set of 16 samples, drawn after other blocks had changed the order of the mismatch draws, gave an even-order sigma of 0.075 % at slow_cold and a worst sample of +0.179 % of a unit, close to the 0.2 % bound.
The halves are now 36 um in three fingers (648 um2 each, the PMOS diode 108.45 um in nine), which gave the 36 um rows of the table above.
The noise and gain tables above were taken with the 24 um halves and the rppd bias resistor; the gain row of the present DAC1 and the mismatch rows for 36 um halves come from dac1_match, schematic, after the change.

## Mismatch needs the transient
An operating-point version of the mismatch testbench (window held open, four static codes) gave an even-order sigma of 0.040 % at tt where the transient gave 0.054 % on the same draws.
Each switch's on-resistance mismatch moves its source's drain by a few mV, and the drain capacitance trades that charge every window, which the static levels do not see. The testbench therefore stays a transient, with TMAX in `.tran`, at about 5 s a sample.

## DAC1 switches and drivers for the drawn block
The drawn DAC1 first missed its even-order row, because the wiring of each switch source node moves charge between the summing nodes at every edge in proportion to the switch's drain-source voltage and its mismatch, and because the idle half's nand gate shared charge from its stack node onto its keep line when W rose. The switches are now four 1 um fingers (w = 4 um, l = 0.13 um) and the nand stacks have W at the bottom. With the 4 um switches alone the 16-sample range of the schematic at the three corners went from -0.10 to +0.16 % of a unit to -0.10 to +0.13 %, and with 50 fF added on every source node it reads at most +0.16 % at slow_cold (against +0.33 % with the 1 um switches). With both changes the drawn block reads -0.10 to +0.18 % (merged extracted netlist). The wider switches raised the charge per window by about 1.4 %, which the diode xpd takes back at 109.935 um. The DAC bench (schematic) gives 6.371, 6.051 and 6.093 uA a unit at tt, slow_cold and fast_hot, against 6.372, 6.063 and 6.072 uA before.

## Loop response fell with the new DAC2 drivers
After DAC2's drivers were rebuilt around one window complement and its sink switches widened to 8 um, the open-loop impulse samples at tt fell from 1.987, 2.989 and 3.991 to 1.924, 2.926 and 3.927 (1.9 % of peak), a nearly constant drop, which is the signature of DAC2's direct path. The DAC bench, whose summing nodes are held by sources, read DAC2's charge a window within 0.13 % of its former value, so the loss is in how the pulse reaches the second integrator's virtual ground rather than in the cell's own current; it was not traced further. `make coefficients` refitted the loop at tt (k1 = 1.0025, k2 = 1.0452), and the impulse bench on the drawn core then read 0.95, 3.77 and 0.35 % of peak at tt, slow_cold and fast_hot.

## Mux ladder moved to rsil against the specification
To stop the divider taps drifting at crossed corners (-0.33 % FS with slow transistors and fast passives at 0 C), the ladder was first redrawn in rsil like the tap pair, which held -0.13 to +0.02 % FS at the seven crossings. The specification names an rppd divider, so the change was taken back. The ladder is rppd again at half its former resistance (1 kOhm segments, 40 um enable switch), so the rsil tap pair loads it by 2.5 % and their drift apart moves the taps half as much: -0.13 to +0.18 % FS at the seven crossings (inmux bench, schematic).

## DAC1 cell selector
The selector (`circuit/rotator.spice`, 24 MOS on DVDD) sits between the quantizer's T lines and DAC1's driver inputs and gives cell c the line T((c - p) mod 3) while ROTp is high. Each cell has three transmission gates of 1 um nmos and 1 um pmos, and three inverters make the pmos gates' complements. The pointer is one-hot, so each T line reaches exactly one cell in every state and the latches see the same load whatever the pointer. DAC2 stays on the lines as they are.

The selector's delay counts against the 3.1 ns between CKQ and the opening of W1. The rotator bench clocks one quantizer comparator through the quantizer's clock buffer at 1 mV of overdrive about its own offset (found by a ramp of 0.25 mV a clock), with its SR latch on 30 fF of T-line wiring and DAC2 gates, through the selector into the extracted DAC1 with W low, and reads CKQ to the cell input for both edges in each of the three pointer states.

| Corner | CKQ to cell input | CKQ to T line | T line to cell input | Offset found |
|---|---|---|---|---|
| tt | 1.054 ns | 0.924 ns | 0.130 ns | -0.87 mV |
| slow_cold | 1.718 ns | 1.408 ns | 0.311 ns | -0.62 mV |
| fast_hot | 0.803 ns | 0.743 ns | 0.065 ns | -1.62 mV |

The three pointer states differ by under 2 ps. The latch part is slower than the comparator row's 0.78 ns and 1.21 ns, because that bench loads Q with 20 fF alone while here the line also carries the selector's drains and the cell behind the conducting gate. The figures come from the rotator bench on the revision that added the selector, schematic selector and comparator with the extracted DAC1, and each corner took 42 to 50 s of one core (a ramp of 24 clocks for the offset, then 8 clocks).

When the pointer moves at tick 17, a cell input that sat at one level is switched onto a line at the other, and the latch on that line sags while it charges the cell input. The rotator bench reads a sag of 191 mV at tt, 149 mV at slow_cold and 226 mV at fast_hot on a high line, and a whole-circuit run at tt showed 175 to 200 mV on T0 and T2 at every move. The latches hold, and the next clock's delay is measured from that state. DAC1 ignores its inputs then, because W1 closed at tick 15. DAC2 takes the same lines while its window closes in that tick, so a sag can move a little of its closing charge. The conversion at tt with rotation read the same error as the last CI run without it (see the integration notes).

## A quieter DAC1 bias
Inside W1 every cell takes its current from one bias line, so the line's noise reaches the summing nodes as a differential current at codes +-1 and +-3 and cancels only between windows.
A .noise run of the noise testbench with each generator's integrated share showed where the in-window noise came from (DAC1 schematic, 1 kHz to 500 kHz, ngspice's own integration, which reads about 5 % above the testbench's):

| Contribution inside W1, uV rms | tt | ss, 1.08 V, 100 C, slow passives |
|---|---|---|
| DAC1 source halves, all six | 35.9 | 45.2 |
| DAC1 sinks | 23.6 | 29.2 |
| DAC1 copy xref (32 um by 1 um) | 21.6 | 25.0 |
| DAC1 xpd, xnm, xnd with their cascodes | 22.3 | 27.2 |
| reference cell, six reference units | 36.3 | 42.1 |
| reference cell, amplifier loads, pair and the rest | 26.7 | 32.8 |
| OTA1, input mux | 23.6, 23.7 | 28.3, 30.1 |
| total | 77.5 | 94.3 |

The copy xref was 93 % flicker noise. It is now 540 um by 18 um in 45 fingers of the halves' 12 um, about 9,700 um2 against 32 um2, and its own share fell from 25.0 to 15.1 uV at ss, 1.08 V, 100 C, where what remains is thermal.
At VBP a PMOS runs near 10 /V whatever its length (10.4 /V at 1 um, 10.1 /V at 18 um at tt), so the reference cell's own noise on VBP reaches the copy unchanged. Only source degeneration would lower that, and at VBP's current density a drop of 50 mV needs about four times the width (weak-inversion estimate), so the copy has none.
A DC run of copies against the reference current at the three locked corners and the seven crossings gave the long copy within -2.4 % and +1.6 % of its tt ratio and the 1 um copy exactly on it.

| Noise in 1 kHz to 500 kHz (noise testbench), uV rms | between windows | inside W1 | weighted |
|---|---|---|---|
| tt, before (32 um by 1 um copy, extracted DAC1 of 2eb5569) | 49.3 | 73.1 | 65.8 |
| tt, after (extracted DAC1 of 5b54ce0) | 49.2 | 66.4 | 61.0 |
| slow_cold, after | 49.5 | 67.9 | 62.1 |
| fast_hot, after | 53.7 | 70.2 | 64.9 |
| ss, 1.08 V, 100 C, slow passives, before / after | 63.6 / 63.4 | 88.9 / 81.7 | 80.9 / 75.8 |
| ff, 1.32 V, 100 C, slow passives, before / after | 63.8 / 63.3 | 88.0 / 80.3 | 80.3 / 74.8 |
| fs, 1.08 V, 100 C, after | 58.7 | 76.5 | 70.8 |
| sf, 1.08 V, 100 C, after | 58.8 | 76.1 | 70.6 |
| ff, 1.08 V, 100 C, fast passives, after | 53.9 | 70.7 | 65.3 |
| ff, 1.32 V, 0 C, fast passives, after | 41.7 | 57.6 | 52.6 |
| ss, 1.08 V, 0 C, fast passives, after | 42.2 | 59.2 | 53.9 |

The noise row now holds at every crossing, but with 4.2 uV to spare at ss, 1.08 V, 100 C with slow passives, not the 10 uV wanted. What is left inside the window at that crossing (same .noise breakdown, schematic) is about 43 uV of source halves, 28 uV of sinks, 49 uV from the reference cell, 26 uV from xpd, xnm and xnd and 15 uV from the copy, all but the reference cell mostly thermal.

Attempts that were simulated on the schematic at ss, 1.08 V, 100 C with slow passives and not kept (in-window figure from ngspice's integration, long copy in place, 86.4 uV):
- rsil degeneration of the NMOS diode, the sinks and xnm, matched to their ratio, 80 mV and 160 mV at tt: 85.7 and 84.3 uV. The resistors' own noise takes back most of what the devices lose, and the sinks' drain at 0.30 V leaves no room for more.
- the reference cell with twelve reference units and half its resistor: 81.8 uV, and with its amplifier pair and loads four times the area as well: 79.5 uV. Both change VBP for every block, so they were left for the reference cell's own design.
The source halves cannot take degeneration either. At slow_cold their VSG is 0.72 V and the cascoded mirror under xpd needs pg above about 0.25 V, so only a few tens of mV are free, and a resistor carrying the drop makes about the same thermal noise as the device it replaces.

The long copy puts its 9,700 um2 of thin-oxide gate on VBP, with the gate current below (the DAC1 mismatch testbench prints it as `vbp_gate_pa`):

| Bias line at the operating point (dac1_match, Magic's netlist, 5b54ce0) | tt | slow_cold | fast_hot |
|---|---|---|---|
| gate current into DAC1, before (32 um by 1 um copy, schematic) | -41 pA | -17 pA | -97 pA |
| gate current into DAC1, after | -10.0 nA | -4.6 nA | -22.8 nA |

The current flows out of DAC1 into the line, and the reference cell's amplifier takes it up with no resistor in series. The reference cell's loop and start-up benches now load VBP with the copy as well as the thirty unit mirrors. Run one corner at a time by sign-off's `sim` on the schematic at the three locked corners, the reference loop gave 88.9 to 89.2 degrees of phase margin at a unity-gain frequency of 0.38 to 0.53 MHz, the copy's gate capacitance now setting the loop's dominant pole, and the start-up bench 0 us after the supply ramp; the CI run recorded in the README gives the figures that the rows judge.

The long copy tracks the 1 um reference units less well, so DAC1's gain moves more over the corners. The diode xpd was retrimmed to 106.56 um, which holds the unit current of the DAC testbench at tt (merged extracted netlist) at 6.326 uA.

| DAC1 figures, nominal | tt | slow_cold | fast_hot |
|---|---|---|---|
| gain error, before (dac1_match, schematic) | -0.34 % | -0.87 % | +0.43 % |
| gain error, after, xpd 106.65 um (dac1_match, schematic) | -0.28 % | | |
| gain error, after (dac1_match, Magic's netlist, 5b54ce0) | -0.88 % | +0.51 % | -2.79 % |
| gain error, before (dac1_match, Magic's netlist, 2eb5569) | -0.69 % | -1.04 % | -0.16 % |
| full-scale level +3, before / after (dac1_match, Magic's netlist), uA | 18.948 / 18.905 | 18.040 / 18.318 | 18.052 / 17.557 |
| unit current, before / after (dac, merged extracted), uA | 6.326 / 6.321 | 6.022 / 6.123 | 6.031 / 5.873 |

The figures after were taken with xpd at 106.65 um. The retrim to 106.56 um moved the DAC testbench's unit current at tt from 6.321 to 6.326 uA. The gain now moves by +1.4 % and -1.9 % about tt, against -0.35 % and +0.53 % before, which moves the convert error at +-0.6 FS by up to about 1.1 % FS at the corners. Conversions with this DAC1 and cell rotation (`signoff sim ... convert`, one corner and input at a time, extracted OTA1 and DAC1) gave 0.625 % FS at -0.6 and +0.6 FS at slow_cold and 1.458 and 0.9375 % FS at fast_hot, against the 2.5 % FS limit; the README's CI run gives the figures that the rows judge.


## DAC1 scale followed the supply ripple
With 10 mV peak at 300 kHz on AVDD and DVDD, DAC1's full-scale charge moves by 0.100, 0.107 and 0.089 % at tt, slow_cold and fast_hot, 38 to 59 degrees ahead of the supply (ripple run of the model's bench on 80e6e0a, extracted DAC1). The model then gives 60.91, 60.40 and 61.54 dB for sndr_ripple against 61 (model notes, DAC scale under ripple). DAC2's own term (0.050 to 0.059 %) costs under 0.1 dB.

The term is mostly dynamic. At DC the same cells move much less (operating points 10 mV apart, W held open, code +3, tt):

| Response to the supply, tt (schematic reference cell, extracted DAC1) | DC | 300 kHz |
|---|---|---|
| DAC1 full scale, per 10 mV | -0.031 % | 0.100 % at +50 deg |
| DAC2 full scale, per 10 mV | +0.006 % | 0.059 % at +49 deg |
| a 4 um by 1 um copy of VBP with its drain at 0.6 V, per 10 mV | +0.013 % | 0.064 % at +49 deg |
| VSG of VBP, per 10 mV | -0.057 mV | 0.054 mV at +123 deg |
| DAC1 with VBP forced to follow AVDD exactly, per 10 mV | +0.026 % | 0.058 % at +39 deg |

At DC the reference loop lowers VSG so that its 1 um units hold their current while their drain-source voltage follows AVDD, and DAC1's 18 um copy, whose output conductance is far lower, loses 0.031 %. At 300 kHz the loop, whose unity-gain frequency is 0.38 to 0.53 MHz, no longer holds the units' current, and VSG moves nearly in quadrature. AC runs with DAC1's schematic split the rest: the copy's current carries 0.064 % at +105 deg, the chain from the copy to the source halves passes it with a gain of 0.81 at -52 deg (the PMOS diode's node with the halves' gates is a pole near 0.3 MHz), and with an ideal current in place of the copy the chain alone gives 0.026 % at +32 deg, mostly the halves' own output conductance.

Attempts, none kept:
- The reference cell's error amplifier with five times its tail current (pair 16 um, tail 20 um, loads 8 um). VSG then follows the units' output conductance at 300 kHz (0.063 mV at 174 deg), and DAC2 falls to 0.008 %, but DAC1 only to 0.086, 0.099 and 0.078 % (AC at tt, slow_cold, fast_hot, extracted DAC1), for which the model gives 60.8 dB at slow_cold. Ten times the tail gave 0.084, 0.106 and 0.075 %.
- A PMOS cascode on DAC1's copy (48 um by 0.5 um, gate on the diode node pg), which takes the copy's drain junction and output conductance off the supply: 0.072 % at tt (AC, schematic), 0.057 % with the faster reference amplifier, and the copy is left with 0.15 V of drain-source voltage and 5.6 % less current.
- A low-pass filter on the source halves' gate line: the halves' gates on their own node, joined to the diode's node by an NMOS in triode (1 um by 10 um, gate on AVDD, about 180 kOhm at tt). The halves then follow AVDD through their own gate capacitance above the filter's corner. The model bench on the schematic of every block gave DAC1 terms of 0.050 and 0.056 % at tt and slow_cold (table below). The gate current of the halves drops 0.71 mV across the filter at tt (DAC1 0.5 % lower), which the diode would have to be retrimmed for, and the drawn source array, whose diode fingers share one gate sheet with the halves in each row, would need split gates. The layout was not changed, so this filter is not in the circuit.

| Low-pass filter on the halves' gate line (model bench, every block schematic, run on 80e6e0a with the filter in a working copy) | tt | slow_cold | fast_hot |
|---|---|---|---|
| DAC1 scale change at 10 mV peak (%) and phase (deg) | 0.050, +11 | 0.056, +13 | 0.049, +6 |
| `sndr_ripple_db` (dB), against 61 | 63.72 | 63.45 | 63.79 |
| `sndr_db` (dB) | 66.80 | 66.86 | 66.83 |

A fourth variant, the diode fingers on the filtered gate line beside a small unfiltered diode, gave 0.062 % at tt (AC, schematic), because the small diode's node then swings in proportion.

The fix is at the reference cell. Its six units now feed rsil through a PMOS cascode (96 um by 0.5 um in 24 fingers, its bulk on its source), whose gate sits the VSG of a 1 um by 1 um diode below AVDD, fed by a copy of the tail bias. The units' drain then follows AVDD, so the loop no longer moves VSG to correct their output conductance. The cascode is wide so that it stays in weak inversion with little headroom. At 1.08 V only 0.48 V lies between AVDD and the 0.6 V across rsil, and the units take 0.27 V of it at slow_cold, the cascode 0.21 V (0.14 V at ff, 1.08 V, 100 C, where it has least). With the units' drain at 0.31 V from AVDD instead of 0.6 V at tt, a copy with its drain at 0.6 V carried about 3.3 % more, and the rsil halves went from 1454 to 1501.5 um to take that back. That copy then reads 4.962, 4.732 and 4.682 uA at tt, slow_cold and fast_hot, against 4.960, 4.740 and 4.698 uA before (operating point with the reference cell bench's loads, schematic).

| At 300 kHz, per 10 mV on AVDD and DVDD (AC, schematic reference cell and DAC1, W held open, code +3) | tt | slow_cold | fast_hot |
|---|---|---|---|
| the six units at a fixed VSG, without and with the cascode (%) | 0.073, 0.013 | 0.101, 0.019 | 0.051, 0.008 |
| DAC1's copy of the reference current, before and after (%) | 0.061, 0.032 | 0.072, 0.037 | 0.051, 0.032 |
| DAC1 full scale, before and after (%) | 0.075, 0.050 | 0.088, 0.059 | 0.063, 0.045 |
| DAC1 full scale with VBP forced to follow AVDD exactly (%) | 0.039 | | |

What remains of DAC1's term is mostly its own: the copy's output conductance and drain junction, the pole at pg, and the halves' output conductance (0.018 % at tt with an ideal current into xpd). DAC2's term grew at slow_cold (0.089 % against 0.059 %), because its 1 um halves now meet their own output conductance, which the loop's trim of VSG used to cancel.

| Model bench with the cascode (signoff sim on 1147647, extracted OTA1, OTA2, DAC1 and comparator) | tt | slow_cold | fast_hot |
|---|---|---|---|
| DAC1 scale change at 10 mV peak (%) and phase (deg) | 0.071, +32 | 0.068, +32 | 0.068, +26 |
| DAC2 scale change at 10 mV peak (%) and phase (deg) | 0.068, +9 | 0.089, +3 | 0.055, +12 |
| `sndr_ripple_db` (dB), against 61 | 62.35 | 62.52 | 62.58 |
| `sndr_db` (dB) | 66.83 | 67.19 | 66.70 |

At three crossings outside the locked corners the same bench (signoff sim of `bench/outside_ci.toml` on 1147647) gave 61.68 dB at ss, 1.08 V, 100 C with slow passives (DAC1 0.084 %), 62.16 dB at sf, 1.08 V, 100 C and 62.60 dB at ff, 1.08 V, 100 C with fast passives.

The trim holds the copies at the locked corners within 0.4 %, but with the units cascoded the 1 um copies of VBP now follow their own output conductance, and at the crossings of `make cross` they carry -1.6 % (hot, 1.08 V) to +0.7 % (ff, 1.32 V, 0 C) against before (operating points with the reference cell bench's loads, schematic). The quantizer's lower threshold then misses at one crossing (quantizer notes). Without DAC1's copy on VBP the first loop's margin at slow_cold falls from 60.8 to 49.6 degrees at about 15 MHz with the cascode (refcell bench with that load removed, schematic); in the top level the copy is always on the line, and the margin is 85 to 89 degrees.

## A second loop for the OTA bias
VBP's current is VREF over rsil, which the DACs, the quantizer string, the park levels and the calibration cell need, but it falls by a fifth from 27 to 100 C and the OTAs lost their bandwidth with it (integrator notes). The reference cell therefore forces VREF across rppd in a second loop of the same form: six 4 um by 1 um units into 74.5 um of 1 um rppd, a 4 um by 2 um NMOS pair with a 2 um by 1 um PMOS mirror, its tail on the first loop's tail bias, and 30 um by 30 um of cmim from AVDD to its output VBO. The tail bias comes from the first loop, so the second needs no start-up of its own. rppd is the kit's resistor with the smallest temperature coefficient (+170 ppm/K, against +3100 for rsil and -2300 for rhigh), and its corners are +-10 %. A VBO unit carries 5.20, 4.75 and 5.69 uA at tt, slow_cold and fast_hot, against a VBP unit's 4.96, 4.73 and 4.68 uA (refcell bench, drains at 0.6 V, CI run of 3070a8f), and the loop has 85 to 87 degrees of margin at 4.7 to 6.9 MHz, against the first loop's 88 to 89 degrees at 0.4 to 0.6 MHz. Both currents settle within the 10 us supply ramp of the start-up bench (same run).
