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

* Input level, then a 10 mV step on top that keeps the buffer out of slew
vlevel level 0 dc 0.8
vinput input level pwl(0 0 1u 0 1.001u 0.01)

* Buffer in unity gain with the output load
xbuffer vdd 0 input vout vout ib_buf buffer
cload vout 0 10p
rload vout 0 100k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12

* Fail on an operating point that only the transient fallback finds
optran 1 1 1 0 0 0

* Sweep the input over the codes' levels in steps of 16 codes
dc vlevel 0.3 1.3 0.015625
wrdata buffer_dc.txt v(input) v(vout)

* Step the input at mid-scale and write the response
alter vlevel dc = 0.8
tran 2n 6u 0 2n
wrdata buffer.txt v(input) v(vout)
echo "model_buffer: wrote the sweep and the step"
.endc
.end
