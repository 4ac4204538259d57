Blocks bench
============

The ``blocks`` bench (``benches/blocks.py``) measures the analog blocks at one corner and
writes what it measured as the model's parameter file (``model/params_format.md``). It is a
command bench: every run builds its own decks from ``$SIGNOFF_HEADER`` and
``$SIGNOFF_NETLIST`` (or, outside signoff, from the kit's corner sections and ``circuits/``),
runs them one after another in its own run folder and reads their results. It shares no
result with another bench. Every block runs with the real bias block and loaded by its real
next stage, and in the transient runs every input comes from a bench source with a 50 ohm
source resistance and real edges. Only the lone comparator's noise run drives its inputs from
ideal sources, since its input-referred noise must not carry a source's own.

Runs
----

The bench makes ten ngspice runs, one after another, in the order of the table.

=====================  ========================================================================
Run                    What it does
=====================  ========================================================================
``dc``                 Operating point and DC sweeps at the pads with every slice holding:
                       CTLE offset, output common mode and DC gain, as in ``frontend_dc.sp``,
                       the CTLE's large-signal transfer and the tap step of flash 0.
``clock``              Both interpolators with the bias block, the clock buffer and th_quad,
                       with the bench clocks (CML levels, 60 ps edges, CKIP rising at 0) and a
                       460 MHz sine of 600 mVppd at the pads. The code runs through every
                       16th code. Codes 0 and 16 are held for 5 and 4.5 periods, the others
                       for 1.5. Slice 0 carries its flash.
``thresholds_coarse``  Flash 0 behind slice 0, the CTLE and the bias block, slice 0 clocked from
                       the bench. One pad level a period, placed from the CTLE's DC transfer so
                       that the held values fall half way between the expected thresholds,
                       0.9 times two tap steps apart.
``thresholds_fine``    The same, at each coarse estimate 2 mV either side, then comparator 3
                       at trim codes -32 and 31 at five levels 30 mV apart.
``pulse``              PRBS7 from the bench driver (800 mVppd, 60 ps tanh edges) through the
                       channel, pads, termination and CTLE into the real th_quad, all four
                       slices clocked from the bench at 640 MHz and every flash deciding. The
                       slices sample 300 ps into a UI. The pulse response is fitted from the
                       CTLE output (see below), times the hold gain of the threshold runs, on a
                       grid of UI/128 (3.05 ps) from 5 UI before its peak over 20 UI. Both ends
                       must be within 2 % of the peak. The CTLE gain at 1.28 GHz comes from one
                       DFT bin of the CTLE's fitted pulse against the pads' one.
``noise``              ``.noise`` (Sparse, never KLU) of slice 0's hold node with slices 0 and 1
                       tracking at their operating point, and of stage 1 of the clock buffer's
                       phase 0 with the bench clocks held at the I crossing.
``comparator_clock``   A lone comparator with bench inputs at the held common mode: a DC sweep
``comparator_noise``   of its clock to find the operating point, then its ``.noise``.
``short``              PRBS7 at the pads (no channel, so the full swing) with TRIM and SHORT
                       asserted, slices 0 and 1 sampling with their flashes deciding.
=====================  ========================================================================

How the figures are taken
-------------------------

The sampling instant of slice k at code c is the sum of three delays, all against the I
clock's zero crossing at the interpolator pins. The interpolator's own crossing (IOP, QOP,
ION or QON against its partner) is measured at every 16th code and interpolated linearly in
between. The clock buffer's delay from that crossing to CKk falling is measured at codes 0
and 16 only, after the buffer has settled, and is taken linear in the code's distance from a
quadrant boundary. The buffer settles slowly after a code step of 16: its AC-coupled input
moves its trip point for about three periods, and at 1.5 periods a code the buffer delay
still moved by up to 50 ps. In the lane the code moves by one step at most every four words,
so the settled delay is the one that counts. Last comes th_quad's delay from CKk falling to
the instant at which its held value is taken from the CTLE output. We take it on slice 0,
which carries its flash in the clock run, as the delay that makes the held values (read just
before the comparator clock) the best straight-line fit of the CTLE output, and the slope of
that fit in the threshold runs is the hold gain.

The pulse response is taken at the CTLE output and not at a hold node, and with every slice
sampling. A slice that starts to track again puts its hold capacitors on the CTLE output, and
the charge they share moves that node by a share of its own recent value. In the lane at
slow the cursor after the main one was 2.9 mV, against 10.8 mV in a fit from the same pattern
with slices 0 and 1 tracking without a break. The CTLE also compresses when a lone symbol starts from a
long run at full swing, so the pulse comes from a pattern. For every offset on the UI/128 grid,
the CTLE output one offset after each symbol's launch is fitted by least squares with a
constant and the cursors 8 to 29 UI after launch, over symbols 32 to 103 of the pattern
(``pulse_from_prbs``). The charge sharing follows the clock, so the fitted pulse is exact
where the slices sample in the pulse run and close to it within a fraction of a UI. That run
samples 300 ps into a UI, near where the phase loop locks at every corner (the lane locked
289 to 325 ps into a UI).

In a check against the lane's own held values at slow (interpolator code 17, ``benches/lane.py
--corner slow``), the cursors of the fitted CTLE pulse at the lane's sampling phase matched a
least-squares fit of the held values to 0.7 mV rms, and the lone pulse at slice 0's tracking
hold node missed them by 4.2 mV rms. At typical (code 7) the figures were 1.2 and 4.1 mV.

The thresholds are the held differential voltage just before the comparator clock rises at
which a comparator's decision changes. A period far below every threshold goes ahead of every
search segment, and the levels of a segment rise, so every threshold is approached with the
comparator's last decision at 0. A comparator's threshold moves by about 2 mV with its last
decision (see the flash ADC note), and we did not want the search order in the result. Within
the last bracket the threshold is where the drain imbalance of the comparator at 0.35 VDD of
drain common mode crosses zero, or the middle of the bracket if the imbalance does not
straddle zero there. The drain imbalance earlier in the evaluation, at 0.7 VDD, is not a
usable measure of the threshold: the hold node loses about 20 % of its differential voltage to
kickback during the evaluation, and the early imbalance put the zero of comparators 2 and 4
some 5 mV inside their true thresholds.

Where the project has the flash's own thresholds deck (``benches/blocks/thresholds.sp``), the
bench runs it too, with the corner's header and netlist in place of its include lines, and its
seven thresholds and LSB go to the parameter file and to ``ladder_lsb_mv``. The thresholds of
the flash in place then print as ``ladder_lsb_in_place_mv``, and the trim and the integration
time still come from the bench's own runs. In a development run at typical with the repaired
flash, that deck added about 180 CPU seconds.

Hold noise is the ``.noise`` output at slice 0's hold node, integrated from 1 MHz to 100 GHz.
At the DC operating point the boost capacitor carries no charge, so the switch gate sits at
about VDD and not VDD above the signal. The switch resistance is higher than in the lane, but
the sampled noise is close to kT/C, which does not depend on it.

A StrongARM has no DC operating point in its evaluation, so the comparator's noise comes from
an operating point that stands for its start: the highest clock level at which the reset
devices still hold the drain nodes above VDD/2. There the tail conducts and the latch has not
taken over. Its input-referred noise is integrated from 1 MHz to 1/(2T), the noise bandwidth
of an integration over T, with T the median time from the comparator clock to the drain
common mode at 0.35 VDD in the threshold runs. The tail conducts less at that operating point
than in the evaluation, so the figure is on the high side.

Clock jitter is the ``.noise`` output of the clock buffer's first stage at its trip point,
integrated from 1 MHz to 100 GHz, divided by that stage's slew at its trip point on the rising
edges at the settled code 0 of the clock run. The interpolators' and the first stage's noise
is in it, the later stages' own noise is not.

Parameter file
--------------

The bench writes ``params.json`` in its run folder, in the format of ``model/params_format.md``,
and the model reader checks it before the bench prints its figures. ``make model-params``
runs the bench outside signoff at typical, slow and fast with ``--refresh`` and writes
``model/params/<corner>.json``, whose ``run`` key is the command. The file is made of fixed
decks with fixed seeds and rounded figures, so it can be made again exactly.

The lane bench and the logic bench read the committed file of their corner and never run
this bench themselves. Every run of this bench therefore compares its own measurement with
the committed file, key by key, and fails when the file is missing, does not pass the model
reader, or differs. Each number may differ by one step in the last decimal that the file
keeps (``DIGITS`` in the bench), since a value on a rounding boundary can round either way.
Strings must be equal, and the ``run`` key is left out. The bench prints every figure first,
then names the keys that differ with their worst value, the file, and ``make model-params``
as the way to write it again, and exits non-zero. Since CI runs this bench at every corner,
a passing run proves that the lane's parameters are this commit's measurement.

Some keys rest on fewer measurements than the format allows. The thresholds of flash 0 are
given to all four slices, the trim is straight from each end of comparator 3's range to code
0, the short residue of slices 0 and 1 is given to slices 2 and 3 as well, and since the
mismatch-free comparators have no offset of their own, every comparator carries the
threshold of comparator 3 (both references on one tap) as its offset. The file's ``notes``
key says the same.

After the parameter file, the bench runs the logic's bring-up on the model with it (rx_top in
Verilator, as the lane bench does) and prints ``powerup_us``, the time from reset to
``link_up`` at 6.25 ns a word. ``--no-model`` leaves the bring-up out. ``scan_margin_ui``
needs the eye scope and is not printed yet.

Results
-------

Figures from the blocks bench inside ``benches/lane.py --corner CORNER --rundir RUN``, which
then called ``benches/blocks.py --corner CORNER --params ... --no-model``, on the schematic with
the bandgap bias, the ladder between its source and sink currents and the kick dummies, the three
corners side by side with other simulations on the machine. ``powerup_us`` comes from
``make model-params``, whose parameter files are the same to the last digit.
``signoff sim signoff/yelma.toml blocks --corner typical`` printed the typical column again,
found the committed file equal to its measurement (equal in every key but ``run``), and took
925 CPU seconds.

==================================================  =========  =========  =========
Figure                                              Typical    Slow       Fast
==================================================  =========  =========  =========
Main cursor of the held value (mV)                  97.1       108.1      97.3
Pre and post cursor (mV)                            0.6, 27.4  1.4, 23.4  10.5, 1.2
CTLE DC gain (dB)                                   -7.28      -7.86      -7.16
CTLE gain at 1.28 GHz over DC gain, real load (dB)  7.57       7.35       7.58
CTLE output common mode (V)                         0.723      0.681      0.763
th_quad delay from CKk falling to the sample (ps)   155        218        116
CKk falling in the pulse run, into a UI (ps)        145        82         184
Clock buffer delay, interpolator to CKk (ps)        279        464        141
Slice spacing at code 0 (ps)                        389-393    388-398    390-391
Thresholds t0 .. t6 (mV), ``thresholds.sp``         -152.9,    -150.8,    -156.1,
                                                    -102.7,    -101.4,    -104.1,
                                                    -52.3,     -51.2,     -53.4,
                                                    -1.5,      -0.8,      -2.2,
                                                    49.8,      50.0,      49.4,
                                                    101.4,     100.8,     104.7,
                                                    151.9      152.1      153.1
``ladder_lsb_mv``, limit 47.5 to 52.5               50.78      50.49      51.54
LSB of the flash in place (mV)                      54.35      56.66      57.69
Ladder tap step (mV)                                25.32      25.32      25.34
Threshold gain, LSB over two tap steps              1.003      0.997      1.017
Trim at codes -32 and 31, comparator 3 (mV)         -100.9,    -77.2,     -134.9,
                                                    76.2       49.2       106.4
Trim step, mean (mV)                                2.81       2.01       3.83
``noise_mv`` (mV rms)                               1.04       1.20       0.99
``rj_ps`` (ps rms)                                  1.62       2.65       1.21
Supply current (uA): termination, bias, CTLE        40,        34,        47,
                                                    346,       313,       384,
                                                    4712       4079       5433
Supply current (uA): th_quad, one flash,            1976,      1755,      2150,
interpolators, clock buffer                         378,       353,       419,
                                                    2899,      2531,      3364,
                                                    456        383        587
``powerup_us``, model with the logic (us)           18.47      20.07      20.87
CPU seconds                                         902        686        1240
==================================================  =========  =========  =========

The LSB now meets the specification's 50 mV within 5 % at every corner, where the flash before
the bandgap bias gave 40.5, 36.4 and 48.5 mV. The trim misses the review's +-60 mV at slow
(+49.2 mV) and its 3 mV step at fast (3.83 mV), because the capacitive trim's gain follows the
comparator's integration. The logic's bring-up on the model reaches ``link_up`` after 3211 words
(20.07 us) at slow (``powerup_us``, stretch goal 20 us), of which 1920 words are the common-mode
wait.

The ladder's TAP3 buffer was later compensated with 1 pF, because the earlier 38 fF left its
loop oscillating near 28 MHz (design note on the flash). ``make model-params`` on that ladder
gave an LSB of 51.24, 50.65 and 51.76 mV, a threshold gain of 1.012, 1.000 and 1.021, an LSB in
place of 59.25, 59.02 and 59.41 mV, and a trim in place from -109.4 to +76.3, -92.5 to +76.3 and
-136.0 to +119.8 mV in mean steps of 2.95, 2.68 and 4.06 mV at typical, slow and fast. The
cursors, noise and jitter moved by less than 1 %. With the logic's tap choice, which adds 240
words to the bring-up, ``powerup_us`` became 19.99, 21.59 and 22.39 us. Those runs wrote the
committed parameter files, and the README's blocks table gives their figures.

Since th_quad is drawn, ``make model-params`` runs the bench on its extraction
(``benches/blocks.py --corner C --rundir build/runs/blocks/C --refresh --extracted``, the three
corners side by side), as sign-off does, and those runs wrote the committed parameter files.
The drawn input bus and hold-node wire load the CTLE further. Its gain at 1.28 GHz over its DC
gain falls to 6.84, 7.36 and 6.59 dB at typical, slow and fast, the main cursor of the held value
to 95.5, 101.1 and 85.0 mV and the hold gain to 0.988, 0.943 and 0.992, and th_quad's delay
to the sample grows to 160, 229 and 117 ps. The LSB (51.24, 50.65 and 51.76 mV) and the
thresholds are taken on ``thresholds.sp`` and do not move. In place the LSB is 58.89, 57.45 and
58.10 mV, and the trim reaches -109.3 to +91.6, -79.0 to +77.4 and -133.5 to +117.7 mV in mean
steps of 3.19, 2.48 and 3.99 mV. ``noise_mv`` is 1.04, 1.20 and 0.99 mV, ``rj_ps`` 1.62, 2.64
and 1.25 ps, and ``powerup_us`` 19.99, 22.39 and 22.39 us. The bench took 1207, 1043 and 1630
CPU seconds.

The thresholds of the flash in place, searched with one level a period in the bench's own runs,
depend on the history of the held input. A large step ahead of a segment moves the held common
mode, which the outer comparators follow. With one coarse level beyond each outer threshold the
in-place LSB is 54 to 58 mV, against 50.0 mV at typical with eight coarse levels in a
development run, and the inner thresholds agree with the deck within a few millivolts. The
parameter file therefore takes the thresholds from ``thresholds.sp``, which approaches each
threshold from its own reference, and the in-place figure stays a check of the flash in its
slice.

The currents come from the run that uses each block in its lane configuration: pads,
termination, bias and CTLE from the pulse run, th_quad, the interpolators and the clock buffer
from the clock run (four slices clocked, one flash), and the flash from the threshold runs
(one flash clocked at 640 MHz).

LSB of the flash in place
-------------------------

At typical the bench's own search of flash 0 behind th_quad gives an LSB of 59.25 mV, where
``thresholds.sp`` gives 51.24 mV. The slow comparator clock explains little of it. The search
runs at a held common mode that the ladder has not caught up with, and the comparators' gain
against the taps follows the difference between the held and the tap common mode. Once the
ladder has settled under the clocked slice, the inner thresholds agree with the deck within 1 %.

Both common modes carry the history of the search. Every threshold run starts from an
operating point at its first, lowest level. Near zero input the CTLE's output common mode at
the sampling instant is then 0.692 V in the coarse run and 0.700 V in the fine run, against
0.722 V after 100 ns at zero input with the same slice clocked. We did not find which node
holds that memory. The ladder's replica is the midpoint of the CTLE outputs through 100 kohm a
side onto 0.26 pF (13 ns), and the compensated TAP3 buffer takes 34 to 63 ns to settle, so
during the 18 ns coarse run TAP3 only falls from 0.755 V (the operating point) to 0.742 V. The
held common mode just before CKC rises is 0.686 V near zero input and 0.736 V at -246 mV,
because the CTLE's output common mode also rises with its swing. It therefore sits 67 mV below
TAP3 at the inner levels and 19 mV below at the outermost one, where ``thresholds.sp`` keeps it
within 3.9 mV. With a lower common mode the signal pair takes a smaller share of the tail
current than the reference pair, so a larger signal is needed to balance them. The inner
comparators see the largest offset and spread most, with (t4 - t2) / 2 at 66.75 mV in place
against 50.88 mV in the deck.

The runs below were made at typical on the schematic. The first is
``benches/blocks.py --corner typical --rundir RUN --no-model``, which printed
``ladder_lsb_in_place_mv`` = 59.253 and ``ladder_lsb_mv`` = 51.236 and found the committed
parameter file equal. The deck rows are copies of ``thresholds.sp`` with one line changed, run
with ``python -m yelma.run_deck COPY --corner typical``. The other rows run the bench's own
threshold decks again with the ladder taps saved, once with an ``.ic`` line that starts the
ladder's replica node at 0.686 V and once after 64 periods (100 ns) at zero input with slice 0
clocked, and one row analyses the bench's runs again. None of these copies is committed. The
offset is the held minus the TAP3 common mode just before the comparator clock, at the levels
next to the inner thresholds.

=====================================================  ==========  ==================
Run                                                    LSB (mV)    Held minus TAP3
=====================================================  ==========  ==================
``thresholds.sp``, clock edges of 37.5 ps              51.24       -3.9 mV worst
Deck, clock edges of 150 ps                            51.50       -2.4 mV worst
Deck, clock edges of 200 ps                            51.78       -2.4 mV worst
Deck, replica 15 mV below the held common mode         47.33       +15.4 mV worst
Deck, replica 30 mV above the held common mode         59.04       -33.9 mV worst
Deck, replica 60 mV above the held common mode         no result   comparator 0 below
                                                                   -190 mV
Bench search in place                                  59.25       -39 to -49 mV
Same runs, held value read before CKC rises            57.05
Bench search, replica node started at 0.686 V          45.79       +12 to +17 mV
Bench search after 100 ns at zero input                53.01       -1.2 to +0.2 mV
=====================================================  ==========  ==================

In the edge rows the comparator clock's ramp was slowed with its fall kept at the same
instant, and CKC in place rises in 145 to 147 ps (10 to 90 %) in these runs, so the edge adds
0.5 to 1 %. The replica rows give the sensitivity, about 0.5 % of LSB for every millivolt
that the held common mode sits below the taps and 0.4 % a millivolt above them, nearly the
same for every comparator. A 60 mV offset put comparator 0 outside the deck's +-40 mV window.

The bench reads the held value 10 ps before CKC crosses VDD/2. By then the kick dummies have
given back their channel charge, which raises the held difference by 3.9 % over the coarse
levels, while the deck reads the held value before its clock edge starts. Read 20 ps before CKC
leaves 0.06 V, the same runs give 57.05 mV. Note that the hold gain of the parameter file is
taken at the bench's late instant, while its thresholds come from the deck, so the model's held
values stand about 3.9 % larger against the thresholds than the comparators see them.

After 100 ns at zero input the held common mode settles at 0.7147 V and TAP3 at 0.7141 V. The
offset at the inner levels is then -1.2 to +0.2 mV, and (t4 - t2) / 2 is 50.37 mV against 50.88
mV in the deck. The outer levels still see the held common mode 6 to 18 mV above TAP3, from the
CTLE's rise with swing, and their thresholds move with the search's history. The coarse run
alone put t0 and t6 at -143.7 and 148.5 mV, while in the fine run both fine levels of comparator
0 fell on one side, and the search then took -157.2 and 160.9 mV from the coarse bracket. That
LSB of 53.01 mV therefore rests on the outer thresholds and is not a settled figure either. The
run with the replica node started at 0.686 V shows the same sensitivity from the other side. Its
coarse run kept the offset within -4.4 and +3.0 mV, but in its fine run the CTLE's common mode
near zero input was 0.712 V, the held common mode rose 12 to 17 mV above TAP3, and the search
gave 45.79 mV. That the LSB in place rose from 54.35 to 59.25 mV when the buffer was compensated
fits the same cause, because the faster (oscillating) loop let TAP3 follow the replica node
within the search. This was not run again.

The pulse run shows what the lane's slices see. With the taps saved, four slices clocked and
PRBS7 through the channel, the CTLE's mean output common mode is 0.686 to 0.687 V from 4 ns on,
below the single slice's 0.713 V because four slices draw their track charge, and the held
common mode before CKC is 0.678 to 0.682 V. TAP3 falls from 0.7225 V to 0.6918 V at the end of
the run (40 ns) and is still falling, so the offset goes from -38 mV to -11 mV. Once settled,
TAP3 would sit near the replica node's 0.687 V, some 6 to 8 mV above the held common mode at
small inputs, worth 3 to 4 % of LSB. At +-160 mV held the CTLE's common mode is about 20 mV
higher than at zero, which would lower the outer comparators' gain by about 8 %. Both are
estimates from the sensitivity above and not a measurement of the lane.

The in-place figure is therefore not the flash's LSB in the lane. The bench's search must let
the ladder and the front end settle under the slice's own clocking before it searches (about
100 ns, several times the present run), read the held value before CKC leaves its low level,
and print the held-to-TAP3 offset with the LSB. In the design, the replica must follow the held
common mode rather than the CTLE's mean output. A replica slice with its own switch, pedestal
compensation and clock, as proposed in the flash ADC note, would carry the pedestal and the
track charge, and a CTLE output common mode that stays flat with swing would keep the outer
comparators at the inner ones' gain. Kick dummies on a clock with the same edge or a stronger
CKC driver would not help, since the edge accounts for 1 % at most.

CPU time
--------

The decks of a corner are independent ngspice runs, and for a while the bench started each one
as soon as the figures that it needs were measured, four at a time. At typical on its own
(``benches/blocks.py --corner typical --extracted``) that took 7 min 57 s of wall time and
1077 CPU seconds, against about 20 minutes one run after another, with the same parameter
file. In a whole CI run, though, with the two sign-off configurations also side by side and
two more simulations on the machine, every ngspice run got about a third of a core, the fast
corner's chain of DC run, threshold searches and noise runs took 44.5 minutes, and the bench
passed its 45-minute time-out in the bring-up on the model. The CI run took 67 minutes and 288
CPU minutes against 42 and 229 the run before. A chain of dependent decks gains nothing on a
machine that is already full, so ``make test`` runs the configurations one after another
again, and the bench runs two chains of about equal length side by side: the clock run and then
the pulse run, and the DC run, the short run, the thresholds deck, the threshold searches and
the noise runs. With the decks one after another, the next whole CI run (on 3d94568) took 48
min 47 s, and the fast corner's bench ran for about 40 of them, so it set the wall time.

The bench stays far above the 5 CPU minutes that the plan gives it. At typical,
``signoff sim signoff/yelma.toml blocks --corner typical`` took 988 CPU seconds with other
simulations on the machine, and its runs cost as below (each transient's own ``rusage``; the
decks without it were run again alone with ``/usr/bin/time``):

=====================================  ===========  ==========================
Run                                    CPU seconds  Time points, rejected
=====================================  ===========  ==========================
``pulse``                              385          5266, 629
``clock``                              142          2696, 708
``thresholds_deck``                    112
``thresholds_fine``                    108          4672, 0
``thresholds_coarse``                  43           1983, 0
``short``                              33           593, 85
``noise``                              31
``dc``                                 25
``comparator_clock``, ``_noise``       1
Verilator build and bring-up           about 45
=====================================  ===========  ==========================

Every run but the bring-up feeds the parameter file, which keeps 0.1 uV of the pulse and
0.01 ps of the sampling instants. Any change to a deck's length, step or tolerance therefore
moves the file, and with it the codes that the lane bench finds on the model, so it needs
``make model-params`` and the lane at three corners. The bring-up's build now compiles its
C++ at ``-O0`` (design note on the lane bring-up), and the same command then took 900 CPU
seconds with every figure and the parameter file unchanged.

A looser tolerance in the pulse run is not free either. With reltol 2e-3 instead of 1e-3 it
took 235 CPU seconds with 2 rejected points instead of 385 with 629, but the cursors moved,
and with tighter tolerances they moved the other way (same deck at typical, analysed with
``--reuse``):

===================================  ========  ========  ========  ========
Figure                               2e-3      1e-3      5e-4      2.5e-4
===================================  ========  ========  ========  ========
``main_cursor_mv``                   97.54     97.10     96.87     96.65
``pre_cursor_mv``                    0.68      0.60      0.56      0.55
``post_cursor_mv``                   26.52     27.36     29.25     29.16
``main_cursor_after_launch_ps``      5212.4    5209.4    5203.2    5203.2
Largest change of the pulse (mV)     1.45                3.0       3.0
Time points                          4325      5266      6886      8699
Rejected time points                 2         629       1285      1838
CPU seconds                          235       385       444       517
===================================  ========  ========  ========  ========

The pulse settles from 5e-4 on, and at the bench's 1e-3 its post cursor is 1.8 mV (6 %) low
and its largest error 3 mV. Reltol 5e-4 would cost about 30 % more points and Newton
iterations in the pulse run, about 2 CPU minutes a corner, and would move the committed
parameter files, so it is left for the next refresh of the parameters (``signoff/pending``).

The clock run behaves alike. At reltol 2e-3 it took 115 CPU seconds with 1739 points (133
rejected) instead of 142 with 2696 (708 rejected), but the sampling instants of the parameter
file moved by up to 2.75 ps, ``sampling_code0_ps`` from 187.7 to 189.8 ps and ``rj_ps`` from
1.619 to 1.667 ps.

Linear interpolation between every 16th code departs from a full sweep of the
I interpolator alone (``pi_sweep.py``, typical) by at most 6.5 ps, half a code step.

Design failures met
-------------------

*LSB in place 16 % above the deck's.* The in-place search gave 59.25 mV at typical against
51.24 mV in ``thresholds.sp``. TAP3 stayed near its operating point through the search while the
held common mode sat 39 to 67 mV lower, and the comparators' gain rises about 0.5 % a millivolt
of that offset (see LSB of the flash in place). After 100 ns at zero input the inner thresholds
agree with the deck within 1 %. Neither the bench nor the replica is changed yet.

*LSB below 47.5 mV at typical and slow.* With the flash and bias before the bandgap, the LSB
was 40.5 mV at typical, 36.4 mV at slow and 48.5 mV at fast. The tap step followed the bias
current (21.5, 25.1 and 29.5 mV), and the thresholds moved only 0.81 to 0.85 times the tap
differences. The bandgap bias, the ladder between equal source and sink currents and the kick
dummies brought the LSB to 50.5 to 51.5 mV and the threshold gain to 0.997 to 1.017.

*A level on the threshold.* On the extracted block at slow the fine search put a level so
close to comparator 0's threshold that its output still stood at 0.78 V half a period after
the comparator clock, which stopped the bench. An output still between 0.2 and 0.8 of the
supply then takes its decision from the sign of its drain imbalance early in the evaluation,
which the threshold fit reads anyway.

*Decisions that change more than once.* The repaired flash's comparators remember their last
decision by 2.7 to 4 mV, more than the 2 mV either side of each estimate in the fine run, so a
comparator could answer 1 below and 0 above its threshold, and the search stopped. The
threshold is now the middle of that band where the decisions disagree, as long as the band is at
most 6 mV wide.

*Outer threshold outside the coarse levels.* At typical the first coarse level already lay above
comparator 0's threshold in place, so its decisions never changed. The coarse run now has one
level beyond each outer threshold (ten levels).

*No operating point at fast.* At fast and 0 C the operating point of the clock run, with the
bandgap, both interpolators and th_quad, ended in NaN at the bandgap's npn13G2 through every
gmin and source step. One gigohm from every node to ground (``rshunt``) lets it converge, and
the bench and the lane bench now run with it. It moves the hold node's lag at slow from 48 to
54 ps, since the pulse run's slices start from the operating point and hold once.

*Pulse peak in the start-up.* With ``rshunt`` the hold nodes start from a different operating
point, and at fast their settling in the first nanosecond was larger than the pulse. The peak
is now sought after the window at rest.

*Clock jitter above 1.5 ps at typical and slow.* The clock buffer's first stage sees the
interpolator output through an AC coupling and crosses its trip point at 2.2 mV/ps at typical
and 1.4 mV/ps at slow, so its 3.6 mV of noise gives 1.6 and 2.6 ps rms. A steeper or larger
input to the buffer, or a differential first stage, would bring it down.

*CTLE peaking and main cursor.* With the real th_quad behind it, every slice sampling, the CTLE
gains 7.4 to 7.6 dB more at 1.28 GHz than at DC, against the plan's 8 to 12 dB, and the main
cursor of the held value is 97 to 108 mV against 100 to 150 mV. With two slices tracking and a
lone symbol the figures were 4.9 to 6.0 dB and 90 to 96 mV. The load of the tracking slices sets the output pole, so
the CTLE needs a lower output impedance or the slices less capacitance.

*Clock buffer settling after a large code step.* After a step of 16 codes the buffer's
AC-coupled input moves its trip point for about three periods, and its delay moved by up to
50 ps within 1.5 periods. The lane never steps by more than one code at a time, but a sweep
that jumps codes must wait for the buffer, as the clock run does at its two steady codes.
