PYTHON ?= python3
VENV := .venv
HDL_VENV := .venv-hdl21
PY := $(VENV)/bin/python
HDL_PY := $(HDL_VENV)/bin/python
CONFIGS := signoff/primitives.toml signoff/spiral.toml signoff/vco.toml signoff/vco_top.toml signoff/isolation.toml \
	signoff/vco_cmos.toml
KEYS := $(addprefix build/gds/,slant_pair_tk.gds slant_pair_min_tk.gds slant_pair_l1_tk.gds \
	slant_pair_p_tk.gds slant_pair_p_min_tk.gds \
	slant_varbank_tk.gds slant_varbank_min_tk.gds slant_varbank_w5p94_tk.gds slant_varbank_w5p04_tk.gds \
	slant_varbank_hvt_tk.gds slant_ring_n_tk.gds slant_mirror_tk.gds slant_dnw_tk.gds slant_mim_tk.gds \
	slant_vco_core.gds slant_vco_cmos_core.gds)
SPIRAL_KEY := build/gds/slant_spiral_tk.gds
ISOLATION_KEYS := $(addprefix build/gds/,slant_iso_nwell_tk.gds slant_iso_dnw_tk.gds slant_iso_ring_tk.gds)

.PHONY: all layout netlists merged extracted cells figures varactors floorplan rings-table imbalance-study crossings spur-spectrum isolation isolation-run topology datasheet check signoff test clean

all: signoff

$(VENV)/ready: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

$(HDL_VENV)/ready: requirements-hdl21.txt
	$(PYTHON) -m venv $(HDL_VENV)
	$(HDL_VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements-hdl21.txt
	touch $@

layout: $(VENV)/ready
	$(PY) -m slant.layout.testkeys build/gds
	$(PY) -m slant.layout.core build/gds
	$(PY) -m slant.layout.cmos_core build/gds
	$(PY) -m slant.layout.vco build/gds
	$(PY) -m slant.layout.isolation build/gds

# the core's extraction, with its fingers merged and each varactor bank in BANK_GROUPS instances, so that
# a bank takes that many mismatch draws, is the netlist that signoff simulates; the own imbalance check
# takes the one with each bank as one instance (doc/vco_core.rst, the imbalance study, gives the count);
# the assembly's netlist for signoff/vco_top.toml is the merged core with the coil's model and the leads;
# the complementary core's keeps each bank as one instance
BANK_GROUPS := 7

merged: layout
	signoff extract signoff/vco.toml slant_vco_core -D merged=
	$(PY) -m slant.netlist build/extracted/slant_vco_core.spice build/merged/slant_vco_core.spice --tank-wiring \
		--bank-groups $(BANK_GROUPS)
	$(PY) -m slant.netlist build/extracted/slant_vco_core.spice build/merged/one/slant_vco_core.spice --tank-wiring
	{ cat build/merged/slant_vco_core.spice; sed -n '/^\* slant_vco_coil:/,/^\.ends slant_vco_coil/p' cells/slant_spiral.spice; \
		printf '%s\n' '.subckt slant_vco VDD VSS VTUNE IREF OUTP OUTN' \
		'xcore VDD VSS VTUNE IREF OUTP OUTN CT slant_vco_core' 'xcoil OUTP OUTN CT VSS slant_vco_coil' \
		'.ends slant_vco'; } > build/merged/slant_vco.spice
	signoff extract signoff/vco_cmos.toml slant_vco_cmos_core -D merged=
	$(PY) -m slant.netlist build/extracted/slant_vco_cmos_core.spice build/merged/slant_vco_cmos_core.spice

# the 170-finger bank's extraction, which tests/test_rc.py holds against the bank_range row
extracted: layout
	signoff extract signoff/primitives.toml slant_varbank_tk

# schematics, the spiral model and its figures are built here and compared with the committed ones by signoff
netlists: $(HDL_VENV)/ready $(VENV)/ready
	$(PY) -m slant.inductor model build/cells
	$(HDL_PY) -m slant.schematic.write build/cells
	$(PY) -m slant.inductor figures build/doc

# renews the committed schematics, the spiral model and its figures after a change
cells: $(HDL_VENV)/ready $(VENV)/ready
	$(PY) -m slant.inductor model cells
	$(HDL_PY) -m slant.schematic.write cells
	$(PY) -m slant.inductor figures doc

# the varactor table and plots of doc/varactors.rst, from the last signoff run on the test keys
varactors: $(VENV)/ready
	$(PY) -m slant.analysis.varactor_figures build/signoff/primitives/spec doc

# the floorplan picture of doc/vco.rst, drawn from the assembly's GDS
floorplan: layout
	$(PY) -m slant.analysis.floorplan build/gds/slant_vco.gds doc/vco_floorplan.png

# the ring table of doc/isolation.rst, from the ring check on the core and the assembly
rings-table: layout
	$(PY) -m slant.checks.rings --table doc/isolation_rings.rst build/gds/slant_vco_core.gds build/gds/slant_vco.gds

# the crossings run of doc/crossings.rst: the osc, startup, tuning, pushing and leeson benches of the core at
# every corner of signoff/vco.toml and at the crossings that the specification's ranges allow, outside make test;
# the table fails when a point gives no value
crossings: layout merged
	$(PY) -m slant.analysis.crossings run build/crossings
	$(PY) -m slant.analysis.crossings table build/crossings doc/crossings_table.rst

# the spectrum of doc/vco_core.rst (section Noise): the spur bench at tt, drawn within 60 MHz of the carrier
spur-spectrum: layout merged
	signoff sim signoff/vco.toml spur --corner tt --samples 0 -j 1 --out build/spur
	$(PY) -m slant.measure.spur --plot doc/spur_spectrum.png build/spur/spec/spur/tt

# the imbalance study of doc/vco_core.rst: signoff's samples with 1, 5, 10 and 17 groups per bank, against the
# own check; the runs are sequential and take about half an hour on 6 cores
imbalance-study: layout merged check
	$(PY) -m slant.analysis.imbalance_study run build/extracted/slant_vco_core.spice build/study/imbalance
	$(PY) -m slant.analysis.imbalance_study figures build/study/imbalance build/checks/imbalance doc

# the isolation study: the sp bench of every key from its substrate network and meshed wells; make test writes the
# table into build/doc, where signoff/isolation.toml compares its figures with the committed ones
isolation-run: layout
	$(PY) -m slant.analysis.substrate build/isolation
	$(PY) -m slant.analysis.isolation_figures build/isolation build/doc

# the table and plots of doc/isolation.rst, with every case run again at half the wells' mesh pitch
isolation: layout
	$(PY) -m slant.analysis.substrate build/isolation -j 6 --refine
	$(PY) -m slant.analysis.isolation_figures build/isolation doc

# the topology study of doc/topology.rst, outside make test: 200 ngspice runs of the five cores, each with one
# thread, with the PMOS pair's extracted test key
topology: layout
	signoff extract signoff/primitives.toml slant_pair_p_tk
	$(PY) -m slant.analysis.topology run -j 6 build/topology
	$(PY) -m slant.analysis.topology table build/topology doc/topology_table.rst

# the datasheet of slant_vco: signoff on the core, the assembly and the coil, the osc bench at 13 VTUNE points at
# every corner for the tuning plot, and doc/datasheet.rst with its plots; make test holds the committed page to
# the page that its own signoff runs give
datasheet: layout netlists merged check
	signoff run signoff/vco.toml
	signoff run signoff/vco_top.toml
	signoff run signoff/spiral.toml
	$(PY) -m slant.analysis.datasheet sweep build/datasheet/sweep
	$(PY) -m slant.analysis.datasheet write build/signoff build/datasheet/sweep doc

check: layout merged
	$(PY) -m slant.checks.taps $(KEYS)
	$(PY) -m slant.checks.rings $(KEYS) build/gds/slant_vco.gds
	$(PY) -m slant.checks.spiral $(SPIRAL_KEY)
	$(PY) -m slant.checks.isolation $(ISOLATION_KEYS)
	$(PY) -m slant.checks.assembly build/gds/slant_vco.gds
	$(PY) -m slant.checks.coil signoff/spiral.toml cells/slant_spiral.spice
	$(PY) -m slant.checks.imbalance signoff/vco.limits.toml build/merged/one/slant_vco_core.spice

signoff: layout netlists merged check
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

# pytest exits 5 when it collects nothing, which is a broken checkout here
test: layout netlists merged extracted check isolation-run
	@$(PY) -m pytest tests; status=$$?; \
	if [ $$status -eq 5 ]; then echo "pytest collected no test"; exit 1; fi; \
	exit $$status
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done
	$(PY) -m slant.analysis.datasheet check build/signoff doc/datasheet.rst

clean:
	rm -rf build
