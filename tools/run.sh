#!/usr/bin/env bash
# ============================================================================
# run.sh
# Set-up, then the filter at typical or the tests
# ============================================================================
set -euo pipefail
cd "$(dirname "$0")/.."

# ---------------------------------------------------------------- packages
setup() {
    export DEBIAN_FRONTEND=noninteractive
    local missing=""
    for command in make patch iverilog vvp tclsh; do
        command -v "$command" >/dev/null || missing="$missing $command"
    done
    if [ -n "$missing" ]; then
        apt-get update -qq
        apt-get install -y -qq make patch iverilog tcl
    fi
    python3 -m pip install --quiet --disable-pip-version-check numpy pytest matplotlib
    for command in ngspice xschem magic verilator openroad signoff; do
        command -v "$command" >/dev/null || { echo "missing tool: $command (comes with the EDA image)"; exit 1; }
    done
    mkdir -p "$HOME/.xschem"
}

# ---------------------------------------------------------------- one bench at typical
# signoff sim exits non-zero when any row is unmet, pending or not. The bench
# counts as run when it printed its figures and every unmet row stands in
# signoff/pending; any other unmet row, or no rows at all, is a failure.
bench() {
    local name=$1 log="build/$1.tt.log" status=0
    mkdir -p build
    signoff sim signoff/ankaline.toml "$name" --corner tt 2>&1 | tee "$log" || status=$?

    if ! grep -Eq "^$name tt: [a-z_0-9]+=[-+0-9.]" "$log"; then
        echo "run.sh: $name printed no figures (signoff sim exit $status)"
        return 1
    fi
    if ! grep -q '^row ' "$log"; then
        echo "run.sh: signoff sim judged no row of $name (exit $status)"
        return 1
    fi

    local row state pending="" failed=""
    while IFS= read -r line; do
        row=${line#row }
        row=${row%%,*}
        state=${line#row "$row", }
        case "$state" in
            met*) continue ;;
        esac
        if grep -Eq "^ankaline[^:[:space:]]*:spec:$row[[:space:]]" signoff/pending; then
            pending="$pending $row"
        else
            failed="$failed $row"
        fi
    done < <(grep '^row ' "$log")

    if [ -n "$pending" ]; then
        echo "run.sh: pending rows, listed in signoff/pending:$pending"
    fi
    if [ -n "$failed" ]; then
        echo "run.sh: unmet rows not in signoff/pending:$failed"
        return 1
    fi
    if [ "$status" -ne 0 ] && [ -z "$pending" ]; then
        echo "run.sh: signoff sim exit $status with every row met"
        return 1
    fi
    return 0
}

# ---------------------------------------------------------------- job
case "${1:-}" in
    filter) setup; make all; bench filter ;;
    bench)  bench "${2:?usage: tools/run.sh bench NAME}" ;;
    test)   setup; make test ;;
    *)      echo "usage: tools/run.sh filter|test|bench NAME"; exit 2 ;;
esac
