#!/bin/sh
# the run at the log-midpoint of the two by two grid fails, every other run is ngspice's own
case "$PWD" in
*/s0.173205_l0.173205) echo "Error: no convergence at the midpoint"; exit 1 ;;
esac
exec ngspice "$@"
