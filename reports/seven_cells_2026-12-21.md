# Seven cells at both corners: make lib of 2026-12-21

Run: `make lib JOBS=6` on 2026-12-21 characterised the seven cells (a22oi_1, buf_4,
inv_1, maj3_1, mux2i_1, nand2_1 and xor2_1) at both corners in 58.6 minutes of wall
time. It made every run afresh, because the settle rule of the SIFTA method, section
"Transient settings", changed sifta/point.py and with it the run cache's key.

| stage | tt | ss |
|---|---|---|
| nominal runs | 4,394 | 4,398 |
| sensitivity runs (950 entries, 19 groups) | 36,312 | 35,935 |
| playback runs | 9,568 (1,835 table entries, the flagged ones not played) | 9,779 (1,900) |
| Monte Carlo runs | 1,200 (buf_4 only) | 28,607 (18 groups) |

At tt the kink of the SIFTA method, section "Sensitivities", flags slow-input entries of
a falling output in every cell but buf_4, and two entries flag on other parameters
(maj3_1 C->X rise_transition on sw_activecd, mux2i_1 S->Y[A0&!A1] fall_transition on the
pfet threshold, both at 1.5 ns and 0.5 fF, where every D value is under 0.61 ps and under
0.08 ps respectively, yet no two steps agree within the floor of that entry). Each
flagged arc stands in signoff/pending with its D values, and the tt LVF library of `make
lib` holds buf_4 alone. At ss no entry is flagged, and the LVF library holds every cell
but inv_1, whose playback misses. Worst ratios by group:

| group | playback tt | playback ss | sigma tt | sigma ss |
|---|---|---|---|---|
| a22oi_1 A1->Y | 0.245 | 0.279 | not run | 0.255 |
| a22oi_1 A2->Y | 0.321 | 0.298 | not run | 0.323 |
| a22oi_1 B1->Y | 1.089 (a miss) | 0.421 | not run | 0.274 |
| a22oi_1 B2->Y | 0.854 | 0.476 | not run | 0.352 |
| buf_4 A->X | 0.378 | 0.238 | 0.328 | 0.346 |
| inv_1 A->Y | 1.027 (a miss) | 1.188 (a miss) | not run | not run |
| maj3_1 A->X | 0.521 | 0.911 | not run | 0.428 |
| maj3_1 B->X | 0.472 | 0.992 | not run | 0.434 |
| maj3_1 C->X | 0.679 | 0.908 | not run | 0.436 |
| mux2i_1 A0->Y | 0.228 | 0.288 | not run | 0.367 |
| mux2i_1 A1->Y | 0.228 | 0.288 | not run | 0.366 |
| mux2i_1 S->Y[!A0&A1] | 0.478 | 0.349 | not run | 0.334 |
| mux2i_1 S->Y[A0&!A1] | 0.306 | 0.294 | not run | 0.371 |
| nand2_1 A->Y | 1.010 (a miss) | 0.615 | not run | 0.318 |
| nand2_1 B->Y | 0.844 | 0.390 | not run | 0.347 |
| xor2_1 A->X[!B] | 0.239 | 0.261 | not run | 0.334 |
| xor2_1 A->X[B] | 0.517 | 0.306 | not run | 0.330 |
| xor2_1 B->X[!A] | 0.260 | 0.270 | not run | 0.352 |
| xor2_1 B->X[A] | 0.233 | 0.344 | not run | 0.259 |

"Not run" means the group's cell is out of that LVF library, so Monte Carlo has no
sigma to compare. The sigma figure by arc class at ss is 0.371 (cell_rise), 0.352
(cell_fall), 0.367 (rise_transition) and 0.436 (fall_transition) over 216 entries. No
group misses, so no cell leaves an LVF library for sigma. maj3_1 plays back closest to
its bound at ss (0.992 on B->X), where its inner node x_m rises through two series
pfets.
