include = "signoff/devices_nokit.limits.toml"

[[bench]]
name = "mirror"
deck = "benches/mirror.sp"
