Phase interpolator
==================

Each ``pi`` turns the bench's two 640 MHz CML clocks into near-sines and adds them in
a four-quadrant CML mixer, with weights set by a 32-unit current DAC. A higher code
delays the output by one 128th of a period (12.2 ps). The lane has two of them on one
code. The Q instance gets its inputs rotated by 90 degrees and so runs a quarter period
behind the I instance.

Input shaping
-------------

Every channel (I and Q) has two CML stages, and each stage makes one pole. The first
stage is a pair that the 0.4 V clock swing switches fully. It pushes a square current
of 100 uA into 2.2 kohm loads with 63 fF across them, so its output is that square
seen through one RC pole. The second stage is a pair with 150 uA a side and 1.1 kohm of
rppd between the sources. It stays linear over the first stage's swing, and its 1.3 kohm
loads, 74 fF across and the mixer gates form the second pole. Both poles are about
330 ps at typical and stay above 250 ps at the fast corner, where rppd and cap_cmim are
both 10 % low.

We first looked at a passive two-section RC ladder, which costs no current. Its two
poles split apart unless the second section is much lighter than the first, and the
mixer gates alone are a large part of that second section. Two buffered stages give two
separate poles and also keep the clock pins to a gate load.

Mixer and DAC
-------------

Each channel has a straight pair and a crossed pair (40 um devices) on shared 570 ohm
loads. SI and SQ steer the channel's tail current to one of the two through a triode
switch, so a sign of 1 passes the channel straight and 0 inverts it. The code map in
``yelma/pi_code.py`` only changes a sign on the step into a code where that channel
carries no units, so no current ever moves between polarities.

A DAC unit is a 20 uA mirror source with two steering switches, one driven by its W bit
and the other by a local inverter. W = 1 sends the unit to the Q tail and W = 0 to the
I tail. One code step switches exactly one unit, with a register edge at the pin.

The weight of a channel is the gm of its pair, and gm does not grow in proportion to the
tail current. For sines and weights in exact proportion to the units, the steps would
run from 0.65 of nominal at the quadrant edges to 1.27 in the middle. Our pairs reach
strong inversion at full current, where gm grows more slowly than the current, and this
lifts the edge steps and flattens the middle. Narrow pairs overdo it and give the first
unit into a channel too much weight (see below). At 40 um we get 0.91 to 1.31.

Every pair also carries a 5 uA bleed from the mirror, directly at its source node. The
straight and crossed pairs of a channel carry the same bleed, so the two contributions
cancel at the output, and an idle pair's source stays near its working voltage.

Bias and enable
---------------

IBIAS feeds a diode-connected NMOS of ten 0.5 um / 0.5 um fingers at 5 uA each. Every
current in the block mirrors from it: 4 fingers for a DAC unit, 20 for a first-stage
tail, 30 for each second-stage tail and 1 for a bleed. EN = 1 connects the mirror line
to the diode. EN = 0 opens that switch and grounds the mirror line, which leaves 30 nA
of supply current. In the lane EN is tied high, because the logic's clock comes from
the interpolators.

Ports
-----

==========  ======  =================================================================
Port        Dir     Level and timing
==========  ======  =================================================================
IP, IN      in      I clock, 640 MHz, 0.7 to 1.1 V a side, 60 ps edges, 50 ohm source
QP, QN      in      Q clock, lags IP by 390.6 ps, same levels
W0..W31     in      thermometer weights, CMOS, from a register (1 = unit on the Q pair)
SI, SQ      in      quadrant signs, CMOS, registered with the weights (1 = straight)
OUTP, OUTN  out     near-sine at 640 MHz, common mode 1.0 V, 570 ohm a side
IBIAS       in      50 uA sourced into the diode, pin at 0.41 to 0.50 V over corners
EN          in      CMOS, 1 enables
VDD, VSS    supply  1.2 V
==========  ======  =================================================================

At typical the differential output peaks at 168 to 215 mV depending on the code, and
the output rising edge follows the IP rising edge by 535 ps at code 0. The block has 199
MOS devices (160 of them in the DAC), 12 rppd resistors and 4 cap_cmim capacitors.

Results
-------

All figures are from the schematic with the clock buffer represented by 20 fF on each
output. The register edges are 40 ps ramps through 1 kohm with 30 fF of wire.

=======================================  =======  =======  =======
Figure                                   typical  fast     slow
=======================================  =======  =======  =======
first pole (``pi_shaping_tau1_ps``)      326      271      386
second pole (``pi_shaping_tau2_ps``)     338      292      388
``pi_reversals``                         0        0        0
``pi_step_min_ratio``                    0.914    0.939    0.864
``pi_step_max_ratio``                    1.308    1.278    1.318
``pi_glitch_edges``                      0        0        0
supply current, uA (``pi_supply_ua``)    1431     1516     1367
output common mode, V                    1.00     1.07     0.93
=======================================  =======  =======  =======

The largest steps are the first unit into an empty channel (codes 0 to 1, 32 to 33 and
so on) and the last unit out of one. The smallest are in the middle of each quadrant.
At typical the block draws 1.72 mW against a budget of 2.5 mW.

The benches are run from the project root::

    .venv/bin/python benches/blocks/pi_sweep.py --corner typical
    .venv/bin/python -m yelma.run_deck benches/blocks/pi_glitch.sp --corner typical --cells pi --rundir build/runs/pi/pi_glitch
    .venv/bin/python -m yelma.run_deck benches/blocks/pi_shaping.sp --corner typical --cells pi --rundir build/runs/pi/pi_shaping

``pi_sweep.py`` steps through all 128 codes and back to 0 in one transient, two cycles
a code, and measures each code on its second cycle. It takes about 3 CPU minutes. The
code edge comes a quarter period after the expected output crossing, so the next
crossing is 1.2 ns away. ``pi_glitch.sp`` runs two interpolators on the same clocks, one
toggling between codes 31 and 32 and the other between 127 and 0. The code changes
every cycle at a phase that walks across the output period in 16 steps, and every cycle
of the output must hold exactly two zero crossings.

Sign-off bench
--------------

``benches/pi.py`` holds the locked interpolator rows at every corner. It runs both
interpolators as the lane connects them (the Q instance on CKQP, CKQN, CKIN and CKIP), with
IBIAS from the bias block's IBPII and IBPIQ outputs and the clock buffer as their load. The
buffer's dividers are held in reset and its outputs carry the estimated loads of its block
deck. The clocks come from 50 ohm sources with 60 ps edges. The code register drives W0..W31,
SI and SQ through 1 kohm and 30 fF with 40 ps edges, every bit at the same instant, in the
order of ``yelma/pi_code.py``.

One transient steps the code from 0 up to 127 and on to 0. Each code edge comes 3/8 of a
period after the I output's rising crossing, so it stays an eighth of a period away from every
I and Q crossing, and each code is read on the last rising zero crossing of each output before
the next edge. A code is held one cycle, which reads I 0.98 ns and Q 1.37 ns after its edge.
Where either pair carries one unit or none (codes 31, 32, 33, 63, 64, 65 and so on) it is held
two cycles, because the first unit into an empty pair settles over about 2 ns (see the design
notes). After code 31 and after the last code 0 the code toggles 32 times to the next code and
back, one change a cycle, with the edge walking across the period in 16 steps, up and down.
Every period of each output, counted between its peaks, must then hold exactly two zero
crossings, and the bench counts the edges of CK0 to CK3 in the same windows
(``buffer_glitch_edges``). A read window with no crossing or two fails the run.

Run with ``signoff sim signoff/yelma.toml pi --corner C``, schematic:

=================================================  ========  ========  ========  =========
Figure                                             typical   slow      fast      limit
=================================================  ========  ========  ========  =========
``reversals`` (I and Q)                            0         0         0         0
``step_min_ratio``                                 0.913     0.840     0.785     0.3
``step_max_ratio``                                 1.312     1.333     1.184     1.7
``quadrature_error_ps``                            0.52      0.89      0.21      (stretch)
``glitch_edges``                                   0         0         0         0
``buffer_glitch_edges``                            0         0         0
I output delay at code 0 from CKIP (ps)            537       583       486
supply current, interpolators and buffer (mA)      4.11      3.35      5.13
CPU seconds                                        591       563       700       180
=================================================  ========  ========  ========  =========

The steps agree with ``pi_sweep.py`` to within 0.03 at typical and slow. At fast the
smallest step (mid-quadrant) is 0.785, against 0.939 from ``pi_sweep.py`` with an ideal
50 uA bias and 20 fF loads. The bias block gives more current at fast, and the clock buffer
loads the outputs more than 20 fF, but the two were not run apart. With no mismatch the Q
instance is the I instance shifted by a quarter period, so the quadrature error only shows
how far a code has settled when it is read (Q is read 0.39 ns later than I).

The run costs 6 to 10 CPU minutes a corner, against 3 in the plan. A cycle of two
interpolators and the clock buffer costs about 2 CPU seconds at 20 ps steps (3.7 Newton
iterations a step, nearly all of it in device evaluation, and a 40 ps step limit saves
nothing). The transient is 217 cycles long: 4 to settle, 140 for the 128 code steps, 64 for the
two toggles and the rest to finish. A run with two cycles for every code, as in
``pi_sweep.py``, was stopped unfinished after 10 CPU minutes.

The schedule first held 59 of the 128 code steps two cycles instead of 12, and its run was
275 cycles long. ``next_time`` finds the next time at a given phase of the clock, and where
the time already had that phase, rounding left a remainder just short of a whole period
instead of zero, so the edge waited one more cycle. It now treats a remainder within 1e-18 s
of a period as zero, and ``tests/test_pi_bench.py`` checks the hold of every code at the
three corners' delays. ``signoff sim signoff/yelma.toml pi --corner typical`` took 365 CPU
seconds with the repaired schedule, and the earlier schedule (``benches/pi.py --corner
typical`` outside signoff, side by side with it) took 452. Every printed figure was the same
to its last digit, and the I and Q delays of the 129 codes moved by at most 0.04 ps
(0.01 ps rms), because the codes held two cycles by mistake were not the ones that settle
slowly.

Clock path with mismatch
------------------------

``benches/clock.py`` measures the four sampling instants from the real interpolator outputs.
It runs both interpolators at code 16, the bias block, the clock buffer (dividers in reset),
th_quad, whose input comes from a quiet CTLE on the termination, and on each slice clock the
clock pin of a demux (its release flop and divider, held in reset). Each comparator clock
from th_quad carries 190 fF, the load its driver is sized for. Code 16 puts equal
weights on both pairs, where the interpolator output is smallest and slowest, so a trip offset
in the clock buffer costs the most time there. Slice k samples when the gate of its switch
falls to 0.4 V above the CTLE output (about its threshold). ``skew_ps`` is the worst deviation
of the four spacings from one UI, and ``duty_error_ps`` the worst deviation of the CK0..CK3
high time from half a period. The run is fourteen cycles long and reads the last two and a half.
The same spacings are also printed at the clock buffer outputs (``buffer_skew_ps``) and at the
interpolator outputs, where each side falls through its own mean as the AC-coupled buffer
input sees it (``interpolator_skew_ps``).

Under signoff the row's 20 samples come with the kit's mismatch sections
(``mos_tt_mismatch``, ``res_typ_mismatch`` and so on) and a seed a sample in
``$SIGNOFF_HEADER``. With those sections the kit draws every device's own offsets with
``agauss`` from the seed, and the bench prints whether its header has them. Outside signoff
``--seed N`` writes the same sections and seed into the run's header, and gives the same
figures as signoff's sample N. A sample takes 30 to 50 CPU seconds, depending on the
machine's load, against 30 in the plan. About 3.5 s of it go to reading the kit's mismatch
sections, 5.4 s to the operating point (gmin stepping) and the rest to the transient, whose
steps stay at the 20 ps limit with about 4.4 Newton iterations each.

The samples come from ``signoff sim signoff/yelma.toml clock --corner typical`` and the
mismatch-free column from ``.venv/bin/python benches/clock.py --corner typical``, both on the
schematic at the typical corner:

================================  ==============  ============================
Figure                            no mismatch     20 mismatch samples
================================  ==============  ============================
``skew_ps``                       1.50            13 to 157, median 69
``buffer_skew_ps``                1.17            14 to 167, median 68
``interpolator_skew_ps``          0.03            1.4 to 9.3, median 5.0
``duty_error_ps``                 7.53            23 to 553, median 124
================================  ==============  ============================

The stretch goal of 10 ps is missed by far. Design review case L7 expected this, and the
cause is the single-ended CML-to-CMOS input of the clock buffer (see the design notes below).

Since then the demux clock pins hang on the slice clocks and the comparator clocks come from
th_quad. With those loads the mismatch-free runs give (``benches/clock.py --corner C``,
schematic):

================================  ========  ========  ========
Figure                            typical   slow      fast
================================  ========  ========  ========
``skew_ps``                       1.08      3.15      1.38
``buffer_skew_ps``                1.00      2.98      0.87
``interpolator_skew_ps``          0.03      0.02      0.01
``duty_error_ps``                 5.74      4.90      3.13
CPU seconds                       47        53        56
================================  ========  ========  ========

On those loads the 20 samples give a ``skew_ps`` of 14.3 to 116.6 ps (median 46.7) and a
``duty_error_ps`` of up to 290 ps (``benches/clock.py --seed N`` for N = 1 to 20 with seven
cycles, whose samples 1 and 2 equal signoff's to the last digit). The
``pi`` bench on the new port lists (``benches/pi.py --corner C``) gives the same rows as the
table above at typical and slow (no reversals, steps 0.913 to 1.312 and 0.840 to 1.333, no
glitch edges), and the interpolators and the clock buffer draw 3.38 mA at typical and
2.68 mA at slow now that the comparator clock drivers have left the buffer. Fast was not run
again.

Run length
----------

The run was seven cycles long until the 20 samples above showed that six are enough. The
clock buffer's AC-coupled inputs settle to within about a picosecond of their final spacing by
the fourth cycle. Read as if they had stopped after six cycles, the same 20 runs moved
``skew_ps`` by at most 0.51 ps, any single spacing by at most 0.91 ps and ``duty_error_ps`` by
at most 0.59 ps, and gave 14.6 to 116.8 ps (median 46.9). The numerical noise of a spacing is
about as large: reltol 2e-3 instead of the default 1e-3 moves the spacings of seed 1 by up to
1.1 ps, and a 30 ps step limit by up to 2.3 ps. Stopping after 5.5 cycles moved ``skew_ps`` by
up to 1.9 ps, so the bench keeps six. Without mismatch at typical (``benches/clock.py
--corner typical``, and ``--cycles 7``), six cycles give a ``skew_ps`` of 1.01, a
``buffer_skew_ps`` of 0.99, an ``interpolator_skew_ps`` of 0.03 and a ``duty_error_ps`` of
5.46, against 1.07, 1.00, 0.03 and 5.74 with seven.

``signoff sim signoff/yelma.toml clock --corner typical`` then gave the row's 20 samples a
``skew_ps`` of 14.65 to 116.84 ps (median 46.7) and a ``duty_error_ps`` of up to 290.47 ps,
the figures that the shortened reads had given, in 33.6 to 48.3 CPU seconds a sample with
two samples at a time. The run has 477 time points instead of 556. Seed 1 took 46 and 47 CPU
seconds with six cycles against 52 and 53 with seven, the two lengths run side by side on a
loaded machine, so the cut saves about 11 % of a sample. Reltol 2e-3 saves only 2 %
of the Newton iterations, and skipping the direct Newton attempt ahead of gmin stepping
(``noopiter``) about 3 % of the CPU time, so neither is used.

Clock buffer with duty loops
----------------------------

The clock buffer converts each interpolator pair differentially, and every phase holds its
own duty cycle with a loop. Phase k has its own pair of coupling capacitors from the
interpolator outputs onto a mirror-load comparator, which drives a limiter inverter and then
the last stages of the single-ended buffer, unchanged (a 1u/2u inverter, then 3u/6u onto CK
and 1u/2u onto the divider tap, the stages that ``benches/th_skew.sp`` copies). Phases 0 and
2 take IOP and ION on opposite inputs, phases 1 and 3 take QOP and QON.

The comparator gates are biased through 3 kohm from two averaging nodes. One averages CK and
the other the node that drives the CK inverter, its complement. Each node hangs from its clock
through 31 kohm and from VDD through another 31 kohm, with 190 fF to ground, so both sit near
0.9 V. The CK average biases the negative gate and the complement the positive one, so a CK
that stays high too long lowers the positive gate and shortens the next high time. One
picosecond of duty error moves the two nodes 0.77 mV apart, and a millivolt across the gates
moves the duty by about 3.3 ps at code 16, so the loop gain is about 2.5 and the loop leaves
about 30 % of the duty error that the open chain would have. Everything from the coupling
capacitors to the CK pin is inside the loop: the comparator's offset, the limiter's trip point,
rise and fall mismatch of the chain and the load on CK.

With equal dividers the loop left CK high 34 ps too long at typical without mismatch, so the
comparator and its chain alone would be about 120 ps off. The comparator output is slow: it
crosses the limiter's trip point at about 0.6 mV/ps, so where it crosses depends strongly on
the trip point and on the shape of its waveform. The top resistor of the
complement's divider is therefore 20 % longer (72 um against 60 um), which lowers the positive
gate's bias by about 30 mV and brings the mismatch-free duty error to -2.1 ps at typical. This
centring holds at typical only (see the corners below).

=====================================  ================  ===============================================
Device                                 Size              Reason
=====================================  ================  ===============================================
coupling capacitors                    cap_cmim 14u/14u  about 300 fF, ten times the comparator gate
gate bias resistors                    rppd 0.5u/6u      3 kohm, 1 ns with the coupling capacitors, so the
                                                         coupling's start-up offset is gone in a few cycles
comparator pair                        8u/0.3u, ng=2     as in the earlier converter, 0.3 um long so the
                                                         kit's 2 nm length spread stays small
comparator mirror                      4u/0.3u, ng=2     small gate on the mirror node
comparator tail                        24u/1u, ng=12     150 uA, 12 fingers of the 8u/1u, 4-finger diode
                                                         that takes IBIAS
limiter                                2u/2u, 1u/2u      the first trips low, where the slow rise of OUT
                                                         reaches early, and the second is th_skew's copy
averaging resistors                    rppd 0.5u/60u     31 kohm, 3 ns with 190 fF, so the loop
                                                         settles within six cycles and the ripple stays
                                                         small at the gates
complement's top resistor              rppd 0.5u/72u     centring at typical, see above
=====================================  ================  ===============================================

IBIAS takes 50 uA from the bias block's new output IBCLK, a 15-finger copy of its other
outputs.

A closed duty loop has no defined state without a clock. At DC it holds CK at the last
inverter's trip point, where th_quad's input inverters conduct, and with the drawn th_quad
the blocks bench's clock deck found no operating point at fast. The loops are therefore held
open until the clock runs. While ACTIVE is low, switches bias both comparator gates from a
0.9 V reference (VREF, a 40u/120u rppd divider with 600 fF), disconnect the two averages from
the gates and tie them together, and a weak sink pulls the comparator output low, so every
CK rests high at DC. The clock steers the whole 150 uA tail and gets through most phases,
but the phases with the largest open-loop duty error (phases 0 and 1 at code 16, mismatch-free)
do not pass it until their loops close, and at slow the others pass it only for the first
three cycles, so ACTIVE must rise within them.

ACTIVE comes from a charge pump fed by every phase. Each phase's divider tap drives the bottom
plate of a 14 fF capacitor. While the tap is low, an NMOS gated by the tap's complement clears
the top plate to VSS, and when the tap rises it lifts the top plate, whose charge a PMOS gated
by the tap's complement passes into a shared node (PUMP). No channel in the pump connects to
VDD, so PUMP has no DC source at all and is low at DC in every state of the chains, including
one held at its trip points. A 1 uA sink, an NMOS with its gate on VDD, drains PUMP, and two
inverters turn it into ACTIVE and its complement IDLE. With the clock running, PUMP climbs to
about 1 V and ACTIVE rises in the fourth cycle at slow (mismatch-free). When the loop closes,
both averages start close together, so the loop has to move little more than the open-loop
duty error.

The detector is sized for the solver as much as for the clock. Gmin stepping starts with every
node tied towards VSS, so a node that must be high at DC needs a strong pull-up, and the sink
must not depend on the bias block, which may still be off while the solver steps. IDLE is
therefore pulled up by about 100 uA, and the first inverter's 8 um NMOS still puts its trip
point near 0.43 V.

=====================================  ================  ===============================================
Device                                 Size              Reason
=====================================  ================  ===============================================
loop switches (five a phase)           PMOS 1u/0.13u     pass 0.9 V with the gate at 0 V and stay off with
                                                         it at VDD
output sink                            NMOS 0.3u/4u      a few uA, far below the 150 uA that the clock
                                                         steers
pump capacitor                         cap_cmim 3u/3u    about 14 fF a phase, bottom plate on the tap
pump switches                          0.5u/0.13u        an NMOS clears and a PMOS passes, both gated by
                                                         the tap's complement, the same on all four taps
PUMP hold capacitor                    cap_cmim 2u/2u    about 6 fF, beside about 10 fF of detector gate
PUMP sink                              NMOS 0.15u/10u    about 1 uA with its gate on VDD, so PUMP is held
                                                         low at DC without the bias block
first detector inverter                8u/0.13u, 2u/     trips near 0.43 V, pulls IDLE up with about
                                       0.5u              100 uA
=====================================  ================  ===============================================

With the loops open, the blocks bench's clock deck (extracted th_quad) finds its operating
point at every corner. Run as an operating point alone, with the transient taken out of the
deck that ``.venv/bin/python benches/blocks.py --corner C --extracted --no-model`` writes, the
final circuit converges by dynamic gmin stepping at typical and slow (35 and 30 s) and by source
stepping at fast (131 s), with ACTIVE and PUMP below 1 mV and every CK within 4 mV of VDD.
The blocks bench itself and the lane's decks were not run.

Each phase and the detector carry ``.nodeset`` lines at the open loop's resting state (OUT
low, CK and TAP high, PUMP and ACTIVE low). They only tell the solver where to start.

The clock bench runs fourteen cycles. The row's 20 samples, run as ``.venv/bin/python
benches/clock.py --corner typical --seed N`` for N = 1 to 20 outside signoff (schematic,
typical), give the figures below. They were taken with the pump's charge passed by an NMOS on
the tap, one step before the final PMOS (see the design failures). With the final pump,
sample 3 gives 17.29 ps of spacing and 11.45 ps of duty error (190 CPU seconds) against 17.28
and 11.61 ps, but finds its operating point only by source stepping. Samples 9, 14 and 17 give 20.44, 10.93
and 20.07 ps of spacing and 3.40, 8.54 and 16.48 ps of duty error (129, 158 and 143 CPU
seconds), 9 and 14 by dynamic gmin stepping. The other samples were not run again with the
final pump.

======  ===========  ==================  ========================  =================  ===========
Sample  ``skew_ps``  ``buffer_skew_ps``  ``interpolator_skew_ps``  ``duty_error_ps``  CPU seconds
======  ===========  ==================  ========================  =================  ===========
1       5.75         6.06                6.97                      8.73               177
2       25.71        28.53               4.52                      15.42              151
3       17.28        12.85               2.35                      11.61              117
4       15.80        16.47               3.63                      8.97               158
5       2.10         3.18                2.80                      7.65               140
6       7.76         9.43                5.35                      10.35              130
7       12.37        11.20               6.91                      10.59              133
8       4.66         7.46                5.06                      7.07               124
9       19.91        21.49               5.31                      3.36               113
10      19.47        20.64               1.47                      9.44               129
11      7.12         6.91                5.59                      6.48               130
12      7.40         7.58                6.07                      8.36               122
13      9.52         9.49                1.70                      5.70               139
14      10.98        12.40               8.45                      8.62               119
15      13.56        15.41               7.34                      6.80               136
16      7.19         6.60                4.57                      3.20               164
17      20.04        19.46               2.41                      16.57              127
18      7.51         8.95                2.54                      7.81               149
19      11.84        9.37                1.32                      12.80              154
20      8.58         6.95                4.51                      9.03               131
======  ===========  ==================  ========================  =================  ===========

In that version every sample found its operating point by dynamic gmin stepping. The duty error stays
between 3.2 and 16.6 ps (median 8.7), below 20 ps in every sample. The worst spacing error is
2.1 to 25.7 ps (median 10.3) against the 10 ps stretch goal, and the interpolators' own share
is 1.3 to 8.5 ps (median 4.5). Almost all of the rest is the buffer (``buffer_skew_ps`` is
within a few picoseconds of ``skew_ps``). The loops remove offsets that move the two edges of a
phase apart, but not a delay that moves both edges alike, and the comparator's slow output
turns its current and load mismatch into such a delay. A per-slice delay trim is the way past
it.

A sample costs 113 to 177 CPU seconds (median 132) with fourteen cycles, two runs at a time on
a machine shared with a CI run, against 145 to 226 before the detector was reworked (the
operating point now takes one gmin stepping) and 58 to 75 for the single-ended buffer in CI.
The 20 samples take about 45 CPU minutes.

The bench needs about twelve cycles, against six with the single-ended buffer. Read over the
last two and a half cycles before cycle 12 instead of 14, every sample's duty error is within
1.0 ps and every spacing error within 0.4 ps of the 14-cycle reading, and before cycle 11
within 2.4 and 1.1 ps. Two things take the time. ACTIVE rises only in the fourth or fifth
cycle, because the phases with the largest open-loop duty error do not pass the clock while
their loops are open, and the pump is fed by the others. Then the loops start from averages
that the open-loop switches tie only to within about 60 mV, and they take about six cycles to
pull the duty in, with the error falling about threefold a cycle at the end. Fewer cycles
would need a shorter averaging time constant, which the ripple at the comparator gates does
not allow with this loop gain, or a start of the loops nearer their settled state.

Without mismatch (``.venv/bin/python benches/clock.py --corner C``, schematic, fourteen
cycles, final pump, operating point by dynamic gmin stepping at typical and slow and by source
stepping at fast):

================================  ========  ========  ========
Figure                            typical   slow      fast
================================  ========  ========  ========
``skew_ps``                       1.26      0.96      1.23
``buffer_skew_ps``                0.96      1.82      0.91
``interpolator_skew_ps``          0.05      0.27      0.00
``duty_error_ps``                 3.09      45.44     25.67
CPU seconds                       128       106       220
================================  ========  ========  ========

The block deck drives the buffer from 0.2 V sines through 300 ohm, a larger swing than code
16 gives, and runs the dividers (``.venv/bin/python -m yelma.run_deck
benches/blocks/clk_buffer.sp --corner C``, schematic, bias block included):

====================================  ==============  ==============  ==============
Figure                                typical         slow            fast
====================================  ==============  ==============  ==============
CK0..CK3 duty (%)                     49.18 to 49.20  50.88 to 50.93  48.02 to 48.03
phase spacing (ps)                    390.4 to 390.7  390.2 to 390.8  390.6 to 390.7
CK0 rise after the input crossing     293 ps          375 ps          238 ps
CLKHALF, CLKWORD period (ps)          3125, 6250      3125, 6250      3125, 6250
supply current (uA)                   1260            1124            1436
IOP input capacitance (fF)            132             129             133
====================================  ==============  ==============  ==============

The block deck's figures were taken with the loops closed at DC and were not run again.
The buffer converts and spaces its phases at every corner, but the centring does not follow
the corners: CK is high 44 to 45 ps too long at slow and 25 to 26 ps too short at fast. The
loop gain of about 2.5 leaves 30 % of an open-loop duty error that changes with the corner,
and the centring resistor is trimmed for typical. At slow the loops also settle last: the
duty reading still moves by 3.8 ps between cycles 13 and 14, against 0.1 ps at typical.
Well below 20 ps at every corner needs a loop gain near 15 or an open chain whose duty error
does not move with the corner, and neither has been built. A first-order loop that settles
within a few cycles must keep its crossover near a third of its averaging bandwidth whatever
its gain, so a gain of 15 needs an averaging time constant of tens of nanoseconds behind an
amplifier that adds no pole of its own, or a proportional loop as now with a slow integrating
path beside it that senses equal dividers and trims the comparator's offset. The integrating
amplifiers tried so far (see below) drove the gate bias alone and were too slow or rang.

The interpolator rows hold at typical with the new load (``.venv/bin/python benches/pi.py
--corner typical``, schematic, 473 CPU seconds): no reversals, steps 0.914 to 1.322 of
12.2 ps, no glitch edges at the interpolators or at CK0 to CK3, a quadrature error of 2.94 ps
(0.52 ps before) and 557 ps from CKIP to the I output at code 0 (537 ps before). The
interpolators and the clock buffer draw 3.97 mA from VDDCK against 3.38 mA with the
single-ended buffer, 0.71 mW more. Nearly all of it is the four 150 uA comparator tails. At
2.56 Gb/s that adds about 0.28 pJ/bit to the lane's 6.13 pJ/bit. These figures were taken with
the loops closed at DC, and the pi bench was not run again with the open-loop start. The open
loop adds the VREF divider (about 15 uA) and the 0.2 uA PUMP sink, and its switches carry no
current once the loops are closed, so the supply figure should move by under 1 %.

Design failures
    With equal dividers the mismatch-free duty error was 34 ps at typical in
    ``benches/blocks/clk_buffer_mismatch.py``, the systematic error of the open chain cut by
    the loop gain of 2.5. The complement's top resistor at 75 um overshot to -8.7 ps, and 72 um
    gives -1.4 ps there and -2.1 ps in the clock bench.

    An integrating error amplifier (a mirror-load pair on the two averages, driving the
    positive gate's bias) was tried for a loop gain far above 2.5. Onto the coupling
    capacitor alone it rang with a period of about eight cycles (gates swinging 50 mV,
    duty errors up to 160 ps), and the positive gate, biased only from a high-impedance node,
    kept the coupling's start-up offset. With 2 pF on that node and a 12.5 uA tail it no longer
    rang but was still 95 ps off after ten cycles without mismatch. It was dropped, because a
    loop slow enough to be stable needs far more cycles than the bench can afford.

    A comparator with 8 kohm rppd loads in place of the mirror, meant to give an output that
    is symmetric by construction, swung only 0.45 to 0.77 V, left -31 ps at typical and did not
    toggle at slow. The mirror load stayed.

    With the loops closed at DC, every chain sat at its trip points. Samples 10, 12 and 15 of
    the clock bench and the fast corner needed ``.nodeset`` lines at the balanced state, and
    even with them the blocks bench's clock deck at fast, with the drawn th_quad, found no
    operating point (gmin and source stepping failed, and the transient operating point
    stopped at the bias block's npn13G2), because a CK at 0.626 V turns on th_quad's input
    inverters. It converged with the comparator gates on a fixed 0.93 V. The loops are now
    held open until the clock runs (see above), and the ``.nodeset`` lines are gone.

    The open loop first rested on a gate offset alone. With the positive gate 30 mV under the
    negative one, the comparator, whose gain is only about 3.5 at DC, left its output at
    0.56 V and the first limiter at 0.86 V, and the fast deck still failed gmin and source
    stepping. With the offset 30 or 65 mV the other way, the fast deck converged in 22 s, but
    phase 0 no longer passed the clock at typical. A sink on the comparator output gives CK a
    defined level and leaves the clock's full tail current to swing it.

    The first pump on every phase used two PMOS switches, driven by the tap and by its
    complement. With a tap between the rails both conduct, so the closed-loop state could
    hold itself at DC through ACTIVE, and mismatch sample 6 of the clock bench found no
    operating point (the transient operating point stopped at the bias block's npn13G2, as
    before). The NMOS that now passes the charge limits PUMP below the detector's trip point
    in that state, and sample 6 converges.

    With the NMOS that passes the charge, samples 3, 7, 9, 10, 14 and 17 of the clock bench
    still found no operating point (gmin and source stepping failed, and the transient
    operating point stopped at the bias block's npn13G2). Sample 3 converged as an operating
    point alone only by source stepping, and with ACTIVE and IDLE tied to ideal sources it
    converged by dynamic gmin stepping in 24 s (sample 9 in 31 s), so the detector was the
    cause and not the bias block or the VREF divider. Three things let its state wander
    while the solver stepped. The pump still charged from VDD through a PMOS on the tap, so
    PUMP followed the chains' DC state. Its sink took its gate from IBIAS, which is near 0 V
    while the bias block has not started, so PUMP was held by nothing. And IDLE was pulled up
    by only a few uA, which gmin stepping overrides, so the loops closed half-way through the
    stepping. The pump is now coupled through its capacitor, the sink's gate is on VDD and
    the first detector inverter pulls up with about 100 uA. Samples 3, 7, 9 and 17 then found
    their operating point by dynamic gmin stepping. With only the first two changes sample 9
    still needed source stepping and sample 17 failed.

    With the capacitor-coupled pump still passing its charge through an NMOS on the tap, the
    clock bench at slow (mismatch-free) failed its duty reading. Phases 0 and 1 did not pass
    the clock with their loops open, phases 2 and 3 passed it for only three cycles, and the
    NMOS held PUMP a threshold below the tap, so PUMP peaked at 0.45 V against the detector's
    0.42 V trip point there and then sagged, and ACTIVE never rose. A PMOS gated by the tap's
    complement passes the charge fully, PUMP now climbs to about 1 V, and ACTIVE rises in the
    fourth cycle at slow. With it, sample 3 needs source stepping again (gmin stepping
    fails), so the operating point is less robust than with the NMOS, and the cause has not
    been found yet. The mismatch-free fast corner needed source stepping with both.

    A proportional loop with an integrating path beside it was tried once for the corners,
    without the trimmed resistor. A mirror-load OTA (4u/1u pair, 12.5 uA) compared the two
    equal averages and charged 190 fF, reset to VREF while the loop was open, and drove a
    small trim pair (1u/0.5u, 6 uA) from the comparator's mirror and output nodes against
    VREF. In the mismatch-free clock bench (schematic, fourteen cycles) it left CK high
    117 ps too long at slow and stopped one phase at typical. Whether the trim pair's sign or
    range is at fault was not found, and the variant was dropped for now.

    The first activity detector sat on phase 0 alone, and phase 0, whose open-loop duty error
    is the largest at typical, did not pass the clock with its loop open. A self-biased
    inverter on its comparator output, AC-coupled to a pump switch, had too little gain at
    640 MHz (0.35 V out of 0.05 V at the input). Every phase now feeds the pump.

    An integrating error amplifier was tried again for the corners, on averages filtered a
    second time (30 kohm and 65 fF) so that its pair no longer switched on the ripple. Without
    the second filter it settled on the ripple's shape, 26 mV off. With it, the extra lag of
    about two cycles let the integrator wind up, and at typical the duty overshot to -300 ps
    after the loop closed and was still -170 ps after ten cycles. The averages also start the
    integrator from the open loop's extremes unless they are tied together while the loop is
    open.

Design notes
------------

Steering against a fixed reference
    The first DAC unit drove one switch from W and held the other at a 0.55 V
    reference, which saves the inverter (64 devices an interpolator). At typical the
    I-side units sat with only 67 mV across their current sources, while the
    reference also has to stay a threshold below the Q tail (about 0.4 V) to keep the
    Q-side units from leaking into the I pair. Both conditions can't be met at 1.2 V
    with a mixer pair and a sign switch stacked above, so every unit now has its own
    inverter.

IBIAS pin too low
    Mirror fingers of 2.5 um / 0.5 um put the IBIAS pin at 0.34 V, below the 0.45 to
    0.6 V that the bias block expects. Fingers of 0.5 um / 0.5 um at 5 uA give 0.46 V
    at typical (0.50 V slow, 0.41 V fast) and still leave the DAC sources 0.29 V at the
    slow corner.

First unit into an empty channel
    Without the bleed, a pair that carried no current let its source node float up,
    and the first unit (20 uA) took about 1 ns to pull it back. The first output
    crossing after codes 0 to 1 or 32 to 33 came 15 to 18 ps early. With the 5 uA
    bleed the worst first-cycle error over all codes is 2 ps, and it is gone by the
    second cycle.

Narrow mixer pairs
    With 20 um pairs the first unit into a channel was worth 1.45 to 1.6 steps,
    because a single unit runs its pair near weak inversion, where gm per unit current
    is highest. Doubling the pairs to 40 um brought the worst step to 1.31.

Poles too fast
    The first sizing gave 284 ps for both poles at typical, which would be 230 ps at
    the fast corner. The wider mixer pairs added enough gate load to move the second
    pole to 338 ps, and the first-stage capacitor went from 6 um to 6.5 um square for
    326 ps.

Sweep run time
    The first sweep used pulse clocks and a 4 ps step limit and took 12.8 CPU minutes.
    Each pulse corner is a breakpoint, and with four clocks these set most of the time
    steps. The bench now drives the clocks with smooth tanh edges of the same 60 ps
    (20 to 80 %) and limits the step to 20 ps. That takes 3 CPU minutes, and the step
    ratios agree with the 4 ps run to within 0.01.

Codes read one cycle after their edge
    The first sign-off runs held every code for one cycle and gave a largest step of 1.46 at
    typical, against 1.31 from ``pi_sweep.py``. The large steps were all a first unit into
    an empty pair (0 to 1, 32 to 33, 64 to 65, 96 to 97), read 1 ns after the edge, before
    the pair's source node had settled. Holding the codes next to a quadrant edge for two
    cycles brought the step back to 1.312 for 13 more cycles.

Operating point of the clock bench
    Four of the first 20 mismatch samples of ``clock.py`` found no operating point (gmin and
    source stepping failed at the interpolator bias node), because every clock buffer input
    inverter sits at its trip point at DC. A 1 Tohm shunt on every node still left three
    samples without one. A 1 Gohm shunt (``rshunt=1e9``) lets gmin stepping through in every
    sample and moves the mismatch-free figures by under 0.5 ps.

Clock skew with mismatch
    With mismatch the worst spacing error of the sampling instants is 13 to 157 ps over the
    20 samples (median 69 ps), against the 10 ps stretch goal. Trial runs with the kit's
    mismatch switched on for one block at a time (``mm_ok=0`` on the others, which keeps the
    draws of the rest) show where it arises. In sample 12 (120 ps with every block) the
    interpolators alone give 6 ps, th_quad alone 4 ps, the clock buffer alone 39 ps,
    interpolators and buffer 48 ps, and with the bias block as well 122 ps. The
    interpolators' own offset does not reach the buffer, because each buffer input is
    AC-coupled. What does is the trip offset of the buffer's inverters (about 11 mV sigma for
    a 1 um / 0.13 um NMOS) on a single-ended swing of only about 84 mV peak at code 16. The
    crossing moves up to 20 degrees along the sine, and any difference in amplitude between
    the four sides (bias currents, interpolator gains) turns that shift into skew. The duty
    error of 23 to 553 ps has the same cause, and at its worst it leaves a slice only 230 ps
    to track.

    Two more trials show that the input stage alone is not enough. Input inverters and
    replica of 2 um / 0.5 um and 4 um / 0.5 um with a 150 fF coupling capacitor (four times
    the gate area) brought sample 12 from 120 to 67 ps. An AC-coupled NMOS pair with a mirror
    load in place of each input inverter (8 um / 0.5 um to 16 um / 0.25 um, 50 to 200 uA)
    still left 38 to 49 ps in sample 12 with only the clock buffer's mismatch, because its
    output is a near-sine of about 0.35 V amplitude and the 1 um / 0.13 um inverters behind it
    keep their trip offsets on a slow edge. The clock buffer with duty loops above replaced
    it.

Differential converter, not adopted
    We tried a clock buffer that converts each interpolator pair differentially. Both sides
    are AC-coupled through 620 fF onto a pre-amplifier (32u/0.4u pair, 160 uA, 4.4 kohm
    loads, gain about 3 at 640 MHz) whose gates hang from a 1.0 V divider through 3 kohm.
    Two mirror-load comparators (8u/0.3u pair, 4u/0.3u mirror, 160 uA) on its outputs, with
    their inputs crossed, make the two phases of that interpolator, and each drives three
    inverters. The tails mirror a 20 uA reference set by 30 kohm of rppd. The pair idles
    balanced, so every sample finds its operating point without the shunt. The clock bench
    ran 12 cycles for it, because the coupling settles with a 2.2 ns time constant.

    With it the 20 samples of ``signoff sim signoff/yelma.toml clock --corner typical``
    (schematic) gave a worst spacing of 6.7 to 29.6 ps (median 18.7) against 13 to 157 ps
    (median 69), and a duty error of 9.3 to 50.6 ps (median 27.9) against 23 to 553 ps. The
    interpolators' own share, where each differential output crosses its mean, was 0.6 to
    8.6 ps, so most of what is left is still the buffer. The interpolator rows held at typical
    (``benches/pi.py --corner typical``): no reversals, steps 0.911 to 1.285, no glitch edges
    at the interpolators or the CK pins. The interpolators and the buffer drew 4.35 mA
    against 3.38 mA with the single-ended buffer on the same ports, about 1.2 mW more.

    It was not adopted because it moves the sampling instant. At typical the switch of slice 0
    turned off 634 ps into the period against 446 ps with the single-ended buffer (clock bench,
    sample 1 and the mismatch-free run), because the pre-amplifier pole, the comparator and
    the chain add about 190 ps. The lane holds interpolator code 0 at every corner, and
    there the new instant falls near the data crossing. The lane run at typical
    (``benches/lane.py --corner typical``) gave 3 errors in 136 bits and a held eye of
    -8.1 mV, at 6.68 pJ/bit with 8.07 mW on VDDCK. The same lane with the
    single-ended buffer gave no errors, a held eye of 156.7 mV, 6.24 pJ/bit and 6.89 mW on
    VDDCK, so the lane shows the same 1.2 mW. The converter must come back with its delay matched to the single-ended buffer,
    or once the phase loop chooses the code. Its netlist stays in the project history, in
    the commit that AC-coupled its inputs.

DC-coupled differential converter
    The first version of that converter sat DC-coupled on the interpolator outputs. Samples
    1, 2, 3 and 5 of the clock row then gave 74, 64, 17 and 78 ps, and the interpolators'
    differential zero crossings alone were 62, 42, 13 and 56 ps from their ideal spacing.
    Each interpolator carries a differential offset of tens of millivolts with mismatch,
    which AC coupling removes. With both sides AC-coupled, sample 1 came to 10.7 ps.

Length spread in the kit
    The kit spreads the length of every MOS device by 2 nm (one sigma) whatever its width, on
    top of the threshold spread that falls with area. A 0.13 um device therefore carries
    about 1.5 % of current mismatch however wide it is. With the DC-coupled converter alone,
    driven by sines of the code-16 swing, tripling the width of the limiter inverters,
    doubling the pre-amplifier pair, quadrupling the comparator area or tripling the load
    resistor area each moved the worst spacing of the same samples by under 2 ps. Longer
    channels on the edge path and a short chain help. With mismatch on one stage at a time
    the pre-amplifier, the comparators and the inverters each gave 5 to 6 ps worst over six
    samples. ``benches/blocks/clk_buffer_mismatch.py`` runs the clock buffer alone from
    such sines over a number of seeds.
