magic
tech sky130A
magscale 1 2
timestamp 1700000000
<< checkpaint >>
rect -840 -432 48564 5050
<< psubdiff >>
rect 0 4755 47724 4798
rect 0 4721 40 4755
rect 47684 4721 47724 4755
rect 0 4678 47724 4721
rect 0 4578 120 4678
rect 0 220 43 4578
rect 77 220 120 4578
rect 0 120 120 220
rect 47604 4578 47724 4678
rect 47604 220 47647 4578
rect 47681 220 47724 4578
rect 47604 120 47724 220
rect 0 77 47724 120
rect 0 43 40 77
rect 47684 43 47724 77
rect 0 0 47724 43
<< psubdiffcont >>
rect 40 4721 47684 4755
rect 43 220 77 4578
rect 47647 220 47681 4578
rect 40 43 47684 77
<< locali >>
rect 0 4755 47724 4798
rect 0 4721 40 4755
rect 47684 4721 47724 4755
rect 0 4678 47724 4721
rect 0 4578 120 4678
rect 0 220 43 4578
rect 77 220 120 4578
rect 0 120 120 220
rect 47604 4578 47724 4678
rect 47604 220 47647 4578
rect 47681 220 47724 4578
rect 47604 120 47724 220
rect 0 77 47724 120
rect 0 43 40 77
rect 47684 43 47724 77
rect 0 0 47724 43
<< viali >>
rect 47647 4721 47681 4755
rect 47647 43 47681 77
<< metal1 >>
rect 47628 4764 47700 4774
rect 47628 4712 47638 4764
rect 47690 4712 47700 4764
rect 47628 4702 47700 4712
rect 9273 4544 9345 4554
rect 9273 4492 9283 4544
rect 9335 4492 9345 4544
rect 9273 4482 9345 4492
rect 10659 4544 10731 4554
rect 10659 4492 10669 4544
rect 10721 4492 10731 4544
rect 10659 4482 10731 4492
rect 12045 4544 12117 4554
rect 12045 4492 12055 4544
rect 12107 4492 12117 4544
rect 12045 4482 12117 4492
rect 14817 4544 14889 4554
rect 14817 4492 14827 4544
rect 14879 4492 14889 4544
rect 14817 4482 14889 4492
rect 17589 4544 17661 4554
rect 17589 4492 17599 4544
rect 17651 4492 17661 4544
rect 17589 4482 17661 4492
rect 21747 4544 21819 4554
rect 21747 4492 21757 4544
rect 21809 4492 21819 4544
rect 21747 4482 21819 4492
rect 25905 4544 25977 4554
rect 25905 4492 25915 4544
rect 25967 4492 25977 4544
rect 25905 4482 25977 4492
rect 30063 4544 30135 4554
rect 30063 4492 30073 4544
rect 30125 4492 30135 4544
rect 30063 4482 30135 4492
rect 36993 4544 37065 4554
rect 36993 4492 37003 4544
rect 37055 4492 37065 4544
rect 36993 4482 37065 4492
rect 38379 4544 38451 4554
rect 38379 4492 38389 4544
rect 38441 4492 38451 4544
rect 38379 4482 38451 4492
rect 5115 4364 5187 4374
rect 5115 4312 5125 4364
rect 5177 4312 5187 4364
rect 5115 4302 5187 4312
rect 6501 4364 6573 4374
rect 6501 4312 6511 4364
rect 6563 4312 6573 4364
rect 6501 4302 6573 4312
rect 7887 4364 7959 4374
rect 7887 4312 7897 4364
rect 7949 4312 7959 4364
rect 7887 4302 7959 4312
rect 3729 4184 3801 4194
rect 3729 4132 3739 4184
rect 3791 4132 3801 4184
rect 3729 4122 3801 4132
rect 957 4004 1029 4014
rect 957 3952 967 4004
rect 1019 3952 1029 4004
rect 957 3942 1029 3952
rect 2343 4004 2415 4014
rect 2343 3952 2353 4004
rect 2405 3952 2415 4004
rect 2343 3942 2415 3952
rect 963 3718 1023 3942
rect 2349 3718 2409 3942
rect 3735 3718 3795 4122
rect 5121 3718 5181 4302
rect 6507 3718 6567 4302
rect 7893 3718 7953 4302
rect 9279 3718 9339 4482
rect 10665 3718 10725 4482
rect 12051 3718 12111 4482
rect 13431 4364 13503 4374
rect 13431 4312 13441 4364
rect 13493 4312 13503 4364
rect 13431 4302 13503 4312
rect 13437 3718 13497 4302
rect 14823 3718 14883 4482
rect 16203 4364 16275 4374
rect 16203 4312 16213 4364
rect 16265 4312 16275 4364
rect 16203 4302 16275 4312
rect 16209 3718 16269 4302
rect 17595 3718 17655 4482
rect 18975 4364 19047 4374
rect 18975 4312 18985 4364
rect 19037 4312 19047 4364
rect 18975 4302 19047 4312
rect 20361 4364 20433 4374
rect 20361 4312 20371 4364
rect 20423 4312 20433 4364
rect 20361 4302 20433 4312
rect 18981 3718 19041 4302
rect 20367 3718 20427 4302
rect 21753 3718 21813 4482
rect 23133 4364 23205 4374
rect 23133 4312 23143 4364
rect 23195 4312 23205 4364
rect 23133 4302 23205 4312
rect 24519 4364 24591 4374
rect 24519 4312 24529 4364
rect 24581 4312 24591 4364
rect 24519 4302 24591 4312
rect 23139 3718 23199 4302
rect 24525 3718 24585 4302
rect 25911 3718 25971 4482
rect 27291 4364 27363 4374
rect 27291 4312 27301 4364
rect 27353 4312 27363 4364
rect 27291 4302 27363 4312
rect 28677 4364 28749 4374
rect 28677 4312 28687 4364
rect 28739 4312 28749 4364
rect 28677 4302 28749 4312
rect 27297 3718 27357 4302
rect 28683 3718 28743 4302
rect 30069 3718 30129 4482
rect 31449 4364 31521 4374
rect 31449 4312 31459 4364
rect 31511 4312 31521 4364
rect 31449 4302 31521 4312
rect 32835 4364 32907 4374
rect 32835 4312 32845 4364
rect 32897 4312 32907 4364
rect 32835 4302 32907 4312
rect 34221 4364 34293 4374
rect 34221 4312 34231 4364
rect 34283 4312 34293 4364
rect 34221 4302 34293 4312
rect 35607 4364 35679 4374
rect 35607 4312 35617 4364
rect 35669 4312 35679 4364
rect 35607 4302 35679 4312
rect 31455 3718 31515 4302
rect 32841 3718 32901 4302
rect 34227 3718 34287 4302
rect 35613 3718 35673 4302
rect 36999 3718 37059 4482
rect 38385 3718 38445 4482
rect 39765 4364 39837 4374
rect 39765 4312 39775 4364
rect 39827 4312 39837 4364
rect 39765 4302 39837 4312
rect 41151 4364 41223 4374
rect 41151 4312 41161 4364
rect 41213 4312 41223 4364
rect 41151 4302 41223 4312
rect 42537 4364 42609 4374
rect 42537 4312 42547 4364
rect 42599 4312 42609 4364
rect 42537 4302 42609 4312
rect 43923 4364 43995 4374
rect 43923 4312 43933 4364
rect 43985 4312 43995 4364
rect 43923 4302 43995 4312
rect 45309 4364 45381 4374
rect 45309 4312 45319 4364
rect 45371 4312 45381 4364
rect 45309 4302 45381 4312
rect 39771 3718 39831 4302
rect 41157 3718 41217 4302
rect 42543 3718 42603 4302
rect 43929 3718 43989 4302
rect 45315 3718 45375 4302
rect 46695 4004 46767 4014
rect 46695 3952 46705 4004
rect 46757 3952 46767 4004
rect 46695 3942 46767 3952
rect 46701 3718 46761 3942
rect 963 676 1023 900
rect 957 666 1029 676
rect 957 614 967 666
rect 1019 614 1029 666
rect 957 604 1029 614
rect 2349 496 2409 900
rect 2343 486 2415 496
rect 2343 434 2353 486
rect 2405 434 2415 486
rect 2343 424 2415 434
rect 3735 316 3795 900
rect 5121 496 5181 900
rect 6507 496 6567 900
rect 5115 486 5187 496
rect 5115 434 5125 486
rect 5177 434 5187 486
rect 5115 424 5187 434
rect 6501 486 6573 496
rect 6501 434 6511 486
rect 6563 434 6573 486
rect 6501 424 6573 434
rect 7893 316 7953 900
rect 9279 496 9339 900
rect 10665 496 10725 900
rect 12051 496 12111 900
rect 13437 496 13497 900
rect 9273 486 9345 496
rect 9273 434 9283 486
rect 9335 434 9345 486
rect 9273 424 9345 434
rect 10659 486 10731 496
rect 10659 434 10669 486
rect 10721 434 10731 486
rect 10659 424 10731 434
rect 12045 486 12117 496
rect 12045 434 12055 486
rect 12107 434 12117 486
rect 12045 424 12117 434
rect 13431 486 13503 496
rect 13431 434 13441 486
rect 13493 434 13503 486
rect 13431 424 13503 434
rect 14823 316 14883 900
rect 16209 316 16269 900
rect 17595 496 17655 900
rect 18981 496 19041 900
rect 20367 496 20427 900
rect 21753 496 21813 900
rect 17589 486 17661 496
rect 17589 434 17599 486
rect 17651 434 17661 486
rect 17589 424 17661 434
rect 18975 486 19047 496
rect 18975 434 18985 486
rect 19037 434 19047 486
rect 18975 424 19047 434
rect 20361 486 20433 496
rect 20361 434 20371 486
rect 20423 434 20433 486
rect 20361 424 20433 434
rect 21747 486 21819 496
rect 21747 434 21757 486
rect 21809 434 21819 486
rect 21747 424 21819 434
rect 23139 316 23199 900
rect 24525 316 24585 900
rect 25911 496 25971 900
rect 27297 496 27357 900
rect 28683 496 28743 900
rect 30069 496 30129 900
rect 25905 486 25977 496
rect 25905 434 25915 486
rect 25967 434 25977 486
rect 25905 424 25977 434
rect 27291 486 27363 496
rect 27291 434 27301 486
rect 27353 434 27363 486
rect 27291 424 27363 434
rect 28677 486 28749 496
rect 28677 434 28687 486
rect 28739 434 28749 486
rect 28677 424 28749 434
rect 30063 486 30135 496
rect 30063 434 30073 486
rect 30125 434 30135 486
rect 30063 424 30135 434
rect 31455 316 31515 900
rect 32841 316 32901 900
rect 34227 316 34287 900
rect 35613 496 35673 900
rect 35607 486 35679 496
rect 35607 434 35617 486
rect 35669 434 35679 486
rect 35607 424 35679 434
rect 36999 316 37059 900
rect 38385 496 38445 900
rect 38379 486 38451 496
rect 38379 434 38389 486
rect 38441 434 38451 486
rect 38379 424 38451 434
rect 39771 316 39831 900
rect 41157 496 41217 900
rect 42543 496 42603 900
rect 41151 486 41223 496
rect 41151 434 41161 486
rect 41213 434 41223 486
rect 41151 424 41223 434
rect 42537 486 42609 496
rect 42537 434 42547 486
rect 42599 434 42609 486
rect 42537 424 42609 434
rect 43929 316 43989 900
rect 45315 496 45375 900
rect 46701 676 46761 900
rect 46695 666 46767 676
rect 46695 614 46705 666
rect 46757 614 46767 666
rect 46695 604 46767 614
rect 45309 486 45381 496
rect 45309 434 45319 486
rect 45371 434 45381 486
rect 45309 424 45381 434
rect 3729 306 3801 316
rect 3729 254 3739 306
rect 3791 254 3801 306
rect 3729 244 3801 254
rect 7887 306 7959 316
rect 7887 254 7897 306
rect 7949 254 7959 306
rect 7887 244 7959 254
rect 14817 306 14889 316
rect 14817 254 14827 306
rect 14879 254 14889 306
rect 14817 244 14889 254
rect 16203 306 16275 316
rect 16203 254 16213 306
rect 16265 254 16275 306
rect 16203 244 16275 254
rect 23133 306 23205 316
rect 23133 254 23143 306
rect 23195 254 23205 306
rect 23133 244 23205 254
rect 24519 306 24591 316
rect 24519 254 24529 306
rect 24581 254 24591 306
rect 24519 244 24591 254
rect 31449 306 31521 316
rect 31449 254 31459 306
rect 31511 254 31521 306
rect 31449 244 31521 254
rect 32835 306 32907 316
rect 32835 254 32845 306
rect 32897 254 32907 306
rect 32835 244 32907 254
rect 34221 306 34293 316
rect 34221 254 34231 306
rect 34283 254 34293 306
rect 34221 244 34293 254
rect 36993 306 37065 316
rect 36993 254 37003 306
rect 37055 254 37065 306
rect 36993 244 37065 254
rect 39765 306 39837 316
rect 39765 254 39775 306
rect 39827 254 39837 306
rect 39765 244 39837 254
rect 43923 306 43995 316
rect 43923 254 43933 306
rect 43985 254 43995 306
rect 43923 244 43995 254
rect 47628 86 47700 96
rect 47628 34 47638 86
rect 47690 34 47700 86
rect 47628 24 47700 34
<< via1 >>
rect 47638 4755 47690 4764
rect 47638 4721 47647 4755
rect 47647 4721 47681 4755
rect 47681 4721 47690 4755
rect 47638 4712 47690 4721
rect 9283 4492 9335 4544
rect 10669 4492 10721 4544
rect 12055 4492 12107 4544
rect 14827 4492 14879 4544
rect 17599 4492 17651 4544
rect 21757 4492 21809 4544
rect 25915 4492 25967 4544
rect 30073 4492 30125 4544
rect 37003 4492 37055 4544
rect 38389 4492 38441 4544
rect 5125 4312 5177 4364
rect 6511 4312 6563 4364
rect 7897 4312 7949 4364
rect 3739 4132 3791 4184
rect 967 3952 1019 4004
rect 2353 3952 2405 4004
rect 13441 4312 13493 4364
rect 16213 4312 16265 4364
rect 18985 4312 19037 4364
rect 20371 4312 20423 4364
rect 23143 4312 23195 4364
rect 24529 4312 24581 4364
rect 27301 4312 27353 4364
rect 28687 4312 28739 4364
rect 31459 4312 31511 4364
rect 32845 4312 32897 4364
rect 34231 4312 34283 4364
rect 35617 4312 35669 4364
rect 39775 4312 39827 4364
rect 41161 4312 41213 4364
rect 42547 4312 42599 4364
rect 43933 4312 43985 4364
rect 45319 4312 45371 4364
rect 46705 3952 46757 4004
rect 967 614 1019 666
rect 2353 434 2405 486
rect 5125 434 5177 486
rect 6511 434 6563 486
rect 9283 434 9335 486
rect 10669 434 10721 486
rect 12055 434 12107 486
rect 13441 434 13493 486
rect 17599 434 17651 486
rect 18985 434 19037 486
rect 20371 434 20423 486
rect 21757 434 21809 486
rect 25915 434 25967 486
rect 27301 434 27353 486
rect 28687 434 28739 486
rect 30073 434 30125 486
rect 35617 434 35669 486
rect 38389 434 38441 486
rect 41161 434 41213 486
rect 42547 434 42599 486
rect 46705 614 46757 666
rect 45319 434 45371 486
rect 3739 254 3791 306
rect 7897 254 7949 306
rect 14827 254 14879 306
rect 16213 254 16265 306
rect 23143 254 23195 306
rect 24529 254 24581 306
rect 31459 254 31511 306
rect 32845 254 32897 306
rect 34231 254 34283 306
rect 37003 254 37055 306
rect 39775 254 39827 306
rect 43933 254 43985 306
rect 47638 77 47690 86
rect 47638 43 47647 77
rect 47647 43 47681 77
rect 47681 43 47690 77
rect 47638 34 47690 43
<< metal2 >>
rect 47664 4774 47724 4788
rect 47628 4764 47724 4774
rect 47628 4712 47638 4764
rect 47690 4712 47724 4764
rect 47628 4702 47724 4712
rect 47664 4688 47724 4702
rect 9273 4548 9345 4554
rect 10659 4548 10731 4554
rect 12045 4548 12117 4554
rect 14817 4548 14889 4554
rect 17589 4548 17661 4554
rect 21747 4548 21819 4554
rect 25905 4548 25977 4554
rect 30063 4548 30135 4554
rect 36993 4548 37065 4554
rect 38379 4548 38451 4554
rect 9249 4544 10755 4548
rect 9249 4492 9283 4544
rect 9335 4492 10669 4544
rect 10721 4492 10755 4544
rect 9249 4488 10755 4492
rect 12021 4544 14913 4548
rect 12021 4492 12055 4544
rect 12107 4492 14827 4544
rect 14879 4492 14913 4544
rect 12021 4488 14913 4492
rect 17565 4544 21843 4548
rect 17565 4492 17599 4544
rect 17651 4492 21757 4544
rect 21809 4492 21843 4544
rect 17565 4488 21843 4492
rect 25881 4544 30159 4548
rect 25881 4492 25915 4544
rect 25967 4492 30073 4544
rect 30125 4492 30159 4544
rect 25881 4488 30159 4492
rect 36969 4544 38475 4548
rect 36969 4492 37003 4544
rect 37055 4492 38389 4544
rect 38441 4492 38475 4544
rect 36969 4488 38475 4492
rect 9273 4482 9345 4488
rect 10659 4482 10731 4488
rect 12045 4482 12117 4488
rect 14817 4482 14889 4488
rect 17589 4482 17661 4488
rect 21747 4482 21819 4488
rect 25905 4482 25977 4488
rect 30063 4482 30135 4488
rect 36993 4482 37065 4488
rect 38379 4482 38451 4488
rect 5115 4368 5187 4374
rect 6501 4368 6573 4374
rect 7887 4368 7959 4374
rect 13431 4368 13503 4374
rect 16203 4368 16275 4374
rect 18975 4368 19047 4374
rect 20361 4368 20433 4374
rect 23133 4368 23205 4374
rect 24519 4368 24591 4374
rect 27291 4368 27363 4374
rect 28677 4368 28749 4374
rect 31449 4368 31521 4374
rect 32835 4368 32907 4374
rect 34221 4368 34293 4374
rect 35607 4368 35679 4374
rect 39765 4368 39837 4374
rect 41151 4368 41223 4374
rect 42537 4368 42609 4374
rect 43923 4368 43995 4374
rect 45309 4368 45381 4374
rect 5091 4364 6597 4368
rect 5091 4312 5125 4364
rect 5177 4312 6511 4364
rect 6563 4312 6597 4364
rect 5091 4308 6597 4312
rect 7863 4364 13527 4368
rect 7863 4312 7897 4364
rect 7949 4312 13441 4364
rect 13493 4312 13527 4364
rect 7863 4308 13527 4312
rect 16179 4364 19071 4368
rect 16179 4312 16213 4364
rect 16265 4312 18985 4364
rect 19037 4312 19071 4364
rect 16179 4308 19071 4312
rect 20337 4364 23229 4368
rect 20337 4312 20371 4364
rect 20423 4312 23143 4364
rect 23195 4312 23229 4364
rect 20337 4308 23229 4312
rect 24495 4364 27387 4368
rect 24495 4312 24529 4364
rect 24581 4312 27301 4364
rect 27353 4312 27387 4364
rect 24495 4308 27387 4312
rect 28653 4364 31545 4368
rect 28653 4312 28687 4364
rect 28739 4312 31459 4364
rect 31511 4312 31545 4364
rect 28653 4308 31545 4312
rect 32811 4364 34317 4368
rect 32811 4312 32845 4364
rect 32897 4312 34231 4364
rect 34283 4312 34317 4364
rect 32811 4308 34317 4312
rect 35583 4364 39861 4368
rect 35583 4312 35617 4364
rect 35669 4312 39775 4364
rect 39827 4312 39861 4364
rect 35583 4308 39861 4312
rect 41127 4364 42633 4368
rect 41127 4312 41161 4364
rect 41213 4312 42547 4364
rect 42599 4312 42633 4364
rect 41127 4308 42633 4312
rect 43899 4364 47724 4368
rect 43899 4312 43933 4364
rect 43985 4312 45319 4364
rect 45371 4312 47724 4364
rect 43899 4308 47724 4312
rect 5115 4302 5187 4308
rect 6501 4302 6573 4308
rect 7887 4302 7959 4308
rect 13431 4302 13503 4308
rect 16203 4302 16275 4308
rect 18975 4302 19047 4308
rect 20361 4302 20433 4308
rect 23133 4302 23205 4308
rect 24519 4302 24591 4308
rect 27291 4302 27363 4308
rect 28677 4302 28749 4308
rect 31449 4302 31521 4308
rect 32835 4302 32907 4308
rect 34221 4302 34293 4308
rect 35607 4302 35679 4308
rect 39765 4302 39837 4308
rect 41151 4302 41223 4308
rect 42537 4302 42609 4308
rect 43923 4302 43995 4308
rect 45309 4302 45381 4308
rect 3729 4188 3801 4194
rect 3705 4184 47724 4188
rect 3705 4132 3739 4184
rect 3791 4132 47724 4184
rect 3705 4128 47724 4132
rect 3729 4122 3801 4128
rect 933 4004 47724 4028
rect 933 3952 967 4004
rect 1019 3952 2353 4004
rect 2405 3952 46705 4004
rect 46757 3952 47724 4004
rect 933 3928 47724 3952
rect 933 666 47724 690
rect 933 614 967 666
rect 1019 614 46705 666
rect 46757 614 47724 666
rect 933 590 47724 614
rect 2343 490 2415 496
rect 5115 490 5187 496
rect 6501 490 6573 496
rect 9273 490 9345 496
rect 10659 490 10731 496
rect 12045 490 12117 496
rect 13431 490 13503 496
rect 17589 490 17661 496
rect 18975 490 19047 496
rect 20361 490 20433 496
rect 21747 490 21819 496
rect 25905 490 25977 496
rect 27291 490 27363 496
rect 28677 490 28749 496
rect 30063 490 30135 496
rect 35607 490 35679 496
rect 38379 490 38451 496
rect 41151 490 41223 496
rect 42537 490 42609 496
rect 45309 490 45381 496
rect 2319 486 5211 490
rect 2319 434 2353 486
rect 2405 434 5125 486
rect 5177 434 5211 486
rect 2319 430 5211 434
rect 6477 486 9369 490
rect 6477 434 6511 486
rect 6563 434 9283 486
rect 9335 434 9369 486
rect 6477 430 9369 434
rect 10635 486 12141 490
rect 10635 434 10669 486
rect 10721 434 12055 486
rect 12107 434 12141 486
rect 10635 430 12141 434
rect 13407 486 17685 490
rect 13407 434 13441 486
rect 13493 434 17599 486
rect 17651 434 17685 486
rect 13407 430 17685 434
rect 18951 486 20457 490
rect 18951 434 18985 486
rect 19037 434 20371 486
rect 20423 434 20457 486
rect 18951 430 20457 434
rect 21723 486 26001 490
rect 21723 434 21757 486
rect 21809 434 25915 486
rect 25967 434 26001 486
rect 21723 430 26001 434
rect 27267 486 28773 490
rect 27267 434 27301 486
rect 27353 434 28687 486
rect 28739 434 28773 486
rect 27267 430 28773 434
rect 30039 486 35703 490
rect 30039 434 30073 486
rect 30125 434 35617 486
rect 35669 434 35703 486
rect 30039 430 35703 434
rect 38355 486 41247 490
rect 38355 434 38389 486
rect 38441 434 41161 486
rect 41213 434 41247 486
rect 38355 430 41247 434
rect 42513 486 45405 490
rect 42513 434 42547 486
rect 42599 434 45319 486
rect 45371 434 45405 486
rect 42513 430 45405 434
rect 2343 424 2415 430
rect 5115 424 5187 430
rect 6501 424 6573 430
rect 9273 424 9345 430
rect 10659 424 10731 430
rect 12045 424 12117 430
rect 13431 424 13503 430
rect 17589 424 17661 430
rect 18975 424 19047 430
rect 20361 424 20433 430
rect 21747 424 21819 430
rect 25905 424 25977 430
rect 27291 424 27363 430
rect 28677 424 28749 430
rect 30063 424 30135 430
rect 35607 424 35679 430
rect 38379 424 38451 430
rect 41151 424 41223 430
rect 42537 424 42609 430
rect 45309 424 45381 430
rect 3729 310 3801 316
rect 7887 310 7959 316
rect 14817 310 14889 316
rect 16203 310 16275 316
rect 23133 310 23205 316
rect 24519 310 24591 316
rect 31449 310 31521 316
rect 32835 310 32907 316
rect 34221 310 34293 316
rect 36993 310 37065 316
rect 39765 310 39837 316
rect 43923 310 43995 316
rect 3705 306 7983 310
rect 3705 254 3739 306
rect 3791 254 7897 306
rect 7949 254 7983 306
rect 3705 250 7983 254
rect 14793 306 16299 310
rect 14793 254 14827 306
rect 14879 254 16213 306
rect 16265 254 16299 306
rect 14793 250 16299 254
rect 23109 306 24615 310
rect 23109 254 23143 306
rect 23195 254 24529 306
rect 24581 254 24615 306
rect 23109 250 24615 254
rect 31425 306 32931 310
rect 31425 254 31459 306
rect 31511 254 32845 306
rect 32897 254 32931 306
rect 31425 250 32931 254
rect 34197 306 37089 310
rect 34197 254 34231 306
rect 34283 254 37003 306
rect 37055 254 37089 306
rect 34197 250 37089 254
rect 39741 306 44019 310
rect 39741 254 39775 306
rect 39827 254 43933 306
rect 43985 254 44019 306
rect 39741 250 44019 254
rect 3729 244 3801 250
rect 7887 244 7959 250
rect 14817 244 14889 250
rect 16203 244 16275 250
rect 23133 244 23205 250
rect 24519 244 24591 250
rect 31449 244 31521 250
rect 32835 244 32907 250
rect 34221 244 34293 250
rect 36993 244 37065 250
rect 39765 244 39837 250
rect 43923 244 43995 250
rect 47664 96 47724 110
rect 47628 86 47724 96
rect 47628 34 47638 86
rect 47690 34 47724 86
rect 47628 24 47724 34
rect 47664 10 47724 24
use ld_rxh5p73_l10p65  R1_0
timestamp 1700000000
transform 1 0 43959 0 1 2309
box -573 -1481 573 1481
use ld_rxh5p73_l10p65  R1_1
timestamp 1700000000
transform 1 0 39801 0 1 2309
box -573 -1481 573 1481
use ld_rxh5p73_l10p65  R1_2
timestamp 1700000000
transform 1 0 35643 0 1 2309
box -573 -1481 573 1481
use ld_rxh5p73_l10p65  R1_3
timestamp 1700000000
transform 1 0 30099 0 1 2309
box -573 -1481 573 1481
use ld_rxh5p73_l10p65  R1_4
timestamp 1700000000
transform 1 0 25941 0 1 2309
box -573 -1481 573 1481
use ld_rxh5p73_l10p65  R1_5
timestamp 1700000000
transform 1 0 21783 0 1 2309
box -573 -1481 573 1481
use ld_rxh5p73_l10p65  R1_6
timestamp 1700000000
transform 1 0 17625 0 1 2309
box -573 -1481 573 1481
use ld_rxh5p73_l10p65  R1_7
timestamp 1700000000
transform 1 0 13467 0 1 2309
box -573 -1481 573 1481
use ld_rxh5p73_l10p65  R1_8
timestamp 1700000000
transform 1 0 7923 0 1 2309
box -573 -1481 573 1481
use ld_rxh5p73_l10p65  R1_9
timestamp 1700000000
transform 1 0 3765 0 1 2309
box -573 -1481 573 1481
use ld_rxh5p73_l10p65  R2_0
timestamp 1700000000
transform 1 0 2379 0 1 2309
box -573 -1481 573 1481
use ld_rxh5p73_l10p65  R2_1
timestamp 1700000000
transform 1 0 5151 0 1 2309
box -573 -1481 573 1481
use ld_rxh5p73_l10p65  R2_2
timestamp 1700000000
transform 1 0 6537 0 1 2309
box -573 -1481 573 1481
use ld_rxh5p73_l10p65  R2_3
timestamp 1700000000
transform 1 0 9309 0 1 2309
box -573 -1481 573 1481
use ld_rxh5p73_l10p65  R2_4
timestamp 1700000000
transform 1 0 10695 0 1 2309
box -573 -1481 573 1481
use ld_rxh5p73_l10p65  R2_5
timestamp 1700000000
transform 1 0 12081 0 1 2309
box -573 -1481 573 1481
use ld_rxh5p73_l10p65  R2_6
timestamp 1700000000
transform 1 0 14853 0 1 2309
box -573 -1481 573 1481
use ld_rxh5p73_l10p65  R2_7
timestamp 1700000000
transform 1 0 16239 0 1 2309
box -573 -1481 573 1481
use ld_rxh5p73_l10p65  R2_8
timestamp 1700000000
transform 1 0 19011 0 1 2309
box -573 -1481 573 1481
use ld_rxh5p73_l10p65  R2_9
timestamp 1700000000
transform 1 0 20397 0 1 2309
box -573 -1481 573 1481
use ld_rxh5p73_l10p65  R2_10
timestamp 1700000000
transform 1 0 23169 0 1 2309
box -573 -1481 573 1481
use ld_rxh5p73_l10p65  R2_11
timestamp 1700000000
transform 1 0 24555 0 1 2309
box -573 -1481 573 1481
use ld_rxh5p73_l10p65  R2_12
timestamp 1700000000
transform 1 0 27327 0 1 2309
box -573 -1481 573 1481
use ld_rxh5p73_l10p65  R2_13
timestamp 1700000000
transform 1 0 28713 0 1 2309
box -573 -1481 573 1481
use ld_rxh5p73_l10p65  R2_14
timestamp 1700000000
transform 1 0 31485 0 1 2309
box -573 -1481 573 1481
use ld_rxh5p73_l10p65  R2_15
timestamp 1700000000
transform 1 0 32871 0 1 2309
box -573 -1481 573 1481
use ld_rxh5p73_l10p65  R2_16
timestamp 1700000000
transform 1 0 34257 0 1 2309
box -573 -1481 573 1481
use ld_rxh5p73_l10p65  R2_17
timestamp 1700000000
transform 1 0 37029 0 1 2309
box -573 -1481 573 1481
use ld_rxh5p73_l10p65  R2_18
timestamp 1700000000
transform 1 0 38415 0 1 2309
box -573 -1481 573 1481
use ld_rxh5p73_l10p65  R2_19
timestamp 1700000000
transform 1 0 41187 0 1 2309
box -573 -1481 573 1481
use ld_rxh5p73_l10p65  R2_20
timestamp 1700000000
transform 1 0 42573 0 1 2309
box -573 -1481 573 1481
use ld_rxh5p73_l10p65  R2_21
timestamp 1700000000
transform 1 0 45345 0 1 2309
box -573 -1481 573 1481
use ld_rxh5p73_l10p65  R_DUM1
timestamp 1700000000
transform 1 0 993 0 1 2309
box -573 -1481 573 1481
use ld_rxh5p73_l10p65  R_DUM2
timestamp 1700000000
transform 1 0 46731 0 1 2309
box -573 -1481 573 1481
<< properties >>
string blocktype res
string devices R_DUM1 R2_0 R1_9 R2_1 R2_2 R1_8 R2_3 R2_4 R2_5 R1_7 R2_6 R2_7 R1_6 R2_8 R2_9 R1_5 R2_10 R2_11 R1_4 R2_12 R2_13 R1_3 R2_14 R2_15 R2_16 R1_2 R2_17 R2_18 R1_1 R2_19 R2_20 R1_0 R2_21 R_DUM2
string resrows {R_DUM1 R2_0 R1_9 R2_1 R2_2 R1_8 R2_3 R2_4 R2_5 R1_7 R2_6 R2_7 R1_6 R2_8 R2_9 R1_5 R2_10 R2_11 R1_4 R2_12 R2_13 R1_3 R2_14 R2_15 R2_16 R1_2 R2_17 R2_18 R1_1 R2_19 R2_20 R1_0 R2_21 R_DUM2}
string ring 0 0 47724 4798 120 p lv
<< end >>
