magic
tech sky130A
magscale 1 2
timestamp 1797389226
<< checkpaint >>
rect -840 -252 11970 25720
<< psubdiff >>
rect 0 25248 11130 25288
rect 0 25245 43 25248
rect 77 25245 11053 25248
rect 11087 25245 11130 25248
rect 0 25211 40 25245
rect 11090 25211 11130 25245
rect 0 18953 43 25211
rect 77 25168 11053 25211
rect 77 18996 120 25168
rect 11010 18996 11053 25168
rect 77 18953 11053 18996
rect 11087 18953 11130 25211
rect 0 18919 40 18953
rect 11090 18919 11130 18953
rect 0 12661 43 18919
rect 77 18876 11053 18919
rect 77 12704 120 18876
rect 11010 12704 11053 18876
rect 77 12661 11053 12704
rect 11087 12661 11130 18919
rect 0 12627 40 12661
rect 11090 12627 11130 12661
rect 0 6369 43 12627
rect 77 12584 11053 12627
rect 77 6412 120 12584
rect 11010 6412 11053 12584
rect 77 6369 11053 6412
rect 11087 6369 11130 12627
rect 0 6335 40 6369
rect 11090 6335 11130 6369
rect 0 77 43 6335
rect 77 6292 11053 6335
rect 77 120 120 6292
rect 11010 120 11053 6292
rect 77 77 11053 120
rect 11087 77 11130 6335
rect 0 43 40 77
rect 11090 43 11130 77
rect 0 40 43 43
rect 77 40 11053 43
rect 11087 40 11130 43
rect 0 0 11130 40
<< psubdiffcont >>
rect 43 25245 77 25248
rect 11053 25245 11087 25248
rect 40 25211 11090 25245
rect 43 18953 77 25211
rect 11053 18953 11087 25211
rect 40 18919 11090 18953
rect 43 12661 77 18919
rect 11053 12661 11087 18919
rect 40 12627 11090 12661
rect 43 6369 77 12627
rect 11053 6369 11087 12627
rect 40 6335 11090 6369
rect 43 77 77 6335
rect 11053 77 11087 6335
rect 40 43 11090 77
rect 43 40 77 43
rect 11053 40 11087 43
<< locali >>
rect 0 25258 11130 25288
rect 0 25198 30 25258
rect 90 25248 11130 25258
rect 90 25245 11053 25248
rect 11087 25245 11130 25248
rect 11090 25211 11130 25245
rect 90 25198 11053 25211
rect 0 18966 43 25198
rect 77 25168 11053 25198
rect 77 18996 120 25168
rect 11010 18996 11053 25168
rect 77 18966 11053 18996
rect 0 18906 30 18966
rect 90 18953 11053 18966
rect 11087 18953 11130 25211
rect 11090 18919 11130 18953
rect 90 18906 11053 18919
rect 0 12674 43 18906
rect 77 18876 11053 18906
rect 77 12704 120 18876
rect 11010 12704 11053 18876
rect 77 12674 11053 12704
rect 0 12614 30 12674
rect 90 12661 11053 12674
rect 11087 12661 11130 18919
rect 11090 12627 11130 12661
rect 90 12614 11053 12627
rect 0 6382 43 12614
rect 77 12584 11053 12614
rect 77 6412 120 12584
rect 11010 6412 11053 12584
rect 77 6382 11053 6412
rect 0 6322 30 6382
rect 90 6369 11053 6382
rect 11087 6369 11130 12627
rect 11090 6335 11130 6369
rect 90 6322 11053 6335
rect 0 90 43 6322
rect 77 6292 11053 6322
rect 77 120 120 6292
rect 11010 120 11053 6292
rect 77 90 11053 120
rect 0 30 30 90
rect 90 77 11053 90
rect 11087 77 11130 6335
rect 11090 43 11130 77
rect 90 40 11053 43
rect 11087 40 11130 43
rect 90 30 11130 40
rect 0 0 11130 30
<< viali >>
rect 30 25248 90 25258
rect 30 25245 43 25248
rect 43 25245 77 25248
rect 77 25245 90 25248
rect 30 25211 40 25245
rect 40 25211 90 25245
rect 30 25198 43 25211
rect 43 25198 77 25211
rect 77 25198 90 25211
rect 30 18953 43 18966
rect 43 18953 77 18966
rect 77 18953 90 18966
rect 30 18919 40 18953
rect 40 18919 90 18953
rect 30 18906 43 18919
rect 43 18906 77 18919
rect 77 18906 90 18919
rect 30 12661 43 12674
rect 43 12661 77 12674
rect 77 12661 90 12674
rect 30 12627 40 12661
rect 40 12627 90 12661
rect 30 12614 43 12627
rect 43 12614 77 12627
rect 77 12614 90 12627
rect 30 6369 43 6382
rect 43 6369 77 6382
rect 77 6369 90 6382
rect 30 6335 40 6369
rect 40 6335 90 6369
rect 30 6322 43 6335
rect 43 6322 77 6335
rect 77 6322 90 6335
rect 30 77 43 90
rect 43 77 77 90
rect 77 77 90 90
rect 30 43 40 77
rect 40 43 90 77
rect 30 40 43 43
rect 43 40 77 43
rect 77 40 90 43
rect 30 30 90 40
<< metal1 >>
rect 675 24388 735 24616
rect 1485 24388 1545 24976
rect 2295 24388 2355 24976
rect 3105 24388 3165 24976
rect 3915 24388 3975 24976
rect 4725 24388 4785 24976
rect 5535 24376 5595 24796
rect 6345 24388 6405 24976
rect 7155 24388 7215 24796
rect 7965 24388 8025 24796
rect 8775 24388 8835 24796
rect 9585 24388 9645 24796
rect 10395 24388 10455 24616
rect 675 19548 735 19956
rect 1485 19188 1545 19956
rect 2295 19188 2355 19956
rect 3105 19188 3165 19956
rect 3915 19188 3975 19956
rect 4725 19188 4785 19956
rect 5535 19368 5595 19968
rect 6345 19368 6405 19956
rect 7155 19368 7215 19956
rect 7965 19368 8025 19956
rect 8775 19368 8835 19956
rect 9585 19728 9645 19956
rect 10395 19548 10455 19956
rect 675 18096 735 18504
rect 1485 18096 1545 18684
rect 2295 18096 2355 18684
rect 3105 18096 3165 18684
rect 3915 18096 3975 18684
rect 4725 18096 4785 18684
rect 5535 18084 5595 18324
rect 6345 18096 6405 18684
rect 7155 18096 7215 18324
rect 7965 18096 8025 18324
rect 8775 18096 8835 18324
rect 9585 18096 9645 18324
rect 10395 18096 10455 18504
rect 675 13256 735 13664
rect 1485 13436 1545 13664
rect 2295 13436 2355 13664
rect 3105 13436 3165 13664
rect 3915 13436 3975 13664
rect 4725 13436 4785 13664
rect 5535 12896 5595 13676
rect 6345 13436 6405 13664
rect 7155 13436 7215 13664
rect 7965 13436 8025 13664
rect 8775 13436 8835 13664
rect 9585 13076 9645 13664
rect 10395 13256 10455 13664
rect 675 11804 735 12032
rect 1485 11804 1545 12392
rect 2295 11804 2355 12392
rect 3105 11804 3165 12392
rect 3915 11804 3975 12392
rect 4725 11804 4785 12392
rect 5535 11792 5595 12212
rect 6345 11804 6405 12392
rect 7155 11804 7215 12212
rect 7965 11804 8025 12212
rect 8775 11804 8835 12212
rect 9585 11804 9645 12212
rect 10395 11804 10455 12032
rect 675 6964 735 7372
rect 1485 6784 1545 7372
rect 2295 6784 2355 7372
rect 3105 6784 3165 7372
rect 3915 6784 3975 7372
rect 4725 6784 4785 7372
rect 5535 7144 5595 7384
rect 6345 7144 6405 7372
rect 7155 7144 7215 7372
rect 7965 7144 8025 7372
rect 8775 7144 8835 7372
rect 9585 6604 9645 7372
rect 10395 6964 10455 7372
rect 675 5512 735 5740
rect 1485 5512 1545 6100
rect 2295 5512 2355 6100
rect 3105 5512 3165 6100
rect 3915 5512 3975 6100
rect 4725 5512 4785 6100
rect 5535 5500 5595 5920
rect 6345 5512 6405 6100
rect 7155 5512 7215 5920
rect 7965 5512 8025 5920
rect 8775 5512 8835 5920
rect 9585 5512 9645 5920
rect 10395 5512 10455 5740
rect 675 672 735 1080
rect 1485 312 1545 1080
rect 2295 312 2355 1080
rect 3105 312 3165 1080
rect 3915 312 3975 1080
rect 4725 312 4785 1080
rect 5535 492 5595 1092
rect 6345 492 6405 1080
rect 7155 492 7215 1080
rect 7965 492 8025 1080
rect 8775 492 8835 1080
rect 9585 852 9645 1080
rect 10395 672 10455 1080
<< via1 >>
rect 28 25258 92 25260
rect 28 25198 30 25258
rect 30 25198 90 25258
rect 90 25198 92 25258
rect 28 25196 92 25198
rect 1483 24976 1547 25040
rect 2293 24976 2357 25040
rect 3103 24976 3167 25040
rect 3913 24976 3977 25040
rect 4723 24976 4787 25040
rect 6343 24976 6407 25040
rect 673 24616 737 24680
rect 5533 24796 5597 24860
rect 7153 24796 7217 24860
rect 7963 24796 8027 24860
rect 8773 24796 8837 24860
rect 9583 24796 9647 24860
rect 10393 24616 10457 24680
rect 673 19484 737 19548
rect 9583 19664 9647 19728
rect 10393 19484 10457 19548
rect 5533 19304 5597 19368
rect 6343 19304 6407 19368
rect 7153 19304 7217 19368
rect 7963 19304 8027 19368
rect 8773 19304 8837 19368
rect 1483 19124 1547 19188
rect 2293 19124 2357 19188
rect 3103 19124 3167 19188
rect 3913 19124 3977 19188
rect 4723 19124 4787 19188
rect 28 18966 92 18968
rect 28 18906 30 18966
rect 30 18906 90 18966
rect 90 18906 92 18966
rect 28 18904 92 18906
rect 1483 18684 1547 18748
rect 2293 18684 2357 18748
rect 3103 18684 3167 18748
rect 3913 18684 3977 18748
rect 4723 18684 4787 18748
rect 6343 18684 6407 18748
rect 673 18504 737 18568
rect 5533 18324 5597 18388
rect 10393 18504 10457 18568
rect 7153 18324 7217 18388
rect 7963 18324 8027 18388
rect 8773 18324 8837 18388
rect 9583 18324 9647 18388
rect 1483 13372 1547 13436
rect 2293 13372 2357 13436
rect 3103 13372 3167 13436
rect 3913 13372 3977 13436
rect 4723 13372 4787 13436
rect 673 13192 737 13256
rect 6343 13372 6407 13436
rect 7153 13372 7217 13436
rect 7963 13372 8027 13436
rect 8773 13372 8837 13436
rect 10393 13192 10457 13256
rect 9583 13012 9647 13076
rect 5533 12832 5597 12896
rect 28 12674 92 12676
rect 28 12614 30 12674
rect 30 12614 90 12674
rect 90 12614 92 12674
rect 28 12612 92 12614
rect 1483 12392 1547 12456
rect 2293 12392 2357 12456
rect 3103 12392 3167 12456
rect 3913 12392 3977 12456
rect 4723 12392 4787 12456
rect 6343 12392 6407 12456
rect 673 12032 737 12096
rect 5533 12212 5597 12276
rect 7153 12212 7217 12276
rect 7963 12212 8027 12276
rect 8773 12212 8837 12276
rect 9583 12212 9647 12276
rect 10393 12032 10457 12096
rect 673 6900 737 6964
rect 5533 7080 5597 7144
rect 6343 7080 6407 7144
rect 7153 7080 7217 7144
rect 7963 7080 8027 7144
rect 8773 7080 8837 7144
rect 1483 6720 1547 6784
rect 2293 6720 2357 6784
rect 3103 6720 3167 6784
rect 3913 6720 3977 6784
rect 4723 6720 4787 6784
rect 10393 6900 10457 6964
rect 9583 6540 9647 6604
rect 28 6382 92 6384
rect 28 6322 30 6382
rect 30 6322 90 6382
rect 90 6322 92 6382
rect 28 6320 92 6322
rect 1483 6100 1547 6164
rect 2293 6100 2357 6164
rect 3103 6100 3167 6164
rect 3913 6100 3977 6164
rect 4723 6100 4787 6164
rect 6343 6100 6407 6164
rect 673 5740 737 5804
rect 5533 5920 5597 5984
rect 7153 5920 7217 5984
rect 7963 5920 8027 5984
rect 8773 5920 8837 5984
rect 9583 5920 9647 5984
rect 10393 5740 10457 5804
rect 673 608 737 672
rect 9583 788 9647 852
rect 10393 608 10457 672
rect 5533 428 5597 492
rect 6343 428 6407 492
rect 7153 428 7217 492
rect 7963 428 8027 492
rect 8773 428 8837 492
rect 1483 248 1547 312
rect 2293 248 2357 312
rect 3103 248 3167 312
rect 3913 248 3977 312
rect 4723 248 4787 312
rect 28 90 92 92
rect 28 30 30 90
rect 30 30 90 90
rect 90 30 92 90
rect 28 28 92 30
<< metal2 >>
rect 0 25260 60 25278
rect 0 25196 28 25260
rect 0 25178 60 25196
rect 1455 24978 1483 25038
rect 1547 24978 2293 25038
rect 2357 24978 2385 25038
rect 3075 24978 3103 25038
rect 3167 24978 3913 25038
rect 3977 24978 4005 25038
rect 4695 24978 4723 25038
rect 4787 24978 6343 25038
rect 6407 24978 6435 25038
rect 0 24798 5533 24858
rect 5597 24798 5625 24858
rect 7125 24798 7153 24858
rect 7217 24798 7963 24858
rect 8027 24798 8055 24858
rect 8745 24798 8773 24858
rect 8837 24798 9583 24858
rect 9647 24798 9675 24858
rect 0 24680 10485 24698
rect 0 24616 673 24680
rect 737 24616 10393 24680
rect 10457 24616 10485 24680
rect 0 24598 10485 24616
rect 0 19666 9583 19726
rect 9647 19666 9675 19726
rect 0 19548 10485 19566
rect 0 19484 673 19548
rect 737 19484 10393 19548
rect 10457 19484 10485 19548
rect 0 19466 10485 19484
rect 0 19306 5533 19366
rect 5597 19306 5625 19366
rect 6315 19306 6343 19366
rect 6407 19306 7153 19366
rect 7217 19306 7245 19366
rect 7935 19306 7963 19366
rect 8027 19306 8773 19366
rect 8837 19306 8865 19366
rect 0 19126 1483 19186
rect 1547 19126 1575 19186
rect 2265 19126 2293 19186
rect 2357 19126 3103 19186
rect 3167 19126 3195 19186
rect 3885 19126 3913 19186
rect 3977 19126 4723 19186
rect 4787 19126 4815 19186
rect 0 18968 60 18986
rect 0 18904 28 18968
rect 0 18886 60 18904
rect 1455 18686 1483 18746
rect 1547 18686 2293 18746
rect 2357 18686 2385 18746
rect 3075 18686 3103 18746
rect 3167 18686 3913 18746
rect 3977 18686 4005 18746
rect 4695 18686 4723 18746
rect 4787 18686 6343 18746
rect 6407 18686 6435 18746
rect 0 18568 10485 18586
rect 0 18504 673 18568
rect 737 18504 10393 18568
rect 10457 18504 10485 18568
rect 0 18486 10485 18504
rect 0 18326 5533 18386
rect 5597 18326 5625 18386
rect 7125 18326 7153 18386
rect 7217 18326 7963 18386
rect 8027 18326 8055 18386
rect 8745 18326 8773 18386
rect 8837 18326 9583 18386
rect 9647 18326 9675 18386
rect 0 13374 1483 13434
rect 1547 13374 1575 13434
rect 2265 13374 2293 13434
rect 2357 13374 3103 13434
rect 3167 13374 3195 13434
rect 3885 13374 3913 13434
rect 3977 13374 4723 13434
rect 4787 13374 4815 13434
rect 6315 13374 6343 13434
rect 6407 13374 7153 13434
rect 7217 13374 7245 13434
rect 7935 13374 7963 13434
rect 8027 13374 8773 13434
rect 8837 13374 8865 13434
rect 0 13256 10485 13274
rect 0 13192 673 13256
rect 737 13192 10393 13256
rect 10457 13192 10485 13256
rect 0 13174 10485 13192
rect 0 13014 9583 13074
rect 9647 13014 9675 13074
rect 0 12834 5533 12894
rect 5597 12834 5625 12894
rect 0 12676 60 12694
rect 0 12612 28 12676
rect 0 12594 60 12612
rect 1455 12394 1483 12454
rect 1547 12394 2293 12454
rect 2357 12394 2385 12454
rect 3075 12394 3103 12454
rect 3167 12394 3913 12454
rect 3977 12394 4005 12454
rect 4695 12394 4723 12454
rect 4787 12394 6343 12454
rect 6407 12394 6435 12454
rect 0 12214 5533 12274
rect 5597 12214 5625 12274
rect 7125 12214 7153 12274
rect 7217 12214 7963 12274
rect 8027 12214 8055 12274
rect 8745 12214 8773 12274
rect 8837 12214 9583 12274
rect 9647 12214 9675 12274
rect 0 12096 10485 12114
rect 0 12032 673 12096
rect 737 12032 10393 12096
rect 10457 12032 10485 12096
rect 0 12014 10485 12032
rect 0 7082 5533 7142
rect 5597 7082 5625 7142
rect 6315 7082 6343 7142
rect 6407 7082 7153 7142
rect 7217 7082 7245 7142
rect 7935 7082 7963 7142
rect 8027 7082 8773 7142
rect 8837 7082 8865 7142
rect 0 6964 10485 6982
rect 0 6900 673 6964
rect 737 6900 10393 6964
rect 10457 6900 10485 6964
rect 0 6882 10485 6900
rect 0 6722 1483 6782
rect 1547 6722 1575 6782
rect 2265 6722 2293 6782
rect 2357 6722 3103 6782
rect 3167 6722 3195 6782
rect 3885 6722 3913 6782
rect 3977 6722 4723 6782
rect 4787 6722 4815 6782
rect 0 6542 9583 6602
rect 9647 6542 9675 6602
rect 0 6384 60 6402
rect 0 6320 28 6384
rect 0 6302 60 6320
rect 1455 6102 1483 6162
rect 1547 6102 2293 6162
rect 2357 6102 2385 6162
rect 3075 6102 3103 6162
rect 3167 6102 3913 6162
rect 3977 6102 4005 6162
rect 4695 6102 4723 6162
rect 4787 6102 6343 6162
rect 6407 6102 6435 6162
rect 0 5922 5533 5982
rect 5597 5922 5625 5982
rect 7125 5922 7153 5982
rect 7217 5922 7963 5982
rect 8027 5922 8055 5982
rect 8745 5922 8773 5982
rect 8837 5922 9583 5982
rect 9647 5922 9675 5982
rect 0 5804 10485 5822
rect 0 5740 673 5804
rect 737 5740 10393 5804
rect 10457 5740 10485 5804
rect 0 5722 10485 5740
rect 0 790 9583 850
rect 9647 790 9675 850
rect 0 672 10485 690
rect 0 608 673 672
rect 737 608 10393 672
rect 10457 608 10485 672
rect 0 590 10485 608
rect 0 430 5533 490
rect 5597 430 5625 490
rect 6315 430 6343 490
rect 6407 430 7153 490
rect 7217 430 7245 490
rect 7935 430 7963 490
rect 8027 430 8773 490
rect 8837 430 8865 490
rect 0 250 1483 310
rect 1547 250 1575 310
rect 2265 250 2293 310
rect 2357 250 3103 310
rect 3167 250 3195 310
rect 3885 250 3913 310
rect 3977 250 4723 310
rect 4787 250 4815 310
rect 0 92 60 110
rect 0 28 28 92
rect 0 10 60 28
use bg_rxh2p85_l18p6  R1_0
timestamp 1797389226
transform 1 0 5565 0 1 22172
box -285 -2276 285 2276
use bg_rxh2p85_l18p6  R1_1
timestamp 1797389226
transform 1 0 5565 0 1 15880
box -285 -2276 285 2276
use bg_rxh2p85_l18p6  R1_2
timestamp 1797389226
transform 1 0 5565 0 1 9588
box -285 -2276 285 2276
use bg_rxh2p85_l18p6  R1_3
timestamp 1797389226
transform 1 0 5565 0 1 3296
box -285 -2276 285 2276
use bg_rxh2p85_l18p72  R2_0
timestamp 1797389226
transform 1 0 1515 0 1 22172
box -285 -2288 285 2288
use bg_rxh2p85_l18p72  R2_1
timestamp 1797389226
transform 1 0 2325 0 1 22172
box -285 -2288 285 2288
use bg_rxh2p85_l18p72  R2_2
timestamp 1797389226
transform 1 0 3135 0 1 22172
box -285 -2288 285 2288
use bg_rxh2p85_l18p72  R2_3
timestamp 1797389226
transform 1 0 3945 0 1 22172
box -285 -2288 285 2288
use bg_rxh2p85_l18p72  R2_4
timestamp 1797389226
transform 1 0 4755 0 1 22172
box -285 -2288 285 2288
use bg_rxh2p85_l18p72  R2_5
timestamp 1797389226
transform 1 0 6375 0 1 22172
box -285 -2288 285 2288
use bg_rxh2p85_l18p72  R2_6
timestamp 1797389226
transform 1 0 7185 0 1 22172
box -285 -2288 285 2288
use bg_rxh2p85_l18p72  R2_7
timestamp 1797389226
transform 1 0 7995 0 1 22172
box -285 -2288 285 2288
use bg_rxh2p85_l18p72  R2_8
timestamp 1797389226
transform 1 0 8805 0 1 22172
box -285 -2288 285 2288
use bg_rxh2p85_l18p72  R2_9
timestamp 1797389226
transform 1 0 9615 0 1 22172
box -285 -2288 285 2288
use bg_rxh2p85_l18p72  R2_10
timestamp 1797389226
transform 1 0 1515 0 1 15880
box -285 -2288 285 2288
use bg_rxh2p85_l18p72  R2_11
timestamp 1797389226
transform 1 0 2325 0 1 15880
box -285 -2288 285 2288
use bg_rxh2p85_l18p72  R2_12
timestamp 1797389226
transform 1 0 3135 0 1 15880
box -285 -2288 285 2288
use bg_rxh2p85_l18p72  R2_13
timestamp 1797389226
transform 1 0 3945 0 1 15880
box -285 -2288 285 2288
use bg_rxh2p85_l18p72  R2_14
timestamp 1797389226
transform 1 0 4755 0 1 15880
box -285 -2288 285 2288
use bg_rxh2p85_l18p72  R2_15
timestamp 1797389226
transform 1 0 6375 0 1 15880
box -285 -2288 285 2288
use bg_rxh2p85_l18p72  R2_16
timestamp 1797389226
transform 1 0 7185 0 1 15880
box -285 -2288 285 2288
use bg_rxh2p85_l18p72  R2_17
timestamp 1797389226
transform 1 0 7995 0 1 15880
box -285 -2288 285 2288
use bg_rxh2p85_l18p72  R2_18
timestamp 1797389226
transform 1 0 8805 0 1 15880
box -285 -2288 285 2288
use bg_rxh2p85_l18p72  R2_19
timestamp 1797389226
transform 1 0 9615 0 1 15880
box -285 -2288 285 2288
use bg_rxh2p85_l18p72  R2_20
timestamp 1797389226
transform 1 0 1515 0 1 9588
box -285 -2288 285 2288
use bg_rxh2p85_l18p72  R2_21
timestamp 1797389226
transform 1 0 2325 0 1 9588
box -285 -2288 285 2288
use bg_rxh2p85_l18p72  R2_22
timestamp 1797389226
transform 1 0 3135 0 1 9588
box -285 -2288 285 2288
use bg_rxh2p85_l18p72  R2_23
timestamp 1797389226
transform 1 0 3945 0 1 9588
box -285 -2288 285 2288
use bg_rxh2p85_l18p72  R2_24
timestamp 1797389226
transform 1 0 4755 0 1 9588
box -285 -2288 285 2288
use bg_rxh2p85_l18p72  R2_25
timestamp 1797389226
transform 1 0 6375 0 1 9588
box -285 -2288 285 2288
use bg_rxh2p85_l18p72  R2_26
timestamp 1797389226
transform 1 0 7185 0 1 9588
box -285 -2288 285 2288
use bg_rxh2p85_l18p72  R2_27
timestamp 1797389226
transform 1 0 7995 0 1 9588
box -285 -2288 285 2288
use bg_rxh2p85_l18p72  R2_28
timestamp 1797389226
transform 1 0 8805 0 1 9588
box -285 -2288 285 2288
use bg_rxh2p85_l18p72  R2_29
timestamp 1797389226
transform 1 0 9615 0 1 9588
box -285 -2288 285 2288
use bg_rxh2p85_l18p72  R2_30
timestamp 1797389226
transform 1 0 1515 0 1 3296
box -285 -2288 285 2288
use bg_rxh2p85_l18p72  R2_31
timestamp 1797389226
transform 1 0 2325 0 1 3296
box -285 -2288 285 2288
use bg_rxh2p85_l18p72  R2_32
timestamp 1797389226
transform 1 0 3135 0 1 3296
box -285 -2288 285 2288
use bg_rxh2p85_l18p72  R2_33
timestamp 1797389226
transform 1 0 3945 0 1 3296
box -285 -2288 285 2288
use bg_rxh2p85_l18p72  R2_34
timestamp 1797389226
transform 1 0 4755 0 1 3296
box -285 -2288 285 2288
use bg_rxh2p85_l18p72  R2_35
timestamp 1797389226
transform 1 0 6375 0 1 3296
box -285 -2288 285 2288
use bg_rxh2p85_l18p72  R2_36
timestamp 1797389226
transform 1 0 7185 0 1 3296
box -285 -2288 285 2288
use bg_rxh2p85_l18p72  R2_37
timestamp 1797389226
transform 1 0 7995 0 1 3296
box -285 -2288 285 2288
use bg_rxh2p85_l18p72  R2_38
timestamp 1797389226
transform 1 0 8805 0 1 3296
box -285 -2288 285 2288
use bg_rxh2p85_l18p72  R2_39
timestamp 1797389226
transform 1 0 9615 0 1 3296
box -285 -2288 285 2288
use bg_rxh2p85_l18p72  RD_0_L
timestamp 1797389226
transform 1 0 705 0 1 22172
box -285 -2288 285 2288
use bg_rxh2p85_l18p72  RD_0_R
timestamp 1797389226
transform 1 0 10425 0 1 22172
box -285 -2288 285 2288
use bg_rxh2p85_l18p72  RD_1_L
timestamp 1797389226
transform 1 0 705 0 1 15880
box -285 -2288 285 2288
use bg_rxh2p85_l18p72  RD_1_R
timestamp 1797389226
transform 1 0 10425 0 1 15880
box -285 -2288 285 2288
use bg_rxh2p85_l18p72  RD_2_L
timestamp 1797389226
transform 1 0 705 0 1 9588
box -285 -2288 285 2288
use bg_rxh2p85_l18p72  RD_2_R
timestamp 1797389226
transform 1 0 10425 0 1 9588
box -285 -2288 285 2288
use bg_rxh2p85_l18p72  RD_3_L
timestamp 1797389226
transform 1 0 705 0 1 3296
box -285 -2288 285 2288
use bg_rxh2p85_l18p72  RD_3_R
timestamp 1797389226
transform 1 0 10425 0 1 3296
box -285 -2288 285 2288
<< properties >>
string blocktype res
string devices RD_3_L R2_30 R2_31 R2_32 R2_33 R2_34 R1_3 R2_35 R2_36 R2_37 R2_38 R2_39 RD_3_R RD_2_L R2_20 R2_21 R2_22 R2_23 R2_24 R1_2 R2_25 R2_26 R2_27 R2_28 R2_29 RD_2_R RD_1_L R2_10 R2_11 R2_12 R2_13 R2_14 R1_1 R2_15 R2_16 R2_17 R2_18 R2_19 RD_1_R RD_0_L R2_0 R2_1 R2_2 R2_3 R2_4 R1_0 R2_5 R2_6 R2_7 R2_8 R2_9 RD_0_R
string resrows {RD_3_L R2_30 R2_31 R2_32 R2_33 R2_34 R1_3 R2_35 R2_36 R2_37 R2_38 R2_39 RD_3_R} {RD_2_L R2_20 R2_21 R2_22 R2_23 R2_24 R1_2 R2_25 R2_26 R2_27 R2_28 R2_29 RD_2_R} {RD_1_L R2_10 R2_11 R2_12 R2_13 R2_14 R1_1 R2_15 R2_16 R2_17 R2_18 R2_19 RD_1_R} {RD_0_L R2_0 R2_1 R2_2 R2_3 R2_4 R1_0 R2_5 R2_6 R2_7 R2_8 R2_9 RD_0_R}
string ring 0 0 11130 25288 120 p lv
<< end >>
