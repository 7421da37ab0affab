.. written by python -m slant.analysis.crossings table build/crossings doc/crossings_table.rst from the runs of make crossings on commit a1f0213, which took 1061 s on 6 cores; do not edit

Every figure at every crossing
------------------------------

.. list-table::
   :header-rows: 1

   * - Crossing
     - VTUNE (V)
     - core current (mA)
     - swing (Vpp)
     - start-up (ns)
     - pushing (MHz/V)
     - source V_SD - V_DSAT (V)
     - IREF (V)
     - IREF at the lower supply (V)
     - device_v (V)
     - forward_v (V)
     - phase noise at 1 MHz (dBc/Hz)
     - loaded Q
     - lowest frequency (GHz)
     - highest frequency (GHz)
   * - tt
     - 0
     - 2.495
     - 1.581
     - 70.61
     - 4.323
     - 0.547 - 0.169 = 0.378
     - 0.5706
     - 0.5206
     - 0.9774
     - 0
     - -123.1
     - (6.174)
     - 2.232
     - 2.675
   * -
     - 0.6
     - 2.493
     - 2.083
     - 59.52
     - 28.8
     - 0.537 - 0.169 = 0.367
     - 0.5706
     - 0.5206
     - 1.067
     - 0
     - -124.5
     - (7.747)
     -
     -
   * -
     - 1.2
     - 2.481
     - 2.549
     - 64.73
     - 10.07
     - 0.519 - 0.169 = 0.349
     - 0.5706
     - 0.5206
     - 1.283
     - 0.00831
     - -126.2
     - (8.588)
     -
     -
   * - ss_hot
     - 0
     - 2.459
     - 0.9897
     - 77.87
     - 8.385
     - 0.402 - 0.199 = 0.202
     - 0.5747
     - 0.5247
     - 0.9131
     - 0
     - -116.1
     - (4.541)
     - (2.253)
     - (2.674)
   * -
     - 0.6
     - 2.486
     - 1.832
     - 65.25
     - 17.55
     - 0.465 - 0.199 = 0.265
     - 0.5747
     - 0.5247
     - 1.052
     - 0
     - -121.1
     - (6.63)
     -
     -
   * -
     - 1.2
     - 2.485
     - 2.009
     - 68.8
     - 4.593
     - 0.469 - 0.200 = 0.269
     - 0.5747
     - 0.5247
     - 1.12
     - 0
     - -121.9
     - (6.833)
     -
     -
   * - ff_cold
     - 0
     - 2.525
     - 2.077
     - 63.56
     - 5.078
     - 0.636 - 0.149 = 0.487
     - 0.6114
     - 0.5614
     - 1.073
     - 0
     - -128
     - (7.857)
     - (2.168)
     - (2.631)
   * -
     - 0.6
     - 2.519
     - 2.19
     - 58.15
     - 39.9
     - 0.595 - 0.149 = 0.445
     - 0.6114
     - 0.5614
     - 1.101
     - 0.02999
     - -126.7
     - (7.829)
     -
     -
   * -
     - 1.2
     - 2.484
     - 2.907
     - 59.15
     - 24.96
     - 0.525 - 0.149 = 0.376
     - 0.6114
     - 0.5614
     - 1.452
     - 0.03496
     - -129.2
     - (9.73)
     -
     -
   * - ss_cold
     - 0
     - 2.387
     - 1.91
     - 74.07
     - 7.29
     - 0.456 - 0.131 = 0.325
     - 0.3287
     - 0.2787
     - 1.085
     - 0
     - -126.1
     - (7.219)
     - (2.324)
     - (2.666)
   * -
     - 0.6
     - 2.38
     - 2.366
     - 67.83
     - 34.94
     - 0.451 - 0.131 = 0.320
     - 0.3287
     - 0.2787
     - 1.196
     - 0.01287
     - -127.3
     - (9)
     -
     -
   * -
     - 1.2
     - 2.366
     - 2.737
     - 71.76
     - 12.96
     - 0.429 - 0.132 = 0.298
     - 0.3287
     - 0.2787
     - 1.382
     - 0.01861
     - -128.4
     - (9.48)
     -
     -
   * - ff_hot
     - 0
     - 2.553
     - 0.7914
     - 72.02
     - 1.784
     - 0.465 - 0.219 = 0.246
     - 0.7346
     - 0.6846
     - 0.7979
     - 0
     - **-114.5 miss**
     - (3.935)
     - (2.086)
     - (2.609)
   * -
     - 0.6
     - 2.575
     - 1.437
     - 57.06
     - 18.67
     - 0.509 - 0.219 = 0.290
     - 0.7346
     - 0.6846
     - 0.8807
     - 0
     - -118.3
     - (4.88)
     -
     -
   * -
     - 1.2
     - 2.574
     - 1.876
     - 59.9
     - 5.123
     - 0.523 - 0.219 = 0.304
     - 0.7346
     - 0.6846
     - 1.134
     - 0
     - -121.1
     - (6.118)
     -
     -
   * - ff_hot_rc_low
     - 0
     - 2.573
     - 1.285
     - 66.32
     - 2.144
     - 0.513 - 0.219 = 0.294
     - 0.7346
     - 0.6846
     - 0.877
     - 0
     - -119.9
     - (5.433)
     - (2.147)
     - (2.676)
   * -
     - 0.6
     - 2.578
     - 1.764
     - 51.36
     - 26.93
     - 0.503 - 0.218 = 0.284
     - 0.7346
     - 0.6846
     - 0.9502
     - 0
     - -121.2
     - (6.422)
     -
     -
   * -
     - 1.2
     - 2.562
     - 2.365
     - 57.15
     - 9.811
     - 0.486 - 0.219 = 0.267
     - 0.7346
     - 0.6846
     - 1.195
     - 0
     - -124
     - (8.009)
     -
     -
   * - ss_cold_rc_low
     - 0
     - 2.388
     - 2.308
     - 73.12
     - 17.7
     - 0.436 - 0.132 = 0.304
     - 0.3287
     - 0.2787
     - 1.194
     - 0.01037
     - -128.6
     - (9.333)
     - (2.36)
     - (2.722)
   * -
     - 0.6
     - 2.368
     - 2.633
     - 67.86
     - 44.04
     - 0.420 - 0.131 = 0.289
     - 0.3287
     - 0.2787
     - 1.324
     - 0.04235
     - -128.9
     - (10.95)
     -
     -
   * -
     - 1.2
     - 2.339
     - 3.201
     - 71.6
     - 22.79
     - 0.348 - 0.132 = 0.217
     - 0.3287
     - 0.2787
     - 1.602
     - 0.0349
     - -130.4
     - (11.67)
     -
     -
   * - sf
     - 0
     - 2.463
     - 1.677
     - 75.78
     - 10.43
     - 0.579 - 0.154 = 0.424
     - 0.4375
     - 0.3875
     - 0.9413
     - 0
     - -123
     - (6.337)
     - (2.368)
     - (2.704)
   * -
     - 0.6
     - 2.449
     - 2.219
     - 69.03
     - 28.08
     - 0.569 - 0.154 = 0.414
     - 0.4375
     - 0.3875
     - 1.114
     - 0.006718
     - -125
     - (8.424)
     -
     -
   * -
     - 1.2
     - 2.442
     - 2.48
     - 73.34
     - 8.829
     - 0.543 - 0.154 = 0.389
     - 0.4375
     - 0.3875
     - 1.246
     - 0.01059
     - -125.9
     - (8.702)
     -
     -
   * - fs
     - 0
     - 2.527
     - 1.487
     - 65.71
     - 4.029
     - 0.499 - 0.188 = 0.311
     - 0.7051
     - 0.6551
     - 1.018
     - 0
     - -123
     - (5.992)
     - (2.125)
     - (2.637)
   * -
     - 0.6
     - 2.53
     - 1.85
     - 56.28
     - 24.79
     - 0.491 - 0.188 = 0.302
     - 0.7051
     - 0.6551
     - 1.033
     - 0
     - -122.8
     - (5.575)
     -
     -
   * -
     - 1.2
     - 2.522
     - 2.581
     - 56.23
     - 14.92
     - 0.499 - 0.188 = 0.311
     - 0.7051
     - 0.6551
     - 1.299
     - 0.004193
     - -126.4
     - (8.438)
     -
     -
   * - tt lscale=0.92
     - 0
     - 2.491
     - 1.451
     - 72.06
     - 8.282
     - 0.540 - 0.169 = 0.371
     - 0.5706
     - 0.5206
     - 0.9576
     - 0
     - -122
     - (5.989)
     - 2.319
     - 2.793
   * -
     - 0.6
     - 2.494
     - 2.02
     - 60.15
     - 27.86
     - 0.542 - 0.170 = 0.372
     - 0.5706
     - 0.5206
     - 1.047
     - 0
     - -123.9
     - (7.65)
     -
     -
   * -
     - 1.2
     - 2.485
     - 2.454
     - 64.77
     - 9.285
     - 0.532 - 0.169 = 0.363
     - 0.5706
     - 0.5206
     - 1.237
     - 0.001261
     - -125.6
     - (8.482)
     -
     -
   * - tt lscale=1.08
     - 0
     - 2.498
     - 1.694
     - 69.97
     - 0.4519
     - 0.549 - 0.169 = 0.380
     - 0.5706
     - 0.5206
     - 0.996
     - 0
     - -123.9
     - (6.336)
     - 2.153
     - 2.569
   * -
     - 0.6
     - 2.489
     - 2.139
     - 59.48
     - 29.02
     - 0.532 - 0.169 = 0.363
     - 0.5706
     - 0.5206
     - 1.087
     - 0
     - -125
     - (7.826)
     -
     -
   * -
     - 1.2
     - 2.477
     - 2.637
     - 64.49
     - 10.95
     - 0.505 - 0.169 = 0.336
     - 0.5706
     - 0.5206
     - 1.325
     - 0.01391
     - -126.8
     - (8.673)
     -
     -
   * - ss_hot lscale=0.92
     - 0
     - 2.452
     - 0.8691
     - 78.9
     - 6.701
     - 0.389 - 0.199 = 0.190
     - 0.5747
     - 0.5247
     - 0.8947
     - 0
     - **-114.7 miss**
     - (4.363)
     - (2.339)
     - (2.788)
   * -
     - 0.6
     - 2.485
     - 1.739
     - 66.56
     - 16.14
     - 0.465 - 0.199 = 0.266
     - 0.5747
     - 0.5247
     - 1.035
     - 0
     - -120.3
     - (6.467)
     -
     -
   * -
     - 1.2
     - 2.485
     - 1.893
     - 69.6
     - 3.887
     - 0.471 - 0.199 = 0.272
     - 0.5747
     - 0.5247
     - 1.101
     - 0
     - -121.1
     - (6.65)
     -
     -
   * - ss_hot lscale=1.08
     - 0
     - 2.465
     - 1.109
     - 77.15
     - 10.05
     - 0.414 - 0.199 = 0.214
     - 0.5747
     - 0.5247
     - 0.9307
     - 0
     - -117.4
     - (4.712)
     - (2.177)
     - (2.572)
   * -
     - 0.6
     - 2.484
     - 1.913
     - 64.42
     - 18.79
     - 0.463 - 0.199 = 0.263
     - 0.5747
     - 0.5247
     - 1.068
     - 0
     - -121.8
     - (6.772)
     -
     -
   * -
     - 1.2
     - 2.483
     - 2.113
     - 68.51
     - 5.209
     - 0.465 - 0.200 = 0.266
     - 0.5747
     - 0.5247
     - 1.142
     - 0
     - -122.6
     - (6.996)
     -
     -
   * - ff_cold lscale=0.92
     - 0
     - 2.525
     - 1.979
     - 64.22
     - 4.299
     - 0.641 - 0.149 = 0.492
     - 0.6114
     - 0.5614
     - 1.04
     - 0
     - -127.3
     - (7.737)
     - (2.262)
     - (2.754)
   * -
     - 0.6
     - 2.519
     - 2.125
     - 57.7
     - 40.18
     - 0.599 - 0.149 = 0.450
     - 0.6114
     - 0.5614
     - 1.069
     - 0.02332
     - -126.2
     - (7.772)
     -
     -
   * -
     - 1.2
     - 2.492
     - 2.839
     - 59.42
     - 24.3
     - 0.540 - 0.150 = 0.391
     - 0.6114
     - 0.5614
     - 1.419
     - 0.03286
     - -128.8
     - (9.774)
     -
     -
   * - ff_cold lscale=1.08
     - 0
     - 2.521
     - 2.164
     - 63.41
     - 5.346
     - 0.630 - 0.149 = 0.481
     - 0.6114
     - 0.5614
     - 1.106
     - 0
     - -128.6
     - (7.956)
     - (2.085)
     - (2.52)
   * -
     - 0.6
     - 2.512
     - 2.253
     - 58.89
     - 39.14
     - 0.590 - 0.150 = 0.440
     - 0.6114
     - 0.5614
     - 1.132
     - 0.03583
     - -127.2
     - (7.871)
     -
     -
   * -
     - 1.2
     - 2.48
     - 2.969
     - 58.71
     - 27.05
     - 0.510 - 0.150 = 0.360
     - 0.6114
     - 0.5614
     - 1.482
     - 0.03689
     - -129.5
     - (9.673)
     -
     -

The worst point of each row
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 22 12 26 10

   * - Row
     - Limit
     - Worst
     - At
     - Status
   * - core_current
     - at most 3
     - 2.578
     - ff_hot_rc_low vtune=0.6
     - met
   * - startup
     - at most 200
     - 78.9
     - ss_hot lscale=0.92 vtune=0
     - met
   * - tuning_low
     - at most 2.35
     - 2.319
     - tt lscale=0.92
     - met
   * - tuning_high
     - at least 2.55
     - 2.569
     - tt lscale=1.08
     - met
   * - swing
     - at least 0.6
     - 0.7914
     - ff_hot vtune=0
     - met
   * - pushing
     - at most 60
     - 44.04
     - ss_cold_rc_low vtune=0.6
     - met
   * - device_v
     - at most 1.95
     - 1.602
     - ss_cold_rc_low vtune=1.2
     - met
   * - forward_v
     - at most 0.3
     - 0.04235
     - ss_cold_rc_low vtune=0.6
     - met
   * - phase_noise (stretch)
     - at most -115
     - -118.3
     - ff_hot vtune=0.6
     - met
   * - phase_noise_band_ends (stretch)
     - at most -115
     - -114.5
     - ff_hot vtune=0
     - **missed**
   * - tuning_low_lmodel
     - at most 2.35
     - 2.319
     - tt lscale=0.92
     - met
   * - tuning_high_lmodel
     - at least 2.55
     - 2.569
     - tt lscale=1.08
     - met
   * - iref_pin (stretch)
     - at least 0.25
     - 0.3287
     - ss_cold vtune=0.6
     - met
   * - iref_pin_low_supply (stretch)
     - at least 0.25
     - 0.2787
     - ss_cold vtune=1.2
     - met
   * - current source headroom (no row)
     - V_SD above V_DSAT
     - 0.19
     - ss_hot lscale=0.92 vtune=0
     - saturated

Phase noise at the worst corner and the worst crossing
------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 30 24 16

   * -
     - At
     - Phase noise at 1 MHz (dBc/Hz)
     - Loaded Q
   * - worst corner of the configuration
     - ss_hot vtune=0
     - -116.1
     - 4.541
   * - worst crossing
     - ff_hot vtune=0
     - -114.5
     - 3.935
