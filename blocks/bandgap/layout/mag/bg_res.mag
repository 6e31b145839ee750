magic
tech sky130A
magscale 1 2
timestamp 1797389303
<< checkpaint >>
rect -840 -252 11970 25720
<< psubdiff >>
rect 0 25245 11130 25288
rect 0 25211 40 25245
rect 11090 25211 11130 25245
rect 0 25168 11130 25211
rect 0 25068 120 25168
rect 0 220 43 25068
rect 77 18996 120 25068
rect 11010 25068 11130 25168
rect 11010 18996 11053 25068
rect 77 18953 11053 18996
rect 77 18919 220 18953
rect 10910 18919 11053 18953
rect 77 18876 11053 18919
rect 77 12704 120 18876
rect 11010 12704 11053 18876
rect 77 12661 11053 12704
rect 77 12627 220 12661
rect 10910 12627 11053 12661
rect 77 12584 11053 12627
rect 77 6412 120 12584
rect 11010 6412 11053 12584
rect 77 6369 11053 6412
rect 77 6335 220 6369
rect 10910 6335 11053 6369
rect 77 6292 11053 6335
rect 77 220 120 6292
rect 0 120 120 220
rect 11010 220 11053 6292
rect 11087 220 11130 25068
rect 11010 120 11130 220
rect 0 77 11130 120
rect 0 43 40 77
rect 11090 43 11130 77
rect 0 0 11130 43
<< psubdiffcont >>
rect 40 25211 11090 25245
rect 43 220 77 25068
rect 220 18919 10910 18953
rect 220 12627 10910 12661
rect 220 6335 10910 6369
rect 11053 220 11087 25068
rect 40 43 11090 77
<< locali >>
rect 0 25245 11130 25288
rect 0 25211 40 25245
rect 11090 25211 11130 25245
rect 0 25168 11130 25211
rect 0 25068 120 25168
rect 0 220 43 25068
rect 77 18996 120 25068
rect 11010 25068 11130 25168
rect 11010 18996 11053 25068
rect 77 18953 11053 18996
rect 77 18919 220 18953
rect 10910 18919 11053 18953
rect 77 18876 11053 18919
rect 77 12704 120 18876
rect 11010 12704 11053 18876
rect 77 12661 11053 12704
rect 77 12627 220 12661
rect 10910 12627 11053 12661
rect 77 12584 11053 12627
rect 77 6412 120 12584
rect 11010 6412 11053 12584
rect 77 6369 11053 6412
rect 77 6335 220 6369
rect 10910 6335 11053 6369
rect 77 6292 11053 6335
rect 77 220 120 6292
rect 0 120 120 220
rect 11010 220 11053 6292
rect 11087 220 11130 25068
rect 11010 120 11130 220
rect 0 77 11130 120
rect 0 43 40 77
rect 11090 43 11130 77
rect 0 0 11130 43
<< viali >>
rect 43 25211 77 25245
rect 43 18919 77 18953
rect 43 12627 77 12661
rect 43 6335 77 6369
rect 43 43 77 77
<< metal1 >>
rect 24 25254 96 25264
rect 24 25202 34 25254
rect 86 25202 96 25254
rect 24 25192 96 25202
rect 1479 25034 1551 25044
rect 1479 24982 1489 25034
rect 1541 24982 1551 25034
rect 1479 24972 1551 24982
rect 2289 25034 2361 25044
rect 2289 24982 2299 25034
rect 2351 24982 2361 25034
rect 2289 24972 2361 24982
rect 3099 25034 3171 25044
rect 3099 24982 3109 25034
rect 3161 24982 3171 25034
rect 3099 24972 3171 24982
rect 3909 25034 3981 25044
rect 3909 24982 3919 25034
rect 3971 24982 3981 25034
rect 3909 24972 3981 24982
rect 4719 25034 4791 25044
rect 4719 24982 4729 25034
rect 4781 24982 4791 25034
rect 4719 24972 4791 24982
rect 6339 25034 6411 25044
rect 6339 24982 6349 25034
rect 6401 24982 6411 25034
rect 6339 24972 6411 24982
rect 669 24674 741 24684
rect 669 24622 679 24674
rect 731 24622 741 24674
rect 669 24612 741 24622
rect 675 24388 735 24612
rect 1485 24388 1545 24972
rect 2295 24388 2355 24972
rect 3105 24388 3165 24972
rect 3915 24388 3975 24972
rect 4725 24388 4785 24972
rect 5529 24854 5601 24864
rect 5529 24802 5539 24854
rect 5591 24802 5601 24854
rect 5529 24792 5601 24802
rect 5535 24376 5595 24792
rect 6345 24388 6405 24972
rect 7149 24854 7221 24864
rect 7149 24802 7159 24854
rect 7211 24802 7221 24854
rect 7149 24792 7221 24802
rect 7959 24854 8031 24864
rect 7959 24802 7969 24854
rect 8021 24802 8031 24854
rect 7959 24792 8031 24802
rect 8769 24854 8841 24864
rect 8769 24802 8779 24854
rect 8831 24802 8841 24854
rect 8769 24792 8841 24802
rect 9579 24854 9651 24864
rect 9579 24802 9589 24854
rect 9641 24802 9651 24854
rect 9579 24792 9651 24802
rect 7155 24388 7215 24792
rect 7965 24388 8025 24792
rect 8775 24388 8835 24792
rect 9585 24388 9645 24792
rect 10389 24674 10461 24684
rect 10389 24622 10399 24674
rect 10451 24622 10461 24674
rect 10389 24612 10461 24622
rect 10395 24388 10455 24612
rect 675 19552 735 19956
rect 669 19542 741 19552
rect 669 19490 679 19542
rect 731 19490 741 19542
rect 669 19480 741 19490
rect 1485 19192 1545 19956
rect 2295 19192 2355 19956
rect 3105 19192 3165 19956
rect 3915 19192 3975 19956
rect 4725 19192 4785 19956
rect 5535 19372 5595 19968
rect 6345 19372 6405 19956
rect 7155 19372 7215 19956
rect 7965 19372 8025 19956
rect 8775 19372 8835 19956
rect 9585 19732 9645 19956
rect 9579 19722 9651 19732
rect 9579 19670 9589 19722
rect 9641 19670 9651 19722
rect 9579 19660 9651 19670
rect 10395 19552 10455 19956
rect 10389 19542 10461 19552
rect 10389 19490 10399 19542
rect 10451 19490 10461 19542
rect 10389 19480 10461 19490
rect 5529 19362 5601 19372
rect 5529 19310 5539 19362
rect 5591 19310 5601 19362
rect 5529 19300 5601 19310
rect 6339 19362 6411 19372
rect 6339 19310 6349 19362
rect 6401 19310 6411 19362
rect 6339 19300 6411 19310
rect 7149 19362 7221 19372
rect 7149 19310 7159 19362
rect 7211 19310 7221 19362
rect 7149 19300 7221 19310
rect 7959 19362 8031 19372
rect 7959 19310 7969 19362
rect 8021 19310 8031 19362
rect 7959 19300 8031 19310
rect 8769 19362 8841 19372
rect 8769 19310 8779 19362
rect 8831 19310 8841 19362
rect 8769 19300 8841 19310
rect 1479 19182 1551 19192
rect 1479 19130 1489 19182
rect 1541 19130 1551 19182
rect 1479 19120 1551 19130
rect 2289 19182 2361 19192
rect 2289 19130 2299 19182
rect 2351 19130 2361 19182
rect 2289 19120 2361 19130
rect 3099 19182 3171 19192
rect 3099 19130 3109 19182
rect 3161 19130 3171 19182
rect 3099 19120 3171 19130
rect 3909 19182 3981 19192
rect 3909 19130 3919 19182
rect 3971 19130 3981 19182
rect 3909 19120 3981 19130
rect 4719 19182 4791 19192
rect 4719 19130 4729 19182
rect 4781 19130 4791 19182
rect 4719 19120 4791 19130
rect 24 18962 96 18972
rect 24 18910 34 18962
rect 86 18910 96 18962
rect 24 18900 96 18910
rect 1479 18742 1551 18752
rect 1479 18690 1489 18742
rect 1541 18690 1551 18742
rect 1479 18680 1551 18690
rect 2289 18742 2361 18752
rect 2289 18690 2299 18742
rect 2351 18690 2361 18742
rect 2289 18680 2361 18690
rect 3099 18742 3171 18752
rect 3099 18690 3109 18742
rect 3161 18690 3171 18742
rect 3099 18680 3171 18690
rect 3909 18742 3981 18752
rect 3909 18690 3919 18742
rect 3971 18690 3981 18742
rect 3909 18680 3981 18690
rect 4719 18742 4791 18752
rect 4719 18690 4729 18742
rect 4781 18690 4791 18742
rect 4719 18680 4791 18690
rect 6339 18742 6411 18752
rect 6339 18690 6349 18742
rect 6401 18690 6411 18742
rect 6339 18680 6411 18690
rect 669 18562 741 18572
rect 669 18510 679 18562
rect 731 18510 741 18562
rect 669 18500 741 18510
rect 675 18096 735 18500
rect 1485 18096 1545 18680
rect 2295 18096 2355 18680
rect 3105 18096 3165 18680
rect 3915 18096 3975 18680
rect 4725 18096 4785 18680
rect 5529 18382 5601 18392
rect 5529 18330 5539 18382
rect 5591 18330 5601 18382
rect 5529 18320 5601 18330
rect 5535 18084 5595 18320
rect 6345 18096 6405 18680
rect 10389 18562 10461 18572
rect 10389 18510 10399 18562
rect 10451 18510 10461 18562
rect 10389 18500 10461 18510
rect 7149 18382 7221 18392
rect 7149 18330 7159 18382
rect 7211 18330 7221 18382
rect 7149 18320 7221 18330
rect 7959 18382 8031 18392
rect 7959 18330 7969 18382
rect 8021 18330 8031 18382
rect 7959 18320 8031 18330
rect 8769 18382 8841 18392
rect 8769 18330 8779 18382
rect 8831 18330 8841 18382
rect 8769 18320 8841 18330
rect 9579 18382 9651 18392
rect 9579 18330 9589 18382
rect 9641 18330 9651 18382
rect 9579 18320 9651 18330
rect 7155 18096 7215 18320
rect 7965 18096 8025 18320
rect 8775 18096 8835 18320
rect 9585 18096 9645 18320
rect 10395 18096 10455 18500
rect 675 13260 735 13664
rect 1485 13440 1545 13664
rect 2295 13440 2355 13664
rect 3105 13440 3165 13664
rect 3915 13440 3975 13664
rect 4725 13440 4785 13664
rect 1479 13430 1551 13440
rect 1479 13378 1489 13430
rect 1541 13378 1551 13430
rect 1479 13368 1551 13378
rect 2289 13430 2361 13440
rect 2289 13378 2299 13430
rect 2351 13378 2361 13430
rect 2289 13368 2361 13378
rect 3099 13430 3171 13440
rect 3099 13378 3109 13430
rect 3161 13378 3171 13430
rect 3099 13368 3171 13378
rect 3909 13430 3981 13440
rect 3909 13378 3919 13430
rect 3971 13378 3981 13430
rect 3909 13368 3981 13378
rect 4719 13430 4791 13440
rect 4719 13378 4729 13430
rect 4781 13378 4791 13430
rect 4719 13368 4791 13378
rect 669 13250 741 13260
rect 669 13198 679 13250
rect 731 13198 741 13250
rect 669 13188 741 13198
rect 5535 12900 5595 13676
rect 6345 13440 6405 13664
rect 7155 13440 7215 13664
rect 7965 13440 8025 13664
rect 8775 13440 8835 13664
rect 6339 13430 6411 13440
rect 6339 13378 6349 13430
rect 6401 13378 6411 13430
rect 6339 13368 6411 13378
rect 7149 13430 7221 13440
rect 7149 13378 7159 13430
rect 7211 13378 7221 13430
rect 7149 13368 7221 13378
rect 7959 13430 8031 13440
rect 7959 13378 7969 13430
rect 8021 13378 8031 13430
rect 7959 13368 8031 13378
rect 8769 13430 8841 13440
rect 8769 13378 8779 13430
rect 8831 13378 8841 13430
rect 8769 13368 8841 13378
rect 9585 13080 9645 13664
rect 10395 13260 10455 13664
rect 10389 13250 10461 13260
rect 10389 13198 10399 13250
rect 10451 13198 10461 13250
rect 10389 13188 10461 13198
rect 9579 13070 9651 13080
rect 9579 13018 9589 13070
rect 9641 13018 9651 13070
rect 9579 13008 9651 13018
rect 5529 12890 5601 12900
rect 5529 12838 5539 12890
rect 5591 12838 5601 12890
rect 5529 12828 5601 12838
rect 24 12670 96 12680
rect 24 12618 34 12670
rect 86 12618 96 12670
rect 24 12608 96 12618
rect 1479 12450 1551 12460
rect 1479 12398 1489 12450
rect 1541 12398 1551 12450
rect 1479 12388 1551 12398
rect 2289 12450 2361 12460
rect 2289 12398 2299 12450
rect 2351 12398 2361 12450
rect 2289 12388 2361 12398
rect 3099 12450 3171 12460
rect 3099 12398 3109 12450
rect 3161 12398 3171 12450
rect 3099 12388 3171 12398
rect 3909 12450 3981 12460
rect 3909 12398 3919 12450
rect 3971 12398 3981 12450
rect 3909 12388 3981 12398
rect 4719 12450 4791 12460
rect 4719 12398 4729 12450
rect 4781 12398 4791 12450
rect 4719 12388 4791 12398
rect 6339 12450 6411 12460
rect 6339 12398 6349 12450
rect 6401 12398 6411 12450
rect 6339 12388 6411 12398
rect 669 12090 741 12100
rect 669 12038 679 12090
rect 731 12038 741 12090
rect 669 12028 741 12038
rect 675 11804 735 12028
rect 1485 11804 1545 12388
rect 2295 11804 2355 12388
rect 3105 11804 3165 12388
rect 3915 11804 3975 12388
rect 4725 11804 4785 12388
rect 5529 12270 5601 12280
rect 5529 12218 5539 12270
rect 5591 12218 5601 12270
rect 5529 12208 5601 12218
rect 5535 11792 5595 12208
rect 6345 11804 6405 12388
rect 7149 12270 7221 12280
rect 7149 12218 7159 12270
rect 7211 12218 7221 12270
rect 7149 12208 7221 12218
rect 7959 12270 8031 12280
rect 7959 12218 7969 12270
rect 8021 12218 8031 12270
rect 7959 12208 8031 12218
rect 8769 12270 8841 12280
rect 8769 12218 8779 12270
rect 8831 12218 8841 12270
rect 8769 12208 8841 12218
rect 9579 12270 9651 12280
rect 9579 12218 9589 12270
rect 9641 12218 9651 12270
rect 9579 12208 9651 12218
rect 7155 11804 7215 12208
rect 7965 11804 8025 12208
rect 8775 11804 8835 12208
rect 9585 11804 9645 12208
rect 10389 12090 10461 12100
rect 10389 12038 10399 12090
rect 10451 12038 10461 12090
rect 10389 12028 10461 12038
rect 10395 11804 10455 12028
rect 675 6968 735 7372
rect 669 6958 741 6968
rect 669 6906 679 6958
rect 731 6906 741 6958
rect 669 6896 741 6906
rect 1485 6788 1545 7372
rect 2295 6788 2355 7372
rect 3105 6788 3165 7372
rect 3915 6788 3975 7372
rect 4725 6788 4785 7372
rect 5535 7148 5595 7384
rect 6345 7148 6405 7372
rect 7155 7148 7215 7372
rect 7965 7148 8025 7372
rect 8775 7148 8835 7372
rect 5529 7138 5601 7148
rect 5529 7086 5539 7138
rect 5591 7086 5601 7138
rect 5529 7076 5601 7086
rect 6339 7138 6411 7148
rect 6339 7086 6349 7138
rect 6401 7086 6411 7138
rect 6339 7076 6411 7086
rect 7149 7138 7221 7148
rect 7149 7086 7159 7138
rect 7211 7086 7221 7138
rect 7149 7076 7221 7086
rect 7959 7138 8031 7148
rect 7959 7086 7969 7138
rect 8021 7086 8031 7138
rect 7959 7076 8031 7086
rect 8769 7138 8841 7148
rect 8769 7086 8779 7138
rect 8831 7086 8841 7138
rect 8769 7076 8841 7086
rect 1479 6778 1551 6788
rect 1479 6726 1489 6778
rect 1541 6726 1551 6778
rect 1479 6716 1551 6726
rect 2289 6778 2361 6788
rect 2289 6726 2299 6778
rect 2351 6726 2361 6778
rect 2289 6716 2361 6726
rect 3099 6778 3171 6788
rect 3099 6726 3109 6778
rect 3161 6726 3171 6778
rect 3099 6716 3171 6726
rect 3909 6778 3981 6788
rect 3909 6726 3919 6778
rect 3971 6726 3981 6778
rect 3909 6716 3981 6726
rect 4719 6778 4791 6788
rect 4719 6726 4729 6778
rect 4781 6726 4791 6778
rect 4719 6716 4791 6726
rect 9585 6608 9645 7372
rect 10395 6968 10455 7372
rect 10389 6958 10461 6968
rect 10389 6906 10399 6958
rect 10451 6906 10461 6958
rect 10389 6896 10461 6906
rect 9579 6598 9651 6608
rect 9579 6546 9589 6598
rect 9641 6546 9651 6598
rect 9579 6536 9651 6546
rect 24 6378 96 6388
rect 24 6326 34 6378
rect 86 6326 96 6378
rect 24 6316 96 6326
rect 1479 6158 1551 6168
rect 1479 6106 1489 6158
rect 1541 6106 1551 6158
rect 1479 6096 1551 6106
rect 2289 6158 2361 6168
rect 2289 6106 2299 6158
rect 2351 6106 2361 6158
rect 2289 6096 2361 6106
rect 3099 6158 3171 6168
rect 3099 6106 3109 6158
rect 3161 6106 3171 6158
rect 3099 6096 3171 6106
rect 3909 6158 3981 6168
rect 3909 6106 3919 6158
rect 3971 6106 3981 6158
rect 3909 6096 3981 6106
rect 4719 6158 4791 6168
rect 4719 6106 4729 6158
rect 4781 6106 4791 6158
rect 4719 6096 4791 6106
rect 6339 6158 6411 6168
rect 6339 6106 6349 6158
rect 6401 6106 6411 6158
rect 6339 6096 6411 6106
rect 669 5798 741 5808
rect 669 5746 679 5798
rect 731 5746 741 5798
rect 669 5736 741 5746
rect 675 5512 735 5736
rect 1485 5512 1545 6096
rect 2295 5512 2355 6096
rect 3105 5512 3165 6096
rect 3915 5512 3975 6096
rect 4725 5512 4785 6096
rect 5529 5978 5601 5988
rect 5529 5926 5539 5978
rect 5591 5926 5601 5978
rect 5529 5916 5601 5926
rect 5535 5500 5595 5916
rect 6345 5512 6405 6096
rect 7149 5978 7221 5988
rect 7149 5926 7159 5978
rect 7211 5926 7221 5978
rect 7149 5916 7221 5926
rect 7959 5978 8031 5988
rect 7959 5926 7969 5978
rect 8021 5926 8031 5978
rect 7959 5916 8031 5926
rect 8769 5978 8841 5988
rect 8769 5926 8779 5978
rect 8831 5926 8841 5978
rect 8769 5916 8841 5926
rect 9579 5978 9651 5988
rect 9579 5926 9589 5978
rect 9641 5926 9651 5978
rect 9579 5916 9651 5926
rect 7155 5512 7215 5916
rect 7965 5512 8025 5916
rect 8775 5512 8835 5916
rect 9585 5512 9645 5916
rect 10389 5798 10461 5808
rect 10389 5746 10399 5798
rect 10451 5746 10461 5798
rect 10389 5736 10461 5746
rect 10395 5512 10455 5736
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
rect 5535 496 5595 1092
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
rect 34 25245 86 25254
rect 34 25211 43 25245
rect 43 25211 77 25245
rect 77 25211 86 25245
rect 34 25202 86 25211
rect 1489 24982 1541 25034
rect 2299 24982 2351 25034
rect 3109 24982 3161 25034
rect 3919 24982 3971 25034
rect 4729 24982 4781 25034
rect 6349 24982 6401 25034
rect 679 24622 731 24674
rect 5539 24802 5591 24854
rect 7159 24802 7211 24854
rect 7969 24802 8021 24854
rect 8779 24802 8831 24854
rect 9589 24802 9641 24854
rect 10399 24622 10451 24674
rect 679 19490 731 19542
rect 9589 19670 9641 19722
rect 10399 19490 10451 19542
rect 5539 19310 5591 19362
rect 6349 19310 6401 19362
rect 7159 19310 7211 19362
rect 7969 19310 8021 19362
rect 8779 19310 8831 19362
rect 1489 19130 1541 19182
rect 2299 19130 2351 19182
rect 3109 19130 3161 19182
rect 3919 19130 3971 19182
rect 4729 19130 4781 19182
rect 34 18953 86 18962
rect 34 18919 43 18953
rect 43 18919 77 18953
rect 77 18919 86 18953
rect 34 18910 86 18919
rect 1489 18690 1541 18742
rect 2299 18690 2351 18742
rect 3109 18690 3161 18742
rect 3919 18690 3971 18742
rect 4729 18690 4781 18742
rect 6349 18690 6401 18742
rect 679 18510 731 18562
rect 5539 18330 5591 18382
rect 10399 18510 10451 18562
rect 7159 18330 7211 18382
rect 7969 18330 8021 18382
rect 8779 18330 8831 18382
rect 9589 18330 9641 18382
rect 1489 13378 1541 13430
rect 2299 13378 2351 13430
rect 3109 13378 3161 13430
rect 3919 13378 3971 13430
rect 4729 13378 4781 13430
rect 679 13198 731 13250
rect 6349 13378 6401 13430
rect 7159 13378 7211 13430
rect 7969 13378 8021 13430
rect 8779 13378 8831 13430
rect 10399 13198 10451 13250
rect 9589 13018 9641 13070
rect 5539 12838 5591 12890
rect 34 12661 86 12670
rect 34 12627 43 12661
rect 43 12627 77 12661
rect 77 12627 86 12661
rect 34 12618 86 12627
rect 1489 12398 1541 12450
rect 2299 12398 2351 12450
rect 3109 12398 3161 12450
rect 3919 12398 3971 12450
rect 4729 12398 4781 12450
rect 6349 12398 6401 12450
rect 679 12038 731 12090
rect 5539 12218 5591 12270
rect 7159 12218 7211 12270
rect 7969 12218 8021 12270
rect 8779 12218 8831 12270
rect 9589 12218 9641 12270
rect 10399 12038 10451 12090
rect 679 6906 731 6958
rect 5539 7086 5591 7138
rect 6349 7086 6401 7138
rect 7159 7086 7211 7138
rect 7969 7086 8021 7138
rect 8779 7086 8831 7138
rect 1489 6726 1541 6778
rect 2299 6726 2351 6778
rect 3109 6726 3161 6778
rect 3919 6726 3971 6778
rect 4729 6726 4781 6778
rect 10399 6906 10451 6958
rect 9589 6546 9641 6598
rect 34 6369 86 6378
rect 34 6335 43 6369
rect 43 6335 77 6369
rect 77 6335 86 6369
rect 34 6326 86 6335
rect 1489 6106 1541 6158
rect 2299 6106 2351 6158
rect 3109 6106 3161 6158
rect 3919 6106 3971 6158
rect 4729 6106 4781 6158
rect 6349 6106 6401 6158
rect 679 5746 731 5798
rect 5539 5926 5591 5978
rect 7159 5926 7211 5978
rect 7969 5926 8021 5978
rect 8779 5926 8831 5978
rect 9589 5926 9641 5978
rect 10399 5746 10451 5798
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
rect 0 25264 60 25278
rect 0 25254 96 25264
rect 0 25202 34 25254
rect 86 25202 96 25254
rect 0 25192 96 25202
rect 0 25178 60 25192
rect 1479 25038 1551 25044
rect 2289 25038 2361 25044
rect 3099 25038 3171 25044
rect 3909 25038 3981 25044
rect 4719 25038 4791 25044
rect 6339 25038 6411 25044
rect 1455 25034 2385 25038
rect 1455 24982 1489 25034
rect 1541 24982 2299 25034
rect 2351 24982 2385 25034
rect 1455 24978 2385 24982
rect 3075 25034 4005 25038
rect 3075 24982 3109 25034
rect 3161 24982 3919 25034
rect 3971 24982 4005 25034
rect 3075 24978 4005 24982
rect 4695 25034 6435 25038
rect 4695 24982 4729 25034
rect 4781 24982 6349 25034
rect 6401 24982 6435 25034
rect 4695 24978 6435 24982
rect 1479 24972 1551 24978
rect 2289 24972 2361 24978
rect 3099 24972 3171 24978
rect 3909 24972 3981 24978
rect 4719 24972 4791 24978
rect 6339 24972 6411 24978
rect 5529 24858 5601 24864
rect 7149 24858 7221 24864
rect 7959 24858 8031 24864
rect 8769 24858 8841 24864
rect 9579 24858 9651 24864
rect 0 24854 5625 24858
rect 0 24802 5539 24854
rect 5591 24802 5625 24854
rect 0 24798 5625 24802
rect 7125 24854 8055 24858
rect 7125 24802 7159 24854
rect 7211 24802 7969 24854
rect 8021 24802 8055 24854
rect 7125 24798 8055 24802
rect 8745 24854 9675 24858
rect 8745 24802 8779 24854
rect 8831 24802 9589 24854
rect 9641 24802 9675 24854
rect 8745 24798 9675 24802
rect 5529 24792 5601 24798
rect 7149 24792 7221 24798
rect 7959 24792 8031 24798
rect 8769 24792 8841 24798
rect 9579 24792 9651 24798
rect 0 24674 10485 24698
rect 0 24622 679 24674
rect 731 24622 10399 24674
rect 10451 24622 10485 24674
rect 0 24598 10485 24622
rect 9579 19726 9651 19732
rect 0 19722 9675 19726
rect 0 19670 9589 19722
rect 9641 19670 9675 19722
rect 0 19666 9675 19670
rect 9579 19660 9651 19666
rect 0 19542 10485 19566
rect 0 19490 679 19542
rect 731 19490 10399 19542
rect 10451 19490 10485 19542
rect 0 19466 10485 19490
rect 5529 19366 5601 19372
rect 6339 19366 6411 19372
rect 7149 19366 7221 19372
rect 7959 19366 8031 19372
rect 8769 19366 8841 19372
rect 0 19362 5625 19366
rect 0 19310 5539 19362
rect 5591 19310 5625 19362
rect 0 19306 5625 19310
rect 6315 19362 7245 19366
rect 6315 19310 6349 19362
rect 6401 19310 7159 19362
rect 7211 19310 7245 19362
rect 6315 19306 7245 19310
rect 7935 19362 8865 19366
rect 7935 19310 7969 19362
rect 8021 19310 8779 19362
rect 8831 19310 8865 19362
rect 7935 19306 8865 19310
rect 5529 19300 5601 19306
rect 6339 19300 6411 19306
rect 7149 19300 7221 19306
rect 7959 19300 8031 19306
rect 8769 19300 8841 19306
rect 1479 19186 1551 19192
rect 2289 19186 2361 19192
rect 3099 19186 3171 19192
rect 3909 19186 3981 19192
rect 4719 19186 4791 19192
rect 0 19182 1575 19186
rect 0 19130 1489 19182
rect 1541 19130 1575 19182
rect 0 19126 1575 19130
rect 2265 19182 3195 19186
rect 2265 19130 2299 19182
rect 2351 19130 3109 19182
rect 3161 19130 3195 19182
rect 2265 19126 3195 19130
rect 3885 19182 4815 19186
rect 3885 19130 3919 19182
rect 3971 19130 4729 19182
rect 4781 19130 4815 19182
rect 3885 19126 4815 19130
rect 1479 19120 1551 19126
rect 2289 19120 2361 19126
rect 3099 19120 3171 19126
rect 3909 19120 3981 19126
rect 4719 19120 4791 19126
rect 0 18972 60 18986
rect 0 18962 96 18972
rect 0 18910 34 18962
rect 86 18910 96 18962
rect 0 18900 96 18910
rect 0 18886 60 18900
rect 1479 18746 1551 18752
rect 2289 18746 2361 18752
rect 3099 18746 3171 18752
rect 3909 18746 3981 18752
rect 4719 18746 4791 18752
rect 6339 18746 6411 18752
rect 1455 18742 2385 18746
rect 1455 18690 1489 18742
rect 1541 18690 2299 18742
rect 2351 18690 2385 18742
rect 1455 18686 2385 18690
rect 3075 18742 4005 18746
rect 3075 18690 3109 18742
rect 3161 18690 3919 18742
rect 3971 18690 4005 18742
rect 3075 18686 4005 18690
rect 4695 18742 6435 18746
rect 4695 18690 4729 18742
rect 4781 18690 6349 18742
rect 6401 18690 6435 18742
rect 4695 18686 6435 18690
rect 1479 18680 1551 18686
rect 2289 18680 2361 18686
rect 3099 18680 3171 18686
rect 3909 18680 3981 18686
rect 4719 18680 4791 18686
rect 6339 18680 6411 18686
rect 0 18562 10485 18586
rect 0 18510 679 18562
rect 731 18510 10399 18562
rect 10451 18510 10485 18562
rect 0 18486 10485 18510
rect 5529 18386 5601 18392
rect 7149 18386 7221 18392
rect 7959 18386 8031 18392
rect 8769 18386 8841 18392
rect 9579 18386 9651 18392
rect 0 18382 5625 18386
rect 0 18330 5539 18382
rect 5591 18330 5625 18382
rect 0 18326 5625 18330
rect 7125 18382 8055 18386
rect 7125 18330 7159 18382
rect 7211 18330 7969 18382
rect 8021 18330 8055 18382
rect 7125 18326 8055 18330
rect 8745 18382 9675 18386
rect 8745 18330 8779 18382
rect 8831 18330 9589 18382
rect 9641 18330 9675 18382
rect 8745 18326 9675 18330
rect 5529 18320 5601 18326
rect 7149 18320 7221 18326
rect 7959 18320 8031 18326
rect 8769 18320 8841 18326
rect 9579 18320 9651 18326
rect 1479 13434 1551 13440
rect 2289 13434 2361 13440
rect 3099 13434 3171 13440
rect 3909 13434 3981 13440
rect 4719 13434 4791 13440
rect 6339 13434 6411 13440
rect 7149 13434 7221 13440
rect 7959 13434 8031 13440
rect 8769 13434 8841 13440
rect 0 13430 1575 13434
rect 0 13378 1489 13430
rect 1541 13378 1575 13430
rect 0 13374 1575 13378
rect 2265 13430 3195 13434
rect 2265 13378 2299 13430
rect 2351 13378 3109 13430
rect 3161 13378 3195 13430
rect 2265 13374 3195 13378
rect 3885 13430 4815 13434
rect 3885 13378 3919 13430
rect 3971 13378 4729 13430
rect 4781 13378 4815 13430
rect 3885 13374 4815 13378
rect 6315 13430 7245 13434
rect 6315 13378 6349 13430
rect 6401 13378 7159 13430
rect 7211 13378 7245 13430
rect 6315 13374 7245 13378
rect 7935 13430 8865 13434
rect 7935 13378 7969 13430
rect 8021 13378 8779 13430
rect 8831 13378 8865 13430
rect 7935 13374 8865 13378
rect 1479 13368 1551 13374
rect 2289 13368 2361 13374
rect 3099 13368 3171 13374
rect 3909 13368 3981 13374
rect 4719 13368 4791 13374
rect 6339 13368 6411 13374
rect 7149 13368 7221 13374
rect 7959 13368 8031 13374
rect 8769 13368 8841 13374
rect 0 13250 10485 13274
rect 0 13198 679 13250
rect 731 13198 10399 13250
rect 10451 13198 10485 13250
rect 0 13174 10485 13198
rect 9579 13074 9651 13080
rect 0 13070 9675 13074
rect 0 13018 9589 13070
rect 9641 13018 9675 13070
rect 0 13014 9675 13018
rect 9579 13008 9651 13014
rect 5529 12894 5601 12900
rect 0 12890 5625 12894
rect 0 12838 5539 12890
rect 5591 12838 5625 12890
rect 0 12834 5625 12838
rect 5529 12828 5601 12834
rect 0 12680 60 12694
rect 0 12670 96 12680
rect 0 12618 34 12670
rect 86 12618 96 12670
rect 0 12608 96 12618
rect 0 12594 60 12608
rect 1479 12454 1551 12460
rect 2289 12454 2361 12460
rect 3099 12454 3171 12460
rect 3909 12454 3981 12460
rect 4719 12454 4791 12460
rect 6339 12454 6411 12460
rect 1455 12450 2385 12454
rect 1455 12398 1489 12450
rect 1541 12398 2299 12450
rect 2351 12398 2385 12450
rect 1455 12394 2385 12398
rect 3075 12450 4005 12454
rect 3075 12398 3109 12450
rect 3161 12398 3919 12450
rect 3971 12398 4005 12450
rect 3075 12394 4005 12398
rect 4695 12450 6435 12454
rect 4695 12398 4729 12450
rect 4781 12398 6349 12450
rect 6401 12398 6435 12450
rect 4695 12394 6435 12398
rect 1479 12388 1551 12394
rect 2289 12388 2361 12394
rect 3099 12388 3171 12394
rect 3909 12388 3981 12394
rect 4719 12388 4791 12394
rect 6339 12388 6411 12394
rect 5529 12274 5601 12280
rect 7149 12274 7221 12280
rect 7959 12274 8031 12280
rect 8769 12274 8841 12280
rect 9579 12274 9651 12280
rect 0 12270 5625 12274
rect 0 12218 5539 12270
rect 5591 12218 5625 12270
rect 0 12214 5625 12218
rect 7125 12270 8055 12274
rect 7125 12218 7159 12270
rect 7211 12218 7969 12270
rect 8021 12218 8055 12270
rect 7125 12214 8055 12218
rect 8745 12270 9675 12274
rect 8745 12218 8779 12270
rect 8831 12218 9589 12270
rect 9641 12218 9675 12270
rect 8745 12214 9675 12218
rect 5529 12208 5601 12214
rect 7149 12208 7221 12214
rect 7959 12208 8031 12214
rect 8769 12208 8841 12214
rect 9579 12208 9651 12214
rect 0 12090 10485 12114
rect 0 12038 679 12090
rect 731 12038 10399 12090
rect 10451 12038 10485 12090
rect 0 12014 10485 12038
rect 5529 7142 5601 7148
rect 6339 7142 6411 7148
rect 7149 7142 7221 7148
rect 7959 7142 8031 7148
rect 8769 7142 8841 7148
rect 0 7138 5625 7142
rect 0 7086 5539 7138
rect 5591 7086 5625 7138
rect 0 7082 5625 7086
rect 6315 7138 7245 7142
rect 6315 7086 6349 7138
rect 6401 7086 7159 7138
rect 7211 7086 7245 7138
rect 6315 7082 7245 7086
rect 7935 7138 8865 7142
rect 7935 7086 7969 7138
rect 8021 7086 8779 7138
rect 8831 7086 8865 7138
rect 7935 7082 8865 7086
rect 5529 7076 5601 7082
rect 6339 7076 6411 7082
rect 7149 7076 7221 7082
rect 7959 7076 8031 7082
rect 8769 7076 8841 7082
rect 0 6958 10485 6982
rect 0 6906 679 6958
rect 731 6906 10399 6958
rect 10451 6906 10485 6958
rect 0 6882 10485 6906
rect 1479 6782 1551 6788
rect 2289 6782 2361 6788
rect 3099 6782 3171 6788
rect 3909 6782 3981 6788
rect 4719 6782 4791 6788
rect 0 6778 1575 6782
rect 0 6726 1489 6778
rect 1541 6726 1575 6778
rect 0 6722 1575 6726
rect 2265 6778 3195 6782
rect 2265 6726 2299 6778
rect 2351 6726 3109 6778
rect 3161 6726 3195 6778
rect 2265 6722 3195 6726
rect 3885 6778 4815 6782
rect 3885 6726 3919 6778
rect 3971 6726 4729 6778
rect 4781 6726 4815 6778
rect 3885 6722 4815 6726
rect 1479 6716 1551 6722
rect 2289 6716 2361 6722
rect 3099 6716 3171 6722
rect 3909 6716 3981 6722
rect 4719 6716 4791 6722
rect 9579 6602 9651 6608
rect 0 6598 9675 6602
rect 0 6546 9589 6598
rect 9641 6546 9675 6598
rect 0 6542 9675 6546
rect 9579 6536 9651 6542
rect 0 6388 60 6402
rect 0 6378 96 6388
rect 0 6326 34 6378
rect 86 6326 96 6378
rect 0 6316 96 6326
rect 0 6302 60 6316
rect 1479 6162 1551 6168
rect 2289 6162 2361 6168
rect 3099 6162 3171 6168
rect 3909 6162 3981 6168
rect 4719 6162 4791 6168
rect 6339 6162 6411 6168
rect 1455 6158 2385 6162
rect 1455 6106 1489 6158
rect 1541 6106 2299 6158
rect 2351 6106 2385 6158
rect 1455 6102 2385 6106
rect 3075 6158 4005 6162
rect 3075 6106 3109 6158
rect 3161 6106 3919 6158
rect 3971 6106 4005 6158
rect 3075 6102 4005 6106
rect 4695 6158 6435 6162
rect 4695 6106 4729 6158
rect 4781 6106 6349 6158
rect 6401 6106 6435 6158
rect 4695 6102 6435 6106
rect 1479 6096 1551 6102
rect 2289 6096 2361 6102
rect 3099 6096 3171 6102
rect 3909 6096 3981 6102
rect 4719 6096 4791 6102
rect 6339 6096 6411 6102
rect 5529 5982 5601 5988
rect 7149 5982 7221 5988
rect 7959 5982 8031 5988
rect 8769 5982 8841 5988
rect 9579 5982 9651 5988
rect 0 5978 5625 5982
rect 0 5926 5539 5978
rect 5591 5926 5625 5978
rect 0 5922 5625 5926
rect 7125 5978 8055 5982
rect 7125 5926 7159 5978
rect 7211 5926 7969 5978
rect 8021 5926 8055 5978
rect 7125 5922 8055 5926
rect 8745 5978 9675 5982
rect 8745 5926 8779 5978
rect 8831 5926 9589 5978
rect 9641 5926 9675 5978
rect 8745 5922 9675 5926
rect 5529 5916 5601 5922
rect 7149 5916 7221 5922
rect 7959 5916 8031 5922
rect 8769 5916 8841 5922
rect 9579 5916 9651 5922
rect 0 5798 10485 5822
rect 0 5746 679 5798
rect 731 5746 10399 5798
rect 10451 5746 10485 5798
rect 0 5722 10485 5746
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
timestamp 1797389303
transform 1 0 5565 0 1 22172
box -285 -2276 285 2276
use bg_rxh2p85_l18p6  R1_1
timestamp 1797389303
transform 1 0 5565 0 1 15880
box -285 -2276 285 2276
use bg_rxh2p85_l18p6  R1_2
timestamp 1797389303
transform 1 0 5565 0 1 9588
box -285 -2276 285 2276
use bg_rxh2p85_l18p6  R1_3
timestamp 1797389303
transform 1 0 5565 0 1 3296
box -285 -2276 285 2276
use bg_rxh2p85_l18p72  R2_0
timestamp 1797389303
transform 1 0 1515 0 1 22172
box -285 -2288 285 2288
use bg_rxh2p85_l18p72  R2_1
timestamp 1797389303
transform 1 0 2325 0 1 22172
box -285 -2288 285 2288
use bg_rxh2p85_l18p72  R2_2
timestamp 1797389303
transform 1 0 3135 0 1 22172
box -285 -2288 285 2288
use bg_rxh2p85_l18p72  R2_3
timestamp 1797389303
transform 1 0 3945 0 1 22172
box -285 -2288 285 2288
use bg_rxh2p85_l18p72  R2_4
timestamp 1797389303
transform 1 0 4755 0 1 22172
box -285 -2288 285 2288
use bg_rxh2p85_l18p72  R2_5
timestamp 1797389303
transform 1 0 6375 0 1 22172
box -285 -2288 285 2288
use bg_rxh2p85_l18p72  R2_6
timestamp 1797389303
transform 1 0 7185 0 1 22172
box -285 -2288 285 2288
use bg_rxh2p85_l18p72  R2_7
timestamp 1797389303
transform 1 0 7995 0 1 22172
box -285 -2288 285 2288
use bg_rxh2p85_l18p72  R2_8
timestamp 1797389303
transform 1 0 8805 0 1 22172
box -285 -2288 285 2288
use bg_rxh2p85_l18p72  R2_9
timestamp 1797389303
transform 1 0 9615 0 1 22172
box -285 -2288 285 2288
use bg_rxh2p85_l18p72  R2_10
timestamp 1797389303
transform 1 0 1515 0 1 15880
box -285 -2288 285 2288
use bg_rxh2p85_l18p72  R2_11
timestamp 1797389303
transform 1 0 2325 0 1 15880
box -285 -2288 285 2288
use bg_rxh2p85_l18p72  R2_12
timestamp 1797389303
transform 1 0 3135 0 1 15880
box -285 -2288 285 2288
use bg_rxh2p85_l18p72  R2_13
timestamp 1797389303
transform 1 0 3945 0 1 15880
box -285 -2288 285 2288
use bg_rxh2p85_l18p72  R2_14
timestamp 1797389303
transform 1 0 4755 0 1 15880
box -285 -2288 285 2288
use bg_rxh2p85_l18p72  R2_15
timestamp 1797389303
transform 1 0 6375 0 1 15880
box -285 -2288 285 2288
use bg_rxh2p85_l18p72  R2_16
timestamp 1797389303
transform 1 0 7185 0 1 15880
box -285 -2288 285 2288
use bg_rxh2p85_l18p72  R2_17
timestamp 1797389303
transform 1 0 7995 0 1 15880
box -285 -2288 285 2288
use bg_rxh2p85_l18p72  R2_18
timestamp 1797389303
transform 1 0 8805 0 1 15880
box -285 -2288 285 2288
use bg_rxh2p85_l18p72  R2_19
timestamp 1797389303
transform 1 0 9615 0 1 15880
box -285 -2288 285 2288
use bg_rxh2p85_l18p72  R2_20
timestamp 1797389303
transform 1 0 1515 0 1 9588
box -285 -2288 285 2288
use bg_rxh2p85_l18p72  R2_21
timestamp 1797389303
transform 1 0 2325 0 1 9588
box -285 -2288 285 2288
use bg_rxh2p85_l18p72  R2_22
timestamp 1797389303
transform 1 0 3135 0 1 9588
box -285 -2288 285 2288
use bg_rxh2p85_l18p72  R2_23
timestamp 1797389303
transform 1 0 3945 0 1 9588
box -285 -2288 285 2288
use bg_rxh2p85_l18p72  R2_24
timestamp 1797389303
transform 1 0 4755 0 1 9588
box -285 -2288 285 2288
use bg_rxh2p85_l18p72  R2_25
timestamp 1797389303
transform 1 0 6375 0 1 9588
box -285 -2288 285 2288
use bg_rxh2p85_l18p72  R2_26
timestamp 1797389303
transform 1 0 7185 0 1 9588
box -285 -2288 285 2288
use bg_rxh2p85_l18p72  R2_27
timestamp 1797389303
transform 1 0 7995 0 1 9588
box -285 -2288 285 2288
use bg_rxh2p85_l18p72  R2_28
timestamp 1797389303
transform 1 0 8805 0 1 9588
box -285 -2288 285 2288
use bg_rxh2p85_l18p72  R2_29
timestamp 1797389303
transform 1 0 9615 0 1 9588
box -285 -2288 285 2288
use bg_rxh2p85_l18p72  R2_30
timestamp 1797389303
transform 1 0 1515 0 1 3296
box -285 -2288 285 2288
use bg_rxh2p85_l18p72  R2_31
timestamp 1797389303
transform 1 0 2325 0 1 3296
box -285 -2288 285 2288
use bg_rxh2p85_l18p72  R2_32
timestamp 1797389303
transform 1 0 3135 0 1 3296
box -285 -2288 285 2288
use bg_rxh2p85_l18p72  R2_33
timestamp 1797389303
transform 1 0 3945 0 1 3296
box -285 -2288 285 2288
use bg_rxh2p85_l18p72  R2_34
timestamp 1797389303
transform 1 0 4755 0 1 3296
box -285 -2288 285 2288
use bg_rxh2p85_l18p72  R2_35
timestamp 1797389303
transform 1 0 6375 0 1 3296
box -285 -2288 285 2288
use bg_rxh2p85_l18p72  R2_36
timestamp 1797389303
transform 1 0 7185 0 1 3296
box -285 -2288 285 2288
use bg_rxh2p85_l18p72  R2_37
timestamp 1797389303
transform 1 0 7995 0 1 3296
box -285 -2288 285 2288
use bg_rxh2p85_l18p72  R2_38
timestamp 1797389303
transform 1 0 8805 0 1 3296
box -285 -2288 285 2288
use bg_rxh2p85_l18p72  R2_39
timestamp 1797389303
transform 1 0 9615 0 1 3296
box -285 -2288 285 2288
use bg_rxh2p85_l18p72  RD_0_L
timestamp 1797389303
transform 1 0 705 0 1 22172
box -285 -2288 285 2288
use bg_rxh2p85_l18p72  RD_0_R
timestamp 1797389303
transform 1 0 10425 0 1 22172
box -285 -2288 285 2288
use bg_rxh2p85_l18p72  RD_1_L
timestamp 1797389303
transform 1 0 705 0 1 15880
box -285 -2288 285 2288
use bg_rxh2p85_l18p72  RD_1_R
timestamp 1797389303
transform 1 0 10425 0 1 15880
box -285 -2288 285 2288
use bg_rxh2p85_l18p72  RD_2_L
timestamp 1797389303
transform 1 0 705 0 1 9588
box -285 -2288 285 2288
use bg_rxh2p85_l18p72  RD_2_R
timestamp 1797389303
transform 1 0 10425 0 1 9588
box -285 -2288 285 2288
use bg_rxh2p85_l18p72  RD_3_L
timestamp 1797389303
transform 1 0 705 0 1 3296
box -285 -2288 285 2288
use bg_rxh2p85_l18p72  RD_3_R
timestamp 1797389303
transform 1 0 10425 0 1 3296
box -285 -2288 285 2288
<< properties >>
string blocktype res
string devices RD_3_L R2_30 R2_31 R2_32 R2_33 R2_34 R1_3 R2_35 R2_36 R2_37 R2_38 R2_39 RD_3_R RD_2_L R2_20 R2_21 R2_22 R2_23 R2_24 R1_2 R2_25 R2_26 R2_27 R2_28 R2_29 RD_2_R RD_1_L R2_10 R2_11 R2_12 R2_13 R2_14 R1_1 R2_15 R2_16 R2_17 R2_18 R2_19 RD_1_R RD_0_L R2_0 R2_1 R2_2 R2_3 R2_4 R1_0 R2_5 R2_6 R2_7 R2_8 R2_9 RD_0_R
string resrows {RD_3_L R2_30 R2_31 R2_32 R2_33 R2_34 R1_3 R2_35 R2_36 R2_37 R2_38 R2_39 RD_3_R} {RD_2_L R2_20 R2_21 R2_22 R2_23 R2_24 R1_2 R2_25 R2_26 R2_27 R2_28 R2_29 RD_2_R} {RD_1_L R2_10 R2_11 R2_12 R2_13 R2_14 R1_1 R2_15 R2_16 R2_17 R2_18 R2_19 RD_1_R} {RD_0_L R2_0 R2_1 R2_2 R2_3 R2_4 R1_0 R2_5 R2_6 R2_7 R2_8 R2_9 RD_0_R}
string ring 0 0 11130 25288 120 p lv
<< end >>
