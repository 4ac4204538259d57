* bias bench: reference and outputs at the corner and at both temperature ends, then power-up
.include header.spice
.include cells.spice

vdd vdd 0 {vdd}
vss vss 0 0

* outputs into consumer diodes, one sense source each
xdut ibctle ibpii ibpiq iblad0 iblad1 iblad2 iblad3 ibclk vdd vss bias
vsctle ibctle dctle 0
vspii ibpii dpii 0
vspiq ibpiq dpiq 0
vslad0 iblad0 dlad0 0
vslad1 iblad1 dlad1 0
vslad2 iblad2 dlad2 0
vslad3 iblad3 dlad3 0
vsclk ibclk dclk 0
xnctle dctle dctle vss vss sg13_lv_nmos w=4u l=1u
xnpii dpii dpii vss vss sg13_lv_nmos w=4u l=1u
xnpiq dpiq dpiq vss vss sg13_lv_nmos w=4u l=1u
xnlad0 dlad0 dlad0 vss vss sg13_lv_nmos w=4u l=1u
xnlad1 dlad1 dlad1 vss vss sg13_lv_nmos w=4u l=1u
xnlad2 dlad2 dlad2 vss vss sg13_lv_nmos w=4u l=1u
xnlad3 dlad3 dlad3 vss vss sg13_lv_nmos w=4u l=1u
xnclk dclk dclk vss vss sg13_lv_nmos w=4u l=1u

* a second instance with its outputs held at the ends of the consumer pin range
vdd2 vdd2 0 {vdd}
xdutpin pinlow pinhigh held1 held2 held3 held4 held5 held6 vdd2 vss bias
vpinlow pinlow 0 0.45
vpinhigh pinhigh 0 0.6
vheld1 held1 0 0.5
vheld2 held2 0 0.5
vheld3 held3 0 0.5
vheld4 held4 0 0.5
vheld5 held5 0 0.5
vheld6 held6 0 0.5

* a third instance on a supply ramp from 0 V over 100 ns
vdd3 vdd3 0 pwl(0 0 100n {vdd})
xdutramp rctle rpii rpiq rlad0 rlad1 rlad2 rlad3 rclk vdd3 vss bias
vsramp rctle dramp 0
xnrampctle dramp dramp vss vss sg13_lv_nmos w=4u l=1u
xnramppii rpii rpii vss vss sg13_lv_nmos w=4u l=1u
xnramppiq rpiq rpiq vss vss sg13_lv_nmos w=4u l=1u
xnramplad0 rlad0 rlad0 vss vss sg13_lv_nmos w=4u l=1u
xnramplad1 rlad1 rlad1 vss vss sg13_lv_nmos w=4u l=1u
xnramplad2 rlad2 rlad2 vss vss sg13_lv_nmos w=4u l=1u
xnramplad3 rlad3 rlad3 vss vss sg13_lv_nmos w=4u l=1u
xnrampclk rclk rclk vss vss sg13_lv_nmos w=4u l=1u

* a fourth instance on a slow supply ramp, 10 us
vdd4 vdd4 0 pwl(0 0 10u {vdd})
xdutslow slow0 slow1 slow2 slow3 slow4 slow5 slow6 slow7 vdd4 vss bias
vslow0 slow0 0 0.5
vslow1 slow1 0 0.5
vslow2 slow2 0 0.5
vslow3 slow3 0 0.5
vslow4 slow4 0 0.5
vslow5 slow5 0 0.5
vslow6 slow6 0 0.5
vslow7 slow7 0 0.5

.control
* corner
op
let supply = v(vdd)
let reference = v(xdut.ref)
echo "reference_v = $&reference"
foreach name ctle pii piq lad0 lad1 lad2 lad3 clk
  let current = 1e6*i(vs{$name})
  let pin = v(ib{$name})
  echo "ib{$name}_ua = $&current"
  echo "ib{$name}_pin_v = $&pin"
end
let at_low = 1e6*i(vpinlow)
let at_high = 1e6*i(vpinhigh)
echo "ib_at_0p45v_ua = $&at_low"
echo "ib_at_0p6v_ua = $&at_high"
let idd_ua = -1e6*i(vdd)
let power_uw = idd_ua*supply
echo "idd_ua = $&idd_ua"
echo "power_uw = $&power_uw"
set supply_v = "$&supply"

* power-up: time from the end of the ramp until the output is within 2 percent
tran 0.2n 1u
let final = i(vsramp)[length(i(vsramp))-1]
let target = 0.98*final
meas tran tsettle when i(vsramp)=$&target rise=1
let settle_ns = 1e9*tsettle - 100
let final_ua = 1e6*final
echo "ramp_final_ua = $&final_ua"
echo "ramp_settle_after_supply_ns = $&settle_ns"
meas tran peak max i(vsramp)
let peak_ua = 1e6*peak
echo "ramp_peak_ua = $&peak_ua"
let ramp_reference = v(xdutramp.ref)[length(time)-1]
echo "ramp_reference_v = $&ramp_reference"
destroy all
tran 5n 12u
let slow_reference = v(xdutslow.ref)[length(time)-1]
echo "slow_ramp_reference_v = $&slow_reference"
destroy all

* both temperature ends at the low supply, which give the crossed corners (slow at 0 C,
* fast at 100 C), each from its own operating point and from a supply ramp
alter vdd dc = 1.14
alter vdd2 dc = 1.14
alter vdd3 pwl = [ 0 0 100n 1.14 ]
alter vdd4 pwl = [ 0 0 10u 1.14 ]
foreach celsius 0 100
  option temp = $celsius
  op
  let reference = v(xdut.ref)
  let current = 1e6*i(vslad0)
  echo "reference_{$celsius}c_low_v = $&reference"
  echo "iblad0_{$celsius}c_low_ua = $&current"
  tran 0.2n 1u
  let ramp_reference = v(xdutramp.ref)[length(time)-1]
  echo "ramp_reference_{$celsius}c_low_v = $&ramp_reference"
  destroy all
  tran 5n 12u
  let slow_reference = v(xdutslow.ref)[length(time)-1]
  echo "slow_ramp_reference_{$celsius}c_low_v = $&slow_reference"
  destroy all
end
.endc
.end
