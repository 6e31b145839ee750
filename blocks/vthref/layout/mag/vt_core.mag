magic
tech sky130A
magscale 1 2
timestamp 1700000000
<< checkpaint >>
rect -840 7188 5776 10728
rect 10324 7188 16940 10728
rect -840 3634 16940 7188
rect -840 94 5776 3634
rect 10324 94 16940 3634
<< mvpsubdiff >>
rect 0 10075 16100 10118
rect 0 10041 40 10075
rect 16060 10041 16100 10075
rect 0 9998 16100 10041
rect 0 9898 120 9998
rect 0 220 43 9898
rect 77 220 120 9898
rect 0 120 120 220
rect 896 9898 1016 9998
rect 896 220 939 9898
rect 973 220 1016 9898
rect 896 120 1016 220
rect 1592 9898 1712 9998
rect 1592 220 1635 9898
rect 1669 220 1712 9898
rect 1592 120 1712 220
rect 2368 9898 2488 9998
rect 2368 220 2411 9898
rect 2445 220 2488 9898
rect 2368 120 2488 220
rect 3144 9898 3264 9998
rect 3144 220 3187 9898
rect 3221 220 3264 9898
rect 3144 120 3264 220
rect 3920 9898 4040 9998
rect 3920 220 3963 9898
rect 3997 220 4040 9898
rect 3920 120 4040 220
rect 4696 9898 4816 9998
rect 4696 220 4739 9898
rect 4773 220 4816 9898
rect 4696 120 4816 220
rect 6892 9898 7012 9998
rect 6892 220 6935 9898
rect 6969 220 7012 9898
rect 6892 120 7012 220
rect 9088 9898 9208 9998
rect 9088 220 9131 9898
rect 9165 220 9208 9898
rect 9088 120 9208 220
rect 11284 9898 11404 9998
rect 11284 220 11327 9898
rect 11361 220 11404 9898
rect 11284 120 11404 220
rect 12060 9898 12180 9998
rect 12060 220 12103 9898
rect 12137 220 12180 9898
rect 12060 120 12180 220
rect 12836 9898 12956 9998
rect 12836 220 12879 9898
rect 12913 220 12956 9898
rect 12836 120 12956 220
rect 13612 9898 13732 9998
rect 13612 220 13655 9898
rect 13689 220 13732 9898
rect 13612 120 13732 220
rect 14388 9898 14508 9998
rect 14388 220 14431 9898
rect 14465 220 14508 9898
rect 14388 120 14508 220
rect 15084 9898 15204 9998
rect 15084 220 15127 9898
rect 15161 220 15204 9898
rect 15084 120 15204 220
rect 15980 9898 16100 9998
rect 15980 220 16023 9898
rect 16057 220 16100 9898
rect 15980 120 16100 220
rect 0 77 16100 120
rect 0 43 40 77
rect 16060 43 16100 77
rect 0 0 16100 43
<< mvpsubdiffcont >>
rect 40 10041 16060 10075
rect 43 220 77 9898
rect 939 220 973 9898
rect 1635 220 1669 9898
rect 2411 220 2445 9898
rect 3187 220 3221 9898
rect 3963 220 3997 9898
rect 4739 220 4773 9898
rect 6935 220 6969 9898
rect 9131 220 9165 9898
rect 11327 220 11361 9898
rect 12103 220 12137 9898
rect 12879 220 12913 9898
rect 13655 220 13689 9898
rect 14431 220 14465 9898
rect 15127 220 15161 9898
rect 16023 220 16057 9898
rect 40 43 16060 77
<< locali >>
rect 0 10075 16100 10118
rect 0 10041 40 10075
rect 16060 10041 16100 10075
rect 0 9998 16100 10041
rect 0 9898 120 9998
rect 0 220 43 9898
rect 77 220 120 9898
rect 0 120 120 220
rect 896 9898 1016 9998
rect 896 220 939 9898
rect 973 220 1016 9898
rect 896 120 1016 220
rect 1592 9898 1712 9998
rect 1592 220 1635 9898
rect 1669 220 1712 9898
rect 1592 120 1712 220
rect 2368 9898 2488 9998
rect 2368 220 2411 9898
rect 2445 220 2488 9898
rect 2368 120 2488 220
rect 3144 9898 3264 9998
rect 3144 220 3187 9898
rect 3221 220 3264 9898
rect 3144 120 3264 220
rect 3920 9898 4040 9998
rect 3920 220 3963 9898
rect 3997 220 4040 9898
rect 3920 120 4040 220
rect 4696 9898 4816 9998
rect 4696 220 4739 9898
rect 4773 220 4816 9898
rect 4696 120 4816 220
rect 6892 9898 7012 9998
rect 6892 220 6935 9898
rect 6969 220 7012 9898
rect 6892 120 7012 220
rect 9088 9898 9208 9998
rect 9088 220 9131 9898
rect 9165 220 9208 9898
rect 9088 120 9208 220
rect 11284 9898 11404 9998
rect 11284 220 11327 9898
rect 11361 220 11404 9898
rect 11284 120 11404 220
rect 12060 9898 12180 9998
rect 12060 220 12103 9898
rect 12137 220 12180 9898
rect 12060 120 12180 220
rect 12836 9898 12956 9998
rect 12836 220 12879 9898
rect 12913 220 12956 9898
rect 12836 120 12956 220
rect 13612 9898 13732 9998
rect 13612 220 13655 9898
rect 13689 220 13732 9898
rect 13612 120 13732 220
rect 14388 9898 14508 9998
rect 14388 220 14431 9898
rect 14465 220 14508 9898
rect 14388 120 14508 220
rect 15084 9898 15204 9998
rect 15084 220 15127 9898
rect 15161 220 15204 9898
rect 15084 120 15204 220
rect 15980 9898 16100 9998
rect 15980 220 16023 9898
rect 16057 220 16100 9898
rect 15980 120 16100 220
rect 0 77 16100 120
rect 0 43 40 77
rect 16060 43 16100 77
rect 0 0 16100 43
<< viali >>
rect 43 10041 77 10075
rect 43 43 77 77
<< metal1 >>
rect 24 10084 96 10094
rect 24 10032 34 10084
rect 86 10032 96 10084
rect 24 10022 96 10032
rect 1268 9864 1340 9874
rect 1268 9812 1278 9864
rect 1330 9812 1340 9864
rect 1268 9802 1340 9812
rect 2004 9864 2076 9874
rect 2004 9812 2014 9864
rect 2066 9812 2076 9864
rect 2004 9802 2076 9812
rect 2780 9864 2852 9874
rect 2780 9812 2790 9864
rect 2842 9812 2852 9864
rect 2780 9802 2852 9812
rect 3556 9864 3628 9874
rect 3556 9812 3566 9864
rect 3618 9812 3628 9864
rect 3556 9802 3628 9812
rect 4332 9864 4404 9874
rect 4332 9812 4342 9864
rect 4394 9812 4404 9864
rect 4332 9802 4404 9812
rect 8014 9864 8086 9874
rect 8014 9812 8024 9864
rect 8076 9812 8086 9864
rect 8014 9802 8086 9812
rect 11696 9864 11768 9874
rect 11696 9812 11706 9864
rect 11758 9812 11768 9864
rect 11696 9802 11768 9812
rect 12472 9864 12544 9874
rect 12472 9812 12482 9864
rect 12534 9812 12544 9864
rect 12472 9802 12544 9812
rect 13248 9864 13320 9874
rect 13248 9812 13258 9864
rect 13310 9812 13320 9864
rect 13248 9802 13320 9812
rect 14024 9864 14096 9874
rect 14024 9812 14034 9864
rect 14086 9812 14096 9864
rect 14024 9802 14096 9812
rect 14760 9864 14832 9874
rect 14760 9812 14770 9864
rect 14822 9812 14832 9864
rect 14760 9802 14832 9812
rect 532 9684 604 9694
rect 532 9632 542 9684
rect 594 9632 604 9684
rect 532 9622 604 9632
rect 538 9418 598 9622
rect 1274 9418 1334 9802
rect 2010 9418 2070 9802
rect 2786 9418 2846 9802
rect 3562 9418 3622 9802
rect 4338 9418 4398 9802
rect 5818 9684 5890 9694
rect 5818 9632 5828 9684
rect 5880 9632 5890 9684
rect 5818 9622 5890 9632
rect 5824 5878 5884 9622
rect 8020 5878 8080 9802
rect 10210 9684 10282 9694
rect 10210 9632 10220 9684
rect 10272 9632 10282 9684
rect 10210 9622 10282 9632
rect 10216 5878 10276 9622
rect 11702 9418 11762 9802
rect 12478 9418 12538 9802
rect 13254 9418 13314 9802
rect 14030 9418 14090 9802
rect 14766 9418 14826 9802
rect 15496 9684 15568 9694
rect 15496 9632 15506 9684
rect 15558 9632 15568 9684
rect 15496 9622 15568 9632
rect 15502 9418 15562 9622
rect 399 1216 459 1440
rect 677 1216 737 1440
rect 393 1206 465 1216
rect 393 1154 403 1206
rect 455 1154 465 1206
rect 393 1144 465 1154
rect 671 1206 743 1216
rect 671 1154 681 1206
rect 733 1154 743 1206
rect 671 1144 743 1154
rect 1175 496 1235 1440
rect 1373 1036 1433 1440
rect 1367 1026 1439 1036
rect 1367 974 1377 1026
rect 1429 974 1439 1026
rect 1367 964 1439 974
rect 1871 856 1931 1440
rect 1865 846 1937 856
rect 1865 794 1875 846
rect 1927 794 1937 846
rect 1865 784 1937 794
rect 1169 486 1241 496
rect 1169 434 1179 486
rect 1231 434 1241 486
rect 1169 424 1241 434
rect 2149 316 2209 1440
rect 2647 316 2707 1440
rect 2925 856 2985 1440
rect 3423 856 3483 1440
rect 2919 846 2991 856
rect 2919 794 2929 846
rect 2981 794 2991 846
rect 2919 784 2991 794
rect 3417 846 3489 856
rect 3417 794 3427 846
rect 3479 794 3489 846
rect 3417 784 3489 794
rect 3701 316 3761 1440
rect 4199 316 4259 1440
rect 4477 856 4537 1440
rect 4975 1216 5035 4980
rect 6673 1216 6733 4980
rect 7171 1216 7231 4980
rect 4969 1206 5041 1216
rect 4969 1154 4979 1206
rect 5031 1154 5041 1206
rect 4969 1144 5041 1154
rect 6667 1206 6739 1216
rect 6667 1154 6677 1206
rect 6729 1154 6739 1206
rect 6667 1144 6739 1154
rect 7165 1206 7237 1216
rect 7165 1154 7175 1206
rect 7227 1154 7237 1206
rect 7165 1144 7237 1154
rect 4471 846 4543 856
rect 4471 794 4481 846
rect 4533 794 4543 846
rect 4471 784 4543 794
rect 8869 676 8929 4980
rect 9367 1216 9427 4980
rect 11065 1216 11125 4980
rect 9361 1206 9433 1216
rect 9361 1154 9371 1206
rect 9423 1154 9433 1206
rect 9361 1144 9433 1154
rect 11059 1206 11131 1216
rect 11059 1154 11069 1206
rect 11121 1154 11131 1206
rect 11059 1144 11131 1154
rect 11563 856 11623 1440
rect 11557 846 11629 856
rect 11557 794 11567 846
rect 11619 794 11629 846
rect 11557 784 11629 794
rect 11841 676 11901 1440
rect 12339 676 12399 1440
rect 12617 856 12677 1440
rect 13115 856 13175 1440
rect 12611 846 12683 856
rect 12611 794 12621 846
rect 12673 794 12683 846
rect 12611 784 12683 794
rect 13109 846 13181 856
rect 13109 794 13119 846
rect 13171 794 13181 846
rect 13109 784 13181 794
rect 13393 676 13453 1440
rect 13891 676 13951 1440
rect 8863 666 8935 676
rect 8863 614 8873 666
rect 8925 614 8935 666
rect 8863 604 8935 614
rect 11835 666 11907 676
rect 11835 614 11845 666
rect 11897 614 11907 666
rect 11835 604 11907 614
rect 12333 666 12405 676
rect 12333 614 12343 666
rect 12395 614 12405 666
rect 12333 604 12405 614
rect 13387 666 13459 676
rect 13387 614 13397 666
rect 13449 614 13459 666
rect 13387 604 13459 614
rect 13885 666 13957 676
rect 13885 614 13895 666
rect 13947 614 13957 666
rect 13885 604 13957 614
rect 14169 496 14229 1440
rect 14667 496 14727 1440
rect 14865 1036 14925 1440
rect 15363 1216 15423 1440
rect 15641 1216 15701 1440
rect 15357 1206 15429 1216
rect 15357 1154 15367 1206
rect 15419 1154 15429 1206
rect 15357 1144 15429 1154
rect 15635 1206 15707 1216
rect 15635 1154 15645 1206
rect 15697 1154 15707 1206
rect 15635 1144 15707 1154
rect 14859 1026 14931 1036
rect 14859 974 14869 1026
rect 14921 974 14931 1026
rect 14859 964 14931 974
rect 14163 486 14235 496
rect 14163 434 14173 486
rect 14225 434 14235 486
rect 14163 424 14235 434
rect 14661 486 14733 496
rect 14661 434 14671 486
rect 14723 434 14733 486
rect 14661 424 14733 434
rect 2143 306 2215 316
rect 2143 254 2153 306
rect 2205 254 2215 306
rect 2143 244 2215 254
rect 2641 306 2713 316
rect 2641 254 2651 306
rect 2703 254 2713 306
rect 2641 244 2713 254
rect 3695 306 3767 316
rect 3695 254 3705 306
rect 3757 254 3767 306
rect 3695 244 3767 254
rect 4193 306 4265 316
rect 4193 254 4203 306
rect 4255 254 4265 306
rect 4193 244 4265 254
rect 24 86 96 96
rect 24 34 34 86
rect 86 34 96 86
rect 24 24 96 34
<< via1 >>
rect 34 10075 86 10084
rect 34 10041 43 10075
rect 43 10041 77 10075
rect 77 10041 86 10075
rect 34 10032 86 10041
rect 1278 9812 1330 9864
rect 2014 9812 2066 9864
rect 2790 9812 2842 9864
rect 3566 9812 3618 9864
rect 4342 9812 4394 9864
rect 8024 9812 8076 9864
rect 11706 9812 11758 9864
rect 12482 9812 12534 9864
rect 13258 9812 13310 9864
rect 14034 9812 14086 9864
rect 14770 9812 14822 9864
rect 542 9632 594 9684
rect 5828 9632 5880 9684
rect 10220 9632 10272 9684
rect 15506 9632 15558 9684
rect 403 1154 455 1206
rect 681 1154 733 1206
rect 1377 974 1429 1026
rect 1875 794 1927 846
rect 1179 434 1231 486
rect 2929 794 2981 846
rect 3427 794 3479 846
rect 4979 1154 5031 1206
rect 6677 1154 6729 1206
rect 7175 1154 7227 1206
rect 4481 794 4533 846
rect 9371 1154 9423 1206
rect 11069 1154 11121 1206
rect 11567 794 11619 846
rect 12621 794 12673 846
rect 13119 794 13171 846
rect 8873 614 8925 666
rect 11845 614 11897 666
rect 12343 614 12395 666
rect 13397 614 13449 666
rect 13895 614 13947 666
rect 15367 1154 15419 1206
rect 15645 1154 15697 1206
rect 14869 974 14921 1026
rect 14173 434 14225 486
rect 14671 434 14723 486
rect 2153 254 2205 306
rect 2651 254 2703 306
rect 3705 254 3757 306
rect 4203 254 4255 306
rect 34 77 86 86
rect 34 43 43 77
rect 43 43 77 77
rect 77 43 86 77
rect 34 34 86 43
<< metal2 >>
rect 0 10094 60 10108
rect 0 10084 96 10094
rect 0 10032 34 10084
rect 86 10032 96 10084
rect 0 10022 96 10032
rect 0 10008 60 10022
rect 1268 9868 1340 9874
rect 2004 9868 2076 9874
rect 2780 9868 2852 9874
rect 3556 9868 3628 9874
rect 4332 9868 4404 9874
rect 8014 9868 8086 9874
rect 11696 9868 11768 9874
rect 12472 9868 12544 9874
rect 13248 9868 13320 9874
rect 14024 9868 14096 9874
rect 14760 9868 14832 9874
rect 0 9864 14856 9868
rect 0 9812 1278 9864
rect 1330 9812 2014 9864
rect 2066 9812 2790 9864
rect 2842 9812 3566 9864
rect 3618 9812 4342 9864
rect 4394 9812 8024 9864
rect 8076 9812 11706 9864
rect 11758 9812 12482 9864
rect 12534 9812 13258 9864
rect 13310 9812 14034 9864
rect 14086 9812 14770 9864
rect 14822 9812 14856 9864
rect 0 9808 14856 9812
rect 1268 9802 1340 9808
rect 2004 9802 2076 9808
rect 2780 9802 2852 9808
rect 3556 9802 3628 9808
rect 4332 9802 4404 9808
rect 8014 9802 8086 9808
rect 11696 9802 11768 9808
rect 12472 9802 12544 9808
rect 13248 9802 13320 9808
rect 14024 9802 14096 9808
rect 14760 9802 14832 9808
rect 0 9684 15592 9708
rect 0 9632 542 9684
rect 594 9632 5828 9684
rect 5880 9632 10220 9684
rect 10272 9632 15506 9684
rect 15558 9632 15592 9684
rect 0 9608 15592 9632
rect 0 1206 15731 1230
rect 0 1154 403 1206
rect 455 1154 681 1206
rect 733 1154 4979 1206
rect 5031 1154 6677 1206
rect 6729 1154 7175 1206
rect 7227 1154 9371 1206
rect 9423 1154 11069 1206
rect 11121 1154 15367 1206
rect 15419 1154 15645 1206
rect 15697 1154 15731 1206
rect 0 1130 15731 1154
rect 1367 1030 1439 1036
rect 14859 1030 14931 1036
rect 0 1026 14955 1030
rect 0 974 1377 1026
rect 1429 974 14869 1026
rect 14921 974 14955 1026
rect 0 970 14955 974
rect 1367 964 1439 970
rect 14859 964 14931 970
rect 1865 850 1937 856
rect 2919 850 2991 856
rect 3417 850 3489 856
rect 4471 850 4543 856
rect 11557 850 11629 856
rect 12611 850 12683 856
rect 13109 850 13181 856
rect 0 846 1961 850
rect 0 794 1875 846
rect 1927 794 1961 846
rect 0 790 1961 794
rect 2895 846 3513 850
rect 2895 794 2929 846
rect 2981 794 3427 846
rect 3479 794 3513 846
rect 2895 790 3513 794
rect 4447 846 11653 850
rect 4447 794 4481 846
rect 4533 794 11567 846
rect 11619 794 11653 846
rect 4447 790 11653 794
rect 12587 846 13205 850
rect 12587 794 12621 846
rect 12673 794 13119 846
rect 13171 794 13205 846
rect 12587 790 13205 794
rect 1865 784 1937 790
rect 2919 784 2991 790
rect 3417 784 3489 790
rect 4471 784 4543 790
rect 11557 784 11629 790
rect 12611 784 12683 790
rect 13109 784 13181 790
rect 8863 670 8935 676
rect 11835 670 11907 676
rect 12333 670 12405 676
rect 13387 670 13459 676
rect 13885 670 13957 676
rect 0 666 8959 670
rect 0 614 8873 666
rect 8925 614 8959 666
rect 0 610 8959 614
rect 11811 666 12429 670
rect 11811 614 11845 666
rect 11897 614 12343 666
rect 12395 614 12429 666
rect 11811 610 12429 614
rect 13363 666 13981 670
rect 13363 614 13397 666
rect 13449 614 13895 666
rect 13947 614 13981 666
rect 13363 610 13981 614
rect 8863 604 8935 610
rect 11835 604 11907 610
rect 12333 604 12405 610
rect 13387 604 13459 610
rect 13885 604 13957 610
rect 1169 490 1241 496
rect 14163 490 14235 496
rect 14661 490 14733 496
rect 1145 486 14757 490
rect 1145 434 1179 486
rect 1231 434 14173 486
rect 14225 434 14671 486
rect 14723 434 14757 486
rect 1145 430 14757 434
rect 1169 424 1241 430
rect 14163 424 14235 430
rect 14661 424 14733 430
rect 2143 310 2215 316
rect 2641 310 2713 316
rect 3695 310 3767 316
rect 4193 310 4265 316
rect 2119 306 2737 310
rect 2119 254 2153 306
rect 2205 254 2651 306
rect 2703 254 2737 306
rect 2119 250 2737 254
rect 3671 306 4289 310
rect 3671 254 3705 306
rect 3757 254 4203 306
rect 4255 254 4289 306
rect 3671 250 4289 254
rect 2143 244 2215 250
rect 2641 244 2713 250
rect 3695 244 3767 250
rect 4193 244 4265 250
rect 0 96 60 110
rect 0 86 96 96
rect 0 34 34 86
rect 86 34 96 86
rect 0 24 96 34
rect 0 10 60 24
use vt_nfet_w4p6_l8  M1_7
timestamp 1700000000
transform 1 0 8050 0 1 5411
box -858 -517 858 517
use vt_nfet_w4p6_l8  M1D0_6
timestamp 1700000000
transform 1 0 5854 0 1 5411
box -858 -517 858 517
use vt_nfet_w4p6_l8  M1D1_8
timestamp 1700000000
transform 1 0 10246 0 1 5411
box -858 -517 858 517
use vt_nvt_w40_l0p9  M2_0_2
timestamp 1700000000
transform 1 0 2040 0 1 5411
box -148 -4057 148 4057
use vt_nvt_w40_l0p9  M2_1_3
timestamp 1700000000
transform 1 0 2816 0 1 5411
box -148 -4057 148 4057
use vt_nvt_w40_l0p9  M2_2_4
timestamp 1700000000
transform 1 0 3592 0 1 5411
box -148 -4057 148 4057
use vt_nvt_w40_l0p9  M2_3_5
timestamp 1700000000
transform 1 0 4368 0 1 5411
box -148 -4057 148 4057
use vt_nvt_w40_l0p9  M2_4_9
timestamp 1700000000
transform 1 0 11732 0 1 5411
box -148 -4057 148 4057
use vt_nvt_w40_l0p9  M2_5_10
timestamp 1700000000
transform 1 0 12508 0 1 5411
box -148 -4057 148 4057
use vt_nvt_w40_l0p9  M2_6_11
timestamp 1700000000
transform 1 0 13284 0 1 5411
box -148 -4057 148 4057
use vt_nvt_w40_l0p9  M2_7_12
timestamp 1700000000
transform 1 0 14060 0 1 5411
box -148 -4057 148 4057
use vt_nvt_w40_l0p9  MND0_0
timestamp 1700000000
transform 1 0 568 0 1 5411
box -148 -4057 148 4057
use vt_nvt_w40_l0p9  MND1_14
timestamp 1700000000
transform 1 0 15532 0 1 5411
box -148 -4057 148 4057
use vt_nvt_w40_l0p5  MT_1
timestamp 1700000000
transform 1 0 1304 0 1 5411
box -108 -4057 108 4057
use vt_nvt_w40_l0p5  MT_13
timestamp 1700000000
transform 1 0 14796 0 1 5411
box -108 -4057 108 4057
<< properties >>
string blocktype mosn
string devices MND0_0 MT_1 M2_0_2 M2_1_3 M2_2_4 M2_3_5 M1D0_6 M1_7 M1D1_8 M2_4_9 M2_5_10 M2_6_11 M2_7_12 MT_13 MND1_14
string ring 0 0 16100 10118 120 p mv
string rows {MND0_0 MT_1 M2_0_2 M2_1_3 M2_2_4 M2_3_5 M1D0_6 M1_7 M1D1_8 M2_4_9 M2_5_10 M2_6_11 M2_7_12 MT_13 MND1_14}
<< end >>
