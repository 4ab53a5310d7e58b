# Background search started before the sink had settled

The first cut of the background bench raised VREFP from VREFN at 82 us, after the spoiled start-up calibration, and started the first idle frame 40.75 us later. The sink had not settled by then. With the interpolator current absent through the start-up, the sink's mirror gate sits near VSS, and once the source mirror delivers its 0.5 uA the gate slews for about 40 us before the sink conducts. At trim 0 the residual was still 499 nA 30 us after VREFP rose, and the first frame's trial code 16 read 61.6 nA 2 us into the frame and 3.5 nA 17 us into it, still falling, when the comparator kept trim bit 4. The settled residual at trim 16 is about −2 nA, so that bit should have been cleared, and the search ended at 16 instead of 15 (`signoff sim signoff/tintap.toml background --corner tt`, with the first frame at 122.75 us, CPU time 334 s).

A probe copy of the bench without frames showed the residual at trim 0 within 0.5 nA of its end value (60.3 nA) about 88 us after VREFP started to rise: the gate slews until about 128 us, and the residual then decays with a time constant of about 10 us. The bench now starts the first frame at 172.75 us, 90.75 us after VREFP starts to rise, and its measurement prints how long the residual took to come within 0.5 nA of its value before the first frame (reference_settle_us).

The same probe bears on a late reference at start-up. 78 us after VREFP started to rise, where the first start-up decision falls when RESET_N is released 50 us after VREFP (2 synchroniser cycles, the 14-cycle wait and one 12-cycle step), the residual at trim 0 was still 0.9 nA (0.22 trim step) above its end value, against the eighth of a step that the start-up section asks for. The background search has no wait of its own after a late reference either, so its first steps can be taken on an unsettled sink, and the next complete search corrects them.
