#!/usr/bin/env bash
# Stand-in configuration
set -euo pipefail

cell=$1
standin=$2
config=$3

# Copy the configuration without its faults, with the cell taken from the stand-in
awk -v cell="$cell" -v standin="$standin" '
  /^\[\[fault\]\]/ { skip = 1 }
  skip { next }
  { print }
  $0 == "name = \"" cell "\"" { print "schematic = \"" standin "\"" }
' signoff/readout.toml > "$config"
grep -q "$standin" "$config"
