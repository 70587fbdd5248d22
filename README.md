# identicalvoter

## 1. Design

identicalvoter is a library of triplicated flip-flops, majority voters and transient filters for the IHP SG13G2 process. Its cells fit the rows of the kit's sg13g2_stdcell library and abut the kit's own cells. Each cell is generated in Python from its transistor netlist. OR-Tools CP-SAT orders the transistors, z3 assigns the routing tracks under the kit's rule values, and klayout.db writes the GDS and the LEF. The cells, their row template and their figures are described in the identicalvoter datasheet.

## 2. Set-up

A fresh machine needs two commands, run from the root of the clone.

```
make
make test
```

The first builds the library, the GDS and the LEF of every cell, under build/. It creates the virtual environment .venv and installs the pinned Python packages of pyproject.toml on its first run. The second is the test command that continuous integration calls. It runs the unit tests, rebuilds every cell, characterises it, routes the shuttle test block and runs the sign-off. It then prints the open items and the wall time and core count of every step. The kit is taken from PDK_ROOT, which defaults to /opt/pdk.

The Liberty and Verilog views are built by `make lib`, which is run after `make` and which `make test` runs before the sign-off. It extracts every cell, characterises it in ngspice at each corner and writes build/lib/CORNER/identicalvoter_CORNER.lib and build/verilog/CELL.v. Each corner's characterisation prints its ngspice sessions, runs and core-minutes for every cell. The committed copies in lib/ and verilog/ are compared with these files by the rebuilt check of the sign-off.

The shuttle test block, block/shuttle.v, is placed and routed by `make block`, which `make test` runs after `make lib` and before the sign-off. It runs OpenROAD-flow-scripts from FLOW_HOME, which defaults to /opt/orfs/flow, into build/block. It then compares the project's instances of the synthesised and the routed netlists and prints the worst setup and hold slack at each corner. Last, it runs the flow's detailed routing again to the end of its third pass and fails if any violation left at that point lies at a register's pins. The sign-off's routed check and its ring bench read the routed block.

The voters are compared with the kit's own way of building their functions by `make compare`, which `make test` runs beside the sign-off. It writes doc/reports/voters_vs_kit.md. The same target compares idv_dfftmr_1 with the kit's flip-flop sg13g2_dfrbp_1 and writes doc/reports/flipflop_vs_kit.md. The test prints both reports.

## 3. Tools

The tools below are used where they are installed and are not installed by the project. They are installed on the project's machines.

| tool | use |
|---|---|
| signoff | sign-off of the library: layout checks, models, specification and goals |
| ngspice | simulation of the extracted cells |
| Magic | extraction for LVS and parasitics |
| Netgen | LVS |
| KLayout | DRC with the kit's deck |
| OpenROAD-flow-scripts, Yosys, OpenROAD | placement and routing of the shuttle test block |
| OpenSTA | timing of the routed shuttle test block |

The Python packages (ortools, z3-solver, klayout, liberty-parser and pytest) are pinned in pyproject.toml and need Python 3.11 or newer.

## 4. Sign-off

The library is signed off only when the last line of signoff's output is SIGNOFF PASS. A last line of SIGNOFF OPEN means that every check that failed is listed in signoff/pending as open. `make test` accepts it while the first release is being built, but the library is not signed off. SIGNOFF FAIL and SIGNOFF ERROR fail `make test`.

`make signoff` runs the sign-off and then writes doc/reports/upsets_dfftmr.md from the results that the bench upset_dfftmr leaves in the sign-off's folder. The bench strikes every storage node of idv_dfftmr_1 on its extracted netlist, and the report gives each node's critical charge and the single and double strikes at each corner. `make test` prints the report.
