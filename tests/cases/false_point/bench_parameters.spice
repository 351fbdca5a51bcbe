* bench parameters of the sizing that the schematic beside it comes from
.param default_code = 9
.param target_ua = 5
.nodeset v(xdut.rp1)=0.0449 v(xdut.rp2)=0.0395 v(xdut.rp3)=0.0341 v(xdut.rp4)=0.0287 v(xdut.rp5)=0.0234 v(xdut.rp6)=0.018 v(xdut.rp7)=0.0168 v(xdut.rp8)=0.0156
.nodeset v(xdut.rp9)=0.0144 v(xdut.rp10)=0.0132 v(xdut.rp11)=0.012 v(xdut.rp12)=0.0108 v(xdut.rp13)=0.0096 v(xdut.rp14)=0.0084 v(xdut.rp15)=0.0072 v(xdut.rp16)=0.006
.nodeset v(xdut.rp17)=0.0048 v(xdut.rp18)=0.0036 v(xdut.rp19)=0.0024 v(xdut.rp20)=0.0012 v(xdut.rc1)=0.5869 v(xdut.rc2)=0.5817 v(xdut.rc3)=0.5765 v(xdut.rc4)=0.5714
.nodeset v(xdut.rc5)=0.5662 v(xdut.rc6)=0.5611 v(xdut.rc7)=0.5559 v(xdut.rc8)=0.5508 v(xdut.rc9)=0.5456 v(xdut.rc10)=0.5405 v(xdut.rc11)=0.5353 v(xdut.rc12)=0.5302
.nodeset v(xdut.rc13)=0.525 v(xdut.rc14)=0.5198 v(xdut.rc15)=0.5147 v(xdut.rc16)=0.5095 v(xdut.rc17)=0.5044 v(xdut.rc18)=0.4992 v(xdut.rc19)=0.4941 v(xdut.rc20)=0.4889
.nodeset v(xdut.rc21)=0.4838 v(xdut.rc22)=0.4786 v(xdut.rc23)=0.4735 v(xdut.rc24)=0.4683 v(xdut.rc25)=0.4631 v(xdut.rc26)=0.458 v(xdut.rc27)=0.4528 v(xdut.rc28)=0.4477
.nodeset v(xdut.rc29)=0.4425 v(xdut.rc30)=0.4374 v(xdut.rc31)=0.4322 v(xdut.rc32)=0.4271 v(xdut.rc33)=0.4219 v(xdut.rc34)=0.4168 v(xdut.rc35)=0.4116 v(xdut.rc36)=0.4064
.nodeset v(xdut.rc37)=0.4013 v(xdut.rc38)=0.3961 v(xdut.rc39)=0.391 v(xdut.rc40)=0.3858 v(xdut.rc41)=0.3807 v(xdut.rc42)=0.3755 v(xdut.rc43)=0.3704 v(xdut.rc44)=0.3652
.nodeset v(xdut.rc45)=0.3601 v(xdut.rc46)=0.3549 v(xdut.rc47)=0.3497 v(xdut.rc48)=0.3446 v(xdut.rc49)=0.3394 v(xdut.rc50)=0.3343 v(xdut.rc51)=0.3291 v(xdut.rc52)=0.324
.nodeset v(xdut.rc53)=0.3188 v(xdut.rc54)=0.3137 v(xdut.rc55)=0.3085 v(xdut.rc56)=0.3034 v(xdut.rc57)=0.2982 v(xdut.rc58)=0.293 v(xdut.rc59)=0.2879 v(xdut.rc60)=0.2827
.nodeset v(xdut.rc61)=0.2776 v(xdut.rc62)=0.2724 v(xdut.rc63)=0.2673 v(xdut.rc64)=0.2621 v(xdut.rc65)=0.257 v(xdut.rc66)=0.2518 v(xdut.rc67)=0.2467 v(xdut.rc68)=0.2415
.nodeset v(xdut.rc69)=0.2363 v(xdut.rc70)=0.2312 v(xdut.rc71)=0.2276 v(xdut.rc72)=0.2237 v(xdut.rc73)=0.2197 v(xdut.rc74)=0.2158 v(xdut.rc75)=0.2122 v(xdut.rc76)=0.2083
.nodeset v(xdut.rc77)=0.2043 v(xdut.rc78)=0.2004 v(xdut.rc79)=0.1968 v(xdut.rc80)=0.1929 v(xdut.rc81)=0.1889 v(xdut.rc82)=0.185 v(xdut.rc83)=0.1814 v(xdut.rc84)=0.1774
.nodeset v(xdut.rc85)=0.1735 v(xdut.rc86)=0.1695 v(xdut.rc87)=0.166 v(xdut.rc88)=0.162 v(xdut.rc89)=0.1581 v(xdut.rc90)=0.1541 v(xdut.rc91)=0.1506 v(xdut.rc92)=0.1466
.nodeset v(xdut.rc93)=0.1427 v(xdut.rc94)=0.1387 v(xdut.rc95)=0.1352 v(xdut.rc96)=0.1312 v(xdut.rc97)=0.1273 v(xdut.rc98)=0.1233 v(xdut.rc99)=0.1197 v(xdut.rc100)=0.1158
.nodeset v(xdut.rc101)=0.1118 v(xdut.rc102)=0.1079 v(xdut.rc103)=0.1043 v(xdut.rc104)=0.1004 v(xdut.rc105)=0.0964 v(xdut.rc106)=0.0925 v(xdut.rc107)=0.0889 v(xdut.rc108)=0.085
.nodeset v(xdut.rc109)=0.081 v(xdut.rc110)=0.0771 v(xdut.rc111)=0.0735 v(xdut.rc112)=0.0696 v(xdut.rc113)=0.0656 v(xdut.rc114)=0.0617 v(xdut.rc115)=0.0581 v(xdut.rc116)=0.0541
.nodeset v(xdut.rc117)=0.0502 v(xdut.rc118)=0.0462 v(xdut.rc119)=0.0427 v(xdut.rc120)=0.0387 v(xdut.rc121)=0.0348 v(xdut.rc122)=0.0308 v(xdut.rc123)=0.0273 v(xdut.rc124)=0.0233
.nodeset v(xdut.rc125)=0.0194 v(xdut.rc126)=0.0154 v(xdut.rc127)=0.0119 v(xdut.rc128)=0.0079 v(xdut.rc129)=0.004
