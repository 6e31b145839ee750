magic
tech sky130A
magscale 1 2
timestamp 1700000000
<< checkpaint >>
rect -840 -426 4540 8408
<< psubdiff >>
rect 0 7939 3700 7982
rect 0 7905 40 7939
rect 3660 7905 3700 7939
rect 0 7862 3700 7905
rect 0 7762 120 7862
rect 0 220 43 7762
rect 77 220 120 7762
rect 0 120 120 220
rect 3580 7762 3700 7862
rect 3580 220 3623 7762
rect 3657 220 3700 7762
rect 3580 120 3700 220
rect 0 77 3700 120
rect 0 43 40 77
rect 3660 43 3700 77
rect 0 0 3700 43
<< psubdiffcont >>
rect 40 7905 3660 7939
rect 43 220 77 7762
rect 3623 220 3657 7762
rect 40 43 3660 77
<< locali >>
rect 0 7939 3700 7982
rect 0 7905 40 7939
rect 3660 7905 3700 7939
rect 0 7862 3700 7905
rect 0 7762 120 7862
rect 0 220 43 7762
rect 77 220 120 7762
rect 0 120 120 220
rect 3580 7762 3700 7862
rect 3580 220 3623 7762
rect 3657 220 3700 7762
rect 3580 120 3700 220
rect 0 77 3700 120
rect 0 43 40 77
rect 3660 43 3700 77
rect 0 0 3700 43
<< viali >>
rect 43 7905 77 7939
rect 43 43 77 77
<< metal1 >>
rect 24 7948 96 7958
rect 24 7896 34 7948
rect 86 7896 96 7948
rect 24 7886 96 7896
rect 1349 7728 1421 7738
rect 1349 7676 1359 7728
rect 1411 7676 1421 7728
rect 1349 7666 1421 7676
rect 1659 7728 1731 7738
rect 1659 7676 1669 7728
rect 1721 7676 1731 7728
rect 1659 7666 1731 7676
rect 2589 7728 2661 7738
rect 2589 7676 2599 7728
rect 2651 7676 2661 7728
rect 2589 7666 2661 7676
rect 2899 7728 2971 7738
rect 2899 7676 2909 7728
rect 2961 7676 2971 7728
rect 2899 7666 2971 7676
rect 729 7548 801 7558
rect 729 7496 739 7548
rect 791 7496 801 7548
rect 729 7486 801 7496
rect 1039 7548 1111 7558
rect 1039 7496 1049 7548
rect 1101 7496 1111 7548
rect 1039 7486 1111 7496
rect 419 7368 491 7378
rect 419 7316 429 7368
rect 481 7316 491 7368
rect 419 7306 491 7316
rect 425 7082 485 7306
rect 735 7082 795 7486
rect 1045 7082 1105 7486
rect 1355 7082 1415 7666
rect 1665 7082 1725 7666
rect 1969 7548 2041 7558
rect 1969 7496 1979 7548
rect 2031 7496 2041 7548
rect 1969 7486 2041 7496
rect 2279 7548 2351 7558
rect 2279 7496 2289 7548
rect 2341 7496 2351 7548
rect 2279 7486 2351 7496
rect 1975 7082 2035 7486
rect 2285 7082 2345 7486
rect 2595 7082 2655 7666
rect 2905 7082 2965 7666
rect 3209 7368 3281 7378
rect 3209 7316 3219 7368
rect 3271 7316 3281 7368
rect 3209 7306 3281 7316
rect 3215 7082 3275 7306
rect 425 676 485 900
rect 419 666 491 676
rect 419 614 429 666
rect 481 614 491 666
rect 419 604 491 614
rect 735 496 795 900
rect 729 486 801 496
rect 729 434 739 486
rect 791 434 801 486
rect 729 424 801 434
rect 1045 316 1105 900
rect 1355 316 1415 900
rect 1665 496 1725 900
rect 1975 496 2035 900
rect 1659 486 1731 496
rect 1659 434 1669 486
rect 1721 434 1731 486
rect 1659 424 1731 434
rect 1969 486 2041 496
rect 1969 434 1979 486
rect 2031 434 2041 486
rect 1969 424 2041 434
rect 2285 316 2345 900
rect 2595 316 2655 900
rect 2905 676 2965 900
rect 3215 676 3275 900
rect 2899 666 2971 676
rect 2899 614 2909 666
rect 2961 614 2971 666
rect 2899 604 2971 614
rect 3209 666 3281 676
rect 3209 614 3219 666
rect 3271 614 3281 666
rect 3209 604 3281 614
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
rect 24 86 96 96
rect 24 34 34 86
rect 86 34 96 86
rect 24 24 96 34
<< via1 >>
rect 34 7939 86 7948
rect 34 7905 43 7939
rect 43 7905 77 7939
rect 77 7905 86 7939
rect 34 7896 86 7905
rect 1359 7676 1411 7728
rect 1669 7676 1721 7728
rect 2599 7676 2651 7728
rect 2909 7676 2961 7728
rect 739 7496 791 7548
rect 1049 7496 1101 7548
rect 429 7316 481 7368
rect 1979 7496 2031 7548
rect 2289 7496 2341 7548
rect 3219 7316 3271 7368
rect 429 614 481 666
rect 739 434 791 486
rect 1669 434 1721 486
rect 1979 434 2031 486
rect 2909 614 2961 666
rect 3219 614 3271 666
rect 1049 254 1101 306
rect 1359 254 1411 306
rect 2289 254 2341 306
rect 2599 254 2651 306
rect 34 77 86 86
rect 34 43 43 77
rect 43 43 77 77
rect 77 43 86 77
rect 34 34 86 43
<< metal2 >>
rect 0 7958 60 7972
rect 0 7948 96 7958
rect 0 7896 34 7948
rect 86 7896 96 7948
rect 0 7886 96 7896
rect 0 7872 60 7886
rect 1349 7732 1421 7738
rect 1659 7732 1731 7738
rect 2589 7732 2661 7738
rect 2899 7732 2971 7738
rect 1325 7728 1755 7732
rect 1325 7676 1359 7728
rect 1411 7676 1669 7728
rect 1721 7676 1755 7728
rect 1325 7672 1755 7676
rect 2565 7728 2995 7732
rect 2565 7676 2599 7728
rect 2651 7676 2909 7728
rect 2961 7676 2995 7728
rect 2565 7672 2995 7676
rect 1349 7666 1421 7672
rect 1659 7666 1731 7672
rect 2589 7666 2661 7672
rect 2899 7666 2971 7672
rect 729 7552 801 7558
rect 1039 7552 1111 7558
rect 1969 7552 2041 7558
rect 2279 7552 2351 7558
rect 705 7548 1135 7552
rect 705 7496 739 7548
rect 791 7496 1049 7548
rect 1101 7496 1135 7548
rect 705 7492 1135 7496
rect 1945 7548 2375 7552
rect 1945 7496 1979 7548
rect 2031 7496 2289 7548
rect 2341 7496 2375 7548
rect 1945 7492 2375 7496
rect 729 7486 801 7492
rect 1039 7486 1111 7492
rect 1969 7486 2041 7492
rect 2279 7486 2351 7492
rect 0 7368 3305 7392
rect 0 7316 429 7368
rect 481 7316 3219 7368
rect 3271 7316 3305 7368
rect 0 7292 3305 7316
rect 0 666 3305 690
rect 0 614 429 666
rect 481 614 2909 666
rect 2961 614 3219 666
rect 3271 614 3305 666
rect 0 590 3305 614
rect 729 490 801 496
rect 1659 490 1731 496
rect 1969 490 2041 496
rect 0 486 825 490
rect 0 434 739 486
rect 791 434 825 486
rect 0 430 825 434
rect 1635 486 2065 490
rect 1635 434 1669 486
rect 1721 434 1979 486
rect 2031 434 2065 486
rect 1635 430 2065 434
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
rect 0 96 60 110
rect 0 86 96 96
rect 0 34 34 86
rect 86 34 96 86
rect 0 24 96 34
rect 0 10 60 24
use vt_r0p35_l27p41  R0
timestamp 1700000000
transform 1 0 2935 0 1 3991
box -35 -3157 35 3157
use vt_r0p35_l27p41  R1
timestamp 1700000000
transform 1 0 2625 0 1 3991
box -35 -3157 35 3157
use vt_r0p35_l27p41  R2
timestamp 1700000000
transform 1 0 2315 0 1 3991
box -35 -3157 35 3157
use vt_r0p35_l27p41  R3
timestamp 1700000000
transform 1 0 2005 0 1 3991
box -35 -3157 35 3157
use vt_r0p35_l27p41  R4
timestamp 1700000000
transform 1 0 1695 0 1 3991
box -35 -3157 35 3157
use vt_r0p35_l27p41  R5
timestamp 1700000000
transform 1 0 1385 0 1 3991
box -35 -3157 35 3157
use vt_r0p35_l27p41  R6
timestamp 1700000000
transform 1 0 1075 0 1 3991
box -35 -3157 35 3157
use vt_r0p35_l27p41  R7
timestamp 1700000000
transform 1 0 765 0 1 3991
box -35 -3157 35 3157
use vt_r0p35_l27p41  RD0
timestamp 1700000000
transform 1 0 455 0 1 3991
box -35 -3157 35 3157
use vt_r0p35_l27p41  RD1
timestamp 1700000000
transform 1 0 3245 0 1 3991
box -35 -3157 35 3157
<< properties >>
string blocktype res
string devices RD0 R7 R6 R5 R4 R3 R2 R1 R0 RD1
string ring 0 0 3700 7982 120 p lv
string rows {RD0 R7 R6 R5 R4 R3 R2 R1 R0 RD1}
<< end >>
