#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."
root=$(pwd -P)

FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
work=$(realpath -m "${1:-build/flow}")
case $work in
    "$root"/build/?*) ;;
    *) echo "flow/run.sh: the work folder must be inside build/, not $work" >&2; exit 2 ;;
esac

# The flow's helper scripts run python3 from PATH and need PyYAML, which the
# project's environment lacks, so that environment is taken off PATH here.
kept=""
IFS=: read -ra entries <<<"$PATH"
for entry in "${entries[@]}"; do
    if [ "$(realpath -m -- "${entry:-.}")" != "$root/build/venv/bin" ]; then
        kept=${kept:+$kept:}$entry
    fi
done
PATH=$kept

rm -rf "$work"
mkdir -p "$work"

# The flow's make lvs is left out, because it fails as installed.
flow=(make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2)
"${flow[@]}" finish
"${flow[@]}" drc
