# SARD

SARD derives sigma-aware on-chip variation derates for long unbuffered nets on sky130A with sky130_fd_sc_hd. It extracts cells from the kit layout with Magic, checks them with netgen LVS, characterises them with its own ngspice runs, and writes Liberty that OpenSTA and Yosys read. Every number in the written models comes from our own ngspice runs. The kit's typical Liberty is read for its header (units, thresholds, slew derate), for the index range of each cell's tables, and as the reference that the sign-off compares our tables with.

The first stage is built: extraction and characterisation of clkinv_8 and a221oi_2 at `tt_025C_1v80`. clkinv_8 is in the written Liberty. a221oi_2 misses the kit median bar on its RC netlist, so it is left out of the Liberty and stands in `signoff/pending` with its measured error (see `doc/reports/extraction.md`). Everything of the requirements that is not built yet stands in `signoff/pending` too, which CI prints.

## Commands on a fresh machine

| what | command |
|---|---|
| main job: every built cell on the default kit (sky130A) | `make run` |
| tests: unit tests, the CI sample built afresh, mapping, sign-off, report, open items | `make test` |

`sard` finds the kit through `$PDK_ROOT`, which the machine sets. `.ci/run` checks the tools, installs `make` and `git` where they are missing, and calls `make test`. It passes with an empty `HOME` and environment (it sets `RUSTUP_HOME=/root/.rustup` and `PDK_ROOT` where they are unset).

`sard --help` lists the stages (`run`, `extract`, `char`, `map`, `report`, `pending`).

## Tools

| tool | use |
|---|---|
| ngspice 45 | every simulation, in batch mode, one thread a run |
| Magic 8.3 | extraction: an LVS netlist, a C-only netlist and an RC netlist with coupling capacitance and `extresist` |
| netgen 1.5 | LVS of each extraction against the kit CDL |
| Yosys | maps a small design of ours (`tests/cases/map/`) onto each written Liberty |
| OpenSTA | reads each written Liberty, in the sign-off's `liberty` check |
| `signoff` | the project's sign-off, installed on the machine |
| Rust (cargo) | clap, nom, nalgebra, rayon, serde, toml, sha2, indicatif, anyhow; every named crate was served |

`signoff` is a tool this project needs. CI runs `signoff run signoff/sample.toml` whole on what it has just built and fails when it fails. Its last line is the verdict, and only SIGNOFF PASS is signed off.

| configuration | cells | corner |
|---|---|---|
| `signoff/sample.toml` | clkinv_8 (in the Liberty), a221oi_2 (listed, left out) | `tt_025C_1v80` |

A cell whose table in `cells/` carries `left_out` is not characterised by `sard run`, and its row in `signoff/pending` gives the measured error. `sard run --sample --with-left-out` characterises and writes it again, so the sign-off can measure it anew.

The committed `doc/reports/extraction.md` comes from such a run, with a221oi_2 in the Liberty, so its sign-off verdict is FAIL on three checks: reference (a221oi_2 at 15.7 %), rebuilt (the committed sample holds clkinv_8 only) and liberty (the pending row of a221oi_2 then has nothing to hold). CI writes its own report of the sample to `build/reports/extraction.md`.

## Method

Each cell is extracted from the kit GDS three ways from one `.ext`. The RC netlist is the one we characterise and the one the sign-off simulates, with its ports rewritten into the kit CDL's order. After `extresist`, Magic keeps every coupling capacitor and also adds it to the substrate capacitance of both nets, so the RC netlist carried about twice the capacitance of the C-only one (Y of clkinv_8: 6.01 fF against 3.08 fF, as every `sard extract` run writes them to `build/extract/CELL.caps.csv`). `sard extract` therefore scales each net's substrate capacitors so that the net's total equals its C-only total, keeping the coupling capacitors as they are. Coupling to an internal net that `extresist` rebuilt from split nodes is lost from the RC netlist, and that part stays as capacitance to the substrate. The factors are written at the top of each netlist, and `build/extract/CELL.caps.csv` lists each net's total in the corrected, the uncorrected and the C-only netlist.

Characterisation reads the units, the input and output thresholds, the slew thresholds and `slew_derate_from_library` from the kit's Liberty header. An input is a straight ramp whose full swing takes `slew * derate / ((upper - lower) / 100)`. Output transition is the time between the slew thresholds divided by the derate. The grid is 7 by 7 over the kit's index range of each cell. The function comes from a DC truth table of the RC netlist. Each side state that lets an input switch the output is screened at the four corners and the centre of the grid, and only the states that are slowest at one of those points run the full grid. Each table holds, at each point, the slowest of them. Pin capacitance is the charge drawn from the input source over the swing, at the centre of the grid, for rise and fall apart, the largest over side states. Because the sign-off compares it only roughly, a second bench charges the first input of each cell with a constant current equal to that charge over the ramp time, and the two figures must agree within 25 % (clkinv_8 A: 22.16 fF and 21.51 fF rising, 22.14 fF and 20.89 fF falling, in the CI runs of the table below; a221oi_2 A1: 4.60 fF and 4.02 fF rising, 4.63 fF and 3.95 fF falling, in the run of the extraction report). The gap is the charge that flows after the swing, which the constant-current bench does not see. Area is the `SIZE` of the kit LEF.

A deck holds every point of one arc, side state and input edge, so the model library is loaded once for many transients. Each point's stop time follows from the delay and transition of an earlier point of the same deck. Decks are cached in `build/cache/` by the SHA-256 of the deck, the ngspice version line and every file it includes. A job passes only when ngspice exits 0, prints no error and prints every expected measurement as a finite number.

## CI times

Measured on this machine with `env -i HOME=$(mktemp -d) PATH=$PATH CI=true bash .ci/run` in a fresh clone at commit 74d988c, with an empty cargo cache:

| cores | whole `.ci/run` | of which `sard run --sample` characterises clkinv_8 |
|---|---|---|
| 8 | 120 s | 64 s (5 jobs) |
| 2 (`taskset -c 0,1`) | 176 s | 61 s (5 jobs) |

The sign-off run of the sample takes a few seconds of that. a221oi_2, which CI does not characterise while it is left out, took 123 s on 8 cores (61 jobs) in the run of the extraction report (`sard run --sample --with-left-out` at commit 2e42423), and 103 s (35 jobs) at commit 74d988c, which puts both input edges of an arc and side state into one deck.

Each ngspice run must have one thread. ngspice starts two OpenMP threads for device evaluation unless `.spiceinit` sets `num_threads`, whatever `OMP_NUM_THREADS` says, and two such runs on two cores took 102 s each against 7 s alone (the five-point screening deck of clkinv_8, run twice at once under `taskset -c 0,1`). The runner writes `set num_threads=1` into every run folder.
