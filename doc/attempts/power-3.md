# Power at typical, attempt 3

Change: attempt 2's TIA tail (0.4 mA), and each TIA's output stage scaled by seven eighths: output
sources from 8 to 7 times the reference (0.35 mA each, XMP7 70 um in 14 fingers) and output drivers
from 2.5 to 2.2 times the diodes (XMN6 35.2 um), so that the CMFB pull-downs keep their share of the
output current.

Figure: power_mw 23.16 mW at typical (branch 20.25 mW, routed sequencer 2.91 mW), against 24.19 mW
before and the 23 mW limit. nf_db 9.20 dB against 9.06 dB and spur_db 16.34 dB against 16.5 dB, both
within the 1 dB allowed for the listed misses; sbr_db 40.41 dB. The change does not reach the limit
either, and the smaller output stage moves the TIA loops' second pole, which tia_loop was not run on,
so it was not kept.

Run: gain, model and concurrent benches at typical (`signoff sim`, extracted array, routed sequencer),
on a copy of the project with the changed tia.spice. Corners other than typical were not run.
