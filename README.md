# GAVIA

GAVIA is a second-order continuous-time sigma-delta modulator in IHP SG13G2 that digitises core-rail
droop for a power manager. It produces a 2-bit code at 32 MHz for a 500 kHz band, where the
specification asks for 64 dB SNDR, from a 1.08 to 1.32 V supply over 0 to 100 C, with a full scale of
1 Vppd. The loop filter is designed exactly in the time domain with two return-to-zero feedback DACs.
The injection coefficients are fitted by least squares to the impulse samples 2, 3 and 4 of the
prototype NTF (1 - z^-1)^2, with each DAC pulse simulated through the transistor integrators. The
integrators' capacitor code is found after reset against a replica bank and then tracked while the
modulator converts, and every capacitor unit out of use hangs on its integrator output, so that a code
change carries no charge.

```
            +-------+   R1   +-----------+   R2   +-----------+        +-------------+  T2..T0
 INP/INN -->| inmux |--/\/\--| int1      |--/\/\--| int2      |------->| quantizer   |---+--> logic: DOUT[1:0], DCLK
 TEST ----->| rppd  |        | ota1, C1  |        | ota2, C2  |        | 3 StrongARM |   |
 VREF --+-->| taps  |        | reset     |        | reset     |        | + SR latch  |   |
        |   +-------+        +-----------+        +-----------+        +-------------+   |
        |                      ^ DAC1 (W1)  ^ banks  ^ DAC2 (W2)              ^ CKQ      |
        +-->[refcell]--> VBP   |   [bankdrive: park levels, complements] <- connect, park lines
        |                      +---- DAC drivers gate T with W1, W2 <-----------+--------+
        +-->[rccal: replica bank on its own code, comparator on filtered VREF] --> CAL --> logic
 CLK20 --> [logic: Johnson divider, search and tracking, production test]
              --> CKQ, CKC, W1, W2, CHG, CRST, IRST, connect[5:0], park[5:0], replica[5:0], DCLK, SDO
```

## Results

Every figure below comes from the CI run of revision 7848a4f on a clean clone (`make check`, which
runs `signoff run` on `signoff/gavia.toml`, `signoff/ota1.toml` and `signoff/dac1.toml`), at the
three locked corners: tt (1.2 V, 27 C), slow_cold (ss, 1.08 V, 0 C, slow passives) and fast_hot (ff,
1.32 V, 100 C, fast passives). OTA1 and DAC1 are drawn: in `signoff/gavia.toml` every bench runs their
extracted netlists with the fingers merged (marked extracted below), and the rest of the circuit is
schematic. `signoff/ota1.toml` and `signoff/dac1.toml` judge Magic's own netlists of the two blocks.
None of the figures is from the model, which is not written yet. The whole-circuit benches run with
CALEN high, so the search and the tracking checks are active in them.

| Row | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| Convert error at -0.6 / 0 / +0.6 FS (% FS), extracted core | 1.0 at tt, 2.5 | 0.10 / 0 / 0.10 | 0.10 / 0 / 0.10 | 1.15 / 0 / 1.15 |
| Largest integrator output in that test (V), extracted core | 0.45 | 0.35 | 0.33 | 0.35 |
| Loop-filter samples against 2, 3, 4 (% of peak), extracted core | 3 at tt, 6 | 0.95 | 3.77 | 0.35 |
| Same with CALEN low at code 32 (% of peak) | 3 | 0.98 | | |
| Calibrated capacitor code | | 32 | 24 | 35 |
| OTA1 gain (dB) / UGB (MHz) / PM (deg), worse of codes 8 and 60, extracted | 55 / 80 / 55 | 67.9 / 102 / 73.3 | 68.3 / 108 / 79.4 | 62.1 / 96.8 / 66.7 |
| OTA2 gain (dB) / UGB (MHz) / PM (deg), worse of codes 8 and 60 | 55 / 80 / 55 | 63.6 / 122 / 72.1 | 61.6 / 122 / 76.8 | 63.8 / 98.9 / 68.6 |
| OTA1 / OTA2 common-mode loop PM (deg) | 45 | 72.5 / 63.2 | 79.9 / 68.8 | 66.8 / 59.1 |
| Reference loop PM (deg) | 45 | 62.9 | 62.3 | 65.7 |
| Reference start-up after the supply ramp (us) | 5 | 0 | 0 | 0 |
| First-integrator PSRR at 300 kHz, worst of 16 mismatch samples (dB), extracted DAC1 and OTA1 | 40 | 74.4 | 73.0 | 74.2 |
| Production test sums at +0.4 / -0.4 FS, and PASS, extracted core | 154 +- 9, 1 | 156 / -154, 1 | 154 / -154, 1 | 152 / -152, 1 |
| Power (mW), extracted core | 3.2 at tt | 2.86 | | |
| OTA1 bandwidth lost to extraction (%), stretch | 15 | 1.6 | 1.1 | 2.1 |

The drawn blocks' own configurations, on Magic's netlists:

| Row | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| OTA1 gain (dB) / UGB (MHz) / PM (deg), 4.7 pF feedback | 55 / 80 / 55 | 67.9 / 154 / 73.0 | 68.3 / 151 / 79.0 | 62.1 / 147 / 66.2 |
| DAC1 even-order error, 16 mismatch samples (% of a unit) | +-0.2 | -0.05 to +0.23 | -0.12 to +0.245 | -0.04 to +0.20 |

Both pass the kit's DRC deck and LVS, and the planted fault that wires one DAC1 source unit to the
wrong cell fails LVS. The DAC1 even-order row misses at 3 of 48 samples and is listed in
`signoff/pending` with its attempts (`doc/notes/layout.md`); the schematic holds -0.10 to +0.13 %.

The project's own rows of `signoff/gavia.toml`, from the same run:

| Row | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| Input-referred noise, 1 kHz to 500 kHz (uV rms, .noise estimate), extracted DAC1 and OTA1 | 80 (45 stretch) | 65.8 | 66.5 | 70.5 |
| Output step, code 32 to 31 and back with 0.3 V held, first / second integrator (%) | 2 | 0.04 / 0.13 | 0.03 / 0.15 | 0.06 / 0.13 |
| First / second bank against the replica, mean +- 3 sigma of 16 samples (% of ratio) | +-0.78 | -0.11 to +0.08 / -0.13 to +0.11 | -0.09 to +0.09 / -0.28 to -0.04 | -0.23 to -0.05 / -0.23 to 0.00 |
| Comparator offset, 16 samples (mV) | +-15 | -10.5 to +5.5 | | |
| Quantizer thresholds, clock running (mV) | +-120 within 12, 0 within 6 | 123.5 / -119.8, 0.2 | 125.9 / -119.8, 0.2 | 120.2 / -119.8, 0.2 |
| Comparator delay for 1 mV (ns) | 1.5 | 0.78 | 1.21 | 0.63 |
| DAC1 / DAC2 drain excursion between windows (mV), extracted DAC1 | 50 | 2.7 / 25.7 | 5.2 / 39.8 | 2.1 / 21.7 |
| Divider tap error under load (% FS) | +-0.25 | +0.03 | -0.02 | +0.09 |
| Largest unit's switch, first / second bank (Ohm) | 3000 | 120 / 326 | 154 / 882 | 131 / 237 |

The logic testbench passes with no failure, including a replica whose time constant drifts from 1.34
to 0.75 of nominal and back, during which the tracked code stays within one step of the ideal code
(`logic_tracking`); the reset test finds no unknown output. The power is 1.87 mW of analog supply
from the transient at 0 FS plus 0.99 mW of logic from OpenSTA on the synthesised netlist (typical
library, ideal clocks) with the activity of a gate-level run of 256 conversion clocks. Both planted
faults of `signoff/gavia.toml` (OTA1's Miller capacitors halved in schematic and layout, a window
decoded one count late) are caught. The stretch noise row (45 uV) is not met.

### Tracking and crossed corners

`make track` (outside CI) starts the whole circuit, with the extracted OTA1 and DAC1, at code 32 with
CALEN low and raises CALEN 300 ns after reset. On 439ba85, with the node shunt of the whole-circuit
decks cut to 0.1 nA/V, the code reached 23 at slow_cold and 34 at
fast_hot by the window's start and 35 at its end, within one step of the codes that the search finds
in the whole circuit there, and the 128 codes at +0.6 FS gave 0.10 % FS and 0.63 % FS of error with
0.32 V of largest integrator output. It took 22 CPU-minutes.

`make cross` runs the block benches at seven crossings of the specification's ranges (ss, ff, fs and
sf at 1.08 V and 100 C; ff at 1.32 V and 0 C; slow transistors with fast passives and the reverse),
with the extracted OTA1 and DAC1. Its last run, on the same revision (34 CPU-minutes), met every row
there except these, which `signoff/pending` lists:

| Row | Limit | Crossing | Figure |
|---|---|---|---|
| noise (uV, .noise estimate) | 80 | ss, 1.08 V, 100 C, slow passives / ff, 1.32 V, 100 C, slow passives | 80.9 / 80.3 |
| DAC2 drain excursion (mV) | 50 | ss, 1.08 V, 0 C, fast passives | 51.9 |
| loop-filter samples (% of peak) | 6 | ss, 1.08 V, 100 C, slow passives (code 9) | 8.27 |
| OTA2 unity-gain frequency (MHz) | 80 | ss, 1.08 V, 100 C, slow passives / sf, 1.08 V, 100 C | 74.0 / 79.1 |

Elsewhere the loop filter stays within 4.65 % of peak (ff, 1.32 V, 100 C, slow passives, code 9), OTA1
and OTA2 within 58.5 dB of gain and 63.9 degrees of phase margin, the thresholds within 127.3 mV, and
the divider taps within -0.13 to +0.18 % FS. The rows with a typical-only limit (loop filter at tt and
at code 32) are printed there too and mean nothing at a crossing. The model's bench stops at three
crossings, because its loop filter, fitted to the transistors' pulse responses, stays 2.0 to 2.9 % of
peak from them where its own check allows 2 %. With that check lifted for a look, it gives 65.0 to
65.4 dB of SNDR at -3 dBFS at ss, 1.08 V, 100 C with slow passives, sf, 1.08 V, 100 C and ff, 1.32 V,
100 C with slow passives.

### Run times

The first circuit took 206 minutes of CPU for the whole CI run and 4.7 s of one core per
whole-circuit clock at tt. The previous revision (535 MOS) took 214 minutes of CPU and 36.6 minutes on
eight cores. This revision has 471 MOS in the whole circuit. Its CI run took 233 minutes of CPU (user
and system of `time bash .ci/run`) and 40.1 minutes on eight cores on 7848a4f, and 214 minutes and 38.5
minutes in a second run on d769cff, which differs from it in documents only, so the same work varies
by about 8 % between runs on this machine. Both are over the 200-minute budget. The first run split as
follows:

| Bench | Runs | Minutes (wall of each run, summed) |
|---|---|---|
| convert | 9 | 115.4 (4.7 s of one core a clock) |
| prodtest | 3 | 65.2 (4.0 s a clock) |
| impulse (sparse solver) | 4 | 12.3 |
| power | 1 | 5.9 |
| psrr | 48 | 5.5 |
| all other benches of `signoff/gavia.toml` | | about 11 |
| `signoff/dac1.toml` (48 mismatch runs on Magic's DAC1 netlist) and `signoff/ota1.toml` | | about 18 |

The device count fell by 12 % (`doc/notes/integration.md`), but the extracted wiring of the drawn
blocks costs about a fifth more time a clock, and the impulse deck needs the sparse solver, so the
whole run is slower than before. `signoff/pending` lists this as ci_cpu_budget.

## Use

Sign-off needs the `signoff` command, which is installed on the project's machines and is not part of
this repository. Only a run that ends in SIGNOFF PASS is signed off. What is still unmet is listed in
`signoff/pending`, which every CI run prints.

Two commands cover the set-up. The first converts a DC input of 0.6 FS on transistors at the typical
corner and prints the mean code (`DC_FS` and `CORNER` can be set):

    make convert

The second runs the unit tests and the whole sign-off (`signoff run` on every configuration in
`signoff/`: `gavia.toml` for the whole modulator, `ota1.toml` and `dac1.toml` for the drawn blocks), and
is the command that CI runs:

    make check

Other targets: `make coefficients` refits the DAC2 current and R2 at tt and rewrites
`circuit/loop_coefficients.spice`, `make logic-bench` runs the logic testbench and the reset test in
Icarus, `make logic-power` synthesises the logic and reports its power from OpenSTA, `make noise` runs
the .noise bench of the first integrator, and `make plots` redraws `doc/impulse_response.png` (a
generated file, drawn by `gavia/plots.py`) from the last runs of `make coefficients`. `make layout`
draws OTA1 and DAC1 with `layout/core.py`, `make extracted` extracts both and merges their fingers
(`gavia/fingers.py`), and `make layout-pictures` redraws `doc/ota1_layout.png` and
`doc/dac1_layout.png` (generated files). `make flow` takes the logic through the stock OpenROAD flow
and prints its violations and slack. `python3 -m gavia.plots sndr RUNS TITLE` redraws
`doc/sndr_level.png` (generated) from the run folders of the model bench. Two targets run
outside CI from `bench/outside_ci.toml`: `make track` starts the whole circuit at code 32 with CALEN
low, raises CALEN after reset and converts +0.6 FS at slow_cold and fast_hot, and `make cross` runs the
block benches at the crossed corners of the specification's ranges.

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuit/` | one SPICE subcircuit a block; leaves are cells of `signoff/gavia.toml`, parents are included by the benches |
| `layout/` | the klayout.db script that draws OTA1 and DAC1 from the kit's PCells |
| `bench/` | ngspice testbenches, one a figure group, and the configuration of the runs outside CI |
| `logic/` | SystemVerilog logic, its d_cosim wrapper, testbenches, their shared loop and replica models, power scripts and the stock-flow script |
| `gavia/` | Python: the error-and-noise model and its block runs, coefficient fit, deck runner, power sum, finger merge of extracted netlists |
| `tests/` | pytest; `tests/cases/` holds inputs written here |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | datasheet, design review and design notes |

Python packages are pinned in `requirements.txt`. The tools (ngspice 45 with d_cosim, Icarus Verilog,
Yosys, OpenSTA, OpenROAD with OpenROAD-flow-scripts under `FLOW_HOME`, KLayout, Magic, netgen and the
IHP SG13G2 PDK under `PDK_ROOT`) come with the machine.
