magic
tech sky130A
magscale 1 2
timestamp 1700000000
<< checkpaint >>
rect -876 -662 19620 2104
<< nwell >>
rect -120 -120 18864 1431
<< mvnsubdiff >>
rect 0 1268 18744 1311
rect 0 1234 40 1268
rect 18704 1234 18744 1268
rect 0 1191 18744 1234
rect 0 1091 120 1191
rect 0 220 43 1091
rect 77 220 120 1091
rect 0 120 120 220
rect 4716 1091 4836 1191
rect 4716 220 4759 1091
rect 4793 220 4836 1091
rect 4716 120 4836 220
rect 9312 1091 9432 1191
rect 9312 220 9355 1091
rect 9389 220 9432 1091
rect 9312 120 9432 220
rect 13908 1091 14028 1191
rect 13908 220 13951 1091
rect 13985 220 14028 1091
rect 13908 120 14028 220
rect 18624 1091 18744 1191
rect 18624 220 18667 1091
rect 18701 220 18744 1091
rect 18624 120 18744 220
rect 0 77 18744 120
rect 0 43 40 77
rect 18704 43 18744 77
rect 0 0 18744 43
<< mvnsubdiffcont >>
rect 40 1234 18704 1268
rect 43 220 77 1091
rect 4759 220 4793 1091
rect 9355 220 9389 1091
rect 13951 220 13985 1091
rect 18667 220 18701 1091
rect 40 43 18704 77
<< locali >>
rect 0 1268 18744 1311
rect 0 1234 40 1268
rect 18704 1234 18744 1268
rect 0 1191 18744 1234
rect 0 1091 120 1191
rect 0 220 43 1091
rect 77 220 120 1091
rect 0 120 120 220
rect 4716 1091 4836 1191
rect 4716 220 4759 1091
rect 4793 220 4836 1091
rect 4716 120 4836 220
rect 9312 1091 9432 1191
rect 9312 220 9355 1091
rect 9389 220 9432 1091
rect 9312 120 9432 220
rect 13908 1091 14028 1191
rect 13908 220 13951 1091
rect 13985 220 14028 1091
rect 13908 120 14028 220
rect 18624 1091 18744 1191
rect 18624 220 18667 1091
rect 18701 220 18744 1091
rect 18624 120 18744 220
rect 0 77 18744 120
rect 0 43 40 77
rect 18704 43 18744 77
rect 0 0 18744 43
<< viali >>
rect 18667 1234 18701 1268
rect 18667 43 18701 77
<< metal1 >>
rect 18648 1277 18720 1287
rect 18648 1225 18658 1277
rect 18710 1225 18720 1277
rect 18648 1215 18720 1225
rect 2442 1057 2514 1067
rect 2442 1005 2452 1057
rect 2504 1005 2514 1057
rect 2442 995 2514 1005
rect 7038 1057 7110 1067
rect 7038 1005 7048 1057
rect 7100 1005 7110 1057
rect 7038 995 7110 1005
rect 11634 1057 11706 1067
rect 11634 1005 11644 1057
rect 11696 1005 11706 1057
rect 11634 995 11706 1005
rect 16230 1057 16302 1067
rect 16230 1005 16240 1057
rect 16292 1005 16302 1057
rect 16230 995 16302 1005
rect 2448 791 2508 995
rect 7044 791 7104 995
rect 11640 791 11700 995
rect 16236 791 16296 995
rect 399 496 459 720
rect 393 486 465 496
rect 393 434 403 486
rect 455 434 465 486
rect 393 424 465 434
rect 4497 316 4557 720
rect 4995 316 5055 720
rect 9093 316 9153 720
rect 9591 316 9651 720
rect 13689 316 13749 720
rect 14187 316 14247 720
rect 18285 316 18345 720
rect 4491 306 4563 316
rect 4491 254 4501 306
rect 4553 254 4563 306
rect 4491 244 4563 254
rect 4989 306 5061 316
rect 4989 254 4999 306
rect 5051 254 5061 306
rect 4989 244 5061 254
rect 9087 306 9159 316
rect 9087 254 9097 306
rect 9149 254 9159 306
rect 9087 244 9159 254
rect 9585 306 9657 316
rect 9585 254 9595 306
rect 9647 254 9657 306
rect 9585 244 9657 254
rect 13683 306 13755 316
rect 13683 254 13693 306
rect 13745 254 13755 306
rect 13683 244 13755 254
rect 14181 306 14253 316
rect 14181 254 14191 306
rect 14243 254 14253 306
rect 14181 244 14253 254
rect 18279 306 18351 316
rect 18279 254 18289 306
rect 18341 254 18351 306
rect 18279 244 18351 254
rect 18648 86 18720 96
rect 18648 34 18658 86
rect 18710 34 18720 86
rect 18648 24 18720 34
<< via1 >>
rect 18658 1268 18710 1277
rect 18658 1234 18667 1268
rect 18667 1234 18701 1268
rect 18701 1234 18710 1268
rect 18658 1225 18710 1234
rect 2452 1005 2504 1057
rect 7048 1005 7100 1057
rect 11644 1005 11696 1057
rect 16240 1005 16292 1057
rect 403 434 455 486
rect 4501 254 4553 306
rect 4999 254 5051 306
rect 9097 254 9149 306
rect 9595 254 9647 306
rect 13693 254 13745 306
rect 14191 254 14243 306
rect 18289 254 18341 306
rect 18658 77 18710 86
rect 18658 43 18667 77
rect 18667 43 18701 77
rect 18701 43 18710 77
rect 18658 34 18710 43
<< metal2 >>
rect 18684 1287 18864 1301
rect 18648 1277 18864 1287
rect 18648 1225 18658 1277
rect 18710 1225 18864 1277
rect 18648 1215 18864 1225
rect 18684 1201 18864 1215
rect 2418 1057 18864 1081
rect 2418 1005 2452 1057
rect 2504 1005 7048 1057
rect 7100 1005 11644 1057
rect 11696 1005 16240 1057
rect 16292 1005 18864 1057
rect 2418 981 18864 1005
rect 369 486 18864 510
rect 369 434 403 486
rect 455 434 18864 486
rect 369 410 18864 434
rect 4491 310 4563 316
rect 4989 310 5061 316
rect 9087 310 9159 316
rect 9585 310 9657 316
rect 13683 310 13755 316
rect 14181 310 14253 316
rect 18279 310 18351 316
rect 4467 306 5085 310
rect 4467 254 4501 306
rect 4553 254 4999 306
rect 5051 254 5085 306
rect 4467 250 5085 254
rect 9063 306 9681 310
rect 9063 254 9097 306
rect 9149 254 9595 306
rect 9647 254 9681 306
rect 9063 250 9681 254
rect 13659 306 14277 310
rect 13659 254 13693 306
rect 13745 254 14191 306
rect 14243 254 14277 306
rect 13659 250 14277 254
rect 18255 306 18864 310
rect 18255 254 18289 306
rect 18341 254 18864 306
rect 18255 250 18864 254
rect 4491 244 4563 250
rect 4989 244 5061 250
rect 9087 244 9159 250
rect 9585 244 9657 250
rect 13683 244 13755 250
rect 14181 244 14253 250
rect 18279 244 18351 250
rect 18684 96 18864 110
rect 18648 86 18864 96
rect 18648 34 18658 86
rect 18710 34 18864 86
rect 18648 24 18864 34
rect 18684 10 18864 24
use vt_pfet_w0p42_l20  MC0_0
timestamp 1700000000
transform 1 0 2478 0 1 738
box -2094 -140 2094 106
use vt_pfet_w0p42_l20  MC1_1
timestamp 1700000000
transform 1 0 7074 0 1 738
box -2094 -140 2094 106
use vt_pfet_w0p42_l20  MC2_2
timestamp 1700000000
transform 1 0 11670 0 1 738
box -2094 -140 2094 106
use vt_pfet_w0p42_l20  MC3_3
timestamp 1700000000
transform 1 0 16266 0 1 738
box -2094 -140 2094 106
<< properties >>
string blocktype mosp
string devices MC0_0 MC1_1 MC2_2 MC3_3
string ring 0 0 18744 1311 120 n mv
string rows {MC0_0 MC1_1 MC2_2 MC3_3}
<< end >>
