magic
tech sky130A
magscale 1 2
timestamp 1700000000
<< checkpaint >>
rect -876 2580 6820 3980
rect -876 -302 9808 2580
<< nwell >>
rect -120 -120 9052 3667
<< mvnsubdiff >>
rect 0 3504 8932 3547
rect 0 3470 40 3504
rect 8892 3470 8932 3504
rect 0 3427 8932 3470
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
rect 4308 3327 4428 3427
rect 4308 220 4351 3327
rect 4385 220 4428 3327
rect 4308 120 4428 220
rect 5704 3327 5824 3427
rect 5704 220 5747 3327
rect 5781 220 5824 3327
rect 5704 120 5824 220
rect 6500 3327 6620 3427
rect 6500 220 6543 3327
rect 6577 220 6620 3327
rect 6500 120 6620 220
rect 7296 3327 7416 3427
rect 7296 220 7339 3327
rect 7373 220 7416 3327
rect 7296 120 7416 220
rect 8812 3327 8932 3427
rect 8812 220 8855 3327
rect 8889 220 8932 3327
rect 8812 120 8932 220
rect 0 77 8932 120
rect 0 43 40 77
rect 8892 43 8932 77
rect 0 0 8932 43
<< mvnsubdiffcont >>
rect 40 3470 8892 3504
rect 43 220 77 3327
rect 1559 220 1593 3327
rect 2955 220 2989 3327
rect 4351 220 4385 3327
rect 5747 220 5781 3327
rect 6543 220 6577 3327
rect 7339 220 7373 3327
rect 8855 220 8889 3327
rect 40 43 8892 77
<< locali >>
rect 0 3504 8932 3547
rect 0 3470 40 3504
rect 8892 3470 8932 3504
rect 0 3427 8932 3470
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
rect 4308 3327 4428 3427
rect 4308 220 4351 3327
rect 4385 220 4428 3327
rect 4308 120 4428 220
rect 5704 3327 5824 3427
rect 5704 220 5747 3327
rect 5781 220 5824 3327
rect 5704 120 5824 220
rect 6500 3327 6620 3427
rect 6500 220 6543 3327
rect 6577 220 6620 3327
rect 6500 120 6620 220
rect 7296 3327 7416 3427
rect 7296 220 7339 3327
rect 7373 220 7416 3327
rect 7296 120 7416 220
rect 8812 3327 8932 3427
rect 8812 220 8855 3327
rect 8889 220 8932 3327
rect 8812 120 8932 220
rect 0 77 8932 120
rect 0 43 40 77
rect 8892 43 8932 77
rect 0 0 8932 43
<< viali >>
rect 8855 3470 8889 3504
rect 8855 43 8889 77
<< metal1 >>
rect 8836 3513 8908 3523
rect 8836 3461 8846 3513
rect 8898 3461 8908 3513
rect 8836 3451 8908 3461
rect 8018 3293 8090 3303
rect 8018 3241 8028 3293
rect 8080 3241 8090 3293
rect 8018 3231 8090 3241
rect 6126 3113 6198 3123
rect 6126 3061 6136 3113
rect 6188 3061 6198 3113
rect 6126 3051 6198 3061
rect 6922 3113 6994 3123
rect 6922 3061 6932 3113
rect 6984 3061 6994 3113
rect 6922 3051 6994 3061
rect 842 2933 914 2943
rect 842 2881 852 2933
rect 904 2881 914 2933
rect 842 2871 914 2881
rect 2238 2933 2310 2943
rect 2238 2881 2248 2933
rect 2300 2881 2310 2933
rect 2238 2871 2310 2881
rect 3634 2933 3706 2943
rect 3634 2881 3644 2933
rect 3696 2881 3706 2933
rect 3634 2871 3706 2881
rect 5030 2933 5102 2943
rect 5030 2881 5040 2933
rect 5092 2881 5102 2933
rect 5030 2871 5102 2881
rect 848 2667 908 2871
rect 2244 2667 2304 2871
rect 3640 2667 3700 2871
rect 5036 2667 5096 2871
rect 6132 1267 6192 3051
rect 6928 1267 6988 3051
rect 8024 1267 8084 3231
rect 399 856 459 1080
rect 393 846 465 856
rect 393 794 403 846
rect 455 794 465 846
rect 393 784 465 794
rect 1297 676 1357 1080
rect 1795 856 1855 1080
rect 1789 846 1861 856
rect 1789 794 1799 846
rect 1851 794 1861 846
rect 1789 784 1861 794
rect 2693 676 2753 1080
rect 3191 856 3251 1080
rect 3185 846 3257 856
rect 3185 794 3195 846
rect 3247 794 3257 846
rect 3185 784 3257 794
rect 4089 676 4149 1080
rect 4587 856 4647 1080
rect 4581 846 4653 856
rect 4581 794 4591 846
rect 4643 794 4653 846
rect 4581 784 4653 794
rect 5485 676 5545 1080
rect 5983 856 6043 1080
rect 5977 846 6049 856
rect 5977 794 5987 846
rect 6039 794 6049 846
rect 5977 784 6049 794
rect 1291 666 1363 676
rect 1291 614 1301 666
rect 1353 614 1363 666
rect 1291 604 1363 614
rect 2687 666 2759 676
rect 2687 614 2697 666
rect 2749 614 2759 666
rect 2687 604 2759 614
rect 4083 666 4155 676
rect 4083 614 4093 666
rect 4145 614 4155 666
rect 4083 604 4155 614
rect 5479 666 5551 676
rect 5479 614 5489 666
rect 5541 614 5551 666
rect 5479 604 5551 614
rect 6281 496 6341 1080
rect 6779 856 6839 1080
rect 6773 846 6845 856
rect 6773 794 6783 846
rect 6835 794 6845 846
rect 6773 784 6845 794
rect 6275 486 6347 496
rect 6275 434 6285 486
rect 6337 434 6347 486
rect 6275 424 6347 434
rect 7077 316 7137 1080
rect 7575 856 7635 1080
rect 7569 846 7641 856
rect 7569 794 7579 846
rect 7631 794 7641 846
rect 7569 784 7641 794
rect 8473 676 8533 1080
rect 8467 666 8539 676
rect 8467 614 8477 666
rect 8529 614 8539 666
rect 8467 604 8539 614
rect 7071 306 7143 316
rect 7071 254 7081 306
rect 7133 254 7143 306
rect 7071 244 7143 254
rect 8836 86 8908 96
rect 8836 34 8846 86
rect 8898 34 8908 86
rect 8836 24 8908 34
<< via1 >>
rect 8846 3504 8898 3513
rect 8846 3470 8855 3504
rect 8855 3470 8889 3504
rect 8889 3470 8898 3504
rect 8846 3461 8898 3470
rect 8028 3241 8080 3293
rect 6136 3061 6188 3113
rect 6932 3061 6984 3113
rect 852 2881 904 2933
rect 2248 2881 2300 2933
rect 3644 2881 3696 2933
rect 5040 2881 5092 2933
rect 403 794 455 846
rect 1799 794 1851 846
rect 3195 794 3247 846
rect 4591 794 4643 846
rect 5987 794 6039 846
rect 1301 614 1353 666
rect 2697 614 2749 666
rect 4093 614 4145 666
rect 5489 614 5541 666
rect 6783 794 6835 846
rect 6285 434 6337 486
rect 7579 794 7631 846
rect 8477 614 8529 666
rect 7081 254 7133 306
rect 8846 77 8898 86
rect 8846 43 8855 77
rect 8855 43 8889 77
rect 8889 43 8898 77
rect 8846 34 8898 43
<< metal2 >>
rect 8872 3523 9052 3537
rect 8836 3513 9052 3523
rect 8836 3461 8846 3513
rect 8898 3461 9052 3513
rect 8836 3451 9052 3461
rect 8872 3437 9052 3451
rect 8018 3297 8090 3303
rect 7994 3293 9052 3297
rect 7994 3241 8028 3293
rect 8080 3241 9052 3293
rect 7994 3237 9052 3241
rect 8018 3231 8090 3237
rect 6126 3117 6198 3123
rect 6922 3117 6994 3123
rect 6102 3113 9052 3117
rect 6102 3061 6136 3113
rect 6188 3061 6932 3113
rect 6984 3061 9052 3113
rect 6102 3057 9052 3061
rect 6126 3051 6198 3057
rect 6922 3051 6994 3057
rect 842 2937 914 2943
rect 2238 2937 2310 2943
rect 3634 2937 3706 2943
rect 5030 2937 5102 2943
rect 818 2933 9052 2937
rect 818 2881 852 2933
rect 904 2881 2248 2933
rect 2300 2881 3644 2933
rect 3696 2881 5040 2933
rect 5092 2881 9052 2933
rect 818 2877 9052 2881
rect 842 2871 914 2877
rect 2238 2871 2310 2877
rect 3634 2871 3706 2877
rect 5030 2871 5102 2877
rect 369 846 9052 870
rect 369 794 403 846
rect 455 794 1799 846
rect 1851 794 3195 846
rect 3247 794 4591 846
rect 4643 794 5987 846
rect 6039 794 6783 846
rect 6835 794 7579 846
rect 7631 794 9052 846
rect 369 770 9052 794
rect 1291 670 1363 676
rect 2687 670 2759 676
rect 4083 670 4155 676
rect 5479 670 5551 676
rect 8467 670 8539 676
rect 1267 666 9052 670
rect 1267 614 1301 666
rect 1353 614 2697 666
rect 2749 614 4093 666
rect 4145 614 5489 666
rect 5541 614 8477 666
rect 8529 614 9052 666
rect 1267 610 9052 614
rect 1291 604 1363 610
rect 2687 604 2759 610
rect 4083 604 4155 610
rect 5479 604 5551 610
rect 8467 604 8539 610
rect 6275 490 6347 496
rect 6251 486 9052 490
rect 6251 434 6285 486
rect 6337 434 9052 486
rect 6251 430 9052 434
rect 6275 424 6347 430
rect 7071 310 7143 316
rect 7047 306 9052 310
rect 7047 254 7081 306
rect 7133 254 9052 306
rect 7047 250 9052 254
rect 7071 244 7143 250
rect 8872 96 9052 110
rect 8836 86 9052 96
rect 8836 34 8846 86
rect 8898 34 9052 86
rect 8836 24 9052 34
rect 8872 10 9052 24
use ld_pfet_w1_l4  MHF_6
timestamp 1700000000
transform 1 0 8054 0 1 1156
box -494 -198 494 164
use ld_pfet_w1_l1  MHP_5
timestamp 1700000000
transform 1 0 6958 0 1 1156
box -194 -198 194 164
use ld_pfet_w8_l4  MSW_0
timestamp 1700000000
transform 1 0 878 0 1 1856
box -494 -898 494 864
use ld_pfet_w8_l4  MSW_1
timestamp 1700000000
transform 1 0 2274 0 1 1856
box -494 -898 494 864
use ld_pfet_w8_l4  MSW_2
timestamp 1700000000
transform 1 0 3670 0 1 1856
box -494 -898 494 864
use ld_pfet_w8_l4  MSW_3
timestamp 1700000000
transform 1 0 5066 0 1 1856
box -494 -898 494 864
use ld_pfet_w1_l1  MXU_4
timestamp 1700000000
transform 1 0 6162 0 1 1156
box -194 -198 194 164
<< properties >>
string blocktype mosp
string devices MSW_0 MSW_1 MSW_2 MSW_3 MXU_4 MHP_5 MHF_6
string ring 0 0 8932 3547 120 n mv
<< end >>
