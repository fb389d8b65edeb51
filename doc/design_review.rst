Design review
=============

The plan was reviewed before any circuit was designed, by reviewers who had only the specification and the plan. Each finding below came with a failing case that was recomputed, and the plan carries its fix. No requirement was eased. The last column names the test or run that covers the finding, or the part of the design that will carry it where that part is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - Loop sized on open-loop crossover (Icp R1 Kvco / N = 2 pi 1 MHz, C1 35 pF, C2 1 pF, C3 0.5 pF): crossover 0.94 MHz but closed-loop -3 dB bandwidth 1.48 MHz with 1.2 dB peaking, above the 1.35 MHz limit.
     - serious
     - Bandwidth is the -3 dB point of the closed loop with the detector's half-period delay. Nominal crossover 0.64 MHz, C1 53 pF, C2 1.5 pF, Icp 6.5 to 26 uA.
     - ``tests/test_linear.py`` reads the old network at 1.48 MHz (1.59 MHz with the delay) and a second-order loop with zeta 0.707 at 2.06 fn. The loop bench prints the linear bandwidth and margin of the drawn filter with the measured pump current and oscillator gain at 800 MHz (``bw_mhz``, ``pm_deg``): 0.936 MHz and 66.0 deg at tt, 0.862 MHz and 65.4 deg at ss, 0.936 MHz and 65.6 deg at ff (schematic, linear estimate). The rows bandwidth_min and bandwidth_max will be judged by the phase-domain model at 600, 800 and 900 MHz.
   * - R2
     - Gain-trim count error: 128 cycles at N = 8 on a 16 % band give 26 counts of difference, off by 2 with arbitrary gate phase (7.6 %), so the loop gain spans 1.88:1.
     - serious
     - Every counting gate opens with a divider restart, 192 cycles a tap, Kvco curvature within 6 %, supply cancelled.
     - Carried by the gain-trim logic and the model with the logic (not built yet). The divider's realign bench covers the restart it relies on.
   * - R3
     - C3 = C2/2 loads the C2 node; at ss with +30 % gain the margin is 54.7 deg.
     - serious
     - C3 at most C2/5 counting the oscillator input and the MIM bottom plate.
     - The drawn C3 is 0.26 pF with a measured oscillator input of 31 fF, under C2/5. The loop bench's margin at ss is 65.4 deg at the trimmed code (schematic, linear estimate). The row phase_margin will be judged by the phase-domain model at ss with the top pump code.
   * - R4
     - -92 dBc/Hz at 1 MHz gives 14 ps of oscillator jitter through the lowest legal loop, over 20 ps with a 1 MHz flicker corner.
     - serious
     - The oscillator's own jitter through a 0.75 MHz loop is 12 ps or less with flicker included.
     - Carried by the noise estimate of the phase-domain model (not built yet).
   * - R5
     - fb 7 ns ahead at exactly 50 MHz with a 5 ns bound: late rises and clears between two fb samples, so lock is asserted with a 7 ns error.
     - serious
     - late is set-only and stays set until late_clr.
     - Window bench: pulses of 1.1 times each code's measured bound in both signs, late loaded by a synchroniser flop's input, must set late (``missed`` is 0 at tt, ss and ff, schematic). The case with the oscillator forced 0.3 % fast will run in the model with the logic.
   * - R6
     - A bound timed by the constant-gm current spreads 2.4 to 9.7 ns over the crossings.
     - serious
     - V/R current into a MIM capacitor against a VDD fraction, so the bound goes as R C.
     - Window bench at tt, ss and ff: ``bound1_ns`` is 4.98, 6.21 and 3.99 ns, and 4.31 and 5.74 ns at the two crossings in design runs recorded in the window notes (schematic). The ramp capacitor is half MIM and half gate oxide, because MIM alone spreads 1.83:1 with the resistor, more than the 1.81:1 the limits allow.
   * - R7
     - Binary band search keeps a band whose tuning voltage for the target is 0.41 V.
     - serious
     - One more gate counts the neighbouring band and the nearer band is kept.
     - Carried by the band-search logic bench with the model's band tables (not built yet).
   * - R8
     - Spread subtracted from the fraction alone wraps at N = 16.04.
     - serious
     - The spread is subtracted from the whole divide word.
     - Carried by the spread generator and the model with the logic (not built yet).
   * - R9
     - Extraction only slows a ring, so the low-side margin protected nothing and the top band had only 960/900.
     - minor
     - With estimated wire loads the fastest band reaches 1.06 GHz at ss.
     - Oscillator bench at ss, fastest band at 1.20 V (``f_fast_1p2_mhz``, row vco_fast_band_reach): 1210 MHz against 1060 MHz (schematic with estimated wire loads). The extracted ratio replaces 0.85 once the oscillator is drawn.
   * - R10
     - The pump drains vctrl for 8 or 9 fb cycles before hold, and there was no divider restart port.
     - minor
     - hold after 3 fb cycles without a reference edge, lol after 8, and a realign port on the divider.
     - Divider realign bench: the first fb edge after the restart lies within 1.5 ps of N clocks plus the fixed delay at tt, ss and ff (``realign_error_ps``, schematic). The restart comes on the second rising reference edge after realign rises, so the logic must count from there. The relock case will run in the model with the logic.
