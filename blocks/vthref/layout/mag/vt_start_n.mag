magic
tech sky130A
magscale 1 2
timestamp 1700000000
<< checkpaint >>
rect -44 2868 2792 3168
rect -840 34 2792 2868
rect -44 -266 2792 34
<< mvpsubdiff >>
rect 0 2515 1952 2558
rect 0 2481 40 2515
rect 1912 2481 1952 2515
rect 0 2438 1952 2481
rect 0 2338 120 2438
rect 0 220 43 2338
rect 77 220 120 2338
rect 0 120 120 220
rect 916 2338 1036 2438
rect 916 220 959 2338
rect 993 220 1036 2338
rect 916 120 1036 220
rect 1832 2338 1952 2438
rect 1832 220 1875 2338
rect 1909 220 1952 2338
rect 1832 120 1952 220
rect 0 77 1952 120
rect 0 43 40 77
rect 1912 43 1952 77
rect 0 0 1952 43
<< mvpsubdiffcont >>
rect 40 2481 1912 2515
rect 43 220 77 2338
rect 959 220 993 2338
rect 1875 220 1909 2338
rect 40 43 1912 77
<< locali >>
rect 0 2515 1952 2558
rect 0 2481 40 2515
rect 1912 2481 1952 2515
rect 0 2438 1952 2481
rect 0 2338 120 2438
rect 0 220 43 2338
rect 77 220 120 2338
rect 0 120 120 220
rect 916 2338 1036 2438
rect 916 220 959 2338
rect 993 220 1036 2338
rect 916 120 1036 220
rect 1832 2338 1952 2438
rect 1832 220 1875 2338
rect 1909 220 1952 2338
rect 1832 120 1952 220
rect 0 77 1952 120
rect 0 43 40 77
rect 1912 43 1952 77
rect 0 0 1952 43
<< viali >>
rect 1875 2481 1909 2515
rect 1875 43 1909 77
<< metal1 >>
rect 1856 2524 1928 2534
rect 1856 2472 1866 2524
rect 1918 2472 1928 2524
rect 1856 2462 1928 2472
rect 1338 2304 1410 2314
rect 1338 2252 1348 2304
rect 1400 2252 1410 2304
rect 1338 2242 1410 2252
rect 542 2124 614 2134
rect 542 2072 552 2124
rect 604 2072 614 2124
rect 542 2062 614 2072
rect 548 1558 608 2062
rect 1344 1858 1404 2242
rect 399 856 459 1380
rect 393 846 465 856
rect 393 794 403 846
rect 455 794 465 846
rect 393 784 465 794
rect 697 676 757 1380
rect 691 666 763 676
rect 691 614 701 666
rect 753 614 763 666
rect 691 604 763 614
rect 1195 496 1255 1080
rect 1189 486 1261 496
rect 1189 434 1199 486
rect 1251 434 1261 486
rect 1189 424 1261 434
rect 1493 316 1553 1080
rect 1487 306 1559 316
rect 1487 254 1497 306
rect 1549 254 1559 306
rect 1487 244 1559 254
rect 1856 86 1928 96
rect 1856 34 1866 86
rect 1918 34 1928 86
rect 1856 24 1928 34
<< via1 >>
rect 1866 2515 1918 2524
rect 1866 2481 1875 2515
rect 1875 2481 1909 2515
rect 1909 2481 1918 2515
rect 1866 2472 1918 2481
rect 1348 2252 1400 2304
rect 552 2072 604 2124
rect 403 794 455 846
rect 701 614 753 666
rect 1199 434 1251 486
rect 1497 254 1549 306
rect 1866 77 1918 86
rect 1866 43 1875 77
rect 1875 43 1909 77
rect 1909 43 1918 77
rect 1866 34 1918 43
<< metal2 >>
rect 1892 2534 1952 2548
rect 1856 2524 1952 2534
rect 1856 2472 1866 2524
rect 1918 2472 1952 2524
rect 1856 2462 1952 2472
rect 1892 2448 1952 2462
rect 1338 2308 1410 2314
rect 1314 2304 1952 2308
rect 1314 2252 1348 2304
rect 1400 2252 1952 2304
rect 1314 2248 1952 2252
rect 1338 2242 1410 2248
rect 542 2128 614 2134
rect 518 2124 1952 2128
rect 518 2072 552 2124
rect 604 2072 1952 2124
rect 518 2068 1952 2072
rect 542 2062 614 2068
rect 393 850 465 856
rect 369 846 1952 850
rect 369 794 403 846
rect 455 794 1952 846
rect 369 790 1952 794
rect 393 784 465 790
rect 667 666 1952 690
rect 667 614 701 666
rect 753 614 1952 666
rect 667 590 1952 614
rect 1165 486 1952 510
rect 1165 434 1199 486
rect 1251 434 1952 486
rect 1165 410 1952 434
rect 1487 310 1559 316
rect 1463 306 1952 310
rect 1463 254 1497 306
rect 1549 254 1952 306
rect 1463 250 1952 254
rect 1487 244 1559 250
rect 1892 96 1952 110
rect 1856 86 1952 96
rect 1856 34 1866 86
rect 1918 34 1952 86
rect 1856 24 1952 34
rect 1892 10 1952 24
use vt_nfet_w1_l1  MS1_0
timestamp 1700000000
transform 1 0 578 0 1 1451
box -158 -157 158 157
use vt_nfet_w4_l1  MS2_1
timestamp 1700000000
transform 1 0 1374 0 1 1451
box -158 -457 158 457
<< properties >>
string blocktype mosn
string devices MS1_0 MS2_1
string ring 0 0 1952 2558 120 p mv
string rows {MS1_0 MS2_1}
<< end >>
