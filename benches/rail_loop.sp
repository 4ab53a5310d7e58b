Switch rail loop gain
* The rail regulates from its dropout point up to 3.6 V. The deck finds the
* dropout point, then opens the loop just above it, at 3.3 V and at 3.6 V,
* whatever the corner's own supply (rail_top_v uses {vdd} only to bound it).
.param rail_top_v = {max(vdd, 3.6)}

* supplies
vsupply vdd 0 {rail_top_v}
vlogic vdd_logic 0 {vdd_logic}

* feed the bias block
ireference 0 ibias 1u
rreference ibias 0 10meg
xbias vdd 0 ibias ib_vi ib_buf ib_rail ib_cmp ib_nm vcas bias

* load the unused bias outputs
xspare_vi ib_vi ib_vi vdd vdd sg13_hv_pmos w=4u l=8u
xspare_buf ib_buf ib_buf vdd vdd sg13_hv_pmos w=4u l=8u
xspare_cmp ib_cmp ib_cmp vdd vdd sg13_hv_pmos w=4u l=8u
xspare_nm ib_nm ib_nm 0 0 sg13_hv_nmos w=2u l=8u

* reference through source impedance, AC drive here
vreference source 0 dc 1.3 ac 1
rreference_series source vrefp 100
creference vrefp 0 100p

* regulator
xrail vdd 0 vrefp ib_rail vsw switch_rail

* load with 8 real level shifters and tgates
* Four inputs sit high and four low.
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

* lump the rest of the product's rail load
* The product has 74 level shifters (10 in the core, 32 in each multiplexer)
* and 65 tgates. Each shifter loads VSW with 37 fF (its 30 fF output capacitor
* through the conducting PMOS), each tgate with 3.5 fF, the idle comparator
* with 63 fF, and the core's wire with 200 fF:
* 66 x 37 + 57 x 3.5 + 63 + 200 fF = 2.90 pF.
xrest vsw 0 cparasitic c=2.90p

* start the divider near its regulated state
* Without this the first Newton step finds a singular matrix at a divider tap.
.nodeset v(vsw)=2.86 v(xrail.hold)=2.34 v(xrail.cascode)=2.08 v(xrail.fb)=1.3 v(xrail.gate)=2.6

.option method=gear reltol=1e-4

.control
set num_threads=1

* open the loop at the top of the range
* The loop is internal to the cell, so it is found from the reference drive.
* With a differential error amplifier, T = v(fb)/(v(vrefp) - v(fb)); a scratch
* copy with a voltage probe at the amplifier input agreed within 1 degree.
op
let supply_top = v(vdd)
let rail_top = v(vsw)
set supply_top_text = "$&supply_top"
set rail_top_text = "$&rail_top"
ac dec 20 1 100meg
let loop = v(xrail.fb)/(v(vrefp)-v(xrail.fb))
let gain_db = vdb(loop)
let margin = 180+cph(loop)*180/pi
meas ac unity_top when gain_db=0 fall=1
meas ac margin_top find margin at=unity_top
let gain_top = gain_db[0]
echo "rail_vdd_v = $supply_top_text"
echo "rail_vsw_v = $rail_top_text"
echo "rail_dc_gain_db = $&gain_top"
echo "unity_gain_hz = $&unity_top"
echo "phase_margin_deg = $&margin_top"

* find the dropout point
* It is the lowest supply where VSW comes within 2 mV of its value at the top.
dc vsupply 2.7 3.6 0.005
let top = v(vsw)[length(v(vsw))-1]
let margin_to_top = v(vsw) - top + 2m
meas dc dropout_v when margin_to_top=0 rise=1
let low_supply = dropout_v + 0.02
set low_text = "$&low_supply"
echo "rail_dropout_vdd_v = $&dropout_v"

* open the loop at 3.3 V
alter vsupply dc = 3.3
op
let supply_mid = v(vdd)
let rail_mid = v(vsw)
set supply_mid_text = "$&supply_mid"
set rail_mid_text = "$&rail_mid"
ac dec 20 1 100meg
let loop = v(xrail.fb)/(v(vrefp)-v(xrail.fb))
let gain_db = vdb(loop)
let margin = 180+cph(loop)*180/pi
meas ac unity_mid when gain_db=0 fall=1
meas ac margin_mid find margin at=unity_mid
let gain_mid = gain_db[0]
echo "rail_vdd_v = $supply_mid_text"
echo "rail_vsw_v = $rail_mid_text"
echo "rail_dc_gain_db = $&gain_mid"
echo "unity_gain_hz = $&unity_mid"
echo "phase_margin_deg = $&margin_mid"

* open the loop just above dropout
alter vsupply dc = $low_text
op
let supply_low = v(vdd)
let rail_low = v(vsw)
set supply_low_text = "$&supply_low"
set rail_low_text = "$&rail_low"
ac dec 20 1 100meg
let loop = v(xrail.fb)/(v(vrefp)-v(xrail.fb))
let gain_db = vdb(loop)
let margin = 180+cph(loop)*180/pi
meas ac unity_low when gain_db=0 fall=1
meas ac margin_low find margin at=unity_low
let gain_low = gain_db[0]
echo "rail_vdd_v = $supply_low_text"
echo "rail_vsw_v = $rail_low_text"
echo "rail_dc_gain_db = $&gain_low"
echo "unity_gain_hz = $&unity_low"
echo "phase_margin_deg = $&margin_low"

rusage time
.endc
.end
