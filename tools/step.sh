#!/usr/bin/env bash
# ------------------------------------------------------------------
# step.sh    run one build step and record its wall time
# ------------------------------------------------------------------

set -uo pipefail

name=$1
shift
times=${STEP_TIMES:-build/steps.txt}
cores=$(nproc)

# run
start=$(date +%s.%N)
"$@"
status=$?
end=$(date +%s.%N)

# record
seconds=$(awk -v start="$start" -v end="$end" 'BEGIN { printf "%.1f", end - start }')
line=$(printf '%-20s %9s s  %3s cores  exit %s' "$name" "$seconds" "$cores" "$status")
mkdir -p "$(dirname "$times")"
echo "$line" >> "$times"
echo "step $line"

exit "$status"
