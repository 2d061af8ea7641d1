# decimator-cells

Divider and prescaler cells for IHP SG13G2, drawn on the row template of the kit's sg13g2_stdcell library so that both sit in the same rows.

## 1. Overview

Each cell is written as a layout matrix in the notation of CMOS Logic Building Blocks, section 5.5. The project's generator, written in Python 3.12 on KLayout's Python module, compiles the matrix into GDS and a LEF abstract. A hand-written CDL schematic beside each matrix is the LVS reference. The command `signoff` judges the result against the specification's limits in signoff/cells.limits.toml.

The generator places the matrix columns and then wires every net of the cell at once on a grid graph of GatPoly, Metal1 and Metal2, solved by OR-Tools CP-SAT with one worker and a fixed seed. Before each pass a negotiated maze routing on the same graph looks for a routing that breaks none of the model's rules, and where one settles it is the solver's starting point. Metal2 is allowed only once a pass on Metal1 and poly alone is proven infeasible, and the build prints each pass's status and the nets that take Metal2.

The library today holds the four central cells, tspc_dff_1, tspc_div2_1, tspc_nanddff_1 and presc23_1. Every cell and check not built yet is a row of signoff/pending.

Each cell is defined once, in cells/NAME/NAME.toml: its pins in schematic order, the Liberty ff groups with their next state, the function of each output, the width budget in sites and the power-up state used in sign-off. The Makefile's cell list, the generator's budget, the characteriser and the tests all read that file, and a unit test compares it with signoff/cells.toml and the CDL. The widths the generator gave the cells on the 0.48 um site are listed below.

| cell | width | area figure |
|---|---|---|
| tspc_dff_1 | 10 sites, 4.80 um | 18.144 um2 |
| tspc_div2_1 | 11 sites, 5.28 um | 19.958 um2 |
| tspc_nanddff_1 | 12 sites, 5.76 um | 21.773 um2 |
| presc23_1 | 20 sites, 9.60 um | 36.288 um2 |

The area figures are those of signoff's lvs check in `signoff run signoff/cells.toml --only drc,lvs,abutment,lef,pex,original`.

## 2. Commands

Both commands run from the checkout's root and set PDK=ihp-sg13g2 themselves, whatever the environment holds.

| command | does |
|---|---|
| `make` | makes the Python 3.12 venv in .venv, builds build/gds/NAME.gds and build/lef/NAME.lef for every cell, extracts and characterises them at the three corners, then copies the LEF, Liberty and Verilog views into lef/, lib/ and verilog/ |
| `make check` | builds GDS and LEF and the walked layouts, runs the unit tests and `signoff run signoff/walked.toml --only drc,lvs`, extracts and characterises into build/, runs `signoff run signoff/cells.toml` and prints signoff/pending |

`make routing` prints the routing time on one core and the solver passes of every matrix in cells/ and tests/cases/. It is a benchmark and gates nothing.

`.venv/bin/python -m characterise plan` prints the transients that characterisation will run, by cell and corner, against the cap of 6,000. A cell that has a schematic but no layout yet is characterised from cells/NAME/NAME.cdl with `.venv/bin/python -m characterise build NAME --schematic --corner typ_1p20V_25C --lib build/schematic-views/lib --verilog build/schematic-views/verilog`. Its Liberty takes the area from the site budget and says so in its header, and such views are for development only: lib/ and verilog/ are written from extracted layouts.

`make check` never writes lef/, lib/ or verilog/. signoff's rebuilt check then compares the committed views with freshly built ones, so a matrix change needs `make` and a commit of those folders before it passes. Each stage of `make check` prints its time. `make -j` is safe.

CI runs .ci/run, which installs missing tools, makes the venv and calls `make check`. It keeps pip's cache under build/ and passes with an empty HOME.

## 3. Sign-off

Only a run whose last line is SIGNOFF PASS is signed off. A run ending in SIGNOFF OPEN has failed only where signoff/pending has a row, and a release is cut only from an empty list. The report of the last run is build/signoff/cells/report.json.

## 4. Using the library in OpenROAD-flow-scripts

A design on the ihp-sg13g2 platform takes the library through five variables of its config.mk. The platform builds TYP_LIB_FILES, SLOW_LIB_FILES and FAST_LIB_FILES from the kit's Liberty and the ADDITIONAL_TYP_LIBS, ADDITIONAL_SLOW_LIBS and ADDITIONAL_FAST_LIBS of the same corner, and LIB_FILES, which synthesis and OpenROAD read, is TYP_LIB_FILES. The slow and fast lists are read only when the design sets CORNERS (to slow typ fast, say), and OpenROAD then reads each corner's list. ADDITIONAL_LIBS, which other platforms add to LIB_FILES, is not read by this one. ADDITIONAL_LEFS is read after the kit's LEF wherever a step loads the netlist, and ADDITIONAL_GDS joins GDS_FILES for the final merge.

The lines below assume a checkout at DECIMATOR on which `make` has run. The LEF and Liberty views are committed, but the GDS is not, and build/gds/NAME.gds exists only after `make`.

```make
DECIMATOR       ?= /path/to/decimator-cells
DECIMATOR_CELLS  = $(notdir $(wildcard $(DECIMATOR)/cells/*))

export ADDITIONAL_LEFS      += $(DECIMATOR_CELLS:%=$(DECIMATOR)/lef/%.lef)
export ADDITIONAL_GDS       += $(DECIMATOR_CELLS:%=$(DECIMATOR)/build/gds/%.gds)
export ADDITIONAL_TYP_LIBS  += $(DECIMATOR)/lib/decimator_typ_1p20V_25C.lib
export ADDITIONAL_SLOW_LIBS += $(DECIMATOR)/lib/decimator_slow_1p08V_125C.lib
export ADDITIONAL_FAST_LIBS += $(DECIMATOR)/lib/decimator_fast_1p32V_m40C.lib
```

The internal_power tables hold only the energy of a CLK rise that moves Q. CLK carries no internal_power, so a power estimate from these files leaves out the falling CLK edge and the rises that leave Q unchanged.

Every cell carries `dont_use : true`, because a dynamic cell fails below its fmin and must never stand in for an ordinary register. Synthesis and resizing therefore never choose one, and a design instantiates the cells by name in its RTL. Synthesis takes them from the Liberty as black boxes, so the models in verilog/ are for simulation and stay out of VERILOG_FILES.

The unit test tests/test_tools_read_views.py reads each Liberty file beside the kit's of the same corner in OpenSTA, times a small netlist of both cells and kit cells, and checks that Yosys dfflibmap maps a plain RTL register onto a kit flip-flop.

## 5. Required tools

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

## 6. Layer numbers

ihp-gdsfactory is not used. The generator draws its shared-diffusion strips itself and needs nothing from gdsfactory except layer numbers. Those are kept in the project's own table, generator/layers.py, which a unit test compares with the kit's KLayout layer properties file.

## 7. Repository

The folders follow the pipeline from matrix to sign-off.

| folder | holds |
|---|---|
| cells/NAME/ | NAME.toml (the cell's definition), NAME.mtx and NAME.cdl |
| generator/ | notation parser, Euler walk (`python -m generator walk NAME.cdl`), rules, layers, placement and drawing, grid router, LEF writer |
| characterise/ | ngspice runs, Liberty and Verilog writers (`python -m characterise plan`) |
| benches/ | the project's ngspice decks for the specification's rows and its own |
| tools/ | slope_figures.py, the worst slope figure of a sign-off report |
| lib/, verilog/ | committed Liberty per corner and Verilog models |
| lef/ | committed LEF abstracts |
| signoff/ | cells.toml, walked.toml, the locked cells.limits.toml and pending |
| tests/ | unit tests, cases/, fixtures/ and faults/ |
| doc/ | template.rst and design_review.rst |
