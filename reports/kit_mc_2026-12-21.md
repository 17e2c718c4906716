# The kit's own Monte Carlo against λ: scripts/kit_mc.py of 2026-12-21

Run: `python scripts/kit_mc.py`, 2026-12-21, figures in build/report/kit_mc.json. The
whole script took 27.5 s on one core (804 transients, 5 deck loads and 399 resets). The
kit's section mc, the ngspice facts behind it and the deck that shows them are in the
SIFTA method, section "The kit's own Monte Carlo".

## Where each λ parameter reaches the cards

Paths are under sky130A/libs.tech/combined/continuous. The card lines are those of the
bins that our devices select, nshort_model.40 (sky130_fd_pr__nfet_01v8, W 0.65 µm,
L 0.15 µm) and phighvt_model.3 (sky130_fd_pr__pfet_01v8_hvt, W 1 µm, L 0.15 µm), both
in models_fet.spice.

| λ parameter | stated in | card value it reaches | in section mc |
|---|---|---|---|
| sw_polycd | parameters_fet_tt.spice:19, AGAUSS(0,1.5e-09,1) | lint (14328, 22026) | drawn at each card |
| sw_activecd | parameters_fet_tt.spice:20, AGAUSS(0,5e-09,1) | wint (14326, 22024) | drawn at each card |
| sw_nsd_pw_cj | parameters_fet_tt.spice:23, GAUSS(0,0.025,1) | cjs (14405) | nominal (gauss of 0) |
| sw_psd_nw_cj | parameters_fet_tt.spice:24, GAUSS(0,0.025,1) | cjs through sw_func_psd_nw_cj, models_global.spice:45 (22085) | nominal (gauss of 0) |
| sw_tox_lv_mc | models_global.spice:106, the constant 0 | cgso, cgdo, cgbo through sw_func_tox_lv_ratio, models_global.spice:40 and 42 (14398, 22078) | nominal |
| sw_vth0_sky130_fd_pr__nfet_01v8_mc | models_global.spice:110, the constant 0 | delvto through swx_vth (10041, 10047) | nominal |
| sw_vth0_sky130_fd_pr__pfet_01v8_hvt_mc | models_global.spice:112, the constant 0 | delvto (21823) | nominal |

The σ of the last three is stated only in the commented `vary` lines of
models_global.spice (lines 124, 139 and 147), which ngspice does not read. Each of the 48
binned cards of sky130_fd_pr__nfet_01v8 (models_fet.spice lines 10037 to 15366) and of
sky130_fd_pr__pfet_01v8_hvt (lines 21815 to 27226) holds one reference of sw_activecd in
wint and one of sw_polycd in lint. ngspice copies a subcircuit's cards for each instance
(showmod names them x1.xn:nshort_model.40 and x1.xp:phighvt_model.3 in the inv_1 deck),
so each transistor takes its own pair of draws. The mismatch terms (MC_MM_SWITCH, lines
10041 and 21823) are off in section mc.

## Offsets drawn in section mc

After every sample the script reads lint, wint, cjs and cgso (showmod) and delvto of every
device. Only lint and wint moved from their nominal. The offsets they imply
(sw_polycd = nominal lint − lint, sw_activecd = wint − nominal wint) over the 200 samples:

| cell | offset | σ per device (nm) | mean correlation between devices | largest \|correlation\| |
|---|---|---|---|---|
| inv_1 (2 devices) | sw_polycd | 1.454 to 1.500 | −0.047 | 0.047 |
| inv_1 (2 devices) | sw_activecd | 4.794 to 4.841 | −0.142 | 0.142 |
| buf_4 (10 devices) | sw_polycd | 1.361 to 1.605 | +0.005 | 0.226 |
| buf_4 (10 devices) | sw_activecd | 4.284 to 5.716 | +0.004 | 0.234 |

The standard error of a correlation over 200 samples is about 0.07, so these are the
correlations of independent draws. Under λ every device of a sample takes the same offset
(a correlation of 1), and buf_4's four output fingers move together.

## The run at one entry

The entry:

| item | value |
|---|---|
| configuration | configs/sky130_tt.toml (header tt_025C_1v80) |
| arcs | inv_1 A→Y, buf_4 A→X, both input edges |
| input slew | 1.5 ns between the header's 20 % and 80 % thresholds (a 2.5 ns full ramp) |
| load | 0.5 fF |
| nominal | section tt, MC_PR_SWITCH = 0 |
| samples | section mc, 200 a cell |
| seed | `setseed 1221` before each cell's deck is loaded |

Each cell has one deck (sifta/decks/arc.sp) whose model include, written to /tmp/kitmc,
holds the section's `.param` lines and its FET, global and parameter files with the tails
kept. The first sample is the load, and each later sample is one `reset` after which
the alters are sent again. Both edges of a sample run on the same draws. The delay is
measured by sifta.point.simulate_point as in every SIFTA run. The nominal through this
include equals the nominal through SIFTA's own include exactly (float64).

Results (ps):

| | inv_1 cell_rise | inv_1 cell_fall | buf_4 cell_rise | buf_4 cell_fall |
|---|---|---|---|---|
| input edge | fall | rise | rise | fall |
| nominal | 244.814 | −62.849 | 192.004 | 531.770 |
| kit Monte Carlo mean | 245.191 | −64.118 | 190.218 | 530.942 |
| mean less nominal | +0.376 | −1.268 | −1.786 | −0.828 |
| kit Monte Carlo σ (ddof 1) | 10.627 | 3.173 | 4.080 | 16.393 |
| failed runs | 0 of 200 | 0 of 200 | 0 of 200 | 0 of 200 |
| SIFTA σ_MC, every λ parameter | 25.336 | 20.773 | 22.025 | 30.678 |
| SIFTA mean, every λ parameter | 243.357 | −63.025 | 190.987 | 529.190 |
| SIFTA σ_MC, only sw_polycd and sw_activecd drawn | 11.298 | 2.686 | 4.037 | 15.263 |

The SIFTA rows come from the same script (`lambda_mc`: the configuration's 200 rows,
PCG64 seed 20261221, one λ state a sample set by `alterparam`). The row with every
parameter equals buf_4's entry (4,0) of `sifta mc` at tt (SIFTA method, section "Monte
Carlo of the λ model (`sifta mc`, bench `sigma`)"). At 200 samples the standard error of σ
is about 5 % of σ and that of the mean is σ / √200.

For the two-stage buf_4 the kit's σ is 19% (cell_rise) and 53% (cell_fall) of SIFTA's.
Most of the gap is the five parameters that section mc leaves at nominal. With only
sw_polycd and sw_activecd drawn, SIFTA's σ is 4.037 and 15.263 ps against the kit's
4.080 and 16.393 ps. What remains is the per-device draw. One shift of all ten devices
gives 7% less σ at cell_fall than ten independent draws, which is just over the
sampling error. inv_1's cell_fall (the nfet pulls down while the slow input still
turns the pfet on) shows it more clearly. A common shift strengthens or weakens both
devices together and partly cancels, so SIFTA's 2.686 ps lies 15% under the kit's
3.173 ps. inv_1 is out of the tt LVF library, so its figures here are direct runs only.

The kit's Monte Carlo under ngspice is therefore not a reference for SIFTA's σ_MC. It
draws two parameters for each transistor independently, where λ draws seven once for the
whole cell.
