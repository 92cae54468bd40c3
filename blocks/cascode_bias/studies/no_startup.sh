#!/usr/bin/env bash
# ----------------------------------------------------------------------------------------------
# no_startup.sh  1 us ramp of a copy without its start-up device
# ----------------------------------------------------------------------------------------------
# The copy is the committed tree at HEAD with tests/faults/no_startup.patch applied, so the
# product keeps no switch for it.  Prints the ramp_check bench at tt, 27 C, 3.3 V.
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

# build and run
cd "$copy"
"$python" -m nipstack build cascode_bias
signoff sim signoff/cascode_bias.toml ramp_check --schematic --corner tt --at temp=27 --at vdd=3.3
