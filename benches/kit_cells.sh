#!/usr/bin/env bash
# ==============================================================================
# kit_cells.sh    kit cells that decks use and a netlist lacks
# ==============================================================================
set -euo pipefail

# usage: kit_cells.sh NETLIST OUT FILE...
netlist=${1:?netlist}
out=${2:?output file}
shift 2
(( $# > 0 )) || { echo "kit_cells: no deck files given" >&2; exit 2; }
kit=${PDK_ROOT:?}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

used=$(cat "$@" | grep -ohi 'sky130_fd_sc_hd__[a-z0-9_]*' | tr 'A-Z' 'a-z' | sort -u | tr '\n' ' ')
defined=$(awk 'tolower($1) == ".subckt" { print tolower($2) }' "$netlist" | tr '\n' ' ')
awk -v cells="$used" -v skip="$defined" '
  BEGIN {
    n = split(cells, list, " "); for (i = 1; i <= n; i++) want[list[i]] = 1
    n = split(skip, list, " "); for (i = 1; i <= n; i++) delete want[list[i]]
  }
  tolower($1) == ".subckt" { keep = (tolower($2) in want) }
  keep { print }
  tolower($1) == ".ends" { keep = 0 }
' "$kit" > "$out"
