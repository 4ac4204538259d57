* adc_threshold: thresholds, kickback and decision time of one adc_flash at trim code 0
.include header.spice
.include cells.spice
.include circuits/adc_flash.sp

* supplies and bias
vdd vdd 0 'vdd'
vddflash vddflash 0 'vdd'
xbias spare spare spare ibias spare spare spare vdd 0 bias
vspare spare 0 0
vshort short 0 0
vcmref vcmref 0 0.68

* held input, 250 ohm source and 100 fF hold capacitors
* The first decision of every search run is made on vpre's level, which sets every output to 0.
vcm cm 0 0.68
vtest vd vpre 0
vpre vpre 0 pwl(0 -0.25 1.3n -0.25 1.35n 0)
edrivep srcp cm vd 0 0.5
edriven srcn cm vd 0 -0.5
rsourcep srcp trackp 250
rsourcen srcn trackn 250
strackp trackp hp track 0 trackswitch
strackn trackn hn track 0 trackswitch
.model trackswitch sw vt=0.6 vh=0.1 ron=1 roff=1e12
chp hp 0 100f
chn hn 0 100f
vtrack track 0 pulse(1.2 0 781.25p 30p 30p 751.25p 1562.5p)

* comparator clock, 50 ps after the hold edge, 30 ps edges through 100 ohm
vclk clkdrive 0 pulse(0 'vdd' 831.25p 37.5p 37.5p 743.75p 1562.5p)
rclk clkdrive clk 100
cwclk clk 0 30f ; clock route along the flash, as in the lane

xflash hp hn clk short vcmref ibias 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ d0 d1 d2 d3 d4 d5 d6 vddflash 0 adc_flash
cload0 d0 0 10f ; demux input and wire
cload1 d1 0 10f
cload2 d2 0 10f
cload3 d3 0 10f
cload4 d4 0 10f
cload5 d5 0 10f
cload6 d6 0 10f

.control
* centre the input on the ladder and read the tap differences
op
let centre = v(xflash.tap3)
let supply = v(vdd)
let nominal0 = (v(xflash.tap0) - v(xflash.tap6))*1000
let nominal1 = (v(xflash.tap1) - v(xflash.tap5))*1000
let nominal2 = (v(xflash.tap2) - v(xflash.tap4))*1000
echo "tap3_v = $&centre"
set centre_v = "$&centre"
set supply_v = "$&supply"
set nominal0_v = "$&nominal0"
set nominal1_v = "$&nominal1"
set nominal2_v = "$&nominal2"
alter vcm dc = $centre_v
alter vcmref dc = $centre_v
destroy all
let supply_level = $supply_v
let nominal = vector(7)
let nominal[0] = $nominal0_v
let nominal[1] = $nominal1_v
let nominal[2] = $nominal2_v
let nominal[3] = 0
let nominal[4] = -nominal[2]
let nominal[5] = -nominal[1]
let nominal[6] = -nominal[0]

* threshold search for each comparator, 11 steps over +-50 mV around its tap difference
let thresholds = vector(7)
let j = 0
while j < 7
  let low = (nominal[j] - 50)/1000
  let high = (nominal[j] + 50)/1000
  let step = 0
  while step < 11
    let middle = (low + high)/2
    alter vtest dc = middle
    tran 5p 3.1n
    let last = length(time) - 1
    let decision = v(d0)[last]
    if j = 1
      let decision = v(d1)[last]
    end
    if j = 2
      let decision = v(d2)[last]
    end
    if j = 3
      let decision = v(d3)[last]
    end
    if j = 4
      let decision = v(d4)[last]
    end
    if j = 5
      let decision = v(d5)[last]
    end
    if j = 6
      let decision = v(d6)[last]
    end
    if decision > supply_level/2
      let high = middle
    else
      let low = middle
    end
    destroy all
    let step = step + 1
  end
  let thresholds[j] = 1000*(low + high)/2
  let value = thresholds[j]
  let expected = nominal[j]
  let error = value - expected
  echo "threshold_mv_$&j = $&value"
  echo "ladder_mv_$&j = $&expected"
  echo "threshold_error_mv_$&j = $&error"
  let j = j + 1
end

* gain against the tap differences and worst error after removing it
let sum_xy = 0
let sum_xx = 0
let j = 0
while j < 7
  let sum_xy = sum_xy + nominal[j]*(thresholds[j] - thresholds[3])
  let sum_xx = sum_xx + nominal[j]*nominal[j]
  let j = j + 1
end
let threshold_gain = sum_xy/sum_xx
echo "threshold_gain = $&threshold_gain"
let worst = 0
let worst_fit = 0
let j = 0
while j < 7
  let error = abs(thresholds[j] - nominal[j])
  if error > worst
    let worst = error
  end
  let error = abs(thresholds[j] - thresholds[3] - threshold_gain*nominal[j])
  if error > worst_fit
    let worst_fit = error
  end
  let j = j + 1
end
echo "threshold_error_max_mv = $&worst"
echo "threshold_residual_max_mv = $&worst_fit"

* one cycle 5 mV past each threshold, upward, then 5 mV short of each, downward
let level0 = -0.25
let level1 = (thresholds[0] + 5)/1000
let level2 = (thresholds[1] + 5)/1000
let level3 = (thresholds[2] + 5)/1000
let level4 = (thresholds[3] + 5)/1000
let level5 = (thresholds[4] + 5)/1000
let level6 = (thresholds[5] + 5)/1000
let level7 = (thresholds[6] + 5)/1000
let level8 = (thresholds[6] - 5)/1000
let level9 = (thresholds[5] - 5)/1000
let level10 = (thresholds[4] - 5)/1000
let level11 = (thresholds[3] - 5)/1000
let level12 = (thresholds[2] - 5)/1000
let level13 = (thresholds[1] - 5)/1000
let level14 = (thresholds[0] - 5)/1000
alter vtest dc = 0
alter vpre pwl = [ 0 $&level0 1612.5p $&level0 1632.5p $&level1 3175.0p $&level1 3195.0p $&level2 4737.5p $&level2 4757.5p $&level3 6300.0p $&level3 6320.0p $&level4 7862.5p $&level4 7882.5p $&level5 9425.0p $&level5 9445.0p $&level6 10987.5p $&level6 11007.5p $&level7 12550.0p $&level7 12570.0p $&level8 14112.5p $&level8 14132.5p $&level9 15675.0p $&level9 15695.0p $&level10 17237.5p $&level10 17257.5p $&level11 18800.0p $&level11 18820.0p $&level12 20362.5p $&level12 20382.5p $&level13 21925.0p $&level13 21945.0p $&level14 ]
tran 2p 23.5n
let vdiff = v(hp) - v(hn)
let vcommon = (v(hp) + v(hn))/2
let decision_worst = 0
let kick_diff_worst = 0
let kick_cm_worst = 0
let kick_ref_worst = 0
let cycle = 1
while cycle < 15
  let edge = 850p + cycle*1562.5p
  let before = edge - 20p
  if cycle < 8
    let j = cycle - 1
  else
    let j = 14 - cycle
  end
  let output = v(d0)
  let refdiff = v(xflash.tap0) - v(xflash.tap6)
  if j = 1
    let output = v(d1)
    let refdiff = v(xflash.tap1) - v(xflash.tap5)
  end
  if j = 2
    let output = v(d2)
    let refdiff = v(xflash.tap2) - v(xflash.tap4)
  end
  if j = 3
    let output = v(d3)
    let refdiff = v(xflash.tap3) - v(xflash.tap3)
  end
  if j = 4
    let output = v(d4)
    let refdiff = v(xflash.tap4) - v(xflash.tap2)
  end
  if j = 5
    let output = v(d5)
    let refdiff = v(xflash.tap5) - v(xflash.tap1)
  end
  if j = 6
    let output = v(d6)
    let refdiff = v(xflash.tap6) - v(xflash.tap0)
  end
  meas tran decided when output=0.6 cross=1 td=$&edge
  let delay = (decided - edge)*1e12
  if delay > decision_worst
    let decision_worst = delay
  end
  meas tran diff_before find vdiff at=$&before
  meas tran diff_decided find vdiff at=$&decided
  meas tran common_before find vcommon at=$&before
  meas tran common_decided find vcommon at=$&decided
  meas tran ref_before find refdiff at=$&before
  meas tran ref_decided find refdiff at=$&decided
  let kick_diff = abs(diff_decided - diff_before)*1000
  let kick_cm = (common_decided - common_before)*1000
  let kick_ref = abs(ref_decided - ref_before)*1000
  if kick_diff > kick_diff_worst
    let kick_diff_worst = kick_diff
  end
  if abs(kick_cm) > abs(kick_cm_worst)
    let kick_cm_worst = kick_cm
  end
  if kick_ref > kick_ref_worst
    let kick_ref_worst = kick_ref
  end
  let cycle = cycle + 1
end
echo "decision_flash_ps = $&decision_worst"
echo "kick_diff_mv = $&kick_diff_worst"
echo "kick_cm_mv = $&kick_cm_worst"
echo "kick_ref_mv = $&kick_ref_worst"
meas tran flash_avg avg i(vddflash) from=1.5625n to=23.4375n
let flash_ua = -flash_avg*1e6
let flash_uw = flash_ua*supply_level
echo "flash_supply_ua = $&flash_ua"
echo "flash_power_uw = $&flash_uw"
meas tran clk_charge integ i(vclk) from=3.9n to=4.3n
let clk_load_ff = -clk_charge/supply_level*1e15 - 30
echo "clk_load_ff = $&clk_load_ff"
.endc
.end
