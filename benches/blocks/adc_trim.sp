* adc_trim: strongarm threshold against trim code, decision time, kickback and supply current
.include header.spice
.include cells.spice

* supplies, bias and ladder for the references
vdd vdd 0 {vdd}
vddcomp vddcomp 0 {vdd}
xbias spare0 spare1 spare2 ibias spare3 spare4 spare5 spare6 vdd 0 bias
vspare0 spare0 0 0.5
vspare1 spare1 0 0.5
vspare2 spare2 0 0.5
vspare3 spare3 0 0.5
vspare4 spare4 0 0.5
vspare5 spare5 0 0.5
vshort short 0 0
xladder short tap0 tap1 tap2 tap3 tap4 tap5 tap6 ctp ctn ibias vdd 0 adc_ladder

* CTLE outputs, 250 ohm a side around the common mode that the CTLE gives at this supply
* The first decision of every run is made on vpre's level, so the latch always starts from
* OUTP=0 and a threshold reads the same whichever side the previous search step fell on.
.param cm='0.6*vdd'
vcm cm 0 {cm}
vtest vd vpre 0
vpre vpre 0 pwl(0 -0.1 1.3n -0.1 1.35n 0)
edrivep srcp cm vd 0 0.5
edriven srcn cm vd 0 -0.5
rsourcep srcp ctp 250
rsourcen srcn ctn 250

* held input, a bootstrapped-like NMOS switch and a half-size dummy on each side onto 100 fF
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

* comparator clock, 200 ps after the hold edge, 30 ps edges through 100 ohm
vclk clkdrive 0 pulse(0 {vdd} 981.25p 37.5p 37.5p 512.5p 1562.5p)
rclk clkdrive clk 100

* trim code
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vtrim3 trim3 0 0
vtrim4 trim4 0 0
vtrim5 trim5 0 0

xcomp hp hn tap3 tap3 clk trim0 trim1 trim2 trim3 trim4 trim5 outp outn vddcomp 0 strongarm
cloadp outp 0 10f ; demux input and wire
cloadn outn 0 1f

.control
* ladder centre, which follows the common mode
op
let centre = v(tap3)
let supply = v(vdd)
echo "tap3_v = $&centre"
set centre_v = "$&centre"
set supply_v = "$&supply"
destroy all
let supply_level = $supply_v

* threshold search at each code, 11 steps over +-150 mV
let codes = vector(7)
let codes[0] = -32
let codes[1] = -16
let codes[2] = -1
let codes[3] = 0
let codes[4] = 1
let codes[5] = 16
let codes[6] = 31
let thresholds = vector(7)
let k = 0
while k < 7
  let code = codes[k]
  let word = code
  if code < 0
    let word = code + 64
  end
  alter vtrim0 dc = (word % 2) * supply_level
  alter vtrim1 dc = (floor(word/2) % 2) * supply_level
  alter vtrim2 dc = (floor(word/4) % 2) * supply_level
  alter vtrim3 dc = (floor(word/8) % 2) * supply_level
  alter vtrim4 dc = (floor(word/16) % 2) * supply_level
  alter vtrim5 dc = (floor(word/32) % 2) * supply_level
  let low = -0.15
  let high = 0.15
  let step = 0
  while step < 11
    let middle = (low + high)/2
    alter vtest dc = middle
    tran 5p 3.1n
    let decision = v(outp)[length(time) - 1]
    if decision > supply_level/2
      let high = middle
    else
      let low = middle
    end
    destroy all
    let step = step + 1
  end
  let thresholds[k] = 1000*(low + high)/2
  let value = thresholds[k]
  if code < 0
    let magnitude = -code
    echo "threshold_mv_code_m$&magnitude = $&value"
  else
    echo "threshold_mv_code_p$&code = $&value"
  end
  let k = k + 1
end

* transfer
let trim_step_mv = (thresholds[6] - thresholds[0])/63
let trim_step_positive_mv = (thresholds[6] - thresholds[3])/31
let trim_step_negative_mv = (thresholds[3] - thresholds[0])/32
let trim_step_zero_up_mv = thresholds[4] - thresholds[3]
let trim_step_zero_down_mv = thresholds[3] - thresholds[2]
let trim_range_low_mv = thresholds[0] - thresholds[3]
let trim_range_high_mv = thresholds[6] - thresholds[3]
echo "trim_step_mv = $&trim_step_mv"
echo "trim_step_positive_mv = $&trim_step_positive_mv"
echo "trim_step_negative_mv = $&trim_step_negative_mv"
echo "trim_step_zero_up_mv = $&trim_step_zero_up_mv"
echo "trim_step_zero_down_mv = $&trim_step_zero_down_mv"
echo "trim_range_low_mv = $&trim_range_low_mv"
echo "trim_range_high_mv = $&trim_range_high_mv"

* memory at code 0, the same search after an OUTP=1 decision
alter vtrim0 dc = 0
alter vtrim1 dc = 0
alter vtrim2 dc = 0
alter vtrim3 dc = 0
alter vtrim4 dc = 0
alter vtrim5 dc = 0
alter vpre pwl = [ 0 0.1 1.3n 0.1 1.35n 0 ]
let low = -0.1
let high = 0.1
let step = 0
while step < 11
  let middle = (low + high)/2
  alter vtest dc = middle
  tran 5p 3.1n
  let decision = v(outp)[length(time) - 1]
  if decision > supply_level/2
    let high = middle
  else
    let low = middle
  end
  destroy all
  let step = step + 1
end
let memory_mv = 1000*(low + high)/2 - thresholds[3]
echo "memory_mv = $&memory_mv"

* decision time, kickback and current with +-5 mV alternating every cycle
* The input common mode is then moved to both ends of its range, with the references left
* on TAP3, for the decision time alone.
alter vtest dc = 0
alter vpre pwl = [ 0 -5m 1.3n -5m 1.35n 5m 2.85n 5m 2.9n -5m 4.4n -5m 4.45n 5m 5.95n 5m 6n -5m 7.5n -5m 7.55n 5m 9.05n 5m 9.1n -5m ]
let commons = vector(3)
let commons[0] = $centre_v
let commons[1] = 0.6
let commons[2] = 0.75
let run = 0
while run < 3
  let common_level = commons[run]
  alter vcm dc = common_level
  tran 2p 9.4n
  let vdiff = v(hp) - v(hn)
  let vcommon = (v(hp) + v(hn))/2
  let rise_worst = 0
  let fall_worst = 0
  let kick_diff_worst = 0
  let kick_cm_worst = 0
  let cycle = 2
  while cycle < 6
    let edge = 1000p + (cycle - 1)*1562.5p
    let before = edge - 20p
    meas tran outp_cross when v(outp)=0.6 cross=1 td=$&edge
    meas tran outn_cross when v(outn)=0.6 cross=1 td=$&edge
    let delay = (outp_cross - edge)*1e12
    let late = outp_cross
    if outn_cross > outp_cross
      let late = outn_cross
    end
    if cycle % 2 = 0
      if delay > rise_worst
        let rise_worst = delay
      end
    else
      if delay > fall_worst
        let fall_worst = delay
      end
    end
    meas tran diff_before find vdiff at=$&before
    meas tran diff_late find vdiff at=$&late
    meas tran common_before find vcommon at=$&before
    meas tran common_late find vcommon at=$&late
    let kick_diff = abs(diff_late - diff_before)*1000
    let kick_cm = (common_late - common_before)*1000
    if kick_diff > kick_diff_worst
      let kick_diff_worst = kick_diff
    end
    if abs(kick_cm) > abs(kick_cm_worst)
      let kick_cm_worst = kick_cm
    end
    let cycle = cycle + 1
  end
  if run = 0
    echo "decision_rise_ps = $&rise_worst"
    echo "decision_fall_ps = $&fall_worst"
    echo "kick_diff_single_mv = $&kick_diff_worst"
    echo "kick_cm_single_mv = $&kick_cm_worst"
    meas tran supply_avg avg i(vddcomp) from=1.5625n to=7.8125n
    let supply_ua = -supply_avg*1e6
    let power_uw = supply_ua*supply_level
    echo "supply_ua = $&supply_ua"
    echo "power_uw = $&power_uw"
    meas tran clk_charge integ i(vclk) from=2.35n to=2.75n
    let clk_load_ff = -clk_charge/supply_level*1e15
    echo "clk_load_ff = $&clk_load_ff"
  end
  if run = 1
    echo "decision_rise_cm600_ps = $&rise_worst"
    echo "decision_fall_cm600_ps = $&fall_worst"
  end
  if run = 2
    echo "decision_rise_cm750_ps = $&rise_worst"
    echo "decision_fall_cm750_ps = $&fall_worst"
  end
  destroy all
  let run = run + 1
end
.endc
.end
