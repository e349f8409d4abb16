# armgyrator

armgyrator is a Python sizing tool for inductorless RF filters on IHP SG13G2
1.2 V CMOS. It follows the active inductor and the tunable second-order
bandpass filter of 'Frequency-Tunable Bandpass Filter Design Using Active
Inductor' (sections 2 and 3). It writes the netlists and the layout of the
filter block `bpf`, and signs the block off with `signoff` after extraction.

The device tables of both lv transistors over corners (`doc/tables.rst`),
the paper's equations with their errata (`doc/paper_comparison.rst`) and the
nodal model of the inductor, scored against ngspice on a grid
(`doc/models.rst`), feed the sizer. The sizer writes the filter's design
`design/bpf.json` and checks it in ngspice (`doc/sizer.rst`). The tank runs
from a regulated rail `vddf` whose reference sums a constant-gm and a CTAT
current, and its Q is trimmed by a current DAC in M1's load mirror. The
committed design does not yet meet its rows over the band. Every cell of the
block is rendered from that design, and its benches run at schematic level
(`doc/bpf.rst`). The op and line benches give the supply current and the
rail's line regulation, and the ac bench trims each die at 27 C and 1.2 V
and holds the codes at every corner and at 1.08 V and 1.32 V. The mc bench
trims 30 mismatch samples one by one. The pz, kick, startup, loops, psrr and
aggressor benches hold the block's stability and supply rejection. Only the
gyrator is laid out (`doc/gyrator.rst`). The rest of the layout and the LNA
come next.
`signoff/pending` lists every item that is not built or not met.

## Use

On a fresh machine with the tools below, from a clone of this repository:

    make signoff    # installs the Python packages, builds every netlist and layout, runs signoff
    make test       # installs the Python packages and runs the tests

CI runs `.ci/run`, which does both from a clean build and prints
`signoff/pending`.

## Required tools

| tool | use |
|---|---|
| `signoff` | the project's sign-off: DRC, LVS, extraction, spec rows and planted faults |
| IHP SG13G2 under `$PDK_ROOT/ihp-sg13g2` | models, Magic generators and DRC deck |
| Magic | draws the layouts from the generated Tcl |
| ngspice 45 | simulations |
| KLayout Python as `$PYTHON_EXE` | the EXTBlock pass and the guard-ring check |
| Python 3.11 and make | the package, its tests and the build |

The Python packages are pinned in `requirements.txt` and installed into
`.venv` by the Makefile.

## Sign-off

`signoff run signoff/bpf.toml` judges what the build has made. Only its last
line `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that
failed is listed in `signoff/pending` with its reason, and the block is not
signed off. The specification is the locked `signoff/bpf.limits.toml`, which
the project never edits.

## Commands

| command | does |
|---|---|
| `armgyrator netlist bpf [--into DIR]` | writes `netlist/CELL.spice` for every cell of the block from `design/bpf.json` |
| `armgyrator bench BENCH [--into DIR]` | writes `benches/BENCH.sp` for ac, mc, pz, kick, psrr, aggressor and loops, each with the trim search from the aims and trim table of `design/bpf.json` that it needs |
| `armgyrator layout CELL` | writes `build/layout/CELL.tcl` and `build/gds/CELL.gds` from the cell's sizes in `design/bpf.json` (the gyrator only) |
| `armgyrator tables [-j N]` | writes `tables/sg13_lv_nmos.npz` and `tables/sg13_lv_pmos.npz` for every corner |
| `armgyrator tables --check [-j N]` | prints how far the tables lie from a separate `.op` at each corner |
| `armgyrator lq-grid [-j N]` | scores the nodal model and equations (7) and (8) on `tests/cases/lq_grid.csv` against ngspice, prints every miss, fails below 80% |
| `armgyrator lq-grid --write` | writes the grid file anew |
| `armgyrator size bpf [--best] [--check [-j N]] [--into DIR]` | searches the filter's sizes over corners and prints the worst margin of every row; it writes `bpf.json` only where every row holds, or with `--best`. With `--check` it trims and simulates that design in ngspice, writes `bpf.check.csv` and prints every row that does not hold |
| `make size` | writes the committed `design/bpf.json` and `design/bpf.check.csv` |
| `make check-size` | runs the sizer again into `build/size` and fails where either file differs from the committed one; CI runs it |
| `make bench-sizer` | counts the ngspice runs and time of the sizer against a search with ngspice in the loop |
| `armgyrator paper` | prints the figures of `doc/paper_comparison.rst` |
| `make check-guard` | runs the guard-ring check on `build/gds/gyrator.gds` |
| `make faults` | runs the planted faults through `signoff` |

Committed netlists, the generated benches, tables and the sizer's design and check are generated files.
Run the sizer (`make size`) and then `make netlist`, which writes the netlists and the generated benches,
or run `make tables` after a change of the kit or of the characterisation, never edit the files
themselves.
