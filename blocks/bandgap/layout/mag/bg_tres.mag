magic
tech sky130A
magscale 1 2
timestamp 1700000000
<< checkpaint >>
rect -840 -252 8730 4778
<< psubdiff >>
rect 0 4303 7890 4346
rect 0 4269 40 4303
rect 7850 4269 7890 4303
rect 0 4226 7890 4269
rect 0 4126 120 4226
rect 0 220 43 4126
rect 77 220 120 4126
rect 0 120 120 220
rect 7770 4126 7890 4226
rect 7770 220 7813 4126
rect 7847 220 7890 4126
rect 7770 120 7890 220
rect 0 77 7890 120
rect 0 43 40 77
rect 7850 43 7890 77
rect 0 0 7890 43
<< psubdiffcont >>
rect 40 4269 7850 4303
rect 43 220 77 4126
rect 7813 220 7847 4126
rect 40 43 7850 77
<< locali >>
rect 0 4303 7890 4346
rect 0 4269 40 4303
rect 7850 4269 7890 4303
rect 0 4226 7890 4269
rect 0 4126 120 4226
rect 0 220 43 4126
rect 77 220 120 4126
rect 0 120 120 220
rect 7770 4126 7890 4226
rect 7770 220 7813 4126
rect 7847 220 7890 4126
rect 7770 120 7890 220
rect 0 77 7890 120
rect 0 43 40 77
rect 7850 43 7890 77
rect 0 0 7890 43
<< viali >>
rect 43 4269 77 4303
rect 43 43 77 77
<< metal1 >>
rect 24 4312 96 4322
rect 24 4260 34 4312
rect 86 4260 96 4312
rect 24 4250 96 4260
rect 1479 4092 1551 4102
rect 1479 4040 1489 4092
rect 1541 4040 1551 4092
rect 1479 4030 1551 4040
rect 2289 4092 2361 4102
rect 2289 4040 2299 4092
rect 2351 4040 2361 4092
rect 2289 4030 2361 4040
rect 3099 4092 3171 4102
rect 3099 4040 3109 4092
rect 3161 4040 3171 4092
rect 3099 4030 3171 4040
rect 3909 4092 3981 4102
rect 3909 4040 3919 4092
rect 3971 4040 3981 4092
rect 3909 4030 3981 4040
rect 4719 4092 4791 4102
rect 4719 4040 4729 4092
rect 4781 4040 4791 4092
rect 4719 4030 4791 4040
rect 5529 4092 5601 4102
rect 5529 4040 5539 4092
rect 5591 4040 5601 4092
rect 5529 4030 5601 4040
rect 669 3912 741 3922
rect 669 3860 679 3912
rect 731 3860 741 3912
rect 669 3850 741 3860
rect 675 3446 735 3850
rect 1485 3446 1545 4030
rect 2295 3446 2355 4030
rect 3105 3446 3165 4030
rect 3915 3446 3975 4030
rect 4725 3446 4785 4030
rect 5535 3446 5595 4030
rect 7149 3912 7221 3922
rect 7149 3860 7159 3912
rect 7211 3860 7221 3912
rect 7149 3850 7221 3860
rect 6339 3732 6411 3742
rect 6339 3680 6349 3732
rect 6401 3680 6411 3732
rect 6339 3670 6411 3680
rect 6345 3446 6405 3670
rect 7155 3446 7215 3850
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
rect 34 4303 86 4312
rect 34 4269 43 4303
rect 43 4269 77 4303
rect 77 4269 86 4303
rect 34 4260 86 4269
rect 1489 4040 1541 4092
rect 2299 4040 2351 4092
rect 3109 4040 3161 4092
rect 3919 4040 3971 4092
rect 4729 4040 4781 4092
rect 5539 4040 5591 4092
rect 679 3860 731 3912
rect 7159 3860 7211 3912
rect 6349 3680 6401 3732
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
rect 0 4322 60 4336
rect 0 4312 96 4322
rect 0 4260 34 4312
rect 86 4260 96 4312
rect 0 4250 96 4260
rect 0 4236 60 4250
rect 1479 4096 1551 4102
rect 2289 4096 2361 4102
rect 3099 4096 3171 4102
rect 3909 4096 3981 4102
rect 4719 4096 4791 4102
rect 5529 4096 5601 4102
rect 1455 4092 2385 4096
rect 1455 4040 1489 4092
rect 1541 4040 2299 4092
rect 2351 4040 2385 4092
rect 1455 4036 2385 4040
rect 3075 4092 4005 4096
rect 3075 4040 3109 4092
rect 3161 4040 3919 4092
rect 3971 4040 4005 4092
rect 3075 4036 4005 4040
rect 4695 4092 5625 4096
rect 4695 4040 4729 4092
rect 4781 4040 5539 4092
rect 5591 4040 5625 4092
rect 4695 4036 5625 4040
rect 1479 4030 1551 4036
rect 2289 4030 2361 4036
rect 3099 4030 3171 4036
rect 3909 4030 3981 4036
rect 4719 4030 4791 4036
rect 5529 4030 5601 4036
rect 0 3912 7245 3936
rect 0 3860 679 3912
rect 731 3860 7159 3912
rect 7211 3860 7245 3912
rect 0 3836 7245 3860
rect 6339 3736 6411 3742
rect 0 3732 6435 3736
rect 0 3680 6349 3732
rect 6401 3680 6435 3732
rect 0 3676 6435 3680
rect 6339 3670 6411 3676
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
use bg_rxh2p85_l8p39  RD_T_L
timestamp 1700000000
transform 1 0 705 0 1 2263
box -285 -1255 285 1255
use bg_rxh2p85_l8p39  RD_T_R
timestamp 1700000000
transform 1 0 7185 0 1 2263
box -285 -1255 285 1255
use bg_rxh2p85_l8p39  RT0
timestamp 1700000000
transform 1 0 6375 0 1 2263
box -285 -1255 285 1255
use bg_rxh2p85_l8p39  RT1
timestamp 1700000000
transform 1 0 5565 0 1 2263
box -285 -1255 285 1255
use bg_rxh2p85_l8p39  RT2
timestamp 1700000000
transform 1 0 4755 0 1 2263
box -285 -1255 285 1255
use bg_rxh2p85_l8p39  RT3
timestamp 1700000000
transform 1 0 3945 0 1 2263
box -285 -1255 285 1255
use bg_rxh2p85_l8p39  RT4
timestamp 1700000000
transform 1 0 3135 0 1 2263
box -285 -1255 285 1255
use bg_rxh2p85_l8p39  RT5
timestamp 1700000000
transform 1 0 2325 0 1 2263
box -285 -1255 285 1255
use bg_rxh2p85_l8p39  RT6
timestamp 1700000000
transform 1 0 1515 0 1 2263
box -285 -1255 285 1255
<< properties >>
string blocktype res
string devices RD_T_L RT6 RT5 RT4 RT3 RT2 RT1 RT0 RD_T_R
string resrows {RD_T_L RT6 RT5 RT4 RT3 RT2 RT1 RT0 RD_T_R}
string ring 0 0 7890 4346 120 p lv
<< end >>
