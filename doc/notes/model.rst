Lane model and logic bench
==========================

The model stands in for the lane from the bench driver to the 56 demux bits, so the logic can
close its loops (trim, phase, taps) in Verilator at a few hundred thousand symbols a second.
It is Python and numpy under ``model/``. The ``logic`` bench runs ``rx_top`` around it through
cocotb and prints the sign-off figures of the logic.

Model
-----

A held sample of slice k at interpolator code c is

    y = sum_j a[n - j] p(tau(k, c) + j UI + dt) + hold noise + CTLE offset

where p is the pulse response of the held value (channel, pads, termination, CTLE and
track-and-hold in cascade, fitted by the ``blocks`` bench at the CTLE output with every slice
sampling, times the hold gain), tau(k, c) the slice's sampling instant at that code against the
symbol it is named after, a = +-1 the sent symbols and dt the clock's random jitter. Comparator
j of the slice adds its own noise and outputs 1 above its effective threshold

    threshold = t(k, j) + offset(k, j) + trim(code(k, j))

so a higher trim code raises the threshold. After a decision of 1 the threshold is higher by
the comparator's memory (2.0 mV at typical on the flash ADC's deck), and the last decision of
a comparator is that of its slice four symbols earlier. In SHORT every ladder tap sits on the same voltage,
so t drops out, and the held value is the short's residue and the hold noise alone. With the
CTLE in TRIM or disabled, or the pads precharged, the signal and the CTLE offset are gone. With
the comparators disabled every output reads 0.

The sampling instant comes from the parameter file for every slice and code, so the codes that
the logic finds on the model carry the clock path's delay (design review R7). The phase is kept
unwrapped, so a step from code 127 to 0 delays the sampling by one step like any other, and the
sampled stream stays continuous. Jitter is taken to first order, dt times the pulse's slope.
Every draw comes from one seeded generator.

For speed, the pulse and its slope are tabulated once for each slice and code at every tap
(28 taps at typical), and the noise-free samples are worked out for 32 words at a time at the
present phase and its two neighbours, because the phase loop moves one step at a time and
seldom. A word then costs a few numpy operations. The frame order of the demux, (2,O) (3,O)
(0,O) (1,O) (2,E) (3,E) (0,E) (1,E) oldest first, is held once in ``model/lane.py`` (``FRAME``)
and must follow ``rx_gearbox``'s table.

Parameter files
~~~~~~~~~~~~~~~

The model reads one JSON file per corner, ``model/params/{typical,slow,fast}.json``, whose
format is given in ``model/params_format.md``. The ``blocks`` bench will write them from the
block simulations at each corner. Until then ``model/make_params.py`` writes first estimates
(``make model-estimates``), and each file says so in its ``generator``, ``run``, ``source``
(``estimate``) and ``notes`` keys. These estimates come from:

- the pulse: the committed channel netlist's elements in closed form with 50 ohm ends, a CTLE
  of one zero and a double pole fitted to its deck's DC gain, peaking at 1.28 GHz and gain
  maximum, and the hold gain,
- the sampling instants: nominal 12.2 ps steps, slice k one UI after slice k-1, and a delay of
  the interpolator (535 ps at typical, scaled with the clock buffer at the other corners), the
  clock buffer, two UI of tracking and the aperture,
- the thresholds: (j - 3) times twice the tap step times the threshold gain, plus the threshold
  at code 0, from the flash ADC's deck,
- the offsets: a seeded draw of 13 mV sigma, the spread of a scratch mismatch run, and not the
  lane's own comparators,
- the trim: a straight line through the deck's range at codes -32 and 31,
- the memory of the last decision: the flash ADC deck's 2.0, 1.4 and 2.2 mV,
- noise and jitter: kT/C of the hold capacitors (0.45 mV differential), a hand estimate of 1 mV
  for a comparator, and the 1.5 ps budget for jitter.

====================================  ==========  ==========  ==========
Figure of the estimates (model)       typical     slow        fast
====================================  ==========  ==========  ==========
main cursor (mV)                      127.1       121.6       120.1
pre-cursor, first post-cursor (mV)    3.0, 1.2    4.2, 5.1    2.4, 3.0
LSB (mV)                              50.9        41.3        63.3
noise-free inner eye at best code     4.04 LSB    4.55 LSB    2.85 LSB
trim range (mV)                       -56, +54    -48, +46    -67, +65
====================================  ==========  ==========  ==========

Logic bench
-----------

``benches/logic/run.py`` builds ``rx_top`` once in Verilator through ``cocotb_tools.runner``
(in ``$SIGNOFF_DIR``, or ``build/runs/logic``), runs the cases of ``benches/logic/cases.py``
and then the Icarus reset test (``yelma/rtl_reset.py``). It prints one line a case and
``failures``, ``cases`` and ``unknown_outputs``, and exits non-zero when a build or a
simulation fails. A case that fails is counted and stays in.

The bench drives ``benches/logic/tb_rx_top.sv``, which takes one 112-bit word a clk_word cycle
and hands it to ``rx_top`` as two clk_half frames, so Python wakes once a word. Both clocks are
cocotb clocks on the simulator side, at 4 and 8 ns since the RTL has no delays. Every case has
fixed seeds and limits by count of words.

==========================  ================================================================
Case                        Passes when
==========================  ================================================================
bringup_prbs7_CORNER,       the lane reaches ``link_up`` from reset on that corner's file,
bringup_prbs31_CORNER       the code stays within 2 codes of where acquisition left it until
                            the link, then 65,536 symbols match the pattern, the logic's error
                            counter reads 0, every trimmed threshold is within three trim steps
                            of the shorted input and every interpolator word is a legal code
trim_out_of_range           one offset 30 mV beyond the DAC ends in TRIM_FAILED naming
                            exactly that comparator
dead_input                  no signal, noise only, ends with ``fault`` 1 and ``link_up`` 0
no_interpolator_clock       reset with no clock running leaves ``fault`` 1, ``link_up`` 0
both_loops_million_symbols  a million symbols with the taps held and then adapting, on a
                            channel with echoes; block means of the code within 2 codes
lock_wander                 after the link on each corner's file, the codes of 24,576 words
                            span at most 2 codes (one either side of the middle)
phase_wrap                  a slow data delay ramp drags the lock through 127 to 0 with no
                            mismatch and the link up
frequency_offset            with the data drifting at 100 ppm against the clock from reset
                            on, the lane links and 4096 words after the link match the
                            pattern
trim_timeout,               each time-out, shortened or provoked (PRBS7 sent to a PRBS31
acquire_timeout,            check), ends in its own fault code
check_timeout
link_lost                   the signal dies after the link, ending in LINK_LOST or NO_SIGNAL
restart                     a restart through the control register takes the sequencer back
                            to reset and the lane links again
counted_errors              seven isolated symbols flipped at the driver give an error count
                            of exactly 7 and 21 mismatches, with the link kept up
registers                   every control register reads back its writable bits, unmapped
                            addresses read 0, manual trims reach the pins, an all-zero seed
                            is refused, and the status read right after the write shows it
tap_choice_slow             on the slow file the tap choice finishes, keeps the candidate
                            with the largest monitored eye, and its taps give an inner eye
                            on the model's codes of at least 2 LSB and at least that of the
                            LMS taps (a second bring-up with ``CHOICE_BYPASS``), both judged
                            on 4096 words of the chosen run's code and trims against the
                            sent bits
reset_icarus                the Icarus reset test: no unknown output, ``fault`` 1 at reset
==========================  ================================================================

Results
~~~~~~~

From ``signoff sim signoff/yelma.toml logic`` and ``.venv/bin/python benches/logic/run.py``,
on the model with the estimated parameter files (no blocks bench run, no transistors):

==========================================  ============  ============  ============
Figure (PRBS7 bring-up)                     typical       slow          fast
==========================================  ============  ============  ============
words from reset to ``link_up``             3211          2955          3083
power-up to link (us, at 6.25 ns a word)    20.1          18.5          19.3
code at the end of acquisition, creep       6, 0          1, 1          7, 1
locked code                                 6             0             6
best code of the noise-free eye             8             33            7
noise-free inner eye at lock, best (LSB)    3.93, 4.04    4.54, 4.55    2.85, 2.85
worst trimmed threshold (mV)                2.35          1.77          3.12
mismatches in 65,536 symbols                0             0             0
span of the locked code, 24,576 words       0             1             1
==========================================  ============  ============  ============

Code 33 at slow is one UI from code 1, so the lock at 0 sits next to the best code of the
neighbouring symbol. The trimmed threshold is taken halfway through the comparator's memory,
against the shorted input. The code at the end of acquisition and the creep are the code when
ADAPT begins and its largest distance from there until the link. The span of the locked code is
the peak-to-peak of every word's code in ``lock_wander``, and before the phase loop's repair it
was 6, 2 and 1 codes.

Of the 3211 words of the typical power-up, the common-mode wait takes 1925 with the trim inside
it, tap adaptation 515, and the check at least 256 error-free words. The wait must cover the
pads' settling (10.9 us at slow, logic note), so the typical lane stays just above the 20 us
stretch goal. With the old defaults the power-up was 17.3 us at typical, with a 3 us wait that
did not cover the pads.

With the tap choice the bench has 22 cases and reports ``failures = 0``, ``cases = 22`` and
``unknown_outputs = 0`` on the committed parameter files (``.venv/bin/python
benches/logic/run.py``). In ``tap_choice_slow`` the slow file's LMS taps (-9, -3, 2) give
1.95 LSB on the model's codes and the chosen taps (none) 3.00 LSB. Before the choice the bench
had 21 cases, and it took 138 CPU seconds, the Verilator build included (``signoff sim signoff/yelma.toml
logic``, 2 min 5 s of wall time at a load average of about 10 on 8 cores). ``make model-speed``
runs 20,000 words with the loops closed. It printed 55,000 to 81,000 symbols a CPU second on a
loaded machine (load average 8 to 12 on 8 cores), against the 50,000 that the plan asks for, and
69,900 at a load of 12 once the bench read the wide control vector only in words where it
changes, and 78,100 at a load of 11 on the present logic. The model alone runs 210,000 to
300,000 symbols a CPU second. Of a word's time in the loop, the simulator takes about 22 us with
clocks on its own side (92 us with Python clocks), and each wide read or write through cocotb 10
to 30 us.

``doc/plots/logic_bringup_typical.png`` shows the bring-up at typical (``run.py --trace --rundir
build/runs/logic-tune``, then ``benches/logic/plot_trace.py``): 1920 words of common-mode wait
with the trim inside, acquisition from code 0, tap adaptation and the check.

Findings
--------

Phase loop limit cycle (repaired)
  With the taps held, the phase loop alone did not sit still. On the typical file the means of
  1250-word blocks swung between about 5.6 and 10.0 (single words from 5 to 11) with a period of
  about 16,000 words (100 us), a triangle that the integral path drove across the detector's
  dead zone. The logic note gives the cause and the repair. ``lock_wander`` failed on the old
  loop with a span of 6 codes at typical and now passes with 0, 1 and 1. On the channel with
  echoes of the million-symbol case the code of the loop alone swung from 9 to 12 with a period
  of about 55 us even after the first repair, and with the leak in every silent word it now
  moves once, from 11 to 10, in the million symbols (block means span 1.32 codes, 1.97 before
  the repair). ``doc/plots/logic_phase_loops.png`` shows the codes of both runs on the channel
  with echoes (``run.py --trace --rundir build/runs/logic-tune``, then
  ``benches/logic/plot_phase.py``). They lie on top of each other, because the detector sees the
  raw values and the decisions, and the decisions are the same while the eye is open.

Acquisition ended while the code still moved (repaired)
  The sequencer left ACQUIRE after a window with at most 2 net steps, at code 7 on the typical
  file, and the code then crept 4 codes through ADAPT and CHECK. The bring-up cases now check
  the creep (at most 2 codes), which the old logic fails with 4. It now leaves on the phase
  loop's lock flag, at code 6 with no creep.

Taps hardly move on the estimated channel
  The CTLE fit leaves pre- and post-cursors of 1 to 4 % of the main cursor, well below a half
  LSB, and the sign-sign votes then balance, so the taps stay at 0 or -1. The both-loops case
  therefore adds echoes of 10 and 20 % to the typical pulse (``model.params.with_echoes``), and
  the taps then settle near -13/64 (pre), -5/64 (post) and 5/8 half-LSB (DFE).

Unsigned code values
  ``thermometer_value`` summed uint8 bits and returned 2c - 7 wrapped around 2^64 for codes
  below 4. Its known-answer test caught it, and the sum now runs in int64.

Two feeders in one case
  The both-loops case runs two benches one after the other in one cocotb test. The first
  bench's clocks and feed kept running, so the second run was fed by both. ``Bench.stop``
  now cancels them.

APB read timing (repaired)
  While ``rx_regs`` registered its read data in the setup phase, a status read right after a
  write returned the value from before the write's effect, and the bench waited two words
  before it read a flag that a write sets. Only the address is registered now, and the
  ``registers`` case reads the refused seed right after the write.

Frequency offset
  The model has no frequency offset of its own, so ``frequency_offset`` ramps the data's delay
  at 100 ppm. The lane links after 3600 words (389 more than without the offset), and the code
  then moves by 210 steps in 4096 words as it should.

What was not run
~~~~~~~~~~~~~~~~

The parameter files are estimates from the block decks' figures, not from a ``blocks`` bench
run, and no figure here has been compared with a transistor lane. The offsets are a seeded
draw, not the lane's own comparators. The eye scope does not exist yet.
