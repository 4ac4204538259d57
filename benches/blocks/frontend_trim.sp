* YELMA front end in trim mode: PRBS7 at full swing into the pads, the CTLE outputs must stay still
.include header.spice
.include cells.spice

.param rsource=50 ccouple=100n rswitch=100 chold=100f cswitch=60f swing=0.4

vddpad vddpad 0 {vdd}
vddterm vddterm 0 {vdd}
vddctle vddctle 0 {vdd}
vddbias vddbias 0 {vdd}
vss vss 0 0
ibias vddbias ibias 50u
ven en 0 {vdd}
vtrim trim 0 0

* PRBS7 at 2.56 GBd, 800 mVppd into 100 ohm, 60 ps edges (20 to 80 %)
* The pattern starts at 1 ns from mid-level so that the coupling capacitors begin balanced.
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
edrvp drvp 0 pattern 0 {swing}
edrvn drvn 0 pattern 0 {-swing}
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
* signal mode at rest, for the common mode
op
let rest_cm = (v(outp) + v(outn)) / 2
set rest_cm_v = $&rest_cm
let supply = v(vddctle)
set supply_v = $&supply

* trim mode with PRBS7 at full swing
alter vtrim dc = $supply_v
tran 2p 52n 0 2p
let residue = (v(outp) - v(outn)) * 1e3
let common = (v(outp) + v(outn)) / 2
let input = v(padp) - v(padn)
meas tran input_peak_v max input from=5n to=52n
meas tran trim_residue_avg_mv avg residue from=5n to=52n
meas tran trim_residue_max_mv max residue from=5n to=52n
meas tran trim_residue_min_mv min residue from=5n to=52n
meas tran residue_rms rms residue from=5n to=52n
meas tran trim_cm_v avg common from=5n to=52n
let trim_residue_peak_mv = max(abs(trim_residue_max_mv - trim_residue_avg_mv), abs(trim_residue_min_mv - trim_residue_avg_mv))
let trim_residue_rms_mv = sqrt(residue_rms * residue_rms - trim_residue_avg_mv * trim_residue_avg_mv)
let trim_cm_shift_mv = (trim_cm_v - $rest_cm_v) * 1e3
print trim_residue_peak_mv trim_residue_rms_mv trim_cm_shift_mv
.endc
.end
