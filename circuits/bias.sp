* bias: bandgap-referenced 50 uA sources, every current a reference voltage over rppd

* seven rppd units in series
* Every resistor that sets a current or a ladder step is built from this one unit (w=1u
* l=7.2u, about 1.95 kohm), so their ratios hold over the rppd corners and temperature.
.subckt bias_string7 A B VSS
xr0 A m1 VSS rppd w=1u l=7.2u
xr1 m1 m2 VSS rppd w=1u l=7.2u
xr2 m2 m3 VSS rppd w=1u l=7.2u
xr3 m3 m4 VSS rppd w=1u l=7.2u
xr4 m4 m5 VSS rppd w=1u l=7.2u
xr5 m5 m6 VSS rppd w=1u l=7.2u
xr6 m6 B VSS rppd w=1u l=7.2u
.ends bias_string7

.subckt bias IBCTLE IBPII IBPIQ IBLAD0 IBLAD1 IBLAD2 IBLAD3 IBCLK VDD VSS

* core mirror
xpa A G VDD VDD sg13_lv_pmos w=32u l=2u ng=8 ; unit, 25 uA, long for the ratio against the outputs
xpb B G VDD VDD sg13_lv_pmos w=32u l=2u ng=8 ; unit

* bipolar pair, 1:8
* Self-heating is off: at about 10 uW it is negligible, and its thermal node made the
* operating point fail with NaN during gmin stepping.
xq1 A A VSS VSS npn13G2 Nx=1 selft=0
xq2 E2 E2 VSS VSS npn13G2 Nx=8 selft=0

* PTAT resistor, 3.5 units
xrp_a B E2 VSS bias_string7
xrp_b B E2 VSS bias_string7

* CTAT legs, 22 units on A and 21 on B
* The branch current is VBE/R2 plus dVBE/R1, which is a flat voltage of about 1.03 V over
* the 21 units. The extra unit on A removes a false state near A = 0.5 V, in which the
* bipolars barely conduct, both legs are plain resistors and the amplifier sees no error.
* With the legs unequal, A sits above B there and the amplifier turns the current up.
xra_extra A ra0 VSS rppd w=1u l=7.2u
xra_top ra0 ra1 VSS bias_string7
xra_mid ra1 ra2 VSS bias_string7
xra_low ra2 VSS VSS bias_string7
xrb_top B rb1 VSS bias_string7
xrb_mid rb1 rb2 VSS bias_string7
xrb_low rb2 VSS VSS bias_string7

* amplifier, forces A = B
* Its load sits at the current density of the core mirror, so G balances with no systematic
* offset, and its tail hangs on G as well, so it starts together with the core.
xoib ND B T VSS sg13_lv_nmos w=8u l=1u ng=4 ; wide for a small offset
xoia G A T VSS sg13_lv_nmos w=8u l=1u ng=4 ; matches xoib
xold ND ND VDD VDD sg13_lv_pmos w=4u l=2u ng=1 ; an eighth of the core unit at an eighth of its current
xolo G ND VDD VDD sg13_lv_pmos w=4u l=2u ng=1 ; matches xold
xtp NB G VDD VDD sg13_lv_pmos w=8u l=2u ng=2 ; a quarter unit, about 6 uA
xtd NB NB VSS VSS sg13_lv_nmos w=2u l=2u ng=1 ; diode of the tail mirror, long for matching
xtail T NB VSS VSS sg13_lv_nmos w=2u l=2u ng=1 ; matches xtd
xcg G VDD cap_cmim w=20u l=20u ; about 600 fF, holds the gate line against supply steps and sets the loop pole

* start-up
* While A is low, S stays high and xsk pulls G down until the core carries current.
xsp S VSS VDD VDD sg13_lv_pmos w=0.5u l=20u ; about 0.3 uA
xsn S A VSS VSS sg13_lv_nmos w=0.5u l=4u ; weak, so a false state with A near 0.3 V keeps the start-up on
xsk G S VSS VSS sg13_lv_nmos w=1u l=1u ; strong enough to pull G against the mirror's diodes, off once S falls

* reference readout, 25 uA into 10 units
xpr REF G VDD VDD sg13_lv_pmos w=32u l=2u ng=8 ; unit
xrr_a REF rr1 VSS bias_string7
xrr_b rr1 rr2 VSS rppd w=1u l=7.2u
xrr_c rr2 rr3 VSS rppd w=1u l=7.2u
xrr_d rr3 VSS VSS rppd w=1u l=7.2u

* outputs, 15 fingers against the unit's 8, about 50 uA
xpctle IBCTLE G VDD VDD sg13_lv_pmos w=60u l=2u ng=15
xppii IBPII G VDD VDD sg13_lv_pmos w=60u l=2u ng=15
xppiq IBPIQ G VDD VDD sg13_lv_pmos w=60u l=2u ng=15
xplad0 IBLAD0 G VDD VDD sg13_lv_pmos w=60u l=2u ng=15
xplad1 IBLAD1 G VDD VDD sg13_lv_pmos w=60u l=2u ng=15
xplad2 IBLAD2 G VDD VDD sg13_lv_pmos w=60u l=2u ng=15
xplad3 IBLAD3 G VDD VDD sg13_lv_pmos w=60u l=2u ng=15
xpclk IBCLK G VDD VDD sg13_lv_pmos w=60u l=2u ng=15
.ends bias
