Logic
=====

The logic takes the 56 raw comparator outputs of the four slices and turns them into 16-bit
words of received symbols at 160 MHz. On the way it trims the comparators, equalises, recovers
the sampling phase through the interpolator code and checks a PRBS. It is synthesisable
SystemVerilog under ``rtl/``, one module a file, with an asynchronous active-low reset and no
latches. Everything runs on clk_word (160 MHz) except for the capture of the demux frames on
clk_half (320 MHz).

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Module
     - Function
   * - ``rx_top``
     - the top, ports below
   * - ``rx_gearbox``
     - two clk_half frames to a 16-symbol word, thermometer to codes
   * - ``rx_trim``
     - one-shot offset trim of the 28 comparators
   * - ``rx_dsp``
     - 3-tap FFE, unrolled 1-tap DFE, sign-sign LMS (``rx_lms_tap`` is one coefficient)
   * - ``rx_cdr``
     - Mueller-Muller phase loop on raw values
   * - ``pi_encoder``
     - code to registered interpolator weights and signs
   * - ``prbs``
     - PRBS7 and PRBS31 generator and self-aligning checker
   * - ``rx_sequencer``
     - bring-up, time-outs and fault codes
   * - ``rx_regs``
     - APB registers

Data path
---------

``rx_gearbox`` captures the 56 demux bits on every clk_half edge and keeps the last two frames.
Every clk_word edge is also a clk_half edge, so at a clk_word edge the older register holds the
frame caught on the previous clk_word edge and the newer one the frame caught half a word later.
The two frames form the word, the older in the low half. Inside a frame the symbols are placed
in time order by one localparam table, ``FRAME_ORDER``, which follows the demux bench. Today a
frame holds, oldest first, (2,O) (3,O) (0,O) (1,O) (2,E) (3,E) (0,E) (1,E), where (k,O) is the
odd half of slice k. Each 7-bit thermometer becomes a code c by counting its ones, so a bubble
costs one code at most, and c stands for the value x = 2c - 7 in half-LSB.

Note that the gearbox relies on clk_word and clk_half rising together, so the hold path from
the frame registers to the word register depends on the two clocks' insertion delays matching.
A testbench that derives clk_word from clk_half with a nonblocking assignment moves the word
boundary by one frame, which changes the latency and nothing else.

``rx_dsp`` equalises the word before the newest one, so every symbol has both neighbours. The
FFE computes y = x[n] + c_pre x[n+1] + c_post x[n-1] with the main tap fixed at 1. The DFE is
unrolled: for every symbol two slicers decide on y - h1 and y + h1, as if the previous bit
were 1 or 0, and a chain of 16 multiplexers starting from the last decision of the previous word
picks the decisions. This chain is the only path that must close in one cycle. The equalised
sample is y - h1 d[n-1] (d = +-1), and the error is that sample minus the data level times d.
Sign-sign LMS adapts c_pre, c_post, h1 and the level with one vote a word each, the sum of the
16 sign products, shifted up by the loop's gain (``mu``) into an accumulator with 10 fraction
bits below the coefficient.

.. list-table::
   :header-rows: 1
   :widths: 24 16 60

   * - Quantity
     - Format
     - Note
   * - x, raw value
     - 4 bits signed
     - half-LSB, odd values -7 to 7
   * - c_pre, c_post
     - 8 bits signed
     - 1/64 (range -2 to 1.98)
   * - h1 (DFE tap)
     - 8 bits signed
     - 1/8 half-LSB
   * - data level
     - 8 bits unsigned
     - 1/8 half-LSB, reset default 40 (5 half-LSB)
   * - equalised sample, fine
     - 14 bits signed
     - 1/64 half-LSB
   * - equalised sample, ``dbg_sample``
     - 6 bits signed
     - half-LSB, rounded, saturated to -32 and 31

While ``hold`` is high the coefficients are loaded from their ``init`` registers, and while
``freeze`` is high they keep their values. The sequencer holds them until the phase has been
acquired.

The FFE and the DFE do not use the LMS coefficients directly but a candidate made from them,
registered once a word. Candidate 0 is the LMS taps as they are, candidate 1 is half of each
rounded toward zero (-11 becomes -5, -1 becomes 0), and candidates 2 and 3 are no taps at all.
The data level always comes straight from its LMS loop. ``TAPS_FFE`` and ``TAPS_DFE`` read the
taps in use, so they show the candidate.

An eye monitor watches the equalised samples of every word. It keeps the lowest sample decided
1 and the highest decided 0 since its last clear, in 1/64 half-LSB, and reads their difference
as the eye (15 bits signed). Both come from the decisions, so the eye reads positive even when
some decisions are wrong, and it is only meant to compare candidates on a working link. A
window that has seen no ones or no zeros reads 0. The minimum and maximum are taken in three
registered steps (four symbols, the word, the window), and the sequencer or a CLEAR clears it.

``rx_cdr`` runs a baud-rate Mueller-Muller detector on the raw values x (before the FFE) and the
decisions: x[n] d[n-1] - x[n-1] d[n], summed over each word. Because it sees raw values, the
taps cannot pull its lock point. The sign of the sum plus a programmable lock offset drives a
proportional path and an integral path into a phase accumulator. Each crossing of +-2^14 moves
the code by one step, at most once every 4 words. The integral carries four bits below the phase
unit, so its gain can be set below one unit a word (the reset gain is one unit, 2^10 below the
proportional one). A higher code delays the sampling clock, so a positive sum (sampling early)
moves the code up. The code wraps from 127 to 0 and from 0 to 127. In manual mode the loop is
off and the code walks to the manual code one step every 4 words along the shorter way round.

On 3-bit codes the detector has a dead zone. When the main cursor lies between two thresholds
(127 mV between 100 and 150 mV at typical), every sample quantises to the same value over
several codes around the eye centre, and the sum is exactly zero there (codes 5 to 10 on the
typical model). Nothing inside the zone tells the loop where it is. The integral therefore
loses an eighth of its step in every word with a zero sum, and a whole step in each once 64
of them have come in a row (``QUIET_WORDS``). A frequency offset keeps the detector firing at
the edge of the zone, and the lock then sits a little further into the edge, where the
detector's net rate pays for the leak.

``pi_encoder`` turns the code into registered weights and signs exactly as
``yelma/pi_code.py``. Since the code only ever moves by one, one unit switches a step and a sign
changes only next to a code where its pair carries no current.

PRBS
----

``prbs`` generates and checks PRBS7 (x^7 + x^6 + 1) and PRBS31 (x^31 + x^28 + 1), 16 bits a
cycle with the oldest bit in bit 0. The generator starts from the seed's bits, most significant
first, like ``yelma/prbs.py``. It refuses a seed that is zero in the selected length, flags it
and keeps its old state.

The checker predicts each word from the bits received before it. After 8 error-free words it
locks and from then on runs its own register, so later errors don't propagate, and it adds each
bit error to a saturating 16-bit counter. More than 4 errors in a word, or a run of zeros longer
than the pattern allows (6 for PRBS7, 30 for PRBS31), counts as lost alignment and sends it back
to search. A dead input of constant zeros would satisfy both recurrences, and the zero-run rule
is what keeps the checker from locking on it.

Bring-up
--------

``rx_sequencer`` starts on its own after reset. Every time-out counts clk_word cycles from the
state's entry and is a register, read live, so a new value applies to the state in progress. The
comparison is registered, which adds three cycles to every wait. From acquisition on, the
decisions must show at least one transition a word on average in every activity window (256
words by default), or the lane fails with NO_SIGNAL.

The trim runs inside the common-mode wait. TRIM steers the CTLE's tails into its dummy pair on
the termination centre tap, so the trim does not need the pads settled. It starts
``WAIT_ENABLE`` words after the enables, because the CTLE's outputs take about 1 us to settle
after EN (0.93 us at slow in the front-end note), and ``TIMEOUT_TRIM`` counts from that start.
The wait itself must cover the pads' common mode, which the power-up deck of the termination
sees settle within 5 mV after 10.1, 10.9 and 8.5 us at typical, slow and fast (channel note, AC
coupling and power-up, from the schematic), so its default is 1920 words (12.0 us). The deck's
time runs from the start of the supply ramp, and reset is released later, so the margin is at
least 1.1 us at slow.

Acquisition ends when ``rx_cdr`` raises its lock flag. The loop cuts its time into windows of
``LOCK_WORDS`` words (128 by default), and a window counts as steady when the integral moved by
at most 32 integral steps in it and the code's net steps differ by at most 2 from those of the
window before. The flag follows the last window. We compare with the window before rather than
with zero, so a lane with a frequency offset, whose code keeps moving at a steady rate, still
locks. While the code is still pulled in, or the integral still drains after the pull-in, the
flag stays low.

.. list-table::
   :header-rows: 1
   :widths: 5 14 45 36

   * - State
     - Name
     - What happens
     - Leaves
   * - 0
     - RESET
     - everything off, precharge on
     - after one cycle
   * - 1
     - COMMON_MODE
     - CTLE and ADC on, TRIM and SHORT on, precharge on, ``rx_trim`` starts after
       ``WAIT_ENABLE``
     - after ``WAIT_COMMON_MODE``, or TRIM_FAILED, TRIM_TIMEOUT
   * - 2
     - TRIM
     - precharge off, ``rx_trim`` finishes
     - trim done, or TRIM_FAILED, TRIM_TIMEOUT
   * - 3
     - ACQUIRE
     - TRIM and SHORT off, phase loop on, taps held
     - lock flag of ``rx_cdr``, or ACQUIRE_TIMEOUT
   * - 4
     - ADAPT
     - taps adapt for ``WAIT_ADAPT``, then the tap choice
     - after the tap choice
   * - 5
     - CHECK
     - PRBS checker must pass ``CHECK_WORDS`` error-free words in a row
     - passed, or CHECK_TIMEOUT
   * - 6
     - LINK
     - ``link_up`` high, ``fault`` low
     - LINK_LOST when the checker loses alignment
   * - 7
     - FAILED
     - ``fault`` high, fault code held
     - restart

.. list-table::
   :header-rows: 1
   :widths: 8 22 70

   * - Code
     - Fault
     - Cause
   * - 0
     - none
     -
   * - 1
     - TRIM_FAILED
     - some comparator's search ended on -32 or +31
   * - 2
     - TRIM_TIMEOUT
     - the search did not finish within ``TIMEOUT_TRIM`` of its start
   * - 3
     - ACQUIRE_TIMEOUT
     - no steady window of ``LOCK_WORDS`` within ``TIMEOUT_ACQUIRE``
   * - 4
     - NO_SIGNAL
     - fewer transitions than words in an activity window
   * - 5
     - CHECK_TIMEOUT
     - no error-free run of ``CHECK_WORDS`` in ``TIMEOUT_CHECK``
   * - 6
     - LINK_LOST
     - the checker lost alignment after the link came up

ADAPT ends with a choice among the three candidates. The LMS loops of c_pre, c_post and h1
stop, and each candidate in turn drives the equaliser for 16 words to flush the pipeline, after
which the monitor is cleared and watches ``CHOICE_WORDS`` words (64 by default). A later
candidate replaces the best one so far only if its eye is strictly larger, so the LMS taps stay
unless a smaller set opens the eye. The winner stays in use and the three taps stay fixed until
the next restart, while the level keeps adapting. The choice takes 3 x (16 + ``CHOICE_WORDS``)
words, 240 with the defaults (1.5 us), and a fixed number of words, so it cannot hang and needs
no time-out of its own. Every candidate's eye and the winner can be read back (``CHOICE`` and
``CANDIDATE_EYE``). ``CHOICE_BYPASS`` skips the choice and leaves the LMS loops running as
before, and so do ``TAPS_HOLD`` and ``TAPS_FREEZE``, since there is nothing to choose among with
the taps held by hand.

We need the choice because sign-sign LMS minimises the error of the equalised sample on
average, while on 3-bit codes the inner eye is set by the worst few samples. At the slow corner
the raw codes are already 3 LSB apart, and the taps only mix the neighbours' quantisation error
into the inner eye. On the slow model the LMS taps (-9, -3, 2) give 2.2 LSB in the monitor
against 2.67 for half of them and 3.0 with no taps, so the choice ends on no taps
(``tap_choice_slow``, below).

``fault`` is set by reset and only the passed check clears it. The lane's clock comes from the
interpolators, so a lane whose clock never starts still shows ``fault`` high and ``link_up`` low
at its pins. With ``CHECK_BYPASS`` set (traffic that is not a PRBS), ADAPT goes straight to
LINK. With ``TRIM_BYPASS`` set, the manual trim codes drive the comparators and the sequencer
skips TRIM.

Offset trim (rx_trim)
---------------------

``rx_trim`` trims all 28 comparators at once while the sequencer holds the CTLE in TRIM and the
track-and-hold and ladders in SHORT. Each comparator gets its own binary search on its 6-bit
two's complement code. A search starts at code 0 and tries the six bits from the top. After
every code change it waits ``SETTLE_WORDS`` clock cycles, then counts ``DECISIONS`` decisions
(one a cycle with ``decision_valid`` high). When more than half of them are ones, the threshold
lies below the shorted input, so the bit stays set and the code rises. The search ends on the
highest code whose threshold is still below the input, within one step of the true balance
point. In the product the decisions come from the even half of each slice, one a word.

A search that ends on -32 or +31 means that the comparator's offset is beyond the DAC's reach,
and ``failed_comparator`` flags it. The product uses ``DECISIONS = 64``. The noiseless
transistor comparator bench uses ``DECISIONS = 1``.

The module stands alone, so a comparator bench can run it by itself (it carries a
```timescale 1ns / 1ps`` for Icarus).

.. list-table::
   :header-rows: 1
   :widths: 20 6 10 64

   * - Port or parameter
     - Dir
     - Width
     - Meaning
   * - ``COMPARATORS``
     - par
     -
     - comparators searched in parallel (28)
   * - ``DECISIONS``
     - par
     -
     - decisions counted per search step (64 in the product, 1 in a noiseless bench)
   * - ``SETTLE_WORDS``
     - par
     -
     - clock cycles waited after each code change before counting (16 in the product)
   * - ``clk``, ``rst_n``
     - in
     - 1
     - clock, asynchronous active-low reset
   * - ``start``
     - in
     - 1
     - starts a search, and starts it again if one is running
   * - ``decision``
     - in
     - 28
     - comparator outputs, bit 7k+j is comparator j of slice k
   * - ``decision_valid``
     - in
     - 1
     - ``decision`` holds one new decision of every comparator
   * - ``code``
     - out
     - 168
     - two's complement code of comparator i at [6i +: 6], 0 after reset
   * - ``busy``
     - out
     - 1
     - search running
   * - ``done``
     - out
     - 1
     - search finished, held until the next start
   * - ``failed``, ``failed_comparator``
     - out
     - 1, 28
     - some or each comparator ended on an end code, valid with ``done``

A search takes 6 x (``SETTLE_WORDS`` + 1 + ``DECISIONS``) cycles when a decision arrives every
cycle, 486 cycles (3.0 us) in the product.

Top ports
---------

``rx_top`` keeps the ports agreed with the model and the lane bench and adds a few for debug.

.. list-table::
   :header-rows: 1
   :widths: 22 6 8 64

   * - Port
     - Dir
     - Width
     - Meaning
   * - ``clk_half``, ``clk_word``
     - in
     - 1, 1
     - 320 and 160 MHz, every clk_word rising edge on a clk_half rising edge
   * - ``rst_n``
     - in
     - 1
     - asynchronous assert, synchronous release
   * - ``adc_bits``
     - in
     - 56
     - bit 14k + 7h + j is comparator j of slice k, half h (0 even, 1 odd)
   * - ``trim_code``
     - out
     - 168
     - code of comparator (k, j) at [6(7k+j) +: 6], two's complement, higher is a higher threshold
   * - ``pi_weight``, ``pi_sign_i``, ``pi_sign_q``
     - out
     - 32, 1, 1
     - interpolator weights and quadrant signs, registered
   * - ``ctle_trim``, ``th_short``, ``term_precharge``, ``ctle_en``, ``adc_en``
     - out
     - 1 each
     - analog controls from the sequencer, registered
   * - ``rx_word``
     - out
     - 16
     - decisions, oldest in bit 0 (the generator's output when ``WORD_FROM_GENERATOR`` is set)
   * - ``rx_valid``
     - out
     - 1
     - high in ADAPT, CHECK and LINK
   * - ``link_up``, ``fault``
     - out
     - 1, 1
     - sequencer status, ``fault`` high from reset until the check passes
   * - APB
     - in/out
     -
     - ``psel penable pwrite paddr[7:0] pwdata[15:0] prdata[15:0] pready``
   * - ``dbg_sample``
     - out
     - 96
     - equalised sample of symbol s at [6s +: 6], half-LSB, one cycle after ``rx_word``
   * - ``dbg_sample_fine``
     - out
     - 224
     - the same at [14s +: 14] in 1/64 half-LSB
   * - ``dbg_code``
     - out
     - 7
     - interpolator code
   * - ``dbg_taps``
     - out
     - 32
     - {level, h1, c_post, c_pre}, one byte each
   * - ``dbg_state``, ``dbg_fault_code``
     - out
     - 3, 4
     - sequencer state and fault code

Registers
---------

The APB slave has no wait states (``pready`` is always high) and one 16-bit register an address,
so ``paddr`` counts registers, not bytes. The address is registered in the setup phase, and in
the access phase ``prdata`` is the addressed register as it stands, so a read right after a
write returns the written value and any status that the write changes within one cycle (the
cleared error count and sticky flags, a refused seed). Status that follows a write through the
lane, such as the state after RESTART or the code after CODE_MANUAL, changes as the lane gets
there. ``prdata`` is 0 outside the access phase. Unused addresses read as 0 and ignore writes,
and 0x80 to 0xFF is left to the eye scope.

.. list-table::
   :header-rows: 1
   :widths: 10 22 8 60

   * - Address
     - Name
     - Reset
     - Fields
   * - 0x00
     - CONTROL
     - 0x1E00
     - 0 RESTART (pulse), 1 CLEAR errors and sticky flags (pulse), 2 TRIM_BYPASS, 3 CHECK_BYPASS,
       4 CDR_FREEZE, 5 TAPS_FREEZE, 6 TAPS_HOLD, 7 CODE_MANUAL, 8 CDR_INVERT, adaptation
       enables 9 c_pre, 10 c_post, 11 h1, 12 level, 13 CHOICE_BYPASS
   * - 0x01
     - PRBS
     - 0x0000
     - 0 PRBS31 (else PRBS7), 1 GENERATE, 2 WORD_FROM_GENERATOR
   * - 0x02
     - SEED_LOW
     - 0xFFFF
     - seed bits 15:0
   * - 0x03
     - SEED_HIGH
     - 0x7FFF
     - seed bits 30:16; a write loads the seed into the generator
   * - 0x04
     - CDR_GAIN
     - 0x005A
     - 3:0 proportional shift, 7:4 integral (0 off, else a step of 2^(n - 5) phase units)
   * - 0x05
     - LOCK_OFFSET
     - 0x0000
     - 7:0 signed, added to the detector sum
   * - 0x06
     - MANUAL_CODE
     - 0x0000
     - 6:0
   * - 0x07
     - LMS_GAIN
     - 0x0333
     - 3:0 FFE, 7:4 DFE, 11:8 level (shifts)
   * - 0x08
     - INIT_FFE
     - 0x0000
     - 7:0 c_pre, 15:8 c_post
   * - 0x09
     - INIT_DFE
     - 0x2800
     - 7:0 h1, 15:8 level
   * - 0x0A
     - WAIT_COMMON_MODE
     - 1920
     - clk_word cycles (12.0 us)
   * - 0x0B
     - TIMEOUT_TRIM
     - 1024
     - clk_word cycles
   * - 0x0C
     - TIMEOUT_ACQUIRE
     - 8192
     - clk_word cycles
   * - 0x0D
     - WAIT_ADAPT
     - 512
     - clk_word cycles
   * - 0x0E
     - TIMEOUT_CHECK
     - 2048
     - clk_word cycles
   * - 0x0F
     - CHECK_WORDS
     - 256
     - error-free words to pass the check
   * - 0x10
     - ACTIVITY_WINDOW
     - 256
     - words a window; also the least number of transitions in it
   * - 0x11
     - LOCK_WORDS
     - 128
     - words in a window of the lock flag
   * - 0x12
     - WAIT_ENABLE
     - 256
     - clk_word cycles from the enables to the trim's start (1.6 us)
   * - 0x13
     - CHOICE_WORDS
     - 64
     - words that the eye monitor watches each candidate
   * - 0x20 - 0x2D
     - MANUAL_TRIM
     - 0
     - 5:0 comparator 2i, 13:8 comparator 2i+1 (i = address - 0x20, comparator 7k+j)
   * - 0x40
     - STATUS
     - read
     - 2:0 state, 7:4 fault code, 8 fault, 9 link_up, 10 trim failed, 11 PRBS locked,
       12 seed refused (sticky), 13 alignment lost (sticky), 14 trim busy
   * - 0x41
     - ERROR_COUNT
     - read
     - saturating bit errors since the last CLEAR
   * - 0x42
     - CODE
     - read
     - 6:0 interpolator code
   * - 0x43
     - TAPS_FFE
     - read
     - 7:0 c_pre, 15:8 c_post
   * - 0x44
     - TAPS_DFE
     - read
     - 7:0 h1, 15:8 level
   * - 0x45
     - DETECTOR
     - read
     - last word's detector sum with the lock offset, signed
   * - 0x46, 0x47
     - TRIM_FAILED
     - read
     - failed comparators 15:0 and 27:16
   * - 0x48
     - CHOICE
     - read
     - 1:0 candidate in use, 4 choice running, 5 taps fixed by the choice
   * - 0x49 - 0x4B
     - CANDIDATE_EYE
     - read
     - eye of candidate i = address - 0x49 in its window, 1/64 half-LSB, signed
   * - 0x4C
     - EYE
     - read
     - the monitor's eye since its last clear (a CLEAR or a candidate's window), as above
   * - 0x50 - 0x5D
     - TRIM_CODE
     - read
     - codes in use, packed as MANUAL_TRIM

With the defaults, the behavioural lane below reaches LINK 3455 words (21.6 us) after reset
(``test_bring_up_with_the_default_registers`` in ``tests/rtl/test_rtl_lane.py``), of which
1925 words are the common-mode wait with the trim inside it and 240 the tap choice. Its
acquisition runs from code 0 down through the wrap to code 116.

Checks
------

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Command
     - What it checks
   * - ``make rtl-lint``
     - ``verilator --lint-only -Wall`` on every module with rx_top on top; clean, with three
       waivers in the code (unused window bits of the PRBS extension, the level's sign bit,
       the gearbox's thermometer output left open in rx_top)
   * - ``make rtl-check``
     - Yosys (``read_slang``, ``synth -top rx_top``, ``check -assert``) with no latch cell;
       note that ``read_slang`` turns an incomplete ``always_comb`` into a combinational loop
       rather than a latch cell, so ``check -assert`` is the part that catches it
   * - ``make rtl-timing``
     - register-to-register setup estimate: Yosys maps to the kit's slow library
       (1.08 V, 125 C), and OpenROAD buffers and sizes without placement, wires or clock trees;
       prints ``setup_slack_ns``. It steers the RTL and is no substitute for the flow.
   * - ``make rtl-reset``
     - Icarus reset test: reset with both clocks stopped, then 400 words with the clocks
       running; prints ``unknown_outputs`` (output bits ever x or z) and fails unless it is 0,
       ``fault`` is 1 and ``link_up`` 0 at reset
   * - ``tests/rtl``
     - Icarus testbenches under pytest: trim against stand-in comparators, PRBS against the
       reference sequences, the encoder against ``yelma/pi_code.py`` for every code and step,
       the gearbox order, the registers, the reset test and a behavioural lane; the eye monitor
       and the candidates against the equaliser's reference in Python (``tb_dsp.sv``); also the
       lint and a Yosys latch check after ``proc``

The behavioural lane (``tests/rtl/tb_lane.sv``) runs rx_top on a Gaussian pulse of 150 mV whose
sampling phase follows the code, with 28 comparators of 12 mV offset sigma, a 1.75 mV trim step
and 2 mV of noise. It reaches LINK with no errors on PRBS7 and PRBS31, ends in NO_SIGNAL on a
constant input, in CHECK_TIMEOUT on an idle input where noise toggles the middle comparator, and
in TRIM_FAILED with one offset of 80 mV. With a 45 mV post-cursor tail added to the pulse, the
phase loop locks at code 125 both with the taps adapting and with them held, because the
detector reads raw values. The bench checks the logic's sequences and is not a model of the
lane.

``make rtl-timing`` gives a setup slack of -0.139 ns on the current RTL (estimate, synthesised
netlist before placement), on a path of the phase loop from its count of quiet words into the
integral. The tap choice does not touch that logic, and the RTL before the choice gives
0.014 ns in the same session on another path, so the estimate moves by a few tenths of a
nanosecond with the mapping of the whole design. The tap choice adds 13 % to the cell area of
that estimate (370,600 against 328,700 um2). It gave 0.037 ns earlier, on a path of the PRBS
checker from ``long_pattern`` into its count of good words. It was 0.215 ns before the phase loop's repair, which first cost 0.6 ns. Every
branch of the integral's update is now worked out from registers, the gains are decoded into
registers and the lock window counts down to zero, so the phase loop's own paths are no longer
the worst.

Design failures
---------------

An estimate of the first cut on the synthesis of ``make rtl-timing``, before any buffering,
gave -4.5 ns of setup slack, mostly from fanout, but it pointed at three long paths. The phase
loop decided its step after three adders and two clamps in one cycle, the sequencer judged a
window and a time-out in the cycle that counted them, and the PRBS checker added its errors to
the counter in the cycle that found them. Each now registers first (the step is decided from
the registered phase). With OpenROAD's buffering but no sizing, the detector's serial sum of 16
terms was then the worst path at -0.71 ns, and it now registers its terms and sums them as a
tree. The APB read data came straight from ``paddr`` through a 60-way multiplexer. It was first
registered in the setup phase, but then a read right after a write returned the state from
before the write's effect (a refused seed read as accepted), so now only the address is
registered and the multiplexer runs from flops to ``prdata``.

The phase loop ran in a limit cycle on the typical parameter file. With the taps held, the code
swung between 5 and 11 in a triangle of about 16,000 words (100 us), and the means of 1024-word
blocks spanned 4.4 codes. The cause is the detector's dead zone on 3-bit codes (see the phase
loop above). The sum is exactly zero from code 5 to code 10, so at either edge of that zone the
detector fires on one side only while the proportional path pushes the code back in. The
integral gathers about 16 of its steps for every code that the proportional path moves (2^14
against 2^10), and inside the zone nothing takes them away again, so it carried the code across
to the other edge at about one code in 1800 words. Neither the loop latency nor the slew limit
played a part, and a smaller integral gain would only slow the triangle down. Letting the
integral decay after 64 silent words stops it on the corner files. On the channel with echoes of
the million-symbol case a few samples still cross a threshold inside the zone and keep
restarting that count, and the code swung from 9 to 12 with a period of about 55 us. The small
leak in every silent word stopped that too. The code now stays on one code at typical and within
one code at slow and fast (the logic bench's ``lock_wander`` case). On the slow and fast files
the main cursor lies next to a threshold, and the detector has no dead zone.

Acquisition used to end after a 256-word window with at most 2 net steps, which a drift of one
code in 1800 words passes. On the typical file it ended at code 7, and the code then crept on by
4 codes through ADAPT and CHECK. The lock flag now also needs the integral at rest, and with the
decay the code holds from the end of acquisition to the link (no creep at typical, one code at
slow and fast).

The common-mode wait of 3 us did not cover the pads' settling of up to 10.9 us that the
termination's power-up deck measures. It is now 12.0 us, and the trim runs inside it, which
recovers the trim's 3 us.

The sequencer first loaded each time-out into a down-counter when it entered a state, so a
register written after reset never reached the state already running (the common-mode wait
starts two cycles after reset). The time in state is now compared live with its register.

A restart of the sequencer during the trim started no new search, because ``rx_trim`` ignored
``start`` while busy, and the sequencer then took the old search's result. A start now always
begins the search again.

The eye height row missed at slow with the taps that the LMS settled on. The transistor lane
gave 1.83 LSB on the logic's equalised samples with c_pre -11, c_post -3 and h1 2, although the
same demux words replayed with every tap at 0 gave 3.00 LSB. Sign-sign LMS drives the mean
error to zero, which on 3-bit codes pays for a smaller inner eye, since a tap moves every sample
by a fraction of its neighbours' quantised values. The taps are now chosen by the monitored
eye at the end of ADAPT (see Bring-up). The logic then chooses no taps on the model at every
corner, and the transistor lane gives 3.00 LSB on codes at typical, slow and fast with 0 errors
(``benches/lane.py --corner C``, schematic, lane note).

The first cut of the eye monitor took the lowest sample of four in a chain of four comparisons,
and ``make rtl-timing`` gave -0.97 ns on it. Every step of the monitor is now a tree two
comparisons deep.

The first cut of the half candidate added the rounding bit as an unsigned number, which made the
sum unsigned and the shift logical, so -4 became 126. The behavioural lane saw up to 19 errors in the
half candidate's window and still linked, because the LMS candidate won. The sum is now cast to
signed before the shift, and ``tb_dsp.sv`` checks every candidate's taps.

Icarus 13 accepts neither unpacked array parameters nor automatic variables inside
``always`` blocks, and it does not assign whole unpacked arrays. The RTL therefore uses packed
arrays, generate loops and functions where the natural code would use those. It also aborts
on a part-select of a two-dimensional packed array (``x[4*g +: 4]`` of ``logic [15:0][13:0]``),
so the RTL selects single elements instead.

