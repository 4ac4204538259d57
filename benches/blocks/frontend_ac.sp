* YELMA front end at small signal: pad, termination and CTLE into the estimated th_quad load
.include header.spice
.include cells.spice

.param rsource=50 ccouple=100n rswitch=100 chold=100f cswitch=60f

* one supply a block, so each current reads on its own
vddpad vddpad 0 {vdd}
vddterm vddterm 0 {vdd}
vddctle vddctle 0 {vdd}
vddbias vddbias 0 {vdd}
vss vss 0 0

* bias block stand-in, 50 uA sourced into IBIAS
ibias vddbias ibias 50u

ven en 0 {vdd}
vtrim trim 0 0

* driver, 50 ohm a side, AC-coupled as in the channel
vdrvp drvp 0 dc 0 ac 1
vdrvn drvn 0 dc 0 ac 1 180
rdrvp drvp drp {rsource}
rdrvn drvn drn {rsource}
ccouplep drp rxp {ccouple}
ccouplen drn rxn {ccouple}

xpadp rxp padp vddpad vss rx_pad
xpadn rxn padn vddpad vss rx_pad
xterm padp padn vcmt vss vddterm vss rx_term
xctle padp padn vcmt outp outn ibias en trim vddctle vss ctle

* th_quad estimate a side: two tracking slices through their switches, plus switch and wire
rtrackp1 outp holdp1 {rswitch}
ctrackp1 holdp1 0 {chold}
rtrackp2 outp holdp2 {rswitch}
ctrackp2 holdp2 0 {chold}
cloadp outp 0 {cswitch}
rtrackn1 outn holdn1 {rswitch}
ctrackn1 holdn1 0 {chold}
rtrackn2 outn holdn2 {rswitch}
ctrackn2 holdn2 0 {chold}
cloadn outn 0 {cswitch}

* a lone pad at the centre-tap voltage, for its capacitance
vpadprobe padprobe 0 dc 0.8 ac 1
xpadprobe padprobe padprobe_core vddpad vss rx_pad

* test current into the outputs for the output pole, off until altered
iprobep 0 outp dc 0 ac 0
iproben 0 outn dc 0 ac 0 180

.control
save all @n.xctle.xtail_p.nsg13_lv_nmos[ids]
op
let output_cm_v = (v(outp) + v(outn)) / 2
let vcm_v = v(vcmt)
let ctle_supply_ma = -i(vddctle) * 1e3
let ctle_power_mw = ctle_supply_ma * v(vddctle)
let term_supply_ua = -i(vddterm) * 1e6
let pad_supply_ua = -i(vddpad) * 1e6
let source_node_v = v(xctle.sp)
let tail_gate_v = v(xctle.gmain)
let ibias_pin_v = v(ibias)
let cascode_source_v = v(xctle.signal_dn)
let tail_current_ma = @n.xctle.xtail_p.nsg13_lv_nmos[ids] * 1e3
let supply = v(vddctle)
set supply_v = $&supply
print output_cm_v vcm_v ctle_supply_ma ctle_power_mw term_supply_ua pad_supply_ua source_node_v cascode_source_v tail_gate_v ibias_pin_v tail_current_ma

* gain, peaking and match
ac dec 100 1e6 20e9
let gain_db = db(v(outp, outn) / v(padp, padn))
let match_db = -db(v(padp, padn) - 1)
meas ac ctle_dc_gain_db find gain_db at=1e6
meas ac ctle_gain_1g28_db find gain_db at=1.28e9
meas ac ctle_peak_gain_db max gain_db from=1e6 to=20e9
let near_peak = ctle_peak_gain_db - 0.01
meas ac ctle_peak_freq when gain_db=near_peak rise=1
meas ac return_loss_db min match_db from=1e6 to=1.28e9
let pad_farad = -imag(i(vpadprobe)) / (2 * pi * frequency)
meas ac pad_capacitance find pad_farad at=1.28e9
let pad_capacitance_ff = pad_capacitance * 1e15
let ctle_peaking_db = ctle_gain_1g28_db - ctle_dc_gain_db
let ctle_peak_freq_ghz = ctle_peak_freq / 1e9
print ctle_peaking_db ctle_peak_freq_ghz pad_capacitance_ff

* output pole from the output impedance with the input at rest
alter @vdrvp[acmag] = 0
alter @vdrvn[acmag] = 0
alter @iprobep[acmag] = 1
alter @iproben[acmag] = 1
ac dec 100 1e6 20e9
let zout = mag(v(outp, outn))
meas ac zout_low find zout at=1e6
let zcorner = zout_low / sqrt(2)
meas ac ctle_output_pole when zout=zcorner
let ctle_output_pole_ghz = ctle_output_pole / 1e9
let ctle_load_ohm = zout_low / 2
print ctle_output_pole_ghz ctle_load_ohm

* what leaks through in trim mode
alter @iprobep[acmag] = 0
alter @iproben[acmag] = 0
alter @vdrvp[acmag] = 1
alter @vdrvn[acmag] = 1
alter vtrim dc = $supply_v
ac dec 100 1e6 20e9
let leak_db = db(v(outp, outn) / v(padp, padn))
meas ac trim_gain_1g28_db find leak_db at=1.28e9
meas ac trim_gain_max_db max leak_db from=1e6 to=20e9
.endc
.end
