# rows for the settle check of tests/benches.test

[[spec]]
name = "long_step"
figure = "long.settle_us"
max = 1
unit = "us"

[[spec]]
name = "short_step"
figure = "short.settle_us"
max = 1
unit = "us"

[[spec]]
name = "two_rows_tight"
figure = "two_rows.settle_us"
max = 1
unit = "us"

[[spec]]
name = "odd_min"
figure = "odd.settle_us"
min = 0
unit = "us"

[[spec]]
name = "odd_ns"
figure = "odd.settle_us"
max = 2000
unit = "ns"

[[spec]]
name = "unjudged_overshoot"
figure = "unjudged.overshoot_mv"
max = 10
unit = "mV"
