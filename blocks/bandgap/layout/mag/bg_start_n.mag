magic
tech sky130A
magscale 1 2
timestamp 1797389226
<< checkpaint >>
rect -840 2568 2196 6368
rect -840 -266 2992 2568
<< mvpsubdiff >>
rect 0 5718 2152 5758
rect 0 5715 43 5718
rect 77 5715 2075 5718
rect 2109 5715 2152 5718
rect 0 5681 40 5715
rect 2112 5681 2152 5715
rect 0 77 43 5681
rect 77 5658 2075 5681
rect 77 5638 1159 5658
rect 77 120 120 5638
rect 1116 120 1159 5638
rect 77 100 1159 120
rect 1193 5638 2075 5658
rect 1193 120 1236 5638
rect 2032 120 2075 5638
rect 1193 100 2075 120
rect 77 77 2075 100
rect 2109 77 2152 5681
rect 0 43 40 77
rect 2112 43 2152 77
rect 0 40 43 43
rect 77 40 2075 43
rect 2109 40 2152 43
rect 0 0 2152 40
<< mvpsubdiffcont >>
rect 43 5715 77 5718
rect 2075 5715 2109 5718
rect 40 5681 2112 5715
rect 43 77 77 5681
rect 1159 100 1193 5658
rect 2075 77 2109 5681
rect 40 43 2112 77
rect 43 40 77 43
rect 2075 40 2109 43
<< locali >>
rect 0 5728 2152 5758
rect 0 5718 2062 5728
rect 0 5715 43 5718
rect 77 5715 2062 5718
rect 0 5681 40 5715
rect 0 77 43 5681
rect 77 5668 2062 5681
rect 2122 5668 2152 5728
rect 77 5658 2075 5668
rect 77 5638 1159 5658
rect 77 120 120 5638
rect 1116 120 1159 5638
rect 77 100 1159 120
rect 1193 5638 2075 5658
rect 1193 120 1236 5638
rect 2032 120 2075 5638
rect 1193 100 2075 120
rect 77 90 2075 100
rect 2109 90 2152 5668
rect 77 77 2062 90
rect 0 43 40 77
rect 0 40 43 43
rect 77 40 2062 43
rect 0 30 2062 40
rect 2122 30 2152 90
rect 0 0 2152 30
<< viali >>
rect 2062 5718 2122 5728
rect 2062 5715 2075 5718
rect 2075 5715 2109 5718
rect 2109 5715 2122 5718
rect 2062 5681 2112 5715
rect 2112 5681 2122 5715
rect 2062 5668 2075 5681
rect 2075 5668 2109 5681
rect 2109 5668 2122 5681
rect 2062 77 2075 90
rect 2075 77 2109 90
rect 2109 77 2122 90
rect 2062 43 2112 77
rect 2112 43 2122 77
rect 2062 40 2075 43
rect 2075 40 2109 43
rect 2109 40 2122 43
rect 2062 30 2122 40
<< metal1 >>
rect 648 5058 708 5266
rect 1544 1258 1604 5446
rect 399 852 459 1080
rect 897 672 957 1080
rect 1395 492 1455 1080
rect 1693 312 1753 1080
<< via1 >>
rect 2060 5728 2124 5730
rect 2060 5668 2062 5728
rect 2062 5668 2122 5728
rect 2122 5668 2124 5728
rect 2060 5666 2124 5668
rect 1542 5446 1606 5510
rect 646 5266 710 5330
rect 397 788 461 852
rect 895 608 959 672
rect 1393 428 1457 492
rect 1691 248 1755 312
rect 2060 90 2124 92
rect 2060 30 2062 90
rect 2062 30 2122 90
rect 2122 30 2124 90
rect 2060 28 2124 30
<< metal2 >>
rect 2092 5730 2152 5748
rect 2124 5666 2152 5730
rect 2092 5648 2152 5666
rect 1514 5448 1542 5508
rect 1606 5448 2152 5508
rect 618 5268 646 5328
rect 710 5268 2152 5328
rect 369 852 2152 870
rect 369 788 397 852
rect 461 788 2152 852
rect 369 770 2152 788
rect 867 610 895 670
rect 959 610 2152 670
rect 1365 430 1393 490
rect 1457 430 2152 490
rect 1663 312 2152 330
rect 1663 248 1691 312
rect 1755 248 2152 312
rect 1663 230 2152 248
rect 2092 92 2152 110
rect 2124 28 2152 92
rect 2092 10 2152 28
use bg_nfet_w1_l1  MS1_1
timestamp 1797389226
transform 1 0 1574 0 1 1151
box -158 -157 158 157
use bg_nfet_w20_l2  MS3_0
timestamp 1797389226
transform 1 0 678 0 1 3051
box -258 -2057 258 2057
<< properties >>
string blocktype mosn
string devices MS3_0 MS1_1
string ring 0 0 2152 5758 120 p mv
<< end >>
