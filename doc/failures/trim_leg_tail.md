# Trim legs left a slow residual tail

The first nmirror gated each trim leg and the centring leg with one series switch in the drain. While a leg was off, its stack of 8/32 units pulled its inner nodes to VSS. Each time the leg was switched on, the stack had to recharge those nodes from its own current of a few nanoamps, so the sink current overshot and then crept back over some 20 us. In a scratch residual run at the typical corner, on the schematic, the residual read 4.6 nA at tap 0 seven microseconds after calibration, against 1.9 nA once settled, and the first SAR decision saw 1.6 nA of a start-up tail that settled to 0.3 nA.

Each leg now has a second switch that steers its current to VSW while it is off, so the stack always conducts and only the leg's top node moves when the code changes. After the change the residual at tap 0 is within 0.1 nA of its final value 7 us after CAL_DONE, and the first decision sees 0.3 nA (scratch residual probe at the typical corner, schematic, holding tap 0 to 230 us).
