* input: differential return loss at RXP/RXN with the real front end and th_quad, two slices tracking

vdda vdda 0 {vdd}
vddck vddck 0 {vdd}
vss vss 0 0

* bench driver, 50 ohm a side, AC-coupled with 10 nF as in the channel
vdrvp drvp 0 dc 0 ac 0.5
vdrvn drvn 0 dc 0 ac 0.5 180
rdrvp drvp coupp 50
rdrvn drvn coupn 50
ccoupp coupp sensep 10n
ccoupn coupn sensen 10n
vsensep sensep rxp 0
vsensen sensen rxn 0

* front end, one instance a line so that a port change is a one-line edit
xpadp rxp padp vdda vss rx_pad
xpadn rxn padn vdda vss rx_pad
xterm padp padn vcmt vss vdda vss rx_term
xbias ibctle ibpii ibpiq iblad0 iblad1 iblad2 iblad3 ibclk vdda vss bias
xctle padp padn vcmt ctp ctn ibctle vdda vss vdda vss ctle
cwctp ctp vss 20f ; estimated wire load, CTLE to the four slices
cwctn ctn vss 20f ; estimated wire load, CTLE to the four slices

* track-and-hold, slices 0 and 1 tracking, input short off
xth ctp ctn vss vddck vddck vss vss h0p h0n h1p h1n h2p h2n h3p h3n ckc0 ckc1 ckc2 ckc3 vcms vddck vss th_quad
cwh0p h0p vss 10f ; estimated wire load, hold node to its flash
cwh0n h0n vss 10f ; estimated wire load, hold node to its flash
cwh1p h1p vss 10f ; estimated wire load, hold node to its flash
cwh1n h1n vss 10f ; estimated wire load, hold node to its flash
cwh2p h2p vss 10f ; estimated wire load, hold node to its flash
cwh2n h2n vss 10f ; estimated wire load, hold node to its flash
cwh3p h3p vss 10f ; estimated wire load, hold node to its flash
cwh3n h3n vss 10f ; estimated wire load, hold node to its flash
cwckc0 ckc0 vss 30f ; estimated wire load, comparator clock along the flash
cwckc1 ckc1 vss 30f ; estimated wire load, comparator clock along the flash
cwckc2 ckc2 vss 30f ; estimated wire load, comparator clock along the flash
cwckc3 ckc3 vss 30f ; estimated wire load, comparator clock along the flash

.control
op
let ctle_output_cm_v = (v(ctp) + v(ctn)) / 2
let centre_tap_v = v(vcmt)
let ibias_pin_v = v(ibctle)
* th_quad is its extraction here, which flattens the slices' names
let track_gate_v = v(xth.xslice0_xswitch_p_gate)
let hold_gate_v = v(xth.xslice2_xswitch_p_gate)
print ctle_output_cm_v centre_tap_v ibias_pin_v track_gate_v hold_gate_v

* the pins' differential impedance against 100 ohm
ac dec 100 1e6 1.28e9
let vdiff = v(rxp) - v(rxn)
let idiff = (i(vsensep) - i(vsensen)) / 2
let zdiff = vdiff / idiff
let match_db = -db((zdiff - 100) / (zdiff + 100))
meas ac return_loss_db min match_db
let zlow = mag(zdiff)
meas ac zdiff_low_ohm find zlow at=1e6
.endc
.end
