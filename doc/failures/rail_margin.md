# Switch-rail phase margin of 57 degrees

With a 2.4 pF Miller capacitor the switch rail's second pole, set by the pass device's transconductance and the rail capacitance, sat too close to the crossover, and the loop had 57 degrees of margin.

The Miller capacitor is now 4.8 pF, which gives 72 degrees at tt.
