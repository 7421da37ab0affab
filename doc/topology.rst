Topology comparison
===================

The thesis compares PMOS-only, NMOS-only and complementary LC cores ("CMOS
RF VCO Design with Substrate Noise Consideration", section 4.3, and VCO1
against VCO3 in Chapter 5, Tables 5.1 to 5.3). This study repeats that
comparison on SKY130 with one tank, so that the second release's
complementary core starts from sizes that have been simulated. Three cores
run at 1.2 V, and the complementary core runs once more at 1.8 V, the supply
of the second release.

Cores
-----

Every core has slant_vco_coil between its outputs, the two 270-finger
cap_var_lvt banks of slant_vco_core (2 um by 0.25 um fingers, wells on
VTUNE), 20 fF of bench load per side and the kit's continuous models. Its
decks are written by ``slant/analysis/topology.py`` with each kit device as
one instance, m equal to its fingers. The NMOS-only core holds exactly the
devices of slant_vco_core's schematic, which a test checks. The PMOS-only
core uses the extracted test key slant_pair_p_tk, merged by
``slant.netlist``. The other pairs have no key at their size and are
schematic devices.

Each pair is sized so that its core starts at ss_hot with VTUNE = 0 V with
the NMOS-only core's margin. The margin is the pair's negative conductance,
the sum of its transistors' gm over 4, against the tank's loss conductance
with that gm taken out, at the tank's resonance at the bias point. Each
core's fixed MIM is then trimmed so that its band at tt covers 2.35 to
2.55 GHz. The bands differ in width, so at tt the cores lie within 81 MHz
of one another at VTUNE = 0 V and up to 303 MHz apart at 1.2 V, and each
figure is to be read with its frequency (column f of the tables).

NMOS-only, slant_vco_core's schematic:

.. list-table::
   :header-rows: 1
   :widths: 28 30 42

   * - Device
     - Size
     - Connection
   * - pair, nfet_01v8_lvt
     - 2 x 12 fingers of 5 um by 0.15 um
     - drains on OUTP and OUTN, sources on VSS
   * - current source, pfet_01v8_lvt
     - 192 fingers of 15 um by 1 um, 24:1 on an 8-finger diode
     - 2.4 mA from 100 uA into CT, the coil's centre tap
   * - decoupling, cap_mim_m3_1
     - 40 um by 40 um
     - CT to VSS
   * - tank MIM, cap_mim_m3_1
     - 14.4 um by 14.4 um per side
     - each output to VSS
   * - banks
     - 270 fingers per side
     - gates on the outputs

PMOS-only:

.. list-table::
   :header-rows: 1
   :widths: 28 30 42

   * - Device
     - Size
     - Connection
   * - pair, pfet_01v8_lvt (slant_pair_p_tk)
     - 2 x 48 fingers of 5 um by 0.35 um
     - drains on OUTP and OUTN, sources on TAIL, n-well on VDD
   * - current source, pfet_01v8_lvt
     - 464 fingers of 15 um by 1 um, 58:1
     - 5.8 mA from 100 uA into TAIL
   * - decoupling, cap_mim_m3_1
     - 40 um by 40 um
     - TAIL to VSS
   * - bank coupling, cap_mim_m3_1
     - 46 um by 46 um per side
     - each output to its bank's gates
   * - gate bias, res_xhigh_po_0p69
     - 20 um long per side
     - each bank's gates to 0.58 V
   * - tank MIM, cap_mim_m3_1
     - 1 um by 1 um per side
     - each output to VSS
   * - coil
     - slant_vco_coil
     - centre tap on VSS

The coil holds the PMOS-only core's outputs at 0 V, where the banks would
barely tune (Design review, finding 17). Their gates are therefore coupled
through MIM capacitors and biased at 0.58 V, the NMOS-only core's common mode
at tt and VTUNE = 0.6 V (0.581 V in the run below). The bias is an ideal
source in the decks.

Complementary at 1.2 V:

.. list-table::
   :header-rows: 1
   :widths: 28 30 42

   * - Device
     - Size
     - Connection
   * - NMOS pair, nfet_01v8_lvt
     - 2 x 24 fingers of 5 um by 0.15 um
     - sources on VSS
   * - PMOS pair, pfet_01v8_lvt
     - 2 x 28 fingers of 5 um by 0.35 um
     - sources and n-well on VDD
   * - tank MIM, cap_mim_m3_1
     - 2 um by 2 um per side
     - each output to VSS
   * - coil
     - slant_vco_coil
     - centre tap open

A pfet source on top of this stack would sit in triode and leave the core
dead at ss, -40 C, 1.14 V (Design review, finding 16), so the core runs
without a source. Its current is set by the two pairs alone and spreads over
the corners, as the table of currents shows.

Complementary at 1.8 V:

.. list-table::
   :header-rows: 1
   :widths: 28 30 42

   * - Device
     - Size
     - Connection
   * - NMOS pair, nfet_01v8_lvt
     - 2 x 12 fingers of 5 um by 0.15 um
     - sources on VSS
   * - PMOS pair, pfet_01v8_lvt
     - 2 x 24 fingers of 5 um by 0.35 um
     - sources on TOP, n-well on VDD
   * - current source, pfet_01v8_lvt
     - 112 fingers of 15 um by 1 um, 14:1
     - 1.4 mA from 100 uA into TOP
   * - decoupling, cap_mim_m3_1
     - 40 um by 40 um
     - TOP to VSS
   * - tank MIM, cap_mim_m3_1
     - 12 um by 12 um per side
     - each output to VSS
   * - coil
     - slant_vco_coil
     - centre tap open

Runs
----

The study runs at tt, ss_hot, ss_cold and the crossing ff_hot (ff, 125 C,
the low supply, res and cap high), and at VTUNE 0, 0.6 and 1.2 V. The low
supply is 1.14 V for the 1.2 V cores and 1.71 V at 1.8 V. Each point has
three runs:

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Run
     - Figures
   * - start-up
     - 400 ns from the bias step (IREF from 0 to 100 uA at 1 ns, or the
       supply for the complementary core at 1.2 V) with a fixed-seed random
       current of 2 uA rms into OUTP. The start-up time is read as the
       startup bench of slant_vco_core reads it, and a run that does not
       settle at 0.6 Vpp or more prints its length. Current, swing,
       frequency, the common mode and the current source's V_SD are read
       over the last 20 ns, its V_DSAT from the show table at the last step,
       and device_v and forward_v from every node from 1 ns on.
   * - pushing
     - two 100 ns runs from the bias point at the supply plus and minus
       50 mV, the frequency over 40 periods after 80 ns and the swing over
       the last 20 ns.
   * - bias point
     - the show table, the tank's differential impedance from 1.8 to
       3.2 GHz and a noise run over the same span.

Two more 100 ns runs at VTUNE 0.55 and 0.65 V give the tuning gain at mid
band for each corner. The band is the lowest and highest frequency of the
start-up runs at VTUNE 0 and 1.2 V.

A 100 ns run starts from the bias point with a kick, and a core that does
not oscillate still rings after it for some tens of nanoseconds, long
enough to give a frequency. A gain or pushing figure is therefore read only
where both of its runs swing at least 0.6 Vpp over their last 20 ns, the
start-up threshold of slant_vco_core's startup bench, and a band only where
both of its start-up runs settle. Any other shows -- in the table with the
reason beneath it.

Phase noise
~~~~~~~~~~~

The loaded Q, Rp and the signal power come from the bias point's impedance
and the settled swing, as the leeson bench of slant_vco_core takes them, and
the phase noise at 1 MHz is the Leeson expression of the thesis (section
4.2.3, equation 4.14) with the 1/f^3 corner at 0. The noise factor is each
core's own::

    F = 1 + (S_pair / M + S_other) / (4 k T G)

S is a transistor's noise current across the tank at the oscillation
frequency, its output noise in ngspice's noise analysis at the bias point
over |Z|^2, with Z the tank's impedance from the same bias point. The kit's
models give each device's channel, resistance and flicker noise. S_pair is
the sum over the cross-coupled transistors and S_other over every other
transistor (the current source and its diode). G = 1/Rp is the tank's loss,
and M the start-up margin at the bias point. Dividing the pair's noise by M
follows the linear picture of the Leeson model, in which the pair's average
negative conductance equals the loss once the swing has settled. The
cap_var_lvt model has no noise source, so the passive elements' noise is
taken as 4 k T G and is not summed from the noise run.

The estimate holds white noise at the oscillation frequency only. It leaves
out the current source's noise near twice the frequency, which the pair
mixes down, any time variation of the noise over a period, and the 1/f^3
region. The thesis's claim that PMOS devices have about 10 dB less flicker
noise is therefore not tested by this estimate.

Checks
~~~~~~

tests/test_topology.py holds the study's own figures against a second
simulation or a hand calculation:

* the NMOS pair's negative conductance from a DC sweep of +-10 mV of its
  differential current against half the operating point's gm, within 10 %;
  the PMOS pair's is 12 % under it, since its output conductance at the
  PMOS-only core's operating point is about 12 % of its gm, which stands as
  a listed miss; against (gm - gds) / 2 the NMOS pair agrees within 2 % and
  the PMOS pair lies 2.5 % under, a second listed miss;
* the start-up margin of the NMOS-only core at tt and VTUNE = 0 V against
  gm over twice the tank's parallel conductance 1/(Q w L), with the printed
  Q and the coil's 3.96 nH at 245 MHz (Tank inductor), within 10 %;
* the noise current of a 2 kohm resistor across the tank, through the same
  |Z|^2, against 4 k T / R within 1 %;
* the reader: a dead run, a core that starts only at some VTUNE points,
  unequal figures in both orders where the table picks the best core, a
  limit just past, and a missing or garbled result file;
* the gain and pushing runs: swings of 0.599 and 0.601 Vpp, one run of a
  pair ringing and the other oscillating in either order, and a missing or
  garbled gain run, which fails;
* the claims of VCO1 against VCO3: unequal figures in both orders, and a
  corner where one core does not oscillate, which leaves the verdict;
* the share of the bank's change that the PMOS-only core's coupling MIM
  lets through, (C_c / (C_c + C_b))^2, against the change of the simulated
  MIM and bank in series between VTUNE 0.55 and 0.65 V, within 2 % (0.793
  both, on commit d5779d8).

Results
-------

``make topology`` runs the study (200 runs) and writes the table below and
doc/topology_table.csv. A figure marked with an asterisk misses its row: the
rows of the first release's specification for the 1.2 V cores, those of the
second release's for the core at 1.8 V, and the kit's 1.95 V and 0.3 V for
device_v and forward_v. The band rows hold at tt for the first release and
at every corner for the second.

The table is from the run of ``make topology`` on commit 149004a (200 runs,
285 s on 6 workers). Every figure of the four cores equals that of the
earlier run on commit 87bf2b8, and the table adds slant_vco_cmos_core at the
second release's corners (section below). The run on commit 87bf2b8 itself
equalled the one on commit 804a76f, except two figures that came from runs
that do not oscillate and show --: the complementary core's gain at ss_cold
at 1.2 V, which read 106 MHz/V from 8 and 15 mVpp of ringing, and its
pushing at ss_cold and VTUNE 1.2 V, which read 2526 MHz/V although the run
at the lower supply does not start.

.. include:: topology_table.rst

The core at 1.8 V at the specification's corners
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The study's own corners run both supplies at their low end, so the
complementary core at 1.8 V runs once more with slant_vco_cmos_core's sizes
(Complementary core) at the corners of signoff/vco_cmos.limits.toml: tt at
1.8 V, ss_hot and ss_cold at 1.71 V, and ff_cold (ff, -40 C, res and cap
low) at 1.89 V, at VTUNE 0, 0.9 and 1.8 V. Its pairs, source device and
decoupling are those of the core above. Its banks are 40 fingers a side, one
step of the later switched bank, with a 23 um tank MIM, and its source is
10:1. The comparison tables leave it out, since they hold every core at the
study's own corners.

In this run it meets every row that it can be held to without the bank and
the buffer. The current lies within 1.050 to 1.119 mA, the swing is at least
1.418 Vpp (ss_hot, VTUNE 0 V), start-up takes at most 34.9 ns and pushing
at most 28.8 MHz/V, and the source keeps at least 0.381 V above V_DSAT
(ss_cold). device_v reaches 1.938 V at ff_cold, 12 mV inside 1.95 V, from
the PMOS pair's gate to its body at VDD as the outputs swing below VSS. At
14:1, the study's ratio, the same core gave 1.952 V there (the run on commit
654abd4), so the source was cut to 10:1. Its one step of band, 2.40 to
2.55 GHz over the corners, misses band_low everywhere, as it must until the
bank lands, and its gain at mid band is 13 to 68 MHz/V.

Thesis claims
~~~~~~~~~~~~~

Each claim of section 4.3 and of Chapter 5 against the figures of the run
on commit 87bf2b8:

.. list-table::
   :header-rows: 1
   :widths: 34 12 54

   * - Claim
     - Verdict
     - Figures
   * - Cores without a tail source have better phase noise, since the tail
       source dominates the 1/f^3 region.
     - not tested
     - The estimate holds no 1/f^3 region.
   * - Without a tail source the frequency is more sensitive to the supply.
     - holds
     - The complementary core at 1.2 V pushes 293 to 929 MHz/V where it
       oscillates at both supplies, against at
       most 44, 122 and 49 MHz/V for the three cores with a source.
   * - Complementary draws less current, since the current is reused.
     - holds
     - At every point where it oscillates the complementary core at 1.2 V
       gives more swing per mA than the NMOS-only core (1.23 against
       0.88 V/mA at tt, VTUNE = 0.6 V), and at 1.8 V it gives the most of
       all, at least 0.61 V/mA against 0.39 for NMOS-only.
   * - Complementary has more noise sources than the single-type cores.
     - partly
     - Its noise factor, 1.85 to 2.57 where it oscillates at 1.2 V, lies
       above the PMOS-only core's 1.70 to 1.88 and mostly below the
       NMOS-only core's 2.51 to 2.96. The kit's 0.15 um NMOS has more
       channel noise for its gm than the 0.35 um PMOS, which outweighs the
       count of transistors.
   * - PMOS devices show about 10 dB less flicker noise.
     - not tested
     - The estimate holds no flicker noise.
   * - PMOS-only has the best phase noise.
     - holds, at a cost
     - PMOS-only is best at every corner, -120.8 dBc/Hz at worst against
       -114.5 for NMOS-only, and has the best figure of merit, 179.4 dB
       against 176.6 dB at worst. It needs 4.9 to 6.0 mA for the same
       margin, against 3 mA allowed, and its swing about 0 V puts up to
       2.34 V across its devices.
   * - PMOS-only has less pushing, since the coil holds the outputs at 0 V.
     - does not hold
     - At ss_cold it pushes 120 and 122 MHz/V at VTUNE 0.6 and 1.2 V,
       against 44 MHz/V at worst for NMOS-only. Its source has 0.02 V above
       V_DSAT there, so the current follows the supply. At tt it pushes 14
       to 29 MHz/V against 3 to 36 MHz/V.
   * - PMOS in its n-well picks up less substrate noise.
     - not tested
     - This study has no substrate. The n-well key of the isolation study
       (Isolation) measures the well's own isolation.
   * - VCO3 (complementary) has a lower tuning gain than VCO1.
     - does not hold
     - VCO1 is the PMOS-only core (section 5.1, Fig. 5.1). At mid band its
       gain is 152, 156, 130 and 253 MHz/V at tt, ss_hot, ss_cold and
       ff_hot, against 410, 277, none and 418 MHz/V for the complementary
       core at 1.2 V, which does not oscillate at ss_cold, and 306, 203, 232
       and 376 MHz/V at 1.8 V. The complementary core is higher at every
       corner where both oscillate, at both supplies. The PMOS-only core's
       gain is lowered by its coupling MIM, 4.26 pF against 0.523 pF of bank
       at mid band, which passes 0.793 of the bank's change. At 1/0.793 of
       its figures, about 164 to 319 MHz/V, it would still lie under the
       complementary core's at every corner, if by only 6 MHz/V at ss_hot
       against the core at 1.8 V. Against NMOS-only (395 MHz/V at tt) the
       complementary core at 1.2 V is higher at tt and lower at ss_hot and
       ff_hot. The thesis's VCO3 also had a control range of 0 to 2.5 V
       against 0 to 1.3 V for VCO1, which this study does not repeat.
   * - VCO1 (PMOS-only) simulates lower phase noise than VCO3.
     - holds
     - At VTUNE = 0.6 V at every corner where both oscillate: -129.7,
       -124.8, -131.7 and -122.5 dBc/Hz for PMOS-only at tt, ss_hot,
       ss_cold and ff_hot, against -124.5, -120.7, none and -119.5 for the
       complementary core at 1.2 V and -124.0, -120.2, -126.5 and -118.2 at
       1.8 V.

The table of VCO1 against VCO3 under the study's table gives these verdicts
from the run.

Topology for SKY130 at 1.2 V
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The NMOS-only core is the topology to use at 1.2 V. As a schematic it
misses only tuning_low at tt, by 0.25 MHz (2.3503 GHz), since its MIM was
sized for the extracted core, whose band is wider (VCO core, section Band),
and the phase-noise stretch row at ff_hot with VTUNE = 0 V. The PMOS-only
core needs about twice its current for the same margin, because the PMOS
pair at 0.35 um has less gm for its current and more capacitance, and that
capacitance leaves its band 200.8 MHz wide with the tank MIM at its
smallest, 1 um. It misses core_current at every point, device_v at tt and
ss_cold, pushing at ss_cold, and tuning_high by 0.4 MHz (2.5496 GHz). The
complementary core without a source does not start at ss_cold with VTUNE 0
or 0.6 V, pushes several hundred MHz/V wherever it oscillates and draws 3.57 mA at
ff_hot.

Starting point for the complementary core
-----------------------------------------

The second release's slant_vco_cmos_core should start from the core at
1.8 V above:

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Item
     - Value
   * - NMOS pair
     - 2 x 12 fingers of 5 um by 0.15 um, the NMOS kind of
       cross_coupled_pair
   * - PMOS pair
     - 2 x 24 fingers of 5 um by 0.35 um, the PMOS kind of
       cross_coupled_pair
   * - current source
     - pfet_01v8_lvt, 15 um by 1 um fingers, 14:1 from 100 uA, with 40 um by
       40 um of decoupling on the PMOS sources
   * - tank MIM with these banks
     - 12 um by 12 um per side
   * - start-up margin at ss_hot, VTUNE = 0 V
     - 1.77
   * - current
     - 1.39 to 1.57 mA
   * - swing
     - 0.96 Vpp at ff_hot with VTUNE = 0 V, 1.43 Vpp at ss_hot, up to
       2.78 Vpp
   * - start-up
     - 32 to 40 ns
   * - source V_SD over V_DSAT
     - at least 0.237 V
   * - device_v, forward_v
     - at most 1.84 V and 0.045 V
   * - phase noise at 1 MHz
     - -114.7 to -127.0 dBc/Hz

With one bank and no switched capacitors it misses rows of the second
release's specification: tuning_gain at every corner (203 to 376 MHz/V at
mid band against 200 MHz/V), band_low at ss_hot and ss_cold (2.386 and
2.434 GHz against 2.35 GHz), and the phase-noise stretch row at ff_hot with
VTUNE = 0 V (-114.7 dBc/Hz). The switched capacitor bank is to take the gain
down and widen the band. The output buffer and its load are not in this
study, so output_power, buffer_current and load_pull are not estimated, and
the buffer's capacitance will lower the band.

slant_vco_cmos_core takes these sizes with three changes: banks of 40
fingers a side with a 23 um tank MIM, one step of the later switched bank,
and a 10:1 source, which keeps device_v inside 1.95 V at ff_cold (section
The core at 1.8 V at the specification's corners).
