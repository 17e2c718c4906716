# SIFTA method

How SIFTA measures what it writes, with the reason for each choice. A figure here names
the run that made it. Sections of the plan are cited by title ("SIFTA architecture",
section N).

## Kit facts

- Thresholds, slew derate, units, nom_* values, operating conditions and voltage_map
  are read from the header of the shipped sky130_fd_sc_hd Liberty of the run's corner
  (liberty-parser on the text before the first cell group). A corner with no shipped
  file, a missing attribute or a header that does not parse is refused with its name.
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
  2026-12-20: inv_1 A at tt 2.056 fF written, 2.053-2.057 fF in its ngspice).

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
  significant digits. Refinement: at every corner, the arithmetic midpoint of each
  interval of each axis is run at every point of the other axis, and compared with
  linear interpolation between its neighbours in all four tables (cell and transition,
  both edges); a miss over half the arc bound (0.5 × max(5%, 2 ps)) adds the midpoint.
  One pass over the base intervals, so at most 4 points an axis. The decision is made
  once by `python -m sifta grid configs/sky130_tt.toml configs/sky130_ss.toml` and
  committed as configs/grid.toml with the worst miss of each interval; every
  configuration uses it. The largest misses were in the top slew interval and at
  small loads with slow input (inv_1 fall delay at 1.5 ns: −62.9, −23.5, 7.4 ps at
  0.5, 1.34, 2.18 fF, a miss of 4.2 ps against linear interpolation).
- max_transition of an input is its arcs' largest slew; max_capacitance of an output
  is its arcs' largest load.

## Liberty

liberty-parser's data model, values with 7 significant digits, written to a temporary
file and renamed. The header attributes written are the kit header's units, thresholds,
derate, nom_*, default_operating_conditions, default_max_transition, delay_model,
capacitive_load_unit, operating_conditions and voltage_map, as read. One
lu_table_template a table size. Area from the kit's LEF.

## Reference against the kit

The signoff run of 2026-12-20 (inv_1, buf_4, a22oi_1): median error against the kit's
tables 7.9% at tt and 23.2% at ss (limit 25%, plain netlists). At ss our cells are
faster than the shipped tables (mean of the compared entries 549 ps against 644 ps);
the kit's own ss characterisation is not on this machine to say why.

## Not built yet

λ and the reach probe, sensitivities and their step rule, LVF, the store and run
cache, Monte Carlo, the path check, drift, the tri-state and mapping benches: each
stands in signoff/pending.
