#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."

# reset test
make -s reset_test
