* clk_buffer bench: quadrature near-sines in, loaded clocks out
.include header.spice
.include cells.spice

.param period=1562.5p amp=0.2 vcm=0.9 rsource=300
vdd vdd 0 {vdd}
vss vss 0 0

* interpolator outputs, Q lags I by 90 degrees
viop siop 0 sin({vcm} {amp} {1/period} 0 0 0)
vion sion 0 sin({vcm} {amp} {1/period} 0 0 180)
vqop sqop 0 sin({vcm} {amp} {1/period} 0 0 -90)
vqon sqon 0 sin({vcm} {amp} {1/period} 0 0 90)
riop siop iop {rsource}
vsense iop iopin 0
rion sion ion {rsource}
rqop sqop qop {rsource}
rqon sqon qon {rsource}

* interpolator output capacitance, estimated
cpiop iop 0 20f
cpion ion 0 20f
cpqop qop 0 20f
cpqon qon 0 20f

* reset from the bench, released after the input coupling has settled and away from any clock edge
vrstb srstb 0 pwl(0 0 20.3n 0 20.35n {vdd} 50n {vdd} 50.05n 0)
rrstb srstb rstb 1k

xbias spare0 spare1 spare2 spare3 spare4 spare5 spare6 ibias vdd vss bias
xdut iopin ion qop qon rstb ck0 ck1 ck2 ck3 clkhalf clkword rstd ibias vdd vss clk_buffer

* loads: th_quad clock pin (11 fF), demux clock and wire on CKk
cck0 ck0 0 50f
cck1 ck1 0 50f
cck2 ck2 0 50f
cck3 ck3 0 50f

* logic clock roots and four demux resets, estimated
cclkhalf clkhalf 0 20f
cclkword clkword 0 20f
crstd rstd 0 30f

.control
tran 1p 60n 0 5p
let supply = v(vdd)[0]
let mid = supply/2
let t_period = 1562.5e-12

* duty cycles over one period from 30 ns
foreach sig ck0 ck1 ck2 ck3
  meas tran rise1 when v($sig)=$&mid rise=1 td=30n
  meas tran rise2 when v($sig)=$&mid rise=2 td=30n
  meas tran fall1 when v($sig)=$&mid fall=1 td=$&rise1
  let duty = 100*(fall1 - rise1)/(rise2 - rise1)
  echo "duty_{$sig}_pct = $&duty"
end

* edges, 20 to 80 percent
let low = 0.2*supply
let high = 0.8*supply
foreach sig ck0
  meas tran rise_start when v($sig)=$&low rise=1 td=30n
  meas tran rise_end when v($sig)=$&high rise=1 td=$&rise_start
  meas tran fall_start when v($sig)=$&high fall=1 td=30n
  meas tran fall_end when v($sig)=$&low fall=1 td=$&fall_start
  let rise_ps = 1e12*(rise_end - rise_start)
  let fall_ps = 1e12*(fall_end - fall_start)
  echo "rise_{$sig}_ps = $&rise_ps"
  echo "fall_{$sig}_ps = $&fall_ps"
end

* delay from the input zero crossing
let input_difference = v(iop) - v(ion)
meas tran t_input when input_difference=0 rise=1 td=30n
meas tran tck0 when v(ck0)=$&mid rise=1 td=$&t_input
let delay_ps = 1e12*(tck0 - t_input)
echo "ck0_rise_after_input_crossing_ps = $&delay_ps"

* overlap of the complementary pair
meas tran ck0rise when v(ck0)=$&mid rise=1 td=30n
let tsearch = ck0rise - 200e-12
meas tran ck2fall when v(ck2)=$&mid fall=1 td=$&tsearch
meas tran ck2rise when v(ck2)=$&mid rise=1 td=$&ck0rise
let tsearch = ck2rise - 200e-12
meas tran ck0fall when v(ck0)=$&mid fall=1 td=$&tsearch
let overlap02 = 1e12*(ck2fall - ck0rise)
let overlap20 = 1e12*(ck0fall - ck2rise)
echo "ck2_fall_after_ck0_rise_ps = $&overlap02"
echo "ck0_fall_after_ck2_rise_ps = $&overlap20"

* phase spacings between rising edges
meas tran t0 when v(ck0)=$&mid rise=1 td=30n
meas tran t1 when v(ck1)=$&mid rise=1 td=$&t0
meas tran t2 when v(ck2)=$&mid rise=1 td=$&t1
meas tran t3 when v(ck3)=$&mid rise=1 td=$&t2
meas tran t4 when v(ck0)=$&mid rise=1 td=$&t3
let space01 = 1e12*(t1 - t0)
let space12 = 1e12*(t2 - t1)
let space23 = 1e12*(t3 - t2)
let space30 = 1e12*(t4 - t3)
echo "spacing_ck0_ck1_ps = $&space01"
echo "spacing_ck1_ck2_ps = $&space12"
echo "spacing_ck2_ck3_ps = $&space23"
echo "spacing_ck3_ck0_ps = $&space30"

* reset release and the first divider edges
meas tran trstd when v(rstd)=$&mid rise=1
let tsearch = trstd - t_period
meas tran tedge when v(ck0)=$&mid rise=1 td=$&tsearch
meas tran thalf when v(clkhalf)=$&mid rise=1
meas tran tword when v(clkword)=$&mid rise=1
let rstd_after_ck0_ps = 1e12*(trstd - tedge)
let clkhalf_after_ck0_ps = 1e12*(thalf - tedge)
let clkhalf_excess_ps = 1e12*(thalf - tedge - 1.5*t_period)
let clkword_first_ps = 1e12*(tword - thalf)
echo "rstd_after_ck0_rise_ps = $&rstd_after_ck0_ps"
echo "clkhalf_rise_after_ck0_rise_ps = $&clkhalf_after_ck0_ps"
echo "clkhalf_rise_beyond_1p5_periods_ps = $&clkhalf_excess_ps"
echo "clkword_first_rise_after_clkhalf_ps = $&clkword_first_ps"

* divider outputs once running
meas tran half1 when v(clkhalf)=$&mid rise=1 td=30n
meas tran half2 when v(clkhalf)=$&mid rise=2 td=30n
meas tran half3 when v(clkhalf)=$&mid rise=3 td=30n
meas tran halffall when v(clkhalf)=$&mid fall=1 td=$&half1
meas tran word1 when v(clkword)=$&mid rise=1 td=30n
meas tran word2 when v(clkword)=$&mid rise=2 td=30n
let tsearch = word1 - 1e-9
meas tran halfword when v(clkhalf)=$&mid rise=1 td=$&tsearch
let clkhalf_period_ps = 1e12*(half3 - half1)/2
let clkhalf_alternation_ps = 1e12*((half2 - half1) - (half3 - half2))
let clkhalf_duty_pct = 100*(halffall - half1)/(half2 - half1)
let clkword_period_ps = 1e12*(word2 - word1)
let clkword_skew_ps = 1e12*(word1 - halfword)
echo "clkhalf_period_ps = $&clkhalf_period_ps"
echo "clkhalf_period_alternation_ps = $&clkhalf_alternation_ps"
echo "clkhalf_duty_pct = $&clkhalf_duty_pct"
echo "clkword_period_ps = $&clkword_period_ps"
echo "clkword_rise_after_clkhalf_rise_ps = $&clkword_skew_ps"

* asynchronous assertion
meas tran trstd_fall when v(rstd)=$&mid fall=1 td=49n
let rstd_assert_ps = 1e12*(trstd_fall - 50.025e-9)
meas tran half_max_after max v(clkhalf) from=52n to=60n
meas tran word_max_after max v(clkword) from=52n to=60n
echo "rstd_fall_after_rstb_fall_ps = $&rstd_assert_ps"
echo "clkhalf_max_in_reset_v = $&half_max_after"
echo "clkword_max_in_reset_v = $&word_max_after"

* supply over four slice periods, in reset and with the dividers running
meas tran idd_held avg i(vdd) from=12.5n to=18.75n
meas tran idd avg i(vdd) from=30n to=36.25n
let idd_ua = -1e6*idd
let idd_reset_ua = -1e6*idd_held
let power_uw = idd_ua*supply
echo "idd_ua = $&idd_ua"
echo "idd_in_reset_ua = $&idd_reset_ua"
echo "power_uw = $&power_uw"

* input capacitance of IOP from its rms current and swing
meas tran iin_rms rms i(vsense) from=30n to=36.25n
meas tran vin_mean avg v(iop) from=30n to=36.25n
let swing = v(iop) - vin_mean
meas tran vin_rms rms swing from=30n to=36.25n
let input_cap_ff = 1e15*iin_rms/(2*pi*640e6*vin_rms)
echo "input_cap_ff = $&input_cap_ff"
.endc
.end
