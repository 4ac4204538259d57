* YELMA front end behind a stand-in channel: pulse response and PRBS7 at the CTLE outputs
.include header.spice
.include cells.spice

.param rsource=50 ccouple=100n rswitch=100 chold=100f cswitch=60f swing=0.4
.param pulse_gain=1 prbs_gain=0

vddpad vddpad 0 {vdd}
vddterm vddterm 0 {vdd}
vddctle vddctle 0 {vdd}
vddbias vddbias 0 {vdd}
vss vss 0 0
ibias vddbias ibias 50u
ven en 0 {vdd}
vtrim trim 0 0

* driver symbols, normalised to +-1: one isolated 1 UI pulse, or PRBS7 at 2.56 GBd
vpulse pulse 0 dc 0 ac 1 pwl(0 0 2n 0 2.1n 1 2.390625n 1 2.490625n 0)
vpattern pattern 0 pwl(
+ 0.000p 0 900.000p 0 1000.000p 1 1290.625p 1 1390.625p -1 3634.375p -1 3734.375p 1
+ 4025.000p 1 4125.000p -1 5978.125p -1 6078.125p 1 6759.375p 1 6859.375p -1 8321.875p -1
+ 8421.875p 1 8712.500p 1 8812.500p -1 9103.125p -1 9203.125p 1 9493.750p 1 9593.750p -1
+ 10665.625p -1 10765.625p 1 12228.125p 1 12328.125p -1 13009.375p -1 13109.375p 1 13400.000p 1
+ 13500.000p -1 14571.875p -1 14671.875p 1 14962.500p 1 15062.500p -1 15353.125p -1 15453.125p 1
+ 16134.375p 1 16234.375p -1 16915.625p -1 17015.625p 1 18087.500p 1 18187.500p -1 18478.125p -1
+ 18578.125p 1 18868.750p 1 18968.750p -1 19259.375p -1 19359.375p 1 19650.000p 1 19750.000p -1
+ 20431.250p -1 20531.250p 1 22384.375p 1 22484.375p -1 22775.000p -1 22875.000p 1 23165.625p 1
+ 23265.625p -1 24728.125p -1 24828.125p 1 25900.000p 1 26000.000p -1 27071.875p -1 27171.875p 1
+ 27462.500p 1 27562.500p -1 28243.750p -1 28343.750p 1 28634.375p 1 28734.375p -1 29415.625p -1
+ 29515.625p 1 30196.875p 1 30296.875p -1 30587.500p -1 30687.500p 1 31368.750p 1 31468.750p -1
+ 31759.375p -1 31859.375p 1 32150.000p 1 32250.000p -1 32540.625p -1 32640.625p 1 33321.875p 1
+ 33421.875p -1 33712.500p -1 33812.500p 1 35275.000p 1 35375.000p -1 35665.625p -1 35765.625p 1
+ 36446.875p 1 36546.875p -1 37618.750p -1 37718.750p 1 38400.000p 1 38500.000p -1 38790.625p -1
+ 38890.625p 1 39181.250p 1 39281.250p -1 39962.500p -1 40062.500p 1 40353.125p 1 40453.125p -1
+ 40743.750p -1 40843.750p 1 41915.625p 1 42015.625p -1 42306.250p -1 42406.250p 1 43478.125p 1
+ 43578.125p -1 44259.375p -1 44359.375p 1 45040.625p 1 45140.625p -1 45821.875p -1 45921.875p 1
+ 46212.500p 1 46312.500p -1 46603.125p -1 46703.125p 1 46993.750p 1 47093.750p -1 47384.375p -1
+ 47484.375p 1 47775.000p 1 47875.000p -1 48165.625p -1 48265.625p 1
+ )
esymbolp symbolp 0 pulse 0 {pulse_gain}
esymbol symbol symbolp pattern 0 {prbs_gain}

* stand-in for the 75 cm channel without its delay, three RC shelves and four poles fitted to
* 5.36 dB/sqrt(GHz) of skin loss and 7.19 dB/GHz of dielectric loss (-15 dB at 1.28 GHz)
rchannel1a symbol channel1 2507.4
rchannel1b channel1 channel1c 32316.4
cchannel1 channel1c 0 1p
echannel1 buffer1 0 channel1 0 1
rchannel2a buffer1 channel2 566.9
rchannel2b channel2 channel2c 3759.4
cchannel2 channel2c 0 1p
echannel2 buffer2 0 channel2 0 1
rchannel3a buffer2 channel3 353.4
rchannel3b channel3 channel3c 395.6
cchannel3 channel3c 0 1p
echannel3 buffer3 0 channel3 0 1
rchannel4 buffer3 channel4 93.8
cchannel4 channel4 0 1p
echannel4 buffer4 0 channel4 0 1
rchannel5 buffer4 channel5 93.9
cchannel5 channel5 0 1p
echannel5 buffer5 0 channel5 0 1
rchannel6 buffer5 channel6 93.9
cchannel6 channel6 0 1p
echannel6 buffer6 0 channel6 0 1
rchannel7 buffer6 channel7 93.9
cchannel7 channel7 0 1p
echannel7 received 0 channel7 0 1

* driver, 800 mVppd into 100 ohm, 50 ohm a side, AC-coupled as in the channel
edrvp drvp 0 received 0 {swing}
edrvn drvn 0 received 0 {-swing}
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

* Some corners and mismatch samples stalled at a pattern breakpoint with a step near 1e-24 s.
* A 1 Tohm shunt on every node cures it without moving any figure.
.option rshunt=1e12

.control
* loss from the symbol source to the far pads, as SDD21 of a matched 100 ohm load
ac lin 1 1.28e9 1.28e9
let channel_sdd21_db = db(v(padp, padn) / (0.4 * v(symbol)))
print channel_sdd21_db

* pulse response of one 1 UI symbol
tran 1p 9n 0 1p
let output = (v(outp) - v(outn)) * 1e3
let pad = (v(padp) - v(padn)) * 1e3
meas tran main_cursor_mv max output from=2n to=9n
meas tran pad_cursor_mv max pad from=2n to=9n
let near_peak = main_cursor_mv - 0.01
meas tran cursor_time when output=near_peak rise=1
let ui = 390.625e-12
let at_pre = cursor_time - ui
let at_post1 = cursor_time + ui
let at_post2 = cursor_time + 2 * ui
meas tran pre_cursor_mv find output at=$&at_pre
meas tran post1_cursor_mv find output at=$&at_post1
meas tran post2_cursor_mv find output at=$&at_post2

* worst PRBS peak from the cursors, by peak distortion
set peak_time = $&cursor_time
linearize output
let step = 1e-12
let first = floor($peak_time / step + 0.5) - 2 * floor(390.625e-12 / step + 0.5)
let cursor_sum_mv = 0
let k = 0
while k < 16
  let index = first + floor(k * 390.625e-12 / step + 0.5)
  let cursor_sum_mv = cursor_sum_mv + abs(output[index])
  let k = k + 1
end
print cursor_sum_mv

* PRBS7 at full swing through the channel
alterparam pulse_gain = 0
alterparam prbs_gain = 1
reset
tran 2p 52n 0 2p
let output = (v(outp) - v(outn)) * 1e3
meas tran prbs_output_max_mv max output from=8n to=52n
meas tran prbs_output_min_mv min output from=8n to=52n
.endc
.end
