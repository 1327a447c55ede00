#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# check_generated.sh: committed generated files equal their generator's output
# ---------------------------------------------------------------------------
set -euo pipefail

scratch=$(mktemp -d)
trap 'rm -rf "$scratch"' EXIT

compare() {
    local committed=$1
    shift
    "$@" "$scratch/$(basename "$committed")"
    if ! cmp -s "$scratch/$(basename "$committed")" "$committed"; then
        echo "check_generated: $committed differs from the output of $*" >&2
        exit 1
    fi
    echo "check_generated: $committed equals the output of $*"
}

compare xschem/kistra_ladder.sch  tclsh   scripts/ladder_sch.tcl
