# The tristate bench's disable half and its supply-pin study: runs of 2026-12-21

Run: `build/venv/bin/python -m sifta.checks.tristate --corner tt --only disable --library
liberty/sifta_tt_025C_1v80.lib`, and the same at ss with liberty/sifta_ss_100C_1v60.lib,
2026-12-21. The bench, its second simulation and its study are defined in the SIFTA
method, section "Three-state output (einvp_1)", subsection "Bench `tristate`". The cases
are at the slew nearest the geometric middle of the disable tables' range (122.5 ps).

## Library against the second simulation

| case | library tt (ps) | second tt (ps) | i0 tt (µA) | ratio tt | library ss (ps) | second ss (ps) | i0 ss (µA) | ratio ss |
|---|---|---|---|---|---|---|---|---|
| cell_rise (A high, Z driven low) | 9.536 | 9.537 | −159.22 | 0.0005 | 7.897 | 7.899 | −85.71 | 0.0009 |
| cell_fall (A low, Z driven high) | 118.422 | 118.453 | 55.23 | 0.0053 | 159.860 | 159.908 | 34.29 | 0.0059 |

disable_over_bound is 0.0053 at tt and 0.0059 at ss. The two simulations differ by
0.05 ps at most.

## Study: Z source and supply pin at three holds

The same runs printed the study, which no figure uses:

| case | hold (VDD) | Z source tt (ps) | supply tt (ps) | Z source ss (ps) | supply ss (ps) |
|---|---|---|---|---|---|
| cell_rise | 0.25 | 7.562 | −4.269 | 4.878 | −13.898 |
| cell_rise | 0.5 | 9.536 | −3.592 | 7.897 | −13.293 |
| cell_rise | 0.75 | 9.305 | −3.807 | 7.064 | −13.608 |
| cell_fall | 0.25 | 115.179 | 120.222 | 156.386 | 161.912 |
| cell_fall | 0.5 | 118.422 | 121.829 | 159.860 | 163.976 |
| cell_fall | 0.75 | 109.454 | 122.643 | 145.705 | 163.480 |

The Z source at 0.5 VDD repeats the library's values at this slew, so the committed
tables match what the table's runs give today. The supply-pin current is another
quantity than the disable delay. On the low-driving output the enable device at the
rail (Xne, gate TE, at VGND) turns off as TE falls, so VGND's current stops while Z's
current goes on charging the stack node n_pd through Xna. The table's cell_rise lies
13.13 ps after the supply route at the same hold at tt (9.536 against −3.592 ps) and
21.19 ps after it at ss (7.897 against −13.293 ps), and 13.34 to 13.81 ps (tt) and 21.51
to 21.80 ps (ss) after the supply route at 0.25 and 0.75 VDD. No choice of hold closes
that gap, so the supply route stays a study. On the high-driving output the supply
route comes 3.41 ps (tt) and 4.12 ps (ss) after the table at the same hold.
