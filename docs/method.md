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
  (or "internal"), edges by terminal role with drain and source as one role. Truly
  parallel devices take the kit's sizes in sorted order, so the result does not depend
  on which isomorphism is found. The arc and function code lives in sifta/functions.py
  (the plan puts it in cells.py; the split keeps the netlist generator apart).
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

Workers: a pool of N processes (`--jobs N`, default the CPUs the process may use),
started by spawn, each in its own run folder under build/run/CONFIG/wK, one thread
each (OMP_NUM_THREADS=1, `set num_threads=1`). Work comes in chunks of one deck; a
worker loads another deck only when a chunk of another deck arrives. tests/test_session.py
runs eight points with 1 and with 3 workers: every number equal.

## Driver and measurement

- Driver: a straight ramp. A Liberty slew s is a threshold-to-threshold time of
  s × slew_derate_from_library, so the full swing lasts
  s × derate × VDD / (upper − lower level) (finding L6). The input holds its start level
  for 20 ps, then ramps; each run has one input edge and starts from the DC operating
  point.
- Crossings by linear interpolation between samples; the first crossing after the
  window start. A crossing that does not exist raises MissingCrossing; none is
  defaulted.
- delay = t_out(output threshold) − t_in(input threshold); slew = (t_upper − t_lower) /
  slew_derate_from_library; the thresholds from the header, rise and fall separately.
- Before the edge, the output must sit within 2% of VDD of its start rail, else the run
  raises.
- Pin capacitance: charge delivered by the input source over the whole run divided by
  VDD, on the rising and on the falling input edge (rise_capacitance,
  fall_capacitance; capacitance is their mean), measured at the grid's second slew and
  first load, in the first side state of the pin's first arc. The charge includes the
  Miller share of the switching output, as the pin sees it. tests/test_session.py
  checks the integration and its sign on an ideal 2 fF capacitor deck (2 fF to 0.1%);
  signoff's arcs check re-simulates each pin's capacitance (in the signoff run of
  2026-12-20 on the refined grid: buf_4 A at tt 2.056 fF written, 2.055-2.056 fF in its
  ngspice; a22oi_1 B1 at tt 2.056 fF written, 1.288-2.056 fF over its side states).

## Transient settings

From slew and load only, so each point is a pure function of its inputs
(sifta/characterize.py, `tran_settings`):

- expected fastest edge: out_est = 5 ps + 0.5 ps/fF × load + 0.05 × full input ramp;
- max step = min(full input ramp, out_est) / 25, held within [0.1 ps, 20 ps];
- stop = 20 ps + full input ramp + 0.5 ns + 120 kΩ × load (past the 80% point of the
  slowest pull-up here, a22oi_1 at ss; a run that ends before its crossing raises
  MissingCrossing, never a default).

Measured effect (run: `pytest -s tests/test_transient.py`, 2026-12-20, inv_1 at tt,
the four corners of its grid, both edges): against a step four times finer, the worst
change was 0.023 ps in delay and 0.053 ps in slew (at 1.5 ns slew, 0.5 fF). The test
holds both under 0.2 ps, a tenth of the 2 ps floor of the arc bound. ngspice's
options are the configuration's (`reltol=1e-3`, default integration method).

## Tables and the grid

- Arcs and side states come from the function (sifta/functions.py): for input p and
  output o, every assignment of the other inputs under which o depends on p is a side
  state, with its sense. Where all side states share one sense the arc is one timing
  group, each entry the slowest side state's delay and that state's slew (a tie goes to
  the first state in assignment order). Where senses differ, one timing group a side
  state, each with its `when`. The chosen state of every entry is kept in the result
  file (build/char/CONFIG/CELL.json).
- Grid (finding L4): 5 slews × 5 loads, log-spaced between the ends of the intersection
  of the shipped cell's index ranges at tt_025C_1v80 and ss_100C_1v60, rounded to 6
  significant digits. The grid rule (sifta/characterize.py, `GridRefiner`), in passes:
  at every corner, the arithmetic midpoint of each interval of each axis is run at every
  point of the other axis (added points included), and compared with linear
  interpolation between the interval's ends in all four tables (cell and transition,
  both edges). An interval whose miss m (over half the arc bound,
  0.5 × max(5%, 2 ps)) is over 1 is cut into n = max(2, ⌈√m⌉) parts of equal ratio:
  linear interpolation's miss falls as the square of the interval, so n parts are
  predicted to miss about m / n² ≤ 1, and equal ratios because the axes are log-spaced
  and the tables bend most at their small ends. The next pass checks the new parts the
  same way, and passes go on while any interval misses. An axis that would hold more
  than 4 added points (SIFTA architecture, section 5) leaves the arc out, with its cell,
  with the measured miss; `grid` then exits 1 naming it, and `characterize` refuses the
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
  0.00218-0.00952 pF missed 5.31, its lower half 3.52 and its upper half 0.61). Halves of equal ratio left only
  the top slew interval of inv_1, B1 and B2 over (1.26 and 2.0 on 0.43-0.80 and
  0.80-1.5 ns for inv_1), since a base interval that misses 6.7 needs three parts, not
  two then four. The rule above brings a22oi_1 and buf_4 inside half the bound with at
  most 4 points an axis; the largest final miss is 0.995 (a22oi_1 B2->Y, 0.988-1.5 ns,
  tt cell_fall at 0.955 fF).
- inv_1 A->Y is left out by the rule: its load axis missed 4.23, 5.31, 3.35 and 2.68 on
  the four base intervals in the first pass, all in tt cell_fall at 1.5 ns, where the
  slow input lets the output fall before the input's threshold (−62.9, −23.5 and 7.4 ps
  at 0.5, 1.34 and 2.18 fF in the earlier grid's run): 6 points by the prediction, 4
  allowed. It stands in signoff/pending with that miss, and the configurations do not
  name it, so `make lib` does not try it.
- max_transition of an input is its arcs' largest slew; max_capacitance of an output
  is its arcs' largest load.

## Liberty

liberty-parser's data model, values with 7 significant digits, written to a temporary
file and renamed. The header attributes written are the kit header's units, thresholds,
derate, nom_*, default_operating_conditions, default_max_transition, delay_model,
capacitive_load_unit, operating_conditions and voltage_map, as read. One
lu_table_template a table size. Area from the kit's LEF.

## Reference against the kit

The signoff run of 2026-12-20 on the grid of the rule above (buf_4 and a22oi_1, 1,408
compared entries a corner): median error against the kit's tables 7.4% at tt and 24.4%
at ss (limit 25%, plain netlists); by cell, from signoff's models/reference.CORNER.csv,
a22oi_1 7.4% and 25.5%, buf_4 7.4% and 21.6%. The earlier run with inv_1 and the
one-pass grid gave 7.9% and 23.2%. At ss our cells are faster than the shipped tables
(mean of the compared entries 539 ps against 650 ps); the kit's own ss
characterisation is not on this machine to say why.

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

## Not built yet

λ and the reach probe, sensitivities and their step rule, LVF, the store and run
cache, Monte Carlo, the path check, drift, the tri-state and mapping benches: each
stands in signoff/pending.
