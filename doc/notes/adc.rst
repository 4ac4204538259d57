Flash ADC
=========

Each slice digitises its held sample with one ``adc_flash``, which contains an
``adc_ladder`` and seven ``strongarm`` comparators. Comparator j takes REFP from TAPj and REFN from TAP(6-j), so it
switches when INP - INN crosses TAPj - TAP(6-j), which is (j - 3) times 50 mV with 25 mV
taps. Its OUTP is Dj, and D0..D6 form a thermometer code. Every comparator has its own
6-bit trim, and the ladder can be shorted to the held common mode for the one-shot trim.

Comparator
----------

The comparator is a StrongARM with two NMOS pairs on one clocked tail. INP and REFN
discharge the node drainp, INN and REFP discharge drainn, so the two sides balance when
INP - INN equals REFP - REFN. We chose NMOS inputs because the held common mode sits at
0.6 to 0.75 V. Once the tail is on, the NMOS sources sit near 30 mV and the inputs keep
about 0.19 V above their 0.46 V threshold at 0.68 V. A PMOS pair with its tail at VDD
would have 0.45 to 0.6 V of source-gate voltage against a 0.4 V threshold, and less than
0.1 V of overdrive in the middle of the range.

While CLK is low, four PMOS devices precharge the drain nodes and the latch nodes to VDD.
When CLK rises the drain nodes fall, the cross-coupled NMOS pair takes over once they are
a threshold below VDD, and the latch resolves. Two NAND gates form the SR latch on
latchp and latchn, so OUTP and OUTN keep the last decision at full CMOS levels through the
reset. OUTP rises one gate after latchp falls and falls two gates after latchn falls, so
its falling edge is about 50 ps slower.

The comparator has 28 devices: 13 in the StrongARM, 7 trim capacitors and 8 in the latch.

Trim
~~~~

The trim DAC is made of MOS capacitors on the drain nodes. Each is an NMOS with its gate on
a drain node and its source and drain on a trim bit. While the bit is 0 the channel is
inverted and the device adds its gate capacitance. While the bit is 1 the channel is off
and only the overlap remains. Extra capacitance on drainp slows that side and raises the
threshold, and extra capacitance on drainn lowers it.

TRIM0..TRIM4 switch 1, 2, 4, 8 and 16 units on drainn, a fixed unit sits on drainn, and
TRIM5 switches 32 units on drainp. With c the two's complement code on TRIM5..TRIM0, the
capacitance on drainp minus that on drainn is exactly c units. For example, code -1
(111111) leaves only the fixed unit on drainn, code 0 puts 32 units on each side, and
code 31 (011111) leaves 32 units on drainp and 1 on drainn. No logic gates are needed. A
unit is a 0.25u/0.13u device. The step from code 0 to 1 is about a quarter smaller than
the step from -1 to 0, because all 64 units are switched in at code 0 and only one at
code -1, but the transfer is monotonic.

Offset
~~~~~~

The kit gives a threshold mismatch of 3.9 mV um for the NMOS, so each 3u/0.13u input
device has 6.2 mV, each pair 8.8 mV and both pairs together 12.5 mV. A scratch run of 30
mismatch samples at typical (the same search as ``adc_trim.sp``, with the mismatch model
sections) gave a spread of 13.0 mV, with the worst sample at 27.4 mV. The trim covers
about 3.5 sigma at slow and more elsewhere.

The comparator also keeps a memory of its last decision. After OUTP=1 the threshold is
1.4 to 2.2 mV higher than after OUTP=0. The drain-node resets set most of it
(0.3u resets gave 3.7 mV at typical), and the SR latch load sets the rest.

Noise was not simulated. A hand estimate for the integration phase (four input devices
of about 0.7 mS each over about 60 ps) gives about 1 mV rms at the input.

Kickback
~~~~~~~~

When the tail turns on, the input devices draw their channel charge from the gates and
the falling drain nodes pull the gates down through the gate-drain capacitance. With seven
comparators on a 100 fF hold node this pulled the held common mode down by 76 mV in the
first sizing, while the references, decoupled on the ladder, stayed put. The signal pair
then has less overdrive than the reference pair, and the outer thresholds move out. The flash adds a
cap_cmim of about 11 fF from CLK to each hold node, which lifts both nodes at the clock
edge by about the charge that the input pairs take back, and the thresholds fall back onto
the taps.

The differential kickback grows with the held input, because the pair with the higher
gate voltage takes more channel charge. At the outer thresholds it reaches 12 mV when the
slowest comparator decides. The thresholds in the table below include this effect, since
they are measured on held nodes. With a 1 pF hold node instead of 100 fF, comparator 0
moves from -153.8 mV to -146.5 mV in a scratch run, so the effect is about 5 % at full
scale.

Ladder
------

The ladder is one rppd string from VDD through a PMOS switch, a 2.1 kohm top resistor and
six 129 ohm segments to an NMOS sink that mirrors four times the 50 uA on IBIAS. The taps
sit at VDD minus a current times rppd, like the CTLE output, so TAP3 follows the CTLE
output common mode over the corners as long as IBIAS comes from the resistor-referenced
bias block. The tap step is the same product and follows the bias too (21.5 mV at slow and
29.5 mV at fast). Each tap has 0.49 pF of cap_cmim against kickback. The ladder draws
195 uA at typical.

SHORT=1 turns off the PMOS at the top and, through an inverter, the NMOS at the bottom, so
no string current flows. One NMOS switch ties TAP3 to VCMREF, and the open string carries
that voltage to every tap. The residue is leakage times a few hundred ohms. Note that
VCMREF then carries all seven decoupling capacitors (3.4 pF), so the four ladders put
13.7 pF on VCMS. The common mode of the taps also dips by 11 to 17 mV while the
comparators evaluate. After SHORT falls the taps need 24 to 33 ns to come within 0.5 mV of their
normal values.

Ports
-----

``strongarm``

===================  ====  ========================================================
Port                 Dir   Level and timing
===================  ====  ========================================================
INP INN              in    held input, common mode 0.6 to 0.75 V, one 3u/0.13u gate
REFP REFN            in    ladder taps at the same common mode
CLK                  in    CMOS, evaluates while high, resets while low, 15 fF
TRIM0 .. TRIM5       in    static CMOS, two's complement code, TRIM5 is the sign
OUTP OUTN            out   CMOS, OUTP=1 when INP - INN > REFP - REFN + offset, held
                           through the reset, valid 310 to 360 ps after CLK rises
VDD VSS              --    1.2 V
===================  ====  ========================================================

``adc_ladder``

===================  ====  ========================================================
Port                 Dir   Level and timing
===================  ====  ========================================================
SHORT                in    CMOS, 1 opens the string and ties the taps to VCMREF
TAP0 .. TAP6         out   0.603 to 0.753 V in 25.1 mV steps at typical, TAP0 lowest
VCMREF               in    held common mode, no DC current, 3.4 pF while SHORT=1
IBIAS                in    50 uA into a 4u/1u diode, 0.525 V at typical
VDD VSS              --    1.2 V
===================  ====  ========================================================

``adc_flash`` (included by the benches and the lane, not a leaf)

===================  ====  ========================================================
Port                 Dir   Level and timing
===================  ====  ========================================================
INP INN              in    hold nodes, about 11 fF from each to CLK
CLK                  in    comparator clock CKCk, rising after the hold edge, 130 fF
SHORT VCMREF IBIAS   in    to the ladder
Tj_b                 in    trim bit b of comparator j
D0 .. D6             out   OUTP of comparator j, thermometer code
VDD VSS              --    1.2 V
===================  ====  ========================================================

Results
-------

The figures come from the schematic on ``benches/blocks/adc_trim.sp``,
``adc_threshold.sp`` and ``adc_ladder.sp``. The input is held on 100 fF from a 250 ohm
source by a switch that opens 50 ps before CLK rises, CLK has 30 ps edges through
100 ohm, and the bias block feeds IBIAS. The input common mode is set to TAP3 at each
corner. Decision times are from CLK at VDD/2 to OUTP at VDD/2 with 5 mV of overdrive, and
thresholds are searched in 11 halving steps after an OUTP=0 decision.

=============================================  ========  ========  ========
Figure                                         Typical   Slow      Fast
=============================================  ========  ========  ========
trim step, mean over the range (mV)            1.75      1.51      2.09
trim range, code -32 and 31 from code 0 (mV)   -56, +54  -48, +46  -67, +65
threshold at code 0 (mV)                       -1.0      -0.7      -1.2
memory of the last decision (mV)               2.0       1.4       2.2
OUTP rising, alone (ps)                        308       413       233
OUTP falling, alone (ps)                       359       477       277
OUTP falling at 0.6 V common mode (ps)         403       532       303
OUTP falling at 0.75 V common mode (ps)        328       444       248
slowest decision in the flash (ps)             376       488       298
comparator supply, flipping every cycle (uA)   53.2      49.4      58.0
flash supply, ladder included (uA)             502       437       585
threshold gain against the taps                1.013     0.963     1.073
worst threshold against the taps (mV)          3.1       5.5       14.2
differential kickback at the decision (mV)     12.1      9.0       19.4
common-mode kickback at the decision (mV)      -39       -25       -56
reference kickback at the decision (mV)        0.9       0.6       1.2
tap step (mV)                                  25.13     21.46     29.51
TAP3 (V)                                       0.678     0.682     0.661
ladder supply (uA)                             195       153       250
SHORT residue, static (uV)                     3.9       73        2.5
SHORT residue, comparators running (uV)        42        33        56
=============================================  ========  ========  ========

The thresholds at typical are -153.8, -102.9, -52.0, -1.0, 49.9, 100.8 and 151.8 mV
against tap differences of -150.8 to 150.8 mV. After a gain fit the worst residue is
0.06 mV at every corner, so the comparators differ from the taps by a gain and the
common offset at code 0, not by a pattern.

Design failures
---------------

The first SR latch had the NMOS gated by the latch node on top of the stack. Its gate
capacitance then depended on the stored state, and the threshold moved by 4.6 mV towards
the last decision. With that NMOS next to VSS the hysteresis went away.

Leaving out the drain-node resets cut the power by a third and sped up the decision, but
the drain nodes then start near 0.64 V, where the trim capacitors are barely inverted.
The trim range fell to about 22 mV, so the resets went back in.

Without kickback cancellation the hold nodes fell by 76 mV during the decision in the
first sizing, and with the final sizes comparator 6 switched at 230 mV instead of 150 mV.
The 11 fF capacitors from CLK bring it to 152 mV at typical. Fixed capacitors do not track
the input devices over the corners, which leaves the gain of 0.96 to 1.07 in the table.

The first sizes (2u inputs, 3u tail and 0.3u trim units) took 424 and 506 ps to set OUTP,
mostly because of the trim capacitance on the drain nodes. A wider tail and wider inputs
and a smaller unit gave 308 and 359 ps, at the cost of more kickback.

Benches that fed IBIAS from an ideal 50 uA source put TAP3 at 0.58 V at slow and 0.78 V at
fast, and the comparator then took 670 ps at slow. The taps only track when the current
is referred to rppd, so the benches use the bias block.

Open points
-----------

The differential kickback reaches 12 mV at the outer thresholds at typical, above the
5 mV target, and the thresholds depend on the real hold capacitance. The lane's
comparator bench should measure the thresholds with ``th_quad`` in place. A MOS dummy on
each hold node that turns off with CLK would cancel the differential part as well, at
about 25 fF of extra load while tracking.

At one decision flip every cycle a comparator takes 64 uW at typical, 1.79 mW for 28
against the 1.5 mW budget. At the activity of the flash bench it is about 53 uW.

The th_quad common-mode sense assumes a small ladder load on VCMS, and four ladders put
13.7 pF there while SHORT is asserted.
