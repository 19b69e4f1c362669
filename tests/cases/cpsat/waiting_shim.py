# ======================================================================
# waiting_shim.py    stands in for a shim still searching
# ======================================================================

import sys
import time

sys.stdin.read()
time.sleep(300)
print("unknown")
print("workers 1 seed 7 units 1.000 seconds 300.0", file=sys.stderr)
