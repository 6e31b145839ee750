magic
tech sky130A
magscale 1 2
timestamp 1700000000
<< checkpaint >>
rect -876 5785 42600 13134
rect -876 4600 2832 5785
rect -876 -482 4428 4600
<< nwell >>
rect -120 -120 41844 12461
<< mvnsubdiff >>
rect 0 12298 41724 12341
rect 0 12264 40 12298
rect 41684 12264 41724 12298
rect 0 12221 41724 12264
rect 0 12121 120 12221
rect 0 220 43 12121
rect 77 9274 120 12121
rect 4716 12121 4836 12221
rect 4716 9374 4759 12121
rect 4793 9374 4836 12121
rect 4716 9274 4836 9374
rect 9312 12121 9432 12221
rect 9312 9374 9355 12121
rect 9389 9374 9432 12121
rect 9312 9274 9432 9374
rect 13908 12121 14028 12221
rect 13908 9374 13951 12121
rect 13985 9374 14028 12121
rect 13908 9274 14028 9374
rect 18504 12121 18624 12221
rect 18504 9374 18547 12121
rect 18581 9374 18624 12121
rect 18504 9274 18624 9374
rect 23100 12121 23220 12221
rect 23100 9374 23143 12121
rect 23177 9374 23220 12121
rect 23100 9274 23220 9374
rect 27696 12121 27816 12221
rect 27696 9374 27739 12121
rect 27773 9374 27816 12121
rect 27696 9274 27816 9374
rect 32292 12121 32412 12221
rect 32292 9374 32335 12121
rect 32369 9374 32412 12121
rect 32292 9274 32412 9374
rect 36888 12121 37008 12221
rect 36888 9374 36931 12121
rect 36965 9374 37008 12121
rect 36888 9274 37008 9374
rect 41604 12121 41724 12221
rect 41604 9274 41647 12121
rect 77 9231 41647 9274
rect 77 9197 220 9231
rect 41504 9197 41647 9231
rect 77 9154 41647 9197
rect 77 6207 120 9154
rect 4716 9054 4836 9154
rect 4716 6307 4759 9054
rect 4793 6307 4836 9054
rect 4716 6207 4836 6307
rect 9312 9054 9432 9154
rect 9312 6307 9355 9054
rect 9389 6307 9432 9054
rect 9312 6207 9432 6307
rect 13908 9054 14028 9154
rect 13908 6307 13951 9054
rect 13985 6307 14028 9054
rect 13908 6207 14028 6307
rect 18504 9054 18624 9154
rect 18504 6307 18547 9054
rect 18581 6307 18624 9054
rect 18504 6207 18624 6307
rect 23100 9054 23220 9154
rect 23100 6307 23143 9054
rect 23177 6307 23220 9054
rect 23100 6207 23220 6307
rect 27696 9054 27816 9154
rect 27696 6307 27739 9054
rect 27773 6307 27816 9054
rect 27696 6207 27816 6307
rect 32292 9054 32412 9154
rect 32292 6307 32335 9054
rect 32369 6307 32412 9054
rect 32292 6207 32412 6307
rect 36888 9054 37008 9154
rect 36888 6307 36931 9054
rect 36965 6307 37008 9054
rect 36888 6207 37008 6307
rect 41604 6207 41647 9154
rect 77 6164 41647 6207
rect 77 6130 220 6164
rect 41504 6130 41647 6164
rect 77 6087 41647 6130
rect 77 220 120 6087
rect 0 120 120 220
rect 1716 5987 1836 6087
rect 1716 220 1759 5987
rect 1793 220 1836 5987
rect 1716 120 1836 220
rect 41604 220 41647 6087
rect 41681 220 41724 12121
rect 41604 120 41724 220
rect 0 77 41724 120
rect 0 43 40 77
rect 41684 43 41724 77
rect 0 0 41724 43
<< mvnsubdiffcont >>
rect 40 12264 41684 12298
rect 43 220 77 12121
rect 4759 9374 4793 12121
rect 9355 9374 9389 12121
rect 13951 9374 13985 12121
rect 18547 9374 18581 12121
rect 23143 9374 23177 12121
rect 27739 9374 27773 12121
rect 32335 9374 32369 12121
rect 36931 9374 36965 12121
rect 220 9197 41504 9231
rect 4759 6307 4793 9054
rect 9355 6307 9389 9054
rect 13951 6307 13985 9054
rect 18547 6307 18581 9054
rect 23143 6307 23177 9054
rect 27739 6307 27773 9054
rect 32335 6307 32369 9054
rect 36931 6307 36965 9054
rect 220 6130 41504 6164
rect 1759 220 1793 5987
rect 41647 220 41681 12121
rect 40 43 41684 77
<< locali >>
rect 0 12298 41724 12341
rect 0 12264 40 12298
rect 41684 12264 41724 12298
rect 0 12221 41724 12264
rect 0 12121 120 12221
rect 0 220 43 12121
rect 77 9274 120 12121
rect 4716 12121 4836 12221
rect 4716 9374 4759 12121
rect 4793 9374 4836 12121
rect 4716 9274 4836 9374
rect 9312 12121 9432 12221
rect 9312 9374 9355 12121
rect 9389 9374 9432 12121
rect 9312 9274 9432 9374
rect 13908 12121 14028 12221
rect 13908 9374 13951 12121
rect 13985 9374 14028 12121
rect 13908 9274 14028 9374
rect 18504 12121 18624 12221
rect 18504 9374 18547 12121
rect 18581 9374 18624 12121
rect 18504 9274 18624 9374
rect 23100 12121 23220 12221
rect 23100 9374 23143 12121
rect 23177 9374 23220 12121
rect 23100 9274 23220 9374
rect 27696 12121 27816 12221
rect 27696 9374 27739 12121
rect 27773 9374 27816 12121
rect 27696 9274 27816 9374
rect 32292 12121 32412 12221
rect 32292 9374 32335 12121
rect 32369 9374 32412 12121
rect 32292 9274 32412 9374
rect 36888 12121 37008 12221
rect 36888 9374 36931 12121
rect 36965 9374 37008 12121
rect 36888 9274 37008 9374
rect 41604 12121 41724 12221
rect 41604 9274 41647 12121
rect 77 9231 41647 9274
rect 77 9197 220 9231
rect 41504 9197 41647 9231
rect 77 9154 41647 9197
rect 77 6207 120 9154
rect 4716 9054 4836 9154
rect 4716 6307 4759 9054
rect 4793 6307 4836 9054
rect 4716 6207 4836 6307
rect 9312 9054 9432 9154
rect 9312 6307 9355 9054
rect 9389 6307 9432 9054
rect 9312 6207 9432 6307
rect 13908 9054 14028 9154
rect 13908 6307 13951 9054
rect 13985 6307 14028 9054
rect 13908 6207 14028 6307
rect 18504 9054 18624 9154
rect 18504 6307 18547 9054
rect 18581 6307 18624 9054
rect 18504 6207 18624 6307
rect 23100 9054 23220 9154
rect 23100 6307 23143 9054
rect 23177 6307 23220 9054
rect 23100 6207 23220 6307
rect 27696 9054 27816 9154
rect 27696 6307 27739 9054
rect 27773 6307 27816 9054
rect 27696 6207 27816 6307
rect 32292 9054 32412 9154
rect 32292 6307 32335 9054
rect 32369 6307 32412 9054
rect 32292 6207 32412 6307
rect 36888 9054 37008 9154
rect 36888 6307 36931 9054
rect 36965 6307 37008 9054
rect 36888 6207 37008 6307
rect 41604 6207 41647 9154
rect 77 6164 41647 6207
rect 77 6130 220 6164
rect 41504 6130 41647 6164
rect 77 6087 41647 6130
rect 77 220 120 6087
rect 0 120 120 220
rect 1716 5987 1836 6087
rect 1716 220 1759 5987
rect 1793 220 1836 5987
rect 1716 120 1836 220
rect 41604 220 41647 6087
rect 41681 220 41724 12121
rect 41604 120 41724 220
rect 0 77 41724 120
rect 0 43 40 77
rect 41684 43 41724 77
rect 0 0 41724 43
<< viali >>
rect 41647 12264 41681 12298
rect 41647 9197 41681 9231
rect 41647 6130 41681 6164
rect 41647 43 41681 77
<< metal1 >>
rect 41628 12307 41700 12317
rect 41628 12255 41638 12307
rect 41690 12255 41700 12307
rect 41628 12245 41700 12255
rect 2442 12087 2514 12097
rect 2442 12035 2452 12087
rect 2504 12035 2514 12087
rect 2442 12025 2514 12035
rect 7038 12087 7110 12097
rect 7038 12035 7048 12087
rect 7100 12035 7110 12087
rect 7038 12025 7110 12035
rect 11634 12087 11706 12097
rect 11634 12035 11644 12087
rect 11696 12035 11706 12087
rect 11634 12025 11706 12035
rect 16230 12087 16302 12097
rect 16230 12035 16240 12087
rect 16292 12035 16302 12087
rect 16230 12025 16302 12035
rect 20826 12087 20898 12097
rect 20826 12035 20836 12087
rect 20888 12035 20898 12087
rect 20826 12025 20898 12035
rect 25422 12087 25494 12097
rect 25422 12035 25432 12087
rect 25484 12035 25494 12087
rect 25422 12025 25494 12035
rect 30018 12087 30090 12097
rect 30018 12035 30028 12087
rect 30080 12035 30090 12087
rect 30018 12025 30090 12035
rect 34614 12087 34686 12097
rect 34614 12035 34624 12087
rect 34676 12035 34686 12087
rect 34614 12025 34686 12035
rect 39210 12087 39282 12097
rect 39210 12035 39220 12087
rect 39272 12035 39282 12087
rect 39210 12025 39282 12035
rect 2448 11821 2508 12025
rect 7044 11821 7104 12025
rect 11640 11821 11700 12025
rect 16236 11821 16296 12025
rect 20832 11821 20892 12025
rect 25428 11821 25488 12025
rect 30024 11821 30084 12025
rect 34620 11821 34680 12025
rect 39216 11821 39276 12025
rect 399 10010 459 10234
rect 393 10000 465 10010
rect 393 9948 403 10000
rect 455 9948 465 10000
rect 393 9938 465 9948
rect 4497 9830 4557 10234
rect 4995 10010 5055 10234
rect 4989 10000 5061 10010
rect 4989 9948 4999 10000
rect 5051 9948 5061 10000
rect 4989 9938 5061 9948
rect 4491 9820 4563 9830
rect 4491 9768 4501 9820
rect 4553 9768 4563 9820
rect 4491 9758 4563 9768
rect 9093 9650 9153 10234
rect 9591 10010 9651 10234
rect 9585 10000 9657 10010
rect 9585 9948 9595 10000
rect 9647 9948 9657 10000
rect 9585 9938 9657 9948
rect 9087 9640 9159 9650
rect 9087 9588 9097 9640
rect 9149 9588 9159 9640
rect 9087 9578 9159 9588
rect 13689 9470 13749 10234
rect 14187 10010 14247 10234
rect 14181 10000 14253 10010
rect 14181 9948 14191 10000
rect 14243 9948 14253 10000
rect 14181 9938 14253 9948
rect 18285 9470 18345 10234
rect 18783 10010 18843 10234
rect 18777 10000 18849 10010
rect 18777 9948 18787 10000
rect 18839 9948 18849 10000
rect 18777 9938 18849 9948
rect 22881 9650 22941 10234
rect 23379 10010 23439 10234
rect 23373 10000 23445 10010
rect 23373 9948 23383 10000
rect 23435 9948 23445 10000
rect 23373 9938 23445 9948
rect 27477 9830 27537 10234
rect 27975 10010 28035 10234
rect 27969 10000 28041 10010
rect 27969 9948 27979 10000
rect 28031 9948 28041 10000
rect 27969 9938 28041 9948
rect 32073 9830 32133 10234
rect 32571 10010 32631 10234
rect 32565 10000 32637 10010
rect 32565 9948 32575 10000
rect 32627 9948 32637 10000
rect 32565 9938 32637 9948
rect 27471 9820 27543 9830
rect 27471 9768 27481 9820
rect 27533 9768 27543 9820
rect 27471 9758 27543 9768
rect 32067 9820 32139 9830
rect 32067 9768 32077 9820
rect 32129 9768 32139 9820
rect 32067 9758 32139 9768
rect 36669 9650 36729 10234
rect 37167 10010 37227 10234
rect 37161 10000 37233 10010
rect 37161 9948 37171 10000
rect 37223 9948 37233 10000
rect 37161 9938 37233 9948
rect 22875 9640 22947 9650
rect 22875 9588 22885 9640
rect 22937 9588 22947 9640
rect 22875 9578 22947 9588
rect 36663 9640 36735 9650
rect 36663 9588 36673 9640
rect 36725 9588 36735 9640
rect 36663 9578 36735 9588
rect 41265 9470 41325 10234
rect 13683 9460 13755 9470
rect 13683 9408 13693 9460
rect 13745 9408 13755 9460
rect 13683 9398 13755 9408
rect 18279 9460 18351 9470
rect 18279 9408 18289 9460
rect 18341 9408 18351 9460
rect 18279 9398 18351 9408
rect 41259 9460 41331 9470
rect 41259 9408 41269 9460
rect 41321 9408 41331 9460
rect 41259 9398 41331 9408
rect 41628 9240 41700 9250
rect 41628 9188 41638 9240
rect 41690 9188 41700 9240
rect 41628 9178 41700 9188
rect 2442 9020 2514 9030
rect 2442 8968 2452 9020
rect 2504 8968 2514 9020
rect 2442 8958 2514 8968
rect 7038 9020 7110 9030
rect 7038 8968 7048 9020
rect 7100 8968 7110 9020
rect 7038 8958 7110 8968
rect 11634 9020 11706 9030
rect 11634 8968 11644 9020
rect 11696 8968 11706 9020
rect 11634 8958 11706 8968
rect 16230 9020 16302 9030
rect 16230 8968 16240 9020
rect 16292 8968 16302 9020
rect 16230 8958 16302 8968
rect 20826 9020 20898 9030
rect 20826 8968 20836 9020
rect 20888 8968 20898 9020
rect 20826 8958 20898 8968
rect 25422 9020 25494 9030
rect 25422 8968 25432 9020
rect 25484 8968 25494 9020
rect 25422 8958 25494 8968
rect 30018 9020 30090 9030
rect 30018 8968 30028 9020
rect 30080 8968 30090 9020
rect 30018 8958 30090 8968
rect 34614 9020 34686 9030
rect 34614 8968 34624 9020
rect 34676 8968 34686 9020
rect 34614 8958 34686 8968
rect 39210 9020 39282 9030
rect 39210 8968 39220 9020
rect 39272 8968 39282 9020
rect 39210 8958 39282 8968
rect 2448 8754 2508 8958
rect 7044 8754 7104 8958
rect 11640 8754 11700 8958
rect 16236 8754 16296 8958
rect 20832 8754 20892 8958
rect 25428 8754 25488 8958
rect 30024 8754 30084 8958
rect 34620 8754 34680 8958
rect 39216 8754 39276 8958
rect 399 6943 459 7167
rect 393 6933 465 6943
rect 393 6881 403 6933
rect 455 6881 465 6933
rect 393 6871 465 6881
rect 4497 6763 4557 7167
rect 4995 6943 5055 7167
rect 4989 6933 5061 6943
rect 4989 6881 4999 6933
rect 5051 6881 5061 6933
rect 4989 6871 5061 6881
rect 4491 6753 4563 6763
rect 4491 6701 4501 6753
rect 4553 6701 4563 6753
rect 4491 6691 4563 6701
rect 9093 6583 9153 7167
rect 9591 6943 9651 7167
rect 9585 6933 9657 6943
rect 9585 6881 9595 6933
rect 9647 6881 9657 6933
rect 9585 6871 9657 6881
rect 9087 6573 9159 6583
rect 9087 6521 9097 6573
rect 9149 6521 9159 6573
rect 9087 6511 9159 6521
rect 13689 6403 13749 7167
rect 14187 6943 14247 7167
rect 14181 6933 14253 6943
rect 14181 6881 14191 6933
rect 14243 6881 14253 6933
rect 14181 6871 14253 6881
rect 18285 6403 18345 7167
rect 18783 6943 18843 7167
rect 18777 6933 18849 6943
rect 18777 6881 18787 6933
rect 18839 6881 18849 6933
rect 18777 6871 18849 6881
rect 22881 6583 22941 7167
rect 23379 6943 23439 7167
rect 23373 6933 23445 6943
rect 23373 6881 23383 6933
rect 23435 6881 23445 6933
rect 23373 6871 23445 6881
rect 27477 6763 27537 7167
rect 27975 6943 28035 7167
rect 27969 6933 28041 6943
rect 27969 6881 27979 6933
rect 28031 6881 28041 6933
rect 27969 6871 28041 6881
rect 32073 6763 32133 7167
rect 32571 6943 32631 7167
rect 32565 6933 32637 6943
rect 32565 6881 32575 6933
rect 32627 6881 32637 6933
rect 32565 6871 32637 6881
rect 27471 6753 27543 6763
rect 27471 6701 27481 6753
rect 27533 6701 27543 6753
rect 27471 6691 27543 6701
rect 32067 6753 32139 6763
rect 32067 6701 32077 6753
rect 32129 6701 32139 6753
rect 32067 6691 32139 6701
rect 36669 6583 36729 7167
rect 37167 6943 37227 7167
rect 37161 6933 37233 6943
rect 37161 6881 37171 6933
rect 37223 6881 37233 6933
rect 37161 6871 37233 6881
rect 22875 6573 22947 6583
rect 22875 6521 22885 6573
rect 22937 6521 22947 6573
rect 22875 6511 22947 6521
rect 36663 6573 36735 6583
rect 36663 6521 36673 6573
rect 36725 6521 36735 6573
rect 36663 6511 36735 6521
rect 41265 6403 41325 7167
rect 13683 6393 13755 6403
rect 13683 6341 13693 6393
rect 13745 6341 13755 6393
rect 13683 6331 13755 6341
rect 18279 6393 18351 6403
rect 18279 6341 18289 6393
rect 18341 6341 18351 6393
rect 18279 6331 18351 6341
rect 41259 6393 41331 6403
rect 41259 6341 41269 6393
rect 41321 6341 41331 6393
rect 41259 6331 41331 6341
rect 41628 6173 41700 6183
rect 41628 6121 41638 6173
rect 41690 6121 41700 6173
rect 41628 6111 41700 6121
rect 942 5953 1014 5963
rect 942 5901 952 5953
rect 1004 5901 1014 5953
rect 942 5891 1014 5901
rect 2538 5953 2610 5963
rect 2538 5901 2548 5953
rect 2600 5901 2610 5953
rect 2538 5891 2610 5901
rect 948 5687 1008 5891
rect 2544 3287 2604 5891
rect 399 676 459 900
rect 393 666 465 676
rect 393 614 403 666
rect 455 614 465 666
rect 393 604 465 614
rect 1497 496 1557 900
rect 1995 676 2055 900
rect 1989 666 2061 676
rect 1989 614 1999 666
rect 2051 614 2061 666
rect 1989 604 2061 614
rect 1491 486 1563 496
rect 1491 434 1501 486
rect 1553 434 1563 486
rect 1491 424 1563 434
rect 3093 316 3153 900
rect 3087 306 3159 316
rect 3087 254 3097 306
rect 3149 254 3159 306
rect 3087 244 3159 254
rect 41628 86 41700 96
rect 41628 34 41638 86
rect 41690 34 41700 86
rect 41628 24 41700 34
<< via1 >>
rect 41638 12298 41690 12307
rect 41638 12264 41647 12298
rect 41647 12264 41681 12298
rect 41681 12264 41690 12298
rect 41638 12255 41690 12264
rect 2452 12035 2504 12087
rect 7048 12035 7100 12087
rect 11644 12035 11696 12087
rect 16240 12035 16292 12087
rect 20836 12035 20888 12087
rect 25432 12035 25484 12087
rect 30028 12035 30080 12087
rect 34624 12035 34676 12087
rect 39220 12035 39272 12087
rect 403 9948 455 10000
rect 4999 9948 5051 10000
rect 4501 9768 4553 9820
rect 9595 9948 9647 10000
rect 9097 9588 9149 9640
rect 14191 9948 14243 10000
rect 18787 9948 18839 10000
rect 23383 9948 23435 10000
rect 27979 9948 28031 10000
rect 32575 9948 32627 10000
rect 27481 9768 27533 9820
rect 32077 9768 32129 9820
rect 37171 9948 37223 10000
rect 22885 9588 22937 9640
rect 36673 9588 36725 9640
rect 13693 9408 13745 9460
rect 18289 9408 18341 9460
rect 41269 9408 41321 9460
rect 41638 9231 41690 9240
rect 41638 9197 41647 9231
rect 41647 9197 41681 9231
rect 41681 9197 41690 9231
rect 41638 9188 41690 9197
rect 2452 8968 2504 9020
rect 7048 8968 7100 9020
rect 11644 8968 11696 9020
rect 16240 8968 16292 9020
rect 20836 8968 20888 9020
rect 25432 8968 25484 9020
rect 30028 8968 30080 9020
rect 34624 8968 34676 9020
rect 39220 8968 39272 9020
rect 403 6881 455 6933
rect 4999 6881 5051 6933
rect 4501 6701 4553 6753
rect 9595 6881 9647 6933
rect 9097 6521 9149 6573
rect 14191 6881 14243 6933
rect 18787 6881 18839 6933
rect 23383 6881 23435 6933
rect 27979 6881 28031 6933
rect 32575 6881 32627 6933
rect 27481 6701 27533 6753
rect 32077 6701 32129 6753
rect 37171 6881 37223 6933
rect 22885 6521 22937 6573
rect 36673 6521 36725 6573
rect 13693 6341 13745 6393
rect 18289 6341 18341 6393
rect 41269 6341 41321 6393
rect 41638 6164 41690 6173
rect 41638 6130 41647 6164
rect 41647 6130 41681 6164
rect 41681 6130 41690 6164
rect 41638 6121 41690 6130
rect 952 5901 1004 5953
rect 2548 5901 2600 5953
rect 403 614 455 666
rect 1999 614 2051 666
rect 1501 434 1553 486
rect 3097 254 3149 306
rect 41638 77 41690 86
rect 41638 43 41647 77
rect 41647 43 41681 77
rect 41681 43 41690 77
rect 41638 34 41690 43
<< metal2 >>
rect 41664 12317 41844 12331
rect 41628 12307 41844 12317
rect 41628 12255 41638 12307
rect 41690 12255 41844 12307
rect 41628 12245 41844 12255
rect 41664 12231 41844 12245
rect 2442 12091 2514 12097
rect 7038 12091 7110 12097
rect 11634 12091 11706 12097
rect 16230 12091 16302 12097
rect 20826 12091 20898 12097
rect 25422 12091 25494 12097
rect 30018 12091 30090 12097
rect 34614 12091 34686 12097
rect 39210 12091 39282 12097
rect 2418 12087 41844 12091
rect 2418 12035 2452 12087
rect 2504 12035 7048 12087
rect 7100 12035 11644 12087
rect 11696 12035 16240 12087
rect 16292 12035 20836 12087
rect 20888 12035 25432 12087
rect 25484 12035 30028 12087
rect 30080 12035 34624 12087
rect 34676 12035 39220 12087
rect 39272 12035 41844 12087
rect 2418 12031 41844 12035
rect 2442 12025 2514 12031
rect 7038 12025 7110 12031
rect 11634 12025 11706 12031
rect 16230 12025 16302 12031
rect 20826 12025 20898 12031
rect 25422 12025 25494 12031
rect 30018 12025 30090 12031
rect 34614 12025 34686 12031
rect 39210 12025 39282 12031
rect 369 10000 41844 10024
rect 369 9948 403 10000
rect 455 9948 4999 10000
rect 5051 9948 9595 10000
rect 9647 9948 14191 10000
rect 14243 9948 18787 10000
rect 18839 9948 23383 10000
rect 23435 9948 27979 10000
rect 28031 9948 32575 10000
rect 32627 9948 37171 10000
rect 37223 9948 41844 10000
rect 369 9924 41844 9948
rect 4491 9824 4563 9830
rect 27471 9824 27543 9830
rect 32067 9824 32139 9830
rect 4467 9820 41844 9824
rect 4467 9768 4501 9820
rect 4553 9768 27481 9820
rect 27533 9768 32077 9820
rect 32129 9768 41844 9820
rect 4467 9764 41844 9768
rect 4491 9758 4563 9764
rect 27471 9758 27543 9764
rect 32067 9758 32139 9764
rect 9087 9644 9159 9650
rect 22875 9644 22947 9650
rect 36663 9644 36735 9650
rect 9063 9640 41844 9644
rect 9063 9588 9097 9640
rect 9149 9588 22885 9640
rect 22937 9588 36673 9640
rect 36725 9588 41844 9640
rect 9063 9584 41844 9588
rect 9087 9578 9159 9584
rect 22875 9578 22947 9584
rect 36663 9578 36735 9584
rect 13683 9464 13755 9470
rect 18279 9464 18351 9470
rect 41259 9464 41331 9470
rect 13659 9460 41844 9464
rect 13659 9408 13693 9460
rect 13745 9408 18289 9460
rect 18341 9408 41269 9460
rect 41321 9408 41844 9460
rect 13659 9404 41844 9408
rect 13683 9398 13755 9404
rect 18279 9398 18351 9404
rect 41259 9398 41331 9404
rect 41664 9250 41844 9264
rect 41628 9240 41844 9250
rect 41628 9188 41638 9240
rect 41690 9188 41844 9240
rect 41628 9178 41844 9188
rect 41664 9164 41844 9178
rect 2442 9024 2514 9030
rect 7038 9024 7110 9030
rect 11634 9024 11706 9030
rect 16230 9024 16302 9030
rect 20826 9024 20898 9030
rect 25422 9024 25494 9030
rect 30018 9024 30090 9030
rect 34614 9024 34686 9030
rect 39210 9024 39282 9030
rect 2418 9020 41844 9024
rect 2418 8968 2452 9020
rect 2504 8968 7048 9020
rect 7100 8968 11644 9020
rect 11696 8968 16240 9020
rect 16292 8968 20836 9020
rect 20888 8968 25432 9020
rect 25484 8968 30028 9020
rect 30080 8968 34624 9020
rect 34676 8968 39220 9020
rect 39272 8968 41844 9020
rect 2418 8964 41844 8968
rect 2442 8958 2514 8964
rect 7038 8958 7110 8964
rect 11634 8958 11706 8964
rect 16230 8958 16302 8964
rect 20826 8958 20898 8964
rect 25422 8958 25494 8964
rect 30018 8958 30090 8964
rect 34614 8958 34686 8964
rect 39210 8958 39282 8964
rect 369 6933 41844 6957
rect 369 6881 403 6933
rect 455 6881 4999 6933
rect 5051 6881 9595 6933
rect 9647 6881 14191 6933
rect 14243 6881 18787 6933
rect 18839 6881 23383 6933
rect 23435 6881 27979 6933
rect 28031 6881 32575 6933
rect 32627 6881 37171 6933
rect 37223 6881 41844 6933
rect 369 6857 41844 6881
rect 4491 6757 4563 6763
rect 27471 6757 27543 6763
rect 32067 6757 32139 6763
rect 4467 6753 41844 6757
rect 4467 6701 4501 6753
rect 4553 6701 27481 6753
rect 27533 6701 32077 6753
rect 32129 6701 41844 6753
rect 4467 6697 41844 6701
rect 4491 6691 4563 6697
rect 27471 6691 27543 6697
rect 32067 6691 32139 6697
rect 9087 6577 9159 6583
rect 22875 6577 22947 6583
rect 36663 6577 36735 6583
rect 9063 6573 41844 6577
rect 9063 6521 9097 6573
rect 9149 6521 22885 6573
rect 22937 6521 36673 6573
rect 36725 6521 41844 6573
rect 9063 6517 41844 6521
rect 9087 6511 9159 6517
rect 22875 6511 22947 6517
rect 36663 6511 36735 6517
rect 13683 6397 13755 6403
rect 18279 6397 18351 6403
rect 41259 6397 41331 6403
rect 13659 6393 41844 6397
rect 13659 6341 13693 6393
rect 13745 6341 18289 6393
rect 18341 6341 41269 6393
rect 41321 6341 41844 6393
rect 13659 6337 41844 6341
rect 13683 6331 13755 6337
rect 18279 6331 18351 6337
rect 41259 6331 41331 6337
rect 41664 6183 41844 6197
rect 41628 6173 41844 6183
rect 41628 6121 41638 6173
rect 41690 6121 41844 6173
rect 41628 6111 41844 6121
rect 41664 6097 41844 6111
rect 942 5957 1014 5963
rect 2538 5957 2610 5963
rect 918 5953 41844 5957
rect 918 5901 952 5953
rect 1004 5901 2548 5953
rect 2600 5901 41844 5953
rect 918 5897 41844 5901
rect 942 5891 1014 5897
rect 2538 5891 2610 5897
rect 369 666 41844 690
rect 369 614 403 666
rect 455 614 1999 666
rect 2051 614 41844 666
rect 369 590 41844 614
rect 1491 490 1563 496
rect 1467 486 41844 490
rect 1467 434 1501 486
rect 1553 434 41844 486
rect 1467 430 41844 434
rect 1491 424 1563 430
rect 3087 310 3159 316
rect 3063 306 41844 310
rect 3063 254 3097 306
rect 3149 254 41844 306
rect 3063 250 41844 254
rect 3087 244 3159 250
rect 41664 96 41844 110
rect 41628 86 41844 96
rect 41628 34 41638 86
rect 41690 34 41844 86
rect 41628 24 41844 34
rect 41664 10 41844 24
use bg_pfet_w24_l5  M0_0
timestamp 1700000000
transform 1 0 978 0 1 3276
box -594 -2498 594 2464
use bg_pfet_w8_l20  M1_4
timestamp 1700000000
transform 1 0 11670 0 1 7943
box -2094 -898 2094 864
use bg_pfet_w8_l20  M1_5
timestamp 1700000000
transform 1 0 16266 0 1 7943
box -2094 -898 2094 864
use bg_pfet_w8_l20  M1_10
timestamp 1700000000
transform 1 0 39246 0 1 7943
box -2094 -898 2094 864
use bg_pfet_w8_l20  M1_11
timestamp 1700000000
transform 1 0 2478 0 1 11010
box -2094 -898 2094 864
use bg_pfet_w8_l20  M1_16
timestamp 1700000000
transform 1 0 25458 0 1 11010
box -2094 -898 2094 864
use bg_pfet_w8_l20  M1_17
timestamp 1700000000
transform 1 0 30054 0 1 11010
box -2094 -898 2094 864
use bg_pfet_w8_l20  M2_3
timestamp 1700000000
transform 1 0 7074 0 1 7943
box -2094 -898 2094 864
use bg_pfet_w8_l20  M2_6
timestamp 1700000000
transform 1 0 20862 0 1 7943
box -2094 -898 2094 864
use bg_pfet_w8_l20  M2_9
timestamp 1700000000
transform 1 0 34650 0 1 7943
box -2094 -898 2094 864
use bg_pfet_w8_l20  M2_12
timestamp 1700000000
transform 1 0 7074 0 1 11010
box -2094 -898 2094 864
use bg_pfet_w8_l20  M2_15
timestamp 1700000000
transform 1 0 20862 0 1 11010
box -2094 -898 2094 864
use bg_pfet_w8_l20  M2_18
timestamp 1700000000
transform 1 0 34650 0 1 11010
box -2094 -898 2094 864
use bg_pfet_w8_l20  M3_2
timestamp 1700000000
transform 1 0 2478 0 1 7943
box -2094 -898 2094 864
use bg_pfet_w8_l20  M3_7
timestamp 1700000000
transform 1 0 25458 0 1 7943
box -2094 -898 2094 864
use bg_pfet_w8_l20  M3_8
timestamp 1700000000
transform 1 0 30054 0 1 7943
box -2094 -898 2094 864
use bg_pfet_w8_l20  M3_13
timestamp 1700000000
transform 1 0 11670 0 1 11010
box -2094 -898 2094 864
use bg_pfet_w8_l20  M3_14
timestamp 1700000000
transform 1 0 16266 0 1 11010
box -2094 -898 2094 864
use bg_pfet_w8_l20  M3_19
timestamp 1700000000
transform 1 0 39246 0 1 11010
box -2094 -898 2094 864
use bg_pfet_w12_l5  M4_1
timestamp 1700000000
transform 1 0 2574 0 1 2076
box -594 -1298 594 1264
<< properties >>
string blocktype mosp
string devices M0_0 M4_1 M3_2 M2_3 M1_4 M1_5 M2_6 M3_7 M3_8 M2_9 M1_10 M1_11 M2_12 M3_13 M3_14 M2_15 M1_16 M1_17 M2_18 M3_19
string ring 0 0 41724 12341 120 n mv
<< end >>
