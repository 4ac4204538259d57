* strongarm behavioural stand-in: decision on the rising clock edge, trim in 1.9 mV steps
.subckt strongarm INP INN REFP REFN CLK TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 OUTP OUTN VDD VSS
bcode CODE VSS v=(v(TRIM0)>0.6 ? 1 : 0)+(v(TRIM1)>0.6 ? 2 : 0)+(v(TRIM2)>0.6 ? 4 : 0)+(v(TRIM3)>0.6 ? 8 : 0)+(v(TRIM4)>0.6 ? 16 : 0)-(v(TRIM5)>0.6 ? 32 : 0)
bdiff DIFF VSS v=tanh(200*(v(INP)-v(INN)-v(REFP)+v(REFN)-1.9e-3*v(CODE)))
aadc [DIFF CLK] [DD CKD] cmpadc
.model cmpadc adc_bridge(in_low=-0.01 in_high=0.01 rise_delay=1e-12 fall_delay=1e-12)
aff DD CKD null null Q QB cmpff
.model cmpff d_dff(clk_delay=150e-12 set_delay=10e-12 reset_delay=10e-12 rise_delay=10e-12 fall_delay=10e-12)
adac [Q QB] [OUTP OUTN] cmpdac
.model cmpdac dac_bridge(out_low=0 out_high=1.2 t_rise=30e-12 t_fall=30e-12)
.ends strongarm
