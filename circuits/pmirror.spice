* Source mirror
.subckt pmirror vdd d0 o1 o2 vcas vss

* Degenerate the sources
* Each 400 kohm source resistor (w=1u, 1550 um in all) is 16 series units of
* 96.875 um, so that it can be drawn as straight strips interdigitated with the
* other two; the total length and width are unchanged.
* source resistor of P0, 16 units from vdd to s0
xrs0_1 vdd r0_1 vss rppd w=1u l=96.875u  ; 1/16 of 400 kohm, gm*Rs about 3, 0.2 V drop in all
xrs0_2 r0_1 r0_2 vss rppd w=1u l=96.875u  ; unit
xrs0_3 r0_2 r0_3 vss rppd w=1u l=96.875u  ; unit
xrs0_4 r0_3 r0_4 vss rppd w=1u l=96.875u  ; unit
xrs0_5 r0_4 r0_5 vss rppd w=1u l=96.875u  ; unit
xrs0_6 r0_5 r0_6 vss rppd w=1u l=96.875u  ; unit
xrs0_7 r0_6 r0_7 vss rppd w=1u l=96.875u  ; unit
xrs0_8 r0_7 r0_8 vss rppd w=1u l=96.875u  ; unit
xrs0_9 r0_8 r0_9 vss rppd w=1u l=96.875u  ; unit
xrs0_10 r0_9 r0_10 vss rppd w=1u l=96.875u  ; unit
xrs0_11 r0_10 r0_11 vss rppd w=1u l=96.875u  ; unit
xrs0_12 r0_11 r0_12 vss rppd w=1u l=96.875u  ; unit
xrs0_13 r0_12 r0_13 vss rppd w=1u l=96.875u  ; unit
xrs0_14 r0_13 r0_14 vss rppd w=1u l=96.875u  ; unit
xrs0_15 r0_14 r0_15 vss rppd w=1u l=96.875u  ; unit
xrs0_16 r0_15 s0 vss rppd w=1u l=96.875u  ; unit

* source resistor of P1, 16 units from vdd to s1
xrs1_1 vdd r1_1 vss rppd w=1u l=96.875u  ; 1/16 of 400 kohm, gm*Rs about 3, 0.2 V drop in all
xrs1_2 r1_1 r1_2 vss rppd w=1u l=96.875u  ; unit
xrs1_3 r1_2 r1_3 vss rppd w=1u l=96.875u  ; unit
xrs1_4 r1_3 r1_4 vss rppd w=1u l=96.875u  ; unit
xrs1_5 r1_4 r1_5 vss rppd w=1u l=96.875u  ; unit
xrs1_6 r1_5 r1_6 vss rppd w=1u l=96.875u  ; unit
xrs1_7 r1_6 r1_7 vss rppd w=1u l=96.875u  ; unit
xrs1_8 r1_7 r1_8 vss rppd w=1u l=96.875u  ; unit
xrs1_9 r1_8 r1_9 vss rppd w=1u l=96.875u  ; unit
xrs1_10 r1_9 r1_10 vss rppd w=1u l=96.875u  ; unit
xrs1_11 r1_10 r1_11 vss rppd w=1u l=96.875u  ; unit
xrs1_12 r1_11 r1_12 vss rppd w=1u l=96.875u  ; unit
xrs1_13 r1_12 r1_13 vss rppd w=1u l=96.875u  ; unit
xrs1_14 r1_13 r1_14 vss rppd w=1u l=96.875u  ; unit
xrs1_15 r1_14 r1_15 vss rppd w=1u l=96.875u  ; unit
xrs1_16 r1_15 s1 vss rppd w=1u l=96.875u  ; unit

* source resistor of P2, 16 units from vdd to s2
xrs2_1 vdd r2_1 vss rppd w=1u l=96.875u  ; 1/16 of 400 kohm, gm*Rs about 3, 0.2 V drop in all
xrs2_2 r2_1 r2_2 vss rppd w=1u l=96.875u  ; unit
xrs2_3 r2_2 r2_3 vss rppd w=1u l=96.875u  ; unit
xrs2_4 r2_3 r2_4 vss rppd w=1u l=96.875u  ; unit
xrs2_5 r2_4 r2_5 vss rppd w=1u l=96.875u  ; unit
xrs2_6 r2_5 r2_6 vss rppd w=1u l=96.875u  ; unit
xrs2_7 r2_6 r2_7 vss rppd w=1u l=96.875u  ; unit
xrs2_8 r2_7 r2_8 vss rppd w=1u l=96.875u  ; unit
xrs2_9 r2_8 r2_9 vss rppd w=1u l=96.875u  ; unit
xrs2_10 r2_9 r2_10 vss rppd w=1u l=96.875u  ; unit
xrs2_11 r2_10 r2_11 vss rppd w=1u l=96.875u  ; unit
xrs2_12 r2_11 r2_12 vss rppd w=1u l=96.875u  ; unit
xrs2_13 r2_12 r2_13 vss rppd w=1u l=96.875u  ; unit
xrs2_14 r2_13 r2_14 vss rppd w=1u l=96.875u  ; unit
xrs2_15 r2_14 r2_15 vss rppd w=1u l=96.875u  ; unit
xrs2_16 r2_15 s2 vss rppd w=1u l=96.875u  ; unit

* Mirror P0 into P1 and P2
xp0 c0 d0 s0 vdd sg13_hv_pmos w=34u l=17u  ; moderate inversion, 578 um2 for 0.3% at 3 sigma, drawn as 4 fingers of 8.5u
xp1 c1 d0 s1 vdd sg13_hv_pmos w=34u l=17u  ; moderate inversion, 578 um2 for 0.3% at 3 sigma, drawn as 4 fingers of 8.5u
xp2 c2 d0 s2 vdd sg13_hv_pmos w=34u l=17u  ; moderate inversion, 578 um2 for 0.3% at 3 sigma, drawn as 4 fingers of 8.5u

* Cascode the drains
xpc0 d0 vcas c0 c0 sg13_hv_pmos w=20u l=4u  ; wide swing, body to source
xpc1 o1 vcas c1 c1 sg13_hv_pmos w=20u l=4u  ; wide swing, body to source
xpc2 o2 vcas c2 c2 sg13_hv_pmos w=20u l=4u  ; wide swing, body to source
.ends pmirror
