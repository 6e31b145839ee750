magic
tech sky130A
magscale 1 2
timestamp 1797389226
<< checkpaint >>
rect -876 -482 28812 13667
<< nwell >>
rect -120 -120 28056 13174
<< mvnsubdiff >>
rect 0 13014 27936 13054
rect 0 13011 43 13014
rect 77 13011 27859 13014
rect 27893 13011 27936 13014
rect 0 12977 40 13011
rect 27896 12977 27936 13011
rect 0 6544 43 12977
rect 77 12954 27859 12977
rect 77 12934 4759 12954
rect 77 6587 120 12934
rect 4716 6587 4759 12934
rect 77 6567 4759 6587
rect 4793 12934 9355 12954
rect 4793 6587 4836 12934
rect 9312 6587 9355 12934
rect 4793 6567 9355 6587
rect 9389 12934 13951 12954
rect 9389 6587 9432 12934
rect 13908 6587 13951 12934
rect 9389 6567 13951 6587
rect 13985 12934 18547 12954
rect 13985 6587 14028 12934
rect 18504 6587 18547 12934
rect 13985 6567 18547 6587
rect 18581 12934 23143 12954
rect 18581 6587 18624 12934
rect 23100 6587 23143 12934
rect 18581 6567 23143 6587
rect 23177 12934 27859 12954
rect 23177 6587 23220 12934
rect 27816 6587 27859 12934
rect 23177 6567 27859 6587
rect 77 6544 27859 6567
rect 27893 6544 27936 12977
rect 0 6510 40 6544
rect 27896 6510 27936 6544
rect 0 77 43 6510
rect 77 6487 27859 6510
rect 77 6467 4759 6487
rect 77 120 120 6467
rect 4716 120 4759 6467
rect 77 100 4759 120
rect 4793 6467 9355 6487
rect 4793 120 4836 6467
rect 9312 120 9355 6467
rect 4793 100 9355 120
rect 9389 6467 13951 6487
rect 9389 120 9432 6467
rect 13908 120 13951 6467
rect 9389 100 13951 120
rect 13985 6467 18547 6487
rect 13985 120 14028 6467
rect 18504 120 18547 6467
rect 13985 100 18547 120
rect 18581 6467 23143 6487
rect 18581 120 18624 6467
rect 23100 120 23143 6467
rect 18581 100 23143 120
rect 23177 6467 27859 6487
rect 23177 120 23220 6467
rect 27816 120 27859 6467
rect 23177 100 27859 120
rect 77 77 27859 100
rect 27893 77 27936 6510
rect 0 43 40 77
rect 27896 43 27936 77
rect 0 40 43 43
rect 77 40 27859 43
rect 27893 40 27936 43
rect 0 0 27936 40
<< mvnsubdiffcont >>
rect 43 13011 77 13014
rect 27859 13011 27893 13014
rect 40 12977 27896 13011
rect 43 6544 77 12977
rect 4759 6567 4793 12954
rect 9355 6567 9389 12954
rect 13951 6567 13985 12954
rect 18547 6567 18581 12954
rect 23143 6567 23177 12954
rect 27859 6544 27893 12977
rect 40 6510 27896 6544
rect 43 77 77 6510
rect 4759 100 4793 6487
rect 9355 100 9389 6487
rect 13951 100 13985 6487
rect 18547 100 18581 6487
rect 23143 100 23177 6487
rect 27859 77 27893 6510
rect 40 43 27896 77
rect 43 40 77 43
rect 27859 40 27893 43
<< locali >>
rect 0 13024 27936 13054
rect 0 13014 27846 13024
rect 0 13011 43 13014
rect 77 13011 27846 13014
rect 0 12977 40 13011
rect 0 6544 43 12977
rect 77 12964 27846 12977
rect 27906 12964 27936 13024
rect 77 12954 27859 12964
rect 77 12934 4759 12954
rect 77 6587 120 12934
rect 4716 6587 4759 12934
rect 77 6567 4759 6587
rect 4793 12934 9355 12954
rect 4793 6587 4836 12934
rect 9312 6587 9355 12934
rect 4793 6567 9355 6587
rect 9389 12934 13951 12954
rect 9389 6587 9432 12934
rect 13908 6587 13951 12934
rect 9389 6567 13951 6587
rect 13985 12934 18547 12954
rect 13985 6587 14028 12934
rect 18504 6587 18547 12934
rect 13985 6567 18547 6587
rect 18581 12934 23143 12954
rect 18581 6587 18624 12934
rect 23100 6587 23143 12934
rect 18581 6567 23143 6587
rect 23177 12934 27859 12954
rect 23177 6587 23220 12934
rect 27816 6587 27859 12934
rect 23177 6567 27859 6587
rect 77 6557 27859 6567
rect 27893 6557 27936 12964
rect 77 6544 27846 6557
rect 0 6510 40 6544
rect 0 77 43 6510
rect 77 6497 27846 6510
rect 27906 6497 27936 6557
rect 77 6487 27859 6497
rect 77 6467 4759 6487
rect 77 120 120 6467
rect 4716 120 4759 6467
rect 77 100 4759 120
rect 4793 6467 9355 6487
rect 4793 120 4836 6467
rect 9312 120 9355 6467
rect 4793 100 9355 120
rect 9389 6467 13951 6487
rect 9389 120 9432 6467
rect 13908 120 13951 6467
rect 9389 100 13951 120
rect 13985 6467 18547 6487
rect 13985 120 14028 6467
rect 18504 120 18547 6467
rect 13985 100 18547 120
rect 18581 6467 23143 6487
rect 18581 120 18624 6467
rect 23100 120 23143 6467
rect 18581 100 23143 120
rect 23177 6467 27859 6487
rect 23177 120 23220 6467
rect 27816 120 27859 6467
rect 23177 100 27859 120
rect 77 90 27859 100
rect 27893 90 27936 6497
rect 77 77 27846 90
rect 0 43 40 77
rect 0 40 43 43
rect 77 40 27846 43
rect 0 30 27846 40
rect 27906 30 27936 90
rect 0 0 27936 30
<< viali >>
rect 27846 13014 27906 13024
rect 27846 13011 27859 13014
rect 27859 13011 27893 13014
rect 27893 13011 27906 13014
rect 27846 12977 27896 13011
rect 27896 12977 27906 13011
rect 27846 12964 27859 12977
rect 27859 12964 27893 12977
rect 27893 12964 27906 12977
rect 27846 6544 27859 6557
rect 27859 6544 27893 6557
rect 27893 6544 27906 6557
rect 27846 6510 27896 6544
rect 27896 6510 27906 6544
rect 27846 6497 27859 6510
rect 27859 6497 27893 6510
rect 27893 6497 27906 6510
rect 27846 77 27859 90
rect 27859 77 27893 90
rect 27893 77 27906 90
rect 27846 43 27896 77
rect 27896 43 27906 77
rect 27846 40 27859 43
rect 27859 40 27893 43
rect 27893 40 27906 43
rect 27846 30 27906 40
<< metal1 >>
rect 2448 12354 2508 12562
rect 7044 12354 7104 12742
rect 11640 12354 11700 12742
rect 16236 12354 16296 12562
rect 20832 12354 20892 12562
rect 25428 12354 25488 12742
rect 399 7139 459 7367
rect 4497 6959 4557 7367
rect 4995 7139 5055 7367
rect 9093 6779 9153 7367
rect 9591 7139 9651 7367
rect 13689 6779 13749 7367
rect 14187 7139 14247 7367
rect 18285 6959 18345 7367
rect 18783 7139 18843 7367
rect 22881 6959 22941 7367
rect 23379 7139 23439 7367
rect 27477 6779 27537 7367
rect 2448 5887 2508 6095
rect 7044 5887 7104 6275
rect 11640 5887 11700 6275
rect 16236 5887 16296 6095
rect 20832 5887 20892 6095
rect 25428 5887 25488 6275
rect 399 672 459 900
rect 4497 492 4557 900
rect 4995 672 5055 900
rect 9093 312 9153 900
rect 9591 672 9651 900
rect 13689 312 13749 900
rect 14187 672 14247 900
rect 18285 492 18345 900
rect 18783 672 18843 900
rect 22881 492 22941 900
rect 23379 672 23439 900
rect 27477 312 27537 900
<< via1 >>
rect 27844 13024 27908 13026
rect 27844 12964 27846 13024
rect 27846 12964 27906 13024
rect 27906 12964 27908 13024
rect 27844 12962 27908 12964
rect 7042 12742 7106 12806
rect 11638 12742 11702 12806
rect 25426 12742 25490 12806
rect 2446 12562 2510 12626
rect 16234 12562 16298 12626
rect 20830 12562 20894 12626
rect 397 7075 461 7139
rect 4993 7075 5057 7139
rect 4495 6895 4559 6959
rect 9589 7075 9653 7139
rect 14185 7075 14249 7139
rect 18781 7075 18845 7139
rect 23377 7075 23441 7139
rect 18283 6895 18347 6959
rect 22879 6895 22943 6959
rect 9091 6715 9155 6779
rect 13687 6715 13751 6779
rect 27475 6715 27539 6779
rect 27844 6557 27908 6559
rect 27844 6497 27846 6557
rect 27846 6497 27906 6557
rect 27906 6497 27908 6557
rect 27844 6495 27908 6497
rect 7042 6275 7106 6339
rect 11638 6275 11702 6339
rect 25426 6275 25490 6339
rect 2446 6095 2510 6159
rect 16234 6095 16298 6159
rect 20830 6095 20894 6159
rect 397 608 461 672
rect 4993 608 5057 672
rect 4495 428 4559 492
rect 9589 608 9653 672
rect 14185 608 14249 672
rect 18781 608 18845 672
rect 23377 608 23441 672
rect 18283 428 18347 492
rect 22879 428 22943 492
rect 9091 248 9155 312
rect 13687 248 13751 312
rect 27475 248 27539 312
rect 27844 90 27908 92
rect 27844 30 27846 90
rect 27846 30 27906 90
rect 27906 30 27908 90
rect 27844 28 27908 30
<< metal2 >>
rect 27876 13026 28056 13044
rect 27908 12962 28056 13026
rect 27876 12944 28056 12962
rect 7014 12744 7042 12804
rect 7106 12744 11638 12804
rect 11702 12744 25426 12804
rect 25490 12744 28056 12804
rect 2418 12564 2446 12624
rect 2510 12564 16234 12624
rect 16298 12564 20830 12624
rect 20894 12564 28056 12624
rect 369 7077 397 7137
rect 461 7077 4993 7137
rect 5057 7077 9589 7137
rect 9653 7077 14185 7137
rect 14249 7077 18781 7137
rect 18845 7077 23377 7137
rect 23441 7077 28056 7137
rect 4467 6897 4495 6957
rect 4559 6897 18283 6957
rect 18347 6897 22879 6957
rect 22943 6897 28056 6957
rect 9063 6717 9091 6777
rect 9155 6717 13687 6777
rect 13751 6717 27475 6777
rect 27539 6717 28056 6777
rect 27876 6559 28056 6577
rect 27908 6495 28056 6559
rect 27876 6477 28056 6495
rect 7014 6277 7042 6337
rect 7106 6277 11638 6337
rect 11702 6277 25426 6337
rect 25490 6277 28056 6337
rect 2418 6097 2446 6157
rect 2510 6097 16234 6157
rect 16298 6097 20830 6157
rect 20894 6097 28056 6157
rect 369 610 397 670
rect 461 610 4993 670
rect 5057 610 9589 670
rect 9653 610 14185 670
rect 14249 610 18781 670
rect 18845 610 23377 670
rect 23441 610 28056 670
rect 4467 430 4495 490
rect 4559 430 18283 490
rect 18347 430 22879 490
rect 22943 430 28056 490
rect 9063 250 9091 310
rect 9155 250 13687 310
rect 13751 250 27475 310
rect 27539 250 28056 310
rect 27876 92 28056 110
rect 27908 28 28056 92
rect 27876 10 28056 28
use bg_pfet_w25_l20  MP1_0
timestamp 1797389226
transform 1 0 2478 0 1 9843
box -2094 -2598 2094 2564
use bg_pfet_w25_l20  MP1_1
timestamp 1797389226
transform 1 0 7074 0 1 3376
box -2094 -2598 2094 2564
use bg_pfet_w25_l20  MP1_2
timestamp 1797389226
transform 1 0 11670 0 1 3376
box -2094 -2598 2094 2564
use bg_pfet_w25_l20  MP1_3
timestamp 1797389226
transform 1 0 16266 0 1 9843
box -2094 -2598 2094 2564
use bg_pfet_w25_l20  MP1_4
timestamp 1797389226
transform 1 0 20862 0 1 9843
box -2094 -2598 2094 2564
use bg_pfet_w25_l20  MP1_5
timestamp 1797389226
transform 1 0 25458 0 1 3376
box -2094 -2598 2094 2564
use bg_pfet_w25_l20  MP2_0
timestamp 1797389226
transform 1 0 2478 0 1 3376
box -2094 -2598 2094 2564
use bg_pfet_w25_l20  MP2_1
timestamp 1797389226
transform 1 0 7074 0 1 9843
box -2094 -2598 2094 2564
use bg_pfet_w25_l20  MP2_2
timestamp 1797389226
transform 1 0 11670 0 1 9843
box -2094 -2598 2094 2564
use bg_pfet_w25_l20  MP2_3
timestamp 1797389226
transform 1 0 16266 0 1 3376
box -2094 -2598 2094 2564
use bg_pfet_w25_l20  MP2_4
timestamp 1797389226
transform 1 0 20862 0 1 3376
box -2094 -2598 2094 2564
use bg_pfet_w25_l20  MP2_5
timestamp 1797389226
transform 1 0 25458 0 1 9843
box -2094 -2598 2094 2564
<< properties >>
string blocktype mosp
string devices MP2_0 MP1_1 MP1_2 MP2_3 MP2_4 MP1_5 MP1_0 MP2_1 MP2_2 MP1_3 MP1_4 MP2_5
string ring 0 0 27936 13054 120 n mv
<< end >>
