# Wide-metal check missed a notch beside a wide line

The first cut of layout/check_rules.py measured the wide-metal spacing as the kit's DRC deck does, with the metal checked against its own wide part. A Metal1 U shape with a 1 um wide arm, a 0.2 um wide arm and a 0.2 um slot between them over 4 um passed. The kit's construction run alone in KLayout (`klayout -b -r` with `m.sep(w, 0.22.um, projection_limits(1.001.um, nil))` on the same shape beside a separate pair at 0.2 um) flagged only the separate pair. A check of the metal against its own wide part does not see a slot inside one polygon.

The script now checks the narrow remainder of the metal against the wide part, and the wide part against itself, both with the run as the least projection. It reports the 0.2 um slot (`build/venv/bin/python -m pytest -q tests/test_check_rules.py`, test_notch_beside_a_wide_line).
