# Performance

OTIS claims to cost less CPU than running ngspice directly on every state of every library. We measure that claim with `make bench`, which runs `otis bench --jobs 2`, and we keep the latest figures here.

## Method

The bench empties its own build folder (build/bench/) so that no table or reference result is cached, and then works through the flavours, corners and temperatures of otis.toml. For each table set (the nmos and pmos tables of one flavour, card and temperature) it runs three phases one after another, never overlapped.

- Sweeps: both device sweeps, through the same function as `otis run`.
- Solve: every state of every cell of the run on those tables, in the worker pool, through the same function as `otis run`.
- Capacitance: every input pin of every cell, measured on the .sp by the same ngspice decks as `otis run`, in the worker pool.
- Reference: a direct ngspice run of each of those states, through the same function as `otis check`.
- Comparison: once before the table sets, the kit offset study (six ngspice runs of INVx1), and for each TT 25 °C table set the comparison of its models with the kit's shipped SEQ values, through the same functions as `otis run`. A direct characterisation is held to the same kit median, so the study's ngspice CPU is charged to both sides.

Around each phase we read getrusage for the OTIS process (all its threads) and for its waited child processes, which are the ngspice runs. Every figure is user plus system CPU, never wall time. OTIS is charged with the ngspice and process CPU of its sweeps, solve, pin capacitance and kit comparison. A direct characterisation needs the same pin capacitance, so the direct runs are charged with the ngspice CPU of the reference and capacitance phases. The bench's own work in those phases (writing decks, reading output, hashing cache keys) is left out of the direct side, which favours the direct runs. The bench also prints the ratio of the leakage work alone, sweeps and solve against the reference phase's ngspice CPU.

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

At commit 9e2971c, `taskset -c 2,3 make bench` ran once while a clean-clone CI run held cores 0 and 1 and unit tests ran on the other four cores part of the time. The comparison phase cost 0.123 s of ngspice (the offset study) and 0.116 s of OTIS CPU, under a tenth of a percent of the run.

| Run | Phase | ngspice CPU (s) | OTIS CPU (s) |
| --- | --- | --- | --- |
| 9e2971c | sweeps | 7.494 | 0.498 |
| 9e2971c | solve | 0.000 | 0.365 |
| 9e2971c | capacitance | 290.244 | 1.631 |
| 9e2971c | reference | 114.732 | 2.761 (not counted) |
| 9e2971c | comparison | 0.123 | 0.116 |

| Run | Sweeps per table set (s) | Capacitance per table set (s) | Solve per state (ms) | Direct run per state (s) | Break-even (states per table set) | Ratio OTIS/direct, whole run | Ratio, leakage alone |
| --- | --- | --- | --- | --- | --- | --- | --- |
| 9e2971c | 1.332 | 48.646 | 0.707 | 0.222 | 7.2 | 0.742 | 0.073 |

Projected to the grids, OTIS costs 300 s against 405 s direct for the first release (0.742) and 2702 s against 3645 s for the next (0.741).

The runs below, at commit 0440664, came before the comparison phase.

otis.toml holds the six cells of the README (DFFHQNx2, DFFLQNx1, DHLx1, ICGx1, SDFHx1 and DFFASRHQNx1) in the R, L and SL flavours at TT 25 and 90 degC. That is 6 table sets of 86 states, 516 states in all, which is the first-release grid above.

The figures below come from two bench runs in a row on commit 0440664, pinned to two cores with `taskset -c 2,3`: `make bench`, then `otis bench --jobs 2`, which is what make runs. The machine had 8 cores, a CI run of `make check` held two other cores throughout, and ngspice probes held the other four during the first run. Each sweep covered the TT grid of 20,520 points, and each direct run stopped at the first hold that settled by the rule of the README's Reference runs section.

| Run | Phase | ngspice CPU (s) | OTIS CPU (s) |
| --- | --- | --- | --- |
| 0440664, run 1 | sweeps | 10.091 | 0.521 |
| 0440664, run 1 | solve | 0.000 | 0.424 |
| 0440664, run 1 | capacitance | 342.986 | 1.680 |
| 0440664, run 1 | reference | 150.861 | 4.165 (not counted) |
| 0440664, run 2 | sweeps | 10.039 | 0.464 |
| 0440664, run 2 | solve | 0.000 | 0.357 |
| 0440664, run 2 | capacitance | 295.306 | 1.603 |
| 0440664, run 2 | reference | 129.722 | 3.891 (not counted) |

| Run | Sweeps per table set (s) | Capacitance per table set (s) | Solve per state (ms) | Direct run per state (s) | Break-even (states per table set) | Ratio OTIS/direct, whole run | Ratio, leakage alone |
| --- | --- | --- | --- | --- | --- | --- | --- |
| 0440664, run 1 | 1.769 | 57.444 | 0.823 | 0.292 | 7.0 | 0.720 | 0.073 |
| 0440664, run 2 | 1.751 | 49.485 | 0.692 | 0.251 | 8.0 | 0.724 | 0.084 |

| Run | Projection | OTIS CPU (s) | Direct CPU (s) | Ratio OTIS/direct |
| --- | --- | --- | --- | --- |
| 0440664, run 1 | first release, 6 table sets of 86 states | 356 | 494 | 0.720 |
| 0440664, run 2 | first release, 6 table sets of 86 states | 308 | 425 | 0.724 |
| 0440664, run 1 | next release, 54 table sets of 86 states | 3201 | 4445 | 0.720 |
| 0440664, run 2 | next release, 54 table sets of 86 states | 2770 | 3825 | 0.724 |

Pin capacitance is 96 to 97% of what OTIS pays: 295 to 343 s of ngspice CPU in 102 decks, against 10 s for the sweeps of all six table sets and under half a second for solving the 516 states. The leakage work alone costs 0.073 to 0.084 of the direct runs, but counted whole a run costs 0.72 of a direct characterisation that measures the same pin capacitance. The two runs differ by 14% in the capacitance and reference phases, which shared the machine with other work, while the whole ratio moved by under 1% and the leakage ratio by 0.011. Pin capacitance from the solver's charge tables (the design's next release) is what brings the whole run down to the leakage ratio.

A direct run costs about 0.29 s, most of it ngspice starting and reading the model card, with the hold of the settling rule. A sweep of 20,520 points costs about 0.85 s of ngspice CPU.

## Earlier runs

At commit 709e1bf otis.toml held DFFHQNx2 alone in the same flavours, corner and temperatures (6 table sets of 8 states, 48 states), the bench had no capacitance phase, and the reference stopped on the supply current alone at 0.5%. Two runs in a row there gave 1.888 and 1.831 s of sweeps per table set, 0.364 and 0.358 ms a solve, 0.196 and 0.210 s a direct run, break-evens of 9.6 and 8.7 states per table set, and leakage ratios projected to the first-release grid of 0.114 and 0.103. The break-even was 35.8 states per table set at 0a22606, with the first grid of 138,700 points and every direct run held to 512 us.
