.. written by python -m slant.analysis.datasheet write (make datasheet) from slant/analysis/datasheet_page.rst; do not edit

slant_vco datasheet
===================

slant_vco is a 2.4 GHz LC voltage-controlled oscillator on SKY130 that runs
from 1.2 V. An nfet_01v8_lvt cross-coupled pair in deep n-well drives a
3-turn octagonal met5 coil over a patterned poly ground shield. Two
cap_var_lvt banks with their wells on VTUNE tune it, and a pfet_01v8_lvt
mirror sets its current at 24 times IREF. The core, slant_vco_core, is the
block that signoff holds to the specification. The VCO Core manual
describes it, the VCO manual the assembly, and the Crossings manual the runs
beyond the corners of its configuration.

The tables were written by ``make datasheet`` on commit abef924 from
``signoff run`` of signoff/vco.toml, signoff/vco_top.toml and
signoff/spiral.toml, and from the crossings table of ``make crossings`` on
commit a1f0213.

Block diagram
-------------

.. code-block:: text

                                VDD
                                 |
  IREF, 100 uA sunk --- pfet_01v8_lvt mirror, 1 : 24
                                 |
                                 CT --- 40 x 40 um MIM --- VSS
                                 |
                    +--- coil ---+--- coil ---+    3-turn octagon on met5,
                    |                         |    over a poly shield
         OUTP ------+                         +------ OUTN
                    |                         |
     VSS -- MIM ----+                         +---- MIM -- VSS      14.4 um MIM
   VTUNE -- bank ---+                         +--- bank -- VTUNE    270 cap_var_lvt
                    |                         |
                    +--- cross-coupled pair --+    nfet_01v8_lvt, 60 um a device,
                                 |                 in deep n-well
                                VSS

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 12 12 76

   * - Pin
     - Layer
     - Function
   * - VDD
     - met1
     - supply, 1.2 V nominal
   * - VSS
     - met1
     - ground, the guard rings and the shield
   * - VTUNE
     - met3
     - tuning voltage on the varactor wells, 0 V to 1.2 V
   * - IREF
     - met3
     - 100 uA sunk from the mirror diode by an external sink, which needs
       0.25 V across it (the iref_pin rows)
   * - OUTP, OUTN
     - met4
     - tank nodes, on the top plates of the tank capacitors

The coil's centre tap CT is internal to slant_vco. The outputs carry the
tank itself, and every bench loads each with 20 fF. A 50 ohm load must be
buffered.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Condition
     - Least
     - Typical
     - Greatest
   * - VDD
     - 1.14 V
     - 1.2 V
     - 1.26 V
   * - VTUNE
     - 0 V
     -
     - 1.2 V
   * - IREF, sunk from the pin
     -
     - 100 uA
     -
   * - temperature
     - -40 C
     - 27 C
     - 125 C
   * - process corners
     -
     - tt, ss_hot, ff_cold, ss_cold
     -

The process corners are those of signoff/vco.toml. Each holds the
specification at VTUNE 0, 0.6 and 1.2 V. The tuning rows are specified at tt
only.

Specification
-------------

Each row gives the least and the greatest figure over the corners of
signoff/vco.toml and over the crossings of the Crossings manual (marked
crossing), with the place of each. The margin is the distance from the worse
of the two to the limit, in the row's unit, and is negative where the row is
missed. Points counts signoff's values, and after the plus sign the
crossings' values. A stretch row gates nothing. The imbalance row is held
over 40 mismatch samples at tt, and the crossings run no mismatch. The area
is that of slant_vco, and every other row is held on slant_vco_core with
the coil's model and the assembly's leads.

.. list-table::
   :header-rows: 1
   :widths: 16 14 22 22 8 8 10

   * - Row
     - Limit
     - Least
     - Greatest
     - Margin
     - Points
     - Status
   * - core_current
     - at most 3 mA
     - 2.339 at ss_cold_rc_low, VTUNE 1.2 V (crossing)
     - 2.578 at ff_hot_rc_low, VTUNE 0.6 V (crossing)
     - 0.422
     - 12 + 33
     - met
   * - startup
     - at most 200 ns
     - 51.36 at ff_hot_rc_low, VTUNE 0.6 V (crossing)
     - 78.9 at ss_hot, lscale 0.92, VTUNE 0 V (crossing)
     - 121
     - 12 + 33
     - met
   * - tuning_low
     - at most 2.35 GHz
     - 2.153 at tt, lscale 1.08 (crossing)
     - 2.319 at tt, lscale 0.92 (crossing)
     - 0.031
     - 1 + 2
     - met
   * - tuning_high
     - at least 2.55 GHz
     - 2.569 at tt, lscale 1.08 (crossing)
     - 2.793 at tt, lscale 0.92 (crossing)
     - 0.019
     - 1 + 2
     - met
   * - swing
     - at least 0.6 V
     - 0.7914 at ff_hot, VTUNE 0 V (crossing)
     - 3.201 at ss_cold_rc_low, VTUNE 1.2 V (crossing)
     - 0.191
     - 12 + 33
     - met
   * - pushing
     - at most 60 MHz/V
     - 0.4519 at tt, lscale 1.08, VTUNE 0 V (crossing)
     - 44.04 at ss_cold_rc_low, VTUNE 0.6 V (crossing)
     - 16
     - 12 + 33
     - met
   * - imbalance
     - at most 2 %
     - 0.008547 at tt, sample 35
     - 1.133 at tt, sample 32
     - 0.867
     - 40
     - met
   * - device_v
     - at most 1.95 V
     - 0.7979 at ff_hot, VTUNE 0 V (crossing)
     - 1.602 at ss_cold_rc_low, VTUNE 1.2 V (crossing)
     - 0.348
     - 12 + 33
     - met
   * - forward_v
     - at most 0.3 V
     - 0 at ff_cold, VTUNE 0 V
     - 0.04235 at ss_cold_rc_low, VTUNE 0.6 V (crossing)
     - 0.258
     - 12 + 33
     - met
   * - phase_noise (stretch)
     - at most -115 dBc/Hz
     - -128.9 at ss_cold_rc_low (crossing)
     - -118.3 at ff_hot (crossing)
     - 3.3
     - 4 + 11
     - met
   * - spur (stretch)
     - at most -40 dBc
     - -28.78 at tt
     - -28.78 at tt
     - -11.2
     - 1
     - **missed**
   * - phase_noise_band_ends (stretch)
     - at most -115 dBc/Hz
     - -130.4 at ss_cold_rc_low, VTUNE 1.2 V (crossing)
     - -114.5 at ff_hot, VTUNE 0 V (crossing)
     - -0.5
     - 8 + 22
     - **missed**
   * - tuning_low_lmodel
     - at most 2.35 GHz
     - 2.319 at tt, lscale 0.92
     - 2.319 at tt, lscale 0.92
     - 0.031
     - 1
     - met
   * - tuning_high_lmodel
     - at least 2.55 GHz
     - 2.569 at tt, lscale 1.08
     - 2.569 at tt, lscale 1.08
     - 0.0189
     - 1
     - met
   * - iref_pin (stretch)
     - at least 0.25 V
     - 0.3287 at ss_cold, VTUNE 0.6 V
     - 0.7346 at ff_hot, VTUNE 0 V (crossing)
     - 0.0787
     - 12 + 33
     - met
   * - iref_pin_low_supply (stretch)
     - at least 0.25 V
     - 0.2787 at ss_cold, VTUNE 1.2 V
     - 0.6846 at ff_hot, VTUNE 0 V (crossing)
     - 0.0287
     - 12 + 33
     - met
   * - area
     - at most 300000 um2
     - 286,644 at slant_vco's bounding box
     - 286,644 at slant_vco's bounding box
     - 13,356
     - 1
     - met

Every binding row is met at every point. The rows that miss are spur
(stretch) at tt; phase_noise_band_ends (stretch) at ff_hot, VTUNE 0 V
(crossing).

The phase noise is a Leeson estimate from the loaded tank's Q (VCO Core
manual, section Noise). A stretch row that misses stands on the pending list
with its reason. The spur's -40 dBc needs a tuning gain under 200 MHz/V,
which the second release's switched capacitor bank is to give.

Typical figures
---------------

The frequency at tt from the tuning bench of ``signoff run
signoff/vco.toml``:

.. list-table::
   :header-rows: 1

   * - VTUNE (V)
     - f (GHz)
     - tuning gain from the point before (MHz/V)
   * - 0
     - 2.2324
     -
   * - 0.3
     - 2.4077
     - 585
   * - 0.6
     - 2.5703
     - 542
   * - 0.9
     - 2.6467
     - 255
   * - 1.2
     - 2.6746
     - 93

The osc, startup, pushing and leeson benches at tt in the same run:

.. list-table::
   :header-rows: 1

   * - VTUNE (V)
     - current (mA)
     - swing (Vpp)
     - start-up (ns)
     - pushing (MHz/V)
     - device_v (V)
     - forward_v (V)
     - IREF (V)
     - IREF at VDD - 50 mV (V)
     - phase noise at 1 MHz (dBc/Hz)
   * - 0
     - 2.495
     - 1.581
     - 70.61
     - 4.323
     - 0.9774
     - 0
     - 0.5706
     - 0.5206
     - -123.1
   * - 0.6
     - 2.493
     - 2.083
     - 59.52
     - 28.8
     - 1.067
     - 0
     - 0.5706
     - 0.5206
     - -124.5
   * - 1.2
     - 2.481
     - 2.549
     - 64.73
     - 10.07
     - 1.283
     - 0.00831
     - 0.5706
     - 0.5206
     - -126.2

The imbalance over the 40 mismatch samples at tt and VTUNE = 0.6 V is 1.133
% at most and 0.4038 % on average. The spur bench gives -28.78 dBc at tt and
VTUNE = 0.3 V.

.. figure:: datasheet_tuning.png

   Frequency and differential swing against VTUNE at every corner of
   signoff/vco.toml, from the osc bench at 13 VTUNE points
   (``python -m slant.analysis.datasheet sweep``, which ``make datasheet``
   runs into build/datasheet/sweep). The grey band is 2.35 to 2.55 GHz.

.. figure:: datasheet_startup.png

   The envelope of the differential output, each period's peak-to-peak
   swing, in the startup bench of ``signoff run signoff/vco.toml`` at tt and
   at the corner and VTUNE of the slowest start-up. The dashed lines mark the
   start-up figure, 90 % of the settled swing.

.. figure:: datasheet_spectrum.png

   The spectrum of the differential output at tt in the spur bench of
   ``signoff run signoff/vco.toml``, with the 1 mV tone at 10 MHz on VTUNE.
   The third harmonic is the largest, and the even harmonics, which the
   differential output cancels, lie far lower.

Area
----

slant_vco covers 286,644 um2 (0.287 mm2), its bounding box in ``signoff run
signoff/vco_top.toml``.

.. figure:: vco_floorplan.png

   slant_vco, from ``make floorplan`` (VCO manual, section Floorplan).

Sign-off and open items
-----------------------

Only a run whose last line reads SIGNOFF PASS is signed off. The last
``signoff run`` of each configuration gave:

.. list-table::
   :header-rows: 1

   * - Configuration
     - Verdict
     - Open items
   * - signoff/vco.toml
     - SIGNOFF OPEN
     - 1
   * - signoff/vco_top.toml
     - SIGNOFF OPEN
     - 4
   * - signoff/spiral.toml
     - SIGNOFF OPEN
     - 5

slant_vco_core holds every row of its specification. Its one open item is
Magic's licon.16 marker on each varactor gate, a fault of the kit's rules
for which the own tap check stands in. The assembly slant_vco cannot be
released while its LVS and PEX stand open. Magic extracts the drawn coil as
one met5 net that joins OUTP, OUTN and CT, and signoff cannot match a
schematic that holds the coil's model, so the own assembly check stands in.
The coil's own LVS, PEX and figures are open for the same reason, with the
own spiral and coil checks in their place.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Item
     - Reason (to its first semicolon, as signoff/pending gives it)
   * - vco:drc:slant_vco_core/licon.16
     - tool: Magic's full rules flag the gate of every cap_var_lvt finger as a tap without a contact, 540 of 'All taps must be contacted (licon.16)' on the 540 fingers of the two banks, the same markers as on the bank's test key (primitives:drc:slant_varbank_tk/licon.16)
   * - vco_top:drc:slant_vco/licon.16
     - tool: Magic's full rules flag the gate of every cap_var_lvt finger as a tap without a contact, 540 of 'All taps must be contacted (licon.16)' in the core's two banks, the same markers as on slant_vco_core alone (vco:drc:slant_vco_core/licon.16)
   * - vco_top:lvs:slant_vco
     - tool: signoff printed 'fail slant_vco: the schematic holds ideal elements, which can't be drawn: xcoil/la, xcoil/rbvia4, xcoil/lb, xcoil/lc, xcoil/rdvia4 and 67 more', the coil being its lumped model in the schematic
   * - vco_top:pex:slant_vco
     - tool: on the extracted route signoff printed 'error slant_vco: build/merged/slant_vco.spice is not an extraction of this cell: la is no kit device, resistor or capacitor; lb is no kit device, resistor or capacitor; lc is no kit device, resistor or capacitor'
   * - vco_top:spec:swing
     - tool: signoff printed '9 of 9 runs gave no value: at tt vtune=0.0, build/merged/slant_vco.spice is not an extraction of this cell: la is no kit device, resistor or capacitor; lb is no kit device, resistor or capacitor; lc is no kit device, resistor or capacitor', and '9 of 9 runs gave no value: at tt vtune=0.0, xcoil has 4 nodes, and slant_vco_coil is not defined' with the coil's subcircuit left to [spice] include, since a bench runs only on an extracted cell (vco_top:pex:slant_vco)
   * - spiral:lvs:slant_spiral_tk
     - tool: signoff printed 'fail slant_spiral_tk: the schematic holds no device'
   * - spiral:pex:slant_spiral_tk
     - tool: signoff printed 'error slant_spiral_tk: slant_spiral_tk can't be extracted: the ports OUTP and OUTN are shorted
   * - spiral:spec:inductance
     - tool: signoff printed '3 of 3 runs gave no value: at tt, slant_spiral_tk can't be extracted: the ports OUTP and OUTN are shorted
   * - spiral:spec:quality
     - tool: signoff printed '3 of 3 runs gave no value: at tt, slant_spiral_tk can't be extracted: the ports OUTP and OUTN are shorted
   * - spiral:spec:resonance
     - tool: signoff printed '3 of 3 runs gave no value: at tt, slant_spiral_tk can't be extracted: the ports OUTP and OUTN are shorted
   * - slant:model:spiral
     - tool: the tank straps belong in the core's own extraction, but `signoff extract` with parasitics = "rc" printed 'the resistance extraction of slant_vco_core failed ... magic exited with -11', and the same on slant_varbank_min_tk and slant_varbank_tk (a single cap_var_lvt finger), while slant_pair_tk extracts
   * - slant:stretch:phase_noise
     - unmet at two crossings that signoff/vco.toml does not hold, both at VTUNE = 0 V, where the row phase_noise_band_ends holds: ff_hot (ff, 125 C, 1.14 V, res and cap high) gives -114.47 dBc/Hz with a loaded Q of 3.94, and ss_hot with the coil model at 0.92 times -114.66 dBc/Hz with a Q of 4.36, against at most -115 dBc/Hz (stretch) at 1 MHz
   * - slant:stretch:spur
     - unmet: the spur bench prints -28.78 dBc at tt against at most -40 dBc (stretch), the upper first sideband of a 1 mV tone at 10 MHz on VTUNE = 0.3 V, where the tuning gain is 714.6 MHz/V and the narrow-band FM sideband -28.94 dBc
