# Sizing the oscillator

`make size` (`gibsize size designs/vco/spec.yaml --write`) sizes the oscillator in three stages
(section "How the tool sizes" below): the equation model over the spec's 12 variables (300 trials) at
the three locked corners and the two crossings, three candidates at transistor level over the
corner-temperatures in both resistor readings (tune, supply, startup, transition: 120 ngspice runs
each), and 30 fixed-seed mismatch samples on the best. Each candidate after the first is placed by the
model calibrated at every corner, temperature and reading by the runs before it (f at 0.5 and 1.3 V,
supply current, transition loss). Its
report, reports/size-vco.md, gives the chosen sizes, the worst value, margin and place of every row,
and the runs and core-minutes of each stage; the cells it writes head themselves with the command and
commit.

## How the tool sizes

The sizing spec (designs/vco/spec.yaml) says what sizing may change and how it obtains each row of
the locked limits file. It never repeats a limit. gibsize.spec checks every key against the known set,
and any fault in the spec, in the limits file's corners, in the template or in the rows' mapping stops
with one error that names the file, the key and the line. Paths in the spec are relative to the
repository's root. Each row of the limits file is obtained in one of three ways:

| rows: entry | meaning |
|---|---|
| `{bench: NAME}` | benches/NAME.sp on the schematic; the row's figure must be NAME.<figure> |
| `{estimate: device_area}` | the device-area sum times area_allowance, for a CELL.area_um2 row |
| `{not_run: "reason"}` | stretch rows only, printed as not run with the reason |

A binding row with no entry cannot be judged, so it is refused. With `signoff:` the spec also reads
the corners and rows that the project's signoff configuration adds (the crossings). Stage 2 runs at
every corner, locked or own, because signoff holds a locked row with no corners key at the corners a
configuration adds. An own row counts in the worst-case margin like a locked row, and one whose figure
no stage-2 bench prints is refused. An int variable may take a `step` (2 for a count of fingers in a
common-centroid row), and a float variable names what it sizes (`draw`: w, l, mim or res), so that
every value lands on what the layout draws.

The stages:

- Stage 1 evaluates the equation model over the spec's variables, with optuna (TPE, study in SQLite,
  resumable) or pymoo (NSGA-II) on the same variables, seed and count of trials. gibsize.worstcase
  judges each trial on the rows that the model gives (tune's frequencies, supply current and
  linearity, the transition loss at 1.3 V, at every corner, temperature and resistor reading, and the
  area estimate).
- Stage 2 renders the best `candidates` distinct points of stage 1 and runs them at transistor level
  with the tune, supply, startup and transition benches at every corner and temperature, locked and
  own, in every resistor reading of the spec. Each candidate is the best stage-1 point not yet run
  under the model multiplied, at each corner, temperature and reading, by the .tran / model ratio
  that the candidates before it showed there, so that the next candidate is placed by what the
  transistor level said where it said it.
- Stage 3 runs the best of stage 2 under `mismatch_samples` fixed-seed mismatch samples (the mismatch
  bench, typical corner, seeds 1 … n).

Each run of a candidate, bench, corner, temperature and reading is one ngspice process with its own
folder and one thread. Loading the kit's models through gibsize's header costs 0.75 … 0.80 s for the
whole oscillator against 30 … 200 s for one stage-2 run, so we reload rather than change sizes by
alterparam and reset. Candidates rank by the binding margin first, then the worst normalised stretch
margin. Each stage ranks on the rows that it obtains, and the final table judges every row. Every
budget is a count (trials, candidates, samples).

## Engines on the same budget (stage 1 alone)

| engine | trials | best worst-case margin on the model | trials meeting every model row | command | commit |
|---|---|---|---|---|---|
| optuna (TPE, seed 1) | 300 | +5.71 % | 103 | `gibsize size designs/vco/spec.yaml --stage1-only --engine optuna` | 912c408 with the --stage1-only option of 9a1a7e4 |
| pymoo (NSGA-II, seed 1, population 40) | 320 (NSGA-II stops at the end of a generation) | +6.21 % | 92 | same, `--engine pymoo` | same |

The margins are the model's, over the rows it gives (frequency range, supply current, linearity, area)
in both resistor readings; they are not transistor-level figures.

## The committed run

reports/size-vco.md and cells/*.spice come from `gibsize size designs/vco/spec.yaml --write --jobs 8`
at commit 3b43815, run from a clean worktree of that commit (wall 115 minutes: stage 1 905 s, stage 2
5714 s with 360 ngspice runs and 668.9 core-minutes, stage 3 294 s with 30 runs and 36.6
core-minutes). Its verdict is "binding rows all met", with a worst binding margin of +3.97 %, in both
resistor readings at the nine corner-temperatures and at the two crossings.

| candidate | model margin (calibrated) | transistor-level margin | binding row | failing rows |
|---|---|---|---|---|
| cand0 | +6.57 % (none yet) | −3.43 % | supply current 10.34 µA, ff 85 °C, silicon reading | supply_current, own_supply_current |
| cand1 | +1.60 % | +1.22 % | f at 1.3 V 141.7 kHz, ss −40 °C, silicon reading | none |
| cand2 (chosen) | +2.40 % | +3.97 % | f at 1.3 V 145.6 kHz, ss −40 °C, silicon reading | none |

The first candidate is the model's best point with no calibration, so it carries the model's own
errors. At ff 85 °C in the silicon reading the model put its supply current 14 % low and its loss to
transitions at 2.5 % against 4.1 % in the transition bench. The calibration from that one run placed
the next two. The chosen cells have the largest comparator tail of the range (six units), and against
the cells of 5441fd3 a pump current 0.62 times as large (R_VI 282.3 against 174.5 µm) on four units
of C_T instead of eight, so the comparator is fast at a lower supply current.

The figures that bind are the frequency rows and the supply current, all in the silicon reading:
f at 1.3 V 145.6 kHz at ss −40 °C (+4.0 %), supply current 9.59 µA at ff 85 °C (+4.1 %), f at 0.5 V
57.11 kHz at ff 85 °C (+4.8 %). The transition loss reads at most 4.28 % (ss_lowrc 85 °C), the supply
shift at most 0.90 %, start-up within 119.1 µs, and the 30 mismatch samples keep the duty within 47.57
… 51.26 %. No run left the rails and none failed.

### Runs before it

- b811073 (the cells of 5441fd3): every candidate missed f at 1.3 V in the silicon reading at cold
  (130.3 … 137.4 kHz) although the model gave them 13 … 15 % margin. The model read the low-Vt
  threshold switches as standard devices (*Review table*, finding S6). The same run lost six runs of
  the chosen candidate to the resistor's negative branch (finding S5).
- c5ab216, with the model mended: its first candidate drew 10.34 µA (finding S7), and one supply run
  ended in "timestep too small" (finding S5). Stopped in stage 2.
- cabd928, with the supply current calibrated and ``reltol=1e-4`` in the benches: its second candidate
  lost 5.28 % to transitions, a row stage 1 did not rank (finding S7). Stopped in stage 2.

## Not done

- The benchmark of issue 4, item 7 — transistor-level runs needed to reach the final margin with the
  model stage against optuna driving ngspice directly, same seed and counts — was not run: one
  transistor-level candidate costs 120 runs and about 135 core-minutes, and a fair comparison needs
  several full sizing runs. Only the engines' stage 1 is compared above.
- Since commit 9629473 every float variable of the spec names what it sizes (`draw: w`, `l`, `mim` or
  `res`) and snaps, before any run, to the 0.01 µm grid that the generators draw or to the l of the
  bent resistor. The committed run above predates it; its cells were re-rendered on that grid
  (*The oscillator vco*, section "Layouts").

## Stages 2 and 3 on extracted cells

With the spec's `layout` section, each stage-2 candidate is drawn from the floor plans, drawn by Magic
and extracted by `signoff extract` (gibsize/extract.py). Its tune, supply, startup and transition runs,
and stage 3's mismatch runs on the best, include the four drawn cells as extracted, under the schematic
top cell. The top's wiring is an allowance to vss written in the spec (10 fF on vcap and q, 5 fF on fout
and vsw). A candidate whose drawing or extraction fails is reported and never ranked. Drawing and
extracting the four cells of dc11dcd took 12 s in one call of `gibsize.extract.bench_cells` while CI
ran on the same machine (tests/test_extract.py makes the same call).

No complete sizing run has been made with this stage yet, so the committed cells and
reports/size-vco.md are still those of the schematic run. One trial run, `gibsize size` on a copy of the
spec with 100 model trials and one candidate, in a clean worktree of a890abb with `--jobs 8`, drew and
extracted its candidate and was stopped after 23 of its 120 stage-2 runs, to free the machine for CI.
Its tune runs in the kit reading put f at 0.5 V at 29.9 … 52.8 kHz and f at 1.3 V at 165.0 … 278.3 kHz,
and in the silicon reading f at 1.3 V at 140.9 kHz at ss −40 °C. `signoff sim signoff/vco.toml tune
--corner tt --at temp=27 --schematic -j 1`, run on a copy of that candidate's extracted cells with the
route allowance, gives f at 0.5 V 37.8419 kHz, f at 1.3 V 206.392 kHz and 5.94583 µA, the same digits as
the stage-2 run at that point. The same run reads that candidate's duty at 45.65 … 46.19 % at tt
27 °C, within 0.7 % of the 45 % row. Its sizes differ from the committed ones, so the run does not
separate the layout's share of that from the sizes'. The extracted cells simulate 1.67 times slower (*CI budget*), so a
run at three candidates would take about 3 hours on 8 cores, against the 30 minutes of *gibsize —
architecture* §7. Shorter bench segments and fewer proven candidates must come first.
