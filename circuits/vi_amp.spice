* V-to-I amplifier
.subckt vi_core vdd vss vrefp x out ib

* Mirror the reference
xrref vdd sref vss rppd w=1u l=387u  ; 100 kohm, 0.1 V like the loads
xpref vbp vbp sref vdd sg13_hv_pmos w=8u l=16u  ; 1 uA diode, strong inversion for mirror match
xrpc vbp ib vss rppd w=1u l=387u  ; 100 kohm, with the 8/16 load cascodes leaves 0.25 V of output swing at 2.7 V, -40 C

* Feed the tail
xrtail vdd stail vss rppd w=1u l=387u  ; 100 kohm
xptail tail vbp stail vdd sg13_hv_pmos w=8u l=16u  ; 1 uA

* Compare x with vrefp
xpin1 fold2 x tail tail sg13_hv_pmos w=40u l=16u  ; feedback input on the output side
xpin2 fold1 vrefp tail tail sg13_hv_pmos w=40u l=16u  ; 640 um2 for offset, moderate inversion

* Bias the nmos side
xrpnb vdd spnb vss rppd w=1u l=775u  ; 200 kohm, 0.1 V
xpnb vbnc vbp spnb vdd sg13_hv_pmos w=4u l=16u  ; 0.5 uA, charges the sink gates fast
xrnc vbnc vbn vss rppd w=1u l=1160u  ; 300 kohm, 0.15 V above the sink gate
xnb vbn vbn snb vss sg13_hv_nmos w=4u l=8u  ; two thirds of a sink at the same density
xrnb snb vss vss rppd w=1u l=3100u  ; 800 kohm, same 0.4 V as the sinks

* Sink the folding branches
xns1 fold1 vbn sink1 vss sg13_hv_nmos w=6u l=8u  ; 0.75 uA, short for a fast start
xns2 fold2 vbn sink2 vss sg13_hv_nmos w=6u l=8u  ; 0.75 uA, short for a fast start
xrns1 sink1 vss vss rppd w=1u l=2065u  ; 533 kohm, 0.4 V, cuts the sink gm that turns mismatch into offset
xrns2 sink2 vss vss rppd w=1u l=2065u  ; 533 kohm, 0.4 V, cuts the sink gm that turns mismatch into offset

* Cascode the folding nodes
xnc1 mirror vbnc fold1 vss sg13_hv_nmos w=4u l=2u  ; wide, low vgs for sink headroom
xnc2 out vbnc fold2 vss sg13_hv_nmos w=4u l=2u  ; wide, low vgs for sink headroom

* Load with a cascoded mirror
xrl1 vdd sl1 vss rppd w=1u l=775u  ; 200 kohm, 50 mV, cuts the load gm
xrl2 vdd sl2 vss rppd w=1u l=775u  ; 200 kohm, 50 mV, cuts the load gm
xpl1 load1 mirror sl1 vdd sg13_hv_pmos w=4u l=16u  ; 0.25 uA, half the reference density
xpl2 load2 mirror sl2 vdd sg13_hv_pmos w=4u l=16u  ; 0.25 uA, half the reference density
xpc1 mirror ib load1 load1 sg13_hv_pmos w=8u l=16u  ; body to source, wide for a high pole at load1
xpc2 out ib load2 load2 sg13_hv_pmos w=8u l=16u  ; body to source, wide for a high pole at load2

* Clamp the output at start-up
* Lifts out to about 1.3 V within 3 us of a supply step, so that the loop starts within 9.3 us.
* In the working state its gate is about 0.5 V above out, below threshold, and it passes pA.
* A higher gate starts faster but passes 9 nA, 1.7 mV of offset, at fast_hot and 3.6 V.
xpshift_source level vbp vdd vdd sg13_hv_pmos w=0.5u l=40u  ; about 60 nA, undegenerated, needs no precision
xpshift vss vrefp level level sg13_hv_pmos w=0.5u l=24u  ; vrefp plus a vsg, gate only on vrefp
xnclamp vdd level out vss sg13_hv_nmos w=2u l=2u  ; body to vss for a higher threshold

* Set the dominant pole
xcc out vss cap_cmim w=58u l=58u  ; 5 pF, 170 kHz crossover
.ends vi_core

.subckt vi_follower d g x

* Drive x from the gate
xnf d g x x sg13_hv_nmos w=20u l=1u  ; isolated, weak inversion for a low x impedance
.ends vi_follower

.subckt vi_amp vdd vss vrefp x d ib

* Join amplifier and follower
xcore vdd vss vrefp x gate ib vi_core
xfollower d gate x vi_follower

* Add wire loads
xw1 gate vss cparasitic c=5f
xw2 x vss cparasitic c=20f
.ends vi_amp
