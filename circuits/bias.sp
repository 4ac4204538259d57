* bias: resistor-referenced 50 uA sources

.subckt bias IBCTLE IBPII IBPIQ IBLAD0 IBLAD1 IBLAD2 IBLAD3 VDD VSS

* reference branch
xpref pbias pbias VDD VDD sg13_lv_pmos w=16u l=1u ng=4 ; about 0.62 V source-gate at 50 uA, long channel for matching
xrref pbias VSS VSS rppd w=2u l=89u ; about 11.5 kohm sets 50 uA
xcdec pbias VDD cap_cmim w=20u l=20u ; about 600 fF, holds source-gate voltage against supply noise

* outputs
xpctle IBCTLE pbias VDD VDD sg13_lv_pmos w=16u l=1u ng=4 ; copy of xpref, long channel holds the current over the pin range
xppii IBPII pbias VDD VDD sg13_lv_pmos w=16u l=1u ng=4 ; copy of xpref
xppiq IBPIQ pbias VDD VDD sg13_lv_pmos w=16u l=1u ng=4 ; copy of xpref
xplad0 IBLAD0 pbias VDD VDD sg13_lv_pmos w=16u l=1u ng=4 ; copy of xpref
xplad1 IBLAD1 pbias VDD VDD sg13_lv_pmos w=16u l=1u ng=4 ; copy of xpref
xplad2 IBLAD2 pbias VDD VDD sg13_lv_pmos w=16u l=1u ng=4 ; copy of xpref
xplad3 IBLAD3 pbias VDD VDD sg13_lv_pmos w=16u l=1u ng=4 ; copy of xpref
.ends bias
