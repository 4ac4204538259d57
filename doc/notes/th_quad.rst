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
compensation. When CKk rises, RESET shorts the hold pair, TRACK_LATE follows two stages
after TRACK, RESET ends and the switch comes on.

At typical the effective sampling instant is 150 ps after CKk falls at the pin, the gate is
0.5 V above the hold node 185 ps after it, and the held value is within 1 mV on each side
338 ps after it (474 ps at slow). The comparator clock should rise after that. When CKk
rises, the gate is 0.5 V above the hold node after 321 ps (455 ps at slow).

The delayed turn-on is deliberate. Slice k+2 samples on the same edge at which slice k
starts to track, so slice k must not touch the input until slice k+2 is off.

When a slice starts to track, its hold capacitors share charge with the input. With the
250 ohm CTLE output and two slices tracking, the input recovers with a time constant of
roughly 250 ohm times 460 fF, or 115 ps, and the slice before it samples only about 250 ps
later. Without a reset this left up to 30 mV of the sample held four UI earlier in the next
slice's sample. RESET shorts the hold pair between the rising clock and the turn-on, so what
is left depends on the present input instead and acts as a small gain loss and short ISI.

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

=========================  =====  ========================================================
Port                       Dir    Level and timing
=========================  =====  ========================================================
INP, INN                   in     0.6 to 0.75 V common mode, +-200 mV differential, about
                                  250 ohm source, 58 fF a side with every slice holding
SHORT                      in     CMOS, static during the trim
CK0 .. CK3                 in     CMOS 640 MHz, 50 % duty, 90 degrees apart, about 11 fF
H0P .. H3N                 out    held pair of slice k, valid from about 340 ps after CKk
                                  falls (474 ps at slow) until CKk rises
VCMS                       out    held common mode, only while SHORT is asserted
VDD, VSS                   supply 1.2 V
=========================  =====  ========================================================

The slices draw about 210 uA of average current from each input, because the charge that
lifts the bottom plate, the gate and the compensation at each start of track is dumped to
ground in the next hold. The CTLE must carry this current in its loads.

Results
-------

All figures are from the schematic, with 55 fF of comparator gates and wire on every hold
node, a 250 ohm source a side and clocks from a 4x inverter.

==========================  ========  ======  ======  ================
Figure                      Typical   Slow    Fast    Deck
==========================  ========  ======  ======  ================
th_bw_min_ghz               1.73      1.56    1.80    th_bandwidth.sp
th_bw_pin_min_ghz           8.09      5.93    10.3    th_bandwidth.sp
th_bw_two_tracking_ghz      1.15      1.11    1.09    th_bandwidth.sp
th_aperture_ps              150       208     110     th_transient.sp
th_gate_off_ps              185       253     139     th_transient.sp
th_gate_on_ps               321       455     237     th_transient.sp
th_held_settled_ps          338       474     248     th_transient.sp
th_gain                     0.971     0.969   0.974   th_transient.sp
th_error_rms_mv             0.09      0.11    0.10    th_transient.sp
th_error_max_mv             0.20      0.29    0.24    th_transient.sp
th_error_raw_max_mv         5.08      5.23    4.86    th_transient.sp
th_pedestal_cm_mv           -1.1      18.6    -19.8   th_transient.sp
th_droop_max_mv             0.03      0.05    0.09    th_transient.sp
th_power_uw                 1789      1578    2034    th_transient.sp
th_input_current_ua         208       196     214     th_transient.sp
th_settle_error_mv          1.89      5.00    0.62    th_settling.sp
th_short_residue_mv         5.85      6.80    4.53    th_short.sp
th_short_held_diff_mv       0.84      3.58    0.01    th_short.sp
th_vcms_error_mv            8.1       25.2    17.7    th_short.sp
th_vcms_ripple_mv           20.8      18.9    26.3    th_short.sp
th_input_hold_ff            57.8      58.5    57.3    th_load.sp
th_clock_pin_low_ff         11.0      10.6    11.4    th_load.sp
==========================  ========  ======  ======  ================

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

Open points
-----------

The bandwidth from the 250 ohm source is 1.7 GHz at typical and 1.6 GHz at slow, and 1.1 GHz
with two slices tracking, against a 3 GHz target. Meeting it needs a lower CTLE output
impedance or a smaller hold capacitor. At slow the settling error is 5 mV. The turn-on comes
later there, so most likely the input has less time to recover before the previous slice
samples. The block uses
1.8 mW of the 4 mW shared with clk_buffer, and it draws 210 uA of average current from each
CTLE output. It has 282 MOS devices and 38 cap_cmim.
