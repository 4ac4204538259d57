* adc_ladder behavioural stand-in
.subckt adc_ladder SHORT TAP0 TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 CMP CMN IBIAS VDD VSS
b0 TAP0 VSS v=v(SHORT) > 0.6 ? (v(CMP)+v(CMN))/2 : (v(CMP)+v(CMN))/2-0.075
b1 TAP1 VSS v=v(SHORT) > 0.6 ? (v(CMP)+v(CMN))/2 : (v(CMP)+v(CMN))/2-0.050
b2 TAP2 VSS v=v(SHORT) > 0.6 ? (v(CMP)+v(CMN))/2 : (v(CMP)+v(CMN))/2-0.025
b3 TAP3 VSS v=v(SHORT) > 0.6 ? (v(CMP)+v(CMN))/2 : (v(CMP)+v(CMN))/2
b4 TAP4 VSS v=v(SHORT) > 0.6 ? (v(CMP)+v(CMN))/2 : (v(CMP)+v(CMN))/2+0.025
b5 TAP5 VSS v=v(SHORT) > 0.6 ? (v(CMP)+v(CMN))/2 : (v(CMP)+v(CMN))/2+0.050
b6 TAP6 VSS v=v(SHORT) > 0.6 ? (v(CMP)+v(CMN))/2 : (v(CMP)+v(CMN))/2+0.075
rb IBIAS VSS 10k
.ends adc_ladder
