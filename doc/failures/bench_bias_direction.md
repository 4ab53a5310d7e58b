# Bench bias current in the wrong direction

A bench source written as `iref ibn 0 1u` pulled current out of the NMOS bias diode instead of pushing it in. The buffer was unbiased and its output sat at 0 V.

The source is now `ireference 0 biasgate 1u`, which pushes 1 uA into the diode. Every bench feeds IBIAS the same way.
