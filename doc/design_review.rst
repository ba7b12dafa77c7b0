Design review
=============

Before design work started, the plan and the requirements went to reviewers who had no part in the plan. They worked concrete cases through it with real loads, parasitics, limits and budgets, and reported only faults they could show with numbers. Every finding was fixed in the plan, no requirement was eased, and later changes to the architecture get the same review.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 1
     - The ebufn_2 disable bench uses a 10 kohm pull. Before TE_B moves, the enabled Z already sits at 1.03 V (or 0.25 V), so the end point 10 % from the rail is never crossed. Timed from the driven level, the bench measures the RC of the pull (about 250 ps at 128 fF, against a kit table that is flat near 45 ps).
     - high
     - Z is held at mid-rail by a voltage source. The disable delay runs from 50 % of TE_B to the point where the current in that source falls to 10 % of its enabled value.
     - Unit test ``disable_delay_of_a_made_up_driver_against_its_formula``, in which made-up drivers whose current falls to nothing, to 9 % and to 11 % are timed in ngspice against a hand calculation, and the one at 11 % must fail. Every characterisation of ebufn_2 runs the second bench, with a 500 ohm pull to mid-rail switched in before TE_B moves, at the smallest slew and load, and it must agree within 10 % or 2 ps (42.67 and 45.26 ps for 0 to Z, 53.50 and 56.08 ps for 1 to Z in ``make three-state``). The second bench times the same side state, so it catches a factor of 2 but not a swap of the edges, which the unit test ``disable_tables_put_each_level_on_its_edge`` catches (a made-up driver that sinks and sources, turning off at different voltages, must land on ``cell_rise`` and ``cell_fall`` by its formula). Unit tests ``disable_benches_agree_at_the_limits_in_both_orders``, ``disable_edges_follow_opensta`` and ``enabled_current_fits_the_output_level``. ebufn_2 is left out on the kit median (row 21).
   * - 2
     - The kit indexes three-state tables by total net load, which includes the capacitance of Z itself (first index 0.0005 + 0.0027537 pF). Putting the index value on the bench while our Liberty also gives Z its capacitance counts it twice, and the delay comes out about 31 % high at the smallest load.
     - high
     - The bench load of a three-state output is the index value minus the measured driver-off capacitance of Z, and our index is the kit's external loads plus that capacitance. The Liberty gives Z that one figure.
     - Unit test ``opensta_adds_the_three_state_pin_to_the_net_load`` (OpenSTA's ``report_net`` gives the net of a made-up three-state pin of 0.005 pF with a 0.0005 pF ``set_load`` as 0.0055 pF). Unit test ``our_output_capacitance_against_the_kit_offset`` misses, 4.9626 fF against 2.7537 fF (+80.2 %), and is listed as ``case:three-state-offset``. The sign-off arc check cannot judge these tables (row 20).
   * - 3
     - A SPEF written in kilohms under an ohm header passes all checks. The pi and Elmore checks read the network held in memory, OpenSTA reads the bad file without a warning, and the AOCV derate and its check divide and multiply by the same lowered OpenSTA delay.
     - high
     - OpenSTA reads each held-back SPEF with our Liberty and times the stage from the driver's input to the receiver pin, which must be within 10 % of ngspice on the full RC (the pin-to-pin wire delay is reported beside it, row 27). The nominal depth 1 delay from OpenSTA is to be compared with ngspice within 5 % when AOCV is built.
     - The stage check of ``sard wires`` (``make check-wires`` in ``make run``, ``sard wires --sample`` in CI), and the ``[[fault]]`` ``spef-kilohm`` of ``signoff/sample.toml``, whose command ``make check-wire-spef`` writes the 1500 um SPEF again in the patched copy and fails the stage check on both layers. The depth 1 comparison stands with ``item5:aocv``.
   * - 4
     - Magic ``extresist`` can return a straight 1500 um met2 wire as one resistor with its capacitance at the two ends. That network is already a pi, so the pi check cannot fail, and the full RC is no distributed line (far-end slew off by about 30 ps).
     - high
     - Each extracted wire resistor is split into sections of at most 10 um (at least 20 on the check lengths) that share its capacitance by length. This ladder is the full RC, and the longest held-back length is compared with the analytic distributed line.
     - The pi check of ``sard wires``: the pi from the fit against each held-back wire's own ladder, driven by the driver's transistor netlist at the smallest, middle and largest slew, within 5 % or 2 ps (every figure within -0.53 to +3.23 % in ``doc/reports/wires.md``). The distributed-line check on met2 1500 um (-0.34 %). The ``[[fault]]`` ``ladder-far-half-dropped`` of ``signoff/sample.toml``, whose command ``make check-wire-pi`` fits the kept fit ladders again in the patched copy and fails the pi check at 1500 um. Unit tests of ``src/wires/reduce.rs`` and ``src/wires/fit.rs``.
   * - 5
     - AOCV derates placed at mean plus 3 sigma on a log-depth interpolation keep a margin of about 1.5 % of the 3 sigma term, while the 200-sample estimate of the check has a standard error near 7 % of it. Each early and late bound at depths 3 and 12 then fails a correct build about 40 % of the time, and the fixed seed makes a failure permanent.
     - high
     - Mean and sigma are fitted over all five depths, and each derate is set at the confidence limit mean ± (3 sigma + 2.5 SE).
     - Pending rows ``item5:aocv`` and ``fault:derate-columns-swapped``. The fault must fail the depth 3 and 12 bound check.
   * - 6
     - The POCV limit of 10 % is two standard errors of a 200-sample sigma, so a correct sensitivity misses about one comparison in twenty. Over the full build this drops tens of arcs with no physical cause, and the reason for each miss is unknown.
     - high
     - The gate keeps the specification's limit of 10 % or 0.5 ps. The drawn deviations of each sample are read back, the sensitivity model is evaluated on the same draws, and both figures are reported for each arc. The limit is not widened and the seed is not changed to rescue an arc.
     - ``doc/reports/pocv.md`` gives, at each compared point of each table, the sensitivity sigma, the Monte Carlo sigma, the paired sigma and their ratio (written by ``sard pocv clkinv_8``, which CI runs). On clkinv_8 the sensitivity sigma is 5 % to 9.5 % above the Monte Carlo at the delays, with ratios of Monte Carlo to paired of 0.99 to 1.0, so the difference is the draw of the fixed seed and not the model.
   * - 7
     - A Monte Carlo deck for each sample pays the 9 s model load each time. AOCV alone is 6 depths by 200 samples by 9 s, which is 90 min on two CI cores and about 42 CPU-hours of loading in the full build.
     - high
     - Monte Carlo runs in fixed blocks of 25 samples per ngspice process (``setseed`` of the base seed plus k, then ``mc_source``). All chains of one cell and corner share one deck.
     - ``sard pocv`` runs 200 samples in 8 ngspice processes and prints the ngspice seconds of the Monte Carlo and of the sensitivity (row 33).
   * - 8
     - The CI budget priced the six cells at 15 min. Counted by side state they need 4,900 transients plus 1,300 to 7,000 for constraints, which is 34 to 55 min on two cores. The budget also left out the AOCV fit depths, the wire stage and the 27 C nominal library.
     - high
     - Side states are screened at five grid points before the full grid. The CI sample was to be clkinv_8, a221oi_2 and ebufn_2 at 25 C and clkinv_8 at 27 C, and the budget counts the jobs of each gate that CI needs. ebufn_2 is left out (row 21), so the sample at 25 C is clkinv_8 and a221oi_2, and mux2i_1 and fa_1 are in the full build (``signoff/sard.toml``).
     - CI prints the job count and time of each stage (``sard run --sample``). The README records the measured CI times on 8 and on 2 cores.
   * - 9
     - The 7-point geometric grid misses the bound between points. For clkinv_8 at 1.5 ns slew, interpolation at the middle of a load interval is 5.7 % (31 ps) low.
     - medium
     - A refinement pass (``make refine``) runs the centre of each table cell and the middle of each cell edge, and adds axis points until all centres are within 5 % or 2 ps (3 passes at most). The refined axes are committed in ``cells/CELL.toml``, and CI runs on them. On the kit's axes, 12 centres of clkinv_8 missed (worst ``cell_fall`` -7.70 %) and 6 of a221oi_2 (worst -9.98 %). One pass took them to 9 by 9 and 8 by 8 points, where no centre misses (worst -4.49 % and -4.85 %). mux2i_1 and fa_1 pass on the kit's axes. The constraint tables and pulse widths of sdfxtp_1 are refined the same way (row 24).
     - ``doc/reports/refinement.md`` (``make refine``), the sign-off's arcs check between grid points, and the unit tests of ``src/char/refine.rs`` (bilinear interpolation off the grid in both axes and in the last interval on a table whose corners all differ, the split rule, the worst centre in both orders).
   * - 10
     - ngspice accepts a model bin within 1 nm of a device size and takes the first one listed, and the 1.0 um pfets sit on a bin edge. A ``toxe`` card copy taken from the other bin would perturb a model that is not the one simulated.
     - medium
     - The card reader selects bins by the ngspice rule. A test compares its choice with the model name that ``showmod`` prints for a device on a bin edge.
     - Rows 25 and 36: the bin rule was measured, and the sensitivity perturbs ngspice's own copy of the card each device takes.
   * - 11
     - From measurements made while the plan was written. The BSIM3v3 Manual (Appendix A.3) prints CGS1 and CGD1, but ngspice spells them ``cgsl`` and ``cgdl`` and ignores ``cgs1`` with a warning. For a card without ``vth0``, ``showmod`` prints the 0.7 V default instead of the computed value, so it cannot referee that rule.
     - medium
     - Both spellings are read as ``cgsl`` and ``cgdl``. For ``vth0`` and ``phi_s`` the reference is the operating-point ``vth`` of a 10 um by 10 um device on a card with the other threshold terms set to zero. Each rule has a project-written card in ``tests/cases/cards/``.
     - Pending row ``item2:cards``.
   * - 12
     - From measurements made while the plan was written. The kit defines ``sw_mm_tox_lv``, but its 1.8 V models leave the ``deltox`` line commented out, so the kit Monte Carlo varies no oxide and a tox sensitivity has nothing to match. The tox share of sigma is also too small for the 10 % comparison to notice a tox sensitivity applied to NMOS only.
     - medium
     - We apply ``toxe`` mismatch on both device types through per-device card copies, in the sensitivity and in the Monte Carlo. A common-shift check holds the sum of the per-device sensitivities within 5 % of the delay change when all devices shift together.
     - ``sard pocv``: ``toxe`` is varied on both device types in the sensitivity and in the Monte Carlo, and the common-shift check of row 38 catches the ``[[fault]]`` ``tox-nmos-only`` of ``signoff/pocv_sample.toml``.
   * - 13
     - From measurements made while the plan was written. a221oi_2 A1 to Y on the Magic RC netlist was compared with the kit typical tables at 16 points. Fall is +13 to +45 % (median +18.5 %) and rise is -10 to -2 % (median -4 %). The C-only extraction gives a fall median of +9.4 % and the plain kit SPICE netlist a median magnitude of 5.8 %. The kit median of an RC-extracted cell may miss the 10 % limit.
     - high
     - None that changes the limit, which is the specification's. The first cells were characterised on the RC netlist before anything was built on them, the sign-off reference figure was read, and the capacitance of each net was compared with the C-only extraction. That comparison found a double count in Magic's RC netlist (each coupling capacitor also added to the substrate capacitance of both nets, Y of clkinv_8 at 6.01 fF against 3.08 fF C-only), so ``sard extract`` scales each net's substrate capacitance until the net totals its C-only capacitance. a221oi_2 still missed on that netlist (15.7 %), and the cause was resistance counted twice (row 17). Under the resistance rule of row 17 the RC netlist keeps poly, local interconnect, metal and via resistance and drops diffusion, diffusion contact and well resistance. On it the kit median of both cells was 5.61 %, a221oi_2 5.38 % and clkinv_8 6.55 %, on the kit's 7 by 7 axes (variant ``interconnect`` in the variant table of the extraction report at 0a48d4e), so a221oi_2 is back in the Liberty. On the refined axes of ``cells/`` they are 5.41 %, 5.24 % and 6.00 % (the extraction report at 568c3e3). The variant table of the extraction report gives every variant per cell, rise and fall apart.
     - Sign-off reference check in CI (``signoff run signoff/sample.toml``), the variant table of ``doc/reports/extraction.md`` (``make variants``, one run of ``signoff/variants.toml`` for each variant, at the commit the report names), the per-net totals of the corrected, uncorrected and C-only netlists written by ``sard extract`` (``build/extract/CELL.caps.csv``), and the unit tests of the correction in ``src/extract/capacitance.rs``.
   * - 14
     - Found by reading the plan against the specification, with no simulation. The derate script gives each instance the depth of the longest path through it, which is optimistic on its shorter paths. With a stage sigma of 5 % of delay, the late derate before margin is about 1.11 at depth 2 and 1.04 at depth 16. If one clkinv_8 feeds a 2-stage and a 16-stage path and the other cell of the short path is shared as well, the short path is timed at 1.04, about 6 % under its 3-sigma late delay. The early side fails the same way and hides hold violations. The depth 3 and 12 check chains have one path through each instance, so they pass.
     - high
     - The derate of each instance is set by the depth of the shortest path through it. A check netlist in which one cell is shared by a short and a long path must bound both paths.
     - The shared-instance netlist of ``sard aocv --shared`` (``make run``, and in CI from the stored results of row 52), in ``doc/reports/aocv.md``: one clkinv_8 takes depth 2 and drives a 2-stage and a 16-stage path, each over its own met2_200 copy. By the script the long path is within the bound (late +1.4 % and +1.8 %, early -1.9 % and -2.6 %), and the short path is within from a rising input and misses by 0.5 % from a falling one (late +10.5 %). Retimed by its own depth with ``--paths``, the long path's early arrival lies 0.5 % and 0.1 % above its mean less 3 sigma, because the depth 16 derate meets a first stage that drives two wires. Both are the listed case ``case:aocv-shared-instance`` (rows 45, 49 and 50). The depth rule has the unit tests ``the_shortest_path_through_each_instance`` (an instance on paths of 2 and 16 stages takes 2), ``tapped_pins_and_dangling_outputs_end_paths``, ``loops_and_unreached_instances_fail`` and ``depths_of_the_chains``.
   * - 15
     - Found by reading the plan against the specification, with no simulation. An arc that misses the sigma check loses its LVF tables but keeps its delay tables, and OpenSTA in POCV mode takes an arc without ``ocv_sigma`` as having no variation and gives no warning. A sensitivity sigma of 3.0 ps against a Monte Carlo sigma of 3.4 ps (a 12 % miss) thus ships as zero. Misses will be common, because a correct sensitivity misses about one comparison in twenty and each arc has four tables.
     - high
     - The POCV Liberty is written as a file of its own, and a cell with any arc that lacks accepted sigma tables is left out of it. A test holds that each delay arc in that file carries sigma.
     - ``sard pocv`` writes the POCV Liberty as a file of its own and checks it (``liberty::lvf::check``: every delay and transition table carries its sigma table, and every cell of the run is in the file or listed), with the unit tests ``kept_cells_get_their_tables_and_others_go`` and ``a_missing_table_or_an_unlisted_cell_fails``.
   * - 16
     - Found by reading the plan against the specification, with no simulation. A 4 by 4 sigma table is accepted on its middle point alone. If the middle point agrees but the largest slew and load give 6 ps from the sensitivity against 8 ps from Monte Carlo, the 25 % miss goes into the LVF tables and nothing fails. Four points across the range are much coarser than the 7-point delay grid.
     - high
     - The limit of 10 % or 0.5 ps applies at the smallest and largest points and at one off-grid point read through the table. Sigma points are added where the off-grid point misses.
     - ``sard pocv`` holds the smallest, middle and largest point and the middle of the last interval in both axes to the Monte Carlo, and adds sigma points around the last where it misses (row 34).
   * - 17
     - Found by characterising both CI cells on the RC netlist. Resistance is counted twice, by the extraction and by the device models. The kit's 1.8 V device wrappers pass ``nrd = nrs = 0.14/w`` squares at a sheet resistance fitted with the contact (``rsh`` of ``89.1 nf/w + 443.5`` ohm for ``nfet_01v8``, ``361 nf/w + 1489`` for ``pfet_01v8_hvt``), the BSIM4 cards add ``rdsw`` with ``rdsmod = 0``, and they carry a body network (``rbodymod = 1``). Magic adds diffusion sheet resistance (197 ohm a square p+, 120 n+), diffusion contacts (585 ohm a p+ contact, 185 n+) and well resistance on top. In a221oi_2 this puts 585 to 877 ohm into the internal nodes of the PMOS stack and 1.2 to 2.7 kohm chains onto VNB. With every class Magic extracts, a221oi_2 misses the kit median at 15.68 % and clkinv_8 sits at 1.83 % on the kit's 7 by 7 axes (variant ``all`` in the variant table of the extraction report at 0a48d4e), and at 15.44 % and 1.98 % on the refined axes (the report at 568c3e3).
     - high
     - One rule, from the cards and the kit's notes in its model file, for every cell and corner and never chosen per cell or by which variant passes. The RC netlist drops diffusion, diffusion contact and well resistance, which the wrappers and the body network already hold, and keeps poly (``rgatemod = 0``, so the cards hold no gate resistance), local interconnect, metal and via resistance. ``sard extract`` writes a copy of the kit's Magic technology with those classes at zero, and fails when a line it changes is not in the kit's file exactly once. The wrappers' part was measured in ngspice by the unit test ``device_cards_hold_source_and_drain_resistance`` at 248 ohm for a 0.65 um nfet and 516 ohm for a 1 um pfet, within 2 % of their formula. Every variant stays in the extraction report.
     - The variant table of ``doc/reports/extraction.md`` (every class, without diffusion and diffusion contacts, without wells, the chosen rule, C only, the kit's plain netlist), the sign-off reference check in CI on the chosen netlist, the unit test ``device_cards_hold_source_and_drain_resistance`` (the wrappers' series resistance in ngspice against their formula), the hand check ``clkinv_8_y_bar_resistor_is_sheet_resistance_times_squares`` (one local interconnect resistor of the chosen netlist against sheet resistance times squares from the kit's layout, within 2 %), and the technology substitution tests in ``src/extract/tech.rs``.

   * - 18
     - Found by extracting mux2i_1. The guard of the substrate correction stopped the extraction. Net a_283_205, which ``extresist`` rebuilt, had 0.846 fF to VNB in the RC netlist against 0.965 fF of C-only substrate and coupling (a factor of 1.14, and the guard allowed 1.1), and net a_204_297 had substrate capacitance in the RC netlist and none in the C-only one. Both fit the double count: Magic writes a kept net's substrate capacitance plus all its coupling, and a rebuilt net's coupling alone, having lost its own substrate part (0.120 fF for a_283_205).
     - medium
     - The guard no longer bounds the factor. It requires each net's substrate capacitance in the RC netlist to equal, within 1 % or 0.01 fF, one of three sums from the C-only netlist (substrate and coupling, coupling alone, substrate alone), and the totals after the fix must still match the C-only netlist as before. The 1.1 bound had been set from clkinv_8 and a221oi_2 alone. The netlists of clkinv_8 and a221oi_2 are unchanged.
     - Unit tests ``substrate_just_past_each_picture_fails`` and ``rebuilt_net_gets_its_substrate_part_back`` in ``src/extract/capacitance.rs``, and the extraction of all five cells in ``make run``.
   * - 19
     - Found by characterising mux2i_1. Pin capacitance was the charge over the whole transient, which counts the Miller charge that flows after the input has finished its swing, while the constant-current bench sees only the swing. For mux2i_1 A0 falling the two gave 2.443 and 1.937 fF (a factor of 1.261, and the cross-check allows 1.25), in a run of the code before the fix, which was not committed.
     - medium
     - Pin capacitance is the charge drawn while the input swings, from the start to the end of its ramp, in every ramp bench that measures it. The two measures now agree within 7 % on every cell (mux2i_1 A0 falling 1.949 and 1.949 fF in ``make run`` at 1af4e37), and the limit of 25 % is unchanged. Against the kit, clkinv_8 A falling moved from +17.5 % (extraction report at ed8a1bd) to +7.2 % (extraction report at 1af4e37).
     - The cross-check in every characterisation (``sard run`` prints both figures), and the unit test ``capacitance_cross_check_limits_in_both_orders``.
   * - 20
     - Found by signing off ebufn_2. The sign-off's arcs check loads a three-state output with the whole load index (in ``make three-state``, A to Z at index 6.218 fF is simulated with 6.218 fF on Z, where our bench had 6.218 less 4.963 fF), while OpenSTA adds the pin's own capacitance to the net. Tables built for OpenSTA's load (row 2) are therefore below the sign-off's ngspice at small loads (delays by 11 to 21 %, slews by 5 to 52 % in ``make three-state``), and tables built for the sign-off's bench would be timed with Z's capacitance counted twice by OpenSTA.
     - high
     - None in the sign-off, which is not the project's to change. Our tables follow OpenSTA, the cell is left out (row 21), and the row ``item1:arcs-class:three-state`` of ``signoff/pending`` starts with ``tool:``. No own check stands in yet, because no three-state cell is in a Liberty.
     - ``make three-state`` (``signoff/three_state.toml``), and the unit test ``opensta_adds_the_three_state_pin_to_the_net_load``.
   * - 21
     - Found by characterising ebufn_2. Our driver-off capacitance of Z is 5.13 fF rising and 4.80 fF falling, against the kit's 2.7537 fF. The kit's index includes its own figure, so at one index our external load is 2.2 fF below the kit's, and the kit median of ebufn_2 is 12.52 %. The same bench on the kit's plain SPICE netlist, whose devices carry no drain or source areas and so no junction capacitance, gives 2.89 fF, 5 % above the kit's figure (``--variant kit-plain`` in a build folder of its own, at commit 0af599a). The difference is the junction capacitance of Z and of the nodes behind its output transistors, and the 0.77 fF of wiring on Z, that the extraction adds.
     - high
     - None that changes the limit, which is the specification's. ebufn_2 is left out of the Liberty, with its figure in ``cells/ebufn_2.toml`` and in the row ``item1:cell:ebufn_2``.
     - ``make three-state``, and the unit test ``our_output_capacitance_against_the_kit_offset`` (listed miss ``case:three-state-offset``).
   * - 22
     - Found by characterising sdfxtp_1. The first constraint bench drove CLK from one periodic source, so at the smallest slews a third rising edge came 0.44 ns before the end of the run. A hold bench whose data changes back to the new level after the measured edge then stored the new level at that third edge. Hold of SCD rising read +0.263 and +0.446 ns at the first two data slews, where the kit gives -0.094 and -0.218 ns (in a run of the code before the fix, which was not committed).
     - high
     - The clock of every constraint bench is the sum of a loading pulse and a single measured edge, so no third edge follows. Hold of SCD rising now reads -0.099 and -0.215 ns there (``sard char sdfxtp_1`` in a build folder of its own, with the code of the commit that adds this row).
     - Unit tests ``constraint_window_fits_between_the_clock_edges`` (every slew pair of the axes keeps the data window clear of the loading pulse) and ``hold_deck_stores_the_old_value_and_moves_the_second_data_edge``, and the sign-off's arcs check of each setup and hold (the cell works at the table's value and is disturbed 30 % short of it).
   * - 23
     - Found by characterising sdfxtp_1. ngspice reads a pulse width of 0 as the whole run, so the shortest pulse of the pulse-width bisection, meant to have no flat top, stayed high to the end and always passed. The high pulse width of CLK came out as one ramp (16.7 ps at the smallest slew) against the kit's 167.6 ps.
     - high
     - The shortest pulse has a flat top of 1 ps. The high and low pulse widths at the smallest slew are now 160.6 and 234.9 ps against the kit's 167.6 and 240.1 ps.
     - Unit test ``pulse_decks_of_both_levels``, and the sign-off's arcs check of both pulse widths.
   * - 24
     - Found by the refinement pass on sdfxtp_1. Setup and hold bend most at the smallest slews, and the kit's 3 by 3 axes (0.01, 0.5 and 1.5 ns) leave 15 of 48 table centres more than 5 % and 2 ps off a direct run, the worst SCE hold rising at -22.1 % (-104.2 ps direct, -81.2 ps interpolated). One pass to 5 by 5 points leaves 11 of 192 (worst -13.3 %). The pulse widths bend where a pulse of one ramp starts to work (+25.5 %). The passes took 6 and 16 min on 8 cores, and each doubles the points of 24 bisection tables.
     - high
     - A constraint point with known neighbours (a probe, or a point added to the axes) is searched from a 40 ps window about the value its table interpolates there, doubled towards the answer at most 8 times and bisected to the whole window's resolution, in the same control-language template as the whole-window search. Each pass takes over the points that earlier passes ran, the side states are screened on the first pass, the constraint and pulse axes of a flip-flop gain points in up to five passes, and a pulse-width interval is split where a pulse one ramp wide starts to work. Passes 1 to 4 ran 6,319, 8,498, 12,672 and 22,918 search transients, against 8,680, 27,608, 55,440 and 105,840 for whole-window searches at every point and side state. The pulse widths pass from pass 2 on. The constraint tables still miss at pass 4 (16 of 840 centres, worst +11.7 %), 13 of them at clock transitions of 0.75 ns and above by 2.2 to 3.8 ps, the time-step error of the constraint runs: a largest step of 1/400 of the run moves one such cell's points by up to 3.3 ps against 1/4000, at 3.7 times the ngspice time. sdfxtp_1 stays out of the Liberty, and a refinement with a smaller time step has not been run. A bisection's largest time step became 1/400 of the run earlier, which moved one limit at the smallest slews by 0.7 ps and cut the time to a third.
     - Unit tests ``search_from_a_guess_matches_the_whole_window``, ``search_widens_once_for_an_answer_just_outside``, ``search_whose_both_ends_pass_widens_to_its_limit_and_fails`` and ``floor_start_judges_the_floor_only`` (the search template in ngspice with a made-up judge), ``search_from_a_guess_on_sdfxtp_1_matches_the_whole_window`` (the extracted sdfxtp_1 at the smallest and largest slews), ``passes_stop_early_when_no_centre_misses``, ``passes_stop_at_the_limit_with_the_misses_listed`` and ``each_set_of_axes_keeps_its_own_limit``; ``doc/reports/refinement_sdfxtp_1.md`` (``make refine``), the time-step comparison in the README, ``make flip-flop``, and the row ``item1:cell:sdfxtp_1``.
   * - 25
     - Planned from the review of stage 2: ngspice was said to accept a model bin within 1 nm of a device's size and to take the first listed card, and the 1.0 um pfets sit on a bin edge. Measured in ngspice 45 with ``ngbehavior=hsa``, as every deck of ours runs: a bin holds a size when min <= size < max, compared in single precision with no other tolerance, and of overlapping bins the last listed wins. A device exactly on a 0.65 um edge falls into the bin below, because the product of 0.65 and the scale rounds down in single precision. Without ``hsa`` ngspice accepts about 1 nm and includes the max edge, and ``pfet_01v8_hvt`` at w = 1.0 um, l = 0.165 um takes card 40 instead of 32.
     - medium
     - The reader's bin rule is the measured one, and every run keeps the ``hsa`` start-up file.
     - The unit tests of ``src/cards/showmod.rs`` (edges in both orders of listing, just past the outer edges, single-precision rounding, and a kit ``pfet_01v8_hvt`` at w = 1.0 um against the card ``showmod`` prints), and CI's ``sard cards --check``, where every device size of the CI cells' netlists must take the card the rule picks.
   * - 26
     - Planned from the review of stage 2: the BSIM3v3 Manual prints CGS1 and CGD1 where ngspice reads ``cgsl`` and ``cgdl``, and ``showmod`` prints the default 0.7 V for an omitted ``vth0``. Writing the cards for the rules also showed that ngspice 45's BSIM3 does not clamp ``cgso`` and ``cgdo`` at zero as notes nc-1 and nc-2 do (``showmod`` prints -1.32637e-11 and -2.32637e-11 F/m for the clamp card), and that ``showmod`` prints ``u0`` as written, not converted from cm2/V/s.
     - medium
     - Both spellings are read as ``cgsl`` and ``cgdl``. A computed ``vth0`` and ``phi_s`` are held to the operating-point ``vth`` of a 10 um by 10 um device at ``tnom`` on a card with the other threshold terms zeroed. The level 49 rule keeps the manual's clamp, and its card is a listed miss. A ``u0`` above 1 is held to the drain current of a second card written with the converted value.
     - The cards of ``tests/cases/cards/`` and the unit tests of ``src/cards/rules.rs``, and the listed miss ``case:cards-cgso-clamp-level49``.
   * - 27
     - Found by building the wire stage. OpenSTA's wire delay from the driver's output pin to the receiver pin missed ngspice's by up to 19 % on the held-back wires (met2 75 um falling: 2.47 against 2.07 ps; met2 1500 um rising: 102.76 against 119.23 ps), with its default delay calculator, and with ``arnoldi`` met2 1500 um falling was still +13.8 %. OpenSTA places the driver pin's 50 % point on a modelled waveform, and it gives the same wire delay for both edges where the transistors give 106 and 119 ps. From the driver's input, the same runs agree within 5.6 % on every held-back wire.
     - high
     - The check times the stage from the driver's input to the receiver pin in both, within 10 %, the requirements' bound of a whole timed path, and reports the pin-to-pin wire delay beside it without a bound. A SPEF in kilohms still fails it on the 1500 um wires.
     - The stage check of ``sard wires`` in CI (``--sample``) and in ``make run``, the ``[[fault]]`` ``spef-kilohm`` of ``signoff/sample.toml``, and ``doc/reports/wires.md``.
   * - 28
     - From the third review of the plan. The sign-off runs a fault's command in a copy of the project that carries the clean ``build/``. A command that reads the stored fit never runs the patched reduction, so the far-half fault passes, and a command that runs the whole wire build costs minutes of ngspice (in the CI run of commit e7dec7a, an earlier build of the wire stage that never reached main, the two fault runs took 334 s of 730 s on 8 cores).
     - high
     - Every wire extraction keeps its network in ``build/wires/NAME/network.json``, and every run reads the network back from there. A fault's command remakes everything from the first file its patch changes, on those kept networks: ``make check-wire-pi`` ladders, reduces and fits the fit wires again and checks the 1500 um pis, and ``make check-wire-spef`` writes the 1500 um SPEF again and times the stage in OpenSTA.
     - The ``[[fault]]`` entries of ``signoff/sample.toml`` in CI, both caught. The unit test ``run_length_and_stacks_at_their_limits`` (the kept network reads back, and a missing or garbled one fails).
   * - 29
     - From the third review of the plan. Decks named project files by their absolute paths, so a copy of the project at another root missed the cache and ran every job again.
     - high
     - Decks name project files relative to the run folders ``build/run/wNN/`` (``Runner::deck_path``), and the cache key hashes a relative include by the name the deck gives it. The kit's model library stays absolute, because it is the same file for every copy.
     - Unit test ``copied_project_takes_its_jobs_from_the_cache``, and the clean fault runs of CI's sign-off, which take every job from the cache.
   * - 30
     - From the third review of the plan. CI's hour on two cores did not add up once POCV, AOCV and the further corners were counted on top of the wire stage and its faults.
     - high
     - CI builds only the wires its checks need (the held-back wires marked ``sample`` and the fit wires of their layers), the fault commands run the narrowest check, and the pi check holds its three slews in one deck. The 2-core CI time is measured at every landing and recorded in the README.
     - The CI time table of the README, on 8 cores and on 2 (``taskset -c 0,1``), from a fresh clone with an empty HOME.
   * - 31
     - From the third review of the plan, on the change that splits non-unate pins by sense and adds conditional (``when``) groups. The sign-off compares every delay and slew table with the kit's matching table, conditional ones too, and the kit has no ``when`` groups. In CI the three states of a221oi_2 A1 would add about 588 of about 2,156 gated entries, and a correct fast state (two parallel PMOS in the stack, about 17 % faster) would count as error against the kit's slowest. Once a ``when`` twin exists, the arcs check also stops asking that the unconditional group be the slowest.
     - high
     - The nominal Liberty holds only unconditional groups, a ``positive_unate`` and a ``negative_unate`` group where a pin's states give both senses, and is judged against the kit as before. The conditional groups go into ``sard_tt_025C_1v80_conditional.lib`` with the whole cells that carry them, signed off by ``signoff/conditional_sample.toml`` in CI (a221oi_2 A1) and ``signoff/conditional.toml`` in ``make run``, whose corner gives the sign-off's ``unlike_kit`` reason. Their arcs check still simulates every group, each conditional one in its own state. Our own check holds every unconditional delay to the largest of its states and every ``when`` to the function before the library is written.
     - Unit tests ``unconditional_table_is_the_pointwise_maximum_of_its_conditions_in_both_orders`` and ``unconditional_just_below_a_condition_fails_in_both_orders`` (the check that ``sard run`` applies to every cell with conditional groups), ``conditions_are_held_to_the_function`` and ``mux_conditions_follow_their_sense``, the sense grouping tests ``exclusive_or_splits_into_one_state_of_each_sense`` and ``mux_select_splits_and_equal_data_goes_in_neither``, the OpenSTA tests ``opensta_times_a_split_select_pin_by_both_groups_in_both_libraries`` and ``opensta_takes_conditional_groups_by_case_analysis``, ``sard groups`` on a221oi_2 A1 in CI and on mux2i_1 S and fa_1 B to SUM in ``make run``, and the sign-off runs of both conditional configurations.
   * - 32
     - From the third review of the plan, on the same change. In POCV mode OpenSTA takes the largest mean plus 3 sigma over all groups of an arc (0.27 ns from a conditional group against 0.23 ns from the unconditional one in the review's made-up library), so every conditional group would need accepted sigma, about 50 groups instead of 23, and the full build would double to 5 or 6 hours.
     - medium
     - The POCV Liberty will cover the nominal, unconditional groups only. Sigma for the conditional groups stays on the list of open items until it is built.
     - Pending row ``item4:pocv:conditional-groups``, and the unit test ``conditional_groups_are_written_only_in_the_conditional_library`` (the nominal file, on which POCV is built, holds no ``when``).

   * - 33
     - From the third review of the plan (its row 19). The CI budget: a 4 by 4 sigma table of clkinv_8 needs about 1,300 sensitivity transients, and one deck per sample would pay the 9 s model load 200 times.
     - high
     - The Monte Carlo runs in blocks of 25 samples per ngspice process, and the sensitivity holds several sigma points in one deck. Measured while this was built, each ``altermod`` sets the model up again, so a run writes only the parameters that differ from the run before it. That and a largest time step of a 2000th of the run instead of a 4000th took the 17 decks of a 4 by 4 table from 3969 to 2717 ngspice seconds, in two runs of ``sard pocv clkinv_8 --samples 25`` with the uncommitted code of the POCV branch, both on a machine with about 13 other processes. The largest time step is now a 500th of the run, which moved one device's swing by 0.02 % against a 2000th.
     - ``sard pocv`` prints the ngspice seconds of the sensitivity and of the Monte Carlo, and ``doc/reports/pocv.md`` gives them with their ratio. The CI time table of the README.
   * - 34
     - From the third review of the plan (its row 20). Monte Carlo only at the middle point leaves the other three compared points unjudged, an empty POCV file passes a test that only asks every arc in it to carry sigma, and a sigma point added on a missed point between grid values passes by construction.
     - high
     - Every sample measures all four compared points from its one draw. The file check also requires every cell of the run to be in the file or listed as left out, and fails on a file with no cell. Points are added at a third and two thirds of the interval holding the point between (``split_around``), never on it, and the same point is compared again, at most twice. On clkinv_8 the 4 by 4 table missed the point between in all four tables, and the 6 by 6 table still in cell_fall (+15.3 %) and fall_transition (+28.7 %), in a run whose code stopped after one round. After two rounds the 8 by 8 table is within 10 % there.
     - ``sard pocv`` in CI on clkinv_8, the unit tests ``points_go_around_the_point_between_and_never_on_it``, ``kept_cells_get_their_tables_and_others_go`` and ``a_missing_table_or_an_unlisted_cell_fails``.
   * - 35
     - From the third review of the plan (its row 22). The sign-off judges every listed cell at every corner of a configuration, and a ``*.lib`` glob would pick up the POCV Liberty as a second library.
     - medium
     - The POCV Liberty has a configuration of its own (``signoff/pocv_sample.toml``), and every configuration names its Liberty files one by one.
     - ``signoff run signoff/pocv_sample.toml`` in CI.
   * - 36
     - Found by building POCV. ngspice expands a device subcircuit of the kit with its own copy of the card of the bin it picks (``xdut.x0:nshort_model.1``), so ``altermod`` on one instance moves that device's ``toxe`` alone, and the card copies that the plan wrote out ourselves are not needed. The nominal ``delvto`` of ``pfet_01v8_hvt`` in section tt is -14 mV, not 0, so a bench that restored 0 after a perturbation would have shifted every PMOS device.
     - medium
     - Each device is perturbed through ngspice's own copy of its card. The nominal ``delvto`` comes from the card reader, each sensitivity deck prints the ``delvto`` that ngspice loaded, and the run fails where they differ by more than 1 uV. The Monte Carlo's oxide draws come from our own seeded stream (SplitMix64 with the Box-Muller transform), because ngspice's ``sgauss`` after ``setseed`` and ``mc_source`` gave a different value each time.
     - Unit tests ``an_altered_threshold_against_the_same_shift_in_the_netlist`` (the shift applied by ``alter`` against the same shift written into the netlist through the kit's corner parameter, within 1 % of the swing) and ``normal_draws_are_fixed_by_the_seed_and_standard``.
   * - 37
     - Found by building POCV. With ``set sta_pocv_mode normal`` OpenSTA 3.1 crashes at the next ``report_checks`` (``free(): invalid pointer``), while ``sta::set_pocv_mode normal`` works. In POCV mode the slew that ``report_checks`` prints carries its own 3 sigma, and the stage sigma is read at the nominal slew.
     - medium
     - The POCV check uses ``sta::set_pocv_mode normal`` and reads each stage's slew and load from the report at quantile 0. Each stage sigma must be our table read at that slew and load within 1 %, and the path sigma the root sum of squares of the stages.
     - Unit tests ``opensta_reads_our_lvf_tables_in_pocv_mode`` (made-up sigma tables whose corners all differ, read between grid values in both axes and in the last interval, and swapped edges fail) and ``path_sigma_by_hand``, and the OpenSTA check of every ``sard pocv`` run.
   * - 38
     - Found by building POCV. The common-shift check over every device fails on a correct build: at a slow input edge the two device types cancel (``toxe`` on cell_rise of clkinv_8 at 1.5 ns and 7 fF: -5.28 ps NMOS, +5.37 ps PMOS, 0.093 ps summed against 0.103 ps together, -9.8 %, in the decks that ``doc/reports/pocv.md`` replays from the cache), and per type the type that does not drive an edge has swings of a few femtoseconds.
     - medium
     - Each delay is checked over the device type that drives its edge, PMOS on cell_rise and NMOS on cell_fall, against every device of that type moved together, within the 5 % of the plan. On clkinv_8 the worst of 256 cases is +2.39 %. A ``toxe`` sensitivity on NMOS only leaves the PMOS sum at zero against 5.25 ps together.
     - The ``[[fault]]`` ``tox-nmos-only`` of ``signoff/pocv_sample.toml``, and the unit test ``common_shift_just_inside_and_past_in_both_directions``.
   * - 39
     - Found by building POCV on the library. Where several side states sensitise a group (three of a221oi_2 A1, nine of C1, two of mux2i_1 A0), the unconditional table holds at each point the slowest state, and the slowest state changes across the grid. A sigma from one fixed state would describe another state's delay at some points, and a sigma taken over every state would cost as many runs as there are states.
     - high
     - Each sigma entry, and each compared point, is taken from the state whose delay of that output edge is the greatest at the point in the conditional Liberty, the state the unconditional table holds there. Only those runs are made. The report gives for each group how many table entries each state supplied. Sigma of the conditional groups themselves stays open.
     - Unit tests ``the_slowest_state_is_taken_per_edge_in_both_orders`` (a crossing of two states whose corners all differ, in both orders, and a lost condition fails) and ``plans_take_the_side_states_and_their_conditions``, and the run of ``doc/reports/pocv.md``.
   * - 40
     - From the requirement that each sample's measurements share one deck. A deck per group would draw the same sample once for every arc that shares a state (fa_1 A to SUM and to COUT share the states where B and CIN differ), and the arcs would not be measured on one draw.
     - medium
     - One Monte Carlo deck for each input and side state holds every transient that any group needs in that state, each with its own output loaded and the others at 0 F, as the nominal benches leave them unloaded. Every cell uses the base seed 4001.
     - The run of ``doc/reports/pocv.md``, whose Monte Carlo decks are named by input and state.
   * - 41
     - Found by building POCV on the library. A pin split into a positive and a negative group gives OpenSTA two arcs, so the path sigma of two such cells in a row is not one group's table, and groups of one cell may have sigma indices of different lengths after points are added around their points between.
     - medium
     - The OpenSTA check times every group that is the only one of its pin. Each sigma table gives its own index, and each distinct index of a cell has its own template (``sigma_CELL``, ``sigma_CELL_1`` and so on).
     - Unit tests ``each_index_of_a_cell_gets_its_template`` and ``opensta_reads_our_lvf_tables_in_pocv_mode`` (a table written with its index order exchanged fails), and the OpenSTA check of the run of ``doc/reports/pocv.md``.
   * - 42
     - Found by building POCV on the library. With one base seed for the library, every deck of a cell draws the same samples, so a device drawn narrow or wide moves the Monte Carlo sigma of every arc it drives. On a221oi_2 every rising-output figure that misses is 13 to 19 % above the Monte Carlo while the Monte Carlo is 0.93 to 1.01 of the paired sigma, and the PMOS pair of C1, through which each rising output passes, is drawn at 0.946 and 0.873 of its model spread. On fa_1 one figure is 10.4 % below with a paired ratio of 0.999.
     - medium
     - None in the method: the bound, the seed and the sample count stay as the requirement gives them, and the two cells are left out of the POCV Liberty with their figures. The report gives every device's drawn spread against the model's, beside the paired ratio, so a miss that is the draw can be told from one that is the model.
     - Pending rows ``item4:pocv:cell:a221oi_2`` and ``item4:pocv:cell:fa_1``, the run of ``doc/reports/pocv.md``, and the unit test ``a_short_block_a_lost_draw_or_a_non_finite_sample_fails`` (the drawn spread by hand).
   * - 43
     - From the third review of the plan (its row 18). In OpenSTA 3.1, ``set_timing_derate -late -net_delay 2.0 [get_cells {u1 u2}]`` doubles the cell delays (a clkinv_8 pair from 0.0775 to 0.1550 ns), and both options together on instances are refused, so the wires would go without a net derate.
     - medium
     - The script derates cells with ``-cell_delay`` on ``get_cells`` and nets with ``-net_delay`` on ``get_nets``, each option and each of early and late in a command of its own.
     - Unit test ``derates_on_two_inverters_against_a_hand_calculation`` (two inverters and their wire with a cell factor of 1.1 and a net factor of 1.3, against the hand calculation from OpenSTA's underated cell and net delays; a factor swapped between cell and net misses by more than 0.01 ns), and ``each_instance_and_net_by_its_depth``.
   * - 44
     - From the third review of the plan (its row 19). The CI budget: a chain deck of 30 extracted cells loads in about 10 s, and with a fixed largest step of 12 ps each sample's transient took 16.6 s, about 3,100 ngspice seconds for 200 samples, measured while this was built on a machine at a load average of 11.
     - high
     - Depths are read from taps of one 16-stage and one 12-stage chain in one deck, one transient per sample times every tap from both input edges, and the deck uses the KLU solver (nominal delays equal to Sparse's to 7 digits). The largest step is half a stage transition, about 24 ps, which puts the nominal depth 16 delay 0.8 % late against a 2 ps step, and each edge settles through 1.25 times the estimated delay of 16 stages.
     - ``sard aocv`` prints its job count and time, and the README records the CI time on two and eight cores.
   * - 45
     - Found by building AOCV. OpenSTA times a stage inside the chains about 8 % faster than ngspice (71.6 ps a stage in ngspice against 65.6 ps in OpenSTA from a rising input, with depth 1 within 5 %), so the ratio of ngspice's delay to OpenSTA's grows with depth and the late derate grows with it (1.057 at depth 3, 1.113 at depth 12). Derated by the shortest path through each instance, the first three stages of the depth 12 path then took the depth 3 value, and the late arrival fell 1.0 % below ngspice's mean plus 3 sigma.
     - high
     - Each depth takes the least early and the greatest late derate of itself and every deeper depth, so a shallower depth is always derated at least as far as a deeper one, which the shortest-path rule needs. Where OpenSTA's stage delay in the chain falls short of ngspice's is not found yet.
     - Unit test ``the_envelope_holds_each_depth_to_every_deeper_one`` (in both orders), and the bound check of ``sard aocv`` in CI (``doc/reports/aocv.md``).
   * - 46
     - Found by building AOCV. The first stage is driven by the middle slew of the grid (0.28 ns), slower than the chain's own slews, so its delay varies more than a stage inside the chain (5.2 ps at depth 1 against 8.9 ps at depth 16 from a rising input). The variance model ``a N + b N^2`` has no term for that, and its fit reads 3.1 ps at depth 1.
     - medium
     - None in the model, which the requirement gives. The report gives the measured and fitted sigma of every fit depth beside each other, and the check at depths 3 and 12 holds the result.
     - ``doc/reports/aocv.md``.
   * - 47
     - From the second review of the plan (its row 21). A 12-stage chain whose every stage output is captured puts each instance on a depth-1 path, so the script derates the long path at the depth-1 value, about 13 % above its 3-sigma late delay.
     - medium
     - The tapped chain is a case of its own: the check chain with every stage output captured, each of its 12 taps measured in the same deck. Built, stage k lies on the path of depth k and not 1, because every path to a later capture passes the earlier stages, so the script derates stage k at depth k. With the late derates held flat by row 45, the script's late figure at depth 12 is the one of the depth 12 check. ``sard aocv --paths`` retimes each endpoint's worst path from OpenSTA's nominal report with the derate of that path's own depth, and is held to the bound at depths 3 and 12.
     - The tapped case of ``sard aocv --paths`` in CI, in ``doc/reports/aocv.md``. The retimed paths are within at depths 3 and 12. The script misses at depth 1 from a rising input (early 10.0 % above mean less 3 sigma) and from a falling input at depths 5 and 7 (early -10.3 % and -10.1 %), the listed case ``case:aocv-tapped-script``, and the retimed path of depth 1 misses the same way, ``case:aocv-paths-tapped``. Unit test ``retimed_arrivals_match_opensta_derated_by_the_endpoint_depth`` holds the retiming to OpenSTA's own derated arrival.
   * - 48
     - Found by storing the results of the shared-instance deck. Magic lists an extracted wire's capacitors in no fixed order, so two extractions of met2_200 gave networks that differ in the order of their capacitors, and so decks and cache keys that differ between a full build and CI for the same values.
     - medium
     - The capacitors of an extracted wire are sorted by node, other net and value.
     - Unit test ``magic_capacitor_order_does_not_change_the_network``. The wire report of the full build, run again after the change, equals ``doc/reports/wires.md`` in every figure.
   * - 49
     - Found by building AOCV part 2. Derated by the longest path through it (depth 16), the shared instance of row 14 does not leave the short path under its 3-sigma late delay (+7.9 % and +10.4 %), because row 45 holds the late derate of every depth at the deepest one's. The early side shows the hazard: the short path's early arrival lies 11.2 % and 6.5 % above its mean less 3 sigma.
     - medium
     - None that changes the rule, which row 14 sets. The longest-path case is timed in every run with the shared-instance netlist and reported on both sides.
     - ``sard aocv --shared`` in ``doc/reports/aocv.md``, and the listed case ``case:aocv-longest-path-late``.
   * - 50
     - Found by measuring the cause of row 45 with benches of one clkinv_8 at stage 8 of the chain (a ramp of the chain's own 20-80 % slew, and the chain's own input waveform as a piecewise-linear source, into the same load), which are not committed. Our tables are measured with linear input ramps. Inside the chain the input waveform matches a ramp between 20 and 80 %, but reaches 90 % 14 to 16 ps and 95 % 33 to 38 ps later, which adds 7.4 ps (11.5 %) and 5.7 ps (9.0 %) to the cell delay at the same slew and load and slows the output slew by about 16 %, which OpenSTA carries into the next stage. The receiver's input capacitance and the wire's shielding are not the cause, because both make the stage in the chain faster than a table lookup. The first stage is driven by an ideal ramp, so depth 1 agrees within 5 %.
     - high
     - The product library is now characterised from a driver waveform (row 53), but the chain decks and the POCV benches keep straight ramps and are timed on the ramp library, so the derates of row 45 still carry the gap.
     - ``doc/reports/aocv.md`` gives OpenSTA's nominal delay beside ngspice's at every fit depth.
   * - 51
     - Found by building AOCV part 2. Two causes make the chains of a221oi_2 and mux2i_1 miss. OpenSTA's depth 1 delay is 6.1 % and 7.6 % (a221oi_2) and 5.1 % (mux2i_1, rising input) above ngspice's. And a stage of these cells is much slower with its output rising than falling (a221oi_2 from A1: 197.5 ps and 543.8 ps at depth 1), so the delays of odd and even depths alternate, which the mean line in depth cannot follow: its value at depth 1 is 286.0 ps against 197.5 ps measured, and the depth 3 check of a221oi_2 misses by 12.3 % late.
     - medium
     - None yet. Both cells are left out of the derates and listed with their margins. A mean model with a term for each output edge is the candidate, and the depth 1 gap is the one of row 50.
     - ``sard aocv clkinv_8 a221oi_2 mux2i_1`` in ``make run``, in ``doc/reports/aocv.md``, and the pending rows ``item5:aocv:chain:a221oi_2`` and ``item5:aocv:chain:mux2i_1``.
   * - 52
     - Found by building AOCV part 2. The Monte Carlo of the shared-instance deck (19 cells, 200 samples) took 1,780 ngspice seconds against 4,280 for the chains of clkinv_8, six decks at once on cores 2 to 7. Scaled from the 1107 s of ``sard aocv`` on two cores at 3659104, it would add about 460 s to CI, which held its hour on two cores by 41 s. A CI run of 164fab5 on two cores, with only the shared deck taken from stored results, spent 459 s on the cargo build and the unit tests against 360 s for the same step of 39dfab0 earlier the same day, and was stopped during ``sard pocv``, because the hour could not hold with the chain Monte Carlo (1107 s at 3659104) on the machine as it ran then.
     - high
     - CI does not simulate the Monte Carlo of the AOCV decks. ``make aocv-results`` stores the results of the chain and shared-instance decks of clkinv_8, as the runner caches them, in ``tests/fixtures/aocv_results`` after ``make run``. CI puts the eight Monte Carlo blocks into its cache before ``sard aocv --results-from``, and a block is taken only where the deck that CI writes, the ngspice version and every file the deck includes hash to the stored key; a deck with no stored result fails the run. The nominal run of each deck is simulated again and must give its stored measurements within a relative 1e-9, so the stored run stands for what ngspice gives on the machine. The fit, the derates, the scripts and every OpenSTA check run in CI. The chain decks also run in blocks of 50 samples, which saves four loads of about 10 s each a deck in the full build.
     - Unit tests ``stored_results_serve_a_fresh_build_of_the_same_decks`` (another netlist has no stored result and fails) and ``a_fresh_run_must_reproduce_the_stored_one`` (1.1e-9 off in either order fails, 0.9e-9 passes), and ``.ci/run`` on a clean clone.
   * - 53
     - Whole paths of clkinv_8 on met1 (fanout of four on 100 um, 24 stages on 500 um) timed 10.2 to 11.7 % fast in OpenSTA on ramp tables, because each stage's input has a slow tail that a ramp lacks.
     - high
     - Every combinational arc bench also runs from a driver waveform, and that product library is what OpenSTA times. Its ramp twin keeps the kit comparison.
     - ``sard paths`` in CI and ``make run`` on ``tests/cases/paths/paths.toml``, in ``doc/reports/paths.md``.
   * - 54
     - From the fourth review of the plan (its row 30). The wire stage check reads a waveform library against a ramp bench. met2_75 falling is +5.7 % on ramp tables, and with the tail's 5 ps in the table and none in the bench it would become +13 %, over the 10 % bound, and the kilohm fault would lose the clean pass it needs.
     - high
     - Every ngspice bench compared with OpenSTA on the product library takes the input edges that the Liberty names for the driven pin (``liberty::waveform::pin_edges``): the wire stage check and the timed paths. The pi check compares two ngspice models and keeps straight ramps.
     - Unit tests ``written_waveform_is_read_back_at_any_slew`` and ``a_pin_without_a_waveform_takes_the_ramp_and_a_missing_name_fails``, and the wire stage check in CI, where met2_75 is +8.3 % falling and +0.9 % rising at commit 11d184d, and the ``spef-kilohm`` fault of ``signoff/sample.toml``.
   * - 55
     - clkinv_8 fanout-of-four paths: slow ports up to +11.9 %, 500 um of met1 -10.7 %.
     - high
     - Product pin capacitance: the larger lumped load matching the pin's arrival at the pin or its cell's output.
     - CI's ``sard paths``; unit test ``pair_match_takes_the_larger_of_pin_and_output_in_both_orders``.
   * - 56
     - From the review of the product library. The POCV Liberty and the AOCV derate scripts had kept the ramp tables, whose whole paths are up to 11.7 % fast. Timed with the product library instead, the derates of the clkinv_8 check chain miss the depth 3 and 12 bound (late +13.8 to +14.2 % above mean plus 3 sigma, early above mean less 3 sigma).
     - high
     - Every POCV bench, sensitivity and Monte Carlo, takes the product library's driver waveform, and the POCV Liberty carries the product tables. The AOCV chains stay on the ramp library, whose benches take straight ramps like the chain decks, each derate script names that library in its first line, and AOCV on the product library is listed as not built.
     - Unit tests ``each_run_takes_both_edges_of_the_bench_source``, ``the_waveform_of_a_library_is_read_back_as_its_shape`` and ``each_instance_and_net_by_its_depth`` (the script's first line), the sign-off of ``signoff/pocv_sample.toml`` in CI, and the pending row ``item5:aocv:product-library``.
   * - 57
     - From the review of the product library. The second source of every arc deck, the waveform job and the timed paths were estimated to take CI to 3,204 to 3,750 s on two cores, over 50 minutes, and no two-core time had been measured.
     - medium
     - Measured instead: ``.ci/run`` of a36a51a took 2350 s on two cores (``taskset -c 0,1``), and the README gives each stage's time.
     - The CI table of the README, and the two-core time of each final commit.
   * - 58
     - clkinv_8 POCV fall_transition sigma at 0.15 ns, 50 fF: 0.879 against 0.283 ps Monte Carlo.
     - high
     - Step at most 1/20 transition; each centre held to a direct run, missed intervals split.
     - CI's ``sard pocv clkinv_8``.

A pending row is a row of ``signoff/pending``, which CI prints, and it stays until its part passes.
