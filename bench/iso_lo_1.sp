* iso_lo_1 with ISO high: IN swept from VSS to VDD, OUT and VDD current
xdut in iso out vdd 0 iso_lo_1
vin in 0 0
viso iso 0 {vdd}
vvdd vdd 0 {vdd}

.control
set wr_singlescale
set wr_vecnames
set numdgt=10
save v(in) v(out) v(vdd) i(vvdd)

op
let top = v(vdd)
dc vin 0 $&top 5m
wrdata iso.dat v(in) v(out) v(vdd) i(vvdd)

* the sweep must run from VSS to VDD within a step
let top = v(vdd)[0]
let points = length(v(in))
let last = v(in)[points - 1]
let first = v(in)[0]
if abs(last - top) > 2.5m or abs(first) > 1u
  echo "Error: the sweep ran from $&first to $&last V, not from VSS to VDD ($&top V)"
  quit
end

let current = -i(vvdd)
let current_low = current[0]
if current_low <= 0
  echo "Error: no VDD current with IN at VSS ($&current_low A), so no ratio can be taken"
  quit
end
let out_max_pct = 100*vecmax(v(out))/top
let current_max_pa = vecmax(current)*1e12
let current_low_pa = current_low*1e12
let current_ratio = current_max_pa/current_low_pa
print out_max_pct current_max_pa current_low_pa current_ratio
.endc
