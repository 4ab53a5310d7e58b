V-to-I amplifier offset
* power the core in 2 us
* Start from zero, since the operating point has a second state of vi_amp
vdd vdd 0 pwl(0 0 2u {vdd})
vlogic vdd_logic 0 pwl(0 0 2u {vdd_logic})

* feed the references
vrefp_source refp_source 0 pwl(0 0 2u 1.3)
rrefp refp_source vrefp 100
crefp vrefp 0 100p
vrefn_source refn_source 0 pwl(0 0 2u 0.3)
rrefn refn_source vrefn 100
crefn vrefn 0 100p

* feed the bias current
ibias 0 ibias pwl(0 0 2u 1u)
ribias ibias 0 10meg

* bias the blocks, spare sinks to vdd
xbias vdd 0 ibias ib_vi ib_buf ib_rail ib_cmp ib_nm vcas bias
vbuf ib_buf vdd 0
vcmp ib_cmp vdd 0

* regulate the switch rail
xrail vdd 0 vrefp ib_rail vsw switch_rail
xrest vsw 0 cparasitic c=2.94p

* close the converter loop
xvi vdd 0 vrefp x d0 ib_vi vi_amp
xreplica x vrefn 0 replica

* mirror the current, with an ammeter
xpmirror vdd d0 o1 o2 vcas 0 pmirror
vmeter1 o1 t32 0

* load the interpolator
xinterp t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 0 interp
xw1 t32 0 cparasitic c=20f

* hold t0 at coarse tap 16
vtap t0 0 0.8

* sink at trim 16
xshift_trim0 0 trim_on0 trim_off0 vdd_logic vsw 0 level_shifter
xshift_trim1 0 trim_on1 trim_off1 vdd_logic vsw 0 level_shifter
xshift_trim2 0 trim_on2 trim_off2 vdd_logic vsw 0 level_shifter
xshift_trim3 0 trim_on3 trim_off3 vdd_logic vsw 0 level_shifter
xshift_trim4 vdd_logic trim_on4 trim_off4 vdd_logic vsw 0 level_shifter
xshift_centre 0 centre_on centre_off vdd_logic vsw 0 level_shifter
* The dump port is on VSW here, not on the core's dump follower: an idle
* leg's drain reaches nothing that this deck measures.
xnmirror 0 o2 t0 trim_on0 trim_on1 trim_on2 trim_on3 trim_on4 centre_on trim_off0 trim_off1 trim_off2 trim_off3 trim_off4 centre_off vsw ib_nm nmirror

* Use KLU, since each resistor body of the extracted replica is a floating net
.option method=gear reltol=1e-4 klu


.control
set num_threads=1

* power up and settle
save v(x) v(vrefp) v(vsw) i(vmeter1)
tran 10n 60u 0 250n uic
echo "progress: power-up done"

* report the offset of x against vrefp, settled
let error = v(x) - v(vrefp)
meas tran offset avg error from=50u to=60u
meas tran interp_average avg i(vmeter1) from=50u to=60u
meas tran rail avg v(vsw) from=50u to=60u
let offset_mv = offset * 1000
let interp_current = interp_average * 1e9
echo "progress: switch rail $&rail V, interpolator current $&interp_current nA"
echo "offset_mv = $&offset_mv"
.endc
.end
