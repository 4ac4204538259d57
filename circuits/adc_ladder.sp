* adc_ladder: rppd reference string between equal source and sink currents, centred on the held common mode

.subckt adc_ladder SHORT TAP0 TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 CMP CMN IBIAS VDD VSS

* string currents
* The sink copies 21/10 of IBIAS through a cascode whose gate sits one resistor drop above
* the input, so the mirror and its copy see the same drain voltage. The source at the top
* shares its gate with the buffer's output device below, 21 fingers to 8, so together they
* carry the sink current plus the buffer's own 8/10 of IBIAS, and the source ends up equal
* to the sink.
xr_lift IBIAS lift VSS rppd w=1u l=7.2u ; two of the bias block's units, the drop is 0.2 V at every corner
xr_lift2 lift ingate VSS rppd w=1u l=7.2u
xn_diode dmirror ingate VSS VSS sg13_lv_nmos w=20u l=2u ng=10 ; one finger is 2u/2u
xn_cdiode ingate IBIAS dmirror VSS sg13_lv_nmos w=20u l=0.5u ng=10
xn_sink dsink ingate VSS VSS sg13_lv_nmos w=42u l=2u ng=21
xn_csink sink IBIAS dsink VSS sg13_lv_nmos w=42u l=0.5u ng=21
xp_source source bx VDD VDD sg13_lv_pmos w=84u l=1u ng=21 ; one finger is 4u/1u, TAP6 reaches 0.83 V at 1.14 V

* string, each segment eight rppd units in parallel (the bias block's unit), about 244 ohm
xs_top source SHORTP TAP6 VDD sg13_lv_pmos w=12u l=0.13u ng=6 ; opens the string in SHORT
xr_5 TAP6 TAP5 VSS rppd w=1u l=7.2u m=8
xr_4 TAP5 TAP4 VSS rppd w=1u l=7.2u m=8
xr_3 TAP4 TAP3 VSS rppd w=1u l=7.2u m=8
xr_2 TAP3 TAP2 VSS rppd w=1u l=7.2u m=8
xr_1 TAP2 TAP1 VSS rppd w=1u l=7.2u m=8
xr_0 TAP1 TAP0 VSS rppd w=1u l=7.2u m=8
xs_bottom TAP0 SHORTN sink VSS sg13_lv_nmos w=6u l=0.13u ng=3 ; opens the string in SHORT

* SHORT controls
xi_n SHORTN SHORT VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xi_p SHORTN SHORT VDD VDD sg13_lv_pmos w=1u l=0.13u
xi2_n SHORTP SHORTN VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xi2_p SHORTP SHORTN VDD VDD sg13_lv_pmos w=1u l=0.13u

* replica of the held common mode, the midpoint of the CTLE outputs
* 100 kohm a side costs the CTLE about 0.2 % of its gain for each ladder.
xr_cmp CMP CM VSS rppd w=0.5u l=190u
xr_cmn CMN CM VSS rppd w=0.5u l=190u
xc_cm CM VSS cap_cmim w=13u l=13u ; about 0.26 pF, filters the data

* buffer, two stages from CM onto TAP3
* A single stage left 3 to 8 mV between TAP3 and CM, because its output level follows the
* supply and the common mode and not its own load. With SHORT asserted no string current
* flows, and the buffer alone holds every tap at CM.
xb_inp bd TAP3 btail VSS sg13_lv_nmos w=8u l=1u ng=4 ; wide and long for a small offset
xb_inn bx CM btail VSS sg13_lv_nmos w=8u l=1u ng=4
xb_loadd bd bd VDD VDD sg13_lv_pmos w=4u l=1u ng=1
xb_loado bx bd VDD VDD sg13_lv_pmos w=4u l=1u ng=1
xb_tail btail ingate VSS VSS sg13_lv_nmos w=4u l=2u ng=2 ; 2/10 of IBIAS, about 10 uA
xb_out TAP3 bx VDD VDD sg13_lv_pmos w=32u l=1u ng=8 ; eight loads at eight times their current
xb_sink dbsink ingate VSS VSS sg13_lv_nmos w=16u l=2u ng=8 ; 8/10 of IBIAS, about 40 uA
xb_csink TAP3 IBIAS dbsink VSS sg13_lv_nmos w=16u l=0.5u ng=8 ; cascode, so the source copies the sink exactly
xb_comp bx TAP3 cap_cmim w=26u l=26u ; about 1 pF, well above bx's 0.6 pF of output gates, so the loop settles in one undershoot

* tap decoupling
xc_0 TAP0 VSS cap_cmim w=18u l=18u ; 0.49 pF keeps the reference kickback below 1 mV
xc_1 TAP1 VSS cap_cmim w=18u l=18u
xc_2 TAP2 VSS cap_cmim w=18u l=18u
xc_3 TAP3 VSS cap_cmim w=18u l=18u
xc_4 TAP4 VSS cap_cmim w=18u l=18u
xc_5 TAP5 VSS cap_cmim w=18u l=18u
xc_6 TAP6 VSS cap_cmim w=18u l=18u

.ends adc_ladder
