# GAVIA datasheet

GAVIA is a second-order continuous-time sigma-delta modulator for sensing core-rail droop. It
converts a differential input of up to 1 Vppd into a 2-bit code at 32 MHz. The loop filter is a chain
of two active-RC integrators with return-to-zero feedback from two current-steering DACs. DAC1 drives
the first summing node from 0.10T to 0.75T and DAC2 the second from 0.10T to 0.85T. R2 and DAC2's unit
current are fitted by least squares, so that the loop answers one DAC pulse with the samples 2, 3 and 4
of the prototype NTF (1 - z^-1)^2. The integrator capacitors are 6-bit banks, and their code is found
after every reset by charging a replica bank with a copy of the reference current.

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
| CALEN | in | high: calibrate after reset; low: use RCTRIM |
| RCTRIM[5:0] | in | capacitor code when CALEN is low (32 is nominal) |
| TEST | in | starts the production test |
| SCLK | in | shift clock of the test result |
| DOUT[1:0], DCLK | out | code in offset binary (00, 01, 10, 11 for -3, -1, +1, +3), valid at the rising edge of DCLK |
| SDO, PASS, TDONE | out | test sums, verdict and calibrated code |

The code is the count of thermometer ones from three comparators with thresholds at -120, 0 and
+120 mV at the second integrator output. A mean code of +3 is +1 FS, so the mean code is
3 (INP - INN) / 0.5 V.

## Timing

CLK20 is divided by 20 in a Johnson counter. Only the counter and the phase registers run at 640 MHz.

| Phase | High from | To | Use |
|---|---|---|---|
| CKQ | 0 | 0.50T | comparators decide on the rising edge |
| W1 | 0.10T | 0.75T | DAC1 window |
| W2 | 0.10T | 0.85T | DAC2 window |
| CHG | 0.05T | 0.85T | replica charge, in search clocks only |
| CRST | 0.05T | 0.85T | replica reset, in the clock before each charge |
| DCLK | 0.50T | T | output register and the logic at 32 MHz |

After RST_N rises, the integrators stay in reset while the search runs, two clocks a bit (reset with the
new trial code, then charge with the code held), then two more clocks. The 16 settling clocks of every
test are counted from the release of IRST.

## Production test

With TEST high the logic connects the divider taps at +0.4 FS, resets the integrators, waits 16 clocks
and sums 128 codes. It then does the same at -0.4 FS. Each sum must lie within 154 +- 9 (2.5 % FS of
128 x 3). SDO then shifts out SUM_P and SUM_N (10-bit two's complement, MSB first), PASS and the
calibrated code on the rising edges of SCLK, and TDONE is high.

## Performance

The results table of the README gives every figure at tt, slow_cold and fast_hot, from simulations of
the schematic. In short, the mean of 128 codes is within 0.63 % FS of a DC input at tt and within
1.15 % FS at every corner, and the loop-filter samples are within 0.53 % of peak of the prototype once
calibrated. The search finds code 32 at tt, 23 at slow_cold and 35 at fast_hot. Power at 1.2 V and
27 C is 2.46 mW, of which 1.01 mW is logic.

| Block | Supply current at tt |
|---|---|
| OTA1 | 589 uA |
| OTA2 | 466 uA |
| reference cell | 41 uA |
| quantizer (three comparators and the threshold string) | 43 uA |
| calibration cell | 35 uA |
| DAC1, DAC2 | about 24 uA, 17 uA |

These block currents come from the block benches at tt, simulated on the schematic. They are not a
breakdown of the whole-chip power run.

## Not yet characterised

See `signoff/pending` for every figure that is not met or not built. The error-and-noise model, the
drawn core, its extraction and the area are not done yet.
