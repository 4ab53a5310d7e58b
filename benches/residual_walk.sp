Tintap residual bench, DC walk with comparator decisions

.include $ROOT/circuits/coarse_mux.spice
.include $ROOT/circuits/fine_mux.spice
.include $ROOT/circuits/tintap_core.spice
.include $ROOT/circuits/tintap.spice
* Use KLU, since each resistor body of the extracted replica is a floating net
.option method=gear reltol=1e-4 klu
* Tighten the current and charge tolerances, since the latch release otherwise stalls the time step at vrefp at ff and wcs
* An abstol of 1e-13 let the operating point stop on a wrong solution of the
* floating resistor-body nets, 68 nA off at code 16 on one fast_hot seed
.option abstol=1e-16 chgtol=1e-16
* The comparator's storage plates float in DC while auto-zero is open
.option rshunt=1e12
* Start the V-to-I loop from its working point
* DC has a second solution with X near 0.8 V, where one folding branch of vi_amp
* takes the whole tail current and its output stalls near 1.4 V.
.nodeset v(xdac.xcore.x)=1.3 v(xdac.xcore.xconverter.gate)=1.9 v(xdac.xcore.follower)={vdd-1.1}
.nodeset v(xdac.xcore.mirror_cascode)={vdd-1.2}
.nodeset v(xdac.xcore.xconverter.xcore.tail)=2.1 v(xdac.xcore.xconverter.xcore.fold1)=0.43
.nodeset v(xdac.xcore.xconverter.xcore.fold2)=0.43 v(xdac.xcore.sink_in)=0.55

* Start the first SAR step 0.2 us into the transient
.param first=0.2u
.csparam first={first}
.csparam logic_high={vdd_logic}

* Supplies
vdd vdd 0 {vdd}
vlogic vdd_logic 0 {vdd_logic}

* References through their source impedance
vrefp_source vrefp_source 0 1.3
rrefp vrefp_source vrefp 100
crefp vrefp 0 100p
vrefn_source vrefn_source 0 0.3
rrefn vrefn_source vrefn 100
crefn vrefn 0 100p

* Bias current with its source resistance
iref 0 ibias 1u
rref 0 ibias 10meg

* Each control line is a step list, which the search rewrites with alter
vstep_trim0 trim0_source 0 pwl(0 0 1 0)
vstep_trim1 trim1_source 0 pwl(0 0 1 0)
vstep_trim2 trim2_source 0 pwl(0 0 1 0)
vstep_trim3 trim3_source 0 pwl(0 0 1 0)
vstep_trim4 trim4_source 0 pwl(0 0 1 0)
rtrim0 trim0_source trim0 1k
rtrim1 trim1_source trim1 1k
rtrim2 trim2_source trim2 1k
rtrim3 trim3_source trim3 1k
rtrim4 trim4_source trim4 1k

* Hold the sequencing lines as the wait cycles leave them
vstep_run run_source 0 pwl(0 {vdd_logic} 1 {vdd_logic})
vstep_zero zero_source 0 pwl(0 0 1 0)
vstep_latch latch_source 0 pwl(0 0 1 0)
vstep_enable enable_source 0 pwl(0 {vdd_logic} 1 {vdd_logic})
vstep_centre centre_source 0 pwl(0 0 1 0)
rrun run_source run 1k
rzero zero_source auto_zero 1k
rlatch latch_source latch 1k
renable enable_source bias_enable 1k
rcentre centre_source centre 1k

* Select coarse tap 16 for calibration, then taps 0 and 31, with fine tap 0
vstep_tap0 tap0_source 0 pwl(0 0 1 0)
vstep_tap16 tap16_source 0 pwl(0 {vdd_logic} 1 {vdd_logic})
vstep_tap31 tap31_source 0 pwl(0 0 1 0)
rtap0 tap0_source select_tap0 1k
rtap16 tap16_source select_tap16 1k
rtap31 tap31_source select_tap31 1k
vfine0 select_fine0 0 {vdd_logic}

* Whole circuit, so IB and the taps carry the fine multiplexer and buffer input
xdac vdd vdd_logic 0 vrefp vrefn ibias vout comparator_out
+ trim0 trim1 trim2 trim3 trim4 centre run bias_enable auto_zero latch
+ select_tap0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 select_tap16 0 0 0 0 0 0 0 0 0 0 0 0 0 0 select_tap31
+ select_fine0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 tintap

* Load the comparator output as the logic input does, and the buffer
ccomparator comparator_out 0 20f
cload vout 0 10p
rload vout 0 100k

* Probe the sense node impedance, zero in DC
iprobe 0 xdac.ib dc 0 ac 1

.control
set num_threads=1
save v(xdac.ib) v(xdac.xcore.x) v(xdac.xcore.ct) v(comparator_out) v(vrefp) v(vrefn) v(xdac.t31) v(xdac.xcore.top)
+ v(xdac.xcore.c1) v(xdac.xcore.c15) v(xdac.xcore.c16) v(xdac.xcore.c30) v(xdac.xcore.c31)
+ @n.xdac.xcore.xsense.xrun.xn.nsg13_hv_nmos[ids] @n.xdac.xcore.xsense.xrun.xp.nsg13_hv_pmos[ids] @n.xdac.xcore.xsense.xsense1.nr1[ibody]
* Declare the search state before any analysis, so that it lives in the constant plot
let near_balance = 5e-9
let edge = 5e-9
let low = 0
let high = logic_high
let residual_middle = 0
let step = (1.3 - 0.3) / 2e6 / 128
let current = 0
let verdict = vector(32) * 0 - 1
let plan_previous = vector(5)
let plan_trial = vector(5)
let plan_guess = vector(5)
let sample = vector(5)
let passes = 0
let settled = 0
let disagreements = 0
let transients = 0
let code = 0
let previous = 0
let planned = 0
let trial = 0
let level = 0
let keep = 0
let kept = 0
let at = 0
let at_edge = 0
let start_code = 0
let target = 0
let chained = 0
let index = 0
let moment = 0
let from = 0
let to = 0
let stop = 0
let zero_end = 0
let zero_off = 0
let latch_start = 0
let latch_on = 0
let step_end = 0
let step_off = 0
let latch_off = 0
let tap_change = 0
let tap_change_edge = 0
let tap_last = 0
let tap_last_edge = 0
let tap_change_on = 0
let tap_change_on_edge = 0
let tap_last_on = 0
let tap_last_on_edge = 0
let window_from = 0
let window_to = 0
let now0 = 0
let now1 = 0
let now2 = 0
let now3 = 0
let now4 = 0
let next0 = 0
let next1 = 0
let next2 = 0
let next3 = 0
let next4 = 0

* Read the residual at trim code 16 in DC with the run switch open
* With the run switch open the residual flows through the sense resistor, so the
* same operating point also gives the sense node impedance.
alter @vstep_run[pwl] = [ 0 0 1 0 ]
alter @vstep_zero[pwl] = [ 0 $&high 1 $&high ]
alter @vstep_trim4[pwl] = [ 0 $&high 1 $&high ]
op
let residual_middle = (2 * ((v(xdac.ib) - v(xdac.xcore.ct)) ge 0) - 1) * (@n.xdac.xcore.xsense.xrun.xn.nsg13_hv_nmos[ids] + @n.xdac.xcore.xsense.xrun.xp.nsg13_hv_pmos[ids]) - @n.xdac.xcore.xsense.xsense1.nr1[ibody]
let current = residual_middle * 1e9
echo "residual: trim code 16, $&current nA in DC"

* Check the operating point before the walk trusts it
* X must sit at VREFP, and the untrimmed residual within the trim range of 16 steps.
let x_error = v(xdac.xcore.x) - v(vrefp)
let x_error_mv = x_error * 1000
echo "residual: X - VREFP = $&x_error_mv mV in DC"
if abs(x_error) gt 5e-3
  echo "residual: the operating point has X away from VREFP"
  meas tran no_working_point when v(no_such_node)=1
end
if abs(residual_middle) gt 16 * step
  echo "residual: the operating point is outside the trim range, so every trial is decided in transient"
  let near_balance = 1
end
ac dec 10 10k 10meg
let impedance = mag(v(xdac.ib) - v(xdac.xcore.ct))
let corner_level = impedance[0] / sqrt(2)
meas ac corner_hz when impedance=$&corner_level fall=1
let tau = 1e6 / (2 * pi * corner_hz)
echo "sense_tau_us = $&tau"
alter @vstep_run[pwl] = [ 0 $&high 1 $&high ]

* Loosen abstol for the transients
* At 1e-16 their own operating points failed and kept the unsettled end of
* ngspice's transient operating point, with X far below VREFP.
option abstol=1e-13

* Walk the SAR as the logic does, keeping a bit while the sink is below the source
* Far from the balance the sign comes from code 16 and the nominal trim step of
* I/128, whose error grows with the distance from code 16 and so never flips a
* sign that the mismatch of the trim legs cannot. Trials within near_balance are
* decided by the real
* comparator in transient, stepping from the previous trial code as the logic does,
* and a decision against the line replans the walk.
while settled eq 0
  let code = 0
  let previous = 16
  let planned = 0
  foreach weight 16 8 4 2 1
    let trial = code + $weight
    let level = residual_middle - step * (trial - 16)
    let keep = level gt 0
    if abs(level) lt near_balance
      if verdict[trial] ge 0
        let keep = verdict[trial]
      else
        let plan_previous[planned] = previous
        let plan_trial[planned] = trial
        let plan_guess[planned] = keep
        let planned = planned + 1
      end
    end
    if keep
      let code = trial
    end
    let previous = trial
  end
  let passes = passes + 1
  if passes gt 3
    echo "residual: the comparator and the DC walk still disagree after 3 passes"
    meas tran no_settled_walk when v(no_such_node)=1
    break
  end

  * Build the step lists: decisions first, then the final code at taps 16, 0 and 31
  let at = first
  let start_code = code
  if planned gt 0
    let start_code = plan_previous[0]
  end
  let now0 = high * (floor(start_code / 1) - 2 * floor(start_code / 2))
  let now1 = high * (floor(start_code / 2) - 2 * floor(start_code / 4))
  let now2 = high * (floor(start_code / 4) - 2 * floor(start_code / 8))
  let now3 = high * (floor(start_code / 8) - 2 * floor(start_code / 16))
  let now4 = high * (floor(start_code / 16) - 2 * floor(start_code / 32))
  set trim0_text = "0 $&now0"
  set trim1_text = "0 $&now1"
  set trim2_text = "0 $&now2"
  set trim3_text = "0 $&now3"
  set trim4_text = "0 $&now4"
  set zero_text = "0 0"
  if planned gt 0
    set zero_text = "0 $&high"
  end
  set run_text = "0 $&high"
  set latch_text = "0 0"
  let index = 0
  while index lt planned
    let at_edge = at + edge
    let target = plan_previous[index]
    let chained = 1
    if index gt 0
      let chained = target eq plan_trial[index - 1]
    end
    if chained eq 0
      let next0 = high * (floor(target / 1) - 2 * floor(target / 2))
      let next1 = high * (floor(target / 2) - 2 * floor(target / 4))
      let next2 = high * (floor(target / 4) - 2 * floor(target / 8))
      let next3 = high * (floor(target / 8) - 2 * floor(target / 16))
      let next4 = high * (floor(target / 16) - 2 * floor(target / 32))
      set trim0_text = "$trim0_text $&at $&now0 $&at_edge $&next0"
      set trim1_text = "$trim1_text $&at $&now1 $&at_edge $&next1"
      set trim2_text = "$trim2_text $&at $&now2 $&at_edge $&next2"
      set trim3_text = "$trim3_text $&at $&now3 $&at_edge $&next3"
      set trim4_text = "$trim4_text $&at $&now4 $&at_edge $&next4"
      let now0 = next0
      let now1 = next1
      let now2 = next2
      let now3 = next3
      let now4 = next4
      let at = at + 6e-6
      let at_edge = at + edge
    end
    if index gt 0
      set zero_text = "$zero_text $&at 0 $&at_edge $&high"
    end
    let target = plan_trial[index]
    let next0 = high * (floor(target / 1) - 2 * floor(target / 2))
    let next1 = high * (floor(target / 2) - 2 * floor(target / 4))
    let next2 = high * (floor(target / 4) - 2 * floor(target / 8))
    let next3 = high * (floor(target / 8) - 2 * floor(target / 16))
    let next4 = high * (floor(target / 16) - 2 * floor(target / 32))
    set trim0_text = "$trim0_text $&at $&now0 $&at_edge $&next0"
    set trim1_text = "$trim1_text $&at $&now1 $&at_edge $&next1"
    set trim2_text = "$trim2_text $&at $&now2 $&at_edge $&next2"
    set trim3_text = "$trim3_text $&at $&now3 $&at_edge $&next3"
    set trim4_text = "$trim4_text $&at $&now4 $&at_edge $&next4"
    let now0 = next0
    let now1 = next1
    let now2 = next2
    let now3 = next3
    let now4 = next4
    let zero_end = at + 2e-6
    let zero_off = zero_end + edge
    let latch_start = at + 10e-6
    let latch_on = latch_start + edge
    let step_end = at + 12e-6
    * Close the run switch over 50 ns and release the latch over 200 ns
    let step_off = step_end + 50e-9
    set zero_text = "$zero_text $&zero_end $&high $&zero_off 0"
    set run_text = "$run_text $&zero_end $&high $&zero_off 0 $&step_end 0 $&step_off $&high"
    let latch_off = step_end + 200e-9
    set latch_text = "$latch_text $&latch_start 0 $&latch_on $&high $&step_end $&high $&latch_off 0"
    let sample[index] = step_end - 20e-9
    let at = step_end
    let index = index + 1
  end
  * Switch the final code once the run switch has closed
  if planned gt 0
    let at = at + 100e-9
  end
  let at_edge = at + edge
  let next0 = high * (floor(code / 1) - 2 * floor(code / 2))
  let next1 = high * (floor(code / 2) - 2 * floor(code / 4))
  let next2 = high * (floor(code / 4) - 2 * floor(code / 8))
  let next3 = high * (floor(code / 8) - 2 * floor(code / 16))
  let next4 = high * (floor(code / 16) - 2 * floor(code / 32))
  set trim0_text = "$trim0_text $&at $&now0 $&at_edge $&next0"
  set trim1_text = "$trim1_text $&at $&now1 $&at_edge $&next1"
  set trim2_text = "$trim2_text $&at $&now2 $&at_edge $&next2"
  set trim3_text = "$trim3_text $&at $&now3 $&at_edge $&next3"
  set trim4_text = "$trim4_text $&at $&now4 $&at_edge $&next4"
  let now0 = next0
  let now1 = next1
  let now2 = next2
  let now3 = next3
  let now4 = next4
  * Hold each later tap 11 us, since the drawn sink couples each tap step into
  * its mirror gate, which recovers with a time constant of about 2.4 us
  let tap_change = at + 10e-6
  let tap_change_edge = tap_change + edge
  let tap_last = at + 21e-6
  let tap_last_edge = tap_last + edge
  let tap_change_on = tap_change + 20e-9
  let tap_change_on_edge = tap_change_on + edge
  let tap_last_on = tap_last + 20e-9
  let tap_last_on_edge = tap_last_on + edge
  let stop = at + 32e-6
  alter @vstep_enable[pwl] = [ 0 $&high $&at $&high $&at_edge 0 ]
  alter @vstep_centre[pwl] = [ 0 0 $&at 0 $&at_edge $&high ]
  alter @vstep_tap16[pwl] = [ 0 $&high $&tap_change $&high $&tap_change_edge 0 ]
  * Open the old tap 20 ns before the new one closes, since two closed taps stall the time step
  alter @vstep_tap0[pwl] = [ 0 0 $&tap_change_on 0 $&tap_change_on_edge $&high $&tap_last $&high $&tap_last_edge 0 ]
  alter @vstep_tap31[pwl] = [ 0 0 $&tap_last_on 0 $&tap_last_on_edge $&high ]
  alter @vstep_trim0[pwl] = [ $trim0_text ]
  alter @vstep_trim1[pwl] = [ $trim1_text ]
  alter @vstep_trim2[pwl] = [ $trim2_text ]
  alter @vstep_trim3[pwl] = [ $trim3_text ]
  alter @vstep_trim4[pwl] = [ $trim4_text ]
  alter @vstep_zero[pwl] = [ $zero_text ]
  alter @vstep_run[pwl] = [ $run_text ]
  alter @vstep_latch[pwl] = [ $latch_text ]

  * Play the decisions and the final code
  destroy all
  tran 50n $&stop 0 200n

  * Check that the transient started at the working point
  meas tran x_start find v(xdac.xcore.x) at=0
  meas tran reference_start find v(vrefp) at=0
  let x_error = x_start - reference_start
  if abs(x_error) gt 5e-3
    let x_error_mv = x_error * 1000
    echo "residual: the transient started with X $&x_error_mv mV from VREFP"
    meas tran no_working_start when v(no_such_node)=1
  end
  let residual = (2 * ((v(xdac.ib) - v(xdac.xcore.ct)) ge 0) - 1) * (@n.xdac.xcore.xsense.xrun.xn.nsg13_hv_nmos[ids] + @n.xdac.xcore.xsense.xrun.xp.nsg13_hv_pmos[ids]) - @n.xdac.xcore.xsense.xsense1.nr1[ibody]
  let settled = 1
  let index = 0
  while index lt planned
    let moment = sample[index]
    meas tran decided find v(comparator_out) at=$&moment
    let trial = plan_trial[index]
    let verdict[trial] = decided gt high / 2
    let transients = transients + 1
    let kept = verdict[trial]
    echo "residual: trial $&trial decided in transient, keep = $&kept"
    if verdict[trial] ne plan_guess[index]
      let settled = 0
      let disagreements = disagreements + 1
      echo "residual: trial $&trial, the comparator decided against the planned walk"
    end
    let index = index + 1
  end
end
echo "residual: $&passes passes, $&transients decisions in transient"
echo "trim_code = $&code"
echo "comparator_disagreements = $&disagreements"

* Read the residual and boundary step at taps 16, 0 and 31 with the centring leg on
let lsb_of = (v(vrefp) - v(vrefn)) / 1024
let fine_of = v(xdac.t31) - v(xdac.ib)
let window_from = at + 9e-6
let window_to = at + 10e-6
meas tran residual_16 avg residual from=$&window_from to=$&window_to
meas tran lsb_16 avg lsb_of from=$&window_from to=$&window_to
meas tran fine_16 avg fine_of from=$&window_from to=$&window_to
meas tran span_16 avg v(xdac.xcore.top) from=$&window_from to=$&window_to
meas tran ib_16 avg v(xdac.ib) from=$&window_from to=$&window_to
meas tran c15_16 avg v(xdac.xcore.c15) from=$&window_from to=$&window_to
meas tran c16_16 avg v(xdac.xcore.c16) from=$&window_from to=$&window_to
let window_from = at + 20e-6
let window_to = at + 21e-6
meas tran residual_0 avg residual from=$&window_from to=$&window_to
meas tran fine_0 avg fine_of from=$&window_from to=$&window_to
meas tran base_0 avg v(vrefn) from=$&window_from to=$&window_to
meas tran c1_0 avg v(xdac.xcore.c1) from=$&window_from to=$&window_to
let window_from = at + 31e-6
let window_to = at + 32e-6
meas tran residual_31 avg residual from=$&window_from to=$&window_to
meas tran fine_31 avg fine_of from=$&window_from to=$&window_to
meas tran c30_31 avg v(xdac.xcore.c30) from=$&window_from to=$&window_to
meas tran c31_31 avg v(xdac.xcore.c31) from=$&window_from to=$&window_to

let current = residual_0 * 1e9
echo "residual: tap 0"
echo "current_na = $&current"
let current = residual_16 * 1e9
echo "residual: tap 16"
echo "current_na = $&current"
let current = residual_31 * 1e9
echo "residual: tap 31"
echo "current_na = $&current"

* Compare the span with one coarse step
let span_error = ((span_16 - ib_16) / (32 * lsb_16) - 1) * 100
echo "span_error_pct = $&span_error"

* Form each boundary step from coarse units and the span
let dnl_bottom = (c1_0 - base_0 - fine_0) / lsb_16 - 1
let dnl_middle = (c16_16 - c15_16 - fine_16) / lsb_16 - 1
let dnl_top = (c31_31 - c30_31 - fine_31) / lsb_16 - 1
echo "residual: boundary 31 to 32"
echo "boundary_dnl_lsb = $&dnl_bottom"
echo "residual: boundary 511 to 512"
echo "boundary_dnl_lsb = $&dnl_middle"
echo "residual: boundary 991 to 992"
echo "boundary_dnl_lsb = $&dnl_top"
rusage totalcputime
.endc
.end
