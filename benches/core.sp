Tintap drawn core boundary bench

.include $ROOT/circuits/coarse_string.spice
.include $ROOT/circuits/vi_amp.spice
.include $ROOT/circuits/bias.spice
.include $ROOT/circuits/switch_rail.spice
.include $ROOT/circuits/tgate.spice
.include $ROOT/circuits/cal_switch.spice

* The extracted cells give each resistor body its own net, tied to the rest by
* capacitors only, so DC needs rshunt, and KLU solves such a matrix far faster
* than the default solver.
.option klu method=gear reltol=1e-4 rshunt=1e15

* Supply
vdd vdd 0 {vdd}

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

* Level-shifter outputs, each a source at 0 V or the switch rail level through 1 kohm
* The first trial runs at an estimate of the rail, and the later ones at V(VSW) from it.
.param rail_guess={min(vdd, 2.86)}
.csparam rail_guess={rail_guess}
vtrim_on0 trim_on0_level 0 dc 0
vtrim_on1 trim_on1_level 0 dc 0
vtrim_on2 trim_on2_level 0 dc 0
vtrim_on3 trim_on3_level 0 dc 0
vtrim_on4 trim_on4_level 0 dc {rail_guess}
vtrim_off0 trim_off0_level 0 dc {rail_guess}
vtrim_off1 trim_off1_level 0 dc {rail_guess}
vtrim_off2 trim_off2_level 0 dc {rail_guess}
vtrim_off3 trim_off3_level 0 dc {rail_guess}
vtrim_off4 trim_off4_level 0 dc 0
vcentre_on centre_on_level 0 dc 0
vcentre_off centre_off_level 0 dc {rail_guess}
vrun_on run_on_level 0 dc {rail_guess}
vrun_off run_off_level 0 dc 0
rtrim_on0 trim_on0_level trim_on0 1k
rtrim_on1 trim_on1_level trim_on1 1k
rtrim_on2 trim_on2_level trim_on2 1k
rtrim_on3 trim_on3_level trim_on3 1k
rtrim_on4 trim_on4_level trim_on4 1k
rtrim_off0 trim_off0_level trim_off0 1k
rtrim_off1 trim_off1_level trim_off1 1k
rtrim_off2 trim_off2_level trim_off2 1k
rtrim_off3 trim_off3_level trim_off3 1k
rtrim_off4 trim_off4_level trim_off4 1k
rcentre_on centre_on_level centre_on 1k
rcentre_off centre_off_level centre_off 1k
rrun_on run_on_level run_on 1k
rrun_off run_off_level run_off 1k

* Tap selects for taps 0, 15, 16 and 30, with tap 16 on for the search
vtap_on0 tap_on0_level 0 dc 0
vtap_off0 tap_off0_level 0 dc {rail_guess}
vtap_on15 tap_on15_level 0 dc 0
vtap_off15 tap_off15_level 0 dc {rail_guess}
vtap_on16 tap_on16_level 0 dc {rail_guess}
vtap_off16 tap_off16_level 0 dc 0
vtap_on30 tap_on30_level 0 dc 0
vtap_off30 tap_off30_level 0 dc {rail_guess}
rtap_on0 tap_on0_level on0 1k
rtap_off0 tap_off0_level off0 1k
rtap_on15 tap_on15_level on15 1k
rtap_off15 tap_off15_level off15 1k
rtap_on16 tap_on16_level on16 1k
rtap_off16 tap_off16_level off16 1k
rtap_on30 tap_on30_level on30 1k
rtap_off30 tap_off30_level off30 1k

* Hold every other tap switch off
vidle_on idle_on_level 0 dc 0
vidle_off idle_off_level 0 dc {rail_guess}
ridle_on idle_on_level idle_on 1k
ridle_off idle_off_level idle_off 1k

* Bias and switch rail
xbias vdd 0 ibias ib_vi ib_buf ib_rail ib_cmp ib_nm mirror_cascode bias
xrail vdd 0 vrefp ib_rail vsw switch_rail

* Coarse string
xstring vrefp vrefn 0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 c16 c17 c18 c19 c20 c21 c22 c23 c24 c25 c26 c27 c28 c29 c30 c31 coarse_string

* Coarse tap switches
xgate0 vrefn ct on0 off0 vsw 0 tgate
xgate1 c1 ct idle_on idle_off vsw 0 tgate
xgate2 c2 ct idle_on idle_off vsw 0 tgate
xgate3 c3 ct idle_on idle_off vsw 0 tgate
xgate4 c4 ct idle_on idle_off vsw 0 tgate
xgate5 c5 ct idle_on idle_off vsw 0 tgate
xgate6 c6 ct idle_on idle_off vsw 0 tgate
xgate7 c7 ct idle_on idle_off vsw 0 tgate
xgate8 c8 ct idle_on idle_off vsw 0 tgate
xgate9 c9 ct idle_on idle_off vsw 0 tgate
xgate10 c10 ct idle_on idle_off vsw 0 tgate
xgate11 c11 ct idle_on idle_off vsw 0 tgate
xgate12 c12 ct idle_on idle_off vsw 0 tgate
xgate13 c13 ct idle_on idle_off vsw 0 tgate
xgate14 c14 ct idle_on idle_off vsw 0 tgate
xgate15 c15 ct on15 off15 vsw 0 tgate
xgate16 c16 ct on16 off16 vsw 0 tgate
xgate17 c17 ct idle_on idle_off vsw 0 tgate
xgate18 c18 ct idle_on idle_off vsw 0 tgate
xgate19 c19 ct idle_on idle_off vsw 0 tgate
xgate20 c20 ct idle_on idle_off vsw 0 tgate
xgate21 c21 ct idle_on idle_off vsw 0 tgate
xgate22 c22 ct idle_on idle_off vsw 0 tgate
xgate23 c23 ct idle_on idle_off vsw 0 tgate
xgate24 c24 ct idle_on idle_off vsw 0 tgate
xgate25 c25 ct idle_on idle_off vsw 0 tgate
xgate26 c26 ct idle_on idle_off vsw 0 tgate
xgate27 c27 ct idle_on idle_off vsw 0 tgate
xgate28 c28 ct idle_on idle_off vsw 0 tgate
xgate29 c29 ct idle_on idle_off vsw 0 tgate
xgate30 c30 ct on30 off30 vsw 0 tgate
xgate31 c31 ct idle_on idle_off vsw 0 tgate

* V-to-I converter and drawn mirrors
xconverter vdd 0 vrefp x follower ib_vi vi_amp
xreplica x vrefn 0 replica
xsource vdd follower top sink_in mirror_cascode 0 pmirror
* The dump port is on VSW here, not on the core's dump follower: an idle
* leg's drain reaches nothing that this deck measures.
xsink 0 sink_in ib trim_on0 trim_on1 trim_on2 trim_on3 trim_on4 centre_on trim_off0 trim_off1 trim_off2 trim_off3 trim_off4 centre_off vsw ib_nm nmirror

* Drawn interpolator
xinterp ib t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 top 0 interp

* Calibration sense path
xsense ib ct run_on run_off vsw 0 cal_switch

* Estimate wire loads
xwire_ct ct 0 cparasitic c=20f
xwire_ib ib 0 cparasitic c=20f
xwire_x x 0 cparasitic c=10f
xwire_top top 0 cparasitic c=10f
xwire_vsw vsw 0 cparasitic c=200f

.control
set num_threads=1

* Fail on an operating point that only the transient fallback finds
* That fallback ends after 10 us, with the core still settling.
optran 1 1 1 0 0 0

* Declare the search values before the first analysis, so they outlive each plot
let guess = rail_guess
let rail = guess
let code = 0
let trials = 0
let trim_code = 0
let bit0 = 0
let bit1 = 0
let bit2 = 0
let bit3 = 0
let bit4 = 0
let high0 = 0
let high1 = 0
let high2 = 0
let high3 = 0
let high4 = 0
let low0 = 0
let low1 = 0
let low2 = 0
let low3 = 0
let low4 = 0
let residual = 0
let current = 0
let lsb = 0
let dnl_bottom = 0
let dnl_middle = 0
let dnl_top = 0

* Search the trim code in DC
foreach weight 16 8 4 2 1
  let trim_code = code + $weight
  let trials = trials + 1
  let bit0 = floor(trim_code / 1) - 2 * floor(trim_code / 2)
  let bit1 = floor(trim_code / 2) - 2 * floor(trim_code / 4)
  let bit2 = floor(trim_code / 4) - 2 * floor(trim_code / 8)
  let bit3 = floor(trim_code / 8) - 2 * floor(trim_code / 16)
  let bit4 = floor(trim_code / 16) - 2 * floor(trim_code / 32)
  let high0 = rail * bit0
  let high1 = rail * bit1
  let high2 = rail * bit2
  let high3 = rail * bit3
  let high4 = rail * bit4
  let low0 = rail - high0
  let low1 = rail - high1
  let low2 = rail - high2
  let low3 = rail - high3
  let low4 = rail - high4
  alter vtrim_on0 dc = $&high0
  alter vtrim_on1 dc = $&high1
  alter vtrim_on2 dc = $&high2
  alter vtrim_on3 dc = $&high3
  alter vtrim_on4 dc = $&high4
  alter vtrim_off0 dc = $&low0
  alter vtrim_off1 dc = $&low1
  alter vtrim_off2 dc = $&low2
  alter vtrim_off3 dc = $&low3
  alter vtrim_off4 dc = $&low4

  * Take the residual from IB into CT, where ibody counts the other way
  * PSP reports ids unsigned when the channel runs source to drain, so the switch voltage gives its direction
  op
  let residual = (2 * ((v(ib) - v(ct)) ge 0) - 1) * (@n.xsense.xrun.xn.nsg13_hv_nmos[ids] + @n.xsense.xrun.xp.nsg13_hv_pmos[ids]) - @n.xsense.xsense1.nr1[ibody]
  let current = residual * 1e9
  echo "core: trial $&trim_code, residual $&current nA"

  * Take the rail level for the later trials from the first
  if trials eq 1
    let rail = v(vsw)
    echo "core: switch rail at $&rail V, first trial at the estimate $&guess V"
    alter vcentre_off dc = $&rail
    alter vrun_on dc = $&rail
    alter vtap_off0 dc = $&rail
    alter vtap_off15 dc = $&rail
    alter vtap_on16 dc = $&rail
    alter vtap_off30 dc = $&rail
    alter vidle_off dc = $&rail
  end

  * Keep the bit while the sink is below the source
  if residual gt 0
    let code = trim_code
  end
end
echo "core: searched $&trials trials"
echo "trim_code = $&code"

* Set the final code and switch the centring leg on
let bit0 = floor(code / 1) - 2 * floor(code / 2)
let bit1 = floor(code / 2) - 2 * floor(code / 4)
let bit2 = floor(code / 4) - 2 * floor(code / 8)
let bit3 = floor(code / 8) - 2 * floor(code / 16)
let bit4 = floor(code / 16) - 2 * floor(code / 32)
let high0 = rail * bit0
let high1 = rail * bit1
let high2 = rail * bit2
let high3 = rail * bit3
let high4 = rail * bit4
let low0 = rail - high0
let low1 = rail - high1
let low2 = rail - high2
let low3 = rail - high3
let low4 = rail - high4
alter vtrim_on0 dc = $&high0
alter vtrim_on1 dc = $&high1
alter vtrim_on2 dc = $&high2
alter vtrim_on3 dc = $&high3
alter vtrim_on4 dc = $&high4
alter vtrim_off0 dc = $&low0
alter vtrim_off1 dc = $&low1
alter vtrim_off2 dc = $&low2
alter vtrim_off3 dc = $&low3
alter vtrim_off4 dc = $&low4
alter vcentre_on dc = $&rail
alter vcentre_off dc = 0

* Read boundary 31 to 32 with tap 0 selected
alter vtap_on16 dc = 0
alter vtap_off16 dc = $&rail
alter vtap_on0 dc = $&rail
alter vtap_off0 dc = 0
op
let residual = (2 * ((v(ib) - v(ct)) ge 0) - 1) * (@n.xsense.xrun.xn.nsg13_hv_nmos[ids] + @n.xsense.xrun.xp.nsg13_hv_pmos[ids]) - @n.xsense.xsense1.nr1[ibody]
let current = residual * 1e9
echo "core: tap 0, residual $&current nA"
let lsb = (v(vrefp) - v(vrefn)) / 1024
let dnl_bottom = (v(c1) - v(vrefn) - (v(t31) - v(ib))) / lsb - 1

* Read boundary 511 to 512 with tap 15 selected
alter vtap_on0 dc = 0
alter vtap_off0 dc = $&rail
alter vtap_on15 dc = $&rail
alter vtap_off15 dc = 0
op
let residual = (2 * ((v(ib) - v(ct)) ge 0) - 1) * (@n.xsense.xrun.xn.nsg13_hv_nmos[ids] + @n.xsense.xrun.xp.nsg13_hv_pmos[ids]) - @n.xsense.xsense1.nr1[ibody]
let current = residual * 1e9
echo "core: tap 15, residual $&current nA"
let lsb = (v(vrefp) - v(vrefn)) / 1024
let dnl_middle = (v(c16) - v(c15) - (v(t31) - v(ib))) / lsb - 1

* Read boundary 991 to 992 with tap 30 selected
alter vtap_on15 dc = 0
alter vtap_off15 dc = $&rail
alter vtap_on30 dc = $&rail
alter vtap_off30 dc = 0
op
let residual = (2 * ((v(ib) - v(ct)) ge 0) - 1) * (@n.xsense.xrun.xn.nsg13_hv_nmos[ids] + @n.xsense.xrun.xp.nsg13_hv_pmos[ids]) - @n.xsense.xsense1.nr1[ibody]
let current = residual * 1e9
echo "core: tap 30, residual $&current nA"
let lsb = (v(vrefp) - v(vrefn)) / 1024
let dnl_top = (v(c31) - v(c30) - (v(t31) - v(ib))) / lsb - 1

* Print the boundaries
echo "core: boundary 31 to 32"
echo "boundary_dnl_lsb = $&dnl_bottom"
echo "core: boundary 511 to 512"
echo "boundary_dnl_lsb = $&dnl_middle"
echo "core: boundary 991 to 992"
echo "boundary_dnl_lsb = $&dnl_top"
rusage time
rusage totalcputime
.endc
.end
