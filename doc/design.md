# jadel design

jadel turns the kit's layout of a sky130_fd_sc_hd cell into NLDM Liberty whose every number comes from our own ngspice runs. A cell goes through four steps. Magic extracts it with R and C, netgen checks the extraction against the kit CDL, one ngspice deck finds its logic and arcs, and one deck per arc, side state and input slew measures delay and transition over the load axis. The Liberty writer repeats the shipped corner's header as read and fills the tables. The sign-off command `signoff` then simulates the same extracted netlist again and judges the result.

This page describes what is built. The parts that are not built yet stand on `signoff/pending`, and the rules they must follow are given at the end.

## Corners

| Corner | Shipped header | Models | VDD | Temperature |
|---|---|---|---|---|
| typical | sky130_fd_sc_hd__tt_025C_1v80 | section tt of `libs.tech/combined/sky130.lib.spice` | 1.80 V | 25 C |

The header gives units, thresholds, `slew_derate_from_library`, operating conditions, `voltage_map` and the normalized driver waveform. From each cell of the shipped Liberty we read only the index values of its delay tables and no table value. An unknown kit or corner name fails with a message that lists the known ones.

## Extraction

`magic/extract_cell.tcl` loads the kit's `.mag` with `extract path` under `build/extract/CELL/`, so that Magic never writes into the kit's folder. From one `.ext` it writes three netlists: a plain one for LVS (`ext2spice lvs`), a C-only one (`cthresh 0`) that serves as the reference for capacitance, and Magic's RC netlist (`extresist` with `cthresh 0` and `rthresh 0`). We take the devices and resistors of the RC netlist, rebuild its capacitors and source and drain terminals by the two rules below, and write the result to `build/extract/CELL.spice`. The supply nets VPWR, VGND, VPB and VNB are ideal: their fragments are merged into the port, because rail drop belongs to power-grid analysis. Signal nets keep every R and C, coupling included.

### Across the kit

The rules serve any cell of the kit, not only the eight we characterise. `bin/jadel extract -kit` extracts every combinational cell of sky130_fd_sc_hd, which is every LEF macro with no pin of `USE CLOCK`, less the taps, fills, decaps, diodes, the tie cell conb, the probes and the lpflow cells. Each cell runs in a tclsh of its own, so one failure never stops the others, and `doc/reports/extraction-kit.md` gives the count and each failing cell's first message. A cell that fails must stand on `signoff/pending` as `build:extract:CELL`, and the command exits 1 when a failing cell has no such row or a listed cell extracts.

The first survey, `bin/jadel extract -kit` at c4d533a on 2026-12-20, extracted 245 of 317 cells and stopped 72 in seven ways. Each was fixed in the rule it came from, as the subsections below describe, and the survey in `doc/reports/extraction-kit.md`, run after the fixes on the same day, extracts all 317. None of the fixes changed a netlist of the eight locked cells, compared byte for byte before and after each. The figures quoted for single cells in the subsections below are read from those cells' extraction files in the runs of `jadel::extract` behind each fix, on 2026-12-20.

| Failure | Cells | Smallest case | Cause | Fix |
|---|---|---|---|---|
| netgen's device count differs | 9 | a21oi_2 | the layout draws one transistor chain per finger where the CDL shares one middle net | identical chains' middle nets are joined in both netlists (Checks) |
| terminal fragment with no resistor path | 6 | einvp_2 | a port label over a contact, renamed away when the terminal rule joined two nodes | the joined node keeps the net's name (Source and drain resistance) |
| negative capacitor | 18 | and2_1 | `extresist` gives some fragments a negative share, which `ext2spice` writes as a capacitor | Magic's capacitors are replaced anyway, so that netlist is read with them (Capacitance) |
| no resistor beyond a node holds the contact | 27 | and2_0 | Magic joins every cut of a diffusion, and two terminals' branches meet before their contact | contact groups take every cut of their diffusion and merge where they meet |
| Magic's resistor smaller than its diffusion and contact | 5 | nand2b_2 | cuts outside the gate's width, dead-end stubs, meeting groups | the same groups, and stubs left hanging from the contact node |
| two terminals of one device joined straight | 6 | mux2i_1 | a net of two contacted terminals is one merged resistor | that resistor holds both contacts |
| more than one subcircuit | 1 | macro_sparecell | a hierarchical layout | subcells flattened in Magic and in the CDL (Hierarchical cells) |

`tests/cases/kit_cells.tcl` holds the 27 kit cells that CI extracts in every run, written by `tests/tools/kit_cells.tcl`. For each failure class it takes the cell with the fewest devices that showed it, and for each function family (drive strength, inverted inputs and output sense set aside) with three or more transistors of one kind in series and no member among the eight, the member with the fewest devices. Each class has a test on its smallest case in `tests/extract.test` or `tests/terminals.test`.

### Hierarchical cells

macro_sparecell is built from other kit cells, two nand2_2, two nor2_2, two inv_2 and a conb_1. Magic flattens every subcell instance into the cell before it extracts, so that all three netlists are flat like every other cell's, and it saves the flat layout as `build/extract/CELL/layout.mag`, from which the terminal rule takes its geometry. For a flat cell that file equals the kit's `.mag`. The subcells' labels are dropped in the flattening, since `extresist` (Magic 8.3.629) crashes on the `instance/label` net names that they would leave, and the inner nets take Magic's generated names. On the CDL side, each instance line is replaced by the devices of its kit cell, with the inner nets and devices named after the instance.

conb_1 ties its outputs through two `sky130_fd_pr__res_generic_po` poly resistors, which Magic writes as two-terminal devices. The terminal rule leaves them as Magic wrote them. Their bodies are nodes of the `.ext` with no capacitance, and we drop them from the capacitance bookkeeping only while that holds. The kit CDL gives these resistors no w or l, so LVS checks their connections only. Every property that the CDL does not give for a model is left out of the netlist that netgen reads, and the netlist's second comment line lists what went.

### Capacitance

Magic's RC netlist carries far more capacitance than its C-only extraction of the same `.ext` (nor3_1's Y 1.57 fF against 0.83 fF). The cause is in `extresist`, which adds each coupling capacitor's value to both of its nets as capacitance to the substrate and spreads that over the net's fragments, while `ext2spice` writes the coupling capacitors as well. The fragments thus carry the coupling a second time, and the net's own substrate capacitance sits once on its port node. We drop every capacitor of Magic's RC netlist and take the `.ext` values once. A net's substrate capacitance is spread over its fragments in the proportions `extresist` gave them, and a coupling capacitor joins the two nets' anchor nodes, which are the node named after the net or else its largest fragment. Magic writes a port node once for each of its labels, each with a share, so the shares of one node are summed.

A share can be negative, on a port node as on a terminal fragment or an inner node. In and2_1, VGND.t1 gets -3.06 aF, which `ext2spice` writes into the RC netlist as a capacitor of -0.00306 fF. The sign comes from `extresist`'s area count. Each node collects the area of the tiles around it, and a tile that holds a single breakpoint away from a device enters with its area negated (`ResCalcEastWest` in Magic's `resis/ResMakeRes.c`). That node is thus short by twice the tile's area, and every share of the net is scaled by a total that is short by as much. We read Magic's RC netlist with its negative capacitors, since we replace every one of them, and a node whose shares add up to less than zero counts as zero weight. The net keeps its `.ext` total, and that node's share goes to the other fragments of the net in their proportions. Magic's output does not say which tiles a node holds, so the true area of such a fragment, or the error in a share that stays positive, cannot be recovered from it.

The capacitance check then requires each net's capacitance to every other net and to the substrate, and its total, to equal the C-only netlist's within 1% or 0.01 fF, whichever is larger.

### Source and drain resistance

The combined models add `rsh` times `nrd` (or `nrs`) in series with each diffusion terminal, where `nrd` is the distance from the middle of the contact to the gate over the width. `extresist` draws the same stretch of diffusion, with the contact's resistance, as resistors. Counting both would count that resistance twice, and leaving `nrd` unset would give every terminal the models' default of 0.14/w, about 259 Ohm at w = 1 um on a pfet, stack diffusions included. One rule serves every terminal, supply or signal. A contacted terminal moves to its contact node and gets `nrd` or `nrs` by the models' definition, measured on the layout from the gate edge to the middle of the nearest contact on that side. An uncontacted stack diffusion keeps Magic's resistor with `nrd = nrs = 0`, since the definition gives it no value.

Magic merges resistors in series, so the contact node is often gone from its network. In nor3_1, Y's branch to X4 is one 223.3 Ohm resistor, which holds three pdc cuts at 585 Ohm each (195 Ohm), 0.135 um of p-diffusion at 197 Ohm per square (26.6 Ohm) and 1.7 Ohm of local interconnect. We therefore take out of each resistor the diffusion and contact resistance that Magic drew into it, by Magic's own sheet and contact values from the technology file, and keep what is left as interconnect from the contact node on. A contact counts one cut for each 0.17 um square that the output style's cut rule fits. A branch between a terminal and a node that several terminals of one contact share is diffusion alone and goes whole, and the resistor on from that node holds the contact. A remainder below zero by more than 5 Ohm and 10% stops the cell.

Magic gives every cut its own contact resistor and joins all cuts that a diffusion reaches without crossing a gate, whether or not they stand in front of the gate. A terminal's contact therefore holds its nearest cuts and every other cut of its diffusion that lies nearer to it than to any other contacted terminal, and terminals that share a cut form one group. nand2b_2's X1 has a second cut below its gate, and Magic's 168.5 Ohm holds 38.6 Ohm of diffusion and both cuts in parallel (92.5 Ohm). Where the branches of two groups in one diffusion meet at one node, Magic has taken the diffusion between their cuts into its reduction, and the groups become one contact of all the diffusion's cuts. In and2_0, X0 and X1 face different cuts and meet at VPWR.n0, from which 218.9 Ohm holds the three cuts (195 Ohm). Three more forms of Magic's network are read as follows.

| Form | Example | Rule |
|---|---|---|
| dead-end diffusion beyond a terminal | o221ai_1's X9 drain, a 69.6 Ohm stub | carries no current and stays, hanging from the contact node |
| a net of two contacted terminals, merged into one resistor | mux2i_1's a_27_297, 653.6 Ohm | the resistor holds both terminals' diffusion and contact, and 210.4 Ohm of interconnect stays between the two contact nodes |
| a contacted terminal joined to an uncontacted one in its diffusion | xor3_4's X15 source, 51.4 Ohm to X11's | Magic's resistor stays as the uncontacted terminal's diffusion, with `nrs = 0` |

A resistor that joins two contacted terminals and cannot hold both contacts stops the cell, as does a terminal whose only path leads through another terminal.

Magic's reduction turns loops of diffusion, cuts and local interconnect into stars, and a star's resistors no longer split into diffusion, contact and interconnect. Where two groups meet, we take the branches whole as diffusion and the contact from the resistor on, so the interconnect kept there also holds the share of the diffusion between the cuts that the star moved into it. In mux2_2 the branches of X7 and X10 are 87.5 and 109.2 Ohm against 38.6 and 50.0 Ohm of diffusion, and R82 keeps 88.9 Ohm after its two cuts. The error stays within one cut's resistance, and an exact split would need Magic's network before reduction. `build/extract/CELL/terminals.txt` lists each terminal with its contact node, cut count, `nrd` or `nrs`, the resistance Magic had on it and the interconnect kept.

A port label drawn over a contact puts the port node on the contact. In einvp_2, Z's node lies 0.2 Ohm beyond the cut of the nfet contact, so the resistor from the node behind the cut keeps 0.2 Ohm once the contact is taken out. A resistor left at 1 Ohm or less joins its two nodes, and the joined node keeps the name of the net where one of them has it. Named after the inner node, it would leave the port with no resistor, and the connectivity check would stop the cell.

`sa`, `sb` and `sd` come from the layout as BSIM4 defines them. `sa` and `sb` are the distances from the gate's edges to the ends of its diffusion, across any other gates in it, and `sd` is the distance to the nearest neighbouring gate in the same diffusion, or 0. The kit CDL gives sa = sb = 0.265 and sd = 0.28 on every device of the eight cells, where the layout gives, for instance, 0.26, 1.1 and 0.27 for nor3_1's X4. `terminals.txt` lists both. We choose every value by these definitions and never because it moves the kit median. `doc/reports/extraction-study-typical.md` records the kit median after each rule.

### Checks

The extraction of a cell stops with a message naming the fault when any of these checks fails.

| Check | Passes when |
|---|---|
| LVS | netgen reports a unique match, with no property or pin error |
| devices | Magic's RC netlist holds exactly the LVS-matched devices, with the same model, sizes and terminal nets of the plain netlist (before stack nets are joined) once `.tN` and `.nN` suffixes are removed |
| connectivity | every fragment of a signal net reaches its port through resistors, and no resistor joins two nets, before and after the terminal rule |
| capacitance | each net's capacitance to every other net and to the substrate equals the C-only extraction's within 1% or 0.01 fF |
| terminals | no terminal with `nrd` or `nrs` above zero sits on Magic's gate-edge node with a resistor still attached, and the layout and Magic's network agree on which terminals are contacted |
| ports | the CDL subcircuit, the LEF `PIN` statements and the `.mag` port labels name the same ports |

netgen compares the plain netlist with the kit CDL after each CDL M-card is rewritten as an X-card of its `sky130_fd_pr__` subcircuit, since netgen treats bare model names as black boxes. The connectivity check exists because the suffix rule alone would accept a drain fragment that no resistor joins to its net. The truth table would still be right, one finger of the output stage would be lost, and the arc would be slower than the layout.

The CDL draws a stack of m fingers as one chain of m-fold devices whose middle nets all fingers share, while the layout often builds one chain per finger with middle nets of its own. In a21oi_2 the two A1-A2 chains have the middle nets `a_114_47#` and `a_285_47#`, where the CDL has one net `sndA1`. netgen merges parallel devices only, so its device counts differ and the comparison fails. Identical chains between the same nets hold their middle nets at one voltage, so we join such nets in both netlists before netgen sees them (`build/extract/CELL/lvs.spice` and `cdl.spice`). A net is joined only when no port names it, only sources and drains touch it, and it sees the same devices as its partners, by model, w, l, gate, bulk and far-side net, in the same proportions. A chain with its gates in the other order, or with another width, keeps its own net and fails LVS. The join renames nets and leaves every device as it is, so the device check still compares the RC netlist with Magic's plain netlist one device at a time, on Magic's own nets.

Magic writes widths in micrometres (`w=0.65`), which the models read through the `.option scale=1.0u` in `models_global.spice`, as they read the kit netlist's `w=650000u`.

### Repeatable runs

Magic walks some of its hash tables in address order, so two extractions of one layout used to differ in the sixth digit. In the probe that opened this work (2026-12-20), three extractions of fa_1 gave three netlists, and `make library` on a fresh clone moved 14 Liberty lines. Rounding would not help, since a value near a rounding boundary still flips. Every Magic run therefore goes through `setarch -R`, which turns off address-space randomisation, and stops when that cannot be had. That alone left the addresses depending on the length of every path and environment string in the process. Under `setarch -R`, `jadel::extract -cell fa_1` with the build folder set to three paths of different length gave netlists that differed in their last digits (2026-12-20). So Magic runs in its job's folder with relative names only. `run.tcl` holds the script's own text rather than a path to it, a layout from outside the kit is copied in and loaded by its name, and the environment is fixed (`PATH`, `PDK_ROOT`, `HOME` and `LC_ALL`). A test extracts fa_1 three times and requires identical netlists. Capacitors are also sorted and renumbered, so the order of Magic's output never reaches the netlist.

## Logic and arcs

The truth-table deck holds two copies of the cell for every input vector and reads each output with `op`. In the first copy the output goes to ground through 1 GOhm, and in the second it is pulled to VDD/2 through 1 MOhm. An output is 1 when both copies are above 90% of VDD and 0 when both are below 10%. It is high impedance when the first copy sits at a rail and the second stays at VDD/2. Anything else fails and names the vector.

From the table we derive the minimised `function`, `three_state` from the vectors that float the output, one arc for each (input, output, side state) in which the input moves the output, with that state's sense, and `when` and `sdf_cond` from the side state. Each arc becomes one timing group.

## Decks

A deck is a filled template from `templates/`. An arc deck covers one arc, one side state and one input slew, with both edges: the input rises, the output settles, the input falls and the output settles again. It holds one independent copy of the cell for every load of the grid. The input source follows the header's normalized driver waveform at the index slew, extended linearly past the waveform's last slew for buf_8's 5 ns.

| Quantity | Measured as |
|---|---|
| delay | input crossing `input_threshold_pct_*` to output crossing `output_threshold_pct_*` |
| transition | output between `slew_lower_threshold_pct_*` and `slew_upper_threshold_pct_*`, divided by `slew_derate_from_library` |
| pin capacitance | charge into the pin over the swing divided by VDD, rising and falling edges apart, with the pin's first arc's side state on the other inputs; `capacitance` is their mean |
| receiver capacitance | charge into the pin over two windows of each input edge, in a deck of its own (see Receiver capacitance under Liberty) |
| settling | output within 1% of the rail at the end of each half |

Each half lasts the longest input ramp of the deck plus a settle tail of 8 ns and 5 ns for each pF of the deck's largest load, which is the 1% settling time of a 1 kOhm drive. buf_8 drives up to 5 pF with a 7 ns output transition (its rise_transition table in `liberty/typical/`, from `make library JOBS=8` on 2026-12-19), and with a flat 8 ns tail its rows needed two longer reruns in the CI run of the same day.

The first row of each arc runs with that tail. Most of a deck's run time goes into the tail at the largest internal step, while only the heaviest copies need it. Each copy of the first row therefore gives the tail its load needs, 1.25 times its slower delay plus two of its slower transitions, at least 1 ns and never more than the row had (a 1% settle from the 50% point of an RC edge takes 1.8 of its 10-90% transitions). Each later row of the arc then runs as one deck with the tail of its heaviest copy or, where that saves a quarter of the copies' run, as a light and a heavy deck with a tail each. A load between the first row's loads takes the tail of the next heavier one. In `make library JOBS=8` on 2026-12-19 buf_8's twelve decks ran 433 s together with one tail a row. With the split, `bin/jadel characterise -cells buf_8 -jobs 8` on the same day took 99 s of user time for all but the first row, which came from the cache, and every table value stayed within 0.54 ps. A deck whose outputs have not settled runs again with the tail doubled, at most twice, and then fails. Any failed measure fails the deck, and nothing gets a default.

The print step is 10 ps and the internal step is a third of the deck's shortest input ramp, kept between 1 ps and 10 ps, with ngspice's `trtol` at 0.1 and `reltol` at 1e-4 in every template. The step came from three probes on 2026-12-19, each against the same deck run with a 1 ps ceiling. The probe scripts are not kept. The first, one 49-copy deck of nor3_1's A arc on the kit's own netlist, found a 10 ps step 2.7 ps off on the fastest output slews and 5.6 ps 0.84 ps off. The second ran inv_1's seven row decks with the default tolerances and found transitions at the smallest loads 1.71 ps off at a 10 ps ceiling and 0.65 ps off at 5 ps. With the 5 ps ceiling, though, most of a deck's run went into its flat settle tail, and the eight cells took 85 core-minutes (`make library JOBS=8`). The third probe ran row decks of inv_1, nand2_1 and fa_1 from that library with the tightened tolerances. At a 10 ps ceiling every delay came within 0.16 ps and every transition within 0.47 ps of the 1 ps run, and fa_1's deck took 10.7 s against 21.8 s with the 5 ps ceiling and the default tolerances. The test `deck-10` repeats the first comparison on four points of inv_1, and `deck-15` the agreement of whole-arc and row decks, in every test run.

We first ran one deck per arc with a copy for every (slew, load) point. With `bin/jadel characterise -cells buf_8 -jobs 4` on 2026-12-19, buf_8's 49-copy deck took 370 s and then failed to settle, because the 5 ns input slew and 5 pF load set the length of the run while the 10 ps input slew set its step for every copy. Splitting the deck by input slew gives each row its own length and step. With `bin/jadel characterise -cells {buf_8 nor3_1} -jobs 8` on the same day, the seven rows of buf_8 took 8 to 15 s each, and the rows run in parallel.

The requirement asks for one deck per arc so that the models load once, and we depart from it for a measured reason. On nor3_1's A arc (77 points, one core each, 2026-12-19) the eleven row decks took 14.6 s together, and the whole-arc deck 42 s with ngspice's own step control, 47 s with every edge aligned and 83 s with a deck-wide maximum step, all within 0.7 ps of each other. Loading the models costs about 0.4 s a deck, while in a whole-arc deck every copy takes the time steps of every row. The deck code builds a whole-arc deck from the same `jadel::deck::arc` by passing it every (slew, load) point. The test `deck-15` runs inv_1's whole-arc deck on the kit grid beside its seven row decks and requires every delay and transition within 0.5 ps. With a 10 ps ceiling and ngspice's default tolerances the test missed by 1.22 ps on a transition, and with 5 ps the worst difference was 0.48 ps, both on 2026-12-19. With the tightened tolerances it missed by 0.76 ps at a 20 ps ceiling and passes at 10 ps, on 2026-12-20.

## Three-state outputs

The truth table finds the vectors that float an output, and the arcs from the enable pin become `three_state_enable` and `three_state_disable` groups, one per state of the other inputs. ebufn_4 thus has one combinational group from A (when `!TE_B`) and two enable and two disable groups from TE_B (when `A` and when `!A`). Each group drives one output edge, so it has one delay table. An enable group also has its transition table.

| Deck | Output | Delay ends | Transition |
|---|---|---|---|
| `templates/enable.sp` | loaded as in an arc deck, and held at the rail opposite to its new level through a switch that opens 100 ps before the enable edge | output crossing `output_threshold_pct_*` | output between the slew thresholds, as for any edge |
| `templates/disable.sp` | held at VDD/2 by an ideal source | the driver's current into that source falling to 10% of its enabled value | the same current falling between the slew thresholds' shares |

An enable copy that does not start at the opposite rail fails, and so does one that has not settled. A disabled output has no rail to settle to and is exempt from the settle rule. A disable whose current never falls to 10% fails, as does a driver that pushes less than 1 uA into the source. The source fixes the output's voltage, so the load cannot change a disable, and a disable deck holds one copy for each slew and fills the row with its value. We do not scale the disable with a pull resistance times the load, which would give the floating output's decay rather than the driver's turn-off. A disabled output has no edge of its own, but STA takes a disable group's transition as the pin's slew beside the driven ones. The writer therefore gives each disable group a scalar transition, the least over the grid, which is the driver's turn-off at the fastest input.

### Load axis

Liberty and OpenSTA take a three-state output's load index as the total net capacitance, the pin's own capacitance included. The kit's ebufn_4 index follows this, being its external loads plus its own Z capacitance of 5.204 fF, which we read from the kit's pin attribute. Our Z capacitance is larger, so the kit index less ours would give negative loads. We simulate the kit's external loads (its index less 5.204 fF, 0.5 to 219.7 fF) and write our index as those loads plus our own Z capacitance, which keeps the axis increasing. Z's capacitance is measured as for an input, with the driver off, in every state that floats it (A low and A high), and the larger value is written as Z's `capacitance` and used in the index. A grid point added by `bin/jadel grid` is a value of the kit's index and moves with it.

signoff's `arcs` check places the index itself on Z as external load, so it counts Z's capacitance twice and its items on Z's tables stand on `signoff/pending` as 'tool:' rows. `jadel::three_state::check`, run in CI as `tclsh tests/tools/three_state_check.tcl LIBERTY ebufn_4`, stands in. It reads Z's capacitance and tables from the written Liberty, simulates every group afresh (the cache is not read) at every grid point and at the geometric midpoints of both axes, with the external load taken as the index less the written capacitance, and fails when any table value is off by more than both 5% and 2 ps. Scalar disable transitions are a chosen value and are not compared.

signoff's `reference` check interpolates the kit's tables at our index values. On Z that sets our value at one external load against the kit's at 4.2 fF more, the difference of the two Z capacitances. In STA the two libraries meet at the same external load, since OpenSTA adds each library's own Z capacitance to `set_load`. The per-cell kit median therefore compares a three-state output at equal external load, our value at index x against the kit's at x less our Z capacitance plus the kit's. `tests/tools/external_load.tcl` writes a copy of each three-state cell whose Z index is moved that way (`jadel::three_state::external_load_library`, under `build/lib/typical/external_load/`), and signoff's `reference` runs on the copy with `-D library=external_load/jadel_typical_external_load --only reference`. signoff's own interpolation thus gives the kit's value, and we read no kit table ourselves. OpenSTA gives the second computation (`jadel::three_state::sta_kit_medians`), with each library on a one-cell netlist at our slews and at `set_load` of each of the kit's external loads, and the two must agree within 0.2 points on every table. Neither compares the disable tables, which signoff's `reference` leaves out. signoff's pooled figure for the library keeps its own definition, and we report it as signoff prints it. By the rule at equal external load ebufn_4 meets the bound and is in the library.

| Figure | Value | Run |
|---|---|---|
| Z capacitance, driver off | 9.39 fF, the larger of the two states of A, so the written index runs from 9.89 to 229.13 fF | `make library JOBS=8` on 2026-12-20 |
| kit median error at equal index | 16.5% over 384 entries (cell_rise 17.7%, rise_transition 29.1%, fall_transition 16.3%) | `signoff run signoff/jadel.toml -D library=left_out/jadel_typical_left_out --only reference` on that library, 2026-12-20 |
| kit median error at equal external load | 6.15% over 448 entries. Per table the highest are A to Z rise_transition at 14.9% and the enable's rise_transition and cell_rise at 13.9% and 11.7%. OpenSTA gives every per-table median within 0.01 points | `tclsh tests/tools/external_load.tcl build/lib/typical`, then `signoff run signoff/jadel.toml -D library=external_load/jadel_typical_external_load --only reference` and `tests/tools/cell_median.tcl`, on the same library, 2026-12-20 |
| grid study | 13 midpoints missed, slew 0.988 ns added | `bin/jadel grid -cells {buf_8 nor3_1 ebufn_4} -corner typical -jobs 5` on 2026-12-19 |
| stand-in check | 1950 samples over the five groups, none missed; the worst, TE_B disable with A low, cell_rise at 0.429 ns between grid points, is 3.35 ps off against 6.53 ps allowed | the CI step "ebufn_4 Z tables against ngspice on and between grid points", in `.ci/run` on 2 cores, 2026-12-20 |
| the same check with Z's written capacitance replaced by the kit's 5.204 fF, before the extraction rules | fails, 1409 of 2470 samples missed, the worst A to Z rise_transition at 0.01 ns and 10.63 fF, 30.5 ps off | `tclsh tests/tools/three_state_check.tcl` on that edited copy, 2026-12-19 |
| OpenSTA `report_dcalc`, slew 0.1225 ns, `set_load 0.0005` | within 0.001 ps of ngspice in delay and slew, both edges (kit netlist) | test `three_state-25` |
| disable with A low at 0.01 ns, against a hand estimate | 32.4 ps against 28.5 ps (kit netlist) | test `three_state-16`, whose comments give the arithmetic |

## Runs and cache

`jadel::spice::run_decks` runs decks in a pool of `-jobs` ngspice processes (default: the core count). Each run has its own folder under `build/runs/` with a `.spiceinit` holding the sign-off command's settings (`num_threads=1`, `ng_nomodcheck`, `norefvalue`, `numdgt=10`, `ngbehavior=hsa`) and `OMP_NUM_THREADS=1`. A run fails on a non-zero exit, an ngspice error line or a time-step failure. When one deck fails, the others still finish and are cached, and the call then fails naming the failed deck. A progress line is printed for each finished deck.

The cache key is the SHA-256 of the deck text, the text of every netlist it includes, the model files it loads (hashed once per corner), the ngspice version and the `.spiceinit`. In the deck text as hashed, the project root stands as a fixed token, so a clone or a fault copy of the tree finds the same entries. Only successful runs are cached, under `build/cache/`.

An entry holds the deck, its `ngspice.log` and the log's SHA-256 in `ngspice.log.sha256`. It is written in a folder under `build/cache/partial/`, with the checksum last, and renamed into place whole, so a killed run leaves at most a partial folder that no lookup reads. A caller may name the values its log must hold, and both a fresh run and a cached entry must pass the error-line test and give those values. An entry whose log fails its checksum, has none or does not pass is removed and run again with a note that names it, and is never read.

`bin/jadel` takes the build folder for its run with `build/jadel.lock`, which holds its process id and is made as a hard link, so that it appears whole or not at all. A second run on the same folder stops at once, naming the holder's process id and the lock file. A lock whose process is gone is taken over with a note. A garbled lock file fails the run and stays. The lock goes when the run exits, also on an error.

## Grids

Both axes start from the shipped cell's index values. The kit's 7 by 7 grid can be too coarse for 5% between points, so `bin/jadel grid` decides once per cell and corner which values to add. It simulates every arc at the geometric midpoint of every interval of each axis and compares the result with bilinear interpolation of the grid. A midpoint misses when its error is over both 2.5% and 1 ps. Each missed midpoint's value is added to its axis for every arc of the cell, at most four per axis, the worst first. The result is `grids/typical.tcl`, committed with its generator. Characterisation is then a single pass.

## Unseen points

The grid study decides the grid once, so a separate check must show that the tables hold between their points in every run. Every arc gets a fixed list of nine off-grid points. On each axis of the arc's characterised grid (the kit index merged with the cell's added values) we take the value halfway along the first, the middle and the last interval, rounded to the six significant digits a deck prints, and pair every slew with every load. The rule reads only the kit index and the added values, never a simulation result, so `bin/jadel grid -points unseen` writes the lists without rerunning the study, and the study writes them again for the cells it changes. The lists stand in `grids/typical.tcl` as `unseen CELL RELATED PIN TYPE POINTS` lines, for all eight cells. The load index of a three-state output is the total net capacitance, so for ebufn_4's Z the points are external loads, the kit index less the kit's Z capacitance of 5.204 fF, as its decks simulate them.

`jadel::check -against spice -points unseen` plans each cell as characterisation does and copies each arc's first row deck once per unseen slew, with one copy of the cell per unseen load. The copies run in the same pool and cache, and their results go to `build/check/unseen-typical-spice.csv`, never to a table. The check then reads each cell's written Liberty, in the library or under `left_out/`, and looks each table up as OpenSTA's `Table2::findValue` does. That is bilinear inside the grid and linear extrapolation from the end interval outside it. The load it looks up is the external load plus the output pin's `rise_capacitance` or `fall_capacitance` for the output edge, or its `capacitance` when the edge has none, as OpenSTA counts the driver's own pin in the net. The test `table-21` compares our lookup with OpenSTA's `report_dcalc` inside the grid, in the last intervals and beyond both ends. A value misses when its error is over 5% of the simulated value or 2 ps, whichever is larger, and the check fails on the worst miss. The worst value is the one with the largest share of its allowance, and a tie goes to the first in sorted order.

## Liberty

`bin/jadel characterise` writes one file per cell, each a whole library named `jadel_typical_CELL`, and then `jadel_typical.lib` merged from every per-cell file in the output folder, so a run on some cells never drops the others. The merge takes each cell group as written and fails on a per-cell file whose header is not the one the writer gives today. The header repeats the shipped corner's. A cell has `area` from the LEF, `pg_pin` groups, pins with `direction`, `related_power_pin`, `related_ground_pin` and the three capacitances, inputs with their receiver tables, outputs with `function`, `three_state` and `max_capacitance` (the largest load index), a three-state output also with its `capacitance`, and a timing group per arc with `related_pin`, `timing_sense`, `timing_type`, `when`, `sdf_cond` and its tables (four for a combinational arc). The writer prints fixed decimals and sorts cells, pins and groups, so the same numbers always give the same bytes.

A cell whose model misses a gate is characterised all the same but written apart, under `left_out/` of the output folder, where `jadel_typical_left_out.lib` gathers every left-out per-cell file. It stands on `signoff/pending` as `jadel:liberty:CELL/typical/present` with its measured error, and `bin/jadel characterise` reads that list to decide where to write it. Per-cell files from earlier runs follow the list too: a cell that has joined or left it since is moved to the other folder before both merged files are made, so no cell stands in both.

### Receiver capacitance

A receiver does not take its charge evenly over the input swing, as buf_8's figures below show, so a stage that counts each receiver at its whole-swing capacitance loads the driver wrongly before and after the delay threshold. Each input pin therefore also carries Liberty's CCS receiver model, a `receiver_capacitance` group holding `receiver_capacitance1_rise`, `receiver_capacitance1_fall`, `receiver_capacitance2_rise` and `receiver_capacitance2_fall`. Each is a table over `input_net_transition`, with a template `receiver_N` of its own for N slews. The slews are those of the pin's first arc, the kit index with the cell's added values.

C1 is the charge into the pin from the start of the input edge to the edge's crossing of `input_threshold_pct_rise` or `input_threshold_pct_fall`, divided by the voltage between the two. C2 is the charge from that crossing to the crossing of the slew threshold the edge reaches last, divided by the voltage between those. That threshold is `slew_upper_threshold_pct_rise` for a rising input and `slew_lower_threshold_pct_fall` for a falling one. With the kit's thresholds both edges give C1 over the first half of the swing and C2 over the next 30%. `capacitance`, `rise_capacitance` and `fall_capacitance` stay the charge over the whole swing.

`jadel::deck::receiver` writes one deck per input pin, `templates/receiver.sp`, with the side state of the pin's capacitance deck and one copy of the cell per slew. ngspice's `.measure integ` takes only numbers as its bounds, so the deck works the window times out from the same PWL edge that drives each copy. A `find` at every bound must see the input within 1% of VDD of the window's level, and a window whose charge comes out of the wrong sign fails the deck. The test `receiver-5` runs the deck on a 5 fF capacitor, alone and with 100 kOhm beside it, and requires every window within 0.01 fF of the worked value.

`jadel::check::read_liberty` keeps a pin's tables as its attribute `receiver_capacitance`, a dict from table name to `index_1` and `values`. `jadel::stage::receiver_capacitance CELL_MODEL PIN INPUT_EDGE WHICH SLEW` returns C1 (WHICH 1) or C2 (WHICH 2) in pF at a slew in ns, linear between the points and beyond both ends, with a flag outside the index. A pin without tables fails. OpenSTA 3.1.0 reads the pin-level group without a warning and, as far as we can see, does not use it. A template name that does not exist draws no warning there, where it does in `cell_rise`, and `report_dcalc` on fanout's inv_1 arc and its wire to r1 gave the same six digits with and without the tables, with the default calculator, `arnoldi` and `prima`, on 2026-12-20.

buf_8's A from `make library JOBS=5` on 2026-12-20, in fF:

| Slew, ns | C1 rise | C2 rise | C1 fall | C2 fall |
|---|---|---|---|---|
| 0.01 | 5.74 | 6.40 | 5.18 | 6.21 |
| 0.133 | 6.51 | 7.73 | 5.68 | 6.76 |
| 0.630 | 6.92 | 9.28 | 5.75 | 8.22 |
| 5.0 | 7.93 | 7.61 | 5.80 | 10.48 |

Its `rise_capacitance` and `fall_capacitance` in the same run are 7.34 fF.

## Test nets

Ten stages, each a kit driver, a drawn wire and kit receivers, give the nets for reduction, the stage checks and one of the timed paths. `tests/cases/nets.tcl` holds each stage once as data: the cell placement, which pin sits on which net, the wire centre lines, contacts and vias. `magic/draw_nets.tcl` draws the layout from it, and `jadel::nets` writes the netgen reference and the Verilog netlist from the same entries.

| Stage | Wire | Driver | Receivers |
|---|---|---|---|
| straight_m1 | 400 um of met1 | buf_8 | inv_1 |
| straight_m2 | 1500 um of met2, with met1 to the pins | buf_8 | nand2_1, pin A |
| tree3 | a 300 um met1 trunk with met2 branches of 20, 30 and 10 um | buf_8 | two nand2_1 and a buf_8, 120, 230 and 310 um from the driver |
| coupled | victim and aggressor side by side for 600 um at 0.14 um width and spacing | inv_1 and buf_8 | nand2_1 and inv_1 |
| bus2 | 200 um of met1 from two drivers that abut | two ebufn_4 | inv_1 |
| carry | 200 um of met1 | fa_1, pin COUT | inv_1 |
| fanout | a 12 um met2 spine and 2.6 um of met1 | inv_1 | four buf_8 in rows 4 um apart, 5.2, 1.2, 5.2 and 9.2 um from the driver |
| long_m1 | 2396 um of met1 | buf_8 | inv_1, buf_8 and nand2_1, 96, 1295 and 2396 um from the driver |
| long_m2 | 2793 um of met2, with met1 to the pins | buf_8 | nand2_1 46 um from the driver, and nor3_1, pin C, at the far end |
| chain | five nets in one row: 201 um of met2, 150 um of met1, 602 um of met2, 300 um and 400 um of met1, with met1 to the pins of the met2 nets | a2bb2o_1, inv_1, nand2_1, nor3_1 and buf_8, one on each net | the next cell of the path, and on chain5 nand2_1 and inv_1 at 120 and 250 um and mux2i_2, pin A1, at 400 um |

The arc from A to COUT of carry's fa_1 has two `when` states in our Liberty, B&!CIN and !B&CIN, and the stage is timed in each. On fanout the four buf_8 inputs hold about fifteen times the wire's capacitance. The two long lines shield most of their capacitance from the driver, so that on the falling edge the stage's Ceff is a quarter of the total (the stage report gives the share for every case). Each runs over the receivers on it, whose stretch folds into their pins, and long_m2 reaches its near sink through a via and a short met1 jog.

chain is a path of five stages from port c1_A1_N to port c6_Y for the timed paths. Each net arrives at its receiver's input from the left and leaves the cell's output to the right. a2bb2o_1 has X at its left edge, so chain1 climbs to met2 over the tap beside it and crosses the cell on met2. chain5 runs on through r1 and r2, whose outputs are ports, to A1 of mux2i_2. That wire passes 0.155 um above the met1 strap inside mux2i_2, which lies too close to A0 for a contact there.

Wires are drawn at minimum width. A contact is an mcon on the cell's li1 pin under a met1 pad, and via1 joins met1 to met2. The cells sit in rows whose met1 rails join their supplies, and the four rows of tree3 and of fanout are joined by met2 straps. The spine of fanout runs over a column of tap cells, since the cut would fold any stretch over a receiver into that receiver's pin. Every group of cells holds a tap cell, since Magic's full DRC reports well-tap faults around a lone cell. The kit's `.magicrc` selects the fast DRC style, so the drawing switches to `drc(full)` and checks the whole hierarchy, and any error fails it. Magic lists one violation once at each of the two shapes.

### Distributed lines

`extresist` makes resistors inside a tile of layout between breakpoints, which are junctions, contacts, devices and labels of the top cell. A straight wire is one tile, so without labels the 398 um of straight_m1 between the cell outlines came out as one 355.7 Ohm resistor with 19.24 fF and 19.21 fF at its ends, in an extraction of the drawing without its labels on 2026-12-20. The drawing therefore labels every wire at each multiple of 10 um, where it crosses a cell outline and on each contact. Over a cell that has a pin on the wire's net the 10 um labels are left out, so that the resistor from the outline runs to the contact. The labels carry the net's name with a number (`straight_m1_1` and so on), since Magic joins everything under one label. Magic then writes them as aliases of the net, and `ext2spice` folds them into the net's name, which shorts the line in Magic's own RC netlist. We read the `.res.ext` instead, where each label is a node of its own, and name those nodes as fragments of their net.

### Extraction

The drawing is flattened with its own labels only (`flatten -nolabels -dotoplabels`), and `magic/extract_cell.tcl` extracts the flat copy as it does a cell. The flat copy drops the mask hints of the kit's tap cell, which Magic complains about on every load. A stage stops when any of these checks fails.

| Check | Passes when |
|---|---|
| stage data | every pin of each cell is tied, every pin on a drawn net has a contact whose mcon lies on the pin's li1 in the LEF, and no port is tied twice |
| DRC | Magic's full style finds no error in the drawing |
| LVS | netgen matches the flat extraction uniquely with a reference built from the stage data and the kit CDL, with VPB on VPWR and VNB on VGND |
| capacitance | the RC network of the `.res.ext` with the `.ext` capacitances carries, net by net, the capacitance of Magic's C-only extraction within 1% or 0.01 fF |

### Cut at the cell outlines

The SPEF keeps each drawn net outside the cell outlines, which come from the drawing's placements and the LEF sizes. A node inside a cell that has a pin on the node's net becomes that pin's node, and a resistor that crosses into the cell ends there. A wire over a cell with no pin on its net stays wire. A point on an outline counts as outside. The resistance of the mcon itself, 9.3 Ohm for one cut in the extraction section of the kit's Magic tech file, lies between two nodes inside the cell and is collapsed with them, while the kit cell's own netlist ends at its li1 pin, so neither holds it. Behind a driver it adds about 9.3 Ohm times the net's capacitance, 0.4 ps with straight_m1's 39.3 fF, and we leave it out.

A net's grounded capacitance in the SPEF is its total in the flat `.ext` (substrate capacitance and coupling to every net that is not drawn) less the capacitance that each cell's own extraction holds on the pin the net reaches. The ngspice replay of a stage joins those cell netlists to the SPEF, so the two together carry the flat extraction's capacitance. The rest is spread over the net's outside fragments in the proportions `extresist` gives them. We do not take the fragments' own shares of the flat total instead, because `extresist` weighs fragments by area, and a narrow wire carries more capacitance for its area than the wide li1 inside a cell. Those shares came out 2.1% low on straight_m1 and 6.2% low on bus2, whose two ebufn_4 outputs hold much li1, in `bin/jadel nets` on 2026-12-20 before this rule. Coupling to supplies and to nets inside cells becomes capacitance to ground. Coupling between two drawn nets stays coupling. Each of the two nets spreads half of Magic's value over its outside fragments and ties every share to the nearest outside node of the other net.

Nets that meet at a cell couple through it, 4.5 to 119 aF on chain, mostly through the cell's own pin-to-pin capacitance (47.6 aF from A to Y in inv_1, 94.0 aF from C to Y in nor3_1), which the cell netlist already holds. Kept as coupling, it would be counted twice in a replay and would tie the path into one coupled network. We therefore ground a drawn pair's coupling on both nets when it is under 1% of the smaller net's flat total. chain's pairs come to 0.01 to 0.50%, and coupled's to 67%. Each net's total stays as it was, and no other committed SPEF changed.

| Net | R | C | Wire capacitance, fF | of which coupling | Magic's flat total, fF | Driver to sink, Ohm |
|---|---|---|---|---|---|---|
| straight_m1 | 43 | 42 | 39.27 | | 41.50 | 357.0 |
| straight_m2 | 153 | 152 | 124.83 | | 127.08 | 1350.6 |
| tree3 | 45 | 42 | 31.36 | | 34.76 | 117.2, 215.2, 285.7 |
| victim | 63 | 126 | 101.22 | 67.90 | 101.95 | 536.3 |
| aggressor | 65 | 128 | 100.80 | 67.90 | 103.03 | 538.9 |
| bus2 | 25 | 23 | 20.66 | | 23.61 | 183.9 from d1, 178.7 from d2 |
| carry | 23 | 22 | 19.68 | | 20.36 | 178.5 |
| fanout | 19 | 15 | 1.90 | | 5.50 | 13.2, 0.8, 13.2, 16.6 |
| long_m1 | 248 | 245 | 235.18 | | 238.55 | 85.3, 1156.4, 2139.3 |
| long_m2 | 287 | 285 | 232.11 | | 234.72 | 49.9, 2504.3 |
| chain1 | 24 | 23 | 17.03 | | 17.70 | 188.2 |
| chain2 | 19 | 18 | 14.83 | | 15.58 | 134.0 |
| chain3 | 64 | 63 | 50.14 | | 51.06 | 545.9 |
| chain4 | 34 | 33 | 29.51 | | 31.15 | 267.8 |
| chain5 | 49 | 46 | 39.69 | | 42.78 | 107.0, 223.0, 356.8 |

The rows of the first five stages come from `bin/jadel nets -update` on 2026-12-20, which took 17 s for the five stages, about 2 s of drawing and DRC, 0.8 s of extraction and 0.05 s of netgen each. carry and fanout come from `bin/jadel nets -nets "carry fanout" -update` on the same day, and a `bin/jadel nets -check` of all seven stages then took 19 s. The long lines come from `bin/jadel nets -nets "long_m1 long_m2" -update` on 2026-12-20, about 2.5 s each. chain comes from `bin/jadel nets -nets chain -update` on 2026-12-20, 2.9 s with 1.2 s of drawing and DRC, and a `bin/jadel nets -check` of all ten stages then took 17.5 s.

### Files

`bin/jadel nets` writes `build/nets/NET.mag`, `NET.v` and `NET.spef`, `-update` copies those that changed to `tests/cases/`, and `-check` fails at the first line where a committed file differs from the fresh one, leaving out Magic's timestamp lines. `extresist` sums in an order that changes from run to run, and three runs of coupled in a row gave fragment weights that differ in their sixth digit (72.2776 and 72.2775) and one SPEF value that moved from 0.344364 to 0.344365 fF, on 2026-12-20. The cut therefore sums in sorted order, and two SPEF values match when they differ by at most one unit in their sixth and last significant digit. Words and structure must match exactly. `jadel::nets::read_in_sta` reads a stage's Verilog and SPEF in OpenSTA through `sta/read_stage.tcl`, fails on any warning or error line, and requires OpenSTA's wire capacitance of each net to equal the SPEF's total.

## Reduction

`tcl/jadel/rcnet.tcl` reads SPEF into nets of nodes, resistors, grounded capacitors and coupling capacitors, with the name map resolved and values in ohm and fF. It fails with the line number on a line it cannot read, a negative value, a resistor of zero ohm, a node that is neither a pin in the net's `*CONN` nor one of its own internal nodes, a second resistor between the same two nodes, a coupling whose two listings disagree, a `*D_NET` total that differs from its capacitors, and a net without `*END`. `tcl/jadel/spef.tcl` writes the same structure back with fixed digits and a fixed `*DATE`, so that the same net always gives the same bytes.

Moments are those of the transfer function from a voltage step at a driver pin, so m0 is 1 on the driven net and m1 is minus the Elmore delay. The network holds the driven net and every net coupled to it, and the drivers of those other nets are held at 0 V, so a quiet aggressor's wire and capacitance stay in it, as in the ngspice replay. Grounding the coupling instead made the victim's fitted response 33% slower than the replay of the coupled pair, in a run of `bin/jadel reduce -against spice` on 2026-12-20 made before this change. Each moment is the previous one times the capacitance matrix, coupling included, solved through the resistors. Where every resistive group is a tree with one held node, that is path tracing. Otherwise the conductance matrix without the held nodes is factored once by tcllib's `dgetrf`, and each moment is a forward and a back substitution. The driving-point admittance moments y1 to y3 are the driven net's charge in each order, and y1 is its capacitance with the coupling counted whole.

`jadel::reduce -spef F -tol 0.05 -model awe|pi3|lumped` reduces every net in the file and reports, per net, the resistors and capacitors before and after and the share removed, counted as in "Deep-Submicron Designs Require Netlist Reduction for Fast Simulation", section "RC reduction with RC-Cut", as eliminated elements over the elements before. `-out FILE` writes the reduced SPEF.

| Model | Method | Writes SPEF |
|---|---|---|
| awe | node elimination checked by moments, then a Pade fit per sink | always |
| pi3 | for each driver and sink, three segments of R/3 with C/6, C/3, C/3 and C/6 | where every net has one driver and one sink |
| lumped | 0.9 R C per sink | never |

### awe

The reduction in that same section has two independent controls, an error tolerance and a signal frequency, and it never decouples coupling capacitance. Ours are `-tol` and `-fmax`. A node that is not a pin is a candidate when its time constant, its capacitance over the sum of the conductances to its neighbours, is below 1/(2 pi fmax), which is 1.59 ps at the default 100 GHz. Eliminating a node is the star-mesh transform. Its neighbours are joined pairwise by g_i g_j over the sum of g, and its grounded and coupling capacitance moves to them in proportion to g_i. A coupling capacitor therefore moves along its own net and stays a coupling capacitor, and the coupling of a pair is the same before and after.

We eliminate a node only where its fill-in adds no resistor. Nodes of degree one and two go first, so that a net stays a tree while it is large and path tracing serves the checks, and then the others. Candidates go in order of time constant, in passes, and a pass eliminates no two neighbours, so that a chain coarsens evenly and each time constant is judged on resistors that are already merged. After each pass, the moments m1 to m3 at every pin from every driver and y1 to y3 at every driver are compared with those of the net as read. If any moved by more than `-tol`, the pass is undone and tried again with the first half of its candidates, and a single node that fails is kept.

Both rules came from long_m1. When a pass eliminated along a chain one node after the other, each next node looked quick through the one short resistor it still had, and at 10 GHz and at 100 GHz alike the 1.1 mm from r2 to r3 folded into one resistor. The ngspice replay below then put the near sink r1:A 5.96% late. With the pass rule, 10 GHz still left four resistors and r1:A 5.97% late, 30 GHz 5.76% and 100 GHz nine resistors and 1.31%, in `bin/jadel reduce -against spice` runs on 2026-12-20. r1:A's wire delay is 6.1 ps, so the time constants that may go are those of about a picosecond. `reduce-45` coarsens a uniform chain under a 100 fs limit to the eight resistors the doubling rule gives, where the old sweep left four of unequal length.

Each sink's transfer function is then fitted by Pade approximation, with the moments scaled by the Elmore delay first so that the Hankel system stays well conditioned. The order starts at one and rises until the fit's prediction of the next moment m2q agrees with the real one within `-tol`, or the order reaches four. A denominator root that is complex, zero or in the right half plane makes the order unstable, and the order below is kept. The roots come from Durand-Kerner iteration with a fixed count of 500 sweeps, and one that does not settle counts as unstable.

### pi3 and lumped

For pi3, R is the resistance from driver to sink (the path resistance on a tree, the effective resistance where there are loops) and C is the net's capacitance. On a net with several sinks, each sink's model is its own network, its C holds the other sinks' loads as well, and this sink's load sits at its far end. Coupling is shared over the four nodes in the same proportions, to the matching node of the other net's line, so it stays coupling. A net with several sinks and coupling has no pi3 network that keeps the coupling, and the replay below refuses it.

The lumped figure is 0.9 R C, with the same R and with C the net's capacitance and every load on it. It is the time from 10% at the input to 90% at the far end of a distributed line after a step ("Scripting with Perl (wire delay example)", section "Estimating Wire Delay"). It writes no SPEF. OpenSTA reads a net whose only capacitor sits on the driver pin without a warning, but it then leaves out the pin capacitance of every sink that no resistor joins, so such a file would time the wrong load.

### Replay in ngspice

`bin/jadel reduce -against spice` checks awe against a second simulation. For every drawn net and every driver pin of it, ngspice drives the unreduced network and the awe network with the same ideal ramp, 40 ps from 20% to 80% of VDD, once rising and once falling. Every receiver pin carries its `rise_capacitance` or `fall_capacitance` for that edge from our Liberty, and a three-state output that is not driving carries its `capacitance`. The drivers of other nets in the file are held at 0 V, so coupling loads the driven net as it would behind a quiet aggressor. Each sink's delay, from 50% at the driver pin to 50% at the sink, and its slew, from 20% to 80%, must agree within `-tol`. pi3 is replayed the same way, and the lumped figure is compared with the unreduced network behind a 1 ps ramp, since it estimates a step response. The awe poles and residues of each sink, fitted with the same loads, give the sink's response to the 40 ps ramp in closed form, and its delay and slew are compared with the unreduced replay too. None of these three is gated. Each replay must settle to within 0.1% of VDD before it ends, or it fails. The result goes to `build/check/reduce-typical.csv` and `doc/reports/reduce-typical.md`.

## Stage

`jadel::stage -driver buf_8 -arc {A X rise} -slew 40p -net tree3 ?-when STATE? ?-instance d1? ?-model awe|pi3|lumped? ?-source current|thevenin? ?-form network|pi? ?-tol 0.01? ?-fmax 100e9? ?-sdf FILE?` times one stage, a driver arc on one drawn net, from our Liberty (`build/lib/typical`, the left-out cells included) and the net's committed SPEF. The arc names the related pin, the output pin and the output edge. `-when` picks one timing group where the arc has several side states, and the stage fails, listing the states, when it is missing. That group's `when` gives the side inputs' values and its `timing_sense` the input edge. The stage, the ngspice replay and OpenSTA all use that group and those values, so a difference between states or edges never shows up as delay-model error.

### Loads and net models

Every receiver pin on the net gets its `rise_capacitance` or `fall_capacitance` for the output edge, every three-state output its Liberty capacitance, and the active driver its own when it is a three-state output, since a three-state table is indexed by the whole net's capacitance. Only then are the net models built, so no pole, residue or elimination ever comes from the bare SPEF.

A receiver whose pin has receiver_capacitance tables takes the first until its input crosses its threshold and the second after it. The stage is timed once on the pin capacitances to find each sink's slew, then once with every receiver's first capacitance and once with its second, looked up at that slew. Each waveform keeps its delay and low crossing from the first of these runs and adds the rise from its threshold to its high crossing from the second. The slews so found replace the first ones, halfway from the second pass on, and the two runs repeat until no sink slew moves by more than 0.5%, at most twelve times; a stage whose slews still move says so in its notes, which the stage check prints in its rows. fanout takes two or three passes, tree3 two and straight_m2 one, counted with `jadel::stage::timed` on each case's awe stage, both edges and the three slews, in a script on 2026-12-20 that is not kept. With the Elmore fault planted, the dmp model's slews on tree3 did not settle within twelve passes, moving by about 1% from pass to pass, and its rows carry the note.

| Model | Driving point | Each sink |
|---|---|---|
| awe | the reduced network itself, with the driver's own output capacitance at its pin | the Pade poles and residues of `jadel::reduce::awe` with the loads on, driven by the driver pin |
| pi3 | pi model of the pi3 network, or of the chain of the sink with the most path resistance where the net has several sinks | Pade fit of its chain |
| lumped | the net's whole capacitance | one pole with time constant 0.9 R C / ln 10, so that a step reaches 90% at 0.9 R C |

The stage takes `-tol 0.01`, where `reduce` takes 0.05. At 100 GHz the long lines reduce to the same networks at both, ten nodes for long_m1 and eleven for long_m2, and the tolerance then sets the order of each sink's Pade fit. long_m2's near sink r1:A takes order 3 at 1% and order 2 at 5%, and with order 2 its falling slew at 0.25 ns came out 5.31% fast in the stage check, in a probe of 2026-12-20 described under Long lines.

`-form pi` drives the pi model of the awe network instead, under the current alone, the form that pi3 and lumped take and that awe had before the long lines. The Thevenin source always drives the pi model. The pi model is C2 = y2^2/y3, R = -y3^2/y2^3 and C1 = y1 - C2. A C1 below zero is held at 1e-6 of the total, which keeps the form proper and holds no charge. A net coupled to the driven one is held at 0 V at its driver pins, as in the reduction.

### Driver

The driver is the cell's own output current, gated in time. An ngspice sweep of the output voltage across the characterised netlist, with the inputs at the arc's final state, gives the current I(x) that the output stage delivers when the edge is the share x done. A gate g(t) = 1 - exp(-(t - t0)/tau) opens it, so the output node takes g(t) I(x). On a lumped load C this reaches x at the time where the gate's integral equals C F(x), with F(x) the integral of VDD over I, so t0 and tau that give the table's delay and transition at C follow in closed form and by bisection. The DC current leaves out the charge that the output node holds inside the cell, its drain junctions and the gate-drain overlap of the output stage, which the transistors must move along with the load. A second deck measures it: with the inputs at the arc's final state, a source takes the output pin from 0 to VDD in 1 ns and back in 1 ns (`templates/output_charge.sp`). The channel current is the same at each voltage on the way up and down, so half the difference of the two integrals of the source current is the charge held, and over VDD it is the output's own capacitance. buf_8's output holds 14.9 fF at the falling edge's final state and 10.1 fF at the rising edge's, from `jadel::stage::output_charge` in a script on 2026-12-20 that is not kept, and the test `stage-44` finds the same within 10% from ngspice's small-signal capacitance at a quarter, half and three quarters of VDD.

In the network form t0 and tau are fitted at the net's whole capacitance plus the output's own, and the gated current then drives the reduced network with the own capacitance at the driver pin. A lumped net gives the table back exactly, as before. A three-state driver's table is indexed by the whole net's capacitance, its own Liberty pin capacitance included, and the net carries that capacitance at the pin. The measured capacitance stands for the same charge, so it takes that capacitance's place in the fit and at the pin. Where the current, fully on at once, is already slower than the table's transition, the gate opens at a step and the current is scaled up until it is not, and the result says so. With the pi form ebufn_4's rising edge needed a scale of 1.09 in every bus2 case, and with its own capacitance in place 1.011 to 1.012. buf_8 and inv_1 need at most 1.002, on the rising edge into the long lines, straight_m2 and the aggressor and on both edges of fanout and the victim, in the run named under Results.

Both forms integrate by the trapezoidal rule, the current taken at mid-step, in 400 steps a table transition. The gate is averaged over each step, so that a gate that opens inside a step lets through only the charge after it. The network is integrated with every node in volts, its matrix factored once and each step solved through the factors' nonzero entries. Each sink's poles and residues are driven by the driver pin exactly for a pin straight over each step. The driver's delay and transition and each sink's are read from the samples at the header's thresholds, and the driver pin's time at each tenth of the edge is kept in the result. Ceff is the capacitance, counted as the load index counts it, that holds the charge delivered to the net by the driver's delay, the charge into the output's own capacitance left out.

A net that is coupled to others is integrated as its reduced network in either form, and its sinks are read from the network, since its neighbours are held by their own drivers, and those are far from a resistor once the neighbour is pushed past its rail. Each holding driver's output current comes from the same kind of sweep, from -VDD/2 to VDD with its inputs in the state that holds its net low, and enters its pin as a current, its slope at ground kept in the matrix so that a pin with no capacitance of its own does not ring. Holding the victim's pin at 0 V instead made the aggressor's slews 26 to 41% slow, and a resistor of inv_1's rd made them 9 to 15% fast. An ngspice replay with inv_1 replaced by a behavioural source of its DC current gave the aggressor's figures within 0.5% of the transistors', which is what this rule rests on. These three come from scripts on 2026-12-20, described under Results.

The Thevenin form of Dartu, Menezes and Pileggi ("Performance Computation for Precharacterized CMOS Gates with RC Loads", 1996) is built as well and reported as the model `dmp` (`-source thevenin`). A ramp from t0 over dt behind a resistance rd is fitted on a lumped Ceff so that it gives the table's delay and transition at Ceff. rd is the slope of the table's transition against load over ln((1 - low)/(1 - high)), taken between Ceff and 1.25 Ceff, held just below the value that alone would make the edge slower than the table's. Ceff takes from the source the charge that the pi model takes up to the moment the source on Ceff crosses the output threshold, found by the Illinois form of regula falsi between C1 and the total. The pin's response is in closed form, two real poles, and each sink's is its product with the sink's poles. On straight_m2 this form leaves the driver slew 9 to 11% slow, because the source's tail after its ramp ends is slower than the transistor's; this is why the current source drives the gated stage.

A table lookup beyond the grid is flagged, and so is a sink slew outside the slew index of the receiver's own tables, since the next stage would extrapolate there. The result is a dict.

| Key | Value |
|---|---|
| `delay`, `transition` | the driver's, from the input threshold, in seconds |
| `sinks` | per sink pin: `delay` from the input threshold, `wire` from the driver pin, `transition`, `outside_grid` |
| `ceff`, `total`, `pi` | fF, and the pi model in fF and ohm |
| `current` or `thevenin` | the source: `t0`, `tau`, `scale`, `own` (the output's own capacitance in fF, 0 in the pi form), `step`, `steps`; or `t0`, `dt`, `rd`, `rd_limited` |
| `waveform` | the current source's driver pin: the time from the input threshold at which each tenth of the edge is done |
| `notes` | a current scaled up, or an rd held below the table's slew |
| `extrapolated`, `outside` | the flag and the lookups it came from |
| `net`, `driver`, `cell`, `related`, `pin`, `edge`, `input_edge`, `when`, `sdf_cond`, `slew`, `model`, `source`, `form`, `iterations` | what was timed |

`-sdf FILE` writes the stage as SDF (below).

## Stage check

`bin/jadel check -against spice|sta|"spice sta" -stages all|{CASE ...}` times the cases of `tests/cases/stages.tcl` at each of its input slews (0.035, 0.1 and 0.25 ns, off every index of every driver's tables, which the check verifies) and at both output edges, with every model, and compares each with ngspice and, with `sta`, with OpenSTA. The cases are every drawn net's driver (straight_m1, straight_m2, tree3, the coupled pair's victim and aggressor), both ebufn_4 of bus2 in turn with the other in Z, carry's fa_1 A to COUT in both of its side states, fanout's inv_1 with four buf_8 receivers, and buf_8 into each long line. The models are awe, awe_pi (awe's pi form at the 5% and 10 GHz that awe used before the long lines), pi3, lumped and dmp. The side inputs of every other cell are tied as well: a receiver's to the state of its first arc from that pin, another three-state driver of the net to Z, and the driver of a coupled net so that it holds its net low.

### Replay in ngspice

`jadel::replay::deck` writes one ngspice deck for a stage, which is a driver cell, its net and the receivers. Each instance is the cell's characterised netlist, `build/extract/CELL.spice`, included once per cell with its ports in the CDL order. An instance pin that the SPEF names joins that SPEF node, so the unreduced resistors, capacitors and coupling capacitors reach the cells' pins, and every other pin goes to its top-level port. The receivers are transistors here, so no pin capacitance is added. The driven port carries the header's driver waveform, rising and then falling at the given slew, every other input port is tied to the rail of its value, and the receivers' outputs stay open. Supplies, thresholds, the print and internal steps and the tolerances are those of the arc decks, and ngspice runs on one thread.

| Figure | Measured as |
|---|---|
| driver delay | input crossing `input_threshold_pct_*` to the driver pin crossing `output_threshold_pct_*` |
| sink delay | the same input crossing to the sink pin crossing `output_threshold_pct_*` |
| wire delay | driver pin crossing to sink pin crossing |
| transition | at the driver or sink pin between the slew thresholds, divided by `slew_derate_from_library` |

Each half of the pulse lasts the input ramp plus the arc decks' settle tail, taken with the whole capacitance of the SPEF as the load, plus ten Elmore delays of the driven net from the driver pin. A node that is not within 1% of its rail at the end of a half fails the run and is named with its level. `jadel::replay::run` runs decks in the `run_decks` pool and returns, per deck, `rise {driver {delay S slew S} sinks {PIN {delay S slew S wire S} ...}} fall {...}`, keyed by the output edge.

The deck fails on a SPEF pin of no instance or on another net than the stage gives it, a sink that is no pin of the driven net, an input port without a value, a value on an output port, and a missing cell netlist. The ports come from the instances, so a SPEF that lists a top-level port (`*P`) fails as well.

#### Lumped check

`jadel::replay::lumped_check CELL RELATED PIN LIBERTY ?-when STATE? ?-slew_index N? ?-load_index N? ?-corner typical?` replays the driver alone on one grounded capacitor at a grid point of its written tables, both edges, and fails when a delay or transition is more than 1% from the table entry. The side inputs follow the state's `when`, chosen as the stage chooses it. `bin/jadel check -against spice -stages` runs it first, once for every driver arc and state of its cases, at the middle of each axis. A three-state output's load index holds its own capacitance, which its transistors carry in the replay, so the capacitor is the index less the pin's `rise_capacitance` or `fall_capacitance`, and the two edges get a deck each when these differ.

On buf_8 A to X from `liberty/typical/`, at 0.2236 ns and 0.05 pF (test `replay-22`), the replay gave cell_rise 175.447 ps against 175.445 ps, rise_transition 83.414 ps against 83.314 ps (+0.12%), cell_fall 219.184 ps against 219.179 ps and fall_transition 46.627 ps against 46.601 ps. At six more points spread over the 11 by 10 grid, the largest difference was rise_transition at 1.7748 ns and 2.3 fF, 55.679 ps against 55.500 ps (+0.32%), on 2026-12-20.

#### tree3

The replay of tree3 from d1, at a 40 ps input slew with r1_B and r2_B high, gave these figures in 2.4 s on one core (`taskset -c 2`) on 2026-12-20. The same deck with a 1 ps step ceiling took 11.3 s, and no figure moved by more than 0.3 ps.

| Pin | Rise delay, ps | Rise transition, ps | Fall delay, ps | Fall transition, ps | Wire delay, rise and fall, ps |
|---|---|---|---|---|---|
| d1:X | 111.09 | 75.59 | 127.63 | 43.07 | |
| r1:A | 114.75 | 76.41 | 130.99 | 43.88 | 3.65, 3.36 |
| r2:A | 117.11 | 76.89 | 133.26 | 44.34 | 6.01, 5.63 |
| r3:A | 118.24 | 77.13 | 134.29 | 44.51 | 7.15, 6.66 |

### OpenSTA

`jadel::sta::dcalc` times one stage in OpenSTA. It writes a script that sources `sta/stage_dcalc.tcl`, runs `sta -no_init -no_splash -exit` once, and reads the log. The request is a dict.

| Key | Value |
|---|---|
| `libraries` | Liberty files, read in order |
| `verilog`, `spef`, `top` | the stage's netlist, its parasitics and its module |
| `driver`, `related`, `pin` | the driver instance and its arc, such as d1, A and X |
| `port` | the top-level port on the related pin, which gets `set_input_transition` |
| `slew` | that transition, in seconds |
| `values` | every other top-level input port, tied to 0 or 1 with `set_case_analysis` |
| `sinks` | SPEF pin nodes, such as r1:A |
| `folder` | where the script and log go |
| `calculators` | optional, `{default arnoldi}` unless given |

The result is `{default {driver {rise {delay S slew S} fall {...}} sinks {r1:A {rise {...} fall {...}}}} arnoldi {...}}`, in seconds. The edge is the driver's output edge, and a sink rises with it. The driver's slew is its output pin's slew and a sink's slew is the slew OpenSTA gives at that pin.

We read the numbers from OpenSTA's delay graph, each arc's delay and each pin's slew, and not from the text of `report_dcalc`. In OpenSTA 3.1.0 `report_dcalc` prints nothing for a wire arc, and under arnoldi it prints the table at the load it is handed rather than arnoldi's result. For straight_m1's rise at a 40 ps input slew it printed 0.1142 ns, while arnoldi times the arc at 0.1108 ns. The default calculator prints 0.1110 ns in both places. Its `report_dcalc` account therefore stays in the log for the cell arc, and its `Delay` must agree with the graph within half a unit of its fourth decimal. Its `Driver waveform slew` is read but not compared, since it is not the graph's slew (0.2181 ns against 0.21819 ns on carry's rise at a 0.25 ns input slew). `report_dcalc -from -to` covers every edge between two pins, those disabled by a false `when` included, so we call its per-edge procedure on the enabled edges alone.

The default calculator runs first, left unset, and arnoldi follows with `set_delay_calculator arnoldi` in the same session. That changes every number of the stage, and `sta-15` shows that arnoldi then gives exactly what a session of its own gives on straight_m1, straight_m2 and bus2.

OpenSTA computes the arcs that case analysis disables and takes a pin's slew as the largest over every arc into it. On a net with two drivers, the sink's slew is the largest over both. We disable the driver's arcs from its other inputs with `set_disable_timing`, so its output slew is the related arc's alone. The other driver of bus2 cannot be treated that way, because disabling every arc of d2 sets the slew at r1/A to zero. We therefore read every value twice, with every tied port's transition at 0 and then at 1 ps. A delay that moves fails the run. A slew that moves is OpenSTA's larger slew over another arc into the pin, and it is kept as OpenSTA gives it and marked, so the stage report flags that row. Each reading recalculates every delay, since an incremental update skips the disabled arcs and would hide the move. With the tied ports at 0.9 ns, bus2's slew at r1/A comes from d2 and is marked (`sta-16`). In the check, bus2_d2's sink slew moved by 2 fs this way.

The run fails, naming the log, on any warning or error line, on a non-zero exit, on a tied port that is neither 0 nor 1, on an input port that is neither driven nor tied, and on any expected line that is missing or cannot be read. Two enabled arcs for one output edge also fail, since the side inputs then do not pick one timing group. ebufn_4 is not in `liberty/typical`, so the bus2 test reads the Liberty writer's made-up ebufn_4 tables from `tests/fixtures/liberty/cells.tcl`, as `nets-44` does.

### SDF

`jadel::sdf::write file design stages` writes SDF 3.0 from stage results with `TIMESCALE 1ns`, `DIVIDER /`, `DATE "undated"`, `VENDOR "jadel"` and `PROGRAM "jadel::stage"`. Stages are grouped by instance, arc and `sdf_cond`. Each group gives one `IOPATH`, inside `COND` when `sdf_cond` is set, and each driver pin and sink pin one `INTERCONNECT` from the sinks' `wire` delays. Every value is written in ns to the femtosecond as `(v::v)`, the form of OpenSTA's own `write_sdf`, and an edge without a stage as `()`. OpenSTA reads both without a warning.

The writer fails on a stage that lacks a field, has a time that is not positive, names the same arc and edge as another stage, gives an interconnect edge a second value, has a `when` without an `sdf_cond`, or has a name that SDF would need escaped.

`jadel::sta::read_sdf libraries verilog top sdf folder` reads the SDF after `link_design`, with no SPEF, and fails on any warning. `report_dcalc` prints an annotated cell delay but no wire arc, and `report_annotated_delay` only counts arcs, so the procedure lists every annotated arc from the delay graph. It returns `{from to when} {rise S fall S}` for each, and fails when an arc's minimum and maximum differ.

The check writes each case's awe stages at the middle slew, both edges, as `build/check/sdf/CASE.sdf`, reads each back in OpenSTA and fails unless OpenSTA holds every written IOPATH and INTERCONNECT value within 0.6 fs.

### Gate and report

Every figure is a row of `build/check/stages-typical.csv`: case, slew, edge, model, node, kind (delay from the input threshold, wire delay from the driver pin, slew), arc class (cell rise, cell fall, wire, coupled), the ngspice and model values, the error and the allowance, 5% of the ngspice value or 2 ps, whichever is larger. Each row also carries the stage's Ceff and the net's whole capacitance (empty for OpenSTA). The gate takes awe's delay and slew at the driver and every sink and fails when the worst exceeds its allowance. awe_pi, pi3, lumped, dmp and OpenSTA are reported and never gated. `doc/reports/stages-typical.md` gives the histograms per arc class and model, awe's Ceff over the total for every case and edge, the worst figure of each model, and awe against OpenSTA at the driver and the latest sink of every stage. `-against sta` alone compares OpenSTA with the replay results of an earlier `-against spice` run, kept in `build/check/stages-typical-spice.csv`.

Two planted faults are `[[fault]]` entries of `signoff/jadel.toml`, each a patch whose command runs only the stage check it needs. `tests/faults/elmore_total.patch` charges every resistor with the tree's total capacitance in path tracing. The awe network no longer takes its driver pin from moments, but the reduction checks its passes by them and each sink follows its poles, so the check of straight_m2 fails at the driver and at r1:A (its falling slew at 0.035 ns 270.31 ps against 146.59 ps). On tree3, whose sinks lie 3 to 7 ps of wire from the driver, the fault now moves no figure past its allowance (the worst, r3:A's rising delay, at 0.95 of it), so the entry runs straight_m2. Both figures come from `bin/jadel check -against spice -stages straight_m2` and `-stages tree3` in a patched copy on 2026-12-20. `tests/faults/coupling_lost.patch` drops the coupling capacitors from the reduced network, and the check of the victim fails at r1:A (its falling slew 170 ps against 489 ps). The check prints each miss as a line that starts with `miss:` and the pin and figure, which is what each `[[fault]]` entry's `says` expects.

### Results

In the run of `bin/jadel check -against "spice sta" -stages all` on 2026-12-20 at commit e3999e0, with the library of that day's `make library` in `build/lib/typical`, every awe figure met the bound. The table gives each model's worst case, as a share of its allowance; `doc/reports/stages-typical.md` has the rest.

| Case | awe | awe_pi | pi3 | lumped | dmp | OpenSTA default | OpenSTA arnoldi |
|---|---|---|---|---|---|---|---|
| straight_m1 | 0.31 | 0.23 | 0.24 | 0.97 | 0.97 | 1.33 | 2.05 |
| straight_m2 | 0.62 | 0.54 | 0.52 | 6.55 | 2.58 | 2.92 | 8.39 |
| tree3 | 0.49 | 0.36 | 0.45 | 1.23 | 1.07 | 1.18 | 2.31 |
| victim | 0.08 | 0.10 | 0.10 | 1.90 | 0.80 | 1.05 | 1.60 |
| aggressor | 0.48 | 0.66 | 0.63 | 7.21 | 8.50 | 6.31 | 11.31 |
| bus2_d1, bus2_d2 | 0.91 | 0.91 | 0.91 | 1.05 | 0.88 | 1.32 | 1.04 |
| carry_b, carry_cin | 0.23 | 0.22 | 0.22 | 0.28 | 0.31 | 0.58 | 0.29 |
| fanout | 0.89 | 0.91 | 0.91 | 0.92 | 0.48 | 4.20 | 4.22 |
| long_m1 | 0.68 | 1.02 | 6.83 | 16.36 | 6.80 | 5.24 | 12.13 |
| long_m2 | 0.82 | 2.19 | 3.82 | 18.56 | 4.91 | 5.59 | 12.04 |

awe_pi differs from the stage as it stood before the long lines only in the reduction's pass rule. That earlier stage gave long_m2's falling slews 7.4 to 7.7% fast at the driver and 10.4 to 10.6% fast at r1:A, where awe_pi now gives 8.6 to 8.9% and 10.8 to 11.0%, and it gave long_m1's falling driver slew 4.8 to 5.0% fast, at 0.99 of its allowance, in a `bin/jadel check -against "spice sta" -stages "long_m1 long_m2"` run on 2026-12-20 with the stage code of commit 74a5196 and the drawings of 53a94a6.

Four cases needed more than the design first gave the stage, and each fix came from a replay probe, not from the bound.

| Case | With the first stage | Cause | Fix |
|---|---|---|---|
| straight_m2 | driver slew 9 to 11% slow with the Thevenin source | the source's tail after its ramp ends is slower than the transistor's | the cell's own output current as the driver |
| aggressor | slews 26 to 41% slow with the victim's pin at 0 V | inv_1 lets the victim follow the aggressor | the victim held by inv_1's own output current on the reduced network |
| fanout | inv_1's fall delay 12 to 21% late | buf_8's input takes less charge than its pin capacitance before its threshold and more after | receiver_capacitance1 and receiver_capacitance2, with the slews they are looked up at repeated until they settle |
| long_m1, long_m2 | falling slews 7 to 11% fast at the driver and the near sink with the pi model | the pi model gives the far charge back too soon, and the DC current leaves out the output's own capacitance, an error the other way that the fit at the whole capacitance hides | the reduced network driven with the output's own capacitance, below |

Neither the replay nor the net model was the cause. A driver on a lumped load finds its own table within 0.3%, and the same source into the pi and into the unreduced network of straight_m2 gave the same crossings within 1 ps. Before the current source, these probes of the driver did not meet the bound on every case. Each was a script on 2026-12-20 that overrode the stage's procedures and compared with the replays of `bin/jadel check -against spice -stages all`; the scripts are not kept: rd from the delay slope with 20% and 50% matched along a ramp (OpenSTA's form), every mix of that with ours, rd scaled, a lower resistance once the ramp ends, an exponential source, a current source taken from the delay table alone, and the same gated current fitted at Ceff instead of the net's capacitance (straight_m2 fall slew 5 to 8% slow, tree3 fall slew 5.6% slow). Holding the victim through a resistor instead of the current, each edge of the aggressor wanted its own value (about 2 kohm rising and 800 ohm falling against inv_1's 1.5 kohm at ground), and an ngspice replay with inv_1 replaced by a behavioural source of its DC current gave the aggressor's figures within 0.5% of the transistors'.

### Long lines

long_m1 and long_m2 were drawn after two lines of the same kind outside the project had missed the bound, and on the falling edge their Ceff is 0.23 to 0.25 of the total. With the pi form, buf_8's falling slew came out fast at the driver and at the near sink, at every input slew, and no note was printed. Every other figure held. The probes below found two errors of opposite sign. Each compares with the replay of the stage check at 0.1 ns unless it says otherwise.

The driver pin's whole edge, in `tclsh tests/tools/driver_waveform.tcl long_m2 0.1 fall` at commit e3999e0, against ngspice, times from the input threshold:

| Share of the edge | ngspice, ps | awe less ngspice, ps | awe_pi less ngspice, ps |
|---|---|---|---|
| 0.1 | 123.72 | +3.96 | -3.15 |
| 0.2 | 134.72 | +2.70 | -2.55 |
| 0.5 | 165.72 | +0.46 | -2.94 |
| 0.7 | 191.92 | -0.38 | -5.25 |
| 0.8 | 218.12 | -0.81 | -9.85 |
| 0.9 | 323.42 | -0.71 | -6.75 |

The pi form runs ahead from the start and most of all late in the edge, where the far charge flows back. long_m1 looks the same (-8.18 ps at 0.8 of the edge, in `tclsh tests/tools/driver_waveform.tcl long_m1 0.1 fall` at the same commit). The network form stays within 1 ps from the middle of the edge on and is late only at its start.

The pi model was the first cause. In ngspice, in a script on 2026-12-20 that is not kept, the gated current of the stage, fitted at long_m2's whole 237 fF and built as a behavioural source, gave a falling driver slew of 88.1 ps into the unreduced network, 87.5 ps into awe's eleven-node network and 75.6 ps into its pi model, 14% faster. The pi holds the far capacitance behind one resistor and gives it back too soon. On straight_m2 the two had agreed within 1 ps, as said above.

The DC current was the second, and it worked the other way. Into the unreduced network the same source was 5.5% slow against the transistors (88.1 ps against 83.5 ps), and its delay 5% early. In another such script, on lumped loads, the source fitted at 232 fF gave buf_8's falling transition 60% fast at 2.3 fF, 13% at 23 fF and 2.5% at 50 fF, at an input slew of 0.079 ns against the table's own points. With 16 fF of the output's own capacitance in the fit and on the load, every transition from 2.3 fF to 500 fF came within 1.7% of the table, and the delays within 1.4% from 50 fF up. A third script put a triangle on buf_8's output at the falling edge's final state and measured 9 to 17 fF over the swing, 14.9 fF on average, the same with 1 ns and 4 ns ramps. The fit at the whole capacitance was not a cause of its own: once the own capacitance is in, the fit holds at the loads the driver sees. On the earlier nets, whose Ceff is 0.4 to 1 of the total, the two errors stayed within the bound together.

Each error alone was not enough to fix. With the stage's procedures overridden in scripts, on all twelve cases before the reduction's pass rule: the network without the own capacitance left long_m2's falling driver slew 5.4% slow and r1:A's delay 5.5% early, and the own capacitance on the pi model left long_m1's falling r1:A slew 10.3% fast and straight_m2's falling driver slew 5.5% fast. Both together met the bound at 1% and missed once at 5%. After the pass rule, at 100 GHz, 5% missed at long_m2's r1:A (the Pade order above) and 1% met the bound. These probes ran on 2026-12-20 and their scripts are not kept.

`stage_check-16` keeps the case: the pi form misses long_m2's falling slew at the driver and at r1:A, fast, and the network form holds both.

## Timed paths

A timed path runs from a primary input to a primary output through a series of stages. `bin/jadel paths` times every path of `tests/cases/paths.tcl` in ngspice, in OpenSTA and in jadel's chained stages, and gates OpenSTA's path delay and the chained stages' at 10% of the ngspice delay on every path. Each design's paths are the three longest from a rising input and the three longest from a falling one.

| Design | Netlist | Nets |
|---|---|---|
| adder4 | `tests/cases/adder4.v` mapped on the merged library into `adder4_mapped.v`, 50 cells of inv_1 and nand2_1 | no wires |
| compare8 | `tests/cases/compare8.v` mapped into `compare8_mapped.v`, 95 cells of inv_1, nand2_1 and nor3_1. An 8-bit comparator whose result, with a select, picks the larger or the smaller operand, so that the comparison fans out to every bit of the mux and meets the operands again there | no wires |
| chain | the drawn stage chain (Test nets) | its SPEF |

The cell counts are those of the netlists that `bin/jadel paths -update` wrote on 2026-12-20.

### Path list

`bin/jadel paths -update` maps the two designs with Yosys on the merged library and writes them with hidden internal names, so that the netlist holds no assign between a port and a named wire. OpenSTA then reports the longest paths with `report_checks -rise_from [all_inputs] -group_path_count 3 -endpoint_path_count 3 -unique_paths_to_endpoint` and the same from falling inputs, with a 0.1 ns input transition on every input and each output loaded by inv_1's pin capacitance. For each stage we take the timing group that OpenSTA took. That is the arc of largest delay among those with the stage's input and output edges, read from `get_timing_edges`, and its delay must be the stage delay of the path report within 0.3 ps. The stage is written with that group's `when`. The mapped netlists and the list are committed, so no run maps a design or chooses its paths again.

### Reference

Each path and input edge is one ngspice deck, `templates/path.sp`, built by `jadel::paths::deck`.

| Part | In the deck |
|---|---|
| path cells | their characterised netlists, with every side input tied to the rail of the path's state |
| other pins on a path net | a copy of their cell, its other inputs in the state its pin capacitance is measured in and its outputs open |
| outputs | one inv_1 copy each |
| drawn path nets | their unreduced SPEF, coupling to a net off the path grounded |
| input | the header's driver waveform at 0.1 ns |
| measures | the 50% delay from input to output, and the output's transition |

The deck fails when the output does not start at the rail it leaves, when it has not settled within 1% at the end, and when it crosses its threshold more than once. The other pins on the input net are left out, since the ideal source does not see them.

### OpenSTA

OpenSTA reads the merged library (and the left-out file, so that a netlist with a left-out cell still links), the netlist and the SPEF, with the constraints of the list. It reports each path with `report_checks` from the input through every stage output to the output, once as the design stands and once with every side input of a path cell tied to the deck's state by `set_case_analysis`. The second run is the gated one, and the report gives the first beside it.

OpenSTA 3.1.0 disables a side arc for the path search under `set_case_analysis` but still takes its slew at the cell output. With nand2_1's B tied high and a 0.28 ns transition on it, the output kept B's 62.0 ps slew where A's own arc gives 33.5 ps, before and after the case analysis, in OpenSTA scripts on the committed library on 2026-12-20 that are not kept. We therefore also disable every side arc with `set_disable_timing -from SIDE -to OUTPUT`, and then the output takes A's slew and the inverter after it is 12 ps faster. Test `paths-10` times that two-stage path both ways.

### Chained stages

jadel times each stage with `jadel::stage`'s awe model. A net with no drawn wire is given to it as a star of 1 mOhm resistors from the driver to every pin, each output carrying its inv_1. The first stage takes the header's driver waveform at 0.1 ns.

We first passed each stage's sink slew on as the next stage's input slew. That put the chained stages 9.2 to 10.0% fast on every adder4 path, in a run of `jadel::paths` before the change on 2026-12-20. Stage by stage, the first stage agreed with ngspice (85.6 ps against 85.9 ps), and every later one was fast, the second by 12%. Driven alone by the driver waveform at the slew jadel gave its input, that second nand2_1 came out at 84.8 ps in ngspice as in jadel. Driven by the waveform that the path's first stage gave it, measured in the path deck and imposed as a PWL source, it came out at 97.4 ps, against 96.5 ps in the whole path. The two inputs have the same 20 to 80% slew, 65 ps, but a gate's output ends in a long tail (from 90% to 98% of the swing took 60 ps), where the driver waveform is a straight ramp, and the nand2_1's pull-up keeps responding to the tail until its own output crosses. These probes were scripts on 2026-12-20 that are not kept.

Each later stage therefore takes an equivalent slew: the slew at which the driver waveform, aligned at its 50% point, encloses the same area as the waveform the stage before gave this input, from that point to the moment the stage's own output crosses its threshold. The stage gives its sinks' waveforms up to 99% of the swing (`-until 0.99`), and the slew and the stage's delay are found together, repeating the stage until the slew moves by less than 0.5%. The second nand2_1 then came out at 92.7 ps, in a script on 2026-12-20 that is not kept, and the chained stages' worst error on a path fell from -9.96% to -3.29% (the run named in `doc/reports/paths-typical.md`). OpenSTA, which passes the measured slew on, lands near ngspice on adder4 for another reason: it loads each stage with the receivers' whole pin capacitance, which makes every stage slower and its slew larger than the transistors give.

### Side states

A side state that the circuit cannot reach is still replayed as OpenSTA assumes it, and the report marks it. `jadel::paths::reachable` simulates the mapped netlist on every vector of the other inputs at once, one bit per vector in each net's value, from the Liberty functions, with the path input low and then high. A path is reachable when some vector holds every side input at its state in both. Every adder4 and compare8 path is unreachable, since each XOR of nand2_1 gates takes the path input on both sides. The chain's side inputs are ports, so its paths are reachable.

### Gate and report

`build/check/paths-typical.csv` holds each path's delays, errors and output slews, and `doc/reports/paths-typical.md` gives them per path with the cells, the OpenSTA slew without the case analysis (marked where it differs) and the side state. Output slews are not gated. A path through a cell that `signoff/pending` leaves out at the corner is reported as not timed under that cell's row, and it is timed again once the row is gone. A check with no path timed fails.

## Sign-off

`signoff/jadel.toml` includes the locked `signoff/jadel.limits.toml`, reads `build/lib/typical/jadel_typical.lib`, and sets `netlist = "build/extract/{cell}.spice"`, so signoff simulates the netlist we characterised. We write none of the checks signoff makes. CI runs it whole on the library it has just built, and `[[rebuilt]]` compares that library with `liberty/typical/`. CI then runs signoff's `reference` check alone on the cells left out, when there are any, and on the copies of the three-state cells at equal external load, and writes both into `build/reports/kit-median-typical.md`.

The slew-threshold fault, `tests/faults/slew_levels.patch`, measures each output transition from the 50% delay threshold instead of the 20% slew threshold. Its build characterises buf_8 alone, and the merged file keeps the other cells. In the CI run of 2026-12-20 listed under Budgets, signoff caught it at `arcs:sky130_fd_sc_hd__buf_8/typical/slew/A-X/rise`, where the faulty table gave 46.44 ps against 82.04 ps from ngspice at a 10 ps slew and 50 fF.

The two stage faults are described under Stage check. Our own gates for CI are small. Every written Liberty must be read by OpenSTA and by Yosys without a warning, and no pending row may name an accuracy gate (signoff's `arcs` and `reference`, or our own `unseen`, `stages` and `paths`) unless its reason starts with `tool:`.

From signoff's `reference.typical.csv`, `tests/tools/cell_median.tcl` takes the median error of each cell with the same median that reproduces signoff's pooled figure. A cell with a three-state output takes its median from the run on its copy at equal external load, and OpenSTA's second computation of its per-table medians must agree with that run within 0.2 points. The tool fails when a library cell misses 10% on its own, when a left-out cell meets it, and when a left-out cell's pending row gives an error ('measures its kit median error at N%') more than 0.5 points from the measured one.

`tests/tools/map.tcl` maps `tests/cases/adder4.v` with Yosys (`synth`, then `abc -liberty`) on the merged library and on each per-cell file together with inv_1's and nand2_1's, wherever they were written. OpenSTA then reads the netlist with the same files, drives each input from inv_1, loads each output with inv_1's input, and reports the longest path against a virtual clock. A Yosys or OpenSTA warning, a failed run or a missing path fails the case. While inv_1 or nand2_1 is left out, the merged case is skipped under the pending row `build:yosys_mapping_merged`, which must name the cell, and that row must go once both are in.

A cell with a three-state output maps `tests/cases/bus4.v` instead, a 4-bit bus with two sources under enables that never turn on together. Yosys runs `tribuf` before `synth`, so that each mux onto 'z' stays a `$_TBUF_` cell, and the techmap `tests/cases/tbuf_ebufn_4.v` places ebufn_4 with an inverter on TE_B, which is active low. ABC maps the rest on the merged library. Yosys and OpenSTA read the cell's own file only while the merged library lacks the cell. The longest path must pass through the cell. Yosys's warnings about a net with several drivers pass only when every driver is a three-state buffer.

In every case Yosys then proves the mapped netlist equal to the design (`miter -equiv`, `sat`), with each cell acting as its Liberty `function` and `three_state` say. Outputs are left free where the design is undefined, as on a floating bus, and `tribuf -formal` asserts that no two buffers drive a net at once. A techmap with TE_B's sense swapped (`tests/faults/tbuf_te_b_sense.patch`, applied by a test to a copy) fails this check.

Four habits of ABC in Yosys 0.69 shape the cases. Yosys hands several `-liberty` files to ABC one by one, and ABC refuses a library of one cell, so ABC reads one file merged from the case's per-cell files while Yosys and OpenSTA read the files themselves. ABC's default mapper `&nf` crashes on a library without a buffer (nor3_1 with inv_1 and nand2_1 is one), so our script ends with `map` instead. ABC refuses inv_1 with nand2_1 alone, as one gate class besides the inverter, so those two make no case of their own and are in every other one. Finally, `map` still maps a library that has no inverter and only warns, so that warning fails the case. ABC also skips three-state cells, which is why they map the bus design through a techmap. A per-cell case that stands on `signoff/pending` as `build:yosys_mapping_CELL` still runs in every CI run, as a listed miss that does not fail CI, and a listed case that maps fails until its row goes.

## Budgets

CI runs every step below on a clean clone. The figures come from `.ci/run` at commit 91d6679 on a clean clone with an empty HOME, held to 2 cores with `taskset`, on 2026-12-20. That run stopped at the Liberty reads, whose file list still named the empty left_out folder, and the steps from there on ran in the same clone at 09661a1, which changed that list and nothing that the later steps run.

| CI step | Time on 2 cores |
|---|---|
| unit tests (`make test`) | 120 s |
| extraction, eight cells | 6 s |
| extraction, the 27 kit cells of `tests/cases/kit_cells.tcl` | 12 s |
| drawn stages: drawing, DRC, extraction, netgen, comparison with `tests/cases` | 18 s |
| characterisation, eight cells, with the receiver decks | 654 s |
| unseen points, eight cells | 101 s |
| OpenSTA and Yosys read every Liberty | 2 s |
| three reductions of every stage net, OpenSTA reads every SPEF | 4 s |
| awe against the unreduced networks in ngspice | 43 s |
| stages against ngspice and OpenSTA, SDF read back | 177 s |
| whole timed paths, with the chained stages in one Tcl process | 400 s |
| Yosys maps `tests/cases/adder4.v` and `tests/cases/bus4.v`, OpenSTA times them, Yosys proves them | 3 s |
| ebufn_4 Z tables against ngspice on and between grid points | 118 s |
| `signoff run signoff/jadel.toml`, with the three faults (321 s of it) | 335 s |
| kit median of the library, per cell, and at equal external load | 7 s |
| whole | 2001 s |

The stage step took 78 s at commit 59e0a03, before the long lines, the awe_pi model and the network form. The run at d30bc0e took 2592 s with the same characterisation decks, characterisation at 1186 s, the Z table check at 305 s and signoff at 573 s. We have not found the cause of the difference, so budgets are planned on the larger figures.

| Other run | Figure | Run |
|---|---|---|
| `make library`, eight cells | 3 min 44 s on 8 jobs, 21 core-minutes, on a fresh clone whose Liberty came out byte for byte as committed | `make library JOBS=8` at 59e0a03 with an empty HOME, 2026-12-20 |
| the same with one settle tail a row and a 5 ps step ceiling | 13 min 8 s on 8 jobs, 85 core-minutes | `make library JOBS=8`, 2026-12-19 |
| grid study, inv_1, nand2_1, a2bb2o_1, mux2i_2 and fa_1 | 67 min on 3 jobs, with a 5 ps step ceiling, on a machine shared with other runs | `bin/jadel grid -cells {inv_1 nand2_1 a2bb2o_1 mux2i_2 fa_1} -corner typical -jobs 3`, 2026-12-19 |
| grid study, buf_8, nor3_1 and ebufn_4 | 401 s on 5 jobs | `bin/jadel grid -cells {buf_8 nor3_1 ebufn_4} -corner typical -jobs 5`, 2026-12-19 |
| extraction of every combinational cell of the kit, 317 cells | 38 s on 8 jobs | `bin/jadel extract -kit -jobs 8`, 2026-12-20 |
| extraction study, seven cells at the kit grid | 17 to 24 min a step on 3 jobs | `tclsh tests/tools/extraction_study.tcl STEP CELLS 3`, 2026-12-19 |
