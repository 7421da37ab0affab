.. written by python -m slant.analysis.isolation_figures from the run of python -m slant.analysis.substrate on commit 5b5db4e, 3 s on 4 workers; do not edit

S21 in dB at 1 ohm cm
---------------------

.. list-table::
   :header-rows: 1

   * - Key
     - Well or deep n-well (V)
     - 0.1 GHz
     - 1 GHz
     - 2.4 GHz
     - 10 GHz
   * - slant_iso_nwell_tk
     - 0
     - -64.34
     - -44.43
     - -37.26
     - -29.46
   * - slant_iso_nwell_tk
     - 0.6
     - -66.50
     - -46.56
     - -39.23
     - -30.29
   * - slant_iso_nwell_tk
     - 1.2
     - -67.70
     - -47.74
     - -40.36
     - -30.86
   * - slant_iso_dnw_tk
     - floating
     - -61.12
     - -41.24
     - -34.15
     - -26.84
   * - slant_iso_dnw_tk
     - 0
     - -107.32
     - -87.56
     - -81.02
     - -77.64
   * - slant_iso_dnw_tk
     - 0.6
     - -111.22
     - -91.38
     - -84.50
     - -79.30
   * - slant_iso_dnw_tk
     - 1.2
     - -113.42
     - -93.55
     - -86.52
     - -80.40
   * - slant_iso_ring_tk
     - 0
     - -72.02
     - -52.06
     - -44.67
     - -35.18
   * - slant_iso_ring_tk
     - 0.6
     - -74.18
     - -54.21
     - -46.74
     - -36.40
   * - slant_iso_ring_tk
     - 1.2
     - -75.38
     - -55.40
     - -47.90
     - -37.18

S21 in dB at 10 ohm cm
----------------------

.. list-table::
   :header-rows: 1

   * - Key
     - Well or deep n-well (V)
     - 0.1 GHz
     - 1 GHz
     - 2.4 GHz
     - 10 GHz
   * - slant_iso_nwell_tk
     - 0
     - -62.89
     - -46.95
     - -45.21
     - -43.36
   * - slant_iso_nwell_tk
     - 0.6
     - -65.03
     - -47.98
     - -45.58
     - -43.50
   * - slant_iso_nwell_tk
     - 1.2
     - -66.22
     - -48.66
     - -45.84
     - -43.59
   * - slant_iso_dnw_tk
     - floating
     - -59.69
     - -43.90
     - -42.22
     - -40.40
   * - slant_iso_dnw_tk
     - 0
     - -106.02
     - -93.60
     - -93.02
     - -93.74
   * - slant_iso_dnw_tk
     - 0.6
     - -109.85
     - -96.01
     - -95.09
     - -95.05
   * - slant_iso_dnw_tk
     - 1.2
     - -112.02
     - -97.46
     - -96.32
     - -95.90
   * - slant_iso_ring_tk
     - 0
     - -70.51
     - -52.63
     - -49.52
     - -47.13
   * - slant_iso_ring_tk
     - 0.6
     - -72.67
     - -54.13
     - -50.21
     - -47.36
   * - slant_iso_ring_tk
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
     - Well or deep n-well (V)
     - 0.1 GHz
     - 1 GHz
     - 2.4 GHz
     - 10 GHz
   * - slant_iso_nwell_tk
     - 0
     - -63.00
     - -51.27
     - -50.41
     - -46.40
   * - slant_iso_nwell_tk
     - 0.6
     - -65.06
     - -51.74
     - -50.61
     - -46.53
   * - slant_iso_nwell_tk
     - 1.2
     - -66.23
     - -52.08
     - -50.75
     - -46.62
   * - slant_iso_dnw_tk
     - floating
     - -59.80
     - -48.24
     - -47.41
     - -43.40
   * - slant_iso_dnw_tk
     - 0
     - -106.50
     - -98.89
     - -98.54
     - -96.89
   * - slant_iso_dnw_tk
     - 0.6
     - -110.15
     - -101.04
     - -100.55
     - -98.19
   * - slant_iso_dnw_tk
     - 1.2
     - -112.25
     - -102.31
     - -101.73
     - -99.04
   * - slant_iso_ring_tk
     - 0
     - -70.50
     - -55.77
     - -54.27
     - -50.10
   * - slant_iso_ring_tk
     - 0.6
     - -72.62
     - -56.62
     - -54.63
     - -50.31
   * - slant_iso_ring_tk
     - 1.2
     - -73.81
     - -57.20
     - -54.87
     - -50.44

Best and worst key
------------------

The lowest and the highest S21 of the three keys at 10 ohm cm, the deep n-well tied to its bias with 100 pF to VSS; keys within 0.05 dB share a place.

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
   :widths: 22 8 10 60

   * - Trend
     - ohm cm
     - Verdict
     - Figures
   * - A larger reverse bias isolates better
     - 1
     - holds
     - from 0 to 1.2 V S21 falls by n-well 3.36 dB at 0.1 GHz and 1.40 dB at 10 GHz, deep n-well 6.10 dB at 0.1 GHz and 2.76 dB at 10 GHz, guard ring 3.36 dB at 0.1 GHz and 2.00 dB at 10 GHz
   * - The deep n-well isolates better below 1 GHz
     - 1
     - holds
     - at 0.1 GHz the deep n-well at 1.2 V is 49.08 dB below the n-well at 0 V and 45.72 dB below it at 1.2 V; floating, 3.21 dB above the n-well at 0 V
   * - Both isolate about equally from 1 to 10 GHz
     - 1
     - does not hold
     - the deep n-well at 1.2 V and the n-well at 0 and 1.2 V differ by up to 50.94 dB from 1 to 10 GHz, against 3 dB; floating, by up to 6.51 dB
   * - A larger reverse bias isolates better
     - 10
     - holds
     - from 0 to 1.2 V S21 falls by n-well 3.33 dB at 0.1 GHz and 0.23 dB at 10 GHz, deep n-well 6.00 dB at 0.1 GHz and 2.16 dB at 10 GHz, guard ring 3.35 dB at 0.1 GHz and 0.38 dB at 10 GHz
   * - The deep n-well isolates better below 1 GHz
     - 10
     - holds
     - at 0.1 GHz the deep n-well at 1.2 V is 49.13 dB below the n-well at 0 V and 45.80 dB below it at 1.2 V; floating, 3.21 dB above the n-well at 0 V
   * - Both isolate about equally from 1 to 10 GHz
     - 10
     - does not hold
     - the deep n-well at 1.2 V and the n-well at 0 and 1.2 V differ by up to 52.54 dB from 1 to 10 GHz, against 3 dB; floating, by up to 4.76 dB
   * - A larger reverse bias isolates better
     - 20
     - holds
     - from 0 to 1.2 V S21 falls by n-well 3.23 dB at 0.1 GHz and 0.22 dB at 10 GHz, deep n-well 5.74 dB at 0.1 GHz and 2.16 dB at 10 GHz, guard ring 3.31 dB at 0.1 GHz and 0.34 dB at 10 GHz
   * - The deep n-well isolates better below 1 GHz
     - 20
     - holds
     - at 0.1 GHz the deep n-well at 1.2 V is 49.25 dB below the n-well at 0 V and 46.02 dB below it at 1.2 V; floating, 3.20 dB above the n-well at 0 V
   * - Both isolate about equally from 1 to 10 GHz
     - 20
     - does not hold
     - the deep n-well at 1.2 V and the n-well at 0 and 1.2 V differ by up to 52.64 dB from 1 to 10 GHz, against 3 dB; floating, by up to 3.83 dB

Cut-off frequencies
-------------------

.. list-table::
   :header-rows: 1

   * - Key
     - ohm cm
     - Substrate cut-off (GHz)
     - Source to well (kohm)
     - Junction at 0 V (fF)
     - Junction at 1.2 V (fF)
     - Junction corner at 0 V (MHz)
     - Junction corner at 1.2 V (MHz)
   * - slant_iso_nwell_tk
     - 1
     - 154
     - 1.589
     - 84.22
     - 57.18
     - 1189
     - 1751
   * - slant_iso_dnw_tk
     - 1
     - 154
     - 1.121
     - 221
     - 157.3
     - 642.3
     - 902.6
   * - slant_iso_ring_tk
     - 1
     - 154
     - 2.337
     - 84.22
     - 57.18
     - 808.7
     - 1191
   * - slant_iso_nwell_tk
     - 10
     - 15.4
     - 15.89
     - 84.22
     - 57.18
     - 118.9
     - 175.1
   * - slant_iso_dnw_tk
     - 10
     - 15.4
     - 11.21
     - 221
     - 157.3
     - 64.23
     - 90.26
   * - slant_iso_ring_tk
     - 10
     - 15.4
     - 23.37
     - 84.22
     - 57.18
     - 80.87
     - 119.1
   * - slant_iso_nwell_tk
     - 20
     - 7.68
     - 31.78
     - 84.22
     - 57.18
     - 59.46
     - 87.57
   * - slant_iso_dnw_tk
     - 20
     - 7.68
     - 22.42
     - 221
     - 157.3
     - 32.12
     - 45.13
   * - slant_iso_ring_tk
     - 20
     - 7.68
     - 46.73
     - 84.22
     - 57.18
     - 40.44
     - 59.56
