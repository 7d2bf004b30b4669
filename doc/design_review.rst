Design review
=============

The modulator's loop, budgets and checks were examined for failing cases before any design work began, and each case below was mended in "giaprimlib architecture" (sections Specification, Modulator, Budgets, Benches and figures, Sign-off and CI budget). The table gives the case that failed, how severe it was, the change that mends it, and the test or run that will cover it. None of those tests or runs exists yet, so every row is not yet covered.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - With a noise transfer function of (1 - z^-1)^2, a 1-bit quantizer, OSR 64 and a -6 dBFS tone, the ideal loop reaches only 69.3 dB SQNR at the median and 65.8 dB at the worst start, so the sndr row falls to 68 dB or below once thermal noise is added.
     - Blocker
     - A resonator from integrator 2 back to integrator 1 places the noise zero near 15 kHz, which gives about 73 dB median. Quantization noise is budgeted at -72 dB (worst start) and thermal noise with distortion at -77 dB on SKY130 and -75.5 dB on SG13G2. The stretch SNDR of 74 dB is expected out of reach.
     - Behavioural SQNR over ten starting states at the testbench's tone and record, and the sndr row. Not yet covered.
   * - With k1 k2 = 1 and a DAC2 weight of 1.5, integrator 2 swings 3.7 to 6 FS at -3 dBFS (1.85 V per side on SKY130 against 0.66 V allowed), and clipping it drops SQNR to 50 dB.
     - Blocker
     - Integrator 2 and DAC2 are scaled together by c (0.15 to 0.2), which leaves the 1-bit decisions unchanged.
     - Behavioural peak at -3 dBFS over 65,536 cycles, and the swing_margin row. Not yet covered.
   * - At k1 = 0.5, integrator 1 peaks at 1.17 FS (0.585 V of 0.66 V on SKY130 at 1.62 V), and the margin turns negative (-0.085 V) at the low-RC end.
     - Major
     - k1 is sized at the residual RC extreme after trim and at the lowest supply, for a peak of at most 75% of the allowed swing over 65,536 cycles (k1 about 0.3, C1 about 2.6 pF on SKY130 and 5.2 pF on SG13G2).
     - Sizing report, and the swing_margin row at ss_hot_rcmin. Not yet covered.
   * - The resistors' negative temperature coefficients made the slow-hot and fast-cold corners partly cancel, so the corners missed the RC extremes. On SG13G2 the RC product spans 0.59 to 1.59 times typical, and at the low end the ideal SQNR drops to 58.6 dB while integrator 1 clips by 0.28 V.
     - Blocker (SG13G2)
     - The extreme corners are the RC extremes (ss_hot_rcmin and ff_cold_rcmax). Both integrator capacitors carry a 3-bit trim, which the testbench sets at each corner from the on-chip RC replica.
     - The sndr, jitter and overload rows at both extreme corners, and the crossing runs. Not yet covered.
   * - The DAC, reference and OTA entries of the noise budget were 2 to 3.5 dB optimistic. DAC sources at gm/Id = 8 contribute 2.7 times the R1 noise, the reference resistor's noise is copied into both DAC branches and folded into the band, and 250 nV/rtHz at OTA1 costs -80 dB.
     - Major
     - DAC sources run at gm/Id of 4 or less with RC-filtered mirror gates, OTA1 stays under 150 nV/rtHz on both kits, and R1 is 250 kOhm on SG13G2.
     - The sndr testbench's noise replica (inband_noise_uv), compared once with the budget's sum. Not yet covered.
   * - With a static DAC state and only C1 around OTA1, the summing nodes of the noise replica sit at VCM plus or minus I R1 and the outputs rail, so the noise analysis linearises a saturated amplifier and reports a low, meaningless figure.
     - Major
     - The replica cancels the DAC current with the matching DC input, closes a testbench-only DC servo under 10 Hz around each OTA, and fails unless the summing nodes (within 1 mV) and outputs (within 10 mV) sit at VCM.
     - A test that the testbench fails when the servo is removed, and the operating-point check in every sndr run. Not yet covered.
   * - Most time points come from the clock, comparator, latch and DAC edges, so the runs as first costed need about 265 CPU minutes and CI cannot finish on 2 cores.
     - Blocker
     - Points per period and time per point are measured on the real netlist first, and the cost per cycle is cut until the total is under 200 CPU minutes (lean clock path, C-only parasitics, the noise replica outside the transient, 64 settling cycles, tolerances held within 0.3 dB).
     - The measured cost table of the first modulator issue, and CI's own run time. Not yet covered.
   * - At 100 ps the jitter noise lies 4 to 7 dB under the quantization noise, so a whole-band difference with and without jitter misses 2 dB in most tone phases and can come out negative. The 1/T fault would then have no passing test to break.
     - Major
     - Jitter noise is estimated in the lower half of the band (bins 2 to 64 of 16384), scaled by the bin count and averaged over at least three seeds, and its standard error is printed.
     - The hand-estimate test at 100 ps and 1 ns, and the transistor-level jitter study. Not yet covered.
   * - Doubling the DAC unit's width in a ratioed mirror doubles its reference as well, and planting the fault on the ratio grows the integrators only 1.1 to 1.7 times, which the loop absorbs, so swing_margin never fails.
     - Major
     - The fault doubles the unit's mirror ratio against its reference device and fails the DAC's own row dac_ratio (unit current within 5% of its design ratio to VREF/R_REF).
     - The dac_unit_doubled fault. Not yet covered.
   * - Under a layout fault a testbench can read only nets labelled in the top cell. The integrator outputs carried no label, so the overload run would void instead of failing.
     - Major
     - Every probed net (the four integrator outputs and RCREP) is labelled in the dsm top cell.
     - The integrator_resistor_halved fault, whose overload run must read those nets. Not yet covered.
   * - A row that is shown out of reach can carry its records only in the locked file, which the project cannot change, so it could never be released.
     - Major
     - The three attempts' records are added to the locked row on request, with its limit unchanged.
     - The release step. Not yet covered.
   * - 8 ns for the comparator and latch alone exceeds 2% of T (7.8 ns) before the DAC drivers are counted.
     - Minor
     - The comparator and latch must settle in under 5 ns and the DAC switch drivers in under 2 ns at ss_hot_rcmin.
     - The comparator_delay block row. Not yet covered.
