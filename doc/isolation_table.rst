.. written by python -m slant.analysis.isolation_figures from the run of python -m slant.analysis.substrate on commit ba3304a, 126 s on 6 workers; do not edit

S21 in dB at 1 ohm cm
---------------------

.. list-table::
   :header-rows: 1

   * - Key
     - Deep n-well tie
     - Well or deep n-well (V)
     - 0.1 GHz
     - 1 GHz
     - 2.4 GHz
     - 10 GHz
   * - slant_iso_nwell_tk
     - 
     - 0
     - -64.34
     - -44.43
     - -37.27
     - -29.49
   * - slant_iso_nwell_tk
     - 
     - 0.6
     - -66.50
     - -46.56
     - -39.24
     - -30.32
   * - slant_iso_nwell_tk
     - 
     - 1.2
     - -67.70
     - -47.75
     - -40.36
     - -30.88
   * - slant_iso_dnw_tk
     - floating
     - floating
     - -61.12
     - -41.30
     - -34.47
     - -27.88
   * - slant_iso_dnw_tk
     - 100 pF at the tie
     - 0
     - -103.94
     - -67.11
     - -54.11
     - -44.16
   * - slant_iso_dnw_tk
     - 100 pF at the tie
     - 0.6
     - -107.89
     - -70.92
     - -57.23
     - -44.82
   * - slant_iso_dnw_tk
     - 100 pF at the tie
     - 1.2
     - -110.12
     - -73.09
     - -59.10
     - -45.32
   * - slant_iso_dnw_tk
     - 100 pF through 8.65 nH
     - 0
     - -105.25
     - -55.68
     - -30.23
     - -27.28
   * - slant_iso_dnw_tk
     - 100 pF through 8.65 nH
     - 0.6
     - -109.22
     - -59.66
     - -32.97
     - -27.78
   * - slant_iso_dnw_tk
     - 100 pF through 8.65 nH
     - 1.2
     - -111.45
     - -61.92
     - -35.09
     - -28.11
   * - slant_iso_dnw_tk
     - choke alone
     - 0
     - -61.12
     - -41.30
     - -34.47
     - -27.88
   * - slant_iso_dnw_tk
     - choke alone
     - 0.6
     - -63.07
     - -43.19
     - -36.11
     - -28.51
   * - slant_iso_dnw_tk
     - choke alone
     - 1.2
     - -64.17
     - -44.26
     - -37.08
     - -28.92
   * - slant_iso_ring_tk
     - 
     - 0
     - -72.02
     - -52.07
     - -44.68
     - -35.21
   * - slant_iso_ring_tk
     - 
     - 0.6
     - -74.18
     - -54.21
     - -46.74
     - -36.42
   * - slant_iso_ring_tk
     - 
     - 1.2
     - -75.38
     - -55.40
     - -47.91
     - -37.20

S21 in dB at 10 ohm cm
----------------------

.. list-table::
   :header-rows: 1

   * - Key
     - Deep n-well tie
     - Well or deep n-well (V)
     - 0.1 GHz
     - 1 GHz
     - 2.4 GHz
     - 10 GHz
   * - slant_iso_nwell_tk
     - 
     - 0
     - -62.89
     - -46.96
     - -45.21
     - -43.36
   * - slant_iso_nwell_tk
     - 
     - 0.6
     - -65.03
     - -47.98
     - -45.58
     - -43.50
   * - slant_iso_nwell_tk
     - 
     - 1.2
     - -66.22
     - -48.66
     - -45.85
     - -43.60
   * - slant_iso_dnw_tk
     - floating
     - floating
     - -59.69
     - -44.04
     - -42.42
     - -40.59
   * - slant_iso_dnw_tk
     - 100 pF at the tie
     - 0
     - -102.65
     - -73.15
     - -66.06
     - -60.16
   * - slant_iso_dnw_tk
     - 100 pF at the tie
     - 0.6
     - -106.53
     - -75.56
     - -67.79
     - -60.46
   * - slant_iso_dnw_tk
     - 100 pF at the tie
     - 1.2
     - -108.72
     - -77.01
     - -68.87
     - -60.71
   * - slant_iso_dnw_tk
     - 100 pF through 8.65 nH
     - 0
     - -103.96
     - -62.29
     - -44.35
     - -39.54
   * - slant_iso_dnw_tk
     - 100 pF through 8.65 nH
     - 0.6
     - -107.85
     - -64.72
     - -46.42
     - -39.46
   * - slant_iso_dnw_tk
     - 100 pF through 8.65 nH
     - 1.2
     - -110.06
     - -66.19
     - -47.75
     - -39.40
   * - slant_iso_dnw_tk
     - choke alone
     - 0
     - -59.69
     - -44.04
     - -42.42
     - -40.59
   * - slant_iso_dnw_tk
     - choke alone
     - 0.6
     - -61.61
     - -44.90
     - -42.72
     - -40.72
   * - slant_iso_dnw_tk
     - choke alone
     - 1.2
     - -62.70
     - -45.47
     - -42.94
     - -40.80
   * - slant_iso_ring_tk
     - 
     - 0
     - -70.51
     - -52.64
     - -49.53
     - -47.14
   * - slant_iso_ring_tk
     - 
     - 0.6
     - -72.67
     - -54.13
     - -50.22
     - -47.37
   * - slant_iso_ring_tk
     - 
     - 1.2
     - -73.86
     - -55.04
     - -50.69
     - -47.52

S21 in dB at 20 ohm cm
----------------------

.. list-table::
   :header-rows: 1

   * - Key
     - Deep n-well tie
     - Well or deep n-well (V)
     - 0.1 GHz
     - 1 GHz
     - 2.4 GHz
     - 10 GHz
   * - slant_iso_nwell_tk
     - 
     - 0
     - -63.00
     - -51.27
     - -50.42
     - -46.41
   * - slant_iso_nwell_tk
     - 
     - 0.6
     - -65.06
     - -51.74
     - -50.61
     - -46.54
   * - slant_iso_nwell_tk
     - 
     - 1.2
     - -66.23
     - -52.08
     - -50.75
     - -46.62
   * - slant_iso_dnw_tk
     - floating
     - floating
     - -59.80
     - -48.34
     - -47.52
     - -43.53
   * - slant_iso_dnw_tk
     - 100 pF at the tie
     - 0
     - -103.13
     - -78.43
     - -71.56
     - -63.30
   * - slant_iso_dnw_tk
     - 100 pF at the tie
     - 0.6
     - -106.83
     - -80.58
     - -73.24
     - -63.59
   * - slant_iso_dnw_tk
     - 100 pF at the tie
     - 1.2
     - -108.95
     - -81.85
     - -74.27
     - -63.85
   * - slant_iso_dnw_tk
     - 100 pF through 8.65 nH
     - 0
     - -104.44
     - -67.64
     - -49.74
     - -42.42
   * - slant_iso_dnw_tk
     - 100 pF through 8.65 nH
     - 0.6
     - -108.16
     - -69.82
     - -51.84
     - -42.31
   * - slant_iso_dnw_tk
     - 100 pF through 8.65 nH
     - 1.2
     - -110.28
     - -71.12
     - -53.18
     - -42.23
   * - slant_iso_dnw_tk
     - choke alone
     - 0
     - -59.80
     - -48.34
     - -47.52
     - -43.53
   * - slant_iso_dnw_tk
     - choke alone
     - 0.6
     - -61.66
     - -48.73
     - -47.68
     - -43.64
   * - slant_iso_dnw_tk
     - choke alone
     - 1.2
     - -62.72
     - -49.01
     - -47.79
     - -43.72
   * - slant_iso_ring_tk
     - 
     - 0
     - -70.50
     - -55.77
     - -54.28
     - -50.10
   * - slant_iso_ring_tk
     - 
     - 0.6
     - -72.62
     - -56.63
     - -54.63
     - -50.31
   * - slant_iso_ring_tk
     - 
     - 1.2
     - -73.81
     - -57.20
     - -54.88
     - -50.45

Halving the wells' mesh pitch from 2 um to 1 um moves no figure of the tables above by more than 0.24 dB (the most at slant_iso_dnw_tk, 10 ohm cm, 100 pF at the tie, 1.2 V, 1 GHz), against 0.5 dB.

Best and worst key
------------------

The lowest and the highest S21 of the three keys at 10 ohm cm, each at the same bias, the deep n-well tied to its bias with 100 pF to VSS; keys within 0.05 dB share a place.

.. list-table::
   :header-rows: 1

   * - Bias (V)
     - Frequency (GHz)
     - Best
     - Worst
   * - 0
     - 0.1
     - deep n-well
     - n-well
   * - 0
     - 1
     - deep n-well
     - n-well
   * - 0
     - 2.4
     - deep n-well
     - n-well
   * - 0
     - 10
     - deep n-well
     - n-well
   * - 0.6
     - 0.1
     - deep n-well
     - n-well
   * - 0.6
     - 1
     - deep n-well
     - n-well
   * - 0.6
     - 2.4
     - deep n-well
     - n-well
   * - 0.6
     - 10
     - deep n-well
     - n-well
   * - 1.2
     - 0.1
     - deep n-well
     - n-well
   * - 1.2
     - 1
     - deep n-well
     - n-well
   * - 1.2
     - 2.4
     - deep n-well
     - n-well
   * - 1.2
     - 10
     - deep n-well
     - n-well

Trends of the thesis
--------------------

.. list-table::
   :header-rows: 1
   :widths: 18 16 7 9 50

   * - Trend
     - Key
     - ohm cm
     - Verdict
     - Figures
   * - A larger reverse bias isolates better
     - n-well
     - 1
     - holds
     - from 0 to 1.2 V S21 falls by 3.36 dB at 0.1 GHz and 1.40 dB at 10 GHz
   * - A larger reverse bias isolates better
     - guard ring
     - 1
     - holds
     - from 0 to 1.2 V S21 falls by 3.36 dB at 0.1 GHz and 1.99 dB at 10 GHz
   * - A larger reverse bias isolates better
     - deep n-well, 100 pF at the tie
     - 1
     - holds
     - from 0 to 1.2 V S21 falls by 6.17 dB at 0.1 GHz and 1.17 dB at 10 GHz
   * - A larger reverse bias isolates better
     - deep n-well, 100 pF through 8.65 nH
     - 1
     - holds
     - from 0 to 1.2 V S21 falls by 6.20 dB at 0.1 GHz and 0.83 dB at 10 GHz
   * - A larger reverse bias isolates better
     - deep n-well, choke alone
     - 1
     - holds
     - from 0 to 1.2 V S21 falls by 3.05 dB at 0.1 GHz and 1.05 dB at 10 GHz
   * - The deep n-well isolates better below 1 GHz
     - deep n-well, floating
     - 1
     - does not hold
     - at 0.1 GHz the deep n-well is 3.21 dB above the n-well at 0 V
   * - Both isolate about equally from 1 to 10 GHz
     - deep n-well, floating
     - 1
     - does not hold
     - at equal bias the keys differ by up to 3.13 dB from 1 to 10 GHz (at 0 V and 1 GHz), against 3 dB
   * - The deep n-well isolates better below 1 GHz
     - deep n-well, 100 pF at the tie
     - 1
     - holds
     - at 0.1 GHz the deep n-well is 39.61 dB below the n-well at 0 V, 41.39 dB below the n-well at 0.6 V, 42.42 dB below the n-well at 1.2 V
   * - Both isolate about equally from 1 to 10 GHz
     - deep n-well, 100 pF at the tie
     - 1
     - does not hold
     - at equal bias the keys differ by up to 25.34 dB from 1 to 10 GHz (at 1.2 V and 1 GHz), against 3 dB
   * - The deep n-well isolates better below 1 GHz
     - deep n-well, 100 pF through 8.65 nH
     - 1
     - holds
     - at 0.1 GHz the deep n-well is 40.92 dB below the n-well at 0 V, 42.72 dB below the n-well at 0.6 V, 43.75 dB below the n-well at 1.2 V
   * - Both isolate about equally from 1 to 10 GHz
     - deep n-well, 100 pF through 8.65 nH
     - 1
     - does not hold
     - at equal bias the keys differ by up to 14.17 dB from 1 to 10 GHz (at 1.2 V and 1 GHz), against 3 dB
   * - The deep n-well isolates better below 1 GHz
     - deep n-well, choke alone
     - 1
     - does not hold
     - at 0.1 GHz the deep n-well is 3.21 dB above the n-well at 0 V, 3.43 dB above the n-well at 0.6 V, 3.53 dB above the n-well at 1.2 V
   * - Both isolate about equally from 1 to 10 GHz
     - deep n-well, choke alone
     - 1
     - does not hold
     - at equal bias the keys differ by up to 3.48 dB from 1 to 10 GHz (at 1.2 V and 1 GHz), against 3 dB
   * - A larger reverse bias isolates better
     - n-well
     - 10
     - holds
     - from 0 to 1.2 V S21 falls by 3.33 dB at 0.1 GHz and 0.23 dB at 10 GHz
   * - A larger reverse bias isolates better
     - guard ring
     - 10
     - holds
     - from 0 to 1.2 V S21 falls by 3.35 dB at 0.1 GHz and 0.38 dB at 10 GHz
   * - A larger reverse bias isolates better
     - deep n-well, 100 pF at the tie
     - 10
     - holds
     - from 0 to 1.2 V S21 falls by 6.07 dB at 0.1 GHz and 0.56 dB at 10 GHz
   * - A larger reverse bias isolates better
     - deep n-well, 100 pF through 8.65 nH
     - 10
     - does not hold
     - from 0 to 1.2 V S21 falls by 6.10 dB at 0.1 GHz and -0.14 dB at 10 GHz; from 0 V one step up it rises by 0.08 dB at 10 GHz
   * - A larger reverse bias isolates better
     - deep n-well, choke alone
     - 10
     - holds
     - from 0 to 1.2 V S21 falls by 3.01 dB at 0.1 GHz and 0.21 dB at 10 GHz
   * - The deep n-well isolates better below 1 GHz
     - deep n-well, floating
     - 10
     - does not hold
     - at 0.1 GHz the deep n-well is 3.20 dB above the n-well at 0 V
   * - Both isolate about equally from 1 to 10 GHz
     - deep n-well, floating
     - 10
     - holds
     - at equal bias the keys differ by up to 2.92 dB from 1 to 10 GHz (at 0 V and 1 GHz), against 3 dB
   * - The deep n-well isolates better below 1 GHz
     - deep n-well, 100 pF at the tie
     - 10
     - holds
     - at 0.1 GHz the deep n-well is 39.75 dB below the n-well at 0 V, 41.49 dB below the n-well at 0.6 V, 42.50 dB below the n-well at 1.2 V
   * - Both isolate about equally from 1 to 10 GHz
     - deep n-well, 100 pF at the tie
     - 10
     - does not hold
     - at equal bias the keys differ by up to 28.35 dB from 1 to 10 GHz (at 1.2 V and 1 GHz), against 3 dB
   * - The deep n-well isolates better below 1 GHz
     - deep n-well, 100 pF through 8.65 nH
     - 10
     - holds
     - at 0.1 GHz the deep n-well is 41.06 dB below the n-well at 0 V, 42.82 dB below the n-well at 0.6 V, 43.83 dB below the n-well at 1.2 V
   * - Both isolate about equally from 1 to 10 GHz
     - deep n-well, 100 pF through 8.65 nH
     - 10
     - does not hold
     - at equal bias the keys differ by up to 17.53 dB from 1 to 10 GHz (at 1.2 V and 1 GHz), against 3 dB
   * - The deep n-well isolates better below 1 GHz
     - deep n-well, choke alone
     - 10
     - does not hold
     - at 0.1 GHz the deep n-well is 3.20 dB above the n-well at 0 V, 3.42 dB above the n-well at 0.6 V, 3.52 dB above the n-well at 1.2 V
   * - Both isolate about equally from 1 to 10 GHz
     - deep n-well, choke alone
     - 10
     - does not hold
     - at equal bias the keys differ by up to 3.19 dB from 1 to 10 GHz (at 1.2 V and 1 GHz), against 3 dB
   * - A larger reverse bias isolates better
     - n-well
     - 20
     - holds
     - from 0 to 1.2 V S21 falls by 3.23 dB at 0.1 GHz and 0.22 dB at 10 GHz
   * - A larger reverse bias isolates better
     - guard ring
     - 20
     - holds
     - from 0 to 1.2 V S21 falls by 3.31 dB at 0.1 GHz and 0.34 dB at 10 GHz
   * - A larger reverse bias isolates better
     - deep n-well, 100 pF at the tie
     - 20
     - holds
     - from 0 to 1.2 V S21 falls by 5.81 dB at 0.1 GHz and 0.55 dB at 10 GHz
   * - A larger reverse bias isolates better
     - deep n-well, 100 pF through 8.65 nH
     - 20
     - does not hold
     - from 0 to 1.2 V S21 falls by 5.84 dB at 0.1 GHz and -0.19 dB at 10 GHz; from 0 V one step up it rises by 0.11 dB at 10 GHz
   * - A larger reverse bias isolates better
     - deep n-well, choke alone
     - 20
     - holds
     - from 0 to 1.2 V S21 falls by 2.91 dB at 0.1 GHz and 0.19 dB at 10 GHz
   * - The deep n-well isolates better below 1 GHz
     - deep n-well, floating
     - 20
     - does not hold
     - at 0.1 GHz the deep n-well is 3.19 dB above the n-well at 0 V
   * - Both isolate about equally from 1 to 10 GHz
     - deep n-well, floating
     - 20
     - holds
     - at equal bias the keys differ by up to 2.94 dB from 1 to 10 GHz (at 0 V and 1 GHz), against 3 dB
   * - The deep n-well isolates better below 1 GHz
     - deep n-well, 100 pF at the tie
     - 20
     - holds
     - at 0.1 GHz the deep n-well is 40.14 dB below the n-well at 0 V, 41.76 dB below the n-well at 0.6 V, 42.72 dB below the n-well at 1.2 V
   * - Both isolate about equally from 1 to 10 GHz
     - deep n-well, 100 pF at the tie
     - 20
     - does not hold
     - at equal bias the keys differ by up to 29.78 dB from 1 to 10 GHz (at 1.2 V and 1 GHz), against 3 dB
   * - The deep n-well isolates better below 1 GHz
     - deep n-well, 100 pF through 8.65 nH
     - 20
     - holds
     - at 0.1 GHz the deep n-well is 41.45 dB below the n-well at 0 V, 43.09 dB below the n-well at 0.6 V, 44.06 dB below the n-well at 1.2 V
   * - Both isolate about equally from 1 to 10 GHz
     - deep n-well, 100 pF through 8.65 nH
     - 20
     - does not hold
     - at equal bias the keys differ by up to 19.04 dB from 1 to 10 GHz (at 1.2 V and 1 GHz), against 3 dB
   * - The deep n-well isolates better below 1 GHz
     - deep n-well, choke alone
     - 20
     - does not hold
     - at 0.1 GHz the deep n-well is 3.19 dB above the n-well at 0 V, 3.41 dB above the n-well at 0.6 V, 3.51 dB above the n-well at 1.2 V
   * - Both isolate about equally from 1 to 10 GHz
     - deep n-well, choke alone
     - 20
     - does not hold
     - at equal bias the keys differ by up to 3.07 dB from 1 to 10 GHz (at 1.2 V and 1 GHz), against 3 dB

Cut-off frequencies
-------------------

.. list-table::
   :header-rows: 1

   * - Key
     - ohm cm
     - Substrate cut-off (GHz)
     - Substrate side (ohm)
     - Well side (ohm)
     - Junction at 0 V (fF)
     - Junction at 1.2 V (fF)
     - Corner at 0 V (MHz)
     - Corner at 1.2 V (MHz)
     - Sweep's corner at 0 V (MHz)
     - Sweep's corner at 1.2 V (MHz)
   * - slant_iso_nwell_tk
     - 1
     - 154
     - 222.4
     - 50.01
     - 84.22
     - 57.18
     - 6938
     - 1.022e+04
     - 7334
     - 1.104e+04
   * - slant_iso_dnw_tk
     - 1
     - 154
     - 157.2
     - 49.34
     - 221
     - 157.3
     - 3487
     - 4900
     - 549.4
     - 655.5
   * - slant_iso_ring_tk
     - 1
     - 154
     - 135.1
     - 50.01
     - 84.22
     - 57.18
     - 1.021e+04
     - 1.504e+04
     - 1.104e+04
     - 1.678e+04
   * - slant_iso_nwell_tk
     - 10
     - 15.4
     - 2217
     - 50.01
     - 84.22
     - 57.18
     - 833.7
     - 1228
     - 887.1
     - 1348
   * - slant_iso_dnw_tk
     - 10
     - 15.4
     - 1565
     - 49.34
     - 221
     - 157.3
     - 446.1
     - 626.9
     - 168.1
     - 203.1
   * - slant_iso_ring_tk
     - 10
     - 15.4
     - 1350
     - 50.01
     - 84.22
     - 57.18
     - 1350
     - 1989
     - 1498
     - 2338
   * - slant_iso_nwell_tk
     - 20
     - 7.68
     - 4433
     - 50.01
     - 84.22
     - 57.18
     - 421.6
     - 620.9
     - 448.9
     - 682.7
   * - slant_iso_dnw_tk
     - 20
     - 7.68
     - 3129
     - 49.34
     - 221
     - 157.3
     - 226.6
     - 318.4
     - 115.2
     - 140.3
   * - slant_iso_ring_tk
     - 20
     - 7.68
     - 2699
     - 50.01
     - 84.22
     - 57.18
     - 687.4
     - 1012
     - 764.3
     - 1196
