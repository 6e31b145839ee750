magic
tech sky130A
magscale 1 2
timestamp 1700000000
<< checkpaint >>
rect -840 -606 3920 23746
<< psubdiff >>
rect 0 23277 3080 23320
rect 0 23243 40 23277
rect 3040 23243 3080 23277
rect 0 23200 3080 23243
rect 0 23100 120 23200
rect 0 220 43 23100
rect 77 220 120 23100
rect 0 120 120 220
rect 2960 23100 3080 23200
rect 2960 220 3003 23100
rect 3037 220 3080 23100
rect 2960 120 3080 220
rect 0 77 3080 120
rect 0 43 40 77
rect 3040 43 3080 77
rect 0 0 3080 43
<< psubdiffcont >>
rect 40 23243 3040 23277
rect 43 220 77 23100
rect 3003 220 3037 23100
rect 40 43 3040 77
<< locali >>
rect 0 23277 3080 23320
rect 0 23243 40 23277
rect 3040 23243 3080 23277
rect 0 23200 3080 23243
rect 0 23100 120 23200
rect 0 220 43 23100
rect 77 220 120 23100
rect 0 120 120 220
rect 2960 23100 3080 23200
rect 2960 220 3003 23100
rect 3037 220 3080 23100
rect 2960 120 3080 220
rect 0 77 3080 120
rect 0 43 40 77
rect 3040 43 3080 77
rect 0 0 3080 43
<< viali >>
rect 3003 23243 3037 23277
rect 3003 43 3037 77
<< metal1 >>
rect 2984 23286 3056 23296
rect 2984 23234 2994 23286
rect 3046 23234 3056 23286
rect 2984 23224 3056 23234
rect 1349 23066 1421 23076
rect 1349 23014 1359 23066
rect 1411 23014 1421 23066
rect 1349 23004 1421 23014
rect 1659 23066 1731 23076
rect 1659 23014 1669 23066
rect 1721 23014 1731 23066
rect 1659 23004 1731 23014
rect 2589 23066 2661 23076
rect 2589 23014 2599 23066
rect 2651 23014 2661 23066
rect 2589 23004 2661 23014
rect 729 22886 801 22896
rect 729 22834 739 22886
rect 791 22834 801 22886
rect 729 22824 801 22834
rect 1039 22886 1111 22896
rect 1039 22834 1049 22886
rect 1101 22834 1111 22886
rect 1039 22824 1111 22834
rect 419 22706 491 22716
rect 419 22654 429 22706
rect 481 22654 491 22706
rect 419 22644 491 22654
rect 425 22420 485 22644
rect 735 22420 795 22824
rect 1045 22420 1105 22824
rect 1355 22420 1415 23004
rect 1665 22420 1725 23004
rect 1969 22886 2041 22896
rect 1969 22834 1979 22886
rect 2031 22834 2041 22886
rect 1969 22824 2041 22834
rect 2279 22886 2351 22896
rect 2279 22834 2289 22886
rect 2341 22834 2351 22886
rect 2279 22824 2351 22834
rect 1975 22420 2035 22824
rect 2285 22420 2345 22824
rect 2595 22420 2655 23004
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
rect 1045 316 1105 720
rect 1355 316 1415 720
rect 1665 496 1725 720
rect 1975 496 2035 720
rect 1659 486 1731 496
rect 1659 434 1669 486
rect 1721 434 1731 486
rect 1659 424 1731 434
rect 1969 486 2041 496
rect 1969 434 1979 486
rect 2031 434 2041 486
rect 1969 424 2041 434
rect 2285 316 2345 720
rect 2595 316 2655 720
rect 1039 306 1111 316
rect 1039 254 1049 306
rect 1101 254 1111 306
rect 1039 244 1111 254
rect 1349 306 1421 316
rect 1349 254 1359 306
rect 1411 254 1421 306
rect 1349 244 1421 254
rect 2279 306 2351 316
rect 2279 254 2289 306
rect 2341 254 2351 306
rect 2279 244 2351 254
rect 2589 306 2661 316
rect 2589 254 2599 306
rect 2651 254 2661 306
rect 2589 244 2661 254
rect 2984 86 3056 96
rect 2984 34 2994 86
rect 3046 34 3056 86
rect 2984 24 3056 34
<< via1 >>
rect 2994 23277 3046 23286
rect 2994 23243 3003 23277
rect 3003 23243 3037 23277
rect 3037 23243 3046 23277
rect 2994 23234 3046 23243
rect 1359 23014 1411 23066
rect 1669 23014 1721 23066
rect 2599 23014 2651 23066
rect 739 22834 791 22886
rect 1049 22834 1101 22886
rect 429 22654 481 22706
rect 1979 22834 2031 22886
rect 2289 22834 2341 22886
rect 429 434 481 486
rect 739 434 791 486
rect 1669 434 1721 486
rect 1979 434 2031 486
rect 1049 254 1101 306
rect 1359 254 1411 306
rect 2289 254 2341 306
rect 2599 254 2651 306
rect 2994 77 3046 86
rect 2994 43 3003 77
rect 3003 43 3037 77
rect 3037 43 3046 77
rect 2994 34 3046 43
<< metal2 >>
rect 3020 23296 3080 23310
rect 2984 23286 3080 23296
rect 2984 23234 2994 23286
rect 3046 23234 3080 23286
rect 2984 23224 3080 23234
rect 3020 23210 3080 23224
rect 1349 23070 1421 23076
rect 1659 23070 1731 23076
rect 1325 23066 1755 23070
rect 1325 23014 1359 23066
rect 1411 23014 1669 23066
rect 1721 23014 1755 23066
rect 1325 23010 1755 23014
rect 2565 23066 3080 23090
rect 2565 23014 2599 23066
rect 2651 23014 3080 23066
rect 1349 23004 1421 23010
rect 1659 23004 1731 23010
rect 2565 22990 3080 23014
rect 729 22890 801 22896
rect 1039 22890 1111 22896
rect 1969 22890 2041 22896
rect 2279 22890 2351 22896
rect 705 22886 1135 22890
rect 705 22834 739 22886
rect 791 22834 1049 22886
rect 1101 22834 1135 22886
rect 705 22830 1135 22834
rect 1945 22886 2375 22890
rect 1945 22834 1979 22886
rect 2031 22834 2289 22886
rect 2341 22834 2375 22886
rect 1945 22830 2375 22834
rect 729 22824 801 22830
rect 1039 22824 1111 22830
rect 1969 22824 2041 22830
rect 2279 22824 2351 22830
rect 419 22710 491 22716
rect 395 22706 3080 22710
rect 395 22654 429 22706
rect 481 22654 3080 22706
rect 395 22650 3080 22654
rect 419 22644 491 22650
rect 419 490 491 496
rect 729 490 801 496
rect 1659 490 1731 496
rect 1969 490 2041 496
rect 395 486 825 490
rect 395 434 429 486
rect 481 434 739 486
rect 791 434 825 486
rect 395 430 825 434
rect 1635 486 2065 490
rect 1635 434 1669 486
rect 1721 434 1979 486
rect 2031 434 2065 486
rect 1635 430 2065 434
rect 419 424 491 430
rect 729 424 801 430
rect 1659 424 1731 430
rect 1969 424 2041 430
rect 1039 310 1111 316
rect 1349 310 1421 316
rect 2279 310 2351 316
rect 2589 310 2661 316
rect 1015 306 1445 310
rect 1015 254 1049 306
rect 1101 254 1359 306
rect 1411 254 1445 306
rect 1015 250 1445 254
rect 2255 306 2685 310
rect 2255 254 2289 306
rect 2341 254 2599 306
rect 2651 254 2685 306
rect 2255 250 2685 254
rect 1039 244 1111 250
rect 1349 244 1421 250
rect 2279 244 2351 250
rect 2589 244 2661 250
rect 3020 96 3080 110
rect 2984 86 3080 96
rect 2984 34 2994 86
rect 3046 34 3080 86
rect 2984 24 3080 34
rect 3020 10 3080 24
use ld_rxh0p35_l105  RSW_0
timestamp 1700000000
transform 1 0 2625 0 1 11570
box -35 -10916 35 10916
use ld_rxh0p35_l105  RSW_1
timestamp 1700000000
transform 1 0 2315 0 1 11570
box -35 -10916 35 10916
use ld_rxh0p35_l105  RSW_2
timestamp 1700000000
transform 1 0 2005 0 1 11570
box -35 -10916 35 10916
use ld_rxh0p35_l105  RSW_3
timestamp 1700000000
transform 1 0 1695 0 1 11570
box -35 -10916 35 10916
use ld_rxh0p35_l105  RSW_4
timestamp 1700000000
transform 1 0 1385 0 1 11570
box -35 -10916 35 10916
use ld_rxh0p35_l105  RSW_5
timestamp 1700000000
transform 1 0 1075 0 1 11570
box -35 -10916 35 10916
use ld_rxh0p35_l105  RSW_6
timestamp 1700000000
transform 1 0 765 0 1 11570
box -35 -10916 35 10916
use ld_rxh0p35_l105  RSW_7
timestamp 1700000000
transform 1 0 455 0 1 11570
box -35 -10916 35 10916
<< properties >>
string blocktype res
string devices RSW_7 RSW_6 RSW_5 RSW_4 RSW_3 RSW_2 RSW_1 RSW_0
string resrows {RSW_7 RSW_6 RSW_5 RSW_4 RSW_3 RSW_2 RSW_1 RSW_0}
string ring 0 0 3080 23320 120 p lv
<< end >>
