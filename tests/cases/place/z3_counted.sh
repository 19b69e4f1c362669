#!/bin/sh
# Stands in for z3, keeping in EMITCELLS_Z3_RECORD the greatest number of
# stand-ins that ran at once, and then runs the real z3 in its own place.
real=${EMITCELLS_REAL_Z3:-build/venv/bin/z3}
record=${EMITCELLS_Z3_RECORD:?EMITCELLS_Z3_RECORD names the record folder}
[ -x "$real" ] || { echo "z3_counted.sh: no z3 at $real" >&2; exit 3; }

# A stand-in still runs while its process shows the solver's arguments. A
# process that has ended but is not yet reaped shows none.
exec 9>> "$record/lock"
flock 9 || exit 3
touch "$record/started" "$record/greatest"
live=1
while read -r pid; do
    case $(tr '\0' ' ' 2> /dev/null < "/proc/$pid/cmdline") in
        *-smt2*) live=$((live + 1)) ;;
    esac
done < "$record/started"
echo $$ >> "$record/started"
greatest=$(cat "$record/greatest")
if [ "$live" -gt "${greatest:-0}" ]; then
    echo "$live" > "$record/greatest"
fi
exec 9>&-

exec "$real" "$@"
