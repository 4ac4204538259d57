* ladder_settle: TAP3 buffer loop of adc_ladder after the release from SHORT and after a kick on TAP0
.include header.spice
.include cells.spice

* supplies and bias
vdd vdd 0 {vdd}
vddladder vddladder 0 {vdd}
xbias spare0 ibladder spare1 spare2 spare3 spare4 spare5 spare6 vdd 0 bias
vspare0 spare0 0 0.5
vspare1 spare1 0 0.5
vspare2 spare2 0 0.5
vspare3 spare3 0 0.5
vspare4 spare4 0 0.5
vspare5 spare5 0 0.5

* replica inputs on the common mode through 250 ohm, SHORT released at 20 ns
* The taps carry their own decoupling only; the flash's reference gates are not attached.
.param cm='0.6*vdd'
vcm cm 0 {cm}
rcmp cm cmp 250
rcmn cm cmn 250
vshort shortdrive 0 pwl(0 {vdd} 20n {vdd} 20.03n 0)
rshort shortdrive short 100
xladder short tap0 tap1 tap2 tap3 tap4 tap5 tap6 cmp cmn ibladder vddladder 0 adc_ladder

* kick on TAP0 at 120 ns
* About 50 fC, the charge of a few comparators' reference gates, through 40 fF of cap_cmim.
vkick kickdrive 0 pwl(0 0 120n 0 120.03n {vdd})
rkick kickdrive kick 100
xkick kick tap0 cap_cmim w=5.2u l=5.2u

.control
tran 0.1n 240n 0 0.2n
let tap3_from_cm = 1000*(v(tap3) - v(xladder.cm))
let step = 1000*(v(tap6) - v(tap0))/6

* settled levels before the kick and at the end
meas tran release_final find tap3_from_cm at=118n
meas tran kick_final find tap3_from_cm at=240n
meas tran step_final find step at=240n
echo "tap3_to_cm_mv = $&kick_final"
echo "tap_step_mv = $&step_final"

* last time TAP3 is more than 0.5 mV from its final level
let release_error = abs(tap3_from_cm - release_final)
meas tran release_last when release_error=0.5 cross=last from=20.03n to=118n
let release_ns = release_last*1e9 - 20.03
echo "release_settle_ns = $&release_ns"
let kick_error = abs(tap3_from_cm - kick_final)
meas tran kick_last when kick_error=0.5 cross=last from=120.03n to=240n
let kick_ns = kick_last*1e9 - 120.03
echo "kick_settle_ns = $&kick_ns"

* what is left 80 to 120 ns after the kick
meas tran late_high max tap3_from_cm from=200n to=240n
meas tran late_low min tap3_from_cm from=200n to=240n
meas tran step_high max step from=200n to=240n
meas tran step_low min step from=200n to=240n
let late_ripple_mv = late_high - late_low
let step_ripple_mv = step_high - step_low
echo "tap3_late_ripple_mv = $&late_ripple_mv"
echo "tap_step_late_ripple_mv = $&step_ripple_mv"
.endc
.end
