Switch rail loop gain
* The rail regulates only above about 3.2 V. Where the corner's supply is
* below 3.0 V the rail is in dropout with no loop, so this bench runs at 3.6 V.
.param rail_vdd = {vdd < 3.0 ? 3.6 : vdd}

* supplies and bias
vsupply vdd 0 {rail_vdd}
vlogic vdd_logic 0 {vdd_logic}
ireference 0 biasgate 1u
rreference biasgate 0 10meg
xbiasdiode biasgate biasgate 0 0 sg13_hv_nmos w=2u l=2u
xbiasout ib biasgate 0 0 sg13_hv_nmos w=2u l=2u

* reference through source impedance, AC drive here
vreference source 0 dc 1.3 ac 1
rreference_series source vrefp 100
creference vrefp 0 100p

* regulator
xrail vdd 0 vrefp ib vsw switch_rail

* load with 8 real level shifters and tgates
* The 67 other level shifters, their tgates and the comparator latch stand as
* one cparasitic of 0.5 pF on the rail. Four inputs sit high and four low.
vtap tap 0 0.8
xshift1 vdd_logic sel1 selb1 vdd_logic vsw 0 level_shifter
xshift2 vdd_logic sel2 selb2 vdd_logic vsw 0 level_shifter
xshift3 vdd_logic sel3 selb3 vdd_logic vsw 0 level_shifter
xshift4 vdd_logic sel4 selb4 vdd_logic vsw 0 level_shifter
xshift5 0 sel5 selb5 vdd_logic vsw 0 level_shifter
xshift6 0 sel6 selb6 vdd_logic vsw 0 level_shifter
xshift7 0 sel7 selb7 vdd_logic vsw 0 level_shifter
xshift8 0 sel8 selb8 vdd_logic vsw 0 level_shifter
xswitch1 tap common sel1 selb1 vsw 0 tgate
xswitch2 tap common sel2 selb2 vsw 0 tgate
xswitch3 tap common sel3 selb3 vsw 0 tgate
xswitch4 tap common sel4 selb4 vsw 0 tgate
xswitch5 tap common sel5 selb5 vsw 0 tgate
xswitch6 tap common sel6 selb6 vsw 0 tgate
xswitch7 tap common sel7 selb7 vsw 0 tgate
xswitch8 tap common sel8 selb8 vsw 0 tgate
xrest vsw 0 cparasitic c=0.5p
xwrail vsw 0 cparasitic c=50f

.option method=gear reltol=1e-4

.control
set num_threads=1

* The loop is internal to the cell, so it is found from the reference drive.
* With a differential error amplifier, T = v(fb)/(v(vrefp) - v(fb)) exactly,
* and nothing is opened at DC.
op
print v(vsw) v(xrail.gate) v(ib)
let supply = v(vdd)
set supply_text = "$&supply"
echo "rail loop at VDD = $supply_text"
ac dec 20 1 100meg
let loop = v(xrail.fb)/(v(vrefp)-v(xrail.fb))
let gain_db = vdb(loop)
let margin = 180+cph(loop)*180/pi
meas ac unity when gain_db=0 fall=1
meas ac phase_margin find margin at=unity
let dc_gain = gain_db[0]
echo "rail_dc_gain_db = $&dc_gain"
echo "rail_vdd_v = $supply_text"
echo "unity_gain_hz = $&unity"
echo "phase_margin_deg = $&phase_margin"
.endc
.end
