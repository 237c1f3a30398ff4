# Excerpt of the deskew limits: one row of each kind
kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 25

[[corner]]
name = "ss"
process = "ss"
vdd = 1.14
temp = 125
res = "wcs"
cap = "wcs"
hbt = "wcs"

[[corner]]
name = "ff"
process = "ff"
vdd = 1.26
temp = -40
res = "bcs"
cap = "bcs"
hbt = "bcs"

[[spec]]
name = "range"
figure = "line.range_ns"
min = 3.4
unit = "ns"

[[spec]]
name = "duty"
figure = "duty.duty_pct"
min = 45
max = 55
unit = "%"
samples = 3

[[spec]]
name = "jitter_stretch"
figure = "noise.rj_rms_ps"
max = 2
unit = "ps"
stretch = true
corners = ["ss"]
reason = "the specification sets random jitter at the slow corner"

[[spec]]
name = "lock_time"
figure = "model.lock_cycles_300mhz"
max = 200
unit = "cycles"

[[spec]]
name = "route_violations"
figure = "flow.route_violations"
max = 0
unit = "violations"
corners = ["tt"]
reason = "the flow script times its own slow and fast corners"
