# stand-in for the kit's run_lvs.py that hangs past the time limit
import time

time.sleep(120)
