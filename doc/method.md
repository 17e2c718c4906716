# SIFTA method

How SIFTA measures what it writes, with the reason for each choice. A figure here names
the run that made it. Sections of the plan are cited by title ("SIFTA architecture",
section N).

## Kit facts

- Thresholds, slew derate, units, nom_* values, operating conditions and voltage_map
  are read from the header of the shipped sky130_fd_sc_hd Liberty of the run's corner
  (liberty-parser on the text before the first cell group). A missing attribute or a
  header that does not parse is refused with its name.
- A corner is any whose hd Liberty the kit ships: the files
  sky130_fd_sc_hd__CORNER.lib, 16 corners on this machine (the two *_ccsnoise files
  repeat a corner with noise data and are not corners of their own). Any other name is
  refused with the list found. The project's configurations are tt_025C_1v80 and
  ss_100C_1v60; tests/test_kit.py reads ss_100C_1v40, which no configuration names.
- Device W and L come from the kit's hd SPICE netlist by a labelled graph match of our
  own topology (sifta/cells.py): device nodes labelled by model, net nodes by port name
  (or "internal"), edges by terminal role with drain and source as one role. A device
  that touches one net in several roles has one edge labelled with all of them. Truly
  parallel devices take the kit's sizes in sorted order, so the result does not depend
  on which isomorphism is found. The arc and function code lives in sifta/functions.py
  (the plan puts it in cells.py; the split keeps the netlist generator apart).
- `sifta cells` writes cells/CELL.spice for every cell in cells/cells.toml from its
  template with the kit's sizes. With `--check` it writes nothing and names each file
  that differs from the generated netlist (`make cells-check`). Exit status: 0 written or
  all equal, 1 a file differs, 2 an error (no template, no match, no kit) with nothing
  written.
- Models: the corner section of libs.tech/combined/sky130.lib.spice, its FET, global
  and parameter files included directly (no BJT, RF or legacy cards); the parameter
  files are restated into a work folder outside the repository with each statistical
  tail removed and the braced nominal kept (design review, finding L1). With
  MC_PR_SWITCH = 0 the tails are zero: tests/test_session.py compares one inv_1 delay
  and slew through our include and through the kit's own `.lib` section, equal to 1e-6.
  Loading time on this machine (one inv_1 deck, 2026-12-20): 0.09-0.13 s by our
  include, 4.9-14.2 s by `.lib` (finding B2).
- Local mismatch is not part of λ (the specification's λ is the kit's process spread).

## Decks and session

One deck a cell and corner (sifta/decks/arc.sp): the model include, the cell file,
supplies, one PWL source an input, one capacitor an output, `.options` from the run
configuration, `.temp`, `.save` of the pins' voltages and the input sources' currents.
The deck is loaded once in a worker's libngspice. Slew, load, side inputs and the active
pin move by `alter` only (finding B1). A λ change is `alterparam` for each changed
parameter and one `reset`; ngspice re-loads the circuit on `reset` (seen here: the
alters in force were gone after it), so the session applies every alter in force
again. tests/test_session.py runs one grid point by `alter` and after
`alterparam` + `reset`: equal to 1e-6.

Any ngspice line with "error", "not found", "timestep too small", "aborted",
"could not find", "singular matrix", "no such", "cannot" or "unknown", a run that stops
short of its stop time, or a missing vector raises SimulationError with the deck, the
parameters and the lines. No run is retried; no failed run gives a value.

An arc, enable or pin-capacitance run ends early through ngspice's `stop when`
(sifta/session.py `StopWhen`, "Transient settings" gives the condition). The condition
is set just before `tran` and deleted just after it, by its debug number, because
`delete all` would delete the deck's `.save` lines too (seen here: every node was then
saved). A `reset` also clears it. `Session.tran` accepts a run that ends short of its
stop time only where ngspice printed "condition met" and the condition holds at the last
sample; any other early end raises SimulationError. Up to its last sample an early run
has the same samples as the run to the stop time (tests/test_session.py compares both
runs sample for sample). A condition on time would not: ngspice places a breakpoint at
that time, and a probe with `when time > t` at the input's threshold moved the samples
after it and a delay by 0.033 ps.

Workers: a pool of N processes (`--jobs N`, default the CPUs the process may use),
started by spawn, each in its own run folder under build/run/CONFIG/wK, one thread
each (OMP_NUM_THREADS=1, `set num_threads=1`). Work comes in chunks of one deck; a
worker loads another deck only when a chunk of another deck arrives. tests/test_session.py
runs eight points with 1 and with 3 workers: every number equal.

The Runner (sifta/runner.py) is what every simulating stage goes through: it writes each
cell's deck from the template, sorts a cell's points into chunks (at the kit's nominal,
or one chunk a cell and λ state), and looks each point of a λ state up in the run cache
before it runs. Nominal tables (sifta/characterize.py), the grid rule (sifta/grid.py),
sensitivities, playback, Monte Carlo and the benches all use it.

## Driver and measurement

- Driver: a straight ramp. A Liberty slew s is a threshold-to-threshold time of
  s × slew_derate_from_library, so the full swing lasts
  s × derate × VDD / (upper − lower level) (finding L6). The input holds its start level
  for 20 ps, then ramps; each run has one input edge and starts from the DC operating
  point.
- Crossings: the first crossing after the window start, at the root, inside the two
  samples that straddle the level, of the cubic v(t) through the two samples on each
  side of it (the parabola at a waveform's ends). Where the cubic has more than one root
  there, the one nearest the linear crossing is taken. The cubic's crossing moves
  continuously as the samples move: when it passes a sample, the cubics of both
  brackets give that sample's time. A parabola through three samples (the nearer
  neighbour as third) jumps where that neighbour changes mid-bracket: seen as a
  0.072 ps step in buf_4's fall transition (falling input, 428.6 ps, 0.5 fF) as the
  nfet threshold moved by 0.06σ, which failed the step agreement of five parameters at
  that entry; the cubic moved by 0.003-0.006 ps a step there. A crossing that does not
  exist raises MissingCrossing; none is defaulted. tests/test_measure.py holds a cubic
  that the crossing hits exactly, and a smooth edge shifted across a sample interval in
  0.25 ps steps: the cubic's error drifts by at most 0.016 ps a step, the parabola's
  jumps by 0.64 ps. At a waveform's ends the parabola takes the neighbour nearer the
  linear crossing, or the other neighbour when that triple is not monotonic. Where
  neither triple is monotonic (a glitch or ringing at the crossing), the linear crossing
  is taken.
- delay = t_out(output threshold) − t_in(input threshold); slew = (t_upper − t_lower) /
  slew_derate_from_library; the thresholds from the header, rise and fall separately.
- Before the edge, the output must sit within 2% of VDD of its start rail, else the run
  raises.
- Pin capacitance: the charge the input source delivers from the start of the run to
  the input's threshold, over the swing to that threshold (input_threshold_pct of
  VDD rising, the rest falling), on the rising and on the falling input edge
  (rise_capacitance, fall_capacitance; capacitance is their mean). It is measured at
  the grid's slew nearest the geometric middle of its range (122.5 ps, a base point)
  and its first load, in the first state of the pin's first group that moves the pin
  that way (TE: its enable run rising, its disable run falling). A driver's delay runs
  to its own threshold, and the charge the pin draws after that (the Miller charge of
  the switching output) does not slow it. Until 2026-12-21 the charge over the whole
  run was used, and the tristate bench measured what that costs: inv_1's A had
  2.056 fF on both edges, while the capacitor that gives inv_1's delay as einvp_1's
  load is 1.56 to 1.64 fF as Z falls and 1.88 to 2.04 fF as Z rises, and
  load_over_bound was 2.94 at tt (A->Z fall at 0.4 ns: OpenSTA 64.04 ps against
  55.83 ps in ngspice). With the charge to the threshold inv_1's A has 1.969 fF rising
  and 1.633 fF falling at tt, and load_over_bound is 0.73. tests/test_measure.py holds
  the integration: an ideal capacitor gives its value on both edges, and charge after
  the threshold is not counted. Over the eight cells at tt the whole-run charge
  is 0.88 to 1.32 times the charge to the threshold in the seven cells without a
  three-state output (xor2_1 B rising, maj3_1 B rising; 1.35 for maj3_1 B rising at
  ss). signoff's arcs check compares each pin's value with its own charge over the
  swing, within a factor of 1.35, and passed every pin of the eight cells at both
  corners (signoff run of 2026-12-21).

## Transient settings

From slew and load only, so each point is a pure function of its inputs
(sifta/point.py, `tran_settings`):

- expected fastest edge: out_est = 5 ps + 0.5 ps/fF × load + 0.05 × full input ramp;
- max step = min(full input ramp, out_est) / 15, held within [0.1 ps, 20 ps];
- tail = 0.35 ns + 90 kΩ × load;
- an arc, enable or pin-capacitance run ends once its output has settled: within 2% of
  VDD of its end rail, with the input two max steps past its threshold (ngspice's
  `stop when v(in) > level when v(out) > level`, the senses as the edges go). Its stop
  time is 20 ps + full input ramp + 4 × tail. A run that reaches the stop time without
  meeting the condition raises MeasureError (Unsettled): a point that does not settle is
  a failure, never a number. The case that needs the long stop time is maj3_1 at ss,
  whose inner node x_m rises through two series 0.42 µm pfets. At 0.01 ns and 0.5 fF (A
  falling with B&!C) X was still at 0.157 V at 20 ps + ramp + one tail (0.43 ns, the
  grid's run of 2026-12-21). The delay is 374.5 ps, and its run now ends once X has
  settled, before the stop time (tests/test_transient.py);
- the disable and Z-capacitance runs need the whole transient, because they read the
  current or the charge after the edge, so they run to 20 ps + full input ramp + tail
  (load 0). A disable whose current has not fallen to 10% by then runs again on a
  doubled tail, three runs at most, then raises;
- before the edge the output must sit within 2% of VDD of its start rail, else the run
  raises.

The band is the 2% of VDD within which the method has always required the output to
sit at the end of a run. Every crossing that the measurement uses lies before the early
end: the input's threshold by the condition, and the output's slew thresholds (20% and
80%) well inside the band. simulate_point still checks that two samples follow the
slew's far crossing, so that its cubic has the samples it takes, and raises otherwise.
The condition waits for the input's threshold, so that the input's crossing and the pin
charge up to it lie inside the run.

A glitch near the end rail cannot change a number. Every crossing is the first one after
the start, and the early end only drops samples after the condition. What it could hide
is an output that enters the band and leaves it again. `python scripts/transient_cost.py
--stop` and `--hazards` (2026-12-21) ran each point both ways and looked at the run to
the stop time after the early end's last sample. No point of inv_1, a22oi_1, einvp_1,
xor2_1 or mux2i_1 (every side state of every base grid, tt and ss; xor2_1 and mux2i_1
are the cells with internal hazards) leaves the band there (largest distance from the
end rail 1.998% of VDD).

The early end moves no delay or slew. Over the base grids of inv_1, a22oi_1 and einvp_1
at tt and ss (`python scripts/transient_cost.py --stop --jobs 3`, 2026-12-21), every
delay and slew is the same to 0.0000 ps both ways. Against a step four times finer (both
with the early end) the worst change is 0.174 ps of delay (a22oi_1 A2->Y, rising A2,
1.5 ns, 0.5 fF, tt) and 0.163 ps of slew (einvp_1 TE->Z(enable), 1.5 ns, 2.454 fF, tt),
inside the 0.2 ps criterion below. Its CPU a run against the run to the stop time, which
meets the goal of half at tt and not at ss, is in the report "The early end against the
run to the stop time: scripts/transient_cost.py --stop of 2026-12-21".

The max step, the tail and the crossings were chosen by `python
scripts/transient_cost.py` (2026-12-20), each setting against itself at a step four
times finer. The cubic replaced the parabola for its continuity (see "Driver and
measurement"), not its accuracy: at /12 the transient's own error shows through it
(0.257 ps at a22oi_1 A1, 1.5 ns, 0.5 fF), so the step went to /15. The CPU a run and the
worst changes of every setting tried are in the report "Max step, tail and crossings:
scripts/transient_cost.py of 2026-12-20".

In those runs the worst point is always the slowest slew at the smallest load (a22oi_1
A1/A2, 1.5 ns, 0.5 fF). The shorter tail moves no delay or slew (0.0000 ps). Its margin
(`python scripts/transient_cost.py --tails --variant set`, at /15 with cubic crossings:
every corner of the base grids of buf_4, inv_1 and all four arcs of a22oi_1 at tt and
ss, 224 runs, none unsettled): at most 74% of the tail is used before the output settles
(a22oi_1 A2 fall at ss, 0.01 ns, 88.8 fF). The share used is the time from the end of the
input ramp until the output stays within 2% of VDD of its end rail, divided by the tail
(the stop time less the ramp's end). tests/test_transient.py holds the 0.2 ps criterion
(a tenth of the 2 ps floor of the arc bound) on inv_1's four corners and that worst
a22oi_1 point: 0.174 ps delay, 0.067 ps slew in its run of 2026-12-20 at /15 with cubic
crossings. ngspice's options are the configuration's (`reltol=1e-3`, default integration
method).

## Tables and the grid

- Arcs and side states come from the function (sifta/functions.py): for input p and
  output o, every assignment of the other inputs under which o depends on p is a side
  state, with its sense. Where all side states share one sense the arc is one timing
  group, and each entry of each table is the slowest side state for that table: the
  largest delay in the delay table and the largest transition in the transition table
  (a tie goes to the first state in assignment order). Where senses differ, one timing
  group a side state, each with its `when`. The chosen state of every entry of every
  table is kept in the result file (build/char/CONFIG/CELL.json).
- Each table takes its own slowest state because a transition taken from the state of
  the slowest delay jumps where two states' delays cross. maj3_1 A->X at tt, 122 ps,
  shows it: near 3 fF the delays of B&!C and !B&C cross (130.84 against 130.83 ps) while
  their transitions differ by 1.9 ps (44.80 against 42.87 ps), so such a table steps by
  about 4% inside an interval, and the grid rule found intervals it could not close
  with 12 added points (the grid's run of 2026-12-21). The largest of each table is
  continuous, with at most a corner where the states cross.
- Grid (finding L4): 5 slews × 5 loads, log-spaced between the ends of the intersection
  of the shipped cell's index ranges at tt_025C_1v80 and ss_100C_1v60, rounded to 6
  significant digits. The grid rule (sifta/grid.py, `GridRefiner`), in passes:
  at every corner, the arithmetic midpoint of each interval of each axis is run at every
  point of the other axis (added points included), and compared with linear
  interpolation between the interval's ends in all four tables (cell and transition,
  both edges). An interval whose miss m (over half the arc bound,
  0.5 × max(5%, 2 ps)) is over 1 is cut into n = max(2, ⌈√m⌉) parts of equal ratio:
  linear interpolation's miss falls as the square of the interval, so n parts are
  predicted to miss about m / n² ≤ 1, and equal ratios because the axes are log-spaced
  and the tables bend most at their small ends. The next pass checks the new parts the
  same way, and passes go on while any interval misses. An axis that would hold more
  than 12 added points (17 in all; SIFTA architecture, "Nominal tables") leaves the arc out,
  with its cell, with the measured miss; `grid` then exits 1 naming it, and `characterize` refuses the
  cell before any run. configs/grid.toml keeps, for each arc, the final indices, the
  added points, the passes, each final interval's worst miss with the table and
  other-axis value where it lies, and the first pass's misses on the base intervals.
  The decision is made once by `python -m sifta grid configs/sky130_tt.toml
  configs/sky130_ss.toml` and committed; every configuration uses it.
- How the rule was chosen (runs of 2026-12-20, the three spine cells, both corners,
  7 jobs). Cutting each missing interval once at its arithmetic midpoint (the earlier
  rule) left intervals missing by up to 6.7 unchecked. Carried on in passes, arithmetic
  halves left inv_1 and a22oi_1 (A1, B1, B2) needing more than 4 points an axis: the
  lower half of a log-spaced interval kept most of the bend (inv_1's load interval
  0.00218-0.00952 pF missed 5.31, its lower half 3.52 and its upper half 0.61). Halves
  of equal ratio left only the top slew interval of inv_1, B1 and B2 over (1.26 and 2.0
  on 0.43-0.80 and 0.80-1.5 ns for inv_1), since a base interval that misses 6.7 needs
  three parts, not two then four.
- The cap was 4 added points an axis until the third-turn review (finding T1): inv_1
  A->Y needs more, because at the 1.5 ns slew its output falls before the input crosses
  its threshold, and its load axis missed 4.22, 5.31, 3.35 and 2.68 on the four base
  intervals in the first pass, all in tt cell_fall at 1.5 ns.
- The grid of the committed configs/grid.toml. inv_1, buf_4 and a22oi_1 come from
  `python -m sifta grid configs/sky130_tt.toml configs/sky130_ss.toml --jobs 6`
  (2026-12-20, 13,728 runs in four passes). The four new cells and the arcs of several
  side states were decided again on 2026-12-21 with each table's own slowest state
  (`--cells sky130_fd_sc_hd__a22oi_1 sky130_fd_sc_hd__mux2i_1 sky130_fd_sc_hd__maj3_1
  --jobs 7`, 20,062 runs in three passes, after `--cells` of the four new cells),
  which left a22oi_1's grid as it was.

| arc | added slews | added loads | passes | largest final miss (over half the bound) |
|---|---|---|---|---|
| a22oi_1 A1->Y | 4 | 2 | 3 | 0.9 |
| a22oi_1 A2->Y | 4 | 2 | 3 | 0.838 |
| a22oi_1 B1->Y | 4 | 4 | 2 | 0.902 |
| a22oi_1 B2->Y | 4 | 4 | 2 | 0.989 |
| buf_4 A->X | 3 | 3 | 3 | 0.806 |
| inv_1 A->Y | 5 | 8 | 4 | 0.94 |
| maj3_1 A->X | 2 | 1 | 2 | 0.967 |
| maj3_1 B->X | 4 | 2 | 3 | 0.824 |
| maj3_1 C->X | 2 | 2 | 2 | 0.806 |
| mux2i_1 A0->Y | 4 | 3 | 2 | 0.865 |
| mux2i_1 A1->Y | 4 | 3 | 2 | 0.858 |
| mux2i_1 S->Y[!A0&A1] | 4 | 3 | 2 | 0.751 |
| mux2i_1 S->Y[A0&!A1] | 2 | 0 | 2 | 0.755 |
| nand2_1 A->Y | 4 | 7 | 3 | 0.924 |
| nand2_1 B->Y | 4 | 6 | 3 | 0.96 |
| xor2_1 A->X[!B] | 4 | 0 | 3 | 0.71 |
| xor2_1 A->X[B] | 4 | 3 | 2 | 0.765 |
| xor2_1 B->X[!A] | 3 | 0 | 3 | 0.959 |
| xor2_1 B->X[A] | 4 | 3 | 2 | 0.817 |

  inv_1's table is 10 × 13. The other arcs kept the points they had under the cap of 4;
  their misses moved in the third decimal from the earlier grid's run, which used the
  transient settings before the cubic crossings.
- max_transition of an input is its arcs' largest slew; max_capacitance of an output
  is its arcs' largest load.

## Liberty

liberty-parser's data model, values with 7 significant digits, written to a temporary
file and renamed. The header attributes written are the kit header's units, thresholds,
derate, nom_*, default_operating_conditions, default_max_transition, delay_model,
capacitive_load_unit, operating_conditions and voltage_map, as read. One
lu_table_template a table size. Area from the kit's LEF.

Two libraries are written a corner, as vendors ship them:

| library | holds |
|---|---|
| build/lib/sifta_CORNER.lib (nominal) | every cell whose nominal tables were built from today's result; no ocv_sigma group |
| build/lib/sifta_CORNER_lvf.lib (LVF) | the same cell groups plus their ocv_sigma tables, for the cells whose every timing group has agreed sensitivities and passed playback |

`sifta characterize` and `sifta liberty` remove both before anything else, so neither
can outlive a failed run. `sifta liberty CONFIG` writes the nominal library;
`--store` adds the LVF one. After writing, the LVF library is read back with
liberty-parser and each of its cell groups, without the ocv_sigma tables, must equal
the nominal library's group of that cell (sifta/liberty.py `same_cell_groups`); a cell
that only the LVF library holds fails. The LVF library's group is named
sifta_CORNER_lvf. A cell that the claim fails at one corner so keeps its nominal tables
under signoff's checks (signoff/sifta.toml), and a POCV run on `make lib`'s LVF library
never sees a cell whose sigma would be a hidden zero. CI's LVF libraries, which
signoff/sifta_lvf.toml judges, and their copies in liberty/ carry ocv_sigma on the
groups of configs/ci_sample.toml only; OpenSTA takes every other group's sigma as zero,
so these libraries are not for POCV timing.

LVF tables (sifta/lvf.py): each timing group whose 100 table entries (4 tables on the
5 × 5 base grid) are all in the store with every parameter agreed or below the floor
gets ocv_sigma_cell_rise, ocv_sigma_cell_fall, ocv_sigma_rise_transition and
ocv_sigma_fall_transition, each with sigma_type "early_and_late", on their own
lu_table_template (sifta_sigma_5x5; the nominal tables keep the refined grid). At each
entry sigma = sqrt(Σ (s_i σ_i)²): Σ is diagonal, σ_i the spread that `sifta params`
reads, s_i the store's; the values are the store's, in the library's time unit. The
store is refused unless its fingerprint (configuration, netlists, λ with σ, and the
hash of the code its numbers depend on: sifta/sensitivity.py `STORE_CODE`) is today's,
and unless its x0 at every base point equals the nominal table written from this
configuration's result within the run-to-run noise bound (min(0.065 ps,
1.03e-4 |x0|)).

A cell leaves the LVF library, named with its reason, when any of its timing groups
has a flagged entry (named with the D values; second review of the plan, cases 2 and
4), cannot be served by the store, was not played back, or missed playback (worst
ratio above 1, `--playback FILE` from the affine bench). The command then exits 1, and
so does `make lib`. With `--sample configs/ci_sample.toml` (CI's build) only the
sample's groups need sigma and playback, and every other group carries the comment
"no LVF: this timing group is not in CI's sample". With `--listed signoff/pending`, a
cell left out of the LVF library only for measured misses (flagged sensitivities, a
playback miss) and listed there as sifta_lvf:liberty:CELL/CORNER/present with a
measured reason does not fail the command. A cell left out of the nominal library
(no result, or a result of another netlist, grid, configuration or code) always fails
it.

CI's sample (configs/ci_sample.toml) holds buf_4 A->X, a22oi_1 A1->Y, mux2i_1
S->Y[A0&!A1] and einvp_1 TE->Z(enable), one group of each arc class built. inv_1 A->Y
left it on 2026-12-21 so that CI stays inside 45 minutes on two cores, and it joins
again with the groups of the path chains. CI's LVF libraries therefore hold inv_1,
xor2_1, maj3_1 and nand2_1 with a comment in place of sigma on every group, where `make
lib` leaves them out at tt. signoff/pending lists each of those arcs with its figures. The full
build's run counts and ratios by group, and CI's time on two CPUs, are in the reports
"Seven cells at both corners: make lib of 2026-12-21" and "CI's whole run on a clean
clone: timings of 2026-12-21".

## Reference against the kit

The signoff runs of 2026-12-20 (`signoff run signoff/sifta.toml` and
`signoff/sifta_lvf.toml` after `make sample JOBS=7`, on the grid of the rule above),
median error against the kit's tables (limit 25%, plain netlists); by cell from
signoff's models/reference.CORNER.csv. The 25% limit applies to the median over every
delay and slew entry of a corner's library, as signoff's reference check takes it; a
table's or a cell's own median is reported without a bound and can lie above 25% (the
row a22oi_1 alone, at ss).

| library | entries a corner | tt | ss |
|---|---|---|---|
| nominal (inv_1, buf_4, a22oi_1) | 1,928 | 8.5% | 22.5% |
| LVF (tt: buf_4; ss: buf_4, a22oi_1) | 256 (tt), 1,408 (ss) | 7.4% | 24.4% |
| inv_1 alone | 520 | 11.4% | 18.1% |
| buf_4 alone | 256 | 7.4% | 21.6% |
| a22oi_1 alone | 1,152 | 7.4% | 25.5% |

At ss our cells are faster than the shipped tables (mean of the compared entries
494 ps against 579 ps); the kit's own ss characterisation is not on this machine to
say why.

## Three-state disable: the driver current before the edge (second review of the plan, case 5)

Run: `build/venv/bin/python -m pytest -s tests/test_disable_current.py`, 2026-12-20
(1 passed, 1.4 s in pytest).

Deck (inline template in the test): sky130_fd_sc_hd__einvp_1 from its template in
sifta/cells.py (`generate`, written to pytest's tmp_path), model section tt through
`Kit().model_include`, VDD = 1.8 V and `.temp 25` from the tt_025C_1v80 header
(nom_voltage, nom_temperature), `.options reltol=1e-3`. A held at 0 V or VDD; TE a PWL
holding VDD for 50 ps, then a straight 100 ps ramp to 0 V; Z held by an ideal voltage
source V_Z. One transient a case from the DC operating point, max step 1 ps, stop 1 ns,
one libngspice session moved by `alter` (one thread). The current is i(v_z) as ngspice
reports it (positive: the cell pushes current into Z). TE's threshold is
input_threshold_pct_fall of the header (50%, 0.90 V), crossed at 100.00 ps.

| edge | Z held at | i(v_z) before TE's edge | TE threshold to 10% of that current |
|---|---|---|---|
| Z driven high (A = 0) | rail, 1.80 V | −1.92 pA (leakage) | — |
| Z driven high (A = 0) | VDD/2, 0.90 V | +55.23 µA | 91.30 ps |
| Z driven low (A = 1) | rail, 0 V | +3.31 pA (leakage) | — |
| Z driven low (A = 1) | VDD/2, 0.90 V | −159.22 µA | 8.52 ps |

At the rail the driver has no voltage across it: the current before the edge is
3.5e-8 (high) and 2.1e-8 (low) of the VDD/2 current, so a disable timed on it times
nothing. At VDD/2 the current stays below 10% of its value before the edge from the
crossing to the end of the run (at 1 ns: 2.64 nA, high; 15.97 nA, low). A second route to
the VDD/2 current, the supply that drives Z (VPWR for Z driven high, VGND for low),
gave the same 55.227 µA and 159.22 µA; the same runs at a max step four times finer
gave both delays equal to 0.01 ps. The test asserts: rail current below 1e-3 of the
VDD/2 current; VDD/2 current above 10 µA with the sign of the driven edge; the supply
route within 1% of it; the delay at the finer step within 0.2 ps; the 10% crossing
exists (a MissingCrossing fails the test) and is not crossed back.

Rule: for three_state_disable, Z is held at VDD/2 by an ideal source on both edges, and
the delay is the time from TE's input threshold to the source current falling to 10% of
its value before the edge.

## Three-state output (einvp_1)

cells/cells.toml gives einvp_1 the function Z = "(!A)" and three_state "!TE" (the
kit's Liberty writes "(TE')"). The arcs are derived from both functions
(sifta/functions.py `three_state_arcs`). A's combinational group keeps only the side
states that drive Z (TE high). TE gets a three_state_enable group (positive_unate)
and a three_state_disable group (negative_unate), as the kit writes them. Each state of
a three-state group is timed on TE's one edge, and the states fill the tables as
follows.

| group | table | side state | TE | Z |
|---|---|---|---|---|
| TE->Z(enable) | cell_rise, rise_transition | A low | rises | starts at 0 V, driven to VDD |
| TE->Z(enable) | cell_fall, fall_transition | A high | rises | starts at VDD, driven to 0 V |
| TE->Z(disable) | cell_rise | A high (Z driven low) | falls | held at VDD/2 |
| TE->Z(disable) | cell_fall | A low (Z driven high) | falls | held at VDD/2 |

The grid, the store and signoff/pending name the groups A->Z, TE->Z(enable) and
TE->Z(disable).

### Deck

A cell with a three-state output gets three more lines in the arc deck: a parameter
sifta_zic_z with `.ic v(out_z)={sifta_zic_z}`, and a hold source V_ZH_Z behind a
resistor R_ZH_Z that each run sets to 1e15 Ω (open) or 1 mΩ (closed). Every run sets
Z's initial level, with one `alterparam` and `reset` when it changes (0.015 s). The
`.ic` holds Z at that level while ngspice finds the operating point, then releases it.
An enable run so starts with Z at the rail opposite its coming value, and Z floats
until TE rises. A combinational run sets it to Z's driven level. The hold path is open
in both.

### Disable

Z is held at VDD/2 by the hold source on both edges, A holds the driven level and TE
falls. The delay runs from TE's input threshold to the time the source's current has
fallen to 10% of its value before the edge (sifta/measure.py `disable_delay`). A current
below 1 µA before the edge raises, because there is no driver current to time (the
case of the second review of the plan, case 5, where Z held at the driven rail carries
pA). A current still above 10% at the stop time runs again on a doubled tail, three
runs at most, then raises. The hold source fixes Z, so the delay does not depend on the
load. One run is made for each slew and state, and the table is written flat over the
loads of the group's grid. The transitions are written as the kit writes them, scalar
and zero.

The grid rule decided the group's slews over both corners (configs/grid.toml: 5 added
slews, no added load). At ss the low-driving disable turns negative at slow slews,
because the stack's current falls to 10% while TE is still above its threshold. The
values of `make sample` of 2026-12-21 beside the kit's are in the report "einvp_1 at both
corners: make sample and make lib of 2026-12-21".

### Sensitivities, LVF, playback and Monte Carlo

The enable and combinational groups run as any other group. The disable group has a
delay and no transition, so its store entries are cell_rise and cell_fall only (50 a
group), and its LVF tables are ocv_sigma_cell_rise and ocv_sigma_cell_fall. A disable
run at load 0 serves every load of its slew, so its x0, s and sigma are flat in load
as its table is. CI's sample holds TE->Z(enable) (the three-state enable class). The
flagged entries, playback and sigma of einvp_1's three groups in `make lib` of
2026-12-21, which keep einvp_1 out of the tt LVF library, are in the report "einvp_1 at
both corners: make sample and make lib of 2026-12-21".

### Z's own capacitance

With TE low the hold source ramps Z over the full swing (the full ramp of a 100 ps
Liberty slew, no external capacitor), in both A states and on both edges. The ramp is a
raised cosine in eight PWL segments, because a linear ramp's end stopped three of the
four runs with "timestep too small" at reltol=1e-4 ("Drift comparer"). Each edge's
capacitance is the charge the source delivers over VDD, averaged over the A states, and
the library's `capacitance` on Z is the mean of the two edges (the kit writes only that
attribute on Z). `make sample` of 2026-12-22 gave 1.4302 fF rising and 1.4133 fF falling
at tt (1.4217 fF written), and 1.4600 and 1.4383 fF at ss (1.4492 fF written). The
linear ramp had given 1.4215 fF and 1.4490 fF (2026-12-21), and at reltol=1e-4 the
raised cosine gives each edge within 0.006% of its value at 1e-3. The kit's extracted
einvp_1 has 1.926 fF. tests/test_tristate_cell.py charges Z from 0 V with a 10 µA
source as a second route and gets 1.4592 fF to 0.9 VDD at tt (within 5% of the rising
edge).

### Load convention

OpenSTA adds a three-state driver's own pin capacitance to the net it drives. The
tristate bench's `report_net` shows u1/Z (einvp_1) at 1.422 fF (the library's 1.4217
fF) beside u2/A (inv_1), and report_dcalc indexes the tables at their sum. The table index therefore includes C_Z,
the deck's external capacitor is index − C_Z, and the grid's first load (2.4537 fF)
lies above C_Z (finding L2). An index below C_Z raises. Both conventions were measured
by scripts/load_convention.py on 2026-12-21. It characterises einvp_1 and inv_1 each
way, writes a library of the two, and runs signoff's arcs check and the tristate
bench's load half on it:

| deck's external capacitor | signoff arcs (einvp_1 delay and slew items) | load_over_bound tt | load_over_bound ss |
|---|---|---|---|
| index − C_Z (kept) | 7 of 32 pass, worst −34.5% (TE->Z fall slew at ss, 122.5 ps, 2.454 fF) | 0.732 | 0.599 |
| index | 32 of 32 pass | 9.670 | 9.225 |

signoff's arcs check loads the index as the external capacitor, so under the kept
convention its einvp_1 items stand in signoff/pending as 'tool:' rows with these
figures, and the tristate bench stands in. tests/test_tristate_cell.py holds one entry
to the convention: A->Z, rising A, 122.5 ps, index 2.4537 fF gives 37.687 ps, the same
run with a 1.0320 fF capacitor (2.4537 − 1.4217 fF) gives 37.687 ps, and 2.4537 fF on
the deck gives 54.474 ps (its run of 2026-12-22; 37.690 ps with the linear ramp's C_Z).

### Bench `tristate`

`python -m sifta.checks.tristate --corner tt|ss [--library FILE] [--only load|disable]`
runs both halves on the corner's nominal library and prints `load_over_bound` and
`disable_over_bound` (spec rows tristate_load and tristate_disable, at most 1).

- load: sta/tristate_load.tcl reads the library with sta/tristate_load.v (einvp_1 u1
  driving inv_1 u2, no other load) and prints report_net of z and report_dcalc of u1's
  A->Z arcs (TE held high by set_case_analysis) at 0.02, 0.1 and 0.4 ns, and of its
  TE->Z enable arcs at 0.1 ns. The same two cells run in one ngspice deck, Z pre-charged
  by `.ic` for the enable cases. The figure is the worst |d_STA − d_SPICE| /
  max(5% |d_SPICE|, 2 ps) of the eight cases.
- disable: the library's disable tables at three slews of index_1 (the first, 10 ps;
  the one nearest the geometric middle of the range, 122.5 ps; the last, 1500 ps),
  against a second simulation of the same delay on both edges (cell_rise with A high,
  cell_fall with A low). The second simulation measures both the first and the last
  10% crossing of Z's current. The figure is the worst of twelve ratios: |d_table −
  d_first| / max(5% |d_first|, 2 ps) and |d_last − d_first| / max(5% |d_first|, 2 ps)
  for each table and slew. The second ratio holds the definition: a current that
  crosses 10% more than once lets the first crossing stand for the disable only when
  the last lies within the same bound. Negative delays (cell_rise at ss, 1500 ps:
  −44.1 ps) are compared as they come, both routes measuring the same definition; the
  bound's 2 ps floor covers every delay under 40 ps in size.

`signoff run signoff/sifta.toml` of 2026-12-21 on the libraries of `make sample` gave
load_over_bound 0.732 at tt and 0.599 at ss (worst case A->Z rise at 0.02 ns at both:
OpenSTA 58.80 ps against 56.72 ps in ngspice at tt, 81.00 against 78.65 ps at ss). The
load half passes, with the pin capacitance of "Driver and measurement".

The fault tristate_index_load (tests/faults/tristate_index_load.patch, built by `make
retristate`, which characterises einvp_1 and inv_1 afresh) puts the index on the deck as
the external capacitor, and signoff catches it by tristate_load at 9.67 (tt) and 9.23
(ss) in its run of 2026-12-21.

The second simulation shares neither the table's deck nor its session. The bench writes
a flat deck from cells/sky130_fd_sc_hd__einvp_1.spice, in which the subcircuit's device
lines are placed at top level with the ports on the bench's nets (in_a, in_te, vgnd,
vpwr, z) and the internal nets under the prefix x1_. The deck includes the corner's
model section (`Kit.model_include`), the configuration's `.options` and `.temp`, and
supplies at the header's VDD. Z is held at VDD/2 by an ideal source V_ZH, A is held at
the driven level, and TE falls by the table's straight ramp (VDD for 20 ps, then the
full ramp of the Liberty slew, 204.1 ps at 122.5 ps). The max step is a quarter of the
table run's (0.2534 ps against 1.0137 ps), and the stop time is the table run's
(574.1 ps). The ngspice program runs the deck in batch (`ngspice -b -n -o LOG`), with
the session's settings given by `-D` (ngbehavior=hsa, ng_nomodcheck), one OpenMP thread
(OMP_NUM_THREADS=1 and OMP_THREAD_LIMIT=1) and a time-out of 60 s. `-D num_threads=1`,
which an earlier version passed, does not reach the BSIM4 code: it then asked libgomp
for two threads over OMP_NUM_THREADS, and two runs at once on two CPUs spun in libgomp.
CI's run of 9d021ad (2026-12-22) stopped on it, the 10 ps cell_fall run of a 0.35 s deck
reaching its 60 s time-out; on the same two CPUs 10 of 12 such runs in pairs ran past a
10 s time-out. With OMP_THREAD_LIMIT=1 the six decks ran 36 of 36 in pairs in 7 s, and
tests/test_disable_second.py finds one thread in a batch run while it runs. The written
deck of OpenSTA's write_path_spice goes through the same runner. The deck's control
block runs the transient and times
the disable by ngspice's own `meas` (t_off on `let i_ratio = i(v_zh) / i0`):

| result | ngspice command (tt, cell_rise) | quantity |
|---|---|---|
| i0 | `meas tran i0 find i(v_zh) at=2e-11` | Z's current before TE's edge |
| t_te | `meas tran t_te when v(in_te)=0.9 fall=1` | TE at input_threshold_pct_fall of VDD |
| t_off | `meas tran t_off when i_ratio=0.1 cross=1 td=2e-11` | Z's current at 10% of i0, first crossing |
| t_last | `meas tran t_last when i_ratio=0.1 fall=LAST td=2e-11` | the same, last falling crossing |
| i_end | `meas tran i_end find i(v_zh) at=<stop − 1 fs>` | Z's current at the stop time |

The delay is t_off − t_te, and the last crossing's t_last − t_te. Since the current ends
below 10% (i_end), the last crossing of any direction is a falling one. i_end is read
1 fs before the stop time: at the 10 ps slew ngspice's last time point fell 5.2e-26 s
short of the stop, and `find at=` the stop failed. The bench reads the five results
from the log. The bench cannot run (exit 2) on any of the following: a measure that
failed, is missing, is given twice or cannot be read, an error or warning line in the
log, a non-zero exit, a run past its time-out, a current before the edge below 1 µA or
of the wrong sign for the state (negative where the cell pulls Z low), a current above
10% of i0 at the stop time, or a last crossing before the first.

With `--only disable` on the libraries of `make sample` (2026-12-22, the code of this
change, in a scratch folder) every last crossing equals its first at the three
slews, and the table matches the first crossing within 0.0126 of the bound at tt and
0.0190 at ss (cell_fall, 10 ps, at both: 69.523 against 69.567 ps at tt, 105.528
against 105.628 ps at ss). The fifth-turn review's case, cell_rise at tt and 15.18 ps
(index_1's second slew), is not among the three. In a one-off run of all ten slews at
both corners (a scratch folder, 2026-12-22), it was the only entry whose current crosses 10% more than
once: first at 11.996 ps, last at 13.008 ps at the second simulation's step, 1.012 ps
apart against a 2 ps bound (ratio 0.506). Every other entry's two crossings were equal.

The bench also prints a study, which no figure uses. It repeats the table's own runs
(libngspice through `Runner`) with Z held at 0.25, 0.5 and 0.75 VDD, each timed on the
Z source's current (the table's quantity) and on the current of the supply pin that
drives Z (VGND where Z is driven low, VPWR where it is driven high). The supply-pin
current is another quantity than the disable delay. On the low-driving output the enable
device at the rail (Xne, gate TE, at VGND) turns off as TE falls, so VGND's current
stops while Z's current goes on charging the stack node n_pd through Xna. The table's
cell_rise lies 13.13 ps after the supply route at the same hold at tt and 21.19 ps after
it at ss. No choice of hold closes that gap, so the supply route stays a study. The
disable half's figures and the study's, both corners on 2026-12-21, are in the report
"The tristate bench's disable half and its supply-pin study: runs of 2026-12-21".

## λ: the process parameters (`sifta params CONFIG`)

sifta/params.py reads the kit's process variation where the kit states it: the commented
`vary` lines of the `process` block of libs.tech/combined/continuous/models_global.spice
(its `mismatch` block is local mismatch and not part of λ), and the AGAUSS/GAUSS tails
of the parameter files that the configuration's model section includes (AGAUSS: an
absolute σ; GAUSS: a σ relative to the corner's braced nominal). Section values
(process_mc_factor, corner_factor) come from the section of sky130.lib.spice;
expressions are evaluated by a small evaluator of its own. The evaluator takes numbers
with SPICE suffixes, names, + − * / ** and parentheses, and refuses a function call.
MC_PR_SWITCH is taken as 1 for σ (the σ the kit applies when its Monte Carlo is on) and
as 0 for the nominal. Only parameters that the model cards of our devices reference are
kept. The device models are those of the X devices of cells/*.spice. Their subcircuits
in models_fet.spice, the `.model` cards those instantiate and any subcircuit they call
are scanned (comment lines are not references), and the names found are followed through
the `.param` definitions of the included files. A referenced parameter that is lognormal
or otherwise unsupported, named in a tail but never defined, stated twice with different
σ, or of a kind whose unit is not known is refused with its name.

The kit states no units. Each follows from what the parameter does in the BSIM4 cards
of our devices, which are in SI units:

| parameter | role in the card | unit |
|---|---|---|
| sw_vth0_* | added to the threshold through delvto | V |
| sw_tox_* | oxide thickness (its ratio to sw_tox_lv_nom scales cgso, cgdo and cgbo) | m |
| sw_polycd | subtracted from lint (gate length offset) | m |
| sw_activecd | added to wint (active width offset) | m |
| sw_*_cj | junction area capacitance (cjs) | F/m² |

Read on 2026-12-20 (`sifta params configs/sky130_tt.toml` and `..._ss.toml`), P = 7:

| parameter | stated in | σ | nominal tt | nominal ss | unit |
|---|---|---|---|---|---|
| sw_vth0_sky130_fd_pr__nfet_01v8_mc | models_global.spice, vary | 0.006 | 0 | 0 | V |
| sw_vth0_sky130_fd_pr__pfet_01v8_hvt_mc | models_global.spice, vary | 0.009 | 0 | 0 | V |
| sw_tox_lv_mc | models_global.spice, vary | 3.75e-11 | 0 | 0 | m |
| sw_polycd | parameters_fet_CORNER.spice, AGAUSS | 1.5e-9 | 0 | 5.5e-9 | m |
| sw_activecd | parameters_fet_CORNER.spice, AGAUSS | 5e-9 | 0 | 2.25e-8 | m |
| sw_nsd_pw_cj | parameters_fet_CORNER.spice, GAUSS 2.5% | 3.375e-5 (tt), 3.875e-5 (ss) | 0.00135 | 0.00155 | F/m² |
| sw_psd_nw_cj | parameters_fet_CORNER.spice, GAUSS 2.5% | 1.852e-5 (tt), 1.96775e-5 (ss) | 0.0007408 | 0.0007871 | F/m² |

The four tailed parameters are also in the vary block with the same σ (percent=yes for
the two cj). One fact of the kit: ngspice's gauss(nom, rvar, sig) is relative to its
first argument, and the kit writes 0 there, so the kit's own Monte Carlo moves the two
cj by nothing (a probe deck printed 0 for {gauss(0,0.025,1)}). SIFTA takes their σ as
the vary block and the plan state it, 2.5% of the corner's nominal. Σ is diagonal: the
kit draws each independently. Local mismatch is not in λ.

Reach (design review, finding L1): the model include restates the tailed lines at
their braced nominal, so `alterparam` reaches them. Before any sensitivity, each
parameter is moved by +2σ at the middle entry of each cell's first arc (both edges,
the side state chosen at nominal); a parameter whose largest delay change is not
beyond the run-to-run noise bound of the entry (below) refuses the run, naming the
parameter and the change (`ReachError`). At the middle entries on 2026-12-20 the
weakest parameters moved inv_1's delay by 0.039 ps (tox), 0.042 ps (psd_nw_cj) and
0.043 ps (nsd_pw_cj) at tt, 3 to 5 times the noise bound there (0.008-0.014 ps), in
the reach-probe table of that day's sensitivities run
(build/report/CONFIG/sensitivities.md). A parameter our devices do not reference moves
it by 0 ps and is refused (tests/test_sens_runs.py).

## Noise floor

Run: `python scripts/noise_floor.py --config tt ss --jobs 6`, 2026-12-20, at the
transient settings above (step /15, cubic crossings). Each parameter moves by
k × 0.05σ, k = −5..5 (11 runs, the others at nominal), at three entries of buf_4 A->X
and of a22oi_1 A1->Y (smallest slew and load, middle, largest), both edges, in the side
state slowest at nominal, delay and slew: 336 sweeps, 1,848 runs. A line fitted to a
sweep leaves up to 0.278 ps, but that is curvature (a parabola leaves 0.001 ps at the
same sweep), so the noise is the largest residual of a parabola:

- absolute: n = 0.0649 ps (tt, sw_polycd, buf_4 delay, rising input, 1.5 ns, 561 fF,
  x0 1266.8 ps);
- relative: the residual grows with the entry's value, at most 9.52e-5 of |x0|
  (tt, sw_polycd, buf_4 slew, falling input, 0.01 ns, 0.5 fF: 0.00162 ps of 16.98 ps);
  at the settings before (parabola crossings, step /12) 1.022e-4 of |x0|.

It is not the transient's step or tolerance: on that worst sweep the residual was
0.0649-0.0650 ps at a max step of 20, 10, 5 and 2 ps, and unchanged at reltol=1e-4
(the same script with `--options reltol=1e-4`); its pattern is a smooth wiggle of the
model's response to sw_polycd, not scatter. The bound used (sifta/sensitivity.py):
noise at an entry = min(0.065 ps, 1.03e-4 × |x0|). The agreement floor is six times
that: with each run off by at most n, σ|D(h1) − D(h2)| is off by at most
n(σ/h1 + σ/h2), 6n for the pair (0.5σ, 0.25σ), the worst of the three pairs, so noise
alone never fails a pair: floor_ps = min(0.39 ps, 6.18e-4 × |x0|).

Against the effects it judges (the same 336 sweeps, slope × σ): median |s·σ| 0.339 ps
(0.245 ps at tt, 0.480 ps at ss); median noise bound 0.0147 ps, 0.043 of that median;
median agreement floor 0.088 ps, 0.26 of it. The issue's second criterion for the
transient settings (the noise floor at most a tenth of the median |s·σ|) holds for the
run-to-run noise and not for the six-fold agreement floor; no step or reltol moves
either (above). 74 of the 336 effects (the cj and tox ones at large entries) lie at or
under their entry's floor and are marked "below floor", kept as measured.

## Sensitivities

sifta/sensitivity.py, on the 5 × 5 base grid of each arc (configs/grid.toml keeps the
base axes beside the refined ones; points added by refinement keep nominal values
only), for each input edge, slew and load, and each parameter: D(h) = (x(+h) − x(−h)) /
2h with h in σ, pairs (1σ, 0.5σ), then (0.5σ, 0.25σ), then (2σ, 1σ). A pair agrees when
|D(h1) − D(h2)| ≤ max(rel × |D at the smaller step|, floor at the entry), rel = 0.1;
the first agreeing pair wins and its smaller step's D / σ is s. rel = 0.1: two steps
whose derivatives agree to 10% put s within a few percent of its h → 0 limit; for the
strongest parameters (|s·σ| up to about 4% of x0) that is a few tenths of a percent of
x0 at 2σ, well inside the playback bound of 5%. An agreeing pair with both D under the
floor is marked "below floor"; when no pair agrees and every D is under the floor, the
effect is noise-sized at every step and is kept as measured at 1σ, marked "below floor".
Otherwise the entry's parameter is flagged with its D values and given no value: the
store says so, `sifta sensitivities` exits 1 naming each, and no LVF table that holds
it is written (second review of the plan, case 2). Delay and transition are judged
apart; each runs in its own table's slowest side state at nominal, and where the two are
the same state they share the runs.

Runs: every point of a cell in one λ state is one chunk (one `alterparam` set and one
`reset`, then `alter` only); every chunk sets the full state, nominal values included,
so a point's numbers do not depend on which state its worker held before
(tests/test_sens_runs.py: 1 and 3 workers give identical numbers). Cost: 4 runs a
parameter an entry when the first pair agrees, 8 at most.

The kink at tt. The kit's nfet drain current is not smooth in sw_polycd near tt's
nominal (`python scripts/polycd_kink.py`, 2026-12-20: one sky130_fd_pr__nfet_01v8,
W 0.65 µm, L 0.15 µm, gate and drain at the same voltage, sw_polycd in steps of
0.0625σ): at 0.9 V the current falls by 10.9 nA a step up to
−0.1875σ and rises by 11.5 nA a step from −0.0625σ, with a kink between (elsewhere the
change a step varies by at most 0.21 nA from one step to the next, median 0.05 nA); at
1.8 V the change a step shifts by 52 nA between −0.31σ and −0.19σ (median 1.0 nA). The
same sweep at ss, whose nominal sw_polycd is 5.5 nm (3.7σ away), is smooth (largest
change 0.085 and 0.205 nA, against medians of 0.082 and 0.160 nA). A delay at an
nfet-driven entry then follows a tent, not a line: a22oi_1 A1->Y, rising input, 1.5 ns,
0.5 fF, first side state, in steps of 0.0625σ from −0.5σ: 99.72, 99.83, 99.95, 100.07,
100.18, 100.26, 100.22, 100.11, 99.98 ... ps, the same to 0.004 ps at a step four times
finer. Central differences across it do not agree at any pair, so those entries are
flagged, as the rule says they must be.

The kink is the point where BSIM4's lower clamp on the DIBL coefficient takes over.
ngspice runs the kit's nfet cards with its BSIM4v5 model, whose b4v5ld.c shifts the
threshold by DIBL_Sft = T3′ · theta0vb0 · Vds, where T3 = eta0 + etab · Vbseff, and
takes T3′ = (2e-4 − T3) / (3 − 2e4 · T3) in place of T3 below 1e-4. W 0.65 µm, L 0.15 µm
selects the card nshort_model.40 of sky130_fd_pr__nfet_01v8, and every W 0.65 µm nfet of
the eight cells has the same card. Its binned eta0 is 6.94e-4 at tt's nominal and
changes by +1.03e-2 a σ of sw_polycd, so it reaches 1e-4 at −0.058σ, where T3 meets the
clamp with Vbs = 0 (`python scripts/eta0_clamp.py`, 2026-12-20). In every sweep of that
script the current's corner lies within one step of the crossing with the run's Vbs. At
ss eta0 at nominal is 4.30e-2 and reaches 1e-4 only 3.71σ below ss's nominal sw_polycd,
so the ss sweeps stay clear of the clamp. The card of the W 0.42 µm nfets
(nshort_model.48) gives eta0 = 0 to rounding for every sw_polycd, and its sweep is
smooth. The card terms, the sweeps and the bins of every cell's nfets are in the report
"The kink in sw_polycd at tt: scripts/eta0_clamp.py of 2026-12-20".

The run counts, cost and verdicts by parameter of the sensitivities of inv_1, buf_4 and
a22oi_1 are in the report "Sensitivities of inv_1, buf_4 and a22oi_1: sifta
sensitivities of 2026-12-20".

Run cache (finding B5; second review of the plan, case 3): build/cache/CONFIG.sqlite,
one record a successful point, keyed on the model include's text and the text of the
files it includes, the options, corner, section and temperature, the header thresholds
and VDD, the cell (name, ports) and its netlist text, the point (pins, side state,
slew, load, edge), the full λ state, the transient step and stop time, a hash of
sifta/ngspice.py, session.py, measure.py, point.py and the deck template, and the deck
as the Runner writes it with its model and cell paths replaced by tokens (the paths
differ between work folders and in signoff's copy of the project). Fitting and writing
code is not in the key, so a fault patched there re-uses the runs. A record whose value
no longer matches its digest, or a file that is not a SIFTA run cache, is refused.
tests/test_sens_runs.py: a second run of the same job makes no runs and gives identical
numbers; a step four times finer, a threshold moved by 1e-4 %, an edited measure.py and
an edited deck writer each give another key, and another work folder or a copy of the
project gives the same key.

Store: build/store/CONFIG.sqlite (sifta/store.py), written in one transaction into a
temporary file and renamed: a config row (fingerprint of models, options, corner,
temperature, netlists, code version, λ with σ, the floor and rel), one entry row a
table entry (cell, arc, when, table, edge, base-grid indices, slew, load, x0, side
state) and one sensitivity row a table entry and parameter (s, σ, chosen step, status,
D values). A row checksum and a completion marker are written last; a truncated,
garbled, foreign or incomplete file is refused on reading. `sifta sensitivities`
removes the earlier store before its runs. The code version is the hash of the files
its numbers depend on (sifta/sensitivity.py `STORE_CODE`: the run code, params,
sensitivity, store, kit, cells, workers and config), so a change in the writer or a
check does not turn a store away, and the sign_flip fault's patch (in sensitivity.py)
does.

## Playback: the affine model at unseen points (bench `affine`)

sifta/checks/affine.py, run by signoff as the [[bench]] `affine`, once a corner
(SIGNOFF_CORNER tt or ss picks configs/sky130_CORNER.toml; SIGNOFF_VDD and
SIGNOFF_TEMP must match it). It reads the store (refused as above when missing,
truncated, garbled or not today's), the CI sample's groups, and the corner's LVF
library (build/lib/sifta_CORNER_lvf.lib): a sample group whose cell that library does
not hold is printed as not judged, since it is left out and stands in signoff/pending
with its measured miss, and a missing or unreadable library, or one that holds no
sample group's cell, fails the bench. Every table entry of each judged group is checked
(both input edges, all 25 base points: so the slowest slew at the lightest load of each
edge, and every entry whose output edge the nfet drives, are among them). A table entry with a flagged parameter has no s and is not played back;
the bench names each. Δλ points: 8 rows of a scrambled Sobol sequence (scipy's
qmc.Sobol, seed 20261220) over the 7 parameters, mapped to ±2σ; a row with fewer than
two coordinates 0.05σ or more from zero lies on a fit axis and is refused (none does).
Each point is one full λ state (every parameter by `alterparam`, one `reset`), in which
every checked entry's stored side state runs directly; the runs go through the run
cache, so signoff's fault copy re-uses them. Error: direct − (x0 + Σ s_i Δλ_i), over
max(5% |direct|, 2 ps). Figures: worst_over_bound, the same for each arc class, and,
from the store before any run, sign_flip_margin_max: the largest over the checked
table entries of 2 |s_i σ_i| max_k |u_ki| / max(5% |x0|, 2 ps) for the nfet threshold,
each entry's margin printed too, and entries, points and runs (table entries checked,
Δλ points, ngspice runs made).

The builds play back before they write the LVF library (`--no-library`, every asked
group whatever the library holds): `make lib` every group of the store, `make sample`
the sample's groups. Each writes each group's worst ratio to a file (`--out`,
build/report/CONFIG/affine.json or affine_sample.json, with the store's fingerprint)
that `sifta liberty --playback` reads, so a group that missed leaves its cell out of the
LVF library before signoff judges it. `make refit`, the build of the sign_flip fault,
writes the LVF library without this gate, because playback is what the fault is judged
by. `--seed N` draws the Δλ points with another seed. Such a review draw is printed as
a score and never gates: `--strict` does not fail it, and its playback file carries its
seed, which `sifta liberty --playback` refuses.

Exit status: 2 when it cannot run (no store, a foreign one, a failed run). A miss exits
0 with its figure, since signoff judges spec row affine_unseen on the figure and reads
a non-zero exit as a run that gave no value, which no fault can turn from pass to fail
(the first signoff run with the fault, 2026-12-20, said so). The SIFTA architecture,
section "Checks that the project writes", asks a check to exit non-zero on a miss;
`--strict` does that, for use from a shell.

The playback figures of inv_1, buf_4 and a22oi_1 at both corners (signoff's run, `make
lib` and a review draw with another seed, all of 2026-12-20) are in the report "Playback
of inv_1, buf_4 and a22oi_1: signoff, make lib and a review draw of 2026-12-20".

A review draw of every group on `make lib`'s stores of 2026-12-21, with the fifth-turn
review's Sobol seed 9173 (`python -m sifta.checks.affine --corner CORNER --groups all
--no-library --seed 9173`, run 2026-12-22; 10,448 runs at tt and 10,624 at ss), a score
and not a gate:

| corner | groups above 1 | highest below 1 | worst entry |
|---|---|---|---|
| tt | nand2_1 B->Y 1.156, einvp_1 A->Z 1.041, a22oi_1 B1->Y 1.008 | einvp_1 TE->Z(disable) 0.991 | nand2_1 B->Y cell_fall, 1.5 ns, 0.5 fF: direct 6.574 ps against x0 + s'Δλ 4.263 ps, bound 2 ps |
| ss | none | maj3_1 C->X 0.700 | maj3_1 C->X fall_transition, 122.5 ps, 0.5 fF: direct 54.892 ps against 52.972 ps, bound 2.745 ps |

The three groups above 1 at tt each have entries flagged in sw_polycd elsewhere in their
tables. The earlier review draws (seeds 3001 and 4711) stand in their arcs' rows of
signoff/pending.

One playback point summed term by term (the bench's "hand check" line at tt: buf_4 A->X
cell_rise, rising input, 10 ps, 0.5 fF, point 0): x0 = 55.188886 ps; the seven terms s_i
Δλ_i are +1.19041 (activecd), −0.07710 (nsd_pw_cj), −0.29900 (polycd), −0.04546
(psd_nw_cj), +0.20348 (tox), −1.62136 (nfet vth), +0.83470 (pfet vth) ps, sum +0.18567
ps, so x0 + s'Δλ = 55.37456 ps, as the bench printed (55.374544 ps); the direct run gave
55.437321 ps (error 0.063 ps against a 2.77 ps bound). tests/test_affine.py holds that
sum, and runs one inv_1 point whose direct value equals a fresh session's run at the
same λ set directly (1e-6) and differs from nominal.

## Monte Carlo of the λ model (`sifta mc`, bench `sigma`)

sifta/montecarlo.py draws λ in the parent process from numpy's PCG64 with the seed and
sample count of the configuration's `[montecarlo]` table (seed 20261221, 200 samples
at tt and ss). The draw is an N × 7 array of standard normals, and sample k is row k,
λ_k = nominal + z_k σ for each parameter of `sifta params`. Row k does not depend on N,
on the order in which the samples run, or on the worker count. Each sample of a cell is
one chunk of the pool, so every parameter is set by `alterparam`, the deck is reset
once, and every measurement of that sample then runs by `alter` only. No measurement
draws its own values, and benches are never merged into one transient.

The measured entries of each timing group are the base-grid entries (1,1), (3,3) and
(4,0) (the slowest slew at the lightest load) for both input edges, in the side state
stored with the entry. Each run gives a delay and a slew, so a group takes 6 runs a
sample (more where the stored side state of a delay and of its transition differ).
`sifta mc CONFIG --groups sample|all` runs the groups that carry sigma tables in the
corner's LVF library, because a group left out of that library already stands in
signoff/pending with its measured miss. The runs go into the run cache. A failed run
stops its group with the reason and the command exits 1. The command writes each
group's worst ratio to build/report/CONFIG/montecarlo.json (montecarlo_sample.json for
`make sample`), tied to the store's fingerprint, the seed and N, and the report
build/report/CONFIG/monte_carlo.md with a histogram of each group at entry (4,0).

For each entry σ_MC is the sample standard deviation (ddof 1) of the direct runs, σ_LVF
is read back from the written LVF library at that exact index point, and the ratio is
|σ_LVF − σ_MC| / max(15% σ_MC, 1 ps). The two parts of the bound meet at σ_MC = 6.67 ps.
The affine model x0 + sᵀΔλ evaluated on the same 200 draws gives σ_aff, which carries
the same sampling error as σ_MC, so σ_MC − σ_aff is the model's own error and σ_aff −
σ_LVF the sampling error (about 5% of σ at 200 samples). The shift is the mean of the
runs less x0.

`make lib` and `make sample` write the LVF library with the playback gate, run
`sifta mc`, and write both libraries again with `--montecarlo`, which leaves out the
cell of any group whose worst ratio is above 1 ("sigma missed") or whose runs failed.
The bench `sigma` (sifta/checks/sigma.py, a [[bench]] of signoff/sifta_lvf.toml, once a
corner) takes every group that carries sigma tables in the corner's LVF library, draws
the same rows, and reads each run from the run cache only. A group with no Monte Carlo
result, a missing or foreign library, a library with no sigma table and a NaN run fail
it. Figures are worst_over_bound over all entries and the same for each arc class
(table kind within timing type, e.g. worst_over_bound_combinational_cell_fall),
entries and samples. Each entry's σ_LVF, σ_MC, σ_aff and shift are printed. The exit
status follows the affine bench (2 when it cannot run, 0 on a miss unless `--strict`).

Both take `--seed N` for a review draw with another seed. `sifta mc --seed N` runs the
draw into the run cache and writes its result and report to
build/report/CONFIG/review_seedN/, never over the gate's result, and `sifta liberty
--montecarlo` refuses a result of another seed. The bench then reads the same runs
from the cache with `--seed N`. Each prints that the draw is a score, not a gate, and a
miss in it never fails `--strict`.

The worst ratio depends on the draw. On `make lib`'s stores of 2026-12-21 (commit
740f19c, `make lib JOBS=6`, then `sifta mc CONFIG --groups all --seed 777` and the
bench with `--seed 777` at each corner) the draws give:

| draw | tt | ss |
|---|---|---|
| committed seed 20261221 | 0.328 (buf_4 A->X cell_rise, 428.6 ps, 96.96 fF) | 0.436 (maj3_1 C->X fall_transition, 428.6 ps, 37.06 fF) |
| review seed 777 | 0.223 (buf_4 A->X rise_transition, 428.6 ps, 96.96 fF) | 0.478 (maj3_1 C->X cell_rise, 35 ps, 2.1 fF) |
| review seed 5150 (fifth-turn review; run 2026-12-22) | 0.496 (buf_4 A->X rise_transition, 428.6 ps, 96.96 fF: σ_LVF 11.428 ps, σ_MC 12.347 ps) | 0.640 (a22oi_1 A2->Y rise_transition, 35 ps, 1.825 fF: σ_LVF 7.158 ps, σ_MC 7.918 ps) |

No group misses under any of the three draws. Seed 5150 made 32,200 runs at ss (482.6 s
wall on 3 workers) and found its 1,200 tt runs in that copy's run cache from an earlier
run of the same seed. The tt LVF library of that build holds buf_4 alone, so tt has one
group to judge. At ss each draw made 32,200 runs over 21 groups, more
than the 30,000 runs a corner that the budget table of the SIFTA architecture allows
`make lib`.

The run of 2026-12-21 (`sifta mc CONFIG --groups all --jobs 5` on that day's `make lib`
stores, 1,200 runs at tt and 6,000 at ss, 33 s of wall time at tt; `make lib JOBS=6`
then read every run from the run cache and gave the same figures) gave these worst
ratios by group:

| group | tt | ss |
|---|---|---|
| buf_4 A->X | 0.328 | 0.346 |
| a22oi_1 A1->Y | not run (out of the tt LVF library) | 0.255 |
| a22oi_1 A2->Y | not run | 0.323 |
| a22oi_1 B1->Y | not run | 0.274 |
| a22oi_1 B2->Y | not run | 0.352 |
| inv_1 A->Y | not run (out of both LVF libraries) | not run |

Every group passes, so no cell leaves an LVF library for a sigma miss. By arc class the
worst ratios are 0.195 (cell_fall), 0.328 (cell_rise), 0.136 (fall_transition) and
0.087 (rise_transition) at tt, and 0.352, 0.346, 0.274 and 0.125 at ss. buf_4 A->X at tt,
entry by entry (ps):

| table | entry | x0 | σ_LVF | σ_MC | σ_aff | shift | ratio |
|---|---|---|---|---|---|---|---|
| cell_rise | (1,1) 35 ps, 2.89 fF | 71.497 | 1.8779 | 1.7782 | 1.7803 | −0.069 | 0.100 |
| cell_rise | (3,3) 428.6 ps, 96.96 fF | 343.928 | 12.0239 | 11.4601 | 11.5098 | −0.067 | 0.328 |
| cell_rise | (4,0) 1.5 ns, 0.5 fF | 192.004 | 22.8072 | 22.0253 | 22.0246 | −1.017 | 0.237 |
| cell_fall | (1,1) | 108.866 | 3.6902 | 3.5798 | 3.6020 | −0.002 | 0.110 |
| cell_fall | (3,3) | 382.001 | 10.9619 | 10.6507 | 10.6583 | −0.783 | 0.195 |
| cell_fall | (4,0) | 531.770 | 31.0127 | 30.6781 | 30.7168 | −2.580 | 0.073 |
| rise_transition | (1,1) | 18.992 | 0.5114 | 0.4943 | 0.4946 | +0.037 | 0.017 |
| rise_transition | (3,3) | 263.055 | 11.4275 | 11.4313 | 11.4310 | +0.521 | 0.002 |
| rise_transition | (4,0) | 43.942 | 1.0875 | 1.0010 | 0.9870 | +0.098 | 0.087 |
| fall_transition | (1,1) | 21.139 | 0.6034 | 0.5967 | 0.5899 | +0.065 | 0.007 |
| fall_transition | (3,3) | 117.784 | 2.8791 | 2.7430 | 2.7544 | +0.113 | 0.136 |
| fall_transition | (4,0) | 48.689 | 1.0240 | 1.0175 | 0.9711 | +0.225 | 0.006 |

σ_MC and σ_aff agree within 0.2% on every delay entry above, so the affine model
carries the spread and the differences to σ_LVF (at most 5%) are the sampling error of
the draw. The largest mean shift, −2.6 ps at cell_fall (4,0), is 0.5% of x0. The ss
figures of every group stand in build/report/sky130_ss/monte_carlo.md.

The kink of tt (section "Sensitivities") touches only slow-input falling outputs of
inv_1 and a22oi_1, and neither cell is in the tt LVF library, so no σ_LVF exists there
to compare with. At ss, where both λ models are smooth, a22oi_1 passes on every group
and inv_1 is out of the LVF library for its playback miss.

Two checks hold σ_MC to a second route. tests/test_montecarlo_runs.py draws only the
nfet threshold (the same 200 rows, the other columns zero) at inv_1 A->Y cell_fall,
entry (1,1) at tt, where the nfet drives the edge. The run of 2026-12-21 gave σ_MC
0.6294 ps against the store's |s σ| of 0.6549 ps. The difference is the draw's own
spread (the column's sample standard deviation is 0.9614), and |s σ| × 0.9614 =
0.6296 ps. The test takes s σ from central differences at ±1σ and ±0.5σ and holds σ_MC
to |s σ| × the column's spread within 3% and to |s σ| within three standard errors of
200 samples (15%). tests/test_montecarlo.py holds σ_aff against sqrt(sᵀΣs) within the
same 15% for five random s, and rows 0 to 49 of the 200-row draw against a 50-row draw.

The fault sigma_variance (tests/faults/sigma_variance.patch, a deliberate test bug)
makes sifta/lvf.py return sᵀΣs in place of its square root. Its build `make relib`
writes both libraries again from the store and `make sample`'s report files, with no
ngspice run. Written out for buf_4 A->X cell_fall (4,0) at tt, the written value becomes
(31.0127 ps)² = 9.618e-22 s², printed in ns as 9.6e-13 and read back as 9.6e-22 s. The
ratio is then (30.6781 − 0) / (0.15 × 30.6781) = 6.67, so every entry whose σ_MC is
above 6.67 ps misses by 6.67 and every smaller one by σ_MC / 1 ps.

## The kit's own Monte Carlo

The kit's process Monte Carlo is the section `mc` of libs.tech/combined/sky130.lib.spice
(lines 535 to 557). It sets MC_PR_SWITCH = 1 and MC_MM_SWITCH = 0 and includes the same
continuous FET, global and parameter files as section tt (lines 49 to 73), where both
switches are 0. Under ngspice this section is a different statistical model from λ.
SIFTA draws each λ parameter once a sample and applies that value to every device of the
cell. ngspice evaluates the kit's tailed parameters again at each reference, so every
transistor takes its own sw_polycd and sw_activecd. The other five λ parameters do not
move in section mc.

ngspice-45 (the binary and libngspice on this machine) evaluates a `.param` whose own
expression holds AGAUSS or GAUSS again at every reference. scripts/agauss_reference.sp
shows this with the form of the kit's parameter files:

```spice
* agauss per reference: an AGAUSS .param in the form of the kit's parameter files, a plain one
.param switch = 1
.param factor = 1
.param p = {0.0+factor*0.0} + factor*switch*AGAUSS(0,1,1)
.param q = 1
.param pp = {p}
V1 a 0 1
* two references of p
Rp1 a 0 {1k*(1 + 0.1*p)}
Rp2 a 0 {1k*(1 + 0.1*p)}
* control: two references of q
Rq1 a 0 {1k*q}
Rq2 a 0 {1k*q}
* two references of a .param defined from p
Rpp1 a 0 {1k*(1 + 0.1*pp)}
Rpp2 a 0 {1k*(1 + 0.1*pp)}
* gauss is relative to its first argument, which the kit's cj tails set to 0
Rg a 0 {1k*(1 + gauss(0, 0.025, 1))}
.end
```

`python scripts/kit_mc.py` (2026-12-21) loads the deck after `setseed 1221`, runs `op`
and prints each resistance, then runs one `reset` and prints them again:

| resistor | value references | at load (Ω) | after reset (Ω) |
|---|---|---|---|
| Rp1 | p | 841.946 | 1102.04 |
| Rp2 | p | 1017.01 | 1070.93 |
| Rq1 | q | 1000 | 1000 |
| Rq2 | q | 1000 | 1000 |
| Rpp1 | pp = {p} | 1020.16 | 1039.87 |
| Rpp2 | pp = {p} | 1020.16 | 1039.87 |
| Rg | gauss(0, 0.025, 1) | 1000 | 1000 |

The two references of p take different draws in one run, and the two references of q
are equal. A `.param` defined from p (pp) is evaluated once, so its references agree.
gauss is relative to its first argument and adds nothing when that argument is 0. A
`reset` parses the deck again and draws anew. tests/test_kit_mc.py checks these facts.

Under libngspice, `setseed N` before the deck is loaded repeats the draws from one
process to the next, and each later `reset` continues the sequence. `.options seed=N` in
the deck also repeats them, but every `reset` applies it again and gives the draws of the
load. `set rndseed=N` before the load did not repeat the draws between two processes.

The kit's Monte Carlo under ngspice is not a reference for SIFTA's σ_MC. It draws two
parameters for each transistor independently, where λ draws seven once for the whole
cell. Where each λ parameter reaches the cards, the offsets that section mc draws and
its σ against λ's at one entry of inv_1 and buf_4 are in the report "The kit's own Monte
Carlo against λ: scripts/kit_mc.py of 2026-12-21".

## Path check (`sifta path`, bench `path`)

The path check tests the claim on paths: arrival times built from affine stage forms by
sums and a two-moment max must match a Monte Carlo of the same chain at transistor level.
Each chain is a structural Verilog netlist of our cells under sta/ and an entry of
configs/chains.toml, which gives the input, the input's slew, a fixed load on each
output, and the side inputs that each edge's transient holds. The input is ramped at
30 ps (Liberty slew), below the 122.5 ps column where the tt sensitivities are flagged.

| chain | netlist | paths | side inputs | fixed loads |
|---|---|---|---|---|
| distinct | IN → buf_4 → xor2_1 (B tied low) → maj3_1 A, and buf_4 → maj3_1 B | two, to X | C low on the rising edge (X = A·B), high on the falling edge (X = A + B) | X 2 fF |
| close | IN → inv_1 → inv_1 → inv_1 → Y1, and IN → buf_4 → inv_1 → inv_1 → Y2 | one to each output | none | Y1 and Y2 10 fF, plus the balancing load |
| tied | IN → mux2i_1 A0 → xor2_1 A → maj3_1 A → a22oi_1 A1 → buf_4 → nand2_1 A → X | one, to X | tied in the netlist: mux2i_1 S and A1 low, xor2_1 B low, maj3_1 B high and C low, a22oi_1 A2 high and B1, B2 low, nand2_1 B high | X 5 fF |

Both edges of the distinct chain are a max, because maj3_1's output follows the later of
A and B (with C low on the falling edge it would be a min, and `sifta path` refuses a
chain whose output switches with no input sensitised at the others' final levels). The
xor2_1 branch is later by 92 to 148 ps, so the max picks it clearly. In the close chain
Y1 falls while Y2 rises, so one path ends on an nfet-driven edge and the other on a
pfet-driven one, and the two swap roles between the input's edges.

The tied chain serves OpenSTA's timed path (path_sta) and the deck that OpenSTA writes.
It has six cells of six kinds, each side input tied as a designer ties it to pass one
input through. Its stage forms are measured like the others', but it has no Monte Carlo:
a run of the six-stage deck costs about 0.7 s of CPU at tt and 1.3 s at ss, so 1,000 runs
a corner would add about 12 minutes to CI on 2 CPUs. Its order keeps every inverting cell
on a net that rises fast. A first order, buf_4 → xor2_1 → mux2i_1 → nand2_1 → a22oi_1 →
maj3_1, put mux2i_1's rising output (93 ps) on nand2_1's A, and `sifta path` at tt failed
on that stage's flagged sw_polycd (σ·D of 0.234, 0.264, 0.318 and 0.359 ps at 0.25, 0.5,
1 and 2σ; `make sample`, 2026-12-21).

### Stage forms

sifta/chain.py reads the netlist, evaluates its logic at the input's start and end
levels, and lists the stages of each edge: every arc whose related pin switches, timed
with the cell's other inputs at their final levels. An input that switches before
another of its cell is therefore timed as if it switched last, and the output's arrival
is the max of the two arcs. A stage's load is the Liberty rise_capacitance or
fall_capacitance (by the net's edge) of the pins on its output net in the corner's
nominal library, plus the fixed and balancing loads on an output. Its input slew is the
measured nominal output slew of the stage that drives it.

Each stage and edge is one entry of the sensitivity stage: the nominal run in its side
state, the step sweep of "Sensitivities" with its floor and agreement rule, and the run
cache. The entries get no LVF table. The slopes ∂D/∂slew and ∂S/∂slew are central
differences at 0.75 and 1.25 times the input slew, at the same load and side state.
tests/test_path.py compares the slopes of one inv_1 stage with a second simulation at a
10% larger slew. A failed run or a flagged parameter at any stage fails `sifta path`,
naming the stage. No table is interpolated for the forms. tests/test_path_failures.py
gives each failure a made-up runner or sensitivity verdict: a flagged operating point, a
failed nominal stage run, a failed chain sample (named by its number), a stage driven
by a max, and a balancing load past 1 pF.

### Balancing load

The close chain's paths must lie within θ of each other, or the max is decided before
it is taken (design review O2, P3 and V1). For each corner and edge, `sifta path` adds
to the earlier output the capacitance that makes the two paths' arrivals equal in the
corner's nominal tables (bilinear lookup, slews carried from stage to stage, bisection to
0.01 fF). It then asserts |a0 − b0| < θ from the measured forms before any chain run,
and fails naming the corner and edge otherwise. The search doubles its upper end from
1 fF and stops at 1 pF. Until 2026-12-22 it gave up on the first double past 1 pF, so
no load above 0.512 pF was ever tried. The test of a balance at 0.98 pF found this, and
the last step is now held at 1 pF. The chains' loads (15-33 fF) were found the same way
before and after.

| corner | edge | load on Y1 | α | T |
|---|---|---|---|---|
| tt | rise | 33.14 fF | 0.0054 | 0.5022 |
| tt | fall | 14.83 fF | −0.0108 | 0.4957 |
| ss | rise | 31.94 fF | −0.0479 | 0.4809 |
| ss | fall | 15.83 fF | −0.0893 | 0.4644 |

The paths' vectors stay correlated (ρ 0.72 to 0.93), because both carry buf_4's or
inv_1's two edges and the shared parameters (sw_polycd, sw_activecd) move every stage the
same way. With the fixed loads at 2 fF, ρ was 0.97 and θ 0.75 ps (rise) and 1.66 ps (fall) at tt. At 10 fF the
last stage dominates each path, so θ rises to 3.0-3.8 ps at tt and 5.4-7.0 ps at ss.
Clark's mean then lies 1.2-2.6 ps (0.6-1.1%) above the later path's constant, so a wrong
formula for the mean would stay inside the 10% bound on this chain. tests/test_ssta.py
holds the formula, and the chain shows the max at T near 0.5 against the transistor runs.

### Arrivals

sifta/ssta.py holds the canonical form A = a0 + aᵀΔλ (a in seconds per unit of each
λ parameter, Σ = diag(σ²) from `sifta params`), the sum, and Clark's max as the SIFTA
architecture states it. Each path's arrival is the sum of its stages' delay forms, and
each stage's output slew is carried as a form: the next stage's delay vector gains
(∂D/∂slew) times the slew vector, and its slew vector (∂S/∂slew) times it. The endpoint's
arrival is the max of the path forms. A max node that drives a further stage is refused,
because neither chain has one and the slew after a max would need a rule of its own.
tests/test_ssta.py holds the max to a numerical integration (mean and sigma to 1e-6
relative at ρ of −0.5, 0 and 0.9 and α of 0, 1 and 3) and the slew term to the second
review's three-stage case.

### Monte Carlo of the chains

The chain deck (sifta/decks/chain.sp) instantiates the netlist's cells from cells/ with
the kit's models, ties constants to the rails, and puts the output loads on capacitors.
The configuration's `[path]` table gives the draw: PCG64, seed 20261222, 500 samples at
each corner, λ_k = nominal + z_k σ as in `sifta mc`. Each sample is one deck state (one
reset), in which each edge runs as its own transient with that edge's side inputs and
loads. The max step is the finest that the cells' step rule gives any stage of the edge,
and the run stops once every output lies within 2% of VDD of its end rail. The path delay
is the time from the input's threshold to the output's, the later of the two outputs
for the close chain. A failed run fails the command with its sample number. The runs go
into the run cache, keyed on the deck as written, the cells' netlists, the edge's
settings, the λ state and the chain code, so sifta/ssta.py and sifta/path.py are not in
the key.

### Figures

The bench prints, for each chain and edge, the SSTA mean and sigma (Clark's moments at
the endpoint), the Monte Carlo mean and sample sigma (ddof 1) of the 500 runs, and their
errors |model − MC| / MC. Its figures are the worst over chains and edges at the corner,
mean_error_pct and sigma_error_pct, each at most 10% (spec rows path_mean and
path_sigma). The paired figure sits beside them: the path forms with the exact max,
evaluated on the same 500 draws. It shares the Monte Carlo's sampling, so its error is
the model's own. At 500 samples the sigma's standard error is 3.2%, which hides the slew
term from the unpaired sigma: the fifth-turn review rebuilt the forms at tt with the slew
term dropped and every unpaired sigma figure came out better. The bench therefore also
prints paired_sigma_error_pct, the worst |paired σ − MC σ| / MC σ over chains and edges,
which the locked row path_sigma_paired holds to 5%.

`sifta path` at tt and ss, as CI's clean-clone run of commit e77a040 printed it
(2026-12-21; `make lib JOBS=5` at e3a11fd and a run on the committed nominal libraries
printed the same figures; in ps):

| corner | chain | edge | SSTA mean | MC mean | mean error | SSTA σ | MC σ | σ error | paired mean error | paired σ error |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | distinct | rise | 263.492 | 268.820 | 1.98% | 9.099 | 8.491 | 7.15% | 2.00% | 2.19% |
| tt | distinct | fall | 430.869 | 428.217 | 0.62% | 19.876 | 19.028 | 4.45% | 0.57% | 0.96% |
| tt | close | rise | 175.191 | 179.696 | 2.51% | 4.932 | 4.752 | 3.77% | 2.51% | 1.22% |
| tt | close | fall | 185.329 | 189.520 | 2.21% | 6.655 | 6.265 | 6.23% | 2.26% | 3.57% |
| ss | distinct | rise | 409.592 | 422.050 | 2.95% | 17.700 | 17.066 | 3.71% | 2.98% | 0.76% |
| ss | distinct | fall | 682.715 | 678.468 | 0.63% | 40.809 | 39.395 | 3.59% | 0.53% | 0.55% |
| ss | close | rise | 251.434 | 261.758 | 3.94% | 8.665 | 8.334 | 3.98% | 3.95% | 0.19% |
| ss | close | fall | 265.383 | 274.749 | 3.41% | 11.853 | 11.849 | 0.04% | 3.49% | 1.76% |

The mean errors are the stage model's, not the max's: the paired mean equals the SSTA
mean to 0.1 ps. scripts/path_stages.py shows where they arise. It reruns each chain at
nominal λ with its inner nets saved, and takes each stage's delay in the chain from 50%
of its input net to 50% of its output net. It compares that with the stage entry's x0
delay, read from the run cache, where each stage is timed with a straight ramp of its
driver's slew into its Liberty pin capacitance. Its output delays equal those of `sifta
path`'s nominal chain runs to 1 fs. `build/venv/bin/python scripts/path_stages.py`
(2026-12-22, on bec8520's code and the run cache of `make sample`) printed, a path timed
in the chain, chain − model in ps:

| corner | chain | edge | path to | first stage | second stage | last stage | path |
|---|---|---|---|---|---|---|---|
| tt | distinct | rise | X | −0.569 | +0.738 | +4.763 | +4.932 (+1.84%) |
| tt | distinct | fall | X | −0.112 | +0.277 | −3.871 | −3.706 (−0.87%) |
| tt | close | rise | Y1 | −0.238 | +0.940 | +3.999 | +4.701 (+2.64%) |
| tt | close | rise | Y2 | −0.624 | +1.209 | +3.169 | +3.754 (+2.12%) |
| tt | close | fall | Y1 | −1.532 | +1.546 | +3.321 | +3.334 (+1.78%) |
| tt | close | fall | Y2 | −0.036 | +0.303 | +3.918 | +4.185 (+2.22%) |
| ss | distinct | rise | X | −0.316 | +3.060 | +8.877 | +11.621 (+2.76%) |
| ss | distinct | fall | X | −0.084 | +1.107 | −7.718 | −6.695 (−0.99%) |
| ss | close | rise | Y1 | −0.286 | +4.324 | +7.198 | +11.236 (+4.33%) |
| ss | close | rise | Y2 | −0.490 | +2.521 | +5.857 | +7.888 (+3.07%) |
| ss | close | fall | Y1 | −1.217 | +3.858 | +6.518 | +9.160 (+3.37%) |
| ss | close | fall | Y2 | −0.060 | +2.034 | +7.062 | +9.036 (+3.32%) |

The first stage, driven by the 30 ps ramp, is 0.04 to 1.5 ps faster in the chain than in
the model. Every later stage of these paths but one is slower in the chain. The last
stage carries most of the difference: 3.2 to 4.8 ps at tt (84 to 100% of the path's) and
5.9 to 8.9 ps at ss (64 to 78%), where the second stage adds 1.1 to 4.3 ps. The one
exception is maj3_1's A→X stage on the distinct chain's falling edge (B already low, C
high), which is 3.9 ps (tt) and 7.7 ps (ss) faster in the chain, so that path is 0.87%
(tt) and 0.99% (ss) slower in the model. The stage model is therefore not uniformly
optimistic, and the large differences are not only at heavily loaded stages: the
distinct chain's last stage drives 2 fF with a 62 to 89 ps input slew. On the tied chain
(no Monte Carlo) buf_4 with a 60 to 84 ps input is 8.9 ps (tt) and 16.5 ps (ss) slower
in the chain on the rising edge, and the path 2.8% (tt) and 3.4 to 3.9% (ss). These
nominal differences account for the mean errors of the table above to within 2.5 ps;
the rest is the Monte Carlo mean's offset from the nominal run (0.4 to 2.4 ps on the
distinct chain), which the forms do not carry, and the gap between Clark's excess and
the Monte Carlo's on the close chain. Why the later stages run slower in the chain is
not measured here: a driven input's tail is longer than a straight ramp's of the same
slew, and a loaded inverter couples back onto its input net (the chain's slews exceed
the model's by up to 3.0 ps at tt and 5.3 ps at ss), but neither was tested on its own.
The largest sigma error, 7.15% on the distinct chain's rising edge at tt, is mostly
sampling: the affine model on the same draws gives 8.677 ps against its exact 9.099 ps
(4.6% low), and the runs 8.491 ps.

One hand check: the distinct chain's rising paths at tt are 75.863 + 82.626 + 105.004 =
263.493 ps and 75.863 + 95.168 = 171.031 ps from the stage constants printed by `sifta
path`, against 263.492 and 171.031 ps from the forms (each stage runs at the slew it is
fed, so the slew terms add nothing to the constants). The same path's sigma from its vector
(sσ of 3.488, 0.335, 3.501, 0.325, −0.532, 4.831 and −5.876 ps over the seven parameters
in the order of `sifta params`) is sqrt(82.79) = 9.099 ps, as printed. A second
simulation of the mean: the distinct chain run once at nominal (scripts/chain_cost.py,
2026-12-21) gives 268.424 and 427.171 ps at tt and 421.215 and 676.023 ps at ss (rise,
fall), 0.1-0.4% below the Monte Carlo means of the table. tests/test_path.py checks a
made-up chain's path vectors against a sum written out in the test.

### Fault max_smaller

tests/faults/max_smaller.patch makes the max return the operand with the smaller
constant. Its build, `make repath`, runs `sifta path` from the run cache only. The
distinct chain then loses the xor2_1 branch: 92.5 ps short of the larger path at tt on
the rising edge against 10% of the Monte Carlo mean, 26.9 ps, so mean_error_pct reads
36.4% (22.2% on the falling edge). `sifta path` and the bench print this margin for each
chain and edge before signoff runs. In CI's run of e77a040 signoff reported the fault
caught by spec:path_mean at 36.38% (tt) and 36.11% (ss).

### The max's excess

Clark's mean lies above the larger path's constant by an excess that no gated figure can
resolve on the close chain. `sifta path` and the bench print, for each edge of a chain
with one path to each of two outputs, three excesses over the larger path mean. Clark's
is the max's mean less the larger constant. The paired one is E[max] − max(E[Y1], E[Y2])
of the path forms on the Monte Carlo's draws. The Monte Carlo's is the same of the
outputs' own delays in the runs, with its standard error: the error of the mean of
max(Y1, Y2) − Y_k, k the output of the larger mean. From `sifta path CONFIG --cached` on
the run cache of `make sample` (2026-12-22, seed 20261222), in ps:

| corner | edge | Clark | paired | Monte Carlo | % of the mean (Clark) |
|---|---|---|---|---|---|
| tt | rise | 1.522 | 1.451 | 1.255 ± 0.091 | 0.87% |
| tt | fall | 1.166 | 1.103 | 0.839 ± 0.064 | 0.63% |
| ss | rise | 2.615 | 2.757 | 1.536 ± 0.136 | 1.04% |
| ss | fall | 1.935 | 1.822 | 1.858 ± 0.130 | 0.73% |

The excess is under the stage model's own mean gap (−0.99% to +4.33% at nominal, in
"Figures" above) and about a tenth of the 10% mean bound.
tests/cases/max_larger.patch makes the max return the operand with the larger constant.
tests/test_path.py applies it to a copy and expects a gated figure to breach, on the
close chain's printed forms and Monte Carlo figures. At tt nothing breaches: the means
err by 3.35% (rise) and 2.83% (fall) against Clark's 2.51% and 2.21%, and the sigmas by
0.17% and 4.64%. That test is an expected failure naming the row miss:max_excess of
signoff/pending. At ss the case is caught by path_sigma, not by the excess: the path with
the larger constant (Y2, by 0.33 and 0.49 ps) has its own sigma, 10.010 ps against the
Monte Carlo's 8.334 ps on the rising edge (20.1%) and 10.410 against 11.849 ps on the
falling edge (12.1%). No bound is set for the excess (SIFTA architecture, "Path check
and SSTA"). tests/test_path.py holds the excess and its standard error to a sum worked
out on four samples.

### Fault slew_flipped

tests/faults/slew_flipped.patch flips the sign of the slew term in sifta/ssta.py: each
stage's delay vector gains −(∂D/∂slew) s_S and its output slew's vector −(∂S/∂slew) s_S
in place of +. Its build is `make repath`, and it must breach path_sigma_paired. `sifta
path` and the bench print its margin before signoff runs: the path forms rebuilt with
each stage fed its input slew's vector negated (the same vectors as the patch, checked
stage by stage against the patched module in tests/test_path.py), their exact max on the
same draws, against the Monte Carlo's sigma. From the run above:

| corner | chain | edge | paired σ error as built | with the term flipped |
|---|---|---|---|---|
| tt | distinct | rise | 2.19% | 15.37% |
| tt | distinct | fall | 0.96% | 3.09% |
| tt | close | rise | 1.22% | 10.30% |
| tt | close | fall | 3.57% | 10.97% |
| ss | distinct | rise | 0.76% | 19.19% |
| ss | distinct | fall | 0.55% | 3.13% |
| ss | close | rise | 0.19% | 11.65% |
| ss | close | fall | 1.76% | 16.94% |

So paired_sigma_error_pct reads 3.57% (tt) and 1.76% (ss) as built, and 15.37% and
19.19% with the fault, against 5%. The review's rebuild at tt gave the same 15.37% on
the distinct chain's rising edge.

### Runs and time

Each corner's path stage makes 992 runs for 32 stage entries (31 a stage, the slopes
included), 2,000 chain runs of the Monte Carlo and 6 chain runs at nominal λ. The budget
table of the SIFTA architecture counts about 360 stage runs a corner for about 10
stage-edges. The chains have 32 (the distinct chain 4 an edge, the close chain 6, the
tied chain 6), so the count is above the table by that factor. The tied chain's 12
entries were added with path_sta; before them the stage made 620 runs for 20 entries. The whole
path stage took 507 s of CPU at tt and 571 s at ss in the workers (`sifta path --jobs
6`, 2026-12-21), so a chain run costs about 0.23 s at tt after the stop, against the
0.35-0.45 s before the stop that the table assumed. In CI's clean-clone run of e77a040
on 2 CPUs the path stage took 586 s of CPU and 300 s of wall time at tt, and 719 s and
367 s at ss. The whole of that CI run took 34 min 38 s, inside the budget's 45 minutes.
With the tied chain's entries and the nominal runs, a clean-clone run of .ci/run at
commit facab5a on 2 CPUs (`taskset`, the machine otherwise idle) took 454 s of CPU and
236 s of wall time in the path stage at tt and 561 s and 290 s at ss, and 1,807 s
(30 min 7 s) in all. An earlier run at 162ac9d, while `make lib` ran on the machine's
other six CPUs, took 2,037 s. scripts/chain_cost.py times one run of each chain
and edge at nominal with the fixed loads only. Its CPU figures vary by a factor of 2 with the machine's load, so the totals
above are the ones to count with.

## OpenSTA's timed paths (bench `path --sta`)

A user times paths with OpenSTA and our Liberty, so the specification bounds whole timed
paths at 10% against transistor-level runs (spec row path_sta). The bench `path` of
signoff/sifta.toml, `python -m sifta.checks.path --sta`, times every chain of
configs/chains.toml on both input edges with OpenSTA on the corner's nominal library and
compares the path delay with the chain's own deck at nominal λ. Its figure sta_error_pct
is the worst |OpenSTA − ngspice| / ngspice over the chains and edges.

### Timed path

For each chain and edge the bench writes an SDC with the settings of the transistor
deck: the input's transition (`set_input_transition`, the Liberty slew of the ramp), the
load on each output (`set_load`, the fixed load plus the balancing load of that corner
and edge) and the side inputs' levels (`set_case_analysis`). sta/path.tcl reads the
library, the chain's Verilog and the SDC, and runs `report_checks` from the input's edge
to every output, one path an endpoint, with six decimals in ns. The chain's path delay is
the latest output's arrival, as the transistor run takes the later output. The nominal
transistor runs are the chains' own decks (sifta/decks/chain.sp) at Δλ = 0, made by
`sifta path` and read by the bench from the run cache.

The report is read line by line. A line that matches none of report_checks' forms, a
missing section or line (start, end, group, path type, input, output, arrival), a path
that starts elsewhere than the chain's input or on its other edge, an arrival that is not
the output's time, a set of endpoints that is not the chain's outputs, or an output edge
that the chain's logic does not give, fails the bench.

`make sample` at 2026-12-21 (the committed chains, the nominal libraries that it wrote;
times in ps):

| corner | chain | edge | OpenSTA | ngspice at nominal λ | error |
|---|---|---|---|---|---|
| tt | distinct | rise | 266.822 | 268.424 | 0.597% |
| tt | distinct | fall | 460.921 | 427.164 | 7.903% |
| tt | close | rise | 173.499 | 178.370 | 2.731% |
| tt | close | fall | 184.094 | 188.348 | 2.259% |
| tt | tied | rise | 641.898 | 618.018 | 3.864% |
| tt | tied | fall | 546.931 | 538.729 | 1.523% |
| ss | distinct | rise | 415.406 | 421.213 | 1.379% |
| ss | distinct | fall | 732.393 | 676.021 | 8.339% |
| ss | close | rise | 248.844 | 259.721 | 4.188% |
| ss | close | fall | 263.127 | 272.484 | 3.434% |
| ss | tied | rise | 1027.252 | 996.950 | 3.039% |
| ss | tied | fall | 836.528 | 834.942 | 0.190% |

The largest error, the distinct chain's falling edge, comes from maj3_1's A→X arc. It has
no `when`, so its tables hold the slowest of its side states, and the chain holds a
faster one (B low, C high). At tt OpenSTA gives that stage 244.391 ps, where `sifta path`
measures 214.208 ps in the chain's side state at the same slew and load, and buf_4 and
xor2_1 agree within 0.3 ps. The close chain's
OpenSTA paths are 2-4% early, like the path check's stage sums on that chain (1.8-4.3%
at nominal, SIFTA method, "Figures" of the path check).

OpenSTA carries at each pin the largest slew of the arcs that reach it, and it keeps the
xor2_1 A->X[B] group live with B tied to 1'b0. On the tied chain at tt (rising input)
xor2_1's X falls at 36.810 ps in OpenSTA, the B group's fall_transition for A's rising
edge (132.6 ps), where the !B group that times the path gives 22.200 ps. maj3_1's delay
grows by 5.7 ps from it.

### Hand check

tests/test_path_sta.py sums the tied chain's six table values at tt on the rising edge,
with its own bilinear interpolation, each stage's load the next pin's capacitance in the
committed library and each slew carried from the stage before, and runs the chain's deck
at nominal. The sum is 48.108 + 111.343 + 237.871 + 109.679 + 85.559 + 43.632 =
636.191 ps against the run's 618.018 ps (+2.9%). The test holds the sum within 10% of
the run and between half and twice it. OpenSTA's 641.898 ps lies 0.9% above the sum by
the slew it carries at xor2_1's output.

### A deck that OpenSTA writes

For a chain with `write_path_spice = true` in configs/chains.toml (the tied chain),
sta/path.tcl also writes the path's deck with OpenSTA's `write_path_spice`, from our
cells and the corner's model include that sifta/kit.py writes. The ngspice program runs
it in batch as a second simulation of the path, and its path delay must lie within 2% of
the chain's own deck, or the bench fails.

OpenSTA 3.1.0 cannot read cells/*.spice as they are. It copies into the deck every
subcircuit that a cell instantiates, and it takes the subcircuit's name as the last word
of the line that follows each X line (not of the X line itself). On our cells that word
is a parameter (`l=0.15`), a comment's last word or `.ends`, and OpenSTA stops with error
1605 ("The subkct file ... is missing definitions for"). `sifta cells` therefore also
writes sta/subckts.spice, a form that it reads:

- each device model, width and length has a subcircuit of its own with four ports and no
  parameters (`sky130_fd_pr__nfet_01v8__w0p65_l0p15`), placed before every cell, so
  OpenSTA never scans it for further subcircuits;
- each cell instantiates those subcircuits, one X line a device, with no comment between
  them;
- each cell's last line before `.ends` is a comment that ends with the name of its last
  device's subcircuit.

The form holds the same devices as cells/*.spice, and our own decks read cells/*.spice
unchanged. `sifta cells --check` compares both with what it would write.

The written deck lacks the chain's output load and the configuration's temperature and
options. The bench adds them with a `.meas` of the path delay at the header's thresholds.
ngspice stops on the deck as written ("timestep too small" at 10 ps on u1/x): OpenSTA
writes `.tran 1e-13 STOP`, so the print step of 0.1 ps is also the max step, and the
1e-4 Ω resistors that stand for nets without parasitics make the system stiff at that
step. The bench therefore makes two changes to OpenSTA's lines. The `.tran` line gets
the chain's own max step (0.56 ps at tt), and those shorts are raised to 1e-2 Ω. With
the max step alone the deck ran, but it took 91,149 Newton iterations for 4,354 time
points, 11-13 s a run here, and in one clean-clone CI run on 2 CPUs one run outlasted
the bench's 120 s time-out (commit dfe3496). At 1e-2 Ω it takes 4,087 iterations and
0.7 s, and the path delay moves by 0.001 ps (538.6798 against 538.6808 ps, tt falling
edge). Resistors of any other value are left as written.

`make sample` at 2026-12-21: the written deck gave 617.809 and 538.680 ps at tt and
996.776 and 834.758 ps at ss (rise, fall), 0.009-0.034% from the chain's own deck.

### OpenSTA's statistical path

The bench `path` of signoff/sifta_lvf.toml prints, for each chain and edge, OpenSTA's
path sigma in statistical mode (sta/ssta.tcl: `sta_pocv_mode normal`,
`sta_pocv_quantile 0`, the same SDC) on the corner's LVF library, beside SSTA's
correlated sigma and the Monte Carlo's, with the ratios. OpenSTA adds the stages'
variances as independent, so its sigma is the root sum of squares of the stages'. This
is reported and never gated. OpenSTA takes an arc without ocv_sigma tables as zero sigma
with no warning (fourth-turn review, V5; tests/test_lvf_sta.py times every chain on the
nominal libraries with a sigma of 0). The bench therefore runs OpenSTA only where every
stage of the chain's edge has the ocv_sigma table of its output edge, and otherwise
prints the arcs that lack it in place of a figure. CI's sample LVF libraries carry sigma
on the four groups of configs/ci_sample.toml only, so CI prints those arcs for every
chain (miss:lvf_chain in signoff/pending).

Beside OpenSTA's figure the bench prints the chain's own stage delay sigmas added as
independent (the later path's stages, from the stage forms, without the slew term), which
is what OpenSTA computes where its tables equal our stage forms. tests/test_path.py holds
that sum to one written out in the test, with either path the later.

The bench on make lib's LVF libraries (2026-12-21, `python -m sifta.checks.path --corner
CORNER --lvf LIB` on the runs of `make sample`; times in ps):

| corner | chain | edge | OpenSTA σ | SSTA σ | Monte Carlo σ | OpenSTA / SSTA | OpenSTA / MC | stages as independent |
|---|---|---|---|---|---|---|---|---|
| ss | distinct | rise | 10.536 | 17.700 | 17.066 | 0.595 | 0.617 | 10.331 |
| ss | distinct | fall | 34.200 | 40.809 | 39.395 | 0.838 | 0.868 | 28.867 |
| ss | tied | rise | 34.973 | 52.183 | 50.917 (one-off) | 0.670 | 0.687 | 34.107 |
| ss | tied | fall | 16.754 | 35.890 | 34.127 (one-off) | 0.467 | 0.491 | 15.450 |
| ss | close | rise | not run (inv_1) | 8.665 | 8.334 | | | 7.750 |
| ss | close | fall | not run (inv_1) | 11.853 | 11.849 | | | 7.024 |
| tt | distinct | rise | not run | 9.099 | 8.491 | | | 5.203 |
| tt | distinct | fall | not run | 19.876 | 19.028 | | | 13.232 |
| tt | close | rise | not run | 4.932 | 4.752 | | | 3.843 |
| tt | close | fall | not run | 6.655 | 6.265 | | | 4.004 |
| tt | tied | rise | not run | 25.680 | 24.631 (one-off) | | | 15.724 |
| tt | tied | fall | not run | 19.288 | 17.689 (one-off) | | | 8.466 |

At ss make lib's LVF library holds every cell but inv_1, so OpenSTA runs on the distinct and
tied chains. At tt it holds buf_4 alone, and the bench names the lacking arcs of every
chain. λ is die-wide, so every stage moves with the same seven parameters and the
stages' delays are strongly correlated: the path sigma lies near the linear sum of the
stages' sigmas, while OpenSTA adds their variances. OpenSTA's sigma is therefore 0.47 to
0.84 of SSTA's and 0.49 to 0.87 of the Monte Carlo's. The gap is widest on the tied
chain's falling edge, whose six stages carry sigmas of similar size, and narrowest on
the distinct chain's falling edge, where maj3_1's stage carries most of the variance.
OpenSTA's sigma lies close to our own stages taken as independent (10.536 against 10.331
ps, 34.973 against 34.107 ps), and above it on the distinct falling edge (34.200 against
28.867 ps), where maj3_1's table holds its slowest side state.

The tied chain has no Monte Carlo in CI. Its figures marked one-off come from `sifta
path` in a copy of the project with `montecarlo = true` on the tied chain (500 samples,
seed 20261222, 2026-12-21): SSTA against the Monte Carlo, mean 3.03% and 2.97% at tt and
3.69% and 4.05% at ss (rise, fall), sigma 4.26% and 9.04% at tt and 2.49% and 5.17% at ss,
paired sigma 0.33% and 4.78% at tt and 1.09% and 1.82% at ss. The tt falling edge lies
close to both bounds (10% and 5%). Its 1,000 runs took 859 s of CPU at tt and 1,139 s at
ss on 6 jobs.

tests/test_lvf_sta.py holds OpenSTA's reading of our LVF on a22oi_1 (A1, A2 high, B low)
→ buf_4 (tests/cases/lvf_chain2.v and .sdc), whose groups the ss sample carries with
sigma: each stage's sigma against a bilinear interpolation, written out in the test, of
our table at the stage's slew and load (3e-6 ns), and the path's mean and sigma against
the sum and the root sum of squares.

## Header (bench `header`)

sifta/checks/header.py, run by signoff as the [[bench]] `header` once a corner, compares
the header of the corner's written library with the header of the shipped
sky130_fd_sc_hd Liberty of the same corner. The corner is chosen as for the affine bench.
signoff/sifta.toml judges build/lib/sifta_CORNER.lib and signoff/sifta_lvf.toml, with
`--lvf`, build/lib/sifta_CORNER_lvf.lib. The attributes compared are those that "Kit
facts" lists, as the shipped header holds them (the five *_unit attributes,
capacitive_load_unit, the thresholds, slew_derate_from_library, nom_*, delay_model,
default_operating_conditions, each voltage_map and each attribute of each
operating_conditions group), and every other attribute of the written header (today
technology and default_max_transition). An attribute that only one of the two headers
holds is a mismatch.

| value | equal when |
|---|---|
| unit (the *_unit attributes, capacitive_load_unit) | the same quantity in its base unit (1ns equals 1000ps, capacitive_load_unit (1, pf) equals (1000, ff) and ("1pf")) |
| number | within a relative 5e-7, half a unit in the last of the writer's 7 significant digits (50 against 50.0001 differs) |
| string | the same text, quoted or not |

The bench prints each mismatch with both values, then the figures mismatches (spec row
header_match, at most 0) and attributes (the count compared). It cannot run, and exits
2, when the library is missing, does not parse, states an attribute twice or is not
named sifta_CORNER (sifta_CORNER_lvf with `--lvf`), when the corner has no
configuration, or when nothing is compared. A mismatch exits 0 with its figure, as for
the affine bench, or 1 with `--strict`.

The runs of 2026-12-21 on build/lib (`SIGNOFF_CORNER=tt` and `ss`, with and without
`--lvf`):

| library | attributes | mismatches |
|---|---|---|
| sifta_tt_025C_1v80.lib | 34 | 0 |
| sifta_tt_025C_1v80_lvf.lib | 34 | 0 |
| sifta_ss_100C_1v60.lib | 34 | 0 |
| sifta_ss_100C_1v60_lvf.lib | 34 | 0 |

## Mapping (bench `mapping`)

sifta/checks/mapping.py, run by signoff as the [[bench]] `mapping` once a corner, maps
each design of synth/designs onto the corner's written library with Yosys and proves
the mapped netlist equal to its RTL. The corner is chosen as for the affine bench.
signoff/sifta.toml maps onto build/lib/sifta_CORNER.lib and signoff/sifta_lvf.toml,
with `--lvf`, onto build/lib/sifta_CORNER_lvf.lib. `--library PATH` names another file.
The bench simulates nothing, and two libraries with the same cells give the same
figures, so both [[bench]] entries carry `no_corners` (signoff otherwise takes equal
figures at both corners for a command that ignores the corner).

| design | outputs | function |
|---|---|---|
| full_adder_mux.v | sum, carry | `sum = c ? ~(a^b) : (a^b)`, carry the majority of a, b and c |
| aoi_maj.v | y, m | `y = !((a1&a2) \| (b1&b2))`, m the majority of a1, b1 and c |

Each design holds one top module, named as its file. synth/map.tcl reads the library
with `read_liberty -lib` and the RTL with `read_verilog`, then runs `synth -flatten
-top`, `abc -liberty LIB`, `opt_clean` and `hierarchy -check`, and writes the mapped
netlist as Verilog and as Yosys JSON. The bench reads the cell types from the JSON. A
type that the library does not hold fails the design, and Yosys's internal gates
(`$_AND_` and the like) are such types. Yosys's ABC script for a Liberty library ends
in `&nf`, which maps for delay from the cells' tables, so the cover can change with the
tables.

synth/prove.tcl reads the RTL again (`prep -flatten`) as the gold module. It reads the
library with `read_liberty` without `-lib`, which builds each cell as a module from its
`function` attribute, and the mapped netlist over it as the gate module.
`miter -equiv -flatten -make_assert` and `sat -verify -prove-asserts` then prove the
outputs equal for every input vector. A proof counts only when Yosys prints "SAT proof
finished - no model found: SUCCESS!". Note that the cells' logic is taken from the
library's own functions. Yosys reads all seven functions of both nominal libraries as
the cells' logic (each proved equal to a Verilog statement of the function by the same
miter on 2026-12-21), and signoff's logic check holds them to the cell netlists.

A design fails when a Yosys run exits non-zero or prints ERROR, when
its mapped netlist holds no cell or a cell that the library does not hold, or when its
proof fails or is not decided. The netlists and the logs (DESIGN.map.log,
DESIGN.prove.log) are placed in $SIGNOFF_DIR, else in build/run/mapping/CORNER
(CORNER_lvf with `--lvf`). TMPDIR is set to a folder there, so ABC's scratch files and
its converted library cache stay with the run.

Every Yosys run (the map, the proof and `yosys -V`) has a time-out of 300 s. On
2026-12-21 a map took 0.3 s, a proof 0.06 s and the whole bench 2 s, so a run that
reaches the time-out points to the tool or its environment rather than to the library.
Its process group is then killed, and the bench cannot run and names the script and the
log.

Every outside program (yosys, sta, ngspice in batch) runs through sifta/external.py in
a session of its own, so that killing its process group ends its children too (yosys
leaves yosys-abc and its shell behind otherwise). While a program runs, SIGTERM and
SIGHUP raise in the bench, so the group is killed before the bench exits (exit 2, the
message naming the program and the signal); Python's default action on SIGTERM would
run no clean-up and leave the group running, as the fifth-turn review found (Y5). The
old handlers come back after each run; an ignored signal stays ignored, and from a
thread other than the main one the handlers are left alone. At a time-out or a signal
the output captured so far is appended to the program's log under a header line, after
what the program wrote there itself, and the message names the log (Y6: OpenSTA's run of
the tristate bench named no log before; it now writes tristate_load.sta.log, and every
Yosys run, `yosys -V` included, has one). tests/test_external.py sends SIGTERM and
SIGHUP to a bench mid-run and finds the child's group gone.

Yosys's `abc` pass types `source TMPDIR/yosys-abc-XXXXXX/abc.script` at the prompt of
yosys-abc, whose line editing (readline) assumes a screen of 80 columns when TERM is
unset or names the dumb terminal. Once the prompt and that line reach 79 characters,
readline scrolls the line sideways and Yosys never sees the end of the ABC run, which
then hangs. On 2026-12-21 a TMPDIR of 35 characters passed and one of 36 hung with TERM
unset or dumb, and the bench's own work folder is longer. Yosys therefore runs with
TERM=dumb and COLUMNS=8192, which covers any path that Linux allows (4096 characters).
The bench passed with TERM unset, dumb and xterm, with its default work folder and with
a TMPDIR of 417 characters.

| figure | meaning |
|---|---|
| failures | designs that failed (spec row mapping, at most 0) |
| designs | designs tried |
| uses_a22oi_1 | 1 when ABC placed a22oi_1 in any design, else 0 (reported, not gated) |
| uses_maj3_1 | the same for maj3_1 |

One line a design names the cells used with their counts, or the reason it failed. The
bench cannot run, and exits 2, when yosys is not on PATH, when the library is missing,
does not parse or holds no cell, when the corner has no configuration, when
synth/designs holds no design, or when a Yosys run reaches its time-out. A failure exits
0 with its figure, as for the affine bench, or 1 with `--strict`.

Of the seven cells, ABC cannot map without inv_1, buf_4 or nand2_1. A copy of the
nominal library without one cell gives the following at tt and at ss alike:

| cell left out | full_adder_mux | aoi_maj |
|---|---|---|
| inv_1 or buf_4 | ABC stops (status B, no message) | the same |
| nand2_1 | ABC stops at an assertion of `&nf` (giaNf.c:1330) | the same |
| a22oi_1 | inv_1 5, maj3_1 1, mux2i_1 1, nand2_1 5 | inv_1 1, maj3_1 1, nand2_1 3 |
| maj3_1 | a22oi_1 1, inv_1 6, nand2_1 5 | a22oi_1 1, inv_1 2, nand2_1 4 |
| mux2i_1 or xor2_1 | the cells used with all seven | the same |

tests/test_mapping.py leaves out nand2_1 alone, so both designs fail.

The runs of 2026-12-21 on the libraries of `make sample` (CI's build) in build/lib
(`SIGNOFF_CORNER=tt` and `ss`, with and without `--lvf`):

| library | full_adder_mux | aoi_maj | failures |
|---|---|---|---|
| sifta_tt_025C_1v80.lib (7 cells) | a22oi_1 1, inv_1 5, maj3_1 1, nand2_1 3 | a22oi_1 1, maj3_1 1 | 0 |
| sifta_ss_100C_1v60.lib (7 cells) | a22oi_1 1, inv_1 5, maj3_1 1, nand2_1 3 | a22oi_1 1, maj3_1 1 | 0 |
| sifta_tt_025C_1v80_lvf.lib (5 cells, no a22oi_1 or mux2i_1) | inv_1 6, maj3_1 1, nand2_1 6 | inv_1 1, maj3_1 1, nand2_1 3 | 0 |
| sifta_ss_100C_1v60_lvf.lib (7 cells) | a22oi_1 1, inv_1 5, maj3_1 1, nand2_1 3 | a22oi_1 1, maj3_1 1 | 0 |

ABC places a22oi_1 and maj3_1 in both designs wherever the library holds them, and
neither mux2i_1 nor xor2_1. It covers the sum from the carry, `sum = !((!a&!b&!c) |
(carry&!(a&b&c)))`, with one a22oi_1. CI's LVF libraries hold inv_1 and nand2_1 without
sigma (their groups are not in the sample), so both map. The LVF libraries of `make
lib` leave out inv_1 at both corners and nand2_1 at tt, so no design maps onto them.
That stands in signoff/pending as miss:lvf_mapping, and tests/test_mapping.py holds it
as an expected failure on the tt sample less the cells that `make lib` leaves out.

## Drift comparer (`sifta drift`, bench `drift`)

`sifta drift A B` compares two stores (build/store/CONFIG.sqlite) entry by entry and
coefficient by coefficient. Entries are paired by their values: cell, arc with its
`when`, table, slew and load. Store indices are never used, because a grid point added
in one store would shift every later index (finding L4), and the `when` is part of the
key because xor2_1's A arcs under B and !B share cell, table, slew and load. A key that
appears twice in one store is an error. An entry found in one store only is listed as
unpaired. The input edge must agree between the two sides, else the pair is refused.
Both stores must be of one kit on this machine, read from the sources of their
parameters. A store that is missing, garbled, truncated or of another kind is refused
by the store reader, and two stores with no entry or parameter in common are an error.

A is the reference: each level uses A's x0.

| quantity | moved when |
|---|---|
| entry | \|Δx0\| > max(1% \|x0\|, 0.5 ps) |
| coefficient of parameter i | \|Δ(s_i σ_i)\| > max(1% \|x0\|, 0.25 ps) |

The levels sit above the noise of the runs and well inside the playback bound of
max(5% |x0|, 2 ps). An entry's absolute level of 0.5 ps is about 8 times the run-to-run
noise n = 0.065 ps ("Noise floor"), and its 1% is about 100 times the relative noise of
1.03e-4. A coefficient is σ·D at its step h, the difference of two runs over 2h/σ, so
run noise alone moves it by up to nσ/h, 0.13 ps at h = 0.5σ (the smaller step of the
first pair, where most coefficients agree). Two stores can then differ by 0.26 ps from
noise alone, which is the coefficient's 0.25 ps. Its 1% of |x0| matters at the
playback's points (|u| ≤ 2), where a coefficient moved by 1% of x0 moves the prediction
by up to 2% of x0, two fifths of the 5% bound. A flagged coefficient has no value, so it
is reported as flagged on its side (A, B or both) and is not compared.

The report (build/report/drift/A_vs_B.md) names both stores with their configuration,
corner, options, fingerprint, code version and the command and runs that wrote them
(the store records them). It counts paired, unpaired, moved and flagged entries and
coefficients by arc class and by parameter. For each parameter it gives the sign flips,
the flips whose values on both sides lie beyond the level, how often the parameter
keeps its rank by |s·σ| within its entry, and the median and largest move of the
relative sensitivity s·σ/x0, each side over its own x0. It then lists every moved arc,
entry and coefficient with both values, every flagged coefficient and every unpaired
entry. Two PNG histograms show the relative Δx0 and Δ(s·σ) of each parameter, with the
moved values stacked on the others and the levels dashed.

### The two pairs

CI compares tt's store with two others. configs/sky130_tt_reltol.toml is the tt
configuration with reltol tenfold tighter (1e-4), every other setting equal
(tests/test_drift.py holds that). Its cost a run was measured first, on the whole
group buf_4 A->X (1,480 runs), with both configurations running at once, each on 3
workers (2026-12-22): 63 CPU-s at reltol=1e-3 and 64 CPU-s at 1e-4, 43 ms a run. The
tighter tolerance costs 2% more, because the max step, not ngspice's error control,
sets the step count ("Transient settings"). CI therefore runs the three groups that the
SIFTA architecture plans (configs/reltol_sample.toml: buf_4 A->X, a22oi_1 A1->Y and
einvp_1 TE->Z(enable)), 5,316 runs and 252 CPU-s with 6 workers, and `make lib` runs
every group. In CI's clean-clone run of bf0afdd on 2 CPUs (`taskset`, the machine
otherwise idle) the reltol stage made 5,316 runs in 220 CPU-s and 117 s
of wall time, and the whole of .ci/run took 2,029 s (33 min 49 s). The corner pair
compares tt with ss on the four groups of the CI sample, from the stores that CI
already builds.

The first reltol run stopped in einvp_1's own-capacitance runs. Three of its four runs
ended with "timestep too small" at 186.7 ps, where Z's linear ramp ends. Z is now
ramped along a raised cosine in eight PWL segments, every such run ends at both
tolerances and both corners, and C_Z moved by at most 0.01% ("Z's own capacitance").

Figures of `make sample` (2026-12-22), as bench `drift` printed them:

| pair | paired entries | unpaired | coefficients compared | flagged (both sides) | moved entries | moved coefficients |
|---|---|---|---|---|---|---|
| tt, tt at reltol=1e-4 | 300 | 100 (mux2i_1 S->Y[A0&!A1], not in the reltol sample) | 2,090 | 10 | 0 | 0 |
| tt, ss | 400 | 0 | 2,789 | 11 (10 at tt, 1 at ss) | 400 | 659 |

In the reltol pair the largest move of an entry is 0.0124 ps (buf_4 A->X
fall_transition at 1500 ps and 0.5 fF, 48.6890 to 48.7014 ps), 0.025 of its level, and
the largest move of a coefficient is 0.0251 ps (einvp_1 TE->Z(enable) rise_transition
at 1500 ps and 2.454 fF, nfet threshold, 0.2123 to 0.2374 ps), 0.051 of its level.
No coefficient changes sign. Every parameter keeps its rank by |s·σ| in every entry
but one (einvp_1 TE->Z(enable) rise_transition at 1500 ps and 2.454 fF), where
sw_nsd_pw_cj and sw_tox_lv_mc swap places: 0.0448 and −0.0584 ps at reltol=1e-3, 0.0448
and −0.0417 ps at 1e-4, both far inside the level. The ten flagged coefficients are the
same on both sides, with D values equal to 0.0007 ps, so the sw_polycd kink at tt lies
in the model, not in the transient's tolerance.

The reltol pair over every group, as `make lib` runs it, was measured on 2026-12-22:
`sifta sensitivities configs/sky130_tt_reltol.toml` on all eight cells in a copy of
this tree (39,574 runs, 1,588 CPU-s on 3 workers), against the tt store of `make lib`
of 2026-12-21 (before the raised-cosine ramp, which moves C_Z by 0.0002 fF). Of 2,150
paired entries and 14,975 coefficients none moved. The largest moves are 0.037 of the
level for an entry (xor2_1 A->X[B] rise_transition at 10 ps and 1.761 fF, 73.1991 to
73.2262 ps) and 0.051 for a coefficient (the einvp_1 coefficient above). Three
coefficients change sign, each below 0.0004 ps on both sides. 73 flagged coefficients
are flagged on both sides. Two of tt's flags are gone at reltol=1e-4, both at 1500 ps
and 0.5 fF: maj3_1 C->X rise_transition (sw_activecd, that group's only flag) and
xor2_1 A->X[!B] rise_transition (nfet threshold; the group's three sw_polycd flags
stay). The step pairs of those two agree at the tighter tolerance, and no sw_polycd
flag moves.

In the corner pair every entry moves (ss's x0 is 1.07 to 4.1 times tt's where both are
positive), and 659 of 2,789 coefficients move:

| parameter | moved | sign flips | of them beyond the level on both sides | rank kept | median \|Δ(s·σ/x0)\| |
|---|---|---|---|---|---|
| sw_activecd | 77 of 400 | 0 | 0 | 288 of 400 | 0.090% |
| sw_nsd_pw_cj | 0 of 400 | 2 | 0 | 306 of 400 | 0.0068% |
| sw_polycd | 196 of 390 | 34 | 0 | 251 of 390 | 0.71% |
| sw_psd_nw_cj | 0 of 400 | 2 | 0 | 316 of 400 | 0.0080% |
| sw_tox_lv_mc | 0 of 400 | 1 | 0 | 258 of 400 | 0.0049% |
| nfet threshold | 171 of 400 | 15 | 0 | 294 of 400 | 0.38% |
| pfet threshold | 215 of 399 | 12 | 3 | 338 of 399 | 0.36% |

66 coefficients change sign between tt and ss. All but three are small on one side at
least (inside the level there). The three that flip beyond the level on both sides are
pfet-threshold coefficients at the 1500 ps slew: einvp_1 TE->Z(enable) cell_rise at
2.454 fF (5.025 ps at tt, −1.219 ps at ss) and 5.842 fF (2.846, −4.880 ps), and mux2i_1
S->Y[A0&!A1] cell_rise at 0.5 fF (1.965, −2.341 ps). The largest move of a coefficient is einvp_1 TE->Z(enable)
cell_rise at 1500 ps and 2.454 fF, nfet threshold, s·σ 30.1716 ps at tt and 38.1603 ps
at ss (x0 63.0939 and 259.4721 ps). Read from the two stores' rows with sqlite3, s is
5.02860e-9 and 6.36005e-9 s/V and σ is 0.006 V, so s·σ = 30.1716 and 38.1603 ps and
Δ = 7.9887 ps against the level max(0.631, 0.25) ps, 12.66 times the level, as the
bench printed.

## Not built yet

The RC-net release (specification parts 6 to 8) stands in signoff/pending.
