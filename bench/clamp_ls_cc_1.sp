* ls_cc_1 into iso_lo_1 with ISO high while VDDL drops to 0 and returns
xshifter in shifted vddl vdd 0 ls_cc_1
xdut shifted iso out vdd 0 iso_lo_1
.include sg13g2_stdcell.spice
xload load out vdd_load 0 sg13g2_inv_1

* IN toggles at 4 MHz with 10 ns edges, at the swing of VDDL as it is, so
* it rests at VSS while VDDL is off
vtoggle toggle 0 pulse(0 1 0 10n 10n 115n 250n)
bin in 0 v = v(vddl)*v(toggle)
vvddl vddl 0 pwl(0 {vddl} 1.1u {vddl} 1.11u 0 3.1u 0 3.11u {vddl} 4.5u {vddl})
viso iso 0 {vdd}
vvdd vdd 0 {vdd}
vvdd_load vdd_load 0 {vdd}

* Gear integration and reltol 1e-4, because with trapezoidal steps the
* largest OUT rang to 128 uV at typical, where Gear at a 0.05 ns step
* gives 43 uV.
.option method=gear reltol=1e-4

.control
set numdgt=10
save v(in) v(shifted) v(out) v(vddl) v(vdd)
tran 0.1n 4.5u 0 0.5n
meas tran vdd_level avg v(vdd) from=0 to=4.5u
let high_band = 0.9*vdd_level
let low_band = 0.1*vdd_level

* The shifter must switch both ways before VDDL drops and after it
* returns, or the clamp is not tried against a live input.
meas tran before_high max v(shifted) from=0.5u to=1.1u
meas tran before_low min v(shifted) from=0.5u to=1.1u
meas tran after_high max v(shifted) from=3.5u to=4.5u
meas tran after_low min v(shifted) from=3.5u to=4.5u
let toggles = before_high >= high_band & before_low <= low_band & after_high >= high_band & after_low <= low_band
if toggles = 0
  echo "Error: ls_cc_1 did not switch both ways before VDDL dropped and after it returned"
  print before_high before_low after_high after_low
  quit
end

meas tran off_max max v(shifted) from=1.11u to=3.1u
meas tran off_min min v(shifted) from=1.11u to=3.1u
meas tran out_max max v(out) from=0 to=4.5u
let shifter_off_max_pct = 100*off_max/vdd_level
let shifter_off_min_pct = 100*off_min/vdd_level
let out_max_pct = 100*out_max/vdd_level
print shifter_off_max_pct shifter_off_min_pct out_max_pct
.endc
