#!/bin/sh
# Stands in for z3 and ends at once without an answer.
exit 3
