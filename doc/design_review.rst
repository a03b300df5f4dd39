Design review
=============

The first revision of the GAVIA architecture was reviewed before design work by reviewers who had no
part in it. They worked concrete cases through it by hand and with short behavioural checks of the
ideal loop. A second reading of the architecture added cases S1 to S4. Each finding is listed with the case that fails, its severity, the fix taken
and the run that covers it. No limit was eased for any of them.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Thresholds taken from a ladder off VREF sit below the signal common mode, so +-120 mV acts as 30
       to 100 mV and SQNR drops by 10 dB.
     - misses SNDR and swing
     - An rsil string fed by a copy of Iref gives taps at 0.66, 0.60 and 0.54 V, ratiometric to VREF.
     - ``bench/quantizer.sp`` at each corner, ``convert_swing``
   * - R2
     - With fast passives at 0 C the time constant falls to 0.709 of nominal and the loop is unstable.
     - blocks the design
     - On-chip calibration (rccal) with a replica bank and a binary search after reset. RCTRIM stays as
       an override.
     - ``loop_filter`` at every corner, logic bench calibration cases
   * - R3
     - Integrators without a defined start state leave the 128-code mean 1.15 % FS wrong, and a noiseless
       simulation at 0 FS can sit metastable.
     - misses ``convert_tt``
     - Reset switches zero the differential state of both integrators, the latches are preset to +1,
       settling is counted from the release of IRST, and the benches add seeded input noise.
     - ``convert`` at -0.6, 0 and +0.6 FS
   * - R4
     - The production-test datapath cannot close timing at 640 MHz and draws too much power there.
     - misses slack and power margin
     - Only the Johnson counter and the phase registers run at 640 MHz. The rest runs on DCLK.
     - ``power``; the flow rows (``flow`` bench, stock OpenROAD flow at 640 MHz)
   * - R5
     - Short NMOS switches at 0.60 V have no gate drive at slow_cold.
     - misses ``loop_filter`` and ``convert``
     - Long-channel transmission gates at 0.60 V, input switches at the summing-node end, and a replica
       switch in series with Rref.
     - ``bench/capbank.sp`` at each corner, ``convert``
   * - R6
     - Code 32 was not the nominal capacitance, so the default code missed by 8.8 % of peak.
     - misses ``loop_filter_tt``
     - C = Cnom (0.5 + code/64).
     - ``loop_filter_tt`` with calibration, ``loop_filter_code32`` with CALEN low at code 32
   * - R7
     - Model and transistor runs started from different states differ by two code steps in a fifth of
       the cases.
     - misses ``model_agreement``
     - The model starts its window from the transistor run's state at clock 16.
     - ``model_agreement``, with the gap corrected for the end states printed beside it
   * - R8
     - DAC2's unit current counted the pulse width twice (4.9 uA in place of 3.65 uA).
     - sizing margin
     - Iu2 = 3.65 uA x (C2 / 2 pF).
     - ``tests/test_coefficients.py``, ``loop_filter_tt``
   * - R9
     - OTA1 at 0.45 mA gives about 44 degrees at 80 MHz into its real load.
     - misses ``ota1_ugb`` and ``ota1_pm``
     - OTA1 budgeted at 0.60 mA, OTA2 at 0.45 mA. The benches load each OTA with its capacitor and next
       stage.
     - ``ota1_*`` and ``ota2_*`` rows
   * - R10
     - A 640 MHz PULSE source puts 80 breakpoints into every clock, and the whole-circuit runs overrun.
     - CI time
     - CLK20 is an event-driven clock in the logic's own domain, only the phases cross into the analog
       solver, and every deck sets TMAX.
     - run times in the README
   * - S1
     - A code found on a hot die leaves the loop unstable after the die cools to 0 C without a reset
       (tau 0.747), and a code found cold gives tau 1.34 when hot.
     - blocks operation over 0 to 100 C
     - The replica keeps measuring while the modulator converts and the integrators' code is tracked
       (R13).
     - logic bench drift cases, ``logic_tracking``; ``make track``
   * - S2
     - Mismatch between DAC1's three cells (+-0.5 %) makes a second harmonic at -57.5 dBc, and no row sees
       it.
     - misses ``sndr``
     - DAC1 redesigned for an even-order sigma near 0.05 % (R11), and the model takes the row's
       bound with the sign that costs more.
     - ``dac1_even_order``; ``sndr``
   * - S3
     - With one bit a clock, the search changes the replica code in the middle of its charge, and the
       code ends at 15 or less at slow_cold.
     - misses ``loop_filter``
     - Two clocks a bit: the code changes while the replica is held in reset with CHG low, and the
       charge follows in the next clock with the code held.
     - logic bench (no code change while CHG is high, codes at six time constants), ``loop_filter``
   * - S4
     - Only one of OTA1's three figures would be checked after extraction.
     - misses the extracted OTA1 limits
     - The drawn OTA1 gets gain, bandwidth and phase margin as three binding rows of its analog
       configuration.
     - ``ota1_gain``, ``ota1_ugb`` and ``ota1_pm`` of ``signoff/ota1.toml`` on Magic's netlist; the
       locked OTA1 rows of ``signoff/gavia.toml`` on the merged extracted netlist

The first circuit was then read netlist by netlist, its DAC1 simulated over mismatch samples and its
whole-circuit deck timed, and the revised plan was reviewed once more. Findings R11 to R22 come from
that second review, and C1 to C4 from runs at the crossed corners of the specification's ranges
(``make cross``: ss, ff, fs and sf at 1.08 V and 100 C, ff at 1.32 V and 0 C, and slow transistors
with fast passives and the reverse).

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R11
     - DAC1's cell mismatch gave an even-order level error with a sigma of 0.69 % of a unit (worst
       -1.39 % of 16 samples), which costs the ideal loop 13 dB.
     - misses ``sndr``
     - PMOS-only steering over fixed sinks, 648 um2 per source half, sized for a sigma near 0.05 %.
     - ``dac1_even_order`` of ``signoff/dac1.toml``, 16 samples at every corner on Magic's netlist of
       the drawn DAC1 (missed at 2 of 48, listed in ``signoff/pending``); ``sndr`` takes the row's
       bound
   * - R12
     - DAC1's splitting cascodes gave 328 uV of flicker noise in band.
     - misses ``sndr``
     - No device splits DAC1 current. The noise bench weights the states inside and between windows
       and fails on a silent resistor.
     - ``noise``, ``noise_stretch`` (stretch, 45 uV, not met)
   * - R13
     - A code found at one temperature leaves the loop unstable or 4 dB short at the other end.
     - blocks operation over 0 to 100 C
     - Tracking: the replica checks codes c and c - 1 every 64 clocks (every 4 after CALEN rises),
       and the integrators move one step after two agreeing checks.
     - logic bench, ``logic_tracking``; ``make track``
   * - R14
     - CI would take over 200 CPU-minutes and not land on two cores.
     - blocks landing
     - Shared bank buffers, merged resistor segments, parked units with weak switches, the calibration
       comparator clocked only when it checks, a faster shift-out, TMAX in every deck.
     - CPU time of CI in the README
   * - R15
     - The PSRR bench biased the integrator from an ideal current source.
     - coverage of ``psrr``
     - The bench takes its bias from the reference cell and has DAC1 and the park levels in place.
     - ``psrr``
   * - R16
     - rppd stood where the specification names rsil.
     - deviation from the specification
     - rsil for every nulling and bias resistor. The OTAs' common-mode sense stays rppd (150 kOhm would
       be 10 mm of rsil), and the divider of the input mux is rppd as the specification names it.
     - datasheet
   * - R17
     - A bridged clock edge seemed to be seen twice by the logic.
     - hidden hazard
     - Traced: an adc_bridge puts out x between its thresholds and Verilog counts 0 to x and x to 1 as
       two rising edges. Clocks enter the logic from digital sources or single-threshold bridges.
     - ``tests/cases/bridged_clock.sp``, design note on cosimulation
   * - R18
     - A code change stranded charge, and the carry 32 to 31 halved the integrator states.
     - misses ``sndr`` and ``convert_tt`` in operation
     - Units out of use hang between the output and a park level and are switched break-before-make
       at one tick outside the windows.
     - ``carry_first``, ``carry_second``; logic bench bank-line checks
   * - R19
     - A sizing rule of 0.1 % per device holds 0.2 % on all 16 samples only about half the time.
     - misses the DAC1 row
     - Sized for an even-order sigma of about 0.05 %.
     - ``dac1_even_order``
   * - R20
     - DAC1's sink had no headroom for a low gm/ID.
     - misses the DAC1 row and ``sndr``
     - The sinks are fixed and carry no code-dependent current, so only the PMOS halves are matched.
     - ``dac1_even_order``, ``noise``
   * - R21
     - A check every 4 clocks adds edges to every whole-circuit clock.
     - CPU budget
     - One check every 64 clocks in steady operation, and the calibration comparator is clocked only in
       checks.
     - CPU time of CI in the README
   * - R22
     - The agreement row has little room for the model's own error.
     - misses ``model_agreement``
     - The model's gain and offset terms are right within 0.2 % FS. The first agreement run found
       them 0.6 % off, from the 10 nA/V node shunt of the whole-circuit decks, now 0.1 nA/V.
     - ``model_terms`` (the gap corrected for the end states), ``model_agreement``
   * - C1
     - Input-referred noise reaches 80.9 uV at slow transistors and slow passives at 1.08 V and 100 C,
       and 80.3 uV at fast transistors with slow passives at 1.32 V and 100 C (last ``make cross``).
     - the project's noise row at crossed corners
     - DAC1's long copy of the reference current brought it to 75.8 and 74.8 uV there, inside the row
       (``make cross`` on 8629d48), but not with the 10 uV to spare that the design aims at.
     - ``noise``; ``make cross``; ``signoff/pending`` (cross_noise)
   * - C2
     - Tap loading reaches -0.33 % FS with slow transistors and fast passives at 0 C.
     - the project's tap rows at crossed corners
     - The rppd ladder at half its resistance (1 kOhm segments), so the rsil tap pair loads it by
       2.5 % and their drift apart moves the taps half as much. The inmux bench then reads -0.13 to
       +0.18 % FS at the seven crossings.
     - ``tap_loading``; ``make cross``
   * - C3
     - DAC2's drains move 72 mV between windows with slow transistors and fast passives at 0 C.
     - the project's return row at crossed corners
     - The switches on the sink drains see only the 0.6 V of the summing node as gate drive, so a drain
       cut off at the close of a window recovers slowly. They are now twice as wide, which gives
       39.8 mV at slow_cold and 51.9 mV at this crossing, still 1.9 mV over. Shorter switches
       (6 um by 0.3 um) give 37.0 mV at this crossing and 30.9 mV at slow_cold, with the loop
       coefficients fitted again for DAC2's faster return (quantizer notes).
     - ``dac2_return``; the dac bench at the seven crossings
   * - C4
     - The outer thresholds read 107.6 mV with slow transistors and fast passives at 0 C, 0.4 mV outside
       their window. OTA2 held 48.9 dB at fs, 1.08 V and 100 C before the second stage was cascoded;
       both OTAs then held at least 58.9 dB, 88.9 MHz and 63.5 degrees at every crossing (see C7 for
       the benches at code 60).
     - thresholds at crossed corners
     - OTAs mended. The threshold bench started each step from an operating point and missed the
       taps' recovery between clocks; it now bisects with the clock running, and reads +-116.5 mV at
       this crossing and 119.8 to 125.9 mV at the locked corners.
     - ``quantizer_upper``, ``quantizer_lower``; ``make cross``
   * - C5
     - The open-loop impulse bench finds no operating point at sf, 1.08 V and 100 C, and its transient
       fallback fails; the other six crossings give 0.44 to 5.46 % of peak.
     - ``loop_filter`` at a crossed corner
     - With the second bank's wider switches and the new ladder the operating point is found by gmin
       stepping there, and the bench reads 3.83 % of peak (code 20). The last ``make cross`` reads
       4.05 % there, but 8.27 % at slow transistors and slow passives at 1.08 V and 100 C (code 9),
       where the model, fitted to that corner's pulse responses, still gives 65.2 dB of SNDR. With
       OTA2's tail at 170 uA it reads 7.20 % there; DAC1's pulse arrives about 2 ns late at that
       crossing (integrator notes). With the drawn comparator, the replica at 1.195 pF and the
       quantizer idle in reset periods, ``make cross`` on 8629d48 reads 4.90 % there (code 8) and at
       most 2.87 % at the other crossings, inside the 6 % row.
     - ``loop_filter``; ``make cross``
   * - C6
     - Calibration lands on code 60 at ff, 1.32 V and 0 C with fast passives, above the code 56 of the
       OTA stability benches' light-load case.
     - stability coverage
     - The OTA stability benches take codes 8 and 60.
     - ``ota1_*`` and ``ota2_*`` rows
   * - C7
     - With the OTA benches at code 60, OTA2's unity-gain frequency reads 74.0 MHz at slow transistors
       and slow passives at 1.08 V and 100 C and 79.1 MHz at sf, 1.08 V and 100 C.
     - ``ota2_ugb`` at crossed corners
     - Its phase margin there is 75 to 80 degrees, but 63.9 degrees at ff, 1.32 V and 0 C left little
       room for a smaller Miller capacitor. OTA2's input pair now runs at 170 uA instead of 130 uA,
       with its common-mode amplifier at 80 uA: 88.3 MHz there, 60.5 degrees at ff, 1.32 V and 0 C.
     - ``make cross``; the OTA2 bench at the seven crossings on 1760506 (integrator notes)

For findings R23 to R26 the first build was rerun on a clean clone and read netlist by netlist, a whole-circuit run at tt was
read as waveforms, block benches were run at crossings beyond those of ``make cross``, and the plan's
additions (DAC1 rotation, a quieter DAC1 bias, an overload flag, more drawn blocks) were reviewed once
more. Each finding was reproduced before the plan was changed.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R23
     - A resistor of some MOhm in series with DAC1's source gates (what a 1 kHz corner on 35 to 50 pF
       needs) turns 1 nA of gate leakage into 3.5 mV, which lowers every cell by about 1.75 % and
       moves the mean code at +-0.6 FS by about 1 % FS, and settles for about 0.8 ms after reset.
     - misses ``convert`` and ``model_agreement`` in settled operation
     - No large resistor on the gates. DAC1's bias noise is lowered at its source, and the DAC1
       bench prints the bias line's gate current.
     - ``noise`` at every corner and crossing; ``dac1_match`` (gate current)
   * - R24
     - A reset on a run of 32 full-scale codes spoils valid readings near full scale: with states
       clipped at the OTA swing, DC inputs of 0.97 to 0.99 FS give runs of 32 to 46 and read 2.7 to
       4.7 % FS low.
     - breaks the overload mode and the convert accuracy near full scale
     - OVL is a flag only. Recovery after overload is shown on transistors, and a reset may only
       trip on a condition that no input within full scale produces.
     - the logic bench's overload case (no run of 32 once settled at +-0.95 FS or with a -1 dBFS
       tone, OVL set at 1.2 FS and cleared after the return); ``make overload`` (outside CI, README)
   * - R25
     - The ROT-low mode keeps a static DAC1 row that the drawn DAC1 fails (0.29 % on 2 of 48
       samples), and a per-cell row of +-0.3 % alone would allow 0.6 % in ROT low.
     - misses the DAC1 rows and ``sndr`` in ROT low
     - The DC levels of the extracted DAC1 show no systematic part, so the +0.06 to +0.10 % is charge
       moved at the window edges. DAC1 is drawn so that every cell and half sees the same capacitance
       on its switching nodes, and the static row stays beside the per-cell rows.
     - ``dac1_even_order`` and the per-cell rows of ``signoff/dac1.toml``
   * - R26
     - The new parts spend CPU time that the budget does not have: a selector of about 24 MOS adds
       4 %, pointer lines with a phase of their own add about 10 time points a clock, and running
       the whole-circuit benches in both ROT modes would double their cost.
     - blocks landing on two cores
     - P changes at W2's closing edge, where time points are already taken. The whole-circuit benches
       of CI run with ROT high only, and ROT low is shown by the DAC1 rows and the model.
     - CPU time of CI in the README; the CPU ledger in the integration notes
   * - R27
     - VBP trimmed the 1 um reference units' output conductance, so DAC1's scale followed 300 kHz
       ripple by 0.1 %.
     - misses ``sndr_ripple`` (60.4 dB)
     - A cascode holds the units' drain. DAC1's term is 0.07 %.
     - ``sndr_ripple``, model bench ripple run
   * - R28
     - Every OTA current copied VBP, VREF over rsil, which falls 19 % at 100 C and 29 % there with slow
       passives; both OTAs then missed 80 MHz there (57.6 and 61.3 MHz), unseen by benches with an
       ideal 30 uA.
     - misses ``ota1_ugb`` and ``ota2_ugb`` at crossings
     - The OTAs take VBO, a second reference loop with VREF across rppd, and 21.5 um Miller
       capacitors. The OTA benches use the reference cell and the loop filter's loads.
     - ``ota1_ugb_crossed``, ``ota2_ugb_crossed`` and the other crossed OTA rows
   * - R29
     - The common-mode margin was read from cms/(vcm - cms), which is not this loop's gain. As a loop
       gain in the loop filter, OTA2 had 34 to 46 degrees, from a pole at the 1 um mirror's gate.
     - misses ``ota2_cmfb_pm``
     - Double injection at the sense gate of the cell as simulated. OTA2's common-mode mirror is
       0.5 um long.
     - ``ota1_cmfb_pm``, ``ota2_cmfb_pm``, printed crossed rows; the measurement's tests

Also measured in that review, with what covers each now:

- At the CKQ rising edge the second integrator's outputs drop by 75 mV in common mode and 15 mV
  differentially, and at the falling edge (inside W2) rise by 60 mV and 25 mV, recovering in 2 to
  3 ns. Covered now by the quantizer bench's kick rows (``quantizer_kick_dm``,
  ``quantizer_kick_cm``), after the comparator gained a preamplifier; whole-circuit figures before and
  after are in the quantizer notes.
- VREF stays within 0.3 mV: the whole-circuit run at tt recorded under "CPU time of the whole-circuit
  runs" in the integration notes (calibration comparator clocked only in the clocks that check).
- The second integrator's common mode averages 0.597 V: no row; the OTA2 bench's common-mode loop rows
  cover its loop, not this average.
- A tracked move from code 40 reached 32 one step every 8 clocks with every change of the code lines
  between 0.90T and 0.95T: the logic testbench's tracking cases (``logic_tracking``) and its checks
  that the code lines change only at ticks 18 and 19.