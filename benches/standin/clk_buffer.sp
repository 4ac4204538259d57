* clk_buffer behavioural stand-in
.subckt clk_buffer IOP ION QOP QON RSTB CK0 CK1 CK2 CK3 CLKHALF CLKWORD RSTD IBIAS VDD VSS
bi IDF VSS v=v(IOP)-v(ION)
bq QDF VSS v=v(QOP)-v(QON)
.model ckadc adc_bridge(in_low=-0.001 in_high=0.001 rise_delay=1e-12 fall_delay=1e-12)
.model lvadc adc_bridge(in_low=0.5 in_high=0.7 rise_delay=1e-12 fall_delay=1e-12)
.model ckbuf d_buffer(rise_delay=80e-12 fall_delay=80e-12)
.model ckinv d_inverter(rise_delay=80e-12 fall_delay=80e-12)
.model ckff d_dff(clk_delay=50e-12 set_delay=30e-12 reset_delay=30e-12 rise_delay=10e-12 fall_delay=10e-12)
.model ckdac dac_bridge(out_low=0 out_high=1.2 t_rise=30e-12 t_fall=30e-12)
ain [IDF QDF] [i q] ckadc
arst [RSTB] [rstb_d] lvadc
ab0 i ck0_d ckbuf
ab2 i ck2_d ckinv
ab1 q ck1_d ckbuf
ab3 q ck3_d ckinv
arstn rstb_d rst ckinvz
avdd [VDD] [one] lvadc
as1 one ck0_d null rst s1 s1n ckff
as2 s1 ck0_d null rst rstd_d rstd_n ckff
ahalf half_n ck2_d rstd_n null half half_n ckff
aword word_n half_n null rstd_n word word_n ckff
.model ckinvz d_inverter(rise_delay=1e-12 fall_delay=1e-12)
aout [ck0_d ck1_d ck2_d ck3_d half word rstd_d] [CK0 CK1 CK2 CK3 CLKHALF CLKWORD RSTD] ckdac
.ends clk_buffer
