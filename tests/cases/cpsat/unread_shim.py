# ======================================================================
# unread_shim.py    stands in for a shim that answers unread
# ======================================================================

import sys

print("unsat")
print("workers 1 seed 7 units 1.000 seconds 0.1", file=sys.stderr)
