Comparator offset in the calibration sequence
* The source steps by 5 mV and feeds the sense node through nine times the
* sense resistance, so the comparator sees 0.5 mV at any resistor corner.
.param source_step = 5m

* ramp the supply from zero
* The operating point then has every device off and needs no fallback.
vsupply vdd 0 pwl(0 0 5u {vdd})
vlogic vdd_logic 0 {vdd_logic}

* feed the reference
vreference refsource 0 1.3
rreference_series refsource vrefp 100
creference vrefp 0 100p

* feed the bias block
ireference 0 ibias 1u
rreference ibias 0 10meg
xbias vdd 0 ibias ib_vi ib_buf ib_rail ib_cmp ib_nm vcas bias
vvi ib_vi vdd 0
vbuf ib_buf vdd 0
vnm ib_nm 0 0

* switch rail
xrail vdd 0 vrefp ib_rail vsw switch_rail
* lump the rest of the product's rail load
* The 70 other level shifters (37 fF each on VSW), 64 tgates (3.5 fF) and
* the core's 200 fF of wire: 3.01 pF.
xrest vsw 0 cparasitic c=3.01p

* coarse tap 16 through the string and the multiplexer
vtap tap 0 0.8
rtap tap ct 20k
cmultiplexer ct 0 0.2p

* residual current into the sense node
* The steps fall inside auto-zero, as a trim change does in the product.
vresidual residual 0 pwl(0u {0.8+source_step} 32u {0.8+source_step} 32.005u {0.8-source_step} 56u {0.8-source_step} 56.005u {0.8+source_step})
xfeed residual ib 0 rhigh w=1u l=6075u  ; nine sense resistances
cmirrors ib 0 0.5p

* sense switch and resistor
xsense ib ct run_on run_off vsw 0 cal_switch

* logic phases, 1 MHz clock
* Bias enable rises at 6 us, and each 12 us step has 2 us of auto-zero,
* 8 us of sense and 2 us of latch, as in the control logic.
venable enable_source 0 pwl(0u 0 6u 0 6.005u {vdd_logic})
vzero zero_source 0 pwl(0u 0 20u 0 20.005u {vdd_logic} 22u {vdd_logic} 22.005u 0 32u 0 32.005u {vdd_logic} 34u {vdd_logic} 34.005u 0 44u 0 44.005u {vdd_logic} 46u {vdd_logic} 46.005u 0 56u 0 56.005u {vdd_logic} 58u {vdd_logic} 58.005u 0)
vrun run_source 0 pwl(0u {vdd_logic} 22u {vdd_logic} 22.005u 0 32u 0 32.005u {vdd_logic} 34u {vdd_logic} 34.005u 0 44u 0 44.005u {vdd_logic} 46u {vdd_logic} 46.005u 0 56u 0 56.005u {vdd_logic} 58u {vdd_logic} 58.005u 0 68u 0 68.005u {vdd_logic})
vlatch latch_source 0 pwl(0u 0 30u 0 30.005u {vdd_logic} 32u {vdd_logic} 32.005u 0 42u 0 42.005u {vdd_logic} 44u {vdd_logic} 44.005u 0 54u 0 54.005u {vdd_logic} 56u {vdd_logic} 56.005u 0 66u 0 66.005u {vdd_logic} 68u {vdd_logic} 68.005u 0)
renable enable_source enable_in 1k
rzero zero_source zero_in 1k
rrun run_source run_in 1k
rlatch latch_source latch_in 1k

* level shifters and comparator
xshift_run run_in run_on run_off vdd_logic vsw 0 level_shifter
xshift_enable enable_in enable_on enable_off vdd_logic vsw 0 level_shifter
xshift_zero zero_in zero_on zero_off vdd_logic vsw 0 level_shifter
xshift_latch latch_in latch_on latch_off vdd_logic vsw 0 level_shifter
xcomparator vdd vsw vdd_logic 0 ib ct enable_on enable_off zero_on zero_off latch_on latch_off compare_out ib_cmp comparator
xlogic_load compare_out 0 cparasitic c=5f

.option method=gear reltol=1e-4

.control
set num_threads=1
save v(compare_out) v(ib) v(ct) v(vsw) v(vdd_logic) v(xcomparator.gain_p) v(xcomparator.gain_n)

* Run four decisions
echo "comparator offset: 4 decisions of +0.5, -0.5, -0.5 and +0.5 mV"
tran 2n 68.5u
echo "progress: transient done"

* Read each decision at its clock edge
meas tran logic_supply find v(vdd_logic) at=6u
let threshold = logic_supply/2
let wrong = 0
let index = 0
let expected = vector(4)
let expected[0] = 1
let expected[1] = 0
let expected[2] = 0
let expected[3] = 1
foreach edge 31.95u 43.95u 55.95u 67.95u
  meas tran sense_ib find v(ib) at=$edge
  meas tran sense_ct find v(ct) at=$edge
  meas tran output find v(compare_out) at=$edge
  let input_mv = (sense_ib - sense_ct)*1000
  let decision = output gt threshold
  echo "input_mv = $&input_mv"
  echo "decision = $&decision"
  if decision ne expected[index]
    let wrong = wrong + 1
  end
  let index = index + 1
end
echo "wrong_decisions = $&wrong"

* Fit the input-referred offset
* The gain-stage output (the latch input) is read 50 ns before each latch
* edge against the input at that moment, and a least-squares line through
* the four points gives the input at which it crosses zero. The figure leaves
* out the latch's own offset and the kick of its rising tail, which divide by
* the gain ahead of the latch (70 or more), and it reads the gain stage by its
* internal node names.
let inputs = vector(4)
let outputs = vector(4)
let index = 0
foreach edge 29.95u 41.95u 53.95u 65.95u
  meas tran read_ib find v(ib) at=$edge
  meas tran read_ct find v(ct) at=$edge
  meas tran read_gain_p find v(xcomparator.gain_p) at=$edge
  meas tran read_gain_n find v(xcomparator.gain_n) at=$edge
  let inputs[index] = (read_ib - read_ct)*1000
  let outputs[index] = (read_gain_p - read_gain_n)*1000
  let index = index + 1
end
let input_mean = mean(inputs)
let output_mean = mean(outputs)
let slope = mean((inputs-input_mean)*(outputs-output_mean))/mean((inputs-input_mean)*(inputs-input_mean))
let offset = input_mean - output_mean/slope
echo "gain_at_latch = $&slope"
echo "offset_mv = $&offset"
.endc
.end
