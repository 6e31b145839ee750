magic
tech sky130A
magscale 1 2
timestamp 1700000000
<< checkpaint >>
rect -840 16146 2060 22746
rect -840 5994 2370 16146
rect -840 -606 2060 5994
<< psubdiff >>
rect 0 22277 1530 22320
rect 0 22243 40 22277
rect 1490 22243 1530 22277
rect 0 22200 1530 22243
rect 0 22100 120 22200
rect 0 220 43 22100
rect 77 220 120 22100
rect 0 120 120 220
rect 1410 22100 1530 22200
rect 1410 220 1453 22100
rect 1487 220 1530 22100
rect 1410 120 1530 220
rect 0 77 1530 120
rect 0 43 40 77
rect 1490 43 1530 77
rect 0 0 1530 43
<< psubdiffcont >>
rect 40 22243 1490 22277
rect 43 220 77 22100
rect 1453 220 1487 22100
rect 40 43 1490 77
<< locali >>
rect 0 22277 1530 22320
rect 0 22243 40 22277
rect 1490 22243 1530 22277
rect 0 22200 1530 22243
rect 0 22100 120 22200
rect 0 220 43 22100
rect 77 220 120 22100
rect 0 120 120 220
rect 1410 22100 1530 22200
rect 1410 220 1453 22100
rect 1487 220 1530 22100
rect 1410 120 1530 220
rect 0 77 1530 120
rect 0 43 40 77
rect 1490 43 1530 77
rect 0 0 1530 43
<< viali >>
rect 1453 22243 1487 22277
rect 1453 43 1487 77
<< metal1 >>
rect 1434 22286 1506 22296
rect 1434 22234 1444 22286
rect 1496 22234 1506 22286
rect 1434 22224 1506 22234
rect 1039 22066 1111 22076
rect 1039 22014 1049 22066
rect 1101 22014 1111 22066
rect 1039 22004 1111 22014
rect 729 21886 801 21896
rect 729 21834 739 21886
rect 791 21834 801 21886
rect 729 21824 801 21834
rect 419 21706 491 21716
rect 419 21654 429 21706
rect 481 21654 491 21706
rect 419 21644 491 21654
rect 425 21420 485 21644
rect 735 21420 795 21824
rect 1045 14820 1105 22004
rect 425 496 485 720
rect 735 496 795 720
rect 419 486 491 496
rect 419 434 429 486
rect 481 434 491 486
rect 419 424 491 434
rect 729 486 801 496
rect 729 434 739 486
rect 791 434 801 486
rect 729 424 801 434
rect 1045 316 1105 7320
rect 1039 306 1111 316
rect 1039 254 1049 306
rect 1101 254 1111 306
rect 1039 244 1111 254
rect 1434 86 1506 96
rect 1434 34 1444 86
rect 1496 34 1506 86
rect 1434 24 1506 34
<< via1 >>
rect 1444 22277 1496 22286
rect 1444 22243 1453 22277
rect 1453 22243 1487 22277
rect 1487 22243 1496 22277
rect 1444 22234 1496 22243
rect 1049 22014 1101 22066
rect 739 21834 791 21886
rect 429 21654 481 21706
rect 429 434 481 486
rect 739 434 791 486
rect 1049 254 1101 306
rect 1444 77 1496 86
rect 1444 43 1453 77
rect 1453 43 1487 77
rect 1487 43 1496 77
rect 1444 34 1496 43
<< metal2 >>
rect 1470 22296 1530 22310
rect 1434 22286 1530 22296
rect 1434 22234 1444 22286
rect 1496 22234 1530 22286
rect 1434 22224 1530 22234
rect 1470 22210 1530 22224
rect 1015 22066 1530 22090
rect 1015 22014 1049 22066
rect 1101 22014 1530 22066
rect 1015 21990 1530 22014
rect 729 21890 801 21896
rect 705 21886 1530 21890
rect 705 21834 739 21886
rect 791 21834 1530 21886
rect 705 21830 1530 21834
rect 729 21824 801 21830
rect 419 21710 491 21716
rect 395 21706 1530 21710
rect 395 21654 429 21706
rect 481 21654 1530 21706
rect 395 21650 1530 21654
rect 419 21644 491 21650
rect 419 490 491 496
rect 729 490 801 496
rect 395 486 825 490
rect 395 434 429 486
rect 481 434 739 486
rect 791 434 825 486
rect 395 430 825 434
rect 419 424 491 430
rect 729 424 801 430
rect 1039 310 1111 316
rect 1015 306 1530 310
rect 1015 254 1049 306
rect 1101 254 1530 306
rect 1015 250 1530 254
rect 1039 244 1111 250
rect 1470 96 1530 110
rect 1434 86 1530 96
rect 1434 34 1444 86
rect 1496 34 1530 86
rect 1434 24 1530 34
rect 1470 10 1530 24
use ld_rxh0p35_l34  RB
timestamp 1700000000
transform 1 0 1075 0 1 11070
box -35 -3816 35 3816
use ld_rxh0p35_l100  RS1
timestamp 1700000000
transform 1 0 765 0 1 11070
box -35 -10416 35 10416
use ld_rxh0p35_l100  RS2
timestamp 1700000000
transform 1 0 455 0 1 11070
box -35 -10416 35 10416
<< properties >>
string blocktype res
string devices RS2 RS1 RB
string resrows {RS2 RS1 RB}
string ring 0 0 1530 22320 120 p lv
<< end >>
