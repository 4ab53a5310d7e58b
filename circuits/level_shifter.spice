* Level shifter
.subckt level_shifter in out outb vdd_logic vsw vss

* invert input on logic supply
xinv inb in vdd_logic vss sg13g2_inv_1

* pull down from logic levels
xnout outb in vss vss sg13_hv_nmos w=3u l=0.6u  ; wins over the PMOS at 1.08 V, slow NMOS and fast PMOS
xnoutb out inb vss vss sg13_hv_nmos w=3u l=0.6u  ; same as its twin

* latch outputs at switch rail
xpout out outb vsw vsw sg13_hv_pmos w=0.35u l=1u  ; weak but small, its gate charge kicks the output
xpoutb outb out vsw vsw sg13_hv_pmos w=0.35u l=1u  ; same as its twin

* hold outputs against gate kick
* Without these the output that is about to rise is kicked below ground by
* about 0.3 V, so the PMOS on the other side sees 3.4 V gate-source at VSW = 3.1 V.
xcout out vss cap_cmim w=4.5u l=4.5u  ; 30 fF, kick below 0.1 V
xcoutb outb vss cap_cmim w=4.5u l=4.5u  ; same as its twin

* add local wire loads
xwout out vss cparasitic c=2f
xwoutb outb vss cparasitic c=2f
.ends level_shifter
