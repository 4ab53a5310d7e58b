* Transmission gate
.subckt tgate a b en enb vsw vss
xn a en b vss sg13_hv_nmos w=1u l=0.6u  ; under 6 kohm at 1.3 V with VSW = 2.7 V, cold or hot
xp a enb b vsw sg13_hv_pmos w=2u l=0.5u  ; helps the NMOS above 1 V
.ends tgate
