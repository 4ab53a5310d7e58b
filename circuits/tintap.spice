* Tintap DAC

.subckt tintap vdd vdd_logic vss vrefp vrefn ibias vout comparator_out
+ trim0 trim1 trim2 trim3 trim4 centre run bias_enable auto_zero latch
+ coarse_select0 coarse_select1 coarse_select2 coarse_select3 coarse_select4 coarse_select5 coarse_select6 coarse_select7 coarse_select8 coarse_select9 coarse_select10 coarse_select11 coarse_select12 coarse_select13 coarse_select14 coarse_select15 coarse_select16 coarse_select17 coarse_select18 coarse_select19 coarse_select20 coarse_select21 coarse_select22 coarse_select23 coarse_select24 coarse_select25 coarse_select26 coarse_select27 coarse_select28 coarse_select29 coarse_select30 coarse_select31
+ fine_select0 fine_select1 fine_select2 fine_select3 fine_select4 fine_select5 fine_select6 fine_select7 fine_select8 fine_select9 fine_select10 fine_select11 fine_select12 fine_select13 fine_select14 fine_select15 fine_select16 fine_select17 fine_select18 fine_select19 fine_select20 fine_select21 fine_select22 fine_select23 fine_select24 fine_select25 fine_select26 fine_select27 fine_select28 fine_select29 fine_select30 fine_select31

* Core
xcore vdd vdd_logic vss vrefp vrefn ibias vsw ib_buf comparator_out ib t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+ trim0 trim1 trim2 trim3 trim4 centre run bias_enable auto_zero latch
+ coarse_select0 coarse_select1 coarse_select2 coarse_select3 coarse_select4 coarse_select5 coarse_select6 coarse_select7 coarse_select8 coarse_select9 coarse_select10 coarse_select11 coarse_select12 coarse_select13 coarse_select14 coarse_select15 coarse_select16 coarse_select17 coarse_select18 coarse_select19 coarse_select20 coarse_select21 coarse_select22 coarse_select23 coarse_select24 coarse_select25 coarse_select26 coarse_select27 coarse_select28 coarse_select29 coarse_select30 coarse_select31 tintap_core

* Fine tap selection and output buffer
xfine vss vdd_logic vsw buffer_in ib t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+ fine_select0 fine_select1 fine_select2 fine_select3 fine_select4 fine_select5 fine_select6 fine_select7 fine_select8 fine_select9 fine_select10 fine_select11 fine_select12 fine_select13 fine_select14 fine_select15 fine_select16 fine_select17 fine_select18 fine_select19 fine_select20 fine_select21 fine_select22 fine_select23 fine_select24 fine_select25 fine_select26 fine_select27 fine_select28 fine_select29 fine_select30 fine_select31 fine_mux
xbuffer vdd vss buffer_in vout vout ib_buf buffer

* Estimate wire loads
xwire_buffer_in buffer_in vss cparasitic c=20f
xwire_vout vout vss cparasitic c=30f

.ends tintap
