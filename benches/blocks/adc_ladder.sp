* adc_ladder: tap accuracy, supply current and SHORT mode residue of the reference ladder
.include header.spice
.include cells.spice
.include circuits/adc_flash.sp

* supplies and bias
vdd vdd 0 'vdd'
vddladder vddladder 0 'vdd'
vddflash vddflash 0 'vdd'
xbias spare ibladder spare ibflash spare spare spare vdd 0 bias
vspare spare 0 0

* ladder on its own for the static figures and the release from SHORT
vshortladder shortladder 0 0
vcmladder cmladder 0 0.68
xladder shortladder tap0 tap1 tap2 tap3 tap4 tap5 tap6 cmladder ibladder vddladder 0 adc_ladder

* flash in SHORT mode, clocked, for the residue under kickback
* VCMREF comes through 500 ohm, about the sense switch and the CTLE output together.
vshortflash shortflash 0 'vdd'
vcmsource cmsource 0 0.68
rcm cmsource vcmref 500
vcm cm 0 0.68
rsourcep cm trackp 250
rsourcen cm trackn 250
strackp trackp hp track 0 trackswitch
strackn trackn hn track 0 trackswitch
.model trackswitch sw vt=0.6 vh=0.1 ron=1 roff=1e12
chp hp 0 100f
chn hn 0 100f
* five clock cycles, then the flash stands still while the lone ladder is released
vtrack track 0 pwl(0 1.2
+ 781.25p 1.2 811.25p 0 1562.50p 0 1592.50p 1.2
+ 2343.75p 1.2 2373.75p 0 3125.00p 0 3155.00p 1.2
+ 3906.25p 1.2 3936.25p 0 4687.50p 0 4717.50p 1.2
+ 5468.75p 1.2 5498.75p 0 6250.00p 0 6280.00p 1.2
+ 7031.25p 1.2 7061.25p 0 7812.50p 0 7842.50p 1.2)
vclk clkdrive 0 pwl(0 0
+ 831.25p 0 868.75p 'vdd' 1612.50p 'vdd' 1650.00p 0
+ 2393.75p 0 2431.25p 'vdd' 3175.00p 'vdd' 3212.50p 0
+ 3956.25p 0 3993.75p 'vdd' 4737.50p 'vdd' 4775.00p 0
+ 5518.75p 0 5556.25p 'vdd' 6300.00p 'vdd' 6337.50p 0
+ 7081.25p 0 7118.75p 'vdd' 7862.50p 'vdd' 7900.00p 0)
rclk clkdrive clk 100
cwclk clk 0 30f ; clock route along the flash, as in the lane
xflash hp hn clk shortflash vcmref ibflash 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 d0 d1 d2 d3 d4 d5 d6 vddflash 0 adc_flash
cload0 d0 0 10f
cload1 d1 0 10f
cload2 d2 0 10f
cload3 d3 0 10f
cload4 d4 0 10f
cload5 d5 0 10f
cload6 d6 0 10f

.control
* normal mode
op
let centre = v(tap3)
let spacing = vector(6)
let spacing[0] = v(tap1) - v(tap0)
let spacing[1] = v(tap2) - v(tap1)
let spacing[2] = v(tap3) - v(tap2)
let spacing[3] = v(tap4) - v(tap3)
let spacing[4] = v(tap5) - v(tap4)
let spacing[5] = v(tap6) - v(tap5)
let step_mv = 1000*(v(tap6) - v(tap0))/6
let spacing_min_mv = 1000*minimum(spacing)
let spacing_max_mv = 1000*maximum(spacing)
let tap3_offset_mv = 1000*(centre - 0.68)
let ladder_ua = -i(vddladder)*1e6
let ladder_uw = ladder_ua*v(vdd)
let tap0_v = v(tap0)
let tap6_v = v(tap6)
let ibias_v = v(ibladder)
echo "tap0_v = $&tap0_v"
echo "tap3_v = $&centre"
echo "tap6_v = $&tap6_v"
echo "tap_step_mv = $&step_mv"
echo "tap_spacing_min_mv = $&spacing_min_mv"
echo "tap_spacing_max_mv = $&spacing_max_mv"
echo "tap3_offset_mv = $&tap3_offset_mv"
echo "ibias_pin_v = $&ibias_v"
echo "ladder_supply_ua = $&ladder_ua"
echo "ladder_power_uw = $&ladder_uw"
set centre_v = "$&centre"
let supply = v(vdd)
set supply_v = "$&supply"

* SHORT mode, static
alter vcmladder dc = $centre_v
alter vshortladder dc = $supply_v
op
let residue = vector(7)
let residue[0] = abs(v(tap0) - v(cmladder))
let residue[1] = abs(v(tap1) - v(cmladder))
let residue[2] = abs(v(tap2) - v(cmladder))
let residue[3] = abs(v(tap3) - v(cmladder))
let residue[4] = abs(v(tap4) - v(cmladder))
let residue[5] = abs(v(tap5) - v(cmladder))
let residue[6] = abs(v(tap6) - v(cmladder))
let short_static_uv = 1e6*maximum(residue)
let short_supply_ua = -i(vddladder)*1e6
echo "short_static_residue_uv = $&short_static_uv"
echo "short_ladder_supply_ua = $&short_supply_ua"

* SHORT mode under kickback, then release of the lone ladder at 8 ns
alter vcmsource dc = $centre_v
alter vcm dc = $centre_v
alter vshortladder pwl = [ 0 $supply_v 8n $supply_v 8.03n 0 ]
tran 5p 60n
let pair0 = v(xflash.tap0) - v(xflash.tap6)
let pair1 = v(xflash.tap1) - v(xflash.tap5)
let pair2 = v(xflash.tap2) - v(xflash.tap4)
let size0 = abs(pair0)
let size1 = abs(pair1)
let size2 = abs(pair2)
meas tran pair0_max max size0 from=1.5625n to=7.8n
meas tran pair1_max max size1 from=1.5625n to=7.8n
meas tran pair2_max max size2 from=1.5625n to=7.8n
let worst_pair = pair0_max
if pair1_max > worst_pair
  let worst_pair = pair1_max
end
if pair2_max > worst_pair
  let worst_pair = pair2_max
end
let short_dynamic_uv = 1e6*worst_pair
echo "short_dynamic_residue_uv = $&short_dynamic_uv"
meas tran cm_low min v(xflash.tap3) from=1.5625n to=7.8n
meas tran cm_high max v(xflash.tap3) from=1.5625n to=7.8n
let short_tap_ripple_mv = 1000*(cm_high - cm_low)
echo "short_tap_ripple_mv = $&short_tap_ripple_mv"

* release: last time a tap is more than 0.5 mV from its final value
let final0 = v(tap0)[length(time) - 1]
let final6 = v(tap6)[length(time) - 1]
meas tran low_settle when v(tap0)=final0+0.5m cross=last from=8n
meas tran high_settle when v(tap6)=final6-0.5m cross=last from=8n
let short_release_ns = (low_settle - 8.03n)*1e9
if high_settle > low_settle
  let short_release_ns = (high_settle - 8.03n)*1e9
end
echo "short_release_ns = $&short_release_ns"
.endc
.end
