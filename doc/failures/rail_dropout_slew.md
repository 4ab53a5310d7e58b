# Switch-rail gate stuck low after dropout

The first cut of the cascode-compensated rail still let VSW reach 3.46 V during the 10 us ramp at fast_hot (a scratch ramp deck with two level shifters and 3 pF on VSW). In dropout the amplifier pulled the pass gate down with its whole tail, the output cascode went into triode, and the pass gate merged with the cascode source, so the 2.4 pF compensation capacitor hung on the gate again. When VDD passed the target the gate took about 2 us to rise, and VSW then fell only through the 1 uA divider.

An NMOS follower from a divider tap now holds the pass gate a little above the cascode source in dropout, and it is off in regulation. With its gate at 8/11 of VSW the peak was 2.96 to 2.97 V, and at 9/11 it is 2.93 to 2.94 V in the same scratch deck. A start-up device from VREFP pulls the gate down while VSW, and with it the cascode bias, is still low.
