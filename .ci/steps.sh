# ======================================================================
# steps.sh    step times, counted runs and the CI step table
# ======================================================================

STEP_FILE=${STEP_FILE:-build/ci/steps.tsv}
STEP_ORDER="install|build|rules|template|check|place|draw|extract|characterise|verilog|block|cargo test|signoff"

# ----------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------

# Each record is a tab-separated line of the step file.
#   time     STEP  MICROSECONDS
#   command  STEP
#   runs     STEP  TEXT
#   part     STEP  NAME  MICROSECONDS  TEXT
#   failed   STEP
# A part is a share of its step's time, so it is not added to the total.
# A part whose time is unknown gives - for its microseconds.

step_time_record() {
    printf 'time\t%s\t%s\n' "$1" "$2" >> "$STEP_FILE"
}

step_command_record() {
    printf 'command\t%s\n' "$1" >> "$STEP_FILE"
}

step_runs_record() {
    printf 'runs\t%s\t%s\n' "$1" "$2" >> "$STEP_FILE"
}

step_part_record() {
    printf 'part\t%s\t%s\t%s\t%s\n' "$1" "$2" "$3" "$4" >> "$STEP_FILE"
}

step_failed_record() {
    printf 'failed\t%s\n' "$1" >> "$STEP_FILE"
}

# ----------------------------------------------------------------------
# Timed command
# ----------------------------------------------------------------------

# The command runs in an || list, where bash ignores set -e, so it must
# return its own failures.
step_time() {
    local step=$1
    shift
    local start status=0
    start=${EPOCHREALTIME/./}
    "$@" || status=$?
    step_time_record "$step" $(( ${EPOCHREALTIME/./} - start ))
    return "$status"
}

# ----------------------------------------------------------------------
# Make output
# ----------------------------------------------------------------------

step_of_line() {
    local line=$1
    step_seen=
    if [[ $line =~ (^|[[:space:]])([^[:space:]]*/)?emitcells[[:space:]]+(rules|template|check|place|draw|characterise|verilog)([[:space:]]|$) ]]; then
        step_seen=${BASH_REMATCH[3]}
    elif [[ $line =~ (^|[[:space:]])signoff[[:space:]]+extract[[:space:]] ]]; then
        step_seen=extract
    elif [[ $line =~ (^|[[:space:]])block/(flow\.sh|timing\.tcl)([[:space:]]|$) ]]; then
        step_seen=block
    elif [[ $line =~ ^cargo[[:space:]]+build([[:space:]]|$) ]]; then
        step_seen=build
    elif [[ $line =~ ^[^[:space:]]*python[0-9.]*[[:space:]]+-m[[:space:]]+venv[[:space:]] ]]; then
        step_seen=build
    elif [[ $line =~ ^[^[:space:]]*/pip[0-9.]*[[:space:]]+install[[:space:]] ]]; then
        step_seen=build
    elif [[ $line =~ ^cargo[[:space:]]+test([[:space:]]|$) ]]; then
        step_seen="cargo test"
    elif [[ $line =~ ^signoff[[:space:]]+run([[:space:]]|$) ]]; then
        step_seen=signoff
    fi
}

# Reads make's output and passes it on. Each recipe line that make echoes
# starts a step, which lasts until the next one starts. Sign-off is the
# last recipe of make test, and its fault builds may print recipe lines of
# their own, so once it starts it holds the rest of the output.
step_follow_make() {
    local fallback=$1
    local line current= start started now
    local passed=0 failed=0 results=0
    local spice_runs=0 spice_tenths=0 spice_counts=0
    start=${EPOCHREALTIME/./}
    started=$start

    while IFS= read -r line || [[ -n $line ]]; do
        printf '%s\n' "$line"

        if [[ $line =~ ^test\ result:\ [A-Za-z]+\.\ ([0-9]+)\ passed\;\ ([0-9]+)\ failed\; ]]; then
            passed=$(( passed + BASH_REMATCH[1] ))
            failed=$(( failed + BASH_REMATCH[2] ))
            results=$(( results + 1 ))
        fi

        # The characteriser's own count of ngspice runs and their CPU time
        if [[ $line =~ ^characterise:\ +([^[:space:]]+)\ +([^[:space:]]+)\ +([0-9]+)\ ngspice\ runs\ +([0-9.]+)\ s\ CPU$ ]]; then
            step_part_record characterise "${BASH_REMATCH[1]} ${BASH_REMATCH[2]}" - \
                "${BASH_REMATCH[3]} runs, ${BASH_REMATCH[4]} s CPU"
        elif [[ $line =~ ^characterise:\ ([0-9]+)\ ngspice\ runs,\ ([0-9]+)\.([0-9])\ s\ CPU ]]; then
            spice_runs=$(( spice_runs + BASH_REMATCH[1] ))
            spice_tenths=$(( spice_tenths + 10#${BASH_REMATCH[2]} * 10 + BASH_REMATCH[3] ))
            spice_counts=$(( spice_counts + 1 ))
        fi

        # The block's own flow time, and its slack at each corner
        if [[ $line =~ ^block:\ flow\ ([0-9]+)\.([0-9])\ s\ wall,\ ([0-9]+)\ cores$ ]]; then
            step_part_record block flow $(( 10#${BASH_REMATCH[1]} * 1000000 + BASH_REMATCH[2] * 100000 )) \
                "OpenROAD-flow-scripts at ${BASH_REMATCH[3]} cores"
        elif [[ $line =~ ^timing:\ ([^[:space:]]+)\ +setup\ slack\ (-?[0-9]+\.[0-9]+)\ ns\ +hold\ slack\ (-?[0-9]+\.[0-9]+)\ ns$ ]]; then
            step_part_record block "${BASH_REMATCH[1]}" - "setup ${BASH_REMATCH[2]} ns, hold ${BASH_REMATCH[3]} ns"
        fi

        [[ $current == signoff ]] && continue
        step_of_line "$line"
        [[ -z $step_seen ]] && continue

        if [[ $step_seen != "$current" ]]; then
            if [[ -n $current ]]; then
                now=${EPOCHREALTIME/./}
                step_time_record "$current" $(( now - start ))
                start=$now
            fi
            current=$step_seen
        fi
        step_command_record "$current"
    done

    if [[ -n $current ]]; then
        step_time_record "$current" $(( ${EPOCHREALTIME/./} - start ))
    else
        step_time_record "$fallback" $(( ${EPOCHREALTIME/./} - started ))
    fi
    if (( results > 0 )); then
        step_runs_record "cargo test" "$passed passed, $failed failed"
    fi

    # Each cell is characterised on its own, so the counts add up.
    if (( spice_counts > 0 )); then
        step_runs_record characterise "$spice_runs ngspice runs, $(( spice_tenths / 10 )).$(( spice_tenths % 10 )) s CPU"
    fi
}

# ----------------------------------------------------------------------
# Counted runs
# ----------------------------------------------------------------------

# Only plans, records and reports newer than the marker belong to this
# run. A cell that the solver found unroutable leaves a record and no plan.
# Each cell gets a line of its own, and the total over all cells is given
# only where every plan and record could be read.
step_count_queries() {
    local marker=$1
    local files
    mapfile -t files < <(find build/plan -maxdepth 1 \( -name '*.toml' -o -name '*.unroutable' \) -newer "$marker" 2>/dev/null | sort)
    if (( ${#files[@]} == 0 )); then
        step_runs_record place "no plan written"
        return 0
    fi

    local counted
    if ! counted=$(python3 - "${files[@]}" <<'PYTHON'
import math
import re
import sys
import tomllib
from pathlib import Path

HEADER = "# Written by emitcells place:"
WIDTH  = re.compile(r"\d+ sites  placement (sat|unsat)  \d+ refuted  \d+ undecided")
QUERY  = re.compile(r"\d+ sites  threshold \d+  \S.*? +(\d+\.\d+) s")


# Every place run asks at least one query, so none is a fault too.
def checked(seconds):
    if not seconds:
        raise ValueError("no queries")
    if not all(math.isfinite(value) and value >= 0 for value in seconds):
        raise ValueError(f"a query time is not a time: {seconds}")
    return seconds


def plan_seconds(path):
    with open(path, "rb") as file:
        queries = tomllib.load(file)["queries"]
    if not isinstance(queries, list):
        raise TypeError("queries is not a list")
    seconds = [query["seconds"] for query in queries]
    if not all(type(value) in (int, float) for value in seconds):
        raise TypeError(f"a query time is not a number: {seconds}")
    return checked([float(value) for value in seconds])


def record_seconds(path):
    lines = Path(path).read_text().splitlines()
    if not lines or not lines[0].startswith(HEADER):
        raise ValueError("no header line")
    seconds = []
    for number, line in enumerate(lines[1:], 2):
        query = QUERY.fullmatch(line)
        if query:
            seconds.append(float(query[1]))
        elif not WIDTH.fullmatch(line):
            raise ValueError(f"line {number} unparsed: {line!r}")
    return checked(seconds)


def plural(count, word):
    return f"{count} {word}" + ("" if count == 1 else "s")


queries = 0
total = 0.0
read = {"plan": 0, "record": 0}
unread = {"plan": 0, "record": 0}
for path in sys.argv[1:]:
    cell = Path(path).stem
    kind = "plan" if path.endswith(".toml") else "record"
    try:
        seconds = plan_seconds(path) if kind == "plan" else record_seconds(path)
    except (OSError, ValueError, KeyError, TypeError, UnicodeDecodeError) as error:
        print(f"ci: {path}: {error!r}", file=sys.stderr)
        unread[kind] += 1
        print(f"part\t{cell}\t-\t{kind} unreadable")
        continue
    read[kind] += 1
    queries += len(seconds)
    total += sum(seconds)
    text = f"{len(seconds)} {'query' if len(seconds) == 1 else 'queries'}"
    if kind == "record":
        text += ", unroutable"
    print(f"part\t{cell}\t{round(sum(seconds) * 1e6)}\t{text}")

unroutable = read["record"] + unread["record"]
tail = f", {plural(unroutable, 'cell')} unroutable" if unroutable else ""
if unread["plan"] or unread["record"]:
    lost = [plural(unread[kind], kind) + " unreadable" for kind in ("plan", "record") if unread[kind]]
    print(f"runs\t{', '.join(lost)}, no total{tail}")
else:
    counted = " and ".join(plural(read[kind], kind) for kind in ("plan", "record") if read[kind])
    print(f"part\tz3\t{round(total * 1e6)}\t{queries} queries in {counted}")
    print(f"runs\t{queries} solver queries{tail}")
PYTHON
    ); then
        step_runs_record place "plans not counted"
        return 0
    fi

    step_record_counted place "$counted"
}

# Part and runs lines that a counting script printed, recorded for a step
step_record_counted() {
    local step=$1 text=$2 line
    while IFS=$'\t' read -r -a line; do
        case ${line[0]} in
            part) step_part_record "$step" "${line[1]}" "${line[2]}" "${line[3]}" ;;
            runs) step_runs_record "$step" "${line[1]}" ;;
        esac
    done <<< "$text"
}

step_count_signoff() {
    local marker=$1
    local reports
    mapfile -t reports < <(find build/signoff -mindepth 2 -maxdepth 2 -name report.json -newer "$marker" 2>/dev/null | sort)
    if (( ${#reports[@]} == 0 )); then
        step_runs_record signoff "no report written"
        return 0
    fi

    local counted
    if ! counted=$(python3 - "${reports[@]}" <<'PYTHON'
import json
import sys

checks = 0
verdicts = []
rows = []
for path in sys.argv[1:]:
    try:
        with open(path) as file:
            report = json.load(file)
        verdicts.append(report["verdict"])
        for name, check in report["checks"].items():
            checks += 1
            items = len(check.get("items") or [])
            unit = "item" if items == 1 else "items"
            seconds = check.get("seconds") or 0.0
            rows.append(f"part\t{name}\t{round(seconds * 1e6)}\t{check['status']}, {items} {unit}")
    except (OSError, ValueError, KeyError, TypeError, AttributeError) as error:
        sys.exit(f"ci: {path}: {error!r}")
print("\n".join(rows))
print(f"runs\t{checks} checks, verdict {' '.join(verdicts)}")
PYTHON
    ); then
        step_runs_record signoff "report unreadable"
        return 0
    fi

    step_record_counted signoff "$counted"
}

# ----------------------------------------------------------------------
# Step table
# ----------------------------------------------------------------------

step_table() {
    local file=${1:-$STEP_FILE}
    awk -F '\t' -v order="$STEP_ORDER" '
        function seconds(microseconds) {
            return sprintf("%.1f", microseconds / 1e6)
        }
        function row(name, status, text, wall) {
            printf "%-16s %-9s %-40s %9s\n", name, status, text, wall
        }
        BEGIN {
            count = split(order, steps, "|")
            for (i = 1; i <= count; i++) known[steps[i]] = 1
        }
        !($2 in known) && !($2 in extra) {
            extra[$2] = 1
            steps[++count] = $2
        }
        $1 == "time"    { ran[$2] = 1; wall[$2] += $3 }
        $1 == "command" { commands[$2]++ }
        $1 == "runs"    { runs[$2] = $3 }
        $1 == "failed"  { failed[$2] = 1 }
        $1 == "part"    {
            parts[$2] = parts[$2] SUBSEP $3
            part_wall[$2, $3] += $4
            part_runs[$2, $3] = $5
            if ($4 == "-") untimed[$2, $3] = 1
        }
        END {
            print ""
            print "CI steps"
            row("step", "status", "runs", "wall s")
            total = 0
            for (i = 1; i <= count; i++) {
                step = steps[i]
                status = failed[step] ? "failed" : (ran[step] ? "ok" : "not run")
                text = runs[step]
                if (text == "" && commands[step] > 0)
                    text = commands[step] (commands[step] == 1 ? " command" : " commands")
                row(step, status, text, ran[step] ? seconds(wall[step]) : "")
                total += wall[step]
                named = split(parts[step], names, SUBSEP)
                for (j = 2; j <= named; j++) {
                    name = names[j]
                    wall_text = untimed[step, name] ? "" : seconds(part_wall[step, name])
                    row("  " name, "", part_runs[step, name], wall_text)
                }
            }
            row("total", "", "", seconds(total))
        }
    ' "$file"
}
