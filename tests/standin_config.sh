#!/usr/bin/env bash
# Stand-in configuration
set -euo pipefail

cell=$1
standin=$2
config=$3

# Copy the configuration without its faults, with the cell taken from the stand-in
# The cell's layout keys are dropped, so the stand-in is simulated and not the extraction.
awk -v cell="$cell" -v standin="$standin" '
  /^\[\[fault\]\]/ { skip = 1 }
  skip { next }
  /^\[/ { inside = 0 }
  inside && /^(layout|extracted) *=/ { next }
  { print }
  $0 == "name = \"" cell "\"" { print "schematic = \"" standin "\""; inside = 1 }
' signoff/readout.toml > "$config"
grep -q "$standin" "$config"
