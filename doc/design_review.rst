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
     - inv_1 and nand2_1 are on the cell list. They are extracted but not characterised yet, so mapping is not built.
     - ``build:yosys_mapping`` in ``signoff/pending``. Yosys reads every written Liberty in CI.
   * - R5
     - Sink responses left out the receivers' pin capacitance.
     - serious
     - Not built yet: the stage command attaches the receiver capacitances before reduction and the Pade fit.
     - ``build:stage_receiver_poles`` in ``signoff/pending``.
   * - R6
     - The full grid does not fit CI.
     - serious
     - Arc decks are split by input slew, so each row has its own run length and internal step and the rows run in parallel. CI characterises every cell of the written library afresh and signoff runs on what CI has just built.
     - CI prints each step's time. ``doc/design.md`` gives the budget with the runs that made it.
   * - R7
     - Refining the grid inside every run triples the cost.
     - serious
     - ``bin/jadel grid`` decides the added points once per cell and corner into ``grids/typical.tcl``, committed with its generator.
     - ``grid-*`` tests of the add-or-not rule just past 2.5% and 1 ps each way, and of the four-point limit in both input orders.
   * - R8
     - Fault copies and extra runs were not budgeted.
     - serious
     - Not built yet: the planted faults and the unseen points.
     - ``build:fault_*`` and ``build:unseen_points`` in ``signoff/pending``.
   * - R9
     - One Ceff and a ramp miss the stage bound on a resistive net.
     - serious
     - Not built yet: the Thevenin driver of the stage command.
     - ``build:stage`` in ``signoff/pending``.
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
     - Not built yet: the drawn nets and their SPEF.
     - ``build:nets`` in ``signoff/pending``.
   * - M4
     - The cache key hashed the model path, not the models.
     - minor
     - The key hashes the text of every model file the corner loads, once per corner, with the deck, its netlists, the ngspice version and the ``.spiceinit``.
     - ``spice-*`` tests: a changed netlist gives a new key, a failed run leaves no entry.
   * - M5
     - On straight_m2's rising sink most of the bound is spent before the driver model counts.
     - minor
     - No change to a bound. Not built yet: the stage report prints each sink's reduction error.
     - ``build:stage`` in ``signoff/pending``.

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
     - Not built yet. The rule in ``doc/design.md``: a ``-when`` state and the output edge, used alike by stage, the ngspice replay and OpenSTA.
     - ``build:stage`` in ``signoff/pending``.
   * - 4
     - Sink poles and residues came from the bare SPEF net, before the receivers were attached.
     - Not built yet. The rule in ``doc/design.md``: poles, residues and node eliminations are computed in stage after the receiver capacitances are attached.
     - ``build:stage_receiver_poles`` in ``signoff/pending``.
   * - 5
     - The stage load left out the capacitance of three-state outputs on the net.
     - Not built yet. The rule in ``doc/design.md``: every three-state output's Liberty capacitance is attached at its pin node, the active driver's included.
     - ``build:stage_three_state_load`` in ``signoff/pending``.
