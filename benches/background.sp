Tintap background recalibration bench

.include $ROOT/circuits/coarse_mux.spice
.include $ROOT/circuits/fine_mux.spice
.include $ROOT/circuits/tintap_core.spice
.include $ROOT/circuits/tintap.spice
* Use KLU, since each resistor body of the extracted replica is a floating net
.option method=gear reltol=1e-4 klu

* Frame timing: IDLE rises half a cycle before a rising CLK edge
* Calibration with no interpolator current ends at 81.25 us, and VREFP rises
* after it. The residual then takes 47 to 55 us to come within 0.5 nA, with
* the sink's start-up block holding the gate near its level, so the first
* frame starts 60.75 us after VREFP starts to rise and senses 9 us later
.param reference_start=82u
.param frame_start=142.75u
.param frame_length=20u
.param frame_gap=8u
.param frame_pitch={frame_length+frame_gap}
.param frame_end={frame_start+4*frame_pitch+frame_length}
.param stop_time={frame_end+11.5u}

* Supplies
* Power up in 2 us, since the whole circuit has no reliable operating point
vdd vdd 0 pwl(0 0 2u {vdd})
vlogic vdd_logic 0 pwl(0 0 2u {vdd_logic})

* Hold VREFP at VREFN through the start-up calibration to spoil it
vrefp_source vrefp_source 0 pwl(0 0 2u 0.3 {reference_start} 0.3 {reference_start+2u} 1.3)
rrefp vrefp_source vrefp 100
crefp vrefp 0 100p
vrefn_source vrefn_source 0 pwl(0 0 2u 0.3)
rrefn vrefn_source vrefn 100
crefn vrefn 0 100p

* Bias current with its source resistance
iref 0 ibias pwl(0 0 2u 1u)
rref 0 ibias 10meg

* Release reset 3.3 us after the supplies
* Run the clock as a sine, since a pulse's corners are breakpoints that cost
* about 25 time points an edge; the logic sees its crossings of VDD_LOGIC/2
vclk clk 0 sin({vdd_logic/2} {vdd_logic/2} 1meg 0 0 -90)
* Reset with a 5 ns edge through 1 kohm
vreset reset_source 0 pwl(0 0 5.3u 0 5.305u {vdd_logic})
rreset reset_source reset_n 1k
creset reset_n 0 20f

* Hold CODE at 1023 with the supply, so VOUT moves from tap 16 when a frame ends
vcode code_source 0 pwl(0 0 2u {vdd_logic})
rcode0 code_source code0 1k
ccode0 code0 0 20f
rcode1 code_source code1 1k
ccode1 code1 0 20f
rcode2 code_source code2 1k
ccode2 code2 0 20f
rcode3 code_source code3 1k
ccode3 code3 0 20f
rcode4 code_source code4 1k
ccode4 code4 0 20f
rcode5 code_source code5 1k
ccode5 code5 0 20f
rcode6 code_source code6 1k
ccode6 code6 0 20f
rcode7 code_source code7 1k
ccode7 code7 0 20f
rcode8 code_source code8 1k
ccode8 code8 0 20f
rcode9 code_source code9 1k
ccode9 code9 0 20f

* Play five idle frames of 20 cycles, 8 cycles apart, with 5 ns edges through 1 kohm
vidle idle_source 0 pwl(0 0
+ {frame_start} 0 {frame_start+5n} {vdd_logic} {frame_start+frame_length} {vdd_logic} {frame_start+frame_length+5n} 0
+ {frame_start+frame_pitch} 0 {frame_start+frame_pitch+5n} {vdd_logic} {frame_start+frame_pitch+frame_length} {vdd_logic} {frame_start+frame_pitch+frame_length+5n} 0
+ {frame_start+2*frame_pitch} 0 {frame_start+2*frame_pitch+5n} {vdd_logic} {frame_start+2*frame_pitch+frame_length} {vdd_logic} {frame_start+2*frame_pitch+frame_length+5n} 0
+ {frame_start+3*frame_pitch} 0 {frame_start+3*frame_pitch+5n} {vdd_logic} {frame_start+3*frame_pitch+frame_length} {vdd_logic} {frame_start+3*frame_pitch+frame_length+5n} 0
+ {frame_start+4*frame_pitch} 0 {frame_start+4*frame_pitch+5n} {vdd_logic} {frame_end} {vdd_logic} {frame_end+5n} 0)
ridle idle_source idle 1k
cidle idle 0 20f

* Control logic in Icarus
ain [clk reset_n code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 comparator_out idle] [d_clk d_reset d_in9 d_in8 d_in7 d_in6 d_in5 d_in4 d_in3 d_in2 d_in1 d_in0 d_comparator d_idle] logic_input
.model logic_input adc_bridge(in_low={vdd_logic/2} in_high={vdd_logic/2} rise_delay=1n fall_delay=1n)
acontrol [d_clk d_reset d_in9 d_in8 d_in7 d_in6 d_in5 d_in4 d_in3 d_in2 d_in1 d_in0 d_comparator d_idle]
+ [d_coarse31 d_coarse30 d_coarse29 d_coarse28 d_coarse27 d_coarse26 d_coarse25 d_coarse24 d_coarse23 d_coarse22 d_coarse21 d_coarse20 d_coarse19 d_coarse18 d_coarse17 d_coarse16 d_coarse15 d_coarse14 d_coarse13 d_coarse12 d_coarse11 d_coarse10 d_coarse9 d_coarse8 d_coarse7 d_coarse6 d_coarse5 d_coarse4 d_coarse3 d_coarse2 d_coarse1 d_coarse0 d_fine31 d_fine30 d_fine29 d_fine28 d_fine27 d_fine26 d_fine25 d_fine24 d_fine23 d_fine22 d_fine21 d_fine20 d_fine19 d_fine18 d_fine17 d_fine16 d_fine15 d_fine14 d_fine13 d_fine12 d_fine11 d_fine10 d_fine9 d_fine8 d_fine7 d_fine6 d_fine5 d_fine4 d_fine3 d_fine2 d_fine1 d_fine0 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_centre d_run d_enable d_zero d_latch d_done] controller
.model controller d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/tintap_ctrl.vvp"]
aout [d_coarse31 d_coarse30 d_coarse29 d_coarse28 d_coarse27 d_coarse26 d_coarse25 d_coarse24 d_coarse23 d_coarse22 d_coarse21 d_coarse20 d_coarse19 d_coarse18 d_coarse17 d_coarse16 d_coarse15 d_coarse14 d_coarse13 d_coarse12 d_coarse11 d_coarse10 d_coarse9 d_coarse8 d_coarse7 d_coarse6 d_coarse5 d_coarse4 d_coarse3 d_coarse2 d_coarse1 d_coarse0 d_fine31 d_fine30 d_fine29 d_fine28 d_fine27 d_fine26 d_fine25 d_fine24 d_fine23 d_fine22 d_fine21 d_fine20 d_fine19 d_fine18 d_fine17 d_fine16 d_fine15 d_fine14 d_fine13 d_fine12 d_fine11 d_fine10 d_fine9 d_fine8 d_fine7 d_fine6 d_fine5 d_fine4 d_fine3 d_fine2 d_fine1 d_fine0 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_centre d_run d_enable d_zero d_latch d_done]
+ [coarse_select31 coarse_select30 coarse_select29 coarse_select28 coarse_select27 coarse_select26 coarse_select25 coarse_select24 coarse_select23 coarse_select22 coarse_select21 coarse_select20 coarse_select19 coarse_select18 coarse_select17 coarse_select16 coarse_select15 coarse_select14 coarse_select13 coarse_select12 coarse_select11 coarse_select10 coarse_select9 coarse_select8 coarse_select7 coarse_select6 coarse_select5 coarse_select4 coarse_select3 coarse_select2 coarse_select1 coarse_select0 fine_select31 fine_select30 fine_select29 fine_select28 fine_select27 fine_select26 fine_select25 fine_select24 fine_select23 fine_select22 fine_select21 fine_select20 fine_select19 fine_select18 fine_select17 fine_select16 fine_select15 fine_select14 fine_select13 fine_select12 fine_select11 fine_select10 fine_select9 fine_select8 fine_select7 fine_select6 fine_select5 fine_select4 fine_select3 fine_select2 fine_select1 fine_select0 trim4 trim3 trim2 trim1 trim0 centre run bias_enable auto_zero latch cal_done] logic_output
.model logic_output dac_bridge(out_low=0 out_high={vdd_logic} out_undef={vdd_logic/2} input_load=1f t_rise=1n t_fall=1n)
ccal_done cal_done 0 20f

* Device under test
xdac vdd vdd_logic 0 vrefp vrefn ibias vout comparator_out
+ trim0 trim1 trim2 trim3 trim4 centre run bias_enable auto_zero latch
+ coarse_select0 coarse_select1 coarse_select2 coarse_select3 coarse_select4 coarse_select5 coarse_select6 coarse_select7 coarse_select8 coarse_select9 coarse_select10 coarse_select11 coarse_select12 coarse_select13 coarse_select14 coarse_select15 coarse_select16 coarse_select17 coarse_select18 coarse_select19 coarse_select20 coarse_select21 coarse_select22 coarse_select23 coarse_select24 coarse_select25 coarse_select26 coarse_select27 coarse_select28 coarse_select29 coarse_select30 coarse_select31
+ fine_select0 fine_select1 fine_select2 fine_select3 fine_select4 fine_select5 fine_select6 fine_select7 fine_select8 fine_select9 fine_select10 fine_select11 fine_select12 fine_select13 fine_select14 fine_select15 fine_select16 fine_select17 fine_select18 fine_select19 fine_select20 fine_select21 fine_select22 fine_select23 fine_select24 fine_select25 fine_select26 fine_select27 fine_select28 fine_select29 fine_select30 fine_select31 tintap

* Output load
cload vout 0 10p
rload vout 0 100k

.tran 10n {stop_time} 0 50n uic

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* Save the sense path device currents, since the core holds no ammeter
save v(vout) v(idle) v(clk) v(reset_n) v(cal_done) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(centre)
+ v(bias_enable) v(vrefp) v(vrefn) v(xdac.ib) v(xdac.xcore.ct) v(xdac.xcore.top) i(vdd)
+ @n.xdac.xcore.xsense.xrun.xn.nsg13_hv_nmos[ids] @n.xdac.xcore.xsense.xrun.xp.nsg13_hv_pmos[ids] @n.xdac.xcore.xsense.xsense1.nr1[ibody]
* Power up at trtol 1 until the bias has settled, as the dac bench does
stop when time > 20u
run
* Raise trtol to 3, as the dac bench does; a paused run of the .tran card
* takes it up. ngspice cuts trtol to 1 in a circuit with XSPICE devices
delete all
set xtrtol=3
resume
* Take the residual from IB into CT, as the residual bench does
* PSP reports ids unsigned when the channel runs source to drain, so the switch voltage gives its direction
let direction = 2 * ((v(xdac.ib) - v(xdac.xcore.ct)) ge 0) - 1
let residual = direction * (@n.xdac.xcore.xsense.xrun.xn.nsg13_hv_nmos[ids] + @n.xdac.xcore.xsense.xrun.xp.nsg13_hv_pmos[ids]) - @n.xdac.xcore.xsense.xsense1.nr1[ibody]
let span = v(xdac.xcore.top) - v(xdac.ib)
wrdata background.txt v(vout) v(idle) v(clk) v(cal_done) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(centre) v(bias_enable) v(vrefp) v(vrefn) residual span
rusage all
.endc
.end
