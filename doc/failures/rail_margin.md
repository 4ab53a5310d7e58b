# Switch-rail phase margin of 57 degrees

With a 2.4 pF Miller capacitor the switch rail's second pole, set by the pass device's transconductance and the rail capacitance, sat too close to the crossover, and the loop had 57 degrees of margin. A 4.8 pF Miller capacitor gave 72 degrees at tt, but it made the rail too slow for the power-up ramp (see the note on the start-up overshoot).

The compensation capacitor now feeds the amplifier's NMOS cascode source, which moves the second pole far above the crossover, so 2.4 pF is enough again, and a 1 pF capacitor across the upper divider adds a zero near 100 kHz. With the product's whole rail load (8 real level shifters and tgates and 2.93 pF for the rest), rail_loop reads 72.3 to 84.3 degrees with crossovers of 0.80 to 1.35 MHz, from 20 mV above dropout to 3.6 V, over tt, slow_cold, fast_hot and the six crossings. The lowest is just above dropout at ff_wcs_cold (`signoff sim crossings/tintap_crossings.toml rail_loop --corner ff_wcs_cold`).
