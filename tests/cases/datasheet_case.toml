include = "signoff/datasheet_case.limits.toml"

[library]
cells = ["bias"]
schematic = "design/{cell}.spice"

[[cell]]
name = "core"
layout = "build/gds/core.gds"

[[bench]]
name = "amp"
deck = "benches/amp.sp"

[[bench]]
name = "bias"
deck = "benches/bias.sp"

[[spec]]
name = "settle"
figure = "bias.t_settle_us"
max = 1
unit = "us"
about = "settling after enable"

[[spec]]
name = "q"
figure = "bias.q"
min = 14.85
max = 15.15
about = "coil Q"
corners = ["tt"]

[[spec]]
name = "gain_trim"
figure = "amp.gain_db"
min = 14
unit = "dB"
about = "gain at trim codes 0 and 7"
at = {code = [0, 7]}

[[spec]]
name = "headroom"
figure = "amp.pin_limit_dbm"
min = -10
unit = "dBm"
about = "highest input with every junction within its limit"
stretch = true

[[spec]]
name = "headroom_bound"
figure = "amp.pin_limit_bound"
min = 0
max = 1
about = "bound flag of headroom: 1 where headroom is a lower bound"
