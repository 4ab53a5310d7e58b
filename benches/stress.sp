Gate stress over power-up, calibration and normal operation
* Every process corner runs at VDD = 3.6 V, where the switch rail regulates
* and the gates see most, whatever the corner's own supply (the top of the
* supply range is never below the corner's vdd).
.param stress_vdd = {max(vdd, 3.6)}
.csparam stress_vdd = {stress_vdd}

* Delay VDD and every event by reference_lead, for the reference-first run
* VREFP, IBIAS and VDD_LOGIC are present from the start.
.param reference_lead = 0
.csparam lead = {reference_lead}
.csparam logic = {vdd_logic}

* ramp the supply from zero
* The operating point is then taken with every device off, so it needs
* no fallback, and the ramp itself is the power-up case. The control section
* also runs a 2 us ramp and a long idle state.
vsupply vdd 0 pwl(0 0 10u {stress_vdd}) td={reference_lead}
vlogic vdd_logic 0 {vdd_logic}

* feed the bias block
ireference 0 ibias 1u
rreference ibias 0 10meg
xbias vdd 0 ibias ib_vi ib_buf ib_rail ib_cmp ib_nm vcas bias
xconverter_input ib_vi ib_vi vdd vdd sg13_hv_pmos w=4u l=8u  ; loads the converter's bias output

* reference through source impedance
vreference refsource 0 1.3
rreference_series refsource vrefp 100
creference vrefp 0 100p

* switch rail
xrail vdd 0 vrefp ib_rail vsw switch_rail
* lump the rest of the product's rail load
* The 63 other level shifters (37 fF each on VSW), 63 other tgates (3.5 fF)
* and the core's 200 fF of wire: 2.75 pF.
xrest vsw 0 cparasitic c=2.75p

* tap switch toggled from logic
vtoggle toggle 0 pulse(0 {vdd_logic} {0.5u+reference_lead} 5n 5n 1u 2u)
rtoggle toggle shift_in 1k
xshift shift_in select selectb vdd_logic vsw 0 level_shifter
xswitch tap common select selectb vsw 0 tgate
vtap tap 0 0.3
rcommon common far 100k
vfar far 0 1.3
ccommon common 0 0.2p

* top coarse switch, off, on the same common node
* Its PMOS well is on VSW, so with VREFP up before VDD the tap forward-biases it.
rtop_tap vrefp top_tap 2k
xshift_top 0 top_select top_selectb vdd_logic vsw 0 level_shifter
xtop_switch top_tap common top_select top_selectb vsw 0 tgate

* buffer slewing full scale
vstep stepsource 0 pulse(0.3 1.3 {1u+reference_lead} 5n 5n 3u 6u)
rstep stepsource buffer_in 1k
xbuffer vdd 0 buffer_in buffer_out buffer_out ib_buf buffer
cload buffer_out 0 10p
rload buffer_out 0 100k

* sink with its trim switches
* Trim code 10000 as after reset; trim0 toggles during calibration and the
* centring leg turns on with calibration done at 17 us.
xsource sink_in ib_vi vdd vdd sg13_hv_pmos w=2u l=8u  ; 0.5 uA as from the source mirror
vsink_out mirror_out 0 0.8
xsink 0 sink_in mirror_out trim_on0 trim_on1 trim_on2 trim_on3 trim_on4 centre_on trim_off0 trim_off1 trim_off2 trim_off3 trim_off4 centre_off dump ib_nm nmirror
xdump_follower vdd ib_nm dump 0 sg13_hv_nmos w=5u l=2u  ; the core's dump follower
xwire_dump dump 0 cparasitic c=10f
xstart vsw 0 sink_in ib_nm sink_start  ; the core's start-up boost
vtrim0 trim0_source 0 pwl(0 0 12u 0 12.005u {vdd_logic} 14u {vdd_logic} 14.005u 0 16u 0 16.005u {vdd_logic}) td={reference_lead}
rtrim0 trim0_source trim0_in 1k
vcentre centre_source 0 pwl(0 0 17.5u 0 17.505u {vdd_logic}) td={reference_lead}
rcentre centre_source centre_in 1k
xshift_trim0 trim0_in trim_on0 trim_off0 vdd_logic vsw 0 level_shifter
xshift_trim1 0 trim_on1 trim_off1 vdd_logic vsw 0 level_shifter
xshift_trim2 0 trim_on2 trim_off2 vdd_logic vsw 0 level_shifter
xshift_trim3 0 trim_on3 trim_off3 vdd_logic vsw 0 level_shifter
xshift_trim4 vdd_logic trim_on4 trim_off4 vdd_logic vsw 0 level_shifter
xshift_centre centre_in centre_on centre_off vdd_logic vsw 0 level_shifter

* comparator, off in reset, three decisions, then off again
vcompare_inn inn 0 0.8
vcompare_inp inp_source 0 pulse(0.795 0.805 {reference_lead} 5n 5n 2u 4u)
rcompare_inp inp_source inp 8k
venable enable_source 0 pwl(0 0 11u 0 11.005u {vdd_logic} 17u {vdd_logic} 17.005u 0) td={reference_lead}
renable enable_source enable_in 1k
vzero zero_source 0 pwl(0 0 11.2u 0 11.205u {vdd_logic} 11.7u {vdd_logic} 11.705u 0 13.2u 0 13.205u {vdd_logic} 13.7u {vdd_logic} 13.705u 0 15.2u 0 15.205u {vdd_logic} 15.7u {vdd_logic} 15.705u 0) td={reference_lead}
rzero zero_source zero_in 1k
vlatch latch_source 0 pwl(0 0 12.2u 0 12.205u {vdd_logic} 12.8u {vdd_logic} 12.805u 0 14.2u 0 14.205u {vdd_logic} 14.8u {vdd_logic} 14.805u 0 16.2u 0 16.205u {vdd_logic} 16.8u {vdd_logic} 16.805u 0) td={reference_lead}
rlatch latch_source latch_in 1k
xshift_enable enable_in en enb vdd_logic vsw 0 level_shifter
xshift_zero zero_in az azb vdd_logic vsw 0 level_shifter
xshift_latch latch_in latch latchb vdd_logic vsw 0 level_shifter
xcomparator vdd vsw vdd_logic 0 inp inn en enb az azb latch latchb compare_out ib_cmp comparator

.option method=gear reltol=1e-4

.control
set num_threads=1
set worst_level_shifter = 0
set worst_tgate = 0
set worst_comparator = 0
set worst_nmirror_switches = 0
set worst_sink_start = 0
set worst_buffer = 0
set worst_switch_rail = 0

* Run a 2 us ramp, the 10 us ramp with calibration and normal operation, and
* a long idle state after calibration
foreach case 1 2 3
  let skip = 0
  if $case eq 1
    * The reference-first run keeps the 10 us ramp alone
    if lead > 0
      let skip = 1
    else
      echo "stress transient: 2 us ramp to $&stress_vdd V, then 2 us of tap and buffer steps"
      alter @vsupply[pwl] = [ 0 0 2e-6 $&stress_vdd ]
      tran 2n 4u
      rusage time
      meas tran rail_fast_ramp_max_v max v(vsw)
    end
  end
  if $case eq 2
    echo "stress transient: 10 us ramp to $&stress_vdd V, calibration to 17 us, then normal operation to 21 us, all $&lead s late"
    alter @vsupply[pwl] = [ 0 0 10e-6 $&stress_vdd ]
    let stop = 21e-6 + lead
    tran 2n $&stop
    rusage time
    * Set stop again, since a vector made with let before tran stays in the
    * previous plot and is not seen from the new one
    let stop = 21e-6 + lead

    * report the rail
    let supply = vecmax(v(vdd))
    echo "stress_vdd_v = $&supply"
    let ramp_end = 11e-6 + lead
    let last = 20e-6 + lead
    meas tran rail_ramp_max_v max v(vsw) from=0 to=$&ramp_end
    meas tran rail_max_v max v(vsw) from=0 to=$&stop
    meas tran rail_min_v min v(vsw) from=$&ramp_end to=$&stop
    meas tran rail_vsw_v avg v(vsw) from=$&last to=$&stop
  end
  if $case eq 3
    if lead > 0
      let skip = 1
    else
      * Hold every input at its level after calibration, with the comparator
      * biased from 3 to 5 us, and idle for 10 s
      * The comparator's bias and tail settle within 1 ms, and its storage nodes
      * drift on their leakage for seconds. The pulses get a 2 s period, since
      * each of their corners is a breakpoint.
      echo "stress transient: 2 us ramp to $&stress_vdd V, comparator biased from 3 to 5 us, then idle to 10 s"
      alter @vsupply[pwl] = [ 0 0 2e-6 $&stress_vdd ]
      alter @vtoggle[pulse] = [ 0 0 0 5e-9 5e-9 1 2 ]
      alter @vstep[pulse] = [ 1.3 1.3 0 5e-9 5e-9 1 2 ]
      alter @vcompare_inp[pulse] = [ 0.8 0.8 0 5e-9 5e-9 1 2 ]
      alter @vtrim0[pwl] = [ 0 $&logic 10 $&logic ]
      alter @vcentre[pwl] = [ 0 $&logic 10 $&logic ]
      alter @venable[pwl] = [ 0 0 3e-6 0 3.005e-6 $&logic 5e-6 $&logic 5.005e-6 0 ]
      alter @vzero[pwl] = [ 0 0 10 0 ]
      alter @vlatch[pwl] = [ 0 0 10 0 ]
      tran 10n 10 0 100m
      rusage time
      let idle_end = length(v(vdd)) - 1
      let idle_vsw = v(vsw)[idle_end]
      let idle_pbias = v(xcomparator.pbias)[idle_end]
      let idle_tail = v(xcomparator.tail)[idle_end]
      let idle_sample_p = v(xcomparator.sample_p)[idle_end]
      let idle_sample_n = v(xcomparator.sample_n)[idle_end]
      let idle_decide = v(xstart.decide)[idle_end]
      echo "progress: at 10 s VSW $&idle_vsw V, comparator bias $&idle_pbias V, tail $&idle_tail V, storage $&idle_sample_p and $&idle_sample_n V, boost gate $&idle_decide V"
    end
  end

  * Each entry is a gate against a source or drain of one device; the worst
  * over time, over the cases and over the list is the group's figure.
  if skip eq 0
    echo "level_shifter, case $case"
    let worst = $worst_level_shifter
    foreach pair v(shift_in) v(shift_in)-v(selectb) v(xshift.inb) v(xshift.inb)-v(select) v(selectb)-v(vsw) v(selectb)-v(select) v(select)-v(vsw) v(select)-v(selectb)
      let term = vecmax(abs($pair))
      echo "$pair $&term"
      let worst = (worst+term+abs(worst-term))/2
    end
    foreach pair v(enable_in) v(enable_in)-v(enb) v(xshift_enable.inb) v(xshift_enable.inb)-v(en) v(enb)-v(vsw) v(enb)-v(en) v(en)-v(vsw) v(en)-v(enb)
      let term = vecmax(abs($pair))
      echo "$pair $&term"
      let worst = (worst+term+abs(worst-term))/2
    end
    foreach pair v(zero_in) v(zero_in)-v(azb) v(xshift_zero.inb) v(xshift_zero.inb)-v(az) v(azb)-v(vsw) v(azb)-v(az) v(az)-v(vsw) v(az)-v(azb)
      let term = vecmax(abs($pair))
      echo "$pair $&term"
      let worst = (worst+term+abs(worst-term))/2
    end
    foreach pair v(latch_in) v(latch_in)-v(latchb) v(xshift_latch.inb) v(xshift_latch.inb)-v(latch) v(latchb)-v(vsw) v(latchb)-v(latch) v(latch)-v(vsw) v(latch)-v(latchb)
      let term = vecmax(abs($pair))
      echo "$pair $&term"
      let worst = (worst+term+abs(worst-term))/2
    end
    foreach pair v(trim0_in) v(trim0_in)-v(trim_off0) v(xshift_trim0.inb) v(xshift_trim0.inb)-v(trim_on0) v(trim_off0)-v(vsw) v(trim_off0)-v(trim_on0) v(trim_on0)-v(vsw) v(trim_on0)-v(trim_off0)
      let term = vecmax(abs($pair))
      echo "$pair $&term"
      let worst = (worst+term+abs(worst-term))/2
    end
    foreach pair -v(trim_off1) v(xshift_trim1.inb) v(xshift_trim1.inb)-v(trim_on1) v(trim_off1)-v(vsw) v(trim_off1)-v(trim_on1) v(trim_on1)-v(vsw) v(trim_on1)-v(trim_off1)
      let term = vecmax(abs($pair))
      echo "$pair $&term"
      let worst = (worst+term+abs(worst-term))/2
    end
    foreach pair -v(trim_off2) v(xshift_trim2.inb) v(xshift_trim2.inb)-v(trim_on2) v(trim_off2)-v(vsw) v(trim_off2)-v(trim_on2) v(trim_on2)-v(vsw) v(trim_on2)-v(trim_off2)
      let term = vecmax(abs($pair))
      echo "$pair $&term"
      let worst = (worst+term+abs(worst-term))/2
    end
    foreach pair -v(trim_off3) v(xshift_trim3.inb) v(xshift_trim3.inb)-v(trim_on3) v(trim_off3)-v(vsw) v(trim_off3)-v(trim_on3) v(trim_on3)-v(vsw) v(trim_on3)-v(trim_off3)
      let term = vecmax(abs($pair))
      echo "$pair $&term"
      let worst = (worst+term+abs(worst-term))/2
    end
    foreach pair v(vdd_logic) v(vdd_logic)-v(trim_off4) v(xshift_trim4.inb) v(xshift_trim4.inb)-v(trim_on4) v(trim_off4)-v(vsw) v(trim_off4)-v(trim_on4) v(trim_on4)-v(vsw) v(trim_on4)-v(trim_off4)
      let term = vecmax(abs($pair))
      echo "$pair $&term"
      let worst = (worst+term+abs(worst-term))/2
    end
    foreach pair v(centre_in) v(centre_in)-v(centre_off) v(xshift_centre.inb) v(xshift_centre.inb)-v(centre_on) v(centre_off)-v(vsw) v(centre_off)-v(centre_on) v(centre_on)-v(vsw) v(centre_on)-v(centre_off)
      let term = vecmax(abs($pair))
      echo "$pair $&term"
      let worst = (worst+term+abs(worst-term))/2
    end
    foreach pair -v(top_selectb) v(xshift_top.inb) v(xshift_top.inb)-v(top_select) v(top_selectb)-v(vsw) v(top_selectb)-v(top_select) v(top_select)-v(vsw) v(top_select)-v(top_selectb)
      let term = vecmax(abs($pair))
      echo "$pair $&term"
      let worst = (worst+term+abs(worst-term))/2
    end
    set worst_level_shifter = "$&worst"
    echo "tgate, case $case"
    let worst = $worst_tgate
    foreach pair v(select)-v(common) v(select)-v(tap) v(selectb)-v(common) v(selectb)-v(tap) v(top_select)-v(common) v(top_select)-v(top_tap) v(top_selectb)-v(common) v(top_selectb)-v(top_tap)
      let term = vecmax(abs($pair))
      echo "$pair $&term"
      let worst = (worst+term+abs(worst-term))/2
    end
    set worst_tgate = "$&worst"
    echo "comparator, case $case"
    let worst = $worst_comparator
    foreach pair v(xcomparator.pbias)-v(vdd) v(enb)-v(ib_cmp) v(enb)-v(xcomparator.pbias) v(xcomparator.pbias)-v(xcomparator.tail) v(inp)-v(xcomparator.tail) v(inp)-v(xcomparator.preamp_n) v(inn)-v(xcomparator.tail) v(inn)-v(xcomparator.preamp_p) v(az)-v(xcomparator.gain_n) v(az)-v(xcomparator.sample_p) v(azb)-v(xcomparator.gain_n) v(azb)-v(xcomparator.sample_p) v(az)-v(xcomparator.gain_p) v(az)-v(xcomparator.sample_n) v(azb)-v(xcomparator.gain_p) v(azb)-v(xcomparator.sample_n) v(latch) v(latch)-v(xcomparator.latch_tail)
      let term = vecmax(abs($pair))
      echo "$pair $&term"
      let worst = (worst+term+abs(worst-term))/2
    end
    foreach pair v(xcomparator.pbias)-v(xcomparator.tail2) v(vdd_logic)-v(vdd) v(vdd_logic)-v(xcomparator.tail) v(vdd_logic)-v(xcomparator.tail2) v(xcomparator.sample_p)-v(xcomparator.gain_n) v(xcomparator.sample_p)-v(xcomparator.tail2) v(xcomparator.sample_n)-v(xcomparator.gain_p) v(xcomparator.sample_n)-v(xcomparator.tail2) v(xcomparator.gain_p)-v(xcomparator.stage_n) v(xcomparator.gain_p)-v(xcomparator.latch_tail) v(xcomparator.gain_n)-v(xcomparator.stage_p) v(xcomparator.gain_n)-v(xcomparator.latch_tail)
      let term = vecmax(abs($pair))
      echo "$pair $&term"
      let worst = (worst+term+abs(worst-term))/2
    end
    foreach pair v(xcomparator.decide_p)-v(xcomparator.stage_n) v(xcomparator.decide_p)-v(xcomparator.decide_n) v(xcomparator.decide_n)-v(xcomparator.stage_p) v(xcomparator.decide_n)-v(xcomparator.decide_p) v(xcomparator.decide_p)-v(vsw) v(xcomparator.decide_n)-v(vsw) v(latch)-v(vsw) v(latch)-v(xcomparator.decide_n) v(latch)-v(xcomparator.decide_p) v(latch)-v(xcomparator.stage_n) v(latch)-v(xcomparator.stage_p) v(xcomparator.decide_n) v(xcomparator.decide_n)-v(xcomparator.set)
      let term = vecmax(abs($pair))
      echo "$pair $&term"
      let worst = (worst+term+abs(worst-term))/2
    end
    foreach pair v(xcomparator.decide_p) v(xcomparator.decide_p)-v(xcomparator.reset) v(xcomparator.reset) v(xcomparator.reset)-v(xcomparator.hold_p) v(xcomparator.hold_n) v(xcomparator.hold_n)-v(xcomparator.hold_p) v(xcomparator.hold_n)-v(xcomparator.hold_pm) v(xcomparator.reset)-v(vsw) v(xcomparator.reset)-v(xcomparator.hold_pm) v(xcomparator.set) v(xcomparator.set)-v(xcomparator.hold_n) v(xcomparator.hold_p) v(xcomparator.hold_p)-v(xcomparator.hold_n) v(xcomparator.hold_p)-v(xcomparator.hold_nm) v(xcomparator.set)-v(vsw) v(xcomparator.set)-v(xcomparator.hold_nm) v(enb) v(enb)-v(xcomparator.hold_p) v(xcomparator.hold_p)-v(xcomparator.shifted) v(xcomparator.hold_p)-v(vdd_logic)
      let term = vecmax(abs($pair))
      echo "$pair $&term"
      let worst = (worst+term+abs(worst-term))/2
    end
    set worst_comparator = "$&worst"
    echo "nmirror_switches, case $case"
    let worst = $worst_nmirror_switches
    foreach pair v(trim_on4)-v(xsink.leg4) v(trim_on4)-v(xsink.sum) v(trim_off4)-v(xsink.leg4) v(trim_off4)-v(dump) v(trim_on3)-v(xsink.leg3) v(trim_on3)-v(xsink.sum) v(trim_off3)-v(xsink.leg3) v(trim_off3)-v(dump) v(trim_on2)-v(xsink.leg2) v(trim_on2)-v(xsink.sum) v(trim_off2)-v(xsink.leg2) v(trim_off2)-v(dump)
      let term = vecmax(abs($pair))
      echo "$pair $&term"
      let worst = (worst+term+abs(worst-term))/2
    end
    foreach pair v(trim_on1)-v(xsink.leghalf) v(trim_on1)-v(xsink.sum) v(trim_off1)-v(xsink.leghalf) v(trim_off1)-v(dump) v(trim_on0)-v(xsink.legquarter) v(trim_on0)-v(xsink.sum) v(trim_off0)-v(xsink.legquarter) v(trim_off0)-v(dump) v(centre_on)-v(xsink.legeighth) v(centre_on)-v(xsink.sum) v(centre_off)-v(xsink.legeighth) v(centre_off)-v(dump)
      let term = vecmax(abs($pair))
      echo "$pair $&term"
      let worst = (worst+term+abs(worst-term))/2
    end
    foreach pair v(ib_nm)-v(dump) v(ib_nm)-v(vdd) v(ib_nm)
      let term = vecmax(abs($pair))
      echo "$pair $&term"
      let worst = (worst+term+abs(worst-term))/2
    end
    set worst_nmirror_switches = "$&worst"
    echo "sink_start, case $case"
    let worst = $worst_sink_start
    foreach pair v(sink_in) v(sink_in)-v(xstart.mirror) v(xstart.mirror)-v(vsw) v(xstart.mirror)-v(xstart.decide) v(ib_nm) v(ib_nm)-v(xstart.reference) v(ib_nm)-v(xstart.decide) v(xstart.decide)-v(vsw) v(xstart.decide)-v(sink_in)
      let term = vecmax(abs($pair))
      echo "$pair $&term"
      let worst = (worst+term+abs(worst-term))/2
    end
    set worst_sink_start = "$&worst"
    echo "buffer, case $case"
    let worst = $worst_buffer
    foreach pair v(ib_buf)-v(vdd) v(ib_buf)-v(xbuffer.tail) v(ib_buf)-v(buffer_out) v(buffer_in)-v(xbuffer.tail) v(buffer_in)-v(xbuffer.first) v(buffer_out)-v(xbuffer.tail) v(buffer_out)-v(xbuffer.mirror) v(xbuffer.mirror) v(xbuffer.mirror)-v(xbuffer.first) v(xbuffer.first) v(xbuffer.first)-v(buffer_out)
      let term = vecmax(abs($pair))
      echo "$pair $&term"
      let worst = (worst+term+abs(worst-term))/2
    end
    set worst_buffer = "$&worst"
    echo "switch_rail, case $case"
    let worst = $worst_switch_rail
    foreach pair v(xrail.gate)-v(vdd) v(xrail.gate)-v(vsw) v(vrefp)-v(ib_rail) v(vrefp)-v(xrail.cref) v(xrail.fb)-v(ib_rail) v(xrail.fb)-v(xrail.cfb) v(xrail.cascode)-v(xrail.cref) v(xrail.cascode)-v(xrail.gate) v(xrail.cascode)-v(xrail.cfb) v(xrail.cascode)-v(xrail.mirror) v(xrail.hold)-v(xrail.gate) v(xrail.hold)-v(vdd) v(vrefp)-v(xrail.gate) v(xrail.mirror)-v(vdd) v(xrail.mirror)-v(xrail.gate)
      let term = vecmax(abs($pair))
      echo "$pair $&term"
      let worst = (worst+term+abs(worst-term))/2
    end
    set worst_switch_rail = "$&worst"
  end
end

echo "level_shifter"
echo "max_gate_v = $worst_level_shifter"
echo "tgate"
echo "max_gate_v = $worst_tgate"
echo "comparator"
echo "max_gate_v = $worst_comparator"
echo "nmirror_switches"
echo "max_gate_v = $worst_nmirror_switches"
echo "sink_start"
echo "max_gate_v = $worst_sink_start"
echo "buffer"
echo "max_gate_v = $worst_buffer"
echo "switch_rail"
echo "max_gate_v = $worst_switch_rail"
.endc
.end
