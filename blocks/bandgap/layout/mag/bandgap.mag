magic
tech sky130A
magscale 1 2
timestamp 1700000000
<< checkpaint >>
rect -43224 -7754 1260 1260
rect -5052 -12881 1260 -7754
rect -29436 -28695 1260 -12881
rect -15648 -30846 1260 -28695
rect -3412 -35284 1260 -30846
rect -38388 -46558 1260 -35284
rect -9760 -54370 1260 -46558
rect 6100 -33200 14134 1260
rect 6100 -53500 31080 -33200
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
rect 0 -5604 840 -5582
rect 1082 -5704 1158 -5696
rect 0 -5706 1160 -5704
rect 0 -5762 1092 -5706
rect 1148 -5762 1160 -5706
rect 0 -5764 1160 -5762
rect 1082 -5772 1158 -5764
rect 5882 -5884 5958 -5876
rect 0 -5886 5960 -5884
rect 0 -5942 5892 -5886
rect 5948 -5942 5960 -5886
rect 0 -5944 5960 -5942
rect 5882 -5952 5958 -5944
rect 5562 -6064 5638 -6056
rect 0 -6066 5640 -6064
rect 0 -6122 5572 -6066
rect 5628 -6122 5640 -6066
rect 0 -6124 5640 -6122
rect 5562 -6132 5638 -6124
rect 0 -6286 840 -6264
rect 0 -6342 772 -6286
rect 828 -6342 840 -6286
rect 0 -6364 840 -6342
rect 0 -7246 840 -7224
rect 0 -7302 772 -7246
rect 828 -7302 840 -7246
rect 0 -7324 840 -7302
rect 2682 -7464 2758 -7456
rect 0 -7466 2760 -7464
rect 0 -7522 2692 -7466
rect 2748 -7522 2760 -7466
rect 0 -7524 2760 -7522
rect 2682 -7532 2758 -7524
rect 7060 -7682 7360 -7670
rect 7022 -7692 7360 -7682
rect 7022 -7748 7032 -7692
rect 7088 -7748 7360 -7692
rect 7022 -7758 7360 -7748
rect 7060 -7770 7360 -7758
rect 7022 -7870 7098 -7862
rect 7022 -7872 7360 -7870
rect 7022 -7928 7032 -7872
rect 7088 -7928 7360 -7872
rect 7022 -7930 7360 -7928
rect 7022 -7938 7098 -7930
rect 7022 -8050 7098 -8042
rect 7022 -8052 7360 -8050
rect 7022 -8108 7032 -8052
rect 7088 -8108 7360 -8052
rect 7022 -8110 7360 -8108
rect 7022 -8118 7098 -8110
rect 7022 -8230 7098 -8222
rect 7022 -8232 7360 -8230
rect 7022 -8288 7032 -8232
rect 7088 -8288 7360 -8232
rect 7022 -8290 7360 -8288
rect 7022 -8298 7098 -8290
rect 7060 -8442 7360 -8430
rect 7022 -8452 7360 -8442
rect 7022 -8508 7032 -8452
rect 7088 -8508 7360 -8452
rect 7022 -8518 7360 -8508
rect 7060 -8530 7360 -8518
rect 7022 -8850 7098 -8842
rect 7022 -8852 7360 -8850
rect 7022 -8908 7032 -8852
rect 7088 -8908 7360 -8852
rect 7022 -8910 7360 -8908
rect 7022 -8918 7098 -8910
rect 7060 -9022 7360 -9010
rect 7022 -9032 7360 -9022
rect 7022 -9088 7032 -9032
rect 7088 -9088 7360 -9032
rect 7022 -9098 7360 -9088
rect 7060 -9110 7360 -9098
rect 0 -12753 840 -12731
rect 0 -12809 772 -12753
rect 828 -12809 840 -12753
rect 0 -12831 840 -12809
rect 2682 -12931 2758 -12923
rect 0 -12933 2760 -12931
rect 0 -12989 2692 -12933
rect 2748 -12989 2760 -12933
rect 0 -12991 2760 -12989
rect 2682 -12999 2758 -12991
rect 5242 -13111 5318 -13103
rect 0 -13113 5320 -13111
rect 0 -13169 5252 -13113
rect 5308 -13169 5320 -13113
rect 0 -13171 5320 -13169
rect 5242 -13179 5318 -13171
rect 0 -13333 840 -13311
rect 0 -13389 772 -13333
rect 828 -13389 840 -13333
rect 0 -13411 840 -13389
rect 5242 -14291 5318 -14283
rect 0 -14293 5320 -14291
rect 0 -14349 5252 -14293
rect 5308 -14349 5320 -14293
rect 0 -14351 5320 -14349
rect 5242 -14359 5318 -14351
rect 5562 -14511 5638 -14503
rect 0 -14513 5640 -14511
rect 0 -14569 5572 -14513
rect 5628 -14569 5640 -14513
rect 0 -14571 5640 -14569
rect 5562 -14579 5638 -14571
rect 5882 -14691 5958 -14683
rect 0 -14693 5960 -14691
rect 0 -14749 5892 -14693
rect 5948 -14749 5960 -14693
rect 0 -14751 5960 -14749
rect 5882 -14759 5958 -14751
rect 7022 -16110 7098 -16102
rect 7022 -16112 7360 -16110
rect 7022 -16168 7032 -16112
rect 7088 -16168 7360 -16112
rect 7022 -16170 7360 -16168
rect 7022 -16178 7098 -16170
rect 7060 -16282 7360 -16270
rect 7022 -16292 7360 -16282
rect 7022 -16348 7032 -16292
rect 7088 -16348 7360 -16292
rect 7022 -16358 7360 -16348
rect 7060 -16370 7360 -16358
rect 7022 -16470 7098 -16462
rect 7022 -16472 7360 -16470
rect 7022 -16528 7032 -16472
rect 7088 -16528 7360 -16472
rect 7022 -16530 7360 -16528
rect 7022 -16538 7098 -16530
rect 7022 -16650 7098 -16642
rect 7022 -16652 7360 -16650
rect 7022 -16708 7032 -16652
rect 7088 -16708 7360 -16652
rect 7022 -16710 7360 -16708
rect 7022 -16718 7098 -16710
rect 7060 -16862 7360 -16850
rect 7022 -16872 7360 -16862
rect 7022 -16928 7032 -16872
rect 7088 -16928 7360 -16872
rect 7022 -16938 7360 -16928
rect 7060 -16950 7360 -16938
rect 7022 -17270 7098 -17262
rect 7022 -17272 7360 -17270
rect 7022 -17328 7032 -17272
rect 7088 -17328 7360 -17272
rect 7022 -17330 7360 -17328
rect 7022 -17338 7098 -17330
rect 7060 -17442 7360 -17430
rect 7022 -17452 7360 -17442
rect 7022 -17508 7032 -17452
rect 7088 -17508 7360 -17452
rect 7022 -17518 7360 -17508
rect 7060 -17530 7360 -17518
rect 5242 -20178 5318 -20170
rect 0 -20180 5320 -20178
rect 0 -20236 5252 -20180
rect 5308 -20236 5320 -20180
rect 0 -20238 5320 -20236
rect 5242 -20246 5318 -20238
rect 2362 -20358 2438 -20350
rect 0 -20360 2440 -20358
rect 0 -20416 2372 -20360
rect 2428 -20416 2440 -20360
rect 0 -20418 2440 -20416
rect 2362 -20426 2438 -20418
rect 2042 -20538 2118 -20530
rect 0 -20540 2120 -20538
rect 0 -20596 2052 -20540
rect 2108 -20596 2120 -20540
rect 0 -20598 2120 -20596
rect 2042 -20606 2118 -20598
rect 5242 -20758 5318 -20750
rect 0 -20760 5320 -20758
rect 0 -20816 5252 -20760
rect 5308 -20816 5320 -20760
rect 0 -20818 5320 -20816
rect 5242 -20826 5318 -20818
rect 5882 -20978 5958 -20970
rect 0 -20980 5960 -20978
rect 0 -21036 5892 -20980
rect 5948 -21036 5960 -20980
rect 0 -21038 5960 -21036
rect 5882 -21046 5958 -21038
rect 5562 -21158 5638 -21150
rect 0 -21160 5640 -21158
rect 0 -21216 5572 -21160
rect 5628 -21216 5640 -21160
rect 0 -21218 5640 -21216
rect 5562 -21226 5638 -21218
rect 7022 -24530 7098 -24522
rect 7022 -24532 7360 -24530
rect 7022 -24588 7032 -24532
rect 7088 -24588 7360 -24532
rect 7022 -24590 7360 -24588
rect 7022 -24598 7098 -24590
rect 7060 -24702 7360 -24690
rect 7022 -24712 7360 -24702
rect 7022 -24768 7032 -24712
rect 7088 -24768 7360 -24712
rect 7022 -24778 7360 -24768
rect 7060 -24790 7360 -24778
rect 7022 -24890 7098 -24882
rect 7022 -24892 7360 -24890
rect 7022 -24948 7032 -24892
rect 7088 -24948 7360 -24892
rect 7022 -24950 7360 -24948
rect 7022 -24958 7098 -24950
rect 7022 -25070 7098 -25062
rect 7022 -25072 7360 -25070
rect 7022 -25128 7032 -25072
rect 7088 -25128 7360 -25072
rect 7022 -25130 7360 -25128
rect 7022 -25138 7098 -25130
rect 7060 -25282 7360 -25270
rect 7022 -25292 7360 -25282
rect 7022 -25348 7032 -25292
rect 7088 -25348 7360 -25292
rect 7022 -25358 7360 -25348
rect 7060 -25370 7360 -25358
rect 7022 -25690 7098 -25682
rect 7022 -25692 7360 -25690
rect 7022 -25748 7032 -25692
rect 7088 -25748 7360 -25692
rect 7022 -25750 7360 -25748
rect 7022 -25758 7098 -25750
rect 7060 -25862 7360 -25850
rect 7022 -25872 7360 -25862
rect 7022 -25928 7032 -25872
rect 7088 -25928 7360 -25872
rect 7022 -25938 7360 -25928
rect 7060 -25950 7360 -25938
rect 5242 -26645 5318 -26637
rect 0 -26647 5320 -26645
rect 0 -26703 5252 -26647
rect 5308 -26703 5320 -26647
rect 0 -26705 5320 -26703
rect 5242 -26713 5318 -26705
rect 2042 -26825 2118 -26817
rect 0 -26827 2120 -26825
rect 0 -26883 2052 -26827
rect 2108 -26883 2120 -26827
rect 0 -26885 2120 -26883
rect 2042 -26893 2118 -26885
rect 2362 -27005 2438 -26997
rect 0 -27007 2440 -27005
rect 0 -27063 2372 -27007
rect 2428 -27063 2440 -27007
rect 0 -27065 2440 -27063
rect 2362 -27073 2438 -27065
rect 5242 -27225 5318 -27217
rect 0 -27227 5320 -27225
rect 0 -27283 5252 -27227
rect 5308 -27283 5320 -27227
rect 0 -27285 5320 -27283
rect 5242 -27293 5318 -27285
rect 0 -28187 840 -28165
rect 0 -28243 772 -28187
rect 828 -28243 840 -28187
rect 0 -28265 840 -28243
rect 0 -28407 6600 -28385
rect 0 -28463 6532 -28407
rect 6588 -28463 6600 -28407
rect 0 -28485 6600 -28463
rect 0 -28978 840 -28956
rect 0 -29034 772 -28978
rect 828 -29034 840 -28978
rect 0 -29056 840 -29034
rect 4922 -29156 4998 -29148
rect 0 -29158 5000 -29156
rect 0 -29214 4932 -29158
rect 4988 -29214 5000 -29158
rect 0 -29216 5000 -29214
rect 4922 -29224 4998 -29216
rect 0 -29378 840 -29356
rect 0 -29434 772 -29378
rect 828 -29434 840 -29378
rect 0 -29456 840 -29434
rect 0 -30218 6600 -30196
rect 0 -30274 6532 -30218
rect 6588 -30274 6600 -30218
rect 0 -30296 6600 -30274
rect 4922 -30436 4998 -30428
rect 0 -30438 5000 -30436
rect 0 -30494 4932 -30438
rect 4988 -30494 5000 -30438
rect 0 -30496 5000 -30494
rect 4922 -30504 4998 -30496
rect 2042 -30616 2118 -30608
rect 0 -30618 2120 -30616
rect 0 -30674 2052 -30618
rect 2108 -30674 2120 -30618
rect 0 -30676 2120 -30674
rect 2042 -30684 2118 -30676
rect 7022 -32950 7098 -32942
rect 7022 -32952 7360 -32950
rect 7022 -33008 7032 -32952
rect 7088 -33008 7360 -32952
rect 7022 -33010 7360 -33008
rect 7022 -33018 7098 -33010
rect 7022 -33130 7098 -33122
rect 7022 -33132 7360 -33130
rect 7022 -33188 7032 -33132
rect 7088 -33188 7360 -33132
rect 7022 -33190 7360 -33188
rect 7022 -33198 7098 -33190
rect 7060 -33302 7360 -33290
rect 7022 -33312 7360 -33302
rect 7022 -33368 7032 -33312
rect 7088 -33368 7360 -33312
rect 7022 -33378 7360 -33368
rect 7060 -33390 7360 -33378
rect 7022 -33490 7098 -33482
rect 7022 -33492 7360 -33490
rect 7022 -33548 7032 -33492
rect 7088 -33548 7360 -33492
rect 7022 -33550 7360 -33548
rect 7022 -33558 7098 -33550
rect 7060 -33702 7360 -33690
rect 7022 -33712 7360 -33702
rect 7022 -33768 7032 -33712
rect 7088 -33768 7360 -33712
rect 7022 -33778 7360 -33768
rect 7060 -33790 7360 -33778
rect 7022 -34770 7098 -34762
rect 7022 -34772 7360 -34770
rect 7022 -34828 7032 -34772
rect 7088 -34828 7360 -34772
rect 7022 -34830 7360 -34828
rect 7022 -34838 7098 -34830
rect 0 -35096 6600 -35074
rect 0 -35152 6532 -35096
rect 6588 -35152 6600 -35096
rect 0 -35174 6600 -35152
rect 4922 -35274 4998 -35266
rect 0 -35276 5000 -35274
rect 0 -35332 4932 -35276
rect 4988 -35332 5000 -35276
rect 0 -35334 5000 -35332
rect 4922 -35342 4998 -35334
rect 2362 -35454 2438 -35446
rect 0 -35456 2440 -35454
rect 0 -35512 2372 -35456
rect 2428 -35512 2440 -35456
rect 0 -35514 2440 -35512
rect 2362 -35522 2438 -35514
rect 0 -35636 840 -35614
rect 0 -35692 772 -35636
rect 828 -35692 840 -35636
rect 0 -35714 840 -35692
rect 0 -35856 6600 -35834
rect 0 -35912 6532 -35856
rect 6588 -35912 6600 -35856
rect 0 -35934 6600 -35912
rect 0 -36576 6600 -36554
rect 0 -36632 6532 -36576
rect 6588 -36632 6600 -36576
rect 0 -36654 6600 -36632
rect 2042 -36794 2118 -36786
rect 0 -36796 2120 -36794
rect 0 -36852 2052 -36796
rect 2108 -36852 2120 -36796
rect 0 -36854 2120 -36852
rect 2042 -36862 2118 -36854
rect 2362 -39052 2438 -39044
rect 0 -39054 2440 -39052
rect 0 -39110 2372 -39054
rect 2428 -39110 2440 -39054
rect 0 -39112 2440 -39110
rect 2362 -39120 2438 -39112
rect 2042 -39412 2118 -39404
rect 0 -39414 2120 -39412
rect 0 -39470 2052 -39414
rect 2108 -39470 2120 -39414
rect 0 -39472 2120 -39470
rect 2042 -39480 2118 -39472
rect 0 -39594 6600 -39572
rect 0 -39650 6532 -39594
rect 6588 -39650 6600 -39594
rect 0 -39672 6600 -39650
rect 0 -39814 6600 -39792
rect 0 -39870 6532 -39814
rect 6588 -39870 6600 -39814
rect 0 -39892 6600 -39870
rect 2362 -40032 2438 -40024
rect 0 -40034 2440 -40032
rect 0 -40090 2372 -40034
rect 2428 -40090 2440 -40034
rect 0 -40092 2440 -40090
rect 2362 -40100 2438 -40092
rect 1722 -42110 1798 -42102
rect 0 -42112 1800 -42110
rect 0 -42168 1732 -42112
rect 1788 -42168 1800 -42112
rect 0 -42170 1800 -42168
rect 1722 -42178 1798 -42170
rect 2682 -42290 2758 -42282
rect 0 -42292 2760 -42290
rect 0 -42348 2692 -42292
rect 2748 -42348 2760 -42292
rect 0 -42350 2760 -42348
rect 2682 -42358 2758 -42350
rect 0 -42512 6600 -42490
rect 0 -42568 6532 -42512
rect 6588 -42568 6600 -42512
rect 0 -42590 6600 -42568
rect 2362 -42730 2438 -42722
rect 0 -42732 2440 -42730
rect 0 -42788 2372 -42732
rect 2428 -42788 2440 -42732
rect 0 -42790 2440 -42788
rect 2362 -42798 2438 -42790
rect 0 -44810 6600 -44788
rect 0 -44866 6532 -44810
rect 6588 -44866 6600 -44810
rect 0 -44888 6600 -44866
rect 1722 -44988 1798 -44980
rect 0 -44990 1800 -44988
rect 0 -45046 1732 -44990
rect 1788 -45046 1800 -44990
rect 0 -45048 1800 -45046
rect 1722 -45056 1798 -45048
rect 0 -45210 6600 -45188
rect 0 -45266 6532 -45210
rect 6588 -45266 6600 -45210
rect 0 -45288 6600 -45266
rect 0 -45930 6600 -45908
rect 0 -45986 6532 -45930
rect 6588 -45986 6600 -45930
rect 0 -46008 6600 -45986
rect 0 -47546 6600 -47524
rect 0 -47602 6532 -47546
rect 6588 -47602 6600 -47546
rect 0 -47624 6600 -47602
rect 6202 -48346 6278 -48338
rect 0 -48348 6280 -48346
rect 0 -48404 6212 -48348
rect 6268 -48404 6280 -48348
rect 0 -48406 6280 -48404
rect 6202 -48414 6278 -48406
rect 0 -48834 6600 -48812
rect 0 -48890 6532 -48834
rect 6588 -48890 6600 -48834
rect 0 -48912 6600 -48890
rect 1402 -49314 1478 -49306
rect 0 -49316 1480 -49314
rect 0 -49372 1412 -49316
rect 1468 -49372 1480 -49316
rect 0 -49374 1480 -49372
rect 1402 -49382 1478 -49374
rect 6202 -49474 6278 -49466
rect 0 -49476 6280 -49474
rect 0 -49532 6212 -49476
rect 6268 -49532 6280 -49476
rect 0 -49534 6280 -49532
rect 6202 -49542 6278 -49534
rect 5562 -49634 5638 -49626
rect 0 -49636 5640 -49634
rect 0 -49692 5572 -49636
rect 5628 -49692 5640 -49636
rect 0 -49694 5640 -49692
rect 5562 -49702 5638 -49694
rect 0 -50122 6600 -50100
rect 0 -50178 6532 -50122
rect 6588 -50178 6600 -50122
rect 0 -50200 6600 -50178
rect 6202 -50922 6278 -50914
rect 0 -50924 6280 -50922
rect 0 -50980 6212 -50924
rect 6268 -50980 6280 -50924
rect 0 -50982 6280 -50980
rect 6202 -50990 6278 -50982
rect 0 -51410 6600 -51388
rect 0 -51466 6532 -51410
rect 6588 -51466 6600 -51410
rect 0 -51488 6600 -51466
rect 7060 -52002 7360 -51990
rect 7022 -52012 7360 -52002
rect 7022 -52068 7032 -52012
rect 7088 -52068 7360 -52012
rect 7022 -52078 7360 -52068
rect 7060 -52090 7360 -52078
rect 0 -53022 6600 -53000
rect 0 -53078 6532 -53022
rect 6588 -53078 6600 -53022
rect 0 -53100 6600 -53078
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
rect 1092 -5762 1148 -5706
rect 5892 -5942 5948 -5886
rect 5572 -6122 5628 -6066
rect 772 -6342 828 -6286
rect 772 -7302 828 -7246
rect 2692 -7522 2748 -7466
rect 7032 -7748 7088 -7692
rect 7032 -7928 7088 -7872
rect 7032 -8108 7088 -8052
rect 7032 -8288 7088 -8232
rect 7032 -8508 7088 -8452
rect 7032 -8908 7088 -8852
rect 7032 -9088 7088 -9032
rect 772 -12809 828 -12753
rect 2692 -12989 2748 -12933
rect 5252 -13169 5308 -13113
rect 772 -13389 828 -13333
rect 5252 -14349 5308 -14293
rect 5572 -14569 5628 -14513
rect 5892 -14749 5948 -14693
rect 7032 -16168 7088 -16112
rect 7032 -16348 7088 -16292
rect 7032 -16528 7088 -16472
rect 7032 -16708 7088 -16652
rect 7032 -16928 7088 -16872
rect 7032 -17328 7088 -17272
rect 7032 -17508 7088 -17452
rect 5252 -20236 5308 -20180
rect 2372 -20416 2428 -20360
rect 2052 -20596 2108 -20540
rect 5252 -20816 5308 -20760
rect 5892 -21036 5948 -20980
rect 5572 -21216 5628 -21160
rect 7032 -24588 7088 -24532
rect 7032 -24768 7088 -24712
rect 7032 -24948 7088 -24892
rect 7032 -25128 7088 -25072
rect 7032 -25348 7088 -25292
rect 7032 -25748 7088 -25692
rect 7032 -25928 7088 -25872
rect 5252 -26703 5308 -26647
rect 2052 -26883 2108 -26827
rect 2372 -27063 2428 -27007
rect 5252 -27283 5308 -27227
rect 772 -28243 828 -28187
rect 6532 -28463 6588 -28407
rect 772 -29034 828 -28978
rect 4932 -29214 4988 -29158
rect 772 -29434 828 -29378
rect 6532 -30274 6588 -30218
rect 4932 -30494 4988 -30438
rect 2052 -30674 2108 -30618
rect 7032 -33008 7088 -32952
rect 7032 -33188 7088 -33132
rect 7032 -33368 7088 -33312
rect 7032 -33548 7088 -33492
rect 7032 -33768 7088 -33712
rect 7032 -34828 7088 -34772
rect 6532 -35152 6588 -35096
rect 4932 -35332 4988 -35276
rect 2372 -35512 2428 -35456
rect 772 -35692 828 -35636
rect 6532 -35912 6588 -35856
rect 6532 -36632 6588 -36576
rect 2052 -36852 2108 -36796
rect 2372 -39110 2428 -39054
rect 2052 -39470 2108 -39414
rect 6532 -39650 6588 -39594
rect 6532 -39870 6588 -39814
rect 2372 -40090 2428 -40034
rect 1732 -42168 1788 -42112
rect 2692 -42348 2748 -42292
rect 6532 -42568 6588 -42512
rect 2372 -42788 2428 -42732
rect 6532 -44866 6588 -44810
rect 1732 -45046 1788 -44990
rect 6532 -45266 6588 -45210
rect 6532 -45986 6588 -45930
rect 6532 -47602 6588 -47546
rect 6212 -48404 6268 -48348
rect 6532 -48890 6588 -48834
rect 1412 -49372 1468 -49316
rect 6212 -49532 6268 -49476
rect 5572 -49692 5628 -49636
rect 6532 -50178 6588 -50122
rect 6212 -50980 6268 -50924
rect 6532 -51466 6588 -51410
rect 7032 -52068 7088 -52012
rect 6532 -53078 6588 -53022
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
rect 700 -7302 772 -7246
rect 828 -7302 900 -7246
rect 700 -12753 900 -7302
rect 1060 -2999 1180 -2827
rect 1060 -3055 1092 -2999
rect 1148 -3055 1180 -2999
rect 1060 -5706 1180 -3055
rect 1060 -5762 1092 -5706
rect 1148 -5762 1180 -5706
rect 1060 -8228 1180 -5762
rect 1060 -8292 1088 -8228
rect 1152 -8292 1180 -8228
rect 1060 -8460 1180 -8292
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
rect 2660 -7466 2780 -3495
rect 2660 -7522 2692 -7466
rect 2748 -7522 2780 -7466
rect 700 -12809 772 -12753
rect 828 -12809 900 -12753
rect 700 -13333 900 -12809
rect 700 -13389 772 -13333
rect 828 -13389 900 -13333
rect 700 -28187 900 -13389
rect 2660 -12933 2780 -7522
rect 3620 -608 3740 -440
rect 3620 -672 3648 -608
rect 3712 -672 3740 -608
rect 2660 -12989 2692 -12933
rect 2748 -12989 2780 -12933
rect 2340 -20360 2460 -20188
rect 700 -28243 772 -28187
rect 828 -28243 900 -28187
rect 700 -28978 900 -28243
rect 700 -29034 772 -28978
rect 828 -29034 900 -28978
rect 700 -29378 900 -29034
rect 700 -29434 772 -29378
rect 828 -29434 900 -29378
rect 700 -35636 900 -29434
rect 2020 -20540 2140 -20368
rect 2020 -20596 2052 -20540
rect 2108 -20596 2140 -20540
rect 2020 -26827 2140 -20596
rect 2020 -26883 2052 -26827
rect 2108 -26883 2140 -26827
rect 2020 -30618 2140 -26883
rect 2020 -30674 2052 -30618
rect 2108 -30674 2140 -30618
rect 700 -35692 772 -35636
rect 828 -35692 900 -35636
rect 700 -35864 900 -35692
rect 1380 -32948 1500 -32780
rect 1380 -33012 1408 -32948
rect 1472 -33012 1500 -32948
rect 1380 -49316 1500 -33012
rect 2020 -36796 2140 -30674
rect 2020 -36852 2052 -36796
rect 2108 -36852 2140 -36796
rect 2020 -39414 2140 -36852
rect 2020 -39470 2052 -39414
rect 2108 -39470 2140 -39414
rect 2020 -39642 2140 -39470
rect 2340 -20416 2372 -20360
rect 2428 -20416 2460 -20360
rect 2340 -27007 2460 -20416
rect 2340 -27063 2372 -27007
rect 2428 -27063 2460 -27007
rect 2340 -34768 2460 -27063
rect 2340 -34832 2368 -34768
rect 2432 -34832 2460 -34768
rect 2340 -35456 2460 -34832
rect 2340 -35512 2372 -35456
rect 2428 -35512 2460 -35456
rect 2340 -39054 2460 -35512
rect 2340 -39110 2372 -39054
rect 2428 -39110 2460 -39054
rect 2340 -40034 2460 -39110
rect 2340 -40090 2372 -40034
rect 2428 -40090 2460 -40034
rect 1700 -42112 1820 -41940
rect 1700 -42168 1732 -42112
rect 1788 -42168 1820 -42112
rect 1700 -44990 1820 -42168
rect 2340 -42732 2460 -40090
rect 2660 -42292 2780 -12989
rect 3300 -8848 3420 -8680
rect 3300 -8912 3328 -8848
rect 3392 -8912 3420 -8848
rect 2980 -17268 3100 -17100
rect 2980 -17332 3008 -17268
rect 3072 -17332 3100 -17268
rect 2980 -33488 3100 -17332
rect 3300 -25068 3420 -8912
rect 3620 -16108 3740 -672
rect 6460 -492 6528 -428
rect 6592 -492 6660 -428
rect 5540 -2639 5660 -2467
rect 5540 -2695 5572 -2639
rect 5628 -2695 5660 -2639
rect 5540 -6066 5660 -2695
rect 5540 -6122 5572 -6066
rect 5628 -6122 5660 -6066
rect 3620 -16172 3648 -16108
rect 3712 -16172 3740 -16108
rect 3620 -16340 3740 -16172
rect 4260 -8048 4380 -7880
rect 4260 -8112 4288 -8048
rect 4352 -8112 4380 -8048
rect 3300 -25132 3328 -25068
rect 3392 -25132 3420 -25068
rect 3940 -16468 4060 -16300
rect 3940 -16532 3968 -16468
rect 4032 -16532 4060 -16468
rect 3940 -24888 4060 -16532
rect 4260 -16648 4380 -8112
rect 4260 -16712 4288 -16648
rect 4352 -16712 4380 -16648
rect 4260 -16880 4380 -16712
rect 5220 -13113 5340 -12941
rect 5220 -13169 5252 -13113
rect 5308 -13169 5340 -13113
rect 5220 -14293 5340 -13169
rect 5220 -14349 5252 -14293
rect 5308 -14349 5340 -14293
rect 5220 -20180 5340 -14349
rect 5220 -20236 5252 -20180
rect 5308 -20236 5340 -20180
rect 5220 -20760 5340 -20236
rect 5220 -20816 5252 -20760
rect 5308 -20816 5340 -20760
rect 3940 -24952 3968 -24888
rect 4032 -24952 4060 -24888
rect 3940 -25120 4060 -24952
rect 4580 -24528 4700 -24360
rect 4580 -24592 4608 -24528
rect 4672 -24592 4700 -24528
rect 3300 -25300 3420 -25132
rect 4580 -33128 4700 -24592
rect 5220 -26647 5340 -20816
rect 5220 -26703 5252 -26647
rect 5308 -26703 5340 -26647
rect 5220 -27227 5340 -26703
rect 5220 -27283 5252 -27227
rect 5308 -27283 5340 -27227
rect 5220 -27455 5340 -27283
rect 5540 -14513 5660 -6122
rect 5540 -14569 5572 -14513
rect 5628 -14569 5660 -14513
rect 5540 -21160 5660 -14569
rect 5540 -21216 5572 -21160
rect 5628 -21216 5660 -21160
rect 5860 -2819 5980 -2647
rect 5860 -2875 5892 -2819
rect 5948 -2875 5980 -2819
rect 5860 -5886 5980 -2875
rect 5860 -5942 5892 -5886
rect 5948 -5942 5980 -5886
rect 5860 -7868 5980 -5942
rect 5860 -7932 5888 -7868
rect 5952 -7932 5980 -7868
rect 5860 -14693 5980 -7932
rect 5860 -14749 5892 -14693
rect 5948 -14749 5980 -14693
rect 5860 -20980 5980 -14749
rect 5860 -21036 5892 -20980
rect 5948 -21036 5980 -20980
rect 5860 -21208 5980 -21036
rect 6460 -7688 6660 -492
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
rect 7020 -7682 7100 -7680
rect 6460 -7752 6528 -7688
rect 6592 -7752 6660 -7688
rect 6460 -8448 6660 -7752
rect 6990 -7688 7130 -7682
rect 6990 -7752 7028 -7688
rect 7092 -7752 7130 -7688
rect 6990 -7758 7130 -7752
rect 7020 -7760 7100 -7758
rect 7020 -7862 7100 -7860
rect 6990 -7868 7130 -7862
rect 6990 -7932 7028 -7868
rect 7092 -7932 7130 -7868
rect 6990 -7938 7130 -7932
rect 7020 -7940 7100 -7938
rect 7020 -8042 7100 -8040
rect 6990 -8048 7130 -8042
rect 6990 -8112 7028 -8048
rect 7092 -8112 7130 -8048
rect 6990 -8118 7130 -8112
rect 7020 -8120 7100 -8118
rect 7020 -8222 7100 -8220
rect 6990 -8228 7130 -8222
rect 6990 -8292 7028 -8228
rect 7092 -8292 7130 -8228
rect 6990 -8298 7130 -8292
rect 7020 -8300 7100 -8298
rect 7020 -8442 7100 -8440
rect 6460 -8512 6528 -8448
rect 6592 -8512 6660 -8448
rect 6460 -9028 6660 -8512
rect 6990 -8448 7130 -8442
rect 6990 -8512 7028 -8448
rect 7092 -8512 7130 -8448
rect 6990 -8518 7130 -8512
rect 7020 -8520 7100 -8518
rect 7020 -8842 7100 -8840
rect 6990 -8848 7130 -8842
rect 6990 -8912 7028 -8848
rect 7092 -8912 7130 -8848
rect 6990 -8918 7130 -8912
rect 7020 -8920 7100 -8918
rect 7020 -9022 7100 -9020
rect 6460 -9092 6528 -9028
rect 6592 -9092 6660 -9028
rect 6460 -16288 6660 -9092
rect 6990 -9028 7130 -9022
rect 6990 -9092 7028 -9028
rect 7092 -9092 7130 -9028
rect 6990 -9098 7130 -9092
rect 7020 -9100 7100 -9098
rect 7020 -16102 7100 -16100
rect 6990 -16108 7130 -16102
rect 6990 -16172 7028 -16108
rect 7092 -16172 7130 -16108
rect 6990 -16178 7130 -16172
rect 7020 -16180 7100 -16178
rect 7020 -16282 7100 -16280
rect 6460 -16352 6528 -16288
rect 6592 -16352 6660 -16288
rect 6460 -16868 6660 -16352
rect 6990 -16288 7130 -16282
rect 6990 -16352 7028 -16288
rect 7092 -16352 7130 -16288
rect 6990 -16358 7130 -16352
rect 7020 -16360 7100 -16358
rect 7020 -16462 7100 -16460
rect 6990 -16468 7130 -16462
rect 6990 -16532 7028 -16468
rect 7092 -16532 7130 -16468
rect 6990 -16538 7130 -16532
rect 7020 -16540 7100 -16538
rect 7020 -16642 7100 -16640
rect 6990 -16648 7130 -16642
rect 6990 -16712 7028 -16648
rect 7092 -16712 7130 -16648
rect 6990 -16718 7130 -16712
rect 7020 -16720 7100 -16718
rect 7020 -16862 7100 -16860
rect 6460 -16932 6528 -16868
rect 6592 -16932 6660 -16868
rect 6460 -17448 6660 -16932
rect 6990 -16868 7130 -16862
rect 6990 -16932 7028 -16868
rect 7092 -16932 7130 -16868
rect 6990 -16938 7130 -16932
rect 7020 -16940 7100 -16938
rect 7020 -17262 7100 -17260
rect 6990 -17268 7130 -17262
rect 6990 -17332 7028 -17268
rect 7092 -17332 7130 -17268
rect 6990 -17338 7130 -17332
rect 7020 -17340 7100 -17338
rect 7020 -17442 7100 -17440
rect 6460 -17512 6528 -17448
rect 6592 -17512 6660 -17448
rect 4580 -33192 4608 -33128
rect 4672 -33192 4700 -33128
rect 4580 -33360 4700 -33192
rect 4900 -29158 5020 -28986
rect 4900 -29214 4932 -29158
rect 4988 -29214 5020 -29158
rect 4900 -30438 5020 -29214
rect 4900 -30494 4932 -30438
rect 4988 -30494 5020 -30438
rect 2980 -33552 3008 -33488
rect 3072 -33552 3100 -33488
rect 2980 -33720 3100 -33552
rect 4900 -35276 5020 -30494
rect 4900 -35332 4932 -35276
rect 4988 -35332 5020 -35276
rect 4900 -35504 5020 -35332
rect 2660 -42348 2692 -42292
rect 2748 -42348 2780 -42292
rect 2660 -42520 2780 -42348
rect 2340 -42788 2372 -42732
rect 2428 -42788 2460 -42732
rect 2340 -42960 2460 -42788
rect 1700 -45046 1732 -44990
rect 1788 -45046 1820 -44990
rect 1700 -45218 1820 -45046
rect 1380 -49372 1412 -49316
rect 1468 -49372 1500 -49316
rect 1380 -49544 1500 -49372
rect 5540 -49636 5660 -21216
rect 6460 -24708 6660 -17512
rect 6990 -17448 7130 -17442
rect 6990 -17512 7028 -17448
rect 7092 -17512 7130 -17448
rect 6990 -17518 7130 -17512
rect 7020 -17520 7100 -17518
rect 7020 -24522 7100 -24520
rect 6990 -24528 7130 -24522
rect 6990 -24592 7028 -24528
rect 7092 -24592 7130 -24528
rect 6990 -24598 7130 -24592
rect 7020 -24600 7100 -24598
rect 7020 -24702 7100 -24700
rect 6460 -24772 6528 -24708
rect 6592 -24772 6660 -24708
rect 6460 -25288 6660 -24772
rect 6990 -24708 7130 -24702
rect 6990 -24772 7028 -24708
rect 7092 -24772 7130 -24708
rect 6990 -24778 7130 -24772
rect 7020 -24780 7100 -24778
rect 7020 -24882 7100 -24880
rect 6990 -24888 7130 -24882
rect 6990 -24952 7028 -24888
rect 7092 -24952 7130 -24888
rect 6990 -24958 7130 -24952
rect 7020 -24960 7100 -24958
rect 7020 -25062 7100 -25060
rect 6990 -25068 7130 -25062
rect 6990 -25132 7028 -25068
rect 7092 -25132 7130 -25068
rect 6990 -25138 7130 -25132
rect 7020 -25140 7100 -25138
rect 7020 -25282 7100 -25280
rect 6460 -25352 6528 -25288
rect 6592 -25352 6660 -25288
rect 5540 -49692 5572 -49636
rect 5628 -49692 5660 -49636
rect 5540 -49864 5660 -49692
rect 6180 -25688 6300 -25520
rect 6180 -25752 6208 -25688
rect 6272 -25752 6300 -25688
rect 6180 -48348 6300 -25752
rect 6180 -48404 6212 -48348
rect 6268 -48404 6300 -48348
rect 6180 -49476 6300 -48404
rect 6180 -49532 6212 -49476
rect 6268 -49532 6300 -49476
rect 6180 -50924 6300 -49532
rect 6180 -50980 6212 -50924
rect 6268 -50980 6300 -50924
rect 6180 -51152 6300 -50980
rect 6460 -25868 6660 -25352
rect 6990 -25288 7130 -25282
rect 6990 -25352 7028 -25288
rect 7092 -25352 7130 -25288
rect 6990 -25358 7130 -25352
rect 7020 -25360 7100 -25358
rect 7020 -25682 7100 -25680
rect 6990 -25688 7130 -25682
rect 6990 -25752 7028 -25688
rect 7092 -25752 7130 -25688
rect 6990 -25758 7130 -25752
rect 7020 -25760 7100 -25758
rect 7020 -25862 7100 -25860
rect 6460 -25932 6528 -25868
rect 6592 -25932 6660 -25868
rect 6460 -28407 6660 -25932
rect 6990 -25868 7130 -25862
rect 6990 -25932 7028 -25868
rect 7092 -25932 7130 -25868
rect 6990 -25938 7130 -25932
rect 7020 -25940 7100 -25938
rect 6460 -28463 6532 -28407
rect 6588 -28463 6660 -28407
rect 6460 -30218 6660 -28463
rect 6460 -30274 6532 -30218
rect 6588 -30274 6660 -30218
rect 6460 -33308 6660 -30274
rect 7020 -32942 7100 -32940
rect 6990 -32948 7130 -32942
rect 6990 -33012 7028 -32948
rect 7092 -33012 7130 -32948
rect 6990 -33018 7130 -33012
rect 7020 -33020 7100 -33018
rect 7020 -33122 7100 -33120
rect 6990 -33128 7130 -33122
rect 6990 -33192 7028 -33128
rect 7092 -33192 7130 -33128
rect 6990 -33198 7130 -33192
rect 7020 -33200 7100 -33198
rect 7020 -33302 7100 -33300
rect 6460 -33372 6528 -33308
rect 6592 -33372 6660 -33308
rect 6460 -33708 6660 -33372
rect 6990 -33308 7130 -33302
rect 6990 -33372 7028 -33308
rect 7092 -33372 7130 -33308
rect 6990 -33378 7130 -33372
rect 7020 -33380 7100 -33378
rect 7020 -33482 7100 -33480
rect 6990 -33488 7130 -33482
rect 6990 -33552 7028 -33488
rect 7092 -33552 7130 -33488
rect 6990 -33558 7130 -33552
rect 7020 -33560 7100 -33558
rect 7020 -33702 7100 -33700
rect 6460 -33772 6528 -33708
rect 6592 -33772 6660 -33708
rect 6460 -35096 6660 -33772
rect 6990 -33708 7130 -33702
rect 6990 -33772 7028 -33708
rect 7092 -33772 7130 -33708
rect 6990 -33778 7130 -33772
rect 7020 -33780 7100 -33778
rect 7020 -34762 7100 -34760
rect 6990 -34768 7130 -34762
rect 6990 -34832 7028 -34768
rect 7092 -34832 7130 -34768
rect 6990 -34838 7130 -34832
rect 7020 -34840 7100 -34838
rect 6460 -35152 6532 -35096
rect 6588 -35152 6660 -35096
rect 6460 -35856 6660 -35152
rect 6460 -35912 6532 -35856
rect 6588 -35912 6660 -35856
rect 6460 -36576 6660 -35912
rect 6460 -36632 6532 -36576
rect 6588 -36632 6660 -36576
rect 6460 -39594 6660 -36632
rect 6460 -39650 6532 -39594
rect 6588 -39650 6660 -39594
rect 6460 -39814 6660 -39650
rect 6460 -39870 6532 -39814
rect 6588 -39870 6660 -39814
rect 6460 -42512 6660 -39870
rect 6460 -42568 6532 -42512
rect 6588 -42568 6660 -42512
rect 6460 -44810 6660 -42568
rect 6460 -44866 6532 -44810
rect 6588 -44866 6660 -44810
rect 6460 -45210 6660 -44866
rect 6460 -45266 6532 -45210
rect 6588 -45266 6660 -45210
rect 6460 -45930 6660 -45266
rect 6460 -45986 6532 -45930
rect 6588 -45986 6660 -45930
rect 6460 -47546 6660 -45986
rect 6460 -47602 6532 -47546
rect 6588 -47602 6660 -47546
rect 6460 -48834 6660 -47602
rect 6460 -48890 6532 -48834
rect 6588 -48890 6660 -48834
rect 6460 -50122 6660 -48890
rect 6460 -50178 6532 -50122
rect 6588 -50178 6660 -50122
rect 6460 -51410 6660 -50178
rect 6460 -51466 6532 -51410
rect 6588 -51466 6660 -51410
rect 6460 -52008 6660 -51466
rect 7020 -52002 7100 -52000
rect 6460 -52072 6528 -52008
rect 6592 -52072 6660 -52008
rect 6460 -53022 6660 -52072
rect 6990 -52008 7130 -52002
rect 6990 -52072 7028 -52008
rect 7092 -52072 7130 -52008
rect 6990 -52078 7130 -52072
rect 7020 -52080 7100 -52078
rect 6460 -53078 6532 -53022
rect 6588 -53078 6660 -53022
rect 6460 -53250 6660 -53078
<< via3 >>
rect 6528 -92 6592 -28
rect 1088 -8292 1152 -8228
rect 7028 -32 7092 -28
rect 7028 -88 7032 -32
rect 7032 -88 7088 -32
rect 7088 -88 7092 -32
rect 7028 -92 7092 -88
rect 3648 -672 3712 -608
rect 1408 -33012 1472 -32948
rect 2368 -34832 2432 -34768
rect 3328 -8912 3392 -8848
rect 3008 -17332 3072 -17268
rect 6528 -492 6592 -428
rect 3648 -16172 3712 -16108
rect 4288 -8112 4352 -8048
rect 3328 -25132 3392 -25068
rect 3968 -16532 4032 -16468
rect 4288 -16712 4352 -16648
rect 3968 -24952 4032 -24888
rect 4608 -24592 4672 -24528
rect 5888 -7932 5952 -7868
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
rect 6528 -7752 6592 -7688
rect 7028 -7692 7092 -7688
rect 7028 -7748 7032 -7692
rect 7032 -7748 7088 -7692
rect 7088 -7748 7092 -7692
rect 7028 -7752 7092 -7748
rect 7028 -7872 7092 -7868
rect 7028 -7928 7032 -7872
rect 7032 -7928 7088 -7872
rect 7088 -7928 7092 -7872
rect 7028 -7932 7092 -7928
rect 7028 -8052 7092 -8048
rect 7028 -8108 7032 -8052
rect 7032 -8108 7088 -8052
rect 7088 -8108 7092 -8052
rect 7028 -8112 7092 -8108
rect 7028 -8232 7092 -8228
rect 7028 -8288 7032 -8232
rect 7032 -8288 7088 -8232
rect 7088 -8288 7092 -8232
rect 7028 -8292 7092 -8288
rect 6528 -8512 6592 -8448
rect 7028 -8452 7092 -8448
rect 7028 -8508 7032 -8452
rect 7032 -8508 7088 -8452
rect 7088 -8508 7092 -8452
rect 7028 -8512 7092 -8508
rect 7028 -8852 7092 -8848
rect 7028 -8908 7032 -8852
rect 7032 -8908 7088 -8852
rect 7088 -8908 7092 -8852
rect 7028 -8912 7092 -8908
rect 6528 -9092 6592 -9028
rect 7028 -9032 7092 -9028
rect 7028 -9088 7032 -9032
rect 7032 -9088 7088 -9032
rect 7088 -9088 7092 -9032
rect 7028 -9092 7092 -9088
rect 7028 -16112 7092 -16108
rect 7028 -16168 7032 -16112
rect 7032 -16168 7088 -16112
rect 7088 -16168 7092 -16112
rect 7028 -16172 7092 -16168
rect 6528 -16352 6592 -16288
rect 7028 -16292 7092 -16288
rect 7028 -16348 7032 -16292
rect 7032 -16348 7088 -16292
rect 7088 -16348 7092 -16292
rect 7028 -16352 7092 -16348
rect 7028 -16472 7092 -16468
rect 7028 -16528 7032 -16472
rect 7032 -16528 7088 -16472
rect 7088 -16528 7092 -16472
rect 7028 -16532 7092 -16528
rect 7028 -16652 7092 -16648
rect 7028 -16708 7032 -16652
rect 7032 -16708 7088 -16652
rect 7088 -16708 7092 -16652
rect 7028 -16712 7092 -16708
rect 6528 -16932 6592 -16868
rect 7028 -16872 7092 -16868
rect 7028 -16928 7032 -16872
rect 7032 -16928 7088 -16872
rect 7088 -16928 7092 -16872
rect 7028 -16932 7092 -16928
rect 7028 -17272 7092 -17268
rect 7028 -17328 7032 -17272
rect 7032 -17328 7088 -17272
rect 7088 -17328 7092 -17272
rect 7028 -17332 7092 -17328
rect 6528 -17512 6592 -17448
rect 4608 -33192 4672 -33128
rect 3008 -33552 3072 -33488
rect 7028 -17452 7092 -17448
rect 7028 -17508 7032 -17452
rect 7032 -17508 7088 -17452
rect 7088 -17508 7092 -17452
rect 7028 -17512 7092 -17508
rect 7028 -24532 7092 -24528
rect 7028 -24588 7032 -24532
rect 7032 -24588 7088 -24532
rect 7088 -24588 7092 -24532
rect 7028 -24592 7092 -24588
rect 6528 -24772 6592 -24708
rect 7028 -24712 7092 -24708
rect 7028 -24768 7032 -24712
rect 7032 -24768 7088 -24712
rect 7088 -24768 7092 -24712
rect 7028 -24772 7092 -24768
rect 7028 -24892 7092 -24888
rect 7028 -24948 7032 -24892
rect 7032 -24948 7088 -24892
rect 7088 -24948 7092 -24892
rect 7028 -24952 7092 -24948
rect 7028 -25072 7092 -25068
rect 7028 -25128 7032 -25072
rect 7032 -25128 7088 -25072
rect 7088 -25128 7092 -25072
rect 7028 -25132 7092 -25128
rect 6528 -25352 6592 -25288
rect 6208 -25752 6272 -25688
rect 7028 -25292 7092 -25288
rect 7028 -25348 7032 -25292
rect 7032 -25348 7088 -25292
rect 7088 -25348 7092 -25292
rect 7028 -25352 7092 -25348
rect 7028 -25692 7092 -25688
rect 7028 -25748 7032 -25692
rect 7032 -25748 7088 -25692
rect 7088 -25748 7092 -25692
rect 7028 -25752 7092 -25748
rect 6528 -25932 6592 -25868
rect 7028 -25872 7092 -25868
rect 7028 -25928 7032 -25872
rect 7032 -25928 7088 -25872
rect 7088 -25928 7092 -25872
rect 7028 -25932 7092 -25928
rect 7028 -32952 7092 -32948
rect 7028 -33008 7032 -32952
rect 7032 -33008 7088 -32952
rect 7088 -33008 7092 -32952
rect 7028 -33012 7092 -33008
rect 7028 -33132 7092 -33128
rect 7028 -33188 7032 -33132
rect 7032 -33188 7088 -33132
rect 7088 -33188 7092 -33132
rect 7028 -33192 7092 -33188
rect 6528 -33372 6592 -33308
rect 7028 -33312 7092 -33308
rect 7028 -33368 7032 -33312
rect 7032 -33368 7088 -33312
rect 7088 -33368 7092 -33312
rect 7028 -33372 7092 -33368
rect 7028 -33492 7092 -33488
rect 7028 -33548 7032 -33492
rect 7032 -33548 7088 -33492
rect 7088 -33548 7092 -33492
rect 7028 -33552 7092 -33548
rect 6528 -33772 6592 -33708
rect 7028 -33712 7092 -33708
rect 7028 -33768 7032 -33712
rect 7032 -33768 7088 -33712
rect 7088 -33768 7092 -33712
rect 7028 -33772 7092 -33768
rect 7028 -34772 7092 -34768
rect 7028 -34828 7032 -34772
rect 7032 -34828 7088 -34772
rect 7088 -34828 7092 -34772
rect 7028 -34832 7092 -34828
rect 6528 -52072 6592 -52008
rect 7028 -52012 7092 -52008
rect 7028 -52068 7032 -52012
rect 7032 -52068 7088 -52012
rect 7088 -52068 7092 -52012
rect 7028 -52072 7092 -52068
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
rect 6520 -7688 7100 -7680
rect 6520 -7752 6528 -7688
rect 6592 -7752 7028 -7688
rect 7092 -7752 7100 -7688
rect 6520 -7760 7100 -7752
rect 5880 -7868 7100 -7860
rect 5880 -7932 5888 -7868
rect 5952 -7932 7028 -7868
rect 7092 -7932 7100 -7868
rect 5880 -7940 7100 -7932
rect 4280 -8048 7100 -8040
rect 4280 -8112 4288 -8048
rect 4352 -8112 7028 -8048
rect 7092 -8112 7100 -8048
rect 4280 -8120 7100 -8112
rect 1080 -8228 7100 -8220
rect 1080 -8292 1088 -8228
rect 1152 -8292 7028 -8228
rect 7092 -8292 7100 -8228
rect 1080 -8300 7100 -8292
rect 6520 -8448 7100 -8440
rect 6520 -8512 6528 -8448
rect 6592 -8512 7028 -8448
rect 7092 -8512 7100 -8448
rect 6520 -8520 7100 -8512
rect 3320 -8848 7100 -8840
rect 3320 -8912 3328 -8848
rect 3392 -8912 7028 -8848
rect 7092 -8912 7100 -8848
rect 3320 -8920 7100 -8912
rect 6520 -9028 7100 -9020
rect 6520 -9092 6528 -9028
rect 6592 -9092 7028 -9028
rect 7092 -9092 7100 -9028
rect 6520 -9100 7100 -9092
rect 3640 -16108 7100 -16100
rect 3640 -16172 3648 -16108
rect 3712 -16172 7028 -16108
rect 7092 -16172 7100 -16108
rect 3640 -16180 7100 -16172
rect 6520 -16288 7100 -16280
rect 6520 -16352 6528 -16288
rect 6592 -16352 7028 -16288
rect 7092 -16352 7100 -16288
rect 6520 -16360 7100 -16352
rect 3960 -16468 7100 -16460
rect 3960 -16532 3968 -16468
rect 4032 -16532 7028 -16468
rect 7092 -16532 7100 -16468
rect 3960 -16540 7100 -16532
rect 4280 -16648 7100 -16640
rect 4280 -16712 4288 -16648
rect 4352 -16712 7028 -16648
rect 7092 -16712 7100 -16648
rect 4280 -16720 7100 -16712
rect 6520 -16868 7100 -16860
rect 6520 -16932 6528 -16868
rect 6592 -16932 7028 -16868
rect 7092 -16932 7100 -16868
rect 6520 -16940 7100 -16932
rect 3000 -17268 7100 -17260
rect 3000 -17332 3008 -17268
rect 3072 -17332 7028 -17268
rect 7092 -17332 7100 -17268
rect 3000 -17340 7100 -17332
rect 6520 -17448 7100 -17440
rect 6520 -17512 6528 -17448
rect 6592 -17512 7028 -17448
rect 7092 -17512 7100 -17448
rect 6520 -17520 7100 -17512
rect 4600 -24528 7100 -24520
rect 4600 -24592 4608 -24528
rect 4672 -24592 7028 -24528
rect 7092 -24592 7100 -24528
rect 4600 -24600 7100 -24592
rect 6520 -24708 7100 -24700
rect 6520 -24772 6528 -24708
rect 6592 -24772 7028 -24708
rect 7092 -24772 7100 -24708
rect 6520 -24780 7100 -24772
rect 3960 -24888 7100 -24880
rect 3960 -24952 3968 -24888
rect 4032 -24952 7028 -24888
rect 7092 -24952 7100 -24888
rect 3960 -24960 7100 -24952
rect 3320 -25068 7100 -25060
rect 3320 -25132 3328 -25068
rect 3392 -25132 7028 -25068
rect 7092 -25132 7100 -25068
rect 3320 -25140 7100 -25132
rect 6520 -25288 7100 -25280
rect 6520 -25352 6528 -25288
rect 6592 -25352 7028 -25288
rect 7092 -25352 7100 -25288
rect 6520 -25360 7100 -25352
rect 6200 -25688 7100 -25680
rect 6200 -25752 6208 -25688
rect 6272 -25752 7028 -25688
rect 7092 -25752 7100 -25688
rect 6200 -25760 7100 -25752
rect 6520 -25868 7100 -25860
rect 6520 -25932 6528 -25868
rect 6592 -25932 7028 -25868
rect 7092 -25932 7100 -25868
rect 6520 -25940 7100 -25932
rect 1400 -32948 7100 -32940
rect 1400 -33012 1408 -32948
rect 1472 -33012 7028 -32948
rect 7092 -33012 7100 -32948
rect 1400 -33020 7100 -33012
rect 4600 -33128 7100 -33120
rect 4600 -33192 4608 -33128
rect 4672 -33192 7028 -33128
rect 7092 -33192 7100 -33128
rect 4600 -33200 7100 -33192
rect 6520 -33308 7100 -33300
rect 6520 -33372 6528 -33308
rect 6592 -33372 7028 -33308
rect 7092 -33372 7100 -33308
rect 6520 -33380 7100 -33372
rect 3000 -33488 7100 -33480
rect 3000 -33552 3008 -33488
rect 3072 -33552 7028 -33488
rect 7092 -33552 7100 -33488
rect 3000 -33560 7100 -33552
rect 6520 -33708 7100 -33700
rect 6520 -33772 6528 -33708
rect 6592 -33772 7028 -33708
rect 7092 -33772 7100 -33708
rect 6520 -33780 7100 -33772
rect 2360 -34768 7100 -34760
rect 2360 -34832 2368 -34768
rect 2432 -34832 7028 -34768
rect 7092 -34832 7100 -34768
rect 2360 -34840 7100 -34832
rect 6520 -52008 7100 -52000
rect 6520 -52072 6528 -52008
rect 6592 -52072 7028 -52008
rect 7092 -52072 7100 -52008
rect 6520 -52080 7100 -52072
use bg_cap  bg_cap_0
timestamp 1700000000
transform 1 0 7360 0 1 -52840
box 0 600 22460 18380
use bg_core  bg_core_0
timestamp 1700000000
transform 1 0 -41844 0 1 -6374
box -120 -120 41844 6374
use bg_mirror_p  bg_mirror_p_0
timestamp 1700000000
transform 1 0 -3672 0 1 -13421
box -120 -120 3672 6327
use bg_opamp_n  bg_opamp_n_0
timestamp 1700000000
transform 1 0 -37128 0 1 -45298
box 0 0 37128 8754
use bg_opamp_p  bg_opamp_p_0
timestamp 1700000000
transform 1 0 -28056 0 1 -27315
box -120 -120 28056 13174
use bg_pnp  bg_pnp_0
timestamp 1700000000
transform 1 0 -8500 0 1 -53110
box 0 0 8500 7212
use bg_res  bg_res_0
timestamp 1700000000
transform 1 0 7360 0 1 -33800
box 0 0 5514 33800
use bg_start_n  bg_start_n_0
timestamp 1700000000
transform 1 0 -2152 0 1 -35944
box 0 0 2152 5758
use bg_start_p  bg_start_p_0
timestamp 1700000000
transform 1 0 -14268 0 1 -29466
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
string trunk_e1 5600 -49664 -21188 -14541 -6094 -2667
string trunk_e2 6240 -50952 -49504 -48376 -25720
string trunk_e3 1440 -49344 -32980
string trunk_m 5920 -21008 -14721 -7900 -5914 -2847
string trunk_ncs 1760 -45018 -42140
string trunk_nd 2080 -39442 -36824 -30646 -26855 -20568
string trunk_o1 2400 -42760 -40062 -39082 -35484 -34800 -27035 -20388
string trunk_pg 2720 -42320 -12961 -7494 -3467 -400
string trunk_r1_0 3040 -33520 -17300
string trunk_r1_1 3360 -25100 -8880
string trunk_r1_2 3680 -16140 -640
string trunk_r2_9 4640 -33160 -24560
string trunk_r2_19 4000 -24920 -16500
string trunk_r2_29 4320 -16680 -8080
string trunk_s 4960 -35304 -30466 -29186
string trunk_tail 5280 -27255 -26675 -20788 -20208 -14321 -13141
string trunk_VDD 800 -35664 -29406 -29006 -28215 -13361 -12781 -7274 -6314 -5554 -3247 -2487 -180
string trunk_VREF 1120 -8260 -5734 -3027
string trunk_VSS 6560 -53050 -52040 -51438 -50150 -48862 -47574 -45958 -45238 -44838 -42540 -39842 -39622 -36604 -35884 -35124 -33740 -33340 -30246 -28435 -25900 -25320 -24740 -17480 -16900 -16320 -9060 -8480 -7720 -460 -60
<< end >>
