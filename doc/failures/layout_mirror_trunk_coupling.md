# Complementary gate trunks side by side in the nmirror

Once the drawn nmirror was simulated, the stress bench read 3.39 to 3.51 V between the centring leg's level shifter output and VSW at tt, slow_cold, fast_hot, ss_bcs_hot and ff_wcs_cold, against 3.016 V with the schematic at fast_hot (`signoff sim signoff/tintap.toml stress`, with and without `--schematic`). The layout script sorted its Metal3 trunks by name, so centre ran beside centreb over the cell's height, with 34 fF between them in the extraction. That coupling is as large as the level shifter's own 30 fF output capacitors, so the output about to rise was kicked below ground when the pair switched.

The trunks now follow the port order, which puts every gate line at least five trunks from its complement. The extraction shows no coupling between complementary gates above 1 fF, and gate_stress reads 3.042 V at fast_hot, 2.995 V at slow_cold and 3.028 V at tt with the drawn nmirror (`signoff sim signoff/tintap.toml stress --corner tt,slow_cold,fast_hot`).
