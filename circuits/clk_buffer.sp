* clk_buffer: CML-to-CMOS slice clocks, reset synchroniser and logic clock dividers
* Every inverter here has its PMOS twice the NMOS width, to balance rise and fall.

* one phase
.subckt clk_buffer_phase IN TRIP CK TAP VDD VSS

* input coupling, biased from the replica
xcin IN gate cap_cmim w=8u l=8u ; about 100 fF, large against the 5 fF gate so little swing is lost
xrbias TRIP gate VSS rppd w=0.5u l=9u ; about 5 kohm, high-pass near 320 MHz so the bias settles in three periods after start-up
xn1 stage1 gate VSS VSS sg13_lv_nmos w=1u l=0.13u ; same as the replica so the trip points agree
xp1 stage1 gate VDD VDD sg13_lv_pmos w=2u l=0.13u

* limiter
xn2 stage2 stage1 VSS VSS sg13_lv_nmos w=1u l=0.13u ; same ratio as the input stage
xp2 stage2 stage1 VDD VDD sg13_lv_pmos w=2u l=0.13u
xn3 stage3 stage2 VSS VSS sg13_lv_nmos w=1u l=0.13u ; drives the two taps below
xp3 stage3 stage2 VDD VDD sg13_lv_pmos w=2u l=0.13u

* slice clock
xn4 CK stage3 VSS VSS sg13_lv_nmos w=3u l=0.13u ; about 55 ps edges into 50 fF
xp4 CK stage3 VDD VDD sg13_lv_pmos w=6u l=0.13u

* divider clock tap
xn7 TAP stage3 VSS VSS sg13_lv_nmos w=1u l=0.13u ; sharp edges into three flops and an inverter
xp7 TAP stage3 VDD VDD sg13_lv_pmos w=2u l=0.13u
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

.subckt clk_buffer IOP ION QOP QON RSTB CK0 CK1 CK2 CK3 CLKHALF CLKWORD RSTD VDD VSS

* trip-point replica
xn1 trip trip VSS VSS sg13_lv_nmos w=1u l=0.13u ; matches the input inverters, 22 uA
xp1 trip trip VDD VDD sg13_lv_pmos w=2u l=0.13u ; matches the input inverters
xctrip trip VSS cap_cmim w=12u l=12u ; about 220 fF against the input feedthrough

* four phases
xphase0 IOP trip CK0 divider_clock VDD VSS clk_buffer_phase
xphase1 QOP trip CK1 tap1 VDD VSS clk_buffer_phase
xphase2 ION trip CK2 tap2 VDD VSS clk_buffer_phase
xphase3 QON trip CK3 tap3 VDD VSS clk_buffer_phase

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
