magic
tech sky130A
magscale 1 2
timestamp 1700000000
<< checkpaint >>
rect 720 14187 30408 14387
rect -876 6705 30408 14187
rect 720 4780 30408 6705
rect -876 -302 30408 4780
<< nwell >>
rect -120 -120 29652 14074
<< mvnsubdiff >>
rect 0 13911 29532 13954
rect 0 13877 40 13911
rect 29492 13877 29532 13911
rect 0 13834 29532 13877
rect 0 13734 120 13834
rect 0 220 43 13734
rect 77 6947 120 13734
rect 1716 13734 1836 13834
rect 1716 7047 1759 13734
rect 1793 7047 1836 13734
rect 1716 6947 1836 7047
rect 6312 13734 6432 13834
rect 6312 7047 6355 13734
rect 6389 7047 6432 13734
rect 6312 6947 6432 7047
rect 10908 13734 11028 13834
rect 10908 7047 10951 13734
rect 10985 7047 11028 13734
rect 10908 6947 11028 7047
rect 15504 13734 15624 13834
rect 15504 7047 15547 13734
rect 15581 7047 15624 13734
rect 15504 6947 15624 7047
rect 20100 13734 20220 13834
rect 20100 7047 20143 13734
rect 20177 7047 20220 13734
rect 20100 6947 20220 7047
rect 24696 13734 24816 13834
rect 24696 7047 24739 13734
rect 24773 7047 24816 13734
rect 24696 6947 24816 7047
rect 29412 13734 29532 13834
rect 29412 6947 29455 13734
rect 77 6904 29455 6947
rect 77 6870 220 6904
rect 29312 6870 29455 6904
rect 77 6827 29455 6870
rect 77 220 120 6827
rect 0 120 120 220
rect 1716 6727 1836 6827
rect 1716 220 1759 6727
rect 1793 220 1836 6727
rect 1716 120 1836 220
rect 6312 6727 6432 6827
rect 6312 220 6355 6727
rect 6389 220 6432 6727
rect 6312 120 6432 220
rect 10908 6727 11028 6827
rect 10908 220 10951 6727
rect 10985 220 11028 6727
rect 10908 120 11028 220
rect 15504 6727 15624 6827
rect 15504 220 15547 6727
rect 15581 220 15624 6727
rect 15504 120 15624 220
rect 20100 6727 20220 6827
rect 20100 220 20143 6727
rect 20177 220 20220 6727
rect 20100 120 20220 220
rect 24696 6727 24816 6827
rect 24696 220 24739 6727
rect 24773 220 24816 6727
rect 24696 120 24816 220
rect 29412 220 29455 6827
rect 29489 220 29532 13734
rect 29412 120 29532 220
rect 0 77 29532 120
rect 0 43 40 77
rect 29492 43 29532 77
rect 0 0 29532 43
<< mvnsubdiffcont >>
rect 40 13877 29492 13911
rect 43 220 77 13734
rect 1759 7047 1793 13734
rect 6355 7047 6389 13734
rect 10951 7047 10985 13734
rect 15547 7047 15581 13734
rect 20143 7047 20177 13734
rect 24739 7047 24773 13734
rect 220 6870 29312 6904
rect 1759 220 1793 6727
rect 6355 220 6389 6727
rect 10951 220 10985 6727
rect 15547 220 15581 6727
rect 20143 220 20177 6727
rect 24739 220 24773 6727
rect 29455 220 29489 13734
rect 40 43 29492 77
<< locali >>
rect 0 13911 29532 13954
rect 0 13877 40 13911
rect 29492 13877 29532 13911
rect 0 13834 29532 13877
rect 0 13734 120 13834
rect 0 220 43 13734
rect 77 6947 120 13734
rect 1716 13734 1836 13834
rect 1716 7047 1759 13734
rect 1793 7047 1836 13734
rect 1716 6947 1836 7047
rect 6312 13734 6432 13834
rect 6312 7047 6355 13734
rect 6389 7047 6432 13734
rect 6312 6947 6432 7047
rect 10908 13734 11028 13834
rect 10908 7047 10951 13734
rect 10985 7047 11028 13734
rect 10908 6947 11028 7047
rect 15504 13734 15624 13834
rect 15504 7047 15547 13734
rect 15581 7047 15624 13734
rect 15504 6947 15624 7047
rect 20100 13734 20220 13834
rect 20100 7047 20143 13734
rect 20177 7047 20220 13734
rect 20100 6947 20220 7047
rect 24696 13734 24816 13834
rect 24696 7047 24739 13734
rect 24773 7047 24816 13734
rect 24696 6947 24816 7047
rect 29412 13734 29532 13834
rect 29412 6947 29455 13734
rect 77 6904 29455 6947
rect 77 6870 220 6904
rect 29312 6870 29455 6904
rect 77 6827 29455 6870
rect 77 220 120 6827
rect 0 120 120 220
rect 1716 6727 1836 6827
rect 1716 220 1759 6727
rect 1793 220 1836 6727
rect 1716 120 1836 220
rect 6312 6727 6432 6827
rect 6312 220 6355 6727
rect 6389 220 6432 6727
rect 6312 120 6432 220
rect 10908 6727 11028 6827
rect 10908 220 10951 6727
rect 10985 220 11028 6727
rect 10908 120 11028 220
rect 15504 6727 15624 6827
rect 15504 220 15547 6727
rect 15581 220 15624 6727
rect 15504 120 15624 220
rect 20100 6727 20220 6827
rect 20100 220 20143 6727
rect 20177 220 20220 6727
rect 20100 120 20220 220
rect 24696 6727 24816 6827
rect 24696 220 24739 6727
rect 24773 220 24816 6727
rect 24696 120 24816 220
rect 29412 220 29455 6827
rect 29489 220 29532 13734
rect 29412 120 29532 220
rect 0 77 29532 120
rect 0 43 40 77
rect 29492 43 29532 77
rect 0 0 29532 43
<< viali >>
rect 29455 13877 29489 13911
rect 29455 6870 29489 6904
rect 29455 43 29489 77
<< metal1 >>
rect 29436 13920 29508 13930
rect 29436 13868 29446 13920
rect 29498 13868 29508 13920
rect 29436 13858 29508 13868
rect 8634 13700 8706 13710
rect 8634 13648 8644 13700
rect 8696 13648 8706 13700
rect 8634 13638 8706 13648
rect 13230 13700 13302 13710
rect 13230 13648 13240 13700
rect 13292 13648 13302 13700
rect 13230 13638 13302 13648
rect 27018 13700 27090 13710
rect 27018 13648 27028 13700
rect 27080 13648 27090 13700
rect 27018 13638 27090 13648
rect 4038 13520 4110 13530
rect 4038 13468 4048 13520
rect 4100 13468 4110 13520
rect 4038 13458 4110 13468
rect 942 13340 1014 13350
rect 942 13288 952 13340
rect 1004 13288 1014 13340
rect 942 13278 1014 13288
rect 948 12874 1008 13278
rect 4044 13074 4104 13458
rect 8640 13074 8700 13638
rect 13236 13074 13296 13638
rect 17826 13520 17898 13530
rect 17826 13468 17836 13520
rect 17888 13468 17898 13520
rect 17826 13458 17898 13468
rect 22422 13520 22494 13530
rect 22422 13468 22432 13520
rect 22484 13468 22494 13520
rect 22422 13458 22494 13468
rect 17832 13074 17892 13458
rect 22428 13074 22488 13458
rect 27024 13074 27084 13638
rect 399 7863 459 8087
rect 393 7853 465 7863
rect 393 7801 403 7853
rect 455 7801 465 7853
rect 393 7791 465 7801
rect 1497 7683 1557 8087
rect 1491 7673 1563 7683
rect 1491 7621 1501 7673
rect 1553 7621 1563 7673
rect 1491 7611 1563 7621
rect 1995 7503 2055 8087
rect 1989 7493 2061 7503
rect 1989 7441 1999 7493
rect 2051 7441 2061 7493
rect 1989 7431 2061 7441
rect 6093 7323 6153 8087
rect 6591 7503 6651 8087
rect 6585 7493 6657 7503
rect 6585 7441 6595 7493
rect 6647 7441 6657 7493
rect 6585 7431 6657 7441
rect 6087 7313 6159 7323
rect 6087 7261 6097 7313
rect 6149 7261 6159 7313
rect 6087 7251 6159 7261
rect 10689 7143 10749 8087
rect 11187 7503 11247 8087
rect 11181 7493 11253 7503
rect 11181 7441 11191 7493
rect 11243 7441 11253 7493
rect 11181 7431 11253 7441
rect 15285 7143 15345 8087
rect 15783 7503 15843 8087
rect 15777 7493 15849 7503
rect 15777 7441 15787 7493
rect 15839 7441 15849 7493
rect 15777 7431 15849 7441
rect 19881 7323 19941 8087
rect 20379 7503 20439 8087
rect 20373 7493 20445 7503
rect 20373 7441 20383 7493
rect 20435 7441 20445 7493
rect 20373 7431 20445 7441
rect 24477 7323 24537 8087
rect 24975 7503 25035 8087
rect 24969 7493 25041 7503
rect 24969 7441 24979 7493
rect 25031 7441 25041 7493
rect 24969 7431 25041 7441
rect 19875 7313 19947 7323
rect 19875 7261 19885 7313
rect 19937 7261 19947 7313
rect 19875 7251 19947 7261
rect 24471 7313 24543 7323
rect 24471 7261 24481 7313
rect 24533 7261 24543 7313
rect 24471 7251 24543 7261
rect 29073 7143 29133 8087
rect 10683 7133 10755 7143
rect 10683 7081 10693 7133
rect 10745 7081 10755 7133
rect 10683 7071 10755 7081
rect 15279 7133 15351 7143
rect 15279 7081 15289 7133
rect 15341 7081 15351 7133
rect 15279 7071 15351 7081
rect 29067 7133 29139 7143
rect 29067 7081 29077 7133
rect 29129 7081 29139 7133
rect 29067 7071 29139 7081
rect 29436 6913 29508 6923
rect 29436 6861 29446 6913
rect 29498 6861 29508 6913
rect 29436 6851 29508 6861
rect 8634 6693 8706 6703
rect 8634 6641 8644 6693
rect 8696 6641 8706 6693
rect 8634 6631 8706 6641
rect 13230 6693 13302 6703
rect 13230 6641 13240 6693
rect 13292 6641 13302 6693
rect 13230 6631 13302 6641
rect 27018 6693 27090 6703
rect 27018 6641 27028 6693
rect 27080 6641 27090 6693
rect 27018 6631 27090 6641
rect 4038 6513 4110 6523
rect 4038 6461 4048 6513
rect 4100 6461 4110 6513
rect 4038 6451 4110 6461
rect 942 6333 1014 6343
rect 942 6281 952 6333
rect 1004 6281 1014 6333
rect 942 6271 1014 6281
rect 948 3467 1008 6271
rect 4044 6067 4104 6451
rect 8640 6067 8700 6631
rect 13236 6067 13296 6631
rect 17826 6513 17898 6523
rect 17826 6461 17836 6513
rect 17888 6461 17898 6513
rect 17826 6451 17898 6461
rect 22422 6513 22494 6523
rect 22422 6461 22432 6513
rect 22484 6461 22494 6513
rect 22422 6451 22494 6461
rect 17832 6067 17892 6451
rect 22428 6067 22488 6451
rect 27024 6067 27084 6631
rect 399 856 459 1080
rect 393 846 465 856
rect 393 794 403 846
rect 455 794 465 846
rect 393 784 465 794
rect 1497 676 1557 1080
rect 1995 676 2055 1080
rect 1491 666 1563 676
rect 1491 614 1501 666
rect 1553 614 1563 666
rect 1491 604 1563 614
rect 1989 666 2061 676
rect 1989 614 1999 666
rect 2051 614 2061 666
rect 1989 604 2061 614
rect 6093 496 6153 1080
rect 6591 676 6651 1080
rect 6585 666 6657 676
rect 6585 614 6595 666
rect 6647 614 6657 666
rect 6585 604 6657 614
rect 6087 486 6159 496
rect 6087 434 6097 486
rect 6149 434 6159 486
rect 6087 424 6159 434
rect 10689 316 10749 1080
rect 11187 676 11247 1080
rect 11181 666 11253 676
rect 11181 614 11191 666
rect 11243 614 11253 666
rect 11181 604 11253 614
rect 15285 316 15345 1080
rect 15783 676 15843 1080
rect 15777 666 15849 676
rect 15777 614 15787 666
rect 15839 614 15849 666
rect 15777 604 15849 614
rect 19881 496 19941 1080
rect 20379 676 20439 1080
rect 20373 666 20445 676
rect 20373 614 20383 666
rect 20435 614 20445 666
rect 20373 604 20445 614
rect 24477 496 24537 1080
rect 24975 676 25035 1080
rect 24969 666 25041 676
rect 24969 614 24979 666
rect 25031 614 25041 666
rect 24969 604 25041 614
rect 19875 486 19947 496
rect 19875 434 19885 486
rect 19937 434 19947 486
rect 19875 424 19947 434
rect 24471 486 24543 496
rect 24471 434 24481 486
rect 24533 434 24543 486
rect 24471 424 24543 434
rect 29073 316 29133 1080
rect 10683 306 10755 316
rect 10683 254 10693 306
rect 10745 254 10755 306
rect 10683 244 10755 254
rect 15279 306 15351 316
rect 15279 254 15289 306
rect 15341 254 15351 306
rect 15279 244 15351 254
rect 29067 306 29139 316
rect 29067 254 29077 306
rect 29129 254 29139 306
rect 29067 244 29139 254
rect 29436 86 29508 96
rect 29436 34 29446 86
rect 29498 34 29508 86
rect 29436 24 29508 34
<< via1 >>
rect 29446 13911 29498 13920
rect 29446 13877 29455 13911
rect 29455 13877 29489 13911
rect 29489 13877 29498 13911
rect 29446 13868 29498 13877
rect 8644 13648 8696 13700
rect 13240 13648 13292 13700
rect 27028 13648 27080 13700
rect 4048 13468 4100 13520
rect 952 13288 1004 13340
rect 17836 13468 17888 13520
rect 22432 13468 22484 13520
rect 403 7801 455 7853
rect 1501 7621 1553 7673
rect 1999 7441 2051 7493
rect 6595 7441 6647 7493
rect 6097 7261 6149 7313
rect 11191 7441 11243 7493
rect 15787 7441 15839 7493
rect 20383 7441 20435 7493
rect 24979 7441 25031 7493
rect 19885 7261 19937 7313
rect 24481 7261 24533 7313
rect 10693 7081 10745 7133
rect 15289 7081 15341 7133
rect 29077 7081 29129 7133
rect 29446 6904 29498 6913
rect 29446 6870 29455 6904
rect 29455 6870 29489 6904
rect 29489 6870 29498 6904
rect 29446 6861 29498 6870
rect 8644 6641 8696 6693
rect 13240 6641 13292 6693
rect 27028 6641 27080 6693
rect 4048 6461 4100 6513
rect 952 6281 1004 6333
rect 17836 6461 17888 6513
rect 22432 6461 22484 6513
rect 403 794 455 846
rect 1501 614 1553 666
rect 1999 614 2051 666
rect 6595 614 6647 666
rect 6097 434 6149 486
rect 11191 614 11243 666
rect 15787 614 15839 666
rect 20383 614 20435 666
rect 24979 614 25031 666
rect 19885 434 19937 486
rect 24481 434 24533 486
rect 10693 254 10745 306
rect 15289 254 15341 306
rect 29077 254 29129 306
rect 29446 77 29498 86
rect 29446 43 29455 77
rect 29455 43 29489 77
rect 29489 43 29498 77
rect 29446 34 29498 43
<< metal2 >>
rect 29472 13930 29652 13944
rect 29436 13920 29652 13930
rect 29436 13868 29446 13920
rect 29498 13868 29652 13920
rect 29436 13858 29652 13868
rect 29472 13844 29652 13858
rect 8634 13704 8706 13710
rect 13230 13704 13302 13710
rect 27018 13704 27090 13710
rect 8610 13700 29652 13704
rect 8610 13648 8644 13700
rect 8696 13648 13240 13700
rect 13292 13648 27028 13700
rect 27080 13648 29652 13700
rect 8610 13644 29652 13648
rect 8634 13638 8706 13644
rect 13230 13638 13302 13644
rect 27018 13638 27090 13644
rect 4038 13524 4110 13530
rect 17826 13524 17898 13530
rect 22422 13524 22494 13530
rect 4014 13520 29652 13524
rect 4014 13468 4048 13520
rect 4100 13468 17836 13520
rect 17888 13468 22432 13520
rect 22484 13468 29652 13520
rect 4014 13464 29652 13468
rect 4038 13458 4110 13464
rect 17826 13458 17898 13464
rect 22422 13458 22494 13464
rect 942 13344 1014 13350
rect 918 13340 29652 13344
rect 918 13288 952 13340
rect 1004 13288 29652 13340
rect 918 13284 29652 13288
rect 942 13278 1014 13284
rect 369 7853 29652 7877
rect 369 7801 403 7853
rect 455 7801 29652 7853
rect 369 7777 29652 7801
rect 1491 7677 1563 7683
rect 1467 7673 29652 7677
rect 1467 7621 1501 7673
rect 1553 7621 29652 7673
rect 1467 7617 29652 7621
rect 1491 7611 1563 7617
rect 1989 7497 2061 7503
rect 6585 7497 6657 7503
rect 11181 7497 11253 7503
rect 15777 7497 15849 7503
rect 20373 7497 20445 7503
rect 24969 7497 25041 7503
rect 1965 7493 29652 7497
rect 1965 7441 1999 7493
rect 2051 7441 6595 7493
rect 6647 7441 11191 7493
rect 11243 7441 15787 7493
rect 15839 7441 20383 7493
rect 20435 7441 24979 7493
rect 25031 7441 29652 7493
rect 1965 7437 29652 7441
rect 1989 7431 2061 7437
rect 6585 7431 6657 7437
rect 11181 7431 11253 7437
rect 15777 7431 15849 7437
rect 20373 7431 20445 7437
rect 24969 7431 25041 7437
rect 6087 7317 6159 7323
rect 19875 7317 19947 7323
rect 24471 7317 24543 7323
rect 6063 7313 29652 7317
rect 6063 7261 6097 7313
rect 6149 7261 19885 7313
rect 19937 7261 24481 7313
rect 24533 7261 29652 7313
rect 6063 7257 29652 7261
rect 6087 7251 6159 7257
rect 19875 7251 19947 7257
rect 24471 7251 24543 7257
rect 10683 7137 10755 7143
rect 15279 7137 15351 7143
rect 29067 7137 29139 7143
rect 10659 7133 29652 7137
rect 10659 7081 10693 7133
rect 10745 7081 15289 7133
rect 15341 7081 29077 7133
rect 29129 7081 29652 7133
rect 10659 7077 29652 7081
rect 10683 7071 10755 7077
rect 15279 7071 15351 7077
rect 29067 7071 29139 7077
rect 29472 6923 29652 6937
rect 29436 6913 29652 6923
rect 29436 6861 29446 6913
rect 29498 6861 29652 6913
rect 29436 6851 29652 6861
rect 29472 6837 29652 6851
rect 8634 6697 8706 6703
rect 13230 6697 13302 6703
rect 27018 6697 27090 6703
rect 8610 6693 29652 6697
rect 8610 6641 8644 6693
rect 8696 6641 13240 6693
rect 13292 6641 27028 6693
rect 27080 6641 29652 6693
rect 8610 6637 29652 6641
rect 8634 6631 8706 6637
rect 13230 6631 13302 6637
rect 27018 6631 27090 6637
rect 4038 6517 4110 6523
rect 17826 6517 17898 6523
rect 22422 6517 22494 6523
rect 4014 6513 29652 6517
rect 4014 6461 4048 6513
rect 4100 6461 17836 6513
rect 17888 6461 22432 6513
rect 22484 6461 29652 6513
rect 4014 6457 29652 6461
rect 4038 6451 4110 6457
rect 17826 6451 17898 6457
rect 22422 6451 22494 6457
rect 942 6337 1014 6343
rect 918 6333 29652 6337
rect 918 6281 952 6333
rect 1004 6281 29652 6333
rect 918 6277 29652 6281
rect 942 6271 1014 6277
rect 369 846 29652 870
rect 369 794 403 846
rect 455 794 29652 846
rect 369 770 29652 794
rect 1491 670 1563 676
rect 1989 670 2061 676
rect 6585 670 6657 676
rect 11181 670 11253 676
rect 15777 670 15849 676
rect 20373 670 20445 676
rect 24969 670 25041 676
rect 1467 666 29652 670
rect 1467 614 1501 666
rect 1553 614 1999 666
rect 2051 614 6595 666
rect 6647 614 11191 666
rect 11243 614 15787 666
rect 15839 614 20383 666
rect 20435 614 24979 666
rect 25031 614 29652 666
rect 1467 610 29652 614
rect 1491 604 1563 610
rect 1989 604 2061 610
rect 6585 604 6657 610
rect 11181 604 11253 610
rect 15777 604 15849 610
rect 20373 604 20445 610
rect 24969 604 25041 610
rect 6087 490 6159 496
rect 19875 490 19947 496
rect 24471 490 24543 496
rect 6063 486 29652 490
rect 6063 434 6097 486
rect 6149 434 19885 486
rect 19937 434 24481 486
rect 24533 434 29652 486
rect 6063 430 29652 434
rect 6087 424 6159 430
rect 19875 424 19947 430
rect 24471 424 24543 430
rect 10683 310 10755 316
rect 15279 310 15351 316
rect 29067 310 29139 316
rect 10659 306 29652 310
rect 10659 254 10693 306
rect 10745 254 15289 306
rect 15341 254 29077 306
rect 29129 254 29652 306
rect 10659 250 29652 254
rect 10683 244 10755 250
rect 15279 244 15351 250
rect 29067 244 29139 250
rect 29472 96 29652 110
rect 29436 86 29652 96
rect 29436 34 29446 86
rect 29498 34 29652 86
rect 29436 24 29652 34
rect 29472 10 29652 24
use bg_pfet_w24_l5  M0_7
timestamp 1700000000
transform 1 0 978 0 1 10463
box -594 -2498 594 2464
use bg_pfet_w12_l5  M4_0
timestamp 1700000000
transform 1 0 978 0 1 2256
box -594 -1298 594 1264
use bg_pfet_w25_l20  MP1_2
timestamp 1700000000
transform 1 0 8670 0 1 3556
box -2094 -2598 2094 2564
use bg_pfet_w25_l20  MP1_3
timestamp 1700000000
transform 1 0 13266 0 1 3556
box -2094 -2598 2094 2564
use bg_pfet_w25_l20  MP1_6
timestamp 1700000000
transform 1 0 27054 0 1 3556
box -2094 -2598 2094 2564
use bg_pfet_w25_l20  MP1_8
timestamp 1700000000
transform 1 0 4074 0 1 10563
box -2094 -2598 2094 2564
use bg_pfet_w25_l20  MP1_11
timestamp 1700000000
transform 1 0 17862 0 1 10563
box -2094 -2598 2094 2564
use bg_pfet_w25_l20  MP1_12
timestamp 1700000000
transform 1 0 22458 0 1 10563
box -2094 -2598 2094 2564
use bg_pfet_w25_l20  MP2_1
timestamp 1700000000
transform 1 0 4074 0 1 3556
box -2094 -2598 2094 2564
use bg_pfet_w25_l20  MP2_4
timestamp 1700000000
transform 1 0 17862 0 1 3556
box -2094 -2598 2094 2564
use bg_pfet_w25_l20  MP2_5
timestamp 1700000000
transform 1 0 22458 0 1 3556
box -2094 -2598 2094 2564
use bg_pfet_w25_l20  MP2_9
timestamp 1700000000
transform 1 0 8670 0 1 10563
box -2094 -2598 2094 2564
use bg_pfet_w25_l20  MP2_10
timestamp 1700000000
transform 1 0 13266 0 1 10563
box -2094 -2598 2094 2564
use bg_pfet_w25_l20  MP2_13
timestamp 1700000000
transform 1 0 27054 0 1 10563
box -2094 -2598 2094 2564
<< properties >>
string blocktype mosp
string devices M4_0 MP2_1 MP1_2 MP1_3 MP2_4 MP2_5 MP1_6 M0_7 MP1_8 MP2_9 MP2_10 MP1_11 MP1_12 MP2_13
string ring 0 0 29532 13954 120 n mv
<< end >>
