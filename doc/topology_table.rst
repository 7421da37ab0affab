.. written by python -m slant.analysis.topology table from the run of make topology on commit 149004a (200 runs, 285 s on 6 workers); do not edit

NMOS-only core (1.2 V)

=======  =========  =======  ============  ===========  =============  ===============  ========================  ============  =============  ========  ====  ====================  ========
corner   VTUNE (V)  f (GHz)  current (mA)  swing (Vpp)  start-up (ns)  pushing (MHz/V)  source V_SD / V_DSAT (V)  device_v (V)  forward_v (V)  loaded Q  F     PN at 1 MHz (dBc/Hz)  FOM (dB)
=======  =========  =======  ============  ===========  =============  ===============  ========================  ============  =============  ========  ====  ====================  ========
tt       0          2.350    2.499         1.828        63.4           2.7              0.597 / 0.169             1.008         0.000          6.94      2.70  -122.2                184.8
tt       0.6        2.713    2.492         2.183        53.5           36.4             0.571 / 0.169             1.096         0.002          8.18      2.62  -122.5                186.4
tt       1.2        2.853    2.471         2.770        58.3           15.4             0.530 / 0.169             1.385         0.016          9.13      2.64  -124.4                188.8
ss_hot   0          2.390    2.471         1.214        71.0           13.0             0.474 / 0.200             0.923         0.000          5.07      2.96  -115.3                178.3
ss_hot   0.6        2.805    2.484         1.995        57.5           24.3             0.507 / 0.199             1.072         0.000          7.18      2.90  -119.0                183.5
ss_hot   1.2        2.864    2.480         2.256        62.2           7.1              0.507 / 0.200             1.178         0.000          7.43      2.93  -120.0                184.6
ss_cold  0          2.442    2.386         2.064        67.5           15.0             0.498 / 0.132             1.082         0.000          7.78      2.61  -124.5                187.9
ss_cold  0.6        2.734    2.374         2.460        61.2           44.1             0.486 / 0.132             1.230         0.022          9.39      2.51  -125.3                189.7
ss_cold  1.2        2.845    2.354         2.946        65.2           18.4             0.441 / 0.132             1.473         0.021          9.92      2.55  -126.6                191.4
ff_hot   0          2.187    2.561         1.005        64.2           2.5              0.536 / 0.219             0.821         0.000          4.48      2.74  -114.5*               176.6
ff_hot   0.6        2.655    2.576         1.567        50.3           24.1             0.556 / 0.219             0.895         0.000          5.13      2.74  -116.5                180.3
ff_hot   1.2        2.782    2.569         2.098        54.4           7.9              0.562 / 0.219             1.164         0.000          6.62      2.72  -119.5                183.7
=======  =========  =======  ============  ===========  =============  ===============  ========================  ============  =============  ========  ====  ====================  ========

PMOS-only core (1.2 V)

=======  =========  =======  ============  ===========  =============  ===============  ========================  ============  =============  ========  ====  ====================  ========
corner   VTUNE (V)  f (GHz)  current (mA)  swing (Vpp)  start-up (ns)  pushing (MHz/V)  source V_SD / V_DSAT (V)  device_v (V)  forward_v (V)  loaded Q  F     PN at 1 MHz (dBc/Hz)  FOM (dB)
=======  =========  =======  ============  ===========  =============  ===============  ========================  ============  =============  ========  ====  ====================  ========
tt       0          2.349    5.620*        3.416        144.6          29.2             0.341 / 0.169             2.121*        0.000          6.72      1.82  -129.1                188.2
tt       0.6        2.490    5.527*        3.876        139.8          13.8             0.277 / 0.169             2.295*        0.000          7.44      1.75  -129.7                189.4
tt       1.2        2.550    5.485*        3.952        140.2          17.3             0.271 / 0.169             2.282*        0.000          7.63      1.77  -129.7                189.6
ss_hot   0          2.419    5.654*        2.544        152.3          38.5             0.335 / 0.199             1.772         0.000          4.92      1.88  -123.4                182.9
ss_hot   0.6        2.572    5.567*        3.024        142.4          20.0             0.292 / 0.199             1.919         0.000          5.97      1.81  -124.8                185.0
ss_hot   1.2        2.615    5.558*        3.079        142.3          8.0              0.289 / 0.200             1.907         0.000          6.11      1.83  -124.9                185.2
ss_cold  0          2.460    5.109*        3.979        153.1          33.3             0.189 / 0.132             2.243*        0.000          7.14      1.76  -131.4                191.5
ss_cold  0.6        2.572    4.949*        4.241        150.0          119.5*           0.152 / 0.132             2.335*        0.000          8.13      1.70  -131.7                192.4
ss_cold  1.2        2.622    4.908*        4.236        150.3          121.6*           0.161 / 0.132             2.294*        0.000          8.29      1.72  -131.6                192.4
ff_hot   0          2.219    5.981*        1.778        140.5          24.1             0.466 / 0.219             1.545         0.000          4.45      1.88  -120.8                179.4
ff_hot   0.6        2.432    5.935*        2.360        135.6          3.2              0.419 / 0.219             1.750         0.000          5.03      1.83  -122.5                181.9
ff_hot   1.2        2.515    5.898*        2.659        131.5          8.2              0.388 / 0.219             1.807         0.000          5.34      1.84  -123.4                183.2
=======  =========  =======  ============  ===========  =============  ===============  ========================  ============  =============  ========  ====  ====================  ========

complementary core (1.2 V)

=======  =========  =======  ============  ===========  ===============  ===============  ========================  ============  =============  ========  ====  ====================  ========
corner   VTUNE (V)  f (GHz)  current (mA)  swing (Vpp)  start-up (ns)    pushing (MHz/V)  source V_SD / V_DSAT (V)  device_v (V)  forward_v (V)  loaded Q  F     PN at 1 MHz (dBc/Hz)  FOM (dB)
=======  =========  =======  ============  ===========  ===============  ===============  ========================  ============  =============  ========  ====  ====================  ========
tt       0          2.269    2.328         2.378        4.4              533.6*           --                        1.247         0.047          6.48      2.42  -125.0                187.6
tt       0.6        2.535    2.002         2.461        2.6              929.4*           --                        1.246         0.046          7.77      2.27  -124.5                188.8
tt       1.2        2.677    1.739         2.578        2.5              597.4*           --                        1.290         0.051          8.27      2.33  -124.5                189.9
ss_hot   0          2.436    2.158         1.996        7.1              444.7*           --                        1.136         0.000          4.80      2.57  -119.8                183.6
ss_hot   0.6        2.709    1.784         2.217        3.6              670.7*           --                        1.157         0.017          6.69      2.43  -120.7                186.3
ss_hot   1.2        2.758    1.693         2.279        3.6              413.0*           --                        1.213         0.013          6.86      2.46  -120.8                186.8
ss_cold  0          --       --            --           no start in 400  --               --                        --            --             --        --    --                    --
ss_cold  0.6        --       --            --           no start in 400  --               --                        --            --             --        --    --                    --
ss_cold  1.2        2.878    0.932         2.372        259.7*           --               --                        1.220         0.027          14.87     1.85  -127.5                196.4
ff_hot   0          2.140    3.571*        2.029        3.8              293.3*           --                        1.136         0.000          3.64      2.55  -120.3                180.8
ff_hot   0.6        2.439    3.068*        2.168        2.4              707.8*           --                        1.164         0.024          4.04      2.47  -119.5                181.8
ff_hot   1.2        2.580    2.632         2.343        1.9              415.7*           --                        1.225         0.025          4.47      2.47  -120.0                183.4
=======  =========  =======  ============  ===========  ===============  ===============  ========================  ============  =============  ========  ====  ====================  ========

The pushing at ss_cold, VTUNE 1.2 V shows --: no oscillation, 1.24e-10 Vpp at VDD - 50 mV under 0.6 Vpp.

complementary at 1.8 V core (1.8 V)

=======  =========  =======  ============  ===========  =============  ===============  ========================  ============  =============  ========  ====  ====================  ========
corner   VTUNE (V)  f (GHz)  current (mA)  swing (Vpp)  start-up (ns)  pushing (MHz/V)  source V_SD / V_DSAT (V)  device_v (V)  forward_v (V)  loaded Q  F     PN at 1 MHz (dBc/Hz)  FOM (dB)
=======  =========  =======  ============  ===========  =============  ===============  ========================  ============  =============  ========  ====  ====================  ========
tt       0          2.324    1.509         2.004        34.9           14.2             0.661 / 0.169             1.796         0.000          6.92      2.46  -123.6                186.6
tt       0.6        2.608    1.498         2.321        31.5           0.2              0.607 / 0.169             1.832         0.032          8.31      2.37  -124.0                188.0
tt       1.2        2.701    1.487         2.561        33.9           16.2             0.559 / 0.169             1.838         0.038          8.78      2.38  -124.7                189.0
ss_hot   0          2.386    1.501         1.431        39.5           49.2             0.563 / 0.200             1.538         0.000          5.03      2.65  -117.3                180.8
ss_hot   0.6        2.689    1.498         2.056        31.9           16.8             0.548 / 0.199             1.684         0.000          6.88      2.57  -120.2                184.7
ss_hot   1.2        2.722    1.495         2.166        32.2           31.3             0.533 / 0.200             1.691         0.000          7.00      2.58  -120.5                185.2
ss_cold  0          2.434    1.417         2.314        40.4           0.3              0.460 / 0.132             1.744         0.034          7.82      2.36  -126.1                190.0
ss_cold  0.6        2.663    1.404         2.577        38.1           14.1             0.413 / 0.132             1.752         0.042          9.48      2.26  -126.5                191.2
ss_cold  1.2        2.735    1.392         2.780        38.0           1.8              0.369 / 0.132             1.755         0.045          9.79      2.29  -127.0                192.0
ff_hot   0          2.131    1.568         0.960        38.7           26.8             0.706 / 0.219             1.430         0.000          4.35      2.50  -114.7*               177.0
ff_hot   0.6        2.541    1.570         1.653        31.9           8.5              0.715 / 0.219             1.655         0.000          5.54      2.47  -118.2                182.0
ff_hot   1.2        2.617    1.564         1.889        33.4           28.3             0.683 / 0.219             1.684         0.000          6.14      2.45  -119.5                183.5
=======  =========  =======  ============  ===========  =============  ===============  ========================  ============  =============  ========  ====  ====================  ========

slant_vco_cmos_core core (1.8 V)

=======  =========  =======  ============  ===========  =============  ===============  ========================  ============  =============  ========  ====  ====================  ========
corner   VTUNE (V)  f (GHz)  current (mA)  swing (Vpp)  start-up (ns)  pushing (MHz/V)  source V_SD / V_DSAT (V)  device_v (V)  forward_v (V)  loaded Q  F     PN at 1 MHz (dBc/Hz)  FOM (dB)
=======  =========  =======  ============  ===========  =============  ===============  ========================  ============  =============  ========  ====  ====================  ========
tt       0          2.462    1.114         2.040        29.7           19.3             0.717 / 0.169             1.806         0.006          9.11      2.41  -124.1                188.9
tt       0.9        2.513    1.112         2.140        28.3           19.9             0.699 / 0.169             1.814         0.014          9.64      2.39  -124.5                189.5
tt       1.8        2.513    1.112         2.142        28.3           20.5             0.699 / 0.169             1.814         0.014          9.65      2.39  -124.5                189.5
ss_hot   0          2.402    1.112         1.418        33.2           28.8             0.648 / 0.199             1.595         0.000          6.65      2.59  -118.3                183.1
ss_hot   0.9        2.443    1.113         1.540        32.5           27.5             0.655 / 0.199             1.621         0.000          7.09      2.58  -119.1                184.0
ss_hot   1.8        2.444    1.113         1.540        32.5           27.5             0.655 / 0.199             1.711         0.000          7.09      2.58  -119.1                184.0
ff_cold  0          2.479    1.119         2.353        26.6           8.9              0.758 / 0.149             1.936         0.046          11.41     2.20  -127.7                192.3
ff_cold  0.9        2.544    1.116         2.421        25.9           6.7              0.740 / 0.149             1.938         0.048          11.85     2.18  -127.7                192.6
ff_cold  1.8        2.550    1.116         2.434        25.9           9.6              0.737 / 0.149             1.938         0.048          11.87     2.18  -127.8                192.6
ss_cold  0          2.434    1.053         2.248        34.9           11.0             0.526 / 0.132             1.741         0.031          10.18     2.31  -126.9                192.1
ss_cold  0.9        2.470    1.050         2.325        33.4           11.9             0.513 / 0.132             1.743         0.033          10.65     2.29  -127.2                192.5
ss_cold  1.8        2.471    1.051         2.326        33.4           12.3             0.513 / 0.132             1.833         0.033          10.66     2.29  -127.2                192.5
=======  =========  =======  ============  ===========  =============  ===============  ========================  ============  =============  ========  ====  ====================  ========

Band and tuning gain at mid band (VTUNE 0.55 to 0.65 V)

======================  =======  ============  =============  ============
core                    corner   lowest (GHz)  highest (GHz)  gain (MHz/V)
======================  =======  ============  =============  ============
NMOS-only               tt       2.350*        2.853          395
NMOS-only               ss_hot   2.390         2.864          295
NMOS-only               ss_cold  2.442         2.845          300
NMOS-only               ff_hot   2.187         2.782          597
PMOS-only               tt       2.349         2.550*         152
PMOS-only               ss_hot   2.419         2.615          156
PMOS-only               ss_cold  2.460         2.622          130
PMOS-only               ff_hot   2.219         2.515          253
complementary           tt       2.269         2.677          410
complementary           ss_hot   2.436         2.758          277
complementary           ss_cold  --            --             --
complementary           ff_hot   2.140         2.580          418
complementary at 1.8 V  tt       2.324         2.701          306*
complementary at 1.8 V  ss_hot   2.386*        2.722          203*
complementary at 1.8 V  ss_cold  2.434*        2.735          232*
complementary at 1.8 V  ff_hot   2.131         2.617          376*
slant_vco_cmos_core     tt       2.462*        2.513*         46
slant_vco_cmos_core     ss_hot   2.402*        2.444*         13
slant_vco_cmos_core     ff_cold  2.479*        2.550          68
slant_vco_cmos_core     ss_cold  2.434*        2.471*         30
======================  =======  ============  =============  ============

The band of the complementary core at ss_cold shows --: no oscillation at VTUNE 0 V.
The gain of the complementary core at ss_cold shows --: no oscillation, 0.00831 Vpp at VTUNE 0.55 V and 0.0154 Vpp at VTUNE 0.65 V under 0.6 Vpp.

Start-up margin at ss_hot, VTUNE = 0 V

======================  ===================  ==============  ===============  ======
core                    sum of pair gm (mS)  tank loss (mS)  resonance (GHz)  margin
======================  ===================  ==============  ===============  ======
NMOS-only               24.17                3.358           2.339            1.799
PMOS-only               24.43                3.388           2.382            1.803
complementary           25.45                3.527           2.356            1.804
complementary at 1.8 V  25.14                3.553           2.271            1.769
slant_vco_cmos_core     20.10                2.564           2.364            1.960
======================  ===================  ==============  ===============  ======

Current over the corners and VTUNE points

======================  ==========  =============  ==========================
core                    least (mA)  greatest (mA)  points without oscillation
======================  ==========  =============  ==========================
NMOS-only               2.354       2.576          0
PMOS-only               4.908       5.981          0
complementary           0.932       3.571          2
complementary at 1.8 V  1.392       1.570          0
slant_vco_cmos_core     1.050       1.119          0
======================  ==========  =============  ==========================

The PMOS-only core's bank gates are biased at 0.58 V; the NMOS-only core's common mode at tt, VTUNE = 0.6 V is 0.581 V in this run.

Worst over the study's corners and VTUNE points, and the best core

=========================  =========  =========  =============  ======================  ======================
figure                     NMOS-only  PMOS-only  complementary  complementary at 1.8 V  best
=========================  =========  =========  =============  ======================  ======================
current (mA)               2.576      5.981      --             1.570                   complementary at 1.8 V
swing (Vpp)                1.005      1.778      --             0.960                   PMOS-only
swing over current (V/mA)  0.392      0.297      --             0.612                   complementary at 1.8 V
start-up (ns)              70.966     153.110    400.000        40.425                  complementary at 1.8 V
pushing (MHz/V)            44.131     121.623    --             49.184                  NMOS-only
PN at 1 MHz (dBc/Hz)       -114.483   -120.795   --             -114.721                PMOS-only
FOM (dB)                   176.627    179.382    --             177.010                 PMOS-only
device_v (V)               1.473      2.335      --             1.838                   NMOS-only
=========================  =========  =========  =============  ======================  ======================

VCO1 (PMOS-only) against VCO3 (complementary), each figure as VCO1 against VCO3, the gain at mid band and the phase noise at VTUNE = 0.6 V

======================================================================  ======================  ===================================================================================================================  =========================================================
claim                                                                   VCO3                    figures                                                                                                              verdict
======================================================================  ======================  ===================================================================================================================  =========================================================
VCO3 (complementary) has a lower tuning gain than VCO1 (PMOS-only)      complementary           tt 152 against 410; ss_hot 156 against 277; ss_cold 130 against --; ff_hot 253 against 418                           does not hold at any corner where both oscillate (3 of 4)
VCO3 (complementary) has a lower tuning gain than VCO1 (PMOS-only)      complementary at 1.8 V  tt 152 against 306; ss_hot 156 against 203; ss_cold 130 against 232; ff_hot 253 against 376                          does not hold at any corner where both oscillate (4 of 4)
VCO1 (PMOS-only) simulates lower phase noise than VCO3 (complementary)  complementary           tt -129.7 against -124.5; ss_hot -124.8 against -120.7; ss_cold -131.7 against --; ff_hot -122.5 against -119.5      holds at every corner where both oscillate (3 of 4)
VCO1 (PMOS-only) simulates lower phase noise than VCO3 (complementary)  complementary at 1.8 V  tt -129.7 against -124.0; ss_hot -124.8 against -120.2; ss_cold -131.7 against -126.5; ff_hot -122.5 against -118.2  holds at every corner where both oscillate (4 of 4)
======================================================================  ======================  ===================================================================================================================  =========================================================

The PMOS-only core's banks sit behind 4.260 pF of coupling MIM each, against 0.523 pF of bank at mid band at tt, so (C_c / (C_c + C_b))^2 = 0.793 of the bank's change reaches its outputs (0.793 from the simulated pair in series), and its gain lies 20.7 % under what the same bank on the outputs would give.

The noise factors hold white noise at the oscillation frequency only, so the thesis's claim that PMOS devices have about 10 dB less flicker noise is not tested by this estimate.
