#!/bin/sh
# Range crossings at one corner
# usage: benches/crossings.sh CORNER OUTDIR
set -u
corner=$1
out=$2
signoff=${SIGNOFF:-signoff}
margin=1.05

# Run the dco bench first, since the divider runs at the top of this corner's range
echo "crossings: $corner dco started"
$signoff sim benches/crossings.toml dco --corner "$corner" -j 1 --out "$out/dco" > "$out/dco.log" 2>&1
dco_status=$?
top=$(sed -n 's/^f_highest_ghz = \([0-9.eE+-]*\)$/\1/p' "$out/dco/spec/dco/$corner/run.log" 2>/dev/null | tail -n 1)
if [ -z "$top" ] || ! awk -v top="$top" 'BEGIN { exit !(top > 3.0 && top < 6.0) }'; then
    echo "error: $corner: no top of range in the dco run, so the divider's top frequency is unknown"
    exit 1
fi

# Run the divider at the range top plus the margin, then the start-up and other block benches
ftop=$(awk -v top="$top" -v margin="$margin" 'BEGIN { printf "%.4e", top * margin * 1e9 }')
echo "crossings: $corner range top $top GHz, divider top $ftop Hz"
$signoff sim benches/crossings.toml divider --corner "$corner" -j 1 --at ftop="$ftop" \
    --out "$out/divider" > "$out/divider.log" 2>&1
divider_status=$?
$signoff sim benches/crossings.toml startup driver refbuf bbpd --corner "$corner" -j 1 \
    --out "$out/blocks" > "$out/blocks.log" 2>&1
blocks_status=$?
echo "crossings: $corner finished, dco exit $dco_status, divider exit $divider_status, blocks exit $blocks_status"
[ "$dco_status" = 0 ] && [ "$divider_status" = 0 ] && [ "$blocks_status" = 0 ]
