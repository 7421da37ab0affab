Varactor bank
=============

``varactor_bank`` draws a bank of MOS varactors in one n-well. Each row is an
n+ tap strip crossed by poly gates, and the tap between the gates is the well
contact. Every gate is strapped to C0 by poly bars above and below its row,
which neighbouring rows share, and the well contacts of each row are joined
by a met2 bus. C0 leaves on a met1 spine at the left and C1 on a met2 spine
at the right. In the VCO core C0 is the tank node and C1 is VTUNE, so the
n-well's capacitance to the substrate hangs on VTUNE and not on the tank, as
the thesis asks in section 2.1.7 ("CMOS RF VCO Design with Substrate Noise
Consideration").

The bank is drawn in two flavours of the kit's 1.8 V varactor. The hvt bank
is the lvt bank with one hvtp rectangle over every row, drawn 0.255 um beyond
the taps (varac.8). Magic then extracts sky130_fd_pr__cap_var_hvt in place
of sky130_fd_pr__cap_var_lvt, and the Hdl21 module uses the same device. A
finger shorter than 0.18 um (var.1) or narrower than 1 um (var.2), no finger
(slant.bank.1), fingers that do not split evenly into the rows (slant.bank.2)
and any other flavour (slant.bank.3) are refused with the rule named, before
anything is drawn.

Test keys
---------

Every key is the bank alone inside a p+ guard ring at VSS, with pins C0, C1
and VSS. Their sizes are in slant/keys.py.

.. list-table::
   :header-rows: 1

   * - Key
     - Device
     - Fingers
     - W x L (um)
     - Rows
     - Purpose
   * - slant_varbank_tk
     - cap_var_lvt
     - 170
     - 2 x 0.25
     - 10
     - the bank of the VCO core
   * - slant_varbank_min_tk
     - cap_var_lvt
     - 1
     - 1 x 0.18
     - 1
     - the smallest size accepted
   * - slant_varbank_w5p94_tk
     - cap_var_lvt
     - 10
     - 5.94 x 0.78
     - 2
     - wide fingers on wide met2
   * - slant_varbank_w5p04_tk
     - cap_var_lvt
     - 18
     - 5.04 x 0.97
     - 3
     - wide fingers, long channel
   * - slant_varbank_hvt_tk
     - cap_var_hvt
     - 170
     - 2 x 0.25
     - 10
     - the core's bank in the hvt flavour

signoff/primitives.toml runs DRC, LVS and PEX on each key. Magic's full
rules flag the gate of every cap_var_lvt finger as a tap without a contact
(licon.16), and these markers are listed in signoff/pending as 'tool:' rows,
with slant/checks/taps.py standing in. The hvt key gives no such marker and
passes DRC, LVS and PEX (``signoff run signoff/primitives.toml`` at commit
3127513).

Series R-C extraction
---------------------

Each key is characterised as the thesis characterises its varactors
(sections 2.4 and 2.5), with ngspice in place of the network analyser. Port 1
is on C0 (the gates) and port 2 on C1 (the well), both of 50 ohm, with VSS at
0 V. The gates sit at the output common mode of 0.75 V and the well is swept
from 0 to 1.2 V in 0.1 V steps. At each bias ngspice's ``sp`` analysis runs
from 0.1 to 10 GHz in 50 MHz steps. The S-parameters are converted to Y with
scikit-rf (equations 2.3 to 2.6), and the Y of the open structure is
subtracted. The de-embedded Y then gives

.. math::

   Z = 1/Y_{11}, \quad R_s = \mathrm{Re}(Z), \quad C_s = \frac{-1}{\omega\,\mathrm{Im}(Z)}, \quad
   Q = \frac{|\mathrm{Im}(Z)|}{|\mathrm{Re}(Z)|}

(equations 2.7 to 2.10). The open structure is the key's own extraction with
every varactor instance removed, so that the subtraction takes off the
wiring and ring capacitance as the pad open takes off the pads in the thesis.
On slant_varbank_tk this is 81 fF between C0 and C1 (the gate bars over the
n-well) and 5.7 fF from C0 to VSS (``make extracted`` at commit 3127513). Note that the core sees this capacitance,
so the bank_range row, which measures the bank from its gates with the well
held, includes it and the series R-C figures do not. Since the extraction
holds no series resistance or inductance, nothing in series with the
varactors is left after the subtraction, which removes the error that the
thesis describes in section 2.4.2.

``slant/analysis/rc.py`` refuses data from which no series R-C can be taken.
An Im(Z) that is not capacitive (a varactor above its self-resonance), a
Re(Z) that is not positive, a data file that is missing or does not hold
rising frequencies and the four S-parameters, and a netlist with no
varactor or without the ports C0, C1 and VSS are all errors. A key with its
ports swapped is refused too, because the well carries the n-well's
capacitance to the substrate, so the open structure must show more
capacitance to ground at port 2 than at port 1.

The bench
---------

signoff runs the extraction as a command bench on every key, on signoff's own
extraction, at each corner of signoff/primitives.toml:

.. list-table::
   :header-rows: 1

   * - Bench
     - Key
   * - rc_varbank
     - slant_varbank_tk
   * - rc_varbank_min
     - slant_varbank_min_tk
   * - rc_varbank_w5p94
     - slant_varbank_w5p94_tk
   * - rc_varbank_w5p04
     - slant_varbank_w5p04_tk
   * - rc_varbank_hvt
     - slant_varbank_hvt_tk

Each bench writes its decks from $SIGNOFF_HEADER and $SIGNOFF_NETLIST, the
second with the varactors removed, and prints its figures at 2.5 GHz. They
are stretch rows, printed at every corner and gating nothing, because the
specification sets no limit on a single key.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - cs_max_pf, cs_min_pf
     - the largest and the least Cs over the well sweep
   * - cs_ratio
     - cs_max_pf / cs_min_pf
   * - q_min, q_min_bias_v
     - the least Q and the first well bias where it occurs
   * - rs_max_ohm
     - the largest Rs over the well sweep

Each run also leaves rc.csv in its folder, with Rs, Cs and Q at every bias at
0.1, 2.5, 5 and 10 GHz. ``make varactors`` reads these tables from the last
``signoff run signoff/primitives.toml`` and writes the tables and plots
below (``slant/analysis/varactor_figures.py``).

Two checks stand beside the bench in tests/test_rc.py. A series R-C of 5 ohm
and 1 pF, with 50 fF from the well side to VSS, goes through the same decks,
ngspice run and reader, and gives Rs, Cs and Q within 0.5 % at every
frequency. On the extraction of slant_varbank_tk at tt the Cs range at
2.45 GHz (0.58541 pF) lies within 0.05 % of the bank_range bench's parallel
values converted by Cs = Cp (1 + 1/Q^2) at both ends (0.58516 pF), in a
run of test_cs_range_holds_against_the_bank_range_row at commit 3127513.

Results
-------

.. include:: varactor_table.rst

.. figure:: varactor_cs.png

   Cs of the core's bank in both flavours against the well bias, at 0.1, 2.5,
   5 and 10 GHz (tt). The four curves lie on one another.

.. figure:: varactor_q.png

   Q of the same banks at the same frequencies.

The trends follow Table 2.1 of the thesis where the two can be compared.
Every figure below comes from the run named above the tables.

* The capacitance ratio rises with the channel length, as section 2.1.7
  predicts, because the fixed overlap and fringe capacitance weighs less
  against a longer gate. The 0.25 um fingers give 2.89, and the 0.78 um and
  0.97 um fingers 6.44 and 6.81, against 3.0 for the thesis's n-type MOS
  varactor of 1 um. The price is Q, which falls at VTUNE = 0 V from 17.4 to
  3.0 and 2.3.
* The area efficiency is higher than in the 0.25 um process of the thesis.
  The core's bank gives 0.896 pF on 478 um2 of n-well (1.9 fF/um2) and the
  0.97 um key 0.744 pF on 200 um2 (3.7 fF/um2), against 1.156 pF on
  1121 um2 (1.0 fF/um2) in Table 2.1.
* Cs does not depend on frequency here. From 0.1 to 10 GHz it changes by
  0.15 % on the core's bank and by 1.1 % on the 0.97 um key, while the
  thesis sees Cs rise at 10 GHz from the series inductance of the device
  (Fig. 2.16). The kit's varactor model and Magic's extraction hold no
  inductance, so ngspice cannot show this effect, and Cs above a few GHz
  should be read with that in mind.
* The hvt bank has a smaller ratio (2.43 against 2.89) and a higher least Q
  (27 against 9). In the lvt bank the least Q lies at a well bias of 0.4 V,
  in the middle of the transition, where the kit's model raises the well
  resistance. This is lower than the Q at either end of the tuning range.

Over the corners the core's bank spans 0.285 to 1.011 pF, and its least Q
falls from 12.7 at ff_cold to 6.6 at ss_hot.
