Tintap model core deck

* scripts/model_bench.py writes this deck into each run folder with the
* corner header, the cells and, for model_match, the fine switches and the
* loaded buffer of benches/model_output.sp in place of the markers, so one deck
* gives the model's parameters and the output of one die.
.include @HEADER@
.include @NETLIST@

* The extracted cells give each resistor body its own net, tied to the rest by
* capacitors only, so DC needs rshunt; reltol 1e-6 keeps the solution within
* about 1 uV, where a unit of the string steps 31 mV.
.option klu method=gear reltol=1e-6 rshunt=1e15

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

* Step the sweep that carries every operating point after the first
* Each point starts from the one before, so only the first solves from nothing.
vstep step 0 dc 0
rstep step 0 1k

* Drive each switch pair from a select source through 1 kohm
* The level follows the switch rail, as a level shifter's output does.
.subckt level select on off vsw
bon on_level 0 v = v(vsw) * v(select)
boff off_level 0 v = v(vsw) * (1 - v(select))
ron on_level on 1k
roff off_level off 1k
.ends level

* Trim legs, centring leg and run switch, trim code 16 for the first trial
vtrim0 select_trim0 0 dc 0
vtrim1 select_trim1 0 dc 0
vtrim2 select_trim2 0 dc 0
vtrim3 select_trim3 0 dc 0
vtrim4 select_trim4 0 dc 1
vcentre select_centre 0 dc 0
vrun select_run 0 dc 1
xlevel_trim0 select_trim0 trim_on0 trim_off0 vsw level
xlevel_trim1 select_trim1 trim_on1 trim_off1 vsw level
xlevel_trim2 select_trim2 trim_on2 trim_off2 vsw level
xlevel_trim3 select_trim3 trim_on3 trim_off3 vsw level
xlevel_trim4 select_trim4 trim_on4 trim_off4 vsw level
xlevel_centre select_centre centre_on centre_off vsw level
xlevel_run select_run run_on run_off vsw level

* Tap selects for the taps that are read, with tap 16 on for the search
vtap0 select_tap0 0 dc 0
vtap1 select_tap1 0 dc 0
vtap15 select_tap15 0 dc 0
vtap16 select_tap16 0 dc 1
vtap30 select_tap30 0 dc 0
vtap31 select_tap31 0 dc 0
xlevel_tap0 select_tap0 on0 off0 vsw level
xlevel_tap1 select_tap1 on1 off1 vsw level
xlevel_tap15 select_tap15 on15 off15 vsw level
xlevel_tap16 select_tap16 on16 off16 vsw level
xlevel_tap30 select_tap30 on30 off30 vsw level
xlevel_tap31 select_tap31 on31 off31 vsw level

* Hold every other tap switch off
vidle select_idle 0 dc 0
xlevel_idle select_idle idle_on idle_off vsw level

* Bias and switch rail
xbias vdd 0 ibias ib_vi ib_buf ib_rail ib_cmp ib_nm mirror_cascode bias
xrail vdd 0 vrefp ib_rail vsw switch_rail

* Coarse string
xstring vrefp vrefn 0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 c16 c17 c18 c19 c20 c21 c22 c23 c24 c25 c26 c27 c28 c29 c30 c31 coarse_string

* Coarse tap switches
xgate0 vrefn ct on0 off0 vsw 0 tgate
xgate1 c1 ct on1 off1 vsw 0 tgate
xgate2 c2 ct idle_on idle_off vsw 0 tgate
xgate3 c3 ct idle_on idle_off vsw 0 tgate
xgate4 c4 ct idle_on idle_off vsw 0 tgate
xgate5 c5 ct idle_on idle_off vsw 0 tgate
xgate6 c6 ct idle_on idle_off vsw 0 tgate
xgate7 c7 ct @GATE7@ vsw 0 tgate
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
xgate23 c23 ct @GATE23@ vsw 0 tgate
xgate24 c24 ct idle_on idle_off vsw 0 tgate
xgate25 c25 ct idle_on idle_off vsw 0 tgate
xgate26 c26 ct idle_on idle_off vsw 0 tgate
xgate27 c27 ct idle_on idle_off vsw 0 tgate
xgate28 c28 ct idle_on idle_off vsw 0 tgate
xgate29 c29 ct idle_on idle_off vsw 0 tgate
xgate30 c30 ct on30 off30 vsw 0 tgate
xgate31 c31 ct on31 off31 vsw 0 tgate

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

@OUTPUT@

* Estimate wire loads
xwire_ct ct 0 cparasitic c=20f
xwire_ib ib 0 cparasitic c=20f
xwire_x x 0 cparasitic c=10f
xwire_top top 0 cparasitic c=10f
xwire_vsw vsw 0 cparasitic c=200f

.control
set num_threads=1

* Fail on an operating point that only the transient fallback finds
optran 1 1 1 0 0 0

* Declare the search values before the first analysis, so they outlive each point
let point = 0
let last = 0
let code = 0
let trim_code = 16
let bit0 = 0
let bit1 = 0
let bit2 = 0
let bit3 = 0
let bit4 = 0
let residual = 0
let residuals = 0
let current = 0
let level = 0
let centre = 0
let now0 = 0
let now1 = 0
let now2 = 0
let now3 = 0
let now4 = 1
let now_centre = 0
let level0 = 0
let level1 = 0
let level2 = 0
let level3 = 0
let level4 = 0
let level_centre = 0
let up0 = 0
let up1 = 0
let up2 = 0
let up3 = 0
let up4 = 0
let up_centre = 0
let down0 = 0
let down1 = 0
let down2 = 0
let down3 = 0
let down4 = 0
let ups = 0
let downs = 0
let base = 0
let global = 0
let first_trim = -1
set wr_singlescale
set wr_vecnames
set numdgt=12

* Run one pass for each fine tap of the reads, each a new sweep
* A change of fine tap inside a sweep flips two level shifter latches, folds of
* the DC solution that failed on some seeds. Each pass starts from trim code 16
* at tap 16, a later one moves straight to the first pass's trim code, and the
* circuit keeps its draw.
foreach fine @PASSES@
  if $fine eq 0
    set taps = ( @TAPS0@ )
  else
    set taps = ( @TAPS31@ )
  end

  * Return the sources to the first operating point
  if @OUTPUT_ON@
    alter vbuffer_on dc = 0
    let level0 = $fine eq 0
    let level31 = $fine eq 31
    alter vfine0 dc = $&level0
    alter vfine31 dc = $&level31
  end
  alter vtrim0 dc = 0
  alter vtrim1 dc = 0
  alter vtrim2 dc = 0
  alter vtrim3 dc = 0
  alter vtrim4 dc = 1
  alter vcentre dc = 0
  @TAP_RESET@
  let code = 0
  let trim_code = 16
  let centre = 0
  let now0 = 0
  let now1 = 0
  let now2 = 0
  let now3 = 0
  let now4 = 1
  let now_centre = 0
  delete all

  * Save what the model and the boundaries need, which delete all clears
  save v(vrefp) v(vrefn) v(ib) v(ct) v(top) v(x) v(vsw) @OUTPUT_NODES@
+ v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(c7) v(c8) v(c9) v(c10) v(c11) v(c12) v(c13) v(c14) v(c15) v(c16)
+ v(c17) v(c18) v(c19) v(c20) v(c21) v(c22) v(c23) v(c24) v(c25) v(c26) v(c27) v(c28) v(c29) v(c30) v(c31)
+ v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8) v(t9) v(t10) v(t11) v(t12) v(t13) v(t14) v(t15) v(t16)
+ v(t17) v(t18) v(t19) v(t20) v(t21) v(t22) v(t23) v(t24) v(t25) v(t26) v(t27) v(t28) v(t29) v(t30) v(t31)
+ @n.xsense.xrun.xn.nsg13_hv_nmos[ids] @n.xsense.xrun.xp.nsg13_hv_pmos[ids] @n.xsense.xsense1.nr1[ibody]
+ @n.xsense.xrun.xn.nsg13_hv_nmos[gds] @n.xsense.xrun.xp.nsg13_hv_pmos[gds]
+ @n.xgate16.xn.nsg13_hv_nmos[gds] @n.xgate16.xp.nsg13_hv_pmos[gds]
+ @n.xstring.xunit0.nr1[ibody] @n.xstring.xunit1.nr1[ibody] @n.xstring.xunit2.nr1[ibody] @n.xstring.xunit3.nr1[ibody]
+ @n.xstring.xunit4.nr1[ibody] @n.xstring.xunit5.nr1[ibody] @n.xstring.xunit6.nr1[ibody] @n.xstring.xunit7.nr1[ibody]
+ @n.xstring.xunit8.nr1[ibody] @n.xstring.xunit9.nr1[ibody] @n.xstring.xunit10.nr1[ibody] @n.xstring.xunit11.nr1[ibody]
+ @n.xstring.xunit12.nr1[ibody] @n.xstring.xunit13.nr1[ibody] @n.xstring.xunit14.nr1[ibody] @n.xstring.xunit15.nr1[ibody]
+ @n.xstring.xunit16.nr1[ibody] @n.xstring.xunit17.nr1[ibody] @n.xstring.xunit18.nr1[ibody] @n.xstring.xunit19.nr1[ibody]
+ @n.xstring.xunit20.nr1[ibody] @n.xstring.xunit21.nr1[ibody] @n.xstring.xunit22.nr1[ibody] @n.xstring.xunit23.nr1[ibody]
+ @n.xstring.xunit24.nr1[ibody] @n.xstring.xunit25.nr1[ibody] @n.xstring.xunit26.nr1[ibody] @n.xstring.xunit27.nr1[ibody]
+ @n.xstring.xunit28.nr1[ibody] @n.xstring.xunit29.nr1[ibody] @n.xstring.xunit30.nr1[ibody] @n.xstring.xunit31.nr1[ibody]

  * Solve trial 16 at tap 16 from nothing, then stop the sweep after it
  stop after 1
  dc vstep 0 1000 1
  let point = 1
  let residual = (2 * ((v(ib) - v(ct)) ge 0) - 1) * (@n.xsense.xrun.xn.nsg13_hv_nmos[ids] + @n.xsense.xrun.xp.nsg13_hv_pmos[ids]) - @n.xsense.xsense1.nr1[ibody]
  let current = residual * 1e9
  let level = v(x)
  echo "model_core: point $&base search trim 16, residual $&current nA, X at $&level V"
  if residual gt 0
    let code = 16
  end

  * Ramp the buffer supply of model_match
  * With the buffer powered from the start, the first operating point of some
  * seeds failed after gmin and source stepping.
  if @OUTPUT_ON@
    foreach fraction @BUFFER_FRACTIONS@
      alter vbuffer_on dc = $fraction
      let point = point + 1
      stop after $&point
      resume
    end
  end

  * Take the first pass's trim code in a later pass
  if first_trim ge 0
    let code = first_trim
    set weights = ( 0 )
  else
    set weights = ( 8 4 2 1 0 )
  end

  * Search the lower bits, then switch the centring leg on
  * A leg's steering and dump switches swing its stack by about 2 V, which one
  * sweep point does not solve. Each change turns the new legs on over @STEPS@
  * points and then the old ones off, whose stack jumps from the sum node to the
  * dump between 7/16 and 11/16 of the way, so that part takes steps of 1/64.
  foreach weight $weights
    if $weight gt 0
      let trim_code = code + $weight
    else
      let trim_code = code
      let centre = 1
    end
    let bit0 = floor(trim_code / 1) - 2 * floor(trim_code / 2)
    let bit1 = floor(trim_code / 2) - 2 * floor(trim_code / 4)
    let bit2 = floor(trim_code / 4) - 2 * floor(trim_code / 8)
    let bit3 = floor(trim_code / 8) - 2 * floor(trim_code / 16)
    let bit4 = floor(trim_code / 16) - 2 * floor(trim_code / 32)
    let up0 = bit0 * (1 - now0)
    let up1 = bit1 * (1 - now1)
    let up2 = bit2 * (1 - now2)
    let up3 = bit3 * (1 - now3)
    let up4 = bit4 * (1 - now4)
    let up_centre = centre * (1 - now_centre)
    let down0 = now0 * (1 - bit0)
    let down1 = now1 * (1 - bit1)
    let down2 = now2 * (1 - bit2)
    let down3 = now3 * (1 - bit3)
    let down4 = now4 * (1 - bit4)
    let ups = up0 + up1 + up2 + up3 + up4 + up_centre
    let downs = down0 + down1 + down2 + down3 + down4

    * Turn the new legs on
    if ups gt 0
      foreach fraction @FRACTIONS@
        let level0 = now0 + up0 * $fraction
        let level1 = now1 + up1 * $fraction
        let level2 = now2 + up2 * $fraction
        let level3 = now3 + up3 * $fraction
        let level4 = now4 + up4 * $fraction
        let level_centre = now_centre + up_centre * $fraction
        alter vtrim0 dc = $&level0
        alter vtrim1 dc = $&level1
        alter vtrim2 dc = $&level2
        alter vtrim3 dc = $&level3
        alter vtrim4 dc = $&level4
        alter vcentre dc = $&level_centre
        let point = point + 1
        stop after $&point
        resume
      end
    end

    * Turn the old legs off
    if downs gt 0
      foreach fraction @OFF_FRACTIONS@
        let level0 = now0 + up0 - down0 * $fraction
        let level1 = now1 + up1 - down1 * $fraction
        let level2 = now2 + up2 - down2 * $fraction
        let level3 = now3 + up3 - down3 * $fraction
        let level4 = now4 + up4 - down4 * $fraction
        alter vtrim0 dc = $&level0
        alter vtrim1 dc = $&level1
        alter vtrim2 dc = $&level2
        alter vtrim3 dc = $&level3
        alter vtrim4 dc = $&level4
        let point = point + 1
        stop after $&point
        resume
      end
    end
    let now0 = bit0
    let now1 = bit1
    let now2 = bit2
    let now3 = bit3
    let now4 = bit4
    let now_centre = centre
    let last = point - 1

    * Keep the bit while the sink is below the source
    if $weight gt 0
      let residuals = (2 * ((v(ib) - v(ct)) ge 0) - 1) * (@n.xsense.xrun.xn.nsg13_hv_nmos[ids] + @n.xsense.xrun.xp.nsg13_hv_pmos[ids]) - @n.xsense.xsense1.nr1[ibody]
      let residual = residuals[last]
      let current = residual * 1e9
      let global = base + last
      echo "model_core: point $&global search trim $&trim_code, residual $&current nA"
      if residual gt 0
        let code = trim_code
      end
    else
      if $fine eq 0
        echo "trim_code = $&code"
      end
      let global = base + last
      echo "model_core: point $&global final trim $&code, tap 16, fine $fine"
    end
  end

  * Read each tap after calibration, turning the next tap on and then the last off
  * A move to a far tap swings IB by up to 1 V, and the sink cascode leaves
  * saturation near 0.3 V, so far moves take @TAP_STEPS@ points each way and near
  * ones @NEAR_STEPS@.
  set previous = 16
  foreach tap $taps
    if abs($tap - $previous) gt 1
      set fractions = ( @TAP_FRACTIONS@ )
    else
      set fractions = ( @NEAR@ )
    end
    foreach fraction $fractions
      alter vtap$tap dc = $fraction
      let point = point + 1
      stop after $&point
      resume
    end
    foreach fraction $fractions
      let level = 1 - $fraction
      alter vtap$previous dc = $&level
      let point = point + 1
      stop after $&point
      resume
    end
    set previous = $tap
    let global = base + point - 1
    echo "model_core: point $&global final trim $&code, tap $tap, fine $fine"
  end

  * Write the pass's points for the script
  wrdata core_fine$fine v(vrefp) v(vrefn) v(ib) v(ct) v(top) v(x) v(vsw) @OUTPUT_NODES@
  + v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(c7) v(c8) v(c9) v(c10) v(c11) v(c12) v(c13) v(c14) v(c15) v(c16)
  + v(c17) v(c18) v(c19) v(c20) v(c21) v(c22) v(c23) v(c24) v(c25) v(c26) v(c27) v(c28) v(c29) v(c30) v(c31)
  + v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8) v(t9) v(t10) v(t11) v(t12) v(t13) v(t14) v(t15) v(t16)
  + v(t17) v(t18) v(t19) v(t20) v(t21) v(t22) v(t23) v(t24) v(t25) v(t26) v(t27) v(t28) v(t29) v(t30) v(t31)
  + @n.xsense.xrun.xn.nsg13_hv_nmos[ids] @n.xsense.xrun.xp.nsg13_hv_pmos[ids] @n.xsense.xsense1.nr1[ibody]
  + @n.xsense.xrun.xn.nsg13_hv_nmos[gds] @n.xsense.xrun.xp.nsg13_hv_pmos[gds]
  + @n.xgate16.xn.nsg13_hv_nmos[gds] @n.xgate16.xp.nsg13_hv_pmos[gds]
  + @n.xstring.xunit0.nr1[ibody] @n.xstring.xunit1.nr1[ibody] @n.xstring.xunit2.nr1[ibody] @n.xstring.xunit3.nr1[ibody]
  + @n.xstring.xunit4.nr1[ibody] @n.xstring.xunit5.nr1[ibody] @n.xstring.xunit6.nr1[ibody] @n.xstring.xunit7.nr1[ibody]
  + @n.xstring.xunit8.nr1[ibody] @n.xstring.xunit9.nr1[ibody] @n.xstring.xunit10.nr1[ibody] @n.xstring.xunit11.nr1[ibody]
  + @n.xstring.xunit12.nr1[ibody] @n.xstring.xunit13.nr1[ibody] @n.xstring.xunit14.nr1[ibody] @n.xstring.xunit15.nr1[ibody]
  + @n.xstring.xunit16.nr1[ibody] @n.xstring.xunit17.nr1[ibody] @n.xstring.xunit18.nr1[ibody] @n.xstring.xunit19.nr1[ibody]
  + @n.xstring.xunit20.nr1[ibody] @n.xstring.xunit21.nr1[ibody] @n.xstring.xunit22.nr1[ibody] @n.xstring.xunit23.nr1[ibody]
  + @n.xstring.xunit24.nr1[ibody] @n.xstring.xunit25.nr1[ibody] @n.xstring.xunit26.nr1[ibody] @n.xstring.xunit27.nr1[ibody]
  + @n.xstring.xunit28.nr1[ibody] @n.xstring.xunit29.nr1[ibody] @n.xstring.xunit30.nr1[ibody] @n.xstring.xunit31.nr1[ibody]

  if first_trim lt 0
    let first_trim = code
  end
  let base = base + point
end

echo "model_core: wrote $&base points"
rusage totiter
rusage time
.endc
.end
