# ======================================================================
# silent_shim.py    stands in for a shim that ends without an answer
# ======================================================================

import sys

sys.stdin.read()
