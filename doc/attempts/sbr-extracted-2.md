# Sideband rejection on the extracted array, attempt 2

Change: a VSS shield of Metal4 between every two enable lines and at both ends of the bundle, and shield bars between the enable bars; the output bars moved to the top of the array. The A lines then carry 399 to 403 fF and the B lines 337 to 339 fF (296 to 301 fF and 232 to 236 fF before).

Figure: sbr_db 48.84 dB at typical and 48.12 dB at fast_hot (38.0 dB at typical before, on the drawing whose I and Q outputs were not yet parted) but 19.49 dB at slow_cold, with spur_db of −5.21 dB and settle_mv of 12.4 mV there. The only change is about 100 fF more on each enable line, driven by the benches' sg13g2_buf_4, so slower enable edges at slow_cold are the likely cause; the cells' windows were not measured on the extracted array, because the gm_cell bench probes the schematic's hierarchy. Not kept.

Run: `signoff sim signoff/grovemix.toml concurrent --corner typical,slow_cold,fast_hot --samples 0` on the shielded drawing, which was not merged.
