* clk_buffer: CML-to-CMOS slice clocks, reset synchroniser and logic clock dividers
* Every inverter here has its PMOS twice the NMOS width, to balance rise and fall, except the
* first limiter stage of each phase.

* one phase, a mirror-load comparator on the AC-coupled pair and a CMOS chain
* Each phase trims its own duty cycle. The comparator gates are biased from the averaged CK
* and its averaged complement, crossed, so a CK that stays high too long lowers the positive
* gate and shortens the next high time. The comparator offset, the chain's rise and fall
* mismatch and the load on CK are all inside this loop, whose gain is about 2.5.
.subckt clk_buffer_phase INP INN BIASN VREF ACTIVE IDLE CK TAP TAPN VDD VSS

* input coupling
xcouple_p INP gate_p cap_cmim w=14u l=14u ; about 300 fF, ten times the comparator gate
xcouple_n INN gate_n cap_cmim w=14u l=14u
xbias_p bias_p gate_p VSS rppd w=0.5u l=6u ; about 3 kohm
xbias_n bias_n gate_n VSS rppd w=0.5u l=6u

* comparator, OUT follows INN - INP, CK follows INP - INN
xcmp_p mirror gate_n ctail VSS sg13_lv_nmos w=8u l=0.3u ng=2
xcmp_n out gate_p ctail VSS sg13_lv_nmos w=8u l=0.3u ng=2
xmirror_d mirror mirror VDD VDD sg13_lv_pmos w=4u l=0.3u ng=2 ; small gate on the mirror node, which sets the delay
xmirror_o out mirror VDD VDD sg13_lv_pmos w=4u l=0.3u ng=2
xctail ctail BIASN VSS VSS sg13_lv_nmos w=24u l=1u ng=12 ; 150 uA, 12 mirror fingers

* limiter
xn1 stage1 out VSS VSS sg13_lv_nmos w=2u l=0.13u ; trips low, where the slow rise of OUT reaches early
xp1 stage1 out VDD VDD sg13_lv_pmos w=2u l=0.13u
xn2 stage2 stage1 VSS VSS sg13_lv_nmos w=1u l=0.13u ; drives the two taps below
xp2 stage2 stage1 VDD VDD sg13_lv_pmos w=2u l=0.13u

* slice clock
xn4 CK stage2 VSS VSS sg13_lv_nmos w=3u l=0.13u ; about 55 ps edges into 50 fF
xp4 CK stage2 VDD VDD sg13_lv_pmos w=6u l=0.13u

* divider clock tap
xn7 TAP stage2 VSS VSS sg13_lv_nmos w=1u l=0.13u ; sharp edges into three flops and an inverter
xp7 TAP stage2 VDD VDD sg13_lv_pmos w=2u l=0.13u

* activity pump
* TAP drives the bottom plate of a small capacitor. Its top plate is cleared to VSS while TAP
* is low and lifted by the rising TAP into TAPN. The pump has no DC path from VDD, so PUMP
* is low at DC whatever state the chain is in, and the solver never sees the loop close.
* The charge passes through a PMOS, because an NMOS on TAP held PUMP a threshold below VDD
* and at slow it stopped at the detector's trip point.
xpump_cap charge TAP cap_cmim w=3u l=3u ; about 14 fF
xclear charge stage2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xshare charge stage2 TAPN VDD sg13_lv_pmos w=0.5u l=0.13u

* duty sense
* Each side averages its clock halfway up to VDD, which keeps the comparator gates near
* 0.9 V. A picosecond of duty error moves the two sides 0.77 mV apart.
xsense_p_in CK sense_p VSS rppd w=0.5u l=60u ; about 30 kohm
xsense_p_top VDD sense_p VSS rppd w=0.5u l=60u
xsense_n_in stage2 sense_n VSS rppd w=0.5u l=60u
xsense_n_top VDD sense_n VSS rppd w=0.5u l=72u ; 20 % long, see below
* With equal dividers the loop left CK high 34 ps too long at typical, so the comparator
* and chain alone are about 120 ps off. The longer top resistor lowers the positive gate by
* about 30 mV, which centres the duty at typical.
xfilter_p sense_p VSS cap_cmim w=11u l=11u ; about 190 fF, 3 ns with the divider
xfilter_n sense_n VSS cap_cmim w=11u l=11u

* loop held open until the clock runs
* With no clock the closed loop would park CK at the last inverter's trip point. Until
* ACTIVE rises, both gates are biased from VREF, the two averages are tied together, and a
* weak sink pulls OUT low, so CK rests high. The clock steers the whole tail current and
* still passes, though with the largest open-loop duty errors not in every phase.
xclose_p sense_n IDLE bias_p VDD sg13_lv_pmos w=1u l=0.13u
xclose_n sense_p IDLE bias_n VDD sg13_lv_pmos w=1u l=0.13u
xopen_p bias_p ACTIVE VREF VDD sg13_lv_pmos w=1u l=0.13u
xopen_n bias_n ACTIVE VREF VDD sg13_lv_pmos w=1u l=0.13u
xopen_sense sense_p ACTIVE sense_n VDD sg13_lv_pmos w=1u l=0.13u ; both averages start level once the loop closes
xrest out IDLE VSS VSS sg13_lv_nmos w=0.3u l=4u ; a few uA, far less than the clock steers

* operating point
* The open loop has one state at DC, with CK high. Some mismatch samples of the clock bench
* still failed gmin and source stepping from the solver's own start, so it starts here.
.nodeset v(out)=0.3 v(stage1)=1.2 v(stage2)=0 v(CK)=1.2 v(TAP)=1.2
.ends clk_buffer_phase

* TSPC flop with active-low clear
.subckt clk_buffer_flop D CLK RB Q QB VDD VSS

* input latch, open while CLK is low
xp1 n1 D VDD VDD sg13_lv_pmos w=0.6u l=0.13u ; small, x only needs to settle within half a period
xp2 x CLK n1 VDD sg13_lv_pmos w=0.6u l=0.13u ; as xp1
xn1 x D VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; small, as xp1

* precharged stage
xp3 y CLK VDD VDD sg13_lv_pmos w=0.6u l=0.13u ; precharge has the whole low phase
xn2 y x n2 VSS sg13_lv_nmos w=1u l=0.13u ; y must fall before QB dips far
xn3 n2 CLK VSS VSS sg13_lv_nmos w=1u l=0.13u ; as xn2

* output latch and clear
xp4 QB y VDD VDD sg13_lv_pmos w=1u l=0.13u ; restores QB after the dip at the clock edge
xn4 QB CLK n3 VSS sg13_lv_nmos w=0.6u l=0.13u ; weaker than xn2 and xn3 to keep the dip near 0.2 V
xn5 n3 y n4 VSS sg13_lv_nmos w=0.6u l=0.13u ; as xn4
xn6 n4 RB VSS VSS sg13_lv_nmos w=0.6u l=0.13u ; as xn4
xp5 QB RB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ; small, only holds QB high in reset

* output
xn7 Q QB VSS VSS sg13_lv_nmos w=1u l=0.13u ; 30 fF of reset or logic clock load
xp6 Q QB VDD VDD sg13_lv_pmos w=2u l=0.13u
.ends clk_buffer_flop

.subckt clk_buffer IOP ION QOP QON RSTB CK0 CK1 CK2 CK3 CLKHALF CLKWORD RSTD IBIAS VDD VSS

* tail mirror, 50 uA from the bias block
xdiode IBIAS IBIAS VSS VSS sg13_lv_nmos w=8u l=1u ng=4
xcbias IBIAS VSS cap_cmim w=12u l=12u ; about 220 fF, holds the mirror line against the tails' kicks

* comparator bias while the loops are open, 0.9 V
xref_top VDD vref VSS rppd w=0.5u l=40u
xref_bottom vref VSS VSS rppd w=0.5u l=120u
xcref vref VSS cap_cmim w=20u l=20u ; about 600 fF, eight comparator gates hang on it

* four phases, each pair's two phases on opposite inputs
xphase0 IOP ION IBIAS vref active pump_n CK0 divider_clock pump VDD VSS clk_buffer_phase
xphase1 QOP QON IBIAS vref active pump_n CK1 tap1 pump VDD VSS clk_buffer_phase
xphase2 ION IOP IBIAS vref active pump_n CK2 tap2 pump VDD VSS clk_buffer_phase
xphase3 QON QOP IBIAS vref active pump_n CK3 tap3 pump VDD VSS clk_buffer_phase

* clock activity
* Each phase pumps charge into PUMP while its clock runs, and a weak sink drains it, so
* ACTIVE rises within a few cycles of any phase running and stays low at DC. With the loops
* open, the phase with the largest open-loop duty error may not pass the clock.
* The sink's gate is on VDD, not on the IBIAS mirror. While the solver steps towards the
* operating point the bias block may still be off, and a PUMP held by nothing left ACTIVE,
* and with it every loop switch, undefined (mismatch samples 9, 14 and 17).
xpump_hold pump VSS cap_cmim w=2u l=2u ; about 6 fF, with about 10 fF of detector gate
xpump_sink pump VDD VSS VSS sg13_lv_nmos w=0.15u l=10u ; about 1 uA
* IDLE is pulled up by about 100 uA. Gmin stepping starts with every node tied towards VSS,
* and a pull-up of a few uA let IDLE fall there, so the loops closed half-way through the
* stepping and it failed.
xn8 pump_n pump VSS VSS sg13_lv_nmos w=8u l=0.13u ; trips near 0.43 V
xp8 pump_n pump VDD VDD sg13_lv_pmos w=2u l=0.5u
xn9 active pump_n VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xp9 active pump_n VDD VDD sg13_lv_pmos w=1u l=0.13u
.nodeset v(pump)=0 v(pump_n)=1.2 v(active)=0

* dummy tap loads
* The three unused taps carry a capacitor like the flop clock inputs on phase 0. Without
* them CK0 lagged the other phases by 1.6 ps.
xcd1 tap1 VSS cap_cmim w=3u l=3u ; about 14 fF, the flop clock gates on the real tap
xcd2 tap2 VSS cap_cmim w=3u l=3u ; as xcd1
xcd3 tap3 VSS cap_cmim w=3u l=3u ; as xcd1
cwd0 divider_clock VSS 5f ; estimated wire load, divider clock route
cwd1 tap1 VSS 5f ; estimated wire load, as on the real tap
cwd2 tap2 VSS 5f ; estimated wire load, as on the real tap
cwd3 tap3 VSS 5f ; estimated wire load, as on the real tap

* reset synchroniser on CK0 rising
xsync1 VDD divider_clock RSTB sync sync_n VDD VSS clk_buffer_flop
xsync2 sync divider_clock RSTB RSTD rstd_n VDD VSS clk_buffer_flop
xsync3 RSTD divider_clock RSTB release release_n VDD VSS clk_buffer_flop

* dividers on CK0 falling
* The dividers leave reset one CK0 period after RSTD, while their clock is low, so the
* first CK0 falling edge after RSTD is skipped and CLKHALF first rises on the second.
xn2 divider_clock_n divider_clock VSS VSS sg13_lv_nmos w=0.5u l=0.13u ; drives two flop clocks
xp2 divider_clock_n divider_clock VDD VDD sg13_lv_pmos w=1u l=0.13u
xhalf clkhalf_n divider_clock_n release CLKHALF half_n VDD VSS clk_buffer_flop
xword word_next divider_clock_n release CLKWORD word_n VDD VSS clk_buffer_flop

* CLKWORD toggles with every CLKHALF rising edge
* The flop inputs come from static inverters. Taking the inverted word from the flop's own
* QB node slowed that node and put CLKWORD 21 ps behind CLKHALF.
xn3 clkhalf_n CLKHALF VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; mux select and the CLKHALF flop input
xp3 clkhalf_n CLKHALF VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xn4 clkword_n CLKWORD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; same load on CLKWORD as xn3 puts on CLKHALF
xp4 clkword_n CLKWORD VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xn5 word_next CLKHALF CLKWORD VSS sg13_lv_nmos w=0.3u l=0.13u ; small, drives one flop input
xp5 word_next clkhalf_n CLKWORD VDD sg13_lv_pmos w=0.6u l=0.13u ; as xn5
xn6 word_next clkhalf_n clkword_n VSS sg13_lv_nmos w=0.3u l=0.13u ; as xn5
xp6 word_next CLKHALF clkword_n VDD sg13_lv_pmos w=0.6u l=0.13u ; as xn5
.ends clk_buffer
