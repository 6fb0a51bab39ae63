#!/usr/bin/env bash
# ======================================================================
# corners.sh    run one review deck at the ten corners
# ======================================================================
set -euo pipefail

root=$(cd "$(dirname "$0")/../../.." && pwd)
deck=$1
export BENCH_RUNS=${BENCH_RUNS:-$root/build/review_lat_1}

corners=(
    "tt 1.80 25"  "ss 1.60 125"  "ff 1.95 -40"  "ss 1.60 -40"  "ff 1.95 125"
    "sf 1.60 -40" "fs 1.60 -40"  "sf 1.95 125"  "fs 1.95 125"  "fs 1.60 125"
)

for corner in "${corners[@]}"; do
    echo "== $corner"
    # shellcheck disable=SC2086
    "$root/benches/run.sh" "$deck" $corner || echo "FAILED $corner"
done
