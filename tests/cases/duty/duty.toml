# ------------------------------------------------------------------
# duty.toml  stand-in limiters for the duty bench's own tests
# ------------------------------------------------------------------
include = "signoff/fskd.limits.toml"
name    = "duty_cases"

[vars]
case = "known"

[library]
cells     = ["fskd_limiter", "fskd_schmitt"]
schematic = "tests/cases/duty/$case/{cell}.spice"

[[bench]]
name = "duty"
deck = "benches/duty.sp"
