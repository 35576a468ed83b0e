#!/usr/bin/env bash
# Operating-point log cases
set -euo pipefail
cd "$(dirname "$0")"

# Write each log with its generator on the first line
for name in op_fallback op_clean; do
  echo "op_logs: running $name.sp"
  { echo "* ngspice log of tests/cases/$name.sp, written by tests/cases/op_logs.sh"; ngspice -b "$name.sp" 2>&1; } > "$name.log"
done
