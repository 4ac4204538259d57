Receive front end
=================

The front end takes the two input pins to the track-and-hold. Each pin has its own ``rx_pad``
(the kit's 2 kV ESD diodes and the pad metal), ``rx_term`` puts 100 ohm across the pair with a
0.8 V centre tap, and ``ctle`` equalises the channel with one source-degenerated NMOS stage.
Every figure below comes from the schematic.

Pad
---

The pad cell holds ``diodevdd_2kv`` and ``diodevss_2kv`` at the pad and a 130 fF capacitor for
the pad metal, because the kit's bondpad model is empty. At 0.8 V each diode adds about 26 fF,
so a pad is 199 fF at typical. A 2 ohm rppd strap joins PAD to CORE, since a subcircuit can't
short two of its ports.

Termination
-----------

Two 50 ohm rppd legs run from INP and INN to VCM. The centre tap comes from a 10 kohm over
20 kohm divider (40 uA, 48 uW) and is decoupled by 2 pF of cap_cmim. VCM is a ratio of VDD, so
it reads 0.76 V at slow and 0.84 V at fast. The CTLE's dummy pair uses VCM as its gate bias.

CTLE
----

The signal pair (120 um, L = 0.2 um) has a tail each, with 560 ohm and 1.2 pF between the
sources. Rs sets the DC gain and Cs the zero, and the tails' drain capacitance adds to Cs. We
use L = 0.2 um rather than the minimum because the longer device has a lower threshold here,
which lifts the source nodes by about 50 mV at the same width, and because the kit's fixed 2 nm
length mismatch is worth far less at 0.2 um.

The drains reach the outputs through 24 um cascodes whose gates sit at VDD. A 120 um drain on
the output would cost about 70 fF, and the estimated th_quad load already takes most of the
capacitance that a 2.5 GHz pole allows. The cascodes can't be much narrower, because a higher
cascode Vgs pushes the signal pair into triode.

Each output sits on a divider, 218 ohm to VDD and about 820 ohm to VSS through a switch on EN.
This gives a 172 ohm AC load for the output pole and a 0.72 V output common mode with only
1.3 mA a side in the signal pair. With plain loads the same pole and common mode needed 2.7 mA a
side (6.6 mW), and the higher tail current pulled the source nodes down to 0.2 V.

The tails are 800 um by 2 um and sit at about 0.27 V, just short of saturation. The reference
(30 um by 2 um) is sized in place for 1.3 mA from the 50 uA on IBIAS. A 2.8 kohm rppd lifts the
IBIAS pin to 0.47 V, the level the bias block expects.

Trim mode
~~~~~~~~~

The dummy pair is a copy of the signal path (pair, cascodes and tails) with its gates on VCMIN.
TRIM=1 turns the signal tails off and the dummy tails on, opens the signal cascodes and closes
the dummy cascodes. The same current then flows in the same loads, so the outputs keep their
common mode and carry no data. Small switches hold the idle pair's source nodes at ground,
because they would otherwise float on leakage and follow the data at the gates. The open
signal cascodes leave only their drain-source capacitance between the data and the
outputs.

The tail gates are large, so the outputs need about 1 us to settle after EN or TRIM changes
(0.93 us at slow). During a TRIM change the common mode jumps by up to 245 mV before it
settles.

Enable
~~~~~~

EN=0 pulls both tail gate lines to VSS and opens the divider switches, so the CTLE draws under
1 uA at typical and the outputs rise to VDD. The 50 uA into IBIAS keeps flowing.

Ports
-----

======= =============================== ========= ====================================================
Block   Port                            Direction Level
======= =============================== ========= ====================================================
rx_pad  PAD                             in        pin, swings about 0.8 V by +-200 mV at full data swing
rx_pad  CORE                            out       PAD through 2 ohm
rx_term INP, INN                        in        pad cores, common mode set here
rx_term VCM                             out       0.8 V at typical (0.667 of VDD), 6.7 kohm source, 2 pF
rx_term PRECHARGE                       in        logic level, 1 holds VCM from about 46 ohm (channel note)
ctle    INP, INN                        in        0.8 V common mode, linear to about +-200 mV differential
ctle    VCMIN                           in        VCM of rx_term, no DC load
ctle    OUTP, OUTN                      out       0.72 V common mode, signal within +-170 mV differential
ctle    IBIAS                           in        50 uA sourced into the pin, which sits at 0.47 V
ctle    EN                              in        logic level, 1 enables
ctle    TRIM                            in        logic level, 1 moves the tails to the dummy pair
all     VDD, VSS                        supply    1.2 V
======= =============================== ========= ====================================================

Results
-------

The CTLE drives, on each output, the estimated th_quad load of two 100 fF hold capacitors
through 100 ohm and 60 fF of switch and wire. IBIAS comes from an ideal 50 uA source, and the
driver is AC-coupled with 50 ohm a side. Each deck runs on its own, for example::

    .venv/bin/python -m yelma.run_deck benches/blocks/frontend_ac.sp --corner slow \
        --cells rx_pad,rx_term,ctle --rundir build/runs/frontend/frontend_ac

``frontend_dc.sp`` needs only ``rx_term,ctle``.

====================================== ========== ========== ========== ==================
Figure                                 typical    slow       fast       Deck
====================================== ========== ========== ========== ==================
Return loss to 1.28 GHz (dB)           21.2       20.2       20.3       frontend_ac
Pad capacitance at 0.8 V (fF)          199        202        198        frontend_ac
CTLE DC gain (dB)                      -6.92      -7.40      -6.86      frontend_ac
Peaking at 1.28 GHz (dB)               9.82       9.31       9.35       frontend_ac
Gain maximum (dB at GHz)               3.09, 1.56 1.91, 1.25 2.97, 1.78 frontend_ac
Output pole (GHz)                      2.61       2.34       2.85       frontend_ac
Output common mode (V)                 0.725      0.661      0.786      frontend_ac
Centre tap (V)                         0.799      0.759      0.839      frontend_ac
Tail current a side (mA)               1.30       1.26       1.36       frontend_ac
IBIAS pin (V)                          0.470      0.501      0.427      frontend_ac
CTLE supply (mA)                       4.36       3.95       4.84       frontend_ac
CTLE power (mW)                        5.23       4.51       6.10       frontend_ac
Termination supply (uA)                40.1       34.2       47.0       frontend_ac
CTLE supply with EN=0 (uA)             0.78       4.13       0.80       frontend_dc
Gain loss at 400 mV differential (%)   14.1       1.0        14.8       frontend_dc
Settling after EN or TRIM (us)         0.62       0.93       0.48       frontend_dc
Trim gain at 1.28 GHz (dB)             -148       -128       -132       frontend_ac
Trim residue, peak (uV)                2.7        3.0        2.5        frontend_trim
Trim common-mode shift (mV)            -0.0003    -0.0003    0.0001     frontend_trim
Stand-in channel SDD21 (dB)            -15.07     -14.74     -15.46     frontend_channel
Main cursor (mV)                       132        133        121        frontend_channel
Pre, first and second post cursor (mV) 6.8, 8.6,  9.2, 14.5, 5.7, 7.8,  frontend_channel
                                       -6.9       -10.3      -2.2
PRBS7 output peak (mV)                 +-168      +-179      +-149      frontend_channel
====================================== ========== ========== ========== ==================

The trim residue is the peak of the differential output about its mean, with PRBS7 at the full
800 mVppd straight into the pads. The gain loss compares the average DC gain out to 400 mV
differential with the small-signal gain. It comes from the signal pair's drain running into
triode on the high side. Through the stand-in channel the PRBS7 output peak matches the linear
bound from the pulse response (167 mV) to within 1 %, so the loss does not show there.

``frontend_channel.sp`` uses a stand-in for the 75 cm channel with its delay removed: three RC
shelves and four poles fitted to 5.36 dB/sqrt(GHz) of skin loss and 7.19 dB/GHz of dielectric
loss. Its cursors are a guide until the channel model exists.

Return loss at the pins
~~~~~~~~~~~~~~~~~~~~~~~

The locked return loss comes from ``benches/input.sp``, which signoff runs at every corner
(``signoff sim signoff/yelma.toml input --corner C``, about 4 CPU seconds). The deck drives
RXP and RXN through 50 ohm a side and 10 nF, and takes the differential impedance at the pins
from the pin voltages and the currents into them, so the driver's coupling capacitors don't
enter the reference. Behind the pads sit the termination, the CTLE biased from the bias
block's IBCTLE output, and th_quad with CK0 and CK1 high and CK2 and CK3 low, so two slices
track as they do at any instant in operation.

An AC analysis can't keep the boost capacitors charged. At the operating point the gates of
the tracking switches sit where leakage leaves them (1.16 V at typical) and not near 1.8 V as
in a transient. The return loss doesn't see this. With all four slices holding, or all four
tracking, it moves by less than 0.01 dB at typical, because the CTLE cascodes hide th_quad
from the pins.

=================================== ========== ========== ==========
Figure                              typical    slow       fast
=================================== ========== ========== ==========
Return loss to 1.28 GHz (dB)        20.92      18.96      21.72
Differential impedance, 1 MHz (ohm) 103.7      112.9      94.9
Centre tap (V)                      0.799      0.759      0.839
CTLE output common mode (V)         0.723      0.706      0.732
IBCTLE pin (V)                      0.472      0.450      0.480
=================================== ========== ========== ==========

The worst point is 1.28 GHz at every corner, where the pad and ESD capacitance dominates. At
slow the rppd legs are high and the match at low frequency is 24 dB. The development deck
``frontend_ac.sp`` gave 21.2 dB at typical behind the pad strap with an ideal bias.

Offset
~~~~~~

The offset is referred to the CTLE output, where the ADC sees it. We swapped the typical
header's model sections for the kit's mismatch sections (``mos_tt_mismatch``,
``res_typ_mismatch``, ``cap_typ_mismatch``) and ran ``frontend_dc.sp`` with seeds 1 to 50:

=================================================== ========== =========
Figure                                              sigma (mV) worst (mV)
=================================================== ========== =========
Output offset, signal mode                          1.27       2.90
Output offset, trim mode                            1.11       3.25
Signal-mode offset that the trim mode doesn't show  1.00       3.12
Common-mode shift from signal to trim mode          0.33       0.90
=================================================== ========== =========

With only one kind of mismatch switched on (30 samples each), the load dividers give 0.96 mV
of sigma and the MOS devices 0.80 mV. The trim mode shows the divider part exactly, so what the
comparator trim can't see comes from the MOS devices of the signal path. The DC gain spreads by
0.05 dB (sigma). Five samples of ``frontend_trim.sp`` give a trim residue of at most 3.9 uV.

Design notes
------------

Signal pair on the output
  The first CTLE had 120 um signal and dummy pairs with their drains on the outputs. The output
  pole came out at 1.6 GHz, because the two drains added about 220 fF. Cascodes at VDD now hide
  the signal pair, and the dummy pair sits behind its own cascodes.

Tails near triode
  With plain rppd loads each side needed 2.7 mA, and the source nodes sat at 0.2 V (0.16 V at
  slow). The tails' output resistance fell to a few hundred ohms there and shunted Rs, so the DC
  gain went from -6 dB at typical to -1.5 dB at slow. The divider loads cut the tail current to
  1.3 mA, the longer signal pair lifted the sources, and the DC gain now stays within 0.6 dB over
  the three corners.

Minimum-length signal pair
  At L = 0.13 um the MOS part of the output offset sigma was 1.9 mV. The kit draws a 2 nm
  length error for each device whatever its area, which is worth much more at the minimum
  length. At L = 0.2 um and about the same gate area the MOS part fell to about 1 mV.

Narrow cascodes
  A 16 um cascode saved some output capacitance but its higher Vgs left the signal pair deep in
  triode. The DC gain fell to -8.4 dB and the peaking to 6.8 dB, so we went back to 24 um.

Narrow dummy cascodes
  With 12 um dummy cascodes the dummy pair ran in triode, its tails lost current and the trim
  mode moved the common mode by 25 mV. The dummy path is now an exact copy of the signal path.

IBIAS pin too low
  The wide, long reference put the IBIAS pin at 0.33 V, below the 0.45 to 0.6 V that the bias
  block is built for. A 2.8 kohm rppd in series lifts it to 0.47 V.

Floating nodes in trim
  Without the hold-down switches the idle pair's sources floated on leakage, so small switches
  now hold them at ground. Separately, some corners and mismatch samples of the transient decks
  stopped with a time step below 1e-24 s at a pattern breakpoint, with or without the switches.
  A 1 Tohm shunt on every node (``rshunt=1e12``) cures it and moves no figure.

Stale termination port
  After ``rx_term`` gained its PRECHARGE port, the four front-end decks still called it with
  five nets, and ngspice stopped on them at every corner. They now tie PRECHARGE low, as the
  lane does after the common-mode wait, and ``frontend_ac`` and ``frontend_dc`` give the
  typical figures above again.

Open points
-----------

- The CTLE takes 5.23 mW at typical against 5.0 mW in the budget. The output pole into the
  estimated load sets the 172 ohm AC load, and the 0.72 V common mode then sets the current.
- At slow the output pole is 2.34 GHz, because the rppd loads are 10 % higher there.
- At fast the output common mode is 0.786 V, above 0.75 V, because the divider follows VDD.
  A bias current that rises as the rppd sheet resistance falls would take about 15 mV off.
- The four tails take 6400 um2 of gate area.
- The cursors rest on the stand-in channel and on the estimated th_quad load.
- At ff, 1.14 V and 100 C with bcs passives, one of the crossed corners, the DC gain falls to
  -8.79 dB and the peaking to 8.05 dB, 3.6 dB less gain at 1.28 GHz than at typical (design
  note on the crossed corners).
