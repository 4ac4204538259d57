* th_quad: four-way interleaved bootstrapped track-and-hold

* bootstrapped NMOS switch, tracks while TRACK and TRACK_LATE are high
.subckt th_quad_switch IN OUT TRACK TRACK_LATE HOLD HOLD_LATE SWING VDD VSS size=1
xsample IN GATE OUT VSS sg13_lv_nmos w={16u*size} l=0.13u ng=8 ; about 100 ohm at typical with the boost, wider only adds load on the 250 ohm source
xboost TOP BOTTOM cap_cmim w={13u*sqrt(size)} l={15u*sqrt(size)} ; about 290 fF, four times the gate node with its wire

* charge the boost capacitor during hold
xbottom_low BOTTOM HOLD_LATE VSS VSS sg13_lv_nmos w={2u*size} l=0.13u ng=2 ; late, or it drags the hold node down before the gate is off
xtop_high TOP GATE VDD TOP sg13_lv_pmos w={6u*size} l=0.13u ng=2 ; refills the larger boost capacitor within a hold

* gate off during hold
xgate_guard GATE VDD GUARD VSS sg13_lv_nmos w={4u*size} l=0.13u ng=2 ; keeps the boosted gate off the pull-down's drain
xgate_low GUARD HOLD VSS VSS sg13_lv_nmos w={4u*size} l=0.13u ng=2 ; with the guard, sets the gate fall and so the sampling edge

* boost across gate and source during track
* The bottom plate follows the hold side, not the input, to keep its junctions off the input bus.
xgate_high GATE PASS TOP TOP sg13_lv_pmos w={9u*size} l=0.13u ng=2 ; charges the gate node and its 12 fF of wire in about 50 ps
xbottom_out BOTTOM GATE OUT VSS sg13_lv_nmos w={8u*size} l=0.13u ng=2 ; holds the bottom plate on the hold node through the track
xpass_on PASS TRACK PASS_MID VSS sg13_lv_nmos w={4u*size} l=0.13u ng=2 ; opens at once when TRACK falls
xpass_late PASS_MID TRACK_LATE BOTTOM VSS sg13_lv_nmos w={6u*size} l=0.13u ng=2 ; with xpass_on, must beat xpass_off
xpass_off PASS GATE TOP TOP sg13_lv_pmos w={max(1u*size,0.15u)} l=0.13u ng=1 ; weak, it fights xpass_on and xpass_late at the start of track

* lift the bottom plate at the start of track
* Before the bottom plate moves, the gate reaches only about VDD, below a high input plus the
* threshold, and xbottom_out alone would bring the switch on late and level-dependent.
xlift_on BOTTOM TRACK LIFT_MID VSS sg13_lv_nmos w={3u*size} l=0.13u ng=2 ; opens at once when TRACK falls
xlift_late LIFT_MID TRACK_LATE OUT VSS sg13_lv_nmos w={3u*size} l=0.13u ng=2 ; lifts the bottom plate within about 50 ps

* swing PASS with the track path
* xgate_high must be off before the gate is pulled down. Otherwise the pull-down drains the
* boost capacitor through the bottom plate, and TOP can settle low with xgate_high stuck on
* through the hold.
xkick SWING PASS cap_cmim w={max(7.6u*size,4.7u*sqrt(size))} l={4.7u*sqrt(size)} ; about 55 fF, twice the PASS node with its wire, and it loads the hold side during track; the quarter-size sense switch, which runs only in the trim, keeps its square 8 fF
.ends th_quad_switch

* slice phases
* TRACK is the buffered slice clock. When it falls, HOLD and SWING open the switch together,
* and HOLD_LATE and KICK follow once it is off. When it rises, TRACK_LATE waits two more
* stages, because the slice two ahead samples on this same edge and must not see the charge
* that a slice draws when it starts to track.
.subckt th_quad_driver CLK CLKB TRACK HOLD HOLD_LATE KICK TRACK_LATE SWING VDD VSS
xinput_n CLKB CLK VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 ; light load for clk_buffer, enough for the wider TRACK stage
xinput_p CLKB CLK VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 ; light load for clk_buffer, enough for the wider TRACK stage
xtrack_n TRACK CLKB VSS VSS sg13_lv_nmos w=8u l=0.13u ng=4 ; drives about 80 um of gate and 46 fF of wire
xtrack_p TRACK CLKB VDD VDD sg13_lv_pmos w=15u l=0.13u ng=5 ; drives about 80 um of gate and 46 fF of wire
xhold_n HOLD TRACK VSS VSS sg13_lv_nmos w=7u l=0.13u ng=4 ; 30 fF of wire, and no faster, or the switch comes on early
xhold_p HOLD TRACK VDD VDD sg13_lv_pmos w=14u l=0.13u ng=5 ; on the sampling path, with 30 fF of wire
xlate_n TRACK_LATE HOLD VSS VSS sg13_lv_nmos w=6u l=0.13u ng=3 ; KICK and CKC follow its fall, with 46 fF of wire
xlate_p TRACK_LATE HOLD VDD VDD sg13_lv_pmos w=8u l=0.13u ng=3 ; 46 fF of wire, and no faster, an earlier turn-on costs gain at typical
xkick_n KICK TRACK_LATE VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 ; RESET_END follows its fall, with 26 fF of wire
xkick_p KICK TRACK_LATE VDD VDD sg13_lv_pmos w=8u l=0.13u ng=3 ; fast rise, the held value is final only after it

* HOLD_LATE = NOR(TRACK, TRACK_LATE)
xbottom_na HOLD_LATE TRACK VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 ; releases the bottom plates as tracking starts
xbottom_nb HOLD_LATE TRACK_LATE VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 ; matches xbottom_na
xbottom_pa BOTTOM_MID TRACK VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 ; series pair, about one inverter
xbottom_pb HOLD_LATE TRACK_LATE BOTTOM_MID VDD sg13_lv_pmos w=4u l=0.13u ng=2 ; series pair, about one inverter

* SWING = NAND(TRACK, TRACK_LATE)
xswing_na SWING TRACK SWING_MID VSS sg13_lv_nmos w=11u l=0.13u ng=4 ; series pair into two 55 fF kick capacitors and 21 fF of wire
xswing_nb SWING_MID TRACK_LATE VSS VSS sg13_lv_nmos w=11u l=0.13u ng=4 ; series pair into two 55 fF kick capacitors and 21 fF of wire
xswing_pa SWING TRACK VDD VDD sg13_lv_pmos w=12u l=0.13u ng=4 ; on the sampling path, as fast as HOLD
xswing_pb SWING TRACK_LATE VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ; only completes the gate
.ends th_quad_driver

* one slice
* RESET shorts the hold pair from just after the rising slice clock until the switch conducts,
* so that the charge a slice draws from the input depends on the present input and not on the
* sample held four UI ago. With SHORT asserted it also stays high through every hold, so that
* the comparators see the hold pair itself shorted and not only what the input short leaves
* of the CTLE offset.
.subckt th_quad_slice INP INN CLK SHORTB HP HN CKC VDD VSS
xdriver CLK CLKB TRACK HOLD HOLD_LATE KICK TRACK_LATE SWING VDD VSS th_quad_driver
xswitch_p INP HP TRACK TRACK_LATE HOLD HOLD_LATE SWING VDD VSS th_quad_switch
xswitch_n INN HN TRACK TRACK_LATE HOLD HOLD_LATE SWING VDD VSS th_quad_switch
xhold_p HP VSS cap_cmim w=7.3u l=7.3u ; about 80 fF, 100 fF with the compensation
xhold_n HN VSS cap_cmim w=7.3u l=7.3u ; about 80 fF, 100 fF with the compensation

* pedestal compensation
* KICK rises just after the switch is off and lifts both hold nodes by about the charge that
* the switch leaves on them, so the held common mode stays near the input's.
xcomp_p KICK HP cap_cmim w=3.5u l=3.5u ; about 19 fF, set for a zero pedestal at 0.7 V
xcomp_n KICK HN cap_cmim w=3.5u l=3.5u ; about 19 fF, set for a zero pedestal at 0.7 V

* RESET = NOT((TRACKB or RESET_END) and (SHORTB or TRACK))
* RESET starts from TRACKB, three stages after the rising slice clock and not one, because the
* comparators may still be resolving the held value when the clock rises. TRACKB has its own
* inverter to keep the load off HOLD, which sets the sampling edge.
xtrackb_n TRACKB TRACK VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 ; drives two gates
xtrackb_p TRACKB TRACK VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2
xend_n RESET_END KICK VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 ; small on purpose, so RESET ends about as the switch conducts; three times the first size for 11 fF of wire
xend_p RESET_END KICK VDD VDD sg13_lv_pmos w=3u l=0.13u ng=2 ; as xend_n
xreset_na RESET TRACKB RESET_LOW VSS sg13_lv_nmos w=6u l=0.13u ng=2 ; two in series, about a 3 um inverter
xreset_nb RESET RESET_END RESET_LOW VSS sg13_lv_nmos w=6u l=0.13u ng=2 ; two in series, about a 3 um inverter
xreset_nc RESET_LOW SHORTB VSS VSS sg13_lv_nmos w=6u l=0.13u ng=2 ; two in series, about a 3 um inverter
xreset_nd RESET_LOW TRACK VSS VSS sg13_lv_nmos w=6u l=0.13u ng=2 ; two in series, about a 3 um inverter
xreset_pa RESET_MID TRACKB VDD VDD sg13_lv_pmos w=12u l=0.13u ng=4 ; RESET must rise within a stage or two, with 18 fF of wire
xreset_pb RESET RESET_END RESET_MID VDD sg13_lv_pmos w=12u l=0.13u ng=4 ; RESET must rise within a stage or two, with 18 fF of wire
xreset_pc SHORT_MID SHORTB VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2 ; sets how soon the hold pair is shorted in the trim
xreset_pd RESET TRACK SHORT_MID VDD sg13_lv_pmos w=6u l=0.13u ng=2 ; sets how soon the hold pair is shorted in the trim
xresetb_n RESETB RESET VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 ; drives one 16 um gate
xresetb_p RESETB RESET VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 ; drives one 16 um gate
xreset_n HP RESET HN VSS sg13_lv_nmos w=16u l=0.13u ng=8 ; strong once the hold nodes dip at the start of track
xreset_p HP RESETB HN VDD sg13_lv_pmos w=16u l=0.13u ng=8 ; covers the upper hold common mode, about 500 ohm with xreset_n

* comparator clock
* CKC follows KICK, so the comparators fire only once the switch is off and the pedestal
* compensation has landed, in whatever order the corner puts the edges of the other blocks.
xckc_pre_n CKC_PRE KICK VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=2 ; drives the 15 um driver
xckc_pre_p CKC_PRE KICK VDD VDD sg13_lv_pmos w=3u l=0.13u ng=2
xckc_n CKC CKC_PRE VSS VSS sg13_lv_nmos w=5u l=0.13u ng=4 ; seven comparator clocks, kick cancellation and wire, about 190 fF
xckc_p CKC CKC_PRE VDD VDD sg13_lv_pmos w=10u l=0.13u ng=4
.ends th_quad_slice

.subckt th_quad INP INN SHORT CK0 CK1 CK2 CK3 H0P H0N H1P H1N H2P H2N H3P H3N CKC0 CKC1 CKC2 CKC3
+ VCMS VDD VSS
xslice0 INP INN CK0 SHORTB H0P H0N CKC0 VDD VSS th_quad_slice
xslice1 INP INN CK1 SHORTB H1P H1N CKC1 VDD VSS th_quad_slice
xslice2 INP INN CK2 SHORTB H2P H2N CKC2 VDD VSS th_quad_slice
xslice3 INP INN CK3 SHORTB H3P H3N CKC3 VDD VSS th_quad_slice

* input short for the trim
xshort_inv_n SHORTB SHORT VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ; SHORTB fans out to four slices
xshort_inv_p SHORTB SHORT VDD VDD sg13_lv_pmos w=2u l=0.13u ng=2 ; SHORTB fans out to four slices
xshort_n INP SHORT INN VSS sg13_lv_nmos w=4u l=0.13u ng=2 ; weak at this common mode, helps at the low end
xshort_p INP SHORTB INN VDD sg13_lv_pmos w=8u l=0.13u ng=4 ; kept small for the input load, the slices short their own hold pairs as well

* common-mode sense, clocked with slice 0 only while SHORT is asserted
* The sense pair would short INP to INN through its two switches, so it runs only in the trim,
* when the inputs are shorted anyway. The switches are turned round so that their bottom
* plates are lifted from the inputs and not from VCMS, and the large hold capacitor keeps the
* kicks on VCMS small while the other slices' comparators decide.
xsense_nand_a SENSE_GATE CK0 SENSE_MID VSS sg13_lv_nmos w=2u l=0.13u ng=2 ; input load on CK0, matched on CK1 to CK3
xsense_nand_b SENSE_MID SHORT VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 ; series pair, about a 1 um inverter
xsense_nand_pa SENSE_GATE CK0 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=2 ; input load on CK0, matched on CK1 to CK3
xsense_nand_pb SENSE_GATE SHORT VDD VDD sg13_lv_pmos w=2u l=0.13u ng=2 ; matches xsense_nand_pa
xsense_clock_n SENSE_CLK SENSE_GATE VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ; drives one driver input
xsense_clock_p SENSE_CLK SENSE_GATE VDD VDD sg13_lv_pmos w=2u l=0.13u ng=2 ; drives one driver input
xsense_driver SENSE_CLK SENSE_CLKB SENSE_TRACK SENSE_HOLD SENSE_LATE SENSE_KICK SENSE_TRACK_LATE SENSE_SWING VDD VSS th_quad_driver
xsense_p VCMS INP SENSE_TRACK SENSE_TRACK_LATE SENSE_HOLD SENSE_LATE SENSE_SWING VDD VSS th_quad_switch size=0.25
xsense_n VCMS INN SENSE_TRACK SENSE_TRACK_LATE SENSE_HOLD SENSE_LATE SENSE_SWING VDD VSS th_quad_switch size=0.25
xsense_hold VCMS VSS cap_cmim w=23u l=23u ; about 800 fF, keeps the kicks on VCMS near 20 mV
xsense_comp SENSE_KICK VCMS cap_cmim w=2.85u l=2.85u ; about 13 fF, cancels the sense pedestal as the slices' compensation does theirs

* match the sense gate's load on CK1 to CK3
xmatch1_n VSS CK1 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 ; as xsense_nand_a
xmatch1_p VDD CK1 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=2 ; as xsense_nand_pa
xmatch2_n VSS CK2 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 ; as xsense_nand_a
xmatch2_p VDD CK2 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=2 ; as xsense_nand_pa
xmatch3_n VSS CK3 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 ; as xsense_nand_a
xmatch3_p VDD CK3 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=2 ; as xsense_nand_pa
.ends th_quad
