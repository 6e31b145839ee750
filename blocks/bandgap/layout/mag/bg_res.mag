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
rect 669 24918 741 24928
rect 669 24866 679 24918
rect 731 24866 741 24918
rect 669 24856 741 24866
rect 675 24452 735 24856
rect 1485 24452 1545 25036
rect 2295 24452 2355 25036
rect 3105 24452 3165 25036
rect 3915 24452 3975 25036
rect 4725 24452 4785 25036
rect 5529 24738 5601 24748
rect 5529 24686 5539 24738
rect 5591 24686 5601 24738
rect 5529 24676 5601 24686
rect 5535 24432 5595 24676
rect 6345 24452 6405 25036
rect 10389 24918 10461 24928
rect 10389 24866 10399 24918
rect 10451 24866 10461 24918
rect 10389 24856 10461 24866
rect 7149 24738 7221 24748
rect 7149 24686 7159 24738
rect 7211 24686 7221 24738
rect 7149 24676 7221 24686
rect 7959 24738 8031 24748
rect 7959 24686 7969 24738
rect 8021 24686 8031 24738
rect 7959 24676 8031 24686
rect 8769 24738 8841 24748
rect 8769 24686 8779 24738
rect 8831 24686 8841 24738
rect 8769 24676 8841 24686
rect 9579 24738 9651 24748
rect 9579 24686 9589 24738
rect 9641 24686 9651 24738
rect 9579 24676 9651 24686
rect 7155 24452 7215 24676
rect 7965 24452 8025 24676
rect 8775 24452 8835 24676
rect 9585 24452 9645 24676
rect 10395 24452 10455 24856
rect 675 19780 735 20004
rect 669 19770 741 19780
rect 669 19718 679 19770
rect 731 19718 741 19770
rect 669 19708 741 19718
rect 1485 19240 1545 20004
rect 2295 19240 2355 20004
rect 3105 19240 3165 20004
rect 3915 19240 3975 20004
rect 4725 19240 4785 20004
rect 5535 19600 5595 20024
rect 6345 19600 6405 20004
rect 7155 19600 7215 20004
rect 7965 19600 8025 20004
rect 8775 19600 8835 20004
rect 5529 19590 5601 19600
rect 5529 19538 5539 19590
rect 5591 19538 5601 19590
rect 5529 19528 5601 19538
rect 6339 19590 6411 19600
rect 6339 19538 6349 19590
rect 6401 19538 6411 19590
rect 6339 19528 6411 19538
rect 7149 19590 7221 19600
rect 7149 19538 7159 19590
rect 7211 19538 7221 19590
rect 7149 19528 7221 19538
rect 7959 19590 8031 19600
rect 7959 19538 7969 19590
rect 8021 19538 8031 19590
rect 7959 19528 8031 19538
rect 8769 19590 8841 19600
rect 8769 19538 8779 19590
rect 8831 19538 8841 19590
rect 8769 19528 8841 19538
rect 9585 19420 9645 20004
rect 10395 19780 10455 20004
rect 10389 19770 10461 19780
rect 10389 19718 10399 19770
rect 10451 19718 10461 19770
rect 10389 19708 10461 19718
rect 9579 19410 9651 19420
rect 9579 19358 9589 19410
rect 9641 19358 9651 19410
rect 9579 19348 9651 19358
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
rect 669 18430 741 18440
rect 669 18378 679 18430
rect 731 18378 741 18430
rect 669 18368 741 18378
rect 675 18144 735 18368
rect 1485 18144 1545 18728
rect 2295 18144 2355 18728
rect 3105 18144 3165 18728
rect 3915 18144 3975 18728
rect 4725 18144 4785 18728
rect 5529 18610 5601 18620
rect 5529 18558 5539 18610
rect 5591 18558 5601 18610
rect 5529 18548 5601 18558
rect 5535 18124 5595 18548
rect 6345 18144 6405 18728
rect 7149 18610 7221 18620
rect 7149 18558 7159 18610
rect 7211 18558 7221 18610
rect 7149 18548 7221 18558
rect 7959 18610 8031 18620
rect 7959 18558 7969 18610
rect 8021 18558 8031 18610
rect 7959 18548 8031 18558
rect 8769 18610 8841 18620
rect 8769 18558 8779 18610
rect 8831 18558 8841 18610
rect 8769 18548 8841 18558
rect 9579 18610 9651 18620
rect 9579 18558 9589 18610
rect 9641 18558 9651 18610
rect 9579 18548 9651 18558
rect 7155 18144 7215 18548
rect 7965 18144 8025 18548
rect 8775 18144 8835 18548
rect 9585 18144 9645 18548
rect 10389 18430 10461 18440
rect 10389 18378 10399 18430
rect 10451 18378 10461 18430
rect 10389 18368 10461 18378
rect 10395 18144 10455 18368
rect 675 13292 735 13696
rect 669 13282 741 13292
rect 669 13230 679 13282
rect 731 13230 741 13282
rect 669 13220 741 13230
rect 1485 12932 1545 13696
rect 2295 12932 2355 13696
rect 3105 12932 3165 13696
rect 3915 12932 3975 13696
rect 4725 12932 4785 13696
rect 5535 13472 5595 13716
rect 6345 13472 6405 13696
rect 7155 13472 7215 13696
rect 7965 13472 8025 13696
rect 8775 13472 8835 13696
rect 5529 13462 5601 13472
rect 5529 13410 5539 13462
rect 5591 13410 5601 13462
rect 5529 13400 5601 13410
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
rect 1479 12922 1551 12932
rect 1479 12870 1489 12922
rect 1541 12870 1551 12922
rect 1479 12860 1551 12870
rect 2289 12922 2361 12932
rect 2289 12870 2299 12922
rect 2351 12870 2361 12922
rect 2289 12860 2361 12870
rect 3099 12922 3171 12932
rect 3099 12870 3109 12922
rect 3161 12870 3171 12922
rect 3099 12860 3171 12870
rect 3909 12922 3981 12932
rect 3909 12870 3919 12922
rect 3971 12870 3981 12922
rect 3909 12860 3981 12870
rect 4719 12922 4791 12932
rect 4719 12870 4729 12922
rect 4781 12870 4791 12922
rect 4719 12860 4791 12870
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
rect 5535 6624 5595 7408
rect 6345 6804 6405 7388
rect 7155 6804 7215 7388
rect 7965 6804 8025 7388
rect 8775 6804 8835 7388
rect 9585 7164 9645 7388
rect 9579 7154 9651 7164
rect 9579 7102 9589 7154
rect 9641 7102 9651 7154
rect 9579 7092 9651 7102
rect 10395 6984 10455 7388
rect 10389 6974 10461 6984
rect 10389 6922 10399 6974
rect 10451 6922 10461 6974
rect 10389 6912 10461 6922
rect 6339 6794 6411 6804
rect 6339 6742 6349 6794
rect 6401 6742 6411 6794
rect 6339 6732 6411 6742
rect 7149 6794 7221 6804
rect 7149 6742 7159 6794
rect 7211 6742 7221 6794
rect 7149 6732 7221 6742
rect 7959 6794 8031 6804
rect 7959 6742 7969 6794
rect 8021 6742 8031 6794
rect 7959 6732 8031 6742
rect 8769 6794 8841 6804
rect 8769 6742 8779 6794
rect 8831 6742 8841 6794
rect 8769 6732 8841 6742
rect 5529 6614 5601 6624
rect 5529 6562 5539 6614
rect 5591 6562 5601 6614
rect 5529 6552 5601 6562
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
rect 675 496 735 1080
rect 1485 676 1545 1080
rect 2295 676 2355 1080
rect 3105 676 3165 1080
rect 3915 676 3975 1080
rect 4725 676 4785 1080
rect 1479 666 1551 676
rect 1479 614 1489 666
rect 1541 614 1551 666
rect 1479 604 1551 614
rect 2289 666 2361 676
rect 2289 614 2299 666
rect 2351 614 2361 666
rect 2289 604 2361 614
rect 3099 666 3171 676
rect 3099 614 3109 666
rect 3161 614 3171 666
rect 3099 604 3171 614
rect 3909 666 3981 676
rect 3909 614 3919 666
rect 3971 614 3981 666
rect 3909 604 3981 614
rect 4719 666 4791 676
rect 4719 614 4729 666
rect 4781 614 4791 666
rect 4719 604 4791 614
rect 669 486 741 496
rect 669 434 679 486
rect 731 434 741 486
rect 669 424 741 434
rect 5535 316 5595 1100
rect 6345 676 6405 1080
rect 7155 676 7215 1080
rect 7965 676 8025 1080
rect 8775 676 8835 1080
rect 9585 856 9645 1080
rect 9579 846 9651 856
rect 9579 794 9589 846
rect 9641 794 9651 846
rect 9579 784 9651 794
rect 6339 666 6411 676
rect 6339 614 6349 666
rect 6401 614 6411 666
rect 6339 604 6411 614
rect 7149 666 7221 676
rect 7149 614 7159 666
rect 7211 614 7221 666
rect 7149 604 7221 614
rect 7959 666 8031 676
rect 7959 614 7969 666
rect 8021 614 8031 666
rect 7959 604 8031 614
rect 8769 666 8841 676
rect 8769 614 8779 666
rect 8831 614 8841 666
rect 8769 604 8841 614
rect 10395 496 10455 1080
rect 10389 486 10461 496
rect 10389 434 10399 486
rect 10451 434 10461 486
rect 10389 424 10461 434
rect 5529 306 5601 316
rect 5529 254 5539 306
rect 5591 254 5601 306
rect 5529 244 5601 254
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
rect 679 24866 731 24918
rect 5539 24686 5591 24738
rect 10399 24866 10451 24918
rect 7159 24686 7211 24738
rect 7969 24686 8021 24738
rect 8779 24686 8831 24738
rect 9589 24686 9641 24738
rect 679 19718 731 19770
rect 5539 19538 5591 19590
rect 6349 19538 6401 19590
rect 7159 19538 7211 19590
rect 7969 19538 8021 19590
rect 8779 19538 8831 19590
rect 10399 19718 10451 19770
rect 9589 19358 9641 19410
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
rect 679 18378 731 18430
rect 5539 18558 5591 18610
rect 7159 18558 7211 18610
rect 7969 18558 8021 18610
rect 8779 18558 8831 18610
rect 9589 18558 9641 18610
rect 10399 18378 10451 18430
rect 679 13230 731 13282
rect 5539 13410 5591 13462
rect 6349 13410 6401 13462
rect 7159 13410 7211 13462
rect 7969 13410 8021 13462
rect 8779 13410 8831 13462
rect 10399 13230 10451 13282
rect 9589 13050 9641 13102
rect 1489 12870 1541 12922
rect 2299 12870 2351 12922
rect 3109 12870 3161 12922
rect 3919 12870 3971 12922
rect 4729 12870 4781 12922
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
rect 1489 6742 1541 6794
rect 2299 6742 2351 6794
rect 3109 6742 3161 6794
rect 3919 6742 3971 6794
rect 4729 6742 4781 6794
rect 9589 7102 9641 7154
rect 10399 6922 10451 6974
rect 6349 6742 6401 6794
rect 7159 6742 7211 6794
rect 7969 6742 8021 6794
rect 8779 6742 8831 6794
rect 5539 6562 5591 6614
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
rect 1489 614 1541 666
rect 2299 614 2351 666
rect 3109 614 3161 666
rect 3919 614 3971 666
rect 4729 614 4781 666
rect 679 434 731 486
rect 9589 794 9641 846
rect 6349 614 6401 666
rect 7159 614 7211 666
rect 7969 614 8021 666
rect 8779 614 8831 666
rect 10399 434 10451 486
rect 5539 254 5591 306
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
rect 0 24918 10485 24942
rect 0 24866 679 24918
rect 731 24866 10399 24918
rect 10451 24866 10485 24918
rect 0 24842 10485 24866
rect 5529 24742 5601 24748
rect 7149 24742 7221 24748
rect 7959 24742 8031 24748
rect 8769 24742 8841 24748
rect 9579 24742 9651 24748
rect 0 24738 5625 24742
rect 0 24686 5539 24738
rect 5591 24686 5625 24738
rect 0 24682 5625 24686
rect 7125 24738 8055 24742
rect 7125 24686 7159 24738
rect 7211 24686 7969 24738
rect 8021 24686 8055 24738
rect 7125 24682 8055 24686
rect 8745 24738 9675 24742
rect 8745 24686 8779 24738
rect 8831 24686 9589 24738
rect 9641 24686 9675 24738
rect 8745 24682 9675 24686
rect 5529 24676 5601 24682
rect 7149 24676 7221 24682
rect 7959 24676 8031 24682
rect 8769 24676 8841 24682
rect 9579 24676 9651 24682
rect 0 19770 10485 19794
rect 0 19718 679 19770
rect 731 19718 10399 19770
rect 10451 19718 10485 19770
rect 0 19694 10485 19718
rect 5529 19594 5601 19600
rect 6339 19594 6411 19600
rect 7149 19594 7221 19600
rect 7959 19594 8031 19600
rect 8769 19594 8841 19600
rect 0 19590 5625 19594
rect 0 19538 5539 19590
rect 5591 19538 5625 19590
rect 0 19534 5625 19538
rect 6315 19590 7245 19594
rect 6315 19538 6349 19590
rect 6401 19538 7159 19590
rect 7211 19538 7245 19590
rect 6315 19534 7245 19538
rect 7935 19590 8865 19594
rect 7935 19538 7969 19590
rect 8021 19538 8779 19590
rect 8831 19538 8865 19590
rect 7935 19534 8865 19538
rect 5529 19528 5601 19534
rect 6339 19528 6411 19534
rect 7149 19528 7221 19534
rect 7959 19528 8031 19534
rect 8769 19528 8841 19534
rect 9579 19414 9651 19420
rect 0 19410 9675 19414
rect 0 19358 9589 19410
rect 9641 19358 9675 19410
rect 0 19354 9675 19358
rect 9579 19348 9651 19354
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
rect 5529 18614 5601 18620
rect 7149 18614 7221 18620
rect 7959 18614 8031 18620
rect 8769 18614 8841 18620
rect 9579 18614 9651 18620
rect 0 18610 5625 18614
rect 0 18558 5539 18610
rect 5591 18558 5625 18610
rect 0 18554 5625 18558
rect 7125 18610 8055 18614
rect 7125 18558 7159 18610
rect 7211 18558 7969 18610
rect 8021 18558 8055 18610
rect 7125 18554 8055 18558
rect 8745 18610 9675 18614
rect 8745 18558 8779 18610
rect 8831 18558 9589 18610
rect 9641 18558 9675 18610
rect 8745 18554 9675 18558
rect 5529 18548 5601 18554
rect 7149 18548 7221 18554
rect 7959 18548 8031 18554
rect 8769 18548 8841 18554
rect 9579 18548 9651 18554
rect 0 18430 10485 18454
rect 0 18378 679 18430
rect 731 18378 10399 18430
rect 10451 18378 10485 18430
rect 0 18354 10485 18378
rect 5529 13466 5601 13472
rect 6339 13466 6411 13472
rect 7149 13466 7221 13472
rect 7959 13466 8031 13472
rect 8769 13466 8841 13472
rect 0 13462 5625 13466
rect 0 13410 5539 13462
rect 5591 13410 5625 13462
rect 0 13406 5625 13410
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
rect 5529 13400 5601 13406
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
rect 1479 12926 1551 12932
rect 2289 12926 2361 12932
rect 3099 12926 3171 12932
rect 3909 12926 3981 12932
rect 4719 12926 4791 12932
rect 0 12922 1575 12926
rect 0 12870 1489 12922
rect 1541 12870 1575 12922
rect 0 12866 1575 12870
rect 2265 12922 3195 12926
rect 2265 12870 2299 12922
rect 2351 12870 3109 12922
rect 3161 12870 3195 12922
rect 2265 12866 3195 12870
rect 3885 12922 4815 12926
rect 3885 12870 3919 12922
rect 3971 12870 4729 12922
rect 4781 12870 4815 12922
rect 3885 12866 4815 12870
rect 1479 12860 1551 12866
rect 2289 12860 2361 12866
rect 3099 12860 3171 12866
rect 3909 12860 3981 12866
rect 4719 12860 4791 12866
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
rect 9579 7158 9651 7164
rect 0 7154 9675 7158
rect 0 7102 9589 7154
rect 9641 7102 9675 7154
rect 0 7098 9675 7102
rect 9579 7092 9651 7098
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
rect 6339 6798 6411 6804
rect 7149 6798 7221 6804
rect 7959 6798 8031 6804
rect 8769 6798 8841 6804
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
rect 6315 6794 7245 6798
rect 6315 6742 6349 6794
rect 6401 6742 7159 6794
rect 7211 6742 7245 6794
rect 6315 6738 7245 6742
rect 7935 6794 8865 6798
rect 7935 6742 7969 6794
rect 8021 6742 8779 6794
rect 8831 6742 8865 6794
rect 7935 6738 8865 6742
rect 1479 6732 1551 6738
rect 2289 6732 2361 6738
rect 3099 6732 3171 6738
rect 3909 6732 3981 6738
rect 4719 6732 4791 6738
rect 6339 6732 6411 6738
rect 7149 6732 7221 6738
rect 7959 6732 8031 6738
rect 8769 6732 8841 6738
rect 5529 6618 5601 6624
rect 0 6614 5625 6618
rect 0 6562 5539 6614
rect 5591 6562 5625 6614
rect 0 6558 5625 6562
rect 5529 6552 5601 6558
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
rect 1479 670 1551 676
rect 2289 670 2361 676
rect 3099 670 3171 676
rect 3909 670 3981 676
rect 4719 670 4791 676
rect 6339 670 6411 676
rect 7149 670 7221 676
rect 7959 670 8031 676
rect 8769 670 8841 676
rect 0 666 1575 670
rect 0 614 1489 666
rect 1541 614 1575 666
rect 0 610 1575 614
rect 2265 666 3195 670
rect 2265 614 2299 666
rect 2351 614 3109 666
rect 3161 614 3195 666
rect 2265 610 3195 614
rect 3885 666 4815 670
rect 3885 614 3919 666
rect 3971 614 4729 666
rect 4781 614 4815 666
rect 3885 610 4815 614
rect 6315 666 7245 670
rect 6315 614 6349 666
rect 6401 614 7159 666
rect 7211 614 7245 666
rect 6315 610 7245 614
rect 7935 666 8865 670
rect 7935 614 7969 666
rect 8021 614 8779 666
rect 8831 614 8865 666
rect 7935 610 8865 614
rect 1479 604 1551 610
rect 2289 604 2361 610
rect 3099 604 3171 610
rect 3909 604 3981 610
rect 4719 604 4791 610
rect 6339 604 6411 610
rect 7149 604 7221 610
rect 7959 604 8031 610
rect 8769 604 8841 610
rect 0 486 10485 510
rect 0 434 679 486
rect 731 434 10399 486
rect 10451 434 10485 486
rect 0 410 10485 434
rect 5529 310 5601 316
rect 0 306 5625 310
rect 0 254 5539 306
rect 5591 254 5625 306
rect 0 250 5625 254
rect 5529 244 5601 250
rect 0 96 60 110
rect 0 86 96 96
rect 0 34 34 86
rect 86 34 96 86
rect 0 24 96 34
rect 0 10 60 24
use bg_rxh2p85_l18p6  R1_0
timestamp 1700000000
transform 1 0 5565 0 1 3304
box -285 -2276 285 2276
use bg_rxh2p85_l18p6  R1_1
timestamp 1700000000
transform 1 0 5565 0 1 9612
box -285 -2276 285 2276
use bg_rxh2p85_l18p6  R1_2
timestamp 1700000000
transform 1 0 5565 0 1 15920
box -285 -2276 285 2276
use bg_rxh2p85_l18p6  R1_3
timestamp 1700000000
transform 1 0 5565 0 1 22228
box -285 -2276 285 2276
use bg_rxh2p85_l18p8  R2_0
timestamp 1700000000
transform 1 0 9615 0 1 3304
box -285 -2296 285 2296
use bg_rxh2p85_l18p8  R2_1
timestamp 1700000000
transform 1 0 8805 0 1 3304
box -285 -2296 285 2296
use bg_rxh2p85_l18p8  R2_2
timestamp 1700000000
transform 1 0 7995 0 1 3304
box -285 -2296 285 2296
use bg_rxh2p85_l18p8  R2_3
timestamp 1700000000
transform 1 0 7185 0 1 3304
box -285 -2296 285 2296
use bg_rxh2p85_l18p8  R2_4
timestamp 1700000000
transform 1 0 6375 0 1 3304
box -285 -2296 285 2296
use bg_rxh2p85_l18p8  R2_5
timestamp 1700000000
transform 1 0 4755 0 1 3304
box -285 -2296 285 2296
use bg_rxh2p85_l18p8  R2_6
timestamp 1700000000
transform 1 0 3945 0 1 3304
box -285 -2296 285 2296
use bg_rxh2p85_l18p8  R2_7
timestamp 1700000000
transform 1 0 3135 0 1 3304
box -285 -2296 285 2296
use bg_rxh2p85_l18p8  R2_8
timestamp 1700000000
transform 1 0 2325 0 1 3304
box -285 -2296 285 2296
use bg_rxh2p85_l18p8  R2_9
timestamp 1700000000
transform 1 0 1515 0 1 3304
box -285 -2296 285 2296
use bg_rxh2p85_l18p8  R2_10
timestamp 1700000000
transform 1 0 9615 0 1 9612
box -285 -2296 285 2296
use bg_rxh2p85_l18p8  R2_11
timestamp 1700000000
transform 1 0 8805 0 1 9612
box -285 -2296 285 2296
use bg_rxh2p85_l18p8  R2_12
timestamp 1700000000
transform 1 0 7995 0 1 9612
box -285 -2296 285 2296
use bg_rxh2p85_l18p8  R2_13
timestamp 1700000000
transform 1 0 7185 0 1 9612
box -285 -2296 285 2296
use bg_rxh2p85_l18p8  R2_14
timestamp 1700000000
transform 1 0 6375 0 1 9612
box -285 -2296 285 2296
use bg_rxh2p85_l18p8  R2_15
timestamp 1700000000
transform 1 0 4755 0 1 9612
box -285 -2296 285 2296
use bg_rxh2p85_l18p8  R2_16
timestamp 1700000000
transform 1 0 3945 0 1 9612
box -285 -2296 285 2296
use bg_rxh2p85_l18p8  R2_17
timestamp 1700000000
transform 1 0 3135 0 1 9612
box -285 -2296 285 2296
use bg_rxh2p85_l18p8  R2_18
timestamp 1700000000
transform 1 0 2325 0 1 9612
box -285 -2296 285 2296
use bg_rxh2p85_l18p8  R2_19
timestamp 1700000000
transform 1 0 1515 0 1 9612
box -285 -2296 285 2296
use bg_rxh2p85_l18p8  R2_20
timestamp 1700000000
transform 1 0 9615 0 1 15920
box -285 -2296 285 2296
use bg_rxh2p85_l18p8  R2_21
timestamp 1700000000
transform 1 0 8805 0 1 15920
box -285 -2296 285 2296
use bg_rxh2p85_l18p8  R2_22
timestamp 1700000000
transform 1 0 7995 0 1 15920
box -285 -2296 285 2296
use bg_rxh2p85_l18p8  R2_23
timestamp 1700000000
transform 1 0 7185 0 1 15920
box -285 -2296 285 2296
use bg_rxh2p85_l18p8  R2_24
timestamp 1700000000
transform 1 0 6375 0 1 15920
box -285 -2296 285 2296
use bg_rxh2p85_l18p8  R2_25
timestamp 1700000000
transform 1 0 4755 0 1 15920
box -285 -2296 285 2296
use bg_rxh2p85_l18p8  R2_26
timestamp 1700000000
transform 1 0 3945 0 1 15920
box -285 -2296 285 2296
use bg_rxh2p85_l18p8  R2_27
timestamp 1700000000
transform 1 0 3135 0 1 15920
box -285 -2296 285 2296
use bg_rxh2p85_l18p8  R2_28
timestamp 1700000000
transform 1 0 2325 0 1 15920
box -285 -2296 285 2296
use bg_rxh2p85_l18p8  R2_29
timestamp 1700000000
transform 1 0 1515 0 1 15920
box -285 -2296 285 2296
use bg_rxh2p85_l18p8  R2_30
timestamp 1700000000
transform 1 0 9615 0 1 22228
box -285 -2296 285 2296
use bg_rxh2p85_l18p8  R2_31
timestamp 1700000000
transform 1 0 8805 0 1 22228
box -285 -2296 285 2296
use bg_rxh2p85_l18p8  R2_32
timestamp 1700000000
transform 1 0 7995 0 1 22228
box -285 -2296 285 2296
use bg_rxh2p85_l18p8  R2_33
timestamp 1700000000
transform 1 0 7185 0 1 22228
box -285 -2296 285 2296
use bg_rxh2p85_l18p8  R2_34
timestamp 1700000000
transform 1 0 6375 0 1 22228
box -285 -2296 285 2296
use bg_rxh2p85_l18p8  R2_35
timestamp 1700000000
transform 1 0 4755 0 1 22228
box -285 -2296 285 2296
use bg_rxh2p85_l18p8  R2_36
timestamp 1700000000
transform 1 0 3945 0 1 22228
box -285 -2296 285 2296
use bg_rxh2p85_l18p8  R2_37
timestamp 1700000000
transform 1 0 3135 0 1 22228
box -285 -2296 285 2296
use bg_rxh2p85_l18p8  R2_38
timestamp 1700000000
transform 1 0 2325 0 1 22228
box -285 -2296 285 2296
use bg_rxh2p85_l18p8  R2_39
timestamp 1700000000
transform 1 0 1515 0 1 22228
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
string devices RD_3_L R2_9 R2_8 R2_7 R2_6 R2_5 R1_0 R2_4 R2_3 R2_2 R2_1 R2_0 RD_3_R RD_2_L R2_19 R2_18 R2_17 R2_16 R2_15 R1_1 R2_14 R2_13 R2_12 R2_11 R2_10 RD_2_R RD_1_L R2_29 R2_28 R2_27 R2_26 R2_25 R1_2 R2_24 R2_23 R2_22 R2_21 R2_20 RD_1_R RD_0_L R2_39 R2_38 R2_37 R2_36 R2_35 R1_3 R2_34 R2_33 R2_32 R2_31 R2_30 RD_0_R
string resrows {RD_3_L R2_9 R2_8 R2_7 R2_6 R2_5 R1_0 R2_4 R2_3 R2_2 R2_1 R2_0 RD_3_R} {RD_2_L R2_19 R2_18 R2_17 R2_16 R2_15 R1_1 R2_14 R2_13 R2_12 R2_11 R2_10 RD_2_R} {RD_1_L R2_29 R2_28 R2_27 R2_26 R2_25 R1_2 R2_24 R2_23 R2_22 R2_21 R2_20 RD_1_R} {RD_0_L R2_39 R2_38 R2_37 R2_36 R2_35 R1_3 R2_34 R2_33 R2_32 R2_31 R2_30 RD_0_R}
string ring 0 0 11130 25352 120 p lv
<< end >>
