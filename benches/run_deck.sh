#!/usr/bin/env bash
set -euo pipefail

if [ $# -lt 1 ] || [ $# -gt 2 ]; then
    echo "usage: benches/run_deck.sh DECK [NETLIST]" >&2
    exit 2
fi

deck=$(realpath "$1")
netlist=${2:+$(realpath "$2")}
root=$(cd "$(dirname "$0")/.." && pwd)
file=$(basename "$deck")
name=${file%.*}
run="$root/build/runs/$name"

# kit check
kit="${PDK_ROOT:?PDK_ROOT must name the folder that holds ihp-sg13g2}/ihp-sg13g2/libs.tech/ngspice"
for osdi in psp103 psp103_nqs r3_cmc mosvar; do
    if [ ! -f "$kit/osdi/$osdi.osdi" ]; then
        echo "run_deck: $kit/osdi/$osdi.osdi not found" >&2
        exit 2
    fi
done

# fresh run folder
rm -rf "$run"
mkdir -p "$run"
cp "$deck" "$run/"
if [ -n "$netlist" ]; then
    cp "$netlist" "$run/dut.spice"
fi

# the kit's paths through PDK_ROOT, as the benches of knot/bench/spice.py have them
python3 -c 'import sys; sys.path.insert(0, sys.argv[1]); from knot.bench.spice import SPICEINIT; print(SPICEINIT, end="")' \
    "$root" > "$run/.spiceinit"

# simulate without PDK, so that a path still built from it fails instead of loading the other kit
cd "$run"
status=0
env -u PDK OMP_NUM_THREADS=1 ngspice -b "$file" > run.log 2>&1 || status=$?
tr '\r' '\n' < run.log | grep -v 'Reference value' || true

# verdict
if [ "$status" -ne 0 ]; then
    echo "run_deck: ngspice exited with $status, log in build/runs/$name/run.log" >&2
    exit "$status"
fi

# An .ic on a net that the netlist lacks is only a warning in ngspice, and
# the run would then start from the wrong state, so it counts as an error.
if grep -q -i -E 'error|failed!|IC on non-existent node' run.log; then
    echo "run_deck: ngspice reported an error, log in build/runs/$name/run.log" >&2
    exit 1
fi
