# vouko

vouko is a Python library of layout primitives for the IHP SG13G2 process, drawn with klayout.db and the kit's SG13_dev PCells, and the dual-mode receiver front end built from it. The front end is an inductorless 2.4 GHz differential LNA with a communication and a radar mode, and its bias generator.

## 1 Commands

The main job sets up a virtual environment and builds every layout and netlist from source into build/.

```
make all
```

The test command runs the unit tests and both sign-off configurations, signoff/prims.toml and signoff/lna.toml.

```
make test
```

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that every failure is listed in signoff/pending, which holds every row, cell and fault of the specification not met or not built yet.

## 2 Required tools

The tools in the following table must be on the PATH, with the kit under `$PDK_ROOT/ihp-sg13g2`.

| tool | used for |
|---|---|
| signoff | DRC, LVS, extraction and the specification benches; the project's sign-off |
| ngspice | benches and the project's own simulations |
| magic, netgen, klayout | called by signoff |
| python3 (3.11 or later) | the package, from PyPI: klayout, numpy, spicelib, and pytest for the tests |

Every package that the project names is served by PyPI under its own name.

## 3 Primitives

The mirror primitive draws a current mirror of unit devices. The first entry of the ratio is the diode-connected reference, and each further entry is an output.

```
vouko prim mirror --ratio 1:2:2:4 --unit W=2u,L=1u --pattern centroid --dummies 1 --ring -o build/bias_mirror.gds
```

The command writes the GDS, the netlist beside it (build/bias_mirror.spice, written from the device list) and, with `--png FILE`, a picture of the layout. It prints the cell size, the placement of every row and the pin list. The options are listed in the following table.

| option | meaning |
|---|---|
| --ratio | unit counts, reference first (1:2:2:4) |
| --unit | W and L of one unit, and NG fingers (W=2u,L=1u,NG=2) |
| --pattern | centroid (every output's centroid on the array centre) or interdigitated |
| --dummies | dummies at each end of every row, with every terminal on the rail |
| --ring | closed ptap ring (nmos) or ntap ring (pmos) tied to the rail |
| --type | nmos (rail vss) or pmos (rail vdd) |
| --rows | rows of the array; outputs of different rows are joined on Metal3 |

The ports are ref, out1, out2 and so on, and the rail. Without a ring, a tap strip runs under the rail of every row. A centroid array can hold at most one group of odd unit count, and that only in an array of odd size, so 1:3 must be drawn as 2:6.
