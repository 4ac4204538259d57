Track-and-hold
==============

``th_quad`` holds the CTLE output for the four ADC slices. Each slice has one bootstrapped
NMOS switch a side onto 100 fF of cap_cmim, and its own clock drivers from its slice clock
CKk. Slice k tracks while CKk is high and holds from its falling edge. Two more blocks sit on
the input pair for the trim: a short across INP and INN, and a small sampled common-mode
sense that drives VCMS for the ladders. Every figure below comes from the schematic.

Switch
------

The sampling device is 16 um of NMOS at L = 0.13 um, about 100 ohm at typical with the
boost applied. During hold a 250 fF boost capacitor is charged to VDD. During track it sits
between the hold node and the switch gate, so the gate stays about 0.85 V above the signal
whatever its level, and the on-resistance barely moves across the input range. Gate-source
voltages stay within VDD. While the switch opens, ``xgate_high`` and ``xpass_on`` briefly see
more than VDD from gate to drain, which we accept in this first cut.

The boost capacitor's bottom plate follows the hold node, not the input. Its junctions then
load the hold side (about 200 fF already) instead of the input bus, which carries five
switches. Before the bottom plate moves, though, the gate only reaches about VDD, which is
below a high input plus the threshold, so a small pair of devices lifts the bottom plate from
the hold node as tracking starts.

The PMOS that connects the boost capacitor to the gate (``xgate_high``) has its gate on the
node PASS. PASS is tied to the bottom plate during track. When the switch opens, PASS is
swung up through a 35 fF capacitor from SWING, so ``xgate_high`` is off before the gate is
pulled down.

Phases
------

Every slice has a light input inverter on CKk (11 fF at the pin) and a driver chain. When
CKk falls, TRACK falls, and one stage later HOLD pulls the gate down while SWING swings PASS
up. Once the switch is off, HOLD_LATE grounds the bottom plate and KICK adds the pedestal
compensation, and two stages after KICK the comparator clock CKCk rises. When CKk rises,
CKCk falls and resets the comparators while the slice tracks. RESET shorts the hold pair
from one stage after TRACK rises, TRACK_LATE follows two stages after TRACK, RESET ends
and the switch comes on.

At typical the effective sampling instant is 142 ps after CKk falls at the pin, the gate is
0.5 V above the hold node 177 ps after it, and the held value is within 1 mV on each side
368 ps after it (513 ps at slow). When CKk rises, the gate is 0.5 V above the hold node
after 313 ps (444 ps at slow).

The delayed turn-on is deliberate. Slice k+2 samples on the same edge at which slice k
starts to track, so slice k must not touch the input until slice k+2 is off.

When a slice starts to track, its hold capacitors share charge with the input. With the
250 ohm CTLE output and two slices tracking, the input recovers with a time constant of
roughly 250 ohm times 460 fF, or 115 ps, and the slice before it samples only about 250 ps
later. Without a reset this left up to 30 mV of the sample held four UI earlier in the next
slice's sample. RESET shorts the hold pair from just after the rising clock until the
turn-on, so what is left depends on the present input instead and acts as a small gain loss
and short ISI.

Comparator clock
----------------

Each slice makes its own comparator clock CKCk from KICK, through a 1.5u/3u inverter and a
5u/10u driver for the seven comparator clocks, their kick cancellation and the wire (about
190 fF). The comparators therefore fire only once the switch is off and the pedestal
compensation has landed, and no matched delay in another block sets that order. CKCk rises
403, 575 and 294 ps after CKk falls at typical, slow and fast (``th_decision.sp`` on the
extraction).

The comparators must decide while the slice still holds. The hold lasts until RESET starts
to short the hold pair, which now waits for TRACKB, three stages after the rising slice
clock (it used to start one stage after it). TRACKB has its own small inverter on TRACK, to
keep the load off HOLD, which sets the sampling edge. On the extraction the comparators
then have 622, 549 and 666 ps from CKCk to the start of RESET at typical, slow and fast
(``th_transient.sp``), against a decision with 1 mV of overdrive that takes 404, 573 and
283 ps (``th_decision.sp``). At slow the decision still outlasts the hold. By then the latch
has regenerated most of the way, and the 1 mV decisions of ``th_decision.sp`` all came out
right, but the hold is the place to gain time if the comparators get slower.

``benches/blocks/th_decision.sp`` runs the track-and-hold with slice 0's real flash (at
trim code 0, biased from the bias block) and its demux on CK1, as in the lane. The input
flips between +AMP and -AMP every period, so every comparator whose threshold lies inside
the level toggles. At 2.2 mV the zero-threshold comparator decides on at least 1 mV held (the
drawn slice holds up to 0.8 mV of offset), which gives the decision time of a 1 mV decision
and its margin to the capture edge. At 3.6 mV it decides on at least 2 mV held, which gives
the decision's margin to RESET, the start of the hold pair's short. At 51, 101 and 151 mV one
nominal threshold lies 1 mV inside the level while the other comparators decide and kick the
hold node, and the deck reports how far the held value moves from CKCk to the slowest
decision of each sample. On the extraction
(``python -m yelma.run_deck benches/blocks/th_decision.sp --corner C --extracted``):

======================================================  ========  ======  ======
Figure (``th_decision.sp``, extracted th_quad)          Typical   Slow    Fast
======================================================  ========  ======  ======
CKCk rising after CKk falls (ps)                        403       575     294
1 mV decision after CKCk (ps), smallest held (mV)       404, 1.4  573,    283,
                                                                  1.06    1.04
1 mV decision after CKk falls (ps)                      807       1148    577
1 mV decision to the demux capture edge (ps)            587       333     755
2 mV decision after CKCk (ps), smallest held (mV)       392, 2.5  544,    274,
                                                                  2.22    2.19
2 mV decision to the start of RESET (ps)                213       -19     377
held movement, CKCk to the slowest decision, worst      13.6      14.5    16.2
level (mV)
wrong 1 mV decisions                                    0         0       0
======================================================  ========  ======  ======

At slow a decision with 2 mV held still ends 19 ps after RESET has started to short the hold
pair, so by then the latch has to carry it on its own. A decision within the hold at slow needs
a faster comparator, and the lane bench counts the samples in which an output still changes
after the hold and the late outputs that disagree with the comparator's timely decisions
(design note on the lane bring-up, Thresholds in operation).

The capture margin of a 1 mV decision meets the 150 ps that the demux needs at every corner. The held value
moves by far more than the 5 mV budget once the comparators regenerate, and the movement
grows with the level, as more comparators decide the same way (8, 15 and 23 mV at 51, 101
and 151 mV at fast). This is the comparators' own kickback. The track-and-hold
alone moves the held value by 1.2, 1.1 and 1.5 mV from CKCk to the start of RESET
(``th_transient.sp``). The thresholds measured in place, with the real hold node, must
carry the kickback until the comparators kick less.

Pedestal
--------

With a bootstrapped gate the charge that the switch leaves on the hold node hardly depends
on the level, but there is a lot of it, about 45 mV. KICK rises just after the switch is off
and lifts both hold nodes through 19 fF each, so the held common mode stays within a few mV
of the input's at typical. The cap is fixed and the injected charge is not, so the held
common mode is about 19 mV high at slow and 20 mV low at fast. The hold capacitor is 80 fF
plus this 19 fF.

Trim mode
---------

SHORT=1 closes a transmission gate across INP and INN. We kept it small because its
junctions sit on the input bus for good, so it removes only about 40 % of a CTLE offset.
The slices therefore also short their own hold pairs through the RESET transmission gate for
the whole hold while SHORT is asserted. At the comparators' decision the hold pair then
carries less than 1 mV of a 10 mV CTLE offset at typical.

The common-mode sense is a pair of quarter-size switches from INP and INN onto one 800 fF
hold capacitor on VCMS, clocked with slice 0 while SHORT is asserted. The sense switches
would short the inputs through each other, so they never run in normal operation. They are
turned round, so their bottom plates are lifted from the inputs and not from VCMS, and they
have their own compensation capacitor. VCMS follows the slices' held common mode within
8 mV at typical and moves by about 20 mV when the sense starts to track.

Ports
-----

=========================  ======  ========================================================
Port                       Dir     Level and timing
=========================  ======  ========================================================
INP, INN                   in      0.6 to 0.75 V common mode, +-200 mV differential, about
                                   250 ohm source, 58 fF a side with every slice holding
SHORT                      in      CMOS, static during the trim
CK0 .. CK3                 in      CMOS 640 MHz, 50 % duty, 90 degrees apart, about 11 fF
H0P .. H3N                 out     held pair of slice k, valid from about 340 ps after CKk
                                   falls (474 ps at slow) until RESET, about 200 ps after
                                   CKk rises (280 ps at slow)
CKC0 .. CKC3               out     comparator clock of slice k, rising 373, 525 and 276 ps
                                   after CKk falls (typical, slow, fast) and falling after
                                   CKk rises, for a flash of about 190 fF
VCMS                       out     held common mode, only while SHORT is asserted
VDD, VSS                   supply  1.2 V
=========================  ======  ========================================================

The slices draw about 210 uA of average current from each input, because the charge that
lifts the bottom plate, the gate and the compensation at each start of track is dumped to
ground in the next hold. The CTLE must carry this current in its loads.

Results
-------

All figures are from the schematic, with 55 fF of comparator gates and wire on every hold
node, 160 fF on every comparator clock, a 250 ohm source a side and clocks from a 4x
inverter. The rows of ``th_transient.sp`` and ``th_settling.sp`` were taken again after the
comparator clock and the later, stronger reset went in.
The rows of ``th_bandwidth.sp``, ``th_short.sp`` and ``th_load.sp`` come from the block
before that change and were not run again; the reset change touches the trim short and the
hold-node load a little.

==========================  ========  ======  ======  ================
Figure                      Typical   Slow    Fast    Deck
==========================  ========  ======  ======  ================
th_bw_min_ghz               1.73      1.56    1.80    th_bandwidth.sp
th_bw_pin_min_ghz           8.09      5.93    10.3    th_bandwidth.sp
th_bw_two_tracking_ghz      1.15      1.11    1.09    th_bandwidth.sp
th_aperture_ps              142       198     104     th_transient.sp
th_gate_off_ps              177       244     133     th_transient.sp
th_gate_on_ps               313       444     231     th_transient.sp
th_held_settled_ps          368       513     274     th_transient.sp
th_ckc_rise_ps              377       531     277     th_transient.sp
th_hold_window_ps           610       535     656     th_transient.sp
th_held_move_mv             1.18      1.13    1.48    th_transient.sp
th_gain                     0.972     0.970   0.976   th_transient.sp
th_error_rms_mv             0.06      0.09    0.07    th_transient.sp
th_error_max_mv             0.12      0.20    0.18    th_transient.sp
th_error_raw_max_mv         4.76      4.96    4.44    th_transient.sp
th_pedestal_cm_mv           -2.5      18.6    -20.5   th_transient.sp
th_droop_max_mv             0.02      0.05    0.07    th_transient.sp
th_power_uw                 2813      2487    3184    th_transient.sp
th_input_current_ua         209       196     214     th_transient.sp
th_settle_error_mv          0.20      6.48    1.84    th_settling.sp
th_short_residue_mv         5.85      6.80    4.53    th_short.sp
th_short_held_diff_mv       0.84      3.58    0.01    th_short.sp
th_vcms_error_mv            8.1       25.2    17.7    th_short.sp
th_vcms_ripple_mv           20.8      18.9    26.3    th_short.sp
th_input_hold_ff            57.8      58.5    57.3    th_load.sp
th_clock_pin_low_ff         11.0      10.6    11.4    th_load.sp
==========================  ========  ======  ======  ================

``th_ckc_rise_ps`` is the comparator clock's rise after CKk falls, ``th_hold_window_ps`` the
time from it to the start of RESET, and ``th_held_move_mv`` the largest movement of the held
differential in that window, the track-and-hold alone, over 16 samples of slice 0. The
power now includes the four comparator clock drivers, about 1 mW at typical for the
seven comparator clocks of every slice, which the clock buffer spent before.

The bandwidth is taken from a 10 mV step on slice 0 in track, at 0.6, 0.675 and 0.75 V
common mode and -200, 0 and +200 mV offset, once from the source voltage and once from the
pins. From the source it is far below the 3 GHz target. The source alone against the hold
capacitor and the comparator load (155 fF) and the input bus (58 fF) allows only about
3 GHz with an ideal switch, and in the lane two slices track at once. From the pins the
switch is well above 3 GHz at every corner. The transient figures come from a 230 MHz sine of
400 mVppd. The error is what is left after a straight-line fit of held against pin voltage
at the effective sampling instant, and the gain and offset are that fit. The settling figure
compares slice 0 after a 400 mV differential step at the start of its track with the same
level held a period later, and it meets 2 mV only at typical and fast.

What did not work
-----------------

The first switch, with PASS pulled only by ``xpass_off``, locked up in hold. As the gate was
pulled down with ``xgate_high`` still on, TOP fell with it, ``xpass_off`` never turned on, and
TOP settled near 0.6 V with a static path from ``xtop_high`` through ``xgate_high`` into the
gate pull-down. Swinging PASS up from SWING fixed it and also stopped the pull-down from
draining the boost capacitor.

Grounding the bottom plate on the same edge as the gate pulled the input down through the
bottom-plate switch while the sampling switch was still on. The pedestal was 115 mV and the
input dipped by 160 mV. The bottom plate is now grounded by HOLD_LATE, two stages later.

The compensation was first driven from HOLD_LATE, a NOR with a series PMOS pair, and the held
value took 400 ps to settle. It now has its own inverter with a 5 um PMOS.

With the bottom plate on the input side the input bus carried 78 fF with every slice
holding. Moving it to the hold side, shrinking the sense switches and the short brought this
to 52 fF, but then the turn-on became slow and level-dependent until the lift was added.

Each slice at first drew its old sample's charge from the input shortly before the previous
slice sampled, which gave a 30 mV settling error. The reset between samples and a
shorter turn-on delay brought this to 1.9 mV at typical. An NMOS-only reset did not work at
the hold common mode (1.8 kohm at typical and 8 kohm at slow for 12 um at 0.65 V), and a
reset that ended after the switch conducted shorted the input pair through two slices at
slow.

With the driver on the CKk pin, the pin carried 48 fF and the 4x inverter gave 120 ps edges,
so the switch came on 400 ps after CKk rose. A light input inverter and a buffered TRACK
brought the pin to 11 fF.

A full sense with its compensation on VCMS swung VCMS by 200 mV at every start of track,
right while slices 1 and 2 decide. Turning the switches round and putting 800 fF on VCMS
brought this to about 20 mV.

The comparator clock came from the clock buffer at first, through a delay matched to the
switch turn-off. In the slow lane it rose 318 ps after CK1 fell, while the held value
settled only about 470 ps after it, and the comparators decided on a moving hold node. The
clock now comes from each slice's own KICK. Its first version sensed KICK with a skewed
inverter (0.5u NMOS against 2u PMOS) to wait for the very end of the edge. That put CKCk
462, 650 and 343 ps after CKk fell at typical, slow and fast, about 120 to 180 ps after the
held value had settled, and a decision with 1 mV of overdrive then ran into RESET at
every corner. A plain 1.5u/3u inverter brought CKCk to 373, 525 and 276 ps.

Even then a 1 mV decision at slow (about 600 ps after CKCk) outlasted the hold, which ended when
RESET started one stage after the rising slice clock. RESET now starts from TRACKB, two
stages later. With the old 8 um reset switches the shorter reset left 12.2 mV of settling
error at slow (``th_settling.sp``, against 5.2 mV before), and the slow lane's held eye
fell from 104 to 66 mV with no errors. Reset switches of 16 um, with their drivers
doubled, bring the settling error to 6.5 mV at slow and 0.2 mV at typical.

``th_decision.sp`` went stale when the flash's ladder took separate CMP and CMN references,
and ngspice stopped on its flash call at every corner. The flash's CMP and CMN now sit on the
CTLE outputs, as in the lane. The repaired deck gives CKCk 392, 551 and 290 ps after CKk
falls, a 1 mV decision 407, 577 and 282 ps after CKCk, 595, 353 and 759 ps from the decision
to the capture edge, 19.1, 16.2 and 22.3 mV of held movement and no wrong decision at typical,
slow and fast (``python -m yelma.run_deck benches/blocks/th_decision.sp --corner C``). The
decision table above comes from the deck before the flash changed and was not rewritten.

The first drawings of the layout failed in these ways:

* The kick capacitor coupled 4.1 fF onto HP and 0.7 fF onto HN, which gave 15.3 mV of offset.
  Clearance around the hold-node tracks, mirrored hold-capacitor cells and a driver and logic
  centred in the slice brought it to 2.0 mV.
* Adjacent PMOS PCells left their pSD 0.18 um apart (pSD.b). One pSD rectangle now covers
  each run of PMOS.
* The TopMetal1 pads of the mirrored switches' boost capacitors were 1.0 um apart against
  1.64 um (TM1.b). The mirrored switches now have a 0.7 um gap and the kick capacitor moved.
* The input short's NMOS lay more than 20 um from a substrate tie (LU.b). It has its own ptap.
* Facing pins of stacked cells ended 0.35 um apart across the channel. Facing pins are now
  either in line, for the same net, or at least 0.45 um apart.
* An earlier drawing that ran each switch's inner nodes along the whole slice in one channel
  was DRC and LVS clean, but its bootstrap nodes carried so much wire that the extracted gain
  was 0.22. Each switch now keeps GATE, TOP, BOTTOM and PASS inside its own cell.

Layout
------

``layout/th_quad.py`` draws the block from the kit's PCells (SG13_dev nmos, pmos and cmim)
and wires it itself, and ``make layout`` writes ``build/layout/th_quad.gds``. The script
takes every device's size and nets from ``circuits/th_quad.sp`` and stops when a device is
missing, placed twice, drawn with other gate or MIM area than the netlist gives, or breaks a
finger rule. Inside each cell the devices sit in rows, every terminal is a Metal2 strap and
every net gets one Metal4 track reached by Metal3 drops. A net that finds no room is moved
ahead in the order and the cell is wired again.

The floorplan is hierarchical, so that the bootstrap nodes stay inside their own switch:

* Each bootstrapped switch is its own cell, with its boost capacitor on Metal5 and TopMetal1
  right over its own devices. The sense pair uses a quarter-size copy.
* A slice (48 um pitch) has its P switch, its driver and its mirrored N switch in one row,
  the input bus above them and, below a channel, the reset and comparator-clock logic between
  the P and N hold-capacitor cells. The N side is the P side mirrored about the slice's middle.
* The top places the sense block (its driver, the two quarter switches, the 800 fF VCMS
  capacitor and the input short) at the left and the four slices side by side, so that every
  slice sees the same input bus, clock and supply wiring. Each slice clock's gate load (the
  sense NAND on CK0, its copies on CK1 to CK3) sits above its own slice.

The block is 241.20 by 59.17 um (14243 um2). ``signoff run signoff/th_quad.toml`` gives DRC
clean and LVS matched, and its extraction holds 828 transistor fingers, 38 MIM capacitors and
1796 fF of wiring. Per switch the bootstrap nodes carry 13 fF (GATE), 13 fF (TOP), 22 fF
(BOTTOM) and 12 fF (PASS) against the 290 fF boost capacitor, every hold node carries about
31 fF of its own wire, and each input line about 80 fF.

The first drawing worked at typical but not at slow, because the slice's phase chain had been
sized for gate load alone. Per slice TRACK carries 46 fF of wire, TRACK_LATE 46, HOLD 30, KICK
26, SWING 21, RESET 18 and RESET_END 11 fF, and each of the six stages after CKk came 30 to
60 ps later than on the schematic. RESET, which shorts the hold pair from the start of track
until the switch conducts, then ended about 8 ps after the sampling edge at slow instead of
233 ps before it, because RESET_END comes from the deliberately weak ``xend_n`` and ``xend_p``
at the end of the whole chain, so the hold pair hardly tracked and the gain fell to 0.65. A
second, independent drawing of the same netlist (300 by 49 um) gave 0.73 at slow for the same
reason, and wider track pitch or reordered tracks moved it by a few percent only. The repair
is in the schematic. The TRACK, HOLD and TRACK_LATE stages are about twice as wide, KICK and
SWING 1.5 to 2 times, the reset stack 1.5 times and the RESET_END inverter three times, and
the boost, kick and gate-charging devices grew with the wire on their nodes (boost capacitor
250 to 290 fF, kick capacitor 35 to 55 fF). The wider driver still fits the 48 um slice.

``th_transient.sp`` on the schematic and on the extraction, each with the resized chain
(``python -m yelma.run_deck benches/blocks/th_transient.sp --corner C``, with ``--extracted``
for the drawn block):

==========================  ==========  ==========  ==========  ==========  ==========  ==========
Figure                      Schematic   Extracted   Schematic   Extracted   Schematic   Extracted
                            typical     typical     slow        slow        fast        fast
==========================  ==========  ==========  ==========  ==========  ==========  ==========
th_gain                     0.971       0.944       0.972       0.946       0.975       0.938
th_offset_mv                -0.01       0.45        0.10        0.40        -0.14       0.55
th_error_max_mv             0.13        0.37        0.19        0.46        0.33        0.32
th_pedestal_cm_mv           -9.6        -0.1        8.5         18.3        -29.2       -17.0
th_aperture_ps              137         154         189         218         101         113
th_held_settled_ps          285         412         403         614         212         668
th_droop_max_mv             0.07        0.85        0.05        1.07        0.01        0.75
th_ckc_rise_ps              328         387         461         554         242         281
th_held_move_mv             1.87        3.66        1.57        3.19        2.41        4.09
th_hold_window_ps           662         622         609         549         694         666
th_power_uw                 3448        4283        3039        3848        3908        4784
==========================  ==========  ==========  ==========  ==========  ==========  ==========

The drawn block loses about 3 % of gain against the schematic at every corner, and its held
value moves by up to 1.1 mV during the hold, which makes the settling figure late. Each hold
node couples about 3 fF to its input line, which goes on following the input after the sample
is taken, and 3 fF to its switch's bottom plate, which steps when the plate is grounded. The
wire adds about 0.8 mW at every corner. The lane runs the extraction, with the model's
parameters measured on it (design note on the lane bring-up).

The skew bench (``benches/th_skew.sp``) runs the extracted block alone, its four clocks from
equal pulse sources through copies of clk_buffer's last two stages, and each hold pair loaded
by its slice's real flash ADC as in the lane. The input is a 1.173 GHz sine (11/6 of the slice
rate) from 250 ohm a side, and each slice's held values at its CKCk edges are fitted to a sine
of known frequency. ``skew_ps`` is the largest deviation of the four fitted sampling instants
from their one-UI spacing. On the extracted block it is 0.249, 0.436 and 0.156 ps at typical,
slow and fast (``signoff run signoff/th_quad.toml``), against 10 ps. Slice 0
sits a fraction of a picosecond early at every corner, probably from the sense gate on CK0.
The same deck with slice 2's clock brought in on a 4.5 um Metal1 strap from the block's left
edge (the planted fault, about 40 fF more on CK2) gives 20.6, 39.3 and 15.3 ps at typical, slow
and fast, and 100 fF added
to one hold node alone gives only 6.2 ps on the schematic, so the fault is aimed at a clock
route.

Open points
-----------

The bandwidth from the 250 ohm source is 1.7 GHz at typical and 1.6 GHz at slow, and 1.1 GHz
with two slices tracking, against a 3 GHz target. Meeting it needs a lower CTLE output
impedance or a smaller hold capacitor. At slow the settling error is 6.5 mV. The turn-on comes
later there, so most likely the input has less time to recover before the previous slice
samples. At the crossed corners it is 8.7 mV at ss and 0 C and 9.3 mV with ss devices and
bcs passives, with a turn-on no later than at slow and the cap_cmim corner setting the
difference in the second case, and at ss and 0 C a 1 mV decision
outlasts the hold by about 145 ps (design note on the crossed corners). The drawn block
uses 4.3 mW at typical (``th_transient.sp`` on the extraction), and VDDCK, which also feeds
the interpolators and clk_buffer, drew 8.6 mW of its 9 mW budget in the typical lane. The block
draws about 260 uA of average current from each CTLE output, and it has 306 MOS devices and 38
cap_cmim.
