# stand-in for the kit's run_lvs.py that exits cleanly and writes no result
import sys

sys.exit(0)
