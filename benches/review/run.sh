#!/usr/bin/env bash
set -uo pipefail

if [ $# -ne 2 ]; then
    echo "usage: benches/review/run.sh FOLDER NETLIST" >&2
    exit 2
fi

here=$(cd "$(dirname "$0")" && pwd)
folder=$(realpath "$1")
netlist=$(realpath "$2")
jobs=${JOBS:-7}

# one ngspice process per deck, each on one thread
ls "$folder"/*.sp | xargs -P "$jobs" -I{} sh -c \
    '"$0/../run_deck.sh" "$1" "$2" > /dev/null 2>&1 || echo "failed: $1"' "$here" {} "$netlist"
