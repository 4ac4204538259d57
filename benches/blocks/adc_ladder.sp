* adc_ladder: tap accuracy, supply current and SHORT mode residue of the reference ladder
.include header.spice
.include cells.spice
.include circuits/adc_flash.sp

* supplies and bias
vdd vdd 0 {vdd}
vddladder vddladder 0 {vdd}
vddflash vddflash 0 {vdd}
xbias spare0 ibladder spare1 ibflash spare2 spare3 spare4 spare9 vdd 0 bias
vspare0 spare0 0 0.5
vspare1 spare1 0 0.5
vspare2 spare2 0 0.5
vspare3 spare3 0 0.5
vspare4 spare4 0 0.5

* ladder on its own, its replica inputs on the common mode through 250 ohm
.param cm='0.6*vdd'
vcmladder cmladder 0 {cm}
rcmp cmladder cmpladder 250
rcmn cmladder cmnladder 250
vshortladder shortladder 0 0
xladder shortladder tap0 tap1 tap2 tap3 tap4 tap5 tap6 cmpladder cmnladder ibladder vddladder 0 adc_ladder

* two more ladders at the ends of the common-mode range, and one in SHORT
xbiasends ibends600 ibends750 ibendsshort spare5 spare6 spare7 spare8 spare10 vdd 0 bias
vspare5 spare5 0 0.5
vspare6 spare6 0 0.5
vspare7 spare7 0 0.5
vspare8 spare8 0 0.5
vcm600 cm600 0 0.6
vcm750 cm750 0 0.75
xladder600 shortladder low0 low1 low2 low3 low4 low5 low6 cm600 cm600 ibends600 vddladder 0 adc_ladder
xladder750 shortladder high0 high1 high2 high3 high4 high5 high6 cm750 cm750 ibends750 vddladder 0 adc_ladder
vshorton shorton 0 {vdd}
xladdershort shorton short0 short1 short2 short3 short4 short5 short6 cmladder cmladder ibendsshort vdd 0 adc_ladder

* flash in SHORT mode, clocked, for the residue under kickback
* The held input comes through a bootstrapped-like NMOS switch onto 100 fF, as in the
* thresholds deck, at the same common mode as the replica.
vshortflash shortflash 0 {vdd}
vcm cm 0 {cm}
rsourcep cm ctp 250
rsourcen cm ctn 250
vgate gatedrive 0 pulse(0 {cm+vdd} 0 30p 30p 751.25p 1562.5p)
rgate gatedrive gate 100
vgateb gatebdrive 0 pulse({cm+vdd} 0 0 30p 30p 751.25p 1562.5p)
rgateb gatebdrive gateb 100
xswitchp ctp gate hp 0 sg13_lv_nmos w=16u l=0.13u ng=8
xswitchn ctn gate hn 0 sg13_lv_nmos w=16u l=0.13u ng=8
xdummyp hp gateb hp 0 sg13_lv_nmos w=9.1u l=0.13u ng=4 ; sized for a held common mode within a few mV of the source at typical
xdummyn hn gateb hn 0 sg13_lv_nmos w=9.1u l=0.13u ng=4
xholdp hp 0 cap_cmim w=8.2u l=8.2u
xholdn hn 0 cap_cmim w=8.2u l=8.2u
vclk clkdrive 0 pulse(0 {vdd} 981.25p 37.5p 37.5p 512.5p 1562.5p)
rclk clkdrive clk 100
cwclk clk 0 30f ; clock route along the flash
xflash hp hn clk shortflash ctp ctn ibflash 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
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
let tap3_to_cm_mv = 1000*(v(tap3) - v(cmladder))
let step_cm600_mv = 1000*(v(low6) - v(low0))/6
let step_cm750_mv = 1000*(v(high6) - v(high0))/6
let tap3_to_cm600_mv = 1000*(v(low3) - v(cm600))
let tap3_to_cm750_mv = 1000*(v(high3) - v(cm750))
let ladder_ua = -i(vddladder)*1e6/3
let ladder_uw = ladder_ua*v(vdd)
let cm_v = v(cmladder)
let tap0_v = v(tap0)
let tap3_v = v(tap3)
let tap6_v = v(tap6)
let ibias_v = v(ibladder)
echo "cm_v = $&cm_v"
echo "tap0_v = $&tap0_v"
echo "tap3_v = $&tap3_v"
echo "tap6_v = $&tap6_v"
echo "tap_step_mv = $&step_mv"
echo "tap_spacing_min_mv = $&spacing_min_mv"
echo "tap_spacing_max_mv = $&spacing_max_mv"
echo "tap3_to_cm_mv = $&tap3_to_cm_mv"
echo "tap_step_cm600_mv = $&step_cm600_mv"
echo "tap_step_cm750_mv = $&step_cm750_mv"
echo "tap3_to_cm600_mv = $&tap3_to_cm600_mv"
echo "tap3_to_cm750_mv = $&tap3_to_cm750_mv"
echo "ibias_pin_v = $&ibias_v"
echo "ladder_supply_ua = $&ladder_ua"
echo "ladder_power_uw = $&ladder_uw"

* SHORT mode, static
let residue = vector(7)
let residue[0] = abs(v(short0) - v(cmladder))
let residue[1] = abs(v(short1) - v(cmladder))
let residue[2] = abs(v(short2) - v(cmladder))
let residue[3] = abs(v(short3) - v(cmladder))
let residue[4] = abs(v(short4) - v(cmladder))
let residue[5] = abs(v(short5) - v(cmladder))
let residue[6] = abs(v(short6) - v(cmladder))
let short_static_mv = 1000*maximum(residue)
let short_spread_uv = 1e6*(maximum(v(short6) - v(short0)))
echo "short_tap_to_cm_max_mv = $&short_static_mv"
echo "short_tap6_to_tap0_uv = $&short_spread_uv"
let supply = v(vdd)
set supply_v = "$&supply"

* SHORT mode under kickback, then release of the lone ladder at 8 ns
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
let tap3_from_cm = v(xflash.tap3) - v(cm)
meas tran cm_low min tap3_from_cm from=1.5625n to=7.8n
meas tran cm_high max tap3_from_cm from=1.5625n to=7.8n
let short_tap3_low_mv = 1000*cm_low
let short_tap3_high_mv = 1000*cm_high
echo "short_tap3_to_cm_low_mv = $&short_tap3_low_mv"
echo "short_tap3_to_cm_high_mv = $&short_tap3_high_mv"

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
