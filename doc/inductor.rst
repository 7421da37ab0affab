Tank inductor
=============

The tank inductor of slant_vco is a differential octagonal spiral on met5
with a centre tap, drawn by ``octagonal_spiral`` over a patterned ground
shield drawn by ``ground_shield``. It is characterised by a lumped model that
``slant/inductor.py`` writes from the same geometry that draws the coil, since
no field solver is available and the kit has no inductor model at this size.

Coil
----

The turns are concentric octagons with every edge at 0, 45 or 90 degrees and
every vertex on the 5 nm grid. Each turn is split on the vertical axis, and
neighbouring turns change sides at a crossover on the axis, where one path
stays on met5 and the other passes under it on met4 with a via4 array at each
end. The crossovers alternate between the top and the bottom of the coil.
OUTP leaves the outer turn at the bottom left of the axis and OUTN at the
bottom right. The centre tap is the middle of the inner turn. It leaves on
met5 for one or two turns and on a met3 strip under the crossovers for three
or more. It leaves at the bottom between OUTP and OUTN for an even number of
turns and at the top for an odd number.

.. list-table::
   :header-rows: 1

   * - Pin
     - Layer
     - Terminal layer
     - Place
   * - OUTP
     - met5
     - 82/26
     - lead end, bottom left
   * - OUTN
     - met5
     - 82/27
     - lead end, bottom right
   * - CT
     - met5 up to two turns, met3 above
     - 82/28
     - lead end on the axis
   * - VSS
     - met1
     - none
     - shield rim, upper left

The inductor marker (82/24) is the outer octagon of the coil. Each terminal
layer covers its lead from the marker's edge to the pin. A width or spacing
under 1.6 um (m5.1, m5.2), fewer than one turn (slant.spiral.1), a size off
the 10 nm pitch (slant.spiral.2), a lead shorter than 1.6 um (slant.spiral.4)
and an inner diameter that cannot hold the crossover windows on the flat
sides of the inner turn (slant.spiral.3) are refused with the rule named.
``minimum_inner_diameter`` gives the least inner diameter for a turn count,
width and spacing.

Ground shield
-------------

The shield is a square of strips on li or poly. Its diagonals split it into
four quadrants, and the strips of each quadrant run at right angles to the
turns above them and hang from a rim bar on the outer edge. The four rim
bars meet at three corners and are parted by one slot at the lower left, so
neither the strips nor the rim form a closed loop. Contacts run along the
whole rim to a met1 strap of the same shape, which carries the VSS pin.

Chosen coil
-----------

slant_vco uses 3 turns of 36 um at 2 um spacing around an inner diameter of
226 um, with 10 um leads, over a poly shield of 2 um strips and 0.5 um slots
that reaches 5 um past the outer turn. The outer diameter is 450 um. The
centre tap sits on top of the inner turn, and its lead is an 8 um met3 strip
that runs down the axis through the middle of the coil and leaves at the
bottom between the OUTP and OUTN leads, so that all three terminals face the
core. The test key
slant_spiral_tk, coil and shield together, covers 213,900 um2 (figure
slant_spiral_tk.area_um2 of ``signoff run signoff/spiral.toml``).

The coil was chosen at ss_hot, where its Q is lowest, from the candidates in
the table of figures below. At about 4 nH, Q grows with the trace width while
the self-resonance falls, because the capacitance to the shield grows with
the metal area. 36 um leaves 4 % on the quality row at ss_hot and 6 % on the
resonance row, and 38 um would leave 3.5 % on the resonance row. Three turns
give a higher Q than two in less than two thirds of the area, and four turns
lose Q to the narrower trace that fits. Over an li shield the same coil has
a lower Q and a lower self-resonance, because the poly's 0.53 um of extra
depth lowers the capacitance more than its higher sheet resistance adds
loss.

The met3 centre-tap lead passes under the crossover at the bottom and under
the inner 3 um of each of the OUTP and OUTN leads. It adds 15.8 fF to the
OUTP half and 6.9 fF to the OUTN half (the capacitors from ct to p and pm,
and to nm and n, in cells/slant_spiral.spice), and the model carries both.
At 8 um the strip has 3.4 ohm at tt over its 366 um, which the mirror's
current crosses on its way into the coil.

Model
-----

The model is the subcircuit slant_spiral (ports p, n, ct, sub) in
cells/slant_spiral.spice. The same file holds slant_vco_coil, the coil with
the leads that join it to the core in slant_vco (doc/vco.rst), which the
VCO's benches place between the core's pins. The centre line of each half of the coil is cut
into two sections of equal length, and the centre-tap lead is a fifth
section. Each section is a chain of kit resistors in series with an
inductor, every pair of the five inductors is coupled, and the capacitance of
each section to the shield is split between its two ends. The shield reaches
sub through one kit resistor.

The subcircuit's parameter lscale (default 1) multiplies all five
inductors and leaves the couplings as they are. The coil's own rows and
check run at 1. The VCO's benches pass it on, and two rows of
signoff/vco.toml hold the band at 0.92 and 1.08, since the model's segment
sum lies 3.0 % to 8.5 % above the kit's models of its own coils
(doc/vco_core.rst, Band).

Inductance
~~~~~~~~~~

The partial self inductance of each straight segment of the centre line is
the expression for a rectangular bar (Greenhouse, "Design of Planar
Rectangular Microelectronic Inductors", 1974). The partial mutual inductance
of two parallel segments is that of two filaments at the geometric mean
distance of the two bars (Grover, "Inductance Calculations"), and that of two
segments at an angle is Grover's expression for two filaments meeting at a
point, summed over the four pieces that the crossing of their lines cuts
them into. The matrix of the five sections is the sum over their segments,
with the met3 and met4 parts in the same plane as the met5.

The current-sheet expression for an octagon (Mohan, Hershenson, Boyd and Lee,
"Simple Accurate Expressions for Planar Spiral Inductances", 1999, with the
coefficients 1.07, 2.29, 0 and 0.19) is the second calculation. For the coil
without its leads the two agree within 10 % for the three sizes that the
tests hold, and the table of figures gives the difference for the chosen
coil.

Resistance
~~~~~~~~~~

Every piece of metal is an instance of the kit's resistor model of its layer
(sky130_fd_pr__res_generic_m5, _m4 and _m3) at its drawn length and width, so
that the res corner and the temperature coefficients of the kit apply. Each
via array is the kit's mrcvia4 or mrcvia3 model with its number of cuts.
Every metal resistor carries ``scale=1.6``, the skin-effect factor of the
SLANT architecture (section Planning estimates). The one-dimensional
expression for a strip whose current flows within one skin depth of its
surface (Yue and Wong, "Physical Modeling of Spiral Inductors on Silicon",
2000) gives 1.37 for the 1.26 um met5 at 2.45 GHz and tt (printed in the
header of cells/slant_spiral.spice), and the rest is an
allowance for current crowding in the inner turns, which nothing here
measures. The same factor is applied at DC and on the thinner met4 and met3,
so those resistances are somewhat high.

Note that ngspice takes the kit's tc1 and tc2 about its default nominal
temperature of 27 C, not about the tref of 30 C in the kit's model cards. The
DC resistance at ss_hot in the table below lies within 1 % of 1.554 times
that at tt, which is the res-high sheet resistance of met5 (0.032 against
0.0275 ohm/sq) times the temperature factor at 125 C.

Capacitance
~~~~~~~~~~~

The plate capacitance of each segment to the shield is the oxide permittivity
of 3.9 over the height from the top of the shield layer to the bottom of the
segment's layer, from the height lines of the kit's Magic technology file.
For met5 over li it is 7.97 aF/um2, within 1 % of the 8.03 aF/um2 that the
file's default extraction style gives. The fringe of each edge to the shield
and the side-wall coupling of neighbouring met5 turns (155 aF/um over the
spacing plus 0.5 um) are the extraction style's values. Where the met5 path
of a crossover passes over the met4 path, their overlap and its edges couple
the two sections that hold them, and the met3 centre-tap lead couples in the
same way to each path that it passes under. These capacitances have no
corner.

The shield itself is a sheet of strips, each carrying the charge under the
turns out to the rim. The model's shield resistor is the kit's li (or poly)
resistor at the mean distance from the turns to the rim, over the strip
width that lies under the coil.

Figures
-------

.. include:: inductor_figures.rst

These tables are written by ``python -m slant.inductor figures doc``, which
runs ngspice on the model with the kit's models at each corner, and the
``rebuilt`` item of ``signoff run signoff/spiral.toml`` holds the committed
file equal to a fresh one. The current sheet lies 5 to 15 % above the kit's
ind_03_90 over widths of 4 to 16 um. The kit's coil is on met3 and its
widths and spacing are not given with the model, so the comparison only
bounds the expression's error for a coil of that size.

Sign-off and own checks
-----------------------

signoff/spiral.toml holds slant_spiral_tk. signoff finds no DRC error in it,
in the KLayout deck or in Magic's full rules, and its area row passes. Magic
extracts the coil as one met5 net, which shorts OUTP, OUTN and CT, so signoff
can neither match the key (its schematic holds no device) nor extract it,
and a bench on the lumped model cannot run there either. Given the model as
the key's own extracted netlist, signoff refuses it because an inductor is no
kit device. The LVS, PEX and the three coil rows therefore stand open as
'tool:' rows of signoff/pending, and two own checks, run by ``make check``,
stand in.

``python -m slant.checks.spiral`` reads the key's GDS. It requires OUTP, OUTN
and CT to be joined through the coil, and the coil's polygons and vias to
form no closed path, which a shorted turn or a second path would. With every
shape under the marker removed it requires the three to be parted, each
terminal layer to touch the lead of its own pin only, and the shield to
carry only VSS, to leave no poly or li piece off VSS and to show no hole
when seen from above. Its tests include a closed shield loop, swapped
terminals, a shorted turn, an open turn and leads joined outside the coil.

``python -m slant.checks.coil`` runs the coil bench of signoff/spiral.toml on
the lumped model at the three corners of that file and judges each figure
against the inductance, quality and resonance rows of the same file.

The tank wiring inside slant_vco_core is not part of the coil model. Its
straps are resistors of the core's merged netlist (doc/vco_core.rst, Tank
straps), and the leads between the coil and the core are part of
slant_vco_coil (doc/vco.rst, Lead model).
