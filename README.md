# GAVIA

GAVIA is a second-order continuous-time sigma-delta modulator in IHP SG13G2 that digitises core-rail
droop for a power manager. It delivers a 2-bit code at 32 MHz with 64 dB SNDR in a 500 kHz band,
from a 1.08 to 1.32 V supply over 0 to 100 C, with a full scale of 1 Vppd. The loop filter is designed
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

RESULTS_TABLE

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
Icarus, and `make logic-power` synthesises the logic and reports its power from OpenSTA.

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
