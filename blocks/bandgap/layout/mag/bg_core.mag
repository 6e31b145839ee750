magic
tech sky130A
magscale 1 2
timestamp 1700000000
<< checkpaint >>
rect -876 238 28812 10534
<< nwell >>
rect -120 -120 28056 9861
<< mvnsubdiff >>
rect 0 9698 27936 9741
rect 0 9664 40 9698
rect 27896 9664 27936 9698
rect 0 9621 27936 9664
rect 0 9521 120 9621
rect 0 220 43 9521
rect 77 6534 120 9521
rect 4716 9521 4836 9621
rect 4716 6634 4759 9521
rect 4793 6634 4836 9521
rect 4716 6534 4836 6634
rect 9312 9521 9432 9621
rect 9312 6634 9355 9521
rect 9389 6634 9432 9521
rect 9312 6534 9432 6634
rect 13908 9521 14028 9621
rect 13908 6634 13951 9521
rect 13985 6634 14028 9521
rect 13908 6534 14028 6634
rect 18504 9521 18624 9621
rect 18504 6634 18547 9521
rect 18581 6634 18624 9521
rect 18504 6534 18624 6634
rect 23100 9521 23220 9621
rect 23100 6634 23143 9521
rect 23177 6634 23220 9521
rect 23100 6534 23220 6634
rect 27816 9521 27936 9621
rect 27816 6534 27859 9521
rect 77 6491 27859 6534
rect 77 6457 220 6491
rect 27716 6457 27859 6491
rect 77 6414 27859 6457
rect 77 3327 120 6414
rect 4716 6314 4836 6414
rect 4716 3427 4759 6314
rect 4793 3427 4836 6314
rect 4716 3327 4836 3427
rect 9312 6314 9432 6414
rect 9312 3427 9355 6314
rect 9389 3427 9432 6314
rect 9312 3327 9432 3427
rect 13908 6314 14028 6414
rect 13908 3427 13951 6314
rect 13985 3427 14028 6314
rect 13908 3327 14028 3427
rect 18504 6314 18624 6414
rect 18504 3427 18547 6314
rect 18581 3427 18624 6314
rect 18504 3327 18624 3427
rect 23100 6314 23220 6414
rect 23100 3427 23143 6314
rect 23177 3427 23220 6314
rect 23100 3327 23220 3427
rect 27816 3327 27859 6414
rect 77 3284 27859 3327
rect 77 3250 220 3284
rect 27716 3250 27859 3284
rect 77 3207 27859 3250
rect 77 220 120 3207
rect 0 120 120 220
rect 4716 3107 4836 3207
rect 4716 220 4759 3107
rect 4793 220 4836 3107
rect 4716 120 4836 220
rect 9312 3107 9432 3207
rect 9312 220 9355 3107
rect 9389 220 9432 3107
rect 9312 120 9432 220
rect 13908 3107 14028 3207
rect 13908 220 13951 3107
rect 13985 220 14028 3107
rect 13908 120 14028 220
rect 18504 3107 18624 3207
rect 18504 220 18547 3107
rect 18581 220 18624 3107
rect 18504 120 18624 220
rect 23100 3107 23220 3207
rect 23100 220 23143 3107
rect 23177 220 23220 3107
rect 23100 120 23220 220
rect 27816 220 27859 3207
rect 27893 220 27936 9521
rect 27816 120 27936 220
rect 0 77 27936 120
rect 0 43 40 77
rect 27896 43 27936 77
rect 0 0 27936 43
<< mvnsubdiffcont >>
rect 40 9664 27896 9698
rect 43 220 77 9521
rect 4759 6634 4793 9521
rect 9355 6634 9389 9521
rect 13951 6634 13985 9521
rect 18547 6634 18581 9521
rect 23143 6634 23177 9521
rect 220 6457 27716 6491
rect 4759 3427 4793 6314
rect 9355 3427 9389 6314
rect 13951 3427 13985 6314
rect 18547 3427 18581 6314
rect 23143 3427 23177 6314
rect 220 3250 27716 3284
rect 4759 220 4793 3107
rect 9355 220 9389 3107
rect 13951 220 13985 3107
rect 18547 220 18581 3107
rect 23143 220 23177 3107
rect 27859 220 27893 9521
rect 40 43 27896 77
<< locali >>
rect 0 9698 27936 9741
rect 0 9664 40 9698
rect 27896 9664 27936 9698
rect 0 9621 27936 9664
rect 0 9521 120 9621
rect 0 220 43 9521
rect 77 6534 120 9521
rect 4716 9521 4836 9621
rect 4716 6634 4759 9521
rect 4793 6634 4836 9521
rect 4716 6534 4836 6634
rect 9312 9521 9432 9621
rect 9312 6634 9355 9521
rect 9389 6634 9432 9521
rect 9312 6534 9432 6634
rect 13908 9521 14028 9621
rect 13908 6634 13951 9521
rect 13985 6634 14028 9521
rect 13908 6534 14028 6634
rect 18504 9521 18624 9621
rect 18504 6634 18547 9521
rect 18581 6634 18624 9521
rect 18504 6534 18624 6634
rect 23100 9521 23220 9621
rect 23100 6634 23143 9521
rect 23177 6634 23220 9521
rect 23100 6534 23220 6634
rect 27816 9521 27936 9621
rect 27816 6534 27859 9521
rect 77 6491 27859 6534
rect 77 6457 220 6491
rect 27716 6457 27859 6491
rect 77 6414 27859 6457
rect 77 3327 120 6414
rect 4716 6314 4836 6414
rect 4716 3427 4759 6314
rect 4793 3427 4836 6314
rect 4716 3327 4836 3427
rect 9312 6314 9432 6414
rect 9312 3427 9355 6314
rect 9389 3427 9432 6314
rect 9312 3327 9432 3427
rect 13908 6314 14028 6414
rect 13908 3427 13951 6314
rect 13985 3427 14028 6314
rect 13908 3327 14028 3427
rect 18504 6314 18624 6414
rect 18504 3427 18547 6314
rect 18581 3427 18624 6314
rect 18504 3327 18624 3427
rect 23100 6314 23220 6414
rect 23100 3427 23143 6314
rect 23177 3427 23220 6314
rect 23100 3327 23220 3427
rect 27816 3327 27859 6414
rect 77 3284 27859 3327
rect 77 3250 220 3284
rect 27716 3250 27859 3284
rect 77 3207 27859 3250
rect 77 220 120 3207
rect 0 120 120 220
rect 4716 3107 4836 3207
rect 4716 220 4759 3107
rect 4793 220 4836 3107
rect 4716 120 4836 220
rect 9312 3107 9432 3207
rect 9312 220 9355 3107
rect 9389 220 9432 3107
rect 9312 120 9432 220
rect 13908 3107 14028 3207
rect 13908 220 13951 3107
rect 13985 220 14028 3107
rect 13908 120 14028 220
rect 18504 3107 18624 3207
rect 18504 220 18547 3107
rect 18581 220 18624 3107
rect 18504 120 18624 220
rect 23100 3107 23220 3207
rect 23100 220 23143 3107
rect 23177 220 23220 3107
rect 23100 120 23220 220
rect 27816 220 27859 3207
rect 27893 220 27936 9521
rect 27816 120 27936 220
rect 0 77 27936 120
rect 0 43 40 77
rect 27896 43 27936 77
rect 0 0 27936 43
<< viali >>
rect 27859 9664 27893 9698
rect 27859 6457 27893 6491
rect 27859 3250 27893 3284
rect 27859 43 27893 77
<< metal1 >>
rect 27840 9707 27912 9717
rect 27840 9655 27850 9707
rect 27902 9655 27912 9707
rect 27840 9645 27912 9655
rect 2442 9487 2514 9497
rect 2442 9435 2452 9487
rect 2504 9435 2514 9487
rect 2442 9425 2514 9435
rect 7038 9487 7110 9497
rect 7038 9435 7048 9487
rect 7100 9435 7110 9487
rect 7038 9425 7110 9435
rect 11634 9487 11706 9497
rect 11634 9435 11644 9487
rect 11696 9435 11706 9487
rect 11634 9425 11706 9435
rect 16230 9487 16302 9497
rect 16230 9435 16240 9487
rect 16292 9435 16302 9487
rect 16230 9425 16302 9435
rect 20826 9487 20898 9497
rect 20826 9435 20836 9487
rect 20888 9435 20898 9487
rect 20826 9425 20898 9435
rect 25422 9487 25494 9497
rect 25422 9435 25432 9487
rect 25484 9435 25494 9487
rect 25422 9425 25494 9435
rect 2448 9221 2508 9425
rect 7044 9221 7104 9425
rect 11640 9221 11700 9425
rect 16236 9221 16296 9425
rect 20832 9221 20892 9425
rect 25428 9221 25488 9425
rect 399 7810 459 8034
rect 393 7800 465 7810
rect 393 7748 403 7800
rect 455 7748 465 7800
rect 393 7738 465 7748
rect 4497 7630 4557 8034
rect 4995 7630 5055 8034
rect 4491 7620 4563 7630
rect 4491 7568 4501 7620
rect 4553 7568 4563 7620
rect 4491 7558 4563 7568
rect 4989 7620 5061 7630
rect 4989 7568 4999 7620
rect 5051 7568 5061 7620
rect 4989 7558 5061 7568
rect 9093 7450 9153 8034
rect 9591 7810 9651 8034
rect 9585 7800 9657 7810
rect 9585 7748 9595 7800
rect 9647 7748 9657 7800
rect 9585 7738 9657 7748
rect 9087 7440 9159 7450
rect 9087 7388 9097 7440
rect 9149 7388 9159 7440
rect 9087 7378 9159 7388
rect 13689 7270 13749 8034
rect 14187 7270 14247 8034
rect 13683 7260 13755 7270
rect 13683 7208 13693 7260
rect 13745 7208 13755 7260
rect 13683 7198 13755 7208
rect 14181 7260 14253 7270
rect 14181 7208 14191 7260
rect 14243 7208 14253 7260
rect 14181 7198 14253 7208
rect 18285 7090 18345 8034
rect 18783 7810 18843 8034
rect 18777 7800 18849 7810
rect 18777 7748 18787 7800
rect 18839 7748 18849 7800
rect 18777 7738 18849 7748
rect 18279 7080 18351 7090
rect 18279 7028 18289 7080
rect 18341 7028 18351 7080
rect 18279 7018 18351 7028
rect 22881 6910 22941 8034
rect 23379 6910 23439 8034
rect 22875 6900 22947 6910
rect 22875 6848 22885 6900
rect 22937 6848 22947 6900
rect 22875 6838 22947 6848
rect 23373 6900 23445 6910
rect 23373 6848 23383 6900
rect 23435 6848 23445 6900
rect 23373 6838 23445 6848
rect 27477 6730 27537 8034
rect 27471 6720 27543 6730
rect 27471 6668 27481 6720
rect 27533 6668 27543 6720
rect 27471 6658 27543 6668
rect 27840 6500 27912 6510
rect 27840 6448 27850 6500
rect 27902 6448 27912 6500
rect 27840 6438 27912 6448
rect 2442 6280 2514 6290
rect 2442 6228 2452 6280
rect 2504 6228 2514 6280
rect 2442 6218 2514 6228
rect 7038 6280 7110 6290
rect 7038 6228 7048 6280
rect 7100 6228 7110 6280
rect 7038 6218 7110 6228
rect 11634 6280 11706 6290
rect 11634 6228 11644 6280
rect 11696 6228 11706 6280
rect 11634 6218 11706 6228
rect 16230 6280 16302 6290
rect 16230 6228 16240 6280
rect 16292 6228 16302 6280
rect 16230 6218 16302 6228
rect 20826 6280 20898 6290
rect 20826 6228 20836 6280
rect 20888 6228 20898 6280
rect 20826 6218 20898 6228
rect 25422 6280 25494 6290
rect 25422 6228 25432 6280
rect 25484 6228 25494 6280
rect 25422 6218 25494 6228
rect 2448 6014 2508 6218
rect 7044 6014 7104 6218
rect 11640 6014 11700 6218
rect 16236 6014 16296 6218
rect 20832 6014 20892 6218
rect 25428 6014 25488 6218
rect 399 4603 459 4827
rect 393 4593 465 4603
rect 393 4541 403 4593
rect 455 4541 465 4593
rect 393 4531 465 4541
rect 4497 4423 4557 4827
rect 4995 4423 5055 4827
rect 4491 4413 4563 4423
rect 4491 4361 4501 4413
rect 4553 4361 4563 4413
rect 4491 4351 4563 4361
rect 4989 4413 5061 4423
rect 4989 4361 4999 4413
rect 5051 4361 5061 4413
rect 4989 4351 5061 4361
rect 9093 4243 9153 4827
rect 9591 4603 9651 4827
rect 9585 4593 9657 4603
rect 9585 4541 9595 4593
rect 9647 4541 9657 4593
rect 9585 4531 9657 4541
rect 9087 4233 9159 4243
rect 9087 4181 9097 4233
rect 9149 4181 9159 4233
rect 9087 4171 9159 4181
rect 13689 4063 13749 4827
rect 14187 4063 14247 4827
rect 13683 4053 13755 4063
rect 13683 4001 13693 4053
rect 13745 4001 13755 4053
rect 13683 3991 13755 4001
rect 14181 4053 14253 4063
rect 14181 4001 14191 4053
rect 14243 4001 14253 4053
rect 14181 3991 14253 4001
rect 18285 3883 18345 4827
rect 18783 4603 18843 4827
rect 18777 4593 18849 4603
rect 18777 4541 18787 4593
rect 18839 4541 18849 4593
rect 18777 4531 18849 4541
rect 18279 3873 18351 3883
rect 18279 3821 18289 3873
rect 18341 3821 18351 3873
rect 18279 3811 18351 3821
rect 22881 3703 22941 4827
rect 23379 3703 23439 4827
rect 22875 3693 22947 3703
rect 22875 3641 22885 3693
rect 22937 3641 22947 3693
rect 22875 3631 22947 3641
rect 23373 3693 23445 3703
rect 23373 3641 23383 3693
rect 23435 3641 23445 3693
rect 23373 3631 23445 3641
rect 27477 3523 27537 4827
rect 27471 3513 27543 3523
rect 27471 3461 27481 3513
rect 27533 3461 27543 3513
rect 27471 3451 27543 3461
rect 27840 3293 27912 3303
rect 27840 3241 27850 3293
rect 27902 3241 27912 3293
rect 27840 3231 27912 3241
rect 2442 3073 2514 3083
rect 2442 3021 2452 3073
rect 2504 3021 2514 3073
rect 2442 3011 2514 3021
rect 7038 3073 7110 3083
rect 7038 3021 7048 3073
rect 7100 3021 7110 3073
rect 7038 3011 7110 3021
rect 11634 3073 11706 3083
rect 11634 3021 11644 3073
rect 11696 3021 11706 3073
rect 11634 3011 11706 3021
rect 16230 3073 16302 3083
rect 16230 3021 16240 3073
rect 16292 3021 16302 3073
rect 16230 3011 16302 3021
rect 20826 3073 20898 3083
rect 20826 3021 20836 3073
rect 20888 3021 20898 3073
rect 20826 3011 20898 3021
rect 25422 3073 25494 3083
rect 25422 3021 25432 3073
rect 25484 3021 25494 3073
rect 25422 3011 25494 3021
rect 2448 2807 2508 3011
rect 7044 2807 7104 3011
rect 11640 2807 11700 3011
rect 16236 2807 16296 3011
rect 20832 2807 20892 3011
rect 25428 2807 25488 3011
rect 399 1396 459 1620
rect 393 1386 465 1396
rect 393 1334 403 1386
rect 455 1334 465 1386
rect 393 1324 465 1334
rect 4497 1216 4557 1620
rect 4995 1216 5055 1620
rect 4491 1206 4563 1216
rect 4491 1154 4501 1206
rect 4553 1154 4563 1206
rect 4491 1144 4563 1154
rect 4989 1206 5061 1216
rect 4989 1154 4999 1206
rect 5051 1154 5061 1206
rect 4989 1144 5061 1154
rect 9093 1036 9153 1620
rect 9591 1396 9651 1620
rect 9585 1386 9657 1396
rect 9585 1334 9595 1386
rect 9647 1334 9657 1386
rect 9585 1324 9657 1334
rect 9087 1026 9159 1036
rect 9087 974 9097 1026
rect 9149 974 9159 1026
rect 9087 964 9159 974
rect 13689 856 13749 1620
rect 14187 856 14247 1620
rect 13683 846 13755 856
rect 13683 794 13693 846
rect 13745 794 13755 846
rect 13683 784 13755 794
rect 14181 846 14253 856
rect 14181 794 14191 846
rect 14243 794 14253 846
rect 14181 784 14253 794
rect 18285 676 18345 1620
rect 18783 1396 18843 1620
rect 18777 1386 18849 1396
rect 18777 1334 18787 1386
rect 18839 1334 18849 1386
rect 18777 1324 18849 1334
rect 18279 666 18351 676
rect 18279 614 18289 666
rect 18341 614 18351 666
rect 18279 604 18351 614
rect 22881 496 22941 1620
rect 23379 496 23439 1620
rect 22875 486 22947 496
rect 22875 434 22885 486
rect 22937 434 22947 486
rect 22875 424 22947 434
rect 23373 486 23445 496
rect 23373 434 23383 486
rect 23435 434 23445 486
rect 23373 424 23445 434
rect 27477 316 27537 1620
rect 27471 306 27543 316
rect 27471 254 27481 306
rect 27533 254 27543 306
rect 27471 244 27543 254
rect 27840 86 27912 96
rect 27840 34 27850 86
rect 27902 34 27912 86
rect 27840 24 27912 34
<< via1 >>
rect 27850 9698 27902 9707
rect 27850 9664 27859 9698
rect 27859 9664 27893 9698
rect 27893 9664 27902 9698
rect 27850 9655 27902 9664
rect 2452 9435 2504 9487
rect 7048 9435 7100 9487
rect 11644 9435 11696 9487
rect 16240 9435 16292 9487
rect 20836 9435 20888 9487
rect 25432 9435 25484 9487
rect 403 7748 455 7800
rect 4501 7568 4553 7620
rect 4999 7568 5051 7620
rect 9595 7748 9647 7800
rect 9097 7388 9149 7440
rect 13693 7208 13745 7260
rect 14191 7208 14243 7260
rect 18787 7748 18839 7800
rect 18289 7028 18341 7080
rect 22885 6848 22937 6900
rect 23383 6848 23435 6900
rect 27481 6668 27533 6720
rect 27850 6491 27902 6500
rect 27850 6457 27859 6491
rect 27859 6457 27893 6491
rect 27893 6457 27902 6491
rect 27850 6448 27902 6457
rect 2452 6228 2504 6280
rect 7048 6228 7100 6280
rect 11644 6228 11696 6280
rect 16240 6228 16292 6280
rect 20836 6228 20888 6280
rect 25432 6228 25484 6280
rect 403 4541 455 4593
rect 4501 4361 4553 4413
rect 4999 4361 5051 4413
rect 9595 4541 9647 4593
rect 9097 4181 9149 4233
rect 13693 4001 13745 4053
rect 14191 4001 14243 4053
rect 18787 4541 18839 4593
rect 18289 3821 18341 3873
rect 22885 3641 22937 3693
rect 23383 3641 23435 3693
rect 27481 3461 27533 3513
rect 27850 3284 27902 3293
rect 27850 3250 27859 3284
rect 27859 3250 27893 3284
rect 27893 3250 27902 3284
rect 27850 3241 27902 3250
rect 2452 3021 2504 3073
rect 7048 3021 7100 3073
rect 11644 3021 11696 3073
rect 16240 3021 16292 3073
rect 20836 3021 20888 3073
rect 25432 3021 25484 3073
rect 403 1334 455 1386
rect 4501 1154 4553 1206
rect 4999 1154 5051 1206
rect 9595 1334 9647 1386
rect 9097 974 9149 1026
rect 13693 794 13745 846
rect 14191 794 14243 846
rect 18787 1334 18839 1386
rect 18289 614 18341 666
rect 22885 434 22937 486
rect 23383 434 23435 486
rect 27481 254 27533 306
rect 27850 77 27902 86
rect 27850 43 27859 77
rect 27859 43 27893 77
rect 27893 43 27902 77
rect 27850 34 27902 43
<< metal2 >>
rect 27876 9717 28056 9731
rect 27840 9707 28056 9717
rect 27840 9655 27850 9707
rect 27902 9655 28056 9707
rect 27840 9645 28056 9655
rect 27876 9631 28056 9645
rect 2442 9491 2514 9497
rect 7038 9491 7110 9497
rect 11634 9491 11706 9497
rect 16230 9491 16302 9497
rect 20826 9491 20898 9497
rect 25422 9491 25494 9497
rect 2418 9487 28056 9491
rect 2418 9435 2452 9487
rect 2504 9435 7048 9487
rect 7100 9435 11644 9487
rect 11696 9435 16240 9487
rect 16292 9435 20836 9487
rect 20888 9435 25432 9487
rect 25484 9435 28056 9487
rect 2418 9431 28056 9435
rect 2442 9425 2514 9431
rect 7038 9425 7110 9431
rect 11634 9425 11706 9431
rect 16230 9425 16302 9431
rect 20826 9425 20898 9431
rect 25422 9425 25494 9431
rect 369 7800 28056 7824
rect 369 7748 403 7800
rect 455 7748 9595 7800
rect 9647 7748 18787 7800
rect 18839 7748 28056 7800
rect 369 7724 28056 7748
rect 4491 7624 4563 7630
rect 4989 7624 5061 7630
rect 4467 7620 28056 7624
rect 4467 7568 4501 7620
rect 4553 7568 4999 7620
rect 5051 7568 28056 7620
rect 4467 7564 28056 7568
rect 4491 7558 4563 7564
rect 4989 7558 5061 7564
rect 9087 7444 9159 7450
rect 9063 7440 28056 7444
rect 9063 7388 9097 7440
rect 9149 7388 28056 7440
rect 9063 7384 28056 7388
rect 9087 7378 9159 7384
rect 13683 7264 13755 7270
rect 14181 7264 14253 7270
rect 13659 7260 28056 7264
rect 13659 7208 13693 7260
rect 13745 7208 14191 7260
rect 14243 7208 28056 7260
rect 13659 7204 28056 7208
rect 13683 7198 13755 7204
rect 14181 7198 14253 7204
rect 18279 7084 18351 7090
rect 18255 7080 28056 7084
rect 18255 7028 18289 7080
rect 18341 7028 28056 7080
rect 18255 7024 28056 7028
rect 18279 7018 18351 7024
rect 22875 6904 22947 6910
rect 23373 6904 23445 6910
rect 22851 6900 28056 6904
rect 22851 6848 22885 6900
rect 22937 6848 23383 6900
rect 23435 6848 28056 6900
rect 22851 6844 28056 6848
rect 22875 6838 22947 6844
rect 23373 6838 23445 6844
rect 27471 6724 27543 6730
rect 27447 6720 28056 6724
rect 27447 6668 27481 6720
rect 27533 6668 28056 6720
rect 27447 6664 28056 6668
rect 27471 6658 27543 6664
rect 27876 6510 28056 6524
rect 27840 6500 28056 6510
rect 27840 6448 27850 6500
rect 27902 6448 28056 6500
rect 27840 6438 28056 6448
rect 27876 6424 28056 6438
rect 2442 6284 2514 6290
rect 7038 6284 7110 6290
rect 11634 6284 11706 6290
rect 16230 6284 16302 6290
rect 20826 6284 20898 6290
rect 25422 6284 25494 6290
rect 2418 6280 28056 6284
rect 2418 6228 2452 6280
rect 2504 6228 7048 6280
rect 7100 6228 11644 6280
rect 11696 6228 16240 6280
rect 16292 6228 20836 6280
rect 20888 6228 25432 6280
rect 25484 6228 28056 6280
rect 2418 6224 28056 6228
rect 2442 6218 2514 6224
rect 7038 6218 7110 6224
rect 11634 6218 11706 6224
rect 16230 6218 16302 6224
rect 20826 6218 20898 6224
rect 25422 6218 25494 6224
rect 369 4593 28056 4617
rect 369 4541 403 4593
rect 455 4541 9595 4593
rect 9647 4541 18787 4593
rect 18839 4541 28056 4593
rect 369 4517 28056 4541
rect 4491 4417 4563 4423
rect 4989 4417 5061 4423
rect 4467 4413 28056 4417
rect 4467 4361 4501 4413
rect 4553 4361 4999 4413
rect 5051 4361 28056 4413
rect 4467 4357 28056 4361
rect 4491 4351 4563 4357
rect 4989 4351 5061 4357
rect 9087 4237 9159 4243
rect 9063 4233 28056 4237
rect 9063 4181 9097 4233
rect 9149 4181 28056 4233
rect 9063 4177 28056 4181
rect 9087 4171 9159 4177
rect 13683 4057 13755 4063
rect 14181 4057 14253 4063
rect 13659 4053 28056 4057
rect 13659 4001 13693 4053
rect 13745 4001 14191 4053
rect 14243 4001 28056 4053
rect 13659 3997 28056 4001
rect 13683 3991 13755 3997
rect 14181 3991 14253 3997
rect 18279 3877 18351 3883
rect 18255 3873 28056 3877
rect 18255 3821 18289 3873
rect 18341 3821 28056 3873
rect 18255 3817 28056 3821
rect 18279 3811 18351 3817
rect 22875 3697 22947 3703
rect 23373 3697 23445 3703
rect 22851 3693 28056 3697
rect 22851 3641 22885 3693
rect 22937 3641 23383 3693
rect 23435 3641 28056 3693
rect 22851 3637 28056 3641
rect 22875 3631 22947 3637
rect 23373 3631 23445 3637
rect 27471 3517 27543 3523
rect 27447 3513 28056 3517
rect 27447 3461 27481 3513
rect 27533 3461 28056 3513
rect 27447 3457 28056 3461
rect 27471 3451 27543 3457
rect 27876 3303 28056 3317
rect 27840 3293 28056 3303
rect 27840 3241 27850 3293
rect 27902 3241 28056 3293
rect 27840 3231 28056 3241
rect 27876 3217 28056 3231
rect 2442 3077 2514 3083
rect 7038 3077 7110 3083
rect 11634 3077 11706 3083
rect 16230 3077 16302 3083
rect 20826 3077 20898 3083
rect 25422 3077 25494 3083
rect 2418 3073 28056 3077
rect 2418 3021 2452 3073
rect 2504 3021 7048 3073
rect 7100 3021 11644 3073
rect 11696 3021 16240 3073
rect 16292 3021 20836 3073
rect 20888 3021 25432 3073
rect 25484 3021 28056 3073
rect 2418 3017 28056 3021
rect 2442 3011 2514 3017
rect 7038 3011 7110 3017
rect 11634 3011 11706 3017
rect 16230 3011 16302 3017
rect 20826 3011 20898 3017
rect 25422 3011 25494 3017
rect 369 1386 28056 1410
rect 369 1334 403 1386
rect 455 1334 9595 1386
rect 9647 1334 18787 1386
rect 18839 1334 28056 1386
rect 369 1310 28056 1334
rect 4491 1210 4563 1216
rect 4989 1210 5061 1216
rect 4467 1206 28056 1210
rect 4467 1154 4501 1206
rect 4553 1154 4999 1206
rect 5051 1154 28056 1206
rect 4467 1150 28056 1154
rect 4491 1144 4563 1150
rect 4989 1144 5061 1150
rect 9087 1030 9159 1036
rect 9063 1026 28056 1030
rect 9063 974 9097 1026
rect 9149 974 28056 1026
rect 9063 970 28056 974
rect 9087 964 9159 970
rect 13683 850 13755 856
rect 14181 850 14253 856
rect 13659 846 28056 850
rect 13659 794 13693 846
rect 13745 794 14191 846
rect 14243 794 28056 846
rect 13659 790 28056 794
rect 13683 784 13755 790
rect 14181 784 14253 790
rect 18279 670 18351 676
rect 18255 666 28056 670
rect 18255 614 18289 666
rect 18341 614 28056 666
rect 18255 610 28056 614
rect 18279 604 18351 610
rect 22875 490 22947 496
rect 23373 490 23445 496
rect 22851 486 28056 490
rect 22851 434 22885 486
rect 22937 434 23383 486
rect 23435 434 28056 486
rect 22851 430 28056 434
rect 22875 424 22947 430
rect 23373 424 23445 430
rect 27471 310 27543 316
rect 27447 306 28056 310
rect 27447 254 27481 306
rect 27533 254 28056 306
rect 27447 250 28056 254
rect 27471 244 27543 250
rect 27876 96 28056 110
rect 27840 86 28056 96
rect 27840 34 27850 86
rect 27902 34 28056 86
rect 27840 24 28056 34
rect 27876 10 28056 24
use bg_pfet_w6_l20  M1_2
timestamp 1700000000
transform 1 0 11670 0 1 2196
box -2094 -698 2094 664
use bg_pfet_w6_l20  M1_10
timestamp 1700000000
transform 1 0 20862 0 1 5403
box -2094 -698 2094 664
use bg_pfet_w6_l20  M1_12
timestamp 1700000000
transform 1 0 2478 0 1 8610
box -2094 -698 2094 664
use bg_pfet_w6_l20  M1S_3
timestamp 1700000000
transform 1 0 16266 0 1 2196
box -2094 -698 2094 664
use bg_pfet_w6_l20  M1S_11
timestamp 1700000000
transform 1 0 25458 0 1 5403
box -2094 -698 2094 664
use bg_pfet_w6_l20  M1S_13
timestamp 1700000000
transform 1 0 7074 0 1 8610
box -2094 -698 2094 664
use bg_pfet_w6_l20  M2_4
timestamp 1700000000
transform 1 0 20862 0 1 2196
box -2094 -698 2094 664
use bg_pfet_w6_l20  M2_6
timestamp 1700000000
transform 1 0 2478 0 1 5403
box -2094 -698 2094 664
use bg_pfet_w6_l20  M2_14
timestamp 1700000000
transform 1 0 11670 0 1 8610
box -2094 -698 2094 664
use bg_pfet_w6_l20  M2S_5
timestamp 1700000000
transform 1 0 25458 0 1 2196
box -2094 -698 2094 664
use bg_pfet_w6_l20  M2S_7
timestamp 1700000000
transform 1 0 7074 0 1 5403
box -2094 -698 2094 664
use bg_pfet_w6_l20  M2S_15
timestamp 1700000000
transform 1 0 16266 0 1 8610
box -2094 -698 2094 664
use bg_pfet_w6_l20  M3_0
timestamp 1700000000
transform 1 0 2478 0 1 2196
box -2094 -698 2094 664
use bg_pfet_w6_l20  M3_8
timestamp 1700000000
transform 1 0 11670 0 1 5403
box -2094 -698 2094 664
use bg_pfet_w6_l20  M3_16
timestamp 1700000000
transform 1 0 20862 0 1 8610
box -2094 -698 2094 664
use bg_pfet_w6_l20  M3S_1
timestamp 1700000000
transform 1 0 7074 0 1 2196
box -2094 -698 2094 664
use bg_pfet_w6_l20  M3S_9
timestamp 1700000000
transform 1 0 16266 0 1 5403
box -2094 -698 2094 664
use bg_pfet_w6_l20  M3S_17
timestamp 1700000000
transform 1 0 25458 0 1 8610
box -2094 -698 2094 664
<< properties >>
string blocktype mosp
string devices M3_0 M3S_1 M1_2 M1S_3 M2_4 M2S_5 M2_6 M2S_7 M3_8 M3S_9 M1_10 M1S_11 M1_12 M1S_13 M2_14 M2S_15 M3_16 M3S_17
string ring 0 0 27936 9741 120 n mv
string ringnet VDD
<< end >>
