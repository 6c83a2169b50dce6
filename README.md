# OTIS

OTIS (Off-state Transistor-level Inference of Standby leakage) predicts the state-dependent leakage of the ASAP7 sequential cells. A single fin of each device type is swept once in ngspice per flavour, corner and temperature, and the drain, gate and bulk currents are kept as look-up tables. A Newton DC solver in Rust settles every static state of the kit's cell netlists on those tables, and the per-state leakage power is written as Liberty leakage_power groups whose `when` covers the pins and the stored state.

## Set-up

A fresh machine needs the tools below on PATH and two variables exported before the first build. .ci/run checks the same list and installs make, patch, diff and the font where they are missing.

| Tool or variable | Used for |
| --- | --- |
| Rust (cargo) | building OTIS |
| ngspice with OSDI support (ngspice-45 here) | device sweeps, reference runs, pin capacitance |
| PDK_ROOT, the folder that holds asap7/ | model cards, the BSIM-CMG model $PDK_ROOT/asap7/models/osdi/bsimcmg.osdi, .cdl and .sp netlists |
| FLOW_HOME, the flow folder that holds platforms/asap7/ | shipped SEQ Liberty headers (units, nominal conditions), LEF sizes |
| OpenSTA (sta) and Yosys | reading the written libraries, mapping the report_power design and report_power |
| signoff | the project's sign-off |
| make, patch, diff | the Makefile, the planted faults of the sign-off, the repeat run |
| /usr/share/fonts/truetype/dejavu/DejaVuSans.ttf (Debian package fonts-dejavu-core) | the text of the error histogram, read at run time |

Both variables are exported in the shell that builds and runs OTIS.

    export PDK_ROOT=<folder that holds asap7/>
    export FLOW_HOME=<flow folder that holds platforms/asap7/>

With these in place, two commands build and check the libraries.

    cargo run --release -- run
    make check

The first command sweeps the devices, solves the cells of otis.toml, measures their pin capacitance and writes one library per flavour, corner and temperature under build/lib/ (for example build/lib/tt_25/otis_seq_R_tt_0p70v_25c.lib). The device tables and pin capacitances are kept for later runs. A first run on an empty build/ spends most of its CPU on pin capacitance. At commit 22146f6, `/usr/bin/time -v taskset -c 4 target/release/otis run --jobs 1` took 330 s of CPU (user plus system, its ngspice runs included) from an empty build/, 11 s with only build/capacitance/ kept from that run, and 301 s with everything but build/capacitance/ kept. The second command runs the unit and ngspice tests, that flow, the flow again on one thread (the libraries must come out byte-identical), the project's own checks (`otis check`) and the sign-off, `signoff run signoff/otis.toml`.

`make check` uses every core it is given. `make check JOBS=N` sets the worker threads of otis (`--jobs N`) and of the test harness (`-j N -- --test-threads N`), and without JOBS otis takes RAYON_NUM_THREADS, else every core. The sign-off takes the cores of the process, so `taskset -c 0,1 make check` holds the whole check to two cores. Two clean clones of commit bcac0cf ran `.ci/run` (which installs what is missing and calls `make check`) with an empty HOME and an empty build/ in the times below, at the same time on disjoint cores of one machine (`taskset -c 0,1` and `taskset -c 2-7`).

| Step | 2 cores (s) | 6 cores (s) |
| --- | --- | --- |
| cargo build and the unit and ngspice tests | 289 | 149 |
| flow (`otis run`, six libraries from empty caches) | 233 | 184 |
| repeat on one thread (cached) | 4 | 4 |
| `otis check` (1,548 reference runs, report_power on six mapped designs) | 241 | 97 |
| sign-off (logic, arcs and 7 planted faults) | 395 | 241 |
| whole | 1,163 (19.4 min) | 675 (11.3 min) |

otis.toml names the six cells below in the R, L and SL flavours at the typical corner, 25 and 90 degC, so a run writes six libraries, otis_seq_R, otis_seq_L and otis_seq_SL at tt_0p70v_25c and tt_0p70v_90c, with eighteen cells each. Each flavour takes its own models of the card (nmos_rvt and pmos_rvt for R, the _lvt models for L, the _slvt models for SL) and its own kit netlists (asap7sc7p5t_28_R, _L and _SL).

## Cells

| Cell | Liberty group | Pins | States |
| --- | --- | --- | --- |
| DFFHQNx2 | `ff`, clocked_on CLK, next_state D, QN = IQN | CLK D, QN | 8 |
| DFFLQNx1 | `ff`, clocked_on !CLK, next_state D, QN = IQN | CLK D, QN | 8 |
| DHLx1 | `latch`, enable CLK, data_in D, Q = IQ | CLK D, Q | 6 |
| ICGx1 | clock_gating_integrated_cell latch_posedge_precontrol, `latch` with enable !CLK and data_in ENA \| SE, GCLK = CLK & IQ | CLK ENA SE, GCLK | 12 |
| SDFHx1 | `ff`, clocked_on CLK, next_state (SE & SI) \| (!SE & D), QN = IQN | CLK D SE SI, QN | 32 |
| DFFASRHQNx1 | `ff` with clear !RESETN, preset !SETN, clear_preset_var1 H and clear_preset_var2 L, QN = IQN | CLK D RESETN SETN, QN | 20 |

The specification's ASYNC_DFFHx1 is not in the kit. Its flip-flop with asynchronous set and reset is DFFASRHQNx1, which is characterised and written under its own name. Pins are bound to netlist ports by name with case ignored, because the kit spells RESETn and SETn in the .cdl and RESETN and SETN in the .sp, and every deck instantiates a cell in its own netlist's port order (ICGx1 is CLK ENA GCLK SE in the .cdl and VSS VDD ENA SE CLK GCLK in the .sp).

A state is a value of every input pin and of IQ. A flip-flop has both IQ values for each input vector, and a latch has one where it is transparent. Where clear or preset is asserted, IQ is forced and the vector has one state. DFFASRHQNx1 therefore has 8 free states and 12 forced ones. With RESETN and SETN both low, both slave NAND gates pull high, so SH is high and QN low, and the run reads this back in the solver and in ngspice on every both-asserted state. cells.toml says so with clear_preset_var1 H and clear_preset_var2 L.

A forced state is written under both `!IQ` and `!IQN` of its pins, with one value. OpenSTA takes the duty of IQ from next_state and ignores clear and preset, so either literal must find the group. The written-Liberty check decodes both to the forced state and requires the two groups and their one value. cell_leakage_power is the mean over the states, each counted once.

Each storage node of cells.toml is an expression over the pins and IQ, read from the netlist, and the switch-level evaluation that starts the solver must agree with it on every state or the run stops. Before solving, every state of a cell is also written after every other state at switch level, and the run stops if any driven node then depends on the state written before it (a hidden state, which the pins and IQ cannot name). No cell of this release has one. The master of DFFASRHQNx1, the candidate, is transparent while CLK is low and is set by the asserted control itself while CLK is high.

Every command first checks otis.toml and cells.toml against each other and against the kit's netlists, and stops on the first fault with one line that gives the file, key and value it concerns. Every temperature must be a table temperature (-40, -10, 25, 55, 90 or 125 degC), and every cell of the run must be described in cells.toml and be a subcircuit of every flavour's .cdl and .sp whose ports bind to its pins.

The sign-off command `signoff` is a tool this project needs, installed on the machine. Its last line is the verdict, and only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands on signoff/pending, which lists every cell, part and figure that is not met yet.

## Running OTIS

The binary is target/release/otis. Every subcommand reads a run configuration, otis.toml in the working folder unless `--config` names another. The folder of that file is the project root, and the other inputs and build/ are found beside it, so OTIS can be started from any folder.

    otis run    [--config FILE] [--cells FILE] [--build FOLDER] [--jobs N] [--limits FILE]
    otis tables [--config FILE] [--cells FILE] [--build FOLDER] [--jobs N]
    otis check  [--config FILE] [--cells FILE] [--build FOLDER] [--jobs N] [--limits FILE] [--pending FILE]
    otis bench  [--config FILE] [--cells FILE] [--build FOLDER] [--jobs N]
    otis report [--config FILE] [--cells FILE] [--build FOLDER] [--jobs N]

| Option | Default | Contents |
| --- | --- | --- |
| --config | otis.toml | flavours, corners, temperatures and cells of the run |
| --cells | cells.toml beside the configuration | cell descriptions |
| --build | build/ beside the configuration (build/bench/ for bench) | tables, libraries, caches and run folders |
| --jobs | RAYON_NUM_THREADS, else every core | worker threads |
| --limits (run and check) | checks/limits.toml beside the configuration | bounds of the project's checks |
| --pending (check only) | signoff/pending beside the configuration | open items of the sign-off |

A path given on the command line is taken relative to the working folder.

`otis run` writes the libraries under build/lib/ and the per-state results as CSV under build/results/, each with a record of its run beside it (see Leakage study). `otis check` judges the libraries of the last run, so on a new build folder `otis run` must come first. Where any library of the run is missing, the check stops at once, before any sweep or reference run, with exit status 1 and one line that names what is missing and says to run `otis run` first. Otherwise it prints on standard output a line on the pending list, one written-liberty line per library, followed by a line for every state over the bound, every value nearer its IQ partner's reference and every library fault, one kit-median line per cell and flavour, one held-out line per point, then one line per section of checks/limits.toml. Its last line, on standard output too, is `otis check: PASS`, or `otis check: FAIL` with exit status 1. Its per-state tables are written to build/check/written_liberty.txt and build/check/kit_median.txt.

`otis tables` sweeps, or loads where stored, the nmos and pmos tables of each flavour of the run on the TT, FF and SS cards at the six table temperatures, -40, -10, 25, 55, 90 and 125 degC, each card at the nominal supply of its own kit header. Libraries are written only at table temperatures. At a temperature between them, as in the held-out check, each table is blended in memory from the three tables nearest in 1/T and never written. `make release` runs `otis tables` and then `make check`.

The worker pool solves the states and runs the pin-capacitance and reference decks, one ngspice process per worker, each held to one thread. In `otis run` the device sweeps run one at a time, and `otis tables` runs them on the pool. A reference run holds its ngspice process open in pipe mode, sends the hold in stages and stops at the first hold that has settled (see Reference runs), so a state that settles early does not pay for the longest hold. `--jobs N` sets the pool to N threads. Without it the pool takes its size from RAYON_NUM_THREADS, and without either it uses every core, so `--jobs` wins when both are given. The written libraries do not depend on the thread count.

`otis bench`, also run by `make bench`, measures the CPU of OTIS against direct ngspice runs of the same states. It empties its build folder and runs the kit offset study, then sweeps the devices, solves the states, compares the TT 25 °C models with the kit and runs every state directly for each flavour, corner and temperature of otis.toml, one phase after another. The study and the bounds come from checks/limits.toml beside the configuration. The comparison phase (the study and the shipped libraries) is charged to OTIS whole, and the study's ngspice CPU to the direct runs as well, because a direct characterisation is held to the kit median too. It prints the CPU of each phase, the ratio of OTIS to direct runs, the break-even in states per table set and the ratio projected to the first-release and next-release grids. It refuses a folder that holds files and was not made by an earlier bench, so a run's own build/ is never emptied. The method and the latest figures are in the performance note in doc/.

A run holds an advisory lock on build/.lock for its whole length. A second `otis run` or `otis check` on the same build folder prints `otis: build/ is in use by another run; waiting` and starts when the first has finished. Libraries, result files, the check report, device tables, reference results and pin capacitances are written beside their final name and renamed into place, so a reader never sees half a file.

Reference results and pin capacitances are kept as one TOML file each under build/reference/ and build/capacitance/. Each file records what its result depends on: the cell, state or pin, flavour, corner, temperature and supply, the checksums of the netlist, model card, OSDI model and filled deck (for a reference run, with the commands of its stages), for a reference run the checksum of its method (src/reference/method.rs, which holds the settling rule, its constants and the power, and the read-back of src/deck.rs), and the ngspice version. A pin-capacitance file also lists the members of each measured class, and one whose classes differ from the run's is set aside. When any of these changes, the run is simply made again. The first line of each file is a checksum of the rest, and a file that fails it or does not parse is renamed to NAME.rejected, where it is kept for a look but never read, and made again. One line names it and the reason, for example `otis: build/reference/X.toml set aside as X.toml.rejected: checksum does not match`.

Device tables under build/tables/ are sealed and set aside in the same way. A table made for another kit file, sweep deck, temperature, grid, table format or ngspice version is swept again in place.

Progress goes to standard error, and every progress line begins with `otis: ` and the step (kit, sweep, tables, blend, solve, capacitance, liberty, reference, report). On a terminal the sweeps, the pin capacitance and the reference runs draw a progress bar. When standard error is not a terminal, as in CI logs, each finished item is a line of its own instead, for example `otis: reference 3/8 DFFHQNx2_ASAP7_75t_R CLK0_D1_IQ0`. Results go to standard output.

An error stops OTIS with exit status 1 and a single line on standard error, `Error: ` followed by the whole reason, outermost first. For example, a run temperature between the tables gives `Error: in otis.toml: [[corner]] process = "TT": temperatures holds 40 degC, which is no table temperature; each temperature must be one of -40, -10, 25, 55, 90 and 125 degC`. A TOML file that does not parse is reported with the line number and the text of that line, as in `Error: in otis.toml: line 6 (temperatures = [25.0, "hot"]): invalid type: string "hot", expected f64`. A command line that OTIS does not accept is reported in the same way. No backtrace is printed, whatever RUST_BACKTRACE is set to. A check that fails is not an error, and its verdict goes to standard output as above.

The kit step prints igcmod, igbmod and gidlmod for every card of the kit (TT, FF and SS) and every flavour of the run, one line per card and model, whichever corners the run writes.

## Device tables

Each table holds the drain, gate and bulk currents of one fin (nfin = 1, l = 20n) of one device, flavour and card at one table temperature, swept by ngspice over Vgs, Vds and Vbs in the device's own sense. Each card is swept over its own supply, read from the nom_voltage of its shipped SEQ header (TT 0.7 V, FF 0.77 V, SS 0.63 V), with 0.1 V of margin on every side for Newton steps. Settled states sit on the rails, so 0 and the supply are grid points on every axis.

| Card | Vgs | Vds | Vbs | Points |
| --- | --- | --- | --- | --- |
| TT | 57 | 36 | 10 | 20,520 |
| FF | 61 | 45 | 11 | 30,195 |
| SS | 55 | 34 | 10 | 18,700 |

Vgs is stepped by 20 mV from -0.3 to 0.5 V, where the devices turn on and stack nodes sit, and by 50 mV beyond. Vds is fine near 0, holds a point just below four thermal voltages of every table temperature (the end of the conductance region at that temperature), and is stepped by 35 mV above 0.15 V (25 mV at FF). Vbs is stepped by 0.1 V. The spacing was set by the solver's error against direct ngspice on the eight states of DFFHQNx2 R at each card's table temperatures and held-out point, and reports/surrogate_grid.md, written by `cargo run --release --example grid_report`, gives those errors and the interpolation error at the grid's midpoints for every device and card.

Between table temperatures, every stored value is blended in its compressed form, quadratic in 1/T through the three table temperatures nearest in 1/T, so a current of either sign keeps its sign. Libraries are written at table temperatures only, and the held-out check runs between them.

## Pin capacitance

Each input's capacitance is measured by ngspice on the kit's extracted .sp, the netlist that the sign-off simulates, as charge over swing. The deck writes a state, waits 400 ps, ramps the pin in 20 ps and integrates the charge its source delivers over 120 ps from the start of the ramp, because the .sp's input wiring goes on charging the gates after the pin has arrived. The largest edge over the states is written.

A pin is not measured in every state. At switch level on the .cdl, states whose edges of the pin agree in direction and in the level of every drain and source of a transistor that the pin gates, driven or floating, before the edge and after it, form one class. The first state of each class is measured, and every member is written with its value. Where the edge leaves the cell in the first state of a class still to be measured, with the stored bit kept, the edge back is measured there without a new write. The .sp joins nets with 10 uohm resistors, with which ngspice needed about 20 Newton iterations a time point on SDFHx1 against 3 without, so each resistor below 1 mohm is written as a zero-volt source.

The report Pin capacitance classes (`cargo run --release --example capacitance_classes` at commit cb5e271) compares the decks on the 13 inputs of DFFHQNx2, DFFLQNx1, DHLx1, ICGx1 and SDFHx1 at R, TT and 25 degC. The written values stay within 0.30% of the deck that writes every state, and the decks take 78 CPU seconds where they took 472. Inside a class, analog settling that the switch level cannot see leaves members up to 2.75% above the state measured (SDFHx1 SI), so a class value is not a per-state figure. The written value is the largest over the classes. On all 102 inputs of the six libraries it lies within 0.4% of the every-state value (libraries of commit 494b80a against those of 5a27c15, both `otis run --jobs 4`), and the run of 5a27c15 took 700 s of CPU from empty capacitance caches, sweeps included.

## Layout

| Path | Contents |
| --- | --- |
| src/ | the crate: config, validate, conditions, kit, sweep, table, netlist, states, switch-level evaluation, solver, Liberty (parser, reader, writer, shipped values), reference, capacitance, the checks (src/check/: limits, written Liberty, IQ identity, pending list, held-out, kit median), the leakage study (src/report/), the kit offset study, the kit comparison and its histogram, flow, files (run lock, atomic writes) and progress |
| decks/ | SPICE deck templates for the sweeps, the reference runs and pin capacitance |
| cells.toml | cell descriptions in Liberty terms, with the storage nodes of each netlist |
| otis.toml | the run: flavours, corners, temperatures, cells |
| checks/limits.toml | bounds of the project's own checks (locked) |
| signoff/ | sign-off configuration, its locked limits, and the pending list |
| tests/cases/, tests/fixtures/ | inputs written here, and files taken from the kit |
| doc/ | design notes, the design review table and the performance note |
| reports/ | committed reports, each generated by the command named on its first line |

## Leakage study

`otis report` writes reports/leakage_study.md, the leakage study of the cells in the form of the study we follow (Impact of Technology Scaling on Leakage Reduction Techniques, Section 4.2 and Tables 4.2 and 4.3). The same command writes the kit offset study and the kit comparison (see Kit comparison). `make report` runs the flow first and then the report. The file is committed with its generator, and its first line names the command and the commit of the run whose results it holds, so it is rewritten by the command and never edited.

Beside each results file build/results/NAME.csv, `otis run` writes NAME.run with the command, the commit the binary was built from and a checksum of the CSV. The commit is read by build.rs at build time, and "with uncommitted changes" is added where src/, decks/, build.rs, Cargo.toml or Cargo.lock differ from it. The report reads the CSV of every flavour, corner and temperature of otis.toml and stops with one line naming the file, and the line where there is one, on a missing CSV or record, a record whose checksum does not match, a cell or state that is missing or unknown, a `when` that is not the run's, a line that does not parse or a power that is not a positive number. Every CSV must come from one commit. Values are given in the leakage_power_unit of the kit's SEQ headers (pW), as in the writer, and the conditions are those of otis.toml and the kit's header.

For each cell, flavour and temperature the report gives:

| Column | Definition |
| --- | --- |
| states | leakage power of every state with its `when`, lowest first |
| average | equiprobable mean over the states |
| max/min | largest state over smallest state |
| std | population standard deviation over the states |
| saving | 100 x (1 - average of the flavour / average of SL), same cell, corner and temperature |
| igcmod, igbmod | the switches of the flavour's models in the card that ran |
| gate share | 100 x (1 - average with gate tunnelling off / average as run) |

The gate share follows the study's Table 4.3, which compares leakage with Igc and Igb included against leakage ignoring them. The report copies each card to build/cards/ (7nm_TT_gate_off.pm) with igcmod = 0 and igbmod = 0 in every model and nothing else changed, sweeps the nmos and pmos tables of every flavour and temperature of the run from the copy (build/tables/*_gate_off.table, cached and set aside like the run's tables and keyed on the copy's checksum), and solves every state of every cell on them with the run's solver, start and read-back. A sweep or solve that fails stops the report, and no share is written without one.

Each forced state of DFFASRHQNx1 (clear or preset asserted) is written after the other stored value in the run. The report also writes it after the same stored value at switch level, solves both histories on the run's tables and lists the spread below the cell's table, with the nodes at which the two switch-level starts differ. The history of the run must give the run's own result again within 1e-6, or the report stops, because the tables under build/ are then not the run's.

At commit dc3a7ec, `taskset -c 0,1 target/release/otis report --jobs 2` took 5.2 s (8.5 s of CPU) with no gate-off tables under build/, for 12 sweeps of under 1 s each and 516 states solved with gate tunnelling off and 144 after both histories, and 0.9 s with the tables cached. The unit tests of src/report/figures.rs hold the average, max/min, std, saving and gate share to a hand calculation on four made-up states within 1e-6, close enough to catch a factor of 2 or max and min exchanged. The file uses the standard library alone, so `make report-figures` compiles and runs its tests without the rest of the crate in under a second. The planted fault max_min_swapped of signoff/otis.toml runs that target on a copy patched with tests/faults/max_min_swapped.patch, which exchanges max and min in the ratio.

## Reference runs

Every check compares OTIS with a direct ngspice run of the same state on the kit's .cdl, with a 0.1 fF capacitor from every internal node to VSS and 0.1 fF on each output. The deck writes the state with the write sequence of the switch-level start (500 ps a vector, 5 ps edges) and then holds the last vector. The transient uses Gear integration and starts from every node at 0 V without an operating point (`uic`), because below 0 °C the operating point of the first vector fails on the latch loops with "timestep too small", even with gmin and source stepping and itl1=1000. The write sequence drives every node to its state in any case.

The hold doubles from 8 us (t_k = 2 us x 2^k) up to 4.1 ms, with the largest step 1 us, and the run stops at the first hold t that counts as settled:

- each of the doublings t/4 to t/2 and t/2 to t changed the supply current by at most 0.2 pA or by less than 0.1% (SETTLED),
- the three samples at t/3, 2t/3 and t leave a remainder, as for a single exponential, below 0.1% of the current, with the ratio of their two steps strictly between 0 and 1 unless the second step is at most 0.2 pA, and
- neither doubling moved any output or internal node of the cell by more than 10 mV (STILL).

The last condition is there because the supply current alone can stand still while a floating node is still on its way. On DFFASRHQNx1 R at TT 25 °C with CLK, D, RESETN and SETN low, net58 falls from -0.48 to -0.61 V (VSS at -0.7 V) between 2 and 8 us with the current flat, and the current then rises 0.74% by 16 us. The current alone accepted that state at 8 us. A settled floating node scatters by up to 6 mV between samples at -40 °C, so the limit of 10 mV keeps settled runs from staying open. A run that has not settled at 4.1 ms, reads back a node more than 10% of VDD from the rail its state needs, or prints an ngspice error, fails and gives no value.

The value is the leakage power at the accepted hold, VDD times the current of every source held at VDD (the supply and each input that ends high). The report Reference settling (reports/reference_settling.md, from `cargo run --release --example reference_holds`) compares the accepted value of every state of the six R cells with the same deck held 4.1 ms, at TT 25 °C, FF 0 °C and TT -10 and -40 °C, and tests/reference_ngspice.rs holds a fixed sample of eight states to 0.1% of that level on every `make check`.

## Checks

`otis check` reads each written library back, decodes every `when` to a state and compares its value with a direct ngspice run of that state on the same .cdl. The bound is in checks/limits.toml (worst error at most 5% or 1 pA of supply current, whichever is larger), and a miss fails.

The supply, temperature and units are the run's: the temperature of the corner in otis.toml, and the units and nom_voltage of the kit's shipped SEQ header, which the writer uses too. Values are decoded in those units. The library must carry every header attribute the writer writes, each equal to the run's, and a missing one fails by name. These are delay_model (table_lookup), the units, nom_voltage, nom_temperature, nom_process (the kit header's), voltage_map of VDD and VSS, one operating_conditions group with the run's name, process, temperature and voltage, and default_operating_conditions. The pg_pin groups VDD and VSS must have pg_type primary_power and primary_ground and voltage_name VDD and VSS. Every leakage_power group must have related_pg_pin VDD, and cell_leakage_power must equal the mean over the states within the print precision of six significant digits. A `when` must be exactly the writer's form for its state, the input pins in cells.toml order and the stored state last as !IQ or !IQN, because OpenSTA 3.1.0 reads a positive IQ or IQN literal wrongly. A forced state must have both of its forms with one value.

An IQ and IQN exchange can move a value by less than the 5% bound, so each value must also lie nearer its own state's reference than its IQ partner's (the state with the same pins and the other IQ). A forced state has no partner. A pair is not judged, and is counted as such, when its two references differ by no more than the sum of their settling resolutions, each 0.1% of the reference plus 0.2 pA of supply current at the supply (the settling rule's SETTLED and RESOLUTION). Other states are not compared, because unrelated states of DFFHQNx2 R lie as close as 0.80% at TT and 25 °C.

The held-out check solves every state of every cell and flavour of the run on blended device tables at the points of checks/limits.toml (TT 40 and 70 °C, FF 0.77 V and 0 °C, SS 0.63 V and 100 °C) and compares the leakage power of each, from all sources as in the Liberty value, with a direct ngspice run, by the same error and bound as the written-Liberty check. The supply of each point is the nom_voltage of the kit's shipped header for that corner, and a point whose vdd in the limits differs from it fails. So does a point that is a table temperature, or one at which any device table file lies under build/tables/. `otis check` prints one line per point and writes every state to build/check/held_out.txt. The check sweeps the table temperatures its blends need, and its reference runs are cached like the written-Liberty check's.

Every section of checks/limits.toml is read and validated, and a missing or unknown key fails. A bound or supply must be a positive number and a temperature a finite one. `otis check` prints one status line for each section. A section whose check is not built yet is printed as `limits [SECTION] not built yet: open as ROW (line N of signoff/pending)`, where ROW is the pending row of the part that will build the check. It passes only while that row stands on signoff/pending, and without it the line reads FAIL and the check fails.

| Section | Check not built yet | Row on signoff/pending |
| --- | --- | --- |
| capacitance | pin capacitance from the solver's charge tables against the ngspice deck | plan:next-release:arcs |
| timing_held_out | delay and slew against ngspice on the .sp, off the index grid and at the held-out points | plan:next-release:arcs |
| timed_paths | whole timed paths, OpenSTA against ngspice of the same path | plan:next-release:path-decks |

The check fails if a pending row names an accuracy check: one of the project's held_out, written_liberty, kit_median, timing_held_out and timed_paths, the sign-off's reference check, or the delay and slew items of its arcs check. Any part of a key that reads heldout, writtenliberty, kitmedian, timingheldout or timedpaths with case, '-' and '_' ignored names one, as does an arcs row with no item or with an item that holds a wildcard, /delay or /slew. A row therefore names the part that builds a gate, as plan:next-release:arcs does, and never the gate.

### report_power on a mapped design

A small design, sta/otis_power.v, holds one of each sequential construct with every pin on a port of the top. For each written library `otis check` maps it with Yosys (sta/map.tcl) and runs OpenSTA's report_power on the mapped netlist (sta/report_power.tcl). The mapped netlists, the pin holds and both tools' output stay under build/sta/LIBRARY/. Mapping uses dfflibmap and clockgate only, because `abc -liberty` stops with "ABC failed with status B" on this machine, and the script fails if any Yosys cell is left unmapped.

| RTL construct | Instance | Cell chosen by Yosys |
| --- | --- | --- |
| rising flip-flop | qn_rise_reg | DFFHQNx2 |
| falling flip-flop | qn_fall_reg | DFFLQNx1 |
| latch, transparent while CLK is high | q_latch_reg | DHLx1 |
| flip-flop with asynchronous set and reset | asr | DFFASRHQNx1 |
| flip-flop with a clock enable | gate and qn_gate_reg | ICGx1 driving DFFHQNx2 |
| scan flip-flop, instanced by name | scan | SDFHx1 |

A run of fewer cells, or a library from which the run left a cell out, maps only the constructs of the cells the library holds (sta/map.tcl defines OTIS_WITHOUT_CELL for each other one, and that construct passes its data input straight to its output). A cell of the run with no construct in the design fails the check.

The flip-flop with set and reset is written as Yosys's own `$_DFFSR_PNN_` cell (read with `read_verilog -icells`). A process with two asynchronous loads leaves a multiplexer on SETN, which only abc could map. That cell lets reset win where both controls are asserted, while DFFASRHQNx1 holds IQ = 1 there (clear_preset_var1 H), and dfflibmap does not compare the two. The mapped design therefore differs from its RTL in that one case only. clockgate ties the gate's SE low, so the script gives SE a port of its own (test_se) and report_power can hold it high too.

The check holds the input ports of one instance of each cell with `set_power_activity -input_ports PORT -density 0 -duty 0|1`, one pin vector at a time, and reads the instance's leakage from `report_power -instances`. OpenSTA takes the probability of IQ from next_state (data_in for a latch) and ignores clear and preset. Where the pins leave IQ free it therefore selects the state whose IQ equals next_state of the held pins, and no pin activity selects the other. A state forced by clear or preset is written under both !IQ and !IQN and is found under either. Activity must never be set on IQ, because OpenSTA then gives both !IQ and !IQN a duty of one and adds a negative share of cell_leakage_power. Each library has 52 of its 86 states compared and 34 that report_power cannot select, which only the written-Liberty check covers.

| Cell | Compared | Cannot be selected |
| --- | --- | --- |
| DFFHQNx2 | 4 | 4 |
| DFFLQNx1 | 4 | 4 |
| DHLx1 | 4 | 2 |
| ICGx1 | 8 | 4 |
| SDFHx1 | 16 | 16 |
| DFFASRHQNx1 | 16 | 4 |

Each reported value is compared with the solver's own value of the selected state in build/results/LIBRARY.csv, whose run record must match it, and never with the library's group, so a value written under the wrong `when` fails. The bound is [report_power] relative_error of checks/limits.toml (0.1%). A warning or error from OpenSTA, a report not in Watts, a line or value that does not parse, a missing step or instance, a state the results lack and a design Yosys cannot map all fail the library. `otis check` prints Yosys's cell choices and one line per library with the states compared, those that cannot be selected per cell and the worst error, and writes every state to build/check/report_power.txt.

The design can be run by hand. After `otis check`, the holds it used are in build/sta/LIBRARY/holds.tcl.

    mkdir -p build/sta/by_hand
    OTIS_LIBERTY=build/lib/tt_25/otis_seq_R_tt_0p70v_25c.lib OTIS_FLAVOUR=R \
      OTIS_NETLIST=build/sta/by_hand/mapped.v yosys -c sta/map.tcl
    OTIS_LIBERTY=build/lib/tt_25/otis_seq_R_tt_0p70v_25c.lib OTIS_NETLIST=build/sta/by_hand/mapped.v \
      OTIS_HOLDS=build/sta/otis_seq_R_tt_0p70v_25c/holds.tcl sta -no_init -no_splash -exit sta/report_power.tcl

A single state can be read in an interactive `sta` session on the same files.

    read_liberty build/lib/tt_25/otis_seq_R_tt_0p70v_25c.lib
    read_verilog build/sta/by_hand/mapped.v
    link_design otis_power
    set_power_activity -input_ports {clk_rise d_rise} -density 0 -duty 1
    report_power -instances qn_rise_reg -digits 6

## Kit comparison

The kit ships its SEQ libraries at TT and 25 °C only, so the written libraries are compared with the kit there. Each shipped `when` names the input pins and the outputs, for example `(CLK * !D * QN)`. A written state matches it when its pins are equal and its outputs, computed from IQ by the cell's functions, take the named levels, so QN = 1 means IQ = 0. Exactly one written state must match each shipped `when`, and every written state must be matched by one. A forced state counts once however many groups name it. The shipped value is the sum of the kit's VDD and VSS groups of that `when`, read from the SEQ file of the flavour, which must be characterised at the run's supply and 25 °C.

The error of a state is (written - shipped) / shipped. The median of a cell and flavour is taken over the absolute errors of its states (the mean of the middle two for an even count), and the worst state is the one with the largest absolute error, the first in state order on a tie. The specification bounds the median at 25% on plain netlists. The bound in force is the class bound of the kit offset study, read with [kit_median] of checks/limits.toml: 25% where the study needs no more, else 50%, the most the specification allows. The study runs the kit's INVx1 in ngspice in the three flavours, and its worst offset plus the 5% that a library may lie from ngspice is the figure it needs. Where it needs more than 50%, the bound stays at 50% and the cells that miss it are left out. Every report prints the median beside the 25%, which stays the goal.

`otis run` runs the study, compares each flavour's TT 25 °C models with the kit before it writes any library of that flavour, and prints one line per flavour with its medians. It compares the solver's values before any library is written, so that a fault of the writer reaches the checks of the written library and the sign-off rather than emptying the library. A cell whose median misses the bound in force is left out of every library of its flavour, and the run prints a line with its median, the bound and the pending rows it needs. A comparison that cannot be made stops the run.

`otis check` compares the written TT 25 °C libraries in the same way and prints one kit-median line per cell and flavour, with its median, the 25%, the bound in force and the worst state with its shipped `when` and line. The section line `limits [kit_median]` gives the range of the medians and the reason for the bound, and every state is written to build/check/kit_median.txt. The gate is an accuracy check, so it never stands on signoff/pending, and it fails when:

- a written cell and flavour misses the bound in force,
- a shipped `when` matches no written state or more than one, or a written state matches none,
- a shipped `when` is not a product of pin levels, or the shipped library is missing, unreadable or of other conditions,
- the run has no TT 25 °C library, or the study cannot set the bound,
- a cell that the run left out meets the bound, or lacks its pending rows.

A cell missing from the TT 25 °C library is taken as left out, and every library of its flavour must lack it too, or the written-Liberty check fails. The check solves its states at TT 25 °C to measure its median, and signoff/pending must hold `otis:liberty:CELL/CORNER/present` for every corner of the run (tt_25 and tt_90), each with a reason that gives the median as `median 47.3%`. These are the keys under which the sign-off reports a missing cell.

### Kit offset study

The kit's shipped leakage came from another simulator on the same model cards. `otis report`, `otis run` and `otis check` each run the kit's INVx1 in the R, L and SL flavours in ngspice, with the kit's .cdl, card and model and no OTIS code, at TT, 0.7 V and 25 °C with the input low and high (decks/inverter_leakage.sp, one `op` run each, with the output read back at the other rail). Leakage is the power from all sources, as in the written libraries. A library may lie 5% from ngspice (the written-Liberty bound), so at a ratio r of ngspice to the shipped value it can sit up to |r (1 ± 0.05) - 1| from the kit, and the largest such figure over the six states is what the study needs. The bound in force is the specification's 25% where the study needs no more, and otherwise the class bound at the cap of [kit_median] in checks/limits.toml, 50%. tests/kit_offset_ngspice.rs holds the R input-low state to 0.1% of a transient hold of the same inverter.

| INVx1 | A = 0 | A = 1 |
| --- | --- | --- |
| R | 0.664 | 0.792 |
| L | 0.560 | 0.793 |
| SL | 0.561 | 0.796 |

The table gives ngspice over shipped, from reports/kit_offset.md as `otis report` wrote it at commit 6e0d64d. L with A low is the worst state, and 1 - 0.560 x 0.95 = 46.8% is past the 25%, so the bound in force is 50%. From VDD alone, without the input's gate current, the A = 1 ratios are 0.768 (R), 0.790 (L) and 0.796 (SL).

### Reports

`otis report` writes reports/kit_offset.md and reports/kit_comparison.md, each with a first line that names the command and commit, and draws the error histogram of every state to build/report/kit_errors.png, one panel per flavour with lines at 25% and at the bound in force on either side. The histogram is not committed. In the report of commit 6e0d64d every state of the 18 cells and flavours lies 21.4% to 39.4% below the shipped value. The R medians are 26.4% to 27.5% and the L and SL medians 30.6% to 32.8%, so every cell misses the 25% and meets the class bound of 50%. DFFHQNx2 R lies at 0.688 to 0.769 of the shipped values.
