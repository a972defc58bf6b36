Design review
=============

The plan was reviewed before design work by reviewers who had only the specification and the plan. Each
finding below was shown by arithmetic on a concrete case. A second set of cases came later from reading the
plan and the specification again; nothing was simulated for them. This table keeps each finding with its
failing case, its severity, the fix, and the test or run that covers it. "Not built yet" means the part that
the fix lives in does not exist yet, and the case is listed in ``signoff/pending``.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 6 28 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR-01
     - At slow, a 255 fF coupling capacitor with a 30 ps edge gives about 247 mV at the TX pad, and the
       channel takes 8 to 9 dB off a 30 ps pulse, so the worst PRBS7 peak at the RX pad is 80 to 90 mV
       rather than 110 mV.
     - high
     - Cc is 500 fF nominal (425 fF at slow) and the driver edge is at most 35 ps at slow. The pulse budget
       carries the channel's loss on the pulse, not its loss at 6 GHz.
     - ``pulse`` bench at slow (row pulse_peak), with 650 fF since the slow margin attempts. The model bench's
       pulse side at slow (margin_voltage, see ``signoff/pending``).
   * - DR-02
     - Hysteresis follows ID/gm, which rises with temperature, so a fixed ±50 mV becomes about ±65 mV at
       slow and ±39 mV at fast. The fast hold side goes negative.
     - high
     - hyst[1:0] sets the cross-coupled strength over ±35 to ±100 mV, and training picks the code. The model
       budgets both sides at every corner.
     - Pre-amplifier characterisation bench prints both trip points per code and corner. Logic bench cases
       hysteresis_scale_low and hysteresis_scale_high (the model's hysteresis ×0.6 and ×1.6): every lane
       trains and is error-free over 1,000 words. The model bench budgets both voltage sides at every corner
       (margin_voltage).
   * - DR-03
     - Calibration read each pre-amplifier through the SAFF and demultiplexer on the forwarded clock, so with
       every driver idle no clock arrives and every lane times out.
     - high
     - All 17 pre-amplifiers calibrate together with every driver idle, each read through cal_out and a
       two-flop synchronizer on the free-running word clock.
     - Logic bench case calibration_idle: 17 pre-amplifiers calibrate with every driver idle and no rx_clk15
       edge, each on the trim code that the model's offset gives. The offset bench draws 20 seeds on the
       clock lane's pre-amplifier beside 20 on the data one.
   * - DR-04
     - With hysteresis switched off the cross-coupled pair left the circuit, so its mismatch went untrimmed,
       and a trim current above It/α removed a trip point.
     - high
     - The cross-coupled pair stays in circuit in both modes. hyst_en low adds diode-load width instead. Full
       scale trim current is at most half the current that removes a trip point.
     - Offset bench at every corner: trimmed_mv, the midpoint with hysteresis on at the trimmed code over 20
       seeds on the data and clock pre-amplifiers (4.0 and 5.6 mV at typical and slow), and trip_points_missing
       at every trim code with hysteresis code 3.
   * - DR-05
     - The model fitted only relative delay steps, so its codes missed the deck's absolute clock path delay
       and the sampling edge fell outside the eye.
     - high
     - The model fits absolute delays through the spine tap and every delay code.
     - The lane bench takes its delay code from the absolute delay from the clock pre-amplifier's output to
       the SAFF clock pin at all 64 codes. The model bench fits the clock path at the corner from ten codes
       stepped in one run (``model/fit.py``, within 0.6 to 1.7 ps of the delay bench's tables), and the lane
       bench takes its delay code from the logic trained on that model.
   * - DR-06
     - No word alignment, so lanes return the same word rotated and in different cycles.
     - high
     - Known-seed alignment with a bit slip in rx_gearbox and FIFO read pointers.
     - Logic bench case unequal_rotations: rotations 0 to 15 on the 16 lanes, every lane delivering the TX
       generator's words at one latency.
   * - DR-07
     - Leaving idle from VTT, the first transition is half size, so the latch keeps a random state and the
       first run comes out inverted.
     - high
     - The TX sends a preamble of eight 0s and eight 1s when it leaves idle, and the RX discards it.
     - The lane bench sends the preamble and compares only after it and 40 settling bits. Logic bench case
       random_latch_states. The idle-to-active bench at slow and fast on transistors is not built yet (listed
       in ``signoff/pending``).
   * - DR-08
     - The delay range exceeds one UI, so error-free runs repeat and merged runs give a false eye.
     - medium
     - Deskew takes the widest run that touches neither end. The scan keeps the run around the trained code.
     - Logic bench cases repeated_and_cut_eyes and scan_keeps_alignment (each offset code's run holds the
       trained code), and the planted fault deskew_run_at_range_end.
   * - DR-09
     - Sixteen full delay lines on the spine make the lane deck too slow for CI.
     - medium
     - The spine is loaded by the first stage of each other delay line, and the lane prints cpu_s_per_bit.
     - Lane bench, figure cpu_s_per_bit (recorded in the README).
   * - DR-10
     - The scan counted words that still belonged to the previous code.
     - medium
     - Settle for the measured path latency plus 2 cycles and count 20 words.
     - Logic bench case previous_code_errors: errors on every code outside a six-code window, and deskew
       centres exactly on the window. The model bench's scan_us at every corner (one full scan of lane 3 on
       the model fitted there).
   * - DR-11
     - The energy budget left out the 16 delay lines' clock load.
     - low
     - Energy budget restated at 0.73 pJ/bit against 1.2.
     - Lane bench, figure energy_pj at typical with its parts: the lane deck's supplies, the TX spines, and
       15 times one more lane's RX and TX clock load.

Cases from the second reading
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 6 28 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R2-1
     - The spine and delay line sit only in the clock path, so about 300 ps at slow is untracked. Trained
       once, a 10 % drift in supply and temperature moves the sampling edge by about 30 ps against a 6 ps
       budget, and no bench trains at one condition and samples at another.
     - high
     - The sequencer must retrain delay and hysteresis at a stated interval or on a condition change, with the
       drift between retrainings budgeted from block simulations. The model gets a case that trains at one
       condition and samples at another.
     - Logic bench cases drift_without_retraining (errors after 32.7 ps of drift) and drift_with_retraining
       (52 ps over 7 retrains, no error, alignment kept), at 6 ps of drift a retraining interval from the
       architecture's timing budget. The model bench's budget charges the drift of the untracked path over
       the default interval (750,000 word cycles, 1 ms) from the fitted supply and temperature sensitivities,
       and prints the longest interval whose drift stays within the 6 ps share.
   * - R2-2
     - Deskew accepts only an error-free run that touches neither end. With a 110 ps range at fast, a 63 ps
       run and a 20 ps error band, no run qualifies for about 43 % of clock phases.
     - high
     - Either a switchable delay of about half a UI per lane, used when no run qualifies, or a delay range at
       fast of at least one UI plus the widest run. The logic and the delay line are checked against it
       together.
     - Delay bench: half adds 38.7 to 38.9 ps at fast at every code (half_ps, half_max_ps). Logic bench
       cases fast_phases_low and fast_phases_high: fast parameters, the clock path shifted 0 to 82 ps in 1 ps
       steps, and every phase trains, with half wherever no run qualifies with half low.
   * - R2-3
     - A self-seeded PRBS checker seeded with zeros predicts zeros, so a lane stuck at 0 shows no errors and a
       dead hysteresis code can win hysteresis selection.
     - high
     - The checker counts a word as an error whenever its seed or state is all zeros. A logic case holds a lane
       at 0 during hysteresis selection.
     - prbs_checker unit test (an all-zero seed counts as an error) and logic bench case
       stuck_lane_hysteresis: a lane stuck at 0 from hysteresis selection on is flagged and never trained.
   * - R2-4
     - The agreement figure compared the sampling edge's distance from the eye centre, which is zero for any
       centred edge however wide the eye.
     - high
     - margin_error_pct compares the distance from the sampling edge to the nearer transistor eye edge with the
       same distance from the model, for the same pattern and codes.
     - Lane bench, figure margin_error_pct at every corner: the distance from the sampling edge to the nearer
       eye edge at the pre-amplifier output, on transistors and in the model for the same bits and codes
       (``benches/agreement.py``, ``model/agreement.py``).
   * - R2-5
     - A scan step from code 63 back to 0 with the clock running removes up to 220 ps at once, so edges in
       flight can leave the line as a burst that slips the lane's divider and rotates the lane.
     - medium
     - The scan sweeps delay up and down on alternate rows and walks one code a step to and from the trained
       code, and alignment is checked after the scan. Code changes are simulated on the delay line with its
       divider.
     - ``benches/rx_delay_code_step_tb.sp`` shows the case: a step from 63 to 0 at slow gives a 20.7 ps ck
       phase, which the divider counts. ``benches/code_step.py``: one-code steps at the largest step slip
       nothing at slow and fast. Logic bench case scan_keeps_alignment: every code moves one step at a time,
       the trained codes are restored, and the lane stays aligned.

Findings of the review of the first lane
----------------------------------------

The built lane was read (netlists, lane deck, waveforms and figures), and each finding below was checked by
arithmetic against the first lane's figures.

.. list-table::
   :header-rows: 1
   :widths: 6 34 6 28 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR-12
     - The TX slice has one divider, so ck, ckb, ck3 and ck15 cross all 17 lanes, but the lane deck loads the
       divider and the 6 GHz source with two serializers and no wire. The divider's small outputs would see
       about 8 times the load, and the edges at slow are unknown.
     - high
     - A TX clock spine with one tapered driver a clock from the middle of the TX slice, each lane buffering
       its clocks locally. The lane deck loads every tap with the other lanes' local buffers as transistors.
     - ``tx_clock_spine_tb.sp`` at three corners (tap skew at most 6.3 ps), and the lane bench at every corner
       on the six spines with the other 15 lane positions' local buffers as transistors on their taps.
   * - DR-13
     - The energy figure charges only the lane deck's supplies, so the other 15 lanes' delay lines, dividers,
       SAFF and demultiplexer clocks and the TX clock distribution (about 0.4 to 0.5 pJ/bit) are missing.
     - high
     - The lane script adds a short transistor run of one lane's clock load at the same corner and codes,
       times 15, and the TX spine's own supply.
     - Lane bench, energy_pj at typical printed with its parts (lane_deck_pj, tx_spine_pj, rx_clock_pj,
       tx_clock_pj).
   * - DR-14
     - A drift within budget makes an error-free run touch code 0, and a retrain by full deskew centres on
       the copy one UI later, so the even and odd SAFF swap and the word rotates by one bit. Retraining ran
       no alignment.
     - high
     - A retrain keeps to the run that holds the current code, walks to its centre one code at a time and
       leaves half alone. A run that touches an end stops traffic for a full deskew and alignment, and every
       retrain ends with the alignment check against the TX seed.
     - Logic bench cases drift_toward_code_0 (typical) and drift_toward_code_63 (fast): retraining reaches
       the range end, then a full deskew and alignment leave every lane on the TX words at one latency.
   * - DR-15
     - Deskew centres on the eye of the hysteresis code in force, then hysteresis select changes the code,
       which moves the pre-amplifier's crossing of the slow pulse by about 9 ps against a 5 ps allowance.
     - high
     - Deskew re-centres on the current run after hysteresis select. The model's timing margin uses the codes
       that the logic ends with.
     - Logic bench case hysteresis_moves_eye (fast): selection moves every lane from code 0 to 2, the eye
       moves by 0.5 to 2.5 codes, and the final code is centred on the final eye. The model bench's
       margin_timing uses the codes that the logic ends with on the model at the corner.
   * - DR-16
     - The deck's data and clock serializers sit on different TX spine taps, 5 to 10 ps apart, and the model
       fitted delays only from the pre-amplifiers onward, which uses the whole 20 % agreement allowance.
     - medium
     - The model fits the delay from the TX spine input through each tap, local buffer and serializer, and
       model lane 0 carries the deck's own TX and RX taps.
     - The model fits the TX path to each lane position (``benches/tx_clock_path.py``) and model lane 0 carries
       the deck's TX and RX taps. Lane bench, margin_error_pct at every corner: 9.5, 5.7 and 6.3 % at typical,
       slow and fast in the clean-clone signoff run of 2026-12-20, after the model's pre-amplifier edges, second
       edges at slew code 0 and clock path input edge were mended (design notes, Agreement).
   * - DR-17
     - Slew had no owner: the lane set slew[1:0] from the corner's name, which a chip does not know. With
       code 3 at fast the hold side thins, and with code 0 at slow the pulse side fails.
     - medium
     - slew_select picks the TX slew code in training from the receiver's error-free offset range.
     - Logic bench cases slew_select_slow and slew_select_fast: on every lane the chosen slew code's weakest
       pulse clears the far trip point by the switching overdrive, and its residue stays inside the near one.
       The lane bench takes slew, hysteresis, trim, delay and half from the logic trained on the model at
       every corner.

Findings of the review of the logic and the model at every corner
-----------------------------------------------------------------

The landed logic, model and lane were read, and the model and logic were checked against independent
peak-distortion arithmetic on the committed parameter file and independent PRBS references and an APB3
master. Each finding below was shown with numbers.

.. list-table::
   :header-rows: 1
   :widths: 6 34 6 28 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR-18
     - Each trim weight was one pmos_rvt device in weak inversion, where 8.5 mV of threshold shift moves a
       weight by about 18 %, so the 16-unit weight erred by about 3 LSB at 1σ and the trim was not monotonic
       (one seed stepped from +18.7 to −27.9 mV between codes 15 and 16). Offset after trim was 27.9, 19.6 and
       41.1 mV.
     - high
     - The weights are binary resistors from vdd, switched at the supply end into either load node, with each
       switch's width following its weight. Only the resistors set the ratios. A resistor beside single-fin
       load devices and four-fin tails at a higher gate keep the untrimmed offset inside the trim range at fast
       (87.8 mV before, 47.7 mV after), and 620 kohm units give at least ±64 mV there.
     - Offset bench at every corner: dnl_lsb over 32 codes and 40 pre-amplifiers (project row
       offset_trim_dnl, below 0.5 LSB; 0.025, 0.27 and 0.018 LSB), trim_range_mv (project row
       offset_trim_range, at least 64 mV; 71.4, 82.3 and 65.2 mV) and trimmed_mv (the specification's 10 mV;
       2.98, 4.61 and 3.47 mV at typical, slow and fast, clean-clone CI run of c75c54d). Planted fault preamp_trim_weight_digit (a
       dropped decimal point in one trim resistor) fails offset_trim_dnl.
   * - DR-19
     - With hyst_en low the calibration threshold differed from the hysteresis-on midpoint by 19.2 mV rms,
       because the calibration diodes and the comparison stage entered with another gain than in operation,
       and the midpoint moved by up to 7.3 mV between hysteresis codes.
     - high
     - Hysteresis comes from resistive feedback of the restored outputs into the load nodes, and hyst_en low
       switches that feedback off. Each trip point then lies where the input cancels a resistor current with
       the front end and the comparison in the state they have in calibration. cal_out compares the two
       comparison halves, as both trip points do. A feedback branch that the outputs do not feed is tied to
       its twin across the pair, so a and b see one conductance in calibration and at every hysteresis code,
       and the comparison devices weigh the same in both (design notes, Calibration mode).
     - Offset bench at every corner, on static trip points: mode_difference_mv (project row
       offset_calibration_mode, 3 mV: 2.12, 2.85 and 1.70 mV at typical, slow and fast, clean-clone CI run of c75c54d) and
       trimmed_mv worst over all four hysteresis codes.
   * - DR-20
     - The budget trimmed each lane with an ideal linear DAC, so its offset after trim was one step plus 0 to
       3 mV against the transistors' 19.6 to 41.1 mV.
     - high
     - The model fits the trim from block runs at the corner (``model/trim.py``): each weight's step and its
       sensitivity to its switches, and the calibration threshold's and each hysteresis code's midpoint
       sensitivity to every transistor. Each lane draws a threshold shift a transistor and is calibrated
       through them by the logic's rule.
     - Offset bench at every corner: model_error_pct, the model's worst offset after trim on the same seeds
       against the transistors' (project row offset_model_agreement, 20 %: 6.2, 2.2 and 18.9 % at typical,
       slow and fast, clean-clone CI run of c75c54d). The transistors' midpoints are static, walked as the fit walks them; on 0.05
       V/ns ramps they stood up to 2 mV high (design notes, Offset measured on ramps). The model bench's
       margins use the drawn lanes.
   * - DR-21
     - Peak distortion summed lone-transition pulses, but a transition 1 UI after another gives a smaller
       pulse because the driver has not settled, so the budget's worst peak stood 17 mV above the transistor
       lane's at typical.
     - high
     - Peak distortion searches every history of 13 bits over the pulses of a transition 1 UI, 2 UI and 3 or
       more UI after the one before, each fitted at the corner.
     - Lane bench at every corner: peak_excess_pct, the budget's worst peak against the transistor lane's
       worst pulse (project row peak_budget_excess, 3 %). The model bench's margins on that search.
   * - DR-22
     - Slew select keeps the weakest code whose error-free offset range reaches 10 trim codes and never weighs
       timing, so at slow it took slew 2 (0.174 UI) where slew 3 gives 0.203 UI.
     - high
     - Slew select scores every code on each lane's offset range and delay run against their targets and keeps
       the code of the highest worst-lane score, one code for the slice. Hysteresis select weighs both sides of
       the voltage margin at the trained delay.
     - Logic bench case slew_both_margins. The budget's own codes by the same rule (``tests/test_budget.py``).
       On the model fitted at each corner in a clean-clone CI run of 1aa6738, slew 3 at every corner, and
       23.1 mV and 0.2012 UI at slow, a code of centring from 0.2 UI (design notes, Training on both margins);
       the model bench's margin_voltage and margin_timing on the logic's codes.
   * - DR-23
     - ``benches/fit_store.py`` handed one bench's fit to the other bench at the same corner.
     - medium
     - Each of the model and lane benches fits for itself, and the fit gets cheaper.
     - The store is gone: ``benches/link.py`` fits at the corner in each bench. The fit costs 289, 260 and 440
       CPU seconds at typical, slow and fast on a lightly loaded machine (signoff sim of the model bench at
       379aba8, schematic) and 470 to 540 in the clean-clone CI run of 990f220, where the other benches share the
       cores, against 525 to 756 before (``doc/design_notes.rst``, Cost of the model fit).
   * - DR-24
     - CI took 53.5 and 81 minutes against 30.
     - medium
     - A CPU budget for the whole run, printed beside its wall time.
     - ``.ci/run`` prints its wall time and the CPU seconds of every process it waited for, and every bench
       prints cpu_total_s beside its allotment (``tests/test_cpu_report.py``). The clean-clone run of 990f220
       took 33.5 minutes and 12,883 CPU seconds; the README gives the latest run.
   * - DR-25
     - The register table gave 0 as the reset value of RX_STATUS and LANE_CODES, and a PRBS15 checker seeded
       from a word with a bit error counted errors until the next training.
     - low
     - The table gives the values as read over APB after reset. Until a word matches the state, the checker
       seeds again from a word that mismatches the state but follows from the word before it, and every word
       that seeds counts one error.
     - Logic bench cases register_reset_values (LANE_CODES 0x2000_0010, RX_STATUS 0x0000_FFFF from the 7th
       word cycle with the receive clocks running) and prbs15_seed_word_error (one bit error in the seed word
       of a PRBS15 retrain: 4 errors on 3 words, against 87 on all 18 words up to the next seed before), both
       on the bit-level model, logic bench run of f28d463, the earlier figures with the checker of 1aa6738;
       the checker's unit test (``tb/unit/test_prbs_checker.py``).

Findings of the review of the revised plan
------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 6 28 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR-26
     - Calibration kept the first code of an upward sweep where cal_out flipped, so the residual was 0 to a
       whole step, all of one sign.
     - high
     - A rounding unit flows into the b side while hyst_en is low. It moves the calibration threshold by 0.885
       of half a code, the rest being the calibration mode's mean difference over the mismatch run, so the kept
       code is the nearest one. The model calibrates through the same fitted threshold.
     - Offset bench trimmed_mv at every corner, and the model's draw through the same rule
       (``tests/test_model.py``, test_fitted_trim_rounds_to_the_nearest_code). Planted fault
       preamp_rounding_side (the unit on the a side) fails offset_calibration_mode.
   * - DR-27
     - Counted to the end of the re-centring after the selects, the landed bring-up reached 10.3 µs at fast.
     - high
     - training_us counts to the end of the last deskew step. The selects find offset-range edges by bisection,
       slew select probes each code's delay run from the edges the full sweep found, and re-centring uses the
       same probe.
     - Model bench training_us at every corner: 6.91, 6.93 and 9.25 µs at typical, slow and fast on the model
       fitted at each corner in a clean-clone CI run of 1aa6738 (design notes, Training on both margins). The
       deskew unit test probes_find_the_edges_near_those_of_the_sweep.
   * - DR-28
     - Fit and training run nine times in a whole run, 7,400 to 8,400 CPU seconds, so cutting the lane deck
       alone can't close CI's budget.
     - medium
     - A CPU allotment for each bench, fit and training first.
     - Allotments in ``benches/spice.py`` (model 550, lane 1,300, delay 450, offset 280, pulse 60 a corner,
       logic 1,100), each bench printing its CPU beside its allotment. The fit costs 260 to 440 CPU seconds a
       corner on a lightly loaded machine and the delay bench 304 to 387 (signoff sim runs at 379aba8 and
       0d0deb4); under the load of a whole run they take about 1.5 times as much. One lane deck of 213 bits
       saved CPU but set the run's wall time (33.5 minutes in the clean-clone run of 990f220), so the lane runs
       as two decks of about 150 bits side by side (``doc/design_notes.rst``, Lane testbench).
   * - DR-29
     - At slow two slew codes' delay runs tie in about one clock phase in ten, and a rule on both margins
       could still keep the weaker one.
     - high
     - Equal scores or equal shortest delay runs go to the faster slew code whose offset ranges all meet their
       target.
     - Logic bench case slew_tied_runs. The budget's own codes at slow tie at 16 codes on slews 2 and 3 and
       keep slew 3. The model bench's margin_timing at slow on the logic's codes (0.2012 UI on slew 3 on the
       model fitted at slow in a clean-clone CI run of 1aa6738).

Findings from the landed lane's waveforms
-----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 6 28 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR-30
     - The SAFF clock edge sat 4.2, 5.7 and 1.5 ps before the centre of the pre-amplifier's output eye at
       typical, slow and fast.
     - medium
     - The SAFF bench gives its aperture centre against the clock crossing, and the model and the lane measure
       the sampling margin from it, or deskew's centre is corrected.
     - Lane bench at every corner (signoff sim of e879fdf): sample_offset_ps -1.9, +3.1 and +0.2 ps at
       typical, slow and fast from the aperture centre (5.00, 6.72 and 3.65 ps after the clock crossing), and
       margin_error_pct 5.2, 15.8 and 4.4 % on the same instant in the model. On the codes that training on
       both margins picks (slew 3 at typical and slow), the clean-clone CI run of 990f220 gives -0.4, +0.6 and
       +0.2 ps and 2.7, 6.7 and 4.9 %, so deskew's centre needs no correction. The even and odd SAFFs still
       sample up to 9.1 ps off one UI apart at slow, mostly through the clock pre-amplifier's duty-cycle error,
       which the model carries (``doc/design_notes.rst``, Sampling instant).

Findings from a trial run of the logic through the stock flow
-------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 6 28 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR-31
     - The logic mapped to 54,126 asap7 cells, and the flow took 30 minutes to global route, 12 minutes a
       detailed-routing pass and 18.6 GB.
     - high
     - A smaller logic, synchronous resets where the clock runs, and a floorplan with room to route.
     - Not built yet (listed in ``signoff/pending``).
   * - DR-32
     - The word clock missed by 1,890 ps at the slow library corner in the lane checkers, word alignment and
       deskew.
     - high
     - Register the checkers' error count and seed compare, the alignment's rotation search and deskew's run
       arithmetic.
     - Not built yet (listed in ``signoff/pending``).

Findings of the review of five mismatch draws and the refitted model
--------------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 6 28 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR-33
     - ``make budget LOSS_DB=6`` from a clean clone stopped at "no field 'edge_cursors_mv'": the committed
       parameter file predated the reworked pre-amplifier and the multiple edge responses, so ``make scan``,
       ``make trace`` and the logic bench ran on the earlier cell's figures.
     - high
     - ``model/parameters.toml`` is refitted by ``make parameters`` at the three corners, and its first line
       names the generator and the commit the fit ran on.
     - ``tests/test_characterise.py`` loads the committed file through the budget's own check at every corner
       and both channels, and fails when a file under ``cells/`` or ``channel/`` has changed since the commit
       that the file names. ``make budget LOSS_DB=6``, ``make scan LANE=3`` and ``make trace`` run from a
       clean clone (README, Use).
   * - DR-34
     - No circuit fault moved a row of the model.
     - medium
     - The fault preamp_rounding_zero: a dropped zero in the calibration rounding unit (70 kohm for 700 kohm),
       so calibration keeps a code about four steps low and every lane keeps 14 to 21 mV of offset with
       hysteresis on.
     - ``[[fault]]`` preamp_rounding_zero on margin_voltage, caught in the clean-clone CI run of 4067666: the
       model bench gave 17.6, 3.4 and 9.4 mV at typical, slow and fast over the draws that trained (three of
       five failed to train at typical, counted by row training_failed_draws) against 33.7, 22.7 and 27.2 mV
       without it (``doc/design_notes.rst``, Fault on a row of the model).
   * - DR-35
     - The transistor lane's clock pre-amplifier ran 11 to 15 mV off its trim, because model lane 16 drew
       mismatch while the deck's clock pre-amplifier was the nominal cell.
     - medium
     - The deck's data and clock pre-amplifiers carry the offset bench's draw of seed 9 (DELVTRAND), and model
       lanes 0 and 16 carry the same shifts in every draw, so the logic trains codes for the deck's own cells.
     - Lane bench rows lane_data_offset_after_trim and lane_clock_offset_after_trim (at most 10 mV, static
       trip points at the trained codes): 1.66, 3.36 and 1.39 mV (data) and 0.28, 2.79 and 1.16 mV (clock) at
       typical, slow and fast in the clean-clone CI run of ac88681. ``tests/test_lane_netlist.py`` checks that a
       shift on one named device moves the model as it moves the transistors.
   * - DR-36
     - A re-centring whose run reached a range end after the selects fell back to a full deskew of 1,664 to
       3,328 word cycles, and the fast phase cases asserted no time.
     - medium
     - Such a re-centring toggles half and probes the run again 21 codes towards the middle. A lost run, a
       prediction within a code of an end, or a second failed probe still falls back to a full deskew.
     - Logic bench: fast_phases_low and fast_phases_high assert training within 7,500 word cycles (longest
       6,962), and recentring_at_a_range_end turns eight lanes with no full deskew (5,698 cycles).
   * - DR-37
     - margin_timing at slow held on the CI's draw alone (0.197 UI on another draw), because training sent the
       same word on every lane, so the neighbours' crosstalk was in step with each victim's edges.
     - high
     - The odd lanes send the sequence one word late in deskew, the selects, re-centring, retraining and the
       scan, and in step from alignment on. Each run's centre is taken as low plus half the width, rounded
       down. Drift is charged at each lane's own code and half. The model bench trains five fixed draws on one
       build and reports the worst.
     - Model bench: margin_voltage, margin_timing and training_time are the worst of five draws at every
       corner, 33.7, 22.7 and 27.2 mV, 0.234, 0.220 and 0.298 UI and 6.91, 6.92 and 9.28 µs in the clean-clone
       CI run of ac88681, and row training_failed_draws counts a draw whose bring-up fails. Logic bench case
       neighbours_out_of_step. The worst lane still samples about one code early of the budget's eye centre
       (``signoff/pending``, dr37_budget_eye_centre; ``doc/design_notes.rst``, Sampling point against the
       budget's eye centre).
   * - DR-38
     - Calibration failed a lane high at code 0 or low at code 31 where the model's calibration kept it. At
       ss, 0.665 V and -40 °C the pre-amplifier deck found no operating point.
     - low
     - One rule in the logic and the model: a code is kept only where the sweep sees the output go high after
       a low code, so a lane high at code 0 or never high fails. The pre-amplifier deck starts from power-up.
     - Logic bench cases trim_end_code_0 and trim_end_code_31, and pytest of ``calibrated_code`` at both ends.
       ``runs/crossed_preamp_cold.txt`` (``benches/crossed.py``, outside CI): trim range +69.05 and -73.43 mV,
       no calibration failure on seven pre-amplifiers, calibration mode within 1.40 mV.
