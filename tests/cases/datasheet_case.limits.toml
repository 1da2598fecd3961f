kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[spec]]
name = "gain"
figure = "amp.gain_db"
min = 14
unit = "dB"
about = "gain at 28 GHz"

[[spec]]
name = "gain_mismatch"
figure = "amp.gain_db"
min = 14
samples = 3
unit = "dB"
about = "gain at 28 GHz, every mismatch sample"

[[spec]]
name = "nf_typical"
figure = "amp.nf_db"
max = 4.0
unit = "dB"
corners = ["tt"]
stretch = true
about = "noise figure at tt"

[[spec]]
name = "model_agreement"
figure = "model.error_db"
max = 1.0
unit = "dB"
about = "model against transistors"
