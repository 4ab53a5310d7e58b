* Trimmed NMOS sink
.subckt nmirror vss in out trim0 trim1 trim2 trim3 trim4 centre trimb0 trimb1 trimb2 trimb3 trimb4 centreb dump ib

* cascode bias from ib
xbias ib ib vss vss sg13_hv_nmos w=2u l=8u  ; 160 times the cascode current density, holds N0 and N1 near 0.27 V

* diode side cascode
xcasin in ib diode vss sg13_hv_nmos w=40u l=2u  ; weak inversion, matches the output cascode

* N0 diode, 32 units
xdiode1 diode in vss vss sg13_hv_nmos w=8u l=32u  ; unit 8/32, weak inversion at 15.6 nA
xdiode2 diode in vss vss sg13_hv_nmos w=8u l=32u  ; unit
xdiode3 diode in vss vss sg13_hv_nmos w=8u l=32u  ; unit
xdiode4 diode in vss vss sg13_hv_nmos w=8u l=32u  ; unit
xdiode5 diode in vss vss sg13_hv_nmos w=8u l=32u  ; unit
xdiode6 diode in vss vss sg13_hv_nmos w=8u l=32u  ; unit
xdiode7 diode in vss vss sg13_hv_nmos w=8u l=32u  ; unit
xdiode8 diode in vss vss sg13_hv_nmos w=8u l=32u  ; unit
xdiode9 diode in vss vss sg13_hv_nmos w=8u l=32u  ; unit
xdiode10 diode in vss vss sg13_hv_nmos w=8u l=32u  ; unit
xdiode11 diode in vss vss sg13_hv_nmos w=8u l=32u  ; unit
xdiode12 diode in vss vss sg13_hv_nmos w=8u l=32u  ; unit
xdiode13 diode in vss vss sg13_hv_nmos w=8u l=32u  ; unit
xdiode14 diode in vss vss sg13_hv_nmos w=8u l=32u  ; unit
xdiode15 diode in vss vss sg13_hv_nmos w=8u l=32u  ; unit
xdiode16 diode in vss vss sg13_hv_nmos w=8u l=32u  ; unit
xdiode17 diode in vss vss sg13_hv_nmos w=8u l=32u  ; unit
xdiode18 diode in vss vss sg13_hv_nmos w=8u l=32u  ; unit
xdiode19 diode in vss vss sg13_hv_nmos w=8u l=32u  ; unit
xdiode20 diode in vss vss sg13_hv_nmos w=8u l=32u  ; unit
xdiode21 diode in vss vss sg13_hv_nmos w=8u l=32u  ; unit
xdiode22 diode in vss vss sg13_hv_nmos w=8u l=32u  ; unit
xdiode23 diode in vss vss sg13_hv_nmos w=8u l=32u  ; unit
xdiode24 diode in vss vss sg13_hv_nmos w=8u l=32u  ; unit
xdiode25 diode in vss vss sg13_hv_nmos w=8u l=32u  ; unit
xdiode26 diode in vss vss sg13_hv_nmos w=8u l=32u  ; unit
xdiode27 diode in vss vss sg13_hv_nmos w=8u l=32u  ; unit
xdiode28 diode in vss vss sg13_hv_nmos w=8u l=32u  ; unit
xdiode29 diode in vss vss sg13_hv_nmos w=8u l=32u  ; unit
xdiode30 diode in vss vss sg13_hv_nmos w=8u l=32u  ; unit
xdiode31 diode in vss vss sg13_hv_nmos w=8u l=32u  ; unit
xdiode32 diode in vss vss sg13_hv_nmos w=8u l=32u  ; unit

* output cascode
xcasout out ib sum vss sg13_hv_nmos w=40u l=2u  ; weak inversion, compliance about 4 kT/q

* N1 sink, 28 units
xsink1 sum in vss vss sg13_hv_nmos w=8u l=32u  ; unit, always on
xsink2 sum in vss vss sg13_hv_nmos w=8u l=32u  ; unit
xsink3 sum in vss vss sg13_hv_nmos w=8u l=32u  ; unit
xsink4 sum in vss vss sg13_hv_nmos w=8u l=32u  ; unit
xsink5 sum in vss vss sg13_hv_nmos w=8u l=32u  ; unit
xsink6 sum in vss vss sg13_hv_nmos w=8u l=32u  ; unit
xsink7 sum in vss vss sg13_hv_nmos w=8u l=32u  ; unit
xsink8 sum in vss vss sg13_hv_nmos w=8u l=32u  ; unit
xsink9 sum in vss vss sg13_hv_nmos w=8u l=32u  ; unit
xsink10 sum in vss vss sg13_hv_nmos w=8u l=32u  ; unit
xsink11 sum in vss vss sg13_hv_nmos w=8u l=32u  ; unit
xsink12 sum in vss vss sg13_hv_nmos w=8u l=32u  ; unit
xsink13 sum in vss vss sg13_hv_nmos w=8u l=32u  ; unit
xsink14 sum in vss vss sg13_hv_nmos w=8u l=32u  ; unit
xsink15 sum in vss vss sg13_hv_nmos w=8u l=32u  ; unit
xsink16 sum in vss vss sg13_hv_nmos w=8u l=32u  ; unit
xsink17 sum in vss vss sg13_hv_nmos w=8u l=32u  ; unit
xsink18 sum in vss vss sg13_hv_nmos w=8u l=32u  ; unit
xsink19 sum in vss vss sg13_hv_nmos w=8u l=32u  ; unit
xsink20 sum in vss vss sg13_hv_nmos w=8u l=32u  ; unit
xsink21 sum in vss vss sg13_hv_nmos w=8u l=32u  ; unit
xsink22 sum in vss vss sg13_hv_nmos w=8u l=32u  ; unit
xsink23 sum in vss vss sg13_hv_nmos w=8u l=32u  ; unit
xsink24 sum in vss vss sg13_hv_nmos w=8u l=32u  ; unit
xsink25 sum in vss vss sg13_hv_nmos w=8u l=32u  ; unit
xsink26 sum in vss vss sg13_hv_nmos w=8u l=32u  ; unit
xsink27 sum in vss vss sg13_hv_nmos w=8u l=32u  ; unit
xsink28 sum in vss vss sg13_hv_nmos w=8u l=32u  ; unit

* trim4 leg, 4 units
xtrim4_1 leg4 in vss vss sg13_hv_nmos w=8u l=32u  ; unit
xtrim4_2 leg4 in vss vss sg13_hv_nmos w=8u l=32u  ; unit
xtrim4_3 leg4 in vss vss sg13_hv_nmos w=8u l=32u  ; unit
xtrim4_4 leg4 in vss vss sg13_hv_nmos w=8u l=32u  ; unit
xswitch4 sum trim4 leg4 vss sg13_hv_nmos w=1u l=0.6u  ; steering switch in the drain, its drop only moves VDS
xdump4 dump trimb4 leg4 vss sg13_hv_nmos w=1u l=0.6u  ; steers the leg to the dump while off, so the stack's inner nodes stay biased

* trim3 leg, 2 units
xtrim3_1 leg3 in vss vss sg13_hv_nmos w=8u l=32u  ; unit
xtrim3_2 leg3 in vss vss sg13_hv_nmos w=8u l=32u  ; unit
xswitch3 sum trim3 leg3 vss sg13_hv_nmos w=1u l=0.6u  ; steering switch
xdump3 dump trimb3 leg3 vss sg13_hv_nmos w=1u l=0.6u  ; dump switch

* trim2 leg, 1 unit
xtrim2_1 leg2 in vss vss sg13_hv_nmos w=8u l=32u  ; unit
xswitch2 sum trim2 leg2 vss sg13_hv_nmos w=1u l=0.6u  ; steering switch
xdump2 dump trimb2 leg2 vss sg13_hv_nmos w=1u l=0.6u  ; dump switch

* trim1 leg, 1/2 unit as two in series
xhalf_1 half_1 in vss vss sg13_hv_nmos w=8u l=32u  ; units in series on one gate act as one unit of their summed length
xhalf_2 leghalf in half_1 vss sg13_hv_nmos w=8u l=32u  ; unit
xswitch_half sum trim1 leghalf vss sg13_hv_nmos w=1u l=0.6u  ; steering switch
xdump_half dump trimb1 leghalf vss sg13_hv_nmos w=1u l=0.6u  ; dump switch

* trim0 leg, 1/4 unit as four in series
xquarter_1 quarter_1 in vss vss sg13_hv_nmos w=8u l=32u  ; units in series on one gate act as one unit of their summed length
xquarter_2 quarter_2 in quarter_1 vss sg13_hv_nmos w=8u l=32u  ; unit
xquarter_3 quarter_3 in quarter_2 vss sg13_hv_nmos w=8u l=32u  ; unit
xquarter_4 legquarter in quarter_3 vss sg13_hv_nmos w=8u l=32u  ; unit
xswitch_quarter sum trim0 legquarter vss sg13_hv_nmos w=1u l=0.6u  ; steering switch
xdump_quarter dump trimb0 legquarter vss sg13_hv_nmos w=1u l=0.6u  ; dump switch

* centring leg, 1/8 unit as eight in series
xeighth_1 eighth_1 in vss vss sg13_hv_nmos w=8u l=32u  ; units in series on one gate act as one unit of their summed length
xeighth_2 eighth_2 in eighth_1 vss sg13_hv_nmos w=8u l=32u  ; unit
xeighth_3 eighth_3 in eighth_2 vss sg13_hv_nmos w=8u l=32u  ; unit
xeighth_4 eighth_4 in eighth_3 vss sg13_hv_nmos w=8u l=32u  ; unit
xeighth_5 eighth_5 in eighth_4 vss sg13_hv_nmos w=8u l=32u  ; unit
xeighth_6 eighth_6 in eighth_5 vss sg13_hv_nmos w=8u l=32u  ; unit
xeighth_7 eighth_7 in eighth_6 vss sg13_hv_nmos w=8u l=32u  ; unit
xeighth_8 legeighth in eighth_7 vss sg13_hv_nmos w=8u l=32u  ; unit
xswitch_eighth sum centre legeighth vss sg13_hv_nmos w=1u l=0.6u  ; steering switch
xdump_eighth dump centreb legeighth vss sg13_hv_nmos w=1u l=0.6u  ; dump switch

.ends nmirror
