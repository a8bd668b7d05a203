ls_dl_1, sizing attempt 2 for the slow cold die
===============================================

Row: ``delay_fall_cold_ls_dl_1`` (falling delay at VDDL = 0.40 V, ss,
1.08 V, -40 C, at most 50 ns).

Revision: 660e8e6 (schematic only; the layout was not redrawn at this
revision).

Sizes: M11 5.80 / 0.40 um in two fingers; top diodes M7 and M8 and limiter
diodes M5 and M6 2.00 / 0.30; M9 1.50 / 1.00; M10 0.15 / 0.50; every other
device as first drawn (M12 0.50 / 1.00, M1 and M2 3.00 / 0.50 in four
fingers, M3 and M4 0.15 / 0.50).

Run: ``signoff sim signoff/escal.toml step_ls_dl_1 --schematic`` and
``vmin_ls_dl_1`` at each condition below.

=============================  ==========  ==========  ==========
Figure                         typical     slow        cold
=============================  ==========  ==========  ==========
Least convertible VDDL (mV)    188.8       104.4       329.4
Delay at 0.40 V, rising (ns)   6.696       8.410       16.59
Delay at 0.40 V, falling (ns)  10.73       11.43       96.65
Energy at 0.40 V (fJ)          25.49       20.69       not given
Static power at 0.40 V (nW)    1.241       13.61       not given
Energy at 0.20 V (fJ)          60.93
=============================  ==========  ==========  ==========

"typical" is typ_1p20V_25C, "slow" slow_1p08V_125C and "cold" ss, 1.08 V,
-40 C. On the cold die the bench gives no static power or energy, as in
attempt 1.

Outcome: the wider diodes lower the two diode drops under which N1 rests
with IN low, and the falling delay on the cold die falls to 96.65 ns, still
against 50 ns. More current then flows through each stack in the slow
transitions at VDDL = 0.20 V, and the energy there, 60.93 fJ, breaks the
row ``energy_ls_dl_1`` (at most 50 fJ). The sizes were not drawn.
