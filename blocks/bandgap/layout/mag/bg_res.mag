magic
tech sky130A
magscale 1 2
timestamp 1700000000
<< checkpaint >>
rect -840 -252 11970 25784
<< psubdiff >>
rect 0 25309 11130 25352
rect 0 25275 40 25309
rect 11090 25275 11130 25309
rect 0 25232 11130 25275
rect 0 25132 120 25232
rect 0 220 43 25132
rect 77 19044 120 25132
rect 11010 25132 11130 25232
rect 11010 19044 11053 25132
rect 77 19001 11053 19044
rect 77 18967 220 19001
rect 10910 18967 11053 19001
rect 77 18924 11053 18967
rect 77 12736 120 18924
rect 11010 12736 11053 18924
rect 77 12693 11053 12736
rect 77 12659 220 12693
rect 10910 12659 11053 12693
rect 77 12616 11053 12659
rect 77 6428 120 12616
rect 11010 6428 11053 12616
rect 77 6385 11053 6428
rect 77 6351 220 6385
rect 10910 6351 11053 6385
rect 77 6308 11053 6351
rect 77 220 120 6308
rect 0 120 120 220
rect 11010 220 11053 6308
rect 11087 220 11130 25132
rect 11010 120 11130 220
rect 0 77 11130 120
rect 0 43 40 77
rect 11090 43 11130 77
rect 0 0 11130 43
<< psubdiffcont >>
rect 40 25275 11090 25309
rect 43 220 77 25132
rect 220 18967 10910 19001
rect 220 12659 10910 12693
rect 220 6351 10910 6385
rect 11053 220 11087 25132
rect 40 43 11090 77
<< locali >>
rect 0 25309 11130 25352
rect 0 25275 40 25309
rect 11090 25275 11130 25309
rect 0 25232 11130 25275
rect 0 25132 120 25232
rect 0 220 43 25132
rect 77 19044 120 25132
rect 11010 25132 11130 25232
rect 11010 19044 11053 25132
rect 77 19001 11053 19044
rect 77 18967 220 19001
rect 10910 18967 11053 19001
rect 77 18924 11053 18967
rect 77 12736 120 18924
rect 11010 12736 11053 18924
rect 77 12693 11053 12736
rect 77 12659 220 12693
rect 10910 12659 11053 12693
rect 77 12616 11053 12659
rect 77 6428 120 12616
rect 11010 6428 11053 12616
rect 77 6385 11053 6428
rect 77 6351 220 6385
rect 10910 6351 11053 6385
rect 77 6308 11053 6351
rect 77 220 120 6308
rect 0 120 120 220
rect 11010 220 11053 6308
rect 11087 220 11130 25132
rect 11010 120 11130 220
rect 0 77 11130 120
rect 0 43 40 77
rect 11090 43 11130 77
rect 0 0 11130 43
<< viali >>
rect 43 25275 77 25309
rect 43 18967 77 19001
rect 43 12659 77 12693
rect 43 6351 77 6385
rect 43 43 77 77
<< metal1 >>
rect 24 25318 96 25328
rect 24 25266 34 25318
rect 86 25266 96 25318
rect 24 25256 96 25266
rect 1479 25098 1551 25108
rect 1479 25046 1489 25098
rect 1541 25046 1551 25098
rect 1479 25036 1551 25046
rect 2289 25098 2361 25108
rect 2289 25046 2299 25098
rect 2351 25046 2361 25098
rect 2289 25036 2361 25046
rect 3099 25098 3171 25108
rect 3099 25046 3109 25098
rect 3161 25046 3171 25098
rect 3099 25036 3171 25046
rect 3909 25098 3981 25108
rect 3909 25046 3919 25098
rect 3971 25046 3981 25098
rect 3909 25036 3981 25046
rect 4719 25098 4791 25108
rect 4719 25046 4729 25098
rect 4781 25046 4791 25098
rect 4719 25036 4791 25046
rect 6339 25098 6411 25108
rect 6339 25046 6349 25098
rect 6401 25046 6411 25098
rect 6339 25036 6411 25046
rect 669 24738 741 24748
rect 669 24686 679 24738
rect 731 24686 741 24738
rect 669 24676 741 24686
rect 675 24452 735 24676
rect 1485 24452 1545 25036
rect 2295 24452 2355 25036
rect 3105 24452 3165 25036
rect 3915 24452 3975 25036
rect 4725 24452 4785 25036
rect 5529 24918 5601 24928
rect 5529 24866 5539 24918
rect 5591 24866 5601 24918
rect 5529 24856 5601 24866
rect 5535 24432 5595 24856
rect 6345 24452 6405 25036
rect 7149 24918 7221 24928
rect 7149 24866 7159 24918
rect 7211 24866 7221 24918
rect 7149 24856 7221 24866
rect 7959 24918 8031 24928
rect 7959 24866 7969 24918
rect 8021 24866 8031 24918
rect 7959 24856 8031 24866
rect 8769 24918 8841 24928
rect 8769 24866 8779 24918
rect 8831 24866 8841 24918
rect 8769 24856 8841 24866
rect 9579 24918 9651 24928
rect 9579 24866 9589 24918
rect 9641 24866 9651 24918
rect 9579 24856 9651 24866
rect 7155 24452 7215 24856
rect 7965 24452 8025 24856
rect 8775 24452 8835 24856
rect 9585 24452 9645 24856
rect 10389 24738 10461 24748
rect 10389 24686 10399 24738
rect 10451 24686 10461 24738
rect 10389 24676 10461 24686
rect 10395 24452 10455 24676
rect 675 19600 735 20004
rect 669 19590 741 19600
rect 669 19538 679 19590
rect 731 19538 741 19590
rect 669 19528 741 19538
rect 1485 19240 1545 20004
rect 2295 19240 2355 20004
rect 3105 19240 3165 20004
rect 3915 19240 3975 20004
rect 4725 19240 4785 20004
rect 5535 19420 5595 20024
rect 6345 19420 6405 20004
rect 7155 19420 7215 20004
rect 7965 19420 8025 20004
rect 8775 19420 8835 20004
rect 9585 19780 9645 20004
rect 9579 19770 9651 19780
rect 9579 19718 9589 19770
rect 9641 19718 9651 19770
rect 9579 19708 9651 19718
rect 10395 19600 10455 20004
rect 10389 19590 10461 19600
rect 10389 19538 10399 19590
rect 10451 19538 10461 19590
rect 10389 19528 10461 19538
rect 5529 19410 5601 19420
rect 5529 19358 5539 19410
rect 5591 19358 5601 19410
rect 5529 19348 5601 19358
rect 6339 19410 6411 19420
rect 6339 19358 6349 19410
rect 6401 19358 6411 19410
rect 6339 19348 6411 19358
rect 7149 19410 7221 19420
rect 7149 19358 7159 19410
rect 7211 19358 7221 19410
rect 7149 19348 7221 19358
rect 7959 19410 8031 19420
rect 7959 19358 7969 19410
rect 8021 19358 8031 19410
rect 7959 19348 8031 19358
rect 8769 19410 8841 19420
rect 8769 19358 8779 19410
rect 8831 19358 8841 19410
rect 8769 19348 8841 19358
rect 1479 19230 1551 19240
rect 1479 19178 1489 19230
rect 1541 19178 1551 19230
rect 1479 19168 1551 19178
rect 2289 19230 2361 19240
rect 2289 19178 2299 19230
rect 2351 19178 2361 19230
rect 2289 19168 2361 19178
rect 3099 19230 3171 19240
rect 3099 19178 3109 19230
rect 3161 19178 3171 19230
rect 3099 19168 3171 19178
rect 3909 19230 3981 19240
rect 3909 19178 3919 19230
rect 3971 19178 3981 19230
rect 3909 19168 3981 19178
rect 4719 19230 4791 19240
rect 4719 19178 4729 19230
rect 4781 19178 4791 19230
rect 4719 19168 4791 19178
rect 24 19010 96 19020
rect 24 18958 34 19010
rect 86 18958 96 19010
rect 24 18948 96 18958
rect 1479 18790 1551 18800
rect 1479 18738 1489 18790
rect 1541 18738 1551 18790
rect 1479 18728 1551 18738
rect 2289 18790 2361 18800
rect 2289 18738 2299 18790
rect 2351 18738 2361 18790
rect 2289 18728 2361 18738
rect 3099 18790 3171 18800
rect 3099 18738 3109 18790
rect 3161 18738 3171 18790
rect 3099 18728 3171 18738
rect 3909 18790 3981 18800
rect 3909 18738 3919 18790
rect 3971 18738 3981 18790
rect 3909 18728 3981 18738
rect 4719 18790 4791 18800
rect 4719 18738 4729 18790
rect 4781 18738 4791 18790
rect 4719 18728 4791 18738
rect 6339 18790 6411 18800
rect 6339 18738 6349 18790
rect 6401 18738 6411 18790
rect 6339 18728 6411 18738
rect 669 18610 741 18620
rect 669 18558 679 18610
rect 731 18558 741 18610
rect 669 18548 741 18558
rect 675 18144 735 18548
rect 1485 18144 1545 18728
rect 2295 18144 2355 18728
rect 3105 18144 3165 18728
rect 3915 18144 3975 18728
rect 4725 18144 4785 18728
rect 5529 18430 5601 18440
rect 5529 18378 5539 18430
rect 5591 18378 5601 18430
rect 5529 18368 5601 18378
rect 5535 18124 5595 18368
rect 6345 18144 6405 18728
rect 10389 18610 10461 18620
rect 10389 18558 10399 18610
rect 10451 18558 10461 18610
rect 10389 18548 10461 18558
rect 7149 18430 7221 18440
rect 7149 18378 7159 18430
rect 7211 18378 7221 18430
rect 7149 18368 7221 18378
rect 7959 18430 8031 18440
rect 7959 18378 7969 18430
rect 8021 18378 8031 18430
rect 7959 18368 8031 18378
rect 8769 18430 8841 18440
rect 8769 18378 8779 18430
rect 8831 18378 8841 18430
rect 8769 18368 8841 18378
rect 9579 18430 9651 18440
rect 9579 18378 9589 18430
rect 9641 18378 9651 18430
rect 9579 18368 9651 18378
rect 7155 18144 7215 18368
rect 7965 18144 8025 18368
rect 8775 18144 8835 18368
rect 9585 18144 9645 18368
rect 10395 18144 10455 18548
rect 675 13292 735 13696
rect 1485 13472 1545 13696
rect 2295 13472 2355 13696
rect 3105 13472 3165 13696
rect 3915 13472 3975 13696
rect 4725 13472 4785 13696
rect 1479 13462 1551 13472
rect 1479 13410 1489 13462
rect 1541 13410 1551 13462
rect 1479 13400 1551 13410
rect 2289 13462 2361 13472
rect 2289 13410 2299 13462
rect 2351 13410 2361 13462
rect 2289 13400 2361 13410
rect 3099 13462 3171 13472
rect 3099 13410 3109 13462
rect 3161 13410 3171 13462
rect 3099 13400 3171 13410
rect 3909 13462 3981 13472
rect 3909 13410 3919 13462
rect 3971 13410 3981 13462
rect 3909 13400 3981 13410
rect 4719 13462 4791 13472
rect 4719 13410 4729 13462
rect 4781 13410 4791 13462
rect 4719 13400 4791 13410
rect 669 13282 741 13292
rect 669 13230 679 13282
rect 731 13230 741 13282
rect 669 13220 741 13230
rect 5535 12932 5595 13716
rect 6345 13472 6405 13696
rect 7155 13472 7215 13696
rect 7965 13472 8025 13696
rect 8775 13472 8835 13696
rect 6339 13462 6411 13472
rect 6339 13410 6349 13462
rect 6401 13410 6411 13462
rect 6339 13400 6411 13410
rect 7149 13462 7221 13472
rect 7149 13410 7159 13462
rect 7211 13410 7221 13462
rect 7149 13400 7221 13410
rect 7959 13462 8031 13472
rect 7959 13410 7969 13462
rect 8021 13410 8031 13462
rect 7959 13400 8031 13410
rect 8769 13462 8841 13472
rect 8769 13410 8779 13462
rect 8831 13410 8841 13462
rect 8769 13400 8841 13410
rect 9585 13112 9645 13696
rect 10395 13292 10455 13696
rect 10389 13282 10461 13292
rect 10389 13230 10399 13282
rect 10451 13230 10461 13282
rect 10389 13220 10461 13230
rect 9579 13102 9651 13112
rect 9579 13050 9589 13102
rect 9641 13050 9651 13102
rect 9579 13040 9651 13050
rect 5529 12922 5601 12932
rect 5529 12870 5539 12922
rect 5591 12870 5601 12922
rect 5529 12860 5601 12870
rect 24 12702 96 12712
rect 24 12650 34 12702
rect 86 12650 96 12702
rect 24 12640 96 12650
rect 1479 12482 1551 12492
rect 1479 12430 1489 12482
rect 1541 12430 1551 12482
rect 1479 12420 1551 12430
rect 2289 12482 2361 12492
rect 2289 12430 2299 12482
rect 2351 12430 2361 12482
rect 2289 12420 2361 12430
rect 3099 12482 3171 12492
rect 3099 12430 3109 12482
rect 3161 12430 3171 12482
rect 3099 12420 3171 12430
rect 3909 12482 3981 12492
rect 3909 12430 3919 12482
rect 3971 12430 3981 12482
rect 3909 12420 3981 12430
rect 4719 12482 4791 12492
rect 4719 12430 4729 12482
rect 4781 12430 4791 12482
rect 4719 12420 4791 12430
rect 6339 12482 6411 12492
rect 6339 12430 6349 12482
rect 6401 12430 6411 12482
rect 6339 12420 6411 12430
rect 669 12122 741 12132
rect 669 12070 679 12122
rect 731 12070 741 12122
rect 669 12060 741 12070
rect 675 11836 735 12060
rect 1485 11836 1545 12420
rect 2295 11836 2355 12420
rect 3105 11836 3165 12420
rect 3915 11836 3975 12420
rect 4725 11836 4785 12420
rect 5529 12302 5601 12312
rect 5529 12250 5539 12302
rect 5591 12250 5601 12302
rect 5529 12240 5601 12250
rect 5535 11816 5595 12240
rect 6345 11836 6405 12420
rect 7149 12302 7221 12312
rect 7149 12250 7159 12302
rect 7211 12250 7221 12302
rect 7149 12240 7221 12250
rect 7959 12302 8031 12312
rect 7959 12250 7969 12302
rect 8021 12250 8031 12302
rect 7959 12240 8031 12250
rect 8769 12302 8841 12312
rect 8769 12250 8779 12302
rect 8831 12250 8841 12302
rect 8769 12240 8841 12250
rect 9579 12302 9651 12312
rect 9579 12250 9589 12302
rect 9641 12250 9651 12302
rect 9579 12240 9651 12250
rect 7155 11836 7215 12240
rect 7965 11836 8025 12240
rect 8775 11836 8835 12240
rect 9585 11836 9645 12240
rect 10389 12122 10461 12132
rect 10389 12070 10399 12122
rect 10451 12070 10461 12122
rect 10389 12060 10461 12070
rect 10395 11836 10455 12060
rect 675 6984 735 7388
rect 669 6974 741 6984
rect 669 6922 679 6974
rect 731 6922 741 6974
rect 669 6912 741 6922
rect 1485 6804 1545 7388
rect 2295 6804 2355 7388
rect 3105 6804 3165 7388
rect 3915 6804 3975 7388
rect 4725 6804 4785 7388
rect 5535 7164 5595 7408
rect 6345 7164 6405 7388
rect 7155 7164 7215 7388
rect 7965 7164 8025 7388
rect 8775 7164 8835 7388
rect 5529 7154 5601 7164
rect 5529 7102 5539 7154
rect 5591 7102 5601 7154
rect 5529 7092 5601 7102
rect 6339 7154 6411 7164
rect 6339 7102 6349 7154
rect 6401 7102 6411 7154
rect 6339 7092 6411 7102
rect 7149 7154 7221 7164
rect 7149 7102 7159 7154
rect 7211 7102 7221 7154
rect 7149 7092 7221 7102
rect 7959 7154 8031 7164
rect 7959 7102 7969 7154
rect 8021 7102 8031 7154
rect 7959 7092 8031 7102
rect 8769 7154 8841 7164
rect 8769 7102 8779 7154
rect 8831 7102 8841 7154
rect 8769 7092 8841 7102
rect 1479 6794 1551 6804
rect 1479 6742 1489 6794
rect 1541 6742 1551 6794
rect 1479 6732 1551 6742
rect 2289 6794 2361 6804
rect 2289 6742 2299 6794
rect 2351 6742 2361 6794
rect 2289 6732 2361 6742
rect 3099 6794 3171 6804
rect 3099 6742 3109 6794
rect 3161 6742 3171 6794
rect 3099 6732 3171 6742
rect 3909 6794 3981 6804
rect 3909 6742 3919 6794
rect 3971 6742 3981 6794
rect 3909 6732 3981 6742
rect 4719 6794 4791 6804
rect 4719 6742 4729 6794
rect 4781 6742 4791 6794
rect 4719 6732 4791 6742
rect 9585 6624 9645 7388
rect 10395 6984 10455 7388
rect 10389 6974 10461 6984
rect 10389 6922 10399 6974
rect 10451 6922 10461 6974
rect 10389 6912 10461 6922
rect 9579 6614 9651 6624
rect 9579 6562 9589 6614
rect 9641 6562 9651 6614
rect 9579 6552 9651 6562
rect 24 6394 96 6404
rect 24 6342 34 6394
rect 86 6342 96 6394
rect 24 6332 96 6342
rect 1479 6174 1551 6184
rect 1479 6122 1489 6174
rect 1541 6122 1551 6174
rect 1479 6112 1551 6122
rect 2289 6174 2361 6184
rect 2289 6122 2299 6174
rect 2351 6122 2361 6174
rect 2289 6112 2361 6122
rect 3099 6174 3171 6184
rect 3099 6122 3109 6174
rect 3161 6122 3171 6174
rect 3099 6112 3171 6122
rect 3909 6174 3981 6184
rect 3909 6122 3919 6174
rect 3971 6122 3981 6174
rect 3909 6112 3981 6122
rect 4719 6174 4791 6184
rect 4719 6122 4729 6174
rect 4781 6122 4791 6174
rect 4719 6112 4791 6122
rect 6339 6174 6411 6184
rect 6339 6122 6349 6174
rect 6401 6122 6411 6174
rect 6339 6112 6411 6122
rect 669 5814 741 5824
rect 669 5762 679 5814
rect 731 5762 741 5814
rect 669 5752 741 5762
rect 675 5528 735 5752
rect 1485 5528 1545 6112
rect 2295 5528 2355 6112
rect 3105 5528 3165 6112
rect 3915 5528 3975 6112
rect 4725 5528 4785 6112
rect 5529 5994 5601 6004
rect 5529 5942 5539 5994
rect 5591 5942 5601 5994
rect 5529 5932 5601 5942
rect 5535 5508 5595 5932
rect 6345 5528 6405 6112
rect 7149 5994 7221 6004
rect 7149 5942 7159 5994
rect 7211 5942 7221 5994
rect 7149 5932 7221 5942
rect 7959 5994 8031 6004
rect 7959 5942 7969 5994
rect 8021 5942 8031 5994
rect 7959 5932 8031 5942
rect 8769 5994 8841 6004
rect 8769 5942 8779 5994
rect 8831 5942 8841 5994
rect 8769 5932 8841 5942
rect 9579 5994 9651 6004
rect 9579 5942 9589 5994
rect 9641 5942 9651 5994
rect 9579 5932 9651 5942
rect 7155 5528 7215 5932
rect 7965 5528 8025 5932
rect 8775 5528 8835 5932
rect 9585 5528 9645 5932
rect 10389 5814 10461 5824
rect 10389 5762 10399 5814
rect 10451 5762 10461 5814
rect 10389 5752 10461 5762
rect 10395 5528 10455 5752
rect 675 676 735 1080
rect 669 666 741 676
rect 669 614 679 666
rect 731 614 741 666
rect 669 604 741 614
rect 1485 316 1545 1080
rect 2295 316 2355 1080
rect 3105 316 3165 1080
rect 3915 316 3975 1080
rect 4725 316 4785 1080
rect 5535 496 5595 1100
rect 6345 496 6405 1080
rect 7155 496 7215 1080
rect 7965 496 8025 1080
rect 8775 496 8835 1080
rect 9585 856 9645 1080
rect 9579 846 9651 856
rect 9579 794 9589 846
rect 9641 794 9651 846
rect 9579 784 9651 794
rect 10395 676 10455 1080
rect 10389 666 10461 676
rect 10389 614 10399 666
rect 10451 614 10461 666
rect 10389 604 10461 614
rect 5529 486 5601 496
rect 5529 434 5539 486
rect 5591 434 5601 486
rect 5529 424 5601 434
rect 6339 486 6411 496
rect 6339 434 6349 486
rect 6401 434 6411 486
rect 6339 424 6411 434
rect 7149 486 7221 496
rect 7149 434 7159 486
rect 7211 434 7221 486
rect 7149 424 7221 434
rect 7959 486 8031 496
rect 7959 434 7969 486
rect 8021 434 8031 486
rect 7959 424 8031 434
rect 8769 486 8841 496
rect 8769 434 8779 486
rect 8831 434 8841 486
rect 8769 424 8841 434
rect 1479 306 1551 316
rect 1479 254 1489 306
rect 1541 254 1551 306
rect 1479 244 1551 254
rect 2289 306 2361 316
rect 2289 254 2299 306
rect 2351 254 2361 306
rect 2289 244 2361 254
rect 3099 306 3171 316
rect 3099 254 3109 306
rect 3161 254 3171 306
rect 3099 244 3171 254
rect 3909 306 3981 316
rect 3909 254 3919 306
rect 3971 254 3981 306
rect 3909 244 3981 254
rect 4719 306 4791 316
rect 4719 254 4729 306
rect 4781 254 4791 306
rect 4719 244 4791 254
rect 24 86 96 96
rect 24 34 34 86
rect 86 34 96 86
rect 24 24 96 34
<< via1 >>
rect 34 25309 86 25318
rect 34 25275 43 25309
rect 43 25275 77 25309
rect 77 25275 86 25309
rect 34 25266 86 25275
rect 1489 25046 1541 25098
rect 2299 25046 2351 25098
rect 3109 25046 3161 25098
rect 3919 25046 3971 25098
rect 4729 25046 4781 25098
rect 6349 25046 6401 25098
rect 679 24686 731 24738
rect 5539 24866 5591 24918
rect 7159 24866 7211 24918
rect 7969 24866 8021 24918
rect 8779 24866 8831 24918
rect 9589 24866 9641 24918
rect 10399 24686 10451 24738
rect 679 19538 731 19590
rect 9589 19718 9641 19770
rect 10399 19538 10451 19590
rect 5539 19358 5591 19410
rect 6349 19358 6401 19410
rect 7159 19358 7211 19410
rect 7969 19358 8021 19410
rect 8779 19358 8831 19410
rect 1489 19178 1541 19230
rect 2299 19178 2351 19230
rect 3109 19178 3161 19230
rect 3919 19178 3971 19230
rect 4729 19178 4781 19230
rect 34 19001 86 19010
rect 34 18967 43 19001
rect 43 18967 77 19001
rect 77 18967 86 19001
rect 34 18958 86 18967
rect 1489 18738 1541 18790
rect 2299 18738 2351 18790
rect 3109 18738 3161 18790
rect 3919 18738 3971 18790
rect 4729 18738 4781 18790
rect 6349 18738 6401 18790
rect 679 18558 731 18610
rect 5539 18378 5591 18430
rect 10399 18558 10451 18610
rect 7159 18378 7211 18430
rect 7969 18378 8021 18430
rect 8779 18378 8831 18430
rect 9589 18378 9641 18430
rect 1489 13410 1541 13462
rect 2299 13410 2351 13462
rect 3109 13410 3161 13462
rect 3919 13410 3971 13462
rect 4729 13410 4781 13462
rect 679 13230 731 13282
rect 6349 13410 6401 13462
rect 7159 13410 7211 13462
rect 7969 13410 8021 13462
rect 8779 13410 8831 13462
rect 10399 13230 10451 13282
rect 9589 13050 9641 13102
rect 5539 12870 5591 12922
rect 34 12693 86 12702
rect 34 12659 43 12693
rect 43 12659 77 12693
rect 77 12659 86 12693
rect 34 12650 86 12659
rect 1489 12430 1541 12482
rect 2299 12430 2351 12482
rect 3109 12430 3161 12482
rect 3919 12430 3971 12482
rect 4729 12430 4781 12482
rect 6349 12430 6401 12482
rect 679 12070 731 12122
rect 5539 12250 5591 12302
rect 7159 12250 7211 12302
rect 7969 12250 8021 12302
rect 8779 12250 8831 12302
rect 9589 12250 9641 12302
rect 10399 12070 10451 12122
rect 679 6922 731 6974
rect 5539 7102 5591 7154
rect 6349 7102 6401 7154
rect 7159 7102 7211 7154
rect 7969 7102 8021 7154
rect 8779 7102 8831 7154
rect 1489 6742 1541 6794
rect 2299 6742 2351 6794
rect 3109 6742 3161 6794
rect 3919 6742 3971 6794
rect 4729 6742 4781 6794
rect 10399 6922 10451 6974
rect 9589 6562 9641 6614
rect 34 6385 86 6394
rect 34 6351 43 6385
rect 43 6351 77 6385
rect 77 6351 86 6385
rect 34 6342 86 6351
rect 1489 6122 1541 6174
rect 2299 6122 2351 6174
rect 3109 6122 3161 6174
rect 3919 6122 3971 6174
rect 4729 6122 4781 6174
rect 6349 6122 6401 6174
rect 679 5762 731 5814
rect 5539 5942 5591 5994
rect 7159 5942 7211 5994
rect 7969 5942 8021 5994
rect 8779 5942 8831 5994
rect 9589 5942 9641 5994
rect 10399 5762 10451 5814
rect 679 614 731 666
rect 9589 794 9641 846
rect 10399 614 10451 666
rect 5539 434 5591 486
rect 6349 434 6401 486
rect 7159 434 7211 486
rect 7969 434 8021 486
rect 8779 434 8831 486
rect 1489 254 1541 306
rect 2299 254 2351 306
rect 3109 254 3161 306
rect 3919 254 3971 306
rect 4729 254 4781 306
rect 34 77 86 86
rect 34 43 43 77
rect 43 43 77 77
rect 77 43 86 77
rect 34 34 86 43
<< metal2 >>
rect 0 25328 60 25342
rect 0 25318 96 25328
rect 0 25266 34 25318
rect 86 25266 96 25318
rect 0 25256 96 25266
rect 0 25242 60 25256
rect 1479 25102 1551 25108
rect 2289 25102 2361 25108
rect 3099 25102 3171 25108
rect 3909 25102 3981 25108
rect 4719 25102 4791 25108
rect 6339 25102 6411 25108
rect 1455 25098 2385 25102
rect 1455 25046 1489 25098
rect 1541 25046 2299 25098
rect 2351 25046 2385 25098
rect 1455 25042 2385 25046
rect 3075 25098 4005 25102
rect 3075 25046 3109 25098
rect 3161 25046 3919 25098
rect 3971 25046 4005 25098
rect 3075 25042 4005 25046
rect 4695 25098 6435 25102
rect 4695 25046 4729 25098
rect 4781 25046 6349 25098
rect 6401 25046 6435 25098
rect 4695 25042 6435 25046
rect 1479 25036 1551 25042
rect 2289 25036 2361 25042
rect 3099 25036 3171 25042
rect 3909 25036 3981 25042
rect 4719 25036 4791 25042
rect 6339 25036 6411 25042
rect 5529 24922 5601 24928
rect 7149 24922 7221 24928
rect 7959 24922 8031 24928
rect 8769 24922 8841 24928
rect 9579 24922 9651 24928
rect 0 24918 5625 24922
rect 0 24866 5539 24918
rect 5591 24866 5625 24918
rect 0 24862 5625 24866
rect 7125 24918 8055 24922
rect 7125 24866 7159 24918
rect 7211 24866 7969 24918
rect 8021 24866 8055 24918
rect 7125 24862 8055 24866
rect 8745 24918 9675 24922
rect 8745 24866 8779 24918
rect 8831 24866 9589 24918
rect 9641 24866 9675 24918
rect 8745 24862 9675 24866
rect 5529 24856 5601 24862
rect 7149 24856 7221 24862
rect 7959 24856 8031 24862
rect 8769 24856 8841 24862
rect 9579 24856 9651 24862
rect 0 24738 10485 24762
rect 0 24686 679 24738
rect 731 24686 10399 24738
rect 10451 24686 10485 24738
rect 0 24662 10485 24686
rect 9579 19774 9651 19780
rect 0 19770 9675 19774
rect 0 19718 9589 19770
rect 9641 19718 9675 19770
rect 0 19714 9675 19718
rect 9579 19708 9651 19714
rect 0 19590 10485 19614
rect 0 19538 679 19590
rect 731 19538 10399 19590
rect 10451 19538 10485 19590
rect 0 19514 10485 19538
rect 5529 19414 5601 19420
rect 6339 19414 6411 19420
rect 7149 19414 7221 19420
rect 7959 19414 8031 19420
rect 8769 19414 8841 19420
rect 0 19410 5625 19414
rect 0 19358 5539 19410
rect 5591 19358 5625 19410
rect 0 19354 5625 19358
rect 6315 19410 7245 19414
rect 6315 19358 6349 19410
rect 6401 19358 7159 19410
rect 7211 19358 7245 19410
rect 6315 19354 7245 19358
rect 7935 19410 8865 19414
rect 7935 19358 7969 19410
rect 8021 19358 8779 19410
rect 8831 19358 8865 19410
rect 7935 19354 8865 19358
rect 5529 19348 5601 19354
rect 6339 19348 6411 19354
rect 7149 19348 7221 19354
rect 7959 19348 8031 19354
rect 8769 19348 8841 19354
rect 1479 19234 1551 19240
rect 2289 19234 2361 19240
rect 3099 19234 3171 19240
rect 3909 19234 3981 19240
rect 4719 19234 4791 19240
rect 0 19230 1575 19234
rect 0 19178 1489 19230
rect 1541 19178 1575 19230
rect 0 19174 1575 19178
rect 2265 19230 3195 19234
rect 2265 19178 2299 19230
rect 2351 19178 3109 19230
rect 3161 19178 3195 19230
rect 2265 19174 3195 19178
rect 3885 19230 4815 19234
rect 3885 19178 3919 19230
rect 3971 19178 4729 19230
rect 4781 19178 4815 19230
rect 3885 19174 4815 19178
rect 1479 19168 1551 19174
rect 2289 19168 2361 19174
rect 3099 19168 3171 19174
rect 3909 19168 3981 19174
rect 4719 19168 4791 19174
rect 0 19020 60 19034
rect 0 19010 96 19020
rect 0 18958 34 19010
rect 86 18958 96 19010
rect 0 18948 96 18958
rect 0 18934 60 18948
rect 1479 18794 1551 18800
rect 2289 18794 2361 18800
rect 3099 18794 3171 18800
rect 3909 18794 3981 18800
rect 4719 18794 4791 18800
rect 6339 18794 6411 18800
rect 1455 18790 2385 18794
rect 1455 18738 1489 18790
rect 1541 18738 2299 18790
rect 2351 18738 2385 18790
rect 1455 18734 2385 18738
rect 3075 18790 4005 18794
rect 3075 18738 3109 18790
rect 3161 18738 3919 18790
rect 3971 18738 4005 18790
rect 3075 18734 4005 18738
rect 4695 18790 6435 18794
rect 4695 18738 4729 18790
rect 4781 18738 6349 18790
rect 6401 18738 6435 18790
rect 4695 18734 6435 18738
rect 1479 18728 1551 18734
rect 2289 18728 2361 18734
rect 3099 18728 3171 18734
rect 3909 18728 3981 18734
rect 4719 18728 4791 18734
rect 6339 18728 6411 18734
rect 0 18610 10485 18634
rect 0 18558 679 18610
rect 731 18558 10399 18610
rect 10451 18558 10485 18610
rect 0 18534 10485 18558
rect 5529 18434 5601 18440
rect 7149 18434 7221 18440
rect 7959 18434 8031 18440
rect 8769 18434 8841 18440
rect 9579 18434 9651 18440
rect 0 18430 5625 18434
rect 0 18378 5539 18430
rect 5591 18378 5625 18430
rect 0 18374 5625 18378
rect 7125 18430 8055 18434
rect 7125 18378 7159 18430
rect 7211 18378 7969 18430
rect 8021 18378 8055 18430
rect 7125 18374 8055 18378
rect 8745 18430 9675 18434
rect 8745 18378 8779 18430
rect 8831 18378 9589 18430
rect 9641 18378 9675 18430
rect 8745 18374 9675 18378
rect 5529 18368 5601 18374
rect 7149 18368 7221 18374
rect 7959 18368 8031 18374
rect 8769 18368 8841 18374
rect 9579 18368 9651 18374
rect 1479 13466 1551 13472
rect 2289 13466 2361 13472
rect 3099 13466 3171 13472
rect 3909 13466 3981 13472
rect 4719 13466 4791 13472
rect 6339 13466 6411 13472
rect 7149 13466 7221 13472
rect 7959 13466 8031 13472
rect 8769 13466 8841 13472
rect 0 13462 1575 13466
rect 0 13410 1489 13462
rect 1541 13410 1575 13462
rect 0 13406 1575 13410
rect 2265 13462 3195 13466
rect 2265 13410 2299 13462
rect 2351 13410 3109 13462
rect 3161 13410 3195 13462
rect 2265 13406 3195 13410
rect 3885 13462 4815 13466
rect 3885 13410 3919 13462
rect 3971 13410 4729 13462
rect 4781 13410 4815 13462
rect 3885 13406 4815 13410
rect 6315 13462 7245 13466
rect 6315 13410 6349 13462
rect 6401 13410 7159 13462
rect 7211 13410 7245 13462
rect 6315 13406 7245 13410
rect 7935 13462 8865 13466
rect 7935 13410 7969 13462
rect 8021 13410 8779 13462
rect 8831 13410 8865 13462
rect 7935 13406 8865 13410
rect 1479 13400 1551 13406
rect 2289 13400 2361 13406
rect 3099 13400 3171 13406
rect 3909 13400 3981 13406
rect 4719 13400 4791 13406
rect 6339 13400 6411 13406
rect 7149 13400 7221 13406
rect 7959 13400 8031 13406
rect 8769 13400 8841 13406
rect 0 13282 10485 13306
rect 0 13230 679 13282
rect 731 13230 10399 13282
rect 10451 13230 10485 13282
rect 0 13206 10485 13230
rect 9579 13106 9651 13112
rect 0 13102 9675 13106
rect 0 13050 9589 13102
rect 9641 13050 9675 13102
rect 0 13046 9675 13050
rect 9579 13040 9651 13046
rect 5529 12926 5601 12932
rect 0 12922 5625 12926
rect 0 12870 5539 12922
rect 5591 12870 5625 12922
rect 0 12866 5625 12870
rect 5529 12860 5601 12866
rect 0 12712 60 12726
rect 0 12702 96 12712
rect 0 12650 34 12702
rect 86 12650 96 12702
rect 0 12640 96 12650
rect 0 12626 60 12640
rect 1479 12486 1551 12492
rect 2289 12486 2361 12492
rect 3099 12486 3171 12492
rect 3909 12486 3981 12492
rect 4719 12486 4791 12492
rect 6339 12486 6411 12492
rect 1455 12482 2385 12486
rect 1455 12430 1489 12482
rect 1541 12430 2299 12482
rect 2351 12430 2385 12482
rect 1455 12426 2385 12430
rect 3075 12482 4005 12486
rect 3075 12430 3109 12482
rect 3161 12430 3919 12482
rect 3971 12430 4005 12482
rect 3075 12426 4005 12430
rect 4695 12482 6435 12486
rect 4695 12430 4729 12482
rect 4781 12430 6349 12482
rect 6401 12430 6435 12482
rect 4695 12426 6435 12430
rect 1479 12420 1551 12426
rect 2289 12420 2361 12426
rect 3099 12420 3171 12426
rect 3909 12420 3981 12426
rect 4719 12420 4791 12426
rect 6339 12420 6411 12426
rect 5529 12306 5601 12312
rect 7149 12306 7221 12312
rect 7959 12306 8031 12312
rect 8769 12306 8841 12312
rect 9579 12306 9651 12312
rect 0 12302 5625 12306
rect 0 12250 5539 12302
rect 5591 12250 5625 12302
rect 0 12246 5625 12250
rect 7125 12302 8055 12306
rect 7125 12250 7159 12302
rect 7211 12250 7969 12302
rect 8021 12250 8055 12302
rect 7125 12246 8055 12250
rect 8745 12302 9675 12306
rect 8745 12250 8779 12302
rect 8831 12250 9589 12302
rect 9641 12250 9675 12302
rect 8745 12246 9675 12250
rect 5529 12240 5601 12246
rect 7149 12240 7221 12246
rect 7959 12240 8031 12246
rect 8769 12240 8841 12246
rect 9579 12240 9651 12246
rect 0 12122 10485 12146
rect 0 12070 679 12122
rect 731 12070 10399 12122
rect 10451 12070 10485 12122
rect 0 12046 10485 12070
rect 5529 7158 5601 7164
rect 6339 7158 6411 7164
rect 7149 7158 7221 7164
rect 7959 7158 8031 7164
rect 8769 7158 8841 7164
rect 0 7154 5625 7158
rect 0 7102 5539 7154
rect 5591 7102 5625 7154
rect 0 7098 5625 7102
rect 6315 7154 7245 7158
rect 6315 7102 6349 7154
rect 6401 7102 7159 7154
rect 7211 7102 7245 7154
rect 6315 7098 7245 7102
rect 7935 7154 8865 7158
rect 7935 7102 7969 7154
rect 8021 7102 8779 7154
rect 8831 7102 8865 7154
rect 7935 7098 8865 7102
rect 5529 7092 5601 7098
rect 6339 7092 6411 7098
rect 7149 7092 7221 7098
rect 7959 7092 8031 7098
rect 8769 7092 8841 7098
rect 0 6974 10485 6998
rect 0 6922 679 6974
rect 731 6922 10399 6974
rect 10451 6922 10485 6974
rect 0 6898 10485 6922
rect 1479 6798 1551 6804
rect 2289 6798 2361 6804
rect 3099 6798 3171 6804
rect 3909 6798 3981 6804
rect 4719 6798 4791 6804
rect 0 6794 1575 6798
rect 0 6742 1489 6794
rect 1541 6742 1575 6794
rect 0 6738 1575 6742
rect 2265 6794 3195 6798
rect 2265 6742 2299 6794
rect 2351 6742 3109 6794
rect 3161 6742 3195 6794
rect 2265 6738 3195 6742
rect 3885 6794 4815 6798
rect 3885 6742 3919 6794
rect 3971 6742 4729 6794
rect 4781 6742 4815 6794
rect 3885 6738 4815 6742
rect 1479 6732 1551 6738
rect 2289 6732 2361 6738
rect 3099 6732 3171 6738
rect 3909 6732 3981 6738
rect 4719 6732 4791 6738
rect 9579 6618 9651 6624
rect 0 6614 9675 6618
rect 0 6562 9589 6614
rect 9641 6562 9675 6614
rect 0 6558 9675 6562
rect 9579 6552 9651 6558
rect 0 6404 60 6418
rect 0 6394 96 6404
rect 0 6342 34 6394
rect 86 6342 96 6394
rect 0 6332 96 6342
rect 0 6318 60 6332
rect 1479 6178 1551 6184
rect 2289 6178 2361 6184
rect 3099 6178 3171 6184
rect 3909 6178 3981 6184
rect 4719 6178 4791 6184
rect 6339 6178 6411 6184
rect 1455 6174 2385 6178
rect 1455 6122 1489 6174
rect 1541 6122 2299 6174
rect 2351 6122 2385 6174
rect 1455 6118 2385 6122
rect 3075 6174 4005 6178
rect 3075 6122 3109 6174
rect 3161 6122 3919 6174
rect 3971 6122 4005 6174
rect 3075 6118 4005 6122
rect 4695 6174 6435 6178
rect 4695 6122 4729 6174
rect 4781 6122 6349 6174
rect 6401 6122 6435 6174
rect 4695 6118 6435 6122
rect 1479 6112 1551 6118
rect 2289 6112 2361 6118
rect 3099 6112 3171 6118
rect 3909 6112 3981 6118
rect 4719 6112 4791 6118
rect 6339 6112 6411 6118
rect 5529 5998 5601 6004
rect 7149 5998 7221 6004
rect 7959 5998 8031 6004
rect 8769 5998 8841 6004
rect 9579 5998 9651 6004
rect 0 5994 5625 5998
rect 0 5942 5539 5994
rect 5591 5942 5625 5994
rect 0 5938 5625 5942
rect 7125 5994 8055 5998
rect 7125 5942 7159 5994
rect 7211 5942 7969 5994
rect 8021 5942 8055 5994
rect 7125 5938 8055 5942
rect 8745 5994 9675 5998
rect 8745 5942 8779 5994
rect 8831 5942 9589 5994
rect 9641 5942 9675 5994
rect 8745 5938 9675 5942
rect 5529 5932 5601 5938
rect 7149 5932 7221 5938
rect 7959 5932 8031 5938
rect 8769 5932 8841 5938
rect 9579 5932 9651 5938
rect 0 5814 10485 5838
rect 0 5762 679 5814
rect 731 5762 10399 5814
rect 10451 5762 10485 5814
rect 0 5738 10485 5762
rect 9579 850 9651 856
rect 0 846 9675 850
rect 0 794 9589 846
rect 9641 794 9675 846
rect 0 790 9675 794
rect 9579 784 9651 790
rect 0 666 10485 690
rect 0 614 679 666
rect 731 614 10399 666
rect 10451 614 10485 666
rect 0 590 10485 614
rect 5529 490 5601 496
rect 6339 490 6411 496
rect 7149 490 7221 496
rect 7959 490 8031 496
rect 8769 490 8841 496
rect 0 486 5625 490
rect 0 434 5539 486
rect 5591 434 5625 486
rect 0 430 5625 434
rect 6315 486 7245 490
rect 6315 434 6349 486
rect 6401 434 7159 486
rect 7211 434 7245 486
rect 6315 430 7245 434
rect 7935 486 8865 490
rect 7935 434 7969 486
rect 8021 434 8779 486
rect 8831 434 8865 486
rect 7935 430 8865 434
rect 5529 424 5601 430
rect 6339 424 6411 430
rect 7149 424 7221 430
rect 7959 424 8031 430
rect 8769 424 8841 430
rect 1479 310 1551 316
rect 2289 310 2361 316
rect 3099 310 3171 316
rect 3909 310 3981 316
rect 4719 310 4791 316
rect 0 306 1575 310
rect 0 254 1489 306
rect 1541 254 1575 306
rect 0 250 1575 254
rect 2265 306 3195 310
rect 2265 254 2299 306
rect 2351 254 3109 306
rect 3161 254 3195 306
rect 2265 250 3195 254
rect 3885 306 4815 310
rect 3885 254 3919 306
rect 3971 254 4729 306
rect 4781 254 4815 306
rect 3885 250 4815 254
rect 1479 244 1551 250
rect 2289 244 2361 250
rect 3099 244 3171 250
rect 3909 244 3981 250
rect 4719 244 4791 250
rect 0 96 60 110
rect 0 86 96 96
rect 0 34 34 86
rect 86 34 96 86
rect 0 24 96 34
rect 0 10 60 24
use bg_rxh2p85_l18p6  R1_0
timestamp 1700000000
transform 1 0 5565 0 1 22228
box -285 -2276 285 2276
use bg_rxh2p85_l18p6  R1_1
timestamp 1700000000
transform 1 0 5565 0 1 15920
box -285 -2276 285 2276
use bg_rxh2p85_l18p6  R1_2
timestamp 1700000000
transform 1 0 5565 0 1 9612
box -285 -2276 285 2276
use bg_rxh2p85_l18p6  R1_3
timestamp 1700000000
transform 1 0 5565 0 1 3304
box -285 -2276 285 2276
use bg_rxh2p85_l18p8  R2_0
timestamp 1700000000
transform 1 0 1515 0 1 22228
box -285 -2296 285 2296
use bg_rxh2p85_l18p8  R2_1
timestamp 1700000000
transform 1 0 2325 0 1 22228
box -285 -2296 285 2296
use bg_rxh2p85_l18p8  R2_2
timestamp 1700000000
transform 1 0 3135 0 1 22228
box -285 -2296 285 2296
use bg_rxh2p85_l18p8  R2_3
timestamp 1700000000
transform 1 0 3945 0 1 22228
box -285 -2296 285 2296
use bg_rxh2p85_l18p8  R2_4
timestamp 1700000000
transform 1 0 4755 0 1 22228
box -285 -2296 285 2296
use bg_rxh2p85_l18p8  R2_5
timestamp 1700000000
transform 1 0 6375 0 1 22228
box -285 -2296 285 2296
use bg_rxh2p85_l18p8  R2_6
timestamp 1700000000
transform 1 0 7185 0 1 22228
box -285 -2296 285 2296
use bg_rxh2p85_l18p8  R2_7
timestamp 1700000000
transform 1 0 7995 0 1 22228
box -285 -2296 285 2296
use bg_rxh2p85_l18p8  R2_8
timestamp 1700000000
transform 1 0 8805 0 1 22228
box -285 -2296 285 2296
use bg_rxh2p85_l18p8  R2_9
timestamp 1700000000
transform 1 0 9615 0 1 22228
box -285 -2296 285 2296
use bg_rxh2p85_l18p8  R2_10
timestamp 1700000000
transform 1 0 1515 0 1 15920
box -285 -2296 285 2296
use bg_rxh2p85_l18p8  R2_11
timestamp 1700000000
transform 1 0 2325 0 1 15920
box -285 -2296 285 2296
use bg_rxh2p85_l18p8  R2_12
timestamp 1700000000
transform 1 0 3135 0 1 15920
box -285 -2296 285 2296
use bg_rxh2p85_l18p8  R2_13
timestamp 1700000000
transform 1 0 3945 0 1 15920
box -285 -2296 285 2296
use bg_rxh2p85_l18p8  R2_14
timestamp 1700000000
transform 1 0 4755 0 1 15920
box -285 -2296 285 2296
use bg_rxh2p85_l18p8  R2_15
timestamp 1700000000
transform 1 0 6375 0 1 15920
box -285 -2296 285 2296
use bg_rxh2p85_l18p8  R2_16
timestamp 1700000000
transform 1 0 7185 0 1 15920
box -285 -2296 285 2296
use bg_rxh2p85_l18p8  R2_17
timestamp 1700000000
transform 1 0 7995 0 1 15920
box -285 -2296 285 2296
use bg_rxh2p85_l18p8  R2_18
timestamp 1700000000
transform 1 0 8805 0 1 15920
box -285 -2296 285 2296
use bg_rxh2p85_l18p8  R2_19
timestamp 1700000000
transform 1 0 9615 0 1 15920
box -285 -2296 285 2296
use bg_rxh2p85_l18p8  R2_20
timestamp 1700000000
transform 1 0 1515 0 1 9612
box -285 -2296 285 2296
use bg_rxh2p85_l18p8  R2_21
timestamp 1700000000
transform 1 0 2325 0 1 9612
box -285 -2296 285 2296
use bg_rxh2p85_l18p8  R2_22
timestamp 1700000000
transform 1 0 3135 0 1 9612
box -285 -2296 285 2296
use bg_rxh2p85_l18p8  R2_23
timestamp 1700000000
transform 1 0 3945 0 1 9612
box -285 -2296 285 2296
use bg_rxh2p85_l18p8  R2_24
timestamp 1700000000
transform 1 0 4755 0 1 9612
box -285 -2296 285 2296
use bg_rxh2p85_l18p8  R2_25
timestamp 1700000000
transform 1 0 6375 0 1 9612
box -285 -2296 285 2296
use bg_rxh2p85_l18p8  R2_26
timestamp 1700000000
transform 1 0 7185 0 1 9612
box -285 -2296 285 2296
use bg_rxh2p85_l18p8  R2_27
timestamp 1700000000
transform 1 0 7995 0 1 9612
box -285 -2296 285 2296
use bg_rxh2p85_l18p8  R2_28
timestamp 1700000000
transform 1 0 8805 0 1 9612
box -285 -2296 285 2296
use bg_rxh2p85_l18p8  R2_29
timestamp 1700000000
transform 1 0 9615 0 1 9612
box -285 -2296 285 2296
use bg_rxh2p85_l18p8  R2_30
timestamp 1700000000
transform 1 0 1515 0 1 3304
box -285 -2296 285 2296
use bg_rxh2p85_l18p8  R2_31
timestamp 1700000000
transform 1 0 2325 0 1 3304
box -285 -2296 285 2296
use bg_rxh2p85_l18p8  R2_32
timestamp 1700000000
transform 1 0 3135 0 1 3304
box -285 -2296 285 2296
use bg_rxh2p85_l18p8  R2_33
timestamp 1700000000
transform 1 0 3945 0 1 3304
box -285 -2296 285 2296
use bg_rxh2p85_l18p8  R2_34
timestamp 1700000000
transform 1 0 4755 0 1 3304
box -285 -2296 285 2296
use bg_rxh2p85_l18p8  R2_35
timestamp 1700000000
transform 1 0 6375 0 1 3304
box -285 -2296 285 2296
use bg_rxh2p85_l18p8  R2_36
timestamp 1700000000
transform 1 0 7185 0 1 3304
box -285 -2296 285 2296
use bg_rxh2p85_l18p8  R2_37
timestamp 1700000000
transform 1 0 7995 0 1 3304
box -285 -2296 285 2296
use bg_rxh2p85_l18p8  R2_38
timestamp 1700000000
transform 1 0 8805 0 1 3304
box -285 -2296 285 2296
use bg_rxh2p85_l18p8  R2_39
timestamp 1700000000
transform 1 0 9615 0 1 3304
box -285 -2296 285 2296
use bg_rxh2p85_l18p8  RD_0_L
timestamp 1700000000
transform 1 0 705 0 1 22228
box -285 -2296 285 2296
use bg_rxh2p85_l18p8  RD_0_R
timestamp 1700000000
transform 1 0 10425 0 1 22228
box -285 -2296 285 2296
use bg_rxh2p85_l18p8  RD_1_L
timestamp 1700000000
transform 1 0 705 0 1 15920
box -285 -2296 285 2296
use bg_rxh2p85_l18p8  RD_1_R
timestamp 1700000000
transform 1 0 10425 0 1 15920
box -285 -2296 285 2296
use bg_rxh2p85_l18p8  RD_2_L
timestamp 1700000000
transform 1 0 705 0 1 9612
box -285 -2296 285 2296
use bg_rxh2p85_l18p8  RD_2_R
timestamp 1700000000
transform 1 0 10425 0 1 9612
box -285 -2296 285 2296
use bg_rxh2p85_l18p8  RD_3_L
timestamp 1700000000
transform 1 0 705 0 1 3304
box -285 -2296 285 2296
use bg_rxh2p85_l18p8  RD_3_R
timestamp 1700000000
transform 1 0 10425 0 1 3304
box -285 -2296 285 2296
<< properties >>
string blocktype res
string devices RD_3_L R2_30 R2_31 R2_32 R2_33 R2_34 R1_3 R2_35 R2_36 R2_37 R2_38 R2_39 RD_3_R RD_2_L R2_20 R2_21 R2_22 R2_23 R2_24 R1_2 R2_25 R2_26 R2_27 R2_28 R2_29 RD_2_R RD_1_L R2_10 R2_11 R2_12 R2_13 R2_14 R1_1 R2_15 R2_16 R2_17 R2_18 R2_19 RD_1_R RD_0_L R2_0 R2_1 R2_2 R2_3 R2_4 R1_0 R2_5 R2_6 R2_7 R2_8 R2_9 RD_0_R
string resrows {RD_3_L R2_30 R2_31 R2_32 R2_33 R2_34 R1_3 R2_35 R2_36 R2_37 R2_38 R2_39 RD_3_R} {RD_2_L R2_20 R2_21 R2_22 R2_23 R2_24 R1_2 R2_25 R2_26 R2_27 R2_28 R2_29 RD_2_R} {RD_1_L R2_10 R2_11 R2_12 R2_13 R2_14 R1_1 R2_15 R2_16 R2_17 R2_18 R2_19 RD_1_R} {RD_0_L R2_0 R2_1 R2_2 R2_3 R2_4 R1_0 R2_5 R2_6 R2_7 R2_8 R2_9 RD_0_R}
string ring 0 0 11130 25352 120 p lv
<< end >>
