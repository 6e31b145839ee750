magic
tech sky130A
magscale 1 2
timestamp 1700000000
<< checkpaint >>
rect -876 -662 15024 2104
<< nwell >>
rect -120 -120 14268 1431
<< mvnsubdiff >>
rect 0 1268 14148 1311
rect 0 1234 40 1268
rect 14108 1234 14148 1268
rect 0 1191 14148 1234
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
rect 14028 1091 14148 1191
rect 14028 220 14071 1091
rect 14105 220 14148 1091
rect 14028 120 14148 220
rect 0 77 14148 120
rect 0 43 40 77
rect 14108 43 14148 77
rect 0 0 14148 43
<< mvnsubdiffcont >>
rect 40 1234 14108 1268
rect 43 220 77 1091
rect 4759 220 4793 1091
rect 9355 220 9389 1091
rect 14071 220 14105 1091
rect 40 43 14108 77
<< locali >>
rect 0 1268 14148 1311
rect 0 1234 40 1268
rect 14108 1234 14148 1268
rect 0 1191 14148 1234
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
rect 14028 1091 14148 1191
rect 14028 220 14071 1091
rect 14105 220 14148 1091
rect 14028 120 14148 220
rect 0 77 14148 120
rect 0 43 40 77
rect 14108 43 14148 77
rect 0 0 14148 43
<< viali >>
rect 14071 1234 14105 1268
rect 14071 43 14105 77
<< metal1 >>
rect 14052 1277 14124 1287
rect 14052 1225 14062 1277
rect 14114 1225 14124 1277
rect 14052 1215 14124 1225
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
rect 2448 791 2508 995
rect 7044 791 7104 995
rect 11640 791 11700 995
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
rect 14052 86 14124 96
rect 14052 34 14062 86
rect 14114 34 14124 86
rect 14052 24 14124 34
<< via1 >>
rect 14062 1268 14114 1277
rect 14062 1234 14071 1268
rect 14071 1234 14105 1268
rect 14105 1234 14114 1268
rect 14062 1225 14114 1234
rect 2452 1005 2504 1057
rect 7048 1005 7100 1057
rect 11644 1005 11696 1057
rect 403 434 455 486
rect 4501 254 4553 306
rect 4999 254 5051 306
rect 9097 254 9149 306
rect 9595 254 9647 306
rect 13693 254 13745 306
rect 14062 77 14114 86
rect 14062 43 14071 77
rect 14071 43 14105 77
rect 14105 43 14114 77
rect 14062 34 14114 43
<< metal2 >>
rect 14088 1287 14268 1301
rect 14052 1277 14268 1287
rect 14052 1225 14062 1277
rect 14114 1225 14268 1277
rect 14052 1215 14268 1225
rect 14088 1201 14268 1215
rect 2418 1057 14268 1081
rect 2418 1005 2452 1057
rect 2504 1005 7048 1057
rect 7100 1005 11644 1057
rect 11696 1005 14268 1057
rect 2418 981 14268 1005
rect 369 486 14268 510
rect 369 434 403 486
rect 455 434 14268 486
rect 369 410 14268 434
rect 4491 310 4563 316
rect 4989 310 5061 316
rect 9087 310 9159 316
rect 9585 310 9657 316
rect 13683 310 13755 316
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
rect 13659 306 14268 310
rect 13659 254 13693 306
rect 13745 254 14268 306
rect 13659 250 14268 254
rect 4491 244 4563 250
rect 4989 244 5061 250
rect 9087 244 9159 250
rect 9585 244 9657 250
rect 13683 244 13755 250
rect 14088 96 14268 110
rect 14052 86 14268 96
rect 14052 34 14062 86
rect 14114 34 14268 86
rect 14052 24 14268 34
rect 14088 10 14268 24
use bg_pfet_w0p42_l20  MS2A_0
timestamp 1700000000
transform 1 0 2478 0 1 738
box -2094 -140 2094 106
use bg_pfet_w0p42_l20  MS2B_1
timestamp 1700000000
transform 1 0 7074 0 1 738
box -2094 -140 2094 106
use bg_pfet_w0p42_l20  MS2C_2
timestamp 1700000000
transform 1 0 11670 0 1 738
box -2094 -140 2094 106
<< properties >>
string blocktype mosp
string devices MS2A_0 MS2B_1 MS2C_2
string ring 0 0 14148 1311 120 n mv
string ringnet VDD
<< end >>
