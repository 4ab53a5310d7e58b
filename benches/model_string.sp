Tintap model string deck

* scripts/model_bench.py writes this deck with the header and the string alone,
* to show that a unit draws another mismatch here than in the core deck.
.include @HEADER@
.include @NETLIST@

* References through their source impedance
vrefp_source vrefp_source 0 1.3
rrefp vrefp_source vrefp 100
crefp vrefp 0 100p
vrefn_source vrefn_source 0 0.3
rrefn vrefn_source vrefn 100
crefn vrefn 0 100p

* Coarse string alone
xstring vrefp vrefn 0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 c16 c17 c18 c19 c20 c21 c22 c23 c24 c25 c26 c27 c28 c29 c30 c31 coarse_string

.control
set num_threads=1

* Solve the string and write the taps around unit 15
op
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata string.txt v(vrefp) v(vrefn) v(c15) v(c16) @n.xstring.xunit15.nr1[ibody]
echo "model_string: wrote the string"
.endc
.end
