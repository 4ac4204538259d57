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
* Each unit is a MOS capacitor on a drain node whose channel side goes to ground through a
* switch while its bit is 1 and floats while it is 0. A floating unit follows the drain node
* and draws little charge. TRIM0..TRIM4 add 1 to 16 units on drainp and TRIM5 adds 32 on
* drainn, so the capacitance on drainp minus that on drainn is the two's complement code,
* and a higher code raises the threshold. The dummy unit on drainp balances the floating
* units at code 0.
xm_cap0 c0 drainp c0 VSS sg13_lv_nmos w=0.27u l=0.13u m=1 ; unit, about 2 mV at slow
xm_cap1 c1 drainp c1 VSS sg13_lv_nmos w=0.27u l=0.13u m=2
xm_cap2 c2 drainp c2 VSS sg13_lv_nmos w=0.27u l=0.13u m=4
xm_cap3 c3 drainp c3 VSS sg13_lv_nmos w=0.27u l=0.13u m=8
xm_cap4 c4 drainp c4 VSS sg13_lv_nmos w=0.27u l=0.13u m=16
xm_capd cd drainp cd VSS sg13_lv_nmos w=0.27u l=0.13u m=1
xm_cap5 c5 drainn c5 VSS sg13_lv_nmos w=0.27u l=0.13u m=32
xm_sw0 c0 TRIM0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u m=1 ; a few kohm against a fF, settles in ps
xm_sw1 c1 TRIM1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u m=2
xm_sw2 c2 TRIM2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u m=4
xm_sw3 c3 TRIM3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u m=8
xm_sw4 c4 TRIM4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u m=16
xm_swd cd VSS VSS VSS sg13_lv_nmos w=0.3u l=0.13u m=1
xm_sw5 c5 TRIM5 VSS VSS sg13_lv_nmos w=0.3u l=0.13u m=32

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
