magic
tech sky130A
magscale 1 2
timestamp 1700000000
<< checkpaint >>
rect -876 3980 2832 6700
rect -876 2520 4428 3980
rect -876 -302 9024 2520
<< nwell >>
rect -120 -120 8268 6207
<< mvnsubdiff >>
rect 0 6044 8148 6087
rect 0 6010 40 6044
rect 8108 6010 8148 6044
rect 0 5967 8148 6010
rect 0 5867 120 5967
rect 0 220 43 5867
rect 77 220 120 5867
rect 0 120 120 220
rect 1716 5867 1836 5967
rect 1716 220 1759 5867
rect 1793 220 1836 5867
rect 1716 120 1836 220
rect 3312 5867 3432 5967
rect 3312 220 3355 5867
rect 3389 220 3432 5867
rect 3312 120 3432 220
rect 8028 5867 8148 5967
rect 8028 220 8071 5867
rect 8105 220 8148 5867
rect 8028 120 8148 220
rect 0 77 8148 120
rect 0 43 40 77
rect 8108 43 8148 77
rect 0 0 8148 43
<< mvnsubdiffcont >>
rect 40 6010 8108 6044
rect 43 220 77 5867
rect 1759 220 1793 5867
rect 3355 220 3389 5867
rect 8071 220 8105 5867
rect 40 43 8108 77
<< locali >>
rect 0 6044 8148 6087
rect 0 6010 40 6044
rect 8108 6010 8148 6044
rect 0 5967 8148 6010
rect 0 5867 120 5967
rect 0 220 43 5867
rect 77 220 120 5867
rect 0 120 120 220
rect 1716 5867 1836 5967
rect 1716 220 1759 5867
rect 1793 220 1836 5867
rect 1716 120 1836 220
rect 3312 5867 3432 5967
rect 3312 220 3355 5867
rect 3389 220 3432 5867
rect 3312 120 3432 220
rect 8028 5867 8148 5967
rect 8028 220 8071 5867
rect 8105 220 8148 5867
rect 8028 120 8148 220
rect 0 77 8148 120
rect 0 43 40 77
rect 8108 43 8148 77
rect 0 0 8148 43
<< viali >>
rect 8071 6010 8105 6044
rect 8071 43 8105 77
<< metal1 >>
rect 8052 6053 8124 6063
rect 8052 6001 8062 6053
rect 8114 6001 8124 6053
rect 8052 5991 8124 6001
rect 5634 5833 5706 5843
rect 5634 5781 5644 5833
rect 5696 5781 5706 5833
rect 5634 5771 5706 5781
rect 942 5653 1014 5663
rect 942 5601 952 5653
rect 1004 5601 1014 5653
rect 942 5591 1014 5601
rect 2538 5653 2610 5663
rect 2538 5601 2548 5653
rect 2600 5601 2610 5653
rect 2538 5591 2610 5601
rect 948 5387 1008 5591
rect 2544 2667 2604 5591
rect 5640 1207 5700 5771
rect 399 856 459 1080
rect 393 846 465 856
rect 393 794 403 846
rect 455 794 465 846
rect 393 784 465 794
rect 1497 676 1557 1080
rect 1995 856 2055 1080
rect 1989 846 2061 856
rect 1989 794 1999 846
rect 2051 794 2061 846
rect 1989 784 2061 794
rect 1491 666 1563 676
rect 1491 614 1501 666
rect 1553 614 1563 666
rect 1491 604 1563 614
rect 3093 496 3153 1080
rect 3591 856 3651 1080
rect 3585 846 3657 856
rect 3585 794 3595 846
rect 3647 794 3657 846
rect 3585 784 3657 794
rect 3087 486 3159 496
rect 3087 434 3097 486
rect 3149 434 3159 486
rect 3087 424 3159 434
rect 7689 316 7749 1080
rect 7683 306 7755 316
rect 7683 254 7693 306
rect 7745 254 7755 306
rect 7683 244 7755 254
rect 8052 86 8124 96
rect 8052 34 8062 86
rect 8114 34 8124 86
rect 8052 24 8124 34
<< via1 >>
rect 8062 6044 8114 6053
rect 8062 6010 8071 6044
rect 8071 6010 8105 6044
rect 8105 6010 8114 6044
rect 8062 6001 8114 6010
rect 5644 5781 5696 5833
rect 952 5601 1004 5653
rect 2548 5601 2600 5653
rect 403 794 455 846
rect 1999 794 2051 846
rect 1501 614 1553 666
rect 3595 794 3647 846
rect 3097 434 3149 486
rect 7693 254 7745 306
rect 8062 77 8114 86
rect 8062 43 8071 77
rect 8071 43 8105 77
rect 8105 43 8114 77
rect 8062 34 8114 43
<< metal2 >>
rect 8088 6063 8268 6077
rect 8052 6053 8268 6063
rect 8052 6001 8062 6053
rect 8114 6001 8268 6053
rect 8052 5991 8268 6001
rect 8088 5977 8268 5991
rect 5634 5837 5706 5843
rect 5610 5833 8268 5837
rect 5610 5781 5644 5833
rect 5696 5781 8268 5833
rect 5610 5777 8268 5781
rect 5634 5771 5706 5777
rect 942 5657 1014 5663
rect 2538 5657 2610 5663
rect 918 5653 8268 5657
rect 918 5601 952 5653
rect 1004 5601 2548 5653
rect 2600 5601 8268 5653
rect 918 5597 8268 5601
rect 942 5591 1014 5597
rect 2538 5591 2610 5597
rect 369 846 8268 870
rect 369 794 403 846
rect 455 794 1999 846
rect 2051 794 3595 846
rect 3647 794 8268 846
rect 369 770 8268 794
rect 1491 670 1563 676
rect 1467 666 8268 670
rect 1467 614 1501 666
rect 1553 614 8268 666
rect 1467 610 8268 614
rect 1491 604 1563 610
rect 3087 490 3159 496
rect 3063 486 8268 490
rect 3063 434 3097 486
rect 3149 434 8268 486
rect 3063 430 8268 434
rect 3087 424 3159 430
rect 7683 310 7755 316
rect 7659 306 8268 310
rect 7659 254 7693 306
rect 7745 254 8268 306
rect 7659 250 8268 254
rect 7683 244 7755 250
rect 8088 96 8268 110
rect 8052 86 8268 96
rect 8052 34 8062 86
rect 8114 34 8268 86
rect 8052 24 8268 34
rect 8088 10 8268 24
use bg_pfet_w21p6_l5  M0_0
timestamp 1700000000
transform 1 0 978 0 1 3216
box -594 -2258 594 2224
use bg_pfet_w8_l5  M4_1
timestamp 1700000000
transform 1 0 2574 0 1 1856
box -594 -898 594 864
use bg_pfet_w0p7_l20  MB_2
timestamp 1700000000
transform 1 0 5670 0 1 1126
box -2094 -168 2094 134
<< properties >>
string blocktype mosp
string devices M0_0 M4_1 MB_2
string ring 0 0 8148 6087 120 n mv
string ringnet VDD
<< end >>
