Complementary core
==================

slant_vco_cmos_core is the core of the second release, a complementary LC
oscillator that runs from 1.8 V. An nfet_01v8_lvt cross-coupled pair in deep
n-well sits under a pfet_01v8_lvt cross-coupled pair in its own n-well, and
the drains of both are the tank nodes OUTP and OUTN. A pfet_01v8_lvt current
source mirrors IREF 10:1 from VDD onto the PMOS sources (the node TOP), which
a MIM capacitor decouples to VSS, so VDD moves the outputs only through the
source's output resistance. Each tank node carries a bank of cap_var_lvt
fingers, gate on the node and well on VTUNE, and a MIM capacitor to VSS. The
coil's centre tap is not used. Every bench places the coil's model with the
assembly's leads (slant_vco_coil) between OUTP and OUTN, its centre tap left
open.

The switched capacitor bank and the output buffer are later steps of the
second release. Until the bank is placed, the banks of 40 fingers a side
cover one step of it and the tank MIM sets that step's place, so the band
rows of signoff/vco_cmos.toml are not judged yet, and the parameter code of
the benches changes nothing.

The layout is written by ``python -m slant.layout.cmos_core build/gds`` and
the schematic by ``slant/schematic/write.py`` (cells/slant_vco_cmos_core.spice).
Both take their sizes from one CmosCoreSizes object, slant.keys.CMOS_CORE,
so ``vco_cmos_core(layout, sizes)`` draws the core at other sizes in one
call. slant_vco_core takes its sizes the same way (slant.keys.CORE, a
CoreSizes).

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
     - supply, 1.8 V nominal; the mirror's sources and n-well, the PMOS
       pair's n+ ring and the n-well ring over the deep n-well's edge
   * - VSS
     - met1
     - ground; the outer p+ ring, the bank rings, the p-well tap of the
       NMOS pair and the bottom plates of the MIM capacitors
   * - VTUNE
     - met3
     - the wells of both banks, 0 V to 1.8 V
   * - IREF
     - met3
     - 100 uA sunk from the gate and drain of the mirror diode
   * - OUTP, OUTN
     - met4
     - tank nodes, on the top plates of the tank capacitors

Devices
-------

.. list-table::
   :header-rows: 1
   :widths: 22 30 48

   * - Block
     - Device
     - Size
   * - NMOS pair
     - nfet_01v8_lvt
     - 12 fingers of 5 um by 0.15 um per device (60 um), ABBA, one shorted
       dummy at each end, in deep n-well
   * - PMOS pair
     - pfet_01v8_lvt
     - 24 fingers of 5 um by 0.35 um per device (120 um), ABBA, one shorted
       dummy at each end, in its n-well inside an n+ ring at VDD
   * - banks
     - cap_var_lvt
     - 40 fingers of 2 um by 0.25 um per side, 4 rows
   * - mirror diode
     - pfet_01v8_lvt
     - 8 fingers of 15 um by 1 um (120 um)
   * - current source
     - pfet_01v8_lvt
     - 80 fingers of 15 um by 1 um (1200 um), 4 rows with the diode in the
       middle of each
   * - tank capacitors
     - cap_mim_m3_1
     - 23 um by 23 um per side
   * - decoupling capacitor
     - cap_mim_m3_1
     - 40 um by 40 um, TOP to VSS

The pairs, the source's device and the decoupling capacitor are those of the
topology study's complementary core at 1.8 V (Topology comparison, section
Starting point for the complementary core). Two things were changed from it.
The banks were cut from 270 to 40 fingers a side, about a seventh of the
first core's range, with the tank MIM grown from 12 um to 23 um, which put
the bias point's tank resonance at 2.42 to 2.50 GHz over VTUNE at tt in a
schematic run of the study's deck. On the extraction the step lies lower,
2.351 to 2.397 GHz at tt (table below), because the extraction adds about
100 fF from each output to VSS. The bank and the buffer re-size the fixed
capacitance when they land. The source was cut from 14:1 to 10:1, because
at 14:1 the drawn core gave device_v = 1.9502 V at ff_cold, VTUNE = 0.9 V
(``signoff sim`` on the merged extraction), against 1.95 V. The PMOS pair's
gate swings down to 60 mV under VSS there, with its body at VDD = 1.89 V.
At 10:1 the current falls by a quarter, the swing there by a tenth, and
the worst device_v to 1.9366 V.

Floorplan
---------

The centre column holds, from the bottom, the NMOS pair in its deep n-well,
the PMOS pair inside its n+ ring, the decoupling capacitor and the mirror.
The side columns are those of slant_vco_core, a bank in its own p+ ring
level with the decoupling capacitor and a tank capacitor level with the
mirror, OUTP on the left and OUTN on the right. Each tank node runs on an
8 um met4 strap in the gap between the columns, down to a met2 to met4 band
at each pair's drain bus. The PMOS pair's bands reach away from its source
bus, which runs out on met2 over the left side of its ring to a narrow riser
and a met2 to met4 pad beside the ring, and from there on met4 to the
decoupling capacitor's top plate and the mirror's output. The pad keeps the
source bus off the pair's own rows, because the source bus of a narrow PMOS
pair (the fault below) is too short for a via2. The deep n-well keeps
6.4 um from the PMOS pair's n-well (nwell.7, at least 4.5 um), as the ring
check prints. The core measures 123.68 um by 162.56 um, 20,105 um2
(slant_vco_cmos_core.area_um2).

Osc bench
---------

One run of benches/osc_cmos.sp at each corner, code and VTUNE point gives
every figure of the rows that the core can hold now. The supply is up from
the start, IREF steps from 0 to 100 uA at 1 ns, and a fixed-seed random
current of 2 uA rms into OUTP sets the level that the growth starts from,
as in the startup bench of slant_vco_core. Current, swing, frequency,
imbalance and the IREF pin are read over the 20 ns before 400 ns. VDD then
steps up by 50 mV at 400 ns and to 50 mV under its corner's value at 550 ns,
and each frequency is read over 40 periods after 100 ns of settling. The run
ends at 700 ns with the show table of every transistor.
``python -m slant.measure.osc_cmos``, the bench's post script, prints:

.. list-table::
   :header-rows: 1
   :widths: 26 74

   * - Figure
     - Read
   * - startup_ns
     - the startup bench's rule on the differential output up to 400 ns:
       the settled swing, the mean of the last 20 periods, must be at least
       0.6 Vpp and within 2 % between their first and last 10, else the
       figure is 400 ns; otherwise the end of the first period whose swing
       reaches 90 % of the settled one, less the 1 ns of the IREF step
   * - device_v, forward_v
     - every node's waveform from 1 ns to 400 ns, at the corner's supply
   * - pushing_mhz_per_v
     - the two frequencies after the steps, over the 100 mV between them
   * - vdsat_v, headroom_v
     - the current source's saturation voltage from the show table, and its
       least V_SD over the last 50 ns (at the lower supply) less it

tests/test_osc_cmos.py reads a healthy run, a dead one, one still growing at
the step and one that only starts after it, the pushing from two frequencies
in either order, and the headroom of a kept run at ss_cold against a hand
figure.

The pushing from the steps was compared once with a second simulation: the
same deck at VDD = 1.75 V and 1.85 V, each read over 380 to 400 ns at its
own supply (``signoff sim signoff/vco_cmos.toml osc --corner tt --at
vdd=1.75,1.85 --at vtune=0.9 --at code=0`` on commit 292329d), gives
2.39550 and 2.39739 GHz, 18.95 MHz/V, against 18.81 MHz/V from the steps
at tt and VTUNE = 0.9 V in the run below. The 100 ns of settling after each
step reads within 0.7 % of the two separate runs.

The merged netlist (``make merged``) keeps every capacitance that Magic
extracts, about 100 fF from each output to VSS, and holds no resistance of
the tank straps, since slant/wiring.py writes the first core's straps only.
The straps' resistance lowers the tank's Q, so the swing and start-up
figures below err on the good side by its share of the tank's loss, which
is not computed for this core.

A mismatch sample runs the same deck at tt, VTUNE = 0.9 V and code 0. The
imbalance row names the greater of codes 0 and 7, and code changes nothing
yet. The merged netlist keeps each bank as one instance, so each bank takes
one draw, which overstates its spread (VCO core, section Imbalance), and the
row is met on it.

Figures
-------

From ``signoff run signoff/vco_cmos.toml`` on commit d19ebe6, code 0; code 7
gives the same figures until the bank is placed. The run's spec took 261 s
on 8 cores for the 24 osc runs and the 40 mismatch samples, and 889 s on 2
cores in ``taskset -c 0,1 bash .ci/run`` on commit 3613928.

.. list-table::
   :header-rows: 1

   * - Corner
     - VTUNE (V)
     - f (GHz)
     - current (mA)
     - swing (Vpp)
     - start-up (ns)
     - pushing (MHz/V)
     - device_v (V)
     - forward_v (V)
     - V_SD / V_DSAT (V)
   * - tt
     - 0
     - 2.351
     - 1.116
     - 1.965
     - 33.22
     - 18.38
     - 1.801
     - 0.0007
     - 0.687 / 0.169
   * -
     - 0.9
     - 2.396
     - 1.114
     - 2.060
     - 32.96
     - 18.81
     - 1.808
     - 0.0077
     - 0.672 / 0.169
   * -
     - 1.8
     - 2.397
     - 1.114
     - 2.061
     - 32.96
     - 19.39
     - 1.808
     - 0.0078
     - 0.672 / 0.169
   * - ss_hot
     - 0
     - 2.289
     - 1.110
     - 1.291
     - 37.94
     - 27.50
     - 1.566
     - 0
     - 0.589 / 0.200
   * -
     - 0.9
     - 2.328
     - 1.112
     - 1.410
     - 36.36
     - 25.08
     - 1.595
     - 0
     - 0.603 / 0.200
   * -
     - 1.8
     - 2.329
     - 1.112
     - 1.410
     - 36.36
     - 25.08
     - 1.685
     - 0
     - 0.603 / 0.200
   * - ff_cold
     - 0
     - 2.368
     - 1.122
     - 2.315
     - 30.45
     - 8.83
     - 1.934
     - 0.0436
     - 0.725 / 0.149
   * -
     - 0.9
     - 2.425
     - 1.119
     - 2.379
     - 29.79
     - 6.91
     - 1.937
     - 0.0466
     - 0.708 / 0.149
   * -
     - 1.8
     - 2.430
     - 1.119
     - 2.390
     - 29.78
     - 9.45
     - 1.936
     - 0.0464
     - 0.706 / 0.149
   * - ss_cold
     - 0
     - 2.326
     - 1.055
     - 2.171
     - 39.28
     - 10.82
     - 1.739
     - 0.0288
     - 0.497 / 0.132
   * -
     - 0.9
     - 2.359
     - 1.053
     - 2.244
     - 38.74
     - 11.97
     - 1.741
     - 0.0314
     - 0.486 / 0.132
   * -
     - 1.8
     - 2.359
     - 1.054
     - 2.245
     - 38.74
     - 12.25
     - 1.831
     - 0.0314
     - 0.486 / 0.132

The worst of each row in the same run:

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 40

   * - Row
     - Limit
     - Worst
     - At
   * - core_current
     - at most 3 mA
     - 1.122 mA
     - ff_cold, VTUNE 0 V
   * - startup
     - at most 200 ns
     - 39.28 ns
     - ss_cold, VTUNE 0 V
   * - swing
     - at least 0.6 Vpp
     - 1.291 Vpp
     - ss_hot, VTUNE 0 V
   * - pushing
     - at most 60 MHz/V
     - 27.50 MHz/V
     - ss_hot, VTUNE 0 V
   * - imbalance
     - at most 2 %
     - 1.071 %
     - tt, sample 15 of 40
   * - device_v
     - at most 1.95 V
     - 1.9366 V
     - ff_cold, VTUNE 0.9 V (PMOS gate to body)
   * - forward_v
     - at most 0.3 V
     - 0.0466 V
     - ff_cold, VTUNE 0.9 V

The device_v margin is 13 mV. The PMOS pair's gate to its body at VDD sets
it at ff_cold, where the outputs swing below VSS. A body on TOP, the pair's
sources, would take the source's V_SD, about 0.7 V there, off it, but the
plan puts the pair's n+ ring at VDD, and the row is met as drawn.

Current source at ss_cold
-------------------------

The source feeds TOP from VDD. If it left saturation, the outputs' common
mode would follow VDD and the pushing row would break first. At ss_cold and
the lower supply of 1.66 V its least V_SD is 0.486 to 0.497 V against a
V_DSAT of 0.132 V, 0.354 V of headroom, the least of every corner. The
mirror diode's VSG of 0.8109 V less the source's threshold of 0.6886 V gives
a square-law saturation voltage of 0.122 V against the model's 0.132 V
(tests/test_osc_cmos.py, on the run kept in tests/cases/osc_cmos).

Against slant_vco_core
----------------------

.. list-table::
   :header-rows: 1
   :widths: 28 36 36

   * -
     - slant_vco_core, 1.2 V
     - slant_vco_cmos_core, 1.8 V
   * - current
     - 2.366 to 2.525 mA
     - 1.053 to 1.122 mA
   * - swing
     - 0.990 to 2.907 Vpp
     - 1.291 to 2.390 Vpp
   * - pushing
     - 4.32 to 39.9 MHz/V
     - 6.91 to 27.5 MHz/V
   * - area
     - 24,876 um2
     - 20,105 um2

The first core's figures are from ``signoff run signoff/vco.toml`` in the
datasheet's run (Datasheet, section Specification), its area from its
layout's bounding box. The complementary core carries under half the
current for a swing that is higher at ss_hot, its worst corner, and its
pushing is lower. Its banks are a seventh of the first core's, which
accounts for most of its smaller area.

Faults
------

.. list-table::
   :header-rows: 1
   :widths: 24 46 30

   * - Fault
     - Planted by
     - Caught by
   * - pmos_pair_width_cut
     - tests/faults/pmos_pair_width_cut.patch, which cuts the PMOS pair
       from 24 fingers of 5 um to 4 fingers of 0.42 um
     - spec:startup
   * - guard_ring_deleted
     - tests/faults/guard_ring_deleted.py on the copy's built core
     - the own ring check
   * - dnw_deleted
     - tests/faults/dnw_deleted.py on the copy's built core
     - the own ring check

A cut of the finger width alone does not stop the core. With 24 fingers of
0.42 um the PMOS pair still passes the current, and the NMOS pair alone gives
enough gain: the topology study's deck with those sizes started in 32.5 ns
at tt and 29.2 ns at ff_cold (VTUNE = 0.9 V), and with 4 fingers of 1 um in
40.7 ns at tt. The fault therefore also cuts the fingers to the pattern's
least, 4, and that core did not start at tt in 400 ns.

Open items
----------

The band rows, band_overlap and tuning_gain wait for the switched capacitor
bank and its tuning bench, and output_power, buffer_current and load_pull
for the output buffer. The stretch rows phase_noise and spur have no bench
on this core yet. Magic's licon.16 marker on each varactor gate stands as a
'tool:' row, as on the first core. signoff/pending gives each with its
reason.
