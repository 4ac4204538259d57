Flash ADC
=========

Each slice digitises its held sample with one ``adc_flash``, which contains an
``adc_ladder`` and seven ``strongarm`` comparators. Comparator j takes REFP from TAPj and
REFN from TAP(6-j), so it switches when INP - INN crosses TAPj - TAP(6-j), which is
(j - 3) times 50 mV with 25 mV taps. Its OUTP is Dj, and D0..D6 form a thermometer code.
Every comparator has its own 6-bit trim, and the ladder can be shorted to the held common
mode for the one-shot trim.

The LSB is the mean step of the thresholds, (t6 - t0) / 6. It is the tap step times two
times the comparators' gain against the taps. The tap step is a current from the bias block
times an rppd segment made of the bias block's own resistor unit, so it is a ratio of the
bandgap voltage and holds over the corners. The gain stays at 1 as long as the signal pair
and the reference pair see the same common mode when they decide, which is what the ladder
centring and the kickback cancellation are for.

Comparator
----------

The comparator is a StrongARM with two NMOS pairs on one clocked tail. INP and REFN
discharge the node drainp, INN and REFP discharge drainn, so the two sides balance when
INP - INN equals REFP - REFN. We chose NMOS inputs because the held common mode sits at
0.68 to 0.76 V. Once the tail is on, the NMOS sources sit near 30 mV and the inputs keep
their overdrive. A PMOS pair with its tail at VDD would have too little overdrive in the
middle of the range.

While CLK is low, four PMOS devices precharge the drain nodes and the latch nodes to VDD.
When CLK rises the drain nodes fall, the cross-coupled NMOS pair takes over once they are
a threshold below VDD, and the latch resolves. Two NAND gates form the SR latch on
latchp and latchn, so OUTP and OUTN keep the last decision at full CMOS levels through the
reset.

The comparator has 35 devices: 13 in the StrongARM, 14 in the trim DAC (the dummy unit and its
switch included) and 8 in the latch.

Trim
~~~~

The trim DAC is made of MOS capacitors on the drain nodes. Each unit is an NMOS with its gate
on a drain node and its source and drain on a node of its own, which a switch grounds while
the trim bit is 1. The channel is then inverted and the unit loads the drain node. While the
bit is 0 the node floats, follows the drain node and draws little charge. Extra capacitance
on drainp slows that side and raises the threshold.

TRIM0..TRIM4 switch 1, 2, 4, 8 and 16 units onto drainp, and TRIM5 switches 32 units onto
drainn. With c the two's complement code on TRIM5..TRIM0, the capacitance on drainp minus
that on drainn is exactly c units. For example, code -1 (111111) puts 31 units on drainp and
32 on drainn, code 0 puts none on either side, and code 31 (011111) puts 31 on drainp. No
logic gates are needed. A unit is a 0.27u/0.13u device, and a dummy unit that never switches
sits on drainp so that the floating units balance at code 0.

The threshold moves by the capacitance imbalance over the drain capacitance times the input
pair's overdrive, so the step grows from slow to fast with the overdrive. With the held common
mode following VDD (0.68 V at slow, 0.76 V at fast) the step moves by a ratio of about 1.7,
and six bits cannot give both 60 mV of range at slow and a step of at most 3 mV at fast. We
sized the unit for the range at slow.

Offset
~~~~~~

The kit gives a threshold mismatch of 3.9 mV um for the NMOS, so each 3u/0.13u input
device has 6.2 mV, each pair 8.8 mV and both pairs together 12.5 mV. The comparator bench
measures the spread with the kit's mismatch (below).

The comparator keeps a memory of its last decision. After OUTP=1 the threshold is a few mV
higher than after OUTP=0 (2.7 mV at typical and 4.1 mV at fast, against 2.0 and 2.2 mV with
the earlier trim units). The drain-node resets and the SR latch load set most of it, and the
floating trim nodes, which keep some charge from one decision to the next, are the likely
cause of the increase. The thresholds below are all taken after an OUTP=0 decision.

Kickback
~~~~~~~~

When the tail turns on, the input devices draw their channel charge from the gates and the
falling drain nodes pull the gates down through the gate-drain capacitance. On a 100 fF hold
node this pulled the held common mode down by tens of mV, while the references, decoupled on
the ladder, stayed put. The signal pair then has less overdrive than the reference pair, and
the outer thresholds move out.

The flash puts a MOS dummy on each hold node and on each tap: an NMOS whose gate is the node
and whose source and drain are CLK. While CLK is low its channel is inverted, and when CLK
rises the channel vanishes and gives its charge back to the node, together with the overlap
coupling of the CLK edge. This is the same kind of charge as the input devices take, at the
same node voltage and threshold, so the cancellation follows the corner and the held level.
Each hold node carries seven input gates and each tap two, so the tap dummies are 2/7 of the
hold-node dummies (12.3u and 3.5u in all). The dummies load each hold node with about 15 fF
while the slice tracks.

Ladder
------

The ladder is one rppd string of six segments between a PMOS source at TAP6 and an NMOS
sink at TAP0, with its midpoint TAP3 driven by a buffer from a replica of the held common
mode. Each segment is eight of the bias block's rppd units in parallel (about 244 ohm).

The sink copies 21/10 of IBIAS, about 104 uA, through a cascoded mirror. The cascode gates
sit on the IBIAS pin, which is two rppd units (0.2 V) above the mirror gate, so the mirror
and its copy see the same drain voltage. The source at the top shares its gate with the
buffer's PMOS output device, 21 fingers to 8, and the buffer's own NMOS sink carries 8/10 of
IBIAS. The two PMOS devices together must carry the string current plus the buffer sink, so
the source ends up equal to the sink and the buffer only holds TAP3 in place. The tap step is
then 104 uA times 244 ohm, a ratio of the bandgap voltage.

The buffer is a two-stage amplifier: an NMOS pair with a PMOS mirror, then the PMOS output
device with a 1 pF Miller capacitor. Its output node bx also drives the gate of the string
source, and the two gates add about 0.6 pF there, so the Miller capacitor must be well above
that for the loop to settle (see Design failures). It keeps TAP3 within 0.3 mV of its input
at every corner and common mode.

The replica of the held common mode is the midpoint of the CTLE outputs (CMP and CMN) through
two 100 kohm rppd resistors, filtered by about 0.26 pF. It does not carry the pedestal of the
track-and-hold, so the ladder sits on the CTLE output common mode and not on the held one.
The thresholds deck stands in for a replica with its own switch and pedestal by moving the
replica input by the measured pedestal of its hold (see Open points).

SHORT=1 turns off the PMOS switch at the top and, through an inverter, the NMOS switch at the
bottom, so no string current flows, and the buffer alone holds every tap at the replica.
Each tap has 0.49 pF of cap_cmim against kickback. The ladder draws about 104 uA of string
current and 50 uA in the buffer.

Ports
-----

``strongarm``

===================  ====  ========================================================
Port                 Dir   Level and timing
===================  ====  ========================================================
INP INN              in    held input, common mode 0.68 to 0.76 V, one 3u/0.13u gate
REFP REFN            in    ladder taps at the same common mode
CLK                  in    CMOS, evaluates while high, resets while low
TRIM0 .. TRIM5       in    static CMOS, two's complement code, TRIM5 is the sign
OUTP OUTN            out   CMOS, OUTP=1 when INP - INN > REFP - REFN + offset, held
                           through the reset
VDD VSS              --    1.2 V
===================  ====  ========================================================

``adc_ladder``

===================  ====  ========================================================
Port                 Dir   Level and timing
===================  ====  ========================================================
SHORT                in    CMOS, 1 opens the string and leaves every tap on the replica
TAP0 .. TAP6         out   replica -75 mV to +75 mV in 25.3 mV steps, TAP0 lowest
CMP CMN              in    CTLE outputs, 100 kohm each to the replica node
IBIAS                in    50 uA from the bias block, pin near 0.6 V
VDD VSS              --    1.2 V
===================  ====  ========================================================

``adc_flash`` (included by the benches and the lane, not a leaf)

===================  ====  ========================================================
Port                 Dir   Level and timing
===================  ====  ========================================================
INP INN              in    hold nodes, a MOS dummy each on CLK
CLK                  in    comparator clock CKCk, rising after the hold edge
SHORT CMP CMN IBIAS  in    to the ladder
Tj_b                 in    trim bit b of comparator j
D0 .. D6             out   OUTP of comparator j, thermometer code
VDD VSS              --    1.2 V
===================  ====  ========================================================

Results
-------

All figures come from the schematic. The block decks hold their input with a
bootstrapped-like NMOS switch (gate driven to the common mode plus VDD) and a half-size dummy
onto 100 fF of cap_cmim, fed from a 250 ohm source at the CTLE's output common mode, which is
0.6 VDD with the bandgap bias (0.720, 0.684 and 0.756 V). CLK rises 200 ps after the hold
edge with 30 ps edges through 100 ohm, and the bias block feeds IBIAS. Thresholds are held
differential levels just before CLK, searched after an OUTP=0 decision.

Run with ``python -m yelma.run_deck benches/blocks/adc_trim.sp --corner C`` and the same for
``adc_ladder.sp`` and ``ladder_settle.sp`` (the last three rows, TAP3 within 0.5 mV of its
final level against the replica). The release time of ``adc_ladder.sp`` is the last time
TAP0 or TAP6 is 0.5 mV away from its level at the end of a 60 ns transient, so it cannot see
a longer settling. The SHORT rows and the release are from the compensated buffer, and the
trim and comparator rows from ``adc_trim.sp`` were not run again, since both references of
its comparator sit on TAP3. Decision times are from CLK at VDD/2 to OUTP at VDD/2 with 5 mV of
overdrive.

=============================================  ============  ============  ============
Figure                                         Typical       Slow          Fast
=============================================  ============  ============  ============
held common mode, CTLE output (V)              0.720         0.684         0.756
trim step, mean over the range (mV)            2.66          2.00          3.53
trim step from code 0 up, down (mV)            3.08, 1.90    2.34, 1.32    4.25, 2.34
trim range, code -32 and 31 from code 0 (mV)   -84.7, +82.6  -63.6, +62.3  -112.6, +110.0
threshold at code 0 (mV)                       -1.4          -0.7          -2.1
memory of the last decision (mV)               2.7           0.2           4.1
OUTP rising, alone (ps)                        261           387           177
OUTP falling, alone (ps)                       312           451           221
OUTP falling at 0.6 V common mode (ps)         431           565           305
OUTP falling at 0.75 V common mode (ps)        302           421           222
comparator supply, flipping every cycle (uA)   46.4          43.7          50.2
common-mode kickback of one comparator (mV)    -20.8         -17.1         -25.8
tap step (mV)                                  25.32         25.32         25.35
tap step at 0.6 and 0.75 V common mode (mV)    25.29, 25.33  25.30, 25.32  25.30, 25.34
TAP3 against the replica (mV)                  0.26          0.24          0.33
ladder supply, string and buffer (uA)          157           141           174
SHORT: taps against the replica (mV)           0.29          0.27          0.36
SHORT: tap pair residue, comparators on (uV)   36            32            43
SHORT: TAP3 dip while they decide (mV)         -8.1          -6.9          -9.5
release from SHORT, taps 0 and 6 (ns)          49.8          51.0          49.6
TAP3 settled after the release (ns)            63.3          85.5          62.7
TAP3 settled after a kick on TAP0 (ns)         33.8          45.7          27.5
TAP3 ripple 80 to 120 ns after the kick (mV)   0.02          0.08          0.00
=============================================  ============  ============  ============


Thresholds in place
~~~~~~~~~~~~~~~~~~~

``benches/blocks/thresholds.sp`` finds every mismatch-free threshold of one flash at trim
code 0 with the real bias block and ladder. It searches all seven comparators in one
transient per step. Cycle 0 holds -300 mV and cycle j + 1 holds comparator j's trial level,
so the levels rise from cycle to cycle and every comparator has just decided 0 when its own
level comes. Eight halving steps over +-40 mV around (j - 3) times 50 mV leave 0.3 mV of
resolution, and a search that never leaves an edge of its window fails the deck. It prints
threshold0_mv to threshold6_mv, lsb_mv and threshold_deviation_max_mv (the largest
deviation from (j - 3) times the LSB, with its sign), and takes about 3 CPU minutes. It has
no includes of models or cells, so it runs as a plain sign-off deck, and
``python -m yelma.run_deck`` adds its run folder's header and cells. Run as a sign-off deck
bench at typical (``signoff sim``, with a bench entry that is not committed), it printed the
same figures as under ``run_deck``. ``yelma/thresholds.py`` reads these
figures for the benches and has its own tests.

Run with ``python -m yelma.run_deck benches/blocks/thresholds.sp --corner C``, schematic.
The gain is the LSB over twice the tap step.

=============================================  ========  ========  ========
Figure                                         Typical   Slow      Fast
=============================================  ========  ========  ========
LSB, (t6 - t0) / 6 (mV)                        51.24     50.65     51.76
gain against the taps                          1.012     1.000     1.021
worst threshold against (j - 3) LSB (mV)       -1.81     -0.90     -3.37
hold pedestal, moved into the replica (mV)     -3.1      -0.7      -7.4
held minus tap common mode, worst level (mV)   -3.9      -1.3      -5.0
=============================================  ========  ========  ========

The thresholds are -154.5, -103.3, -52.3, -1.4, 49.4, 100.7 and 152.9 mV at typical,
-152.4, -102.1, -51.6, -0.8, 50.0, 100.8 and 151.5 mV at slow, and -157.8, -104.8, -53.4,
-2.2, 49.0, 100.1 and 152.8 mV at fast. With the ladder buffer oscillating (see Design
failures) the same deck gave an LSB of 50.78, 50.49 and 51.54 mV and a gain of 1.003, 0.997
and 1.017. The gain at fast is now just outside the plan's 2 % share for the kick
cancellation, while the LSB on this deck stays within the specification's 5 %. In place,
behind the extracted th_quad and clocked by its own CKC, the LSB of flash 0 is 58.89 mV at
typical (``ladder_lsb_in_place_mv``, blocks bench) and misses it. The held common mode moves
with the level because
the bench switch's charge depends on it, which is why the worst held-to-tap difference is
larger than the pedestal left at zero input.


Comparator bench
~~~~~~~~~~~~~~~~

``benches/comparator.py`` is the command bench behind the comparator rows. Each invocation
measures one mismatch sample of flash 0 at one corner, behind the real track-and-hold. The
bias block feeds the CTLE and the ladder, the bench driver sends PRBS7 into the termination
and the CTLE, and the CTLE output feeds ``th_quad``. Slice 0 is clocked from a 640 MHz source
through 50 ohm with 50 ps edges, in the middle of the 40 to 60 ps that the product's slice
clocks have, and the other three slices hold, their clocks tied low through 50 ohm. The flash
is clocked by th_quad's own CKC0, and SHORT reaches th_quad and the ladder as in the product.
Under sign-off th_quad is its extraction, and outside it ``--extracted`` takes
``build/extracted/th_quad.spice`` (``make extract``).

A sample takes three ngspice runs:

=========  ==============  ========================================================
Run        Models          What it does
=========  ==============  ========================================================
trim       with mismatch   ``rx_trim`` in Icarus trims the flash, one transient
reference  no mismatch     the seven thresholds at code 0, one transient
sample     with mismatch   the thresholds at code 0 (raw), then at the trim codes
                           (trimmed), in one transient
=========  ==============  ========================================================

For the trim, SHORT is asserted, the CTLE is in TRIM and PRBS7 is at the pads, so the flash
sees th_quad's input short, its hold pair shorted through every hold and the shorted ladder.
``rx_trim`` runs in Icarus through d_cosim with seven comparators, one decision a step and no
settling word. The bench clocks it twice a comparator cycle, 850 and 950 ps after slice 0's
clock rises. The first edge reads the decision, which the SR latches hold until CKC0 rises
again 300 to 430 ps later, and sets the next code. The second edge only arms the next count. A
bit thus takes one cycle, the decision that counts is the first one at each new code, and the
run stops 150 ps after the sixth bit, at 10.5 ns. The bench with the bench switch counted the
second decision at each code and took two cycles a bit.

For the searches both shorts are released, the CTLE is switched off and its outputs are
driven through 50 ohm at its normal common mode, because its own swing ends near +-200 mV,
short of the outer thresholds plus their offsets. A cycle's level arrives 200 ps after slice 0
starts to track. Its held value is read as CKC0 passes 10 % of the supply, before the kick
dummies conduct, and its decisions 950 ps into the next cycle, when the slowest decision at
slow has landed and CKC0 has not yet risen again.

A search runs in rounds of eight cycles, as before: a cycle at -250 mV held, which every
comparator decides as 0, then one trial level for each comparator in rising order, so every
comparator meets its trial after a 0. Only its first 1 in a round counts. The trials are
placed with the help of the latch imbalance, the difference of the two latch nodes as their
common mode falls through 0.8 of the supply. It runs at about -2.2 V/V against the held value
near a threshold at typical (about -1.4 V/V at fast), and a trial that gave the same decision
as every earlier one sends the next trial 1.5 mV past the imbalance's zero. Once a 0 and a 1
bracket the threshold, a bracket wider than 4 mV is closed 2 mV in from the end that the
imbalance puts nearer the threshold, and a narrower one is halved. As in the bisection, the
brackets are kept in the levels asked for, and the threshold is the middle of the held values
of a 0 and a 1 whose levels lie at most 1 mV apart. A trial placed from the imbalance is
corrected by what the comparator's last held value missed its level by, about a millivolt.

==========  ==================================  =======
Search      First trials                        Window
==========  ==================================  =======
reference   (j - 3) x 50 mV                     +-64 mV
raw         the reference thresholds            +-64 mV
trimmed     the reference thresholds            +-64 mV
==========  ==================================  =======

A search that leaves its window, a comparator not found after seven rounds, an imbalance of
more than 20 mV against its own decision, a comparator that decides 1 at the low level or an
output that is not at a logic level where it is read fails the bench, as does a trim that does
not finish. ``--bisection`` runs the same bench with the earlier bench's bisection (+-16 mV
in five halvings for the reference and trimmed searches, widened to +-64 mV where a threshold
lies outside, and +-64 mV in seven halvings for the raw search), as the tighter run that the
placement is checked against.

Besides ``offset_raw_mv`` and ``offset_trimmed_mv``, the worst deviations from the
mismatch-free thresholds, the bench prints each comparator's ``trimmed_errorJ_mv``, its
trimmed threshold less the mismatch-free one, with its sign.

Cost
^^^^

The bench prints the CPU seconds of each run and the cycles of each search. Behind the
extracted th_quad, with two runs side by side on a shared machine, a sample took (typical from
``signoff sim``, slow and fast from ``benches/comparator.py --corner C --seed N --extracted``):

=========================  ============  ============  ============
CPU seconds                Typical       Slow          Fast
=========================  ============  ============  ============
trim (10.5 ns)             42 to 73      42 to 51      60 to 75
reference (40 to 48 cyc.)  173 to 241    148 to 203    169 to 210
sample (81 to 105 cyc.)    286 to 488    326 to 400    398 to 461
whole sample               515 to 772    525 to 645    643 to 735
=========================  ============  ============  ============

A comparator cycle costs about 4 CPU seconds here (3.4 in a probe run alone), five times the
bench switch's 0.8. The extraction of th_quad lists 828 MOS devices, every finger on its own,
and 1801 capacitors, against the flash's 273 MOS devices, and the held slices' devices are
evaluated at every time step as the clocked slice's are. An operating point with the bandgap costs about 8 seconds and the
netlist's expansion about 4. Three runs' start and the trim alone thus come to about 60 CPU
seconds, the plan's whole budget for a sample, before any search. The searches took 121 to
145 cycles a sample, against 137 to 152 with the bisection (40 for the reference, 56 for the
raw search and 41 to 56 for the trimmed one, which the bisection widens when a trimmed
threshold lies outside +-16 mV). The placement saves mostly in the raw search, where a
bisection over +-64 mV takes seven rounds. The trim run went from 13 cycles to 6.7. The search
source's level steps take 100 ps in place of 10 ps, because in a probe run a 10 ps step drew
about 8 of the 58 time points of a cycle; the saving was not measured on its own.

The plan's 60 CPU seconds a sample are out of reach with this deck. What would get closer is
a cheaper deck rather than fewer cycles: th_quad's held slices replaced by their input load
would save about a third of the devices, but the bench would then no longer hold th_quad as
a block, and the reference run, which is the same at every sample of a corner, cannot be
shared because benches share no results.

The locked rows ask for 20 samples at each corner, so sign-off would spend about 650 CPU
minutes on this bench, more than twice the 300 that the whole of CI may take. The bench is
therefore not in ``signoff/yelma.toml``, and the offset rows stay on ``signoff/pending`` with
the figures below. A configuration entry for trial runs is a ``[[bench]]`` named
``comparator`` with the command ``.venv/bin/python benches/comparator.py``, the cells
``rx_term``, ``ctle``, ``th_quad``, ``strongarm``, ``adc_ladder`` and ``bias``, and
``minutes = 30``.

Results on the real slice
^^^^^^^^^^^^^^^^^^^^^^^^^

Typical comes from ``signoff sim signoff/yelma.toml comparator --corner typical --samples 3
-j 1`` with the entry above in the configuration, whose third sample ran past the bench's time-out of 15 minutes at the time (now 30).
The same command with ``--samples 2 -j 2`` on the committed bench printed the same offsets for
samples 1 and 2 and filled the seven sigma rows. Slow and fast come from
``benches/comparator.py --corner C --seed N --extracted``. Both take th_quad from its
extraction, and sample N under sign-off is seed N outside it (the same trim codes and
thresholds). All figures are in mV, and the columns 0 to 6 give each comparator's
trimmed error, its trimmed threshold less the mismatch-free one. Fast seed 1 ran with the
first version of the placement, which kept its brackets in held values.

==================  =====  =======  =====  =====  =====  =====  =====  =====  =====
Sample              Raw    Trimmed  0      1      2      3      4      5      6
==================  =====  =======  =====  =====  =====  =====  =====  =====  =====
typical, sample 1   31.31  20.32    -13.0  -7.8   1.9    -12.3  -20.3  6.9    -0.1
typical, sample 2   26.06  20.54    -17.9  -5.2   -3.6   -3.9   2.2    -20.5  -16.8
slow, seed 1        29.32  15.10    -15.1  -5.9   -2.0   -10.4  -14.9  8.3    0.0
slow, seed 2        24.52  18.91    -14.7  -0.7   -1.1   -4.1   3.6    -18.9  -16.5
fast, seed 1        38.17  32.95    -11.8  -14.0  4.8    -21.4  -32.9  8.3    6.8
fast, seed 2        35.63  23.87    -13.3  -5.8   -4.6   -5.8   0.0    -23.9  -23.7
fast, seed 3        27.37  18.56    0.5    6.8    -4.1   -1.9   -18.6  -7.9   0.2
==================  =====  =======  =====  =====  =====  =====  =====  =====  =====

Trim codes and the CPU seconds of each sample:

==================  ===========================  ===========
Sample              Trim codes 0 to 6            CPU seconds
==================  ===========================  ===========
typical, sample 1   -7, 0, 0, 0, 3, -3, 0        772
typical, sample 2   -6, -6, -2, 0, -8, 1, 3      515
slow, seed 1        -10, 0, -1, 0, 5, -3, 0      525
slow, seed 2        -7, -6, -1, 0, -8, 1, 4      645
fast, seed 1        -6, 0, 0, 0, 3, -2, -1       643
fast, seed 2        -4, -6, -2, 0, -8, 1, 2      716
fast, seed 3        0, 0, 0, -4, 0, 0, -4        735
==================  ===========================  ===========

Every sample misses the specification's 12 mV after trim, by 3 to 21 mV, and the trim often
falls well short: comparator 4 of typical sample 1 sits 31.3 mV low at code 0, and the trim in
SHORT found code +3, which raised it by 11.0 mV, where about +8 would have nulled it. The
trimmed errors lean negative at every corner (their mean is -7.9, -6.6 and -7.7 mV at
typical, slow and fast), and comparator 3, whose references are the same in the trim and at
its own reference, is among the worst (see Open points). Over these samples the trimmed
error's sigma about its mean is 9.0, 8.5 and 11.5 mV (14, 14 and 21 thresholds), computed
from the printed errors. Sign-off cannot pool them: a statistic takes one value a sample, and
a name printed seven times is refused. With the bench in a configuration, seven stretch rows
with ``statistic = "sigma"`` on ``comparator.trimmed_error0_mv`` to ``trimmed_error6_mv`` give
each comparator's sigma over the 20 samples of a corner (``signoff validate`` accepts them),
and the pooled sigma over 140 thresholds is computed from the printed errors.

The placement was checked against the bisection at typical, seed 1
(``benches/comparator.py --corner typical --seed 1 --extracted --bisection``, 1037 CPU
seconds, its trimmed search widened). The 21 thresholds agreed within 1.04 mV, 17 of them
within 0.5 mV, the trim codes were the same, and the offsets were 31.52 and 19.79 mV raw and
trimmed against 31.31 and 20.32 mV. Each search places a threshold within 0.5 mV of where its
decisions change, so the two may differ by about 1 mV.

Seed 1 against the earlier bench
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

This section and the next two were measured before th_quad came into the bench, with a
bench switch onto cap_cmim and an ideal gate pulse as the slice, a bench pulse with 37.5 ps
edges as the comparator clock, and searches by bisection.

Both benches at typical, seed 1, on this netlist. The termination's precharge devices came in
after the sample of the earlier note (3.4 mV trimmed, 27.3 mV raw), and they moved the
mismatch draw of every later device, so that sample is not this one.

==================  ======  ======  ======  ======  ======  ======  ======
Comparator          0       1       2       3       4       5       6
==================  ======  ======  ======  ======  ======  ======  ======
trim code before    -9      -9      -7      0       -6      -1      -1
trim code now       -9      -10     -7      -1      -7      -3      -1
reference before    -145.2  -97.6   -49.8   -1.6    47.1    96.3    145.5
reference now       -145.5  -98.6   -49.7   -1.6    46.4    94.5    140.6
raw before          -126.5  -72.8   -24.7   -0.7    64.7    99.9    151.9
raw now             -127.1  -73.0   -24.8   -0.7    64.8    96.8    152.0
trimmed before      -144.4  -97.4   -46.1   0.0     45.6    95.6    153.6
trimmed now         -144.7  -101.7  -46.6   -2.3    42.9    90.2    150.5
==================  ======  ======  ======  ======  ======  ======  ======

``offset_raw_mv`` was 25.07 before and 25.61 now, ``offset_trimmed_mv`` 8.11 and 9.95. The
trim codes differ by up to two steps. With one decision a step, the last steps of the trim
are near the comparator's threshold, and the result follows small numerical differences: the
present bench with a 25 ps step gave -9 -9 -8 -1 -7 -1 -1. At code 0 the thresholds of
comparators 0 to 4 agree within 1.1 mV, but those of comparators 5 and 6 differ by up to
5 mV, between the two benches and also between runs of the present bench that differ only in
the time step (25 or 100 ps) or in when the transient stops.

In scratch runs of the search deck with fixed levels in place of the search (not part of the
bench), the 25 and 100 ps steps gave the same drain imbalance and decisions within 0.3 mV, so
this is not an error of the time step. With the levels held at the mismatch-free thresholds
round after round, the latch imbalance of comparators 0 and 6 moved by as much as 2 mV of
input would give from round to round, while comparator 3 stayed within 0.1 mV. The outer
thresholds follow the decisions of the rounds before, most likely through the kickback on
TAP0 and TAP6, the taps farthest from the buffer on TAP3. Three raw searches one after the
other in one transient (a scratch run at typical, seed 1) gave comparator 0 at -127.1, -125.1
and -128.1 mV and comparator 6 at 152.0, 149.0 and 149.0 mV, while comparators 2 and 3
repeated exactly. Three reference searches gave comparator 6 at 140.6, 144.6 and 144.6 mV.
Every search of the outer comparators therefore carries a few mV of this history (up to 5 mV
in the sign-off runs below), and ``offset_trimmed_mv`` of one sample moves by about as much
from run to run (5.3 and 9.9 mV at typical for seed 1). The earlier bench started every step from an operating
point, with no history of kicks, and so measured a different and less representative state.

Most of this was not a history of decisions. The ladder's TAP3 buffer oscillated near 28 MHz,
and its output also sets the string source, so TAP3 and the tap step moved with the phase of
the oscillation at each search (see Design failures). The tables in this section and the next
were measured with that buffer. With the buffer compensated, what remains of the outer
comparators' movement follows the trim codes of the other comparators (see Outer comparators).

Sign-off runs
^^^^^^^^^^^^^

``signoff sim signoff/yelma.toml comparator -j 3 --corner typical,slow,fast --samples 20`` ran
the locked rows' 20 mismatch samples at each corner, three samples at a time, on the
schematic of the earlier flash, with 3u/0.13u input devices and the 38 fF ladder buffer
compensation (see Outer comparators for the present one). Sample 1 printed the same
figures as seed 1 outside sign-off at each corner. At
fast, sample 16 stopped with "timestep too small" at the bandgap's bipolar, 25 ns into its
sample run, so the bench now runs a search run once more with gear integration when that
happens (``sample_gear`` or ``reference_gear`` is then 1). The fast column comes from the
same command with ``--corner fast``, run again with that change. Its other 19 samples gave
exactly the figures of the first run, and sample 16 ran its sample run with gear.

=================================================  ===============  ===============  ===============
Figure                                             Typical          Slow             Fast
=================================================  ===============  ===============  ===============
``offset_trimmed_mv``, worst of 20 (sample)        17.63 (3)        16.81 (13)       14.66 (3)
comparator with the worst offset after trim        6                0                6
samples above 12 mV                                3, 11, 13        3, 11, 13, 17    3, 8, 9, 11, 13, 16
``offset_trimmed_mv``, median                      7.77             8.44             10.33
``offset_raw_mv``, worst of 20 (sample)            50.08 (14)       51.06 (14)       52.10 (14)
``offset_raw_mv``, median                          25.5             24.2             27.1
samples whose trimmed search was widened           3, 11            3, 11, 13        3, 11
CPU seconds a sample                               125 to 212       153 to 211       133 to 252
=================================================  ===============  ===============  ===============

The specification's 12 mV after trim is missed at every corner, in 3 to 6 of the 20 samples,
and samples 3, 11 and 13 miss it at all three. Of the thirteen misses, eleven belong to
comparator 0 or 6, at the outer references, and two to comparator 5 at fast. Comparators 0
and 6 also hold 13 of the 20 worst offsets after trim at typical. At the outer references the
trim at the shorted ladder leaves the gm imbalance (second review case N4), and the trim can
overshoot. In sample 3, comparator 6 sits 8.1 mV low at its reference at code 0, the trim at
zero input chose code +7, and it ends 17.6 mV high at typical. The outer thresholds also depend on the state of the rest of
the flash. In sample 11, comparator 0 keeps code 0, yet its threshold is 11.0 mV above the
mismatch-free one in the raw search and 16.0 mV above in the trimmed search at typical (10.2
and 15.1 mV at slow), where only the other six comparators' codes and the search's history
differ.

Outer comparators
^^^^^^^^^^^^^^^^^

The offsets after trim of the three samples that missed at every corner were taken apart at
typical, with the ladder buffer already compensated (the first change below). For the
worst comparator of each sample, the table gives its offset at the shorted ladder, where the
trim works, and at its own reference, each at code 0 and at the trim codes. The shorted-ladder
values come from scratch runs of the bench's search deck with SHORT asserted on the flash
alone and all seven windows around zero, against the mismatch-free centre threshold of
-1.6 mV. The others are the bench's own (``benches/comparator.py --corner typical --seed N``).

======================================  =========  =========  =========
Sample, comparator, trim code           3, 6, +7   11, 0, 0   13, 0, -1
======================================  =========  =========  =========
shorted ladder, code 0 (mV)             -24.4      0.0        +5.7
shorted ladder, trim codes (mV)         +1.5       0.0        +0.7
own reference, code 0 (mV)              -12.1      +11.0      -3.0
own reference, trim codes (mV)          +14.7      +16.0      -12.3
======================================  =========  =========  =========

The trim does its job at the shorted ladder. At the outer references the offset at code 0 moves
by +12.3, +11.0 and -8.7 mV from its value at the shorted ladder, and that is the largest part
of every miss. At comparator 6's threshold INP and REFP sit 75 mV above the common mode and
INN and REFN 75 mV below, so the high devices have more gm than the low ones and the four
threshold mismatches no longer weigh the same as at the trim. What comes back is
r (dVT(INP) + dVT(INN) - dVT(REFP) - dVT(REFN)), with r the relative gm change over 75 mV, and
the same with the other sign at comparator 0. It is a mismatch of the comparator's gain
against the taps between its two pairs, so it grows with the distance from the middle. In a
scratch run of one strongarm without mismatch, with a 10 mV source in series with one input
gate at a time, each gate moved the threshold by 9.6 to 10.5 mV at the centre and by 13.4 and
14.2 mV (high side) or 5.6 and 6.6 mV (low side) at comparator 6's references, so r is 0.38 for
3u/0.13u devices at typical. With 6.2 mV a device, the residue has a sigma of 4.7 mV at
comparators 0 and 6, and the worst of 40 such comparators is near 12 mV before anything else
is added. The latch counts for little here: 10 mV on the gate of a latch NMOS moved the
threshold by 4.5 mV at the centre and by 5.1 mV at both outer references, and on a latch PMOS
by 0.6 mV.

Two smaller parts come on top. The other comparators' trim codes move an outer threshold: in
sample 11, searches in one transient with the other six at code 0 and at their trim codes, twice
each, put comparator 0 at -135.5 and -130.6 mV, repeated within 0.01 mV, while at the shorted
ladder the same codes moved it by 0.03 mV. Most likely their drain nodes fall at different
rates with their trim capacitance, and the difference couples into the hold nodes and taps
while comparator 0 integrates. And the trim step at an outer reference is not the step at the
centre: in sample 13, code -1 moves comparator 0 by -10.0 mV at its reference and by -5.0 mV
at the shorted ladder.

Two changes were made, each screened on samples 3, 11 and 13 at typical
(``benches/comparator.py --corner typical --seed N``, schematic):

1. The ladder buffer's Miller capacitor went from 38 fF to 1 pF (see Design failures). It
   is a fix of an oscillating loop and is kept. ``offset_trimmed_mv`` went from 17.63, 15.98
   and 13.30 mV to 14.65, 15.99 and 12.30 mV. It does not touch the gm residue.
2. The four input devices went from 3u/0.13u to 4.5u/0.2u, with the kick dummies scaled to
   match (``kickw`` from 12.3u to 24.4u). The area is 2.3 times larger, so a device's
   mismatch falls to 4.1 mV, and the longer device changes its gm less over 75 mV (r = 0.30
   in the same scratch run, made with a 12u tail), so the residue's sigma falls from 4.7 to
   2.5 mV. The mismatch draws change with the device sizes, so the screen samples are no
   longer the worst ones. With ``kickw`` at 28.4u (the area ratio) the LSB fell to 46.9 mV
   in ``thresholds.sp``, and 24.4u brought it back to 50.15 mV at typical and 50.56 mV at
   fast. The screen at 28.4u gave 4.45, 14.93 and 8.29 mV. The 20 samples at 24.4u missed
   (below), so the change was taken out again (see Design failures).

``signoff sim signoff/yelma.toml comparator --corner typical --samples 20 -j 3``, with the bench
entry added to the configuration for the run and not committed, schematic:

=================================================  ===============  ===============  ===============
Figure at typical                                  Earlier flash    Change 1         Changes 1 and 2
=================================================  ===============  ===============  ===============
``offset_trimmed_mv``, worst of 20 (sample)        17.63 (3)        15.99 (11)       17.06 (11)
comparator with the worst offset after trim        6                0                6
samples above 12 mV                                3, 11, 13        3, 11, 13        9, 11
``offset_trimmed_mv``, median                      7.77             7.67             8.00
``offset_raw_mv``, worst of 20 (sample)            50.08 (14)       50.08 (14)       38.91 (12)
``offset_raw_mv``, median                          25.5             25.2             24.7
CPU seconds a sample                               125 to 212       125 to 306       129 to 498
=================================================  ===============  ===============  ===============

With the buffer compensated, the misses at typical are in the same three samples, at 14.65,
15.99 and 12.30 mV, and comparators 0 and 6 hold 8 of the 20 worst offsets after trim (13
before). Sample 6 ran its sample run with gear at typical. The earlier column is the run in
Sign-off runs. The 20 samples were not run again at slow and fast. Samples 3, 11 and 13 alone
(``benches/comparator.py --corner C --seed N``) gave 14.39, 16.07 and 13.51 mV at slow and
13.60, 17.10 and 12.16 mV at fast, so at fast sample 11 is now above the earlier flash's worst
of 20 (14.66 mV), and the compensated buffer is not a gain at every corner.

``benches/blocks.py --corner typical --no-model`` on the present flash gave
``ladder_lsb_in_place_mv`` = 59.25 mV (54.35 mV in the CI run of that time, with the oscillating
buffer), ``ladder_lsb_mv`` = 51.24 mV, a threshold gain of 1.012 and a trim in place of
-109.4 and +76.3 mV with a mean step of 2.95 mV (-100.9, +76.2 and 2.81 mV before). The LSB
in place follows the held common mode against TAP3, which the slower buffer leaves near its
operating point through the whole search (design note on the blocks bench, LSB of the flash in
place).

Design failures
---------------

The first SR latch had the NMOS gated by the latch node on top of the stack. Its gate
capacitance then depended on the stored state, and the threshold moved by 4.6 mV towards
the last decision. With that NMOS next to VSS the hysteresis went away.

Leaving out the drain-node resets cut the power by a third and sped up the decision, but
the drain nodes then start near 0.64 V, where the trim capacitors are barely inverted.
The trim range fell to about 22 mV, so the resets went back in.

The first trim units had their source and drain on the trim bit. Switched off, such a unit
keeps its gate-to-substrate depletion capacitance, so the imbalance saturates: 0.25u, 0.34u
and 0.5u units gave -43, -47 and -49 mV at code -32 at slow, short of 60 mV. Units whose
channel side is switched to ground and floats when off reach -64 mV with 0.27u. A PMOS that
tied an off unit's channel side to its drain node, to remove the floating node, loaded the
drain node with its own channel and reversed the trim. Small NMOS current sources from the
drain nodes to the tail, as a current trim, added more capacitance than current and also
reversed it.

Trim pairs on the comparator's tail were tried in place of the capacitors, so that the step
would be a width ratio times the tap step. Each trim device kept its drain on one drain node,
and PMOS switches moved its gate between TAP1 and TAP5, which reached each strongarm on five
more pins. With 20 units of 0.34u/0.13u the threshold moved by the code times about a tenth of
the tap step, and a device's threshold mismatch stayed a fixed part of the offset.
``adc_trim.sp`` gave a mean step of 2.21, 2.42 and 2.63 mV at slow, typical and fast and a
range of -70.6 to +68.4 mV at slow and -84.1 to +81.7 mV at fast. On the way, 0.15u units
carried 1.3 to 2.0 times the current per width of the input devices' 1.5u fingers from slow to
fast, and without 20 fF of cap_cmim a unit on the switched gates the large bits lost half their
weight to their own kick. The faster evaluation also raised the memory of the last decision to
6.1, 3.0 and 9.4 mV, which two inverters between each latch node and the SR latch removed at
typical and fast.

In place the trim pairs fell short. ``benches/blocks.py --corner C --no-model`` gave about -58
and +60 mV at typical, -49 and +36 mV at slow and -80 and +88 mV at fast, read off the drain
imbalance between its 30 mV levels, against -78.2 and +49.5 mV at slow for the capacitor trim.
The step in place thus moved by a factor of about 2 from slow to fast. In the blocks bench the
comparator clock CKC rises in 213, 158 and 119 ps (10 to 90 %) at slow, typical and fast,
against about 30 ps in the block decks, so the comparators integrate while their tail is still
turning on. We think that a 0.34u unit is then weaker against the 1.5u fingers than at full
current, and matching the fingers (below) recovered part of the range. The trim pairs also lowered the flash's LSB to 49.0, 49.3 and 51.0 mV (``thresholds.sp``), made
the decisions 13 to 35 ps slower and would have added about 1000 MOS devices to the lane, so
the capacitor trim stays. With the input devices also built from 0.34u fingers (3.06u, nine
fingers), so that every trim unit matches a finger of the input pairs, the same bench at slow
gave about -62 and +48 mV, still short of +60 mV, and ``adc_trim.sp`` was not run on that
version. In place at slow, every trim tried so far also leaves the code-0 threshold 7 to 14 mV
above the middle of the two end codes.

Larger input pairs (4.5u/0.2u in place of 3u/0.13u, with the kick dummies at 24.4u) were
tried against the offset after trim at the outer comparators (see Outer comparators). They left
17.06 mV at typical in sample 11 and 15.86 mV in sample 9, against 17.63 mV before. The median
raw offset only fell from 25.5 to 24.7 mV, so the pairs' threshold mismatch is not the main
part of the raw offset, and the residue at the outer references was not the only large part.
In sample 11, with the dummies at 28.4u, the trim left comparator 6 at -6.1 mV at the shorted
ladder (code +1 where about +3 would have nulled it), and its own reference added -8.6 mV. The
larger pairs also raised the memory of the last decision from 2.7 to 4.0 mV, the supply from
46.4 to 54.9 uA and the common-mode kick of one comparator from -20.8 to -36.9 mV at typical
(``adc_trim.sp``), and doubled the gate area of pairs and dummies on the hold nodes and of the
dummies on CKC, beyond the estimated loads of the track-and-hold decks. The pairs went back to
3u/0.13u and the dummies to 12.3u.

Fixed 11 fF kick capacitors from CLK to the hold nodes gave a threshold gain of 0.96 to
1.07 over the corners. The MOS dummies bring it within 0.3 % of 1 at every corner.

The first ladder copied IBIAS into a PMOS source and an NMOS sink with plain l=1u mirrors.
The source ran 8 % above the sink, and the tap step moved by 4 % over the corners with the
mirrors' drain voltages. The cascoded sink and the source sharing the buffer's output stage
hold the step within 0.4 %.

A one-stage buffer on TAP3 left 3 to 8 mV between TAP3 and the replica, because its balanced
output level follows the supply and not its load. The two-stage buffer leaves 0.3 mV.

The two-stage buffer first had a 38 fF Miller capacitor. Its output node bx carries about
0.6 pF of gates (the output device and the string source), so the second pole sat a few MHz
up, far below the loop's unity-gain frequency, and the loop oscillated near 28 MHz. After a
kick it never settled, and the release from SHORT ended in a limit cycle: in
``ladder_settle.sp`` at typical, TAP3 swung by 121 mV peak to peak around the replica and the
tap step between 21.7 and 29.3 mV, 80 to 120 ns after a kick. The static figures of
``adc_ladder.sp`` come from an operating point and did not show it, and its release time of
52 ns read a crossing of the oscillation. In the comparator bench the flash's kicks kept it
going at a smaller amplitude. A scratch run of the bench's search deck without mismatch, with
the levels held in blocks of twelve cycles, showed TAP3 swinging from -1.5 to +4.5 mV around
the replica and TAP6 - TAP0 by 2.3 mV with a period of about 21 comparator cycles, whatever the
levels. With 1 pF the loop settles after one undershoot, and the same run held TAP3 and
TAP6 - TAP0 within 0.1 mV once settled. Part of what Seed 1 against the earlier bench calls the
history of the outer thresholds was this oscillation.

Benches that fed IBIAS from an ideal 50 uA source or from the first, VDD-referred bias block
moved the ladder step with the corner. The decks use the bias block.

The first comparator bench searched the thresholds through the CTLE. Its output swing ends
near +-200 mV, so comparator 0's search never left the low edge of its window. The searches
now drive the CTLE outputs directly with the CTLE switched off. The first version also ran
the trim and the searches in one ngspice run, and Icarus hung in the second transient; the
trim now has a run of its own.

The comparator bench stopped with "Too few parameters for subcircuit rx_term" once the
termination had gained its PRECHARGE pin. The bench now ties PRECHARGE low, since its
operating point has the pads settled. A first stepped search read the decisions 100 ps into
the next cycle, and at slow a decision near its threshold was still at 0.37 V there. They are
now read 600 ps into the next cycle. A search that left finished comparators out of its rounds
changed the levels that the others saw before their trials, and the outer thresholds moved by
up to 3 mV. Every round now holds all seven trials.

The first searches on the real slice took each threshold from the drain imbalance, read as
the drains' common mode fell through 0.35 of the supply, as the blocks bench does. Its zero
lay 3 to 4 mV above the decisions' threshold at comparators 0 to 2 of the mismatch-free flash
at typical (comparator 0 decided 1 at -151.2 mV with +3.9 mV of imbalance), and it moved with
the level at which it was read: -143.5, -147.6 and -151.3 mV at 0.5, 0.35 and 0.2 of the
supply, while the decisions changed between -151.9 and -154.8 mV. The latch nodes' imbalance
came closer but not close enough, since with mismatch comparator 4 of typical seed 1 decided
1 with +5.1 mV of it. The thresholds now come from the decisions alone, and the imbalance only
places the trials.

The held value of a trial misses the level asked for by about a millivolt near the outer
thresholds, by an amount that moves with the level and the search's history. A search that
kept its brackets in held values asked for the middle of a 2.2 mV bracket at slow and got a
held value below the bracket's 0, four rounds in a row, and comparator 0 was not found after
seven rounds (``benches/comparator.py --corner slow --seed 1 --extracted``). The brackets are
now kept and halved in the levels asked for, as the bisection does, and only the threshold is
taken from the held values.

A check that failed a trial whose latch imbalance had the wrong sign for its decision by more
than 0.5 mV, and then 2 mV, stopped the first runs at typical and fast, because near a
threshold the imbalance is not bound to the decision. It now allows 20 mV, which a comparator
shows about 10 mV from its threshold, so a reversed imbalance still fails.

Open points
-----------

The replica is the CTLE output midpoint without the track-and-hold's pedestal. The slices'
pedestal compensation is a fixed capacitor, and their held common mode sits about 19 mV high
at slow and 20 mV low at fast against their input (design note on the track-and-hold). The
comparators' gain against the taps moves by about 0.3 % for every mV between the held and
the tap common mode, so in the lane that would move the LSB by about 6 % at slow and fast.
Either the slices' pedestal compensation must follow the corner (a MOS dummy, as in the
flash), or the replica needs its own scaled switch, driver and compensation clocked with the
slice, which would make ``adc_ladder`` depend on the track-and-hold's inner cells.

The trim step at fast is above 3 mV (see Trim), and in place the range at slow ends at
+49.5 mV (``benches/blocks.py --corner slow --no-model``, which gives a step of 2.81, 2.03 and
3.83 mV and a range of -100.9 and +76.2, -78.2 and +49.5, and -134.9 and +106.4 mV at typical,
slow and fast). The block decks clock the comparator with a 30 ps edge, while in the blocks
bench CKC rises in 119 to 213 ps, so ``adc_trim.sp`` does not show the trim as the lane uses
it. A trim pair with more range on units of the input devices' own finger width (see Design
failures), a faster comparator clock, a common mode that does not follow VDD, or a seventh trim
bit could close it.

Behind th_quad the offset after trim misses the specification's 12 mV by more than with the
bench switch, at inner comparators as well as outer ones (see Results on the real slice).
Comparator 3 sees the same references in the trim and at its own reference, yet after trim it
sits 1.9 to 21.4 mV below its mismatch-free threshold in the samples run, so the trim
condition differs from operation in more than the ladder. The cause is not known yet. One
candidate is the hold pair: with SHORT asserted, RESET shorts it through every evaluation, so
the comparators' kick onto the hold nodes, and the mismatch of the kick dummies on them,
cannot move the input while a comparator integrates, while in operation the hold nodes float
on about 100 fF. The bench switch's trim shorted its hold pair as well, though, so what
th_quad adds (its pedestal compensation, its RESET timing, CKC0's slower edge) must enter too.
A trim with the input shorted but the hold pair released once the switch is off would test
the first candidate, and would need a change to th_quad's RESET logic.

With the bench switch, the offset after trim missed the specification's 12 mV as well (see
Outer comparators). Its largest part there was the gain mismatch between the two pairs at the
outer references, about 0.38 of their summed threshold mismatch, which the trim at the
shorted ladder cannot see. Larger pairs did not close it (see Design failures). A trim at each comparator's own reference would take the
residue out, but the lane has no way to drive its input to each reference in turn. Input
devices whose gm changes less over 75 mV (source degeneration, for example) would shrink it,
at the cost of a larger trim step.

The other comparators' trim codes move an outer threshold by up to 5 mV at its reference, and
the trim does not see it (comparator 0 of sample 11 moved by 5.0 mV at its reference and by
0.03 mV at the shorted ladder).

After the release from SHORT, TAP3 settles within 0.5 mV in 63, 85 and 63 ns at typical, slow
and fast (``ladder_settle.sp``), and the lane's decisions in that time see taps that are still
moving.

The comparator bench costs 515 to 772 CPU seconds a sample behind the extracted th_quad against
the plan's 60 (see Cost), so its 60 samples would take about 650 CPU minutes, more than the
CI's whole budget of 300.

At ss, 1.14 V and 0 C, one of the crossed corners, the comparator makes no decision at 0.6 V
input common mode within the 550 ps clock-high phase of ``adc_trim.sp``. It decides from
about 0.64 V up (591 ps falling at 0.64 V, 506 ps at 0.684 V), and the lane's held common mode
there is about 0.69 V (design note on the crossed corners). Reaching 0.6 V needs a change to
the input pair or tail.
