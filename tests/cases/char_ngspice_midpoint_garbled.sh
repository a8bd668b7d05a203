#!/bin/sh
# the edge run of the low state at the log-midpoint slew of the two by two grid prints a garbled delay
case "$PWD" in
*/midpoint_low_s0.173205) ngspice "$@" | sed 's/^\(p0_delay_rise *= *\).*/\1 4.6e-0x9/' ;;
*) exec ngspice "$@" ;;
esac
