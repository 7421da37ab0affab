Isolation
=========

Every block of slant_vco_core sits inside a guard ring, and the
cross-coupled pair sits in a p-well isolated by deep n-well. Substrate
current injected by the pair's drains, and noise that reaches the substrate
from elsewhere on the die, is collected by the rings before it reaches the
tank. Magic's extraction treats a tap ring as a plain wire and signoff
carries R and C only, so a ring that is missing, broken or on the wrong net
changes no figure that signoff measures. The ring check
(``python -m slant.checks.rings``) holds these structures on the layout
instead.

Guard rings
-----------

``slant.layout.guard_ring.guard_ring`` draws a closed ring of tap around a
clear box. Top and bottom run the full outer width and the left and right
sides fill between them. Each side carries:

* the tap, 0.5 um wide by default and at least 0.29 um (slant.ring.1);
* its implant, psdm for a p+ ring and nsdm for an n+ ring, over the tap by
  psd.5b or nsd.5b (0.125 um) on both edges;
* for an n+ ring, an n-well frame over the tap by at least difftap.10
  (0.18 um) on both edges, and at least nwell.1 (0.84 um) wide;
* licon and mcon at their least pitch along the whole side, kept clear of
  the corners, under li and met1 frames as wide as the tap.

A p+ ring is tied to VSS and an n+ ring to VDD. The net's label sits on the
left side's met1.

The core holds six rings, and slant_vco places the core at its origin and
adds none.

.. list-table::
   :header-rows: 1
   :widths: 16 12 72

   * - Ring
     - Tap
     - Surrounds
   * - outer
     - p+, VSS
     - the whole core, 5 um clear of its blocks, with room for the VSS and VDD bridges
   * - bank_outp, bank_outn
     - p+, VSS
     - each varactor bank and its n-well, 1 um clear; met1 bridges join them to the outer ring
   * - mirror
     - n+, VDD
     - the PMOS current mirror and the n-well under it, 0.5 um clear
   * - pwell_tap
     - p+, VSS
     - the pair inside the deep n-well, 1 um clear; a met2 bridge joins it to the outer ring
   * - dnw_ntap
     - n+, VDD
     - the p-well tap ring, down the middle of the n-well ring over the deep n-well's edge

Deep n-well
-----------

``slant.layout.dnw.dnw_nmos`` builds the isolated p-well outwards from the
devices:

1. The p+ tap ring (pwell_tap) lies 1 um outside the devices.
2. The deep n-well reaches dnw_margin (1.16 um in the core) beyond that
   ring. The margin must be at least nwell.6 plus difftap.11, 1.16 um
   (slant.dnw.2), so that the n-well ring clears the p+ tap.
3. The n-well ring starts nwell.6 (1.03 um) inside the deep n-well's edge
   and is ring_width wide (1.43 um in the core). The width must be at least
   nwell.5a plus nwell.6, 1.43 um (slant.dnw.1), so that the ring reaches
   0.4 um beyond the edge.
4. The n+ tap ring (dnw_ntap) runs down the middle of the n-well ring.

``pair_in_dnw`` places the pair in such a block and carries its source bus
on met2 out to both sides of the p-well tap ring, landing on it through a
via1 column. The tap ring must therefore hold a via1 cut with its met1
enclosure on both sides, via.1a plus twice via.5a, 0.32 um (slant.dnw.3).
A narrower tap width is refused with that rule's name.

The deep n-well is tied to VDD through the n-well ring and the n+ tap, and
the p-well to VSS through the p+ tap ring. Both ties are made in metal, not
through the substrate, so the pair's body is VSS even though the p-well is
isolated. The two nets are arguments of ``dnw_nmos`` (dnw_net and
pwell_net), which the isolation keys use to bring the deep n-well and the
p-well out on ports of their own.

The kit's names for the overlaps differ between decks. Magic's full rules
report both the outside and the inside overlap under 'nwell.5a, 7', and the
KLayout deck calls the inside overlap nwell.6. This project follows the
periphery rules' table, nwell.5a outside and nwell.6 inside, and keeps
nwell.7 for the 4.5 um spacing of any other n-well to the deep n-well.

The ring check
--------------

The check reads each ring's boxes, kind, net and block from the plan that
the generator returns for the cell (by the cell's name), not from the GDS.
It then judges the flattened layout against that plan. It runs in
``make check`` on every test key that holds a ring, on slant_vco_core and
on slant_vco.

For every ring and each of its four sides, the check requires:

.. list-table::
   :header-rows: 1
   :widths: 36 18 46

   * - What
     - Rule
     - Held as
   * - tap closed round the hole
     -
     - every side box wholly covered by tap, and the tap in the frame is one piece with one hole
   * - implant over the tap
     - psd.5b, nsd.5b
     - at least 0.125 um on the inner and the outer edge of each side
   * - n-well over an n+ tap
     - difftap.10
     - at least 0.18 um on both edges of each side
   * - p+ tap not in n-well
     -
     - no n-well over any side of a p+ ring
   * - contacts all round
     - slant.ring.2
     - li and met1 along the whole side, at least one licon and one mcon on it, and no stretch of more than
       1 um without a licon or without an mcon
   * - met1 on its own net
     -
     - every side's met1 on one net that carries the ring's label (VSS or VDD) and no other
   * - block inside
     -
     - no diffusion, poly, n-well, deep n-well or capm that enters the hole reaches past it (an n+ ring's own
       n-well, and the deep n-well under the p-well block's rings, excepted)

slant.ring.2 is the project's own bound. The generator draws the cuts at
their least pitch, which leaves stretches of 0.17 to 0.31 um on every key and the core, so a longer
stretch means that cuts were lost.

Where the plan holds a deep n-well block, the check also requires:

.. list-table::
   :header-rows: 1
   :widths: 36 18 46

   * - What
     - Rule
     - Held as
   * - the pair in the p-well
     -
     - every nfet gate of the pair inside the deep n-well and outside any n-well, and as many of them as the
       generator placed (26 in the core)
   * - n-well beyond the deep n-well's edge
     - nwell.5a
     - at least 0.4 um on each side
   * - n-well inside the deep n-well's edge
     - nwell.6
     - at least 1.03 um on each side
   * - p-well tap to the n-well ring
     - difftap.11
     - at least 0.13 um on each side
   * - other n-wells
     - nwell.7
     - at least 4.5 um from the deep n-well
   * - wells tied
     -
     - the n+ tap within the n-well ring and on VDD, the p+ tap ring within the p-well and on VSS
   * - nothing else inside
     -
     - no n-well in the p-well, no gate other than the pair's, no capm and no p+ diffusion over the deep n-well

Each enclosure and spacing is measured on the 5 nm grid up to 3 um (50 um
for nwell.7). An n-well that stops short of the deep n-well's edge reads
as a negative overlap. A check that cannot read its layout, or a cell that
no generator of the project draws, is an error and fails ``make check``.

The tables below were written by ``make rings-table``, which runs the check
on build/gds/slant_vco_core.gds and build/gds/slant_vco.gds, with the code
of commit 7217624 (the layouts have not changed since 4ae2ad2). The
assembly's figures equal the core's, since it places the core unchanged.

.. include:: isolation_rings.rst

Faults
------

Two faults of signoff/vco.toml damage a copy of the built core and must fail
the ring check, which is their command:

.. list-table::
   :header-rows: 1
   :widths: 22 40 38

   * - Fault
     - Planted by
     - The check prints
   * - guard_ring_deleted
     - tests/faults/guard_ring_deleted.py, which removes the tap, implant, contacts, li and met1 of the
       outer p+ ring
     - ring outer (p+, VSS) is missing
   * - dnw_deleted
     - tests/faults/dnw_deleted.py, which removes the deep n-well layer
     - no deep n-well (64/18) at the pair's block

The unit tests (tests/test_rings.py) run the check on copies of the core
with a gap cut across one side of a ring, one side without contacts, an
implant pulled back, a ring relabelled or shorted to another net, the pair
moved half out of the deep n-well, the n-well ring 0.1 um short of the deep
n-well's edge, a layout without tap, a block that reaches outside its ring
and another device in the deep n-well. Each overlap is tried at its limit
and 5 nm past it.

Test keys
---------

Two keys of signoff/primitives.toml hold the isolation structures alone,
each inside the outer p+ ring that every key has.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Key
     - Holds
   * - slant_ring_n_tk
     - the smallest pair in its own p+ ring at VSS, an n+ ring in n-well at VDD 1 um outside that, and the
       outer ring; the inner p+ ring is bridged to the outer ring on met2
   * - slant_dnw_tk
     - the smallest pair in deep n-well with dnw_margin 2.0 um, ring_width 2.0 um and a p-well tap ring of
       0.32 um, the least that slant.dnw.3 allows

Isolation study
---------------

The isolation study measures how much each structure keeps substrate noise
away from a receiver, as S21 from a source window on the substrate to the
receiver. It repeats the two test keys of the thesis ("CMOS RF VCO Design
with Substrate Noise Consideration", Chapter 3, sections 3.1 and 3.2) with
the project's primitives, and adds a key with a p+ guard ring, which the
thesis does not measure. The figures are the study's, and no row of the
specification depends on them.

Keys
~~~~

Each key has a 20 um x 20 um p+ source window on the substrate and a
20 um x 20 um receiver window 50 um away, edge to edge, inside the outer p+
ring at VSS that every key has. The source window lies under the kit's
substrate cut (81/53), which reaches 1 um beyond it, so that Magic gives the
window a substrate node of its own and does not join it to the ring. The
outer ring lies 25 um outside the cut, half the spacing of the windows, so
that it does not take the source's current next to the window.

.. list-table::
   :header-rows: 1
   :widths: 18 42 14 26

   * - Key
     - Receiver
     - Ports
     - Stands for
   * - slant_iso_nwell_tk
     - an n+ window in an n-well 0.18 um larger on each side (difftap.10); the
       port is the well
     - SRC, RCV, VSS
     - the varactor banks, whose wells are on VTUNE
   * - slant_iso_dnw_tk
     - a p+ window in the p-well of a ``dnw_nmos`` block at the sizes of
       slant_dnw_tk; the p-well tap ring is on RCV and the n-well ring on DNW
     - SRC, RCV, DNW, VSS
     - the cross-coupled pair
   * - slant_iso_ring_tk
     - the n-well receiver inside a p+ guard ring at VSS of the default
       width (0.5 um), 1 um outside the well and bridged to the outer ring
       on met2
     - SRC, RCV, VSS
     - a block that a user rings with the primitive

.. figure:: isolation_keys.png

   The three keys, drawn from their GDS by ``make isolation``.

The keys are signed off in signoff/isolation.toml, apart from the other
test keys, so that a key without a device cannot hold them open. They keep
parasitics "c", and they pass DRC and PEX. signoff's LVS matches an analog
cell only through a device and prints 'the schematic holds no device', so
LVS of each key is a 'tool:' row of signoff/pending, and the own check
``python -m slant.checks.isolation`` (run by ``make check``) stands in.

The check extracts the key's nets with KLayout, taking the wells and the
substrate as conductors. p+ tap joins what it lies on: the substrate, the
island under the substrate cut, or the p-well inside a deep n-well. n+ tap
joins its n-well, and an n-well joins the deep n-well under it. The source
window must then lie on a net labelled SRC alone; the receiver window and
its well on RCV; the deep n-well and its n-well ring on DNW; every p+ ring on
the substrate, and the substrate itself, on VSS. No two of these labels may
share a net. The check's tests (tests/test_isolation_check.py) join the
source window to the outer ring, join the receiver to its guard ring, take
the SRC, RCV and DNW labels off, and remove the substrate cut, and each must
fail.

Substrate network
~~~~~~~~~~~~~~~~~

Magic extracts no substrate resistance, so ``slant.analysis.substrate``
writes each key's network from its GDS. Every window, well and ring that
touches the substrate is a contact on the surface of a half-space of
resistivity rho:

* SRC, the source window;
* SUB, the substrate side of the receiver's junction: the n-well, or for
  the deep n-well key the outline of its n-well ring;
* VSS, every p+ ring on the substrate.

A current I that enters a half-space at a point of its surface raises the
potential at a distance r by rho I / (2 pi r), twice the full-space value,
because the insulating surface acts as a mirror. With the current spread
evenly over a rectangle b, the mean potential over a rectangle a is
P_ab I_b, where

   P_ab = rho / (2 pi A_a A_b) x (integral of 1/r over every point of a
   and every point of b).

The quadruple integral has a closed form. With

   F(u, v) = u^2 v / 2 asinh(v / abs(u)) + u v^2 / 2 asinh(u / abs(v))
   - (u^2 + v^2)^(3/2) / 6,

it is the second difference of F over the offsets of the two rectangles'
edges, in x and in y. For a unit square it gives
4 (ln(1 + sqrt 2) + (1 - sqrt 2) / 3) = 2.9732, which a test holds to 1e-12.
Each contact is cut into pieces no longer than 5 um, each piece carries an
even current, and the pieces of one contact share its potential. With C the
matrix that gives each piece its contact, G = C^T P^-1 C holds the
conductances between the contacts and from each to the far substrate. The
far substrate is left floating, since a key reaches VSS only through its
rings, and is removed by Kron reduction. The resistance between two contacts
is then minus the inverse of their entry. The same geometry fills a
homogeneous medium with displacement current, so each resistor R has a
capacitor epsilon_Si rho / R in parallel, and every branch turns capacitive
at the substrate's cut-off frequency (see below).

Two classic results check the expression. A disc of radius a on a
half-space has the constriction resistance rho / (4 a) (R. Holm, "Electric
Contacts: Theory and Application"), 2.22 kohm at 10 ohm cm for a disc of a
20 um window's area, and two points 70 um apart couple through
rho / (2 pi d), 227 ohm. The network gives each within 5 %
(tests/test_substrate.py). Every resistance is proportional to rho, and a
test holds that 2 ohm cm doubles each resistance of 1 ohm cm.

At 10 ohm cm, the run of ``make isolation`` on commit ba3304a gives:

.. list-table::
   :header-rows: 1

   * - Key
     - SRC to SUB (kohm)
     - SRC to VSS (kohm)
     - SUB to VSS (kohm)
   * - slant_iso_nwell_tk
     - 15.89
     - 2.656
     - 2.575
   * - slant_iso_dnw_tk
     - 11.21
     - 2.833
     - 1.817
   * - slant_iso_ring_tk
     - 23.37
     - 2.513
     - 1.432

The guard ring lowers SUB to VSS from 2.575 to 1.432 kohm and raises SRC to
SUB from 15.89 to 23.37 kohm, because the ring takes the current that would
reach the well. The deep n-well block is larger than the n-well and reaches
4.2 um nearer the source, so its SRC to SUB is the lowest.

Wells
~~~~~

Each well is a resistive plate with the kit's sheet resistance, not a node.
The sheets come from the resist lines of the ngspice extraction style in
Magic's tech file for sky130A, and slant/tech.py holds them with their lines.
The p-well inside the deep n-well takes the kit's isolated p-well resistor
(rpw), since the tech file gives the plain p-well one value at every corner.

.. list-table::
   :header-rows: 1

   * - Well
     - Typical (ohm/sq)
     - High (ohm/sq)
     - Low (ohm/sq)
   * - deep n-well
     - 2200
     - 2575
     - 1825
   * - n-well
     - 950
     - 1350
     - 550
   * - p-well in the deep n-well (rpw)
     - 3050
     - 3535
     - 2565

The study runs at tt and takes the typical sheets. ``slant.analysis.wells``
meshes every plate of a key on one rectilinear grid. The grid lines lie on
every edge of a well, tap ring and window, and each interval between them is
cut into cells that start at a quarter of the pitch at both edges and double
towards the middle up to the pitch (2 um), because the potential changes
fastest next to a tie. Neighbouring cells of one plate are joined through
the sheet, and a cell under a tap is joined to that tap's node:

.. list-table::
   :header-rows: 1
   :widths: 24 76

   * - Plate
     - Tied
   * - the receiver's n-well
     - to RCV under the n+ window, which covers all but its 0.18 um rim
   * - the deep n-well
     - to the n-well ring where the ring lies over it (1.03 um inside its edge)
   * - the n-well ring
     - to DNW under the n+ tap ring down its middle
   * - the p-well
     - to RCV under the p+ tap ring and under the window

The junctions are the kit's diode models at the applied bias, and each is
spread over the cells of its area, with the substrate side on SUB:

.. list-table::
   :header-rows: 1

   * - Junction
     - Between
     - Model
     - Area and perimeter
   * - n-well to substrate
     - SUB and the receiver's n-well
     - ps2nw
     - the n-well, 414.5 um2 and 81.44 um
   * - deep n-well to substrate
     - SUB and the deep n-well
     - ps2dn
     - the deep n-well, 723.1 um2 and 107.6 um
   * - n-well ring to substrate
     - SUB and the n-well ring
     - ps2nw
     - the ring's area outside the deep n-well, 108.1 um2, and its outer
       edge, 115.3 um
   * - p-well to deep n-well
     - the p-well and the deep n-well under it
     - pw2dn
     - the p-well inside the n-well ring, 616.5 um2 and 99.32 um

A cell on a well's edge holds most of the sidewall. The kit's diodes scale
their series resistance by area alone (900 ohm um2 over the area for ps2nw),
so a cell's diode is the whole junction scaled by that cell's share of its
zero-bias capacitance, and every diode keeps the junction's ratio of
perimeter to area. The areas and perimeters add up to the table's, and a
test holds that. The spread of the capacitance over the cells is exact at
0 V, and the total is exact at every bias. At 1.2 V the sidewall's share of
the whole junction grows from 56 to 62 % for ps2nw and from 61 to 69 % for
ps2dn (from the models' own cj, cjsw, mj, mjsw, pb and php at tt, for the
keys' areas and perimeters), so the edge cells then hold up to 8 points too
little of it.

ps2nw is not in the kit's combined library, so the deck includes the kit's
parasitic model file and the junction multipliers of the corner's nonfet
file as .param lines. The combined library's ps2dn and pw2dn carry a series
resistance of about 1e-8 ohm, which leaves a floating deep n-well so badly
conditioned that ngspice's S21 steps by up to 0.25 dB between sweep points
(at 2.24 GHz) and reads 1.3 dB low at 0.1 GHz. Those two figures come from a
run of the floating case at 10 ohm cm on commit f00bd53 with the deck's
ps2dn and pw2dn lines turned into instances of the library's subcircuits,
against the bench as it stood. The deck therefore takes all three
junctions from the kit's parasitic models, whose capacitance equals the
combined library's within 1 % at 0 and 1.2 V at tt (a test), and the
floating case agrees with the same network with each diode replaced by its
capacitance at 0 V within 0.1 dB over the sweep (a second simulation, also
a test).

Three tests hold the mesh against closed forms (tests/test_wells.py). A
strip of 100 um by 4 um, tied at one end and fed at the other, gives the
sheet times its length over its width within 2 %. A square plate of
26.89 um fed evenly over its area and tied all round its rim gives the
series solution of its shape, 0.035144 R_sh (the disc's R_sh / (8 pi) is
0.0398 R_sh), within 5 % at a pitch of 2 and 1 um. With every sheet at
1 mohm per square, the 30 cases of the single-node network that this study
ran before (make isolation on commit 5b5db4e, kept in
tests/cases/isolation/single_node_s21.csv) come out within 0.1 dB at the
four frequencies (tests/test_substrate.py).

The plate's resistance, as seen by a junction spread evenly over it, is its
mean potential per ampere with its ties at 0 V. For the deep n-well key it
is 49.34 ohm at a pitch of 2 um (the cut-off table of ``make isolation`` on
commit ba3304a), from the deep n-well and the n-well ring to
the n+ tap, which the decoupled case holds at AC ground. That is less than
the 77.3 ohm of a plain square tied at its rim, because the ring lies over
1.03 um of the deep n-well's rim on every side and carries current to the
tap beside it. The resistance of a plate of a given shape does not depend on
its size, only on the sheet and the shape of its ties.

The letter ("Substrate Noise Coupling Reduction in LC Voltage-Controlled
Oscillators", section III) fits R_DNW = 450 ohm for a deep n-well under a
spiral, much larger than this key's. What scales with area is the
junction capacitance, and so the frequency at which the plate's resistance
takes over from the junction, not the resistance itself. At the kit's
2.2 kohm per square, 450 ohm is 0.20 squares, about six times the rim-tied
plate's 0.035, which a deep n-well tied along part of its rim, or through
one contact, would give. The letter states neither its sheet nor its ties,
so the two figures cannot be compared beyond that.

The model leaves out the substrate's own lateral resistance under a well,
since each well's footprint is one equipotential contact (SUB) of the
half-space. Under the 28.8 um footprint of the deep n-well key that
resistance is of the order of rho / (pi L), about 1.1 kohm at 10 ohm cm and
110 ohm at 1 ohm cm, against the plate's 49 ohm. At 10 and 20 ohm cm the
current therefore spreads in the plate as the model has it. At 1 ohm cm the
substrate would carry part of it, so the decoupled deep n-well's figures
there are somewhat too good, and its verdicts at 1 ohm cm are the least
certain of the table. The metal over the windows is left out too, since
each window is one tie.

Second calculation
~~~~~~~~~~~~~~~~~~

``mesh_resistance`` solves the resistance between the source window and the
receiver's n-well of slant_iso_nwell_tk, with nothing else on the substrate,
on a three-dimensional mesh: a uniform grid of 2.5 um cells, 200 um deep
with the back face open, reaching 100 um beyond both contacts with the side
faces open. Each cell joins its six neighbours, and each contact joins the
cells under it through half a cell. scipy's conjugate gradient solves it
within 20,000 iterations, or the calculation fails. At 10 ohm cm the mesh
gives 4.30 kohm and the closed form 4.03 kohm, 6.3 % apart, within the 20 %
that tests/test_substrate.py allows. Both fall as they are refined: the
closed form gives 4.23, 4.17 and 3.95 kohm with 20, 10 and 2.5 um pieces,
and the mesh 4.22 kohm at a 2 um pitch. These figures come from
``two_terminal`` and ``mesh_resistance`` called at those settings on commit
f00bd53.

Bench
~~~~~

``python -m slant.analysis.substrate`` writes one ngspice deck for each key,
case and resistivity and runs it in a folder of its own at tt. Port 1 is on
SRC and port 2 on RCV, both 50 ohm, and VSS is 0 V. An sp port is 50 ohm to
its own DC value, so each port's DC value is its node's bias: SRC and the
deep n-well key's RCV at 0 V, and the n-well's RCV at the well's bias. The
deep n-well is biased through a 1 H choke, which exists only in the bench,
and its tie is one of four cases:

.. list-table::
   :header-rows: 1
   :widths: 24 76

   * - Case
     - Deep n-well
   * - 100 pF at the tie
     - decoupled to VSS by an ideal 100 pF capacitor at DNW
   * - 100 pF through 8.65 nH
     - the same capacitor behind the inductance of a probe's needle and pad, as a measured key's bias
       would be decoupled at the probe
   * - choke alone
     - biased, with no decoupling
   * - floating
     - neither biased nor decoupled

The 8.65 nH is a straight needle of 10 mm and 0.25 mm diameter beyond the
probe's coaxial shield, 2 l (ln(2 l / r) - 3/4) nH with l and r in cm. It
stands for a DC needle of the kind that biases a well on a probe station;
a shorter needle or a bond wire of about 1 nH per mm is less. With 100 pF it
is in series resonance at 171 MHz and inductive above, 130 ohm at 2.4 GHz.
The pad's own capacitance is left out.

Each figure names its case. The deck first prints the operating point of
the well or deep n-well, and a biased case whose well is more than 1 mV
from its bias fails the run. A test feeds the well through a 50 ohm bias
tee without its blocking capacitor, which leaves it at 0.6 V of 1.2 V, and
the run fails. An sp sweep from 0.1 to 10 GHz at 40 points a decade gives
the plots, and one sp point at each of 0.1, 1, 2.4 and 10 GHz the table.

The cases are the well at 0, 0.6 and 1.2 V for the n-well and guard-ring
keys, and each biased case of the deep n-well at the same three biases with
the floating case beside them, each at 1, 10 and 20 ohm cm: 48 runs. Every
comparison between keys is made at the same bias, and the floating deep
n-well, whose junctions sit at 0 V, is compared with the n-well at 0 V.
``make isolation`` runs every case again at half the mesh pitch and writes
the largest change under the S21 tables, 0.24 dB in the run on commit
ba3304a, which took 126 s on 6 workers with the corner sweeps below. The
table fails when a change exceeds 0.5 dB. ``make test`` runs the study once
into build/doc, where signoff/isolation.toml compares its figures
(doc/isolation_s21.csv) with the committed ones, and a unit test repeats the
most sensitive case (the deep n-well decoupled at its tie, 1.2 V, 1 and
10 ohm cm) at half the pitch. signoff/isolation.toml also runs the bench on
each key at 10 ohm cm as a command bench. Its binding rows hold each well
within 1 mV of its bias, and its stretch rows print S21 at the four
frequencies at 1.2 V, the deep n-well decoupled at its tie.

Two hand checks hold the bench (tests/test_substrate.py). A 20 um x 20 um
n-well gives 82.1 fF at 0 V and 55.8 fF at 1.2 V from area and perimeter
times the model's own cj, cjsw, mj, mjsw, pb and php, and the test holds
ngspice to the same within 5 %. S21 of slant_iso_nwell_tk at 0.1 GHz,
10 ohm cm and 1.2 V is evaluated in complex arithmetic from the network's
three resistors and the junction between two 50 ohm ports, and the test
holds the bench to it within 1 dB. The same calculations, run on commit
f00bd53, give 82.08 and 55.79 fF from both the area and perimeter formula
and ngspice, and -66.218 dB from the network's complex arithmetic against
-66.223 dB from the bench.

Results
~~~~~~~

.. include:: isolation_table.rst

.. figure:: isolation_nwell.png

   slant_iso_nwell_tk at each well bias, in the form of the thesis's
   Fig. 3.3.

.. figure:: isolation_dnw.png

   slant_iso_dnw_tk at each deep n-well bias with 100 pF at its tie, at
   1.2 V through the probe's inductance and through the choke alone, and
   floating, in the form of Fig. 3.4.

.. figure:: isolation_compare.png

   The n-well key against the deep n-well key at equal bias: both at 0 V
   with the floating case beside them (the comparison of Fig. 3.5, whose
   keys were at unequal bias), and both at 1.2 V (the form of Fig. 3.6).

.. figure:: isolation_ring.png

   slant_iso_ring_tk against slant_iso_nwell_tk.

.. figure:: isolation_resistivity.png

   Every key at 1.2 V at 1, 10 and 20 ohm cm.

The thesis finds three trends (section 3.2). The figures below, and those of
the next section, are the table's, from the run of ``make isolation`` on
commit ba3304a, at 10 ohm cm and 1.2 V unless they say otherwise.

* A larger reverse bias isolates better. This holds for the n-well and
  guard-ring keys and for the deep n-well at its decoupled tie and through
  the choke alone, at every frequency and resistivity. Bias narrows the
  junction, from 84.2 to 57.2 fF for the n-well between 0 and 1.2 V. Below
  the junction corner the junction sets S21, and 1.2 V gains 3.3 dB at
  0.1 GHz. The corner lies where the junction's reactance equals the
  resistance in series with it (the next section), 834 MHz at 0 V and
  1228 MHz at 1.2 V for the n-well, so the bias still gains 1.70 dB at
  1 GHz and 0.64 dB at 2.4 GHz, and 0.23 dB at 10 GHz, where the substrate
  sets S21. Through the probe's inductance the deep n-well does not hold it
  at 10 GHz, where 1.2 V reads 0.14 dB worse than 0 V (0.19 dB at
  20 ohm cm), because the bias moves the junctions' resonance with the
  needle.
* The deep n-well isolates better below 1 GHz. This holds wherever the deep
  n-well has an AC ground, at its tie or behind the probe, by 39.6 to
  44.1 dB at 0.1 GHz at equal bias and every resistivity: the deep n-well
  then takes the current that crosses its junction to ground before it
  reaches the p-well. It does not hold floating or through the choke alone,
  where the key is 3.2 to 3.5 dB worse than the n-well key, because its two
  junctions in series (221 fF and about 270 fF) exceed the n-well's 84 fF
  and its block lies nearer the source.
* Both isolate about equally from 1 to 10 GHz. Against the 3 dB that the
  table takes as about equal, this holds only for the floating deep n-well
  at 10 and 20 ohm cm (2.92 and 2.94 dB), and misses just through the choke
  alone (3.07 to 3.48 dB). With 100 pF at its tie the deep n-well key is
  28.4 dB better than the n-well key at 1 GHz, 23.0 dB at 2.4 GHz and
  17.1 dB at 10 GHz (-77.01, -68.87 and -60.71 dB against -48.66, -45.85
  and -43.60 dB), so the trend does not hold. Behind the probe's 8.65 nH it
  is 17.5 dB better at 1 GHz, 1.9 dB better at 2.4 GHz and 4.2 dB worse at
  10 GHz (-66.19, -47.75 and -39.40 dB). The thesis's own explanation, that
  its deep n-well was biased through a probe and a pad whose inductance
  lifts it off AC ground above about 1 GHz, therefore holds in part: the
  two keys come within 3 dB of each other near 2.4 GHz and cross near
  3 GHz, and above that the needle's resonance with the junctions, near
  4 GHz, leaves the deep n-well key the worse, while at 1 GHz the needle
  still leaves it 17.5 dB ahead. A longer needle or a pad further from the bypass capacitor would
  move that crossing lower.

Before the wells had resistance, the decoupled deep n-well read -97.46,
-96.32 and -95.90 dB at 1, 2.4 and 10 GHz (make isolation on commit
5b5db4e), 48.8 to 52.3 dB better than the n-well key. The plate's
resistance accounts for 20.5, 27.5 and 35.2 dB of that, so 28.4, 23.0 and
17.1 dB remain, which is what an ideal capacitor at the tie buys through
49 ohm of deep n-well.

The guard ring buys 7.6 dB at 0.1 GHz and 3.9 dB at 10 GHz at 10 ohm cm
(the well at 1.2 V), and 6.3 dB at 10 GHz at 1 ohm cm.

For the core, the varactor banks are the n-well key. Their wells sit on
VTUNE, so noise reaches VTUNE through the well junction as the n-well key's
S21: at 10 ohm cm about -43 to -46 dB at 2.4 GHz and above for a 50 ohm
VTUNE source, whatever the bias. A guard ring around the banks gains 4 to
5 dB there. The pair is the deep n-well key. In slant_vco_core its deep
n-well is tied to VDD through the n-well ring and its n+ tap, and VDD holds
no decoupling inside the core (its one decoupling capacitor is on CT), so
the tie's impedance at 2.4 GHz is whatever the supply outside the core
presents. At 2.4 GHz the key brackets it. With 100 pF at the tie it reads
-68.87 dB, and with 10 pF -68.07 dB, since 6.6 ohm is small beside the
plate's 49 ohm. Behind 1 nH of bond wire the 100 pF gives -66.69 dB, behind
the probe's 8.65 nH -47.75 dB, and with no decoupling -42.94 dB, against
-45.85 dB for the n-well key. The 10 pF and 1 nH figures come from the
decoupled and probe cases run with those values on commit ba3304a. The
pair's deep n-well therefore isolates it by 21 to 23 dB more than an
n-well at 2.4 GHz only where VDD is decoupled on chip next to the n-well
ring, by some 10 pF or more with little inductance in series. Decoupled
off chip through a pad and a probe it is within 2 dB of an n-well, and
undecoupled it is 2.9 dB worse.

Resistivity and cut-off
~~~~~~~~~~~~~~~~~~~~~~~

The kit on this machine states no substrate resistivity, so the study runs
at 1, 10 and 20 ohm cm, and every figure names its resistivity. Below the
junction corner S21 hardly depends on it (-62.9 to -64.3 dB at 0.1 GHz for
the n-well at 0 V). At 10 GHz the n-well key reads -29.5 dB at 1 ohm cm and
-46.4 dB at 20 ohm cm, so a user who knows the wafer's resistivity should
read the table at the nearest one.

The letter ("Substrate Noise Coupling Reduction in LC Voltage-Controlled
Oscillators", section III, equation 2) gives the substrate's cut-off
frequency as sigma / (2 pi epsilon_Si): 154, 15.4 and 7.68 GHz at 1, 10 and
20 ohm cm, the letter's own figure being about 15 GHz at 10 ohm cm. Each
branch of the network has R C = rho epsilon_Si whatever its geometry, so
with the project's R and C every key has that same cut-off (a test holds it
for every branch). Below it the substrate is resistive, which is why the
letter models it by resistors alone. At 20 ohm cm the cut-off lies inside
the sweep, so the figures at 10 GHz there include the substrate's
capacitance.

The junction corner of each key is 1 / (2 pi R C), with C the junctions
that face the substrate at the bias and R the resistance in series with
them. R has a substrate side, the network's Thevenin resistance at SUB with
both ports' 50 ohm and VSS at 0 V, and a well side, the receiver port and
the n-well to its window, or the deep n-well's plate to its decoupled tie.
For the n-well key at 10 ohm cm the substrate side is the well's 2.575 kohm
to VSS in parallel with the way back through the source and its port,
2.217 kohm (a test holds it to that sum), and the well side 50.0 ohm, so the
corner lies at 834 MHz at 0 V. The source-to-well resistance alone, which
this manual used before, put it at 119 MHz, seven times too low. The table
also gives the corner of a second simulation: the frequency at which S21
with the junctions comes within 3 dB of S21 with them shorted by 1 F, from
a sweep of 100 points a decade from 1 MHz to 20 GHz. For the n-well key at
10 ohm cm that is 887 MHz at 0 V and 1348 MHz at 1.2 V, and the guard-ring
key's 1498 and 2338 MHz, not the 81 MHz given before. A test holds both keys
at 10 ohm cm to within 15 % of the sweep. The guard-ring key at 1.2 V is
the furthest apart (1989 against 2338 MHz, 14.9 %). The gap grows with the
corner's fraction of the substrate's cut-off, 10.4, 14.9 and 15.4 % for that
key at 1, 10 and 20 ohm cm, which points to the substrate's capacitance,
which R leaves out. The case at 20 ohm cm stands as a listed miss.

For the deep n-well key the two disagree: 446 MHz from R and C against
168 MHz from the sweep at 0 V and 10 ohm cm. Its junctions' substrate side
is one node, so shorting them by 1 F also shorts the plate across, and the
sweep's reference is then a different network. With the plate at 1 ohm per
square the sweep gives 479 MHz against 460 MHz from R and C (sweep_corner
and seen_resistance with every sheet at 1 ohm per square, on the code of
commit ba3304a). The test of
the deep n-well key stands as a listed miss with these figures.
