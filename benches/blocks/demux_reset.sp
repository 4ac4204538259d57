* demux reset: release timing against the CK rising edge, and assertion while running
.include header.spice
.include cells.spice

* CK rises at 500 ps + n periods (midpoints). RSTB is released at 2062.5 ps plus an
* offset, so the divider must count from either the CK edge at 2062.5 ps or the next
* one at 3625 ps, never anything in between.

vdut vddd 0 {vdd}

vck cks 0 pulse(0 {vdd} 485p 30p 30p 751.25p 1562.5p)
rck cks ck 200

vrst rsts 0 pwl(0 0 2097.5p 0 2127.5p {vdd})
rrst rsts rstb 1k

xdemux 0 0 0 0 0 0 0 ck rstb qe0 qe1 qe2 qe3 qe4 qe5 qe6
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

.save v(vddd) v(clkd2) v(rstb)

.control
op
let supply = v(vddd)
set supply = "$&supply"
setplot const

* release sweep
* An offset counts as early when the first CLKD2 pulse starts 100 to 300 ps after the
* edge at 2062.5 ps, as late when it starts 100 to 300 ps after 3625 ps, and every
* first pulse must be a full CK period wide.
let latest_early = -1
let earliest_late = 1
let bad = 0
foreach offset -300p -240p -200p -170p -140p -110p -80p -40p 0 40p
  let start = 2047.5p + $offset
  let stop = start + 30p
  alter @vrst[pwl] = [ 0 0 $&start 0 $&stop $supply ]
  tran 2p 6n 0 10p
  linearize
  let middle = v(vddd)[0]/2
  let i = 0
  while v(clkd2)[i] lt middle
    let i = i + 1
  end
  let rise = i*2p
  while v(clkd2)[i] gt middle
    let i = i + 1
  end
  let width = i*2p - rise
  let early = (rise gt 2162.5p)*(rise lt 2362.5p)
  let late = (rise gt 3725p)*(rise lt 3925p)
  let full = (width gt 1500p)*(width lt 1625p)
  let rise_ps = rise*1e12
  let width_ps = width*1e12
  echo "release $offset: first CLKD2 rise at $&rise_ps ps, $&width_ps ps wide"
  if early*full eq 1
    let latest_early = $offset
  end
  if late*full eq 1
    if earliest_late eq 1
      let earliest_late = $offset
    end
  else
    let earliest_late = 1
  end
  let bad = bad + 1 - (early + late)*full
end
let latest_early_ps = latest_early*1e12
let earliest_late_ps = earliest_late*1e12
echo "demux_release_bad_pulses = $&bad"
echo "demux_release_latest_early_ps = $&latest_early_ps"
echo "demux_release_earliest_late_ps = $&earliest_late_ps"

* assertion while CLKD2 is high, once with CK high and once with CK low
foreach assert 4100p 4700p
  let fall = $assert - 15p
  let fall_end = fall + 30p
  alter @vrst[pwl] = [ 0 0 2097.5p 0 2127.5p $supply $&fall $supply $&fall_end 0 ]
  tran 2p 6n 0 10p
  linearize
  let middle = v(vddd)[0]/2
  let i = floor($assert/2p)
  while v(clkd2)[i] gt middle
    let i = i + 1
  end
  let delay_ps = (i*2p - $assert)*1e12
  let stays = vecmax(v(clkd2)[i+50,2999]) lt 0.1*v(vddd)[0]
  if $assert lt 4406p
    echo "demux_assert_ck_high_ps = $&delay_ps"
    echo "demux_assert_ck_high_stays_low = $&stays"
  else
    echo "demux_assert_ck_low_ps = $&delay_ps"
    echo "demux_assert_ck_low_stays_low = $&stays"
  end
end
.endc
.end
