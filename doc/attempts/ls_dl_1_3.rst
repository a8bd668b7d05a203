ls_dl_1, sizing attempt 3 for the slow cold die
===============================================

Row: ``delay_fall_cold_ls_dl_1`` (falling delay at VDDL = 0.40 V, ss,
1.08 V, -40 C, at most 50 ns).

Revision: cff8887, drawn; these are the sizes of the committed cell.

Sizes: M11 5.80 / 0.25 um in two fingers (as long as the island holds); M9
0.75 / 1.00; every other device as first drawn (M12 0.50 / 1.00, M1 and M2
3.00 / 0.50 in four fingers, M7 and M8 0.50 / 0.30, M3 and M4 0.15 / 0.50,
M5 and M6 0.50 / 0.30, M10 0.30 / 0.30).

Run: ``signoff run signoff/escal.toml --only spec`` on the extracted
netlist (the results page of ls_dl_1 gives every step).

=============================  ==========  ==========  ==========
Figure                         typical     slow        cold
=============================  ==========  ==========  ==========
Least convertible VDDL (mV)    183.1       87.50       350.0
Delay at 0.40 V, rising (ns)   5.013       5.207       12.70
Delay at 0.40 V, falling (ns)  14.88       17.70       232.7
Energy at 0.40 V (fJ)          24.31       18.54       not given
Static power at 0.40 V (nW)    1.345       14.16       not given
Energy at 0.20 V (fJ)          43.24
=============================  ==========  ==========  ==========

"typical" is typ_1p20V_25C, "slow" slow_1p08V_125C and "cold" ss, 1.08 V,
-40 C. On the same schematic (revision 5315977) the cold falling delay is
187.8 ns; the extracted wiring adds the rest.

Outcome: every typical and slow row holds, and the falling delay on the cold
die stays at 232.7 ns against 50 ns (the first drawn cell gave 372.5 ns at
revision c87e2ac). The row is out of reach with W and L alone: the attempt
that came nearest (attempt 2) broke the energy row at VDDL = 0.20 V.
