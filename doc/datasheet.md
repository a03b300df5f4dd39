# GAVIA datasheet

GAVIA is a second-order continuous-time sigma-delta modulator for sensing core-rail droop. It
converts a differential input of up to 1 Vppd into a 2-bit code at 32 MHz. The loop filter is a chain
of two active-RC integrators with return-to-zero feedback from two current-steering DACs. DAC1 drives
the first summing node from 0.10T to 0.75T and DAC2 the second from 0.10T to 0.85T. R2 and DAC2's unit
current are fitted by least squares, so that the loop answers one DAC pulse with the samples 2, 3 and 4
of the prototype NTF (1 - z^-1)^2. The integrator capacitors are 6-bit banks whose code is found after
reset by charging a replica bank with a copy of the reference current, and then tracked while the
modulator converts.

![loop-filter impulse](impulse_response.png)

## Pins

| Pin | Direction | Description |
|---|---|---|
| AVDD, AVSS | supply | analog supply, 1.08 to 1.32 V |
| DVDD | supply | logic and DAC drivers, equal to AVDD |
| INP, INN | in | signal, 0.30 V common mode, 0.5 V differential full scale, 20 kOhm per side |
| VREF | in | 0.60 V reference |
| CLK20 | in | 640 MHz clock, used by the logic only |
| RST_N | in | active-low reset |
| CALEN | in | high: calibrate after reset and track; low: use RCTRIM |
| RCTRIM[5:0] | in | capacitor code when CALEN is low (32 is nominal) |
| ROT | in | high: DAC1's cells taken in rotation; low: static order |
| TEST | in | starts the production test |
| SCLK | in | shift clock of the test result |
| DOUT[1:0], DCLK | out | code in offset binary (00, 01, 10, 11 for -3, -1, +1, +3), valid at the rising edge of DCLK |
| SDO, PASS, TDONE | out | test sums, verdict and the integrators' code |
| OVL | out | overload flag: high from a run of 32 equal full-scale codes until 128 clocks pass without one |

The code is the count of thermometer ones from three comparators with thresholds at -120, 0 and
+120 mV at the second integrator output. A mean code of +3 is +1 FS, so the mean code is
3 (INP - INN) / 0.5 V.

## Timing

CLK20 is divided by 20 in a Johnson counter. Only the counter and the phase registers run at 640 MHz.

| Phase | High from | To | Use |
|---|---|---|---|
| CKQ | 0 | 0.50T | quantizer comparators decide on the rising edge; held low in the periods that IRST holds shut |
| W1 | 0.10T | 0.75T | DAC1 window |
| W2 | 0.10T | 0.85T | DAC2 window |
| CRST | 0.05T | 0.85T | replica reset, in the period before each charge |
| CHG | 0.05T | 0.85T | replica charge (16 CLK20 periods) |
| CKC | 0 | 0.50T | calibration comparator, only in the period after a charge |
| DCLK | 0.50T | T | output register and the logic at 32 MHz |

The integrators' code reaches the banks as two lines a bit, connect and park, which change only at
ticks 18 and 19 of the 20 in a period, outside both DAC windows. A unit that changes over is open
for the one tick between them.

The DAC1 cell pointer changes only at tick 17 (0.85T), when W2 closes.

## Modes

**Calibration.** After RST_N rises with CALEN high, the integrators stay in reset while a binary
search runs on the replica's own code, two clocks a bit (reset with the new trial code, then charge
with the code held). The search ends on the largest code whose replica charge falls short of 25 ns,
and the integrators take the next code up. The 16 settling clocks of every test are counted from the
release of IRST.

**Tracking.** While the modulator converts with CALEN high, a check tries the integrators' code c and
then c - 1 on the replica. When c falls short of 25 ns the vote is c + 1, and when c - 1 already
reaches it the vote is c - 1. The integrators move one step after two agreeing checks in a row. One
check runs every 64 clocks, and every 4 clocks after CALEN rises until two checks in a row leave the
code where it is. Every capacitor unit out of use hangs between its integrator output and a park
level at the summing node's common mode (0.30 V and 0.60 V), so a move carries no charge into or out
of the integral.

**Override.** With CALEN low, RCTRIM[5:0] sets the code and the replica stays idle. CALEN rising while
the modulator converts starts tracking from the present code.

**DAC1 cell rotation.** With ROT high, a code k turns n = (k + 3)/2 of DAC1's three cells positive,
starting at a pointer p, and p becomes (p + n) mod 3 for the next window. A static error of one cell
then leaves the band with first-order shaping instead of making a second harmonic. The pointer is
cleared by RST_N and held at 0 while IRST keeps the windows shut. ROT passes two DCLK flip-flops,
and with ROT low the pointer stays at 0, so that cell c always takes thermometer line c. DAC2 is not
rotated. The performance and resolution figures below are taken with ROT high; ROT low is
characterised by DAC1's static mismatch row and by the model.

**Overload flag.** OVL rises, at a DCLK edge, when the integrators have run for 32 clocks in a row
with the same full-scale code (+3 or -3), and falls when 128 clocks have passed without such a run.
It resets nothing: an input at full scale gives an endless run of +3, which is the right reading, so
OVL only tells that the readings sat at the rail. Codes count only while IRST is low. A start from
reset with a DC input near full scale can raise it once: in the logic testbench's prototype loop,
-0.95 FS from empty integrators gives a first run of 32 codes, while no run reaches 32 once the loop
has settled at +-0.95 FS or with a -1 dBFS tone.

In the whole circuit at tt (`make overload` on 002a25b, outside CI), 64 clocks at 1.2 FS raised OVL
34 clocks after the release, and after a step back to 0.6 FS it fell 149 clocks later while the 128
codes read from 16 clocks after the step were within 0.42 % FS of the input.

**Production test.** With TEST high the logic connects the divider taps at +0.4 FS, resets the
integrators, waits 4 clocks and sums 128 codes. It then does the same at -0.4 FS. Each sum must lie
within 154 +- 9 (2.5 % FS of 128 x 3). SDO then shifts out SUM_P and SUM_N (10-bit two's complement,
MSB first), PASS and the integrators' code on the rising edges of SCLK, and TDONE is high.

## Resistors

Every resistor is rsil except these, which are rppd:

| Resistor | Value | Reason |
|---|---|---|
| OTA1 and OTA2 common-mode sense | 150 kOhm a side | 10 mm of rsil at 0.5 um width |
| input mux divider | about 3 kOhm in three segments of 1 kOhm | the specification names an rppd divider |
| OTA bias reference in the reference cell | 19.3 kOhm | the OTAs' bias must hold over temperature, and rppd has the kit's smallest temperature coefficient (+170 ppm/K against rsil's +3100) |

## Layout

OTA1, OTA2, DAC1 and the comparator are drawn, each by its own script on the shared module `layout/common.py` (`layout/ota1.py`, `layout/ota2.py`, `layout/dac1.py`, `layout/comparator.py`), from the kit's PCells. The OTAs' input pairs and first-stage loads, DAC1's sources and sinks, and the comparator's input pairs and latch are in common centroid with dummies at the ends. One comparator cell serves the three quantizer comparators and the calibration comparator. Each block passes the kit's KLayout DRC deck and LVS in its own configuration, and its extracted netlist (Magic, capacitance only, fingers merged) stands in for the schematic in every bench of `signoff/gavia.toml`. The rest of the circuit is not drawn. Its area below is an estimate, not a layout: the sum of its device areas (gate, capacitor and resistor body areas, about 43,900 um2) times the ratio of drawn area to device area of OTA1 and DAC1 (3.3 for OTA1, 4.3 for DAC1 before its reference copy grew to 540 um by 18 um; OTA2 came out at 3.7). DAC1 carries its own copy of the reference current, 9,700 um2 of gate, which no other block needs.

| Block | Area (um2) | Source |
|---|---|---|
| OTA1 | 16,359 | drawn, bounding box (90.6 um by 180.6 um, `make layout`) |
| OTA2 | 16,496 | drawn, bounding box (93.0 um by 177.4 um, `make layout`) |
| DAC1 | 79,861 | drawn, bounding box (288.9 um by 276.4 um, `make layout`) |
| comparator, four instances | 4 x 4,160 | drawn, bounding box (42.0 um by 99.05 um, `make layout`) |
| DAC2, quantizer string, calibration cell, reference, mux, banks, bank drive | 145,000 to 189,000 | estimate |

![OTA1 layout](ota1_layout.png)
![OTA2 layout](ota2_layout.png)
![DAC1 layout](dac1_layout.png)
![Comparator layout](comparator_layout.png)

## Performance

Every figure is from the CI run of revision bc16981 (`signoff run signoff/gavia.toml`) at tt (1.2 V,
27 C), slow_cold (ss, 1.08 V, 0 C, slow passives) and fast_hot (ff, 1.32 V, 100 C, fast passives),
with ROT and CALEN high, OTA1, OTA2, DAC1 and the comparator as extracted from their layout (fingers
and resistor segments merged) and the rest of the circuit as schematic. The README's results table gives each row with its limit.

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| mean of 128 codes against DC input at -0.6 / 0 / +0.6 FS (% FS) | 0.42 / 0 / 0.10 | 1.15 / 0 / 0.63 | 1.46 / 0 / 1.46 |
| largest integrator output in that test (V differential) | 0.36 | 0.34 | 0.36 |
| loop-filter samples against 2, 3, 4 (% of peak) | 1.62 | 3.34 | 0.53 |
| calibrated capacitor code (whole circuit, production test) | 31 | 22 | 34 |
| input-referred noise in 1 kHz to 500 kHz (uV rms, .noise estimate, weighted between and inside W1) | 60.8 | 61.7 | 64.7 |
| DAC1 even-order error over 16 samples, Magic's netlist (% of a unit) | -0.00 to +0.19 | +0.01 to +0.24 | -0.02 to +0.17 |
| DAC1 cell errors over 16 samples, worst (% of a unit) | +0.13 | +0.16 | +0.12 |
| DAC1 gain error, nominal (%, Magic's netlist, DAC notes) | -0.88 | +0.51 | -2.79 |
| first-integrator PSRR at 300 kHz, worst of 16 samples (dB) | 79.3 | 78.8 | 76.8 |
| production test sums at +0.4 / -0.4 FS, PASS | 156 / -156, 1 | 152 / -152, 1 | 158 / -160, 1 |
| OTA1 gain / UGB / PM, worst of codes 8 and 60, loop filter's loads (dB / MHz / deg) | 77.1 / 101 / 72.2 | 76.3 / 98.6 / 76.4 | 70.0 / 100 / 66.2 |
| OTA2 the same | 62.4 / 118 / 79.0 | 60.5 / 113 / 82.6 | 62.3 / 110 / 76.9 |
| OTA1 / OTA2 common-mode loop PM, loop gain (deg) | 58.3 / 59.8 | 57.7 / 63.8 | 54.2 / 56.4 |
| OTA1 / OTA2 worst UGB over 1.08 and 1.32 V with 0 and 100 C (MHz) | 88.9 / 95.2 | 81.6 / 87.7 | 100 / 105 |

The OTAs are biased by the reference cell's second output VBO, a current of VREF over rppd, which
holds within about 10 % over temperature and the passives' corners, while the DACs, the quantizer
string and the calibration cell take VBP, VREF over rsil, which tracks the input resistors.

Power at 1.2 V and 27 C is 3.16 mW (CI run of bc16981): the analog supply from the transient at 0 FS
(2.06 mW) plus the logic from OpenSTA on the synthesised netlist with gate-level activity (1.09 mW).

| Block | Supply current at tt |
|---|---|
| OTA1 | 689 uA (on VBP; about 5 % more on VBO) |
| OTA2 | 644 uA (input pair 170 uA, common-mode amplifier 80 uA; about 5 % more on VBO) |
| quantizer (three comparators with their preamplifiers and the threshold string) | 77 uA |
| bank drive (park levels) | 20 uA |

The block currents come from the block benches at tt, OTA1, OTA2 and the comparators extracted (CI
run of 8629d48 for OTA1, OTA2 and the quantizer, an earlier revision's CI run for the bank drive).
The OTA benches no longer print their current, and since then the OTAs' bias line VBO carries 5 % more than VBP
at tt (5.20 against 4.96 uA a unit with the drain at 0.6 V, reference-cell bench in the CI run of 3070a8f). They are not a breakdown of the whole-chip power run.

The logic goes through the stock OpenROAD flow for the kit at 640 MHz with no routing, DRC or antenna
violation. With a 5 % derate its worst setup and hold slack are 0.052 and 0.287 ns at the slow Liberty
corner and 0.927 and 0.122 ns at the fast one (CI run of bc16981).

## Resolution

The resolution figures are from the error-and-noise model (`gavia/model.py`), whose parameters come
from block simulations at each corner that the model's bench runs through the same header and
netlist as sign-off (extracted OTA1, OTA2, DAC1 and comparator): the calibrated code, both input resistors and banks,
each DAC level's charge and pulse centre, each DAC's pulse through the transistor integrators, both
OTAs' gain and bandwidth, and the input-referred noise, which is an estimate from .noise. With ROT
high, DAC1's three cells are set at the +-0.3 % of a unit that their row allows, in the sign pattern
that costs most of the eight; the quantizer thresholds sit at the bounds of their rows plus one
comparator offset, and every DAC edge carries an assumed 5 ps rms of clock jitter. Supply ripple
enters twice: as an input term at the 40 dB of the first integrator's PSRR row, and as a change of
each DAC's scale, which a block run measures at the corner with the ripple on AVDD and DVDD. The
figures below are from the model bench in the CI run of bc16981, with a tone near 100 kHz.

| Figure (model) | tt | slow_cold | fast_hot |
|---|---|---|---|
| SNDR at -3 dBFS in 500 kHz, ROT high, cells at +-0.3 % (dB), against 64 | 66.71 | 67.14 | 66.85 |
| same with 20 mVpp of ripple at 300 kHz on AVDD and DVDD, at the input and on each DAC's scale (dB), against 61 | 62.44 | 62.46 | 62.54 |
| DAC1's change of scale under that ripple (%) | 0.071 | 0.068 | 0.068 |
| SNDR at -3 dBFS, ROT low, DAC1 even-order error at its 0.2 % bound (dB) | 65.90 | 66.10 | 65.73 |
| dynamic range (dB) | 68.3 | 68.4 | 68.1 |
| capacitor code of the model's search | 32 | 23 | 35 |
| input-referred noise used (uV rms, .noise estimate, weighted between and inside W1) | 60.8 | 61.7 | 64.7 |

The SNDR at -3 dBFS is from 2^18 clocks, where six seeds spread over 0.25 dB, and the sweep in the
CI run from 2^16 clocks (at tt from -60 to -3 dBFS: 10.9, 17.4, 23.0, 29.4, 35.8, 41.5, 47.1, 53.8,
59.5, 64.6 and 66.7 dB in 6 dB steps). At 0 dBFS the 2-bit loop overloads and the SNDR falls to 33 to
45 dB. The design aims at
67 dB (3 dB over the specification) with ROT high and the cells at their bound, holds it at
slow_cold and misses it by 0.29 and 0.15 dB at tt and fast_hot; the stretch figure of 68 dB is not reached either. With ideal blocks the loop gives 69.1 dB
at 2^18 clocks; the input-referred noise takes most of the difference (`signoff/pending`,
sndr_margin).

Idle tones with ROT high and the cells at their bound, as the strongest in-band tone over the floor
per bin around it (dB), from the same runs; a record of white noise of the same length reads 8 to
11 dB:

| DC input (FS) | 0 | 0.1 | 1/3 | 0.5 |
|---|---|---|---|---|
| tt | 9.2 | 8.9 | 14.1 (4.9 kHz) | 8.9 |
| slow_cold | 8.5 | 9.3 | 10.1 | 8.9 |
| fast_hot | 9.0 | 8.9 | 15.9 (419 kHz) | 9.8 |

![SNDR against input level](sndr_level.png)

The plot of SNDR against level above and the model's output spectrum at -3 dBFS at tt below are
drawn from the model bench runs of 1d6f4d2, before OTA2's change, which gave the same figures as the
CI run of 133bb9c (`python3 -m gavia.plots sndr` and `model_spectrum`; the spectrum from 2^16 clocks
with seed 1). They were not redrawn from the runs of 8629d48, 2e26591, 3070a8f and bc16981. The SNDR at -3 dBFS of 8629d48 differs from 133bb9c's by at most 0.29 dB, that of 2e26591 from 8629d48's by at most 0.27 dB, that of 3070a8f from 2e26591's by at most 0.34 dB, and that of bc16981 from 3070a8f's by at most 0.15 dB.

![model spectrum](model_spectrum.png)

### On transistors

`make spectrum` (outside CI) ran the whole circuit of 3070a8f (before the substrate tap in OTA2's input pair; not run again since) at tt, ROT high, OTA1, OTA2, DAC1 and
the comparator extracted and the rest schematic, for 2,048 codes after 16 settling clocks with a
-3 dBFS tone at 109.4 kHz and seeded input noise, four times with four noise seeds, and the model under
the same conditions over 16 seeds. The transistor records gave a mean SNDR of 66.90 dB (65.75 to
68.60), the model 67.44 dB (64.52 to 69.46). The second and third harmonics of the transistor records
sit at -78.9 and -75.3 dBFS, 6.6 and 10.2 dB over the floor per bin.

![transistor and model spectra](tone_spectrum.png)

## Not yet characterised

See `signoff/pending` for every figure that is not met. The SNDR with ROT high and the cells at their
bound misses the design's own 67 dB by 0.17 and 0.30 dB at tt and fast_hot; the DAC1 even-order row
misses at 1 of 48 samples on the drawn block; and at crossings of the specification's ranges outside the locked
corners OTA1's bandwidth and the quantizer's lower threshold miss at one crossing each, and the noise
holds without the 10 uV of spare that the design aims at (README, crossed corners).
The circuit beyond OTA1, OTA2, DAC1 and the comparator is not drawn.
