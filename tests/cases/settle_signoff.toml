# benches for the settle check of tests/benches.test
include = "tests/cases/settle_signoff.limits.toml"

[[bench]]
name = "long"
deck = "tests/cases/settle_long.sp"

[[bench]]
name = "short"
deck = "tests/cases/settle_short.sp"

[[bench]]
name = "two_rows"
deck = "tests/cases/settle_two_rows.sp"

[[bench]]
name = "unjudged"
deck = "tests/cases/settle_unjudged.sp"

[[bench]]
name = "odd"
deck = "tests/cases/settle_odd_rows.sp"

[[spec]]
name = "two_rows_loose"
figure = "two_rows.settle_us"
max = 1.02
unit = "us"
