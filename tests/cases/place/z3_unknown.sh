#!/bin/sh
# Stands in for z3 and answers every check with unknown.
while IFS= read -r line; do
    case "$line" in
        "(check-sat"*) echo unknown ;;
    esac
done
