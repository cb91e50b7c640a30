# fiemo

fiemo draws matched device structures for the SKY130 process and builds analog blocks from them. A primitive is a
matched structure rather than a single device. It carries its placement pattern, dummy fingers, tie-offs and guard
ring, draws itself into a KLayout cell and writes the SPICE fragment of the same devices. The first block built from
the primitives is `tsense`, a sub-microwatt temperature-to-frequency converter at 1.0 V with a Verilog period
counter. Its specification is `signoff/tsense.limits.toml` and its open items are listed in `signoff/pending`.

This release holds the three primitives of the specification, Pair, Mirror and CapArray, and all seven cells of
the converter: the PTAT generator `tsense_ptat`, the V-to-I cell `tsense_vtoi` with its charge source and discharge
sink, the timing capacitor `tsense_cap`, the two comparators `tsense_cmp_hi` and `tsense_cmp_lo`, the NAND SR latch
`tsense_latch` with its output inverters and its XSPICE model, and the references `tsense_ref` for RefHigh and
RefLow. The primitives are drawn in thirteen configurations, audited for their rings, gate ties and dummy capacitor
plates, and signed off by `signoff/primitives.toml`. The seven cells are sized, drawn and signed off one by one by
`signoff/tsense.toml`, which also holds the converter's locked rows that wait for the assembled converter. The
manuals are `doc/primitives.md`, `doc/tsense.md` with the converter's floorplan, `doc/tsense_ptat.md`, `doc/tsense_vtoi.md`, `doc/tsense_cmp.md`,
`doc/tsense_latch.md` and `doc/tsense_ref.md`, and the design review findings with their coverage are in
`doc/design_review.rst`.

## Getting started

Each of these two commands does all set-up on a fresh machine. It installs missing tools through apt-get, creates
the Python environment in `.venv` and builds every layout and netlist from source.

| Command | What it does |
|---|---|
| `make check` | the main job: for the primitives and for tsense, the layout audit of every cell and `signoff run` |
| `make test` | the tests, with pytest |

The project needs Python 3.11, ngspice, Magic, Netgen and KLayout, the sky130A process kit under `$PDK_ROOT`, and
the `signoff` command, which is the project's sign-off tool and is not packaged by Debian. Only a run that ends in
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is still on the pending list.
`make check` runs signoff whatever the audit finds and fails when either fails. `.ci/run` runs both commands and
prints `signoff/pending`.

## Drawing a primitive

The command line and Python take the same parameters.

    fiemo pair --dev nfet_01v8_lvt --w 1 --l 4 --nf 4 --pattern ABBA --dummies 1 --ring ptap
    Pair(dev="nfet_01v8_lvt", w=1, l=4, nf=4, pattern="ABBA", dummies=1, ring="ptap").place(cell)

    fiemo mirror --dev pfet_01v8_lvt --l 2 --ratio 1:1:4 --pattern centroid --ring nwell
    Mirror(dev="pfet_01v8_lvt", l=2, ratio="1:1:4", pattern="centroid", ring="nwell").place(cell)

    fiemo caparray --dev cap_mim_m3_1 --units 8 --split 1:1 --shield met2
    CapArray(dev="cap_mim_m3_1", units=8, split="1:1", shield="met2").place(cell)

Each command writes the GDS, the SPICE fragment, the audit list and report and the gradient figure under
`build/primitives/NAME/`, where NAME is `pair`, `mirror` or `caparray` unless `--name` gives another. A parameter
that the kit's models or the pattern cannot take stops it with an error, and then nothing is written.
`make benchmark` times the drawing of these three.

## Building the converter

    fiemo build tsense

sizes the seven cells of the converter from `designs/tsense/targets.toml` and writes the sizing table,
the schematic netlist and the layout of each under `build/tsense/`. Nothing outside `build/` is written, and no
generated size table is committed. `fiemo check tsense` audits the layouts against their ring lists in
`designs/tsense/` and runs `signoff run signoff/tsense.toml`.

The latch's XSPICE model `designs/tsense/tsense_latch_model.spice` and the bench figures it is made from,
`designs/tsense/tsense_latch_figures.txt`, are committed. `make latch-model` remakes both from the latch bench on
the extracted cells at tt and 27 °C, and the latch_model bench holds the model to the extracted latch.

## Layout

| Folder | Contents |
|---|---|
| `fiemo/` | the Python package: kit rules, device drawing, primitives, audit, ngspice runner, command line |
| `designs/primitives/` | the parameters of the signed-off primitive cells and the audit list of each |
| `designs/tsense/` | the converter's targets, sizing code, schematic templates, layout scripts and ring lists |
| `benches/primitives/` | the testbenches of pair mismatch, mirror ratio and capacitor ratio |
| `benches/tsense/` | the testbenches of the converter's cells |
| `signoff/` | sign-off configurations, the locked specification and the pending list |
| `tests/` | pytest, with `cases/` for inputs written here and `faults/` for the planted faults |
| `study/` | measurements behind the manual's figures, run with `make study` |
| `benchmarks/` | timing of the drawing, run with `make benchmark` |
| `doc/` | primitive manual, cell datasheets and design review table |
