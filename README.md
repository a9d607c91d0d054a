# cutoff-leakage-audit

cutoff-leakage-audit measures the static leakage of the IHP SG13G2 sequential cells in ngspice, state by state and over temperature, and holds the `leakage_power` groups of the kit's shipped `sg13g2_stdcell` Liberty corners against those measurements. It lists every static state of a cell from its transistor netlist, clocks each state in during a short transient, finds the settled operating point at every temperature of a fixed list, fits each state over temperature, solves the electrothermal operating point of blocks built from the cells, and writes an audit report and a Liberty library of its own.

## 1. Commands

Two commands do all set-up on a fresh machine of this project's kind. The first installs the package in `.venv` and runs the main job; the second installs it and passes the tests.

| purpose | command |
|---|---|
| main job | `make run` |
| tests | `make test` |

`make run` calls `cutoff-leakage-audit run`, which performs every stage for the six cells at the six kit corners and writes the library at each written corner, which are all six. Add `--publish` to copy the written libraries into `liberty/` and the audit summary into `reports/` for committing. Add `--rewrite CORNERS` to characterise the timing and write the library again only at the written corners named (for example `--rewrite slow_1p08V_125C`); leakage is still measured at every corner, and the committed libraries of the other corners are read back as they stand. `make test` measures every cell at every corner afresh, writes the CI sample library, runs pytest, runs `signoff run` on both sign-off configurations, runs the timed-path gate and the counter flow on the committed library of every written corner and prints the pending list. The library's sign-off, the paths and the counter read only committed files, so they run beside the sample's build, each in its own folder under `build/side/` with its own output and exit status, and any failure fails the test command; the sample's sign-off starts when they have ended, because its faults copy the project and its build. CI runs `.ci/run`, which installs the system packages and then calls `make test`.

Each stage also has its own subcommand, which reads only what the stage before it wrote into `build/`.

| subcommand | stage |
|---|---|
| `states` | static states from the netlist, checked against the kit's `ff`, `latch` or `statetable` group |
| `measure` | one ngspice session per cell and corner over all states and 17 temperatures, and the function check with the transient's verdict |
| `stacks` | the off series stacks of every state at each written corner, against a lone off device |
| `audit`, `report` | every finding on the shipped groups, the kit median gate, worst, best and parking states; Markdown and CSV in `build/report/` |
| `fit [--at T]` | ln P against temperature per state, the unseen-temperature gate, β, and the level offset and apparent temperature of each shipped corner; `--at T` prints every state's fitted leakage at T, flagged outside -40 to 125 °C |
| `capacitance` | input pin capacitance at each written corner |
| `thermal [BLOCK ...]` | the operating point, stability margin or runaway, and critical thermal resistance θc of each block file (default: every `blocks/*.toml`); a block whose point or tangent lies above 125 °C is solved again on direct runs of its states up to 50 K past its θc tangent |
| `timing` | delay and slew tables of every output arc of the six cells at each written corner, each checked at every cell centre and grid-edge midpoint against direct runs |
| `constraints` | setup, hold, recovery, removal, non-sequential setup and hold, and minimum pulse width of the timed cells, each searched to 0.5 ps with its trials placed by the output's delay push-out or, after a wrong stored value, by the level of a storage node; the largest side state is searched at every grid point and the others are tried once at the table's value, the clock gate's judged on its whole output pulse, and each table is held against direct runs between its grid points (the constraint interpolation gate) |
| `power` | internal power of the timed cells' output arcs (from the delay runs) and input pins; every output table is held within 1% of runs at a quarter of its time step, at every slew of the lightest and the heaviest load of each distinct step (the step convergence gate), a table that misses is run again at half its step, up to twice, before its group is left out, and one point is checked against a longer run |
| `paths [--library LIB ...] [--write]` | data arrival at the capturing pins of a netlist of written cells, OpenSTA against ngspice, within 10% (the timed-path gate), at every written corner of `--corners`, each on its committed `liberty/cla_sg13g2_CORNER.lib` and ngspice at that corner; `--library` replaces the committed library and is taken only when `--corners` holds one written corner; `--write` generates the netlists and script of `flows/paths/` from its description |
| `liberty [--sample]` | the written library at each written corner, or the CI sample of sg13g2_dfrbp_1 and sg13g2_dlhq_1 at slow_1p08V_125C |
| `check [--sample]` | the written library read back against the measurements |
| `bench` | one session per cell against one ngspice process per state and temperature |
| `counter [--library FILE]` | at every written corner of `--corners`, the 8-bit counter of `flows/counter/` mapped by Yosys onto the written library's flip-flops and the kit's logic cells of that corner, the mapped netlist held against the corner's committed `counter_mapped_CORNER.v` where there is one and against `counter_mapped.v` otherwise, its worst setup and hold paths and power in OpenSTA, and the flip-flops' leakage in OpenSTA held within 1% of a hand sum over the written `leakage_power` groups; `--library` is taken only when `--corners` holds one written corner |
| `compare OLD NEW` | the constraint tables of two written libraries side by side: shared grid points within 0.5 ps, every other point within 5% or 2 ps of the other table's interpolation, and each index difference named by the cell centre behind it (`build/report/compare.md`) |
| `pending [FILE]` | the pending list, failing on a row that names an accuracy gate |

The options `--cells`, `--corners` and `--jobs` come before the subcommand, for example `cutoff-leakage-audit --cells sg13g2_dlhq_1 --corners slow_1p08V_125C measure`. `--cells` takes any cell of the kit's `sg13g2_stdcell` Liberty that has an `ff`, `latch` or `statetable` group, such as sg13g2_dfrbpq_1 or sg13g2_lgcp_1; a combinational cell or a name the kit does not hold is refused with the reason. The six cells of the first release are the default and are CI's population. `--jobs` must be 1 or more.

## 2. Tools the project needs

The tools below must be on `PATH`, with `stdbuf` from coreutils. The PDK is found through `PDK_ROOT`, which must hold `ihp-sg13g2`.

| tool | use |
|---|---|
| ngspice | every measurement, with the kit's `.spiceinit` and `cornerMOSlv.lib` |
| OpenSTA (`sta`) | reads the written Liberty, through `signoff`, times the clock gate of `flows/clock_gate/` in the tests, and times and powers the counter of `flows/counter/` |
| Yosys | reads the written Liberty, through `signoff`, and maps the counter of `flows/counter/` |
| `signoff` | the project's sign-off; CI runs `signoff run` whole on `signoff/seq_sample.toml` and `signoff/seq_library.toml` |

Only a last line of SIGNOFF PASS from `signoff` is signed off. A last line of SIGNOFF OPEN means that everything that failed stands on `signoff/pending`; the test stage accepts it, but a release needs PASS. The library is written at all six kit corners that its locked limits name, and both configurations end in SIGNOFF PASS; a corner without its written file would stand on the pending list and leave the library's last line at SIGNOFF OPEN. The command compares pin capacitance in both configurations, over several side states of each pin, compares leakage and each pin's energy roughly, and tests each constraint at one grid point (the cell must work slightly above the table's value, 5% above in the runs of the datasheet's section 12, and be disturbed 30% short of it); `cutoff-leakage-audit run` also reads every written leakage value, capacitance and table back against this build's measurement. The Python packages (numpy, scipy, matplotlib, jinja2, liberty-parser and pytest) are installed from PyPI by `make`.

## 3. Results

Figures are given with the run that made them in `doc/datasheet.rst`, and `reports/audit_summary.md` is the summary of the last published run. The written library of the six cells is committed under `liberty/`, one file per kit corner, the CI sample under `liberty/sample/`, and `signoff/pending` lists every part of the requirements that is not built yet. The committed library is characterised on the kit's schematic netlist, so its tables describe the cells before layout and are optimistic for the laid-out cells (datasheet, section 1). It carries the delay and slew tables, constraints, pulse widths and internal power of all six cells: the three flip-flops (sg13g2_dfrbp_1, sg13g2_dfrbpq_2, sg13g2_sdfbbp_1, the last with its non-sequential setup and hold), the two latches (sg13g2_dlhq_1, sg13g2_dllrq_1) and the clock gate sg13g2_slgcp_1. CI characterises the timing, constraints and internal power of the sample cells sg13g2_dfrbp_1 and sg13g2_dlhq_1 afresh; those of the other four are not rebuilt in CI, only judged again by `signoff` on the committed library of every written corner. `flows/clock_gate/` holds an OpenSTA script that times a register clocked through the written clock gate; the tests run it.

## 4. Layout

The repository is laid out as follows.

| path | contents |
|---|---|
| `src/cutoff_leakage_audit/` | the package, with SPICE deck templates in `decks/` |
| `blocks/` | block files of the thermal solver |
| `signoff/` | sign-off configurations, their locked limits files and the pending list |
| `liberty/` | committed Liberty written by the tool, and `liberty/sample/` for CI |
| `flows/clock_gate/` | a register clocked through sg13g2_slgcp_1, in Verilog, and its OpenSTA script |
| `flows/counter/` | an 8-bit counter in Verilog, its Yosys script, its committed mapped netlist (and one per corner where that corner maps it otherwise) and its OpenSTA script |
| `flows/paths/` | the written-cell paths: their description, and the Verilog, SPICE netlist and OpenSTA script generated from it |
| `tests/` | pytest tests; `tests/cases/` holds inputs the project writes, `tests/faults/` the deliberate test bugs |
| `doc/` | datasheet and design review table |
| `tools/check` | the test stages that `make test` runs |
