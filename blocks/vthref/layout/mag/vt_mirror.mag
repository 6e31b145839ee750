magic
tech sky130A
magscale 1 2
timestamp 1700000000
<< checkpaint >>
rect -876 -482 16420 4467
<< nwell >>
rect -120 -120 15664 3974
<< mvnsubdiff >>
rect 0 3811 15544 3854
rect 0 3777 40 3811
rect 15504 3777 15544 3811
rect 0 3734 15544 3777
rect 0 3634 120 3734
rect 0 220 43 3634
rect 77 1987 120 3634
rect 3916 3634 4036 3734
rect 3916 2087 3959 3634
rect 3993 2087 4036 3634
rect 3916 1987 4036 2087
rect 7712 3634 7832 3734
rect 7712 2087 7755 3634
rect 7789 2087 7832 3634
rect 7712 1987 7832 2087
rect 11508 3634 11628 3734
rect 11508 2087 11551 3634
rect 11585 2087 11628 3634
rect 11508 1987 11628 2087
rect 15424 3634 15544 3734
rect 15424 1987 15467 3634
rect 77 1944 15467 1987
rect 77 1910 220 1944
rect 15324 1910 15467 1944
rect 77 1867 15467 1910
rect 77 220 120 1867
rect 0 120 120 220
rect 3916 1767 4036 1867
rect 3916 220 3959 1767
rect 3993 220 4036 1767
rect 3916 120 4036 220
rect 7712 1767 7832 1867
rect 7712 220 7755 1767
rect 7789 220 7832 1767
rect 7712 120 7832 220
rect 11508 1767 11628 1867
rect 11508 220 11551 1767
rect 11585 220 11628 1767
rect 11508 120 11628 220
rect 15424 220 15467 1867
rect 15501 220 15544 3634
rect 15424 120 15544 220
rect 0 77 15544 120
rect 0 43 40 77
rect 15504 43 15544 77
rect 0 0 15544 43
<< mvnsubdiffcont >>
rect 40 3777 15504 3811
rect 43 220 77 3634
rect 3959 2087 3993 3634
rect 7755 2087 7789 3634
rect 11551 2087 11585 3634
rect 220 1910 15324 1944
rect 3959 220 3993 1767
rect 7755 220 7789 1767
rect 11551 220 11585 1767
rect 15467 220 15501 3634
rect 40 43 15504 77
<< locali >>
rect 0 3811 15544 3854
rect 0 3777 40 3811
rect 15504 3777 15544 3811
rect 0 3734 15544 3777
rect 0 3634 120 3734
rect 0 220 43 3634
rect 77 1987 120 3634
rect 3916 3634 4036 3734
rect 3916 2087 3959 3634
rect 3993 2087 4036 3634
rect 3916 1987 4036 2087
rect 7712 3634 7832 3734
rect 7712 2087 7755 3634
rect 7789 2087 7832 3634
rect 7712 1987 7832 2087
rect 11508 3634 11628 3734
rect 11508 2087 11551 3634
rect 11585 2087 11628 3634
rect 11508 1987 11628 2087
rect 15424 3634 15544 3734
rect 15424 1987 15467 3634
rect 77 1944 15467 1987
rect 77 1910 220 1944
rect 15324 1910 15467 1944
rect 77 1867 15467 1910
rect 77 220 120 1867
rect 0 120 120 220
rect 3916 1767 4036 1867
rect 3916 220 3959 1767
rect 3993 220 4036 1767
rect 3916 120 4036 220
rect 7712 1767 7832 1867
rect 7712 220 7755 1767
rect 7789 220 7832 1767
rect 7712 120 7832 220
rect 11508 1767 11628 1867
rect 11508 220 11551 1767
rect 11585 220 11628 1767
rect 11508 120 11628 220
rect 15424 220 15467 1867
rect 15501 220 15544 3634
rect 15424 120 15544 220
rect 0 77 15544 120
rect 0 43 40 77
rect 15504 43 15544 77
rect 0 0 15544 43
<< viali >>
rect 15467 3777 15501 3811
rect 15467 1910 15501 1944
rect 15467 43 15501 77
<< metal1 >>
rect 15448 3820 15520 3830
rect 15448 3768 15458 3820
rect 15510 3768 15520 3820
rect 15448 3758 15520 3768
rect 5838 3600 5910 3610
rect 5838 3548 5848 3600
rect 5900 3548 5910 3600
rect 5838 3538 5910 3548
rect 9634 3600 9706 3610
rect 9634 3548 9644 3600
rect 9696 3548 9706 3600
rect 9634 3538 9706 3548
rect 2042 3420 2114 3430
rect 2042 3368 2052 3420
rect 2104 3368 2114 3420
rect 2042 3358 2114 3368
rect 2048 3154 2108 3358
rect 5844 3154 5904 3538
rect 9640 3154 9700 3538
rect 13430 3420 13502 3430
rect 13430 3368 13440 3420
rect 13492 3368 13502 3420
rect 13430 3358 13502 3368
rect 13436 3154 13496 3358
rect 399 2543 459 2767
rect 3697 2543 3757 2767
rect 4195 2543 4255 2767
rect 393 2533 465 2543
rect 393 2481 403 2533
rect 455 2481 465 2533
rect 393 2471 465 2481
rect 3691 2533 3763 2543
rect 3691 2481 3701 2533
rect 3753 2481 3763 2533
rect 3691 2471 3763 2481
rect 4189 2533 4261 2543
rect 4189 2481 4199 2533
rect 4251 2481 4261 2533
rect 4189 2471 4261 2481
rect 7493 2363 7553 2767
rect 7991 2543 8051 2767
rect 7985 2533 8057 2543
rect 7985 2481 7995 2533
rect 8047 2481 8057 2533
rect 7985 2471 8057 2481
rect 7487 2353 7559 2363
rect 7487 2301 7497 2353
rect 7549 2301 7559 2353
rect 7487 2291 7559 2301
rect 11289 2183 11349 2767
rect 11787 2543 11847 2767
rect 15085 2543 15145 2767
rect 11781 2533 11853 2543
rect 11781 2481 11791 2533
rect 11843 2481 11853 2533
rect 11781 2471 11853 2481
rect 15079 2533 15151 2543
rect 15079 2481 15089 2533
rect 15141 2481 15151 2533
rect 15079 2471 15151 2481
rect 11283 2173 11355 2183
rect 11283 2121 11293 2173
rect 11345 2121 11355 2173
rect 11283 2111 11355 2121
rect 15448 1953 15520 1963
rect 15448 1901 15458 1953
rect 15510 1901 15520 1953
rect 15448 1891 15520 1901
rect 5838 1733 5910 1743
rect 5838 1681 5848 1733
rect 5900 1681 5910 1733
rect 5838 1671 5910 1681
rect 9634 1733 9706 1743
rect 9634 1681 9644 1733
rect 9696 1681 9706 1733
rect 9634 1671 9706 1681
rect 2042 1553 2114 1563
rect 2042 1501 2052 1553
rect 2104 1501 2114 1553
rect 2042 1491 2114 1501
rect 2048 1287 2108 1491
rect 5844 1287 5904 1671
rect 9640 1287 9700 1671
rect 13430 1553 13502 1563
rect 13430 1501 13440 1553
rect 13492 1501 13502 1553
rect 13430 1491 13502 1501
rect 13436 1287 13496 1491
rect 399 676 459 900
rect 3697 676 3757 900
rect 4195 676 4255 900
rect 393 666 465 676
rect 393 614 403 666
rect 455 614 465 666
rect 393 604 465 614
rect 3691 666 3763 676
rect 3691 614 3701 666
rect 3753 614 3763 666
rect 3691 604 3763 614
rect 4189 666 4261 676
rect 4189 614 4199 666
rect 4251 614 4261 666
rect 4189 604 4261 614
rect 7493 496 7553 900
rect 7991 676 8051 900
rect 7985 666 8057 676
rect 7985 614 7995 666
rect 8047 614 8057 666
rect 7985 604 8057 614
rect 7487 486 7559 496
rect 7487 434 7497 486
rect 7549 434 7559 486
rect 7487 424 7559 434
rect 11289 316 11349 900
rect 11787 676 11847 900
rect 15085 676 15145 900
rect 11781 666 11853 676
rect 11781 614 11791 666
rect 11843 614 11853 666
rect 11781 604 11853 614
rect 15079 666 15151 676
rect 15079 614 15089 666
rect 15141 614 15151 666
rect 15079 604 15151 614
rect 11283 306 11355 316
rect 11283 254 11293 306
rect 11345 254 11355 306
rect 11283 244 11355 254
rect 15448 86 15520 96
rect 15448 34 15458 86
rect 15510 34 15520 86
rect 15448 24 15520 34
<< via1 >>
rect 15458 3811 15510 3820
rect 15458 3777 15467 3811
rect 15467 3777 15501 3811
rect 15501 3777 15510 3811
rect 15458 3768 15510 3777
rect 5848 3548 5900 3600
rect 9644 3548 9696 3600
rect 2052 3368 2104 3420
rect 13440 3368 13492 3420
rect 403 2481 455 2533
rect 3701 2481 3753 2533
rect 4199 2481 4251 2533
rect 7995 2481 8047 2533
rect 7497 2301 7549 2353
rect 11791 2481 11843 2533
rect 15089 2481 15141 2533
rect 11293 2121 11345 2173
rect 15458 1944 15510 1953
rect 15458 1910 15467 1944
rect 15467 1910 15501 1944
rect 15501 1910 15510 1944
rect 15458 1901 15510 1910
rect 5848 1681 5900 1733
rect 9644 1681 9696 1733
rect 2052 1501 2104 1553
rect 13440 1501 13492 1553
rect 403 614 455 666
rect 3701 614 3753 666
rect 4199 614 4251 666
rect 7995 614 8047 666
rect 7497 434 7549 486
rect 11791 614 11843 666
rect 15089 614 15141 666
rect 11293 254 11345 306
rect 15458 77 15510 86
rect 15458 43 15467 77
rect 15467 43 15501 77
rect 15501 43 15510 77
rect 15458 34 15510 43
<< metal2 >>
rect 15484 3830 15664 3844
rect 15448 3820 15664 3830
rect 15448 3768 15458 3820
rect 15510 3768 15664 3820
rect 15448 3758 15664 3768
rect 15484 3744 15664 3758
rect 5838 3604 5910 3610
rect 9634 3604 9706 3610
rect 5814 3600 15664 3604
rect 5814 3548 5848 3600
rect 5900 3548 9644 3600
rect 9696 3548 15664 3600
rect 5814 3544 15664 3548
rect 5838 3538 5910 3544
rect 9634 3538 9706 3544
rect 2018 3420 15664 3444
rect 2018 3368 2052 3420
rect 2104 3368 13440 3420
rect 13492 3368 15664 3420
rect 2018 3344 15664 3368
rect 369 2533 15664 2557
rect 369 2481 403 2533
rect 455 2481 3701 2533
rect 3753 2481 4199 2533
rect 4251 2481 7995 2533
rect 8047 2481 11791 2533
rect 11843 2481 15089 2533
rect 15141 2481 15664 2533
rect 369 2457 15664 2481
rect 7487 2357 7559 2363
rect 7463 2353 15664 2357
rect 7463 2301 7497 2353
rect 7549 2301 15664 2353
rect 7463 2297 15664 2301
rect 7487 2291 7559 2297
rect 11283 2177 11355 2183
rect 11259 2173 15664 2177
rect 11259 2121 11293 2173
rect 11345 2121 15664 2173
rect 11259 2117 15664 2121
rect 11283 2111 11355 2117
rect 15484 1963 15664 1977
rect 15448 1953 15664 1963
rect 15448 1901 15458 1953
rect 15510 1901 15664 1953
rect 15448 1891 15664 1901
rect 15484 1877 15664 1891
rect 5838 1737 5910 1743
rect 9634 1737 9706 1743
rect 5814 1733 15664 1737
rect 5814 1681 5848 1733
rect 5900 1681 9644 1733
rect 9696 1681 15664 1733
rect 5814 1677 15664 1681
rect 5838 1671 5910 1677
rect 9634 1671 9706 1677
rect 2018 1553 15664 1577
rect 2018 1501 2052 1553
rect 2104 1501 13440 1553
rect 13492 1501 15664 1553
rect 2018 1477 15664 1501
rect 369 666 15664 690
rect 369 614 403 666
rect 455 614 3701 666
rect 3753 614 4199 666
rect 4251 614 7995 666
rect 8047 614 11791 666
rect 11843 614 15089 666
rect 15141 614 15664 666
rect 369 590 15664 614
rect 7487 490 7559 496
rect 7463 486 15664 490
rect 7463 434 7497 486
rect 7549 434 15664 486
rect 7463 430 15664 434
rect 7487 424 7559 430
rect 11283 310 11355 316
rect 11259 306 15664 310
rect 11259 254 11293 306
rect 11345 254 15664 306
rect 11259 250 15664 254
rect 11283 244 11355 250
rect 15484 96 15664 110
rect 15448 86 15664 96
rect 15448 34 15458 86
rect 15510 34 15664 86
rect 15448 24 15664 34
rect 15484 10 15664 24
use vt_pfet_w2_l16  MP1_2
timestamp 1700000000
transform 1 0 9670 0 1 1076
box -1694 -298 1694 264
use vt_pfet_w2_l16  MP1_5
timestamp 1700000000
transform 1 0 5874 0 1 2943
box -1694 -298 1694 264
use vt_pfet_w2_l16  MP2_1
timestamp 1700000000
transform 1 0 5874 0 1 1076
box -1694 -298 1694 264
use vt_pfet_w2_l16  MP2_6
timestamp 1700000000
transform 1 0 9670 0 1 2943
box -1694 -298 1694 264
use vt_pfet_w2_l16  MPD0_0
timestamp 1700000000
transform 1 0 2078 0 1 1076
box -1694 -298 1694 264
use vt_pfet_w2_l16  MPD0_4
timestamp 1700000000
transform 1 0 2078 0 1 2943
box -1694 -298 1694 264
use vt_pfet_w2_l16  MPD1_3
timestamp 1700000000
transform 1 0 13466 0 1 1076
box -1694 -298 1694 264
use vt_pfet_w2_l16  MPD1_7
timestamp 1700000000
transform 1 0 13466 0 1 2943
box -1694 -298 1694 264
<< properties >>
string blocktype mosp
string devices MPD0_0 MP2_1 MP1_2 MPD1_3 MPD0_4 MP1_5 MP2_6 MPD1_7
string ring 0 0 15544 3854 120 n mv
string rows {MPD0_0 MP2_1 MP1_2 MPD1_3} {MPD0_4 MP1_5 MP2_6 MPD1_7}
<< end >>
