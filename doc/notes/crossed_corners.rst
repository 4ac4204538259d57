Crossed corners
===============

Each locked corner pairs one MOS corner with one end of the supply and temperature ranges and
with passives of the same speed. The specification's ranges (1.14 to 1.26 V, 0 to 100 C) also
allow the four crossings below, and we ran the shortest deck of every block once at each of
them, outside CI, to find any block that leans on the locked pairing. The diodes always follow
the MOS corner. Every figure here comes from the schematic.

==========================  =====  ==========================  =======  ===========
Crossing                    MOS    rppd, cap_cmim and npn13G2  VDD (V)  Temperature
==========================  =====  ==========================  =======  ===========
``slow_cold``               ss     wcs                         1.14     0 C
``fast_hot``                ff     bcs                         1.14     100 C
``slow_mos_fast_passives``  ss     bcs                         1.14     100 C
``fast_mos_slow_passives``  ff     wcs                         1.26     0 C
==========================  =====  ==========================  =======  ===========

The last two keep the supply and temperature of their MOS corner. A deck runs at a crossing
with::

    python -m yelma.crossed benches/blocks/DECK.sp --crossing NAME --rundir DIR --cells CELLS

which writes the same model sections as a locked corner's header, with the crossing's tags,
``.temp`` and ``vdd``, and then runs the deck through the same harness as
``python -m yelma.run_deck``. The cells are those named in each block's note (all leaf blocks
where the note names none). ``benches/blocks/pi_sweep.py --crossing NAME`` does the same for the
interpolator sweep. The command refuses to run under signoff, whose header would hold a locked
corner instead. ``make crossed`` runs the decks below and the sweep at all four crossings, one
after another with all leaf cells, and lists the decks that failed. That target takes about two
CPU hours and was not run as a whole. The figures below come from the same command run deck by
deck, two at a time.

Summary
-------

Every block works at every crossing, in the sense its note gives. Two figures miss what their
notes aim for, and both are on ``signoff/pending``:

- At ``slow_cold`` the comparator no longer decides at 0.6 V input common mode within its
  clock's high phase. It decides from about 0.64 V up, and the held common mode in the lane
  is about 0.69 V there.
- The track-and-hold's settling error, already 6.5 mV at slow against the 2 mV that the note
  aims for, is 8.7, 9.3 and 2.5 mV at ``slow_cold``, ``slow_mos_fast_passives`` and
  ``fast_mos_slow_passives``.

The front-end decks and ``th_decision.sp`` failed at every corner, locked ones included, and
``demux_window.sp`` failed its operating point at ``slow_cold``. These were bench faults, and
they are repaired (see below).

=============  ================================  ==========================================
Block          Deck                              Result at the four crossings
=============  ================================  ==========================================
bias           ``bias.sp``                       works, REF within -1.03 % and +0.83 % of
                                                 typical
front end      ``frontend_dc.sp``,               works, the CTLE loses 1.9 dB of DC gain
               ``frontend_ac.sp``                and 1.8 dB of peaking at ``fast_hot``
pads           ``rx_powerup.sp``                 works, 11.6 us to settle at ``slow_cold``
track-and-     ``th_transient.sp``,              works, settling error up to 9.3 mV
hold           ``th_settling.sp``,
               ``th_decision.sp``
flash          ``thresholds.sp``,                works, LSB 49.89 to 52.09 mV, no decision
               ``adc_trim.sp``                   at 0.6 V common mode at ``slow_cold``
demux          ``demux_window.sp``,              works, frame order unchanged
               ``demux_reset.sp``
interpolator   ``pi_glitch.sp``,                 works, no glitch edge
               ``pi_shaping.sp``,
               ``pi_sweep.py``
clock buffer   ``clk_buffer.sp``                 works
=============  ================================  ==========================================

Results
-------

The locked columns repeat the block notes' figures, except where a row names its own run. The
crossing columns are, in order, ``slow_cold``, ``fast_hot``, ``slow_mos_fast_passives`` and
``fast_mos_slow_passives``.

Bias
~~~~

``bias.sp``, all leaf cells. The ramp rows start the block from a 100 ns supply ramp and read
it after 1 us.

=====================================  =======  =======  =======  =======  =======  =======  =======
Figure                                 Typical  Slow     Fast     Slow     Fast     ss,      ff,
                                                                  cold     hot      bcs      wcs
=====================================  =======  =======  =======  =======  =======  =======  =======
reference REF (V)                      0.5154   0.5164   0.5143   0.5197   0.5137   0.5101   0.5190
REF against typical (%)                0        +0.19    -0.21    +0.83    -0.33    -1.03    +0.70
output into a 4u/1u diode (uA)         50.34    45.40    55.82    46.38    54.96    54.36    46.49
supply current (uA)                    447      403      496      411      488      482      413
within 2 % after a 100 ns ramp (ns)    103      368      54       50       468      404      23
REF 1 us after the ramp (V)            0.5154   0.5161   0.5143   0.5197   0.5133   0.5097   0.5190
REF 2 us after a 10 us ramp (V)        0.5154   0.5164   0.5143   0.5197   0.5137   0.5101   0.5190
=====================================  =======  =======  =======  =======  =======  =======  =======

REF stays well within the 2 % that the reference may spend. The outputs move with the rppd
corner, as at the locked corners, because every current is REF over an rppd unit. The slowest
start-up is at ``fast_hot``, where REF is still 0.09 % short 1 us after the ramp.

Front end
~~~~~~~~~

``frontend_ac.sp`` (cells ``rx_pad,rx_term,ctle``) and ``frontend_dc.sp`` (``rx_term,ctle``),
with the bench's ideal 50 uA into IBIAS. The typical column was run again after the decks'
repair and agrees with the note to the last digit given, and so do ``frontend_trim.sp`` and
``frontend_channel.sp`` at typical.

=====================================  =======  =======  =======  =======  =======  =======  =======
Figure                                 Typical  Slow     Fast     Slow     Fast     ss,      ff,
                                                                  cold     hot      bcs      wcs
=====================================  =======  =======  =======  =======  =======  =======  =======
return loss to 1.28 GHz (dB)           21.2     20.2     20.3     20.3     19.8     20.0     20.1
CTLE DC gain (dB)                      -6.92    -7.40    -6.86    -6.27    -8.79    -7.93    -6.41
peaking at 1.28 GHz (dB)               9.82     9.31     9.35     10.45    8.05     8.21     10.77
output pole (GHz)                      2.61     2.34     2.85     2.45     2.68     2.86     2.28
output common mode (V)                 0.725    0.661    0.786    0.672    0.691    0.707    0.739
centre tap (V)                         0.799    0.759    0.839    0.759    0.764    0.759    0.839
tail current a side (mA)               1.30     1.26     1.36     1.22     1.35     1.26     1.36
IBIAS pin (V)                          0.470    0.501    0.427    0.531    0.396    0.474    0.454
gain loss at 400 mV differential (%)   14.1     1.0      14.8     -1.6     14.4     4.7      15.8
settling after EN or TRIM (us)         0.62     0.93     0.48     1.08     0.62     0.89     0.50
CTLE supply with EN=0 (uA)             0.78     4.13     0.80     0.05     29.4     4.13     0.80
=====================================  =======  =======  =======  =======  =======  =======  =======

The CTLE works at every crossing. The fast passives lower both the load and the degeneration
resistors, so at ``fast_hot`` the DC gain falls by 1.9 dB and the gain at 1.28 GHz by 3.6 dB
against typical. The equaliser in logic has to make up for it, and the lane has not been run
there. The return loss stays far above 12 dB. At ``fast_hot`` the IBIAS pin sits at 0.40 V
with the ideal source, below the bias block's 0.45 V, but the bias block gives a higher pin
voltage into the CTLE (0.48 V at fast in ``benches/input.sp``).

``rx_powerup.sp`` (cells ``rx_pad,rx_term,ctle,bias``) brings the pads to within 5 mV of the
centre tap after 11.6, 9.0, 9.5 and 9.9 us at the four crossings, against 10.1, 10.9 and 8.5 us
at the locked corners. The sequencer's common-mode wait of 12.0 us still covers ``slow_cold``,
with 0.4 us to spare.

Track-and-hold
~~~~~~~~~~~~~~

``th_transient.sp`` and ``th_settling.sp``, all leaf cells.

=====================================  =======  =======  =======  =======  =======  =======  =======
Figure                                 Typical  Slow     Fast     Slow     Fast     ss,      ff,
                                                                  cold     hot      bcs      wcs
=====================================  =======  =======  =======  =======  =======  =======  =======
th_aperture_ps                         142      198      104      194      128      193      109
th_gate_on_ps                          313      444      231      441      293      458      225
th_held_settled_ps                     368      513      274      492      334      493      282
th_ckc_rise_ps                         377      531      277      516      342      520      282
th_hold_window_ps                      610      535      656      545      625      546      651
th_held_move_mv                        1.18     1.13     1.48     1.19     1.41     1.43     1.29
th_gain                                0.972    0.970    0.976    0.960    0.970    0.958    0.979
th_error_max_mv                        0.12     0.20     0.18     0.36     0.19     0.40     0.24
th_pedestal_cm_mv                      -2.5     18.6     -20.5    17.5     -16.9    2.7      -3.0
th_power_uw                            2813     2487     3184     2491     2601     2450     3237
th_settle_error_mv                     0.20     6.48     1.84     8.68     0.52     9.28     2.45
=====================================  =======  =======  =======  =======  =======  =======  =======

The switch's charge follows the MOS corner and the pedestal compensation the cap corner. At
the locked corners their errors add, and where the two are crossed they nearly cancel, so the
held common mode stays within 3 mV of the input's.

The settling error grows where ss devices meet the cold or fast passives, and at
``fast_mos_slow_passives`` it also misses 2 mV. The switch comes on no later than at slow (441
and 458 ps against 444 ps), so the late turn-on that the track-and-hold note suspects at slow
does not explain the extra error. With ss devices at 1.14 V and 100 C, a run with only
cap_cmim at bcs gave the same 9.28 mV and one with only rppd at bcs gave slow's 6.48 mV (a
development script in the run folder through the same harness, not committed), so the
capacitor corner sets the difference. th_quad has no rppd. The cold and a smaller boost
capacitor both lower the switch's gate overdrive, which would fit, but we have not confirmed
the mechanism.

``th_decision.sp`` (all leaf cells, flash at trim code 0, demux on CK1) checks the comparators'
decisions on the real hold node. The locked columns are our own runs of the repaired deck
(``python -m yelma.run_deck benches/blocks/th_decision.sp --corner C``).

=====================================  =======  =======  =======  =======  =======  =======  =======
Figure                                 Typical  Slow     Fast     Slow     Fast     ss,      ff,
                                                                  cold     hot      bcs      wcs
=====================================  =======  =======  =======  =======  =======  =======  =======
CKCk rising after CKk falls (ps)       392      551      290      533      360      540      296
1 mV decision after CKCk (ps)          407      577      282      691      316      574      277
1 mV decision to capture edge (ps)     595      353      759      256      689      366      759
held movement, worst level (mV)        19.1     16.2     22.3     18.9     17.9     18.8     20.6
wrong 1 mV decisions                   0        0        0        0        0        0        0
=====================================  =======  =======  =======  =======  =======  =======  =======

The capture margin stays above the 150 ps that the demux needs. At ``slow_cold`` the 1 mV
decision (691 ps) outlasts the 545 ps hold window by about 145 ps, against about 40 ps at slow.
The latch has regenerated most of the way by then and every decision came out right, but this
is the corner where the comparators would first fail if they became slower.

Flash
~~~~~

``thresholds.sp`` and ``adc_trim.sp``, all leaf cells. The typical column of
``thresholds.sp`` was run again and agrees with the note.

=====================================  =======  =======  =======  =======  =======  =======  =======
Figure                                 Typical  Slow     Fast     Slow     Fast     ss,      ff,
                                                                  cold     hot      bcs      wcs
=====================================  =======  =======  =======  =======  =======  =======  =======
LSB, (t6 - t0) / 6 (mV)                50.78    50.49    51.54    49.91    51.29    49.89    52.09
worst threshold from (j - 3) LSB (mV)  -1.55    -0.80    -2.17    1.92     -2.15    1.12     -2.32
tap step (mV)                          25.32    25.32    25.35    25.36    25.39    24.94    25.61
trim step, mean (mV)                   2.66     2.00     3.53     2.18     3.45     1.99     3.54
trim range, codes -32 and 31 (mV)      -84.7,   -63.6,   -112.6,  -69.0,   -109.9,  -63.4,   -112.8,
                                       +82.6    +62.3    +110.0   +68.4    +107.4   +62.0    +110.2
OUTP rising, 5 mV (ps)                 261      387      177      446      220      387      176
OUTP falling, 5 mV (ps)                312      451      221      506      266      451      220
OUTP falling, 0.6 V common mode (ps)   431      565      305      none     296      566      304
OUTP falling, 0.75 V common mode (ps)  302      421      222      458      256      421      222
=====================================  =======  =======  =======  =======  =======  =======  =======

The LSB meets 47.5 to 52.5 mV at every crossing and every threshold lies within 5 mV of its
place. ``fast_mos_slow_passives`` comes closest to the upper limit, at 52.09 mV, because the
threshold gain against the taps is highest there (1.017).

At ``slow_cold`` the comparator made no decision within the deck's 550 ps clock-high phase at
0.6 V input common mode, so the deck stopped on its measurement. A copy of the deck's decision
part with the common mode at 0.62 and 0.64 V (run folder only, not committed) gave a missed
falling decision at 0.62 V and 532 and 591 ps rising and falling at 0.64 V. The input pair
runs out of overdrive there, because ss devices at 0 C have the highest threshold and the supply
is at its low end. In the lane at ``slow_cold`` the CTLE output sits at 0.672 V and the
pedestal adds 17.5 mV, so the comparators see about 0.69 V, and ``th_decision.sp`` found every
decision right at 0.675 V. The flash's common-mode range at that corner is therefore about 0.64
to 0.75 V against the 0.6 to 0.75 V that the track-and-hold's port table gives. A wider range
needs a different input pair or tail in the comparator, which is not a small change, so it
stays on ``signoff/pending`` (``crossed_slow_cold``).

Demux
~~~~~

``demux_window.sp`` and ``demux_reset.sp``, cells ``demux``. The ``slow_cold`` column of
``demux_window.sp`` comes from the deck with its new 1 Gohm shunt, and the other three crossings
from the deck before it. The shunt leaves the typical figures as they were.

=====================================  =======  =======  =======  =======  =======  =======  =======
Figure                                 Typical  Slow     Fast     Slow     Fast     ss,      ff,
                                                                  cold     hot      bcs      wcs
=====================================  =======  =======  =======  =======  =======  =======  =======
stable window, all 56 outputs (ps)     1864     1828     1888     1836     1872     1828     1888
CLKHALF margin to window start (ps)    1208     1066     1300     1074     1240     1066     1300
CLKHALF margin to window end (ps)      656      760      586      760      632      760      586
outputs settled after CLK rise (ps)    355      497      263      489      323      497      263
CLK rise to first CLKD2 rise (ps)      200      275      149      274      180      275      149
capture errors in 672 bits             0        0        0        0        0        0        0
frame order as in the demux note       yes      yes      yes      yes      yes      yes      yes
releases with a wrong first CLKD2      0        0        0        0        0        0        0
RSTB falling to every CLKD2 low (ps)   488      700      366      680      464      700      366
=====================================  =======  =======  =======  =======  =======  =======  =======

The demux has no resistors or capacitors of the kit, so the crossings with swapped passives
repeat the locked corner of their MOS.

Interpolator and clock buffer
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``pi_glitch.sp`` and ``pi_shaping.sp`` (cells ``pi``), ``pi_sweep.py`` and ``clk_buffer.sp``
(all leaf cells).

=====================================  =======  =======  =======  =======  =======  =======  =======
Figure                                 Typical  Slow     Fast     Slow     Fast     ss,      ff,
                                                                  cold     hot      bcs      wcs
=====================================  =======  =======  =======  =======  =======  =======  =======
pi_glitch_edges                        0        0        0        0        0        0        0
pi_shaping_tau1_ps                     326      386      271      389      267      273      384
pi_shaping_tau2_ps                     338      388      292      392      288      285      395
pi_reversals                           0        0        0        0        0        0        0
pi_step_min_ratio                      0.914    0.864    0.939    0.878    0.931    0.899    0.901
pi_step_max_ratio                      1.308    1.318    1.278    1.324    1.254    1.310    1.283
CK0..CK3 duty cycle, highest (%)       50.37    50.25    50.23    49.87    50.20    50.27    50.23
phase spacings (ps)                    390.53   390.38   390.61   390.40   390.61   390.58   390.52
                                       to       to       to       to       to       to       to
                                       390.72   390.87   390.63   390.85   390.63   390.68   390.72
CK2 falling after CK0 rising (ps)      5.7      3.7      3.6      -2.2     3.1      4.1      3.4
CK0 rising after input crossing (ps)   207      330      110      392      141      305      139
RSTD rising after CK0 rising (ps)      185.0    257.3    138.4    251.4    172.6    257.3    138.4
buffer supply current (uA)             493      438      609      420      552      433      607
=====================================  =======  =======  =======  =======  =======  =======  =======

The interpolator's poles follow the passives, and its steps stay within 0.878 and 1.324 of
nominal, well inside the specification's 0.3 to 1.7, with no reversal. At ``slow_cold``
the clock buffer's phases no longer overlap. CK2 falls 2.2 ps before CK0 rises and every duty
cycle is 49.87 %. Slice 2 then samples just before slice 0 starts to track, which is the
safe order, and the track-and-hold turns the switch on about 440 ps later in any case. The
buffer delay grows to 392 ps, a fixed shift that the phase loop takes up.

Bench repairs
-------------

Five decks had gone stale against their blocks and stopped on their netlists at every corner,
locked or crossed. The four front-end decks (``frontend_dc``, ``frontend_ac``,
``frontend_trim`` and ``frontend_channel``) still instantiated ``rx_term`` without its
PRECHARGE port, and now tie it low as the lane does after the common-mode wait.
``th_decision.sp`` still gave the flash a single reference net, and now puts the flash's CMP
and CMN on the CTLE outputs as the lane does. A check of every block deck's subcircuit calls
against the port lists in ``circuits/`` found no other mismatch.

At ``slow_cold`` the operating point of ``demux_window.sp`` did not converge (at node
``s0ck``), because the demux's dynamic latches have no DC path. The deck now sets
``.option rshunt=1e9``, the same 1 Gohm that the lane and the blocks bench put on every node.

Not run
-------

- ``channel_sdd21.sp``. The channel is plain R, L, C and lossless lines without temperature
  coefficients, so neither the model sections nor the temperature reach it.
- The lane (``benches/lane.py``), the blocks bench (``benches/blocks.py``), ``benches/pi.py``,
  ``benches/clock.py``, ``benches/comparator.py`` and ``benches/input.sp``. These take only a
  locked corner, and the lane alone costs about 10 CPU minutes a corner after its blocks bench.
  The lane's errors and eye at the crossings are therefore not known.
- The longer decks of blocks that already show their working state here: ``th_bandwidth``,
  ``th_short``, ``th_load``, ``demux_setup``, ``demux_hold``, ``adc_ladder``,
  ``frontend_trim`` and ``frontend_channel``.
- Mismatch samples. Every run above is mismatch-free.
