Lane bring-up
=============

The lane was first closed with every block as a behavioural stand-in (``benches/standin/``,
B-sources, ideal switches and XSPICE flops), then each block was swapped for its transistors
and the typical lane was run again after each swap. The order was bias, clock buffer,
interpolators, the front end (pad, termination and CTLE), the flash ADCs (comparators, ladders
and their parent) and last the track-and-hold and the demux. Stand-ins stay out of
``circuits/`` and out of the sign-off deck. ``benches/lane.py --standin BLOCKS`` still runs
them for development.

The failures below were met on the way, with their cause and fix.

Stand-in flops one nanosecond late
----------------------------------

The first closed stand-in lane gave errors on every symbol, although every slice decided
correctly on its own. The frame order that the bench reads was wrong. XSPICE's ``d_dff`` has
``rise_delay`` and ``fall_delay`` defaults of 1 ns on top of ``clk_delay``, so the stand-in
reset synchroniser released RSTD a nanosecond after the CK0 edge and the demux dividers started
in another order. Every XSPICE model now sets all its delays.

AC-coupling capacitors charged to the first bit
-----------------------------------------------

The operating point is taken with the driver at its value at time 0. With the first bit at
full swing, the 100 nF AC-coupling capacitors charged to it, and the lane input carried a
100 mV offset for the whole run (the time constant is microseconds). The driver now starts
from its middle level and steps to the first bit half a UI later, so the capacitors hold the
pattern's mean.

Breakpoints of the bench sources
--------------------------------

PULSE and PWL corners are simulator breakpoints, and the bench had about eight of them every
UI. Each forces small steps after it, which cost more than the devices. The driver and clocks
are now tanh-edged B-sources with the same 60 ps edges (20 to 80 %). With them the time step of
the transistor lane stays at its maximum with no rejected points.

Reset released before the clocks settled
----------------------------------------

The first whole transistor lane decided every symbol correctly, but in the frame order
[s2, s3, s0, s1] instead of [s1, s2, s3, s0]. The clock buffer's input bias (100 fF into
20 kohm) settles with a 2 ns time constant after start-up, and at 4 ns the four phases were
still up to 160 ps off their final spacing. RSTD then arrived only 71 ps before the CK1 edge,
inside the demux's recovery window, and slice 1 missed its first edge. The bias resistor is now
5 kohm (the phases settle within three periods), and the bench releases reset at 6 ns.

Comparators clocked before the hold switches opened
---------------------------------------------------

The clock buffer raised CKCk 80 ps after CKk fell, while the bootstrapped switches of th_quad
open only about 185 ps after CKk falls at typical (253 ps at slow). The comparators then fired
on a node that was still tracking, so the sampling instant was set by the comparator clock,
and their kickback went into the CTLE. The comparator clock path now runs through two
long-channel inverters and rises about 237 ps after CKk falls at typical.

Sampling phase over the corners
-------------------------------

This is a finding, not a failure. At a fixed interpolator code the sampling instant moves
with the corner, because the delay from the bench clock through the interpolators, the clock
buffer and the hold switch scales with the gate delay (the buffer alone takes 117 ps at fast
and 344 ps at slow from its input crossing to CK0). With code 0 and every trim code 0, the
184-symbol runs of ``benches/lane.py --corner C`` gave, with the static demux that came
before the change in the next section (the README has the figures of the present lane):

=======  ======  =============  ==============  ===============  =================
Corner   errors  bits compared  held eye (mV)   held eye (LSB)   energy (pJ/bit)
=======  ======  =============  ==============  ===============  =================
typical  0       136            173.5           3.47             6.17
slow     0       136            104.1           2.08             4.96
fast     0       136            45.3            0.91             7.79
=======  ======  =============  ==============  ===============  =================

The held eye is the lowest held value of a sent one less the highest held value of a sent
zero, at the rising comparator clock, with the LSB taken as 50 mV. At fast,
code 0 samples near a crossing. Short runs of 80 symbols at fast
(``benches/lane.py --corner fast --symbols 80 --code N``) gave a held eye of 143.3, 143.7,
54.5, 36.4 and 151.0 mV at codes 120, 112, 0, 8 and 16, with no errors. Codes 16 and 112
lie one UI apart, so they sit in neighbouring eyes, and the eye at fast is centred some 12
to 16 codes away from the typical centre. The lane bench kept code 0 at every corner,
because a code chosen on the counted symbols would be a fit. It now takes the code that the
logic's Mueller-Muller loop settles on with the model (section on the lane bench below).

CPU time over its budget
------------------------

The typical lane first took 779 to 875 CPU seconds on its own, and 911 s in a sign-off run
with the three corners side by side, over the budget of 900 s. ngspice spent 85 % of the run
evaluating devices (matrix load 693 of 812 s, ``rusage all``), with about 4.3 Newton
iterations at each of 4837 time points, so the time goes with the device count and the
number of points. A larger largest step did not help: at typical the same run took 1058 s
with 10 ps, 821 s with 15 ps, 949 s with 20 ps and 1019 s with 25 ps
(``benches/lane.py --max-step``), and the held eye moved by less than 2 mV. With 20 and
25 ps the step control rejected 494 and 1126 time points (11 at 15 ps), and the total
iterations hardly fell (19925 and 21786 against 21295). These runs shared the machine with
more jobs than the 15 ps run, so the times compare only roughly, but no longer step was
faster. The bench keeps 15 ps. The demux held 41 % of the devices in
static latches; the latches behind the two sampling latches of each bit are now dynamic
(design note on the demux), which removes 252 devices from the lane. With every data latch
dynamic (420 devices fewer) the typical run, alone on the machine, took 766 s, with the
matrix load down from 693 to 641 s.

The linear solver took a further 96 s with Sparse 1.3. With ``.options klu`` it took 34 s,
and at typical the held values of all 152 symbols came out the same to the microvolt. KLU was
not kept. Its operating point at fast failed (a singular matrix at a ladder resistor's
internal node, then "timestep too small" at the pad's ESD diode). With 1 Tohm from every
node to ground (``rshunt``) that passed, but once the sampling latches were static again the
transient stopped at its first step at typical and fast. Sparse 1.3 has solved every lane
run.

Comparator clock, capture edge and reset release
------------------------------------------------

The lane of the section above decided on a moving hold node and missed its capture
deadline at slow. Three changes repair it, each described in its block's note:

* th_quad makes every comparator clock CKCk from its slice's own KICK, once the switch is
  off and the pedestal compensation has landed, and the clock buffer no longer makes them.
* The demux of slice k captures on CK(k+1), 3 UI after slice k samples, instead of on CKk.
* Each demux leaves reset on its own clock, and the four pass the release along a chain
  that starts at the demux on CK3.

The frame order changed with the capture edge. One CLKHALF frame now holds, oldest first,
``[s2.QO, s3.QO, s0.QO, s1.QO, s2.QE, s3.QE, s0.QE, s1.QE]`` (``FRAME`` in the bench,
from ``demux_window.sp``). The first two frames after reset carry no data, so the bench
skips two frames and runs 192 symbols to keep 136 bits compared.

The lane bench reads the timing of every sample from its own record. For each rising CKCk
it takes the latest change of slice k's seven comparator outputs within a period as that
sample's slowest decision, the movement of the held differential from CKCk up to it, and
the margin from it to the demux capture edge (the first CLKD2 toggle after CK(k+1) rises,
3 UI after the sample). Samples in which no comparator changes its output carry no
decision time. The figures are in the README. The capture margin stays above 150 ps at
every corner, and the order of the frames held at every corner.

The held value still moves by about 20 mV between CKCk and the slowest decision. This is
the comparators' own kickback. The track-and-hold alone moves it by 1.1 to 1.5 mV from CKCk
to the hold-pair reset (``th_transient.sp``), while ``th_decision.sp`` with the real flash
shows the dip as soon as the comparators regenerate. The budget of 5 mV is therefore not
met, and the thresholds measured in place, with the real hold node, have to carry the
kickback. At slow a few decisions with well under 1 mV of overdrive can land after the
hold pair is reset, and then the movement up to them includes the reset.

A later hold-pair reset cost the slow eye
-----------------------------------------

To give a 1 mV decision at slow time to finish, the hold-pair reset of th_quad now starts
two stages after the rising slice clock. The first lane run with it was error-free at
every corner, but the held eye fell from 104 to 66 mV at slow and from 173 to 153 mV at
typical. The shorter reset left 12.2 mV of the previous sample at slow
(``th_settling.sp``). Reset switches of twice the width, with their drivers, brought the
settling error back to 6.5 mV at slow, and the figures in the README come from that
design.

Pad precharge
-------------

``rx_term`` has a PRECHARGE input, which the logic drives as ``term_precharge`` from reset
until its common-mode wait ends. The lane bench ties it low, as the logic leaves it after
the wait, and takes its operating point with the pads settled. The power-up deck and its
figures are in the channel note.

Figures from the record
-----------------------

Every figure that the lane bench prints now comes from the simulation record. The mean and
largest time step are taken from the time points of the raw file, not from the option that
was asked for. The domain powers are time-weighted means over the counted frames, because
the simulator's points are uneven and a plain mean of the samples weighs busy edges more.
The mismatches in the 16-symbol alignment window are a figure of their own
(``align_mismatches``), and a record that ends inside that window fails instead of
counting zero errors. The eye in LSB is left out until the measured LSB exists, and
``hold_eye_mv`` stays in millivolts.

CPU time
--------

The step control kept almost every point at the largest step, so the run's cost was set by the
number of points and the Newton iterations at each. With the largest step at 20 ps and
reltol at 2e-3, instead of 15 ps and 1e-3, the typical lane took 3772 points and 17370
iterations instead of 5212 and 22457, with no rejected point, and 757 CPU seconds instead
of 967 with the two runs side by side. At slow it took 681 instead of 857 CPU seconds. The
held value of every one of the 152 samples moved by at most 2.4 mV at typical (1.1 mV rms)
and 1.2 mV at slow (0.6 mV rms), and no decision changed. At fast 576 points were
rejected, and the run took 854 CPU seconds. The bench keeps 20 ps at reltol 2e-3
(``--max-step`` and ``--options`` set others).

The runs compared were ``benches/lane.py --corner C`` with and without
``--options "method=gear reltol=1e-3" --max-step 15``, and the held values are those in each
run folder's ``held.txt``.

On the extracted th_quad a longer largest step is cheaper but moves the held values too much.
At typical, ``benches/lane.py --corner typical --extracted --max-step 30`` took 596 CPU seconds
for the transistor lane against 898 with 20 ps in the CI run of that time, and 40 ps took 664 (mean
step 30 ps, so the step control then sets the points). Against the 20 ps run the 168 held
values moved by up to 3.0 and 2.7 mV (1.3 and 1.1 mV rms), the sampling instants by up to 10
and 12 ps, and the model's height error went from 9.5 to 11.7 and 11.0 %. No decision changed.
That is as large as the threshold overlaps that the bench reports, so the bench keeps 20 ps.

Lane bench with the logic's codes
=================================

The ``lane`` bench (``benches/lane.py``) runs the transistor lane with the codes that the logic
settles on when it brings up the model, and checks the received data through the logic's own
datapath. Signoff runs it once a corner with every block in ``cell``. At each corner it takes
these steps:

1. The model's parameters come from the committed file of the corner
   (``model/params/<corner>.json``), copied into the run folder as ``model_params.json``. The
   ``blocks`` bench, which CI runs at every corner too, fails when its own measurement differs
   from that file (design note on the blocks bench), so a CI run in which both pass has run the
   lane on this commit's measured parameters. ``--params`` names another file in development
   runs.
2. ``rx_top`` is built in Verilator around the logic bench's wrapper, and a cocotb test brings
   it up on the model (``yelma/lane_logic.py``, ``benches/lane_logic/lane_cases.py``). 512
   words after ``link_up`` the bench takes the 28 trim codes, the interpolator code and the
   FFE and DFE taps. The C++ of this build is compiled with ``-O0``, because the build costs
   far more than the few thousand words that it runs. In repeated builds on a loaded machine
   (``build`` and ``find_codes`` of ``yelma/lane_logic.py`` on ``model/params/typical.json``),
   ``-O0`` took 35 to 41 CPU seconds against 42 to 57 with Verilator's default ``-Os``, and the
   bring-up 3.6 to 4.3 against 2.3 to 3.0, with the same code and link word.
3. The transistor lane runs with those codes: each comparator gets its own six trim bits, and
   the interpolators get the 32 weights and two signs of ``yelma/pi_code.py``.
4. The 56 demux bits are read at each CLKHALF edge after two frames, put into the 112-bit words
   of the logic's wrapper in the logic's frame order, and replayed through ``rx_top`` with the
   taps held at the found values (``INIT_FFE``, ``INIT_DFE`` and ``TAPS_HOLD``) and the phase
   loop frozen. The latency is fixed once on the first 16 decisions. Polarity is never
   searched, and every mismatch in that window is printed and counted. Errors are counted on
   every decision after it, except the last one, whose next neighbour is the flush.
5. At the slow corner the code sweep below runs beside the transistor lane.

The eye height on codes is the lowest equalised sample of a sent one less the highest of a sent
zero, taken from ``rx_top``'s ``dbg_sample_fine`` (1/64 of a half-LSB) and halved, so it is in
units of the LSB that the comparators themselves measure. It covers the same symbols as the
error count.

The logic's frame order is taken from ``model/lane.py`` (``FRAME``), which follows
``rx_gearbox``. The bench places each symbol by its time and slice, so it keeps working while
the demux's own order (``FRAME`` in ``benches/lane.py``, from the demux bench) differs from the
gearbox's. The replay's pipeline is 9 words from the wrapper's input to ``rx_word``, checked by
``tests/test_lane_logic.py`` on words with known decisions.

Figures
-------

===============================  ===============================================================
Figure                           Meaning
===============================  ===============================================================
``errors``, ``bits_compared``    replayed decisions against PRBS7 after the alignment window
``align_mismatches``             mismatches in the 16-symbol alignment window
``eye_height_lsb``               inner eye of the logic's equalised samples, in LSB
``equalised_height_lsb``         the same on the unquantised held values at the comparator
                                 clock, equalised with the same taps
``model_equalised_height_lsb``   the model's noise-free samples before its quantiser, same taps
``model_height_error_pct``       the two above against each other, relative to the transistors
``energy_pj_per_bit``            supply energy over the compared frames
``interpolator_code``,           codes found on the model; the trim codes and the thresholds
``tap_pre``, ``tap_post``,       that the model used are printed as text
``tap_dfe``
``cpu_seconds_*``                CPU seconds of each part and of the whole bench
===============================  ===============================================================

Thresholds in operation
-----------------------

The bench also keeps a record of every comparator over the run. For each rising CKCk it reads
the held differential as CKCk passes a tenth of the supply, at the start of the edge that
releases the kick dummies' charge, and each comparator's decision just before the slice's next CKCk. An output is
late when it last changes after CKk rises again, since that ends the hold and RESET shorts the
pair soon after.

Each comparator is then bracketed twice, once over the samples after it decided 0 and once
after it decided 1, because its threshold remembers its last decision. The bracket runs from the
lowest held value decided 1 to the highest decided 0. Where these overlap, the overlap is the
part of the input range in which the same comparator, with the same history, answered both
ways, which is what kickback and late decisions do. Where they leave a gap, the threshold lies
somewhere in it, and a wide gap only says that no data level came near that comparator. A
comparator that decided only one way after a history is printed as not bracketed. Each line
also gives the parameter file's threshold at the run's trim code, with its memory term, and
how far it lies outside the bracket.

A late output is counted wrong when it lies beyond the band of the same comparator's timely
decisions after the same history: a late 1 below every timely 1 and below some timely 0, or a
late 0 the other way round. Inside that band a late decision cannot be told from the overlap
that the timely ones already show.

======================================  ==========================================================
Figure                                  Meaning
======================================  ==========================================================
``late_decisions``                      samples with at least one late output, of
                                        ``samples_judged``
``wrong_decisions``                     late outputs beyond their comparator's timely band
``thresholds_bracketed``                comparator and history pairs with both decisions, of 56
``threshold_overlap_max_mv``            largest overlap, negative where every bracket is a gap
``threshold_file_outside_max_mv``       largest distance of the file's threshold outside its
                                        bracket
======================================  ==========================================================

On the extraction's parameter files (``benches/lane.py --corner C --extracted``, then
``--reuse`` on the same run folder for these figures):

======================================  =========  =========  =========
Figure                                  Typical    Slow       Fast
======================================  =========  =========  =========
``late_decisions``, of 168              0          116        0
``wrong_decisions``                     0          10         0
``thresholds_bracketed``                24         40         24
``threshold_overlap_max_mv``            -4.31      13.86      -125.19
``threshold_file_outside_max_mv``       15.71      13.23      0.00
======================================  =========  =========  =========

At typical and fast the held data levels sit between the thresholds, so the inner comparators
see only gaps and the outer ones never toggle. The 15.7 mV at typical is comparator 4 of slice
2, which decided 0 at held values up to 65.1 mV after a 0, against 49.4 mV in the file. Most
likely the kickback of the four comparators below it, which decide 1 on the same samples,
moves the hold node before it decides, as the design review found on the schematic lane. At slow the
data levels straddle comparators 1 and 5, whose decisions overlap by up to 13.9 mV and end
after the hold in most samples.

Code sweep at the slow corner
-----------------------------

The sweep runs codes around the locked one as ngspice jobs of 96 symbols each, in run folders of
their own (``sweep_+N``). A sweep job leaves out the four demuxes and puts their input
capacitance in their place, measured at the corner on one demux driven through 50 ohm (the charge
each pin takes over a source edge, over the supply step). At typical this is 12.3 fF on a clock
pin and 5.6 fF on a data pin, and at slow 11.8 and 4.7 fF. A job reads the held differential voltage at each rising
comparator clock after 8 ns and, for the eye scope, each comparator's latched output.

The job at the locked code runs first, beside the transistor lane. Its held values fix the
latency on their sign over 16 symbols, and from then on each held sample of a job at offset d is
labelled with the symbol whose sample at the locked code lies d times 12.2 ps earlier. The
labels therefore follow the phase, and a sample late in the UI is not taken for the next
symbol's. The equalised inner eye of each job uses the same taps as the transistor lane, with
the DFE fed from the sent symbol.

The other jobs run two at a time, first out to one step past the model's own eye edges on each
side, in steps of 4 codes, and then 4 codes further on a side that is still open. A side closes
at the first code whose eye is at or below zero, and the edge is interpolated linearly between
that code and the last open one. Jobs beyond a closed code are dropped. The bench fails if
either side is still open 32 codes from the lock, or if two neighbouring codes lie more than 4
apart.

The model's eye is found the same way at every code, on its noise-free samples before the
quantiser, labelled by the model's own sampling and walked one code a word from the locked one.
``model_width_error_pct`` compares the widths between the edges, and ``eye_centre_offset_codes``
is the distance between the two eye centres.

Results
-------

All from the schematic, 208 symbols (PRBS7 seed 0x7f), 96 symbols a sweep job, 20 ps largest
step at reltol 2e-3, with the bandgap bias, the flash with kick dummies and the blocks bench's
pulse fitted at the CTLE output with every slice sampling. Each corner is
``benches/lane.py --corner C --rundir RUN``, with the parameter file that the blocks bench
measured in the same run, on a loaded machine (slow first, then typical and fast side by
side), with the tap choice in the logic. These runs came before the lane took the committed
file and before the ladder's buffer was compensated.

===============================================  ===============  ===============  ===============
Figure                                           typical          slow             fast
===============================================  ===============  ===============  ===============
interpolator code, taps pre, post, DFE           2; 0, 0, 0       15; 0, 0, 0      114; 0, 0, 0
trim codes                                       0                0                0
errors, bits compared, alignment mismatches      0, 143, 0        0, 143, 0        0, 143, 0
eye on the logic's samples (LSB)                 3.00             3.00             3.00
equalised held eye, transistors / model (LSB)    3.18 / 2.99      2.60 / 2.91      2.80 / 2.86
model height error (%)                           5.9              11.9             2.3
sweep jobs beside the one at the lock                             8
sweep edges, transistors (codes from the lock)                    -18.64, +11.05
sweep edges, model                                                -18.26, +10.17
eye width, transistors / model (codes)                            29.70 / 28.43
model width error (%)                                             4.3
eye centre offset (codes)                                         0.25
energy (pJ/bit)                                  6.14             5.20             7.37
slowest decision to the capture edge (ps)        498              307              669
CPU seconds: blocks, logic, lane, sweep          793, 35, 830     676, 51, 647,    1088, 59, 982
                                                                  1781
===============================================  ===============  ===============  ===============

The whole CI run on the compensated ladder (``signoff run signoff/yelma.toml``, README ledger)
found the same codes and no taps, 0 errors in 143 bits and an eye on codes of 3.00 LSB at every
corner. The model's height error was 5.8, 11.9 and 2.7 % and the slow sweep's edges -18.67 and
+11.05 codes (model -18.26 and +10.17, width error 4.3 %). At slow one decision ended 1272 ps
after its slice clock fell, after the hold had ended, so the held value had moved 105.9 mV by
then and the capture margin was 160 ps. The decision was still right.

``signoff sim signoff/yelma.toml lane --corner typical`` with the committed parameter file
gave the typical column again, figure for figure, in 768 CPU seconds (42 for the logic on the
model and 724 for the transistor lane). The blocks bench inside the lane had cost 686 to 1341
CPU seconds a corner, the same measurement that CI's own ``blocks`` bench makes at every
corner.

The trim codes are 0 because the schematic has no mismatch and the trim's search settles on the
code nearest the shorted input. Every corner is error-free, and at slow the model's eye matches
the transistors' in height within 12 % and in width within 5 %, with the two centres 0.25 codes
apart. The logic chooses no taps at every corner, and the eye on codes is 3.00 LSB at all three,
the full distance between the levels of two neighbouring codes.

Before the tap choice the logic used the taps that its LMS settled on, and the slow eye on codes
was 1.83 LSB, short of the 2 LSB of ``eye_height_slow``, while the unquantised equalised eye was
2.93 LSB (code 14). Replaying those slow demux words through ``rx_top`` with other taps showed
that the taps themselves cost the quantised eye:

=======================  ========  ========  ========  ========  ========  ========
taps pre, post, DFE      -11,-3,2  -8,-3,2   -11,0,2   -11,-3,0  -6,0,0    0,0,0
eye on codes (LSB)       1.83      2.02      2.06      2.08      2.53      3.00
=======================  ========  ========  ========  ========  ========  ========

The logic's LMS minimises the error of each sample against its level, which on the model's
unquantised samples favours a stronger pre tap than the 3-bit codes can carry. The logic now
ends its adaptation with a choice among the LMS taps, half of them and none, judged by the inner
eye of its own equalised samples (logic note, Bring-up). With the choice the code found at slow
is 15 rather than 14, within the lock's wander of one code. The model's height error at slow
rose from 2.9 to 11.9 % with it, since the two unquantised eyes with no taps at code 15 are
2.60 and 2.91 LSB.

With the earlier pulse (a lone symbol at slice 0's tracking hold node), the same flash gave
0 errors at every corner too, but the model's height was 27.5 % off at typical and 26.5 % at
slow, and its eye lay 2.8 codes from the transistors' at slow, where the logic locked at
code 17 with taps -17, -6 and 5 and the eye on codes was 0.84 LSB. The blocks note has the
cause. The blocks bench first stopped at typical and fast on this flash; the blocks note lists
the repairs.

Failures met on the way
-----------------------

The model's eye slipped four symbols at the code wrap. The model names a sample by the start
of its symbol window, which moves by four symbols each time the code wraps, while the held
stream itself runs on without a slip. Labelling the model's samples with those names made its
eye closed on every code below a lock at code 0. The bench now counts samples in the stream and
ties the count to the source once, at the locked code, and a test walks across the wrap.

The demux data pin read 0.50 fF at slow and 3.6 fF at typical. Its source toggled at half the
clock rate, locked to the demux divider, so every edge met the same latch phase. The source now
toggles every 1.5 clock periods and meets all four phases: 5.6 fF at typical and 4.7 fF at slow.
The slow run with estimates still ran with 0.50 fF on each comparator output, beside 8 fF of
wire load, which bears on the decisions' timing and not on the held values. The measured slow
run had 4.66 fF.

The sweep deck first failed its operating point. Removing the demuxes left the 56 output nets
with only their load capacitors, so they are tied to ground in a sweep job.

Bring-up on the model first failed its trim in the lane bench while the logic bench passed. The
lane bench had its own copy of the logic bench's wrapper, and the logic bench had meanwhile
begun to flag a changed control vector in its status word, which the shared ``Bench`` class
reads. The lane bench now builds the logic bench's own wrapper and reads the equalised samples
inside ``rx_top``.
