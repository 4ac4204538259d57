* adc_flash stand-in parent: one ladder and seven comparators
.subckt adc_flash INP INN CLK SHORT CMP CMN IBIAS T0_0 T0_1 T0_2 T0_3 T0_4 T0_5 T1_0 T1_1 T1_2 T1_3 T1_4 T1_5 T2_0 T2_1 T2_2 T2_3 T2_4 T2_5 T3_0 T3_1 T3_2 T3_3 T3_4 T3_5 T4_0 T4_1 T4_2 T4_3 T4_4 T4_5 T5_0 T5_1 T5_2 T5_3 T5_4 T5_5 T6_0 T6_1 T6_2 T6_3 T6_4 T6_5 D0 D1 D2 D3 D4 D5 D6 VDD VSS
xladder SHORT TAP0 TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 CMP CMN IBIAS VDD VSS adc_ladder
xcmp0 INP INN TAP0 TAP6 CLK T0_0 T0_1 T0_2 T0_3 T0_4 T0_5 D0 DN0 VDD VSS strongarm
xcmp1 INP INN TAP1 TAP5 CLK T1_0 T1_1 T1_2 T1_3 T1_4 T1_5 D1 DN1 VDD VSS strongarm
xcmp2 INP INN TAP2 TAP4 CLK T2_0 T2_1 T2_2 T2_3 T2_4 T2_5 D2 DN2 VDD VSS strongarm
xcmp3 INP INN TAP3 TAP3 CLK T3_0 T3_1 T3_2 T3_3 T3_4 T3_5 D3 DN3 VDD VSS strongarm
xcmp4 INP INN TAP4 TAP2 CLK T4_0 T4_1 T4_2 T4_3 T4_4 T4_5 D4 DN4 VDD VSS strongarm
xcmp5 INP INN TAP5 TAP1 CLK T5_0 T5_1 T5_2 T5_3 T5_4 T5_5 D5 DN5 VDD VSS strongarm
xcmp6 INP INN TAP6 TAP0 CLK T6_0 T6_1 T6_2 T6_3 T6_4 T6_5 D6 DN6 VDD VSS strongarm
.ends adc_flash
