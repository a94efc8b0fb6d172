#!/bin/sh
# Deliberate-bug patch against one transistor bench at one corner, on a copy of the tree.
# Passes only when the bench fails with the message that ends the patch's header. The runs take minutes,
# so it is run by hand and each outcome is recorded in the block's description.
set -eu
if [ $# -ne 3 ]; then
  echo "usage: tests/bench_fault.sh tests/cases/PATCH.diff BENCH CORNER" >&2
  exit 2
fi
patch_file=$1 bench=$2 corner=$3
root=$(cd "$(dirname "$0")/.." && pwd)

expected=$(sed '/^$/q' "$root/$patch_file" | tr '\n' ' ' | sed 's/.*: //; s/ *$//')
if ! head -1 "$root/$patch_file" | grep -q '^Deliberate test bug' || [ -z "$expected" ]; then
  echo "FAIL $patch_file: no deliberate-bug header that ends in the expected message"
  exit 1
fi

# copy of the committed tree, with the built venv and logic
copy=$(mktemp -d)
(cd "$root" && git ls-files -z | xargs -0 cp --parents -t "$copy")
mkdir -p "$copy/build"
ln -s "$root/build/venv" "$copy/build/venv"
cp -r "$root/build/rtl" "$copy/build/rtl"
if ! (cd "$copy" && patch -p1 --batch --forward -i "$root/$patch_file") > "$copy/patch.log" 2>&1; then
  echo "FAIL $patch_file does not apply, see $copy/patch.log"
  exit 1
fi

(cd "$copy" && signoff sim signoff/ragvane.toml "$bench" --corner "$corner") > "$copy/sim.log" 2>&1 || true
log=$copy/build/signoff/ragvane.sim.$bench/spec/$bench/$corner/command.log
if [ ! -f "$log" ]; then
  echo "FAIL $patch_file: the $bench bench left no log, see $copy/sim.log"
  exit 1
fi
if grep -q "failed: .*$expected" "$log"; then
  echo "CAUGHT $patch_file: $(grep "failed: " "$log" | head -1)"
else
  echo "FAIL $patch_file: the $bench bench at $corner did not fail with \"$expected\", see $log"
  exit 1
fi
