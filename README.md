# Advota

Advota is a library of TMR voter cells for IHP SG13G2, meant to mask single-event transients (SET), together with the cells that a TMR register needs around them. Every cell uses the sg13_lv devices at 1.2 V. The central cell is the dual-modular majority voter of "An SET hardened dual-modular majority voter circuit for TMR system", re-sized for SG13G2 and measured after extraction.

The cells are drawn by Python generators with gdstk on one slice template, so they abut each other and the kit's sg13g2_stdcell cells in the same rows. Each cell also has a CDL schematic written by hand, apart from the layout.

The cells below are drawn and signed off at the typical and slow corners (DRC, LVS, extraction, LEF, Liberty, logic and arcs, and a routed block). The SET campaign strikes every inner node of the extracted adv_xmv_1 and adv_dmv_1 in all 8 input patterns, with each input driven by its own extracted adv_dfrq_1 through 5 fF of wire. Y itself is not an inner node, so a strike on Y is not masked and is not part of the campaign. Sign-off runs the campaign of adv_dmv_1 at both corners, at -40 C at each corner's supply, and at 1.08 V at -40 C and 25 C with each process corner. adv_dmv_1 holds at least 163 fC at every one of them, against the 100 fC that the specification asks for, while the unhardened adv_xmv_1 upsets at 22.1 fC ([doc/studies/set_campaign.md](doc/studies/set_campaign.md)). The table gives the least critical charge of adv_dmv_1 at each process corner, supply and temperature that the campaign runs, with the case that gave it.

| process | supply | temperature | least critical charge | node | pattern (ABC) | struck junction |
| --- | --- | --- | --- | --- | --- | --- |
| mos_tt | 1.20 V | -40 C | 349 fC | XC/P2 | 000 | p+ (VDD into the node) |
| mos_tt | 1.20 V | 25 C | 578 fC | XC/P2 | 000 | p+ (VDD into the node) |
| mos_tt | 1.08 V | -40 C | 163 fC | XC/N1 | 011 | n+ (node to VSS) |
| mos_tt | 1.08 V | 25 C | 246 fC | XC/P2 | 000 | p+ (VDD into the node) |
| mos_ss | 1.08 V | -40 C | 186 fC | XC/N1 | 011 | n+ (node to VSS) |
| mos_ss | 1.08 V | 25 C | 340 fC | N0 | 110 | n+ (node to VSS) |
| mos_ss | 1.08 V | 125 C | above 1 pC | | | |

These figures come from sign-off's bench set_dmv in the CI run that the SET campaign page names. With an inverter of the size of the kit's flip-flop output as the driver, adv_dmv_1 upsets at 66.7 fC at the slow corner, on N0 with A = 1, B = 1 and C = 0 ([doc/studies/r1_coupling.md](doc/studies/r1_coupling.md)), so the DMV's figure holds only behind a driver as strong as adv_dfrq_1. The test chip, the NAND-gate voter, the TMR slice and the other planned cells and structures are not built. `signoff/pending` lists every open item with its reason, and CI prints it at the end of every run.

## Cells

The following cells are built so far. The voters and the C-element are marked `dont_use` in Liberty, so synthesis never picks them, and you instantiate them in your netlist (a TMR register puts one voter behind three flip-flops). The tap and fill cells are placed by the flow.

| cell | function | transistors | pins | width | use |
| --- | --- | --- | --- | --- | --- |
| adv_xmv_1 | XOR-MUX majority voter | 12 | A B C Y | 10 sites | instantiated only |
| adv_dmv_1 | dual-modular majority voter, self-tapped, copies 8.34 um apart | 40 | A B C Y | 44 sites | instantiated only |
| adv_celem_1 | C-element inverter with keeper, Y = !A when A equals B, else Y holds | 12 | A B Y | 9 sites | instantiated only |
| adv_dfrq_1 | D flip-flop with asynchronous active-low reset, Q only | 32 | CLK D RESET_B Q | 25 sites | synthesis or instantiation |
| adv_tap_1 | well and substrate tap (LEF class CORE WELLTAP) | 0 | VDD VSS | 2 sites | tap insertion |
| adv_fill_1 | fill with rails, NWell and pSD (LEF class CORE SPACER) | 0 | VDD VSS | 1 site | filler insertion |
| adv_fill_2 | fill with rails, NWell and pSD (LEF class CORE SPACER) | 0 | VDD VSS | 2 sites | filler insertion |

The output stage of adv_dfrq_1 has four fingers, because it drives the inputs of adv_dmv_1 in a TMR register and the DMV's copies reach back into those nets through their transmission gates. With this stage the DMV holds at least 610 fC on N0 at both corners, where three fingers hold 227 fC at the slow corner ([doc/studies/dfrq_drive.md](doc/studies/dfrq_drive.md)).

Note that adv_xmv_1 drives Y through a transmission gate from input B or C, so it must be driven by a restoring gate and must not drive long wires. Its Liberty files hold Y to 11.7 fF (max_capacitance), the load at which an inverter of the size of sg13g2_inv_1 driving B or C keeps its net above 0.8 VDD at both corners, and such a driver adds 2.40 ps for each fF on Y at the typical corner and 3.78 ps at the slow corner ([doc/studies/xmv_output_load.md](doc/studies/xmv_output_load.md)). The limit does not apply inside adv_dmv_1 or in a ring stage, where B and C are tied to the rails. Y follows B until S switches, so B falling while A and C stay high pulls Y below VDD/2 for a short pulse. adv_xmv_1 therefore does not mask every lone upset of B, and adv_dmv_1 does.

### Circuits

adv_xmv_1 forms S = A xor B from an inverter on A, a transmission gate that passes B while A is low and an inverter on B whose sources are A and its complement. S then selects Y from C (S high) or from B (S low) through two transmission gates. Every NMOS is 0.56 um and every PMOS 0.92 um wide, at the 0.13 um length.

adv_celem_1 is a C-element inverter: two series PMOS from VDD and two series NMOS to VSS, gated by A and B, drive Y. A keeper holds Y while A and B differ. It is an inverter from Y to YB and, on each side, a device gated by YB in series with two parallel devices gated by A and B. When A equals B, both parallel devices on the side that would fight the transition are off, so the keeper never opposes a change of Y.

A strike that drives the node between two series devices past its rail turns on the device next to Y, whose gate is off. The devices next to Y are therefore narrower than the rest (MN1 and MN3 0.36 um, MP1 0.6 um, against 0.56 um and 0.92 um), and the inverter that gives YB is 0.5 um long, so that it turns slowly and the keeper holds Y through the strike.

adv_dmv_1 holds two XOR-MUX copies that give N0 and N1, copy 1 with A and B exchanged, so that a change of one input never disturbs both copies at once. Two inverters give N2 = !N0 and N3 = !N1, and the C-element inverter with keeper gives Y = !N2 while N2 equals N3 and holds Y while a strike holds one copy wrong.

adv_dfrq_1 is a transmission-gate master-slave flip-flop. The reset acts through the master's NAND of M and RESET_B and the slave's clocked feedback NAND of SB and RESET_B. Q is driven from the slave node S by an output inverter of four fingers.

adv_tap_1 holds no devices. Its ntap and ptap tie the NWell to VDD and the substrate to VSS.

## What you need

| tool | use |
| --- | --- |
| `signoff` | the project's sign-off command, installed on the machine |
| make, python3 and python3-venv | the build and the virtual environment (CI installs them with apt-get) |
| KLayout, Magic, Netgen | DRC, extraction and LVS, called by `signoff` |
| ngspice | simulation of benches and extracted netlists |
| Icarus Verilog | the logic check of the Verilog models, called by `signoff` |
| Yosys | the synthesis test that no voter is mapped into logic |
| OpenROAD-flow-scripts | the routed block, found as `$FLOW_HOME` |
| IHP SG13G2 PDK | the kit, found as `$PDK_ROOT/ihp-sg13g2` |

The Python packages (gdstk, networkx, numpy and pytest) are pinned in `requirements.txt`. `make` and `make test` create the virtual environment `.venv` from that file on their first run, so a fresh machine needs no other set-up step. `make venv` does only this step.

Every generator, study and check is a Python module that you run from the repository root with the environment's Python, for example `.venv/bin/python -m advota.build --out build/gds adv_xmv_1`, or through its make target. A module writes under `build/` unless you name another path with `--out`. Only `make views-update` writes the committed views.

## Building and testing

Run `make` to build the library and sign it off. The stages run in this order, and each prints its wall time.

| stage | what it does |
| --- | --- |
| venv | creates `.venv` from `requirements.txt` |
| rules | regenerates the rule table from the kit's KLayout deck and compares it with `advota/rules.py` |
| gds | draws every cell into `build/gds` (NAME.gds and the sidecar NAME.json) |
| library | gathers every cell into the library GDS `build/gds/advota.gds` and the library CDL `build/cdl/advota.cdl` |
| lef | writes `build/lef/advota.lef` from the GDS |
| access | runs the pin access check (`python -m advota.checks.access`) on that LEF |
| extract | runs `signoff extract`, which writes `build/extracted/NAME.spice` |
| set | runs the SET campaign (`python -m advota.set`) on the extracted unhardened voters into `build/set`: a table and a picture of the critical charge for each voter and corner (NAME_CORNER.csv and NAME_CORNER.png), and the run folders |
| liberty | characterises the extracted cells into `build/lib/advota_typ_1p20V_25C.lib` and `build/lib/advota_slow_1p08V_125C.lib` |
| verilog | writes the Verilog models with their specify blocks into `build/verilog` from the committed typical Liberty |
| block | places and routes `flow/block` with OpenROAD-flow-scripts on the committed views into `build/block`, and draws it into `build/block/advota_block.png` |
| kit-extract, kit-liberty | extract sg13g2_inv_1, sg13g2_xor2_1, sg13g2_mux2_1 and sg13g2_dfrbp_1 and characterise them the same way into `build/kitref` |
| signoff | runs `signoff run signoff/advota.toml`, whose bench set_dmv runs the SET campaign of adv_dmv_1 at each corner, with its tables and run folders in `build/signoff/advota/spec/set_dmv/CORNER` |
| set-report | copies the bench's tables of adv_dmv_1 into `build/set`, draws their pictures and writes `build/set/set_campaign.md` from every table |
| built-tests | runs the tests in `tests/built`, which read the built and extracted cells and the SET tables |
| kitref | runs `signoff run signoff/kitref.toml`, which holds the characteriser to the kit's own Liberty |

The committed LEF, Liberty and Verilog (`lef/`, `lib/`, `verilog/`) are held equal to the rebuilt ones by sign-off, Liberty figures within 1 %. After you change a cell or the characteriser, run `make views-update` and commit the new views with the change.

The characteriser first runs a settling probe for each arc table, with every load as its own copy of the cell at the fastest slew, and measures how long each load takes to settle within 0.1 % of VDD of its rail and how fast its output edge is. Each slew row then runs as one ngspice process with one copy of the cell, which a control block runs once for each load, in a window of the row's input ramp and 1.5 times that load's settling time, with a largest step of a sixteenth of that load's output slew (from 5 ps to 20 ps). The supply's charge is metered on a capacitor that the solver integrates with the circuit, and a point whose output has not settled at the end of its window fails the run. The processes run on as many workers as the process has cores (by its CPU affinity). Each ngspice process uses one thread. A flip-flop's setup, hold, recovery, removal and pulse-width tables are found by a secant search of at most 14 steps, one ngspice run for each step of each table row, with 1 fF on Q and ngspice's charge tolerance at 1e-18 C. A race that starts from a cleared flip-flop runs twice, once with no clock edge since the reset and once after one clock pulse, and each point takes the worse of the two. Every clock pulse that sets a flip-flop up before a race is 1 ns wide, as an ordinary clock pulse is.

Run `make test` to run the unit tests beside `make`, which builds and signs off everything; the unit tests' log is printed when both have ended.

Run `make block-png` after `make block` to draw the routed block again into `build/block/advota_block.png`. Drawing needs `$PYTHON_EXE` to name a Python with the klayout module. The block and its tap script are described in [flow/block/README.md](flow/block/README.md).

Only a last line of `SIGNOFF PASS` means that the library is signed off. A last line of `SIGNOFF OPEN` means that every failing item stands in `signoff/pending` with its reason, and `make` treats it as a success. Every other ending fails the build.

CI runs `bash .ci/run`. It installs the Debian packages that it uses, checks that `signoff`, ngspice, KLayout, Magic, Netgen, Icarus Verilog, Yosys and OpenROAD-flow-scripts are at hand, runs `make test` with an empty HOME and prints `signoff/pending` at the end. You can run the same script on your own machine to reproduce a CI result.

## Using the library in a flow

The views that a flow reads are committed, apart from the GDS and CDL, which `make library` writes from the generators and the hand-written schematics.

| view | path |
| --- | --- |
| LEF (site CoreSite of the kit, pins on Metal1 and Metal2) | `lef/advota.lef` |
| Liberty, typical corner (mos_tt, 1.20 V, 25 C) | `lib/advota_typ_1p20V_25C.lib` |
| Liberty, slow corner (mos_ss, 1.08 V, 125 C) | `lib/advota_slow_1p08V_125C.lib` |
| Verilog models with specify blocks | `verilog/NAME.v` |
| library GDS, every cell | `build/gds/advota.gds` |
| library CDL for LVS, every cell | `build/cdl/advota.cdl` |

Read the kit's technology LEF and cell LEF first, then `lef/advota.lef`, and add the Liberty file of each corner beside the kit's. The cells have no taps of their own, apart from adv_dmv_1, which taps itself. Place adv_tap_1 every 48 sites (23.04 um), so that no device lies more than 12 um from a tap, and place a self-tapped cell on that grid in place of a tap. Fill with adv_fill_1 and adv_fill_2. The voters and the C-element are `dont_use`, so your netlist instantiates them. `flow/block` is a worked example on OpenROAD-flow-scripts, with the tap script that does this ([flow/block/README.md](flow/block/README.md)).

## Repository layout

| path | contents |
| --- | --- |
| `advota/` | the Python package: template, rules, primitives, cell generators, views and checks |
| `cells/NAME/` | the hand-written CDL schematic of each cell |
| `lef/` | the library's LEF |
| `lib/` | the library's Liberty files, one for each corner |
| `verilog/` | the Verilog models, generated from the typical Liberty |
| `benches/` | SPICE decks and bench scripts |
| `flow/block/` | the routed test block, its tap script and its OpenROAD-flow-scripts configuration |
| `signoff/` | sign-off configurations and the pending list |
| `tests/` | unit tests, with `cases/` for inputs that the project writes, `fixtures/` for files from elsewhere and `faults/` for planted faults; `built/` holds the tests that read a build |
| `doc/` | the row template, the comparison with kit cells, the characterisation budget, the studies and the design review table; there is no user guide yet |
| `tools/` | generators of committed files |

## Further reading

| document | contents |
| --- | --- |
| [doc/template.md](doc/template.md) | the row template: row height, rails, wells, taps and pin access |
| [doc/comparison.md](doc/comparison.md) | area, delay, energy and leakage of the cells beside the kit's own |
| [doc/budget.md](doc/budget.md) | the ngspice time of one build by cell, corner and study, and a projection of the finished library on 2 cores |
| [doc/studies/](doc/studies/) | the SET campaign and the input-coupling, flip-flop drive, output-load, single-input-change and C-element width studies |
| [doc/design_review.rst](doc/design_review.rst) | the findings of the design reviews, with the test or pending row that covers each |
| [signoff/pending](signoff/pending) | every open item, with its reason |
