* demux latch hold: leakage droop of a closed dynamic latch, hot
* Two latches close at 1 ns, one holding a low node and one a high node, while D swings to
* the opposite rail. The drift of each storage node after one CLKD2 period (3125 ps) and
* after ten periods is printed. The deck runs at 100 C at whatever process corner it is
* given, because leakage is worst hot.
.include header.spice
.include cells.spice
.temp 100

vdut vddd 0 {vdd}

* latch clocks: open until 1 ns, then closed; G and GB from 100 ohm with 30 ps edges
vg gs 0 pwl(0 {vdd} 1n {vdd} 1.03n 0)
vgb gbs 0 pwl(0 0 1n 0 1.03n {vdd})
rg gs g 100
rgb gbs gb 100

* data: written before 1 ns, then the opposite rail from 1.5 ns on
vdlo dlos 0 pwl(0 0 1.5n 0 1.53n {vdd})
vdhi dhis 0 pwl(0 {vdd} 1.5n {vdd} 1.53n 0)
rdlo dlos dlo 2k
rdhi dhis dhi 2k

xlo dlo g gb qlo vddd 0 demux_latch
xhi dhi g gb qhi vddd 0 demux_latch
* loads: the next latch's pass gates and wire
cqlo qlo 0 3f
cqhi qhi 0 3f

.tran 5p 33n
.control
run
meas tran slo0 find v(xlo.s) at=1.2n
meas tran slo1 find v(xlo.s) at=4.325n
meas tran slo10 find v(xlo.s) at=32.25n
meas tran shi0 find v(xhi.s) at=1.2n
meas tran shi1 find v(xhi.s) at=4.325n
meas tran shi10 find v(xhi.s) at=32.25n
let low_drift_mv = 1000 * (slo1 - slo0)
let high_drift_mv = 1000 * (shi0 - shi1)
let low_drift_10_mv = 1000 * (slo10 - slo0)
let high_drift_10_mv = 1000 * (shi0 - shi10)
echo "hold_low_drift_mv = $&low_drift_mv"
echo "hold_high_drift_mv = $&high_drift_mv"
echo "hold_low_drift_10_periods_mv = $&low_drift_10_mv"
echo "hold_high_drift_10_periods_mv = $&high_drift_10_mv"
.endc
.end
