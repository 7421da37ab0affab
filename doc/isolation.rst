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
isolated.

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
