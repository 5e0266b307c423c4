# Baseband spur, attempt 1

Change: none; the first cut, whose cells switched the pMOS cascode from EN and the nMOS cascode one
small inverter later.

Figure: spur_db (the carrier over the largest bin within 60 MHz that holds no carrier) was 10.7 dB at
typical, and at slow_cold the spur at −50 MHz of the 550 MHz carrier's output was twice the carrier
(−6.0 dB).

Run: `signoff sim signoff/grovemix.toml concurrent --corner typical --samples 0` on the first cut
(schematic), with the spur figure added to the post script; the slow_cold figure is from the review of
the first cut.
