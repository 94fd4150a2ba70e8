# ------------------------------------------------------------------
# comp.toml  stand-in comparators for the trip bench's own tests
# ------------------------------------------------------------------
include = "signoff/fskd_drawn.limits.toml"
name    = "comp_cases"

[vars]
case = "known"

[library]
cells     = ["fskd_comp"]
schematic = "tests/cases/comp/$case/{cell}.spice"

[[bench]]
name = "comp"
deck = "benches/comp.sp"
