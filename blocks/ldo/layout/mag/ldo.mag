magic
tech sky130A
magscale 1 2
timestamp 1700000000
<< checkpaint >>
rect -58800 -20061 1260 1260
rect -47172 -39711 1260 -20061
rect -7444 -42178 1260 -39711
rect -8796 -46776 1260 -42178
rect -10432 -53083 1260 -46776
rect -2416 -53181 1260 -53083
rect -2790 -76101 1260 -53181
rect -4340 -100021 1260 -76101
rect -51756 -107339 1260 -100021
rect 6740 -93849 71272 1260
rect 6740 -114188 36092 -93849
rect 6740 -130208 14232 -114188
<< metal2 >>
rect 0 -152 840 -130
rect 0 -208 772 -152
rect 828 -208 840 -152
rect 0 -230 840 -208
rect 2682 -370 2758 -362
rect 0 -372 2760 -370
rect 0 -428 2692 -372
rect 2748 -428 2760 -372
rect 0 -430 2760 -428
rect 2682 -438 2758 -430
rect 7700 -762 8000 -750
rect 7662 -772 8000 -762
rect 7662 -828 7672 -772
rect 7728 -828 8000 -772
rect 7662 -838 8000 -828
rect 7700 -850 8000 -838
rect 7700 -1862 8000 -1850
rect 7662 -1872 8000 -1862
rect 7662 -1928 7672 -1872
rect 7728 -1928 8000 -1872
rect 7662 -1938 8000 -1928
rect 7700 -1950 8000 -1938
rect 7662 -2050 7738 -2042
rect 7662 -2052 8000 -2050
rect 7662 -2108 7672 -2052
rect 7728 -2108 8000 -2052
rect 7662 -2110 8000 -2108
rect 7662 -2118 7738 -2110
rect 0 -7259 840 -7237
rect 0 -7315 772 -7259
rect 828 -7315 840 -7259
rect 0 -7337 840 -7315
rect 3642 -7437 3718 -7429
rect 0 -7439 3720 -7437
rect 0 -7495 3652 -7439
rect 3708 -7495 3720 -7439
rect 0 -7497 3720 -7495
rect 3642 -7505 3718 -7497
rect 3962 -7617 4038 -7609
rect 0 -7619 4040 -7617
rect 0 -7675 3972 -7619
rect 4028 -7675 4040 -7619
rect 0 -7677 4040 -7675
rect 3962 -7685 4038 -7677
rect 0 -7839 840 -7817
rect 0 -7895 772 -7839
rect 828 -7895 840 -7839
rect 0 -7917 840 -7895
rect 2682 -8057 2758 -8049
rect 0 -8059 2760 -8057
rect 0 -8115 2692 -8059
rect 2748 -8115 2760 -8059
rect 0 -8117 2760 -8115
rect 2682 -8125 2758 -8117
rect 0 -14946 840 -14924
rect 0 -15002 772 -14946
rect 828 -15002 840 -14946
rect 0 -15024 840 -15002
rect 3962 -15124 4038 -15116
rect 0 -15126 4040 -15124
rect 0 -15182 3972 -15126
rect 4028 -15182 4040 -15126
rect 0 -15184 4040 -15182
rect 3962 -15192 4038 -15184
rect 3642 -15304 3718 -15296
rect 0 -15306 3720 -15304
rect 0 -15362 3652 -15306
rect 3708 -15362 3720 -15306
rect 0 -15364 3720 -15362
rect 3642 -15372 3718 -15364
rect 0 -15526 840 -15504
rect 0 -15582 772 -15526
rect 828 -15582 840 -15526
rect 0 -15604 840 -15582
rect 5562 -15744 5638 -15736
rect 0 -15746 5640 -15744
rect 0 -15802 5572 -15746
rect 5628 -15802 5640 -15746
rect 0 -15804 5640 -15802
rect 5562 -15812 5638 -15804
rect 7662 -17038 7738 -17030
rect 7662 -17040 8000 -17038
rect 7662 -17096 7672 -17040
rect 7728 -17096 8000 -17040
rect 7662 -17098 8000 -17096
rect 7662 -17106 7738 -17098
rect 3642 -17831 3718 -17823
rect 0 -17833 3720 -17831
rect 0 -17889 3652 -17833
rect 3708 -17889 3720 -17833
rect 0 -17891 3720 -17889
rect 3642 -17899 3718 -17891
rect 1402 -18011 1478 -18003
rect 0 -18013 1480 -18011
rect 0 -18069 1412 -18013
rect 1468 -18069 1480 -18013
rect 0 -18071 1480 -18069
rect 1402 -18079 1478 -18071
rect 3962 -18191 4038 -18183
rect 0 -18193 4040 -18191
rect 0 -18249 3972 -18193
rect 4028 -18249 4040 -18193
rect 0 -18251 4040 -18249
rect 3962 -18259 4038 -18251
rect 6202 -18371 6278 -18363
rect 0 -18373 6280 -18371
rect 0 -18429 6212 -18373
rect 6268 -18429 6280 -18373
rect 0 -18431 6280 -18429
rect 6202 -18439 6278 -18431
rect 0 -18593 840 -18571
rect 0 -18649 772 -18593
rect 828 -18649 840 -18593
rect 0 -18671 840 -18649
rect 0 -19433 7240 -19411
rect 0 -19489 7172 -19433
rect 7228 -19489 7240 -19433
rect 0 -19511 7240 -19489
rect 5242 -19651 5318 -19643
rect 0 -19653 5320 -19651
rect 0 -19709 5252 -19653
rect 5308 -19709 5320 -19653
rect 0 -19711 5320 -19709
rect 5242 -19719 5318 -19711
rect 4282 -21729 4358 -21721
rect 0 -21731 4360 -21729
rect 0 -21787 4292 -21731
rect 4348 -21787 4360 -21731
rect 0 -21789 4360 -21787
rect 4282 -21797 4358 -21789
rect 1402 -21909 1478 -21901
rect 0 -21911 1480 -21909
rect 0 -21967 1412 -21911
rect 1468 -21967 1480 -21911
rect 0 -21969 1480 -21967
rect 1402 -21977 1478 -21969
rect 4602 -22089 4678 -22081
rect 0 -22091 4680 -22089
rect 0 -22147 4612 -22091
rect 4668 -22147 4680 -22091
rect 0 -22149 4680 -22147
rect 4602 -22157 4678 -22149
rect 6202 -22269 6278 -22261
rect 0 -22271 6280 -22269
rect 0 -22327 6212 -22271
rect 6268 -22327 6280 -22271
rect 0 -22329 6280 -22327
rect 6202 -22337 6278 -22329
rect 0 -22491 7240 -22469
rect 0 -22547 7172 -22491
rect 7228 -22547 7240 -22491
rect 0 -22569 7240 -22547
rect 1402 -22709 1478 -22701
rect 0 -22711 1480 -22709
rect 0 -22767 1412 -22711
rect 1468 -22767 1480 -22711
rect 0 -22769 1480 -22767
rect 1402 -22777 1478 -22769
rect 0 -23989 7240 -23967
rect 0 -24045 7172 -23989
rect 7228 -24045 7240 -23989
rect 0 -24067 7240 -24045
rect 4282 -24167 4358 -24159
rect 0 -24169 4360 -24167
rect 0 -24225 4292 -24169
rect 4348 -24225 4360 -24169
rect 0 -24227 4360 -24225
rect 4282 -24235 4358 -24227
rect 4602 -24347 4678 -24339
rect 0 -24349 4680 -24347
rect 0 -24405 4612 -24349
rect 4668 -24405 4680 -24349
rect 0 -24407 4680 -24405
rect 4602 -24415 4678 -24407
rect 0 -24569 7240 -24547
rect 0 -24625 7172 -24569
rect 7228 -24625 7240 -24569
rect 0 -24647 7240 -24625
rect 1402 -24787 1478 -24779
rect 0 -24789 1480 -24787
rect 0 -24845 1412 -24789
rect 1468 -24845 1480 -24789
rect 0 -24847 1480 -24845
rect 1402 -24855 1478 -24847
rect 0 -26067 7240 -26045
rect 0 -26123 7172 -26067
rect 7228 -26123 7240 -26067
rect 0 -26145 7240 -26123
rect 4602 -26245 4678 -26237
rect 0 -26247 4680 -26245
rect 0 -26303 4612 -26247
rect 4668 -26303 4680 -26247
rect 0 -26305 4680 -26303
rect 4602 -26313 4678 -26305
rect 4282 -26425 4358 -26417
rect 0 -26427 4360 -26425
rect 0 -26483 4292 -26427
rect 4348 -26483 4360 -26427
rect 0 -26485 4360 -26483
rect 4282 -26493 4358 -26485
rect 0 -26647 7240 -26625
rect 0 -26703 7172 -26647
rect 7228 -26703 7240 -26647
rect 0 -26725 7240 -26703
rect 5882 -26865 5958 -26857
rect 0 -26867 5960 -26865
rect 0 -26923 5892 -26867
rect 5948 -26923 5960 -26867
rect 0 -26925 5960 -26923
rect 5882 -26933 5958 -26925
rect 6522 -27045 6598 -27037
rect 0 -27047 6600 -27045
rect 0 -27103 6532 -27047
rect 6588 -27103 6600 -27047
rect 0 -27105 6600 -27103
rect 6522 -27113 6598 -27105
rect 0 -27227 7240 -27205
rect 0 -27283 7172 -27227
rect 7228 -27283 7240 -27227
rect 0 -27305 7240 -27283
rect 0 -35705 7240 -35683
rect 0 -35761 7172 -35705
rect 7228 -35761 7240 -35705
rect 0 -35783 7240 -35761
rect 4922 -35883 4998 -35875
rect 0 -35885 5000 -35883
rect 0 -35941 4932 -35885
rect 4988 -35941 5000 -35885
rect 0 -35943 5000 -35941
rect 4922 -35951 4998 -35943
rect 3642 -36063 3718 -36055
rect 0 -36065 3720 -36063
rect 0 -36121 3652 -36065
rect 3708 -36121 3720 -36065
rect 0 -36123 3720 -36121
rect 3642 -36131 3718 -36123
rect 3962 -36243 4038 -36235
rect 0 -36245 4040 -36243
rect 0 -36301 3972 -36245
rect 4028 -36301 4040 -36245
rect 0 -36303 4040 -36301
rect 3962 -36311 4038 -36303
rect 0 -36465 7240 -36443
rect 0 -36521 7172 -36465
rect 7228 -36521 7240 -36465
rect 0 -36543 7240 -36521
rect 2362 -36683 2438 -36675
rect 0 -36685 2440 -36683
rect 0 -36741 2372 -36685
rect 2428 -36741 2440 -36685
rect 0 -36743 2440 -36741
rect 2362 -36751 2438 -36743
rect 0 -37963 7240 -37941
rect 0 -38019 7172 -37963
rect 7228 -38019 7240 -37963
rect 0 -38041 7240 -38019
rect 4922 -38141 4998 -38133
rect 0 -38143 5000 -38141
rect 0 -38199 4932 -38143
rect 4988 -38199 5000 -38143
rect 0 -38201 5000 -38199
rect 4922 -38209 4998 -38201
rect 0 -38363 7240 -38341
rect 0 -38419 7172 -38363
rect 7228 -38419 7240 -38363
rect 0 -38441 7240 -38419
rect 0 -39203 840 -39181
rect 0 -39259 772 -39203
rect 828 -39259 840 -39203
rect 0 -39281 840 -39259
rect 5562 -39421 5638 -39413
rect 0 -39423 5640 -39421
rect 0 -39479 5572 -39423
rect 5628 -39479 5640 -39423
rect 0 -39481 5640 -39479
rect 5562 -39489 5638 -39481
rect 2682 -39601 2758 -39593
rect 0 -39603 2760 -39601
rect 0 -39659 2692 -39603
rect 2748 -39659 2760 -39603
rect 0 -39661 2760 -39659
rect 2682 -39669 2758 -39661
rect 0 -41690 840 -41668
rect 0 -41746 772 -41690
rect 828 -41746 840 -41690
rect 0 -41768 840 -41746
rect 2682 -41868 2758 -41860
rect 0 -41870 2760 -41868
rect 0 -41926 2692 -41870
rect 2748 -41926 2760 -41870
rect 0 -41928 2760 -41926
rect 2682 -41936 2758 -41928
rect 2362 -42048 2438 -42040
rect 0 -42050 2440 -42048
rect 0 -42106 2372 -42050
rect 2428 -42106 2440 -42050
rect 0 -42108 2440 -42106
rect 2362 -42116 2438 -42108
rect 5242 -42228 5318 -42220
rect 0 -42230 5320 -42228
rect 0 -42286 5252 -42230
rect 5308 -42286 5320 -42230
rect 0 -42288 5320 -42286
rect 5242 -42296 5318 -42288
rect 5562 -42408 5638 -42400
rect 0 -42410 5640 -42408
rect 0 -42466 5572 -42410
rect 5628 -42466 5640 -42410
rect 0 -42468 5640 -42466
rect 5562 -42476 5638 -42468
rect 0 -42630 840 -42608
rect 0 -42686 772 -42630
rect 828 -42686 840 -42630
rect 0 -42708 840 -42686
rect 0 -43470 7240 -43448
rect 0 -43526 7172 -43470
rect 7228 -43526 7240 -43470
rect 0 -43548 7240 -43526
rect 1722 -43688 1798 -43680
rect 0 -43690 1800 -43688
rect 0 -43746 1732 -43690
rect 1788 -43746 1800 -43690
rect 0 -43748 1800 -43746
rect 1722 -43756 1798 -43748
rect 2042 -43868 2118 -43860
rect 0 -43870 2120 -43868
rect 0 -43926 2052 -43870
rect 2108 -43926 2120 -43870
rect 0 -43928 2120 -43926
rect 2042 -43936 2118 -43928
rect 5242 -44048 5318 -44040
rect 0 -44050 5320 -44048
rect 0 -44106 5252 -44050
rect 5308 -44106 5320 -44050
rect 0 -44108 5320 -44106
rect 5242 -44116 5318 -44108
rect 2362 -44228 2438 -44220
rect 0 -44230 2440 -44228
rect 0 -44286 2372 -44230
rect 2428 -44286 2440 -44230
rect 0 -44288 2440 -44286
rect 2362 -44296 2438 -44288
rect 1082 -44408 1158 -44400
rect 0 -44410 1160 -44408
rect 0 -44466 1092 -44410
rect 1148 -44466 1160 -44410
rect 0 -44468 1160 -44466
rect 1082 -44476 1158 -44468
rect 3002 -45686 3078 -45678
rect 0 -45688 3080 -45686
rect 0 -45744 3012 -45688
rect 3068 -45744 3080 -45688
rect 0 -45746 3080 -45744
rect 3002 -45754 3078 -45746
rect 2682 -45866 2758 -45858
rect 0 -45868 2760 -45866
rect 0 -45924 2692 -45868
rect 2748 -45924 2760 -45868
rect 0 -45926 2760 -45924
rect 2682 -45934 2758 -45926
rect 0 -46048 7240 -46026
rect 0 -46104 7172 -46048
rect 7228 -46104 7240 -46048
rect 0 -46126 7240 -46104
rect 2362 -46226 2438 -46218
rect 0 -46228 2440 -46226
rect 0 -46284 2372 -46228
rect 2428 -46284 2440 -46228
rect 0 -46286 2440 -46284
rect 2362 -46294 2438 -46286
rect 5562 -46406 5638 -46398
rect 0 -46408 5640 -46406
rect 0 -46464 5572 -46408
rect 5628 -46464 5640 -46408
rect 0 -46466 5640 -46464
rect 5562 -46474 5638 -46466
rect 5242 -46586 5318 -46578
rect 0 -46588 5320 -46586
rect 0 -46644 5252 -46588
rect 5308 -46644 5320 -46588
rect 0 -46646 5320 -46644
rect 5242 -46654 5318 -46646
rect 1082 -46766 1158 -46758
rect 0 -46768 1160 -46766
rect 0 -46824 1092 -46768
rect 1148 -46824 1160 -46768
rect 0 -46826 1160 -46824
rect 1082 -46834 1158 -46826
rect 3322 -46946 3398 -46938
rect 0 -46948 3400 -46946
rect 0 -47004 3332 -46948
rect 3388 -47004 3400 -46948
rect 0 -47006 3400 -47004
rect 3322 -47014 3398 -47006
rect 5882 -47126 5958 -47118
rect 0 -47128 5960 -47126
rect 0 -47184 5892 -47128
rect 5948 -47184 5960 -47128
rect 0 -47186 5960 -47184
rect 5882 -47194 5958 -47186
rect 0 -47348 7240 -47326
rect 0 -47404 7172 -47348
rect 7228 -47404 7240 -47348
rect 0 -47426 7240 -47404
rect 0 -48188 840 -48166
rect 0 -48244 772 -48188
rect 828 -48244 840 -48188
rect 0 -48266 840 -48244
rect 1722 -48406 1798 -48398
rect 0 -48408 1800 -48406
rect 0 -48464 1732 -48408
rect 1788 -48464 1800 -48408
rect 0 -48466 1800 -48464
rect 1722 -48474 1798 -48466
rect 2042 -48586 2118 -48578
rect 0 -48588 2120 -48586
rect 0 -48644 2052 -48588
rect 2108 -48644 2120 -48588
rect 0 -48646 2120 -48644
rect 2042 -48654 2118 -48646
rect 2682 -48766 2758 -48758
rect 0 -48768 2760 -48766
rect 0 -48824 2692 -48768
rect 2748 -48824 2760 -48768
rect 0 -48826 2760 -48824
rect 2682 -48834 2758 -48826
rect 0 -50855 840 -50833
rect 0 -50911 772 -50855
rect 828 -50911 840 -50855
rect 0 -50933 840 -50911
rect 2042 -51033 2118 -51025
rect 0 -51035 2120 -51033
rect 0 -51091 2052 -51035
rect 2108 -51091 2120 -51035
rect 0 -51093 2120 -51091
rect 2042 -51101 2118 -51093
rect 6202 -51213 6278 -51205
rect 0 -51215 6280 -51213
rect 0 -51271 6212 -51215
rect 6268 -51271 6280 -51215
rect 0 -51273 6280 -51271
rect 6202 -51281 6278 -51273
rect 1722 -51393 1798 -51385
rect 0 -51395 1800 -51393
rect 0 -51451 1732 -51395
rect 1788 -51451 1800 -51395
rect 0 -51453 1800 -51451
rect 1722 -51461 1798 -51453
rect 0 -51615 840 -51593
rect 0 -51671 772 -51615
rect 828 -51671 840 -51615
rect 0 -51693 840 -51671
rect 0 -52455 7240 -52433
rect 0 -52511 7172 -52455
rect 7228 -52511 7240 -52455
rect 0 -52533 7240 -52511
rect 2042 -52673 2118 -52665
rect 0 -52675 2120 -52673
rect 0 -52731 2052 -52675
rect 2108 -52731 2120 -52675
rect 0 -52733 2120 -52731
rect 2042 -52741 2118 -52733
rect 0 -53353 7240 -53331
rect 0 -53409 7172 -53353
rect 7228 -53409 7240 -53353
rect 0 -53431 7240 -53409
rect 1722 -53531 1798 -53523
rect 0 -53533 1800 -53531
rect 0 -53589 1732 -53533
rect 1788 -53589 1800 -53533
rect 0 -53591 1800 -53589
rect 1722 -53599 1798 -53591
rect 0 -53753 7240 -53731
rect 0 -53809 7172 -53753
rect 7228 -53809 7240 -53753
rect 0 -53831 7240 -53809
rect 0 -54473 7240 -54451
rect 0 -54529 7172 -54473
rect 7228 -54529 7240 -54473
rect 0 -54551 7240 -54529
rect 0 -54693 7240 -54671
rect 0 -54749 7172 -54693
rect 7228 -54749 7240 -54693
rect 0 -54771 7240 -54749
rect 3322 -54871 3398 -54863
rect 0 -54873 3400 -54871
rect 0 -54929 3332 -54873
rect 3388 -54929 3400 -54873
rect 0 -54931 3400 -54929
rect 3322 -54939 3398 -54931
rect 5882 -55051 5958 -55043
rect 0 -55053 5960 -55051
rect 0 -55109 5892 -55053
rect 5948 -55109 5960 -55053
rect 0 -55111 5960 -55109
rect 5882 -55119 5958 -55111
rect 3002 -76451 3078 -76443
rect 0 -76453 3080 -76451
rect 0 -76509 3012 -76453
rect 3068 -76509 3080 -76453
rect 0 -76511 3080 -76509
rect 3002 -76519 3078 -76511
rect 0 -76673 7240 -76651
rect 0 -76729 7172 -76673
rect 7228 -76729 7240 -76673
rect 0 -76751 7240 -76729
rect 0 -77393 7240 -77371
rect 0 -77449 7172 -77393
rect 7228 -77449 7240 -77393
rect 0 -77471 7240 -77449
rect 0 -77613 7240 -77591
rect 0 -77669 7172 -77613
rect 7228 -77669 7240 -77613
rect 0 -77691 7240 -77669
rect 2042 -77971 2118 -77963
rect 0 -77973 2120 -77971
rect 0 -78029 2052 -77973
rect 2108 -78029 2120 -77973
rect 0 -78031 2120 -78029
rect 2042 -78039 2118 -78031
rect 7700 -87470 8000 -87458
rect 7662 -87480 8000 -87470
rect 7662 -87536 7672 -87480
rect 7728 -87536 8000 -87480
rect 7662 -87546 8000 -87536
rect 7700 -87558 8000 -87546
rect 7662 -93558 7738 -93550
rect 7662 -93560 8000 -93558
rect 7662 -93616 7672 -93560
rect 7728 -93616 8000 -93560
rect 7662 -93618 8000 -93616
rect 7662 -93626 7738 -93618
rect 7662 -93858 7738 -93850
rect 7662 -93860 8000 -93858
rect 7662 -93916 7672 -93860
rect 7728 -93916 8000 -93860
rect 7662 -93918 8000 -93916
rect 7662 -93926 7738 -93918
rect 7662 -94158 7738 -94150
rect 7662 -94160 8000 -94158
rect 7662 -94216 7672 -94160
rect 7728 -94216 8000 -94160
rect 7662 -94218 8000 -94216
rect 7662 -94226 7738 -94218
rect 0 -100593 7240 -100571
rect 0 -100649 7172 -100593
rect 7228 -100649 7240 -100593
rect 0 -100671 7240 -100649
rect 0 -101313 7240 -101291
rect 0 -101369 7172 -101313
rect 7228 -101369 7240 -101313
rect 0 -101391 7240 -101369
rect 6842 -101891 6918 -101883
rect 0 -101893 6920 -101891
rect 0 -101949 6852 -101893
rect 6908 -101949 6920 -101893
rect 0 -101951 6920 -101949
rect 6842 -101959 6918 -101951
rect 0 -102073 7240 -102051
rect 0 -102129 7172 -102073
rect 7228 -102129 7240 -102073
rect 0 -102151 7240 -102129
rect 0 -105411 7240 -105389
rect 0 -105467 7172 -105411
rect 7228 -105467 7240 -105411
rect 0 -105489 7240 -105467
rect 6522 -105589 6598 -105581
rect 0 -105591 6600 -105589
rect 0 -105647 6532 -105591
rect 6588 -105647 6600 -105591
rect 0 -105649 6600 -105647
rect 6522 -105657 6598 -105649
rect 0 -105991 7240 -105969
rect 0 -106047 7172 -105991
rect 7228 -106047 7240 -105991
rect 0 -106069 7240 -106047
rect 7662 -112698 7738 -112690
rect 7662 -112700 8000 -112698
rect 7662 -112756 7672 -112700
rect 7728 -112756 8000 -112700
rect 7662 -112758 8000 -112756
rect 7662 -112766 7738 -112758
rect 7662 -114498 7738 -114490
rect 7662 -114500 8000 -114498
rect 7662 -114556 7672 -114500
rect 7728 -114556 8000 -114500
rect 7662 -114558 8000 -114556
rect 7662 -114566 7738 -114558
rect 7700 -128710 8000 -128698
rect 7662 -128720 8000 -128710
rect 7662 -128776 7672 -128720
rect 7728 -128776 8000 -128720
rect 7662 -128786 8000 -128776
rect 7700 -128798 8000 -128786
<< via2 >>
rect 772 -208 828 -152
rect 2692 -428 2748 -372
rect 7672 -828 7728 -772
rect 7672 -1928 7728 -1872
rect 7672 -2108 7728 -2052
rect 772 -7315 828 -7259
rect 3652 -7495 3708 -7439
rect 3972 -7675 4028 -7619
rect 772 -7895 828 -7839
rect 2692 -8115 2748 -8059
rect 772 -15002 828 -14946
rect 3972 -15182 4028 -15126
rect 3652 -15362 3708 -15306
rect 772 -15582 828 -15526
rect 5572 -15802 5628 -15746
rect 7672 -17096 7728 -17040
rect 3652 -17889 3708 -17833
rect 1412 -18069 1468 -18013
rect 3972 -18249 4028 -18193
rect 6212 -18429 6268 -18373
rect 772 -18649 828 -18593
rect 7172 -19489 7228 -19433
rect 5252 -19709 5308 -19653
rect 4292 -21787 4348 -21731
rect 1412 -21967 1468 -21911
rect 4612 -22147 4668 -22091
rect 6212 -22327 6268 -22271
rect 7172 -22547 7228 -22491
rect 1412 -22767 1468 -22711
rect 7172 -24045 7228 -23989
rect 4292 -24225 4348 -24169
rect 4612 -24405 4668 -24349
rect 7172 -24625 7228 -24569
rect 1412 -24845 1468 -24789
rect 7172 -26123 7228 -26067
rect 4612 -26303 4668 -26247
rect 4292 -26483 4348 -26427
rect 7172 -26703 7228 -26647
rect 5892 -26923 5948 -26867
rect 6532 -27103 6588 -27047
rect 7172 -27283 7228 -27227
rect 7172 -35761 7228 -35705
rect 4932 -35941 4988 -35885
rect 3652 -36121 3708 -36065
rect 3972 -36301 4028 -36245
rect 7172 -36521 7228 -36465
rect 2372 -36741 2428 -36685
rect 7172 -38019 7228 -37963
rect 4932 -38199 4988 -38143
rect 7172 -38419 7228 -38363
rect 772 -39259 828 -39203
rect 5572 -39479 5628 -39423
rect 2692 -39659 2748 -39603
rect 772 -41746 828 -41690
rect 2692 -41926 2748 -41870
rect 2372 -42106 2428 -42050
rect 5252 -42286 5308 -42230
rect 5572 -42466 5628 -42410
rect 772 -42686 828 -42630
rect 7172 -43526 7228 -43470
rect 1732 -43746 1788 -43690
rect 2052 -43926 2108 -43870
rect 5252 -44106 5308 -44050
rect 2372 -44286 2428 -44230
rect 1092 -44466 1148 -44410
rect 3012 -45744 3068 -45688
rect 2692 -45924 2748 -45868
rect 7172 -46104 7228 -46048
rect 2372 -46284 2428 -46228
rect 5572 -46464 5628 -46408
rect 5252 -46644 5308 -46588
rect 1092 -46824 1148 -46768
rect 3332 -47004 3388 -46948
rect 5892 -47184 5948 -47128
rect 7172 -47404 7228 -47348
rect 772 -48244 828 -48188
rect 1732 -48464 1788 -48408
rect 2052 -48644 2108 -48588
rect 2692 -48824 2748 -48768
rect 772 -50911 828 -50855
rect 2052 -51091 2108 -51035
rect 6212 -51271 6268 -51215
rect 1732 -51451 1788 -51395
rect 772 -51671 828 -51615
rect 7172 -52511 7228 -52455
rect 2052 -52731 2108 -52675
rect 7172 -53409 7228 -53353
rect 1732 -53589 1788 -53533
rect 7172 -53809 7228 -53753
rect 7172 -54529 7228 -54473
rect 7172 -54749 7228 -54693
rect 3332 -54929 3388 -54873
rect 5892 -55109 5948 -55053
rect 3012 -76509 3068 -76453
rect 7172 -76729 7228 -76673
rect 7172 -77449 7228 -77393
rect 7172 -77669 7228 -77613
rect 2052 -78029 2108 -77973
rect 7672 -87536 7728 -87480
rect 7672 -93616 7728 -93560
rect 7672 -93916 7728 -93860
rect 7672 -94216 7728 -94160
rect 7172 -100649 7228 -100593
rect 7172 -101369 7228 -101313
rect 6852 -101949 6908 -101893
rect 7172 -102129 7228 -102073
rect 7172 -105467 7228 -105411
rect 6532 -105647 6588 -105591
rect 7172 -106047 7228 -105991
rect 7672 -112756 7728 -112700
rect 7672 -114556 7728 -114500
rect 7672 -128776 7728 -128720
<< metal3 >>
rect 700 -152 900 20
rect 700 -208 772 -152
rect 828 -208 900 -152
rect 700 -768 900 -208
rect 700 -832 768 -768
rect 832 -832 900 -768
rect 700 -1868 900 -832
rect 700 -1932 768 -1868
rect 832 -1932 900 -1868
rect 700 -7259 900 -1932
rect 700 -7315 772 -7259
rect 828 -7315 900 -7259
rect 700 -7839 900 -7315
rect 700 -7895 772 -7839
rect 828 -7895 900 -7839
rect 700 -14946 900 -7895
rect 700 -15002 772 -14946
rect 828 -15002 900 -14946
rect 700 -15526 900 -15002
rect 700 -15582 772 -15526
rect 828 -15582 900 -15526
rect 700 -18593 900 -15582
rect 2660 -372 2780 -200
rect 2660 -428 2692 -372
rect 2748 -428 2780 -372
rect 2660 -8059 2780 -428
rect 7660 -762 7740 -760
rect 7630 -768 7770 -762
rect 7630 -832 7668 -768
rect 7732 -832 7770 -768
rect 7630 -838 7770 -832
rect 7660 -840 7740 -838
rect 7660 -1862 7740 -1860
rect 7630 -1868 7770 -1862
rect 6180 -2048 6300 -1880
rect 7630 -1932 7668 -1868
rect 7732 -1932 7770 -1868
rect 7630 -1938 7770 -1932
rect 7660 -1940 7740 -1938
rect 7660 -2042 7740 -2040
rect 6180 -2112 6208 -2048
rect 6272 -2112 6300 -2048
rect 2660 -8115 2692 -8059
rect 2748 -8115 2780 -8059
rect 700 -18649 772 -18593
rect 828 -18649 900 -18593
rect 700 -39203 900 -18649
rect 1380 -18013 1500 -17841
rect 1380 -18069 1412 -18013
rect 1468 -18069 1500 -18013
rect 1380 -21911 1500 -18069
rect 1380 -21967 1412 -21911
rect 1468 -21967 1500 -21911
rect 1380 -22711 1500 -21967
rect 1380 -22767 1412 -22711
rect 1468 -22767 1500 -22711
rect 1380 -24789 1500 -22767
rect 1380 -24845 1412 -24789
rect 1468 -24845 1500 -24789
rect 1380 -25017 1500 -24845
rect 700 -39259 772 -39203
rect 828 -39259 900 -39203
rect 700 -41690 900 -39259
rect 700 -41746 772 -41690
rect 828 -41746 900 -41690
rect 700 -42630 900 -41746
rect 700 -42686 772 -42630
rect 828 -42686 900 -42630
rect 700 -48188 900 -42686
rect 2340 -36685 2460 -36513
rect 2340 -36741 2372 -36685
rect 2428 -36741 2460 -36685
rect 2340 -42050 2460 -36741
rect 2340 -42106 2372 -42050
rect 2428 -42106 2460 -42050
rect 1700 -43690 1820 -43518
rect 1700 -43746 1732 -43690
rect 1788 -43746 1820 -43690
rect 1060 -44410 1180 -44238
rect 1060 -44466 1092 -44410
rect 1148 -44466 1180 -44410
rect 1060 -46768 1180 -44466
rect 1060 -46824 1092 -46768
rect 1148 -46824 1180 -46768
rect 1060 -46996 1180 -46824
rect 700 -48244 772 -48188
rect 828 -48244 900 -48188
rect 700 -50855 900 -48244
rect 700 -50911 772 -50855
rect 828 -50911 900 -50855
rect 700 -51615 900 -50911
rect 700 -51671 772 -51615
rect 828 -51671 900 -51615
rect 700 -51843 900 -51671
rect 1700 -48408 1820 -43746
rect 1700 -48464 1732 -48408
rect 1788 -48464 1820 -48408
rect 1700 -51395 1820 -48464
rect 1700 -51451 1732 -51395
rect 1788 -51451 1820 -51395
rect 1700 -53533 1820 -51451
rect 1700 -53589 1732 -53533
rect 1788 -53589 1820 -53533
rect 1700 -53761 1820 -53589
rect 2020 -43870 2140 -43698
rect 2020 -43926 2052 -43870
rect 2108 -43926 2140 -43870
rect 2020 -48588 2140 -43926
rect 2340 -44230 2460 -42106
rect 2340 -44286 2372 -44230
rect 2428 -44286 2460 -44230
rect 2340 -46228 2460 -44286
rect 2340 -46284 2372 -46228
rect 2428 -46284 2460 -46228
rect 2340 -46456 2460 -46284
rect 2660 -39603 2780 -8115
rect 3620 -7439 3740 -7267
rect 3620 -7495 3652 -7439
rect 3708 -7495 3740 -7439
rect 3620 -15306 3740 -7495
rect 3620 -15362 3652 -15306
rect 3708 -15362 3740 -15306
rect 3620 -17833 3740 -15362
rect 3620 -17889 3652 -17833
rect 3708 -17889 3740 -17833
rect 3620 -36065 3740 -17889
rect 3620 -36121 3652 -36065
rect 3708 -36121 3740 -36065
rect 3620 -36293 3740 -36121
rect 3940 -7619 4060 -7447
rect 3940 -7675 3972 -7619
rect 4028 -7675 4060 -7619
rect 3940 -15126 4060 -7675
rect 3940 -15182 3972 -15126
rect 4028 -15182 4060 -15126
rect 3940 -18193 4060 -15182
rect 3940 -18249 3972 -18193
rect 4028 -18249 4060 -18193
rect 3940 -36245 4060 -18249
rect 5540 -15746 5660 -15574
rect 5540 -15802 5572 -15746
rect 5628 -15802 5660 -15746
rect 5220 -19653 5340 -19481
rect 5220 -19709 5252 -19653
rect 5308 -19709 5340 -19653
rect 4260 -21731 4380 -21559
rect 4260 -21787 4292 -21731
rect 4348 -21787 4380 -21731
rect 4260 -24169 4380 -21787
rect 4260 -24225 4292 -24169
rect 4348 -24225 4380 -24169
rect 4260 -26427 4380 -24225
rect 4260 -26483 4292 -26427
rect 4348 -26483 4380 -26427
rect 4260 -26655 4380 -26483
rect 4580 -22091 4700 -21919
rect 4580 -22147 4612 -22091
rect 4668 -22147 4700 -22091
rect 4580 -24349 4700 -22147
rect 4580 -24405 4612 -24349
rect 4668 -24405 4700 -24349
rect 4580 -26247 4700 -24405
rect 4580 -26303 4612 -26247
rect 4668 -26303 4700 -26247
rect 2660 -39659 2692 -39603
rect 2748 -39659 2780 -39603
rect 2660 -41870 2780 -39659
rect 2660 -41926 2692 -41870
rect 2748 -41926 2780 -41870
rect 2660 -45868 2780 -41926
rect 3940 -36301 3972 -36245
rect 4028 -36301 4060 -36245
rect 2660 -45924 2692 -45868
rect 2748 -45924 2780 -45868
rect 2020 -48644 2052 -48588
rect 2108 -48644 2140 -48588
rect 2020 -51035 2140 -48644
rect 2660 -48768 2780 -45924
rect 2660 -48824 2692 -48768
rect 2748 -48824 2780 -48768
rect 2660 -48996 2780 -48824
rect 2980 -45688 3100 -45516
rect 2980 -45744 3012 -45688
rect 3068 -45744 3100 -45688
rect 2020 -51091 2052 -51035
rect 2108 -51091 2140 -51035
rect 2020 -52675 2140 -51091
rect 2020 -52731 2052 -52675
rect 2108 -52731 2140 -52675
rect 2020 -77973 2140 -52731
rect 2980 -76453 3100 -45744
rect 3300 -46948 3420 -46776
rect 3300 -47004 3332 -46948
rect 3388 -47004 3420 -46948
rect 3300 -54873 3420 -47004
rect 3300 -54929 3332 -54873
rect 3388 -54929 3420 -54873
rect 3300 -55101 3420 -54929
rect 2980 -76509 3012 -76453
rect 3068 -76509 3100 -76453
rect 2980 -76681 3100 -76509
rect 2020 -78029 2052 -77973
rect 2108 -78029 2140 -77973
rect 2020 -78201 2140 -78029
rect 3940 -93856 4060 -36301
rect 3940 -93920 3968 -93856
rect 4032 -93920 4060 -93856
rect 3940 -94088 4060 -93920
rect 4580 -94156 4700 -26303
rect 4900 -35885 5020 -35713
rect 4900 -35941 4932 -35885
rect 4988 -35941 5020 -35885
rect 4900 -38143 5020 -35941
rect 4900 -38199 4932 -38143
rect 4988 -38199 5020 -38143
rect 4900 -38371 5020 -38199
rect 5220 -42230 5340 -19709
rect 5220 -42286 5252 -42230
rect 5308 -42286 5340 -42230
rect 5220 -44050 5340 -42286
rect 5220 -44106 5252 -44050
rect 5308 -44106 5340 -44050
rect 5220 -46588 5340 -44106
rect 5220 -46644 5252 -46588
rect 5308 -46644 5340 -46588
rect 5540 -39423 5660 -15802
rect 6180 -18373 6300 -2112
rect 7630 -2048 7770 -2042
rect 7630 -2112 7668 -2048
rect 7732 -2112 7770 -2048
rect 7630 -2118 7770 -2112
rect 7660 -2120 7740 -2118
rect 6180 -18429 6212 -18373
rect 6268 -18429 6300 -18373
rect 6180 -22271 6300 -18429
rect 6180 -22327 6212 -22271
rect 6268 -22327 6300 -22271
rect 5540 -39479 5572 -39423
rect 5628 -39479 5660 -39423
rect 5540 -42410 5660 -39479
rect 5540 -42466 5572 -42410
rect 5628 -42466 5660 -42410
rect 5540 -46408 5660 -42466
rect 5540 -46464 5572 -46408
rect 5628 -46464 5660 -46408
rect 5540 -46636 5660 -46464
rect 5860 -26867 5980 -26695
rect 5860 -26923 5892 -26867
rect 5948 -26923 5980 -26867
rect 5220 -46816 5340 -46644
rect 4580 -94220 4608 -94156
rect 4672 -94220 4700 -94156
rect 4580 -94388 4700 -94220
rect 5860 -47128 5980 -26923
rect 5860 -47184 5892 -47128
rect 5948 -47184 5980 -47128
rect 5860 -55053 5980 -47184
rect 5860 -55109 5892 -55053
rect 5948 -55109 5980 -55053
rect 5860 -114496 5980 -55109
rect 6180 -51215 6300 -22327
rect 6820 -17036 6940 -16868
rect 7660 -17030 7740 -17028
rect 6820 -17100 6848 -17036
rect 6912 -17100 6940 -17036
rect 6180 -51271 6212 -51215
rect 6268 -51271 6300 -51215
rect 6180 -93556 6300 -51271
rect 6180 -93620 6208 -93556
rect 6272 -93620 6300 -93556
rect 6180 -93788 6300 -93620
rect 6500 -27047 6620 -26875
rect 6500 -27103 6532 -27047
rect 6588 -27103 6620 -27047
rect 6500 -105591 6620 -27103
rect 6500 -105647 6532 -105591
rect 6588 -105647 6620 -105591
rect 6500 -105819 6620 -105647
rect 6820 -101893 6940 -17100
rect 7630 -17036 7770 -17030
rect 7630 -17100 7668 -17036
rect 7732 -17100 7770 -17036
rect 7630 -17106 7770 -17100
rect 7660 -17108 7740 -17106
rect 6820 -101949 6852 -101893
rect 6908 -101949 6940 -101893
rect 6820 -112696 6940 -101949
rect 6820 -112760 6848 -112696
rect 6912 -112760 6940 -112696
rect 6820 -112928 6940 -112760
rect 7100 -19433 7300 -19261
rect 7100 -19489 7172 -19433
rect 7228 -19489 7300 -19433
rect 7100 -22491 7300 -19489
rect 7100 -22547 7172 -22491
rect 7228 -22547 7300 -22491
rect 7100 -23989 7300 -22547
rect 7100 -24045 7172 -23989
rect 7228 -24045 7300 -23989
rect 7100 -24569 7300 -24045
rect 7100 -24625 7172 -24569
rect 7228 -24625 7300 -24569
rect 7100 -26067 7300 -24625
rect 7100 -26123 7172 -26067
rect 7228 -26123 7300 -26067
rect 7100 -26647 7300 -26123
rect 7100 -26703 7172 -26647
rect 7228 -26703 7300 -26647
rect 7100 -27227 7300 -26703
rect 7100 -27283 7172 -27227
rect 7228 -27283 7300 -27227
rect 7100 -35705 7300 -27283
rect 7100 -35761 7172 -35705
rect 7228 -35761 7300 -35705
rect 7100 -36465 7300 -35761
rect 7100 -36521 7172 -36465
rect 7228 -36521 7300 -36465
rect 7100 -37963 7300 -36521
rect 7100 -38019 7172 -37963
rect 7228 -38019 7300 -37963
rect 7100 -38363 7300 -38019
rect 7100 -38419 7172 -38363
rect 7228 -38419 7300 -38363
rect 7100 -43470 7300 -38419
rect 7100 -43526 7172 -43470
rect 7228 -43526 7300 -43470
rect 7100 -46048 7300 -43526
rect 7100 -46104 7172 -46048
rect 7228 -46104 7300 -46048
rect 7100 -47348 7300 -46104
rect 7100 -47404 7172 -47348
rect 7228 -47404 7300 -47348
rect 7100 -52455 7300 -47404
rect 7100 -52511 7172 -52455
rect 7228 -52511 7300 -52455
rect 7100 -53353 7300 -52511
rect 7100 -53409 7172 -53353
rect 7228 -53409 7300 -53353
rect 7100 -53753 7300 -53409
rect 7100 -53809 7172 -53753
rect 7228 -53809 7300 -53753
rect 7100 -54473 7300 -53809
rect 7100 -54529 7172 -54473
rect 7228 -54529 7300 -54473
rect 7100 -54693 7300 -54529
rect 7100 -54749 7172 -54693
rect 7228 -54749 7300 -54693
rect 7100 -76673 7300 -54749
rect 7100 -76729 7172 -76673
rect 7228 -76729 7300 -76673
rect 7100 -77393 7300 -76729
rect 7100 -77449 7172 -77393
rect 7228 -77449 7300 -77393
rect 7100 -77613 7300 -77449
rect 7100 -77669 7172 -77613
rect 7228 -77669 7300 -77613
rect 7100 -87476 7300 -77669
rect 7660 -87470 7740 -87468
rect 7100 -87540 7168 -87476
rect 7232 -87540 7300 -87476
rect 7100 -100593 7300 -87540
rect 7630 -87476 7770 -87470
rect 7630 -87540 7668 -87476
rect 7732 -87540 7770 -87476
rect 7630 -87546 7770 -87540
rect 7660 -87548 7740 -87546
rect 7660 -93550 7740 -93548
rect 7630 -93556 7770 -93550
rect 7630 -93620 7668 -93556
rect 7732 -93620 7770 -93556
rect 7630 -93626 7770 -93620
rect 7660 -93628 7740 -93626
rect 7660 -93850 7740 -93848
rect 7630 -93856 7770 -93850
rect 7630 -93920 7668 -93856
rect 7732 -93920 7770 -93856
rect 7630 -93926 7770 -93920
rect 7660 -93928 7740 -93926
rect 7660 -94150 7740 -94148
rect 7630 -94156 7770 -94150
rect 7630 -94220 7668 -94156
rect 7732 -94220 7770 -94156
rect 7630 -94226 7770 -94220
rect 7660 -94228 7740 -94226
rect 7100 -100649 7172 -100593
rect 7228 -100649 7300 -100593
rect 7100 -101313 7300 -100649
rect 7100 -101369 7172 -101313
rect 7228 -101369 7300 -101313
rect 7100 -102073 7300 -101369
rect 7100 -102129 7172 -102073
rect 7228 -102129 7300 -102073
rect 7100 -105411 7300 -102129
rect 7100 -105467 7172 -105411
rect 7228 -105467 7300 -105411
rect 7100 -105991 7300 -105467
rect 7100 -106047 7172 -105991
rect 7228 -106047 7300 -105991
rect 5860 -114560 5888 -114496
rect 5952 -114560 5980 -114496
rect 5860 -114728 5980 -114560
rect 7100 -128716 7300 -106047
rect 7660 -112690 7740 -112688
rect 7630 -112696 7770 -112690
rect 7630 -112760 7668 -112696
rect 7732 -112760 7770 -112696
rect 7630 -112766 7770 -112760
rect 7660 -112768 7740 -112766
rect 7660 -114490 7740 -114488
rect 7630 -114496 7770 -114490
rect 7630 -114560 7668 -114496
rect 7732 -114560 7770 -114496
rect 7630 -114566 7770 -114560
rect 7660 -114568 7740 -114566
rect 7660 -128710 7740 -128708
rect 7100 -128780 7168 -128716
rect 7232 -128780 7300 -128716
rect 7100 -128948 7300 -128780
rect 7630 -128716 7770 -128710
rect 7630 -128780 7668 -128716
rect 7732 -128780 7770 -128716
rect 7630 -128786 7770 -128780
rect 7660 -128788 7740 -128786
<< via3 >>
rect 768 -832 832 -768
rect 768 -1932 832 -1868
rect 7668 -772 7732 -768
rect 7668 -828 7672 -772
rect 7672 -828 7728 -772
rect 7728 -828 7732 -772
rect 7668 -832 7732 -828
rect 7668 -1872 7732 -1868
rect 7668 -1928 7672 -1872
rect 7672 -1928 7728 -1872
rect 7728 -1928 7732 -1872
rect 7668 -1932 7732 -1928
rect 6208 -2112 6272 -2048
rect 3968 -93920 4032 -93856
rect 7668 -2052 7732 -2048
rect 7668 -2108 7672 -2052
rect 7672 -2108 7728 -2052
rect 7728 -2108 7732 -2052
rect 7668 -2112 7732 -2108
rect 4608 -94220 4672 -94156
rect 6848 -17100 6912 -17036
rect 6208 -93620 6272 -93556
rect 7668 -17040 7732 -17036
rect 7668 -17096 7672 -17040
rect 7672 -17096 7728 -17040
rect 7728 -17096 7732 -17040
rect 7668 -17100 7732 -17096
rect 6848 -112760 6912 -112696
rect 7168 -87540 7232 -87476
rect 7668 -87480 7732 -87476
rect 7668 -87536 7672 -87480
rect 7672 -87536 7728 -87480
rect 7728 -87536 7732 -87480
rect 7668 -87540 7732 -87536
rect 7668 -93560 7732 -93556
rect 7668 -93616 7672 -93560
rect 7672 -93616 7728 -93560
rect 7728 -93616 7732 -93560
rect 7668 -93620 7732 -93616
rect 7668 -93860 7732 -93856
rect 7668 -93916 7672 -93860
rect 7672 -93916 7728 -93860
rect 7728 -93916 7732 -93860
rect 7668 -93920 7732 -93916
rect 7668 -94160 7732 -94156
rect 7668 -94216 7672 -94160
rect 7672 -94216 7728 -94160
rect 7728 -94216 7732 -94160
rect 7668 -94220 7732 -94216
rect 5888 -114560 5952 -114496
rect 7668 -112700 7732 -112696
rect 7668 -112756 7672 -112700
rect 7672 -112756 7728 -112700
rect 7728 -112756 7732 -112700
rect 7668 -112760 7732 -112756
rect 7668 -114500 7732 -114496
rect 7668 -114556 7672 -114500
rect 7672 -114556 7728 -114500
rect 7728 -114556 7732 -114500
rect 7668 -114560 7732 -114556
rect 7168 -128780 7232 -128716
rect 7668 -128720 7732 -128716
rect 7668 -128776 7672 -128720
rect 7672 -128776 7728 -128720
rect 7728 -128776 7732 -128720
rect 7668 -128780 7732 -128776
<< metal4 >>
rect 760 -768 7740 -760
rect 760 -832 768 -768
rect 832 -832 7668 -768
rect 7732 -832 7740 -768
rect 760 -840 7740 -832
rect 57068 -1000 58508 0
rect 69012 -1000 70012 0
rect 760 -1868 7740 -1860
rect 760 -1932 768 -1868
rect 832 -1932 7668 -1868
rect 7732 -1932 7740 -1868
rect 760 -1940 7740 -1932
rect 6200 -2048 7740 -2040
rect 6200 -2112 6208 -2048
rect 6272 -2112 7668 -2048
rect 7732 -2112 7740 -2048
rect 6200 -2120 7740 -2112
rect 6840 -17036 7740 -17028
rect 6840 -17100 6848 -17036
rect 6912 -17100 7668 -17036
rect 7732 -17100 7740 -17036
rect 6840 -17108 7740 -17100
rect 7160 -87476 7740 -87468
rect 7160 -87540 7168 -87476
rect 7232 -87540 7668 -87476
rect 7732 -87540 7740 -87476
rect 7160 -87548 7740 -87540
rect 6200 -93556 7740 -93548
rect 6200 -93620 6208 -93556
rect 6272 -93620 7668 -93556
rect 7732 -93620 7740 -93556
rect 6200 -93628 7740 -93620
rect 3960 -93856 7740 -93848
rect 3960 -93920 3968 -93856
rect 4032 -93920 7668 -93856
rect 7732 -93920 7740 -93856
rect 3960 -93928 7740 -93920
rect 4600 -94156 7740 -94148
rect 4600 -94220 4608 -94156
rect 4672 -94220 7668 -94156
rect 7732 -94220 7740 -94156
rect 4600 -94228 7740 -94220
rect 6840 -112696 7740 -112688
rect 6840 -112760 6848 -112696
rect 6912 -112760 7668 -112696
rect 7732 -112760 7740 -112696
rect 6840 -112768 7740 -112760
rect 5880 -114496 7740 -114488
rect 5880 -114560 5888 -114496
rect 5952 -114560 7668 -114496
rect 7732 -114560 7740 -114496
rect 5880 -114568 7740 -114560
rect 7160 -128716 7740 -128708
rect 7160 -128780 7168 -128716
rect 7232 -128780 7668 -128716
rect 7732 -128780 7740 -128716
rect 7160 -128788 7740 -128780
use ld_bias_n  ld_bias_n_0
timestamp 1700000000
transform 1 0 -7536 0 1 -47436
box 0 0 7536 3998
use ld_bias_p  ld_bias_p_0
timestamp 1700000000
transform 1 0 -6064 0 1 -42718
box -120 -120 6064 3667
use ld_bias_r  ld_bias_r_0
timestamp 1700000000
transform 1 0 -1530 0 1 -76761
box 0 0 1530 22320
use ld_ccomp  ld_ccomp_0
timestamp 1700000000
transform 1 0 8000 0 1 -113528
box 0 600 26832 20020
use ld_cs  ld_cs_0
timestamp 1700000000
transform 1 0 8000 0 1 -129548
box 0 600 4972 15100
use ld_div  ld_div_0
timestamp 1700000000
transform 1 0 -50496 0 1 -106079
box 0 0 50496 4798
use ld_ea_n  ld_ea_n_0
timestamp 1700000000
transform 1 0 -45912 0 1 -38451
box 0 0 45912 19050
use ld_ea_p  ld_ea_p_0
timestamp 1700000000
transform 1 0 -57420 0 1 -18681
box -120 -120 57420 18681
use ld_hold_n  ld_hold_n_0
timestamp 1700000000
transform 1 0 -1156 0 1 -53841
box 0 0 1156 1418
use ld_hold_p  ld_hold_p_0
timestamp 1700000000
transform 1 0 -9052 0 1 -51703
box -120 -120 9052 3667
use ld_hold_r  ld_hold_r_0
timestamp 1700000000
transform 1 0 -3080 0 1 -100681
box 0 0 3080 23320
use ld_pass  ld_pass_0
timestamp 1700000000
transform 1 0 12600 0 1 -93108
box -4600 519 57412 93108
<< labels >>
rlabel metal3 1060 -44438 1180 -44238 0 VREF
port 2 nsew
rlabel metal3 7100 -19461 7300 -19261 0 VSS
port 4 nsew
rlabel metal4 57068 -1000 58508 0 0 VIN
port 1 nsew
rlabel metal4 69012 -1000 70012 0 0 VOUT
port 3 nsew
<< properties >>
string blocktype top
string trunk_d3 1440 -24817 -22739 -21939 -18041
string trunk_fb 6560 -105619 -27075
string trunk_hb 1760 -53561 -51423 -48436 -43718
string trunk_m 2080 -78001 -52703 -51063 -48616 -43898
string trunk_nbias 2400 -46256 -44258 -42078 -36713
string trunk_pb 2720 -48796 -45896 -41898 -39631 -8087 -400
string trunk_rb 3040 -76481 -45716
string trunk_rs0 3360 -54901 -46976
string trunk_s3 3680 -36093 -17861 -15334 -7467
string trunk_s4 4000 -93888 -36273 -18221 -15154 -7647
string trunk_s5 4320 -26455 -24197 -21759
string trunk_s6 4640 -94188 -26275 -24377 -22119
string trunk_tail 4960 -38171 -35913
string trunk_vcn 5280 -46616 -44078 -42258 -19681
string trunk_vcp 5600 -46436 -42438 -39451 -15774
string trunk_VIN 800 -51643 -50883 -48216 -42658 -41718 -39231 -18621 -15554 -14974 -7867 -7287 -1900 -800 -180
string trunk_VOUT 6880 -112728 -101921 -17068
string trunk_VREF 1120 -46796 -44438
string trunk_vrf 5920 -114528 -55081 -47156 -26895
string trunk_VSS 7200 -128748 -106019 -105439 -102101 -101341 -100621 -87508 -77641 -77421 -76701 -54721 -54501 -53781 -53381 -52483 -47376 -46076 -43498 -38391 -37991 -36493 -35733 -27255 -26675 -26095 -24597 -24017 -22519 -19461
string trunk_x 6240 -93588 -51243 -22299 -18401 -2080
<< end >>
