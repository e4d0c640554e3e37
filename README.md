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

The Python packages (gdstk, networkx, numpy and pytest) are pinned in `requirements.txt`. `make` and `make test` create the virtual environment `.venv` from that file on their first run, so a fresh machine needs no other set-up step. `make venv` does only this step.

## Building and testing

Run `make` to build the library and sign it off. The stages run in this order, and each prints its wall time.

| stage | what it does |
| --- | --- |
| venv | creates `.venv` from `requirements.txt` |
| rules | regenerates the rule table from the kit's KLayout deck and compares it with `advota/rules.py` |
| gds | draws every cell into `build/gds` (NAME.gds and the sidecar NAME.json) |
| lef | writes `build/lef/advota.lef` from the GDS |
| access | runs the pin access check (`python -m advota.checks.access`) on that LEF |
| extract | runs `signoff extract`, which writes `build/extracted/NAME.spice` |
| built-tests | runs the tests in `tests/built`, which read the built and extracted cells |
| signoff | runs `signoff run signoff/advota.toml` |

The committed `lef/advota.lef` is held equal to the rebuilt one by sign-off. After you change a layout, run `make lef-update` and commit the new LEF with the change.

Run `make test` to run the unit tests and then `make`.

Only a last line of `SIGNOFF PASS` means that the library is signed off. A last line of `SIGNOFF OPEN` means that every failing item stands in `signoff/pending` with its reason, and `make` treats it as a success. Every other ending fails the build.

CI runs `bash .ci/run`. It installs the Debian packages that it uses, checks that `signoff`, ngspice, KLayout, Magic and Netgen are on the PATH, runs `make test` with an empty HOME and prints `signoff/pending` at the end. You can run the same script on your own machine to reproduce a CI result.

## Repository layout

| path | contents |
| --- | --- |
| `advota/` | the Python package: template, rules, primitives, cell generators, views and checks |
| `cells/NAME/` | one folder for each cell, with its hand-written CDL and its Verilog model |
| `lef/` | the library's LEF |
| `benches/` | SPICE decks and bench scripts |
| `signoff/` | sign-off configurations and the pending list |
| `tests/` | unit tests, with `cases/` for inputs that the project writes, `fixtures/` for files from elsewhere and `faults/` for planted faults |
| `doc/` | the user guide and the design review table |
| `tools/` | generators of committed files |

## Further reading

The row template (row height, rails, wells, taps and pin access) is described in `doc/template.md`. The findings of the design reviews, with the test or pending row that covers each of them, are listed in `doc/design_review.rst`.
