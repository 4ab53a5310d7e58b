Tintap calibration and residual bench

.include $ROOT/circuits/coarse_mux.spice
.include $ROOT/circuits/fine_mux.spice
.include $ROOT/circuits/tintap_core.spice
.include $ROOT/circuits/tintap.spice
* Use KLU, since each resistor body of the extracted replica is a floating net
* Start at reltol 1e-4; the control section loosens it after power-up
.option method=gear reltol=1e-4 klu

* Delay VREFP by reference_delay, and reset with it, for the late-reference run
.param reference_delay=0
.param shift={reference_delay}
.csparam shift={reference_delay}

* Supplies
* Power up in 2 us, since the whole circuit has no reliable operating point
vdd vdd 0 pwl(0 0 2u {vdd})
vlogic vdd_logic 0 pwl(0 0 2u {vdd_logic})

* References through their source impedance
vrefp_source vrefp_source 0 pwl(0 0 {shift+1n} 0 {shift+2u} 1.3)
rrefp vrefp_source vrefp 100
crefp vrefp 0 100p
vrefn_source vrefn_source 0 pwl(0 0 2u 0.3)
rrefn vrefn_source vrefn 100
crefn vrefn 0 100p

* Bias current with its source resistance
iref 0 ibias pwl(0 0 2u 1u)
rref 0 ibias 10meg

* Release reset 50 us after the supplies, references and bias are valid
* Run the clock as a sine, since a pulse's corners are breakpoints that cost
* about 25 time points an edge; the logic sees its crossings of VDD_LOGIC/2
vclk clk 0 sin({vdd_logic/2} {vdd_logic/2} 1meg 0 0 -90)
* Reset with a 5 ns edge through 1 kohm
vreset reset_source 0 pwl(0 0 {shift+52.3u} 0 {shift+52.305u} {vdd_logic})
rreset reset_source reset_n 1k
creset reset_n 0 20f

* Play taps 0, 16 and 31 after calibration with 5 ns edges through 1 kohm
* Each tap is read 9.75 us after its select changes, since the drawn sink couples
* the step into its mirror gate with a time constant of about 2.4 us
* CODE[9] selects tap 16, and CODE[9:5] all high select tap 31
vtap16 tap16_source 0 pwl(0 0 {shift+139.5u} 0 {shift+139.505u} {vdd_logic})
vtap31 tap31_source 0 pwl(0 0 {shift+150.5u} 0 {shift+150.505u} {vdd_logic})
rcode9 tap16_source code9 1k
rcode8 tap31_source code8 1k
rcode7 tap31_source code7 1k
rcode6 tap31_source code6 1k
rcode5 tap31_source code5 1k
rcode0 code0 0 1k
rcode1 code1 0 1k
rcode2 code2 0 1k
rcode3 code3 0 1k
rcode4 code4 0 1k
ccode0 code0 0 20f
ccode1 code1 0 20f
ccode2 code2 0 20f
ccode3 code3 0 20f
ccode4 code4 0 20f
ccode5 code5 0 20f
ccode6 code6 0 20f
ccode7 code7 0 20f
ccode8 code8 0 20f
ccode9 code9 0 20f

* Hold IDLE low through 1 kohm
ridle idle 0 1k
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

* Whole circuit with the output load
xdac vdd vdd_logic 0 vrefp vrefn ibias vout comparator_out
+ trim0 trim1 trim2 trim3 trim4 centre run bias_enable auto_zero latch
+ coarse_select0 coarse_select1 coarse_select2 coarse_select3 coarse_select4 coarse_select5 coarse_select6 coarse_select7 coarse_select8 coarse_select9 coarse_select10 coarse_select11 coarse_select12 coarse_select13 coarse_select14 coarse_select15 coarse_select16 coarse_select17 coarse_select18 coarse_select19 coarse_select20 coarse_select21 coarse_select22 coarse_select23 coarse_select24 coarse_select25 coarse_select26 coarse_select27 coarse_select28 coarse_select29 coarse_select30 coarse_select31
+ fine_select0 fine_select1 fine_select2 fine_select3 fine_select4 fine_select5 fine_select6 fine_select7 fine_select8 fine_select9 fine_select10 fine_select11 fine_select12 fine_select13 fine_select14 fine_select15 fine_select16 fine_select17 fine_select18 fine_select19 fine_select20 fine_select21 fine_select22 fine_select23 fine_select24 fine_select25 fine_select26 fine_select27 fine_select28 fine_select29 fine_select30 fine_select31 tintap
rload vout 0 100k
cload vout 0 10p

* Hold the step at 250 ns or less, so each clock half-cycle holds a time point
.tran 10n {shift+162u} 0 250n uic

.control
set num_threads=1
* Save the sense path device currents, since the core holds no ammeter
save v(cal_done) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(vrefp) v(vrefn) v(xdac.xcore.top) v(xdac.ib) v(xdac.xcore.ct) v(xdac.t31)
+ v(xdac.xcore.c1) v(xdac.xcore.c15) v(xdac.xcore.c16) v(xdac.xcore.c30) v(xdac.xcore.c31)
+ @n.xdac.xcore.xsense.xrun.xn.nsg13_hv_nmos[ids] @n.xdac.xcore.xsense.xrun.xp.nsg13_hv_pmos[ids] @n.xdac.xcore.xsense.xsense1.nr1[ibody]
* Power up at the default charge tolerance of 10 fC for 2 us, reltol 1e-4 and
* trtol 1 until the bias has settled, since looser tolerances stop some seeds
* with "timestep too small" on the supply ramp, and one crossing at 4.9 us
stop when time > 2u
run
* Resume only while each pause was reached: a resumed run after a failure
* restarts the analysis, and the co-simulation then hangs
let reached = time[length(time)-1] ge 2e-6
* Floor the charge tolerance at 1 pC, since 10 fC held the level shifters'
* femtocoulomb nodes to picosecond steps after every edge; a paused run of the
* .tran card takes new options up
delete all
option chgtol=1e-12
* Hold 10 fC again while a late VREFP ramps
if reached
  if shift gt 0
    stop when time > $&shift
    resume
    let reached = time[length(time)-1] ge shift
    delete all
    option chgtol=1e-14
  end
end
if reached
  if shift gt 0
    let ramped = shift + 2e-6
    stop when time > $&ramped
    resume
    let reached = time[length(time)-1] ge ramped
    delete all
    option chgtol=1e-12
  end
end
let settled = shift + 20e-6
if reached
  stop when time > $&settled
  resume
  let reached = time[length(time)-1] ge settled
end
* Loosen reltol to 1e-3 and trtol to 3; ngspice cuts trtol to 1 in a circuit
* with XSPICE devices, and 7 stopped one seed in a comparator decision
delete all
option reltol=1e-3
set xtrtol=3
* Hold 10 fC from 1 us before each latch decision to 0.9 us after the step's
* trim change, and to the end of calibration; the 1 pC floor stopped those
* edges with "timestep too small"
foreach decision 77.15 89.15 101.15 113.15 125.15
  let from = shift + $decision * 1e-6
  let to = from + 4e-6
  if reached
    stop when time > $&from
    resume
    let reached = time[length(time)-1] ge from
    delete all
    option chgtol=1e-14
  end
  if reached
    stop when time > $&to
    resume
    let reached = time[length(time)-1] ge to
    delete all
    option chgtol=1e-12
  end
end
if reached
  resume
end

* Check that calibration ended before the taps are read
let threshold = vecmax(v(cal_done)) / 2
meas tran done_time when v(cal_done)=$&threshold rise=1
let latest = shift + 129e-6
if done_time gt latest
  echo "residual: calibration ended late, at $&done_time"
  meas tran late_calibration when v(no_such_node)=1
end

* Read the trim code
let trim_code = 0
let weight = 1
foreach bit trim0 trim1 trim2 trim3 trim4
  let level = v($bit)[length(time)-1]
  if level gt threshold
    let trim_code = trim_code + weight
  end
  let weight = weight * 2
end
echo "trim_code = $&trim_code"

* Average the residual at taps 0, 16 and 31
let tap0_from = shift + 139e-6
let tap0_to = shift + 140e-6
let tap16_from = shift + 150e-6
let tap16_to = shift + 151e-6
let tap31_from = shift + 161e-6
let tap31_to = shift + 162e-6
* Take the residual from IB into CT, where ibody counts the other way
* PSP reports ids unsigned when the channel runs source to drain, so the switch voltage gives its direction
let direction = 2 * ((v(xdac.ib) - v(xdac.xcore.ct)) ge 0) - 1
let residual = direction * (@n.xdac.xcore.xsense.xrun.xn.nsg13_hv_nmos[ids] + @n.xdac.xcore.xsense.xrun.xp.nsg13_hv_pmos[ids]) - @n.xdac.xcore.xsense.xsense1.nr1[ibody]
let lsb = (v(vrefp) - v(vrefn)) / 1024
let span = v(xdac.xcore.top) - v(xdac.ib)
let fine31 = v(xdac.t31) - v(xdac.ib)
meas tran residual_tap0 avg residual from=$&tap0_from to=$&tap0_to
meas tran residual_tap16 avg residual from=$&tap16_from to=$&tap16_to
meas tran residual_tap31 avg residual from=$&tap31_from to=$&tap31_to
let current_tap0 = residual_tap0 * 1e9
let current_tap16 = residual_tap16 * 1e9
let current_tap31 = residual_tap31 * 1e9
echo "residual: tap 0"
echo "current_na = $&current_tap0"
echo "residual: tap 16"
echo "current_na = $&current_tap16"
echo "residual: tap 31"
echo "current_na = $&current_tap31"

* Compare the span with one coarse step
meas tran lsb_mid avg lsb from=$&tap16_from to=$&tap16_to
meas tran span_mid avg span from=$&tap16_from to=$&tap16_to
let span_error = (span_mid / (32 * lsb_mid) - 1) * 100
echo "span_error_pct = $&span_error"

* Form each boundary step from coarse units and the span
meas tran fine_bottom avg fine31 from=$&tap0_from to=$&tap0_to
meas tran fine_middle avg fine31 from=$&tap16_from to=$&tap16_to
meas tran fine_top avg fine31 from=$&tap31_from to=$&tap31_to
meas tran unit_bottom avg v(xdac.xcore.c1) from=$&tap0_from to=$&tap0_to
meas tran base_bottom avg v(vrefn) from=$&tap0_from to=$&tap0_to
meas tran unit_middle avg v(xdac.xcore.c16) from=$&tap16_from to=$&tap16_to
meas tran base_middle avg v(xdac.xcore.c15) from=$&tap16_from to=$&tap16_to
meas tran unit_top avg v(xdac.xcore.c31) from=$&tap31_from to=$&tap31_to
meas tran base_top avg v(xdac.xcore.c30) from=$&tap31_from to=$&tap31_to
let dnl_bottom = (unit_bottom - base_bottom - fine_bottom) / lsb_mid - 1
let dnl_middle = (unit_middle - base_middle - fine_middle) / lsb_mid - 1
let dnl_top = (unit_top - base_top - fine_top) / lsb_mid - 1
echo "residual: boundary 31 to 32"
echo "boundary_dnl_lsb = $&dnl_bottom"
echo "residual: boundary 511 to 512"
echo "boundary_dnl_lsb = $&dnl_middle"
echo "residual: boundary 991 to 992"
echo "boundary_dnl_lsb = $&dnl_top"
rusage all
.endc
.end
