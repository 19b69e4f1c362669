#!/bin/sh
# Stands in for z3 and answers sat with a model that cannot be read.
while IFS= read -r line; do
    case "$line" in
        "(check-sat"*) echo sat ;;
        "(get-value"*) echo "((p_0_0 maybe))" ;;
    esac
done
