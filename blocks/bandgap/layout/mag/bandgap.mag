magic
tech sky130A
magscale 1 2
timestamp 1797389303
<< checkpaint >>
rect -43224 -13841 1260 1260
rect -29436 -27735 1260 -13841
rect -15648 -29886 1260 -27735
rect -3412 -34324 1260 -29886
rect -38388 -45598 1260 -34324
rect 6100 -26548 19750 1260
rect 6100 -32500 17120 -26548
rect 6100 -52800 31080 -32500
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
rect 0 -430 2760 -428
rect 7022 -430 7098 -422
rect 2682 -438 2758 -430
rect 7022 -432 7360 -430
rect 7022 -488 7032 -432
rect 7088 -488 7360 -432
rect 7022 -490 7360 -488
rect 7022 -498 7098 -490
rect 7060 -602 7360 -590
rect 7022 -612 7360 -602
rect 7022 -668 7032 -612
rect 7088 -668 7360 -612
rect 7022 -678 7360 -668
rect 7060 -690 7360 -678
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
rect 7022 -5562 7098 -5554
rect 7022 -5564 7360 -5562
rect 7022 -5620 7032 -5564
rect 7088 -5620 7360 -5564
rect 7022 -5622 7360 -5620
rect 7022 -5630 7098 -5622
rect 1082 -5704 1158 -5696
rect 0 -5706 1160 -5704
rect 0 -5762 1092 -5706
rect 1148 -5762 1160 -5706
rect 7060 -5734 7360 -5722
rect 0 -5764 1160 -5762
rect 7022 -5744 7360 -5734
rect 1082 -5772 1158 -5764
rect 7022 -5800 7032 -5744
rect 7088 -5800 7360 -5744
rect 7022 -5810 7360 -5800
rect 7060 -5822 7360 -5810
rect 5882 -5884 5958 -5876
rect 0 -5886 5960 -5884
rect 0 -5942 5892 -5886
rect 5948 -5942 5960 -5886
rect 0 -5944 5960 -5942
rect 7022 -5922 7098 -5914
rect 7022 -5924 7360 -5922
rect 5882 -5952 5958 -5944
rect 7022 -5980 7032 -5924
rect 7088 -5980 7360 -5924
rect 7022 -5982 7360 -5980
rect 7022 -5990 7098 -5982
rect 5562 -6064 5638 -6056
rect 0 -6066 5640 -6064
rect 0 -6122 5572 -6066
rect 5628 -6122 5640 -6066
rect 0 -6124 5640 -6122
rect 7022 -6102 7098 -6094
rect 7022 -6104 7360 -6102
rect 5562 -6132 5638 -6124
rect 7022 -6160 7032 -6104
rect 7088 -6160 7360 -6104
rect 7022 -6162 7360 -6160
rect 7022 -6170 7098 -6162
rect 0 -6286 840 -6264
rect 0 -6342 772 -6286
rect 828 -6342 840 -6286
rect 7060 -6314 7360 -6302
rect 0 -6364 840 -6342
rect 7022 -6324 7360 -6314
rect 7022 -6380 7032 -6324
rect 7088 -6380 7360 -6324
rect 7022 -6390 7360 -6380
rect 7060 -6402 7360 -6390
rect 2682 -6504 2758 -6496
rect 0 -6506 2760 -6504
rect 0 -6562 2692 -6506
rect 2748 -6562 2760 -6506
rect 0 -6564 2760 -6562
rect 2682 -6572 2758 -6564
rect 7060 -6714 7360 -6702
rect 7022 -6724 7360 -6714
rect 7022 -6780 7032 -6724
rect 7088 -6780 7360 -6724
rect 7022 -6790 7360 -6780
rect 7060 -6802 7360 -6790
rect 7022 -6902 7098 -6894
rect 7022 -6904 7360 -6902
rect 7022 -6960 7032 -6904
rect 7088 -6960 7360 -6904
rect 7022 -6962 7360 -6960
rect 7022 -6970 7098 -6962
rect 0 -11793 840 -11771
rect 0 -11849 772 -11793
rect 828 -11849 840 -11793
rect 0 -11871 840 -11849
rect 7022 -11854 7098 -11846
rect 7022 -11856 7360 -11854
rect 7022 -11912 7032 -11856
rect 7088 -11912 7360 -11856
rect 7022 -11914 7360 -11912
rect 7022 -11922 7098 -11914
rect 2682 -11971 2758 -11963
rect 0 -11973 2760 -11971
rect 0 -12029 2692 -11973
rect 2748 -12029 2760 -11973
rect 7060 -12026 7360 -12014
rect 0 -12031 2760 -12029
rect 2682 -12039 2758 -12031
rect 7022 -12036 7360 -12026
rect 7022 -12092 7032 -12036
rect 7088 -12092 7360 -12036
rect 7022 -12102 7360 -12092
rect 7060 -12114 7360 -12102
rect 5242 -12151 5318 -12143
rect 0 -12153 5320 -12151
rect 0 -12209 5252 -12153
rect 5308 -12209 5320 -12153
rect 0 -12211 5320 -12209
rect 5242 -12219 5318 -12211
rect 7022 -12214 7098 -12206
rect 7022 -12216 7360 -12214
rect 7022 -12272 7032 -12216
rect 7088 -12272 7360 -12216
rect 7022 -12274 7360 -12272
rect 7022 -12282 7098 -12274
rect 0 -12373 840 -12351
rect 0 -12429 772 -12373
rect 828 -12429 840 -12373
rect 0 -12451 840 -12429
rect 7022 -12394 7098 -12386
rect 7022 -12396 7360 -12394
rect 7022 -12452 7032 -12396
rect 7088 -12452 7360 -12396
rect 7022 -12454 7360 -12452
rect 7022 -12462 7098 -12454
rect 7060 -12606 7360 -12594
rect 7022 -12616 7360 -12606
rect 7022 -12672 7032 -12616
rect 7088 -12672 7360 -12616
rect 7022 -12682 7360 -12672
rect 7060 -12694 7360 -12682
rect 7022 -13014 7098 -13006
rect 7022 -13016 7360 -13014
rect 7022 -13072 7032 -13016
rect 7088 -13072 7360 -13016
rect 7022 -13074 7360 -13072
rect 7022 -13082 7098 -13074
rect 7060 -13186 7360 -13174
rect 7022 -13196 7360 -13186
rect 7022 -13252 7032 -13196
rect 7088 -13252 7360 -13196
rect 7022 -13262 7360 -13252
rect 7060 -13274 7360 -13262
rect 0 -13333 840 -13311
rect 0 -13389 772 -13333
rect 828 -13389 840 -13333
rect 0 -13411 840 -13389
rect 5562 -13551 5638 -13543
rect 0 -13553 5640 -13551
rect 0 -13609 5572 -13553
rect 5628 -13609 5640 -13553
rect 0 -13611 5640 -13609
rect 5562 -13619 5638 -13611
rect 5882 -13731 5958 -13723
rect 0 -13733 5960 -13731
rect 0 -13789 5892 -13733
rect 5948 -13789 5960 -13733
rect 0 -13791 5960 -13789
rect 5882 -13799 5958 -13791
rect 7022 -18146 7098 -18138
rect 7022 -18148 7360 -18146
rect 7022 -18204 7032 -18148
rect 7088 -18204 7360 -18148
rect 7022 -18206 7360 -18204
rect 7022 -18214 7098 -18206
rect 7060 -18318 7360 -18306
rect 7022 -18328 7360 -18318
rect 7022 -18384 7032 -18328
rect 7088 -18384 7360 -18328
rect 7022 -18394 7360 -18384
rect 7060 -18406 7360 -18394
rect 7022 -18506 7098 -18498
rect 7022 -18508 7360 -18506
rect 7022 -18564 7032 -18508
rect 7088 -18564 7360 -18508
rect 7022 -18566 7360 -18564
rect 7022 -18574 7098 -18566
rect 7022 -18686 7098 -18678
rect 7022 -18688 7360 -18686
rect 7022 -18744 7032 -18688
rect 7088 -18744 7360 -18688
rect 7022 -18746 7360 -18744
rect 7022 -18754 7098 -18746
rect 7060 -18898 7360 -18886
rect 7022 -18908 7360 -18898
rect 7022 -18964 7032 -18908
rect 7088 -18964 7360 -18908
rect 7022 -18974 7360 -18964
rect 7060 -18986 7360 -18974
rect 5242 -19218 5318 -19210
rect 0 -19220 5320 -19218
rect 0 -19276 5252 -19220
rect 5308 -19276 5320 -19220
rect 0 -19278 5320 -19276
rect 5242 -19286 5318 -19278
rect 7022 -19306 7098 -19298
rect 7022 -19308 7360 -19306
rect 7022 -19364 7032 -19308
rect 7088 -19364 7360 -19308
rect 7022 -19366 7360 -19364
rect 7022 -19374 7098 -19366
rect 2362 -19398 2438 -19390
rect 0 -19400 2440 -19398
rect 0 -19456 2372 -19400
rect 2428 -19456 2440 -19400
rect 0 -19458 2440 -19456
rect 2362 -19466 2438 -19458
rect 7060 -19478 7360 -19466
rect 7022 -19488 7360 -19478
rect 7022 -19544 7032 -19488
rect 7088 -19544 7360 -19488
rect 7022 -19554 7360 -19544
rect 7060 -19566 7360 -19554
rect 2042 -19578 2118 -19570
rect 0 -19580 2120 -19578
rect 0 -19636 2052 -19580
rect 2108 -19636 2120 -19580
rect 0 -19638 2120 -19636
rect 2042 -19646 2118 -19638
rect 0 -19800 840 -19778
rect 0 -19856 772 -19800
rect 828 -19856 840 -19800
rect 0 -19878 840 -19856
rect 5882 -20018 5958 -20010
rect 0 -20020 5960 -20018
rect 0 -20076 5892 -20020
rect 5948 -20076 5960 -20020
rect 0 -20078 5960 -20076
rect 5882 -20086 5958 -20078
rect 5562 -20198 5638 -20190
rect 0 -20200 5640 -20198
rect 0 -20256 5572 -20200
rect 5628 -20256 5640 -20200
rect 0 -20258 5640 -20256
rect 5562 -20266 5638 -20258
rect 7022 -24438 7098 -24430
rect 7022 -24440 7360 -24438
rect 7022 -24496 7032 -24440
rect 7088 -24496 7360 -24440
rect 7022 -24498 7360 -24496
rect 7022 -24506 7098 -24498
rect 7060 -24610 7360 -24598
rect 7022 -24620 7360 -24610
rect 7022 -24676 7032 -24620
rect 7088 -24676 7360 -24620
rect 7022 -24686 7360 -24676
rect 7060 -24698 7360 -24686
rect 7022 -24798 7098 -24790
rect 7022 -24800 7360 -24798
rect 7022 -24856 7032 -24800
rect 7088 -24856 7360 -24800
rect 7022 -24858 7360 -24856
rect 7022 -24866 7098 -24858
rect 7022 -24978 7098 -24970
rect 7022 -24980 7360 -24978
rect 7022 -25036 7032 -24980
rect 7088 -25036 7360 -24980
rect 7022 -25038 7360 -25036
rect 7022 -25046 7098 -25038
rect 7060 -25190 7360 -25178
rect 7022 -25200 7360 -25190
rect 7022 -25256 7032 -25200
rect 7088 -25256 7360 -25200
rect 7022 -25266 7360 -25256
rect 7060 -25278 7360 -25266
rect 5242 -25685 5318 -25677
rect 0 -25687 5320 -25685
rect 0 -25743 5252 -25687
rect 5308 -25743 5320 -25687
rect 0 -25745 5320 -25743
rect 5242 -25753 5318 -25745
rect 2042 -25865 2118 -25857
rect 0 -25867 2120 -25865
rect 0 -25923 2052 -25867
rect 2108 -25923 2120 -25867
rect 7060 -25910 7360 -25898
rect 0 -25925 2120 -25923
rect 7022 -25920 7360 -25910
rect 2042 -25933 2118 -25925
rect 7022 -25976 7032 -25920
rect 7088 -25976 7360 -25920
rect 7022 -25986 7360 -25976
rect 7060 -25998 7360 -25986
rect 2362 -26045 2438 -26037
rect 0 -26047 2440 -26045
rect 0 -26103 2372 -26047
rect 2428 -26103 2440 -26047
rect 0 -26105 2440 -26103
rect 2362 -26113 2438 -26105
rect 0 -26267 840 -26245
rect 0 -26323 772 -26267
rect 828 -26323 840 -26267
rect 0 -26345 840 -26323
rect 0 -27227 840 -27205
rect 0 -27283 772 -27227
rect 828 -27283 840 -27227
rect 0 -27305 840 -27283
rect 0 -27447 6600 -27425
rect 0 -27503 6532 -27447
rect 6588 -27503 6600 -27447
rect 0 -27525 6600 -27503
rect 0 -28018 840 -27996
rect 0 -28074 772 -28018
rect 828 -28074 840 -28018
rect 0 -28096 840 -28074
rect 4922 -28196 4998 -28188
rect 0 -28198 5000 -28196
rect 0 -28254 4932 -28198
rect 4988 -28254 5000 -28198
rect 0 -28256 5000 -28254
rect 4922 -28264 4998 -28256
rect 7022 -28336 7098 -28328
rect 7022 -28338 7360 -28336
rect 7022 -28394 7032 -28338
rect 7088 -28394 7360 -28338
rect 7022 -28396 7360 -28394
rect 0 -28418 840 -28396
rect 7022 -28404 7098 -28396
rect 0 -28474 772 -28418
rect 828 -28474 840 -28418
rect 0 -28496 840 -28474
rect 0 -29258 6600 -29236
rect 0 -29314 6532 -29258
rect 6588 -29314 6600 -29258
rect 0 -29336 6600 -29314
rect 7022 -29304 7098 -29296
rect 7022 -29306 7360 -29304
rect 7022 -29362 7032 -29306
rect 7088 -29362 7360 -29306
rect 7022 -29364 7360 -29362
rect 7022 -29372 7098 -29364
rect 7022 -29464 7098 -29456
rect 7022 -29466 7360 -29464
rect 4922 -29476 4998 -29468
rect 0 -29478 5000 -29476
rect 0 -29534 4932 -29478
rect 4988 -29534 5000 -29478
rect 7022 -29522 7032 -29466
rect 7088 -29522 7360 -29466
rect 7022 -29524 7360 -29522
rect 7022 -29532 7098 -29524
rect 0 -29536 5000 -29534
rect 4922 -29544 4998 -29536
rect 7022 -29624 7098 -29616
rect 7022 -29626 7360 -29624
rect 2042 -29656 2118 -29648
rect 0 -29658 2120 -29656
rect 0 -29714 2052 -29658
rect 2108 -29714 2120 -29658
rect 7022 -29682 7032 -29626
rect 7088 -29682 7360 -29626
rect 7022 -29684 7360 -29682
rect 7022 -29692 7098 -29684
rect 0 -29716 2120 -29714
rect 2042 -29724 2118 -29716
rect 7022 -30912 7098 -30904
rect 7022 -30914 7360 -30912
rect 7022 -30970 7032 -30914
rect 7088 -30970 7360 -30914
rect 7022 -30972 7360 -30970
rect 7022 -30980 7098 -30972
rect 7060 -33002 7360 -32990
rect 7022 -33012 7360 -33002
rect 7022 -33068 7032 -33012
rect 7088 -33068 7360 -33012
rect 7022 -33078 7360 -33068
rect 7060 -33090 7360 -33078
rect 7022 -34070 7098 -34062
rect 7022 -34072 7360 -34070
rect 0 -34136 6600 -34114
rect 0 -34192 6532 -34136
rect 6588 -34192 6600 -34136
rect 7022 -34128 7032 -34072
rect 7088 -34128 7360 -34072
rect 7022 -34130 7360 -34128
rect 7022 -34138 7098 -34130
rect 0 -34214 6600 -34192
rect 4922 -34314 4998 -34306
rect 0 -34316 5000 -34314
rect 0 -34372 4932 -34316
rect 4988 -34372 5000 -34316
rect 0 -34374 5000 -34372
rect 4922 -34382 4998 -34374
rect 2362 -34494 2438 -34486
rect 0 -34496 2440 -34494
rect 0 -34552 2372 -34496
rect 2428 -34552 2440 -34496
rect 0 -34554 2440 -34552
rect 2362 -34562 2438 -34554
rect 0 -34676 840 -34654
rect 0 -34732 772 -34676
rect 828 -34732 840 -34676
rect 0 -34754 840 -34732
rect 0 -34896 6600 -34874
rect 0 -34952 6532 -34896
rect 6588 -34952 6600 -34896
rect 0 -34974 6600 -34952
rect 0 -35616 6600 -35594
rect 0 -35672 6532 -35616
rect 6588 -35672 6600 -35616
rect 0 -35694 6600 -35672
rect 2042 -35834 2118 -35826
rect 0 -35836 2120 -35834
rect 0 -35892 2052 -35836
rect 2108 -35892 2120 -35836
rect 0 -35894 2120 -35892
rect 2042 -35902 2118 -35894
rect 2362 -38092 2438 -38084
rect 0 -38094 2440 -38092
rect 0 -38150 2372 -38094
rect 2428 -38150 2440 -38094
rect 0 -38152 2440 -38150
rect 2362 -38160 2438 -38152
rect 2042 -38452 2118 -38444
rect 0 -38454 2120 -38452
rect 0 -38510 2052 -38454
rect 2108 -38510 2120 -38454
rect 0 -38512 2120 -38510
rect 2042 -38520 2118 -38512
rect 0 -38634 6600 -38612
rect 0 -38690 6532 -38634
rect 6588 -38690 6600 -38634
rect 0 -38712 6600 -38690
rect 0 -38854 6600 -38832
rect 0 -38910 6532 -38854
rect 6588 -38910 6600 -38854
rect 0 -38932 6600 -38910
rect 2362 -39072 2438 -39064
rect 0 -39074 2440 -39072
rect 0 -39130 2372 -39074
rect 2428 -39130 2440 -39074
rect 0 -39132 2440 -39130
rect 2362 -39140 2438 -39132
rect 1722 -41150 1798 -41142
rect 0 -41152 1800 -41150
rect 0 -41208 1732 -41152
rect 1788 -41208 1800 -41152
rect 0 -41210 1800 -41208
rect 1722 -41218 1798 -41210
rect 2682 -41330 2758 -41322
rect 0 -41332 2760 -41330
rect 0 -41388 2692 -41332
rect 2748 -41388 2760 -41332
rect 0 -41390 2760 -41388
rect 2682 -41398 2758 -41390
rect 0 -41552 6600 -41530
rect 0 -41608 6532 -41552
rect 6588 -41608 6600 -41552
rect 0 -41630 6600 -41608
rect 2362 -41770 2438 -41762
rect 0 -41772 2440 -41770
rect 0 -41828 2372 -41772
rect 2428 -41828 2440 -41772
rect 0 -41830 2440 -41828
rect 2362 -41838 2438 -41830
rect 0 -43850 6600 -43828
rect 0 -43906 6532 -43850
rect 6588 -43906 6600 -43850
rect 0 -43928 6600 -43906
rect 1722 -44028 1798 -44020
rect 0 -44030 1800 -44028
rect 0 -44086 1732 -44030
rect 1788 -44086 1800 -44030
rect 0 -44088 1800 -44086
rect 1722 -44096 1798 -44088
rect 0 -44250 6600 -44228
rect 0 -44306 6532 -44250
rect 6588 -44306 6600 -44250
rect 0 -44328 6600 -44306
rect 7060 -51302 7360 -51290
rect 7022 -51312 7360 -51302
rect 7022 -51368 7032 -51312
rect 7088 -51368 7360 -51312
rect 7022 -51378 7360 -51368
rect 7060 -51390 7360 -51378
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
rect 7032 -5620 7088 -5564
rect 1092 -5762 1148 -5706
rect 7032 -5800 7088 -5744
rect 5892 -5942 5948 -5886
rect 7032 -5980 7088 -5924
rect 5572 -6122 5628 -6066
rect 7032 -6160 7088 -6104
rect 772 -6342 828 -6286
rect 7032 -6380 7088 -6324
rect 2692 -6562 2748 -6506
rect 7032 -6780 7088 -6724
rect 7032 -6960 7088 -6904
rect 772 -11849 828 -11793
rect 7032 -11912 7088 -11856
rect 2692 -12029 2748 -11973
rect 7032 -12092 7088 -12036
rect 5252 -12209 5308 -12153
rect 7032 -12272 7088 -12216
rect 772 -12429 828 -12373
rect 7032 -12452 7088 -12396
rect 7032 -12672 7088 -12616
rect 7032 -13072 7088 -13016
rect 7032 -13252 7088 -13196
rect 772 -13389 828 -13333
rect 5572 -13609 5628 -13553
rect 5892 -13789 5948 -13733
rect 7032 -18204 7088 -18148
rect 7032 -18384 7088 -18328
rect 7032 -18564 7088 -18508
rect 7032 -18744 7088 -18688
rect 7032 -18964 7088 -18908
rect 5252 -19276 5308 -19220
rect 7032 -19364 7088 -19308
rect 2372 -19456 2428 -19400
rect 7032 -19544 7088 -19488
rect 2052 -19636 2108 -19580
rect 772 -19856 828 -19800
rect 5892 -20076 5948 -20020
rect 5572 -20256 5628 -20200
rect 7032 -24496 7088 -24440
rect 7032 -24676 7088 -24620
rect 7032 -24856 7088 -24800
rect 7032 -25036 7088 -24980
rect 7032 -25256 7088 -25200
rect 5252 -25743 5308 -25687
rect 2052 -25923 2108 -25867
rect 7032 -25976 7088 -25920
rect 2372 -26103 2428 -26047
rect 772 -26323 828 -26267
rect 772 -27283 828 -27227
rect 6532 -27503 6588 -27447
rect 772 -28074 828 -28018
rect 4932 -28254 4988 -28198
rect 7032 -28394 7088 -28338
rect 772 -28474 828 -28418
rect 6532 -29314 6588 -29258
rect 7032 -29362 7088 -29306
rect 4932 -29534 4988 -29478
rect 7032 -29522 7088 -29466
rect 2052 -29714 2108 -29658
rect 7032 -29682 7088 -29626
rect 7032 -30970 7088 -30914
rect 7032 -33068 7088 -33012
rect 6532 -34192 6588 -34136
rect 7032 -34128 7088 -34072
rect 4932 -34372 4988 -34316
rect 2372 -34552 2428 -34496
rect 772 -34732 828 -34676
rect 6532 -34952 6588 -34896
rect 6532 -35672 6588 -35616
rect 2052 -35892 2108 -35836
rect 2372 -38150 2428 -38094
rect 2052 -38510 2108 -38454
rect 6532 -38690 6588 -38634
rect 6532 -38910 6588 -38854
rect 2372 -39130 2428 -39074
rect 1732 -41208 1788 -41152
rect 2692 -41388 2748 -41332
rect 6532 -41608 6588 -41552
rect 2372 -41828 2428 -41772
rect 6532 -43906 6588 -43850
rect 1732 -44086 1788 -44030
rect 6532 -44306 6588 -44250
rect 7032 -51368 7088 -51312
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
rect 1060 -2999 1180 -2827
rect 1060 -3055 1092 -2999
rect 1148 -3055 1180 -2999
rect 1060 -5706 1180 -3055
rect 1060 -5762 1092 -5706
rect 1148 -5762 1180 -5706
rect 1060 -6100 1180 -5762
rect 1060 -6164 1088 -6100
rect 1152 -6164 1180 -6100
rect 1060 -6332 1180 -6164
rect 2660 -3439 2780 -428
rect 2660 -3495 2692 -3439
rect 2748 -3495 2780 -3439
rect 700 -11793 900 -6342
rect 700 -11849 772 -11793
rect 828 -11849 900 -11793
rect 700 -12373 900 -11849
rect 700 -12429 772 -12373
rect 828 -12429 900 -12373
rect 700 -13333 900 -12429
rect 700 -13389 772 -13333
rect 828 -13389 900 -13333
rect 700 -19800 900 -13389
rect 2660 -6506 2780 -3495
rect 2660 -6562 2692 -6506
rect 2748 -6562 2780 -6506
rect 2660 -11973 2780 -6562
rect 2660 -12029 2692 -11973
rect 2748 -12029 2780 -11973
rect 2340 -19400 2460 -19228
rect 700 -19856 772 -19800
rect 828 -19856 900 -19800
rect 700 -26267 900 -19856
rect 2020 -19580 2140 -19408
rect 2020 -19636 2052 -19580
rect 2108 -19636 2140 -19580
rect 700 -26323 772 -26267
rect 828 -26323 900 -26267
rect 700 -27227 900 -26323
rect 700 -27283 772 -27227
rect 828 -27283 900 -27227
rect 700 -28018 900 -27283
rect 700 -28074 772 -28018
rect 828 -28074 900 -28018
rect 700 -28418 900 -28074
rect 700 -28474 772 -28418
rect 828 -28474 900 -28418
rect 700 -34676 900 -28474
rect 1380 -24436 1500 -24268
rect 1380 -24500 1408 -24436
rect 1472 -24500 1500 -24436
rect 1380 -29302 1500 -24500
rect 1380 -29366 1408 -29302
rect 1472 -29366 1500 -29302
rect 1380 -29534 1500 -29366
rect 2020 -25867 2140 -19636
rect 2020 -25923 2052 -25867
rect 2108 -25923 2140 -25867
rect 700 -34732 772 -34676
rect 828 -34732 900 -34676
rect 700 -34904 900 -34732
rect 2020 -29658 2140 -25923
rect 2020 -29714 2052 -29658
rect 2108 -29714 2140 -29658
rect 2020 -35836 2140 -29714
rect 2020 -35892 2052 -35836
rect 2108 -35892 2140 -35836
rect 2020 -38454 2140 -35892
rect 2020 -38510 2052 -38454
rect 2108 -38510 2140 -38454
rect 2020 -38682 2140 -38510
rect 2340 -19456 2372 -19400
rect 2428 -19456 2460 -19400
rect 2340 -26047 2460 -19456
rect 2340 -26103 2372 -26047
rect 2428 -26103 2460 -26047
rect 2340 -34068 2460 -26103
rect 2340 -34132 2368 -34068
rect 2432 -34132 2460 -34068
rect 2340 -34496 2460 -34132
rect 2340 -34552 2372 -34496
rect 2428 -34552 2460 -34496
rect 2340 -38094 2460 -34552
rect 2340 -38150 2372 -38094
rect 2428 -38150 2460 -38094
rect 2340 -39074 2460 -38150
rect 2340 -39130 2372 -39074
rect 2428 -39130 2460 -39074
rect 1700 -41152 1820 -40980
rect 1700 -41208 1732 -41152
rect 1788 -41208 1820 -41152
rect 1700 -44030 1820 -41208
rect 2340 -41772 2460 -39130
rect 2660 -41332 2780 -12029
rect 2980 -428 3100 -260
rect 2980 -492 3008 -428
rect 3072 -492 3100 -428
rect 2980 -12392 3100 -492
rect 6460 -608 6660 -92
rect 6990 -28 7130 -22
rect 6990 -92 7028 -28
rect 7092 -92 7130 -28
rect 6990 -98 7130 -92
rect 7020 -100 7100 -98
rect 7020 -422 7100 -420
rect 6990 -428 7130 -422
rect 6990 -492 7028 -428
rect 7092 -492 7130 -428
rect 6990 -498 7130 -492
rect 7020 -500 7100 -498
rect 7020 -602 7100 -600
rect 6460 -672 6528 -608
rect 6592 -672 6660 -608
rect 5540 -2639 5660 -2467
rect 5540 -2695 5572 -2639
rect 5628 -2695 5660 -2639
rect 3940 -5560 4060 -5392
rect 3940 -5624 3968 -5560
rect 4032 -5624 4060 -5560
rect 2980 -12456 3008 -12392
rect 3072 -12456 3100 -12392
rect 2980 -12624 3100 -12456
rect 3300 -6900 3420 -6732
rect 3300 -6964 3328 -6900
rect 3392 -6964 3420 -6900
rect 3300 -18144 3420 -6964
rect 3940 -11852 4060 -5624
rect 3940 -11916 3968 -11852
rect 4032 -11916 4060 -11852
rect 3940 -12084 4060 -11916
rect 5540 -6066 5660 -2695
rect 5540 -6122 5572 -6066
rect 5628 -6122 5660 -6066
rect 4260 -12212 4380 -12044
rect 4260 -12276 4288 -12212
rect 4352 -12276 4380 -12212
rect 3300 -18208 3328 -18144
rect 3392 -18208 3420 -18144
rect 3300 -18376 3420 -18208
rect 3620 -13012 3740 -12844
rect 3620 -13076 3648 -13012
rect 3712 -13076 3740 -13012
rect 3620 -24796 3740 -13076
rect 4260 -18504 4380 -12276
rect 4260 -18568 4288 -18504
rect 4352 -18568 4380 -18504
rect 5220 -12153 5340 -11981
rect 5220 -12209 5252 -12153
rect 5308 -12209 5340 -12153
rect 4260 -18736 4380 -18568
rect 4580 -18684 4700 -18516
rect 3620 -24860 3648 -24796
rect 3712 -24860 3740 -24796
rect 3620 -25028 3740 -24860
rect 4580 -18748 4608 -18684
rect 4672 -18748 4700 -18684
rect 4580 -24976 4700 -18748
rect 4580 -25040 4608 -24976
rect 4672 -25040 4700 -24976
rect 4580 -25208 4700 -25040
rect 5220 -19220 5340 -12209
rect 5220 -19276 5252 -19220
rect 5308 -19276 5340 -19220
rect 5220 -25687 5340 -19276
rect 5220 -25743 5252 -25687
rect 5308 -25743 5340 -25687
rect 5220 -25915 5340 -25743
rect 5540 -13553 5660 -6122
rect 5540 -13609 5572 -13553
rect 5628 -13609 5660 -13553
rect 5540 -20200 5660 -13609
rect 5540 -20256 5572 -20200
rect 5628 -20256 5660 -20200
rect 5860 -2819 5980 -2647
rect 5860 -2875 5892 -2819
rect 5948 -2875 5980 -2819
rect 5860 -5886 5980 -2875
rect 5860 -5920 5892 -5886
rect 5948 -5920 5980 -5886
rect 5860 -5984 5888 -5920
rect 5952 -5984 5980 -5920
rect 5860 -13733 5980 -5984
rect 5860 -13789 5892 -13733
rect 5948 -13789 5980 -13733
rect 5860 -20020 5980 -13789
rect 6460 -5740 6660 -672
rect 6990 -608 7130 -602
rect 6990 -672 7028 -608
rect 7092 -672 7130 -608
rect 6990 -678 7130 -672
rect 7020 -680 7100 -678
rect 7020 -5554 7100 -5552
rect 6990 -5560 7130 -5554
rect 6990 -5624 7028 -5560
rect 7092 -5624 7130 -5560
rect 6990 -5630 7130 -5624
rect 7020 -5632 7100 -5630
rect 7020 -5734 7100 -5732
rect 6460 -5804 6528 -5740
rect 6592 -5804 6660 -5740
rect 6460 -6320 6660 -5804
rect 6990 -5740 7130 -5734
rect 6990 -5804 7028 -5740
rect 7092 -5804 7130 -5740
rect 6990 -5810 7130 -5804
rect 7020 -5812 7100 -5810
rect 7020 -5914 7100 -5912
rect 6990 -5920 7130 -5914
rect 6990 -5984 7028 -5920
rect 7092 -5984 7130 -5920
rect 6990 -5990 7130 -5984
rect 7020 -5992 7100 -5990
rect 7020 -6094 7100 -6092
rect 6990 -6100 7130 -6094
rect 6990 -6164 7028 -6100
rect 7092 -6164 7130 -6100
rect 6990 -6170 7130 -6164
rect 7020 -6172 7100 -6170
rect 7020 -6314 7100 -6312
rect 6460 -6384 6528 -6320
rect 6592 -6384 6660 -6320
rect 6460 -6720 6660 -6384
rect 6990 -6320 7130 -6314
rect 6990 -6384 7028 -6320
rect 7092 -6384 7130 -6320
rect 6990 -6390 7130 -6384
rect 7020 -6392 7100 -6390
rect 7020 -6714 7100 -6712
rect 6460 -6784 6528 -6720
rect 6592 -6784 6660 -6720
rect 6460 -12032 6660 -6784
rect 6990 -6720 7130 -6714
rect 6990 -6784 7028 -6720
rect 7092 -6784 7130 -6720
rect 6990 -6790 7130 -6784
rect 7020 -6792 7100 -6790
rect 7020 -6894 7100 -6892
rect 6990 -6900 7130 -6894
rect 6990 -6964 7028 -6900
rect 7092 -6964 7130 -6900
rect 6990 -6970 7130 -6964
rect 7020 -6972 7100 -6970
rect 7020 -11846 7100 -11844
rect 6990 -11852 7130 -11846
rect 6990 -11916 7028 -11852
rect 7092 -11916 7130 -11852
rect 6990 -11922 7130 -11916
rect 7020 -11924 7100 -11922
rect 7020 -12026 7100 -12024
rect 6460 -12096 6528 -12032
rect 6592 -12096 6660 -12032
rect 6460 -12612 6660 -12096
rect 6990 -12032 7130 -12026
rect 6990 -12096 7028 -12032
rect 7092 -12096 7130 -12032
rect 6990 -12102 7130 -12096
rect 7020 -12104 7100 -12102
rect 7020 -12206 7100 -12204
rect 6990 -12212 7130 -12206
rect 6990 -12276 7028 -12212
rect 7092 -12276 7130 -12212
rect 6990 -12282 7130 -12276
rect 7020 -12284 7100 -12282
rect 7020 -12386 7100 -12384
rect 6990 -12392 7130 -12386
rect 6990 -12456 7028 -12392
rect 7092 -12456 7130 -12392
rect 6990 -12462 7130 -12456
rect 7020 -12464 7100 -12462
rect 7020 -12606 7100 -12604
rect 6460 -12676 6528 -12612
rect 6592 -12676 6660 -12612
rect 6460 -13192 6660 -12676
rect 6990 -12612 7130 -12606
rect 6990 -12676 7028 -12612
rect 7092 -12676 7130 -12612
rect 6990 -12682 7130 -12676
rect 7020 -12684 7100 -12682
rect 7020 -13006 7100 -13004
rect 6990 -13012 7130 -13006
rect 6990 -13076 7028 -13012
rect 7092 -13076 7130 -13012
rect 6990 -13082 7130 -13076
rect 7020 -13084 7100 -13082
rect 7020 -13186 7100 -13184
rect 6460 -13256 6528 -13192
rect 6592 -13256 6660 -13192
rect 6460 -18324 6660 -13256
rect 6990 -13192 7130 -13186
rect 6990 -13256 7028 -13192
rect 7092 -13256 7130 -13192
rect 6990 -13262 7130 -13256
rect 7020 -13264 7100 -13262
rect 7020 -18138 7100 -18136
rect 6990 -18144 7130 -18138
rect 6990 -18208 7028 -18144
rect 7092 -18208 7130 -18144
rect 6990 -18214 7130 -18208
rect 7020 -18216 7100 -18214
rect 7020 -18318 7100 -18316
rect 6460 -18388 6528 -18324
rect 6592 -18388 6660 -18324
rect 6460 -18904 6660 -18388
rect 6990 -18324 7130 -18318
rect 6990 -18388 7028 -18324
rect 7092 -18388 7130 -18324
rect 6990 -18394 7130 -18388
rect 7020 -18396 7100 -18394
rect 7020 -18498 7100 -18496
rect 6990 -18504 7130 -18498
rect 6990 -18568 7028 -18504
rect 7092 -18568 7130 -18504
rect 6990 -18574 7130 -18568
rect 7020 -18576 7100 -18574
rect 7020 -18678 7100 -18676
rect 6990 -18684 7130 -18678
rect 6990 -18748 7028 -18684
rect 7092 -18748 7130 -18684
rect 6990 -18754 7130 -18748
rect 7020 -18756 7100 -18754
rect 7020 -18898 7100 -18896
rect 6460 -18968 6528 -18904
rect 6592 -18968 6660 -18904
rect 5860 -20076 5892 -20020
rect 5948 -20076 5980 -20020
rect 5860 -20248 5980 -20076
rect 6180 -19304 6300 -19136
rect 6180 -19368 6208 -19304
rect 6272 -19368 6300 -19304
rect 4900 -28198 5020 -28026
rect 4900 -28254 4932 -28198
rect 4988 -28254 5020 -28198
rect 4900 -29478 5020 -28254
rect 4900 -29534 4932 -29478
rect 4988 -29534 5020 -29478
rect 4900 -34316 5020 -29534
rect 5540 -29622 5660 -20256
rect 5540 -29686 5568 -29622
rect 5632 -29686 5660 -29622
rect 5540 -29854 5660 -29686
rect 6180 -28334 6300 -19368
rect 6180 -28398 6208 -28334
rect 6272 -28398 6300 -28334
rect 6180 -29462 6300 -28398
rect 6180 -29526 6208 -29462
rect 6272 -29526 6300 -29462
rect 6180 -30910 6300 -29526
rect 6180 -30974 6208 -30910
rect 6272 -30974 6300 -30910
rect 6180 -31142 6300 -30974
rect 6460 -19484 6660 -18968
rect 6990 -18904 7130 -18898
rect 6990 -18968 7028 -18904
rect 7092 -18968 7130 -18904
rect 6990 -18974 7130 -18968
rect 7020 -18976 7100 -18974
rect 7020 -19298 7100 -19296
rect 6990 -19304 7130 -19298
rect 6990 -19368 7028 -19304
rect 7092 -19368 7130 -19304
rect 6990 -19374 7130 -19368
rect 7020 -19376 7100 -19374
rect 7020 -19478 7100 -19476
rect 6460 -19548 6528 -19484
rect 6592 -19548 6660 -19484
rect 6460 -24616 6660 -19548
rect 6990 -19484 7130 -19478
rect 6990 -19548 7028 -19484
rect 7092 -19548 7130 -19484
rect 6990 -19554 7130 -19548
rect 7020 -19556 7100 -19554
rect 7020 -24430 7100 -24428
rect 6990 -24436 7130 -24430
rect 6990 -24500 7028 -24436
rect 7092 -24500 7130 -24436
rect 6990 -24506 7130 -24500
rect 7020 -24508 7100 -24506
rect 7020 -24610 7100 -24608
rect 6460 -24680 6528 -24616
rect 6592 -24680 6660 -24616
rect 6460 -25196 6660 -24680
rect 6990 -24616 7130 -24610
rect 6990 -24680 7028 -24616
rect 7092 -24680 7130 -24616
rect 6990 -24686 7130 -24680
rect 7020 -24688 7100 -24686
rect 7020 -24790 7100 -24788
rect 6990 -24796 7130 -24790
rect 6990 -24860 7028 -24796
rect 7092 -24860 7130 -24796
rect 6990 -24866 7130 -24860
rect 7020 -24868 7100 -24866
rect 7020 -24970 7100 -24968
rect 6990 -24976 7130 -24970
rect 6990 -25040 7028 -24976
rect 7092 -25040 7130 -24976
rect 6990 -25046 7130 -25040
rect 7020 -25048 7100 -25046
rect 7020 -25190 7100 -25188
rect 6460 -25260 6528 -25196
rect 6592 -25260 6660 -25196
rect 6460 -25916 6660 -25260
rect 6990 -25196 7130 -25190
rect 6990 -25260 7028 -25196
rect 7092 -25260 7130 -25196
rect 6990 -25266 7130 -25260
rect 7020 -25268 7100 -25266
rect 7020 -25910 7100 -25908
rect 6460 -25980 6528 -25916
rect 6592 -25980 6660 -25916
rect 6460 -27447 6660 -25980
rect 6990 -25916 7130 -25910
rect 6990 -25980 7028 -25916
rect 7092 -25980 7130 -25916
rect 6990 -25986 7130 -25980
rect 7020 -25988 7100 -25986
rect 6460 -27503 6532 -27447
rect 6588 -27503 6660 -27447
rect 6460 -29258 6660 -27503
rect 7020 -28328 7100 -28326
rect 6990 -28334 7130 -28328
rect 6990 -28398 7028 -28334
rect 7092 -28398 7130 -28334
rect 6990 -28404 7130 -28398
rect 7020 -28406 7100 -28404
rect 6460 -29314 6532 -29258
rect 6588 -29314 6660 -29258
rect 7020 -29296 7100 -29294
rect 4900 -34372 4932 -34316
rect 4988 -34372 5020 -34316
rect 4900 -34544 5020 -34372
rect 6460 -33008 6660 -29314
rect 6990 -29302 7130 -29296
rect 6990 -29366 7028 -29302
rect 7092 -29366 7130 -29302
rect 6990 -29372 7130 -29366
rect 7020 -29374 7100 -29372
rect 7020 -29456 7100 -29454
rect 6990 -29462 7130 -29456
rect 6990 -29526 7028 -29462
rect 7092 -29526 7130 -29462
rect 6990 -29532 7130 -29526
rect 7020 -29534 7100 -29532
rect 7020 -29616 7100 -29614
rect 6990 -29622 7130 -29616
rect 6990 -29686 7028 -29622
rect 7092 -29686 7130 -29622
rect 6990 -29692 7130 -29686
rect 7020 -29694 7100 -29692
rect 7020 -30904 7100 -30902
rect 6990 -30910 7130 -30904
rect 6990 -30974 7028 -30910
rect 7092 -30974 7130 -30910
rect 6990 -30980 7130 -30974
rect 7020 -30982 7100 -30980
rect 7020 -33002 7100 -33000
rect 6460 -33072 6528 -33008
rect 6592 -33072 6660 -33008
rect 6460 -34136 6660 -33072
rect 6990 -33008 7130 -33002
rect 6990 -33072 7028 -33008
rect 7092 -33072 7130 -33008
rect 6990 -33078 7130 -33072
rect 7020 -33080 7100 -33078
rect 7020 -34062 7100 -34060
rect 6460 -34192 6532 -34136
rect 6588 -34192 6660 -34136
rect 6990 -34068 7130 -34062
rect 6990 -34132 7028 -34068
rect 7092 -34132 7130 -34068
rect 6990 -34138 7130 -34132
rect 7020 -34140 7100 -34138
rect 2660 -41388 2692 -41332
rect 2748 -41388 2780 -41332
rect 2660 -41560 2780 -41388
rect 6460 -34896 6660 -34192
rect 6460 -34952 6532 -34896
rect 6588 -34952 6660 -34896
rect 6460 -35616 6660 -34952
rect 6460 -35672 6532 -35616
rect 6588 -35672 6660 -35616
rect 6460 -38634 6660 -35672
rect 6460 -38690 6532 -38634
rect 6588 -38690 6660 -38634
rect 6460 -38854 6660 -38690
rect 6460 -38910 6532 -38854
rect 6588 -38910 6660 -38854
rect 6460 -41552 6660 -38910
rect 2340 -41828 2372 -41772
rect 2428 -41828 2460 -41772
rect 2340 -42000 2460 -41828
rect 6460 -41608 6532 -41552
rect 6588 -41608 6660 -41552
rect 1700 -44086 1732 -44030
rect 1788 -44086 1820 -44030
rect 1700 -44258 1820 -44086
rect 6460 -43850 6660 -41608
rect 6460 -43906 6532 -43850
rect 6588 -43906 6660 -43850
rect 6460 -44250 6660 -43906
rect 6460 -44306 6532 -44250
rect 6588 -44306 6660 -44250
rect 6460 -51308 6660 -44306
rect 7020 -51302 7100 -51300
rect 6460 -51372 6528 -51308
rect 6592 -51372 6660 -51308
rect 6460 -51540 6660 -51372
rect 6990 -51308 7130 -51302
rect 6990 -51372 7028 -51308
rect 7092 -51372 7130 -51308
rect 6990 -51378 7130 -51372
rect 7020 -51380 7100 -51378
<< via3 >>
rect 6528 -92 6592 -28
rect 1088 -6164 1152 -6100
rect 1408 -24500 1472 -24436
rect 1408 -29366 1472 -29302
rect 2368 -34132 2432 -34068
rect 3008 -492 3072 -428
rect 7028 -32 7092 -28
rect 7028 -88 7032 -32
rect 7032 -88 7088 -32
rect 7088 -88 7092 -32
rect 7028 -92 7092 -88
rect 7028 -432 7092 -428
rect 7028 -488 7032 -432
rect 7032 -488 7088 -432
rect 7088 -488 7092 -432
rect 7028 -492 7092 -488
rect 6528 -672 6592 -608
rect 3968 -5624 4032 -5560
rect 3008 -12456 3072 -12392
rect 3328 -6964 3392 -6900
rect 3968 -11916 4032 -11852
rect 4288 -12276 4352 -12212
rect 3328 -18208 3392 -18144
rect 3648 -13076 3712 -13012
rect 4288 -18568 4352 -18504
rect 3648 -24860 3712 -24796
rect 4608 -18748 4672 -18684
rect 4608 -25040 4672 -24976
rect 5888 -5942 5892 -5920
rect 5892 -5942 5948 -5920
rect 5948 -5942 5952 -5920
rect 5888 -5984 5952 -5942
rect 7028 -612 7092 -608
rect 7028 -668 7032 -612
rect 7032 -668 7088 -612
rect 7088 -668 7092 -612
rect 7028 -672 7092 -668
rect 7028 -5564 7092 -5560
rect 7028 -5620 7032 -5564
rect 7032 -5620 7088 -5564
rect 7088 -5620 7092 -5564
rect 7028 -5624 7092 -5620
rect 6528 -5804 6592 -5740
rect 7028 -5744 7092 -5740
rect 7028 -5800 7032 -5744
rect 7032 -5800 7088 -5744
rect 7088 -5800 7092 -5744
rect 7028 -5804 7092 -5800
rect 7028 -5924 7092 -5920
rect 7028 -5980 7032 -5924
rect 7032 -5980 7088 -5924
rect 7088 -5980 7092 -5924
rect 7028 -5984 7092 -5980
rect 7028 -6104 7092 -6100
rect 7028 -6160 7032 -6104
rect 7032 -6160 7088 -6104
rect 7088 -6160 7092 -6104
rect 7028 -6164 7092 -6160
rect 6528 -6384 6592 -6320
rect 7028 -6324 7092 -6320
rect 7028 -6380 7032 -6324
rect 7032 -6380 7088 -6324
rect 7088 -6380 7092 -6324
rect 7028 -6384 7092 -6380
rect 6528 -6784 6592 -6720
rect 7028 -6724 7092 -6720
rect 7028 -6780 7032 -6724
rect 7032 -6780 7088 -6724
rect 7088 -6780 7092 -6724
rect 7028 -6784 7092 -6780
rect 7028 -6904 7092 -6900
rect 7028 -6960 7032 -6904
rect 7032 -6960 7088 -6904
rect 7088 -6960 7092 -6904
rect 7028 -6964 7092 -6960
rect 7028 -11856 7092 -11852
rect 7028 -11912 7032 -11856
rect 7032 -11912 7088 -11856
rect 7088 -11912 7092 -11856
rect 7028 -11916 7092 -11912
rect 6528 -12096 6592 -12032
rect 7028 -12036 7092 -12032
rect 7028 -12092 7032 -12036
rect 7032 -12092 7088 -12036
rect 7088 -12092 7092 -12036
rect 7028 -12096 7092 -12092
rect 7028 -12216 7092 -12212
rect 7028 -12272 7032 -12216
rect 7032 -12272 7088 -12216
rect 7088 -12272 7092 -12216
rect 7028 -12276 7092 -12272
rect 7028 -12396 7092 -12392
rect 7028 -12452 7032 -12396
rect 7032 -12452 7088 -12396
rect 7088 -12452 7092 -12396
rect 7028 -12456 7092 -12452
rect 6528 -12676 6592 -12612
rect 7028 -12616 7092 -12612
rect 7028 -12672 7032 -12616
rect 7032 -12672 7088 -12616
rect 7088 -12672 7092 -12616
rect 7028 -12676 7092 -12672
rect 7028 -13016 7092 -13012
rect 7028 -13072 7032 -13016
rect 7032 -13072 7088 -13016
rect 7088 -13072 7092 -13016
rect 7028 -13076 7092 -13072
rect 6528 -13256 6592 -13192
rect 7028 -13196 7092 -13192
rect 7028 -13252 7032 -13196
rect 7032 -13252 7088 -13196
rect 7088 -13252 7092 -13196
rect 7028 -13256 7092 -13252
rect 7028 -18148 7092 -18144
rect 7028 -18204 7032 -18148
rect 7032 -18204 7088 -18148
rect 7088 -18204 7092 -18148
rect 7028 -18208 7092 -18204
rect 6528 -18388 6592 -18324
rect 7028 -18328 7092 -18324
rect 7028 -18384 7032 -18328
rect 7032 -18384 7088 -18328
rect 7088 -18384 7092 -18328
rect 7028 -18388 7092 -18384
rect 7028 -18508 7092 -18504
rect 7028 -18564 7032 -18508
rect 7032 -18564 7088 -18508
rect 7088 -18564 7092 -18508
rect 7028 -18568 7092 -18564
rect 7028 -18688 7092 -18684
rect 7028 -18744 7032 -18688
rect 7032 -18744 7088 -18688
rect 7088 -18744 7092 -18688
rect 7028 -18748 7092 -18744
rect 6528 -18968 6592 -18904
rect 6208 -19368 6272 -19304
rect 5568 -29686 5632 -29622
rect 6208 -28398 6272 -28334
rect 6208 -29526 6272 -29462
rect 6208 -30974 6272 -30910
rect 7028 -18908 7092 -18904
rect 7028 -18964 7032 -18908
rect 7032 -18964 7088 -18908
rect 7088 -18964 7092 -18908
rect 7028 -18968 7092 -18964
rect 7028 -19308 7092 -19304
rect 7028 -19364 7032 -19308
rect 7032 -19364 7088 -19308
rect 7088 -19364 7092 -19308
rect 7028 -19368 7092 -19364
rect 6528 -19548 6592 -19484
rect 7028 -19488 7092 -19484
rect 7028 -19544 7032 -19488
rect 7032 -19544 7088 -19488
rect 7088 -19544 7092 -19488
rect 7028 -19548 7092 -19544
rect 7028 -24440 7092 -24436
rect 7028 -24496 7032 -24440
rect 7032 -24496 7088 -24440
rect 7088 -24496 7092 -24440
rect 7028 -24500 7092 -24496
rect 6528 -24680 6592 -24616
rect 7028 -24620 7092 -24616
rect 7028 -24676 7032 -24620
rect 7032 -24676 7088 -24620
rect 7088 -24676 7092 -24620
rect 7028 -24680 7092 -24676
rect 7028 -24800 7092 -24796
rect 7028 -24856 7032 -24800
rect 7032 -24856 7088 -24800
rect 7088 -24856 7092 -24800
rect 7028 -24860 7092 -24856
rect 7028 -24980 7092 -24976
rect 7028 -25036 7032 -24980
rect 7032 -25036 7088 -24980
rect 7088 -25036 7092 -24980
rect 7028 -25040 7092 -25036
rect 6528 -25260 6592 -25196
rect 7028 -25200 7092 -25196
rect 7028 -25256 7032 -25200
rect 7032 -25256 7088 -25200
rect 7088 -25256 7092 -25200
rect 7028 -25260 7092 -25256
rect 6528 -25980 6592 -25916
rect 7028 -25920 7092 -25916
rect 7028 -25976 7032 -25920
rect 7032 -25976 7088 -25920
rect 7088 -25976 7092 -25920
rect 7028 -25980 7092 -25976
rect 7028 -28338 7092 -28334
rect 7028 -28394 7032 -28338
rect 7032 -28394 7088 -28338
rect 7088 -28394 7092 -28338
rect 7028 -28398 7092 -28394
rect 7028 -29306 7092 -29302
rect 7028 -29362 7032 -29306
rect 7032 -29362 7088 -29306
rect 7088 -29362 7092 -29306
rect 7028 -29366 7092 -29362
rect 7028 -29466 7092 -29462
rect 7028 -29522 7032 -29466
rect 7032 -29522 7088 -29466
rect 7088 -29522 7092 -29466
rect 7028 -29526 7092 -29522
rect 7028 -29626 7092 -29622
rect 7028 -29682 7032 -29626
rect 7032 -29682 7088 -29626
rect 7088 -29682 7092 -29626
rect 7028 -29686 7092 -29682
rect 7028 -30914 7092 -30910
rect 7028 -30970 7032 -30914
rect 7032 -30970 7088 -30914
rect 7088 -30970 7092 -30914
rect 7028 -30974 7092 -30970
rect 6528 -33072 6592 -33008
rect 7028 -33012 7092 -33008
rect 7028 -33068 7032 -33012
rect 7032 -33068 7088 -33012
rect 7088 -33068 7092 -33012
rect 7028 -33072 7092 -33068
rect 7028 -34072 7092 -34068
rect 7028 -34128 7032 -34072
rect 7032 -34128 7088 -34072
rect 7088 -34128 7092 -34072
rect 7028 -34132 7092 -34128
rect 6528 -51372 6592 -51308
rect 7028 -51312 7092 -51308
rect 7028 -51368 7032 -51312
rect 7032 -51368 7088 -51312
rect 7088 -51368 7092 -51312
rect 7028 -51372 7092 -51368
<< metal4 >>
rect 6520 -28 7100 -20
rect 6520 -92 6528 -28
rect 6592 -92 7028 -28
rect 7092 -92 7100 -28
rect 6520 -100 7100 -92
rect 3000 -428 7100 -420
rect 3000 -492 3008 -428
rect 3072 -492 7028 -428
rect 7092 -492 7100 -428
rect 3000 -500 7100 -492
rect 6520 -608 7100 -600
rect 6520 -672 6528 -608
rect 6592 -672 7028 -608
rect 7092 -672 7100 -608
rect 6520 -680 7100 -672
rect 3960 -5560 7100 -5552
rect 3960 -5624 3968 -5560
rect 4032 -5624 7028 -5560
rect 7092 -5624 7100 -5560
rect 3960 -5632 7100 -5624
rect 6520 -5740 7100 -5732
rect 6520 -5804 6528 -5740
rect 6592 -5804 7028 -5740
rect 7092 -5804 7100 -5740
rect 6520 -5812 7100 -5804
rect 5880 -5920 7100 -5912
rect 5880 -5984 5888 -5920
rect 5952 -5984 7028 -5920
rect 7092 -5984 7100 -5920
rect 5880 -5992 7100 -5984
rect 1080 -6100 7100 -6092
rect 1080 -6164 1088 -6100
rect 1152 -6164 7028 -6100
rect 7092 -6164 7100 -6100
rect 1080 -6172 7100 -6164
rect 6520 -6320 7100 -6312
rect 6520 -6384 6528 -6320
rect 6592 -6384 7028 -6320
rect 7092 -6384 7100 -6320
rect 6520 -6392 7100 -6384
rect 6520 -6720 7100 -6712
rect 6520 -6784 6528 -6720
rect 6592 -6784 7028 -6720
rect 7092 -6784 7100 -6720
rect 6520 -6792 7100 -6784
rect 3320 -6900 7100 -6892
rect 3320 -6964 3328 -6900
rect 3392 -6964 7028 -6900
rect 7092 -6964 7100 -6900
rect 3320 -6972 7100 -6964
rect 3960 -11852 7100 -11844
rect 3960 -11916 3968 -11852
rect 4032 -11916 7028 -11852
rect 7092 -11916 7100 -11852
rect 3960 -11924 7100 -11916
rect 6520 -12032 7100 -12024
rect 6520 -12096 6528 -12032
rect 6592 -12096 7028 -12032
rect 7092 -12096 7100 -12032
rect 6520 -12104 7100 -12096
rect 4280 -12212 7100 -12204
rect 4280 -12276 4288 -12212
rect 4352 -12276 7028 -12212
rect 7092 -12276 7100 -12212
rect 4280 -12284 7100 -12276
rect 3000 -12392 7100 -12384
rect 3000 -12456 3008 -12392
rect 3072 -12456 7028 -12392
rect 7092 -12456 7100 -12392
rect 3000 -12464 7100 -12456
rect 6520 -12612 7100 -12604
rect 6520 -12676 6528 -12612
rect 6592 -12676 7028 -12612
rect 7092 -12676 7100 -12612
rect 6520 -12684 7100 -12676
rect 3640 -13012 7100 -13004
rect 3640 -13076 3648 -13012
rect 3712 -13076 7028 -13012
rect 7092 -13076 7100 -13012
rect 3640 -13084 7100 -13076
rect 6520 -13192 7100 -13184
rect 6520 -13256 6528 -13192
rect 6592 -13256 7028 -13192
rect 7092 -13256 7100 -13192
rect 6520 -13264 7100 -13256
rect 3320 -18144 7100 -18136
rect 3320 -18208 3328 -18144
rect 3392 -18208 7028 -18144
rect 7092 -18208 7100 -18144
rect 3320 -18216 7100 -18208
rect 6520 -18324 7100 -18316
rect 6520 -18388 6528 -18324
rect 6592 -18388 7028 -18324
rect 7092 -18388 7100 -18324
rect 6520 -18396 7100 -18388
rect 4280 -18504 7100 -18496
rect 4280 -18568 4288 -18504
rect 4352 -18568 7028 -18504
rect 7092 -18568 7100 -18504
rect 4280 -18576 7100 -18568
rect 4600 -18684 7100 -18676
rect 4600 -18748 4608 -18684
rect 4672 -18748 7028 -18684
rect 7092 -18748 7100 -18684
rect 4600 -18756 7100 -18748
rect 6520 -18904 7100 -18896
rect 6520 -18968 6528 -18904
rect 6592 -18968 7028 -18904
rect 7092 -18968 7100 -18904
rect 6520 -18976 7100 -18968
rect 6200 -19304 7100 -19296
rect 6200 -19368 6208 -19304
rect 6272 -19368 7028 -19304
rect 7092 -19368 7100 -19304
rect 6200 -19376 7100 -19368
rect 6520 -19484 7100 -19476
rect 6520 -19548 6528 -19484
rect 6592 -19548 7028 -19484
rect 7092 -19548 7100 -19484
rect 6520 -19556 7100 -19548
rect 1400 -24436 7100 -24428
rect 1400 -24500 1408 -24436
rect 1472 -24500 7028 -24436
rect 7092 -24500 7100 -24436
rect 1400 -24508 7100 -24500
rect 6520 -24616 7100 -24608
rect 6520 -24680 6528 -24616
rect 6592 -24680 7028 -24616
rect 7092 -24680 7100 -24616
rect 6520 -24688 7100 -24680
rect 3640 -24796 7100 -24788
rect 3640 -24860 3648 -24796
rect 3712 -24860 7028 -24796
rect 7092 -24860 7100 -24796
rect 3640 -24868 7100 -24860
rect 4600 -24976 7100 -24968
rect 4600 -25040 4608 -24976
rect 4672 -25040 7028 -24976
rect 7092 -25040 7100 -24976
rect 4600 -25048 7100 -25040
rect 6520 -25196 7100 -25188
rect 6520 -25260 6528 -25196
rect 6592 -25260 7028 -25196
rect 7092 -25260 7100 -25196
rect 6520 -25268 7100 -25260
rect 6520 -25916 7100 -25908
rect 6520 -25980 6528 -25916
rect 6592 -25980 7028 -25916
rect 7092 -25980 7100 -25916
rect 6520 -25988 7100 -25980
rect 6200 -28334 7100 -28326
rect 6200 -28398 6208 -28334
rect 6272 -28398 7028 -28334
rect 7092 -28398 7100 -28334
rect 6200 -28406 7100 -28398
rect 1400 -29302 7100 -29294
rect 1400 -29366 1408 -29302
rect 1472 -29366 7028 -29302
rect 7092 -29366 7100 -29302
rect 1400 -29374 7100 -29366
rect 6200 -29462 7100 -29454
rect 6200 -29526 6208 -29462
rect 6272 -29526 7028 -29462
rect 7092 -29526 7100 -29462
rect 6200 -29534 7100 -29526
rect 5560 -29622 7100 -29614
rect 5560 -29686 5568 -29622
rect 5632 -29686 7028 -29622
rect 7092 -29686 7100 -29622
rect 5560 -29694 7100 -29686
rect 6200 -30910 7100 -30902
rect 6200 -30974 6208 -30910
rect 6272 -30974 7028 -30910
rect 7092 -30974 7100 -30910
rect 6200 -30982 7100 -30974
rect 6520 -33008 7100 -33000
rect 6520 -33072 6528 -33008
rect 6592 -33072 7028 -33008
rect 7092 -33072 7100 -33008
rect 6520 -33080 7100 -33072
rect 2360 -34068 7100 -34060
rect 2360 -34132 2368 -34068
rect 2432 -34132 7028 -34068
rect 7092 -34132 7100 -34068
rect 2360 -34140 7100 -34132
rect 6520 -51308 7100 -51300
rect 6520 -51372 6528 -51308
rect 6592 -51372 7028 -51308
rect 7092 -51372 7100 -51308
rect 6520 -51380 7100 -51372
use bg_cap  bg_cap_0
timestamp 1797389303
transform 1 0 7360 0 1 -52140
box 0 600 22460 18380
use bg_core  bg_core_0
timestamp 1797389303
transform 1 0 -41844 0 1 -12461
box -120 -120 41844 12461
use bg_opamp_n  bg_opamp_n_0
timestamp 1797389303
transform 1 0 -37128 0 1 -44338
box 0 0 37128 8754
use bg_opamp_p  bg_opamp_p_0
timestamp 1797389303
transform 1 0 -28056 0 1 -26355
box -120 -120 28056 13174
use bg_pnp  bg_pnp_0
timestamp 1797389303
transform 1 0 7360 0 1 -33100
box 0 0 8500 7212
use bg_res  bg_res_0
timestamp 1797389303
transform 1 0 7360 0 1 -25288
box 0 0 11130 25288
use bg_start_n  bg_start_n_0
timestamp 1797389303
transform 1 0 -2152 0 1 -34984
box 0 0 2152 5758
use bg_start_p  bg_start_p_0
timestamp 1797389303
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
