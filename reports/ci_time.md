# CI's whole run on a clean clone: timings of 2026-12-21

Runs: CI's whole run on clean clones, on two CPUs of this machine, 2026-12-21. The run of
4ce1e1b had an empty HOME and `taskset -c 0,1`, and 3d221c3 was the same run with
einvp_1. 7c8a08a, with the early end of the SIFTA method, section "Transient settings",
ran under `env -i` with an empty HOME and no TERM, `taskset` to two CPUs, and 28a0139,
the commit before, ran the same day in the same way with TERM=xterm. Those two shared the
machine with other runs.

## Seven cells (4ce1e1b)

CI's whole run on a clean clone of 4ce1e1b took 45 min 2 s on two CPUs of this machine,
against 29 min 22 s for a130466, the three-cell build before it. Its counts a corner, all
well inside the budget table:

| stage | tt | ss |
|---|---|---|
| nominal runs (292 s each) | 4,394 | 4,398 |
| sensitivity runs | 5,316 (578 s) | 5,254 (575 s) |
| playback runs | 1,360 | 1,416 |
| Monte Carlo runs | 1,200 | 4,400 (212 s) |

## With einvp_1 (3d221c3)

With einvp_1 (3d221c3, the CI sample gaining TE->Z(enable) and the fault
tristate_index_load, whose build characterises einvp_1 and inv_1 again) the same run
took 43 min 55 s: 4,878 and 4,882 nominal runs, 6,798 and 6,722 sensitivity runs,
1,760 and 1,816 playback runs, and 1,200 and 5,600 Monte Carlo runs at tt and ss.

A run costs 0.13 s of CPU in the nominal stage and 0.21 s in the sensitivity stage
here. The landed CI has run the same commit in less than half of this machine's time
(677 s against 1,492 s for the stop before this one).

## With the early end (7c8a08a against 28a0139)

CI's whole run on a clean clone of 7c8a08a took 24 min 56 s, against 41 min 42 s for
28a0139, the commit before, run the same day in the same way (with TERM=xterm, which the
Yosys fix of the SIFTA method, section "Mapping", made unnecessary). Both shared the
machine with other runs. The counts are the same (6,798 and 6,722 sensitivity runs at tt
and ss, 1,200 and 5,600 Monte Carlo runs) but for the nominal runs at ss, 4,878 after
against 4,882 before: the four runs made again on a doubled tail are gone, since a point
now settles within its one run. The flagged entries, the Monte Carlo ratios and the
written libraries are the same (signoff's rebuilt check against the committed samples
passes):

| stage | before tt | after tt | before ss | after ss |
|---|---|---|---|---|
| nominal tables (wall) | 214.4 s | 133.4 s | 219.1 s | 160.3 s |
| sensitivities (CPU in the workers) | 884 CPU-s | 370 CPU-s | 1,192 CPU-s | 482 CPU-s |
| sensitivities (wall) | 450.5 s | 195.3 s | 607.2 s | 250.8 s |
| Monte Carlo (wall) | 71.8 s | 30.0 s | 263.9 s | 167.0 s |

In the sensitivity stage the CPU a run fell from 130 to 54 ms at tt and from 177 to
72 ms at ss.
