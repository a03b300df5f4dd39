# GAVIA

GAVIA is a second-order continuous-time sigma-delta modulator in IHP SG13G2 that digitises core-rail
droop for a power manager. It produces a 2-bit code at 32 MHz for a 500 kHz band, where the
specification asks for 64 dB SNDR, from a 1.08 to 1.32 V supply over 0 to 100 C, with a full scale of
1 Vppd. The loop filter is designed exactly in the time domain with two return-to-zero feedback DACs.
The injection coefficients are fitted by least squares to the impulse samples 2, 3 and 4 of the
prototype NTF (1 - z^-1)^2, with each DAC pulse simulated through the transistor integrators. The
integrators' capacitor code is found after reset against a replica bank and then tracked while the
modulator converts, and every capacitor unit out of use hangs on its integrator output, so that a code
change carries no charge. With the ROT pin high (the default) DAC1's three cells are used in rotation,
so that their mismatch leaves the band with first-order shaping.

```
            +-------+   R1   +-----------+   R2   +-----------+        +-------------+  T2..T0
 INP/INN -->| inmux |--/\/\--| int1      |--/\/\--| int2      |------->| quantizer   |---+--> logic: DOUT[1:0], DCLK
 TEST ----->| rppd  |        | ota1, C1  |        | ota2, C2  |        | 3 StrongARM |   |
 VREF --+-->| taps  |        | reset     |        | reset     |        | + SR latch  |   |
        |   +-------+        +-----------+        +-----------+        +-------------+   |
        |                      ^ DAC1 (W1)  ^ banks  ^ DAC2 (W2)              ^ CKQ      |
        +-->[refcell]--> VBP   |   [bankdrive: park levels, complements] <- connect, park lines
        |                      +---- DAC1 via [rotator] (W1), DAC2 (W2) <-------+--------+
        +-->[rccal: replica bank on its own code, comparator on filtered VREF] --> CAL --> logic
 CLK20, ROT --> [logic: Johnson divider, search and tracking, DAC1 cell pointer, production test]
              --> CKQ, CKC, W1, W2, CHG, CRST, IRST, connect[5:0], park[5:0], replica[5:0], ROT2..ROT0, DCLK, SDO
```

## Results

Every figure below comes from the CI run of revision 7c29804 on a clean clone (`make check`, which
runs `signoff run` on `signoff/gavia.toml`, `signoff/ota1.toml` and `signoff/dac1.toml`), at the
three locked corners: tt (1.2 V, 27 C), slow_cold (ss, 1.08 V, 0 C, slow passives) and fast_hot (ff,
1.32 V, 100 C, fast passives). It ended in SIGNOFF PASS for `gavia.toml` and `ota1.toml` and SIGNOFF
OPEN for `dac1.toml`, whose one miss is listed in `signoff/pending`. OTA1 and DAC1 are drawn: in
`signoff/gavia.toml` every bench runs their extracted netlists with the fingers merged (marked
extracted below), and the rest of the circuit is schematic; sign-off's own report calls these figures
schematic. `signoff/ota1.toml` and `signoff/dac1.toml` judge Magic's own netlists of the two blocks.
The resolution rows are from the model, with its parameters from block runs at each corner. The
whole-circuit benches run with CALEN high, so the search and the tracking checks are active in them.

| Row | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| Convert error at -0.6 / 0 / +0.6 FS (% FS), extracted core | 1.0 at tt, 2.5 | 0.42 / 0 / 0.42 | 0.42 / 0 / 0.94 | 0.63 / 0 / 0.10 |
| Largest integrator output in that test (V), extracted core | 0.45 | 0.33 | 0.34 | 0.35 |
| Model against transistors on the same 128 codes (% FS) | 1.0 | 0 / 0.52 / 0 | 0 / 0 / 0.52 | 0 / 0 / 0 |
| SNDR at -3 dBFS in 500 kHz (dB), model | 64 (68 stretch) | 65.55 | 65.54 | 65.34 |
| Same with 20 mVpp ripple at 300 kHz (dB), model | 61 | 64.15 | 64.44 | 64.04 |
| Loop-filter samples against 2, 3, 4 (% of peak), extracted core | 3 at tt, 6 | 1.49 | 1.30 | 1.35 |
| Same with CALEN low at code 32 (% of peak) | 3 | 1.48 | | |
| Calibrated capacitor code | | 32 | 23 | 35 |
| OTA1 gain (dB) / UGB (MHz) / PM (deg), worse of codes 8 and 60, extracted | 55 / 80 / 55 | 67.9 / 102 / 73.3 | 68.3 / 108 / 79.4 | 62.1 / 96.8 / 66.7 |
| OTA2 gain (dB) / UGB (MHz) / PM (deg), worse of codes 8 and 60 | 55 / 80 / 55 | 63.6 / 122 / 72.1 | 61.6 / 122 / 76.8 | 63.8 / 98.9 / 68.6 |
| OTA1 / OTA2 common-mode loop PM (deg) | 45 | 72.5 / 63.2 | 79.9 / 68.8 | 66.8 / 59.1 |
| Reference loop PM (deg) | 45 | 62.9 | 62.3 | 65.7 |
| Reference start-up after the supply ramp (us) | 5 | 0 | 0 | 0 |
| First-integrator PSRR at 300 kHz, worst of 16 mismatch samples (dB), extracted DAC1 and OTA1 | 40 | 74.4 | 73.0 | 74.2 |
| Production test sums at +0.4 / -0.4 FS, and PASS, extracted core | 154 +- 9, 1 | 154 / -154, 1 | 156 / -156, 1 | 156 / -154, 1 |
| Power (mW), extracted core | 3.2 at tt | 2.84 | | |
| OTA1 bandwidth lost to extraction (%), stretch | 15 | 1.6 | 1.1 | 2.1 |

The logic's rows, at their own corners: the testbench and the reset test find no failure and no
unknown output, and the stock OpenROAD flow routes it with no violation, with worst setup and hold
slack of 0.070 and 0.196 ns at the slow Liberty corner and 0.935 and 0.079 ns at the fast one, each
with a 5 % derate.

The drawn blocks' own configurations, on Magic's netlists:

| Row | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| OTA1 gain (dB) / UGB (MHz) / PM (deg), 4.7 pF feedback | 55 / 80 / 55 | 67.9 / 154 / 73.0 | 68.3 / 151 / 79.0 | 62.1 / 147 / 66.2 |
| DAC1 even-order error, 16 mismatch samples (% of a unit) | +-0.2 | -0.06 to +0.22 | -0.06 to +0.29 | -0.05 to +0.18 |

Both pass the kit's DRC deck and LVS, and the planted fault that wires one DAC1 source unit to the
wrong cell fails LVS. The DAC1 even-order row misses at 2 of 48 samples and is listed in
`signoff/pending` with its attempts (`doc/notes/layout.md`); the schematic holds -0.10 to +0.13 %. Its
figures are from the CI run of 924ed63, where the bench runs at reltol 1e-5: at the former 1e-4 the
error read 0.05 % of a unit low at slow_cold.
The model takes that row's bound of 0.2 %, so the SNDR above holds for any sample that meets it, not
for the three that miss.

The project's own rows of `signoff/gavia.toml`, from the same run:

| Row | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| Model against transistors, corrected for the two end states (% FS), worst of three inputs | 0.2 | 0.032 | 0.067 | 0.045 |
| Input-referred noise, 1 kHz to 500 kHz (uV rms, .noise estimate), extracted DAC1 and OTA1 | 80 (45 stretch) | 65.8 | 66.5 | 70.5 |
| Output step, code 32 to 31 and back with 0.3 V held, first / second integrator (%) | 2 | 0.04 / 0.13 | 0.03 / 0.15 | 0.06 / 0.13 |
| First / second bank against the replica, mean +- 3 sigma of 16 samples (% of ratio) | +-0.78 | -0.11 to +0.08 / -0.13 to +0.11 | -0.09 to +0.09 / -0.28 to -0.04 | -0.23 to -0.05 / -0.23 to 0.00 |
| Comparator offset, 16 samples (mV) | +-15 | -10.5 to +5.5 | | |
| Quantizer thresholds, clock running (mV) | +-120 within 12, 0 within 6 | 123.5 / -119.8, 0.2 | 125.9 / -119.8, 0.2 | 120.2 / -119.8, 0.2 |
| Comparator delay for 1 mV (ns) | 1.5 | 0.78 | 1.21 | 0.63 |
| DAC1 / DAC2 drain excursion between windows (mV), extracted DAC1 | 50 | 2.7 / 25.7 | 5.2 / 39.8 | 2.1 / 21.7 |
| Divider tap error under load (% FS) | +-0.25 | +0.03 | -0.02 | +0.09 |
| Largest unit's switch, first / second bank (Ohm) | 3000 | 120 / 326 | 154 / 882 | 131 / 237 |

The logic testbench's tracking case keeps the code within one step of the ideal code while a replica's
time constant drifts from 1.34 to 0.75 of nominal and back (`logic_tracking`). The power is 1.85 mW of
analog supply from the transient at 0 FS plus 0.99 mW of logic from OpenSTA on the synthesised netlist
(typical library, ideal clocks) with the activity of a gate-level run of 256 conversion clocks. The
three planted faults of `signoff/gavia.toml` are caught: OTA1's Miller capacitors halved in schematic
and layout (phase margin), a window decoded one count late (logic bench), and DAC2's mirror ratio
doubled (the model's SNDR falls to 52.6 to 53.0 dB). The stretch rows of noise (45 uV) and SNDR (68 dB)
are not met.

### Tracking and crossed corners

`make track` (outside CI) starts the whole circuit, with the extracted OTA1 and DAC1 and ROT high, at
code 32 with CALEN low and raises CALEN 300 ns after reset. On f6d0ec8 the code reached 23 at
slow_cold by the window's start and 34 at fast_hot by the window's start and 35 at its end, the codes
that the search finds in the whole circuit there, and the 128 codes at +0.6 FS gave 1.15 % FS and
1.46 % FS of error (limit 2.5) with 0.38 V of largest integrator output (limit 0.45). Its two runs
took about 21 minutes each while the machine ran eight jobs. The run on 439ba85, before the quieter
DAC1 bias and the cell rotation, gave 0.10 % FS and 0.63 % FS; the gain of the drawn DAC1 now moves
by +1.4 % and -1.9 % about tt over the corners (DAC notes).

`make cross` runs the block benches at seven crossings of the specification's ranges (ss, ff, fs and
sf at 1.08 V and 100 C; ff at 1.32 V and 0 C; slow transistors with fast passives and the reverse),
with the extracted OTA1 and DAC1. Its last run, on f6d0ec8 (105 runs, about 60 minutes of run time
summed over them while the machine ran eight jobs), met every row there except these, which
`signoff/pending` lists:

| Row | Limit | Crossing | Figure |
|---|---|---|---|
| DAC2 drain excursion (mV) | 50 | ss, 1.08 V, 0 C, fast passives | 52.1 |
| loop-filter samples (% of peak) | 6 | ss, 1.08 V, 100 C, slow passives (code 9) | 8.45 |
| OTA2 unity-gain frequency (MHz) | 80 | ss, 1.08 V, 100 C, slow passives / sf, 1.08 V, 100 C | 74.0 / 79.1 |

The noise row holds at every crossing, at 75.8 uV (ss, 1.08 V, 100 C, slow passives) and 74.8 uV
(ff, 1.32 V, 100 C, slow passives) at worst, but not with the 10 uV to spare that the design aims at;
before the quieter DAC1 bias these read 80.9 and 80.3 uV. Elsewhere the loop filter stays within
5.99 % of peak (ff, 1.32 V, 100 C, slow passives, code 9), OTA1 and OTA2 within 58.5 and 59.2 dB of
gain and 64.4 and 63.9 degrees of phase margin, the thresholds within 127.3 mV, the divider taps
within -0.13 to +0.18 % FS, the comparator's delay within 1.24 ns and the DAC1 cell selector's delay
within 1.72 ns. The rows with a typical-only limit (loop filter at tt and at code 32) are printed
there too and mean nothing at a crossing. On 439ba85 the model's bench stopped at three crossings,
because its loop filter, fitted to the transistors' pulse responses, stays 2.0 to 2.9 % of peak from
them where its own check allows 2 %; with that check lifted for a look, it gave 65.0 to 65.4 dB of
SNDR at -3 dBFS at ss, 1.08 V, 100 C with slow passives, sf, 1.08 V, 100 C and ff, 1.32 V, 100 C with
slow passives. That look was not repeated on f6d0ec8.

### Run times

CI must fit a machine of two cores within its 120-minute cut, so its CPU time, summed over all runs,
has a budget of 200 minutes. Two runs of `.ci/run` on clean clones of 7c29804 with an empty HOME
measured it (user and system time of `time bash .ci/run`):

| Run | Wall | CPU |
|---|---|---|
| on two cores (`taskset -c 6,7`, so sign-off ran two jobs at a time) | 106 min | 181 min |
| on eight cores, while the two-core run and one other job shared the machine | 46.7 min | 198 min |

The same work costs more CPU time on a loaded machine: a whole-circuit clock takes about 3.2 s of one
core alone and 4.7 s with eight jobs running. The previous revision took 233 and 214 CPU-minutes in
two eight-core runs. The two-core run split as follows, in minutes of wall time summed over each
bench's runs (each run is one ngspice process, except the flow, which runs two):

| Bench | Runs | Minutes |
|---|---|---|
| convert (whole circuit, then the model's block runs) | 9 | 79.4 |
| prodtest | 3 | 65.6 |
| `signoff/dac1.toml` (Magic's DAC1 netlist, 16 samples at three corners) | 48 | 10.4 |
| impulse | 4 | 9.0 |
| flow (stock OpenROAD flow, two cores) | 1 | 7.7 |
| power | 1 | 7.6 |
| psrr | 48 | 3.4 |
| model | 3 | 3.0 |
| all other benches | | about 17 |
| planted faults of `signoff/gavia.toml` | 3 | 3.9 |

A production test runs 323 clocks at about 4.1 s of one core each, a conversion 164 clocks at about
3.1 s (both from the two-core run). A CI run of 924ed63, made while a second CI run shared the
machine, stopped 8 of the 9 conversions at a 20-minute limit of the model's bench's own; that limit is
gone since 387e6c9, so sign-off's 60 minutes for the bench govern. `signoff/pending` keeps ci_cpu_budget open: the eight-core figure sits at the budget, and the
two-core run leaves 14 minutes of the 120-minute cut.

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
block benches at the crossed corners of the specification's ranges. `make spectrum`, also outside CI,
runs the whole circuit at tt for 2,048 codes with a -3 dBFS tone four times with four noise seeds (four
ngspice runs in parallel, about two to three hours of one core each), runs the model bench at tt
beside them, prints both spectra's figures (`gavia/spectrum.py`) into `build/spectrum/figures.txt` and
redraws `doc/tone_spectrum.png` (generated). Every target that runs Python first installs the pinned
packages of `requirements.txt`, once.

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
