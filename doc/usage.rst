Using the primitives
====================

Each primitive is a Python function that draws one structure into a
klayout.db layout and returns its cell as a ``Canvas`` (slant/layout/draw.py).
The sizes are checked against the kit's rules before anything is drawn, and
the same sizes classes (slant/sizes.py) build the Hdl21 module of every
primitive that holds a device, so that a layout and its schematic come from
one set of numbers. A structure can be placed into a layout of the user's
own instead of being redrawn. Lengths are in micrometres on the 5 nm grid.

.. list-table::
   :header-rows: 1
   :widths: 30 18 26 26

   * - Generator
     - Sizes
     - Pins
     - Hdl21 module
   * - ``slant.layout.guard_ring.guard_ring``
     - ``RingSizes``
     - the ring's net on met1 (VSS for a p+ ring, VDD for an n+ ring)
     - none, because a ring holds no device
   * - ``slant.layout.spiral.octagonal_spiral``
     - ``SpiralSizes``
     - OUTP and OUTN on met5, CT on met5 or met3
     - none, because the coil holds no device
   * - ``slant.layout.shield.ground_shield``
     - ``ShieldSizes``
     - VSS on met1
     - none, because the shield holds no device
   * - ``slant.layout.varactor.varactor_bank``
     - ``BankSizes``
     - C0 on met1, C1 on met2
     - ``slant.schematic.primitives.varactor_bank``
   * - ``slant.layout.pair.cross_coupled_pair``
     - ``PairSizes``
     - OUTP, OUTN and VSS (VS for the PMOS pair) on met2, the PMOS pair's VDD on met1
     - ``slant.schematic.primitives.cross_coupled_pair``
   * - ``slant.layout.dnw.dnw_nmos``
     - ``DnwSizes``
     - VSS on the p+ tap ring's met1, VDD on the n-well ring's met1
     - none, because the wells hold no device and the nfets keep their own modules
   * - ``slant.layout.mirror.current_mirror``
     - ``MirrorSizes``
     - VDD on met1, IREF and OUT on met2
     - ``slant.schematic.primitives.current_mirror``
   * - ``slant.layout.mim.mim_capacitor``
     - ``MimSizes``
     - TOP on met4, BOT on met2
     - ``slant.schematic.primitives.mim_capacitor``

What each structure draws is described in Isolation (sections Guard rings
and Deep n-well) and in Tank inductor (sections Coil and Ground shield).

Installing
----------

Two Python environments are built from the project's root, with the two
commands of the README (section Installing):

.. code-block:: console

   $ make .venv/ready
   $ make .venv-hdl21/ready

``.venv`` holds klayout, numpy, scipy, pytest, scikit-rf and matplotlib, and
runs every script that draws layout. ``.venv-hdl21`` holds hdl21 7.0.0 and
sky130-hdl21 7.0.0, which pin an older pydantic and are therefore kept
apart. It runs every script that builds a netlist. Neither environment has
the other's packages, so klayout cannot be imported in ``.venv-hdl21`` and
hdl21 cannot be imported in ``.venv``.

Each example below is a pair of scripts. The first draws the layout and
writes its GDS, and is run from the project's root as
``PYTHONPATH=. .venv/bin/python my_script.py``. The second builds the Hdl21
module at the same sizes and writes its SPICE netlist, and is run as
``PYTHONPATH=. .venv-hdl21/bin/python my_script.py``. From another folder,
PYTHONPATH must name the project's root. Both scripts write into the current
folder. The sizes are those of the project's own test keys (slant/keys.py).

Guard rings
-----------

``guard_ring`` draws a closed ring of contacted tap around a clear box,
given as ``inner``, and places nothing inside it. In this example a few
metal shapes stand in for the user's own cell. A p+ ring at VSS is drawn
1 um clear of the cell's bounding box, and an n+ ring in n-well at VDD
1 um outside the p+ ring.

.. code-block:: python

   from slant.layout.draw import Box, Canvas, new_layout
   from slant.layout.guard_ring import guard_ring

   layout = new_layout()
   top = Canvas(layout, "my_rings")

   # stand-in for the user's own cell
   block = Canvas(layout, "my_block")
   block.rect("met1", Box(0.0, 0.0, 12.0, 8.0))
   block.rect("met2", Box(2.0, 2.0, 10.0, 6.0))
   top.place(block)

   # p+ ring at VSS, then n+ ring in n-well at VDD
   p_inner = block.bbox().grow(1.0)
   top.place(guard_ring(layout, p_inner, "p", width=0.5, net="VSS", name="my_rings_p"))
   n_inner = p_inner.grow(0.5 + 1.0)
   top.place(guard_ring(layout, n_inner, "n", width=0.5, net="VDD", name="my_rings_n"))

   # signoff reads pin labels from the top cell only, so the rings' labels are flattened into it
   top.cell.flatten(True)
   layout.write("my_rings.gds")

The rings hold no device, so their module has ports and nothing else.

.. code-block:: python

   import hdl21 as h

   my_rings = h.Module(name="my_rings")
   my_rings.VSS = h.Port()
   my_rings.VDD = h.Port()

   with open("my_rings.spice", "w") as file:
       h.netlist(my_rings, file, fmt="spice")

Ground shield under a spiral
----------------------------

``octagonal_spiral`` and ``ground_shield`` both draw centred on the origin,
so the two cells are placed at the same point. ``under`` gives the shield's
sizes for a coil, here reaching 5 um beyond its outer turn. The coil is the
3-turn spiral of slant_vco over poly strips.

.. code-block:: python

   from slant.layout.draw import Canvas, new_layout
   from slant.layout.shield import ground_shield, under
   from slant.layout.spiral import octagonal_spiral
   from slant.sizes import SpiralSizes

   spiral = dict(turns=3, width=36.0, spacing=2.0, inner_diameter=226.0, lead_length=10.0)

   layout = new_layout()
   top = Canvas(layout, "my_coil")
   coil, coil_plan = octagonal_spiral(layout, name="my_coil_spiral", **spiral)

   shield_sizes = under(SpiralSizes(**spiral), 5.0, layer="poly", strip_width=2.0, slot_width=0.5, rim_width=2.0)
   shield, shield_plan = ground_shield(layout, name="my_coil_shield", **vars(shield_sizes))

   top.place(shield)
   top.place(coil)
   top.cell.flatten(True)
   layout.write("my_coil.gds")

The coil and the shield are metal and poly with no device, so this module
too has ports only. For simulation, the lumped model of this coil,
``slant_spiral`` in cells/slant_spiral.spice, is written by
slant/inductor.py from the same geometry.

.. code-block:: python

   import hdl21 as h

   my_coil = h.Module(name="my_coil")
   for port in ("OUTP", "OUTN", "CT", "VSS"):
       setattr(my_coil, port, h.Port())

   with open("my_coil.spice", "w") as file:
       h.netlist(my_coil, file, fmt="spice")

Varactor bank in its ring
-------------------------

The bank of 170 cap_var_lvt fingers in 10 rows is placed at the origin and
a p+ ring at VSS is drawn 1 um clear of it.

.. code-block:: python

   from slant.layout.draw import Canvas, new_layout
   from slant.layout.guard_ring import guard_ring
   from slant.layout.varactor import varactor_bank

   layout = new_layout()
   top = Canvas(layout, "my_bank")
   bank, bank_plan = varactor_bank(layout, finger_width=2.0, length=0.25, fingers=170, rows=10, flavour="lvt",
                                   name="my_bank_varactors")
   top.place(bank)

   inner = bank.bbox().grow(1.0)
   top.place(guard_ring(layout, inner, "p", width=0.5, net="VSS", name="my_bank_ring"))

   top.cell.flatten(True)
   layout.write("my_bank.gds")

Every finger is an instance of its own in the module, as the layout draws
it, with its gate on C0, its well on C1 and its substrate on VSS.

.. code-block:: python

   import hdl21 as h

   from slant.schematic.primitives import varactor_bank
   from slant.sizes import BankSizes

   sizes = BankSizes(finger_width=2.0, length=0.25, fingers=170, rows=10, flavour="lvt")
   bank = varactor_bank(sizes, name="my_bank_varactors")

   my_bank = h.Module(name="my_bank")
   my_bank.C0, my_bank.C1, my_bank.VSS = h.Port(), h.Port(), h.Port()
   my_bank.bank = bank(C0=my_bank.C0, C1=my_bank.C1, VSS=my_bank.VSS)

   with open("my_bank.spice", "w") as file:
       h.netlist(my_bank, file, fmt="spice")

Pair in deep n-well
-------------------

``pair_in_dnw`` draws the cross-coupled nfet pair, its p+ tap ring at VSS,
the deep n-well and the n-well ring over its edge with an n+ tap at VDD. The
pair's sources are carried on met2 onto the tap ring. The user's own nfet
cells can be placed in such a block with ``dnw_nmos``, which takes them as
``(canvas, dx, dy)`` and refuses a cell that holds n-well.

.. code-block:: python

   from slant.layout.dnw import pair_in_dnw
   from slant.layout.draw import new_layout

   layout = new_layout()
   block, block_plan, pair_plan = pair_in_dnw(layout, "my_pair_dnw", finger_width=0.42, length=0.15, fingers=4,
                                              dummies=1, dnw_margin=2.0, ring_width=2.0, tap_width=0.32)
   block.cell.flatten(True)
   layout.write("my_pair_dnw.gds")

The shorted dummy fingers carry no current and are left out of the module.
VDD reaches only the n-well ring and holds no device, so it is a port with
nothing on it.

.. code-block:: python

   import hdl21 as h

   from slant.schematic.primitives import cross_coupled_pair
   from slant.sizes import PairSizes

   sizes = PairSizes(finger_width=0.42, length=0.15, fingers=4, dummies=1)
   pair = cross_coupled_pair(sizes, name="my_pair_dnw_pair")

   my_pair_dnw = h.Module(name="my_pair_dnw")
   my_pair_dnw.OUTP, my_pair_dnw.OUTN = h.Port(), h.Port()
   my_pair_dnw.VSS, my_pair_dnw.VDD = h.Port(), h.Port()
   my_pair_dnw.pair = pair(OUTP=my_pair_dnw.OUTP, OUTN=my_pair_dnw.OUTN, VSS=my_pair_dnw.VSS)

   with open("my_pair_dnw.spice", "w") as file:
       h.netlist(my_pair_dnw, file, fmt="spice")

Refused sizes
-------------

A size that is missing, of the wrong type or off the grid raises
``slant.sizes.SizeError``. A size that breaks a kit rule, or a limit of the
primitive itself (the rules named slant.*), raises ``slant.tech.RuleError``,
whose message names the rule, its text and its value. Nothing is drawn or
netlisted in either case. A ring narrower than a contacted tap is refused
as follows:

.. code-block:: pycon

   >>> from slant.layout.draw import Box, new_layout
   >>> from slant.layout.guard_ring import guard_ring
   >>> guard_ring(new_layout(), Box(0.0, 0.0, 14.0, 10.0), "p", width=0.2)
   Traceback (most recent call last):
       ...
   slant.tech.RuleError: width = 0.2 breaks slant.ring.1 (minimum guard-ring width for a contacted tap under met1, 0.29 um)

The broken rule is kept as the exception's ``rule`` attribute.

Signing off a key
-----------------

A drawn key is signed off by signoff from a configuration of its own. The
configuration below, saved as my_key.toml in the folder that holds
my_pair_dnw.gds, covers the pair in deep n-well.

.. code-block:: toml

   kind = "analog"
   kit = "sky130"

   [library]
   cells = ["my_pair_dnw"]
   layout = "{cell}.gds"
   schematic = ""

Paths in the configuration are relative to the folder where signoff runs.
DRC alone is run with ``--only``:

.. code-block:: console

   $ signoff run my_key.toml --only drc
   ...
   SIGNOFF PARTIAL my_key (not signed off): 1 passed; not run: lock, lvs, pex, lef, spec, rebuilt, goals, faults

The run must show ``PASS  drc``. A run with ``--only`` always ends in
SIGNOFF PARTIAL, which is not a sign-off. Only a full ``signoff run`` whose
last line reads SIGNOFF PASS signs a key off. For LVS, ``schematic`` must
name the netlist that the second script writes (``"{cell}.spice"``). A full
run of an analog key also needs the tt corner and two extremes and at least
one specification row measured by a bench (``signoff help spec``), which
this configuration does not hold.

The four cells that the examples write were run together through
``signoff run --only drc,lvs`` (signoff 1.6c), with the schematic set to
``"{cell}.spice"``, and gave these results:

.. list-table::
   :header-rows: 1
   :widths: 16 34 50

   * - Cell
     - DRC
     - LVS
   * - my_rings
     - pass
     - fail, 'the schematic holds no device'
   * - my_coil
     - pass
     - fail, 'the schematic holds no device'
   * - my_bank
     - 170 markers of licon.16 from Magic's full rules, none from the KLayout deck
     - pass, 170 devices and 3 ports match
   * - my_pair_dnw
     - pass
     - pass, 8 devices and 4 ports match

signoff matches an analog cell only through a device, so a cell that holds
only rings, a coil or a shield fails LVS. The project's own spiral and
isolation keys fail in the same way, and its own checks are run in their
place. Of these, ``python -m slant.checks.spiral my_coil.gds`` also reads a
coil drawn as above, and passed on it. The ring check (slant/checks/rings.py)
reads only cells that the project's generators draw, and refused my_rings
with 'no generator of this project draws my_rings'.

The licon.16 markers come from Magic's full rules, which count the tap under
every cap_var_lvt gate as a tap without a contact. The project's bank keys
show the same markers. ``python -m slant.checks.taps my_bank.gds`` sets the
varactor gates apart and passed on the bank above.
