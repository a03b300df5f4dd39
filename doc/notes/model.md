# Error-and-noise model

The model (`gavia/model.py`) steps the loop one clock at a time. Inside a clock the DAC currents are constant between window edges, so each segment between edges (0 to 0.10T, 0.10T to 0.75T, 0.75T to 0.85T and 0.85T to T for the nominal windows) is a linear system with an exact solution. The segment edges are taken from the two windows, so a moved window moves the segments with it. The quantizer samples V2 at every clock edge t = nT, and the latch holds that code for the DAC pulses of the clock that follows.

## Equations

Every quantity is differential. The differential current into a summing node is the difference of the two sides' currents, so an input ud through R1 per side gives ud/R1, and an ideal integrator's output moves by I/C per second. Both integrators invert. Each has a resistor R and capacitor C per side, an OTA with DC gain A0 and unity-gain angular frequency wu = 2 pi GBW, and an input-referred offset Vos that adds to the integrator's input. With vin the integrator's input, vx its summing node, vo its output and i the DAC current into the summing node:

    C d(vx - vo)/dt = (vin - vx)/R + i
    dvo/dt = -(wu/A0) vo - wu (vx + Vos)

Both vx and vo are states. With GBW infinite the OTA is static and the integrator has one state:

    vx = -vo/A0 - Vos
    dvo/dt = -((vin + Vos + vo/A0)/R + i) / (C (1 + 1/A0))

With A0 infinite as well, dvo/dt = -((vin + Vos)/R + i)/C. Both limits are taken exactly, not with a large number.

The first integrator has vin = u(t) and i = -L1(q) Iu1 during W1. The second has vin = V1 and i = +L2(q) Iu2 during W2. DAC1 thus sinks from its summing node and DAC2 sources into its own, and a positive code pulls V2 down in both paths, which makes the loop's feedback negative. L1 and L2 are the DAC levels of code q in units, and Iu1 and Iu2 are differential unit currents (twice the per-side figures).

Each segment of length h obeys dx/dt = A x + B w, with w = (u, i1, i2, 1). The segment map comes from one `scipy.linalg.expm` of an augmented matrix that carries the input as a quadratic through its values at the start, middle and end of the segment, so the input's integral is exact to fourth order. The segments compose into one affine map per clock:

    x(n+1) = P x(n) + G u(n) + D(q(n)) + noise and jitter terms

where u(n) holds the nine input samples of clock n. P, G and the four vectors D(q) are computed once per run, and the clock loop only multiplies a matrix of at most 4 x 4.

## Parameters

| Parameter | Meaning | Source |
|---|---|---|
| first, second: resistor, capacitor | R and C per side. C carries the calibration residual (C = Cnom (0.5 + code/64)) | R1 through the mux from a 50 ohm source and R2 from an op, both banks' capacitance by AC at the code that the calibration cell's search finds at the corner |
| dc_gain, unity_gain_hz | OTA gain and unity-gain frequency, loaded as in the loop | the ota1 and ota2 benches at the corner (worst of codes 8 and 60) |
| offset | integrator offset referred to its input (V) | zero: without mismatch both OTAs are symmetric |
| dac1, dac2: unit_current, levels | differential current of one unit, and the currents of codes -3, -1, +1, +3 in units | charge of one clock at each code into summing nodes held at 0.30 V and 0.60 V, with the reference cell. With ROT low, DAC1's even-order error is replaced by the DAC1 mismatch row's bound of 0.2 % of a unit, with the sign that costs most. With ROT high it is taken out, and the cells carry it |
| dac1: cells | current error of each of DAC1's three cells (fraction of a unit) | ROT high: the cell row's bound of +-0.3 % in the sign pattern that costs most. ROT low and the convert bench: zero |
| rotation | the ROT input | high for `sndr_db` and `sndr_ripple_db`, low for `sndr_rot_low_db` and the convert bench |
| window | DAC pulse in fractions of T | the nominal width (0.65T, 0.75T) centred on the charge's first moment in the same run |
| loop filter | R2 and DAC2's unit current | scaled so that the model's pulse responses at V2 match one clock of each DAC through the transistor integrators at the calibrated code (least squares over t = 1, 2, 3). DAC1's response is scaled through R2 and DAC2's through its current, so the first integrator's charge balance, which sets the mean code, is left as measured |
| thresholds | quantizer thresholds at V2, rising (V) | 0 and +-120 mV, each moved up by the quantizer rows' bound (12 mV outer, 6 mV middle) plus the comparator-offset row's bound (15 mV). Not simulated in the model's bench |
| noise_uv_rms | input-referred noise over 1 kHz to 500 kHz | the noise bench's .noise estimate at the corner, weighted by the share of the period in and between windows |
| jitter_s_rms | timing error of every DAC pulse edge | assumed 5 ps rms |
| ripple_volts, ripple_hz | supply ripple peak on AVDD and DVDD together, and its frequency | specification's 20 mVpp (10 mV peak) at 300 kHz |
| ripple_gain | input-referred differential V per V of supply | the locked PSRR row's bound of 40 dB. Without mismatch the first integrator rejects the ripple almost entirely, and the row holds 40 dB on its worst sample |
| dac1, dac2: supply_scale | change of each DAC's scale per volt of ripple peak, in phase with the ripple and a quarter period ahead of it | the ripple run of the model's bench at the corner (see Benches) |
| period, full_scale | T and the differential peak of full scale | 31.25 ns and 0.5 V |

`ideal_parameters()` gives R1 = 20 kOhm, C1 = 4.7 pF, C2 = 2 pF and Iu1 = 0.5 V/(3 x 0.65 x R1) = 12.82 uA, so that the input current balances DAC1's mean current at full scale. R2 and Iu2 follow from the ideal fit (k1 = 1.538, k2 = 1.900). A unit DAC1 pulse gives (Iu1 T/C1)(T/(R2 C2)) times the normalised double integral of the pulse at V2, and a unit DAC2 pulse moves V2 by Iu2 T/C2 times the normalised pulse width. The loop-filter samples are then -2, -3 and -4 units of 60 mV at t = 1, 2 and 3. This gives R2 = 14.43 kOhm and Iu2 = 7.296 uA (3.65 uA per side).

Noise enters as one Gaussian sample per clock added to the input and held over the clock. Its sigma is noise_uv_rms x sqrt(fs/(2 x 499 kHz)), so that the sequence has the stated rms over 1 kHz to 500 kHz. Each of the four DAC edges of a clock gets its own timing error, and the charge error (current times timing error, lost at a late opening edge and gained at a late closing edge) is injected at the edge and carried to the end of the clock. The ripple adds ripple_gain x ripple_volts x sin(2 pi ripple_hz t) to the input, and it scales each DAC's pulses of clock n by 1 + ripple_volts (p sin(2 pi ripple_hz t) + q cos(2 pi ripple_hz t)), with (p, q) its supply_scale and t the middle of its window. Because the loop divides the input by DAC1's scale, a change m of that scale gives a -3 dBFS tone two sidebands of m/2 of the tone at the tone's frequency plus and minus ripple_hz (`tests/test_model.py`). Noise and jitter are seeded separately from the run's seed.

A finite GBW shortens the loop-filter samples even where the integrator settles, because the summing node then rises by i/(C wu) during a pulse and a share 1/(1 + wu R C) of the DAC charge leaves through the integrator's own input resistor. At 80 MHz this is 6.4 % in the second integrator. With a DC gain of 55 dB and 80 MHz in both OTAs and the ideal R2 and Iu2, the samples are 1.74, 2.65 and 3.56 units against 2, 3 and 4, so R2 and Iu2 must come from the fit to the transistor integrators at the corner, as `make coefficients` does.

Not modelled: OTA slew and second poles, the summing nodes' own capacitance, DAC pulse edges slower than a step, comparator delay and metastability, and any nonlinearity other than the DAC levels.

## DAC1 cells and rotation

DAC1 has three cells, and each cell sends its current positive or negative in every window. A code sends n = (code + 3)/2 cells positive. With ROT low the order is static, and cell c goes positive when thermometer line T_c is high (T0 for n >= 1, T1 for n >= 2, T2 for n = 3). With ROT high the n cells start at a pointer p, and p becomes (p + n) mod 3 for the next window. The model keeps the pointer in its clock loop, and the logic's pointer moves at the closing edge of W2, so in both the pointer of clock n is the one left by the code of clock n - 1.

A cell with error e adds +e units when it goes positive and -e when it goes negative. DAC1's level in a clock is therefore the code's entry of `levels` plus the sum of +-e over the three cells, which depends on the set of positive cells and not only on the code. The clock map keeps its form, and only the DAC1 vector D(q) becomes a table over pointer and code (3 x 4 entries) computed once per run. The jitter terms take the same level. With the static order the cells give the levels of `static_levels()`:

| Code | Positive cells (static) | Level error |
|---|---|---|
| -3 | none | -(e0 + e1 + e2) |
| -1 | 0 | e0 - e1 - e2 |
| +1 | 0, 1 | e0 + e1 - e2 |
| +3 | 0, 1, 2 | e0 + e1 + e2 |

The even-order error, the mean of the level errors at codes +1 and -1, is then e0 - e2, the difference between the first and last cells. A run with ROT low and cell errors gives exactly the codes and states of a run with those static levels (`tests/test_model.py`). DAC2 keeps the static order in both modes, and its cells default to zero. A State carries the pointer beside the code, and a Record holds the pointer of every clock.

The figures below come from `ideal_parameters()`, a -3 dBFS tone and 65,536 clocks, with the cells at +0.3, 0 and -0.3 % of a unit (`tests/test_model.py`).

| Case | SNDR (model) | Reference |
|---|---|---|
| ideal blocks | 69.1 dB | |
| ROT high | 68.9 dB | within 0.5 dB of the ideal blocks |
| ROT low | 62.4 dB | discrete-time loop with NTF (1 - z^-1)^2 whose feedback carries each code's static level error, 62.4 dB |

With ROT low these cells are an even-order error of 0.6 %. With ROT high the eight sign patterns of +-0.3 % at 2^16 clocks gave 68.6 to 69.3 dB, the scatter of one run to the next.

## Spectrum and figures

`tone()` places a coherent sine on the odd FFT bin nearest to 100 kHz (bin 205, 100.1 kHz, at 65,536 clocks), so its second, third and fourth harmonics lie in band. `sndr_db()` applies a Hann window and sums the signal over its bin and two on each side. Noise is summed over the band up to 500 kHz without bins 0 to 2 (DC), and harmonics count as distortion. The dynamic range is the level range from the 0 dB SNDR point to the level of the peak SNDR, with the 0 dB point extrapolated at 1 dB per dB from the levels at least 20 dB below that peak.

The figures below are from the model with `ideal_parameters()`, a -3 dBFS tone and 65,536 clocks with seed 1, as measured by `tests/test_model.py`.

| Case | SNDR (model) | Reference |
|---|---|---|
| ideal blocks | 69.1 dB | discrete-time loop with NTF (1 - z^-1)^2 in the test, 69.1 dB. Architecture, 69.0 dB |
| DAC1 even-order error 0.25 % | 67.0 dB | ideal run plus the in-band power of e x [q = +-1], 66.9 dB. Architecture, 67.1 dB |
| DAC1 even-order error 0.5 % | 63.5 dB | same calculation, 63.4 dB. Architecture, 63.8 dB |
| DAC2 unit current doubled | 57.4 dB | discrete-time loop with the doubled DAC2 sample, 57.1 dB. Architecture, about 58 dB |

The even-order cases are allowed 0.5 dB from the direct calculation, because the calculation takes the codes of the run without the error and leaves out the cross term of the two noises, and because a noise sum over about 1,000 bins scatters by about 0.2 dB between runs.

With ideal blocks and the same tone, V1 stays within 5.14 units of 55.4 mV (0.285 V) and V2 within 5.26 units of 60 mV (0.316 V). From reset at +0.6 FS (0.3 V) the 128 codes after 16 settling clocks sum to 230, as in the architecture.

`model_sndr()` for 65,536 clocks took 0.15 s of CPU with ideal blocks and 0.52 s with two-state OTAs, noise and jitter (one core).

## Whole-circuit spectrum

`python3 -m gavia.spectrum FILE... --blocks FOLDER` compares the whole circuit's output spectrum with the model's. Each FILE is one record of a whole-circuit run at tt with ROT high and a -3 dBFS tone on bin 7 of 2,048 (109.4 kHz), taken after 16 settling clocks: one code (-3, -1, +1 or +3) a line, exactly 2,048 lines. FOLDER is a model bench run at tt, either the folder of its `command.log` or the output folder of `signoff sim`. A missing or unreadable file, a garbled line, a record of another length and a run without one of its block figures are errors, and the command then exits with 1.

The model runs the same record length, tone and bin over 16 seeds, from reset with the same 16 settling clocks. It takes the block figures of the model bench run with nominal thresholds and DAC1 levels, the cells at zero, ROT high, no jitter and no ripple, and the deck's seeded input noise of 400 uV a clock (70.64 uV in 1 kHz to 500 kHz). Both sources print:

| Figure | Meaning |
|---|---|
| `records`, `model_seeds` | records read, model runs |
| `SOURCE_sndr_mean_db`, `SOURCE_sndr_min_db`, `SOURCE_sndr_max_db` | SNDR of each record as `sndr_db()` measures it: mean, lowest and highest |
| `SOURCE_hd2_db`, `SOURCE_hd3_db` | second and third harmonic (219 and 328 kHz) over the averaged in-band floor per bin |
| `SOURCE_hd2_dbfs`, `SOURCE_hd3_dbfs` | the same harmonics in dBFS |

SOURCE is `transistor` or `model`. The harmonics are read from the periodograms of the records averaged, with the window of `sndr_db()`. A harmonic's power is summed over its bin and two on each side, and the floor is the mean over the band's bins without DC (bins 0 to 2), the signal and the in-band harmonics (bins 14, 21 and 28), which at 2,048 codes leaves ten bins. A harmonic buried in the noise therefore reads the noise of its five bins, about 7 dB where the shaped noise equals the band's mean and less below it: on records of the model at tt, which has no distortion beyond DAC1's measured levels, the second harmonic read 1 to 2 dB and the third about 8 dB.

`python3 -m gavia.plots tone_spectrum SOURCE FOLDER FILE...` draws both averaged periodograms into `doc/tone_spectrum.png`.

### First run of `make spectrum`
Four whole-circuit runs of f6d0ec8 at tt (extracted OTA1 and DAC1, the rest schematic, ROT high, CALEN high, noise seeds 1 to 4) each took about 2 h 40 min of one core while the machine ran eight jobs for the first 40 minutes and four after, and the model bench run beside them landed on code 31 (the search before the fix above). The measurement printed:

| Figure | transistors, 4 records | model, 16 seeds |
|---|---|---|
| SNDR mean (dB) | 65.66 | 66.77 |
| SNDR lowest / highest (dB) | 64.19 / 66.94 | 64.52 / 71.17 |
| second / third harmonic over the floor (dB) | 5.4 / 5.3 | 2.5 / 7.4 |
| second / third harmonic (dBFS) | -77.5 / -77.6 | -80.9 / -76.0 |

The mean gap is 1.11 dB, over the 1 dB that the design allows, and neither harmonic stands 6 dB above the model's. The records' SNDRs have a standard deviation of 1.13 dB, so the mean of four is good to about 0.6 dB. A look outside the make target (the same records, the model over 64 seeds) gave a model mean of 66.57 dB on the f6d0ec8 blocks and 66.62 dB on the blocks of the corrected search at code 32 (model bench run on 1d6f4d2), gaps of 0.91 and 0.96 dB, and 2 and 1 of 16 groups of four model seeds averaged at or below the transistors' 65.66 dB. The gap is therefore about 1.6 standard errors from zero and not proven, but it has a shape. Against the 64-seed model the averaged transistor spectrum carries the same signal power (62.51 dB in both), 0.7 dB more noise in the top third of the band (bins 21 to 32), where the shaped quantization noise dominates, about 2.5 dB more in bins 3 to 16 (flat, bin by bin), where the model's floor is the deck's input noise, a second harmonic 5.5 dB above the model's bin 14, and much more power in bins 0 and 1 (+14 and +8 dB), which the SNDR leaves out, from a drift slower than the record. A flat excess at low frequencies acts like an input-referred white source of about 60 uV in band beside the deck's 70.6 uV. The model has no such source. The transient solver's charge error at reltol 1e-3 would act so (0.07 % of full scale a clock would do), and so would any clock-to-clock error in DAC1's charge; neither was tested, because a run at a tighter tolerance costs several CPU-hours. The gap was listed then (spectrum_gap).

The run of `make spectrum` on 8629d48 (drawn OTA2 and comparator, OTA2's 170 uA tail, the quantizer idle in reset, DAC2's shorter sink switches and the loop coefficients fitted again) gave a transistor mean of 66.64 dB (65.71 to 67.63) over its four records and a model mean of 66.64 dB (62.77 to 68.16) over 16 seeds, so the gap is gone within the mean of four records' spread of about 0.5 dB. The transistor records' second and third harmonics read -77.7 and -75.8 dBFS (5.7 and 7.6 dB over the floor per bin). Which of the changes closed the gap was not separated, and the causes named above were not tested.

## Agreement runs

`simulate()` and `mean_code()` take a start state (V1, V2 and the code that the latch holds after the edge), so a run can begin from the transistor run's integrator outputs and latch state at clock 16. The first clock's DAC pulses then use that code, whatever the model's own thresholds would decide. From reset the start state is (0, 0, +1), the latches' preset code, and `mean_code()` drops 16 settling clocks before its window.

With ideal integrators the charge on C1 gives the sum of the codes of clocks m to n - 1 exactly:

    sum q = (n - m) u + (V1(n) - V1(m)) / unit_v1

where u is the input in code units (3 ud / 0.5 V) and unit_v1 = Iu1 x 0.65T / C1 is the V1 step of one DAC1 unit (55.4 mV). This is the end-state correction that the agreement row prints beside the difference of the means.

## Benches

Two command benches of `signoff/gavia.toml` run the model, both through `gavia/model_bench.py`, which composes each block deck with sign-off's header and netlist for the corner (so the drawn OTA1 and DAC1 enter as extracted) and fails on any ngspice error, missing or garbled figure.

The `model` bench runs the calibration cell's search (`bench/rccal.sp`), the input resistors and banks at the code found (`bench/model/passives.sp`), one clock of each DAC level into held summing nodes (`bench/model/dacs.sp`), both DACs' full-scale charge under the supply ripple (`bench/model/ripple.sp`), one clock of each DAC through the open-loop transistor integrators (`bench/model/pulses.sp`), and the ota1, ota2 and noise benches. It prints the block figures it used, then the model's figures:

| Figures | Mode and parameters | Clocks |
|---|---|---|
| `search_PATTERN_db` (PATTERN as ppm for +, +, -), `cell0_pct` to `cell2_pct` | ROT high, each of the eight sign patterns of the cells at +-0.3 %, one seed, and the pattern with the lowest SNDR | 2^16 |
| `sndr_db`, `sndr_ripple_db` | ROT high, cells in that pattern, without and with 20 mVpp ripple at 300 kHz | 2^18 |
| `even_order_pct`, `sndr_rot_low_db` | ROT low, DAC1's even-order error at the worse sign of its 0.2 % bound, cells at zero | 2^18, both signs |
| `idle_tone_NAME_db`, `idle_tone_NAME_khz` | ROT high, cells as for `sndr_db`, DC inputs of 0, 0.1, 1/3 and 0.5 FS (NAME 0, 0p1, 0p33, 0p5) | 2^18 after 256 |
| `sndr_at_LEVEL_dbfs`, `peak_sndr_db`, `dynamic_range_db` | ROT high, cells as for `sndr_db`, -60 to 0 dBFS in 6 dB steps, with the -3 dBFS point from `sndr_db` | 2^16 |

### DAC scale under ripple

The ripple run holds both summing nodes of each DAC at their common mode (0.30 V and 0.60 V) and puts 10 mV peak at 300 kHz on AVDD and DVDD together. VBP comes from the reference cell with VREF through 50 Ohm, the windows come through kit buffers (sg13g2_buf_4) on the rippled DVDD at the logic's timing, and the codes are +3 and -3 in turn. After 32 settling clocks the charge of each of 107 windows (one period of the ripple) is printed, and `gavia/supply_scale.py` fits it by least squares with a full scale and an offset, each with a part in phase and in quadrature with the ripple. The scale's part is printed as `dacN_ripple_scale_pct` (its size at 10 mV peak) and `dacN_ripple_scale_deg` (its phase against the supply's sine), and the model takes it as supply_scale. The offset's part is the additive term that the PSRR row bounds, and it is not printed. The run fails if a window is missing or not a number, if the fit leaves more than 1 % of full scale unexplained, or if its full scale stands more than 1 % from that of `bench/model/dacs.sp`.

A run of 214 windows at tt showed the scale term within 1 % of its final value from clock 32 on, and an AC run of the same cells agreed with the transient within 1 % and 1.3 degrees. On 80e6e0a the ripple run took 114, 117 and 145 s of one core at tt, slow_cold and fast_hot, beside other runs on the machine.

| Ripple run (model bench, CI run of 3070a8f, extracted DAC1) | tt | slow_cold | fast_hot |
|---|---|---|---|
| DAC1 scale change at 10 mV peak (%) and phase (deg) | 0.071, +32 | 0.068, +32 | 0.068, +26 |
| DAC2 scale change at 10 mV peak (%) and phase (deg) | 0.068, +9 | 0.089, +3 | 0.055, +12 |
| `sndr_ripple_db` (dB), against 61 | 62.35 | 62.52 | 62.58 |

Before the reference cell's cascode, DAC1's term was 0.100 to 0.107 % and the row missed with 60.40 dB at slow_cold; the cause and the fix are in the design notes on the DACs (DAC1 scale followed the supply ripple).

The rows sndr, sndr_ripple and sndr_stretch and the project's row sndr_margin (67 dB) read `sndr_db` and `sndr_ripple_db`, so they judge ROT high, the mode of the whole-circuit benches. ROT low keeps the figure of the first build, which `sndr_rot_low_db` reproduces to the last digit at the three corners.

Six seeds at 2^18 clocks spread over 0.25 dB, and at 2^16 clocks over 0.73 dB. The eight cell patterns differ by less than that, because rotation moves the cells' errors out of band: at tt the short runs spread from 65.84 to 66.48 dB, and the mean of four seeds at 2^18 clocks was 66.32 dB with the chosen pattern against 66.21 dB with every cell at zero. The search thus picks a draw rather than a pattern, and it is kept because it costs 6 s a corner. The block figures are printed to six digits, and a model rebuilt from them gives another draw of the same scatter (66.32 against the bench's 66.24 dB at tt with seed 1).

One corner took 156 to 162 s of one core (user time of `signoff sim`, two benches at a time on this machine), of which about 60 s is the model, against 125 s at tt before the rotation.

| Run (model bench, 3a1df0d at tt and fast_hot, 8049c67 at slow_cold) | tt | slow_cold | fast_hot |
|---|---|---|---|
| calibrated code | 31 | 23 | 33 |
| input noise, .noise estimate (uV) | 65.8 | 66.5 | 70.5 |
| costliest cell pattern (% of a unit) | -0.3, -0.3, +0.3 | +0.3, +0.3, +0.3 | -0.3, +0.3, +0.3 |
| SNDR at -3 dBFS, ROT high (dB) | 66.24 | 66.33 | 65.92 |
| same with 20 mVpp ripple at 300 kHz (dB) | 64.73 | 64.86 | 64.63 |
| SNDR at -3 dBFS, ROT low, even-order error at the bound's worse sign (dB) | 65.55 (+0.2 %) | 65.54 (-0.2 %) | 65.34 (-0.2 %) |
| dynamic range, ROT high (dB) | 67.95 | 68.1 | 67.7 |
| strongest idle tone over the floor at 0, 0.1, 1/3, 0.5 FS (dB) | 8.9, 9.2, 11.2, 8.7 | 9.5, 9.3, 10.7, 10.2 | 9.8, 8.8, 10.2, 9.4 |
| with the planted DAC2 mirror fault, ROT low, b794cde (dB) | 52.8 | | |

The margin row misses at every corner, by 0.7 to 1.1 dB. At tt the mean of four seeds at 2^18 clocks was 66.3 dB with the bench's parameters, 67.7 dB without input noise, 67.0 dB with the input noise at 45 uV (the stretch noise row) and 66.6 dB at 55 uV. Jitter, the threshold bounds and the cells each moved it by less than the scatter. Without noise, jitter and bounds the transistor blocks give 68.1 dB against 69.1 dB for ideal blocks. The row therefore needs the input noise near 45 uV, or more from the loop itself.

`doc/sndr_level.png` and `doc/model_spectrum.png` were first drawn from these three runs (fast_hot for the spectrum) and are now drawn from the model bench runs of 1d6f4d2 (tt for the spectrum) (`python3 -m gavia.plots model_spectrum FOLDER SOURCE`, which rebuilds the model from the printed figures and runs 2^16 clocks at -3 dBFS with seed 1, giving 65.6 dB).

### Idle tones

Each idle-tone figure is the strongest in-band tone over the floor per bin around it. The record of 2^18 clocks is cut into eight records of 2^15 (977 Hz bins), whose Hann periodograms are averaged. A tone's power is summed over its bin and two on each side, and the floor is the mean of the bins within 16 of it, without those five, because the shaped noise rises by 40 dB a decade across the band. Tones within 5 kHz of DC are not resolved. A record without any tone reads its largest five-bin noise sum, 8 to 11 dB for white noise of the same length (`tests/test_spectrum.py`).

All twelve figures of the three corners lie within 8.7 to 11.2 dB, so no idle tone stands out of the noise at these inputs. Without input noise (a model run at tt outside the bench), 1/3 FS gave a tone 22.5 dB over the floor at 58 kHz with ROT high and 22.8 dB at 41 kHz with the cells at zero, so that tone belongs to the loop and not to the rotation. With ROT low the same input gave 36.4 dB at 132 kHz, and the other inputs stayed at or below 14.8 dB in the three cases.

The `convert` bench runs the whole circuit from reset (`bench/convert.sp`), then the resistors and banks at the capacitor code that the circuit holds at the first decision of the 128-code window, the DAC levels and both OTAs, and starts the model from the transistor run's V1, V2 and code at that decision. The search, the noise bench and the pulse responses are left out there, because the mean of 128 codes rests on the first integrator's charge balance: over 30 random start states and inputs at tt, the pulse-response fit moved the mean corrected for the end states by at most 0.011 % FS, though it changed the raw sum by one step of 2 codes in 8 of them, as any change to the loop can. The model's input noise is the deck's seeded 70 uV, its thresholds and ripple are nominal, not at their bounds, and its cells are at zero, where the pointer changes nothing. It prints the transistor figures, the model's mean code, `model_gap_fs_pct` (the agreement row) and `model_gap_state_fs_pct`, the gap corrected for the two end states with the relation in the previous section, which the project's row `model_terms` holds within 0.2 % FS.

| Run (model bench, b794cde) | tt | slow_cold | fast_hot |
|---|---|---|---|
| calibrated code | 31 | 23 | 33 |
| SNDR at -3 dBFS, DAC1 even-order error at the bound's worse sign (dB) | 65.55 | 65.54 | 65.34 |
| same with 20 mVpp ripple at 300 kHz (dB) | 64.15 | 64.44 | 64.04 |
| dynamic range (dB) | 67.1 | 67.5 | 67.2 |
| with the planted DAC2 mirror fault (dB) | 52.8 | | |

The calibration cell's search, run on its own in the model's bench, lands on codes 31, 23 and 33, while the whole circuit's search and tracking hold 32, 23 and 35 at the same corners (convert runs of the two-core CI run on 3a29cd7). The model's loop filter is fitted at its own code, so its time constant differs from the circuit's by up to two steps (3 %) at fast_hot. The cause is traced below (search in the model's bench). `python3 -m gavia.model_bench --code-step --seeds 16` (outside CI, run with sign-off's header, netlist and spiceinit of a model bench run) reruns the passives and pulse responses one code either side of the search's and gives the mean SNDR over 16 seeds at 2^18 clocks, with the same cell pattern and even-order sign at the three codes. The standard error of a difference between two codes is about 0.04 dB.

| Code step (a8ceee8, blocks rerun by the command) | code - 1 | code | code + 1 |
|---|---|---|---|
| tt, codes 30, 31, 32: ROT high (dB) | 66.15 | 66.28 | 66.29 |
| tt, ROT low at the even-order bound (dB) | 65.55 | 65.64 | 65.56 |
| fast_hot, codes 32, 33, 34: ROT high (dB) | 65.96 | 65.98 | 66.08 |
| fast_hot, ROT low at the even-order bound (dB) | 65.23 | 65.29 | 65.30 |

The step toward the circuit's code moved the SNDR by +0.01 dB (ROT high) and -0.08 dB (ROT low) at tt, and by +0.10 and +0.01 dB at fast_hot. The step away from it moved it by -0.13 and -0.09 dB at tt and by -0.02 and -0.06 dB at fast_hot. One step therefore stays within 0.1 dB toward the circuit's code, but not in every direction (0.13 dB at most), and with ROT high the figure rises with the code at both corners, so the model at the search's code reads no higher than at the circuit's. The second step at fast_hot, from 34 to 35, was not run. Each run took 500 to 550 s of one core.

The fault figure is from one run at tt with the patch applied to a copy. The architecture expected about 58 dB for the ideal loop, and the model with ideal blocks and DAC2 doubled gives 57.4 dB (`tests/test_model.py`). The further loss with the transistor blocks was not traced.

Convert runs at +0.6 FS on f97ce4c (extracted OTA1 and DAC1): at tt the transistors and the model both summed 232 codes, with 0.037 % FS left after the end-state correction; at fast_hot both summed 230, with 0.019 % FS.

The first agreement run found the model's gain 0.6 % above the transistors' after the end-state correction. The whole-circuit decks then carried a shunt of 10 nA/V on every node for KLU's operating point, which moved DAC1's source gate by 1 mV and raised its current by 0.6 %. The shunt is now 0.1 nA/V, and every whole-circuit deck still reaches its operating point at the three corners, some through the transient fallback.

## Search in the model's bench
The model's bench found its code with `bench/rccal.sp`, whose comparator clock ran free at 32 MHz. Its falling edge at 1.5T, in the middle of the replica's charge, kicked the replica plate, which a current source charges and nothing restores, so the plate ended the charge a little high and the search a step or two low. In the product CKC is CKQ gated by the logic's compare window and pulses only in the decision period. Copies of the bench's run at each corner (same header and cells as the model bench run of make spectrum on f6d0ec8), with the clock as it was and with one pulse from 2T to 2.5T:

| Search code | tt | slow_cold | fast_hot |
|---|---|---|---|
| free-running clock, as before | 31 | 23 | 33 |
| clock pulsing only in the decision period, as CKC | 32 | 24 | 35 |
| whole circuit, search and tracking (CI run of 7c29804) | 32 | 23 | 35 |

The bench now clocks the comparator as CKC does, and the model runs at the circuit's own code at tt and fast_hot. At slow_cold, where the RC product puts the threshold at 23.7, the bench lands one step above the circuit. `python3 -m gavia.model_bench --code-step --seeds 16` on a copy of that run's slow_cold folder (sign-off's header and cells, 1d6f4d2) gave, for codes 23, 24 and 25, 66.69, 66.69 and 66.68 dB with ROT high and 65.93, 65.90 and 65.88 dB with ROT low at the even-order bound, so the step to the circuit's code moves the model's SNDR by 0.03 dB at most. `signoff sim signoff/gavia.toml model` on the changed bench (three corners, schematic of the blocks that are not drawn) gave 66.29, 66.73 and 66.38 dB with ROT high, against 66.42 dB at tt at code 31 on f6d0ec8.
