Tintap model sweep deck

* scripts/model_bench.py writes this deck with the corner header and the die's
* parameters in place of the markers; the osdi library comes from the
* configuration's [spice] osdi.
.include @HEADER@

* A code step moves VOUT by less than reltol times VOUT above 1 V, so a looser
* tolerance can accept a point before the model has read its new code.
.option reltol=1e-9 vntol=1e-12

* Supplies and references at the core deck's pin voltages
vdd vdd 0 {vdd}
vlogic vdd_logic 0 @LOGIC@
vrefp vrefp 0 @VREFP@
vrefn vrefn 0 @VREFN@

* Sweep the code, one bit a source at 0 or the logic supply
vcode code 0 dc 0
rcode code 0 1k
bcode0 code0 0 v = v(vdd_logic) * (floor(v(code) / 1 + 0.25) - 2 * floor(v(code) / 2 + 0.125))
bcode1 code1 0 v = v(vdd_logic) * (floor(v(code) / 2 + 0.125) - 2 * floor(v(code) / 4 + 0.0625))
bcode2 code2 0 v = v(vdd_logic) * (floor(v(code) / 4 + 0.0625) - 2 * floor(v(code) / 8 + 0.03125))
bcode3 code3 0 v = v(vdd_logic) * (floor(v(code) / 8 + 0.03125) - 2 * floor(v(code) / 16 + 0.015625))
bcode4 code4 0 v = v(vdd_logic) * (floor(v(code) / 16 + 0.015625) - 2 * floor(v(code) / 32 + 0.0078125))
bcode5 code5 0 v = v(vdd_logic) * (floor(v(code) / 32 + 0.0078125) - 2 * floor(v(code) / 64 + 0.00390625))
bcode6 code6 0 v = v(vdd_logic) * (floor(v(code) / 64 + 0.00390625) - 2 * floor(v(code) / 128 + 0.001953125))
bcode7 code7 0 v = v(vdd_logic) * (floor(v(code) / 128 + 0.001953125) - 2 * floor(v(code) / 256 + 0.0009765625))
bcode8 code8 0 v = v(vdd_logic) * (floor(v(code) / 256 + 0.0009765625) - 2 * floor(v(code) / 512 + 0.00048828125))
bcode9 code9 0 v = v(vdd_logic) * (floor(v(code) / 512 + 0.00048828125) - 2 * floor(v(code) / 1024 + 0.000244140625))

* Model with the output load
ndac vdd vdd_logic 0 vrefp vrefn code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 vout die
cload vout 0 10p
rload vout 0 100k
.model die tintap
@PARAMETERS@

.control
set num_threads=1

* Sweep all codes in DC
dc vcode 0 1023 1
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata model.txt v(vout)
let codes = length(v(vout))
echo "model_sweep: swept $&codes codes"
.endc
.end
