# Rail loop bench without a crossing near dropout

rail_loop switched to 3.6 V only below a corner supply of 3.0 V, so at 3.0 V, where the old 3.12 V rail was at the edge of dropout, it found no unity-gain crossing and failed. It also lumped the rest of the rail load as 0.5 pF, while the level shifters' 30 fF output capacitors alone add about 2 pF.

The bench now finds the dropout point with a DC sweep (the lowest supply where VSW comes within 2 mV of its value at 3.6 V) and opens the loop 20 mV above it, at 3.3 V and at 3.6 V, whatever the corner's supply. It keeps 8 real level shifters and tgates and lumps the other 66 shifters, 57 tgates, the idle comparator, the sink's dump node and the wire as 2.93 pF, from their capacitance measured on VSW at 300 kHz. A scratch copy that opened the loop inside the dropout region failed on its unity-gain measure, as it should.
