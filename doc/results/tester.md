# Tester procedure on the extracted array

The array bench (`signoff/gm_array.toml`, Magic's extraction of the drawn array, .ac at 700 MHz at
each frozen code) stands in for a tester's frozen-code readings. The tester procedure turns its
complex gains into weight errors and predicts the folding and sideband rejection with the model. The
transistor figures beside them are the array bench's own I/Q balance and the folding bench of the
whole branch on the extracted array (merged fingers) with the schematics of the other blocks. The
run is `make tester`.

| Corner | sbr_db predicted | array_iq_balance (array bench) | fold_650_db predicted | fold_650_db (folding bench) | fold_350_db predicted | fold_1950_db predicted |
|---|---|---|---|---|---|---|
| typical | 65.25 | 65.25 | 19.08 | 22.07 | 16.90 | 9.54 |
| slow_cold | 65.78 | 65.78 | 19.08 | 22.82 | 16.90 | 9.54 |
| fast_hot | 64.71 | 64.71 | 19.08 | 20.73 | 16.90 | 9.54 |

The predicted folding takes each code's gain at 700 MHz for the tone's frequency too, and keeps the
strongest folding path alone, as the article's expression does, so an ideal branch reads 19.08 dB at
650 MHz where every path together gives about 18.75 dB.

This file is written by `python3 -m grovemix.record` from the run's own logs.
