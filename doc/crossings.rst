Crossings
=========

Written by ``benches/crossings_table.py`` from the logs of ``make crossings``, which runs
``signoff sim benches/blocks.toml`` with each block's shortest bench and the trim at every
crossing of ``benches/crossings.toml``. A corner is named x_PROCESS_TEMPERATURE_SUPPLY_PASSIVES,
where cold is -40 C, hot is 85 C and the passives are the kit's MIM and poly corners.
The trim and the tuning sweep run the whole circuit on the extracted core (vco_core drawn and extracted with its
wiring capacitance, buffer and detector from their schematics); the block benches load their
block alone from its schematic.
A figure that a run did not print is written as missing, and a trim that stopped names its step.

Folders read, a later one taking a crossing's place where it ran it: ``build/crossings``.

Trim outside its limits
-----------------------

The trim's figures checked here against the specification's limits and the plan's code
ranges (a spare band code at each end, the amp code within 2 to 13).

None: every crossing's trim is inside them.

Figures
-------

.. list-table:: pair_stack
   :header-rows: 1

   * - corner
     - margin_mv
     - i_tail_ua
     - gm_pair_ms
   * - x_tt_cold_1v7_low
     - 58.9915
     - 474.161
     - 2.51631
   * - x_tt_cold_1v7_high
     - 59.9295
     - 448.645
     - 2.49555
   * - x_tt_cold_1v9_low
     - 226.811
     - 525.898
     - 2.75177
   * - x_tt_cold_1v9_high
     - 227.894
     - 494.707
     - 2.72612
   * - x_tt_hot_1v7_low
     - 313.234
     - 523.661
     - 2.02978
   * - x_tt_hot_1v7_high
     - 314.563
     - 503.74
     - 2.01337
   * - x_tt_hot_1v9_low
     - 487.259
     - 563.341
     - 2.12263
   * - x_tt_hot_1v9_high
     - 488.692
     - 539.275
     - 2.10443
   * - x_ss_cold_1v7_low
     - -9.16275
     - 420.586
     - 2.01441
   * - x_ss_cold_1v7_high
     - -8.70824
     - 398.666
     - 2.00707
   * - x_ss_cold_1v9_low
     - 137.125
     - 518.889
     - 2.65223
   * - x_ss_cold_1v9_high
     - 138.037
     - 489.74
     - 2.63138
   * - x_ss_hot_1v7_low
     - 220.025
     - 514.639
     - 2.00365
   * - x_ss_hot_1v7_high
     - 221.082
     - 496.812
     - 1.99057
   * - x_ss_hot_1v9_low
     - 390.022
     - 555.474
     - 2.09926
   * - x_ss_hot_1v9_high
     - 391.191
     - 533.577
     - 2.08437
   * - x_ff_cold_1v7_low
     - 171.542
     - 488.617
     - 2.76132
   * - x_ff_cold_1v7_high
     - 172.701
     - 460.78
     - 2.73187
   * - x_ff_cold_1v9_low
     - 344.462
     - 531.687
     - 2.93724
   * - x_ff_cold_1v9_high
     - 345.714
     - 498.584
     - 2.90445
   * - x_ff_hot_1v7_low
     - 424.263
     - 531.704
     - 2.08251
   * - x_ff_hot_1v7_high
     - 425.988
     - 509.396
     - 2.06089
   * - x_ff_hot_1v9_low
     - 602.751
     - 571.05
     - 2.17907
   * - x_ff_hot_1v9_high
     - 604.56
     - 544.541
     - 2.1557
   * - x_sf_cold_1v7_low
     - 32.3624
     - 479.085
     - 2.44635
   * - x_sf_cold_1v7_high
     - 33.0907
     - 453.851
     - 2.43074
   * - x_sf_cold_1v9_low
     - 197.388
     - 540.531
     - 2.74615
   * - x_sf_cold_1v9_high
     - 198.321
     - 508.487
     - 2.72401
   * - x_sf_hot_1v7_low
     - 285.851
     - 540.161
     - 2.04403
   * - x_sf_hot_1v7_high
     - 286.966
     - 519.602
     - 2.03007
   * - x_sf_hot_1v9_low
     - 459.712
     - 580.658
     - 2.13725
   * - x_sf_hot_1v9_high
     - 460.936
     - 555.788
     - 2.12149
   * - x_fs_cold_1v7_low
     - 86.4258
     - 462.977
     - 2.54484
   * - x_fs_cold_1v7_high
     - 87.5645
     - 438.167
     - 2.51943
   * - x_fs_cold_1v9_low
     - 255.757
     - 510.199
     - 2.74778
   * - x_fs_cold_1v9_high
     - 257.039
     - 479.918
     - 2.71768
   * - x_fs_hot_1v7_low
     - 340.599
     - 505.19
     - 2.00454
   * - x_fs_hot_1v7_high
     - 342.404
     - 485.404
     - 1.98267
   * - x_fs_hot_1v9_low
     - 514.35
     - 545.229
     - 2.10193
   * - x_fs_hot_1v9_high
     - 516.222
     - 521.466
     - 2.07858

.. list-table:: varactor_cv
   :header-rows: 1

   * - corner
     - swing_ff
     - q_min
     - rising_steps
   * - x_tt_cold_1v7_low
     - 115.775
     - 13.0858
     - 0
   * - x_tt_cold_1v7_high
     - 122.152
     - 13.2048
     - 0
   * - x_tt_cold_1v9_low
     - 115.324
     - 13.0701
     - 0
   * - x_tt_cold_1v9_high
     - 121.726
     - 13.1853
     - 0
   * - x_tt_hot_1v7_low
     - 113.083
     - 13.2837
     - 0
   * - x_tt_hot_1v7_high
     - 119.242
     - 13.3863
     - 0
   * - x_tt_hot_1v9_low
     - 113.129
     - 13.2593
     - 0
   * - x_tt_hot_1v9_high
     - 119.345
     - 13.3565
     - 0
   * - x_ss_cold_1v7_low
     - 114.862
     - 12.9615
     - 0
   * - x_ss_cold_1v7_high
     - 121.246
     - 13.09
     - 0
   * - x_ss_cold_1v9_low
     - 114.278
     - 12.9474
     - 0
   * - x_ss_cold_1v9_high
     - 120.684
     - 13.0726
     - 0
   * - x_ss_hot_1v7_low
     - 113.078
     - 13.153
     - 0
   * - x_ss_hot_1v7_high
     - 119.308
     - 13.2631
     - 0
   * - x_ss_hot_1v9_low
     - 112.821
     - 13.1311
     - 0
   * - x_ss_hot_1v9_high
     - 119.097
     - 13.2363
     - 0
   * - x_ff_cold_1v7_low
     - 116.429
     - 13.216
     - 0
   * - x_ff_cold_1v7_high
     - 122.782
     - 13.3254
     - 0
   * - x_ff_cold_1v9_low
     - 116.109
     - 13.1981
     - 0
   * - x_ff_cold_1v9_high
     - 122.493
     - 13.3035
     - 0
   * - x_ff_hot_1v7_low
     - 112.599
     - 13.4213
     - 0
   * - x_ff_hot_1v7_high
     - 118.639
     - 13.517
     - 0
   * - x_ff_hot_1v9_low
     - 112.977
     - 13.3935
     - 0
   * - x_ff_hot_1v9_high
     - 119.093
     - 13.4832
     - 0
   * - x_sf_cold_1v7_low
     - 115.688
     - 13.0753
     - 0
   * - x_sf_cold_1v7_high
     - 122.072
     - 13.1909
     - 0
   * - x_sf_cold_1v9_low
     - 115.195
     - 13.0599
     - 0
   * - x_sf_cold_1v9_high
     - 121.602
     - 13.1719
     - 0
   * - x_sf_hot_1v7_low
     - 113.314
     - 13.27
     - 0
   * - x_sf_hot_1v7_high
     - 119.514
     - 13.3684
     - 0
   * - x_sf_hot_1v9_low
     - 113.263
     - 13.2471
     - 0
   * - x_sf_hot_1v9_high
     - 119.508
     - 13.3405
     - 0
   * - x_fs_cold_1v7_low
     - 115.855
     - 13.0971
     - 0
   * - x_fs_cold_1v7_high
     - 122.222
     - 13.2197
     - 0
   * - x_fs_cold_1v9_low
     - 115.444
     - 13.0807
     - 0
   * - x_fs_cold_1v9_high
     - 121.84
     - 13.1995
     - 0
   * - x_fs_hot_1v7_low
     - 112.773
     - 13.3001
     - 0
   * - x_fs_hot_1v7_high
     - 118.867
     - 13.4085
     - 0
   * - x_fs_hot_1v9_low
     - 112.954
     - 13.2729
     - 0
   * - x_fs_hot_1v9_high
     - 119.125
     - 13.375
     - 0

.. list-table:: bank_steps
   :header-rows: 1

   * - corner
     - lsb_ff
     - dnl_max_lsb
     - c_off_ff
   * - x_tt_cold_1v7_low
     - 17.2717
     - 0.000193152
     - 97.4905
   * - x_tt_cold_1v7_high
     - 25.921
     - 0.000138314
     - 105.452
   * - x_tt_cold_1v9_low
     - 17.3157
     - 0.000206116
     - 96.8418
   * - x_tt_cold_1v9_high
     - 25.9767
     - 0.000149985
     - 104.643
   * - x_tt_hot_1v7_low
     - 17.2015
     - 0.000361622
     - 98.4056
   * - x_tt_hot_1v7_high
     - 25.8266
     - 0.000255965
     - 106.552
   * - x_tt_hot_1v9_low
     - 17.2576
     - 0.000290409
     - 97.5998
   * - x_tt_hot_1v9_high
     - 25.8965
     - 0.000204096
     - 105.584
   * - x_ss_cold_1v7_low
     - 16.9981
     - 0.000289182
     - 101.557
   * - x_ss_cold_1v7_high
     - 25.5958
     - 0.000219628
     - 110.246
   * - x_ss_cold_1v9_low
     - 17.0512
     - 0.000241402
     - 100.785
   * - x_ss_cold_1v9_high
     - 25.6635
     - 0.000183626
     - 109.288
   * - x_ss_hot_1v7_low
     - 16.9218
     - 0.000428701
     - 102.548
   * - x_ss_hot_1v7_high
     - 25.4925
     - 0.00032045
     - 111.441
   * - x_ss_hot_1v9_low
     - 16.9869
     - 0.000370135
     - 101.622
   * - x_ss_hot_1v9_high
     - 25.5743
     - 0.000277547
     - 110.329
   * - x_ff_cold_1v7_low
     - 17.5654
     - 0.000125854
     - 93.1372
   * - x_ff_cold_1v7_high
     - 26.2687
     - 8.52033E-05
     - 100.352
   * - x_ff_cold_1v9_low
     - 17.599
     - 0.000112362
     - 92.6409
   * - x_ff_cold_1v9_high
     - 26.3121
     - 7.65253E-05
     - 99.7199
   * - x_ff_hot_1v7_low
     - 17.4987
     - 0.000269421
     - 93.9613
   * - x_ff_hot_1v7_high
     - 26.1759
     - 0.000172009
     - 101.342
   * - x_ff_hot_1v9_low
     - 17.5443
     - 0.00028847
     - 93.3014
   * - x_ff_hot_1v9_high
     - 26.2327
     - 0.000190608
     - 100.548
   * - x_sf_cold_1v7_low
     - 17.6769
     - 0.000192774
     - 91.4222
   * - x_sf_cold_1v7_high
     - 26.3938
     - 0.000138417
     - 98.3826
   * - x_sf_cold_1v9_low
     - 17.7061
     - 0.000188399
     - 90.9934
   * - x_sf_cold_1v9_high
     - 26.4317
     - 0.000136304
     - 97.8358
   * - x_sf_hot_1v7_low
     - 17.6121
     - 0.000326958
     - 92.295
   * - x_sf_hot_1v7_high
     - 26.3057
     - 0.000229102
     - 99.4176
   * - x_sf_hot_1v9_low
     - 17.652
     - 0.000307376
     - 91.7008
   * - x_sf_hot_1v9_high
     - 26.3578
     - 0.000217518
     - 98.707
   * - x_fs_cold_1v7_low
     - 16.9109
     - 0.000205503
     - 102.891
   * - x_fs_cold_1v7_high
     - 25.4958
     - 0.000147672
     - 111.804
   * - x_fs_cold_1v9_low
     - 16.9674
     - 0.000190174
     - 102.058
   * - x_fs_cold_1v9_high
     - 25.5668
     - 0.000137304
     - 110.77
   * - x_fs_hot_1v7_low
     - 16.8371
     - 0.000319459
     - 103.845
   * - x_fs_hot_1v7_high
     - 25.395
     - 0.000222586
     - 112.963
   * - x_fs_hot_1v9_low
     - 16.9058
     - 0.000304839
     - 102.856
   * - x_fs_hot_1v9_high
     - 25.4809
     - 0.000215304
     - 111.771

.. list-table:: tail_ratio
   :header-rows: 1

   * - corner
     - i_code8_ua
     - droop_pct
   * - x_tt_cold_1v7_low
     - 273.268
     - 8.33422
   * - x_tt_cold_1v7_high
     - 270.454
     - 8.33352
   * - x_tt_cold_1v9_low
     - 275.798
     - 8.33873
   * - x_tt_cold_1v9_high
     - 272.758
     - 8.33801
   * - x_tt_hot_1v7_low
     - 280.867
     - 8.33741
   * - x_tt_hot_1v7_high
     - 278.272
     - 8.32529
   * - x_tt_hot_1v9_low
     - 284.087
     - 8.31852
   * - x_tt_hot_1v9_high
     - 281.297
     - 8.30616
   * - x_ss_cold_1v7_low
     - 273.002
     - 8.10359
   * - x_ss_cold_1v7_high
     - 270.741
     - 8.10252
   * - x_ss_cold_1v9_low
     - 275.505
     - 8.10479
   * - x_ss_cold_1v9_high
     - 272.942
     - 8.1037
   * - x_ss_hot_1v7_low
     - 280.186
     - 8.19517
   * - x_ss_hot_1v7_high
     - 278.11
     - 8.18443
   * - x_ss_hot_1v9_low
     - 283.15
     - 8.16562
   * - x_ss_hot_1v9_high
     - 280.876
     - 8.15461
   * - x_ff_cold_1v7_low
     - 273.169
     - 8.58227
   * - x_ff_cold_1v7_high
     - 269.732
     - 8.5823
   * - x_ff_cold_1v9_low
     - 275.886
     - 8.58128
   * - x_ff_cold_1v9_high
     - 272.254
     - 8.58138
   * - x_ff_hot_1v7_low
     - 281.293
     - 8.53659
   * - x_ff_hot_1v7_high
     - 277.908
     - 8.52165
   * - x_ff_hot_1v9_low
     - 284.985
     - 8.52807
   * - x_ff_hot_1v9_high
     - 281.43
     - 8.51299
   * - x_sf_cold_1v7_low
     - 276.427
     - 8.32783
   * - x_sf_cold_1v7_high
     - 274.052
     - 8.32722
   * - x_sf_cold_1v9_low
     - 278.877
     - 8.33017
   * - x_sf_cold_1v9_high
     - 276.222
     - 8.32953
   * - x_sf_hot_1v7_low
     - 284.689
     - 8.33459
   * - x_sf_hot_1v7_high
     - 282.472
     - 8.32436
   * - x_sf_hot_1v9_low
     - 287.447
     - 8.31457
   * - x_sf_hot_1v9_high
     - 285.026
     - 8.30394
   * - x_fs_cold_1v7_low
     - 269.503
     - 8.33864
   * - x_fs_cold_1v7_high
     - 266.235
     - 8.33787
   * - x_fs_cold_1v9_low
     - 272.309
     - 8.3462
   * - x_fs_cold_1v9_high
     - 268.773
     - 8.34539
   * - x_fs_hot_1v7_low
     - 275.729
     - 8.33427
   * - x_fs_hot_1v7_high
     - 272.281
     - 8.318
   * - x_fs_hot_1v9_low
     - 280.16
     - 8.32044
   * - x_fs_hot_1v9_high
     - 276.581
     - 8.30442

.. list-table:: buffer_gain
   :header-rows: 1

   * - corner
     - gain
     - buf_mv
     - sink_min_mv
   * - x_tt_cold_1v7_low
     - 0.658467
     - 197.676
     - 793.659
   * - x_tt_cold_1v7_high
     - 0.668765
     - 200.795
     - 794.018
   * - x_tt_cold_1v9_low
     - 0.676149
     - 202.986
     - 975.914
   * - x_tt_cold_1v9_high
     - 0.686613
     - 206.156
     - 976.302
   * - x_tt_hot_1v7_low
     - 0.606611
     - 182.114
     - 842.537
   * - x_tt_hot_1v7_high
     - 0.617111
     - 185.29
     - 842.971
   * - x_tt_hot_1v9_low
     - 0.623088
     - 187.062
     - 1024.29
   * - x_tt_hot_1v9_high
     - 0.633671
     - 190.264
     - 1024.76
   * - x_ss_cold_1v7_low
     - 0.648217
     - 194.594
     - 754.646
   * - x_ss_cold_1v7_high
     - 0.658626
     - 197.745
     - 754.857
   * - x_ss_cold_1v9_low
     - 0.667965
     - 200.524
     - 934.876
   * - x_ss_cold_1v9_high
     - 0.678482
     - 203.709
     - 935.139
   * - x_ss_hot_1v7_low
     - 0.586797
     - 176.162
     - 806.591
   * - x_ss_hot_1v7_high
     - 0.597386
     - 179.364
     - 806.873
   * - x_ss_hot_1v9_low
     - 0.605411
     - 181.752
     - 986.408
   * - x_ss_hot_1v9_high
     - 0.616069
     - 184.976
     - 986.724
   * - x_ff_cold_1v7_low
     - 0.651256
     - 195.516
     - 833.994
   * - x_ff_cold_1v7_high
     - 0.661118
     - 198.504
     - 834.525
   * - x_ff_cold_1v9_low
     - 0.667742
     - 200.467
     - 1018.19
   * - x_ff_cold_1v9_high
     - 0.677798
     - 203.514
     - 1018.75
   * - x_ff_hot_1v7_low
     - 0.609514
     - 182.988
     - 874.855
   * - x_ff_hot_1v7_high
     - 0.61958
     - 186.033
     - 875.55
   * - x_ff_hot_1v9_low
     - 0.623605
     - 187.22
     - 1059.04
   * - x_ff_hot_1v9_high
     - 0.6338
     - 190.305
     - 1059.75
   * - x_sf_cold_1v7_low
     - 0.679132
     - 203.882
     - 830.273
   * - x_sf_cold_1v7_high
     - 0.690126
     - 207.211
     - 830.511
   * - x_sf_cold_1v9_low
     - 0.694993
     - 208.644
     - 1012.96
   * - x_sf_cold_1v9_high
     - 0.706075
     - 212.001
     - 1013.24
   * - x_sf_hot_1v7_low
     - 0.629544
     - 189.001
     - 879.237
   * - x_sf_hot_1v7_high
     - 0.64061
     - 192.348
     - 879.533
   * - x_sf_hot_1v9_low
     - 0.644235
     - 193.412
     - 1061.5
   * - x_sf_hot_1v9_high
     - 0.655353
     - 196.776
     - 1061.83
   * - x_fs_cold_1v7_low
     - 0.636591
     - 191.106
     - 756.539
   * - x_fs_cold_1v7_high
     - 0.646208
     - 194.019
     - 757.03
   * - x_fs_cold_1v9_low
     - 0.656225
     - 197.003
     - 938.309
   * - x_fs_cold_1v9_high
     - 0.66601
     - 199.967
     - 938.834
   * - x_fs_hot_1v7_low
     - 0.582849
     - 174.977
     - 805.717
   * - x_fs_hot_1v7_high
     - 0.592494
     - 177.896
     - 806.441
   * - x_fs_hot_1v9_low
     - 0.601477
     - 180.572
     - 986.746
   * - x_fs_hot_1v9_high
     - 0.611294
     - 183.543
     - 987.467

.. list-table:: detector_transfer
   :header-rows: 1

   * - corner
     - det_a300_mv
     - settle_ns
   * - x_tt_cold_1v7_low
     - 79.268
     - 7.82271
   * - x_tt_cold_1v7_high
     - 79.2772
     - 9.86138
   * - x_tt_cold_1v9_low
     - 79.3546
     - 7.81866
   * - x_tt_cold_1v9_high
     - 79.3638
     - 9.8538
   * - x_tt_hot_1v7_low
     - 67.2026
     - 11.4932
   * - x_tt_hot_1v7_high
     - 67.1954
     - 14.3577
   * - x_tt_hot_1v9_low
     - 67.2606
     - 11.4863
   * - x_tt_hot_1v9_high
     - 67.254
     - 14.3518
   * - x_ss_cold_1v7_low
     - 79.1856
     - 8.0273
   * - x_ss_cold_1v7_high
     - 79.1947
     - 10.0705
   * - x_ss_cold_1v9_low
     - 79.2591
     - 8.02296
   * - x_ss_cold_1v9_high
     - 79.2682
     - 10.0653
   * - x_ss_hot_1v7_low
     - 66.9675
     - 11.8891
   * - x_ss_hot_1v7_high
     - 66.9577
     - 14.7641
   * - x_ss_hot_1v9_low
     - 66.9841
     - 11.6996
   * - x_ss_hot_1v9_high
     - 66.9751
     - 14.7573
   * - x_ff_cold_1v7_low
     - 79.0776
     - 7.61533
   * - x_ff_cold_1v7_high
     - 79.0866
     - 9.4619
   * - x_ff_cold_1v9_low
     - 79.2063
     - 7.60743
   * - x_ff_cold_1v9_high
     - 79.2154
     - 9.45696
   * - x_ff_hot_1v7_low
     - 67.1774
     - 11.0905
   * - x_ff_hot_1v7_high
     - 67.1726
     - 13.9496
   * - x_ff_hot_1v9_low
     - 67.2957
     - 11.0847
   * - x_ff_hot_1v9_high
     - 67.2915
     - 13.9424
   * - x_sf_cold_1v7_low
     - 79.478
     - 7.62502
   * - x_sf_cold_1v7_high
     - 79.4873
     - 9.66266
   * - x_sf_cold_1v9_low
     - 79.5589
     - 7.62283
   * - x_sf_cold_1v9_high
     - 79.5682
     - 9.6591
   * - x_sf_hot_1v7_low
     - 67.393
     - 11.2903
   * - x_sf_hot_1v7_high
     - 67.3873
     - 14.1523
   * - x_sf_hot_1v9_low
     - 67.4478
     - 11.2854
   * - x_sf_hot_1v9_high
     - 67.4425
     - 14.1473
   * - x_fs_cold_1v7_low
     - 79.0165
     - 8.01819
   * - x_fs_cold_1v7_high
     - 79.0254
     - 10.0591
   * - x_fs_cold_1v9_low
     - 79.1085
     - 7.82844
   * - x_fs_cold_1v9_high
     - 79.1176
     - 9.86875
   * - x_fs_hot_1v7_low
     - 66.9774
     - 11.6975
   * - x_fs_hot_1v7_high
     - 66.9684
     - 14.7529
   * - x_fs_hot_1v9_low
     - 67.0391
     - 11.6877
   * - x_fs_hot_1v9_high
     - 67.031
     - 14.5574

.. list-table:: tune_sweep
   :header-rows: 1

   * - corner
     - span_code0_mhz
     - span_code15_mhz
     - kvco_min_mhz_per_v
     - kvco_max_mhz_per_v
     - fall_mhz
   * - x_tt_cold_1v7_low
     - 148.953
     - 103.953
     - 14.1221
     - 281.842
     - 0
   * - x_tt_cold_1v7_high
     - 136.855
     - 86.5898
     - 11.0631
     - 268.12
     - 0
   * - x_tt_cold_1v9_low
     - 148.192
     - 103.616
     - 13.5125
     - 283.417
     - 0
   * - x_tt_cold_1v9_high
     - 136.267
     - 86.2472
     - 11.1007
     - 266.62
     - 0
   * - x_tt_hot_1v7_low
     - 141.711
     - 100.388
     - 13.0413
     - 247.408
     - 0
   * - x_tt_hot_1v7_high
     - 131.519
     - 84.5778
     - 10.1589
     - 230.759
     - 0
   * - x_tt_hot_1v9_low
     - 141.398
     - 100.2
     - 12.8799
     - 248.197
     - 0
   * - x_tt_hot_1v9_high
     - 131.235
     - 84.4595
     - 10.0973
     - 233.438
     - 0
   * - x_ss_cold_1v7_low
     - 147.254
     - 103.154
     - 14.1639
     - 294.43
     - 0
   * - x_ss_cold_1v7_high
     - 135.487
     - 85.8722
     - 8.13588
     - 281.422
     - 0
   * - x_ss_cold_1v9_low
     - 146.151
     - 102.392
     - 13.2946
     - 293.565
     - 0
   * - x_ss_cold_1v9_high
     - 134.006
     - 85.1116
     - 10.5113
     - 276.459
     - 0
   * - x_ss_hot_1v7_low
     - 140.836
     - 99.8182
     - 12.0906
     - 249.275
     - 0
   * - x_ss_hot_1v7_high
     - 130.27
     - 83.9255
     - 9.10877
     - 236.788
     - 0
   * - x_ss_hot_1v9_low
     - 140.139
     - 99.3785
     - 11.9303
     - 243.293
     - 0
   * - x_ss_hot_1v9_high
     - 129.669
     - 83.6149
     - 9.04705
     - 226.451
     - 0
   * - x_ff_cold_1v7_low
     - 149.865
     - 104.499
     - 14.3073
     - 286.979
     - 0
   * - x_ff_cold_1v7_high
     - 138.077
     - 87.422
     - 11.9489
     - 270.575
     - 0
   * - x_ff_cold_1v9_low
     - 149.447
     - 104.373
     - 13.7795
     - 276.019
     - 0
   * - x_ff_cold_1v9_high
     - 137.603
     - 87.1646
     - 11.6573
     - 263.966
     - 0
   * - x_ff_hot_1v7_low
     - 141.552
     - 100.423
     - 13.9186
     - 246.79
     - 0
   * - x_ff_hot_1v7_high
     - 131.99
     - 84.8594
     - 11.3071
     - 231.978
     - 0
   * - x_ff_hot_1v9_low
     - 141.496
     - 100.474
     - 13.6607
     - 237.193
     - 0
   * - x_ff_hot_1v9_high
     - 132.015
     - 84.9493
     - 11.1649
     - 223.388
     - 0
   * - x_sf_cold_1v7_low
     - 149.961
     - 104.007
     - 13.8545
     - 295.887
     - 0
   * - x_sf_cold_1v7_high
     - 137.918
     - 86.6806
     - 10.6689
     - 282.869
     - 0
   * - x_sf_cold_1v9_low
     - 148.806
     - 103.461
     - 13.1522
     - 298.206
     - 0
   * - x_sf_cold_1v9_high
     - 136.923
     - 86.1787
     - 10.7907
     - 282.66
     - 0
   * - x_sf_hot_1v7_low
     - 143.115
     - 100.605
     - 12.7766
     - 254.41
     - 0
   * - x_sf_hot_1v7_high
     - 132.87
     - 84.7837
     - 9.84847
     - 242.237
     - 0
   * - x_sf_hot_1v9_low
     - 142.656
     - 100.311
     - 12.6139
     - 250.131
     - 0
   * - x_sf_hot_1v9_high
     - 132.351
     - 84.5778
     - 9.86641
     - 239.268
     - 0
   * - x_fs_cold_1v7_low
     - 148.153
     - 104.025
     - 14.676
     - 282.124
     - 0
   * - x_fs_cold_1v7_high
     - 135.992
     - 86.5991
     - 11.4586
     - 264.105
     - 0
   * - x_fs_cold_1v9_low
     - 147.662
     - 103.839
     - 14.0671
     - 268.816
     - 0
   * - x_fs_cold_1v9_high
     - 135.573
     - 86.3744
     - 11.4144
     - 255.446
     - 0
   * - x_fs_hot_1v7_low
     - 140.233
     - 100.184
     - 13.4999
     - 238.123
     - 0
   * - x_fs_hot_1v7_high
     - 130.27
     - 84.3748
     - 10.4732
     - 222.673
     - 0
   * - x_fs_hot_1v9_low
     - 140.002
     - 100.114
     - 13.1524
     - 240.45
     - 0
   * - x_fs_hot_1v9_high
     - 130.192
     - 84.3877
     - 10.3324
     - 222.46
     - 0

.. list-table:: trim
   :header-rows: 1

   * - corner
     - untrimmed_err_mhz
     - freq_err_mhz
     - band_code
     - amp_code
     - amp_mv
     - buf_mv
     - startup_ns
   * - x_tt_cold_1v7_low
     - 58.3724
     - 4.09558
     - 11
     - 6
     - 277.165
     - 181.499
     - 15.5368
   * - x_tt_cold_1v7_high
     - -104.645
     - 8.79516
     - 3
     - 7
     - 294.009
     - 193.772
     - 16.3942
   * - x_tt_cold_1v9_low
     - 62.1061
     - 4.80607
     - 11
     - 5
     - 278.858
     - 187.325
     - 12.6389
   * - x_tt_cold_1v9_high
     - -101.396
     - 9.13535
     - 3
     - 6
     - 293.161
     - 198.575
     - 13.2905
   * - x_tt_hot_1v7_low
     - 62.2668
     - 0.811815
     - 12
     - 9
     - 325.533
     - 190.346
     - 15.1879
   * - x_tt_hot_1v7_high
     - -98.7158
     - -1.53683
     - 4
     - 9
     - 318.089
     - 190.115
     - 16.8585
   * - x_tt_hot_1v9_low
     - 61.6624
     - -2.88329
     - 12
     - 8
     - 321.075
     - 193.8
     - 14.3027
   * - x_tt_hot_1v9_high
     - -99.4933
     - -8.00715
     - 4
     - 8
     - 309.535
     - 191.419
     - 15.7122
   * - x_ss_cold_1v7_low
     - 51.4683
     - -0.692973
     - 11
     - 7
     - 280.93
     - 181.068
     - 25.9179
   * - x_ss_cold_1v7_high
     - -112.118
     - 2.6279
     - 3
     - 8
     - 299.69
     - 194.152
     - 26.8035
   * - x_ss_cold_1v9_low
     - 56.9454
     - 2.61297
     - 11
     - 6
     - 294.93
     - 194.233
     - 12.6185
   * - x_ss_cold_1v9_high
     - -106.677
     - 2.71937
     - 3
     - 6
     - 284.902
     - 191.854
     - 14.5782
   * - x_ss_hot_1v7_low
     - 54.2822
     - 8.90503
     - 11
     - 9
     - 325.386
     - 183.829
     - 15.4723
   * - x_ss_hot_1v7_high
     - -106.591
     - 12.9553
     - 3
     - 9
     - 325.621
     - 187.123
     - 17.1016
   * - x_ss_hot_1v9_low
     - 55.0619
     - 6.64558
     - 11
     - 8
     - 322.062
     - 188.44
     - 13.9156
   * - x_ss_hot_1v9_high
     - -106.04
     - 8.38352
     - 3
     - 8
     - 317.975
     - 189.807
     - 15.3558
   * - x_ff_cold_1v7_low
     - 70.728
     - 0.762498
     - 12
     - 6
     - 292.444
     - 187.687
     - 13.0248
   * - x_ff_cold_1v7_high
     - -92.3175
     - -3.72737
     - 4
     - 6
     - 278.51
     - 183.219
     - 14.7139
   * - x_ff_cold_1v9_low
     - 72.8119
     - -0.168187
     - 12
     - 5
     - 290.222
     - 191.441
     - 12.3362
   * - x_ff_cold_1v9_high
     - -90.6019
     - -5.49604
     - 4
     - 5
     - 272.991
     - 184.705
     - 13.6174
   * - x_ff_hot_1v7_low
     - 73.7314
     - 9.92655
     - 12
     - 9
     - 325.809
     - 191.226
     - 15.3718
   * - x_ff_hot_1v7_high
     - -87.125
     - 9.8055
     - 4
     - 9
     - 316.154
     - 189.597
     - 16.6891
   * - x_ff_hot_1v9_low
     - 71.5857
     - 4.952
     - 12
     - 8
     - 321.049
     - 193.877
     - 14.8991
   * - x_ff_hot_1v9_high
     - -89.4
     - 1.6021
     - 4
     - 8
     - 307.099
     - 189.99
     - 16.0643
   * - x_sf_cold_1v7_low
     - 61.0003
     - 5.17166
     - 11
     - 6
     - 275.393
     - 185.687
     - 16.5608
   * - x_sf_cold_1v7_high
     - -102.132
     - -10.9297
     - 4
     - 7
     - 285.889
     - 195.594
     - 17.9088
   * - x_sf_cold_1v9_low
     - 65.1438
     - 6.56954
     - 11
     - 5
     - 279.742
     - 192.66
     - 12.8313
   * - x_sf_cold_1v9_high
     - -98.3763
     - -9.80582
     - 4
     - 6
     - 288.197
     - 201.465
     - 13.7768
   * - x_sf_hot_1v7_low
     - 63.2083
     - -0.0799902
     - 12
     - 9
     - 330.25
     - 199.969
     - 15.0355
   * - x_sf_hot_1v7_high
     - -98.0404
     - -0.120635
     - 4
     - 9
     - 324.689
     - 200.671
     - 16.545
   * - x_sf_hot_1v9_low
     - 63.0492
     - -3.14727
     - 12
     - 8
     - 325.145
     - 202.542
     - 14.1587
   * - x_sf_hot_1v9_high
     - -98.3189
     - -5.6048
     - 4
     - 8
     - 315.506
     - 201.042
     - 15.4408
   * - x_fs_cold_1v7_low
     - 57.2489
     - 6.62551
     - 11
     - 7
     - 301.499
     - 188.369
     - 14.007
   * - x_fs_cold_1v7_high
     - -105.807
     - 6.14712
     - 3
     - 7
     - 291.437
     - 186.26
     - 16.1443
   * - x_fs_cold_1v9_low
     - 60.5413
     - 4.44402
     - 11
     - 5
     - 277.35
     - 181.378
     - 12.5691
   * - x_fs_cold_1v9_high
     - -103.079
     - 5.52582
     - 3
     - 6
     - 289.416
     - 190.977
     - 13.3727
   * - x_fs_hot_1v7_low
     - 62.8978
     - 2.75159
     - 12
     - 9
     - 318.687
     - 179.884
     - 15.5445
   * - x_fs_hot_1v7_high
     - -97.7991
     - -0.378054
     - 4
     - 10
     - 335.682
     - 190.62
     - 16.1715
   * - x_fs_hot_1v9_low
     - 61.6372
     - -1.60422
     - 12
     - 8
     - 316.312
     - 184.951
     - 14.6819
   * - x_fs_hot_1v9_high
     - -99.2953
     - -7.65019
     - 4
     - 9
     - 330.157
     - 194.854
     - 15.0856

