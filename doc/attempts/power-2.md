# Power at typical, attempt 2

Change: each TIA's input tail from 10 to 8 times its 50 uA reference (0.5 to 0.4 mA; XMPT 80 um in
16 fingers), four TIAs together 0.4 mA less.

Figure: power_mw 23.70 mW at typical (branch 20.78 mW, routed sequencer 2.91 mW), against 24.19 mW
before and the 23 mW limit. The listed misses moved little: nf_db 9.18 dB against 9.06 dB, spur_db
16.39 dB against 16.5 dB; sbr_db read 41.04 dB and the conversion gain 27.18 and 27.44 dB. The change
alone does not reach the limit, and the tail is what keeps the TIA's loop gain at 10 MHz at the crossed
corner where its input pair is weakest, so it was not kept without a change that closes the row.

Run: gain, model and concurrent benches at typical (`signoff sim`, extracted array, routed sequencer),
on a copy of the project with the changed tia.spice. Corners other than typical were not run.
