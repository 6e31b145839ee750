magic
tech sky130A
timestamp 1700000000
<< checkpaint >>
rect -330 -330 3116 7290
<< metal2 >>
rect 131 7525 169 7529
rect 0 7524 169 7525
rect 0 7496 136 7524
rect 164 7496 169 7524
rect 0 7495 169 7496
rect 131 7491 169 7495
rect 0 419 150 425
rect 0 414 169 419
rect 0 386 136 414
rect 164 386 169 414
rect 0 381 169 386
rect 0 375 150 381
<< via2 >>
rect 136 7496 164 7524
rect 136 386 164 414
<< metal3 >>
rect 120 7526 1360 7535
rect 120 7524 1304 7526
rect 120 7496 136 7524
rect 164 7496 1304 7524
rect 120 7494 1304 7496
rect 1336 7494 1360 7526
rect 120 7485 1360 7494
rect 300 4490 2486 4630
rect 300 2330 2486 2470
rect 100 414 300 450
rect 100 386 136 414
rect 164 386 300 414
rect 100 350 300 386
<< via3 >>
rect 1304 7494 1336 7526
<< metal4 >>
rect 1220 7526 1420 7550
rect 1220 7494 1304 7526
rect 1336 7494 1420 7526
rect 1220 6570 1420 7494
rect 1220 4410 1420 4710
rect 1220 2250 1420 2550
use ld_mim1_w20_l20_c10  CS_0_0
timestamp 1700000000
transform 1 0 1393 0 1 1320
box -1093 -1020 1093 1020
use ld_mim1_w20_l20_c10  CS_0_1
timestamp 1700000000
transform 1 0 1393 0 1 3480
box -1093 -1020 1093 1020
use ld_mim1_w20_l20_c10  CS_0_2
timestamp 1700000000
transform 1 0 1393 0 1 5640
box -1093 -1020 1093 1020
<< properties >>
string blocktype cap
string devices CS_0_0 CS_0_1 CS_0_2
<< end >>
