* channel SDD21 between 100 ohm differential ports, 200 fF receiver pads
.include header.spice
.include cells.spice
.include channel/channel.sp

* driver, 1 V differential open circuit behind 50 ohm a side
vdrvp srcp 0 dc 0 ac 0.5
vdrvn srcn 0 dc 0 ac 0.5 180
rdrvp srcp txp 50
rdrvn srcn txn 50

xchannel txp txn rxp rxn channel

* receiver pads and port loads
cpadp rxp 0 200f
cpadn rxn 0 200f
rloadp rxp 0 50
rloadn rxn 0 50

.control
ac lin 501 10meg 5.01g
let sdd21_db = db(2*(v(rxp)-v(rxn)))
meas ac sdd21_db_1g28 find sdd21_db at=1.28e9
.endc
.end
