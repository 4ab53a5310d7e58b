* Sink start-up boost
.subckt sink_start vsw vss gate cascode_bias

* The sink's mirror gate carries about 26 pF, and P2's 0.5 uA alone takes some
* 40 us to slew it at slow_cold. This block charges the gate from VSW while
* the sink carries less than about half of its final current, and is off
* with its gate at VSW once the sink passes that level.

* sense the sink current
xsense mirror gate vss vss sg13_hv_nmos w=2u l=8u  ; a sink unit's W/L, 1/32 of the sink current on 1/16 of its gate area

* mirror it onto the decision node
xdiode mirror mirror vsw vsw sg13_hv_pmos w=1u l=2u  ; short, so the mirror node follows a fast gate ramp
xcopy decide mirror vsw vsw sg13_hv_pmos w=8u l=2u  ; eight times the sensed current

* pull the decision node down with a fraction of IBIAS
xreference1 reference cascode_bias vss vss sg13_hv_nmos w=1u l=32u  ; with its twin 1/16 of the 2/8 cascode bias diode, 62 nA
xreference2 decide cascode_bias reference vss sg13_hv_nmos w=1u l=32u  ; the boost stops at 62 nA/8, half a sink unit's share

* boost the gate while the sink is low
* Its source is on VSW, so no gate in the block sees more than the rail.
xboost gate decide vsw vsw sg13_hv_pmos w=0.5u l=10u  ; about 3 uA, the gate in some 6 us; off it passes 1 pA at fast_hot

* add wire loads
xwire_decide decide vss cparasitic c=5f
xwire_mirror mirror vss cparasitic c=5f
.ends sink_start
