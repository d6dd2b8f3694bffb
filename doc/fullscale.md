# Full-scale conversions

This document was written by `make fullscale`.

Each case is one 64-cycle conversion of the whole circuit on transistors at the typical corner (tt, 27 C, 1.8 V), run by `signoff sim` on the `conversion` bench with its `bridge_input` and `gain_pin` parameters set by `--at`. The figures come from the schematic netlists with estimated wire loads. The drawn integ1_core is simulated from its capacitance extraction in the conversion runs. signoff reported "Schematic of bias, ccia, integ2, comparator, drivers and 1 more". The input and the gain in the table are those that the deck printed from its bridge source and GAIN pin. The ideal result is 1024 times the input times the gain over 0.6 V, and an error outside -3 to 3 codes, the limits of the conversion row, is marked as failed.

| Case | Input (mV) | Gain | D | 11-bit result | Ideal | Error (codes) | Status |
|---|---|---|---|---|---|---|---|
| gain64_plus | +9.375 | 64 | 1731 | 1021 | 1024.00 | -3.00 | met |
| gain64_minus | -9.375 | 64 | 348 | -1022 | -1024.00 | +2.00 | met |
| gain16_plus | +37.5 | 16 | 1733 | 1024 | 1024.00 | +0.00 | met |
| gain16_minus | -37.5 | 16 | 349 | -1021 | -1024.00 | +3.00 | met |
