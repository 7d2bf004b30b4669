# giaprimlib

giaprimlib is a Python library of analog layout primitives built on the laygo2 template-and-grid model. Each primitive is drawn once and generated for two open PDKs, SKY130 (nfet_01v8, pfet_01v8, cap_mim_m3_1, res_xhigh_po at 1.8 V) and SG13G2 (sg13_lv_nmos, sg13_lv_pmos, cap_cmim, rhigh at 1.2 V).

The primitives are the diff pair, the common-centroid mirror, the unit-cap array, the unit-resistor array, the guard ring and the switch quad. Three blocks are composed of these primitives alone: a fully differential two-stage OTA, a StrongARM comparator with a set-reset latch, and an NRZ current-steering DAC. The blocks make up a second-order continuous-time delta-sigma modulator for a 20 kHz band, clocked at 2.56 MHz. You build its layouts and netlists for both kits from one block description (`design/dsm.yaml`) and sign them off with `signoff`.

## What you need

The project uses the tools installed on the machine and does not ship them:

- ngspice, Magic, netgen and KLayout
- both kits under `$PDK_ROOT` (`sky130A` and `ihp-sg13g2`)
- the `signoff` command, which judges every layout, netlist and testbench
- Python 3.11 or later with `venv`, and GNU make

The Python dependencies are pinned in `pyproject.toml` and are installed into `.venv/` inside the repository on the first `make`.

## Building and checking

Two commands do all the set-up.

| command | what it does |
|---|---|
| `make` | creates `.venv/`, installs the package, builds every layout and netlist from source (today the SKY130 primitives) into `build/KIT/gds/`, `build/KIT/netlist/` and `build/KIT/report/layout.md`, and sizes the modulator on both kits into `build/KIT/sizing.json` |
| `make check` | runs `make`, then pytest, then `signoff run` on every configuration under `signoff/`, and prints `signoff/pending` |

Each signoff log is kept in `build/signoff-NAME.txt`. The last line of a run is its verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is listed in `signoff/pending`, and `make check` accepts it so that work in progress can land. Any other verdict, or a non-zero exit, makes `make check` fail after every configuration has been run.

`make clean` removes `build/`.

## Sizing and the behavioural model

The sizing reads `design/dsm.yaml`, the locked limits files and the kit tables in `giaprimlib/sizing/kitdata/`, and fixes every loop coefficient, component, trim setting and block budget of the modulator. Its method, its tables and the places where it departs from the architecture are in `doc/sizing.rst`. The behavioural loop model that it uses is in `giaprimlib/behavioural/`, and every SNDR figure of the project comes from `giaprimlib/measure/spectrum.py`.

| command | what it does |
|---|---|
| `make kitdata` | measures the kit tables again with ngspice (a few seconds per kit) |
| `make sizing-report` | sizes both kits and writes `doc/sizing.rst` with the longer tables (about 2 CPU minutes) |
| `make model-speed` | times the behavioural model over 65,536 cycles |

The kit tables and `doc/sizing.rst` are generated and committed with their generators. Regenerate them rather than editing them.

## Repository

| path | contents |
|---|---|
| `README.md`, `Makefile` | this guide, the build of both kits and the check |
| `giaprimlib/kits/sky130/`, `giaprimlib/kits/sg13g2/` | layer maps, grids, device templates and SPICE device names of each kit |
| `giaprimlib/primitives/`, `giaprimlib/blocks/` | the layout generators |
| `giaprimlib/layout/` | the GDS exporter, the klayout.db fallback grid and the layout check |
| `giaprimlib/netlist/templates/` | Jinja2 schematics |
| `giaprimlib/sizing/`, `giaprimlib/behavioural/`, `giaprimlib/jitter/` | hand sizing, the behavioural loop model and the jittered-clock PWL writers |
| `giaprimlib/measure/`, `giaprimlib/report/` | testbench drivers and post scripts, the area table, the worst-corner report and the datasheet |
| `design/dsm.yaml` | the block description |
| `benches/` | ngspice testbenches as Jinja2 templates |
| `signoff/` | signoff configurations, the locked specification files and the pending list |
| `tests/` | pytest, with own cases, fixtures from elsewhere and fault patches |
| `xschem/`, `lef/`, `veriloga/`, `doc/` | hand-over views and documents, among them the design review table |

The files `signoff/dsm_sky130.limits.toml` and `signoff/dsm_sg13g2.limits.toml` hold the specification's rows and corners. They are locked and must not be edited. `signoff/pending` lists what is not met yet, one row each, and a row must be removed as soon as nothing under it fails.
