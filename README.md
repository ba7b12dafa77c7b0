# SARD

SARD derives sigma-aware on-chip variation derates for long unbuffered nets on sky130A with sky130_fd_sc_hd. It extracts cells from the kit layout with Magic, checks them with netgen LVS, characterises them with its own ngspice runs, and writes Liberty that OpenSTA and Yosys read. Each library is written twice from the same decks: the product library, whose benches are driven by a driver waveform shaped like a cell's output, and its ramp twin, whose benches are driven by straight ramps as the kit's own tables are. Every number in the written models comes from our own ngspice runs. The kit's typical Liberty is read for its header (units, thresholds, slew derate), for the index range of each cell's tables, and as the reference that the sign-off compares our tables with.

The first stage is built for its six cells at `tt_025C_1v80`. clkinv_8, a221oi_2, mux2i_1 and fa_1 are in both written libraries. ebufn_2 is extracted and characterised, but it misses the kit median and is left out. sdfxtp_1 is characterised and passes the sign-off, but its setup and hold tables miss the bound between grid points, and it is left out too. The wire stage builds met1 and met2 wires with their SPEF, Elmore delays and moment-matched pi models. Whole timed paths of clkinv_8 and a221oi_2 are timed in OpenSTA on the product library and in ngspice. POCV is built for clkinv_8 and mux2i_1 on the product library, whose sigma tables go into a POCV Liberty of their own; a221oi_2 misses it, and fa_1 has not been run with the present grid. AOCV derates are built for clkinv_8 on the ramp library, for timing on that library, and the chains of a221oi_2 and mux2i_1 are run and left out. The further temperature corners are not built yet. Everything of the requirements that is not built or not met stands in `signoff/pending`, which CI prints.

## Commands on a fresh machine

| what | command |
|---|---|
| main job: every built cell on the default kit (sky130A), its product, ramp and conditional Liberty signed off, the POCV of clkinv_8, a221oi_2, mux2i_1 and fa_1 with the sign-off of the cells it accepts, every wire of the table, the timed paths, and the AOCV chains of clkinv_8, a221oi_2 and mux2i_1 with the tapped and shared-instance cases | `make run` |
| tests: unit tests, the CI sample built afresh in both libraries with the conditional groups of one pin, the model cards against showmod, the sample wires with their stage and pi checks, the timed paths, the POCV of clkinv_8, the AOCV of clkinv_8 with its cases, mapping, sign-off of the four libraries with the wire, POCV and AOCV faults, report, open items | `make test` |

`make cards` writes the model-card summary, `make pocv` writes the committed POCV report of the library after `make run`, `make paths-report` the committed report of the timed paths, `make aocv` the committed AOCV report and `make aocv-results` the stored results of the shared-instance deck after `make run`, `make variants` runs the resistance study described under Method, `make three-state` and `make flip-flop` characterise ebufn_2 and sdfxtp_1 again and judge them, and `make refine` runs the grid refinement pass, which rewrites the axes in `cells/`. None of them is part of CI.

`sard` finds the kit through `$PDK_ROOT`, which the machine sets. `.ci/run` checks the tools, installs `make` and `git` where they are missing, and calls `make test`. It passes with an empty `HOME` and environment (it sets `RUSTUP_HOME=/root/.rustup` and `PDK_ROOT` where they are unset).

`sard --help` lists the stages (`run`, `extract`, `char`, `refine`, `cards`, `wires`, `pocv`, `aocv`, `groups`, `map`, `report`, `pending`).

## Tools

| tool | use |
|---|---|
| ngspice 45 | every simulation, in batch mode, one thread a run |
| Magic 8.3 | extraction: an LVS netlist, a C-only netlist and an RC netlist with coupling capacitance and `extresist` |
| netgen 1.5 | LVS of each extraction against the kit CDL |
| Yosys | maps a small design of ours (`tests/cases/map/`) onto each written Liberty |
| OpenSTA | reads each written Liberty, in the sign-off's `liberty` check, times each wire's stage on its SPEF, times whole paths on the product library and on the kit's own library, times two cells in a row in POCV mode on the POCV Liberty, times the AOCV chains and their cases with and without the derate scripts, and in unit tests shows that it adds a three-state pin's capacitance to its net and reads setup tables by clock and then data transition |
| `signoff` | the project's sign-off, installed on the machine |
| Rust (cargo) | clap, nom, nalgebra, rayon, serde, toml, sha2, indicatif, anyhow; every named crate was served |

`signoff` is a tool this project needs. CI runs `signoff run signoff/sample.toml` whole on what it has just built and fails when it fails. Its last line is the verdict, and only SIGNOFF PASS is signed off.

| configuration | run by | cells | corner |
|---|---|---|---|
| `signoff/sample.toml` | CI (`make test`) | clkinv_8, a221oi_2 in the product library | `tt_025C_1v80` |
| `signoff/sample_ramp.toml` | CI (`make test`) | clkinv_8, a221oi_2 in the ramp library, against the kit | `tt_025C_1v80` |
| `signoff/conditional_sample.toml` | CI (`make test`) | a221oi_2, with the conditional groups of A1 | `tt_025C_1v80` |
| `signoff/sard.toml` | `make run` | clkinv_8, a221oi_2, mux2i_1, fa_1 in the product library | `tt_025C_1v80` |
| `signoff/sard_ramp.toml` | `make run` | the same in the ramp library, against the kit | `tt_025C_1v80` |
| `signoff/conditional.toml` | `make run` | a221oi_2, mux2i_1, fa_1, with the conditional groups of every pin | `tt_025C_1v80` |
| `signoff/three_state.toml` | `make three-state` | ebufn_2 in the ramp library, which is left out and does not pass | `tt_025C_1v80` |
| `signoff/flip_flop.toml` | `make flip-flop` | sdfxtp_1 in the ramp library, which is left out | `tt_025C_1v80` |
| `signoff/pocv_sample.toml` | CI (`make test`) | clkinv_8 in the POCV Liberty | `tt_025C_1v80` |
| `signoff/pocv.toml` | `make run` | clkinv_8 and mux2i_1, the cells of the POCV Liberty of the library | `tt_025C_1v80` |
| `signoff/variants.toml` | `make variants` | clkinv_8, a221oi_2 in the ramp library, one run for each netlist variant (`-D variant=NAME`) | `tt_025C_1v80` |

mux2i_1 and fa_1 are in the full build and not in the CI sample, because the later stages need most of CI's hour on two cores (27 s and 134 s on eight cores in the `make run` just before commit f0ab9cc, whose decks that commit runs unchanged).

A cell whose table in `cells/` carries `left_out` is not characterised by `sard run`, and its row in `signoff/pending` gives the measured error. `--with-left-out` characterises and writes it again, so the sign-off can measure it anew. ebufn_2 is left out (see Three-state outputs below), and `make three-state` builds it in `build/three-state/`. sdfxtp_1 is left out (see Grid refinement below), and `make flip-flop` builds it in `build/flip-flop/`.

The committed `doc/reports/extraction.md` is written by `sard report` from the sign-off runs of the ramp library in `make run`, `make three-state` and `make flip-flop` and the six runs of `make variants`, at the commit it names. Those runs can come from an earlier commit, and the SHA-256 of each Liberty ties them to what they judged (the report at 568c3e3 reads runs of `make run`, `make three-state`, `make flip-flop` and `make variants` made with the code and cell tables of 5fd8fc2, which 568c3e3 leaves unchanged). Those runs of 5fd8fc2 ran on 4 jobs on cores 2 to 7 of this 8-core machine: `make run` in 974 s (its decks partly cached by the refinement), `make three-state` in 120 s, `make flip-flop` in 642 s and `make variants` in 1970 s, the last three without a cache. The committed `doc/reports/refinement.md` is written by `make refine`. CI writes its own report of the sample, without the variant section, to `build/reports/extraction.md`.

## Method

Each cell is extracted from the kit GDS three ways from one `.ext`. The RC netlist is the one we characterise and the one the sign-off simulates, with its ports rewritten into the kit CDL's order and its capacitor cards sorted, so two extractions of a cell give the same text and the same cache keys.

### Resistance rule

The RC netlist keeps the resistance of poly, local interconnect, metal, and the contacts and vias between them. It drops the resistance of diffusion, of the contacts to diffusion and of the wells, because the device models already hold it:

- Each 1.8 V device of the kit is a wrapper subcircuit that passes `nrd = nrs = 0.14/w` squares to its BSIM4 card. The kit's model file notes that these are the distance from the middle of the contact to the gate, and that `rsh` was calculated from the original models. That sheet resistance includes the contact (`89.1 nf/w + 443.5` ohm a square for `nfet_01v8`, `361 nf/w + 1489` for `pfet_01v8_hvt`, against 120 and 197 ohm a square of bare diffusion in Magic's technology). With `rdsmod = 0` the cards add their own `rdsw` (65.97 and 531.92 ohm um) inside the device.
- The cards carry a body network (`rbodymod = 1`, 50 ohm in each of `rbpb`, `rbpd`, `rbps`, `rbdb` and `rbsb`) between the device and its body terminal, so well resistance from Magic would be a second body resistance in series.
- The cards have no gate resistance (`rgatemod = 0`), so poly resistance stays in the netlist, as do local interconnect, metal and vias, which no model holds.

The unit test `device_cards_hold_source_and_drain_resistance` measures the wrappers' part in ngspice: removing `nrd` and `nrs` lowers the linear-region resistance by 248 ohm for a 0.65 um nfet and 516 ohm for a 1 um pfet, within 2 % of the wrappers' formula. The rule holds for every cell and corner. It was set from the cards, and the study below only shows its effect.

The kit's files are not edited. `sard extract` writes a copy of the kit's Magic technology under `build/extract/tech/`, with the dropped classes at zero resistance in the default extraction style, and a copy of the kit's magicrc that loads it. It fails when a line that it changes is not in the kit's file exactly once. At zero resistance `extresist` merges the nodes of those classes, so every device body sits on the cell's VNB or VPB pin. `sard extract --drop CLASS,...` writes other combinations (diffusion, diffusion-contacts, wells, poly, li, metal, vias) for study.

`make variants` characterises both CI cells on six netlists and signs off each: the chosen rule (`interconnect`), every class Magic extracts (`all`), every class but diffusion and diffusion contacts, every class but wells, C only, and the kit's plain SPICE netlist. The variant table in `doc/reports/extraction.md` gives the kit median of each, per cell, rise and fall apart.

### Capacitance

After `extresist`, Magic keeps every coupling capacitor and also adds it to the substrate capacitance of both nets, so the RC netlist carried about twice the capacitance of the C-only one (Y of clkinv_8: 6.01 fF against 3.08 fF, as every `sard extract` run writes them to `build/extract/CELL.caps.csv`). `sard extract` therefore scales each net's substrate capacitors so that the net's total equals its C-only total, keeping the coupling capacitors as they are. Coupling to an internal net that `extresist` rebuilt from split nodes is lost from the RC netlist, and that part stays as capacitance to the substrate. The factors are written at the top of each netlist, and `build/extract/CELL.caps.csv` lists each net's total in the corrected, the uncorrected and the C-only netlist.

### Characterisation

Characterisation reads the units, the input and output thresholds, the slew thresholds and `slew_derate_from_library` from the kit's Liberty header. Every input edge is run twice, from the driver waveform and from a straight ramp (see Input waveform below). Output transition is the time between the slew thresholds divided by the derate. The grid starts from the kit's 7 by 7 axes of each cell, and the refinement pass (below) adds points where the table misses between them. The function comes from a DC truth table of the RC netlist. Each side state that lets an input switch the output is screened at the four corners and the centre of the grid, and only the states that are slowest at one of those points run the full grid. A pin whose side states give both senses (S of mux2i_1, every input to SUM of fa_1) is written as two timing groups, `positive_unate` and `negative_unate`, as the kit's Liberty writes it, and each table of a group holds at each point the slowest of that group's own states. Screening picks the slowest states of each sense apart. Unate pins have one group, as before. The characterisation stops when a side state and input edge that the truth table says gives an output edge was not screened.

Pin capacitance is taken at the centre of the grid, for rise and fall apart, the largest over side states. In the ramp library it is the charge drawn from the input source while the input swings (from the start to the end of its ramp), over the swing. In the product library the same charge is taken between the slew thresholds of the driver waveform, over the voltage between them, and the written capacitance comes from a matched pair in the same side state. clkinv_8, its input driven at the centre slew as the driver waveform's benches drive it, drives the pin while the pin's cell drives the centre load of its output. Beside it, copies of clkinv_8 each drive a lumped load of 0.6, 0.8, 1.0 or 1.2 times the charge figure, whose voltage a controlled source gives a copy of the cell. Interpolated between the copies, two loads come out: the one that reaches the input threshold when the pin does, which gives the pin's driver its delay, and the one whose copy of the cell reaches the output threshold when the cell itself does. The larger of the two is written, so that neither the driver's delay nor the cell's comes out short. A pin that switches its cell draws much of its charge late in its edge, through the gate to drain capacitance of its moving output, where its driver's delay no longer sees it and its driver's transition sees only part of it, so both loads lie below the charge figure. Because the sign-off compares pin capacitance only roughly, a second bench charges the first input of each cell with a constant current equal to the charge figure over the time of its window, and the two figures must agree within 25 %. In the ramp library of the `make run` of commit 5fd8fc2, on the axes now in `cells/` and the run that the extraction report reads, they were 21.91 and 21.92 fF rising and 20.91 and 21.83 fF falling (clkinv_8 A), 4.30 and 4.35 fF, 4.11 and 4.13 fF (a221oi_2 A1), 2.13 and 2.12 fF, 1.95 and 1.95 fF (mux2i_1 A0), and 6.90 and 6.91 fF, 6.81 and 6.84 fF (fa_1 A). In the product library of the full `sard run` at commit 8319471 they are 22.31 and 21.74 fF rising and 20.04 and 20.24 fF falling (clkinv_8 A), and 4.24 and 4.17 fF, 4.13 and 4.13 fF (a221oi_2 A1). The same run writes clkinv_8 A as 21.165 fF rising (at the pin; 20.369 fF at the cell's output) and 18.034 fF falling (at the output; 15.939 fF at the pin), and a221oi_2 A1 as 4.175 fF rising (at the pin) and 3.943 fF falling (at the output). Every written pin is 1.9 % (a221oi_2 A1 rising) to 14.7 % (a221oi_2 C1 rising) below its charge figure. A hand deck (not committed) that drives the clkinv_8 generator with a straight ramp at the centre slew gave 21.088 fF at the pin and 20.338 fF at the output rising, and 15.860 and 18.029 fF falling. Area is the `SIZE` of the kit LEF.

### Input waveform

A cell inside a netlist is driven by another cell's output, whose edge matches a ramp between 20 and 80 % but nears its rail slowly. That tail makes a stage slower than a ramp of the same slew predicts, in its delay and in its output transition, so tables from straight ramps time whole paths fast. Every combinational arc deck therefore runs each point twice in one ngspice process, and `sard run` writes two libraries from the same netlists, side states and axes.

| library | input of every bench | used by |
|---|---|---|
| `sard_CORNER.lib`, `sard_CORNER_conditional.lib` | the driver waveform, named by `normalized_driver_waveform` (`sard_rise`, `sard_fall`) and by `driver_waveform_rise` and `driver_waveform_fall` on every input pin | timing; the sign-off's arcs check, whose direct runs take the library's waveform; the wire stage check; the timed paths; POCV; `sard groups`; mapping |
| `sard_CORNER_ramp.lib`, `sard_CORNER_conditional_ramp.lib` | a straight ramp whose full swing takes `slew * derate / ((upper - lower) / 100)`, as the kit declares its own | the sign-off's reference check against the kit; AOCV, whose chain decks take straight ramps |

The driver waveform is the output edge of the extracted clkinv_8, driven by a ramp of 0.1224745 ns (the middle of the kit's slew index of that cell) into the capacitor that gives its output the same slew, found in eight passes. Each edge is read at 14 shares of its swing, from 0.5 % (its start) to 99.5 % (its end), the library's thresholds among them, and is scaled so that its time between the slew thresholds is the index slew. One shape of each edge serves every slew. A rising input takes the rising output, and a falling input the falling one. In `make test` at commit 11d184d the loads were 121.7 fF (rising output) and 126.2 fF (falling), and the edges end 3.26 and 3.09 slews after they start, where a ramp ends after 1.67.

Side states are screened on the delays of both sources, so both libraries take the same states. The ramp library's tables are those that the library had before the driver waveform, to the last printed digit, so its kit median is unchanged and the stored AOCV Monte Carlo stays valid. The ramp library is no timing model: the first two timed paths below come to -10.2 to -11.7 % on it. The product library's sign-off configurations set `unlike_kit`, because its tables are not comparable with the kit's. The benches of flip-flops and three-state outputs take straight ramps only, so ebufn_2 and sdfxtp_1, when built with `--with-left-out`, go into the ramp library alone. The grid refinement judges ramp tables only. Every OpenSTA script keeps OpenSTA's default delay calculator.

### Early delays and conditional groups

A timing group without `when` holds the slowest side state of its pin, which serves a late analysis and is optimistic for an early one, because a hold check then reads the slowest state's delay. An early analysis needs the conditional groups, which the committed conditional Liberty holds for A1 of a221oi_2 only. So `sard run` writes, beside each library, a conditional Liberty (`build/lib/CORNER/sard_CORNER_conditional.lib`, and `sard_CORNER_conditional_ramp.lib` beside the ramp library). It holds every cell that has a pin with more than one sensitising side state, whole, and after the unconditional groups of such a pin it writes one group for each of the pin's states, with `when` (`A2&!B1&!B2&!C1`) and `sdf_cond` (`A2==1'b1 & B1==1'b0 & B2==1'b0 & C1==1'b0`, the form of the kit's I/O libraries). A conditional group needs the full grid of its state, not the five screening points, so every state of such a pin runs the full grid, and the unconditional groups of that pin are then the slowest over all of its states, in both libraries. A three-state output gets no conditional group.

Before the conditional library is written, each cell's groups are held to its function and to each other. The `when` of a group must allow at least one side state and must not depend on the pin itself, and every state it allows must let the pin switch the output in the group's sense. Each delay of an unconditional group must be the largest of its conditional groups at that point, with the transition of the state that gives it. A cell that fails either stops the run.

Each library holds only unconditional groups, and the ramp library is judged against the kit. The kit ships no conditional groups, so both configurations of the conditional Liberty set the sign-off's `unlike_kit` on their corner with that reason, and its reference check compares no table with the kit. Its arcs check still simulates every group, each conditional group in its own state and each unconditional group over the states it covers. CI builds the conditional groups of one pin, a221oi_2 A1 with its three states, and signs them off with `signoff/conditional_sample.toml`. `make run` builds them for every pin with more than one sensitising state (21 states of a221oi_2, 6 of mux2i_1, 18 of fa_1) and signs them off with `signoff/conditional.toml`. The committed `lib/sard_tt_025C_1v80_conditional.lib` and `lib/sard_tt_025C_1v80_conditional_ramp.lib` are CI's, and CI's sign-off compares them with the ones just built, as it does the other libraries.

OpenSTA 3.1 reads both kinds of group together. The unit test `opensta_takes_conditional_groups_by_case_analysis` writes a made-up cell with the function of a221oi_2 whose A1 groups lie apart (its three states at 0.1, 0.3 and 0.2 ns, the unconditional group at 0.5 ns) and times A1 to Y on a one-cell netlist:

| case analysis on the side inputs | late (max) delay | early (min) delay |
|---|---|---|
| none | the greatest of all groups, the unconditional one | the least of all groups, the fastest state |
| every side input, naming one state | that state's group | that state's group |
| some side inputs | the unconditional group | the least of the groups whose `when` the case still allows |

A group whose `when` the case makes false drops out, and the unconditional group drops out only once a `when` is true. With our unconditional groups at the largest of their states, a late analysis therefore reads the same delay from either library until every side input is set, and an early analysis reads the fastest state that the case analysis leaves open. Under partial case analysis the early delay is thus not the unconditional group's, as the design review had expected, but that of the fastest state still allowed.

`sard groups` times one pin of each written library in OpenSTA on a one-cell netlist without case analysis, and holds the least and greatest delay of each output edge to our own lookup of the pin's groups at a point between grid values of both axes, within 0.01 ps. Any warning of OpenSTA fails it. `make test` runs it on a221oi_2 A1 in both libraries of the sample, and `make run` on mux2i_1 S and fa_1 B to SUM.

In the `make run` of commit 5fd8fc2 and the `make test` sample, `sard groups` gave these delays at its point of each pin, and OpenSTA agreed with our lookup within 0.01 ps with no warning. A single group of the slowest state, as the Liberty held before, gives the greatest delay for both the early and the late analysis.

| pin | library | groups | point (ns, fF) | output rising, least to greatest (ns) | output falling, least to greatest (ns) |
|---|---|---|---|---|---|
| mux2i_1 S to Y | nominal | 2 | 0.0878, 4.22 | 0.2009 to 0.2039 | 0.0868 to 0.1490 |
| mux2i_1 S to Y | conditional | 4 | 0.0878, 4.22 | 0.2009 to 0.2039 | 0.0868 to 0.1490 |
| fa_1 B to SUM | nominal | 2 | 0.0878, 6.11 | 0.2088 to 0.5964 | 0.4530 to 0.5148 |
| fa_1 B to SUM | conditional | 6 | 0.0878, 6.11 | 0.1780 to 0.5964 | 0.3549 to 0.5148 |
| a221oi_2 A1 to Y | nominal | 1 | 0.2024, 11.80 | 0.3953 | 0.1372 |
| a221oi_2 A1 to Y | conditional | 4 | 0.2024, 11.80 | 0.3271 to 0.3953 | 0.1336 to 0.1372 |

Running every state on the full grid costs jobs. CI's `sard run --sample` ran 35 jobs at 1aa30bb, one more than the 34 of 54efe50: A1 of a221oi_2 runs its three states, where screening had chosen two, and all three decks were simulated anew because each now holds both input edges. In `make run` a221oi_2 took 44 jobs instead of 30 and fa_1 38 instead of 31, and mux2i_1 stayed at 14.

Sigma for the conditional groups is not built. The POCV Liberty covers the nominal groups, because OpenSTA in POCV mode takes the largest mean plus 3 sigma over every group of an arc (row `item4:pocv:conditional-groups` of `signoff/pending`).

### Three-state outputs

The three-state condition comes from our own cell table (`three_state = { Z = "TE_B" }` for ebufn_2), because a DC truth table cannot tell a floating output from a level. The function of Z is read from the vectors with the driver on, and the arcs are written as Liberty names them.

| arc | bench | timed |
|---|---|---|
| A to Z, `combinational` | TE_B held low | 50 % of A to 50 % of Z |
| TE_B to Z, `three_state_enable` | A held, Z starting at the other rail (`.ic`) | 50 % of TE_B to 50 % of Z |
| TE_B to Z, `three_state_disable` | A held, Z held at mid-rail by a voltage source | 50 % of TE_B to the source current falling to 10 % of its enabled value |

A pull resistor would time its own RC, and a driven Z already sits more than 10 % from the rail, so the disable arc is timed by the driver current. Its `cell_rise` is the low output turning off (0 to Z) and its `cell_fall` the high one (1 to Z), and the source holds Z, so the table is the same at every load. Its transition is the time the current takes to fall between the slew thresholds of its enabled value. The sign-off does not simulate disable arcs, so each characterisation also runs one point (smallest slew, smallest load) on a second bench, in which a 500 ohm pull to mid-rail is switched in before TE_B moves and the current out of Z is timed to 10 %. The two must agree within 10 % or 2 ps, which catches a factor of 2 in either bench (ebufn_2 in `make three-state`: 42.67 and 45.26 ps for 0 to Z, 53.50 and 56.08 ps for 1 to Z). Both benches time the same side state, so they cannot tell the edges apart. The unit test `disable_tables_put_each_level_on_its_edge` does, with a made-up driver that sinks and sources and turns off at different voltages of TE_B, whose tables must match its formula on each edge.

OpenSTA adds a three-state driver's own pin capacitance to the load of its net, so a table entry at load index L is run with `L - C(Z)` on the bench. C(Z) is the driver-off capacitance of Z, measured like an input's with TE_B high, the largest over the states of A (ebufn_2: 5.13 fF rising, 4.80 fF falling, 4.96 fF written). A and Z capacitances are measured with TE_B high. The kit's index for ebufn_2 is its external loads plus its own 2.7537 fF of Z, so our index is those external loads plus our C(Z). We take the kit's figure from its Liberty, which rounds it to 0.002754 pF, so our first external load is 0.4997 fF instead of 0.5 fF. The driver-off capacitances get the same constant-current check as the inputs, in the first state of A (ebufn_2 in `make three-state`: Z with A low 4.37 and 4.35 fF rising, 4.68 and 4.75 fF falling, A 1.85 and 1.87 fF rising, 1.70 and 1.71 fF falling). Our C(Z) is 80 % above the kit's, and at one index our external load is then 2.2 fF below the kit's. ebufn_2 misses the kit median at 12.52 % and is left out. The same bench on the kit's plain SPICE netlist, whose devices carry no drain or source areas and so no junction capacitance, gives 2.96 fF rising and 2.83 fF falling, 2.89 fF written, 5 % above the kit's figure (`sard extract ebufn_2 --variant kit-plain` and `sard char ebufn_2 --with-left-out` in a build folder of their own, at commit 0af599a). The difference is the junction capacitance of Z and of the nodes behind its output transistors, and the 0.77 fF of wiring on Z, that the extraction adds.

The sign-off's arcs check loads a three-state output with the whole load index, so it cannot judge tables built for OpenSTA's load (row `item1:arcs-class:three-state` of `signoff/pending`).

### Flip-flops

The state of sdfxtp_1 comes from our own cell table (`[ff]` in `cells/sdfxtp_1.toml`: state `IQ`, clocked on CLK, next state `(D&!SCE)|(SCD&SCE)`, Q following `IQ`). A capture bench clocks in every data vector in turn, and the level of Q after each edge must match the next state, or the characterisation stops. Every bench first clocks in the other level with a loading edge and then changes the data well away from both edges.

| table | bench | timed |
|---|---|---|
| CLK to Q, `rising_edge` | each data vector after a loading vector that stores the other level, screened at five points like a combinational arc | 50 % of CLK to 50 % of Q |
| `setup_rising`, `hold_rising` of D, SCD and SCE | each side state in which the pin sets the next state, rise and fall of the pin, from the kit's 3 by 3 axes of clock and data transition | bisection on the data arrival |
| `min_pulse_width` of CLK | a high and a low pulse clocking in a change of D, both edges of Q, from the kit's three clock transitions | bisection on the pulse width |

A setup or hold point passes when Q ends at the clocked level and its delay from CLK is at most 10 % above its delay with the data a whole window away. The window is 1 ns plus both ramps on either side of the clock edge, its passing end must pass and its other end must fail, and 12 bisection steps narrow it to 0.5 ps at the smallest slews and 2.9 ps at the largest. Q is loaded with the first load of its index. The largest time step of a bisection run is 1/400 of the run. The pulse width is found the same way on the flat top of the pulse, and where a pulse with a 1 ps top already works the width is that pulse's, one ramp wide, which the kit's tables also give at the larger slews. Each table holds the largest value over side states and both Q edges. The Liberty comment of the written library states the criterion.

A point whose neighbours are already known (a probe of the refinement, or a point added to its axes) starts instead from a 40 ps window about the value interpolated from them. The window is doubled towards the side on which the answer lies until its passing end passes and its other end fails, at most 8 times, which reaches the whole window from any guess on the kit's axes, and a search that has not bracketed its answer by then fails. It is then bisected to the resolution of the whole window. Both searches are one control-language template (`templates/spice/window_search.sp`), and a point whose answer lies within 20 ps of its guess costs 10 transients at the smallest slews and 7 at the largest, its reference included, against 14. The unit tests run that template in ngspice. With a made-up judge on a bench without transistors, an answer inside the window, just outside it on either side, a window whose both ends pass and which widens to its floor or to its limit, and the whole window all behave as above. On the sdfxtp_1 extracted in the test, the hold of SCE rising (the worst table) searched from guesses 30 ps off lands within the whole window's resolution of its result: -136.54 against -136.23 ps at the smallest slews (resolution 0.50 ps, 11 judged runs instead of 13), and -143.12 against -140.62 ps at the largest (resolution 2.93 ps, 7 instead of 13), in the test `search_from_a_guess_on_sdfxtp_1_matches_the_whole_window` at commit 5445a06.

The sign-off compares constraints only roughly (the cell must work at the table's value and be disturbed 30 % short of it). So each characterisation sweeps the arrival of D in 1 ps steps around the bisection's setup and hold for D rising at the smallest slews, reads the 10 % push-out from the sweep, and the two must agree within 2 ps. The unit test `opensta_reads_setup_by_clock_then_data_transition` shows that OpenSTA reads our constraint tables by clock transition and then data transition, on a made-up table whose corners all differ.

### Grid refinement

`make refine` runs the refinement pass over every cell that is not left out. Each table is judged against direct runs at the centre of every table cell and at the middle of every cell edge, along each axis. Where a centre is further than 5 % and 2 ps from the bilinear interpolation of its cell, as OpenSTA reads the table, a point is added in the middle of the interval whose edge midpoints miss more, or of both intervals where both miss. The axes of one cell are shared by its delay and transition tables. An output whose tables in the kit have a load axis of their own keeps that axis (SUM and COUT of fa_1, `output_loads` in `cells/fa_1.toml`), its tables are judged and refined on their own as a cell of that one output, and the slew splits of every output go into the one slew axis of the cell. For sdfxtp_1 the constraint tables share axes of their own, as do the two pulse widths, which are judged along their one axis. The delay and transition axes gain points in at most three passes, and the constraint and pulse axes of a flip-flop in at most five. The axes of the last pass are judged once more and, where no centre misses, written to `cells/CELL.toml`, which `sard run` and CI read. A refined axis must hold every point of the kit's. `doc/reports/refinement.md` gives each pass, and `make refine` writes the passes of sdfxtp_1 to `doc/reports/refinement_sdfxtp_1.md`.

A midpoint is computed the same way in every pass, so every point of a refined grid is a centre or an edge midpoint that the pass before it ran. A flip-flop's pass therefore takes over every constraint point that an earlier pass ran and searches only the new probes, each from the value that its table interpolates there (see Flip-flops). The side states of the constraint tables and pulse widths are screened on the first pass, and later passes run only the states that set a table at one of its points. A pulse-width interval in which a pulse one ramp wide starts to work (the width leaves its flat top there and bends) gains that clock slew instead of its middle, found by 8 bisection steps on the clock slew with the shortest pulse. `sard char` on refined axes searches the kit's points of a flip-flop over the whole window first and starts the others from their tables, which no run has used yet, because sdfxtp_1 has no refined axes.

On the kit's axes, clkinv_8 and a221oi_2 miss at 12 and 6 centres (worst -7.70 % and -9.98 %), and one pass takes them to 9 by 9 and 8 by 8 points, where none misses. mux2i_1 and fa_1 pass on the kit's axes with S of mux2i_1 and every input of SUM written as two groups (worst -4.83 % and -2.86 %), and fa_1 keeps the kit's loads of each output, to 0.156565 pF for COUT and 0.15565 pF for SUM. These figures come from the first command of `make refine` at 4100fb3 (`sard --build build/refine refine --from-kit`, which `doc/reports/refinement.md` names), run in 18 min on 4 jobs of cores 2 to 7 with the decks of clkinv_8 and a221oi_2 in its cache from an earlier attempt. The clock-to-output tables of sdfxtp_1 pass on the kit's axes (worst -1.69 %), but its constraint tables do not. The passes of sdfxtp_1 below come from two runs of `sard --build build/refine refine sdfxtp_1 --from-kit --with-left-out`, both with the decks of commit 5445a06, and the committed report was written from their cache at commit 84cad09 with `--passes 3`.

| pass | constraint grid | centres missing | worst centre | pulse points | pulse centres missing |
|---|---|---|---|---|---|
| 1 | 3 by 3 | 15 of 48 | SCE hold rising, rise, cell (1, 0), -105.0 ps direct, -81.2 ps interpolated, -22.7 % | 3 | 2 of 4, +25.5 % |
| 2 | 5 by 5 | 9 of 192 | SCE hold rising, rise, cell (3, 0), -67.8 and -59.0 ps, -13.0 % | 5 | 0 of 8, worst +2.8 % |
| 3 | 8 by 6 | 6 of 420 | SCD hold rising, fall, cell (5, 0), -56.9 and -51.9 ps, -8.8 % | 5 | 0 of 8 |
| 4 | 11 by 8 | 16 of 840 | SCE hold rising, fall, cell (9, 2), -32.1 and -35.9 ps, +11.7 % | 5 | 0 of 8 |

The bends of the pulse widths lie at clock transitions of 0.0999 ns (high pulse) and 0.1765 ns (low pulse), and with them the pulse widths pass. The constraint tables do not. At pass 4, 13 of the 16 misses sit at clock transitions of 0.75 ns and above, off by 2.2 to 3.8 ps, which is the time-step error of the constraint runs. Their largest time step is 1/400 of the run, 22 to 30 ps at those slews and small data transitions. The other three are D hold rising fall in cell (3, 0), off by 2.5 ps, and SCE hold rising rise in cells (3, 6) and (5, 4), off by 11.3 and 7.4 ps at data transitions of 0.5 ns and above, where the runs and their time steps are longer still. These three were not run again. One of those cells (D setup rising, rise, cell (8, 0), clock 1.25 to 1.375 ns, data 0.01 to 0.07125 ns) was run again at its corners and centre over the whole window, in a copy of the code at 7a64e66 whose largest time step and bisection steps were set by hand. That copy is not committed.

| largest time step | bisection steps | corners ps | centre ps | interpolated ps | centre error ps | ngspice time of the two side states |
|---|---|---|---|---|---|---|
| 1/400 of the run | 12 | 37.84, 60.98, 42.00, 58.28 | 47.68 | 49.78 | -2.09 | 108 s |
| 1/4000 of the run | 12 | 39.36, 60.98, 40.39, 61.61 | 50.86 | 50.58 | +0.28 | 400 s |
| 1/4000 of the run | 16 | 39.07, 59.90, 39.88, 60.68 | 49.97 | 49.88 | +0.09 | 453 s |

So the constraint values at large clock transitions move by up to 3.3 ps with the time step, more than the 2 ps that the bound allows, and further passes would split intervals on that error. The fifth pass was started and stopped, and sdfxtp_1 stays out of the Liberty, listed with the figures of pass 4. A smaller time step for the constraint runs costs about 3.7 times the ngspice time at these slews, and a refinement with it has not been run.

The table below compares the transients of the constraint and pulse searches of each pass, counted by the runs, with those of the whole-window bisection at every point and side state, which are counted from the decks (14 transients a point) because that bisection was not run beyond pass 2. The times are ngspice times of each pass without a cache. The earlier ones come from a run whose decks were those of commit 87b728e, on 8 cores. The later ones come from the two runs above, on a machine that other jobs loaded (the first run had 6 workers on cores 2 to 7, which another refinement of 6 workers and our builds shared, and the second 8 workers at a load average of 11 to 17), so they are not comparable with the earlier times, and the transient counts are.

| pass | transients before | transients after | time before | time after |
|---|---|---|---|---|
| 1 | 8,680 | 6,319 | 6 min | 26.5 min (first run) |
| 2 | 27,608 | 8,498 | 16 min | 20.5 min (first run) |
| 3 | 55,440, constraints only | 12,672 | not run | 31.0 min (second run) |
| 4 | 105,840, constraints only | 22,918 | not run | 52.6 min (second run) |

### Model cards

`sard cards` reads section `tt` of the kit's combined library with our own nom parser: `.lib` and `.endl` sections, `.include`, `.param` in the global, section and subcircuit scopes, `.subckt`, `.model` over continuation lines, and the `*`, `;` and ` $` comment forms. A value runs to the next `name =`, because the kit writes some as a braced part with an unbraced tail. Values are evaluated on demand, so a parameter may use one defined after it, and an expression that does not evaluate is an error naming its file and line. The evaluator takes SPICE suffixes, braces and quotes, `+ - * / ** ^`, `sqrt`, `exp`, `log`, `ln`, `log10`, `pow`, `pwr`, `min`, `max`, `abs`, `tanh`, `floor`, `cosh`, and `agauss`, `gauss`, `aunif` and `unif` at their mean. Each MOS card is reported with its level, version and bin, and with `vth0`, `u0`, `toxe`, `lint`, `wint`, `cgso`, `cgdo`, `cjs`, `tnom`, `kt1`, `kt2`, `ute` and `at` under their BSIM4 names, each given, a default or computed (`build/reports/cards.md`, summary in `doc/reports/cards.md`). BSIM3v3 names are mapped to BSIM4 ones (`tox` to `toxe`, `nch` to `ndep`, `cj` to `cjs`, and `cgs1` and `cgd1` to `cgsl` and `cgdl`). The default rules are those of Appendix A.10 of the BSIM3v3 Manual for level 8 and 49 cards, and BSIM4's as ngspice 45 applies them for level 54. Every card in `tests/cases/cards/` omits the value one rule computes and is held to a hand calculation and to ngspice within 0.1 %. ngspice prints the model default for an omitted `vth0`, so there the operating-point `vth` of a 10 um by 10 um device on a card with the other threshold terms zeroed is the referee. At level 49, ngspice does not clamp `cgso` and `cgdo` at zero as notes nc-1 and nc-2 do, and that card is a listed miss.

The kit's cards give every reported value. CI instantiates every card of `nfet_01v8`, `pfet_01v8_hvt` and `special_nfet_01v8`, the devices of the six cells, inside its bin in one ngspice deck, and each value that `showmod` prints must agree with the reader within 0.1 %. The same deck holds every device size of the CI cells' netlists, and each must take the card that the reader's bin rule picks. Measured in ngspice 45 with `ngbehavior=hsa`, a bin holds a size when min <= size < max, compared in single precision with no other tolerance, and the last listed bin that holds it wins. One card of section `tt`, of the vpp capacitor, uses a parameter the section does not define, and it is listed with that error.

`sard cards --mismatch CELLS` reads section `tt_mm` and writes, for every device of the cells' netlists, the sigma of `vth0` (the kit's `delvto` with the normal variate of its AGAUSS at 1 less the same at 0, which keeps the kit's geometry factors) and of `toxe` (`sw_mm_tox_lv / sqrt(l w mult)`), to `build/reports/mismatch.md`. For a 0.65 by 0.15 um `nfet_01v8` the `vth0` sigma is 32.19 mV, a hand calculation in the unit test `kit_nfet_vth0_sigma_by_hand`.

### Wires

`sard wires` builds the wires of `wires/wires.toml` (met1 and met2, 50 to 2000 um for the fit, and 75, 350 and 1500 um held back, driven by clkinv_8 into a clkinv_8, and one held-back met1 wire of 350 um driven by a221oi_2 from A1 in the side state that its Liberty table holds for Y rising (A2 and B1 high, B2 and C1 low)). A Magic template (`templates/magic/wire.tcl`) places both cells from the kit's GDS, paints a straight minimum-width run from the driver's Y to the receiver's A with the via stacks the pins need, flattens the cells without their labels, and extracts the layout with coupling and `extresist` under the cells' resistance rule. A wire fails when the driver's output and the receiver's input are not one net. Magic returns the run as one resistor, and every resistor longer than 10 um is split into equal sections sharing its capacitance (20 at least on a held-back wire), which is the full RC that the SPEF and every check use. Coupling to the rails is written as capacitance to ground in the SPEF, because the rails are no nets of the timing netlist, and coupling to signal nets stays coupling.

OpenSTA reads each held-back wire's SPEF with the product library and a Verilog netlist of the two cells, with no warning, and times the stage from the driver's input to the receiver pin from an input slew of 0.1 ns. ngspice drives the same ladder with the driver's extracted transistor netlist into the receiver's, from the input edges that the Liberty names for the driver's input pin at that slew, which are its driver waveform. The two stage delays must agree within 10 %, the bound of a whole timed path, for both edges. The wire delay alone, from the driver's output pin, is reported beside it without a bound: OpenSTA puts the driver pin's 50 % point on a modelled waveform, and on met2 1500 um it gives 98.1 and 100.5 ps where the transistors give 103.4 and 115.0 ps (falling and rising wire, `make check-wires` after the full `sard run` at commit 8319471, `doc/reports/wires.md`), while the stages of the held-back wires agree within 5 %. A SPEF in kilohms under an ohm header (`tests/faults/spef_kilohm.patch`, a `[[fault]]` of `signoff/sample.toml`) halves the stage delay of the 1500 um wires and fails the check. As a second reference, the longest held-back ladder (met2 1500 um) driven by a step into 2 fF is held to the distributed line, 0.377 R C + 0.693 R Cload, within 5 %.

Each ladder is reduced by nodal analysis, with coupling to ground, to the Elmore delay of every node and the first three moments of its driving-point admittance. Nodal analysis is used instead of a tree walk because the receiver's two via stacks form a parallel path. A straight line in length, with its intercept, is fitted by least squares to the uniform line with the same first two moments (C = y1, R = -3 y2 / y1^2) over the wires of the fit for each layer (0.8932 ohm/um and 0.0854 fF/um on met1, 0.8933 ohm/um and 0.0786 fF/um on met2). The pi of a held-back length is the moment-matched pi of the fitted line (C2 = y2^2 / y3, C1 = y1 - C2, R = -y3^2 / y2^3). No tool reads these pi models, so ngspice plays them back. The driver's transistor netlist drives the pi and the wire's own ladder at the smallest, middle and largest input slew of its index, the three slews in one deck for each model, and the delay and slew at its output must agree within 5 % or 2 ps. This is an accuracy gate, and a miss fails the run. A copy that drops the far half of each fit ladder before its moments are taken (`tests/faults/ladder_far_half.patch`) fails it on the 1500 um wires. `doc/reports/wires.md` gives every wire of the table with the run that wrote it.

CI builds only what its checks need (`sard wires --sample`): the held-back wires that `wires/wires.toml` marks `sample` (met1 and met2 at 1500 um, met2 at 75 um, and the a221oi_2 wire) and the fit wires of their layers. `make run` builds every wire of the table. Every extraction keeps the wire's network in `build/wires/NAME/network.json`, and every run reads it back from there, so a later run with `--stored` writes the same decks without running Magic. The sign-off runs each `[[fault]]` in a copy of the project that carries the clean `build/`, so each fault's command remakes everything from the first file its patch changes down to the narrowest check that catches it. `make check-wire-pi` reduces and fits the kept fit ladders again and checks the 1500 um pis, and `make check-wire-spef` writes the 1500 um SPEF again and times its stage in OpenSTA, each in seconds when the jobs of the clean build are cached.

### Timed paths

`sard paths` times whole paths in OpenSTA on the product library and in ngspice, and holds each path end to the bound of a timed path, 10 % of ngspice's arrival, for both start edges. CI fails when a path misses. OpenSTA also times every path on the kit's own library of the corner, `sky130_fd_sc_hd__tt_025C_1v80.lib`, against the same ngspice runs, and the report gives its figures beside ours without a bound. A class of paths on which the kit's library itself missed 10 % would have that as the measured reason for a wider bound of its own. The kit's library is within 10 % on every path of the table, so every path keeps the bound of 10 %. The paths are listed in `tests/cases/paths/paths.toml`. Each starts at a port driven with its own slew (0.1, 0.5 or 1.5 ns) into a pre-driver of the path's cell, whose output goes straight to stage 1. Stage k drives a uniform ladder of the fitted met1 line (the line of `sard wires`, built from the fit wires of the last wire build), or no wire, to stage k + 1 and to the side receivers at its far end, each side receiver loaded with its own capacitor. The last stage drives a cell loaded with 0.5 fF, whose output is the path end. Every side receiver sits on the far end of a ladder through 1 mohm, so that each pin has a SPEF node of its own. The other inputs of a cell are tied to the rails in the path's side state, and OpenSTA sees them tied to constants.

OpenSTA reads a Verilog netlist and a SPEF of the same ladders and reports every pin of the path. ngspice runs the extracted cells with a largest time step of 4 ps, from the input edges that the Liberty names for the pre-driver's input. Each start edge runs in a transient of its own from the operating point before it, as every bench of the tables does, so no internal node of a cell starts with the charge that the other edge left. In a copy of commit 31cf336 with a step of 2 ps (not committed), no path end of its nine paths moved by more than 0.05 %, and in a copy of commit ef264c0 with a step of 2 ps (not committed), the ends of `fanout4_met1_500` and `fanout4_met1_700` moved by at most 0.005 %. Measured by `make paths-report` at commit 8319471 (`doc/reports/paths.md`):

| path | cell | stages | port slew | wire | side receivers | rising start | falling start | kit's library, rising start | kit's library, falling start |
|---|---|---|---|---|---|---|---|---|---|
| `fanout4_met1_100` | clkinv_8 | 16 | 0.1 ns | met1 100 um (116.4 ohm, 13.33 fF), 20 sections | three clkinv_8, each driving 5 fF | -5.67 % | -6.11 % | -4.38 % | -4.91 % |
| `fanout4_met1_500` | clkinv_8 | 16 | 0.1 ns | met1 500 um (473.7 ohm, 47.50 fF), 51 sections | three clkinv_8, each driving 5 fF | -9.20 % | -9.65 % | -8.83 % | -9.36 % |
| `fanout4_met1_700` | clkinv_8 | 16 | 0.1 ns | met1 700 um (652.4 ohm, 64.59 fF), 71 sections | three clkinv_8, each driving 5 fF | -8.97 % | -9.42 % | -8.66 % | -9.18 % |
| `chain_met1_500` | clkinv_8 | 24 | 0.1 ns | met1 500 um (473.7 ohm, 47.50 fF), 51 sections | none | -2.09 % | -2.13 % | -1.82 % | -1.94 % |
| `chain_fanout1` | clkinv_8 | 20 | 0.1 ns | none | none | +1.00 % | +0.99 % | +3.83 % | +3.71 % |
| `fanout4_no_wire` | clkinv_8 | 20 | 0.1 ns | none | three clkinv_8, each driving 5 fF | -3.77 % | -4.14 % | -1.46 % | -1.91 % |
| `a221oi_2_chain` | a221oi_2, A1 to Y, A2 and B1 high | 12 | 0.1 ns | none | none | +0.03 % | +0.29 % | -5.89 % | -5.12 % |
| `chain2_from_1500ps` | clkinv_8 | 2 | 1.5 ns | none | none | +1.54 % | -0.07 % | +7.20 % | +5.48 % |
| `chain8_from_500ps` | clkinv_8 | 8 | 0.5 ns | none | none | +2.02 % | +1.54 % | +5.24 % | +4.87 % |
| `chain8_from_1500ps` | clkinv_8 | 8 | 1.5 ns | none | none | +1.40 % | +0.41 % | +5.64 % | +4.92 % |
| `fanout4_chain8_from_1500ps` | clkinv_8 | 8 | 1.5 ns | none | three clkinv_8, each driving 5 fF | -0.89 % | -1.55 % | +1.47 % | +1.22 % |
| `fanout4_chain2_from_1500ps` | clkinv_8 | 2 | 1.5 ns | none | three clkinv_8, each driving 5 fF | +4.59 % | +1.44 % | +8.03 % | +5.50 % |
| `fanout4_chain2_20ff_from_1500ps` | clkinv_8 | 2 | 1.5 ns | none | three clkinv_8, each driving 20 fF | +5.28 % | +2.07 % | +8.74 % | +6.15 % |

Stage by stage, over the stages after the first, OpenSTA is fast on the stages with a rising output and a fanout of four: 8.2 to 10.4 % in the chains without wire of eight stages or more (0.4 and 2.9 % on the one such stage of the two-stage paths), 11.6 and 11.9 % on 100 um of met1, and 14.1 to 14.9 % on 500 and 700 um. On the other stages with a rising output it is between 4.0 % fast and 6.9 % slow. On the stages with a falling output it is 3.8 to 4.2 % fast on 500 and 700 um of met1 with a fanout of four, within 0.4 % on 100 um of met1 and on the 500 um chain, 2.8 to 6.0 % slow in the chains without wire of eight stages or more, and 10.6 to 13.5 % slow on the one falling-output stage of the two-stage paths from a 1.5 ns port. The first stage after the pre-driver errs up to +15.7 %, from a falling start edge after a 1.5 ns port. A pin whose charge arrives late cannot be one capacitance for both its driver's delay and its driver's transition, nor for both a pin behind a long wire and one driven directly.

### POCV

`sard pocv CELLS` gives each timing group of a cell of the product library a sigma for `cell_rise`, `cell_fall`, `rise_transition` and `fall_transition`, every bench driven by that library's driver waveform: the root sum of squares over the cell's devices of the change over plus and minus one standard deviation of `vth0` and of `toxe`, halved. The standard deviations are those of `sard cards --mismatch` (the kit's `delvto` at a variate of 1 less at 0, and `sw_mm_tox_lv / sqrt(l w mult)`, which the kit defines and its 1.8 V models leave commented out). A threshold is moved with `alter` on the device's `delvto` and an oxide with `altermod` on its `toxe`. ngspice expands each device subcircuit of the kit with its own copy of the card that its size takes, so `altermod` on one instance moves that device alone. One transient times both edges of the arc from a rising and then a falling input, and one deck holds every run of up to four points, each run writing only the parameters that differ from the run before it. Each deck also prints the `delvto` that ngspice loaded for every device, which must be the card reader's nominal shift (-14 mV for `pfet_01v8_hvt`). The decks use the KLU solver: on 21 transients of clkinv_8 at 1.18 ns, taken from a sensitivity deck and run by hand (not committed), it printed the same delays and transitions to seven digits as ngspice's default solver and took a quarter less time.

The Monte Carlo runs 200 samples of section tt_mm in blocks of 25 per ngspice process. Sample k is drawn with `setseed` 4001 + k and `mc_source`, which is the kit's own threshold draw, and each device's oxide is drawn from a SplitMix64 stream seeded with the same number (ngspice's `sgauss` gave another value each time it was asked after the same seed). Every sample measures all four compared points from its one draw and prints every device's drawn `delvto` and `toxe`. The paired sigma evaluates the sensitivity model on those same draws, so the ratio of the Monte Carlo sigma to it shows whether a difference is the model or the draw.

`sard pocv` takes every timing group of the product library, split unate groups included. Where several side states sensitise a group, its nominal table holds at each point the slowest of them, so each sigma entry is taken from the state whose delay of that output edge is the greatest there in the conditional Liberty, and each compared point is simulated in that state. The Monte Carlo holds one deck for each input and side state, and every transient that any group needs in that state runs on each draw, so the arcs of one cell and state share their samples. Other outputs in such a deck carry no load, as in the nominal benches.

The sigma tables start as 4 by 4 points in equal ratios over the span of the delay table. The sensitivity sigma must be within 10 % or 0.5 ps of the Monte Carlo sigma at the smallest, the middle and the largest point, at one point between grid values, and at every point that `tests/cases/pocv/points.toml` lists for the group, each read through the table. The point between is the middle of the last interval of both axes for the first group of a cell, of the first interval for the second, and so on alternately. Where it misses, two points are added to each axis at a third and two thirds of the interval around it, never on it, and it is compared again, at most twice. Then every table is read at the centre of each cell of its grid and held to a direct sensitivity run there, within the same bound. Where a centre misses, the midpoints of the cell's four edges are run as well; the cell's slew interval is split at its middle where a table read at an edge across it misses, its load interval where an edge across that misses, and both where no edge misses. This is done at most three times, and a centre that still misses leaves the cell out like any other miss. The largest time step of every run is 1/500 of the run or 1/20 of the point's smaller nominal output transition, whichever is less: a sensitivity sigma is the root sum of squares of four small differences between runs for each device (80 for clkinv_8), and a step that is coarse against the measured edge, as at a slow input edge into a small load, puts its error into each of them. A common-shift check holds the sum of the per-device swings of each delay to the swing of every device moved together within 5 %, over the device type that drives the edge (PMOS on `cell_rise`, NMOS on `cell_fall`), because at slow input edges the two types cancel. A copy that gives only NMOS devices a `toxe` sensitivity (`tests/faults/tox_nmos_only.patch`, a `[[fault]]` of `signoff/pocv_sample.toml`) fails it.

The POCV Liberty, `build/lib/CORNER/sard_CORNER_pocv.lib`, is the product library's text with only the cells whose every timing group is accepted, each group carrying `ocv_sigma_cell_rise`, `ocv_sigma_cell_fall`, `ocv_sigma_rise_transition` and `ocv_sigma_fall_transition` with `sigma_type : "early_and_late"` and its own sigma index, and each distinct index of a cell having a template. The file is checked to hold a sigma table beside every delay and transition table, and every cell of the run is in it or listed in `signoff/pending` under `item4:pocv:cell:NAME`. A cell that misses without that row, or passes with it, fails the run. OpenSTA then reads the file with no warning and times two of the cell in a row in POCV mode for every group that is the only one of its pin (a split pin gives OpenSTA two arcs) (`sta::set_pocv_mode normal`; `set sta_pocv_mode normal` crashes OpenSTA 3.1 at the next report). Each stage's sigma must be our table read at the stage's nominal slew and load within 1 %, and the path sigma the root sum of squares of the stages. In POCV mode the slew that OpenSTA prints carries its own 3 sigma. The committed `lib/sard_tt_025C_1v80_pocv.lib` is CI's, written on the sample's product library, and CI's sign-off compares it with the one just built.

In the library run that `doc/reports/pocv.md` gives (`sard pocv clkinv_8 a221oi_2 mux2i_1` on the product library of `sard run`, at commit 31cf336), clkinv_8 and mux2i_1 are accepted and a221oi_2 is left out with its figures in `signoff/pending`. fa_1 was not in that run: a run of all four cells was stopped unfinished in fa_1, whose 9 groups of 28 devices take 121 runs a sigma point, so its row keeps the figures of the run at d07685d. Of 164 compared figures, 150 are within the bound, every centre of every table is within, and the Monte Carlo is 0.97 to 1.09 of the paired sigma, with a median of 1.00 in every arc class.
- a221oi_2 misses on 14 rising-output figures, 13 to 19 % above the Monte Carlo with paired ratios of 0.993 to 1.006. The fixed draw gives the PMOS pair of C1, through which every rising output passes, 0.946 and 0.873 of the model's threshold spread, so these misses are the draw and not the sensitivity model.
- mux2i_1 passes every comparison, centre and common shift. Its common-shift misses at the slowest input slew of 1.5 ns in the run at d07685d, and those of a221oi_2, are gone in this run.
- The grids grew to 8 by 8 points for A1, B1 and C1 of a221oi_2, each by the points around its point between, and to 7 by 8 for clkinv_8. The sensitivity runs at the compared points took 0.42 of the Monte Carlo's ngspice seconds at the same points, and the whole sensitivity tables 9.2 times the Monte Carlo.

### AOCV

`sard aocv` derives depth-based derates for clkinv_8, a221oi_2 and mux2i_1 driving the met2_200 wire of the wire table. A stage is the cell and the full RC ladder of the wire to the next stage, and the last stage drives a receiver of the same cell. The chain runs through one input of each cell (A of clkinv_8, A1 of a221oi_2, A0 of mux2i_1), and the other inputs are tied to the rails in the side state whose summed rise and fall delay of that input is the greatest at the chain's slew and load in the ramp library's conditional twin (A2=1, B1=1, B2=0, C1=0 for a221oi_2, and A1=1, S=0 for mux2i_1). The fit chain has 16 stages, tapped after stages 1, 2, 4, 8 and 16, and the check chain 12, tapped after every stage. A tap is the far end of the wire that stage N drives, so it sees the load of the last stage of a chain of depth N. Both chains sit in one deck, driven by one ramp of the middle slew of the cell's axis, and one transient of each sample times every tap from a rising and a falling input. The 200 samples are drawn as in POCV, with `setseed` 4001 + k, `mc_source` and an oxide for each device from the same seed, in blocks of 50, because a chain deck takes about 10 s to load. The deck uses the KLU solver, and the largest time step is half the nominal transition of one stage (about 24 ps for clkinv_8), which puts the nominal depth 16 delay 0.8 % late against a 2 ps step in the timing decks run while the chain deck was built, which are not committed.

OpenSTA times the same chains with the ramp library, whose benches take straight ramps like the chain decks, and a SPEF of the wire copies (coupling written as capacitance to ground, as the deck has it), and its depth 1 delay must be within 5 % of ngspice's nominal one, so a wrong SPEF or Liberty cannot hide inside a ratio. The mean is fitted as a line in depth and the variance as `sigma_N^2 = a N + b N^2` over the five fit depths. The late derate at depth N is `(mean + 3 sigma + 2.5 SE) / D_sta(N)` and the early one `(mean - 3 sigma - 2.5 SE) / D_sta(N)`, where SE is the standard error of mean plus 3 sigma from 200 samples and `D_sta(N)` OpenSTA's nominal delay of the same path. Each depth takes the worse of the two input edges, and then the least early and the greatest late derate of itself and every deeper depth, because the shortest-path rule below is safe only where a shallower depth is derated at least as far as a deeper one. Beyond 16 the value at 16 holds.

OpenSTA times a clkinv_8 stage inside the chain about 9 % faster than ngspice (stage 8: 58.2 against 67.6 ps with a falling input, 56.7 against 61.3 ps with a rising one, measured with hand-made benches that are not committed). Our tables are measured with linear input ramps, and inside the chain the input reaches 90 % of its swing 14 to 16 ps later than a ramp of the same 20-80 % slew, which adds 9 to 12 % to the cell delay at the same slew and load (design review row 50). Without the hold over depth the late derate would grow with depth, and with it the late derate of clkinv_8 is 1.116 at depths 1 to 15 (`doc/reports/aocv.md`).

The script (`build/aocv/CORNER/CELL/derates.tcl`), whose first line names the ramp library it holds for, derates each instance with `set_timing_derate -early` and `-late` `-cell_delay` on `get_cells`, and each net with `-net_delay` on `get_nets`, in separate commands, by the depth of the shortest path through it. `derates.csv` beside it holds the table, and is written only for a cell that passes its checks. OpenSTA then times the check chain with the script, and at depths 3 and 12 the late arrival must be at least ngspice's mean plus 3 sigma and at most 10 % above it, and the early arrival at most the mean less 3 sigma and at most 10 % below it. A copy that exchanges the early and late derates (`tests/faults/derate_columns_swapped.patch`, a `[[fault]]` of `signoff/sample.toml`) fails this check.

Two more cases run on clkinv_8:

- The tapped chain is the check chain with every stage output captured, so stage k lies on a path of depth k and the script derates it there. The script's figures are reported at all 12 endpoints. `sard aocv --paths` retimes each endpoint's worst path from OpenSTA's nominal report with the derate of that path's own depth, and is held to the bound at depths 3 and 12.
- The shared-instance netlist (`--shared`) is one clkinv_8 driving a 2-stage and a 16-stage path, each over its own copy of the wire, in a deck of its own with seeds from 5001. The script gives the shared instance depth 2, and both paths are held to the bound. The same netlist is also timed with the shared instance derated by its longest path.

A miss of a case stands in `signoff/pending` as a `case:aocv-` row with its figures, and a chain of a221oi_2 or mux2i_1 that misses is left out of the derates and listed as `item5:aocv:chain:CELL`. A miss of clkinv_8's own checks fails the run, as does a listed row whose case passes.

CI runs `sard aocv --paths --shared` on clkinv_8 at 25 C, but does not simulate the Monte Carlo of its two decks. It takes the eight Monte Carlo blocks from `tests/fixtures/aocv_results`, which `make aocv-results` stores after `make run` (design review row 52), and simulates the nominal run of each deck again, which must give its stored measurements within a relative 1e-9. A stored block is used only where the deck CI writes, the ngspice version and every file the deck includes hash to its key, as in the runner's cache, and a deck without a stored result fails the run. The fit, the derates, the scripts and every OpenSTA check run in CI on those results. `make run` runs all three cells and both cases, and `make aocv` writes `doc/reports/aocv.md` from them. The committed report was written at 7ca5107 from the cache of the decks that ran at 4f00bfe on cores 0 to 7 (2609 s for the three cells, with a build of `make run` whose wires were extracted again at that code), which 7ca5107 writes unchanged.

A deck holds every point of one arc, side state and input edge, so the model library is loaded once for many transients. Each point's stop time follows from the delay and transition of an earlier point of the same deck. Decks are cached in `build/cache/` by the SHA-256 of the deck, the ngspice version line and every file it includes. Decks name the project's files relative to the run folders `build/run/wNN/`, and the kit's model library by its absolute path, so a copy of the project at another root takes its jobs from the cache (unit test `copied_project_takes_its_jobs_from_the_cache`). A job passes only when ngspice exits 0, prints no error and prints every expected measurement as a finite number.

## CI times

Measured on this machine with `env -i HOME=$(mktemp -d) PATH=$PATH CI=true bash .ci/run` in a fresh clone, with an empty cargo cache. The CI cells run on their refined axes (9 by 9 points for clkinv_8, 8 by 8 for a221oi_2), and CI also checks the model cards against `showmod`.

| commit | what CI held | cores | whole `.ci/run` |
|---|---|---|---|
| 6553fae | the seven held-back wires, one fault | 8 | 296 s |
| 6553fae | the seven held-back wires, one fault | 2 (`taskset -c 0,1`) | 704 s |
| 54efe50 | the four sample wires and the fit wires, the pi check, two faults on kept networks | 2 (`taskset -c 0,1`) | 1006 s |
| 21350b6 | the same | 2 (`taskset -c 0,1`), with about twelve other ngspice and compiler processes on the other six cores | 1374 s |
| ab6a668 | the same, with the conditional groups of a221oi_2 A1, their sign-off and `sard groups` | 4 (`taskset -c 2-5`), with other jobs on the machine | 728 s |
| bd7dd83 | the same | 2 (`taskset -c 0,1`), with other jobs on the machine | 1162 s |
| b314c0f | the same, with the search from a guess of the flip-flop | 2 (`taskset -c 0,1`), with a cargo test of another tree on the other cores for part of it | 1214 s |
| 0d926de | the same, with the POCV of clkinv_8, its sign-off and its fault | 2 (`taskset -c 0,1`), nothing else running | 2359 s |
| 0d926de | the same | 8, nothing else running | 1090 s |
| dd3c89d | the same, with the POCV of every timing group in the code (CI still runs clkinv_8) | 8, with two helpers' builds and ngspice runs on the machine | 1449 s |
| 3659104 | the same, with the AOCV chains of clkinv_8, their bound check and their fault | 8, nothing else running | 1938 s |
| 3659104 | the same | 2 (`taskset -c 0,1`), nothing else running | 3559 s |
| 2120406 | the same, with the AOCV cases of clkinv_8, and its AOCV Monte Carlo from the stored results of `make run` with the nominal runs simulated again | 2 (`taskset -c 0,1`), nothing else running | 3291 s |
| a36a51a | the same, with both libraries from one set of decks, their sign-offs, and the timed paths | 2 (`taskset -c 0,1`), with ngspice runs of other work on four of the other six cores | 2350 s |
| c4bced6 | the same, with five timed paths, POCV on the product library and its listed point | 2 (`taskset -c 0,1`), with ngspice runs of other work on the other six cores | 2015 s |
| 4a5527f | the same, with every POCV table held at the centre of each cell of its grid, and its grid split where a centre missed | 2 (`taskset -c 0,1`), with the library's POCV run on the other six cores | 2470 s |
| 31cf336 | the same, with nine timed paths, four of them from ports of 0.5 and 1.5 ns, each start edge in a transient of its own | 2 (`taskset -c 0,1`), with the library's characterisation and POCV run on the other six cores | 2866 s |
| 8319471 | the same, with thirteen timed paths, each also timed on the kit's library, and the product pin capacitance by the larger of two matched loads | 2 (`taskset -c 0,1`), with a one-minute cached run of the library's flow on the other six cores at its start | 2266 s |

At 8319471 on two cores, the unit tests took 48 s after their build, the characterisation of the sample in both libraries 365 s, `sard wires --sample` 84 s, `sard paths` 306 s for its thirteen paths, `sard pocv clkinv_8` 1099 s, `sard aocv --paths --shared` 10 s and the sign-off's four fault runs 176 s. At 31cf336 on two cores, the characterisation of the sample in both libraries took 440 s, `sard wires --sample` 122 s, `sard paths` 310 s for its nine paths (474 ngspice seconds, 111 of them for the four paths from slow ports), `sard pocv clkinv_8` 1475 s, `sard aocv --paths --shared` 13 s and the sign-off's four fault runs 226 s. At 4a5527f on two cores, cargo and the unit tests took about 250 s, the characterisation of the sample in both libraries 371 s, `sard wires --sample` 103 s, `sard paths` 161 s, `sard pocv clkinv_8` 1344 s (a 7 by 8 sigma grid and its 42 centres), `sard aocv --paths --shared` 13 s and the sign-off's four fault runs 205 s. At c4bced6 on two cores, cargo and the unit tests took about 300 s, the characterisation of the sample in both libraries 488 s (clkinv_8 126 s, a221oi_2 361 s), `sard wires --sample` 119 s, `sard paths` 176 s for its five paths, `sard pocv clkinv_8` 585 s, `sard aocv --paths --shared` 15 s and the sign-off's four fault runs 268 s. At a36a51a on two cores, cargo and the unit tests took about 310 s, the characterisation of the sample in both libraries 510 s (clkinv_8 150 s, whose grid is one deck of 324 transients, and a221oi_2 360 s), `sard wires --sample` 105 s, `sard paths` 182 s, `sard pocv clkinv_8` 894 s, `sard aocv --paths --shared` 15 s and the sign-off's four fault runs 267 s. At 2120406 on two cores, cargo and the unit tests took 439 s, the characterisation of the sample 528 s, `sard wires --sample` 256 s, `sard pocv clkinv_8` 1579 s, `sard aocv --paths --shared` 25 s (2 of its 10 jobs simulated) and the sign-off's three fault runs 330 s. The same steps took longer on the machine that day than at 3659104: a run of 39dfab0 earlier the same day, on two cores while other work ran on the other six, took 4596 s, and a run of 164fab5 with the chain Monte Carlo still in CI was stopped during `sard pocv` after its cargo and unit tests had taken 459 s against 360 s for 39dfab0. At 3659104 on two cores, the characterisation of the sample took 426 s, `sard wires --sample` 179 s, `sard pocv clkinv_8` 1037 s, `sard aocv` 1107 s (9 jobs, 3,335 ngspice seconds of Monte Carlo when the same decks ran 8 at once) and the sign-off's three fault runs of `signoff/sample.toml` 243 s, so CI ends 41 s inside its hour on two cores. On eight cores `sard aocv` took 436 s. At 0d926de on two cores, the characterisation of the sample took 371 s, `sard wires --sample` 162 s, `sard pocv clkinv_8` 1219 s (25 decks, 1932 ngspice seconds of sensitivity and 246 of Monte Carlo) and the sign-off's fault runs 159 s for the two wire faults and 81 s for the POCV fault. On eight cores `sard pocv` took 508 s. At bd7dd83 on two cores, the characterisation of the sample took 444 s (clkinv_8 88 s, a221oi_2 357 s with 31 jobs, one more than before for the three states of A1), `sard wires --sample` 215 s and the sign-off's fault runs 150 s. At 54efe50 on two cores, `sard run --sample` took 314 s, `sard wires --sample` 208 s (16 Magic runs and 13 ngspice jobs) and the sign-off's two fault runs 113 s, of which the patched cargo builds are most. Six helper processes ran ngspice on the other six cores during that run. `make variants` is not part of CI. In its first run (the product code of commit 25cabf7), with an empty cache on 8 cores, the six characterisations took 729 s in all (78 to 163 s each).

Each ngspice run must have one thread. ngspice starts two OpenMP threads for device evaluation unless `.spiceinit` sets `num_threads`, whatever `OMP_NUM_THREADS` says, and two such runs on two cores took 102 s each against 7 s alone (the five-point screening deck of clkinv_8, run twice at once under `taskset -c 0,1`). The runner writes `set num_threads=1` into every run folder.
