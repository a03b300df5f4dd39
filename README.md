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

Every figure below is from a simulation of the schematic (no layout is drawn yet), run by
`signoff run signoff/gavia.toml` in the CI script on a clean clone of this revision, at the three
locked corners: tt (1.2 V, 27 C), slow_cold (ss, 1.08 V, 0 C, slow passives) and fast_hot (ff, 1.32 V,
100 C, fast passives). None is from the model, which is not written yet. The whole-circuit benches run
with CALEN high, so the search and the tracking checks are active in them.

| Row | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| Convert error at -0.6 / 0 / +0.6 FS (% FS) | 1.0 at tt, 2.5 | 0.63 / 0 / 0.63 | 0.10 / 0 / 0.63 | 1.15 / 0 / 1.15 |
| Largest integrator output in that test (V) | 0.45 | 0.32 | 0.31 | 0.33 |
| Loop-filter samples against 2, 3, 4 (% of peak) | 3 at tt, 6 | 0.04 | 2.16 | 0.69 |
| Same with CALEN low at code 32 (% of peak) | 3 | 0.04 | | |
| Calibrated capacitor code | | 32 | 24 | 35 |
| OTA1 gain (dB) / UGB (MHz) / PM (deg), worse of codes 8 and 56 | 55 / 80 / 55 | 67.9 / 104 / 72.7 | 68.2 / 109 / 78.8 | 62.5 / 99 / 66.2 |
| OTA2 gain (dB) / UGB (MHz) / PM (deg), worse of codes 8 and 56 | 55 / 80 / 55 | 63.6 / 134 / 73.8 | 61.6 / 166 / 78.8 | 63.8 / 111 / 70.0 |
| OTA1 / OTA2 common-mode loop PM (deg) | 45 | 72.7 / 64.6 | 80.6 / 71.2 | 67.1 / 60.5 |
| Reference loop PM (deg) | 45 | 62.9 | 62.3 | 65.7 |
| Reference start-up after the supply ramp (us) | 5 | 0 | 0 | 0 |
| First-integrator PSRR at 300 kHz, worst of 16 mismatch samples (dB) | 40 | 82.6 | 79.8 | 79.2 |
| Production test sums at +0.4 / -0.4 FS, and PASS | 154 +- 9, 1 | 152 / -150, 1 | 152 / -152, 1 | 152 / -150, 1 |
| Power (mW) | 3.2 at tt | 2.85 | | |

The project's own rows, from the same run:

| Row | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| DAC1 even-order error, 16 mismatch samples (% of a unit) | +-0.2 | -0.07 to +0.09 | -0.10 to +0.16 | -0.07 to +0.10 |
| Input-referred noise, 1 kHz to 500 kHz (uV rms, .noise estimate) | 80 (45 stretch) | 66.3 | 67.0 | 71.0 |
| Output step, code 32 to 31 and back with 0.3 V held, first / second integrator (%) | 2 | 0.04 / 0.13 | 0.03 / 0.14 | 0.06 / 0.13 |
| First / second bank against the replica, mean +- 3 sigma of 16 samples (% of ratio) | +-0.78 | -0.14 to +0.11 / -0.20 to +0.08 | -0.13 to +0.12 / -0.77 to -0.46 | -0.29 to -0.02 / -0.29 to 0.00 |
| Comparator offset, 16 samples (mV) | +-15 | -9.5 to +7.5 | | |
| Quantizer thresholds (mV) | +-120 within 12, 0 within 6 | +-111.8, 0.2 | 111.8 / -112.3, 0.2 | +-108.5, -0.2 |
| Comparator delay for 1 mV (ns) | 1.5 | 0.84 | 1.35 | 0.64 |
| DAC1 / DAC2 drain excursion between windows (mV) | 50 | 9.9 / 24.6 | 21.0 / 46.6 | 6.9 / 18.1 |
| Divider tap error under load (% FS) | +-0.25 | -0.08 | -0.16 | +0.06 |
| Largest unit's switch, first / second bank (Ohm) | 3000 | 120 / 615 | 153 / 1668 | 131 / 448 |

The logic testbench passes 183,480 checks with no failure, including a replica whose time
constant drifts from 1.34 to 0.75 of nominal and back, during which the tracked code stays within one
step of the ideal code (`logic_tracking`); the reset test finds no unknown output. The power is 1.86 mW
of analog supply from the transient at 0 FS plus 0.99 mW of logic from OpenSTA on the synthesised
netlist (typical library, ideal clocks) with the activity of a gate-level run of 256 conversion clocks.

Several rows are met with little room: the outer thresholds at fast_hot (108.5 mV against 108), DAC2's
drain excursion at slow_cold (46.6 mV against 50) and the second bank against the replica at
slow_cold (-0.77 % against -0.78). The stretch noise row (45 uV) is not met.

### Tracking and crossed corners

`make track` (outside CI, schematic) starts the whole circuit at code 32 with CALEN low and raises
CALEN 300 ns after reset. At slow_cold the code reached 24 and at fast_hot 35, the search's own codes
at those corners (impulse bench), and the 128 codes that followed at +0.6 FS gave 0.63 % FS and
1.15 % FS of error with 0.30 V and 0.32 V of largest integrator output.

`make cross` runs the block benches at seven crossings of the specification's ranges (ss, ff, fs and
sf at 1.08 V and 100 C; ff at 1.32 V and 0 C; slow transistors with fast passives and the reverse).
Both OTAs hold at least 58.9 dB, 88.9 MHz and 63.5 degrees there. Noise (81.5 uV), tap loading
(-0.33 % FS), DAC2's drain excursion (72 mV) and the outer thresholds (107.6 mV) miss their rows at one
or two crossings, the open-loop impulse bench finds no operating point at sf, 1.08 V, 100 C, and
calibration reaches code 60 at ff, 1.32 V, 0 C with fast passives. These are listed in
`signoff/pending`.

### Run times

The first circuit took 206 minutes of CPU for the whole CI run (35 minutes on eight cores) and 4.7 s
of one core per whole-circuit clock at tt. This revision has 535 MOS in the whole circuit, against
617. Single runs outside CI, made before the last changes to the comparators, OTA2 and the
calibration cell, took 10.2 minutes of one core for a conversion at tt (5.2 us, 166 clocks, 3.7 s a
clock), 12.3 minutes for one at fast_hot and about 24 minutes for the production test at tt (10.2 us).
CI does not time its runs one by one. The whole CI run of this revision took 36.6 minutes on eight cores
and 214 minutes of CPU, summed over its runs (`time bash .ci/run`, user and system). That is over the
200-minute budget for a machine of two cores, and `signoff/pending` lists it.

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
`doc/dac1_layout.png` (generated files). Two targets run
outside CI from `bench/outside_ci.toml`: `make track` starts the whole circuit at code 32 with CALEN
low, raises CALEN after reset and converts +0.6 FS at slow_cold and fast_hot, and `make cross` runs the
block benches at the crossed corners of the specification's ranges.

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuit/` | one SPICE subcircuit a block; leaves are cells of `signoff/gavia.toml`, parents are included by the benches |
| `layout/` | the klayout.db script that draws OTA1 and DAC1 from the kit's PCells |
| `bench/` | ngspice testbenches, one a figure group, and the configuration of the runs outside CI |
| `logic/` | SystemVerilog logic, its d_cosim wrapper, testbenches, their shared loop and replica models, and power scripts |
| `gavia/` | Python: coefficient fit, deck runner, power sum, finger merge of extracted netlists |
| `tests/` | pytest; `tests/cases/` holds inputs written here |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | datasheet, design review and design notes |

Python packages are pinned in `requirements.txt`. The tools (ngspice 45 with d_cosim, Icarus Verilog,
Yosys, OpenSTA, KLayout, Magic, netgen and the IHP SG13G2 PDK under `PDK_ROOT`) come with the machine.
