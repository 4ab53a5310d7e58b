* Switch rail regulator
.subckt switch_rail vdd vss vrefp ib vsw

* pass device
xpass vsw gate vdd vdd sg13_hv_pmos w=10u l=0.5u  ; weak inversion at 1 uA, strong enough in dropout

* error amplifier
* The tail is pin ib itself, so the bias mirror output sets the tail current and
* the gate can never fall below the tail (about 0.4 V), which keeps the pass
* device under 3.3 V gate-source at VDD = 3.6 V.
xinref gate vrefp ib vss sg13_hv_nmos w=2u l=4u  ; long, low gm for a slow first stage
xinfb mirror fb ib vss sg13_hv_nmos w=2u l=4u  ; matches its twin
xloadfb mirror mirror vdd vdd sg13_hv_pmos w=2u l=4u  ; mirror diode
xloadref gate mirror vdd vdd sg13_hv_pmos w=2u l=4u  ; mirror output

* compensate across pass device
xcc vsw zero cap_cmim w=56.6u l=56.6u  ; 4.8 pF Miller capacitor, half the output capacitor
xrz zero gate vss rppd w=1u l=190u  ; 50 kohm, about 1/gm of the pass device

* hold rail charge
xcout vsw vss cap_cmim w=80u l=80u  ; 9.6 pF absorbs switching charge

* divide rail by 2.4
xrtop1 vsw top1 vss rppd w=0.5u l=480u  ; 12 equal units of 250 kohm, 7 over 5
xrtop2 top1 top2 vss rppd w=0.5u l=480u
xrtop3 top2 top3 vss rppd w=0.5u l=480u
xrtop4 top3 top4 vss rppd w=0.5u l=480u
xrtop5 top4 top5 vss rppd w=0.5u l=480u
xrtop6 top5 top6 vss rppd w=0.5u l=480u
xrtop7 top6 fb vss rppd w=0.5u l=480u
xrbot1 fb bot1 vss rppd w=0.5u l=480u
xrbot2 bot1 bot2 vss rppd w=0.5u l=480u
xrbot3 bot2 bot3 vss rppd w=0.5u l=480u
xrbot4 bot3 bot4 vss rppd w=0.5u l=480u
xrbot5 bot4 vss vss rppd w=0.5u l=480u

* add wire loads
xwgate gate vss cparasitic c=5f
xwfb fb vss cparasitic c=5f
.ends switch_rail
