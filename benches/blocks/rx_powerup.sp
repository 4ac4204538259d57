* rx_powerup: pad common mode from power-up through the channel's AC coupling, precharge asserted
.include header.spice
.include cells.spice
.include channel/channel.sp

* supply ramps from 0 in 1 us; PRECHARGE follows it, as the logic holds it from reset
vdd vdd 0 pwl(0 0 1u {vdd})
vprecharge precharge 0 pwl(0 0 1u {vdd})

* bench driver idle at its middle level, 50 ohm a side
rdrvp 0 txp 50
rdrvn 0 txn 50
xchannel txp txn rxp rxn channel

* front end
xpadp rxp padp vdd 0 rx_pad
xpadn rxn padn vdd 0 rx_pad
xterm padp padn vcmt precharge vdd 0 rx_term
xbias ibctle spare spare spare spare spare spare spare vdd 0 bias
vspare spare 0 0
xctle padp padn vcmt ctp ctn ibctle vdd 0 vdd 0 ctle
cctp ctp 0 80f ; th_quad input and wire
cctn ctn 0 80f

.control
tran 2n 30u 0 20n
let supply = v(vdd)[length(v(vdd)) - 1]

* operating centre tap at full supply without the precharge, the level the pads must reach
alter vprecharge pwl = [ 0 0 1u 0 ]
alter vdd pwl = [ 0 $&supply 1u $&supply ]
op
let target = v(vcmt)
echo "centre_tap_v = $&target"
set target_v = "$&target"
setplot tran1

let common = (v(rxp) + v(rxn))/2
let error = abs(common - $target_v)
meas tran settle_5mv when error=5m cross=last
meas tran precharged find common at=30u
meas tran precharge_current avg i(vdd) from=25u to=30u
let settle_us = settle_5mv*1e6
let offset_mv = (precharged - $target_v)*1000
let current_ma = -precharge_current*1000
if abs(offset_mv) lt 5
  echo "pad_cm_settle_5mv_us = $&settle_us"
else
  echo "error: the pad common mode ends $&offset_mv mV from the operating centre tap"
end
echo "precharge_offset_mv = $&offset_mv"
echo "precharge_supply_ma = $&current_ma"
.endc
.end
