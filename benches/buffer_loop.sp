Buffer loop gain
* supplies and bias
vsupply vdd 0 {vdd}
ireference 0 biasgate 1u
rreference biasgate 0 10meg
xbiasdiode biasgate biasgate 0 0 sg13_hv_nmos w=2u l=2u
xbiasout ib biasgate 0 0 sg13_hv_nmos w=2u l=2u

* input through source impedance
vinput source 0 {input_level}
rinput source inp 100
cinput inp 0 100p

* buffer in unity gain, loop broken at the output
xbuffer vdd 0 inp feedback out ib buffer
vprobe out feedback dc 0 ac {voltage_injection}
iprobe 0 out ac {1-voltage_injection}

* load
cload out 0 10p
rload out 0 100k

.param voltage_injection=1 input_level=0.8
.option method=gear reltol=1e-4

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
