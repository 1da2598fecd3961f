# Configuration of the bench_runs.tcl tests, run by a stand-in signoff. Benches: gain prints its
# figures, broken fails, quiet prints none.
kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.26
temp = 85

[[bench]]
name = "gain"
deck = "benches/gain.sp"

[[bench]]
name = "broken"
deck = "benches/broken.sp"

[[bench]]
name = "quiet"
deck = "benches/quiet.sp"

[[spec]]
name = "gain"
figure = "gain.gain_db"
min = 10
unit = "dB"

[[spec]]
name = "gain_trim_ends"
figure = "gain.gain_db"
min = 9
unit = "dB"
at = {code = [0, 7]}
stretch = true

[[spec]]
name = "gain_mismatch"
figure = "gain.gain_db"
min = 10
unit = "dB"
samples = 20

[[spec]]
name = "broken_gain"
figure = "broken.gain_db"
min = 10
unit = "dB"
