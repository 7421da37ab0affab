# SLANT

SLANT is a Python library of layout primitives for LC oscillators on the SKY130 process, together with one complete 2.4 GHz voltage-controlled oscillator built from them. The primitives draw in klayout.db and each comes with an Hdl21 module of the same sizes, so every layout is matched against a schematic that is generated from the same numbers. The isolation structures (guard rings, deep n-well, ground shield) are part of the primitives, so they need not be redrawn for each test chip.

| Primitive | Draws | Generator | Hdl21 module |
|---|---|---|---|
| cross_coupled_pair | two nfet_01v8_lvt devices, or two pfet_01v8_lvt devices in one n-well inside their n+ ring at VDD, interdigitated ABBA, with shorted dummy fingers at both ends and cross-wired gates | `slant.layout.pair.cross_coupled_pair` | `slant.schematic.primitives.cross_coupled_pair` |
| varactor_bank | cap_var_lvt or cap_var_hvt fingers in one n-well, gates strapped to C0 and the well to C1 | `slant.layout.varactor.varactor_bank` | `slant.schematic.primitives.varactor_bank` |
| guard_ring | a closed p+ tap ring at VSS, or an n+ tap ring in n-well at VDD, contacted up to met1 all round | `slant.layout.guard_ring.guard_ring` | none: holds no device |
| octagonal_spiral | a differential octagon on met5 with met4 underpasses and a centre tap, under the inductor marker with a terminal layer on each lead | `slant.layout.spiral.octagonal_spiral` | none: holds no device |
| ground_shield | strips on li or poly in four quadrants at right angles to the turns, joined to VSS at an open rim | `slant.layout.shield.ground_shield` | none: holds no device |
| dnw_nmos | nfet cells in a p-well tied by a p+ tap ring, in deep n-well with an n-well ring at VDD over its edge | `slant.layout.dnw.dnw_nmos` | none: the wells hold no device, and the nfets placed in them keep their own modules |
| current_mirror | a pfet_01v8_lvt diode and current source of L = 1 um or more in rows, in one n-well inside an n+ ring at VDD | `slant.layout.mirror.current_mirror` | `slant.schematic.primitives.current_mirror` |
| mim_capacitor | a cap_mim_m3_1 with its top plate on met4 and its met3 bottom plate contacted to a met2 frame all round | `slant.layout.mim.mim_capacitor` | `slant.schematic.primitives.mim_capacitor` |

[doc/usage.rst](doc/usage.rst) is the manual of the primitives, with worked examples that draw guard rings around a user's own cell, a shield under a spiral, a varactor bank in its ring and the pair in deep n-well, netlist each at the same sizes and run signoff's DRC on a drawn key.

The spiral comes with a lumped model, cells/slant_spiral.spice, that `slant/inductor.py` writes from the drawn geometry. Its parameter lscale (default 1) scales every inductor of the coil, and two rows of signoff/vco.toml hold the band with it at 0.92 and 1.08. doc/inductor.rst describes the coil, the shield, the model and its figures. doc/varactors.rst describes the varactor bank and the series R-C of each of its test keys. slant_vco_core, the VCO core built from the primitives, is described in doc/vco_core.rst. slant_vco, the core with the spiral, its shield and the leads between them, is described in doc/vco.rst, and [doc/datasheet.rst](doc/datasheet.rst) is its datasheet: pins, operating conditions, the least and greatest figure of every row over the corners and the crossings with its margin, the typical figures at tt, plots and the open items. The guard rings and the deep n-well, the check that holds them on the layout, and the isolation study of three test keys (S21 from a source window to an n-well, a deep n-well and a guard-ringed receiver, from a substrate network in which each well is a meshed plate with the kit's sheet resistance) are described in doc/isolation.rst. doc/topology.rst compares NMOS-only, PMOS-only and complementary cores on the same tank and gives the starting point of the second release's complementary core. slant_vco_cmos_core, that complementary core at 1.8 V, is described in doc/vco_cmos.rst; its switched capacitor bank, output buffer and assembly are later steps. The same model file holds slant_vco_coil, the coil with those leads, which every bench of the core places between its pins. signoff/pending lists every part of the specification that is still open.

## Installing

Two commands build the Python environments that the primitives need, from the project's root:

    make .venv/ready          # klayout, numpy, scipy, pytest, scikit-rf and matplotlib, for the layout
    make .venv-hdl21/ready    # hdl21 and sky130-hdl21, for the netlists

[doc/usage.rst](doc/usage.rst) shows which scripts run in which environment.

## Building

Two commands cover the project, three more renew the varactor figures, the assembly's picture and the ring table, one runs the core at the crossings, one the isolation study, one the topology study and one writes the datasheet.

| Command | Does |
|---|---|
| `make` | builds every layout and netlist into build/ and runs signoff on every configuration |
| `make test` | builds the same, runs the unit tests, then `signoff run` whole on every configuration, and holds doc/datasheet.rst to the page that those runs give |
| `make varactors` | writes the varactor tables and plots of doc/varactors.rst from the last signoff run on signoff/primitives.toml |
| `make floorplan` | draws the floorplan picture of doc/vco.rst from the assembly's GDS |
| `make rings-table` | writes the ring and deep n-well table of doc/isolation.rst from the ring check on the core and the assembly |
| `make isolation` | runs the sp bench of every isolation key from its substrate network at every bias, deep n-well tie and resistivity, and every case again at half the wells' mesh pitch, and writes the table and plots of doc/isolation.rst (`make test` runs the study once into build/doc) |
| `make crossings` | runs the osc, startup, tuning, pushing and leeson benches of the core at every corner of signoff/vco.toml and at the crossings that the specification's ranges allow, outside `make test`, and writes the table of doc/crossings.rst; it fails when a point gives no value |
| `make topology` | runs the NMOS-only, PMOS-only and complementary cores on one tank at four corners and three VTUNE points, and slant_vco_cmos_core's sizes at the second release's corners, outside `make test`, and writes the table of doc/topology.rst |
| `make datasheet` | runs signoff on signoff/vco.toml, signoff/vco_top.toml and signoff/spiral.toml and the osc bench at 13 VTUNE points at every corner, and writes doc/datasheet.rst and its plots from those runs and the crossings table; `make test` writes the page's text again from its own signoff runs and fails while it differs from the committed page |

The Makefile creates two Python environments from pinned requirements. `.venv` holds klayout, numpy, scipy, pytest, scikit-rf and matplotlib for the project. `.venv-hdl21` holds hdl21 7.0.0 and sky130-hdl21 7.0.0, which pin an older pydantic and so are kept apart. Every package is served by PyPI, so no substitute is needed. The schematics in cells/ are written by `slant/schematic/write.py`, and the spiral model and doc/inductor_figures.rst by `slant/inductor.py`. After a change, `make cells` renews them, and signoff fails the run while the committed copies differ from the ones just built.

| Configuration | Holds |
|---|---|
| signoff/primitives.toml | test keys of the primitives, each inside an outer p+ ring: the 8-finger pair and the 170-finger bank that its rows measure, the smallest of each that slant/sizes.py accepts, a pair of L = 1 um, the PMOS pair at the topology study's size and at its smallest, two banks of wide fingers, the 170-finger bank in cap_var_hvt, the pair inside a p+ and an n+ ring, the current mirror, the pair in deep n-well and a MIM capacitor, the last three at sizes other than the core's (sizes in slant/keys.py), with the series R-C bench on every bank |
| signoff/spiral.toml | the spiral over its shield, and the rows that its lumped model must meet |
| signoff/vco.toml | slant_vco_core on its merged extraction, with the spiral model, against the specification |
| signoff/vco_top.toml | slant_vco, the whole assembly, in DRC, LVS and PEX and against its area row; the coil's LVS and PEX stand as 'tool:' rows, with the own assembly check in their place |
| signoff/vco_cmos.toml | slant_vco_cmos_core on its merged extraction with the coil's model, its centre tap open, against the second release's specification; the rows that wait for the bank and the buffer stand on signoff/pending |
| signoff/isolation.toml | the three isolation keys in DRC, LVS and PEX, their LVS as 'tool:' rows with the own net check in its place, the isolation bench at 10 ohm cm, and the study's table against the committed one |

signoff simulates slant_vco_core on a netlist of the project's own. `make merged` runs `signoff extract` on the core and then `slant/netlist.py`, which merges the fingers of each device into one instance, writes each varactor bank as 7 instances of m=39 or 38 so that signoff's mismatch samples draw each bank seven times, keeps every extracted capacitor and adds the resistance of the tank straps from `slant/wiring.py`, into build/merged/slant_vco_core.spice. It also extracts slant_vco_cmos_core and merges it with each bank as one instance, and without strap resistors, into build/merged/slant_vco_cmos_core.spice. The same netlist with each bank as one instance, build/merged/one/slant_vco_core.spice, is what the own imbalance check (`slant/checks/imbalance.py`) reads. `python -m slant.analysis.imbalance_study` runs the imbalance row's samples with 1, 5, 7, 10 and 17 groups per bank and writes doc/imbalance_study.rst, .csv and .png. The startup bench writes its waveform, and `slant/measure/startup.py` reads the startup figure from it. The osc bench writes the waveform of every node, and `slant/measure/device_voltages.py` reads from it and from the deck's netlist the greatest voltage across any transistor or varactor and the greatest forward bias of any source or drain junction. The pushing bench ends with a table of every transistor's operating point, from which `slant/measure/headroom.py` prints the current source's saturation voltage and its headroom at the lower supply. doc/crossings.rst gives every figure of the core at the crossings.

## Tools

The project needs these tools on the machine, and does not install them itself.

| Tool | Used for |
|---|---|
| signoff | the project's sign-off: DRC (KLayout deck and Magic's full rules), LVS (Magic and netgen), extraction and the benches |
| Magic, netgen, KLayout, ngspice | run by signoff |
| the SKY130 PDK (sky130A) under PDK_ROOT | rules, device models and the tools' set-up |

Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending with its reason, and it is not a sign-off.

## Layout

| Path | Holds |
|---|---|
| slant/tech.py | SKY130 layers and the rule values, each named after its rule |
| slant/sizes.py | the sizes of each primitive, refused when they break a rule |
| slant/layout/ | the primitives, the test keys, the isolation keys, the VCO core, the complementary core and the assembly slant_vco |
| slant/schematic/ | the Hdl21 modules and the netlist writer |
| slant/inductor.py | the lumped model of the spiral and its figures |
| slant/netlist.py | the merged simulation netlist, written from Magic's extraction |
| slant/wiring.py | the resistance of the core's tank straps, from the drawn layout (`python -m slant.wiring` prints each side's at 27 C and 125 C) |
| slant/measure/ | the post scripts that signoff runs after a bench: the startup figure from the startup bench's waveform, device_v and forward_v from the osc bench's netlist and waveform, the current source's headroom at the pushing bench's lower supply, the loaded tank's Q with the Leeson estimate, and the spur's FFT reader, and the complementary core's start-up, pushing, device voltages and headroom from its merged osc bench, with the options that they share |
| slant/analysis/ | what writes a table or plot for a manual: the varactors' series R-C from two-port S-parameters, and its tables and plots, the floorplan picture of slant_vco, the crossings run and its table, the imbalance study, the isolation keys' substrate network and meshed wells with its sp bench, junction corners, table and plots, the topology study with its decks and table, and the datasheet with its page template |
| slant/checks/ | the project's own checks, where signoff cannot judge a part: the taps, the guard rings and the deep n-well (doc/isolation.rst), the nets of the isolation keys with the reader of their windows, wells and rings that the isolation study shares, the spiral, the assembly, the coil's rows and the imbalance |
| cells/ | generated schematics |
| benches/ | ngspice decks: osc, startup, tuning, pushing, leeson and spur of the core, the complementary core's merged osc bench, and the test keys' benches |
| tests/faults/ | the patches and scripts that plant the faults of signoff/vco.toml |
| signoff/ | signoff configurations, the locked specification and the list of open items |
| doc/ | design notes and the design review |
