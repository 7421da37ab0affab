Crossings
=========

The specification's ranges allow corners that signoff/vco.toml does not
hold. Its four corners are tt, ss_hot (ss, 125 C, 1.14 V, res and cap high),
ff_cold (ff, -40 C, 1.26 V, res and cap low) and ss_cold (ss, -40 C,
1.14 V, res and cap high). The crossings run takes every bench of
slant_vco_core once more, outside CI, at those four corners and at the
crossings below, and holds every figure against its row.

.. list-table::
   :header-rows: 1
   :widths: 18 10 10 10 14 38

   * - Crossing
     - Process
     - Supply
     - Temp.
     - Res and cap
     - Why
   * - ss_cold
     - ss
     - 1.14 V
     - -40 C
     - high
     - ss at -40 C, where the mirror's source-gate voltage is largest, and
       a corner of signoff/vco.toml already
   * - ff_hot
     - ff
     - 1.14 V
     - 125 C
     - high
     - fast transistors at the hot, low-supply end with passives high, where
       the swing at VTUNE = 0 V was lowest in the planning runs (VCO core,
       section Band)
   * - ff_hot_rc_low
     - ff
     - 1.14 V
     - 125 C
     - low
     - the same with the passives that go with ff
   * - ss_cold_rc_low
     - ss
     - 1.14 V
     - -40 C
     - low
     - passives low against slow transistors
   * - sf, fs
     - sf, fs
     - 1.2 V
     - 27 C
     - typical
     - the skewed processes
   * - tt, ss_hot, ff_cold with lscale 0.92 and 1.08
     - 
     - 
     - 
     - 
     - every inductor of the coil model at 0.92 and 1.08 times its value,
       the model's spread against the kit's coils (Tank inductor)

Running it
----------

``make crossings`` builds the layout and the merged netlist, and then runs
``python -m slant.analysis.crossings run build/crossings``. That writes
build/crossings/vco.toml, a copy of signoff/vco.toml with the crossings
added as corners, and runs four ``signoff sim`` commands on it, each with
``--samples 0`` and its own folder:

- corners runs the osc, startup, pushing and leeson benches at the nine
  corners and VTUNE 0, 0.6 and 1.2 V.
- corners_tuning runs the tuning bench, which sweeps VTUNE itself, at the
  nine corners, with ``--at lscale=1`` so that the coil-spread rows keep
  the model's own coil there.
- lscale runs the osc, startup, pushing and leeson benches at tt, ss_hot
  and ff_cold, lscale 0.92 and 1.08 and the three VTUNE points.
- lscale_tuning runs the tuning bench at tt, ss_hot and ff_cold, lscale
  0.92 and 1.08.

``python -m slant.analysis.crossings table build/crossings
doc/crossings_table.rst`` then writes the tables below from each run's
spec/values.csv, which holds signoff's reading of every figure that a row
judges, and from the logs of the pushing runs, which hold the headroom, and
of the leeson runs, which hold the loaded Q. It exits non-zero when a point
gives no value. signoff sim itself exits non-zero
when a row misses. It does so in both tuning runs, because it holds the
tuning rows at every corner it is given, while they are specified at tt
only. The table shows those frequencies in brackets and does not judge
them. The mismatch row
imbalance is specified at tt and is left out (``--samples 0``).

Headroom of the current source
------------------------------

The pfet_01v8_lvt current source feeds the coil's centre tap CT from VDD.
If it left saturation, the output common mode would follow VDD, and the
pushing row would break while current and swing still pass. The pushing
bench therefore prints, at its lower supply (VDD - 50 mV), vsd_v, the least
of VDD - V(CT) over its 80 to 100 ns window, and ends with ngspice's
``show m : vdsat vgs vth vds id`` table of every transistor at the last
step. ``python -m slant.measure.headroom --drain ct --gate iref --source vdd``, the
bench's post script, finds the source in the deck that ran as the
transistors with their gate on IREF and their drain and source on CT and
VDD, and prints vdsat_v, its saturation voltage from the table, and
headroom_v = vsd_v - vdsat_v. The table gives them as V_SD - V_DSAT.

As a hand calculation, at ss_cold, VTUNE = 0.6 V and 1.09 V, the
source's VSG of 0.8107 V less its threshold of
0.6886 V gives a square-law saturation voltage of 0.122 V against the
model's 0.131 V, and a headroom of 0.329 V against the printed 0.320 V.
tests/test_headroom.py holds the two within 30 mV, on a run of the pushing
bench kept in tests/cases/headroom. The sine-source testbenches of
tests/test_tuning_pushing_benches.py hold vsd_v to the lower supply less
the crest of a known ripple on CT within 0.2 mV.

Results
-------

From ``make crossings`` on commit a1f0213, whose four runs took 1061 s on
6 cores (506, 130, 356 and 69 s in the order above). Every row that gates
holds at every crossing, and the source keeps at least 0.19 V of headroom.
The stretch row phase_noise_band_ends misses at two crossings, both at
VTUNE = 0 V (the phase-noise item of the list below). The misses are listed
in signoff/pending (slant:stretch:phase_noise) and not added to
signoff/vco.toml as corners, because a stretch row gates nothing there.
Every figure of the first table is the same as in the run on commit
7d1c5db (the two tables diffed). That run judged the phase_noise row at
every VTUNE point, and this one holds it at the leeson deck's own 0.6 V
only, which moves its worst crossing from ff_hot at 0 V to ff_hot at
0.6 V.

.. include:: crossings_table.rst

The worst crossing of each row, from the same run:

- Core current: 2.578 mA at ff_hot_rc_low, VTUNE = 0.6 V, against 3 mA. The
  mirror holds the current within 2.34 to 2.58 mA over every crossing.
- Swing: 0.791 Vpp at ff_hot, VTUNE = 0 V, against 0.6 Vpp. There the
  varactors are in accumulation with their lowest Q, the coil and straps
  at their high resistance and 125 C, and the pair at 1.14 V. ss_hot with
  the smaller coil (lscale 0.92) is next, at 0.869 Vpp.
- Start-up: 78.9 ns at ss_hot, lscale 0.92, VTUNE = 0 V, against 200 ns.
  ss_hot is the slowest crossing at each lscale.
- Pushing: 44.0 MHz/V at ss_cold_rc_low, VTUNE = 0.6 V, against 60 MHz/V.
  Every crossing's greatest pushing falls at VTUNE = 0.6 V, although the
  tuning gain at tt is larger at 0 V (502 against 387 MHz/V in VCO core,
  section Band), and the run does not show why. ss_cold at the same
  point gives 34.9 MHz/V, and ff_cold with lscale 0.92 40.2 MHz/V.
- Headroom (no row): 0.190 V at ss_hot, lscale 0.92, VTUNE = 0 V, where CT
  sits highest, 0.701 V at the lower supply of 1.09 V (V_SD 0.389 V against
  V_DSAT 0.199 V). V_DSAT is largest at 125 C, 0.199 V at ss and 0.219 V
  at ff. At ss_cold, the case that the
  second review of the plan feared, it is 0.298 to 0.325 V, and at
  ss_cold_rc_low 0.217 V at VTUNE = 1.2 V.
- IREF pin: 0.329 V in the osc bench and 0.279 V at the pushing bench's
  lower supply, both at ss_cold, against 0.25 V. The pin depends only on
  the mirror diode, so ss_cold_rc_low gives the same.
- device_v: 1.602 V at ss_cold_rc_low, VTUNE = 1.2 V, against 1.95 V, with
  the largest swing of the run, 3.20 Vpp.
- forward_v: 0.042 V at ss_cold_rc_low, VTUNE = 0.6 V, against 0.3 V.
- Phase noise (stretch rows phase_noise and phase_noise_band_ends, the
  same limit of -115 dBc/Hz at 1 MHz): the phase_noise row names no VTUNE
  and is held at the leeson deck's 0.6 V, the band-ends row at 0 and 1.2 V,
  as in signoff/vco.toml. The worst corner of signoff/vco.toml is ss_hot at
  VTUNE = 0 V, -116.1 dBc/Hz with a loaded Q of 4.54. The worst crossing is
  ff_hot at VTUNE = 0 V, -114.5 dBc/Hz with a loaded Q of 3.94, 0.53 dB past
  the band-ends row; ss_hot with the smaller coil (lscale 0.92) at VTUNE = 0 V
  is next, -114.7 dBc/Hz at a Q of 4.36, also past it. Every other point
  meets its row, the nearest ff_hot_rc_low at VTUNE = 0 V with -119.9
  dBc/Hz. At VTUNE = 0.6 V, the phase_noise row's point, the closest is
  ff_hot with -118.3 dBc/Hz and a Q of 4.88.
  Against ss_hot at the same VTUNE and temperature, the bench's log at
  ff_hot gives a lower Q (3.935 against 4.541, 1.24 dB in the Leeson
  expression) and a lower signal power (-4.43 against -3.35 dBm, 1.08 dB),
  and a lower tank frequency (2.078 against 2.223 GHz, 0.59 dB the other
  way): 1.74 dB in all against the printed 1.66 dB. At VTUNE = 0 V the
  varactors are in accumulation with their lowest Q, and at ff_hot the
  swing is the least of the run.
- Band: at tt the band runs from 2.232 to 2.675 GHz, from 2.319 GHz at
  lscale 0.92 and to 2.569 GHz at lscale 1.08, inside the tuning rows. The
  rows hold at tt only. Elsewhere the lowest frequency reaches 2.368 GHz at
  sf and 2.360 GHz at ss_cold_rc_low, and the highest 2.520 GHz at ff_cold
  with lscale 1.08, outside the tt limits.

What the run does not cover
---------------------------

The run holds the crossings listed above and no others: ss at -40 C with
1.26 V, ff at -40 C with 1.14 V, and tt at the ends of the supply and
temperature ranges are not run. The coil's spread is run only at tt, ss_hot
and ff_cold. The tuning and pushing benches read 40 periods after 80 ns of
a 100 ns run, so they give no value below about 2.01 GHz. This is reached
at ff_hot with lscale 1.08 (ff_hot's lowest frequency is 2.086 GHz at
lscale 1), which is not a crossing of this run. It was seen in the first
run of this change, before the corners' tuning run set lscale back to 1,
when the coil-spread rows took their own lscale at every corner.

The phase noise misses at ff_hot and at ss_hot with lscale 0.92, both at
VTUNE = 0 V; ff_hot with lscale 0.92, where the two would meet, is not run.
The spur bench runs at tt in signoff/vco.toml and at no crossing, and the
mismatch samples of the imbalance row are left out (``--samples 0``).
