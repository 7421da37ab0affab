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
     - 8 fingers of 10 um by 1 um (80 um)
   * - current source
     - pfet_01v8_lvt
     - 160 fingers of 10 um by 1 um (1600 um), 4 rows with the diode in the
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
the whole core, and the core measures 128.1 um by 127.9 um over that ring
(16,443 um2 with the ring's implant, slant_vco_core.area_um2 of the run
below).

Each tank node runs on a 3 um met4 strap in the gap between the columns. The
strap meets the pair's drain bus through a via stack just outside the n-well
ring, the bank's gate spine through a via stack from met1, and the tank
capacitor's top plate. The bank wells are joined on a met3 rail under the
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
60 um pair was kept for start-up margin at that corner. With a 50 um by 1 um
mirror diode the IREF pin of the same deck sat at 0.250 V at ss, -40 C,
1.14 V, exactly on its goal, so the diode was widened to 80 um and the
source to 1600 um. The merged core then gives 0.293 V there (an osc run
outside signoff, at res and cap high).

The tank capacitors were trimmed on the extracted core. The extraction adds
about 77 fF of wiring from each tank node to VSS and 85 fF to VTUNE. With
22 um capacitors the osc bench, run outside signoff with the same deck and
models, gave 2.228 GHz at VTUNE = 0 V and 2.469 GHz at 1.2 V at tt. With
20 um it gives 2.309 GHz to 2.581 GHz (the run below), which leaves 41 MHz
below the 2.35 GHz of tuning_low and 31 MHz above the 2.55 GHz of
tuning_high. The tuning bench itself is not written yet.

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
merged nfet fingers within 20 % of the repeated fingers'. It does not keep
the banks' mismatch. cap_var_lvt scales its mismatch by vm, but vm also
scales the device, and signoff refuses vm as a multiplier. With m, every
finger of a bank shares one mismatch draw, so the bank's Cs spread is
about sqrt(170) times too large, and the imbalance figure below is
pessimistic.

Figures
-------

From ``signoff run signoff/vco.toml`` in ``make test`` (osc bench, extracted
and merged core, spiral model at the corner):

.. list-table::
   :header-rows: 1
   :widths: 14 10 15 15 16 15 15

   * - Corner
     - VTUNE
     - Core current
     - Swing
     - Frequency
     - IREF pin
     - Imbalance
   * - tt
     - 0 V
     - 2.097 mA
     - 1.839 Vpp
     - 2.309 GHz
     - 0.528 V
     - 0.02 %
   * - tt
     - 0.6 V
     - 2.091 mA
     - 2.142 Vpp
     - 2.507 GHz
     - 0.528 V
     - 0.05 %
   * - tt
     - 1.2 V
     - 2.085 mA
     - 2.363 Vpp
     - 2.581 GHz
     - 0.528 V
     - 0.06 %
   * - ss_hot
     - 0 V
     - 2.072 mA
     - 1.163 Vpp
     - 2.292 GHz
     - 0.525 V
     - 0.02 %
   * - ss_hot
     - 0.6 V
     - 2.086 mA
     - 1.698 Vpp
     - 2.510 GHz
     - 0.525 V
     - 0.05 %
   * - ss_hot
     - 1.2 V
     - 2.086 mA
     - 1.762 Vpp
     - 2.526 GHz
     - 0.525 V
     - 0.05 %
   * - ff_cold
     - 0 V
     - 2.104 mA
     - 2.315 Vpp
     - 2.289 GHz
     - 0.574 V
     - 0.02 %
   * - ff_cold
     - 0.6 V
     - 2.098 mA
     - 2.465 Vpp
     - 2.469 GHz
     - 0.574 V
     - 0.05 %
   * - ff_cold
     - 1.2 V
     - 2.089 mA
     - 2.708 Vpp
     - 2.630 GHz
     - 0.574 V
     - 0.06 %

The core_current row (at most 3 mA) and the swing row (at least 0.6 Vpp)
hold at every corner and VTUNE point. The imbalance in the table is that of
the nominal runs. signoff's 40 mismatch samples at tt give an imbalance of up
to 3.88 % (sample 25), on the merged banks described above.

``python -m slant.checks.imbalance`` (run by ``make check``) runs the osc
bench on the same 40 seeds at tt with each bank given vm in place of m, and
with the 0.15 fF terminal capacitors of the kit's model that vm leaves
unscaled added for the other 169 fingers. It gives at most 0.34 % (sample
25), against the 2 % of the imbalance row. A test holds that form of a
20-finger bank to repeated fingers in Cs, Q and Cs spread.

Open items
----------

The startup, tuning and pushing benches are not written, and their rows are
open. The tank wiring resistance is not in any simulation, because the
extraction keeps capacitors only. The varactor gates carry Magic's licon.16
markers, as on the bank's test key, and the own tap check stands in for
them. signoff/pending gives each of these with its reason.
