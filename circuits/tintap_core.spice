* Tintap core without output path

.subckt tintap_core vdd vdd_logic vss vrefp vrefn ibias vsw ib_buf comparator_out ib t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+ trim0 trim1 trim2 trim3 trim4 centre run bias_enable auto_zero latch
+ coarse_select0 coarse_select1 coarse_select2 coarse_select3 coarse_select4 coarse_select5 coarse_select6 coarse_select7 coarse_select8 coarse_select9 coarse_select10 coarse_select11 coarse_select12 coarse_select13 coarse_select14 coarse_select15 coarse_select16 coarse_select17 coarse_select18 coarse_select19 coarse_select20 coarse_select21 coarse_select22 coarse_select23 coarse_select24 coarse_select25 coarse_select26 coarse_select27 coarse_select28 coarse_select29 coarse_select30 coarse_select31

* Bias and switch rail
xbias vdd vss ibias ib_vi ib_buf ib_rail ib_cmp ib_nm mirror_cascode bias
xrail vdd vss vrefp ib_rail vsw switch_rail

* Shift the control bits to VSW
xshift_trim0 trim0 trim_on0 trim_off0 vdd_logic vsw vss level_shifter
xshift_trim1 trim1 trim_on1 trim_off1 vdd_logic vsw vss level_shifter
xshift_trim2 trim2 trim_on2 trim_off2 vdd_logic vsw vss level_shifter
xshift_trim3 trim3 trim_on3 trim_off3 vdd_logic vsw vss level_shifter
xshift_trim4 trim4 trim_on4 trim_off4 vdd_logic vsw vss level_shifter
xshift_centre centre centre_on centre_off vdd_logic vsw vss level_shifter
xshift_run run run_on run_off vdd_logic vsw vss level_shifter
xshift_enable bias_enable enable_on enable_off vdd_logic vsw vss level_shifter
xshift_zero auto_zero zero_on zero_off vdd_logic vsw vss level_shifter
xshift_latch latch latch_on latch_off vdd_logic vsw vss level_shifter

* Coarse string and tap selection
xstring vrefp vrefn vss c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 c16 c17 c18 c19 c20 c21 c22 c23 c24 c25 c26 c27 c28 c29 c30 c31 coarse_string
xcoarse vss vdd_logic vsw ct vrefn c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 c16 c17 c18 c19 c20 c21 c22 c23 c24 c25 c26 c27 c28 c29 c30 c31
+ coarse_select0 coarse_select1 coarse_select2 coarse_select3 coarse_select4 coarse_select5 coarse_select6 coarse_select7 coarse_select8 coarse_select9 coarse_select10 coarse_select11 coarse_select12 coarse_select13 coarse_select14 coarse_select15 coarse_select16 coarse_select17 coarse_select18 coarse_select19 coarse_select20 coarse_select21 coarse_select22 coarse_select23 coarse_select24 coarse_select25 coarse_select26 coarse_select27 coarse_select28 coarse_select29 coarse_select30 coarse_select31 coarse_mux

* V-to-I converter and mirrors
xconverter vdd vss vrefp x follower ib_vi vi_amp
xreplica x vrefn vss replica
xsource vdd follower top sink_in mirror_cascode vss pmirror
xsink vss sink_in ib trim_on0 trim_on1 trim_on2 trim_on3 trim_on4 centre_on trim_off0 trim_off1 trim_off2 trim_off3 trim_off4 centre_off dump ib_nm nmirror

* Charge the sink gate at start-up
xstart vsw vss sink_in ib_nm sink_start

* Hold the dump node at the summing node
* An idle leg's drain then sits within about 20 mV of its level when switched
* in, so a leg steered to the sink has no swing to couple into the mirror gate.
* The node needs no bleed. With every leg on, nothing is steered from it, and
* it floats up to about 0.7 V on leakage.
xdump_follower vdd ib_nm dump vss sg13_hv_nmos w=5u l=2u  ; output cascode's 12.5 nA/um at the 4 idle units near the balance, so the source sits at the summing node

* Interpolator
xinterp ib t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 top vss interp

* Calibration sense path
xsense ib ct run_on run_off vsw vss cal_switch
xcompare vdd vsw vdd_logic vss ib ct enable_on enable_off zero_on zero_off latch_on latch_off
+ comparator_out ib_cmp comparator

* Estimate wire loads
xwire_ct ct vss cparasitic c=20f
xwire_ib ib vss cparasitic c=20f
xwire_x x vss cparasitic c=10f
xwire_top top vss cparasitic c=10f
xwire_dump dump vss cparasitic c=10f
xwire_vsw vsw vss cparasitic c=200f

.ends tintap_core
