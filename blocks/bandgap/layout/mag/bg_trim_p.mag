magic
tech sky130A
magscale 1 2
timestamp 1700000000
<< checkpaint >>
rect -876 -482 2828 2400
<< nwell >>
rect -120 -120 2072 1907
<< mvnsubdiff >>
rect 0 1744 1952 1787
rect 0 1710 40 1744
rect 1912 1710 1952 1744
rect 0 1667 1952 1710
rect 0 1567 120 1667
rect 0 220 43 1567
rect 77 220 120 1567
rect 0 120 120 220
rect 916 1567 1036 1667
rect 916 220 959 1567
rect 993 220 1036 1567
rect 916 120 1036 220
rect 1832 1567 1952 1667
rect 1832 220 1875 1567
rect 1909 220 1952 1567
rect 1832 120 1952 220
rect 0 77 1952 120
rect 0 43 40 77
rect 1912 43 1952 77
rect 0 0 1952 43
<< mvnsubdiffcont >>
rect 40 1710 1912 1744
rect 43 220 77 1567
rect 959 220 993 1567
rect 1875 220 1909 1567
rect 40 43 1912 77
<< locali >>
rect 0 1744 1952 1787
rect 0 1710 40 1744
rect 1912 1710 1952 1744
rect 0 1667 1952 1710
rect 0 1567 120 1667
rect 0 220 43 1567
rect 77 220 120 1567
rect 0 120 120 220
rect 916 1567 1036 1667
rect 916 220 959 1567
rect 993 220 1036 1567
rect 916 120 1036 220
rect 1832 1567 1952 1667
rect 1832 220 1875 1567
rect 1909 220 1952 1567
rect 1832 120 1952 220
rect 0 77 1952 120
rect 0 43 40 77
rect 1912 43 1952 77
rect 0 0 1952 43
<< viali >>
rect 1875 1710 1909 1744
rect 1875 43 1909 77
<< metal1 >>
rect 1856 1753 1928 1763
rect 1856 1701 1866 1753
rect 1918 1701 1928 1753
rect 1856 1691 1928 1701
rect 1338 1533 1410 1543
rect 1338 1481 1348 1533
rect 1400 1481 1410 1533
rect 1338 1471 1410 1481
rect 542 1353 614 1363
rect 542 1301 552 1353
rect 604 1301 614 1353
rect 542 1291 614 1301
rect 548 1087 608 1291
rect 1344 1087 1404 1471
rect 399 676 459 900
rect 393 666 465 676
rect 393 614 403 666
rect 455 614 465 666
rect 393 604 465 614
rect 697 496 757 900
rect 1195 676 1255 900
rect 1189 666 1261 676
rect 1189 614 1199 666
rect 1251 614 1261 666
rect 1189 604 1261 614
rect 691 486 763 496
rect 691 434 701 486
rect 753 434 763 486
rect 691 424 763 434
rect 1493 316 1553 900
rect 1487 306 1559 316
rect 1487 254 1497 306
rect 1549 254 1559 306
rect 1487 244 1559 254
rect 1856 86 1928 96
rect 1856 34 1866 86
rect 1918 34 1928 86
rect 1856 24 1928 34
<< via1 >>
rect 1866 1744 1918 1753
rect 1866 1710 1875 1744
rect 1875 1710 1909 1744
rect 1909 1710 1918 1744
rect 1866 1701 1918 1710
rect 1348 1481 1400 1533
rect 552 1301 604 1353
rect 403 614 455 666
rect 1199 614 1251 666
rect 701 434 753 486
rect 1497 254 1549 306
rect 1866 77 1918 86
rect 1866 43 1875 77
rect 1875 43 1909 77
rect 1909 43 1918 77
rect 1866 34 1918 43
<< metal2 >>
rect 1892 1763 2072 1777
rect 1856 1753 2072 1763
rect 1856 1701 1866 1753
rect 1918 1701 2072 1753
rect 1856 1691 2072 1701
rect 1892 1677 2072 1691
rect 1338 1537 1410 1543
rect 1314 1533 2072 1537
rect 1314 1481 1348 1533
rect 1400 1481 2072 1533
rect 1314 1477 2072 1481
rect 1338 1471 1410 1477
rect 542 1357 614 1363
rect 518 1353 2072 1357
rect 518 1301 552 1353
rect 604 1301 2072 1353
rect 518 1297 2072 1301
rect 542 1291 614 1297
rect 369 666 2072 690
rect 369 614 403 666
rect 455 614 1199 666
rect 1251 614 2072 666
rect 369 590 2072 614
rect 691 490 763 496
rect 667 486 2072 490
rect 667 434 701 486
rect 753 434 2072 486
rect 667 430 2072 434
rect 691 424 763 430
rect 1487 310 1559 316
rect 1463 306 2072 310
rect 1463 254 1497 306
rect 1549 254 2072 306
rect 1463 250 2072 254
rect 1487 244 1559 250
rect 1892 96 2072 110
rect 1856 86 2072 96
rect 1856 34 1866 86
rect 1918 34 2072 86
rect 1856 24 2072 34
rect 1892 10 2072 24
use bg_pfet_w1_l1  MPI0_0
timestamp 1700000000
transform 1 0 578 0 1 976
box -194 -198 194 164
use bg_pfet_w1_l1  MPI1_1
timestamp 1700000000
transform 1 0 1374 0 1 976
box -194 -198 194 164
<< properties >>
string blocktype mosp
string devices MPI0_0 MPI1_1
string ring 0 0 1952 1787 120 n mv
string ringnet VDD
<< end >>
