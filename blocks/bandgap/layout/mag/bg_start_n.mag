magic
tech sky130A
magscale 1 2
timestamp 1700000000
<< checkpaint >>
rect -840 2568 2196 6368
rect -840 -266 2992 2568
<< mvpsubdiff >>
rect 0 5715 2152 5758
rect 0 5681 40 5715
rect 2112 5681 2152 5715
rect 0 5638 2152 5681
rect 0 5538 120 5638
rect 0 220 43 5538
rect 77 220 120 5538
rect 0 120 120 220
rect 1116 5538 1236 5638
rect 1116 220 1159 5538
rect 1193 220 1236 5538
rect 1116 120 1236 220
rect 2032 5538 2152 5638
rect 2032 220 2075 5538
rect 2109 220 2152 5538
rect 2032 120 2152 220
rect 0 77 2152 120
rect 0 43 40 77
rect 2112 43 2152 77
rect 0 0 2152 43
<< mvpsubdiffcont >>
rect 40 5681 2112 5715
rect 43 220 77 5538
rect 1159 220 1193 5538
rect 2075 220 2109 5538
rect 40 43 2112 77
<< locali >>
rect 0 5715 2152 5758
rect 0 5681 40 5715
rect 2112 5681 2152 5715
rect 0 5638 2152 5681
rect 0 5538 120 5638
rect 0 220 43 5538
rect 77 220 120 5538
rect 0 120 120 220
rect 1116 5538 1236 5638
rect 1116 220 1159 5538
rect 1193 220 1236 5538
rect 1116 120 1236 220
rect 2032 5538 2152 5638
rect 2032 220 2075 5538
rect 2109 220 2152 5538
rect 2032 120 2152 220
rect 0 77 2152 120
rect 0 43 40 77
rect 2112 43 2152 77
rect 0 0 2152 43
<< viali >>
rect 2075 5681 2109 5715
rect 2075 43 2109 77
<< metal1 >>
rect 2056 5724 2128 5734
rect 2056 5672 2066 5724
rect 2118 5672 2128 5724
rect 2056 5662 2128 5672
rect 1538 5504 1610 5514
rect 1538 5452 1548 5504
rect 1600 5452 1610 5504
rect 1538 5442 1610 5452
rect 642 5324 714 5334
rect 642 5272 652 5324
rect 704 5272 714 5324
rect 642 5262 714 5272
rect 648 5058 708 5262
rect 1544 1258 1604 5442
rect 399 856 459 1080
rect 393 846 465 856
rect 393 794 403 846
rect 455 794 465 846
rect 393 784 465 794
rect 897 676 957 1080
rect 891 666 963 676
rect 891 614 901 666
rect 953 614 963 666
rect 891 604 963 614
rect 1395 496 1455 1080
rect 1389 486 1461 496
rect 1389 434 1399 486
rect 1451 434 1461 486
rect 1389 424 1461 434
rect 1693 316 1753 1080
rect 1687 306 1759 316
rect 1687 254 1697 306
rect 1749 254 1759 306
rect 1687 244 1759 254
rect 2056 86 2128 96
rect 2056 34 2066 86
rect 2118 34 2128 86
rect 2056 24 2128 34
<< via1 >>
rect 2066 5715 2118 5724
rect 2066 5681 2075 5715
rect 2075 5681 2109 5715
rect 2109 5681 2118 5715
rect 2066 5672 2118 5681
rect 1548 5452 1600 5504
rect 652 5272 704 5324
rect 403 794 455 846
rect 901 614 953 666
rect 1399 434 1451 486
rect 1697 254 1749 306
rect 2066 77 2118 86
rect 2066 43 2075 77
rect 2075 43 2109 77
rect 2109 43 2118 77
rect 2066 34 2118 43
<< metal2 >>
rect 2092 5734 2152 5748
rect 2056 5724 2152 5734
rect 2056 5672 2066 5724
rect 2118 5672 2152 5724
rect 2056 5662 2152 5672
rect 2092 5648 2152 5662
rect 1538 5508 1610 5514
rect 1514 5504 2152 5508
rect 1514 5452 1548 5504
rect 1600 5452 2152 5504
rect 1514 5448 2152 5452
rect 1538 5442 1610 5448
rect 642 5328 714 5334
rect 618 5324 2152 5328
rect 618 5272 652 5324
rect 704 5272 2152 5324
rect 618 5268 2152 5272
rect 642 5262 714 5268
rect 369 846 2152 870
rect 369 794 403 846
rect 455 794 2152 846
rect 369 770 2152 794
rect 891 670 963 676
rect 867 666 2152 670
rect 867 614 901 666
rect 953 614 2152 666
rect 867 610 2152 614
rect 891 604 963 610
rect 1389 490 1461 496
rect 1365 486 2152 490
rect 1365 434 1399 486
rect 1451 434 2152 486
rect 1365 430 2152 434
rect 1389 424 1461 430
rect 1663 306 2152 330
rect 1663 254 1697 306
rect 1749 254 2152 306
rect 1663 230 2152 254
rect 2092 96 2152 110
rect 2056 86 2152 96
rect 2056 34 2066 86
rect 2118 34 2152 86
rect 2056 24 2152 34
rect 2092 10 2152 24
use bg_nfet_w1_l1  MS1_1
timestamp 1700000000
transform 1 0 1574 0 1 1151
box -158 -157 158 157
use bg_nfet_w20_l2  MS3_0
timestamp 1700000000
transform 1 0 678 0 1 3051
box -258 -2057 258 2057
<< properties >>
string blocktype mosn
string devices MS3_0 MS1_1
string ring 0 0 2152 5758 120 p mv
string ringnet VSS
<< end >>
