* Bias generator
.subckt bias vdd vss ibias ib_vi ib_buf ib_rail ib_cmp ib_nm vcas

* Take the input current
xnd ibias ibias vss vss sg13_hv_nmos w=4u l=8u  ; 1 uA, strong inversion for mirror match

* Sink the block references
xnvi ib_vi ibias vss vss sg13_hv_nmos w=4u l=8u  ; 1 uA
xnbuf ib_buf ibias vss vss sg13_hv_nmos w=4u l=8u  ; 1 uA
xnrail ib_rail ibias vss vss sg13_hv_nmos w=2u l=8u  ; 0.5 uA, the rail's own tail resistor carries the rest
xncmp ib_cmp ibias vss vss sg13_hv_nmos w=4u l=8u  ; 1 uA

* Source the sink reference
xnpd pdiode ibias vss vss sg13_hv_nmos w=4u l=8u  ; 1 uA
xpd pdiode pdiode vdd vdd sg13_hv_pmos w=4u l=8u  ; 1 uA diode
xpnm ib_nm pdiode vdd vdd sg13_hv_pmos w=4u l=8u  ; 1 uA

* Copy P0 for the mirror cascode bias
xrsb vdd sb vss rppd w=1u l=1550u  ; same 400 kohm as the mirror source resistor
xpb cb cb sb vdd sg13_hv_pmos w=17u l=8.5u  ; P0 density at 0.5 uA
xrcb cb vcas vss rppd w=1u l=1160u  ; 300 kohm, about 0.25 V across P0
xncas vcas ibias vss vss sg13_hv_nmos w=2u l=8u  ; 0.5 uA

* Add wire loads
xw1 ibias vss cparasitic c=10f
xw2 vcas vss cparasitic c=20f
.ends bias
