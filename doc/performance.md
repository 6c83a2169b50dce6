# Performance

OTIS claims to cost less CPU than running ngspice directly on every state of every library. We measure that claim with `make bench`, which runs `otis bench --jobs 2`, and we keep the latest figures here.

## Method

The bench empties its own build folder (build/bench/) so that no table or reference result is cached, and then works through the flavours, corners and temperatures of otis.toml. For each table set (the nmos and pmos tables of one flavour, card and temperature) it runs three phases one after another, never overlapped.

- Sweeps: both device sweeps, through the same function as `otis run`.
- Solve: every state of every cell of the run on those tables, in the worker pool, through the same function as `otis run`.
- Reference: a direct ngspice run of each of those states, through the same function as `otis check`.

Around each phase we read getrusage for the OTIS process (all its threads) and for its waited child processes, which are the ngspice runs. Every figure is user plus system CPU, never wall time. OTIS is charged with the ngspice and process CPU of its sweeps and solve. The direct runs are charged with their ngspice CPU only, so the bench's own work in that phase (writing decks, reading output, hashing cache keys) is left out, which favours the direct runs.

From the totals we take three unit costs: the sweeps of one table set, the solve of one state and the direct run of one state. The break-even is the number of states per table set above which OTIS costs less, that is the sweep cost of a table set divided by what a state saves (direct run less solve). Where a direct run costs no more than a solve there is no break-even, and the bench says so. The projections price a grid of table sets with these unit costs.

| Grid | Table sets | States per table set | States |
| --- | --- | --- | --- |
| first release | 6 (three flavours, TT at 25 and 90 degC) | 86 | 516 |
| next release | 54 (three cards, six temperatures, three flavours) | 86 | 4,644 |

Both grids have 86 states per table set, so with the same unit costs their ratios are equal and only their totals differ.

## What the bench leaves out

- Pin capacitance, Liberty writing and the per-state result files of `otis run`.
- Reading the kit, the netlists and the configuration, and the cargo build.
- The checks of `otis check` and the sign-off.
- The OTIS process's share of the reference phase, as above.

The projections assume that every cell, flavour, card and temperature costs what the cells of otis.toml cost at its corners. A larger cell costs more for each direct run and each solve, and a sweep's cost may differ between cards.

## Figures

We ran `make bench` (`otis bench --jobs 2`) on commit 0a22606, whose otis.toml holds DFFHQNx2 in flavour R at TT 25 and 90 degC, with ngspice-45. That is 2 table sets, 16 states and 2 worker threads. Each sweep covered 138,700 grid points.

| Phase | ngspice CPU (s) | OTIS CPU (s) |
| --- | --- | --- |
| sweeps | 24.977 | 1.492 |
| solve | 0.000 | 0.006 |
| reference | 5.923 | 0.150 (not counted) |

| Figure | Value |
| --- | --- |
| OTIS, sweeps and solve | 26.48 s |
| direct, reference ngspice | 5.92 s |
| ratio OTIS/direct | 4.470 |
| sweeps per table set | 13.235 s |
| solve per state | 0.390 ms |
| direct run per state | 0.370 s |
| break-even | 35.8 states per table set |

| Projection | OTIS CPU (s) | Direct CPU (s) | Ratio OTIS/direct |
| --- | --- | --- | --- |
| first release, 6 table sets of 86 states | 80 | 191 | 0.417 |
| next release, 54 table sets of 86 states | 716 | 1,719 | 0.417 |

The machine has 8 cores and was shared with other jobs during the run (load average about 9), and CPU seconds grow with such load. An earlier run of the same code two minutes before gave 15.624 s per table set, 0.527 s per direct run, a ratio of 3.706 and a break-even of 29.7 states per table set. The sweep cost thus moved by 18% between two runs, the direct-run cost by 42% and the break-even by 20%, so a change in the break-even smaller than about a quarter needs repeated runs before we read anything into it.

At this commit the break-even lies far above the aim of fewer than 10 states per table set. The sweeps are almost all of OTIS's cost, and the solve is under a millisecond a state.
