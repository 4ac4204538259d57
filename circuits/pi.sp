* pi: CML phase interpolator with two-pole input shaping and a 32-unit steered DAC

* input shaping for one channel
.subckt pi_shaper INP INN OUTP OUTN BIASN VDD VSS

* first pole, hard-switched
xm1 an INP t1 VSS sg13_lv_nmos w=8u l=0.13u ng=4 ; low overdrive, so the 0.4 V clock swing steers all of the tail
xm2 ap INN t1 VSS sg13_lv_nmos w=8u l=0.13u ng=4
xt1 t1 BIASN VSS VSS sg13_lv_nmos w=10u l=0.5u ng=20 ; 100 uA, 20 mirror fingers
xr1p VDD ap VSS rppd w=1u l=9.3u ; 2.2 kohm, 0.22 V swing a side
xr1n VDD an VSS rppd w=1u l=9.3u
xc1 ap an cap_cmim w=6.5u l=6.5u ; 63 fF across the pair, 325 ps with the stage-two gates
cwa1p ap VSS 3f ; estimated wire load
cwa1n an VSS 3f ; estimated wire load

* second pole, degenerated to stay linear
xm3 OUTN ap s3p VSS sg13_lv_nmos w=6u l=0.13u ng=2 ; gain near one with the degeneration
xm4 OUTP an s3n VSS sg13_lv_nmos w=6u l=0.13u ng=2
xt3p s3p BIASN VSS VSS sg13_lv_nmos w=15u l=0.5u ng=30 ; 150 uA a side, no DC drop across the degeneration
xt3n s3n BIASN VSS VSS sg13_lv_nmos w=15u l=0.5u ng=30
xrdeg s3p s3n VSS rppd w=1u l=4.6u ; 1.1 kohm, linear over the 0.22 V first-stage swing
xr2p VDD OUTP VSS rppd w=1u l=5.5u ; 1.3 kohm, mixer gates near 0.98 V
xr2n VDD OUTN VSS rppd w=1u l=5.5u
xc2 OUTP OUTN cap_cmim w=7u l=7u ; 74 fF across the pair, 340 ps with the mixer gates
cwb2p OUTP VSS 5f ; estimated wire load
cwb2n OUTN VSS 5f ; estimated wire load
.ends pi_shaper

* one DAC unit
.subckt pi_unit QTAIL ITAIL W BIASN VDD VSS
xsrc x BIASN VSS VSS sg13_lv_nmos w=2u l=0.5u ng=4 ; 20 uA, 4 mirror fingers
xwn wb W VSS VSS sg13_lv_nmos w=0.5u l=0.13u ; minimum, drives one switch gate
xwp wb W VDD VDD sg13_lv_pmos w=1u l=0.13u
xq QTAIL W x VSS sg13_lv_nmos w=1u l=0.13u ; 40 mV in triode at 20 uA
xi ITAIL wb x VSS sg13_lv_nmos w=1u l=0.13u
.ends pi_unit

* four-quadrant mixer for one channel
.subckt pi_quadrant INP INN TAIL SIGN OUTP OUTN BIASN VDD VSS
xsb signb SIGN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ; minimum, static
xsp signb SIGN VDD VDD sg13_lv_pmos w=1u l=0.13u
xss ts SIGN TAIL VSS sg13_lv_nmos w=20u l=0.13u ng=4 ; 70 mV with all 640 uA
xsc tc signb TAIL VSS sg13_lv_nmos w=20u l=0.13u ng=4
xm1 OUTN INP ts VSS sg13_lv_nmos w=40u l=0.13u ng=8 ; wide enough that the first unit is not over-weighted
xm2 OUTP INN ts VSS sg13_lv_nmos w=40u l=0.13u ng=8
xm3 OUTP INP tc VSS sg13_lv_nmos w=40u l=0.13u ng=8
xm4 OUTN INN tc VSS sg13_lv_nmos w=40u l=0.13u ng=8

* Both pairs carry a small equal bleed, so an idle pair's source never floats up and
* the first unit into an empty channel settles within a cycle. The two bleeds cancel at the output.
xbs ts BIASN VSS VSS sg13_lv_nmos w=0.5u l=0.5u ; 5 uA, one mirror finger
xbc tc BIASN VSS VSS sg13_lv_nmos w=0.5u l=0.5u
.ends pi_quadrant

.subckt pi IP IN QP QN W0 W1 W2 W3 W4 W5 W6 W7 W8 W9 W10 W11 W12 W13 W14 W15
+ W16 W17 W18 W19 W20 W21 W22 W23 W24 W25 W26 W27 W28 W29 W30 W31
+ SI SQ OUTP OUTN IBIAS EN VDD VSS

* bias and enable
xdiode IBIAS IBIAS VSS VSS sg13_lv_nmos w=5u l=0.5u ng=10 ; 5 uA a finger puts the pin near 0.46 V
xenb enb EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ; minimum, static
xenp enb EN VDD VDD sg13_lv_pmos w=1u l=0.13u
xpass IBIAS EN biasn VSS sg13_lv_nmos w=2u l=0.13u ; carries no DC current
xoff biasn enb VSS VSS sg13_lv_nmos w=1u l=0.13u ; clamps 300 mirror fingers while disabled

* shaping
xshi IP IN sip sin biasn VDD VSS pi_shaper
xshq QP QN sqp sqn biasn VDD VSS pi_shaper

* mixer and loads
xmi sip sin itail SI OUTP OUTN biasn VDD VSS pi_quadrant
xmq sqp sqn qtail SQ OUTP OUTN biasn VDD VSS pi_quadrant
xrlp VDD OUTP VSS rppd w=2u l=4.6u ; 570 ohm, output common mode near 1.0 V
xrln VDD OUTN VSS rppd w=2u l=4.6u
cwop OUTP VSS 10f ; estimated wire load to the clock buffer
cwon OUTN VSS 10f ; estimated wire load to the clock buffer
cwit itail VSS 10f ; estimated wire load along the DAC
cwqt qtail VSS 10f ; estimated wire load along the DAC

* current DAC
xu0 qtail itail W0 biasn VDD VSS pi_unit
xu1 qtail itail W1 biasn VDD VSS pi_unit
xu2 qtail itail W2 biasn VDD VSS pi_unit
xu3 qtail itail W3 biasn VDD VSS pi_unit
xu4 qtail itail W4 biasn VDD VSS pi_unit
xu5 qtail itail W5 biasn VDD VSS pi_unit
xu6 qtail itail W6 biasn VDD VSS pi_unit
xu7 qtail itail W7 biasn VDD VSS pi_unit
xu8 qtail itail W8 biasn VDD VSS pi_unit
xu9 qtail itail W9 biasn VDD VSS pi_unit
xu10 qtail itail W10 biasn VDD VSS pi_unit
xu11 qtail itail W11 biasn VDD VSS pi_unit
xu12 qtail itail W12 biasn VDD VSS pi_unit
xu13 qtail itail W13 biasn VDD VSS pi_unit
xu14 qtail itail W14 biasn VDD VSS pi_unit
xu15 qtail itail W15 biasn VDD VSS pi_unit
xu16 qtail itail W16 biasn VDD VSS pi_unit
xu17 qtail itail W17 biasn VDD VSS pi_unit
xu18 qtail itail W18 biasn VDD VSS pi_unit
xu19 qtail itail W19 biasn VDD VSS pi_unit
xu20 qtail itail W20 biasn VDD VSS pi_unit
xu21 qtail itail W21 biasn VDD VSS pi_unit
xu22 qtail itail W22 biasn VDD VSS pi_unit
xu23 qtail itail W23 biasn VDD VSS pi_unit
xu24 qtail itail W24 biasn VDD VSS pi_unit
xu25 qtail itail W25 biasn VDD VSS pi_unit
xu26 qtail itail W26 biasn VDD VSS pi_unit
xu27 qtail itail W27 biasn VDD VSS pi_unit
xu28 qtail itail W28 biasn VDD VSS pi_unit
xu29 qtail itail W29 biasn VDD VSS pi_unit
xu30 qtail itail W30 biasn VDD VSS pi_unit
xu31 qtail itail W31 biasn VDD VSS pi_unit
.ends pi
