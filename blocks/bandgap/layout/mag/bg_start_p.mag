magic
tech sky130A
magscale 1 2
timestamp 1797389226
<< checkpaint >>
rect -876 -662 15024 2104
<< nwell >>
rect -120 -120 14268 1431
<< mvnsubdiff >>
rect 0 1271 14148 1311
rect 0 1268 43 1271
rect 77 1268 14071 1271
rect 14105 1268 14148 1271
rect 0 1234 40 1268
rect 14108 1234 14148 1268
rect 0 77 43 1234
rect 77 1211 14071 1234
rect 77 1191 4759 1211
rect 77 120 120 1191
rect 4716 120 4759 1191
rect 77 100 4759 120
rect 4793 1191 9355 1211
rect 4793 120 4836 1191
rect 9312 120 9355 1191
rect 4793 100 9355 120
rect 9389 1191 14071 1211
rect 9389 120 9432 1191
rect 14028 120 14071 1191
rect 9389 100 14071 120
rect 77 77 14071 100
rect 14105 77 14148 1234
rect 0 43 40 77
rect 14108 43 14148 77
rect 0 40 43 43
rect 77 40 14071 43
rect 14105 40 14148 43
rect 0 0 14148 40
<< mvnsubdiffcont >>
rect 43 1268 77 1271
rect 14071 1268 14105 1271
rect 40 1234 14108 1268
rect 43 77 77 1234
rect 4759 100 4793 1211
rect 9355 100 9389 1211
rect 14071 77 14105 1234
rect 40 43 14108 77
rect 43 40 77 43
rect 14071 40 14105 43
<< locali >>
rect 0 1281 14148 1311
rect 0 1271 14058 1281
rect 0 1268 43 1271
rect 77 1268 14058 1271
rect 0 1234 40 1268
rect 0 77 43 1234
rect 77 1221 14058 1234
rect 14118 1221 14148 1281
rect 77 1211 14071 1221
rect 77 1191 4759 1211
rect 77 120 120 1191
rect 4716 120 4759 1191
rect 77 100 4759 120
rect 4793 1191 9355 1211
rect 4793 120 4836 1191
rect 9312 120 9355 1191
rect 4793 100 9355 120
rect 9389 1191 14071 1211
rect 9389 120 9432 1191
rect 14028 120 14071 1191
rect 9389 100 14071 120
rect 77 90 14071 100
rect 14105 90 14148 1221
rect 77 77 14058 90
rect 0 43 40 77
rect 0 40 43 43
rect 77 40 14058 43
rect 0 30 14058 40
rect 14118 30 14148 90
rect 0 0 14148 30
<< viali >>
rect 14058 1271 14118 1281
rect 14058 1268 14071 1271
rect 14071 1268 14105 1271
rect 14105 1268 14118 1271
rect 14058 1234 14108 1268
rect 14108 1234 14118 1268
rect 14058 1221 14071 1234
rect 14071 1221 14105 1234
rect 14105 1221 14118 1234
rect 14058 77 14071 90
rect 14071 77 14105 90
rect 14105 77 14118 90
rect 14058 43 14108 77
rect 14108 43 14118 77
rect 14058 40 14071 43
rect 14071 40 14105 43
rect 14105 40 14118 43
rect 14058 30 14118 40
<< metal1 >>
rect 2448 791 2508 999
rect 7044 791 7104 999
rect 11640 791 11700 999
rect 399 492 459 720
rect 4497 312 4557 720
rect 4995 312 5055 720
rect 9093 312 9153 720
rect 9591 312 9651 720
rect 13689 312 13749 720
<< via1 >>
rect 14056 1281 14120 1283
rect 14056 1221 14058 1281
rect 14058 1221 14118 1281
rect 14118 1221 14120 1281
rect 14056 1219 14120 1221
rect 2446 999 2510 1063
rect 7042 999 7106 1063
rect 11638 999 11702 1063
rect 397 428 461 492
rect 4495 248 4559 312
rect 4993 248 5057 312
rect 9091 248 9155 312
rect 9589 248 9653 312
rect 13687 248 13751 312
rect 14056 90 14120 92
rect 14056 30 14058 90
rect 14058 30 14118 90
rect 14118 30 14120 90
rect 14056 28 14120 30
<< metal2 >>
rect 14088 1283 14268 1301
rect 14120 1219 14268 1283
rect 14088 1201 14268 1219
rect 2418 1063 14268 1081
rect 2418 999 2446 1063
rect 2510 999 7042 1063
rect 7106 999 11638 1063
rect 11702 999 14268 1063
rect 2418 981 14268 999
rect 369 492 14268 510
rect 369 428 397 492
rect 461 428 14268 492
rect 369 410 14268 428
rect 4467 250 4495 310
rect 4559 250 4993 310
rect 5057 250 5085 310
rect 9063 250 9091 310
rect 9155 250 9589 310
rect 9653 250 9681 310
rect 13659 250 13687 310
rect 13751 250 14268 310
rect 14088 92 14268 110
rect 14120 28 14268 92
rect 14088 10 14268 28
use bg_pfet_w0p42_l20  MS2A_0
timestamp 1797389226
transform 1 0 2478 0 1 738
box -2094 -140 2094 106
use bg_pfet_w0p42_l20  MS2B_1
timestamp 1797389226
transform 1 0 7074 0 1 738
box -2094 -140 2094 106
use bg_pfet_w0p42_l20  MS2C_2
timestamp 1797389226
transform 1 0 11670 0 1 738
box -2094 -140 2094 106
<< properties >>
string blocktype mosp
string devices MS2A_0 MS2B_1 MS2C_2
string ring 0 0 14148 1311 120 n mv
<< end >>
