VCO
===

slant_vco is the whole oscillator: slant_vco_core (doc/vco_core.rst), the
3-turn octagonal spiral over its patterned poly shield (doc/inductor.rst)
above it, and the leads that join the coil's OUTP, OUTN and CT terminals to
the core's pins. The core is one instance of the cell slant_vco_core. The
coil, the shield and the leads are drawn in the top cell.

The layout is written by ``python -m slant.layout.vco build/gds`` and takes
its sizes from slant/keys.py. The schematic cells/slant_vco.spice is written
by ``slant/schematic/write.py``.

Ports
-----

Every pin is labelled in the top cell, on the core's own pin shape.

.. list-table::
   :header-rows: 1
   :widths: 12 12 76

   * - Port
     - Pin
     - Function
   * - VDD
     - met1
     - supply, 1.2 V nominal
   * - VSS
     - met1
     - ground; the core's rings and the shield
   * - VTUNE
     - met3
     - tuning voltage, 0 V to 1.2 V
   * - IREF
     - met3
     - 100 uA sunk from the mirror diode
   * - OUTP, OUTN
     - met4
     - tank nodes, on the top plates of the tank capacitors

CT is internal to slant_vco. It joins the coil's centre tap to the mirror's
output and the decoupling capacitor.

Note that the centre-tap strap runs over the IREF pin on met4, so IREF is
reached on met3 from the side, along the core's top edge.

Floorplan
---------

.. figure:: vco_floorplan.png

   slant_vco drawn from build/gds/slant_vco.gds by
   ``python -m slant.analysis.floorplan build/gds/slant_vco.gds doc/vco_floorplan.png``.

The core sits at the origin and the coil on the core's vertical axis above
it, with its leads facing down. The foot of the coil's leads lies 10 um
above the core's top edge, so the shield's edge keeps 15 um from the core
and the coil's outer turn 20 um. The coil's centre is at (0, 387.515) um. The
assembly measures 460.0 um, the shield's width, by 623.14 um from the core's
bottom edge to the shield's top edge, and covers 286,640 um2
(slant_vco.area_um2 of ``signoff run signoff/vco_top.toml``).

The OUTP lead carries on from the coil's terminal as one met5 sheet out to
the left over the OUTP tank capacitor, 61.0 um wide and 16.1 um high between
the coil's lead and the capacitor's top plate. It comes down onto the plate
through an array of 81 via4 cuts over the whole plate, so that the current
enters the core where the strap model of slant/wiring.py takes it up
(doc/vco_core.rst, Tank straps). The OUTN lead is its mirror image. The
centre tap carries on at 8 um on met3 under the gap between the two
sheets, steps up to met4 through 400 via3 cuts above the core and runs as an
8 um met4 strap down over the mirror onto the core's centre-tap junction.
One 2 um met1 strap, left of the OUTP sheet, joins the shield's bottom rim to
the core's outer ring, which is the shield's only way to VSS, so the shield
and the core's ring form no loop.

.. list-table::
   :header-rows: 1
   :widths: 16 34 16 34

   * - Lead
     - Path
     - Length (um)
     - Drawn as
   * - OUTP, OUTN
     - coil terminal to the tank plate's centre
     - 59.1
     - met5, 36 um down 8.1 um, 16.1 um across 35.9 um, 14.25 um down
       15.2 um; 81 via4
   * - CT
     - coil terminal to the centre-tap junction
     - 88.8
     - met3, 8 um for 4.0 um; 400 via3; met4, 8 um for 84.8 um

The lengths are those of the centre lines in the model, each bar taken from
the middle of the one before, and the coil's own 10 um leads are part of the
coil.

Lead model
----------

The leads are sections lp, ln and lt of the subcircuit slant_vco_coil in
cells/slant_spiral.spice, which ``python -m slant.inductor model cells``
writes from the assembly's plan (slant/layout/vco.py) beside the coil alone
(slant_spiral). slant_vco_coil has the ports p, n, ct and sub at the core's
pins, and every bench of signoff/vco.toml places it between OUTP, OUTN, CT
and VSS. The coil's own rows and checks keep the coil alone.

Each bar of a lead is a kit resistor of its layer at its drawn length and
width with the coil's skin factor of 1.6, so the res corner and the kit's
temperature coefficients apply, and each via array is the kit's via model
with its number of cuts. Each lead is one inductor, from the partial self
and mutual inductances of its bars, coupled to every section of the coil and
to the other leads in the same way as the coil's own sections
(doc/inductor.rst, Inductance). Each met5 sheet has the capacitance of met5
over field oxide (6.32 aF/um2 and 38.85 aF/um, the default extraction style
of the kit's Magic technology file) to sub, 9.95 fF per side (the header
of slant_vco_coil), and the 3 um of each sheet over the centre-tap strap
couple it to the centre-tap lead by 5.39 fF (the sum of its four capacitors
to ct and tct in slant_vco_coil). The
capacitance of the centre-tap lead itself is left out, since it lies in
parallel with the decoupling capacitor, and so is the sheets' extra
capacitance where they pass over the core's outer ring.

.. list-table::
   :header-rows: 1

   * - Lead
     - R at tt (ohm)
     - R at ss_hot (ohm)
     - L (nH)
   * - lp, ln (each)
     - 0.160
     - 0.255
     - 0.0221
   * - lt
     - 0.828
     - 1.284
     - 0.0630

The resistances are DC values from ngspice at each corner with the skin
factor included, and the inductances are the lead sections' own (doc/inductor_figures.rst,
written by ``python -m slant.inductor figures doc``). tests/test_inductor.py
holds the OUTP lead's resistance at tt within 0.5 % of the kit's sheet
resistance of 0.0275 ohm/sq on the width narrowed by 0.09 um, its
capacitance to sub against the hand figure above and its inductance within
3 % of the bars' self inductances and their filament mutuals by quadrature.

Together the OUTP and OUTN leads add 0.0465 nH in series, and their
horizontal bars run just below the coil's bottom turns against the current
there, which takes 0.0729 nH off the coil. The segment sum from pin to pin
is 3.934 nH against 3.960 nH at the coil's terminals, and the leads'
capacitance to sub lowers the self-resonance from 5.20 GHz to 5.14 GHz at
tt (doc/inductor_figures.rst).

Band and swing with the leads
-----------------------------

Every row of the specification holds with the leads in place, in
``signoff run signoff/vco.toml`` on the tree that became commit 26fe16e (the core's
merged extraction with slant_vco_coil between its pins). The tuning bench at
tt gives:

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - lscale
     - Lowest frequency at tt
     - Highest frequency at tt
   * - 0.92
     - 2.319 GHz (row: at most 2.35)
     - 2.793 GHz
   * - 1
     - 2.232 GHz (row: at most 2.35)
     - 2.675 GHz (row: at least 2.55)
   * - 1.08
     - 2.153 GHz
     - 2.569 GHz (row: at least 2.55)

Against the coil alone (doc/vco_core.rst, Band) the lower edge stays where
it was and the upper edge falls by 0.5 % to 0.7 %, where the varactors'
capacitance is least and the leads' share of the tank capacitance is
largest. tuning_high_lmodel keeps 0.7 % to its limit. The straps'
inductance is held by no bench (doc/vco_core.rst, Tank straps). With
0.0807 nH in series with each trunk, the tuning bench at tt with the leads
gave 2.5620 GHz at lscale = 1.08 against 2.5689 GHz without it, and 2.6670
against 2.6746 GHz at lscale = 1. These were ngspice runs outside signoff on
the one-instance netlist of the tree of commit cff05fc, so the straps'
inductance leaves 0.5 % to tuning_high_lmodel.

The tuning rows are held at tt only. At ss_hot the same bench gives 2.253
to 2.674 GHz at lscale = 1, 2.339 to 2.788 GHz at 0.92 and 2.177 to
2.572 GHz at 1.08 (``signoff sim signoff/vco.toml tuning --corner ss_hot
--samples 0`` on the same tree). The least swing of the run is 0.990 Vpp, at
ss_hot and VTUNE = 0 V, against at least 0.6 Vpp, and the swing at ss_hot is
1.832 Vpp at VTUNE = 0.6 V and 2.009 Vpp at 1.2 V.

Schematic
---------

cells/slant_vco.spice holds the core as an instance of slant_vco_core and the
coil as an instance of slant_vco_coil, whose subcircuit the writer copies
from the model file. The coil is shown as its lumped model because that is
the circuit every bench simulates, and because the drawn coil is plain metal
that joins OUTP, OUTN and CT, from which no extraction gives a coil.

Sign-off and own check
----------------------

signoff/vco_top.toml holds slant_vco alone, so that its open items cannot
hold the core open. It runs DRC on the whole assembly in the kit's KLayout
deck and in Magic's full rules, LVS, PEX and two rows: the assembly's area
(0.3 mm2 at most) and the swing row of the specification, which
benches/osc_top.sp measures at the assembly's own pins. In ``signoff run
signoff/vco_top.toml`` on commit 04c3e12, run by .ci/run, DRC finds nothing but the 540 licon.16 markers on
the varactor gates that the core carries alone (doc/vco_core.rst, Open
items), and the area row passes.

LVS and PEX cannot judge the coil. Magic extracts it as one met5 net, and
signoff refuses the schematic because the coil's model holds inductors,
which it counts as ideal elements. Through the ``extracted`` route, given
the merged core and the coil's model as the assembly's netlist (written by
``make merged``), it refuses the netlist because an inductor is no kit
device. With the coil's subcircuit left to the configuration's ``[spice]
include`` and only its instance in the extracted netlist, the route that
signoff's help names for inductors, it printed 'xcoil has 4 nodes, and
slant_vco_coil is not defined' (``signoff run --only pex`` on a copy of
signoff/vco_top.toml in build/, on the tree of commit cff05fc). Through
Magic's own extraction it finds OUTP and OUTN shorted.
A bench runs only on an extracted cell, so the swing row
gets no value either. These items stand in signoff/pending under 'tool:'
rows that quote what signoff printed, and the cell cannot be released while
they stand. The swing row of signoff/vco.toml runs the same bench on the
same circuit.

``python -m slant.checks.assembly build/gds/slant_vco.gds``, run by ``make
check``, stands in for LVS of the coil. On the top cell's own shapes it
requires OUTP, CT and OUTN to be joined through the coil without a closed
path, and OUTP and OUTN to be parted when any one segment of the coil's
centre line is cut across or any one met4 underpass is removed, so the
drawn metal is the one series path that the model assumes. Each cut takes
the whole cross-section of the metal at the segment's middle, 1 um long;
for the two segments of the coil's own leads, whose middles lie in the
outer turn's bottom side, the cut runs along that side and parts the lead
from the coil. With every
conductor under the inductor marker removed it extracts the whole assembly,
core included, with KLayout, and requires the core's seven pins on seven
nets, each top-level label on the core pin of its name, every top-level
conductor on a core pin's net, each terminal layer on its own pin's lead
only, the core clear of the coil and the shield on VSS alone with no hole
seen from above. Its tests, in tests/test_assembly_check.py, change a copy
of the assembly in one place each: an open turn (one via4 array of an
underpass removed), a shorted turn (a met5 bridge between two turns), crossed
leads, the shield joined to OUTP and a GDS without the inductor marker. The
check judges connectivity only. The coil's inductance, resistance and
capacitance are the model's, and nothing here measures the drawn coil with
a field solver.
