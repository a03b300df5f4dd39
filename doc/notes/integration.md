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

The conversion's code sum did not change through the CPU changes. It moved with the drawn core, where the extracted DAC1 delivers about 0.6 % less charge a window at tt. The extracted wiring seemed to cost about a fifth more time a clock; a later count found the same time points and iterations and about 7 % more time an iteration (see below). Removing the capacitance on the resistor chains' inner nodes (an experiment, 703 s) did not bring it back, so the cost is in the added coupling of the switching nodes rather than in fast poles of the resistor chains. The deck's stop time was cut from 5.2 us to 5.11 us and the production test's shift from 9.95 us to 9.80 us, about 1.5 % each.

## Calibration comparator kicked its own reference
With the larger comparators and the calibration comparator's three VREF inputs moved onto a local 1 pF node behind 10 kOhm, the search landed on code 34 at tt and 37 at fast_hot (impulse bench, schematic), 3.9 % of peak at tt.
Three gates kicked the local node and one the 1.2 pF replica plate, so the local node fell further at each decision and the replica seemed to pass VREF early.
The local node is now 4 pF behind 5 kOhm, about three times the plate, so both inputs move alike. The replica bank was then trimmed from 1.21 to 1.18 pF for the extra gate on its plate, and the search lands on 32, 24 and 35 at tt, slow_cold and fast_hot.

## Operating points through the transient fallback
At some corners the whole-circuit operating point fails gmin and source stepping and ngspice falls back to a transient operating point (its default of 10 us in steps of 100 ns, sources held at their t = 0 values and supplies not ramped). The slowest analog nodes (the calibration comparator's filtered reference at about 20 ns, the park levels at a few ns) settle well within that time, and the logic is held in reset because RST_N is low at t = 0. The comparators' latches may start undecided, but they are clocked 18 times before the integrators are released.
In the CI run of aef77f6 the fallback was taken by the conversion at fast_hot with 0 FS, the impulse bench at tt (both levels of CALEN) and the production test at fast_hot. Their figures match those of the runs that converged directly (0 % FS at 0 FS, sums 152/-150 with PASS), so the fallback is kept and needs no start state of its own.

## Open-loop operating point with the drawn blocks
With the extracted OTA1 and DAC1 the open-loop impulse deck found no operating point at slow_cold under KLU: gmin stepping, source stepping and the transient fallback failed, the last at a singular inner node of one of OTA1's extracted Miller resistor segments. Raising the Newton iterations, skipping gmin stepping and two shorter transient fallbacks (2 us and 5 us) failed as well, and a stronger node shunt (3e7 Ohm) converged but moved the result by 0.5 % of peak through its leakage. The impulse deck therefore ran on the sparse solver, which converged at every corner at about twice the time (two minutes more a run). It is back on KLU with the start state described under Solver settings of the benches. Since the node shunt of the whole-circuit decks went down to 0.1 nA/V, some of them reach their operating point only through the transient fallback.

## Where the CPU time of the benches goes
The figures below come from runs of f97ce4c at tt with the extracted OTA1 and DAC1 and the schematics of the other blocks, one core each. Other simulations were running on the machine, so a single CPU time is good to about 30 %, while counts of time points and Newton iterations are exact. The whole-circuit runs are copies of the convert deck at +0.6 FS whose counts are taken between 0.6 us and 1.0 us, about 13 clocks after the release.

A whole-circuit clock after the release takes 172 accepted time points, 39 rejected ones and 4.5 Newton iterations per accepted point. A profile of the run puts 75 % of the CPU time in PSP evaluation (the model and the power, log and exp calls it makes), 19 % in ngspice itself and 2 % in the resistor models. Raising itl4 to 30 changes no result, so no point is rejected for want of Newton convergence, and every rejection comes from the truncation error. Raising chgtol from 1e-14 to 1e-13 removes a third of the points, so most steps are set by small charges near the chgtol floor, most likely those of the small switches and gates that the bridge edges drive.

The schematic OTA1 and DAC1 give the same counts (2214 accepted, 496 rejected, 10,061 iterations against 2206, 494 and 9920), so the extracted wiring adds no time points. Each iteration costs about 7 % more, mostly in ngspice's capacitor loading and matrix (490 more equations, 18,603 matrix entries against 13,580) and in the 62 resistor segments that OTA1's extraction adds. Magic writes one capacitor for each pair of nets and the fingers are already merged, so no exact reduction is left in the extracted netlists. Merging the rsil segments in series would move their body capacitance and temperature terms, and removing the 76 floating nodes would need a capacitor between every pair of their neighbours.

| Whole-circuit setting, 13 clocks after the release | Accepted | Rejected | Iterations | Codes of the first 12 clocks, loop state at clock 12 (V) |
|---|---|---|---|---|
| as in the convert deck (KLU, reltol 1e-3, TMAX 500 ps, xtrtol 7) | 2206 | 494 | 9920 | reference, 0.1911 and 0.1382 |
| schematic OTA1 and DAC1 | 2214 | 496 | 10,061 | same codes, 0.1897 and 0.1272 |
| itl4 30 | 2206 | 494 | 9920 | identical |
| trtol 10 as an option | 2206 | 494 | 9920 | identical, since the XSPICE override (xtrtol) replaces it |
| xtrtol 10 | 1989 | 432 | 8964 | same codes, 0.1915 and 0.1382 |
| vntol 1e-5 | 2207 | 486 | 9844 | same codes, 0.1911 and 0.1380 |
| abstol 1e-10 | 2204 | 476 | 9461 | same codes, 0.1910 and 0.1377 |
| chgtol 1e-13 | 1446 | 159 | 6375 | codes differ from clock 9 |
| TMAX 1 ns | 1971 | 520 | 9669 | same codes, 0.1910 and 0.1375 |

None of these settings was taken. Each one that saves time also moves the loop state, and a moved state changes the code sum sooner or later. The operating points of the whole-circuit runs cost little in comparison: 4 to 29 s for each conversion point, 11 to 46 s for each production test and 26 s for the power run, about 200 s of one core in all for a CI run.

## CPU time of the OTA benches
The OTA benches place their OTA in the loop filter with the reference cell, the input mux, both DACs and, for OTA2, the quantizer, so that each of their ac analyses spends most of its time in its own operating point: 5 s of one core for OTA1's deck and about twice that for OTA2's, against about 3.5 s for a 361-point sweep (on c689dc5 at tt). A run makes six operating points (two codes for the differential loop, and two codes times two injections for the common-mode loop). Without a start near the solution, the operating point went to gmin stepping for about a minute, and KLU, with or without a 0.1 nA/V shunt on every node, found none within two minutes. With the crossing rows each bench runs 15 times, so the two take about 27 CPU-minutes of a CI run (`signoff sim` of ota1 and ota2 on 2e26591 with eight jobs).

## Solver settings of the benches
The psrr, ota1, noise and capbank benches spent half or more of their analysis time in a first Newton pass from zero that never converges, before gmin stepping found the operating point. These decks now skip that pass (`.option noopiter`), and at every corner and sample of a CI run their figures agree with the former runs to better than 2e-8 of each value.

The open-loop impulse deck had taken the sparse solver because KLU found no operating point at slow_cold. On this revision KLU converges at the three corners, but at tt it settles with a balanced second integrator while the sparse solver's transient fallback leaves the integrator unbalanced. With CALEN low at tt the figure then moved from 1.4786 to 1.4924 % of peak, presumably through the charge that the idle bank units keep. With the four latches cleared by `.ic`, KLU at tt takes the same fallback and lands on the same state, and at the other corners its figures agree within 0.0002 % of peak. Most of the remaining cost of this deck is its operating point (about 10,000 of 28,000 iterations at tt), because the open loop has no unique one. For comparison, the impulse figure moves by 0.0001 % of peak when TMAX is changed by 1 ps and by 0.0011 % when itl1 is changed from 500 to 499 under the sparse solver. At the seven crossed corners of `make cross` the new deck converges as well and reads within 0.0002 % of peak of the sparse runs (CALEN high).

| Bench and runs in a CI run | Change | CPU of those runs, one core (s) | Figures |
|---|---|---|---|
| psrr, 48 | skip the first Newton pass | 226 to 92 | psrr1_db within 2e-8 of its value |
| ota1, 3 (and once in each model and convert run) | skip the first Newton pass | 16.3 to 6.3 | within 4e-9 |
| noise, 3 (and once in each model run) | skip the first Newton pass | 17.3 to 9.0 | within 5e-9 |
| capbank, 51 | skip the first Newton pass | 69.7 to 63.8 | within 2e-9 |
| ota2, 3 | skip the first Newton pass | 4.6 to 4.5 | not kept, no saving |
| refcell, 3 | skip the first Newton pass | 0.1 s of analysis a run | not kept, the phase margin moved by 0.0007 degrees |
| carry, comparator, comparator_offset, dac, quantizer, startup | skip the first Newton pass | no change, their operating points cost little | not kept |
| impulse, 4 | KLU, latches cleared, first Newton pass skipped | 570 to 471 (old and new run side by side) | 1.490874, 1.478599, 1.302384 and 1.345029 to 1.490837, 1.478155, 1.302516 and 1.345211 % of peak (tt, tt with CALEN low, slow_cold, fast_hot) |
| impulse | KLU alone | 106,391 to 88,641 iterations | tt with CALEN low moves to 1.492437, not kept |
| impulse | sparse solver, straight to the transient operating point (optran 0 0 0) | | slow_cold finds no operating point and tt lands on the other state, not kept |
| impulse | KLU, latches cleared, straight to the transient operating point | | slow_cold finds no operating point, not kept |
| impulse | KLU, latches cleared, itl1 100 | | slow_cold takes another path and moves by 0.0065, not kept |
| power, 1 | stop at 2.1 us in place of 2.2 us, the average ends at 2.07 us | 4.5 % less | identical |

Together the kept changes save about 5.5 minutes of one core alone in a CI run (the model runs included), which is about 8 CPU-minutes at CI's load (4.7 s a whole-circuit clock in CI against 3.2 s alone). They do not bring CI within 200 CPU-minutes.

## Numerical error of the DAC1 mismatch bench
The DAC1 mismatch bench runs at reltol 1e-4 with TMAX 100 ps, where TMAX sets nearly every step (1806 points in 156 ns). Its even-order figure moves by up to 0.019 % of a unit when TMAX is changed from 100 ps to 99 ps, so any change to its time grid moves some sample by more than 0.005 %. With reltol 1e-5 the same change moves nine tt samples by under 0.003 %, and the results converge. Against reltol 1e-5 with TMAX 100 ps, the present settings read low at slow_cold by 0.050 % of a unit on average (0.056 at most), high at fast_hot by 0.018 % and within 0.02 % at tt. Eleven slow_cold samples at reltol 1e-6 land within 0.011 % of the reltol 1e-5 values (0.007 % of those with TMAX 500 ps). The trials on Magic's per-finger netlist gave the following, over the 16 tt samples where marked and over all 48 otherwise:

| Setting | CPU of the 16 tt samples, one core (s) | Even-order change against the present settings, % of a unit | Worst sample at slow_cold |
|---|---|---|---|
| present, reltol 1e-4, TMAX 100 ps | 205 | | +0.245 |
| TMAX 500 ps | 113 | up to 0.025 (tt) | |
| TMAX 200 ps | 141 | up to 0.027 (tt) | |
| TMAX 99 ps | | up to 0.019 (tt) | |
| TMAX 50 ps | 271 | up to 0.022 (tt) | |
| reltol 1e-5, TMAX 100 ps | 267 | mean +0.050 at slow_cold, -0.018 at fast_hot and -0.006 at tt | +0.283 |
| reltol 1e-5, TMAX 500 ps | 153 | mean +0.055 at slow_cold, -0.020 at fast_hot and -0.006 at tt, within 0.013 of the row above | +0.289 |
| first Newton pass skipped | about 3 % less, estimated from the operating point's share | up to 0.0001 (8 tt samples) | |

No setting of this bench was changed, because each one moves the figure by more than 0.005 % of a unit. Reltol 1e-5 with TMAX 500 ps would cost about a quarter less than the present settings at tt and remove most of their error, but the worst sample at slow_cold would then read about +0.29 % against +0.245 %, and fast_hot would hold all 16 samples within 0.2 %.

## A wall-clock limit in the convert bench
The convert bench's Python waited at most 20 minutes for the whole-circuit ngspice run. A CI run of 924ed63 that shared the machine with a second CI run (sixteen jobs on eight cores) took longer than that for 8 of its 9 conversions, and the bench failed them, although sign-off allows the bench 60 minutes. On a quiet machine a conversion takes about 9 minutes of one core, and with twelve jobs on eight cores a conversion took about 16 minutes on average. The bench now sets no limit of its own and leaves the time-out to sign-off's `minutes` for the bench.

## Whole circuit with DAC1 cell rotation
The DAC1 cell selector adds 24 MOS to the whole circuit (495 with the extracted OTA1 and DAC1 merged), and the ROT pin and the three pointer lines join the logic's bridges. Every whole-circuit deck of CI runs with ROT high (`rot_level` in `bench/supplies.spice`). One conversion at tt and +0.6 FS (`signoff sim signoff/gavia.toml convert --corner tt --at dc_fs=0.6`, logic of 3bb1b55, extracted OTA1 and DAC1) gave a mean code of 1.8125, an error of 0.417 % FS and a largest integrator output of 0.339 V, against 0.42 % FS and 0.33 V in the last CI run without rotation. The model, which does not rotate, read one code step lower on the same record (model_agreement 0.52 % FS, model_terms 0.051 % FS). The whole-circuit ngspice run took about 824 s of one core for its 163.5 clocks (5.0 s a clock, from the run's wall time on a machine shared with two other jobs), against 693 s for the same conversion after the drawn core, so the figure is good to about 15 %.

## CPU ledger with DAC1 rotation and the quieter DAC1 bias
Each deck's time, before and after the DAC1 cell selector (24 MOS in every whole-circuit deck), DAC1's long reference copy and its larger drawing, and the model bench's rotation runs. Before: the two-core CI run of 7c29804 (`taskset`, two jobs at a time). After: the CI run of 133bb9c on six cores (`taskset -c 2-7`, six jobs at a time, the other two cores running two copies of the production-test deck for its first 30 minutes). Last: the CI run of b998941 on eight cores with nothing else on the machine (eight jobs at a time), with OTA2's 170 uA tail, the overload flag and the production test at TMAX 400 ps. All are minutes of wall time summed over each bench's runs, read from the run folders (start of each run's command file to the end of its log), so on a loaded machine they stand a little above the CPU time. They sum to 243 minutes for 133bb9c, against 229.7 CPU-minutes that `time bash .ci/run` measured for the whole run (51.3 minutes of wall time), and to 249.4 minutes for b998941, against 250.0 CPU-minutes (45.3 minutes of wall time).

| Bench | Runs | Before (min) | After (min) | b998941 (min) | 48282de (min) |
|---|---|---|---|---|---|
| convert (whole circuit, then the model's block runs) | 9 | 79.4 | 110.7 | 112.9 | 52.5 |
| prodtest | 3 | 65.6 | 57.1, with slow_cold stopping at 3.52 of 10.1 us | 73.4, all three through at TMAX 400 ps | 31.9, 4 settling clocks |
| `signoff/dac1.toml` (Magic's DAC1 netlist, 16 samples at three corners) | 48 | 10.4 | 15.3 | 12.2 | 6.3 |
| impulse | 4 | 9.0 | 7.9 | 8.2 | 3.5 |
| flow (stock OpenROAD flow, two cores) | 1 | 7.7 | 6.3 | 6.7 | 2.5 |
| power | 1 | 7.6 | 5.2 | 6.0 | 2.5 |
| psrr | 48 | 3.4 | 1.9 | 2.0 | 1.0 |
| model | 3 | 3.0 | 5.7 | 7.7 | 3.9 |
| rotator (new) | 3 | | 2.1 | 2.4 | 1.0 |
| `signoff/comparator.toml` and `signoff/ota2.toml` (new) | 22 | | | | 4.2 |
| all other benches | | about 17 | about 13 | about 13 | about 6 |
| planted faults of `signoff/gavia.toml` | 3 / 4 | 3.9 | about 6 | 5.6 | not read |

The last column is the CI run of 48282de on eight cores of an otherwise idle machine, 121.3 CPU-minutes in all (115.6 minutes summed over the bench folders). That machine ran the same convert deck (accdb55, before the resistor segments were merged) in 6.0 minutes at tt, about 2.1 s a clock, where the machine of b998941's run took 4.1 s a clock for the deck alone, so most of the halving is the machine's. The circuit's share is the production test's 24 fewer clocks, the quantizer idle in reset periods and about 6 % from the merged resistor segments.

On the machine of b998941's run, a conversion took about 12.5 minutes of one core for its 164 clocks on the idle machine with eight jobs, 4.6 s a clock, against 3.1 s a clock in the two-core run of 7c29804 and 5.0 s in the single conversion measured after the selector went in (see "Whole circuit with DAC1 cell rotation" above). The load of the machine explains little of it: a copy of the convert deck alone on the machine took 4.1 s a clock over its first 48 clocks. The rest is the circuit: the selector's 24 MOS, the larger extracted DAC1 (320 MOS merged into 68, with the longer source-node wire) and its reference copy. Running the deck with ROT low gave the same number of Newton iterations, so rotation adds no time points. Each production test took about 24.5 minutes. The model bench's rotation runs (eight sign patterns, idle tones) add about 35 s of one core a corner.

## Production test stopped by the solver at slow_cold
In both CI runs of the circuit with DAC1's long reference copy and cell rotation (ce8c02a and 133bb9c), the production-test deck at slow_cold stopped with "Timestep too small" at 3.52 us, inside the first sum, and ngspice named no node; tt and fast_hot ran through. The deck and its inputs are fixed, so the stop repeats. Copies of the deck run one core each, one with `.option rshunt=1e9` (1 nA/V, the whole-circuit decks' former node shunt) and one with TMAX 400 ps in place of 500 ps, both ran through at slow_cold with sums 152 and -152 and PASS, so the stop is a numerical accident of the time grid and not the circuit's. The cause inside the solver was not traced. The deck now runs at TMAX 400 ps, which only refines the grid; the node shunt would have leaked 1 nA/V from every node.

## Accuracy of the whole-circuit solver settings
The whole-circuit decks run at reltol 1e-3 (`bench/supplies.spice`), TMAX 500 ps and xtrtol 7. To see what that costs in accuracy, and whether a looser setting would save CPU time without losing more, copies of the convert deck at +0.6 FS (CI run of 133bb9c) printed both integrators' differential outputs at each decision for 40 clocks after the release. They were compared with the same deck at reltol 1e-4, which agrees with reltol 1e-5 within 0.05 mV on the first integrator and 0.6 mV on the second, with the same codes, over the 19 clocks that the reltol 1e-5 run covered at tt. The loop is chaotic, so the comparison holds only until a code differs. One core each, several runs on the machine at once, so the seconds are good to about 15 %; the iteration counts are exact.

| Setting, tt, 1.85 us | Seconds | Newton iterations | Codes as at reltol 1e-4 through clock | Largest error before that, first / second integrator (mV) |
|---|---|---|---|---|
| present (reltol 1e-3, TMAX 500 ps, xtrtol 7, chgtol 1e-14) | 242 | 41,999 | 7 | 3.6 / 16.7 |
| reltol 1e-4 (reference) | 459 | 83,101 | | |
| chgtol 1e-13 | 155 | 28,132 | 7 | 5.7 / 28.7 |
| chgtol 3e-14 | 180 | 33,461 | 7 | 3.4 / 18.1 |
| xtrtol 10, TMAX 1 ns | 209 | 36,362 | 7 | 3.3 / 13.8 |
| xtrtol 10, TMAX 1 ns, chgtol 3e-14 | 168 | 27,879 | 19 | 1.7 / 15.0 |
| reltol 1e-4, xtrtol 10, TMAX 1 ns | 410 | 73,434 | 39, the end of the run | 0.05 / 1.1 |

At slow_cold (1.5 us, against reltol 1e-4) the order turns round: the present setting keeps the codes through clock 17 with errors of at most 0.7 and 6.2 mV, while xtrtol 10 with TMAX 1 ns keeps them only through clock 8 (1.8 / 7.0 mV by then), and the setting that did best at tt drifts to 2.7 / 23.8 mV by clock 17. With that setting the production-test deck at slow_cold stopped at 26 ns with "Timestep too small". At both corners the present setting's error on the first integrator, which sets the mean code, stays within a few mV and does not grow from clock to clock (0.05 mV a clock at most at slow_cold, about 0.03 % FS), while the second integrator carries an offset of up to 31 mV at tt (clocks 11 to 19, where the codes agree again after differing at clocks 8 to 10), which the loop holds and does not pass on to the mean code. No looser setting was taken, because each one moves some corner further from the reference than the present one does, and reltol 1e-4 would double the cost. The second integrator's offset at reltol 1e-3 is also a candidate cause of the gap between the transistor and model spectra (model notes). Running the deck with ROT low instead of high gave the same number of iterations (41,732 against 41,999), so rotation adds no time points.

## One transient function a source
The first overload deck gave its input a PWL step and the convert bench's seeded noise on the same source (`pwl(...) trrandom(...)`). ngspice kept only one of the two functions, so the input never reached 1.2 FS, OVL never rose and the codes read -0.89 against +1.8. The noise now has a series source of its own, as a source takes one transient function.

## Fewer whole-circuit clocks
The production test now waits 4 clocks after each integrator reset instead of 16, which takes 24 clocks out of each production-test run (72 of CI's whole-circuit clocks). The specification fixes only the 128 codes of each sum. A production-test run at slow_cold with the shorter wait gave sums of 152 and -154 and PASS (154 and -154 before), with TDONE at 9.01 us instead of 9.76 us.

The convert deck's window was also moved to codes 9 to 136 after the release. A conversion at tt and +0.6 FS read 0.417 % FS as before, and at fast_hot the capacitor code rested from 1.6 clocks before the release until a tracking move at clock 134 (inside either window). The change was reverted, because the specification's convert test holds each input for 128 clocks after 16 settling clocks, so the window stays at codes 17 to 144.

## Charge tolerance of the whole-circuit decks
With `chgtol=1e-13` in the shared supplies file (a third fewer Newton iterations in the accuracy study above), the convert bench stopped with "Timestep too small" at tt for all three inputs and at fast_hot for -0.6 FS, and the power bench stopped at tt (runs on 9ce8ea9, three locked corners). The runs that went through read within a code step of CI's (slow_cold 0.104, 0 and 0.625 % FS; fast_hot 0 and 0.417 % FS). Not kept. `.option newtrunc` left the time points and iterations of a 58-clock copy of the convert deck exactly as they were, so ngspice does not apply it to these devices.

## The middle comparator regenerated from zero in every reset period
In the CI run of 64aad9e (the drawn comparator with its preamplifier) the convert bench at slow_cold and +0.6 FS stopped with "Timestep too small" at 0.3995 us, inside the calibration search, and it repeats on that revision. The whole circuit's nodes at the stop showed the middle quantizer comparator (thresholds both at tap_mid) resolving slowly from an almost exact balance: in reset both integrators' outputs are shorted, so its input is zero in every clock, and the drawn cell's small asymmetries leave it a long, slow regeneration in which the solver failed. The same deck with the schematic comparator in place of the extracted one ran through (1.67 % FS), and so did the extracted one with the quantizer's clock held low by IRST through an ideal gate (0.625 % FS), run by hand on copies of the deck. Cause: the quantizer was clocked in reset periods, where its decisions are never used. Fix: the logic stops CKQ in the periods whose windows IRST holds shut, from the same registered condition as W1 and W2, and the calibration comparator takes CKC from a copy of the clock that runs in every period. The quantizer is then also quiet while the replica measures. The logic bench checks that CKQ rises only at tick 0 and only in periods whose W1 opens, and its loop model empties the integrators and presets the code on IRST itself.

## The production test's operating point with equal inputs
In the same CI run, the production test at tt and at one more corner gave no data: the operating point failed gmin stepping, source stepping and the transient fallback 54 times in 15 minutes ("Too many iterations without convergence"), with the last iterations differing by microvolts at OTA2's inner nodes and the quantizer comparator's preamplifier. At t = 0 the logic's outputs are low, IRST among them, so both integrators are open, and with the inputs tied to one 0.30 V source the operating point sits on their balance point, whose gain is the product of both OTAs'. The convert bench's inputs differ by the test level, so its operating point sits at a stop and converged. With 1 mV between the inputs, the same deck at tt found its operating point by dynamic gmin stepping at once (a copy of the deck run to 2 ns). The production test's inputs now stand 1 mV apart; TEN takes them off the loop for the test itself.

The spectrum deck's inputs carry the same tone on both sides around 0.30 V, so its operating point met the same balance: all four runs of `make spectrum` on accdb55 gave no data after 21 minutes of retries. Its inputs now stand 1 mV apart at t = 0 only, from a source that steps back to zero by 2 ns, long before the integrators' release, and a copy of the deck found its operating point by dynamic gmin stepping at once.

## Resistor segments of the drawn blocks
Magic writes each straight segment of a drawn resistor as a device, so the merged netlists carried 68 resistors for OTA1's 6, 54 for OTA2's 5 and 8 for DAC1's 1, each an r3_cmc instance with internal nodes. `gavia/fingers.py` now also merges a chain of segments of one model, width and body, joined at nets that reach no other device and no port, into four equal sections (OTA1 24, OTA2 20, DAC1 4; the comparator's two-segment chains stay as drawn). The drawn length is kept, because sign-off compares the summed length of a chain with the schematic's device. A joint that goes would have added its two segments' end resistances, so each section carries them in its own end resistance (the kit's rzspec, scaled by the segments a section stands for), which has the ends' temperature coefficient and no corner spread, as in the kit. Each joint's wiring capacitance is shared between the two nearest section nodes by its place along the chain.

One section a chain, with its capacitance at the ends, cost OTA2 1.6 degrees of phase margin, because its nulling resistors' distributed capacitance sets part of the phase at the crossover. Merging only the rsil chains, with the end resistance of the joints counted as an equivalent length at that point, gave against the segmented netlist's 291.9 MHz and 66.97 degrees at tt (ota2_pex deck, both netlists side by side):

| Sections | UGB (MHz) | PM (deg) |
|---|---|---|
| 1 | 293.1 | 65.33 |
| 2 | 292.1 | 66.61 |
| 4 | 291.8 | 66.92 |
| 8 | 291.9 | 66.97 |

With four sections for every chain and the end resistance in rzspec, OTA1 reads 67.94 dB, 153.0 MHz and 75.02 degrees against 67.94 dB, 153.0 MHz and 75.03 degrees segmented, and OTA2 63.63 dB, 292.1 MHz and 66.89 degrees against 63.63 dB, 291.9 MHz and 66.97 degrees. A 0.35 us copy of the convert deck at slow_cold took 20.0 and 22.1 s of one core against 21.4 and 23.3 s segmented (two runs each, side by side on a loaded machine), about 6 % less. The convert bench at tt and +0.6 FS read the same mean code (1.7969, 0.10 % FS) and model gap (0.52 % FS) as before, with 0.339 V of largest integrator output against 0.346 V and model terms of 0.004 % FS against 0.007 % FS (`signoff sim` runs on accdb55 and after this change).
