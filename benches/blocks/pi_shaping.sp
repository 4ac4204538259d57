* pi shaping: time constants of the two input poles from an AC run
.include header.spice
.include cells.spice

vdd vdd 0 {vdd}
vbias vddb 0 {vdd}
ibias vddb ibias 50u
ven en 0 {vdd}
vhi hi 0 {vdd}
vlo lo 0 0

* I clocks at their common mode with a differential AC drive, Q clocks quiet
vckip srcip 0 dc 0.9 ac 0.5
vckin srcin 0 dc 0.9 ac -0.5
rckip srcip ip 50
rckin srcin in 50
vckq srcq 0 dc 0.9
rckqp srcq qp 50
rckqn srcq qn 50

* code 0: every unit on the I pair, both signs straight
xpi ip in qp qn lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo
+ lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo
+ hi hi outp outn ibias en vdd 0 pi
cloadp outp 0 20f
cloadn outn 0 20f

.control
ac dec 100 10meg 20g

* first pole, clock pins to the first stage
let first = mag((v(xpi.xshi.ap) - v(xpi.xshi.an)) / (v(ip) - v(in)))
let target = first[0] / sqrt(2)
meas ac corner1 when first=target
let tau1_ps = 1e12 / (2 * pi * corner1)
echo "pi_shaping_tau1_ps = $&tau1_ps"

* second pole, first stage to the mixer gates
let second = mag((v(xpi.sip) - v(xpi.sin)) / (v(xpi.xshi.ap) - v(xpi.xshi.an)))
let target = second[0] / sqrt(2)
meas ac corner2 when second=target
let tau2_ps = 1e12 / (2 * pi * corner2)
echo "pi_shaping_tau2_ps = $&tau2_ps"

* whole chain at 640 MHz
let chain = mag((v(xpi.sip) - v(xpi.sin)) / (v(ip) - v(in)))
let chain_dc = chain[0]
meas ac chain_640 find chain at=640meg
echo "pi_shaping_gain_dc = $&chain_dc"
echo "pi_shaping_gain_640 = $&chain_640"
.endc
.end
