* th_skew: effective sampling instants of the four th_quad slices, clocks from equal sources, the lane's flash loads

* flash ADCs and bias as in the lane
* This configuration lists th_quad alone, so the deck's own includes bring these blocks in.
.include ../circuits/strongarm.sp
.include ../circuits/adc_ladder.sp
.include ../circuits/adc_flash.sp
.include ../circuits/bias.sp

vdd vdd 0 {vdd}

* clk_buffer's last two stages, one copy for each slice
.subckt th_skew_clock in out vdd vss
xstage_n stage in vss vss sg13_lv_nmos w=1u l=0.13u
xstage_p stage in vdd vdd sg13_lv_pmos w=2u l=0.13u
xout_n out stage vss vss sg13_lv_nmos w=3u l=0.13u
xout_p out stage vdd vdd sg13_lv_pmos w=6u l=0.13u
.ends th_skew_clock

* slice clocks, CKk high for 2 UI from 0.2 ns plus k UI
vck0 source0 0 pulse(0 {vdd} 0.2n 30p 30p 751.25p 1562.5p)
vck1 source1 0 pulse(0 {vdd} 0.590625n 30p 30p 751.25p 1562.5p)
vck2 source2 0 pulse(0 {vdd} 0.98125n 30p 30p 751.25p 1562.5p)
vck3 source3 0 pulse(0 {vdd} 1.371875n 30p 30p 751.25p 1562.5p)
xclock0 source0 ck0 vdd 0 th_skew_clock
xclock1 source1 ck1 vdd 0 th_skew_clock
xclock2 source2 ck2 vdd 0 th_skew_clock
xclock3 source3 ck3 vdd 0 th_skew_clock
cwck0 ck0 0 30f ; estimated wire load, slice clock to th_quad and demux
cwck1 ck1 0 30f ; estimated wire load, slice clock to th_quad and demux
cwck2 ck2 0 30f ; estimated wire load, slice clock to th_quad and demux
cwck3 ck3 0 30f ; estimated wire load, slice clock to th_quad and demux

* CTLE output, 250 ohm a side about 0.675 V
* 1173.33 MHz is 11/6 of the slice rate, so six samples of a slice land on six phases.
vsource_p source_p 0 sin(0.675 0.075 1.17333333333g)
vsource_n source_n 0 sin(0.675 -0.075 1.17333333333g)
rsource_p source_p ctp 250
rsource_n source_n ctn 250
cwctp ctp 0 20f ; estimated wire load, CTLE to the four slices
cwctn ctn 0 20f ; estimated wire load, CTLE to the four slices

* device under test
vshort short 0 0
xdut ctp ctn short ck0 ck1 ck2 ck3 h0p h0n h1p h1n h2p h2n h3p h3n ckc0 ckc1 ckc2 ckc3 vcms vdd 0 th_quad
cwh0p h0p 0 10f ; estimated wire load, hold node to its flash
cwh0n h0n 0 10f ; estimated wire load, hold node to its flash
cwckc0 ckc0 0 30f ; estimated wire load, comparator clock along the flash
cwh1p h1p 0 10f ; estimated wire load, hold node to its flash
cwh1n h1n 0 10f ; estimated wire load, hold node to its flash
cwckc1 ckc1 0 30f ; estimated wire load, comparator clock along the flash
cwh2p h2p 0 10f ; estimated wire load, hold node to its flash
cwh2n h2n 0 10f ; estimated wire load, hold node to its flash
cwckc2 ckc2 0 30f ; estimated wire load, comparator clock along the flash
cwh3p h3p 0 10f ; estimated wire load, hold node to its flash
cwh3n h3n 0 10f ; estimated wire load, hold node to its flash
cwckc3 ckc3 0 30f ; estimated wire load, comparator clock along the flash

* ladder bias
xbias ibctle ibpii ibpiq iblad0 iblad1 iblad2 iblad3 ibclk vdd 0 bias
vspare_ctle ibctle 0 0.5
vspare_pii ibpii 0 0.5
vspare_piq ibpiq 0 0.5

* flash ADCs, every trim code 0
xadc0 h0p h0n ckc0 short ctp ctn iblad0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 d0_0 d0_1 d0_2 d0_3 d0_4 d0_5 d0_6 vdd 0 adc_flash
xadc1 h1p h1n ckc1 short ctp ctn iblad1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 d1_0 d1_1 d1_2 d1_3 d1_4 d1_5 d1_6 vdd 0 adc_flash
xadc2 h2p h2n ckc2 short ctp ctn iblad2 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 d2_0 d2_1 d2_2 d2_3 d2_4 d2_5 d2_6 vdd 0 adc_flash
xadc3 h3p h3n ckc3 short ctp ctn iblad3 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 d3_0 d3_1 d3_2 d3_3 d3_4 d3_5 d3_6 vdd 0 adc_flash

.control
* The last CKC rise comes about 0.7 ns after its edge at slow. A 20 ps largest step raised the
* fit residual from 0.02 to 0.4 mV, 15 ps keeps it.
tran 1p 14.1n 0 15p
let half = v(vdd)[0] / 2

* held difference at each rising CKCk, periods 2 to 7
echo "# slice period nominal_s ckc_rise_s held_v" > held.txt
foreach slice 0 1 2 3
  let difference = v(h{$slice}p) - v(h{$slice}n)
  let period = 2
  while period < 8
    let nominal = 0.99625e-9 + $slice * 390.625e-12 + period * 1562.5e-12
    meas tran ckc_rise when v(ckc$slice)=$&half rise=1 td=$&nominal
    meas tran held find difference at=$&ckc_rise
    echo "$slice $&period $&nominal $&ckc_rise $&held" >> held.txt
    let period = period + 1
  end
end
.endc
.end
