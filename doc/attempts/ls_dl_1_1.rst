ls_dl_1, sizing attempt 1 for the slow cold die
===============================================

Row: ``delay_fall_cold_ls_dl_1`` (falling delay at VDDL = 0.40 V, ss,
1.08 V, -40 C, at most 50 ns).

Revision: a7558a9 (schematic only; the layout was not redrawn at this
revision).

Sizes: M11 5.80 / 0.40 um in two fingers; every other device as first drawn
(M12 0.50 / 1.00, M1 and M2 3.00 / 0.50 in four fingers, M7 and M8 0.50 /
0.30, M3 and M4 0.15 / 0.50, M5 and M6 0.50 / 0.30, M9 0.75 / 0.50, M10
0.30 / 0.30).

Run: ``signoff sim signoff/escal.toml step_ls_dl_1 --schematic`` and
``vmin_ls_dl_1`` at each condition below.

=============================  ==========  ==========  ==========
Figure                         typical     slow        cold
=============================  ==========  ==========  ==========
Least convertible VDDL (mV)    183.1       80.00       340.6
Delay at 0.40 V, rising (ns)   4.453       4.431       12.05
Delay at 0.40 V, falling (ns)  12.15       13.61       208.1
Energy at 0.40 V (fJ)          18.75       13.89       not given
Static power at 0.40 V (nW)    1.300       13.95       not given
Energy at 0.20 V (fJ)          35.21
=============================  ==========  ==========  ==========

"typical" is typ_1p20V_25C, "slow" slow_1p08V_125C and "cold" ss, 1.08 V,
-40 C. On the cold die the bench gives no static power or energy: the held
states still drift by more than 1 % between the last two microseconds of a
50 us hold.

Outcome: the falling delay on the cold die is 208.1 ns against 50 ns. The
longer M11 raises INB sooner on the cold die (the first cell's schematic gave
288.7 ns), but N1 then rises only to two diode drops below VDD and M9 pulls
OUT down below threshold.
