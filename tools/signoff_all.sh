#!/usr/bin/env bash
# Sign off every configuration
# The drawn cells' own configurations are short and mostly single-threaded, so they run beside the
# whole-circuit one; each prints its output when it is done.
set -uo pipefail
cd "$(dirname "$0")/.."

status=0
mkdir -p build/ci build/signoff
whole=signoff/halsh.toml
[ -f "$whole" ] || { echo "missing $whole"; exit 1; }
cells=()
for config in signoff/*.toml; do
    case "$config" in
        *.limits.toml|"$whole") continue ;;
        *) cells+=("$config") ;;
    esac
done

# start the drawn cells
pids=()
for config in "${cells[@]}"; do
    name=$(basename "$config" .toml)
    echo "starting signoff run $config"
    signoff run "$config" > "build/ci/$name.log" 2>&1 &
    pids+=($!)
done

# run the whole circuit, recording the commit for the datasheet
echo "signoff run $whole"
git describe --always --dirty --abbrev=12 > "build/signoff/$(basename "$whole" .toml).commit"
signoff run "$whole" || status=1

# collect the drawn cells
for index in "${!cells[@]}"; do
    config=${cells[$index]}
    result=0
    wait "${pids[$index]}" || result=1
    echo "signoff run $config"
    cat "build/ci/$(basename "$config" .toml).log"
    [ "$result" -eq 0 ] || status=1
done

echo "open items (signoff/pending):"
if [ -s signoff/pending ]; then cat signoff/pending; else echo "none"; fi
exit $status
