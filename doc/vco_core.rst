VCO core
========

slant_vco_core is the signed-off block of the VCO. The cross-coupled
nfet_01v8_lvt pair sits in a p-well isolated by deep n-well, and its drains
are the tank nodes OUTP and OUTN. Each tank node carries a bank of
cap_var_lvt fingers, with the gates on the node and the n-well on VTUNE, and
a MIM capacitor to VSS that sets the band. A pfet_01v8_lvt current source
mirrors IREF 20:1 and feeds the spiral's centre tap CT from VDD, and a second
MIM capacitor decouples CT to VSS. The spiral is not part of the core. In
every testbench its lumped model (doc/inductor.rst) is placed between OUTP,
OUTN, CT and VSS.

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
     - 170 fingers of 2 um by 0.25 um per side, 10 rows
   * - mirror diode
     - pfet_01v8_lvt
     - 8 fingers of 15 um by 1 um (120 um)
   * - current source
     - pfet_01v8_lvt
     - 160 fingers of 15 um by 1 um (2400 um), 4 rows with the diode in the
       middle of each
   * - tank capacitors
     - cap_mim_m3_1
     - 20 um by 20 um per side
   * - decoupling capacitor
     - cap_mim_m3_1
     - 40 um by 40 um

Floorplan
---------

The centre column holds the pair in its deep n-well at the bottom, the
decoupling capacitor above it and the mirror at the top. The left column
holds the OUTP bank in its p+ ring and the OUTP tank capacitor, and the
right column the same for OUTN, mirrored. A p+ guard ring at VSS encloses
the whole core, and the core measures 132.1 um by 147.9 um over that ring
(19,602 um2 with the ring's implant, slant_vco_core.area_um2 of the run
below).

Each tank node runs on a 5 um met4 strap in the gap between the columns,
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

The pair and the current were sized at ss_hot with VTUNE = 0 V, where the
spiral model has its lowest Q (7.08 at 2.45 GHz) and the banks have theirs.
A schematic-level core on the spiral model, run before the layout in a deck
outside the repository, gave a differential swing of 1.09 Vpp with a 40 um
pair, 1.13 Vpp with 48 um and 1.17 Vpp with 60 um at about 2.05 mA. The
60 um pair was kept for start-up margin at that corner.

The IREF pin sits lowest at ss, -40 C and the pushing bench's lower supply
of 1.09 V. One pfet_01v8_lvt diode of L = 1 um at 100 uA, simulated alone at
that point outside signoff, put the pin at 0.243 V with 80 um, 0.263 V with
100 um, 0.279 V with 120 um and 0.301 V with 160 um. The diode is 120 um
and the source 2400 um, and the merged core gives 0.279 V there (the
iref_pin_low_supply row of the run below). The wider mirror adds gate
capacitance that IREF must charge at power-up, and the startup row, which
counts from the IREF step, holds with 135 ns to spare.

The tank capacitors were trimmed on the extracted core. The extraction adds
about 77 fF of wiring from each tank node to VSS and 85 fF to VTUNE. With
22 um capacitors the osc bench, run outside signoff with the same deck and
models, gave 2.228 GHz at VTUNE = 0 V and 2.469 GHz at 1.2 V at tt. With
20 um the tuning bench gives 2.296 GHz to 2.571 GHz (the run below), which
leaves 54 MHz below the 2.35 GHz of tuning_low and 21 MHz above the
2.55 GHz of tuning_high.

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
typical and fast corners carry the high values too. At 27 C each side
holds:

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Path
     - Resistance
     - Made of
   * - pin to the bank's junction
     - 1.38 ohm
     - the plate and 111 um of the 5 um met4 strap
   * - junction to the bank
     - 0.82 ohm
     - the met1 to met4 stack on the spine, and the spine as a line loaded
       along its 27 um
   * - junction to the pair
     - 0.42 ohm (OUTP), 0.40 ohm (OUTN)
     - the strap's last run, the band's cuts, and the stacked band and reach

The straps' inductance is in no bench, because signoff refuses an inductor
in an extracted netlist. A 5 um strip of 111 um has about 0.092 nH. With
that inductor added to each side's strap in series with the bank and the
pair, the tuning bench at tt, run outside signoff, moved from 2.2962 GHz to
2.2875 GHz at VTUNE = 0 V and from 2.5710 GHz to 2.5694 GHz at 1.2 V. Both
still lie inside the tuning rows.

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
       20 ns; f from 40 rising zero crossings after 80 ns
   * - startup
     - supply up, IREF stepped from 0 to 100 uA at 1 ns, a fixed-seed
       2 uA rms random current into OUTP for the whole 400 ns
     - startup_ns, read by ``python3 -m slant.startup`` from the
       differential output that the deck writes
   * - tuning
     - the osc run at VTUNE 0, 0.3, 0.6, 0.9 and 1.2 V
     - f_min_ghz and f_max_ghz, the least and greatest of the five
   * - pushing
     - the osc run at VDD + 50 mV and VDD - 50 mV
     - pushing_mhz_per_v, the magnitude of the frequency change over the
       0.1 V, and iref_v at the lower supply

slant/startup.py finds the rising zero crossings of the differential
output, takes each period's peak-to-peak swing, and averages the last 20
periods. That settled swing counts only when it is at least 0.6 Vpp and the
two 10-period windows that make it agree within 2 %. startup_ns is then the
end of the first period that reaches 90 % of it, less the 1 ns of the IREF
step. Otherwise the run length, 400 ns, is printed, so a dead or still
growing oscillator fails the startup row without voiding the run.

The frequency read repeats. In tests/test_tuning_pushing_benches.py the
pushing bench with both halves at the same supply, run with the kick at
1.0, 1.37 and 1.71 ns, gave frequencies within 1.5 kHz of each other at tt,
and the pushing figure read over 80 periods from 60 ns equals the one read
over 40 periods from 80 ns to five digits (17.011 MHz/V at tt and
VTUNE = 0.6 V).

Simulation netlist
------------------

``signoff extract signoff/vco.toml slant_vco_core -D merged=`` writes
Magic's extraction, which holds 545 device instances and 19 wiring
capacitors. ``python -m slant.netlist`` merges the fingers of each device
into one instance with m equal to their count, and adds mult for the MOS
devices and MIM capacitors, whose kit models scale their mismatch by it and
by nothing else. The merged netlist holds 11 instances and keeps every
capacitor, and signoff reads it through the cell's ``extracted`` key. One
run of the osc bench (100 ns at a 5 ps step) takes 2.2 s to 3.0 s on one
thread here, about 0.03 s per simulated ns. A schematic-level core with its
340 varactor fingers as separate instances had not finished 100 ns of
simulated time after 12 minutes, when it was stopped.

The merge keeps Cs and Q of a bank to the six digits that ngspice prints,
and the drain current spread of
merged nfet fingers within 20 % of the repeated fingers'. cap_var_lvt
scales its mismatch by vm, but vm also scales the device, and signoff
refuses vm as a multiplier. With m, every finger of an instance shares one
mismatch draw. ``make merged`` therefore writes each bank as 5 instances of
m=34 (``--bank-groups 5``, BANK_GROUPS in the Makefile), so that each bank
draws five times. The bank's Cs spread is then about sqrt(34) times the
true one, which errs on the safe side (Imbalance, below). A test holds Cs
and Q of a 170-finger bank split this way to the merged bank within 0.5 %
at VTUNE 0 and 1.2 V. The split is the netlist of every bench, since a
cell has one ``extracted`` netlist, and its 19 instances make a run about
2.6 times as long. signoff's osc deck of tt and sample 22, run by
ngspice on the extraction of commit 207c2aa with the four forms side by
side, one to a core, took 4.4, 11.4, 18.8 and 32.6 s with 1, 5, 10 and 17
groups per bank. ``make merged`` also writes the
one-instance form, build/merged/one/slant_vco_core.spice, which the own
imbalance check and the bench tests on the core read.

Figures
-------

From ``signoff run signoff/vco.toml`` within one ``taskset -c 0,1 make
test`` on the tree that became commit 8d190b6, with 5 groups per bank
(extracted and merged core with its straps, spiral model at the corner). Frequency and IREF pin are the osc bench's.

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
     - 2.108 mA
     - 1.683 Vpp
     - 2.296 GHz
     - 0.571 V
     - 58.8 ns
     - 1.5 MHz/V
   * - tt
     - 0.6 V
     - 2.103 mA
     - 2.080 Vpp
     - 2.502 GHz
     - 0.571 V
     - 52.9 ns
     - 17.0 MHz/V
   * - tt
     - 1.2 V
     - 2.097 mA
     - 2.318 Vpp
     - 2.571 GHz
     - 0.571 V
     - 55.1 ns
     - 1.7 MHz/V
   * - ss_hot
     - 0 V
     - 2.079 mA
     - 1.045 Vpp
     - 2.274 GHz
     - 0.575 V
     - 64.8 ns
     - 6.4 MHz/V
   * - ss_hot
     - 0.6 V
     - 2.097 mA
     - 1.646 Vpp
     - 2.499 GHz
     - 0.575 V
     - 58.4 ns
     - 7.8 MHz/V
   * - ss_hot
     - 1.2 V
     - 2.097 mA
     - 1.709 Vpp
     - 2.515 GHz
     - 0.575 V
     - 59.5 ns
     - 1.7 MHz/V
   * - ff_cold
     - 0 V
     - 2.123 mA
     - 2.175 Vpp
     - 2.281 GHz
     - 0.611 V
     - 52.7 ns
     - 3.6 MHz/V
   * - ff_cold
     - 0.6 V
     - 2.112 mA
     - 2.381 Vpp
     - 2.465 GHz
     - 0.611 V
     - 50.6 ns
     - 18.4 MHz/V
   * - ff_cold
     - 1.2 V
     - 2.102 mA
     - 2.698 Vpp
     - 2.621 GHz
     - 0.611 V
     - 50.8 ns
     - 6.8 MHz/V
   * - ss_cold
     - 0 V
     - 2.019 mA
     - 1.971 Vpp
     - 2.320 GHz
     - 0.329 V
     - 58.2 ns
     - 5.2 MHz/V
   * - ss_cold
     - 0.6 V
     - 2.010 mA
     - 2.306 Vpp
     - 2.478 GHz
     - 0.329 V
     - 58.6 ns
     - 18.4 MHz/V
   * - ss_cold
     - 1.2 V
     - 2.004 mA
     - 2.462 Vpp
     - 2.525 GHz
     - 0.329 V
     - 60.5 ns
     - 1.5 MHz/V

Every binding row holds at every corner and VTUNE point, and the
imbalance row in signoff's mismatch run (Imbalance, below). The least swing is 1.045 Vpp at ss_hot and VTUNE = 0 V, the longest
startup 64.8 ns at the same point, the largest core current 2.123 mA at
ff_cold and VTUNE = 0 V, and the largest pushing 18.4 MHz/V at ff_cold and
VTUNE = 0.6 V. The tuning bench at tt gives 2.296, 2.404, 2.502, 2.559 and
2.571 GHz at VTUNE 0, 0.3, 0.6, 0.9 and 1.2 V. The IREF pin is lowest at
ss_cold, 0.329 V in the osc bench and 0.279 V at the pushing bench's lower
supply.

Imbalance
---------

The imbalance row is judged by signoff on its 40 mismatch samples at tt,
at the osc bench's VTUNE of 0.6 V, on the split banks. In the run above,
with 5 groups per bank, it gave at most 1.506 % (sample 32), against the
2 % of the row.

``python -m slant.checks.imbalance`` (run by ``make check``) runs the osc
bench on the same 40 seeds at tt on the one-instance netlist with each bank
given vm in place of m, and with the 0.15 fF terminal capacitors of the
kit's model that vm leaves unscaled added for the other 169 fingers. vm
scales the mismatch as 170 fingers do, so this is the figure that the split
banks approach from above. It holds the row at VTUNE 0, 0.6 and 1.2 V,
since the row's own samples are taken at 0.6 V only and the imbalance is
largest where the varactor's curve is steepest. In the same ``make test``
it gave at most 0.439 % (sample 22) at 0 V, 0.276 % (sample 15) at 0.6 V
and 0.176 % (sample 15) at 1.2 V. A test holds the vm form of a 20-finger
bank to repeated fingers in Cs, Q and Cs spread.

The study below runs signoff's samples with each bank in 1, 5, 10 and 17
groups (``make imbalance-study``: ``signoff sim signoff/vco.toml osc
--corner tt --at vtune=0,0.6,1.2`` on each split). It was run on commit
207c2aa with this change's slant/netlist.py not yet committed, which its
table names as 207c2aa-dirty; the core's extraction is that of 207c2aa,
whose layout this change leaves as it is.

- **One group**, the merged netlist of the earlier runs, fails the row:
  2.82 % at 0.6 V (sample 15, 9 samples over 2 %) and 6.15 % at 0 V.
- **The worst sample falls roughly as one over the square root of the group
  count.** At 0.6 V, 2.82 % over sqrt(5), sqrt(10) and sqrt(17) is 1.26,
  0.89 and 0.68 %, and the runs gave 1.51, 0.87 and 0.60 %.
- **The rms** at 0 and 0.6 V falls faster than the expected rms, to 0.72 to
  0.88 of it, and at 1.2 V lies at 1.0 to 1.19 of it. With 40 samples the
  rms itself is uncertain by about 11 %.
- **The worst VTUNE point** is 0 V, and the least 1.2 V, in every split and
  in the vm check. tests/test_imbalance_study.py holds that the own check
  of each build agrees with the study on the worst point.
- **At VTUNE = 0 V**, where signoff takes no samples, the split banks
  overstate the imbalance: 3.16 % with 5 groups and 2.22 % with 10, against
  0.439 % from the vm check, which keeps the banks' true spread.

The count was chosen by the row and by the time of one whole ``taskset -c
0,1 make test``:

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
the run with 10 groups on cores 0 and 1; the run with 5 groups ran alone. Ten
groups fit the 45-minute budget by 33 s, which leaves no room for the
leeson, spur and crossing benches still to be written, so the netlist has 5
groups. The figures of the osc, startup, tuning and pushing benches without
mismatch are those of one instance per bank: the runs with 1 and 10 groups
agree within 0.61 % (the startup time at tt and VTUNE = 0.6 V) and
elsewhere closer.

.. include:: imbalance_study.rst

.. figure:: imbalance_study.png

   Imbalance against mismatch draws per bank, rms and worst of signoff's 40
   samples at tt, with the own check's vm figure at 170 draws. Dotted: the
   expected rms.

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
     - spec:startup, 400 ns at tt and VTUNE = 0 V; 10 of the 12 points do
       not start, while ff_cold still starts at VTUNE 0 and 1.2 V
   * - varactor_fingers_halved
     - both banks halved to 85 fingers
     - spec:tuning_low, 2.543 GHz at tt against at most 2.35 GHz

Open items
----------

The straps' inductance is in no bench. The
varactor gates carry Magic's licon.16 markers, as on the bank's test key,
and the own tap check stands in for them. signoff/pending gives each of
these with its reason.
