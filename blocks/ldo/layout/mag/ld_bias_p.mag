magic
tech sky130A
magscale 1 2
timestamp 1700000000
<< checkpaint >>
rect -876 2760 5424 4160
rect -876 -122 6820 2760
<< nwell >>
rect -120 -120 6064 3667
<< mvnsubdiff >>
rect 0 3504 5944 3547
rect 0 3470 40 3504
rect 5904 3470 5944 3504
rect 0 3427 5944 3470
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
rect 5824 3327 5944 3427
rect 5824 220 5867 3327
rect 5901 220 5944 3327
rect 5824 120 5944 220
rect 0 77 5944 120
rect 0 43 40 77
rect 5904 43 5944 77
rect 0 0 5944 43
<< mvnsubdiffcont >>
rect 40 3470 5904 3504
rect 43 220 77 3327
rect 1559 220 1593 3327
rect 2955 220 2989 3327
rect 4351 220 4385 3327
rect 5867 220 5901 3327
rect 40 43 5904 77
<< locali >>
rect 0 3504 5944 3547
rect 0 3470 40 3504
rect 5904 3470 5944 3504
rect 0 3427 5944 3470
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
rect 5824 3327 5944 3427
rect 5824 220 5867 3327
rect 5901 220 5944 3327
rect 5824 120 5944 220
rect 0 77 5944 120
rect 0 43 40 77
rect 5904 43 5944 77
rect 0 0 5944 43
<< viali >>
rect 5867 3470 5901 3504
rect 5867 43 5901 77
<< metal1 >>
rect 5848 3513 5920 3523
rect 5848 3461 5858 3513
rect 5910 3461 5920 3513
rect 5848 3451 5920 3461
rect 5030 3293 5102 3303
rect 5030 3241 5040 3293
rect 5092 3241 5102 3293
rect 5030 3231 5102 3241
rect 842 3113 914 3123
rect 842 3061 852 3113
rect 904 3061 914 3113
rect 842 3051 914 3061
rect 2238 3113 2310 3123
rect 2238 3061 2248 3113
rect 2300 3061 2310 3113
rect 2238 3051 2310 3061
rect 3634 3113 3706 3123
rect 3634 3061 3644 3113
rect 3696 3061 3706 3113
rect 3634 3051 3706 3061
rect 848 2847 908 3051
rect 2244 2847 2304 3051
rect 3640 2847 3700 3051
rect 5036 1447 5096 3231
rect 399 1036 459 1260
rect 393 1026 465 1036
rect 393 974 403 1026
rect 455 974 465 1026
rect 393 964 465 974
rect 1297 856 1357 1260
rect 1795 1036 1855 1260
rect 1789 1026 1861 1036
rect 1789 974 1799 1026
rect 1851 974 1861 1026
rect 1789 964 1861 974
rect 1291 846 1363 856
rect 1291 794 1301 846
rect 1353 794 1363 846
rect 1291 784 1363 794
rect 2693 676 2753 1260
rect 3191 1036 3251 1260
rect 3185 1026 3257 1036
rect 3185 974 3195 1026
rect 3247 974 3257 1026
rect 3185 964 3257 974
rect 2687 666 2759 676
rect 2687 614 2697 666
rect 2749 614 2759 666
rect 2687 604 2759 614
rect 4089 496 4149 1260
rect 4587 1036 4647 1260
rect 4581 1026 4653 1036
rect 4581 974 4591 1026
rect 4643 974 4653 1026
rect 4581 964 4653 974
rect 4083 486 4155 496
rect 4083 434 4093 486
rect 4145 434 4155 486
rect 4083 424 4155 434
rect 5485 316 5545 1260
rect 5479 306 5551 316
rect 5479 254 5489 306
rect 5541 254 5551 306
rect 5479 244 5551 254
rect 5848 86 5920 96
rect 5848 34 5858 86
rect 5910 34 5920 86
rect 5848 24 5920 34
<< via1 >>
rect 5858 3504 5910 3513
rect 5858 3470 5867 3504
rect 5867 3470 5901 3504
rect 5901 3470 5910 3504
rect 5858 3461 5910 3470
rect 5040 3241 5092 3293
rect 852 3061 904 3113
rect 2248 3061 2300 3113
rect 3644 3061 3696 3113
rect 403 974 455 1026
rect 1799 974 1851 1026
rect 1301 794 1353 846
rect 3195 974 3247 1026
rect 2697 614 2749 666
rect 4591 974 4643 1026
rect 4093 434 4145 486
rect 5489 254 5541 306
rect 5858 77 5910 86
rect 5858 43 5867 77
rect 5867 43 5901 77
rect 5901 43 5910 77
rect 5858 34 5910 43
<< metal2 >>
rect 5884 3523 6064 3537
rect 5848 3513 6064 3523
rect 5848 3461 5858 3513
rect 5910 3461 6064 3513
rect 5848 3451 6064 3461
rect 5884 3437 6064 3451
rect 5030 3297 5102 3303
rect 5006 3293 6064 3297
rect 5006 3241 5040 3293
rect 5092 3241 6064 3293
rect 5006 3237 6064 3241
rect 5030 3231 5102 3237
rect 842 3117 914 3123
rect 2238 3117 2310 3123
rect 3634 3117 3706 3123
rect 818 3113 6064 3117
rect 818 3061 852 3113
rect 904 3061 2248 3113
rect 2300 3061 3644 3113
rect 3696 3061 6064 3113
rect 818 3057 6064 3061
rect 842 3051 914 3057
rect 2238 3051 2310 3057
rect 3634 3051 3706 3057
rect 369 1026 6064 1050
rect 369 974 403 1026
rect 455 974 1799 1026
rect 1851 974 3195 1026
rect 3247 974 4591 1026
rect 4643 974 6064 1026
rect 369 950 6064 974
rect 1291 850 1363 856
rect 1267 846 6064 850
rect 1267 794 1301 846
rect 1353 794 6064 846
rect 1267 790 6064 794
rect 1291 784 1363 790
rect 2687 670 2759 676
rect 2663 666 6064 670
rect 2663 614 2697 666
rect 2749 614 6064 666
rect 2663 610 6064 614
rect 2687 604 2759 610
rect 4083 490 4155 496
rect 4059 486 6064 490
rect 4059 434 4093 486
rect 4145 434 6064 486
rect 4059 430 6064 434
rect 4083 424 4155 430
rect 5479 310 5551 316
rect 5455 306 6064 310
rect 5455 254 5489 306
rect 5541 254 6064 306
rect 5455 250 6064 254
rect 5479 244 5551 250
rect 5884 96 6064 110
rect 5848 86 6064 96
rect 5848 34 5858 86
rect 5910 34 6064 86
rect 5848 24 6064 34
rect 5884 10 6064 24
use ld_pfet_w8_l4  MB1_0
timestamp 1700000000
transform 1 0 878 0 1 2036
box -494 -898 494 864
use ld_pfet_w8_l4  MB2_1
timestamp 1700000000
transform 1 0 2274 0 1 2036
box -494 -898 494 864
use ld_pfet_w8_l4  MB4_2
timestamp 1700000000
transform 1 0 3670 0 1 2036
box -494 -898 494 864
use ld_pfet_w1_l4  MB7_3
timestamp 1700000000
transform 1 0 5066 0 1 1336
box -494 -198 494 164
<< properties >>
string blocktype mosp
string devices MB1_0 MB2_1 MB4_2 MB7_3
string ring 0 0 5944 3547 120 n mv
<< end >>
