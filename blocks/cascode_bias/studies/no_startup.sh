#!/usr/bin/env bash
# ----------------------------------------------------------------------------------------------
# no_startup.sh  start-up benches of a copy without its kick devices
# ----------------------------------------------------------------------------------------------
# The copy is the committed tree at HEAD with tests/faults/no_startup.patch applied, so the
# product keeps no switch for it.  Prints the ramp_check bench at tt, 27 C, 3.3 V, and the
# start_full bench at the points of the row startup_full, where every leg must stay under 2 uA,
# and the recover bench at the points of the row recover.
set -euo pipefail
cd "$(dirname "$0")/../../.."
root=$PWD
python=${PYTHON:-$root/build/venv/bin/python}
copy=build/study/no_startup

# copy and patch
rm -rf "$copy"
mkdir -p "$copy"
git archive HEAD | tar -x -C "$copy"
patch -d "$copy" -p1 --quiet < tests/faults/no_startup.patch
mkdir -p "$copy/build"
ln -s "$root/build/venv" "$copy/build/venv"

# A row that misses on the copy is the study's finding, so signoff's exit 1 goes on; any other
# failure stops the study.
missed() { "$@" || [ $? -eq 1 ]; }

# build and run
cd "$copy"
"$python" -m nipstack build cascode_bias
missed signoff sim signoff/cascode_bias.toml ramp_check --schematic --corner tt --at temp=27 --at vdd=3.3
missed signoff sim signoff/cascode_bias.toml start_full --schematic --out build/signoff/no_startup_full
missed signoff sim signoff/cascode_bias.toml recover --schematic --out build/signoff/no_startup_recover
