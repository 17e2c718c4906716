# The kink in sw_polycd at tt: scripts/eta0_clamp.py of 2026-12-20

Runs: `python scripts/eta0_clamp.py`, with `--rows`, with `--config ss` and with
`--width 0.42`, 2026-12-20. They find where the binned eta0 of the nfet card of inv_1's
pull-down meets BSIM4's clamp in sw_polycd, and the drain current's vertex with the
kit's card and with eta0 raised. The kink itself, and the flagged entries it causes at
tt, are in the SIFTA method, section "Sensitivities".

The kink is the point where BSIM4's lower clamp on the DIBL coefficient takes over.
ngspice runs the kit's nfet cards (level 54, version 4.5) with its BSIM4v5 model (`show`
names it), so the code that applies is ngspice's src/spicelib/devices/bsim4v5/b4v5temp.c
(effective size and binning) and b4v5ld.c (the clamp). W 0.65 µm, L 0.15 µm selects the
card nshort_model.40 of the subcircuit sky130_fd_pr__nfet_01v8 in
$PDK_ROOT/sky130A/libs.tech/combined/continuous/models_fet.spice:

| card term | value |
|---|---|
| lmin, lmax, wmin, wmax | 0.15, 0.18, 0.55, 1 µm |
| binunit | 2 (binning terms in metres) |
| eta0, leta0, weta0, peta0 | −0.748205060282676, 9.446314937296974e-8, 7.161588238780545e-7, −9.033340940868227e-14 |
| etab, letab, wetab, petab | −0.110381846046638, 8.373392804938716e-9, 6.348167706517098e-8, −8.007324818292406e-15 |
| lint | 1.1932e-8 − sw_polycd (m) |
| wint | 2.1859e-8 + sw_activecd (m) |
| xl, xw, ll, lw, lwl, wl, ww, wwl | 0 |

b4v5temp.c forms Leff = L + xl − 2 lint and Weff = W + xw − 2 wint (the ll, lw, wl and
ww terms vanish here) and bins each parameter as P = P0 + lP / Leff + wP / Weff +
pP / (Leff Weff). A rise of sw_polycd therefore lengthens Leff by twice its value.
`@x1:nshort_model.40[lint]` follows the card's expression at every point of the sweeps
below (to 2e-24 m). The instance does not give its binned eta0 (ngspice answers
`print @m.x1.msky130_fd_pr__nfet_01v8[eta0]` with "no such parameter eta0", and
`@x1:nshort_model.40[eta0]` is the card's own −0.748205), so eta0 is computed from the
card. At tt's nominal (sw_polycd = sw_activecd = 0):

| | value |
|---|---|
| Leff, Weff | 0.126136 µm, 0.606282 µm |
| eta0 | 6.94e-4 |
| etab | −0.0440 |
| change of eta0 a σ of sw_polycd | +1.03e-2 |
| sw_polycd at which eta0 reaches 1e-4 | −0.058σ |

eta0 rises with Leff because leta0 + peta0 / Weff is negative (−5.45e-8 m).

b4v5ld.c shifts the threshold by DIBL_Sft = T3′ · theta0vb0 · Vds, where T3 = eta0 +
etab · Vbseff and

| T3 | T3′ |
|---|---|
| ≥ 1e-4 | T3 |
| < 1e-4 | (2e-4 − T3) / (3 − 2e4 · T3) |

The clamp is continuous in value and slope at 1e-4. Below it the slope
1 / (3 − 2e4 · T3)² is 1/9 at T3 = 0 and 1/25 at −1e-4, and T3′ tends to 5e-5. About
2e-4 below the clamp (0.02σ of sw_polycd) eta0 has almost no further effect on the
threshold, which at steps of 0.0625σ looks like a corner.

Vbseff is exactly 0 at Vbs = 0 (b4v5ld.c's two smoothing steps return 0 there) and stays
within 1e-4 V of Vbs at the biases below. The instance's Vbs is taken inside the source
resistance of the kit's subcircuit (rsh = swx_nrds, nrs = 0.14 / w), so it is negative
while current flows. Because etab is negative, etab · Vbseff then raises T3 and the
clamp is reached at a lower sw_polycd.

Run: `python scripts/eta0_clamp.py`, 2026-12-20. The device above at Vgs = Vds,
sw_polycd from −1σ to +0.5σ in steps of σ/64, once with the kit's card and once with a
run-time copy of models_fet.spice in the work folder (/tmp/sifta-work/eta0_clamp) whose
nshort_model.40 has eta0 raised by 0.005 (to −0.743205060282676). The corner is the
point where the change a step changes most. The crossing is the sw_polycd at which T3
reaches 1e-4, with Vbs = 0 and with each point's Vbs from the run.

| card | Vgs = Vds | Id at nominal | Vbs at nominal | change a step changes sign at | corner (change of the change a step, median) | crossing at Vbs = 0 | crossing with the run's Vbs |
|---|---|---|---|---|---|---|---|
| kit | 0.9 V | 20.804 µA | −2.60 mV | −0.078σ | −0.078σ (3.08 nA, 0.011 nA) | −0.058σ | −0.069σ |
| kit | 1.8 V | 296.15 µA | −37.0 mV | none | −0.219σ (19.7 nA, 0.130 nA) | −0.058σ | −0.216σ |
| eta0 + 0.005 | 0.9 V | 20.977 µA | −2.62 mV | −0.547σ | −0.547σ (4.07 nA, 0.003 nA) | −0.537σ | −0.548σ |
| eta0 + 0.005 | 1.8 V | 296.90 µA | −37.1 mV | none | −0.703σ (15.0 nA, 0.069 nA) | −0.537σ | −0.695σ |

In every sweep the corner lies within one step of the crossing with the run's Vbs, and
raising eta0 by 0.005 moves corner and crossing together by 0.47σ to 0.48σ. At 0.9 V the
current is a V. Below the crossing the DIBL term is held at the clamp and a longer
channel only lowers the current. Above it eta0 grows with sw_polycd, the threshold falls
and the current rises. At 1.8 V the current falls on both sides and only its slope
changes, from about −71 to −46 nA a step of σ/64 (`python scripts/eta0_clamp.py
--rows`, 2026-12-20). Both agree with the polycd_kink figures of the SIFTA method,
section "Sensitivities". At ss (`python scripts/eta0_clamp.py --config ss`, 2026-12-20)
eta0 at nominal is 4.30e-2 and reaches 1e-4 only 3.71σ below ss's nominal sw_polycd, so
the ss sweeps stay clear of the clamp.

What was stated of the cause before these runs, against them:

| statement | found |
|---|---|
| inv_1's pull-down selects the bin L 0.15-0.18 µm, W 0.55-1 µm | nshort_model.40, as ngspice selects it |
| eta0 about +6.9e-4 at tt | 6.94e-4 |
| clamp reached about 0.06σ below nominal | 0.058σ below at Vbs = 0 (0.069σ at 0.9 V and 0.216σ at 1.8 V with the run's Vbs) |
| eta0 + 0.005 moves the vertex to about 0.54σ below | crossing 0.537σ below at Vbs = 0, vertex 0.547σ below at 0.9 V (corner 0.703σ below at 1.8 V) |

Bins of the nfets of the eight cells, as ngspice selects them in the same run (the three
built cells from cells/*.spice, the other five with W and L from the kit's hd netlist,
the kit's device names in parentheses):

| cell | devices | W (µm) | L (µm) | bin |
|---|---|---|---|---|
| inv_1 | Xn | 0.65 | 0.15 | nshort_model.40 |
| buf_4 | Xn0, Xn1, Xn2, Xn3, Xn4 | 0.65 | 0.15 | nshort_model.40 |
| a22oi_1 | Xna1, Xna2, Xnb1, Xnb2 | 0.65 | 0.15 | nshort_model.40 |
| mux2i_1 | Xns (X6), Xna0 (X9), Xnsel0 (X5), Xna1 (X8), Xnsel1 (X3) | 0.65 | 0.15 | nshort_model.40 |
| xor2_1 | Xn1a (X0), Xn1b (X1), Xn2x (X2), Xn2b (X7), Xn2a (X9) | 0.65 | 0.15 | nshort_model.40 |
| maj3_1 | Xno (X3) | 0.65 | 0.15 | nshort_model.40 |
| maj3_1 | Xn1a (X4), Xn1b (X1), Xn2c (X9), Xn2b (X2), Xn3a (X5), Xn3c (X10) | 0.42 | 0.15 | nshort_model.48 |
| einvp_1 | Xne (X1), Xna (X3) | 0.65 | 0.15 | nshort_model.40 |
| einvp_1 | Xnt (X5) | 0.42 | 0.15 | nshort_model.48 |
| nand2_1 | Xna (X3), Xnb (X2) | 0.65 | 0.15 | nshort_model.40 |

Every W 0.65 µm device has inv_1's eta0 and the same crossing at Vbs = 0. The card
nshort_model.48 (L 0.15-0.18 µm, W 0.42-0.55 µm) gives eta0 = 0 to rounding at W
0.42 µm for every sw_polycd, because its binning terms cancel at that width. Its T3 is
then etab · Vbseff alone, set by the bias and not by sw_polycd. The same sweep at W
0.42 µm (`python scripts/eta0_clamp.py --width 0.42`, 2026-12-20) is smooth: the largest
change of the change a step is 0.012 nA against a median of 0.011 nA at 0.9 V, and
0.009 nA against 0.008 nA at 1.8 V.
