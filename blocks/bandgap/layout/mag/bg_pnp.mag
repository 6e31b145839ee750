magic
tech sky130A
magscale 1 2
timestamp 1700000000
<< checkpaint >>
rect -900 -900 9400 8112
<< psubdiff >>
rect 0 7169 8500 7212
rect 0 7135 40 7169
rect 8460 7135 8500 7169
rect 0 7092 8500 7135
rect 0 6992 120 7092
rect 0 220 43 6992
rect 77 220 120 6992
rect 0 120 120 220
rect 8380 6992 8500 7092
rect 8380 220 8423 6992
rect 8457 220 8500 6992
rect 8380 120 8500 220
rect 0 77 8500 120
rect 0 43 40 77
rect 8460 43 8500 77
rect 0 0 8500 43
<< psubdiffcont >>
rect 40 7135 8460 7169
rect 43 220 77 6992
rect 8423 220 8457 6992
rect 40 43 8460 77
<< locali >>
rect 0 7169 8500 7212
rect 0 7135 40 7169
rect 8460 7135 8500 7169
rect 0 7092 8500 7135
rect 0 6992 120 7092
rect 0 220 43 6992
rect 77 220 120 6992
rect 960 6752 1100 7092
rect 2248 6752 2388 7092
rect 3536 6752 3676 7092
rect 4824 6752 4964 7092
rect 6112 6752 6252 7092
rect 7400 6752 7540 7092
rect 8380 6992 8500 7092
rect 960 6652 1100 6742
rect 2248 6652 2388 6742
rect 3536 6652 3676 6742
rect 4824 6652 4964 6742
rect 6112 6652 6252 6742
rect 7400 6652 7540 6742
rect 960 6512 1100 6602
rect 2248 6512 2388 6602
rect 3536 6512 3676 6602
rect 4824 6512 4964 6602
rect 6112 6512 6252 6602
rect 7400 6512 7540 6602
rect 960 5364 1100 5454
rect 2248 5364 2388 5454
rect 3536 5364 3676 5454
rect 4824 5364 4964 5454
rect 6112 5364 6252 5454
rect 7400 5364 7540 5454
rect 960 5224 1100 5314
rect 6112 5224 6252 5314
rect 7400 5224 7540 5314
rect 960 4076 1100 4166
rect 2248 4076 2388 4166
rect 3536 4076 3676 4166
rect 4824 4076 4964 4166
rect 6112 4076 6252 4166
rect 7400 4076 7540 4166
rect 960 3936 1100 4026
rect 7400 3936 7540 4026
rect 960 2788 1100 2878
rect 2248 2788 2388 2878
rect 3536 2788 3676 2878
rect 4824 2788 4964 2878
rect 6112 2788 6252 2878
rect 7400 2788 7540 2878
rect 960 2648 1100 2738
rect 6112 2648 6252 2738
rect 7400 2648 7540 2738
rect 960 1500 1100 1590
rect 2248 1500 2388 1590
rect 3536 1500 3676 1590
rect 4824 1500 4964 1590
rect 6112 1500 6252 1590
rect 7400 1500 7540 1590
rect 960 1360 1100 1450
rect 2248 1360 2388 1450
rect 3536 1360 3676 1450
rect 4824 1360 4964 1450
rect 6112 1360 6252 1450
rect 7400 1360 7540 1450
rect 0 120 120 220
rect 960 120 1100 460
rect 2248 120 2388 460
rect 3536 120 3676 460
rect 4824 120 4964 460
rect 6112 120 6252 460
rect 7400 120 7540 460
rect 8380 220 8423 6992
rect 8457 220 8500 6992
rect 8380 120 8500 220
rect 0 77 8500 120
rect 0 43 40 77
rect 8460 43 8500 77
rect 0 0 8500 43
<< viali >>
rect 43 7135 77 7169
rect 43 43 77 77
<< metal1 >>
rect 24 7178 96 7188
rect 24 7126 34 7178
rect 86 7126 96 7178
rect 24 7116 96 7126
rect 2282 4760 2354 4770
rect 2282 4708 2292 4760
rect 2344 4708 2354 4760
rect 2282 4698 2354 4708
rect 3570 4760 3642 4770
rect 3570 4708 3580 4760
rect 3632 4708 3642 4760
rect 3570 4698 3642 4708
rect 4858 4760 4930 4770
rect 4858 4708 4868 4760
rect 4920 4708 4930 4760
rect 4858 4698 4930 4708
rect 6146 3792 6218 3802
rect 6146 3740 6156 3792
rect 6208 3740 6218 3792
rect 6146 3730 6218 3740
rect 2282 3632 2354 3642
rect 2282 3580 2292 3632
rect 2344 3580 2354 3632
rect 2282 3570 2354 3580
rect 4858 3632 4930 3642
rect 4858 3580 4868 3632
rect 4920 3580 4930 3632
rect 4858 3570 4930 3580
rect 3570 3472 3642 3482
rect 3570 3420 3580 3472
rect 3632 3420 3642 3472
rect 3570 3410 3642 3420
rect 2282 2184 2354 2194
rect 2282 2132 2292 2184
rect 2344 2132 2354 2184
rect 2282 2122 2354 2132
rect 3570 2184 3642 2194
rect 3570 2132 3580 2184
rect 3632 2132 3642 2184
rect 3570 2122 3642 2132
rect 4858 2184 4930 2194
rect 4858 2132 4868 2184
rect 4920 2132 4930 2184
rect 4858 2122 4930 2132
rect 24 86 96 96
rect 24 34 34 86
rect 86 34 96 86
rect 24 24 96 34
<< via1 >>
rect 34 7169 86 7178
rect 34 7135 43 7169
rect 43 7135 77 7169
rect 77 7135 86 7169
rect 34 7126 86 7135
rect 2292 4708 2344 4760
rect 3580 4708 3632 4760
rect 4868 4708 4920 4760
rect 6156 3740 6208 3792
rect 2292 3580 2344 3632
rect 4868 3580 4920 3632
rect 3580 3420 3632 3472
rect 2292 2132 2344 2184
rect 3580 2132 3632 2184
rect 4868 2132 4920 2184
rect 34 77 86 86
rect 34 43 43 77
rect 43 43 77 77
rect 77 43 86 77
rect 34 34 86 43
<< metal2 >>
rect 0 7188 60 7202
rect 0 7178 96 7188
rect 0 7126 34 7178
rect 86 7126 96 7178
rect 0 7116 96 7126
rect 0 7102 60 7116
rect 2282 4764 2354 4770
rect 3570 4764 3642 4770
rect 4858 4764 4930 4770
rect 0 4760 4954 4764
rect 0 4708 2292 4760
rect 2344 4708 3580 4760
rect 3632 4708 4868 4760
rect 4920 4708 4954 4760
rect 0 4704 4954 4708
rect 2282 4698 2354 4704
rect 3570 4698 3642 4704
rect 4858 4698 4930 4704
rect 6146 3796 6218 3802
rect 0 3792 6242 3796
rect 0 3740 6156 3792
rect 6208 3740 6242 3792
rect 0 3736 6242 3740
rect 6146 3730 6218 3736
rect 2282 3636 2354 3642
rect 4858 3636 4930 3642
rect 0 3632 4954 3636
rect 0 3580 2292 3632
rect 2344 3580 4868 3632
rect 4920 3580 4954 3632
rect 0 3576 4954 3580
rect 2282 3570 2354 3576
rect 4858 3570 4930 3576
rect 3570 3476 3642 3482
rect 0 3472 3666 3476
rect 0 3420 3580 3472
rect 3632 3420 3666 3472
rect 0 3416 3666 3420
rect 3570 3410 3642 3416
rect 2282 2188 2354 2194
rect 3570 2188 3642 2194
rect 4858 2188 4930 2194
rect 0 2184 4954 2188
rect 0 2132 2292 2184
rect 2344 2132 3580 2184
rect 3632 2132 4868 2184
rect 4920 2132 4954 2184
rect 0 2128 4954 2132
rect 2282 2122 2354 2128
rect 3570 2122 3642 2128
rect 4858 2122 4930 2128
rect 0 96 60 110
rect 0 86 96 96
rect 0 34 34 86
rect 86 34 96 86
rect 0 24 96 34
rect 0 10 60 24
use sky130_fd_pr__rf_pnp_05v5_W3p40L3p40  Q1_0 $PDKPATH/libs.ref/sky130_fd_pr/mag
timestamp 1756970231
transform 1 0 2936 0 1 2936
box 0 0 1340 1340
use sky130_fd_pr__rf_pnp_05v5_W3p40L3p40  Q2_0
timestamp 1756970231
transform 1 0 1648 0 1 4224
box 0 0 1340 1340
use sky130_fd_pr__rf_pnp_05v5_W3p40L3p40  Q2_1
timestamp 1756970231
transform 1 0 2936 0 1 4224
box 0 0 1340 1340
use sky130_fd_pr__rf_pnp_05v5_W3p40L3p40  Q2_2
timestamp 1756970231
transform 1 0 4224 0 1 4224
box 0 0 1340 1340
use sky130_fd_pr__rf_pnp_05v5_W3p40L3p40  Q2_3
timestamp 1756970231
transform 1 0 1648 0 1 2936
box 0 0 1340 1340
use sky130_fd_pr__rf_pnp_05v5_W3p40L3p40  Q2_4
timestamp 1756970231
transform 1 0 4224 0 1 2936
box 0 0 1340 1340
use sky130_fd_pr__rf_pnp_05v5_W3p40L3p40  Q2_5
timestamp 1756970231
transform 1 0 1648 0 1 1648
box 0 0 1340 1340
use sky130_fd_pr__rf_pnp_05v5_W3p40L3p40  Q2_6
timestamp 1756970231
transform 1 0 2936 0 1 1648
box 0 0 1340 1340
use sky130_fd_pr__rf_pnp_05v5_W3p40L3p40  Q2_7
timestamp 1756970231
transform 1 0 4224 0 1 1648
box 0 0 1340 1340
use sky130_fd_pr__rf_pnp_05v5_W3p40L3p40  Q3_0
timestamp 1756970231
transform 1 0 5512 0 1 2936
box 0 0 1340 1340
use sky130_fd_pr__rf_pnp_05v5_W3p40L3p40  QD_0_0
timestamp 1756970231
transform 1 0 360 0 1 5512
box 0 0 1340 1340
use sky130_fd_pr__rf_pnp_05v5_W3p40L3p40  QD_0_1
timestamp 1756970231
transform 1 0 1648 0 1 5512
box 0 0 1340 1340
use sky130_fd_pr__rf_pnp_05v5_W3p40L3p40  QD_0_2
timestamp 1756970231
transform 1 0 2936 0 1 5512
box 0 0 1340 1340
use sky130_fd_pr__rf_pnp_05v5_W3p40L3p40  QD_0_3
timestamp 1756970231
transform 1 0 4224 0 1 5512
box 0 0 1340 1340
use sky130_fd_pr__rf_pnp_05v5_W3p40L3p40  QD_0_4
timestamp 1756970231
transform 1 0 5512 0 1 5512
box 0 0 1340 1340
use sky130_fd_pr__rf_pnp_05v5_W3p40L3p40  QD_0_5
timestamp 1756970231
transform 1 0 6800 0 1 5512
box 0 0 1340 1340
use sky130_fd_pr__rf_pnp_05v5_W3p40L3p40  QD_1_0
timestamp 1756970231
transform 1 0 360 0 1 4224
box 0 0 1340 1340
use sky130_fd_pr__rf_pnp_05v5_W3p40L3p40  QD_1_4
timestamp 1756970231
transform 1 0 5512 0 1 4224
box 0 0 1340 1340
use sky130_fd_pr__rf_pnp_05v5_W3p40L3p40  QD_1_5
timestamp 1756970231
transform 1 0 6800 0 1 4224
box 0 0 1340 1340
use sky130_fd_pr__rf_pnp_05v5_W3p40L3p40  QD_2_0
timestamp 1756970231
transform 1 0 360 0 1 2936
box 0 0 1340 1340
use sky130_fd_pr__rf_pnp_05v5_W3p40L3p40  QD_2_5
timestamp 1756970231
transform 1 0 6800 0 1 2936
box 0 0 1340 1340
use sky130_fd_pr__rf_pnp_05v5_W3p40L3p40  QD_3_0
timestamp 1756970231
transform 1 0 360 0 1 1648
box 0 0 1340 1340
use sky130_fd_pr__rf_pnp_05v5_W3p40L3p40  QD_3_4
timestamp 1756970231
transform 1 0 5512 0 1 1648
box 0 0 1340 1340
use sky130_fd_pr__rf_pnp_05v5_W3p40L3p40  QD_3_5
timestamp 1756970231
transform 1 0 6800 0 1 1648
box 0 0 1340 1340
use sky130_fd_pr__rf_pnp_05v5_W3p40L3p40  QD_4_0
timestamp 1756970231
transform 1 0 360 0 1 360
box 0 0 1340 1340
use sky130_fd_pr__rf_pnp_05v5_W3p40L3p40  QD_4_1
timestamp 1756970231
transform 1 0 1648 0 1 360
box 0 0 1340 1340
use sky130_fd_pr__rf_pnp_05v5_W3p40L3p40  QD_4_2
timestamp 1756970231
transform 1 0 2936 0 1 360
box 0 0 1340 1340
use sky130_fd_pr__rf_pnp_05v5_W3p40L3p40  QD_4_3
timestamp 1756970231
transform 1 0 4224 0 1 360
box 0 0 1340 1340
use sky130_fd_pr__rf_pnp_05v5_W3p40L3p40  QD_4_4
timestamp 1756970231
transform 1 0 5512 0 1 360
box 0 0 1340 1340
use sky130_fd_pr__rf_pnp_05v5_W3p40L3p40  QD_4_5
timestamp 1756970231
transform 1 0 6800 0 1 360
box 0 0 1340 1340
<< properties >>
string blocktype pnp
string devices QD_0_0 QD_0_1 QD_0_2 QD_0_3 QD_0_4 QD_0_5 QD_1_0 Q2_0 Q2_1 Q2_2 QD_1_4 QD_1_5 QD_2_0 Q2_3 Q1_0 Q2_4 Q3_0 QD_2_5 QD_3_0 Q2_5 Q2_6 Q2_7 QD_3_4 QD_3_5 QD_4_0 QD_4_1 QD_4_2 QD_4_3 QD_4_4 QD_4_5
string pnpgrid 360 360 1288 5 6
string ring 0 0 8500 7212 120 p lv
<< end >>
