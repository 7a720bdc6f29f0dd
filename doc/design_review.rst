Design review findings
======================

One row for each finding of the design review, and one for each case of a second reading of the design that held. "Covered by" names the test or run that shows the fix. A row whose part is not built yet says so and points at its row in ``signoff/pending``.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - LVS of the RC netlist against the kit CDL fails on every cell, and so does the plain netlist, because netgen treats the CDL's bare model names as black boxes.
     - serious
     - LVS runs on the plain netlist from the same ``.ext`` after the CDL devices are rewritten as ``sky130_fd_pr__`` X-cards. The RC netlist must hold exactly the matched devices, and every fragment of a signal net must reach its port through resistors.
     - ``extract-1`` (nor3_1 passes), ``extract-2`` (A and B labels swapped fail LVS), ``extract-16`` to ``extract-20`` (devices), and all eight cells matching uniquely in every CI run.
   * - R2
     - ebufn_4's load index already holds Z's own 5.2 fF, so simulating the index as external load counts it twice.
     - serious
     - Z's tables are simulated at the kit's external loads (its index less the kit's own 5.204 fF) and written with our Z capacitance added, as S1 of the second round requires. signoff's ``arcs`` items on Z's tables are 'tool:' rows, and ``jadel::three_state::check`` stands in.
     - ``three_state-2`` and ``three_state-3`` (load axis), ``three_state-25`` (OpenSTA's ``report_dcalc`` at ``set_load 0.0005`` against ngspice within 2 ps), ``three_state-18`` to ``three_state-24`` (the stand-in check), and ``tests/tools/three_state_check.tcl`` in CI.
   * - R3
     - One deck cannot hold both three-state edges, since a weak pull lets the floating output drift.
     - serious
     - Separate enable and disable decks (``templates/enable.sp``, ``templates/disable.sp``). The enable deck holds Z at the opposite rail through a switch that opens before the edge; the disable delay ends when the driver's current into a mid-rail source falls to 10%.
     - ``three_state-9`` to ``three_state-15`` (both decks, and a disable that never falls failing), ``three_state-16`` (one disable point within 25% of a hand estimate). The truth table tells Z apart (``logic-30``).
   * - R4
     - ABC cannot map without an inverter and a two-input gate.
     - serious
     - inv_1 and nand2_1 are on the cell list, characterised in CI and in the library. ``tests/tools/map.tcl`` maps ``tests/cases/adder4.v`` on the merged library and on each per-cell file with theirs, and OpenSTA times each result. ABC skips three-state cells, so a three-state cell maps ``tests/cases/bus4.v`` through a techmap of ``$_TBUF_`` onto it, and Yosys proves every mapped netlist equal to its design.
     - ``mapping-*`` tests (the cases, the pending rows both ways, a missing library, a Liberty without an inverter, an OpenSTA warning, no path, a listed miss, the bus case, a techmap with TE_B's sense swapped), and the CI step.
   * - R5
     - Sink responses left out the receivers' pin capacitance.
     - serious
     - ``jadel::stage`` attaches every receiver's rise or fall capacitance, and every three-state output's capacitance, before the awe reduction, the Pade fit and the pi model.
     - The tree3 case of ``bin/jadel check -against spice -stages`` (every sink within 1.1% of ngspice in delay and 2.6% in slew). The Elmore fault was caught at r3:A's slew until T4, and is now caught at straight_m2's sink.
   * - R6
     - The full grid does not fit CI.
     - serious
     - Arc decks are split by input slew, so each row has its own run length and internal step and the rows run in parallel. Each arc's later rows take the settle tail their loads need from its first row, split into a light and a heavy deck where that pays. CI characterises all eight cells afresh and signoff runs on what CI has just built, in 1459 s on 2 cores (the budget table of ``doc/design.md``).
     - CI prints each step's time. ``doc/design.md`` gives the budget with the runs that made it.
   * - R7
     - Refining the grid inside every run triples the cost.
     - serious
     - ``bin/jadel grid`` decides the added points once per cell and corner into ``grids/typical.tcl``, committed with its generator. Fixed unseen points in every arc, simulated in row decks of their own, catch a grid that has become too coarse.
     - ``grid-*`` tests of the add-or-not rule just past 2.5% and 1 ps each way, and of the four-point limit in both input orders. ``grid-22`` to ``grid-31`` for the unseen rule and the committed lists, ``check-*`` for the unseen check, and ``bin/jadel check -against spice -points unseen``.
   * - R8
     - Fault copies and extra runs were not budgeted.
     - serious
     - The slew-threshold fault's build characterises buf_8 alone, and the merged library keeps the other cells. The unseen points run as row decks of their own. The two stage faults run only the stage check of straight_m2 or of the victim, whose replays the copied build already holds.
     - signoff's ``faults`` check, and the budget table of ``doc/design.md``.
   * - R9
     - One Ceff and a ramp miss the stage bound on a resistive net.
     - serious
     - The Thevenin driver is built and reported as ``dmp``; on straight_m2 it still left the driver slew 9 to 11% slow, against 45 to 52% with one Ceff and a ramp. The stage's driver is the cell's own output current, gated to the table (T1).
     - ``stage-8`` and ``stage-9`` (the Thevenin closed forms against ngspice), ``stage-27`` to ``stage-31`` (the current source), and the straight_m2 case of the stage check (worst 0.69 of the allowance).
   * - S1
     - ebufn_4's load axis gave negative external loads, because our Z capacitance (8.3 to 10.5 fF) is larger than the kit's 5.204 fF.
     - serious
     - We simulate the kit's external loads (index less 5.204 fF) and write our index as those loads plus our Z capacitance, measured with the driver off in both states of A, the larger one used.
     - ``three_state-2`` to ``three_state-4`` (every simulated load positive, the written axis increasing, the kit index less our own Z capacitance failing), ``three_state-6`` and ``three_state-7`` (both states of A, the larger taken in either order), ``three_state-17``.
   * - S2
     - Contact-to-gate resistance was counted twice, once by ``extresist`` and once by the models' ``rsh`` times ``nrd``, and Magic's RC netlist carried each net's coupling capacitance a second time as capacitance to the substrate.
     - serious
     - Capacitors are taken once from the ``.ext`` and checked against the C-only extraction. Contacted terminals move to their contact node with ``nrd`` or ``nrs`` by the models' definition, Magic's diffusion and contact resistance is taken out of its resistors, and ``sa``, ``sb`` and ``sd`` come from the layout.
     - ``terminals-1`` to ``terminals-7`` (capacitance, a doubled fragment capacitor, 0.0099 against 0.0101 fF, 1% above 1 fF), ``terminals-10`` and ``terminals-11`` (nor3_1's X4 and X5 against values computed in the test's comments from the layout's rectangles), ``terminals-12`` (a terminal given both fails), all eight cells in every CI run, and ``doc/reports/extraction-study-typical.md``.
   * - S3
     - Characterising only left-out cells deleted the merged library, so ABC had no two-input gate and the slew fault's copy had no library.
     - serious
     - The merged file is made from every per-cell file present. Mapping the merged library stands on ``signoff/pending`` as a project row naming the missing cell while inv_1 or nand2_1 is left out, and the slew fault characterises buf_8, which is in the library.
     - ``characterise-6`` to ``characterise-11``, ``mapping-*``, and the CI step that maps ``tests/cases/adder4.v``.
   * - S4
     - A replay of the raw flat extraction would report the cells' own extraction differences as delay-model error.
     - serious
     - The replay joins each cell's characterised netlist with the SPEF's unreduced RC, and the flat extraction only makes the SPEF.
     - ``replay-22`` (buf_8 on a lumped load finds its own table within 0.12%), and the lumped check that the stage check runs first for every driver arc.
   * - S5
     - Row decks departed from the requirement's one deck per arc.
     - serious
     - None, for a measured reason: on nor3_1's A arc the eleven row decks took 14.6 s together against 42 to 83 s for the whole-arc deck, all within 0.7 ps. The README states it. With a 10 ps ceiling and ngspice's default tolerances the two differed by 1.22 ps on a transition, so the templates tighten ``trtol`` to 0.1 and ``reltol`` to 1e-4.
     - ``deck-15`` runs inv_1's whole-arc deck beside its row decks and requires every value within 0.5 ps.
   * - S6
     - Junction capacitance counted twice could not explain the extra capacitance, since the gate-only net A had three times its C-only value too.
     - minor
     - The cause was found in ``extresist``, which moves every coupling capacitor to the substrate on both of its nets while ``ext2spice`` keeps it, and is described in ``doc/design.md``.
     - ``terminals-2`` (Magic's own RC netlist fails the capacitance check).
   * - S7
     - The shared stage rules would have added receiver and Z capacitance a second time to the transistor-level replay.
     - minor
     - Only the ``-when`` and edge rule is shared. Capacitances are added in the stage alone, and the replay's receivers are transistors.
     - ``replay-1`` to ``replay-4`` (deck text with no added capacitance), and the bus2 cases of the stage check.
   * - S8
     - The rule on a left-out cell's listed error had no tolerance.
     - minor
     - 0.5 points.
     - ``report-12`` to ``report-23``, and the CI step "kit median per cell".
   * - M1
     - Every written library kept the kit's library name, and OpenSTA warns when a second one is read.
     - minor
     - Each file has its own library name, ``jadel_typical_CELL`` or ``jadel_typical``.
     - ``liberty-*`` tests read two of our files in one OpenSTA session without a warning. CI reads every written file.
   * - M2
     - Magic wrote ``.ext`` files into the kit's folder.
     - minor
     - The extraction script sets ``extract path`` under ``build/extract/``, and the extraction fails if a new extraction file appears in the kit's folder.
     - ``extract-30``.
   * - M3
     - A committed SPEF goes stale when a drawing changes.
     - minor
     - ``bin/jadel nets -check`` draws and extracts every stage again in each CI run and fails at the first line where a committed drawing, Verilog netlist or SPEF differs from the fresh one.
     - ``nets-41`` and ``nets-41.1`` (a drawing labelled every 20 um instead of 10 leaves the committed SPEF stale and fails); the CI step "drawn stages".
   * - M4
     - The cache key hashed the model path, not the models.
     - minor
     - The key hashes the text of every model file the corner loads, once per corner, with the deck, its netlists, the ngspice version and the ``.spiceinit``.
     - ``spice-*`` tests: a changed netlist gives a new key, a failed run leaves no entry.
   * - M5
     - On straight_m2's rising sink most of the bound is spent before the driver model counts.
     - minor
     - No change to a bound. ``doc/reports/reduce-typical.md`` prints each sink's awe error against the unreduced network in ngspice, and ``build/check/stages-typical.csv`` every stage figure with its error and allowance.
     - The CI steps "awe against the unreduced networks" and "stages against ngspice and OpenSTA".
   * - T1
     - With the Thevenin driver, straight_m2 missed: the source's tail after its ramp ends is slower than the transistor's, so the driver slew came out 9 to 11% slow.
     - serious
     - The driver is the cell's own output current, from an ngspice sweep at the arc's final input state, gated by 1 - exp(-(t - t0)/tau) fitted to the table at the net's whole capacitance and integrated on the pi model. The probes that did not meet the bound are listed in ``doc/design.md`` (Stage check, Results).
     - ``stage-27`` to ``stage-31`` and ``stage-36``, and the stage check in CI (straight_m2 worst 0.69 of the allowance).
   * - T2
     - The aggressor missed: with the victim's driver pin held at 0 V its slews came out 26 to 41% slow, because the victim's inv_1 lets its net follow the aggressor.
     - serious
     - A coupled net is integrated as its reduced network, each neighbour held by its driver's own output current at the state that holds it low.
     - ``stage-33`` (a held pair against ngspice), ``stage-34``, and the aggressor and victim cases of the stage check (worst 0.59 and 0.09).
   * - T3
     - fanout missed: four buf_8 inputs take less charge than their Liberty capacitance before the driver's 50% point and more after it, so inv_1's fall delay came out 12 to 21% late and its slews 12% off.
     - serious
     - Our Liberty gives every input pin receiver_capacitance1 and receiver_capacitance2 over its slew index, and the stage times each receiver on the first until its input's threshold and on the second after it, repeating the lookup until the slews settle.
     - ``receiver-*`` tests, and the fanout case of the stage check (worst 0.90).
   * - T4
     - Two long minimum-width lines behind buf_8, long_m1 and long_m2, shield three quarters of their capacitance on the falling edge, and there the pi form gave the falling slew 7 to 8% fast at the driver and 10 to 11% fast at the near sink, with no note (the run named in ``doc/design.md``, Stage check, Results).
     - serious
     - The pi model gave the far charge back too soon, and the DC current left out the output's own capacitance, which worked the other way. The awe stage now integrates the reduced network, with the output's own capacitance from a triangle deck at the driver pin and in the fit, and fits its sinks at 1%. The reduction's passes eliminate no two neighbours, which makes ``-fmax`` hold on a chain, and its default is 100 GHz. The Elmore fault moved to straight_m2, since tree3's driver no longer takes moments. The probes are in ``doc/design.md`` (Stage check, Long lines).
     - ``stage_check-16`` (the pi form misses long_m2's falling slews, the network form holds them), ``stage-39`` (Ceff against a closed form), ``stage-40`` and ``stage-45`` (the table given back with the own capacitance, and a three-state driver's exchange), ``stage-44`` (the output charge against an AC analysis), ``reduce-45`` (an even chain), ``stage_check-15`` (Ceff over the total in the report), and both long lines in the stage check (worst 0.68 and 0.82).
   * - T5
     - Chained on adder4's paths, each stage's sink slew passed on as the next input slew, jadel's stages came out 9.2 to 10.0% fast against a whole-path ngspice run, while each stage alone met ngspice. A gate's output ends in a long tail that a straight ramp of the same 20 to 80% slew does not have (``doc/design.md``, Timed paths).
     - serious
     - Every stage after the first takes the slew at which the driver waveform, from its 50% point, encloses the area of the waveform that the stage before gave its input, up to the moment the stage's own output crosses. The stage gives its sinks' waveforms to 99% of the swing for that.
     - ``paths-13`` (a two-stage chain against two ``jadel::stage`` calls and areas integrated in the test), ``paths-11`` and ``paths-12``, and the CI step "whole timed paths" (worst -3.3%).

Third round
-----------

The third round numbers its findings T1 to T8, apart from the rows T1 to T5 above. The rows here are those of the third round that the extraction work and the timed paths concern. The others belong to parts not built yet and stand on ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - T2
     - OpenSTA carries one slew per pin, the worst over the cell's inputs, while the deck holds the side inputs still, so a slow side input would have failed a correct library on OpenSTA's path delay.
     - serious
     - OpenSTA times each path with every side input of a path cell tied by ``set_case_analysis`` to the deck's state. OpenSTA 3.1.0 still took a disabled side arc's slew at the cell output, so each side arc is also disabled with ``set_disable_timing``. The report gives the path as the design stands beside it, and marks an output slew that comes from another input.
     - ``paths-10`` (nand2_1 with a 0.28 ns slew on its side input, timed with and without the case analysis), and the CI step "whole timed paths".
   * - T3
     - A cell left out at a corner would have stopped the path gate on every run, since OpenSTA could not link a netlist mapped with it.
     - serious
     - The mapped netlists are committed beside ``tests/cases/paths.tcl``, OpenSTA also reads the left-out file to link, and a path through a left-out cell is reported as not timed under that cell's pending row. Once the row is gone the path is timed again, and a run with no path timed fails.
     - ``paths-5`` (a path through a listed cell is not timed, and is timed once its row is gone).
   * - T6
     - Rounding would not have made extraction repeatable, since a value near a rounding boundary still flips. Three extractions of fa_1 gave three netlists.
     - minor
     - Every Magic run goes through ``setarch -R`` and stops when that fails. Magic also runs in its job folder with relative names and a fixed environment, since its addresses followed the length of the build folder's path even without randomisation. No value is rounded. The drawn stages' committed files must now equal the fresh ones exactly.
     - ``extract-7.2`` (fa_1 extracted three times, identical netlists), ``extract-7.1`` (a setarch that fails stops the run), ``nets-35.1`` (one unit in a SPEF value's last digit fails), the CI step "drawn stages", and ``make library`` on a fresh clone in another folder reproducing ``liberty/typical/`` byte for byte.

Cases from a second reading of the design
-----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - Case
     - What held
     - Fix
     - Covered by
   * - 1
     - CI rebuilt only a sample and signed off older committed tables for the other cells.
     - CI characterises every cell of the written library afresh and runs signoff whole on that library. Row decks keep the run within the CI budget without dropping arcs.
     - The CI step "characterise buf_8 nor3_1" and signoff's ``rebuilt``.
   * - 2
     - The RC netlist check renamed fragments by suffix and so accepted a drain fragment with no resistor to its net.
     - Every fragment of a signal net must reach its port through resistors, and no resistor may join two nets.
     - ``extract-10`` (one resistor deleted), ``extract-11``, ``extract-12``, ``extract-13``.
   * - 3
     - A stage arc named neither its side state nor which pin's edge it meant.
     - A ``-when`` state and the output edge pick one timing group, whose side values the stage, the ngspice replay and OpenSTA all use. A stage without ``-when`` on an arc with several states fails, listing them.
     - ``stage-13`` to ``stage-17``, and the carry cases of the stage check (fa_1 A to COUT in both states, within 1.6%).
   * - 4
     - Sink poles and residues came from the bare SPEF net, before the receivers were attached.
     - Poles, residues, node eliminations and the pi model are computed in the stage after the receiver capacitances are attached.
     - As R5.
   * - 5
     - The stage load left out the capacitance of three-state outputs on the net.
     - Every three-state output's Liberty capacitance is attached at its pin node, the active driver's included.
     - The bus2_d1 and bus2_d2 cases of the stage check (each ebufn_4 driving with the other in Z, within 4.8%).
