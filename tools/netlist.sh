#!/usr/bin/env bash
# ============================================================================
# netlist.sh    Netlist one leaf-cell schematic with xschem
# ============================================================================
set -euo pipefail
schematic=$1
output=$2
name=$(basename "$schematic" .sch)
mkdir -p "$(dirname "$output")"
rm -f "$output"

# xschem exits 1 with no netlist where HOME has no .xschem folder
home=$(mktemp -d)
mkdir -p "$home/.xschem"
NETLIST_DIR=$(cd "$(dirname "$output")" && pwd) HOME="$home" \
    xschem --rcfile xschemrc -n -s -q -x --tcl 'set undo_type memory' "$schematic" \
    >"$output.log" 2>&1 || true
rm -rf "$home"

# its exit code says nothing, so the netlist itself is checked
if ! grep -qi "^\.subckt $name " "$output"; then
    echo "netlist.sh: xschem wrote no .subckt $name from $schematic (see $output.log)" >&2
    exit 1
fi
if grep -qi "error" "$output.log"; then
    echo "netlist.sh: xschem reported an error on $schematic (see $output.log)" >&2
    exit 1
fi
