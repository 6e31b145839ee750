magic
tech sky130A
magscale 1 2
timestamp 1797389226
<< checkpaint >>
rect -43224 -13841 1260 1260
rect -29436 -27735 1260 -13841
rect -15648 -29886 1260 -27735
rect -3412 -34324 1260 -29886
rect -38388 -45598 1260 -34324
rect 6100 -26548 19750 1260
rect 6100 -32640 17120 -26548
rect 6100 -52080 31080 -32640
<< metal2 >>
rect 7060 -20 7360 -10
rect 7100 -100 7360 -20
rect 7060 -110 7360 -100
rect 0 -140 840 -130
rect 0 -220 760 -140
rect 0 -230 840 -220
rect 0 -430 2680 -370
rect 7100 -490 7360 -430
rect 7060 -600 7360 -590
rect 7100 -680 7360 -600
rect 7060 -690 7360 -680
rect 0 -2447 840 -2437
rect 0 -2527 760 -2447
rect 0 -2537 840 -2527
rect 0 -2697 5560 -2637
rect 0 -2877 5880 -2817
rect 0 -3057 1080 -2997
rect 0 -3207 840 -3197
rect 0 -3287 760 -3207
rect 0 -3297 840 -3287
rect 0 -3497 2680 -3437
rect 0 -5514 840 -5504
rect 0 -5594 760 -5514
rect 0 -5604 840 -5594
rect 7100 -5622 7360 -5562
rect 0 -5764 1080 -5704
rect 7060 -5732 7360 -5722
rect 7100 -5812 7360 -5732
rect 7060 -5822 7360 -5812
rect 0 -5944 5880 -5884
rect 7100 -5982 7360 -5922
rect 0 -6124 5560 -6064
rect 7100 -6162 7360 -6102
rect 0 -6274 840 -6264
rect 0 -6354 760 -6274
rect 7060 -6312 7360 -6302
rect 0 -6364 840 -6354
rect 7100 -6392 7360 -6312
rect 7060 -6402 7360 -6392
rect 0 -6564 2680 -6504
rect 7060 -6712 7360 -6702
rect 7100 -6792 7360 -6712
rect 7060 -6802 7360 -6792
rect 7100 -6962 7360 -6902
rect 0 -11781 840 -11771
rect 0 -11861 760 -11781
rect 0 -11871 840 -11861
rect 7100 -11914 7360 -11854
rect 0 -12031 2680 -11971
rect 7060 -12024 7360 -12014
rect 7100 -12104 7360 -12024
rect 7060 -12114 7360 -12104
rect 0 -12211 5240 -12151
rect 7100 -12274 7360 -12214
rect 0 -12361 840 -12351
rect 0 -12441 760 -12361
rect 0 -12451 840 -12441
rect 7100 -12454 7360 -12394
rect 7060 -12604 7360 -12594
rect 7100 -12684 7360 -12604
rect 7060 -12694 7360 -12684
rect 7100 -13074 7360 -13014
rect 7060 -13184 7360 -13174
rect 7100 -13264 7360 -13184
rect 7060 -13274 7360 -13264
rect 0 -13321 840 -13311
rect 0 -13401 760 -13321
rect 0 -13411 840 -13401
rect 0 -13611 5560 -13551
rect 0 -13791 5880 -13731
rect 7100 -18206 7360 -18146
rect 7060 -18316 7360 -18306
rect 7100 -18396 7360 -18316
rect 7060 -18406 7360 -18396
rect 7100 -18566 7360 -18506
rect 7100 -18746 7360 -18686
rect 7060 -18896 7360 -18886
rect 7100 -18976 7360 -18896
rect 7060 -18986 7360 -18976
rect 0 -19278 5240 -19218
rect 7100 -19366 7360 -19306
rect 0 -19458 2360 -19398
rect 7060 -19476 7360 -19466
rect 7100 -19556 7360 -19476
rect 7060 -19566 7360 -19556
rect 0 -19638 2040 -19578
rect 0 -19788 840 -19778
rect 0 -19868 760 -19788
rect 0 -19878 840 -19868
rect 0 -20078 5880 -20018
rect 0 -20258 5560 -20198
rect 7100 -24498 7360 -24438
rect 7060 -24608 7360 -24598
rect 7100 -24688 7360 -24608
rect 7060 -24698 7360 -24688
rect 7100 -24858 7360 -24798
rect 7100 -25038 7360 -24978
rect 7060 -25188 7360 -25178
rect 7100 -25268 7360 -25188
rect 7060 -25278 7360 -25268
rect 0 -25745 5240 -25685
rect 0 -25925 2040 -25865
rect 7060 -25908 7360 -25898
rect 7100 -25988 7360 -25908
rect 7060 -25998 7360 -25988
rect 0 -26105 2360 -26045
rect 0 -26255 840 -26245
rect 0 -26335 760 -26255
rect 0 -26345 840 -26335
rect 0 -27215 840 -27205
rect 0 -27295 760 -27215
rect 0 -27305 840 -27295
rect 0 -27435 6600 -27425
rect 0 -27515 6520 -27435
rect 0 -27525 6600 -27515
rect 0 -28006 840 -27996
rect 0 -28086 760 -28006
rect 0 -28096 840 -28086
rect 0 -28256 4920 -28196
rect 0 -28406 840 -28396
rect 7100 -28396 7360 -28336
rect 0 -28486 760 -28406
rect 0 -28496 840 -28486
rect 0 -29246 6600 -29236
rect 0 -29326 6520 -29246
rect 0 -29336 6600 -29326
rect 7100 -29364 7360 -29304
rect 0 -29536 4920 -29476
rect 7100 -29524 7360 -29464
rect 0 -29716 2040 -29656
rect 7100 -29684 7360 -29624
rect 7100 -30972 7360 -30912
rect 7060 -33000 7360 -32990
rect 7100 -33080 7360 -33000
rect 7060 -33090 7360 -33080
rect 0 -34124 6600 -34114
rect 0 -34204 6520 -34124
rect 7100 -34130 7360 -34070
rect 0 -34214 6600 -34204
rect 0 -34374 4920 -34314
rect 0 -34554 2360 -34494
rect 0 -34664 840 -34654
rect 0 -34744 760 -34664
rect 0 -34754 840 -34744
rect 0 -34884 6600 -34874
rect 0 -34964 6520 -34884
rect 0 -34974 6600 -34964
rect 0 -35604 6600 -35594
rect 0 -35684 6520 -35604
rect 0 -35694 6600 -35684
rect 0 -35894 2040 -35834
rect 0 -38152 2360 -38092
rect 0 -38512 2040 -38452
rect 0 -38622 6600 -38612
rect 0 -38702 6520 -38622
rect 0 -38712 6600 -38702
rect 0 -38842 6600 -38832
rect 0 -38922 6520 -38842
rect 0 -38932 6600 -38922
rect 0 -39132 2360 -39072
rect 0 -41210 1720 -41150
rect 0 -41390 2680 -41330
rect 0 -41540 6600 -41530
rect 0 -41620 6520 -41540
rect 0 -41630 6600 -41620
rect 0 -41830 2360 -41770
rect 0 -43838 6600 -43828
rect 0 -43918 6520 -43838
rect 0 -43928 6600 -43918
rect 0 -44088 1720 -44028
rect 0 -44238 6600 -44228
rect 0 -44318 6520 -44238
rect 0 -44328 6600 -44318
rect 7060 -50580 7360 -50570
rect 7100 -50660 7360 -50580
rect 7060 -50670 7360 -50660
<< via2 >>
rect 7020 -100 7100 -20
rect 760 -220 840 -140
rect 2680 -440 2760 -360
rect 7020 -500 7100 -420
rect 7020 -680 7100 -600
rect 760 -2527 840 -2447
rect 5560 -2707 5640 -2627
rect 5880 -2887 5960 -2807
rect 1080 -3067 1160 -2987
rect 760 -3287 840 -3207
rect 2680 -3507 2760 -3427
rect 760 -5594 840 -5514
rect 7020 -5632 7100 -5552
rect 1080 -5774 1160 -5694
rect 7020 -5812 7100 -5732
rect 5880 -5954 5960 -5874
rect 7020 -5992 7100 -5912
rect 5560 -6134 5640 -6054
rect 7020 -6172 7100 -6092
rect 760 -6354 840 -6274
rect 7020 -6392 7100 -6312
rect 2680 -6574 2760 -6494
rect 7020 -6792 7100 -6712
rect 7020 -6972 7100 -6892
rect 760 -11861 840 -11781
rect 7020 -11924 7100 -11844
rect 2680 -12041 2760 -11961
rect 7020 -12104 7100 -12024
rect 5240 -12221 5320 -12141
rect 7020 -12284 7100 -12204
rect 760 -12441 840 -12361
rect 7020 -12464 7100 -12384
rect 7020 -12684 7100 -12604
rect 7020 -13084 7100 -13004
rect 7020 -13264 7100 -13184
rect 760 -13401 840 -13321
rect 5560 -13621 5640 -13541
rect 5880 -13801 5960 -13721
rect 7020 -18216 7100 -18136
rect 7020 -18396 7100 -18316
rect 7020 -18576 7100 -18496
rect 7020 -18756 7100 -18676
rect 7020 -18976 7100 -18896
rect 5240 -19288 5320 -19208
rect 7020 -19376 7100 -19296
rect 2360 -19468 2440 -19388
rect 7020 -19556 7100 -19476
rect 2040 -19648 2120 -19568
rect 760 -19868 840 -19788
rect 5880 -20088 5960 -20008
rect 5560 -20268 5640 -20188
rect 7020 -24508 7100 -24428
rect 7020 -24688 7100 -24608
rect 7020 -24868 7100 -24788
rect 7020 -25048 7100 -24968
rect 7020 -25268 7100 -25188
rect 5240 -25755 5320 -25675
rect 2040 -25935 2120 -25855
rect 7020 -25988 7100 -25908
rect 2360 -26115 2440 -26035
rect 760 -26335 840 -26255
rect 760 -27295 840 -27215
rect 6520 -27515 6600 -27435
rect 760 -28086 840 -28006
rect 4920 -28266 5000 -28186
rect 7020 -28406 7100 -28326
rect 760 -28486 840 -28406
rect 6520 -29326 6600 -29246
rect 7020 -29374 7100 -29294
rect 4920 -29546 5000 -29466
rect 7020 -29534 7100 -29454
rect 2040 -29726 2120 -29646
rect 7020 -29694 7100 -29614
rect 7020 -30982 7100 -30902
rect 7020 -33080 7100 -33000
rect 6520 -34204 6600 -34124
rect 7020 -34140 7100 -34060
rect 4920 -34384 5000 -34304
rect 2360 -34564 2440 -34484
rect 760 -34744 840 -34664
rect 6520 -34964 6600 -34884
rect 6520 -35684 6600 -35604
rect 2040 -35904 2120 -35824
rect 2360 -38162 2440 -38082
rect 2040 -38522 2120 -38442
rect 6520 -38702 6600 -38622
rect 6520 -38922 6600 -38842
rect 2360 -39142 2440 -39062
rect 1720 -41220 1800 -41140
rect 2680 -41400 2760 -41320
rect 6520 -41620 6600 -41540
rect 2360 -41840 2440 -41760
rect 6520 -43918 6600 -43838
rect 1720 -44098 1800 -44018
rect 6520 -44318 6600 -44238
rect 7020 -50660 7100 -50580
<< metal3 >>
rect 700 -140 900 20
rect 700 -220 760 -140
rect 840 -220 900 -140
rect 6460 -20 6660 140
rect 6460 -100 6520 -20
rect 6600 -100 6660 -20
rect 700 -2447 900 -220
rect 700 -2527 760 -2447
rect 840 -2527 900 -2447
rect 700 -3207 900 -2527
rect 2660 -360 2780 -200
rect 2660 -440 2680 -360
rect 2760 -440 2780 -360
rect 700 -3287 760 -3207
rect 840 -3287 900 -3207
rect 700 -5514 900 -3287
rect 700 -5594 760 -5514
rect 840 -5594 900 -5514
rect 700 -6274 900 -5594
rect 700 -6354 760 -6274
rect 840 -6354 900 -6274
rect 1060 -2987 1180 -2827
rect 1060 -3067 1080 -2987
rect 1160 -3067 1180 -2987
rect 1060 -5694 1180 -3067
rect 1060 -5774 1080 -5694
rect 1160 -5774 1180 -5694
rect 1060 -6092 1180 -5774
rect 1060 -6172 1080 -6092
rect 1160 -6172 1180 -6092
rect 1060 -6332 1180 -6172
rect 2660 -3427 2780 -440
rect 2660 -3507 2680 -3427
rect 2760 -3507 2780 -3427
rect 700 -11781 900 -6354
rect 700 -11861 760 -11781
rect 840 -11861 900 -11781
rect 700 -12361 900 -11861
rect 700 -12441 760 -12361
rect 840 -12441 900 -12361
rect 700 -13321 900 -12441
rect 700 -13401 760 -13321
rect 840 -13401 900 -13321
rect 700 -19788 900 -13401
rect 2660 -6494 2780 -3507
rect 2660 -6574 2680 -6494
rect 2760 -6574 2780 -6494
rect 2660 -11961 2780 -6574
rect 2660 -12041 2680 -11961
rect 2760 -12041 2780 -11961
rect 2340 -19388 2460 -19228
rect 700 -19868 760 -19788
rect 840 -19868 900 -19788
rect 700 -26255 900 -19868
rect 2020 -19568 2140 -19408
rect 2020 -19648 2040 -19568
rect 2120 -19648 2140 -19568
rect 700 -26335 760 -26255
rect 840 -26335 900 -26255
rect 700 -27215 900 -26335
rect 700 -27295 760 -27215
rect 840 -27295 900 -27215
rect 700 -28006 900 -27295
rect 700 -28086 760 -28006
rect 840 -28086 900 -28006
rect 700 -28406 900 -28086
rect 700 -28486 760 -28406
rect 840 -28486 900 -28406
rect 700 -34664 900 -28486
rect 1380 -24428 1500 -24268
rect 1380 -24508 1400 -24428
rect 1480 -24508 1500 -24428
rect 1380 -29294 1500 -24508
rect 1380 -29374 1400 -29294
rect 1480 -29374 1500 -29294
rect 1380 -29534 1500 -29374
rect 2020 -25855 2140 -19648
rect 2020 -25935 2040 -25855
rect 2120 -25935 2140 -25855
rect 700 -34744 760 -34664
rect 840 -34744 900 -34664
rect 700 -34904 900 -34744
rect 2020 -29646 2140 -25935
rect 2020 -29726 2040 -29646
rect 2120 -29726 2140 -29646
rect 2020 -35824 2140 -29726
rect 2020 -35904 2040 -35824
rect 2120 -35904 2140 -35824
rect 2020 -38442 2140 -35904
rect 2020 -38522 2040 -38442
rect 2120 -38522 2140 -38442
rect 2020 -38682 2140 -38522
rect 2340 -19468 2360 -19388
rect 2440 -19468 2460 -19388
rect 2340 -26035 2460 -19468
rect 2340 -26115 2360 -26035
rect 2440 -26115 2460 -26035
rect 2340 -34060 2460 -26115
rect 2340 -34140 2360 -34060
rect 2440 -34140 2460 -34060
rect 2340 -34484 2460 -34140
rect 2340 -34564 2360 -34484
rect 2440 -34564 2460 -34484
rect 2340 -38082 2460 -34564
rect 2340 -38162 2360 -38082
rect 2440 -38162 2460 -38082
rect 2340 -39062 2460 -38162
rect 2340 -39142 2360 -39062
rect 2440 -39142 2460 -39062
rect 1700 -41140 1820 -40980
rect 1700 -41220 1720 -41140
rect 1800 -41220 1820 -41140
rect 1700 -44018 1820 -41220
rect 2340 -41760 2460 -39142
rect 2660 -41320 2780 -12041
rect 2980 -420 3100 -260
rect 2980 -500 3000 -420
rect 3080 -500 3100 -420
rect 2980 -12384 3100 -500
rect 6460 -600 6660 -100
rect 6460 -680 6520 -600
rect 6600 -680 6660 -600
rect 5540 -2627 5660 -2467
rect 5540 -2707 5560 -2627
rect 5640 -2707 5660 -2627
rect 3940 -5552 4060 -5392
rect 3940 -5632 3960 -5552
rect 4040 -5632 4060 -5552
rect 2980 -12464 3000 -12384
rect 3080 -12464 3100 -12384
rect 2980 -12624 3100 -12464
rect 3300 -6892 3420 -6732
rect 3300 -6972 3320 -6892
rect 3400 -6972 3420 -6892
rect 3300 -18136 3420 -6972
rect 3940 -11844 4060 -5632
rect 3940 -11924 3960 -11844
rect 4040 -11924 4060 -11844
rect 3940 -12084 4060 -11924
rect 5540 -6054 5660 -2707
rect 5540 -6134 5560 -6054
rect 5640 -6134 5660 -6054
rect 4260 -12204 4380 -12044
rect 4260 -12284 4280 -12204
rect 4360 -12284 4380 -12204
rect 3300 -18216 3320 -18136
rect 3400 -18216 3420 -18136
rect 3300 -18376 3420 -18216
rect 3620 -13004 3740 -12844
rect 3620 -13084 3640 -13004
rect 3720 -13084 3740 -13004
rect 3620 -24788 3740 -13084
rect 4260 -18496 4380 -12284
rect 4260 -18576 4280 -18496
rect 4360 -18576 4380 -18496
rect 5220 -12141 5340 -11981
rect 5220 -12221 5240 -12141
rect 5320 -12221 5340 -12141
rect 4260 -18736 4380 -18576
rect 4580 -18676 4700 -18516
rect 3620 -24868 3640 -24788
rect 3720 -24868 3740 -24788
rect 3620 -25028 3740 -24868
rect 4580 -18756 4600 -18676
rect 4680 -18756 4700 -18676
rect 4580 -24968 4700 -18756
rect 4580 -25048 4600 -24968
rect 4680 -25048 4700 -24968
rect 4580 -25208 4700 -25048
rect 5220 -19208 5340 -12221
rect 5220 -19288 5240 -19208
rect 5320 -19288 5340 -19208
rect 5220 -25675 5340 -19288
rect 5220 -25755 5240 -25675
rect 5320 -25755 5340 -25675
rect 5220 -25915 5340 -25755
rect 5540 -13541 5660 -6134
rect 5540 -13621 5560 -13541
rect 5640 -13621 5660 -13541
rect 5540 -20188 5660 -13621
rect 5540 -20268 5560 -20188
rect 5640 -20268 5660 -20188
rect 5860 -2807 5980 -2647
rect 5860 -2887 5880 -2807
rect 5960 -2887 5980 -2807
rect 5860 -5874 5980 -2887
rect 5860 -5992 5880 -5874
rect 5960 -5992 5980 -5874
rect 5860 -13721 5980 -5992
rect 5860 -13801 5880 -13721
rect 5960 -13801 5980 -13721
rect 5860 -20008 5980 -13801
rect 6460 -5732 6660 -680
rect 6460 -5812 6520 -5732
rect 6600 -5812 6660 -5732
rect 6460 -6312 6660 -5812
rect 6460 -6392 6520 -6312
rect 6600 -6392 6660 -6312
rect 6460 -6712 6660 -6392
rect 6460 -6792 6520 -6712
rect 6600 -6792 6660 -6712
rect 6460 -12024 6660 -6792
rect 6460 -12104 6520 -12024
rect 6600 -12104 6660 -12024
rect 6460 -12604 6660 -12104
rect 6460 -12684 6520 -12604
rect 6600 -12684 6660 -12604
rect 6460 -13184 6660 -12684
rect 6460 -13264 6520 -13184
rect 6600 -13264 6660 -13184
rect 6460 -18316 6660 -13264
rect 6460 -18396 6520 -18316
rect 6600 -18396 6660 -18316
rect 6460 -18896 6660 -18396
rect 6460 -18976 6520 -18896
rect 6600 -18976 6660 -18896
rect 5860 -20088 5880 -20008
rect 5960 -20088 5980 -20008
rect 5860 -20248 5980 -20088
rect 6180 -19296 6300 -19136
rect 6180 -19376 6200 -19296
rect 6280 -19376 6300 -19296
rect 4900 -28186 5020 -28026
rect 4900 -28266 4920 -28186
rect 5000 -28266 5020 -28186
rect 4900 -29466 5020 -28266
rect 4900 -29546 4920 -29466
rect 5000 -29546 5020 -29466
rect 4900 -34304 5020 -29546
rect 5540 -29614 5660 -20268
rect 5540 -29694 5560 -29614
rect 5640 -29694 5660 -29614
rect 5540 -29854 5660 -29694
rect 6180 -28326 6300 -19376
rect 6180 -28406 6200 -28326
rect 6280 -28406 6300 -28326
rect 6180 -29454 6300 -28406
rect 6180 -29534 6200 -29454
rect 6280 -29534 6300 -29454
rect 6180 -30902 6300 -29534
rect 6180 -30982 6200 -30902
rect 6280 -30982 6300 -30902
rect 6180 -31142 6300 -30982
rect 6460 -19476 6660 -18976
rect 6460 -19556 6520 -19476
rect 6600 -19556 6660 -19476
rect 6460 -24608 6660 -19556
rect 6460 -24688 6520 -24608
rect 6600 -24688 6660 -24608
rect 6460 -25188 6660 -24688
rect 6460 -25268 6520 -25188
rect 6600 -25268 6660 -25188
rect 6460 -25908 6660 -25268
rect 6460 -25988 6520 -25908
rect 6600 -25988 6660 -25908
rect 6460 -27435 6660 -25988
rect 6460 -27515 6520 -27435
rect 6600 -27515 6660 -27435
rect 6460 -29246 6660 -27515
rect 6460 -29326 6520 -29246
rect 6600 -29326 6660 -29246
rect 4900 -34384 4920 -34304
rect 5000 -34384 5020 -34304
rect 4900 -34544 5020 -34384
rect 6460 -33000 6660 -29326
rect 6460 -33080 6520 -33000
rect 6600 -33080 6660 -33000
rect 6460 -34124 6660 -33080
rect 6460 -34204 6520 -34124
rect 6600 -34204 6660 -34124
rect 2660 -41400 2680 -41320
rect 2760 -41400 2780 -41320
rect 2660 -41560 2780 -41400
rect 6460 -34884 6660 -34204
rect 6460 -34964 6520 -34884
rect 6600 -34964 6660 -34884
rect 6460 -35604 6660 -34964
rect 6460 -35684 6520 -35604
rect 6600 -35684 6660 -35604
rect 6460 -38622 6660 -35684
rect 6460 -38702 6520 -38622
rect 6600 -38702 6660 -38622
rect 6460 -38842 6660 -38702
rect 6460 -38922 6520 -38842
rect 6600 -38922 6660 -38842
rect 6460 -41540 6660 -38922
rect 2340 -41840 2360 -41760
rect 2440 -41840 2460 -41760
rect 2340 -42000 2460 -41840
rect 6460 -41620 6520 -41540
rect 6600 -41620 6660 -41540
rect 1700 -44098 1720 -44018
rect 1800 -44098 1820 -44018
rect 1700 -44258 1820 -44098
rect 6460 -43838 6660 -41620
rect 6460 -43918 6520 -43838
rect 6600 -43918 6660 -43838
rect 6460 -44238 6660 -43918
rect 6460 -44318 6520 -44238
rect 6600 -44318 6660 -44238
rect 6460 -50580 6660 -44318
rect 6460 -50660 6520 -50580
rect 6600 -50660 6660 -50580
rect 6460 -50820 6660 -50660
<< via3 >>
rect 6520 -100 6600 -20
rect 7020 -100 7100 -20
rect 1080 -6172 1160 -6092
rect 1400 -24508 1480 -24428
rect 1400 -29374 1480 -29294
rect 2360 -34140 2440 -34060
rect 3000 -500 3080 -420
rect 7020 -500 7100 -420
rect 6520 -680 6600 -600
rect 7020 -680 7100 -600
rect 3960 -5632 4040 -5552
rect 3000 -12464 3080 -12384
rect 3320 -6972 3400 -6892
rect 3960 -11924 4040 -11844
rect 4280 -12284 4360 -12204
rect 3320 -18216 3400 -18136
rect 3640 -13084 3720 -13004
rect 4280 -18576 4360 -18496
rect 3640 -24868 3720 -24788
rect 4600 -18756 4680 -18676
rect 4600 -25048 4680 -24968
rect 5880 -5954 5960 -5912
rect 5880 -5992 5960 -5954
rect 7020 -5632 7100 -5552
rect 6520 -5812 6600 -5732
rect 7020 -5812 7100 -5732
rect 7020 -5992 7100 -5912
rect 7020 -6172 7100 -6092
rect 6520 -6392 6600 -6312
rect 7020 -6392 7100 -6312
rect 6520 -6792 6600 -6712
rect 7020 -6792 7100 -6712
rect 7020 -6972 7100 -6892
rect 7020 -11924 7100 -11844
rect 6520 -12104 6600 -12024
rect 7020 -12104 7100 -12024
rect 7020 -12284 7100 -12204
rect 7020 -12464 7100 -12384
rect 6520 -12684 6600 -12604
rect 7020 -12684 7100 -12604
rect 7020 -13084 7100 -13004
rect 6520 -13264 6600 -13184
rect 7020 -13264 7100 -13184
rect 7020 -18216 7100 -18136
rect 6520 -18396 6600 -18316
rect 7020 -18396 7100 -18316
rect 7020 -18576 7100 -18496
rect 7020 -18756 7100 -18676
rect 6520 -18976 6600 -18896
rect 7020 -18976 7100 -18896
rect 6200 -19376 6280 -19296
rect 5560 -29694 5640 -29614
rect 6200 -28406 6280 -28326
rect 6200 -29534 6280 -29454
rect 6200 -30982 6280 -30902
rect 7020 -19376 7100 -19296
rect 6520 -19556 6600 -19476
rect 7020 -19556 7100 -19476
rect 7020 -24508 7100 -24428
rect 6520 -24688 6600 -24608
rect 7020 -24688 7100 -24608
rect 7020 -24868 7100 -24788
rect 7020 -25048 7100 -24968
rect 6520 -25268 6600 -25188
rect 7020 -25268 7100 -25188
rect 6520 -25988 6600 -25908
rect 7020 -25988 7100 -25908
rect 7020 -28406 7100 -28326
rect 7020 -29374 7100 -29294
rect 7020 -29534 7100 -29454
rect 7020 -29694 7100 -29614
rect 7020 -30982 7100 -30902
rect 6520 -33080 6600 -33000
rect 7020 -33080 7100 -33000
rect 7020 -34140 7100 -34060
rect 6520 -50660 6600 -50580
rect 7020 -50660 7100 -50580
<< metal4 >>
rect 6600 -100 7020 -20
rect 3080 -500 7020 -420
rect 6600 -680 7020 -600
rect 4040 -5632 7020 -5552
rect 6600 -5812 7020 -5732
rect 5960 -5992 7020 -5912
rect 1160 -6172 7020 -6092
rect 6600 -6392 7020 -6312
rect 6600 -6792 7020 -6712
rect 3400 -6972 7020 -6892
rect 4040 -11924 7020 -11844
rect 6600 -12104 7020 -12024
rect 4360 -12284 7020 -12204
rect 3080 -12464 7020 -12384
rect 6600 -12684 7020 -12604
rect 3720 -13084 7020 -13004
rect 6600 -13264 7020 -13184
rect 3400 -18216 7020 -18136
rect 6600 -18396 7020 -18316
rect 4360 -18576 7020 -18496
rect 4680 -18756 7020 -18676
rect 6600 -18976 7020 -18896
rect 6280 -19376 7020 -19296
rect 6600 -19556 7020 -19476
rect 1480 -24508 7020 -24428
rect 6600 -24688 7020 -24608
rect 3720 -24868 7020 -24788
rect 4680 -25048 7020 -24968
rect 6600 -25268 7020 -25188
rect 6600 -25988 7020 -25908
rect 6280 -28406 7020 -28326
rect 1480 -29374 7020 -29294
rect 6280 -29534 7020 -29454
rect 5640 -29694 7020 -29614
rect 6280 -30982 7020 -30902
rect 6600 -33080 7020 -33000
rect 2440 -34140 7020 -34060
rect 6600 -50660 7020 -50580
use bg_cap  bg_cap_0
timestamp 1797389226
transform 1 0 7360 0 1 -51420
box 0 600 22460 17520
use bg_core  bg_core_0
timestamp 1797389226
transform 1 0 -41844 0 1 -12461
box -120 -120 41844 12461
use bg_opamp_n  bg_opamp_n_0
timestamp 1797389226
transform 1 0 -37128 0 1 -44338
box 0 0 37128 8754
use bg_opamp_p  bg_opamp_p_0
timestamp 1797389226
transform 1 0 -28056 0 1 -26355
box -120 -120 28056 13174
use bg_pnp  bg_pnp_0
timestamp 1797389226
transform 1 0 7360 0 1 -33100
box 0 0 8500 7212
use bg_res  bg_res_0
timestamp 1797389226
transform 1 0 7360 0 1 -25288
box 0 0 11130 25288
use bg_start_n  bg_start_n_0
timestamp 1797389226
transform 1 0 -2152 0 1 -34984
box 0 0 2152 5758
use bg_start_p  bg_start_p_0
timestamp 1797389226
transform 1 0 -14268 0 1 -28506
box -120 -120 14268 1431
<< labels >>
rlabel metal3 700 -180 900 20 0 VDD
port 1 nsew
rlabel metal3 1060 -3027 1180 -2827 0 VREF
port 3 nsew
rlabel metal3 6460 -60 6660 140 0 VSS
port 2 nsew
<< properties >>
string blocktype top
<< end >>
