# Sideband rejection on the extracted array, attempt 3

Change: the shields of attempt 2, with the benches' eight enable buffers changed from sg13g2_buf_4 to sg13g2_buf_16, which stand for the sequencer's output stage.

Figure: sbr_db 45.68 dB and sir_db 46.97 dB at slow_cold (19.49 and 21.41 dB with sg13g2_buf_4 and the shields, 34.08 and 34.61 dB as drawn without them), but spur_db 5.10 dB against 9.62 dB as drawn. The shields with a stronger enable drive restore the sideband rejection; the baseband spur grows. Not adopted yet: it changes the sequencer's output stage, which its flow must then meet, and it was run at slow_cold only.

Run: `signoff sim signoff/grovemix.toml concurrent --corner slow_cold --samples 0` on the shielded drawing with the changed rig, which was not merged.
