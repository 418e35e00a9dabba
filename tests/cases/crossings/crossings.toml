kind = "models"
kit = "ihp-sg13g2"

[models]
no_liberty = "a small configuration for the crossings table's tests"

[[corner]]
name = "slow_hot"
process = "ss"
vdd = 1.6
temp = 85
res = "wcs"
cap = "wcs"
hbt = "wcs"

[[corner]]
name = "sf_cold"
process = "sf"
vdd = 1.6
temp = -40
res = "typ"
cap = "typ"
hbt = "typ"

[library]
cells = ["jeslar_bias", "jeslar_rnet", "jeslar_amp", "jeslar_cmp_core", "jeslar_cmp_out",
         "jeslar_driver", "jeslar_zcd", "jeslar_power"]
schematic = "circuits/{cell}.sp"

[[bench]]
name = "comparator"
deck = "benches/comparator.sp"

[[bench]]
name = "loop"
deck = "benches/loop.sp"
post = "python3 -m jeslar_measure loop"

[[bench]]
name = "driver"
deck = "benches/driver.sp"

[[spec]]
name = "lower_trip"
figure = "comparator.trip_down_mv"
min = -89.9
unit = "mV"
at = {range = 0}

[[spec]]
name = "upper_trip"
figure = "comparator.trip_up_mv"
unit = "mV"
stretch = true
at = {range = 0}

[[spec]]
name = "phase_margin"
figure = "loop.phase_margin_deg"
min = 45
unit = "deg"
at = {iload = [0, 0.015]}
corners = ["slow_hot"]
reason = "the skewed corner runs the comparator and driver only"

[[spec]]
name = "dead_time"
figure = "driver.dead_time_ns"
min = 1
unit = "ns"
