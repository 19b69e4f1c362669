# ======================================================================
# other_workers_shim.py    stands in for a shim of four workers
# ======================================================================

import sys

sys.stdin.read()
print("unsat")
print("workers 4 seed 7 units 1.000 seconds 0.1", file=sys.stderr)
