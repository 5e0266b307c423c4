# Run time, attempt 1

Change: the whole branch simulates the drawn array from Magic's extraction with the fingers of each device merged again into one multi-finger device (`layout/merge_fingers.py`), 596 devices in place of Magic's 2212, with every extracted capacitance kept.

Figure: the array bench at three corners took 79 s on the merged netlist against 193 s on Magic's (spec check of `signoff run signoff/gm_array.toml`, first drawing of the array), with array_iq_balance within 0.04 dB. A whole-branch run on the merged extracted array took about 19 to 23 CPU-minutes (gain, concurrent and folding at typical, 19 to 20 CPU-minutes; gain and concurrent at slow_cold, 21 to 23 CPU-minutes; process table during the runs, 8 cores shared), about what the schematic array cost. The 6 CPU-minute aim is missed by a factor of about 3.5.

Run: `signoff sim signoff/grovemix.toml gain concurrent folding --corner typical --samples 0` and `make overlap`, extracted array.
