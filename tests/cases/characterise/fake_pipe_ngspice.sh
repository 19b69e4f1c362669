#!/usr/bin/env bash
# ======================================================================
# fake_pipe_ngspice.sh    stands in for ngspice in pipe mode
# ======================================================================

# Called as ngspice -p deck.sp. Each run's measures are answered when
# its closing echo arrives. FAKE_NGSPICE picks the answers: every measure
# at 1e-10, the first measure failed, or an end after the first run.
runs=0
names=()
while IFS= read -r line; do
    case $line in
        "meas tran "*)
            read -r _ _ name _ <<< "$line"
            names+=("$name")
            ;;
        "echo emitcells: deck done")
            if [[ ${FAKE_NGSPICE:?} == failed ]]; then
                printf ' meas tran %s when v(q)=0.6 rise=1 failed!\n' "${names[0]}"
                names=("${names[@]:1}")
            fi
            for name in "${names[@]}"; do printf '%s = 1.0e-10\n' "$name"; done
            echo "emitcells: deck done"
            names=()
            runs=$(( runs + 1 ))
            [[ $FAKE_NGSPICE == ends ]] && exit 0
            ;;
        quit)
            exit 0
            ;;
    esac
done
