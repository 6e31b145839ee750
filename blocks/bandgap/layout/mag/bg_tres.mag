magic
tech sky130A
magscale 1 2
timestamp 1700000000
<< checkpaint >>
rect -840 -246 4842 13646
<< psubdiff >>
rect 0 12997 4002 13040
rect 0 12963 40 12997
rect 3962 12963 4002 12997
rect 0 12920 4002 12963
rect 0 12820 120 12920
rect 0 220 43 12820
rect 77 220 120 12820
rect 0 120 120 220
rect 3882 12820 4002 12920
rect 3882 220 3925 12820
rect 3959 220 4002 12820
rect 3882 120 4002 220
rect 0 77 4002 120
rect 0 43 40 77
rect 3962 43 4002 77
rect 0 0 4002 43
<< psubdiffcont >>
rect 40 12963 3962 12997
rect 43 220 77 12820
rect 3925 220 3959 12820
rect 40 43 3962 77
<< locali >>
rect 0 12997 4002 13040
rect 0 12963 40 12997
rect 3962 12963 4002 12997
rect 0 12920 4002 12963
rect 0 12820 120 12920
rect 0 220 43 12820
rect 77 220 120 12820
rect 0 120 120 220
rect 3882 12820 4002 12920
rect 3882 220 3925 12820
rect 3959 220 4002 12820
rect 3882 120 4002 220
rect 0 77 4002 120
rect 0 43 40 77
rect 3962 43 4002 77
rect 0 0 4002 43
<< viali >>
rect 43 12963 77 12997
rect 43 43 77 77
<< metal1 >>
rect 24 13006 96 13016
rect 24 12954 34 13006
rect 86 12954 96 13006
rect 24 12944 96 12954
rect 831 12786 903 12796
rect 831 12734 841 12786
rect 893 12734 903 12786
rect 831 12724 903 12734
rect 1209 12786 1281 12796
rect 1209 12734 1219 12786
rect 1271 12734 1281 12786
rect 1209 12724 1281 12734
rect 1587 12786 1659 12796
rect 1587 12734 1597 12786
rect 1649 12734 1659 12786
rect 1587 12724 1659 12734
rect 1965 12786 2037 12796
rect 1965 12734 1975 12786
rect 2027 12734 2037 12786
rect 1965 12724 2037 12734
rect 2343 12786 2415 12796
rect 2343 12734 2353 12786
rect 2405 12734 2415 12786
rect 2343 12724 2415 12734
rect 2721 12786 2793 12796
rect 2721 12734 2731 12786
rect 2783 12734 2793 12786
rect 2721 12724 2793 12734
rect 453 12606 525 12616
rect 453 12554 463 12606
rect 515 12554 525 12606
rect 453 12544 525 12554
rect 459 12320 519 12544
rect 837 12320 897 12724
rect 1215 12320 1275 12724
rect 1593 12320 1653 12724
rect 1971 12320 2031 12724
rect 2349 12320 2409 12724
rect 2727 12320 2787 12724
rect 3099 12606 3171 12616
rect 3099 12554 3109 12606
rect 3161 12554 3171 12606
rect 3099 12544 3171 12554
rect 3477 12606 3549 12616
rect 3477 12554 3487 12606
rect 3539 12554 3549 12606
rect 3477 12544 3549 12554
rect 3105 12320 3165 12544
rect 3483 12320 3543 12544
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
rect 34 12997 86 13006
rect 34 12963 43 12997
rect 43 12963 77 12997
rect 77 12963 86 12997
rect 34 12954 86 12963
rect 841 12734 893 12786
rect 1219 12734 1271 12786
rect 1597 12734 1649 12786
rect 1975 12734 2027 12786
rect 2353 12734 2405 12786
rect 2731 12734 2783 12786
rect 463 12554 515 12606
rect 3109 12554 3161 12606
rect 3487 12554 3539 12606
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
rect 0 13016 60 13030
rect 0 13006 96 13016
rect 0 12954 34 13006
rect 86 12954 96 13006
rect 0 12944 96 12954
rect 0 12930 60 12944
rect 831 12790 903 12796
rect 1209 12790 1281 12796
rect 1587 12790 1659 12796
rect 1965 12790 2037 12796
rect 2343 12790 2415 12796
rect 2721 12790 2793 12796
rect 807 12786 1305 12790
rect 807 12734 841 12786
rect 893 12734 1219 12786
rect 1271 12734 1305 12786
rect 807 12730 1305 12734
rect 1563 12786 2061 12790
rect 1563 12734 1597 12786
rect 1649 12734 1975 12786
rect 2027 12734 2061 12786
rect 1563 12730 2061 12734
rect 2319 12786 2817 12790
rect 2319 12734 2353 12786
rect 2405 12734 2731 12786
rect 2783 12734 2817 12786
rect 2319 12730 2817 12734
rect 831 12724 903 12730
rect 1209 12724 1281 12730
rect 1587 12724 1659 12730
rect 1965 12724 2037 12730
rect 2343 12724 2415 12730
rect 2721 12724 2793 12730
rect 0 12606 3573 12630
rect 0 12554 463 12606
rect 515 12554 3109 12606
rect 3161 12554 3487 12606
rect 3539 12554 3573 12606
rect 0 12530 3573 12554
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
use bg_rhp0p69_l52p7  RD_T_L
timestamp 1700000000
transform 1 0 489 0 1 6700
box -69 -5686 69 5686
use bg_rhp0p69_l52p7  RD_T_R
timestamp 1700000000
transform 1 0 3513 0 1 6700
box -69 -5686 69 5686
use bg_rhp0p69_l52p7  RT0
timestamp 1700000000
transform 1 0 3135 0 1 6700
box -69 -5686 69 5686
use bg_rhp0p69_l52p7  RT1
timestamp 1700000000
transform 1 0 2757 0 1 6700
box -69 -5686 69 5686
use bg_rhp0p69_l52p7  RT2
timestamp 1700000000
transform 1 0 2379 0 1 6700
box -69 -5686 69 5686
use bg_rhp0p69_l52p7  RT3
timestamp 1700000000
transform 1 0 2001 0 1 6700
box -69 -5686 69 5686
use bg_rhp0p69_l52p7  RT4
timestamp 1700000000
transform 1 0 1623 0 1 6700
box -69 -5686 69 5686
use bg_rhp0p69_l52p7  RT5
timestamp 1700000000
transform 1 0 1245 0 1 6700
box -69 -5686 69 5686
use bg_rhp0p69_l52p7  RT6
timestamp 1700000000
transform 1 0 867 0 1 6700
box -69 -5686 69 5686
<< properties >>
string blocktype res
string devices RD_T_L RT6 RT5 RT4 RT3 RT2 RT1 RT0 RD_T_R
string resrows {RD_T_L RT6 RT5 RT4 RT3 RT2 RT1 RT0 RD_T_R}
string ring 0 0 4002 13040 120 p lv
string ringnet VSS
<< end >>
