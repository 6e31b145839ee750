magic
tech sky130A
timestamp 1700000000
<< checkpaint >>
rect -330 -330 3116 2970
<< metal2 >>
rect 381 2555 419 2559
rect 381 2554 2786 2555
rect 381 2526 386 2554
rect 414 2526 2786 2554
rect 381 2525 2786 2526
rect 381 2521 419 2525
rect 150 419 2786 425
rect 131 414 2786 419
rect 131 386 136 414
rect 164 386 2786 414
rect 131 381 2786 386
rect 150 375 2786 381
<< via2 >>
rect 386 2526 414 2554
rect 136 386 164 414
<< metal3 >>
rect 374 2556 426 2566
rect 374 2524 384 2556
rect 416 2524 426 2556
rect 374 2514 426 2524
rect 100 414 300 450
rect 100 386 136 414
rect 164 386 300 414
rect 100 350 300 386
<< via3 >>
rect 384 2554 416 2556
rect 384 2526 386 2554
rect 386 2526 414 2554
rect 414 2526 416 2554
rect 384 2524 416 2526
<< metal4 >>
rect 1220 2640 1420 2710
rect 400 2560 2386 2640
rect 380 2556 2386 2560
rect 380 2524 384 2556
rect 416 2524 2386 2556
rect 380 2520 2386 2524
rect 400 2440 2386 2520
rect 1220 2250 1420 2440
use bg_mim_w20_l20  C_0_0
timestamp 1700000000
transform 1 0 1393 0 1 1320
box -1093 -1020 1093 1020
<< properties >>
string blocktype cap
string devices C_0_0
<< end >>
