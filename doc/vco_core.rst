VCO core
========

slant_vco_core is the signed-off block of the VCO. The cross-coupled
nfet_01v8_lvt pair sits in a p-well isolated by deep n-well, and its drains
are the tank nodes OUTP and OUTN. Each tank node carries a bank of
cap_var_lvt fingers, with the gates on the node and the n-well on VTUNE, and
a MIM capacitor to VSS that sets the band. A pfet_01v8_lvt current source
mirrors IREF 24:1 and feeds the spiral's centre tap CT from VDD, and a second
MIM capacitor decouples CT to VSS. The spiral is not part of the core. In
every testbench its lumped model with the leads of the assembly slant_vco
(slant_vco_coil, doc/inductor.rst and doc/vco.rst) is placed between OUTP,
OUTN, CT and VSS. The figures below that name an earlier commit were made
with the coil alone, before the leads were drawn; doc/vco.rst gives the band
and the swing with them.

The layout is written by ``python -m slant.layout.core build/gds`` and the
schematic by ``slant/schematic/write.py`` (cells/slant_vco_core.spice). Both
take their sizes from slant/keys.py.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 12 12 76

   * - Port
     - Pin
     - Function
   * - VDD
     - met1
     - supply, 1.2 V nominal; the mirror's sources and n-well, and the n-well
       ring over the deep n-well edge
   * - VSS
     - met1
     - ground; the outer p+ ring, the bank rings, the p-well tap of the pair
       and the bottom plates of the MIM capacitors
   * - VTUNE
     - met3
     - the wells of both banks, 0 V to 1.2 V
   * - IREF
     - met3
     - 100 uA sunk from the gate and drain of the mirror diode
   * - OUTP, OUTN
     - met4
     - tank nodes, on the top plates of the tank capacitors
   * - CT
     - met4
     - the mirror's output and the decoupling capacitor's top plate, for the
       spiral's centre tap

Devices
-------

.. list-table::
   :header-rows: 1
   :widths: 22 30 48

   * - Block
     - Device
     - Size
   * - pair
     - nfet_01v8_lvt
     - 12 fingers of 5 um by 0.15 um per device (60 um), ABBA, one shorted
       dummy at each end
   * - banks
     - cap_var_lvt
     - 270 fingers of 2 um by 0.25 um per side, 10 rows
   * - mirror diode
     - pfet_01v8_lvt
     - 8 fingers of 15 um by 1 um (120 um)
   * - current source
     - pfet_01v8_lvt
     - 192 fingers of 15 um by 1 um (2880 um), 4 rows with the diode in the
       middle of each
   * - tank capacitors
     - cap_mim_m3_1
     - 14.4 um by 14.4 um per side
   * - decoupling capacitor
     - cap_mim_m3_1
     - 40 um by 40 um

Floorplan
---------

The centre column holds the pair in its deep n-well at the bottom, the
decoupling capacitor above it and the mirror at the top. The left column
holds the OUTP bank in its p+ ring and the OUTP tank capacitor, and the
right column the same for OUTN, mirrored. A p+ guard ring at VSS encloses
the whole core, and the core measures 167.7 um by 147.9 um over that ring
(24,876 um2 with the ring's implant, slant_vco_core.area_um2 of the run
below).

Each tank node runs on an 8 um met4 strap in the gap between the columns,
from the tank capacitor's top plate down past the bank's gate spine to the
pair. At the pair it turns into a 5 um band stacked from met2 to met4, which
runs up to the n-well ring of the deep n-well, and a reach stacked the same
way carries on into the pair's drain bus. The bank's gate spine is stacked
from met1 to met4 over its whole length. The bank wells are joined on a met3 rail under the
pair, which carries the VTUNE pin. The p-well tap, the bank rings and the
capacitors' bottom plates reach the outer ring on met1 and met2 bridges. VDD
runs from the n-well ring of the pair to the mirror's ring on a met1 strap
under the decoupling capacitor. The mirror's output spines join the
decoupling capacitor's top plate on met4, where the CT pin sits, and IREF
leaves the top of the mirror on met3.

Note that the deep n-well keeps 4.5 um (nwell.7) from every other n-well, so
the pair's block is set 6 um below the decoupling capacitor and well clear of
the banks and the mirror.

Sizing
------

The pair and the current were first sized at ss_hot with VTUNE = 0 V, where
the spiral model has its lowest Q (7.08 at 2.45 GHz) and the banks have
theirs. A schematic-level core on the spiral model, run before the layout in
a deck outside the repository, gave a differential swing of 1.09 Vpp with a
40 um pair, 1.13 Vpp with 48 um and 1.17 Vpp with 60 um at about 2.05 mA.
The 60 um pair was kept for start-up margin at that corner. The current was
raised later with the band (Band, below).

The IREF pin sits lowest at ss, -40 C and the pushing bench's lower supply
of 1.09 V. One pfet_01v8_lvt diode of L = 1 um at 100 uA, simulated alone at
that point outside signoff, put the pin at 0.243 V with 80 um, 0.263 V with
100 um, 0.279 V with 120 um and 0.301 V with 160 um. The diode is 120 um
and the source 2880 um, and the merged core gives 0.279 V there (the
iref_pin_low_supply row of the run below). The wide mirror adds gate
capacitance that IREF must charge at power-up, and the startup row, which
counts from the IREF step, holds with 122 ns to spare.

Band
----

No field solver checks the coil model, and its segment sum lies 3.0 %,
4.4 % and 8.5 % above the kit's models of ind_03_90, ind_05_125 and
ind_05_220 drawn at their own geometries (slant.inductor.build_model on
each kit coil's turns, width, spacing and inner diameter, on commit
6f653bf; not run again for this change). The band must therefore hold with
the coil's inductance 8 % away from the model's either way. The model's
subcircuit takes a parameter lscale (default 1) that multiplies every
inductor of the coil and its leads, and every bench passes its own lscale
on. The rows tuning_low_lmodel and tuning_high_lmodel of signoff/vco.toml
hold the limits of the tuning rows at tt with lscale at 0.92 and 1.08. The
coil rows of signoff/spiral.toml and the own coil check stay at lscale = 1.

The first core, with 170 fingers per side and 20 um tank capacitors,
covered 2.296 to 2.571 GHz at tt and missed both new rows: 2.389 GHz at
lscale = 0.92 and 2.474 GHz at 1.08 (``signoff sim signoff/vco.toml tuning
--corner tt --at lscale=0.92,1,1.08`` on commit 8fec61b with lscale added to
the model). At lscale = 1 the two rows ask for a band from 2.259 GHz or less
to 2.650 GHz or more, 17 % wide against the first core's 12 %. The banks
were widened to 270 fingers, which leaves about 3 % for margin, and the
tank capacitors were cut to 14.4 um, which places the band midway between
the two limits. The extraction adds about 77 fF of wiring from each tank
node to VSS and 85 fF to VTUNE.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - lscale
     - Lowest frequency at tt
     - Highest frequency at tt
   * - 0.92
     - 2.319 GHz (row: at most 2.35)
     - 2.803 GHz
   * - 1
     - 2.232 GHz (row: at most 2.35)
     - 2.688 GHz (row: at least 2.55)
   * - 1.08
     - 2.153 GHz
     - 2.586 GHz (row: at least 2.55)

All six are from the tuning bench's logs of the run below, which prints
both figures at each lscale. The tuning gain rose with the band. It was
read from the osc bench at tt, 0.2 V apart around each point (0 and 0.2 V at the lower end, 1.0 and
1.2 V at the upper), on commit 8fec61b and on the tree of the run below:

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Core
     - At VTUNE = 0 V
     - At 0.6 V
     - At 1.2 V
   * - first, 170 fingers, 20 um
     - 343 MHz/V
     - 258 MHz/V
     - 21 MHz/V
   * - now, 270 fingers, 14.4 um
     - 502 MHz/V
     - 387 MHz/V
     - 104 MHz/V

The wider bank lowers the tank's Q at VTUNE = 0 V, where the varactors are
in accumulation, so the swing there was watched at ss_hot and at the
crossing ff, 125 C, 1.14 V with res and cap high, where the architecture's
planning runs found it lowest. That crossing is not a corner of
signoff/vco.toml, and it was run with ``signoff sim`` on a copy of the
configuration that adds it as ff_hot. The pair stayed at 60 um. The mirror
went from 20:1 to 24:1 and the tank straps from 5 um to 8 um. Each step
below was run with ``signoff sim`` on the working tree of this change as it
then stood, and only the last was committed:

.. list-table::
   :header-rows: 1
   :widths: 52 24 24

   * - Core at VTUNE = 0 V
     - Swing at ss_hot
     - Swing at ff_hot
   * - 260 fingers, 15 um capacitors, 20:1, 5 um straps
     - 0.804 Vpp
     - 0.619 Vpp
   * - the same at 24:1
     - 1.023 Vpp
     - 0.816 Vpp
   * - 270 fingers, 14.4 um capacitors, 24:1, 5 um straps
     - 0.995 Vpp
     - 0.788 Vpp
   * - 270 fingers, 14.4 um capacitors, 24:1, 8 um straps
     - 1.053 Vpp
     - 0.848 Vpp

On the last core at ff_hot the osc bench gave 0.848, 1.455 and 1.932 Vpp at
VTUNE 0, 0.6 and 1.2 V with 2.559 to 2.576 mA, the startup bench 71.0, 56.7
and 59.9 ns and the pushing bench 1.6, 20.0 and 3.3 MHz/V. Every bench at
every crossing is given in Crossings.

Tank straps
-----------

The spiral's leads land on the OUTP and OUTN pins, which sit on the top
plates of the tank capacitors, so the capacitors' current crosses no strap.
The bank's current runs down the strap to the gate spine, and the pair's
current on down to the drain bus. Magic's resistance extraction stops on
every cap_var_lvt cell (``signoff extract`` with ``parasitics = "rc"``
printed 'magic exited with -11' on the core and on a single-finger bank).
slant/wiring.py therefore takes the strap geometry from the layout
generator, and ``python -m slant.netlist ... --tank-wiring`` writes the
straps' resistance into the merged netlist. The bank's gates
then sit at OUTP__bank, the pair's terminals at OUTP__pair, and the tank
capacitor and every extracted capacitor stay at OUTP.

Each value is at the kit's high sheet and via resistance with the kit's
temperature coefficients and width narrowing, which costs the most swing.
A resistor in the merged netlist has one value for every corner, so the
typical and fast corners carry the high values too (signoff takes only a
number there, signoff/pending gives its words). At 27 C each side holds:

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Path
     - Resistance
     - Made of
   * - pin to the bank's junction
     - 0.82 ohm
     - the plate and 108 um of the 8 um met4 strap
   * - junction to the bank
     - 0.81 ohm
     - the met1 to met4 stack on the spine, and the spine as a line loaded
       along its 27 um
   * - junction to the pair
     - 0.38 ohm (OUTP), 0.37 ohm (OUTN)
     - the strap's last run, the band's cuts, and the stacked band and reach

From the pin, ``python -m slant.wiring`` gives 1.63 ohm to the bank and
1.20 ohm (OUTP) or 1.19 ohm (OUTN) to the pair at 27 C, the temperature of
tt, and 2.09 ohm and 1.59 or 1.58 ohm at 125 C, that of ss_hot. The same
command gave 2.16 and 1.78 ohm at 27 C with 5 um straps on the same core,
before they were widened.

The straps' inductance is in no bench, because signoff refuses an inductor
in an extracted netlist. The 8 um trunk of 108 um has about 0.081 nH. With
that inductor added to each side's trunk in series with the bank and the
pair, the tuning bench at tt, run by ngspice outside signoff on the
one-instance netlist, moved from 2.2322 GHz to 2.2177 GHz at VTUNE = 0 V and
from 2.6884 GHz to 2.6828 GHz at 1.2 V. Both still lie inside the tuning
rows. The same shift of 0.2 % at 1.2 V would take the 2.586 GHz of
tuning_high_lmodel to about 2.581 GHz.

Benches
-------

Every bench places the core and the spiral model with 20 fF on each output,
and runs at a 5 ps maximum step.

.. list-table::
   :header-rows: 1
   :widths: 14 44 42

   * - Bench
     - Stimulus
     - Prints
   * - osc
     - bias from the start, a 50 uA pulse into OUTP at 1 ns, 100 ns
     - core_ma, swing_vpp, imbalance_pct, f_ghz and iref_v over the last
       20 ns; f from 40 rising zero crossings after 80 ns; device_v and
       forward_v from 1 ns on, read by ``.venv/bin/python -m
       slant.measure.device_voltages`` (Device voltages, below)
   * - startup
     - supply up, IREF stepped from 0 to 100 uA at 1 ns, a fixed-seed
       2 uA rms random current into OUTP for the whole 400 ns
     - startup_ns, read by ``python3 -m slant.measure.startup`` from the
       differential output that the deck writes
   * - tuning
     - the osc run at VTUNE 0, 0.3, 0.6, 0.9 and 1.2 V
     - f_min_ghz and f_max_ghz, the least and greatest of the five
   * - pushing
     - the osc run at VDD + 50 mV and VDD - 50 mV
     - pushing_mhz_per_v, the magnitude of the frequency change over the
       0.1 V, and at the lower supply iref_v and the current source's
       headroom, read by ``.venv/bin/python -m slant.measure.headroom`` (Crossings)
   * - leeson
     - the bias point and an AC current between the pair's drain nodes,
       then the osc run
     - q_loaded, rp_ohm, ps_dbm, pn_1mhz_dbchz, fom_db and f_tank_ghz, read
       by ``.venv/bin/python -m slant.measure.leeson`` (Noise, below)
   * - spur
     - a tone of 1 mV at 10 MHz on VTUNE = 0.3 V, 900 ns
     - spur_dbc and each first sideband, read by ``.venv/bin/python -m
       slant.measure.spur`` from an FFT over eight tone periods (Noise)

slant/measure/startup.py finds the rising zero crossings of the differential
output, takes each period's peak-to-peak swing, and averages the last 20
periods. That settled swing counts only when it is at least 0.6 Vpp and the
two 10-period windows that make it agree within 2 %. startup_ns is then the
end of the first period that reaches 90 % of it, less the 1 ns of the IREF
step. Otherwise the run length, 400 ns, is printed, so a dead or still
growing oscillator fails the startup row without voiding the run.

The frequency read repeats. In tests/test_tuning_pushing_benches.py the
pushing bench with both halves at the same supply, run with the kick at
1.0, 1.37 and 1.71 ns, gave frequencies within 1.6 kHz of each other at tt,
and the pushing figure read over 80 periods from 60 ns lies within 0.1 % of
the one read over 40 periods from 80 ns (28.326 and 28.302 MHz/V at tt and
VTUNE = 0.6 V), in a run of those tests on the tree of the run below.

The coil-spread rows run the tuning bench with lscale set, which every
bench takes as a parameter of the spiral model. As a second calculation
the same test file runs the osc bench at lscale 1 and at each row's lscale,
at the VTUNE point where that row's figure falls. The capacitance does not
scale with lscale, so the frequency ratio should lie between 1 and one
over the square root of lscale. At VTUNE = 0 V and 0.92 it is 1.0391
against a bound of 1.0426. At 1.2 V and 1.08 it is 0.9621 against 0.9623,
0.02 % past the bound, and at 0.6 V and 0.92 it is 1.0477 against 1.0426.
The swing moves with the coil (2.692 against 2.605 Vpp at 1.2 V and 1.08,
2.058 against 2.132 Vpp at 0.6 V and 0.92), and the banks' large-signal
capacitance with it, so both cases stand in the test file as listed
misses.

Device voltages
---------------

signoff does not check the voltages across devices, so the osc bench prints
them for the rows device_v and forward_v. The kit's 1.8 V devices have valid
models for VDS and VGS from 0 to 1.95 V and VBS from +0.3 V to -1.95 V
(SkyWater SKY130 device details, 1.8V NMOS FET and 1.8V PMOS FET). The deck
writes the waveform of every node after its run, and the bench's post script
``.venv/bin/python -m slant.measure.device_voltages`` reads the deck that ran, with
every netlist it includes outside the kit. It walks the subcircuits down from
the deck's own instances to each kit transistor and varactor, and names each
terminal's net as ngspice does (xdut.outp__pair). From 1 ns on, device_v is
the greatest magnitude of the voltage between any two of a transistor's
drain, gate, source and body, or between a varactor's gate (c0) and well
(c1). forward_v is the greatest forward bias of a source or drain junction,
the body less the terminal for an nfet and the terminal less the body for a
pfet. A junction whose terminal is on its body's net counts at 0 V. Each
figure is printed with the device, the terminal pair, their nets and the
time at which it was found, and the waveform (about 20 MB) is removed once
read. A device added to the core is covered without an edit, and a net that
has no waveform, a netlist line that cannot be read or a missing waveform
fails the run.

The table gives the spec of ``signoff run signoff/vco.toml`` in the
two-core run of .ci/run that signoff/pending records under
slant:budget:ci_time. The pair's nets are its terminals behind the tank
straps.

.. list-table::
   :header-rows: 1
   :widths: 12 9 14 31 12 22

   * - Corner
     - VTUNE
     - device_v
     - Where
     - forward_v
     - Where
   * - tt
     - 0 V
     - 0.977 V
     - pair drain to source, at 6.2 ns
     - 0 V
     - sources on their bodies
   * - tt
     - 0.6 V
     - 1.067 V
     - pair drain to source, at 7.0 ns
     - 0 V
     - sources on their bodies
   * - tt
     - 1.2 V
     - 1.283 V
     - pair drain to gate, at 9.9 ns
     - 0.008 V
     - pair drain under VSS
   * - ss_hot
     - 0 V
     - 0.913 V
     - pair drain to source, at 8.8 ns
     - 0 V
     - sources on their bodies
   * - ss_hot
     - 0.6 V
     - 1.052 V
     - pair drain to source, at 5.0 ns
     - 0 V
     - sources on their bodies
   * - ss_hot
     - 1.2 V
     - 1.120 V
     - OUTP bank, gate to well, at 5.5 ns
     - 0 V
     - sources on their bodies
   * - ff_cold
     - 0 V
     - 1.073 V
     - pair drain to source, at 9.1 ns
     - 0 V
     - sources on their bodies
   * - ff_cold
     - 0.6 V
     - 1.101 V
     - pair drain to gate, at 9.0 ns
     - 0.030 V
     - pair drain under VSS
   * - ff_cold
     - 1.2 V
     - 1.452 V
     - pair drain to gate, at 11.9 ns
     - 0.035 V
     - pair drain under VSS
   * - ss_cold
     - 0 V
     - 1.085 V
     - pair drain to source, at 5.2 ns
     - 0 V
     - sources on their bodies
   * - ss_cold
     - 0.6 V
     - 1.196 V
     - pair drain to gate, at 6.1 ns
     - 0.013 V
     - pair drain under VSS
   * - ss_cold
     - 1.2 V
     - 1.382 V
     - pair drain to gate, at 9.2 ns
     - 0.019 V
     - pair drain under VSS

The worst device voltage is 1.452 V, 0.50 V under the row, between the
pair's drain and gate at ff_cold with VTUNE = 1.2 V. It falls in the growth
of the oscillation, 11.9 ns into the run, where the swing overshoots its
settled value by about 2 mV (that run's deck rerun by ngspice and read from
80 ns on). The worst forward bias is 0.035 V, 0.27 V under the row, on the pair's
drain at the same point, where the output dips 38 mV under VSS. Where the
outputs stay above VSS, the greatest forward bias is the 0 V of the sources
tied to their bodies.

tests/test_device_voltages.py holds the reader on a case of known voltages
in tests/cases/device_voltages (written by write_raw.py there): a drain
1 mV past 1.95 V and a drain 1 mV past 0.3 V of forward bias, the greater of
two devices named in either order, the sense of an nfet's and a pfet's
junction, a varactor between its gate and well, the 1 ns start, and a
missing waveform, a net with no waveform, garbled netlist lines and garbled
waveforms, which must fail. As a second calculation it runs the osc bench on
the one-instance core at tt and VTUNE = 1.2 V. Over the bench's window, the
pair's figure equals ngspice's own measure of the largest drain-to-gate
difference within 0.1 mV, and the bench's p_max and n_min taken on the
pair's nets within 1 mV. The mirror's diode and source equal VDD less the
bench's iref_v within 1 mV.

Simulation netlist
------------------

``signoff extract signoff/vco.toml slant_vco_core -D merged=`` writes
Magic's extraction, which holds 777 device instances and 19 wiring
capacitors. ``python -m slant.netlist`` merges the fingers of each device
into one instance with m equal to their count, and adds mult for the MOS
devices and MIM capacitors, whose kit models scale their mismatch by it and
by nothing else. The merged netlist holds 11 instances and keeps every
capacitor, and signoff reads it through the cell's ``extracted`` key. On
the first core one run of the osc bench (100 ns at a 5 ps step) took 2.2 s
to 3.0 s on one thread here, about 0.03 s per simulated ns. A
schematic-level core with its 340 varactor fingers as separate instances had not finished 100 ns of
simulated time after 12 minutes, when it was stopped.

The merge keeps Cs and Q of a bank to the six digits that ngspice prints,
and the drain current spread of
merged nfet fingers within 20 % of the repeated fingers'. cap_var_lvt
scales its mismatch by vm, but vm also scales the device, and signoff
refuses vm as a multiplier. With m, every finger of an instance shares one
mismatch draw. ``make merged`` therefore writes each bank as 7 instances,
four of m=39 and three of m=38 (``--bank-groups 7``, BANK_GROUPS in the
Makefile), so that each bank draws seven times. The bank's Cs spread is
then about sqrt(39) times the true one, which errs on the safe side
(Imbalance, below). A test holds Cs and Q of a 170-finger bank split into
5 and 10 groups to the merged bank within 0.5 % at VTUNE 0 and 1.2 V. The
split is the netlist of every bench, since a cell has one ``extracted``
netlist, and its 23 instances make each run longer. On the first core
signoff's osc deck of tt and sample 22, run by ngspice on the extraction
of commit 207c2aa with four forms side by side, one to a core, took 4.4,
11.4, 18.8 and 32.6 s with 1, 5, 10 and 17 groups per bank. ``make merged`` also writes the
one-instance form, build/merged/one/slant_vco_core.spice, which the own
imbalance check and the bench tests on the core read.

Figures
-------

From ``signoff run signoff/vco.toml`` on the tree that became commit
87f094a, with 7 groups per bank (extracted and merged core with its straps,
spiral model at the corner). Frequency and IREF pin are the osc bench's.

.. list-table::
   :header-rows: 1
   :widths: 12 9 13 13 13 13 13 14

   * - Corner
     - VTUNE
     - Core current
     - Swing
     - Frequency
     - IREF pin
     - Startup
     - Pushing
   * - tt
     - 0 V
     - 2.501 mA
     - 1.660 Vpp
     - 2.232 GHz
     - 0.571 V
     - 70.6 ns
     - 4.7 MHz/V
   * - tt
     - 0.6 V
     - 2.497 mA
     - 2.132 Vpp
     - 2.550 GHz
     - 0.571 V
     - 60.4 ns
     - 28.3 MHz/V
   * - tt
     - 1.2 V
     - 2.478 mA
     - 2.605 Vpp
     - 2.688 GHz
     - 0.571 V
     - 64.7 ns
     - 4.2 MHz/V
   * - ss_hot
     - 0 V
     - 2.466 mA
     - 1.053 Vpp
     - 2.254 GHz
     - 0.575 V
     - 77.4 ns
     - 8.4 MHz/V
   * - ss_hot
     - 0.6 V
     - 2.489 mA
     - 1.866 Vpp
     - 2.624 GHz
     - 0.575 V
     - 64.9 ns
     - 19.3 MHz/V
   * - ss_hot
     - 1.2 V
     - 2.487 mA
     - 2.065 Vpp
     - 2.673 GHz
     - 0.575 V
     - 68.8 ns
     - 2.9 MHz/V
   * - ff_cold
     - 0 V
     - 2.523 mA
     - 2.163 Vpp
     - 2.174 GHz
     - 0.611 V
     - 63.5 ns
     - 3.6 MHz/V
   * - ff_cold
     - 0.6 V
     - 2.516 mA
     - 2.369 Vpp
     - 2.436 GHz
     - 0.611 V
     - 59.9 ns
     - 29.4 MHz/V
   * - ff_cold
     - 1.2 V
     - 2.486 mA
     - 2.913 Vpp
     - 2.675 GHz
     - 0.611 V
     - 59.4 ns
     - 22.2 MHz/V
   * - ss_cold
     - 0 V
     - 2.392 mA
     - 1.981 Vpp
     - 2.319 GHz
     - 0.329 V
     - 74.5 ns
     - 5.7 MHz/V
   * - ss_cold
     - 0.6 V
     - 2.380 mA
     - 2.421 Vpp
     - 2.569 GHz
     - 0.329 V
     - 68.6 ns
     - 33.7 MHz/V
   * - ss_cold
     - 1.2 V
     - 2.363 mA
     - 2.796 Vpp
     - 2.684 GHz
     - 0.329 V
     - 72.1 ns
     - 2.7 MHz/V

Every binding row holds at every corner and VTUNE point, and the
imbalance row in signoff's mismatch run (Imbalance, below). The least
swing is 1.053 Vpp at ss_hot and VTUNE = 0 V, the longest startup 77.4 ns
at the same point, the largest core current 2.523 mA at ff_cold and
VTUNE = 0 V, and the largest pushing 33.7 MHz/V at ss_cold and VTUNE =
0.6 V, where the tuning gain is steepest. The tuning bench at tt gives
2.232, 2.397, 2.550, 2.646 and 2.688 GHz at VTUNE 0, 0.3, 0.6, 0.9 and
1.2 V, and the coil-spread rows 2.319 GHz (at most 2.35) and 2.586 GHz (at
least 2.55). The IREF pin is lowest at
ss_cold, 0.329 V in the osc bench and 0.279 V at the pushing bench's lower
supply.

Imbalance
---------

The imbalance row is judged by signoff on its 40 mismatch samples at tt,
at the osc bench's VTUNE of 0.6 V, on the split banks. In the run above,
with 7 groups per bank, it gave at most 1.355 % (sample 8), against the
2 % of the row. With the leads of slant_vco in every bench, ``signoff run
signoff/vco.toml`` on the tree that became commit 26fe16e gave 1.133 %
(sample 32).

``python -m slant.checks.imbalance`` (run by ``make check``) runs the osc
bench on the same 40 seeds at tt on the one-instance netlist with each bank
given vm in place of m, and with the 0.15 fF terminal capacitors of the
kit's model that vm leaves unscaled added for the other 269 fingers. vm
scales the mismatch as 270 fingers do, so this is the figure that the split
banks approach from above. It holds the row at VTUNE 0, 0.6 and 1.2 V,
since the row's own samples are taken at 0.6 V only and the imbalance is
largest where the varactor's curve is steepest. In the ``make check`` of the
run above it gave at most 0.599 % (sample 22) at 0 V, 0.318 % (sample 15) at
0.6 V and 0.207 % (sample 15) at 1.2 V, and with the leads in place, in the
``make check`` of the study below, 0.636 % (sample 22), 0.278 % (sample 28)
and 0.184 % (sample 2). A test holds the vm form of a
20-finger bank to repeated fingers in Cs, Q and Cs spread.

The study below runs signoff's samples with each bank in 1, 5, 7, 10 and 17
groups (``make imbalance-study``: ``signoff sim signoff/vco.toml osc
--corner tt --at vtune=0,0.6,1.2`` on each split), with the leads of
slant_vco in the osc bench, on commit 26fe16e with only documents changed,
which its table names as 26fe16e-dirty. The study before the leads, on the
tree that became commit 87f094a, gave 4.31 % and 10.24 % with one group and
1.355 % and 3.484 % with 7 at 0.6 V and 0 V.

- **One group** fails the row: 3.46 % at 0.6 V (sample 28) and 10.29 % at
  0 V. The wider banks carry a larger share of the tank's capacitance than
  those of the first core, which gave 2.82 % and 6.15 %.
- **The worst sample falls roughly as one over the square root of the group
  count**, with the scatter of a worst of 40. At 0.6 V, 3.46 % over
  sqrt(5), sqrt(7), sqrt(10) and sqrt(17) is 1.55, 1.31, 1.09 and 0.84 %,
  and the runs gave 1.79, 1.13, 0.87 and 0.88 %.
- **The rms** at 0 and 0.6 V falls faster than the expected rms, to 0.75 to
  0.89 of it, and at 1.2 V lies at 1.04 to 1.17 of it. With 40 samples the
  rms itself is uncertain by about 11 %.
- **The worst VTUNE point** is 0 V, and the least 1.2 V, in every split and
  in the vm check. tests/test_imbalance_study.py holds that the own check
  of each build agrees with the study on the worst point.
- **At VTUNE = 0 V**, where signoff takes no samples, the split banks
  overstate the imbalance: 3.50 % with 7 groups against 0.636 % from the vm
  check, which keeps the banks' true spread.

On the first core the count was chosen by the row and by the time of one
whole ``taskset -c 0,1 make test``:

.. list-table::
   :header-rows: 1
   :widths: 12 26 30 32

   * - Groups per bank
     - signoff's worst at 0.6 V
     - Whole ``make test`` on 2 cores
     - spec and faults of signoff/vco.toml
   * - 1
     - 2.82 % (sample 15), fails
     - 13 min 13 s
     - 228 s and 164 s
   * - 5
     - 1.506 % (sample 32)
     - 25 min 55 s
     - 693 s and 470 s
   * - 10
     - 0.867 % (sample 1)
     - 44 min 27 s
     - 1325 s and 934 s

All three runs were made on the tree that became commit 8d190b6, with
BANK_GROUPS at 10 and 5 in the Makefile and, in a clone, with ``make test
BANK_GROUPS=1``. The run with one group was made on cores 2 and 3 beside
the run with 10 groups on cores 0 and 1; the run with 5 groups ran alone.
The figures of the osc, startup, tuning and pushing benches without
mismatch are those of one instance per bank: the runs with 1 and 10 groups
agree within 0.61 % (the startup time at tt and VTUNE = 0.6 V) and
elsewhere closer.

The wider banks of the present core took signoff's worst at 0.6 V to
2.199 % (sample 32) with 5 groups, so the row failed. ``signoff sim
signoff/vco.toml osc --corner tt --samples 40`` on the same tree gave
1.925 % with 6 groups, 1.303 % with 7 and 1.283 % with 8, and the netlist
has 7 groups. ``taskset -c 0,1 bash .ci/run`` on a clean clone of commit
87f094a took 32 min 53 s in all, with 946 s for the spec of
signoff/vco.toml and 603 s for its faults, within the 45-minute budget. With
the assembly slant_vco, its check and signoff/vco_top.toml added, the same
command on a clean clone of commit a1f9ae0 took 37 min 43 s, with 975 s and
731 s. With the ring check, its two faults and the device voltages added, it
took 20 min 45 s on a clean clone of commit f9a53b7, with 542 s and 306 s,
on a machine of 8 cores of which it was given two. The earlier runs do not
record their machine, and the cause of the drop was not measured. With the
current source's headroom in the pushing bench it took 20 min 22 s on a
clean clone of commit 80893ab, with 510 s and 329 s, on the same machine.
With the leeson and spur benches it took 22 min 6 s on a clean clone of
commit 46835ec, with 592 s and 315 s, on the same machine. With the
isolation keys, their study and signoff/isolation.toml added,
``taskset -c 0,1 make test`` took 22 min 41 s on a clean clone of commit
1abdbd4 with an empty HOME, with 581 s and 320 s, on the same machine.
With the PMOS pair keys and the topology tests, the same command took
68 min 26 s on a clean clone of commit ce738ae, with 1971 s and 1103 s,
over the budget, on the machine of a later session. The merged netlists
and the benches are the same on both commits, and the topology tests take
5 s; one startup run (tt, VTUNE = 0.6 V) took 110 s there alone on one
core with one thread, so the rise is that machine's speed. On commit
8556e7f, with the same netlists and benches, the same command took
36 min 2 s on a clean clone with an empty HOME, with 1023 s and 545 s,
within the budget, on a machine of 8 cores of which it was given two.
With the isolation study's meshed wells, ``taskset -c 0,1 bash .ci/run``
(the same command with the apt step before it) took 42 min 32 s on a clean
clone of commit 874a4e5 with an empty HOME, with 1120 s and 584 s, within
the budget, on the same kind of machine. With the complementary core's configuration added,
the same command took 69 min 32 s on a clean clone of commit 3613928, with
1083 s and 632 s for this core's spec and faults, over the second release's
55 minutes (slant:budget:ci_time).

.. include:: imbalance_study.rst

.. figure:: imbalance_study.png

   Imbalance against mismatch draws per bank, rms and worst of signoff's 40
   samples at tt, with the own check's vm figure at 270 draws. Dotted: the
   expected rms.

Noise
-----

Two benches give the stretch rows phase_noise and spur. Neither gates the
sign-off.

The leeson bench (benches/leeson.sp) first takes the bias point and the
differential impedance between the pair's drain nodes for 1 A of AC current,
from 1.8 to 3.2 GHz in 1 MHz steps. That is the tank as the core loads it:
the coil model with its leads, both banks at the bias point's VTUNE, the
pair's capacitance and output conductance, the straps and the bench's 20 fF
per side. The impedance also holds the pair's transconductance. A
transistor with its gate on one output and its channel on the other draws
-gm v/4 of the differential current, so slant/measure/leeson.py adds the
sum of the pair's gm over 4, from the show table at the bias point, to the
admittance. Its conductance G and susceptance B at the osc run's frequency
f0 give the loaded Q, f0/(2G) dB/df, and the parallel resistance Rp = 1/G.
The osc run of the same deck gives the swing, and the signal power is
(swing/2)^2/(2 Rp). The phase noise at 1 MHz is the Leeson expression of
the thesis ("CMOS RF VCO Design with Substrate Noise Consideration",
section 4.2.3, equation 4.14), 10 log10(2 F k T/Ps (1 + (f0/(2 Q df))^2)),
with T at the corner's temperature. The 1/f^3 corner is not estimated and
is taken as 0. The figure of merit is -L + 20 log10(f0/df) - 10 log10(P/1 mW),
with P the supply power of the osc run, the reference branch included.

The deck states the noise factor, F = 1 + gamma with gamma = 2/3, and its
derivation. In the linear picture of the Leeson model the pair's average
negative conductance equals the tank's loss 1/Rp once the swing has
settled, so the two transistors' channel noise, 4 k T gamma gm/2 across the
tank, adds gamma times the tank's own 4 k T/Rp. gamma = 2/3 is the
channel-noise factor of a long-channel transistor in saturation. The pair's
0.15 um devices have more, and neither the current source's noise nor the
1/f^3 region is in the estimate, so the figure is a lower bound of the phase
noise. At 1 MHz the thesis measured its VCO1 33.5 dB and its VCO3 17.8 dB
above its own simulated figures (Tables 5.1 and 5.3), so the estimate ranks
corners and sizes, and does not predict a measurement.

From ``signoff sim signoff/vco.toml leeson -j 5`` on the working tree of
commit 46835ec, with 7 groups per bank, and the same figures in the
``signoff run signoff/vco.toml`` of its .ci/run. The phase_noise
row runs at the deck's VTUNE of 0.6 V, and the row phase_noise_band_ends of
signoff/vco.toml holds the same limit at 0 V and 1.2 V.

.. list-table::
   :header-rows: 1
   :widths: 10 8 11 11 8 10 11 16 15

   * - Corner
     - VTUNE
     - Frequency
     - Swing
     - Q
     - Rp
     - Signal power
     - Phase noise at 1 MHz
     - Figure of merit
   * - tt
     - 0 V
     - 2.232 GHz
     - 1.581 Vpp
     - 6.17
     - 341 ohm
     - -0.39 dBm
     - -123.1 dBc/Hz
     - 185.3 dB
   * - tt
     - 0.6 V
     - 2.570 GHz
     - 2.083 Vpp
     - 7.75
     - 507 ohm
     - 0.29 dBm
     - -124.5 dBc/Hz
     - 187.9 dB
   * - tt
     - 1.2 V
     - 2.675 GHz
     - 2.549 Vpp
     - 8.59
     - 578 ohm
     - 1.48 dBm
     - -126.2 dBc/Hz
     - 190.0 dB
   * - ss_hot
     - 0 V
     - 2.253 GHz
     - 0.990 Vpp
     - 4.54
     - 265 ohm
     - -3.35 dBm
     - -116.1 dBc/Hz
     - 178.7 dB
   * - ss_hot
     - 0.6 V
     - 2.634 GHz
     - 1.832 Vpp
     - 6.63
     - 449 ohm
     - -0.29 dBm
     - -121.1 dBc/Hz
     - 185.0 dB
   * - ss_hot
     - 1.2 V
     - 2.674 GHz
     - 2.009 Vpp
     - 6.83
     - 466 ohm
     - 0.34 dBm
     - -121.9 dBc/Hz
     - 185.9 dB
   * - ff_cold
     - 0 V
     - 2.168 GHz
     - 2.077 Vpp
     - 7.86
     - 419 ohm
     - 1.10 dBm
     - -128.0 dBc/Hz
     - 189.7 dB
   * - ff_cold
     - 0.6 V
     - 2.453 GHz
     - 2.190 Vpp
     - 7.83
     - 486 ohm
     - 0.91 dBm
     - -126.7 dBc/Hz
     - 189.5 dB
   * - ff_cold
     - 1.2 V
     - 2.631 GHz
     - 2.907 Vpp
     - 9.73
     - 652 ohm
     - 2.10 dBm
     - -129.2 dBc/Hz
     - 192.6 dB
   * - ss_cold
     - 0 V
     - 2.324 GHz
     - 1.910 Vpp
     - 7.22
     - 405 ohm
     - 0.52 dBm
     - -126.1 dBc/Hz
     - 189.1 dB
   * - ss_cold
     - 0.6 V
     - 2.587 GHz
     - 2.366 Vpp
     - 9.00
     - 593 ohm
     - 0.72 dBm
     - -127.3 dBc/Hz
     - 191.2 dB
   * - ss_cold
     - 1.2 V
     - 2.666 GHz
     - 2.737 Vpp
     - 9.48
     - 634 ohm
     - 1.70 dBm
     - -128.4 dBc/Hz
     - 192.6 dB

Every point meets the limit of -115 dBc/Hz. The worst is ss_hot at VTUNE
0 V, -116.1 dBc/Hz, where the banks at their greatest capacitance give the
lowest Q (4.54) and the swing is least (0.990 Vpp). The figure of merit at
tt and VTUNE 0.6 V is 187.9 dB. Outside the corners of signoff/vco.toml,
``make crossings`` on commit 7d1c5db runs the bench at every crossing and
finds the limit missed at two of them, both at VTUNE = 0 V: ff_hot
(ff, 125 C, 1.14 V, res and cap high) with -114.5 dBc/Hz at a Q of 3.94,
and ss_hot with the coil model at 0.92 times with -114.7 dBc/Hz
(Crossings, section Results). They stand as unmet in signoff/pending.

Two second calculations run in tests/test_leeson.py. At tt and VTUNE 0.6 V
on the netlist with each bank as one instance, the tank's transconductance
is also taken out inside ngspice, with a controlled current source across
each pair transistor at its gm that senses the gate at AC only. The Q from
the -3 dB bandwidth of that tank's impedance is 8.021 against 7.950 from
the script at the same frequency, 2.623 GHz, and the peak of its impedance
is 518.8 ohm against an Rp of 520.1 ohm (a run of those tests on the tree
of the run above). The one-instance netlist reads a Q a little above that
of the 7-group netlist, 7.75 at f0 in the table. The phase noise of the
signoff run at tt is also evaluated in the test from the printed Q,
Rp, swing, frequency and noise factor. A noise factor of 2 against 1 moves
the figure by 3.01 dB, as the expression gives.

The spur bench (benches/spur.sp) holds VTUNE at 0.3 V, in the steep part of
the tuning curve, with a tone of 1 mV at 10 MHz on it from 0 ns. VTUNE is
the well node of both banks. The differential output is resampled on a
uniform 5 ps grid, and slant/measure/spur.py takes the FFT of the 800 ns
from 100 ns to 900 ns, eight tone periods in 1.25 MHz bins, under a
four-term Blackman-Harris window. Each line's power is the sum of the bins
within three of its centre, which does not depend on where the carrier
falls between bins. The window's leakage from a bare carrier into a first
sideband's line is -89.3 dBc at worst of the carrier's places from 0 to 0.9
of a bin that tests/test_spur.py tries, and a sideband that does not stand
10 dB above that leakage or above the noise floor is not read.

From ``signoff sim signoff/vco.toml spur --corner tt --samples 0 -j 1``
(``make spur-spectrum``) on the same tree, the larger first sideband is the
upper one at -28.78 dBc, and the lower one is -28.94 dBc, against the row's
-40 dBc. The narrow-band FM sideband of the thesis (section 4.2.2.2,
equation 4.13) is K_VCO A_m/(2 f_m). The tuning bench read between VTUNE
0.25 and 0.35 V gives 714.6 MHz/V at tt, so the sideband is -28.94 dBc,
and the spur bench at 2 mV reads 6.04 dB above 1 mV. Both come from a run
of tests/test_spur.py on the tree of the run above, on the netlist with
each bank as one instance, where the spur bench reads the same -28.78 dBc.

The row is unmet, as the SLANT architecture expects (section Testbenches).
Its estimate of about -33 dBc took 428 to 453 MHz/V near 0.3 V. Since then
the band was widened for the coil model's spread (section Band), and the
gain at 0.3 V is 714.6 MHz/V. A sideband of -40 dBc needs at most
200 MHz/V, which the switched capacitor bank of the second release gives
by letting the varactors cover one step of the band.

.. figure:: spur_spectrum.png

   The spectrum of the spur bench at tt within 60 MHz of the carrier, each
   bin against the carrier's bin, drawn by ``make spur-spectrum``
   (``python -m slant.measure.spur --plot``) from the run above.

Faults
------

Two faults of signoff/vco.toml are planted by patches in tests/faults/ on a
copy of the project, whose schematics and merged netlist are then rebuilt.
Both were caught in the run above.

.. list-table::
   :header-rows: 1
   :widths: 26 34 40

   * - Fault
     - Patch
     - Caught by
   * - pair_width_cut
     - the pair's fingers cut from 5 um to 0.42 um, the least that the kit
       models
     - spec:startup, 400 ns at tt and VTUNE = 0 V; 11 of the 12 points do
       not start
   * - varactor_fingers_halved
     - both banks halved to 135 fingers
     - spec:tuning_low, 2.631 GHz at tt against at most 2.35 GHz

Open items
----------

The straps' inductance is in no bench. The
varactor gates carry Magic's licon.16 markers, as on the bank's test key,
and the own tap check stands in for them. The spur stretch row is unmet
(Noise). signoff/pending gives each of these with its reason.
