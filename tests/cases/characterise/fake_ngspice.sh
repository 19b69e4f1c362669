#!/usr/bin/env bash
# ======================================================================
# fake_ngspice.sh    stands in for ngspice with one kind of bad log
# ======================================================================

# Called as ngspice -b deck.sp in the run folder. FAKE_NGSPICE picks the
# log: garbled text, every measure but the first, or the first failed.
deck=${2:?}
mapfile -t names < <(sed -n 's/^meas tran \([^ ]*\) .*/\1/p; s/^let \([^ ]*\) = .*/\1/p' "$deck")

case ${FAKE_NGSPICE:?} in
    garbled)
        printf 'Circuit: \x01\x02 %%%% stray bytes\nt50_6 = \n'
        ;;
    missing)
        for name in "${names[@]:1}"; do printf '%s = 1.0e-10\n' "$name"; done
        echo "emitcells: deck done"
        ;;
    failed)
        printf ' meas tran %s when v(q)=0.6 rise=1 failed!\n' "${names[0]}"
        for name in "${names[@]:1}"; do printf '%s = 1.0e-10\n' "$name"; done
        echo "emitcells: deck done"
        ;;
esac
