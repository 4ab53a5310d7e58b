V-to-I start-up
* Delay the VDD ramp by reference_lead, for the reference-first run
* VREFP, VREFN, IBIAS and VDD_LOGIC are present from the start.
.param reference_lead = 0
.csparam lead = {reference_lead}

* Ramp the supply
vdd vdd 0 pwl(0 0 10u {vdd}) td={reference_lead}
vlogic vdd_logic 0 {vdd_logic}

* Feed the references
vrefp_source refp_source 0 1.3
rrefp refp_source vrefp 100
crefp vrefp 0 100p
vrefn_source refn_source 0 0.3
rrefn refn_source vrefn 100
crefn vrefn 0 100p

* Feed the bias current
ibias 0 ibias dc 1u
ribias ibias 0 10meg

* Bias the blocks, spare sinks to vdd
xbias vdd 0 ibias ib_vi ib_buf ib_rail ib_cmp ib_nm vcas bias
vbuf ib_buf vdd 0
vcmp ib_cmp vdd 0

* Regulate the switch rail
xrail vdd 0 vrefp ib_rail vsw switch_rail
* Lump the rest of the product's rail load
* The 68 other level shifters (37 fF each on VSW), 64 tgates (3.5 fF) and
* the core's 200 fF of wire: 2.94 pF.
xrest vsw 0 cparasitic c=2.94p

* Close the converter loop
xvi vdd 0 vrefp x d0 ib_vi vi_amp
xreplica x vrefn 0 replica

* Mirror the current, with an ammeter
xpmirror vdd d0 o1 o2 vcas 0 pmirror
vmeter1 o1 t32 0

* Load the interpolator
xinterp t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 0 interp
xw1 t32 0 cparasitic c=20f

* Hold t0 at coarse tap 16
vmeter2 t0 tap_source 0
vtap tap_source 0 0.8

* Sink at trim 16, as held in reset
xshift_trim0 0 trim_on0 trim_off0 vdd_logic vsw 0 level_shifter
xshift_trim1 0 trim_on1 trim_off1 vdd_logic vsw 0 level_shifter
xshift_trim2 0 trim_on2 trim_off2 vdd_logic vsw 0 level_shifter
xshift_trim3 0 trim_on3 trim_off3 vdd_logic vsw 0 level_shifter
xshift_trim4 vdd_logic trim_on4 trim_off4 vdd_logic vsw 0 level_shifter
xshift_centre 0 centre_on centre_off vdd_logic vsw 0 level_shifter
xnmirror 0 o2 t0 trim_on0 trim_on1 trim_on2 trim_on3 trim_on4 centre_on trim_off0 trim_off1 trim_off2 trim_off3 trim_off4 centre_off dump ib_nm nmirror
xdump_follower vdd ib_nm dump 0 sg13_hv_nmos w=5u l=2u  ; the core's dump follower
xwire_dump dump 0 cparasitic c=10f

* Charge the sink gate as the core does
xstart vsw 0 o2 ib_nm sink_start

* Use KLU, since each resistor body of the extracted replica is a floating net
.option method=gear reltol=1e-4 klu
.control
set num_threads=1
save i(vmeter1) i(vmeter2) v(x) v(vdd) v(xvi.gate) v(d0) v(vsw)

* Run the ramp from an unpowered state
* The operating point with VREFP and IBIAS present at VDD = 0 did not converge at
* slow_cold once the V-to-I input pair grew to 40/16, so every node starts at 0 V.
let stop = 90e-6 + lead
tran 20n $&stop 0 50n uic
echo "progress: transient done"

* Report the rail
let final_from = 89e-6 + lead
let early_from = 79e-6 + lead
let early_to = 80e-6 + lead
meas tran rail_final avg v(vsw) from=$&final_from to=$&stop
meas tran rail_peak max v(vsw)
echo "progress: switch rail $&rail_final V at the end, peak $&rail_peak V"

* Report the follower gate peak
let follower_vgs = v(xvi.gate) - v(x)
let peak_vgs = vecmax(follower_vgs)
echo "progress: follower gate-source peak $&peak_vgs V"

* Take the final current
meas tran final_current avg i(vmeter1) from=$&final_from to=$&stop
meas tran early_current avg i(vmeter1) from=$&early_from to=$&early_to
let drift = abs(early_current/final_current - 1)*100
echo "progress: final current $&final_current A, drift over the last 10 us $&drift %"

* Void the run while it drifts
if drift > 0.1
  meas tran still_drifting when v(vdd)=1e3
end

* Find the last exit from the band
let band = abs(i(vmeter1)/final_current - 1) - 0.005
meas tran leave_time when band=0 cross=last
let settle = leave_time*1e6 - 10 - lead*1e6
if settle < 0
  let settle = 0
end
echo "settle_us = $&settle"

* Take the final net tap current
* vmeter2 carries the source minus the sink into the coarse tap at trim 16.
meas tran net_final avg i(vmeter2) from=$&final_from to=$&stop
meas tran net_early avg i(vmeter2) from=$&early_from to=$&early_to
let net_drift = abs(net_early - net_final)
echo "progress: final net tap current $&net_final A, drift over the last 10 us $&net_drift A"

* Void the run while the sink drifts
if net_drift > 0.1e-9
  meas tran sink_still_drifting when v(vdd)=1e3
end

* Find the last exit from the 0.5 nA band
* The time counts from the start of the VDD ramp. The first sense phase opens
* 17 us after the earliest RESET_N release (see the row sink_settle).
let sink_band = abs(i(vmeter2) - net_final) - 0.5e-9
meas tran sink_leave_time when sink_band=0 cross=last
let deadline = 74.5e-6 + lead
meas tran net_deadline find i(vmeter2) at=$&deadline
let sink_settle = (sink_leave_time - lead)*1e6
echo "progress: net tap current $&net_deadline A at 74.5 us"
echo "sink_settle_us = $&sink_settle"
.endc
.end
