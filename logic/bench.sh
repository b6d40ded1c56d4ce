#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."

# reset test
make -s reset_test

# calibration cases around the receiver model
python3 -m measure.logic_bench
