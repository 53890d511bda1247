#!/usr/bin/env bash
# Magic batch run
set -uo pipefail
if [ $# -lt 2 ]; then
    echo "usage: outlay/magic.sh RUN_FOLDER SCRIPT [NAME=VALUE...]" >&2
    exit 2
fi
folder=$1
script=$2
shift 2
name=$(basename "$script" .tcl)
rcfile=${PDK_ROOT:-/opt/pdk}/sky130A/libs.tech/magic/sky130A.magicrc

# Keep Magic's log in the run folder
mkdir -p "$folder"
log=$folder/magic.log
env OUTLAY_SCRIPT="$script" "$@" magic -dnull -noconsole -rcfile "$rcfile" \
    outlay/run_magic.tcl </dev/null >"$log" 2>&1
status=$?

# Print the script's own lines and every warning and error. Each start of
# Magic under Tcl 8.6 warns about RLIMIT_NOFILE, which is harmless here.
grep -E "^($name|drc|guard ring):|[Ee]rror|ERROR|[Ww]arning|WARNING|numeric" "$log" \
    | grep -v "RLIMIT_NOFILE"
echo "$name: Magic's log is $log"
if [ $status -ne 0 ]; then
    echo "$name: Magic exited with $status" >&2
fi
exit $status
