Tintap output noise estimate

* Leave out KLU, which breaks .noise. rshunt gives the resistor bodies of the
* extracted cells, which are nets of their own, a DC path.
.option method=gear reltol=1e-4 rshunt=1e15

* Supply
vdd vdd 0 {vdd}

* References through their source impedance
* The sources themselves are noiseless, so reference noise is not included.
vrefp_source vrefp_source 0 dc 1.3 ac 1
rrefp vrefp_source vrefp 100
crefp vrefp 0 100p
vrefn_source vrefn_source 0 0.3
rrefn vrefn_source vrefn 100
crefn vrefn 0 100p

* Bias current with its source resistance
iref 0 ibias 1u
rref 0 ibias 10meg

* Level-shifter outputs of normal mode, each a source at 0 V or the rail level through 1 kohm
* The level shifters and the comparator are static in normal mode and carry no
* signal, so the deck leaves them out and holds their outputs.
* Trim code 16 is the code that calibration finds at tt, with the centring leg on.
.param rail={min(vdd, 2.86)}
.csparam rail={rail}
vtrim_on0 trim_on0_level 0 dc 0
vtrim_on1 trim_on1_level 0 dc 0
vtrim_on2 trim_on2_level 0 dc 0
vtrim_on3 trim_on3_level 0 dc 0
vtrim_on4 trim_on4_level 0 dc {rail}
vtrim_off0 trim_off0_level 0 dc {rail}
vtrim_off1 trim_off1_level 0 dc {rail}
vtrim_off2 trim_off2_level 0 dc {rail}
vtrim_off3 trim_off3_level 0 dc {rail}
vtrim_off4 trim_off4_level 0 dc 0
vcentre_on centre_on_level 0 dc {rail}
vcentre_off centre_off_level 0 dc 0
vrun_on run_on_level 0 dc {rail}
vrun_off run_off_level 0 dc 0
rtrim_on0 trim_on0_level trim_on0 1k
rtrim_on1 trim_on1_level trim_on1 1k
rtrim_on2 trim_on2_level trim_on2 1k
rtrim_on3 trim_on3_level trim_on3 1k
rtrim_on4 trim_on4_level trim_on4 1k
rtrim_off0 trim_off0_level trim_off0 1k
rtrim_off1 trim_off1_level trim_off1 1k
rtrim_off2 trim_off2_level trim_off2 1k
rtrim_off3 trim_off3_level trim_off3 1k
rtrim_off4 trim_off4_level trim_off4 1k
rcentre_on centre_on_level centre_on 1k
rcentre_off centre_off_level centre_off 1k
rrun_on run_on_level run_on 1k
rrun_off run_off_level run_off 1k

* Tap selects: coarse tap 16 and interpolator tap 0, which is code 512
vcoarse_on16 coarse_on16_level 0 dc {rail}
vcoarse_off16 coarse_off16_level 0 dc 0
vfine_on0 fine_on0_level 0 dc {rail}
vfine_off0 fine_off0_level 0 dc 0
vfine_on16 fine_on16_level 0 dc 0
vfine_off16 fine_off16_level 0 dc {rail}
vidle_on idle_on_level 0 dc 0
vidle_off idle_off_level 0 dc {rail}
rcoarse_on16 coarse_on16_level on16 1k
rcoarse_off16 coarse_off16_level off16 1k
rfine_on0 fine_on0_level fine_on0 1k
rfine_off0 fine_off0_level fine_off0 1k
rfine_on16 fine_on16_level fine_on16 1k
rfine_off16 fine_off16_level fine_off16 1k
ridle_on idle_on_level idle_on 1k
ridle_off idle_off_level idle_off 1k

* Bias and switch rail
xbias vdd 0 ibias ib_vi ib_buf ib_rail ib_cmp ib_nm mirror_cascode bias
xrail vdd 0 vrefp ib_rail vsw switch_rail

* Coarse string and tap switches
xstring vrefp vrefn 0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 c16 c17 c18 c19 c20 c21 c22 c23 c24 c25 c26 c27 c28 c29 c30 c31 coarse_string
xgate0 vrefn ct idle_on idle_off vsw 0 tgate
xgate1 c1 ct idle_on idle_off vsw 0 tgate
xgate2 c2 ct idle_on idle_off vsw 0 tgate
xgate3 c3 ct idle_on idle_off vsw 0 tgate
xgate4 c4 ct idle_on idle_off vsw 0 tgate
xgate5 c5 ct idle_on idle_off vsw 0 tgate
xgate6 c6 ct idle_on idle_off vsw 0 tgate
xgate7 c7 ct idle_on idle_off vsw 0 tgate
xgate8 c8 ct idle_on idle_off vsw 0 tgate
xgate9 c9 ct idle_on idle_off vsw 0 tgate
xgate10 c10 ct idle_on idle_off vsw 0 tgate
xgate11 c11 ct idle_on idle_off vsw 0 tgate
xgate12 c12 ct idle_on idle_off vsw 0 tgate
xgate13 c13 ct idle_on idle_off vsw 0 tgate
xgate14 c14 ct idle_on idle_off vsw 0 tgate
xgate15 c15 ct idle_on idle_off vsw 0 tgate
xgate16 c16 ct on16 off16 vsw 0 tgate
xgate17 c17 ct idle_on idle_off vsw 0 tgate
xgate18 c18 ct idle_on idle_off vsw 0 tgate
xgate19 c19 ct idle_on idle_off vsw 0 tgate
xgate20 c20 ct idle_on idle_off vsw 0 tgate
xgate21 c21 ct idle_on idle_off vsw 0 tgate
xgate22 c22 ct idle_on idle_off vsw 0 tgate
xgate23 c23 ct idle_on idle_off vsw 0 tgate
xgate24 c24 ct idle_on idle_off vsw 0 tgate
xgate25 c25 ct idle_on idle_off vsw 0 tgate
xgate26 c26 ct idle_on idle_off vsw 0 tgate
xgate27 c27 ct idle_on idle_off vsw 0 tgate
xgate28 c28 ct idle_on idle_off vsw 0 tgate
xgate29 c29 ct idle_on idle_off vsw 0 tgate
xgate30 c30 ct idle_on idle_off vsw 0 tgate
xgate31 c31 ct idle_on idle_off vsw 0 tgate

* V-to-I converter and mirrors
xconverter vdd 0 vrefp x follower ib_vi vi_amp
xreplica x vrefn 0 replica
xsource vdd follower top sink_in mirror_cascode 0 pmirror
* The dump port is on VSW here, not on the core's dump follower: an idle
* leg's drain reaches nothing that this deck measures.
xsink 0 sink_in ib trim_on0 trim_on1 trim_on2 trim_on3 trim_on4 centre_on trim_off0 trim_off1 trim_off2 trim_off3 trim_off4 centre_off vsw ib_nm nmirror

* Interpolator and the closed run switch
xinterp ib t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 top 0 interp
xsense ib ct run_on run_off vsw 0 cal_switch

* Fine tap switches and output buffer
xfine0 ib buffer_in fine_on0 fine_off0 vsw 0 tgate
xfine1 t1 buffer_in idle_on idle_off vsw 0 tgate
xfine2 t2 buffer_in idle_on idle_off vsw 0 tgate
xfine3 t3 buffer_in idle_on idle_off vsw 0 tgate
xfine4 t4 buffer_in idle_on idle_off vsw 0 tgate
xfine5 t5 buffer_in idle_on idle_off vsw 0 tgate
xfine6 t6 buffer_in idle_on idle_off vsw 0 tgate
xfine7 t7 buffer_in idle_on idle_off vsw 0 tgate
xfine8 t8 buffer_in idle_on idle_off vsw 0 tgate
xfine9 t9 buffer_in idle_on idle_off vsw 0 tgate
xfine10 t10 buffer_in idle_on idle_off vsw 0 tgate
xfine11 t11 buffer_in idle_on idle_off vsw 0 tgate
xfine12 t12 buffer_in idle_on idle_off vsw 0 tgate
xfine13 t13 buffer_in idle_on idle_off vsw 0 tgate
xfine14 t14 buffer_in idle_on idle_off vsw 0 tgate
xfine15 t15 buffer_in idle_on idle_off vsw 0 tgate
xfine16 t16 buffer_in fine_on16 fine_off16 vsw 0 tgate
xfine17 t17 buffer_in idle_on idle_off vsw 0 tgate
xfine18 t18 buffer_in idle_on idle_off vsw 0 tgate
xfine19 t19 buffer_in idle_on idle_off vsw 0 tgate
xfine20 t20 buffer_in idle_on idle_off vsw 0 tgate
xfine21 t21 buffer_in idle_on idle_off vsw 0 tgate
xfine22 t22 buffer_in idle_on idle_off vsw 0 tgate
xfine23 t23 buffer_in idle_on idle_off vsw 0 tgate
xfine24 t24 buffer_in idle_on idle_off vsw 0 tgate
xfine25 t25 buffer_in idle_on idle_off vsw 0 tgate
xfine26 t26 buffer_in idle_on idle_off vsw 0 tgate
xfine27 t27 buffer_in idle_on idle_off vsw 0 tgate
xfine28 t28 buffer_in idle_on idle_off vsw 0 tgate
xfine29 t29 buffer_in idle_on idle_off vsw 0 tgate
xfine30 t30 buffer_in idle_on idle_off vsw 0 tgate
xfine31 t31 buffer_in idle_on idle_off vsw 0 tgate
xbuffer vdd 0 buffer_in vout vout ib_buf buffer

* Estimate wire loads
xwire_ct ct 0 cparasitic c=20f
xwire_ib ib 0 cparasitic c=20f
xwire_x x 0 cparasitic c=10f
xwire_top top 0 cparasitic c=10f
xwire_vsw vsw 0 cparasitic c=200f
xwire_buffer_in buffer_in 0 cparasitic c=20f
xwire_vout vout 0 cparasitic c=30f

* Output load
cload vout 0 10p
rload vout 0 100k

* Resistor noise check: a coarse unit with no current, driven by a test current
xcheck_unit check 0 0 rppd w=6u l=46u
icheck 0 check dc 0 ac 1
* Read the circuit temperature for 4kT
btemperature temperature 0 v=temper

.control
set num_threads=1

* Fail on an operating point that only the transient fallback finds
optran 1 1 1 0 0 0

* Check that rppd makes thermal noise, from its output and input noise
op
let kelvin = v(temperature) + 273.15
noise v(check) icheck lin 1 1k 1k
let ohms = onoise_spectrum / inoise_spectrum
let ratio = sqrt(onoise_spectrum * inoise_spectrum / (4 * 1.380649e-23 * op1.kelvin))
echo "noise: rppd unit of $&ohms ohm at $&op1.kelvin K"
echo "resistor_noise_ratio = $&ratio"
if abs(ratio - 1) > 0.01
  echo "noise: rppd does not make its thermal noise, so the estimate would read low"
  quit 1
end

* Estimate output noise at code 512, then at code 528, where 16 interpolator
* units carry the mirror noise
foreach code 512 528
  if $code = 528
    alter vfine_on0 dc=0
    alter vfine_off0 dc=$&rail
    alter vfine_on16 dc=$&rail
    alter vfine_off16 dc=0
  end

  * Check the operating point
  op
  let follow_mv = (v(x) - v(vrefp)) * 1000
  echo "noise: code $code, VOUT $&v(vout) V, X - VREFP $&follow_mv mV"
  echo "x_follow_mv = $&follow_mv"
  if abs(follow_mv) > 5
    echo "noise: X is off VREFP, so the V-to-I loop is not in its working state"
    quit 1
  end

  * Take the total from 0.1 Hz to 10 MHz, then spot densities at 10 Hz, 1 kHz
  * and 100 kHz, which are points 20, 40 and 60 of the spectrum plot before it
  * Each device's own total over this band comes out far above the whole
  * total, so only the narrow band below lists them.
  noise v(vout) vrefp_source dec 10 0.1 10meg 1
  let total = onoise_total * 1e6
  echo "rms_uv = $&total"
  setplot previous
  wrdata spectrum_{$code}.txt onoise_spectrum
  let density = onoise_spectrum * 1e9
  let spot10 = density[20]
  let spot1k = density[40]
  let spot100k = density[60]
  let low = frequency[20]
  let middle = frequency[40]
  let high = frequency[60]
  echo "noise: code $code, spot frequencies $&low, $&middle and $&high Hz"
  echo "density_10_nv = $&spot10"
  echo "density_1k_nv = $&spot1k"
  echo "density_100k_nv = $&spot100k"

  * Take the total in the front end's band, 0.1 Hz to 1 kHz, with each device's share
  noise v(vout) vrefp_source dec 10 0.1 1k 1
  let total = onoise_total * 1e6
  echo "band_rms_uv = $&total"
  print all > contributions_band_{$code}.txt
end
.endc
.end
