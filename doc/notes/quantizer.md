# Design notes: comparator, quantizer and calibration cell

## Comparator with a preamplifier

The comparator is a preamplifier that is biased at all times, followed by the clocked latch and the SR latch on its precharged outputs. The preamplifier holds the four 12 um by 1 um input devices. The signal pair and the threshold pair each have their own rhigh tail (0.5 um by 24 um), and both pairs share two rhigh loads (0.5 um by 22 um), whose outputs (up and dn) drive the latch's 4 um by 0.5 um input pair. The latch's tail switch is 4 um wide, and the latch, its precharge devices and the SR latch are as before. The cell has 27 MOS and 6 resistors, against 25 MOS before.

Because the input devices never switch, their gates carry the same channel charge in both clock phases, and the latch's own kick reaches the inputs only through the input devices' Cgd, from the preamplifier's outputs. The latch's offset is divided by the preamplifier's gain (about 4 at tt), so its input pair is small. The preamplifier draws about 4 uA a pair at tt, and its outputs follow the input with a time constant near 1.5 ns, which is settled long before the next decision.

Each pair needs its own tail. With one shared tail the two pairs' currents follow their common modes, and the taps sit 4 mV under the signal's 0.60 V, so the outer thresholds read +-110.9 mV at tt and +-108.05 mV at slow_cold (quantizer bench, schematic).

The kick on the signal pins, as the largest excursion of the two source nodes from their source value within 3 ns of each clock edge over the quantizer bench's whole bisection (three comparators, 200 Ohm and 1 pF a side, schematic):

| Corner | Differential, rising / falling edge (mV), before | after | Common mode, rising / falling edge (mV), before | after |
|---|---|---|---|---|
| tt | 21.9 / 15.1 | 1.35 / 1.01 | 46.5 / 49.1 | 3.1 / 5.1 |
| slow_cold | 20.3 / 13.2 | 1.18 / 1.10 | 35.9 / 33.3 | 2.3 / 3.5 |
| fast_hot | 22.5 / 14.7 | 1.17 / 0.66 | 57.1 / 67.3 | 3.9 / 6.5 |

The rows `quantizer_kick_dm` and `quantizer_kick_cm` hold these figures within 5 mV and 20 mV.

A whole-circuit run at tt (the convert bench's circuit at 0.3 FS without input noise, 1.4 us, 24 clocks after release, schematic comparator with the extracted OTA1 and DAC1) gave these excursions of the second integrator's outputs within 3 ns of each CKQ edge, taken against a line fitted over the 1.5 ns before the edge:

| CKQ edge | Common mode (mV), before / after | Differential, largest / mean (mV), before | after |
|---|---|---|---|
| rising | -77.4 / -4.7 | 36.0 / 15.3 | 1.6 / 1.1 |
| falling | +90.3 / +8.0 | 31.7 / 14.7 | 1.5 / 1.0 |

The other rows, before and after, at tt, slow_cold and fast_hot (schematic):

| Figure | Before | After |
|---|---|---|
| quantizer thresholds (mV) | -119.8, 0.2, +123.5 / -119.8, 0.2, +125.9 / -119.8, 0.2, +120.2 | -116.5, 0.2, +114.1 / -112.7, 0.2, +112.7 / -119.3, 0.2, +118.4 |
| comparator delay for 1 mV (ns) | 0.78 / 1.21 / 0.63 | 0.84 / 1.33 / 0.69 |
| rotator delay (ns) | 1.05 / 1.72 / 0.80 | 1.12 / 1.80 / 0.88 |
| comparator offset, 16 samples at tt (mV) | -10.5 to +5.5, sigma 5.2 | -9.5 to +5.5, sigma 3.8 |
| quantizer supply current (uA) | 60.5 / 54.0 / 66.7 | 72.1 / 58.8 / 98.3 |
| calibration cell supply current in the checking clock (uA) | 30.5 / 29.5 / 32.2 | 38.9 / 35.0 / 48.2 |
| calibration code | 32 / 24 / 35 | 32 / 24 / 35 |

The outer thresholds now sit 1 to 7 mV inside +-120 mV. The preamplifier's pairs see the threshold pair's tail current follow the taps' common mode, which lies 4 mV under the signal, and at 118 mV of difference the pairs are well into their limiting range, which enlarges the resulting error.
The calibration comparator's preamplifier is biased at all times, so the calibration cell now draws its 8 uA (tt) in every clock, not only in the clocks that check.

### Calibration code with the new comparator
With the new comparator the calibration search landed on code 33 at tt, because at code 32 the plate ends 0.66 % above VREF. The old comparator had read that plate as low (at code 32 it was 0.90 % above VREF), so its kick had shifted the decision by more than 5 mV. The replica's nominal capacitance is now 1.20 pF, which puts the plate 0.91 % (about half a code) under VREF at code 32 and gives codes 32, 24 and 35 at tt, slow_cold and fast_hot, as before. With 1.19 pF the codes were 32, 24 and 36 and the plate only 0.13 % under VREF at code 32.

### The drawn cell
The figures above are from the schematic. On Magic's extracted netlist of the drawn cell (layout notes), `signoff run signoff/comparator.toml` gave a delay for 1 mV of overdrive of 0.86, 1.43 and 0.67 ns at tt, slow_cold and fast_hot and an offset of -2.5 to +7.5 mV over 16 samples at tt, with 187 fF of wiring (run on the revision that put the 1.195 pF replica into the circuit). The whole-circuit benches and the quantizer bench of CI take the extracted cell, so their kick and threshold rows are the drawn cell's. In the CI run of 48282de the quantizer bench gave, at tt, slow_cold and fast_hot:

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| thresholds (mV) | -112.7, 0.7, +119.8 | -110.9, 0.7, +117.4 | -113.2, 1.6, +120.7 |
| kick, differential / common mode (mV) | 0.79 / 3.37 | 0.45 / 2.28 | 1.18 / 4.50 |
| comparator delay for 1 mV (ns) | 0.83 | 1.37 | 0.65 |
| quantizer supply current (uA) | 76.8 | 63.6 | 103.0 |

and the comparator offset over 16 samples at tt read -4.5 to +6.5 mV. The lower threshold sits 2.9 to 5.2 mV inside its row's -108 mV at the locked corners, and at 108.5 mV at ff, 1.32 V, 0 C (make cross on accdb55).

In reset both integrators' outputs are shorted, so the middle comparator met a zero input in every clock. The drawn cell regenerated slowly from that balance and stopped the solver once (integration notes); the quantizer's clock CKQ now stops in the periods that IRST holds shut.

### Kickback attempts that failed
- Charge dummies. An nmos of the input devices' size on each input, with source and drain on CK, turns on in the low phase and off in the high phase, against the input devices, and its charge follows the same overdrive. At 12 um it doubled the common-mode kick (+72.6 mV at tt, with +-200 mV of input), and at 4 um and 5 um the kick became two pulses of opposite sign near 33 mV each. The dummies switch when CK passes about 0.2 V, and the input devices when the tail has fallen, about 0.15 ns later, while the source recovers in about 0.3 ns. Not kept.
- Input sources at AVSS with a switch at each drain. The kick fell to 4.7 mV differential and 15.5 mV common mode at tt, but 6.9 and 21.5 mV at fast_hot, and 5 of 16 offset samples fell outside the offset bench's +-24 mV span. Charge sharing with xa left the drains at 80 mV, so the input devices stayed in triode with little gain, and the latch's mismatch reached the input undivided.
- A latch clocked by a pmos switch at the top, with its outputs discharged in the reset phase and the input sources at AVSS. The common-mode kick was 1.7 mV and the differential 4.4 mV at tt, 6.4 mV at fast_hot, but the input devices' drains rose by only 17 mV, the offset bench found 15 of 16 samples outside its span, and one decision of the comparator bench came a clock late.
- Preamplifier input devices of 6 um by 2 um, in stronger inversion, for a wider linear range. The outer thresholds rose to +-114.1 mV at slow_cold, but the delay there grew to 1.42 ns. Not kept.
- The latch without the precharge devices on xa and xb (25 MOS). The quantizer, comparator and rotator benches read as well or better, but the calibration comparator, clocked once in a check, landed on codes 30, 23 and 33 instead of 32, 24 and 35. The cause was not traced, and the two devices stay.

## Comparator delay read one clock late

The first comparator testbench gave delays of 20 and 31 ns.
Its input PWL listed one point per level, so ngspice ramped linearly between levels and the input at each decision was already close to the next level.
Every level now has a hold point and a step point 0.1 ns apart.

## Vectors lost after reset in .control

After `alterparam` and `reset`, a second `run` opens a new plot, and vectors made with `let` in the previous plot are no longer found, so every measure using them failed.
Vectors defined before the first run stay visible. Values needed across runs are now copied into shell variables (`set x = "$&y"`), and levels are recomputed after each run.

## Comparison operators in let

`let a = (x > y)` was read as an output redirect and gave "ambiguous output redirect".
ngspice needs `gt`, `lt` and `ge` inside expressions.

## Bench reference with an ideal amplifier oscillated

A stand-in for the reference cell (ideal VCVS of gain 200 driving six PMOS units into a 20 kOhm rsil through 10 kOhm and 1 pF) oscillated in transient, and the threshold taps sat near AVDD although the operating point was correct.
The loop gain includes gm times Rref (about 20 dB), so the dominant pole was far too high.
The testbenches now use the reference cell itself.

## Separate cascode starved the Iref copy

The first calibration cell had a cascode above the six-unit copy, biased 0.2 V under the unit's source drop. The copy ran with 0.18 V across it and delivered 27.4 uA instead of 30 uA at tt, so the plate ended 11 % low.
The unit device at ss and 0 C loses 2.7 % at 0.38 V and 10.6 % at 0.28 V against its 0.48 V in the reference cell, so no cascode fits above a 0.6 V plate at 1.08 V.
The copy now drives the PMOS steering switches directly. With the gate at AVSS the on switch works as a common-gate stage and holds the copy's drain between 0.58 and 0.65 V, close to the reference cell's 0.60 V, and the dump resistor keeps it there between charges.

## Threshold taps below the signal common mode

With the reference cell in the testbench the middle tap sat at 0.591 V and the outer thresholds at +-114.6 mV.
The reference cell's Rref includes a replica of the input switch, so Iref is about 1.5 % below 0.6 V / 20 kOhm, and the threshold pair then ran 9 mV under the signal pair with less gm.
The string now contains the same switch replica at its 0.30 V point, so the resistance below the middle tap copies Rref. The middle tap is at 0.596 V and the thresholds at +-117 mV at tt.

## Comparator offset over mismatch
Sixteen mismatch samples of the first quantizer at tt, slow_cold and fast_hot put the thresholds up to 41 mV from their nominal values (quantizer bench, schematic), with a sigma near 10 mV.
A discrete-time run of the prototype loop gives 68.9 dB at -3 dBFS with exact thresholds, and loses up to 1.6 dB with threshold errors of 0.35 of a unit in sigma and up to 4.7 dB with 0.7.
The comparator's input pairs are now 12 um by 1 um and its latch 4 um by 0.3 um, and the offset bench (a 1 mV-a-clock ramp on an 8 ns clock) gives a sigma of 4.8 mV and a worst sample of 8.5 mV over 16 samples at tt, against the 15 mV of the row.
The decision takes 1.35 ns at slow_cold for 1 mV of overdrive with the tail switch doubled, and the kickback on the second integrator's output is larger (about 17 to 28 mV in the comparator bench). The impulse response shows it as spikes at each clock edge, after the decision.

## Signal common mode at the thresholds
The second integrator's output common mode sat 41 mV under VREF in a whole-circuit run at tt (0.559 V), because OTA2's common-mode loop carried only a third of the load current and the fixed share missed its ratio.
With nearly all of the load under the loop, the OTA2 bench puts the output common mode within 0.5 mV of 0.60 V at every locked and crossed corner, and a whole-circuit run at tt (0.3 FS, 2.2 us, schematic) averaged 0.6004 V. The quantizer bench therefore keeps its signal at 0.60 V.

## Outer thresholds read low from an operating point
The quantizer testbench first found each threshold by bisection, each step starting from an operating point and reading the outputs after two decisions. It gave +-108.5 mV at fast_hot and 107.6 mV at ss, 1.08 V, 0 C with fast passives, close to the 108 mV edge of the row.
The taps see about 20 kOhm of string and 0.49 pF of decoupling, so they recover over about a clock. Every precharge kicks them up and every evaluation down, by more than 0.1 V, and in continuous clocking they sit some 45 mV above their static level when the clock rises (tap_mid 0.641 V against 0.596 V at tt, schematic). A ramp of 0.5 mV a clock on a continuously clocked quantizer put the first-circuit thresholds at +119.7 mV and -119.2 mV at fast_hot (schematic), against the 108.5 mV that the bisection gave on the same netlist.
The testbench now runs the whole bisection in one transient with the clock running, stopping 19 ns after every second decision to set the next input (`stop when time >` and `resume`). The first circuit then reads +-119.8 mV at fast_hot (quantizer bench, schematic).
Larger tap capacitors were tried first and overshoot. The threshold rests on the balance between the common-mode kick on the taps and on the signal pins, which carry three signal gates on 1 pF, and 22 um and 36 um squares moved the bisection figure at fast_hot to 122.5 mV and 143 mV. The tap capacitors are left at 18 um.

## Latch on the precharged outputs
The comparator's output stage is an SR latch of two and-or-invert gates driven by oa and ob, with the presets in the gates (Q = not(PCLR or oa and QB)). It replaces the set and reset gates and the NOR latch (20 MOS) with 12 MOS, and the three quantizer comparators share one clock buffer.
With the oa-gated nmos at the output side the load on oa depended on the latch state, and the comparator testbench read an offset of +6.6 mV at tt (hysteresis that holds the previous decision). With that nmos at ground the load is the same in both states, but the oa-gated pmos still sees Q on its drain, and with 2 um it read -1.9 mV (a preference for a change of decision). At 1 um it reads -0.9 mV at tt, -0.6 mV at slow_cold and -1.6 mV at fast_hot (comparator bench, schematic), and a slow ramp shows the output alternating over about 1.7 mV around the threshold. At 0.5 um it read -0.4 mV but took 1.37 ns at slow_cold.
In evaluation, before regeneration ends, oa and ob dip together, and near the threshold a held low output rises by up to 0.3 V for about a nanosecond at tt (0.13 V with 2 um nmos, which widened the offset spread). The output holds through precharge and the whole period, and the DAC drivers ignore T until the windows open at 0.1T.
The comparator testbench loaded QB with 20 fF as if it drove the DACs. QB drives only the latch, so it now carries 5 fF of wiring.

## Block netlists and cells
signoff writes only the cell's own subcircuit into a run's netlist, and a second subcircuit in a cell's file was dropped. The shared clock buffer therefore lives in the quantizer file, which the comparator testbenches include.

## DAC2 drain excursion
DAC2's sink drains sat 29 mV under the summing node between windows at slow_cold, and 1 ns after a positive window closed they were still 47 mV under it (dac bench, schematic).
The switches on the sink drains are pmos whose source is the 0.60 V summing node, so their gate drive is 0.60 V against a threshold near 0.5 V at ss and 0 C. At the close of a positive window holdp turns one switch off before firep turns the other on, and the gate edges kick the floating drain up to 0.79 V and then down to 0.52 V, from where the weak switch recovers with a time constant near 0.8 ns.
The sink-drain switches are now 8 um wide, which gives 39.8 mV at slow_cold. At ss, 1.08 V, 0 C with fast passives the sink current is 32 % higher and the excursion is 51.9 mV, against 72.2 mV before.
Shorter switches, 6 um by 0.3 um instead of 8 um by 0.5 um, carry less gate charge for more drive: the dac bench gave 37.0 mV at ss, 1.08 V, 0 C with fast passives and 26.9, 30.9 and 23.0 mV at tt, slow_cold and fast_hot, with the unit current unchanged within 0.03 %. DAC2 then returns its charge faster, and the impulse bench's samples rose by 0.5 to 0.8 % of peak (tt at code 31 from 1.66 to 2.17 %, slow_cold from 3.46 to 4.24 %). The loop coefficients were fitted again at tt (`make coefficients`: iu2_scale 1.19460 to 1.17262, r2_scale 0.93579 to 0.93457), after which the impulse bench reads 1.52, 3.57 and 2.25 % of peak at tt (code 31), slow_cold and fast_hot, 0.89 % at code 32 with CALEN low, and 1.10 to 4.90 % at the seven crossings (the largest at ss, 1.08 V, 100 C with slow passives, code 8), and the dac bench at most 37.0 mV of drain excursion at the crossings (`signoff sim` runs of the impulse and dac benches on the changed circuit). The shorter switches are kept.

## DAC2 window length follows W's edge
The drivers now make firen from a nor of T and a complement of W shared by the three cells, so no cell needs its own complement of T (12 MOS a cell and 2 shared, against 14 a cell). With a small shared inverter the unit charge rose by 0.16 % at tt: W comes through a 1 kOhm bridge, the nand gates switch above mid-supply, and a lighter load on W lengthens every window. The inverter is sized to restore W's load.

## ngspice control traps
`stop at 10n` gives "Syntax error parsing breakpoint specification"; `stop when time > 10e-9` works. A stop condition stays true after `resume`, so `delete all` must come before the next one.
As with `run`, vectors made with `let` after the first analysis are not found once a later `tran` opens its plot, so the bisection keeps its state in shell variables.

## Lower threshold moved with the reference cell's cascode
With the cascode on the reference cell's units, the quantizer bench's lower threshold at slow_cold moved from -110.9 to -108.5 mV, 0.5 mV inside its limit, and the upper one from 117.4 to 116.0 mV (CI runs of 2e26591 and 3070a8f, extracted comparators). The static tap spacing moved by 0.14 % only (tap_hi less tap_lo, 118.07 and 117.90 mV). With DAC1's 540 um by 18 um copy added to the bench's bias line, which then carries the top level's load, the old and new reference cells still read -110.9 and -108.5 mV (signoff sim at slow_cold, scratch copies of the bench), so the line's lighter load in the bench does not explain the move. The bisection runs in one transient in which the taps carry the kickback of every decision, and a 2.3 mV move is five of its steps. With the string's PMOS made 0.15 % wider in a scratch copy, the new reference cell reads -110.9 and 116.5 mV again, with the same decisions at every bisection step as the old one. A 0.15 % change of the string current (0.9 mV on the taps' common mode, 0.18 mV on their spacing) thus moves the lower threshold by 2.3 mV, because one decision at -108.75 mV flips and the bisection then takes another path; why the comparators' decision near that input is so sensitive was not traced. tt and fast_hot did not move. At the crossings of `make cross` on 3070a8f the bias line's copies move by -1.6 to +0.7 %, and the lower threshold misses with -106.6 mV at ss, 1.08 V, 0 C with fast passives (`signoff/pending`, cross_quantizer_lower).
