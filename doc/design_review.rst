Design review
=============

The lane plan was reviewed before design work by reviewers who had no part in it. They worked
concrete cases through the plan by hand and reported only faults that they could show. A second
reading of the plan and the specification added five more cases (N1 to N5). The table keeps each
fault with its failing case, its severity, the repair and what covers it now. A review of the
lane at its three corners added C1 to C7, and one more reading of the plan revised for them
added Q1 to Q5. "Not built yet"
means that the part which will carry the check does not exist, and the case stands on
``signoff/pending`` until it does.

Figures quoted here come from the schematic at the typical corner unless a row says otherwise,
and each names the deck that made it. The lane figures come from ``make lane``
(``benches/lane.py``).

.. list-table::
   :header-rows: 1
   :widths: 5 28 7 30 30

   * - Id
     - Failing case
     - Severity
     - Repair
     - Covered by
   * - R1
     - With two flops a bit, the 56 demux outputs change every UI, so one clk_half edge sees a
       390 ps window against the 1.5 ns it needs.
     - serious
     - Each demux retimes its odd half onto the even edge, so the 56 bits change at four
       instants one UI apart. CLKHALF captures inside the common window.
     - ``demux_window.sp`` (56-bit window 1864 ps) and the lane run, which prints the window
       that its own 56 outputs leave around CLKHALF (``capture_window_ps``). The flow's slack
       rows are not built yet.
   * - R2
     - A 100 ohm short across live CTLE outputs leaves 17 to 33 mV of data on the hold nodes,
       and the ladder short carries the string current through its switches, so the trim
       search ends at a random code.
     - serious
     - TRIM steers the CTLE tails into a dummy pair whose gates sit on the termination centre
       tap. SHORT opens the ladder string at both ends and ties the taps to VCMREF.
     - ``frontend_trim.sp``: 2.7 uV of residue with PRBS7 at the pads in TRIM mode.
       ``adc_ladder.sp``: 3.9 uV tap-to-tap residue in SHORT mode, 42 uV with the comparators
       clocking. The comparator bench with the CTLE in TRIM is not built yet.
   * - R3
     - Enables that reset off leave no clock to release reset, and a dead interpolator stops
       every time-out while ``fault`` keeps its reset value.
     - serious
     - Bias, both interpolators and the clock buffer run from power-up (``lane_top`` ties the
       interpolators' EN high, and ``bias`` has no enable). ``fault`` is asserted from reset.
     - Circuit part in ``lane_top``. In ``rx_sequencer`` reset sets ``fault`` and only a
       passed check clears it. ``make rtl-reset`` asserts reset with both clocks stopped and
       reads ``fault`` 1 and ``link_up`` 0. The ``logic`` bench's case ``no_interpolator_clock``
       pulses reset with no clock running and reads ``fault`` 1 and ``link_up`` 0 at the pins.
   * - R4
     - The eye scope froze only the phase loop, so the taps kept adapting during a scan.
     - serious
     - A scan freezes every loop, saves and restores code and taps, and feeds the DFE from the
       PRBS reference.
     - Not built yet (eye scope and logic bench).
   * - R5
     - A binary code step at 31/32 or 127/0 makes the interpolator pass through a far phase,
       and a runt edge slips the dividers.
     - serious
     - ``pi`` takes 32 thermometer weights and two signs, so each code step switches one unit
       (``yelma/pi_code.py`` holds the map).
     - The locked ``pi`` bench (``benches/pi.py``, both interpolators on the bias block into
       the clock buffer, registered weights): no edge gained or lost across 31/32 and 127/0 at
       typical, slow and fast, at the interpolator outputs or at CK0 to CK3. ``pi_encoder``
       registers the weights and signs, and ``tests/rtl/test_rtl_pi_encoder.py`` checks all
       128 codes against the map and one unit switching at every step both ways.
   * - R6
     - Slowed edges alone leave interpolator steps between 0.53 and 3.35 of nominal.
     - serious
     - Two linear shaping poles of at least 250 ps at typical, sized at the fast corner, ahead
       of linear mixer pairs.
     - ``pi_shaping.sp``: 326 and 338 ps at typical, 271 and 292 ps at fast.
       The locked ``pi`` bench: steps of both interpolators 0.913 to 1.312 of nominal at
       typical, 0.840 to 1.333 at slow and 0.785 to 1.184 at fast, with no reversal.
   * - R7
     - The model had no clock-path delay, so codes found on it would sample the transistor
       lane off-centre.
     - serious
     - The model's timing is the measured delay from the bench clock to each slice's sampling
       instant for every code.
     - Built in the model, which takes each slice's sampling instant at every code from its
       parameter file (``model/params_format.md``). The lane bench's slow sweep
       (``benches/lane.py --corner slow``, schematic): with the blocks bench's measured instants
       the model's eye centre lies 1.01 codes from the transistors', with estimated ones 8.45.
   * - R8
     - Agreement on 3-bit codes flips on a 1 % gain change.
     - serious
     - Compare the model with transistors on unquantised equalised samples, and check the
       scope by replaying the lane's codes.
     - The lane bench compares the held values at each comparator clock with the model's
       samples before its quantiser, equalised with the same taps: width within 3.1 % and height
       within 17.8 % at slow, height 3.4 % at typical (schematic). The scope replay is not
       built yet.
   * - R9
     - Trim codes found on random model offsets don't fit the transistor comparators.
     - serious
     - The model uses the lane's own comparators, as measured at the corner.
     - Built in the model, which quantises with each comparator's threshold, offset and trim
       table from its parameter file, and the ``logic`` bench trims them with ``rx_trim``. The
       lane bench applies the codes found there to the transistor lane and prints them with the
       thresholds it used: 0 errors in 143 bits at typical and slow, and an eye on codes of 2.03
       and 2.52 LSB (schematic).
   * - R10
     - A ladder centred on a replica moves the outer thresholds by 15 to 37 mV at slow.
     - serious
     - The ladder is centred on the held common mode, sensed by a dummy switch and hold
       capacitor clocked with the slice.
     - Partly built. The ladder midpoint is buffered from the CTLE output midpoint in
       operation and in SHORT, within 0.3 mV (``adc_ladder.sp``). The replica does not carry
       the track-and-hold's pedestal yet (see P1). ``thresholds.sp`` measures the thresholds
       with the replica moved by its hold's pedestal at every corner.
   * - R11
     - A transmission gate at a 0.6 to 0.75 V hold node reaches only about 1.3 GHz at slow.
     - serious
     - Bootstrapped NMOS switches.
     - ``th_bandwidth.sp`` prints the worst track bandwidth over +-200 mV at common modes of
       0.6, 0.675 and 0.75 V. At the slice pins it is 8.09 GHz at typical and 5.93 GHz at slow.
       From the CTLE's 250 ohm output it is 1.73 GHz at typical and 1.56 GHz at slow, and
       1.15 GHz with two slices tracking at once: the switch is no longer the limit, but the
       3 GHz target of the plan is missed, because the source resistance against the hold
       capacitor, the comparator load and the input bus allows only about 3 GHz with an ideal
       switch. This stays open with the CTLE's output stage
       (the design note on the track-and-hold gives the table).
       On the drawn block, ``signoff run signoff/th_quad.toml`` gives the four sampling
       instants within 0.25, 0.44 and 0.16 ps of their one-UI spacing at typical, slow and
       fast (row ``th_skew``), and the extracted block in ``th_transient.sp`` holds with a gain
       of 0.944, 0.946 and 0.938, once its phase chain was sized for the drawn wire. The
       lane and its rows run on the extraction (design note on the track-and-hold, Layout).
   * - R12
     - A Mueller-Muller detector after the FFE walks the phase about 0.3 UI late together
       with the pre-cursor tap.
     - serious
     - The detector works on raw ADC values, has a lock offset and acquires with the taps held.
     - Built in ``rx_cdr`` and ``rx_sequencer``. The ``logic`` bench case
       ``both_loops_million_symbols`` runs a million symbols with the taps held and again with
       them adapting, on a model channel with 10 % pre- and 20 % post-cursor echoes, and the
       code means of every 1250 words agree within 0.0 codes (limit 2).
   * - R13
     - The CTLE offset is invisible to the trim, and at -4 dB DC gain long runs exceed full
       scale.
     - minor
     - CTLE offset sigma at most 3 mV by sizing and DC gain between -5.5 and -8 dB.
     - ``frontend_ac.sp``: -6.92 dB DC gain. 50 mismatch seeds of ``frontend_dc.sp`` gave an
       output offset sigma of 1.27 mV. The ``blocks`` bench is not built yet.
   * - R14
     - CI overran its budget.
     - minor
     - Parallel slow-corner jobs, short fault benches, a 180 CPU minute budget.
     - The README records the time of the whole ``.ci/run`` on bdbcf0a: 19 min 52 s and 110 CPU
       minutes, with the three lane corners as parallel jobs. The fault benches are not built
       yet.
   * - R15
     - The comparator trim was judged at typical only.
     - minor
     - Both comparator rows name all three corners.
     - ``adc_trim.sp`` at typical, slow and fast (see L5). ``benches/comparator.py`` runs
       the comparator rows at each corner. Under sign-off with 20 samples a corner the worst
       offset after trim is 17.6, 16.8 and 14.7 mV at typical, slow and fast, against 12 mV
       (design note on the flash).
   * - N1
     - The trim encoding and its direction were undefined, so the logic, the model and the
       DAC could disagree on the sign and every search would run to an end code.
     - serious
     - The code is two's complement on TRIM5..TRIM0 (TRIM5 the sign), and a higher code raises
       the threshold.
     - ``adc_trim.sp`` measures the signed transfer. ``benches/comparator.py`` runs
       ``rx_trim`` in Icarus through d_cosim with one decision a step and applies its codes to
       the flash.
       ``tests/rtl/test_rtl_trim.py`` finds known offsets with ``rx_trim``.
   * - N2
     - The termination centre tap charges both AC-coupling capacitors through its divider
       (100 nF each on the host board, 6.7 kohm source here), so the input common mode takes
       milliseconds to settle after power-up while the sequencer trims at once.
     - serious
     - The coupling capacitors are 10 nF, and ``rx_term`` holds its centre tap from a stiff
       divider of about 46 ohm while PRECHARGE (``term_precharge``) is high, from reset until
       the sequencer's common-mode wait ends. The trim runs inside the wait.
     - ``rx_powerup.sp``: the pads' common mode is within 5 mV of the centre tap 10.1, 10.9
       and 8.5 us after power-up (typical, slow, fast). ``rx_sequencer`` waits
       ``WAIT_COMMON_MODE`` (1920 words, 12.0 us, by default). The ``blocks`` bench prints
       ``powerup_us`` from the logic's bring-up on the model with the wait included: 20.87 us
       at slow (stretch goal 20 us).
   * - N3
     - A dead input gives constant zeros, which satisfy the PRBS recurrences, so a
       self-aligning checker reports no errors and ``link_up`` rises.
     - serious
     - The checker must refuse an all-zero seed and treat a run of zeros longer than the
       pattern allows as lost alignment.
     - ``prbs`` refuses an all-zero seed and counts a zero run beyond 6 (PRBS7) or 30
       (PRBS31) as lost alignment (``tests/rtl/test_rtl_prbs.py``), and the sequencer fails
       with NO_SIGNAL on a constant input (``tests/rtl/test_rtl_lane.py``). The ``logic``
       bench's case ``dead_input`` (no signal, noise only) ends with ``fault`` 1, ``link_up`` 0
       and NO_SIGNAL on the model. The lane bench never searches polarity or accepts a
       constant stream, because it aligns to the sent pattern.
   * - N4
     - Offset after trim measured with the ladder shorted only repeats the trim step, while at
       the outer references the gm imbalance brings back about 0.3 of the raw offset.
     - serious
     - After the trim, release both shorts and measure each comparator's threshold at its
       own reference.
     - ``benches/comparator.py`` releases both shorts after the trim and searches every
       threshold at its own reference, against the same deck without mismatch.
       Eleven of the thirteen samples that miss 12 mV after trim miss at comparator 0 or 6.
       The residue there is 0.38 of the two pairs' summed threshold mismatch at typical, and
       the present flash still misses in three samples at typical (15.99 mV, flash design
       note, Outer comparators).
   * - N5
     - A slow-corner code sweep that never closes the eye reports its own span as the eye
       width, for both the model and the scope.
     - serious
     - The sweep must bracket a closed eye on both sides, finely enough to place each edge
       within 20 %, or the bench fails.
     - The lane bench's sweep steps 4 codes at a time out from the lock until each side has
       closed, interpolates each edge, and fails if a side is still open 32 codes out
       (``tests/test_lane_sweep.py``, ``tests/test_lane_eye.py``). At slow it bracketed
       -19.02 and +6.83 codes from the lock with 8 jobs.
   * - L1
     - The comparators decided on a moving hold node, and the order of their clock and the
       switch turn-off rested on matched delays in two blocks.
     - serious
     - th_quad makes each comparator clock from its slice's own KICK, after the switch is
       off and the pedestal compensation has landed. The hold-pair reset starts two stages
       later, with stronger switches.
     - ``th_transient.sp``: the track-and-hold alone moves the held value by 1.2, 1.1 and
       1.5 mV from the comparator clock to the reset (typical, slow, fast).
       ``th_decision.sp`` and the lane: the comparators' own kickback moves it by 17 to
       23 mV, so the 5 mV budget is missed and the thresholds measured in place must carry
       it (``signoff/pending``). On the extracted layout CKCk still follows the switch
       turn-off: it rises 387, 554 and 281 ps after CKk falls at typical, slow and fast,
       against 188, 263 and 139 ps for the gate to turn off, and the track-and-hold alone
       moves the held value by 3.7, 3.2 and 4.1 mV from the comparator clock to the reset
       (``th_transient.sp`` on the extracted block, design note on the track-and-hold,
       Layout).
   * - L2
     - At slow the decision landed 806 to 861 ps after CKk fell against a capture at
       917 ps.
     - serious
     - Slice k's demux captures on CK(k+1), 3 UI after the sample.
     - ``th_decision.sp``: a 1 mV decision lands 588, 363 and 740 ps before the capture edge (typical,
       slow, fast). The lane: at least 543, 265 and 705 ps for every decision. The same
       deck at the four crossed corners: 256 to 759 ps, the least at ss, 1.14 V and
       0 C (design note on the crossed corners).
   * - L3
     - RSTD was released inside the demux dividers' recovery window at slow.
     - serious
     - Each demux leaves reset on its own clock through a release flop, and the four pass
       the release along a chain that starts at the demux on CK3.
     - ``demux_reset.sp``: the same first CLKD2 edges for every release from 350 ps before
       to 1100 ps after the launching CK0 edge, at typical, slow and fast and at the four
       crossed corners.
       ``demux_window.sp`` and the lane find the frame order.
   * - L4
     - The bias followed VDD - VSG, so every current moved -20 % and +27 % at slow and fast,
       and the ladder LSB with it.
     - serious
     - A current-mode bandgap on npn13G2 with its own start-up, every current a reference
       voltage over rppd, every setting resistor and ladder segment one rppd unit.
     - ``bias.sp``: reference within -0.3 % and +0.8 % of typical over the five corners,
       start-up from 100 ns and 10 us supply ramps at every corner. The ``blocks`` bench
       (``ladder_lsb_mv``): 50.78, 50.49 and 51.54 mV at typical, slow and fast.
   * - L5
     - The trim spanned -48 to +46 mV at slow against about 13 mV of raw sigma.
     - serious
     - Trim units switched to ground and floating when off, sized for 60 mV at slow, with a
       step of at most 3 mV.
     - ``adc_trim.sp``: -63.6 and +62.3 mV at slow, mean step 2.00 to 3.53 mV. In place in
       the flash (``blocks`` bench, comparator 3): -77.2 and +49.2 mV at slow, step 3.83 mV
       at fast. Both limits are missed (``signoff/pending``, row ``comparator_trim``).
       Trim pairs whose step is a width ratio times the tap step met the step and the range
       in ``adc_trim.sp`` at every corner but not in place, where the comparator clock rises
       in 119 to 213 ps (flash design note, Design failures).
   * - L6
     - Fixed kick capacitors left a threshold gain of 0.96 to 1.07 over the corners, and the
       ladder was not centred on the held common mode in operation.
     - serious
     - MOS dummies switched with CLK on the hold nodes and on the taps, in the ratio of the
       gates that each node carries. The ladder hangs between equal source and sink
       currents, with its midpoint buffered from the CTLE output midpoint.
     - ``thresholds.sp``: gain against the taps 1.012, 1.000 and 1.021, every threshold
       within 3.4 mV of (j - 3) times the LSB at typical, slow and fast, with the ladder's
       buffer compensated. The gain at fast is just outside 2 % (pending row
       ``threshold_gain_fast``).
   * - L7
     - Single-ended CML-to-CMOS inverters with a few mV of trip mismatch may give tens of ps
       of skew.
     - serious
     - The ``clock`` bench runs both interpolators, the clock buffer and th_quad's drivers
       with 20 mismatch samples at typical.
     - ``benches/clock.py``: 16.4 to 111.3 ps of worst spacing error with the present buffer
       in the CI runs on bdbcf0a and 56aa50b (stretch goal 10 ps). A differential converter gave 6.7 to 29.6 ps but delayed the
       slice clocks by about 190 ps, so it waits for the phase loop to choose the code in the
       lane (``signoff/pending``, row ``clock``).
   * - L8
     - Printed lane figures that were not measurements.
     - moderate
     - Steps from the time points, time-weighted domain powers, ``align_mismatches`` as a
       figure, no eye in nominal LSB.
     - Tests in ``tests/test_measure.py``; the lane run prints them.
   * - L9
     - Block benches ran on ideal bias and stand-in loads.
     - moderate
     - Sign-off benches use the bias block and the real next stage.
     - ``benches/input.sp`` (return loss at RXP/RXN with th_quad biased, two slices
       tracking), ``benches/pi.py`` (both interpolators on the bias block into the clock
       buffer), ``benches/clock.py`` and ``benches/blocks.py`` (every block on the bias block
       and loaded by its next stage).
   * - L10
     - The error count returned zero for a record shorter than its window.
     - moderate
     - ``count_errors`` fails when nothing follows the alignment window.
     - ``tests/test_measure.py``.
   * - L11
     - Generated files were not checked against their generators.
     - minor
     - ``[[rebuilt]]`` entries for the lane top and the channel, made again by
       ``make rebuilt`` before sign-off.
     - ``signoff run``, check ``rebuilt``. The model's parameter files come from a
       ten-minute simulation a corner and are not made again in CI.
   * - L12
     - Machine paths stood as defaults.
     - minor
     - The harness, the Makefile and CI require ``PDK_ROOT`` and take ``python3`` from PATH.
     - ``yelma/spice.py`` stops when ``PDK_ROOT`` is not set.
   * - L13
     - Comments defended routine lines.
     - minor
     - A reason once for a group, bare labels elsewhere.
     - ``clk_buffer.sp`` gives its inverter ratio once at the top. The other circuits were
       not read again for this case.
   * - L14
     - The CTLE into two tracking slices gives 1.15 GHz against the old 3 GHz target.
     - none
     - The plan states the measured figure, and the model carries the front end's pulse
       response.
     - The model's parameter files carry the pulse response at the held node.
   * - P1
     - No sense of the held common mode in operation, and a string hung from VDD moves 1:1
       with the supply.
     - serious
     - As L6.
     - ``adc_ladder.sp`` and ``thresholds.sp``. Open: the replica has no switch and pedestal
       of its own, and the slices' held common mode moves by about 20 mV against their input
       at slow and fast.
   * - P2
     - ``ladder_lsb`` left no room for threshold gain.
     - serious
     - Reference within 2 %, threshold gain within 2 %, ratios within 0.5 %.
     - As L4 and L6.
   * - P3
     - Six bits cannot give 60 mV of range at slow with a 2.1 mV step at fast.
     - serious
     - The step limit is 3 mV.
     - As L5. The trim's gain follows the comparator's integration, a ratio of about 1.9 from
       slow to fast in place, where 1.58 is the most that six bits allow.
   * - P4
     - The lane cost too much CPU time for the CI budget.
     - serious
     - Largest step 20 ps at reltol 2e-3, checked against the held values, the lane on the
       committed parameter files that the ``blocks`` bench checks, and a CPU ledger by bench
       in the README.
     - The README's ledger from the whole CI run on bdbcf0a: 110 CPU minutes and 19 min 52 s.
   * - P5
     - A precharge through the legs could not settle 100 nF within the power-up goal.
     - moderate
     - As N2.
     - As N2.
   * - C1
     - With mismatch the single-ended clock buffer moves the four sampling instants by up to
       117 ps and the CK duty by up to 290 ps.
     - serious
     - Each interpolator pair converted differentially, with the swing and the converter
       sized for the converter's offset, a duty error below 20 ps and the 10 ps spacing
       goal.
     - Open. The ``clock`` bench prints ``skew_ps`` and ``duty_error_ps`` over its 20 samples
       (``tests/test_clock_measure.py`` checks the duty error on known pulses and a missing
       edge). A converter with a duty loop per phase gave 5.4 to 17.6 ps of duty error and
       2.7 to 34.2 ps of spacing over them, but is held back because the blocks bench found no
       operating point with it at fast. Holding each loop open until an activity detector sees
       the clock gave the fast deck its operating point, but 6 of 17 mismatch samples of the
       clock bench lost theirs, and the duty centre does not follow the corners (62 ps at slow
       without mismatch), so the lane keeps the single-ended buffer (interpolator design note;
       ``signoff/pending``, ``clock``).
   * - C2
     - At slow most samples have a comparator still deciding after the hold has ended.
     - moderate
     - The harm is bounded and counted; decisions within the hold come with the flash's
       redesign.
     - ``th_decision.sp`` prints the decision with at least 2 mV held and its margin to the
       hold-pair reset at every corner. The lane bench prints ``late_decisions`` and
       ``wrong_decisions`` (design note on the lane bring-up, Thresholds in operation); at
       slow 116 of 168 samples had a late output and 10 late outputs lay beyond their
       comparator's timely band, with no bit error (``signoff/pending``,
       ``decision_in_hold``).
   * - C3
     - A threshold in operation is not a function of the held value, since the comparators'
       kickback on the shared hold node depends on how the others decided.
     - serious
     - Kickback within its budget, so that the overlap, taken separately for each previous
       decision, is at most 3 mV; with the comparator offset's redesign.
     - The lane bench brackets every comparator after each previous decision and prints its
       overlap and the parameter file's threshold against the bracket
       (``tests/test_operation.py``). On the extraction the largest overlap is 13.9 mV at slow,
       and the file's threshold lies up to 15.7 mV outside its bracket at typical
       (``signoff/pending``, ``comparator_kickback``).
   * - C4
     - The comparator offset row is not measured in CI, and its bench holds an ideal switch.
     - serious
     - The bench runs th_quad with its own CKC at about 60 CPU seconds a sample, 20 samples a
       corner, in sign-off.
     - The bench holds flash 0 behind th_quad and its own CKC0, with the codes from
       ``rx_trim`` in SHORT (``tests/test_comparator*.py``, ``tests/test_interpolation_search.py``).
       A sample costs 515 to 772 CPU seconds, out of reach of the 60 after three recorded
       attempts, so it is not in sign-off. On seven samples the offset after trim is 15.1 to
       33.0 mV (``signoff/pending``, ``comparator``, ``comparator_cpu_budget`` and
       ``comparator_offset``).
   * - C5
     - The equaliser carries no data: the tap choice picks no taps at every corner.
     - moderate
     - A logic bench case on a model channel that needs taps.
     - Not built yet.
   * - C6
     - What is left does not fit the old CI budget.
     - moderate
     - The limit is 45 minutes and 300 CPU minutes on 8 cores, and faults aim at short
       benches.
     - The README's CPU ledger from the whole CI run on bdbcf0a.
   * - C7
     - The README reads as a development log.
     - minor
     - The README opens with the IP, its diagram, the results and the set-up, and the notes
       keep the history.
     - Not done yet.
   * - Q1
     - A 2 mV decision cannot end within the hold at slow.
     - serious
     - The slow timeline is stated and the harm bounded (C2); decisions within the hold come
       with the flash's redesign.
     - As C2.
   * - Q2
     - The comparator bench at 30 CPU seconds a sample was not credible.
     - serious
     - A CPU ledger with 60 CPU seconds a sample for the comparator bench.
     - As C4: the real slice costs 515 to 772 CPU seconds a sample.
   * - Q3
     - A fault aimed at the ``blocks`` bench can never be caught, since the bench fails on any
       change.
     - serious
     - The model-moving fault goes to a short bench that exits 0 when its figures change.
     - Not built yet (``signoff/pending``, ``fault_circuit_model``).
   * - Q4
     - A 25 ps duty budget allowed more than the 10 ps skew goal.
     - moderate
     - Duty error below 20 ps, the 10 ps spacing kept as a stretch.
     - As C1.
   * - Q5
     - The 3 mV overlap was below the comparator's own memory of its last decision.
     - moderate
     - The overlap is judged separately for each previous decision.
     - As C3: the lane bench brackets each comparator once after a 0 and once after a 1.
   * - D1
     - The documents called the 50 mV LSB met from ``thresholds.sp`` alone.
     - minor
     - They give the in-place LSB beside it: 58.89 / 57.45 / 58.10 mV, not met.
     - ``signoff/pending``, ``ladder_lsb_in_place``.
