# ======================================================================
# crashing_shim.py    stands in for the shim and crashes mid-answer
# ======================================================================

import sys

sys.stdin.read()
print("sat", flush=True)
raise RuntimeError("stand-in crash")
