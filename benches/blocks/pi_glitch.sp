* pi glitch: output edges gained or lost while the code steps across 31/32 and 127/0
.include header.spice
.include cells.spice

vdd vdd 0 {vdd}
vbias vddb 0 {vdd}
ibiasa vddb ibiasa 50u
ibiasb vddb ibiasb 50u
vhi hi 0 {vdd}
vlo lo 0 0

* quadrature clocks, 60 ps from 20 to 80 %, both interpolators on the same nets as in the lane
bckip dip 0 v = 0.9 + 0.2 * tanh(5.7457 * sin(4.021239e+09 * (time - 0.00000e+00)))
rckip dip ip 50
bckin din 0 v = 0.9 + 0.2 * tanh(5.7457 * sin(4.021239e+09 * (time - 7.81250e-10)))
rckin din in 50
bckqp dqp 0 v = 0.9 + 0.2 * tanh(5.7457 * sin(4.021239e+09 * (time - 3.90625e-10)))
rckqp dqp qp 50
bckqn dqn 0 v = 0.9 + 0.2 * tanh(5.7457 * sin(4.021239e+09 * (time - 1.17187e-09)))
rckqn dqn qn 50

* The code register steps every cycle, at a phase that walks across the output period in 16 steps,
* and each phase is taken once up and once down. Each bit comes through 1 kohm and 30 fF of wire.
vw31a sw31a 0 pwl(
+ 0 {vdd*0} 7912.50p {vdd*0} 7952.50p {vdd*1} 9475.00p {vdd*1} 9515.00p {vdd*0} 11135.16p {vdd*0}
+ 11175.16p {vdd*1} 12697.66p {vdd*1} 12737.66p {vdd*0} 14357.81p {vdd*0} 14397.81p {vdd*1} 15920.31p {vdd*1}
+ 15960.31p {vdd*0} 17580.47p {vdd*0} 17620.47p {vdd*1} 19142.97p {vdd*1} 19182.97p {vdd*0} 20803.12p {vdd*0}
+ 20843.12p {vdd*1} 22365.62p {vdd*1} 22405.62p {vdd*0} 24025.78p {vdd*0} 24065.78p {vdd*1} 25588.28p {vdd*1}
+ 25628.28p {vdd*0} 27248.44p {vdd*0} 27288.44p {vdd*1} 28810.94p {vdd*1} 28850.94p {vdd*0} 30471.09p {vdd*0}
+ 30511.09p {vdd*1} 32033.59p {vdd*1} 32073.59p {vdd*0} 33693.75p {vdd*0} 33733.75p {vdd*1} 35256.25p {vdd*1}
+ 35296.25p {vdd*0} 36916.41p {vdd*0} 36956.41p {vdd*1} 38478.91p {vdd*1} 38518.91p {vdd*0} 40139.06p {vdd*0}
+ 40179.06p {vdd*1} 41701.56p {vdd*1} 41741.56p {vdd*0} 43361.72p {vdd*0} 43401.72p {vdd*1} 44924.22p {vdd*1}
+ 44964.22p {vdd*0} 46584.38p {vdd*0} 46624.38p {vdd*1} 48146.88p {vdd*1} 48186.88p {vdd*0} 49807.03p {vdd*0}
+ 49847.03p {vdd*1} 51369.53p {vdd*1} 51409.53p {vdd*0} 53029.69p {vdd*0} 53069.69p {vdd*1} 54592.19p {vdd*1}
+ 54632.19p {vdd*0} 56252.34p {vdd*0} 56292.34p {vdd*1} 57814.84p {vdd*1} 57854.84p {vdd*0})
vsia ssia 0 pwl(
+ 0 {vdd*1} 7912.50p {vdd*1} 7952.50p {vdd*0} 9475.00p {vdd*0} 9515.00p {vdd*1} 11135.16p {vdd*1}
+ 11175.16p {vdd*0} 12697.66p {vdd*0} 12737.66p {vdd*1} 14357.81p {vdd*1} 14397.81p {vdd*0} 15920.31p {vdd*0}
+ 15960.31p {vdd*1} 17580.47p {vdd*1} 17620.47p {vdd*0} 19142.97p {vdd*0} 19182.97p {vdd*1} 20803.12p {vdd*1}
+ 20843.12p {vdd*0} 22365.62p {vdd*0} 22405.62p {vdd*1} 24025.78p {vdd*1} 24065.78p {vdd*0} 25588.28p {vdd*0}
+ 25628.28p {vdd*1} 27248.44p {vdd*1} 27288.44p {vdd*0} 28810.94p {vdd*0} 28850.94p {vdd*1} 30471.09p {vdd*1}
+ 30511.09p {vdd*0} 32033.59p {vdd*0} 32073.59p {vdd*1} 33693.75p {vdd*1} 33733.75p {vdd*0} 35256.25p {vdd*0}
+ 35296.25p {vdd*1} 36916.41p {vdd*1} 36956.41p {vdd*0} 38478.91p {vdd*0} 38518.91p {vdd*1} 40139.06p {vdd*1}
+ 40179.06p {vdd*0} 41701.56p {vdd*0} 41741.56p {vdd*1} 43361.72p {vdd*1} 43401.72p {vdd*0} 44924.22p {vdd*0}
+ 44964.22p {vdd*1} 46584.38p {vdd*1} 46624.38p {vdd*0} 48146.88p {vdd*0} 48186.88p {vdd*1} 49807.03p {vdd*1}
+ 49847.03p {vdd*0} 51369.53p {vdd*0} 51409.53p {vdd*1} 53029.69p {vdd*1} 53069.69p {vdd*0} 54592.19p {vdd*0}
+ 54632.19p {vdd*1} 56252.34p {vdd*1} 56292.34p {vdd*0} 57814.84p {vdd*0} 57854.84p {vdd*1})
vw0b sw0b 0 pwl(
+ 0 {vdd*1} 7912.50p {vdd*1} 7952.50p {vdd*0} 9475.00p {vdd*0} 9515.00p {vdd*1} 11135.16p {vdd*1}
+ 11175.16p {vdd*0} 12697.66p {vdd*0} 12737.66p {vdd*1} 14357.81p {vdd*1} 14397.81p {vdd*0} 15920.31p {vdd*0}
+ 15960.31p {vdd*1} 17580.47p {vdd*1} 17620.47p {vdd*0} 19142.97p {vdd*0} 19182.97p {vdd*1} 20803.12p {vdd*1}
+ 20843.12p {vdd*0} 22365.62p {vdd*0} 22405.62p {vdd*1} 24025.78p {vdd*1} 24065.78p {vdd*0} 25588.28p {vdd*0}
+ 25628.28p {vdd*1} 27248.44p {vdd*1} 27288.44p {vdd*0} 28810.94p {vdd*0} 28850.94p {vdd*1} 30471.09p {vdd*1}
+ 30511.09p {vdd*0} 32033.59p {vdd*0} 32073.59p {vdd*1} 33693.75p {vdd*1} 33733.75p {vdd*0} 35256.25p {vdd*0}
+ 35296.25p {vdd*1} 36916.41p {vdd*1} 36956.41p {vdd*0} 38478.91p {vdd*0} 38518.91p {vdd*1} 40139.06p {vdd*1}
+ 40179.06p {vdd*0} 41701.56p {vdd*0} 41741.56p {vdd*1} 43361.72p {vdd*1} 43401.72p {vdd*0} 44924.22p {vdd*0}
+ 44964.22p {vdd*1} 46584.38p {vdd*1} 46624.38p {vdd*0} 48146.88p {vdd*0} 48186.88p {vdd*1} 49807.03p {vdd*1}
+ 49847.03p {vdd*0} 51369.53p {vdd*0} 51409.53p {vdd*1} 53029.69p {vdd*1} 53069.69p {vdd*0} 54592.19p {vdd*0}
+ 54632.19p {vdd*1} 56252.34p {vdd*1} 56292.34p {vdd*0} 57814.84p {vdd*0} 57854.84p {vdd*1})
vsqb ssqb 0 pwl(
+ 0 {vdd*0} 7912.50p {vdd*0} 7952.50p {vdd*1} 9475.00p {vdd*1} 9515.00p {vdd*0} 11135.16p {vdd*0}
+ 11175.16p {vdd*1} 12697.66p {vdd*1} 12737.66p {vdd*0} 14357.81p {vdd*0} 14397.81p {vdd*1} 15920.31p {vdd*1}
+ 15960.31p {vdd*0} 17580.47p {vdd*0} 17620.47p {vdd*1} 19142.97p {vdd*1} 19182.97p {vdd*0} 20803.12p {vdd*0}
+ 20843.12p {vdd*1} 22365.62p {vdd*1} 22405.62p {vdd*0} 24025.78p {vdd*0} 24065.78p {vdd*1} 25588.28p {vdd*1}
+ 25628.28p {vdd*0} 27248.44p {vdd*0} 27288.44p {vdd*1} 28810.94p {vdd*1} 28850.94p {vdd*0} 30471.09p {vdd*0}
+ 30511.09p {vdd*1} 32033.59p {vdd*1} 32073.59p {vdd*0} 33693.75p {vdd*0} 33733.75p {vdd*1} 35256.25p {vdd*1}
+ 35296.25p {vdd*0} 36916.41p {vdd*0} 36956.41p {vdd*1} 38478.91p {vdd*1} 38518.91p {vdd*0} 40139.06p {vdd*0}
+ 40179.06p {vdd*1} 41701.56p {vdd*1} 41741.56p {vdd*0} 43361.72p {vdd*0} 43401.72p {vdd*1} 44924.22p {vdd*1}
+ 44964.22p {vdd*0} 46584.38p {vdd*0} 46624.38p {vdd*1} 48146.88p {vdd*1} 48186.88p {vdd*0} 49807.03p {vdd*0}
+ 49847.03p {vdd*1} 51369.53p {vdd*1} 51409.53p {vdd*0} 53029.69p {vdd*0} 53069.69p {vdd*1} 54592.19p {vdd*1}
+ 54632.19p {vdd*0} 56252.34p {vdd*0} 56292.34p {vdd*1} 57814.84p {vdd*1} 57854.84p {vdd*0})
rw31a sw31a w31a 1k
rsia ssia sia 1k
rw0b sw0b w0b 1k
rsqb ssqb sqb 1k
cw31a w31a 0 30f
csia sia 0 30f
cw0b w0b 0 30f
csqb sqb 0 30f

* codes 31 and 32
xpia ip in qp qn hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi
+ hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi w31a
+ sia hi outpa outna ibiasa hi vdd 0 pi
cloadpa outpa 0 20f
cloadna outna 0 20f

* codes 127 and 0
xpib ip in qp qn w0b lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo
+ lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo
+ hi sqb outpb outnb ibiasb hi vdd 0 pi
cloadpb outpb 0 20f
cloadnb outnb 0 20f

.control
tran 20p 60937.50p 0 20p
let period = 1562.5p
let cycles = 33
let glitch_edges = 0
foreach side a b
  let out = v(outp$side) - v(outn$side)

  * window edges at output peaks, a quarter period after a settled rising crossing
  meas tran first when out=0 rise=1 from=6.25n
  let start = first + period / 4
  let pos = out gt 0
  let last = length(pos) - 1
  let flips = abs(pos[1,last] - pos[0,last-1])
  let stamp = time[1,last]

  * every cycle must hold exactly two crossings
  let n = 0
  while n < cycles
    let low = start + n * period
    let high = low + period
    let inside = (stamp gt low) * (stamp le high)
    let count = mean(flips * inside) * length(inside)
    let glitch_edges = glitch_edges + abs(count - 2)
    let n = n + 1
  end
end
echo "pi_glitch_edges = $&glitch_edges"
.endc
.end
