Design review
=============

The modulator's loop, budgets and checks were examined for failing cases, first before any design work and again after the trim and noise changes, and each case below was mended in "giaprimlib architecture" (sections Specification, Modulator, Budgets, Benches and figures, Sign-off and CI budget) or in the sizing. A later group of cases comes from a review of the sizing itself. The table gives the case that failed, how severe it was, the change that mends it (or the reason for none), and the test or run that covers it. Where that test or run is not built yet, the row says so and ``signoff/pending`` holds the item.

The sizing figures quoted here are those of Modulator sizing, which names the command and commit that made them.

Plan of the loop and budgets
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - With a noise transfer function of (1 - z^-1)^2, a 1-bit quantizer, OSR 64 and a -6 dBFS tone, the ideal loop reaches only 69.3 dB SQNR at the median and 65.8 dB at the worst start, so the sndr row falls to 68 dB or below once thermal noise is added.
     - Blocker
     - A resonator from integrator 2 back to integrator 1 places a noise zero in the band (now at 12 kHz, see below). The stretch SNDR of 74 dB is expected out of reach.
     - ``tests/test_behavioural.py`` (the ideal loop stays under 73.2 dB, and the resonator raises the median), the SQNR tables of Modulator sizing, and the sndr row, whose bench is not built yet.
   * - With k1 k2 = 1 and a DAC2 weight of 1.5, integrator 2 swings 3.7 to 6 FS at -3 dBFS (1.85 V per side on SKY130 against 0.66 V allowed), and clipping it drops SQNR to 50 dB.
     - Blocker
     - Integrator 2 and DAC2 are scaled together by c, which leaves the 1-bit decisions unchanged. The sizing gives c of about 0.1.
     - ``tests/test_behavioural.py::test_scaling_of_integrator_two_leaves_the_bits``, the swing table of Modulator sizing, ``tests/test_sizing.py`` (every swing row within 75%), and the swing_margin row, whose bench is not built yet.
   * - At k1 = 0.5, integrator 1 peaks at 1.17 FS (0.585 V of 0.66 V on SKY130 at 1.62 V), and the margin turns negative at the low-RC end.
     - Major
     - k1 is sized at the highest loop gain that trim and drift allow and at the lowest supply, for a peak of at most 75% of the allowed swing over 65,536 cycles, on the loop with real OTAs (k1 0.30 on SKY130 and 0.283 on SG13G2).
     - The sizing's scaling loop and ``tests/test_sizing.py``, and the swing_margin row at ss_hot_rcmin, whose bench is not built yet.
   * - The resistors' negative temperature coefficients made the slow-hot and fast-cold corners partly cancel, so the corners missed the RC extremes (0.59 to 1.59 times typical on SG13G2), where the ideal SQNR dropped to 58.6 dB and integrator 1 clipped.
     - Blocker (SG13G2)
     - The extreme corners are the RC extremes (ss_hot_rcmin and ff_cold_rcmax), and both integrator capacitors carry a 5-bit trim found from an on-chip replica.
     - The trim tables of Modulator sizing and ``tests/test_sizing.py`` (the array covers every corner from -40 to 85 C). The sndr, jitter and overload rows and the crossing runs are not built yet.
   * - The DAC, reference and OTA entries of the noise budget were 2 to 3.5 dB optimistic.
     - Major
     - DAC sources at gm/Id of 4 or less with gates filtered near 100 Hz, OTA1 under 130 nV/rtHz (SKY130) and 90 nV/rtHz (SG13G2), R1 of 250 kOhm on SG13G2. At gm/Id 4 the DAC1 entry is -84.5 dB on SKY130, not the -87 dB budgeted, and the sum still meets -78 dB.
     - The noise budget of Modulator sizing, ``tests/test_sizing.py::test_r1_noise_against_hand_calculation``, and the sndr bench's noise replica, which is not built yet.
   * - With a static DAC state and only C1 around OTA1, the noise replica's summing nodes sit at VCM plus or minus I R1 and the outputs rail, so the noise analysis reports a meaningless figure.
     - Major
     - The replica cancels the DAC current with the matching DC input, closes a testbench-only DC servo under 10 Hz, and fails unless the summing nodes and outputs sit at VCM.
     - Not built yet (the sndr bench and a test that it fails without the servo).
   * - Most time points come from the clock, comparator, latch and DAC edges, so the runs as first costed need about 265 CPU minutes, and CI cannot finish on 2 cores.
     - Blocker
     - Points per period and time per point are measured on the real netlist first, and the whole check is held under 120 CPU minutes.
     - Not built yet (the first modulator issue's cost table and CI's run time).
   * - At 100 ps the jitter noise lies 4 to 7 dB under the quantization noise, so a whole-band difference with and without jitter cannot resolve it to 2 dB.
     - Major
     - Jitter noise is estimated in the lower half of the band (bins 2 to 64 of 16384), scaled by the bin count, averaged over at least three seeds, with its standard error printed. ``spectrum.band_noise`` serves this.
     - Not built yet (the hand-estimate test and the transistor-level study).
   * - Doubling the DAC unit's width in a ratioed mirror doubles its reference too, and planting the fault on the ratio of both DACs grows the integrators only 1.1 to 1.7 times.
     - Major
     - The fault doubles the unit's mirror ratio against its reference device and fails the DAC's own row dac_ratio. In the model both DAC units doubled grow integrator 1 about 1.5 times and leave integrator 2 within 6%, while DAC1 alone doubled makes the loop unstable.
     - The fault table of Modulator sizing. The dac_unit_doubled fault is not built yet.
   * - Under a layout fault a testbench can read only nets labelled in the top cell, and the integrator outputs carried no label.
     - Major
     - Every probed net (the four integrator outputs) is labelled in the dsm top cell.
     - Not built yet (the integrator_resistor_halved fault, whose overload run must read them). In the model, R2 halved grows integrator 2 11 to 15 times.
   * - A row shown out of reach can carry its records only in the locked file, which the project cannot change.
     - Major
     - The records of three attempts are added to the locked row on request, with its limit unchanged.
     - The release step.
   * - 8 ns for the comparator and latch alone exceeds 2% of T before the DAC drivers are counted.
     - Minor
     - The comparator and latch must settle in under 5 ns and the drivers in under 2 ns at ss_hot_rcmin. The model takes 1.8% of T (7 ns), and a delay of 4% costs up to 1 dB of median SQNR.
     - The delay costs of Modulator sizing. The comparator_delay row is not built yet.
   * - A code set once at start-up does not hold over temperature: on SG13G2 rhigh moves from 1.164 to 0.874 of its 27 C value (kit table), so a die trimmed at -40 C and warmed to 85 C runs at a loop gain of about 1.33, its integrators grow about 1.33 times and its noise zero moves up. Each corner's bench trimmed again at its own temperature, so the rows could not see it.
     - Major
     - The trim is redone after a re-trim interval of temperature, and the extreme corners' benches trim at the corner's temperature moved by that interval toward 27 C. A static code gives a loop gain of 1.32 to 1.37 on both kits and a median SQNR of 66 to 67 dB in the model.
     - The static-code and bench-condition tables of Modulator sizing. The sndr and overload benches with the shifted trim temperature are not built yet.
   * - A symmetric resonator T network (125 kOhm arms, 500 Ohm shunt) loads integrator 1's summing node with about one arm, which raises OTA1's noise gain to 3 and adds twice R1's noise, about 67.5 dB SNDR at 27 C. A noise replica without the T network reported about 70 dB.
     - Major
     - The T network has an arm of 40 units (8 R1) at the summing node and the division at integrator 2's side, so OTA1's noise gain is 1.122 and the arm's entry is about -94 dB. The sndr bench's noise replica must hold the T network with its far end at VCM.
     - ``tests/test_sizing.py`` (the arm against R1, the noise gain, the T network against nodal analysis), and ``resarray_l``, which draws the T network (40, 13 and 1 units) and passes drc and lvs in both primitives configurations, with ``tests/test_res_array.py::test_t_network_nodes``. The noise replica is not built yet and its rule is in ``design/dsm.yaml`` and ``signoff/pending``.
   * - An unbuffered replica capacitor of about 1 pF on a pin is halved in voltage by 1 pF of probe or pad, which reads as RC twice nominal and leads a user to the smallest capacitance, where a typical die overloads.
     - Major
     - The replica is read on chip by a trim comparator, and RCFLAG has its own output inverter and is loaded with 1 pF in every bench.
     - The project's row trim_search_loaded (the search's result with 1 pF on RCFLAG against none), which is pending until the DAC is built.
   * - The SQNR of a 4096-cycle record depends on the loop's start, and the worst of ten starts lies 1 to 4 dB under the median, so the margin was smaller than budgeted.
     - Major
     - The budget takes the worst of ten starts at each bench's own loop gain, and the sizing states the expected SNDR at the worst and the median start.
     - The SQNR and expected-SNDR tables of Modulator sizing.
   * - A 4-bit array stepped 12% at its low end, and a search on "code too low" truncates, so the error was one-sided and up to a whole step.
     - Major
     - A 5-bit array, a replica whose fixed part is half a step small so the search ends on the nearest code, and one adverse step in the extreme corners' benches.
     - ``tests/test_behavioural.py::test_trim_search_rounds_to_the_nearest_code`` and ``test_trim_search_ends_of_range``, and the bench-condition table of Modulator sizing.
   * - The replica was reset on the edge at which it was sampled, which drops it by about 4% of VREF in the first nanosecond, always toward "code too high".
     - Major
     - The replica charges for a whole period on alternate periods and is reset half a period after the sample.
     - Not built yet (the DAC issue's replica bench).
   * - The replica and the integrators shared their trim pins, so each search ran on the live loop and moved its code by up to eight steps.
     - Major
     - The replica has its own code pins (RTRIM), and TRIM moves one step every 64 periods in operation. A jump of five codes at once raises integrator 2's peak from about 0.95 to about 1.2 FS at the highest loop gain in the model.
     - ``tests/test_behavioural.py::test_one_step_code_change_keeps_the_loop``, ``tests/test_sizing.py::test_one_step_at_the_highest_loop_gain`` (a listed miss on SG13G2, where one step costs 1.4 dB of median SQNR) and the code-step table of Modulator sizing. The transistor-level code-step run is not built yet.
   * - The worst-start margin at 85 C on SG13G2 was 0.4 dB, because every thermal entry rises by 0.8 dB at 85 C.
     - Major
     - Thermal noise and distortion at most -78 dB at 27 C on both kits (-78.8 and -78.2 dB sized).
     - ``tests/test_sizing.py`` (the sum against the description's limit) and the noise budget of Modulator sizing.
   * - The CI budget assumed an 8-core machine, while CI must end within 60 minutes on 2 cores.
     - Major
     - The whole ``make check`` is held under 120 CPU minutes.
     - Not built yet (the first modulator issue's cost table).

Sizing
------

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - With the zero at 10 kHz the window of loop gain where the worst start stays within 0.5 dB of nominal is centred near 1.1, so the low end of the trimmed range falls outside it.
     - Major
     - The zero is placed at 12 kHz, where the window is centred near 1.
     - The zero-placement table of Modulator sizing and ``tests/test_sizing.py`` (the zero within 3% of 12 kHz).
   * - OTA2's unity-gain frequency of 5 MHz acts as excess loop delay and costs 0.7 to 1.9 dB of median SQNR.
     - Major
     - OTA2's budget was 20 MHz. The two-pole study later set it at 7.5 MHz or more, with DAC2 re-tuned (section OTA below).
     - The OTA and delay costs of Modulator sizing, the ``ota2_unity`` row of ``ota2_ac``, and ``scripts/ota_fit.py``.
   * - The SKY130 resistor xhigh_po declares about -2470 ppm/K in the kit's model file, not -1500 ppm/K, and ngspice does not apply it, so the simulated resistor is flat and the SKY130 benches cannot show drift.
     - Major
     - The trim range and re-trim interval use the declared coefficients. The benches' blindness stays a listed miss. Scaling the resistor by the declared ratio in the SKY130 benches is a possible cure for the bench issue.
     - ``tests/test_kitdata.py::test_simulated_drift_follows_declared_coefficients``, a listed miss.
   * - The loop-gain window moves by one or two grid points with the seed, and where no interval fitted the sizing fell back to the shortest one without saying so.
     - Major
     - The window is taken on the loop with real OTAs over sixteen sets of ten starts, and the result records whether the window is met. On both kits it is not, so the interval is 5 K.
     - ``tests/test_sizing.py::test_retrim_interval_meets_the_window``, a listed miss.
   * - Parked trim units load the OTA outputs, most at code 0, and a single-stage OTA's bandwidth falls with the load, which costs SQNR as a slow OTA2 does.
     - Major
     - Each OTA's unity-gain budget holds with all 31 units parked.
     - The block budgets of Modulator sizing, the rule in ``design/dsm.yaml``, and ``ota1_ac`` and ``ota2_ac``, which load each OTA with all 31 units parked.
   * - The residual after trim assumes a trim comparator offset of 5 mV, while the only comparator row allows 30 mV, which would widen the residual by up to 4.6% of loop gain.
     - Major
     - A row of the project's own, trim_comparator_offset (3 sigma at most 5 mV, 30 samples).
     - The trim_comparator_offset row, pending until the comparator is built.
   * - If TRIM starts from code 0 at start-up and walks, the loop runs at a loop gain of about 2.3 for over a thousand periods.
     - Minor
     - At start-up the searched code is loaded before the loop is enabled.
     - The rule in ``design/dsm.yaml``. The start-up run is not built yet.
   * - The decision delay that the SQNR assumes (7 ns) has no row, and a longer delay costs SQNR.
     - Minor
     - The comparator_delay row of the comparator issue holds the comparator, latch and drivers to 7 ns at ss_hot_rcmin.
     - Not built yet (the comparator_delay row).
   * - The benches run at loop gains of about 0.91 to 1.04 and from one start, never at the bounds, where the worst of ten starts is lower.
     - Minor
     - None. The bounds stack every error at its worst, and the expected SNDR at the bounds is stated.
     - The SQNR table of Modulator sizing at the bounds.
   * - A reading of the sizing gave the series arm of the T network as 9 units, which moves the zero to 14 kHz.
     - None
     - None, because the sizing writes 13 units on both kits from its own values. A netlist check of the zero from the drawn T network comes with the netlists.
     - ``tests/test_sizing.py`` (the zero within 3% of 12 kHz).

Primitives
----------

Cases found while the primitives were signed off on both kits.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The imbalance row of the diff pair read 1.4e-11 % with capacitance-only extraction, because a DC operating point cannot see capacitance, so the row could not fail.
     - Major
     - The medium pair is extracted with wire resistance (``parasitics = "rc"``), and the row's limit is 1.5 times the worst reading of the drawn pair: 0.4% on SKY130 and 0.2% on SG13G2.
     - The fault ``diffpair_source_strap_cut`` of both primitives configurations (one source strip cut to a single contact), which the row catches at 2.45% on SKY130 and 0.46% on SG13G2 at ff_cold_rcmax.
   * - In the ABBA row the source strip between the two inner fingers of one device carries twice the current of the end strips of the other. With li1 down to the rail, the SKY130 pair read 0.56% to 0.91% imbalance with wire resistance.
     - Major
     - Every source strip on SKY130 is strapped in met1 with mcons along its length. The pair now reads 0.09% to 0.25%. The SG13G2 strips are Metal1 already and read 0.04% to 0.13%.
     - The diffpair_m_imbalance row of both primitives configurations.
   * - The drain-current row allowed 20 to 2000 uA, wider than any design error.
     - Minor
     - The row is the square-law estimate from the kit table at each corner, 25% either side (39 to 245 uA on SKY130, 74 to 496 uA on SG13G2).
     - ``tests/test_squarelaw.py``, which recomputes the row and compares the extracted bench at tt with the estimate, with the second gate 100 mV lower so that swapped halves fail.
   * - signoff's LVS refuses a cell whose schematic holds no device, and a lone guard ring holds none.
     - Minor
     - Each ring size is signed off around the diff pair of the same size (``diffpair_s_ring``, ``diffpair_m_ring``, ``diffpair_l_ring``). The lone rings are still drawn for the layout check's tests.
     - ``tests/test_primitives.py::test_guard_ring_is_one_closed_ring``, the layout check on every built cell (``make layout-check``) and the signoff runs of both primitives configurations.
   * - A guard ring with a gap, or a matched row without its end dummies, passes DRC and LVS, because extraction sees neither.
     - Major
     - The layout check (``python -m giaprimlib.verify.check``) reads the GDS alone. It fails with "guard ring open" unless the tap and every ring metal (li1 and met1 on SKY130, Metal1 on SG13G2) close, the tap holds contacts and each metal is on the tap's net, with "dummy missing" unless the outermost gate at each end of every row is on a tap's net with one net on both sides, and with "dummy ring broken" unless the cap array's dummy units are whole and tied off.
     - ``tests/test_layout_check.py`` (every built cell, and the cases of ``tests/cases/layout_check.toml`` on both kits, one for each branch of the check), and the fault ``guard_ring_gap`` of both primitives configurations.
   * - The reference of the 1:4 mirror has one drain strip, so its rail was a single via's metal and failed met1.6 (SKY130) and M2.d (SG13G2).
     - Minor
     - A rail with one via spans the gate tracks on both sides.
     - drc of ``mirror_m_ring`` in both primitives configurations.
   * - The SKY130 PMOS gate contact sat 0.19 um from p-diffusion, under the 0.235 um of licon.9 with psdm.5a.
     - Minor
     - PMOS gate heads keep the combined rule, read from Magic's technology file.
     - drc of ``mirror_l_ring`` (PMOS) on SKY130.
   * - In a first cap array the buses of the first capacitor ran next to one row of plates and those of the second nearer the middle, and the extracted ratio read 0.9964 on SKY130.
     - Minor
     - A dummy bus, tied to the guard ring, runs at both edges of every channel. The ratio now reads 0.9994 to 0.9996 on both kits.
     - The caparray_s_ratio row of both primitives configurations.
   * - The trimmed integrator capacitor was asked for with four trim groups (1, 2, 4 and 8 units), while the sizing trims with five bits.
     - Minor
     - ``caparray_m`` follows the sizing: the base and five groups of 1, 2, 4, 8 and 16 units.
     - ``tests/test_cap_array.py::test_caparray_m_schematic_against_written_numbers``.
   * - An NMOS-only switch quad read at most 9.2 kOhm (SKY130) and 5.3 kOhm (SG13G2) at VCM at the configuration's corners, but 54.7 kOhm and 22.8 kOhm at ss with -40 C and the lowest supply.
     - Major
     - The quad is complementary, each PMOS twice as wide. At the corners it now reads at most 5.8 kOhm and 3.0 kOhm. At ss with -40 C and the lowest supply it still reads 53.3 kOhm (SKY130) and 14.3 kOhm (SG13G2), because both devices are near threshold at VCM there. The case is listed in ``signoff/pending``.
     - The switchquad_ron bench at the crossings (Runs at the crossings, section Resistor array and switch quad), and ``tests/test_res_array.py::test_switch_quad_truth_table``.
   * - A first xhigh_po head contact was drawn from a rule name that Magic's technology file also uses for an area, so it ran 700 um long, and Magic stalled reading the GDS.
     - Minor
     - The head contact is derived from the kit's own sums (licon.1c + li.5, licon.1b + 2 li.5), and the xhigh_po strips use URPM, which Magic reads as xhigh_po (RPM reads as high_po).
     - drc and lvs of the three resistor arrays on SKY130.

Block-level plan
----------------

Cases found in the architecture of the blocks after the primitives had landed, before any block was drawn.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The extracted modulator would hold about 550 devices (every finger and dummy counts), and at 21.5 us per device and time point on SG13G2 one sndr run of 4160 cycles would take about 80 minutes of one core.
     - Blocker
     - A budget of 200 extracted devices per kit, split by block, the fewest fingers, dummies only on matched rows, the charge phase on a pin, and at most 40 points per period.
     - Not built yet (each block's device count and cost per point, and the modulator's cost table).
   * - OTA1 on SG13G2 drives 6.2 pF of parked trim units, so a 5 MHz unity-gain frequency needs more output-stage current than OTA1's whole budget.
     - Major
     - OTA1 is budgeted at 2.5 MHz with every unit parked, OTA2 up to 50 uA, and the current table follows gm2 = 2 pi 1.73 f_u C_L.
     - Not built yet (ota_ac with 31 parked units, and a sizing test of the allocation).
   * - A SKY130 replica built from smaller cells moves by about 4% against C1 over the capacitor corners, because the MIM's edge term changes with the corner.
     - Major
     - The SKY130 replica is a full copy of C1's array at C1's unit, charged from one phase pin (RCPH) for exactly one period.
     - Not built yet (a sizing test of replica over C1 at the three capacitor corners, and the trim search at the mixed corners).
   * - The reference path's noise reaches both DAC halves with opposite signs, so unfiltered it adds twice R1's noise power.
     - Minor
     - The mirror gates are filtered under 2 kHz by a pseudo-resistor and a capacitor.
     - Not built yet (the DAC's reference-noise run against 4 x 4kTR1).
   * - Bottom plates of different capacitors cannot abut, so cells of different groups sit about 1.5 um apart and the first arrays took 2.7 to 3.6 times their MIM area.
     - Minor
     - Units of one plate abut at the MIM spacing along a row, rows and other plates keep the plate spacing, the common plate of ``caparray_m`` is meshed in the top metal, and the buses run under the units. ``caparray_m`` now takes 2.14 (SKY130) and 1.62 (SG13G2) times the MIM area of its units, guard ring included.
     - drc of the three arrays and the fault ``cap_array_spacing`` in both primitives configurations, the density column of the layout report with ``tests/test_cap_array.py::test_density_against_hand_calculation``, and the row caparray_m_ratio (worst group within 0.5% of design at every corner).
   * - The specification accepts SG13G2 with the kit's KLayout LVS, which had never been run. The deck read "netlists don't match" for ``diffpair_m_ring`` against its ngspice schematic, whose PSP devices are subcircuit calls, and it extracts no device whose terminals all share one net, so shorted dummies of the arrays read as missing.
     - Major
     - Every SG13G2 cell has a CDL view from the same template (M, R and C elements, shorted dummies left out), and ``make check`` runs the kit's deck on every signed-off SG13G2 cell and fails on a mismatch.
     - ``make klayout-lvs`` (20 of 20 signed-off cells match with the OTAs) and ``tests/test_klayout_lvs.py`` (a cut gate, a missing view, a missing deck, an unreadable summary, a missing signed-off cell, a folder of lone rings and a deck that exits non-zero after a PASS summary each fail).

Tests that could not fail
-------------------------

A mutation audit of the suite at 1bcb8c3 planted one bug at a time in a copy and ran the tests against it. Each row gives a mutation that passed, and the mended test that now fails on it.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Four branches of the layout check (no contact on the ring's tap, ring metal off the tap's net, a dummy with two nets on its sides, a cap unit not tied off) could be disabled with every test passing.
     - Major
     - One case for each branch, and the metal-gap case names the metal in its message.
     - ``tests/cases/layout_check.toml`` (``ring_contacts_removed``, ``ring_metal_off_tap``, ``left_dummy_outer_strip_floated``, ``cap_corner_unit_stub_via_cut``).
   * - The centroid tests allowed a whole pitch where the layouts give zero, so two mirror units swapped, a resistor array interleaved B A B A B A B A and a cap array mirrored in y only all passed.
     - Major
     - The centroids are held to the manufacturing grid, or to a pitch for an odd unit count, with each device found from the drawn nets and pin labels of the GDS.
     - ``tests/test_mirror.py``, ``tests/test_res_array.py`` and ``tests/test_cap_array.py``.
   * - In both cases of the switch-quad bench test, phase N held the worst path and the larger spread, so a deck that read only phase N passed.
     - Minor
     - Two more cases put the worst path and the larger spread in phase P.
     - ``tests/test_bench_decks.py``.
   * - The kit table's sum tests were identities of the two-point fit, so a doubled sheet resistance and a capacitance read twice too large both passed. The head check then showed the SKY130 head negative (-106 Ohm at typ), because the xhigh_po model shortens the body by 0.059 um.
     - Minor
     - The head must be positive and under 1% of a unit, and the typical MIM density within 10% of the value that the kit's model files state. The SKY130 head stays a listed miss, because the sizing uses sheet and head together.
     - ``tests/test_kitdata.py``, and the miss row of ``signoff/pending``.
   * - The noise floor test allowed gamma from 1/6 to 4, so halving gm in the table passed. Read at 1 MHz, small SKY130 NMOS devices still carried flicker noise.
     - Minor
     - The table reads the thermal floor a decade under each device's fT and subtracts the model's own flicker part, and gamma must lie between 0.5 and 1.5. Twelve SKY130 nfet_01v8 rows read 1.62 to 2.27 and are a listed miss.
     - ``tests/test_kitdata.py`` and its miss row.
   * - A flat SKY130 resistor (-0.22 ppm/K) passed the temperature test, and xfail marks without an expected exception counted a crash as the expected failure.
     - Minor
     - The test asks for under -1000 ppm/K and a cold-to-hot ratio over 1.1 on both kits, with SKY130 a listed miss, and every xfail names ``raises=AssertionError``.
     - ``tests/test_kitdata.py`` and ``tests/test_sizing.py``.

A second audit of main at a613fd2 planted its bugs the same way. Each row gives what passed and the test that now fails on it. Every mutation named was run again against a copy of the mended tree, and each failed at least one test while the real design passed.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The kit's KLayout LVS step printed "0 of 0 cells match" and passed on a folder of one lone ring, and passed a folder without ``ota1.gds``.
     - Major
     - Every signed-off cell of the kit without a GDS fails, and a folder with no signed-off cell fails.
     - ``tests/test_klayout_lvs.py::test_a_missing_signed_off_cell_fails``, ``test_a_lone_ring_only_fails`` and ``test_an_empty_folder_fails``.
   * - A deck that printed a PASS summary and then exited non-zero had no test of its own.
     - Minor
     - The exit code was already read. A test now holds it.
     - ``tests/test_klayout_lvs.py::test_a_pass_summary_with_a_failing_exit_fails``.
   * - ``unity()`` with the phase left wrapped read an unstable OTA at about +333 degrees, and with rising crossings dropped it missed their margin, and every test passed.
     - Major
     - Two responses: three poles (1e4, 500 Hz, 200 kHz, 1 MHz) that must read -27.5 degrees, and one whose least margin (10.3 degrees) lies on a rising crossing.
     - ``tests/test_ota_benches.py::test_three_poles_past_half_a_cycle_read_a_negative_margin`` and ``test_least_margin_on_a_rising_crossing``.
   * - The output offset and common mode were compared only with zero and the swing bench's VCM shift only through its magnitude, so a doubled figure or a swapped sign passed. The three are computed in the bench decks, not in the post script.
     - Minor
     - The macro-model's outputs are set off VCM and apart, and each figure is compared with its hand value (2 mV, 300 / 101 mV and 3 mV against the offset) in both signs.
     - ``tests/test_ota_benches.py::test_deck_figures_off_vcm_on_the_macro_model``.
   * - ``size()`` with the output current or the Miller capacitor doubled passed, because the tests compared the sizes with each other or with ``>=``. A first mended test still passed a doubled capacitor, because ``pytest.approx`` keeps an absolute tolerance of 1e-12, more than the capacitor in farads.
     - Major
     - The output current, the Miller capacitor and the supply current are compared with values computed in the test from the drawn sizes and the design frequencies, in uA and fF.
     - ``tests/test_ota.py::test_currents_and_miller_against_the_design_frequencies`` and ``test_sizing_against_hand_calculation``.
   * - ``budgets()`` taking the least OTA current over the corners passed.
     - Minor
     - Two corners of unequal current in both orders.
     - ``tests/test_sizing.py::test_budget_takes_the_greatest_ota_current``.
   * - ``scripts/ota_fit.py`` with the two OTAs' fits swapped between the integrators, or the SQNR difference with its sign swapped, passed, because no test called ``study_kit()``.
     - Major
     - A written tree of two different OTAs' responses, each fit checked in its own integrator and each difference against a hand subtraction at the same DAC2 treatment.
     - ``tests/test_ota_fit.py::test_study_puts_each_fit_in_its_own_integrator`` and ``test_study_difference_is_the_fitted_loop_less_the_ideal``.
   * - ``scripts/block_cost.py`` with the cost a point in microseconds, SG13G2 devices not counted, the parked units in C1, or one input sign on both sides passed.
     - Major
     - ``count()`` on SG13G2 lines, ``deck()`` traced through its sources and capacitors, and the cost a point against a hand division of a written run.
     - ``tests/test_block_cost.py``.
   * - The layout check passed with the cap array's left or upper dummy test always true, and with the OTA taken out of the cells that need a ring.
     - Major
     - Cases without the left, right and upper dummy pieces of a cap array, and a ring gap on ``ota1``.
     - ``tests/cases/layout_check.toml`` (``cap_dummy_left_piece_removed``, ``cap_dummy_right_piece_removed``, ``cap_dummy_upper_piece_removed``, ``ota_ring_gap``).
   * - The layout check looked at a block's outer ring only, and passed gaps cut into the cap array's own ring inside ``ota1`` and ``ota2`` on both kits.
     - Major
     - An instance whose outline has the tap within 1 um along more than half of at least three sides carries a ring, and a closed ring must lie inside it, each ring counted once. Every closed ring is checked for contacts and its metals. An instance that has lost two whole sides of its ring no longer looks ringed and passes.
     - ``tests/cases/layout_check.toml`` (``miller_ring_gap_every_layer``, ``miller_ring_gap_tap_only``, ``miller_ring_metal_cut``, ``miller_ring_side_removed``) and ``tests/test_layout_check.py::test_instance_ring_sides``.
   * - ``make check`` sized and built three times, because ``layout-check`` and ``klayout-lvs`` depended on the phony ``all``, and pytest ran on one core.
     - Minor
     - The sizing and the build are file targets with their sources as prerequisites, and pytest runs on every core through pytest-xdist.
     - A second ``make`` does nothing. ``.ci/run`` on a clean clone, one run at a time on one 8-core machine, took 10 min 52 s of wall time for 14.0 CPU minutes on all cores and 11 min 04 s for 13.5 on two (``taskset -c 0,1``) before the change (9da2a0b), and 5 min 27 s for 13.9 and 6 min 25 s for 10.4 after it (2d0df3b).
   * - The layout check and the KLayout LVS run imported the cell catalogue above them.
     - Minor
     - Both moved into ``giaprimlib/verify/``.
     - The package layout.

OTA
---

Cases found while OTA1 and OTA2 were drawn, extracted and run at the corners and the crossings on both kits.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - With one modulator unit as nulling resistor (100 kOhm on SKY130), gm1 RZ came near 1 at the cold corners, the gain above the zero flattened near unity and the crossing ran out past the second pole. The extracted OTAs read 13 to 36 degrees of phase margin at ff.
     - Major
     - A two-strip resistor array of its own length in each OTA, at RZ = k / gm2 with k of 5 to 7.
     - The ``ota1_phase`` and ``ota2_phase`` rows, and ``tests/test_ota.py`` (RZ from sheet and heads against k / gm2).
   * - ``make`` built the cells before it sized the modulator, so the OTAs were drawn from the previous sizing, and a clean clone had no sizing to draw them from.
     - Major
     - The sizing runs first.
     - ``.ci/run`` on a clean clone.
   * - A 13.9 um PMOS finger of the SKY130 ota2 output pair broke LU.3 (every P-diffusion within 15 um of an n-tap).
     - Minor
     - Fingers are at most 13 um wide on SKY130.
     - signoff DRC of ``ota2``.
   * - A 1.11 um bar of met4 between two wide cap plates broke met4.5a in the SKY130 ota1, while the 1.26 um bars of the primitive arrays passed.
     - Minor
     - Two plates closer than three wide-metal spaces are joined by a whole strip. The primitive arrays are unchanged, shape for shape.
     - signoff DRC of ``ota1`` and of the primitive arrays.
   * - The ac bench of the SKY130 ota2 settled at a false operating point at ff, 85 C and 1.98 V, with the supply current reversed. The swing bench settles wrongly when its outputs are given a start.
     - Minor
     - The ac bench starts its outputs at VCM, the swing bench does not.
     - The crossings of Runs at the crossings, section OTA.
   * - The unity-gain frequency fell short at ff with 85 C, a crossing that the configured corners do not hold, because the input pair sits in weak inversion (2.29 and 6.79 MHz on SKY130).
     - Major
     - On SKY130 a higher gm1 / 2 pi Cc, a larger RZ on OTA1, and a larger output stage with lower sense resistors on OTA2. On SG13G2 the case is listed.
     - The crossings, and ``crossings:sg13g2`` in ``signoff/pending``.
   * - At ff with the lowest RC the phase margin falls to 56 to 57 degrees on both kits, because Cc is smallest where gm1 is largest.
     - Major
     - None kept. A larger RZ lifted SKY130 OTA1 to 59.5 degrees but took OTA2 to 47.8 degrees. Listed.
     - The crossings, and ``crossings:sky130`` and ``crossings:sg13g2``.
   * - On SG13G2 the supply current reaches 1.6 times its design at ss and -40 C, because the 0.35 um bias fingers and the 6 to 7 um sinks see different narrow-width threshold shifts.
     - Major
     - None yet. Wider bias fingers raised the current further, because the sizing then drew more sink fingers. Listed.
     - The crossings, and ``crossings:sg13g2``.
   * - Two stages of SG13G2 low-voltage devices at 1.08 V give 53.7 (OTA1) and 55.8 dB (OTA2) at ss, under 70 and 60 dB.
     - Major
     - None yet. Cascodes on the first stage reach 73 to 76 dB at schematic level only within a gate window of about 0.7 to 0.8 V, and no bias that holds it over the corners is built. Listed with the swing gain and the OTA1 noise.
     - ``ota1_gain``, ``ota2_gain``, ``ota1_swing_gain`` and ``ota1_noise`` of ``dsm_sg13g2`` in ``signoff/pending``.
   * - signoff refuses a pending row under which nothing fails, so a row for a cell that is not laid out yet (``dsm_sky130:lvs:comparator``) fails the run.
     - Minor
     - The cells not built yet (``comparator``, ``trim_comparator``, ``dac``, ``dsm``) are named in the reasons of the specification rows that their benches will measure.
     - ``signoff run`` on both dsm configurations.
   * - The sizing's current table used the allocations of 30 and 15 uA for the OTAs.
     - Minor
     - It takes the most that each extracted OTA draws at the three corners of its ac bench.
     - ``tests/test_ota_benches.py`` (the reading of each corner's supply current) and Modulator sizing.

A reviewer given only the specification, the budgets and the change (OTA2 at 7.5 MHz or more, the nulling resistor in an array of its own at k / gm2, the 13 um finger limit, the whole top-metal join, four sense units on the SKY130 OTA2 and the measured OTA currents in the current table) found the following cases, run on the schematic OTAs and a rough loop model.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The SG13G2 OTA2 is slowest and draws most at the same corner (ss_hot_rcmin, 7.6 MHz and 48.6 uA). Both rise with IBIAS, so a bias 1.6% low fails the unity-gain frequency and 2.3% high fails the current.
     - Major
     - None yet. The bias block that feeds IBIAS is not built, and it must hold the current within these bounds or the OTA must gain margin. The case is kept for the bias block's issue.
     - Not built yet: ``ota2_ac`` at the three corners with IBIAS at plus and minus 5%.
   * - The loop entry of the block description still holds OTA2 at 20 MHz and DAC2 at 1.5 c. A rough loop with OTA2 at 7.5 MHz loses 1.75 dB at 1.5 c and nothing at 2.0 c.
     - Major
     - The rule of the block description now states the 7.5 MHz and the single-pole loop. The sizing with the fitted OTAs and the re-tuned weight is listed.
     - ``study:sizing:fitted_otas`` in ``signoff/pending``, and ``scripts/ota_fit.py``.
   * - ngspice leaves the SKY130 xhigh_po flat over temperature, so the nulling resistor's drift (about -14.5% at 85 C) is not in the benches. With the strips scaled on the schematic, the phase margin at ff, 85 C and the lowest RC falls by about 2.4 degrees more.
     - Minor
     - None. The kit model's flat resistor is a listed miss, and the crossing it worsens is listed.
     - ``crossings:sky130`` and the temperature miss rows of ``signoff/pending``.
   * - The OTA2 bandwidth study covered 7.5 to 10 MHz, while the extracted OTA2 reaches 13 MHz at ff.
     - Minor
     - The fitted loop at ff_cold_rcmax (11 to 13 MHz) loses 0.26 and 0.50 dB with DAC2 re-tuned.
     - ``scripts/ota_fit.py`` (Two-stage OTA, section Two-pole fit and the loop).
   * - The sizing record kept the design frequency of the output stage under the name of the row's target (2.15 MHz for the SG13G2 OTA1, under its 2.5 MHz row).
     - Minor
     - The key is now ``design_unity_hz``. No bench reads it.
     - ``build/KIT/sizing.json``.


Block floorplanner
------------------

Cases found while the block floorplanner was built and the OTAs were placed again with it on both kits. The figures are from ``make`` and ``signoff run`` at the commit that placed the OTAs with the floorplanner.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The area table assumed OTAs at a fill of about 0.9, while the first OTAs' rings enclosed 2.5 to 3 times their instances, and a utilization that counts the trunk channel as used rises as the channel widens. A floor of 0.6 over the SG13G2 top's content would exceed the 80,000 um2 row.
     - Major
     - Utilization is the area of the placed instances over the area inside the ring, every routing space counted as unused, at least 0.6 for a block and 0.7 for the top. The OTAs are placed by the floorplanner at 0.682 and 0.628 (SKY130) and 0.685 and 0.702 (SG13G2), in 0.28 to 0.37 of their first areas.
     - ``tests/test_floorplan.py`` (a two-rectangle case against a hand calculation, a wider channel lowering the figure), ``tests/test_utilization.py`` (0.59 fails and 0.61 passes, each built OTA's figure read back against the report and within 0.6 of its first area), and the layout check on every built cell. The top's area row is not built yet.
   * - With one part a position in shelves on one floor and every array pin escaping through a band of slots between shelves, the SKY130 OTAs reached 0.44 and 0.42, and 0.59 and 0.54 even with the slots free.
     - Major
     - A shelf holds columns of stacked parts that rest on what lies under them, and a pin of a row or resistor array, which hold no branch metal, branches over the parts between it and the channel instead of through a band.
     - ``tests/test_floorplan.py`` (unequal heights in both orders, an array taller than the rows) and the OTAs' utilization in the layout check.
   * - With every row running straight into the channel, the SKY130 ota1 rows alone stacked about 52 um high beside the 43 um input pair.
     - Major
     - A row may stand beside another in the block's order and branch over it. The OTA's rows stack from the input pair up.
     - ``tests/test_floorplan.py::test_rows_keep_their_order`` and ``test_legs_in_the_two_halves_stay_apart``.
   * - A turned cap array puts the cut pad of its inner join line 0.245 um from the outer one (met3 needs 0.3 um), and a turned resistor array's pins would leave through its own body frame.
     - Minor
     - The floorplanner takes turned drawings, but the OTA offers none.
     - ``tests/test_floorplan.py::test_best_shape_is_the_turned_one``.
   * - At 0.4 um from the ring the SKY130 content broke psdm.1, because the ring's implant reaches 0.125 um inward.
     - Minor
     - The clearance is psdm.1 plus nsd.5a (0.51 um), and pSD.b plus pSD.c1 on SG13G2 (0.34 um).
     - drc of ``ota1`` and ``ota2`` in both dsm configurations.
   * - Trunk-metal pads of neighbouring SG13G2 trunks stood 0.2 um apart (M3.b, 0.21 um), and a leg left only its cut's width broke M3.d.
     - Minor
     - A trunk that covers its cuts with their enclosure (SG13G2) gets no pad, and a leg is drawn at least the metal's least length.
     - drc of both OTAs in ``dsm_sg13g2``.
   * - The placed OTAs carry about a fifth less wiring capacitance but 20 to 31% more parasitic capacitors, because branches cross the rails of other parts, and cost 6 to 22% more a time point.
     - Major
     - None yet. The loop issue's cost table must be measured on these cells.
     - ``scripts/block_cost.py`` (Two-stage OTA, section Area, device count and simulation cost).

A reviewer given only the requirements and the change (shelves of stacked columns on both sides of the channel, rows on the left, branches over rows and resistor arrays, cap arrays opaque with sideways and slotted join lines, global branch heights, shared trunk tracks, the spacing rules, the annealed search, the utilization read-back and the OTA's row order) found the following cases, read from the code and checked with small computations on rectangles and the four OTAs.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The test for parts between a pin and the channel looked outward, so a row outward of an opaque part branched straight across it, and the legal mirror case was refused.
     - Blocker
     - The test looks toward the channel.
     - ``tests/test_floorplan.py::test_a_branch_never_crosses_an_opaque_part`` and the planted crossing of ``test_planted_faults_are_found``.
   * - At the top a block's port must leave along its trunk, and on SKY130 ota1 OUTP, OUTN and IBIAS shared their tracks with other nets above and below them.
     - Blocker
     - Every port's trunk runs to the nearer edge of the ring and is the port's pin, VSS to the bottom.
     - ``tests/test_floorplan.py::test_ports_run_to_the_ring`` and ``tests/test_block.py``.
   * - Legs of the two halves of a part were placed apart only within each half, so two gate rails either side of the middle took the same x and their met2 legs overlapped by 20 nm.
     - Major
     - A leg keeps clear of the legs of the other half wherever the two pins stand closer than a leg pitch and a least length.
     - ``tests/test_floorplan.py::test_legs_in_the_two_halves_stay_apart``.
   * - The skyline tested the n-well spacing against the bottom part of a stack only, so a PMOS row higher in the stack came 0.6 um from another's well, and SG13G2 wells on different nets need 1.8 um (NW.b1).
     - Major
     - Every part of a stack keeps its own spacing from every part placed before, and a part names its well's net, two wells on different nets keeping NW.b1.
     - ``tests/test_floorplan.py::test_wells_keep_their_spacing_over_the_skyline`` (one net and two).
   * - Branches of other parts crossed the rows, and the two halves' nets crossed different rows, which for a comparator is offset.
     - Major
     - No branch of another part crosses a matched row (the OTA's input pair). The halves' balance was measured: XA over XB 1.07 to 1.21 and OUTP over OUTN 1.08 to 1.26, against 1.13 to 1.30 and 1.20 to 1.53 at a613fd2. Mirrored routing of the halves is not built.
     - ``tests/test_block.py`` (the pair runs straight in and is matched) and ``violations``. The balance is from ``signoff extract`` and is no test.
   * - SKY130 ota1 stood at 0.605, 27 um2 over the floor, less than one branch slot across its ring.
     - Major
     - The search runs eight times 3,000 steps, which gives 0.682 and 0.628 on SKY130. The SKY130 ota2 keeps 57 um2 over the floor. No guard band over 0.6 is set.
     - The layout check on every built cell.
   * - A comparator of nine small rows on one side of one channel reached 0.30 in a rectangle model, because rows do not go right of the channel.
     - Major
     - None yet. The comparator's issue must show its utilization on its rows' outlines before it is drawn, or place rows on both sides.
     - Not built yet.
   * - The tests placed no opaque part, well, bar, sideways pin or slot, so the faults above passed them.
     - Major
     - ``violations`` checks a plan from its placements, links and trunks alone, and ``plan`` refuses a plan that breaks a rule.
     - ``tests/test_floorplan.py::test_planted_faults_are_found`` (nine planted faults) and ``test_random_parts_give_legal_plans`` (forty seeded sets).
   * - An outline drawn larger than its instance would raise the utilization, only the OTAs have a floor, and no test held each OTA's area.
     - Minor
     - The layout check fails an outline that is not the extent of the shapes inside it. Each block family gets its floor as it lands.
     - ``tests/test_utilization.py`` (an outline larger than its instance, and each OTA within 0.6 of its first area).
   * - The Miller array's other shape adds eight dummy units, and nothing held the choice to the drawn one.
     - Minor
     - The OTA offers the primitive's own shape only.
     - The OTA schematics, unchanged in devices.
   * - A part whose pins fit no shape gave a bare "no arrangement", and a sideways pin behind another pin was taken on trust.
     - Minor
     - The floorplanner names a part that has no shape with room for its escapes, and refuses a sideways pin with another pin between it and its edge.
     - ``tests/test_floorplan.py::test_escapes_that_fit_no_shape_fail_plainly`` and ``test_a_sideways_pin_behind_another_fails_plainly``.
   * - The 0.6 um between parts was typed, not tied to a rule.
     - Minor
     - It is stated against urpm.2 (0.84 um) between two SKY130 resistor arrays, whose markers lie about 0.22 um inside their outlines.
     - drc of both OTAs. No run places two instances at exactly the gap.

Sizing with the fitted OTAs
---------------------------

Cases of the sizing once each extracted OTA's two-pole fit replaced the single-pole OTAs of the loop model. The figures are from ``python -m giaprimlib.sizing`` and ``make sizing-report`` at the commit that brought in the fitted OTAs, with ``design/ota_fits.yaml`` written from signoff runs of the OTAs that the same sizing draws, unless a row names an earlier step of that change.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Forty random starts of the ideal-OTA loop gave a worst SQNR of 68.6 dB at SKY130 ss_hot_rcmin, and the fitted OTAs cost a further 0.88 dB there, so one start of the transistor-level bench could read about 67.3 dB SNDR at 85 C, under the 68 dB row. Any change to a netlist is a new start.
     - Major
     - The sizing runs the loop with each corner's fits and judges it by the worst of fifty starts (ten at seed 1, forty at seed 2) at each bench's loop gain with the hot thermal sum, which must reach 68.5 dB. DAC2 moved from 1.5 c to 24/13 c (DAC2 current 2/13 of DAC1, R2 unchanged) and the zero from 12 to 13 kHz. The judged SNDR is 69.71, 70.15 and 70.29 dB on SKY130 and 70.11, 70.13 and 69.53 dB on SG13G2 (tt, ss_hot_rcmin, ff_cold_rcmax). At the old shape, on the loop as now sized, the same starts give a worst SQNR of 69.50, 69.35 and 69.14 dB on SKY130 and 67.77, 68.77 and 68.38 dB on SG13G2, against 70.34, 70.85 and 71.02 dB and 70.92, 70.94 and 70.23 dB as sized (table of changes).
     - Modulator sizing, section Worst of fifty starts, and ``tests/test_sizing.py::test_worst_of_fifty_reaches_the_requirement``, ``tests/test_fitted.py`` (worst of a written set in both orders, 68.4 and 68.6 dB, empty and NaN sets, the fitted integrator against a hand calculation, planted swapped fits and a flipped sign).
   * - The first pass of the change judged the loop on fits of OTAs that the same sizing no longer drew, because raising c made C2 smaller and redrew OTA2.
     - Blocker
     - The fits name the drawn OTAs by a digest (devices, Miller and nulling parts, sense units, bias and load), a judgement on stale fits does not count as met, and the change was built, signed off and fitted again until the digests agreed on both kits (five passes).
     - ``tests/test_sizing.py::test_fits_are_of_the_drawn_otas`` and ``test_worst_of_fifty_reaches_the_requirement``, ``tests/test_fitted.py::test_digest_follows_the_drawn_ota``.
   * - The judged fifty are one draw. On 40 fresh sets of fifty, 4 sets on each kit fell under 68.5 dB at some corner (SG13G2 tt down to 67.26 dB), on an intermediate sizing.
     - Major
     - None that removes it, since the transistor-level bench is one start too. The report prints the expected worst of fifty over twelve tuning sets and how many fall under 68.5 dB: 0, 0 and 1 of 12 on SKY130, and 0, 2 and 1 on SG13G2.
     - Modulator sizing, section Worst of fifty starts. The sndr rows, whose bench is not built yet.
   * - The DAC2 weight was first taken at 2 c, and 24/13 c only after 2 c read 68.42 dB on the judged fifty at SKY130 ff_cold_rcmax, so the judged figure does not stand apart from the choice. On the loop as now sized, 2 c and 24/13 c lie within 0.1 dB of each other on the tuning sets (least over the corners 70.09 against 70.49 dB on SKY130 and 69.96 against 69.91 dB on SG13G2).
     - Major
     - None. 24/13 c had the higher least over both kits on the tuning sets of the loop before the change (70.09 against 69.92 dB), and the difference is within the sets' scatter either way. The table of changes prints both weights.
     - Modulator sizing, table of changes.
   * - With the swing checked over ten starts, one of the judged fifty took SKY130 integrator 2 to 75.7% of the allowed swing at the highest loop gain, and the tt fits gave more than the ss_hot_rcmin fits there.
     - Major
     - The swing is checked over the fifty starts with the fits of all three corners at each loop gain, and c is the largest value on a 0.005 grid that holds it (0.115 on SKY130, 0.110 on SG13G2). A first grid rule, which took 0.98 of the scaled value, skipped 0.110 on SG13G2 and left its ff_cold_rcmax at 67.99 dB.
     - ``tests/test_sizing.py::test_sized_design_meets_its_own_rules`` (every swing row at 75% or less) and ``test_c_grid_rounds_down_and_refuses_less_than_a_step``.
   * - The integrator 2 trim was judged at the two ends of its rounding only, and how its code follows integrator 1's was not stated. Interior points missed where the ends met.
     - Major
     - Integrator 2 takes its code nearest to integrator 1's capacitance, and its rounding is swept over seven points of plus and minus half its largest step. The fewest bits from which every larger count meets 68.5 dB are 4 on SKY130 and 5 on SG13G2 (4 bits read 68.15 dB at tt), against the 3 that the CI budget plans, so the trim switches cost 4 and 8 MOS devices more than planned.
     - ``tests/test_sizing.py::test_integrator2_bits_are_the_fewest_that_keep_the_requirement``. The device count is the integrators' issue's.
   * - At the loop-gain bounds that trim and drift allow, an intermediate sizing read 67.94 dB at SG13G2 ss_hot_rcmin (1.110) and 68.32 dB at SKY130 ss_hot_rcmin (0.913).
     - Major
     - The final sizing is judged at both bounds as well, with the fits of the corners where they occur.
     - ``tests/test_sizing.py::test_worst_of_fifty_at_the_loop_gain_bounds``. The re-trim interval still misses its window, a listed miss.
   * - OTA2's bandwidth figure mixed stale fits with the new current, carried no phase margin and took fits of 43% error without a flag.
     - Major
     - ``ota_needs`` in the sizing gives each OTA's unity-gain frequency, phase margin, gain and fit error at every corner, from the current fits, and marks a fit over 10% as poor.
     - ``tests/test_sizing.py::test_ota_needs_follow_the_fits``.
   * - The model holds the decision delay at 1.8% of T. At 3.6% the expected worst of fifty falls by 0.3 to 0.7 dB and an intermediate sizing read 67.94 dB at SG13G2 ss_hot_rcmin.
     - Major
     - None here. The comparator, latch and drivers must meet 7 ns at ss_hot_rcmin, the block budget.
     - The comparator's issue. The table of changes gives the cost of 3.6%.
   * - With every resistor at rcmax the SG13G2 thermal and distortion sum is -77.73 dB at 27 C, over the -78 dB that the sizing holds at the typical resistor.
     - Minor
     - None yet. The bench corners are unaffected (ss_hot_rcmin is hot and low in R, ff_cold_rcmax reads -77.96 dB at -40 C).
     - ``tests/test_sizing.py::test_thermal_sum_at_every_resistor_corner``, a listed miss on SG13G2.
   * - The digest of a drawn OTA left out the bench's bias current.
     - Minor
     - ``ibias_a`` is part of the digest.
     - ``tests/test_fitted.py::test_digest_follows_the_drawn_ota``.
   * - The fits file named a commit with uncommitted changes, so the fits could not be made again from it.
     - Minor
     - The fits file is written again from the committed tree after the change lands, and names that commit.
     - The header of ``design/ota_fits.yaml``.
   * - The c grid leaves a sizing near a grid line, where a 1% move of the peak would redraw OTA2.
     - Minor
     - None. The digests show when the fits and the drawn OTAs part, and the scaling attempts in the sizing give the peak at each step.
     - ``tests/test_sizing.py::test_fits_are_of_the_drawn_otas``.
   * - The ac and swing benches of the redrawn SKY130 OTA2 settled at false operating points (outputs past the rails) at tt, under signoff's start-up file.
     - Major
     - The swing bench starts its outputs at their held levels, and the ac bench skips the first Newton pass. At ss, -40 C and 1.98 V the ac bench still settles falsely, and its check refuses the figures there.
     - The ota2 rows of both dsm configurations, and Runs at the crossings, section OTA, listed under ``crossings:sky130``.
   * - The sizing with fifty starts, the swing over every corner's fits and the integrator 2 table takes about 2.5 minutes for both kits, against about 48 s before, and it runs in every CI check.
     - Minor
     - None. The clean-clone check on two cores (``taskset -c 0,1 bash .ci/run``) took 8 min 48 s of wall time and 13.2 CPU minutes at the commit after this change, against 6 min 08 s and 10 CPU minutes before it, within the specification's 60 minutes.
     - The CI run of every landing.
