Demux
=====

Each slice has one demux (``circuits/demux.sp``) that takes the seven comparator
outputs at 640 MS/s and hands them to the logic as 14 bits at 320 MHz. The demux of
slice k runs on the next slice's clock, CK(k+1), which rises 3 UI after slice k samples,
so a slow decision still lands well ahead of the capture. A divide-by-2 of that clock
makes CLKD2. Seven even flops capture D on the CLKD2 rising edge and seven odd flops
capture it on the falling edge. Each odd bit then passes a retiming latch that is open
while CLKD2 is high, so QE and QO leave through identical output stages and all 14
outputs change together just after CLKD2 rises. With four slices one UI apart, the 56
bits change at four instants and hold still for about 1.85 ns of every 3125 ps, which
is where CLKHALF captures them.

Latch
-----

The two latches of a bit that sample D (the even master and the odd master) are static
(``demux_latch_static``, 7 devices): a transmission gate, an output inverter, and a keeper
inverter fed back from the output. The keeper pull-down runs through a long device whose
gate is tied to VDD, which limits it to about 9 uA against the 117 uA of a 0.3 um pass gate,
so writes are ratioed but fast. D comes from a comparator that may still be resolving a
small input when the latch closes, and the keeper regenerates such a mid level to a rail.

The three latches behind them take full rails and are dynamic (``demux_latch``, 4
devices): a transmission gate and an output inverter. A closed latch keeps its level on the
inverter's gate for at most one CLKD2 period (3125 ps), since every latch is written again
once a period while the lane runs. ``benches/blocks/demux_hold.sp`` closes one latch on
each level, swings D to the other rail and reports the drift of the stored node, at 100 C
at every process corner. After one period it is 11.2 mV low and 7.7 mV high at fast,
1.8 mV and 1.0 mV at typical, and 0.15 and 0.08 mV at slow; after ten periods it is still
under 76 mV. The divider keeps static storage, because it must hold its reset state while
the clock stands still.

A bit has five latches and one inverter (28 devices). The inverter sits between the
odd flop and the retiming latch rather than at the output, so QE and QO see the same
final latch and the same load. The two output latches have wider pass gates and a
1 um / 2 um output inverter for the 15 fF load.

Divider and reset
-----------------

The divider (``demux_divider``, 37 devices) is a master-slave toggle flop whose slave
carries both polarities. CLKD2 and CLKD2B are then each two stages from the CLK edge
and switch within about 10 ps of each other at typical, which keeps the output
latches from opening on one pass device alone.

While its reset input is low, the slave is cleared directly (CLKD2=0) and the feedback
NAND holds the master input at 1, so the master already stores the reset state. After
the reset input rises, CLKD2 first rises on the next CLK rising edge. A release that
arrives 80 to 170 ps before a CLK rising edge (slow corner, 40 to 110 ps at typical)
can be counted from either that edge or the next, so the divider is never released
straight from RSTB.

Each demux leaves reset on its own clock instead. A TSPC flop (``demux_release``, 13
devices) samples START on every CLK rising edge and drives RUN, which is the divider's
reset input. RSTB clears the flop asynchronously, so assertion needs no clock. RUN rises
just after a CLK rising edge, a whole period ahead of the edge that the divider counts
first, far from its recovery window.

The four demuxes form a chain, START of one being RUN of the one before, and each link
is one UI later than the one before. The chain starts at the demux on CK3 (slice 2),
whose START is RSTD itself. RSTD rises 140 to 260 ps after a CK0 rising edge, so the
CK3 edge 3 UI later catches it with about 900 ps to spare, and the CK3 edge one UI
before that edge sees it low with more than 500 ps to spare. Every other link has a
whole UI less a flop delay. The order of the four dividers therefore holds by
construction, whatever the corner and whatever the exact phase of RSTD:

=======  =========  ============  ========================  =====================
Slice    CLK        START         RUN rises after           first CLKD2 rise
=======  =========  ============  ========================  =====================
2        CK3        RSTD          CK3, t + 3 UI             CK3, t + 7 UI
3        CK0        RUN2          CK0, t + 4 UI             CK0, t + 8 UI
0        CK1        RUN3          CK1, t + 5 UI             CK1, t + 9 UI
1        CK2        RUN0          CK2, t + 6 UI             CK2, t + 10 UI
=======  =========  ============  ========================  =====================

Here t is the CK0 rising edge that launches RSTD. ``benches/blocks/demux_reset.sp``
moves the release of RSTB from 350 ps before that edge to 1100 ps after it and checks
every first CLKD2 pulse.

Ports
-----

=========== ====== ==============================================================
Port        Dir    Level and timing
=========== ====== ==============================================================
D0..D6      in     CMOS from the comparator SR latches of slice k. A decision
                   with 1 mV of overdrive lands 806, 1117 and 591 ps after CKk
                   falls at typical, slow and fast (``th_decision.sp``).
                   Each drives two pass gates.
CLK         in     CK(k+1), 640 MHz CMOS, 50 % duty. About 6 um of gate plus 3 fF
                   of estimated wire.
RSTB        in     Asynchronous, active low, RSTD, common to the four demuxes.
START       in     Release request, sampled on CLK rising: RSTD at slice 2, RUN of
                   the slice before at the others.
RUN         out    High from the first CLK rising edge that finds START high, for
                   the next slice's START. About 5 fF of wire.
QE0..QE6    out    D at the CLKD2 rising edge, for a 15 fF load.
QO0..QO6    out    D at the preceding CLKD2 falling edge, changing with QE.
CLKD2       out    CLK / 2, held low in reset, rising 200 ps after the CLK rising
                   edge at typical. Loaded with 10 fF in the testbenches.
VDD, VSS    supply 1.2 V.
=========== ====== ==============================================================

Symbol order
------------

Take the CK0 rising edge that launches RSTD as t = 0. The CLKD2 of slice 2 rises first,
on the CK3 edge at 2734.4 ps, then slice 3 follows at 3125 ps, slice 0 at 3515.6 ps
and slice 1 at 3906.25 ps. CLKHALF rises at 2343.75 ps and every 3125 ps after that, so
an edge sits 1562.5 ps after the slice 1 update and 390.6 ps before the next slice 2
update. At that edge the eight symbols, oldest first, are

``[s2.QO, s3.QO, s0.QO, s1.QO, s2.QE, s3.QE, s0.QE, s1.QE]``

which are eight consecutive symbols. For example, s1.QE holds the symbol that slice 1
sampled 2734.4 ps before the CLKHALF edge and s2.QO the one sampled 5468.75 ps before.
The window testbench finds this order from the data rather than assuming it, by
matching every output against every symbol offset of its own slice. The lane bench
(``FRAME`` in ``benches/lane.py``) and the logic's gearbox take it from there, as a
table of (slice, half) oldest first:

``(2, O), (3, O), (0, O), (1, O), (2, E), (3, E), (0, E), (1, E)``

The first CLKHALF edge after reset sees the dividers' reset state and the second the
odd latches' power-up state, so the first two frames carry no data.

Testbenches
-----------

``benches/blocks/demux_window.sp`` runs four demuxes as in the lane, slice k on CK(k+1)
(200 ohm source, 30 ps edges) with the release chain, and D from 2 kohm sources that
change 800 ps after each CKk falling edge. The pattern is random for 72 symbols and then
toggles every output in every frame. The deck checks 12 CLKHALF frames, measures the
window in which all 56 outputs are within 10 % of a rail, and averages the supply
current over seven frames of random data.

``benches/blocks/demux_setup.sp`` moves the D transitions of two demuxes (alternating
data and its inverse) later and earlier than nominal, seven shifts a run, three runs
each way, and reports how far D can move before a capture fails.

``benches/blocks/demux_reset.sp`` runs the four chained demuxes, releases RSTB at seven
offsets from 350 ps before to 1100 ps after the CK0 edge that stands for RSTD's launch,
and checks that every first CLKD2 pulse starts on its edge of the table above and lasts a
whole period. It then asserts RSTB once with CK0 low and once with CK0 high.

The decision timing against the capture edge comes from
``benches/blocks/th_decision.sp`` (design note on the track-and-hold), which runs
slice 0's track-and-hold, flash and demux together.

Results
-------

All figures are from the schematic, one run per corner, with
``.venv/bin/python -m yelma.run_deck benches/blocks/DECK.sp --corner CORNER --cells demux``,
except the decision rows, which come from ``th_decision.sp`` with the cells named in its
note. The hold row comes from the latch, which did not change, and was not run again.

======================================== ======= ======= ======= ==============
Figure                                   typical slow    fast    deck
======================================== ======= ======= ======= ==============
stable window, all 56 outputs (ps)       1864    1828    1888    demux_window
CLKHALF margin to window start (ps)      1208    1066    1300    demux_window
CLKHALF margin to window end (ps)        656     760     586     demux_window
outputs settled after CLK rise (ps)      355     497     263     demux_window
outputs start to change after CLK (ps)   265     369     195     demux_window
CLK rise to first CLKD2 rise (ps)        200     275     149     demux_window
capture errors in 672 bits               0       0       0       demux_window
frame order as in the table above        yes     yes     yes     demux_window
supply current per demux (uA)            126     118     136     demux_window
D may arrive later than nominal (ps)     468     509     440     demux_setup
D may change earlier than nominal (ps)   1077    1034    1107    demux_setup
releases with a wrong first CLKD2 pulse  0       0       0       demux_reset
(seven offsets from -350 to +1100 ps)
RSTB falling to every CLKD2 low (ps),    488     700     366     demux_reset
CK0 low
the same with CK0 high (ps)              498     708     380     demux_reset
1 mV decision to the capture edge (ps)   588     363     740     th_decision
stored node drift in one period, 100 C   1.8     0.15    11.2    demux_hold
(mV, worse of the two levels)
======================================== ======= ======= ======= ==============

Nominal D timing is 800 ps after the CKk falling edge, and the shifts are found to 3 ps.
A decision with 1 mV of overdrive lands 806, 1117 and 591 ps after CKk falls, so at slow
it comes about 320 ps after nominal, within what the setup row allows, and the decision
deck's own margin to the capture edge agrees.

The window must be at least 1500 ps. The CLKHALF edge now sits 1562.5 ps after the last
update clock of a frame (slice 1's CK2) and 390.6 ps before the first update of the next
(slice 2's CK3), so its late margin is one UI plus the output delay, and it is the figure
to watch at the fast corner. The supply current is for random data at 640 MHz and
excludes the charge that the comparators spend on the D lines. Four demuxes take 0.60 mW
at typical.

The lane holds 984 devices of demux (246 a slice).

Failures on the way
-------------------

The demux first captured on its own slice's clock. At slow the comparators' decisions
landed 806 to 861 ps after CKk fell, against a capture edge about 917 ps after it, and a
comparator clock that waits for the settled hold node pushes the decisions past 1000 ps.
The D timing of 150 to 350 ps that this note gave then was stale. The demux of slice k now
captures on CK(k+1), and a 1 mV decision lands 363 ps before the capture edge at slow.

RSTD used to release the four dividers directly. At slow it rose 258.6 ps after CK0, 132 ps
before the CK1 edge and inside the 80 to 170 ps recovery window of slice 1's divider, so
slice 1 could start a period late and misorder every frame. The release flop and the chain
above replace that, and ``demux_reset.sp`` finds the same first edges for releases anywhere
from 350 ps before to 1100 ps after the launching CK0 edge.

At ss, 1.14 V and 0 C, one of the crossed corners, the operating point of
``demux_window.sp`` did not converge (at node ``s0ck``), because the dynamic latches have no
DC path. The deck now puts 1 Gohm on every node (``.option rshunt=1e9``), as the lane does.
The typical figures above did not move.

The first version of the chained reset deck read its assertion figures from a vector made
before the transient, which the new plot did not hold, and printed errors instead of
figures. It now makes the vector after ``linearize``.

The first demux held every level in a static latch of 7 devices, with a keeper inverter
whose pull-down ran through a 2 um long device (see below). That made 296 devices a slice,
41 % of the devices of the whole lane, and the typical lane run took 911 CPU seconds in a
sign-off run, over its budget of 900. All five latches of a bit were then made dynamic. On
the block benches the window, the setup and hold margins and the reset window stayed
within a few ps of the static design (``demux_reset.sp`` at slow still shows the 80 to
170 ps recovery zone). In the slow lane, however, the capture window fell from 1939 to
1631 ps: one output, Q0E2, fell over 450 ps and crossed VDD/2 only 276 ps before CLKHALF,
where every other transition came at least 593 ps before it. The comparator outputs were
not saved in that run. The slow fall fits an even master that closed on a mid level from a
comparator still resolving, which a dynamic latch passes on without restoring. The two
latches that sample D are static again and the three behind them stay dynamic, which still
removes 252 devices from the lane, and the slow lane's window came back to 1946 ps
(``benches/lane.py --corner slow``).

The first latch used a plain keeper inverter with 0.15 um / 0.6 um devices. In SG13G2
that NMOS still carries 31 uA, a quarter of the pass gate, so every write fought the
keeper and the outputs settled 750 ps after the CK edge. That left no room before
CLKHALF. A long keeper NMOS would have loaded each output with about 4 fF, so we put a
2 um long device in series with a minimum keeper NMOS instead.

CLKD2B was first made by inverting CLKD2 and trailed it by 50 to 80 ps. The output
latches then opened on their NMOS alone, and a high level crept through it. Moving the
complement into the divider's slave, so both clocks come from their own storage node,
saved about 60 ps of output delay.

With a 0.3 um master pass gate and feedback NAND, an RSTB edge had to arrive about 300 ps
before a CLK edge at the slow corner to count from it, which would have put slice 1
in the ambiguous zone for a late reset. Widening both to 0.6 um and 1 um brought the
recovery time to 170 ps.

In ngspice control scripts, ``{$k}`` is expanded in ``let`` and ``alter`` lines but not
in ``if`` or ``while`` conditions, where the test quietly compares nothing. The decks
copy such a vector into a plain name before testing it.
