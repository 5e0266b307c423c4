# LO quadrature mismatch, attempt 1

Change: the divider's clocked inverters and keepers, the decode NOR gates and the clock input
buffers widened fourfold (the first clock buffer threefold) and the first buffer stage of each phase
twofold, at the same lengths, so that their threshold mismatch falls by about half.

Figure: lo_skew in 8 samples at typical gave a σ of 4.3 to 4.6 ps for the three phase offsets against
4.9 to 5.6 ps before, and an LO-alone sideband rejection σ of 9.6 dB around a worst sample of 39.1 dB.
lo_phases gave 5.1 mW at typical against 2.8 mW, and at slow_cold the divider produced no LO270 edge
within the run. The change was not kept.

Run: `signoff sim` of lo_skew (typical, 8 samples) and lo_phases (typical, slow_cold, fast_hot) in a
configuration outside the project that pointed at the widened copy of lo_gen (schematic).
