V-to-I loop gain
* Power the core
vdd vdd 0 {vdd}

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
vrail ib_rail vdd 0
vcmp ib_cmp vdd 0

* Split vi_amp at the follower gate
* Note that these lines repeat the wiring inside vi_amp, so keep them in step with it.
.include $ROOT/circuits/vi_amp.spice
xcore vdd 0 vrefp x gate_amp ib_vi vi_core
vinject gate_follower gate_amp dc 0 ac 0
iinject 0 gate_follower dc 0 ac 0
xfollower d0 gate_follower x vi_follower
xw1 gate_amp 0 cparasitic c=5f
xw2 x 0 cparasitic c=20f

* Load x with the replica
xreplica x vrefn 0 replica

* Mirror the current, with ammeters
vmeter0 d0_mirror d0 0
xpmirror vdd d0_mirror o1 o2 vcas 0 pmirror
vmeter1 o1 t32 0

* Load the interpolator
xinterp t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 0 interp
xw3 t32 0 cparasitic c=20f

* Hold t0 at coarse tap 16
vmeter2 t0 tap_source 0
vtap tap_source 0 0.8

* Sink at trim 16
xnmirror 0 o2 t0 trim0 trim1 trim2 trim3 trim4 centre trimb0 trimb1 trimb2 trimb3 trimb4 centreb steer ib_nm nmirror
vtrim4 trim4_source 0 {min(vdd, 3.1)}
rtrim4 trim4_source trim4 1k
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vtrim3 trim3 0 0
vcentre centre 0 0
vtrimb4 trimb4 0 0
* Steer the off legs to the rail
vsteer steer_source 0 {min(vdd, 3.1)}
rsteer steer_source steer 1k
rtrimb0 steer trimb0 1k
rtrimb1 steer trimb1 1k
rtrimb2 steer trimb2 1k
rtrimb3 steer trimb3 1k
rcentreb steer centreb 1k

* Use KLU, since each resistor body of the extracted replica is a floating net
.option method=gear reltol=1e-4 klu

* Seed the loop
* Without it, gmin stepping from zero stalls on the 1024 replica units.
.nodeset v(x)=1.3 v(gate_amp)=1.85 v(gate_follower)=1.85 v(d0)=2.2 v(vcas)=2.1
.control
set num_threads=1

* Solve the operating point
op
let interp_current = i(vmeter1)*1e9
let mirror_error = (i(vmeter1)/i(vmeter0) - 1)*100
let offset = (v(x) - v(vrefp))*1000
echo "interp_current_na = $&interp_current"
echo "mirror_error_pct = $&mirror_error"
echo "offset_mv = $&offset"
let tap_current = i(vmeter2)*1e9
echo "progress: operating point done, gate at $&v(gate_amp) V, d0 at $&v(d0) V, untrimmed tap current $&tap_current nA"

* Inject a voltage
alter @vinject[acmag] = 1
alter @iinject[acmag] = 0
ac dec 40 10 100meg
let tv = -v(gate_amp)/v(gate_follower)
echo "progress: voltage injection done"

* Inject a current
alter @vinject[acmag] = 0
alter @iinject[acmag] = 1
ac dec 40 10 100meg
let ti = i(vinject)/(1 - i(vinject))
echo "progress: current injection done"

* Combine into the loop gain
* Tian's combination T = (Tv*Ti - 1)/(Tv + Ti + 2) is exact for a bilateral break.
let loop = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)
meas ac crossing_hz when loop_db=0 fall=1
meas ac crossing_phase find loop_phase at=crossing_hz
let low_gain = loop_db[0]
let phase_margin = 180 + crossing_phase
echo "progress: low-frequency loop gain $&low_gain dB"
echo "unity_gain_hz = $&crossing_hz"
echo "phase_margin_deg = $&phase_margin"
.endc
.end
