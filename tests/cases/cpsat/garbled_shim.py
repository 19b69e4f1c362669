# ======================================================================
# garbled_shim.py    stands in for the shim and garbles its model
# ======================================================================

import sys

sys.stdin.read()
print("sat\n((a maybe))")
print("workers 1 seed 7 units 1.000 seconds 0.1", file=sys.stderr)
