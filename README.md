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
so that their mismatch leaves the band with first-order shaping. The DACs, the quantizer thresholds and the
calibration cell take their currents from VREF over rsil, which tracks the input resistors, and the
OTAs from a second loop of the reference cell with VREF over rppd, which holds their bandwidth at
100 C and with slow passives.

```
            +-------+   R1   +-----------+   R2   +-----------+        +-------------+  T2..T0
 INP/INN -->| inmux |--/\/\--| int1      |--/\/\--| int2      |------->| quantizer   |---+--> logic: DOUT[1:0], DCLK
 TEST ----->| rppd  |        | ota1, C1  |        | ota2, C2  |        | 3 preamp +  |   |
 VREF --+-->| taps  |        | reset     |        | reset     |        | latch, SR   |   |
        |   +-------+        +-----------+        +-----------+        +-------------+   |
        |                      ^ DAC1 (W1)  ^ banks  ^ DAC2 (W2)              ^ CKQ      |
        +-->[refcell]--> VBP (VREF/rsil: DACs, quantizer, banks, rccal), VBO (VREF/rppd: OTAs)
        |                      |   [bankdrive: park levels, complements] <- connect, park lines
        |                      +---- DAC1 via [rotator] (W1), DAC2 (W2) <-------+--------+
        +-->[rccal: replica bank on its own code, comparator on filtered VREF] --> CAL --> logic
 CLK20, ROT --> [logic: Johnson divider, search and tracking, DAC1 cell pointer, production test, overload flag]
              --> CKQ, CKC, W1, W2, CHG, CRST, IRST, connect[5:0], park[5:0], replica[5:0], ROT2..ROT0, DCLK, SDO, OVL
```

## Results

Every figure below comes from the CI run of revision bc16981 on a clean clone (`make check`, which
runs `signoff run` on `signoff/gavia.toml` and on the drawn blocks' own configurations), at the
three locked corners: tt (1.2 V, 27 C), slow_cold (ss, 1.08 V, 0 C, slow passives) and fast_hot (ff,
1.32 V, 100 C, fast passives). It ended in SIGNOFF PASS for `ota1.toml`, `ota2.toml` and
`comparator.toml` and SIGNOFF OPEN for `gavia.toml` and `dac1.toml`, whose misses are listed in
`signoff/pending`: sndr_margin misses 67 dB at tt and fast_hot, and the DAC1 even-order row misses
at 1 of 48 samples.
Nothing here is signed off; only SIGNOFF PASS is. OTA1, OTA2, DAC1 and the comparator are drawn: in
`signoff/gavia.toml` every bench runs their extracted netlists with the fingers and resistor segments
merged (marked extracted below), and the rest of the circuit is schematic; sign-off's own report calls
these figures schematic. The drawn blocks' own configurations judge Magic's own netlists.
The resolution rows are from the model, with its parameters from block runs at each corner. The
whole-circuit benches run with CALEN high and ROT high, so the search, the tracking checks and DAC1's
cell rotation are active in them.

| Row | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| Convert error at -0.6 / 0 / +0.6 FS (% FS), extracted core | 1.0 at tt, 2.5 | 0.42 / 0 / 0.10 | 1.15 / 0 / 0.63 | 1.46 / 0 / 1.46 |
| Largest integrator output in that test (V), extracted core | 0.45 | 0.36 | 0.34 | 0.36 |
| Model against transistors on the same 128 codes (% FS) | 1.0 | 0.52 / 0 / 0 | 0.52 / 0 / 0 | 0 / 0 / 0 |
| SNDR at -3 dBFS in 500 kHz (dB), model, ROT high, DAC1 cells at +-0.3 % | 64 (68 stretch) | 66.71 | 67.14 | 66.85 |
| Same with 20 mVpp ripple at 300 kHz, at the input and on each DAC's scale (dB), model | 61 | 62.44 | 62.46 | 62.54 |
| Loop-filter samples against 2, 3, 4 (% of peak), extracted core | 3 at tt, 6 | 1.62 (code 31) | 3.34 (code 22) | 0.53 (code 34) |
| Same with CALEN low at code 32 (% of peak) | 3 | 0.83 | | |
| OTA1 gain (dB) / UGB (MHz) / PM (deg), worse of codes 8 and 60, extracted | 55 / 80 / 55 | 77.1 / 101 / 72.2 | 76.3 / 98.6 / 76.4 | 70.0 / 100 / 66.2 |
| OTA2 gain (dB) / UGB (MHz) / PM (deg), worse of codes 8 and 60, extracted | 55 / 80 / 55 | 62.4 / 118 / 79.0 | 60.5 / 113 / 82.6 | 62.3 / 110 / 76.9 |
| OTA1 / OTA2 common-mode loop PM (deg), loop gain by double injection, extracted | 45 | 58.3 / 59.8 | 57.7 / 63.8 | 54.2 / 56.4 |
| Reference cell, worse of its two loops' PM (deg), VBP loaded with DAC1's reference copy | 45 | 85.6 | 85.1 | 86.9 |
| Reference currents within 1 % after a 10 us supply ramp (us after its end) | 5 | 0 | 0 | 0 |
| First-integrator PSRR at 300 kHz, worst of 16 mismatch samples (dB), extracted DAC1 and OTA1 | 40 | 79.3 | 78.8 | 76.8 |
| Production test sums at +0.4 / -0.4 FS, and PASS, extracted core | 154 +- 9, 1 | 156 / -156, 1 | 152 / -152, 1 | 158 / -160, 1 |
| Power (mW), extracted core | 3.2 at tt | 3.16 | | |
| OTA1 bandwidth lost to extraction (%), stretch | 15 | 2.5 | 1.9 | 3.0 |

In the production test the whole circuit holds capacitor code 31 at tt, 22 at slow_cold and 34 at
fast_hot, and the impulse bench's search lands on 31, 22 and 34; the model's own search, on the
calibration cell alone, lands on 32, 23 and 35. The search decides within a code of its threshold at
tt (quantizer and layout notes), so whole-circuit runs there may end a code apart; the loop-filter
row holds at code 31 with 1.62 % of peak. The logic's rows, at their own corners: the testbench and the reset test find no
failure and no unknown output, and the stock OpenROAD flow routes it with no violation, with worst
setup and hold slack of 0.052 and 0.287 ns at the slow Liberty corner and 0.927 and 0.122 ns at the
fast one, each with a 5 % derate.

Since the CI run of b998941 the quantizer's clock CKQ stops in the periods that IRST holds shut, so
the middle comparator no longer regenerates from a zero input in every reset clock (that had stopped
the convert run at slow_cold and +0.6 FS in the red CI run of 64aad9e), the production test's inputs
stand 1 mV apart so that its operating point converges, the counter-clock registers are cleared by
RST_N, and the extracted blocks' resistor segments are merged into four sections a chain (integration
and logic notes). DAC2's sink-drain switches are 6 um by 0.3 um, with the loop coefficients fitted
again (quantizer notes). The production-test deck runs at TMAX 400 ps, as since b998941.

The drawn blocks' own configurations, on Magic's netlists:

| Row | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| OTA1 gain (dB) / UGB (MHz) / PM (deg), 4.7 pF feedback | 55 / 80 / 55 | 67.9 / 181 / 66.0 | 68.2 / 179 / 72.4 | 62.1 / 172 / 58.7 |
| OTA2 gain (dB) / UGB (MHz) / PM (deg), 2 pF feedback | 55 / 80 / 55 | 62.5 / 285 / 57.8 | 60.7 / 307 / 57.2 | 62.1 / 251 / 56.7 |
| Comparator delay for 1 mV (ns) | 1.5 | 0.86 | 1.43 | 0.67 |
| Comparator offset, 16 mismatch samples (mV) | +-15 | -2.5 to +7.5 | | |
| DAC1 even-order error, 16 mismatch samples (% of a unit) | +-0.2 | -0.00 to +0.19 | +0.01 to +0.24 | -0.02 to +0.17 |
| DAC1 cells 0 / 1 / 2, worst of 16 samples (% of a unit) | +-0.3 | +0.13 / -0.10 / -0.11 | +0.16 / -0.13 / -0.14 | +0.12 / -0.11 / -0.09 |

All four pass the kit's DRC deck and LVS. The deck tests the latch-up rule LU.b on whole active shapes; measured point by point outside the project, every part of the four blocks' N+ active areas lies within 20 um of a substrate tie, OTA2's within 14.75 um through a tap at the middle of its input pair (layout notes). The planted fault that wires one DAC1 source unit to the
wrong cell fails LVS. DAC1 is 288.9 um by 276.4 um (79,861 um2) with its own 540 um by 18 um copy of
the reference current, OTA1 90.6 um by 180.6 um (16,359 um2), OTA2 93.0 um by 177.4 um (16,496 um2)
and the comparator, one cell for the three quantizer comparators and the calibration comparator,
42.0 um by 99.05 um (4,160 um2); their pictures are `doc/ota1_layout.png`, `doc/ota2_layout.png`,
`doc/dac1_layout.png` and `doc/comparator_layout.png`. The DAC1 even-order row misses at
one sample at slow_cold and is listed in `signoff/pending` with its attempts (`doc/notes/layout.md`):
its mean is +0.07 to +0.10 % and its sigma 0.052 to 0.068 % over the corners. The per-cell rows that
DAC1's rotation needs hold with the largest error at +0.16 %. DAC1 is unchanged since the CI run of
8629d48 (3 of 48 outside, worst +0.286 %). The reference cell in its bench has since gained a second
loop and a cascode on its units, whose devices are drawn among the mismatch samples too, and whether
the figures moved through the draws or through the bias line was not separated. The model takes the cell rows' bound of
0.3 % with ROT high, and the static row's 0.2 % with ROT low.

| OTA1 | OTA2 | DAC1 | Comparator |
|---|---|---|---|
| ![OTA1 layout](doc/ota1_layout.png) | ![OTA2 layout](doc/ota2_layout.png) | ![DAC1 layout](doc/dac1_layout.png) | ![Comparator layout](doc/comparator_layout.png) |

The project's own rows of `signoff/gavia.toml`, from the same run:

| Row | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| SNDR with ROT high and the cells at +-0.3 % (dB), model (sndr_margin) | 67 | 66.71 | 67.14 | 66.85 |
| Model against transistors, corrected for the two end states (% FS), worst of three inputs | 0.2 | 0.034 | 0.066 | 0.038 |
| Input-referred noise, 1 kHz to 500 kHz (uV rms, .noise estimate, weighted between and inside W1), extracted DAC1 and OTA1 | 80 (45 stretch) | 60.8 | 61.7 | 64.7 |
| Output step, code 32 to 31 and back with 0.3 V held, first / second integrator (%) | 2 | 0.04 / 0.15 | 0.03 / 0.16 | 0.07 / 0.16 |
| Comparator offset, 16 samples (mV), extracted | +-15 | -4.5 to +6.5 | | |
| Quantizer thresholds, clock running (mV), extracted comparators | +-120 within 12, 0 within 6 | 119.8 / -112.7, 0.7 | 116.0 / -108.5, 0.7 | 119.8 / -112.7, 1.6 |
| Quantizer kick on its source, differential / common mode (mV), extracted comparators | 5 / 20 | 0.79 / 3.37 | 0.46 / 2.27 | 1.18 / 4.50 |
| Comparator delay for 1 mV (ns), extracted | 1.5 | 0.83 | 1.37 | 0.65 |
| DAC1 cell selector delay, with the comparator's (ns) | 3.1 | 1.09 | 1.84 | 0.81 |
| DAC1 / DAC2 drain excursion between windows (mV), extracted DAC1 | 50 | 2.6 / 26.9 | 5.1 / 30.8 | 2.0 / 22.9 |
| Divider tap error under load (% FS) | +-0.25 | +0.03 | -0.02 | +0.09 |
| Largest unit's switch, first / second bank (Ohm) | 3000 | 120 / 326 | 154 / 882 | 131 / 237 |
| OTA1 worst gain (dB) / UGB (MHz) / PM (deg) over 1.08 and 1.32 V with 0 and 100 C, extracted | 55 / 80 / 55 | 71.3 / 88.9 / 71.6 | 73.5 / 81.6 / 76.4 | 67.8 / 100 / 66.2 |
| OTA2 the same | 55 / 80 / 55 | 58.2 / 95.2 / 77.7 | 58.5 / 87.7 / 82.6 | 57.7 / 105 / 72.8 |
| OTA1 / OTA2 worst common-mode loop PM there (deg), printed | 45 | 56.3 / 59.2 | 57.7 / 63.8 | 52.9 / 54.5 |

The OTA benches bias each OTA from the reference cell (VREF 0.6 V through 50 Ohm) and load it with the
loop filter as the top level connects it: the input mux, both DACs between windows, the banks, reset
switches and wiring, the other integrator and, for OTA2, the quantizer. The loop is opened by a
differential source in series with the OTA gates, and the common-mode loop is measured as a loop gain
by double injection at the gate of its sense device. In the three crossed rows the columns name the
transistors and passives of the locked corners, and each figure is the worst over 1.08 and 1.32 V with
0 and 100 C; the common-mode row there is printed and gates nothing. The worst bandwidths sit at ss,
1.08 V, 100 C with slow passives, with 81.6 and 87.7 MHz.

The bank-against-replica rows hold within their +-0.78 % (mean +- 3 sigma of 16 samples), at
-0.23 % and -0.28 % at worst. The quantizer's lower threshold at slow_cold reads -108.5 mV, 0.5 mV inside its
limit, against -110.9 mV before the reference cell's cascode (quantizer notes). The logic
testbench's tracking case keeps the code within one step of the ideal code while a replica's time
constant drifts from 1.34 to 0.75 of nominal and back (`logic_tracking`), and its rotation checks
compare DAC1's pointer with a reference model over a long code stream. The power is the analog supply
from the transient at 0 FS plus the logic from OpenSTA on the synthesised netlist (typical library,
ideal clocks) with the activity of a gate-level run of 256 conversion clocks. The logic testbench also runs the overload flag's case (no run of 32 within full scale once the
loop has settled, OVL set at 1.2 FS and cleared after the return). The four planted faults
of `signoff/gavia.toml` are caught: OTA1's Miller capacitors halved in schematic and layout (phase
margin), a window decoded one count late (logic bench), DAC2's mirror ratio doubled (the model's SNDR)
and DAC1's pointer advanced one cell too far (logic bench). The stretch rows of noise (45 uV) and SNDR
(68 dB) are not met, and sndr_margin misses 67 dB by 0.29 and 0.15 dB at tt and fast_hot and
holds it at slow_cold with 67.14 dB.

### Tracking and crossed corners

The four runs below are from 3070a8f, before the substrate tap in the middle of OTA2's input pair, and
were not run again on bc16981. Between the CI runs of 3070a8f and bc16981 the tap moved OTA2's own
rows by at most 1 MHz and 0.1 degree, left the whole circuit's OTA rows unchanged at the printed
digits, and moved the convert errors by up to 0.52 % FS (slow_cold, -0.6 FS) and the model's SNDR by
up to 0.15 dB.

`make track` (outside CI) starts the whole circuit, with the extracted OTA1, OTA2, DAC1 and comparator
and ROT high, at code 32 with CALEN low and raises CALEN 300 ns after reset. On 3070a8f the code
reached 22 at slow_cold and 34 at fast_hot by the window's start and held it to the end, the
search's own codes in the production test of the CI run of 3070a8f. The 128 codes at +0.6 FS gave
1.15 % FS and 1.46 % FS of error (limit 2.5) with 0.31 and 0.35 V of largest integrator output
(limit 0.45). On 2e26591, before the reference cell's cascode, the same run gave 0.63 and 0.94 % FS
with 0.35 V; a sum of 128 codes moves in steps of 0.52 % FS.

`make spectrum` (outside CI) ran on 3070a8f (extracted OTA1, OTA2, DAC1 and comparator, ROT high,
four whole-circuit runs in parallel and the model bench, beside `make cross`, `make track` and
`make overload` for their first hour, about 2 h 25 min of wall time): four whole-circuit records at
tt, 2,048 codes each with a -3 dBFS tone at 109.4 kHz and four noise seeds, gave a mean SNDR of
66.90 dB (65.75 to 68.60), and the model over 16 seeds under the same conditions 67.44 dB (64.52 to
69.46), so the transistors read 0.5 dB below the model, within the 1 dB that the design allows. On
2e26591 they read 67.65 and 66.76 dB. The second and third harmonics of the transistor records sit
at -78.9 and -75.3 dBFS, 6.6 and 10.2 dB over the floor per bin (model: -80.2 and -76.0 dBFS).
`doc/tone_spectrum.png` is redrawn from this run.

`make overload` (outside CI) ran the whole circuit of 3070a8f at tt, with the extracted OTA1, OTA2,
DAC1 and comparator and ROT high, through 64 clocks at 1.2 FS after the integrators' release and a
step back to 0.6 FS. OVL rose 34 clocks after the release and fell 149 clocks after the step. The 128
codes read from 16 clocks after the step gave a mean of 1.8281, 0.94 % FS of error against the convert
limit of 1.0 at tt. During the overload the integrators' differential outputs reached 1.16 and 1.20 V,
and in the read window the first integrator stayed within 0.27 V. On 2e26591, accdb55, 002a25b and
8629d48 it gave the same rise and fall.

`make cross` runs the block benches at seven crossings of the specification's ranges (ss, ff, fs and
sf at 1.08 V and 100 C; ff at 1.32 V and 0 C; slow transistors with fast passives and the reverse),
with the extracted OTA1, OTA2, DAC1 and comparator; the OTA benches add their rows' four supply and
temperature crossings at each. Its run on 3070a8f (`signoff sim` of the target's benches and corners
with two jobs beside `make track`, `make overload` and `make spectrum`) failed two rows, both listed
in `signoff/pending`. OTA1's unity-gain frequency reads 74.5 MHz at ff, 1.32 V, 100 C with slow
passives at code 8, against 80, and the quantizer's lower threshold reads -106.6 mV at ss, 1.08 V,
0 C with fast passives, against -108. With the reference cell's cascode, the bias line's copies carry
up to 1.6 % less at the hot crossings at 1.08 V, 0.7 % less at that crossing and 0.7 % more at ff,
1.32 V, 0 C (operating points with the reference cell bench's loads, schematic), and the measured
thresholds move by several times that (quantizer notes). The impulse bench, which stopped with
"timestep too small" at ss, 1.08 V, 0 C with fast passives on 2e26591, runs through there and reads
1.48 % of peak. The loop filter reads at most 3.49 % of peak (ss, 1.08 V, 100 C with slow passives,
code 8; 2.88 % on 2e26591), OTA1 holds 67.8 dB, 66.1 degrees and 46.7 degrees of common-mode margin,
OTA2 57.5 dB, 87.7 MHz, 72.5 degrees and 52.6 degrees, and the reference cell 84.5 degrees. The noise
row holds at every crossing, but not with the 10 uV to spare that the design aims at: 75.2 uV at ss,
1.08 V, 100 C with slow passives, 74.7 uV at ff, 1.32 V, 100 C with slow passives, 70.2 uV at fs,
1.08 V, 100 C and 70.0 uV at sf, 1.08 V, 100 C. The upper threshold stays within 112.7 to 127.3 mV
and the lower one elsewhere within -113.2 to -109.0 mV, the comparators' kick within 1.26 mV
differential and 4.7 mV common mode, the divider taps within -0.13 to +0.18 % FS, the comparator's
delay within 1.40 ns (limit 1.5, at ss, 1.08 V, 100 C), the DAC1 cell selector's delay within 1.85
ns, and DAC2's drain excursion within 36.8 mV. The model bench, run at three of the hot crossings at 1.08 V by
`signoff sim` on 1147647, holds sndr_ripple there with 61.68 dB at worst (ss, 1.08 V, 100 C with slow
passives). The rows with a
typical-only limit (loop filter at tt and at code 32) and the stretch noise row are printed there too
and mean nothing at a crossing. The OTA figures of `make cross` on 8629d48 and before came from
benches biased by an ideal 30 uA with estimated loads, and are withdrawn. On 439ba85 the model's bench stopped at three crossings, because its
loop filter, fitted to the transistors' pulse responses, stays 2.0 to 2.9 % of peak from them where its
own check allows 2 %; with that check lifted for a look, it gave 65.0 to 65.4 dB of SNDR at -3 dBFS at
ss, 1.08 V, 100 C with slow passives, sf, 1.08 V, 100 C and ff, 1.32 V, 100 C with slow passives. That
look was not repeated since.

### Run times

CI must fit a machine of two cores within its 120-minute cut, so its CPU time, summed over all runs,
has a budget of 200 minutes. Runs of `.ci/run` on clean clones with an empty HOME measured it (user and
system time of `time bash .ci/run`):

| Revision | Run | Wall | CPU |
|---|---|---|---|
| f2cfa7b (the circuit of bc16981, documents changed only) | eight cores, nothing else running on the machine, right after the run below; green | 29.2 min | 177.7 min |
| 3070a8f, again, on the machine of the runs of bc16981 and f2cfa7b | eight cores, nothing else running on the machine, between those two runs; green | 29.7 min | 179.7 min |
| bc16981 (substrate tap in OTA2's input pair) | eight cores, nothing else running on the machine; green | 34.1 min | 202.8 min |
| 3070a8f (cascode on the reference cell's units) | eight cores, nothing else running on the machine; green | 23.7 min | 140.3 min |
| 2e26591 (OTA benches with the reference cell and the loop filter's loads at every supply and temperature crossing, ripple run of the model) | eight cores, outside runs not yet started; green | 30.7 min | 181.8 min |
| 8629d48 (DAC2's shorter sink switches, loop coefficients fitted again) | eight cores, nothing else running on the machine; green | 24.8 min | 139.0 min |
| 48282de (four drawn blocks, quantizer clock held in reset, resistor segments merged) | eight cores, nothing else running on the machine; green | 22.3 min | 121.3 min |
| 64aad9e (drawn OTA2 and comparator, the test's 4-clock wait) | eight cores, otherwise idle; red: gavia FAIL (a convert run at slow_cold stopped, two production tests gave no data, one planted fault did not apply; `signoff/pending`) | 63.5 min | 285 min |
| 7c29804, before DAC1 rotation | two cores (`taskset -c 6,7`, so sign-off ran two jobs at a time) | 106 min | 181 min |
| 7c29804 | eight cores, while the two-core run and one other job shared the machine | 46.7 min | 198 min |
| ce8c02a | four cores (`taskset -c 4-7`), four one-core jobs beside it for its first 15 minutes | 60.4 min | 214.4 min |
| 133bb9c | six cores (`taskset -c 2-7`), two one-core jobs beside it for its first 30 minutes | 51.3 min | 229.7 min |
| b998941 | eight cores, nothing else running on the machine | 45.3 min | 250.0 min |
| f9eeb3e, the same circuit and figures, later logic-bench model | eight cores, nothing else running on the machine | 43.7 min | 231.0 min |

The three runs of bc16981, 3070a8f and f2cfa7b ran one after another on one machine with nothing else
running. bc16981's took 202.8 CPU-minutes (200.9 user, 1.8 system), 1.4 % over the budget, and
f2cfa7b's, with the same circuit and the same figures to the last digit, 177.7 (176.2 user, 1.6
system); 3070a8f, before the tap, took 179.7 (178.1 user, 1.7 system) there, against 140.3 on another
day. With identical results, the conversions of bc16981's run took 16 to 32 % longer than those of
f2cfa7b's and the production tests 7 to 12 % longer (wall time of each run's folder), so a whole run on this machine is good to about
14 %, and the budget holds with about 11 % to spare in two of the three runs and is missed in one (`signoff/pending`, ci_cpu_time).
A copy of the convert deck at tt and 0 FS, run for each of 3070a8f and bc16981 side by side, took 432 and 466 s of one core; the
tap adds two wiring capacitors to OTA2's merged netlist, and whether those 8 % are the circuit's or
the machine's was not separated.

The run of 3070a8f took 140.3 CPU-minutes (139.0 user, 1.3 system), 30 % inside the budget, on an
otherwise idle machine. The circuit's change since 2e26591 adds three MOS to an undrawn cell, and
why that run took 41 CPU-minutes more, beyond the 8 % spread of single runs noted below, was not
traced. The run of 2e26591 took 181.8 CPU-minutes (180.2 user, 1.6 system). Most of
the 43 minutes more than 8629d48 go to the OTA benches, which now run 15 times each (the locked
corners and the four supply and temperature crossings of each) at about 55 s of one core a run, 27
CPU-minutes for the two in `signoff sim` with eight jobs on 2e26591. The model bench's ripple run adds
about 6 CPU-minutes, and the OTA decks that the model and convert benches run for their block
figures take about 30 s a call where the former decks took 4 s.

The runs of 48282de and 8629d48 are the first within the budget: 121.3 CPU-minutes (119.9 user, 1.4
system) in 22.3 minutes and 139.0 CPU-minutes (137.6 user, 1.5 system) in 24.8 minutes, each on eight
cores of an otherwise idle machine. DAC2's shorter switches cost about 3 % (two runs each of a 1.2 us
copy of the convert deck side by side), so most of the 15 % between the two runs is the machine's
spread. The figures below are those of 48282de. A conversion of 164 clocks took 5.4 to 6.3
minutes of one core (about 2.1 s a whole-circuit clock, model part included) and each production test
10.4 to 10.9 minutes for its 298 clocks. In minutes of wall time summed over each bench's runs:
convert 51.7 (9 runs), prodtest 31.9 (3 runs), model 3.9, impulse 3.5, power 2.5, and the drawn
blocks' configurations and planted faults about 5. Most of the drop from b998941's 4.6 s a clock is
the machine's and not the circuit's: on this machine the convert deck of accdb55, before the resistor
segments were merged, already took 6.0 minutes at tt, against 12.5 minutes a conversion in the CI run
of b998941. The circuit's own savings since then are 24 fewer clocks in each production test (4
settling clocks instead of 16), no quantizer decisions in reset periods, and the merged resistor
segments (about 6 % of a whole-circuit run, integration notes). On a machine as slow per clock as that
of b998941's run the same CI would take roughly twice as long and miss the budget.

The runs of b998941 and f9eeb3e were the first on an otherwise idle machine (250.0 and 231.0
CPU-minutes for the same benches, so a single measurement is good to about 8 %). That of b998941 was
also the first in which the production test ran through at slow_cold (before, that run stopped at
3.52 of 10.1 us), now at TMAX 400 ps. A conversion of 164 clocks took 12.5 minutes of one core there,
4.6 s a whole-circuit clock, and each production test about 24.5 minutes for its 322 clocks. The
integration notes keep a ledger of each bench's time (CPU ledger with DAC1 rotation), and a study of
what looser solver settings would save and cost in accuracy (accuracy of the whole-circuit solver
settings). The largest shares in the run of b998941, in minutes of wall time summed over each bench's
runs: convert 112.9 (9 runs), prodtest 73.4 (3 runs), `signoff/dac1.toml` 12.2 (48 runs), impulse
8.2, model 7.7, flow 6.7, power 6.0, planted faults 5.6, the rest about 16.

The model bench's ripple run (`bench/model/ripple.sp`, 139 clocks) took 114, 117 and 145 s of one core at tt, slow_cold and fast_hot on 80e6e0a, beside other runs.

Outside CI: `make cross` on 968517c took 39 CPU-minutes for its 105 runs (20 minutes with two jobs
on an otherwise idle machine), `make track` on the same circuit 31 CPU-minutes for its two runs, and
on f6d0ec8, with eight jobs on the machine for part of the time, `make spectrum` four runs of about 2 h
40 min of one core each plus one model bench run. `make overload` on
002a25b took about 22 minutes of one core.

## Use

Sign-off needs the `signoff` command, which is installed on the project's machines and is not part of
this repository. Only a run that ends in SIGNOFF PASS is signed off. What is still unmet is listed in
`signoff/pending`, which every CI run prints.

Two commands cover the set-up. The first converts a DC input of 0.6 FS on transistors at the typical
corner and prints the mean code (`DC_FS` and `CORNER` can be set):

    make convert

The second runs the unit tests and the whole sign-off (`signoff run` on every configuration in
`signoff/`: `gavia.toml` for the whole modulator, `ota1.toml`, `ota2.toml`, `dac1.toml` and `comparator.toml` for the drawn blocks), and
is the command that CI runs:

    make check

Other targets: `make coefficients` refits the DAC2 current and R2 at tt and rewrites
`circuit/loop_coefficients.spice`, `make logic-bench` runs the logic testbench and the reset test in
Icarus, `make logic-power` synthesises the logic and reports its power from OpenSTA, `make noise` runs
the .noise bench of the first integrator, and `make plots` redraws `doc/impulse_response.png` (a
generated file, drawn by `gavia/plots.py`) from the last runs of `make coefficients`. `make layout`
draws OTA1, OTA2, DAC1 and the comparator, each with its own script in `layout/`, `make extracted`
extracts them and merges their fingers (`gavia/fingers.py`), and `make layout-pictures` redraws
`doc/ota1_layout.png`, `doc/ota2_layout.png`, `doc/dac1_layout.png` and `doc/comparator_layout.png`
(generated files). `make flow` takes the logic through the stock OpenROAD flow
and prints its violations and slack. `python3 -m gavia.plots sndr RUNS TITLE` redraws
`doc/sndr_level.png` (generated) from the run folders of the model bench. Three targets run
outside CI from `bench/outside_ci.toml`: `make track` starts the whole circuit at code 32 with CALEN
low, raises CALEN after reset and converts +0.6 FS at slow_cold and fast_hot, `make overload` takes the
whole circuit at tt through 64 clocks at 1.2 FS and a step back to 0.6 FS and reads OVL and the 128
codes after 16 clocks (about 20 minutes of one core), and `make cross` runs the block benches at the
crossed corners of the specification's ranges. `make spectrum`, also outside CI,
runs the whole circuit at tt for 2,048 codes with a -3 dBFS tone four times with four noise seeds (four
ngspice runs in parallel, about two to three hours of one core each), runs the model bench at tt
beside them, prints both spectra's figures (`gavia/spectrum.py`) into `build/spectrum/figures.txt` and
redraws `doc/tone_spectrum.png` (generated). Every target that runs Python first installs the pinned
packages of `requirements.txt`, once.

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuit/` | one SPICE subcircuit a block; leaves are cells of `signoff/gavia.toml`, parents are included by the benches |
| `layout/` | one klayout.db script a drawn block (OTA1, OTA2, DAC1, comparator) and the module they share |
| `bench/` | ngspice testbenches, one a figure group, and the configuration of the runs outside CI |
| `logic/` | SystemVerilog logic, its d_cosim wrapper, testbenches, their shared loop and replica models, power scripts and the stock-flow script |
| `gavia/` | Python: the error-and-noise model and its block runs, coefficient fit, deck runner, power sum, finger merge of extracted netlists |
| `tests/` | pytest; `tests/cases/` holds inputs written here |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | datasheet, design review and design notes |

Python packages are pinned in `requirements.txt`. The tools (ngspice 45 with d_cosim, Icarus Verilog,
Yosys, OpenSTA, OpenROAD with OpenROAD-flow-scripts under `FLOW_HOME`, KLayout, Magic, netgen and the
IHP SG13G2 PDK under `PDK_ROOT`) come with the machine.
