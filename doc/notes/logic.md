# Design notes: logic and time-constant tracking

The logic keeps two capacitor codes. The replica code sets the replica bank of the calibration cell. The integrators' code sets both integrator banks, and it reaches them as two vectors that switch break-before-make. After every reset with CALEN high the replica code is found by binary search, and the integrators take the result. From then on the replica keeps measuring while the modulator converts, and the integrators' code follows it one step at a time.

## Ports

Ports that are not listed here are unchanged. The former TRIM[5:0] output is gone.

| Port | Direction | Description |
|---|---|---|
| trim_connect[5:0] | out | unit i of both integrator banks is on the summing node while bit i is high |
| trim_park[5:0] | out | unit i is held on its quiet node while bit i is high |
| replica_trim[5:0] | out | code of the replica bank |
| ckc | out | clock of the calibration comparator, high from tick 0 to tick 10 in the periods whose CAL is read, low otherwise |
| rot | in | DAC1 cell rotation on while high, static order while low |
| rotation[2:0] | out | one-hot DAC1 cell pointer (ROT0 to ROT2 of the analog top), bit p high for pointer p |

In ngspice the logic is seen through `gavia_cosim`, with one input vector and two output vectors. The Icarus shim of d_cosim holds at most 32 bits in one port, so the 36 outputs cannot share one vector. d_cosim takes each vector most significant bit first, and the second output vector follows the first in the node list.

| Vector | Bits in d_cosim node order |
|---|---|
| stimulus[15:0] (input) | rot, cal, thermometer[2], thermometer[1], thermometer[0], sclk, test, rctrim[5] to rctrim[0], calen, rst_n, clk20 |
| response[22:0] (output) | rotation[2] to rotation[0], tdone, pass, sdo, dclk, dout[1], dout[0], tapsel, ten, replica_trim[5] to replica_trim[0], irst, crst, chg, w2, w1, ckq |
| tracking[12:0] (output) | trim_park[5] to trim_park[0], trim_connect[5] to trim_connect[0], ckc |

## Period timing

One tick is a CLK20 period, T/20. The DCLK domain updates its registers at tick 10, and the phase logic takes its requests at tick 0.

| Tick | Event |
|---|---|
| 0 | CKQ rises unless IRST holds the period's windows shut, and CKC rises in a period that follows a charge. Requests of the DCLK domain are taken |
| 1 | CHG or CRST rises when requested |
| 2 | W1 and W2 open unless IRST is asserted |
| 10 | DCLK rises. CKQ and CKC fall. CAL is read, and the codes and requests change |
| 15 | W1 closes |
| 17 | W2, CHG and CRST fall, and the DAC1 cell pointer moves |
| 18 | break: a unit that leaves drops trim_connect, a unit that joins drops trim_park |
| 19 | make: a unit that left raises trim_park, a unit that joined raises trim_connect |

The integrators' code is taken at tick 18 and again, from the first register, at tick 19. A bank line is high only where both registers agree (trim_connect is their AND and trim_park their NOR), so the two lines of a unit are never high together and a unit that changes line is open for exactly one tick. Each gate has one input switching at a time, so the lines are free of glitches. Ticks 18 and 19 lie after both windows and the charge, and before the next decision at tick 0.

The requests from the DCLK domain, the two bank registers, the CKC window and the DAC1 cell pointer are clocked by counter bits (the falling edges of johnson[9], johnson[7], johnson[8] and johnson[6]), which switch once a period. The flow must declare them as generated clocks of CLK20, as it does for DCLK. OpenSTA gives 1.011 mW for the logic (`make logic-power`, typical library, 256 conversion clocks of the gate-level netlist, 722 cells from Yosys), against 0.988 mW (694 cells) before the DAC1 cell pointer and 1.013 mW before tracking was added.

## DAC1 cell rotation

With ROT high the cells of DAC1 that go positive in a window are taken in rotation (data-weighted averaging). A window of code k turns n = (k + 3)/2 cells positive, starting at the pointer p, and p becomes (p + n) mod 3 for the next window. The logic keeps p as the one-hot vector rotation[2:0], and the selector between the quantizer and DAC1 gives cell c the thermometer line T((c - p) mod 3). T0 is high for n of at least 1, T1 for at least 2 and T2 for 3, so the static order p = 0 gives cell c the line Tc. DAC2 takes the lines as they are.

| Condition | Pointer at tick 17 |
|---|---|
| RST_N low | 001, cleared at once |
| ROT low at the second stage of its synchroniser | 001 |
| ROT high, a period with windows | advanced by the count of ones that DCLK took at tick 10 |
| ROT high, a period whose windows IRST held shut | unchanged |

The pointer registers are clocked by the complement of johnson[6], which rises at tick 17 as W2 closes, so the pointer never moves while W1 is open, and the whole-circuit runs take its edges at a time where the solver already places points. The count comes from DOUT, which holds the decision of the same period from tick 10. ROT passes two DCLK flip-flops, like CALEN, so a change of ROT reaches the pointer at the tick 17 after the second DCLK edge that follows it. The pointer lines come straight from their registers and have no glitches. Rotation adds five flip-flops, all clocked at fs.

RST_N clears the pointer and the ROT synchroniser directly, as it clears the reset and CALEN synchronisers. The first flow run cleared them from the reset synchroniser's output instead. The removal checks of the new registers against their divided clocks then made the flow insert a 0.78 ns delay gate on that net, which also fed the phase registers, and their recovery checks failed by 0.14 ns at the slow corner. The registers' clocks first rise 10 and 17 ticks after the reset ends, so the direct clear is safe, and RST_N is already a false path.

In a whole-circuit run at tt (schematic, 1.2 us from reset, +0.6 FS) the pointer followed (p + n) mod 3 in all 20 windows, moved only at tick 17, and every DAC1 cell took the line that the pointer selects. With ROT low the same run took 5,910 accepted time points against 5,936, so the pointer edges cost about one point a clock.

## Search

After reset with CALEN high the integrators stay in reset while six trials set the replica code, most significant bit first. Each trial takes two clocks. In the first the replica is held by CRST while its code changes at tick 10, and in the second CHG charges it for 16 ticks (25 ns) with the code held. The comparator decides at tick 0 of the next period, which is again a reset period, and the bit is kept while CAL is high. The integrators take the result at the last decision, and IRST is released two clocks later. The first check starts in that same reset period.

## Tracking

A check runs two trials on the replica, the integrators' code c and then c - 1. CAL high means that the replica passed VREF within 25 ns, so that its time constant at that code falls short.

| Period of a check | Replica | At tick 10 |
|---|---|---|
| s | reset (CRST) | replica code set to c |
| s + 1 | charge (CHG) | |
| s + 2 | reset, CKC pulse | CAL at c is stored, replica code set to c - 1 |
| s + 3 | charge (CHG) | |
| s + 4 | reset, CKC pulse | CAL at c - 1 is read and the vote is counted |

| CAL at c | CAL at c - 1 | Vote |
|---|---|---|
| high | high | c + 1 |
| low | low | c - 1 |
| low | high | stay |
| high | low | stay, because the two trials contradict each other |

The integrators move by one step when two checks in a row give the same vote, and any other vote clears the one held. A vote past code 0 or 63 counts as stay. While acquiring, a check starts in the last period of the one before, so a check takes 4 clocks and CKC pulses every 2 clocks. Acquisition ends after two stay votes in a row. In steady operation a check starts every 64 clocks, CKC pulses 2 and 62 clocks apart, and the replica is idle in between with CHG, CRST and CKC low. A move then takes at least 128 clocks (4 us), which follows 1.25 K per microsecond at 5 K per step.

The search ends on the largest code that falls short of 25 ns, and the checks hold the smallest code that reaches it. The first two checks after a search therefore move the code up by one step, 6 clocks after IRST is released and within the 16 settling clocks. Where the search lands on code 32, the tracked code is 33, and that is the code shifted out on SDO.

| CALEN | Behaviour |
|---|---|
| high at reset | search, then tracking, starting with acquisition |
| low | RCTRIM[5:0] sets the integrators' code in every clock, nothing is tracked, and CHG, CRST, CKC and the replica code stay still |
| rises while converting | tracking from the present code, starting with acquisition and without a search |
| falls while tracking | tracking stops at the third DCLK edge, and the code returns to RCTRIM |

CALEN passes two DCLK flip-flops, which reset with RST_N, so it is valid when the local reset ends.

## Production test

SDO shifts out the integrators' code as it stood when the second sum ended. The code is held there, so a move during the shift cannot split the word.

## Testbench

The logic testbench runs the RTL around a behavioural loop and replica model (`logic/bench/gavia_models.svh`), which the power testbench shares. Both integrators of the loop model are scaled by the time constant that the connected code gives, and the replica passes VREF when the charge time exceeds 25 ns times rho (0.5 + code/64). The ideal code is the smallest code with rho (0.5 + code/64) of at least 1.

| Case | What is checked |
|---|---|
| calibration at rho 1.0, 1.149, 0.95, 0.72 and 1.41 | code at the release of IRST equal to the search's result, replica code changed only in reset |
| CALEN low, RCTRIM 45 | code 45 |
| conversion at +0.6, 0 and -0.6 FS | sum of 128 codes within 4 of 384 times the input |
| production test with taps at 1.2 and 1.35 units | PASS, and the shifted sums, PASS and code |
| CALEN low at RCTRIM 20, then rising at rho 1.0 | no replica activity in 256 clocks, then 12 single steps to code 32, acquisition ended two checks after the last move, no move in 4 checks |
| CALEN falling | code 20 within 4 clocks, no replica activity in 128 clocks |
| drift of tau at a fixed code from 1.34 to 0.75 and back | reset at 1.34, then 1/rho moves linearly over 8,192 clocks (256 us) each way, so that the ideal code moves one step every 6.8 us. Code within one step of the ideal in every clock after the acquisition, and a hold of 8 checks at each end |
| hold in mid-step (rho 0.8828, ideal code 41) | no move in 32 checks, with exactly 2 CKC, 2 CHG and 3 CRST pulses per check |
| DAC1 cell rotation, input 2.7 sin(2 pi k/97.3) + 0.2 sin(2 pi k/1531) units over 4,096 clocks | ROT low from clock 1,500 to 1,800 and a reset at clock 3,000; more than 3,500 windows in rotation |
| ROT low from reset, input 1.3 units | pointer 001 after 256 clocks |
| overload flag: +0.95 and -0.95 FS from reset, each judged over 2,048 clocks after 64 of settling; a -1 dBFS tone at 250 kHz over 4,096 clocks after its first period; 64 clocks at 1.2 FS and a step back to 0.6 FS | no run of 32 equal full-scale codes, OVL low and both states under their 20-unit swing for the in-range inputs; OVL high after the 64 clocks at 1.2 FS and low again 128 to 160 clocks after the step; from a new reset, the 128 codes read 16 clocks after the step sum to within 4 of 230.4; OVL low at the end of each conversion and production-test case |

Monitors run through every case. The bank lines change only at ticks 18 and 19 with W1, W2 and CHG low, are never high together, leave a unit open for exactly one tick, and are complementary at every DCLK. The replica code changes only while CRST is high and CHG is low. CKQ rises only at tick 0 and only in periods whose W1 opens. CKC pulses only in the period after a charge, rises at tick 0 of the counter's clock, is 0.50T wide, and its pulses are 2 or 62 clocks apart. Every move is a single step, comes after at least four comparisons, and never passes the ideal code.
The DAC1 cell pointer is compared in every period, half a tick after tick 17, with a reference that takes ROT through two DCLK stages, holds the static order while ROT is low, and moves by the count of thermometer ones seen at the opening of W1 in periods that had a window. It must be one-hot at every W1 and change only at tick 17 with W1 low. In rotation, each cell's positive windows are counted through the selector's mapping, and no two cells' counts may differ by more than one, which holds only for a pointer that moves by exactly n.

Both states of the loop model stop at 20 units, so that an input beyond full scale winds them up only as far as the OTAs' swing would: in the whole circuit at 1.2 FS (`make overload`) the integrators' differential outputs stopped at 1.15 and 1.22 V, about 20 units of the second integrator's 60 mV. The first version stopped them at 12 units, a guess, and OVL then fell 141 clocks after the step back; at 20 units it falls after 149, as in the whole circuit. The prototype loop with its four-level quantizer is close to its stability limit at 0.95 FS. From empty integrators, -0.95 FS gives a first run of 32 codes before the loop settles, and +0.95 FS a first run of 23. After 64 clocks the longest runs are 14 and 18 (`overload_dc_*_start_run` and `overload_dc_*_longest_run` in the output). A start from reset near full scale can therefore raise OVL once, and the datasheet says so. OVL falls 149 clocks after the step back from 1.2 FS, since the loop model keeps the run going for 21 clocks while its states unwind.

The testbench prints `checks = 439811`, `failures = 0`, `tracking_error_steps = 1` (the largest distance from the ideal code once acquired), `tracking_offset_steps = 1.59` (the largest distance from the unrounded code 64 (1/rho - 0.5)), `rotation_windows = 35159` (windows checked in rotation) and `rotation_moves = 26220` (run with the 20-unit swing). It simulates 1.13 ms in 16 s of one core while other simulations shared the machine. The reset test finds no unknown output, the pointer and OVL included. With the planted fault `rot_pointer` (the pointer one cell too far) it reported 40,520 failures on the revision before OVL.

## Bank lines at 640 MHz cost half a milliwatt
The first bank registers ran on CLK20 with an enable at ticks 18 and 19, which put twelve more flip-flops on the 640 MHz clock. OpenSTA gave 1.55 mW for the logic, against 1.013 mW before.
The two code registers are now clocked by counter bits that fall at ticks 18 and 19, and the lines are gates of their outputs, which gave 1.12 mW.
CKC was then made from CKQ and a window taken at tick 19, and the held requests were moved to a clock that rises at tick 0, so the logic draws 0.988 mW.

## A 33-bit output vector stopped ngspice
The first wrapper put all 33 outputs into one vector, and ngspice made no progress past the first time step.
The Icarus shim keeps each port's value in one 32-bit word, so its output loop never ends on a 33-bit port.
The new outputs now form a second output vector.

## Reset in the same time step as DCLK
A reset asserted in the time step of a DCLK edge failed the DOUT check 100 ps later, because DOUT had been reset in between.
The check now requires the local reset to be still released when it compares.

## Stock flow
`logic/flow/run.sh` (`make flow`, and the bench `flow` of the models configuration) takes the logic through OpenROAD-flow-scripts on ihp-sg13g2, from the RTL to the routed and filled layout, with CLK20 at 640 MHz and the slow and fast Liberty corners (`CORNERS = slow fast`). It then judges the final layout in three sessions of its own. One counts the detailed router's DRC markers on the final database (`drt::check_drc`), the antenna violations and the nets without wiring, and prints their sum as `violations`. The other two load one Liberty corner each with the OpenRCX parasitics of the flow's final report, read the SDC with the clock trees built, apply a 5 % derate (early 0.95, late 1.05) and print the worst setup and hold slack. An unclocked register or an unconstrained endpoint (`check_setup`) stops the script, because its paths would be missing from the slack. The flow runs on two threads with a fixed seed, and its folder is `build/flow/run`.

| Clock | Defined on | Rising edge | Drives |
|---|---|---|---|
| clk20 | port clk20 | every tick, 1.5625 ns | Johnson counter, phase registers, reset synchroniser |
| dclk | buffer dclk_root after the DCLK register | tick 10 | output register, search, tracking and production test |
| request_clock | buffer request_root after the inverter of DCLK | tick 0 | held requests |
| break_clock | buffer break_root after the inverter of johnson[7] | tick 18 | first bank register |
| make_clock | buffer make_root after the inverter of johnson[8] | tick 19 | second bank register and the CKC window |
| rotation_clock | buffer rotation_root after the inverter of johnson[6] | tick 17 | DAC1 cell pointer |
| sclk | port sclk | 100 MHz | shift index |

The five divided clocks are generated clocks of clk20, each on a buffer that `clock_roots.tcl` puts in front of its registers' clock pins at floorplan. Defined on a counter register's output, a generated clock would also start the data paths that leave it, and the inverters after johnson[8] and DCLK feed the data pins of CKQ and johnson[0] as well. The buffers exist from the floorplan on, and the SDC leaves the divided clocks out before that. OpenSTA traces each one's latency through the register and the inverter, so the crossings to and from clk20 are timed with the real edges.

The SDC adds three exceptions. Paths from dclk to clk20 get 10 ticks, because the requests change at tick 10 and pass the phase logic's multiplexers only at tick 0. Paths from dclk to sclk (TDONE and the result into SDO and the shift index) are bounded at one SCLK period without hold checks, because the result stands still while SCLK runs. RST_N is a false path, because it reaches only the clears of the synchronisers and of the registers on the divided clocks, the DAC1 cell pointer among them. Every output must settle within one period of its clock into 10 fF. The inputs of the dclk domain arrive half to 0.7 of a DCLK period after its edge, because the comparators' latches change only after tick 0, CALEN and TEST pass synchronisers, and RCTRIM is static. The derate is also in the SDC, so the flow repairs against the derated timing.

Each of these settings was tried in one full run:

| Setting | Effect |
|---|---|
| routing tracks on the cells' grid (0.48 um across, 0.42 um up, Metal1 to Metal5) and a layer adjustment of 0.3 | 257 s of user time against 666 s with the platform's tracks and adjustment, most of it in detailed routing |
| `CORE_UTILIZATION` 40 | 25 % took 243 s of user time and 55 % took 333 s, against 257 s |
| `SETUP_SLACK_MARGIN` and `HOLD_SLACK_MARGIN` left at 0 and 0.05 ns | 0.15 and 0.1 ns left -0.05 ns of setup slack in the flow's own report |

`CTS_CLUSTER_SIZE` is 8 for the Liberty's fanout limit, which binds the clock trees too, and the fill has no decap cells, which break the kit's rule M1.b.

The run of `signoff sim signoff/gavia.toml flow` on the revision that added the flow gave the figures below, from the routed layout with OpenRCX parasitics. The parasitics come from the platform's one rule set and serve both corners. The layout holds 130 flip-flops and 914 cells besides the fill, 14,007 um2 at 42 % of the core, in a die of 219.5 um square. The run took 245 s of user and 23 s of system time (4.5 CPU-minutes) in 196 s of wall time, while other simulations shared the machine. Detailed routing took half of it.

| Figure | Value | Worst path |
|---|---|---|
| violations | 0 | |
| setup slack, slow | 0.070 ns | code_make to trim_connect, one tick from make_clock to clk20 |
| hold slack, slow | 0.196 ns | removal of code_make's clear after the reset synchroniser |
| setup slack, fast | 0.935 ns | code_make to trim_connect |
| hold slack, fast | 0.079 ns | removal of code_make's clear |

With the DAC1 cell pointer the same flow gives no violation, 0.086 ns of setup and 0.267 ns of hold slack at the slow corner and 0.940 ns and 0.108 ns at the fast corner (`make flow` on the revision that added the pointer). The worst paths are the same kinds as above. The pointer lines reach their pins with 0.18 ns to spare at the slow corner without the derate, and the path from DOUT to the pointer has 8.7 ns. The run took 427 s of user and 22 s of system time (7.5 CPU-minutes) in 309 s of wall time, on a machine shared with other simulations.

The removal checks on the registers of the divided clocks are pessimistic, because the counter is held at zero in reset and the first rising edge of its clocks comes 18 ticks after the reset ends. The flow repairs them all the same.

## The removal of the bank code's clear missed hold
With 4 settling clocks in place of 16 in the production test, the flow in the CI run of 64aad9e ended with hold slack of -0.0015 ns at the slow Liberty corner and -0.0098 ns at the fast one. The worst path was the removal check of code_break's clear, from the reset synchroniser at a clk20 edge against break_clock's edge at the same tick; the synthesised netlist and placement had moved, and the flow's hold repair does not reach the asynchronous path group. The check is against an edge that never comes there, because the counter clocks first rise 18 to 20 ticks after running does. The fix moves the clears of the registers on counter clocks (held requests, bank codes, compare window) from running to RST_N, as the DAC1 cell pointer already had, so they leave the timed paths with RST_N's false path. The logic bench gave 0 failures and the reset test 0 unknowns after the change, and `make flow` gave 0.048 ns of setup and 0.274 ns of hold slack at the slow corner and 0.926 and 0.115 ns at the fast one. With CKQ held in reset periods as well (integration notes), it gives no violation, 0.052 and 0.287 ns at the slow corner and 0.927 and 0.122 ns at the fast one.

## An equivalent rewrite of the overload counter missed hold
The overload counter was rewritten once so that its next run length is computed in one place and the flag reads it. The logic bench gave identical results (the same checks, runs and fall time), but the stock flow on that netlist ended with hold slack of -0.097 ns at the slow Liberty corner and -0.045 ns at the fast one, against 0.226 and 0.086 ns for the original. The cause was not traced beyond the different synthesised netlist and placement. The rewrite was reverted, and the counter stays as it was in the CI run of b998941.
