# Cell generators

The leaf cells in `xschem/` are written by the Python scripts in this folder, so their `.sch` and `.sym` files are generated and should not be edited by hand. Every generated file carries a text line that names its script. To change a device, a net or a note, we edit the script and rerun it, then check the netlist.

| Script | Cells |
|---|---|
| `converters.py` | `d2s`, `se2d`, `bias` |
| `output_path.py` | `dcc`, `clkmux`, `outbuf` |
| `detector_pump.py` | `pfd`, `cp` |
| `ring_cells.py` | `vco_stage`, `rmux` |
| `seldiv_cells.py` | `seldiv`, `seldiv_dff` |

`schgen.py` is the shared part used by all five scripts. It places kit MOSFETs, resistors, MIM capacitors, standard cells, estimated wire-load capacitors and cells of our own (such as `seldiv_dff` inside `seldiv`) on a grid, connects every pin with a net label, and writes a box symbol whose pins follow the port order. That order matters because xschem takes the `.subckt` pin order from the symbol. Ports can be declared with their directions in any order, as in `vco_stage`, whose VCTRL and band inputs follow its outputs. MOSFET junction values (ad, as, pd, ps, nrd, nrs) are written as numbers, computed from W, L and nf in the same way as the kit symbol's defaults.

## Regenerating

The scripts use only the Python standard library and read the standard-cell pins from the PDK, so `PDK_ROOT` must point at the kit. They are run from the repository root:

```
python3 xschem/gen/converters.py
python3 xschem/gen/output_path.py
python3 xschem/gen/detector_pump.py
python3 xschem/gen/ring_cells.py
python3 xschem/gen/seldiv_cells.py
make build/cells/cp.spice
```

Each script rewrites all of its cells. A cell of our own is placed from its symbol in `xschem/`, which is why `seldiv_cells.py` writes `seldiv_dff` before `seldiv`. After a change we netlist the affected cells one at a time (as in the last line) and compare them with the previous netlist before committing the scripts together with the files they wrote.
