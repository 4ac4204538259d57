* crossed-corner probe: supply, temperature and one rppd unit's current
.include header.spice

vdd vdd 0 {vdd}
xunit vdd 0 0 rppd w=1u l=7.2u

.control
op
let supply = v(vdd)
let unit_ua = -1e6*i(vdd)
echo "supply_v = $&supply"
echo "unit_ua = $&unit_ua"
.endc
.end
