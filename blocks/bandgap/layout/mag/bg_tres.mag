magic
tech sky130A
magscale 1 2
timestamp 1700000000
<< checkpaint >>
rect -840 -252 8730 4700
<< psubdiff >>
rect 0 4225 7890 4268
rect 0 4191 40 4225
rect 7850 4191 7890 4225
rect 0 4148 7890 4191
rect 0 4048 120 4148
rect 0 220 43 4048
rect 77 220 120 4048
rect 0 120 120 220
rect 7770 4048 7890 4148
rect 7770 220 7813 4048
rect 7847 220 7890 4048
rect 7770 120 7890 220
rect 0 77 7890 120
rect 0 43 40 77
rect 7850 43 7890 77
rect 0 0 7890 43
<< psubdiffcont >>
rect 40 4191 7850 4225
rect 43 220 77 4048
rect 7813 220 7847 4048
rect 40 43 7850 77
<< locali >>
rect 0 4225 7890 4268
rect 0 4191 40 4225
rect 7850 4191 7890 4225
rect 0 4148 7890 4191
rect 0 4048 120 4148
rect 0 220 43 4048
rect 77 220 120 4048
rect 0 120 120 220
rect 7770 4048 7890 4148
rect 7770 220 7813 4048
rect 7847 220 7890 4048
rect 7770 120 7890 220
rect 0 77 7890 120
rect 0 43 40 77
rect 7850 43 7890 77
rect 0 0 7890 43
<< viali >>
rect 43 4191 77 4225
rect 43 43 77 77
<< metal1 >>
rect 24 4234 96 4244
rect 24 4182 34 4234
rect 86 4182 96 4234
rect 24 4172 96 4182
rect 1479 4014 1551 4024
rect 1479 3962 1489 4014
rect 1541 3962 1551 4014
rect 1479 3952 1551 3962
rect 2289 4014 2361 4024
rect 2289 3962 2299 4014
rect 2351 3962 2361 4014
rect 2289 3952 2361 3962
rect 3099 4014 3171 4024
rect 3099 3962 3109 4014
rect 3161 3962 3171 4014
rect 3099 3952 3171 3962
rect 3909 4014 3981 4024
rect 3909 3962 3919 4014
rect 3971 3962 3981 4014
rect 3909 3952 3981 3962
rect 4719 4014 4791 4024
rect 4719 3962 4729 4014
rect 4781 3962 4791 4014
rect 4719 3952 4791 3962
rect 5529 4014 5601 4024
rect 5529 3962 5539 4014
rect 5591 3962 5601 4014
rect 5529 3952 5601 3962
rect 669 3834 741 3844
rect 669 3782 679 3834
rect 731 3782 741 3834
rect 669 3772 741 3782
rect 675 3368 735 3772
rect 1485 3368 1545 3952
rect 2295 3368 2355 3952
rect 3105 3368 3165 3952
rect 3915 3368 3975 3952
rect 4725 3368 4785 3952
rect 5535 3368 5595 3952
rect 7149 3834 7221 3844
rect 7149 3782 7159 3834
rect 7211 3782 7221 3834
rect 7149 3772 7221 3782
rect 6339 3654 6411 3664
rect 6339 3602 6349 3654
rect 6401 3602 6411 3654
rect 6339 3592 6411 3602
rect 6345 3368 6405 3592
rect 7155 3368 7215 3772
rect 675 676 735 1080
rect 669 666 741 676
rect 669 614 679 666
rect 731 614 741 666
rect 669 604 741 614
rect 1485 496 1545 1080
rect 2295 496 2355 1080
rect 3105 496 3165 1080
rect 3915 856 3975 1080
rect 4725 856 4785 1080
rect 3909 846 3981 856
rect 3909 794 3919 846
rect 3971 794 3981 846
rect 3909 784 3981 794
rect 4719 846 4791 856
rect 4719 794 4729 846
rect 4781 794 4791 846
rect 4719 784 4791 794
rect 1479 486 1551 496
rect 1479 434 1489 486
rect 1541 434 1551 486
rect 1479 424 1551 434
rect 2289 486 2361 496
rect 2289 434 2299 486
rect 2351 434 2361 486
rect 2289 424 2361 434
rect 3099 486 3171 496
rect 3099 434 3109 486
rect 3161 434 3171 486
rect 3099 424 3171 434
rect 5535 316 5595 1080
rect 6345 316 6405 1080
rect 7155 676 7215 1080
rect 7149 666 7221 676
rect 7149 614 7159 666
rect 7211 614 7221 666
rect 7149 604 7221 614
rect 5529 306 5601 316
rect 5529 254 5539 306
rect 5591 254 5601 306
rect 5529 244 5601 254
rect 6339 306 6411 316
rect 6339 254 6349 306
rect 6401 254 6411 306
rect 6339 244 6411 254
rect 24 86 96 96
rect 24 34 34 86
rect 86 34 96 86
rect 24 24 96 34
<< via1 >>
rect 34 4225 86 4234
rect 34 4191 43 4225
rect 43 4191 77 4225
rect 77 4191 86 4225
rect 34 4182 86 4191
rect 1489 3962 1541 4014
rect 2299 3962 2351 4014
rect 3109 3962 3161 4014
rect 3919 3962 3971 4014
rect 4729 3962 4781 4014
rect 5539 3962 5591 4014
rect 679 3782 731 3834
rect 7159 3782 7211 3834
rect 6349 3602 6401 3654
rect 679 614 731 666
rect 3919 794 3971 846
rect 4729 794 4781 846
rect 1489 434 1541 486
rect 2299 434 2351 486
rect 3109 434 3161 486
rect 7159 614 7211 666
rect 5539 254 5591 306
rect 6349 254 6401 306
rect 34 77 86 86
rect 34 43 43 77
rect 43 43 77 77
rect 77 43 86 77
rect 34 34 86 43
<< metal2 >>
rect 0 4244 60 4258
rect 0 4234 96 4244
rect 0 4182 34 4234
rect 86 4182 96 4234
rect 0 4172 96 4182
rect 0 4158 60 4172
rect 1479 4018 1551 4024
rect 2289 4018 2361 4024
rect 3099 4018 3171 4024
rect 3909 4018 3981 4024
rect 4719 4018 4791 4024
rect 5529 4018 5601 4024
rect 1455 4014 2385 4018
rect 1455 3962 1489 4014
rect 1541 3962 2299 4014
rect 2351 3962 2385 4014
rect 1455 3958 2385 3962
rect 3075 4014 4005 4018
rect 3075 3962 3109 4014
rect 3161 3962 3919 4014
rect 3971 3962 4005 4014
rect 3075 3958 4005 3962
rect 4695 4014 5625 4018
rect 4695 3962 4729 4014
rect 4781 3962 5539 4014
rect 5591 3962 5625 4014
rect 4695 3958 5625 3962
rect 1479 3952 1551 3958
rect 2289 3952 2361 3958
rect 3099 3952 3171 3958
rect 3909 3952 3981 3958
rect 4719 3952 4791 3958
rect 5529 3952 5601 3958
rect 0 3834 7245 3858
rect 0 3782 679 3834
rect 731 3782 7159 3834
rect 7211 3782 7245 3834
rect 0 3758 7245 3782
rect 6339 3658 6411 3664
rect 0 3654 6435 3658
rect 0 3602 6349 3654
rect 6401 3602 6435 3654
rect 0 3598 6435 3602
rect 6339 3592 6411 3598
rect 3909 850 3981 856
rect 4719 850 4791 856
rect 0 846 4815 850
rect 0 794 3919 846
rect 3971 794 4729 846
rect 4781 794 4815 846
rect 0 790 4815 794
rect 3909 784 3981 790
rect 4719 784 4791 790
rect 0 666 7245 690
rect 0 614 679 666
rect 731 614 7159 666
rect 7211 614 7245 666
rect 0 590 7245 614
rect 1479 490 1551 496
rect 2289 490 2361 496
rect 3099 490 3171 496
rect 0 486 1575 490
rect 0 434 1489 486
rect 1541 434 1575 486
rect 0 430 1575 434
rect 2265 486 3195 490
rect 2265 434 2299 486
rect 2351 434 3109 486
rect 3161 434 3195 486
rect 2265 430 3195 434
rect 1479 424 1551 430
rect 2289 424 2361 430
rect 3099 424 3171 430
rect 5529 310 5601 316
rect 6339 310 6411 316
rect 0 306 6435 310
rect 0 254 5539 306
rect 5591 254 6349 306
rect 6401 254 6435 306
rect 0 250 6435 254
rect 5529 244 5601 250
rect 6339 244 6411 250
rect 0 96 60 110
rect 0 86 96 96
rect 0 34 34 86
rect 86 34 96 86
rect 0 24 96 34
rect 0 10 60 24
use bg_rxh2p85_l8  RD_T_L
timestamp 1700000000
transform 1 0 705 0 1 2224
box -285 -1216 285 1216
use bg_rxh2p85_l8  RD_T_R
timestamp 1700000000
transform 1 0 7185 0 1 2224
box -285 -1216 285 1216
use bg_rxh2p85_l8  RT0
timestamp 1700000000
transform 1 0 6375 0 1 2224
box -285 -1216 285 1216
use bg_rxh2p85_l8  RT1
timestamp 1700000000
transform 1 0 5565 0 1 2224
box -285 -1216 285 1216
use bg_rxh2p85_l8  RT2
timestamp 1700000000
transform 1 0 4755 0 1 2224
box -285 -1216 285 1216
use bg_rxh2p85_l8  RT3
timestamp 1700000000
transform 1 0 3945 0 1 2224
box -285 -1216 285 1216
use bg_rxh2p85_l8  RT4
timestamp 1700000000
transform 1 0 3135 0 1 2224
box -285 -1216 285 1216
use bg_rxh2p85_l8  RT5
timestamp 1700000000
transform 1 0 2325 0 1 2224
box -285 -1216 285 1216
use bg_rxh2p85_l8  RT6
timestamp 1700000000
transform 1 0 1515 0 1 2224
box -285 -1216 285 1216
<< properties >>
string blocktype res
string devices RD_T_L RT6 RT5 RT4 RT3 RT2 RT1 RT0 RD_T_R
string resrows {RD_T_L RT6 RT5 RT4 RT3 RT2 RT1 RT0 RD_T_R}
string ring 0 0 7890 4268 120 p lv
<< end >>
