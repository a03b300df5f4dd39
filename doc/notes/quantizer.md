# Design notes: comparator, quantizer and calibration cell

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
