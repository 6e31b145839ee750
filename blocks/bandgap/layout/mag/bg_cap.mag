magic
tech sky130A
timestamp 1700000000
<< checkpaint >>
rect -330 -330 20604 9450
<< metal2 >>
rect 381 9035 419 9039
rect 0 9034 419 9035
rect 0 9006 386 9034
rect 414 9006 419 9034
rect 0 9005 419 9006
rect 381 9001 419 9005
rect 0 419 150 425
rect 0 414 169 419
rect 0 386 136 414
rect 164 386 169 414
rect 0 381 169 386
rect 0 375 150 381
<< via2 >>
rect 386 9006 414 9034
rect 136 386 164 414
<< metal3 >>
rect 374 9036 426 9046
rect 374 9004 384 9036
rect 416 9004 426 9036
rect 374 8994 426 9004
rect 300 6650 19974 6790
rect 300 4490 19974 4630
rect 300 2330 19974 2470
rect 100 414 300 450
rect 100 386 136 414
rect 164 386 300 414
rect 100 350 300 386
<< via3 >>
rect 384 9034 416 9036
rect 384 9006 386 9034
rect 386 9006 414 9034
rect 414 9006 416 9034
rect 384 9004 416 9006
<< metal4 >>
rect 1220 9120 1420 9190
rect 3406 9120 3606 9190
rect 5592 9120 5792 9190
rect 7778 9120 7978 9190
rect 9964 9120 10164 9190
rect 12150 9120 12350 9190
rect 14336 9120 14536 9190
rect 16522 9120 16722 9190
rect 18708 9120 18908 9190
rect 400 9040 19874 9120
rect 380 9036 19874 9040
rect 380 9004 384 9036
rect 416 9004 19874 9036
rect 380 9000 19874 9004
rect 400 8920 19874 9000
rect 1220 8730 1420 8920
rect 3406 8730 3606 8920
rect 5592 8730 5792 8920
rect 7778 8730 7978 8920
rect 9964 8730 10164 8920
rect 12150 8730 12350 8920
rect 14336 8730 14536 8920
rect 16522 8730 16722 8920
rect 18708 8730 18908 8920
rect 1220 6570 1420 6870
rect 3406 6570 3606 6870
rect 5592 6570 5792 6870
rect 7778 6570 7978 6870
rect 9964 6570 10164 6870
rect 12150 6570 12350 6870
rect 14336 6570 14536 6870
rect 16522 6570 16722 6870
rect 18708 6570 18908 6870
rect 1220 4410 1420 4710
rect 3406 4410 3606 4710
rect 5592 4410 5792 4710
rect 7778 4410 7978 4710
rect 9964 4410 10164 4710
rect 12150 4410 12350 4710
rect 14336 4410 14536 4710
rect 16522 4410 16722 4710
rect 18708 4410 18908 4710
rect 1220 2250 1420 2550
rect 3406 2250 3606 2550
rect 5592 2250 5792 2550
rect 7778 2250 7978 2550
rect 9964 2250 10164 2550
rect 12150 2250 12350 2550
rect 14336 2250 14536 2550
rect 16522 2250 16722 2550
rect 18708 2250 18908 2550
use bg_mim_w20_l20  C_0_0
timestamp 1700000000
transform 1 0 1393 0 1 1320
box -1093 -1020 1093 1020
use bg_mim_w20_l20  C_0_1
timestamp 1700000000
transform 1 0 3579 0 1 1320
box -1093 -1020 1093 1020
use bg_mim_w20_l20  C_0_2
timestamp 1700000000
transform 1 0 5765 0 1 1320
box -1093 -1020 1093 1020
use bg_mim_w20_l20  C_0_3
timestamp 1700000000
transform 1 0 7951 0 1 1320
box -1093 -1020 1093 1020
use bg_mim_w20_l20  C_0_4
timestamp 1700000000
transform 1 0 10137 0 1 1320
box -1093 -1020 1093 1020
use bg_mim_w20_l20  C_0_5
timestamp 1700000000
transform 1 0 12323 0 1 1320
box -1093 -1020 1093 1020
use bg_mim_w20_l20  C_0_6
timestamp 1700000000
transform 1 0 14509 0 1 1320
box -1093 -1020 1093 1020
use bg_mim_w20_l20  C_0_7
timestamp 1700000000
transform 1 0 16695 0 1 1320
box -1093 -1020 1093 1020
use bg_mim_w20_l20  C_0_8
timestamp 1700000000
transform 1 0 18881 0 1 1320
box -1093 -1020 1093 1020
use bg_mim_w20_l20  C_1_0
timestamp 1700000000
transform 1 0 1393 0 1 3480
box -1093 -1020 1093 1020
use bg_mim_w20_l20  C_1_1
timestamp 1700000000
transform 1 0 3579 0 1 3480
box -1093 -1020 1093 1020
use bg_mim_w20_l20  C_1_2
timestamp 1700000000
transform 1 0 5765 0 1 3480
box -1093 -1020 1093 1020
use bg_mim_w20_l20  C_1_3
timestamp 1700000000
transform 1 0 7951 0 1 3480
box -1093 -1020 1093 1020
use bg_mim_w20_l20  C_1_4
timestamp 1700000000
transform 1 0 10137 0 1 3480
box -1093 -1020 1093 1020
use bg_mim_w20_l20  C_1_5
timestamp 1700000000
transform 1 0 12323 0 1 3480
box -1093 -1020 1093 1020
use bg_mim_w20_l20  C_1_6
timestamp 1700000000
transform 1 0 14509 0 1 3480
box -1093 -1020 1093 1020
use bg_mim_w20_l20  C_1_7
timestamp 1700000000
transform 1 0 16695 0 1 3480
box -1093 -1020 1093 1020
use bg_mim_w20_l20  C_1_8
timestamp 1700000000
transform 1 0 18881 0 1 3480
box -1093 -1020 1093 1020
use bg_mim_w20_l20  C_2_0
timestamp 1700000000
transform 1 0 1393 0 1 5640
box -1093 -1020 1093 1020
use bg_mim_w20_l20  C_2_1
timestamp 1700000000
transform 1 0 3579 0 1 5640
box -1093 -1020 1093 1020
use bg_mim_w20_l20  C_2_2
timestamp 1700000000
transform 1 0 5765 0 1 5640
box -1093 -1020 1093 1020
use bg_mim_w20_l20  C_2_3
timestamp 1700000000
transform 1 0 7951 0 1 5640
box -1093 -1020 1093 1020
use bg_mim_w20_l20  C_2_4
timestamp 1700000000
transform 1 0 10137 0 1 5640
box -1093 -1020 1093 1020
use bg_mim_w20_l20  C_2_5
timestamp 1700000000
transform 1 0 12323 0 1 5640
box -1093 -1020 1093 1020
use bg_mim_w20_l20  C_2_6
timestamp 1700000000
transform 1 0 14509 0 1 5640
box -1093 -1020 1093 1020
use bg_mim_w20_l20  C_2_7
timestamp 1700000000
transform 1 0 16695 0 1 5640
box -1093 -1020 1093 1020
use bg_mim_w20_l20  C_2_8
timestamp 1700000000
transform 1 0 18881 0 1 5640
box -1093 -1020 1093 1020
use bg_mim_w20_l20  C_3_0
timestamp 1700000000
transform 1 0 1393 0 1 7800
box -1093 -1020 1093 1020
use bg_mim_w20_l20  C_3_1
timestamp 1700000000
transform 1 0 3579 0 1 7800
box -1093 -1020 1093 1020
use bg_mim_w20_l20  C_3_2
timestamp 1700000000
transform 1 0 5765 0 1 7800
box -1093 -1020 1093 1020
use bg_mim_w20_l20  C_3_3
timestamp 1700000000
transform 1 0 7951 0 1 7800
box -1093 -1020 1093 1020
use bg_mim_w20_l20  C_3_4
timestamp 1700000000
transform 1 0 10137 0 1 7800
box -1093 -1020 1093 1020
use bg_mim_w20_l20  C_3_5
timestamp 1700000000
transform 1 0 12323 0 1 7800
box -1093 -1020 1093 1020
use bg_mim_w20_l20  C_3_6
timestamp 1700000000
transform 1 0 14509 0 1 7800
box -1093 -1020 1093 1020
use bg_mim_w20_l20  C_3_7
timestamp 1700000000
transform 1 0 16695 0 1 7800
box -1093 -1020 1093 1020
use bg_mim_w20_l20  C_3_8
timestamp 1700000000
transform 1 0 18881 0 1 7800
box -1093 -1020 1093 1020
<< properties >>
string blocktype cap
string devices C_0_0 C_0_1 C_0_2 C_0_3 C_0_4 C_0_5 C_0_6 C_0_7 C_0_8 C_1_0 C_1_1 C_1_2 C_1_3 C_1_4 C_1_5 C_1_6 C_1_7 C_1_8 C_2_0 C_2_1 C_2_2 C_2_3 C_2_4 C_2_5 C_2_6 C_2_7 C_2_8 C_3_0 C_3_1 C_3_2 C_3_3 C_3_4 C_3_5 C_3_6 C_3_7 C_3_8
<< end >>
