* adc_ladder: rppd reference string for one flash, with SHORT mode

.subckt adc_ladder SHORT TAP0 TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 VCMREF IBIAS VDD VSS

* string current
xm_diode IBIAS IBIAS VSS VSS sg13_lv_nmos w=4u l=1u ng=2 ; IBIAS pin near 0.52 V at 50 uA
xm_sink sink IBIAS VSS VSS sg13_lv_nmos w=16u l=1u ng=8 ; four times the diode, about 195 uA

* string
* The drop from VDD is a bias current times rppd, as in the CTLE load, so TAP3 follows the
* CTLE output common mode over the corners when IBIAS comes from the bias block.
xm_top head SHORT VDD VDD sg13_lv_pmos w=12u l=0.13u ng=6 ; about 30 mV drop at 195 uA
xr_top head TAP6 VSS rppd w=1u l=8u ; puts TAP3 near 0.68 V
xr_5 TAP6 TAP5 VSS rppd w=4u l=1.72u ; 25 mV at 195 uA
xr_4 TAP5 TAP4 VSS rppd w=4u l=1.72u ; as xr_5
xr_3 TAP4 TAP3 VSS rppd w=4u l=1.72u ; as xr_5
xr_2 TAP3 TAP2 VSS rppd w=4u l=1.72u ; as xr_5
xr_1 TAP2 TAP1 VSS rppd w=4u l=1.72u ; as xr_5
xr_0 TAP1 TAP0 VSS rppd w=4u l=1.72u ; as xr_5
xm_bottom TAP0 shortb sink VSS sg13_lv_nmos w=4u l=0.13u ng=2 ; small drop, keeps the sink in saturation

* SHORT mode
* With both ends open no current flows, so one switch at TAP3 sets every tap to VCMREF.
* Note that VCMREF then carries all seven decoupling capacitors, about 3.4 pF.
xm_invp shortb SHORT VDD VDD sg13_lv_pmos w=0.5u l=0.13u ; drives one gate
xm_invn shortb SHORT VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; drives one gate
xm_tie TAP3 SHORT VCMREF VSS sg13_lv_nmos w=2u l=0.13u ng=2 ; carries no DC, only the kickback

* tap decoupling
xc_0 TAP0 VSS cap_cmim w=18u l=18u ; 0.49 pF keeps the reference kickback below 1 mV
xc_1 TAP1 VSS cap_cmim w=18u l=18u ; as xc_0
xc_2 TAP2 VSS cap_cmim w=18u l=18u ; as xc_0
xc_3 TAP3 VSS cap_cmim w=18u l=18u ; as xc_0
xc_4 TAP4 VSS cap_cmim w=18u l=18u ; as xc_0
xc_5 TAP5 VSS cap_cmim w=18u l=18u ; as xc_0
xc_6 TAP6 VSS cap_cmim w=18u l=18u ; as xc_0

.ends adc_ladder
