# The early end against the run to the stop time: scripts/transient_cost.py --stop of 2026-12-21

Run: `python scripts/transient_cost.py --stop --jobs 3`, 2026-12-21, 6,080 runs. Each
base-grid point of inv_1 A->Y, of a22oi_1's four arcs in every side state, and of
einvp_1's A->Z, TE->Z(enable) and TE->Z(disable), both edges, tt and ss, was run to the
stop time, with the early end at 2% and at 0.5% of VDD, and with the early end at a step
four times finer. The same points ran in one worker each, the machine shared with other
runs. The same comparison on xor2_1 and mux2i_1 ran with `--hazards` (3,000 runs). The
early end itself is defined in the SIFTA method, section "Transient settings".

CPU a run with the early end against the run to the stop time ("ratio" is after over
before):

| config | cell | runs | CPU before (ms) | CPU after, 2% (ms) | ratio | CPU after, 0.5% (ms) | ratio | samples before | samples after, 2% |
|---|---|---|---|---|---|---|---|---|---|
| tt | inv_1 | 50 | 67.1 | 21.4 | 0.320 | 23.6 | 0.352 | 1897 | 406 |
| tt | a22oi_1 | 600 | 124.0 | 57.1 | 0.461 | 64.9 | 0.523 | 1366 | 502 |
| tt | einvp_1 | 110 | 101.4 | 43.0 | 0.424 | 48.5 | 0.478 | 1408 | 515 |
| ss | inv_1 | 50 | 52.3 | 21.1 | 0.403 | 24.3 | 0.465 | 1897 | 531 |
| ss | a22oi_1 | 600 | 125.2 | 73.4 | 0.587 | 85.0 | 0.679 | 1366 | 684 |
| ss | einvp_1 | 110 | 114.1 | 60.1 | 0.526 | 67.5 | 0.591 | 1408 | 686 |
| all | | 1,520 | 117.9 | 60.4 | 0.512 | 69.1 | 0.586 | 1407 | 586 |

The 10 disable runs of einvp_1 are among its 110 and run to their stop time both ways.
Every delay and slew is the same to 0.0000 ps both ways. Against a step four times
finer (both with the early end) the worst change is 0.174 ps of delay (a22oi_1 A2->Y,
rising A2, 1.5 ns, 0.5 fF, tt) and 0.163 ps of slew (einvp_1 TE->Z(enable), 1.5 ns,
2.454 fF, tt), inside the 0.2 ps criterion of the method. The samples fall to 42% and
the CPU to 51%.

Part of a run's cost does not scale with its samples (the operating point, the alters,
reading the vectors and the measurement: about 5 ms a run of a22oi_1 at tt in a profile
of 2026-12-21), and the edge's samples take more Newton iterations than the settled
tail's (2.4 against 2.0 a sample for a22oi_1 A1->Y at ss, falling A1, 10 ps, 24.3 fF, by
ngspice's `rusage`). The 2% band saves 7 points of CPU against 0.5%.

A second run of the same command on the same day gave 0.517 overall (0.45 at tt, 0.58 at
ss), so the goal of half the CPU a run is met at tt and not at ss. The same comparison on
xor2_1 and mux2i_1 (`--hazards`) gave 0.540 at 2% and 0.615 at 0.5%, with no delay or
slew changed.
