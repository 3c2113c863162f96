#!/usr/bin/env bash
# ============================================================================
# crossings.sh    Shortest block benches at the range crossings
# ============================================================================
set -uo pipefail
config=signoff/blendt.toml
benches=${BENCHES:-"arbiter pump hold ring divider model powerup"}
cores=${CORES:-2}
out=build/crossings
mkdir -p "$out"

# name, corner, vdd, temperature, passive scale
crossings=(
    "slow_cold        ss 0.665 -40 1.2"
    "fast_hot_low     ff 0.665 125 0.8"
    "slow_hot_fastrc  ss 0.665 125 0.8"
    "fast_cold_slowrc ff 0.735 -40 1.2"
)

# the four crossings run side by side, each on its own cores and folder
for line in "${crossings[@]}"; do
    read -r name corner vdd temp scale <<<"$line"
    signoff sim "$config" $benches --corner "$corner" -j "$cores" \
        --at vdd="$vdd" --at temp="$temp" --at res_scale="$scale" --at cap_scale="$scale" \
        --out "$out/$name" >"$out/$name.txt" 2>&1 &
done
wait

# a failed crossing is recorded rather than ending the run early
status=0
for line in "${crossings[@]}"; do
    read -r name corner vdd temp scale <<<"$line"
    echo "crossing $name: $corner, $vdd V, $temp C, passives $scale"
    cat "$out/$name.txt"
    grep -q "runs failed\|exited with\|not measured" "$out/$name.txt" && status=1
done
exit $status
