* th_decision: comparator clock, held-value movement, slowest decision and demux capture of slice 0
.include header.spice
.include cells.spice
.include circuits/adc_flash.sp

* supplies
vdd vdd 0 {vdd}
vclock clock_supply 0 {vdd}
vddflash vddflash 0 {vdd}
vddd vddd 0 {vdd}

* clock_buffer output stage, about a 4x inverter
.subckt th_bench_driver in out vdd vss
xp out in vdd vdd sg13_lv_pmos w=6u l=0.13u ng=4
xn out in vss vss sg13_lv_nmos w=3u l=0.13u ng=4
.ends th_bench_driver

* CKk rises at 0.2 ns plus k UI and falls 2 UI later
vck0 ck_in0 0 pulse({vdd} 0 0.2n 30p 30p 751.25p 1562.5p)
vck1 ck_in1 0 pulse({vdd} 0 0.590625n 30p 30p 751.25p 1562.5p)
vck2 ck_in2 0 pulse({vdd} 0 0.98125n 30p 30p 751.25p 1562.5p)
vck3 ck_in3 0 pulse({vdd} 0 1.371875n 30p 30p 751.25p 1562.5p)
xdrive0 ck_in0 ck0 clock_supply 0 th_bench_driver
xdrive1 ck_in1 ck1 clock_supply 0 th_bench_driver
xdrive2 ck_in2 ck2 clock_supply 0 th_bench_driver
xdrive3 ck_in3 ck3 clock_supply 0 th_bench_driver
cwck0 ck0 0 30f ; estimated wire load, as in the lane
cwck1 ck1 0 30f
cwck2 ck2 0 30f
cwck3 ck3 0 30f

* CTLE output as a 250 ohm source a side, about 0.675 V
* The differential level flips sign 100 ps after every CK0 rising edge, so slice 0 holds
* +AMP and -AMP in turn and every comparator whose threshold lies inside +-AMP toggles.
vamp amp 0 dc 1.5m
vsign sign 0 pulse(-1 1 0.3n 40p 40p 1522.5p 3125p)
bsource_p source_p 0 v=0.675 + 0.5*v(amp)*v(sign)
bsource_n source_n 0 v=0.675 - 0.5*v(amp)*v(sign)
rsource_p source_p inp 250
rsource_n source_n inn 250

vshort short 0 0
xdut inp inn short ck0 ck1 ck2 ck3 h0p h0n h1p h1n h2p h2n h3p h3n ckc0 ckc1 ckc2 ckc3 vcms vdd 0 th_quad
cwh0p h0p 0 10f ; estimated wire load, hold node to its flash
cwh0n h0n 0 10f

* slices 1 to 3 loaded by the gates and wire of a flash
cload1p h1p 0 55f
cload1n h1n 0 55f
cload2p h2p 0 55f
cload2n h2n 0 55f
cload3p h3p 0 55f
cload3n h3n 0 55f
cckc1 ckc1 0 160f
cckc2 ckc2 0 160f
cckc3 ckc3 0 160f

* slice 0 flash at trim code 0, biased from the bias block
xbias spare spare spare iblad spare spare spare spare vddflash 0 bias
vspare spare 0 0
cwckc0 ckc0 0 30f ; estimated wire load, comparator clock along the flash
xflash h0p h0n ckc0 short inp inn iblad 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ d0 d1 d2 d3 d4 d5 d6 vddflash 0 adc_flash
cwd0 d0 0 8f ; estimated wire load, comparator to demux
cwd1 d1 0 8f
cwd2 d2 0 8f
cwd3 d3 0 8f
cwd4 d4 0 8f
cwd5 d5 0 8f
cwd6 d6 0 8f

* slice 0 demux on slice 1's clock, as in the lane
vrst rsts 0 pwl(0 0 1.0n 0 1.03n {vdd})
rrst rsts rstb 1k
xdemux d0 d1 d2 d3 d4 d5 d6 ck1 rstb rstb run qe0 qe1 qe2 qe3 qe4 qe5 qe6
+ qo0 qo1 qo2 qo3 qo4 qo5 qo6 clkd2 vddd 0 demux
cqe0 qe0 0 15f
cqe1 qe1 0 15f
cqe2 qe2 0 15f
cqe3 qe3 0 15f
cqe4 qe4 0 15f
cqe5 qe5 0 15f
cqe6 qe6 0 15f
cqo0 qo0 0 15f
cqo1 qo1 0 15f
cqo2 qo2 0 15f
cqo3 qo3 0 15f
cqo4 qo4 0 15f
cqo5 qo5 0 15f
cqo6 qo6 0 15f
cclkd2 clkd2 0 10f
crun run 0 10f

.save v(ck0) v(ck1) v(ckc0) v(h0p) v(h0n) v(clkd2) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(vdd) v(xdut.xslice0.reset)

.control
* Each run holds +AMP and -AMP on slice 0 in turn. The first run gives the decision time
* and capture margin of the mismatch-free zero threshold with 1 mV of overdrive or a little
* more, since the drawn slice holds up to 0.8 mV of offset at a gain of about 0.82 for so
* small a step, and 2.2 mV at its input leaves at least 1 mV held either way. The second does
* the same with 3.6 mV for at least 2 mV held, and gives the decision's margin to RESET,
* which shorts the hold pair. Both print the smallest held value they decided on. The others put a nominal
* threshold 1 mV inside the level, so one comparator decides slowly while the rest kick the
* hold node.
let period = 1562.5e-12
let ui = period/4
let move_max = 0
let move_level = 0
let ckc_max = 0
let ckc_min = 1
let decision_max = 0
let arrival_max = 0
let margin_min = 1
let wrong = 0
let decision_2mv = 0
let reset_margin = 1
let held_2mv = 1
let held_1mv = 1
foreach level 2.2m 3.6m 51m 101m 151m
  alter vamp dc = $level
  let amplitude = $level
  tran 2p 11n 0 5p
  let half = v(vdd)[0]/2
  let diff = v(h0p) - v(h0n)
  foreach edge 5 6
    meas tran tf when v(ck0)=$&half fall=$edge
    meas tran tckc when v(ckc0)=$&half rise=1 td=$&tf
    meas tran held find diff at=$&tckc
    let ckc_delay = tckc - tf
    let ckc_max = max(ckc_max, ckc_delay)
    let ckc_min = min(ckc_min, ckc_delay)

    * slowest comparator of this sample, among the outputs that toggle
    let slowest = 0
    let late = tckc + period - 100p
    foreach j 0 1 2 3 4 5 6
      meas tran before find v(d$j) at=$&tckc
      meas tran after find v(d$j) at=$&late
      if (before gt half) ne (after gt half)
        meas tran tdec when v(d$j)=$&half cross=1 td=$&tckc
        let slowest = max(slowest, tdec - tckc)
      end
    end
    if amplitude lt 3m
      let held_1mv = min(held_1mv, abs(held))
      let sign = held gt 0
      meas tran settled find v(d3) at=$&late
      if (settled gt half) ne sign
        let wrong = wrong + 1
      end
      let decision_max = max(decision_max, slowest)
      let arrival_max = max(arrival_max, tckc + slowest - tf)

      * capture edge: the first CLKD2 toggle after slice 1's rising clock, 3 UI after the sample
      let search = tf + 2.5*ui
      meas tran tck1 when v(ck1)=$&half rise=1 td=$&search
      meas tran tcap when v(clkd2)=$&half cross=1 td=$&tck1
      let margin_min = min(margin_min, tcap - tckc - slowest)
    end
    if (amplitude gt 3m) and (amplitude lt 4m)
      meas tran treset when v(xdut.xslice0.reset)=$&half rise=1 td=$&tckc
      let decision_2mv = max(decision_2mv, slowest)
      let reset_margin = min(reset_margin, treset - tckc - slowest)
      let held_2mv = min(held_2mv, abs(held))
    end

    * held movement from CKC up to the slowest decision of this sample
    let stop = tckc + slowest
    meas tran high max diff from=$&tckc to=$&stop
    meas tran low min diff from=$&tckc to=$&stop
    let move = max(high - held, held - low)
    if move gt move_max
      let move_max = move
      let move_level = amplitude
    end
    let move_mv = move*1000
    let held_mv = held*1000
    let slowest_ps = slowest*1e12
    echo "level $level, held $&held_mv mV at CKC, slowest decision $&slowest_ps ps later, moves $&move_mv mV up to it"
  end
end

let ckc_rise_ps = ckc_max*1e12
let ckc_spread_ps = (ckc_max - ckc_min)*1e12
let decision_1mv_ps = decision_max*1e12
let arrival_1mv_ps = arrival_max*1e12
let capture_margin_1mv_ps = margin_min*1e12
let held_move_mv = move_max*1000
let held_move_level_mv = move_level*1000
echo "ckc_rise_after_ck_fall_ps = $&ckc_rise_ps"
echo "ckc_rise_spread_ps = $&ckc_spread_ps"
echo "decision_1mv_after_ckc_ps = $&decision_1mv_ps"
echo "decision_1mv_after_ck_fall_ps = $&arrival_1mv_ps"
echo "capture_margin_1mv_ps = $&capture_margin_1mv_ps"
echo "held_move_mv = $&held_move_mv"
echo "held_move_level_mv = $&held_move_level_mv"
echo "decision_1mv_wrong = $&wrong"
let held_1mv_min_mv = held_1mv*1000
echo "held_1mv_min_mv = $&held_1mv_min_mv"
let decision_2mv_ps = decision_2mv*1e12
let reset_margin_2mv_ps = reset_margin*1e12
let held_2mv_min_mv = held_2mv*1000
echo "decision_2mv_after_ckc_ps = $&decision_2mv_ps"
echo "reset_margin_2mv_ps = $&reset_margin_2mv_ps"
echo "held_2mv_min_mv = $&held_2mv_min_mv"
.endc
.end
