# ============================================================================
# wiresweep.limits.toml    Rows for the wire sweep tests
# ============================================================================
kind = "models"
kit  = "asap7"

[[spec]]
name   = "band_floor"
figure = "ring.band_floor_ghz"
max    = 4.0
unit   = "GHz"

[[spec]]
name   = "band_ceiling"
figure = "ring.band_ceiling_ghz"
min    = 6.0
unit   = "GHz"

[[spec]]
name   = "reference_spur"
figure = "spur.ref_spur_dbc"
max    = -32
unit   = "dBc"

[[spec]]
name   = "loop_bandwidth"
figure = "model.bandwidth_mhz"
min    = 7
max    = 14
unit   = "MHz"

[[spec]]
name    = "area"
figure  = "model.area_estimate_um2"
stretch = true
unit    = "um2"

[[spec]]
name   = "lock"
figure = "loop.lock_cycle"
max    = 40

[[spec]]
name   = "logic_route"
figure = "flow.route_violations"
max    = 0
