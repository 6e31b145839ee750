magic
tech sky130A
magscale 1 2
timestamp 1700000000
<< checkpaint >>
rect 4020 25563 7110 25624
rect -840 -191 11970 25563
rect 4020 -252 7110 -191
<< psubdiff >>
rect 0 25149 11130 25192
rect 0 25115 40 25149
rect 11090 25115 11130 25149
rect 0 25072 11130 25115
rect 0 24972 120 25072
rect 0 220 43 24972
rect 77 18924 120 24972
rect 11010 24972 11130 25072
rect 11010 18924 11053 24972
rect 77 18881 11053 18924
rect 77 18847 220 18881
rect 10910 18847 11053 18881
rect 77 18804 11053 18847
rect 77 12656 120 18804
rect 11010 12656 11053 18804
rect 77 12613 11053 12656
rect 77 12579 220 12613
rect 10910 12579 11053 12613
rect 77 12536 11053 12579
rect 77 6388 120 12536
rect 11010 6388 11053 12536
rect 77 6345 11053 6388
rect 77 6311 220 6345
rect 10910 6311 11053 6345
rect 77 6268 11053 6311
rect 77 220 120 6268
rect 0 120 120 220
rect 11010 220 11053 6268
rect 11087 220 11130 24972
rect 11010 120 11130 220
rect 0 77 11130 120
rect 0 43 40 77
rect 11090 43 11130 77
rect 0 0 11130 43
<< psubdiffcont >>
rect 40 25115 11090 25149
rect 43 220 77 24972
rect 220 18847 10910 18881
rect 220 12579 10910 12613
rect 220 6311 10910 6345
rect 11053 220 11087 24972
rect 40 43 11090 77
<< locali >>
rect 0 25149 11130 25192
rect 0 25115 40 25149
rect 11090 25115 11130 25149
rect 0 25072 11130 25115
rect 0 24972 120 25072
rect 0 220 43 24972
rect 77 18924 120 24972
rect 11010 24972 11130 25072
rect 11010 18924 11053 24972
rect 77 18881 11053 18924
rect 77 18847 220 18881
rect 10910 18847 11053 18881
rect 77 18804 11053 18847
rect 77 12656 120 18804
rect 11010 12656 11053 18804
rect 77 12613 11053 12656
rect 77 12579 220 12613
rect 10910 12579 11053 12613
rect 77 12536 11053 12579
rect 77 6388 120 12536
rect 11010 6388 11053 12536
rect 77 6345 11053 6388
rect 77 6311 220 6345
rect 10910 6311 11053 6345
rect 77 6268 11053 6311
rect 77 220 120 6268
rect 0 120 120 220
rect 11010 220 11053 6268
rect 11087 220 11130 24972
rect 11010 120 11130 220
rect 0 77 11130 120
rect 0 43 40 77
rect 11090 43 11130 77
rect 0 0 11130 43
<< viali >>
rect 43 25115 77 25149
rect 43 18847 77 18881
rect 43 12579 77 12613
rect 43 6311 77 6345
rect 43 43 77 77
<< metal1 >>
rect 24 25158 96 25168
rect 24 25106 34 25158
rect 86 25106 96 25158
rect 24 25096 96 25106
rect 1479 24938 1551 24948
rect 1479 24886 1489 24938
rect 1541 24886 1551 24938
rect 1479 24876 1551 24886
rect 2289 24938 2361 24948
rect 2289 24886 2299 24938
rect 2351 24886 2361 24938
rect 2289 24876 2361 24886
rect 3099 24938 3171 24948
rect 3099 24886 3109 24938
rect 3161 24886 3171 24938
rect 3099 24876 3171 24886
rect 3909 24938 3981 24948
rect 3909 24886 3919 24938
rect 3971 24886 3981 24938
rect 3909 24876 3981 24886
rect 4719 24938 4791 24948
rect 4719 24886 4729 24938
rect 4781 24886 4791 24938
rect 4719 24876 4791 24886
rect 6339 24938 6411 24948
rect 6339 24886 6349 24938
rect 6401 24886 6411 24938
rect 6339 24876 6411 24886
rect 669 24758 741 24768
rect 669 24706 679 24758
rect 731 24706 741 24758
rect 669 24696 741 24706
rect 675 24231 735 24696
rect 1485 24231 1545 24876
rect 2295 24231 2355 24876
rect 3105 24231 3165 24876
rect 3915 24231 3975 24876
rect 4725 24231 4785 24876
rect 5529 24578 5601 24588
rect 5529 24526 5539 24578
rect 5591 24526 5601 24578
rect 5529 24516 5601 24526
rect 5535 24292 5595 24516
rect 6345 24231 6405 24876
rect 10389 24758 10461 24768
rect 10389 24706 10399 24758
rect 10451 24706 10461 24758
rect 10389 24696 10461 24706
rect 7149 24578 7221 24588
rect 7149 24526 7159 24578
rect 7211 24526 7221 24578
rect 7149 24516 7221 24526
rect 7959 24578 8031 24588
rect 7959 24526 7969 24578
rect 8021 24526 8031 24578
rect 7959 24516 8031 24526
rect 8769 24578 8841 24588
rect 8769 24526 8779 24578
rect 8831 24526 8841 24578
rect 8769 24516 8841 24526
rect 9579 24578 9651 24588
rect 9579 24526 9589 24578
rect 9641 24526 9651 24578
rect 9579 24516 9651 24526
rect 7155 24231 7215 24516
rect 7965 24231 8025 24516
rect 8775 24231 8835 24516
rect 9585 24231 9645 24516
rect 10395 24231 10455 24696
rect 675 19660 735 19945
rect 669 19650 741 19660
rect 669 19598 679 19650
rect 731 19598 741 19650
rect 669 19588 741 19598
rect 1485 19120 1545 19945
rect 2295 19120 2355 19945
rect 3105 19120 3165 19945
rect 3915 19120 3975 19945
rect 4725 19120 4785 19945
rect 5535 19480 5595 19884
rect 6345 19480 6405 19945
rect 7155 19480 7215 19945
rect 7965 19480 8025 19945
rect 8775 19480 8835 19945
rect 5529 19470 5601 19480
rect 5529 19418 5539 19470
rect 5591 19418 5601 19470
rect 5529 19408 5601 19418
rect 6339 19470 6411 19480
rect 6339 19418 6349 19470
rect 6401 19418 6411 19470
rect 6339 19408 6411 19418
rect 7149 19470 7221 19480
rect 7149 19418 7159 19470
rect 7211 19418 7221 19470
rect 7149 19408 7221 19418
rect 7959 19470 8031 19480
rect 7959 19418 7969 19470
rect 8021 19418 8031 19470
rect 7959 19408 8031 19418
rect 8769 19470 8841 19480
rect 8769 19418 8779 19470
rect 8831 19418 8841 19470
rect 8769 19408 8841 19418
rect 9585 19300 9645 19945
rect 10395 19660 10455 19945
rect 10389 19650 10461 19660
rect 10389 19598 10399 19650
rect 10451 19598 10461 19650
rect 10389 19588 10461 19598
rect 9579 19290 9651 19300
rect 9579 19238 9589 19290
rect 9641 19238 9651 19290
rect 9579 19228 9651 19238
rect 1479 19110 1551 19120
rect 1479 19058 1489 19110
rect 1541 19058 1551 19110
rect 1479 19048 1551 19058
rect 2289 19110 2361 19120
rect 2289 19058 2299 19110
rect 2351 19058 2361 19110
rect 2289 19048 2361 19058
rect 3099 19110 3171 19120
rect 3099 19058 3109 19110
rect 3161 19058 3171 19110
rect 3099 19048 3171 19058
rect 3909 19110 3981 19120
rect 3909 19058 3919 19110
rect 3971 19058 3981 19110
rect 3909 19048 3981 19058
rect 4719 19110 4791 19120
rect 4719 19058 4729 19110
rect 4781 19058 4791 19110
rect 4719 19048 4791 19058
rect 24 18890 96 18900
rect 24 18838 34 18890
rect 86 18838 96 18890
rect 24 18828 96 18838
rect 1479 18670 1551 18680
rect 1479 18618 1489 18670
rect 1541 18618 1551 18670
rect 1479 18608 1551 18618
rect 2289 18670 2361 18680
rect 2289 18618 2299 18670
rect 2351 18618 2361 18670
rect 2289 18608 2361 18618
rect 3099 18670 3171 18680
rect 3099 18618 3109 18670
rect 3161 18618 3171 18670
rect 3099 18608 3171 18618
rect 3909 18670 3981 18680
rect 3909 18618 3919 18670
rect 3971 18618 3981 18670
rect 3909 18608 3981 18618
rect 4719 18670 4791 18680
rect 4719 18618 4729 18670
rect 4781 18618 4791 18670
rect 4719 18608 4791 18618
rect 6339 18670 6411 18680
rect 6339 18618 6349 18670
rect 6401 18618 6411 18670
rect 6339 18608 6411 18618
rect 669 18310 741 18320
rect 669 18258 679 18310
rect 731 18258 741 18310
rect 669 18248 741 18258
rect 675 17963 735 18248
rect 1485 17963 1545 18608
rect 2295 17963 2355 18608
rect 3105 17963 3165 18608
rect 3915 17963 3975 18608
rect 4725 17963 4785 18608
rect 5529 18490 5601 18500
rect 5529 18438 5539 18490
rect 5591 18438 5601 18490
rect 5529 18428 5601 18438
rect 5535 18024 5595 18428
rect 6345 17963 6405 18608
rect 7149 18490 7221 18500
rect 7149 18438 7159 18490
rect 7211 18438 7221 18490
rect 7149 18428 7221 18438
rect 7959 18490 8031 18500
rect 7959 18438 7969 18490
rect 8021 18438 8031 18490
rect 7959 18428 8031 18438
rect 8769 18490 8841 18500
rect 8769 18438 8779 18490
rect 8831 18438 8841 18490
rect 8769 18428 8841 18438
rect 9579 18490 9651 18500
rect 9579 18438 9589 18490
rect 9641 18438 9651 18490
rect 9579 18428 9651 18438
rect 7155 17963 7215 18428
rect 7965 17963 8025 18428
rect 8775 17963 8835 18428
rect 9585 17963 9645 18428
rect 10389 18310 10461 18320
rect 10389 18258 10399 18310
rect 10451 18258 10461 18310
rect 10389 18248 10461 18258
rect 10395 17963 10455 18248
rect 675 13212 735 13677
rect 669 13202 741 13212
rect 669 13150 679 13202
rect 731 13150 741 13202
rect 669 13140 741 13150
rect 1485 12852 1545 13677
rect 2295 12852 2355 13677
rect 3105 12852 3165 13677
rect 3915 12852 3975 13677
rect 4725 12852 4785 13677
rect 5535 13392 5595 13616
rect 6345 13392 6405 13677
rect 7155 13392 7215 13677
rect 7965 13392 8025 13677
rect 8775 13392 8835 13677
rect 5529 13382 5601 13392
rect 5529 13330 5539 13382
rect 5591 13330 5601 13382
rect 5529 13320 5601 13330
rect 6339 13382 6411 13392
rect 6339 13330 6349 13382
rect 6401 13330 6411 13382
rect 6339 13320 6411 13330
rect 7149 13382 7221 13392
rect 7149 13330 7159 13382
rect 7211 13330 7221 13382
rect 7149 13320 7221 13330
rect 7959 13382 8031 13392
rect 7959 13330 7969 13382
rect 8021 13330 8031 13382
rect 7959 13320 8031 13330
rect 8769 13382 8841 13392
rect 8769 13330 8779 13382
rect 8831 13330 8841 13382
rect 8769 13320 8841 13330
rect 9585 13032 9645 13677
rect 10395 13212 10455 13677
rect 10389 13202 10461 13212
rect 10389 13150 10399 13202
rect 10451 13150 10461 13202
rect 10389 13140 10461 13150
rect 9579 13022 9651 13032
rect 9579 12970 9589 13022
rect 9641 12970 9651 13022
rect 9579 12960 9651 12970
rect 1479 12842 1551 12852
rect 1479 12790 1489 12842
rect 1541 12790 1551 12842
rect 1479 12780 1551 12790
rect 2289 12842 2361 12852
rect 2289 12790 2299 12842
rect 2351 12790 2361 12842
rect 2289 12780 2361 12790
rect 3099 12842 3171 12852
rect 3099 12790 3109 12842
rect 3161 12790 3171 12842
rect 3099 12780 3171 12790
rect 3909 12842 3981 12852
rect 3909 12790 3919 12842
rect 3971 12790 3981 12842
rect 3909 12780 3981 12790
rect 4719 12842 4791 12852
rect 4719 12790 4729 12842
rect 4781 12790 4791 12842
rect 4719 12780 4791 12790
rect 24 12622 96 12632
rect 24 12570 34 12622
rect 86 12570 96 12622
rect 24 12560 96 12570
rect 1479 12402 1551 12412
rect 1479 12350 1489 12402
rect 1541 12350 1551 12402
rect 1479 12340 1551 12350
rect 2289 12402 2361 12412
rect 2289 12350 2299 12402
rect 2351 12350 2361 12402
rect 2289 12340 2361 12350
rect 3099 12402 3171 12412
rect 3099 12350 3109 12402
rect 3161 12350 3171 12402
rect 3099 12340 3171 12350
rect 3909 12402 3981 12412
rect 3909 12350 3919 12402
rect 3971 12350 3981 12402
rect 3909 12340 3981 12350
rect 4719 12402 4791 12412
rect 4719 12350 4729 12402
rect 4781 12350 4791 12402
rect 4719 12340 4791 12350
rect 6339 12402 6411 12412
rect 6339 12350 6349 12402
rect 6401 12350 6411 12402
rect 6339 12340 6411 12350
rect 669 12042 741 12052
rect 669 11990 679 12042
rect 731 11990 741 12042
rect 669 11980 741 11990
rect 675 11695 735 11980
rect 1485 11695 1545 12340
rect 2295 11695 2355 12340
rect 3105 11695 3165 12340
rect 3915 11695 3975 12340
rect 4725 11695 4785 12340
rect 5529 12222 5601 12232
rect 5529 12170 5539 12222
rect 5591 12170 5601 12222
rect 5529 12160 5601 12170
rect 5535 11756 5595 12160
rect 6345 11695 6405 12340
rect 7149 12222 7221 12232
rect 7149 12170 7159 12222
rect 7211 12170 7221 12222
rect 7149 12160 7221 12170
rect 7959 12222 8031 12232
rect 7959 12170 7969 12222
rect 8021 12170 8031 12222
rect 7959 12160 8031 12170
rect 8769 12222 8841 12232
rect 8769 12170 8779 12222
rect 8831 12170 8841 12222
rect 8769 12160 8841 12170
rect 9579 12222 9651 12232
rect 9579 12170 9589 12222
rect 9641 12170 9651 12222
rect 9579 12160 9651 12170
rect 7155 11695 7215 12160
rect 7965 11695 8025 12160
rect 8775 11695 8835 12160
rect 9585 11695 9645 12160
rect 10389 12042 10461 12052
rect 10389 11990 10399 12042
rect 10451 11990 10461 12042
rect 10389 11980 10461 11990
rect 10395 11695 10455 11980
rect 675 6944 735 7409
rect 669 6934 741 6944
rect 669 6882 679 6934
rect 731 6882 741 6934
rect 669 6872 741 6882
rect 1485 6764 1545 7409
rect 2295 6764 2355 7409
rect 3105 6764 3165 7409
rect 3915 6764 3975 7409
rect 4725 6764 4785 7409
rect 1479 6754 1551 6764
rect 1479 6702 1489 6754
rect 1541 6702 1551 6754
rect 1479 6692 1551 6702
rect 2289 6754 2361 6764
rect 2289 6702 2299 6754
rect 2351 6702 2361 6754
rect 2289 6692 2361 6702
rect 3099 6754 3171 6764
rect 3099 6702 3109 6754
rect 3161 6702 3171 6754
rect 3099 6692 3171 6702
rect 3909 6754 3981 6764
rect 3909 6702 3919 6754
rect 3971 6702 3981 6754
rect 3909 6692 3981 6702
rect 4719 6754 4791 6764
rect 4719 6702 4729 6754
rect 4781 6702 4791 6754
rect 4719 6692 4791 6702
rect 5535 6584 5595 7348
rect 6345 6764 6405 7409
rect 7155 6764 7215 7409
rect 7965 6764 8025 7409
rect 8775 6764 8835 7409
rect 9585 7124 9645 7409
rect 9579 7114 9651 7124
rect 9579 7062 9589 7114
rect 9641 7062 9651 7114
rect 9579 7052 9651 7062
rect 10395 6944 10455 7409
rect 10389 6934 10461 6944
rect 10389 6882 10399 6934
rect 10451 6882 10461 6934
rect 10389 6872 10461 6882
rect 6339 6754 6411 6764
rect 6339 6702 6349 6754
rect 6401 6702 6411 6754
rect 6339 6692 6411 6702
rect 7149 6754 7221 6764
rect 7149 6702 7159 6754
rect 7211 6702 7221 6754
rect 7149 6692 7221 6702
rect 7959 6754 8031 6764
rect 7959 6702 7969 6754
rect 8021 6702 8031 6754
rect 7959 6692 8031 6702
rect 8769 6754 8841 6764
rect 8769 6702 8779 6754
rect 8831 6702 8841 6754
rect 8769 6692 8841 6702
rect 5529 6574 5601 6584
rect 5529 6522 5539 6574
rect 5591 6522 5601 6574
rect 5529 6512 5601 6522
rect 24 6354 96 6364
rect 24 6302 34 6354
rect 86 6302 96 6354
rect 24 6292 96 6302
rect 1479 6134 1551 6144
rect 1479 6082 1489 6134
rect 1541 6082 1551 6134
rect 1479 6072 1551 6082
rect 2289 6134 2361 6144
rect 2289 6082 2299 6134
rect 2351 6082 2361 6134
rect 2289 6072 2361 6082
rect 3099 6134 3171 6144
rect 3099 6082 3109 6134
rect 3161 6082 3171 6134
rect 3099 6072 3171 6082
rect 3909 6134 3981 6144
rect 3909 6082 3919 6134
rect 3971 6082 3981 6134
rect 3909 6072 3981 6082
rect 4719 6134 4791 6144
rect 4719 6082 4729 6134
rect 4781 6082 4791 6134
rect 4719 6072 4791 6082
rect 6339 6134 6411 6144
rect 6339 6082 6349 6134
rect 6401 6082 6411 6134
rect 6339 6072 6411 6082
rect 669 5774 741 5784
rect 669 5722 679 5774
rect 731 5722 741 5774
rect 669 5712 741 5722
rect 675 5427 735 5712
rect 1485 5427 1545 6072
rect 2295 5427 2355 6072
rect 3105 5427 3165 6072
rect 3915 5427 3975 6072
rect 4725 5427 4785 6072
rect 5529 5954 5601 5964
rect 5529 5902 5539 5954
rect 5591 5902 5601 5954
rect 5529 5892 5601 5902
rect 5535 5488 5595 5892
rect 6345 5427 6405 6072
rect 7149 5954 7221 5964
rect 7149 5902 7159 5954
rect 7211 5902 7221 5954
rect 7149 5892 7221 5902
rect 7959 5954 8031 5964
rect 7959 5902 7969 5954
rect 8021 5902 8031 5954
rect 7959 5892 8031 5902
rect 8769 5954 8841 5964
rect 8769 5902 8779 5954
rect 8831 5902 8841 5954
rect 8769 5892 8841 5902
rect 9579 5954 9651 5964
rect 9579 5902 9589 5954
rect 9641 5902 9651 5954
rect 9579 5892 9651 5902
rect 7155 5427 7215 5892
rect 7965 5427 8025 5892
rect 8775 5427 8835 5892
rect 9585 5427 9645 5892
rect 10389 5774 10461 5784
rect 10389 5722 10399 5774
rect 10451 5722 10461 5774
rect 10389 5712 10461 5722
rect 10395 5427 10455 5712
rect 675 676 735 1141
rect 1485 856 1545 1141
rect 2295 856 2355 1141
rect 3105 856 3165 1141
rect 3915 856 3975 1141
rect 4725 856 4785 1141
rect 1479 846 1551 856
rect 1479 794 1489 846
rect 1541 794 1551 846
rect 1479 784 1551 794
rect 2289 846 2361 856
rect 2289 794 2299 846
rect 2351 794 2361 846
rect 2289 784 2361 794
rect 3099 846 3171 856
rect 3099 794 3109 846
rect 3161 794 3171 846
rect 3099 784 3171 794
rect 3909 846 3981 856
rect 3909 794 3919 846
rect 3971 794 3981 846
rect 3909 784 3981 794
rect 4719 846 4791 856
rect 4719 794 4729 846
rect 4781 794 4791 846
rect 4719 784 4791 794
rect 669 666 741 676
rect 669 614 679 666
rect 731 614 741 666
rect 669 604 741 614
rect 5535 316 5595 1080
rect 6345 856 6405 1141
rect 7155 856 7215 1141
rect 7965 856 8025 1141
rect 8775 856 8835 1141
rect 6339 846 6411 856
rect 6339 794 6349 846
rect 6401 794 6411 846
rect 6339 784 6411 794
rect 7149 846 7221 856
rect 7149 794 7159 846
rect 7211 794 7221 846
rect 7149 784 7221 794
rect 7959 846 8031 856
rect 7959 794 7969 846
rect 8021 794 8031 846
rect 7959 784 8031 794
rect 8769 846 8841 856
rect 8769 794 8779 846
rect 8831 794 8841 846
rect 8769 784 8841 794
rect 9585 496 9645 1141
rect 10395 676 10455 1141
rect 10389 666 10461 676
rect 10389 614 10399 666
rect 10451 614 10461 666
rect 10389 604 10461 614
rect 9579 486 9651 496
rect 9579 434 9589 486
rect 9641 434 9651 486
rect 9579 424 9651 434
rect 5529 306 5601 316
rect 5529 254 5539 306
rect 5591 254 5601 306
rect 5529 244 5601 254
rect 24 86 96 96
rect 24 34 34 86
rect 86 34 96 86
rect 24 24 96 34
<< via1 >>
rect 34 25149 86 25158
rect 34 25115 43 25149
rect 43 25115 77 25149
rect 77 25115 86 25149
rect 34 25106 86 25115
rect 1489 24886 1541 24938
rect 2299 24886 2351 24938
rect 3109 24886 3161 24938
rect 3919 24886 3971 24938
rect 4729 24886 4781 24938
rect 6349 24886 6401 24938
rect 679 24706 731 24758
rect 5539 24526 5591 24578
rect 10399 24706 10451 24758
rect 7159 24526 7211 24578
rect 7969 24526 8021 24578
rect 8779 24526 8831 24578
rect 9589 24526 9641 24578
rect 679 19598 731 19650
rect 5539 19418 5591 19470
rect 6349 19418 6401 19470
rect 7159 19418 7211 19470
rect 7969 19418 8021 19470
rect 8779 19418 8831 19470
rect 10399 19598 10451 19650
rect 9589 19238 9641 19290
rect 1489 19058 1541 19110
rect 2299 19058 2351 19110
rect 3109 19058 3161 19110
rect 3919 19058 3971 19110
rect 4729 19058 4781 19110
rect 34 18881 86 18890
rect 34 18847 43 18881
rect 43 18847 77 18881
rect 77 18847 86 18881
rect 34 18838 86 18847
rect 1489 18618 1541 18670
rect 2299 18618 2351 18670
rect 3109 18618 3161 18670
rect 3919 18618 3971 18670
rect 4729 18618 4781 18670
rect 6349 18618 6401 18670
rect 679 18258 731 18310
rect 5539 18438 5591 18490
rect 7159 18438 7211 18490
rect 7969 18438 8021 18490
rect 8779 18438 8831 18490
rect 9589 18438 9641 18490
rect 10399 18258 10451 18310
rect 679 13150 731 13202
rect 5539 13330 5591 13382
rect 6349 13330 6401 13382
rect 7159 13330 7211 13382
rect 7969 13330 8021 13382
rect 8779 13330 8831 13382
rect 10399 13150 10451 13202
rect 9589 12970 9641 13022
rect 1489 12790 1541 12842
rect 2299 12790 2351 12842
rect 3109 12790 3161 12842
rect 3919 12790 3971 12842
rect 4729 12790 4781 12842
rect 34 12613 86 12622
rect 34 12579 43 12613
rect 43 12579 77 12613
rect 77 12579 86 12613
rect 34 12570 86 12579
rect 1489 12350 1541 12402
rect 2299 12350 2351 12402
rect 3109 12350 3161 12402
rect 3919 12350 3971 12402
rect 4729 12350 4781 12402
rect 6349 12350 6401 12402
rect 679 11990 731 12042
rect 5539 12170 5591 12222
rect 7159 12170 7211 12222
rect 7969 12170 8021 12222
rect 8779 12170 8831 12222
rect 9589 12170 9641 12222
rect 10399 11990 10451 12042
rect 679 6882 731 6934
rect 1489 6702 1541 6754
rect 2299 6702 2351 6754
rect 3109 6702 3161 6754
rect 3919 6702 3971 6754
rect 4729 6702 4781 6754
rect 9589 7062 9641 7114
rect 10399 6882 10451 6934
rect 6349 6702 6401 6754
rect 7159 6702 7211 6754
rect 7969 6702 8021 6754
rect 8779 6702 8831 6754
rect 5539 6522 5591 6574
rect 34 6345 86 6354
rect 34 6311 43 6345
rect 43 6311 77 6345
rect 77 6311 86 6345
rect 34 6302 86 6311
rect 1489 6082 1541 6134
rect 2299 6082 2351 6134
rect 3109 6082 3161 6134
rect 3919 6082 3971 6134
rect 4729 6082 4781 6134
rect 6349 6082 6401 6134
rect 679 5722 731 5774
rect 5539 5902 5591 5954
rect 7159 5902 7211 5954
rect 7969 5902 8021 5954
rect 8779 5902 8831 5954
rect 9589 5902 9641 5954
rect 10399 5722 10451 5774
rect 1489 794 1541 846
rect 2299 794 2351 846
rect 3109 794 3161 846
rect 3919 794 3971 846
rect 4729 794 4781 846
rect 679 614 731 666
rect 6349 794 6401 846
rect 7159 794 7211 846
rect 7969 794 8021 846
rect 8779 794 8831 846
rect 10399 614 10451 666
rect 9589 434 9641 486
rect 5539 254 5591 306
rect 34 77 86 86
rect 34 43 43 77
rect 43 43 77 77
rect 77 43 86 77
rect 34 34 86 43
<< metal2 >>
rect 0 25168 60 25182
rect 0 25158 96 25168
rect 0 25106 34 25158
rect 86 25106 96 25158
rect 0 25096 96 25106
rect 0 25082 60 25096
rect 1479 24942 1551 24948
rect 2289 24942 2361 24948
rect 3099 24942 3171 24948
rect 3909 24942 3981 24948
rect 4719 24942 4791 24948
rect 6339 24942 6411 24948
rect 1455 24938 2385 24942
rect 1455 24886 1489 24938
rect 1541 24886 2299 24938
rect 2351 24886 2385 24938
rect 1455 24882 2385 24886
rect 3075 24938 4005 24942
rect 3075 24886 3109 24938
rect 3161 24886 3919 24938
rect 3971 24886 4005 24938
rect 3075 24882 4005 24886
rect 4695 24938 6435 24942
rect 4695 24886 4729 24938
rect 4781 24886 6349 24938
rect 6401 24886 6435 24938
rect 4695 24882 6435 24886
rect 1479 24876 1551 24882
rect 2289 24876 2361 24882
rect 3099 24876 3171 24882
rect 3909 24876 3981 24882
rect 4719 24876 4791 24882
rect 6339 24876 6411 24882
rect 0 24758 10485 24782
rect 0 24706 679 24758
rect 731 24706 10399 24758
rect 10451 24706 10485 24758
rect 0 24682 10485 24706
rect 5529 24582 5601 24588
rect 7149 24582 7221 24588
rect 7959 24582 8031 24588
rect 8769 24582 8841 24588
rect 9579 24582 9651 24588
rect 0 24578 5625 24582
rect 0 24526 5539 24578
rect 5591 24526 5625 24578
rect 0 24522 5625 24526
rect 7125 24578 8055 24582
rect 7125 24526 7159 24578
rect 7211 24526 7969 24578
rect 8021 24526 8055 24578
rect 7125 24522 8055 24526
rect 8745 24578 9675 24582
rect 8745 24526 8779 24578
rect 8831 24526 9589 24578
rect 9641 24526 9675 24578
rect 8745 24522 9675 24526
rect 5529 24516 5601 24522
rect 7149 24516 7221 24522
rect 7959 24516 8031 24522
rect 8769 24516 8841 24522
rect 9579 24516 9651 24522
rect 0 19650 10485 19674
rect 0 19598 679 19650
rect 731 19598 10399 19650
rect 10451 19598 10485 19650
rect 0 19574 10485 19598
rect 5529 19474 5601 19480
rect 6339 19474 6411 19480
rect 7149 19474 7221 19480
rect 7959 19474 8031 19480
rect 8769 19474 8841 19480
rect 0 19470 5625 19474
rect 0 19418 5539 19470
rect 5591 19418 5625 19470
rect 0 19414 5625 19418
rect 6315 19470 7245 19474
rect 6315 19418 6349 19470
rect 6401 19418 7159 19470
rect 7211 19418 7245 19470
rect 6315 19414 7245 19418
rect 7935 19470 8865 19474
rect 7935 19418 7969 19470
rect 8021 19418 8779 19470
rect 8831 19418 8865 19470
rect 7935 19414 8865 19418
rect 5529 19408 5601 19414
rect 6339 19408 6411 19414
rect 7149 19408 7221 19414
rect 7959 19408 8031 19414
rect 8769 19408 8841 19414
rect 9579 19294 9651 19300
rect 0 19290 9675 19294
rect 0 19238 9589 19290
rect 9641 19238 9675 19290
rect 0 19234 9675 19238
rect 9579 19228 9651 19234
rect 1479 19114 1551 19120
rect 2289 19114 2361 19120
rect 3099 19114 3171 19120
rect 3909 19114 3981 19120
rect 4719 19114 4791 19120
rect 0 19110 1575 19114
rect 0 19058 1489 19110
rect 1541 19058 1575 19110
rect 0 19054 1575 19058
rect 2265 19110 3195 19114
rect 2265 19058 2299 19110
rect 2351 19058 3109 19110
rect 3161 19058 3195 19110
rect 2265 19054 3195 19058
rect 3885 19110 4815 19114
rect 3885 19058 3919 19110
rect 3971 19058 4729 19110
rect 4781 19058 4815 19110
rect 3885 19054 4815 19058
rect 1479 19048 1551 19054
rect 2289 19048 2361 19054
rect 3099 19048 3171 19054
rect 3909 19048 3981 19054
rect 4719 19048 4791 19054
rect 0 18900 60 18914
rect 0 18890 96 18900
rect 0 18838 34 18890
rect 86 18838 96 18890
rect 0 18828 96 18838
rect 0 18814 60 18828
rect 1479 18674 1551 18680
rect 2289 18674 2361 18680
rect 3099 18674 3171 18680
rect 3909 18674 3981 18680
rect 4719 18674 4791 18680
rect 6339 18674 6411 18680
rect 1455 18670 2385 18674
rect 1455 18618 1489 18670
rect 1541 18618 2299 18670
rect 2351 18618 2385 18670
rect 1455 18614 2385 18618
rect 3075 18670 4005 18674
rect 3075 18618 3109 18670
rect 3161 18618 3919 18670
rect 3971 18618 4005 18670
rect 3075 18614 4005 18618
rect 4695 18670 6435 18674
rect 4695 18618 4729 18670
rect 4781 18618 6349 18670
rect 6401 18618 6435 18670
rect 4695 18614 6435 18618
rect 1479 18608 1551 18614
rect 2289 18608 2361 18614
rect 3099 18608 3171 18614
rect 3909 18608 3981 18614
rect 4719 18608 4791 18614
rect 6339 18608 6411 18614
rect 5529 18494 5601 18500
rect 7149 18494 7221 18500
rect 7959 18494 8031 18500
rect 8769 18494 8841 18500
rect 9579 18494 9651 18500
rect 0 18490 5625 18494
rect 0 18438 5539 18490
rect 5591 18438 5625 18490
rect 0 18434 5625 18438
rect 7125 18490 8055 18494
rect 7125 18438 7159 18490
rect 7211 18438 7969 18490
rect 8021 18438 8055 18490
rect 7125 18434 8055 18438
rect 8745 18490 9675 18494
rect 8745 18438 8779 18490
rect 8831 18438 9589 18490
rect 9641 18438 9675 18490
rect 8745 18434 9675 18438
rect 5529 18428 5601 18434
rect 7149 18428 7221 18434
rect 7959 18428 8031 18434
rect 8769 18428 8841 18434
rect 9579 18428 9651 18434
rect 0 18310 10485 18334
rect 0 18258 679 18310
rect 731 18258 10399 18310
rect 10451 18258 10485 18310
rect 0 18234 10485 18258
rect 5529 13386 5601 13392
rect 6339 13386 6411 13392
rect 7149 13386 7221 13392
rect 7959 13386 8031 13392
rect 8769 13386 8841 13392
rect 0 13382 5625 13386
rect 0 13330 5539 13382
rect 5591 13330 5625 13382
rect 0 13326 5625 13330
rect 6315 13382 7245 13386
rect 6315 13330 6349 13382
rect 6401 13330 7159 13382
rect 7211 13330 7245 13382
rect 6315 13326 7245 13330
rect 7935 13382 8865 13386
rect 7935 13330 7969 13382
rect 8021 13330 8779 13382
rect 8831 13330 8865 13382
rect 7935 13326 8865 13330
rect 5529 13320 5601 13326
rect 6339 13320 6411 13326
rect 7149 13320 7221 13326
rect 7959 13320 8031 13326
rect 8769 13320 8841 13326
rect 0 13202 10485 13226
rect 0 13150 679 13202
rect 731 13150 10399 13202
rect 10451 13150 10485 13202
rect 0 13126 10485 13150
rect 9579 13026 9651 13032
rect 0 13022 9675 13026
rect 0 12970 9589 13022
rect 9641 12970 9675 13022
rect 0 12966 9675 12970
rect 9579 12960 9651 12966
rect 1479 12846 1551 12852
rect 2289 12846 2361 12852
rect 3099 12846 3171 12852
rect 3909 12846 3981 12852
rect 4719 12846 4791 12852
rect 0 12842 1575 12846
rect 0 12790 1489 12842
rect 1541 12790 1575 12842
rect 0 12786 1575 12790
rect 2265 12842 3195 12846
rect 2265 12790 2299 12842
rect 2351 12790 3109 12842
rect 3161 12790 3195 12842
rect 2265 12786 3195 12790
rect 3885 12842 4815 12846
rect 3885 12790 3919 12842
rect 3971 12790 4729 12842
rect 4781 12790 4815 12842
rect 3885 12786 4815 12790
rect 1479 12780 1551 12786
rect 2289 12780 2361 12786
rect 3099 12780 3171 12786
rect 3909 12780 3981 12786
rect 4719 12780 4791 12786
rect 0 12632 60 12646
rect 0 12622 96 12632
rect 0 12570 34 12622
rect 86 12570 96 12622
rect 0 12560 96 12570
rect 0 12546 60 12560
rect 1479 12406 1551 12412
rect 2289 12406 2361 12412
rect 3099 12406 3171 12412
rect 3909 12406 3981 12412
rect 4719 12406 4791 12412
rect 6339 12406 6411 12412
rect 1455 12402 2385 12406
rect 1455 12350 1489 12402
rect 1541 12350 2299 12402
rect 2351 12350 2385 12402
rect 1455 12346 2385 12350
rect 3075 12402 4005 12406
rect 3075 12350 3109 12402
rect 3161 12350 3919 12402
rect 3971 12350 4005 12402
rect 3075 12346 4005 12350
rect 4695 12402 6435 12406
rect 4695 12350 4729 12402
rect 4781 12350 6349 12402
rect 6401 12350 6435 12402
rect 4695 12346 6435 12350
rect 1479 12340 1551 12346
rect 2289 12340 2361 12346
rect 3099 12340 3171 12346
rect 3909 12340 3981 12346
rect 4719 12340 4791 12346
rect 6339 12340 6411 12346
rect 5529 12226 5601 12232
rect 7149 12226 7221 12232
rect 7959 12226 8031 12232
rect 8769 12226 8841 12232
rect 9579 12226 9651 12232
rect 0 12222 5625 12226
rect 0 12170 5539 12222
rect 5591 12170 5625 12222
rect 0 12166 5625 12170
rect 7125 12222 8055 12226
rect 7125 12170 7159 12222
rect 7211 12170 7969 12222
rect 8021 12170 8055 12222
rect 7125 12166 8055 12170
rect 8745 12222 9675 12226
rect 8745 12170 8779 12222
rect 8831 12170 9589 12222
rect 9641 12170 9675 12222
rect 8745 12166 9675 12170
rect 5529 12160 5601 12166
rect 7149 12160 7221 12166
rect 7959 12160 8031 12166
rect 8769 12160 8841 12166
rect 9579 12160 9651 12166
rect 0 12042 10485 12066
rect 0 11990 679 12042
rect 731 11990 10399 12042
rect 10451 11990 10485 12042
rect 0 11966 10485 11990
rect 9579 7118 9651 7124
rect 0 7114 9675 7118
rect 0 7062 9589 7114
rect 9641 7062 9675 7114
rect 0 7058 9675 7062
rect 9579 7052 9651 7058
rect 0 6934 10485 6958
rect 0 6882 679 6934
rect 731 6882 10399 6934
rect 10451 6882 10485 6934
rect 0 6858 10485 6882
rect 1479 6758 1551 6764
rect 2289 6758 2361 6764
rect 3099 6758 3171 6764
rect 3909 6758 3981 6764
rect 4719 6758 4791 6764
rect 6339 6758 6411 6764
rect 7149 6758 7221 6764
rect 7959 6758 8031 6764
rect 8769 6758 8841 6764
rect 0 6754 1575 6758
rect 0 6702 1489 6754
rect 1541 6702 1575 6754
rect 0 6698 1575 6702
rect 2265 6754 3195 6758
rect 2265 6702 2299 6754
rect 2351 6702 3109 6754
rect 3161 6702 3195 6754
rect 2265 6698 3195 6702
rect 3885 6754 4815 6758
rect 3885 6702 3919 6754
rect 3971 6702 4729 6754
rect 4781 6702 4815 6754
rect 3885 6698 4815 6702
rect 6315 6754 7245 6758
rect 6315 6702 6349 6754
rect 6401 6702 7159 6754
rect 7211 6702 7245 6754
rect 6315 6698 7245 6702
rect 7935 6754 8865 6758
rect 7935 6702 7969 6754
rect 8021 6702 8779 6754
rect 8831 6702 8865 6754
rect 7935 6698 8865 6702
rect 1479 6692 1551 6698
rect 2289 6692 2361 6698
rect 3099 6692 3171 6698
rect 3909 6692 3981 6698
rect 4719 6692 4791 6698
rect 6339 6692 6411 6698
rect 7149 6692 7221 6698
rect 7959 6692 8031 6698
rect 8769 6692 8841 6698
rect 5529 6578 5601 6584
rect 0 6574 5625 6578
rect 0 6522 5539 6574
rect 5591 6522 5625 6574
rect 0 6518 5625 6522
rect 5529 6512 5601 6518
rect 0 6364 60 6378
rect 0 6354 96 6364
rect 0 6302 34 6354
rect 86 6302 96 6354
rect 0 6292 96 6302
rect 0 6278 60 6292
rect 1479 6138 1551 6144
rect 2289 6138 2361 6144
rect 3099 6138 3171 6144
rect 3909 6138 3981 6144
rect 4719 6138 4791 6144
rect 6339 6138 6411 6144
rect 1455 6134 2385 6138
rect 1455 6082 1489 6134
rect 1541 6082 2299 6134
rect 2351 6082 2385 6134
rect 1455 6078 2385 6082
rect 3075 6134 4005 6138
rect 3075 6082 3109 6134
rect 3161 6082 3919 6134
rect 3971 6082 4005 6134
rect 3075 6078 4005 6082
rect 4695 6134 6435 6138
rect 4695 6082 4729 6134
rect 4781 6082 6349 6134
rect 6401 6082 6435 6134
rect 4695 6078 6435 6082
rect 1479 6072 1551 6078
rect 2289 6072 2361 6078
rect 3099 6072 3171 6078
rect 3909 6072 3981 6078
rect 4719 6072 4791 6078
rect 6339 6072 6411 6078
rect 5529 5958 5601 5964
rect 7149 5958 7221 5964
rect 7959 5958 8031 5964
rect 8769 5958 8841 5964
rect 9579 5958 9651 5964
rect 0 5954 5625 5958
rect 0 5902 5539 5954
rect 5591 5902 5625 5954
rect 0 5898 5625 5902
rect 7125 5954 8055 5958
rect 7125 5902 7159 5954
rect 7211 5902 7969 5954
rect 8021 5902 8055 5954
rect 7125 5898 8055 5902
rect 8745 5954 9675 5958
rect 8745 5902 8779 5954
rect 8831 5902 9589 5954
rect 9641 5902 9675 5954
rect 8745 5898 9675 5902
rect 5529 5892 5601 5898
rect 7149 5892 7221 5898
rect 7959 5892 8031 5898
rect 8769 5892 8841 5898
rect 9579 5892 9651 5898
rect 0 5774 10485 5798
rect 0 5722 679 5774
rect 731 5722 10399 5774
rect 10451 5722 10485 5774
rect 0 5698 10485 5722
rect 1479 850 1551 856
rect 2289 850 2361 856
rect 3099 850 3171 856
rect 3909 850 3981 856
rect 4719 850 4791 856
rect 6339 850 6411 856
rect 7149 850 7221 856
rect 7959 850 8031 856
rect 8769 850 8841 856
rect 0 846 1575 850
rect 0 794 1489 846
rect 1541 794 1575 846
rect 0 790 1575 794
rect 2265 846 3195 850
rect 2265 794 2299 846
rect 2351 794 3109 846
rect 3161 794 3195 846
rect 2265 790 3195 794
rect 3885 846 4815 850
rect 3885 794 3919 846
rect 3971 794 4729 846
rect 4781 794 4815 846
rect 3885 790 4815 794
rect 6315 846 7245 850
rect 6315 794 6349 846
rect 6401 794 7159 846
rect 7211 794 7245 846
rect 6315 790 7245 794
rect 7935 846 8865 850
rect 7935 794 7969 846
rect 8021 794 8779 846
rect 8831 794 8865 846
rect 7935 790 8865 794
rect 1479 784 1551 790
rect 2289 784 2361 790
rect 3099 784 3171 790
rect 3909 784 3981 790
rect 4719 784 4791 790
rect 6339 784 6411 790
rect 7149 784 7221 790
rect 7959 784 8031 790
rect 8769 784 8841 790
rect 0 666 10485 690
rect 0 614 679 666
rect 731 614 10399 666
rect 10451 614 10485 666
rect 0 590 10485 614
rect 9579 490 9651 496
rect 0 486 9675 490
rect 0 434 9589 486
rect 9641 434 9675 486
rect 0 430 9675 434
rect 9579 424 9651 430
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
transform 1 0 5565 0 1 3284
box -285 -2276 285 2276
use bg_rxh2p85_l18p6  R1_1
timestamp 1700000000
transform 1 0 5565 0 1 9552
box -285 -2276 285 2276
use bg_rxh2p85_l18p6  R1_2
timestamp 1700000000
transform 1 0 5565 0 1 15820
box -285 -2276 285 2276
use bg_rxh2p85_l18p6  R1_3
timestamp 1700000000
transform 1 0 5565 0 1 22088
box -285 -2276 285 2276
use bg_rxh2p85_l17p99  R2_0
timestamp 1700000000
transform 1 0 9615 0 1 3284
box -285 -2215 285 2215
use bg_rxh2p85_l17p99  R2_1
timestamp 1700000000
transform 1 0 8805 0 1 3284
box -285 -2215 285 2215
use bg_rxh2p85_l17p99  R2_2
timestamp 1700000000
transform 1 0 7995 0 1 3284
box -285 -2215 285 2215
use bg_rxh2p85_l17p99  R2_3
timestamp 1700000000
transform 1 0 7185 0 1 3284
box -285 -2215 285 2215
use bg_rxh2p85_l17p99  R2_4
timestamp 1700000000
transform 1 0 6375 0 1 3284
box -285 -2215 285 2215
use bg_rxh2p85_l17p99  R2_5
timestamp 1700000000
transform 1 0 4755 0 1 3284
box -285 -2215 285 2215
use bg_rxh2p85_l17p99  R2_6
timestamp 1700000000
transform 1 0 3945 0 1 3284
box -285 -2215 285 2215
use bg_rxh2p85_l17p99  R2_7
timestamp 1700000000
transform 1 0 3135 0 1 3284
box -285 -2215 285 2215
use bg_rxh2p85_l17p99  R2_8
timestamp 1700000000
transform 1 0 2325 0 1 3284
box -285 -2215 285 2215
use bg_rxh2p85_l17p99  R2_9
timestamp 1700000000
transform 1 0 1515 0 1 3284
box -285 -2215 285 2215
use bg_rxh2p85_l17p99  R2_10
timestamp 1700000000
transform 1 0 9615 0 1 9552
box -285 -2215 285 2215
use bg_rxh2p85_l17p99  R2_11
timestamp 1700000000
transform 1 0 8805 0 1 9552
box -285 -2215 285 2215
use bg_rxh2p85_l17p99  R2_12
timestamp 1700000000
transform 1 0 7995 0 1 9552
box -285 -2215 285 2215
use bg_rxh2p85_l17p99  R2_13
timestamp 1700000000
transform 1 0 7185 0 1 9552
box -285 -2215 285 2215
use bg_rxh2p85_l17p99  R2_14
timestamp 1700000000
transform 1 0 6375 0 1 9552
box -285 -2215 285 2215
use bg_rxh2p85_l17p99  R2_15
timestamp 1700000000
transform 1 0 4755 0 1 9552
box -285 -2215 285 2215
use bg_rxh2p85_l17p99  R2_16
timestamp 1700000000
transform 1 0 3945 0 1 9552
box -285 -2215 285 2215
use bg_rxh2p85_l17p99  R2_17
timestamp 1700000000
transform 1 0 3135 0 1 9552
box -285 -2215 285 2215
use bg_rxh2p85_l17p99  R2_18
timestamp 1700000000
transform 1 0 2325 0 1 9552
box -285 -2215 285 2215
use bg_rxh2p85_l17p99  R2_19
timestamp 1700000000
transform 1 0 1515 0 1 9552
box -285 -2215 285 2215
use bg_rxh2p85_l17p99  R2_20
timestamp 1700000000
transform 1 0 9615 0 1 15820
box -285 -2215 285 2215
use bg_rxh2p85_l17p99  R2_21
timestamp 1700000000
transform 1 0 8805 0 1 15820
box -285 -2215 285 2215
use bg_rxh2p85_l17p99  R2_22
timestamp 1700000000
transform 1 0 7995 0 1 15820
box -285 -2215 285 2215
use bg_rxh2p85_l17p99  R2_23
timestamp 1700000000
transform 1 0 7185 0 1 15820
box -285 -2215 285 2215
use bg_rxh2p85_l17p99  R2_24
timestamp 1700000000
transform 1 0 6375 0 1 15820
box -285 -2215 285 2215
use bg_rxh2p85_l17p99  R2_25
timestamp 1700000000
transform 1 0 4755 0 1 15820
box -285 -2215 285 2215
use bg_rxh2p85_l17p99  R2_26
timestamp 1700000000
transform 1 0 3945 0 1 15820
box -285 -2215 285 2215
use bg_rxh2p85_l17p99  R2_27
timestamp 1700000000
transform 1 0 3135 0 1 15820
box -285 -2215 285 2215
use bg_rxh2p85_l17p99  R2_28
timestamp 1700000000
transform 1 0 2325 0 1 15820
box -285 -2215 285 2215
use bg_rxh2p85_l17p99  R2_29
timestamp 1700000000
transform 1 0 1515 0 1 15820
box -285 -2215 285 2215
use bg_rxh2p85_l17p99  R2_30
timestamp 1700000000
transform 1 0 9615 0 1 22088
box -285 -2215 285 2215
use bg_rxh2p85_l17p99  R2_31
timestamp 1700000000
transform 1 0 8805 0 1 22088
box -285 -2215 285 2215
use bg_rxh2p85_l17p99  R2_32
timestamp 1700000000
transform 1 0 7995 0 1 22088
box -285 -2215 285 2215
use bg_rxh2p85_l17p99  R2_33
timestamp 1700000000
transform 1 0 7185 0 1 22088
box -285 -2215 285 2215
use bg_rxh2p85_l17p99  R2_34
timestamp 1700000000
transform 1 0 6375 0 1 22088
box -285 -2215 285 2215
use bg_rxh2p85_l17p99  R2_35
timestamp 1700000000
transform 1 0 4755 0 1 22088
box -285 -2215 285 2215
use bg_rxh2p85_l17p99  R2_36
timestamp 1700000000
transform 1 0 3945 0 1 22088
box -285 -2215 285 2215
use bg_rxh2p85_l17p99  R2_37
timestamp 1700000000
transform 1 0 3135 0 1 22088
box -285 -2215 285 2215
use bg_rxh2p85_l17p99  R2_38
timestamp 1700000000
transform 1 0 2325 0 1 22088
box -285 -2215 285 2215
use bg_rxh2p85_l17p99  R2_39
timestamp 1700000000
transform 1 0 1515 0 1 22088
box -285 -2215 285 2215
use bg_rxh2p85_l17p99  RD_0_L
timestamp 1700000000
transform 1 0 705 0 1 22088
box -285 -2215 285 2215
use bg_rxh2p85_l17p99  RD_0_R
timestamp 1700000000
transform 1 0 10425 0 1 22088
box -285 -2215 285 2215
use bg_rxh2p85_l17p99  RD_1_L
timestamp 1700000000
transform 1 0 705 0 1 15820
box -285 -2215 285 2215
use bg_rxh2p85_l17p99  RD_1_R
timestamp 1700000000
transform 1 0 10425 0 1 15820
box -285 -2215 285 2215
use bg_rxh2p85_l17p99  RD_2_L
timestamp 1700000000
transform 1 0 705 0 1 9552
box -285 -2215 285 2215
use bg_rxh2p85_l17p99  RD_2_R
timestamp 1700000000
transform 1 0 10425 0 1 9552
box -285 -2215 285 2215
use bg_rxh2p85_l17p99  RD_3_L
timestamp 1700000000
transform 1 0 705 0 1 3284
box -285 -2215 285 2215
use bg_rxh2p85_l17p99  RD_3_R
timestamp 1700000000
transform 1 0 10425 0 1 3284
box -285 -2215 285 2215
<< properties >>
string blocktype res
string devices RD_3_L R2_9 R2_8 R2_7 R2_6 R2_5 R1_0 R2_4 R2_3 R2_2 R2_1 R2_0 RD_3_R RD_2_L R2_19 R2_18 R2_17 R2_16 R2_15 R1_1 R2_14 R2_13 R2_12 R2_11 R2_10 RD_2_R RD_1_L R2_29 R2_28 R2_27 R2_26 R2_25 R1_2 R2_24 R2_23 R2_22 R2_21 R2_20 RD_1_R RD_0_L R2_39 R2_38 R2_37 R2_36 R2_35 R1_3 R2_34 R2_33 R2_32 R2_31 R2_30 RD_0_R
string resrows {RD_3_L R2_9 R2_8 R2_7 R2_6 R2_5 R1_0 R2_4 R2_3 R2_2 R2_1 R2_0 RD_3_R} {RD_2_L R2_19 R2_18 R2_17 R2_16 R2_15 R1_1 R2_14 R2_13 R2_12 R2_11 R2_10 RD_2_R} {RD_1_L R2_29 R2_28 R2_27 R2_26 R2_25 R1_2 R2_24 R2_23 R2_22 R2_21 R2_20 RD_1_R} {RD_0_L R2_39 R2_38 R2_37 R2_36 R2_35 R1_3 R2_34 R2_33 R2_32 R2_31 R2_30 RD_0_R}
string ring 0 0 11130 25192 120 p lv
<< end >>
