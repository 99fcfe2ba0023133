#!/usr/bin/env bash
# Benchmark (not a timed test): synthesise and verify all 65,536 four-input functions,
# by each method, and print the wall time. Writes reports/bench_synth.md.
set -euo pipefail
cd "$(dirname "$0")/.."
SWEEP=build/bin/imslice_synth_sweep
[ -x $SWEEP ] || { echo "bench/synth.sh: error: $SWEEP missing; run make build" >&2; exit 2; }
start=$(date +%s.%N)
$SWEEP --all 4 > /tmp/bench_synth.$$.txt
end=$(date +%s.%N)
{
  echo "# Benchmark: all 65,536 four-input functions, synthesised and verified"
  echo
  echo "Host: $(nproc) cores, $(uname -m); one thread. Wall time of the whole sweep: $(echo "$end - $start" | bc) s."
  echo "Per-method time (s) is the last column (kmap and tabular include the disjoint comparison they make)."
  echo
  cat /tmp/bench_synth.$$.txt
} > reports/bench_synth.md
rm -f /tmp/bench_synth.$$.txt
cat reports/bench_synth.md
