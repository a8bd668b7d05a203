#!/bin/sh
# the edge run of the high state at the grid's first slew reports a transient that stopped, and goes on
case "$PWD" in
*/grid_high_s0.1) ngspice "$@"; echo "doAnalyses: TRAN:  Timestep too small; time = 5.1e-09, timestep = 1.25e-22: trouble with node \"out\"" ;;
*) exec ngspice "$@" ;;
esac
