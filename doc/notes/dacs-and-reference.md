# Design notes: reference cell, DACs and input mux

## Scaled-width mirrors missed their ratio
The first DAC sources were scaled from the 4 um reference unit by width alone (2.564 um halves for DAC1, 1.46 um for DAC2).
At tt they gave 3.5 % and 7 % more current than the ratio, and the error moved by about 1.8 % between ss and ff.
The cause is the narrow-width shift of the threshold in sg13_lv_pmos at l = 1 um, which a width ratio does not cancel.
DAC1 now uses one 5.16 um source per cell split by two cascodes, and DAC2 uses 1.355 um halves, both trimmed at tt.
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

## DAC1 sink current follows the corner
The DAC1 sink drain sits at 0.29 V, but its diode's drain is at VGS, which is 0.35 V at slow_cold and 0.24 V at fast_hot.
The sink current therefore moves from -0.8 % to +2.8 % of its ratio across the corners, even with l = 16 um.
There is no room for a cascode at 0.30 V. A fix needs the diode's drain held at the summing-node level.

## Testbench traps
The first code sequence of the DAC testbench did not match its comment, and two cell steps read zero.
The first return-to-zero excursion measure included the switching edge itself and read 436 mV for DAC2.
It is now taken from 1 ns after the closing edge to the next opening, where the requirement applies.
In ngspice a vector made before an `op` is not found after a second `op`, so the supply value is kept in a variable.
Without its start-up branch the reference cell stays at zero current at slow_cold, so the branch is needed.

## Splitting cascodes of DAC1 dominate the noise
A .noise run of the first integrator with the input mux, the reference cell and DAC1 between windows (`make noise`, schematic at tt) gives 328 uV rms input-referred in 1 kHz to 500 kHz, against about 30 uV in the noise budget.
Nearly all of it is flicker noise of the six PMOS cascodes that split each DAC1 source into its halves (w = 2.58 um, l = 0.13 um).
Between windows the halves return to opposite summing nodes, so the noise of the split appears differentially. In the window both halves reach the same node and it cancels.
Longer splitting devices (the current noise falls roughly as 1/L squared) or a return path that does not split the source are the fixes. Neither is made yet, and the row is in the pending list.
