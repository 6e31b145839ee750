magic
tech sky130A
magscale 1 2
timestamp 1700000000
<< checkpaint >>
rect -38388 1280 55288 72843
rect -66392 -130028 69189 1280
<< metal3 >>
rect -65132 532 -60 540
rect -65132 468 -132 532
rect -68 468 -60 532
rect -65132 460 -60 468
rect -65132 332 -60 340
rect -65132 268 -132 332
rect -68 268 -60 332
rect -65132 260 -60 268
rect -65132 132 -60 140
rect -65132 68 -132 132
rect -68 68 -60 132
rect -65132 60 -60 68
rect 120 -55600 200 4800
rect 300 4432 420 4460
rect 300 4368 328 4432
rect 392 4368 420 4432
rect 300 -55380 420 4368
rect 520 -55200 600 4800
rect 1080 4432 1160 4440
rect 1080 4368 1088 4432
rect 1152 4368 1160 4432
rect 1080 4360 1160 4368
rect 700 0 900 720
rect 1380 532 1500 720
rect 1380 468 1408 532
rect 1472 468 1500 532
rect 1380 460 1500 468
rect 1700 332 1820 720
rect 1700 268 1728 332
rect 1792 268 1820 332
rect 1700 260 1820 268
rect 2020 132 2140 720
rect 13180 260 13380 720
rect 2020 68 2048 132
rect 2112 68 2140 132
rect 2020 60 2140 68
rect 6460 60 13380 260
rect 6460 -9548 6660 60
rect 6460 -9612 6528 -9548
rect 6592 -9612 6660 -9548
rect 6460 -9688 6660 -9612
rect 6460 -9752 6528 -9688
rect 6592 -9752 6660 -9688
rect 6460 -9828 6660 -9752
rect 6460 -9892 6528 -9828
rect 6592 -9892 6660 -9828
rect 6460 -9968 6660 -9892
rect 6460 -10032 6528 -9968
rect 6592 -10032 6660 -9968
rect 6460 -10108 6660 -10032
rect 6460 -10172 6528 -10108
rect 6592 -10172 6660 -10108
rect 6460 -10248 6660 -10172
rect 6460 -10312 6528 -10248
rect 6592 -10312 6660 -10248
rect 6460 -10388 6660 -10312
rect 6460 -10452 6528 -10388
rect 6592 -10452 6660 -10388
rect 6460 -18800 6660 -10452
rect 6460 -19000 7620 -18800
rect 7420 -23708 7620 -19000
rect 520 -55208 2240 -55200
rect 520 -55272 768 -55208
rect 832 -55272 1368 -55208
rect 1432 -55272 2148 -55208
rect 2212 -55272 2240 -55208
rect 520 -55280 2240 -55272
rect 7480 -55248 7560 -55240
rect 7480 -55312 7488 -55248
rect 7552 -55312 7560 -55248
rect 7480 -55320 7560 -55312
rect 300 -55500 2460 -55380
rect 7480 -55408 7560 -55400
rect 7480 -55472 7488 -55408
rect 7552 -55472 7560 -55408
rect 7480 -55480 7560 -55472
rect 7480 -55568 7560 -55560
rect 120 -55608 2240 -55600
rect 120 -55672 768 -55608
rect 832 -55672 1368 -55608
rect 1432 -55672 2148 -55608
rect 2212 -55672 2240 -55608
rect 7480 -55632 7488 -55568
rect 7552 -55632 7560 -55568
rect 7480 -55640 7560 -55632
rect 120 -55680 2240 -55672
<< via3 >>
rect -132 468 -68 532
rect -132 268 -68 332
rect -132 68 -68 132
rect 328 4368 392 4432
rect 1088 4368 1152 4432
rect 1408 468 1472 532
rect 1728 268 1792 332
rect 2048 68 2112 132
rect 6528 -9612 6592 -9548
rect 6528 -9752 6592 -9688
rect 6528 -9892 6592 -9828
rect 6528 -10032 6592 -9968
rect 6528 -10172 6592 -10108
rect 6528 -10312 6592 -10248
rect 6528 -10452 6592 -10388
rect 768 -55272 832 -55208
rect 1368 -55272 1432 -55208
rect 2148 -55272 2212 -55208
rect 7488 -55312 7552 -55248
rect 7488 -55472 7552 -55408
rect 768 -55672 832 -55608
rect 1368 -55672 1432 -55608
rect 2148 -55672 2212 -55608
rect 7488 -55632 7552 -55568
<< metal4 >>
rect 320 4432 1160 4440
rect 320 4368 328 4432
rect 392 4368 1088 4432
rect 1152 4368 1160 4432
rect 320 4360 1160 4368
rect -140 532 1480 540
rect -140 468 -132 532
rect -68 468 1408 532
rect 1472 468 1480 532
rect -140 460 1480 468
rect -140 332 1800 340
rect -140 268 -132 332
rect -68 268 1728 332
rect 1792 268 1800 332
rect -140 260 1800 268
rect -140 132 2120 140
rect -140 68 -132 132
rect -68 68 2048 132
rect 2112 68 2120 132
rect -140 60 2120 68
rect 6060 -9548 7060 -9500
rect 6060 -9612 6528 -9548
rect 6592 -9612 7060 -9548
rect 6060 -9682 7060 -9612
rect 6060 -9918 6242 -9682
rect 6478 -9688 6642 -9682
rect 6478 -9752 6528 -9688
rect 6592 -9752 6642 -9688
rect 6478 -9828 6642 -9752
rect 6478 -9892 6528 -9828
rect 6592 -9892 6642 -9828
rect 6478 -9918 6642 -9892
rect 6878 -9918 7060 -9682
rect 6060 -9968 7060 -9918
rect 6060 -10032 6528 -9968
rect 6592 -10032 7060 -9968
rect 6060 -10082 7060 -10032
rect 6060 -10318 6242 -10082
rect 6478 -10108 6642 -10082
rect 6478 -10172 6528 -10108
rect 6592 -10172 6642 -10108
rect 6478 -10248 6642 -10172
rect 6478 -10312 6528 -10248
rect 6592 -10312 6642 -10248
rect 6478 -10318 6642 -10312
rect 6878 -10318 7060 -10082
rect 6060 -10388 7060 -10318
rect 6060 -10452 6528 -10388
rect 6592 -10452 7060 -10388
rect 6060 -10500 7060 -10452
rect 10391 -21102 11711 -21000
rect 10391 -21338 10533 -21102
rect 10769 -21338 10933 -21102
rect 11169 -21338 11333 -21102
rect 11569 -21338 11711 -21102
rect 10391 -21502 11711 -21338
rect 10391 -21738 10533 -21502
rect 10769 -21738 10933 -21502
rect 11169 -21738 11333 -21502
rect 11569 -21738 11711 -21502
rect 10391 -21902 11711 -21738
rect 10391 -22138 10533 -21902
rect 10769 -22138 10933 -21902
rect 11169 -22138 11333 -21902
rect 11569 -22138 11711 -21902
rect 10391 -22302 11711 -22138
rect 10391 -22538 10533 -22302
rect 10769 -22538 10933 -22302
rect 11169 -22538 11333 -22302
rect 11569 -22538 11711 -22302
rect 10391 -22640 11711 -22538
rect 22335 -21102 23215 -21000
rect 22335 -21338 22457 -21102
rect 22693 -21338 22857 -21102
rect 23093 -21338 23215 -21102
rect 22335 -21502 23215 -21338
rect 22335 -21738 22457 -21502
rect 22693 -21738 22857 -21502
rect 23093 -21738 23215 -21502
rect 22335 -21902 23215 -21738
rect 22335 -22138 22457 -21902
rect 22693 -22138 22857 -21902
rect 23093 -22138 23215 -21902
rect 22335 -22302 23215 -22138
rect 22335 -22538 22457 -22302
rect 22693 -22538 22857 -22302
rect 23093 -22538 23215 -22302
rect 22335 -22640 23215 -22538
rect 120 -55208 7620 -55160
rect 120 -55272 768 -55208
rect 832 -55272 1368 -55208
rect 1432 -55272 2148 -55208
rect 2212 -55248 7620 -55208
rect 2212 -55272 7488 -55248
rect 120 -55312 7488 -55272
rect 7552 -55312 7620 -55248
rect 120 -55408 7620 -55312
rect 120 -55472 7488 -55408
rect 7552 -55472 7620 -55408
rect 120 -55568 7620 -55472
rect 120 -55608 7488 -55568
rect 120 -55672 768 -55608
rect 832 -55672 1368 -55608
rect 1432 -55672 2148 -55608
rect 2212 -55632 7488 -55608
rect 7552 -55632 7620 -55568
rect 2212 -55672 7620 -55632
rect 120 -55720 7620 -55672
<< via4 >>
rect 6242 -9918 6478 -9682
rect 6642 -9918 6878 -9682
rect 6242 -10318 6478 -10082
rect 6642 -10318 6878 -10082
rect 10533 -21338 10769 -21102
rect 10933 -21338 11169 -21102
rect 11333 -21338 11569 -21102
rect 10533 -21738 10769 -21502
rect 10933 -21738 11169 -21502
rect 11333 -21738 11569 -21502
rect 10533 -22138 10769 -21902
rect 10933 -22138 11169 -21902
rect 11333 -22138 11569 -21902
rect 10533 -22538 10769 -22302
rect 10933 -22538 11169 -22302
rect 11333 -22538 11569 -22302
rect 22457 -21338 22693 -21102
rect 22857 -21338 23093 -21102
rect 22457 -21738 22693 -21502
rect 22857 -21738 23093 -21502
rect 22457 -22138 22693 -21902
rect 22857 -22138 23093 -21902
rect 22457 -22538 22693 -22302
rect 22857 -22538 23093 -22302
<< metal5 >>
rect 6060 -9682 7060 -9500
rect 6060 -9918 6242 -9682
rect 6478 -9918 6642 -9682
rect 6878 -9918 7060 -9682
rect 6060 -10082 7060 -9918
rect 6060 -10318 6242 -10082
rect 6478 -10318 6642 -10082
rect 6878 -10318 7060 -10082
rect 6060 -10500 7060 -10318
rect 10391 -21102 11711 -21000
rect 10391 -21338 10533 -21102
rect 10769 -21338 10933 -21102
rect 11169 -21338 11333 -21102
rect 11569 -21338 11711 -21102
rect 10391 -21502 11711 -21338
rect 10391 -21738 10533 -21502
rect 10769 -21738 10933 -21502
rect 11169 -21738 11333 -21502
rect 11569 -21738 11711 -21502
rect 10391 -21902 11711 -21738
rect 10391 -22138 10533 -21902
rect 10769 -22138 10933 -21902
rect 11169 -22138 11333 -21902
rect 11569 -22138 11711 -21902
rect 10391 -22302 11711 -22138
rect 10391 -22538 10533 -22302
rect 10769 -22538 10933 -22302
rect 11169 -22538 11333 -22302
rect 11569 -22538 11711 -22302
rect 10391 -22640 11711 -22538
rect 22335 -21102 23215 -21000
rect 22335 -21338 22457 -21102
rect 22693 -21338 22857 -21102
rect 23093 -21338 23215 -21102
rect 22335 -21502 23215 -21338
rect 22335 -21738 22457 -21502
rect 22693 -21738 22857 -21502
rect 23093 -21738 23215 -21502
rect 22335 -21902 23215 -21738
rect 22335 -22138 22457 -21902
rect 22693 -22138 22857 -21902
rect 23093 -22138 23215 -21902
rect 22335 -22302 23215 -22138
rect 22335 -22538 22457 -22302
rect 22693 -22538 22857 -22302
rect 23093 -22538 23215 -22302
rect 22335 -22640 23215 -22538
use bandgap  xbg
timestamp 1700000000
transform 1 0 0 0 -1 800
box -37128 -70783 54028 140
use ldo  xldo
timestamp 1700000000
transform 1 0 0 0 1 0
box -65132 -128768 67929 20
<< labels >>
rlabel metal5 10391 -22640 11711 -21000 0 VDD
port 1 nsew
rlabel metal5 6060 -10500 7060 -9500 0 VSS
port 2 nsew
rlabel metal5 22335 -22640 23215 -21000 0 VOUT
port 3 nsew
rlabel metal3 300 -30060 420 -29940 0 VREF
port 4 nsew
rlabel metal3 -65132 60 -64732 140 0 TRIM[2]
port 5 nsew
rlabel metal3 -65132 260 -64732 340 0 TRIM[1]
port 6 nsew
rlabel metal3 -65132 460 -64732 540 0 TRIM[0]
port 7 nsew
<< end >>
