magic
tech sky130A
magscale 1 2
timestamp 1700000000
<< checkpaint >>
rect -840 2948 2196 6548
rect -840 -86 7588 2948
<< mvpsubdiff >>
rect 0 5895 6748 5938
rect 0 5861 40 5895
rect 6708 5861 6748 5895
rect 0 5818 6748 5861
rect 0 5718 120 5818
rect 0 220 43 5718
rect 77 220 120 5718
rect 0 120 120 220
rect 1116 5718 1236 5818
rect 1116 220 1159 5718
rect 1193 220 1236 5718
rect 1116 120 1236 220
rect 1912 5718 2032 5818
rect 1912 220 1955 5718
rect 1989 220 2032 5718
rect 1912 120 2032 220
rect 6628 5718 6748 5818
rect 6628 220 6671 5718
rect 6705 220 6748 5718
rect 6628 120 6748 220
rect 0 77 6748 120
rect 0 43 40 77
rect 6708 43 6748 77
rect 0 0 6748 43
<< mvpsubdiffcont >>
rect 40 5861 6708 5895
rect 43 220 77 5718
rect 1159 220 1193 5718
rect 1955 220 1989 5718
rect 6671 220 6705 5718
rect 40 43 6708 77
<< locali >>
rect 0 5895 6748 5938
rect 0 5861 40 5895
rect 6708 5861 6748 5895
rect 0 5818 6748 5861
rect 0 5718 120 5818
rect 0 220 43 5718
rect 77 220 120 5718
rect 0 120 120 220
rect 1116 5718 1236 5818
rect 1116 220 1159 5718
rect 1193 220 1236 5718
rect 1116 120 1236 220
rect 1912 5718 2032 5818
rect 1912 220 1955 5718
rect 1989 220 2032 5718
rect 1912 120 2032 220
rect 6628 5718 6748 5818
rect 6628 220 6671 5718
rect 6705 220 6748 5718
rect 6628 120 6748 220
rect 0 77 6748 120
rect 0 43 40 77
rect 6708 43 6748 77
rect 0 0 6748 43
<< viali >>
rect 6671 5861 6705 5895
rect 6671 43 6705 77
<< metal1 >>
rect 6652 5904 6724 5914
rect 6652 5852 6662 5904
rect 6714 5852 6724 5904
rect 6652 5842 6724 5852
rect 1538 5684 1610 5694
rect 1538 5632 1548 5684
rect 1600 5632 1610 5684
rect 1538 5622 1610 5632
rect 642 5504 714 5514
rect 642 5452 652 5504
rect 704 5452 714 5504
rect 642 5442 714 5452
rect 648 5238 708 5442
rect 1544 1438 1604 5622
rect 4234 5504 4306 5514
rect 4234 5452 4244 5504
rect 4296 5452 4306 5504
rect 4234 5442 4306 5452
rect 4240 1638 4300 5442
rect 399 1036 459 1260
rect 393 1026 465 1036
rect 393 974 403 1026
rect 455 974 465 1026
rect 393 964 465 974
rect 897 856 957 1260
rect 891 846 963 856
rect 891 794 901 846
rect 953 794 963 846
rect 891 784 963 794
rect 1395 676 1455 1260
rect 1389 666 1461 676
rect 1389 614 1399 666
rect 1451 614 1461 666
rect 1389 604 1461 614
rect 1693 496 1753 1260
rect 2191 1036 2251 1260
rect 2185 1026 2257 1036
rect 2185 974 2195 1026
rect 2247 974 2257 1026
rect 2185 964 2257 974
rect 1687 486 1759 496
rect 1687 434 1697 486
rect 1749 434 1759 486
rect 1687 424 1759 434
rect 6289 316 6349 1260
rect 6283 306 6355 316
rect 6283 254 6293 306
rect 6345 254 6355 306
rect 6283 244 6355 254
rect 6652 86 6724 96
rect 6652 34 6662 86
rect 6714 34 6724 86
rect 6652 24 6724 34
<< via1 >>
rect 6662 5895 6714 5904
rect 6662 5861 6671 5895
rect 6671 5861 6705 5895
rect 6705 5861 6714 5895
rect 6662 5852 6714 5861
rect 1548 5632 1600 5684
rect 652 5452 704 5504
rect 4244 5452 4296 5504
rect 403 974 455 1026
rect 901 794 953 846
rect 1399 614 1451 666
rect 2195 974 2247 1026
rect 1697 434 1749 486
rect 6293 254 6345 306
rect 6662 77 6714 86
rect 6662 43 6671 77
rect 6671 43 6705 77
rect 6705 43 6714 77
rect 6662 34 6714 43
<< metal2 >>
rect 6688 5914 6748 5928
rect 6652 5904 6748 5914
rect 6652 5852 6662 5904
rect 6714 5852 6748 5904
rect 6652 5842 6748 5852
rect 6688 5828 6748 5842
rect 1538 5688 1610 5694
rect 1514 5684 6748 5688
rect 1514 5632 1548 5684
rect 1600 5632 6748 5684
rect 1514 5628 6748 5632
rect 1538 5622 1610 5628
rect 642 5508 714 5514
rect 4234 5508 4306 5514
rect 618 5504 6748 5508
rect 618 5452 652 5504
rect 704 5452 4244 5504
rect 4296 5452 6748 5504
rect 618 5448 6748 5452
rect 642 5442 714 5448
rect 4234 5442 4306 5448
rect 369 1026 6748 1050
rect 369 974 403 1026
rect 455 974 2195 1026
rect 2247 974 6748 1026
rect 369 950 6748 974
rect 891 850 963 856
rect 867 846 6748 850
rect 867 794 901 846
rect 953 794 6748 846
rect 867 790 6748 794
rect 891 784 963 790
rect 1389 670 1461 676
rect 1365 666 6748 670
rect 1365 614 1399 666
rect 1451 614 6748 666
rect 1365 610 6748 614
rect 1389 604 1461 610
rect 1663 486 6748 510
rect 1663 434 1697 486
rect 1749 434 6748 486
rect 1663 410 6748 434
rect 6283 310 6355 316
rect 6259 306 6748 310
rect 6259 254 6293 306
rect 6345 254 6748 306
rect 6259 250 6748 254
rect 6283 244 6355 250
rect 6688 96 6748 110
rect 6652 86 6748 96
rect 6652 34 6662 86
rect 6714 34 6748 86
rect 6652 24 6748 34
rect 6688 10 6748 24
use bg_nfet_w2_l20  MNB_2
timestamp 1700000000
transform 1 0 4270 0 1 1431
box -2058 -257 2058 257
use bg_nfet_w1_l1  MS1_1
timestamp 1700000000
transform 1 0 1574 0 1 1331
box -158 -157 158 157
use bg_nfet_w20_l2  MS3_0
timestamp 1700000000
transform 1 0 678 0 1 3231
box -258 -2057 258 2057
<< properties >>
string blocktype mosn
string devices MS3_0 MS1_1 MNB_2
string ring 0 0 6748 5938 120 p mv
string ringnet VSS
<< end >>
