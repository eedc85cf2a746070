# two benches, the second a command
include = "signoff/reuref.limits.toml"

[[bench]]
name = "match"
deck = "benches/match.sp"

[[bench]]
name = "tails"
command = "python3 benches/tails.py"
