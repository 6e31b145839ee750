magic
tech sky130A
magscale 1 2
timestamp 1797389226
<< checkpaint >>
rect -840 -626 37968 9544
<< mvpsubdiff >>
rect 0 8714 37128 8754
rect 0 8711 43 8714
rect 77 8711 37051 8714
rect 37085 8711 37128 8714
rect 0 8677 40 8711
rect 37088 8677 37128 8711
rect 0 5473 43 8677
rect 77 8654 37051 8677
rect 77 8634 4759 8654
rect 77 5516 120 8634
rect 4716 5516 4759 8634
rect 77 5496 4759 5516
rect 4793 8634 9355 8654
rect 4793 5516 4836 8634
rect 9312 5516 9355 8634
rect 4793 5496 9355 5516
rect 9389 8634 13951 8654
rect 9389 5516 9432 8634
rect 13908 5516 13951 8634
rect 9389 5496 13951 5516
rect 13985 8634 18547 8654
rect 13985 5516 14028 8634
rect 18504 5516 18547 8634
rect 13985 5496 18547 5516
rect 18581 8634 23143 8654
rect 18581 5516 18624 8634
rect 23100 5516 23143 8634
rect 18581 5496 23143 5516
rect 23177 8634 27739 8654
rect 23177 5516 23220 8634
rect 27696 5516 27739 8634
rect 23177 5496 27739 5516
rect 27773 8634 32335 8654
rect 27773 5516 27816 8634
rect 32292 5516 32335 8634
rect 27773 5496 32335 5516
rect 32369 8634 37051 8654
rect 32369 5516 32412 8634
rect 37008 5516 37051 8634
rect 32369 5496 37051 5516
rect 77 5473 37051 5496
rect 37085 5473 37128 8677
rect 0 5439 40 5473
rect 37088 5439 37128 5473
rect 0 2775 43 5439
rect 77 5416 37051 5439
rect 77 5396 4759 5416
rect 77 2818 120 5396
rect 4716 2818 4759 5396
rect 77 2798 4759 2818
rect 4793 5396 9355 5416
rect 4793 2818 4836 5396
rect 9312 2818 9355 5396
rect 4793 2798 9355 2818
rect 9389 5396 13951 5416
rect 9389 2818 9432 5396
rect 13908 2818 13951 5396
rect 9389 2798 13951 2818
rect 13985 5396 18547 5416
rect 13985 2818 14028 5396
rect 18504 2818 18547 5396
rect 13985 2798 18547 2818
rect 18581 5396 23143 5416
rect 18581 2818 18624 5396
rect 23100 2818 23143 5396
rect 18581 2798 23143 2818
rect 23177 5396 27739 5416
rect 23177 2818 23220 5396
rect 27696 2818 27739 5396
rect 23177 2798 27739 2818
rect 27773 5396 32335 5416
rect 27773 2818 27816 5396
rect 32292 2818 32335 5396
rect 27773 2798 32335 2818
rect 32369 5396 37051 5416
rect 32369 2818 32412 5396
rect 37008 2818 37051 5396
rect 32369 2798 37051 2818
rect 77 2775 37051 2798
rect 37085 2775 37128 5439
rect 0 2741 40 2775
rect 37088 2741 37128 2775
rect 0 77 43 2741
rect 77 2718 37051 2741
rect 77 2698 4759 2718
rect 77 120 120 2698
rect 4716 120 4759 2698
rect 77 100 4759 120
rect 4793 2698 9355 2718
rect 4793 120 4836 2698
rect 9312 120 9355 2698
rect 4793 100 9355 120
rect 9389 2698 13951 2718
rect 9389 120 9432 2698
rect 13908 120 13951 2698
rect 9389 100 13951 120
rect 13985 2698 18547 2718
rect 13985 120 14028 2698
rect 18504 120 18547 2698
rect 13985 100 18547 120
rect 18581 2698 23143 2718
rect 18581 120 18624 2698
rect 23100 120 23143 2698
rect 18581 100 23143 120
rect 23177 2698 27739 2718
rect 23177 120 23220 2698
rect 27696 120 27739 2698
rect 23177 100 27739 120
rect 27773 2698 32335 2718
rect 27773 120 27816 2698
rect 32292 120 32335 2698
rect 27773 100 32335 120
rect 32369 2698 37051 2718
rect 32369 120 32412 2698
rect 37008 120 37051 2698
rect 32369 100 37051 120
rect 77 77 37051 100
rect 37085 77 37128 2741
rect 0 43 40 77
rect 37088 43 37128 77
rect 0 40 43 43
rect 77 40 37051 43
rect 37085 40 37128 43
rect 0 0 37128 40
<< mvpsubdiffcont >>
rect 43 8711 77 8714
rect 37051 8711 37085 8714
rect 40 8677 37088 8711
rect 43 5473 77 8677
rect 4759 5496 4793 8654
rect 9355 5496 9389 8654
rect 13951 5496 13985 8654
rect 18547 5496 18581 8654
rect 23143 5496 23177 8654
rect 27739 5496 27773 8654
rect 32335 5496 32369 8654
rect 37051 5473 37085 8677
rect 40 5439 37088 5473
rect 43 2775 77 5439
rect 4759 2798 4793 5416
rect 9355 2798 9389 5416
rect 13951 2798 13985 5416
rect 18547 2798 18581 5416
rect 23143 2798 23177 5416
rect 27739 2798 27773 5416
rect 32335 2798 32369 5416
rect 37051 2775 37085 5439
rect 40 2741 37088 2775
rect 43 77 77 2741
rect 4759 100 4793 2718
rect 9355 100 9389 2718
rect 13951 100 13985 2718
rect 18547 100 18581 2718
rect 23143 100 23177 2718
rect 27739 100 27773 2718
rect 32335 100 32369 2718
rect 37051 77 37085 2741
rect 40 43 37088 77
rect 43 40 77 43
rect 37051 40 37085 43
<< locali >>
rect 0 8724 37128 8754
rect 0 8714 37038 8724
rect 0 8711 43 8714
rect 77 8711 37038 8714
rect 0 8677 40 8711
rect 0 5473 43 8677
rect 77 8664 37038 8677
rect 37098 8664 37128 8724
rect 77 8654 37051 8664
rect 77 8634 4759 8654
rect 77 5516 120 8634
rect 4716 5516 4759 8634
rect 77 5496 4759 5516
rect 4793 8634 9355 8654
rect 4793 5516 4836 8634
rect 9312 5516 9355 8634
rect 4793 5496 9355 5516
rect 9389 8634 13951 8654
rect 9389 5516 9432 8634
rect 13908 5516 13951 8634
rect 9389 5496 13951 5516
rect 13985 8634 18547 8654
rect 13985 5516 14028 8634
rect 18504 5516 18547 8634
rect 13985 5496 18547 5516
rect 18581 8634 23143 8654
rect 18581 5516 18624 8634
rect 23100 5516 23143 8634
rect 18581 5496 23143 5516
rect 23177 8634 27739 8654
rect 23177 5516 23220 8634
rect 27696 5516 27739 8634
rect 23177 5496 27739 5516
rect 27773 8634 32335 8654
rect 27773 5516 27816 8634
rect 32292 5516 32335 8634
rect 27773 5496 32335 5516
rect 32369 8634 37051 8654
rect 32369 5516 32412 8634
rect 37008 5516 37051 8634
rect 32369 5496 37051 5516
rect 77 5486 37051 5496
rect 37085 5486 37128 8664
rect 77 5473 37038 5486
rect 0 5439 40 5473
rect 0 2775 43 5439
rect 77 5426 37038 5439
rect 37098 5426 37128 5486
rect 77 5416 37051 5426
rect 77 5396 4759 5416
rect 77 2818 120 5396
rect 4716 2818 4759 5396
rect 77 2798 4759 2818
rect 4793 5396 9355 5416
rect 4793 2818 4836 5396
rect 9312 2818 9355 5396
rect 4793 2798 9355 2818
rect 9389 5396 13951 5416
rect 9389 2818 9432 5396
rect 13908 2818 13951 5396
rect 9389 2798 13951 2818
rect 13985 5396 18547 5416
rect 13985 2818 14028 5396
rect 18504 2818 18547 5396
rect 13985 2798 18547 2818
rect 18581 5396 23143 5416
rect 18581 2818 18624 5396
rect 23100 2818 23143 5396
rect 18581 2798 23143 2818
rect 23177 5396 27739 5416
rect 23177 2818 23220 5396
rect 27696 2818 27739 5396
rect 23177 2798 27739 2818
rect 27773 5396 32335 5416
rect 27773 2818 27816 5396
rect 32292 2818 32335 5396
rect 27773 2798 32335 2818
rect 32369 5396 37051 5416
rect 32369 2818 32412 5396
rect 37008 2818 37051 5396
rect 32369 2798 37051 2818
rect 77 2788 37051 2798
rect 37085 2788 37128 5426
rect 77 2775 37038 2788
rect 0 2741 40 2775
rect 0 77 43 2741
rect 77 2728 37038 2741
rect 37098 2728 37128 2788
rect 77 2718 37051 2728
rect 77 2698 4759 2718
rect 77 120 120 2698
rect 4716 120 4759 2698
rect 77 100 4759 120
rect 4793 2698 9355 2718
rect 4793 120 4836 2698
rect 9312 120 9355 2698
rect 4793 100 9355 120
rect 9389 2698 13951 2718
rect 9389 120 9432 2698
rect 13908 120 13951 2698
rect 9389 100 13951 120
rect 13985 2698 18547 2718
rect 13985 120 14028 2698
rect 18504 120 18547 2698
rect 13985 100 18547 120
rect 18581 2698 23143 2718
rect 18581 120 18624 2698
rect 23100 120 23143 2698
rect 18581 100 23143 120
rect 23177 2698 27739 2718
rect 23177 120 23220 2698
rect 27696 120 27739 2698
rect 23177 100 27739 120
rect 27773 2698 32335 2718
rect 27773 120 27816 2698
rect 32292 120 32335 2698
rect 27773 100 32335 120
rect 32369 2698 37051 2718
rect 32369 120 32412 2698
rect 37008 120 37051 2698
rect 32369 100 37051 120
rect 77 90 37051 100
rect 37085 90 37128 2728
rect 77 77 37038 90
rect 0 43 40 77
rect 0 40 43 43
rect 77 40 37038 43
rect 0 30 37038 40
rect 37098 30 37128 90
rect 0 0 37128 30
<< viali >>
rect 37038 8714 37098 8724
rect 37038 8711 37051 8714
rect 37051 8711 37085 8714
rect 37085 8711 37098 8714
rect 37038 8677 37088 8711
rect 37088 8677 37098 8711
rect 37038 8664 37051 8677
rect 37051 8664 37085 8677
rect 37085 8664 37098 8677
rect 37038 5473 37051 5486
rect 37051 5473 37085 5486
rect 37085 5473 37098 5486
rect 37038 5439 37088 5473
rect 37088 5439 37098 5473
rect 37038 5426 37051 5439
rect 37051 5426 37085 5439
rect 37085 5426 37098 5439
rect 37038 2775 37051 2788
rect 37051 2775 37085 2788
rect 37085 2775 37098 2788
rect 37038 2741 37088 2775
rect 37088 2741 37098 2775
rect 37038 2728 37051 2741
rect 37051 2728 37085 2741
rect 37085 2728 37098 2741
rect 37038 77 37051 90
rect 37051 77 37085 90
rect 37085 77 37098 90
rect 37038 43 37088 77
rect 37088 43 37098 77
rect 37038 40 37051 43
rect 37051 40 37085 43
rect 37085 40 37098 43
rect 37038 30 37098 40
<< metal1 >>
rect 2448 8234 2508 8442
rect 7044 8234 7104 8442
rect 11640 8234 11700 8442
rect 16236 8234 16296 8442
rect 20832 8234 20892 8442
rect 25428 8234 25488 8442
rect 30024 8234 30084 8442
rect 34620 8234 34680 8442
rect 399 6428 459 6656
rect 4497 6248 4557 6656
rect 4995 6068 5055 6656
rect 9093 5888 9153 6656
rect 9591 6068 9651 6656
rect 13689 5888 13749 6656
rect 14187 6428 14247 6656
rect 18285 6248 18345 6656
rect 18783 5708 18843 6656
rect 22881 6428 22941 6656
rect 23379 5708 23439 6656
rect 27477 6068 27537 6656
rect 27975 5708 28035 6656
rect 32073 6068 32133 6656
rect 32571 5708 32631 6656
rect 36669 6428 36729 6656
rect 2448 4996 2508 5204
rect 7044 4996 7104 5204
rect 11640 4996 11700 5204
rect 16236 4996 16296 5204
rect 20832 4996 20892 5204
rect 25428 4996 25488 5204
rect 30024 4996 30084 5204
rect 34620 4996 34680 5204
rect 399 3190 459 3418
rect 4497 3010 4557 3418
rect 4995 3190 5055 3418
rect 9093 3010 9153 3418
rect 9591 3190 9651 3418
rect 13689 3010 13749 3418
rect 14187 3190 14247 3418
rect 18285 3010 18345 3418
rect 18783 3190 18843 3418
rect 22881 3010 22941 3418
rect 23379 3190 23439 3418
rect 27477 3010 27537 3418
rect 27975 3190 28035 3418
rect 32073 3010 32133 3418
rect 32571 3190 32631 3418
rect 36669 3010 36729 3418
rect 2448 2298 2508 2506
rect 7044 2298 7104 2506
rect 11640 2298 11700 2506
rect 16236 2298 16296 2506
rect 20832 2298 20892 2506
rect 25428 2298 25488 2506
rect 30024 2298 30084 2506
rect 34620 2298 34680 2506
rect 399 492 459 720
rect 4497 312 4557 720
rect 4995 492 5055 720
rect 9093 312 9153 720
rect 9591 492 9651 720
rect 13689 312 13749 720
rect 14187 492 14247 720
rect 18285 312 18345 720
rect 18783 492 18843 720
rect 22881 312 22941 720
rect 23379 492 23439 720
rect 27477 312 27537 720
rect 27975 492 28035 720
rect 32073 312 32133 720
rect 32571 492 32631 720
rect 36669 312 36729 720
<< via1 >>
rect 37036 8724 37100 8726
rect 37036 8664 37038 8724
rect 37038 8664 37098 8724
rect 37098 8664 37100 8724
rect 37036 8662 37100 8664
rect 2446 8442 2510 8506
rect 7042 8442 7106 8506
rect 11638 8442 11702 8506
rect 16234 8442 16298 8506
rect 20830 8442 20894 8506
rect 25426 8442 25490 8506
rect 30022 8442 30086 8506
rect 34618 8442 34682 8506
rect 397 6364 461 6428
rect 4495 6184 4559 6248
rect 4993 6004 5057 6068
rect 9589 6004 9653 6068
rect 14185 6364 14249 6428
rect 18283 6184 18347 6248
rect 9091 5824 9155 5888
rect 13687 5824 13751 5888
rect 22879 6364 22943 6428
rect 27475 6004 27539 6068
rect 32071 6004 32135 6068
rect 36667 6364 36731 6428
rect 18781 5644 18845 5708
rect 23377 5644 23441 5708
rect 27973 5644 28037 5708
rect 32569 5644 32633 5708
rect 37036 5486 37100 5488
rect 37036 5426 37038 5486
rect 37038 5426 37098 5486
rect 37098 5426 37100 5486
rect 37036 5424 37100 5426
rect 2446 5204 2510 5268
rect 7042 5204 7106 5268
rect 11638 5204 11702 5268
rect 16234 5204 16298 5268
rect 20830 5204 20894 5268
rect 25426 5204 25490 5268
rect 30022 5204 30086 5268
rect 34618 5204 34682 5268
rect 397 3126 461 3190
rect 4993 3126 5057 3190
rect 9589 3126 9653 3190
rect 14185 3126 14249 3190
rect 18781 3126 18845 3190
rect 23377 3126 23441 3190
rect 27973 3126 28037 3190
rect 32569 3126 32633 3190
rect 4495 2946 4559 3010
rect 9091 2946 9155 3010
rect 13687 2946 13751 3010
rect 18283 2946 18347 3010
rect 22879 2946 22943 3010
rect 27475 2946 27539 3010
rect 32071 2946 32135 3010
rect 36667 2946 36731 3010
rect 37036 2788 37100 2790
rect 37036 2728 37038 2788
rect 37038 2728 37098 2788
rect 37098 2728 37100 2788
rect 37036 2726 37100 2728
rect 2446 2506 2510 2570
rect 7042 2506 7106 2570
rect 11638 2506 11702 2570
rect 16234 2506 16298 2570
rect 20830 2506 20894 2570
rect 25426 2506 25490 2570
rect 30022 2506 30086 2570
rect 34618 2506 34682 2570
rect 397 428 461 492
rect 4993 428 5057 492
rect 9589 428 9653 492
rect 14185 428 14249 492
rect 18781 428 18845 492
rect 23377 428 23441 492
rect 27973 428 28037 492
rect 32569 428 32633 492
rect 4495 248 4559 312
rect 9091 248 9155 312
rect 13687 248 13751 312
rect 18283 248 18347 312
rect 22879 248 22943 312
rect 27475 248 27539 312
rect 32071 248 32135 312
rect 36667 248 36731 312
rect 37036 90 37100 92
rect 37036 30 37038 90
rect 37038 30 37098 90
rect 37098 30 37100 90
rect 37036 28 37100 30
<< metal2 >>
rect 37068 8726 37128 8744
rect 37100 8662 37128 8726
rect 37068 8644 37128 8662
rect 2418 8444 2446 8504
rect 2510 8444 7042 8504
rect 7106 8444 11638 8504
rect 11702 8444 16234 8504
rect 16298 8444 20830 8504
rect 20894 8444 25426 8504
rect 25490 8444 30022 8504
rect 30086 8444 34618 8504
rect 34682 8444 37128 8504
rect 369 6366 397 6426
rect 461 6366 14185 6426
rect 14249 6366 22879 6426
rect 22943 6366 36667 6426
rect 36731 6366 36759 6426
rect 4467 6186 4495 6246
rect 4559 6186 18283 6246
rect 18347 6186 37128 6246
rect 4965 6006 4993 6066
rect 5057 6006 9589 6066
rect 9653 6006 27475 6066
rect 27539 6006 32071 6066
rect 32135 6006 32163 6066
rect 9063 5826 9091 5886
rect 9155 5826 13687 5886
rect 13751 5826 37128 5886
rect 18753 5708 37128 5726
rect 18753 5644 18781 5708
rect 18845 5644 23377 5708
rect 23441 5644 27973 5708
rect 28037 5644 32569 5708
rect 32633 5644 37128 5708
rect 18753 5626 37128 5644
rect 37068 5488 37128 5506
rect 37100 5424 37128 5488
rect 37068 5406 37128 5424
rect 2418 5206 2446 5266
rect 2510 5206 7042 5266
rect 7106 5206 11638 5266
rect 11702 5206 16234 5266
rect 16298 5206 20830 5266
rect 20894 5206 25426 5266
rect 25490 5206 30022 5266
rect 30086 5206 34618 5266
rect 34682 5206 37128 5266
rect 369 3128 397 3188
rect 461 3128 4993 3188
rect 5057 3128 9589 3188
rect 9653 3128 14185 3188
rect 14249 3128 18781 3188
rect 18845 3128 23377 3188
rect 23441 3128 27973 3188
rect 28037 3128 32569 3188
rect 32633 3128 37128 3188
rect 4467 2948 4495 3008
rect 4559 2948 9091 3008
rect 9155 2948 13687 3008
rect 13751 2948 18283 3008
rect 18347 2948 22879 3008
rect 22943 2948 27475 3008
rect 27539 2948 32071 3008
rect 32135 2948 36667 3008
rect 36731 2948 37128 3008
rect 37068 2790 37128 2808
rect 37100 2726 37128 2790
rect 37068 2708 37128 2726
rect 2418 2508 2446 2568
rect 2510 2508 7042 2568
rect 7106 2508 11638 2568
rect 11702 2508 16234 2568
rect 16298 2508 20830 2568
rect 20894 2508 25426 2568
rect 25490 2508 30022 2568
rect 30086 2508 34618 2568
rect 34682 2508 37128 2568
rect 369 492 37128 510
rect 369 428 397 492
rect 461 428 4993 492
rect 5057 428 9589 492
rect 9653 428 14185 492
rect 14249 428 18781 492
rect 18845 428 23377 492
rect 23441 428 27973 492
rect 28037 428 32569 492
rect 32633 428 37128 492
rect 369 410 37128 428
rect 4467 250 4495 310
rect 4559 250 9091 310
rect 9155 250 13687 310
rect 13751 250 18283 310
rect 18347 250 22879 310
rect 22943 250 27475 310
rect 27539 250 32071 310
rect 32135 250 36667 310
rect 36731 250 37128 310
rect 37068 92 37128 110
rect 37100 28 37128 92
rect 37068 10 37128 28
use bg_nfet_w8_l20  MCSA_0
timestamp 1797389226
transform 1 0 2478 0 1 4189
box -2058 -857 2058 857
use bg_nfet_w8_l20  MCSA_1
timestamp 1797389226
transform 1 0 7074 0 1 4189
box -2058 -857 2058 857
use bg_nfet_w8_l20  MCSA_2
timestamp 1797389226
transform 1 0 11670 0 1 4189
box -2058 -857 2058 857
use bg_nfet_w8_l20  MCSA_3
timestamp 1797389226
transform 1 0 16266 0 1 4189
box -2058 -857 2058 857
use bg_nfet_w8_l20  MCSA_4
timestamp 1797389226
transform 1 0 20862 0 1 4189
box -2058 -857 2058 857
use bg_nfet_w8_l20  MCSA_5
timestamp 1797389226
transform 1 0 25458 0 1 4189
box -2058 -857 2058 857
use bg_nfet_w8_l20  MCSA_6
timestamp 1797389226
transform 1 0 30054 0 1 4189
box -2058 -857 2058 857
use bg_nfet_w8_l20  MCSA_7
timestamp 1797389226
transform 1 0 34650 0 1 4189
box -2058 -857 2058 857
use bg_nfet_w8_l20  MCSB_0
timestamp 1797389226
transform 1 0 2478 0 1 1491
box -2058 -857 2058 857
use bg_nfet_w8_l20  MCSB_1
timestamp 1797389226
transform 1 0 7074 0 1 1491
box -2058 -857 2058 857
use bg_nfet_w8_l20  MCSB_2
timestamp 1797389226
transform 1 0 11670 0 1 1491
box -2058 -857 2058 857
use bg_nfet_w8_l20  MCSB_3
timestamp 1797389226
transform 1 0 16266 0 1 1491
box -2058 -857 2058 857
use bg_nfet_w8_l20  MCSB_4
timestamp 1797389226
transform 1 0 20862 0 1 1491
box -2058 -857 2058 857
use bg_nfet_w8_l20  MCSB_5
timestamp 1797389226
transform 1 0 25458 0 1 1491
box -2058 -857 2058 857
use bg_nfet_w8_l20  MCSB_6
timestamp 1797389226
transform 1 0 30054 0 1 1491
box -2058 -857 2058 857
use bg_nfet_w8_l20  MCSB_7
timestamp 1797389226
transform 1 0 34650 0 1 1491
box -2058 -857 2058 857
use bg_nfet_w8_l20  MN1A_0
timestamp 1797389226
transform 1 0 2478 0 1 7427
box -2058 -857 2058 857
use bg_nfet_w8_l20  MN1A_3
timestamp 1797389226
transform 1 0 16266 0 1 7427
box -2058 -857 2058 857
use bg_nfet_w8_l20  MN1B_4
timestamp 1797389226
transform 1 0 20862 0 1 7427
box -2058 -857 2058 857
use bg_nfet_w8_l20  MN1B_7
timestamp 1797389226
transform 1 0 34650 0 1 7427
box -2058 -857 2058 857
use bg_nfet_w8_l20  MN2A_1
timestamp 1797389226
transform 1 0 7074 0 1 7427
box -2058 -857 2058 857
use bg_nfet_w8_l20  MN2A_2
timestamp 1797389226
transform 1 0 11670 0 1 7427
box -2058 -857 2058 857
use bg_nfet_w8_l20  MN2B_5
timestamp 1797389226
transform 1 0 25458 0 1 7427
box -2058 -857 2058 857
use bg_nfet_w8_l20  MN2B_6
timestamp 1797389226
transform 1 0 30054 0 1 7427
box -2058 -857 2058 857
<< properties >>
string blocktype mosn
string devices MCSB_0 MCSB_1 MCSB_2 MCSB_3 MCSB_4 MCSB_5 MCSB_6 MCSB_7 MCSA_0 MCSA_1 MCSA_2 MCSA_3 MCSA_4 MCSA_5 MCSA_6 MCSA_7 MN1A_0 MN2A_1 MN2A_2 MN1A_3 MN1B_4 MN2B_5 MN2B_6 MN1B_7
string ring 0 0 37128 8754 120 p mv
<< end >>
