# ============================================================================
# budget.toml    Sign-off configuration with a budget bench, for the tests
# ============================================================================
include = "tests/cases/datasheet/blendt.toml"
name    = "blendt"

[[bench]]
name    = "budget"
command = "python3 benches/budget.py"
cell    = ["ring"]
