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
| `make` | creates `.venv/`, installs the package, sizes the modulator on both kits into `build/KIT/sizing.json`, then builds every layout, netlist and testbench of both kits from source (today the primitives and the two OTAs) into `build/KIT/gds/`, `build/KIT/netlist/`, `build/KIT/bench/` and `build/KIT/report/layout.md` |
| `make check` | runs `make`, then pytest on every core (pytest-xdist, one thread a worker), then the layout check on every built cell of both kits, then the kit's KLayout LVS on every SG13G2 cell, then `signoff run` on every configuration under `signoff/`, and prints `signoff/pending` |

Each signoff log is kept in `build/signoff-NAME.txt`. The last line of a run is its verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is listed in `signoff/pending`, and `make check` accepts it so that work in progress can land. Any other verdict, or a non-zero exit, makes `make check` fail after every configuration has been run.

The sizing and the build are file targets with their sources as prerequisites, so a second `make` does nothing until a source changes. `make clean` removes `build/`.

## Primitives and what is signed off

The diff pair, mirror, cap array, resistor array, switch quad and guard ring generators are written once against laygo2 and drawn on both kits from each kit's own rules. The sizes are the same on both kits.

| cell | what it holds | signed off |
|---|---|---|
| `diffpair_s`, `diffpair_m`, `diffpair_l` | NMOS pair, ABBA, W 1, 2 and 4 um per finger, L 0.5, 1 and 1 um, 4, 4 and 8 fingers per device, one dummy at each row end, body tap along the top | yes |
| `diffpair_s_ring`, `diffpair_m_ring`, `diffpair_l_ring` | the pair of the same size inside a substrate guard ring, the pair's body strapped to the ring | yes |
| `mirror_s_ring` | NMOS 1:1 mirror for bias copies, W 1 um, L 1 um, 4 fingers per device (R O O R in two-finger units), in a substrate ring | yes |
| `mirror_m_ring` | NMOS 1:4 mirror for the OTA bias at a 10 uA reference, W 2 um, L 1 um, 2 fingers for the reference and 8 for the output (O O R O O) | yes |
| `mirror_l_ring` | PMOS reference plus four 1:1 outputs, the DAC's source pattern at about 1 uA, W 1 um, L 4 um, 4 fingers per device (D4 D3 D2 D1 R R D1 D2 D3 D4), in an n-well ring | yes |
| `caparray_s` | two capacitors of 4 units (A, B) | yes |
| `caparray_m` | C1 of the sizing: a base of 22 units (SKY130) or 17 units (SG13G2) and five binary trim groups of 1, 2, 4, 8 and 16 units, with one top plate (TOP, the OTA output side) and a bottom plate of each group (BOT_C0 to BOT_C16, the switch side), the trim switches left for the block | yes |
| `caparray_l` | two capacitors of 32 units (A, B) | yes |
| `resarray_s` | two matched resistors of 4 units (A1 to A2, B1 to B2), interleaved B A B A A B A B | yes |
| `resarray_m` | R1 of the sizing on both sides, 5 units each (P1 to P2, N1 to N2) | yes |
| `resarray_l` | the resonator's T network: an arm of 40 units (8 R1) from IN to T, a series arm of 13 units from T to OUT and a shunt of 1 unit from T to VCM | yes |
| `switchquad_s`, `switchquad_m`, `switchquad_l` | complementary switch quads for the DAC units (NMOS W 1 um, 1 finger per switch), the trim units (W 2 um, 2 fingers) and the chopper (W 4 um, 4 fingers), each PMOS twice as wide, L 0.15 um, bodies VB and VP | yes |
| `guardring_s`, `guardring_m`, `guardring_l` | a lone ring around 5 by 5, 15 by 8 and 30 by 15 um | no |

signoff's LVS refuses a cell whose schematic holds no device, and a lone ring holds none. Each ring size is therefore signed off around the pair of the same size. The lone rings are still built, because the ring tests and the layout check's tests use them.

The cap arrays use one unit per kit, the unit of C1 in the sizing: a square MIM of 6.00 um (cap_mim_m3_1, 75.6 fF) on SKY130 and of 11.45 um (cap_cmim, 198.5 fF) on SG13G2, from the kit table's capacitance per area and per perimeter. Each unit is mirrored through the array's centre, and at most two capacitors with an odd unit count can share the centre. Along a row, units of one capacitor abut at the MIM spacing on one bottom plate, and units of different capacitors sit two plate enclosures and the plate spacing apart. The rows are one plate spacing apart, and each plate reaches under its units for a row of cuts down to the landing metal (met2 on SKY130, Metal4 on SG13G2), where a stub from each unit runs to its capacitor's track under the row (met1, Metal3). The tracks end at a join of each capacitor to the right of the array, the pins BOT_NAME. Every unit has the same cuts, landing bar, stub and via. No routing channel runs between the rows.

| unit pitch (um) | SKY130 | SG13G2 | rules |
|---|---|---|---|
| within one plate | 6.84 | 12.05 | MIM side and MIM spacing (capm.2a, Mim.b) |
| between plates | 7.48 | 13.25 | side, two plate enclosures and the plate spacing (capm.3 and capm.2b; Mim.c and M5.f, both plates being wider than 10 um) |
| between rows | 7.745 | 13.25 | side, the plate's reach under the unit, the plate spacing and one enclosure; on SKY130 the plate's via2 keeps 0.14 um from the MIM (Magic's capm.8), so the plate reaches 0.405 um under the unit |

In `caparray_m` every top plate is the one net TOP. The top-metal pads (met4, TopMetal1) are joined along each row, by a bar at the top of the pads on SKY130 and by the whole pad height on SG13G2, where the pads stand closer than TopMetal1's spacing, and rows are linked wherever a unit lies over one of the row below, so the top plate is one mesh. Rows leave the mesh at their left end for one join in the top metal, the pin TOP. `caparray_s` and `caparray_l` have both plates of each capacitor on pins of their own. There each row carries one capacitor, rows in mirrored pairs (B A A B and B B A A A A B B), and each row's top plates leave at its left end through a cut to a join in the plate metal (met3, Metal5), one for each capacitor. That routing costs a join line per capacitor at the left edge and gives up mirroring along x, which these arrays do not need because their units abut in whole rows.

The dummy edge is a MIM piece at each end of every row and a strip above and below, each at the spacing between plates from the units, so every edge unit faces a MIM edge at the same distance as at a group boundary inside the array. The pieces and strips are drawn at the kit's least MIM width (1.0 um, capm.1; 1.14 um, Mim.a), because a neighbour acts on a unit's edge through the etch environment within that spacing, and a wider dummy only takes area. A filler unit, where the grid has places to spare, sits at a row end and shares the plate of the piece beside it. Each dummy's top plate is tied to its own plate through a cut outside the MIM, and the plate through a stack to the substrate guard ring that the array draws around itself.

The density of a cap array is its drawn area, guard ring included, over the MIM area of its active units (`build/KIT/report/layout.md`):

| cell | SKY130 | SG13G2 | aim |
|---|---|---|---|
| `caparray_s` | 3.05 | 2.42 | none |
| `caparray_m` | 2.14 | 1.62 | 2.2 and 2.0 |
| `caparray_l` | 1.92 | 1.55 | 2.5 |

What is left over the MIM area is mostly the perimeter: the dummy edge, its ties, the joins on both sides and the guard ring take about 5 um on each side of the units on SKY130, and the row gaps carry the plates' cut bands. `caparray_m` on SKY130 is a grid of 5 rows of 11, because its lone odd group needs the true centre of an odd grid, and such a long array has more perimeter than a square one.

The trim groups of `caparray_m` are measured after extraction by the bench `caparray_groups`, with the common plate driven at 1 MHz and every switch-side net held, and the post script `giaprimlib/measure/caparray.py` gives each group over the 1-unit group against its design count. The switch-side parasitic of a group is what its net sees besides its own capacitor, with every other net held, and it loads the summing node when the group is switched in. The table gives both, from `signoff sim signoff/primitives_KIT.toml caparray_groups` on the arrays of this text, beside the channel layout of 1bcb8c3 measured with the same bench and its per-group top plates tied together. The parasitics come from capacitance-only extraction and do not change with the corner.

| | SKY130 now | SKY130 at 1bcb8c3 | SG13G2 now | SG13G2 at 1bcb8c3 |
|---|---|---|---|---|
| worst group error, tt / ss_hot_rcmin / ff_cold_rcmax (%) | 0.30 / 0.34 / 0.26 (C16) | 0.09 / 0.10 / 0.08 (C16) | 0.35 / 0.39 / 0.32 (C16) | 0.41 / 0.45 / 0.37 (C16) |
| switch-side parasitic of C0, C1, C2, C4, C8, C16 (fF) | 72.7, 11.7, 18.6, 26.1, 51.7, 60.0 | 178.9, 140.9, 144.4, 150.7, 162.5, 180.2 | 104.9, 14.9, 46.9, 70.2, 75.1, 99.1 | 423.0, 391.9, 398.0, 409.4, 431.4, 463.4 |
| common plate besides the groups (fF) | 17.1 | not measured | 40.2 | not measured |

The one-unit group stands between plates of other groups on both sides, where the units of the larger groups share plates along their runs. It reads about 0.3% low against them on SKY130 and about 0.35% high on SG13G2, inside the row of 0.5%.

The resistor arrays use the sizing's unit resistor: xhigh_po 0.35 um wide and 13.585 um long (100 kOhm) on SKY130, and rhigh 0.5 um wide and 15.345 um long (50 kOhm) on SG13G2. Each resistor is a serpentine of unit strips joined head to head on first metal, and the strips are mirrored about the array's centre with a tied-off dummy strip at each side. The switch quad is an NMOS row X-P-A-N-Y-P-B-N-X over a mirrored PMOS row of the same chain with gates PB and NB, so phase P (with PB low) joins A to X and B to Y, and phase N (with NB low) joins A to Y and B to X. The strip rails of the two rows face each other and are joined one metal up.

Every mirror is one row of two-finger units laid out as a palindrome, so each device's centroid is the row's centre. When more than one device has an odd number of units, the reference's finger count must be doubled, and the generator says so. No ratio needs two rows.

`signoff/primitives_sky130.toml` and `signoff/primitives_sg13g2.toml` hold these rows:

| row | limit | where it comes from |
|---|---|---|
| `diffpair_m_current` | 39 to 245 uA (SKY130), 74 to 496 uA (SG13G2) | the square-law estimate of each corner from the kit table (`giaprimlib/sizing/squarelaw.py`), 25% either side |
| `diffpair_m_imbalance` | 0.4% (SKY130), 0.2% (SG13G2) | 1.5 times the worst reading of the drawn pair, extracted with wire resistance |
| `caparray_s_ratio` | 0.995 to 1.005 | capacitance of B over A in `caparray_s`, top plate driven and bottom plate held, at 1 MHz |
| `caparray_s_a_value`, `caparray_s_b_value` | 261 to 369 fF (SKY130), 715 to 925 fF (SG13G2) | four units from the kit's low-cap corner to its high-cap corner, with 6% more above for the wiring |
| `caparray_m_ratio` | at most 0.5% | the worst trim group of `caparray_m` against its design count, each group's capacitance over the 1-unit group's |
| `resarray_s_ratio` | 0.995 to 1.005 | resistance of B over A in `resarray_s`, 10 mV across each |
| `resarray_s_a_value`, `resarray_s_b_value` | 333 to 470 kOhm (SKY130), 128 to 297 kOhm (SG13G2) | four units from the kit table's low-resistance corner at 85 C to its high corner at -40 C, 2% either side; the SKY130 table is an ngspice run, which leaves out xhigh_po's declared temperature coefficient, so its resistor is flat over temperature (Modulator sizing) |
| `switchquad_m_ron` | at most 8.7 kOhm (SKY130), 4.5 kOhm (SG13G2) | 1.5 times the worst reading of the drawn quad at VCM, with wire resistance |
| `switchquad_m_path_difference` | at most 4.3% (SKY130), 0.17% (SG13G2) | 1.5 times the worst difference between the two paths of a phase |
| `mirror_m_ratio` | 3.96 to 4.04 | 1% of the design ratio of `mirror_m_ring`, with the output drain at the reference drain voltage and wire resistance |
| `CELL_area` | drawn area plus 10% | the drawing |

The fault `diffpair_source_strap_cut` cuts one source strip of the pair to a single contact in a copy, and the imbalance row must fail on it. The fault `cap_array_spacing` places the units that share a plate at a quarter of the kit's MIM spacing in a copy, and drc must fail. The fault `guard_ring_gap` cuts 0.4 um out of the bottom side of the ring of `diffpair_m_ring` in a copy of the built GDS, and the layout check must say "guard ring open".

## OTA

OTA1 and OTA2 are fully differential two-stage Miller OTAs with a nulling resistor and continuous-time common-mode feedback through sense resistors, composed of the diff pair, mirror, cap array, resistor array and guard ring alone. The sizing draws them from the entries `kits.KIT.ota1` and `ota2` of `design/dsm.yaml` and the kit tables, and the cells `ota1` and `ota2` are signed off after extraction in `signoff/dsm_sky130.toml` and `signoff/dsm_sg13g2.toml` by two testbenches of the project's own:

| bench | rows |
|---|---|
| `otaN_ac` | DC gain, unity-gain frequency and phase margin with the integrator's load and 31 parked trim units, the common-mode loop's phase margin, input-referred noise over 1.25 to 20 kHz, the input pair's and tail's saturation margins at VCM, and the supply current |
| `otaN_swing` | differential gain with each output 0.15 V from its rail |

On SKY130 every OTA row is met at the three corners. On SG13G2 the DC gain of both OTAs and the noise and swing gain of OTA1 are listed misses.

Each OTA is placed by the block floorplanner, which every block shares. The areas below are signoff's figures (`ota1.area_um2` and `ota2.area_um2`, the outer edge of the guard ring) and the utilization is that of `build/KIT/report/layout.md`, both from `signoff run` and `make` at the commit that placed the OTAs with the floorplanner:

| cell | SKY130 area (um2) | SKY130 utilization | SG13G2 area (um2) | SG13G2 utilization |
|---|---|---|---|---|
| `ota1` | 3,298 (11,331 before) | 0.682 | 4,948 (13,273 before) | 0.685 |
| `ota2` | 2,153 (7,611 before) | 0.629 | 3,544 (10,539 before) | 0.710 | The design, the measured figures, the device counts, the cost per time point and the two-pole fits fed back into the loop model are in the document Two-stage OTA, and the runs at the crossings in Runs at the crossings, section OTA (both under `doc/`).

| command | what it does |
|---|---|
| `python scripts/block_cost.py KIT CELL` | runs an extracted OTA as an integrator for 256 periods at tt and prints its devices and cost per time point |
| `python scripts/ota_fit.py` | fits a two-pole model to each extracted OTA at each corner from the last `signoff run`, and runs the loop model with the fits (about 75 s) |
| `python scripts/ota_bandwidth.py` | the OTA2 bandwidth study on the loop model with two-pole OTAs |

## Block floorplanner

A block is placed by `giaprimlib/blocks/floorplan.py` and drawn from its plan by `giaprimlib/blocks/block.py`. The block's instances stand on both sides of one vertical channel of trunks, MOS rows left of it in the block's order, and one substrate guard ring encloses everything. A row nearest the channel runs its rails straight to their trunks, and every other pin turns onto a branch one metal above the trunks that passes over rows and resistor arrays, never over a cap array or a matched row. The floorplanner searches from fixed seeds for a fixed number of steps and keeps the arrangement with the smallest ring. Its arrangement, routing, rules and limits are in the document Block floorplanner, under `doc/`.

The utilization of a block is the area of its placed instances over the area inside its ring, with every trunk, branch and gap counted as unused. Each instance's outline is drawn on the kit's boundary layer, so that the layout check reads the figure back from the GDS, and it must be at least 0.6 for a block.

## Layout check

Extraction cannot see a guard ring with a gap or a row without its dummies, so `make check` runs a check of the project's own on every built cell of both kits (`make layout-check`):

    python -m giaprimlib.verify.check KIT GDS...

It reads each GDS alone, with the kit's layer map. A ring must be closed in its tap and in every first-metal layer, have contacts and be on one net. Every ring of a cell is checked, its own and those that its instances bring: an instance whose outline has the tap within 1 um of it along more than half of at least three sides carries a ring of its own, and a closed ring must lie inside that outline. The outermost gate at each end of every row of fingers must be on a tap's net, with the same net on both of its sides. A diff pair, mirror or switch quad cell must hold a row, and a cell named `*_ring`, `guardring_*`, `caparray_*`, `resarray_*`, `switchquad_*` or `ota*` a ring. In a block, only the rows marked by the text "matched" on the kit's text layer need their dummies, and a mark that lies on no row is a fault. A block (today a cell named `ota*`) must reach a utilization of 0.6, read from its instance outlines and its ring, and each outline must be exactly the extent of the shapes that lie inside it. In a cap array every unit must face a MIM of the dummy edge on each of its four sides, along its whole edge, and every MIM of another size than the unit must have both plates on the guard ring's net. The command prints one line per cell and exits with 1 on any fault or unreadable file and with 2 on an unknown kit.

## LVS

Two LVS tools judge the cells. signoff's LVS (Magic extraction and netgen) judges every cell of both kits. On SG13G2 the kit's own KLayout deck (`run_lvs.py` under `$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/lvs/`) judges every signed-off cell in addition (`make klayout-lvs`):

    python -m giaprimlib.verify.klayout_lvs sg13g2 build/sg13g2

The deck reads MOS devices as M elements, while the ngspice schematics call the PSP models as subcircuits, so every SG13G2 cell also gets a CDL view, `build/sg13g2/netlist/CELL.cdl`, rendered from the same template as its schematic. The view gives MOS devices as M, rhigh as R with the substrate as its third terminal and cap_cmim as C. It leaves out a dummy whose terminals all share one net, because the deck's extractor reports no such device, in the same way that signoff drops shorted dummies. The step runs the deck with `$PYTHON_EXE`, in a folder of its own per cell under `build/sg13g2/klayout-lvs/`, prints one line per cell, and exits with 1 when a cell does not match, the deck cannot run or exits non-zero, its summary cannot be read, or a view, the deck or the klayout module is missing. A signed-off cell of the kit without a GDS in the folder fails as well, and so does a folder that holds no signed-off cell. The lone guard rings hold no device, so neither tool can compare them, and the step says so on a line each.

## Sizing and the behavioural model

The sizing reads `design/dsm.yaml`, the locked limits files, the kit tables in `giaprimlib/sizing/kitdata/` and the two-pole fits of the extracted OTAs in `design/ota_fits.yaml`, and fixes every loop coefficient, component, trim setting and block budget of the modulator. It judges the loop by the worst of fifty starts at each corner with that corner's fitted OTAs. Its method, its tables and the places where it departs from the architecture are in the document Modulator sizing, under `doc/`. The behavioural loop model that it uses is in `giaprimlib/behavioural/`, and every SNDR figure of the project comes from `giaprimlib/measure/spectrum.py`.

The fits name the OTAs that they were taken from. When a change to the sizing redraws an OTA, `build/KIT/sizing.json` says that the fits are stale (`fits.current` is false) and a test fails. You then run `make`, `signoff run` on both dsm configurations and `make ota-fits`, and `make` again, until the two agree.

| command | what it does |
|---|---|
| `make kitdata` | measures the kit tables again with ngspice (a few seconds per kit) |
| `make ota-fits` | writes `design/ota_fits.yaml` from the ac benches of the last `signoff run` of both dsm configurations |
| `make sizing-report` | sizes both kits and writes `doc/sizing.rst` with the longer tables, taking the OTA currents from the last `signoff run` of each dsm configuration (about 3 CPU minutes) |
| `make model-speed` | times the behavioural model over 65,536 cycles |

The kit tables and `doc/sizing.rst` are generated and committed with their generators. Regenerate them rather than editing them.

## Repository

| path | contents |
|---|---|
| `README.md`, `Makefile` | this guide, the build of both kits and the check |
| `giaprimlib/kits/sky130/`, `giaprimlib/kits/sg13g2/` | layer maps, grids, device templates and SPICE device names of each kit |
| `giaprimlib/primitives/`, `giaprimlib/blocks/` | the layout generators, and the block floorplanner that every block shares |
| `giaprimlib/layout/` | the GDS exporter and the cuts between metals |
| `giaprimlib/verify/` | the project's own checks on built cells, which import the cell catalogue: the layout check and the kit's KLayout LVS run |
| `giaprimlib/netlist/templates/` | Jinja2 schematics |
| `giaprimlib/sizing/`, `giaprimlib/behavioural/`, `giaprimlib/jitter/` | hand sizing, the behavioural loop model and the jittered-clock PWL writers |
| `giaprimlib/measure/`, `giaprimlib/report/` | testbench drivers and post scripts, the area table, the worst-corner report and the datasheet |
| `design/dsm.yaml` | the block description |
| `benches/` | ngspice testbenches as Jinja2 templates |
| `signoff/` | signoff configurations, the locked specification files and the pending list |
| `tests/` | pytest, with own cases, fixtures from elsewhere and fault patches |
| `xschem/`, `lef/`, `veriloga/`, `doc/` | hand-over views and documents, among them the design review table |

The files `signoff/dsm_sky130.limits.toml` and `signoff/dsm_sg13g2.limits.toml` hold the specification's rows and corners. They are locked and must not be edited. `signoff/pending` lists what is not met yet, one row each, and a row must be removed as soon as nothing under it fails.
