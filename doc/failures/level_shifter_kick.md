# Level shifter output kicked below ground

The first level shifter drove its rising output to −0.45 V while the cross-coupled PMOS turned on, because the PMOS gate charge coupled into the output node. The opposite PMOS then saw 3.57 V gate to source at VSW = 3.12 V, above the 3.3 V rating.

The fix was a PMOS of 0.35/1 um, an NMOS of 3/0.6 um and a 30 fF MIM capacitor on each output. The kick is now below 0.09 V, and the stress bench reads at most 3.21 V at fast_hot. A narrower NMOS with a longer PMOS made the kick worse (−0.6 V).
