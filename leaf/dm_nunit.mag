magic
tech sky130A
magscale 1 2
timestamp 0
<< mvndiff >>
rect 49 46 61 846
rect 61 46 95 58
rect 61 834 95 846
rect 95 46 106 846
rect 906 46 917 846
rect 917 46 951 58
rect 917 834 951 846
rect 951 46 963 846
<< mvndiffc >>
rect 61 58 95 834
rect 917 58 951 834
<< mvnmos >>
rect 106 46 906 846
<< poly >>
rect 106 20 906 46
rect 106 846 906 896
rect 106 896 140 930
rect 872 896 906 930
rect 106 930 906 946
<< polycont >>
rect 140 896 872 930
<< locali >>
rect 61 42 95 58
rect 61 834 95 1000
rect 917 42 951 58
rect 917 834 951 1000
rect 140 880 872 896
rect 140 930 872 960
rect 140 960 489 1000
rect 523 960 872 1000
rect 489 994 523 1000
<< viali >>
rect 61 64 95 98
rect 61 136 95 170
rect 61 208 95 242
rect 61 280 95 314
rect 61 352 95 386
rect 61 424 95 458
rect 61 496 95 530
rect 61 568 95 602
rect 61 640 95 674
rect 61 712 95 746
rect 61 784 95 818
rect 917 64 951 98
rect 917 136 951 170
rect 917 208 951 242
rect 917 280 951 314
rect 917 352 951 386
rect 917 424 951 458
rect 917 496 951 530
rect 917 568 951 602
rect 917 640 951 674
rect 917 712 951 746
rect 917 784 951 818
rect 61 960 95 994
rect 489 960 523 994
rect 917 960 951 994
<< metal1 >>
rect 55 46 101 1012
rect 483 948 529 1012
rect 911 46 957 1012
<< end >>
