magic
tech sky130A
magscale 1 2
timestamp 1700000000
<< checkpaint >>
rect -840 -246 6354 33186
<< psubdiff >>
rect 0 32717 5514 32760
rect 0 32683 40 32717
rect 5474 32683 5514 32717
rect 0 32640 5514 32683
rect 0 32540 120 32640
rect 0 220 43 32540
rect 77 24600 120 32540
rect 5394 32540 5514 32640
rect 5394 24600 5437 32540
rect 77 24557 5437 24600
rect 77 24523 220 24557
rect 5294 24523 5437 24557
rect 77 24480 5437 24523
rect 77 16440 120 24480
rect 5394 16440 5437 24480
rect 77 16397 5437 16440
rect 77 16363 220 16397
rect 5294 16363 5437 16397
rect 77 16320 5437 16363
rect 77 8280 120 16320
rect 5394 8280 5437 16320
rect 77 8237 5437 8280
rect 77 8203 220 8237
rect 5294 8203 5437 8237
rect 77 8160 5437 8203
rect 77 220 120 8160
rect 0 120 120 220
rect 5394 220 5437 8160
rect 5471 220 5514 32540
rect 5394 120 5514 220
rect 0 77 5514 120
rect 0 43 40 77
rect 5474 43 5514 77
rect 0 0 5514 43
<< psubdiffcont >>
rect 40 32683 5474 32717
rect 43 220 77 32540
rect 220 24523 5294 24557
rect 220 16363 5294 16397
rect 220 8203 5294 8237
rect 5437 220 5471 32540
rect 40 43 5474 77
<< locali >>
rect 0 32717 5514 32760
rect 0 32683 40 32717
rect 5474 32683 5514 32717
rect 0 32640 5514 32683
rect 0 32540 120 32640
rect 0 220 43 32540
rect 77 24600 120 32540
rect 5394 32540 5514 32640
rect 5394 24600 5437 32540
rect 77 24557 5437 24600
rect 77 24523 220 24557
rect 5294 24523 5437 24557
rect 77 24480 5437 24523
rect 77 16440 120 24480
rect 5394 16440 5437 24480
rect 77 16397 5437 16440
rect 77 16363 220 16397
rect 5294 16363 5437 16397
rect 77 16320 5437 16363
rect 77 8280 120 16320
rect 5394 8280 5437 16320
rect 77 8237 5437 8280
rect 77 8203 220 8237
rect 5294 8203 5437 8237
rect 77 8160 5437 8203
rect 77 220 120 8160
rect 0 120 120 220
rect 5394 220 5437 8160
rect 5471 220 5514 32540
rect 5394 120 5514 220
rect 0 77 5514 120
rect 0 43 40 77
rect 5474 43 5514 77
rect 0 0 5514 43
<< viali >>
rect 43 32683 77 32717
rect 43 24523 77 24557
rect 43 16363 77 16397
rect 43 8203 77 8237
rect 43 43 77 77
<< metal1 >>
rect 24 32726 96 32736
rect 24 32674 34 32726
rect 86 32674 96 32726
rect 24 32664 96 32674
rect 831 32506 903 32516
rect 831 32454 841 32506
rect 893 32454 903 32506
rect 831 32444 903 32454
rect 1209 32506 1281 32516
rect 1209 32454 1219 32506
rect 1271 32454 1281 32506
rect 1209 32444 1281 32454
rect 1587 32506 1659 32516
rect 1587 32454 1597 32506
rect 1649 32454 1659 32506
rect 1587 32444 1659 32454
rect 1965 32506 2037 32516
rect 1965 32454 1975 32506
rect 2027 32454 2037 32506
rect 1965 32444 2037 32454
rect 2343 32506 2415 32516
rect 2343 32454 2353 32506
rect 2405 32454 2415 32506
rect 2343 32444 2415 32454
rect 3099 32506 3171 32516
rect 3099 32454 3109 32506
rect 3161 32454 3171 32506
rect 3099 32444 3171 32454
rect 453 32326 525 32336
rect 453 32274 463 32326
rect 515 32274 525 32326
rect 453 32264 525 32274
rect 459 31860 519 32264
rect 837 31860 897 32444
rect 1215 31860 1275 32444
rect 1593 31860 1653 32444
rect 1971 31860 2031 32444
rect 2349 31860 2409 32444
rect 2721 32146 2793 32156
rect 2721 32094 2731 32146
rect 2783 32094 2793 32146
rect 2721 32084 2793 32094
rect 2727 31860 2787 32084
rect 3105 31860 3165 32444
rect 4989 32326 5061 32336
rect 4989 32274 4999 32326
rect 5051 32274 5061 32326
rect 4989 32264 5061 32274
rect 3477 32146 3549 32156
rect 3477 32094 3487 32146
rect 3539 32094 3549 32146
rect 3477 32084 3549 32094
rect 3855 32146 3927 32156
rect 3855 32094 3865 32146
rect 3917 32094 3927 32146
rect 3855 32084 3927 32094
rect 4233 32146 4305 32156
rect 4233 32094 4243 32146
rect 4295 32094 4305 32146
rect 4233 32084 4305 32094
rect 4611 32146 4683 32156
rect 4611 32094 4621 32146
rect 4673 32094 4683 32146
rect 4611 32084 4683 32094
rect 3483 31860 3543 32084
rect 3861 31860 3921 32084
rect 4239 31860 4299 32084
rect 4617 31860 4677 32084
rect 4995 31860 5055 32264
rect 459 25336 519 25560
rect 453 25326 525 25336
rect 453 25274 463 25326
rect 515 25274 525 25326
rect 453 25264 525 25274
rect 837 24796 897 25560
rect 1215 24796 1275 25560
rect 1593 24796 1653 25560
rect 1971 24796 2031 25560
rect 2349 24796 2409 25560
rect 2727 25156 2787 25560
rect 3105 25156 3165 25560
rect 3483 25156 3543 25560
rect 3861 25156 3921 25560
rect 4239 25156 4299 25560
rect 2721 25146 2793 25156
rect 2721 25094 2731 25146
rect 2783 25094 2793 25146
rect 2721 25084 2793 25094
rect 3099 25146 3171 25156
rect 3099 25094 3109 25146
rect 3161 25094 3171 25146
rect 3099 25084 3171 25094
rect 3477 25146 3549 25156
rect 3477 25094 3487 25146
rect 3539 25094 3549 25146
rect 3477 25084 3549 25094
rect 3855 25146 3927 25156
rect 3855 25094 3865 25146
rect 3917 25094 3927 25146
rect 3855 25084 3927 25094
rect 4233 25146 4305 25156
rect 4233 25094 4243 25146
rect 4295 25094 4305 25146
rect 4233 25084 4305 25094
rect 4617 24976 4677 25560
rect 4995 25336 5055 25560
rect 4989 25326 5061 25336
rect 4989 25274 4999 25326
rect 5051 25274 5061 25326
rect 4989 25264 5061 25274
rect 4611 24966 4683 24976
rect 4611 24914 4621 24966
rect 4673 24914 4683 24966
rect 4611 24904 4683 24914
rect 831 24786 903 24796
rect 831 24734 841 24786
rect 893 24734 903 24786
rect 831 24724 903 24734
rect 1209 24786 1281 24796
rect 1209 24734 1219 24786
rect 1271 24734 1281 24786
rect 1209 24724 1281 24734
rect 1587 24786 1659 24796
rect 1587 24734 1597 24786
rect 1649 24734 1659 24786
rect 1587 24724 1659 24734
rect 1965 24786 2037 24796
rect 1965 24734 1975 24786
rect 2027 24734 2037 24786
rect 1965 24724 2037 24734
rect 2343 24786 2415 24796
rect 2343 24734 2353 24786
rect 2405 24734 2415 24786
rect 2343 24724 2415 24734
rect 24 24566 96 24576
rect 24 24514 34 24566
rect 86 24514 96 24566
rect 24 24504 96 24514
rect 831 24346 903 24356
rect 831 24294 841 24346
rect 893 24294 903 24346
rect 831 24284 903 24294
rect 1209 24346 1281 24356
rect 1209 24294 1219 24346
rect 1271 24294 1281 24346
rect 1209 24284 1281 24294
rect 1587 24346 1659 24356
rect 1587 24294 1597 24346
rect 1649 24294 1659 24346
rect 1587 24284 1659 24294
rect 1965 24346 2037 24356
rect 1965 24294 1975 24346
rect 2027 24294 2037 24346
rect 1965 24284 2037 24294
rect 2343 24346 2415 24356
rect 2343 24294 2353 24346
rect 2405 24294 2415 24346
rect 2343 24284 2415 24294
rect 3099 24346 3171 24356
rect 3099 24294 3109 24346
rect 3161 24294 3171 24346
rect 3099 24284 3171 24294
rect 453 23986 525 23996
rect 453 23934 463 23986
rect 515 23934 525 23986
rect 453 23924 525 23934
rect 459 23700 519 23924
rect 837 23700 897 24284
rect 1215 23700 1275 24284
rect 1593 23700 1653 24284
rect 1971 23700 2031 24284
rect 2349 23700 2409 24284
rect 2721 24166 2793 24176
rect 2721 24114 2731 24166
rect 2783 24114 2793 24166
rect 2721 24104 2793 24114
rect 2727 23700 2787 24104
rect 3105 23700 3165 24284
rect 3477 24166 3549 24176
rect 3477 24114 3487 24166
rect 3539 24114 3549 24166
rect 3477 24104 3549 24114
rect 3855 24166 3927 24176
rect 3855 24114 3865 24166
rect 3917 24114 3927 24166
rect 3855 24104 3927 24114
rect 4233 24166 4305 24176
rect 4233 24114 4243 24166
rect 4295 24114 4305 24166
rect 4233 24104 4305 24114
rect 4611 24166 4683 24176
rect 4611 24114 4621 24166
rect 4673 24114 4683 24166
rect 4611 24104 4683 24114
rect 3483 23700 3543 24104
rect 3861 23700 3921 24104
rect 4239 23700 4299 24104
rect 4617 23700 4677 24104
rect 4989 23986 5061 23996
rect 4989 23934 4999 23986
rect 5051 23934 5061 23986
rect 4989 23924 5061 23934
rect 4995 23700 5055 23924
rect 459 16996 519 17400
rect 453 16986 525 16996
rect 453 16934 463 16986
rect 515 16934 525 16986
rect 453 16924 525 16934
rect 837 16636 897 17400
rect 1215 16636 1275 17400
rect 1593 16636 1653 17400
rect 1971 16636 2031 17400
rect 2349 16636 2409 17400
rect 2727 17176 2787 17400
rect 3105 17176 3165 17400
rect 3483 17176 3543 17400
rect 3861 17176 3921 17400
rect 4239 17176 4299 17400
rect 2721 17166 2793 17176
rect 2721 17114 2731 17166
rect 2783 17114 2793 17166
rect 2721 17104 2793 17114
rect 3099 17166 3171 17176
rect 3099 17114 3109 17166
rect 3161 17114 3171 17166
rect 3099 17104 3171 17114
rect 3477 17166 3549 17176
rect 3477 17114 3487 17166
rect 3539 17114 3549 17166
rect 3477 17104 3549 17114
rect 3855 17166 3927 17176
rect 3855 17114 3865 17166
rect 3917 17114 3927 17166
rect 3855 17104 3927 17114
rect 4233 17166 4305 17176
rect 4233 17114 4243 17166
rect 4295 17114 4305 17166
rect 4233 17104 4305 17114
rect 4617 16816 4677 17400
rect 4995 16996 5055 17400
rect 4989 16986 5061 16996
rect 4989 16934 4999 16986
rect 5051 16934 5061 16986
rect 4989 16924 5061 16934
rect 4611 16806 4683 16816
rect 4611 16754 4621 16806
rect 4673 16754 4683 16806
rect 4611 16744 4683 16754
rect 831 16626 903 16636
rect 831 16574 841 16626
rect 893 16574 903 16626
rect 831 16564 903 16574
rect 1209 16626 1281 16636
rect 1209 16574 1219 16626
rect 1271 16574 1281 16626
rect 1209 16564 1281 16574
rect 1587 16626 1659 16636
rect 1587 16574 1597 16626
rect 1649 16574 1659 16626
rect 1587 16564 1659 16574
rect 1965 16626 2037 16636
rect 1965 16574 1975 16626
rect 2027 16574 2037 16626
rect 1965 16564 2037 16574
rect 2343 16626 2415 16636
rect 2343 16574 2353 16626
rect 2405 16574 2415 16626
rect 2343 16564 2415 16574
rect 24 16406 96 16416
rect 24 16354 34 16406
rect 86 16354 96 16406
rect 24 16344 96 16354
rect 831 16186 903 16196
rect 831 16134 841 16186
rect 893 16134 903 16186
rect 831 16124 903 16134
rect 1209 16186 1281 16196
rect 1209 16134 1219 16186
rect 1271 16134 1281 16186
rect 1209 16124 1281 16134
rect 1587 16186 1659 16196
rect 1587 16134 1597 16186
rect 1649 16134 1659 16186
rect 1587 16124 1659 16134
rect 1965 16186 2037 16196
rect 1965 16134 1975 16186
rect 2027 16134 2037 16186
rect 1965 16124 2037 16134
rect 2343 16186 2415 16196
rect 2343 16134 2353 16186
rect 2405 16134 2415 16186
rect 2343 16124 2415 16134
rect 3099 16186 3171 16196
rect 3099 16134 3109 16186
rect 3161 16134 3171 16186
rect 3099 16124 3171 16134
rect 453 15826 525 15836
rect 453 15774 463 15826
rect 515 15774 525 15826
rect 453 15764 525 15774
rect 459 15540 519 15764
rect 837 15540 897 16124
rect 1215 15540 1275 16124
rect 1593 15540 1653 16124
rect 1971 15540 2031 16124
rect 2349 15540 2409 16124
rect 2721 16006 2793 16016
rect 2721 15954 2731 16006
rect 2783 15954 2793 16006
rect 2721 15944 2793 15954
rect 2727 15540 2787 15944
rect 3105 15540 3165 16124
rect 3477 16006 3549 16016
rect 3477 15954 3487 16006
rect 3539 15954 3549 16006
rect 3477 15944 3549 15954
rect 3855 16006 3927 16016
rect 3855 15954 3865 16006
rect 3917 15954 3927 16006
rect 3855 15944 3927 15954
rect 4233 16006 4305 16016
rect 4233 15954 4243 16006
rect 4295 15954 4305 16006
rect 4233 15944 4305 15954
rect 4611 16006 4683 16016
rect 4611 15954 4621 16006
rect 4673 15954 4683 16006
rect 4611 15944 4683 15954
rect 3483 15540 3543 15944
rect 3861 15540 3921 15944
rect 4239 15540 4299 15944
rect 4617 15540 4677 15944
rect 4989 15826 5061 15836
rect 4989 15774 4999 15826
rect 5051 15774 5061 15826
rect 4989 15764 5061 15774
rect 4995 15540 5055 15764
rect 459 8836 519 9240
rect 453 8826 525 8836
rect 453 8774 463 8826
rect 515 8774 525 8826
rect 453 8764 525 8774
rect 837 8656 897 9240
rect 1215 8656 1275 9240
rect 1593 8656 1653 9240
rect 1971 8656 2031 9240
rect 2349 8656 2409 9240
rect 831 8646 903 8656
rect 831 8594 841 8646
rect 893 8594 903 8646
rect 831 8584 903 8594
rect 1209 8646 1281 8656
rect 1209 8594 1219 8646
rect 1271 8594 1281 8646
rect 1209 8584 1281 8594
rect 1587 8646 1659 8656
rect 1587 8594 1597 8646
rect 1649 8594 1659 8646
rect 1587 8584 1659 8594
rect 1965 8646 2037 8656
rect 1965 8594 1975 8646
rect 2027 8594 2037 8646
rect 1965 8584 2037 8594
rect 2343 8646 2415 8656
rect 2343 8594 2353 8646
rect 2405 8594 2415 8646
rect 2343 8584 2415 8594
rect 2727 8476 2787 9240
rect 3105 8656 3165 9240
rect 3483 8656 3543 9240
rect 3861 8656 3921 9240
rect 4239 8656 4299 9240
rect 4617 9016 4677 9240
rect 4611 9006 4683 9016
rect 4611 8954 4621 9006
rect 4673 8954 4683 9006
rect 4611 8944 4683 8954
rect 4995 8836 5055 9240
rect 4989 8826 5061 8836
rect 4989 8774 4999 8826
rect 5051 8774 5061 8826
rect 4989 8764 5061 8774
rect 3099 8646 3171 8656
rect 3099 8594 3109 8646
rect 3161 8594 3171 8646
rect 3099 8584 3171 8594
rect 3477 8646 3549 8656
rect 3477 8594 3487 8646
rect 3539 8594 3549 8646
rect 3477 8584 3549 8594
rect 3855 8646 3927 8656
rect 3855 8594 3865 8646
rect 3917 8594 3927 8646
rect 3855 8584 3927 8594
rect 4233 8646 4305 8656
rect 4233 8594 4243 8646
rect 4295 8594 4305 8646
rect 4233 8584 4305 8594
rect 2721 8466 2793 8476
rect 2721 8414 2731 8466
rect 2783 8414 2793 8466
rect 2721 8404 2793 8414
rect 24 8246 96 8256
rect 24 8194 34 8246
rect 86 8194 96 8246
rect 24 8184 96 8194
rect 831 8026 903 8036
rect 831 7974 841 8026
rect 893 7974 903 8026
rect 831 7964 903 7974
rect 1209 8026 1281 8036
rect 1209 7974 1219 8026
rect 1271 7974 1281 8026
rect 1209 7964 1281 7974
rect 1587 8026 1659 8036
rect 1587 7974 1597 8026
rect 1649 7974 1659 8026
rect 1587 7964 1659 7974
rect 1965 8026 2037 8036
rect 1965 7974 1975 8026
rect 2027 7974 2037 8026
rect 1965 7964 2037 7974
rect 2343 8026 2415 8036
rect 2343 7974 2353 8026
rect 2405 7974 2415 8026
rect 2343 7964 2415 7974
rect 3099 8026 3171 8036
rect 3099 7974 3109 8026
rect 3161 7974 3171 8026
rect 3099 7964 3171 7974
rect 453 7666 525 7676
rect 453 7614 463 7666
rect 515 7614 525 7666
rect 453 7604 525 7614
rect 459 7380 519 7604
rect 837 7380 897 7964
rect 1215 7380 1275 7964
rect 1593 7380 1653 7964
rect 1971 7380 2031 7964
rect 2349 7380 2409 7964
rect 2721 7846 2793 7856
rect 2721 7794 2731 7846
rect 2783 7794 2793 7846
rect 2721 7784 2793 7794
rect 2727 7380 2787 7784
rect 3105 7380 3165 7964
rect 3477 7846 3549 7856
rect 3477 7794 3487 7846
rect 3539 7794 3549 7846
rect 3477 7784 3549 7794
rect 3855 7846 3927 7856
rect 3855 7794 3865 7846
rect 3917 7794 3927 7846
rect 3855 7784 3927 7794
rect 4233 7846 4305 7856
rect 4233 7794 4243 7846
rect 4295 7794 4305 7846
rect 4233 7784 4305 7794
rect 4611 7846 4683 7856
rect 4611 7794 4621 7846
rect 4673 7794 4683 7846
rect 4611 7784 4683 7794
rect 3483 7380 3543 7784
rect 3861 7380 3921 7784
rect 4239 7380 4299 7784
rect 4617 7380 4677 7784
rect 4989 7666 5061 7676
rect 4989 7614 4999 7666
rect 5051 7614 5061 7666
rect 4989 7604 5061 7614
rect 4995 7380 5055 7604
rect 459 676 519 1080
rect 837 856 897 1080
rect 1215 856 1275 1080
rect 1593 856 1653 1080
rect 1971 856 2031 1080
rect 2349 856 2409 1080
rect 831 846 903 856
rect 831 794 841 846
rect 893 794 903 846
rect 831 784 903 794
rect 1209 846 1281 856
rect 1209 794 1219 846
rect 1271 794 1281 846
rect 1209 784 1281 794
rect 1587 846 1659 856
rect 1587 794 1597 846
rect 1649 794 1659 846
rect 1587 784 1659 794
rect 1965 846 2037 856
rect 1965 794 1975 846
rect 2027 794 2037 846
rect 1965 784 2037 794
rect 2343 846 2415 856
rect 2343 794 2353 846
rect 2405 794 2415 846
rect 2343 784 2415 794
rect 453 666 525 676
rect 453 614 463 666
rect 515 614 525 666
rect 453 604 525 614
rect 2727 316 2787 1080
rect 3105 856 3165 1080
rect 3483 856 3543 1080
rect 3861 856 3921 1080
rect 4239 856 4299 1080
rect 3099 846 3171 856
rect 3099 794 3109 846
rect 3161 794 3171 846
rect 3099 784 3171 794
rect 3477 846 3549 856
rect 3477 794 3487 846
rect 3539 794 3549 846
rect 3477 784 3549 794
rect 3855 846 3927 856
rect 3855 794 3865 846
rect 3917 794 3927 846
rect 3855 784 3927 794
rect 4233 846 4305 856
rect 4233 794 4243 846
rect 4295 794 4305 846
rect 4233 784 4305 794
rect 4617 496 4677 1080
rect 4995 676 5055 1080
rect 4989 666 5061 676
rect 4989 614 4999 666
rect 5051 614 5061 666
rect 4989 604 5061 614
rect 4611 486 4683 496
rect 4611 434 4621 486
rect 4673 434 4683 486
rect 4611 424 4683 434
rect 2721 306 2793 316
rect 2721 254 2731 306
rect 2783 254 2793 306
rect 2721 244 2793 254
rect 24 86 96 96
rect 24 34 34 86
rect 86 34 96 86
rect 24 24 96 34
<< via1 >>
rect 34 32717 86 32726
rect 34 32683 43 32717
rect 43 32683 77 32717
rect 77 32683 86 32717
rect 34 32674 86 32683
rect 841 32454 893 32506
rect 1219 32454 1271 32506
rect 1597 32454 1649 32506
rect 1975 32454 2027 32506
rect 2353 32454 2405 32506
rect 3109 32454 3161 32506
rect 463 32274 515 32326
rect 2731 32094 2783 32146
rect 4999 32274 5051 32326
rect 3487 32094 3539 32146
rect 3865 32094 3917 32146
rect 4243 32094 4295 32146
rect 4621 32094 4673 32146
rect 463 25274 515 25326
rect 2731 25094 2783 25146
rect 3109 25094 3161 25146
rect 3487 25094 3539 25146
rect 3865 25094 3917 25146
rect 4243 25094 4295 25146
rect 4999 25274 5051 25326
rect 4621 24914 4673 24966
rect 841 24734 893 24786
rect 1219 24734 1271 24786
rect 1597 24734 1649 24786
rect 1975 24734 2027 24786
rect 2353 24734 2405 24786
rect 34 24557 86 24566
rect 34 24523 43 24557
rect 43 24523 77 24557
rect 77 24523 86 24557
rect 34 24514 86 24523
rect 841 24294 893 24346
rect 1219 24294 1271 24346
rect 1597 24294 1649 24346
rect 1975 24294 2027 24346
rect 2353 24294 2405 24346
rect 3109 24294 3161 24346
rect 463 23934 515 23986
rect 2731 24114 2783 24166
rect 3487 24114 3539 24166
rect 3865 24114 3917 24166
rect 4243 24114 4295 24166
rect 4621 24114 4673 24166
rect 4999 23934 5051 23986
rect 463 16934 515 16986
rect 2731 17114 2783 17166
rect 3109 17114 3161 17166
rect 3487 17114 3539 17166
rect 3865 17114 3917 17166
rect 4243 17114 4295 17166
rect 4999 16934 5051 16986
rect 4621 16754 4673 16806
rect 841 16574 893 16626
rect 1219 16574 1271 16626
rect 1597 16574 1649 16626
rect 1975 16574 2027 16626
rect 2353 16574 2405 16626
rect 34 16397 86 16406
rect 34 16363 43 16397
rect 43 16363 77 16397
rect 77 16363 86 16397
rect 34 16354 86 16363
rect 841 16134 893 16186
rect 1219 16134 1271 16186
rect 1597 16134 1649 16186
rect 1975 16134 2027 16186
rect 2353 16134 2405 16186
rect 3109 16134 3161 16186
rect 463 15774 515 15826
rect 2731 15954 2783 16006
rect 3487 15954 3539 16006
rect 3865 15954 3917 16006
rect 4243 15954 4295 16006
rect 4621 15954 4673 16006
rect 4999 15774 5051 15826
rect 463 8774 515 8826
rect 841 8594 893 8646
rect 1219 8594 1271 8646
rect 1597 8594 1649 8646
rect 1975 8594 2027 8646
rect 2353 8594 2405 8646
rect 4621 8954 4673 9006
rect 4999 8774 5051 8826
rect 3109 8594 3161 8646
rect 3487 8594 3539 8646
rect 3865 8594 3917 8646
rect 4243 8594 4295 8646
rect 2731 8414 2783 8466
rect 34 8237 86 8246
rect 34 8203 43 8237
rect 43 8203 77 8237
rect 77 8203 86 8237
rect 34 8194 86 8203
rect 841 7974 893 8026
rect 1219 7974 1271 8026
rect 1597 7974 1649 8026
rect 1975 7974 2027 8026
rect 2353 7974 2405 8026
rect 3109 7974 3161 8026
rect 463 7614 515 7666
rect 2731 7794 2783 7846
rect 3487 7794 3539 7846
rect 3865 7794 3917 7846
rect 4243 7794 4295 7846
rect 4621 7794 4673 7846
rect 4999 7614 5051 7666
rect 841 794 893 846
rect 1219 794 1271 846
rect 1597 794 1649 846
rect 1975 794 2027 846
rect 2353 794 2405 846
rect 463 614 515 666
rect 3109 794 3161 846
rect 3487 794 3539 846
rect 3865 794 3917 846
rect 4243 794 4295 846
rect 4999 614 5051 666
rect 4621 434 4673 486
rect 2731 254 2783 306
rect 34 77 86 86
rect 34 43 43 77
rect 43 43 77 77
rect 77 43 86 77
rect 34 34 86 43
<< metal2 >>
rect 0 32736 60 32750
rect 0 32726 96 32736
rect 0 32674 34 32726
rect 86 32674 96 32726
rect 0 32664 96 32674
rect 0 32650 60 32664
rect 831 32510 903 32516
rect 1209 32510 1281 32516
rect 1587 32510 1659 32516
rect 1965 32510 2037 32516
rect 2343 32510 2415 32516
rect 3099 32510 3171 32516
rect 807 32506 1305 32510
rect 807 32454 841 32506
rect 893 32454 1219 32506
rect 1271 32454 1305 32506
rect 807 32450 1305 32454
rect 1563 32506 2061 32510
rect 1563 32454 1597 32506
rect 1649 32454 1975 32506
rect 2027 32454 2061 32506
rect 1563 32450 2061 32454
rect 2319 32506 3195 32510
rect 2319 32454 2353 32506
rect 2405 32454 3109 32506
rect 3161 32454 3195 32506
rect 2319 32450 3195 32454
rect 831 32444 903 32450
rect 1209 32444 1281 32450
rect 1587 32444 1659 32450
rect 1965 32444 2037 32450
rect 2343 32444 2415 32450
rect 3099 32444 3171 32450
rect 0 32326 5085 32350
rect 0 32274 463 32326
rect 515 32274 4999 32326
rect 5051 32274 5085 32326
rect 0 32250 5085 32274
rect 2721 32150 2793 32156
rect 3477 32150 3549 32156
rect 3855 32150 3927 32156
rect 4233 32150 4305 32156
rect 4611 32150 4683 32156
rect 0 32146 2817 32150
rect 0 32094 2731 32146
rect 2783 32094 2817 32146
rect 0 32090 2817 32094
rect 3453 32146 3951 32150
rect 3453 32094 3487 32146
rect 3539 32094 3865 32146
rect 3917 32094 3951 32146
rect 3453 32090 3951 32094
rect 4209 32146 4707 32150
rect 4209 32094 4243 32146
rect 4295 32094 4621 32146
rect 4673 32094 4707 32146
rect 4209 32090 4707 32094
rect 2721 32084 2793 32090
rect 3477 32084 3549 32090
rect 3855 32084 3927 32090
rect 4233 32084 4305 32090
rect 4611 32084 4683 32090
rect 0 25326 5085 25350
rect 0 25274 463 25326
rect 515 25274 4999 25326
rect 5051 25274 5085 25326
rect 0 25250 5085 25274
rect 2721 25150 2793 25156
rect 3099 25150 3171 25156
rect 3477 25150 3549 25156
rect 3855 25150 3927 25156
rect 4233 25150 4305 25156
rect 0 25146 2817 25150
rect 0 25094 2731 25146
rect 2783 25094 2817 25146
rect 0 25090 2817 25094
rect 3075 25146 3573 25150
rect 3075 25094 3109 25146
rect 3161 25094 3487 25146
rect 3539 25094 3573 25146
rect 3075 25090 3573 25094
rect 3831 25146 4329 25150
rect 3831 25094 3865 25146
rect 3917 25094 4243 25146
rect 4295 25094 4329 25146
rect 3831 25090 4329 25094
rect 2721 25084 2793 25090
rect 3099 25084 3171 25090
rect 3477 25084 3549 25090
rect 3855 25084 3927 25090
rect 4233 25084 4305 25090
rect 4611 24970 4683 24976
rect 0 24966 4707 24970
rect 0 24914 4621 24966
rect 4673 24914 4707 24966
rect 0 24910 4707 24914
rect 4611 24904 4683 24910
rect 831 24790 903 24796
rect 1209 24790 1281 24796
rect 1587 24790 1659 24796
rect 1965 24790 2037 24796
rect 2343 24790 2415 24796
rect 0 24786 927 24790
rect 0 24734 841 24786
rect 893 24734 927 24786
rect 0 24730 927 24734
rect 1185 24786 1683 24790
rect 1185 24734 1219 24786
rect 1271 24734 1597 24786
rect 1649 24734 1683 24786
rect 1185 24730 1683 24734
rect 1941 24786 2439 24790
rect 1941 24734 1975 24786
rect 2027 24734 2353 24786
rect 2405 24734 2439 24786
rect 1941 24730 2439 24734
rect 831 24724 903 24730
rect 1209 24724 1281 24730
rect 1587 24724 1659 24730
rect 1965 24724 2037 24730
rect 2343 24724 2415 24730
rect 0 24576 60 24590
rect 0 24566 96 24576
rect 0 24514 34 24566
rect 86 24514 96 24566
rect 0 24504 96 24514
rect 0 24490 60 24504
rect 831 24350 903 24356
rect 1209 24350 1281 24356
rect 1587 24350 1659 24356
rect 1965 24350 2037 24356
rect 2343 24350 2415 24356
rect 3099 24350 3171 24356
rect 807 24346 1305 24350
rect 807 24294 841 24346
rect 893 24294 1219 24346
rect 1271 24294 1305 24346
rect 807 24290 1305 24294
rect 1563 24346 2061 24350
rect 1563 24294 1597 24346
rect 1649 24294 1975 24346
rect 2027 24294 2061 24346
rect 1563 24290 2061 24294
rect 2319 24346 3195 24350
rect 2319 24294 2353 24346
rect 2405 24294 3109 24346
rect 3161 24294 3195 24346
rect 2319 24290 3195 24294
rect 831 24284 903 24290
rect 1209 24284 1281 24290
rect 1587 24284 1659 24290
rect 1965 24284 2037 24290
rect 2343 24284 2415 24290
rect 3099 24284 3171 24290
rect 2721 24170 2793 24176
rect 3477 24170 3549 24176
rect 3855 24170 3927 24176
rect 4233 24170 4305 24176
rect 4611 24170 4683 24176
rect 0 24166 2817 24170
rect 0 24114 2731 24166
rect 2783 24114 2817 24166
rect 0 24110 2817 24114
rect 3453 24166 3951 24170
rect 3453 24114 3487 24166
rect 3539 24114 3865 24166
rect 3917 24114 3951 24166
rect 3453 24110 3951 24114
rect 4209 24166 4707 24170
rect 4209 24114 4243 24166
rect 4295 24114 4621 24166
rect 4673 24114 4707 24166
rect 4209 24110 4707 24114
rect 2721 24104 2793 24110
rect 3477 24104 3549 24110
rect 3855 24104 3927 24110
rect 4233 24104 4305 24110
rect 4611 24104 4683 24110
rect 0 23986 5085 24010
rect 0 23934 463 23986
rect 515 23934 4999 23986
rect 5051 23934 5085 23986
rect 0 23910 5085 23934
rect 2721 17170 2793 17176
rect 3099 17170 3171 17176
rect 3477 17170 3549 17176
rect 3855 17170 3927 17176
rect 4233 17170 4305 17176
rect 0 17166 2817 17170
rect 0 17114 2731 17166
rect 2783 17114 2817 17166
rect 0 17110 2817 17114
rect 3075 17166 3573 17170
rect 3075 17114 3109 17166
rect 3161 17114 3487 17166
rect 3539 17114 3573 17166
rect 3075 17110 3573 17114
rect 3831 17166 4329 17170
rect 3831 17114 3865 17166
rect 3917 17114 4243 17166
rect 4295 17114 4329 17166
rect 3831 17110 4329 17114
rect 2721 17104 2793 17110
rect 3099 17104 3171 17110
rect 3477 17104 3549 17110
rect 3855 17104 3927 17110
rect 4233 17104 4305 17110
rect 0 16986 5085 17010
rect 0 16934 463 16986
rect 515 16934 4999 16986
rect 5051 16934 5085 16986
rect 0 16910 5085 16934
rect 4611 16810 4683 16816
rect 0 16806 4707 16810
rect 0 16754 4621 16806
rect 4673 16754 4707 16806
rect 0 16750 4707 16754
rect 4611 16744 4683 16750
rect 831 16630 903 16636
rect 1209 16630 1281 16636
rect 1587 16630 1659 16636
rect 1965 16630 2037 16636
rect 2343 16630 2415 16636
rect 0 16626 927 16630
rect 0 16574 841 16626
rect 893 16574 927 16626
rect 0 16570 927 16574
rect 1185 16626 1683 16630
rect 1185 16574 1219 16626
rect 1271 16574 1597 16626
rect 1649 16574 1683 16626
rect 1185 16570 1683 16574
rect 1941 16626 2439 16630
rect 1941 16574 1975 16626
rect 2027 16574 2353 16626
rect 2405 16574 2439 16626
rect 1941 16570 2439 16574
rect 831 16564 903 16570
rect 1209 16564 1281 16570
rect 1587 16564 1659 16570
rect 1965 16564 2037 16570
rect 2343 16564 2415 16570
rect 0 16416 60 16430
rect 0 16406 96 16416
rect 0 16354 34 16406
rect 86 16354 96 16406
rect 0 16344 96 16354
rect 0 16330 60 16344
rect 831 16190 903 16196
rect 1209 16190 1281 16196
rect 1587 16190 1659 16196
rect 1965 16190 2037 16196
rect 2343 16190 2415 16196
rect 3099 16190 3171 16196
rect 807 16186 1305 16190
rect 807 16134 841 16186
rect 893 16134 1219 16186
rect 1271 16134 1305 16186
rect 807 16130 1305 16134
rect 1563 16186 2061 16190
rect 1563 16134 1597 16186
rect 1649 16134 1975 16186
rect 2027 16134 2061 16186
rect 1563 16130 2061 16134
rect 2319 16186 3195 16190
rect 2319 16134 2353 16186
rect 2405 16134 3109 16186
rect 3161 16134 3195 16186
rect 2319 16130 3195 16134
rect 831 16124 903 16130
rect 1209 16124 1281 16130
rect 1587 16124 1659 16130
rect 1965 16124 2037 16130
rect 2343 16124 2415 16130
rect 3099 16124 3171 16130
rect 2721 16010 2793 16016
rect 3477 16010 3549 16016
rect 3855 16010 3927 16016
rect 4233 16010 4305 16016
rect 4611 16010 4683 16016
rect 0 16006 2817 16010
rect 0 15954 2731 16006
rect 2783 15954 2817 16006
rect 0 15950 2817 15954
rect 3453 16006 3951 16010
rect 3453 15954 3487 16006
rect 3539 15954 3865 16006
rect 3917 15954 3951 16006
rect 3453 15950 3951 15954
rect 4209 16006 4707 16010
rect 4209 15954 4243 16006
rect 4295 15954 4621 16006
rect 4673 15954 4707 16006
rect 4209 15950 4707 15954
rect 2721 15944 2793 15950
rect 3477 15944 3549 15950
rect 3855 15944 3927 15950
rect 4233 15944 4305 15950
rect 4611 15944 4683 15950
rect 0 15826 5085 15850
rect 0 15774 463 15826
rect 515 15774 4999 15826
rect 5051 15774 5085 15826
rect 0 15750 5085 15774
rect 4611 9010 4683 9016
rect 0 9006 4707 9010
rect 0 8954 4621 9006
rect 4673 8954 4707 9006
rect 0 8950 4707 8954
rect 4611 8944 4683 8950
rect 0 8826 5085 8850
rect 0 8774 463 8826
rect 515 8774 4999 8826
rect 5051 8774 5085 8826
rect 0 8750 5085 8774
rect 831 8650 903 8656
rect 1209 8650 1281 8656
rect 1587 8650 1659 8656
rect 1965 8650 2037 8656
rect 2343 8650 2415 8656
rect 3099 8650 3171 8656
rect 3477 8650 3549 8656
rect 3855 8650 3927 8656
rect 4233 8650 4305 8656
rect 0 8646 927 8650
rect 0 8594 841 8646
rect 893 8594 927 8646
rect 0 8590 927 8594
rect 1185 8646 1683 8650
rect 1185 8594 1219 8646
rect 1271 8594 1597 8646
rect 1649 8594 1683 8646
rect 1185 8590 1683 8594
rect 1941 8646 2439 8650
rect 1941 8594 1975 8646
rect 2027 8594 2353 8646
rect 2405 8594 2439 8646
rect 1941 8590 2439 8594
rect 3075 8646 3573 8650
rect 3075 8594 3109 8646
rect 3161 8594 3487 8646
rect 3539 8594 3573 8646
rect 3075 8590 3573 8594
rect 3831 8646 4329 8650
rect 3831 8594 3865 8646
rect 3917 8594 4243 8646
rect 4295 8594 4329 8646
rect 3831 8590 4329 8594
rect 831 8584 903 8590
rect 1209 8584 1281 8590
rect 1587 8584 1659 8590
rect 1965 8584 2037 8590
rect 2343 8584 2415 8590
rect 3099 8584 3171 8590
rect 3477 8584 3549 8590
rect 3855 8584 3927 8590
rect 4233 8584 4305 8590
rect 2721 8470 2793 8476
rect 0 8466 2817 8470
rect 0 8414 2731 8466
rect 2783 8414 2817 8466
rect 0 8410 2817 8414
rect 2721 8404 2793 8410
rect 0 8256 60 8270
rect 0 8246 96 8256
rect 0 8194 34 8246
rect 86 8194 96 8246
rect 0 8184 96 8194
rect 0 8170 60 8184
rect 831 8030 903 8036
rect 1209 8030 1281 8036
rect 1587 8030 1659 8036
rect 1965 8030 2037 8036
rect 2343 8030 2415 8036
rect 3099 8030 3171 8036
rect 807 8026 1305 8030
rect 807 7974 841 8026
rect 893 7974 1219 8026
rect 1271 7974 1305 8026
rect 807 7970 1305 7974
rect 1563 8026 2061 8030
rect 1563 7974 1597 8026
rect 1649 7974 1975 8026
rect 2027 7974 2061 8026
rect 1563 7970 2061 7974
rect 2319 8026 3195 8030
rect 2319 7974 2353 8026
rect 2405 7974 3109 8026
rect 3161 7974 3195 8026
rect 2319 7970 3195 7974
rect 831 7964 903 7970
rect 1209 7964 1281 7970
rect 1587 7964 1659 7970
rect 1965 7964 2037 7970
rect 2343 7964 2415 7970
rect 3099 7964 3171 7970
rect 2721 7850 2793 7856
rect 3477 7850 3549 7856
rect 3855 7850 3927 7856
rect 4233 7850 4305 7856
rect 4611 7850 4683 7856
rect 0 7846 2817 7850
rect 0 7794 2731 7846
rect 2783 7794 2817 7846
rect 0 7790 2817 7794
rect 3453 7846 3951 7850
rect 3453 7794 3487 7846
rect 3539 7794 3865 7846
rect 3917 7794 3951 7846
rect 3453 7790 3951 7794
rect 4209 7846 4707 7850
rect 4209 7794 4243 7846
rect 4295 7794 4621 7846
rect 4673 7794 4707 7846
rect 4209 7790 4707 7794
rect 2721 7784 2793 7790
rect 3477 7784 3549 7790
rect 3855 7784 3927 7790
rect 4233 7784 4305 7790
rect 4611 7784 4683 7790
rect 0 7666 5085 7690
rect 0 7614 463 7666
rect 515 7614 4999 7666
rect 5051 7614 5085 7666
rect 0 7590 5085 7614
rect 831 850 903 856
rect 1209 850 1281 856
rect 1587 850 1659 856
rect 1965 850 2037 856
rect 2343 850 2415 856
rect 3099 850 3171 856
rect 3477 850 3549 856
rect 3855 850 3927 856
rect 4233 850 4305 856
rect 0 846 927 850
rect 0 794 841 846
rect 893 794 927 846
rect 0 790 927 794
rect 1185 846 1683 850
rect 1185 794 1219 846
rect 1271 794 1597 846
rect 1649 794 1683 846
rect 1185 790 1683 794
rect 1941 846 2439 850
rect 1941 794 1975 846
rect 2027 794 2353 846
rect 2405 794 2439 846
rect 1941 790 2439 794
rect 3075 846 3573 850
rect 3075 794 3109 846
rect 3161 794 3487 846
rect 3539 794 3573 846
rect 3075 790 3573 794
rect 3831 846 4329 850
rect 3831 794 3865 846
rect 3917 794 4243 846
rect 4295 794 4329 846
rect 3831 790 4329 794
rect 831 784 903 790
rect 1209 784 1281 790
rect 1587 784 1659 790
rect 1965 784 2037 790
rect 2343 784 2415 790
rect 3099 784 3171 790
rect 3477 784 3549 790
rect 3855 784 3927 790
rect 4233 784 4305 790
rect 0 666 5085 690
rect 0 614 463 666
rect 515 614 4999 666
rect 5051 614 5085 666
rect 0 590 5085 614
rect 4611 490 4683 496
rect 0 486 4707 490
rect 0 434 4621 486
rect 4673 434 4707 486
rect 0 430 4707 434
rect 4611 424 4683 430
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
transform 1 0 2757 0 1 4230
box -69 -3216 69 3216
use bg_rhp0p69_l28  R1_1
timestamp 1700000000
transform 1 0 2757 0 1 12390
box -69 -3216 69 3216
use bg_rhp0p69_l28  R1_2
timestamp 1700000000
transform 1 0 2757 0 1 20550
box -69 -3216 69 3216
use bg_rhp0p69_l28  R1_3
timestamp 1700000000
transform 1 0 2757 0 1 28710
box -69 -3216 69 3216
use bg_rhp0p69_l28  R2_0
timestamp 1700000000
transform 1 0 4647 0 1 4230
box -69 -3216 69 3216
use bg_rhp0p69_l28  R2_1
timestamp 1700000000
transform 1 0 4269 0 1 4230
box -69 -3216 69 3216
use bg_rhp0p69_l28  R2_2
timestamp 1700000000
transform 1 0 3891 0 1 4230
box -69 -3216 69 3216
use bg_rhp0p69_l28  R2_3
timestamp 1700000000
transform 1 0 3513 0 1 4230
box -69 -3216 69 3216
use bg_rhp0p69_l28  R2_4
timestamp 1700000000
transform 1 0 3135 0 1 4230
box -69 -3216 69 3216
use bg_rhp0p69_l28  R2_5
timestamp 1700000000
transform 1 0 2379 0 1 4230
box -69 -3216 69 3216
use bg_rhp0p69_l28  R2_6
timestamp 1700000000
transform 1 0 2001 0 1 4230
box -69 -3216 69 3216
use bg_rhp0p69_l28  R2_7
timestamp 1700000000
transform 1 0 1623 0 1 4230
box -69 -3216 69 3216
use bg_rhp0p69_l28  R2_8
timestamp 1700000000
transform 1 0 1245 0 1 4230
box -69 -3216 69 3216
use bg_rhp0p69_l28  R2_9
timestamp 1700000000
transform 1 0 867 0 1 4230
box -69 -3216 69 3216
use bg_rhp0p69_l28  R2_10
timestamp 1700000000
transform 1 0 4647 0 1 12390
box -69 -3216 69 3216
use bg_rhp0p69_l28  R2_11
timestamp 1700000000
transform 1 0 4269 0 1 12390
box -69 -3216 69 3216
use bg_rhp0p69_l28  R2_12
timestamp 1700000000
transform 1 0 3891 0 1 12390
box -69 -3216 69 3216
use bg_rhp0p69_l28  R2_13
timestamp 1700000000
transform 1 0 3513 0 1 12390
box -69 -3216 69 3216
use bg_rhp0p69_l28  R2_14
timestamp 1700000000
transform 1 0 3135 0 1 12390
box -69 -3216 69 3216
use bg_rhp0p69_l28  R2_15
timestamp 1700000000
transform 1 0 2379 0 1 12390
box -69 -3216 69 3216
use bg_rhp0p69_l28  R2_16
timestamp 1700000000
transform 1 0 2001 0 1 12390
box -69 -3216 69 3216
use bg_rhp0p69_l28  R2_17
timestamp 1700000000
transform 1 0 1623 0 1 12390
box -69 -3216 69 3216
use bg_rhp0p69_l28  R2_18
timestamp 1700000000
transform 1 0 1245 0 1 12390
box -69 -3216 69 3216
use bg_rhp0p69_l28  R2_19
timestamp 1700000000
transform 1 0 867 0 1 12390
box -69 -3216 69 3216
use bg_rhp0p69_l28  R2_20
timestamp 1700000000
transform 1 0 4647 0 1 20550
box -69 -3216 69 3216
use bg_rhp0p69_l28  R2_21
timestamp 1700000000
transform 1 0 4269 0 1 20550
box -69 -3216 69 3216
use bg_rhp0p69_l28  R2_22
timestamp 1700000000
transform 1 0 3891 0 1 20550
box -69 -3216 69 3216
use bg_rhp0p69_l28  R2_23
timestamp 1700000000
transform 1 0 3513 0 1 20550
box -69 -3216 69 3216
use bg_rhp0p69_l28  R2_24
timestamp 1700000000
transform 1 0 3135 0 1 20550
box -69 -3216 69 3216
use bg_rhp0p69_l28  R2_25
timestamp 1700000000
transform 1 0 2379 0 1 20550
box -69 -3216 69 3216
use bg_rhp0p69_l28  R2_26
timestamp 1700000000
transform 1 0 2001 0 1 20550
box -69 -3216 69 3216
use bg_rhp0p69_l28  R2_27
timestamp 1700000000
transform 1 0 1623 0 1 20550
box -69 -3216 69 3216
use bg_rhp0p69_l28  R2_28
timestamp 1700000000
transform 1 0 1245 0 1 20550
box -69 -3216 69 3216
use bg_rhp0p69_l28  R2_29
timestamp 1700000000
transform 1 0 867 0 1 20550
box -69 -3216 69 3216
use bg_rhp0p69_l28  R2_30
timestamp 1700000000
transform 1 0 4647 0 1 28710
box -69 -3216 69 3216
use bg_rhp0p69_l28  R2_31
timestamp 1700000000
transform 1 0 4269 0 1 28710
box -69 -3216 69 3216
use bg_rhp0p69_l28  R2_32
timestamp 1700000000
transform 1 0 3891 0 1 28710
box -69 -3216 69 3216
use bg_rhp0p69_l28  R2_33
timestamp 1700000000
transform 1 0 3513 0 1 28710
box -69 -3216 69 3216
use bg_rhp0p69_l28  R2_34
timestamp 1700000000
transform 1 0 3135 0 1 28710
box -69 -3216 69 3216
use bg_rhp0p69_l28  R2_35
timestamp 1700000000
transform 1 0 2379 0 1 28710
box -69 -3216 69 3216
use bg_rhp0p69_l28  R2_36
timestamp 1700000000
transform 1 0 2001 0 1 28710
box -69 -3216 69 3216
use bg_rhp0p69_l28  R2_37
timestamp 1700000000
transform 1 0 1623 0 1 28710
box -69 -3216 69 3216
use bg_rhp0p69_l28  R2_38
timestamp 1700000000
transform 1 0 1245 0 1 28710
box -69 -3216 69 3216
use bg_rhp0p69_l28  R2_39
timestamp 1700000000
transform 1 0 867 0 1 28710
box -69 -3216 69 3216
use bg_rhp0p69_l28  RD_0_L
timestamp 1700000000
transform 1 0 489 0 1 28710
box -69 -3216 69 3216
use bg_rhp0p69_l28  RD_0_R
timestamp 1700000000
transform 1 0 5025 0 1 28710
box -69 -3216 69 3216
use bg_rhp0p69_l28  RD_1_L
timestamp 1700000000
transform 1 0 489 0 1 20550
box -69 -3216 69 3216
use bg_rhp0p69_l28  RD_1_R
timestamp 1700000000
transform 1 0 5025 0 1 20550
box -69 -3216 69 3216
use bg_rhp0p69_l28  RD_2_L
timestamp 1700000000
transform 1 0 489 0 1 12390
box -69 -3216 69 3216
use bg_rhp0p69_l28  RD_2_R
timestamp 1700000000
transform 1 0 5025 0 1 12390
box -69 -3216 69 3216
use bg_rhp0p69_l28  RD_3_L
timestamp 1700000000
transform 1 0 489 0 1 4230
box -69 -3216 69 3216
use bg_rhp0p69_l28  RD_3_R
timestamp 1700000000
transform 1 0 5025 0 1 4230
box -69 -3216 69 3216
<< properties >>
string blocktype res
string devices RD_3_L R2_9 R2_8 R2_7 R2_6 R2_5 R1_0 R2_4 R2_3 R2_2 R2_1 R2_0 RD_3_R RD_2_L R2_19 R2_18 R2_17 R2_16 R2_15 R1_1 R2_14 R2_13 R2_12 R2_11 R2_10 RD_2_R RD_1_L R2_29 R2_28 R2_27 R2_26 R2_25 R1_2 R2_24 R2_23 R2_22 R2_21 R2_20 RD_1_R RD_0_L R2_39 R2_38 R2_37 R2_36 R2_35 R1_3 R2_34 R2_33 R2_32 R2_31 R2_30 RD_0_R
string resrows {RD_3_L R2_9 R2_8 R2_7 R2_6 R2_5 R1_0 R2_4 R2_3 R2_2 R2_1 R2_0 RD_3_R} {RD_2_L R2_19 R2_18 R2_17 R2_16 R2_15 R1_1 R2_14 R2_13 R2_12 R2_11 R2_10 RD_2_R} {RD_1_L R2_29 R2_28 R2_27 R2_26 R2_25 R1_2 R2_24 R2_23 R2_22 R2_21 R2_20 RD_1_R} {RD_0_L R2_39 R2_38 R2_37 R2_36 R2_35 R1_3 R2_34 R2_33 R2_32 R2_31 R2_30 RD_0_R}
string ring 0 0 5514 32760 120 p lv
string ringnet VSS
<< end >>
