Demux
=====

Each slice has one demux (``circuits/demux.sp``) that takes the seven comparator
outputs at 640 MS/s and hands them to the logic as 14 bits at 320 MHz. A divide-by-2
of the slice clock CKk makes CLKD2. Seven even flops capture D on the CLKD2 rising
edge and seven odd flops capture it on the falling edge. Each odd bit then passes a
retiming latch that is open while CLKD2 is high, so QE and QO leave through
identical output stages and all 14 outputs change together just after CLKD2 rises.
With four slices one UI apart, the 56 bits change at four instants and hold still
for about 1.85 ns of every 3125 ps, which is where CLKHALF captures them.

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

While RSTB is low, the slave is cleared directly (CLKD2=0) and the feedback NAND holds
the master input at 1, so the master already stores the reset state. After RSTB rises,
CLKD2 first rises on the next CLK rising edge. Reset assertion clears CLKD2 within
250 ps at typical (350 ps at slow), whether CLK is high or low.

The release has a recovery window. At the slow corner an RSTB edge that arrives 80 to
170 ps before a CLK rising edge can be counted from either that edge or the next, and
the first CLKD2 pulse may then be short. The zone is 40 to 110 ps at typical and 40 to
80 ps at fast. These were found in steps of 30 to 40 ps with the testbench's RSTB
source (1 kohm, 30 ps edge). Because the slice 1 edge comes 390.6 ps after CK0, RSTB
must rise between 40 ps before and 220 ps after the CK0 rising edge at every corner to
give the symbol order below. The testbenches release RSTB 50 ps after the CK0 edge.

Ports
-----

=========== ====== ==============================================================
Port        Dir    Level and timing
=========== ====== ==============================================================
D0..D6      in     CMOS from the comparator SR latches, changing 150 to 350 ps
                   after CKk falls. Each drives two pass gates.
CLK         in     CKk, 640 MHz CMOS, 50 % duty. About 3.3 um of gate plus 3 fF of
                   estimated wire.
RSTB        in     Asynchronous, active low, common to the four demuxes.
QE0..QE6    out    D at the CLKD2 rising edge, for a 15 fF load.
QO0..QO6    out    D at the preceding CLKD2 falling edge, changing with QE.
CLKD2       out    CLK / 2, held low in reset, rising 200 ps after the CLK rising
                   edge at typical. Loaded with 10 fF in the testbenches.
VDD, VSS    supply 1.2 V.
=========== ====== ==============================================================

Symbol order
------------

Take the CK0 rising edge that releases RSTB as t = 0. The CLKD2 of slice 1 rises
first, on the CK1 edge at 390.6 ps, then slice 2 follows at 781.25 ps, slice 3 at
1171.9 ps and slice 0 at 1562.5 ps. CLKHALF rises at 2343.75 ps, inside the window that follows the slice 0
update. At that edge the eight symbols, oldest first, are

``[s1.QO, s2.QO, s3.QO, s0.QO, s1.QE, s2.QE, s3.QE, s0.QE]``

which are eight consecutive symbols. For example, s0.QE holds the symbol that slice 0
sampled 1562.5 ps before the CLKHALF edge and s1.QO the one sampled 4296.9 ps before.
The window testbench finds this order from the data rather than assuming it, by
matching every output against every symbol offset of its own slice.

Testbenches
-----------

``benches/blocks/demux_window.sp`` runs four demuxes on CK0..CK3 (200 ohm source, 30 ps
edges), with D from 2 kohm sources that change 250 ps after each CKk falling edge.
The pattern is random for 72 symbols and then toggles every output in every frame. The
deck checks 13 CLKHALF frames, measures the window in which all 56 outputs are within
10 % of a rail, and averages the supply current over seven frames of random data.

``benches/blocks/demux_setup.sp`` moves the D transitions of two demuxes (alternating
data and its inverse) later and earlier than nominal, seven shifts a run, three runs
each way, and reports how far D can move before a capture fails.

``benches/blocks/demux_reset.sp`` releases RSTB at ten offsets around a CLK rising
edge and asserts it once with CLK high and once with CLK low.

Results
-------

All figures are from the schematic with static sampling latches and dynamic latches
behind them, one run per corner, with
``.venv/bin/python -m yelma.run_deck benches/blocks/DECK.sp --corner CORNER --cells demux``.

======================================== ======= ======= ======= ==============
Figure                                   typical slow    fast    deck
======================================== ======= ======= ======= ==============
stable window, all 56 outputs (ps)       1864    1830    1888    demux_window
CLKHALF margin to window start (ps)      428     286     520     demux_window
CLKHALF margin to window end (ps)        1436    1542    1366    demux_window
outputs settled after CKk rise (ps)      353     495     261     demux_window
outputs start to change after CKk (ps)   264     370     194     demux_window
CLK rise to CLKD2 rise (ps)              199     275     148     demux_window
capture errors in 728 bits               0       0       0       demux_window
supply current per demux (uA)            126     117     135     demux_window
D may arrive later than nominal (ps)     626     667     599     demux_setup
D may change earlier than nominal (ps)   919     872     949     demux_setup
stored node drift in one period, 100 C   1.8     0.15    11.2    demux_hold
(mV, worse of the two levels)
======================================== ======= ======= ======= ==============

Nominal D timing is 250 ps after the CKk falling edge, and the shifts are found to
3 ps. Against the comparators' own spread of 150 to 350 ps, D therefore has about
490 ps to spare late and 780 ps early at every corner.

The window must be at least 1500 ps. The CLKHALF edge sits 781 ps after the slice 0
update clock, so its early margin is that time less the output delay, and it is the
figure to watch at the slow corner. The supply current is for random data at 640 MHz
and excludes the charge that the comparators spend on the D lines. Four demuxes take
0.60 mW at typical.

The lane holds 932 devices of demux (233 a slice).

Failures on the way
-------------------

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
