#!/bin/sh
# Recorded run on a patched copy of the tree: NAME PATCH BENCH CORNER
set -eu

name=$1
patch_file=$2
bench=$3
corner=$4
root=$(pwd)
copy=build/runs/$name

# fresh copy of the tracked files as they stand in the worktree
rm -rf "$copy"
mkdir -p "$copy"
git ls-files -z | tar --null -T - -cf - | tar -xf - -C "$copy"

# the patch must apply in full, or the run means nothing
patch -d "$copy" -p1 --forward --batch < "$patch_file"

cd "$copy"
make all > build.log 2>&1 || { tail -20 build.log; exit 1; }
status=0
signoff sim signoff/bukira.toml "$bench" --corner "$corner" --samples 0 -j 1 --out build/sim \
    > sim.log 2>&1 || status=$?

# figures of the run, then the detector's view of each walked code
grep -E "^($bench $corner:|row )" sim.log || true
grep -hE "^(found_code|best|iip3|code_error_lsb|sweep:|search frame:|detector terms:|flag:)" \
    build/sim/spec/$bench/$corner*/run.log > "$root/$copy.result" || true
cat "$root/$copy.result"
exit $status
