* Switch rail regulator
.subckt switch_rail vdd vss vrefp ib vsw

* VSW = min(VDD, 2.2 x VREFP) = 2.86 V, so a gate on VSW stays near 3 V with
* the rail's offset, a reference at its tolerance and switching kicks.

* pass device
xpass vsw gate vdd vdd sg13_hv_pmos w=10u l=0.5u  ; weak inversion at 1 uA, strong enough in dropout

* error amplifier
* The tail is pin ib itself, so the bias mirror output sets part of the tail current.
xinref cref vrefp ib vss sg13_hv_nmos w=2u l=4u  ; long, 8 um2 for offset
xinfb cfb fb ib vss sg13_hv_nmos w=2u l=4u  ; matches its twin

* carry part of the tail without IBIAS
* The bias sink gives 0.5 uA. These resistors carry nearly as much from the
* tail, which VREFP sets, so the amplifier holds VSW at its target before
* IBIAS flows instead of leaving the pass device on.
xrtail1 ib tail1 vss rppd w=0.5u l=480u  ; 5 units of 250 kohm, 0.37 uA at the 0.46 V tail, so fast_hot stays within the former draw
xrtail2 tail1 tail2 vss rppd w=0.5u l=480u
xrtail3 tail2 tail3 vss rppd w=0.5u l=480u
xrtail4 tail3 tail4 vss rppd w=0.5u l=480u
xrtail5 tail4 vss vss rppd w=0.5u l=480u

* cascode both drains from a divider tap
* The compensation current enters at cref, which does not move with VDD, so
* the pass gate carries only a few tens of fF and follows a VDD ramp at once.
xcasref gate cascode cref vss sg13_hv_nmos w=2u l=4u  ; narrow, so its gate-source voltage exceeds the catch's
xcasfb mirror cascode cfb vss sg13_hv_nmos w=2u l=4u  ; equal drain voltage on the pair

* catch the pass gate in dropout
* In dropout the amplifier pulls the pass gate down with its whole tail. This
* follower holds the gate above cref, so the cascode stays saturated and the
* gate has little to slew when VDD passes the target.
xcatch vdd hold gate vss sg13_hv_nmos w=12u l=0.6u  ; 40 times the cascode's W/L, off in regulation

* start the loop while the taps are low
* While VSW is low the cascodes are off and nothing pulls the pass gate down.
* This device does it from VREFP, and turns off once cref passes VREFP.
xstart gate vrefp cref vss sg13_hv_nmos w=0.5u l=20u  ; weak, so a late VREFP lowers the gate slowly; off in regulation

* mirror load
xloadfb mirror mirror vdd vdd sg13_hv_pmos w=2u l=4u  ; mirror diode, long for match and gain
xloadref gate mirror vdd vdd sg13_hv_pmos w=2u l=4u  ; mirror output, lifts the pass gate with up to 1 uA

* compensate into the cascode source
xcc vsw cref cap_cmim w=40u l=40u  ; 2.4 pF

* feed VSW forward to the amplifier input
* The step at fb follows a fast VSW rise at once, so the amplifier lifts the
* pass gate before VSW passes the target on a supply ramp or a late VREFP.
xforward vsw fb cap_cmim w=26u l=26u  ; 1 pF, zero near 100 kHz below the crossover

* hold rail charge
xcout vsw vss cap_cmim w=80u l=80u  ; 9.6 pF absorbs switching charge

* divide rail by 2.2
xrtop1 vsw top1 vss rppd w=0.5u l=480u  ; 11 equal units of 250 kohm, 6 over 5, 1 uA
xrtop2 top1 hold vss rppd w=0.5u l=480u  ; hold, the catch gate, at 9/11 of VSW
xrtop3 hold cascode vss rppd w=0.5u l=480u  ; cascode gate at 8/11 of VSW
xrtop4 cascode top4 vss rppd w=0.5u l=480u
xrtop5 top4 top5 vss rppd w=0.5u l=480u
xrtop6 top5 fb vss rppd w=0.5u l=480u
xrbot1 fb bot1 vss rppd w=0.5u l=480u
xrbot2 bot1 bot2 vss rppd w=0.5u l=480u
xrbot3 bot2 bot3 vss rppd w=0.5u l=480u
xrbot4 bot3 bot4 vss rppd w=0.5u l=480u
xrbot5 bot4 vss vss rppd w=0.5u l=480u

* add wire loads
xwgate gate vss cparasitic c=5f
xwfb fb vss cparasitic c=5f
xwcref cref vss cparasitic c=5f
.ends switch_rail
