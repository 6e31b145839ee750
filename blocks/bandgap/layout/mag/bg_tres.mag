magic
tech sky130A
magscale 1 2
timestamp 1700000000
<< checkpaint >>
rect -840 -246 4842 5484
<< psubdiff >>
rect 0 5015 4002 5058
rect 0 4981 40 5015
rect 3962 4981 4002 5015
rect 0 4938 4002 4981
rect 0 4838 120 4938
rect 0 220 43 4838
rect 77 220 120 4838
rect 0 120 120 220
rect 3882 4838 4002 4938
rect 3882 220 3925 4838
rect 3959 220 4002 4838
rect 3882 120 4002 220
rect 0 77 4002 120
rect 0 43 40 77
rect 3962 43 4002 77
rect 0 0 4002 43
<< psubdiffcont >>
rect 40 4981 3962 5015
rect 43 220 77 4838
rect 3925 220 3959 4838
rect 40 43 3962 77
<< locali >>
rect 0 5015 4002 5058
rect 0 4981 40 5015
rect 3962 4981 4002 5015
rect 0 4938 4002 4981
rect 0 4838 120 4938
rect 0 220 43 4838
rect 77 220 120 4838
rect 0 120 120 220
rect 3882 4838 4002 4938
rect 3882 220 3925 4838
rect 3959 220 4002 4838
rect 3882 120 4002 220
rect 0 77 4002 120
rect 0 43 40 77
rect 3962 43 4002 77
rect 0 0 4002 43
<< viali >>
rect 43 4981 77 5015
rect 43 43 77 77
<< metal1 >>
rect 24 5024 96 5034
rect 24 4972 34 5024
rect 86 4972 96 5024
rect 24 4962 96 4972
rect 831 4804 903 4814
rect 831 4752 841 4804
rect 893 4752 903 4804
rect 831 4742 903 4752
rect 1209 4804 1281 4814
rect 1209 4752 1219 4804
rect 1271 4752 1281 4804
rect 1209 4742 1281 4752
rect 1587 4804 1659 4814
rect 1587 4752 1597 4804
rect 1649 4752 1659 4804
rect 1587 4742 1659 4752
rect 1965 4804 2037 4814
rect 1965 4752 1975 4804
rect 2027 4752 2037 4804
rect 1965 4742 2037 4752
rect 2343 4804 2415 4814
rect 2343 4752 2353 4804
rect 2405 4752 2415 4804
rect 2343 4742 2415 4752
rect 2721 4804 2793 4814
rect 2721 4752 2731 4804
rect 2783 4752 2793 4804
rect 2721 4742 2793 4752
rect 453 4624 525 4634
rect 453 4572 463 4624
rect 515 4572 525 4624
rect 453 4562 525 4572
rect 459 4158 519 4562
rect 837 4158 897 4742
rect 1215 4158 1275 4742
rect 1593 4158 1653 4742
rect 1971 4158 2031 4742
rect 2349 4158 2409 4742
rect 2727 4158 2787 4742
rect 3477 4624 3549 4634
rect 3477 4572 3487 4624
rect 3539 4572 3549 4624
rect 3477 4562 3549 4572
rect 3099 4444 3171 4454
rect 3099 4392 3109 4444
rect 3161 4392 3171 4444
rect 3099 4382 3171 4392
rect 3105 4158 3165 4382
rect 3483 4158 3543 4562
rect 459 676 519 1080
rect 453 666 525 676
rect 453 614 463 666
rect 515 614 525 666
rect 453 604 525 614
rect 837 496 897 1080
rect 1215 496 1275 1080
rect 1593 496 1653 1080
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
rect 831 486 903 496
rect 831 434 841 486
rect 893 434 903 486
rect 831 424 903 434
rect 1209 486 1281 496
rect 1209 434 1219 486
rect 1271 434 1281 486
rect 1209 424 1281 434
rect 1587 486 1659 496
rect 1587 434 1597 486
rect 1649 434 1659 486
rect 1587 424 1659 434
rect 2727 316 2787 1080
rect 3105 316 3165 1080
rect 3483 676 3543 1080
rect 3477 666 3549 676
rect 3477 614 3487 666
rect 3539 614 3549 666
rect 3477 604 3549 614
rect 2721 306 2793 316
rect 2721 254 2731 306
rect 2783 254 2793 306
rect 2721 244 2793 254
rect 3099 306 3171 316
rect 3099 254 3109 306
rect 3161 254 3171 306
rect 3099 244 3171 254
rect 24 86 96 96
rect 24 34 34 86
rect 86 34 96 86
rect 24 24 96 34
<< via1 >>
rect 34 5015 86 5024
rect 34 4981 43 5015
rect 43 4981 77 5015
rect 77 4981 86 5015
rect 34 4972 86 4981
rect 841 4752 893 4804
rect 1219 4752 1271 4804
rect 1597 4752 1649 4804
rect 1975 4752 2027 4804
rect 2353 4752 2405 4804
rect 2731 4752 2783 4804
rect 463 4572 515 4624
rect 3487 4572 3539 4624
rect 3109 4392 3161 4444
rect 463 614 515 666
rect 1975 794 2027 846
rect 2353 794 2405 846
rect 841 434 893 486
rect 1219 434 1271 486
rect 1597 434 1649 486
rect 3487 614 3539 666
rect 2731 254 2783 306
rect 3109 254 3161 306
rect 34 77 86 86
rect 34 43 43 77
rect 43 43 77 77
rect 77 43 86 77
rect 34 34 86 43
<< metal2 >>
rect 0 5034 60 5048
rect 0 5024 96 5034
rect 0 4972 34 5024
rect 86 4972 96 5024
rect 0 4962 96 4972
rect 0 4948 60 4962
rect 831 4808 903 4814
rect 1209 4808 1281 4814
rect 1587 4808 1659 4814
rect 1965 4808 2037 4814
rect 2343 4808 2415 4814
rect 2721 4808 2793 4814
rect 807 4804 1305 4808
rect 807 4752 841 4804
rect 893 4752 1219 4804
rect 1271 4752 1305 4804
rect 807 4748 1305 4752
rect 1563 4804 2061 4808
rect 1563 4752 1597 4804
rect 1649 4752 1975 4804
rect 2027 4752 2061 4804
rect 1563 4748 2061 4752
rect 2319 4804 2817 4808
rect 2319 4752 2353 4804
rect 2405 4752 2731 4804
rect 2783 4752 2817 4804
rect 2319 4748 2817 4752
rect 831 4742 903 4748
rect 1209 4742 1281 4748
rect 1587 4742 1659 4748
rect 1965 4742 2037 4748
rect 2343 4742 2415 4748
rect 2721 4742 2793 4748
rect 0 4624 3573 4648
rect 0 4572 463 4624
rect 515 4572 3487 4624
rect 3539 4572 3573 4624
rect 0 4548 3573 4572
rect 3099 4448 3171 4454
rect 0 4444 3195 4448
rect 0 4392 3109 4444
rect 3161 4392 3195 4444
rect 0 4388 3195 4392
rect 3099 4382 3171 4388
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
rect 831 490 903 496
rect 1209 490 1281 496
rect 1587 490 1659 496
rect 0 486 927 490
rect 0 434 841 486
rect 893 434 927 486
rect 0 430 927 434
rect 1185 486 1683 490
rect 1185 434 1219 486
rect 1271 434 1597 486
rect 1649 434 1683 486
rect 1185 430 1683 434
rect 831 424 903 430
rect 1209 424 1281 430
rect 1587 424 1659 430
rect 2721 310 2793 316
rect 3099 310 3171 316
rect 0 306 3195 310
rect 0 254 2731 306
rect 2783 254 3109 306
rect 3161 254 3195 306
rect 0 250 3195 254
rect 2721 244 2793 250
rect 3099 244 3171 250
rect 0 96 60 110
rect 0 86 96 96
rect 0 34 34 86
rect 86 34 96 86
rect 0 24 96 34
rect 0 10 60 24
use bg_rhp0p69_l11p89  RD_T_L
timestamp 1700000000
transform 1 0 489 0 1 2619
box -69 -1605 69 1605
use bg_rhp0p69_l11p89  RD_T_R
timestamp 1700000000
transform 1 0 3513 0 1 2619
box -69 -1605 69 1605
use bg_rhp0p69_l11p89  RT0
timestamp 1700000000
transform 1 0 3135 0 1 2619
box -69 -1605 69 1605
use bg_rhp0p69_l11p89  RT1
timestamp 1700000000
transform 1 0 2757 0 1 2619
box -69 -1605 69 1605
use bg_rhp0p69_l11p89  RT2
timestamp 1700000000
transform 1 0 2379 0 1 2619
box -69 -1605 69 1605
use bg_rhp0p69_l11p89  RT3
timestamp 1700000000
transform 1 0 2001 0 1 2619
box -69 -1605 69 1605
use bg_rhp0p69_l11p89  RT4
timestamp 1700000000
transform 1 0 1623 0 1 2619
box -69 -1605 69 1605
use bg_rhp0p69_l11p89  RT5
timestamp 1700000000
transform 1 0 1245 0 1 2619
box -69 -1605 69 1605
use bg_rhp0p69_l11p89  RT6
timestamp 1700000000
transform 1 0 867 0 1 2619
box -69 -1605 69 1605
<< properties >>
string blocktype res
string devices RD_T_L RT6 RT5 RT4 RT3 RT2 RT1 RT0 RD_T_R
string resrows {RD_T_L RT6 RT5 RT4 RT3 RT2 RT1 RT0 RD_T_R}
string ring 0 0 4002 5058 120 p lv
string ringnet VSS
<< end >>
