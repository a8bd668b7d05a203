* cells with the shifters' ports and known behaviour, for the bench tests

* OUT switched between VDD (up_ohms) and VSS (down_ohms) on 1 pF, and X
* between VDDL and VSS on 1 pF, with IN's midpoint as the threshold; resistors draw
* 1.2 uW from VDD and 0.4 uW from VDDL at VDD = 1.2 V and VDDL = 0.4 V
.subckt bench_cap IN OUT VDDL VDD VSS
s_up OUT VDD IN VSS switch_above
s_down OUT VSS VSS IN switch_below
c_out OUT VSS 1p
s_low_up X VDDL IN VSS switch_above
s_low_down X VSS VSS IN switch_below
c_low X VSS 1p
r_vdd VDD VSS 1.2meg
r_vddl VDDL VSS 0.4meg
.ends

* OUT switched between fractions of VDD, to try the 10 % bands
.subckt bench_levels IN OUT VDDL VDD VSS
e_high HIGH VSS VDD VSS {high_fraction}
e_low LOW VSS VDD VSS {low_fraction}
s_up OUT HIGH IN VSS switch_above
s_down OUT LOW VSS IN switch_below
c_out OUT VSS 10f
.ends

* OUT pulled up only where VDDL reaches threshold_up, and down only where
* VDDL reaches threshold_down
.subckt bench_threshold IN OUT VDDL VDD VSS
s_up OUT VDD IN VSS switch_up
s_down OUT VSS VDDL IN switch_down
r_rest OUT VSS 1g
c_out OUT VSS 10f
.ends

* OUT never leaves VSS
.subckt bench_stuck IN OUT VDDL VDD VSS
r_out OUT VSS 1k
c_in IN VSS 1f
.ends

.param up_ohms=1k down_ohms=3k high_fraction=1 low_fraction=0 threshold_up=0.15 threshold_down=0.01
.model switch_above sw vt=0.2 vh=0 ron={up_ohms} roff=1e15
.model switch_below sw vt=-0.2 vh=0 ron={down_ohms} roff=1e15
.model switch_up sw vt={threshold_up} vh=0 ron=1k roff=1e15
.model switch_down sw vt={threshold_down} vh=0 ron=1k roff=1e15
