Design review findings
======================

The Advota architecture was reviewed before any cell was drawn. The findings of that review ("Design review of the architecture", sections R1 to R8) were each shown with a failing case, and the architecture was changed to remove them. A second review of the changed architecture found four further cases, entered below as C1 to C4, whose severities are the project's own grading. This page holds the project's own record of every finding: the failing case, its severity, the fix as built or planned, and the test or run that covers it.

Where the covering part is not built yet, the last column names its row in ``signoff/pending``. A pending row stays in that file until its item passes, and ``signoff run signoff/advota.toml`` ends with ``SIGNOFF OPEN`` rather than ``SIGNOFF PASS`` while any row that it judges remains.

Status
------

The rule table, the slice template, the primitives, the tap cell ``adv_tap_1``, the fill cells ``adv_fill_1`` and ``adv_fill_2``, the XOR-MUX voter ``adv_xmv_1``, the LEF view, the pin access check, the C-element inverter with keeper ``adv_celem_1``, the DMV ``adv_dmv_1``, the reset flip-flop ``adv_dfrq_1``, the characteriser with its constraint search and Liberty at the typical and slow corners, the Verilog view, the routed block and the SET campaign are built. The cells pass drc, lvs, pex, lef, abutment and original in ``signoff run signoff/advota.toml``, the cells with logic pass logic, liberty and arcs at both corners, and the routed block passes the routed check.

The following parts are not built yet, so the fixes that live in them are planned and not yet tested: the TMR slice ``adv_tmr_1``, the assembler and channel router, the ring oscillators, the shift chain and the test chip.

Findings
--------

The review of the dense column compiler (D1 to D6) read the log of the commits from main to 0fb0a82 on issue14-dense, and at 0fb0a82 ``advota/cells/columns.py``, ``advota/cellroute.py``, ``advota/primitives.py``, the four cell plans, ``tests/test_columns.py`` and ``tests/kitdrc.py``. It built small cells with the compiler and judged each one with the kit's KLayout DRC decks, as the compiler tests run them, and with the kit's KLayout LVS deck against a netlist written by hand. The cases were series stacks of three in nMOS and in pMOS with bare and with contacted series nodes, split gates (between two columns, staggered between the strips, across two fingers, on one side of a running diffusion, with and without a poly bridge), pins whose track falls between two columns or 5 nm beside a gate, and guard rings around an inverter and in ``adv_dmv_1``. The re-laid ``adv_celem_1``, ``adv_xmv_1`` and ``adv_dfrq_1`` match their netlists in the kit's LVS deck. Of 200 random plans with two to four gates, the 46 that the router completed were all clean and matching, and the 154 it refused were not examined one by one. The cases that hold are plain tests in ``tests/test_columns_review.py``, and each finding is a listed miss there. The review did not cover the router's negotiation prices, ``advota/checks/metal2_tracks.py``, the LEF antenna figures, or the re-laid cells in ``signoff run``, it read ``tests/test_cells*.py`` only in part, and it did not try ``adv_dmv_1`` on fewer sites.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - A strike on the output of one DMV copy pushes charge through its conducting transmission gate onto a shared input net, and with a flip-flop-sized driver the other copy follows (about 65 fC at the slow corner).
     - high
     - Built for ``adv_dmv_1``. The SET campaign (``python -m advota.set``) drives A, B and C of the extracted cell each from its own extracted ``adv_dfrq_1`` through 5 fF of wire, and the flip-flop's output stage has four fingers. Over every inner node, all 8 input patterns and both struck junctions, the least charge that upsets Y is 578 fC at the typical corner, on the C-element's XC/P2 with A = B = C = 0, and above 1 pC at the slow one ("SET campaign", bench ``set_dmv`` on commit 18ae9d7). On N0 with A = 1, B = 1 and C = 0, the output stage of three fingers holds 227 fC at the slow corner and the stage of four holds at least 610 fC, so the stage has four fingers ("Output stage of adv_dfrq_1", on commit 18ae9d7). With each input driven by an inverter of the size of sg13g2_dfrbp_1's output stage instead, the same kind of strike upsets Y at 66.7 fC at the slow corner (``python -m advota.studies.r1_coupling`` on commit 18ae9d7). In ``adv_tmr_1`` each flip-flop will have one output driver for each voter copy, so the copies share no net but Y and the supplies.
     - ``signoff run signoff/advota.toml`` (spec rows ``dmv_set_upsets`` and ``dmv_set_qcrit``, bench ``set_dmv``), ``tests/built/test_set_campaign.py``, ``tests/built/test_dmv_studies.py``, ``unbuilt:cell:adv_tmr_1``
   * - R2
     - A tap every 24 sites leaves 23 free sites, too few for the flip-flop, the DMV and the TMR slice, and detailed placement of a 96-site cell failed (DPL-0036).
     - high
     - Built in the template. Taps stand every 48 sites (23.04 um), which keeps every device within 12 um of a tap against 20 um in LU.b. A tapless cell is at most 46 sites wide. The DMV and the TMR slice carry their own tap columns on the 48-site grid, and the block's tap script places them first as fixed instances.
     - ``tests/test_template_doc.py`` with ``TAP_PITCH_SITES = 48`` and ``TAPLESS_MAX_SITES = 46``. The tap script is ``unbuilt:block:routed``.
   * - R3
     - With the multiplexer passing A while the select is low, a ring of XOR-MUX voters chains transmission gates back to its one inverter, and the ring fell 28 % to 70 % short of its Liberty sum.
     - high
     - Built. The multiplexer of ``adv_xmv_1`` passes B while S = A xor B is low. The function is unchanged, because S is low only when A equals B (equation (1) in section 3.1 of "An SET hardened dual-modular majority voter circuit for TMR system"), and the cell keeps 12 transistors.
     - ``tests/test_xmv_function.py`` simulates the hand-written CDL of ``adv_xmv_1`` in ngspice over all 8 input vectors and shows Y following B's node while A equals B. ``tests/built/test_extracted.py`` counts 12 transistors in the extracted netlist. The ring is ``advota:spec:ring_xmv_period``.
   * - R4
     - Liberty keeps the slower of the side states (B, C) = (0, 1) and (1, 0), but a ring runs in one of them, which put a 10 % error on the DMV ring before any modelling error.
     - medium
     - Built in the characteriser. The Liberty of ``adv_xmv_1`` carries a conditional arc for each side state (when "!B&C" and "B&!C" for A, and likewise for B and C) beside the unconditional arc, which takes the slowest side state point by point. The ring prediction that uses the conditional arcs is not built yet.
     - ``signoff run signoff/advota.toml`` (liberty and arcs at both corners), ``tests/test_characterise.py`` for the slowest side state. The ring is ``advota:spec:ring_xmv_period``.
   * - R5
     - Characterisation at one table point a run needs about 11,900 ngspice runs over two corners, about 59 minutes on 2 cores against a CI limit of 60 minutes in all.
     - high
     - Built. A settling probe of each arc table measures every load's settling and output slew, and each slew row then runs one copy of the cell once for each load, in a window and with a largest step set by that load's measurements. Constraints use a secant search with a fixed count of steps on 4 by 4 tables, one run for each step of each table row, for ``adv_dfrq_1`` and ``sg13g2_dfrbp_1``.
     - ``.ci/run`` prints each stage's time, and the characteriser prints its count of ngspice runs and their time. The measured seconds per run and the projection of the finished library are in "Characterisation budget", and the gap stands as the pending row ``budget:projection``.
   * - R6
     - The deck's JSON keys do not map one to one onto rule names (NW_a1 is used by no rule, Metal2 to Metal5 and Via2 to Via4 sit under Mn_a and Vn_c, and parameters such as M1_e_cr are mixed in), so a rename never yields M2.a or V2.c.
     - medium
     - Built. ``tools/rules_from_deck.py`` takes the names from the deck's own references to its rule values and expands the generic keys for each metal and via as the deck does. A name that the deck uses and the JSON lacks is an error. Rules that the maximal deck states only in its message text (Gat.c, M2.c1) are added with the JSON value where a key exists and the stated value otherwise, and the two rules whose stated value disagrees with the JSON (AFil.b, GFil.j) are left out.
     - ``tests/test_rules.py``: regeneration against the committed table, M2.a, V2.c, missing and garbled JSON
   * - R7
     - The 192 flip-flops of the shift chain put 0.50 pF on CLK and 0.91 pF on RESET_B plus wire, past the 0.512 pF max_capacitance of ``sg13g2_IOPadIn`` at the slow corner, and no planned check judges timing.
     - medium
     - Planned. CLK and RESET_B are driven through trees of ``adv_buf_2`` (one buffer for each 8 slices) that are part of the chain's CDL. OpenSTA times the chain with its extracted parasitics at the slow corner for slew, capacitance, setup and hold.
     - ``unbuilt:structure:shift_chain``, ``unbuilt:study:shift_chain_timing``
   * - R8
     - With 10 of the 50 routed slices failing, every miss is a pending row, so the run ends ``SIGNOFF OPEN`` with exit status 0 and CI passes.
     - medium
     - Planned. After the sign-off run, the study script reads its ``report.json``, counts the slices whose DRC and LVS both passed, prints the misses and exits non-zero below 48 of 50. Its tests cover 47 and 48 clean slices and a missing or garbled report.
     - ``unbuilt:study:router_fifty``
   * - C1
     - With A = B = C = 1, both DMV copies pass B while S is low, so an upset on input B alone disturbs both C-element inputs for a few gate delays and Y glitches.
     - high
     - Fixed. Copy 1 of ``adv_dmv_1`` takes A and B swapped. S = A xor B is symmetric, so that copy passes A while S is low, and no change of a single input disturbs both copies. The bench flips each input alone from 000 and from 111. On the extracted cell, at both corners, Y crossed VDD/2 in none of the 12 cases and moved at most 38 mV, while the copy that the input reaches moved by up to 1.10 V (``python -m advota.studies.single_input_change`` on commit 18ae9d7).
     - ``tests/built/test_dmv_studies.py``. The same bench for ``adv_tmr_1`` is ``unbuilt:study:single_input_change``.
   * - C2
     - Setup and hold of the TMR slice measured at the voted Q hide a flip-flop that missed the data, because the other two outvote it.
     - high
     - Planned. The constraint searches of ``adv_tmr_1`` watch each of the three flip-flops and publish the worst limit.
     - ``unbuilt:study:tmr_constraints``
   * - C3
     - Liberty of ``adv_xmv_1`` measured with ideal sources on B and C hides that the drivers of B and C charge the load on Y through the transmission gate, so net C dips and Y is slower than its table.
     - medium
     - Built. The weakest driver allowed on B and C is the kit's ``sg13g2_inv_1``. Y of ``adv_xmv_1`` has a max_capacitance of 0.0117 pF in both Liberty files, the least load at which a driven input leaves the band of 0.2 VDD from its rail over the 12 patterns that switch Y at both corners (11.7 fF at mos_tt, A rising with B = 0 and C = 1, on the dense layout of 10 sites; the layout of 16 sites allowed 14.4 fF). A comment beside it states the delay that this driver adds to Y, 2.40 ps per fF at the typical corner and 3.78 ps per fF at the slow one, because the tables themselves are measured with ideal sources. The case still holds with a weaker driver: with 100 fF on Y, C driven through 5 kohm falls to 0.533 V.
     - ``tests/built/test_xmv_output_load.py``, which holds the stored limit and added delays to the sweep within 3 % and checks the limit just inside and just past it, and lists the dip through 5 kohm as a miss. Figures from the run reported in "Output load of adv_xmv_1", sections Load limit and Added delay.
   * - C4
     - Only the two voter cores are kept apart, so one particle can flip two of the slice's flip-flops or both C-element input inverters (N2 and N3).
     - high
     - Partly built. In ``adv_dmv_1`` each voter copy with its own N2 or N3 inverter sits inside its own guard ring of tap columns and rail tap strips, with the C-element between the rings. The generator reports the least diffusion distance between the copies and between N2 and N3, both 8.34 um (``python -m advota.build adv_dmv_1``, sidecar keys copy_spacing_um and n2_n3_spacing_um). The slice's flip-flop placement and the stated minimum come with ``adv_tmr_1``.
     - ``tests/test_cells_dmv.py``, ``unbuilt:cell:adv_tmr_1``
   * - D1
     - A plan may give a pMOS contact any rows in ``pmos_rows``, and the compiler does not check them. With row 5 (y = 2.10 um, below the pMOS Activ) the cell is built with a contact outside Activ, which the kit's deck reports as Cnt.g, and the kit's LVS deck finds that the pMOS drain is not on Y. With row 8, which is not a Metal1 routing row, the router stops with "no path for Y" and names no cause.
     - medium
     - Fixed. A strip refuses any diffusion contact that its Activ does not enclose by Cnt.c, and the message names the contact, so rows 5 and 8 are refused before routing.
     - ``tests/test_columns_review.py::test_pmos_contact_rows_off_the_band``
   * - D2
     - In a series pair of 5 sites, the node X between the two devices is contacted on both sides and joined by a strap, and reaches nothing else. The compiler counts the strapped contacts as one terminal and stops with "nets with one terminal: X", although the node is complete. In a trial run with that count passed over, the same plan was built, was clean in the kit's DRC decks and matched its netlist.
     - medium
     - Proposed. Count a strapped group that holds both the nMOS and the pMOS contact of a slot as a complete net, and keep the error for a net whose only group is a single contact.
     - ``tests/test_columns_review.py::test_strap_alone_on_its_net``, listed miss ``strap_alone_on_its_net``
   * - D3
     - With X strapped at x = 0.855 um, the pin of A takes the track at x = 0.48 um beside A's gate. The router gives every Via1 on routed Metal1 a pad with its 0.05 um endcap along x (0.29 um wide), so any Via1 on that track comes 0.15 um from the strap, under M1.b, and negotiation ends after 200 rounds with A and X crowding. In a trial run with the Metal1 pads of the vias turned to their endcap along y (0.21 um wide, which V1.c and V1.c1 allow), the plan was built, was clean in the kit's DRC decks and matched its netlist.
     - medium
     - Proposed. Give each Via1 node both footprints, let the path search take the orientation that keeps the spacing, and draw the pad as chosen.
     - ``tests/test_columns_review.py::test_via_beside_a_strap``, listed miss ``via_beside_a_strap``
   * - D4
     - Guard rings are drawn after the slots are placed, and neither the placement nor any check of the compiler measures them against the devices. An inverter of 5 sites in a ring whose tap columns are centred in the room on each side, as ``adv_dmv_1`` places its own, has its left column 0.205 um from the inverter's Activ, and it is built without complaint. The kit's deck reports Act.b at the nMOS and the pMOS, pSD.c because the pSD band encloses the pMOS Activ by 0.175 um, and pSD.d because the column's pSD comes 0.175 um from the nMOS Activ. The rings of ``adv_dmv_1`` and the same inverter in 6 sites are clean.
     - medium
     - Proposed. Place the tap columns as slots of the compaction, with their Activ and pSD in the spacing table, or refuse a ring that comes closer to an Activ of the plan than Act.b, pSD.c and pSD.d allow.
     - ``tests/test_columns_review.py::test_ring_beside_its_devices``, listed miss ``ring_beside_its_devices``. The holding cases are ``test_ring_with_room`` and ``test_dmv_rings_pass_the_kit_deck``.
   * - D5
     - On a gate that drives the nMOS and the pMOS of its slot alike, the compiler reads ``pad_rows`` for side n only, so an entry that asks for the pad on row 5 for side p is dropped and the pad stays on row 4. A poly bridge that starts from such a gate keeps that gate's pad, although the plan says that the first gate of a bridge has no pad. The bridged pair of fingers is clean in the kit's DRC decks and matches its netlist.
     - low
     - Partly built. A shared gate that a poly bridge starts from is hung on the bridge and has no pad of its own (commit ``29b22ed``, which the review did not read). Proposed: read or refuse a ``pad_rows`` entry for side p on a shared gate.
     - ``tests/test_columns_review.py::test_shared_gate_bridge_keeps_its_pad`` holds; ``test_shared_gate_pad_on_the_p_side`` is listed miss ``shared_gate_pad_on_the_p_side``
   * - D6
     - A plan may list a contact and a gate on the same side of one slot (a contact for Y on the nMOS side of the slot of gate A). The compiler draws the gate, leaves the contact's cut out without an error, and keeps the contact's Metal1 pad at row 2 over the gate as a terminal of Y. The pad also holds the slots 0.34 um apart instead of the contacted pitch of 0.255 um. The cell is clean in the kit's DRC decks and matches its netlist, so only the area shows the mistake.
     - low
     - Proposed. Refuse a slot that holds a gate and a contact on the same side, with a message that names the slot and the side.
     - ``tests/test_columns_review.py::test_gate_and_contact_on_one_side``, listed miss ``gate_and_contact_on_one_side``
   * - S1
     - A load of a slew row whose output is still 5 mV from its rail at the end of its window (row 6 at 0.3 pF, from the probe's windows) stops the cell's characterisation with ``deck arc_Y_A_none_rise_row6: the copy with load 0.3 pF ends at 0.005 V, not within 0.1% of VDD of its rail, so it has not settled in its window``. The failure is loud, but the point is never run again, where an unsettled probe runs again with its allowance doubled up to two times.
     - medium
     - Proposed. The row's final-level check raises ``Unsettled``, and the characteriser runs that row again with the failing load's window doubled, at most ``EXTENSIONS`` times, before it reports the cell.
     - ``tests/test_characterise_review.py``: the loud message and a point just inside the band pass, and ``unsettled_row_runs_again`` is a listed miss.
   * - S2
     - The step rule assumes that a slower input only slows the output edge. In the slowest row (2.5074 ns) of ``adv_dmv_1``, A rising with B = 0 and C = 1 at the typical corner, the output slew is below the probe's at five of the seven loads, by up to 0.14 % (420.1 ps against 420.7 ps at 0.039 pF). Delay, slew and energy of that row stay within 0.25 % of 2 ps runs at every load, including 0.3 pF, where the step is 40 ps and the internal nodes switch far faster than Y.
     - low
     - Built as a comment. The comment on ``EDGE_STEPS`` says that a slow row's output edge can be slightly faster than the probe's, with the margin measured here. The step rule itself is unchanged at this margin.
     - ``tests/built/test_characterise_review.py``: the row against 2 ps runs passes, and ``row_slew_not_below_probe`` is a listed miss.
   * - S3
     - Measure keys join the row and load indices without a separator, so on a grid of 12 slews and 11 loads row 1 at load 10 and row 11 at load 0 both use ``d110`` and six other names. The characteriser refuses the merged table (``does not fit the other rows``), so no figure is wrong, but such a grid cannot be characterised. The shipped grids have 7 slews and at most 8 loads.
     - low
     - Proposed. Keys separate the indices (``d1_10``), in the probe, the rows and ``arc_figures`` alike.
     - ``tests/test_characterise_review.py``: names stay apart on every shipped grid, and ``names_apart_on_twelve_by_eleven`` is a listed miss.
   * - F1
     - At 1.08 V and -40 C an n+ strike on XC/N1 turned on MN1 and upset Y at 63.2 fC.
     - high
     - Fixed. MN1 and MN3 are 0.36 um, MP1 0.6 um, the YB inverter 0.5 um long.
     - Spec rows ``dmv_set_qcrit_cold``, ``dmv_set_qcrit_low_supply``
   * - F2
     - Searches at a 10 fC charge tolerance from a never-clocked flip-flop gave slow hold of a falling D 28.6 ps, not 69.4 ps.
     - high
     - Fixed. Charge tolerance 1e-18 C, both states.
     - Spec row ``dfrq_constraints_resimulated``
   * - F3
     - At the slow corner a 0.3 ns set-up clock pulse left recovery at 0.0186 ns slews 2.2 ps early.
     - medium
     - Fixed. Every set-up clock pulse is 1 ns wide.
     - Spec row ``dfrq_constraints_resimulated``

Review of the load sweeps
-------------------------

Findings S1 to S3 come from a review of the characteriser's settling probe and load sweeps, commits ``3342356`` to ``26e75ba`` (the change is ``b8240a0``). The cases were run with the project's own ``plan.Table``, ``plan.arc_figures`` and ``spice.parse_measures``, and with ngspice 45 on the extracted ``adv_dmv_1`` and ``adv_dfrq_1`` from the CI build of ``293f91f``.

The following cases hold and are kept as passing tests. The supply meter falls by the supplied charge with the sign that ``plan.metered`` expects, and its ``.ic`` is applied again in every run of a control block. In the slowest row of ``clk_q_fall`` of ``adv_dfrq_1`` the meter enters each window between -0.05 V and -0.41 V after the set-up edges, and delay, slew and energy stay within 0.4 % of 2 ps runs at the typical corner. A run of the same row at the slow corner, which is not a test, stayed within 0.5 %. A measure that fails in one run of a control block is refused by name from ngspice's ``Error: measure`` line, and by the missing result when that line is absent, because the control block's own failure line has no leading dot. A sweep that stops after any run is refused with every missing measure named, and each run's alter, tran and measures name the same load.

At the slow corner the leakage sample just before the clock edge of that row read 46.9 nA at 0.3 pF against 26.6 nA at the other loads. The 2 ps runs share that sample, so they cannot judge it, and it was not followed further. The following were not reviewed: a tran that fails part way through one run (no deck was found that makes ngspice 45 abort), the leakage error of long windows beyond that row, the pins and capacitance decks, the probe itself against 2 ps runs, and every cell other than ``adv_dmv_1`` and ``adv_dfrq_1`` on ngspice.
