#!/bin/sh
# every delay doubles with the hold, so that no hold is ever confirmed
hold=${PWD##*/hold}
cat <<END
delay_fall = ${hold}e-12
delay_rise = ${hold}e-12
out_set = 1.2
out_low = 0
out_high = 1.2
END
