magic
tech sky130A
magscale 1 2
timestamp 1700000000
<< checkpaint >>
rect -43224 -7754 1260 1260
rect -31032 -22548 1260 -7754
rect -15648 -24699 1260 -22548
rect -3412 -29137 1260 -24699
rect -38388 -40411 1260 -29137
rect 6100 -26612 19750 1260
rect 6100 -32564 17120 -26612
rect 6100 -52864 31080 -32564
<< metal2 >>
rect 7060 -22 7360 -10
rect 7022 -32 7360 -22
rect 7022 -88 7032 -32
rect 7088 -88 7360 -32
rect 7022 -98 7360 -88
rect 7060 -110 7360 -98
rect 0 -152 840 -130
rect 0 -208 772 -152
rect 828 -208 840 -152
rect 0 -230 840 -208
rect 2682 -370 2758 -362
rect 0 -372 2760 -370
rect 0 -428 2692 -372
rect 2748 -428 2760 -372
rect 7060 -422 7360 -410
rect 0 -430 2760 -428
rect 2682 -438 2758 -430
rect 7022 -432 7360 -422
rect 7022 -488 7032 -432
rect 7088 -488 7360 -432
rect 7022 -498 7360 -488
rect 7060 -510 7360 -498
rect 7022 -610 7098 -602
rect 7022 -612 7360 -610
rect 7022 -668 7032 -612
rect 7088 -668 7360 -612
rect 7022 -670 7360 -668
rect 7022 -678 7098 -670
rect 0 -2459 840 -2437
rect 0 -2515 772 -2459
rect 828 -2515 840 -2459
rect 0 -2537 840 -2515
rect 5562 -2637 5638 -2629
rect 0 -2639 5640 -2637
rect 0 -2695 5572 -2639
rect 5628 -2695 5640 -2639
rect 0 -2697 5640 -2695
rect 5562 -2705 5638 -2697
rect 5882 -2817 5958 -2809
rect 0 -2819 5960 -2817
rect 0 -2875 5892 -2819
rect 5948 -2875 5960 -2819
rect 0 -2877 5960 -2875
rect 5882 -2885 5958 -2877
rect 1082 -2997 1158 -2989
rect 0 -2999 1160 -2997
rect 0 -3055 1092 -2999
rect 1148 -3055 1160 -2999
rect 0 -3057 1160 -3055
rect 1082 -3065 1158 -3057
rect 0 -3219 840 -3197
rect 0 -3275 772 -3219
rect 828 -3275 840 -3219
rect 0 -3297 840 -3275
rect 2682 -3437 2758 -3429
rect 0 -3439 2760 -3437
rect 0 -3495 2692 -3439
rect 2748 -3495 2760 -3439
rect 0 -3497 2760 -3495
rect 2682 -3505 2758 -3497
rect 0 -5526 840 -5504
rect 0 -5582 772 -5526
rect 828 -5582 840 -5526
rect 7060 -5570 7360 -5558
rect 0 -5604 840 -5582
rect 7022 -5580 7360 -5570
rect 7022 -5636 7032 -5580
rect 7088 -5636 7360 -5580
rect 7022 -5646 7360 -5636
rect 7060 -5658 7360 -5646
rect 1082 -5704 1158 -5696
rect 0 -5706 1160 -5704
rect 0 -5762 1092 -5706
rect 1148 -5762 1160 -5706
rect 0 -5764 1160 -5762
rect 7022 -5758 7098 -5750
rect 7022 -5760 7360 -5758
rect 1082 -5772 1158 -5764
rect 7022 -5816 7032 -5760
rect 7088 -5816 7360 -5760
rect 7022 -5818 7360 -5816
rect 7022 -5826 7098 -5818
rect 5882 -5884 5958 -5876
rect 0 -5886 5960 -5884
rect 0 -5942 5892 -5886
rect 5948 -5942 5960 -5886
rect 0 -5944 5960 -5942
rect 7022 -5938 7098 -5930
rect 7022 -5940 7360 -5938
rect 5882 -5952 5958 -5944
rect 7022 -5996 7032 -5940
rect 7088 -5996 7360 -5940
rect 7022 -5998 7360 -5996
rect 7022 -6006 7098 -5998
rect 5562 -6064 5638 -6056
rect 0 -6066 5640 -6064
rect 0 -6122 5572 -6066
rect 5628 -6122 5640 -6066
rect 0 -6124 5640 -6122
rect 7022 -6118 7098 -6110
rect 7022 -6120 7360 -6118
rect 5562 -6132 5638 -6124
rect 7022 -6176 7032 -6120
rect 7088 -6176 7360 -6120
rect 7022 -6178 7360 -6176
rect 7022 -6186 7098 -6178
rect 0 -6286 840 -6264
rect 0 -6342 772 -6286
rect 828 -6342 840 -6286
rect 7060 -6330 7360 -6318
rect 0 -6364 840 -6342
rect 7022 -6340 7360 -6330
rect 7022 -6396 7032 -6340
rect 7088 -6396 7360 -6340
rect 7022 -6406 7360 -6396
rect 7060 -6418 7360 -6406
rect 7022 -6738 7098 -6730
rect 7022 -6740 7360 -6738
rect 7022 -6796 7032 -6740
rect 7088 -6796 7360 -6740
rect 7022 -6798 7360 -6796
rect 7022 -6806 7098 -6798
rect 7060 -6910 7360 -6898
rect 7022 -6920 7360 -6910
rect 7022 -6976 7032 -6920
rect 7088 -6976 7360 -6920
rect 7022 -6986 7360 -6976
rect 7060 -6998 7360 -6986
rect 0 -7246 840 -7224
rect 0 -7302 772 -7246
rect 828 -7302 840 -7246
rect 0 -7324 840 -7302
rect 5562 -7464 5638 -7456
rect 0 -7466 5640 -7464
rect 0 -7522 5572 -7466
rect 5628 -7522 5640 -7466
rect 0 -7524 5640 -7522
rect 5562 -7532 5638 -7524
rect 5882 -7644 5958 -7636
rect 0 -7646 5960 -7644
rect 0 -7702 5892 -7646
rect 5948 -7702 5960 -7646
rect 0 -7704 5960 -7702
rect 5882 -7712 5958 -7704
rect 2682 -7824 2758 -7816
rect 0 -7826 2760 -7824
rect 0 -7882 2692 -7826
rect 2748 -7882 2760 -7826
rect 0 -7884 2760 -7882
rect 2682 -7892 2758 -7884
rect 7022 -11886 7098 -11878
rect 7022 -11888 7360 -11886
rect 7022 -11944 7032 -11888
rect 7088 -11944 7360 -11888
rect 7022 -11946 7360 -11944
rect 7022 -11954 7098 -11946
rect 7060 -12058 7360 -12046
rect 7022 -12068 7360 -12058
rect 7022 -12124 7032 -12068
rect 7088 -12124 7360 -12068
rect 7022 -12134 7360 -12124
rect 7060 -12146 7360 -12134
rect 7022 -12246 7098 -12238
rect 7022 -12248 7360 -12246
rect 7022 -12304 7032 -12248
rect 7088 -12304 7360 -12248
rect 7022 -12306 7360 -12304
rect 7022 -12314 7098 -12306
rect 7022 -12426 7098 -12418
rect 7022 -12428 7360 -12426
rect 7022 -12484 7032 -12428
rect 7088 -12484 7360 -12428
rect 7022 -12486 7360 -12484
rect 7022 -12494 7098 -12486
rect 7060 -12638 7360 -12626
rect 7022 -12648 7360 -12638
rect 7022 -12704 7032 -12648
rect 7088 -12704 7360 -12648
rect 7022 -12714 7360 -12704
rect 7060 -12726 7360 -12714
rect 7022 -13046 7098 -13038
rect 7022 -13048 7360 -13046
rect 7022 -13104 7032 -13048
rect 7088 -13104 7360 -13048
rect 7022 -13106 7360 -13104
rect 7022 -13114 7098 -13106
rect 7060 -13218 7360 -13206
rect 7022 -13228 7360 -13218
rect 7022 -13284 7032 -13228
rect 7088 -13284 7360 -13228
rect 0 -13313 840 -13291
rect 7022 -13294 7360 -13284
rect 7060 -13306 7360 -13294
rect 0 -13369 772 -13313
rect 828 -13369 840 -13313
rect 0 -13391 840 -13369
rect 2682 -13491 2758 -13483
rect 0 -13493 2760 -13491
rect 0 -13549 2692 -13493
rect 2748 -13549 2760 -13493
rect 0 -13551 2760 -13549
rect 2682 -13559 2758 -13551
rect 5242 -13671 5318 -13663
rect 0 -13673 5320 -13671
rect 0 -13729 5252 -13673
rect 5308 -13729 5320 -13673
rect 0 -13731 5320 -13729
rect 5242 -13739 5318 -13731
rect 2362 -13851 2438 -13843
rect 0 -13853 2440 -13851
rect 0 -13909 2372 -13853
rect 2428 -13909 2440 -13853
rect 0 -13911 2440 -13909
rect 2362 -13919 2438 -13911
rect 2042 -14031 2118 -14023
rect 0 -14033 2120 -14031
rect 0 -14089 2052 -14033
rect 2108 -14089 2120 -14033
rect 0 -14091 2120 -14089
rect 2042 -14099 2118 -14091
rect 0 -14253 840 -14231
rect 0 -14309 772 -14253
rect 828 -14309 840 -14253
rect 0 -14331 840 -14309
rect 5882 -14471 5958 -14463
rect 0 -14473 5960 -14471
rect 0 -14529 5892 -14473
rect 5948 -14529 5960 -14473
rect 0 -14531 5960 -14529
rect 5882 -14539 5958 -14531
rect 5562 -14651 5638 -14643
rect 0 -14653 5640 -14651
rect 0 -14709 5572 -14653
rect 5628 -14709 5640 -14653
rect 0 -14711 5640 -14709
rect 5562 -14719 5638 -14711
rect 2682 -14831 2758 -14823
rect 0 -14833 2760 -14831
rect 0 -14889 2692 -14833
rect 2748 -14889 2760 -14833
rect 0 -14891 2760 -14889
rect 2682 -14899 2758 -14891
rect 7022 -18194 7098 -18186
rect 7022 -18196 7360 -18194
rect 7022 -18252 7032 -18196
rect 7088 -18252 7360 -18196
rect 7022 -18254 7360 -18252
rect 7022 -18262 7098 -18254
rect 7060 -18366 7360 -18354
rect 7022 -18376 7360 -18366
rect 7022 -18432 7032 -18376
rect 7088 -18432 7360 -18376
rect 7022 -18442 7360 -18432
rect 7060 -18454 7360 -18442
rect 7022 -18554 7098 -18546
rect 7022 -18556 7360 -18554
rect 7022 -18612 7032 -18556
rect 7088 -18612 7360 -18556
rect 7022 -18614 7360 -18612
rect 7022 -18622 7098 -18614
rect 7022 -18734 7098 -18726
rect 7022 -18736 7360 -18734
rect 7022 -18792 7032 -18736
rect 7088 -18792 7360 -18736
rect 7022 -18794 7360 -18792
rect 7022 -18802 7098 -18794
rect 7060 -18946 7360 -18934
rect 7022 -18956 7360 -18946
rect 7022 -19012 7032 -18956
rect 7088 -19012 7360 -18956
rect 7022 -19022 7360 -19012
rect 7060 -19034 7360 -19022
rect 7022 -19354 7098 -19346
rect 7022 -19356 7360 -19354
rect 7022 -19412 7032 -19356
rect 7088 -19412 7360 -19356
rect 7022 -19414 7360 -19412
rect 7022 -19422 7098 -19414
rect 7060 -19526 7360 -19514
rect 7022 -19536 7360 -19526
rect 7022 -19592 7032 -19536
rect 7088 -19592 7360 -19536
rect 7022 -19602 7360 -19592
rect 7060 -19614 7360 -19602
rect 0 -20320 840 -20298
rect 0 -20376 772 -20320
rect 828 -20376 840 -20320
rect 0 -20398 840 -20376
rect 5242 -20498 5318 -20490
rect 0 -20500 5320 -20498
rect 0 -20556 5252 -20500
rect 5308 -20556 5320 -20500
rect 0 -20558 5320 -20556
rect 5242 -20566 5318 -20558
rect 2042 -20678 2118 -20670
rect 0 -20680 2120 -20678
rect 0 -20736 2052 -20680
rect 2108 -20736 2120 -20680
rect 0 -20738 2120 -20736
rect 2042 -20746 2118 -20738
rect 2362 -20858 2438 -20850
rect 0 -20860 2440 -20858
rect 0 -20916 2372 -20860
rect 2428 -20916 2440 -20860
rect 0 -20918 2440 -20916
rect 2362 -20926 2438 -20918
rect 0 -21080 840 -21058
rect 0 -21136 772 -21080
rect 828 -21136 840 -21080
rect 0 -21158 840 -21136
rect 0 -22040 840 -22018
rect 0 -22096 772 -22040
rect 828 -22096 840 -22040
rect 0 -22118 840 -22096
rect 0 -22260 6600 -22238
rect 0 -22316 6532 -22260
rect 6588 -22316 6600 -22260
rect 0 -22338 6600 -22316
rect 0 -22831 840 -22809
rect 0 -22887 772 -22831
rect 828 -22887 840 -22831
rect 0 -22909 840 -22887
rect 4922 -23009 4998 -23001
rect 0 -23011 5000 -23009
rect 0 -23067 4932 -23011
rect 4988 -23067 5000 -23011
rect 0 -23069 5000 -23067
rect 4922 -23077 4998 -23069
rect 0 -23231 840 -23209
rect 0 -23287 772 -23231
rect 828 -23287 840 -23231
rect 0 -23309 840 -23287
rect 0 -24071 6600 -24049
rect 0 -24127 6532 -24071
rect 6588 -24127 6600 -24071
rect 0 -24149 6600 -24127
rect 4922 -24289 4998 -24281
rect 0 -24291 5000 -24289
rect 0 -24347 4932 -24291
rect 4988 -24347 5000 -24291
rect 0 -24349 5000 -24347
rect 4922 -24357 4998 -24349
rect 2042 -24469 2118 -24461
rect 0 -24471 2120 -24469
rect 0 -24527 2052 -24471
rect 2108 -24527 2120 -24471
rect 0 -24529 2120 -24527
rect 7022 -24502 7098 -24494
rect 7022 -24504 7360 -24502
rect 2042 -24537 2118 -24529
rect 7022 -24560 7032 -24504
rect 7088 -24560 7360 -24504
rect 7022 -24562 7360 -24560
rect 7022 -24570 7098 -24562
rect 7022 -24682 7098 -24674
rect 7022 -24684 7360 -24682
rect 7022 -24740 7032 -24684
rect 7088 -24740 7360 -24684
rect 7022 -24742 7360 -24740
rect 7022 -24750 7098 -24742
rect 7060 -24854 7360 -24842
rect 7022 -24864 7360 -24854
rect 7022 -24920 7032 -24864
rect 7088 -24920 7360 -24864
rect 7022 -24930 7360 -24920
rect 7060 -24942 7360 -24930
rect 7022 -25042 7098 -25034
rect 7022 -25044 7360 -25042
rect 7022 -25100 7032 -25044
rect 7088 -25100 7360 -25044
rect 7022 -25102 7360 -25100
rect 7022 -25110 7098 -25102
rect 7060 -25254 7360 -25242
rect 7022 -25264 7360 -25254
rect 7022 -25320 7032 -25264
rect 7088 -25320 7360 -25264
rect 7022 -25330 7360 -25320
rect 7060 -25342 7360 -25330
rect 7060 -25974 7360 -25962
rect 7022 -25984 7360 -25974
rect 7022 -26040 7032 -25984
rect 7088 -26040 7360 -25984
rect 7022 -26050 7360 -26040
rect 7060 -26062 7360 -26050
rect 7060 -27590 7360 -27578
rect 7022 -27600 7360 -27590
rect 7022 -27656 7032 -27600
rect 7088 -27656 7360 -27600
rect 7022 -27666 7360 -27656
rect 7060 -27678 7360 -27666
rect 7022 -28400 7098 -28392
rect 7022 -28402 7360 -28400
rect 7022 -28458 7032 -28402
rect 7088 -28458 7360 -28402
rect 7022 -28460 7360 -28458
rect 7022 -28468 7098 -28460
rect 7060 -28878 7360 -28866
rect 7022 -28888 7360 -28878
rect 0 -28949 6600 -28927
rect 0 -29005 6532 -28949
rect 6588 -29005 6600 -28949
rect 7022 -28944 7032 -28888
rect 7088 -28944 7360 -28888
rect 7022 -28954 7360 -28944
rect 7060 -28966 7360 -28954
rect 0 -29027 6600 -29005
rect 4922 -29127 4998 -29119
rect 0 -29129 5000 -29127
rect 0 -29185 4932 -29129
rect 4988 -29185 5000 -29129
rect 0 -29187 5000 -29185
rect 4922 -29195 4998 -29187
rect 2362 -29307 2438 -29299
rect 0 -29309 2440 -29307
rect 0 -29365 2372 -29309
rect 2428 -29365 2440 -29309
rect 0 -29367 2440 -29365
rect 2362 -29375 2438 -29367
rect 7022 -29368 7098 -29360
rect 7022 -29370 7360 -29368
rect 7022 -29426 7032 -29370
rect 7088 -29426 7360 -29370
rect 7022 -29428 7360 -29426
rect 7022 -29436 7098 -29428
rect 0 -29489 840 -29467
rect 0 -29545 772 -29489
rect 828 -29545 840 -29489
rect 0 -29567 840 -29545
rect 7022 -29528 7098 -29520
rect 7022 -29530 7360 -29528
rect 7022 -29586 7032 -29530
rect 7088 -29586 7360 -29530
rect 7022 -29588 7360 -29586
rect 7022 -29596 7098 -29588
rect 0 -29709 6600 -29687
rect 0 -29765 6532 -29709
rect 6588 -29765 6600 -29709
rect 7022 -29688 7098 -29680
rect 7022 -29690 7360 -29688
rect 7022 -29746 7032 -29690
rect 7088 -29746 7360 -29690
rect 7022 -29748 7360 -29746
rect 7022 -29756 7098 -29748
rect 0 -29787 6600 -29765
rect 7060 -30166 7360 -30154
rect 7022 -30176 7360 -30166
rect 7022 -30232 7032 -30176
rect 7088 -30232 7360 -30176
rect 7022 -30242 7360 -30232
rect 7060 -30254 7360 -30242
rect 0 -30429 6600 -30407
rect 0 -30485 6532 -30429
rect 6588 -30485 6600 -30429
rect 0 -30507 6600 -30485
rect 2042 -30647 2118 -30639
rect 0 -30649 2120 -30647
rect 0 -30705 2052 -30649
rect 2108 -30705 2120 -30649
rect 0 -30707 2120 -30705
rect 2042 -30715 2118 -30707
rect 7022 -30976 7098 -30968
rect 7022 -30978 7360 -30976
rect 7022 -31034 7032 -30978
rect 7088 -31034 7360 -30978
rect 7022 -31036 7360 -31034
rect 7022 -31044 7098 -31036
rect 7060 -31454 7360 -31442
rect 7022 -31464 7360 -31454
rect 7022 -31520 7032 -31464
rect 7088 -31520 7360 -31464
rect 7022 -31530 7360 -31520
rect 7060 -31542 7360 -31530
rect 2362 -32905 2438 -32897
rect 0 -32907 2440 -32905
rect 0 -32963 2372 -32907
rect 2428 -32963 2440 -32907
rect 0 -32965 2440 -32963
rect 2362 -32973 2438 -32965
rect 7060 -33066 7360 -33054
rect 7022 -33076 7360 -33066
rect 7022 -33132 7032 -33076
rect 7088 -33132 7360 -33076
rect 7022 -33142 7360 -33132
rect 7060 -33154 7360 -33142
rect 2042 -33265 2118 -33257
rect 0 -33267 2120 -33265
rect 0 -33323 2052 -33267
rect 2108 -33323 2120 -33267
rect 0 -33325 2120 -33323
rect 2042 -33333 2118 -33325
rect 0 -33447 6600 -33425
rect 0 -33503 6532 -33447
rect 6588 -33503 6600 -33447
rect 0 -33525 6600 -33503
rect 0 -33667 6600 -33645
rect 0 -33723 6532 -33667
rect 6588 -33723 6600 -33667
rect 0 -33745 6600 -33723
rect 2362 -33885 2438 -33877
rect 0 -33887 2440 -33885
rect 0 -33943 2372 -33887
rect 2428 -33943 2440 -33887
rect 0 -33945 2440 -33943
rect 2362 -33953 2438 -33945
rect 7022 -34134 7098 -34126
rect 7022 -34136 7360 -34134
rect 7022 -34192 7032 -34136
rect 7088 -34192 7360 -34136
rect 7022 -34194 7360 -34192
rect 7022 -34202 7098 -34194
rect 1722 -35963 1798 -35955
rect 0 -35965 1800 -35963
rect 0 -36021 1732 -35965
rect 1788 -36021 1800 -35965
rect 0 -36023 1800 -36021
rect 1722 -36031 1798 -36023
rect 2682 -36143 2758 -36135
rect 0 -36145 2760 -36143
rect 0 -36201 2692 -36145
rect 2748 -36201 2760 -36145
rect 0 -36203 2760 -36201
rect 2682 -36211 2758 -36203
rect 0 -36365 6600 -36343
rect 0 -36421 6532 -36365
rect 6588 -36421 6600 -36365
rect 0 -36443 6600 -36421
rect 2362 -36583 2438 -36575
rect 0 -36585 2440 -36583
rect 0 -36641 2372 -36585
rect 2428 -36641 2440 -36585
rect 0 -36643 2440 -36641
rect 2362 -36651 2438 -36643
rect 0 -38663 6600 -38641
rect 0 -38719 6532 -38663
rect 6588 -38719 6600 -38663
rect 0 -38741 6600 -38719
rect 1722 -38841 1798 -38833
rect 0 -38843 1800 -38841
rect 0 -38899 1732 -38843
rect 1788 -38899 1800 -38843
rect 0 -38901 1800 -38899
rect 1722 -38909 1798 -38901
rect 0 -39063 6600 -39041
rect 0 -39119 6532 -39063
rect 6588 -39119 6600 -39063
rect 0 -39141 6600 -39119
rect 7060 -51366 7360 -51354
rect 7022 -51376 7360 -51366
rect 7022 -51432 7032 -51376
rect 7088 -51432 7360 -51376
rect 7022 -51442 7360 -51432
rect 7060 -51454 7360 -51442
<< via2 >>
rect 7032 -88 7088 -32
rect 772 -208 828 -152
rect 2692 -428 2748 -372
rect 7032 -488 7088 -432
rect 7032 -668 7088 -612
rect 772 -2515 828 -2459
rect 5572 -2695 5628 -2639
rect 5892 -2875 5948 -2819
rect 1092 -3055 1148 -2999
rect 772 -3275 828 -3219
rect 2692 -3495 2748 -3439
rect 772 -5582 828 -5526
rect 7032 -5636 7088 -5580
rect 1092 -5762 1148 -5706
rect 7032 -5816 7088 -5760
rect 5892 -5942 5948 -5886
rect 7032 -5996 7088 -5940
rect 5572 -6122 5628 -6066
rect 7032 -6176 7088 -6120
rect 772 -6342 828 -6286
rect 7032 -6396 7088 -6340
rect 7032 -6796 7088 -6740
rect 7032 -6976 7088 -6920
rect 772 -7302 828 -7246
rect 5572 -7522 5628 -7466
rect 5892 -7702 5948 -7646
rect 2692 -7882 2748 -7826
rect 7032 -11944 7088 -11888
rect 7032 -12124 7088 -12068
rect 7032 -12304 7088 -12248
rect 7032 -12484 7088 -12428
rect 7032 -12704 7088 -12648
rect 7032 -13104 7088 -13048
rect 7032 -13284 7088 -13228
rect 772 -13369 828 -13313
rect 2692 -13549 2748 -13493
rect 5252 -13729 5308 -13673
rect 2372 -13909 2428 -13853
rect 2052 -14089 2108 -14033
rect 772 -14309 828 -14253
rect 5892 -14529 5948 -14473
rect 5572 -14709 5628 -14653
rect 2692 -14889 2748 -14833
rect 7032 -18252 7088 -18196
rect 7032 -18432 7088 -18376
rect 7032 -18612 7088 -18556
rect 7032 -18792 7088 -18736
rect 7032 -19012 7088 -18956
rect 7032 -19412 7088 -19356
rect 7032 -19592 7088 -19536
rect 772 -20376 828 -20320
rect 5252 -20556 5308 -20500
rect 2052 -20736 2108 -20680
rect 2372 -20916 2428 -20860
rect 772 -21136 828 -21080
rect 772 -22096 828 -22040
rect 6532 -22316 6588 -22260
rect 772 -22887 828 -22831
rect 4932 -23067 4988 -23011
rect 772 -23287 828 -23231
rect 6532 -24127 6588 -24071
rect 4932 -24347 4988 -24291
rect 2052 -24527 2108 -24471
rect 7032 -24560 7088 -24504
rect 7032 -24740 7088 -24684
rect 7032 -24920 7088 -24864
rect 7032 -25100 7088 -25044
rect 7032 -25320 7088 -25264
rect 7032 -26040 7088 -25984
rect 7032 -27656 7088 -27600
rect 7032 -28458 7088 -28402
rect 6532 -29005 6588 -28949
rect 7032 -28944 7088 -28888
rect 4932 -29185 4988 -29129
rect 2372 -29365 2428 -29309
rect 7032 -29426 7088 -29370
rect 772 -29545 828 -29489
rect 7032 -29586 7088 -29530
rect 6532 -29765 6588 -29709
rect 7032 -29746 7088 -29690
rect 7032 -30232 7088 -30176
rect 6532 -30485 6588 -30429
rect 2052 -30705 2108 -30649
rect 7032 -31034 7088 -30978
rect 7032 -31520 7088 -31464
rect 2372 -32963 2428 -32907
rect 7032 -33132 7088 -33076
rect 2052 -33323 2108 -33267
rect 6532 -33503 6588 -33447
rect 6532 -33723 6588 -33667
rect 2372 -33943 2428 -33887
rect 7032 -34192 7088 -34136
rect 1732 -36021 1788 -35965
rect 2692 -36201 2748 -36145
rect 6532 -36421 6588 -36365
rect 2372 -36641 2428 -36585
rect 6532 -38719 6588 -38663
rect 1732 -38899 1788 -38843
rect 6532 -39119 6588 -39063
rect 7032 -51432 7088 -51376
<< metal3 >>
rect 700 -152 900 20
rect 700 -208 772 -152
rect 828 -208 900 -152
rect 6460 -28 6660 140
rect 7020 -22 7100 -20
rect 6460 -92 6528 -28
rect 6592 -92 6660 -28
rect 700 -2459 900 -208
rect 700 -2515 772 -2459
rect 828 -2515 900 -2459
rect 700 -3219 900 -2515
rect 2660 -372 2780 -200
rect 2660 -428 2692 -372
rect 2748 -428 2780 -372
rect 700 -3275 772 -3219
rect 828 -3275 900 -3219
rect 700 -5526 900 -3275
rect 700 -5582 772 -5526
rect 828 -5582 900 -5526
rect 700 -6286 900 -5582
rect 700 -6342 772 -6286
rect 828 -6342 900 -6286
rect 700 -7246 900 -6342
rect 1060 -2999 1180 -2827
rect 1060 -3055 1092 -2999
rect 1148 -3055 1180 -2999
rect 1060 -5706 1180 -3055
rect 1060 -5762 1092 -5706
rect 1148 -5762 1180 -5706
rect 1060 -6116 1180 -5762
rect 1060 -6180 1088 -6116
rect 1152 -6180 1180 -6116
rect 1060 -6348 1180 -6180
rect 2660 -3439 2780 -428
rect 6460 -428 6660 -92
rect 6990 -28 7130 -22
rect 6990 -92 7028 -28
rect 7092 -92 7130 -28
rect 6990 -98 7130 -92
rect 7020 -100 7100 -98
rect 7020 -422 7100 -420
rect 2660 -3495 2692 -3439
rect 2748 -3495 2780 -3439
rect 700 -7302 772 -7246
rect 828 -7302 900 -7246
rect 700 -13313 900 -7302
rect 700 -13369 772 -13313
rect 828 -13369 900 -13313
rect 700 -14253 900 -13369
rect 2660 -7826 2780 -3495
rect 3620 -608 3740 -440
rect 3620 -672 3648 -608
rect 3712 -672 3740 -608
rect 2660 -7882 2692 -7826
rect 2748 -7882 2780 -7826
rect 2660 -13493 2780 -7882
rect 3300 -6736 3420 -6568
rect 3300 -6800 3328 -6736
rect 3392 -6800 3420 -6736
rect 2660 -13549 2692 -13493
rect 2748 -13549 2780 -13493
rect 2340 -13853 2460 -13681
rect 700 -14309 772 -14253
rect 828 -14309 900 -14253
rect 700 -20320 900 -14309
rect 700 -20376 772 -20320
rect 828 -20376 900 -20320
rect 700 -21080 900 -20376
rect 700 -21136 772 -21080
rect 828 -21136 900 -21080
rect 700 -22040 900 -21136
rect 700 -22096 772 -22040
rect 828 -22096 900 -22040
rect 700 -22831 900 -22096
rect 700 -22887 772 -22831
rect 828 -22887 900 -22831
rect 700 -23231 900 -22887
rect 700 -23287 772 -23231
rect 828 -23287 900 -23231
rect 700 -29489 900 -23287
rect 2020 -14033 2140 -13861
rect 2020 -14089 2052 -14033
rect 2108 -14089 2140 -14033
rect 2020 -20680 2140 -14089
rect 2020 -20736 2052 -20680
rect 2108 -20736 2140 -20680
rect 700 -29545 772 -29489
rect 828 -29545 900 -29489
rect 700 -29717 900 -29545
rect 1380 -24500 1500 -24332
rect 1380 -24564 1408 -24500
rect 1472 -24564 1500 -24500
rect 1380 -29366 1500 -24564
rect 1380 -29430 1408 -29366
rect 1472 -29430 1500 -29366
rect 1380 -29598 1500 -29430
rect 2020 -24471 2140 -20736
rect 2020 -24527 2052 -24471
rect 2108 -24527 2140 -24471
rect 2020 -30649 2140 -24527
rect 2020 -30705 2052 -30649
rect 2108 -30705 2140 -30649
rect 2020 -33267 2140 -30705
rect 2020 -33323 2052 -33267
rect 2108 -33323 2140 -33267
rect 2020 -33495 2140 -33323
rect 2340 -13909 2372 -13853
rect 2428 -13909 2460 -13853
rect 2340 -20860 2460 -13909
rect 2340 -20916 2372 -20860
rect 2428 -20916 2460 -20860
rect 2340 -29309 2460 -20916
rect 2340 -29365 2372 -29309
rect 2428 -29365 2460 -29309
rect 2340 -32907 2460 -29365
rect 2340 -32963 2372 -32907
rect 2428 -32963 2460 -32907
rect 2340 -33887 2460 -32963
rect 2340 -33943 2372 -33887
rect 2428 -33943 2460 -33887
rect 2340 -34132 2460 -33943
rect 2340 -34196 2368 -34132
rect 2432 -34196 2460 -34132
rect 1700 -35965 1820 -35793
rect 1700 -36021 1732 -35965
rect 1788 -36021 1820 -35965
rect 1700 -38843 1820 -36021
rect 2340 -36585 2460 -34196
rect 2660 -14833 2780 -13549
rect 2660 -14889 2692 -14833
rect 2748 -14889 2780 -14833
rect 2660 -36145 2780 -14889
rect 2980 -13044 3100 -12876
rect 2980 -13108 3008 -13044
rect 3072 -13108 3100 -13044
rect 2980 -25040 3100 -13108
rect 3300 -18732 3420 -6800
rect 3620 -11884 3740 -672
rect 6460 -492 6528 -428
rect 6592 -492 6660 -428
rect 5540 -2639 5660 -2467
rect 5540 -2695 5572 -2639
rect 5628 -2695 5660 -2639
rect 3620 -11948 3648 -11884
rect 3712 -11948 3740 -11884
rect 3620 -12116 3740 -11948
rect 4260 -5936 4380 -5768
rect 4260 -6000 4288 -5936
rect 4352 -6000 4380 -5936
rect 3300 -18796 3328 -18732
rect 3392 -18796 3420 -18732
rect 3940 -12244 4060 -12076
rect 3940 -12308 3968 -12244
rect 4032 -12308 4060 -12244
rect 3940 -18552 4060 -12308
rect 4260 -12424 4380 -6000
rect 4260 -12488 4288 -12424
rect 4352 -12488 4380 -12424
rect 4260 -12656 4380 -12488
rect 5540 -6066 5660 -2695
rect 5540 -6122 5572 -6066
rect 5628 -6122 5660 -6066
rect 5540 -7466 5660 -6122
rect 5540 -7522 5572 -7466
rect 5628 -7522 5660 -7466
rect 5220 -13673 5340 -13501
rect 5220 -13729 5252 -13673
rect 5308 -13729 5340 -13673
rect 3940 -18616 3968 -18552
rect 4032 -18616 4060 -18552
rect 3940 -18784 4060 -18616
rect 4580 -18192 4700 -18024
rect 4580 -18256 4608 -18192
rect 4672 -18256 4700 -18192
rect 3300 -18964 3420 -18796
rect 4580 -24680 4700 -18256
rect 5220 -20500 5340 -13729
rect 5220 -20556 5252 -20500
rect 5308 -20556 5340 -20500
rect 5220 -20728 5340 -20556
rect 5540 -14653 5660 -7522
rect 5540 -14709 5572 -14653
rect 5628 -14709 5660 -14653
rect 5860 -2819 5980 -2647
rect 5860 -2875 5892 -2819
rect 5948 -2875 5980 -2819
rect 5860 -5756 5980 -2875
rect 5860 -5820 5888 -5756
rect 5952 -5820 5980 -5756
rect 5860 -5886 5980 -5820
rect 5860 -5942 5892 -5886
rect 5948 -5942 5980 -5886
rect 5860 -7646 5980 -5942
rect 5860 -7702 5892 -7646
rect 5948 -7702 5980 -7646
rect 5860 -14473 5980 -7702
rect 5860 -14529 5892 -14473
rect 5948 -14529 5980 -14473
rect 5860 -14701 5980 -14529
rect 6460 -5576 6660 -492
rect 6990 -428 7130 -422
rect 6990 -492 7028 -428
rect 7092 -492 7130 -428
rect 6990 -498 7130 -492
rect 7020 -500 7100 -498
rect 7020 -602 7100 -600
rect 6990 -608 7130 -602
rect 6990 -672 7028 -608
rect 7092 -672 7130 -608
rect 6990 -678 7130 -672
rect 7020 -680 7100 -678
rect 7020 -5570 7100 -5568
rect 6460 -5640 6528 -5576
rect 6592 -5640 6660 -5576
rect 6460 -6336 6660 -5640
rect 6990 -5576 7130 -5570
rect 6990 -5640 7028 -5576
rect 7092 -5640 7130 -5576
rect 6990 -5646 7130 -5640
rect 7020 -5648 7100 -5646
rect 7020 -5750 7100 -5748
rect 6990 -5756 7130 -5750
rect 6990 -5820 7028 -5756
rect 7092 -5820 7130 -5756
rect 6990 -5826 7130 -5820
rect 7020 -5828 7100 -5826
rect 7020 -5930 7100 -5928
rect 6990 -5936 7130 -5930
rect 6990 -6000 7028 -5936
rect 7092 -6000 7130 -5936
rect 6990 -6006 7130 -6000
rect 7020 -6008 7100 -6006
rect 7020 -6110 7100 -6108
rect 6990 -6116 7130 -6110
rect 6990 -6180 7028 -6116
rect 7092 -6180 7130 -6116
rect 6990 -6186 7130 -6180
rect 7020 -6188 7100 -6186
rect 7020 -6330 7100 -6328
rect 6460 -6400 6528 -6336
rect 6592 -6400 6660 -6336
rect 6460 -6916 6660 -6400
rect 6990 -6336 7130 -6330
rect 6990 -6400 7028 -6336
rect 7092 -6400 7130 -6336
rect 6990 -6406 7130 -6400
rect 7020 -6408 7100 -6406
rect 7020 -6730 7100 -6728
rect 6990 -6736 7130 -6730
rect 6990 -6800 7028 -6736
rect 7092 -6800 7130 -6736
rect 6990 -6806 7130 -6800
rect 7020 -6808 7100 -6806
rect 7020 -6910 7100 -6908
rect 6460 -6980 6528 -6916
rect 6592 -6980 6660 -6916
rect 6460 -12064 6660 -6980
rect 6990 -6916 7130 -6910
rect 6990 -6980 7028 -6916
rect 7092 -6980 7130 -6916
rect 6990 -6986 7130 -6980
rect 7020 -6988 7100 -6986
rect 7020 -11878 7100 -11876
rect 6990 -11884 7130 -11878
rect 6990 -11948 7028 -11884
rect 7092 -11948 7130 -11884
rect 6990 -11954 7130 -11948
rect 7020 -11956 7100 -11954
rect 7020 -12058 7100 -12056
rect 6460 -12128 6528 -12064
rect 6592 -12128 6660 -12064
rect 6460 -12644 6660 -12128
rect 6990 -12064 7130 -12058
rect 6990 -12128 7028 -12064
rect 7092 -12128 7130 -12064
rect 6990 -12134 7130 -12128
rect 7020 -12136 7100 -12134
rect 7020 -12238 7100 -12236
rect 6990 -12244 7130 -12238
rect 6990 -12308 7028 -12244
rect 7092 -12308 7130 -12244
rect 6990 -12314 7130 -12308
rect 7020 -12316 7100 -12314
rect 7020 -12418 7100 -12416
rect 6990 -12424 7130 -12418
rect 6990 -12488 7028 -12424
rect 7092 -12488 7130 -12424
rect 6990 -12494 7130 -12488
rect 7020 -12496 7100 -12494
rect 7020 -12638 7100 -12636
rect 6460 -12708 6528 -12644
rect 6592 -12708 6660 -12644
rect 6460 -13224 6660 -12708
rect 6990 -12644 7130 -12638
rect 6990 -12708 7028 -12644
rect 7092 -12708 7130 -12644
rect 6990 -12714 7130 -12708
rect 7020 -12716 7100 -12714
rect 7020 -13038 7100 -13036
rect 6990 -13044 7130 -13038
rect 6990 -13108 7028 -13044
rect 7092 -13108 7130 -13044
rect 6990 -13114 7130 -13108
rect 7020 -13116 7100 -13114
rect 7020 -13218 7100 -13216
rect 6460 -13288 6528 -13224
rect 6592 -13288 6660 -13224
rect 4580 -24744 4608 -24680
rect 4672 -24744 4700 -24680
rect 4580 -24912 4700 -24744
rect 4900 -23011 5020 -22839
rect 4900 -23067 4932 -23011
rect 4988 -23067 5020 -23011
rect 4900 -24291 5020 -23067
rect 4900 -24347 4932 -24291
rect 4988 -24347 5020 -24291
rect 2980 -25104 3008 -25040
rect 3072 -25104 3100 -25040
rect 2980 -25272 3100 -25104
rect 4900 -29129 5020 -24347
rect 4900 -29185 4932 -29129
rect 4988 -29185 5020 -29129
rect 4900 -29357 5020 -29185
rect 5540 -29686 5660 -14709
rect 6460 -18372 6660 -13288
rect 6990 -13224 7130 -13218
rect 6990 -13288 7028 -13224
rect 7092 -13288 7130 -13224
rect 6990 -13294 7130 -13288
rect 7020 -13296 7100 -13294
rect 7020 -18186 7100 -18184
rect 6990 -18192 7130 -18186
rect 6990 -18256 7028 -18192
rect 7092 -18256 7130 -18192
rect 6990 -18262 7130 -18256
rect 7020 -18264 7100 -18262
rect 7020 -18366 7100 -18364
rect 6460 -18436 6528 -18372
rect 6592 -18436 6660 -18372
rect 6460 -18952 6660 -18436
rect 6990 -18372 7130 -18366
rect 6990 -18436 7028 -18372
rect 7092 -18436 7130 -18372
rect 6990 -18442 7130 -18436
rect 7020 -18444 7100 -18442
rect 7020 -18546 7100 -18544
rect 6990 -18552 7130 -18546
rect 6990 -18616 7028 -18552
rect 7092 -18616 7130 -18552
rect 6990 -18622 7130 -18616
rect 7020 -18624 7100 -18622
rect 7020 -18726 7100 -18724
rect 6990 -18732 7130 -18726
rect 6990 -18796 7028 -18732
rect 7092 -18796 7130 -18732
rect 6990 -18802 7130 -18796
rect 7020 -18804 7100 -18802
rect 7020 -18946 7100 -18944
rect 6460 -19016 6528 -18952
rect 6592 -19016 6660 -18952
rect 5540 -29750 5568 -29686
rect 5632 -29750 5660 -29686
rect 5540 -29918 5660 -29750
rect 6180 -19352 6300 -19184
rect 6180 -19416 6208 -19352
rect 6272 -19416 6300 -19352
rect 6180 -28398 6300 -19416
rect 6180 -28462 6208 -28398
rect 6272 -28462 6300 -28398
rect 6180 -29526 6300 -28462
rect 6180 -29590 6208 -29526
rect 6272 -29590 6300 -29526
rect 6180 -30974 6300 -29590
rect 6180 -31038 6208 -30974
rect 6272 -31038 6300 -30974
rect 6180 -31206 6300 -31038
rect 6460 -19532 6660 -19016
rect 6990 -18952 7130 -18946
rect 6990 -19016 7028 -18952
rect 7092 -19016 7130 -18952
rect 6990 -19022 7130 -19016
rect 7020 -19024 7100 -19022
rect 7020 -19346 7100 -19344
rect 6990 -19352 7130 -19346
rect 6990 -19416 7028 -19352
rect 7092 -19416 7130 -19352
rect 6990 -19422 7130 -19416
rect 7020 -19424 7100 -19422
rect 7020 -19526 7100 -19524
rect 6460 -19596 6528 -19532
rect 6592 -19596 6660 -19532
rect 6460 -22260 6660 -19596
rect 6990 -19532 7130 -19526
rect 6990 -19596 7028 -19532
rect 7092 -19596 7130 -19532
rect 6990 -19602 7130 -19596
rect 7020 -19604 7100 -19602
rect 6460 -22316 6532 -22260
rect 6588 -22316 6660 -22260
rect 6460 -24071 6660 -22316
rect 6460 -24127 6532 -24071
rect 6588 -24127 6660 -24071
rect 6460 -24860 6660 -24127
rect 7020 -24494 7100 -24492
rect 6990 -24500 7130 -24494
rect 6990 -24564 7028 -24500
rect 7092 -24564 7130 -24500
rect 6990 -24570 7130 -24564
rect 7020 -24572 7100 -24570
rect 7020 -24674 7100 -24672
rect 6990 -24680 7130 -24674
rect 6990 -24744 7028 -24680
rect 7092 -24744 7130 -24680
rect 6990 -24750 7130 -24744
rect 7020 -24752 7100 -24750
rect 7020 -24854 7100 -24852
rect 6460 -24924 6528 -24860
rect 6592 -24924 6660 -24860
rect 6460 -25260 6660 -24924
rect 6990 -24860 7130 -24854
rect 6990 -24924 7028 -24860
rect 7092 -24924 7130 -24860
rect 6990 -24930 7130 -24924
rect 7020 -24932 7100 -24930
rect 7020 -25034 7100 -25032
rect 6990 -25040 7130 -25034
rect 6990 -25104 7028 -25040
rect 7092 -25104 7130 -25040
rect 6990 -25110 7130 -25104
rect 7020 -25112 7100 -25110
rect 7020 -25254 7100 -25252
rect 6460 -25324 6528 -25260
rect 6592 -25324 6660 -25260
rect 6460 -25980 6660 -25324
rect 6990 -25260 7130 -25254
rect 6990 -25324 7028 -25260
rect 7092 -25324 7130 -25260
rect 6990 -25330 7130 -25324
rect 7020 -25332 7100 -25330
rect 7020 -25974 7100 -25972
rect 6460 -26044 6528 -25980
rect 6592 -26044 6660 -25980
rect 6460 -27596 6660 -26044
rect 6990 -25980 7130 -25974
rect 6990 -26044 7028 -25980
rect 7092 -26044 7130 -25980
rect 6990 -26050 7130 -26044
rect 7020 -26052 7100 -26050
rect 7020 -27590 7100 -27588
rect 6460 -27660 6528 -27596
rect 6592 -27660 6660 -27596
rect 6460 -28884 6660 -27660
rect 6990 -27596 7130 -27590
rect 6990 -27660 7028 -27596
rect 7092 -27660 7130 -27596
rect 6990 -27666 7130 -27660
rect 7020 -27668 7100 -27666
rect 7020 -28392 7100 -28390
rect 6990 -28398 7130 -28392
rect 6990 -28462 7028 -28398
rect 7092 -28462 7130 -28398
rect 6990 -28468 7130 -28462
rect 7020 -28470 7100 -28468
rect 7020 -28878 7100 -28876
rect 6460 -28948 6528 -28884
rect 6592 -28948 6660 -28884
rect 6460 -28949 6660 -28948
rect 6460 -29005 6532 -28949
rect 6588 -29005 6660 -28949
rect 6990 -28884 7130 -28878
rect 6990 -28948 7028 -28884
rect 7092 -28948 7130 -28884
rect 6990 -28954 7130 -28948
rect 7020 -28956 7100 -28954
rect 6460 -29709 6660 -29005
rect 7020 -29360 7100 -29358
rect 6990 -29366 7130 -29360
rect 6990 -29430 7028 -29366
rect 7092 -29430 7130 -29366
rect 6990 -29436 7130 -29430
rect 7020 -29438 7100 -29436
rect 7020 -29520 7100 -29518
rect 6990 -29526 7130 -29520
rect 6990 -29590 7028 -29526
rect 7092 -29590 7130 -29526
rect 6990 -29596 7130 -29590
rect 7020 -29598 7100 -29596
rect 7020 -29680 7100 -29678
rect 6460 -29765 6532 -29709
rect 6588 -29765 6660 -29709
rect 6990 -29686 7130 -29680
rect 6990 -29750 7028 -29686
rect 7092 -29750 7130 -29686
rect 6990 -29756 7130 -29750
rect 7020 -29758 7100 -29756
rect 6460 -30172 6660 -29765
rect 7020 -30166 7100 -30164
rect 6460 -30236 6528 -30172
rect 6592 -30236 6660 -30172
rect 6460 -30429 6660 -30236
rect 6990 -30172 7130 -30166
rect 6990 -30236 7028 -30172
rect 7092 -30236 7130 -30172
rect 6990 -30242 7130 -30236
rect 7020 -30244 7100 -30242
rect 6460 -30485 6532 -30429
rect 6588 -30485 6660 -30429
rect 2660 -36201 2692 -36145
rect 2748 -36201 2780 -36145
rect 2660 -36373 2780 -36201
rect 6460 -31460 6660 -30485
rect 7020 -30968 7100 -30966
rect 6990 -30974 7130 -30968
rect 6990 -31038 7028 -30974
rect 7092 -31038 7130 -30974
rect 6990 -31044 7130 -31038
rect 7020 -31046 7100 -31044
rect 7020 -31454 7100 -31452
rect 6460 -31524 6528 -31460
rect 6592 -31524 6660 -31460
rect 6460 -33072 6660 -31524
rect 6990 -31460 7130 -31454
rect 6990 -31524 7028 -31460
rect 7092 -31524 7130 -31460
rect 6990 -31530 7130 -31524
rect 7020 -31532 7100 -31530
rect 7020 -33066 7100 -33064
rect 6460 -33136 6528 -33072
rect 6592 -33136 6660 -33072
rect 6460 -33447 6660 -33136
rect 6990 -33072 7130 -33066
rect 6990 -33136 7028 -33072
rect 7092 -33136 7130 -33072
rect 6990 -33142 7130 -33136
rect 7020 -33144 7100 -33142
rect 6460 -33503 6532 -33447
rect 6588 -33503 6660 -33447
rect 6460 -33667 6660 -33503
rect 6460 -33723 6532 -33667
rect 6588 -33723 6660 -33667
rect 6460 -36365 6660 -33723
rect 7020 -34126 7100 -34124
rect 6990 -34132 7130 -34126
rect 6990 -34196 7028 -34132
rect 7092 -34196 7130 -34132
rect 6990 -34202 7130 -34196
rect 7020 -34204 7100 -34202
rect 2340 -36641 2372 -36585
rect 2428 -36641 2460 -36585
rect 2340 -36813 2460 -36641
rect 6460 -36421 6532 -36365
rect 6588 -36421 6660 -36365
rect 1700 -38899 1732 -38843
rect 1788 -38899 1820 -38843
rect 1700 -39071 1820 -38899
rect 6460 -38663 6660 -36421
rect 6460 -38719 6532 -38663
rect 6588 -38719 6660 -38663
rect 6460 -39063 6660 -38719
rect 6460 -39119 6532 -39063
rect 6588 -39119 6660 -39063
rect 6460 -51372 6660 -39119
rect 7020 -51366 7100 -51364
rect 6460 -51436 6528 -51372
rect 6592 -51436 6660 -51372
rect 6460 -51604 6660 -51436
rect 6990 -51372 7130 -51366
rect 6990 -51436 7028 -51372
rect 7092 -51436 7130 -51372
rect 6990 -51442 7130 -51436
rect 7020 -51444 7100 -51442
<< via3 >>
rect 6528 -92 6592 -28
rect 1088 -6180 1152 -6116
rect 7028 -32 7092 -28
rect 7028 -88 7032 -32
rect 7032 -88 7088 -32
rect 7088 -88 7092 -32
rect 7028 -92 7092 -88
rect 3648 -672 3712 -608
rect 3328 -6800 3392 -6736
rect 1408 -24564 1472 -24500
rect 1408 -29430 1472 -29366
rect 2368 -34196 2432 -34132
rect 3008 -13108 3072 -13044
rect 6528 -492 6592 -428
rect 3648 -11948 3712 -11884
rect 4288 -6000 4352 -5936
rect 3328 -18796 3392 -18732
rect 3968 -12308 4032 -12244
rect 4288 -12488 4352 -12424
rect 3968 -18616 4032 -18552
rect 4608 -18256 4672 -18192
rect 5888 -5820 5952 -5756
rect 7028 -432 7092 -428
rect 7028 -488 7032 -432
rect 7032 -488 7088 -432
rect 7088 -488 7092 -432
rect 7028 -492 7092 -488
rect 7028 -612 7092 -608
rect 7028 -668 7032 -612
rect 7032 -668 7088 -612
rect 7088 -668 7092 -612
rect 7028 -672 7092 -668
rect 6528 -5640 6592 -5576
rect 7028 -5580 7092 -5576
rect 7028 -5636 7032 -5580
rect 7032 -5636 7088 -5580
rect 7088 -5636 7092 -5580
rect 7028 -5640 7092 -5636
rect 7028 -5760 7092 -5756
rect 7028 -5816 7032 -5760
rect 7032 -5816 7088 -5760
rect 7088 -5816 7092 -5760
rect 7028 -5820 7092 -5816
rect 7028 -5940 7092 -5936
rect 7028 -5996 7032 -5940
rect 7032 -5996 7088 -5940
rect 7088 -5996 7092 -5940
rect 7028 -6000 7092 -5996
rect 7028 -6120 7092 -6116
rect 7028 -6176 7032 -6120
rect 7032 -6176 7088 -6120
rect 7088 -6176 7092 -6120
rect 7028 -6180 7092 -6176
rect 6528 -6400 6592 -6336
rect 7028 -6340 7092 -6336
rect 7028 -6396 7032 -6340
rect 7032 -6396 7088 -6340
rect 7088 -6396 7092 -6340
rect 7028 -6400 7092 -6396
rect 7028 -6740 7092 -6736
rect 7028 -6796 7032 -6740
rect 7032 -6796 7088 -6740
rect 7088 -6796 7092 -6740
rect 7028 -6800 7092 -6796
rect 6528 -6980 6592 -6916
rect 7028 -6920 7092 -6916
rect 7028 -6976 7032 -6920
rect 7032 -6976 7088 -6920
rect 7088 -6976 7092 -6920
rect 7028 -6980 7092 -6976
rect 7028 -11888 7092 -11884
rect 7028 -11944 7032 -11888
rect 7032 -11944 7088 -11888
rect 7088 -11944 7092 -11888
rect 7028 -11948 7092 -11944
rect 6528 -12128 6592 -12064
rect 7028 -12068 7092 -12064
rect 7028 -12124 7032 -12068
rect 7032 -12124 7088 -12068
rect 7088 -12124 7092 -12068
rect 7028 -12128 7092 -12124
rect 7028 -12248 7092 -12244
rect 7028 -12304 7032 -12248
rect 7032 -12304 7088 -12248
rect 7088 -12304 7092 -12248
rect 7028 -12308 7092 -12304
rect 7028 -12428 7092 -12424
rect 7028 -12484 7032 -12428
rect 7032 -12484 7088 -12428
rect 7088 -12484 7092 -12428
rect 7028 -12488 7092 -12484
rect 6528 -12708 6592 -12644
rect 7028 -12648 7092 -12644
rect 7028 -12704 7032 -12648
rect 7032 -12704 7088 -12648
rect 7088 -12704 7092 -12648
rect 7028 -12708 7092 -12704
rect 7028 -13048 7092 -13044
rect 7028 -13104 7032 -13048
rect 7032 -13104 7088 -13048
rect 7088 -13104 7092 -13048
rect 7028 -13108 7092 -13104
rect 6528 -13288 6592 -13224
rect 4608 -24744 4672 -24680
rect 3008 -25104 3072 -25040
rect 7028 -13228 7092 -13224
rect 7028 -13284 7032 -13228
rect 7032 -13284 7088 -13228
rect 7088 -13284 7092 -13228
rect 7028 -13288 7092 -13284
rect 7028 -18196 7092 -18192
rect 7028 -18252 7032 -18196
rect 7032 -18252 7088 -18196
rect 7088 -18252 7092 -18196
rect 7028 -18256 7092 -18252
rect 6528 -18436 6592 -18372
rect 7028 -18376 7092 -18372
rect 7028 -18432 7032 -18376
rect 7032 -18432 7088 -18376
rect 7088 -18432 7092 -18376
rect 7028 -18436 7092 -18432
rect 7028 -18556 7092 -18552
rect 7028 -18612 7032 -18556
rect 7032 -18612 7088 -18556
rect 7088 -18612 7092 -18556
rect 7028 -18616 7092 -18612
rect 7028 -18736 7092 -18732
rect 7028 -18792 7032 -18736
rect 7032 -18792 7088 -18736
rect 7088 -18792 7092 -18736
rect 7028 -18796 7092 -18792
rect 6528 -19016 6592 -18952
rect 5568 -29750 5632 -29686
rect 6208 -19416 6272 -19352
rect 6208 -28462 6272 -28398
rect 6208 -29590 6272 -29526
rect 6208 -31038 6272 -30974
rect 7028 -18956 7092 -18952
rect 7028 -19012 7032 -18956
rect 7032 -19012 7088 -18956
rect 7088 -19012 7092 -18956
rect 7028 -19016 7092 -19012
rect 7028 -19356 7092 -19352
rect 7028 -19412 7032 -19356
rect 7032 -19412 7088 -19356
rect 7088 -19412 7092 -19356
rect 7028 -19416 7092 -19412
rect 6528 -19596 6592 -19532
rect 7028 -19536 7092 -19532
rect 7028 -19592 7032 -19536
rect 7032 -19592 7088 -19536
rect 7088 -19592 7092 -19536
rect 7028 -19596 7092 -19592
rect 7028 -24504 7092 -24500
rect 7028 -24560 7032 -24504
rect 7032 -24560 7088 -24504
rect 7088 -24560 7092 -24504
rect 7028 -24564 7092 -24560
rect 7028 -24684 7092 -24680
rect 7028 -24740 7032 -24684
rect 7032 -24740 7088 -24684
rect 7088 -24740 7092 -24684
rect 7028 -24744 7092 -24740
rect 6528 -24924 6592 -24860
rect 7028 -24864 7092 -24860
rect 7028 -24920 7032 -24864
rect 7032 -24920 7088 -24864
rect 7088 -24920 7092 -24864
rect 7028 -24924 7092 -24920
rect 7028 -25044 7092 -25040
rect 7028 -25100 7032 -25044
rect 7032 -25100 7088 -25044
rect 7088 -25100 7092 -25044
rect 7028 -25104 7092 -25100
rect 6528 -25324 6592 -25260
rect 7028 -25264 7092 -25260
rect 7028 -25320 7032 -25264
rect 7032 -25320 7088 -25264
rect 7088 -25320 7092 -25264
rect 7028 -25324 7092 -25320
rect 6528 -26044 6592 -25980
rect 7028 -25984 7092 -25980
rect 7028 -26040 7032 -25984
rect 7032 -26040 7088 -25984
rect 7088 -26040 7092 -25984
rect 7028 -26044 7092 -26040
rect 6528 -27660 6592 -27596
rect 7028 -27600 7092 -27596
rect 7028 -27656 7032 -27600
rect 7032 -27656 7088 -27600
rect 7088 -27656 7092 -27600
rect 7028 -27660 7092 -27656
rect 7028 -28402 7092 -28398
rect 7028 -28458 7032 -28402
rect 7032 -28458 7088 -28402
rect 7088 -28458 7092 -28402
rect 7028 -28462 7092 -28458
rect 6528 -28948 6592 -28884
rect 7028 -28888 7092 -28884
rect 7028 -28944 7032 -28888
rect 7032 -28944 7088 -28888
rect 7088 -28944 7092 -28888
rect 7028 -28948 7092 -28944
rect 7028 -29370 7092 -29366
rect 7028 -29426 7032 -29370
rect 7032 -29426 7088 -29370
rect 7088 -29426 7092 -29370
rect 7028 -29430 7092 -29426
rect 7028 -29530 7092 -29526
rect 7028 -29586 7032 -29530
rect 7032 -29586 7088 -29530
rect 7088 -29586 7092 -29530
rect 7028 -29590 7092 -29586
rect 7028 -29690 7092 -29686
rect 7028 -29746 7032 -29690
rect 7032 -29746 7088 -29690
rect 7088 -29746 7092 -29690
rect 7028 -29750 7092 -29746
rect 6528 -30236 6592 -30172
rect 7028 -30176 7092 -30172
rect 7028 -30232 7032 -30176
rect 7032 -30232 7088 -30176
rect 7088 -30232 7092 -30176
rect 7028 -30236 7092 -30232
rect 7028 -30978 7092 -30974
rect 7028 -31034 7032 -30978
rect 7032 -31034 7088 -30978
rect 7088 -31034 7092 -30978
rect 7028 -31038 7092 -31034
rect 6528 -31524 6592 -31460
rect 7028 -31464 7092 -31460
rect 7028 -31520 7032 -31464
rect 7032 -31520 7088 -31464
rect 7088 -31520 7092 -31464
rect 7028 -31524 7092 -31520
rect 6528 -33136 6592 -33072
rect 7028 -33076 7092 -33072
rect 7028 -33132 7032 -33076
rect 7032 -33132 7088 -33076
rect 7088 -33132 7092 -33076
rect 7028 -33136 7092 -33132
rect 7028 -34136 7092 -34132
rect 7028 -34192 7032 -34136
rect 7032 -34192 7088 -34136
rect 7088 -34192 7092 -34136
rect 7028 -34196 7092 -34192
rect 6528 -51436 6592 -51372
rect 7028 -51376 7092 -51372
rect 7028 -51432 7032 -51376
rect 7032 -51432 7088 -51376
rect 7088 -51432 7092 -51376
rect 7028 -51436 7092 -51432
<< metal4 >>
rect 6520 -28 7100 -20
rect 6520 -92 6528 -28
rect 6592 -92 7028 -28
rect 7092 -92 7100 -28
rect 6520 -100 7100 -92
rect 6520 -428 7100 -420
rect 6520 -492 6528 -428
rect 6592 -492 7028 -428
rect 7092 -492 7100 -428
rect 6520 -500 7100 -492
rect 3640 -608 7100 -600
rect 3640 -672 3648 -608
rect 3712 -672 7028 -608
rect 7092 -672 7100 -608
rect 3640 -680 7100 -672
rect 6520 -5576 7100 -5568
rect 6520 -5640 6528 -5576
rect 6592 -5640 7028 -5576
rect 7092 -5640 7100 -5576
rect 6520 -5648 7100 -5640
rect 5880 -5756 7100 -5748
rect 5880 -5820 5888 -5756
rect 5952 -5820 7028 -5756
rect 7092 -5820 7100 -5756
rect 5880 -5828 7100 -5820
rect 4280 -5936 7100 -5928
rect 4280 -6000 4288 -5936
rect 4352 -6000 7028 -5936
rect 7092 -6000 7100 -5936
rect 4280 -6008 7100 -6000
rect 1080 -6116 7100 -6108
rect 1080 -6180 1088 -6116
rect 1152 -6180 7028 -6116
rect 7092 -6180 7100 -6116
rect 1080 -6188 7100 -6180
rect 6520 -6336 7100 -6328
rect 6520 -6400 6528 -6336
rect 6592 -6400 7028 -6336
rect 7092 -6400 7100 -6336
rect 6520 -6408 7100 -6400
rect 3320 -6736 7100 -6728
rect 3320 -6800 3328 -6736
rect 3392 -6800 7028 -6736
rect 7092 -6800 7100 -6736
rect 3320 -6808 7100 -6800
rect 6520 -6916 7100 -6908
rect 6520 -6980 6528 -6916
rect 6592 -6980 7028 -6916
rect 7092 -6980 7100 -6916
rect 6520 -6988 7100 -6980
rect 3640 -11884 7100 -11876
rect 3640 -11948 3648 -11884
rect 3712 -11948 7028 -11884
rect 7092 -11948 7100 -11884
rect 3640 -11956 7100 -11948
rect 6520 -12064 7100 -12056
rect 6520 -12128 6528 -12064
rect 6592 -12128 7028 -12064
rect 7092 -12128 7100 -12064
rect 6520 -12136 7100 -12128
rect 3960 -12244 7100 -12236
rect 3960 -12308 3968 -12244
rect 4032 -12308 7028 -12244
rect 7092 -12308 7100 -12244
rect 3960 -12316 7100 -12308
rect 4280 -12424 7100 -12416
rect 4280 -12488 4288 -12424
rect 4352 -12488 7028 -12424
rect 7092 -12488 7100 -12424
rect 4280 -12496 7100 -12488
rect 6520 -12644 7100 -12636
rect 6520 -12708 6528 -12644
rect 6592 -12708 7028 -12644
rect 7092 -12708 7100 -12644
rect 6520 -12716 7100 -12708
rect 3000 -13044 7100 -13036
rect 3000 -13108 3008 -13044
rect 3072 -13108 7028 -13044
rect 7092 -13108 7100 -13044
rect 3000 -13116 7100 -13108
rect 6520 -13224 7100 -13216
rect 6520 -13288 6528 -13224
rect 6592 -13288 7028 -13224
rect 7092 -13288 7100 -13224
rect 6520 -13296 7100 -13288
rect 4600 -18192 7100 -18184
rect 4600 -18256 4608 -18192
rect 4672 -18256 7028 -18192
rect 7092 -18256 7100 -18192
rect 4600 -18264 7100 -18256
rect 6520 -18372 7100 -18364
rect 6520 -18436 6528 -18372
rect 6592 -18436 7028 -18372
rect 7092 -18436 7100 -18372
rect 6520 -18444 7100 -18436
rect 3960 -18552 7100 -18544
rect 3960 -18616 3968 -18552
rect 4032 -18616 7028 -18552
rect 7092 -18616 7100 -18552
rect 3960 -18624 7100 -18616
rect 3320 -18732 7100 -18724
rect 3320 -18796 3328 -18732
rect 3392 -18796 7028 -18732
rect 7092 -18796 7100 -18732
rect 3320 -18804 7100 -18796
rect 6520 -18952 7100 -18944
rect 6520 -19016 6528 -18952
rect 6592 -19016 7028 -18952
rect 7092 -19016 7100 -18952
rect 6520 -19024 7100 -19016
rect 6200 -19352 7100 -19344
rect 6200 -19416 6208 -19352
rect 6272 -19416 7028 -19352
rect 7092 -19416 7100 -19352
rect 6200 -19424 7100 -19416
rect 6520 -19532 7100 -19524
rect 6520 -19596 6528 -19532
rect 6592 -19596 7028 -19532
rect 7092 -19596 7100 -19532
rect 6520 -19604 7100 -19596
rect 1400 -24500 7100 -24492
rect 1400 -24564 1408 -24500
rect 1472 -24564 7028 -24500
rect 7092 -24564 7100 -24500
rect 1400 -24572 7100 -24564
rect 4600 -24680 7100 -24672
rect 4600 -24744 4608 -24680
rect 4672 -24744 7028 -24680
rect 7092 -24744 7100 -24680
rect 4600 -24752 7100 -24744
rect 6520 -24860 7100 -24852
rect 6520 -24924 6528 -24860
rect 6592 -24924 7028 -24860
rect 7092 -24924 7100 -24860
rect 6520 -24932 7100 -24924
rect 3000 -25040 7100 -25032
rect 3000 -25104 3008 -25040
rect 3072 -25104 7028 -25040
rect 7092 -25104 7100 -25040
rect 3000 -25112 7100 -25104
rect 6520 -25260 7100 -25252
rect 6520 -25324 6528 -25260
rect 6592 -25324 7028 -25260
rect 7092 -25324 7100 -25260
rect 6520 -25332 7100 -25324
rect 6520 -25980 7100 -25972
rect 6520 -26044 6528 -25980
rect 6592 -26044 7028 -25980
rect 7092 -26044 7100 -25980
rect 6520 -26052 7100 -26044
rect 6520 -27596 7100 -27588
rect 6520 -27660 6528 -27596
rect 6592 -27660 7028 -27596
rect 7092 -27660 7100 -27596
rect 6520 -27668 7100 -27660
rect 6200 -28398 7100 -28390
rect 6200 -28462 6208 -28398
rect 6272 -28462 7028 -28398
rect 7092 -28462 7100 -28398
rect 6200 -28470 7100 -28462
rect 6520 -28884 7100 -28876
rect 6520 -28948 6528 -28884
rect 6592 -28948 7028 -28884
rect 7092 -28948 7100 -28884
rect 6520 -28956 7100 -28948
rect 1400 -29366 7100 -29358
rect 1400 -29430 1408 -29366
rect 1472 -29430 7028 -29366
rect 7092 -29430 7100 -29366
rect 1400 -29438 7100 -29430
rect 6200 -29526 7100 -29518
rect 6200 -29590 6208 -29526
rect 6272 -29590 7028 -29526
rect 7092 -29590 7100 -29526
rect 6200 -29598 7100 -29590
rect 5560 -29686 7100 -29678
rect 5560 -29750 5568 -29686
rect 5632 -29750 7028 -29686
rect 7092 -29750 7100 -29686
rect 5560 -29758 7100 -29750
rect 6520 -30172 7100 -30164
rect 6520 -30236 6528 -30172
rect 6592 -30236 7028 -30172
rect 7092 -30236 7100 -30172
rect 6520 -30244 7100 -30236
rect 6200 -30974 7100 -30966
rect 6200 -31038 6208 -30974
rect 6272 -31038 7028 -30974
rect 7092 -31038 7100 -30974
rect 6200 -31046 7100 -31038
rect 6520 -31460 7100 -31452
rect 6520 -31524 6528 -31460
rect 6592 -31524 7028 -31460
rect 7092 -31524 7100 -31460
rect 6520 -31532 7100 -31524
rect 6520 -33072 7100 -33064
rect 6520 -33136 6528 -33072
rect 6592 -33136 7028 -33072
rect 7092 -33136 7100 -33072
rect 6520 -33144 7100 -33136
rect 2360 -34132 7100 -34124
rect 2360 -34196 2368 -34132
rect 2432 -34196 7028 -34132
rect 7092 -34196 7100 -34132
rect 2360 -34204 7100 -34196
rect 6520 -51372 7100 -51364
rect 6520 -51436 6528 -51372
rect 6592 -51436 7028 -51372
rect 7092 -51436 7100 -51372
rect 6520 -51444 7100 -51436
use bg_cap  bg_cap_0
timestamp 1700000000
transform 1 0 7360 0 1 -52204
box 0 600 22460 18380
use bg_core  bg_core_0
timestamp 1700000000
transform 1 0 -41844 0 1 -6374
box -120 -120 41844 6374
use bg_opamp_n  bg_opamp_n_0
timestamp 1700000000
transform 1 0 -37128 0 1 -39151
box 0 0 37128 8754
use bg_opamp_p  bg_opamp_p_0
timestamp 1700000000
transform 1 0 -29652 0 1 -21168
box -120 -120 29652 14074
use bg_pnp  bg_pnp_0
timestamp 1700000000
transform 1 0 7360 0 1 -33164
box 0 0 8500 7212
use bg_res  bg_res_0
timestamp 1700000000
transform 1 0 7360 0 1 -25352
box 0 0 11130 25352
use bg_start_n  bg_start_n_0
timestamp 1700000000
transform 1 0 -2152 0 1 -29797
box 0 0 2152 5758
use bg_start_p  bg_start_p_0
timestamp 1700000000
transform 1 0 -14268 0 1 -23319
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
string trunk_e1 5600 -29718 -14681 -7494 -6094 -2667
string trunk_e2 6240 -31006 -29558 -28430 -19384
string trunk_e3 1440 -29398 -24532
string trunk_m 5920 -14501 -7674 -5914 -5788 -2847
string trunk_ncs 1760 -38871 -35993
string trunk_nd 2080 -33295 -30677 -24499 -20708 -14061
string trunk_o1 2400 -36613 -34164 -33915 -32935 -29337 -20888 -13881
string trunk_pg 2720 -36173 -14861 -13521 -7854 -3467 -400
string trunk_r1_0 3040 -25072 -13076
string trunk_r1_1 3360 -18764 -6768
string trunk_r1_2 3680 -11916 -640
string trunk_r2_9 4640 -24712 -18224
string trunk_r2_19 4000 -18584 -12276
string trunk_r2_29 4320 -12456 -5968
string trunk_s 4960 -29157 -24319 -23039
string trunk_tail 5280 -20528 -13701
string trunk_VDD 800 -29517 -23259 -22859 -22068 -21108 -20348 -14281 -13341 -7274 -6314 -5554 -3247 -2487 -180
string trunk_VREF 1120 -6148 -5734 -3027
string trunk_VSS 6560 -51404 -39091 -38691 -36393 -33695 -33475 -33104 -31492 -30457 -30204 -29737 -28977 -28916 -27628 -26012 -25292 -24892 -24099 -22288 -19564 -18984 -18404 -13256 -12676 -12096 -6948 -6368 -5608 -460 -60
<< end >>
