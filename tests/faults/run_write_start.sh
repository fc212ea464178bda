#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# run_write_start.sh  write bench on a copy loaded with a wrong start
# ------------------------------------------------------------------------------
set -euo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
copy=$(mktemp -d)
trap 'rm -rf "$copy"' EXIT

# patched copy of the project
git -C "$root" ls-files -z --cached --others --exclude-standard \
  | (cd "$root" && tar --null -T - -cf -) | tar -xf - -C "$copy"
patch -d "$copy" -p1 --quiet < "$root/tests/faults/write_start_inverted.patch"

# write bench at tt
out="$copy/build/fault"
(cd "$copy" && signoff sim signoff/apacam.toml write --corner tt -j 1 --out "$out") > "$copy/sim.out" 2>&1 || true
log="$out/spec/write/tt/run.log"

# verdict
if [[ ! -f $log ]]; then
  echo "FAIL: the write bench left no log"; cat "$copy/sim.out"; exit 1
fi
if grep -qE '^(write_errors|t_write_ns) *=' "$log"; then
  echo "FAIL: the write bench printed a figure from a wrong start:"
  grep -E '^(write_errors|t_write_ns) *=' "$log"; exit 1
fi
if ! grep -q '^error: start state: xc5_1.q is .* not low' "$log"; then
  echo "FAIL: the run did not stop at the start check:"; tail -20 "$log"; exit 1
fi
echo "PASS: the start check stopped the write bench:"
grep '^error: start state' "$log"
