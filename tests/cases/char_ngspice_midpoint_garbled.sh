#!/bin/sh
# the run at the log-midpoint of the two by two grid prints a garbled delay
case "$PWD" in
*/s0.173205_l0.173205) ngspice "$@" | sed 's/^\(delay_rise *= *\).*/\1 4.6e-0x9/' ;;
*) exec ngspice "$@" ;;
esac
