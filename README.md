# GAVIA

GAVIA is a second-order continuous-time sigma-delta modulator in IHP SG13G2 that digitises core-rail
droop for a power manager. It produces a 2-bit code at 32 MHz for a 500 kHz band, where the
specification asks for 64 dB SNDR, from a 1.08 to 1.32 V supply over 0 to 100 C, with a full scale of
1 Vppd. The loop filter is designed
exactly in the time domain with two return-to-zero feedback DACs. The injection coefficients are
fitted by least squares to the impulse samples 2, 3 and 4 of the prototype NTF (1 - z^-1)^2, with each
DAC pulse simulated through the transistor integrators.

```
            +-------+   R1   +-----------+   R2   +-----------+        +-------------+  T2..T0
 INP/INN -->| inmux |--/\/\--| int1      |--/\/\--| int2      |------->| quantizer   |---+--> logic: DOUT[1:0], DCLK
 TEST ----->| rppd  |        | ota1, C1  |        | ota2, C2  |        | 3 StrongARM |   |
 VREF --+-->| taps  |        | reset     |        | reset     |        | + SR latch  |   |
        |   +-------+        +-----------+        +-----------+        +-------------+   |
        |                         ^ DAC1 (W1)          ^ DAC2 (W2)            ^ CKQ      |
        +-->[refcell]--> VBP: DACs, OTAs, threshold string, rccal               |        |
        |                         +---- DAC drivers gate T with W1, W2 <----------+--------+
        +-->[rccal: replica bank charged by Iref, one comparator] --> CAL --> logic
 CLK20 --> [logic: Johnson divider, calibration search, production test] --> CKQ, W1, W2, CHG, CRST, IRST, D[5:0], DCLK, SDO
```

## Results

Every figure below is from a simulation of the schematic (no layout is drawn yet), run by
`signoff run signoff/gavia.toml` in the CI script on a clean clone of this revision, at the three locked corners: tt (1.2 V, 27 C),
slow_cold (ss, 1.08 V, 0 C, slow passives) and fast_hot (ff, 1.32 V, 100 C, fast passives). None is
from the model, which is not written yet.

| Row | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| Convert error at -0.6 / 0 / +0.6 FS (% FS) | 1.0 at tt, 2.5 | 0.63 / 0 / 0.63 | 0.10 / 0 / 0.10 | 1.15 / 0 / 1.15 |
| Largest integrator output in that test (V) | 0.45 | 0.32 | 0.33 | 0.34 |
| Loop-filter samples against 2, 3, 4 (% of peak) | 3 at tt, 6 | 0.47 | 0.53 | 0.49 |
| Same with CALEN low at code 32 (% of peak) | 3 | 0.49 | | |
| Calibrated capacitor code | | 32 | 23 | 35 |
| OTA1 gain (dB) / UGB (MHz) / PM (deg) | 55 / 80 / 55 | 58.1 / 110 / 67.5 | 58.6 / 107 / 73.2 | 55.8 / 107 / 59.8 |
| OTA2 gain (dB) / UGB (MHz) / PM (deg) | 55 / 80 / 55 | 56.6 / 106 / 68.5 | 55.1 / 107 / 75.2 | 57.2 / 94 / 61.5 |
| OTA1 / OTA2 common-mode loop PM (deg) | 45 | 74.1 / 66.7 | 81.1 / 70.4 | 68.3 / 63.1 |
| Reference loop PM (deg) | 45 | 63.9 | 63.3 | 66.6 |
| Reference start-up after the supply ramp (us) | 5 | 0 | 0 | 0 |
| First-integrator PSRR at 300 kHz, worst of 16 mismatch samples (dB) | 40 | 79.9 | 78.4 | 79.1 |
| Production test sums at +0.4 / -0.4 FS, and PASS | 154 +- 9, 1 | 152 / -154, 1 | 152 / -154, 1 | 150 / -150, 1 |
| Power (mW) | 3.2 at tt | 2.46 | | |

The power is 1.45 mW of analog supply from the transient at 0 FS plus 1.01 mW of logic from OpenSTA
on the synthesised netlist (typical library, ideal clocks) with the activity of a gate-level run of
256 conversion clocks (`make logic-power`). The logic testbench passes 7,654 checks with no failure,
and the reset test finds no unknown output.

The error-and-noise model, the SNDR rows, the drawn core and the logic's flow are not built yet, and
`signoff/pending` lists them. A .noise run of the schematic at tt (`make noise`) gives 328 uV rms of input-referred noise
in band, far above the 30 uV budget, from flicker noise in DAC1's splitting cascodes. That fix is
open, and the seeded input noise of the whole-chip benches still uses the budget's figure.

### Run times

A conversion (5.2 us, reset, calibration, 16 + 128 clocks) took 13 minutes of one core at tt when run
alone, and about 14 minutes with eight runs in parallel. The slow_cold conversion took about as long,
so 20 clocks there cost about 1.7 minutes of one core (derived from the whole run, not timed alone).
The production test (10.8 us) took 26 minutes of one core at each corner. The whole CI run took
35 minutes on eight cores (206 minutes of CPU).

## Use

Sign-off needs the `signoff` command, which is installed on the project's machines and is not part of
this repository. Only a run that ends in SIGNOFF PASS is signed off. What is still unmet is listed in
`signoff/pending`, which every CI run prints.

Two commands cover the set-up. The first converts a DC input of 0.6 FS on transistors at the typical
corner and prints the mean code (`DC_FS` and `CORNER` can be set):

    make convert

The second runs the unit tests and the whole sign-off, and is the command that CI runs:

    make check

Other targets: `make coefficients` refits the DAC2 current and R2 at tt and rewrites
`circuit/loop_coefficients.spice`, `make logic-bench` runs the logic testbench and the reset test in
Icarus, `make logic-power` synthesises the logic and reports its power from OpenSTA, `make noise` runs
the .noise bench of the first integrator, and `make plots` redraws `doc/impulse_response.png` (a
generated file, drawn by `gavia/plots.py`) from the last runs of `make coefficients`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuit/` | one SPICE subcircuit a block; leaves are cells of `signoff/gavia.toml`, parents are included by the benches |
| `bench/` | ngspice testbenches, one a figure group |
| `logic/` | SystemVerilog logic, its d_cosim wrapper, testbenches and power scripts |
| `gavia/` | Python: coefficient fit, deck runner, power sum |
| `tests/` | pytest; `tests/cases/` holds inputs written here |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | datasheet, design review and design notes |

Python packages are pinned in `requirements.txt`. The tools (ngspice 45 with d_cosim, Icarus Verilog,
Yosys, OpenSTA and the IHP SG13G2 PDK under `PDK_ROOT`) come with the machine.
