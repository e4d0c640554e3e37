# Advota

Advota is a library of single-event-transient (SET) tolerant TMR voter cells for IHP SG13G2, together with the cells that a TMR register needs around them and a test chip that carries them to silicon. Every cell uses the sg13_lv devices at 1.2 V. The central cell is the dual-modular majority voter of "An SET hardened dual-modular majority voter circuit for TMR system", re-sized for SG13G2 and measured after extraction.

The cells are drawn by Python generators with gdstk on one slice template, so they abut each other and the kit's sg13g2_stdcell cells in the same rows. Each cell also has a CDL schematic written by hand, apart from the layout.

## Cells

The following cells are built so far.

| cell | function | transistors | pins | width |
| --- | --- | --- | --- | --- |
| adv_xmv_1 | XOR-MUX majority voter | 12 | A B C Y | 16 sites |
| adv_tap_1 | well and substrate tap | 0 | VDD VSS | |

Note that adv_xmv_1 drives Y through a transmission gate from input B or C, so it must be driven by a restoring gate and must not drive long wires.

## What you need

| tool | use |
| --- | --- |
| `signoff` | the project's sign-off command, installed on the machine |
| KLayout, Magic, Netgen | DRC, extraction and LVS, called by `signoff` |
| ngspice | simulation of benches and extracted netlists |
| IHP SG13G2 PDK | the kit, found as `$PDK_ROOT/ihp-sg13g2` |
| Python 3.11 | the generators, views, checks and tests |

The Python packages (gdstk, networkx, numpy and pytest) are pinned in `requirements.txt`. Run `make venv` once to create `.venv` from that file. On a fresh machine you can skip this step, because `make` and `make test` create the environment themselves.

## Building and testing

Run `make` to build the library and sign it off. It writes the GDS of every cell into `build/gds`, writes `lef/advota.lef`, runs the pin access check (`python -m advota.checks.access`), extracts the cells (`signoff extract`) and runs `signoff run signoff/advota.toml`.

Run `make test` to run the unit tests and then `make`.

Only a last line of `SIGNOFF PASS` means that the library is signed off. A last line of `SIGNOFF OPEN` means that every failing item stands in `signoff/pending` with its reason. Every other ending is a failure.

CI runs `bash .ci/run`. It installs the apt packages that it uses, runs with an empty HOME, calls `make test` and prints `signoff/pending` at the end. You can run the same script on your own machine to reproduce a CI result.

## Repository layout

| path | contents |
| --- | --- |
| `advota/` | the Python package: template, rules, primitives, cell generators, views and checks |
| `cells/NAME/` | one folder for each cell, with its hand-written CDL, its Verilog model and its datasheet |
| `lef/` | the library's LEF |
| `lib/` | the library's Liberty files |
| `benches/` | SPICE decks and bench scripts |
| `signoff/` | sign-off configurations and the pending list |
| `tests/` | unit tests, with `cases/` for inputs that the project writes, `fixtures/` for files from elsewhere and `faults/` for planted faults |
| `doc/` | the user guide and the design review table |
| `tools/` | generators of committed files |

## Further reading

The row template (row height, rails, wells, taps and pin access) is described in `doc/template.md`. The findings of the design reviews, with the test or pending row that covers each of them, are listed in `doc/design_review.rst`.
