#!/bin/bash
# Development run of the pump bench with the bias stand-in (benches/dev/pump_bias_standin.sp)
# in place of pasco_bias: bash benches/dev/pump_standin.sh [CORNER] [signoff sim options...]
set -euo pipefail
corner=${1:-tt}; shift || true
PUMP_BIAS_STANDIN=benches/dev/pump_bias_standin.sp exec signoff sim signoff/pasco.toml pump --corner "$corner" "$@"
