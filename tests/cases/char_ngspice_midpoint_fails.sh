#!/bin/sh
# the edge run of the low state at the log-midpoint slew of the two by two grid fails, every other run is ngspice's own
case "$PWD" in
*/midpoint_low_s0.173205) echo "Error: no convergence at the midpoint"; exit 1 ;;
esac
exec ngspice "$@"
