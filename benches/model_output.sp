* Tintap model output path

* Logic supply of the level shifters
vlogic vdd_logic 0 {vdd_logic}

* Selects of coarse taps 7 and 23, whose codes 255 and 767 are read
vtap7 select_tap7 0 dc 0
vtap23 select_tap23 0 dc 0
xlevel_tap7 select_tap7 on7 off7 vsw level
xlevel_tap23 select_tap23 on23 off23 vsw level

* Fine selects at the logic supply through 1 kohm, tap 0 on
vfine0 select_fine0 0 dc 1
vfine31 select_fine31 0 dc 0
bfine0 fine_drive0 0 v = {vdd_logic} * v(select_fine0)
bfine31 fine_drive31 0 v = {vdd_logic} * v(select_fine31)
rfine0 fine_drive0 fine_in0 1k
rfine31 fine_drive31 fine_in31 1k

* Fine tap switches of the taps that are read, as in the fine multiplexer
xshift_fine0 fine_in0 fine_on0 fine_off0 vdd_logic vsw 0 level_shifter
xgate_fine0 ib buffer_in fine_on0 fine_off0 vsw 0 tgate
xshift_fine31 fine_in31 fine_on31 fine_off31 vdd_logic vsw 0 level_shifter
xgate_fine31 t31 buffer_in fine_on31 fine_off31 vsw 0 tgate

* Output buffer with the output load
* Its supply follows VDD once the deck has ramped buffer_on to 1, after its
* first point.
vbuffer_on buffer_on 0 dc 0
bbuffer vdd_buffer 0 v = v(vdd) * v(buffer_on)
xbuffer vdd_buffer 0 buffer_in vout vout ib_buf buffer
cload vout 0 10p
rload vout 0 100k

* Estimate wire loads
xwire_buffer_in buffer_in 0 cparasitic c=20f
xwire_vout vout 0 cparasitic c=30f

