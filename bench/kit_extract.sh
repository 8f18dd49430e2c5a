#!/bin/sh
set -eu

bench=$(cd "$(dirname "$0")" && pwd)
out=$bench/../build/kit_paths/extract
: "${PDK_ROOT:=/opt/pdk}"
export PDK_ROOT
magic=${MAGIC:-/usr/local/bin/magic}
rc=$PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

# Magic drops .ext files and its own state in the working folder, so it runs in build/ only.
rm -rf "$out"
mkdir -p "$out"
cd "$out"
cp "$bench/kit_extract.tcl" .
"$magic" -dnull -noconsole -rcfile "$rc" kit_extract.tcl > magic.log 2>&1 </dev/null

grep '^kit_extract' magic.log
for cell in sg13g2_inv_1 sg13g2_inv_2 sg13g2_inv_4 sg13g2_inv_8 sg13g2_buf_1 sg13g2_buf_4; do
  if [ ! -s "$cell.spice" ] || ! grep -q "^.subckt $cell " "$cell.spice"; then
    echo "kit_extract: Magic wrote no subcircuit for $cell, see $out/magic.log" >&2
    exit 1
  fi
done
if grep -iE '^(error|.*\berror\b)' magic.log; then
  echo "kit_extract: Magic reported errors, see $out/magic.log" >&2
  exit 1
fi
