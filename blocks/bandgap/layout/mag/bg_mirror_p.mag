magic
tech sky130A
magscale 1 2
timestamp 1700000000
<< checkpaint >>
rect -876 4600 2832 7000
rect -876 -482 4428 4600
<< nwell >>
rect -120 -120 3672 6327
<< mvnsubdiff >>
rect 0 6164 3552 6207
rect 0 6130 40 6164
rect 3512 6130 3552 6164
rect 0 6087 3552 6130
rect 0 5987 120 6087
rect 0 220 43 5987
rect 77 220 120 5987
rect 0 120 120 220
rect 1716 5987 1836 6087
rect 1716 220 1759 5987
rect 1793 220 1836 5987
rect 1716 120 1836 220
rect 3432 5987 3552 6087
rect 3432 220 3475 5987
rect 3509 220 3552 5987
rect 3432 120 3552 220
rect 0 77 3552 120
rect 0 43 40 77
rect 3512 43 3552 77
rect 0 0 3552 43
<< mvnsubdiffcont >>
rect 40 6130 3512 6164
rect 43 220 77 5987
rect 1759 220 1793 5987
rect 3475 220 3509 5987
rect 40 43 3512 77
<< locali >>
rect 0 6164 3552 6207
rect 0 6130 40 6164
rect 3512 6130 3552 6164
rect 0 6087 3552 6130
rect 0 5987 120 6087
rect 0 220 43 5987
rect 77 220 120 5987
rect 0 120 120 220
rect 1716 5987 1836 6087
rect 1716 220 1759 5987
rect 1793 220 1836 5987
rect 1716 120 1836 220
rect 3432 5987 3552 6087
rect 3432 220 3475 5987
rect 3509 220 3552 5987
rect 3432 120 3552 220
rect 0 77 3552 120
rect 0 43 40 77
rect 3512 43 3552 77
rect 0 0 3552 43
<< viali >>
rect 3475 6130 3509 6164
rect 3475 43 3509 77
<< metal1 >>
rect 3456 6173 3528 6183
rect 3456 6121 3466 6173
rect 3518 6121 3528 6173
rect 3456 6111 3528 6121
rect 942 5953 1014 5963
rect 942 5901 952 5953
rect 1004 5901 1014 5953
rect 942 5891 1014 5901
rect 2538 5953 2610 5963
rect 2538 5901 2548 5953
rect 2600 5901 2610 5953
rect 2538 5891 2610 5901
rect 948 5687 1008 5891
rect 2544 3287 2604 5891
rect 399 676 459 900
rect 393 666 465 676
rect 393 614 403 666
rect 455 614 465 666
rect 393 604 465 614
rect 1497 496 1557 900
rect 1995 676 2055 900
rect 1989 666 2061 676
rect 1989 614 1999 666
rect 2051 614 2061 666
rect 1989 604 2061 614
rect 1491 486 1563 496
rect 1491 434 1501 486
rect 1553 434 1563 486
rect 1491 424 1563 434
rect 3093 316 3153 900
rect 3087 306 3159 316
rect 3087 254 3097 306
rect 3149 254 3159 306
rect 3087 244 3159 254
rect 3456 86 3528 96
rect 3456 34 3466 86
rect 3518 34 3528 86
rect 3456 24 3528 34
<< via1 >>
rect 3466 6164 3518 6173
rect 3466 6130 3475 6164
rect 3475 6130 3509 6164
rect 3509 6130 3518 6164
rect 3466 6121 3518 6130
rect 952 5901 1004 5953
rect 2548 5901 2600 5953
rect 403 614 455 666
rect 1999 614 2051 666
rect 1501 434 1553 486
rect 3097 254 3149 306
rect 3466 77 3518 86
rect 3466 43 3475 77
rect 3475 43 3509 77
rect 3509 43 3518 77
rect 3466 34 3518 43
<< metal2 >>
rect 3492 6183 3672 6197
rect 3456 6173 3672 6183
rect 3456 6121 3466 6173
rect 3518 6121 3672 6173
rect 3456 6111 3672 6121
rect 3492 6097 3672 6111
rect 942 5957 1014 5963
rect 2538 5957 2610 5963
rect 918 5953 3672 5957
rect 918 5901 952 5953
rect 1004 5901 2548 5953
rect 2600 5901 3672 5953
rect 918 5897 3672 5901
rect 942 5891 1014 5897
rect 2538 5891 2610 5897
rect 369 666 3672 690
rect 369 614 403 666
rect 455 614 1999 666
rect 2051 614 3672 666
rect 369 590 3672 614
rect 1491 490 1563 496
rect 1467 486 3672 490
rect 1467 434 1501 486
rect 1553 434 3672 486
rect 1467 430 3672 434
rect 1491 424 1563 430
rect 3087 310 3159 316
rect 3063 306 3672 310
rect 3063 254 3097 306
rect 3149 254 3672 306
rect 3063 250 3672 254
rect 3087 244 3159 250
rect 3492 96 3672 110
rect 3456 86 3672 96
rect 3456 34 3466 86
rect 3518 34 3672 86
rect 3456 24 3672 34
rect 3492 10 3672 24
use bg_pfet_w24_l5  M0_0
timestamp 1700000000
transform 1 0 978 0 1 3276
box -594 -2498 594 2464
use bg_pfet_w12_l5  M4_1
timestamp 1700000000
transform 1 0 2574 0 1 2076
box -594 -1298 594 1264
<< properties >>
string blocktype mosp
string devices M0_0 M4_1
string ring 0 0 3552 6207 120 n mv
string ringnet VDD
<< end >>
