# Residual lost its sign after calibration

The residual bench reads the current from IB into CT as the sum of the run switch's two channel currents less the sense resistor's current. PSP reports a channel current without its sign when the current runs from the device's source terminal to its drain terminal, so every residual that flowed from CT into IB was printed as a positive figure of the right size. In a scratch run of the residual bench at the typical corner, on the schematic, the bench printed +2.08 nA at tap 0, while 0 V meters placed at IB in a copy of the core showed 2.09 nA flowing from CT into IB, and during calibration, with the run switch open, the two agreed at -3.99 nA. The comparator input took under 0.2 nA, so no current was missing.

The bench now takes the direction of the switch current from the voltage across the switch. The size of every residual printed before is unchanged; its sign is now right, which matters to the residual limits only through their sign-free bounds.
