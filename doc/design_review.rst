Design review
=============

The SLANT architecture describes slant_vco, a 2.4 GHz NMOS cross-coupled LC
oscillator at 1.2 V on SKY130, together with the layout primitives, benches and
sign-off configurations that build it. The plan was reviewed once against the
specification before any design work began. The review was divided among three
reviewers by kind of failure: ordinary operation, limits and mode changes, and
budgets. Failing cases were worked through with short ngspice runs on the kit
models, and findings that overlapped are given once below. Every fix was
written into the SLANT architecture, and no limit of the specification was
changed.

The coverage column below names what now covers each finding, and the
pending rows of the project for the parts that are not built yet.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 4 14 8 26 26 22

   * - No.
     - Finding
     - Severity
     - Failing case
     - Fix
     - Coverage
   * - 1
     - A pfet_01v8 mirror pulls the IREF pin below VSS.
     - serious
     - A long pfet_01v8 has a threshold near 1 V. At 100 uA the mirror diode
       needs a VSG of 1.16 V at tt and 1.26 V at ss, -40 C, 1.14 V. The IREF
       pin then sits at +43 mV at tt and between -123 mV and -264 mV at the
       cold crossing and at the 1.09 V point of the pushing bench. Only the
       ideal current source of the bench allows this.
     - The current source and its diode are pfet_01v8_lvt with L of at least
       1 um. The IREF pin is then at 0.47 V at tt and 0.25 V at the cold
       crossing.
     - The core's mirror is pfet_01v8_lvt with L = 1 um, and its diode is
       120 um wide. The osc bench prints iref_v at every corner and VTUNE
       point of signoff/vco.toml, and the pushing bench prints it again at
       its lower supply. A goal on each of the stretch rows iref_pin and
       iref_pin_low_supply fails the run below 0.25 V. The corner ss_cold
       (ss, -40 C, 1.14 V) is part of signoff/vco.toml. ``make crossings``
       on commit e896736 runs every bench at the other crossings, where the
       pin's least is 0.279 V at ss_cold's lower supply (Crossings).
   * - 2
     - The start-up figure passes an oscillator that never starts.
     - serious
     - With the pair cut to 0.6 um fingers the envelope decays from 0.55 mV
       to 49 uV at tt and to 4e-14 V at ss_hot. It first reaches 90 % of its
       own final value at the kick, and startup_ns reads about 0 ns. A single
       kick also decays to solver round-off before the mirror turns on at 44
       to 90 ns, and the healthy figure then depends on the time step and on
       the netlist order.
     - The settled swing must be at least 0.6 Vpp and agree within 2 % over
       the last two windows of a run of at least 400 ns. Otherwise the run
       length is printed. A fixed-seed trrandom current into OUTP lasts for
       the whole run.
     - benches/startup.sp and slant/measure/startup.py, which prints the run length
       when the settled swing does not count. tests/test_startup.py holds
       the figure on synthetic waveforms against a hand calculation: a dead
       run, a still-growing run, a healthy run, a swing just under and just
       over 0.6 Vpp, windows just over and just under 2 % apart, and missing
       or garbled files. The fault pair_width_cut of signoff/vco.toml cuts
       the pair's fingers to 0.42 um and must fail spec:startup.
   * - 3
     - The spiral Q at ss_hot prevents start-up and thins the swing.
     - serious
     - The met5 sheet resistance rises from 0.0275 to 0.032 ohm/sq at res
       high, and tc1 of 3.5e-3/K with tc2 of -7.5e-7/K2 add 33 % at 125 C.
       A Q of 10 at tt falls to 6.8. With the varactor loss at VTUNE = 0 V
       each pair device needs at least 6.3 mS at 1 mA. A 20 um pair gives
       6.1 mS and did not start within 400 ns. The swing estimate of 0.98 Vpp
       scales to 0.57 to 0.67 Vpp at this corner.
     - The pair and the current are sized at ss_hot with VTUNE = 0 V and the
       corner Q of the model. A 40 um pair started in 146 ns with 0.84 Vpp,
       and an 80 um pair in 110 ns with 0.96 Vpp. The spiral model takes its
       resistance from the kit's met5 resistor model, which carries the res
       corner and the temperature coefficients.
     - The pair_gm row of the primitives configuration holds one device of
       the extracted pair test key (8 fingers of 5 um) at 6.3 mS or more at
       1 mA at every corner. The spiral model takes its resistance from the
       kit's metal resistor models, a test holds its ratio between ss_hot and
       tt to the kit's res-high sheet resistance and temperature coefficients,
       and the quality row of the spiral configuration holds its Q at 6.8 or
       more at every corner. The swing row of signoff/vco.toml holds the
       extracted core at ss_hot and VTUNE = 0 V, on the spiral model at that
       corner, and the startup row holds it there from the IREF step. Both
       benches run with the tank straps' resistance in the merged netlist.
   * - 4
     - A tool row on the assembly would keep the whole VCO open.
     - serious
     - Magic joins OUTP, OUTN and CT through the met5 spiral, and the kit's
       KLayout deck has its inductor extraction commented out. Any
       configuration that contains slant_vco therefore ends SIGNOFF OPEN, and
       ``signoff run --release`` allows no open item.
     - slant_vco_core is signed off alone in signoff/vco.toml and can reach
       SIGNOFF PASS. The assembly slant_vco has its own configuration
       (signoff/vco_top.toml) for DRC. Its LVS and PEX items become 'tool:'
       rows only after the ``extracted`` route has been tried. The project's
       own assembly check stands in, and the datasheet states that the
       assembly cannot be released while that row stands.
     - signoff/vco.toml holds slant_vco_core alone, with every binding row
       of the specification closed on the extracted core (``signoff run
       signoff/vco.toml``). The assembly, its
       configuration and its check are not built yet. Pending rows
       slant:config:vco_top, vco_top:* and slant:check:top_assembly.
   * - 5
     - CI cannot simulate the raw extraction.
     - serious
     - Magic extracts each varactor finger as its own instance, which gives
       340 in the core. Single-threaded ngspice needs 50 to 60 s per
       nanosecond of simulated time for them, against about 1 s/ns when they
       are merged. The benches need about 21,000 ns, which is 150 h on 2
       cores.
     - A merged simulation netlist is written from Magic's extraction and
       given to signoff through each cell's ``extracted`` key. Benches start
       from the bias point where this is allowed, and a whole run must end
       within 45 minutes on 2 cores. Note that m=20 on a cap_var_lvt instance
       equals 20 instances exactly. vm=20 is 3.7 % low in Cs but carries the
       kit's mismatch scaling.
     - slant/netlist.py writes the merged netlist of slant_vco_core, which
       signoff accepts through the ``extracted`` key. Its tests hold Cs and
       Q of a merged bank to repeated instances within 0.5 % and the current
       spread of merged nfet fingers within 20 %. signoff counts only m and
       refuses vm, so a bank's fingers share one mismatch draw. That test is
       a listed miss. Each bank is therefore written as 7 instances of
       m=39 or 38, which draw apart (finding 11). The startup bench runs 400 ns and the other benches 100 ns
       from the bias point. The whole ``make test`` with every bench is timed
       on 2 cores in pending row slant:budget:ci_time.
   * - 6
     - The mismatch runs get no VTUNE.
     - minor
     - The imbalance row has no ``at`` entry. Its 40 runs of the osc deck
       meet ``{vtune}`` undefined, and ngspice stops with "Undefined
       parameter [vtune]".
     - Every deck sets ``.param vtune=0.6`` before its first use.
     - The osc deck sets ``.param vtune=0.6`` before its first use, and a
       test holds that order. The 40 samples of spec:imbalance run in
       ``signoff run signoff/vco.toml`` on the split banks (finding 11), and
       the own check slant/checks/imbalance.py runs the same seeds with the
       banks' mismatch kept by vm at VTUNE 0, 0.6 and 1.2 V.
   * - 7
     - Signed figures are compared with a lone maximum.
     - minor
     - By the ngspice convention i(VDD) is negative (-2.06 mA), and a signed
       imbalance is negative in about half of the samples. signoff fails a
       figure that meets a lone maximum only by being negative.
     - core_ma, imbalance_pct and pushing_mhz_per_v are printed as
       magnitudes.
     - The osc bench's measurements are run on ideal sine waves with both
       orders of the two amplitudes and both signs of the supply current
       (tests/test_osc_bench.py), and the core_current row holds. The
       pushing bench prints the magnitude, and its test runs it with the
       upper supply giving the higher and the lower frequency
       (tests/test_tuning_pushing_benches.py).
   * - 8
     - The spur figure depends on a VTUNE that is not stated.
     - minor
     - The sideband is Kvco x 1 mV / (2 x 10 MHz). A Kvco of 428 to
       453 MHz/V near VTUNE = 0.3 V gives -33 dBc against a limit of
       -40 dBc, while the flat region above 0.6 V passes without meaning.
     - The spur bench runs at VTUNE = 0.3 V. The stretch row is expected to
       print as unmet, gates nothing and keeps its limit.
     - The spur bench at VTUNE = 0.3 V and its comparison with the
       narrow-band FM sideband ("CMOS RF VCO Design with Substrate Noise
       Consideration", equation 4.13) in tests/test_spur.py. The row prints
       as unmet at -28.78 dBc, against -28.94 dBc from the tuning gain of
       714.6 MHz/V that the tuning bench reads between 0.25 and 0.35 V
       (VCO core, section Noise).
   * - 9
     - The assembly check cannot tell one lead from another.
     - minor
     - To Magic the spiral is one met5 net. A check that it joins OUTP, OUTN
       and CT still passes with the CT and OUTN leads swapped, while the
       benches use the correctly wired model.
     - The spiral ends and the centre tap carry the kit's inductor terminal
       layers (82/26, 82/27 and 82/28). The check requires the lead of each
       core pin to land on its own terminal.
     - The spiral draws the terminal layers, and the own check of the spiral
       test key has a swapped-terminal case. The swapped-lead case of the
       assembly check is not built yet. Pending row
       slant:check:top_assembly.

Found sound
-----------

The review found the following parts of the plan sound. The figures are the
reviewers' planning figures from runs on the kit models and are not results
of the project, which replaces each of them with its own extracted result.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Item
     - Planning figure
   * - Varactor orientation
     - The gate is on the output and the well is on VTUNE, as required by
       "CMOS RF VCO Design with Substrate Noise Consideration", section
       2.1.7, and the n-well capacitance to the substrate hangs on VTUNE.
   * - Current source at the top against pushing
     - The supply pushing is 3 to 13 MHz/V at the corners against a limit
       of 60 MHz/V.
   * - Core current
     - The core draws 2.05 mA against a limit of 3 mA.
   * - Band
     - The band at tt is 2.32 GHz to 2.68 GHz with about 180 fF per side left
       for wiring and the spiral.
   * - Frequency resolution
     - With 100 periods at a 2 ps step, repeated runs differ by 0.3 to
       0.9 MHz. A pushing of 60 MHz/V is a change of 6 MHz over 0.1 V.
   * - Halved-varactor fault
     - f_min rises to about 2.56 GHz, and the tuning_low row fails.

Second review
-------------

The plan was reviewed a second time by reading the SLANT architecture and the
specification only. Nothing was simulated, and the figures below are rough
estimates taken from the plan's own numbers. Five cases were found, and the
project adopts one rule for each.

Wiring and lead parasitics
~~~~~~~~~~~~~~~~~~~~~~~~~~

The tank wiring and the leads to the spiral carry resistance and inductance
that no simulation contains. The merged netlist keeps only capacitors, and the
leads belong to slant_vco, which is not simulated. A met1 trunk of about
2.5 ohm per side adds about 5 ohm in all to the spiral's 8.6 ohm at ss_hot.
This could lower the swing at ss_hot from 0.84 Vpp to about 0.55 Vpp, which is
below the 0.6 Vpp limit of the swing row.

The resistance and inductance of the wiring and the leads are computed from
the layout and placed where their current flows. The leads belong to the
spiral model. The tank straps belong to the core, in its own extraction or
in its merged netlist, never in the coil model (finding 12 below). Every row
of the specification must hold with them in place.

The leads are now sections lp, ln and lt of slant_vco_coil, the coil's
model with the leads of slant_vco, written from the assembly's plan with the
kit's resistor models at each res corner (doc/vco.rst, Lead model). Every
bench of signoff/vco.toml places it between the core's pins, and every row
holds with it in ``signoff run signoff/vco.toml``.

Open and shorted turns
~~~~~~~~~~~~~~~~~~~~~~

The assembly check removes every shape under the inductor marker before it
compares nets. It therefore cannot see an open underpass, such as a missing
via4, or a shorted turn.

Before the shapes are removed, the check requires OUTP, CT and OUTN to be
joined through the spiral. The deletion of any single turn segment or
underpass must separate OUTP from OUTN. An open turn and a shorted turn are
test cases of the check.

Covered by slant/checks/assembly.py, which ``make check`` runs on
slant_vco (doc/vco.rst, Sign-off and own check). It cuts each segment of the
coil's centre line and removes each met4 underpass in turn, and requires
OUTP and OUTN to part every time. tests/test_assembly_check.py fails an open
turn (one via4 array of an underpass removed), a shorted turn (a met5 bridge
between two turns), crossed leads, the shield joined to OUTP and a GDS
without the inductor marker.

Benches at the crossings
~~~~~~~~~~~~~~~~~~~~~~~~

The crossing runs use only the shortest bench, which is the osc bench, and
pushing and start-up are never measured at a crossing. At ss, -40 C, 1.14 V
the current source may leave saturation, and the output common mode may then
follow VDD.

At every crossing the osc, startup and pushing benches are run at VTUNE 0,
0.6 and 1.2 V, and each figure is compared with its row.

This case is covered. ``make crossings`` runs the osc, startup, pushing and
leeson benches at VTUNE 0, 0.6 and 1.2 V and the tuning bench at the four
corners of signoff/vco.toml, at five crossings and at three corners with the
coil's spread, and writes every figure against its row. The pushing bench
prints the current source's source-drain voltage against its saturation
voltage at its lower supply. On commit e896736 every row holds at every
crossing, and the source keeps 0.298 to 0.325 V of headroom at ss, -40 C
and 1.09 V, and at least 0.190 V anywhere (Crossings). On commit 7d1c5db,
with the leeson bench added, the same figures come out, and the phase-noise
stretch rows miss at ff_hot and at ss_hot with lscale 0.92, both at VTUNE
0 V (-114.5 and -114.7 dBc/Hz against -115 dBc/Hz); signoff/pending lists
them as unmet.

IREF pin gate
~~~~~~~~~~~~~

No item fails when the IREF pin falls below 0.25 V. The pin is held only by a
printed figure and by a goal at the three corners, and the cold crossing is
run outside CI.

A failing IREF pin must fail a gate. The proposed means is for the osc bench
to print swing_vpp as 0 when iref_v is below 0.25 V. The crossing ss, -40 C,
1.14 V becomes a permanent corner of the project's configuration.

Simulation time
~~~~~~~~~~~~~~~

A whole run must end within 45 minutes on 2 cores, which is 5,400
core-seconds. For the 21,000 ns of the benches this allows about 0.26 s per
simulated nanosecond, while the merged netlist of the plan runs at a few
seconds per nanosecond. The startup row alone covers 3 corners, 3 VTUNE points
and 400 ns per run, which needs 7,200 core-seconds at 2 s/ns.

One run of the merged core is timed before the benches are written, with a
target of 0.2 s/ns. The target is to be reached by combining the parasitic
capacitors of each net pair and by reducing the number of device instances.

Review after the core was drawn
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A later review of the plan worked four cases on a schematic-level core,
and all four are covered now. The band repair that finding 10 belongs to
answers a case of the project's own, the spread of the coil model, which is
entered first as B.

.. list-table::
   :header-rows: 1
   :widths: 4 22 34 40

   * - No.
     - Finding
     - Fix
     - Coverage
   * - B
     - The band leaves 1.7 % and 1.2 % to the tuning rows, while the coil
       model's segment sum lies 3.0 %, 4.4 % and 8.5 % above the kit's
       models of its own coils. With every inductor of the model at 0.915
       times its value the band was 2.412 to 2.698 GHz, and at 1.05 times
       2.254 to 2.519 GHz, each missing one tuning row.
     - The model takes lscale, and two rows of signoff/vco.toml,
       tuning_low_lmodel and tuning_high_lmodel, hold the tuning rows'
       limits at tt with lscale at 0.92 and 1.08. The banks go from 170 to
       270 fingers and the tank capacitors from 20 um to 14.4 um.
     - Both rows pass in ``signoff run signoff/vco.toml`` (2.319 GHz and
       2.586 GHz, doc/vco_core.rst, Band). tests/test_inductor.py holds
       the model's inductance at lscale 0.92 and 1.08 to 0.92 and 1.08
       times that at 1 within 0.5 %. tests/test_tuning_pushing_benches.py
       holds the frequency ratio between 1 and one over the square root of
       lscale at each row's VTUNE point, and lists the case at 1.2 V and
       the one at 0.6 V as misses, since the swing moves with the coil.
   * - 10
     - The wider band and the tank wiring together take the swing below
       0.6 Vpp at ss_hot and at the crossing ff, 125 C, 1.14 V, with a 3 um
       met4 strap of 2.16 ohm per side.
     - The pair and the current are re-sized with the straps in place at
       ss_hot and at that crossing, and the straps are widened.
     - The mirror goes from 20:1 to 24:1 and the tank straps from 5 um to
       8 um (1.63 ohm from the pin to the bank and 1.20 ohm to the pair at
       27 C, at the kit's high sheet). The swing at VTUNE = 0 V is
       1.053 Vpp at ss_hot in ``signoff run signoff/vco.toml`` and
       0.848 Vpp at the crossing in ``signoff sim`` on a copy of the
       configuration with that corner added, and every row of the
       specification holds at every corner of signoff/vco.toml. The crossing
       is not a corner of signoff/vco.toml. ``make crossings`` on commit
       e896736, with the coil's leads in place, gives 0.791 Vpp there, the
       least swing of every crossing (Crossings).
   * - 11
     - The split netlist is every row's netlist, not only the mismatch
       run's. signoff's imbalance row on the merged core reads a bank's
       mismatch about sqrt(170) times too large: 3.88 % at VTUNE = 0.6 V
       and 8.88 % at VTUNE = 0 V on the core of commit 6f653bf, and 2.82 %
       (sample 15 of 40) and 6.15 % (sample 30) on the core of commit
       207c2aa in the imbalance study (doc/vco_core.rst, Imbalance), with
       each bank one cap_var_lvt instance of m=170.
     - slant/netlist.py writes each bank in groups, so that signoff draws
       each bank once for each group, for every bench of signoff/vco.toml.
       On the first core the whole ``make test`` was timed on 2 cores with
       10 groups and with 5, and 5 were chosen, since 10 took 44 min 27 s
       of the 45-minute budget before the benches still to be written. The
       270-finger banks of the band repair failed the row with 5 groups
       (2.199 %), and the netlist now has 7 (1.355 %). The own check
       slant/checks/imbalance.py takes the one-instance netlist explicitly
       and holds the row with vm at VTUNE 0, 0.6 and 1.2 V.
     - tests/test_merged_netlist.py holds the split writer (a count that
       divides the fingers and one that does not, a bank of one finger, a
       garbled varactor line) and holds Cs and Q of the split bank to the
       merged one within 0.5 % at VTUNE 0 and 1.2 V.
       tests/test_imbalance_study.py holds that the study's split runs and
       the own check agree on the worst VTUNE point. The row passes in
       ``signoff run signoff/vco.toml``, and the time of the whole run is in
       pending row slant:budget:ci_time (doc/vco_core.rst, Imbalance).
   * - 12
     - Core wiring inside the coil model fails the coil's Q row and sends
       the tank capacitor's current through a strap that it never crosses.
     - The straps go into the core's own extraction, or into a netlist of
       the core's own when Magic's resistance extraction fails.
     - Magic's resistance extraction stops on every cap_var_lvt key, so
       slant/wiring.py writes the straps' resistance from the drawn layout
       into the merged netlist, with the banks and the pair at the far ends
       of their straps and the tank capacitor at the pin. The coil model is
       unchanged. signoff takes only a number for a resistor there, so every
       strap keeps the kit's high sheet and via resistance at every corner.
       ``signoff extract`` with ``parasitics = "rc"`` was tried again on the
       band repair's core and stopped the same way. tests/test_wiring.py
       holds one strap against the kit's met4 resistor model at 27 C and
       125 C, and each side's path against a hand sum. Pending row
       slant:model:spiral gives what signoff printed and the straps'
       inductance, which signoff refuses in that netlist.
   * - 13
     - At the pushing bench's lower supply the IREF pin falls under 0.25 V
       at ss, -40 C.
     - The pushing bench prints iref_v at its lower supply under a goal,
       and the diode is widened until that goal holds.
     - The diode is 120 um (8 fingers of 15 um by 1 um) and the source
       2880 um. The goal on iref_pin_low_supply holds at every corner of
       signoff/vco.toml, ss_cold among them.

Review of the study plans
~~~~~~~~~~~~~~~~~~~~~~~~~

The plan gained the isolation test keys and the topology comparison once the
core met its rows. One review of those plans drew a small isolation key and
ran short ngspice decks on the kit's models. The isolation study is built
(Isolation, section Isolation study), and the topology comparison is not yet,
so its coverage names the run or test that is to cover it.

.. list-table::
   :header-rows: 1
   :widths: 4 22 34 40

   * - No.
     - Finding
     - Fix
     - Coverage
   * - 14
     - The isolation keys' source window is shorted to the outer ring
       through the substrate, and a key with no device cannot pass LVS.
     - The source window is drawn under 81/53 with parasitics "c", the keys
       are signed off in signoff/isolation.toml, and an own check finds the
       windows, wells and rings on distinct labelled nets in place of LVS.
     - ``signoff run signoff/isolation.toml``: DRC and PEX pass on the
       three keys, with the source window under 81/53, and LVS stands as a
       'tool:' row for each key (isolation:lvs:slant_iso_*_tk). The own
       check slant/checks/isolation.py runs in ``make check``, and
       tests/test_isolation_check.py fails a source window joined to the
       outer ring, a receiver joined to its guard ring, a missing label and
       a missing substrate cut.
   * - 15
     - The bench's bias network sets the isolation trends. A 50 ohm port to
       0 V leaves the n-well at 0.600 V of an applied 1.2 V, and a 100 nH
       feed grounds the deep n-well at 0.1 GHz and resonates near 1.3 GHz.
     - Each port's DC value equals its node's bias or the port is
       AC-coupled, bias comes through an ideal choke in the bench, and the
       deep n-well is run floating and decoupled, each figure naming its
       case.
     - Each port's DC value is its node's bias, and the deep n-well is fed
       through a 1 H choke and run floating and with 100 pF to VSS. The
       bench fails a case whose well sits more than 1 mV from its bias, and
       tests/test_substrate.py plants a bias tee without its blocking
       capacitor, which leaves the well at 0.6 V of 1.2 V, and the run
       fails. The rows nwell_bias, dnw_bias and ring_bias of
       signoff/isolation.toml hold it in ``make test``, and the isolation
       table names each case.
   * - 16
     - A complementary core under a 20:1 pfet source cannot bias at
       1.14 V. The source is in triode at tt and ss_hot, and at ss, -40 C
       the stack carries 0.048 mA and does not start.
     - The study adds ss_cold and the crossing ff, 125 C, 1.14 V, prints
       each current source's voltage against its saturation voltage, and
       runs the complementary core without a top source or with a stated
       other bias.
     - ``make topology`` (Topology comparison) runs the complementary
       core at 1.2 V without a source at tt, ss_hot, ss_cold and ff_hot,
       and prints its current spread (0.93 to 3.57 mA) and the two points
       at ss_cold where it does not start. The core at 1.8 V runs under a
       14:1 source, whose V_SD and V_DSAT the table prints at every point,
       at least 0.237 V apart, on commit 804a76f. tests/test_topology.py
       reads a dead run and a core that starts at some VTUNE points only.
       The core at 1.8 V with slant_vco_cmos_core's sizes runs again at the
       corners of signoff/vco_cmos.limits.toml, ff_cold at 1.89 V included,
       and VTUNE 0, 0.9 and 1.8 V (make topology on commit 149004a), and the
       drawn core holds its source at least 0.354 V above V_DSAT at every
       corner of ``signoff run signoff/vco_cmos.toml`` (Complementary core).
   * - 17
     - The PMOS-only core's varactors sit on the flat side of their curve,
       since its tank common mode is 0 V, which gives a band of 2.54 to
       2.61 GHz and about zero tuning gain at mid band.
     - The varactor gates are AC-coupled through MIM capacitors and biased
       at the NMOS-only core's common mode through large resistors, and
       each core's MIM is trimmed to cover 2.35 to 2.55 GHz at tt.
     - The PMOS-only core's banks are coupled through 46 um MIM
       capacitors and biased at 0.58 V, the NMOS-only core's common mode
       (0.581 V in the same run). Its band at tt is 2.3488 to 2.5496 GHz
       with 152 MHz/V at mid band, and no trim covers 2.35 to 2.55 GHz,
       since the band is 200.8 MHz wide with its MIM at the smallest size
       (the band table of Topology comparison, commit 804a76f).
   * - 18
     - One noise factor for every core ranks the cores by signal power
       alone and cannot test the phase-noise claim.
     - Each core's noise factor comes from its own devices, with the
       expression and its source stated, and the flicker claim is printed
       as not tested by the estimate.
     - The leeson bench of the NMOS-only core states one noise factor,
       F = 1 + gamma, with its derivation (VCO core, section Noise). The
       topology study takes each core's noise factor from its own
       transistors in ngspice's noise analysis at the bias point, with the
       expression in Topology comparison (section Phase noise), and prints
       the flicker claim as not tested. tests/test_topology.py holds the
       noise current of a resistor across the tank to 4 k T / R within 1 %.
   * - 19
     - ps2nw is not in the continuous model library, and pfet_01v8_lvt has
       no model below L = 0.35 um.
     - The isolation deck includes the parasitic model and the corner's
       nonfet file, checked against 82.1 fF at 0 V and 55.8 fF at 1.2 V for
       a 20 um by 20 um well at tt, and the PMOS pair refuses L under
       0.35 um by rule.
     - tests/test_substrate.py holds the ps2nw junction of a 20 um by 20 um
       well to 82.1 fF and 55.8 fF from the model's own parameters and
       ngspice to the same within 5 %. The PMOS pair refuses L under
       0.35 um by rule slant.pair.3, and tests/test_sizes.py holds 0.35 um
       accepted and 0.345 um refused.

Review of the second release
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The plan gained the second release, the complementary core at 1.8 V with a
switched capacitor bank and an output buffer, and device-voltage rows on
both cores. One review read the plan, the specification and the design
basis, and its cases were worked from them without simulation. Of the
second release only the complementary core is built, so each coverage below
that is not built names the rows, fault or run that is to cover it, under
the pending rows of vco_cmos and vco_cmos_top.

.. list-table::
   :header-rows: 1
   :widths: 4 22 34 40

   * - No.
     - Finding
     - Fix
     - Coverage
   * - 20
     - No size of a DC-coupled open-drain buffer meets both output power
       and buffer current. The swing per side runs from 0.24 V at ss_hot to
       0.665 V at ff_cold, so a stage sized for -10 dBm at ss_hot draws 11 to
       15 mA at ff_cold against 6 mA, and without a cascode a load step
       from 50 to 100 ohm pulls the frequency about 10 MHz.
     - The buffer is a differential pair with AC-coupled, fixed-biased
       gates, a tail of about 5 mA mirrored from IREF and a cascode on each
       drain. The quarter-buffer fault cuts the tail with the pair.
     - Not built yet. The output_power, buffer_current and load_pull rows
       of signoff/vco_cmos.toml at every corner, and the quarter-buffer
       fault.
   * - 21
     - The second core's time budget is missed about four times over when
       each row has a bench of its own, about 100 core-minutes against 30.
     - The binding rows are held at the two end codes, one osc run at each
       corner, code and VTUNE point gives start-up, the osc figures and the
       pushing steps, one VTUNE ramp for each code gives band and gain,
       each mismatch sample runs both end codes, and the second core's
       banks stay one instance each.
     - For the complementary core: benches/osc_cmos.sp gives start-up,
       current, swing, frequency, imbalance, device voltages and pushing in
       one 700 ns run at each corner, code and VTUNE point, and the merged
       netlist keeps each bank as one instance. Its 24 runs and 40 mismatch
       samples took 261 s on 8 cores in ``signoff run
       signoff/vco_cmos.toml`` on commit d19ebe6, and its three faults
       379 s, and 889 s and 583 s in ``taskset -c 0,1 bash .ci/run`` on
       commit 3613928, whose whole run took 69 min 32 s, over the 55
       minutes (slant:budget:ci_time). The band, the gain and the mismatch
       of both end codes come with the bank, whose issue times the run
       again.
   * - 22
     - The switched bank's off nodes have no valid bias at VDD or VSS. At
       ff_cold they swing about 0.58 V either way, so VDD takes them to
       2.47 V and VSS to -0.58 V.
     - The off level is VMID, a decoupled rail of about 0.9 V inside the
       core, and on units are pulled to VSS.
     - Not built yet. The device_v and forward_v rows of
       signoff/vco_cmos.toml at every corner, codes 0 and 7.
   * - 23
     - Five static VTUNE points under-read the tuning gain, reading 0.7 to
       0.85 of the greatest slope at ss_hot, code 0.
     - The gain is the greatest slope over 0.1 V windows of a VTUNE ramp,
       one run for each code and corner, checked once against two static
       points 50 mV apart.
     - Not built yet. The tuning_gain row of signoff/vco_cmos.toml and that
       check.
   * - 24
     - A stuck-bit fault on one unit of the top bit may not fail, since
       f_min at code 7 rises by only about 1.7 %.
     - The patch ties the top bit's gate net for all four units at the
       bank's input, so codes 4 to 7 equal codes 0 to 3.
     - Not built yet. The stuck-bit fault of signoff/vco_cmos.toml, which
       must fail spec:band_low.

Review of the isolation study as built
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Once the isolation study had its network, bench and table, a review read the
network against the kit and the letter and ran the committed deck of the
deep n-well key again with one element added, and a second review read the
manuals and code of both studies against the design basis.

.. list-table::
   :header-rows: 1
   :widths: 4 22 34 40

   * - No.
     - Finding
     - Fix
     - Coverage
   * - 25
     - The substrate network holds each well as an ideal node, so the deep
       n-well key's isolation above 1 GHz is 20 to 45 dB too good when its
       tie is decoupled (-95.9 dB at 10 GHz against -43.6 dB for the
       n-well key).
     - Every well is a resistive plate with the kit's sheet resistance,
       meshed, with its junctions spread over it and its ties where the
       layout puts them; a probe-and-pad inductance case; the three trends
       stated again.
     - slant/analysis/wells.py meshes each well with the sheets of Magic's
       tech file for sky130A (Isolation, section Wells). tests/test_wells.py
       holds a strip against its sheet times length over width within 2 %
       and a square tied at its rim against its series solution within
       5 %, and tests/test_substrate.py holds the network with every sheet
       at 1 mohm per square against the 30 single-node figures within
       0.1 dB and the most sensitive case at half the pitch within 0.5 dB.
       ``make isolation`` on commit ba3304a reads -60.71 dB at 10 GHz for
       the decoupled deep n-well (1.2 V, 10 ohm cm), runs the deep n-well
       behind 8.65 nH, through the choke alone and floating, moves no
       figure by more than 0.24 dB at half the pitch, and states the three
       trends again (Isolation, section Results).
   * - 26
     - The junction corner is computed from the source-to-well resistance,
       about seven times too high, which puts the n-well key's corner at
       119 MHz against about 0.89 GHz from a sweep, and the floating deep
       n-well is compared with the n-well at 1.2 V.
     - The corner from the Thevenin resistance at the well's substrate
       node plus the port, tested against a sweep; every comparison at
       equal bias.
     - The cut-off table of ``make isolation`` on commit ba3304a gives
       834 MHz for the n-well key at 0 V and 10 ohm cm from the resistance
       that the junction sees, beside 887 MHz from a sweep with the
       junction shorted. tests/test_substrate.py holds the n-well and
       guard-ring keys at 10 ohm cm to the sweep within 15 %, and lists
       the deep n-well key (446 against 168 MHz) and the guard-ring key at
       20 ohm cm (15.4 %) as misses. The trends of the isolation table
       compare the keys at equal bias, the floating deep n-well with the
       n-well at 0 V, and a test holds it.
   * - 27
     - A tuning gain is read from a run that does not oscillate (106 MHz/V
       for the complementary core at 1.2 V at ss_cold, from 6 to 15 mVpp of
       ringing), and the claim that VCO3 has a lower tuning gain than VCO1
       is judged against the NMOS-only core, while the thesis's VCO1 is
       PMOS-only.
     - No gain, pushing or band figure from a run whose swing is under
       0.6 Vpp; each claim of VCO1 judged against the PMOS-only core at
       every corner.
     - Every steady run of the topology study prints its swing, and
       tests/test_topology.py holds the reader at 0.599 and 0.601 Vpp, with
       one run of a pair ringing in either order, and on a missing and a
       garbled gain run. ``make topology`` on commit 87bf2b8 shows -- for
       the gain at ss_cold (8 and 15 mVpp) and for a pushing figure at
       ss_cold, VTUNE 1.2 V, that read 2526 MHz/V, and its table judges
       VCO1 against VCO3 at every corner where both oscillate: the lower
       gain of VCO3 does not hold at any corner at either supply, and the
       lower phase noise of VCO1 holds at every corner (Topology
       comparison, section Thesis claims).

Status
~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 40 25 35

   * - Rule
     - Status
     - Pending row
   * - Wiring and lead parasitics
     - leads in the spiral model; the tank straps' resistance in the merged
       netlist of the core (slant/wiring.py), since Magic's resistance
       extraction stops on the varactors; the straps' inductance is refused
       by signoff in that netlist
     - slant:model:spiral
   * - Open and shorted turns in the assembly check
     - slant/checks/assembly.py, run by ``make check`` on slant_vco, cuts
       each segment of the coil and each underpass in turn, and
       tests/test_assembly_check.py fails an open turn, a shorted turn and
       crossed leads
     - none
   * - Benches at the crossings
     - ``make crossings``, outside CI, with the current source's headroom
       from the pushing bench and the leeson bench; on commit 7d1c5db every
       row that gates holds at every crossing, and the phase-noise stretch
       rows miss at two crossings at VTUNE 0 V
     - slant:stretch:phase_noise
   * - IREF pin gate
     - two goals fail the run below 0.25 V, one on the osc bench and one at
       the pushing bench's lower supply, at the four corners of
       signoff/vco.toml, ss_cold among them
     - none
   * - Mismatch of the split banks
     - each bank in 7 instances of m=39 or 38 in the netlist that signoff
       runs;
       the own check with vm at VTUNE 0, 0.6 and 1.2 V; the listed miss
       test_merged_bank_keeps_mismatch_spread stands, since m still shares
       one draw within each group
     - none
   * - Spread of the coil model
     - the band held at lscale 0.92 and 1.08 by two rows of
       signoff/vco.toml
     - none
   * - Simulation time
     - every bench of the core built and run in ``make test``; the whole
       ``make test`` took 22 min 41 s on 2 cores on commit 1abdbd4, with
       the leeson and spur benches and the isolation study, 68 min 26 s
       on commit ce738ae on a slower machine with the same benches and
       netlists, 36 min 2 s on commit 8556e7f, and 42 min 32 s for the
       whole .ci/run with the meshed wells of the isolation study on commit
       874a4e5 (VCO core, section Imbalance), and 69 min 32 s with the
       complementary core's configuration on commit 3613928, over the
       second release's 55 minutes; the crossings and the topology study
       run outside CI and add no corner
     - slant:budget:ci_time
