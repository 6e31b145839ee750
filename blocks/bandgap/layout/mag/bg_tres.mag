magic
tech sky130A
magscale 1 2
timestamp 1700000000
<< checkpaint >>
rect -840 -246 4842 13406
<< psubdiff >>
rect 0 12757 4002 12800
rect 0 12723 40 12757
rect 3962 12723 4002 12757
rect 0 12680 4002 12723
rect 0 12580 120 12680
rect 0 220 43 12580
rect 77 220 120 12580
rect 0 120 120 220
rect 3882 12580 4002 12680
rect 3882 220 3925 12580
rect 3959 220 4002 12580
rect 3882 120 4002 220
rect 0 77 4002 120
rect 0 43 40 77
rect 3962 43 4002 77
rect 0 0 4002 43
<< psubdiffcont >>
rect 40 12723 3962 12757
rect 43 220 77 12580
rect 3925 220 3959 12580
rect 40 43 3962 77
<< locali >>
rect 0 12757 4002 12800
rect 0 12723 40 12757
rect 3962 12723 4002 12757
rect 0 12680 4002 12723
rect 0 12580 120 12680
rect 0 220 43 12580
rect 77 220 120 12580
rect 0 120 120 220
rect 3882 12580 4002 12680
rect 3882 220 3925 12580
rect 3959 220 4002 12580
rect 3882 120 4002 220
rect 0 77 4002 120
rect 0 43 40 77
rect 3962 43 4002 77
rect 0 0 4002 43
<< viali >>
rect 43 12723 77 12757
rect 43 43 77 77
<< metal1 >>
rect 24 12766 96 12776
rect 24 12714 34 12766
rect 86 12714 96 12766
rect 24 12704 96 12714
rect 831 12546 903 12556
rect 831 12494 841 12546
rect 893 12494 903 12546
rect 831 12484 903 12494
rect 1209 12546 1281 12556
rect 1209 12494 1219 12546
rect 1271 12494 1281 12546
rect 1209 12484 1281 12494
rect 1587 12546 1659 12556
rect 1587 12494 1597 12546
rect 1649 12494 1659 12546
rect 1587 12484 1659 12494
rect 1965 12546 2037 12556
rect 1965 12494 1975 12546
rect 2027 12494 2037 12546
rect 1965 12484 2037 12494
rect 2343 12546 2415 12556
rect 2343 12494 2353 12546
rect 2405 12494 2415 12546
rect 2343 12484 2415 12494
rect 2721 12546 2793 12556
rect 2721 12494 2731 12546
rect 2783 12494 2793 12546
rect 2721 12484 2793 12494
rect 453 12366 525 12376
rect 453 12314 463 12366
rect 515 12314 525 12366
rect 453 12304 525 12314
rect 459 12080 519 12304
rect 837 12080 897 12484
rect 1215 12080 1275 12484
rect 1593 12080 1653 12484
rect 1971 12080 2031 12484
rect 2349 12080 2409 12484
rect 2727 12080 2787 12484
rect 3099 12366 3171 12376
rect 3099 12314 3109 12366
rect 3161 12314 3171 12366
rect 3099 12304 3171 12314
rect 3477 12366 3549 12376
rect 3477 12314 3487 12366
rect 3539 12314 3549 12366
rect 3477 12304 3549 12314
rect 3105 12080 3165 12304
rect 3483 12080 3543 12304
rect 459 676 519 1080
rect 453 666 525 676
rect 453 614 463 666
rect 515 614 525 666
rect 453 604 525 614
rect 837 316 897 1080
rect 1215 316 1275 1080
rect 1593 316 1653 1080
rect 1971 856 2031 1080
rect 2349 856 2409 1080
rect 1965 846 2037 856
rect 1965 794 1975 846
rect 2027 794 2037 846
rect 1965 784 2037 794
rect 2343 846 2415 856
rect 2343 794 2353 846
rect 2405 794 2415 846
rect 2343 784 2415 794
rect 2727 496 2787 1080
rect 3105 496 3165 1080
rect 3483 676 3543 1080
rect 3477 666 3549 676
rect 3477 614 3487 666
rect 3539 614 3549 666
rect 3477 604 3549 614
rect 2721 486 2793 496
rect 2721 434 2731 486
rect 2783 434 2793 486
rect 2721 424 2793 434
rect 3099 486 3171 496
rect 3099 434 3109 486
rect 3161 434 3171 486
rect 3099 424 3171 434
rect 831 306 903 316
rect 831 254 841 306
rect 893 254 903 306
rect 831 244 903 254
rect 1209 306 1281 316
rect 1209 254 1219 306
rect 1271 254 1281 306
rect 1209 244 1281 254
rect 1587 306 1659 316
rect 1587 254 1597 306
rect 1649 254 1659 306
rect 1587 244 1659 254
rect 24 86 96 96
rect 24 34 34 86
rect 86 34 96 86
rect 24 24 96 34
<< via1 >>
rect 34 12757 86 12766
rect 34 12723 43 12757
rect 43 12723 77 12757
rect 77 12723 86 12757
rect 34 12714 86 12723
rect 841 12494 893 12546
rect 1219 12494 1271 12546
rect 1597 12494 1649 12546
rect 1975 12494 2027 12546
rect 2353 12494 2405 12546
rect 2731 12494 2783 12546
rect 463 12314 515 12366
rect 3109 12314 3161 12366
rect 3487 12314 3539 12366
rect 463 614 515 666
rect 1975 794 2027 846
rect 2353 794 2405 846
rect 3487 614 3539 666
rect 2731 434 2783 486
rect 3109 434 3161 486
rect 841 254 893 306
rect 1219 254 1271 306
rect 1597 254 1649 306
rect 34 77 86 86
rect 34 43 43 77
rect 43 43 77 77
rect 77 43 86 77
rect 34 34 86 43
<< metal2 >>
rect 0 12776 60 12790
rect 0 12766 96 12776
rect 0 12714 34 12766
rect 86 12714 96 12766
rect 0 12704 96 12714
rect 0 12690 60 12704
rect 831 12550 903 12556
rect 1209 12550 1281 12556
rect 1587 12550 1659 12556
rect 1965 12550 2037 12556
rect 2343 12550 2415 12556
rect 2721 12550 2793 12556
rect 807 12546 1305 12550
rect 807 12494 841 12546
rect 893 12494 1219 12546
rect 1271 12494 1305 12546
rect 807 12490 1305 12494
rect 1563 12546 2061 12550
rect 1563 12494 1597 12546
rect 1649 12494 1975 12546
rect 2027 12494 2061 12546
rect 1563 12490 2061 12494
rect 2319 12546 2817 12550
rect 2319 12494 2353 12546
rect 2405 12494 2731 12546
rect 2783 12494 2817 12546
rect 2319 12490 2817 12494
rect 831 12484 903 12490
rect 1209 12484 1281 12490
rect 1587 12484 1659 12490
rect 1965 12484 2037 12490
rect 2343 12484 2415 12490
rect 2721 12484 2793 12490
rect 0 12366 3573 12390
rect 0 12314 463 12366
rect 515 12314 3109 12366
rect 3161 12314 3487 12366
rect 3539 12314 3573 12366
rect 0 12290 3573 12314
rect 1965 850 2037 856
rect 2343 850 2415 856
rect 0 846 2439 850
rect 0 794 1975 846
rect 2027 794 2353 846
rect 2405 794 2439 846
rect 0 790 2439 794
rect 1965 784 2037 790
rect 2343 784 2415 790
rect 0 666 3573 690
rect 0 614 463 666
rect 515 614 3487 666
rect 3539 614 3573 666
rect 0 590 3573 614
rect 2721 490 2793 496
rect 3099 490 3171 496
rect 0 486 3195 490
rect 0 434 2731 486
rect 2783 434 3109 486
rect 3161 434 3195 486
rect 0 430 3195 434
rect 2721 424 2793 430
rect 3099 424 3171 430
rect 831 310 903 316
rect 1209 310 1281 316
rect 1587 310 1659 316
rect 0 306 927 310
rect 0 254 841 306
rect 893 254 927 306
rect 0 250 927 254
rect 1185 306 1683 310
rect 1185 254 1219 306
rect 1271 254 1597 306
rect 1649 254 1683 306
rect 1185 250 1683 254
rect 831 244 903 250
rect 1209 244 1281 250
rect 1587 244 1659 250
rect 0 96 60 110
rect 0 86 96 96
rect 0 34 34 86
rect 86 34 96 86
rect 0 24 96 34
rect 0 10 60 24
use bg_rhp0p69_l51p5  RD_T_L
timestamp 1700000000
transform 1 0 489 0 1 6580
box -69 -5566 69 5566
use bg_rhp0p69_l51p5  RD_T_R
timestamp 1700000000
transform 1 0 3513 0 1 6580
box -69 -5566 69 5566
use bg_rhp0p69_l51p5  RT0
timestamp 1700000000
transform 1 0 3135 0 1 6580
box -69 -5566 69 5566
use bg_rhp0p69_l51p5  RT1
timestamp 1700000000
transform 1 0 2757 0 1 6580
box -69 -5566 69 5566
use bg_rhp0p69_l51p5  RT2
timestamp 1700000000
transform 1 0 2379 0 1 6580
box -69 -5566 69 5566
use bg_rhp0p69_l51p5  RT3
timestamp 1700000000
transform 1 0 2001 0 1 6580
box -69 -5566 69 5566
use bg_rhp0p69_l51p5  RT4
timestamp 1700000000
transform 1 0 1623 0 1 6580
box -69 -5566 69 5566
use bg_rhp0p69_l51p5  RT5
timestamp 1700000000
transform 1 0 1245 0 1 6580
box -69 -5566 69 5566
use bg_rhp0p69_l51p5  RT6
timestamp 1700000000
transform 1 0 867 0 1 6580
box -69 -5566 69 5566
<< properties >>
string blocktype res
string devices RD_T_L RT6 RT5 RT4 RT3 RT2 RT1 RT0 RD_T_R
string resrows {RD_T_L RT6 RT5 RT4 RT3 RT2 RT1 RT0 RD_T_R}
string ring 0 0 4002 12800 120 p lv
string ringnet VSS
<< end >>
