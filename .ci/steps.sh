# ======================================================================
# steps.sh    step times, counted runs and the CI step table
# ======================================================================

STEP_FILE=${STEP_FILE:-build/ci/steps.tsv}
STEP_ORDER="install|build|rules|template|check|place|draw|cargo test|signoff"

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
    if [[ $line =~ ^([^[:space:]]*/)?emitcells[[:space:]]+(rules|template|check|place|draw)([[:space:]]|$) ]]; then
        step_seen=${BASH_REMATCH[2]}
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
    start=${EPOCHREALTIME/./}
    started=$start

    while IFS= read -r line || [[ -n $line ]]; do
        printf '%s\n' "$line"

        if [[ $line =~ ^test\ result:\ [A-Za-z]+\.\ ([0-9]+)\ passed\;\ ([0-9]+)\ failed\; ]]; then
            passed=$(( passed + BASH_REMATCH[1] ))
            failed=$(( failed + BASH_REMATCH[2] ))
            results=$(( results + 1 ))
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
}

# ----------------------------------------------------------------------
# Counted runs
# ----------------------------------------------------------------------

# Only plans, records and reports newer than the marker belong to this
# run. A cell that the solver found unroutable leaves a record and no plan.
step_count_queries() {
    local marker=$1
    local plans records unroutable=
    mapfile -t plans < <(find build/plan -maxdepth 1 -name '*.toml' -newer "$marker" 2>/dev/null | sort)
    mapfile -t records < <(find build/plan -maxdepth 1 -name '*.unroutable' -newer "$marker" 2>/dev/null | sort)
    if (( ${#records[@]} == 1 )); then
        unroutable="1 cell unroutable"
    elif (( ${#records[@]} > 1 )); then
        unroutable="${#records[@]} cells unroutable"
    fi
    if (( ${#plans[@]} == 0 )); then
        step_runs_record place "no plan written${unroutable:+, $unroutable}"
        return 0
    fi

    local counted
    if ! counted=$(python3 - "${plans[@]}" <<'PYTHON'
import sys
import tomllib

queries = 0
seconds = 0.0
for path in sys.argv[1:]:
    try:
        with open(path, "rb") as file:
            plan = tomllib.load(file)
        for query in plan["queries"]:
            queries += 1
            seconds += float(query["seconds"])
    except (OSError, ValueError, KeyError, TypeError) as error:
        sys.exit(f"ci: {path}: {error!r}")
plans = len(sys.argv) - 1
print(f"{queries}\t{round(seconds * 1e6)}\t{plans} plan{'' if plans == 1 else 's'}")
PYTHON
    ); then
        step_runs_record place "plan unreadable${unroutable:+, $unroutable}"
        return 0
    fi

    local queries microseconds plans
    IFS=$'\t' read -r queries microseconds plans <<< "$counted"
    step_runs_record place "$queries solver queries${unroutable:+, $unroutable}"
    step_part_record place z3 "$microseconds" "$queries queries in $plans"
}

step_count_signoff() {
    local marker=$1
    local reports
    mapfile -t reports < <(find build/signoff -mindepth 2 -maxdepth 2 -name report.json -newer "$marker" 2>/dev/null | sort)
    if (( ${#reports[@]} == 0 )); then
        step_runs_record signoff "no report written"
        return 0
    fi

    local line counted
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

    while IFS=$'\t' read -r -a line; do
        case ${line[0]} in
            part) step_part_record signoff "${line[1]}" "${line[2]}" "${line[3]}" ;;
            runs) step_runs_record signoff "${line[1]}" ;;
        esac
    done <<< "$counted"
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
                for (j = 2; j <= named; j++)
                    row("  " names[j], "", part_runs[step, names[j]], seconds(part_wall[step, names[j]]))
            }
            row("total", "", "", seconds(total))
        }
    ' "$file"
}
