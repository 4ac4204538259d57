* rx_pad behavioural stand-in
.subckt rx_pad PAD CORE VDD VSS
cpad PAD VSS 200f
rpad PAD CORE 1
.ends rx_pad
