#!/usr/bin/env bash
# ============================================================================
# run.sh
# Set-up, then the filter at typical or the tests
# ============================================================================
set -euo pipefail
cd "$(dirname "$0")/.."

# ---------------------------------------------------------------- packages
export DEBIAN_FRONTEND=noninteractive
missing=""
for command in make patch iverilog vvp; do
    command -v "$command" >/dev/null || missing="$missing $command"
done
if [ -n "$missing" ]; then
    apt-get update -qq
    apt-get install -y -qq make patch iverilog
fi
python3 -m pip install --quiet --disable-pip-version-check numpy pytest
for command in ngspice xschem signoff; do
    command -v "$command" >/dev/null || { echo "missing tool: $command (comes with the EDA image)"; exit 1; }
done
mkdir -p "$HOME/.xschem"

# ---------------------------------------------------------------- job
case "${1:-}" in
    filter) make filter ;;
    test)   make test ;;
    *)      echo "usage: tools/run.sh filter|test"; exit 2 ;;
esac
