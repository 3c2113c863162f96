# ============================================================================
# blendt.toml    Sign-off configuration without flow or budget, for the tests
# ============================================================================
include = "signoff/blendt.limits.toml"
name    = "blendt"

[models]
no_liberty = "the cells are analog blocks judged by the specification rows, so they carry no Liberty timing"

# ----------------------------------------------------------------------------
# Leaf cells
# ----------------------------------------------------------------------------
[library]
cells     = ["refbuf", "pfd", "cp", "lpf", "v2i", "ring", "tapbuf", "outbuf",
             "tspc4", "div456", "arbiter", "bias"]
schematic = ["build/netlist/{cell}.spice"]

# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------
[[bench]]
name    = "loop"
command = "python3 benches/loop.py"
cell    = ["refbuf", "pfd", "cp", "lpf", "v2i", "ring", "tapbuf", "outbuf",
           "tspc4", "div456", "arbiter", "bias"]
# about 20 min of ngspice CPU at tt and ss on a shared machine, plus the
# model's block runs
minutes = 60
# the locked loop draws about 0.5 mW, far under the 12 mW row, and is printed in mW
as_printed = ["power_mw"]

[[bench]]
name    = "ring"
command = "python3 benches/ring.py"
cell    = ["bias", "v2i", "ring", "tapbuf", "outbuf", "tspc4", "div456"]
minutes = 20

[[bench]]
name    = "pump"
command = "python3 benches/pump.py"
cell    = ["refbuf", "pfd", "cp", "bias", "arbiter"]
# the ten-seed mismatch run takes about four fifths of the bench's CPU
minutes = 40

[[bench]]
name    = "model"
command = "python3 benches/model.py"
cell    = ["refbuf", "pfd", "cp", "lpf", "v2i", "ring", "tapbuf", "outbuf",
           "tspc4", "div456", "arbiter", "bias"]
minutes = 20

# 3 to 4 min of ngspice CPU a corner and 7 min at ff, where the net charge
# steps at the arbiter's decision and both ends of the step are run
[[bench]]
name    = "spur"
command = "python3 benches/spur.py"
cell    = ["refbuf", "pfd", "arbiter", "cp", "lpf", "v2i", "bias", "ring", "tapbuf",
           "outbuf"]
minutes = 15

# every FB period exactly N ring periods on the fastest band; a project check
# run by make test, which no row reads
[[bench]]
name    = "divider"
command = "python3 benches/divider.py"
cell    = ["bias", "v2i", "ring", "tapbuf", "outbuf", "tspc4", "div456",
           "pfd", "arbiter"]
minutes = 30

# held filter nodes within 2 mV of VHALF after the sequencer's hold settling,
# and the hold switches' leakage; a project check no row reads
[[bench]]
name    = "hold"
command = "python3 benches/hold.py"
cell    = ["bias", "cp", "lpf", "v2i"]
minutes = 10

# LATE right for both edge orders at both FB duty cycles, the arbiter's offset
# and the detector's reset in both modes; a project check run by make test,
# which no row reads
[[bench]]
name    = "arbiter"
command = "python3 benches/arbiter.py"
cell    = ["refbuf", "div456", "arbiter", "pfd"]
minutes = 15

# every case of the logic's own bench closed around the model, whose blocks
# are run at the corner, and the reset test
[[bench]]
name    = "logic"
command = "python3 benches/logic.py"
cell    = ["refbuf", "pfd", "cp", "lpf", "v2i", "ring", "tapbuf", "outbuf",
           "tspc4", "div456", "arbiter", "bias"]
minutes = 20

# ----------------------------------------------------------------------------
# Faults
# ----------------------------------------------------------------------------
# a decade slip in C1 that the model bench must show as lost phase margin
[[fault]]
patch = "tests/faults/filter_capacitor_decade.patch"
build = "make netlist"
fails = "spec:phase_margin"

# the NBIAS leg's mirror copy short of fins, which the model bench must show
# as a loop bandwidth under its row
[[fault]]
patch = "tests/faults/bias_mirror_fins.patch"
build = "make netlist"
fails = "spec:loop_bandwidth"

# a trim that steps the wrong way, which the logic bench's calibration and
# trim cases must show as failed; its whole case set carries listed misses of
# the ring's and the pump's range, so the fault is judged on these cases alone
[[fault]]
name    = "trim_step_sign"
patch   = "tests/faults/trim_step_sign.patch"
command = "make calibrations"
says    = "row logic_bench, missed"
