# Design notes: whole modulator, logic and benches

## Whole-chip transient too slow with the default solver
The first whole-chip run took about 44 s of one core per clock, so a conversion of 167 clocks would have needed two hours.
About 620 PSP devices give 2,569 equations, and Sparse 1.3 spent as long factoring as loading. The XSPICE bridges also cut trtol from 7 to 1.
The whole-chip benches now use KLU with reltol 1e-3, and `set xtrtol=7` restores the usual truncation tolerance. A conversion at tt now takes about 14 minutes of one core.

## KLU found no operating point
With KLU the operating point failed through gmin and source stepping. Starting from zero with `uic` and ramped supplies then stopped with "timestep too small" at 220 ns.
Many nodes have almost no DC path (off units of the capacitor banks, comparator internals in reset), and KLU pivots badly on them.
A shunt of 1 GOhm on every node (`rshunt=1e9`, 1 nA/V) lets KLU converge in about 15 s. That leak is below 1e-4 of every DAC and replica current.

## Integrator reset left 35 mV of state
Shorting the outputs together and the summing nodes together keeps the common modes in place. However, the open-loop OTA amplified the 0.2 mV across the summing-node switch into the output short.
OTA1 now has a reset clamp across its first-stage outputs, so it has no differential gain during reset, and the residue is 7 uV.
The second integrator's summing nodes and outputs share 0.60 V, so there the reset shorts each capacitor directly.

## OTA2 gain at 52 dB
The NMOS input pair at l = 1 um and short common-mode load devices on the first-stage outputs limited the gain.
The pair is now 3 um long, every device on the high-impedance nodes is at least 0.8 um long, and the Miller capacitor and nulling resistor were enlarged to restore phase margin.
The gain is 56.6 dB at tt and 55.1 dB at slow_cold, which is the smallest margin of the OTA rows.

## Loop filter 11 % low at nominal values
The first open-loop run gave 1.76, 2.65 and 3.58 against 2, 3 and 4 at code 32. The first integrator settles during the DAC1 pulse and R2 loads it, so the DAC1 path is short of its nominal gain.
This is what the least-squares fit is for. Two iterations of `make coefficients` set R2 to 0.901 and DAC2's current to 1.162 of nominal, and the error is now 0.5 % of peak.
The calibration search first landed on code 29 at tt, because the replica plate also carries the comparator gate and switches, and Iref is 1.5 % low across the switch replica. The replica's nominal capacitance is now 1.19 pF, so the search lands on 32 at tt, and code 32 is nominal as the loop-filter rows require.

## Logic testbench traps
A declaration initializer gives no edge in Icarus, so asynchronous resets driven by `rst_n = 0` at declaration never fired, and the whole bench ran on unknowns. The testbenches now drive rst_n from unknown to 0 after 10 ps.
The first period after reset has a nine-tick CKQ pulse, because the Johnson counter leaves reset at tick 1. IRST is high then, so no DAC window opens.

## ngspice control-language traps
In `let`, `>` is taken as an output redirect, so comparisons use `gt` and `lt`.
`meas ... find v(a,b)` finds no vector in control mode. Differential signals are built with `let` first.
A d_cosim model whose sim_args holds an absolute path loaded no logic (0 ports) when run outside sign-off. The fit's runner links the compiled logic beside each deck.

## Shift clock through a bridge was counted twice
The first production-test runs decoded sums of 77 and 320 and a code of 0 from SDO, although the logic testbench had passed the same shift register.
SCLK was a PULSE source into an adc_bridge. The bridge puts out an unknown level while its input lies between its two thresholds, and Verilog takes both 0 to x and x to 1 as a rising edge, so a slow edge clocked the shift register twice (traced with the smallest deck, see the cosimulation note). Rejected time steps are not the cause.
SCLK then came from a d_source reading its edges from a file, and the three corners decoded 152/-154, 152/-154 and 150/-150 with PASS high.
The phases are not affected, because CLK20 is an XSPICE oscillator and every other bridged input is sampled.

## A digital source loses its events in a transient operating point
With TEST high from the start and the shift at 100 MHz, the production test at tt first decoded all zeros, and in a later CI run the bench at fast_hot saw no shift clock edge at all, while tt and slow_cold decoded correctly.
A run of the logic alone with the same source file shifted correctly, and so did a short whole-circuit run whose operating point converged directly.
The failing runs were those whose operating point came from ngspice's transient fallback, which steps a digital source's events before t = 0, so none were left for the run itself.
SCLK is now an analog PULSE through 50 Ohm and 100 fF into an adc_bridge with a single threshold at half of DVDD, which the transient fallback cannot consume and which gives no unknown band. A short whole-circuit run at fast_hot with the logic's sums cut to 8 codes decoded its sums and code, and the CI run of this revision decodes 152/-150, 152/-152 and 152/-150 with PASS high.

## TMAX given as an option
Two block benches gave TMAX as `.options tmax=...`, which ngspice does not take as the largest step. They ran at the 10 ps TSTEP instead (15,711 time points for five clocks of the DAC1 mismatch bench).
TMAX is now the fourth argument of `.tran` in every deck, and the DAC1 mismatch bench takes about a third of its former time with the same levels within 0.02 % of a unit.

## Operating point with the new DAC1 bias chain
With the new DAC1 the whole-chip decks failed their operating point under KLU (gmin and source stepping failed, then a singular matrix in the park-level resistor), while the sparse solver converged.
Raising the Newton iterations of the DC solution from 100 to 500 (`itl1=500` in the shared supplies file) lets KLU converge at every corner.

## The first impulse measurement read the DAC's sign
The first impulse bench read the response with the DAC's own sign and gave -1.86, -2.84 and -3.86 for the samples 2, 3 and 4.
The loop filter acts on minus the DAC output, so the bench now reads the second integrator's negative output minus its positive one.

## Search and tracking codes
The binary search ends on the largest code whose replica charge falls short of 25 ns, while the tracking checks hold the smallest code that reaches it.
Left as they were, the integrators moved up one step six clocks after every reset.
The logic now hands the integrators the search's code plus one, so the first checks find nothing to move, and the replica bank grew from 1.19 to 1.21 pF so that this code is 32 at tt.

## CPU time of the whole-circuit runs
The first circuit took 4.7 s of one core per whole-circuit clock at tt with 617 MOS. The changes below were made for CPU time. Each was checked on its own block bench as listed; a whole-circuit run before and after each single change was not made, so the whole-circuit figures of the README are the only whole-circuit check of them taken together.

| Change | MOS | Checked by |
|---|---|---|
| one set of code complements and park levels (bankdrive) for all integrator banks, with the connect and park lines straight from the logic, in place of four buffers a bit in every bank | 180 to 109 in the banks and their drivers, parking switches included | capbank, carry and both OTA benches at every corner |
| equal rsil segments merged into single devices in the reference cell, the input mux and the threshold string | 0 (18 resistors fewer) | refcell, inmux and quantizer benches; Iref moved by 0.09 % at tt |
| calibration comparator clocked only in the period after a charge (CKC) | 0 | logic bench; the VREF pin moves by under 0.3 mV in a whole-circuit run at tt, against 14 mV with the comparator on VREF |
| production test with TEST high from the start and the result shifted at 100 MHz | 0 | prodtest, 10.2 us in place of 10.8 us |
| TMAX given in `.tran` in every deck | 0 | the two block decks that lacked it now take about a third of their time |

The whole circuit has 535 MOS after these changes and the larger comparators, OTAs and DAC1 of this revision. Single conversions run before the last changes to the comparators, OTA2 and the calibration cell took 10.2 minutes of one core at tt (5.2 us, 166 clocks, 3.7 s a clock) and 12.3 minutes at fast_hot. The CI run of the final revision took 214 CPU-minutes in all.

## CPU time after the drawn core
The changes below were each followed by one whole-circuit conversion at tt and +0.6 FS (`signoff sim ... convert --corner tt --at dc_fs=0.6`, user time of that run). The machine was running other simulations at the same time, so the CPU times are good to about 15 %; the figures of the conversion are exact.

| Revision | MOS in the whole circuit | Mean code / error (% FS) / largest output (V) | CPU of the run (s) |
|---|---|---|---|
| before (CI run of aef77f6) | 535 | 1.7813 / 0.63 / 0.32 | 708 to 719 (CI, wall of one run) |
| second bank's switches twice as wide, mux ladder at half its resistance | 535 | 1.7813 / 0.63 / 0.326 | 761 |
| second bank parked through PMOS only | 523 | 1.7813 / 0.63 / 0.339 | 775 |
| comparator latch on the precharged outputs, one quantizer clock buffer, DAC2 drivers from a shared window complement | 471 | 1.7813 / 0.63 / 0.300 | 582 |
| drawn OTA1 and DAC1, extracted with merged fingers (DAC1 with 4 um switches, nand order turned over) | 471 and the extracted wiring | 1.7969 / 0.10 / 0.298 | 693 |
| same at -0.6 FS | | -1.7969 / 0.10 / 0.331 | 684 |

The conversion's code sum did not change through the CPU changes. It moved with the drawn core, where the extracted DAC1 delivers about 0.6 % less charge a window at tt. The extracted wiring costs about a fifth more time a clock. Removing the capacitance on the resistor chains' inner nodes (an experiment, 703 s) did not bring it back, so the cost is in the added coupling of the switching nodes rather than in fast poles of the resistor chains. The deck's stop time was cut from 5.2 us to 5.11 us and the production test's shift from 9.95 us to 9.80 us, about 1.5 % each.

## Calibration comparator kicked its own reference
With the larger comparators and the calibration comparator's three VREF inputs moved onto a local 1 pF node behind 10 kOhm, the search landed on code 34 at tt and 37 at fast_hot (impulse bench, schematic), 3.9 % of peak at tt.
Three gates kicked the local node and one the 1.2 pF replica plate, so the local node fell further at each decision and the replica seemed to pass VREF early.
The local node is now 4 pF behind 5 kOhm, about three times the plate, so both inputs move alike. The replica bank was then trimmed from 1.21 to 1.18 pF for the extra gate on its plate, and the search lands on 32, 24 and 35 at tt, slow_cold and fast_hot.

## Operating points through the transient fallback
At some corners the whole-circuit operating point fails gmin and source stepping and ngspice falls back to a transient operating point (its default of 10 us in steps of 100 ns, sources held at their t = 0 values and supplies not ramped). The slowest analog nodes (the calibration comparator's filtered reference at about 20 ns, the park levels at a few ns) settle well within that time, and the logic is held in reset because RST_N is low at t = 0. The comparators' latches may start undecided, but they are clocked 18 times before the integrators are released.
In the CI run of aef77f6 the fallback was taken by the conversion at fast_hot with 0 FS, the impulse bench at tt (both levels of CALEN) and the production test at fast_hot. Their figures match those of the runs that converged directly (0 % FS at 0 FS, sums 152/-150 with PASS), so the fallback is kept and needs no start state of its own.

## Open-loop operating point with the drawn blocks
With the extracted OTA1 and DAC1 the open-loop impulse deck found no operating point at slow_cold under KLU: gmin stepping, source stepping and the transient fallback failed, the last at a singular inner node of one of OTA1's extracted Miller resistor segments. Raising the Newton iterations, skipping gmin stepping and two shorter transient fallbacks (2 us and 5 us) failed as well, and a stronger node shunt (3e7 Ohm) converged but moved the result by 0.5 % of peak through its leakage. The impulse deck therefore runs on the sparse solver, which converges at every corner at about twice the time (two minutes more a run). The whole-circuit decks converge directly under KLU at every locked corner in the CI run of this revision.
