# OTIS

OTIS (Off-state Transistor-level Inference of Standby leakage) predicts the state-dependent leakage of the ASAP7 sequential cells. A single fin of each device type is swept once in ngspice per flavour, corner and temperature, and the drain, gate and bulk currents are kept as look-up tables. A Newton DC solver in Rust settles every static state of the kit's cell netlists on those tables, and the per-state leakage power is written as Liberty leakage_power groups whose `when` covers the pins and the stored state.

## Set-up

    cargo run --release -- run
    make check

The first command sweeps the devices, solves the cells of otis.toml and writes one library per flavour, corner and temperature under build/lib/ (for example build/lib/tt_25/otis_seq_R_tt_0p70v_25c.lib). The second runs the unit and ngspice tests, that flow, the flow again on one thread (the libraries must come out byte-identical), the project's own checks (`otis check`) and the sign-off, `signoff run signoff/otis.toml`.

Both `otis run` and `otis check` first check otis.toml and cells.toml against each other and against the kit's netlists, and stop on the first fault with the file, key and value it concerns. Temperatures must lie from -55 to 150 degC, and every cell of the run must be described in cells.toml and be a subcircuit of every flavour's .cdl and .sp whose ports bind to its pins.

## Tools

| Tool | Used for |
| --- | --- |
| Rust (cargo) | building OTIS |
| ngspice-45 with the kit's bsimcmg.osdi | device sweeps, reference runs, pin capacitance |
| ASAP7 in $PDK_ROOT | model cards, OSDI model, .cdl and .sp netlists |
| ASAP7 platform in $FLOW_HOME | shipped SEQ Liberty headers (units, nominal conditions), LEF sizes |
| OpenSTA (sta) and Yosys | reading the written libraries |
| signoff | the project's sign-off |

The sign-off command `signoff` is a tool this project needs, installed on the machine. Its last line is the verdict, and only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands on signoff/pending, which lists every cell, part and figure that is not met yet.

## Layout

| Path | Contents |
| --- | --- |
| src/ | the crate: config, validate, kit, sweep, table, netlist, states, solver, liberty, reference, check, flow |
| decks/ | SPICE deck templates for the sweeps, the reference runs and pin capacitance |
| cells.toml | cell descriptions in Liberty terms, with the storage nodes of each netlist |
| otis.toml | the run: flavours, corners, temperatures, cells |
| checks/limits.toml | bounds of the project's own checks (locked) |
| signoff/ | sign-off configuration, its locked limits, and the pending list |
| tests/cases/, tests/fixtures/ | inputs written here, and files taken from the kit |
| doc/ | design notes and the design review table |

## Checks

`otis check` reads each written library back, decodes every `when` to a state and compares its value with a direct ngspice run of that state on the same .cdl. The bound is in checks/limits.toml (worst error at most 5% or 1 pA of supply current, whichever is larger), and a miss fails. It also fails if a row of signoff/pending names one of the accuracy checks, which may never be deferred.
