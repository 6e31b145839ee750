magic
tech sky130A
magscale 1 2
timestamp 1700000000
<< checkpaint >>
rect -876 58 15800 4340
<< nwell >>
rect -120 -120 4668 3667
rect 5068 -120 9856 3667
rect 10256 -120 15044 3667
<< mvnsubdiff >>
rect 0 3504 4548 3547
rect 0 3470 40 3504
rect 4508 3470 4548 3504
rect 0 3427 4548 3470
rect 0 3327 120 3427
rect 0 220 43 3327
rect 77 220 120 3327
rect 0 120 120 220
rect 1516 3327 1636 3427
rect 1516 220 1559 3327
rect 1593 220 1636 3327
rect 1516 120 1636 220
rect 2912 3327 3032 3427
rect 2912 220 2955 3327
rect 2989 220 3032 3327
rect 2912 120 3032 220
rect 4428 3327 4548 3427
rect 4428 220 4471 3327
rect 4505 220 4548 3327
rect 4428 120 4548 220
rect 0 77 4548 120
rect 0 43 40 77
rect 4508 43 4548 77
rect 0 0 4548 43
rect 5188 3504 9736 3547
rect 5188 3470 5228 3504
rect 9696 3470 9736 3504
rect 5188 3427 9736 3470
rect 5188 3327 5308 3427
rect 5188 220 5231 3327
rect 5265 220 5308 3327
rect 5188 120 5308 220
rect 6704 3327 6824 3427
rect 6704 220 6747 3327
rect 6781 220 6824 3327
rect 6704 120 6824 220
rect 8100 3327 8220 3427
rect 8100 220 8143 3327
rect 8177 220 8220 3327
rect 8100 120 8220 220
rect 9616 3327 9736 3427
rect 9616 220 9659 3327
rect 9693 220 9736 3327
rect 9616 120 9736 220
rect 5188 77 9736 120
rect 5188 43 5228 77
rect 9696 43 9736 77
rect 5188 0 9736 43
rect 10376 3504 14924 3547
rect 10376 3470 10416 3504
rect 14884 3470 14924 3504
rect 10376 3427 14924 3470
rect 10376 3327 10496 3427
rect 10376 220 10419 3327
rect 10453 220 10496 3327
rect 10376 120 10496 220
rect 11892 3327 12012 3427
rect 11892 220 11935 3327
rect 11969 220 12012 3327
rect 11892 120 12012 220
rect 13288 3327 13408 3427
rect 13288 220 13331 3327
rect 13365 220 13408 3327
rect 13288 120 13408 220
rect 14804 3327 14924 3427
rect 14804 220 14847 3327
rect 14881 220 14924 3327
rect 14804 120 14924 220
rect 10376 77 14924 120
rect 10376 43 10416 77
rect 14884 43 14924 77
rect 10376 0 14924 43
<< mvnsubdiffcont >>
rect 40 3470 4508 3504
rect 43 220 77 3327
rect 1559 220 1593 3327
rect 2955 220 2989 3327
rect 4471 220 4505 3327
rect 40 43 4508 77
rect 5228 3470 9696 3504
rect 5231 220 5265 3327
rect 6747 220 6781 3327
rect 8143 220 8177 3327
rect 9659 220 9693 3327
rect 5228 43 9696 77
rect 10416 3470 14884 3504
rect 10419 220 10453 3327
rect 11935 220 11969 3327
rect 13331 220 13365 3327
rect 14847 220 14881 3327
rect 10416 43 14884 77
<< locali >>
rect 0 3504 4548 3547
rect 0 3470 40 3504
rect 4508 3470 4548 3504
rect 0 3427 4548 3470
rect 0 3327 120 3427
rect 0 220 43 3327
rect 77 220 120 3327
rect 0 120 120 220
rect 1516 3327 1636 3427
rect 1516 220 1559 3327
rect 1593 220 1636 3327
rect 1516 120 1636 220
rect 2912 3327 3032 3427
rect 2912 220 2955 3327
rect 2989 220 3032 3327
rect 2912 120 3032 220
rect 4428 3327 4548 3427
rect 4428 220 4471 3327
rect 4505 220 4548 3327
rect 4428 120 4548 220
rect 0 77 4548 120
rect 0 43 40 77
rect 4508 43 4548 77
rect 0 0 4548 43
rect 5188 3504 9736 3547
rect 5188 3470 5228 3504
rect 9696 3470 9736 3504
rect 5188 3427 9736 3470
rect 5188 3327 5308 3427
rect 5188 220 5231 3327
rect 5265 220 5308 3327
rect 5188 120 5308 220
rect 6704 3327 6824 3427
rect 6704 220 6747 3327
rect 6781 220 6824 3327
rect 6704 120 6824 220
rect 8100 3327 8220 3427
rect 8100 220 8143 3327
rect 8177 220 8220 3327
rect 8100 120 8220 220
rect 9616 3327 9736 3427
rect 9616 220 9659 3327
rect 9693 220 9736 3327
rect 9616 120 9736 220
rect 5188 77 9736 120
rect 5188 43 5228 77
rect 9696 43 9736 77
rect 5188 0 9736 43
rect 10376 3504 14924 3547
rect 10376 3470 10416 3504
rect 14884 3470 14924 3504
rect 10376 3427 14924 3470
rect 10376 3327 10496 3427
rect 10376 220 10419 3327
rect 10453 220 10496 3327
rect 10376 120 10496 220
rect 11892 3327 12012 3427
rect 11892 220 11935 3327
rect 11969 220 12012 3327
rect 11892 120 12012 220
rect 13288 3327 13408 3427
rect 13288 220 13331 3327
rect 13365 220 13408 3327
rect 13288 120 13408 220
rect 14804 3327 14924 3427
rect 14804 220 14847 3327
rect 14881 220 14924 3327
rect 14804 120 14924 220
rect 10376 77 14924 120
rect 10376 43 10416 77
rect 14884 43 14924 77
rect 10376 0 14924 43
<< viali >>
rect 4471 1163 4505 1197
rect 9659 803 9693 837
rect 14847 443 14881 477
<< metal1 >>
rect 842 3293 914 3303
rect 842 3241 852 3293
rect 904 3241 914 3293
rect 842 3231 914 3241
rect 2238 3293 2310 3303
rect 2238 3241 2248 3293
rect 2300 3241 2310 3293
rect 2238 3231 2310 3241
rect 3634 3293 3706 3303
rect 3634 3241 3644 3293
rect 3696 3241 3706 3293
rect 3634 3231 3706 3241
rect 6030 3293 6102 3303
rect 6030 3241 6040 3293
rect 6092 3241 6102 3293
rect 6030 3231 6102 3241
rect 7426 3293 7498 3303
rect 7426 3241 7436 3293
rect 7488 3241 7498 3293
rect 7426 3231 7498 3241
rect 8822 3293 8894 3303
rect 8822 3241 8832 3293
rect 8884 3241 8894 3293
rect 8822 3231 8894 3241
rect 11218 3293 11290 3303
rect 11218 3241 11228 3293
rect 11280 3241 11290 3293
rect 11218 3231 11290 3241
rect 12614 3293 12686 3303
rect 12614 3241 12624 3293
rect 12676 3241 12686 3293
rect 12614 3231 12686 3241
rect 14010 3293 14082 3303
rect 14010 3241 14020 3293
rect 14072 3241 14082 3293
rect 14010 3231 14082 3241
rect 848 3027 908 3231
rect 2244 3027 2304 3231
rect 3640 3027 3700 3231
rect 6036 3027 6096 3231
rect 7432 3027 7492 3231
rect 8828 3027 8888 3231
rect 11224 3027 11284 3231
rect 12620 3027 12680 3231
rect 14016 3027 14076 3231
rect 399 1216 459 1440
rect 393 1206 465 1216
rect 393 1154 403 1206
rect 455 1154 465 1206
rect 393 1144 465 1154
rect 1297 1036 1357 1440
rect 1795 1216 1855 1440
rect 1789 1206 1861 1216
rect 1789 1154 1799 1206
rect 1851 1154 1861 1206
rect 1789 1144 1861 1154
rect 2693 1036 2753 1440
rect 3191 1216 3251 1440
rect 3185 1206 3257 1216
rect 3185 1154 3195 1206
rect 3247 1154 3257 1206
rect 3185 1144 3257 1154
rect 4089 1036 4149 1440
rect 4452 1206 4524 1216
rect 4452 1154 4462 1206
rect 4514 1154 4524 1206
rect 4452 1144 4524 1154
rect 1291 1026 1363 1036
rect 1291 974 1301 1026
rect 1353 974 1363 1026
rect 1291 964 1363 974
rect 2687 1026 2759 1036
rect 2687 974 2697 1026
rect 2749 974 2759 1026
rect 2687 964 2759 974
rect 4083 1026 4155 1036
rect 4083 974 4093 1026
rect 4145 974 4155 1026
rect 4083 964 4155 974
rect 5587 856 5647 1440
rect 5581 846 5653 856
rect 5581 794 5591 846
rect 5643 794 5653 846
rect 5581 784 5653 794
rect 6485 676 6545 1440
rect 6983 856 7043 1440
rect 6977 846 7049 856
rect 6977 794 6987 846
rect 7039 794 7049 846
rect 6977 784 7049 794
rect 7881 676 7941 1440
rect 8379 856 8439 1440
rect 8373 846 8445 856
rect 8373 794 8383 846
rect 8435 794 8445 846
rect 8373 784 8445 794
rect 9277 676 9337 1440
rect 9640 846 9712 856
rect 9640 794 9650 846
rect 9702 794 9712 846
rect 9640 784 9712 794
rect 6479 666 6551 676
rect 6479 614 6489 666
rect 6541 614 6551 666
rect 6479 604 6551 614
rect 7875 666 7947 676
rect 7875 614 7885 666
rect 7937 614 7947 666
rect 7875 604 7947 614
rect 9271 666 9343 676
rect 9271 614 9281 666
rect 9333 614 9343 666
rect 9271 604 9343 614
rect 10775 496 10835 1440
rect 10769 486 10841 496
rect 10769 434 10779 486
rect 10831 434 10841 486
rect 10769 424 10841 434
rect 11673 316 11733 1440
rect 12171 496 12231 1440
rect 12165 486 12237 496
rect 12165 434 12175 486
rect 12227 434 12237 486
rect 12165 424 12237 434
rect 13069 316 13129 1440
rect 13567 496 13627 1440
rect 13561 486 13633 496
rect 13561 434 13571 486
rect 13623 434 13633 486
rect 13561 424 13633 434
rect 14465 316 14525 1440
rect 14828 486 14900 496
rect 14828 434 14838 486
rect 14890 434 14900 486
rect 14828 424 14900 434
rect 11667 306 11739 316
rect 11667 254 11677 306
rect 11729 254 11739 306
rect 11667 244 11739 254
rect 13063 306 13135 316
rect 13063 254 13073 306
rect 13125 254 13135 306
rect 13063 244 13135 254
rect 14459 306 14531 316
rect 14459 254 14469 306
rect 14521 254 14531 306
rect 14459 244 14531 254
<< via1 >>
rect 852 3241 904 3293
rect 2248 3241 2300 3293
rect 3644 3241 3696 3293
rect 6040 3241 6092 3293
rect 7436 3241 7488 3293
rect 8832 3241 8884 3293
rect 11228 3241 11280 3293
rect 12624 3241 12676 3293
rect 14020 3241 14072 3293
rect 403 1154 455 1206
rect 1799 1154 1851 1206
rect 3195 1154 3247 1206
rect 4462 1197 4514 1206
rect 4462 1163 4471 1197
rect 4471 1163 4505 1197
rect 4505 1163 4514 1197
rect 4462 1154 4514 1163
rect 1301 974 1353 1026
rect 2697 974 2749 1026
rect 4093 974 4145 1026
rect 5591 794 5643 846
rect 6987 794 7039 846
rect 8383 794 8435 846
rect 9650 837 9702 846
rect 9650 803 9659 837
rect 9659 803 9693 837
rect 9693 803 9702 837
rect 9650 794 9702 803
rect 6489 614 6541 666
rect 7885 614 7937 666
rect 9281 614 9333 666
rect 10779 434 10831 486
rect 12175 434 12227 486
rect 13571 434 13623 486
rect 14838 477 14890 486
rect 14838 443 14847 477
rect 14847 443 14881 477
rect 14881 443 14890 477
rect 14838 434 14890 443
rect 11677 254 11729 306
rect 13073 254 13125 306
rect 14469 254 14521 306
<< metal2 >>
rect 842 3297 914 3303
rect 2238 3297 2310 3303
rect 3634 3297 3706 3303
rect 6030 3297 6102 3303
rect 7426 3297 7498 3303
rect 8822 3297 8894 3303
rect 11218 3297 11290 3303
rect 12614 3297 12686 3303
rect 14010 3297 14082 3303
rect 818 3293 15044 3297
rect 818 3241 852 3293
rect 904 3241 2248 3293
rect 2300 3241 3644 3293
rect 3696 3241 6040 3293
rect 6092 3241 7436 3293
rect 7488 3241 8832 3293
rect 8884 3241 11228 3293
rect 11280 3241 12624 3293
rect 12676 3241 14020 3293
rect 14072 3241 15044 3293
rect 818 3237 15044 3241
rect 842 3231 914 3237
rect 2238 3231 2310 3237
rect 3634 3231 3706 3237
rect 6030 3231 6102 3237
rect 7426 3231 7498 3237
rect 8822 3231 8894 3237
rect 11218 3231 11290 3237
rect 12614 3231 12686 3237
rect 14010 3231 14082 3237
rect 393 1210 465 1216
rect 1789 1210 1861 1216
rect 3185 1210 3257 1216
rect 4452 1210 4524 1216
rect 369 1206 15044 1210
rect 369 1154 403 1206
rect 455 1154 1799 1206
rect 1851 1154 3195 1206
rect 3247 1154 4462 1206
rect 4514 1154 15044 1206
rect 369 1150 15044 1154
rect 393 1144 465 1150
rect 1789 1144 1861 1150
rect 3185 1144 3257 1150
rect 4452 1144 4524 1150
rect 1291 1030 1363 1036
rect 2687 1030 2759 1036
rect 4083 1030 4155 1036
rect 1267 1026 15044 1030
rect 1267 974 1301 1026
rect 1353 974 2697 1026
rect 2749 974 4093 1026
rect 4145 974 15044 1026
rect 1267 970 15044 974
rect 1291 964 1363 970
rect 2687 964 2759 970
rect 4083 964 4155 970
rect 5581 850 5653 856
rect 6977 850 7049 856
rect 8373 850 8445 856
rect 9640 850 9712 856
rect 5557 846 15044 850
rect 5557 794 5591 846
rect 5643 794 6987 846
rect 7039 794 8383 846
rect 8435 794 9650 846
rect 9702 794 15044 846
rect 5557 790 15044 794
rect 5581 784 5653 790
rect 6977 784 7049 790
rect 8373 784 8445 790
rect 9640 784 9712 790
rect 6479 670 6551 676
rect 7875 670 7947 676
rect 9271 670 9343 676
rect 6455 666 15044 670
rect 6455 614 6489 666
rect 6541 614 7885 666
rect 7937 614 9281 666
rect 9333 614 15044 666
rect 6455 610 15044 614
rect 6479 604 6551 610
rect 7875 604 7947 610
rect 9271 604 9343 610
rect 10769 490 10841 496
rect 12165 490 12237 496
rect 13561 490 13633 496
rect 14828 490 14900 496
rect 10745 486 15044 490
rect 10745 434 10779 486
rect 10831 434 12175 486
rect 12227 434 13571 486
rect 13623 434 14838 486
rect 14890 434 15044 486
rect 10745 430 15044 434
rect 10769 424 10841 430
rect 12165 424 12237 430
rect 13561 424 13633 430
rect 14828 424 14900 430
rect 11667 310 11739 316
rect 13063 310 13135 316
rect 14459 310 14531 316
rect 11643 306 15044 310
rect 11643 254 11677 306
rect 11729 254 13073 306
rect 13125 254 14469 306
rect 14521 254 15044 306
rect 11643 250 15044 254
rect 11667 244 11739 250
rect 13063 244 13135 250
rect 14459 244 14531 250
use bg_pfet_w8_l4  M1C_0
timestamp 1700000000
transform 1 0 878 0 1 2216
box -494 -898 494 864
use bg_pfet_w8_l4  M1C_1
timestamp 1700000000
transform 1 0 2274 0 1 2216
box -494 -898 494 864
use bg_pfet_w8_l4  M1C_2
timestamp 1700000000
transform 1 0 3670 0 1 2216
box -494 -898 494 864
use bg_pfet_w8_l4  M2C_3
timestamp 1700000000
transform 1 0 6066 0 1 2216
box -494 -898 494 864
use bg_pfet_w8_l4  M2C_4
timestamp 1700000000
transform 1 0 7462 0 1 2216
box -494 -898 494 864
use bg_pfet_w8_l4  M2C_5
timestamp 1700000000
transform 1 0 8858 0 1 2216
box -494 -898 494 864
use bg_pfet_w8_l4  M3C_6
timestamp 1700000000
transform 1 0 11254 0 1 2216
box -494 -898 494 864
use bg_pfet_w8_l4  M3C_7
timestamp 1700000000
transform 1 0 12650 0 1 2216
box -494 -898 494 864
use bg_pfet_w8_l4  M3C_8
timestamp 1700000000
transform 1 0 14046 0 1 2216
box -494 -898 494 864
<< properties >>
string blocktype wells
string devices M1C_0 M1C_1 M1C_2 M2C_3 M2C_4 M2C_5 M3C_6 M3C_7 M3C_8
string rings {0 0 4548 3547 120 n mv x1 {M1C_0 M1C_1 M1C_2}} {5188 0 9736 3547 120 n mv x2 {M2C_3 M2C_4 M2C_5}} {10376 0 14924 3547 120 n mv x3 {M3C_6 M3C_7 M3C_8}}
string wells {-120 -120 4668 3667 x1} {5068 -120 9856 3667 x2} {10256 -120 15044 3667 x3}
<< end >>
