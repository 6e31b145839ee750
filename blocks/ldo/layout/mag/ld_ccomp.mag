magic
tech sky130A
timestamp 1700000000
<< checkpaint >>
rect 1856 2970 14046 9450
rect -330 -330 14046 2970
<< metal2 >>
rect 131 9985 169 9989
rect 0 9984 169 9985
rect 0 9956 136 9984
rect 164 9956 169 9984
rect 0 9955 169 9956
rect 131 9951 169 9955
rect 131 9835 169 9839
rect 0 9834 169 9835
rect 0 9806 136 9834
rect 164 9806 169 9834
rect 0 9805 169 9806
rect 131 9801 169 9805
rect 131 9685 169 9689
rect 0 9684 169 9685
rect 0 9656 136 9684
rect 164 9656 169 9684
rect 0 9655 169 9656
rect 131 9651 169 9655
rect 0 419 150 425
rect 0 414 169 419
rect 0 386 136 414
rect 164 386 169 414
rect 0 381 169 386
rect 0 375 150 381
<< via2 >>
rect 136 9956 164 9984
rect 136 9806 164 9834
rect 136 9656 164 9684
rect 136 386 164 414
<< metal3 >>
rect 120 9986 12290 9995
rect 120 9984 7862 9986
rect 120 9956 136 9984
rect 164 9956 7862 9984
rect 120 9954 7862 9956
rect 7894 9954 10048 9986
rect 10080 9954 12234 9986
rect 12266 9954 12290 9986
rect 120 9945 12290 9954
rect 120 9836 5732 9845
rect 120 9834 3490 9836
rect 120 9806 136 9834
rect 164 9806 3490 9834
rect 120 9804 3490 9806
rect 3522 9804 5676 9836
rect 5708 9804 5732 9836
rect 120 9795 5732 9804
rect 120 9686 1360 9695
rect 120 9684 1304 9686
rect 120 9656 136 9684
rect 164 9656 1304 9684
rect 120 9654 1304 9656
rect 1336 9654 1360 9686
rect 120 9645 1360 9654
rect 2486 6650 13416 6790
rect 2486 4490 13416 4630
rect 2486 2330 13416 2470
rect 100 414 300 450
rect 100 386 136 414
rect 164 386 300 414
rect 100 350 300 386
<< via3 >>
rect 7862 9954 7894 9986
rect 10048 9954 10080 9986
rect 12234 9954 12266 9986
rect 3490 9804 3522 9836
rect 5676 9804 5708 9836
rect 1304 9654 1336 9686
<< metal4 >>
rect 7778 9986 7978 10010
rect 7778 9954 7862 9986
rect 7894 9954 7978 9986
rect 3406 9836 3606 9860
rect 3406 9804 3490 9836
rect 3522 9804 3606 9836
rect 1220 9686 1420 9710
rect 1220 9654 1304 9686
rect 1336 9654 1420 9686
rect 1220 2250 1420 9654
rect 3406 8730 3606 9804
rect 5592 9836 5792 9860
rect 5592 9804 5676 9836
rect 5708 9804 5792 9836
rect 5592 8730 5792 9804
rect 7778 8730 7978 9954
rect 9964 9986 10164 10010
rect 9964 9954 10048 9986
rect 10080 9954 10164 9986
rect 9964 8730 10164 9954
rect 12150 9986 12350 10010
rect 12150 9954 12234 9986
rect 12266 9954 12350 9986
rect 12150 8730 12350 9954
rect 3406 6570 3606 6870
rect 5592 6570 5792 6870
rect 7778 6570 7978 6870
rect 9964 6570 10164 6870
rect 12150 6570 12350 6870
rect 3406 4410 3606 4710
rect 5592 4410 5792 4710
rect 7778 4410 7978 4710
rect 9964 4410 10164 4710
rect 12150 4410 12350 4710
rect 3406 2250 3606 2550
rect 5592 2250 5792 2550
rect 7778 2250 7978 2550
rect 9964 2250 10164 2550
rect 12150 2250 12350 2550
use ld_mim1_w20_l20_c10  CCN_3_0
timestamp 1700000000
transform 1 0 7951 0 1 1320
box -1093 -1020 1093 1020
use ld_mim1_w20_l20_c10  CCN_3_1
timestamp 1700000000
transform 1 0 7951 0 1 3480
box -1093 -1020 1093 1020
use ld_mim1_w20_l20_c10  CCN_3_2
timestamp 1700000000
transform 1 0 7951 0 1 5640
box -1093 -1020 1093 1020
use ld_mim1_w20_l20_c10  CCN_3_3
timestamp 1700000000
transform 1 0 7951 0 1 7800
box -1093 -1020 1093 1020
use ld_mim1_w20_l20_c10  CCN_4_0
timestamp 1700000000
transform 1 0 10137 0 1 1320
box -1093 -1020 1093 1020
use ld_mim1_w20_l20_c10  CCN_4_1
timestamp 1700000000
transform 1 0 10137 0 1 3480
box -1093 -1020 1093 1020
use ld_mim1_w20_l20_c10  CCN_4_2
timestamp 1700000000
transform 1 0 10137 0 1 5640
box -1093 -1020 1093 1020
use ld_mim1_w20_l20_c10  CCN_4_3
timestamp 1700000000
transform 1 0 10137 0 1 7800
box -1093 -1020 1093 1020
use ld_mim1_w20_l20_c10  CCN_5_0
timestamp 1700000000
transform 1 0 12323 0 1 1320
box -1093 -1020 1093 1020
use ld_mim1_w20_l20_c10  CCN_5_1
timestamp 1700000000
transform 1 0 12323 0 1 3480
box -1093 -1020 1093 1020
use ld_mim1_w20_l20_c10  CCN_5_2
timestamp 1700000000
transform 1 0 12323 0 1 5640
box -1093 -1020 1093 1020
use ld_mim1_w20_l20_c10  CCN_5_3
timestamp 1700000000
transform 1 0 12323 0 1 7800
box -1093 -1020 1093 1020
use ld_mim1_w20_l20_c10  CCP_1_0
timestamp 1700000000
transform 1 0 3579 0 1 1320
box -1093 -1020 1093 1020
use ld_mim1_w20_l20_c10  CCP_1_1
timestamp 1700000000
transform 1 0 3579 0 1 3480
box -1093 -1020 1093 1020
use ld_mim1_w20_l20_c10  CCP_1_2
timestamp 1700000000
transform 1 0 3579 0 1 5640
box -1093 -1020 1093 1020
use ld_mim1_w20_l20_c10  CCP_1_3
timestamp 1700000000
transform 1 0 3579 0 1 7800
box -1093 -1020 1093 1020
use ld_mim1_w20_l20_c10  CCP_2_0
timestamp 1700000000
transform 1 0 5765 0 1 1320
box -1093 -1020 1093 1020
use ld_mim1_w20_l20_c10  CCP_2_1
timestamp 1700000000
transform 1 0 5765 0 1 3480
box -1093 -1020 1093 1020
use ld_mim1_w20_l20_c10  CCP_2_2
timestamp 1700000000
transform 1 0 5765 0 1 5640
box -1093 -1020 1093 1020
use ld_mim1_w20_l20_c10  CCP_2_3
timestamp 1700000000
transform 1 0 5765 0 1 7800
box -1093 -1020 1093 1020
use ld_mim1_w20_l20_c10  CM_0_0
timestamp 1700000000
transform 1 0 1393 0 1 1320
box -1093 -1020 1093 1020
<< properties >>
string blocktype cap
string devices CM_0_0 CCP_1_0 CCP_1_1 CCP_1_2 CCP_1_3 CCP_2_0 CCP_2_1 CCP_2_2 CCP_2_3 CCN_3_0 CCN_3_1 CCN_3_2 CCN_3_3 CCN_4_0 CCN_4_1 CCN_4_2 CCN_4_3 CCN_5_0 CCN_5_1 CCN_5_2 CCN_5_3
<< end >>
