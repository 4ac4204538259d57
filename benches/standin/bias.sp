* bias behavioural stand-in
.subckt bias IBCTLE IBPII IBPIQ IBLAD0 IBLAD1 IBLAD2 IBLAD3 IBCLK VDD VSS
i0 VDD IBCTLE 50u
i1 VDD IBPII 50u
i2 VDD IBPIQ 50u
i3 VDD IBLAD0 50u
i4 VDD IBLAD1 50u
i5 VDD IBLAD2 50u
i6 VDD IBLAD3 50u
i7 VDD IBCLK 50u
.ends bias
