#!/usr/bin/env bash
# ============================================================================
# run_block.sh
# Run one block deck and print its named figures
# ============================================================================
set -uo pipefail

if [ $# -lt 2 ]; then
    echo "usage: run_block.sh DECK FIGURE..." >&2
    exit 2
fi
deck=$1
shift
log="${deck%.sp}.log"

# The deck runs from its own folder, so that its relative includes hold.
if ! (cd "$(dirname "$deck")" && ngspice -b "$(basename "$deck")") > "$log" 2>&1; then
    tail -20 "$log"
    echo "$deck: ngspice failed, see $log" >&2
    exit 1
fi

status=0
for figure in "$@"; do
    line=$(grep -E "^$figure = [-+0-9.eE]+$" "$log" | tail -1)
    if [ -z "$line" ]; then
        echo "$deck: no figure $figure, see $log" >&2
        status=1
    else
        echo "$line"
    fi
done
exit $status
