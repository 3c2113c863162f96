# ============================================================================
# wiresweep.toml    Benches and rows for the wire sweep tests
# ============================================================================
include = "tests/cases/wiresweep.limits.toml"

[[bench]]
name    = "ring"
command = "python3 benches/ring.py"

[[bench]]
name    = "model"
command = "python3 benches/model.py"

[[bench]]
name    = "loop"
command = "python3 benches/loop.py"
