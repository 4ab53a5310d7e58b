# Switch-rail loop has no break point for Tian's method

The switch-rail loop closes inside the cell, and no pin was free to place a probe.

The rail_loop bench drives the reference input and takes the loop gain as v(fb)/(v(vrefp) − v(fb)), which is exact for a differential error amplifier and keeps the loop closed at DC. A scratch copy of the cell with a Tian probe at the feedback node gave 72.0 degrees at 66.7 kHz against 72.1 degrees at 66.6 kHz from the bench.
