magic
tech sky130A
magscale 1 2
timestamp 1700000000
<< checkpaint >>
rect -840 -626 1996 2208
<< mvpsubdiff >>
rect 0 1375 1156 1418
rect 0 1341 40 1375
rect 1116 1341 1156 1375
rect 0 1298 1156 1341
rect 0 1198 120 1298
rect 0 220 43 1198
rect 77 220 120 1198
rect 0 120 120 220
rect 1036 1198 1156 1298
rect 1036 220 1079 1198
rect 1113 220 1156 1198
rect 1036 120 1156 220
rect 0 77 1156 120
rect 0 43 40 77
rect 1116 43 1156 77
rect 0 0 1156 43
<< mvpsubdiffcont >>
rect 40 1341 1116 1375
rect 43 220 77 1198
rect 1079 220 1113 1198
rect 40 43 1116 77
<< locali >>
rect 0 1375 1156 1418
rect 0 1341 40 1375
rect 1116 1341 1156 1375
rect 0 1298 1156 1341
rect 0 1198 120 1298
rect 0 220 43 1198
rect 77 220 120 1198
rect 0 120 120 220
rect 1036 1198 1156 1298
rect 1036 220 1079 1198
rect 1113 220 1156 1198
rect 1036 120 1156 220
rect 0 77 1156 120
rect 0 43 40 77
rect 1116 43 1156 77
rect 0 0 1156 43
<< viali >>
rect 1079 1341 1113 1375
rect 1079 43 1113 77
<< metal1 >>
rect 1060 1384 1132 1394
rect 1060 1332 1070 1384
rect 1122 1332 1132 1384
rect 1060 1322 1132 1332
rect 542 1164 614 1174
rect 542 1112 552 1164
rect 604 1112 614 1164
rect 542 1102 614 1112
rect 548 898 608 1102
rect 399 496 459 720
rect 393 486 465 496
rect 393 434 403 486
rect 455 434 465 486
rect 393 424 465 434
rect 697 316 757 720
rect 691 306 763 316
rect 691 254 701 306
rect 753 254 763 306
rect 691 244 763 254
rect 1060 86 1132 96
rect 1060 34 1070 86
rect 1122 34 1132 86
rect 1060 24 1132 34
<< via1 >>
rect 1070 1375 1122 1384
rect 1070 1341 1079 1375
rect 1079 1341 1113 1375
rect 1113 1341 1122 1375
rect 1070 1332 1122 1341
rect 552 1112 604 1164
rect 403 434 455 486
rect 701 254 753 306
rect 1070 77 1122 86
rect 1070 43 1079 77
rect 1079 43 1113 77
rect 1113 43 1122 77
rect 1070 34 1122 43
<< metal2 >>
rect 1096 1394 1156 1408
rect 1060 1384 1156 1394
rect 1060 1332 1070 1384
rect 1122 1332 1156 1384
rect 1060 1322 1156 1332
rect 1096 1308 1156 1322
rect 542 1168 614 1174
rect 518 1164 1156 1168
rect 518 1112 552 1164
rect 604 1112 1156 1164
rect 518 1108 1156 1112
rect 542 1102 614 1108
rect 369 486 1156 510
rect 369 434 403 486
rect 455 434 1156 486
rect 369 410 1156 434
rect 691 310 763 316
rect 667 306 1156 310
rect 667 254 701 306
rect 753 254 1156 306
rect 667 250 1156 254
rect 691 244 763 250
rect 1096 96 1156 110
rect 1060 86 1156 96
rect 1060 34 1070 86
rect 1122 34 1156 86
rect 1060 24 1156 34
rect 1096 10 1156 24
use ld_nfet_w1_l1  MHN_0
timestamp 1700000000
transform 1 0 578 0 1 791
box -158 -157 158 157
<< properties >>
string blocktype mosn
string devices MHN_0
string ring 0 0 1156 1418 120 p mv
<< end >>
