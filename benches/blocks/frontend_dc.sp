* YELMA front end at DC: CTLE offset and common mode in both modes, linearity, enable and trim settling
.include header.spice
.include cells.spice

vddterm vddterm 0 {vdd}
vddctle vddctle 0 {vdd}
vddbias vddbias 0 {vdd}
vss vss 0 0
ibias vddbias ibias 50u
* static levels for the operating points, steps for the settling run
ven en 0 dc {vdd} pwl(0 0 100n 0 110n {vdd})
vtrim trim 0 dc 0 pwl(0 0 3u 0 3.01u {vdd})

* differential input on the centre tap, at rest unless swept
vinput inp vcmt dc 0
einput inn vcmt inp vcmt -1

xterm inp inn vcmt vss vddterm vss rx_term
xctle inp inn vcmt outp outn ibias en trim vddctle vss ctle

.control
* signal mode at rest
op
let ctle_offset_mv = (v(outp) - v(outn)) * 1e3
let output_cm_v = (v(outp) + v(outn)) / 2
let ctle_supply_ma = -i(vddctle) * 1e3
let term_supply_ua = -i(vddterm) * 1e6
let ibias_pin_v = v(ibias)
print ctle_offset_mv output_cm_v ctle_supply_ma term_supply_ua ibias_pin_v
let supply = v(vddctle)
set supply_v = $&supply
set signal_offset = $&ctle_offset_mv
set signal_cm = $&output_cm_v

* trim mode at rest
alter vtrim dc = $supply_v
op
let trim_offset_mv = (v(outp) - v(outn)) * 1e3
let trim_output_cm_v = (v(outp) + v(outn)) / 2
let untrimmed_offset_mv = $signal_offset - trim_offset_mv
let trim_cm_shift_mv = (trim_output_cm_v - $signal_cm) * 1e3
print trim_offset_mv trim_output_cm_v untrimmed_offset_mv trim_cm_shift_mv

* disabled
alter vtrim dc = 0
alter ven dc = 0
op
let disabled_supply_ua = -i(vddctle) * 1e6
print disabled_supply_ua

* DC transfer, average gain out to 400 mV differential (a long run at the pads) against the small-signal gain
alter ven dc = $supply_v
dc vinput -0.2 0.2 0.0025
let output = v(outp) - v(outn)
meas dc out_small find output at=0.0025
meas dc out_small_neg find output at=-0.0025
meas dc out_large find output at=0.2
meas dc out_large_neg find output at=-0.2
let small_gain = (out_small - out_small_neg) / 0.01
let large_gain = (out_large - out_large_neg) / 0.8
let ctle_compression_400mv_pct = (1 - large_gain / small_gain) * 100
let ctle_dc_gain_db = db(small_gain)
print ctle_dc_gain_db ctle_compression_400mv_pct

* settling of the output common mode after EN rises at 100 ns and TRIM rises at 3 us
alter vinput dc = 0
tran 1n 6u 0 2n
let common = (v(outp) + v(outn)) / 2
let offset_mv = (v(outp) - v(outn)) * 1e3
meas tran cm_final avg common from=5.5u to=6u
let deviation_mv = abs(common - cm_final) * 1e3
meas tran enable_last when deviation_mv=1 cross=last from=100n to=3u
meas tran trim_cm_step_mv max deviation_mv from=3u to=6u
meas tran trim_last when deviation_mv=1 cross=last from=3u to=6u
let enable_settle_ns = (enable_last - 100e-9) * 1e9
let trim_settle_ns = (trim_last - 3e-6) * 1e9
print enable_settle_ns trim_settle_ns
.endc
.end
