* adc_flash: one ladder and seven comparators of a slice

.subckt adc_flash INP INN CLK SHORT CMP CMN IBIAS T0_0 T0_1 T0_2 T0_3 T0_4 T0_5 T1_0 T1_1 T1_2 T1_3
+ T1_4 T1_5 T2_0 T2_1 T2_2 T2_3 T2_4 T2_5 T3_0 T3_1 T3_2 T3_3 T3_4 T3_5 T4_0 T4_1 T4_2 T4_3 T4_4
+ T4_5 T5_0 T5_1 T5_2 T5_3 T5_4 T5_5 T6_0 T6_1 T6_2 T6_3 T6_4 T6_5 D0 D1 D2 D3 D4 D5 D6 VDD VSS kickw=12.3u

xladder SHORT TAP0 TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 CMP CMN IBIAS VDD VSS adc_ladder

* comparator j compares against TAPj - TAP(6-j)
xcomp0 INP INN TAP0 TAP6 CLK T0_0 T0_1 T0_2 T0_3 T0_4 T0_5 D0 outn0 VDD VSS strongarm
xcomp1 INP INN TAP1 TAP5 CLK T1_0 T1_1 T1_2 T1_3 T1_4 T1_5 D1 outn1 VDD VSS strongarm
xcomp2 INP INN TAP2 TAP4 CLK T2_0 T2_1 T2_2 T2_3 T2_4 T2_5 D2 outn2 VDD VSS strongarm
xcomp3 INP INN TAP3 TAP3 CLK T3_0 T3_1 T3_2 T3_3 T3_4 T3_5 D3 outn3 VDD VSS strongarm
xcomp4 INP INN TAP4 TAP2 CLK T4_0 T4_1 T4_2 T4_3 T4_4 T4_5 D4 outn4 VDD VSS strongarm
xcomp5 INP INN TAP5 TAP1 CLK T5_0 T5_1 T5_2 T5_3 T5_4 T5_5 D5 outn5 VDD VSS strongarm
xcomp6 INP INN TAP6 TAP0 CLK T6_0 T6_1 T6_2 T6_3 T6_4 T6_5 D6 outn6 VDD VSS strongarm

* kickback cancellation
* When CLK rises, the input pairs draw channel charge from their gates. A MOS dummy with its
* channel on CLK gives back the same kind of charge as its channel vanishes, so the
* cancellation follows the corner and the level as the input devices do. Each hold node
* carries seven gates and each tap two, so the tap dummies are 2/7 of the hold-node dummies,
* and the signal and reference pairs see the same kick. kickw is the hold-node dummy width in
* all; at 12.3u the threshold gain against the taps is 1.012, 1.000 and 1.021 at typical, slow
* and fast (thresholds.sp).
xkickp CLK INP CLK VSS sg13_lv_nmos w={kickw} l=0.13u ng=7
xkickn CLK INN CLK VSS sg13_lv_nmos w={kickw} l=0.13u ng=7
xkick0 CLK TAP0 CLK VSS sg13_lv_nmos w={kickw*2/7} l=0.13u ng=2
xkick1 CLK TAP1 CLK VSS sg13_lv_nmos w={kickw*2/7} l=0.13u ng=2
xkick2 CLK TAP2 CLK VSS sg13_lv_nmos w={kickw*2/7} l=0.13u ng=2
xkick3 CLK TAP3 CLK VSS sg13_lv_nmos w={kickw*2/7} l=0.13u ng=2
xkick4 CLK TAP4 CLK VSS sg13_lv_nmos w={kickw*2/7} l=0.13u ng=2
xkick5 CLK TAP5 CLK VSS sg13_lv_nmos w={kickw*2/7} l=0.13u ng=2
xkick6 CLK TAP6 CLK VSS sg13_lv_nmos w={kickw*2/7} l=0.13u ng=2

* estimated wire loads
cw_inp INP VSS 10f ; estimated wire load, input route along the seven comparators
cw_inn INN VSS 10f ; estimated wire load, input route along the seven comparators
cw_tap0 TAP0 VSS 3f ; estimated wire load, tap route
cw_tap1 TAP1 VSS 3f ; estimated wire load, tap route
cw_tap2 TAP2 VSS 3f ; estimated wire load, tap route
cw_tap3 TAP3 VSS 3f ; estimated wire load, tap route
cw_tap4 TAP4 VSS 3f ; estimated wire load, tap route
cw_tap5 TAP5 VSS 3f ; estimated wire load, tap route
cw_tap6 TAP6 VSS 3f ; estimated wire load, tap route

.ends adc_flash
