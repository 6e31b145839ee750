magic
tech sky130A
magscale 1 2
timestamp 1700000000
<< checkpaint >>
rect -840 1392 26256 5026
rect -840 -446 2792 1392
<< mvpsubdiff >>
rect 0 4553 25416 4596
rect 0 4519 40 4553
rect 25376 4519 25416 4553
rect 0 4476 25416 4519
rect 0 4376 120 4476
rect 0 220 43 4376
rect 77 1778 120 4376
rect 816 4376 936 4476
rect 816 1878 859 4376
rect 893 1878 936 4376
rect 816 1778 936 1878
rect 1512 4376 1632 4476
rect 1512 1878 1555 4376
rect 1589 1878 1632 4376
rect 1512 1778 1632 1878
rect 2208 4376 2328 4476
rect 2208 1878 2251 4376
rect 2285 1878 2328 4376
rect 2208 1778 2328 1878
rect 2904 4376 3024 4476
rect 2904 1878 2947 4376
rect 2981 1878 3024 4376
rect 2904 1778 3024 1878
rect 3600 4376 3720 4476
rect 3600 1878 3643 4376
rect 3677 1878 3720 4376
rect 3600 1778 3720 1878
rect 4296 4376 4416 4476
rect 4296 1878 4339 4376
rect 4373 1878 4416 4376
rect 4296 1778 4416 1878
rect 4992 4376 5112 4476
rect 4992 1878 5035 4376
rect 5069 1878 5112 4376
rect 4992 1778 5112 1878
rect 5688 4376 5808 4476
rect 5688 1878 5731 4376
rect 5765 1878 5808 4376
rect 5688 1778 5808 1878
rect 6384 4376 6504 4476
rect 6384 1878 6427 4376
rect 6461 1878 6504 4376
rect 6384 1778 6504 1878
rect 7080 4376 7200 4476
rect 7080 1878 7123 4376
rect 7157 1878 7200 4376
rect 7080 1778 7200 1878
rect 7776 4376 7896 4476
rect 7776 1878 7819 4376
rect 7853 1878 7896 4376
rect 7776 1778 7896 1878
rect 8472 4376 8592 4476
rect 8472 1878 8515 4376
rect 8549 1878 8592 4376
rect 8472 1778 8592 1878
rect 9168 4376 9288 4476
rect 9168 1878 9211 4376
rect 9245 1878 9288 4376
rect 9168 1778 9288 1878
rect 9864 4376 9984 4476
rect 9864 1878 9907 4376
rect 9941 1878 9984 4376
rect 9864 1778 9984 1878
rect 10560 4376 10680 4476
rect 10560 1878 10603 4376
rect 10637 1878 10680 4376
rect 10560 1778 10680 1878
rect 11256 4376 11376 4476
rect 11256 1878 11299 4376
rect 11333 1878 11376 4376
rect 11256 1778 11376 1878
rect 11952 4376 12072 4476
rect 11952 1878 11995 4376
rect 12029 1878 12072 4376
rect 11952 1778 12072 1878
rect 12648 4376 12768 4476
rect 12648 1878 12691 4376
rect 12725 1878 12768 4376
rect 12648 1778 12768 1878
rect 13344 4376 13464 4476
rect 13344 1878 13387 4376
rect 13421 1878 13464 4376
rect 13344 1778 13464 1878
rect 14040 4376 14160 4476
rect 14040 1878 14083 4376
rect 14117 1878 14160 4376
rect 14040 1778 14160 1878
rect 14736 4376 14856 4476
rect 14736 1878 14779 4376
rect 14813 1878 14856 4376
rect 14736 1778 14856 1878
rect 15432 4376 15552 4476
rect 15432 1878 15475 4376
rect 15509 1878 15552 4376
rect 15432 1778 15552 1878
rect 16128 4376 16248 4476
rect 16128 1878 16171 4376
rect 16205 1878 16248 4376
rect 16128 1778 16248 1878
rect 16824 4376 16944 4476
rect 16824 1878 16867 4376
rect 16901 1878 16944 4376
rect 16824 1778 16944 1878
rect 17520 4376 17640 4476
rect 17520 1878 17563 4376
rect 17597 1878 17640 4376
rect 17520 1778 17640 1878
rect 18216 4376 18336 4476
rect 18216 1878 18259 4376
rect 18293 1878 18336 4376
rect 18216 1778 18336 1878
rect 18912 4376 19032 4476
rect 18912 1878 18955 4376
rect 18989 1878 19032 4376
rect 18912 1778 19032 1878
rect 19608 4376 19728 4476
rect 19608 1878 19651 4376
rect 19685 1878 19728 4376
rect 19608 1778 19728 1878
rect 20304 4376 20424 4476
rect 20304 1878 20347 4376
rect 20381 1878 20424 4376
rect 20304 1778 20424 1878
rect 21000 4376 21120 4476
rect 21000 1878 21043 4376
rect 21077 1878 21120 4376
rect 21000 1778 21120 1878
rect 21696 4376 21816 4476
rect 21696 1878 21739 4376
rect 21773 1878 21816 4376
rect 21696 1778 21816 1878
rect 22392 4376 22512 4476
rect 22392 1878 22435 4376
rect 22469 1878 22512 4376
rect 22392 1778 22512 1878
rect 23088 4376 23208 4476
rect 23088 1878 23131 4376
rect 23165 1878 23208 4376
rect 23088 1778 23208 1878
rect 23784 4376 23904 4476
rect 23784 1878 23827 4376
rect 23861 1878 23904 4376
rect 23784 1778 23904 1878
rect 24480 4376 24600 4476
rect 24480 1878 24523 4376
rect 24557 1878 24600 4376
rect 24480 1778 24600 1878
rect 25296 4376 25416 4476
rect 25296 1778 25339 4376
rect 77 1735 25339 1778
rect 77 1701 220 1735
rect 25196 1701 25339 1735
rect 77 1658 25339 1701
rect 77 220 120 1658
rect 0 120 120 220
rect 916 1558 1036 1658
rect 916 220 959 1558
rect 993 220 1036 1558
rect 916 120 1036 220
rect 25296 220 25339 1658
rect 25373 220 25416 4376
rect 25296 120 25416 220
rect 0 77 25416 120
rect 0 43 40 77
rect 25376 43 25416 77
rect 0 0 25416 43
<< mvpsubdiffcont >>
rect 40 4519 25376 4553
rect 43 220 77 4376
rect 859 1878 893 4376
rect 1555 1878 1589 4376
rect 2251 1878 2285 4376
rect 2947 1878 2981 4376
rect 3643 1878 3677 4376
rect 4339 1878 4373 4376
rect 5035 1878 5069 4376
rect 5731 1878 5765 4376
rect 6427 1878 6461 4376
rect 7123 1878 7157 4376
rect 7819 1878 7853 4376
rect 8515 1878 8549 4376
rect 9211 1878 9245 4376
rect 9907 1878 9941 4376
rect 10603 1878 10637 4376
rect 11299 1878 11333 4376
rect 11995 1878 12029 4376
rect 12691 1878 12725 4376
rect 13387 1878 13421 4376
rect 14083 1878 14117 4376
rect 14779 1878 14813 4376
rect 15475 1878 15509 4376
rect 16171 1878 16205 4376
rect 16867 1878 16901 4376
rect 17563 1878 17597 4376
rect 18259 1878 18293 4376
rect 18955 1878 18989 4376
rect 19651 1878 19685 4376
rect 20347 1878 20381 4376
rect 21043 1878 21077 4376
rect 21739 1878 21773 4376
rect 22435 1878 22469 4376
rect 23131 1878 23165 4376
rect 23827 1878 23861 4376
rect 24523 1878 24557 4376
rect 220 1701 25196 1735
rect 959 220 993 1558
rect 25339 220 25373 4376
rect 40 43 25376 77
<< locali >>
rect 0 4553 25416 4596
rect 0 4519 40 4553
rect 25376 4519 25416 4553
rect 0 4476 25416 4519
rect 0 4376 120 4476
rect 0 220 43 4376
rect 77 1778 120 4376
rect 816 4376 936 4476
rect 816 1878 859 4376
rect 893 1878 936 4376
rect 816 1778 936 1878
rect 1512 4376 1632 4476
rect 1512 1878 1555 4376
rect 1589 1878 1632 4376
rect 1512 1778 1632 1878
rect 2208 4376 2328 4476
rect 2208 1878 2251 4376
rect 2285 1878 2328 4376
rect 2208 1778 2328 1878
rect 2904 4376 3024 4476
rect 2904 1878 2947 4376
rect 2981 1878 3024 4376
rect 2904 1778 3024 1878
rect 3600 4376 3720 4476
rect 3600 1878 3643 4376
rect 3677 1878 3720 4376
rect 3600 1778 3720 1878
rect 4296 4376 4416 4476
rect 4296 1878 4339 4376
rect 4373 1878 4416 4376
rect 4296 1778 4416 1878
rect 4992 4376 5112 4476
rect 4992 1878 5035 4376
rect 5069 1878 5112 4376
rect 4992 1778 5112 1878
rect 5688 4376 5808 4476
rect 5688 1878 5731 4376
rect 5765 1878 5808 4376
rect 5688 1778 5808 1878
rect 6384 4376 6504 4476
rect 6384 1878 6427 4376
rect 6461 1878 6504 4376
rect 6384 1778 6504 1878
rect 7080 4376 7200 4476
rect 7080 1878 7123 4376
rect 7157 1878 7200 4376
rect 7080 1778 7200 1878
rect 7776 4376 7896 4476
rect 7776 1878 7819 4376
rect 7853 1878 7896 4376
rect 7776 1778 7896 1878
rect 8472 4376 8592 4476
rect 8472 1878 8515 4376
rect 8549 1878 8592 4376
rect 8472 1778 8592 1878
rect 9168 4376 9288 4476
rect 9168 1878 9211 4376
rect 9245 1878 9288 4376
rect 9168 1778 9288 1878
rect 9864 4376 9984 4476
rect 9864 1878 9907 4376
rect 9941 1878 9984 4376
rect 9864 1778 9984 1878
rect 10560 4376 10680 4476
rect 10560 1878 10603 4376
rect 10637 1878 10680 4376
rect 10560 1778 10680 1878
rect 11256 4376 11376 4476
rect 11256 1878 11299 4376
rect 11333 1878 11376 4376
rect 11256 1778 11376 1878
rect 11952 4376 12072 4476
rect 11952 1878 11995 4376
rect 12029 1878 12072 4376
rect 11952 1778 12072 1878
rect 12648 4376 12768 4476
rect 12648 1878 12691 4376
rect 12725 1878 12768 4376
rect 12648 1778 12768 1878
rect 13344 4376 13464 4476
rect 13344 1878 13387 4376
rect 13421 1878 13464 4376
rect 13344 1778 13464 1878
rect 14040 4376 14160 4476
rect 14040 1878 14083 4376
rect 14117 1878 14160 4376
rect 14040 1778 14160 1878
rect 14736 4376 14856 4476
rect 14736 1878 14779 4376
rect 14813 1878 14856 4376
rect 14736 1778 14856 1878
rect 15432 4376 15552 4476
rect 15432 1878 15475 4376
rect 15509 1878 15552 4376
rect 15432 1778 15552 1878
rect 16128 4376 16248 4476
rect 16128 1878 16171 4376
rect 16205 1878 16248 4376
rect 16128 1778 16248 1878
rect 16824 4376 16944 4476
rect 16824 1878 16867 4376
rect 16901 1878 16944 4376
rect 16824 1778 16944 1878
rect 17520 4376 17640 4476
rect 17520 1878 17563 4376
rect 17597 1878 17640 4376
rect 17520 1778 17640 1878
rect 18216 4376 18336 4476
rect 18216 1878 18259 4376
rect 18293 1878 18336 4376
rect 18216 1778 18336 1878
rect 18912 4376 19032 4476
rect 18912 1878 18955 4376
rect 18989 1878 19032 4376
rect 18912 1778 19032 1878
rect 19608 4376 19728 4476
rect 19608 1878 19651 4376
rect 19685 1878 19728 4376
rect 19608 1778 19728 1878
rect 20304 4376 20424 4476
rect 20304 1878 20347 4376
rect 20381 1878 20424 4376
rect 20304 1778 20424 1878
rect 21000 4376 21120 4476
rect 21000 1878 21043 4376
rect 21077 1878 21120 4376
rect 21000 1778 21120 1878
rect 21696 4376 21816 4476
rect 21696 1878 21739 4376
rect 21773 1878 21816 4376
rect 21696 1778 21816 1878
rect 22392 4376 22512 4476
rect 22392 1878 22435 4376
rect 22469 1878 22512 4376
rect 22392 1778 22512 1878
rect 23088 4376 23208 4476
rect 23088 1878 23131 4376
rect 23165 1878 23208 4376
rect 23088 1778 23208 1878
rect 23784 4376 23904 4476
rect 23784 1878 23827 4376
rect 23861 1878 23904 4376
rect 23784 1778 23904 1878
rect 24480 4376 24600 4476
rect 24480 1878 24523 4376
rect 24557 1878 24600 4376
rect 24480 1778 24600 1878
rect 25296 4376 25416 4476
rect 25296 1778 25339 4376
rect 77 1735 25339 1778
rect 77 1701 220 1735
rect 25196 1701 25339 1735
rect 77 1658 25339 1701
rect 77 220 120 1658
rect 0 120 120 220
rect 916 1558 1036 1658
rect 916 220 959 1558
rect 993 220 1036 1558
rect 916 120 1036 220
rect 25296 220 25339 1658
rect 25373 220 25416 4376
rect 25296 120 25416 220
rect 0 77 25416 120
rect 0 43 40 77
rect 25376 43 25416 77
rect 0 0 25416 43
<< viali >>
rect 25339 4519 25373 4553
rect 25339 1701 25373 1735
rect 25339 43 25373 77
<< metal1 >>
rect 25320 4562 25392 4572
rect 25320 4510 25330 4562
rect 25382 4510 25392 4562
rect 25320 4500 25392 4510
rect 17196 4342 17268 4352
rect 17196 4290 17206 4342
rect 17258 4290 17268 4342
rect 17196 4280 17268 4290
rect 17892 4342 17964 4352
rect 17892 4290 17902 4342
rect 17954 4290 17964 4342
rect 17892 4280 17964 4290
rect 18588 4342 18660 4352
rect 18588 4290 18598 4342
rect 18650 4290 18660 4342
rect 18588 4280 18660 4290
rect 19284 4342 19356 4352
rect 19284 4290 19294 4342
rect 19346 4290 19356 4342
rect 19284 4280 19356 4290
rect 19980 4342 20052 4352
rect 19980 4290 19990 4342
rect 20042 4290 20052 4342
rect 19980 4280 20052 4290
rect 20676 4342 20748 4352
rect 20676 4290 20686 4342
rect 20738 4290 20748 4342
rect 20676 4280 20748 4290
rect 21372 4342 21444 4352
rect 21372 4290 21382 4342
rect 21434 4290 21444 4342
rect 21372 4280 21444 4290
rect 22068 4342 22140 4352
rect 22068 4290 22078 4342
rect 22130 4290 22140 4342
rect 22068 4280 22140 4290
rect 22764 4342 22836 4352
rect 22764 4290 22774 4342
rect 22826 4290 22836 4342
rect 22764 4280 22836 4290
rect 23460 4342 23532 4352
rect 23460 4290 23470 4342
rect 23522 4290 23532 4342
rect 23460 4280 23532 4290
rect 24156 4342 24228 4352
rect 24156 4290 24166 4342
rect 24218 4290 24228 4342
rect 24156 4280 24228 4290
rect 24852 4342 24924 4352
rect 24852 4290 24862 4342
rect 24914 4290 24924 4342
rect 24852 4280 24924 4290
rect 8844 4162 8916 4172
rect 8844 4110 8854 4162
rect 8906 4110 8916 4162
rect 8844 4100 8916 4110
rect 9540 4162 9612 4172
rect 9540 4110 9550 4162
rect 9602 4110 9612 4162
rect 9540 4100 9612 4110
rect 10236 4162 10308 4172
rect 10236 4110 10246 4162
rect 10298 4110 10308 4162
rect 10236 4100 10308 4110
rect 10932 4162 11004 4172
rect 10932 4110 10942 4162
rect 10994 4110 11004 4162
rect 10932 4100 11004 4110
rect 11628 4162 11700 4172
rect 11628 4110 11638 4162
rect 11690 4110 11700 4162
rect 11628 4100 11700 4110
rect 12324 4162 12396 4172
rect 12324 4110 12334 4162
rect 12386 4110 12396 4162
rect 12324 4100 12396 4110
rect 13020 4162 13092 4172
rect 13020 4110 13030 4162
rect 13082 4110 13092 4162
rect 13020 4100 13092 4110
rect 13716 4162 13788 4172
rect 13716 4110 13726 4162
rect 13778 4110 13788 4162
rect 13716 4100 13788 4110
rect 14412 4162 14484 4172
rect 14412 4110 14422 4162
rect 14474 4110 14484 4162
rect 14412 4100 14484 4110
rect 15108 4162 15180 4172
rect 15108 4110 15118 4162
rect 15170 4110 15180 4162
rect 15108 4100 15180 4110
rect 15804 4162 15876 4172
rect 15804 4110 15814 4162
rect 15866 4110 15876 4162
rect 15804 4100 15876 4110
rect 16500 4162 16572 4172
rect 16500 4110 16510 4162
rect 16562 4110 16572 4162
rect 16500 4100 16572 4110
rect 492 3982 564 3992
rect 492 3930 502 3982
rect 554 3930 564 3982
rect 492 3920 564 3930
rect 1188 3982 1260 3992
rect 1188 3930 1198 3982
rect 1250 3930 1260 3982
rect 1188 3920 1260 3930
rect 1884 3982 1956 3992
rect 1884 3930 1894 3982
rect 1946 3930 1956 3982
rect 1884 3920 1956 3930
rect 2580 3982 2652 3992
rect 2580 3930 2590 3982
rect 2642 3930 2652 3982
rect 2580 3920 2652 3930
rect 3276 3982 3348 3992
rect 3276 3930 3286 3982
rect 3338 3930 3348 3982
rect 3276 3920 3348 3930
rect 3972 3982 4044 3992
rect 3972 3930 3982 3982
rect 4034 3930 4044 3982
rect 3972 3920 4044 3930
rect 4668 3982 4740 3992
rect 4668 3930 4678 3982
rect 4730 3930 4740 3982
rect 4668 3920 4740 3930
rect 5364 3982 5436 3992
rect 5364 3930 5374 3982
rect 5426 3930 5436 3982
rect 5364 3920 5436 3930
rect 6060 3982 6132 3992
rect 6060 3930 6070 3982
rect 6122 3930 6132 3982
rect 6060 3920 6132 3930
rect 6756 3982 6828 3992
rect 6756 3930 6766 3982
rect 6818 3930 6828 3982
rect 6756 3920 6828 3930
rect 7452 3982 7524 3992
rect 7452 3930 7462 3982
rect 7514 3930 7524 3982
rect 7452 3920 7524 3930
rect 8148 3982 8220 3992
rect 8148 3930 8158 3982
rect 8210 3930 8220 3982
rect 8148 3920 8220 3930
rect 498 3716 558 3920
rect 1194 3716 1254 3920
rect 1890 3716 1950 3920
rect 2586 3716 2646 3920
rect 3282 3716 3342 3920
rect 3978 3716 4038 3920
rect 4674 3716 4734 3920
rect 5370 3716 5430 3920
rect 6066 3716 6126 3920
rect 6762 3716 6822 3920
rect 7458 3716 7518 3920
rect 8154 3716 8214 3920
rect 8850 3716 8910 4100
rect 9546 3716 9606 4100
rect 10242 3716 10302 4100
rect 10938 3716 10998 4100
rect 11634 3716 11694 4100
rect 12330 3716 12390 4100
rect 13026 3716 13086 4100
rect 13722 3716 13782 4100
rect 14418 3716 14478 4100
rect 15114 3716 15174 4100
rect 15810 3716 15870 4100
rect 16506 3716 16566 4100
rect 17202 3716 17262 4280
rect 17898 3716 17958 4280
rect 18594 3716 18654 4280
rect 19290 3716 19350 4280
rect 19986 3716 20046 4280
rect 20682 3716 20742 4280
rect 21378 3716 21438 4280
rect 22074 3716 22134 4280
rect 22770 3716 22830 4280
rect 23466 3716 23526 4280
rect 24162 3716 24222 4280
rect 24858 3716 24918 4280
rect 399 2514 459 2738
rect 393 2504 465 2514
rect 393 2452 403 2504
rect 455 2452 465 2504
rect 393 2442 465 2452
rect 597 2334 657 2738
rect 1095 2514 1155 2738
rect 1089 2504 1161 2514
rect 1089 2452 1099 2504
rect 1151 2452 1161 2504
rect 1089 2442 1161 2452
rect 1293 2334 1353 2738
rect 1791 2514 1851 2738
rect 1785 2504 1857 2514
rect 1785 2452 1795 2504
rect 1847 2452 1857 2504
rect 1785 2442 1857 2452
rect 1989 2334 2049 2738
rect 2487 2514 2547 2738
rect 2481 2504 2553 2514
rect 2481 2452 2491 2504
rect 2543 2452 2553 2504
rect 2481 2442 2553 2452
rect 2685 2334 2745 2738
rect 3183 2514 3243 2738
rect 3177 2504 3249 2514
rect 3177 2452 3187 2504
rect 3239 2452 3249 2504
rect 3177 2442 3249 2452
rect 3381 2334 3441 2738
rect 3879 2514 3939 2738
rect 3873 2504 3945 2514
rect 3873 2452 3883 2504
rect 3935 2452 3945 2504
rect 3873 2442 3945 2452
rect 4077 2334 4137 2738
rect 4575 2514 4635 2738
rect 4569 2504 4641 2514
rect 4569 2452 4579 2504
rect 4631 2452 4641 2504
rect 4569 2442 4641 2452
rect 4773 2334 4833 2738
rect 5271 2514 5331 2738
rect 5265 2504 5337 2514
rect 5265 2452 5275 2504
rect 5327 2452 5337 2504
rect 5265 2442 5337 2452
rect 5469 2334 5529 2738
rect 5967 2514 6027 2738
rect 5961 2504 6033 2514
rect 5961 2452 5971 2504
rect 6023 2452 6033 2504
rect 5961 2442 6033 2452
rect 6165 2334 6225 2738
rect 6663 2514 6723 2738
rect 6657 2504 6729 2514
rect 6657 2452 6667 2504
rect 6719 2452 6729 2504
rect 6657 2442 6729 2452
rect 6861 2334 6921 2738
rect 7359 2514 7419 2738
rect 7353 2504 7425 2514
rect 7353 2452 7363 2504
rect 7415 2452 7425 2504
rect 7353 2442 7425 2452
rect 7557 2334 7617 2738
rect 8055 2514 8115 2738
rect 8049 2504 8121 2514
rect 8049 2452 8059 2504
rect 8111 2452 8121 2504
rect 8049 2442 8121 2452
rect 8253 2334 8313 2738
rect 591 2324 663 2334
rect 591 2272 601 2324
rect 653 2272 663 2324
rect 591 2262 663 2272
rect 1287 2324 1359 2334
rect 1287 2272 1297 2324
rect 1349 2272 1359 2324
rect 1287 2262 1359 2272
rect 1983 2324 2055 2334
rect 1983 2272 1993 2324
rect 2045 2272 2055 2324
rect 1983 2262 2055 2272
rect 2679 2324 2751 2334
rect 2679 2272 2689 2324
rect 2741 2272 2751 2324
rect 2679 2262 2751 2272
rect 3375 2324 3447 2334
rect 3375 2272 3385 2324
rect 3437 2272 3447 2324
rect 3375 2262 3447 2272
rect 4071 2324 4143 2334
rect 4071 2272 4081 2324
rect 4133 2272 4143 2324
rect 4071 2262 4143 2272
rect 4767 2324 4839 2334
rect 4767 2272 4777 2324
rect 4829 2272 4839 2324
rect 4767 2262 4839 2272
rect 5463 2324 5535 2334
rect 5463 2272 5473 2324
rect 5525 2272 5535 2324
rect 5463 2262 5535 2272
rect 6159 2324 6231 2334
rect 6159 2272 6169 2324
rect 6221 2272 6231 2324
rect 6159 2262 6231 2272
rect 6855 2324 6927 2334
rect 6855 2272 6865 2324
rect 6917 2272 6927 2324
rect 6855 2262 6927 2272
rect 7551 2324 7623 2334
rect 7551 2272 7561 2324
rect 7613 2272 7623 2324
rect 7551 2262 7623 2272
rect 8247 2324 8319 2334
rect 8247 2272 8257 2324
rect 8309 2272 8319 2324
rect 8247 2262 8319 2272
rect 8751 2154 8811 2738
rect 8949 2514 9009 2738
rect 8943 2504 9015 2514
rect 8943 2452 8953 2504
rect 9005 2452 9015 2504
rect 8943 2442 9015 2452
rect 9447 2154 9507 2738
rect 9645 2514 9705 2738
rect 9639 2504 9711 2514
rect 9639 2452 9649 2504
rect 9701 2452 9711 2504
rect 9639 2442 9711 2452
rect 10143 2154 10203 2738
rect 10341 2514 10401 2738
rect 10335 2504 10407 2514
rect 10335 2452 10345 2504
rect 10397 2452 10407 2504
rect 10335 2442 10407 2452
rect 10839 2154 10899 2738
rect 11037 2514 11097 2738
rect 11031 2504 11103 2514
rect 11031 2452 11041 2504
rect 11093 2452 11103 2504
rect 11031 2442 11103 2452
rect 11535 2154 11595 2738
rect 11733 2514 11793 2738
rect 11727 2504 11799 2514
rect 11727 2452 11737 2504
rect 11789 2452 11799 2504
rect 11727 2442 11799 2452
rect 12231 2154 12291 2738
rect 12429 2514 12489 2738
rect 12423 2504 12495 2514
rect 12423 2452 12433 2504
rect 12485 2452 12495 2504
rect 12423 2442 12495 2452
rect 12927 2154 12987 2738
rect 13125 2514 13185 2738
rect 13119 2504 13191 2514
rect 13119 2452 13129 2504
rect 13181 2452 13191 2504
rect 13119 2442 13191 2452
rect 13623 2154 13683 2738
rect 13821 2514 13881 2738
rect 13815 2504 13887 2514
rect 13815 2452 13825 2504
rect 13877 2452 13887 2504
rect 13815 2442 13887 2452
rect 14319 2154 14379 2738
rect 14517 2514 14577 2738
rect 14511 2504 14583 2514
rect 14511 2452 14521 2504
rect 14573 2452 14583 2504
rect 14511 2442 14583 2452
rect 15015 2154 15075 2738
rect 15213 2514 15273 2738
rect 15207 2504 15279 2514
rect 15207 2452 15217 2504
rect 15269 2452 15279 2504
rect 15207 2442 15279 2452
rect 15711 2154 15771 2738
rect 15909 2514 15969 2738
rect 15903 2504 15975 2514
rect 15903 2452 15913 2504
rect 15965 2452 15975 2504
rect 15903 2442 15975 2452
rect 16407 2154 16467 2738
rect 16605 2514 16665 2738
rect 16599 2504 16671 2514
rect 16599 2452 16609 2504
rect 16661 2452 16671 2504
rect 16599 2442 16671 2452
rect 8745 2144 8817 2154
rect 8745 2092 8755 2144
rect 8807 2092 8817 2144
rect 8745 2082 8817 2092
rect 9441 2144 9513 2154
rect 9441 2092 9451 2144
rect 9503 2092 9513 2144
rect 9441 2082 9513 2092
rect 10137 2144 10209 2154
rect 10137 2092 10147 2144
rect 10199 2092 10209 2144
rect 10137 2082 10209 2092
rect 10833 2144 10905 2154
rect 10833 2092 10843 2144
rect 10895 2092 10905 2144
rect 10833 2082 10905 2092
rect 11529 2144 11601 2154
rect 11529 2092 11539 2144
rect 11591 2092 11601 2144
rect 11529 2082 11601 2092
rect 12225 2144 12297 2154
rect 12225 2092 12235 2144
rect 12287 2092 12297 2144
rect 12225 2082 12297 2092
rect 12921 2144 12993 2154
rect 12921 2092 12931 2144
rect 12983 2092 12993 2144
rect 12921 2082 12993 2092
rect 13617 2144 13689 2154
rect 13617 2092 13627 2144
rect 13679 2092 13689 2144
rect 13617 2082 13689 2092
rect 14313 2144 14385 2154
rect 14313 2092 14323 2144
rect 14375 2092 14385 2144
rect 14313 2082 14385 2092
rect 15009 2144 15081 2154
rect 15009 2092 15019 2144
rect 15071 2092 15081 2144
rect 15009 2082 15081 2092
rect 15705 2144 15777 2154
rect 15705 2092 15715 2144
rect 15767 2092 15777 2144
rect 15705 2082 15777 2092
rect 16401 2144 16473 2154
rect 16401 2092 16411 2144
rect 16463 2092 16473 2144
rect 16401 2082 16473 2092
rect 17103 1974 17163 2738
rect 17301 2154 17361 2738
rect 17295 2144 17367 2154
rect 17295 2092 17305 2144
rect 17357 2092 17367 2144
rect 17295 2082 17367 2092
rect 17799 1974 17859 2738
rect 17997 2154 18057 2738
rect 17991 2144 18063 2154
rect 17991 2092 18001 2144
rect 18053 2092 18063 2144
rect 17991 2082 18063 2092
rect 18495 1974 18555 2738
rect 18693 2154 18753 2738
rect 18687 2144 18759 2154
rect 18687 2092 18697 2144
rect 18749 2092 18759 2144
rect 18687 2082 18759 2092
rect 19191 1974 19251 2738
rect 19389 2154 19449 2738
rect 19383 2144 19455 2154
rect 19383 2092 19393 2144
rect 19445 2092 19455 2144
rect 19383 2082 19455 2092
rect 19887 1974 19947 2738
rect 20085 2154 20145 2738
rect 20079 2144 20151 2154
rect 20079 2092 20089 2144
rect 20141 2092 20151 2144
rect 20079 2082 20151 2092
rect 20583 1974 20643 2738
rect 20781 2154 20841 2738
rect 20775 2144 20847 2154
rect 20775 2092 20785 2144
rect 20837 2092 20847 2144
rect 20775 2082 20847 2092
rect 21279 1974 21339 2738
rect 21477 2154 21537 2738
rect 21471 2144 21543 2154
rect 21471 2092 21481 2144
rect 21533 2092 21543 2144
rect 21471 2082 21543 2092
rect 21975 1974 22035 2738
rect 22173 2154 22233 2738
rect 22167 2144 22239 2154
rect 22167 2092 22177 2144
rect 22229 2092 22239 2144
rect 22167 2082 22239 2092
rect 22671 1974 22731 2738
rect 22869 2154 22929 2738
rect 22863 2144 22935 2154
rect 22863 2092 22873 2144
rect 22925 2092 22935 2144
rect 22863 2082 22935 2092
rect 23367 1974 23427 2738
rect 23565 2154 23625 2738
rect 23559 2144 23631 2154
rect 23559 2092 23569 2144
rect 23621 2092 23631 2144
rect 23559 2082 23631 2092
rect 24063 1974 24123 2738
rect 24261 2154 24321 2738
rect 24255 2144 24327 2154
rect 24255 2092 24265 2144
rect 24317 2092 24327 2144
rect 24255 2082 24327 2092
rect 24759 1974 24819 2738
rect 24957 2154 25017 2738
rect 24951 2144 25023 2154
rect 24951 2092 24961 2144
rect 25013 2092 25023 2144
rect 24951 2082 25023 2092
rect 17097 1964 17169 1974
rect 17097 1912 17107 1964
rect 17159 1912 17169 1964
rect 17097 1902 17169 1912
rect 17793 1964 17865 1974
rect 17793 1912 17803 1964
rect 17855 1912 17865 1964
rect 17793 1902 17865 1912
rect 18489 1964 18561 1974
rect 18489 1912 18499 1964
rect 18551 1912 18561 1964
rect 18489 1902 18561 1912
rect 19185 1964 19257 1974
rect 19185 1912 19195 1964
rect 19247 1912 19257 1964
rect 19185 1902 19257 1912
rect 19881 1964 19953 1974
rect 19881 1912 19891 1964
rect 19943 1912 19953 1964
rect 19881 1902 19953 1912
rect 20577 1964 20649 1974
rect 20577 1912 20587 1964
rect 20639 1912 20649 1964
rect 20577 1902 20649 1912
rect 21273 1964 21345 1974
rect 21273 1912 21283 1964
rect 21335 1912 21345 1964
rect 21273 1902 21345 1912
rect 21969 1964 22041 1974
rect 21969 1912 21979 1964
rect 22031 1912 22041 1964
rect 21969 1902 22041 1912
rect 22665 1964 22737 1974
rect 22665 1912 22675 1964
rect 22727 1912 22737 1964
rect 22665 1902 22737 1912
rect 23361 1964 23433 1974
rect 23361 1912 23371 1964
rect 23423 1912 23433 1964
rect 23361 1902 23433 1912
rect 24057 1964 24129 1974
rect 24057 1912 24067 1964
rect 24119 1912 24129 1964
rect 24057 1902 24129 1912
rect 24753 1964 24825 1974
rect 24753 1912 24763 1964
rect 24815 1912 24825 1964
rect 24753 1902 24825 1912
rect 25320 1744 25392 1754
rect 25320 1692 25330 1744
rect 25382 1692 25392 1744
rect 25320 1682 25392 1692
rect 1338 1524 1410 1534
rect 1338 1472 1348 1524
rect 1400 1472 1410 1524
rect 1338 1462 1410 1472
rect 542 1344 614 1354
rect 542 1292 552 1344
rect 604 1292 614 1344
rect 542 1282 614 1292
rect 548 1078 608 1282
rect 1344 1078 1404 1462
rect 399 676 459 900
rect 393 666 465 676
rect 393 614 403 666
rect 455 614 465 666
rect 393 604 465 614
rect 697 496 757 900
rect 1195 676 1255 900
rect 1189 666 1261 676
rect 1189 614 1199 666
rect 1251 614 1261 666
rect 1189 604 1261 614
rect 691 486 763 496
rect 691 434 701 486
rect 753 434 763 486
rect 691 424 763 434
rect 1493 316 1553 900
rect 1487 306 1559 316
rect 1487 254 1497 306
rect 1549 254 1559 306
rect 1487 244 1559 254
rect 25320 86 25392 96
rect 25320 34 25330 86
rect 25382 34 25392 86
rect 25320 24 25392 34
<< via1 >>
rect 25330 4553 25382 4562
rect 25330 4519 25339 4553
rect 25339 4519 25373 4553
rect 25373 4519 25382 4553
rect 25330 4510 25382 4519
rect 17206 4290 17258 4342
rect 17902 4290 17954 4342
rect 18598 4290 18650 4342
rect 19294 4290 19346 4342
rect 19990 4290 20042 4342
rect 20686 4290 20738 4342
rect 21382 4290 21434 4342
rect 22078 4290 22130 4342
rect 22774 4290 22826 4342
rect 23470 4290 23522 4342
rect 24166 4290 24218 4342
rect 24862 4290 24914 4342
rect 8854 4110 8906 4162
rect 9550 4110 9602 4162
rect 10246 4110 10298 4162
rect 10942 4110 10994 4162
rect 11638 4110 11690 4162
rect 12334 4110 12386 4162
rect 13030 4110 13082 4162
rect 13726 4110 13778 4162
rect 14422 4110 14474 4162
rect 15118 4110 15170 4162
rect 15814 4110 15866 4162
rect 16510 4110 16562 4162
rect 502 3930 554 3982
rect 1198 3930 1250 3982
rect 1894 3930 1946 3982
rect 2590 3930 2642 3982
rect 3286 3930 3338 3982
rect 3982 3930 4034 3982
rect 4678 3930 4730 3982
rect 5374 3930 5426 3982
rect 6070 3930 6122 3982
rect 6766 3930 6818 3982
rect 7462 3930 7514 3982
rect 8158 3930 8210 3982
rect 403 2452 455 2504
rect 1099 2452 1151 2504
rect 1795 2452 1847 2504
rect 2491 2452 2543 2504
rect 3187 2452 3239 2504
rect 3883 2452 3935 2504
rect 4579 2452 4631 2504
rect 5275 2452 5327 2504
rect 5971 2452 6023 2504
rect 6667 2452 6719 2504
rect 7363 2452 7415 2504
rect 8059 2452 8111 2504
rect 601 2272 653 2324
rect 1297 2272 1349 2324
rect 1993 2272 2045 2324
rect 2689 2272 2741 2324
rect 3385 2272 3437 2324
rect 4081 2272 4133 2324
rect 4777 2272 4829 2324
rect 5473 2272 5525 2324
rect 6169 2272 6221 2324
rect 6865 2272 6917 2324
rect 7561 2272 7613 2324
rect 8257 2272 8309 2324
rect 8953 2452 9005 2504
rect 9649 2452 9701 2504
rect 10345 2452 10397 2504
rect 11041 2452 11093 2504
rect 11737 2452 11789 2504
rect 12433 2452 12485 2504
rect 13129 2452 13181 2504
rect 13825 2452 13877 2504
rect 14521 2452 14573 2504
rect 15217 2452 15269 2504
rect 15913 2452 15965 2504
rect 16609 2452 16661 2504
rect 8755 2092 8807 2144
rect 9451 2092 9503 2144
rect 10147 2092 10199 2144
rect 10843 2092 10895 2144
rect 11539 2092 11591 2144
rect 12235 2092 12287 2144
rect 12931 2092 12983 2144
rect 13627 2092 13679 2144
rect 14323 2092 14375 2144
rect 15019 2092 15071 2144
rect 15715 2092 15767 2144
rect 16411 2092 16463 2144
rect 17305 2092 17357 2144
rect 18001 2092 18053 2144
rect 18697 2092 18749 2144
rect 19393 2092 19445 2144
rect 20089 2092 20141 2144
rect 20785 2092 20837 2144
rect 21481 2092 21533 2144
rect 22177 2092 22229 2144
rect 22873 2092 22925 2144
rect 23569 2092 23621 2144
rect 24265 2092 24317 2144
rect 24961 2092 25013 2144
rect 17107 1912 17159 1964
rect 17803 1912 17855 1964
rect 18499 1912 18551 1964
rect 19195 1912 19247 1964
rect 19891 1912 19943 1964
rect 20587 1912 20639 1964
rect 21283 1912 21335 1964
rect 21979 1912 22031 1964
rect 22675 1912 22727 1964
rect 23371 1912 23423 1964
rect 24067 1912 24119 1964
rect 24763 1912 24815 1964
rect 25330 1735 25382 1744
rect 25330 1701 25339 1735
rect 25339 1701 25373 1735
rect 25373 1701 25382 1735
rect 25330 1692 25382 1701
rect 1348 1472 1400 1524
rect 552 1292 604 1344
rect 403 614 455 666
rect 1199 614 1251 666
rect 701 434 753 486
rect 1497 254 1549 306
rect 25330 77 25382 86
rect 25330 43 25339 77
rect 25339 43 25373 77
rect 25373 43 25382 77
rect 25330 34 25382 43
<< metal2 >>
rect 25356 4572 25416 4586
rect 25320 4562 25416 4572
rect 25320 4510 25330 4562
rect 25382 4510 25416 4562
rect 25320 4500 25416 4510
rect 25356 4486 25416 4500
rect 17196 4346 17268 4352
rect 17892 4346 17964 4352
rect 18588 4346 18660 4352
rect 19284 4346 19356 4352
rect 19980 4346 20052 4352
rect 20676 4346 20748 4352
rect 21372 4346 21444 4352
rect 22068 4346 22140 4352
rect 22764 4346 22836 4352
rect 23460 4346 23532 4352
rect 24156 4346 24228 4352
rect 24852 4346 24924 4352
rect 17172 4342 25416 4346
rect 17172 4290 17206 4342
rect 17258 4290 17902 4342
rect 17954 4290 18598 4342
rect 18650 4290 19294 4342
rect 19346 4290 19990 4342
rect 20042 4290 20686 4342
rect 20738 4290 21382 4342
rect 21434 4290 22078 4342
rect 22130 4290 22774 4342
rect 22826 4290 23470 4342
rect 23522 4290 24166 4342
rect 24218 4290 24862 4342
rect 24914 4290 25416 4342
rect 17172 4286 25416 4290
rect 17196 4280 17268 4286
rect 17892 4280 17964 4286
rect 18588 4280 18660 4286
rect 19284 4280 19356 4286
rect 19980 4280 20052 4286
rect 20676 4280 20748 4286
rect 21372 4280 21444 4286
rect 22068 4280 22140 4286
rect 22764 4280 22836 4286
rect 23460 4280 23532 4286
rect 24156 4280 24228 4286
rect 24852 4280 24924 4286
rect 8844 4166 8916 4172
rect 9540 4166 9612 4172
rect 10236 4166 10308 4172
rect 10932 4166 11004 4172
rect 11628 4166 11700 4172
rect 12324 4166 12396 4172
rect 13020 4166 13092 4172
rect 13716 4166 13788 4172
rect 14412 4166 14484 4172
rect 15108 4166 15180 4172
rect 15804 4166 15876 4172
rect 16500 4166 16572 4172
rect 8820 4162 25416 4166
rect 8820 4110 8854 4162
rect 8906 4110 9550 4162
rect 9602 4110 10246 4162
rect 10298 4110 10942 4162
rect 10994 4110 11638 4162
rect 11690 4110 12334 4162
rect 12386 4110 13030 4162
rect 13082 4110 13726 4162
rect 13778 4110 14422 4162
rect 14474 4110 15118 4162
rect 15170 4110 15814 4162
rect 15866 4110 16510 4162
rect 16562 4110 25416 4162
rect 8820 4106 25416 4110
rect 8844 4100 8916 4106
rect 9540 4100 9612 4106
rect 10236 4100 10308 4106
rect 10932 4100 11004 4106
rect 11628 4100 11700 4106
rect 12324 4100 12396 4106
rect 13020 4100 13092 4106
rect 13716 4100 13788 4106
rect 14412 4100 14484 4106
rect 15108 4100 15180 4106
rect 15804 4100 15876 4106
rect 16500 4100 16572 4106
rect 492 3986 564 3992
rect 1188 3986 1260 3992
rect 1884 3986 1956 3992
rect 2580 3986 2652 3992
rect 3276 3986 3348 3992
rect 3972 3986 4044 3992
rect 4668 3986 4740 3992
rect 5364 3986 5436 3992
rect 6060 3986 6132 3992
rect 6756 3986 6828 3992
rect 7452 3986 7524 3992
rect 8148 3986 8220 3992
rect 468 3982 25416 3986
rect 468 3930 502 3982
rect 554 3930 1198 3982
rect 1250 3930 1894 3982
rect 1946 3930 2590 3982
rect 2642 3930 3286 3982
rect 3338 3930 3982 3982
rect 4034 3930 4678 3982
rect 4730 3930 5374 3982
rect 5426 3930 6070 3982
rect 6122 3930 6766 3982
rect 6818 3930 7462 3982
rect 7514 3930 8158 3982
rect 8210 3930 25416 3982
rect 468 3926 25416 3930
rect 492 3920 564 3926
rect 1188 3920 1260 3926
rect 1884 3920 1956 3926
rect 2580 3920 2652 3926
rect 3276 3920 3348 3926
rect 3972 3920 4044 3926
rect 4668 3920 4740 3926
rect 5364 3920 5436 3926
rect 6060 3920 6132 3926
rect 6756 3920 6828 3926
rect 7452 3920 7524 3926
rect 8148 3920 8220 3926
rect 393 2508 465 2514
rect 1089 2508 1161 2514
rect 1785 2508 1857 2514
rect 2481 2508 2553 2514
rect 3177 2508 3249 2514
rect 3873 2508 3945 2514
rect 4569 2508 4641 2514
rect 5265 2508 5337 2514
rect 5961 2508 6033 2514
rect 6657 2508 6729 2514
rect 7353 2508 7425 2514
rect 8049 2508 8121 2514
rect 8943 2508 9015 2514
rect 9639 2508 9711 2514
rect 10335 2508 10407 2514
rect 11031 2508 11103 2514
rect 11727 2508 11799 2514
rect 12423 2508 12495 2514
rect 13119 2508 13191 2514
rect 13815 2508 13887 2514
rect 14511 2508 14583 2514
rect 15207 2508 15279 2514
rect 15903 2508 15975 2514
rect 16599 2508 16671 2514
rect 369 2504 25416 2508
rect 369 2452 403 2504
rect 455 2452 1099 2504
rect 1151 2452 1795 2504
rect 1847 2452 2491 2504
rect 2543 2452 3187 2504
rect 3239 2452 3883 2504
rect 3935 2452 4579 2504
rect 4631 2452 5275 2504
rect 5327 2452 5971 2504
rect 6023 2452 6667 2504
rect 6719 2452 7363 2504
rect 7415 2452 8059 2504
rect 8111 2452 8953 2504
rect 9005 2452 9649 2504
rect 9701 2452 10345 2504
rect 10397 2452 11041 2504
rect 11093 2452 11737 2504
rect 11789 2452 12433 2504
rect 12485 2452 13129 2504
rect 13181 2452 13825 2504
rect 13877 2452 14521 2504
rect 14573 2452 15217 2504
rect 15269 2452 15913 2504
rect 15965 2452 16609 2504
rect 16661 2452 25416 2504
rect 369 2448 25416 2452
rect 393 2442 465 2448
rect 1089 2442 1161 2448
rect 1785 2442 1857 2448
rect 2481 2442 2553 2448
rect 3177 2442 3249 2448
rect 3873 2442 3945 2448
rect 4569 2442 4641 2448
rect 5265 2442 5337 2448
rect 5961 2442 6033 2448
rect 6657 2442 6729 2448
rect 7353 2442 7425 2448
rect 8049 2442 8121 2448
rect 8943 2442 9015 2448
rect 9639 2442 9711 2448
rect 10335 2442 10407 2448
rect 11031 2442 11103 2448
rect 11727 2442 11799 2448
rect 12423 2442 12495 2448
rect 13119 2442 13191 2448
rect 13815 2442 13887 2448
rect 14511 2442 14583 2448
rect 15207 2442 15279 2448
rect 15903 2442 15975 2448
rect 16599 2442 16671 2448
rect 591 2328 663 2334
rect 1287 2328 1359 2334
rect 1983 2328 2055 2334
rect 2679 2328 2751 2334
rect 3375 2328 3447 2334
rect 4071 2328 4143 2334
rect 4767 2328 4839 2334
rect 5463 2328 5535 2334
rect 6159 2328 6231 2334
rect 6855 2328 6927 2334
rect 7551 2328 7623 2334
rect 8247 2328 8319 2334
rect 567 2324 25416 2328
rect 567 2272 601 2324
rect 653 2272 1297 2324
rect 1349 2272 1993 2324
rect 2045 2272 2689 2324
rect 2741 2272 3385 2324
rect 3437 2272 4081 2324
rect 4133 2272 4777 2324
rect 4829 2272 5473 2324
rect 5525 2272 6169 2324
rect 6221 2272 6865 2324
rect 6917 2272 7561 2324
rect 7613 2272 8257 2324
rect 8309 2272 25416 2324
rect 567 2268 25416 2272
rect 591 2262 663 2268
rect 1287 2262 1359 2268
rect 1983 2262 2055 2268
rect 2679 2262 2751 2268
rect 3375 2262 3447 2268
rect 4071 2262 4143 2268
rect 4767 2262 4839 2268
rect 5463 2262 5535 2268
rect 6159 2262 6231 2268
rect 6855 2262 6927 2268
rect 7551 2262 7623 2268
rect 8247 2262 8319 2268
rect 8745 2148 8817 2154
rect 9441 2148 9513 2154
rect 10137 2148 10209 2154
rect 10833 2148 10905 2154
rect 11529 2148 11601 2154
rect 12225 2148 12297 2154
rect 12921 2148 12993 2154
rect 13617 2148 13689 2154
rect 14313 2148 14385 2154
rect 15009 2148 15081 2154
rect 15705 2148 15777 2154
rect 16401 2148 16473 2154
rect 17295 2148 17367 2154
rect 17991 2148 18063 2154
rect 18687 2148 18759 2154
rect 19383 2148 19455 2154
rect 20079 2148 20151 2154
rect 20775 2148 20847 2154
rect 21471 2148 21543 2154
rect 22167 2148 22239 2154
rect 22863 2148 22935 2154
rect 23559 2148 23631 2154
rect 24255 2148 24327 2154
rect 24951 2148 25023 2154
rect 8721 2144 25416 2148
rect 8721 2092 8755 2144
rect 8807 2092 9451 2144
rect 9503 2092 10147 2144
rect 10199 2092 10843 2144
rect 10895 2092 11539 2144
rect 11591 2092 12235 2144
rect 12287 2092 12931 2144
rect 12983 2092 13627 2144
rect 13679 2092 14323 2144
rect 14375 2092 15019 2144
rect 15071 2092 15715 2144
rect 15767 2092 16411 2144
rect 16463 2092 17305 2144
rect 17357 2092 18001 2144
rect 18053 2092 18697 2144
rect 18749 2092 19393 2144
rect 19445 2092 20089 2144
rect 20141 2092 20785 2144
rect 20837 2092 21481 2144
rect 21533 2092 22177 2144
rect 22229 2092 22873 2144
rect 22925 2092 23569 2144
rect 23621 2092 24265 2144
rect 24317 2092 24961 2144
rect 25013 2092 25416 2144
rect 8721 2088 25416 2092
rect 8745 2082 8817 2088
rect 9441 2082 9513 2088
rect 10137 2082 10209 2088
rect 10833 2082 10905 2088
rect 11529 2082 11601 2088
rect 12225 2082 12297 2088
rect 12921 2082 12993 2088
rect 13617 2082 13689 2088
rect 14313 2082 14385 2088
rect 15009 2082 15081 2088
rect 15705 2082 15777 2088
rect 16401 2082 16473 2088
rect 17295 2082 17367 2088
rect 17991 2082 18063 2088
rect 18687 2082 18759 2088
rect 19383 2082 19455 2088
rect 20079 2082 20151 2088
rect 20775 2082 20847 2088
rect 21471 2082 21543 2088
rect 22167 2082 22239 2088
rect 22863 2082 22935 2088
rect 23559 2082 23631 2088
rect 24255 2082 24327 2088
rect 24951 2082 25023 2088
rect 17073 1964 25416 1988
rect 17073 1912 17107 1964
rect 17159 1912 17803 1964
rect 17855 1912 18499 1964
rect 18551 1912 19195 1964
rect 19247 1912 19891 1964
rect 19943 1912 20587 1964
rect 20639 1912 21283 1964
rect 21335 1912 21979 1964
rect 22031 1912 22675 1964
rect 22727 1912 23371 1964
rect 23423 1912 24067 1964
rect 24119 1912 24763 1964
rect 24815 1912 25416 1964
rect 17073 1888 25416 1912
rect 25356 1754 25416 1768
rect 25320 1744 25416 1754
rect 25320 1692 25330 1744
rect 25382 1692 25416 1744
rect 25320 1682 25416 1692
rect 25356 1668 25416 1682
rect 1338 1528 1410 1534
rect 1314 1524 25416 1528
rect 1314 1472 1348 1524
rect 1400 1472 25416 1524
rect 1314 1468 25416 1472
rect 1338 1462 1410 1468
rect 542 1348 614 1354
rect 518 1344 25416 1348
rect 518 1292 552 1344
rect 604 1292 25416 1344
rect 518 1288 25416 1292
rect 542 1282 614 1288
rect 369 666 25416 690
rect 369 614 403 666
rect 455 614 1199 666
rect 1251 614 25416 666
rect 369 590 25416 614
rect 691 490 763 496
rect 667 486 25416 490
rect 667 434 701 486
rect 753 434 25416 486
rect 667 430 25416 434
rect 691 424 763 430
rect 1487 310 1559 316
rect 1463 306 25416 310
rect 1463 254 1497 306
rect 1549 254 25416 306
rect 1463 250 25416 254
rect 1487 244 1559 250
rect 25356 96 25416 110
rect 25320 86 25416 96
rect 25320 34 25330 86
rect 25382 34 25416 86
rect 25320 24 25416 34
rect 25356 10 25416 24
use bg_nfet_w1_l1  MNI0_0
timestamp 1700000000
transform 1 0 578 0 1 971
box -158 -157 158 157
use bg_nfet_w1_l1  MNI1_1
timestamp 1700000000
transform 1 0 1374 0 1 971
box -158 -157 158 157
use bg_nfet_w5_l0p5  MSW1_26
timestamp 1700000000
transform 1 0 17232 0 1 3209
box -108 -557 108 557
use bg_nfet_w5_l0p5  MSW1_27
timestamp 1700000000
transform 1 0 17928 0 1 3209
box -108 -557 108 557
use bg_nfet_w5_l0p5  MSW1_28
timestamp 1700000000
transform 1 0 18624 0 1 3209
box -108 -557 108 557
use bg_nfet_w5_l0p5  MSW1_29
timestamp 1700000000
transform 1 0 19320 0 1 3209
box -108 -557 108 557
use bg_nfet_w5_l0p5  MSW1_30
timestamp 1700000000
transform 1 0 20016 0 1 3209
box -108 -557 108 557
use bg_nfet_w5_l0p5  MSW1_31
timestamp 1700000000
transform 1 0 20712 0 1 3209
box -108 -557 108 557
use bg_nfet_w5_l0p5  MSW1_32
timestamp 1700000000
transform 1 0 21408 0 1 3209
box -108 -557 108 557
use bg_nfet_w5_l0p5  MSW1_33
timestamp 1700000000
transform 1 0 22104 0 1 3209
box -108 -557 108 557
use bg_nfet_w5_l0p5  MSW1_34
timestamp 1700000000
transform 1 0 22800 0 1 3209
box -108 -557 108 557
use bg_nfet_w5_l0p5  MSW1_35
timestamp 1700000000
transform 1 0 23496 0 1 3209
box -108 -557 108 557
use bg_nfet_w5_l0p5  MSW1_36
timestamp 1700000000
transform 1 0 24192 0 1 3209
box -108 -557 108 557
use bg_nfet_w5_l0p5  MSW1_37
timestamp 1700000000
transform 1 0 24888 0 1 3209
box -108 -557 108 557
use bg_nfet_w5_l0p5  MSW2_14
timestamp 1700000000
transform 1 0 8880 0 1 3209
box -108 -557 108 557
use bg_nfet_w5_l0p5  MSW2_15
timestamp 1700000000
transform 1 0 9576 0 1 3209
box -108 -557 108 557
use bg_nfet_w5_l0p5  MSW2_16
timestamp 1700000000
transform 1 0 10272 0 1 3209
box -108 -557 108 557
use bg_nfet_w5_l0p5  MSW2_17
timestamp 1700000000
transform 1 0 10968 0 1 3209
box -108 -557 108 557
use bg_nfet_w5_l0p5  MSW2_18
timestamp 1700000000
transform 1 0 11664 0 1 3209
box -108 -557 108 557
use bg_nfet_w5_l0p5  MSW2_19
timestamp 1700000000
transform 1 0 12360 0 1 3209
box -108 -557 108 557
use bg_nfet_w5_l0p5  MSW2_20
timestamp 1700000000
transform 1 0 13056 0 1 3209
box -108 -557 108 557
use bg_nfet_w5_l0p5  MSW2_21
timestamp 1700000000
transform 1 0 13752 0 1 3209
box -108 -557 108 557
use bg_nfet_w5_l0p5  MSW2_22
timestamp 1700000000
transform 1 0 14448 0 1 3209
box -108 -557 108 557
use bg_nfet_w5_l0p5  MSW2_23
timestamp 1700000000
transform 1 0 15144 0 1 3209
box -108 -557 108 557
use bg_nfet_w5_l0p5  MSW2_24
timestamp 1700000000
transform 1 0 15840 0 1 3209
box -108 -557 108 557
use bg_nfet_w5_l0p5  MSW2_25
timestamp 1700000000
transform 1 0 16536 0 1 3209
box -108 -557 108 557
use bg_nfet_w5_l0p5  MSW4_2
timestamp 1700000000
transform 1 0 528 0 1 3209
box -108 -557 108 557
use bg_nfet_w5_l0p5  MSW4_3
timestamp 1700000000
transform 1 0 1224 0 1 3209
box -108 -557 108 557
use bg_nfet_w5_l0p5  MSW4_4
timestamp 1700000000
transform 1 0 1920 0 1 3209
box -108 -557 108 557
use bg_nfet_w5_l0p5  MSW4_5
timestamp 1700000000
transform 1 0 2616 0 1 3209
box -108 -557 108 557
use bg_nfet_w5_l0p5  MSW4_6
timestamp 1700000000
transform 1 0 3312 0 1 3209
box -108 -557 108 557
use bg_nfet_w5_l0p5  MSW4_7
timestamp 1700000000
transform 1 0 4008 0 1 3209
box -108 -557 108 557
use bg_nfet_w5_l0p5  MSW4_8
timestamp 1700000000
transform 1 0 4704 0 1 3209
box -108 -557 108 557
use bg_nfet_w5_l0p5  MSW4_9
timestamp 1700000000
transform 1 0 5400 0 1 3209
box -108 -557 108 557
use bg_nfet_w5_l0p5  MSW4_10
timestamp 1700000000
transform 1 0 6096 0 1 3209
box -108 -557 108 557
use bg_nfet_w5_l0p5  MSW4_11
timestamp 1700000000
transform 1 0 6792 0 1 3209
box -108 -557 108 557
use bg_nfet_w5_l0p5  MSW4_12
timestamp 1700000000
transform 1 0 7488 0 1 3209
box -108 -557 108 557
use bg_nfet_w5_l0p5  MSW4_13
timestamp 1700000000
transform 1 0 8184 0 1 3209
box -108 -557 108 557
<< properties >>
string blocktype mosn
string devices MNI0_0 MNI1_1 MSW4_2 MSW4_3 MSW4_4 MSW4_5 MSW4_6 MSW4_7 MSW4_8 MSW4_9 MSW4_10 MSW4_11 MSW4_12 MSW4_13 MSW2_14 MSW2_15 MSW2_16 MSW2_17 MSW2_18 MSW2_19 MSW2_20 MSW2_21 MSW2_22 MSW2_23 MSW2_24 MSW2_25 MSW1_26 MSW1_27 MSW1_28 MSW1_29 MSW1_30 MSW1_31 MSW1_32 MSW1_33 MSW1_34 MSW1_35 MSW1_36 MSW1_37
string ring 0 0 25416 4596 120 p mv
string ringnet VSS
<< end >>
