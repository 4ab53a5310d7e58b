* Output buffer
.subckt buffer vdd vss inp inn out ib

* mirror reference current
xdiode ib ib vdd vdd sg13_hv_pmos w=1u l=2u  ; 1 uA reference diode
xtail tail ib vdd vdd sg13_hv_pmos w=4u l=2u  ; 4 uA tail
xsource out ib vdd vdd sg13_hv_pmos w=30u l=2u  ; 30 uA second stage

* input pair, bulk on tail
xinp first inp tail tail sg13_hv_pmos w=20u l=2u  ; weak inversion, offset area
xinn mirror inn tail tail sg13_hv_pmos w=20u l=2u  ; matches its twin

* load first stage
xmirror mirror mirror vss vss sg13_hv_nmos w=2u l=1u  ; mirror diode
xfirst first mirror vss vss sg13_hv_nmos w=2u l=1u  ; mirror output

* drive output
xdrive out first vss vss sg13_hv_nmos w=30u l=1u  ; 15 times the mirror for zero offset

* compensate with nulling resistor
xcc out zero cap_cmim w=44.7u l=44.7u  ; 3 pF Miller capacitor
xrz zero first vss rppd w=1u l=25u  ; 6.5 kohm, puts the zero beyond the second pole

* add wire loads
xwfirst first vss cparasitic c=5f
xwout out vss cparasitic c=20f
.ends buffer
