magic
tech sky130A
timestamp 1700000000
<< checkpaint >>
rect -330 2970 11860 9450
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
rect 150 9989 13366 9995
rect 131 9986 13366 9989
rect 131 9984 12234 9986
rect 131 9956 136 9984
rect 164 9956 12234 9984
rect 131 9954 12234 9956
rect 12266 9954 13366 9986
rect 131 9951 13366 9954
rect 150 9945 13366 9951
rect 150 9839 13366 9845
rect 131 9836 13366 9839
rect 131 9834 7862 9836
rect 131 9806 136 9834
rect 164 9806 7862 9834
rect 131 9804 7862 9806
rect 7894 9804 10048 9836
rect 10080 9804 13366 9836
rect 131 9801 13366 9804
rect 150 9795 13366 9801
rect 150 9689 13366 9695
rect 131 9686 13366 9689
rect 131 9684 1304 9686
rect 131 9656 136 9684
rect 164 9656 1304 9684
rect 131 9654 1304 9656
rect 1336 9654 3490 9686
rect 3522 9654 5676 9686
rect 5708 9654 13366 9686
rect 131 9651 13366 9654
rect 150 9645 13366 9651
rect 300 6650 11230 6790
rect 300 4490 11230 4630
rect 300 2330 11230 2470
rect 100 414 300 450
rect 100 386 136 414
rect 164 386 300 414
rect 100 350 300 386
<< via3 >>
rect 12234 9954 12266 9986
rect 7862 9804 7894 9836
rect 10048 9804 10080 9836
rect 1304 9654 1336 9686
rect 3490 9654 3522 9686
rect 5676 9654 5708 9686
<< metal4 >>
rect 12150 9986 12350 10010
rect 12150 9954 12234 9986
rect 12266 9954 12350 9986
rect 7778 9836 7978 9860
rect 7778 9804 7862 9836
rect 7894 9804 7978 9836
rect 1220 9686 1420 9710
rect 1220 9654 1304 9686
rect 1336 9654 1420 9686
rect 1220 8730 1420 9654
rect 3406 9686 3606 9710
rect 3406 9654 3490 9686
rect 3522 9654 3606 9686
rect 3406 8730 3606 9654
rect 5592 9686 5792 9710
rect 5592 9654 5676 9686
rect 5708 9654 5792 9686
rect 5592 8730 5792 9654
rect 7778 8730 7978 9804
rect 9964 9836 10164 9860
rect 9964 9804 10048 9836
rect 10080 9804 10164 9836
rect 9964 8730 10164 9804
rect 1220 6570 1420 6870
rect 3406 6570 3606 6870
rect 5592 6570 5792 6870
rect 7778 6570 7978 6870
rect 9964 6570 10164 6870
rect 1220 4410 1420 4710
rect 3406 4410 3606 4710
rect 5592 4410 5792 4710
rect 7778 4410 7978 4710
rect 9964 4410 10164 4710
rect 1220 2250 1420 2550
rect 3406 2250 3606 2550
rect 5592 2250 5792 2550
rect 7778 2250 7978 2550
rect 9964 2250 10164 2550
rect 12150 2250 12350 9954
use ld_mim1_w20_l20_c100  CCN_0_0
timestamp 1700000000
transform 1 0 1393 0 1 1320
box -1093 -1020 1093 1020
use ld_mim1_w20_l20_c100  CCN_0_1
timestamp 1700000000
transform 1 0 1393 0 1 3480
box -1093 -1020 1093 1020
use ld_mim1_w20_l20_c100  CCN_0_2
timestamp 1700000000
transform 1 0 1393 0 1 5640
box -1093 -1020 1093 1020
use ld_mim1_w20_l20_c100  CCN_0_3
timestamp 1700000000
transform 1 0 1393 0 1 7800
box -1093 -1020 1093 1020
use ld_mim1_w20_l20_c100  CCN_1_0
timestamp 1700000000
transform 1 0 3579 0 1 1320
box -1093 -1020 1093 1020
use ld_mim1_w20_l20_c100  CCN_1_1
timestamp 1700000000
transform 1 0 3579 0 1 3480
box -1093 -1020 1093 1020
use ld_mim1_w20_l20_c100  CCN_1_2
timestamp 1700000000
transform 1 0 3579 0 1 5640
box -1093 -1020 1093 1020
use ld_mim1_w20_l20_c100  CCN_1_3
timestamp 1700000000
transform 1 0 3579 0 1 7800
box -1093 -1020 1093 1020
use ld_mim1_w20_l20_c100  CCN_2_0
timestamp 1700000000
transform 1 0 5765 0 1 1320
box -1093 -1020 1093 1020
use ld_mim1_w20_l20_c100  CCN_2_1
timestamp 1700000000
transform 1 0 5765 0 1 3480
box -1093 -1020 1093 1020
use ld_mim1_w20_l20_c100  CCN_2_2
timestamp 1700000000
transform 1 0 5765 0 1 5640
box -1093 -1020 1093 1020
use ld_mim1_w20_l20_c100  CCN_2_3
timestamp 1700000000
transform 1 0 5765 0 1 7800
box -1093 -1020 1093 1020
use ld_mim1_w20_l20_c100  CCP_3_0
timestamp 1700000000
transform 1 0 7951 0 1 1320
box -1093 -1020 1093 1020
use ld_mim1_w20_l20_c100  CCP_3_1
timestamp 1700000000
transform 1 0 7951 0 1 3480
box -1093 -1020 1093 1020
use ld_mim1_w20_l20_c100  CCP_3_2
timestamp 1700000000
transform 1 0 7951 0 1 5640
box -1093 -1020 1093 1020
use ld_mim1_w20_l20_c100  CCP_3_3
timestamp 1700000000
transform 1 0 7951 0 1 7800
box -1093 -1020 1093 1020
use ld_mim1_w20_l20_c100  CCP_4_0
timestamp 1700000000
transform 1 0 10137 0 1 1320
box -1093 -1020 1093 1020
use ld_mim1_w20_l20_c100  CCP_4_1
timestamp 1700000000
transform 1 0 10137 0 1 3480
box -1093 -1020 1093 1020
use ld_mim1_w20_l20_c100  CCP_4_2
timestamp 1700000000
transform 1 0 10137 0 1 5640
box -1093 -1020 1093 1020
use ld_mim1_w20_l20_c100  CCP_4_3
timestamp 1700000000
transform 1 0 10137 0 1 7800
box -1093 -1020 1093 1020
use ld_mim1_w20_l20_c100  CM_5_0
timestamp 1700000000
transform 1 0 12323 0 1 1320
box -1093 -1020 1093 1020
<< properties >>
string blocktype cap
string devices CCN_0_0 CCN_0_1 CCN_0_2 CCN_0_3 CCN_1_0 CCN_1_1 CCN_1_2 CCN_1_3 CCN_2_0 CCN_2_1 CCN_2_2 CCN_2_3 CCP_3_0 CCP_3_1 CCP_3_2 CCP_3_3 CCP_4_0 CCP_4_1 CCP_4_2 CCP_4_3 CM_5_0
<< end >>
