#!/bin/sh
# the fall delay is steady up to a 3.2 us hold and moves after it, while the
# rise delay settles only from 3.2 us, so the second round overturns the
# first round's high hold
hold=${PWD##*/hold}
if [ "$hold" -le 1600 ]; then rise=${hold}e-12; else rise=2e-9; fi
case "$hold" in
6400) fall=11e-9 ;;
12800) fall=12e-9 ;;
*) fall=10e-9 ;;
esac
cat <<END
delay_fall = $fall
delay_rise = $rise
out_set = 1.2
out_low = 0
out_high = 1.2
END
