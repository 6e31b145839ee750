magic
tech sky130A
timestamp 1797389226
<< checkpaint >>
rect -330 -330 11860 9090
<< metal2 >>
rect 0 8645 380 8675
rect 0 420 150 425
rect 0 380 130 420
rect 0 375 150 380
<< via2 >>
rect 380 8640 420 8680
rect 130 380 170 420
<< metal3 >>
rect 100 420 300 450
rect 100 380 130 420
rect 170 380 300 420
rect 100 350 300 380
<< via3 >>
rect 380 8640 420 8680
<< metal4 >>
rect 400 8680 11130 8760
rect 420 8640 11130 8680
rect 400 8560 11130 8640
rect 1220 8370 1420 8560
rect 3406 8370 3606 8560
rect 5592 8370 5792 8560
rect 7778 8370 7978 8560
rect 9964 8370 10164 8560
rect 1220 6330 1420 6510
rect 3406 6330 3606 6510
rect 5592 6330 5792 6510
rect 7778 6330 7978 6510
rect 9964 6330 10164 6510
rect 1220 4290 1420 4470
rect 3406 4290 3606 4470
rect 5592 4290 5792 4470
rect 7778 4290 7978 4470
rect 9964 4290 10164 4470
rect 1220 2250 1420 2430
rect 3406 2250 3606 2430
rect 5592 2250 5792 2430
rect 7778 2250 7978 2430
rect 9964 2250 10164 2430
use bg_mim_w20_l20  C_0_0
timestamp 1797389226
transform 1 0 1393 0 1 1320
box -1093 -1020 1093 1020
use bg_mim_w20_l20  C_0_1
timestamp 1797389226
transform 1 0 3579 0 1 1320
box -1093 -1020 1093 1020
use bg_mim_w20_l20  C_0_2
timestamp 1797389226
transform 1 0 5765 0 1 1320
box -1093 -1020 1093 1020
use bg_mim_w20_l20  C_0_3
timestamp 1797389226
transform 1 0 7951 0 1 1320
box -1093 -1020 1093 1020
use bg_mim_w20_l20  C_0_4
timestamp 1797389226
transform 1 0 10137 0 1 1320
box -1093 -1020 1093 1020
use bg_mim_w20_l20  C_1_0
timestamp 1797389226
transform 1 0 1393 0 1 3360
box -1093 -1020 1093 1020
use bg_mim_w20_l20  C_1_1
timestamp 1797389226
transform 1 0 3579 0 1 3360
box -1093 -1020 1093 1020
use bg_mim_w20_l20  C_1_2
timestamp 1797389226
transform 1 0 5765 0 1 3360
box -1093 -1020 1093 1020
use bg_mim_w20_l20  C_1_3
timestamp 1797389226
transform 1 0 7951 0 1 3360
box -1093 -1020 1093 1020
use bg_mim_w20_l20  C_1_4
timestamp 1797389226
transform 1 0 10137 0 1 3360
box -1093 -1020 1093 1020
use bg_mim_w20_l20  C_2_0
timestamp 1797389226
transform 1 0 1393 0 1 5400
box -1093 -1020 1093 1020
use bg_mim_w20_l20  C_2_1
timestamp 1797389226
transform 1 0 3579 0 1 5400
box -1093 -1020 1093 1020
use bg_mim_w20_l20  C_2_2
timestamp 1797389226
transform 1 0 5765 0 1 5400
box -1093 -1020 1093 1020
use bg_mim_w20_l20  C_2_3
timestamp 1797389226
transform 1 0 7951 0 1 5400
box -1093 -1020 1093 1020
use bg_mim_w20_l20  C_2_4
timestamp 1797389226
transform 1 0 10137 0 1 5400
box -1093 -1020 1093 1020
use bg_mim_w20_l20  C_3_0
timestamp 1797389226
transform 1 0 1393 0 1 7440
box -1093 -1020 1093 1020
use bg_mim_w20_l20  C_3_1
timestamp 1797389226
transform 1 0 3579 0 1 7440
box -1093 -1020 1093 1020
use bg_mim_w20_l20  C_3_2
timestamp 1797389226
transform 1 0 5765 0 1 7440
box -1093 -1020 1093 1020
use bg_mim_w20_l20  C_3_3
timestamp 1797389226
transform 1 0 7951 0 1 7440
box -1093 -1020 1093 1020
use bg_mim_w20_l20  C_3_4
timestamp 1797389226
transform 1 0 10137 0 1 7440
box -1093 -1020 1093 1020
<< properties >>
string blocktype cap
string devices C_0_0 C_0_1 C_0_2 C_0_3 C_0_4 C_1_0 C_1_1 C_1_2 C_1_3 C_1_4 C_2_0 C_2_1 C_2_2 C_2_3 C_2_4 C_3_0 C_3_1 C_3_2 C_3_3 C_3_4
<< end >>
