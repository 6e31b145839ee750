magic
tech sky130A
magscale 1 2
timestamp 1700000000
<< checkpaint >>
rect -840 -626 37968 9544
<< mvpsubdiff >>
rect 0 8711 37128 8754
rect 0 8677 40 8711
rect 37088 8677 37128 8711
rect 0 8634 37128 8677
rect 0 8534 120 8634
rect 0 220 43 8534
rect 77 5516 120 8534
rect 4716 8534 4836 8634
rect 4716 5616 4759 8534
rect 4793 5616 4836 8534
rect 4716 5516 4836 5616
rect 9312 8534 9432 8634
rect 9312 5616 9355 8534
rect 9389 5616 9432 8534
rect 9312 5516 9432 5616
rect 13908 8534 14028 8634
rect 13908 5616 13951 8534
rect 13985 5616 14028 8534
rect 13908 5516 14028 5616
rect 18504 8534 18624 8634
rect 18504 5616 18547 8534
rect 18581 5616 18624 8534
rect 18504 5516 18624 5616
rect 23100 8534 23220 8634
rect 23100 5616 23143 8534
rect 23177 5616 23220 8534
rect 23100 5516 23220 5616
rect 27696 8534 27816 8634
rect 27696 5616 27739 8534
rect 27773 5616 27816 8534
rect 27696 5516 27816 5616
rect 32292 8534 32412 8634
rect 32292 5616 32335 8534
rect 32369 5616 32412 8534
rect 32292 5516 32412 5616
rect 37008 8534 37128 8634
rect 37008 5516 37051 8534
rect 77 5473 37051 5516
rect 77 5439 220 5473
rect 36908 5439 37051 5473
rect 77 5396 37051 5439
rect 77 2818 120 5396
rect 4716 5296 4836 5396
rect 4716 2918 4759 5296
rect 4793 2918 4836 5296
rect 4716 2818 4836 2918
rect 9312 5296 9432 5396
rect 9312 2918 9355 5296
rect 9389 2918 9432 5296
rect 9312 2818 9432 2918
rect 13908 5296 14028 5396
rect 13908 2918 13951 5296
rect 13985 2918 14028 5296
rect 13908 2818 14028 2918
rect 18504 5296 18624 5396
rect 18504 2918 18547 5296
rect 18581 2918 18624 5296
rect 18504 2818 18624 2918
rect 23100 5296 23220 5396
rect 23100 2918 23143 5296
rect 23177 2918 23220 5296
rect 23100 2818 23220 2918
rect 27696 5296 27816 5396
rect 27696 2918 27739 5296
rect 27773 2918 27816 5296
rect 27696 2818 27816 2918
rect 32292 5296 32412 5396
rect 32292 2918 32335 5296
rect 32369 2918 32412 5296
rect 32292 2818 32412 2918
rect 37008 2818 37051 5396
rect 77 2775 37051 2818
rect 77 2741 220 2775
rect 36908 2741 37051 2775
rect 77 2698 37051 2741
rect 77 220 120 2698
rect 0 120 120 220
rect 4716 2598 4836 2698
rect 4716 220 4759 2598
rect 4793 220 4836 2598
rect 4716 120 4836 220
rect 9312 2598 9432 2698
rect 9312 220 9355 2598
rect 9389 220 9432 2598
rect 9312 120 9432 220
rect 13908 2598 14028 2698
rect 13908 220 13951 2598
rect 13985 220 14028 2598
rect 13908 120 14028 220
rect 18504 2598 18624 2698
rect 18504 220 18547 2598
rect 18581 220 18624 2598
rect 18504 120 18624 220
rect 23100 2598 23220 2698
rect 23100 220 23143 2598
rect 23177 220 23220 2598
rect 23100 120 23220 220
rect 27696 2598 27816 2698
rect 27696 220 27739 2598
rect 27773 220 27816 2598
rect 27696 120 27816 220
rect 32292 2598 32412 2698
rect 32292 220 32335 2598
rect 32369 220 32412 2598
rect 32292 120 32412 220
rect 37008 220 37051 2698
rect 37085 220 37128 8534
rect 37008 120 37128 220
rect 0 77 37128 120
rect 0 43 40 77
rect 37088 43 37128 77
rect 0 0 37128 43
<< mvpsubdiffcont >>
rect 40 8677 37088 8711
rect 43 220 77 8534
rect 4759 5616 4793 8534
rect 9355 5616 9389 8534
rect 13951 5616 13985 8534
rect 18547 5616 18581 8534
rect 23143 5616 23177 8534
rect 27739 5616 27773 8534
rect 32335 5616 32369 8534
rect 220 5439 36908 5473
rect 4759 2918 4793 5296
rect 9355 2918 9389 5296
rect 13951 2918 13985 5296
rect 18547 2918 18581 5296
rect 23143 2918 23177 5296
rect 27739 2918 27773 5296
rect 32335 2918 32369 5296
rect 220 2741 36908 2775
rect 4759 220 4793 2598
rect 9355 220 9389 2598
rect 13951 220 13985 2598
rect 18547 220 18581 2598
rect 23143 220 23177 2598
rect 27739 220 27773 2598
rect 32335 220 32369 2598
rect 37051 220 37085 8534
rect 40 43 37088 77
<< locali >>
rect 0 8711 37128 8754
rect 0 8677 40 8711
rect 37088 8677 37128 8711
rect 0 8634 37128 8677
rect 0 8534 120 8634
rect 0 220 43 8534
rect 77 5516 120 8534
rect 4716 8534 4836 8634
rect 4716 5616 4759 8534
rect 4793 5616 4836 8534
rect 4716 5516 4836 5616
rect 9312 8534 9432 8634
rect 9312 5616 9355 8534
rect 9389 5616 9432 8534
rect 9312 5516 9432 5616
rect 13908 8534 14028 8634
rect 13908 5616 13951 8534
rect 13985 5616 14028 8534
rect 13908 5516 14028 5616
rect 18504 8534 18624 8634
rect 18504 5616 18547 8534
rect 18581 5616 18624 8534
rect 18504 5516 18624 5616
rect 23100 8534 23220 8634
rect 23100 5616 23143 8534
rect 23177 5616 23220 8534
rect 23100 5516 23220 5616
rect 27696 8534 27816 8634
rect 27696 5616 27739 8534
rect 27773 5616 27816 8534
rect 27696 5516 27816 5616
rect 32292 8534 32412 8634
rect 32292 5616 32335 8534
rect 32369 5616 32412 8534
rect 32292 5516 32412 5616
rect 37008 8534 37128 8634
rect 37008 5516 37051 8534
rect 77 5473 37051 5516
rect 77 5439 220 5473
rect 36908 5439 37051 5473
rect 77 5396 37051 5439
rect 77 2818 120 5396
rect 4716 5296 4836 5396
rect 4716 2918 4759 5296
rect 4793 2918 4836 5296
rect 4716 2818 4836 2918
rect 9312 5296 9432 5396
rect 9312 2918 9355 5296
rect 9389 2918 9432 5296
rect 9312 2818 9432 2918
rect 13908 5296 14028 5396
rect 13908 2918 13951 5296
rect 13985 2918 14028 5296
rect 13908 2818 14028 2918
rect 18504 5296 18624 5396
rect 18504 2918 18547 5296
rect 18581 2918 18624 5296
rect 18504 2818 18624 2918
rect 23100 5296 23220 5396
rect 23100 2918 23143 5296
rect 23177 2918 23220 5296
rect 23100 2818 23220 2918
rect 27696 5296 27816 5396
rect 27696 2918 27739 5296
rect 27773 2918 27816 5296
rect 27696 2818 27816 2918
rect 32292 5296 32412 5396
rect 32292 2918 32335 5296
rect 32369 2918 32412 5296
rect 32292 2818 32412 2918
rect 37008 2818 37051 5396
rect 77 2775 37051 2818
rect 77 2741 220 2775
rect 36908 2741 37051 2775
rect 77 2698 37051 2741
rect 77 220 120 2698
rect 0 120 120 220
rect 4716 2598 4836 2698
rect 4716 220 4759 2598
rect 4793 220 4836 2598
rect 4716 120 4836 220
rect 9312 2598 9432 2698
rect 9312 220 9355 2598
rect 9389 220 9432 2598
rect 9312 120 9432 220
rect 13908 2598 14028 2698
rect 13908 220 13951 2598
rect 13985 220 14028 2598
rect 13908 120 14028 220
rect 18504 2598 18624 2698
rect 18504 220 18547 2598
rect 18581 220 18624 2598
rect 18504 120 18624 220
rect 23100 2598 23220 2698
rect 23100 220 23143 2598
rect 23177 220 23220 2598
rect 23100 120 23220 220
rect 27696 2598 27816 2698
rect 27696 220 27739 2598
rect 27773 220 27816 2598
rect 27696 120 27816 220
rect 32292 2598 32412 2698
rect 32292 220 32335 2598
rect 32369 220 32412 2598
rect 32292 120 32412 220
rect 37008 220 37051 2698
rect 37085 220 37128 8534
rect 37008 120 37128 220
rect 0 77 37128 120
rect 0 43 40 77
rect 37088 43 37128 77
rect 0 0 37128 43
<< viali >>
rect 37051 8677 37085 8711
rect 37051 5439 37085 5473
rect 37051 2741 37085 2775
rect 37051 43 37085 77
<< metal1 >>
rect 37032 8720 37104 8730
rect 37032 8668 37042 8720
rect 37094 8668 37104 8720
rect 37032 8658 37104 8668
rect 2442 8500 2514 8510
rect 2442 8448 2452 8500
rect 2504 8448 2514 8500
rect 2442 8438 2514 8448
rect 7038 8500 7110 8510
rect 7038 8448 7048 8500
rect 7100 8448 7110 8500
rect 7038 8438 7110 8448
rect 11634 8500 11706 8510
rect 11634 8448 11644 8500
rect 11696 8448 11706 8500
rect 11634 8438 11706 8448
rect 16230 8500 16302 8510
rect 16230 8448 16240 8500
rect 16292 8448 16302 8500
rect 16230 8438 16302 8448
rect 20826 8500 20898 8510
rect 20826 8448 20836 8500
rect 20888 8448 20898 8500
rect 20826 8438 20898 8448
rect 25422 8500 25494 8510
rect 25422 8448 25432 8500
rect 25484 8448 25494 8500
rect 25422 8438 25494 8448
rect 30018 8500 30090 8510
rect 30018 8448 30028 8500
rect 30080 8448 30090 8500
rect 30018 8438 30090 8448
rect 34614 8500 34686 8510
rect 34614 8448 34624 8500
rect 34676 8448 34686 8500
rect 34614 8438 34686 8448
rect 2448 8234 2508 8438
rect 7044 8234 7104 8438
rect 11640 8234 11700 8438
rect 16236 8234 16296 8438
rect 20832 8234 20892 8438
rect 25428 8234 25488 8438
rect 30024 8234 30084 8438
rect 34620 8234 34680 8438
rect 399 6432 459 6656
rect 393 6422 465 6432
rect 393 6370 403 6422
rect 455 6370 465 6422
rect 393 6360 465 6370
rect 4497 6252 4557 6656
rect 4491 6242 4563 6252
rect 4491 6190 4501 6242
rect 4553 6190 4563 6242
rect 4491 6180 4563 6190
rect 4995 6072 5055 6656
rect 4989 6062 5061 6072
rect 4989 6010 4999 6062
rect 5051 6010 5061 6062
rect 4989 6000 5061 6010
rect 9093 5892 9153 6656
rect 9591 6072 9651 6656
rect 9585 6062 9657 6072
rect 9585 6010 9595 6062
rect 9647 6010 9657 6062
rect 9585 6000 9657 6010
rect 13689 5892 13749 6656
rect 14187 6432 14247 6656
rect 14181 6422 14253 6432
rect 14181 6370 14191 6422
rect 14243 6370 14253 6422
rect 14181 6360 14253 6370
rect 18285 6252 18345 6656
rect 18279 6242 18351 6252
rect 18279 6190 18289 6242
rect 18341 6190 18351 6242
rect 18279 6180 18351 6190
rect 9087 5882 9159 5892
rect 9087 5830 9097 5882
rect 9149 5830 9159 5882
rect 9087 5820 9159 5830
rect 13683 5882 13755 5892
rect 13683 5830 13693 5882
rect 13745 5830 13755 5882
rect 13683 5820 13755 5830
rect 18783 5712 18843 6656
rect 22881 6432 22941 6656
rect 22875 6422 22947 6432
rect 22875 6370 22885 6422
rect 22937 6370 22947 6422
rect 22875 6360 22947 6370
rect 23379 5712 23439 6656
rect 27477 6072 27537 6656
rect 27471 6062 27543 6072
rect 27471 6010 27481 6062
rect 27533 6010 27543 6062
rect 27471 6000 27543 6010
rect 27975 5712 28035 6656
rect 32073 6072 32133 6656
rect 32067 6062 32139 6072
rect 32067 6010 32077 6062
rect 32129 6010 32139 6062
rect 32067 6000 32139 6010
rect 32571 5712 32631 6656
rect 36669 6432 36729 6656
rect 36663 6422 36735 6432
rect 36663 6370 36673 6422
rect 36725 6370 36735 6422
rect 36663 6360 36735 6370
rect 18777 5702 18849 5712
rect 18777 5650 18787 5702
rect 18839 5650 18849 5702
rect 18777 5640 18849 5650
rect 23373 5702 23445 5712
rect 23373 5650 23383 5702
rect 23435 5650 23445 5702
rect 23373 5640 23445 5650
rect 27969 5702 28041 5712
rect 27969 5650 27979 5702
rect 28031 5650 28041 5702
rect 27969 5640 28041 5650
rect 32565 5702 32637 5712
rect 32565 5650 32575 5702
rect 32627 5650 32637 5702
rect 32565 5640 32637 5650
rect 37032 5482 37104 5492
rect 37032 5430 37042 5482
rect 37094 5430 37104 5482
rect 37032 5420 37104 5430
rect 2442 5262 2514 5272
rect 2442 5210 2452 5262
rect 2504 5210 2514 5262
rect 2442 5200 2514 5210
rect 7038 5262 7110 5272
rect 7038 5210 7048 5262
rect 7100 5210 7110 5262
rect 7038 5200 7110 5210
rect 11634 5262 11706 5272
rect 11634 5210 11644 5262
rect 11696 5210 11706 5262
rect 11634 5200 11706 5210
rect 16230 5262 16302 5272
rect 16230 5210 16240 5262
rect 16292 5210 16302 5262
rect 16230 5200 16302 5210
rect 20826 5262 20898 5272
rect 20826 5210 20836 5262
rect 20888 5210 20898 5262
rect 20826 5200 20898 5210
rect 25422 5262 25494 5272
rect 25422 5210 25432 5262
rect 25484 5210 25494 5262
rect 25422 5200 25494 5210
rect 30018 5262 30090 5272
rect 30018 5210 30028 5262
rect 30080 5210 30090 5262
rect 30018 5200 30090 5210
rect 34614 5262 34686 5272
rect 34614 5210 34624 5262
rect 34676 5210 34686 5262
rect 34614 5200 34686 5210
rect 2448 4996 2508 5200
rect 7044 4996 7104 5200
rect 11640 4996 11700 5200
rect 16236 4996 16296 5200
rect 20832 4996 20892 5200
rect 25428 4996 25488 5200
rect 30024 4996 30084 5200
rect 34620 4996 34680 5200
rect 399 3194 459 3418
rect 393 3184 465 3194
rect 393 3132 403 3184
rect 455 3132 465 3184
rect 393 3122 465 3132
rect 4497 3014 4557 3418
rect 4995 3194 5055 3418
rect 4989 3184 5061 3194
rect 4989 3132 4999 3184
rect 5051 3132 5061 3184
rect 4989 3122 5061 3132
rect 9093 3014 9153 3418
rect 9591 3194 9651 3418
rect 9585 3184 9657 3194
rect 9585 3132 9595 3184
rect 9647 3132 9657 3184
rect 9585 3122 9657 3132
rect 13689 3014 13749 3418
rect 14187 3194 14247 3418
rect 14181 3184 14253 3194
rect 14181 3132 14191 3184
rect 14243 3132 14253 3184
rect 14181 3122 14253 3132
rect 18285 3014 18345 3418
rect 18783 3194 18843 3418
rect 18777 3184 18849 3194
rect 18777 3132 18787 3184
rect 18839 3132 18849 3184
rect 18777 3122 18849 3132
rect 22881 3014 22941 3418
rect 23379 3194 23439 3418
rect 23373 3184 23445 3194
rect 23373 3132 23383 3184
rect 23435 3132 23445 3184
rect 23373 3122 23445 3132
rect 27477 3014 27537 3418
rect 27975 3194 28035 3418
rect 27969 3184 28041 3194
rect 27969 3132 27979 3184
rect 28031 3132 28041 3184
rect 27969 3122 28041 3132
rect 32073 3014 32133 3418
rect 32571 3194 32631 3418
rect 32565 3184 32637 3194
rect 32565 3132 32575 3184
rect 32627 3132 32637 3184
rect 32565 3122 32637 3132
rect 36669 3014 36729 3418
rect 4491 3004 4563 3014
rect 4491 2952 4501 3004
rect 4553 2952 4563 3004
rect 4491 2942 4563 2952
rect 9087 3004 9159 3014
rect 9087 2952 9097 3004
rect 9149 2952 9159 3004
rect 9087 2942 9159 2952
rect 13683 3004 13755 3014
rect 13683 2952 13693 3004
rect 13745 2952 13755 3004
rect 13683 2942 13755 2952
rect 18279 3004 18351 3014
rect 18279 2952 18289 3004
rect 18341 2952 18351 3004
rect 18279 2942 18351 2952
rect 22875 3004 22947 3014
rect 22875 2952 22885 3004
rect 22937 2952 22947 3004
rect 22875 2942 22947 2952
rect 27471 3004 27543 3014
rect 27471 2952 27481 3004
rect 27533 2952 27543 3004
rect 27471 2942 27543 2952
rect 32067 3004 32139 3014
rect 32067 2952 32077 3004
rect 32129 2952 32139 3004
rect 32067 2942 32139 2952
rect 36663 3004 36735 3014
rect 36663 2952 36673 3004
rect 36725 2952 36735 3004
rect 36663 2942 36735 2952
rect 37032 2784 37104 2794
rect 37032 2732 37042 2784
rect 37094 2732 37104 2784
rect 37032 2722 37104 2732
rect 2442 2564 2514 2574
rect 2442 2512 2452 2564
rect 2504 2512 2514 2564
rect 2442 2502 2514 2512
rect 7038 2564 7110 2574
rect 7038 2512 7048 2564
rect 7100 2512 7110 2564
rect 7038 2502 7110 2512
rect 11634 2564 11706 2574
rect 11634 2512 11644 2564
rect 11696 2512 11706 2564
rect 11634 2502 11706 2512
rect 16230 2564 16302 2574
rect 16230 2512 16240 2564
rect 16292 2512 16302 2564
rect 16230 2502 16302 2512
rect 20826 2564 20898 2574
rect 20826 2512 20836 2564
rect 20888 2512 20898 2564
rect 20826 2502 20898 2512
rect 25422 2564 25494 2574
rect 25422 2512 25432 2564
rect 25484 2512 25494 2564
rect 25422 2502 25494 2512
rect 30018 2564 30090 2574
rect 30018 2512 30028 2564
rect 30080 2512 30090 2564
rect 30018 2502 30090 2512
rect 34614 2564 34686 2574
rect 34614 2512 34624 2564
rect 34676 2512 34686 2564
rect 34614 2502 34686 2512
rect 2448 2298 2508 2502
rect 7044 2298 7104 2502
rect 11640 2298 11700 2502
rect 16236 2298 16296 2502
rect 20832 2298 20892 2502
rect 25428 2298 25488 2502
rect 30024 2298 30084 2502
rect 34620 2298 34680 2502
rect 399 496 459 720
rect 393 486 465 496
rect 393 434 403 486
rect 455 434 465 486
rect 393 424 465 434
rect 4497 316 4557 720
rect 4995 496 5055 720
rect 4989 486 5061 496
rect 4989 434 4999 486
rect 5051 434 5061 486
rect 4989 424 5061 434
rect 9093 316 9153 720
rect 9591 496 9651 720
rect 9585 486 9657 496
rect 9585 434 9595 486
rect 9647 434 9657 486
rect 9585 424 9657 434
rect 13689 316 13749 720
rect 14187 496 14247 720
rect 14181 486 14253 496
rect 14181 434 14191 486
rect 14243 434 14253 486
rect 14181 424 14253 434
rect 18285 316 18345 720
rect 18783 496 18843 720
rect 18777 486 18849 496
rect 18777 434 18787 486
rect 18839 434 18849 486
rect 18777 424 18849 434
rect 22881 316 22941 720
rect 23379 496 23439 720
rect 23373 486 23445 496
rect 23373 434 23383 486
rect 23435 434 23445 486
rect 23373 424 23445 434
rect 27477 316 27537 720
rect 27975 496 28035 720
rect 27969 486 28041 496
rect 27969 434 27979 486
rect 28031 434 28041 486
rect 27969 424 28041 434
rect 32073 316 32133 720
rect 32571 496 32631 720
rect 32565 486 32637 496
rect 32565 434 32575 486
rect 32627 434 32637 486
rect 32565 424 32637 434
rect 36669 316 36729 720
rect 4491 306 4563 316
rect 4491 254 4501 306
rect 4553 254 4563 306
rect 4491 244 4563 254
rect 9087 306 9159 316
rect 9087 254 9097 306
rect 9149 254 9159 306
rect 9087 244 9159 254
rect 13683 306 13755 316
rect 13683 254 13693 306
rect 13745 254 13755 306
rect 13683 244 13755 254
rect 18279 306 18351 316
rect 18279 254 18289 306
rect 18341 254 18351 306
rect 18279 244 18351 254
rect 22875 306 22947 316
rect 22875 254 22885 306
rect 22937 254 22947 306
rect 22875 244 22947 254
rect 27471 306 27543 316
rect 27471 254 27481 306
rect 27533 254 27543 306
rect 27471 244 27543 254
rect 32067 306 32139 316
rect 32067 254 32077 306
rect 32129 254 32139 306
rect 32067 244 32139 254
rect 36663 306 36735 316
rect 36663 254 36673 306
rect 36725 254 36735 306
rect 36663 244 36735 254
rect 37032 86 37104 96
rect 37032 34 37042 86
rect 37094 34 37104 86
rect 37032 24 37104 34
<< via1 >>
rect 37042 8711 37094 8720
rect 37042 8677 37051 8711
rect 37051 8677 37085 8711
rect 37085 8677 37094 8711
rect 37042 8668 37094 8677
rect 2452 8448 2504 8500
rect 7048 8448 7100 8500
rect 11644 8448 11696 8500
rect 16240 8448 16292 8500
rect 20836 8448 20888 8500
rect 25432 8448 25484 8500
rect 30028 8448 30080 8500
rect 34624 8448 34676 8500
rect 403 6370 455 6422
rect 4501 6190 4553 6242
rect 4999 6010 5051 6062
rect 9595 6010 9647 6062
rect 14191 6370 14243 6422
rect 18289 6190 18341 6242
rect 9097 5830 9149 5882
rect 13693 5830 13745 5882
rect 22885 6370 22937 6422
rect 27481 6010 27533 6062
rect 32077 6010 32129 6062
rect 36673 6370 36725 6422
rect 18787 5650 18839 5702
rect 23383 5650 23435 5702
rect 27979 5650 28031 5702
rect 32575 5650 32627 5702
rect 37042 5473 37094 5482
rect 37042 5439 37051 5473
rect 37051 5439 37085 5473
rect 37085 5439 37094 5473
rect 37042 5430 37094 5439
rect 2452 5210 2504 5262
rect 7048 5210 7100 5262
rect 11644 5210 11696 5262
rect 16240 5210 16292 5262
rect 20836 5210 20888 5262
rect 25432 5210 25484 5262
rect 30028 5210 30080 5262
rect 34624 5210 34676 5262
rect 403 3132 455 3184
rect 4999 3132 5051 3184
rect 9595 3132 9647 3184
rect 14191 3132 14243 3184
rect 18787 3132 18839 3184
rect 23383 3132 23435 3184
rect 27979 3132 28031 3184
rect 32575 3132 32627 3184
rect 4501 2952 4553 3004
rect 9097 2952 9149 3004
rect 13693 2952 13745 3004
rect 18289 2952 18341 3004
rect 22885 2952 22937 3004
rect 27481 2952 27533 3004
rect 32077 2952 32129 3004
rect 36673 2952 36725 3004
rect 37042 2775 37094 2784
rect 37042 2741 37051 2775
rect 37051 2741 37085 2775
rect 37085 2741 37094 2775
rect 37042 2732 37094 2741
rect 2452 2512 2504 2564
rect 7048 2512 7100 2564
rect 11644 2512 11696 2564
rect 16240 2512 16292 2564
rect 20836 2512 20888 2564
rect 25432 2512 25484 2564
rect 30028 2512 30080 2564
rect 34624 2512 34676 2564
rect 403 434 455 486
rect 4999 434 5051 486
rect 9595 434 9647 486
rect 14191 434 14243 486
rect 18787 434 18839 486
rect 23383 434 23435 486
rect 27979 434 28031 486
rect 32575 434 32627 486
rect 4501 254 4553 306
rect 9097 254 9149 306
rect 13693 254 13745 306
rect 18289 254 18341 306
rect 22885 254 22937 306
rect 27481 254 27533 306
rect 32077 254 32129 306
rect 36673 254 36725 306
rect 37042 77 37094 86
rect 37042 43 37051 77
rect 37051 43 37085 77
rect 37085 43 37094 77
rect 37042 34 37094 43
<< metal2 >>
rect 37068 8730 37128 8744
rect 37032 8720 37128 8730
rect 37032 8668 37042 8720
rect 37094 8668 37128 8720
rect 37032 8658 37128 8668
rect 37068 8644 37128 8658
rect 2442 8504 2514 8510
rect 7038 8504 7110 8510
rect 11634 8504 11706 8510
rect 16230 8504 16302 8510
rect 20826 8504 20898 8510
rect 25422 8504 25494 8510
rect 30018 8504 30090 8510
rect 34614 8504 34686 8510
rect 2418 8500 37128 8504
rect 2418 8448 2452 8500
rect 2504 8448 7048 8500
rect 7100 8448 11644 8500
rect 11696 8448 16240 8500
rect 16292 8448 20836 8500
rect 20888 8448 25432 8500
rect 25484 8448 30028 8500
rect 30080 8448 34624 8500
rect 34676 8448 37128 8500
rect 2418 8444 37128 8448
rect 2442 8438 2514 8444
rect 7038 8438 7110 8444
rect 11634 8438 11706 8444
rect 16230 8438 16302 8444
rect 20826 8438 20898 8444
rect 25422 8438 25494 8444
rect 30018 8438 30090 8444
rect 34614 8438 34686 8444
rect 393 6426 465 6432
rect 14181 6426 14253 6432
rect 22875 6426 22947 6432
rect 36663 6426 36735 6432
rect 369 6422 36759 6426
rect 369 6370 403 6422
rect 455 6370 14191 6422
rect 14243 6370 22885 6422
rect 22937 6370 36673 6422
rect 36725 6370 36759 6422
rect 369 6366 36759 6370
rect 393 6360 465 6366
rect 14181 6360 14253 6366
rect 22875 6360 22947 6366
rect 36663 6360 36735 6366
rect 4491 6246 4563 6252
rect 18279 6246 18351 6252
rect 4467 6242 37128 6246
rect 4467 6190 4501 6242
rect 4553 6190 18289 6242
rect 18341 6190 37128 6242
rect 4467 6186 37128 6190
rect 4491 6180 4563 6186
rect 18279 6180 18351 6186
rect 4989 6066 5061 6072
rect 9585 6066 9657 6072
rect 27471 6066 27543 6072
rect 32067 6066 32139 6072
rect 4965 6062 32163 6066
rect 4965 6010 4999 6062
rect 5051 6010 9595 6062
rect 9647 6010 27481 6062
rect 27533 6010 32077 6062
rect 32129 6010 32163 6062
rect 4965 6006 32163 6010
rect 4989 6000 5061 6006
rect 9585 6000 9657 6006
rect 27471 6000 27543 6006
rect 32067 6000 32139 6006
rect 9087 5886 9159 5892
rect 13683 5886 13755 5892
rect 9063 5882 37128 5886
rect 9063 5830 9097 5882
rect 9149 5830 13693 5882
rect 13745 5830 37128 5882
rect 9063 5826 37128 5830
rect 9087 5820 9159 5826
rect 13683 5820 13755 5826
rect 18753 5702 37128 5726
rect 18753 5650 18787 5702
rect 18839 5650 23383 5702
rect 23435 5650 27979 5702
rect 28031 5650 32575 5702
rect 32627 5650 37128 5702
rect 18753 5626 37128 5650
rect 37068 5492 37128 5506
rect 37032 5482 37128 5492
rect 37032 5430 37042 5482
rect 37094 5430 37128 5482
rect 37032 5420 37128 5430
rect 37068 5406 37128 5420
rect 2442 5266 2514 5272
rect 7038 5266 7110 5272
rect 11634 5266 11706 5272
rect 16230 5266 16302 5272
rect 20826 5266 20898 5272
rect 25422 5266 25494 5272
rect 30018 5266 30090 5272
rect 34614 5266 34686 5272
rect 2418 5262 37128 5266
rect 2418 5210 2452 5262
rect 2504 5210 7048 5262
rect 7100 5210 11644 5262
rect 11696 5210 16240 5262
rect 16292 5210 20836 5262
rect 20888 5210 25432 5262
rect 25484 5210 30028 5262
rect 30080 5210 34624 5262
rect 34676 5210 37128 5262
rect 2418 5206 37128 5210
rect 2442 5200 2514 5206
rect 7038 5200 7110 5206
rect 11634 5200 11706 5206
rect 16230 5200 16302 5206
rect 20826 5200 20898 5206
rect 25422 5200 25494 5206
rect 30018 5200 30090 5206
rect 34614 5200 34686 5206
rect 393 3188 465 3194
rect 4989 3188 5061 3194
rect 9585 3188 9657 3194
rect 14181 3188 14253 3194
rect 18777 3188 18849 3194
rect 23373 3188 23445 3194
rect 27969 3188 28041 3194
rect 32565 3188 32637 3194
rect 369 3184 37128 3188
rect 369 3132 403 3184
rect 455 3132 4999 3184
rect 5051 3132 9595 3184
rect 9647 3132 14191 3184
rect 14243 3132 18787 3184
rect 18839 3132 23383 3184
rect 23435 3132 27979 3184
rect 28031 3132 32575 3184
rect 32627 3132 37128 3184
rect 369 3128 37128 3132
rect 393 3122 465 3128
rect 4989 3122 5061 3128
rect 9585 3122 9657 3128
rect 14181 3122 14253 3128
rect 18777 3122 18849 3128
rect 23373 3122 23445 3128
rect 27969 3122 28041 3128
rect 32565 3122 32637 3128
rect 4491 3008 4563 3014
rect 9087 3008 9159 3014
rect 13683 3008 13755 3014
rect 18279 3008 18351 3014
rect 22875 3008 22947 3014
rect 27471 3008 27543 3014
rect 32067 3008 32139 3014
rect 36663 3008 36735 3014
rect 4467 3004 37128 3008
rect 4467 2952 4501 3004
rect 4553 2952 9097 3004
rect 9149 2952 13693 3004
rect 13745 2952 18289 3004
rect 18341 2952 22885 3004
rect 22937 2952 27481 3004
rect 27533 2952 32077 3004
rect 32129 2952 36673 3004
rect 36725 2952 37128 3004
rect 4467 2948 37128 2952
rect 4491 2942 4563 2948
rect 9087 2942 9159 2948
rect 13683 2942 13755 2948
rect 18279 2942 18351 2948
rect 22875 2942 22947 2948
rect 27471 2942 27543 2948
rect 32067 2942 32139 2948
rect 36663 2942 36735 2948
rect 37068 2794 37128 2808
rect 37032 2784 37128 2794
rect 37032 2732 37042 2784
rect 37094 2732 37128 2784
rect 37032 2722 37128 2732
rect 37068 2708 37128 2722
rect 2442 2568 2514 2574
rect 7038 2568 7110 2574
rect 11634 2568 11706 2574
rect 16230 2568 16302 2574
rect 20826 2568 20898 2574
rect 25422 2568 25494 2574
rect 30018 2568 30090 2574
rect 34614 2568 34686 2574
rect 2418 2564 37128 2568
rect 2418 2512 2452 2564
rect 2504 2512 7048 2564
rect 7100 2512 11644 2564
rect 11696 2512 16240 2564
rect 16292 2512 20836 2564
rect 20888 2512 25432 2564
rect 25484 2512 30028 2564
rect 30080 2512 34624 2564
rect 34676 2512 37128 2564
rect 2418 2508 37128 2512
rect 2442 2502 2514 2508
rect 7038 2502 7110 2508
rect 11634 2502 11706 2508
rect 16230 2502 16302 2508
rect 20826 2502 20898 2508
rect 25422 2502 25494 2508
rect 30018 2502 30090 2508
rect 34614 2502 34686 2508
rect 369 486 37128 510
rect 369 434 403 486
rect 455 434 4999 486
rect 5051 434 9595 486
rect 9647 434 14191 486
rect 14243 434 18787 486
rect 18839 434 23383 486
rect 23435 434 27979 486
rect 28031 434 32575 486
rect 32627 434 37128 486
rect 369 410 37128 434
rect 4491 310 4563 316
rect 9087 310 9159 316
rect 13683 310 13755 316
rect 18279 310 18351 316
rect 22875 310 22947 316
rect 27471 310 27543 316
rect 32067 310 32139 316
rect 36663 310 36735 316
rect 4467 306 37128 310
rect 4467 254 4501 306
rect 4553 254 9097 306
rect 9149 254 13693 306
rect 13745 254 18289 306
rect 18341 254 22885 306
rect 22937 254 27481 306
rect 27533 254 32077 306
rect 32129 254 36673 306
rect 36725 254 37128 306
rect 4467 250 37128 254
rect 4491 244 4563 250
rect 9087 244 9159 250
rect 13683 244 13755 250
rect 18279 244 18351 250
rect 22875 244 22947 250
rect 27471 244 27543 250
rect 32067 244 32139 250
rect 36663 244 36735 250
rect 37068 96 37128 110
rect 37032 86 37128 96
rect 37032 34 37042 86
rect 37094 34 37128 86
rect 37032 24 37128 34
rect 37068 10 37128 24
use bg_nfet_w8_l20  MCSA_8
timestamp 1700000000
transform 1 0 2478 0 1 4189
box -2058 -857 2058 857
use bg_nfet_w8_l20  MCSA_9
timestamp 1700000000
transform 1 0 7074 0 1 4189
box -2058 -857 2058 857
use bg_nfet_w8_l20  MCSA_10
timestamp 1700000000
transform 1 0 11670 0 1 4189
box -2058 -857 2058 857
use bg_nfet_w8_l20  MCSA_11
timestamp 1700000000
transform 1 0 16266 0 1 4189
box -2058 -857 2058 857
use bg_nfet_w8_l20  MCSA_12
timestamp 1700000000
transform 1 0 20862 0 1 4189
box -2058 -857 2058 857
use bg_nfet_w8_l20  MCSA_13
timestamp 1700000000
transform 1 0 25458 0 1 4189
box -2058 -857 2058 857
use bg_nfet_w8_l20  MCSA_14
timestamp 1700000000
transform 1 0 30054 0 1 4189
box -2058 -857 2058 857
use bg_nfet_w8_l20  MCSA_15
timestamp 1700000000
transform 1 0 34650 0 1 4189
box -2058 -857 2058 857
use bg_nfet_w8_l20  MCSB_0
timestamp 1700000000
transform 1 0 2478 0 1 1491
box -2058 -857 2058 857
use bg_nfet_w8_l20  MCSB_1
timestamp 1700000000
transform 1 0 7074 0 1 1491
box -2058 -857 2058 857
use bg_nfet_w8_l20  MCSB_2
timestamp 1700000000
transform 1 0 11670 0 1 1491
box -2058 -857 2058 857
use bg_nfet_w8_l20  MCSB_3
timestamp 1700000000
transform 1 0 16266 0 1 1491
box -2058 -857 2058 857
use bg_nfet_w8_l20  MCSB_4
timestamp 1700000000
transform 1 0 20862 0 1 1491
box -2058 -857 2058 857
use bg_nfet_w8_l20  MCSB_5
timestamp 1700000000
transform 1 0 25458 0 1 1491
box -2058 -857 2058 857
use bg_nfet_w8_l20  MCSB_6
timestamp 1700000000
transform 1 0 30054 0 1 1491
box -2058 -857 2058 857
use bg_nfet_w8_l20  MCSB_7
timestamp 1700000000
transform 1 0 34650 0 1 1491
box -2058 -857 2058 857
use bg_nfet_w8_l20  MN1A_16
timestamp 1700000000
transform 1 0 2478 0 1 7427
box -2058 -857 2058 857
use bg_nfet_w8_l20  MN1A_19
timestamp 1700000000
transform 1 0 16266 0 1 7427
box -2058 -857 2058 857
use bg_nfet_w8_l20  MN1B_20
timestamp 1700000000
transform 1 0 20862 0 1 7427
box -2058 -857 2058 857
use bg_nfet_w8_l20  MN1B_23
timestamp 1700000000
transform 1 0 34650 0 1 7427
box -2058 -857 2058 857
use bg_nfet_w8_l20  MN2A_17
timestamp 1700000000
transform 1 0 7074 0 1 7427
box -2058 -857 2058 857
use bg_nfet_w8_l20  MN2A_18
timestamp 1700000000
transform 1 0 11670 0 1 7427
box -2058 -857 2058 857
use bg_nfet_w8_l20  MN2B_21
timestamp 1700000000
transform 1 0 25458 0 1 7427
box -2058 -857 2058 857
use bg_nfet_w8_l20  MN2B_22
timestamp 1700000000
transform 1 0 30054 0 1 7427
box -2058 -857 2058 857
<< properties >>
string blocktype mosn
string devices MCSB_0 MCSB_1 MCSB_2 MCSB_3 MCSB_4 MCSB_5 MCSB_6 MCSB_7 MCSA_8 MCSA_9 MCSA_10 MCSA_11 MCSA_12 MCSA_13 MCSA_14 MCSA_15 MN1A_16 MN2A_17 MN2A_18 MN1A_19 MN1B_20 MN2B_21 MN2B_22 MN1B_23
string ring 0 0 37128 8754 120 p mv
string ringnet VSS
<< end >>
