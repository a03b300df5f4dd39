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
     - ``power``; the flow rows once the flow script exists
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
     - ``model_agreement`` (the model is not built yet)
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
     - Not fixed yet. Background calibration is the intended fix.
     - listed in ``signoff/pending``
   * - S2
     - Mismatch between DAC1's three cells (+-0.5 %) makes a second harmonic at -57.5 dBc, and no row sees
       it.
     - misses ``sndr``
     - The model is to take each cell's simulated current over mismatch samples.
     - listed in ``signoff/pending`` until the model exists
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
     - listed in ``signoff/pending`` until the layout exists
