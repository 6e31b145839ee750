magic
tech sky130A
magscale 1 2
timestamp 1700000000
<< checkpaint >>
rect -876 2630 2832 3136
rect -876 2520 4428 2630
rect -876 -302 13620 2520
<< nwell >>
rect -120 -120 12864 2643
<< mvnsubdiff >>
rect 0 2480 12744 2523
rect 0 2446 40 2480
rect 12704 2446 12744 2480
rect 0 2403 12744 2446
rect 0 2303 120 2403
rect 0 220 43 2303
rect 77 220 120 2303
rect 0 120 120 220
rect 1716 2303 1836 2403
rect 1716 220 1759 2303
rect 1793 220 1836 2303
rect 1716 120 1836 220
rect 3312 2303 3432 2403
rect 3312 220 3355 2303
rect 3389 220 3432 2303
rect 3312 120 3432 220
rect 7908 2303 8028 2403
rect 7908 220 7951 2303
rect 7985 220 8028 2303
rect 7908 120 8028 220
rect 12624 2303 12744 2403
rect 12624 220 12667 2303
rect 12701 220 12744 2303
rect 12624 120 12744 220
rect 0 77 12744 120
rect 0 43 40 77
rect 12704 43 12744 77
rect 0 0 12744 43
<< mvnsubdiffcont >>
rect 40 2446 12704 2480
rect 43 220 77 2303
rect 1759 220 1793 2303
rect 3355 220 3389 2303
rect 7951 220 7985 2303
rect 12667 220 12701 2303
rect 40 43 12704 77
<< locali >>
rect 0 2480 12744 2523
rect 0 2446 40 2480
rect 12704 2446 12744 2480
rect 0 2403 12744 2446
rect 0 2303 120 2403
rect 0 220 43 2303
rect 77 220 120 2303
rect 0 120 120 220
rect 1716 2303 1836 2403
rect 1716 220 1759 2303
rect 1793 220 1836 2303
rect 1716 120 1836 220
rect 3312 2303 3432 2403
rect 3312 220 3355 2303
rect 3389 220 3432 2303
rect 3312 120 3432 220
rect 7908 2303 8028 2403
rect 7908 220 7951 2303
rect 7985 220 8028 2303
rect 7908 120 8028 220
rect 12624 2303 12744 2403
rect 12624 220 12667 2303
rect 12701 220 12744 2303
rect 12624 120 12744 220
rect 0 77 12744 120
rect 0 43 40 77
rect 12704 43 12744 77
rect 0 0 12744 43
<< viali >>
rect 12667 2446 12701 2480
rect 12667 43 12701 77
<< metal1 >>
rect 12648 2489 12720 2499
rect 12648 2437 12658 2489
rect 12710 2437 12720 2489
rect 12648 2427 12720 2437
rect 5634 2269 5706 2279
rect 5634 2217 5644 2269
rect 5696 2217 5706 2269
rect 5634 2207 5706 2217
rect 10230 2269 10302 2279
rect 10230 2217 10240 2269
rect 10292 2217 10302 2269
rect 10230 2207 10302 2217
rect 942 2089 1014 2099
rect 942 2037 952 2089
rect 1004 2037 1014 2089
rect 942 2027 1014 2037
rect 2538 2089 2610 2099
rect 2538 2037 2548 2089
rect 2600 2037 2610 2089
rect 2538 2027 2610 2037
rect 948 1823 1008 2027
rect 2544 1317 2604 2027
rect 5640 1207 5700 2207
rect 10236 1207 10296 2207
rect 399 856 459 1080
rect 393 846 465 856
rect 393 794 403 846
rect 455 794 465 846
rect 393 784 465 794
rect 1497 676 1557 1080
rect 1995 856 2055 1080
rect 1989 846 2061 856
rect 1989 794 1999 846
rect 2051 794 2061 846
rect 1989 784 2061 794
rect 1491 666 1563 676
rect 1491 614 1501 666
rect 1553 614 1563 666
rect 1491 604 1563 614
rect 3093 496 3153 1080
rect 3591 856 3651 1080
rect 3585 846 3657 856
rect 3585 794 3595 846
rect 3647 794 3657 846
rect 3585 784 3657 794
rect 3087 486 3159 496
rect 3087 434 3097 486
rect 3149 434 3159 486
rect 3087 424 3159 434
rect 7689 316 7749 1080
rect 8187 316 8247 1080
rect 12285 316 12345 1080
rect 7683 306 7755 316
rect 7683 254 7693 306
rect 7745 254 7755 306
rect 7683 244 7755 254
rect 8181 306 8253 316
rect 8181 254 8191 306
rect 8243 254 8253 306
rect 8181 244 8253 254
rect 12279 306 12351 316
rect 12279 254 12289 306
rect 12341 254 12351 306
rect 12279 244 12351 254
rect 12648 86 12720 96
rect 12648 34 12658 86
rect 12710 34 12720 86
rect 12648 24 12720 34
<< via1 >>
rect 12658 2480 12710 2489
rect 12658 2446 12667 2480
rect 12667 2446 12701 2480
rect 12701 2446 12710 2480
rect 12658 2437 12710 2446
rect 5644 2217 5696 2269
rect 10240 2217 10292 2269
rect 952 2037 1004 2089
rect 2548 2037 2600 2089
rect 403 794 455 846
rect 1999 794 2051 846
rect 1501 614 1553 666
rect 3595 794 3647 846
rect 3097 434 3149 486
rect 7693 254 7745 306
rect 8191 254 8243 306
rect 12289 254 12341 306
rect 12658 77 12710 86
rect 12658 43 12667 77
rect 12667 43 12701 77
rect 12701 43 12710 77
rect 12658 34 12710 43
<< metal2 >>
rect 12684 2499 12864 2513
rect 12648 2489 12864 2499
rect 12648 2437 12658 2489
rect 12710 2437 12864 2489
rect 12648 2427 12864 2437
rect 12684 2413 12864 2427
rect 5634 2273 5706 2279
rect 10230 2273 10302 2279
rect 5610 2269 12864 2273
rect 5610 2217 5644 2269
rect 5696 2217 10240 2269
rect 10292 2217 12864 2269
rect 5610 2213 12864 2217
rect 5634 2207 5706 2213
rect 10230 2207 10302 2213
rect 942 2093 1014 2099
rect 2538 2093 2610 2099
rect 918 2089 12864 2093
rect 918 2037 952 2089
rect 1004 2037 2548 2089
rect 2600 2037 12864 2089
rect 918 2033 12864 2037
rect 942 2027 1014 2033
rect 2538 2027 2610 2033
rect 369 846 12864 870
rect 369 794 403 846
rect 455 794 1999 846
rect 2051 794 3595 846
rect 3647 794 12864 846
rect 369 770 12864 794
rect 1491 670 1563 676
rect 1467 666 12864 670
rect 1467 614 1501 666
rect 1553 614 12864 666
rect 1467 610 12864 614
rect 1491 604 1563 610
rect 3087 490 3159 496
rect 3063 486 12864 490
rect 3063 434 3097 486
rect 3149 434 12864 486
rect 3063 430 12864 434
rect 3087 424 3159 430
rect 7683 310 7755 316
rect 8181 310 8253 316
rect 12279 310 12351 316
rect 7659 306 8277 310
rect 7659 254 7693 306
rect 7745 254 8191 306
rect 8243 254 8277 306
rect 7659 250 8277 254
rect 12255 306 12864 310
rect 12255 254 12289 306
rect 12341 254 12864 306
rect 12255 250 12864 254
rect 7683 244 7755 250
rect 8181 244 8253 250
rect 12279 244 12351 250
rect 12684 96 12864 110
rect 12648 86 12864 96
rect 12648 34 12658 86
rect 12710 34 12864 86
rect 12648 24 12864 34
rect 12684 10 12864 24
use bg_pfet_w3p78_l5  M0_0
timestamp 1700000000
transform 1 0 978 0 1 1434
box -594 -476 594 442
use bg_pfet_w1p25_l5  M4_1
timestamp 1700000000
transform 1 0 2574 0 1 1181
box -594 -223 594 189
use bg_pfet_w0p7_l20  MB_2
timestamp 1700000000
transform 1 0 5670 0 1 1126
box -2094 -168 2094 134
use bg_pfet_w0p7_l20  MBS_3
timestamp 1700000000
transform 1 0 10266 0 1 1126
box -2094 -168 2094 134
<< properties >>
string blocktype mosp
string devices M0_0 M4_1 MB_2 MBS_3
string ring 0 0 12744 2523 120 n mv
string ringnet VDD
<< end >>
