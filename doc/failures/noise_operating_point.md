# Operating point of the noise deck

`.noise` needs a DC operating point, and a deck of the whole circuit with its level shifters did not find the working one: gmin and source stepping and the default transient operating point left vi_amp in its second state, with X 417 to 550 mV below VREFP, and a ramped transient operating point left VOUT at 0.30 V. Without KLU, which breaks `.noise`, the default solver had not finished the extracted core's first operating point after 17 minutes. The noise deck therefore follows the drawn core's bench: schematic cells, level-shifter outputs held by sources, the unbiased comparator left out, and a stop with an error when X is more than 5 mV from VREFP.
