magic
tech sky130A
magscale 1 2
timestamp 1700000000
<< checkpaint >>
rect -10432 -3127 1260 1260
rect -66392 -24448 1260 -3127
rect -47172 -42178 1260 -24448
rect -48984 -49496 1260 -42178
rect -7444 -51963 1260 -49496
rect -8796 -58481 1260 -51963
rect -2416 -58579 1260 -58481
rect -2790 -81499 1260 -58579
rect -4340 -107339 1260 -81499
rect 7060 -19680 36412 940
rect 7060 -114609 69189 -19680
rect 7060 -130028 14552 -114609
<< metal2 >>
rect 0 -152 840 -130
rect 0 -208 772 -152
rect 828 -208 840 -152
rect 0 -230 840 -208
rect 3002 -370 3078 -362
rect 7982 -370 8058 -362
rect 0 -372 3080 -370
rect -539 -410 -519 -390
rect 0 -428 3012 -372
rect 3068 -428 3080 -372
rect 0 -430 3080 -428
rect 7982 -372 8320 -370
rect 7982 -428 7992 -372
rect 8048 -428 8320 -372
rect 7982 -430 8320 -428
rect 3002 -438 3078 -430
rect 7982 -438 8058 -430
rect 3322 -550 3398 -542
rect 0 -552 3400 -550
rect -1485 -590 -1465 -570
rect 0 -608 3332 -552
rect 3388 -608 3400 -552
rect 0 -610 3400 -608
rect 3322 -618 3398 -610
rect 7982 -670 8058 -662
rect 7982 -672 8320 -670
rect 3962 -730 4038 -722
rect 7982 -728 7992 -672
rect 8048 -728 8320 -672
rect 7982 -730 8320 -728
rect 0 -732 4040 -730
rect -4127 -770 -4107 -750
rect 0 -788 3972 -732
rect 4028 -788 4040 -732
rect 7982 -738 8058 -730
rect 0 -790 4040 -788
rect 3962 -798 4038 -790
rect 7982 -970 8058 -962
rect 7982 -972 8320 -970
rect 7982 -1028 7992 -972
rect 8048 -1028 8320 -972
rect 7982 -1030 8320 -1028
rect 7982 -1038 8058 -1030
rect 0 -2819 840 -2797
rect -4352 -2857 -4332 -2837
rect 0 -2875 772 -2819
rect 828 -2875 840 -2819
rect 0 -2897 840 -2875
rect 3322 -2997 3398 -2989
rect 0 -2999 3400 -2997
rect -3903 -3037 -3883 -3017
rect 0 -3055 3332 -2999
rect 3388 -3055 3400 -2999
rect 0 -3057 3400 -3055
rect 3322 -3065 3398 -3057
rect 1082 -3177 1158 -3169
rect 0 -3179 1160 -3177
rect -1411 -3217 -1391 -3197
rect 0 -3235 1092 -3179
rect 1148 -3235 1160 -3179
rect 0 -3237 1160 -3235
rect 1082 -3245 1158 -3237
rect 3002 -3357 3078 -3349
rect 0 -3359 3080 -3357
rect -1013 -3397 -993 -3377
rect 0 -3415 3012 -3359
rect 3068 -3415 3080 -3359
rect 0 -3417 3080 -3415
rect 3002 -3425 3078 -3417
rect 0 -3579 840 -3557
rect 0 -3635 772 -3579
rect 828 -3635 840 -3579
rect 0 -3657 840 -3635
rect 0 -4539 840 -4517
rect 0 -4595 772 -4539
rect 828 -4595 840 -4539
rect 0 -4617 840 -4595
rect 3962 -4757 4038 -4749
rect 0 -4759 4040 -4757
rect -31507 -4797 -31487 -4777
rect 0 -4815 3972 -4759
rect 4028 -4815 4040 -4759
rect 0 -4817 4040 -4815
rect 3962 -4825 4038 -4817
rect 0 -11646 840 -11624
rect -32332 -11684 -32312 -11664
rect 0 -11702 772 -11646
rect 828 -11702 840 -11646
rect 0 -11724 840 -11702
rect 4922 -11824 4998 -11816
rect 0 -11826 5000 -11824
rect -30683 -11864 -30663 -11844
rect 0 -11882 4932 -11826
rect 4988 -11882 5000 -11826
rect 0 -11884 5000 -11882
rect 4922 -11892 4998 -11884
rect 1722 -12004 1798 -11996
rect 0 -12006 1800 -12004
rect -28785 -12044 -28765 -12024
rect 0 -12062 1732 -12006
rect 1788 -12062 1800 -12006
rect 0 -12064 1800 -12062
rect 1722 -12072 1798 -12064
rect 0 -12226 840 -12204
rect 0 -12282 772 -12226
rect 828 -12282 840 -12226
rect 0 -12304 840 -12282
rect 3962 -12444 4038 -12436
rect 0 -12446 4040 -12444
rect -31507 -12484 -31487 -12464
rect 0 -12502 3972 -12446
rect 4028 -12502 4040 -12446
rect 0 -12504 4040 -12502
rect 3962 -12512 4038 -12504
rect 0 -19333 840 -19311
rect -32332 -19371 -32312 -19351
rect 0 -19389 772 -19333
rect 828 -19389 840 -19333
rect 0 -19411 840 -19389
rect 1722 -19511 1798 -19503
rect 7982 -19510 8058 -19502
rect 0 -19513 1800 -19511
rect -30683 -19551 -30663 -19531
rect 0 -19569 1732 -19513
rect 1788 -19569 1800 -19513
rect 0 -19571 1800 -19569
rect 7982 -19512 8320 -19510
rect 7982 -19568 7992 -19512
rect 8048 -19568 8320 -19512
rect 7982 -19570 8320 -19568
rect 1722 -19579 1798 -19571
rect 7982 -19578 8058 -19570
rect 4922 -19691 4998 -19683
rect 0 -19693 5000 -19691
rect -28785 -19731 -28765 -19711
rect 0 -19749 4932 -19693
rect 4988 -19749 5000 -19693
rect 0 -19751 5000 -19749
rect 4922 -19759 4998 -19751
rect 0 -19913 840 -19891
rect 0 -19969 772 -19913
rect 828 -19969 840 -19913
rect 0 -19991 840 -19969
rect 6202 -20131 6278 -20123
rect 0 -20133 6280 -20131
rect -32257 -20171 -32237 -20151
rect 0 -20189 6212 -20133
rect 6268 -20189 6280 -20133
rect 0 -20191 6280 -20189
rect 6202 -20199 6278 -20191
rect 8020 -21702 8320 -21690
rect 7982 -21712 8320 -21702
rect 7982 -21768 7992 -21712
rect 8048 -21768 8320 -21712
rect 7982 -21778 8320 -21768
rect 8020 -21790 8320 -21778
rect 4922 -22218 4998 -22210
rect 0 -22220 5000 -22218
rect -32332 -22258 -32312 -22238
rect 0 -22276 4932 -22220
rect 4988 -22276 5000 -22220
rect 0 -22278 5000 -22276
rect 4922 -22286 4998 -22278
rect 2682 -22398 2758 -22390
rect 0 -22400 2760 -22398
rect -32183 -22438 -32163 -22418
rect 0 -22456 2692 -22400
rect 2748 -22456 2760 -22400
rect 0 -22458 2760 -22456
rect 2682 -22466 2758 -22458
rect 1722 -22578 1798 -22570
rect 0 -22580 1800 -22578
rect -27556 -22618 -27536 -22598
rect 0 -22636 1732 -22580
rect 1788 -22636 1800 -22580
rect 0 -22638 1800 -22636
rect 1722 -22646 1798 -22638
rect 1082 -22758 1158 -22750
rect 0 -22760 1160 -22758
rect -27407 -22798 -27387 -22778
rect 0 -22816 1092 -22760
rect 1148 -22816 1160 -22760
rect 0 -22818 1160 -22816
rect 7982 -22810 8058 -22802
rect 7982 -22812 8320 -22810
rect 1082 -22826 1158 -22818
rect 7982 -22868 7992 -22812
rect 8048 -22868 8320 -22812
rect 7982 -22870 8320 -22868
rect 7982 -22878 8058 -22870
rect 0 -22980 840 -22958
rect 0 -23036 772 -22980
rect 828 -23036 840 -22980
rect 0 -23058 840 -23036
rect 0 -23820 7560 -23798
rect 0 -23876 7492 -23820
rect 7548 -23876 7560 -23820
rect 0 -23898 7560 -23876
rect 5882 -24038 5958 -24030
rect 0 -24040 5960 -24038
rect -22657 -24078 -22637 -24058
rect 0 -24096 5892 -24040
rect 5948 -24096 5960 -24040
rect 0 -24098 5960 -24096
rect 5882 -24106 5958 -24098
rect 5242 -26116 5318 -26108
rect 0 -26118 5320 -26116
rect -22782 -26156 -22762 -26136
rect 0 -26174 5252 -26118
rect 5308 -26174 5320 -26118
rect 0 -26176 5320 -26174
rect 5242 -26184 5318 -26176
rect 2682 -26296 2758 -26288
rect 0 -26298 2760 -26296
rect -22533 -26336 -22513 -26316
rect 0 -26354 2692 -26298
rect 2748 -26354 2760 -26298
rect 0 -26356 2760 -26354
rect 2682 -26364 2758 -26356
rect 2042 -26476 2118 -26468
rect 0 -26478 2120 -26476
rect -16806 -26516 -16786 -26496
rect 0 -26534 2052 -26478
rect 2108 -26534 2120 -26478
rect 0 -26536 2120 -26534
rect 2042 -26544 2118 -26536
rect 1082 -26656 1158 -26648
rect 0 -26658 1160 -26656
rect -16557 -26696 -16537 -26676
rect 0 -26714 1092 -26658
rect 1148 -26714 1160 -26658
rect 0 -26716 1160 -26714
rect 1082 -26724 1158 -26716
rect 0 -26878 7560 -26856
rect 0 -26934 7492 -26878
rect 7548 -26934 7560 -26878
rect 0 -26956 7560 -26934
rect 2682 -27096 2758 -27088
rect 0 -27098 2760 -27096
rect -21957 -27136 -21937 -27116
rect 0 -27154 2692 -27098
rect 2748 -27154 2760 -27098
rect 0 -27156 2760 -27154
rect 2682 -27164 2758 -27156
rect 0 -28376 7560 -28354
rect -22782 -28414 -22762 -28394
rect 0 -28432 7492 -28376
rect 7548 -28432 7560 -28376
rect 0 -28454 7560 -28432
rect 5242 -28554 5318 -28546
rect 0 -28556 5320 -28554
rect -21133 -28594 -21113 -28574
rect 0 -28612 5252 -28556
rect 5308 -28612 5320 -28556
rect 0 -28614 5320 -28612
rect 5242 -28622 5318 -28614
rect 2042 -28734 2118 -28726
rect 0 -28736 2120 -28734
rect -19235 -28774 -19215 -28754
rect 0 -28792 2052 -28736
rect 2108 -28792 2120 -28736
rect 0 -28794 2120 -28792
rect 2042 -28802 2118 -28794
rect 0 -28956 7560 -28934
rect 0 -29012 7492 -28956
rect 7548 -29012 7560 -28956
rect 0 -29034 7560 -29012
rect 2682 -29174 2758 -29166
rect 0 -29176 2760 -29174
rect -21957 -29214 -21937 -29194
rect 0 -29232 2692 -29176
rect 2748 -29232 2760 -29176
rect 0 -29234 2760 -29232
rect 2682 -29242 2758 -29234
rect 0 -30454 7560 -30432
rect -22782 -30492 -22762 -30472
rect 0 -30510 7492 -30454
rect 7548 -30510 7560 -30454
rect 0 -30532 7560 -30510
rect 2042 -30632 2118 -30624
rect 0 -30634 2120 -30632
rect -21133 -30672 -21113 -30652
rect 0 -30690 2052 -30634
rect 2108 -30690 2120 -30634
rect 0 -30692 2120 -30690
rect 2042 -30700 2118 -30692
rect 5242 -30812 5318 -30804
rect 0 -30814 5320 -30812
rect -19235 -30852 -19215 -30832
rect 0 -30870 5252 -30814
rect 5308 -30870 5320 -30814
rect 0 -30872 5320 -30870
rect 5242 -30880 5318 -30872
rect 0 -31034 7560 -31012
rect 0 -31090 7492 -31034
rect 7548 -31090 7560 -31034
rect 0 -31112 7560 -31090
rect 6522 -31252 6598 -31244
rect 0 -31254 6600 -31252
rect -21161 -31292 -21141 -31272
rect 0 -31310 6532 -31254
rect 6588 -31310 6600 -31254
rect 0 -31312 6600 -31310
rect 6522 -31320 6598 -31312
rect 7162 -31432 7238 -31424
rect 0 -31434 7240 -31432
rect -21859 -31472 -21839 -31452
rect 0 -31490 7172 -31434
rect 7228 -31490 7240 -31434
rect 0 -31492 7240 -31490
rect 7162 -31500 7238 -31492
rect 0 -31614 7560 -31592
rect -22557 -31652 -22537 -31632
rect 0 -31670 7492 -31614
rect 7548 -31670 7560 -31614
rect 0 -31692 7560 -31670
rect 7982 -37798 8058 -37790
rect 7982 -37800 8320 -37798
rect 7982 -37856 7992 -37800
rect 8048 -37856 8320 -37800
rect 7982 -37858 8320 -37856
rect 7982 -37866 8058 -37858
rect 0 -40092 7560 -40070
rect -22782 -40130 -22762 -40110
rect 0 -40148 7492 -40092
rect 7548 -40148 7560 -40092
rect 0 -40170 7560 -40148
rect 5562 -40270 5638 -40262
rect 0 -40272 5640 -40270
rect -22084 -40310 -22064 -40290
rect 0 -40328 5572 -40272
rect 5628 -40328 5640 -40272
rect 0 -40330 5640 -40328
rect 5562 -40338 5638 -40330
rect 4922 -40450 4998 -40442
rect 0 -40452 5000 -40450
rect -21635 -40490 -21615 -40470
rect 0 -40508 4932 -40452
rect 4988 -40508 5000 -40452
rect 0 -40510 5000 -40508
rect 4922 -40518 4998 -40510
rect 1722 -40630 1798 -40622
rect 0 -40632 1800 -40630
rect -20937 -40670 -20917 -40650
rect 0 -40688 1732 -40632
rect 1788 -40688 1800 -40632
rect 0 -40690 1800 -40688
rect 1722 -40698 1798 -40690
rect 0 -40852 7560 -40830
rect 0 -40908 7492 -40852
rect 7548 -40908 7560 -40852
rect 0 -40930 7560 -40908
rect 3642 -41070 3718 -41062
rect 0 -41072 3720 -41070
rect -22557 -41110 -22537 -41090
rect 0 -41128 3652 -41072
rect 3708 -41128 3720 -41072
rect 0 -41130 3720 -41128
rect 3642 -41138 3718 -41130
rect 0 -42350 7560 -42328
rect -22782 -42388 -22762 -42368
rect 0 -42406 7492 -42350
rect 7548 -42406 7560 -42350
rect 0 -42428 7560 -42406
rect 5562 -42528 5638 -42520
rect 0 -42530 5640 -42528
rect -22333 -42568 -22313 -42548
rect 0 -42586 5572 -42530
rect 5628 -42586 5640 -42530
rect 0 -42588 5640 -42586
rect 5562 -42596 5638 -42588
rect 0 -42750 7560 -42728
rect 0 -42806 7492 -42750
rect 7548 -42806 7560 -42750
rect 0 -42828 7560 -42806
rect 0 -43470 7560 -43448
rect 0 -43526 7492 -43470
rect 7548 -43526 7560 -43470
rect 0 -43548 7560 -43526
rect -37732 -43728 -37712 -43708
rect -34267 -43728 -34247 -43708
rect -28030 -43728 -28010 -43708
rect -19714 -43728 -19694 -43708
rect -10012 -43728 -9992 -43708
rect 7162 -43868 7238 -43860
rect 0 -43870 7240 -43868
rect -41890 -43908 -41870 -43888
rect -37039 -43908 -37019 -43888
rect -30109 -43908 -30089 -43888
rect -25951 -43908 -25931 -43888
rect -21793 -43908 -21773 -43888
rect -17635 -43908 -17615 -43888
rect -14170 -43908 -14150 -43888
rect -10012 -43908 -9992 -43888
rect -5854 -43908 -5834 -43888
rect -1923 -43908 -1903 -43888
rect 0 -43926 7172 -43870
rect 7228 -43926 7240 -43870
rect 0 -43928 7240 -43926
rect 7162 -43936 7238 -43928
rect 6842 -44048 6918 -44040
rect 0 -44050 6920 -44048
rect -22020 -44088 -22000 -44068
rect 0 -44106 6852 -44050
rect 6908 -44106 6920 -44050
rect 0 -44108 6920 -44106
rect 6842 -44116 6918 -44108
rect 0 -44230 7560 -44208
rect -23406 -44268 -23386 -44248
rect 0 -44286 7492 -44230
rect 7548 -44286 7560 -44230
rect 0 -44308 7560 -44286
rect 0 -47568 7560 -47546
rect -23406 -47606 -23386 -47586
rect 0 -47624 7492 -47568
rect 7548 -47624 7560 -47568
rect 0 -47646 7560 -47624
rect -43969 -47786 -43949 -47766
rect -39811 -47786 -39791 -47766
rect -36346 -47786 -36326 -47766
rect -32188 -47786 -32168 -47766
rect -28030 -47786 -28010 -47766
rect -23872 -47786 -23852 -47766
rect -19714 -47786 -19694 -47766
rect -14863 -47786 -14843 -47766
rect -7933 -47786 -7913 -47766
rect -3775 -47786 -3755 -47766
rect -41890 -47966 -41870 -47946
rect -32188 -47966 -32168 -47946
rect -23872 -47966 -23852 -47946
rect -15556 -47966 -15536 -47946
rect -12091 -47966 -12071 -47946
rect -5854 -47966 -5834 -47946
rect 0 -48148 7560 -48126
rect 0 -48204 7492 -48148
rect 7548 -48204 7560 -48148
rect 0 -48226 7560 -48204
rect 0 -48988 840 -48966
rect 0 -49044 772 -48988
rect 828 -49044 840 -48988
rect 0 -49066 840 -49044
rect 6202 -49206 6278 -49198
rect 0 -49208 6280 -49206
rect -539 -49246 -519 -49226
rect 0 -49264 6212 -49208
rect 6268 -49264 6280 -49208
rect 0 -49266 6280 -49264
rect 6202 -49274 6278 -49266
rect 3962 -49386 4038 -49378
rect 0 -49388 4040 -49386
rect -2633 -49426 -2613 -49406
rect 0 -49444 3972 -49388
rect 4028 -49444 4040 -49388
rect 0 -49446 4040 -49444
rect 3962 -49454 4038 -49446
rect 0 -51475 840 -51453
rect -2858 -51513 -2838 -51493
rect 0 -51531 772 -51475
rect 828 -51531 840 -51475
rect 0 -51553 840 -51531
rect 3962 -51653 4038 -51645
rect 0 -51655 4040 -51653
rect -2409 -51693 -2389 -51673
rect 0 -51711 3972 -51655
rect 4028 -51711 4040 -51655
rect 0 -51713 4040 -51711
rect 3962 -51721 4038 -51713
rect 3642 -51833 3718 -51825
rect 0 -51835 3720 -51833
rect -1711 -51873 -1691 -51853
rect 0 -51891 3652 -51835
rect 3708 -51891 3720 -51835
rect 0 -51893 3720 -51891
rect 3642 -51901 3718 -51893
rect 5882 -52013 5958 -52005
rect 0 -52015 5960 -52013
rect -1013 -52053 -993 -52033
rect 0 -52071 5892 -52015
rect 5948 -52071 5960 -52015
rect 0 -52073 5960 -52071
rect 5882 -52081 5958 -52073
rect 6202 -52193 6278 -52185
rect 0 -52195 6280 -52193
rect -315 -52233 -295 -52213
rect 0 -52251 6212 -52195
rect 6268 -52251 6280 -52195
rect 0 -52253 6280 -52251
rect 6202 -52261 6278 -52253
rect 0 -52415 840 -52393
rect 0 -52471 772 -52415
rect 828 -52471 840 -52415
rect 0 -52493 840 -52471
rect 0 -53255 7560 -53233
rect 0 -53311 7492 -53255
rect 7548 -53311 7560 -53255
rect 0 -53333 7560 -53311
rect 3002 -53473 3078 -53465
rect 0 -53475 3080 -53473
rect -329 -53513 -309 -53493
rect 0 -53531 3012 -53475
rect 3068 -53531 3080 -53475
rect 0 -53533 3080 -53531
rect 3002 -53541 3078 -53533
rect 3322 -53653 3398 -53645
rect 0 -53655 3400 -53653
rect -727 -53693 -707 -53673
rect 0 -53711 3332 -53655
rect 3388 -53711 3400 -53655
rect 0 -53713 3400 -53711
rect 3322 -53721 3398 -53713
rect 5882 -53833 5958 -53825
rect 0 -53835 5960 -53833
rect -1275 -53873 -1255 -53853
rect 0 -53891 5892 -53835
rect 5948 -53891 5960 -53835
rect 0 -53893 5960 -53891
rect 5882 -53901 5958 -53893
rect 3642 -54013 3718 -54005
rect 0 -54015 3720 -54013
rect -2671 -54053 -2651 -54033
rect 0 -54071 3652 -54015
rect 3708 -54071 3720 -54015
rect 0 -54073 3720 -54071
rect 3642 -54081 3718 -54073
rect 2362 -54193 2438 -54185
rect 0 -54195 2440 -54193
rect -3369 -54233 -3349 -54213
rect 0 -54251 2372 -54195
rect 2428 -54251 2440 -54195
rect 0 -54253 2440 -54251
rect 2362 -54261 2438 -54253
rect 4282 -55471 4358 -55463
rect 0 -55473 4360 -55471
rect -3594 -55511 -3574 -55491
rect 0 -55529 4292 -55473
rect 4348 -55529 4360 -55473
rect 0 -55531 4360 -55529
rect 4282 -55539 4358 -55531
rect 3962 -55651 4038 -55643
rect 0 -55653 4040 -55651
rect -3145 -55691 -3125 -55671
rect 0 -55709 3972 -55653
rect 4028 -55709 4040 -55653
rect 0 -55711 4040 -55709
rect 3962 -55719 4038 -55711
rect 0 -55833 7560 -55811
rect -2896 -55871 -2876 -55851
rect 0 -55889 7492 -55833
rect 7548 -55889 7560 -55833
rect 0 -55911 7560 -55889
rect 3642 -56011 3718 -56003
rect 0 -56013 3720 -56011
rect -2447 -56051 -2427 -56031
rect 0 -56069 3652 -56013
rect 3708 -56069 3720 -56013
rect 0 -56071 3720 -56069
rect 3642 -56079 3718 -56071
rect 6202 -56191 6278 -56183
rect 0 -56193 6280 -56191
rect -1749 -56231 -1729 -56211
rect 0 -56249 6212 -56193
rect 6268 -56249 6280 -56193
rect 0 -56251 6280 -56249
rect 6202 -56259 6278 -56251
rect 5882 -56371 5958 -56363
rect 0 -56373 5960 -56371
rect -1051 -56411 -1031 -56391
rect 0 -56429 5892 -56373
rect 5948 -56429 5960 -56373
rect 0 -56431 5960 -56429
rect 5882 -56439 5958 -56431
rect 2362 -56551 2438 -56543
rect 0 -56553 2440 -56551
rect -802 -56591 -782 -56571
rect 0 -56609 2372 -56553
rect 2428 -56609 2440 -56553
rect 0 -56611 2440 -56609
rect 2362 -56619 2438 -56611
rect 4602 -56731 4678 -56723
rect 0 -56733 4680 -56731
rect -653 -56771 -633 -56751
rect 0 -56789 4612 -56733
rect 4668 -56789 4680 -56733
rect 0 -56791 4680 -56789
rect 4602 -56799 4678 -56791
rect 6522 -56911 6598 -56903
rect 0 -56913 6600 -56911
rect -255 -56951 -235 -56931
rect 0 -56969 6532 -56913
rect 6588 -56969 6600 -56913
rect 0 -56971 6600 -56969
rect 6522 -56979 6598 -56971
rect 0 -57133 7560 -57111
rect 0 -57189 7492 -57133
rect 7548 -57189 7560 -57133
rect 0 -57211 7560 -57189
rect 0 -57853 7560 -57831
rect 0 -57909 7492 -57853
rect 7548 -57909 7560 -57853
rect 0 -57931 7560 -57909
rect 3322 -58071 3398 -58063
rect 0 -58073 3400 -58071
rect -329 -58111 -309 -58091
rect 0 -58129 3332 -58073
rect 3388 -58129 3400 -58073
rect 0 -58131 3400 -58129
rect 3322 -58139 3398 -58131
rect 0 -58751 7560 -58729
rect -404 -58789 -384 -58769
rect 0 -58807 7492 -58751
rect 7548 -58807 7560 -58751
rect 0 -58829 7560 -58807
rect 3002 -58929 3078 -58921
rect 0 -58931 3080 -58929
rect -255 -58969 -235 -58949
rect 0 -58987 3012 -58931
rect 3068 -58987 3080 -58931
rect 0 -58989 3080 -58987
rect 3002 -58997 3078 -58989
rect 0 -59151 7560 -59129
rect 0 -59207 7492 -59151
rect 7548 -59207 7560 -59151
rect 0 -59229 7560 -59207
rect 0 -59871 7560 -59849
rect 0 -59927 7492 -59871
rect 7548 -59927 7560 -59871
rect 0 -59949 7560 -59927
rect 0 -60091 7560 -60069
rect -268 -60129 -248 -60109
rect 0 -60147 7492 -60091
rect 7548 -60147 7560 -60091
rect 0 -60169 7560 -60147
rect 4602 -60269 4678 -60261
rect 0 -60271 4680 -60269
rect -423 -60309 -403 -60289
rect 0 -60327 4612 -60271
rect 4668 -60327 4680 -60271
rect 0 -60329 4680 -60327
rect 4602 -60337 4678 -60329
rect 6522 -60449 6598 -60441
rect 0 -60451 6600 -60449
rect -578 -60489 -558 -60469
rect 0 -60507 6532 -60451
rect 6588 -60507 6600 -60451
rect 0 -60509 6600 -60507
rect 6522 -60517 6598 -60509
rect -930 -81709 -910 -81689
rect 4282 -81849 4358 -81841
rect 0 -81851 4360 -81849
rect -268 -81889 -248 -81869
rect 0 -81907 4292 -81851
rect 4348 -81907 4360 -81851
rect 0 -81909 4360 -81907
rect 4282 -81917 4358 -81909
rect 0 -82071 7560 -82049
rect 0 -82127 7492 -82071
rect 7548 -82127 7560 -82071
rect 0 -82149 7560 -82127
rect 0 -82791 7560 -82769
rect 0 -82847 7492 -82791
rect 7548 -82847 7560 -82791
rect 0 -82869 7560 -82847
rect 0 -83011 7560 -82989
rect -1550 -83049 -1530 -83029
rect -268 -83049 -248 -83029
rect 0 -83067 7492 -83011
rect 7548 -83067 7560 -83011
rect 0 -83089 7560 -83067
rect -2170 -83229 -2150 -83209
rect -930 -83229 -910 -83209
rect 3322 -83369 3398 -83361
rect 0 -83371 3400 -83369
rect -1353 -83409 -1333 -83389
rect 0 -83427 3332 -83371
rect 3388 -83427 3400 -83371
rect 0 -83429 3400 -83427
rect 3322 -83437 3398 -83429
rect -2480 -105629 -2460 -105609
rect -1240 -105629 -1220 -105609
rect -1860 -105809 -1840 -105789
rect -620 -105809 -600 -105789
rect 0 -105991 7560 -105969
rect 0 -106047 7492 -105991
rect 7548 -106047 7560 -105991
rect 0 -106069 7560 -106047
rect 8020 -108230 8320 -108218
rect 7982 -108240 8320 -108230
rect 7982 -108296 7992 -108240
rect 8048 -108296 8320 -108240
rect 7982 -108306 8320 -108296
rect 8020 -108318 8320 -108306
rect 7982 -114318 8058 -114310
rect 7982 -114320 8320 -114318
rect 7982 -114376 7992 -114320
rect 8048 -114376 8320 -114320
rect 7982 -114378 8320 -114376
rect 7982 -114386 8058 -114378
rect 8020 -128530 8320 -128518
rect 7982 -128540 8320 -128530
rect 7982 -128596 7992 -128540
rect 8048 -128596 8320 -128540
rect 7982 -128606 8320 -128596
rect 8020 -128618 8320 -128606
<< via2 >>
rect 772 -208 828 -152
rect 3012 -428 3068 -372
rect 7992 -428 8048 -372
rect 3332 -608 3388 -552
rect 7992 -728 8048 -672
rect 3972 -788 4028 -732
rect 7992 -1028 8048 -972
rect 772 -2875 828 -2819
rect 3332 -3055 3388 -2999
rect 1092 -3235 1148 -3179
rect 3012 -3415 3068 -3359
rect 772 -3635 828 -3579
rect 772 -4595 828 -4539
rect 3972 -4815 4028 -4759
rect 772 -11702 828 -11646
rect 4932 -11882 4988 -11826
rect 1732 -12062 1788 -12006
rect 772 -12282 828 -12226
rect 3972 -12502 4028 -12446
rect 772 -19389 828 -19333
rect 1732 -19569 1788 -19513
rect 7992 -19568 8048 -19512
rect 4932 -19749 4988 -19693
rect 772 -19969 828 -19913
rect 6212 -20189 6268 -20133
rect 7992 -21768 8048 -21712
rect 4932 -22276 4988 -22220
rect 2692 -22456 2748 -22400
rect 1732 -22636 1788 -22580
rect 1092 -22816 1148 -22760
rect 7992 -22868 8048 -22812
rect 772 -23036 828 -22980
rect 7492 -23876 7548 -23820
rect 5892 -24096 5948 -24040
rect 5252 -26174 5308 -26118
rect 2692 -26354 2748 -26298
rect 2052 -26534 2108 -26478
rect 1092 -26714 1148 -26658
rect 7492 -26934 7548 -26878
rect 2692 -27154 2748 -27098
rect 7492 -28432 7548 -28376
rect 5252 -28612 5308 -28556
rect 2052 -28792 2108 -28736
rect 7492 -29012 7548 -28956
rect 2692 -29232 2748 -29176
rect 7492 -30510 7548 -30454
rect 2052 -30690 2108 -30634
rect 5252 -30870 5308 -30814
rect 7492 -31090 7548 -31034
rect 6532 -31310 6588 -31254
rect 7172 -31490 7228 -31434
rect 7492 -31670 7548 -31614
rect 7992 -37856 8048 -37800
rect 7492 -40148 7548 -40092
rect 5572 -40328 5628 -40272
rect 4932 -40508 4988 -40452
rect 1732 -40688 1788 -40632
rect 7492 -40908 7548 -40852
rect 3652 -41128 3708 -41072
rect 7492 -42406 7548 -42350
rect 5572 -42586 5628 -42530
rect 7492 -42806 7548 -42750
rect 7492 -43526 7548 -43470
rect 7172 -43926 7228 -43870
rect 6852 -44106 6908 -44050
rect 7492 -44286 7548 -44230
rect 7492 -47624 7548 -47568
rect 7492 -48204 7548 -48148
rect 772 -49044 828 -48988
rect 6212 -49264 6268 -49208
rect 3972 -49444 4028 -49388
rect 772 -51531 828 -51475
rect 3972 -51711 4028 -51655
rect 3652 -51891 3708 -51835
rect 5892 -52071 5948 -52015
rect 6212 -52251 6268 -52195
rect 772 -52471 828 -52415
rect 7492 -53311 7548 -53255
rect 3012 -53531 3068 -53475
rect 3332 -53711 3388 -53655
rect 5892 -53891 5948 -53835
rect 3652 -54071 3708 -54015
rect 2372 -54251 2428 -54195
rect 4292 -55529 4348 -55473
rect 3972 -55709 4028 -55653
rect 7492 -55889 7548 -55833
rect 3652 -56069 3708 -56013
rect 6212 -56249 6268 -56193
rect 5892 -56429 5948 -56373
rect 2372 -56609 2428 -56553
rect 4612 -56789 4668 -56733
rect 6532 -56969 6588 -56913
rect 7492 -57189 7548 -57133
rect 7492 -57909 7548 -57853
rect 3332 -58129 3388 -58073
rect 7492 -58807 7548 -58751
rect 3012 -58987 3068 -58931
rect 7492 -59207 7548 -59151
rect 7492 -59927 7548 -59871
rect 7492 -60147 7548 -60091
rect 4612 -60327 4668 -60271
rect 6532 -60507 6588 -60451
rect 4292 -81907 4348 -81851
rect 7492 -82127 7548 -82071
rect 7492 -82847 7548 -82791
rect 7492 -83067 7548 -83011
rect 3332 -83427 3388 -83371
rect 7492 -106047 7548 -105991
rect 7992 -108296 8048 -108240
rect 7992 -114376 8048 -114320
rect 7992 -128596 8048 -128540
<< metal3 >>
rect 700 -152 900 20
rect 700 -208 772 -152
rect 828 -208 900 -152
rect 700 -2819 900 -208
rect 2020 -368 2140 -200
rect 2020 -432 2048 -368
rect 2112 -432 2140 -368
rect 1700 -668 1820 -500
rect 1700 -732 1728 -668
rect 1792 -732 1820 -668
rect 700 -2875 772 -2819
rect 828 -2875 900 -2819
rect 700 -3579 900 -2875
rect 700 -3635 772 -3579
rect 828 -3635 900 -3579
rect 700 -4539 900 -3635
rect 700 -4595 772 -4539
rect 828 -4595 900 -4539
rect 700 -11646 900 -4595
rect 700 -11702 772 -11646
rect 828 -11702 900 -11646
rect 700 -12226 900 -11702
rect 700 -12282 772 -12226
rect 828 -12282 900 -12226
rect 700 -19333 900 -12282
rect 700 -19389 772 -19333
rect 828 -19389 900 -19333
rect 700 -19913 900 -19389
rect 700 -19969 772 -19913
rect 828 -19969 900 -19913
rect 700 -21708 900 -19969
rect 700 -21772 768 -21708
rect 832 -21772 900 -21708
rect 700 -22980 900 -21772
rect 700 -23036 772 -22980
rect 828 -23036 900 -22980
rect 700 -48988 900 -23036
rect 1060 -968 1180 -800
rect 1060 -1032 1088 -968
rect 1152 -1032 1180 -968
rect 1060 -3179 1180 -1032
rect 1060 -3235 1092 -3179
rect 1148 -3235 1180 -3179
rect 1060 -22760 1180 -3235
rect 1060 -22808 1092 -22760
rect 1148 -22808 1180 -22760
rect 1060 -22872 1088 -22808
rect 1152 -22872 1180 -22808
rect 1060 -26658 1180 -22872
rect 1060 -26714 1092 -26658
rect 1148 -26714 1180 -26658
rect 1060 -26886 1180 -26714
rect 1700 -12006 1820 -732
rect 1700 -12062 1732 -12006
rect 1788 -12062 1820 -12006
rect 1700 -19513 1820 -12062
rect 1700 -19569 1732 -19513
rect 1788 -19569 1820 -19513
rect 1700 -22580 1820 -19569
rect 1700 -22636 1732 -22580
rect 1788 -22636 1820 -22580
rect 1700 -40632 1820 -22636
rect 2020 -26478 2140 -432
rect 2980 -372 3100 -200
rect 7980 -362 8060 -360
rect 2980 -428 3012 -372
rect 3068 -428 3100 -372
rect 7950 -368 8090 -362
rect 2980 -3359 3100 -428
rect 2980 -3415 3012 -3359
rect 3068 -3415 3100 -3359
rect 2020 -26534 2052 -26478
rect 2108 -26534 2140 -26478
rect 2020 -28736 2140 -26534
rect 2020 -28792 2052 -28736
rect 2108 -28792 2140 -28736
rect 2020 -30634 2140 -28792
rect 2660 -22400 2780 -22228
rect 2660 -22456 2692 -22400
rect 2748 -22456 2780 -22400
rect 2660 -26298 2780 -22456
rect 2660 -26354 2692 -26298
rect 2748 -26354 2780 -26298
rect 2660 -27098 2780 -26354
rect 2660 -27154 2692 -27098
rect 2748 -27154 2780 -27098
rect 2660 -29176 2780 -27154
rect 2660 -29232 2692 -29176
rect 2748 -29232 2780 -29176
rect 2660 -29404 2780 -29232
rect 2020 -30690 2052 -30634
rect 2108 -30690 2140 -30634
rect 2020 -30862 2140 -30690
rect 1700 -40688 1732 -40632
rect 1788 -40688 1820 -40632
rect 1700 -40860 1820 -40688
rect 700 -49044 772 -48988
rect 828 -49044 900 -48988
rect 700 -51475 900 -49044
rect 700 -51531 772 -51475
rect 828 -51531 900 -51475
rect 700 -52415 900 -51531
rect 700 -52471 772 -52415
rect 828 -52471 900 -52415
rect 700 -52643 900 -52471
rect 2980 -53475 3100 -3415
rect 2980 -53531 3012 -53475
rect 3068 -53531 3100 -53475
rect 2340 -54195 2460 -54023
rect 2340 -54251 2372 -54195
rect 2428 -54251 2460 -54195
rect 2340 -56553 2460 -54251
rect 2340 -56609 2372 -56553
rect 2428 -56609 2460 -56553
rect 2340 -56781 2460 -56609
rect 2980 -58931 3100 -53531
rect 2980 -58987 3012 -58931
rect 3068 -58987 3100 -58931
rect 2980 -59159 3100 -58987
rect 3300 -552 3420 -380
rect 7950 -432 7988 -368
rect 8052 -432 8090 -368
rect 8910 -410 8930 -390
rect 7950 -438 8090 -432
rect 7980 -440 8060 -438
rect 3300 -608 3332 -552
rect 3388 -608 3420 -552
rect 3300 -2999 3420 -608
rect 3300 -3055 3332 -2999
rect 3388 -3055 3420 -2999
rect 3300 -53655 3420 -3055
rect 3940 -732 4060 -560
rect 7980 -662 8060 -660
rect 3940 -788 3972 -732
rect 4028 -788 4060 -732
rect 7950 -668 8090 -662
rect 7950 -732 7988 -668
rect 8052 -732 8090 -668
rect 8910 -710 8930 -690
rect 7950 -738 8090 -732
rect 7980 -740 8060 -738
rect 3940 -4759 4060 -788
rect 7980 -962 8060 -960
rect 7950 -968 8090 -962
rect 7950 -1032 7988 -968
rect 8052 -1032 8090 -968
rect 8910 -1010 8930 -990
rect 7950 -1038 8090 -1032
rect 7980 -1040 8060 -1038
rect 3940 -4815 3972 -4759
rect 4028 -4815 4060 -4759
rect 3940 -12446 4060 -4815
rect 3940 -12502 3972 -12446
rect 4028 -12502 4060 -12446
rect 3300 -53711 3332 -53655
rect 3388 -53711 3420 -53655
rect 3300 -58073 3420 -53711
rect 3620 -41072 3740 -40900
rect 3620 -41128 3652 -41072
rect 3708 -41128 3740 -41072
rect 3620 -51835 3740 -41128
rect 3620 -51891 3652 -51835
rect 3708 -51891 3740 -51835
rect 3620 -54015 3740 -51891
rect 3620 -54071 3652 -54015
rect 3708 -54071 3740 -54015
rect 3620 -56013 3740 -54071
rect 3940 -49388 4060 -12502
rect 4900 -11826 5020 -11654
rect 4900 -11882 4932 -11826
rect 4988 -11882 5020 -11826
rect 4900 -19693 5020 -11882
rect 4900 -19749 4932 -19693
rect 4988 -19749 5020 -19693
rect 4900 -22220 5020 -19749
rect 6820 -19508 6940 -19340
rect 7980 -19502 8060 -19500
rect 6820 -19572 6848 -19508
rect 6912 -19572 6940 -19508
rect 4900 -22276 4932 -22220
rect 4988 -22276 5020 -22220
rect 4900 -40452 5020 -22276
rect 6180 -20133 6300 -19961
rect 6180 -20189 6212 -20133
rect 6268 -20189 6300 -20133
rect 5860 -24040 5980 -23868
rect 5860 -24096 5892 -24040
rect 5948 -24096 5980 -24040
rect 5220 -26118 5340 -25946
rect 5220 -26174 5252 -26118
rect 5308 -26174 5340 -26118
rect 5220 -28556 5340 -26174
rect 5220 -28612 5252 -28556
rect 5308 -28612 5340 -28556
rect 5220 -30814 5340 -28612
rect 5220 -30870 5252 -30814
rect 5308 -30870 5340 -30814
rect 5220 -31042 5340 -30870
rect 4900 -40508 4932 -40452
rect 4988 -40508 5020 -40452
rect 4900 -40680 5020 -40508
rect 5540 -40272 5660 -40100
rect 5540 -40328 5572 -40272
rect 5628 -40328 5660 -40272
rect 5540 -42530 5660 -40328
rect 5540 -42586 5572 -42530
rect 5628 -42586 5660 -42530
rect 5540 -42758 5660 -42586
rect 3940 -49444 3972 -49388
rect 4028 -49444 4060 -49388
rect 3940 -51655 4060 -49444
rect 3940 -51711 3972 -51655
rect 4028 -51711 4060 -51655
rect 3940 -55653 4060 -51711
rect 5860 -52015 5980 -24096
rect 5860 -52071 5892 -52015
rect 5948 -52071 5980 -52015
rect 5860 -53835 5980 -52071
rect 5860 -53891 5892 -53835
rect 5948 -53891 5980 -53835
rect 3940 -55709 3972 -55653
rect 4028 -55709 4060 -55653
rect 3940 -55881 4060 -55709
rect 4260 -55473 4380 -55301
rect 4260 -55529 4292 -55473
rect 4348 -55529 4380 -55473
rect 3620 -56069 3652 -56013
rect 3708 -56069 3740 -56013
rect 3620 -56241 3740 -56069
rect 3300 -58129 3332 -58073
rect 3388 -58129 3420 -58073
rect 3300 -83371 3420 -58129
rect 4260 -81851 4380 -55529
rect 5860 -56373 5980 -53891
rect 5860 -56429 5892 -56373
rect 5948 -56429 5980 -56373
rect 6180 -49208 6300 -20189
rect 6180 -49264 6212 -49208
rect 6268 -49264 6300 -49208
rect 6180 -52195 6300 -49264
rect 6180 -52251 6212 -52195
rect 6268 -52251 6300 -52195
rect 6180 -56193 6300 -52251
rect 6180 -56249 6212 -56193
rect 6268 -56249 6300 -56193
rect 6180 -56421 6300 -56249
rect 6500 -31254 6620 -31082
rect 6500 -31310 6532 -31254
rect 6588 -31310 6620 -31254
rect 4580 -56733 4700 -56561
rect 5860 -56601 5980 -56429
rect 4580 -56789 4612 -56733
rect 4668 -56789 4700 -56733
rect 4580 -60271 4700 -56789
rect 4580 -60327 4612 -60271
rect 4668 -60327 4700 -60271
rect 4580 -60499 4700 -60327
rect 6500 -56913 6620 -31310
rect 6820 -37796 6940 -19572
rect 7950 -19508 8090 -19502
rect 7950 -19572 7988 -19508
rect 8052 -19572 8090 -19508
rect 7950 -19578 8090 -19572
rect 7980 -19580 8060 -19578
rect 7980 -21702 8060 -21700
rect 7950 -21708 8090 -21702
rect 7950 -21772 7988 -21708
rect 8052 -21772 8090 -21708
rect 7950 -21778 8090 -21772
rect 7980 -21780 8060 -21778
rect 7980 -22802 8060 -22800
rect 7950 -22808 8090 -22802
rect 7950 -22872 7988 -22808
rect 8052 -22872 8090 -22808
rect 7950 -22878 8090 -22872
rect 7980 -22880 8060 -22878
rect 7420 -23820 7620 -23648
rect 7420 -23876 7492 -23820
rect 7548 -23876 7620 -23820
rect 7420 -26878 7620 -23876
rect 7420 -26934 7492 -26878
rect 7548 -26934 7620 -26878
rect 7420 -28376 7620 -26934
rect 7420 -28432 7492 -28376
rect 7548 -28432 7620 -28376
rect 7420 -28956 7620 -28432
rect 7420 -29012 7492 -28956
rect 7548 -29012 7620 -28956
rect 7420 -30454 7620 -29012
rect 7420 -30510 7492 -30454
rect 7548 -30510 7620 -30454
rect 7420 -31034 7620 -30510
rect 7420 -31090 7492 -31034
rect 7548 -31090 7620 -31034
rect 6820 -37860 6848 -37796
rect 6912 -37860 6940 -37796
rect 6820 -44050 6940 -37860
rect 6820 -44106 6852 -44050
rect 6908 -44106 6940 -44050
rect 7140 -31434 7260 -31262
rect 7140 -31490 7172 -31434
rect 7228 -31490 7260 -31434
rect 7140 -43870 7260 -31490
rect 7140 -43926 7172 -43870
rect 7228 -43926 7260 -43870
rect 7140 -44098 7260 -43926
rect 7420 -31614 7620 -31090
rect 7420 -31670 7492 -31614
rect 7548 -31670 7620 -31614
rect 7420 -40092 7620 -31670
rect 7980 -37790 8060 -37788
rect 7950 -37796 8090 -37790
rect 7950 -37860 7988 -37796
rect 8052 -37860 8090 -37796
rect 7950 -37866 8090 -37860
rect 7980 -37868 8060 -37866
rect 7420 -40148 7492 -40092
rect 7548 -40148 7620 -40092
rect 7420 -40852 7620 -40148
rect 7420 -40908 7492 -40852
rect 7548 -40908 7620 -40852
rect 7420 -42350 7620 -40908
rect 7420 -42406 7492 -42350
rect 7548 -42406 7620 -42350
rect 7420 -42750 7620 -42406
rect 7420 -42806 7492 -42750
rect 7548 -42806 7620 -42750
rect 7420 -43470 7620 -42806
rect 7420 -43526 7492 -43470
rect 7548 -43526 7620 -43470
rect 6820 -44278 6940 -44106
rect 7420 -44230 7620 -43526
rect 6500 -56969 6532 -56913
rect 6588 -56969 6620 -56913
rect 6500 -60451 6620 -56969
rect 4260 -81907 4292 -81851
rect 4348 -81907 4380 -81851
rect 4260 -82079 4380 -81907
rect 6500 -60507 6532 -60451
rect 6588 -60507 6620 -60451
rect 3300 -83427 3332 -83371
rect 3388 -83427 3420 -83371
rect 3300 -83599 3420 -83427
rect 6500 -114316 6620 -60507
rect 6500 -114380 6528 -114316
rect 6592 -114380 6620 -114316
rect 6500 -114548 6620 -114380
rect 7420 -44286 7492 -44230
rect 7548 -44286 7620 -44230
rect 7420 -47568 7620 -44286
rect 7420 -47624 7492 -47568
rect 7548 -47624 7620 -47568
rect 7420 -48148 7620 -47624
rect 7420 -48204 7492 -48148
rect 7548 -48204 7620 -48148
rect 7420 -53255 7620 -48204
rect 7420 -53311 7492 -53255
rect 7548 -53311 7620 -53255
rect 7420 -55833 7620 -53311
rect 7420 -55889 7492 -55833
rect 7548 -55889 7620 -55833
rect 7420 -57133 7620 -55889
rect 7420 -57189 7492 -57133
rect 7548 -57189 7620 -57133
rect 7420 -57853 7620 -57189
rect 7420 -57909 7492 -57853
rect 7548 -57909 7620 -57853
rect 7420 -58751 7620 -57909
rect 7420 -58807 7492 -58751
rect 7548 -58807 7620 -58751
rect 7420 -59151 7620 -58807
rect 7420 -59207 7492 -59151
rect 7548 -59207 7620 -59151
rect 7420 -59871 7620 -59207
rect 7420 -59927 7492 -59871
rect 7548 -59927 7620 -59871
rect 7420 -60091 7620 -59927
rect 7420 -60147 7492 -60091
rect 7548 -60147 7620 -60091
rect 7420 -82071 7620 -60147
rect 7420 -82127 7492 -82071
rect 7548 -82127 7620 -82071
rect 7420 -82791 7620 -82127
rect 7420 -82847 7492 -82791
rect 7548 -82847 7620 -82791
rect 7420 -83011 7620 -82847
rect 7420 -83067 7492 -83011
rect 7548 -83067 7620 -83011
rect 7420 -105991 7620 -83067
rect 7420 -106047 7492 -105991
rect 7548 -106047 7620 -105991
rect 7420 -108236 7620 -106047
rect 7980 -108230 8060 -108228
rect 7420 -108300 7488 -108236
rect 7552 -108300 7620 -108236
rect 7420 -128536 7620 -108300
rect 7950 -108236 8090 -108230
rect 7950 -108300 7988 -108236
rect 8052 -108300 8090 -108236
rect 7950 -108306 8090 -108300
rect 7980 -108308 8060 -108306
rect 7980 -114310 8060 -114308
rect 7950 -114316 8090 -114310
rect 7950 -114380 7988 -114316
rect 8052 -114380 8090 -114316
rect 8910 -114358 8930 -114338
rect 7950 -114386 8090 -114380
rect 7980 -114388 8060 -114386
rect 7980 -128530 8060 -128528
rect 7420 -128600 7488 -128536
rect 7552 -128600 7620 -128536
rect 7420 -128768 7620 -128600
rect 7950 -128536 8090 -128530
rect 7950 -128600 7988 -128536
rect 8052 -128600 8090 -128536
rect 7950 -128606 8090 -128600
rect 7980 -128608 8060 -128606
<< via3 >>
rect 2048 -432 2112 -368
rect 1728 -732 1792 -668
rect 768 -21772 832 -21708
rect 1088 -1032 1152 -968
rect 1088 -22816 1092 -22808
rect 1092 -22816 1148 -22808
rect 1148 -22816 1152 -22808
rect 1088 -22872 1152 -22816
rect 7988 -372 8052 -368
rect 7988 -428 7992 -372
rect 7992 -428 8048 -372
rect 8048 -428 8052 -372
rect 7988 -432 8052 -428
rect 7988 -672 8052 -668
rect 7988 -728 7992 -672
rect 7992 -728 8048 -672
rect 8048 -728 8052 -672
rect 7988 -732 8052 -728
rect 7988 -972 8052 -968
rect 7988 -1028 7992 -972
rect 7992 -1028 8048 -972
rect 8048 -1028 8052 -972
rect 7988 -1032 8052 -1028
rect 6848 -19572 6912 -19508
rect 7988 -19512 8052 -19508
rect 7988 -19568 7992 -19512
rect 7992 -19568 8048 -19512
rect 8048 -19568 8052 -19512
rect 7988 -19572 8052 -19568
rect 7988 -21712 8052 -21708
rect 7988 -21768 7992 -21712
rect 7992 -21768 8048 -21712
rect 8048 -21768 8052 -21712
rect 7988 -21772 8052 -21768
rect 7988 -22812 8052 -22808
rect 7988 -22868 7992 -22812
rect 7992 -22868 8048 -22812
rect 8048 -22868 8052 -22812
rect 7988 -22872 8052 -22868
rect 6848 -37860 6912 -37796
rect 7988 -37800 8052 -37796
rect 7988 -37856 7992 -37800
rect 7992 -37856 8048 -37800
rect 8048 -37856 8052 -37800
rect 7988 -37860 8052 -37856
rect 6528 -114380 6592 -114316
rect 7488 -108300 7552 -108236
rect 7988 -108240 8052 -108236
rect 7988 -108296 7992 -108240
rect 7992 -108296 8048 -108240
rect 8048 -108296 8052 -108240
rect 7988 -108300 8052 -108296
rect 7988 -114320 8052 -114316
rect 7988 -114376 7992 -114320
rect 7992 -114376 8048 -114320
rect 8048 -114376 8052 -114320
rect 7988 -114380 8052 -114376
rect 7488 -128600 7552 -128536
rect 7988 -128540 8052 -128536
rect 7988 -128596 7992 -128540
rect 7992 -128596 8048 -128540
rect 8048 -128596 8052 -128540
rect 7988 -128600 8052 -128596
<< metal4 >>
rect 2040 -368 8060 -360
rect 2040 -432 2048 -368
rect 2112 -432 7988 -368
rect 8052 -432 8060 -368
rect 2040 -440 8060 -432
rect 1720 -668 8060 -660
rect 1720 -732 1728 -668
rect 1792 -732 7988 -668
rect 8052 -732 8060 -668
rect 1720 -740 8060 -732
rect 1080 -968 8060 -960
rect 1080 -1032 1088 -968
rect 1152 -1032 7988 -968
rect 8052 -1032 8060 -968
rect 1080 -1040 8060 -1032
rect 6840 -19508 8060 -19500
rect 6840 -19572 6848 -19508
rect 6912 -19572 7988 -19508
rect 8052 -19572 8060 -19508
rect 6840 -19580 8060 -19572
rect 760 -21708 8060 -21700
rect 760 -21772 768 -21708
rect 832 -21772 7988 -21708
rect 8052 -21772 8060 -21708
rect 760 -21780 8060 -21772
rect 10331 -21940 11771 -20940
rect 22275 -21940 23275 -20940
rect 1080 -22808 8060 -22800
rect 1080 -22872 1088 -22808
rect 1152 -22872 7988 -22808
rect 8052 -22872 8060 -22808
rect 1080 -22880 8060 -22872
rect 6840 -37796 8060 -37788
rect 6840 -37860 6848 -37796
rect 6912 -37860 7988 -37796
rect 8052 -37860 8060 -37796
rect 6840 -37868 8060 -37860
rect 7480 -108236 8060 -108228
rect 7480 -108300 7488 -108236
rect 7552 -108300 7988 -108236
rect 8052 -108300 8060 -108236
rect 7480 -108308 8060 -108300
rect 6520 -114316 8060 -114308
rect 6520 -114380 6528 -114316
rect 6592 -114380 7988 -114316
rect 8052 -114380 8060 -114316
rect 6520 -114388 8060 -114380
rect 7480 -128536 8060 -128528
rect 7480 -128600 7488 -128536
rect 7552 -128600 7988 -128536
rect 8052 -128600 8060 -128536
rect 7480 -128608 8060 -128600
<< metal5 >>
rect 12290 -37357 12310 -37337
use ld_bias_n  ld_bias_n_0
timestamp 1700000000
transform 1 0 -7536 0 1 -57221
box 0 0 7536 3998
use ld_bias_p  ld_bias_p_0
timestamp 1700000000
transform 1 0 -6064 0 1 -52503
box -120 -120 6064 3667
use ld_bias_r  ld_bias_r_0
timestamp 1700000000
transform 1 0 -1530 0 1 -82159
box 0 0 1530 22320
use ld_ccomp  ld_ccomp_0
timestamp 1700000000
transform 1 0 8320 0 1 -20340
box 0 600 26832 20020
use ld_cs  ld_cs_0
timestamp 1700000000
transform 1 0 8320 0 1 -129368
box 0 600 4972 15100
use ld_div  ld_div_0
timestamp 1700000000
transform 1 0 -47724 0 1 -48236
box 0 0 47724 4798
use ld_ea_n  ld_ea_n_0
timestamp 1700000000
transform 1 0 -45912 0 1 -42838
box 0 0 45912 19050
use ld_ea_p  ld_ea_p_0
timestamp 1700000000
transform 1 0 -65012 0 1 -23068
box -120 -120 65012 18681
use ld_hold_n  ld_hold_n_0
timestamp 1700000000
transform 1 0 -1156 0 1 -59239
box 0 0 1156 1418
use ld_hold_p  ld_hold_p_0
timestamp 1700000000
transform 1 0 -9052 0 1 -3667
box -120 -120 9052 3667
use ld_hold_r  ld_hold_r_0
timestamp 1700000000
transform 1 0 -3080 0 1 -106079
box 0 0 3080 23320
use ld_pass  ld_pass_0
timestamp 1700000000
transform 1 0 8920 0 1 -113868
box -600 519 59009 92928
<< labels >>
rlabel metal2 -4352 -2857 -4332 -2837 0 VIN
rlabel metal2 -3903 -3037 -3883 -3017 0 m
rlabel metal2 -1411 -3217 -1391 -3197 0 x
rlabel metal2 -1013 -3397 -993 -3377 0 hb
rlabel metal2 -4127 -770 -4107 -750 0 pb
rlabel metal2 -1485 -590 -1465 -570 0 m
rlabel metal2 -539 -410 -519 -390 0 hb
rlabel metal2 -32332 -22258 -32312 -22238 0 s3
rlabel metal2 -32183 -22438 -32163 -22418 0 d3
rlabel metal2 -27556 -22618 -27536 -22598 0 s4
rlabel metal2 -27407 -22798 -27387 -22778 0 x
rlabel metal2 -32257 -20171 -32237 -20151 0 vcp
rlabel metal2 -32332 -19371 -32312 -19351 0 VIN
rlabel metal2 -30683 -19551 -30663 -19531 0 s4
rlabel metal2 -28785 -19731 -28765 -19711 0 s3
rlabel metal2 -31507 -12484 -31487 -12464 0 pb
rlabel metal2 -32332 -11684 -32312 -11664 0 VIN
rlabel metal2 -30683 -11864 -30663 -11844 0 s3
rlabel metal2 -28785 -12044 -28765 -12024 0 s4
rlabel metal2 -31507 -4797 -31487 -4777 0 pb
rlabel metal2 -22782 -42388 -22762 -42368 0 VSS
rlabel metal2 -22333 -42568 -22313 -42548 0 tail
rlabel metal2 -22557 -41110 -22537 -41090 0 nbias
rlabel metal2 -22782 -40130 -22762 -40110 0 VSS
rlabel metal2 -22084 -40310 -22064 -40290 0 tail
rlabel metal2 -21635 -40490 -21615 -40470 0 s3
rlabel metal2 -20937 -40670 -20917 -40650 0 s4
rlabel metal2 -22557 -31652 -22537 -31632 0 VSS
rlabel metal2 -21859 -31472 -21839 -31452 0 fb
rlabel metal2 -21161 -31292 -21141 -31272 0 vrf
rlabel metal2 -22782 -30492 -22762 -30472 0 VSS
rlabel metal2 -21133 -30672 -21113 -30652 0 s6
rlabel metal2 -19235 -30852 -19215 -30832 0 s5
rlabel metal2 -21957 -29214 -21937 -29194 0 d3
rlabel metal2 -22782 -28414 -22762 -28394 0 VSS
rlabel metal2 -21133 -28594 -21113 -28574 0 s5
rlabel metal2 -19235 -28774 -19215 -28754 0 s6
rlabel metal2 -21957 -27136 -21937 -27116 0 d3
rlabel metal2 -22782 -26156 -22762 -26136 0 s5
rlabel metal2 -22533 -26336 -22513 -26316 0 d3
rlabel metal2 -16806 -26516 -16786 -26496 0 s6
rlabel metal2 -16557 -26696 -16537 -26676 0 x
rlabel metal2 -22657 -24078 -22637 -24058 0 vcn
rlabel metal2 -23406 -47606 -23386 -47586 0 VSS
rlabel metal2 -43969 -47786 -43949 -47766 0 r2_0
rlabel metal2 -41890 -47966 -41870 -47946 0 r1_8
rlabel metal2 -39811 -47786 -39791 -47766 0 r2_2
rlabel metal2 -36346 -47786 -36326 -47766 0 r2_4
rlabel metal2 -32188 -47786 -32168 -47766 0 r1_6
rlabel metal2 -32188 -47966 -32168 -47946 0 r2_6
rlabel metal2 -28030 -47786 -28010 -47766 0 r2_8
rlabel metal2 -23872 -47786 -23852 -47766 0 r1_4
rlabel metal2 -23872 -47966 -23852 -47946 0 r2_10
rlabel metal2 -19714 -47786 -19694 -47766 0 r2_12
rlabel metal2 -14863 -47786 -14843 -47766 0 r1_2
rlabel metal2 -15556 -47966 -15536 -47946 0 r2_14
rlabel metal2 -12091 -47966 -12071 -47946 0 r2_16
rlabel metal2 -7933 -47786 -7913 -47766 0 r2_18
rlabel metal2 -5854 -47966 -5834 -47946 0 r1_0
rlabel metal2 -3775 -47786 -3755 -47766 0 r2_20
rlabel metal2 -23406 -44268 -23386 -44248 0 VSS
rlabel metal2 -22020 -44088 -22000 -44068 0 VOUT
rlabel metal2 -41890 -43908 -41870 -43888 0 r2_1
rlabel metal2 -37039 -43908 -37019 -43888 0 r1_7
rlabel metal2 -37732 -43728 -37712 -43708 0 r2_3
rlabel metal2 -34267 -43728 -34247 -43708 0 r2_5
rlabel metal2 -30109 -43908 -30089 -43888 0 r2_7
rlabel metal2 -28030 -43728 -28010 -43708 0 r1_5
rlabel metal2 -25951 -43908 -25931 -43888 0 r2_9
rlabel metal2 -21793 -43908 -21773 -43888 0 r2_11
rlabel metal2 -19714 -43728 -19694 -43708 0 r1_3
rlabel metal2 -17635 -43908 -17615 -43888 0 r2_13
rlabel metal2 -14170 -43908 -14150 -43888 0 r2_15
rlabel metal2 -10012 -43908 -9992 -43888 0 r1_1
rlabel metal2 -10012 -43728 -9992 -43708 0 r2_17
rlabel metal2 -5854 -43908 -5834 -43888 0 r2_19
rlabel metal2 -1923 -43908 -1903 -43888 0 fb
rlabel metal2 -2858 -51513 -2838 -51493 0 VIN
rlabel metal2 -2409 -51693 -2389 -51673 0 pb
rlabel metal2 -1711 -51873 -1691 -51853 0 nbias
rlabel metal2 -1013 -52053 -993 -52033 0 vcn
rlabel metal2 -315 -52233 -295 -52213 0 vcp
rlabel metal2 -2633 -49426 -2613 -49406 0 pb
rlabel metal2 -539 -49246 -519 -49226 0 vcp
rlabel metal2 -3594 -55511 -3574 -55491 0 rb
rlabel metal2 -3145 -55691 -3125 -55671 0 pb
rlabel metal2 -2896 -55871 -2876 -55851 0 VSS
rlabel metal2 -2447 -56051 -2427 -56031 0 nbias
rlabel metal2 -1749 -56231 -1729 -56211 0 vcp
rlabel metal2 -1051 -56411 -1031 -56391 0 vcn
rlabel metal2 -802 -56591 -782 -56571 0 VREF
rlabel metal2 -653 -56771 -633 -56751 0 rs0
rlabel metal2 -255 -56951 -235 -56931 0 vrf
rlabel metal2 -3369 -54233 -3349 -54213 0 VREF
rlabel metal2 -2671 -54053 -2651 -54033 0 nbias
rlabel metal2 -1275 -53873 -1255 -53853 0 vcn
rlabel metal2 -727 -53693 -707 -53673 0 m
rlabel metal2 -329 -53513 -309 -53493 0 hb
rlabel metal2 -404 -58789 -384 -58769 0 VSS
rlabel metal2 -255 -58969 -235 -58949 0 hb
rlabel metal2 -329 -58111 -309 -58091 0 m
rlabel metal2 -930 -81709 -910 -81689 0 rs1
rlabel metal2 -268 -81889 -248 -81869 0 rb
rlabel metal2 -578 -60489 -558 -60469 0 vrf
rlabel metal2 -423 -60309 -403 -60289 0 rs0
rlabel metal2 -268 -60129 -248 -60109 0 VSS
rlabel metal2 -2480 -105629 -2460 -105609 0 rw_6
rlabel metal2 -1860 -105809 -1840 -105789 0 rw_4
rlabel metal2 -1240 -105629 -1220 -105609 0 rw_2
rlabel metal2 -620 -105809 -600 -105789 0 rw_0
rlabel metal2 -1353 -83409 -1333 -83389 0 m
rlabel metal2 -2170 -83229 -2150 -83209 0 rw_5
rlabel metal2 -1550 -83049 -1530 -83029 0 rw_3
rlabel metal2 -930 -83229 -910 -83209 0 rw_1
rlabel metal2 -268 -83049 -248 -83029 0 VSS
rlabel metal3 8910 -1010 8930 -990 0 x
rlabel metal3 8910 -710 8930 -690 0 s4
rlabel metal3 8910 -410 8930 -390 0 s6
rlabel metal5 12290 -37357 12310 -37337 0 sn
rlabel metal3 8910 -114358 8930 -114338 0 vrf
rlabel metal3 1060 -1000 1180 -800 0 x
rlabel metal3 1700 -700 1820 -500 0 s4
rlabel metal3 2020 -400 2140 -200 0 s6
rlabel metal3 2340 -54223 2460 -54023 0 VREF
port 2 nsew
rlabel metal3 2660 -22428 2780 -22228 0 d3
rlabel metal3 2980 -400 3100 -200 0 hb
rlabel metal3 3300 -580 3420 -380 0 m
rlabel metal3 3620 -41100 3740 -40900 0 nbias
rlabel metal3 3940 -760 4060 -560 0 pb
rlabel metal3 4260 -55501 4380 -55301 0 rb
rlabel metal3 4580 -56761 4700 -56561 0 rs0
rlabel metal3 4900 -11854 5020 -11654 0 s3
rlabel metal3 5220 -26146 5340 -25946 0 s5
rlabel metal3 5540 -40300 5660 -40100 0 tail
rlabel metal3 5860 -24068 5980 -23868 0 vcn
rlabel metal3 6180 -20161 6300 -19961 0 vcp
rlabel metal3 6500 -31282 6620 -31082 0 vrf
rlabel metal3 7140 -31462 7260 -31262 0 fb
rlabel metal3 7420 -23848 7620 -23648 0 VSS
port 4 nsew
rlabel metal4 10331 -21940 11771 -20940 0 VIN
port 1 nsew
rlabel metal4 22275 -21940 23275 -20940 0 VOUT
port 3 nsew
<< properties >>
string blocktype top
string trunk_d3 2720 -29204 -27126 -26326 -22428
string trunk_fb 7200 -43898 -31462
string trunk_hb 3040 -58959 -53503 -3387 -400
string trunk_m 3360 -83399 -58101 -53683 -3027 -580
string trunk_nbias 3680 -56041 -54043 -51863 -41100
string trunk_pb 4000 -55681 -51683 -49416 -12474 -4787 -760
string trunk_rb 4320 -81879 -55501
string trunk_rs0 4640 -60299 -56761
string trunk_s3 4960 -40480 -22248 -19721 -11854
string trunk_s4 1760 -40660 -22608 -19541 -12034 -700
string trunk_s5 5280 -30842 -28584 -26146
string trunk_s6 2080 -30662 -28764 -26506 -400
string trunk_tail 5600 -42558 -40300
string trunk_vcn 5920 -56401 -53863 -52043 -24068
string trunk_vcp 6240 -56221 -52223 -49236 -20161
string trunk_VIN 800 -52443 -51503 -49016 -23008 -21740 -19941 -19361 -12254 -11674 -4567 -3607 -2847 -180
string trunk_VOUT 6880 -44078 -37828 -19540
string trunk_VREF 2400 -56581 -54223
string trunk_vrf 6560 -114348 -60479 -56941 -31282
string trunk_VSS 7520 -128568 -108268 -106019 -83039 -82819 -82099 -60119 -59899 -59179 -58779 -57881 -57161 -55861 -53283 -48176 -47596 -44258 -43498 -42778 -42378 -40880 -40120 -31642 -31062 -30482 -28984 -28404 -26906 -23848
string trunk_x 1120 -26686 -22840 -22788 -3207 -1000
<< end >>
