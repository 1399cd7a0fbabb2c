# binsize

binsize sizes low-noise amplifiers built from the 3.3 V thick-oxide devices of IHP SG13G2 (sg13_hv_nmos, sg13_hv_pmos). It characterises the devices with batch ngspice, sizes a stage against its specification, writes the schematic and testbenches, and draws the layout with klayout.db on its own primitives. The first block is the active low-pass input stage (alpf) of a MEMS-microphone readout ahead of a VCO-based delta-sigma modulator.

## Use

On a fresh machine with the tools below, two commands are needed:

```
make
make test
```

`make` creates a Python environment in `.venv` on first use and installs the project into it with its test and plot extras, writes the stage's xschem schematic and netlist from its sizing file, and draws the primitives and the stage's layout into `build/`, with the first cut's sizing drawn and netlisted beside it as the cell `alpf_first_cut`, which sign-off checks and extracts as a second product of the generator. `make test` runs the tests and then `signoff run signoff/alpf.toml`. The gm/ID tables in `data/gmid` are generated files, remade by `make tables` (`binsize characterise`, timed in `reports/characterisation.md`) and not in CI. `make figures` draws the device plots in `doc/figures` from them. The sizing file `blocks/alpf/sizing.toml` is generated too: `make size` sizes the stage again with `binsize size alpf` and writes its schematic, `make verify` compares the model with ngspice (`reports/alpf/prediction.md`), and `make crossings` runs the benches at every crossing of the specification's ranges (`reports/alpf/crossings.md`). None of these runs in CI, though the tests run the comparison of `make verify` on the same sizings without writing its report. The committed sizing was written by the present sizer (attempt 5 of `reports/alpf/noise_attempts.md`), and `make size` repeats that run. `make benchmark` times the stage model against ngspice (`reports/performance.md`).

## Tools

The project needs ngspice, xschem, KLayout, Magic, Netgen, the IHP SG13G2 kit under `PDK_ROOT`, Python with the packages of `pyproject.toml` (matplotlib for the plots) and the sign-off command `signoff`, which judges what the project has built. A block is signed off only where the last line of `signoff run` is SIGNOFF PASS. SIGNOFF OPEN means that every failing item is on the open list in `signoff/pending`, which CI prints at the end of each run.

## Layout of the repository

| Path | Contents |
|---|---|
| `binsize/` | the Python package (ngspice runs, characterisation, table lookup, plots, sizing files, the schematic writer, the distortion post-processor, the layout primitives and the stage's layout) |
| `data/gmid/` | generated gm/ID tables of both devices at five corners |
| `blocks/alpf/` | the stage's sizing file, the schematic written from it, its symbol and its testbenches |
| `blocks/prim/` | one-device schematics of the layout primitives |
| `signoff/` | the sign-off configuration, copies of the locked limits, the open list |
| `doc/` | datasheet, design review, the tool's manual and the device plots |
| `reports/` | short reports, each naming the run that made its figures |
| `tests/` | tests, with their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
