magic
tech sky130A
magscale 1 2
timestamp 1700000000
<< checkpaint >>
rect -840 -246 6354 34226
<< psubdiff >>
rect 0 33757 5514 33800
rect 0 33723 40 33757
rect 5474 33723 5514 33757
rect 0 33680 5514 33723
rect 0 33580 120 33680
rect 0 220 43 33580
rect 77 25380 120 33580
rect 5394 33580 5514 33680
rect 5394 25380 5437 33580
rect 77 25337 5437 25380
rect 77 25303 220 25337
rect 5294 25303 5437 25337
rect 77 25260 5437 25303
rect 77 16960 120 25260
rect 5394 16960 5437 25260
rect 77 16917 5437 16960
rect 77 16883 220 16917
rect 5294 16883 5437 16917
rect 77 16840 5437 16883
rect 77 8540 120 16840
rect 5394 8540 5437 16840
rect 77 8497 5437 8540
rect 77 8463 220 8497
rect 5294 8463 5437 8497
rect 77 8420 5437 8463
rect 77 220 120 8420
rect 0 120 120 220
rect 5394 220 5437 8420
rect 5471 220 5514 33580
rect 5394 120 5514 220
rect 0 77 5514 120
rect 0 43 40 77
rect 5474 43 5514 77
rect 0 0 5514 43
<< psubdiffcont >>
rect 40 33723 5474 33757
rect 43 220 77 33580
rect 220 25303 5294 25337
rect 220 16883 5294 16917
rect 220 8463 5294 8497
rect 5437 220 5471 33580
rect 40 43 5474 77
<< locali >>
rect 0 33757 5514 33800
rect 0 33723 40 33757
rect 5474 33723 5514 33757
rect 0 33680 5514 33723
rect 0 33580 120 33680
rect 0 220 43 33580
rect 77 25380 120 33580
rect 5394 33580 5514 33680
rect 5394 25380 5437 33580
rect 77 25337 5437 25380
rect 77 25303 220 25337
rect 5294 25303 5437 25337
rect 77 25260 5437 25303
rect 77 16960 120 25260
rect 5394 16960 5437 25260
rect 77 16917 5437 16960
rect 77 16883 220 16917
rect 5294 16883 5437 16917
rect 77 16840 5437 16883
rect 77 8540 120 16840
rect 5394 8540 5437 16840
rect 77 8497 5437 8540
rect 77 8463 220 8497
rect 5294 8463 5437 8497
rect 77 8420 5437 8463
rect 77 220 120 8420
rect 0 120 120 220
rect 5394 220 5437 8420
rect 5471 220 5514 33580
rect 5394 120 5514 220
rect 0 77 5514 120
rect 0 43 40 77
rect 5474 43 5514 77
rect 0 0 5514 43
<< viali >>
rect 43 33723 77 33757
rect 43 25303 77 25337
rect 43 16883 77 16917
rect 43 8463 77 8497
rect 43 43 77 77
<< metal1 >>
rect 24 33766 96 33776
rect 24 33714 34 33766
rect 86 33714 96 33766
rect 24 33704 96 33714
rect 831 33546 903 33556
rect 831 33494 841 33546
rect 893 33494 903 33546
rect 831 33484 903 33494
rect 1209 33546 1281 33556
rect 1209 33494 1219 33546
rect 1271 33494 1281 33546
rect 1209 33484 1281 33494
rect 1587 33546 1659 33556
rect 1587 33494 1597 33546
rect 1649 33494 1659 33546
rect 1587 33484 1659 33494
rect 1965 33546 2037 33556
rect 1965 33494 1975 33546
rect 2027 33494 2037 33546
rect 1965 33484 2037 33494
rect 2343 33546 2415 33556
rect 2343 33494 2353 33546
rect 2405 33494 2415 33546
rect 2343 33484 2415 33494
rect 3099 33546 3171 33556
rect 3099 33494 3109 33546
rect 3161 33494 3171 33546
rect 3099 33484 3171 33494
rect 453 33366 525 33376
rect 453 33314 463 33366
rect 515 33314 525 33366
rect 453 33304 525 33314
rect 459 32900 519 33304
rect 837 32900 897 33484
rect 1215 32900 1275 33484
rect 1593 32900 1653 33484
rect 1971 32900 2031 33484
rect 2349 32900 2409 33484
rect 2721 33186 2793 33196
rect 2721 33134 2731 33186
rect 2783 33134 2793 33186
rect 2721 33124 2793 33134
rect 2727 32770 2787 33124
rect 3105 32900 3165 33484
rect 4989 33366 5061 33376
rect 4989 33314 4999 33366
rect 5051 33314 5061 33366
rect 4989 33304 5061 33314
rect 3477 33186 3549 33196
rect 3477 33134 3487 33186
rect 3539 33134 3549 33186
rect 3477 33124 3549 33134
rect 3855 33186 3927 33196
rect 3855 33134 3865 33186
rect 3917 33134 3927 33186
rect 3855 33124 3927 33134
rect 4233 33186 4305 33196
rect 4233 33134 4243 33186
rect 4295 33134 4305 33186
rect 4233 33124 4305 33134
rect 4611 33186 4683 33196
rect 4611 33134 4621 33186
rect 4673 33134 4683 33186
rect 4611 33124 4683 33134
rect 3483 32900 3543 33124
rect 3861 32900 3921 33124
rect 4239 32900 4299 33124
rect 4617 32900 4677 33124
rect 4995 32900 5055 33304
rect 459 26116 519 26340
rect 453 26106 525 26116
rect 453 26054 463 26106
rect 515 26054 525 26106
rect 453 26044 525 26054
rect 837 25576 897 26340
rect 1215 25576 1275 26340
rect 1593 25576 1653 26340
rect 1971 25576 2031 26340
rect 2349 25576 2409 26340
rect 2727 25936 2787 26470
rect 3105 25936 3165 26340
rect 3483 25936 3543 26340
rect 3861 25936 3921 26340
rect 4239 25936 4299 26340
rect 2721 25926 2793 25936
rect 2721 25874 2731 25926
rect 2783 25874 2793 25926
rect 2721 25864 2793 25874
rect 3099 25926 3171 25936
rect 3099 25874 3109 25926
rect 3161 25874 3171 25926
rect 3099 25864 3171 25874
rect 3477 25926 3549 25936
rect 3477 25874 3487 25926
rect 3539 25874 3549 25926
rect 3477 25864 3549 25874
rect 3855 25926 3927 25936
rect 3855 25874 3865 25926
rect 3917 25874 3927 25926
rect 3855 25864 3927 25874
rect 4233 25926 4305 25936
rect 4233 25874 4243 25926
rect 4295 25874 4305 25926
rect 4233 25864 4305 25874
rect 4617 25756 4677 26340
rect 4995 26116 5055 26340
rect 4989 26106 5061 26116
rect 4989 26054 4999 26106
rect 5051 26054 5061 26106
rect 4989 26044 5061 26054
rect 4611 25746 4683 25756
rect 4611 25694 4621 25746
rect 4673 25694 4683 25746
rect 4611 25684 4683 25694
rect 831 25566 903 25576
rect 831 25514 841 25566
rect 893 25514 903 25566
rect 831 25504 903 25514
rect 1209 25566 1281 25576
rect 1209 25514 1219 25566
rect 1271 25514 1281 25566
rect 1209 25504 1281 25514
rect 1587 25566 1659 25576
rect 1587 25514 1597 25566
rect 1649 25514 1659 25566
rect 1587 25504 1659 25514
rect 1965 25566 2037 25576
rect 1965 25514 1975 25566
rect 2027 25514 2037 25566
rect 1965 25504 2037 25514
rect 2343 25566 2415 25576
rect 2343 25514 2353 25566
rect 2405 25514 2415 25566
rect 2343 25504 2415 25514
rect 24 25346 96 25356
rect 24 25294 34 25346
rect 86 25294 96 25346
rect 24 25284 96 25294
rect 831 25126 903 25136
rect 831 25074 841 25126
rect 893 25074 903 25126
rect 831 25064 903 25074
rect 1209 25126 1281 25136
rect 1209 25074 1219 25126
rect 1271 25074 1281 25126
rect 1209 25064 1281 25074
rect 1587 25126 1659 25136
rect 1587 25074 1597 25126
rect 1649 25074 1659 25126
rect 1587 25064 1659 25074
rect 1965 25126 2037 25136
rect 1965 25074 1975 25126
rect 2027 25074 2037 25126
rect 1965 25064 2037 25074
rect 2343 25126 2415 25136
rect 2343 25074 2353 25126
rect 2405 25074 2415 25126
rect 2343 25064 2415 25074
rect 3099 25126 3171 25136
rect 3099 25074 3109 25126
rect 3161 25074 3171 25126
rect 3099 25064 3171 25074
rect 453 24766 525 24776
rect 453 24714 463 24766
rect 515 24714 525 24766
rect 453 24704 525 24714
rect 459 24480 519 24704
rect 837 24480 897 25064
rect 1215 24480 1275 25064
rect 1593 24480 1653 25064
rect 1971 24480 2031 25064
rect 2349 24480 2409 25064
rect 2721 24946 2793 24956
rect 2721 24894 2731 24946
rect 2783 24894 2793 24946
rect 2721 24884 2793 24894
rect 2727 24350 2787 24884
rect 3105 24480 3165 25064
rect 3477 24946 3549 24956
rect 3477 24894 3487 24946
rect 3539 24894 3549 24946
rect 3477 24884 3549 24894
rect 3855 24946 3927 24956
rect 3855 24894 3865 24946
rect 3917 24894 3927 24946
rect 3855 24884 3927 24894
rect 4233 24946 4305 24956
rect 4233 24894 4243 24946
rect 4295 24894 4305 24946
rect 4233 24884 4305 24894
rect 4611 24946 4683 24956
rect 4611 24894 4621 24946
rect 4673 24894 4683 24946
rect 4611 24884 4683 24894
rect 3483 24480 3543 24884
rect 3861 24480 3921 24884
rect 4239 24480 4299 24884
rect 4617 24480 4677 24884
rect 4989 24766 5061 24776
rect 4989 24714 4999 24766
rect 5051 24714 5061 24766
rect 4989 24704 5061 24714
rect 4995 24480 5055 24704
rect 459 17516 519 17920
rect 453 17506 525 17516
rect 453 17454 463 17506
rect 515 17454 525 17506
rect 453 17444 525 17454
rect 837 17156 897 17920
rect 1215 17156 1275 17920
rect 1593 17156 1653 17920
rect 1971 17156 2031 17920
rect 2349 17156 2409 17920
rect 2727 17696 2787 18050
rect 3105 17696 3165 17920
rect 3483 17696 3543 17920
rect 3861 17696 3921 17920
rect 4239 17696 4299 17920
rect 2721 17686 2793 17696
rect 2721 17634 2731 17686
rect 2783 17634 2793 17686
rect 2721 17624 2793 17634
rect 3099 17686 3171 17696
rect 3099 17634 3109 17686
rect 3161 17634 3171 17686
rect 3099 17624 3171 17634
rect 3477 17686 3549 17696
rect 3477 17634 3487 17686
rect 3539 17634 3549 17686
rect 3477 17624 3549 17634
rect 3855 17686 3927 17696
rect 3855 17634 3865 17686
rect 3917 17634 3927 17686
rect 3855 17624 3927 17634
rect 4233 17686 4305 17696
rect 4233 17634 4243 17686
rect 4295 17634 4305 17686
rect 4233 17624 4305 17634
rect 4617 17336 4677 17920
rect 4995 17516 5055 17920
rect 4989 17506 5061 17516
rect 4989 17454 4999 17506
rect 5051 17454 5061 17506
rect 4989 17444 5061 17454
rect 4611 17326 4683 17336
rect 4611 17274 4621 17326
rect 4673 17274 4683 17326
rect 4611 17264 4683 17274
rect 831 17146 903 17156
rect 831 17094 841 17146
rect 893 17094 903 17146
rect 831 17084 903 17094
rect 1209 17146 1281 17156
rect 1209 17094 1219 17146
rect 1271 17094 1281 17146
rect 1209 17084 1281 17094
rect 1587 17146 1659 17156
rect 1587 17094 1597 17146
rect 1649 17094 1659 17146
rect 1587 17084 1659 17094
rect 1965 17146 2037 17156
rect 1965 17094 1975 17146
rect 2027 17094 2037 17146
rect 1965 17084 2037 17094
rect 2343 17146 2415 17156
rect 2343 17094 2353 17146
rect 2405 17094 2415 17146
rect 2343 17084 2415 17094
rect 24 16926 96 16936
rect 24 16874 34 16926
rect 86 16874 96 16926
rect 24 16864 96 16874
rect 831 16706 903 16716
rect 831 16654 841 16706
rect 893 16654 903 16706
rect 831 16644 903 16654
rect 1209 16706 1281 16716
rect 1209 16654 1219 16706
rect 1271 16654 1281 16706
rect 1209 16644 1281 16654
rect 1587 16706 1659 16716
rect 1587 16654 1597 16706
rect 1649 16654 1659 16706
rect 1587 16644 1659 16654
rect 1965 16706 2037 16716
rect 1965 16654 1975 16706
rect 2027 16654 2037 16706
rect 1965 16644 2037 16654
rect 2343 16706 2415 16716
rect 2343 16654 2353 16706
rect 2405 16654 2415 16706
rect 2343 16644 2415 16654
rect 3099 16706 3171 16716
rect 3099 16654 3109 16706
rect 3161 16654 3171 16706
rect 3099 16644 3171 16654
rect 453 16346 525 16356
rect 453 16294 463 16346
rect 515 16294 525 16346
rect 453 16284 525 16294
rect 459 16060 519 16284
rect 837 16060 897 16644
rect 1215 16060 1275 16644
rect 1593 16060 1653 16644
rect 1971 16060 2031 16644
rect 2349 16060 2409 16644
rect 2721 16526 2793 16536
rect 2721 16474 2731 16526
rect 2783 16474 2793 16526
rect 2721 16464 2793 16474
rect 2727 15930 2787 16464
rect 3105 16060 3165 16644
rect 3477 16526 3549 16536
rect 3477 16474 3487 16526
rect 3539 16474 3549 16526
rect 3477 16464 3549 16474
rect 3855 16526 3927 16536
rect 3855 16474 3865 16526
rect 3917 16474 3927 16526
rect 3855 16464 3927 16474
rect 4233 16526 4305 16536
rect 4233 16474 4243 16526
rect 4295 16474 4305 16526
rect 4233 16464 4305 16474
rect 4611 16526 4683 16536
rect 4611 16474 4621 16526
rect 4673 16474 4683 16526
rect 4611 16464 4683 16474
rect 3483 16060 3543 16464
rect 3861 16060 3921 16464
rect 4239 16060 4299 16464
rect 4617 16060 4677 16464
rect 4989 16346 5061 16356
rect 4989 16294 4999 16346
rect 5051 16294 5061 16346
rect 4989 16284 5061 16294
rect 4995 16060 5055 16284
rect 459 9096 519 9500
rect 453 9086 525 9096
rect 453 9034 463 9086
rect 515 9034 525 9086
rect 453 9024 525 9034
rect 837 8916 897 9500
rect 1215 8916 1275 9500
rect 1593 8916 1653 9500
rect 1971 8916 2031 9500
rect 2349 8916 2409 9500
rect 831 8906 903 8916
rect 831 8854 841 8906
rect 893 8854 903 8906
rect 831 8844 903 8854
rect 1209 8906 1281 8916
rect 1209 8854 1219 8906
rect 1271 8854 1281 8906
rect 1209 8844 1281 8854
rect 1587 8906 1659 8916
rect 1587 8854 1597 8906
rect 1649 8854 1659 8906
rect 1587 8844 1659 8854
rect 1965 8906 2037 8916
rect 1965 8854 1975 8906
rect 2027 8854 2037 8906
rect 1965 8844 2037 8854
rect 2343 8906 2415 8916
rect 2343 8854 2353 8906
rect 2405 8854 2415 8906
rect 2343 8844 2415 8854
rect 2727 8736 2787 9630
rect 3105 8916 3165 9500
rect 3483 8916 3543 9500
rect 3861 8916 3921 9500
rect 4239 8916 4299 9500
rect 4617 9276 4677 9500
rect 4611 9266 4683 9276
rect 4611 9214 4621 9266
rect 4673 9214 4683 9266
rect 4611 9204 4683 9214
rect 4995 9096 5055 9500
rect 4989 9086 5061 9096
rect 4989 9034 4999 9086
rect 5051 9034 5061 9086
rect 4989 9024 5061 9034
rect 3099 8906 3171 8916
rect 3099 8854 3109 8906
rect 3161 8854 3171 8906
rect 3099 8844 3171 8854
rect 3477 8906 3549 8916
rect 3477 8854 3487 8906
rect 3539 8854 3549 8906
rect 3477 8844 3549 8854
rect 3855 8906 3927 8916
rect 3855 8854 3865 8906
rect 3917 8854 3927 8906
rect 3855 8844 3927 8854
rect 4233 8906 4305 8916
rect 4233 8854 4243 8906
rect 4295 8854 4305 8906
rect 4233 8844 4305 8854
rect 2721 8726 2793 8736
rect 2721 8674 2731 8726
rect 2783 8674 2793 8726
rect 2721 8664 2793 8674
rect 24 8506 96 8516
rect 24 8454 34 8506
rect 86 8454 96 8506
rect 24 8444 96 8454
rect 831 8286 903 8296
rect 831 8234 841 8286
rect 893 8234 903 8286
rect 831 8224 903 8234
rect 1209 8286 1281 8296
rect 1209 8234 1219 8286
rect 1271 8234 1281 8286
rect 1209 8224 1281 8234
rect 1587 8286 1659 8296
rect 1587 8234 1597 8286
rect 1649 8234 1659 8286
rect 1587 8224 1659 8234
rect 1965 8286 2037 8296
rect 1965 8234 1975 8286
rect 2027 8234 2037 8286
rect 1965 8224 2037 8234
rect 2343 8286 2415 8296
rect 2343 8234 2353 8286
rect 2405 8234 2415 8286
rect 2343 8224 2415 8234
rect 3099 8286 3171 8296
rect 3099 8234 3109 8286
rect 3161 8234 3171 8286
rect 3099 8224 3171 8234
rect 453 7926 525 7936
rect 453 7874 463 7926
rect 515 7874 525 7926
rect 453 7864 525 7874
rect 459 7640 519 7864
rect 837 7640 897 8224
rect 1215 7640 1275 8224
rect 1593 7640 1653 8224
rect 1971 7640 2031 8224
rect 2349 7640 2409 8224
rect 2721 8106 2793 8116
rect 2721 8054 2731 8106
rect 2783 8054 2793 8106
rect 2721 8044 2793 8054
rect 2727 7510 2787 8044
rect 3105 7640 3165 8224
rect 3477 8106 3549 8116
rect 3477 8054 3487 8106
rect 3539 8054 3549 8106
rect 3477 8044 3549 8054
rect 3855 8106 3927 8116
rect 3855 8054 3865 8106
rect 3917 8054 3927 8106
rect 3855 8044 3927 8054
rect 4233 8106 4305 8116
rect 4233 8054 4243 8106
rect 4295 8054 4305 8106
rect 4233 8044 4305 8054
rect 4611 8106 4683 8116
rect 4611 8054 4621 8106
rect 4673 8054 4683 8106
rect 4611 8044 4683 8054
rect 3483 7640 3543 8044
rect 3861 7640 3921 8044
rect 4239 7640 4299 8044
rect 4617 7640 4677 8044
rect 4989 7926 5061 7936
rect 4989 7874 4999 7926
rect 5051 7874 5061 7926
rect 4989 7864 5061 7874
rect 4995 7640 5055 7864
rect 459 496 519 1080
rect 837 676 897 1080
rect 1215 676 1275 1080
rect 1593 676 1653 1080
rect 1971 676 2031 1080
rect 2349 676 2409 1080
rect 831 666 903 676
rect 831 614 841 666
rect 893 614 903 666
rect 831 604 903 614
rect 1209 666 1281 676
rect 1209 614 1219 666
rect 1271 614 1281 666
rect 1209 604 1281 614
rect 1587 666 1659 676
rect 1587 614 1597 666
rect 1649 614 1659 666
rect 1587 604 1659 614
rect 1965 666 2037 676
rect 1965 614 1975 666
rect 2027 614 2037 666
rect 1965 604 2037 614
rect 2343 666 2415 676
rect 2343 614 2353 666
rect 2405 614 2415 666
rect 2343 604 2415 614
rect 453 486 525 496
rect 453 434 463 486
rect 515 434 525 486
rect 453 424 525 434
rect 2727 316 2787 1210
rect 3105 676 3165 1080
rect 3483 676 3543 1080
rect 3861 676 3921 1080
rect 4239 676 4299 1080
rect 4617 856 4677 1080
rect 4611 846 4683 856
rect 4611 794 4621 846
rect 4673 794 4683 846
rect 4611 784 4683 794
rect 3099 666 3171 676
rect 3099 614 3109 666
rect 3161 614 3171 666
rect 3099 604 3171 614
rect 3477 666 3549 676
rect 3477 614 3487 666
rect 3539 614 3549 666
rect 3477 604 3549 614
rect 3855 666 3927 676
rect 3855 614 3865 666
rect 3917 614 3927 666
rect 3855 604 3927 614
rect 4233 666 4305 676
rect 4233 614 4243 666
rect 4295 614 4305 666
rect 4233 604 4305 614
rect 4995 496 5055 1080
rect 4989 486 5061 496
rect 4989 434 4999 486
rect 5051 434 5061 486
rect 4989 424 5061 434
rect 2721 306 2793 316
rect 2721 254 2731 306
rect 2783 254 2793 306
rect 2721 244 2793 254
rect 24 86 96 96
rect 24 34 34 86
rect 86 34 96 86
rect 24 24 96 34
<< via1 >>
rect 34 33757 86 33766
rect 34 33723 43 33757
rect 43 33723 77 33757
rect 77 33723 86 33757
rect 34 33714 86 33723
rect 841 33494 893 33546
rect 1219 33494 1271 33546
rect 1597 33494 1649 33546
rect 1975 33494 2027 33546
rect 2353 33494 2405 33546
rect 3109 33494 3161 33546
rect 463 33314 515 33366
rect 2731 33134 2783 33186
rect 4999 33314 5051 33366
rect 3487 33134 3539 33186
rect 3865 33134 3917 33186
rect 4243 33134 4295 33186
rect 4621 33134 4673 33186
rect 463 26054 515 26106
rect 2731 25874 2783 25926
rect 3109 25874 3161 25926
rect 3487 25874 3539 25926
rect 3865 25874 3917 25926
rect 4243 25874 4295 25926
rect 4999 26054 5051 26106
rect 4621 25694 4673 25746
rect 841 25514 893 25566
rect 1219 25514 1271 25566
rect 1597 25514 1649 25566
rect 1975 25514 2027 25566
rect 2353 25514 2405 25566
rect 34 25337 86 25346
rect 34 25303 43 25337
rect 43 25303 77 25337
rect 77 25303 86 25337
rect 34 25294 86 25303
rect 841 25074 893 25126
rect 1219 25074 1271 25126
rect 1597 25074 1649 25126
rect 1975 25074 2027 25126
rect 2353 25074 2405 25126
rect 3109 25074 3161 25126
rect 463 24714 515 24766
rect 2731 24894 2783 24946
rect 3487 24894 3539 24946
rect 3865 24894 3917 24946
rect 4243 24894 4295 24946
rect 4621 24894 4673 24946
rect 4999 24714 5051 24766
rect 463 17454 515 17506
rect 2731 17634 2783 17686
rect 3109 17634 3161 17686
rect 3487 17634 3539 17686
rect 3865 17634 3917 17686
rect 4243 17634 4295 17686
rect 4999 17454 5051 17506
rect 4621 17274 4673 17326
rect 841 17094 893 17146
rect 1219 17094 1271 17146
rect 1597 17094 1649 17146
rect 1975 17094 2027 17146
rect 2353 17094 2405 17146
rect 34 16917 86 16926
rect 34 16883 43 16917
rect 43 16883 77 16917
rect 77 16883 86 16917
rect 34 16874 86 16883
rect 841 16654 893 16706
rect 1219 16654 1271 16706
rect 1597 16654 1649 16706
rect 1975 16654 2027 16706
rect 2353 16654 2405 16706
rect 3109 16654 3161 16706
rect 463 16294 515 16346
rect 2731 16474 2783 16526
rect 3487 16474 3539 16526
rect 3865 16474 3917 16526
rect 4243 16474 4295 16526
rect 4621 16474 4673 16526
rect 4999 16294 5051 16346
rect 463 9034 515 9086
rect 841 8854 893 8906
rect 1219 8854 1271 8906
rect 1597 8854 1649 8906
rect 1975 8854 2027 8906
rect 2353 8854 2405 8906
rect 4621 9214 4673 9266
rect 4999 9034 5051 9086
rect 3109 8854 3161 8906
rect 3487 8854 3539 8906
rect 3865 8854 3917 8906
rect 4243 8854 4295 8906
rect 2731 8674 2783 8726
rect 34 8497 86 8506
rect 34 8463 43 8497
rect 43 8463 77 8497
rect 77 8463 86 8497
rect 34 8454 86 8463
rect 841 8234 893 8286
rect 1219 8234 1271 8286
rect 1597 8234 1649 8286
rect 1975 8234 2027 8286
rect 2353 8234 2405 8286
rect 3109 8234 3161 8286
rect 463 7874 515 7926
rect 2731 8054 2783 8106
rect 3487 8054 3539 8106
rect 3865 8054 3917 8106
rect 4243 8054 4295 8106
rect 4621 8054 4673 8106
rect 4999 7874 5051 7926
rect 841 614 893 666
rect 1219 614 1271 666
rect 1597 614 1649 666
rect 1975 614 2027 666
rect 2353 614 2405 666
rect 463 434 515 486
rect 4621 794 4673 846
rect 3109 614 3161 666
rect 3487 614 3539 666
rect 3865 614 3917 666
rect 4243 614 4295 666
rect 4999 434 5051 486
rect 2731 254 2783 306
rect 34 77 86 86
rect 34 43 43 77
rect 43 43 77 77
rect 77 43 86 77
rect 34 34 86 43
<< metal2 >>
rect 0 33776 60 33790
rect 0 33766 96 33776
rect 0 33714 34 33766
rect 86 33714 96 33766
rect 0 33704 96 33714
rect 0 33690 60 33704
rect 831 33550 903 33556
rect 1209 33550 1281 33556
rect 1587 33550 1659 33556
rect 1965 33550 2037 33556
rect 2343 33550 2415 33556
rect 3099 33550 3171 33556
rect 807 33546 1305 33550
rect 807 33494 841 33546
rect 893 33494 1219 33546
rect 1271 33494 1305 33546
rect 807 33490 1305 33494
rect 1563 33546 2061 33550
rect 1563 33494 1597 33546
rect 1649 33494 1975 33546
rect 2027 33494 2061 33546
rect 1563 33490 2061 33494
rect 2319 33546 3195 33550
rect 2319 33494 2353 33546
rect 2405 33494 3109 33546
rect 3161 33494 3195 33546
rect 2319 33490 3195 33494
rect 831 33484 903 33490
rect 1209 33484 1281 33490
rect 1587 33484 1659 33490
rect 1965 33484 2037 33490
rect 2343 33484 2415 33490
rect 3099 33484 3171 33490
rect 0 33366 5085 33390
rect 0 33314 463 33366
rect 515 33314 4999 33366
rect 5051 33314 5085 33366
rect 0 33290 5085 33314
rect 2721 33190 2793 33196
rect 3477 33190 3549 33196
rect 3855 33190 3927 33196
rect 4233 33190 4305 33196
rect 4611 33190 4683 33196
rect 0 33186 2817 33190
rect 0 33134 2731 33186
rect 2783 33134 2817 33186
rect 0 33130 2817 33134
rect 3453 33186 3951 33190
rect 3453 33134 3487 33186
rect 3539 33134 3865 33186
rect 3917 33134 3951 33186
rect 3453 33130 3951 33134
rect 4209 33186 4707 33190
rect 4209 33134 4243 33186
rect 4295 33134 4621 33186
rect 4673 33134 4707 33186
rect 4209 33130 4707 33134
rect 2721 33124 2793 33130
rect 3477 33124 3549 33130
rect 3855 33124 3927 33130
rect 4233 33124 4305 33130
rect 4611 33124 4683 33130
rect 0 26106 5085 26130
rect 0 26054 463 26106
rect 515 26054 4999 26106
rect 5051 26054 5085 26106
rect 0 26030 5085 26054
rect 2721 25930 2793 25936
rect 3099 25930 3171 25936
rect 3477 25930 3549 25936
rect 3855 25930 3927 25936
rect 4233 25930 4305 25936
rect 0 25926 2817 25930
rect 0 25874 2731 25926
rect 2783 25874 2817 25926
rect 0 25870 2817 25874
rect 3075 25926 3573 25930
rect 3075 25874 3109 25926
rect 3161 25874 3487 25926
rect 3539 25874 3573 25926
rect 3075 25870 3573 25874
rect 3831 25926 4329 25930
rect 3831 25874 3865 25926
rect 3917 25874 4243 25926
rect 4295 25874 4329 25926
rect 3831 25870 4329 25874
rect 2721 25864 2793 25870
rect 3099 25864 3171 25870
rect 3477 25864 3549 25870
rect 3855 25864 3927 25870
rect 4233 25864 4305 25870
rect 4611 25750 4683 25756
rect 0 25746 4707 25750
rect 0 25694 4621 25746
rect 4673 25694 4707 25746
rect 0 25690 4707 25694
rect 4611 25684 4683 25690
rect 831 25570 903 25576
rect 1209 25570 1281 25576
rect 1587 25570 1659 25576
rect 1965 25570 2037 25576
rect 2343 25570 2415 25576
rect 0 25566 927 25570
rect 0 25514 841 25566
rect 893 25514 927 25566
rect 0 25510 927 25514
rect 1185 25566 1683 25570
rect 1185 25514 1219 25566
rect 1271 25514 1597 25566
rect 1649 25514 1683 25566
rect 1185 25510 1683 25514
rect 1941 25566 2439 25570
rect 1941 25514 1975 25566
rect 2027 25514 2353 25566
rect 2405 25514 2439 25566
rect 1941 25510 2439 25514
rect 831 25504 903 25510
rect 1209 25504 1281 25510
rect 1587 25504 1659 25510
rect 1965 25504 2037 25510
rect 2343 25504 2415 25510
rect 0 25356 60 25370
rect 0 25346 96 25356
rect 0 25294 34 25346
rect 86 25294 96 25346
rect 0 25284 96 25294
rect 0 25270 60 25284
rect 831 25130 903 25136
rect 1209 25130 1281 25136
rect 1587 25130 1659 25136
rect 1965 25130 2037 25136
rect 2343 25130 2415 25136
rect 3099 25130 3171 25136
rect 807 25126 1305 25130
rect 807 25074 841 25126
rect 893 25074 1219 25126
rect 1271 25074 1305 25126
rect 807 25070 1305 25074
rect 1563 25126 2061 25130
rect 1563 25074 1597 25126
rect 1649 25074 1975 25126
rect 2027 25074 2061 25126
rect 1563 25070 2061 25074
rect 2319 25126 3195 25130
rect 2319 25074 2353 25126
rect 2405 25074 3109 25126
rect 3161 25074 3195 25126
rect 2319 25070 3195 25074
rect 831 25064 903 25070
rect 1209 25064 1281 25070
rect 1587 25064 1659 25070
rect 1965 25064 2037 25070
rect 2343 25064 2415 25070
rect 3099 25064 3171 25070
rect 2721 24950 2793 24956
rect 3477 24950 3549 24956
rect 3855 24950 3927 24956
rect 4233 24950 4305 24956
rect 4611 24950 4683 24956
rect 0 24946 2817 24950
rect 0 24894 2731 24946
rect 2783 24894 2817 24946
rect 0 24890 2817 24894
rect 3453 24946 3951 24950
rect 3453 24894 3487 24946
rect 3539 24894 3865 24946
rect 3917 24894 3951 24946
rect 3453 24890 3951 24894
rect 4209 24946 4707 24950
rect 4209 24894 4243 24946
rect 4295 24894 4621 24946
rect 4673 24894 4707 24946
rect 4209 24890 4707 24894
rect 2721 24884 2793 24890
rect 3477 24884 3549 24890
rect 3855 24884 3927 24890
rect 4233 24884 4305 24890
rect 4611 24884 4683 24890
rect 0 24766 5085 24790
rect 0 24714 463 24766
rect 515 24714 4999 24766
rect 5051 24714 5085 24766
rect 0 24690 5085 24714
rect 2721 17690 2793 17696
rect 3099 17690 3171 17696
rect 3477 17690 3549 17696
rect 3855 17690 3927 17696
rect 4233 17690 4305 17696
rect 0 17686 2817 17690
rect 0 17634 2731 17686
rect 2783 17634 2817 17686
rect 0 17630 2817 17634
rect 3075 17686 3573 17690
rect 3075 17634 3109 17686
rect 3161 17634 3487 17686
rect 3539 17634 3573 17686
rect 3075 17630 3573 17634
rect 3831 17686 4329 17690
rect 3831 17634 3865 17686
rect 3917 17634 4243 17686
rect 4295 17634 4329 17686
rect 3831 17630 4329 17634
rect 2721 17624 2793 17630
rect 3099 17624 3171 17630
rect 3477 17624 3549 17630
rect 3855 17624 3927 17630
rect 4233 17624 4305 17630
rect 0 17506 5085 17530
rect 0 17454 463 17506
rect 515 17454 4999 17506
rect 5051 17454 5085 17506
rect 0 17430 5085 17454
rect 4611 17330 4683 17336
rect 0 17326 4707 17330
rect 0 17274 4621 17326
rect 4673 17274 4707 17326
rect 0 17270 4707 17274
rect 4611 17264 4683 17270
rect 831 17150 903 17156
rect 1209 17150 1281 17156
rect 1587 17150 1659 17156
rect 1965 17150 2037 17156
rect 2343 17150 2415 17156
rect 0 17146 927 17150
rect 0 17094 841 17146
rect 893 17094 927 17146
rect 0 17090 927 17094
rect 1185 17146 1683 17150
rect 1185 17094 1219 17146
rect 1271 17094 1597 17146
rect 1649 17094 1683 17146
rect 1185 17090 1683 17094
rect 1941 17146 2439 17150
rect 1941 17094 1975 17146
rect 2027 17094 2353 17146
rect 2405 17094 2439 17146
rect 1941 17090 2439 17094
rect 831 17084 903 17090
rect 1209 17084 1281 17090
rect 1587 17084 1659 17090
rect 1965 17084 2037 17090
rect 2343 17084 2415 17090
rect 0 16936 60 16950
rect 0 16926 96 16936
rect 0 16874 34 16926
rect 86 16874 96 16926
rect 0 16864 96 16874
rect 0 16850 60 16864
rect 831 16710 903 16716
rect 1209 16710 1281 16716
rect 1587 16710 1659 16716
rect 1965 16710 2037 16716
rect 2343 16710 2415 16716
rect 3099 16710 3171 16716
rect 807 16706 1305 16710
rect 807 16654 841 16706
rect 893 16654 1219 16706
rect 1271 16654 1305 16706
rect 807 16650 1305 16654
rect 1563 16706 2061 16710
rect 1563 16654 1597 16706
rect 1649 16654 1975 16706
rect 2027 16654 2061 16706
rect 1563 16650 2061 16654
rect 2319 16706 3195 16710
rect 2319 16654 2353 16706
rect 2405 16654 3109 16706
rect 3161 16654 3195 16706
rect 2319 16650 3195 16654
rect 831 16644 903 16650
rect 1209 16644 1281 16650
rect 1587 16644 1659 16650
rect 1965 16644 2037 16650
rect 2343 16644 2415 16650
rect 3099 16644 3171 16650
rect 2721 16530 2793 16536
rect 3477 16530 3549 16536
rect 3855 16530 3927 16536
rect 4233 16530 4305 16536
rect 4611 16530 4683 16536
rect 0 16526 2817 16530
rect 0 16474 2731 16526
rect 2783 16474 2817 16526
rect 0 16470 2817 16474
rect 3453 16526 3951 16530
rect 3453 16474 3487 16526
rect 3539 16474 3865 16526
rect 3917 16474 3951 16526
rect 3453 16470 3951 16474
rect 4209 16526 4707 16530
rect 4209 16474 4243 16526
rect 4295 16474 4621 16526
rect 4673 16474 4707 16526
rect 4209 16470 4707 16474
rect 2721 16464 2793 16470
rect 3477 16464 3549 16470
rect 3855 16464 3927 16470
rect 4233 16464 4305 16470
rect 4611 16464 4683 16470
rect 0 16346 5085 16370
rect 0 16294 463 16346
rect 515 16294 4999 16346
rect 5051 16294 5085 16346
rect 0 16270 5085 16294
rect 4611 9270 4683 9276
rect 0 9266 4707 9270
rect 0 9214 4621 9266
rect 4673 9214 4707 9266
rect 0 9210 4707 9214
rect 4611 9204 4683 9210
rect 0 9086 5085 9110
rect 0 9034 463 9086
rect 515 9034 4999 9086
rect 5051 9034 5085 9086
rect 0 9010 5085 9034
rect 831 8910 903 8916
rect 1209 8910 1281 8916
rect 1587 8910 1659 8916
rect 1965 8910 2037 8916
rect 2343 8910 2415 8916
rect 3099 8910 3171 8916
rect 3477 8910 3549 8916
rect 3855 8910 3927 8916
rect 4233 8910 4305 8916
rect 0 8906 927 8910
rect 0 8854 841 8906
rect 893 8854 927 8906
rect 0 8850 927 8854
rect 1185 8906 1683 8910
rect 1185 8854 1219 8906
rect 1271 8854 1597 8906
rect 1649 8854 1683 8906
rect 1185 8850 1683 8854
rect 1941 8906 2439 8910
rect 1941 8854 1975 8906
rect 2027 8854 2353 8906
rect 2405 8854 2439 8906
rect 1941 8850 2439 8854
rect 3075 8906 3573 8910
rect 3075 8854 3109 8906
rect 3161 8854 3487 8906
rect 3539 8854 3573 8906
rect 3075 8850 3573 8854
rect 3831 8906 4329 8910
rect 3831 8854 3865 8906
rect 3917 8854 4243 8906
rect 4295 8854 4329 8906
rect 3831 8850 4329 8854
rect 831 8844 903 8850
rect 1209 8844 1281 8850
rect 1587 8844 1659 8850
rect 1965 8844 2037 8850
rect 2343 8844 2415 8850
rect 3099 8844 3171 8850
rect 3477 8844 3549 8850
rect 3855 8844 3927 8850
rect 4233 8844 4305 8850
rect 2721 8730 2793 8736
rect 0 8726 2817 8730
rect 0 8674 2731 8726
rect 2783 8674 2817 8726
rect 0 8670 2817 8674
rect 2721 8664 2793 8670
rect 0 8516 60 8530
rect 0 8506 96 8516
rect 0 8454 34 8506
rect 86 8454 96 8506
rect 0 8444 96 8454
rect 0 8430 60 8444
rect 831 8290 903 8296
rect 1209 8290 1281 8296
rect 1587 8290 1659 8296
rect 1965 8290 2037 8296
rect 2343 8290 2415 8296
rect 3099 8290 3171 8296
rect 807 8286 1305 8290
rect 807 8234 841 8286
rect 893 8234 1219 8286
rect 1271 8234 1305 8286
rect 807 8230 1305 8234
rect 1563 8286 2061 8290
rect 1563 8234 1597 8286
rect 1649 8234 1975 8286
rect 2027 8234 2061 8286
rect 1563 8230 2061 8234
rect 2319 8286 3195 8290
rect 2319 8234 2353 8286
rect 2405 8234 3109 8286
rect 3161 8234 3195 8286
rect 2319 8230 3195 8234
rect 831 8224 903 8230
rect 1209 8224 1281 8230
rect 1587 8224 1659 8230
rect 1965 8224 2037 8230
rect 2343 8224 2415 8230
rect 3099 8224 3171 8230
rect 2721 8110 2793 8116
rect 3477 8110 3549 8116
rect 3855 8110 3927 8116
rect 4233 8110 4305 8116
rect 4611 8110 4683 8116
rect 0 8106 2817 8110
rect 0 8054 2731 8106
rect 2783 8054 2817 8106
rect 0 8050 2817 8054
rect 3453 8106 3951 8110
rect 3453 8054 3487 8106
rect 3539 8054 3865 8106
rect 3917 8054 3951 8106
rect 3453 8050 3951 8054
rect 4209 8106 4707 8110
rect 4209 8054 4243 8106
rect 4295 8054 4621 8106
rect 4673 8054 4707 8106
rect 4209 8050 4707 8054
rect 2721 8044 2793 8050
rect 3477 8044 3549 8050
rect 3855 8044 3927 8050
rect 4233 8044 4305 8050
rect 4611 8044 4683 8050
rect 0 7926 5085 7950
rect 0 7874 463 7926
rect 515 7874 4999 7926
rect 5051 7874 5085 7926
rect 0 7850 5085 7874
rect 4611 850 4683 856
rect 0 846 4707 850
rect 0 794 4621 846
rect 4673 794 4707 846
rect 0 790 4707 794
rect 4611 784 4683 790
rect 831 670 903 676
rect 1209 670 1281 676
rect 1587 670 1659 676
rect 1965 670 2037 676
rect 2343 670 2415 676
rect 3099 670 3171 676
rect 3477 670 3549 676
rect 3855 670 3927 676
rect 4233 670 4305 676
rect 0 666 927 670
rect 0 614 841 666
rect 893 614 927 666
rect 0 610 927 614
rect 1185 666 1683 670
rect 1185 614 1219 666
rect 1271 614 1597 666
rect 1649 614 1683 666
rect 1185 610 1683 614
rect 1941 666 2439 670
rect 1941 614 1975 666
rect 2027 614 2353 666
rect 2405 614 2439 666
rect 1941 610 2439 614
rect 3075 666 3573 670
rect 3075 614 3109 666
rect 3161 614 3487 666
rect 3539 614 3573 666
rect 3075 610 3573 614
rect 3831 666 4329 670
rect 3831 614 3865 666
rect 3917 614 4243 666
rect 4295 614 4329 666
rect 3831 610 4329 614
rect 831 604 903 610
rect 1209 604 1281 610
rect 1587 604 1659 610
rect 1965 604 2037 610
rect 2343 604 2415 610
rect 3099 604 3171 610
rect 3477 604 3549 610
rect 3855 604 3927 610
rect 4233 604 4305 610
rect 0 486 5085 510
rect 0 434 463 486
rect 515 434 4999 486
rect 5051 434 5085 486
rect 0 410 5085 434
rect 2721 310 2793 316
rect 0 306 2817 310
rect 0 254 2731 306
rect 2783 254 2817 306
rect 0 250 2817 254
rect 2721 244 2793 250
rect 0 96 60 110
rect 0 86 96 96
rect 0 34 34 86
rect 86 34 96 86
rect 0 24 96 34
rect 0 10 60 24
use bg_rhp0p69_l28  R1_0
timestamp 1700000000
transform 1 0 2757 0 1 4360
box -69 -3216 69 3216
use bg_rhp0p69_l28  R1_1
timestamp 1700000000
transform 1 0 2757 0 1 12780
box -69 -3216 69 3216
use bg_rhp0p69_l28  R1_2
timestamp 1700000000
transform 1 0 2757 0 1 21200
box -69 -3216 69 3216
use bg_rhp0p69_l28  R1_3
timestamp 1700000000
transform 1 0 2757 0 1 29620
box -69 -3216 69 3216
use bg_rhp0p69_l29p3  R2_0
timestamp 1700000000
transform 1 0 4647 0 1 4360
box -69 -3346 69 3346
use bg_rhp0p69_l29p3  R2_1
timestamp 1700000000
transform 1 0 4269 0 1 4360
box -69 -3346 69 3346
use bg_rhp0p69_l29p3  R2_2
timestamp 1700000000
transform 1 0 3891 0 1 4360
box -69 -3346 69 3346
use bg_rhp0p69_l29p3  R2_3
timestamp 1700000000
transform 1 0 3513 0 1 4360
box -69 -3346 69 3346
use bg_rhp0p69_l29p3  R2_4
timestamp 1700000000
transform 1 0 3135 0 1 4360
box -69 -3346 69 3346
use bg_rhp0p69_l29p3  R2_5
timestamp 1700000000
transform 1 0 2379 0 1 4360
box -69 -3346 69 3346
use bg_rhp0p69_l29p3  R2_6
timestamp 1700000000
transform 1 0 2001 0 1 4360
box -69 -3346 69 3346
use bg_rhp0p69_l29p3  R2_7
timestamp 1700000000
transform 1 0 1623 0 1 4360
box -69 -3346 69 3346
use bg_rhp0p69_l29p3  R2_8
timestamp 1700000000
transform 1 0 1245 0 1 4360
box -69 -3346 69 3346
use bg_rhp0p69_l29p3  R2_9
timestamp 1700000000
transform 1 0 867 0 1 4360
box -69 -3346 69 3346
use bg_rhp0p69_l29p3  R2_10
timestamp 1700000000
transform 1 0 4647 0 1 12780
box -69 -3346 69 3346
use bg_rhp0p69_l29p3  R2_11
timestamp 1700000000
transform 1 0 4269 0 1 12780
box -69 -3346 69 3346
use bg_rhp0p69_l29p3  R2_12
timestamp 1700000000
transform 1 0 3891 0 1 12780
box -69 -3346 69 3346
use bg_rhp0p69_l29p3  R2_13
timestamp 1700000000
transform 1 0 3513 0 1 12780
box -69 -3346 69 3346
use bg_rhp0p69_l29p3  R2_14
timestamp 1700000000
transform 1 0 3135 0 1 12780
box -69 -3346 69 3346
use bg_rhp0p69_l29p3  R2_15
timestamp 1700000000
transform 1 0 2379 0 1 12780
box -69 -3346 69 3346
use bg_rhp0p69_l29p3  R2_16
timestamp 1700000000
transform 1 0 2001 0 1 12780
box -69 -3346 69 3346
use bg_rhp0p69_l29p3  R2_17
timestamp 1700000000
transform 1 0 1623 0 1 12780
box -69 -3346 69 3346
use bg_rhp0p69_l29p3  R2_18
timestamp 1700000000
transform 1 0 1245 0 1 12780
box -69 -3346 69 3346
use bg_rhp0p69_l29p3  R2_19
timestamp 1700000000
transform 1 0 867 0 1 12780
box -69 -3346 69 3346
use bg_rhp0p69_l29p3  R2_20
timestamp 1700000000
transform 1 0 4647 0 1 21200
box -69 -3346 69 3346
use bg_rhp0p69_l29p3  R2_21
timestamp 1700000000
transform 1 0 4269 0 1 21200
box -69 -3346 69 3346
use bg_rhp0p69_l29p3  R2_22
timestamp 1700000000
transform 1 0 3891 0 1 21200
box -69 -3346 69 3346
use bg_rhp0p69_l29p3  R2_23
timestamp 1700000000
transform 1 0 3513 0 1 21200
box -69 -3346 69 3346
use bg_rhp0p69_l29p3  R2_24
timestamp 1700000000
transform 1 0 3135 0 1 21200
box -69 -3346 69 3346
use bg_rhp0p69_l29p3  R2_25
timestamp 1700000000
transform 1 0 2379 0 1 21200
box -69 -3346 69 3346
use bg_rhp0p69_l29p3  R2_26
timestamp 1700000000
transform 1 0 2001 0 1 21200
box -69 -3346 69 3346
use bg_rhp0p69_l29p3  R2_27
timestamp 1700000000
transform 1 0 1623 0 1 21200
box -69 -3346 69 3346
use bg_rhp0p69_l29p3  R2_28
timestamp 1700000000
transform 1 0 1245 0 1 21200
box -69 -3346 69 3346
use bg_rhp0p69_l29p3  R2_29
timestamp 1700000000
transform 1 0 867 0 1 21200
box -69 -3346 69 3346
use bg_rhp0p69_l29p3  R2_30
timestamp 1700000000
transform 1 0 4647 0 1 29620
box -69 -3346 69 3346
use bg_rhp0p69_l29p3  R2_31
timestamp 1700000000
transform 1 0 4269 0 1 29620
box -69 -3346 69 3346
use bg_rhp0p69_l29p3  R2_32
timestamp 1700000000
transform 1 0 3891 0 1 29620
box -69 -3346 69 3346
use bg_rhp0p69_l29p3  R2_33
timestamp 1700000000
transform 1 0 3513 0 1 29620
box -69 -3346 69 3346
use bg_rhp0p69_l29p3  R2_34
timestamp 1700000000
transform 1 0 3135 0 1 29620
box -69 -3346 69 3346
use bg_rhp0p69_l29p3  R2_35
timestamp 1700000000
transform 1 0 2379 0 1 29620
box -69 -3346 69 3346
use bg_rhp0p69_l29p3  R2_36
timestamp 1700000000
transform 1 0 2001 0 1 29620
box -69 -3346 69 3346
use bg_rhp0p69_l29p3  R2_37
timestamp 1700000000
transform 1 0 1623 0 1 29620
box -69 -3346 69 3346
use bg_rhp0p69_l29p3  R2_38
timestamp 1700000000
transform 1 0 1245 0 1 29620
box -69 -3346 69 3346
use bg_rhp0p69_l29p3  R2_39
timestamp 1700000000
transform 1 0 867 0 1 29620
box -69 -3346 69 3346
use bg_rhp0p69_l29p3  RD_0_L
timestamp 1700000000
transform 1 0 489 0 1 29620
box -69 -3346 69 3346
use bg_rhp0p69_l29p3  RD_0_R
timestamp 1700000000
transform 1 0 5025 0 1 29620
box -69 -3346 69 3346
use bg_rhp0p69_l29p3  RD_1_L
timestamp 1700000000
transform 1 0 489 0 1 21200
box -69 -3346 69 3346
use bg_rhp0p69_l29p3  RD_1_R
timestamp 1700000000
transform 1 0 5025 0 1 21200
box -69 -3346 69 3346
use bg_rhp0p69_l29p3  RD_2_L
timestamp 1700000000
transform 1 0 489 0 1 12780
box -69 -3346 69 3346
use bg_rhp0p69_l29p3  RD_2_R
timestamp 1700000000
transform 1 0 5025 0 1 12780
box -69 -3346 69 3346
use bg_rhp0p69_l29p3  RD_3_L
timestamp 1700000000
transform 1 0 489 0 1 4360
box -69 -3346 69 3346
use bg_rhp0p69_l29p3  RD_3_R
timestamp 1700000000
transform 1 0 5025 0 1 4360
box -69 -3346 69 3346
<< properties >>
string blocktype res
string devices RD_3_L R2_9 R2_8 R2_7 R2_6 R2_5 R1_0 R2_4 R2_3 R2_2 R2_1 R2_0 RD_3_R RD_2_L R2_19 R2_18 R2_17 R2_16 R2_15 R1_1 R2_14 R2_13 R2_12 R2_11 R2_10 RD_2_R RD_1_L R2_29 R2_28 R2_27 R2_26 R2_25 R1_2 R2_24 R2_23 R2_22 R2_21 R2_20 RD_1_R RD_0_L R2_39 R2_38 R2_37 R2_36 R2_35 R1_3 R2_34 R2_33 R2_32 R2_31 R2_30 RD_0_R
string resrows {RD_3_L R2_9 R2_8 R2_7 R2_6 R2_5 R1_0 R2_4 R2_3 R2_2 R2_1 R2_0 RD_3_R} {RD_2_L R2_19 R2_18 R2_17 R2_16 R2_15 R1_1 R2_14 R2_13 R2_12 R2_11 R2_10 RD_2_R} {RD_1_L R2_29 R2_28 R2_27 R2_26 R2_25 R1_2 R2_24 R2_23 R2_22 R2_21 R2_20 RD_1_R} {RD_0_L R2_39 R2_38 R2_37 R2_36 R2_35 R1_3 R2_34 R2_33 R2_32 R2_31 R2_30 RD_0_R}
string ring 0 0 5514 33800 120 p lv
string ringnet VSS
<< end >>
