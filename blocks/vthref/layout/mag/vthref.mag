magic
tech sky130A
magscale 1 2
timestamp 1700000000
<< checkpaint >>
rect -17044 -3434 1260 1260
rect -20244 -7505 1260 -3434
rect -3212 -10663 1260 -7505
rect 1940 -11378 20560 1260
rect 1940 -19960 8160 -11378
<< metal2 >>
rect 2900 -22 3200 -10
rect 2862 -32 3200 -22
rect 2862 -88 2872 -32
rect 2928 -88 3200 -32
rect 2862 -98 3200 -88
rect 2900 -110 3200 -98
rect 0 -152 840 -130
rect 0 -208 772 -152
rect 828 -208 840 -152
rect 0 -230 840 -208
rect 2862 -250 2938 -242
rect 2862 -252 3200 -250
rect 2862 -308 2872 -252
rect 2928 -308 3200 -252
rect 2862 -310 3200 -308
rect 2862 -318 2938 -310
rect 1722 -370 1798 -362
rect 0 -372 1800 -370
rect 0 -428 1732 -372
rect 1788 -428 1800 -372
rect 2900 -422 3200 -410
rect 0 -430 1800 -428
rect 1722 -438 1798 -430
rect 2862 -432 3200 -422
rect 2862 -488 2872 -432
rect 2928 -488 3200 -432
rect 2862 -498 3200 -488
rect 2900 -510 3200 -498
rect 0 -552 840 -530
rect 0 -608 772 -552
rect 828 -608 840 -552
rect 0 -630 840 -608
rect 0 -1439 840 -1417
rect 0 -1495 772 -1439
rect 828 -1495 840 -1439
rect 0 -1517 840 -1495
rect 1722 -1617 1798 -1609
rect 0 -1619 1800 -1617
rect 0 -1675 1732 -1619
rect 1788 -1675 1800 -1619
rect 0 -1677 1800 -1675
rect 1722 -1685 1798 -1677
rect 1402 -1797 1478 -1789
rect 0 -1799 1480 -1797
rect 0 -1855 1412 -1799
rect 1468 -1855 1480 -1799
rect 0 -1857 1480 -1855
rect 1402 -1865 1478 -1857
rect 0 -2019 840 -1997
rect 0 -2075 772 -2019
rect 828 -2075 840 -2019
rect 0 -2097 840 -2075
rect 1722 -2237 1798 -2229
rect 0 -2239 1800 -2237
rect 0 -2295 1732 -2239
rect 1788 -2295 1800 -2239
rect 0 -2297 1800 -2295
rect 1722 -2305 1798 -2297
rect 0 -2419 840 -2397
rect 0 -2475 772 -2419
rect 828 -2475 840 -2419
rect 0 -2497 840 -2475
rect 0 -3306 840 -3284
rect 0 -3362 772 -3306
rect 828 -3362 840 -3306
rect 0 -3384 840 -3362
rect 1402 -3484 1478 -3476
rect 0 -3486 1480 -3484
rect 0 -3542 1412 -3486
rect 1468 -3542 1480 -3486
rect 0 -3544 1480 -3542
rect 1402 -3552 1478 -3544
rect 1722 -3664 1798 -3656
rect 0 -3666 1800 -3664
rect 0 -3722 1732 -3666
rect 1788 -3722 1800 -3666
rect 0 -3724 1800 -3722
rect 1722 -3732 1798 -3724
rect 0 -3886 840 -3864
rect 0 -3942 772 -3886
rect 828 -3942 840 -3886
rect 0 -3964 840 -3942
rect 0 -4846 840 -4824
rect 0 -4902 772 -4846
rect 828 -4902 840 -4846
rect 0 -4924 840 -4902
rect 0 -5066 2440 -5044
rect 0 -5122 2372 -5066
rect 2428 -5122 2440 -5066
rect 0 -5144 2440 -5122
rect 0 -5637 840 -5615
rect 0 -5693 772 -5637
rect 828 -5693 840 -5637
rect 0 -5715 840 -5693
rect 2042 -5815 2118 -5807
rect 0 -5817 2120 -5815
rect 0 -5873 2052 -5817
rect 2108 -5873 2120 -5817
rect 0 -5875 2120 -5873
rect 2042 -5883 2118 -5875
rect 0 -6037 840 -6015
rect 0 -6093 772 -6037
rect 828 -6093 840 -6037
rect 0 -6115 840 -6093
rect 0 -6877 2440 -6855
rect 0 -6933 2372 -6877
rect 2428 -6933 2440 -6877
rect 0 -6955 2440 -6933
rect 1402 -7095 1478 -7087
rect 0 -7097 1480 -7095
rect 0 -7153 1412 -7097
rect 1468 -7153 1480 -7097
rect 0 -7155 1480 -7153
rect 1402 -7163 1478 -7155
rect 2042 -7275 2118 -7267
rect 0 -7277 2120 -7275
rect 0 -7333 2052 -7277
rect 2108 -7333 2120 -7277
rect 0 -7335 2120 -7333
rect 2042 -7343 2118 -7335
rect 1402 -8553 1478 -8545
rect 0 -8555 1480 -8553
rect 0 -8611 1412 -8555
rect 1468 -8611 1480 -8555
rect 0 -8613 1480 -8611
rect 1402 -8621 1478 -8613
rect 0 -8735 840 -8713
rect 0 -8791 772 -8735
rect 828 -8791 840 -8735
rect 0 -8813 840 -8791
rect 0 -8915 2440 -8893
rect 2900 -8900 3200 -8888
rect 0 -8971 2372 -8915
rect 2428 -8971 2440 -8915
rect 0 -8993 2440 -8971
rect 2862 -8910 3200 -8900
rect 2862 -8966 2872 -8910
rect 2928 -8966 3200 -8910
rect 2862 -8976 3200 -8966
rect 2900 -8988 3200 -8976
rect 2042 -9093 2118 -9085
rect 2862 -9088 2938 -9080
rect 2862 -9090 3200 -9088
rect 0 -9095 2120 -9093
rect 0 -9151 2052 -9095
rect 2108 -9151 2120 -9095
rect 0 -9153 2120 -9151
rect 2862 -9146 2872 -9090
rect 2928 -9146 3200 -9090
rect 2862 -9148 3200 -9146
rect 2042 -9161 2118 -9153
rect 2862 -9156 2938 -9148
rect 2862 -9268 2938 -9260
rect 2862 -9270 3200 -9268
rect 0 -9315 2440 -9293
rect 0 -9371 2372 -9315
rect 2428 -9371 2440 -9315
rect 2862 -9326 2872 -9270
rect 2928 -9326 3200 -9270
rect 2862 -9328 3200 -9326
rect 2862 -9336 2938 -9328
rect 0 -9393 2440 -9371
rect 2862 -9448 2938 -9440
rect 2862 -9450 3200 -9448
rect 2862 -9506 2872 -9450
rect 2928 -9506 3200 -9450
rect 2862 -9508 3200 -9506
rect 2862 -9516 2938 -9508
rect 2900 -10020 3200 -10008
rect 2862 -10030 3200 -10020
rect 2862 -10086 2872 -10030
rect 2928 -10086 3200 -10030
rect 2862 -10096 3200 -10086
rect 2900 -10108 3200 -10096
rect 2900 -10740 3200 -10728
rect 2862 -10750 3200 -10740
rect 2862 -10806 2872 -10750
rect 2928 -10806 3200 -10750
rect 2862 -10816 3200 -10806
rect 2900 -10828 3200 -10816
rect 2900 -11320 3200 -11308
rect 2862 -11330 3200 -11320
rect 2862 -11386 2872 -11330
rect 2928 -11386 3200 -11330
rect 2862 -11396 3200 -11386
rect 2900 -11408 3200 -11396
rect 2900 -18022 3200 -18010
rect 2862 -18032 3200 -18022
rect 2862 -18088 2872 -18032
rect 2928 -18088 3200 -18032
rect 2862 -18098 3200 -18088
rect 2900 -18110 3200 -18098
rect 2862 -18210 2938 -18202
rect 2862 -18212 3200 -18210
rect 2862 -18268 2872 -18212
rect 2928 -18268 3200 -18212
rect 2862 -18270 3200 -18268
rect 2862 -18278 2938 -18270
rect 2900 -18602 3200 -18590
rect 2862 -18612 3200 -18602
rect 2862 -18668 2872 -18612
rect 2928 -18668 3200 -18612
rect 2862 -18678 3200 -18668
rect 2900 -18690 3200 -18678
<< via2 >>
rect 2872 -88 2928 -32
rect 772 -208 828 -152
rect 2872 -308 2928 -252
rect 1732 -428 1788 -372
rect 2872 -488 2928 -432
rect 772 -608 828 -552
rect 772 -1495 828 -1439
rect 1732 -1675 1788 -1619
rect 1412 -1855 1468 -1799
rect 772 -2075 828 -2019
rect 1732 -2295 1788 -2239
rect 772 -2475 828 -2419
rect 772 -3362 828 -3306
rect 1412 -3542 1468 -3486
rect 1732 -3722 1788 -3666
rect 772 -3942 828 -3886
rect 772 -4902 828 -4846
rect 2372 -5122 2428 -5066
rect 772 -5693 828 -5637
rect 2052 -5873 2108 -5817
rect 772 -6093 828 -6037
rect 2372 -6933 2428 -6877
rect 1412 -7153 1468 -7097
rect 2052 -7333 2108 -7277
rect 1412 -8611 1468 -8555
rect 772 -8791 828 -8735
rect 2372 -8971 2428 -8915
rect 2872 -8966 2928 -8910
rect 2052 -9151 2108 -9095
rect 2872 -9146 2928 -9090
rect 2372 -9371 2428 -9315
rect 2872 -9326 2928 -9270
rect 2872 -9506 2928 -9450
rect 2872 -10086 2928 -10030
rect 2872 -10806 2928 -10750
rect 2872 -11386 2928 -11330
rect 2872 -18088 2928 -18032
rect 2872 -18268 2928 -18212
rect 2872 -18668 2928 -18612
<< metal3 >>
rect 700 -152 900 20
rect 2300 -28 2500 140
rect 2860 -22 2940 -20
rect 700 -208 772 -152
rect 828 -208 900 -152
rect 700 -552 900 -208
rect 700 -608 772 -552
rect 828 -608 900 -552
rect 700 -1439 900 -608
rect 700 -1495 772 -1439
rect 828 -1495 900 -1439
rect 700 -2019 900 -1495
rect 700 -2075 772 -2019
rect 828 -2075 900 -2019
rect 700 -2419 900 -2075
rect 700 -2475 772 -2419
rect 828 -2475 900 -2419
rect 700 -3306 900 -2475
rect 700 -3362 772 -3306
rect 828 -3362 900 -3306
rect 700 -3886 900 -3362
rect 700 -3942 772 -3886
rect 828 -3942 900 -3886
rect 700 -4846 900 -3942
rect 700 -4902 772 -4846
rect 828 -4902 900 -4846
rect 700 -5637 900 -4902
rect 700 -5693 772 -5637
rect 828 -5693 900 -5637
rect 700 -6037 900 -5693
rect 700 -6093 772 -6037
rect 828 -6093 900 -6037
rect 700 -8735 900 -6093
rect 700 -8791 772 -8735
rect 828 -8791 900 -8735
rect 700 -8963 900 -8791
rect 1380 -248 1500 -80
rect 2300 -92 2368 -28
rect 2432 -92 2500 -28
rect 1380 -312 1408 -248
rect 1472 -312 1500 -248
rect 1380 -1799 1500 -312
rect 1380 -1855 1412 -1799
rect 1468 -1855 1500 -1799
rect 1380 -3486 1500 -1855
rect 1380 -3542 1412 -3486
rect 1468 -3542 1500 -3486
rect 1380 -7097 1500 -3542
rect 1380 -7153 1412 -7097
rect 1468 -7153 1500 -7097
rect 1380 -8555 1500 -7153
rect 1380 -8611 1412 -8555
rect 1468 -8611 1500 -8555
rect 1060 -9266 1180 -9098
rect 1060 -9330 1088 -9266
rect 1152 -9330 1180 -9266
rect 1060 -18208 1180 -9330
rect 1380 -9446 1500 -8611
rect 1700 -372 1820 -200
rect 1700 -428 1732 -372
rect 1788 -428 1820 -372
rect 1700 -1619 1820 -428
rect 1700 -1675 1732 -1619
rect 1788 -1675 1820 -1619
rect 1700 -2239 1820 -1675
rect 1700 -2295 1732 -2239
rect 1788 -2295 1820 -2239
rect 1700 -3666 1820 -2295
rect 1700 -3722 1732 -3666
rect 1788 -3722 1820 -3666
rect 1700 -9086 1820 -3722
rect 2300 -428 2500 -92
rect 2830 -28 2970 -22
rect 2830 -92 2868 -28
rect 2932 -92 2970 -28
rect 2830 -98 2970 -92
rect 2860 -100 2940 -98
rect 2860 -242 2940 -240
rect 2830 -248 2970 -242
rect 2830 -312 2868 -248
rect 2932 -312 2970 -248
rect 2830 -318 2970 -312
rect 2860 -320 2940 -318
rect 2860 -422 2940 -420
rect 2300 -492 2368 -428
rect 2432 -492 2500 -428
rect 2300 -5066 2500 -492
rect 2830 -428 2970 -422
rect 2830 -492 2868 -428
rect 2932 -492 2970 -428
rect 2830 -498 2970 -492
rect 2860 -500 2940 -498
rect 2300 -5122 2372 -5066
rect 2428 -5122 2500 -5066
rect 1700 -9150 1728 -9086
rect 1792 -9150 1820 -9086
rect 1700 -9318 1820 -9150
rect 2020 -5817 2140 -5645
rect 2020 -5873 2052 -5817
rect 2108 -5873 2140 -5817
rect 2020 -7277 2140 -5873
rect 2020 -7333 2052 -7277
rect 2108 -7333 2140 -7277
rect 2020 -9095 2140 -7333
rect 2020 -9151 2052 -9095
rect 2108 -9151 2140 -9095
rect 2020 -9323 2140 -9151
rect 2300 -6877 2500 -5122
rect 2300 -6933 2372 -6877
rect 2428 -6933 2500 -6877
rect 2300 -8906 2500 -6933
rect 2860 -8900 2940 -8898
rect 2300 -8970 2368 -8906
rect 2432 -8970 2500 -8906
rect 2300 -8971 2372 -8970
rect 2428 -8971 2500 -8970
rect 2300 -9315 2500 -8971
rect 2830 -8906 2970 -8900
rect 2830 -8970 2868 -8906
rect 2932 -8970 2970 -8906
rect 2830 -8976 2970 -8970
rect 2860 -8978 2940 -8976
rect 2860 -9080 2940 -9078
rect 2830 -9086 2970 -9080
rect 2830 -9150 2868 -9086
rect 2932 -9150 2970 -9086
rect 2830 -9156 2970 -9150
rect 2860 -9158 2940 -9156
rect 2860 -9260 2940 -9258
rect 1380 -9510 1408 -9446
rect 1472 -9510 1500 -9446
rect 1380 -9678 1500 -9510
rect 2300 -9371 2372 -9315
rect 2428 -9371 2500 -9315
rect 2830 -9266 2970 -9260
rect 2830 -9330 2868 -9266
rect 2932 -9330 2970 -9266
rect 2830 -9336 2970 -9330
rect 2860 -9338 2940 -9336
rect 1060 -18272 1088 -18208
rect 1152 -18272 1180 -18208
rect 1060 -18440 1180 -18272
rect 2300 -10026 2500 -9371
rect 2860 -9440 2940 -9438
rect 2830 -9446 2970 -9440
rect 2830 -9510 2868 -9446
rect 2932 -9510 2970 -9446
rect 2830 -9516 2970 -9510
rect 2860 -9518 2940 -9516
rect 2860 -10020 2940 -10018
rect 2300 -10090 2368 -10026
rect 2432 -10090 2500 -10026
rect 2300 -10746 2500 -10090
rect 2830 -10026 2970 -10020
rect 2830 -10090 2868 -10026
rect 2932 -10090 2970 -10026
rect 2830 -10096 2970 -10090
rect 2860 -10098 2940 -10096
rect 2860 -10740 2940 -10738
rect 2300 -10810 2368 -10746
rect 2432 -10810 2500 -10746
rect 2300 -11326 2500 -10810
rect 2830 -10746 2970 -10740
rect 2830 -10810 2868 -10746
rect 2932 -10810 2970 -10746
rect 2830 -10816 2970 -10810
rect 2860 -10818 2940 -10816
rect 2860 -11320 2940 -11318
rect 2300 -11390 2368 -11326
rect 2432 -11390 2500 -11326
rect 2300 -18028 2500 -11390
rect 2830 -11326 2970 -11320
rect 2830 -11390 2868 -11326
rect 2932 -11390 2970 -11326
rect 2830 -11396 2970 -11390
rect 2860 -11398 2940 -11396
rect 2860 -18022 2940 -18020
rect 2300 -18092 2368 -18028
rect 2432 -18092 2500 -18028
rect 2300 -18608 2500 -18092
rect 2830 -18028 2970 -18022
rect 2830 -18092 2868 -18028
rect 2932 -18092 2970 -18028
rect 2830 -18098 2970 -18092
rect 2860 -18100 2940 -18098
rect 2860 -18202 2940 -18200
rect 2830 -18208 2970 -18202
rect 2830 -18272 2868 -18208
rect 2932 -18272 2970 -18208
rect 2830 -18278 2970 -18272
rect 2860 -18280 2940 -18278
rect 2860 -18602 2940 -18600
rect 2300 -18672 2368 -18608
rect 2432 -18672 2500 -18608
rect 2300 -18840 2500 -18672
rect 2830 -18608 2970 -18602
rect 2830 -18672 2868 -18608
rect 2932 -18672 2970 -18608
rect 2830 -18678 2970 -18672
rect 2860 -18680 2940 -18678
<< via3 >>
rect 2368 -92 2432 -28
rect 1408 -312 1472 -248
rect 1088 -9330 1152 -9266
rect 2868 -32 2932 -28
rect 2868 -88 2872 -32
rect 2872 -88 2928 -32
rect 2928 -88 2932 -32
rect 2868 -92 2932 -88
rect 2868 -252 2932 -248
rect 2868 -308 2872 -252
rect 2872 -308 2928 -252
rect 2928 -308 2932 -252
rect 2868 -312 2932 -308
rect 2368 -492 2432 -428
rect 2868 -432 2932 -428
rect 2868 -488 2872 -432
rect 2872 -488 2928 -432
rect 2928 -488 2932 -432
rect 2868 -492 2932 -488
rect 1728 -9150 1792 -9086
rect 2368 -8915 2432 -8906
rect 2368 -8970 2372 -8915
rect 2372 -8970 2428 -8915
rect 2428 -8970 2432 -8915
rect 2868 -8910 2932 -8906
rect 2868 -8966 2872 -8910
rect 2872 -8966 2928 -8910
rect 2928 -8966 2932 -8910
rect 2868 -8970 2932 -8966
rect 2868 -9090 2932 -9086
rect 2868 -9146 2872 -9090
rect 2872 -9146 2928 -9090
rect 2928 -9146 2932 -9090
rect 2868 -9150 2932 -9146
rect 1408 -9510 1472 -9446
rect 2868 -9270 2932 -9266
rect 2868 -9326 2872 -9270
rect 2872 -9326 2928 -9270
rect 2928 -9326 2932 -9270
rect 2868 -9330 2932 -9326
rect 1088 -18272 1152 -18208
rect 2868 -9450 2932 -9446
rect 2868 -9506 2872 -9450
rect 2872 -9506 2928 -9450
rect 2928 -9506 2932 -9450
rect 2868 -9510 2932 -9506
rect 2368 -10090 2432 -10026
rect 2868 -10030 2932 -10026
rect 2868 -10086 2872 -10030
rect 2872 -10086 2928 -10030
rect 2928 -10086 2932 -10030
rect 2868 -10090 2932 -10086
rect 2368 -10810 2432 -10746
rect 2868 -10750 2932 -10746
rect 2868 -10806 2872 -10750
rect 2872 -10806 2928 -10750
rect 2928 -10806 2932 -10750
rect 2868 -10810 2932 -10806
rect 2368 -11390 2432 -11326
rect 2868 -11330 2932 -11326
rect 2868 -11386 2872 -11330
rect 2872 -11386 2928 -11330
rect 2928 -11386 2932 -11330
rect 2868 -11390 2932 -11386
rect 2368 -18092 2432 -18028
rect 2868 -18032 2932 -18028
rect 2868 -18088 2872 -18032
rect 2872 -18088 2928 -18032
rect 2928 -18088 2932 -18032
rect 2868 -18092 2932 -18088
rect 2868 -18212 2932 -18208
rect 2868 -18268 2872 -18212
rect 2872 -18268 2928 -18212
rect 2928 -18268 2932 -18212
rect 2868 -18272 2932 -18268
rect 2368 -18672 2432 -18608
rect 2868 -18612 2932 -18608
rect 2868 -18668 2872 -18612
rect 2872 -18668 2928 -18612
rect 2928 -18668 2932 -18612
rect 2868 -18672 2932 -18668
<< metal4 >>
rect 2360 -28 2940 -20
rect 2360 -92 2368 -28
rect 2432 -92 2868 -28
rect 2932 -92 2940 -28
rect 2360 -100 2940 -92
rect 1400 -248 2940 -240
rect 1400 -312 1408 -248
rect 1472 -312 2868 -248
rect 2932 -312 2940 -248
rect 1400 -320 2940 -312
rect 2360 -428 2940 -420
rect 2360 -492 2368 -428
rect 2432 -492 2868 -428
rect 2932 -492 2940 -428
rect 2360 -500 2940 -492
rect 2360 -8906 2940 -8898
rect 2360 -8970 2368 -8906
rect 2432 -8970 2868 -8906
rect 2932 -8970 2940 -8906
rect 2360 -8978 2940 -8970
rect 1720 -9086 2940 -9078
rect 1720 -9150 1728 -9086
rect 1792 -9150 2868 -9086
rect 2932 -9150 2940 -9086
rect 1720 -9158 2940 -9150
rect 1080 -9266 2940 -9258
rect 1080 -9330 1088 -9266
rect 1152 -9330 2868 -9266
rect 2932 -9330 2940 -9266
rect 1080 -9338 2940 -9330
rect 1400 -9446 2940 -9438
rect 1400 -9510 1408 -9446
rect 1472 -9510 2868 -9446
rect 2932 -9510 2940 -9446
rect 1400 -9518 2940 -9510
rect 2360 -10026 2940 -10018
rect 2360 -10090 2368 -10026
rect 2432 -10090 2868 -10026
rect 2932 -10090 2940 -10026
rect 2360 -10098 2940 -10090
rect 2360 -10746 2940 -10738
rect 2360 -10810 2368 -10746
rect 2432 -10810 2868 -10746
rect 2932 -10810 2940 -10746
rect 2360 -10818 2940 -10810
rect 2360 -11326 2940 -11318
rect 2360 -11390 2368 -11326
rect 2432 -11390 2868 -11326
rect 2932 -11390 2940 -11326
rect 2360 -11398 2940 -11390
rect 2360 -18028 2940 -18020
rect 2360 -18092 2368 -18028
rect 2432 -18092 2868 -18028
rect 2932 -18092 2940 -18028
rect 2360 -18100 2940 -18092
rect 1080 -18208 2940 -18200
rect 1080 -18272 1088 -18208
rect 1152 -18272 2868 -18208
rect 2932 -18272 2940 -18208
rect 1080 -18280 2940 -18272
rect 2360 -18608 2940 -18600
rect 2360 -18672 2368 -18608
rect 2432 -18672 2868 -18608
rect 2932 -18672 2940 -18608
rect 2360 -18680 2940 -18672
use vt_core  vt_core_0
timestamp 1700000000
transform 1 0 3200 0 1 -10118
box 0 0 16100 10118
use vt_mirror  vt_mirror_0
timestamp 1700000000
transform 1 0 -15664 0 1 -3974
box -120 -120 15664 3974
use vt_res  vt_res_0
timestamp 1700000000
transform 1 0 3200 0 1 -18700
box 0 0 3700 7982
use vt_start_n  vt_start_n_0
timestamp 1700000000
transform 1 0 -1952 0 1 -9403
box 0 0 1952 2558
use vt_start_p  vt_start_p_0
timestamp 1700000000
transform 1 0 -18864 0 1 -6125
box -120 -120 18864 1431
<< labels >>
rlabel metal3 700 -180 900 20 0 VDD
port 1 nsew
rlabel metal3 1060 -9298 1180 -9098 0 VREF
port 3 nsew
rlabel metal3 1380 -280 1500 -80 0 n1
rlabel metal3 1700 -400 1820 -200 0 pg
rlabel metal3 2020 -5845 2140 -5645 0 start_su
rlabel metal3 2300 -60 2500 140 0 VSS
port 2 nsew
<< properties >>
string blocktype top
string trunk_n1 1440 -9478 -8583 -7125 -3514 -1827 -280
string trunk_pg 1760 -9118 -3694 -2267 -1647 -400
string trunk_start_su 2080 -9123 -7305 -5845
string trunk_VDD 800 -8763 -6065 -5665 -4874 -3914 -3334 -2447 -2047 -1467 -580 -180
string trunk_VREF 1120 -18240 -9298
string trunk_VSS 2400 -18640 -18060 -11358 -10778 -10058 -9343 -8943 -8938 -6905 -5094 -460 -60
<< end >>
