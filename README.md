# decimator-cells

Divider and prescaler cells for IHP SG13G2, drawn on the row template of the kit's sg13g2_stdcell library so that both sit in the same rows.

## 1. Overview

Each cell is written as a layout matrix in the notation of CMOS Logic Building Blocks, section 5.5. The project's generator, written in Python 3.12 on KLayout's Python module, compiles the matrix into GDS and a LEF abstract. A hand-written CDL schematic beside each matrix is the LVS reference. The command `signoff` judges the result against the specification's limits in signoff/cells.limits.toml.

The generator places the matrix columns and then wires every net of the cell at once on a grid graph of GatPoly, Metal1 and Metal2, solved by OR-Tools CP-SAT with one worker and a fixed seed. Before each pass a negotiated maze routing on the same graph looks for a routing that breaks none of the model's rules, and where one settles it is the solver's starting point. Metal2 is allowed only once a pass on Metal1 and poly alone is proven infeasible, and the build prints each pass's status and the nets that take Metal2.

The library today holds tspc_dff_1 and tspc_div2_1. Every other part of the plan is a row of signoff/pending.

The cells drawn so far are listed below, with the width the generator gave them on the 0.48 um site.

| cell | pins | function | width | area figure |
|---|---|---|---|---|
| tspc_dff_1 | CLK, D, Q | Q+ = D | 10 sites, 4.80 um | 18.144 um2 |
| tspc_div2_1 | CLK, Q | Q+ = !Q, starts with Q = 0 in sign-off | 10 sites, 4.80 um | 18.144 um2 |

The area figures are those of signoff's lvs check in the run of `make check`.

## 2. Commands

Both commands run from the checkout's root and set PDK=ihp-sg13g2 themselves, whatever the environment holds.

| command | does |
|---|---|
| `make` | makes the Python 3.12 venv in .venv, builds build/gds/NAME.gds and build/lef/NAME.lef for every cell, extracts and characterises them at the three corners, then copies the LEF, Liberty and Verilog views into lef/, lib/ and verilog/ |
| `make check` | builds GDS and LEF and the walked layouts, runs the unit tests and `signoff run signoff/walked.toml --only drc,lvs`, extracts and characterises into build/, runs `signoff run signoff/cells.toml` and prints signoff/pending |

`make routing` prints the routing time on one core and the solver passes of every matrix in cells/ and tests/cases/. It is a benchmark and gates nothing.

`make check` never writes lef/, lib/ or verilog/. signoff's rebuilt check then compares the committed views with freshly built ones, so a matrix change needs `make` and a commit of those folders before it passes. Each stage of `make check` prints its time. `make -j` is safe.

CI runs .ci/run, which installs missing tools, makes the venv and calls `make check`. It keeps pip's cache under build/ and passes with an empty HOME.

## 3. Sign-off

Only a run whose last line is SIGNOFF PASS is signed off. A run ending in SIGNOFF OPEN has failed only where signoff/pending has a row, and a release is cut only from an empty list. The report of the last run is build/signoff/cells/report.json.

## 4. Required tools

The tools below are not part of the project and must be on the machine.

| tool | role | where |
|---|---|---|
| signoff | every sign-off check, `signoff run` and `signoff extract` | on PATH; the project does not ship it |
| Python 3.12 | the venv | /root/.pyenv/versions/3.12.1/bin/python, else python3.12 on PATH, or PYTHON312 |
| klayout (PyPI) | the generator's geometry and GDS writer | in the venv, pinned in requirements.txt |
| pytest (PyPI) | unit tests | in the venv, pinned in requirements.txt |
| ortools (PyPI) | the CP-SAT solver of the generator's router | in the venv, pinned in requirements.txt |
| ngspice | simulation | on PATH |
| KLayout | the kit's DRC deck, run by signoff | on PATH |
| Magic, Netgen | extraction and LVS, run by signoff | on PATH |
| IHP SG13G2 kit | models, layer map, reference cells | $PDK_ROOT/ihp-sg13g2, with PDK_ROOT defaulting to /opt/pdk |

## 5. Layer numbers

ihp-gdsfactory is not used. The generator draws its shared-diffusion strips itself and needs nothing from gdsfactory except layer numbers. Those are kept in the project's own table, generator/layers.py, which a unit test compares with the kit's KLayout layer properties file.

## 6. Repository

The folders follow the pipeline from matrix to sign-off.

| folder | holds |
|---|---|
| cells/NAME/ | NAME.mtx and NAME.cdl |
| generator/ | notation parser, Euler walk (`python -m generator walk NAME.cdl`), rules, layers, placement and drawing, grid router, LEF writer |
| characterise/ | ngspice runs, Liberty and Verilog writers (`python -m characterise plan`) |
| benches/ | the project's ngspice decks for the specification's rows and its own |
| tools/ | slope_figures.py, the worst slope figure of a sign-off report |
| lib/, verilog/ | committed Liberty per corner and Verilog models |
| lef/ | committed LEF abstracts |
| signoff/ | cells.toml, walked.toml, the locked cells.limits.toml and pending |
| tests/ | unit tests, cases/, fixtures/ and faults/ |
| doc/ | template.rst, design_review.rst and datasheets |
