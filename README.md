# Plexbit

Plexbit is a library of dense storage cells for the small register files and latch arrays of
1.2 V IHP SG13G2 blocks: latch bits, wordline and read-port drivers, and later CAM, ROM and
multi-port bits. Every cell is two kit rows tall (7.56 um on its own 0.48 um site, PxSite), abuts
the kit's sg13g2_stdcell rows, and is drawn by klayout.db code from the schematic, a short plan and
a table of the kit's rule values. No PCell and no kit cell is used.

| path | content |
| --- | --- |
| `cells/NAME.spice`, `cells/NAME.py` | schematic (by hand) and plan of each cell; the plan also gives the cell's pins, functions and arcs for the characteriser (`LIBERTY`) |
| `study/NAME.spice`, `study/NAME.py` | the six candidate latches of the storage study |
| `rules/sg13g2.toml` | every rule value the drawing code uses, by the kit's rule name |
| `plexbit/` | frame, generator, routes, LEF writer, rule loader, and the measuring code of the benches and the study |
| `cells/NAME.v` | behavioural Verilog model of each cell (by hand) |
| `lef/`, `lib/`, `verilog/` | committed views: LEF from the drawn GDS, Liberty from the characteriser, Verilog with specify delays from the tt Liberty |
| `benches/` | ngspice benches that `signoff` runs on the extracted netlists |
| `flow/` | the register files' ORFS configuration: tracks, power grid and flow hooks, and the committed utilisation search (`utilisation.csv`, `NAME.mk`) |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | design documents (reStructuredText) |

## Building and testing

    make            # draws every cell into build/gds and build/lef, the study's into build/study,
                    # characterises the library into build/lib, and routes the 8x8 register
                    # file and the same array of kit cells into build/array
    make test       # unit tests, the gate-level runs, the pin-access run, signoff run on both
                    # configurations, then the pending list
    make array      # only the two blocks: plexbit array, then OpenROAD-flow-scripts, each at its
                    # committed utilisation (make array WORDS=16 takes the px block to 16 words)
    make gatelevel  # write-then-read of each routed block in Icarus, generated and routed netlist
    make array-utilisation  # densest clean utilisation of the px block and of every kit-only
                            # array, about an hour on eight cores; rewrites flow/utilisation.csv
    make pin-access # every cell's pins through OpenROAD's detailed router pin access
    make pictures   # PNG of every cell and of the routed block under build/pictures
    make views      # copies the built LEF and Liberty into lef/ and lib/, and writes verilog/
    make study-results  # rewrites doc/study_results.rst from the last study sign-off run
    make bench-characterise  # characterises the library on the cores it is given and prints
                             # the time, by cell and arc family (taskset -c 0,1 for two cores)

The build needs the IHP SG13G2 kit under `$PDK_ROOT` (`$PDK_ROOT/ihp-sg13g2`), Python 3.11,
ngspice, Debian's Icarus Verilog (`/usr/bin/iverilog`), and OpenROAD with OpenROAD-flow-scripts
under `$FLOW_HOME`. On first use `make` creates `build/venv` and installs the project into it with its
PyPI packages, `klayout` for drawing, `liberty-parser` for reading and writing Liberty and
`pytest` for the tests, so both commands work on a fresh clone (set `HOST_PYTHON` to use another
interpreter for the venv). `.ci/run` installs the Debian
packages it uses and calls `make test`.

## Sign-off

The project needs the `signoff` command, which judges every view (DRC, LVS, extraction, LEF,
abutment, originality, the routed block, models and the specification's rows). It builds
nothing. Only a last line
of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending` with its reason, and no release is cut while that list holds a row.

No package had to be replaced by another.
