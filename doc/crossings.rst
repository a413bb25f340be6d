Crossings
=========

Written by ``benches/crossings_table.py`` from the logs of ``make crossings``, which runs
``signoff sim benches/blocks.toml`` with each block's shortest bench and the trim at every
crossing of ``benches/crossings.toml``. A corner is named x_PROCESS_TEMPERATURE_SUPPLY_PASSIVES,
where cold is -40 C, hot is 85 C and the passives are the kit's MIM and poly corners.
The trim runs the whole circuit on the extracted core (vco_core drawn and extracted with its
wiring capacitance, buffer and detector from their schematics); the block benches load their
block alone from its schematic.
A figure that a run did not print is written as missing, and a trim that stopped names its step.

Folders read, a later one taking a crossing's place where it ran it: ``build/crossings``, ``build/crossings_tt``, ``build/crossings_bias``. A later folder holds crossings run again alone by ``signoff sim benches/blocks.toml BENCH --corner CROSSINGS -j 6 --out FOLDER``. ``build/crossings_tt`` holds the six tt trims whose first run timed out while another job shared the cores. ``build/crossings_bias`` holds detector_transfer and tail_ratio after their bench mirror was given the 6 um fingers of the product.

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
     - 57.3435
     - 249.053
     - 2.55304
   * - x_tt_cold_1v7_high
     - 56.171
     - 252.003
     - 2.57936
   * - x_tt_cold_1v9_low
     - 225.863
     - 271.387
     - 2.77433
   * - x_tt_cold_1v9_high
     - 224.592
     - 274.839
     - 2.80474
   * - x_tt_hot_1v7_low
     - 311.752
     - 285.447
     - 2.04819
   * - x_tt_hot_1v7_high
     - 309.821
     - 289.213
     - 2.07234
   * - x_tt_hot_1v9_low
     - 487.326
     - 294.737
     - 2.12178
   * - x_tt_hot_1v9_high
     - 485.371
     - 298.638
     - 2.14678
   * - x_ss_cold_1v7_low
     - -9.80146
     - 193.549
     - 2.0247
   * - x_ss_cold_1v7_high
     - -10.4131
     - 194.595
     - 2.03453
   * - x_ss_cold_1v9_low
     - 136.47
     - 262.319
     - 2.66728
   * - x_ss_cold_1v9_high
     - 135.323
     - 265.306
     - 2.69373
   * - x_ss_hot_1v7_low
     - 218.89
     - 278.37
     - 2.01776
   * - x_ss_hot_1v7_high
     - 217.189
     - 281.617
     - 2.03905
   * - x_ss_hot_1v9_low
     - 390.285
     - 288.441
     - 2.09591
   * - x_ss_hot_1v9_high
     - 388.551
     - 291.832
     - 2.1181
   * - x_ff_cold_1v7_low
     - 169.401
     - 266.796
     - 2.81621
   * - x_ff_cold_1v7_high
     - 168.077
     - 270.551
     - 2.85051
   * - x_ff_cold_1v9_low
     - 343.143
     - 281.201
     - 2.97202
   * - x_ff_cold_1v9_high
     - 341.777
     - 285.19
     - 3.0083
   * - x_ff_hot_1v7_low
     - 422.246
     - 293.212
     - 2.10798
   * - x_ff_hot_1v7_high
     - 420.061
     - 297.613
     - 2.13579
   * - x_ff_hot_1v9_low
     - 602.522
     - 302.185
     - 2.18205
   * - x_ff_hot_1v9_high
     - 600.318
     - 306.722
     - 2.21078
   * - x_sf_cold_1v7_low
     - 31.2155
     - 241.141
     - 2.47104
   * - x_sf_cold_1v7_high
     - 30.0912
     - 243.849
     - 2.49537
   * - x_sf_cold_1v9_low
     - 196.873
     - 270.755
     - 2.75842
   * - x_sf_cold_1v9_high
     - 195.562
     - 274.313
     - 2.78978
   * - x_sf_hot_1v7_low
     - 285.379
     - 285.75
     - 2.04996
   * - x_sf_hot_1v7_high
     - 283.328
     - 289.774
     - 2.07586
   * - x_sf_hot_1v9_low
     - 460.556
     - 295.374
     - 2.12638
   * - x_sf_hot_1v9_high
     - 458.477
     - 299.55
     - 2.15324
   * - x_fs_cold_1v7_low
     - 92.7811
     - 231.716
     - 2.40501
   * - x_fs_cold_1v7_high
     - 92.0456
     - 233.474
     - 2.42094
   * - x_fs_cold_1v9_low
     - 254.197
     - 271.818
     - 2.78472
   * - x_fs_cold_1v9_high
     - 252.959
     - 275.175
     - 2.8142
   * - x_fs_hot_1v7_low
     - 337.339
     - 285.093
     - 2.04443
   * - x_fs_hot_1v7_high
     - 335.505
     - 288.647
     - 2.0671
   * - x_fs_hot_1v9_low
     - 513.265
     - 294.118
     - 2.11554
   * - x_fs_hot_1v9_high
     - 511.408
     - 297.794
     - 2.13898

.. list-table:: varactor_cv
   :header-rows: 1

   * - corner
     - swing_ff
     - q_min
     - rising_steps
   * - x_tt_cold_1v7_low
     - 110.742
     - 17.5393
     - 1
   * - x_tt_cold_1v7_high
     - 110.686
     - 17.5415
     - 1
   * - x_tt_cold_1v9_low
     - 120.259
     - 16.8909
     - 0
   * - x_tt_cold_1v9_high
     - 120.25
     - 16.8926
     - 0
   * - x_tt_hot_1v7_low
     - 107.913
     - 17.3108
     - 1
   * - x_tt_hot_1v7_high
     - 107.837
     - 17.3141
     - 1
   * - x_tt_hot_1v9_low
     - 117.112
     - 16.7288
     - 0
   * - x_tt_hot_1v9_high
     - 117.098
     - 16.7311
     - 0
   * - x_ss_cold_1v7_low
     - 106.654
     - 17.6704
     - 1
   * - x_ss_cold_1v7_high
     - 106.621
     - 17.6714
     - 1
   * - x_ss_cold_1v9_low
     - 119.311
     - 17.009
     - 0
   * - x_ss_cold_1v9_high
     - 119.296
     - 17.0107
     - 0
   * - x_ss_hot_1v7_low
     - 102.908
     - 17.4896
     - 1
   * - x_ss_hot_1v7_high
     - 102.818
     - 17.4928
     - 1
   * - x_ss_hot_1v9_low
     - 115.878
     - 16.8486
     - 0
   * - x_ss_hot_1v9_high
     - 115.853
     - 16.8509
     - 0
   * - x_ff_cold_1v7_low
     - 115.621
     - 17.3285
     - 0
   * - x_ff_cold_1v7_high
     - 115.582
     - 17.3307
     - 1
   * - x_ff_cold_1v9_low
     - 120.763
     - 16.7455
     - 0
   * - x_ff_cold_1v9_high
     - 120.762
     - 16.747
     - 0
   * - x_ff_hot_1v7_low
     - 112.335
     - 17.1179
     - 1
   * - x_ff_hot_1v7_high
     - 112.277
     - 17.1211
     - 1
   * - x_ff_hot_1v9_low
     - 117.671
     - 16.6006
     - 0
   * - x_ff_hot_1v9_high
     - 117.669
     - 16.6028
     - 0
   * - x_sf_cold_1v7_low
     - 108.996
     - 17.6104
     - 1
   * - x_sf_cold_1v7_high
     - 108.937
     - 17.6125
     - 1
   * - x_sf_cold_1v9_low
     - 120.103
     - 16.9441
     - 0
   * - x_sf_cold_1v9_high
     - 120.092
     - 16.9459
     - 0
   * - x_sf_hot_1v7_low
     - 106.587
     - 17.3709
     - 1
   * - x_sf_hot_1v7_high
     - 106.495
     - 17.3745
     - 1
   * - x_sf_hot_1v9_low
     - 116.964
     - 16.7705
     - 0
   * - x_sf_hot_1v9_high
     - 116.944
     - 16.773
     - 0
   * - x_fs_cold_1v7_low
     - 112.644
     - 17.4538
     - 1
   * - x_fs_cold_1v7_high
     - 112.613
     - 17.4552
     - 1
   * - x_fs_cold_1v9_low
     - 120.322
     - 16.8409
     - 0
   * - x_fs_cold_1v9_high
     - 120.317
     - 16.8424
     - 0
   * - x_fs_hot_1v7_low
     - 109.083
     - 17.2541
     - 1
   * - x_fs_hot_1v7_high
     - 109.015
     - 17.2571
     - 1
   * - x_fs_hot_1v9_low
     - 117.182
     - 16.6896
     - 0
   * - x_fs_hot_1v9_high
     - 117.172
     - 16.6916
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
     - 279.581
     - 8.33608
   * - x_tt_cold_1v7_high
     - 283.211
     - 8.33732
   * - x_tt_cold_1v9_low
     - 280.07
     - 8.33988
   * - x_tt_cold_1v9_high
     - 283.714
     - 8.341
   * - x_tt_hot_1v7_low
     - 285.177
     - 8.35774
   * - x_tt_hot_1v7_high
     - 289.027
     - 8.3761
   * - x_tt_hot_1v9_low
     - 285.645
     - 8.32547
   * - x_tt_hot_1v9_high
     - 289.508
     - 8.34282
   * - x_ss_cold_1v7_low
     - 277.524
     - 8.10589
   * - x_ss_cold_1v7_high
     - 280.691
     - 8.10763
   * - x_ss_cold_1v9_low
     - 278.933
     - 8.10633
   * - x_ss_cold_1v9_high
     - 282.216
     - 8.10792
   * - x_ss_hot_1v7_low
     - 283.81
     - 8.21406
   * - x_ss_hot_1v7_high
     - 287.212
     - 8.23197
   * - x_ss_hot_1v9_low
     - 284.312
     - 8.17128
   * - x_ss_hot_1v9_high
     - 287.727
     - 8.188
   * - x_ff_cold_1v7_low
     - 280.927
     - 8.58261
   * - x_ff_cold_1v7_high
     - 284.984
     - 8.58301
   * - x_ff_cold_1v9_low
     - 281.363
     - 8.58135
   * - x_ff_cold_1v9_high
     - 285.434
     - 8.58156
   * - x_ff_hot_1v7_low
     - 286.683
     - 8.56066
   * - x_ff_hot_1v7_high
     - 291.078
     - 8.58055
   * - x_ff_hot_1v9_low
     - 287.131
     - 8.53723
   * - x_ff_hot_1v9_high
     - 291.542
     - 8.55624
   * - x_sf_cold_1v7_low
     - 281.575
     - 8.32935
   * - x_sf_cold_1v7_high
     - 285.361
     - 8.33063
   * - x_sf_cold_1v9_low
     - 282.003
     - 8.33101
   * - x_sf_cold_1v9_high
     - 285.801
     - 8.33215
   * - x_sf_hot_1v7_low
     - 287.09
     - 8.34574
   * - x_sf_hot_1v7_high
     - 291.231
     - 8.36514
   * - x_sf_hot_1v9_low
     - 287.531
     - 8.31494
   * - x_sf_hot_1v9_high
     - 291.687
     - 8.33334
   * - x_fs_cold_1v7_low
     - 252.938
     - 8.33589
   * - x_fs_cold_1v7_high
     - 254.957
     - 8.33607
   * - x_fs_cold_1v9_low
     - 278.195
     - 8.34782
   * - x_fs_cold_1v9_high
     - 281.704
     - 8.34893
   * - x_fs_hot_1v7_low
     - 283.341
     - 8.37079
   * - x_fs_hot_1v7_high
     - 286.953
     - 8.38839
   * - x_fs_hot_1v9_low
     - 283.853
     - 8.33714
   * - x_fs_hot_1v9_high
     - 287.479
     - 8.3537

.. list-table:: buffer_gain
   :header-rows: 1

   * - corner
     - gain
     - buf_mv
     - sink_min_mv
   * - x_tt_cold_1v7_low
     - 0.66178
     - 198.67
     - 792.572
   * - x_tt_cold_1v7_high
     - 0.676274
     - 203.048
     - 791.458
   * - x_tt_cold_1v9_low
     - 0.677912
     - 203.515
     - 975.364
   * - x_tt_cold_1v9_high
     - 0.692551
     - 207.937
     - 974.265
   * - x_tt_hot_1v7_low
     - 0.608576
     - 182.704
     - 841.763
   * - x_tt_hot_1v7_high
     - 0.623184
     - 187.113
     - 840.419
   * - x_tt_hot_1v9_low
     - 0.623163
     - 187.085
     - 1024.36
   * - x_tt_hot_1v9_high
     - 0.637883
     - 191.529
     - 1023.02
   * - x_ss_cold_1v7_low
     - 0.650348
     - 195.233
     - 753.871
   * - x_ss_cold_1v7_high
     - 0.664044
     - 199.371
     - 752.776
   * - x_ss_cold_1v9_low
     - 0.669246
     - 200.908
     - 934.443
   * - x_ss_cold_1v9_high
     - 0.683157
     - 205.111
     - 933.335
   * - x_ss_hot_1v7_low
     - 0.588309
     - 176.616
     - 805.937
   * - x_ss_hot_1v7_high
     - 0.602154
     - 180.795
     - 804.643
   * - x_ss_hot_1v9_low
     - 0.605345
     - 181.732
     - 986.548
   * - x_ss_hot_1v9_high
     - 0.619323
     - 185.953
     - 985.254
   * - x_ff_cold_1v7_low
     - 0.655917
     - 196.916
     - 832.645
   * - x_ff_cold_1v7_high
     - 0.671254
     - 201.547
     - 831.466
   * - x_ff_cold_1v9_low
     - 0.670491
     - 201.292
     - 1017.44
   * - x_ff_cold_1v9_high
     - 0.685945
     - 205.959
     - 1016.25
   * - x_ff_hot_1v7_low
     - 0.612303
     - 183.825
     - 873.873
   * - x_ff_hot_1v7_high
     - 0.627887
     - 188.528
     - 872.441
   * - x_ff_hot_1v9_low
     - 0.623949
     - 187.323
     - 1059.03
   * - x_ff_hot_1v9_high
     - 0.639633
     - 192.056
     - 1057.59
   * - x_sf_cold_1v7_low
     - 0.681626
     - 204.629
     - 829.515
   * - x_sf_cold_1v7_high
     - 0.696522
     - 209.129
     - 828.428
   * - x_sf_cold_1v9_low
     - 0.695998
     - 208.945
     - 1012.7
   * - x_sf_cold_1v9_high
     - 0.710989
     - 213.474
     - 1011.63
   * - x_sf_hot_1v7_low
     - 0.63029
     - 189.225
     - 879.028
   * - x_sf_hot_1v7_high
     - 0.64539
     - 193.783
     - 877.639
   * - x_sf_hot_1v9_low
     - 0.643358
     - 193.149
     - 1061.97
   * - x_sf_hot_1v9_high
     - 0.658548
     - 197.735
     - 1060.6
   * - x_fs_cold_1v7_low
     - 0.624559
     - 187.495
     - 760.947
   * - x_fs_cold_1v7_high
     - 0.63754
     - 191.418
     - 760.194
   * - x_fs_cold_1v9_low
     - 0.659047
     - 197.849
     - 937.321
   * - x_fs_cold_1v9_high
     - 0.673288
     - 202.151
     - 936.178
   * - x_fs_hot_1v7_low
     - 0.586842
     - 176.176
     - 803.931
   * - x_fs_hot_1v7_high
     - 0.600983
     - 180.444
     - 802.622
   * - x_fs_hot_1v9_low
     - 0.602902
     - 181
     - 986.173
   * - x_fs_hot_1v9_high
     - 0.617188
     - 185.312
     - 984.864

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
     - 83.67
     - 4.05234
     - 13
     - 6
     - 295.118
     - 192.354
     - 17.1968
   * - x_tt_cold_1v7_high
     - -89.0435
     - -3.93073
     - 4
     - 6
     - 289.433
     - 193.806
     - 18.2683
   * - x_tt_cold_1v9_low
     - 41.8358
     - 4.10867
     - 10
     - 5
     - 287.662
     - 192.377
     - 15.773
   * - x_tt_cold_1v9_high
     - -125.29
     - -1.66808
     - 2
     - 5
     - 281.082
     - 193.096
     - 16.8943
   * - x_tt_hot_1v7_low
     - 66.1951
     - 5.14955
     - 12
     - 8
     - 314.63
     - 185.339
     - 22.4287
   * - x_tt_hot_1v7_high
     - -102.397
     - 5.19201
     - 3
     - 8
     - 320.284
     - 192.833
     - 23.1288
   * - x_tt_hot_1v9_low
     - 28.3669
     - -3.66222
     - 10
     - 7
     - 298.804
     - 182.061
     - 23.104
   * - x_tt_hot_1v9_high
     - -135.552
     - -9.4154
     - 2
     - 7
     - 298.89
     - 186.825
     - 24.4435
   * - x_ss_cold_1v7_low
     - 89.5761
     - -6.62718
     - 14
     - 6
     - 272.178
     - 177.151
     - 27.7605
   * - x_ss_cold_1v7_high
     - -86.8897
     - -2.22578
     - 4
     - 6
     - 271.812
     - 180.791
     - 28.8515
   * - x_ss_cold_1v9_low
     - 47.6124
     - -3.86539
     - 11
     - 5
     - 277.864
     - 184.72
     - 17.081
   * - x_ss_cold_1v9_high
     - -120.504
     - 3.18244
     - 2
     - 5
     - 276.266
     - 187.765
     - 18.0047
   * - x_ss_hot_1v7_low
     - 74.3806
     - -1.29293
     - 13
     - 8
     - 307.573
     - 176.131
     - 22.9916
   * - x_ss_hot_1v7_high
     - -96.6101
     - -11.7306
     - 4
     - 8
     - 308.732
     - 181.392
     - 24.4154
   * - x_ss_hot_1v9_low
     - 35.6372
     - 4.00591
     - 10
     - 7
     - 301.017
     - 177.741
     - 22.4966
   * - x_ss_hot_1v9_high
     - -129.274
     - -3.82278
     - 2
     - 7
     - 301.893
     - 182.809
     - 23.895
   * - x_ff_cold_1v7_low
     - 77.8471
     - -2.1556
     - 13
     - 5
     - 281.612
     - 182.753
     - 15.6238
   * - x_ff_cold_1v7_high
     - -91.963
     - -7.48885
     - 4
     - 5
     - 275.683
     - 184.057
     - 16.5265
   * - x_ff_cold_1v9_low
     - 39.6505
     - -0.03174
     - 10
     - 4
     - 270.847
     - 180.421
     - 15.4267
   * - x_ff_cold_1v9_high
     - -126.129
     - -1.8135
     - 2
     - 5
     - 290.255
     - 196.418
     - 14.3887
   * - x_ff_hot_1v7_low
     - 57.7055
     - -3.58261
     - 12
     - 8
     - 306.043
     - 182.299
     - 22.7708
   * - x_ff_hot_1v7_high
     - -108.945
     - -1.01262
     - 3
     - 8
     - 311.793
     - 190.042
     - 23.2152
   * - x_ff_hot_1v9_low
     - 23.2332
     - -7.45856
     - 10
     - 8
     - 320.952
     - 193.791
     - 20.4346
   * - x_ff_hot_1v9_high
     - -139.569
     - -10.9634
     - 2
     - 8
     - 321.223
     - 199.03
     - 21.389
   * - x_sf_cold_1v7_low
     - 92.6424
     - -4.75381
     - 14
     - 6
     - 287.778
     - 193.838
     - 18.8274
   * - x_sf_cold_1v7_high
     - -81.3089
     - 6.03711
     - 4
     - 6
     - 289.878
     - 199.307
     - 19.3041
   * - x_sf_cold_1v9_low
     - 48.9121
     - -4.95312
     - 11
     - 5
     - 284.028
     - 195.263
     - 16.4876
   * - x_sf_cold_1v9_high
     - -118.743
     - 8.00068
     - 2
     - 5
     - 283.741
     - 199.25
     - 17.0893
   * - x_sf_hot_1v7_low
     - 74.1041
     - -3.62448
     - 13
     - 8
     - 311.695
     - 190.674
     - 23.2223
   * - x_sf_hot_1v7_high
     - -95.3168
     - -8.23234
     - 4
     - 8
     - 314.242
     - 196.998
     - 24.2233
   * - x_sf_hot_1v9_low
     - 34.5913
     - 1.68087
     - 10
     - 7
     - 303.204
     - 190.028
     - 23.171
   * - x_sf_hot_1v9_high
     - -129.813
     - -0.642622
     - 2
     - 7
     - 305.314
     - 196.026
     - 24.1637
   * - x_fs_cold_1v7_low
     - 71.7556
     - -3.35161
     - 13
     - 9
     - 277.788
     - 167.016
     - 17.5831
   * - x_fs_cold_1v7_high
     - -100.108
     - 8.18664
     - 3
     - 9
     - 277.173
     - 170.068
     - 18.3695
   * - x_fs_cold_1v9_low
     - 36.1111
     - -0.79447
     - 10
     - 5
     - 286.4
     - 186.763
     - 15.4936
   * - x_fs_cold_1v9_high
     - -130.636
     - -9.65592
     - 2
     - 5
     - 278.487
     - 186.828
     - 16.7089
   * - x_fs_hot_1v7_low
     - 59.5495
     - -0.00068991
     - 12
     - 8
     - 309.715
     - 176.66
     - 22.2344
   * - x_fs_hot_1v7_high
     - -108.407
     - -3.31984
     - 3
     - 8
     - 313.468
     - 183.054
     - 23.2062
   * - x_fs_hot_1v9_low
     - 23.3595
     - 6.77457
     - 9
     - 7
     - 300.926
     - 177.052
     - 22.0653
   * - x_fs_hot_1v9_high
     - -140.183
     - 7.69198
     - 1
     - 8
     - 334.548
     - 198.009
     - 20.2659

