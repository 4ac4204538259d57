* rx_term: 100 ohm differential termination with a 0.8 V centre tap

.subckt rx_term INP INN VCM VDD VSS

* termination legs
xleg_p INP VCM VSS rppd w=10u l=1.65u ; 50 ohm including both heads, 10 um wide for the signal current
xleg_n INN VCM VSS rppd w=10u l=1.65u

* centre tap divider
xtop VDD VCM VSS rppd w=1u l=38.6u ; 10 kohm, with the 20 kohm below it 40 uA and 0.8 V
xbottom VCM VSS VSS rppd w=1u l=77.2u ; 20 kohm
xdecouple VCM VSS cap_cmim w=36u l=36u ; about 2 pF, keeps the tap quiet under common-mode kicks
.ends rx_term
