magic
tech sky130A
magscale 1 2
timestamp 1700000000
<< checkpaint >>
rect -876 -302 42600 7047
<< nwell >>
rect -120 -120 41844 6374
<< mvnsubdiff >>
rect 0 6211 41724 6254
rect 0 6177 40 6211
rect 41684 6177 41724 6211
rect 0 6134 41724 6177
rect 0 6034 120 6134
rect 0 220 43 6034
rect 77 3187 120 6034
rect 4716 6034 4836 6134
rect 4716 3287 4759 6034
rect 4793 3287 4836 6034
rect 4716 3187 4836 3287
rect 9312 6034 9432 6134
rect 9312 3287 9355 6034
rect 9389 3287 9432 6034
rect 9312 3187 9432 3287
rect 13908 6034 14028 6134
rect 13908 3287 13951 6034
rect 13985 3287 14028 6034
rect 13908 3187 14028 3287
rect 18504 6034 18624 6134
rect 18504 3287 18547 6034
rect 18581 3287 18624 6034
rect 18504 3187 18624 3287
rect 23100 6034 23220 6134
rect 23100 3287 23143 6034
rect 23177 3287 23220 6034
rect 23100 3187 23220 3287
rect 27696 6034 27816 6134
rect 27696 3287 27739 6034
rect 27773 3287 27816 6034
rect 27696 3187 27816 3287
rect 32292 6034 32412 6134
rect 32292 3287 32335 6034
rect 32369 3287 32412 6034
rect 32292 3187 32412 3287
rect 36888 6034 37008 6134
rect 36888 3287 36931 6034
rect 36965 3287 37008 6034
rect 36888 3187 37008 3287
rect 41604 6034 41724 6134
rect 41604 3187 41647 6034
rect 77 3144 41647 3187
rect 77 3110 220 3144
rect 41504 3110 41647 3144
rect 77 3067 41647 3110
rect 77 220 120 3067
rect 0 120 120 220
rect 4716 2967 4836 3067
rect 4716 220 4759 2967
rect 4793 220 4836 2967
rect 4716 120 4836 220
rect 9312 2967 9432 3067
rect 9312 220 9355 2967
rect 9389 220 9432 2967
rect 9312 120 9432 220
rect 13908 2967 14028 3067
rect 13908 220 13951 2967
rect 13985 220 14028 2967
rect 13908 120 14028 220
rect 18504 2967 18624 3067
rect 18504 220 18547 2967
rect 18581 220 18624 2967
rect 18504 120 18624 220
rect 23100 2967 23220 3067
rect 23100 220 23143 2967
rect 23177 220 23220 2967
rect 23100 120 23220 220
rect 27696 2967 27816 3067
rect 27696 220 27739 2967
rect 27773 220 27816 2967
rect 27696 120 27816 220
rect 32292 2967 32412 3067
rect 32292 220 32335 2967
rect 32369 220 32412 2967
rect 32292 120 32412 220
rect 36888 2967 37008 3067
rect 36888 220 36931 2967
rect 36965 220 37008 2967
rect 36888 120 37008 220
rect 41604 220 41647 3067
rect 41681 220 41724 6034
rect 41604 120 41724 220
rect 0 77 41724 120
rect 0 43 40 77
rect 41684 43 41724 77
rect 0 0 41724 43
<< mvnsubdiffcont >>
rect 40 6177 41684 6211
rect 43 220 77 6034
rect 4759 3287 4793 6034
rect 9355 3287 9389 6034
rect 13951 3287 13985 6034
rect 18547 3287 18581 6034
rect 23143 3287 23177 6034
rect 27739 3287 27773 6034
rect 32335 3287 32369 6034
rect 36931 3287 36965 6034
rect 220 3110 41504 3144
rect 4759 220 4793 2967
rect 9355 220 9389 2967
rect 13951 220 13985 2967
rect 18547 220 18581 2967
rect 23143 220 23177 2967
rect 27739 220 27773 2967
rect 32335 220 32369 2967
rect 36931 220 36965 2967
rect 41647 220 41681 6034
rect 40 43 41684 77
<< locali >>
rect 0 6211 41724 6254
rect 0 6177 40 6211
rect 41684 6177 41724 6211
rect 0 6134 41724 6177
rect 0 6034 120 6134
rect 0 220 43 6034
rect 77 3187 120 6034
rect 4716 6034 4836 6134
rect 4716 3287 4759 6034
rect 4793 3287 4836 6034
rect 4716 3187 4836 3287
rect 9312 6034 9432 6134
rect 9312 3287 9355 6034
rect 9389 3287 9432 6034
rect 9312 3187 9432 3287
rect 13908 6034 14028 6134
rect 13908 3287 13951 6034
rect 13985 3287 14028 6034
rect 13908 3187 14028 3287
rect 18504 6034 18624 6134
rect 18504 3287 18547 6034
rect 18581 3287 18624 6034
rect 18504 3187 18624 3287
rect 23100 6034 23220 6134
rect 23100 3287 23143 6034
rect 23177 3287 23220 6034
rect 23100 3187 23220 3287
rect 27696 6034 27816 6134
rect 27696 3287 27739 6034
rect 27773 3287 27816 6034
rect 27696 3187 27816 3287
rect 32292 6034 32412 6134
rect 32292 3287 32335 6034
rect 32369 3287 32412 6034
rect 32292 3187 32412 3287
rect 36888 6034 37008 6134
rect 36888 3287 36931 6034
rect 36965 3287 37008 6034
rect 36888 3187 37008 3287
rect 41604 6034 41724 6134
rect 41604 3187 41647 6034
rect 77 3144 41647 3187
rect 77 3110 220 3144
rect 41504 3110 41647 3144
rect 77 3067 41647 3110
rect 77 220 120 3067
rect 0 120 120 220
rect 4716 2967 4836 3067
rect 4716 220 4759 2967
rect 4793 220 4836 2967
rect 4716 120 4836 220
rect 9312 2967 9432 3067
rect 9312 220 9355 2967
rect 9389 220 9432 2967
rect 9312 120 9432 220
rect 13908 2967 14028 3067
rect 13908 220 13951 2967
rect 13985 220 14028 2967
rect 13908 120 14028 220
rect 18504 2967 18624 3067
rect 18504 220 18547 2967
rect 18581 220 18624 2967
rect 18504 120 18624 220
rect 23100 2967 23220 3067
rect 23100 220 23143 2967
rect 23177 220 23220 2967
rect 23100 120 23220 220
rect 27696 2967 27816 3067
rect 27696 220 27739 2967
rect 27773 220 27816 2967
rect 27696 120 27816 220
rect 32292 2967 32412 3067
rect 32292 220 32335 2967
rect 32369 220 32412 2967
rect 32292 120 32412 220
rect 36888 2967 37008 3067
rect 36888 220 36931 2967
rect 36965 220 37008 2967
rect 36888 120 37008 220
rect 41604 220 41647 3067
rect 41681 220 41724 6034
rect 41604 120 41724 220
rect 0 77 41724 120
rect 0 43 40 77
rect 41684 43 41724 77
rect 0 0 41724 43
<< viali >>
rect 41647 6177 41681 6211
rect 41647 3110 41681 3144
rect 41647 43 41681 77
<< metal1 >>
rect 41628 6220 41700 6230
rect 41628 6168 41638 6220
rect 41690 6168 41700 6220
rect 41628 6158 41700 6168
rect 2442 6000 2514 6010
rect 2442 5948 2452 6000
rect 2504 5948 2514 6000
rect 2442 5938 2514 5948
rect 7038 6000 7110 6010
rect 7038 5948 7048 6000
rect 7100 5948 7110 6000
rect 7038 5938 7110 5948
rect 11634 6000 11706 6010
rect 11634 5948 11644 6000
rect 11696 5948 11706 6000
rect 11634 5938 11706 5948
rect 16230 6000 16302 6010
rect 16230 5948 16240 6000
rect 16292 5948 16302 6000
rect 16230 5938 16302 5948
rect 20826 6000 20898 6010
rect 20826 5948 20836 6000
rect 20888 5948 20898 6000
rect 20826 5938 20898 5948
rect 25422 6000 25494 6010
rect 25422 5948 25432 6000
rect 25484 5948 25494 6000
rect 25422 5938 25494 5948
rect 30018 6000 30090 6010
rect 30018 5948 30028 6000
rect 30080 5948 30090 6000
rect 30018 5938 30090 5948
rect 34614 6000 34686 6010
rect 34614 5948 34624 6000
rect 34676 5948 34686 6000
rect 34614 5938 34686 5948
rect 39210 6000 39282 6010
rect 39210 5948 39220 6000
rect 39272 5948 39282 6000
rect 39210 5938 39282 5948
rect 2448 5734 2508 5938
rect 7044 5734 7104 5938
rect 11640 5734 11700 5938
rect 16236 5734 16296 5938
rect 20832 5734 20892 5938
rect 25428 5734 25488 5938
rect 30024 5734 30084 5938
rect 34620 5734 34680 5938
rect 39216 5734 39276 5938
rect 399 3923 459 4147
rect 393 3913 465 3923
rect 393 3861 403 3913
rect 455 3861 465 3913
rect 393 3851 465 3861
rect 4497 3743 4557 4147
rect 4995 3923 5055 4147
rect 4989 3913 5061 3923
rect 4989 3861 4999 3913
rect 5051 3861 5061 3913
rect 4989 3851 5061 3861
rect 4491 3733 4563 3743
rect 4491 3681 4501 3733
rect 4553 3681 4563 3733
rect 4491 3671 4563 3681
rect 9093 3563 9153 4147
rect 9591 3923 9651 4147
rect 9585 3913 9657 3923
rect 9585 3861 9595 3913
rect 9647 3861 9657 3913
rect 9585 3851 9657 3861
rect 9087 3553 9159 3563
rect 9087 3501 9097 3553
rect 9149 3501 9159 3553
rect 9087 3491 9159 3501
rect 13689 3383 13749 4147
rect 14187 3923 14247 4147
rect 14181 3913 14253 3923
rect 14181 3861 14191 3913
rect 14243 3861 14253 3913
rect 14181 3851 14253 3861
rect 18285 3383 18345 4147
rect 18783 3923 18843 4147
rect 18777 3913 18849 3923
rect 18777 3861 18787 3913
rect 18839 3861 18849 3913
rect 18777 3851 18849 3861
rect 22881 3563 22941 4147
rect 23379 3923 23439 4147
rect 23373 3913 23445 3923
rect 23373 3861 23383 3913
rect 23435 3861 23445 3913
rect 23373 3851 23445 3861
rect 27477 3743 27537 4147
rect 27975 3923 28035 4147
rect 27969 3913 28041 3923
rect 27969 3861 27979 3913
rect 28031 3861 28041 3913
rect 27969 3851 28041 3861
rect 32073 3743 32133 4147
rect 32571 3923 32631 4147
rect 32565 3913 32637 3923
rect 32565 3861 32575 3913
rect 32627 3861 32637 3913
rect 32565 3851 32637 3861
rect 27471 3733 27543 3743
rect 27471 3681 27481 3733
rect 27533 3681 27543 3733
rect 27471 3671 27543 3681
rect 32067 3733 32139 3743
rect 32067 3681 32077 3733
rect 32129 3681 32139 3733
rect 32067 3671 32139 3681
rect 36669 3563 36729 4147
rect 37167 3923 37227 4147
rect 37161 3913 37233 3923
rect 37161 3861 37171 3913
rect 37223 3861 37233 3913
rect 37161 3851 37233 3861
rect 22875 3553 22947 3563
rect 22875 3501 22885 3553
rect 22937 3501 22947 3553
rect 22875 3491 22947 3501
rect 36663 3553 36735 3563
rect 36663 3501 36673 3553
rect 36725 3501 36735 3553
rect 36663 3491 36735 3501
rect 41265 3383 41325 4147
rect 13683 3373 13755 3383
rect 13683 3321 13693 3373
rect 13745 3321 13755 3373
rect 13683 3311 13755 3321
rect 18279 3373 18351 3383
rect 18279 3321 18289 3373
rect 18341 3321 18351 3373
rect 18279 3311 18351 3321
rect 41259 3373 41331 3383
rect 41259 3321 41269 3373
rect 41321 3321 41331 3373
rect 41259 3311 41331 3321
rect 41628 3153 41700 3163
rect 41628 3101 41638 3153
rect 41690 3101 41700 3153
rect 41628 3091 41700 3101
rect 2442 2933 2514 2943
rect 2442 2881 2452 2933
rect 2504 2881 2514 2933
rect 2442 2871 2514 2881
rect 7038 2933 7110 2943
rect 7038 2881 7048 2933
rect 7100 2881 7110 2933
rect 7038 2871 7110 2881
rect 11634 2933 11706 2943
rect 11634 2881 11644 2933
rect 11696 2881 11706 2933
rect 11634 2871 11706 2881
rect 16230 2933 16302 2943
rect 16230 2881 16240 2933
rect 16292 2881 16302 2933
rect 16230 2871 16302 2881
rect 20826 2933 20898 2943
rect 20826 2881 20836 2933
rect 20888 2881 20898 2933
rect 20826 2871 20898 2881
rect 25422 2933 25494 2943
rect 25422 2881 25432 2933
rect 25484 2881 25494 2933
rect 25422 2871 25494 2881
rect 30018 2933 30090 2943
rect 30018 2881 30028 2933
rect 30080 2881 30090 2933
rect 30018 2871 30090 2881
rect 34614 2933 34686 2943
rect 34614 2881 34624 2933
rect 34676 2881 34686 2933
rect 34614 2871 34686 2881
rect 39210 2933 39282 2943
rect 39210 2881 39220 2933
rect 39272 2881 39282 2933
rect 39210 2871 39282 2881
rect 2448 2667 2508 2871
rect 7044 2667 7104 2871
rect 11640 2667 11700 2871
rect 16236 2667 16296 2871
rect 20832 2667 20892 2871
rect 25428 2667 25488 2871
rect 30024 2667 30084 2871
rect 34620 2667 34680 2871
rect 39216 2667 39276 2871
rect 399 856 459 1080
rect 393 846 465 856
rect 393 794 403 846
rect 455 794 465 846
rect 393 784 465 794
rect 4497 676 4557 1080
rect 4995 856 5055 1080
rect 4989 846 5061 856
rect 4989 794 4999 846
rect 5051 794 5061 846
rect 4989 784 5061 794
rect 4491 666 4563 676
rect 4491 614 4501 666
rect 4553 614 4563 666
rect 4491 604 4563 614
rect 9093 496 9153 1080
rect 9591 856 9651 1080
rect 9585 846 9657 856
rect 9585 794 9595 846
rect 9647 794 9657 846
rect 9585 784 9657 794
rect 9087 486 9159 496
rect 9087 434 9097 486
rect 9149 434 9159 486
rect 9087 424 9159 434
rect 13689 316 13749 1080
rect 14187 856 14247 1080
rect 14181 846 14253 856
rect 14181 794 14191 846
rect 14243 794 14253 846
rect 14181 784 14253 794
rect 18285 316 18345 1080
rect 18783 856 18843 1080
rect 18777 846 18849 856
rect 18777 794 18787 846
rect 18839 794 18849 846
rect 18777 784 18849 794
rect 22881 496 22941 1080
rect 23379 856 23439 1080
rect 23373 846 23445 856
rect 23373 794 23383 846
rect 23435 794 23445 846
rect 23373 784 23445 794
rect 27477 676 27537 1080
rect 27975 856 28035 1080
rect 27969 846 28041 856
rect 27969 794 27979 846
rect 28031 794 28041 846
rect 27969 784 28041 794
rect 32073 676 32133 1080
rect 32571 856 32631 1080
rect 32565 846 32637 856
rect 32565 794 32575 846
rect 32627 794 32637 846
rect 32565 784 32637 794
rect 27471 666 27543 676
rect 27471 614 27481 666
rect 27533 614 27543 666
rect 27471 604 27543 614
rect 32067 666 32139 676
rect 32067 614 32077 666
rect 32129 614 32139 666
rect 32067 604 32139 614
rect 36669 496 36729 1080
rect 37167 856 37227 1080
rect 37161 846 37233 856
rect 37161 794 37171 846
rect 37223 794 37233 846
rect 37161 784 37233 794
rect 22875 486 22947 496
rect 22875 434 22885 486
rect 22937 434 22947 486
rect 22875 424 22947 434
rect 36663 486 36735 496
rect 36663 434 36673 486
rect 36725 434 36735 486
rect 36663 424 36735 434
rect 41265 316 41325 1080
rect 13683 306 13755 316
rect 13683 254 13693 306
rect 13745 254 13755 306
rect 13683 244 13755 254
rect 18279 306 18351 316
rect 18279 254 18289 306
rect 18341 254 18351 306
rect 18279 244 18351 254
rect 41259 306 41331 316
rect 41259 254 41269 306
rect 41321 254 41331 306
rect 41259 244 41331 254
rect 41628 86 41700 96
rect 41628 34 41638 86
rect 41690 34 41700 86
rect 41628 24 41700 34
<< via1 >>
rect 41638 6211 41690 6220
rect 41638 6177 41647 6211
rect 41647 6177 41681 6211
rect 41681 6177 41690 6211
rect 41638 6168 41690 6177
rect 2452 5948 2504 6000
rect 7048 5948 7100 6000
rect 11644 5948 11696 6000
rect 16240 5948 16292 6000
rect 20836 5948 20888 6000
rect 25432 5948 25484 6000
rect 30028 5948 30080 6000
rect 34624 5948 34676 6000
rect 39220 5948 39272 6000
rect 403 3861 455 3913
rect 4999 3861 5051 3913
rect 4501 3681 4553 3733
rect 9595 3861 9647 3913
rect 9097 3501 9149 3553
rect 14191 3861 14243 3913
rect 18787 3861 18839 3913
rect 23383 3861 23435 3913
rect 27979 3861 28031 3913
rect 32575 3861 32627 3913
rect 27481 3681 27533 3733
rect 32077 3681 32129 3733
rect 37171 3861 37223 3913
rect 22885 3501 22937 3553
rect 36673 3501 36725 3553
rect 13693 3321 13745 3373
rect 18289 3321 18341 3373
rect 41269 3321 41321 3373
rect 41638 3144 41690 3153
rect 41638 3110 41647 3144
rect 41647 3110 41681 3144
rect 41681 3110 41690 3144
rect 41638 3101 41690 3110
rect 2452 2881 2504 2933
rect 7048 2881 7100 2933
rect 11644 2881 11696 2933
rect 16240 2881 16292 2933
rect 20836 2881 20888 2933
rect 25432 2881 25484 2933
rect 30028 2881 30080 2933
rect 34624 2881 34676 2933
rect 39220 2881 39272 2933
rect 403 794 455 846
rect 4999 794 5051 846
rect 4501 614 4553 666
rect 9595 794 9647 846
rect 9097 434 9149 486
rect 14191 794 14243 846
rect 18787 794 18839 846
rect 23383 794 23435 846
rect 27979 794 28031 846
rect 32575 794 32627 846
rect 27481 614 27533 666
rect 32077 614 32129 666
rect 37171 794 37223 846
rect 22885 434 22937 486
rect 36673 434 36725 486
rect 13693 254 13745 306
rect 18289 254 18341 306
rect 41269 254 41321 306
rect 41638 77 41690 86
rect 41638 43 41647 77
rect 41647 43 41681 77
rect 41681 43 41690 77
rect 41638 34 41690 43
<< metal2 >>
rect 41664 6230 41844 6244
rect 41628 6220 41844 6230
rect 41628 6168 41638 6220
rect 41690 6168 41844 6220
rect 41628 6158 41844 6168
rect 41664 6144 41844 6158
rect 2442 6004 2514 6010
rect 7038 6004 7110 6010
rect 11634 6004 11706 6010
rect 16230 6004 16302 6010
rect 20826 6004 20898 6010
rect 25422 6004 25494 6010
rect 30018 6004 30090 6010
rect 34614 6004 34686 6010
rect 39210 6004 39282 6010
rect 2418 6000 41844 6004
rect 2418 5948 2452 6000
rect 2504 5948 7048 6000
rect 7100 5948 11644 6000
rect 11696 5948 16240 6000
rect 16292 5948 20836 6000
rect 20888 5948 25432 6000
rect 25484 5948 30028 6000
rect 30080 5948 34624 6000
rect 34676 5948 39220 6000
rect 39272 5948 41844 6000
rect 2418 5944 41844 5948
rect 2442 5938 2514 5944
rect 7038 5938 7110 5944
rect 11634 5938 11706 5944
rect 16230 5938 16302 5944
rect 20826 5938 20898 5944
rect 25422 5938 25494 5944
rect 30018 5938 30090 5944
rect 34614 5938 34686 5944
rect 39210 5938 39282 5944
rect 369 3913 41844 3937
rect 369 3861 403 3913
rect 455 3861 4999 3913
rect 5051 3861 9595 3913
rect 9647 3861 14191 3913
rect 14243 3861 18787 3913
rect 18839 3861 23383 3913
rect 23435 3861 27979 3913
rect 28031 3861 32575 3913
rect 32627 3861 37171 3913
rect 37223 3861 41844 3913
rect 369 3837 41844 3861
rect 4491 3737 4563 3743
rect 27471 3737 27543 3743
rect 32067 3737 32139 3743
rect 4467 3733 41844 3737
rect 4467 3681 4501 3733
rect 4553 3681 27481 3733
rect 27533 3681 32077 3733
rect 32129 3681 41844 3733
rect 4467 3677 41844 3681
rect 4491 3671 4563 3677
rect 27471 3671 27543 3677
rect 32067 3671 32139 3677
rect 9087 3557 9159 3563
rect 22875 3557 22947 3563
rect 36663 3557 36735 3563
rect 9063 3553 41844 3557
rect 9063 3501 9097 3553
rect 9149 3501 22885 3553
rect 22937 3501 36673 3553
rect 36725 3501 41844 3553
rect 9063 3497 41844 3501
rect 9087 3491 9159 3497
rect 22875 3491 22947 3497
rect 36663 3491 36735 3497
rect 13683 3377 13755 3383
rect 18279 3377 18351 3383
rect 41259 3377 41331 3383
rect 13659 3373 41844 3377
rect 13659 3321 13693 3373
rect 13745 3321 18289 3373
rect 18341 3321 41269 3373
rect 41321 3321 41844 3373
rect 13659 3317 41844 3321
rect 13683 3311 13755 3317
rect 18279 3311 18351 3317
rect 41259 3311 41331 3317
rect 41664 3163 41844 3177
rect 41628 3153 41844 3163
rect 41628 3101 41638 3153
rect 41690 3101 41844 3153
rect 41628 3091 41844 3101
rect 41664 3077 41844 3091
rect 2442 2937 2514 2943
rect 7038 2937 7110 2943
rect 11634 2937 11706 2943
rect 16230 2937 16302 2943
rect 20826 2937 20898 2943
rect 25422 2937 25494 2943
rect 30018 2937 30090 2943
rect 34614 2937 34686 2943
rect 39210 2937 39282 2943
rect 2418 2933 41844 2937
rect 2418 2881 2452 2933
rect 2504 2881 7048 2933
rect 7100 2881 11644 2933
rect 11696 2881 16240 2933
rect 16292 2881 20836 2933
rect 20888 2881 25432 2933
rect 25484 2881 30028 2933
rect 30080 2881 34624 2933
rect 34676 2881 39220 2933
rect 39272 2881 41844 2933
rect 2418 2877 41844 2881
rect 2442 2871 2514 2877
rect 7038 2871 7110 2877
rect 11634 2871 11706 2877
rect 16230 2871 16302 2877
rect 20826 2871 20898 2877
rect 25422 2871 25494 2877
rect 30018 2871 30090 2877
rect 34614 2871 34686 2877
rect 39210 2871 39282 2877
rect 369 846 41844 870
rect 369 794 403 846
rect 455 794 4999 846
rect 5051 794 9595 846
rect 9647 794 14191 846
rect 14243 794 18787 846
rect 18839 794 23383 846
rect 23435 794 27979 846
rect 28031 794 32575 846
rect 32627 794 37171 846
rect 37223 794 41844 846
rect 369 770 41844 794
rect 4491 670 4563 676
rect 27471 670 27543 676
rect 32067 670 32139 676
rect 4467 666 41844 670
rect 4467 614 4501 666
rect 4553 614 27481 666
rect 27533 614 32077 666
rect 32129 614 41844 666
rect 4467 610 41844 614
rect 4491 604 4563 610
rect 27471 604 27543 610
rect 32067 604 32139 610
rect 9087 490 9159 496
rect 22875 490 22947 496
rect 36663 490 36735 496
rect 9063 486 41844 490
rect 9063 434 9097 486
rect 9149 434 22885 486
rect 22937 434 36673 486
rect 36725 434 41844 486
rect 9063 430 41844 434
rect 9087 424 9159 430
rect 22875 424 22947 430
rect 36663 424 36735 430
rect 13683 310 13755 316
rect 18279 310 18351 316
rect 41259 310 41331 316
rect 13659 306 41844 310
rect 13659 254 13693 306
rect 13745 254 18289 306
rect 18341 254 41269 306
rect 41321 254 41844 306
rect 13659 250 41844 254
rect 13683 244 13755 250
rect 18279 244 18351 250
rect 41259 244 41331 250
rect 41664 96 41844 110
rect 41628 86 41844 96
rect 41628 34 41638 86
rect 41690 34 41844 86
rect 41628 24 41844 34
rect 41664 10 41844 24
use bg_pfet_w8_l20  M1_2
timestamp 1700000000
transform 1 0 11670 0 1 1856
box -2094 -898 2094 864
use bg_pfet_w8_l20  M1_3
timestamp 1700000000
transform 1 0 16266 0 1 1856
box -2094 -898 2094 864
use bg_pfet_w8_l20  M1_8
timestamp 1700000000
transform 1 0 39246 0 1 1856
box -2094 -898 2094 864
use bg_pfet_w8_l20  M1_9
timestamp 1700000000
transform 1 0 2478 0 1 4923
box -2094 -898 2094 864
use bg_pfet_w8_l20  M1_14
timestamp 1700000000
transform 1 0 25458 0 1 4923
box -2094 -898 2094 864
use bg_pfet_w8_l20  M1_15
timestamp 1700000000
transform 1 0 30054 0 1 4923
box -2094 -898 2094 864
use bg_pfet_w8_l20  M2_1
timestamp 1700000000
transform 1 0 7074 0 1 1856
box -2094 -898 2094 864
use bg_pfet_w8_l20  M2_4
timestamp 1700000000
transform 1 0 20862 0 1 1856
box -2094 -898 2094 864
use bg_pfet_w8_l20  M2_7
timestamp 1700000000
transform 1 0 34650 0 1 1856
box -2094 -898 2094 864
use bg_pfet_w8_l20  M2_10
timestamp 1700000000
transform 1 0 7074 0 1 4923
box -2094 -898 2094 864
use bg_pfet_w8_l20  M2_13
timestamp 1700000000
transform 1 0 20862 0 1 4923
box -2094 -898 2094 864
use bg_pfet_w8_l20  M2_16
timestamp 1700000000
transform 1 0 34650 0 1 4923
box -2094 -898 2094 864
use bg_pfet_w8_l20  M3_0
timestamp 1700000000
transform 1 0 2478 0 1 1856
box -2094 -898 2094 864
use bg_pfet_w8_l20  M3_5
timestamp 1700000000
transform 1 0 25458 0 1 1856
box -2094 -898 2094 864
use bg_pfet_w8_l20  M3_6
timestamp 1700000000
transform 1 0 30054 0 1 1856
box -2094 -898 2094 864
use bg_pfet_w8_l20  M3_11
timestamp 1700000000
transform 1 0 11670 0 1 4923
box -2094 -898 2094 864
use bg_pfet_w8_l20  M3_12
timestamp 1700000000
transform 1 0 16266 0 1 4923
box -2094 -898 2094 864
use bg_pfet_w8_l20  M3_17
timestamp 1700000000
transform 1 0 39246 0 1 4923
box -2094 -898 2094 864
<< properties >>
string blocktype mosp
string devices M3_0 M2_1 M1_2 M1_3 M2_4 M3_5 M3_6 M2_7 M1_8 M1_9 M2_10 M3_11 M3_12 M2_13 M1_14 M1_15 M2_16 M3_17
string ring 0 0 41724 6254 120 n mv
string ringnet VDD
<< end >>
