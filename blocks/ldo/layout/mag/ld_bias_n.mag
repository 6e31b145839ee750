magic
tech sky130A
magscale 1 2
timestamp 1700000000
<< checkpaint >>
rect 556 3668 5388 4068
rect -840 3468 5388 3668
rect -840 634 8376 3468
<< mvpsubdiff >>
rect 0 3955 7536 3998
rect 0 3921 40 3955
rect 7496 3921 7536 3955
rect 0 3878 7536 3921
rect 0 3778 120 3878
rect 0 220 43 3778
rect 77 220 120 3778
rect 0 120 120 220
rect 1516 3778 1636 3878
rect 1516 220 1559 3778
rect 1593 220 1636 3778
rect 1516 120 1636 220
rect 2912 3778 3032 3878
rect 2912 220 2955 3778
rect 2989 220 3032 3778
rect 2912 120 3032 220
rect 4308 3778 4428 3878
rect 4308 220 4351 3778
rect 4385 220 4428 3778
rect 4308 120 4428 220
rect 5704 3778 5824 3878
rect 5704 220 5747 3778
rect 5781 220 5824 3778
rect 5704 120 5824 220
rect 6500 3778 6620 3878
rect 6500 220 6543 3778
rect 6577 220 6620 3778
rect 6500 120 6620 220
rect 7416 3778 7536 3878
rect 7416 220 7459 3778
rect 7493 220 7536 3778
rect 7416 120 7536 220
rect 0 77 7536 120
rect 0 43 40 77
rect 7496 43 7536 77
rect 0 0 7536 43
<< mvpsubdiffcont >>
rect 40 3921 7496 3955
rect 43 220 77 3778
rect 1559 220 1593 3778
rect 2955 220 2989 3778
rect 4351 220 4385 3778
rect 5747 220 5781 3778
rect 6543 220 6577 3778
rect 7459 220 7493 3778
rect 40 43 7496 77
<< locali >>
rect 0 3955 7536 3998
rect 0 3921 40 3955
rect 7496 3921 7536 3955
rect 0 3878 7536 3921
rect 0 3778 120 3878
rect 0 220 43 3778
rect 77 220 120 3778
rect 0 120 120 220
rect 1516 3778 1636 3878
rect 1516 220 1559 3778
rect 1593 220 1636 3778
rect 1516 120 1636 220
rect 2912 3778 3032 3878
rect 2912 220 2955 3778
rect 2989 220 3032 3778
rect 2912 120 3032 220
rect 4308 3778 4428 3878
rect 4308 220 4351 3778
rect 4385 220 4428 3778
rect 4308 120 4428 220
rect 5704 3778 5824 3878
rect 5704 220 5747 3778
rect 5781 220 5824 3778
rect 5704 120 5824 220
rect 6500 3778 6620 3878
rect 6500 220 6543 3778
rect 6577 220 6620 3778
rect 6500 120 6620 220
rect 7416 3778 7536 3878
rect 7416 220 7459 3778
rect 7493 220 7536 3778
rect 7416 120 7536 220
rect 0 77 7536 120
rect 0 43 40 77
rect 7496 43 7536 77
rect 0 0 7536 43
<< viali >>
rect 7459 3921 7493 3955
rect 7459 43 7493 77
<< metal1 >>
rect 7440 3964 7512 3974
rect 7440 3912 7450 3964
rect 7502 3912 7512 3964
rect 7440 3902 7512 3912
rect 6922 3744 6994 3754
rect 6922 3692 6932 3744
rect 6984 3692 6994 3744
rect 6922 3682 6994 3692
rect 6126 3564 6198 3574
rect 6126 3512 6136 3564
rect 6188 3512 6198 3564
rect 6126 3502 6198 3512
rect 5030 3384 5102 3394
rect 5030 3332 5040 3384
rect 5092 3332 5102 3384
rect 5030 3322 5102 3332
rect 2238 3204 2310 3214
rect 2238 3152 2248 3204
rect 2300 3152 2310 3204
rect 2238 3142 2310 3152
rect 3634 3204 3706 3214
rect 3634 3152 3644 3204
rect 3696 3152 3706 3204
rect 3634 3142 3706 3152
rect 842 3024 914 3034
rect 842 2972 852 3024
rect 904 2972 914 3024
rect 842 2962 914 2972
rect 848 2358 908 2962
rect 2244 2758 2304 3142
rect 3640 2758 3700 3142
rect 5036 2158 5096 3322
rect 6132 2158 6192 3502
rect 6928 2158 6988 3682
rect 399 1756 459 1980
rect 393 1746 465 1756
rect 393 1694 403 1746
rect 455 1694 465 1746
rect 393 1684 465 1694
rect 1297 1576 1357 1980
rect 1291 1566 1363 1576
rect 1291 1514 1301 1566
rect 1353 1514 1363 1566
rect 1291 1504 1363 1514
rect 1795 1396 1855 1980
rect 1789 1386 1861 1396
rect 1789 1334 1799 1386
rect 1851 1334 1861 1386
rect 1789 1324 1861 1334
rect 2693 1216 2753 1980
rect 3191 1396 3251 1980
rect 3185 1386 3257 1396
rect 3185 1334 3195 1386
rect 3247 1334 3257 1386
rect 3185 1324 3257 1334
rect 2687 1206 2759 1216
rect 2687 1154 2697 1206
rect 2749 1154 2759 1206
rect 2687 1144 2759 1154
rect 4089 1036 4149 1980
rect 4587 1396 4647 1980
rect 4581 1386 4653 1396
rect 4581 1334 4591 1386
rect 4643 1334 4653 1386
rect 4581 1324 4653 1334
rect 4083 1026 4155 1036
rect 4083 974 4093 1026
rect 4145 974 4155 1026
rect 4083 964 4155 974
rect 5485 856 5545 1980
rect 5479 846 5551 856
rect 5479 794 5489 846
rect 5541 794 5551 846
rect 5479 784 5551 794
rect 5983 676 6043 1980
rect 5977 666 6049 676
rect 5977 614 5987 666
rect 6039 614 6049 666
rect 5977 604 6049 614
rect 6281 496 6341 1980
rect 6779 1396 6839 1980
rect 6773 1386 6845 1396
rect 6773 1334 6783 1386
rect 6835 1334 6845 1386
rect 6773 1324 6845 1334
rect 6275 486 6347 496
rect 6275 434 6285 486
rect 6337 434 6347 486
rect 6275 424 6347 434
rect 7077 316 7137 1980
rect 7071 306 7143 316
rect 7071 254 7081 306
rect 7133 254 7143 306
rect 7071 244 7143 254
rect 7440 86 7512 96
rect 7440 34 7450 86
rect 7502 34 7512 86
rect 7440 24 7512 34
<< via1 >>
rect 7450 3955 7502 3964
rect 7450 3921 7459 3955
rect 7459 3921 7493 3955
rect 7493 3921 7502 3955
rect 7450 3912 7502 3921
rect 6932 3692 6984 3744
rect 6136 3512 6188 3564
rect 5040 3332 5092 3384
rect 2248 3152 2300 3204
rect 3644 3152 3696 3204
rect 852 2972 904 3024
rect 403 1694 455 1746
rect 1301 1514 1353 1566
rect 1799 1334 1851 1386
rect 3195 1334 3247 1386
rect 2697 1154 2749 1206
rect 4591 1334 4643 1386
rect 4093 974 4145 1026
rect 5489 794 5541 846
rect 5987 614 6039 666
rect 6783 1334 6835 1386
rect 6285 434 6337 486
rect 7081 254 7133 306
rect 7450 77 7502 86
rect 7450 43 7459 77
rect 7459 43 7493 77
rect 7493 43 7502 77
rect 7450 34 7502 43
<< metal2 >>
rect 7476 3974 7536 3988
rect 7440 3964 7536 3974
rect 7440 3912 7450 3964
rect 7502 3912 7536 3964
rect 7440 3902 7536 3912
rect 7476 3888 7536 3902
rect 6922 3748 6994 3754
rect 6898 3744 7536 3748
rect 6898 3692 6932 3744
rect 6984 3692 7536 3744
rect 6898 3688 7536 3692
rect 6922 3682 6994 3688
rect 6126 3568 6198 3574
rect 6102 3564 7536 3568
rect 6102 3512 6136 3564
rect 6188 3512 7536 3564
rect 6102 3508 7536 3512
rect 6126 3502 6198 3508
rect 5030 3388 5102 3394
rect 5006 3384 7536 3388
rect 5006 3332 5040 3384
rect 5092 3332 7536 3384
rect 5006 3328 7536 3332
rect 5030 3322 5102 3328
rect 2238 3208 2310 3214
rect 3634 3208 3706 3214
rect 2214 3204 7536 3208
rect 2214 3152 2248 3204
rect 2300 3152 3644 3204
rect 3696 3152 7536 3204
rect 2214 3148 7536 3152
rect 2238 3142 2310 3148
rect 3634 3142 3706 3148
rect 842 3028 914 3034
rect 818 3024 7536 3028
rect 818 2972 852 3024
rect 904 2972 7536 3024
rect 818 2968 7536 2972
rect 842 2962 914 2968
rect 393 1750 465 1756
rect 369 1746 7536 1750
rect 369 1694 403 1746
rect 455 1694 7536 1746
rect 369 1690 7536 1694
rect 393 1684 465 1690
rect 1291 1570 1363 1576
rect 1267 1566 7536 1570
rect 1267 1514 1301 1566
rect 1353 1514 7536 1566
rect 1267 1510 7536 1514
rect 1291 1504 1363 1510
rect 1765 1386 7536 1410
rect 1765 1334 1799 1386
rect 1851 1334 3195 1386
rect 3247 1334 4591 1386
rect 4643 1334 6783 1386
rect 6835 1334 7536 1386
rect 1765 1310 7536 1334
rect 2687 1210 2759 1216
rect 2663 1206 7536 1210
rect 2663 1154 2697 1206
rect 2749 1154 7536 1206
rect 2663 1150 7536 1154
rect 2687 1144 2759 1150
rect 4083 1030 4155 1036
rect 4059 1026 7536 1030
rect 4059 974 4093 1026
rect 4145 974 7536 1026
rect 4059 970 7536 974
rect 4083 964 4155 970
rect 5479 850 5551 856
rect 5455 846 7536 850
rect 5455 794 5489 846
rect 5541 794 7536 846
rect 5455 790 7536 794
rect 5479 784 5551 790
rect 5977 670 6049 676
rect 5953 666 7536 670
rect 5953 614 5987 666
rect 6039 614 7536 666
rect 5953 610 7536 614
rect 5977 604 6049 610
rect 6275 490 6347 496
rect 6251 486 7536 490
rect 6251 434 6285 486
rect 6337 434 7536 486
rect 6251 430 7536 434
rect 6275 424 6347 430
rect 7071 310 7143 316
rect 7047 306 7536 310
rect 7047 254 7081 306
rect 7133 254 7536 306
rect 7047 250 7536 254
rect 7071 244 7143 250
rect 7476 96 7536 110
rect 7440 86 7536 96
rect 7440 34 7450 86
rect 7502 34 7536 86
rect 7440 24 7536 34
rect 7476 10 7536 24
use ld_nfet_w2_l4  MB0_0
timestamp 1700000000
transform 1 0 878 0 1 2151
box -458 -257 458 257
use ld_nfet_w4_l4  MB3_1
timestamp 1700000000
transform 1 0 2274 0 1 2351
box -458 -457 458 457
use ld_nfet_w1_l4  MB5_3
timestamp 1700000000
transform 1 0 5066 0 1 2051
box -458 -157 458 157
use ld_nfet_w4_l4  MB6_2
timestamp 1700000000
transform 1 0 3670 0 1 2351
box -458 -457 458 457
use ld_nfet_w1_l1  MSR_4
timestamp 1700000000
transform 1 0 6162 0 1 2051
box -158 -157 158 157
use ld_nfet_w1_l1  MSS_5
timestamp 1700000000
transform 1 0 6958 0 1 2051
box -158 -157 158 157
<< properties >>
string blocktype mosn
string devices MB0_0 MB3_1 MB6_2 MB5_3 MSR_4 MSS_5
string ring 0 0 7536 3998 120 p mv
<< end >>
