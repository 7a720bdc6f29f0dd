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
     - Not built yet: ebufn_4 is not characterised. The rule is that the external load is the index less our measured Z capacitance, and signoff's Z-table items become 'tool:' rows with our own check standing in.
     - ``build:ebufn_4_z_tables`` in ``signoff/pending``.
   * - R3
     - One deck cannot hold both three-state edges, since a weak pull lets the floating output drift.
     - serious
     - Not built yet: separate enable and disable decks.
     - ``build:three_state_decks`` in ``signoff/pending``. The truth table already tells Z apart (``logic-30``).
   * - R4
     - ABC cannot map without an inverter and a two-input gate.
     - serious
     - inv_1 and nand2_1 are on the cell list and characterised in CI. ``tests/tools/map.tcl`` maps ``tests/cases/adder4.v`` on the merged library and on each per-cell file with theirs, and OpenSTA times each result. Both miss the kit median today and are left out, so the merged case stands on the pending list.
     - ``mapping-*`` tests (the cases, the pending row both ways, a missing library, a Liberty without an inverter, an OpenSTA warning, no path), and the CI step. ``build:yosys_mapping_merged`` in ``signoff/pending``.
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
     - ``bin/jadel grid`` decides the added points once per cell and corner into ``grids/typical.tcl``, committed with its generator. Fixed unseen points in every arc, simulated in row decks of their own, catch a grid that has become too coarse.
     - ``grid-*`` tests of the add-or-not rule just past 2.5% and 1 ps each way, and of the four-point limit in both input orders. ``grid-22`` to ``grid-31`` for the unseen rule and the committed lists, ``check-*`` for the unseen check, and ``bin/jadel check -against spice -points unseen``.
   * - R8
     - Fault copies and extra runs were not budgeted.
     - serious
     - The slew-threshold fault's build characterises buf_8 alone, and the merged library keeps the other cells. The unseen points run as row decks of their own, 12 decks of three copies for buf_8 and nor3_1. The other planted faults are not built yet.
     - signoff's ``faults`` check, and the budget table of ``doc/design.md``. ``build:fault_elmore_total`` and ``build:fault_coupling_lost`` in ``signoff/pending``.
   * - R9
     - One Ceff and a ramp miss the stage bound on a resistive net.
     - serious
     - Not built yet: the Thevenin driver of the stage command.
     - ``build:stage`` in ``signoff/pending``.
   * - S5
     - Row decks departed from the requirement's one deck per arc.
     - serious
     - None, for a measured reason: on nor3_1's A arc the eleven row decks took 14.6 s together against 42 to 83 s for the whole-arc deck, all within 0.7 ps. The README states it.
     - ``deck-15`` runs inv_1's whole-arc deck beside its row decks and requires every value within 0.5 ps.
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
