Tintap model buffer deck

* scripts/model_bench.py writes this deck into each run folder with the
* corner header and the cells in place of the markers.
.include @HEADER@
.include @NETLIST@
.option method=gear reltol=1e-6

* Supply and bias current with its source resistance
vdd vdd 0 {vdd}
iref 0 ibias 1u
rref 0 ibias 10meg
xbias vdd 0 ibias ib_vi ib_buf ib_rail ib_cmp ib_nm mirror_cascode bias

* Input at mid-scale, then a 10 mV step that keeps the buffer out of slew
vinput input 0 pwl(0 0.8 1u 0.8 1.001u 0.81)

* Buffer in unity gain with the output load
xbuffer vdd 0 input vout vout ib_buf buffer
cload vout 0 10p
rload vout 0 100k

.control
set num_threads=1

* Fail on an operating point that only the transient fallback finds
optran 1 1 1 0 0 0

* Step the input and write the response
tran 2n 6u 0 2n
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata buffer.txt v(input) v(vout)
echo "model_buffer: wrote the step"
.endc
.end
