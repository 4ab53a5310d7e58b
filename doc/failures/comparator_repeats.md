# Comparator repeated its last decision

The first comparator held its result in a NAND latch that loaded the two regenerative nodes unequally through the Miller capacitance of its held state. At fast_hot, with a preamp gain of 5, a latch input of ±6.6 mV followed the previous result instead of the input.

Equal inverters now buffer both latch outputs into a NOR hold latch, so each regenerative node sees the same load whatever was held.
