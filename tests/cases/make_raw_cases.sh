#!/bin/sh
# Write the raw-file test cases into a folder: an RC step in binary and ASCII, and damaged copies
set -e
out=${1:?usage: make_raw_cases.sh FOLDER}
mkdir -p "$out"
cd "$out"
work=$(mktemp -d)
cat > "$work/rc.sp" <<'DECK'
rc step for the raw reader
v1 in 0 pwl(0 0 1n 1) ac 1
r1 in out 1k
c1 out 0 1p
.control
set num_threads=1
tran 0.1n 5n
write rc_binary.raw v(in) v(out)
set filetype=ascii
write rc_ascii.raw v(in) v(out)
ac dec 2 1k 1g
write rc_ac_ascii.raw v(out)
.endc
.end
DECK

echo "running ngspice on the RC deck"
(cd "$work" && ngspice -b rc.sp > rc.log 2>&1)
cp "$work/rc_binary.raw" "$work/rc_ascii.raw" "$work/rc_ac_ascii.raw" .

echo "cutting the truncated copies"
size=$(wc -c < rc_binary.raw)
head -c $((size - 100)) rc_binary.raw > rc_binary_truncated.raw
lines=$(wc -l < rc_ascii.raw)
head -n $((lines - 7)) rc_ascii.raw > rc_ascii_truncated.raw
sed "30s/e/x/" rc_ascii.raw > rc_ascii_garbled.raw
rm -rf "$work"
echo "done"
