#!/usr/bin/env bash
# ======================================================================
# run.sh    run one ngspice deck, optionally at another corner
# ======================================================================
set -euo pipefail

if [[ $# -ne 1 && $# -ne 4 ]]; then
    echo "usage: benches/run.sh DECK [PROCESS VDD TEMP]" >&2
    exit 2
fi

command -v ngspice > /dev/null || { echo "run.sh: ngspice not found" >&2; exit 1; }
[[ -f $1 ]] || { echo "run.sh: no deck $1" >&2; exit 1; }

root=$(cd "$(dirname "$0")/.." && pwd)
deck=$(cd "$(dirname "$1")" && pwd)/$(basename "$1")
deck_dir=$(dirname "$deck")
name=$(basename "$deck" .sp)

# Runs go under build/benches unless BENCH_RUNS names another folder,
# which the tests do so that parallel test runs never share a log.
runs=${BENCH_RUNS:-$root/build/benches}

# ----------------------------------------------------------------------
# run folder and deck
# ----------------------------------------------------------------------
# A corner is set in a copy of the deck by rewriting its .lib section,
# .temp and vdd, each of which must appear exactly once. The copy lives
# in the run folder, so its relative paths are made absolute first.
if [[ $# -eq 1 ]]; then
    run=$runs/$name/as_written
    mkdir -p "$run"
    target=$deck
else
    process=$2
    vdd=$3
    temp=$4
    [[ $process =~ ^(tt|ss|ff|sf|fs)$ ]] || { echo "run.sh: unknown process $process" >&2; exit 2; }
    [[ $vdd =~ ^[0-9]+(\.[0-9]+)?$ ]] || { echo "run.sh: bad VDD $vdd" >&2; exit 2; }
    [[ $temp =~ ^-?[0-9]+$ ]] || { echo "run.sh: bad temperature $temp" >&2; exit 2; }

    label=$(printf '%s_%sC_%sv%s' "$process" "${temp/-/n}" "${vdd%%.*}" \
        "$(printf '%.2f' "$vdd" | cut -d. -f2)")
    run=$runs/$name/$label
    mkdir -p "$run"
    target=$run/$name.sp

    for pattern in '^\.lib .*sky130\.lib\.spice [a-z_]+$' '^\.temp ' '^\.param vdd *= '; do
        count=$(grep -c -E "$pattern" "$deck" || true)
        [[ $count -eq 1 ]] || { echo "run.sh: '$pattern' found $count times in $deck" >&2; exit 1; }
    done

    sed -E \
        -e "s#^(\.lib .*sky130\.lib\.spice) [a-z_]+\$#\1 $process#" \
        -e "s#^\.temp .*#.temp $temp#" \
        -e "s#^\.param vdd *= .*#.param vdd = $vdd#" \
        -e "s#^(\.(include|inc|lib)[[:space:]]+)([^/\$][^[:space:]]*)#\1$deck_dir/\3#" \
        "$deck" > "$target"
fi

# ----------------------------------------------------------------------
# simulation
# ----------------------------------------------------------------------
# ngspice exits 0 after most errors inside .control, so its log is
# searched as well as its status.
status=0
(cd "$run" && OMP_NUM_THREADS=1 ngspice -b "$target") > "$run/run.log" 2>&1 || status=$?

# A line that ngspice drops only draws a warning, and the deck would
# run without that device.
problems='^error|error:|failed|not available|could not|line, ignored'
if [[ $status -ne 0 ]] || grep -q -i -E "$problems" "$run/run.log"; then
    grep -i -E "$problems" "$run/run.log" >&2 || true
    echo "run.sh: $name failed, log in $run/run.log" >&2
    exit 1
fi

grep -E '^[A-Za-z_][A-Za-z0-9_.]* = [-+]?[0-9.]+([eE][-+]?[0-9]+)?$' "$run/run.log" \
    || { echo "run.sh: $name printed no figures" >&2; exit 1; }
