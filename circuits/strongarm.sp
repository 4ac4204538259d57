* strongarm: four-input StrongARM comparator with SR latch and signed trim

.subckt strongarm INP INN REFP REFN CLK TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIMP50 TRIMP25 TRIMC
+ TRIMN25 TRIMN50 OUTP OUTN VDD VSS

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
xm_resetdp drainp CLK VDD VDD sg13_lv_pmos w=0.6u l=0.13u ; recharges the drain node and the trim drains well within the reset
xm_resetdn drainn CLK VDD VDD sg13_lv_pmos w=0.6u l=0.13u ; matches xm_resetdp

* trim pairs
* Every trim device sits on the tail with its drain on one drain node for good, and only its
* gate moves between ladder taps, so its threshold mismatch stays a fixed part of the offset
* and the transfer stays monotonic. An up device on drainn whose gate rises by dv raises the
* threshold by about its width over 3u times dv, so the step is a ratio of widths times the
* tap step. All of them are 0.34u units, whose gm per width follows the input devices' 1.5u
* fingers within a few percent over the corners (0.15u units were 1.3 to 2 times stronger).
* TRIM0 moves xm_up0 from TRIMC to TRIMP25 against a partner on TRIMC, TRIM1 moves xm_up1
* from TRIMN25 to TRIMP25 against a partner on TRIMP25, TRIM2..TRIM4 swap the gates of their
* pair between +-25 mV and +-50 mV, and TRIM5 swaps its pair the other way round. The
* threshold is then the code times about 0.1 times the tap step.
xm_up0 drainn gup0 tail VSS sg13_lv_nmos w=0.34u l=0.13u m=1 ; unit, 25 mV of gate swing gives one step
xm_down0 drainp TRIMC tail VSS sg13_lv_nmos w=0.34u l=0.13u m=1 ; fixed partner of xm_up0
xm_up1 drainn gup1 tail VSS sg13_lv_nmos w=0.34u l=0.13u m=1 ; 50 mV of swing, two steps
xm_down1 drainp TRIMP25 tail VSS sg13_lv_nmos w=0.34u l=0.13u m=1 ; fixed partner of xm_up1
xm_up2 drainn gup2 tail VSS sg13_lv_nmos w=0.34u l=0.13u m=1 ; swapped +-25 mV, four steps
xm_down2 drainp gdown2 tail VSS sg13_lv_nmos w=0.34u l=0.13u m=1
xm_up3 drainn gup3 tail VSS sg13_lv_nmos w=0.34u l=0.13u m=1 ; swapped +-50 mV, eight steps
xm_down3 drainp gdown3 tail VSS sg13_lv_nmos w=0.34u l=0.13u m=1
xm_up4 drainn gup4 tail VSS sg13_lv_nmos w=0.34u l=0.13u m=2
xm_down4 drainp gdown4 tail VSS sg13_lv_nmos w=0.34u l=0.13u m=2
xm_up5 drainn gup5 tail VSS sg13_lv_nmos w=0.34u l=0.13u m=4
xm_down5 drainp gdown5 tail VSS sg13_lv_nmos w=0.34u l=0.13u m=4

* trim gate switches
* PMOS only, because the taps sit 0.6 to 0.85 V up, where an NMOS with its gate at VDD is
* nearly off at slow. Each switched gate holds its tap on cap_cmim, so the trim device's own
* kick when CLK rises hardly moves it.
xm_invp0 trimb0 TRIM0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ; static bit, minimum size
xm_invn0 trimb0 TRIM0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xm_invp1 trimb1 TRIM1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xm_invn1 trimb1 TRIM1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xm_invp2 trimb2 TRIM2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xm_invn2 trimb2 TRIM2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xm_invp3 trimb3 TRIM3 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xm_invn3 trimb3 TRIM3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xm_invp4 trimb4 TRIM4 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xm_invn4 trimb4 TRIM4 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xm_invp5 trimb5 TRIM5 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xm_invn5 trimb5 TRIM5 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xm_sw0h gup0 trimb0 TRIMP25 VDD sg13_lv_pmos w=0.6u l=0.13u m=1 ; a few kohm, the gate recovers within a cycle
xm_sw0l gup0 TRIM0 TRIMC VDD sg13_lv_pmos w=0.6u l=0.13u m=1
xm_sw1h gup1 trimb1 TRIMP25 VDD sg13_lv_pmos w=0.6u l=0.13u m=1
xm_sw1l gup1 TRIM1 TRIMN25 VDD sg13_lv_pmos w=0.6u l=0.13u m=1
xm_sw2uh gup2 trimb2 TRIMP25 VDD sg13_lv_pmos w=0.6u l=0.13u m=1
xm_sw2ul gup2 TRIM2 TRIMN25 VDD sg13_lv_pmos w=0.6u l=0.13u m=1
xm_sw2dl gdown2 trimb2 TRIMN25 VDD sg13_lv_pmos w=0.6u l=0.13u m=1
xm_sw2dh gdown2 TRIM2 TRIMP25 VDD sg13_lv_pmos w=0.6u l=0.13u m=1
xm_sw3uh gup3 trimb3 TRIMP50 VDD sg13_lv_pmos w=0.6u l=0.13u m=1
xm_sw3ul gup3 TRIM3 TRIMN50 VDD sg13_lv_pmos w=0.6u l=0.13u m=1
xm_sw3dl gdown3 trimb3 TRIMN50 VDD sg13_lv_pmos w=0.6u l=0.13u m=1
xm_sw3dh gdown3 TRIM3 TRIMP50 VDD sg13_lv_pmos w=0.6u l=0.13u m=1
xm_sw4uh gup4 trimb4 TRIMP50 VDD sg13_lv_pmos w=0.6u l=0.13u m=2
xm_sw4ul gup4 TRIM4 TRIMN50 VDD sg13_lv_pmos w=0.6u l=0.13u m=2
xm_sw4dl gdown4 trimb4 TRIMN50 VDD sg13_lv_pmos w=0.6u l=0.13u m=2
xm_sw4dh gdown4 TRIM4 TRIMP50 VDD sg13_lv_pmos w=0.6u l=0.13u m=2
xm_sw5ul gup5 trimb5 TRIMN50 VDD sg13_lv_pmos w=0.6u l=0.13u m=4
xm_sw5uh gup5 TRIM5 TRIMP50 VDD sg13_lv_pmos w=0.6u l=0.13u m=4
xm_sw5dh gdown5 trimb5 TRIMP50 VDD sg13_lv_pmos w=0.6u l=0.13u m=4
xm_sw5dl gdown5 TRIM5 TRIMN50 VDD sg13_lv_pmos w=0.6u l=0.13u m=4
xc_up0 gup0 VSS cap_cmim w=3.66u l=3.66u m=1 ; about 20 fF a unit of gate
xc_up1 gup1 VSS cap_cmim w=3.66u l=3.66u m=1
xc_up2 gup2 VSS cap_cmim w=3.66u l=3.66u m=1
xc_down2 gdown2 VSS cap_cmim w=3.66u l=3.66u m=1
xc_up3 gup3 VSS cap_cmim w=3.66u l=3.66u m=1
xc_down3 gdown3 VSS cap_cmim w=3.66u l=3.66u m=1
xc_up4 gup4 VSS cap_cmim w=3.66u l=3.66u m=2
xc_down4 gdown4 VSS cap_cmim w=3.66u l=3.66u m=2
xc_up5 gup5 VSS cap_cmim w=3.66u l=3.66u m=4
xc_down5 gdown5 VSS cap_cmim w=3.66u l=3.66u m=4

* latch node buffers
* The SR latch hangs on two inverters, so the output that flips never couples back into a
* latch node that is still resolving. Driven straight from the latch nodes, that coupling
* moved the threshold by 3 to 9 mV towards the last decision.
xm_buf1pp latchpb latchp VDD VDD sg13_lv_pmos w=1u l=0.13u ; strong pull-up, follows the falling latch node early
xm_buf1pn latchpb latchp VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; 1.3u of gate on the latch node, less than the SR latch was
xm_buf2pp latchpd latchpb VDD VDD sg13_lv_pmos w=0.6u l=0.13u ; drives the SR latch inputs
xm_buf2pn latchpd latchpb VSS VSS sg13_lv_nmos w=0.8u l=0.13u ; sets the SR latch, 0.3u cost 13 ps
xm_buf1np latchnb latchn VDD VDD sg13_lv_pmos w=1u l=0.13u ; matches xm_buf1pp
xm_buf1nn latchnb latchn VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xm_buf2np latchnd latchnb VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xm_buf2nn latchnd latchnb VSS VSS sg13_lv_nmos w=0.8u l=0.13u

* SR latch
* The NMOS gated by a buffered latch node sits next to VSS so that its gate load does not
* depend on the stored state.
xm_setp OUTP latchpd VDD VDD sg13_lv_pmos w=1u l=0.13u ; fast rising edge into the demux
xm_holdp OUTP OUTN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ; only holds the state
xm_stackp1 OUTP OUTN stackp VSS sg13_lv_nmos w=0.8u l=0.13u ; falling edge, two in series
xm_stackp2 stackp latchpd VSS VSS sg13_lv_nmos w=0.8u l=0.13u ; matches xm_stackp1
xm_setn OUTN latchnd VDD VDD sg13_lv_pmos w=1u l=0.13u ; as xm_setp
xm_holdn OUTN OUTP VDD VDD sg13_lv_pmos w=0.3u l=0.13u ; as xm_holdp
xm_stackn1 OUTN OUTP stackn VSS sg13_lv_nmos w=0.8u l=0.13u ; as xm_stackp1
xm_stackn2 stackn latchnd VSS VSS sg13_lv_nmos w=0.8u l=0.13u ; as xm_stackp2

.ends strongarm
