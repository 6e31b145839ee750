magic
tech sky130A
magscale 1 2
timestamp 1700000000
<< checkpaint >>
rect -900 -900 9400 8112
<< psubdiff >>
rect 0 7169 8500 7212
rect 0 7135 40 7169
rect 8460 7135 8500 7169
rect 0 7092 8500 7135
rect 0 6992 120 7092
rect 0 220 43 6992
rect 77 220 120 6992
rect 0 120 120 220
rect 8380 6992 8500 7092
rect 8380 220 8423 6992
rect 8457 220 8500 6992
rect 8380 120 8500 220
rect 0 77 8500 120
rect 0 43 40 77
rect 8460 43 8500 77
rect 0 0 8500 43
<< psubdiffcont >>
rect 40 7135 8460 7169
rect 43 220 77 6992
rect 8423 220 8457 6992
rect 40 43 8460 77
<< locali >>
rect 0 7169 8500 7212
rect 0 7135 40 7169
rect 8460 7135 8500 7169
rect 0 7092 8500 7135
rect 0 6992 120 7092
rect 0 220 43 6992
rect 77 220 120 6992
rect 960 6752 1100 7092
rect 2248 6752 2388 7092
rect 3536 6752 3676 7092
rect 4824 6752 4964 7092
rect 6112 6752 6252 7092
rect 7400 6752 7540 7092
rect 8380 6992 8500 7092
rect 960 6652 1100 6742
rect 2248 6652 2388 6742
rect 3536 6652 3676 6742
rect 4824 6652 4964 6742
rect 6112 6652 6252 6742
rect 7400 6652 7540 6742
rect 960 6512 1100 6602
rect 2248 6512 2388 6602
rect 3536 6512 3676 6602
rect 4824 6512 4964 6602
rect 6112 6512 6252 6602
rect 7400 6512 7540 6602
rect 530 5553 590 5566
rect 530 5519 543 5553
rect 577 5519 590 5553
rect 530 5506 590 5519
rect 1430 5553 1490 5566
rect 1430 5519 1443 5553
rect 1477 5519 1490 5553
rect 1430 5506 1490 5519
rect 1818 5553 1878 5566
rect 1818 5519 1831 5553
rect 1865 5519 1878 5553
rect 1818 5506 1878 5519
rect 2718 5553 2778 5566
rect 2718 5519 2731 5553
rect 2765 5519 2778 5553
rect 2718 5506 2778 5519
rect 3106 5553 3166 5566
rect 3106 5519 3119 5553
rect 3153 5519 3166 5553
rect 3106 5506 3166 5519
rect 4006 5553 4066 5566
rect 4006 5519 4019 5553
rect 4053 5519 4066 5553
rect 4006 5506 4066 5519
rect 4394 5553 4454 5566
rect 4394 5519 4407 5553
rect 4441 5519 4454 5553
rect 4394 5506 4454 5519
rect 5294 5553 5354 5566
rect 5294 5519 5307 5553
rect 5341 5519 5354 5553
rect 5294 5506 5354 5519
rect 5682 5553 5742 5566
rect 5682 5519 5695 5553
rect 5729 5519 5742 5553
rect 5682 5506 5742 5519
rect 6582 5553 6642 5566
rect 6582 5519 6595 5553
rect 6629 5519 6642 5553
rect 6582 5506 6642 5519
rect 6970 5553 7030 5566
rect 6970 5519 6983 5553
rect 7017 5519 7030 5553
rect 6970 5506 7030 5519
rect 7870 5553 7930 5566
rect 7870 5519 7883 5553
rect 7917 5519 7930 5553
rect 7870 5506 7930 5519
rect 960 5364 1100 5454
rect 2248 5364 2388 5454
rect 3536 5364 3676 5454
rect 4824 5364 4964 5454
rect 6112 5364 6252 5454
rect 7400 5364 7540 5454
rect 960 5224 1100 5314
rect 6112 5224 6252 5314
rect 7400 5224 7540 5314
rect 530 4265 590 4278
rect 530 4231 543 4265
rect 577 4231 590 4265
rect 530 4218 590 4231
rect 1430 4265 1490 4278
rect 1430 4231 1443 4265
rect 1477 4231 1490 4265
rect 1430 4218 1490 4231
rect 1818 4265 1878 4278
rect 1818 4231 1831 4265
rect 1865 4231 1878 4265
rect 1818 4218 1878 4231
rect 2718 4265 2778 4278
rect 2718 4231 2731 4265
rect 2765 4231 2778 4265
rect 2718 4218 2778 4231
rect 3106 4265 3166 4278
rect 3106 4231 3119 4265
rect 3153 4231 3166 4265
rect 3106 4218 3166 4231
rect 4006 4265 4066 4278
rect 4006 4231 4019 4265
rect 4053 4231 4066 4265
rect 4006 4218 4066 4231
rect 4394 4265 4454 4278
rect 4394 4231 4407 4265
rect 4441 4231 4454 4265
rect 4394 4218 4454 4231
rect 5294 4265 5354 4278
rect 5294 4231 5307 4265
rect 5341 4231 5354 4265
rect 5294 4218 5354 4231
rect 5682 4265 5742 4278
rect 5682 4231 5695 4265
rect 5729 4231 5742 4265
rect 5682 4218 5742 4231
rect 6582 4265 6642 4278
rect 6582 4231 6595 4265
rect 6629 4231 6642 4265
rect 6582 4218 6642 4231
rect 6970 4265 7030 4278
rect 6970 4231 6983 4265
rect 7017 4231 7030 4265
rect 6970 4218 7030 4231
rect 7870 4265 7930 4278
rect 7870 4231 7883 4265
rect 7917 4231 7930 4265
rect 7870 4218 7930 4231
rect 960 4076 1100 4166
rect 2248 4076 2388 4166
rect 3536 4076 3676 4166
rect 4824 4076 4964 4166
rect 6112 4076 6252 4166
rect 7400 4076 7540 4166
rect 960 3936 1100 4026
rect 7400 3936 7540 4026
rect 530 2977 590 2990
rect 530 2943 543 2977
rect 577 2943 590 2977
rect 530 2930 590 2943
rect 1430 2977 1490 2990
rect 1430 2943 1443 2977
rect 1477 2943 1490 2977
rect 1430 2930 1490 2943
rect 1818 2977 1878 2990
rect 1818 2943 1831 2977
rect 1865 2943 1878 2977
rect 1818 2930 1878 2943
rect 2718 2977 2778 2990
rect 2718 2943 2731 2977
rect 2765 2943 2778 2977
rect 2718 2930 2778 2943
rect 3106 2977 3166 2990
rect 3106 2943 3119 2977
rect 3153 2943 3166 2977
rect 3106 2930 3166 2943
rect 4006 2977 4066 2990
rect 4006 2943 4019 2977
rect 4053 2943 4066 2977
rect 4006 2930 4066 2943
rect 4394 2977 4454 2990
rect 4394 2943 4407 2977
rect 4441 2943 4454 2977
rect 4394 2930 4454 2943
rect 5294 2977 5354 2990
rect 5294 2943 5307 2977
rect 5341 2943 5354 2977
rect 5294 2930 5354 2943
rect 5682 2977 5742 2990
rect 5682 2943 5695 2977
rect 5729 2943 5742 2977
rect 5682 2930 5742 2943
rect 6582 2977 6642 2990
rect 6582 2943 6595 2977
rect 6629 2943 6642 2977
rect 6582 2930 6642 2943
rect 6970 2977 7030 2990
rect 6970 2943 6983 2977
rect 7017 2943 7030 2977
rect 6970 2930 7030 2943
rect 7870 2977 7930 2990
rect 7870 2943 7883 2977
rect 7917 2943 7930 2977
rect 7870 2930 7930 2943
rect 960 2788 1100 2878
rect 2248 2788 2388 2878
rect 3536 2788 3676 2878
rect 4824 2788 4964 2878
rect 6112 2788 6252 2878
rect 7400 2788 7540 2878
rect 960 2648 1100 2738
rect 6112 2648 6252 2738
rect 7400 2648 7540 2738
rect 530 1689 590 1702
rect 530 1655 543 1689
rect 577 1655 590 1689
rect 530 1642 590 1655
rect 1430 1689 1490 1702
rect 1430 1655 1443 1689
rect 1477 1655 1490 1689
rect 1430 1642 1490 1655
rect 1818 1689 1878 1702
rect 1818 1655 1831 1689
rect 1865 1655 1878 1689
rect 1818 1642 1878 1655
rect 2718 1689 2778 1702
rect 2718 1655 2731 1689
rect 2765 1655 2778 1689
rect 2718 1642 2778 1655
rect 3106 1689 3166 1702
rect 3106 1655 3119 1689
rect 3153 1655 3166 1689
rect 3106 1642 3166 1655
rect 4006 1689 4066 1702
rect 4006 1655 4019 1689
rect 4053 1655 4066 1689
rect 4006 1642 4066 1655
rect 4394 1689 4454 1702
rect 4394 1655 4407 1689
rect 4441 1655 4454 1689
rect 4394 1642 4454 1655
rect 5294 1689 5354 1702
rect 5294 1655 5307 1689
rect 5341 1655 5354 1689
rect 5294 1642 5354 1655
rect 5682 1689 5742 1702
rect 5682 1655 5695 1689
rect 5729 1655 5742 1689
rect 5682 1642 5742 1655
rect 6582 1689 6642 1702
rect 6582 1655 6595 1689
rect 6629 1655 6642 1689
rect 6582 1642 6642 1655
rect 6970 1689 7030 1702
rect 6970 1655 6983 1689
rect 7017 1655 7030 1689
rect 6970 1642 7030 1655
rect 7870 1689 7930 1702
rect 7870 1655 7883 1689
rect 7917 1655 7930 1689
rect 7870 1642 7930 1655
rect 960 1500 1100 1590
rect 2248 1500 2388 1590
rect 3536 1500 3676 1590
rect 4824 1500 4964 1590
rect 6112 1500 6252 1590
rect 7400 1500 7540 1590
rect 960 1360 1100 1450
rect 2248 1360 2388 1450
rect 3536 1360 3676 1450
rect 4824 1360 4964 1450
rect 6112 1360 6252 1450
rect 7400 1360 7540 1450
rect 0 120 120 220
rect 960 120 1100 460
rect 2248 120 2388 460
rect 3536 120 3676 460
rect 4824 120 4964 460
rect 6112 120 6252 460
rect 7400 120 7540 460
rect 8380 220 8423 6992
rect 8457 220 8500 6992
rect 8380 120 8500 220
rect 0 77 8500 120
rect 0 43 40 77
rect 8460 43 8500 77
rect 0 0 8500 43
<< viali >>
rect 8423 7135 8457 7169
rect 43 5519 77 5553
rect 43 4231 77 4265
rect 43 2943 77 2977
rect 43 1655 77 1689
rect 543 5519 577 5553
rect 1443 5519 1477 5553
rect 1831 5519 1865 5553
rect 2731 5519 2765 5553
rect 3119 5519 3153 5553
rect 4019 5519 4053 5553
rect 4407 5519 4441 5553
rect 5307 5519 5341 5553
rect 5695 5519 5729 5553
rect 6595 5519 6629 5553
rect 6983 5519 7017 5553
rect 7883 5519 7917 5553
rect 543 4231 577 4265
rect 1443 4231 1477 4265
rect 1831 4231 1865 4265
rect 2731 4231 2765 4265
rect 3119 4231 3153 4265
rect 4019 4231 4053 4265
rect 4407 4231 4441 4265
rect 5307 4231 5341 4265
rect 5695 4231 5729 4265
rect 6595 4231 6629 4265
rect 6983 4231 7017 4265
rect 7883 4231 7917 4265
rect 543 2943 577 2977
rect 1443 2943 1477 2977
rect 1831 2943 1865 2977
rect 2731 2943 2765 2977
rect 3119 2943 3153 2977
rect 4019 2943 4053 2977
rect 4407 2943 4441 2977
rect 5307 2943 5341 2977
rect 5695 2943 5729 2977
rect 6595 2943 6629 2977
rect 6983 2943 7017 2977
rect 7883 2943 7917 2977
rect 543 1655 577 1689
rect 1443 1655 1477 1689
rect 1831 1655 1865 1689
rect 2731 1655 2765 1689
rect 3119 1655 3153 1689
rect 4019 1655 4053 1689
rect 4407 1655 4441 1689
rect 5307 1655 5341 1689
rect 5695 1655 5729 1689
rect 6595 1655 6629 1689
rect 6983 1655 7017 1689
rect 7883 1655 7917 1689
rect 8423 5519 8457 5553
rect 8423 4231 8457 4265
rect 8423 2943 8457 2977
rect 8423 1655 8457 1689
rect 8423 43 8457 77
<< metal1 >>
rect 8404 7178 8476 7188
rect 8404 7126 8414 7178
rect 8466 7126 8476 7178
rect 8404 7116 8476 7126
rect 8404 5566 8476 5572
rect 30 5562 8476 5566
rect 30 5553 8414 5562
rect 30 5519 43 5553
rect 77 5519 543 5553
rect 577 5519 1443 5553
rect 1477 5519 1831 5553
rect 1865 5519 2731 5553
rect 2765 5519 3119 5553
rect 3153 5519 4019 5553
rect 4053 5519 4407 5553
rect 4441 5519 5307 5553
rect 5341 5519 5695 5553
rect 5729 5519 6595 5553
rect 6629 5519 6983 5553
rect 7017 5519 7883 5553
rect 7917 5519 8414 5553
rect 30 5510 8414 5519
rect 8466 5510 8476 5562
rect 30 5506 8476 5510
rect 8404 5500 8476 5506
rect 2282 4760 2354 4770
rect 2282 4708 2292 4760
rect 2344 4708 2354 4760
rect 2282 4698 2354 4708
rect 3570 4760 3642 4770
rect 3570 4708 3580 4760
rect 3632 4708 3642 4760
rect 3570 4698 3642 4708
rect 4858 4760 4930 4770
rect 4858 4708 4868 4760
rect 4920 4708 4930 4760
rect 4858 4698 4930 4708
rect 8404 4278 8476 4284
rect 30 4274 8476 4278
rect 30 4265 8414 4274
rect 30 4231 43 4265
rect 77 4231 543 4265
rect 577 4231 1443 4265
rect 1477 4231 1831 4265
rect 1865 4231 2731 4265
rect 2765 4231 3119 4265
rect 3153 4231 4019 4265
rect 4053 4231 4407 4265
rect 4441 4231 5307 4265
rect 5341 4231 5695 4265
rect 5729 4231 6595 4265
rect 6629 4231 6983 4265
rect 7017 4231 7883 4265
rect 7917 4231 8414 4265
rect 30 4222 8414 4231
rect 8466 4222 8476 4274
rect 30 4218 8476 4222
rect 8404 4212 8476 4218
rect 6146 3792 6218 3802
rect 6146 3740 6156 3792
rect 6208 3740 6218 3792
rect 6146 3730 6218 3740
rect 2282 3632 2354 3642
rect 2282 3580 2292 3632
rect 2344 3580 2354 3632
rect 2282 3570 2354 3580
rect 4858 3632 4930 3642
rect 4858 3580 4868 3632
rect 4920 3580 4930 3632
rect 4858 3570 4930 3580
rect 3570 3472 3642 3482
rect 3570 3420 3580 3472
rect 3632 3420 3642 3472
rect 3570 3410 3642 3420
rect 8404 2990 8476 2996
rect 30 2986 8476 2990
rect 30 2977 8414 2986
rect 30 2943 43 2977
rect 77 2943 543 2977
rect 577 2943 1443 2977
rect 1477 2943 1831 2977
rect 1865 2943 2731 2977
rect 2765 2943 3119 2977
rect 3153 2943 4019 2977
rect 4053 2943 4407 2977
rect 4441 2943 5307 2977
rect 5341 2943 5695 2977
rect 5729 2943 6595 2977
rect 6629 2943 6983 2977
rect 7017 2943 7883 2977
rect 7917 2943 8414 2977
rect 30 2934 8414 2943
rect 8466 2934 8476 2986
rect 30 2930 8476 2934
rect 8404 2924 8476 2930
rect 2282 2184 2354 2194
rect 2282 2132 2292 2184
rect 2344 2132 2354 2184
rect 2282 2122 2354 2132
rect 3570 2184 3642 2194
rect 3570 2132 3580 2184
rect 3632 2132 3642 2184
rect 3570 2122 3642 2132
rect 4858 2184 4930 2194
rect 4858 2132 4868 2184
rect 4920 2132 4930 2184
rect 4858 2122 4930 2132
rect 8404 1702 8476 1708
rect 30 1698 8476 1702
rect 30 1689 8414 1698
rect 30 1655 43 1689
rect 77 1655 543 1689
rect 577 1655 1443 1689
rect 1477 1655 1831 1689
rect 1865 1655 2731 1689
rect 2765 1655 3119 1689
rect 3153 1655 4019 1689
rect 4053 1655 4407 1689
rect 4441 1655 5307 1689
rect 5341 1655 5695 1689
rect 5729 1655 6595 1689
rect 6629 1655 6983 1689
rect 7017 1655 7883 1689
rect 7917 1655 8414 1689
rect 30 1646 8414 1655
rect 8466 1646 8476 1698
rect 30 1642 8476 1646
rect 8404 1636 8476 1642
rect 8404 86 8476 96
rect 8404 34 8414 86
rect 8466 34 8476 86
rect 8404 24 8476 34
<< via1 >>
rect 8414 7169 8466 7178
rect 8414 7135 8423 7169
rect 8423 7135 8457 7169
rect 8457 7135 8466 7169
rect 8414 7126 8466 7135
rect 8414 5553 8466 5562
rect 8414 5519 8423 5553
rect 8423 5519 8457 5553
rect 8457 5519 8466 5553
rect 8414 5510 8466 5519
rect 2292 4708 2344 4760
rect 3580 4708 3632 4760
rect 4868 4708 4920 4760
rect 8414 4265 8466 4274
rect 8414 4231 8423 4265
rect 8423 4231 8457 4265
rect 8457 4231 8466 4265
rect 8414 4222 8466 4231
rect 6156 3740 6208 3792
rect 2292 3580 2344 3632
rect 4868 3580 4920 3632
rect 3580 3420 3632 3472
rect 8414 2977 8466 2986
rect 8414 2943 8423 2977
rect 8423 2943 8457 2977
rect 8457 2943 8466 2977
rect 8414 2934 8466 2943
rect 2292 2132 2344 2184
rect 3580 2132 3632 2184
rect 4868 2132 4920 2184
rect 8414 1689 8466 1698
rect 8414 1655 8423 1689
rect 8423 1655 8457 1689
rect 8457 1655 8466 1689
rect 8414 1646 8466 1655
rect 8414 77 8466 86
rect 8414 43 8423 77
rect 8423 43 8457 77
rect 8457 43 8466 77
rect 8414 34 8466 43
<< metal2 >>
rect 8440 7188 8500 7202
rect 8404 7178 8500 7188
rect 8404 7126 8414 7178
rect 8466 7126 8500 7178
rect 8404 7116 8500 7126
rect 8440 7102 8500 7116
rect 8440 5572 8500 5586
rect 8404 5562 8500 5572
rect 8404 5510 8414 5562
rect 8466 5510 8500 5562
rect 8404 5500 8500 5510
rect 8440 5486 8500 5500
rect 2282 4764 2354 4770
rect 3570 4764 3642 4770
rect 4858 4764 4930 4770
rect 2258 4760 8500 4764
rect 2258 4708 2292 4760
rect 2344 4708 3580 4760
rect 3632 4708 4868 4760
rect 4920 4708 8500 4760
rect 2258 4704 8500 4708
rect 2282 4698 2354 4704
rect 3570 4698 3642 4704
rect 4858 4698 4930 4704
rect 8440 4284 8500 4298
rect 8404 4274 8500 4284
rect 8404 4222 8414 4274
rect 8466 4222 8500 4274
rect 8404 4212 8500 4222
rect 8440 4198 8500 4212
rect 6146 3796 6218 3802
rect 6122 3792 8500 3796
rect 6122 3740 6156 3792
rect 6208 3740 8500 3792
rect 6122 3736 8500 3740
rect 6146 3730 6218 3736
rect 2282 3636 2354 3642
rect 4858 3636 4930 3642
rect 2258 3632 8500 3636
rect 2258 3580 2292 3632
rect 2344 3580 4868 3632
rect 4920 3580 8500 3632
rect 2258 3576 8500 3580
rect 2282 3570 2354 3576
rect 4858 3570 4930 3576
rect 3570 3476 3642 3482
rect 3546 3472 8500 3476
rect 3546 3420 3580 3472
rect 3632 3420 8500 3472
rect 3546 3416 8500 3420
rect 3570 3410 3642 3416
rect 8440 2996 8500 3010
rect 8404 2986 8500 2996
rect 8404 2934 8414 2986
rect 8466 2934 8500 2986
rect 8404 2924 8500 2934
rect 8440 2910 8500 2924
rect 2282 2188 2354 2194
rect 3570 2188 3642 2194
rect 4858 2188 4930 2194
rect 2258 2184 8500 2188
rect 2258 2132 2292 2184
rect 2344 2132 3580 2184
rect 3632 2132 4868 2184
rect 4920 2132 8500 2184
rect 2258 2128 8500 2132
rect 2282 2122 2354 2128
rect 3570 2122 3642 2128
rect 4858 2122 4930 2128
rect 8440 1708 8500 1722
rect 8404 1698 8500 1708
rect 8404 1646 8414 1698
rect 8466 1646 8500 1698
rect 8404 1636 8500 1646
rect 8440 1622 8500 1636
rect 8440 96 8500 110
rect 8404 86 8500 96
rect 8404 34 8414 86
rect 8466 34 8500 86
rect 8404 24 8500 34
rect 8440 10 8500 24
use sky130_fd_pr__rf_pnp_05v5_W3p40L3p40  Q1_0 $PDKPATH/libs.ref/sky130_fd_pr/mag
timestamp 1756970231
transform 1 0 2936 0 1 2936
box 0 0 1340 1340
use sky130_fd_pr__rf_pnp_05v5_W3p40L3p40  Q2_0
timestamp 1756970231
transform 1 0 1648 0 1 4224
box 0 0 1340 1340
use sky130_fd_pr__rf_pnp_05v5_W3p40L3p40  Q2_1
timestamp 1756970231
transform 1 0 2936 0 1 4224
box 0 0 1340 1340
use sky130_fd_pr__rf_pnp_05v5_W3p40L3p40  Q2_2
timestamp 1756970231
transform 1 0 4224 0 1 4224
box 0 0 1340 1340
use sky130_fd_pr__rf_pnp_05v5_W3p40L3p40  Q2_3
timestamp 1756970231
transform 1 0 1648 0 1 2936
box 0 0 1340 1340
use sky130_fd_pr__rf_pnp_05v5_W3p40L3p40  Q2_4
timestamp 1756970231
transform 1 0 4224 0 1 2936
box 0 0 1340 1340
use sky130_fd_pr__rf_pnp_05v5_W3p40L3p40  Q2_5
timestamp 1756970231
transform 1 0 1648 0 1 1648
box 0 0 1340 1340
use sky130_fd_pr__rf_pnp_05v5_W3p40L3p40  Q2_6
timestamp 1756970231
transform 1 0 2936 0 1 1648
box 0 0 1340 1340
use sky130_fd_pr__rf_pnp_05v5_W3p40L3p40  Q2_7
timestamp 1756970231
transform 1 0 4224 0 1 1648
box 0 0 1340 1340
use sky130_fd_pr__rf_pnp_05v5_W3p40L3p40  Q3_0
timestamp 1756970231
transform 1 0 5512 0 1 2936
box 0 0 1340 1340
use sky130_fd_pr__rf_pnp_05v5_W3p40L3p40  QD_0_0
timestamp 1756970231
transform 1 0 360 0 1 5512
box 0 0 1340 1340
use sky130_fd_pr__rf_pnp_05v5_W3p40L3p40  QD_0_1
timestamp 1756970231
transform 1 0 1648 0 1 5512
box 0 0 1340 1340
use sky130_fd_pr__rf_pnp_05v5_W3p40L3p40  QD_0_2
timestamp 1756970231
transform 1 0 2936 0 1 5512
box 0 0 1340 1340
use sky130_fd_pr__rf_pnp_05v5_W3p40L3p40  QD_0_3
timestamp 1756970231
transform 1 0 4224 0 1 5512
box 0 0 1340 1340
use sky130_fd_pr__rf_pnp_05v5_W3p40L3p40  QD_0_4
timestamp 1756970231
transform 1 0 5512 0 1 5512
box 0 0 1340 1340
use sky130_fd_pr__rf_pnp_05v5_W3p40L3p40  QD_0_5
timestamp 1756970231
transform 1 0 6800 0 1 5512
box 0 0 1340 1340
use sky130_fd_pr__rf_pnp_05v5_W3p40L3p40  QD_1_0
timestamp 1756970231
transform 1 0 360 0 1 4224
box 0 0 1340 1340
use sky130_fd_pr__rf_pnp_05v5_W3p40L3p40  QD_1_4
timestamp 1756970231
transform 1 0 5512 0 1 4224
box 0 0 1340 1340
use sky130_fd_pr__rf_pnp_05v5_W3p40L3p40  QD_1_5
timestamp 1756970231
transform 1 0 6800 0 1 4224
box 0 0 1340 1340
use sky130_fd_pr__rf_pnp_05v5_W3p40L3p40  QD_2_0
timestamp 1756970231
transform 1 0 360 0 1 2936
box 0 0 1340 1340
use sky130_fd_pr__rf_pnp_05v5_W3p40L3p40  QD_2_5
timestamp 1756970231
transform 1 0 6800 0 1 2936
box 0 0 1340 1340
use sky130_fd_pr__rf_pnp_05v5_W3p40L3p40  QD_3_0
timestamp 1756970231
transform 1 0 360 0 1 1648
box 0 0 1340 1340
use sky130_fd_pr__rf_pnp_05v5_W3p40L3p40  QD_3_4
timestamp 1756970231
transform 1 0 5512 0 1 1648
box 0 0 1340 1340
use sky130_fd_pr__rf_pnp_05v5_W3p40L3p40  QD_3_5
timestamp 1756970231
transform 1 0 6800 0 1 1648
box 0 0 1340 1340
use sky130_fd_pr__rf_pnp_05v5_W3p40L3p40  QD_4_0
timestamp 1756970231
transform 1 0 360 0 1 360
box 0 0 1340 1340
use sky130_fd_pr__rf_pnp_05v5_W3p40L3p40  QD_4_1
timestamp 1756970231
transform 1 0 1648 0 1 360
box 0 0 1340 1340
use sky130_fd_pr__rf_pnp_05v5_W3p40L3p40  QD_4_2
timestamp 1756970231
transform 1 0 2936 0 1 360
box 0 0 1340 1340
use sky130_fd_pr__rf_pnp_05v5_W3p40L3p40  QD_4_3
timestamp 1756970231
transform 1 0 4224 0 1 360
box 0 0 1340 1340
use sky130_fd_pr__rf_pnp_05v5_W3p40L3p40  QD_4_4
timestamp 1756970231
transform 1 0 5512 0 1 360
box 0 0 1340 1340
use sky130_fd_pr__rf_pnp_05v5_W3p40L3p40  QD_4_5
timestamp 1756970231
transform 1 0 6800 0 1 360
box 0 0 1340 1340
<< properties >>
string blocktype pnp
string devices QD_0_0 QD_0_1 QD_0_2 QD_0_3 QD_0_4 QD_0_5 QD_1_0 Q2_0 Q2_1 Q2_2 QD_1_4 QD_1_5 QD_2_0 Q2_3 Q1_0 Q2_4 Q3_0 QD_2_5 QD_3_0 Q2_5 Q2_6 Q2_7 QD_3_4 QD_3_5 QD_4_0 QD_4_1 QD_4_2 QD_4_3 QD_4_4 QD_4_5
string pnpgrid 360 360 1288 5 6
string ring 0 0 8500 7212 120 p lv
string ringnet VSS
<< end >>
