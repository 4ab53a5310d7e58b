* Source mirror
.subckt pmirror vdd d0 o1 o2 vcas vss

* Degenerate the sources
xrs0 vdd s0 vss rppd w=1u l=1550u  ; 400 kohm, gm*Rs about 3, 0.2 V drop
xrs1 vdd s1 vss rppd w=1u l=1550u  ; 400 kohm, gm*Rs about 3, 0.2 V drop
xrs2 vdd s2 vss rppd w=1u l=1550u  ; 400 kohm, gm*Rs about 3, 0.2 V drop

* Mirror P0 into P1 and P2
xp0 c0 d0 s0 vdd sg13_hv_pmos w=34u l=17u  ; moderate inversion, 578 um2 for 0.3% at 3 sigma
xp1 c1 d0 s1 vdd sg13_hv_pmos w=34u l=17u  ; moderate inversion, 578 um2 for 0.3% at 3 sigma
xp2 c2 d0 s2 vdd sg13_hv_pmos w=34u l=17u  ; moderate inversion, 578 um2 for 0.3% at 3 sigma

* Cascode the drains
xpc0 d0 vcas c0 c0 sg13_hv_pmos w=20u l=4u  ; wide swing, body to source
xpc1 o1 vcas c1 c1 sg13_hv_pmos w=20u l=4u  ; wide swing, body to source
xpc2 o2 vcas c2 c2 sg13_hv_pmos w=20u l=4u  ; wide swing, body to source

* Add wire loads
xw1 d0 vss cparasitic c=20f
xw2 o1 vss cparasitic c=10f
.ends pmirror
