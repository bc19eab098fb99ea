#!/bin/sh
# Builds the ROM column from another code in a copy of the project, holds it to DRC and LVS,
# and reads every word on its merged extracted netlist at tt, ss and ff at 1.8 V.
# usage: blocks/romcol/other_code.sh CODE [FOLDER]   (run from the project's root)
set -eu

if [ $# -lt 1 ] || [ $# -gt 2 ]; then
    echo "usage: $0 CODE [FOLDER]" >&2
    exit 2
fi
root=$(pwd)
code=$(realpath "$1")
copy=$(realpath -m "${2:-build/other_code}")
[ -f "$root/signoff/romcol.toml" ] || { echo "$0: run it from the project's root" >&2; exit 2; }
[ -x "$root/.venv/bin/python" ] && [ -x "$root/.venv-hdl21/bin/python" ] || { echo "$0: run make setup first" >&2; exit 2; }

rm -rf "$copy"
mkdir -p "$copy/blocks" "$copy/tests"
cp -r "$root/kasp" "$root/benches" "$root/signoff" "$copy/"
cp -r "$root/tests/cases" "$copy/tests/"
cp -r "$root/blocks/romcol" "$root/blocks/preamp" "$copy/blocks/"
cp "$code" "$copy/blocks/romcol/code.hex"

# the venvs are shared; PYTHONPATH puts the copy's own kasp ahead of the project's
ln -s "$root/.venv" "$copy/.venv"
cd "$copy"
export PYTHONPATH="$copy"
.venv/bin/python -m kasp.bench_words
"$root/.venv-hdl21/bin/python" -m kasp.build netlist build/netlist >/dev/null
.venv/bin/python -m kasp.build gds build/gds >/dev/null

# the array of the tests' second code is named from its difference to the product's code, which
# the copy has changed, so the copy's configuration takes the name that the copy builds
arrays='from kasp.cells import COLUMN; from kasp.blocks.rom_array import cell_name
print(*[cell_name(**params) for kind, params in COLUMN if kind == "rom_array" and "code" in params])'
before=$(cd "$root" && PYTHONPATH="$root" .venv/bin/python -c "$arrays")
after=$(.venv/bin/python -c "$arrays")
sed -i "s/\"$before\"/\"$after\"/" signoff/romcol.toml

signoff run signoff/romcol.toml --only drc,lvs
signoff extract -D merged= signoff/romcol.toml romcol
mkdir -p build/merged
.venv/bin/python -m kasp.merge build/extracted/romcol.spice build/merged/romcol.spice
signoff sim signoff/romcol.toml read --corner tt,ss,ff --at vdd=1.8 --samples 0 --out build/read
for log in build/read/spec/read/*/post.log; do
    echo "== $log"
    cat "$log"
done
