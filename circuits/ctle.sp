* ctle: one-stage source-degenerated NMOS equaliser with a dummy pair for the trim

.subckt ctle INP INN VCMIN OUTP OUTN IBIAS EN TRIM VDD VSS

* loads
* Each output sits on a divider, so the AC load is about 172 ohm for the output pole while only
* 1.3 mA a side runs through the signal pair and its tail.
xload_p VDD OUTP VSS rppd w=12u l=9.8u ; 218 ohm, wide for matching
xload_n VDD OUTN VSS rppd w=12u l=9.8u
xsink_p OUTP SINK_P VSS rppd w=4u l=11.6u ; 770 ohm, about 820 ohm with its switch
xsink_n OUTN SINK_N VSS rppd w=4u l=11.6u
xsink_switch_p SINK_P EN VSS VSS sg13_lv_nmos w=12u l=0.13u ng=2 ; about 50 ohm, cuts the divider current when EN=0
xsink_switch_n SINK_N EN VSS VSS sg13_lv_nmos w=12u l=0.13u ng=2

* signal pair
xsignal_p SIGNAL_DN INP SP VSS sg13_lv_nmos w=120u l=0.2u ng=24 ; 0.2 um for a lower threshold and less length mismatch than minimum
xsignal_n SIGNAL_DP INN SN VSS sg13_lv_nmos w=120u l=0.2u ng=24
xdegen SP SN VSS rppd w=2u l=4.05u ; 560 ohm, sets the DC gain
xpeak SP SN cap_cmim w=28u l=28u ; 1.2 pF, sets the peaking together with the tail drain capacitance

* cascodes
* They hide the signal pair's drain capacitance from the output, and in trim they open and cut
* the gate-drain path of the idle signal pair.
xcascode_p OUTN TRIMB SIGNAL_DN VSS sg13_lv_nmos w=24u l=0.13u ng=4 ; smallest that keeps the signal pair near saturation
xcascode_n OUTP TRIMB SIGNAL_DP VSS sg13_lv_nmos w=24u l=0.13u ng=4

* dummy pair
xdummy_p DUMMY_DN VCMIN DP VSS sg13_lv_nmos w=120u l=0.2u ng=24 ; copy of the signal path, so trim keeps the output common mode
xdummy_n DUMMY_DP VCMIN DN VSS sg13_lv_nmos w=120u l=0.2u ng=24
xdummy_cascode_p OUTN TRIMD DUMMY_DN VSS sg13_lv_nmos w=24u l=0.13u ng=4
xdummy_cascode_n OUTP TRIMD DUMMY_DP VSS sg13_lv_nmos w=24u l=0.13u ng=4

* tails
* The source nodes sit near 0.27 V, so the tails are wide and long to stay close to saturation
* at that drain voltage and to keep their current matching near 0.2 %.
xtail_p SP GMAIN VSS VSS sg13_lv_nmos w=800u l=2u ng=80
xtail_n SN GMAIN VSS VSS sg13_lv_nmos w=800u l=2u ng=80
xtail_dummy_p DP GDUMMY VSS VSS sg13_lv_nmos w=800u l=2u ng=80
xtail_dummy_n DN GDUMMY VSS VSS sg13_lv_nmos w=800u l=2u ng=80

* idle pair held at ground
* The sources of the idle pair would otherwise float on leakage and follow the data at its gates.
xidle_p SP TRIM VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
xidle_n SN TRIM VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
xidle_dummy_p DP TRIMB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
xidle_dummy_n DN TRIMB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1

* bias reference
xlift IBIAS BIAS VSS rppd w=1u l=10.5u ; 2.8 kohm, lifts the IBIAS pin to about 0.47 V for the bias block
xreference BIAS BIAS VSS VSS sg13_lv_nmos w=30u l=2u ng=3 ; ratio 26.7 for 1.3 mA, since the tails run just short of saturation

* control inverters
xen_n ENB EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xen_p ENB EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xtrim_n TRIMB TRIM VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xtrim_p TRIMB TRIM VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xtrimd_n TRIMD TRIMB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xtrimd_p TRIMD TRIMB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1

* signal tails on when EN=1 and TRIM=0
xmain_pass_a BIAS EN MAIN_MID VSS sg13_lv_nmos w=1u l=0.13u ng=1
xmain_pass_b MAIN_MID TRIMB GMAIN VSS sg13_lv_nmos w=1u l=0.13u ng=1
xmain_off_a GMAIN ENB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
xmain_off_b GMAIN TRIM VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1

* dummy tails on when EN=1 and TRIM=1
xdummy_pass_a BIAS EN DUMMY_MID VSS sg13_lv_nmos w=1u l=0.13u ng=1
xdummy_pass_b DUMMY_MID TRIMD GDUMMY VSS sg13_lv_nmos w=1u l=0.13u ng=1
xdummy_off_a GDUMMY ENB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
xdummy_off_b GDUMMY TRIMB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
.ends ctle
