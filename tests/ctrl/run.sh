#!/bin/sh
# Runs the controller's short self-checking test (tb_apacam_ctrl.sv) in Icarus Verilog.
#   tests/ctrl/run.sh                 the controller in rtl/apacam_ctrl.sv
#   tests/ctrl/run.sh some/ctrl.sv    another copy of it (a planted fault patched into a copy)
# Prints one line per failed check, then "N passed, N failed"; exits non-zero on any failure,
# and on a compile error. IVERILOG and VVP may name other binaries (default: from PATH).
set -eu
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
rtl=${1:-$root/rtl/apacam_ctrl.sv}
iverilog=${IVERILOG:-iverilog}
vvp=${VVP:-vvp}
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
"$iverilog" -g2012 -Wall -o "$work/tb.vvp" "$here/tb_apacam_ctrl.sv" "$rtl"
"$vvp" -n "$work/tb.vvp"
