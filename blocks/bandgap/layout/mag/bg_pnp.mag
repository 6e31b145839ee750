magic
tech sky130A
magscale 1 2
timestamp 1797389226
<< checkpaint >>
rect -900 -900 9400 8112
<< psubdiff >>
rect 0 7172 8500 7212
rect 0 7169 43 7172
rect 77 7169 8423 7172
rect 8457 7169 8500 7172
rect 0 7135 40 7169
rect 8460 7135 8500 7169
rect 0 77 43 7135
rect 77 7092 8423 7135
rect 77 120 120 7092
rect 8380 120 8423 7092
rect 77 77 8423 120
rect 8457 77 8500 7135
rect 0 43 40 77
rect 8460 43 8500 77
rect 0 40 43 43
rect 77 40 8423 43
rect 8457 40 8500 43
rect 0 0 8500 40
<< psubdiffcont >>
rect 43 7169 77 7172
rect 8423 7169 8457 7172
rect 40 7135 8460 7169
rect 43 77 77 7135
rect 8423 77 8457 7135
rect 40 43 8460 77
rect 43 40 77 43
rect 8423 40 8457 43
<< locali >>
rect 0 7182 8500 7212
rect 0 7122 30 7182
rect 90 7172 8500 7182
rect 90 7169 8423 7172
rect 8457 7169 8500 7172
rect 8460 7135 8500 7169
rect 90 7122 8423 7135
rect 0 90 43 7122
rect 77 7092 8423 7122
rect 77 120 120 7092
rect 960 6752 1100 7092
rect 2248 6752 2388 7092
rect 3536 6752 3676 7092
rect 4824 6752 4964 7092
rect 6112 6752 6252 7092
rect 7400 6752 7540 7092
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
rect 960 120 1100 460
rect 2248 120 2388 460
rect 3536 120 3676 460
rect 4824 120 4964 460
rect 6112 120 6252 460
rect 7400 120 7540 460
rect 8380 120 8423 7092
rect 77 90 8423 120
rect 0 30 30 90
rect 90 77 8423 90
rect 8457 77 8500 7135
rect 8460 43 8500 77
rect 90 40 8423 43
rect 8457 40 8500 43
rect 90 30 8500 40
rect 0 0 8500 30
<< viali >>
rect 30 7172 90 7182
rect 30 7169 43 7172
rect 43 7169 77 7172
rect 77 7169 90 7172
rect 30 7135 40 7169
rect 40 7135 90 7169
rect 30 7122 43 7135
rect 43 7122 77 7135
rect 77 7122 90 7135
rect 30 77 43 90
rect 43 77 77 90
rect 77 77 90 90
rect 30 43 40 77
rect 40 43 90 77
rect 30 40 43 43
rect 43 40 77 43
rect 77 40 90 43
rect 30 30 90 40
<< via1 >>
rect 28 7182 92 7184
rect 28 7122 30 7182
rect 30 7122 90 7182
rect 90 7122 92 7182
rect 28 7120 92 7122
rect 2286 4702 2350 4766
rect 3574 4702 3638 4766
rect 4862 4702 4926 4766
rect 6150 3734 6214 3798
rect 2286 3574 2350 3638
rect 4862 3574 4926 3638
rect 3574 3414 3638 3478
rect 2286 2126 2350 2190
rect 3574 2126 3638 2190
rect 4862 2126 4926 2190
rect 28 90 92 92
rect 28 30 30 90
rect 30 30 90 90
rect 90 30 92 90
rect 28 28 92 30
<< metal2 >>
rect 0 7184 60 7202
rect 0 7120 28 7184
rect 0 7102 60 7120
rect 0 4704 2286 4764
rect 2350 4704 3574 4764
rect 3638 4704 4862 4764
rect 4926 4704 4954 4764
rect 0 3736 6150 3796
rect 6214 3736 6242 3796
rect 0 3576 2286 3636
rect 2350 3576 4862 3636
rect 4926 3576 4954 3636
rect 0 3416 3574 3476
rect 3638 3416 3666 3476
rect 0 2128 2286 2188
rect 2350 2128 3574 2188
rect 3638 2128 4862 2188
rect 4926 2128 4954 2188
rect 0 92 60 110
rect 0 28 28 92
rect 0 10 60 28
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
