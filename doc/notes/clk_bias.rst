Clock buffer and bias
=====================

Clock buffer
------------

Each of the four interpolator outputs has its own chain, so CK0 comes from IOP, CK1 from
QOP, CK2 from ION and CK3 from QON, and the four chains are identical. The input is
AC-coupled through a 100 fF cap_cmim onto an inverter whose gate is biased through
5 kohm of rppd from a replica inverter of the same size. The replica has its input tied
to its output, so it sits at the trip point (0.617 V at typical) and the input inverter
switches at the zero crossing of the incoming near-sine whatever its common mode. One
replica serves all four inputs. The two sides of each pair feed it opposite currents,
and its decoupling capacitor sees little. Two more inverters limit the signal, and the last of
them drives two taps:

* the slice clock CKk (a 3u/6u inverter into 50 fF),
* a divider clock tap, which only phase 0 uses.

The comparator clocks come from th_quad, which derives each from its slice's own hold
sequence (design note on the track-and-hold).

The unused taps on phases 1 to 3 carry a cap_cmim that matches the flop clock inputs on
phase 0, so the four chains see the same load. We didn't add any duty-cycle or skew
correction. The phase spacing follows the interpolators, and the duty cycle follows the
symmetry of the input waveform.

Reset and dividers
~~~~~~~~~~~~~~~~~~

The flops are true single-phase clock (TSPC) flops with an active-low clear, 13 devices
each. Three of them run on CK0 rising edges (taken from the phase 0 tap), all cleared by
RSTB. The first two form the usual synchroniser. RSTD falls without waiting for a clock
edge when RSTB falls, and rises just after the second CK0 rising edge once RSTB is high. The third delays RSTD by
one more CK0 period and releases the two divider flops, which run on CK0 falling edges.
Because that release comes while the divider clock is low, the first CK0 falling edge
after RSTD passes unused and CLKHALF first rises on the second one, 1.5 CK0 periods after
the edge that released RSTD.

CLKWORD toggles on the same CK0 falling edges as CLKHALF whenever CLKHALF goes high, so
every other CLKHALF rising edge coincides with a CLKWORD rising edge and the two clocks
reach the logic together. For example, if RSTD is released by the CK0 edge at time t,
CLKHALF and CLKWORD both rise at t + 2343.75 ps plus the flop delay. After that CLKHALF
rises every 3125 ps and CLKWORD every 6250 ps.

RSTD arrives 138 to 257 ps after the CK0 rising edge. The demuxes no longer take it
straight into their dividers. Each leaves reset on its own clock, along a chain that
starts at the demux on CK3, whose edge 3 UI later catches RSTD with time to spare at every
corner (design note on the demux).

Ports
~~~~~

===================  ====  ========================================================
Port                 Dir   Level and timing
===================  ====  ========================================================
IOP ION QOP QON      in    near-sines at 640 MHz, any common mode from 0.8 to 1.0 V,
                           200 to 600 mVpp a side, Q lags I by 90 degrees, about
                           18 fF each
RSTB                 in    CMOS, active low, asynchronous
CK0 CK1 CK2 CK3      out   CMOS, 50.4 % high, 56 ps rise and 51 ps fall (20 to 80 %)
                           into 50 fF, CK0 rises 207 ps after IOP crosses ION
RSTD                 out   CMOS, falls 206 ps after RSTB falls, rises 185 ps after a
                           CK0 rising edge, drives about 30 fF
CLKHALF CLKWORD      out   CMOS, 320 MHz and 160 MHz, see above, 20 fF each
VDD VSS              --    1.2 V
===================  ====  ========================================================

Results
~~~~~~~

The figures come from the schematic on ``benches/blocks/clk_buffer.sp``, with the
interpolator outputs modelled as sines of 400 mVpp a side at 0.9 V through 300 ohm and
20 fF, and the loads in the table above (a th_quad clock pin, a demux clock and wire on CKk).
Edges are taken at VDD/2. The figures were taken again after the comparator clocks moved
to th_quad (``python -m yelma.run_deck benches/blocks/clk_buffer.sp --corner C``).

===========================================  ========  ========  ========
Figure                                       Typical   Slow      Fast
===========================================  ========  ========  ========
CK0..CK3 duty cycle (%), highest             50.37     50.25     50.23
shortest phase spacing (ps)                  390.53    390.38    390.61
longest phase spacing (ps)                   390.72    390.87    390.63
CK2 falling after CK0 rising (ps)            5.7       3.7       3.6
CK0 rising after the input crossing (ps)     207       330       110
RSTD rising after CK0 rising (ps)            185.0     257.3     138.4
CLKHALF rising beyond 1.5 CK0 periods (ps)   228.7     315.0     169.6
CLKWORD rising after CLKHALF rising (ps)     -0.9      -1.1      -0.8
supply current (uA)                          493       438       609
===========================================  ========  ========  ========

At typical the supply current is 471 uA while RSTB is low and the dividers stand still,
so the dividers and RSTD add about 22 uA. The smallest and largest inputs (200 mVpp at
0.8 V and 600 mVpp at 1.0 V) change the duty cycle by less than 0.12 % and the spacings
by less than 0.1 ps at typical. Consecutive CLKHALF periods differ by 8 to 13 ps,
depending on whether CLKWORD rises or falls on the same edge.

Bias
----

The bias block is a current-mode bandgap on the kit's npn13G2. Two PMOS units (32u/2u) feed
node A, with one bipolar and 22 rppd units to VSS, and node B, with 3.5 units in series with
eight bipolars and 21 units to VSS. An amplifier with an NMOS pair forces A = B through the
common PMOS gate line G. Each branch then carries VBE/R2 plus dVBE/R1, which is a flat
voltage of about 1.08 V over the 21 units of R2, so every current that the block gives out is
a reference voltage over rppd. A consumer that turns the current back into a voltage on the
same rppd unit (the ladder, for example) gets a ratio of that reference voltage.

Every resistor that sets a current, and every ladder segment, is built from one rppd unit
(w=1u l=7.2u, about 1.95 kohm), so the ratios hold over the rppd corners and temperature.
The seven outputs are PMOS copies with 15 fingers against the unit's 8, about 50 uA at
typical, and move with the rppd corner (about -10 % at slow and +11 % at fast). A third
branch puts a unit copy into ten units, and its voltage (REF, about 0.52 V) is the printed
reference. The bipolars run with self-heating off.

While A is low, a weak PMOS holds node S high and an NMOS pulls G down until the core carries
current. The amplifier's tail is a copy from G, so it starts together with the core.

The figures come from ``python -m yelma.run_deck benches/blocks/bias.sp --corner C``
(schematic). The deck also runs each corner's process at 0 C and 100 C with 1.14 V, which
gives the crossed corners: slow at 0 C (ss, 1.14 V) and fast at 100 C (ff, 1.14 V).

==============================================  ========  ========  ========
Figure                                          Typical   Slow      Fast
==============================================  ========  ========  ========
reference REF at the corner (V)                 0.5154    0.5164    0.5143
REF at 0 C, 1.14 V (V)                          0.5174    0.5197    0.5160
REF at 100 C, 1.14 V (V)                        0.5139    0.5164    0.5137
output into a 4u/1u diode (uA)                  50.34     45.40     55.82
output at 0.45 V and 0.6 V on the pin (uA)      50.46,    45.57,    55.88,
                                                50.17     45.31     55.57
supply current, outputs in (uA)                 447       403       496
within 2 % after a 100 ns ramp (ns)             103       368       54
REF 1 us after a 100 ns ramp (V)                0.5154    0.5161    0.5143
REF 2 us after a 10 us ramp (V)                 0.5154    0.5164    0.5143
==============================================  ========  ========  ========

Over the five corners REF stays within -0.33 % and +0.82 % of typical (fast at 100 C and
slow at 0 C are the ends). Every run, the crossed corners included, starts from both ramps
to the same REF as its operating point; at slow the 100 ns ramp is still 0.06 % short after
1 us.

Design failures
~~~~~~~~~~~~~~~

The first bias block was a diode-connected PMOS into rppd, so its current was (VDD - VSG)/R
and moved -20 % and +27 % at slow and fast. The ladder step followed it.

The first bandgap amplifier had a PMOS pair reading both legs a third of the way up, with an
NMOS mirror. Its output balances near the NMOS gate voltage, far from the 0.46 to 0.6 V that
G needs, and with its low gain A and B differed by 2 to 6 mV. An NMOS pair on A and B with a
PMOS mirror at the core's current density balances where G sits, and A and B now agree
within 0.2 mV.

With equal legs the core had a second operating point at fast and 0 C, with A = B = 0.5 V,
the bipolars nearly off and the legs acting as plain resistors, so the amplifier saw no
error. The start-up sense saw 0.5 V on A and stayed off, and a flash deck started there with
half the ladder current. One extra unit on A's leg puts A above B in that state, so the
amplifier turns the current up, and the sense NMOS is now long and weak (0.5u/4u).

The bipolars' self-heating node made the operating point fail with NaN during gmin stepping,
so self-heating is off. At about 10 uW a device it is negligible.

Design failures
---------------

The first input stage was a self-biased inverter with 38 kohm from its output back to its
gate. It gave CK duty cycles of 49.4 %, because the resistor sets the mean of the inverter
output, and that output clips unevenly between the rails, so its mean is not at the
crossing point. Biasing the gate from a separate replica inverter fixed it, and the input
inverter now switches at the zero crossing.

With four inverters in the comparator clock path CKCk came 143 ps after CKk, and with two
small ones it still came 128 ps after. Two inverters with the first at 1u/2u give 78 to
80 ps. (The comparator clock path has since moved to th_quad.)

Once the reset logic hung on the phase 0 tap, CK0 came 1.6 ps late against the other
three phases (spacings of 392.2 and 389.0 ps). The dummy cap_cmim on the other taps
brings all spacings within 0.2 ps of each other.

The CLKWORD mux first took the inverted word from the flop's own QB node. That dynamic
node then carried the mux as extra load, and CLKWORD came 21 ps after CLKHALF. Feeding
the mux from a static inverter on CLKWORD overshot to CLKWORD 17 ps early, because the
CLKHALF flop still took its input from its own QB node. Both flops now take their inputs
from static inverters, and the skew is under 1.1 ps at every corner.

Open points
-----------

The comparator clock no longer comes from the clock buffer. A matched delay here could not
keep it behind the hold switches of th_quad over the corners, so th_quad now derives it
from each slice's own hold sequence (design note on the track-and-hold).

From the input crossing to CK0 the buffer takes 117 ps at fast and 344 ps at slow. Together
with the interpolators this moves the sampling instant by more than a third of a UI over the
corners at a fixed interpolator code, and the phase loop has to absorb it.

The output currents now move with the rppd corner (-10 % at slow, +11 % at fast), which keeps
the voltages that the consumers make on rppd constant. The CTLE output common mode then
follows VDD (0.681, 0.723 and 0.763 V at slow, typical and fast), because its load divider
and tail current no longer offset each other, and 0.763 V at fast is above the 0.75 V of the
signal plan.

With mismatch the single-ended input stage puts the sampling instants 13 to 157 ps off their
spacing (10 ps stretch goal), because a few millivolts of trip offset move the crossing far
along the interpolator's 84 mV near-sine at code 16. A differential input stage with
AC-coupled pre-amplifiers brought that to 6.7 to 29.6 ps (median 18.7 over 20 samples at typical), but it draws about 1.2 mW more and delays CKk by about 190 ps more,
which moves the lane's sampling instant at code 0 into the data crossing. The interpolator
note has the design and its figures. It needs its delay matched to this stage before it can
replace it.
