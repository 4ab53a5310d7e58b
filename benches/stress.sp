Gate stress while switching
* supplies and bias
vsupply vdd 0 {vdd}
vlogic vdd_logic 0 {vdd_logic}
ireference 0 biasgate 1u
rreference biasgate 0 10meg
xbiasdiode biasgate biasgate 0 0 sg13_hv_nmos w=2u l=2u
xbiasrail ibrail biasgate 0 0 sg13_hv_nmos w=2u l=2u
xbiasbuffer ibbuffer biasgate 0 0 sg13_hv_nmos w=2u l=2u

* reference through source impedance
vreference refsource 0 1.3
rreference_series refsource vrefp 100
creference vrefp 0 100p

* switch rail
xrail vdd 0 vrefp ibrail vsw switch_rail
xrest vsw 0 cparasitic c=0.5p  ; other level shifters on the rail

* level shifter and tgate, toggled from logic
vtoggle toggle 0 pulse(0 {vdd_logic} 0.5u 5n 5n 1u 2u)
rtoggle toggle shift_in 1k
xshift shift_in select selectb vdd_logic vsw 0 level_shifter
xswitch tap common select selectb vsw 0 tgate
vtap tap 0 0.3
rcommon common far 100k
vfar far 0 1.3
ccommon common 0 0.2p

* buffer slewing full scale
vstep stepsource 0 pulse(0.3 1.3 1u 5n 5n 3u 6u)
rstep stepsource buffer_in 1k
xbuffer vdd 0 buffer_in buffer_out buffer_out ibbuffer buffer
cload buffer_out 0 10p
rload buffer_out 0 100k

* comparator latch, auto-zeroed and deciding every 2 us
xbiascomparator ibcomparator biasgate 0 0 sg13_hv_nmos w=2u l=2u
vcompare_inn inn 0 0.8
vcompare_inp inp_source 0 pulse(0.795 0.805 0 5n 5n 2u 4u)
rcompare_inp inp_source inp 8k
venable enable_in 0 {vdd_logic}
vzero zero_source 0 pulse(0 {vdd_logic} 0.2u 5n 5n 0.5u 2u)
rzero zero_source zero_in 1k
vlatch latch_source 0 pulse(0 {vdd_logic} 1.2u 5n 5n 0.6u 2u)
rlatch latch_source latch_in 1k
xshift_enable enable_in en enb vdd_logic vsw 0 level_shifter
xshift_zero zero_in az azb vdd_logic vsw 0 level_shifter
xshift_latch latch_in latch latchb vdd_logic vsw 0 level_shifter
xcomparator vdd vsw vdd_logic 0 inp inn en enb az azb latch latchb compare_out ibcomparator comparator

.option method=gear reltol=1e-4

.control
set num_threads=1
echo "stress transient, 7 us"
tran 2n 7u
let supply = v(vdd)[0]
echo "supply at $&supply V"

* Each entry is a gate against a source or drain of one device; the worst
* over time and over the list is the block's figure.
echo "level_shifter"
let worst = 0
foreach pair v(shift_in) v(shift_in)-v(vdd_logic) v(shift_in)-v(xshift.inb) v(shift_in)-v(selectb) v(xshift.inb) v(xshift.inb)-v(select) v(selectb)-v(vsw) v(selectb)-v(select) v(select)-v(vsw) v(select)-v(selectb)
  let term = vecmax(abs($pair))
  echo "$pair $&term"
  let worst = (worst+term+abs(worst-term))/2
end
echo "max_gate_v = $&worst"

echo "tgate"
let worst = 0
foreach pair v(select)-v(tap) v(select)-v(common) v(selectb)-v(tap) v(selectb)-v(common)
  let term = vecmax(abs($pair))
  echo "$pair $&term"
  let worst = (worst+term+abs(worst-term))/2
end
echo "max_gate_v = $&worst"

echo "buffer"
let worst = 0
foreach pair v(ibbuffer)-v(vdd) v(ibbuffer)-v(xbuffer.tail) v(ibbuffer)-v(buffer_out) v(buffer_in)-v(xbuffer.tail) v(buffer_in)-v(xbuffer.first) v(buffer_out)-v(xbuffer.tail) v(buffer_out)-v(xbuffer.mirror) v(xbuffer.mirror) v(xbuffer.mirror)-v(xbuffer.first) v(xbuffer.first) v(xbuffer.first)-v(buffer_out)
  let term = vecmax(abs($pair))
  echo "$pair $&term"
  let worst = (worst+term+abs(worst-term))/2
end
echo "max_gate_v = $&worst"

echo "comparator latch"
let worst = 0
foreach pair v(latch) v(latch)-v(xcomparator.latch_tail) v(latch)-v(vsw) v(latch)-v(xcomparator.decide_n) v(latch)-v(xcomparator.decide_p) v(latch)-v(xcomparator.stage_n) v(latch)-v(xcomparator.stage_p) v(xcomparator.sample_p)-v(xcomparator.stage_n) v(xcomparator.sample_p)-v(xcomparator.latch_tail) v(xcomparator.sample_n)-v(xcomparator.stage_p) v(xcomparator.sample_n)-v(xcomparator.latch_tail) v(xcomparator.decide_p)-v(xcomparator.decide_n) v(xcomparator.decide_p)-v(xcomparator.stage_n) v(xcomparator.decide_n)-v(xcomparator.stage_p) v(xcomparator.decide_p)-v(vsw) v(xcomparator.decide_n)-v(vsw)
  let term = vecmax(abs($pair))
  echo "$pair $&term"
  let worst = (worst+term+abs(worst-term))/2
end
echo "max_gate_v = $&worst"

echo "switch_rail"
let worst = 0
foreach pair v(xrail.gate)-v(vdd) v(xrail.gate)-v(vsw) v(vrefp)-v(ibrail) v(vrefp)-v(xrail.gate) v(xrail.fb)-v(ibrail) v(xrail.fb)-v(xrail.mirror) v(xrail.mirror)-v(vdd) v(xrail.mirror)-v(xrail.gate)
  let term = vecmax(abs($pair))
  echo "$pair $&term"
  let worst = (worst+term+abs(worst-term))/2
end
echo "max_gate_v = $&worst"

* report rail behaviour
let rail_low = vecmin(v(vsw))
let rail_high = vecmax(v(vsw))
echo "rail_min_v = $&rail_low"
echo "rail_max_v = $&rail_high"
.endc
.end
