* thresholds: mismatch-free thresholds of one flash in place, with the bias block, the ladder and a held input
.include circuits/adc_flash.sp

.param period=1562.5p cm='0.6*vdd'

* supplies and bias
vdd vdd 0 {vdd}
vddflash vddflash 0 {vdd}
xbias spare0 spare1 spare2 ibias spare3 spare4 spare5 spare6 vdd 0 bias
vspare0 spare0 0 0.5
vspare1 spare1 0 0.5
vspare2 spare2 0 0.5
vspare3 spare3 0 0.5
vspare4 spare4 0 0.5
vspare5 spare5 0 0.5
vshort short 0 0

* CTLE outputs, 250 ohm a side around the common mode that the CTLE gives at this supply
vcm cm 0 {cm}
vlevel level 0 pwl(0 0)
edrivep srcp cm level 0 0.5
edriven srcn cm level 0 -0.5
rsourcep srcp outp 250
rsourcen srcn outn 250

* replica inputs of the ladder, the CTLE midpoint plus the pedestal of the hold below
* The deck measures the pedestal first and moves vcmrep by it, so the ladder is centred on the
* held common mode as a replica with its own switch and pedestal would centre it.
vcmrep cmrep 0 {cm}
rrepp cmrep repp 250
rrepn cmrep repn 250

* held input, a bootstrapped-like NMOS switch and a half-size dummy on each side onto 100 fF
* The switch gate swings to the common mode plus VDD, as a bootstrapped gate does, and the
* dummy takes back the channel charge that the switch leaves on the hold node.
vgate gatedrive 0 pulse(0 {cm+vdd} 0 30p 30p 751.25p {period})
rgate gatedrive gate 100
vgateb gatebdrive 0 pulse({cm+vdd} 0 0 30p 30p 751.25p {period})
rgateb gatebdrive gateb 100
xswitchp outp gate hp 0 sg13_lv_nmos w=16u l=0.13u ng=8
xswitchn outn gate hn 0 sg13_lv_nmos w=16u l=0.13u ng=8
xdummyp hp gateb hp 0 sg13_lv_nmos w=9.1u l=0.13u ng=4 ; sized for a held common mode within a few mV of the source at typical
xdummyn hn gateb hn 0 sg13_lv_nmos w=9.1u l=0.13u ng=4
xholdp hp 0 cap_cmim w=8.2u l=8.2u
xholdn hn 0 cap_cmim w=8.2u l=8.2u
cwirep hp 0 10f ; estimated wire load, hold node to its flash
cwiren hn 0 10f

* comparator clock, 200 ps after the hold edge, 30 ps edges through 100 ohm
vclk clkdrive 0 pulse(0 {vdd} 981.25p 37.5p 37.5p 512.5p {period})
rclk clkdrive clk 100
cwclk clk 0 30f ; clock route along the flash

xflash hp hn clk short repp repn ibias 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ d0 d1 d2 d3 d4 d5 d6 vddflash 0 adc_flash
cload0 d0 0 10f ; demux input and wire
cload1 d1 0 10f
cload2 d2 0 10f
cload3 d3 0 10f
cload4 d4 0 10f
cload5 d5 0 10f
cload6 d6 0 10f

.control
* pedestal of the hold, then the ladder at rest
alter vlevel pwl = [ 0 0 ]
tran 25p 3.2n
let held_cm = (v(hp) + v(hn))/2 - v(cm)
meas tran pedestal find held_cm at=2.53n
let pedestal_mv = 1000*pedestal
echo "hold_pedestal_cm_mv = $&pedestal_mv"
let replica = v(cm)[0] + pedestal
alter vcmrep dc = $&replica
destroy all
op
let supply_level = v(vdd)
let tap_step_mv = 1000*(v(xflash.tap6) - v(xflash.tap0))/6
let tap3_to_replica_mv = 1000*(v(xflash.tap3) - v(cmrep))
let cm_v = v(cm)
echo "cm_v = $&cm_v"
echo "tap_step_mv = $&tap_step_mv"
echo "tap3_to_replica_mv = $&tap3_to_replica_mv"
set supply_v = "$&supply_level"
destroy all
let supply_level = $supply_v

* search, all seven comparators in one run a step
* Cycle 0 holds -300 mV and cycle j+1 holds comparator j's trial level. The levels rise from
* cycle to cycle, so every comparator has just decided 0 when its own level comes, and the
* last decision does not move its threshold.
let low = vector(7)
let high = vector(7)
let j = 0
while j < 7
  let low[j] = (j - 3)*0.05 - 0.04
  let high[j] = (j - 3)*0.05 + 0.04
  let j = j + 1
end
let step = 0
while step < 8
  let middle = (low + high)/2
  let m0 = middle[0]
  let m1 = middle[1]
  let m2 = middle[2]
  let m3 = middle[3]
  let m4 = middle[4]
  let m5 = middle[5]
  let m6 = middle[6]
  alter vlevel pwl = [ 0 -0.3 1562.5p -0.3 1572.5p $&m0 3125p $&m0 3135p $&m1 4687.5p $&m1 4697.5p $&m2 6250p $&m2 6260p $&m3 7812.5p $&m3 7822.5p $&m4 9375p $&m4 9385p $&m5 10937.5p $&m5 10947.5p $&m6 ]
  tran 25p 13.2n
  let j = 0
  while j < 7
    let at_time = (j + 2)*1562.5p + 500p
    let reading = -1
    meas tran reading find v(d$&j) at=$&at_time
    if reading < -0.5
      echo "error: no decision read for comparator $&j"
      quit 1
    end
    if reading > supply_level/2
      let high[j] = middle[j]
    else
      let low[j] = middle[j]
    end
    let j = j + 1
  end
  destroy all
  let step = step + 1
end

* a search that ends at an edge of its window found no threshold
let j = 0
while j < 7
  if low[j] = (j - 3)*0.05 - 0.04
    echo "error: comparator $&j stayed at the low edge of its window"
    quit 1
  end
  if high[j] = (j - 3)*0.05 + 0.04
    echo "error: comparator $&j stayed at the high edge of its window"
    quit 1
  end
  let j = j + 1
end

* thresholds as held differential levels just before each comparator's clock
let middle = (low + high)/2
let m0 = middle[0]
let m1 = middle[1]
let m2 = middle[2]
let m3 = middle[3]
let m4 = middle[4]
let m5 = middle[5]
let m6 = middle[6]
alter vlevel pwl = [ 0 -0.3 1562.5p -0.3 1572.5p $&m0 3125p $&m0 3135p $&m1 4687.5p $&m1 4697.5p $&m2 6250p $&m2 6260p $&m3 7812.5p $&m3 7822.5p $&m4 9375p $&m4 9385p $&m5 10937.5p $&m5 10947.5p $&m6 ]
tran 25p 13.2n
let held = v(hp) - v(hn)
let held_cm = (v(hp) + v(hn))/2 - v(xflash.tap3)
let thresholds = vector(7)
let cm_offset_worst = 0
let j = 0
while j < 7
  let at_time = (j + 1)*1562.5p + 975p
  let reading = -1
  meas tran reading find held at=$&at_time
  let thresholds[j] = 1000*reading
  meas tran reading find held_cm at=$&at_time
  if abs(reading) > abs(cm_offset_worst)
    let cm_offset_worst = reading
  end
  let j = j + 1
end
let held_cm_to_tap3_mv = 1000*cm_offset_worst
echo "held_cm_to_tap3_mv = $&held_cm_to_tap3_mv"

* results
let t0 = thresholds[0]
let t1 = thresholds[1]
let t2 = thresholds[2]
let t3 = thresholds[3]
let t4 = thresholds[4]
let t5 = thresholds[5]
let t6 = thresholds[6]
echo "threshold0_mv = $&t0"
echo "threshold1_mv = $&t1"
echo "threshold2_mv = $&t2"
echo "threshold3_mv = $&t3"
echo "threshold4_mv = $&t4"
echo "threshold5_mv = $&t5"
echo "threshold6_mv = $&t6"
let lsb_mv = (t6 - t0)/6
let worst = 0
let j = 0
while j < 7
  let deviation = thresholds[j] - (j - 3)*lsb_mv
  if abs(deviation) > abs(worst)
    let worst = deviation
  end
  let j = j + 1
end
echo "lsb_mv = $&lsb_mv"
echo "threshold_deviation_max_mv = $&worst"
.endc
.end
