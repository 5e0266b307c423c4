# A sequence product at 50 MHz in the baseband outputs

The concurrent bench's largest baseband spur lies at −50 MHz of the 550 MHz carrier's output (z1) and at +50 MHz of the 850 MHz carrier's output (z2): 15.8 and 19.0 dB below the carriers at typical, 9.6 dB at slow_cold (CI run on the extracted array), against the 30 dB of the baseband_spur row.

## Cause

The spur does not come from the signal. With both test tones 6 dB lower (−46 dBm available each, one run at typical on the extracted array, the bench's post script refusing the lower level, the bins read from its waveform table with the project's bin_of), the carriers halve (71.3 to 35.7 mV in z1) while the 50 MHz bin keeps its level, so spur_db falls by 6.0 dB, to 9.8 dB.

It is a product of the sequence, not of the bias rails. With VCN, VCP, VMID, VCM, VBN and VBP each held by an ideal 100 nF capacitor it is still 17.3 dB below the carrier at typical (one run, extracted array).

The LNTA outputs carry it. Their differential voltage holds, apart from the converted carriers (4.4 mV at 710 and 720 MHz), odd harmonics of F_IF that the signal does not set: 11 mV at 150 MHz, 1.1 to 1.5 mV at 450 MHz, 1.2 to 1.5 mV at 750 MHz, 4.3 to 5.1 mV at 1050 and 1350 MHz (the same in both runs, within 0.07 mV). Two of these lines reach 50 MHz: the 750 MHz line (5·F_IF) through the LO's fundamental, 5·F_IF − F_LO, and the 1350 MHz line (9·F_IF, which eight-step weights leave) through the LO's second harmonic, 2·F_LO − 9·F_IF, which a differential four-phase mixer rejects only as far as its switches and phases match. Which of the two sets the spur has not been measured. A current that follows the sine weights has no 3rd or 5th harmonic, so the 450 and 750 MHz lines come from a current that does not follow them. The cells' n/p imbalance follows the weights if it is the same in every cell, so the likelier sources, not yet measured, are the charge that each code edge puts on the outputs and the skew between the groups' edges.

## Fix

Not found yet. The row stays in `signoff/pending` with its figures. The next attempt should first part the two paths (for example by moving F_LO's second harmonic with a duty-cycle error on purpose in a copy, or by reading the 750 and 1350 MHz lines of one LNTA's output current with the sequencer running) before changing the cell or the mixer.
