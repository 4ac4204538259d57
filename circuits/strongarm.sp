* strongarm: four-input StrongARM comparator with SR latch and signed trim

.subckt strongarm INP INN REFP REFN CLK TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 OUTP OUTN VDD VSS

* tail and input pairs
xm_tail tail CLK VSS VSS sg13_lv_nmos w=8u l=0.13u ng=4 ; holds the tail near 30 mV so the inputs keep their overdrive
xm_inp drainp INP tail VSS sg13_lv_nmos w=3u l=0.13u ng=2 ; about 9 mV pair offset, kickback grows with area
xm_inn drainn INN tail VSS sg13_lv_nmos w=3u l=0.13u ng=2 ; matches xm_inp
xm_refp drainn REFP tail VSS sg13_lv_nmos w=3u l=0.13u ng=2 ; same gm as the signal pair, so thresholds follow the taps
xm_refn drainp REFN tail VSS sg13_lv_nmos w=3u l=0.13u ng=2 ; same gm as the signal pair

* regenerative latch
xm_latchnp latchp latchn drainp VSS sg13_lv_nmos w=1u l=0.13u ; wider devices load the latch more than they help
xm_latchnn latchn latchp drainn VSS sg13_lv_nmos w=1u l=0.13u ; matches xm_latchnp
xm_latchpp latchp latchn VDD VDD sg13_lv_pmos w=1u l=0.13u ; as the NMOS, the PMOS only turns on late
xm_latchpn latchn latchp VDD VDD sg13_lv_pmos w=1u l=0.13u ; matches xm_latchpp

* reset
xm_resetlp latchp CLK VDD VDD sg13_lv_pmos w=0.3u l=0.13u ; only one latch node falls fully
xm_resetln latchn CLK VDD VDD sg13_lv_pmos w=0.3u l=0.13u ; matches xm_resetlp
xm_resetdp drainp CLK VDD VDD sg13_lv_pmos w=0.6u l=0.13u ; recharges the trim capacitors, smaller leaves a memory of the last decision
xm_resetdn drainn CLK VDD VDD sg13_lv_pmos w=0.6u l=0.13u ; matches xm_resetdp

* trim capacitors
* A trim capacitor is inverted while its bit is 0 and nearly gone while it is 1. The weight-32
* unit loads drainp and the others load drainn, and the fixed unit on drainn makes the net
* imbalance equal to the two's complement code, so a higher code raises the threshold.
xm_trim0 TRIM0 drainn TRIM0 VSS sg13_lv_nmos w=0.25u l=0.13u m=1 ; unit, about 1.75 mV at typical
xm_trim1 TRIM1 drainn TRIM1 VSS sg13_lv_nmos w=0.25u l=0.13u m=2 ; two units
xm_trim2 TRIM2 drainn TRIM2 VSS sg13_lv_nmos w=0.25u l=0.13u m=4 ; four units
xm_trim3 TRIM3 drainn TRIM3 VSS sg13_lv_nmos w=0.25u l=0.13u m=8 ; eight units
xm_trim4 TRIM4 drainn TRIM4 VSS sg13_lv_nmos w=0.25u l=0.13u m=16 ; sixteen units
xm_trimfix VSS drainn VSS VSS sg13_lv_nmos w=0.25u l=0.13u m=1 ; one unit, always on
xm_trim5 TRIM5 drainp TRIM5 VSS sg13_lv_nmos w=0.25u l=0.13u m=32 ; sign, 32 units on the other side

* SR latch
* The NMOS gated by a latch node sits next to VSS so that its gate load does not depend on
* the stored state. The other order gives a few millivolts of hysteresis.
xm_setp OUTP latchp VDD VDD sg13_lv_pmos w=1u l=0.13u ; fast rising edge into the demux
xm_holdp OUTP OUTN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ; only holds the state
xm_stackp1 OUTP OUTN stackp VSS sg13_lv_nmos w=0.8u l=0.13u ; falling edge, two in series
xm_stackp2 stackp latchp VSS VSS sg13_lv_nmos w=0.8u l=0.13u ; matches xm_stackp1
xm_setn OUTN latchn VDD VDD sg13_lv_pmos w=1u l=0.13u ; as xm_setp
xm_holdn OUTN OUTP VDD VDD sg13_lv_pmos w=0.3u l=0.13u ; as xm_holdp
xm_stackn1 OUTN OUTP stackn VSS sg13_lv_nmos w=0.8u l=0.13u ; as xm_stackp1
xm_stackn2 stackn latchn VSS VSS sg13_lv_nmos w=0.8u l=0.13u ; as xm_stackp2

.ends strongarm
