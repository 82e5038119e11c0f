#!/bin/bash
# The divider's short test (the pointer fault's own test, signoff/mudlark.toml): the divider bench's
# first top part alone (slots 0 and 1: (16,0) then (16,7), and (16,1), fractional, every tap selected
# in turn) at the typical corner, on the netlists in build/xschem, with the kit's tt models
# (benches/loop/header.sh). Exits 1 and prints "divider short test: FAILED" when a period is wrong,
# or when the run or a measure fails. About two CPU-minutes, one ngspice process.
#   bash benches/divider/short.sh [WORK]      (default build/divider-short)
set -euo pipefail
cd "$(dirname "$0")/../.."
work=${1:-build/divider-short}
rm -rf "$work"; mkdir -p "$work"
work=$(cd "$work" && pwd)
for cell in phase_sel pointer mod_counter cycle_counter bbpd; do
    [ -f build/xschem/$cell.spice ] || { echo "divider short test: build/xschem/$cell.spice is missing (make netlists)"; exit 1; }
done
bash benches/loop/header.sh tt > "$work/header.spice"
export PDK=ihp-sg13g2                  # the kit's .spiceinit names its folders by PDK_ROOT and PDK
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$work/.spiceinit"     # the kit's OSDI models
echo "set num_threads=1" >> "$work/.spiceinit"
cat build/xschem/phase_sel.spice build/xschem/pointer.spice build/xschem/mod_counter.spice \
    build/xschem/cycle_counter.spice build/xschem/bbpd.spice > "$work/cells.spice"
: "${PDK_ROOT:?divider short test: PDK_ROOT is not set}"
export SIGNOFF_DIR="$work" SIGNOFF_HEADER="$work/header.spice" SIGNOFF_NETLIST="$work/cells.spice"
export SIGNOFF_CORNER=tt SIGNOFF_VDD=1.2
deck=$(python3 benches/divider/divbench.py short-decks)
start=$(date +%s)
( cd "$work" && ngspice -b "$deck.sp" > "$deck.log" 2> "$deck.err" ) || {
    echo "divider short test: FAILED, ngspice stopped on $deck; see $work/$deck.log"; exit 1; }
echo "divider short test: $deck ran in $(( $(date +%s) - start )) s" >&2
python3 benches/divider/divbench.py short-figures
