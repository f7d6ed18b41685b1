# CI time

CI runs `make check` through `bash .ci/run` on a clean clone with an empty HOME, on the 8-core
machine. This record holds the time of each step's clean-clone run and what each saving took
off it.

## Trim and drift transients at a 10 ps maximum step

Every trim and drift measurement is a transient of 20 ns of the running macro, whose maximum
step was 5 ps. The drift bench trims at 27 C and 1.8 V before it moves the supply and the
temperature, so it exercises both. It was run at 5 ps and at 10 ps on the same three mismatch
samples and the nominal devices at each corner:

- 5 ps: `signoff sim signoff/lemixtrim.toml drift --corner tt,ss,ff --samples 3 -j 4 --out
  build/step5` on commit 493d391, 25 min 23 s of CPU time for its 12 runs (6 min 52 s of wall
  time);
- 10 ps: the same command in a copy of that commit whose lemixtrim/trim.py had
  `tran 2p 20n 0 10p`, side by side with the first, 13 min 45 s of CPU time (3 min 50 s of wall
  time).

Every run chose the same code at both steps (codes 28, 31, 32 and 35), and no offset of any run
(before and after trim, and at each of the four drift points) moved by more than 1.39 uV
(ss, sample 2, at 1.98 V and 85 C), against the 10 uV that the plan allows. The figures were
compared by a script over each run's command.log. The 10 ps step is kept: it takes 46 % of the
CPU time off every trim and drift run.

| Corner | Codes, samples 1 to 3 and nominal | Largest offset change (uV) |
|---|---|---|
| tt | 32, 28, 35, 31 | 1.24 |
| ss | 32, 28, 35, 31 | 1.39 |
| ff | 32, 28, 35, 31 | 1.10 |

## The schematic column out of CI

`make check` ran `signoff sim signoff/lemixtrim.toml mixer op trim drift noise dac model
--schematic --out build/schematic` beside the sign-off, every bench again on the blocks'
schematics with the 30 trim samples and the 30 drift samples, although it judged no row. It now
runs in `make schematic` alone, which writes the figures that the datasheet reads into the
committed record results/schematic.csv with the command that made them, the time it was made
and the digest of each source that the run read. The datasheet says whether those sources have
changed since. `make schematic` on the sources of this step took 3 min 12 s of wall time and
16 min 1 s of CPU time (2026-12-25 23:40 to 23:43 UTC, beside a run of `make noise-check` on
four cores). The committed record is from a later run of the same target (2026-12-26 01:22 UTC),
after the review's mends had changed two of its sources without changing a figure.

## New benches of the on-chip trim, one run each at tt

Each new bench was run once at tt before it entered CI, beside other runs of this step on the
8-core machine, so the times are upper bounds of a run alone:

| Bench | Run | Wall time |
|---|---|---|
| autotrim (the whole loop, 870 ns) | `signoff sim signoff/autotrim.toml autotrim --corner tt --samples 0 -j 1`, beside four other on-chip trims | 7 min 13 s at 10 ps, 6 min 24 s at 20 ps |
| comp (the comparator alone) | `signoff sim` of the bench in a scratch configuration with the bias block and the comparator, load 3 to 4 | 55 s |
| comp_noise (with the noise bench's own run) | `signoff sim signoff/lemixtrim.toml comp_noise --corner tt`, beside two on-chip trims | 2 min 52 s |
| comp_loop (535 ns of the running macro) | `signoff sim signoff/lemixtrim.toml comp_loop --corner tt`, beside the comparator's runs at three corners | 4 min 12 s |
| sar (Icarus, 427 cases) | `python3 -m lemixtrim.sar_bench --out /tmp/sar_t` | 0.7 s |
| sar_reset | `python3 -m lemixtrim.sar_reset --out /tmp/sar_r` | 0.3 s |
| sar_flow (the stock flow, two cores) | `python3 -m lemixtrim.sar_flow` | 1 min 42 s |

The comparator's benches ran from signoff/lemixtrim.toml while they were designed and moved to
signoff/autotrim.toml before the CI run, so that they run beside the macro's rows instead of
after them; the on-chip trim's bench comes first in that file, because its runs are the longest.

## The on-chip trim's transient at a 20 ps maximum step

An on-chip trim simulates 870 ns of the running macro with the controller in co-simulation, and
CI runs two fixed-seed samples at each corner (signoff takes no fewer than two samples for a
row). The two tt samples ran at 10 ps in `make check` on the working tree of this step
(`signoff run signoff/autotrim.toml`, 2026-12-26) and at 20 ps in `signoff sim
signoff/autotrim.toml autotrim --corner tt -j 2` on a copy of the same tree whose only change
was the step:

| Sample | 10 ps: cA, cB, code | 10 ps: offset (mV) | 20 ps: cA, cB, code | 20 ps: offset (mV) |
|---|---|---|---|---|
| 1 | 31, 31, 31 | 0.4985 | 31, 31, 31 | 0.4905 |
| 2 | 24, 31, 28 | -0.1304 | 24, 31, 28 | -0.1371 |

Every decision of both passes came out the same, and the offsets moved by 8.0 and 6.8 uV, within
the 10 uV that the trim and drift step change was held to, so the on-chip runs use 20 ps. The
saving is small, because the solver's own error control, not the step limit, sets most steps:
the nominal devices at tt, run at both steps side by side on a machine that was otherwise running
four on-chip trims (`signoff sim signoff/autotrim.toml autotrim --corner tt --samples 0 -j 1` on
two copies of the tree), took 7 min 9 s of CPU time at 10 ps and 6 min 21 s at 20 ps, 11 % less,
and ended at the same code with offsets of 0.1316 and 0.1275 mV.

## Before and after

| Run | Commit | Wall time | `make check` | Rows of signoff/lemixtrim.toml | Its faults |
|---|---|---|---|---|---|
| before, clean clone, empty HOME, 8 cores | c1ba4ea | 21 min 16 s | 1276 s | 1080 s (run of d549d51) | 190 s (run of d549d51) |
| after, clean clone, empty HOME, 8 cores | 67fdb1a | 14 min 27 s | 867 s | 629 s | 204 s |
| after the review's mends, the same | 7f23597 | 13 min 8 s | 788 s | 560 s | 194 s |
| on-chip trim, the same | 6258db8 | 34 min 39 s | 2079 s | 1787 s | 254 s |
| on-chip trim, comparator's mismatch set at tt, its configuration at nice 10 | 2384f1d | 24 min 2 s | 1442 s | 794 s | 289 s |
| whole macro drawn, every row on its extraction | d5f5a8b | 30 min 30 s | 1830 s (to the datasheet check) | 1039 s | 362 s |
| the same, trim and drift at 20 ps | ea112d9 | 29 min 40 s | 1780 s (to the datasheet check) | 915 s | 342 s |
| the same, datasheet regenerated, green | f464111 | 37 min 23 s | 2243 s | 1170 s | 430 s |

In the two on-chip trim runs signoff/autotrim.toml ran beside the macro's configuration and took
1857 s and 1407 s; both runs were green, the first past the 30-minute aim (doc/failures.md). In
the two runs of the whole macro it took 1789 s and 1729 s, and set the end of `make check`; both
ran every signoff configuration as it should end, and failed only the datasheet check, because
the committed datasheet predated each run (it was regenerated from the second run's reports in
the commit that follows ea112d9). The clean-clone run of that commit, f464111, was green, but the
same work took about a quarter longer than in the run of ea112d9, and 37 min 23 s in all; the
machine's speed varied between the two runs, and no run was repeated to separate that from the
change, which touched only the datasheet and the records.

The issue that asked for these savings also reports 30 min 32 s for the clean-clone run before
them on another machine; that run was not repeated here. Both runs in the table ended green with
SIGNOFF PASS on core, bias, dac and lemixtrim and every fault caught. The run after them printed
one row on signoff/pending, of the injected-noise check that runs outside CI.

Each saving's share of the 409 s is an estimate: the wall time of parallel runs does not split
by run, so the saving is shared out by the CPU time that each change took off or added, measured
as follows on this machine.

| Change | CPU time before | CPU time after | CPU saved | Share of the gross saving | Wall time, pro rata |
|---|---|---|---|---|---|
| schematic column out of CI | 24 min 17 s (the old command at 493d391, -j 4) | 0 | 24.3 min | 35 % | 2.7 min |
| 30 trim samples at 10 ps | 33 min 54 s (`trim --samples 30 -j 4` at 493d391) | 19 min 53 s (`make trim-all`, JOBS=3) | 14.0 min | 20 % | 1.5 min |
| 33 drift runs at 10 ps | 127 s a run (12 runs at 5 ps) | 69 s a run (12 runs at 10 ps) | 31.9 min | 45 % | 3.4 min |
| the noise bench's transient and both benches' held phases | | about 90 s a noise run and 25 s a model run, with the fault's three model reruns | -7 min | -10 % | -0.8 min |

The CI run of the rows fell from 1080 s to 629 s. The faults took 14 s more, because the
tail-reference fault's model reruns now hold the 24 phases too.

## The whole macro extracted

Once signoff/lemixtrim.toml listed the macro with its layout, every bench simulates the flat
extraction of the whole macro, with its top-level wiring and the drawn comparator, where it had
simulated the three drawn blocks, the comparator's schematic and the estimated wire loads. Each
bench was run once at tt before and after, the two side by side on the 8-core machine
(`signoff sim signoff/lemixtrim.toml BENCH --corner tt --samples 0`, before in a worktree of
commit 47b846c, after in the working tree of this step, 2026-12-26, beside two other runs):

| Bench | Before (s) | After (s) | Change |
|---|---|---|---|
| mixer | 92 | 107 | +16 % |
| op | 14.8 | 17.9 | +21 % |
| trim, one run | 47 | 61 | +30 % |
| drift, one run | 77 | 87 | +13 % |
| dac | 2.5 | 2.8 | +14 % |
| noise | 128 | 146 | +15 % |
| model | 214 | 243 | +14 % |

The flat extraction holds about a fifth more elements than the four blocks' own extractions
together (1,220 lines against 1,000 in the noise bench's cells), the top level's 324 fF of
wiring among them.

The clean-clone CI run of commit d5f5a8b, the first with every row on the whole extraction and
every signoff run as it should end, took 30 min 30 s (1830 s to its datasheet check, on an 8-core
machine kept busy throughout, with signoff/lemixtrim.toml done at 24 min and
signoff/autotrim.toml at the end), past the 30-minute aim.

## Trim and drift transients at a 20 ps maximum step

The saving named for that run is the trim and drift transients' maximum step, from 10 ps to 20 ps.
The drift bench (a trim at 27 C and 1.8 V, then the four drift points) was run at 20 ps on the
nominal devices and samples 1 to 3 at each corner (`signoff sim signoff/lemixtrim.toml drift
--corner tt,ss,ff --samples 3 -j 8` in a copy of commit d5f5a8b whose lemixtrim/trim.py had
`tran 2p 20n 0 20p`, 140 s for the 12 runs) and compared, by a script over each run's
command.log, with the same runs at 10 ps in that commit's clean-clone CI run:

| Corner | Codes, nominal and samples 1 to 3 | Largest offset change, nominal and samples 1 to 3 (uV) |
|---|---|---|
| tt | 30, 28, 29, 32 | 3.73, 1.88, 7.94, 5.62 |
| ss | 30, 28, 29, 32 | 4.41, 6.52, 8.88, 5.01 |
| ff | 30, 28, 28, 32 | 2.99, 1.58, 8.89, 7.89 |

Every run chose the same code at both steps, and no offset (after trim, and at each drift point)
moved by more than 8.89 uV, within the 10 uV that the plan allows; the saturation margins moved
by at most 2 mV. One drift run at tt alone took 107 s at 10 ps and 72 s at 20 ps, side by side,
so the 20 ps step is kept and takes about a third off each of the 30 trim and 33 drift runs.

## The clean-clone runs of commit 5236657

Commit 5236657 changed one sentence of the datasheet and no circuit, layout or bench. `.ci/run`
on clean clones of it with an empty HOME on the 8-core machine was green twice, each with the
same verdicts, faults and figures as the run of ea112d9:

| Clone | ../shared beside it | `make check` (s) | Whole run | signoff/lemixtrim.toml done at |
|---|---|---|---|---|
| /tmp/ci-clone | no (the lock check not applicable) | 2719 | 45 min 19 s | 35 min 35 s |
| ../ci-clone | yes (the lock check passing) | 2525 | 42 min 5 s | 31 min 25 s |

Both missed the 30-minute aim, against 29 min 40 s for ea112d9 with the same benches. No run was
repeated to separate the machine's speed from the work. The next CPU savings are those named
before: the comparator bench's mismatch samples repeat the transfer, capacitance and .noise runs
that only its nominal run needs, and comp_noise repeats the noise bench's run.

## The clean-clone run of commit 4fa3e3a

Commit 4fa3e3a drew the comparator's switch ends in full and added `make source-drain` (about
10 s) and one fault to signoff/comp.toml (49 s). `.ci/run` on a clean clone of it, with ../shared
beside it and an empty HOME on the 8-core machine, failed after 55 min (3300 s). The blocks'
configurations and signoff/macro.toml ended in SIGNOFF PASS, and signoff/lemixtrim.toml too, its
rows in 1912 s and its faults in 736 s, against about 31 min for both in the run of 5236657.
signoff/autotrim.toml, at nice 10 behind them, got too little of the machine: its six on-chip
trims ran past the 45-minute time-out and two of the comparator's five mismatch samples past
30 minutes, and it ended in SIGNOFF FAIL. The machine, otherwise idle, then took 21 min 2 s for
one on-chip trim at tt (`signoff sim signoff/autotrim.toml autotrim --corner tt --samples 0
-j 1`), where the table above gives 6 min 24 s before the macro was drawn, and 19 min 53 s for
the same run on commit 2e4b6ee, so the change did not cost the time.

signoff/autotrim.toml now sets patience = 2, which doubles its time-outs. `signoff run -v
signoff/autotrim.toml` alone on that clone's build took 30 min 4 s (1804 s) and ended in SIGNOFF
OPEN, failing only its two pending rows.

`.ci/run` on a clean clone of the next commit, ad43738 (the datasheet regenerated from those
reports, and patience = 2), with ../shared beside it and an empty HOME, was green in 51 min 12 s
(`make check` 3072 s). signoff/lemixtrim.toml took 1587 s for its rows and 600 s for its faults,
and signoff/autotrim.toml 2997 s for its rows, past the 45 minutes that its on-chip trims had
before. The 30-minute aim is missed by 21 min, and the savings named before were not made.

`.ci/run` on a clean clone of 90590f3, which adds only the record above, was green in 49 min 17 s
(`make check` 2957 s) with the same verdicts, faults and figures.
