Buffer loop gain

* supplies, references and bias
vsupply vdd 0 {vdd}
vlogic vdd_logic 0 {vdd_logic}
vrefp_source vrefp_source 0 1.3
rrefp vrefp_source vrefp 100
crefp vrefp 0 100p
iref 0 ibias 1u
rref 0 ibias 10meg
xbias vdd 0 ibias ib_vi ib_buf ib_rail ib_cmp ib_nm mirror_cascode bias
xrail vdd 0 vrefp ib_rail vsw switch_rail

* input through the worst tap's source impedance
* Fine tap 31 at the middle coarse tap: the 16 kohm that the string shows there
* (eight of its units), the coarse tap and run switches, then 31 units of the
* drawn interpolator, whose top unit ends on the source mirror's output.
vinput source 0 {input_level}
rinput source level 100
cinput level 0 100p
xstring1 level string1 0 rppd w=6u l=46u
xstring2 string1 string2 0 rppd w=6u l=46u
xstring3 string2 string3 0 rppd w=6u l=46u
xstring4 string3 string4 0 rppd w=6u l=46u
xstring5 string4 string5 0 rppd w=6u l=46u
xstring6 string5 string6 0 rppd w=6u l=46u
xstring7 string6 string7 0 rppd w=6u l=46u
xstring8 string7 tap 0 rppd w=6u l=46u
xcoarse tap ct vsw 0 vsw 0 tgate
xsense ib ct vsw 0 vsw 0 cal_switch
xinterp ib t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 top 0 interp

* fine switches with tap 31 selected through its level shifter
* The idle switches' gates sit on the rails, where their level shifters hold
* them, since 31 more latches would triple the operating point's time.
xshift31 vdd_logic on31 off31 vdd_logic vsw 0 level_shifter
xfine31 t31 inp on31 off31 vsw 0 tgate
xfine0 ib inp 0 vsw vsw 0 tgate
xfine1 t1 inp 0 vsw vsw 0 tgate
xfine2 t2 inp 0 vsw vsw 0 tgate
xfine3 t3 inp 0 vsw vsw 0 tgate
xfine4 t4 inp 0 vsw vsw 0 tgate
xfine5 t5 inp 0 vsw vsw 0 tgate
xfine6 t6 inp 0 vsw vsw 0 tgate
xfine7 t7 inp 0 vsw vsw 0 tgate
xfine8 t8 inp 0 vsw vsw 0 tgate
xfine9 t9 inp 0 vsw vsw 0 tgate
xfine10 t10 inp 0 vsw vsw 0 tgate
xfine11 t11 inp 0 vsw vsw 0 tgate
xfine12 t12 inp 0 vsw vsw 0 tgate
xfine13 t13 inp 0 vsw vsw 0 tgate
xfine14 t14 inp 0 vsw vsw 0 tgate
xfine15 t15 inp 0 vsw vsw 0 tgate
xfine16 t16 inp 0 vsw vsw 0 tgate
xfine17 t17 inp 0 vsw vsw 0 tgate
xfine18 t18 inp 0 vsw vsw 0 tgate
xfine19 t19 inp 0 vsw vsw 0 tgate
xfine20 t20 inp 0 vsw vsw 0 tgate
xfine21 t21 inp 0 vsw vsw 0 tgate
xfine22 t22 inp 0 vsw vsw 0 tgate
xfine23 t23 inp 0 vsw vsw 0 tgate
xfine24 t24 inp 0 vsw vsw 0 tgate
xfine25 t25 inp 0 vsw vsw 0 tgate
xfine26 t26 inp 0 vsw vsw 0 tgate
xfine27 t27 inp 0 vsw vsw 0 tgate
xfine28 t28 inp 0 vsw vsw 0 tgate
xfine29 t29 inp 0 vsw vsw 0 tgate
xfine30 t30 inp 0 vsw vsw 0 tgate

* buffer in unity gain, loop broken at the output
xbuffer vdd 0 inp feedback out ib_buf buffer
vprobe out feedback dc 0 ac {voltage_injection}
iprobe 0 out ac {1-voltage_injection}

* load
cload out 0 10p
rload out 0 100k

* estimate wire loads
xwire_ct ct 0 cparasitic c=20f
xwire_ib ib 0 cparasitic c=20f
xwire_top top 0 cparasitic c=10f
xwire_vsw vsw 0 cparasitic c=200f
xwire_inp inp 0 cparasitic c=20f
xwire_out out 0 cparasitic c=30f

.param voltage_injection=1 input_level=0.8
* The extracted interpolator ties each resistor body to the rest by
* capacitors only, so DC needs rshunt.
.option method=gear reltol=1e-4 rshunt=1e15

.control
set num_threads=1

* Tian's method: run 1 injects voltage, run 2 injects current, then
* T = -1/(1 - 1/(2*(I1*V2 - V1*I2) + V1 + I2)). Each input is written out
* because a failed meas inside a loop keeps its old value.

* measure at 0.3 V input
echo "buffer loop at 0.3 V input"
alterparam input_level=0.3
alterparam voltage_injection=1
reset
ac dec 20 10 100meg
let volt1 = v(out)
let curr1 = i(vprobe)
alterparam voltage_injection=0
reset
ac dec 20 10 100meg
let loop = -1/(1-1/(2*(ac1.curr1*v(out)-ac1.volt1*i(vprobe))+ac1.volt1+i(vprobe)))
let gain_db = vdb(loop)
let margin = 180+cph(loop)*180/pi
meas ac unity_low when gain_db=0 fall=1
meas ac margin_low find margin at=unity_low
echo "phase_margin_deg = $&margin_low"
echo "unity_gain_hz = $&unity_low"

* measure at 0.8 V input
echo "buffer loop at 0.8 V input"
alterparam input_level=0.8
alterparam voltage_injection=1
reset
ac dec 20 10 100meg
let volt1 = v(out)
let curr1 = i(vprobe)
alterparam voltage_injection=0
reset
ac dec 20 10 100meg
let loop = -1/(1-1/(2*(ac3.curr1*v(out)-ac3.volt1*i(vprobe))+ac3.volt1+i(vprobe)))
let gain_db = vdb(loop)
let margin = 180+cph(loop)*180/pi
meas ac unity_middle when gain_db=0 fall=1
meas ac margin_middle find margin at=unity_middle
echo "phase_margin_deg = $&margin_middle"
echo "unity_gain_hz = $&unity_middle"

* measure at 1.3 V input
echo "buffer loop at 1.3 V input"
alterparam input_level=1.3
alterparam voltage_injection=1
reset
ac dec 20 10 100meg
let volt1 = v(out)
let curr1 = i(vprobe)
alterparam voltage_injection=0
reset
ac dec 20 10 100meg
let loop = -1/(1-1/(2*(ac5.curr1*v(out)-ac5.volt1*i(vprobe))+ac5.volt1+i(vprobe)))
let gain_db = vdb(loop)
let margin = 180+cph(loop)*180/pi
meas ac unity_high when gain_db=0 fall=1
meas ac margin_high find margin at=unity_high
echo "phase_margin_deg = $&margin_high"
echo "unity_gain_hz = $&unity_high"
.endc
.end
