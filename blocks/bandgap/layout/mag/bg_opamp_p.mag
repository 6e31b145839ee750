magic
tech sky130A
magscale 1 2
timestamp 1700000000
<< checkpaint >>
rect -876 -482 28812 13667
<< nwell >>
rect -120 -120 28056 13174
<< mvnsubdiff >>
rect 0 13011 27936 13054
rect 0 12977 40 13011
rect 27896 12977 27936 13011
rect 0 12934 27936 12977
rect 0 12834 120 12934
rect 0 220 43 12834
rect 77 6587 120 12834
rect 4716 12834 4836 12934
rect 4716 6687 4759 12834
rect 4793 6687 4836 12834
rect 4716 6587 4836 6687
rect 9312 12834 9432 12934
rect 9312 6687 9355 12834
rect 9389 6687 9432 12834
rect 9312 6587 9432 6687
rect 13908 12834 14028 12934
rect 13908 6687 13951 12834
rect 13985 6687 14028 12834
rect 13908 6587 14028 6687
rect 18504 12834 18624 12934
rect 18504 6687 18547 12834
rect 18581 6687 18624 12834
rect 18504 6587 18624 6687
rect 23100 12834 23220 12934
rect 23100 6687 23143 12834
rect 23177 6687 23220 12834
rect 23100 6587 23220 6687
rect 27816 12834 27936 12934
rect 27816 6587 27859 12834
rect 77 6544 27859 6587
rect 77 6510 220 6544
rect 27716 6510 27859 6544
rect 77 6467 27859 6510
rect 77 220 120 6467
rect 0 120 120 220
rect 4716 6367 4836 6467
rect 4716 220 4759 6367
rect 4793 220 4836 6367
rect 4716 120 4836 220
rect 9312 6367 9432 6467
rect 9312 220 9355 6367
rect 9389 220 9432 6367
rect 9312 120 9432 220
rect 13908 6367 14028 6467
rect 13908 220 13951 6367
rect 13985 220 14028 6367
rect 13908 120 14028 220
rect 18504 6367 18624 6467
rect 18504 220 18547 6367
rect 18581 220 18624 6367
rect 18504 120 18624 220
rect 23100 6367 23220 6467
rect 23100 220 23143 6367
rect 23177 220 23220 6367
rect 23100 120 23220 220
rect 27816 220 27859 6467
rect 27893 220 27936 12834
rect 27816 120 27936 220
rect 0 77 27936 120
rect 0 43 40 77
rect 27896 43 27936 77
rect 0 0 27936 43
<< mvnsubdiffcont >>
rect 40 12977 27896 13011
rect 43 220 77 12834
rect 4759 6687 4793 12834
rect 9355 6687 9389 12834
rect 13951 6687 13985 12834
rect 18547 6687 18581 12834
rect 23143 6687 23177 12834
rect 220 6510 27716 6544
rect 4759 220 4793 6367
rect 9355 220 9389 6367
rect 13951 220 13985 6367
rect 18547 220 18581 6367
rect 23143 220 23177 6367
rect 27859 220 27893 12834
rect 40 43 27896 77
<< locali >>
rect 0 13011 27936 13054
rect 0 12977 40 13011
rect 27896 12977 27936 13011
rect 0 12934 27936 12977
rect 0 12834 120 12934
rect 0 220 43 12834
rect 77 6587 120 12834
rect 4716 12834 4836 12934
rect 4716 6687 4759 12834
rect 4793 6687 4836 12834
rect 4716 6587 4836 6687
rect 9312 12834 9432 12934
rect 9312 6687 9355 12834
rect 9389 6687 9432 12834
rect 9312 6587 9432 6687
rect 13908 12834 14028 12934
rect 13908 6687 13951 12834
rect 13985 6687 14028 12834
rect 13908 6587 14028 6687
rect 18504 12834 18624 12934
rect 18504 6687 18547 12834
rect 18581 6687 18624 12834
rect 18504 6587 18624 6687
rect 23100 12834 23220 12934
rect 23100 6687 23143 12834
rect 23177 6687 23220 12834
rect 23100 6587 23220 6687
rect 27816 12834 27936 12934
rect 27816 6587 27859 12834
rect 77 6544 27859 6587
rect 77 6510 220 6544
rect 27716 6510 27859 6544
rect 77 6467 27859 6510
rect 77 220 120 6467
rect 0 120 120 220
rect 4716 6367 4836 6467
rect 4716 220 4759 6367
rect 4793 220 4836 6367
rect 4716 120 4836 220
rect 9312 6367 9432 6467
rect 9312 220 9355 6367
rect 9389 220 9432 6367
rect 9312 120 9432 220
rect 13908 6367 14028 6467
rect 13908 220 13951 6367
rect 13985 220 14028 6367
rect 13908 120 14028 220
rect 18504 6367 18624 6467
rect 18504 220 18547 6367
rect 18581 220 18624 6367
rect 18504 120 18624 220
rect 23100 6367 23220 6467
rect 23100 220 23143 6367
rect 23177 220 23220 6367
rect 23100 120 23220 220
rect 27816 220 27859 6467
rect 27893 220 27936 12834
rect 27816 120 27936 220
rect 0 77 27936 120
rect 0 43 40 77
rect 27896 43 27936 77
rect 0 0 27936 43
<< viali >>
rect 27859 12977 27893 13011
rect 27859 6510 27893 6544
rect 27859 43 27893 77
<< metal1 >>
rect 27840 13020 27912 13030
rect 27840 12968 27850 13020
rect 27902 12968 27912 13020
rect 27840 12958 27912 12968
rect 7038 12800 7110 12810
rect 7038 12748 7048 12800
rect 7100 12748 7110 12800
rect 7038 12738 7110 12748
rect 11634 12800 11706 12810
rect 11634 12748 11644 12800
rect 11696 12748 11706 12800
rect 11634 12738 11706 12748
rect 25422 12800 25494 12810
rect 25422 12748 25432 12800
rect 25484 12748 25494 12800
rect 25422 12738 25494 12748
rect 2442 12620 2514 12630
rect 2442 12568 2452 12620
rect 2504 12568 2514 12620
rect 2442 12558 2514 12568
rect 2448 12354 2508 12558
rect 7044 12354 7104 12738
rect 11640 12354 11700 12738
rect 16230 12620 16302 12630
rect 16230 12568 16240 12620
rect 16292 12568 16302 12620
rect 16230 12558 16302 12568
rect 20826 12620 20898 12630
rect 20826 12568 20836 12620
rect 20888 12568 20898 12620
rect 20826 12558 20898 12568
rect 16236 12354 16296 12558
rect 20832 12354 20892 12558
rect 25428 12354 25488 12738
rect 399 7143 459 7367
rect 393 7133 465 7143
rect 393 7081 403 7133
rect 455 7081 465 7133
rect 393 7071 465 7081
rect 4497 6963 4557 7367
rect 4995 7143 5055 7367
rect 4989 7133 5061 7143
rect 4989 7081 4999 7133
rect 5051 7081 5061 7133
rect 4989 7071 5061 7081
rect 4491 6953 4563 6963
rect 4491 6901 4501 6953
rect 4553 6901 4563 6953
rect 4491 6891 4563 6901
rect 9093 6783 9153 7367
rect 9591 7143 9651 7367
rect 9585 7133 9657 7143
rect 9585 7081 9595 7133
rect 9647 7081 9657 7133
rect 9585 7071 9657 7081
rect 13689 6783 13749 7367
rect 14187 7143 14247 7367
rect 14181 7133 14253 7143
rect 14181 7081 14191 7133
rect 14243 7081 14253 7133
rect 14181 7071 14253 7081
rect 18285 6963 18345 7367
rect 18783 7143 18843 7367
rect 18777 7133 18849 7143
rect 18777 7081 18787 7133
rect 18839 7081 18849 7133
rect 18777 7071 18849 7081
rect 22881 6963 22941 7367
rect 23379 7143 23439 7367
rect 23373 7133 23445 7143
rect 23373 7081 23383 7133
rect 23435 7081 23445 7133
rect 23373 7071 23445 7081
rect 18279 6953 18351 6963
rect 18279 6901 18289 6953
rect 18341 6901 18351 6953
rect 18279 6891 18351 6901
rect 22875 6953 22947 6963
rect 22875 6901 22885 6953
rect 22937 6901 22947 6953
rect 22875 6891 22947 6901
rect 27477 6783 27537 7367
rect 9087 6773 9159 6783
rect 9087 6721 9097 6773
rect 9149 6721 9159 6773
rect 9087 6711 9159 6721
rect 13683 6773 13755 6783
rect 13683 6721 13693 6773
rect 13745 6721 13755 6773
rect 13683 6711 13755 6721
rect 27471 6773 27543 6783
rect 27471 6721 27481 6773
rect 27533 6721 27543 6773
rect 27471 6711 27543 6721
rect 27840 6553 27912 6563
rect 27840 6501 27850 6553
rect 27902 6501 27912 6553
rect 27840 6491 27912 6501
rect 7038 6333 7110 6343
rect 7038 6281 7048 6333
rect 7100 6281 7110 6333
rect 7038 6271 7110 6281
rect 11634 6333 11706 6343
rect 11634 6281 11644 6333
rect 11696 6281 11706 6333
rect 11634 6271 11706 6281
rect 25422 6333 25494 6343
rect 25422 6281 25432 6333
rect 25484 6281 25494 6333
rect 25422 6271 25494 6281
rect 2442 6153 2514 6163
rect 2442 6101 2452 6153
rect 2504 6101 2514 6153
rect 2442 6091 2514 6101
rect 2448 5887 2508 6091
rect 7044 5887 7104 6271
rect 11640 5887 11700 6271
rect 16230 6153 16302 6163
rect 16230 6101 16240 6153
rect 16292 6101 16302 6153
rect 16230 6091 16302 6101
rect 20826 6153 20898 6163
rect 20826 6101 20836 6153
rect 20888 6101 20898 6153
rect 20826 6091 20898 6101
rect 16236 5887 16296 6091
rect 20832 5887 20892 6091
rect 25428 5887 25488 6271
rect 399 676 459 900
rect 393 666 465 676
rect 393 614 403 666
rect 455 614 465 666
rect 393 604 465 614
rect 4497 496 4557 900
rect 4995 676 5055 900
rect 4989 666 5061 676
rect 4989 614 4999 666
rect 5051 614 5061 666
rect 4989 604 5061 614
rect 4491 486 4563 496
rect 4491 434 4501 486
rect 4553 434 4563 486
rect 4491 424 4563 434
rect 9093 316 9153 900
rect 9591 676 9651 900
rect 9585 666 9657 676
rect 9585 614 9595 666
rect 9647 614 9657 666
rect 9585 604 9657 614
rect 13689 316 13749 900
rect 14187 676 14247 900
rect 14181 666 14253 676
rect 14181 614 14191 666
rect 14243 614 14253 666
rect 14181 604 14253 614
rect 18285 496 18345 900
rect 18783 676 18843 900
rect 18777 666 18849 676
rect 18777 614 18787 666
rect 18839 614 18849 666
rect 18777 604 18849 614
rect 22881 496 22941 900
rect 23379 676 23439 900
rect 23373 666 23445 676
rect 23373 614 23383 666
rect 23435 614 23445 666
rect 23373 604 23445 614
rect 18279 486 18351 496
rect 18279 434 18289 486
rect 18341 434 18351 486
rect 18279 424 18351 434
rect 22875 486 22947 496
rect 22875 434 22885 486
rect 22937 434 22947 486
rect 22875 424 22947 434
rect 27477 316 27537 900
rect 9087 306 9159 316
rect 9087 254 9097 306
rect 9149 254 9159 306
rect 9087 244 9159 254
rect 13683 306 13755 316
rect 13683 254 13693 306
rect 13745 254 13755 306
rect 13683 244 13755 254
rect 27471 306 27543 316
rect 27471 254 27481 306
rect 27533 254 27543 306
rect 27471 244 27543 254
rect 27840 86 27912 96
rect 27840 34 27850 86
rect 27902 34 27912 86
rect 27840 24 27912 34
<< via1 >>
rect 27850 13011 27902 13020
rect 27850 12977 27859 13011
rect 27859 12977 27893 13011
rect 27893 12977 27902 13011
rect 27850 12968 27902 12977
rect 7048 12748 7100 12800
rect 11644 12748 11696 12800
rect 25432 12748 25484 12800
rect 2452 12568 2504 12620
rect 16240 12568 16292 12620
rect 20836 12568 20888 12620
rect 403 7081 455 7133
rect 4999 7081 5051 7133
rect 4501 6901 4553 6953
rect 9595 7081 9647 7133
rect 14191 7081 14243 7133
rect 18787 7081 18839 7133
rect 23383 7081 23435 7133
rect 18289 6901 18341 6953
rect 22885 6901 22937 6953
rect 9097 6721 9149 6773
rect 13693 6721 13745 6773
rect 27481 6721 27533 6773
rect 27850 6544 27902 6553
rect 27850 6510 27859 6544
rect 27859 6510 27893 6544
rect 27893 6510 27902 6544
rect 27850 6501 27902 6510
rect 7048 6281 7100 6333
rect 11644 6281 11696 6333
rect 25432 6281 25484 6333
rect 2452 6101 2504 6153
rect 16240 6101 16292 6153
rect 20836 6101 20888 6153
rect 403 614 455 666
rect 4999 614 5051 666
rect 4501 434 4553 486
rect 9595 614 9647 666
rect 14191 614 14243 666
rect 18787 614 18839 666
rect 23383 614 23435 666
rect 18289 434 18341 486
rect 22885 434 22937 486
rect 9097 254 9149 306
rect 13693 254 13745 306
rect 27481 254 27533 306
rect 27850 77 27902 86
rect 27850 43 27859 77
rect 27859 43 27893 77
rect 27893 43 27902 77
rect 27850 34 27902 43
<< metal2 >>
rect 27840 13024 27912 13030
rect 27840 13020 28056 13024
rect 27840 12968 27850 13020
rect 27902 12968 28056 13020
rect 27840 12964 28056 12968
rect 27840 12958 27912 12964
rect 7038 12804 7110 12810
rect 11634 12804 11706 12810
rect 25422 12804 25494 12810
rect 7014 12800 28056 12804
rect 7014 12748 7048 12800
rect 7100 12748 11644 12800
rect 11696 12748 25432 12800
rect 25484 12748 28056 12800
rect 7014 12744 28056 12748
rect 7038 12738 7110 12744
rect 11634 12738 11706 12744
rect 25422 12738 25494 12744
rect 2442 12624 2514 12630
rect 16230 12624 16302 12630
rect 20826 12624 20898 12630
rect 2418 12620 28056 12624
rect 2418 12568 2452 12620
rect 2504 12568 16240 12620
rect 16292 12568 20836 12620
rect 20888 12568 28056 12620
rect 2418 12564 28056 12568
rect 2442 12558 2514 12564
rect 16230 12558 16302 12564
rect 20826 12558 20898 12564
rect 393 7137 465 7143
rect 4989 7137 5061 7143
rect 9585 7137 9657 7143
rect 14181 7137 14253 7143
rect 18777 7137 18849 7143
rect 23373 7137 23445 7143
rect 369 7133 28056 7137
rect 369 7081 403 7133
rect 455 7081 4999 7133
rect 5051 7081 9595 7133
rect 9647 7081 14191 7133
rect 14243 7081 18787 7133
rect 18839 7081 23383 7133
rect 23435 7081 28056 7133
rect 369 7077 28056 7081
rect 393 7071 465 7077
rect 4989 7071 5061 7077
rect 9585 7071 9657 7077
rect 14181 7071 14253 7077
rect 18777 7071 18849 7077
rect 23373 7071 23445 7077
rect 4491 6957 4563 6963
rect 18279 6957 18351 6963
rect 22875 6957 22947 6963
rect 4467 6953 28056 6957
rect 4467 6901 4501 6953
rect 4553 6901 18289 6953
rect 18341 6901 22885 6953
rect 22937 6901 28056 6953
rect 4467 6897 28056 6901
rect 4491 6891 4563 6897
rect 18279 6891 18351 6897
rect 22875 6891 22947 6897
rect 9087 6777 9159 6783
rect 13683 6777 13755 6783
rect 27471 6777 27543 6783
rect 9063 6773 28056 6777
rect 9063 6721 9097 6773
rect 9149 6721 13693 6773
rect 13745 6721 27481 6773
rect 27533 6721 28056 6773
rect 9063 6717 28056 6721
rect 9087 6711 9159 6717
rect 13683 6711 13755 6717
rect 27471 6711 27543 6717
rect 27840 6557 27912 6563
rect 27840 6553 28056 6557
rect 27840 6501 27850 6553
rect 27902 6501 28056 6553
rect 27840 6497 28056 6501
rect 27840 6491 27912 6497
rect 7038 6337 7110 6343
rect 11634 6337 11706 6343
rect 25422 6337 25494 6343
rect 7014 6333 28056 6337
rect 7014 6281 7048 6333
rect 7100 6281 11644 6333
rect 11696 6281 25432 6333
rect 25484 6281 28056 6333
rect 7014 6277 28056 6281
rect 7038 6271 7110 6277
rect 11634 6271 11706 6277
rect 25422 6271 25494 6277
rect 2442 6157 2514 6163
rect 16230 6157 16302 6163
rect 20826 6157 20898 6163
rect 2418 6153 28056 6157
rect 2418 6101 2452 6153
rect 2504 6101 16240 6153
rect 16292 6101 20836 6153
rect 20888 6101 28056 6153
rect 2418 6097 28056 6101
rect 2442 6091 2514 6097
rect 16230 6091 16302 6097
rect 20826 6091 20898 6097
rect 393 670 465 676
rect 4989 670 5061 676
rect 9585 670 9657 676
rect 14181 670 14253 676
rect 18777 670 18849 676
rect 23373 670 23445 676
rect 369 666 28056 670
rect 369 614 403 666
rect 455 614 4999 666
rect 5051 614 9595 666
rect 9647 614 14191 666
rect 14243 614 18787 666
rect 18839 614 23383 666
rect 23435 614 28056 666
rect 369 610 28056 614
rect 393 604 465 610
rect 4989 604 5061 610
rect 9585 604 9657 610
rect 14181 604 14253 610
rect 18777 604 18849 610
rect 23373 604 23445 610
rect 4491 490 4563 496
rect 18279 490 18351 496
rect 22875 490 22947 496
rect 4467 486 28056 490
rect 4467 434 4501 486
rect 4553 434 18289 486
rect 18341 434 22885 486
rect 22937 434 28056 486
rect 4467 430 28056 434
rect 4491 424 4563 430
rect 18279 424 18351 430
rect 22875 424 22947 430
rect 9087 310 9159 316
rect 13683 310 13755 316
rect 27471 310 27543 316
rect 9063 306 28056 310
rect 9063 254 9097 306
rect 9149 254 13693 306
rect 13745 254 27481 306
rect 27533 254 28056 306
rect 9063 250 28056 254
rect 9087 244 9159 250
rect 13683 244 13755 250
rect 27471 244 27543 250
rect 27840 90 27912 96
rect 27840 86 28056 90
rect 27840 34 27850 86
rect 27902 34 28056 86
rect 27840 30 28056 34
rect 27840 24 27912 30
use bg_pfet_w25_l20  MP1_1
timestamp 1700000000
transform 1 0 7074 0 1 3376
box -2094 -2598 2094 2564
use bg_pfet_w25_l20  MP1_2
timestamp 1700000000
transform 1 0 11670 0 1 3376
box -2094 -2598 2094 2564
use bg_pfet_w25_l20  MP1_5
timestamp 1700000000
transform 1 0 25458 0 1 3376
box -2094 -2598 2094 2564
use bg_pfet_w25_l20  MP1_6
timestamp 1700000000
transform 1 0 2478 0 1 9843
box -2094 -2598 2094 2564
use bg_pfet_w25_l20  MP1_9
timestamp 1700000000
transform 1 0 16266 0 1 9843
box -2094 -2598 2094 2564
use bg_pfet_w25_l20  MP1_10
timestamp 1700000000
transform 1 0 20862 0 1 9843
box -2094 -2598 2094 2564
use bg_pfet_w25_l20  MP2_0
timestamp 1700000000
transform 1 0 2478 0 1 3376
box -2094 -2598 2094 2564
use bg_pfet_w25_l20  MP2_3
timestamp 1700000000
transform 1 0 16266 0 1 3376
box -2094 -2598 2094 2564
use bg_pfet_w25_l20  MP2_4
timestamp 1700000000
transform 1 0 20862 0 1 3376
box -2094 -2598 2094 2564
use bg_pfet_w25_l20  MP2_7
timestamp 1700000000
transform 1 0 7074 0 1 9843
box -2094 -2598 2094 2564
use bg_pfet_w25_l20  MP2_8
timestamp 1700000000
transform 1 0 11670 0 1 9843
box -2094 -2598 2094 2564
use bg_pfet_w25_l20  MP2_11
timestamp 1700000000
transform 1 0 25458 0 1 9843
box -2094 -2598 2094 2564
<< properties >>
string blocktype mosp
string devices MP2_0 MP1_1 MP1_2 MP2_3 MP2_4 MP1_5 MP1_6 MP2_7 MP2_8 MP1_9 MP1_10 MP2_11
string ring 0 0 27936 13054 120 n mv
string ringnet tail
<< end >>
