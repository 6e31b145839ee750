magic
tech sky130A
magscale 1 2
timestamp 1797389226
<< checkpaint >>
rect -876 5785 42600 13134
rect -876 4600 2832 5785
rect -876 -482 4428 4600
<< nwell >>
rect -120 -120 41844 12461
<< mvnsubdiff >>
rect 0 12301 41724 12341
rect 0 12298 43 12301
rect 77 12298 41647 12301
rect 41681 12298 41724 12301
rect 0 12264 40 12298
rect 41684 12264 41724 12298
rect 0 9231 43 12264
rect 77 12241 41647 12264
rect 77 12221 4759 12241
rect 77 9274 120 12221
rect 4716 9274 4759 12221
rect 77 9254 4759 9274
rect 4793 12221 9355 12241
rect 4793 9274 4836 12221
rect 9312 9274 9355 12221
rect 4793 9254 9355 9274
rect 9389 12221 13951 12241
rect 9389 9274 9432 12221
rect 13908 9274 13951 12221
rect 9389 9254 13951 9274
rect 13985 12221 18547 12241
rect 13985 9274 14028 12221
rect 18504 9274 18547 12221
rect 13985 9254 18547 9274
rect 18581 12221 23143 12241
rect 18581 9274 18624 12221
rect 23100 9274 23143 12221
rect 18581 9254 23143 9274
rect 23177 12221 27739 12241
rect 23177 9274 23220 12221
rect 27696 9274 27739 12221
rect 23177 9254 27739 9274
rect 27773 12221 32335 12241
rect 27773 9274 27816 12221
rect 32292 9274 32335 12221
rect 27773 9254 32335 9274
rect 32369 12221 36931 12241
rect 32369 9274 32412 12221
rect 36888 9274 36931 12221
rect 32369 9254 36931 9274
rect 36965 12221 41647 12241
rect 36965 9274 37008 12221
rect 41604 9274 41647 12221
rect 36965 9254 41647 9274
rect 77 9231 41647 9254
rect 41681 9231 41724 12264
rect 0 9197 40 9231
rect 41684 9197 41724 9231
rect 0 6164 43 9197
rect 77 9174 41647 9197
rect 77 9154 4759 9174
rect 77 6207 120 9154
rect 4716 6207 4759 9154
rect 77 6187 4759 6207
rect 4793 9154 9355 9174
rect 4793 6207 4836 9154
rect 9312 6207 9355 9154
rect 4793 6187 9355 6207
rect 9389 9154 13951 9174
rect 9389 6207 9432 9154
rect 13908 6207 13951 9154
rect 9389 6187 13951 6207
rect 13985 9154 18547 9174
rect 13985 6207 14028 9154
rect 18504 6207 18547 9154
rect 13985 6187 18547 6207
rect 18581 9154 23143 9174
rect 18581 6207 18624 9154
rect 23100 6207 23143 9154
rect 18581 6187 23143 6207
rect 23177 9154 27739 9174
rect 23177 6207 23220 9154
rect 27696 6207 27739 9154
rect 23177 6187 27739 6207
rect 27773 9154 32335 9174
rect 27773 6207 27816 9154
rect 32292 6207 32335 9154
rect 27773 6187 32335 6207
rect 32369 9154 36931 9174
rect 32369 6207 32412 9154
rect 36888 6207 36931 9154
rect 32369 6187 36931 6207
rect 36965 9154 41647 9174
rect 36965 6207 37008 9154
rect 41604 6207 41647 9154
rect 36965 6187 41647 6207
rect 77 6164 41647 6187
rect 41681 6164 41724 9197
rect 0 6130 40 6164
rect 41684 6130 41724 6164
rect 0 77 43 6130
rect 77 6107 41647 6130
rect 77 6087 1759 6107
rect 77 120 120 6087
rect 1716 120 1759 6087
rect 77 100 1759 120
rect 1793 6087 41647 6107
rect 1793 120 1836 6087
rect 41604 120 41647 6087
rect 1793 100 41647 120
rect 77 77 41647 100
rect 41681 77 41724 6130
rect 0 43 40 77
rect 41684 43 41724 77
rect 0 40 43 43
rect 77 40 41647 43
rect 41681 40 41724 43
rect 0 0 41724 40
<< mvnsubdiffcont >>
rect 43 12298 77 12301
rect 41647 12298 41681 12301
rect 40 12264 41684 12298
rect 43 9231 77 12264
rect 4759 9254 4793 12241
rect 9355 9254 9389 12241
rect 13951 9254 13985 12241
rect 18547 9254 18581 12241
rect 23143 9254 23177 12241
rect 27739 9254 27773 12241
rect 32335 9254 32369 12241
rect 36931 9254 36965 12241
rect 41647 9231 41681 12264
rect 40 9197 41684 9231
rect 43 6164 77 9197
rect 4759 6187 4793 9174
rect 9355 6187 9389 9174
rect 13951 6187 13985 9174
rect 18547 6187 18581 9174
rect 23143 6187 23177 9174
rect 27739 6187 27773 9174
rect 32335 6187 32369 9174
rect 36931 6187 36965 9174
rect 41647 6164 41681 9197
rect 40 6130 41684 6164
rect 43 77 77 6130
rect 1759 100 1793 6107
rect 41647 77 41681 6130
rect 40 43 41684 77
rect 43 40 77 43
rect 41647 40 41681 43
<< locali >>
rect 0 12311 41724 12341
rect 0 12301 41634 12311
rect 0 12298 43 12301
rect 77 12298 41634 12301
rect 0 12264 40 12298
rect 0 9231 43 12264
rect 77 12251 41634 12264
rect 41694 12251 41724 12311
rect 77 12241 41647 12251
rect 77 12221 4759 12241
rect 77 9274 120 12221
rect 4716 9274 4759 12221
rect 77 9254 4759 9274
rect 4793 12221 9355 12241
rect 4793 9274 4836 12221
rect 9312 9274 9355 12221
rect 4793 9254 9355 9274
rect 9389 12221 13951 12241
rect 9389 9274 9432 12221
rect 13908 9274 13951 12221
rect 9389 9254 13951 9274
rect 13985 12221 18547 12241
rect 13985 9274 14028 12221
rect 18504 9274 18547 12221
rect 13985 9254 18547 9274
rect 18581 12221 23143 12241
rect 18581 9274 18624 12221
rect 23100 9274 23143 12221
rect 18581 9254 23143 9274
rect 23177 12221 27739 12241
rect 23177 9274 23220 12221
rect 27696 9274 27739 12221
rect 23177 9254 27739 9274
rect 27773 12221 32335 12241
rect 27773 9274 27816 12221
rect 32292 9274 32335 12221
rect 27773 9254 32335 9274
rect 32369 12221 36931 12241
rect 32369 9274 32412 12221
rect 36888 9274 36931 12221
rect 32369 9254 36931 9274
rect 36965 12221 41647 12241
rect 36965 9274 37008 12221
rect 41604 9274 41647 12221
rect 36965 9254 41647 9274
rect 77 9244 41647 9254
rect 41681 9244 41724 12251
rect 77 9231 41634 9244
rect 0 9197 40 9231
rect 0 6164 43 9197
rect 77 9184 41634 9197
rect 41694 9184 41724 9244
rect 77 9174 41647 9184
rect 77 9154 4759 9174
rect 77 6207 120 9154
rect 4716 6207 4759 9154
rect 77 6187 4759 6207
rect 4793 9154 9355 9174
rect 4793 6207 4836 9154
rect 9312 6207 9355 9154
rect 4793 6187 9355 6207
rect 9389 9154 13951 9174
rect 9389 6207 9432 9154
rect 13908 6207 13951 9154
rect 9389 6187 13951 6207
rect 13985 9154 18547 9174
rect 13985 6207 14028 9154
rect 18504 6207 18547 9154
rect 13985 6187 18547 6207
rect 18581 9154 23143 9174
rect 18581 6207 18624 9154
rect 23100 6207 23143 9154
rect 18581 6187 23143 6207
rect 23177 9154 27739 9174
rect 23177 6207 23220 9154
rect 27696 6207 27739 9154
rect 23177 6187 27739 6207
rect 27773 9154 32335 9174
rect 27773 6207 27816 9154
rect 32292 6207 32335 9154
rect 27773 6187 32335 6207
rect 32369 9154 36931 9174
rect 32369 6207 32412 9154
rect 36888 6207 36931 9154
rect 32369 6187 36931 6207
rect 36965 9154 41647 9174
rect 36965 6207 37008 9154
rect 41604 6207 41647 9154
rect 36965 6187 41647 6207
rect 77 6177 41647 6187
rect 41681 6177 41724 9184
rect 77 6164 41634 6177
rect 0 6130 40 6164
rect 0 77 43 6130
rect 77 6117 41634 6130
rect 41694 6117 41724 6177
rect 77 6107 41647 6117
rect 77 6087 1759 6107
rect 77 120 120 6087
rect 1716 120 1759 6087
rect 77 100 1759 120
rect 1793 6087 41647 6107
rect 1793 120 1836 6087
rect 41604 120 41647 6087
rect 1793 100 41647 120
rect 77 90 41647 100
rect 41681 90 41724 6117
rect 77 77 41634 90
rect 0 43 40 77
rect 0 40 43 43
rect 77 40 41634 43
rect 0 30 41634 40
rect 41694 30 41724 90
rect 0 0 41724 30
<< viali >>
rect 41634 12301 41694 12311
rect 41634 12298 41647 12301
rect 41647 12298 41681 12301
rect 41681 12298 41694 12301
rect 41634 12264 41684 12298
rect 41684 12264 41694 12298
rect 41634 12251 41647 12264
rect 41647 12251 41681 12264
rect 41681 12251 41694 12264
rect 41634 9231 41647 9244
rect 41647 9231 41681 9244
rect 41681 9231 41694 9244
rect 41634 9197 41684 9231
rect 41684 9197 41694 9231
rect 41634 9184 41647 9197
rect 41647 9184 41681 9197
rect 41681 9184 41694 9197
rect 41634 6164 41647 6177
rect 41647 6164 41681 6177
rect 41681 6164 41694 6177
rect 41634 6130 41684 6164
rect 41684 6130 41694 6164
rect 41634 6117 41647 6130
rect 41647 6117 41681 6130
rect 41681 6117 41694 6130
rect 41634 77 41647 90
rect 41647 77 41681 90
rect 41681 77 41694 90
rect 41634 43 41684 77
rect 41684 43 41694 77
rect 41634 40 41647 43
rect 41647 40 41681 43
rect 41681 40 41694 43
rect 41634 30 41694 40
<< metal1 >>
rect 2448 11821 2508 12029
rect 7044 11821 7104 12029
rect 11640 11821 11700 12029
rect 16236 11821 16296 12029
rect 20832 11821 20892 12029
rect 25428 11821 25488 12029
rect 30024 11821 30084 12029
rect 34620 11821 34680 12029
rect 39216 11821 39276 12029
rect 399 10006 459 10234
rect 4497 9826 4557 10234
rect 4995 10006 5055 10234
rect 9093 9646 9153 10234
rect 9591 10006 9651 10234
rect 13689 9466 13749 10234
rect 14187 10006 14247 10234
rect 18285 9466 18345 10234
rect 18783 10006 18843 10234
rect 22881 9646 22941 10234
rect 23379 10006 23439 10234
rect 27477 9826 27537 10234
rect 27975 10006 28035 10234
rect 32073 9826 32133 10234
rect 32571 10006 32631 10234
rect 36669 9646 36729 10234
rect 37167 10006 37227 10234
rect 41265 9466 41325 10234
rect 2448 8754 2508 8962
rect 7044 8754 7104 8962
rect 11640 8754 11700 8962
rect 16236 8754 16296 8962
rect 20832 8754 20892 8962
rect 25428 8754 25488 8962
rect 30024 8754 30084 8962
rect 34620 8754 34680 8962
rect 39216 8754 39276 8962
rect 399 6939 459 7167
rect 4497 6759 4557 7167
rect 4995 6939 5055 7167
rect 9093 6579 9153 7167
rect 9591 6939 9651 7167
rect 13689 6399 13749 7167
rect 14187 6939 14247 7167
rect 18285 6399 18345 7167
rect 18783 6939 18843 7167
rect 22881 6579 22941 7167
rect 23379 6939 23439 7167
rect 27477 6759 27537 7167
rect 27975 6939 28035 7167
rect 32073 6759 32133 7167
rect 32571 6939 32631 7167
rect 36669 6579 36729 7167
rect 37167 6939 37227 7167
rect 41265 6399 41325 7167
rect 948 5687 1008 5895
rect 2544 3287 2604 5895
rect 399 672 459 900
rect 1497 492 1557 900
rect 1995 672 2055 900
rect 3093 312 3153 900
<< via1 >>
rect 41632 12311 41696 12313
rect 41632 12251 41634 12311
rect 41634 12251 41694 12311
rect 41694 12251 41696 12311
rect 41632 12249 41696 12251
rect 2446 12029 2510 12093
rect 7042 12029 7106 12093
rect 11638 12029 11702 12093
rect 16234 12029 16298 12093
rect 20830 12029 20894 12093
rect 25426 12029 25490 12093
rect 30022 12029 30086 12093
rect 34618 12029 34682 12093
rect 39214 12029 39278 12093
rect 397 9942 461 10006
rect 4993 9942 5057 10006
rect 4495 9762 4559 9826
rect 9589 9942 9653 10006
rect 9091 9582 9155 9646
rect 14185 9942 14249 10006
rect 18781 9942 18845 10006
rect 23377 9942 23441 10006
rect 27973 9942 28037 10006
rect 32569 9942 32633 10006
rect 27475 9762 27539 9826
rect 32071 9762 32135 9826
rect 37165 9942 37229 10006
rect 22879 9582 22943 9646
rect 36667 9582 36731 9646
rect 13687 9402 13751 9466
rect 18283 9402 18347 9466
rect 41263 9402 41327 9466
rect 41632 9244 41696 9246
rect 41632 9184 41634 9244
rect 41634 9184 41694 9244
rect 41694 9184 41696 9244
rect 41632 9182 41696 9184
rect 2446 8962 2510 9026
rect 7042 8962 7106 9026
rect 11638 8962 11702 9026
rect 16234 8962 16298 9026
rect 20830 8962 20894 9026
rect 25426 8962 25490 9026
rect 30022 8962 30086 9026
rect 34618 8962 34682 9026
rect 39214 8962 39278 9026
rect 397 6875 461 6939
rect 4993 6875 5057 6939
rect 4495 6695 4559 6759
rect 9589 6875 9653 6939
rect 9091 6515 9155 6579
rect 14185 6875 14249 6939
rect 18781 6875 18845 6939
rect 23377 6875 23441 6939
rect 27973 6875 28037 6939
rect 32569 6875 32633 6939
rect 27475 6695 27539 6759
rect 32071 6695 32135 6759
rect 37165 6875 37229 6939
rect 22879 6515 22943 6579
rect 36667 6515 36731 6579
rect 13687 6335 13751 6399
rect 18283 6335 18347 6399
rect 41263 6335 41327 6399
rect 41632 6177 41696 6179
rect 41632 6117 41634 6177
rect 41634 6117 41694 6177
rect 41694 6117 41696 6177
rect 41632 6115 41696 6117
rect 946 5895 1010 5959
rect 2542 5895 2606 5959
rect 397 608 461 672
rect 1993 608 2057 672
rect 1495 428 1559 492
rect 3091 248 3155 312
rect 41632 90 41696 92
rect 41632 30 41634 90
rect 41634 30 41694 90
rect 41694 30 41696 90
rect 41632 28 41696 30
<< metal2 >>
rect 41664 12313 41844 12331
rect 41696 12249 41844 12313
rect 41664 12231 41844 12249
rect 2418 12031 2446 12091
rect 2510 12031 7042 12091
rect 7106 12031 11638 12091
rect 11702 12031 16234 12091
rect 16298 12031 20830 12091
rect 20894 12031 25426 12091
rect 25490 12031 30022 12091
rect 30086 12031 34618 12091
rect 34682 12031 39214 12091
rect 39278 12031 41844 12091
rect 369 10006 41844 10024
rect 369 9942 397 10006
rect 461 9942 4993 10006
rect 5057 9942 9589 10006
rect 9653 9942 14185 10006
rect 14249 9942 18781 10006
rect 18845 9942 23377 10006
rect 23441 9942 27973 10006
rect 28037 9942 32569 10006
rect 32633 9942 37165 10006
rect 37229 9942 41844 10006
rect 369 9924 41844 9942
rect 4467 9764 4495 9824
rect 4559 9764 27475 9824
rect 27539 9764 32071 9824
rect 32135 9764 41844 9824
rect 9063 9584 9091 9644
rect 9155 9584 22879 9644
rect 22943 9584 36667 9644
rect 36731 9584 41844 9644
rect 13659 9404 13687 9464
rect 13751 9404 18283 9464
rect 18347 9404 41263 9464
rect 41327 9404 41844 9464
rect 41664 9246 41844 9264
rect 41696 9182 41844 9246
rect 41664 9164 41844 9182
rect 2418 8964 2446 9024
rect 2510 8964 7042 9024
rect 7106 8964 11638 9024
rect 11702 8964 16234 9024
rect 16298 8964 20830 9024
rect 20894 8964 25426 9024
rect 25490 8964 30022 9024
rect 30086 8964 34618 9024
rect 34682 8964 39214 9024
rect 39278 8964 41844 9024
rect 369 6939 41844 6957
rect 369 6875 397 6939
rect 461 6875 4993 6939
rect 5057 6875 9589 6939
rect 9653 6875 14185 6939
rect 14249 6875 18781 6939
rect 18845 6875 23377 6939
rect 23441 6875 27973 6939
rect 28037 6875 32569 6939
rect 32633 6875 37165 6939
rect 37229 6875 41844 6939
rect 369 6857 41844 6875
rect 4467 6697 4495 6757
rect 4559 6697 27475 6757
rect 27539 6697 32071 6757
rect 32135 6697 41844 6757
rect 9063 6517 9091 6577
rect 9155 6517 22879 6577
rect 22943 6517 36667 6577
rect 36731 6517 41844 6577
rect 13659 6337 13687 6397
rect 13751 6337 18283 6397
rect 18347 6337 41263 6397
rect 41327 6337 41844 6397
rect 41664 6179 41844 6197
rect 41696 6115 41844 6179
rect 41664 6097 41844 6115
rect 918 5897 946 5957
rect 1010 5897 2542 5957
rect 2606 5897 41844 5957
rect 369 672 41844 690
rect 369 608 397 672
rect 461 608 1993 672
rect 2057 608 41844 672
rect 369 590 41844 608
rect 1467 430 1495 490
rect 1559 430 41844 490
rect 3063 250 3091 310
rect 3155 250 41844 310
rect 41664 92 41844 110
rect 41696 28 41844 92
rect 41664 10 41844 28
use bg_pfet_w8_l20  bg_pfet_w8_l20_0
timestamp 1797389226
transform 1 0 7074 0 1 11010
box -2094 -898 2094 864
use bg_pfet_w8_l20  bg_pfet_w8_l20_1
timestamp 1797389226
transform 1 0 20862 0 1 11010
box -2094 -898 2094 864
use bg_pfet_w8_l20  bg_pfet_w8_l20_2
timestamp 1797389226
transform 1 0 34650 0 1 11010
box -2094 -898 2094 864
use bg_pfet_w24_l5  M0_0
timestamp 1797389226
transform 1 0 978 0 1 3276
box -594 -2498 594 2464
use bg_pfet_w8_l20  M1_0
timestamp 1797389226
transform 1 0 2478 0 1 11010
box -2094 -898 2094 864
use bg_pfet_w8_l20  M1_2
timestamp 1797389226
transform 1 0 11670 0 1 7943
box -2094 -898 2094 864
use bg_pfet_w8_l20  M1_3
timestamp 1797389226
transform 1 0 16266 0 1 7943
box -2094 -898 2094 864
use bg_pfet_w8_l20  M1_5
timestamp 1797389226
transform 1 0 25458 0 1 11010
box -2094 -898 2094 864
use bg_pfet_w8_l20  M1_6
timestamp 1797389226
transform 1 0 30054 0 1 11010
box -2094 -898 2094 864
use bg_pfet_w8_l20  M1_8
timestamp 1797389226
transform 1 0 39246 0 1 7943
box -2094 -898 2094 864
use bg_pfet_w8_l20  M2_1
timestamp 1797389226
transform 1 0 7074 0 1 7943
box -2094 -898 2094 864
use bg_pfet_w8_l20  M2_4
timestamp 1797389226
transform 1 0 20862 0 1 7943
box -2094 -898 2094 864
use bg_pfet_w8_l20  M2_7
timestamp 1797389226
transform 1 0 34650 0 1 7943
box -2094 -898 2094 864
use bg_pfet_w8_l20  M3_0
timestamp 1797389226
transform 1 0 2478 0 1 7943
box -2094 -898 2094 864
use bg_pfet_w8_l20  M3_2
timestamp 1797389226
transform 1 0 11670 0 1 11010
box -2094 -898 2094 864
use bg_pfet_w8_l20  M3_3
timestamp 1797389226
transform 1 0 16266 0 1 11010
box -2094 -898 2094 864
use bg_pfet_w8_l20  M3_5
timestamp 1797389226
transform 1 0 25458 0 1 7943
box -2094 -898 2094 864
use bg_pfet_w8_l20  M3_6
timestamp 1797389226
transform 1 0 30054 0 1 7943
box -2094 -898 2094 864
use bg_pfet_w8_l20  M3_8
timestamp 1797389226
transform 1 0 39246 0 1 11010
box -2094 -898 2094 864
use bg_pfet_w12_l5  M4_1
timestamp 1797389226
transform 1 0 2574 0 1 2076
box -594 -1298 594 1264
<< properties >>
string blocktype mosp
string devices M0_0 M4_1 M3_0 M2_1 M1_2 M1_3 M2_4 M3_5 M3_6 M2_7 M1_8 M1_0 M2_1 M3_2 M3_3 M2_4 M1_5 M1_6 M2_7 M3_8
string ring 0 0 41724 12341 120 n mv
<< end >>
