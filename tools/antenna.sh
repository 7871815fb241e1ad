#!/usr/bin/env bash
# The kit's antenna deck on each GDS given, one thread each; any marker, a failed run or a missing report fails.
# Usage: tools/antenna.sh OUT_DIR CELL.gds...
set -uo pipefail
out=$1
shift
[[ $# -gt 0 ]] || { echo "antenna: no GDS given" >&2; exit 1; }
deck=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py
[[ -f $deck ]] || { echo "antenna: no deck at $deck" >&2; exit 1; }

failed=0
for gds in "$@"; do
    cell=$(basename "$gds" .gds)
    dir=$out/$cell
    rm -rf "$dir"
    mkdir -p "$dir"
    if [[ ! -f $gds ]]; then
        echo "antenna: $cell: no GDS at $gds" >&2
        failed=1
        continue
    fi
    "${PYTHON_EXE:-python3}" "$deck" --path="$gds" --topcell="$cell" --antenna_only --mp=1 --run_dir="$dir" > "$dir/run.log" 2>&1
    status=$?
    report=$(ls "$dir"/*_antenna.lyrdb 2>/dev/null | head -1)
    if [[ -z $report ]]; then
        echo "antenna: $cell: the deck wrote no report (exit $status), see $dir/run.log" >&2
        failed=1
        continue
    fi
    markers=$(grep -c '<item>' "$report")
    if [[ $status -ne 0 || $markers -ne 0 ]] || ! grep -q 'No DRC violations detected' "$dir/run.log"; then
        echo "antenna: $cell: $markers markers (exit $status): $(grep -o "Violated rules are : .*" "$dir/run.log")" >&2
        failed=1
        continue
    fi
    echo "antenna: $cell: no marker"
done
exit $failed
