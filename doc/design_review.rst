Design review
=============

Three reviews of the plan of ``qdsm`` raised the cases below. The first raised
R1 to R13, which the plan already carries as fixes. The second raised S1 to S6,
which are entered here with what this project found when each case was run or
worked. The third came with the revision of the plan and raised V1 to V7. A row names the test or run that covers it, or
says which step of the plan will run it.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R1
     - The loop filter written as (A1 s^2 + A2 s + A3)/s^3 with A1 = 0.4576 has NTF poles at \|z\| = 2.0 with the half-period NRZ DAC, so nothing works.
     - serious
     - The corrected form H(s) = 0.862 + (2.0537 s^2 + 1.3958 s + 0.4576)/s^3, and rejection of any set with a pole above 0.9 or an out-of-band gain above the quantizer's limit.
     - ``tests/test_loop.py::test_published_set_nominal_pole_radius_and_gain`` (largest pole 0.53, gain 3.2) and ``::test_transposed_form_of_r1_is_unstable``. The acceptance study refuses the transposed form (``tests/test_sets.py::test_transposed_form_of_r1_is_refused``). A pole bound of 0.9 was replaced by the acceptance rule of V1.
   * - R2
     - The published set with a 1-bit quantizer has an out-of-band gain of 3.2 and diverges at every level.
     - serious
     - Narrowband-real gets its own 1-bit set, stable to -4 dBFS from RC 0.59 to 1.5.
     - Narrowband-real has its own 1-bit set of out-of-band gain 1.25, accepted at every factor from RC 0.59 to 1.5 (``tests/test_sets.py::test_own_set_accepted_at_every_factor``). The published set is refused for its gain of 3.2 and diverges with 1 bit at -60, -20 and -4 dBFS (``::test_published_real_set_diverges_with_one_bit``).
   * - R3
     - Unipolar DAC1 cells lift each virtual ground to about 1.36 V.
     - serious
     - Half-scale return cells at every virtual ground.
     - Not yet run. Step 3 checks the virtual-ground common mode of ``frontend`` at every corner.
   * - R4
     - An NMOS input at 0.9 V common mode leaves the tail 0.1 V at ss, -40 C, 1.62 V.
     - serious
     - Input and virtual-ground common mode at 1.0 V, and headroom sized at the worst point.
     - The OTA1 sizer holds Vds - Vdsat of 50 mV for tail, input, cascode and load devices at every grid point (``nisqal/size/ota_telescopic.py``, requirement ``margin_v``). The signoff row ``ota1_headroom`` measures it after extraction at -40, 27 and 125 C at every locked corner, which includes slow_hot and ss, -40 C, 1.62 V. The least was 86 mV, at slow_hot and 125 C (:doc:`ota1`).
   * - R5
     - Without scaling, stage 3 must swing ±0.55 V per side, more than a folded cascode reaches at slow_hot.
     - serious
     - Stage 3 and its feed-forward and direct paths scaled by one half, ladder at ±0.5 V differential.
     - Every stage is scaled through its C bank so that its peak over the RC study, at -4 dBFS with a 30 % margin, fits its OTA, stage 3 at half scale or less (:doc:`loop`). Stage 3 needs ±0.287 V a side in quadrature-2M and ±0.282 V in narrowband-real against the ±0.29 V of R5. ``nisqal build`` refuses scales that the study does not bear out, and ``tests/test_sets.py::test_swing_just_inside_and_just_outside`` checks the rule.
   * - R6
     - The retiming latch and driver sit outside the DLL, so the DAC edge moves by 4 % of Ts while a tap-based row passes.
     - serious
     - A replica of latch, swapper and driver ends the line, and the rows are measured at the switch gates. See S2 for the number of replicas.
     - Not yet run (step 7).
   * - R7
     - A line whose fastest setting is already longer than a period pins at the fast end.
     - serious
     - Lock-range rule on the hard sides, reset to the fast end.
     - Not yet run (step 7). See S3.
   * - R8
     - One open stage-1 Rcross is shaped by the NTF and likely cannot fail image rejection.
     - serious
     - Predict it behaviourally and keep it as a listed miss if masked.
     - ``python -m nisqal.predict r8``: with the I path's Rcross1 open, the worst of the three tone-to-image ratios of the own quadrature-2M set is 56.6, 60.2 and 49.9 dB at RC 0.76, 1.0 and 1.28, and a linear model of the asymmetric resonator agrees within 0.25 dB at the lowest tone. The fault alone is not expected to fail ``image_rejection`` at 40 dB, though it is nearer than the 60 dB foreseen, and added in phase to a mismatch sample near 44 dB it could reach 40 dB. It stays a listed miss (``nisqal:fault:open_rcross``) until the irr fault run is made with ``frontend``.
   * - R9
     - A quartered OTA1 tail costs only 2 to 4 dB of SNDR.
     - serious
     - Predict it and keep it as a listed miss if masked. The OTA1 rows catch it.
     - ``python -m nisqal.predict r9``. The case as raised does not hold. Quartering the tail alone leaves the loads carrying at least 104 uA each against 25 uA from the tail, so the outputs rail: ngspice on the committed OTA1 with only the tail quartered reads -6.5 dB of gain with the outputs at 1.78, 1.59 and 1.96 V at tt, slow_hot and fast_cold. The behavioural loop with those figures in stage 1 gives 80.9, 70.7 and 70.8 dB at -6 dBFS, with short-form bands reaching down to 70.3, 67.9 and 61.2 dB, so ``sndr_q2m`` is expected to miss the fault, narrowly at fast_cold. A linear one-pole model of a railed amplifier is the weak part of that prediction. The OTA1 rows catch it: the gain row reads -6.5 dB and the common-mode error 0.6 to 1.0 V against 30 mV.
   * - R10
     - The record plan of the first draft took 68 to 132 minutes on 8 cores.
     - serious
     - Image-rejection runs on ``frontend`` with a behavioural back end, a budget of 1,000 MOSFETs, and the cost per period measured.
     - The measured cost and the projection are in :doc:`simulation_budget`. OTA1 holds 28 instances after merging (V2).
   * - R11
     - Short records read 62 dB on an ideal loop whose true SNDR is 87 dB.
     - serious
     - A decimation filter of at least 100 dB before a coherent rectangular FFT.
     - ``tests/test_spectrum.py::test_q2m_filter_rejects_100_db``, ``::test_nbr_filter_rejects_100_db`` and the SNDR tests on synthetic records. ``tests/test_short_form.py::test_short_form_spread_holds_the_long_record`` puts the 16,384-period figure of each mode inside the band of 200 short records (:doc:`loop`). The narrowband-real short form still reads a median 9 dB low (B3).
   * - R12
     - R1 at 40 um2 gives a 5 % chance that the worst of 8 samples falls below 40 dB of image rejection.
     - serious
     - Each R1 and Rcross1 at least 160 um2.
     - ``loop.r1_width`` chooses the narrowest kit width that meets the area, checked by ``tests/test_loop.py::test_r1_area_rule_of_r12`` and ``::test_r1_area_just_past_the_limit``. The Monte Carlo is not yet run (steps 3 and 9).
   * - R13
     - ngspice ignores the temperature coefficient of res_xhigh_po, so transistor-level runs reach RC 0.76 to 1.28 only.
     - serious
     - ``grid.py`` applies the model card's coefficient, and the behavioural study covers 0.59 to 1.5.
     - ``tests/test_grid.py::test_rc_range_with_and_without_the_temperature_coefficient`` reads the range both ways. The OTA1 sizer evaluates the grid with the coefficient and the three locked corners without it. ``tests/test_resistor_temperature.py`` reads a 5.73 um by 80 um body in ngspice at 28.230, 28.231 and 28.222 kOhm at -40, 27 and 125 C, against 33.08, 28.09 and 22.02 kOhm with the card's coefficient. ``nisqal study`` covers RC 0.59 to 1.5 (:doc:`loop`).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - S1
     - The published quadrature-2M set loses stability at small RC. Its largest NTF pole is 1.05 at RC 0.76 (slow_hot as ngspice sees it) and 1.62 at RC 0.59, and its out-of-band gain is above 3.5 at RC 1.28 and 1.5. Checked, the case holds.
     - serious
     - Quadrature-2M gets its own 3-bit set that meets the acceptance rule at every RC factor from 0.59 to 1.5, and stages and DACs are sized from it.
     - ``tests/test_loop.py::test_published_set_at_rc_extremes`` reproduces the poles, ``tests/test_sets.py::test_published_set_refused_at_rc_0_76`` refuses the published set and ``::test_own_set_accepted_at_every_factor`` accepts the own set, worst SQNR 76.9 dB at RC 1.5. ``nisqal:case:q2m_robust_set`` left the pending list.
   * - S2
     - With one replica after eight cells the loop locks 8d + r to Ts, and the DAC edge at the switch gates arrives at 4d + r = Ts/2 + r/2. With r = 0.8 ns at 128 MHz that is 5.1 % of Ts late. Worked by hand, the case holds.
     - serious
     - Two replicas of latch, swapper and driver in series after the eight cells, so 8d + 2r = Ts and the edge is at Ts/2. Listed as ``nisqal:case:dll_two_replicas``.
     - Not yet run (step 7, DLL bench at the switch gates).
   * - S3
     - A phase-frequency detector released while the line output is pending reads the line as late and holds the control at the fast end for good. ``qdsm`` has no reset.
     - serious
     - A reset input that sets the control to the fast end and clears the detector, with the reference flip-flop enabled only after the first line-output edge. The DLL bench releases reset at several phases of clk. Listed as ``nisqal:case:dll_reset``.
     - Not yet run (step 7).
   * - S4
     - In narrowband-real a 190 kHz tone takes 341 periods, so a 48-period step of the staircase covers 51 degrees. Started at time zero, the -4 dBFS step spans 321 to 11 degrees of phase and peaks at 0.40 of full scale, about -8 dBFS. Worked by hand, the case holds.
     - serious
     - Each amplitude of the narrowband-real stability test is held for at least one whole tone cycle after settling, in separate runs. Listed as ``nisqal:case:nbr_stability_steps``.
     - The verdict on the behavioural loop is built. ``tests/test_spectrum.py::test_hold_window_three_quarters_of_a_cycle``, ``::test_counter_judged_inside_the_window_only`` and ``::test_state_leaving_its_budget_names_the_period`` check the window and the verdict. ``tests/test_behave.py::test_held_tone_reaches_both_peaks_in_the_window`` shows the full amplitude both ways within 256 periods, and ``::test_maximum_stable_input_of_the_textbook_one_bit_loop`` reads -2 dBFS. ``nisqal study`` holds each amplitude for a full tone cycle from each path's zero crossing at every RC factor, and reads -3 dBFS at worst in narrowband-real (:doc:`loop`). The nbr bench is not built yet (step 8).
   * - S5
     - After an overload the effective quantizer gain falls and the loop can stay in a large oscillation after the input returns to -6 dBFS. Nothing detects or clears it. Reasoned only, since the loop model is not built.
     - serious
     - A detector of a long run of one end code that briefly shorts the integrator capacitors, and a stability bench that ends with a return from 0 to -6 dBFS and requires normal operation to resume. Listed as ``nisqal:case:overload_recovery``.
     - ``nisqal study --recovery`` (:doc:`loop`). With the OTA outputs clipped at twice their swing, both own sets recover from 0 and +2 dBFS at every RC factor in 20 of 20 draws, without the detector within 51 periods of the return and with it within 27. The detector is built with a run length of 18 and a clear of 8 periods. The circuits and the stability bench are not built yet.
   * - S6
     - The DLL rows simulate the cell ``dll``, which holds only the replica. The real DAC clock load in ``qdsm`` is 14 latches and their wiring, which can move the edge by more than 3 % of Ts unseen. Reasoned only, since neither cell is built.
     - serious
     - Project rows in both whole-modulator benches measure clk to the DAC1 switch gates in the extracted ``qdsm`` against ±3 % of Ts, and the replica carries the real clock load. Listed as ``nisqal:case:dac_edge_in_qdsm``.
     - Not yet run (step 8).

Review of the revision
----------------------

The plan was revised after the first landing. Of the cases raised with the revision, V2 and V5 are
worked here, V1, V3, V4 and V7 come with the behavioural loop, the own sets and the study, and V6 is
measured as far as OTA1 allows.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - V1
     - A pole-radius bound of 0.9 refuses usable sets, because every set moves its poles towards z = 1 at RC 1.5.
     - serious
     - Acceptance by stability, behavioural overload and SQNR margin at every factor, the out-of-band gain bounded at nominal only.
     - ``sets.accept`` (:doc:`loop`). ``tests/test_sets.py`` has each bound just inside and just outside: a pole at 0.999 and 1.0, one overloaded draw, the SQNR floor and 0.01 dB under it, the gain at its limit and 0.1 % over, and 1-bit sets of gain 1.59 and 1.61. The own sets reach 0.934 and 0.946 at RC 1.5 and are accepted.
   * - V2
     - signoff's extraction makes every 4 um finger an instance, so OTA1 is 766 instances and 0.48 s per period in the integrator bench, and the block cannot be simulated in CI.
     - serious
     - The project's own extraction flattens the layout and merges fingers with Magic's ``ext2spice merge conservative``, and signoff simulates it as each cell's ``extracted`` netlist (:doc:`extraction`). OTA1 holds 28 MOSFET instances for 474 fingers.
     - ``tests/test_extract.py``: at most 40 instances, the same MOSFET count after expansion and capacitance within 5 % of signoff's extraction, and ``::test_ota1_bench_agrees_on_both_netlists`` on the gain, unity-gain frequency, phase margin and common-mode error. The cost of both netlists is in :doc:`simulation_budget`.
   * - V7
     - The clear switches sit at 1.0 V, where a 10 um transmission gate is weak at ss, -40 C, 1.62 V, so one period clears too little.
     - serious
     - A clear of several periods, sized with the switch at the worst point for less than 1 % residue.
     - ``python -m nisqal.predict v7`` measures the 10 um gate at 30.6 kOhm at ss, -40 C, 1.62 V and 1.56 kOhm at tt, not the 80 kOhm of the case. With the 1.9 pF C1 of narrowband-real it still leaves 15 % after 8 periods, so the clear is 8 periods with 25 um gates, 0.93 % left at the worst point (:doc:`loop`). The ``frontend`` row comes with ``frontend``.
   * - V5
     - The kit scales mismatch by its own multiplier, which ``M=`` does not set, so a merged device draws one finger's mismatch for the whole device.
     - serious
     - The own extraction and the netlister write ``mult`` beside the multiplier of every MOSFET, and ``mult`` and ``mf`` beside that of every MIM capacitor. The case as raised names ``mf`` for MIM capacitors, which holds for the kit's per-device model files. The combined library that every bench loads reads ``mult``, and ignores ``mf`` without a warning.
     - ``tests/test_mismatch.py`` over 200 fixed-seed draws: merged over split sigma 1.106 for an eight-finger nfet and 0.963 for four MIM units, against 2.768 and 1.970 with ``M=`` alone. The split MIM sigma is checked against the library's coefficient by hand. C1's own area rule comes with ``frontend``.
   * - V3
     - A counter shared by both paths counts every period in which either 1-bit code repeats, and clears the integrators during the SNDR record.
     - serious
     - One counter per path, restarted by its own code change; either one clears both paths.
     - ``behave.Counters`` and ``tests/test_behave.py::test_counters_are_per_path``. ``nisqal study`` drives both modes at -6 and -4 dBFS with Q 0, 45, 90 and 135 degrees behind I and the three lowest bins at all eight RC factors, and no counter fires (``tests/test_study.py::test_no_counter_fires_at_minus_six_and_minus_four_dbfs``). The longest single-path run of the stable loop at -4 dBFS is 12, so the run length is 18.
   * - V4
     - Two behavioural loops 1e-4 apart in one coefficient part after about 700 periods, so a 3 dB comparison of a short ngspice record with one behavioural record fails at random.
     - serious
     - The short form is judged against the 0.5 to 99.5 percentile band of 200 behavioural records that differ only in their initial state, and 3 dB applies to long records only.
     - ``behave.short_form_band`` (:doc:`loop`). ``tests/test_short_form.py::test_loops_apart_in_one_coefficient_fall_in_each_others_band`` puts each loop's median and at least 90 % of its records inside the other's band, and ``::test_figure_just_outside_the_band_is_refused`` refuses 0.01 dB past either edge. Each comparison of one transistor-level record carries a chance of a false failure, measured in B8.
   * - V6
     - At 210 iterations per period, 4.9 us per instance and 1,300 instances the whole-modulator runs need 7.6 core-hours, about 70 minutes of CI on 8 cores. Kit flip-flops do not merge.
     - serious
     - A budget of 1,100 simulated instances after merging, kit cells counted from their netlists, own small latches and counters.
     - ``python -m nisqal.budget`` projects the plan from the cost measured on the merged OTA1 bench (:doc:`simulation_budget`). At the measured 7.1 us the plan needs 74.9 minutes of benches on 8 cores at 1,100 instances, and fits CI up to 602. Listed as ``nisqal:budget:block_instances`` until ``qdsm`` is measured. Each cell issue adds its instances and iterations.

Found with the behavioural loop
-------------------------------

Building the behavioural loop and the spectrum figures raised the cases below. Each was run on the
loop, and none eases a limit. The peaks and gains quoted in B1, B4 and B5 come from short scratch
runs of the behavioural loop made while it was built, which are not kept in the repository. The
tests in the last column reproduce each case, not every number, and ``python -m nisqal.behave``
gives the filter figures of B3.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - B1
     - Stage 3 integrates its inputs, so its output carries the quantizer input plus the direct path, d2/4 of full scale times the code. On the published quadrature-2M set at nominal RC it peaks at 0.82 V differential at -4 dBFS while the quantizer input peaks at 0.53 V. Review R5 budgets about 0.58 V for stage 3.
     - serious
     - The state scaling of the next step takes stage 3's own output, not the quantizer input, as the swing to fit, or moves the direct path into stage 3 in a form that does not add to its output.
     - The state scales fit stage 3's own output, ±0.287 V a side in quadrature-2M (:doc:`loop`), and ``nisqal:case:stage3_swing`` left the pending list. The direct path stays at the quantizer.
   * - B2
     - ``loop.stage_one`` loads OTA1 with the a3 path. In the loop as modelled, a3 is fed from the input and a DAC at stage 3, and OTA1 drives R2, Rcross1, the Re(a2) path and the Im(a2) cross path. The load used for OTA1's sizing is heavier than the real one.
     - minor
     - ``loop.stage_one`` now takes OTA1's load from the R and C table of the own sets: R2, Rcross1 and the a2 paths, with C1. OTA1 was sized again on it.
     - ``tests/test_loop.py::test_r1_and_c1_by_hand``.
   * - B3
     - A 225-tap filter, the longest that the 256-period start-up of the nbr short form allows, takes off 1.0 dB at 0.4 MHz and 10.8 dB at 0.8 MHz, so the steep 1-bit noise there leaks into the three in-band bins through the rectangular window. The short form reads a median 9 dB below the 16,384-period record.
     - moderate
     - None in the filter, because a sharper transition needs a longer start-up. The behavioural band is computed on the same record, filter and window as the transistor-level figure, so the comparison stays fair, and the bias errs on the safe side of the SNDR row.
     - ``tests/test_short_form.py::test_short_form_spread_holds_the_long_record`` (107.0 dB inside 90.1 to 113.2 dB).
   * - B4
     - With Q 90 degrees behind I, a tone switched on at I's zero crossing starts Q at its peak, a full-amplitude step. On the published quadrature-2M set at -4 dBFS the stages then peak at 0.71, 1.21 and 1.42 V against 0.24, 0.33 and 0.79 V from each path's zero crossing, and the maximum stable input of one draw reads -3 dBFS against -1 dBFS. The 1-bit stand-in fires Q's counter at -2 dBFS.
     - serious
     - Each path of a stability run starts at its own zero crossing, Q at the one nearest to I's start and the earlier of two equally near. This is the start that C6 below gives. The first proposal, which it replaced, is the one that C1 to C8 answer.
     - ``tests/test_behave.py::test_a_path_started_at_its_peak_is_a_step``, ``::test_tone_starts_each_path_at_its_own_zero_crossing`` and ``::test_complex_stability_window_holds_both_paths``.
   * - B5
     - On the block's complex structure the published quadrature-2M set has an out-of-band gain of 3.73 at nominal RC, above the 3.5 that 3 bits hold, and its largest pole is 1.20 at RC 0.76 and 1.81 at RC 0.59. The architecture's 0.53 and 3.2 hold for the real prototype.
     - serious
     - The own 3-bit set is judged on the complex loop by ``loop.ntf_response`` and ``loop.ntf_poles``.
     - ``tests/test_sets.py::test_published_set_refused_at_rc_0_76`` reads the gain of 3.73. The own set takes its place (S1).
   * - B6
     - The image-rejection run holds three tones at -12 dBFS each. Started in phase they add to 3 A, a peak of -2.5 dBFS, and the published quadrature-2M set diverges on it at nominal RC.
     - moderate
     - ``behave.image_tones`` starts tone k of N at the Newman phase pi k^2 / N, which brings the peak to -3.6 dBFS, and the published set then holds. The irr bench takes the same phases.
     - ``tests/test_behave.py::test_three_tones_in_phase_overload_the_published_set``. The own quadrature-2M set holds three tones in phase, but its stage 2 then peaks at 0.65 V differential against the 0.58 V that OTA2 carries, and with the Newman phases every stage fits (``::test_three_tones_in_phase_leave_the_swing_of_the_own_set``).

Review of the stability start
-----------------------------

The first fix proposed for B4 started each path at its rising zero crossing, lengthened the
quadrature-2M hold by a quarter cycle and drove narrowband-real in phase. One reviewer, who saw the
plan, its reviews and the behavioural loop, ran the change on the stand-in loops over 200 draws
each (initial states within ±1 mV, seed 1) and raised C1 to C8. The shares below are the
reviewer's. The start of Q at its nearest zero crossing (C6) replaced the proposal, and the other
fixes come with the parts they name.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - C1
     - With Q switched on at its peak and the stages clipped at 1.5 times their settled -4 dBFS peaks, quadrature-2M leaves a budget of 1.3 times those peaks at -6 dBFS in 98 % of draws at RC 1.0 and all at RC 1.3. Narrowband-real at 90 degrees is unstable at -5 and -4 dBFS in 53 % and 82 %.
     - serious
     - Each path starts at its own zero crossing, as B4.
     - ``tests/test_behave.py::test_a_path_started_at_its_peak_is_a_step``. The clipped, budgeted case is not yet a test. It comes with the swing budgets of the own sets.
   * - C2
     - A hold of three quarters of a cycle from zero crossings reads the maximum stable input about 1 dB above a 2,048-period hold. Narrowband-real in phase is unstable at -3 dBFS in 1 % of draws short and 47 % long, quadrature-2M at -2 dBFS in 0 % and 30 %.
     - serious
     - The acceptance rule of the own sets and the RC drift study take the maximum stable input from long behavioural holds, the highest amplitude with at most 1 % of 200 draws unstable.
     - The acceptance rule holds -4 dBFS for 2,048 periods over 200 draws and allows none to overload (:doc:`loop`). The drift study is not yet built.
   * - C3
     - Just above the maximum stable input one verdict is a coin toss. Quadrature-2M at -1 dBFS is unstable in 61 % of draws, so one transistor-level verdict disagrees with the behavioural one in 35 to 48 % of CI runs there.
     - moderate
     - Transistor-level and behavioural verdicts are compared only where the behavioural share of unstable draws is at most 1 % or at least 99 %.
     - Not yet run. Comes with the stability benches.
   * - C4
     - From zero crossings the 0 dBFS hold overloads in only 84 to 95 % of clipped draws, and with clipping the loop recovered without the integrator clear in all 200 draws, so the recovery row cannot see a broken clear.
     - serious
     - The recovery row also fails when no counter fired and no clear ran during the overload, and the overload part is driven hard enough to overload every draw (+2 dBFS did in 200 of 200). A planted fault with the clear disabled, kept as a listed miss if the design masks it.
     - Not yet run. Comes with the recovery study and the stability benches.
   * - C5
     - Driven in phase, the two narrowband-real paths make identical codes, so a counter shared by both paths (V3) cannot be seen. At 45, 90 and 135 degrees the shared run at -4 dBFS reaches 19, 14 and 20.
     - moderate
     - The narrowband-real stability runs drive Q 135 degrees behind I. Q then starts 43 periods before I, inside the settling, and the window stays at 321 periods.
     - ``tests/test_behave.py::test_held_tone_reaches_both_peaks_in_the_window`` runs that drive. The shared-counter case comes with the V3 test.
   * - C6
     - The proposed quarter-cycle extension adds 576 periods to the record plan, 74.9 to 77.4 minutes of benches on 8 cores at 7.1 us per instance.
     - moderate
     - Q starts at its falling zero crossing a quarter cycle before I, so both paths pass both peaks in periods 32 to 160 and the plan keeps its periods.
     - ``tests/test_behave.py::test_complex_stability_window_holds_both_paths`` and ``::test_path_starts_take_the_nearest_zero_crossing``.
   * - C7
     - The hold window is inclusive, so a stability run is 161, 321, 417 or 577 periods, while ``budget.PLAN`` counts 160, 320, 416 and 576.
     - minor
     - ``budget.PLAN`` counts the last period when the stability benches are written.
     - Not yet changed. Comes with the stability benches.
   * - C8
     - The first wording of B4 and of :doc:`loop` said that the tone from zero crossings holds at -2 dBFS. That was one draw. At 90 degrees it fires in 36 % of draws, and in a long hold in 99 %.
     - minor
     - The pages name single runs as draws and quote shares where they were run.
     - This page and :doc:`loop`.
   * - B7
     - The OTA1 sizer and ``benches/ota1.sp`` load each output with C1 to ground. In the integrator C1 runs to the virtual ground, which also holds OTA1's gate capacitance, so the loop around OTA1 crosses over near gm C1 / (C1 + Cvg) / (CL + C1 Cvg / (C1 + Cvg)). For the 1.9 pF C1 of narrowband-real the bench overstates the load many times. For the 242 fF C1 of quadrature-2M and an input pair of 48 fingers of 4 um by 0.25 um, about 0.3 pF of gate capacitance by its area alone (estimated, not simulated), the feedback factor is near 0.45, and the crossover may fall below the 256 MHz that the bench reads as 398 MHz.
     - moderate
     - The rows stay as they are until the resonator is built. ``frontend`` measures the loop around OTA1 in place, and the resonator's pole-frequency row judges the stage as a whole. Listed as ``nisqal:case:ota1_feedback_factor``.
     - Reasoned and estimated only. Comes with ``frontend``.
   * - B8
     - The band of 200 records is meant to leave about one fresh record in a hundred outside. On the own quadrature-2M set, bands from five seeds of 1,000 records each held on average 98.2 % of another seed's records when built from 200 of them, and 96.9 % in the worst of 20 pairs (``python -m nisqal.behave coverage``). From 1,000 records they held 98.9 % on average and 98.1 % at worst. One transistor-level record compared with a 200-record band therefore fails falsely up to about 3 % of the time, and the two loops of the test below, each with its own 200 records, held only 92.5 % of each other's.
     - moderate
     - None yet. The comparison of a transistor-level short form takes the band from 1,000 records, about 9 s of behavioural run, or states its false-failure rate. Listed as ``nisqal:case:band_coverage``.
     - ``tests/test_short_form.py::test_nearly_every_record_of_one_loop_falls_in_the_others_band`` is a listed miss (92.5 % of records inside). ``::test_loops_apart_in_one_coefficient_fall_in_each_others_band`` holds the medians and 90 %.

Found with DAC1
---------------

Building DAC1 raised the cases below. D2 to D4 were found in scratch runs of the extracted cell at tt
that are not kept in the repository; the rows name what covers each case now. None eases a limit.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - D1
     - The paper's complex DAC has 16 cells for eight code lines. The flash here has seven lines a path, so two of 16 cells would have no line, and any fixed code on them offsets the DAC by a unit in the band.
     - moderate
     - 14 cells switch in seven pairs. The two free places of the 4 by 4 core hold the reference diode, which then matches the units as well as they match each other.
     - ``tests/test_dac.py`` checks the swap rule for all 64 code pairs and the cell's switches against it. ``tests/test_tile.py`` checks the placement.
   * - D2
     - A V-to-I converter first drawn inside DAC1, a PMOS-input amplifier driving the gate of the PMOS that feeds the reference resistor, saturated at tt. The amplifier's output stopped at 0.07 V, because the PMOS gate level lies above the amplifier's range, and the reference node sat 15 mV below vref.
     - serious
     - The amplifier drove an NMOS into a PMOS diode, which sets the gate line. That converter then met D3 and left the cell.
     - No converter is in DAC1 now. The bias cell comes with ``nisqal:cell:bias``.
   * - D3
     - With the converter inside DAC1, code lines ran beside the reference node and the amplifier output for long lengths, with 13 to 20 fF of extracted coupling each. A code change kicked the reference node by up to 0.47 V. The charge of such a kick leaves through the reference resistor, so the area that the amplifier integrates is the charge times the resistor whatever the node's decoupling, and the reference current moved for hundreds of ns.
     - serious
     - The converter belongs to the bias cell, as the plan's Bias section has it, and DAC1 takes iref. The cascode bias is held by a MIM capacitor. The static bench runs as DC operating points, so no kick from a previous code is read as nonlinearity.
     - ``benches/dac1.sp`` rows at three corners. The bias cell's own layout must keep code lines away from its reference node, which is listed with ``nisqal:cell:bias``.
   * - D4
     - The clocked bench first read every output as unsettled for the whole half period. The current of a bench source that holds a node with capacitance on it rang from step to step under trapezoidal integration, about 2.5 uA either side of a settled value, and ten-point sampling showed it as a slow drift. The cell's own nodes had settled within 0.3 ns.
     - moderate
     - The settling bench integrates by Gear, and the settled level is the one that the code sets, not a mean of the same period.
     - ``benches/dac1_settle.sp`` and ``tests/test_dacbench.py``, whose synthetic exponentials give the settling time by hand.
   * - D5
     - The retiming latch is open while clk_dac is high, so it closes at the falling edge, Ts/2 plus the clock's high time after the sampling edge. If the high time exceeds Ts/2 plus the comparator delay less the latch's hold time, the next decision passes early. The ports table of the plan says that a 50 % duty cycle of clk is not required.
     - moderate
     - None yet. A duty limit on clk, or a pulse from the DLL's line, is chosen with the comparator bank and the DLL. Listed as ``nisqal:case:dac_clock_high_time``.
     - Reasoned only.
   * - D6
     - The sizer's settling requirement is a small-signal estimate from the switch conductance and the junction capacitance. It does not see the gate feedthrough of up to 60 uA that the clocked bench shows at each edge.
     - minor
     - The clocked bench's row judges settling. The sizer's figure is named an estimate in the report and in :doc:`dac1`.
     - ``qdsm.toml`` row ``dac1_settle``.
   * - D7
     - The placer filled rows up to the cell's width. With many distinct nets a row's channel held up to 110 tracks, and Magic reported 431 places where a diffusion lay more than 15 um from a tap (LU.2 and LU.3).
     - serious
     - A row takes no more devices than leave 20 nets in the channel on either side.
     - signoff drc on DAC1. OTA1's layout is unchanged by the rule.
   * - D8
     - Each sign-off mismatch sample estimates the unit sigma from 14 units, which spreads by about 19 %, and every one of the 8 samples must hold.
     - minor
     - The sizer keeps its predicted sigma a factor of 1.3 below the 1 % budget.
     - ``qdsm.toml`` row ``dac1_unit_mismatch``, and ``tests/test_dac_prediction.py``.
   * - D9
     - The clocked bench on the extracted cell does not settle within a quarter period. Over 14 edges at 128 MHz the worst edge reads 3.52 ns, the whole window, at tt and slow_hot and 3.04 ns at fast_cold, against 1.953 ns. The schematic settles in 0.53 ns at tt through the same bench, a scratch run of ``benches/dac1_settle.sp`` on ``design/spice/dac1.spice``. In the extracted cell the code and swap lines carry about 100 fF of wiring each, which slowed the latch outputs to about 1.5 ns with the first drivers. The gate and clock edges couple up to 150 uA into the outputs through the extracted wiring, and the clock and logic lines that run beside the bias lines kick them, the inverted clock by 12.6 fF into the cascode bias and a latch node by 9.9 fF into the return gate line. With units of 1.2 uA the junctions and bias lines then recover with time constants near 0.6 ns, and a level stays up to 0.5 uA off its code's for several ns.
     - serious
     - Not met. Three attempts are recorded below. The shields and the swap latches that they pointed to are built (T2, T3), and the rebuilt cell reads 1.97, 3.08 and 1.06 ns at tt, slow_hot and fast_cold (U9). Listed as ``qdsm:spec:dac1_settle`` with the figures.
     - ``qdsm.toml`` row ``dac1_settle`` in every ``signoff run``.

The three attempts on D9, each run through layout, extraction and the settling bench at tt, are in the
table below. The third is the cell as built.

.. list-table::
   :header-rows: 1

   * - attempt
     - change
     - worst settling on the extracted cell
   * - 1
     - Latch stage and output inverter of one finger, and the swap signal's inverse from an inverter
     - the whole window, read before D4 was found
   * - 2
     - Latch stage of two fingers, a buffered inverse on every line, drivers of four fingers, the swap
       signal and its inverse from parallel transmission gates, Gear integration and levels from the code.
       A run with weakened pull-downs, so that each switch turns on before its partner turns off, read no
       better and was dropped
     - 3.52 ns at all three corners (``signoff run``); the schematic 0.54 ns at tt
   * - 3
     - Latch stage of four fingers, drivers of eight, transmission gates of six, a clock inverter of 16, and
       a MIM capacitor on the return gate line
     - 3.52 ns at tt and slow_hot and 3.04 ns at fast_cold (``signoff run``)

Review of DAC1
--------------

One reviewer, who saw the plan, its reviews, this page's D rows, the cell, its sizer and its benches,
ran the extracted cell and the behavioural loop and raised E1 to E5, entered here as D10 to D14. The
figures in the failing cases are the reviewer's, from scratch runs that are not kept in the repository.
The fixes were built with the rebuilt DAC1 (:doc:`dac1`).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - D10
     - Code lines couple into the outputs of the other path through shared channels: the retimed line q2 has 22.1 fF to ip and 0.3 fF to in, and qb0 has 20.9 fF to qp. In the settling bench at tt the I pair took an extra -48.5 to +40.4 fC in exactly the periods where q2 toggled, about 4 unit periods. In the behavioural q2m loop with those charges the image ratios at -12 dBFS were 48.1, 36.4 and 30.4 dB at 0.25, 1.0 and 1.75 MHz, against the 40 dB row, and 26.5 dB at RC 1.28 and 1.98 V. The static bench cannot see it, and the settling row reads it only as slow settling. Once ``frontend`` carries it, the image row would fail on the base design, and the two image faults would prove nothing.
     - serious
     - A row on the charge of each path over a period against its code's level, 50 % of a unit period (``dac1_charge``). Shielded channels and the coupling check (T3) take the coupling from the lines that switch into any output or bias net below 0.9 fF. The row still reads 241 to 346 %, the charge of the switch gates (U9), and is listed as ``qdsm:spec:dac1_charge``.
     - ``qdsm.toml`` row ``dac1_charge``; ``tests/test_dacbench.py`` checks the figure by hand; ``make coupling``.
   * - D11
     - DAC1's noise is far above its share of the stage-1 noise budget. At 125 C over 2 to 200 kHz one unit under its cascode has 3.74 times the current noise of the R1 body, a return unit 1.36 times, and seven units on the shared reference diode 60 times in all, against the 6 R1 bodies that ``NOISE_EXCESS`` allows a path with R1 included. The noise-limited SNR of narrowband-real would be about 65 to 67 dB against the 70 dB row. The ratio does not depend on R1, since the unit current scales with 1/R1. The transient benches carry no noise and the sizer has no noise requirement.
     - serious
     - Every unit and return cell is degenerated, 0.4 V and 0.35 V, the gate line is filtered near 50 Hz, the sizer has a noise requirement of 6 R1 bodies, and the ``dac1_noise`` row reads the extracted cell with 4kT/R of each kit resistor added. It reads 5.70 to 5.99 bodies, met (U10).
     - ``qdsm.toml`` rows ``dac1_noise`` and ``dac1_noise_linear``; ``tests/test_noise.py``; ``tests/test_dac_sizer.py::test_noise_just_past_the_budget_takes_the_next_return_drop``.
   * - D12
     - Mismatch of the return cells leaves a DC offset in the quadrature-2M band, and ``spectrum.sndr_db`` counts the DC bin of the 0 to 2 MHz band. 200 draws of a return cell gave 0.82 % of 4.17 uA, so the offset of a path is 5.8 mV at the input (one sigma), -35.8 dBc against the -6 dBFS tone. With unit mismatch of 0.63 % in the behavioural loop the SNDR read 48 to 56 dB with the DC bin and 80 to 87 dB without it. The unit mismatch row ties its limit to image rejection, while the swapper makes pair mismatch a complex gain that makes no image. The INL and DNL rows run without mismatch and read zero.
     - serious if the SNDR rows count DC
     - ``spectrum.sndr_db`` leaves DC out of tone and noise, as the plan's Spectra section asks, and the ``dac1_offset`` row holds each mismatch sample within 10 mV, 1 % of full scale. The return cells' resistors are 5.73 um wide (U4). The row reads 1.93 to 3.38 mV over the 8 samples, met.
     - ``qdsm.toml`` row ``dac1_offset``; ``tests/test_dacbench.py`` offset tests; ``tests/test_spectrum.py`` tests of a tone plus a DC term.
   * - D13
     - No row bounds DAC1's own delay after the switch gates. On the extracted cell at tt the charge centroid of the I steps lands 0.66 to 0.87 ns after the clock edge and the retimed lines cross mid-rail at 0.32 to 0.61 ns, 2.6 to 5 % of Ts past the gates where the DLL rows look. In the loop at RC 0.59 the out-of-band gain grows from 3.96 to 4.65 and 7.37 for delays of 0.5, 0.53 and 0.595 Ts.
     - moderate
     - The ``dac1_output_delay`` row reads the charge centroid of each step of half the swing or more after the clock edge, at most 3 % of Ts (U7). It reads 1.35 to 1.92 ns, not met (U9), and is listed as ``qdsm:spec:dac1_output_delay``.
     - ``qdsm.toml`` row ``dac1_output_delay``; ``tests/test_dacbench.py`` delay tests, one by hand on an exponential step.
   * - D14
     - The DLL replica of the plan, latch, swapper gate and switch driver in series, no longer follows DAC1's timing path. The current moves with the data-switch gates, which the latch inverters drive directly, and the swap gates trail them by 0.08 to 0.55 ns. clk_dac drives 14 latch stages of four fingers, a clock inverter of 16 and 87 fF of wiring, not 14 dummy latch inputs.
     - moderate
     - None yet. The replica follows the clock buffer, a latch with its output inverters and the data-switch gate load, with the 21 latch loads of the rebuilt cell, as W4 of the plan's review asks, when the DLL is built. Listed as ``nisqal:case:dll_replica_path``.
     - Reasoned from the reviewer's measured crossing times.

The reviewer found no failing case in the cell count of D1, in the two switch levels apart from D10 and
D14, in the latch beyond D5, or in the iref stand-in apart from D11. In the behavioural loop an inverted
Q DAC1 sign drives the loop unstable, with image ratios of 2.5 to 8.5 dB, so that planted fault stays
visible once D10 is fixed.

Found with the mode reader
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - M1
     - A mode file wrong in more than one field at once loaded when each value was valid alone. A real band of fs/2 loaded and would size a loop with an oversampling ratio of one, a complex band could lie on the other side of DC from its zeros, and only the first bad field was named.
     - moderate
     - Cross-field rules in ``nisqal.modes`` (:doc:`loop`, Mode files), every broken rule reported in one error with its fields and values.
     - ``tests/test_modes.py``, a file just past and one just inside each bound in ``tests/cases/``, and a file that breaks five rules at once.

Third revision of the plan
--------------------------

The plan's third revision moved stage 1 to a new impedance level, widened the acceptance study and
rebuilt DAC1. Its rows T1 to T7 and W3 were built here as below. W1, W2 and W4 belong to the frontend,
the DLL and the whole-modulator benches.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - T1
     - At R1 = 119.6 kOhm the DAC1 unit is 1.19 uA, and 22 fF of code-line coupling puts 4.4 unit periods of charge on an output.
     - serious
     - R1 is the largest value that keeps C1 at 1 pF in quadrature-2M, 33.97 kOhm at the scales of the widened acceptance study. The unit is 4.21 uA, and DAC1 was rebuilt with every width that carries unit current scaled by 3.52.
     - ``tests/test_loop.py::test_r1_and_c1_by_hand``. ``signoff run`` read ``dac1_charge`` at 146, 203 and 180 % at tt, slow_hot and fast_cold on the scaled cell, against 522 to 614 % at the first level. On the rebuilt cell the coupling is gone and the row reads the switch charge of U9.
   * - T4
     - The noise limit counted three times the R1 bodies and did not name DAC1's share.
     - serious
     - ``loop.noise_density`` counts the two R1 bodies, Rcross1, DAC1 at six R1 bodies and OTA1 through its noise gain at 125 C. The loop report prints the noise-limited SNR, 79.4 dB in narrowband-real and 71.9 dB in quadrature-2M. The ``.noise`` figure with 4kT/R of each kit resistor comes with the rebuilt DAC1 and the frontend.
     - ``tests/test_loop.py::test_noise_limited_snr_by_hand``, ``::test_noise_limit_just_past_and_inside``, ``tests/test_study.py::test_noise_density_by_hand``. DAC1's own figure is the ``dac1_noise`` row (D11, U10).
   * - T2
     - The swap lines crossed mid-rail up to 1.15 ns after the clock edge and the step landed about 0.6 ns late, which settling read as residue.
     - serious
     - The swap decision is the exclusive nor of the comparator lines, formed before the latches and retimed in a latch of its own, so that s and ns change with the data lines through equal gates. The step is not within 0.25 ns of the edge: the ``dac1_output_delay`` row reads 1.35 to 1.92 ns, most of it the switch charge of U9.
     - ``tests/test_dac.py::test_swapper_is_the_exclusive_nor``, ``::test_swap_and_data_latches_take_one_clock_through_equal_gates``; ``qdsm.toml`` rows ``dac1_settle`` and ``dac1_output_delay``.
   * - T3
     - clkb coupled 14.1 fF into the cascode bias and hq4 9.9 fF into the return gate line.
     - serious
     - The router keeps every line that switches out of a channel with a guarded net unless a vss shield track runs between them, and runs guarded trunks that pass such lines on metal4 over a vss plane. The own check ``nisqal.checks.coupling`` fails any guarded net with more than 2 fF from those lines. DAC1 reads at most 0.88 fF over 72 nets.
     - ``make coupling`` on every cell in ``make test``; ``tests/test_shields.py::test_dac1_without_one_shield_fails``; ``tests/test_coupling.py``.
   * - T5
     - The settling bench at its 10 ps step needs 1,849 iterations a period, and the plan's budget assumed 210.
     - serious
     - DAC1's instance count and cost per period at a largest step of Ts/40 are measured and entered in :doc:`simulation_budget`. The budget row stays pending until ``qdsm`` is measured.
     - ``python -m nisqal.cost benches/cost/dac1.sp`` as :doc:`simulation_budget` gives it; ``nisqal:budget:block_instances``.
   * - T6
     - The acceptance study tried one tone at the nominal DAC delay.
     - moderate
     - Every RC factor runs at 0.47, 0.5 and 0.53 Ts and takes the worst of three tones across the band. Both own sets pass with their coefficients unchanged, but a late DAC raises the peaks at RC 0.59, so both were synthesised again and only their state scales changed (:doc:`loop`, Acceptance).
     - ``tests/test_sets.py::test_gain_under_the_bound_at_half_a_period_and_past_it_at_0_53``, ``::test_set_held_at_half_a_period_overloads_at_0_53``, ``::test_worst_tone_in_either_order``, and ``python -m nisqal.sets accept`` on both mode files.
   * - T7
     - The loop page quoted NTF points of an earlier set, and the cross-resistor names were not checked against the paper.
     - minor
     - ``python -m nisqal.plots ntf`` prints the points from the live sets. The mapping to the paper's Table 7 is stated in :doc:`loop`.
     - ``tests/test_plots.py::test_ntf_command_prints_the_live_sets_against_loop_py``.
   * - W3
     - At the new level a 25 um mode gate behind the narrowband-real C1 raises the out-of-band gain past the 1-bit limit, and the 8-period clear leaves about 31 % of C1.
     - serious
     - ``behave.py`` models the switched part of C1 behind its gate. The mode gate is 90 fingers of 5 um, 3.36 kOhm at ss, -40 C, 1.62 V against R1/10 = 3.40 kOhm. The clear is 16 periods through 90 fingers and leaves 0.99 %. With the gate in the bank the out-of-band gain at nominal RC is 1.39.
     - ``tests/test_behave.py::test_mode_switch_in_series_by_hand``, ``tests/test_switch.py``, ``tests/test_study.py::test_mode_switch_takes_the_worst_gate_of_each_factor``, and ``nisqal study --workers 3 --recovery``. The frontend row on the narrowband-real stage-1 response at ss, -40 C, 1.62 V comes with frontend.

Found at the impedance level
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - L1
     - At the new loads the OTA1 search found no candidate. It set each core's tail with the shortest NMOS cascode, whose output resistance left about 36 dB at any tail current in a scratch scan of the sizer's model that was not kept, and it held the PMOS side at a fixed ratio to the input pair.
     - serious
     - Every cascode is tried in the core search, the PMOS side is chosen as current per unit, and the active set starts from the worst points of 24 unlike cores.
     - ``nisqal build`` meets every OTA1 requirement at its worst point, and ``signoff run`` meets every OTA1 row at the three corners (:doc:`ota1`).
   * - L2
     - With the CMFB pair and its fixed diode current set in references of 20 uA, a 1.2 mA tail left the common-mode loop with 20 to 44 degrees of margin or a 70 mV error, in scratch runs of the sizer's model that were not kept.
     - moderate
     - Both are shares of each side's current, 0.15 and 0.6 by default.
     - ``signoff run`` rows ``ota1_output_cm`` and ``ota1_cm_ringing``.
   * - L3
     - At 4.21 uA the DAC1 sizer's 2 um unit and 0.42 um cascode bias diode left the cascode with -726 mV of margin, and ``nisqal build`` stopped.
     - serious
     - Every width that carries unit current scales with the unit current from the 1.1948 uA at which it was sized.
     - ``tests/test_dac_sizer.py::test_widths_follow_the_unit_current``, and the DAC1 rows in ``signoff run``.
   * - L4
     - The OTA1 headroom bench at fast_cold, -40 C settled on a false operating point with the tail node below ground and read -617 mV.
     - moderate
     - The bench starts its operating point with the outputs at vcm.
     - ``ota1_headroom`` in ``signoff run``, 66.7 to 136.7 mV.
   * - L5
     - The extracted OTA1's narrowband-real unity-gain frequency fails 2 fs at 125 C with res and cap high, where the sizer's estimate meets it.
     - moderate
     - None. A larger tail costs supply current.
     - Listed as ``nisqal:case:ota1_ugf_nbr_hot``.

One reviewer helper, who had no part in the change, raised R18-1 to R18-7 with ngspice runs and
scratch loops.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R18-1
     - The noise limit counts DAC1 at six R1 bodies, the plan's degenerated figure, while the rebuilt DAC1 is not degenerated. At 60 bodies the noise-limited SNR would be 71.2 dB in narrowband-real and 64.2 dB in quadrature-2M, below the rows plus 6 dB.
     - serious
     - None here. The issue keeps the plan's figure until the rebuilt DAC1 measures its own, and the degeneration is the next step.
     - Listed as ``nisqal:case:dac1_noise``.
   * - R18-2
     - The capacitance of the 450 um mode and clear gates, about 0.5 to 0.9 pF at the stage-1 virtual ground and at the output, is counted neither in OTA1's sizing load nor in the behavioural loop. Against 1 pF of C1 it could take the feedback factor back to 0.45 to 0.56.
     - serious
     - None here. The frontend draws the gates, measures them in place with the loop-gain row of B7, and may give the quadrature-2M bank a clear gate of its own.
     - Listed as ``nisqal:case:switch_capacitance``.
   * - R18-3
     - Each RC factor took the mode gate only at the grid temperatures where that factor occurs, so RC 0.65, which occurs from about 89 C, took the gate at 125 C alone.
     - moderate
     - Each factor takes the worst gate over the grid temperatures that bracket every temperature at which it occurs, so RC 0.59 and 0.65 take 27 C as well.
     - ``tests/test_study.py::test_rc_factors_pair_with_their_temperatures``.
   * - R18-4
     - The mode gate was sized for its own drop about 1.0 V with no allowance for the virtual ground's common-mode error. With 50 mV more it read 4.4 kOhm at 69 fingers.
     - moderate
     - Both gates are sized over their swing plus 50 mV (review R3), and the mode gate grew to 90 fingers.
     - ``tests/test_switch.py::test_mode_swing_by_hand``, and ``nisqal study``.
   * - R18-5
     - ``Search.smallest_tail`` bisects on a condition that is not monotonic in the tail, since the gain falls again as the cascodes lose output resistance. No missed design was found in the cores scanned.
     - moderate
     - None yet. A scan from the bottom of the tail list on the active set would remove the assumption.
     - Reasoned and scanned by the reviewer. No test.
   * - R18-6
     - One OTA1 draws 1.37 mA at tt and 2.06 mA at its worst point, so two exceed the plan's 2.0 mA. The narrowband-real unity-gain frequency into 7.7 pF sets the tail, and the supply row is read in quadrature-2M.
     - moderate
     - None yet. A tail switched by ``mode`` is allowed by the plan and not built.
     - Listed as ``nisqal:case:ota1_supply``.
   * - R18-7
     - The noise model left out Rcross1's bodies and OTA1's noise gain through Rcross1 and C1, 0.57 dB in quadrature-2M.
     - minor
     - ``loop.noise_gain`` adds both.
     - ``tests/test_loop.py::test_noise_limited_snr_by_hand``.

The reviewer found the switched-bank equations, the clear residue through the mode gate, the switch
leakage at 125 C (about 1.3 nA), the acceptance study's wiring of tones and delays and the DAC1 width
scaling sound. The OTA1 sizing figures were not checked by the reviewer, whose sizer run did not finish.

Found rebuilding DAC1
---------------------

Rebuilding DAC1 with degenerated units, a filtered gate line, latched swap lines and shielded channels
raised the cases below. Each was found on the extracted cell through ``signoff run`` or a scratch
ngspice run of its settling bench, as the test column says.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - U1
     - With a cascode on vbn_cas under the NMOS copy that fed the return mirror, the bias loop through the return mirror and the cascode bias feed had a second operating point with no current in it. ngspice found it: the cascode bias sat at 0.16 V, the reference node at 62 V, and the static bench read the full scale 50 % low at tt.
     - serious
     - The loop is gone. The bias cell feeds the cascode bias and draws the return reference current (U2).
     - ``qdsm.toml`` row ``dac1_full_scale``, -0.06 % at all three corners.
   * - U2
     - A PMOS feed of the cascode bias or an NMOS sink of the return reference inside DAC1 needs about 2 V beside the other type's degenerated diode: the sink's drop and margin, the PMOS drop and a pfet_01v8 gate drive of 1.15 to 1.3 V. At tt the sink sat 16 mV into triode and the return cells gave 16 % too little. At ss, -40 C, 1.62 V a degenerated pfet_01v8 diode has its gate below vss, so no sink can hold it there.
     - serious
     - The bias cell feeds vbn_cas and draws vbp_ret through two new ports, which removes the loop of U1 but not the headroom: the port sits at 0.27 V at tt and 0.22 V at slow_hot in the benches, and below vss at 8 grid points (V19-1). Return devices of ``pfet_01v8_lvt``, which the layout generator does not draw yet, or a lower return drop are the fix, listed as ``nisqal:case:return_gate_cold``.
     - A scratch ngspice run of the diode alone at ss, -40 C, 1.62 V and 1.3 times the unit current read its gate at -0.17 V, and the reviewer read -0.03 V on the extracted cell with the bench's current. ``qdsm.toml`` row ``dac1_common_mode``, 0.5 to 1.8 mV.
   * - U3
     - ngspice drops the temperature coefficient of the kit resistor's body (a 5.73 um by 96.75 um body reads 34,135 ohm at 27 C and 34,126 ohm at 125 C), while the sizer took the reference current with it. A kit degeneration resistor in the sizer's deck then dropped up to 1.7 times its design value and failed every candidate.
     - moderate
     - The margin deck puts linear resistors of the silicon's value at each grid point under the units, which track the reference resistor as on the chip. The noise command uses the value that ngspice simulates.
     - ``tests/test_noise.py``, the value of each substituted resistor; the sizing report.
   * - U4
     - The degeneration resistor's mismatch sets the unit sigma: 0.93 % for a 0.69 um wide resistor at 0.3 V, 0.46 % at 1.41 um and 0.24 % at 2.85 um, in 300-draw runs of one unit. The return cells' resistors, a quarter of the unit's value, left offsets up to 15.9 mV over the 8 samples at 1.41 um.
     - serious
     - Unit resistors are 1.41 um wide and the return cells' 5.73 um.
     - ``qdsm.toml`` rows ``dac1_unit_mismatch``, 0.28 to 0.59 %, and ``dac1_offset``, 1.93 to 3.38 mV.
   * - U5
     - The first shielded build guarded the outputs and bias lines only. The code lines dq3 and di4 coupled 16.8 and 16.2 fF into f_ip, the source node of a return cell, which moved vbp_ret by up to 94 mV and the common mode of a path by up to 8 units at each change of the comparator lines.
     - serious
     - The degeneration, cascode and junction nodes are guarded too, 72 nets in all.
     - ``make coupling``, at most 0.88 fF.
   * - U6
     - The noise figure took the R1 body at the design value at every corner, while the full scale that the noise is set against is 0.5 V over R1 at the corner's res level.
     - moderate
     - The body is R1 as ngspice has it at the run's res level.
     - ``tests/test_noise.py::test_the_command_prints_each_figure_and_the_largest``, two kit R1 bodies read as 2.0.
   * - U7
     - With the levels that the codes set, the charge centroid of a step is the path's charge error divided by the step. On the cell before the rebuild, whose code lines coupled into the outputs, that read as a delay of 1.9 ns on a step of six units.
     - moderate
     - The delay row counts steps of half the full swing or more. The charge row bounds the rest.
     - ``tests/test_dacbench.py::test_only_steps_of_half_the_swing_count_unless_asked_and_no_step_fails``.
   * - U8
     - The benches' ideal reference sources have no compliance, and ngspice settled once with the reference node near 4 MV.
     - minor
     - Every DAC1 bench and the noise command start from a ``.nodeset`` near the bias (``dac.nodesets``).
     - ``qdsm.toml`` rows ``dac1_full_scale`` and ``dac1_noise`` at three corners.
   * - U9
     - Settling, charge and delay are not met on the rebuilt cell: 1.97, 3.08 and 1.06 ns against 1.953 ns; 241, 241 and 346 % against 50 %; 1.35, 1.37 and 1.92 ns against 0.234 ns, at tt, slow_hot and fast_cold. The coupling is gone. Most of the charge is a late step: a fit of charge against step over all periods gives a common delay of 1.04 to 1.45 ns (V19-3), of which the schematic holds 0.69 ns of gate feedthrough and the extracted lines, with their unequal rising and falling edges (V19-2), the rest. What is left follows the direction of the swap lines. Narrower switches halve the charge but leave the cascode below its 50 mV at ss, 125 C, 1.62 V with the current 15 % high, where the switches' source sits near 1 V.
     - serious
     - Not met after the attempts below. A latch whose two output directions are equally fast, equal line loads (V19-2), and switches that need less gate drive, such as low-threshold devices, would shorten the step and let the switches shrink. Listed as ``qdsm:spec:dac1_settle``, ``qdsm:spec:dac1_charge`` and ``qdsm:spec:dac1_output_delay``.
     - ``qdsm.toml`` rows ``dac1_settle``, ``dac1_charge`` and ``dac1_output_delay``.
   * - U10
     - With the gate line filtered near 200 Hz the noise of a path read 6.10, 6.02 and 6.22 R1 bodies at tt, slow_hot and fast_cold against 6, all of the excess at the all-one-side code, whose share of the reference diode's and the filter's noise is 49 times a balanced code's. The sizer's estimate, with linear resistors and without switches or extraction, read 5.73 at tt, 125 C. A larger drop on either side leaves less than 50 mV of margin at ss, 125 C, 1.62 V.
     - moderate
     - The filter's capacitance was doubled to 80 pF, which read 5.87, 5.74 and 6.01, and then its resistance to 40 MOhm, a corner near 50 Hz, which reads 5.84, 5.70 and 5.99 bodies, met. The estimate stays 0.46 below the extracted cell's worst.
     - ``qdsm.toml`` row ``dac1_noise``, each figure from ``signoff run`` on the rebuilt cell.

The attempts on U9 are in the table below, each run through layout, extraction and the settling bench.
The scratch runs are at tt, on the build before the return cells' resistors were widened (U4), and are
not kept in the repository.

.. list-table::
   :header-rows: 1

   * - attempt
     - change
     - settling, charge and delay on the extracted cell
   * - 1
     - The cell as sized, 6.72 um switches
     - 1.97, 3.08 and 1.06 ns; 241, 241 and 346 %; 1.35, 1.37 and 1.92 ns at tt, slow_hot and fast_cold (``signoff run``)
   * - 2
     - Switch drivers with two pull-down fingers of eight, so that a switch turns off more slowly than its partner turns on
     - 2.54 ns, 256 % and 1.43 ns (scratch)
   * - 3
     - Switches of 1.68 um and of 0.84 um, below the sizer's cascode margin
     - 2.03 ns, 122 % and 0.68 ns, and 2.14 ns, 106 % and 0.59 ns (scratch)

Review of the rebuilt DAC1
--------------------------

One reviewer helper, who had no part in the rebuild, raised V19-1 to V19-12 with scratch ngspice runs of
the extracted cell at the grid points and the sign-off corners, with resistors at their card values
where the case says so. The figures are the reviewer's, from runs that are not kept in the repository.
The reviewer ran the cell with the filter at 40 pF, which moves no operating point and no switch timing.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - V19-1
     - vbp_ret lies below vss at 8 of the 135 grid points, 19 with the current 15 % high, worst -0.12 V at sf, -40 C, 1.62 V, and below 0.15 V at 33 (54). The sizer has no requirement on the port voltages, and the benches feed them from ideal sources. vdd less vbn_cas is at least 0.22 V and vdd less iref at least 0.38 V with the current 15 % high.
     - serious
     - None in this step. A sizer requirement on the three port voltages and return devices of ``pfet_01v8_lvt``, or a lower return drop, which costs noise. Listed as ``nisqal:case:return_gate_cold`` with the figures.
     - The reviewer's grid run of the extracted cell at code 7, 7.
   * - V19-2
     - The switch gates cross mid-rail 0.32 to 1.45 ns after the clk_dac edge at ss, -40 C, 1.62 V and 0.20 to 0.86 ns at tt, against 0.08 to 0.17 ns on the schematic. A line rises about 0.4 ns later than it falls, because the latch pulls its held node up through two PMOS in series, and the line loads range from 61 to 149 fF. At that grid point the rows read 3.24 ns, 302 % and 1.75 ns.
     - serious
     - None in this step. A latch whose two directions are equally fast and equal loads, or a buffer for each switch line, before the DLL replica is fixed. Listed as ``nisqal:case:latch_edges``, and ``nisqal:case:dll_replica_path`` stays.
     - The reviewer's settling runs with the crossing of each line recorded.
   * - V19-3
     - The charge row reads mostly a common delay, 1.04 to 1.45 ns by a fit over all periods, and what is left follows the direction of the swap lines, a term of the I and Q codes together of the kind that makes an image. Steps of two units read the same delay as steps of 14, so the reason given in U7 does not hold on the rebuilt cell.
     - moderate
     - U7 and U9 now say so. The row limits stay. Splitting the post's figure into the common delay and the charge that is left is not done in this step.
     - The reviewer's fit of the sign-off runs.
   * - V19-4
     - Within one corner the centroids span 0.06 to 1.92 ns, up to 24.6 % of Ts, three times the spread of the corners' worst figures.
     - moderate
     - The pending row of ``dac1_output_delay`` gives the span. The acceptance study at those delays is not run in this step.
     - ``delay_least_ns`` of the settling post at each corner.
   * - V19-5
     - A line that switches but is missing from the netlist passed the coupling check: with clkb renamed, a coupling of 5 fF from it read 0 fF.
     - moderate
     - The check fails when a named aggressor is absent, as it already did for a guarded net.
     - ``tests/test_coupling.py::test_aggressor_missing_from_the_netlist_fails``.
   * - V19-6
     - The limit is 2 fF a net, so the nine guarded nets of one path could take about 18 fF together. Path I's read 4.40 fF and Q's 4.22 fF.
     - minor
     - None. The charge row reads each path's total charge in the clocked bench.
     - ``qdsm.toml`` row ``dac1_charge``.
   * - V19-7
     - The settling bench leaves the retimed ports unloaded. With 50 fF on each the rows at tt read 2.07 ns, 244 % and 1.363 ns.
     - minor
     - None until DAC2 and DAC3 give the load.
     - The reviewer's settling run with the port load.
   * - V19-8
     - The page and the pending list quoted figures of an earlier build, and the fixed-seed samples change with the layout, because ngspice draws mismatch in the netlist's instance order.
     - minor
     - Every figure on :doc:`dac1` and in the pending list is from the last ``signoff run``, and the page says that a sample changes with the layout.
     - The closing ``signoff run``.
   * - V19-9
     - U2 said that the sign-off corners hold the return gate near 0.27 V, which holds at tt only.
     - minor
     - U2 gives 0.27 V at tt and 0.22 V at slow_hot.
     - The reviewer's bench runs.
   * - V19-10
     - ``tests/test_shields.py`` builds the sizer's first candidate, not the built design, and removes a metal3 plane rather than a channel's shield track.
     - minor
     - None in this step. The test holds the router's rule on a cell of the same nets and rows.
     - ``tests/test_shields.py``.
   * - V19-11
     - No sign-off row holds DAC1's headroom on the extracted cell. The reviewer read the sizer's worst margins again on it, 64.5, 76 and 71 mV.
     - minor
     - None in this step. Listed as ``nisqal:case:dac1_headroom_row``.
     - The reviewer's margin runs at six grid points.
   * - V19-12
     - The noise substitution counts the kit resistor's heads twice, under 0.2 % of a figure.
     - minor
     - ``noise.substitute`` says so.
     - None needed.

The reviewer found the noise substitution, its bands and its R1 body, the offset and full-scale scaling,
the sign of the delay centroid and the coupling figures sound, and found the bias lines quiet in the
clocked bench: vbn moves 0.09 mV, vbn_cas 9 mV and vbp_ret 1.4 mV. The router beyond its separation rule,
the tiler, DRC, LVS and PEX, the simulation budget and noise at ss, -40 C were not checked by the
reviewer.
