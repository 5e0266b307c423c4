# Run time, attempt 2

Change: reltol 1e-3 in place of the configured 3e-4, on the extracted array (configuration copied with only the options line changed).

Figure: the concurrent bench at typical took about 10.5 CPU-minutes against about 19.5 at 3e-4, and its sbr_db moved from 37.99 to 37.81 dB (spur_db 16.23 to 15.73). The tighter check of the first reltol attempt still stands against it: on the schematic, sbr_db moved by 1.36 dB between 1e-3 and 1e-4, outside the 1 dB bound, so the looser tolerance was not adopted.

Run: `signoff sim` of the concurrent bench at typical with nominal devices, on the second drawing of the array (before its I and Q output lines were parted), at both tolerances.
