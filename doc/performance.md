# Performance

OTIS claims to cost less CPU than running ngspice directly on every state of every library. We measure that claim with `make bench`, which runs `otis bench --jobs 2`, and we keep the latest figures here.

## Method

The bench empties its own build folder (build/bench/) so that no table or reference result is cached, and then works through the flavours, corners and temperatures of otis.toml. For each table set (the nmos and pmos tables of one flavour, card and temperature) it runs three phases one after another, never overlapped.

- Sweeps: both device sweeps, through the same function as `otis run`.
- Solve: every state of every cell of the run on those tables, in the worker pool, through the same function as `otis run`.
- Capacitance: every input pin of every cell, measured on the .sp by the same ngspice decks as `otis run`, in the worker pool.
- Reference: a direct ngspice run of each of those states, through the same function as `otis check`.

Around each phase we read getrusage for the OTIS process (all its threads) and for its waited child processes, which are the ngspice runs. Every figure is user plus system CPU, never wall time. OTIS is charged with the ngspice and process CPU of its sweeps, solve and pin capacitance. A direct characterisation needs the same pin capacitance, so the direct runs are charged with the ngspice CPU of the reference and capacitance phases. The bench's own work in those phases (writing decks, reading output, hashing cache keys) is left out of the direct side, which favours the direct runs. The bench also prints the ratio of the leakage work alone, sweeps and solve against the reference phase's ngspice CPU.

From the totals we take the unit costs: the sweeps and the pin capacitance of one table set, the solve of one state and the direct run of one state. The break-even is the number of states per table set above which OTIS costs less, that is what OTIS pays for a table set beyond the direct runs (the sweeps and its own share of the capacitance phase) divided by what a state saves (direct run less solve). Where a direct run costs no more than a solve there is no break-even, and the bench says so. The projections price a grid of table sets with these unit costs.

| Grid | Table sets | States per table set | States |
| --- | --- | --- | --- |
| first release | 6 (three flavours, TT at 25 and 90 degC) | 86 | 516 |
| next release | 54 (three cards, six temperatures, three flavours) | 86 | 4,644 |

Both grids have 86 states per table set, so with the same unit costs their ratios are equal and only their totals differ.

## What the bench leaves out

- Liberty writing and the per-state result files of `otis run`.
- Reading the kit, the netlists and the configuration, and the cargo build.
- The checks of `otis check` and the sign-off.
- The OTIS process's share of the reference phase, as above.

The projections assume that every cell, flavour, card and temperature costs what the cells of otis.toml cost at its corners. A larger cell costs more for each direct run and each solve, and a sweep's cost may differ between cards.

## Figures

otis.toml now holds the six cells of the README (DFFHQNx2, DFFLQNx1, DHLx1, ICGx1, SDFHx1 and DFFASRHQNx1) in the R, L and SL flavours at TT 25 and 90 degC. That is 6 table sets of 86 states, 516 states in all, which is the first-release grid above.

The bench has not been rerun on the six cells yet. The figures below come from `make bench` (`otis bench --jobs 2`), run twice in a row on commit 709e1bf, when otis.toml held DFFHQNx2 alone in the same flavours, corner and temperatures (6 table sets of 8 states, 48 states). The machine had 8 cores and nothing else running (load average 0.1 before the first run). Each sweep covered the TT grid of 20,520 points, and each direct run stopped at the first hold that settled. A new bench run adds its rows to the three tables below.

| Run | Cells | Phase | ngspice CPU (s) | OTIS CPU (s) |
| --- | --- | --- | --- | --- |
| 709e1bf, run 1 | DFFHQNx2 | sweeps | 10.499 | 0.829 |
| 709e1bf, run 1 | DFFHQNx2 | solve | 0.000 | 0.017 |
| 709e1bf, run 1 | DFFHQNx2 | reference | 9.432 | 0.448 (not counted) |
| 709e1bf, run 2 | DFFHQNx2 | sweeps | 10.219 | 0.768 |
| 709e1bf, run 2 | DFFHQNx2 | solve | 0.000 | 0.017 |
| 709e1bf, run 2 | DFFHQNx2 | reference | 10.071 | 0.484 (not counted) |

| Run | Cells | Table sets | States | Sweeps per table set (s) | Solve per state (ms) | Direct run per state (s) | Break-even (states per table set) | Ratio OTIS/direct |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 709e1bf, run 1 | DFFHQNx2 | 6 | 48 | 1.888 | 0.364 | 0.196 | 9.6 | 1.203 |
| 709e1bf, run 2 | DFFHQNx2 | 6 | 48 | 1.831 | 0.358 | 0.210 | 8.7 | 1.093 |

| Run | Cells | Projection | OTIS CPU (s) | Direct CPU (s) | Ratio OTIS/direct |
| --- | --- | --- | --- | --- | --- |
| 709e1bf, run 1 | DFFHQNx2 | first release, 6 table sets of 86 states | 12 | 101 | 0.114 |
| 709e1bf, run 2 | DFFHQNx2 | first release, 6 table sets of 86 states | 11 | 108 | 0.103 |
| 709e1bf, run 1 | DFFHQNx2 | next release, 54 table sets of 86 states | 104 | 913 | 0.114 |
| 709e1bf, run 2 | DFFHQNx2 | next release, 54 table sets of 86 states | 101 | 974 | 0.103 |

The projections of these runs price every state of the six cells at what a state of DFFHQNx2 cost. Both runs put the break-even below 10 states per table set, so the first-release grid would cost about a tenth of the direct runs. The margin is small. The direct run per state moved by 7% between the two runs, and the break-even by 10%, so a loaded machine can push it over 10. The break-even was 35.8 states per table set at 0a22606, with the first grid of 138,700 points and every direct run held to 512 us, measured while the machine was shared with other jobs. The lean grid cut a sweep to about a seventh of its CPU, while stopping the direct runs once settled cut them to about 0.6 of theirs, which alone raises the break-even.

Of the phases the bench measures, the sweeps are nearly all of OTIS's cost, about 0.85 s of ngspice CPU for a sweep of 20,520 points. A direct run costs about 0.2 s, most of which is ngspice starting and reading the model card. Pin capacitance, which the bench leaves out, takes most of the CPU of a first `otis run`, as the README's set-up section gives.
