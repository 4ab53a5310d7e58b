* Calibration sense switch
.subckt cal_switch ib ct run runb vsw vss

* run switch
xrun ib ct run runb vsw vss tgate

* sense resistor, ten units
xsense1 ib sense1 vss rhigh w=1u l=67.5u  ; 100 kohm unit, wide for matching
xsense2 sense1 sense2 vss rhigh w=1u l=67.5u  ; unit
xsense3 sense2 sense3 vss rhigh w=1u l=67.5u  ; unit
xsense4 sense3 sense4 vss rhigh w=1u l=67.5u  ; unit
xsense5 sense4 sense5 vss rhigh w=1u l=67.5u  ; unit
xsense6 sense5 sense6 vss rhigh w=1u l=67.5u  ; unit
xsense7 sense6 sense7 vss rhigh w=1u l=67.5u  ; unit
xsense8 sense7 sense8 vss rhigh w=1u l=67.5u  ; unit
xsense9 sense8 sense9 vss rhigh w=1u l=67.5u  ; unit
xsense10 sense9 ct vss rhigh w=1u l=67.5u  ; unit

* wire loads
xwire_ib ib vss cparasitic c=10f
xwire_ct ct vss cparasitic c=10f
.ends cal_switch
