* demux window testbench: four slices, common reset, random then toggling data
.include header.spice
.include cells.spice

* Slice k clocks at 640 MHz, CKk rising at 500 ps + k UI + n periods (midpoints).
* RSTB is released 50 ps after the second CK0 rising edge (2062.5 ps).
* Dj of slice k changes 800 ps after each CKk falling edge, and slice k's demux captures on
* CK(k+1), as in the lane. Symbols 0 to 71 (global index m = 4n + k) are random (seed 7)
* and later ones toggle every second symbol, so every output changes in every frame.

vdut vddd 0 {vdd}

* slice clocks
vck0 ck0s 0 pulse(0 {vdd} 485p 30p 30p 751.25p 1562.5p)
vck1 ck1s 0 pulse(0 {vdd} 875.625p 30p 30p 751.25p 1562.5p)
vck2 ck2s 0 pulse(0 {vdd} 1266.25p 30p 30p 751.25p 1562.5p)
vck3 ck3s 0 pulse(0 {vdd} 1656.875p 30p 30p 751.25p 1562.5p)
rck0 ck0s s0ck 200
rck1 ck1s s1ck 200
rck2 ck2s s2ck 200
rck3 ck3s s3ck 200

* reset
vrst rsts 0 pwl(0 0 2097.5p 0 2127.5p {vdd})
rrst rsts rstb 1k

* comparator outputs, pattern sources
vs0p0 s0p0 0 pwl(0p {vdd} 2066.25p {vdd} 2096.25p 0 8316.25p 0 8346.25p {vdd} 11441.25p {vdd}
+ 11471.25p 0 13003.75p 0 13033.75p {vdd} 14566.25p {vdd} 14596.25p 0 20816.25p 0
+ 20846.25p {vdd} 22378.75p {vdd} 22408.75p 0 27066.25p 0 27096.25p {vdd} 28628.75p {vdd}
+ 28658.75p 0 30191.25p 0 30221.25p {vdd} 33316.25p {vdd} 33346.25p 0 36441.25p 0
+ 36471.25p {vdd} 39566.25p {vdd} 39596.25p 0 42691.25p 0 42721.25p {vdd} 45816.25p {vdd}
+ 45846.25p 0)
vs0p1 s0p1 0 pwl(0p 0 3628.75p 0 3658.75p {vdd} 5191.25p {vdd} 5221.25p 0 11441.25p 0
+ 11471.25p {vdd} 13003.75p {vdd} 13033.75p 0 16128.75p 0 16158.75p {vdd} 19253.75p {vdd}
+ 19283.75p 0 23941.25p 0 23971.25p {vdd} 27066.25p {vdd} 27096.25p 0 33316.25p 0
+ 33346.25p {vdd} 36441.25p {vdd} 36471.25p 0 39566.25p 0 39596.25p {vdd} 42691.25p {vdd}
+ 42721.25p 0 45816.25p 0 45846.25p {vdd})
vs0p2 s0p2 0 pwl(0p {vdd} 3628.75p {vdd} 3658.75p 0 5191.25p 0 5221.25p {vdd} 8316.25p {vdd}
+ 8346.25p 0 11441.25p 0 11471.25p {vdd} 13003.75p {vdd} 13033.75p 0 14566.25p 0
+ 14596.25p {vdd} 17691.25p {vdd} 17721.25p 0 20816.25p 0 20846.25p {vdd} 23941.25p {vdd}
+ 23971.25p 0 27066.25p 0 27096.25p {vdd} 28628.75p {vdd} 28658.75p 0 30191.25p 0
+ 30221.25p {vdd} 33316.25p {vdd} 33346.25p 0 36441.25p 0 36471.25p {vdd} 39566.25p {vdd}
+ 39596.25p 0 42691.25p 0 42721.25p {vdd} 45816.25p {vdd} 45846.25p 0)
vs0p3 s0p3 0 pwl(0p 0 3628.75p 0 3658.75p {vdd} 5191.25p {vdd} 5221.25p 0 11441.25p 0
+ 11471.25p {vdd} 13003.75p {vdd} 13033.75p 0 14566.25p 0 14596.25p {vdd} 16128.75p {vdd}
+ 16158.75p 0 19253.75p 0 19283.75p {vdd} 20816.25p {vdd} 20846.25p 0 23941.25p 0
+ 23971.25p {vdd} 25503.75p {vdd} 25533.75p 0 27066.25p 0 27096.25p {vdd} 30191.25p {vdd}
+ 30221.25p 0 33316.25p 0 33346.25p {vdd} 36441.25p {vdd} 36471.25p 0 39566.25p 0
+ 39596.25p {vdd} 42691.25p {vdd} 42721.25p 0 45816.25p 0 45846.25p {vdd})
vs0p4 s0p4 0 pwl(0p 0 6753.75p 0 6783.75p {vdd} 8316.25p {vdd} 8346.25p 0 9878.75p 0
+ 9908.75p {vdd} 13003.75p {vdd} 13033.75p 0 14566.25p 0 14596.25p {vdd} 23941.25p {vdd}
+ 23971.25p 0 25503.75p 0 25533.75p {vdd} 27066.25p {vdd} 27096.25p 0 28628.75p 0
+ 28658.75p {vdd} 33316.25p {vdd} 33346.25p 0 36441.25p 0 36471.25p {vdd} 39566.25p {vdd}
+ 39596.25p 0 42691.25p 0 42721.25p {vdd} 45816.25p {vdd} 45846.25p 0)
vs0p5 s0p5 0 pwl(0p 0 3628.75p 0 3658.75p {vdd} 8316.25p {vdd} 8346.25p 0 16128.75p 0
+ 16158.75p {vdd} 19253.75p {vdd} 19283.75p 0 20816.25p 0 20846.25p {vdd} 22378.75p {vdd}
+ 22408.75p 0 28628.75p 0 28658.75p {vdd} 30191.25p {vdd} 30221.25p 0 33316.25p 0
+ 33346.25p {vdd} 36441.25p {vdd} 36471.25p 0 39566.25p 0 39596.25p {vdd} 42691.25p {vdd}
+ 42721.25p 0 45816.25p 0 45846.25p {vdd})
vs0p6 s0p6 0 pwl(0p {vdd} 5191.25p {vdd} 5221.25p 0 8316.25p 0 8346.25p {vdd} 9878.75p {vdd}
+ 9908.75p 0 16128.75p 0 16158.75p {vdd} 17691.25p {vdd} 17721.25p 0 20816.25p 0
+ 20846.25p {vdd} 27066.25p {vdd} 27096.25p 0 30191.25p 0 30221.25p {vdd} 33316.25p {vdd}
+ 33346.25p 0 36441.25p 0 36471.25p {vdd} 39566.25p {vdd} 39596.25p 0 42691.25p 0
+ 42721.25p {vdd} 45816.25p {vdd} 45846.25p 0)
vs1p0 s1p0 0 pwl(0p 0 10269.375p 0 10299.375p {vdd} 11831.875p {vdd} 11861.875p 0 13394.375p 0
+ 13424.375p {vdd} 14956.875p {vdd} 14986.875p 0 19644.375p 0 19674.375p {vdd} 21206.875p {vdd}
+ 21236.875p 0 22769.375p 0 22799.375p {vdd} 25894.375p {vdd} 25924.375p 0 27456.875p 0
+ 27486.875p {vdd} 29019.375p {vdd} 29049.375p 0 30581.875p 0 30611.875p {vdd} 33706.875p {vdd}
+ 33736.875p 0 36831.875p 0 36861.875p {vdd} 39956.875p {vdd} 39986.875p 0 43081.875p 0
+ 43111.875p {vdd} 46206.875p {vdd} 46236.875p 0)
vs1p1 s1p1 0 pwl(0p 0 5581.875p 0 5611.875p {vdd} 8706.875p {vdd} 8736.875p 0 14956.875p 0
+ 14986.875p {vdd} 18081.875p {vdd} 18111.875p 0 22769.375p 0 22799.375p {vdd} 24331.875p {vdd}
+ 24361.875p 0 25894.375p 0 25924.375p {vdd} 30581.875p {vdd} 30611.875p 0 33706.875p 0
+ 33736.875p {vdd} 36831.875p {vdd} 36861.875p 0 39956.875p 0 39986.875p {vdd} 43081.875p {vdd}
+ 43111.875p 0 46206.875p 0 46236.875p {vdd})
vs1p2 s1p2 0 pwl(0p 0 4019.375p 0 4049.375p {vdd} 8706.875p {vdd} 8736.875p 0 10269.375p 0
+ 10299.375p {vdd} 14956.875p {vdd} 14986.875p 0 18081.875p 0 18111.875p {vdd} 21206.875p {vdd}
+ 21236.875p 0 22769.375p 0 22799.375p {vdd} 27456.875p {vdd} 27486.875p 0 30581.875p 0
+ 30611.875p {vdd} 33706.875p {vdd} 33736.875p 0 36831.875p 0 36861.875p {vdd} 39956.875p {vdd}
+ 39986.875p 0 43081.875p 0 43111.875p {vdd} 46206.875p {vdd} 46236.875p 0)
vs1p3 s1p3 0 pwl(0p 0 4019.375p 0 4049.375p {vdd} 11831.875p {vdd} 11861.875p 0 13394.375p 0
+ 13424.375p {vdd} 14956.875p {vdd} 14986.875p 0 16519.375p 0 16549.375p {vdd} 21206.875p {vdd}
+ 21236.875p 0 24331.875p 0 24361.875p {vdd} 25894.375p {vdd} 25924.375p 0 27456.875p 0
+ 27486.875p {vdd} 30581.875p {vdd} 30611.875p 0 33706.875p 0 33736.875p {vdd} 36831.875p {vdd}
+ 36861.875p 0 39956.875p 0 39986.875p {vdd} 43081.875p {vdd} 43111.875p 0 46206.875p 0
+ 46236.875p {vdd})
vs1p4 s1p4 0 pwl(0p {vdd} 5581.875p {vdd} 5611.875p 0 11831.875p 0 11861.875p {vdd} 13394.375p {vdd}
+ 13424.375p 0 18081.875p 0 18111.875p {vdd} 21206.875p {vdd} 21236.875p 0 24331.875p 0
+ 24361.875p {vdd} 25894.375p {vdd} 25924.375p 0 29019.375p 0 29049.375p {vdd} 33706.875p {vdd}
+ 33736.875p 0 36831.875p 0 36861.875p {vdd} 39956.875p {vdd} 39986.875p 0 43081.875p 0
+ 43111.875p {vdd} 46206.875p {vdd} 46236.875p 0)
vs1p5 s1p5 0 pwl(0p {vdd} 5581.875p {vdd} 5611.875p 0 8706.875p 0 8736.875p {vdd} 11831.875p {vdd}
+ 11861.875p 0 16519.375p 0 16549.375p {vdd} 19644.375p {vdd} 19674.375p 0 21206.875p 0
+ 21236.875p {vdd} 25894.375p {vdd} 25924.375p 0 33706.875p 0 33736.875p {vdd} 36831.875p {vdd}
+ 36861.875p 0 39956.875p 0 39986.875p {vdd} 43081.875p {vdd} 43111.875p 0 46206.875p 0
+ 46236.875p {vdd})
vs1p6 s1p6 0 pwl(0p 0 2456.875p 0 2486.875p {vdd} 10269.375p {vdd} 10299.375p 0 11831.875p 0
+ 11861.875p {vdd} 13394.375p {vdd} 13424.375p 0 19644.375p 0 19674.375p {vdd} 21206.875p {vdd}
+ 21236.875p 0 25894.375p 0 25924.375p {vdd} 27456.875p {vdd} 27486.875p 0 30581.875p 0
+ 30611.875p {vdd} 33706.875p {vdd} 33736.875p 0 36831.875p 0 36861.875p {vdd} 39956.875p {vdd}
+ 39986.875p 0 43081.875p 0 43111.875p {vdd} 46206.875p {vdd} 46236.875p 0)
vs2p0 s2p0 0 pwl(0p 0 2847.5p 0 2877.5p {vdd} 4410p {vdd} 4440p 0 5972.5p 0
+ 6002.5p {vdd} 12222.5p {vdd} 12252.5p 0 15347.5p 0 15377.5p {vdd} 21597.5p {vdd}
+ 21627.5p 0 26285p 0 26315p {vdd} 34097.5p {vdd} 34127.5p 0 37222.5p 0
+ 37252.5p {vdd} 40347.5p {vdd} 40377.5p 0 43472.5p 0 43502.5p {vdd} 46597.5p {vdd}
+ 46627.5p 0)
vs2p1 s2p1 0 pwl(0p 0 2847.5p 0 2877.5p {vdd} 4410p {vdd} 4440p 0 5972.5p 0
+ 6002.5p {vdd} 10660p {vdd} 10690p 0 12222.5p 0 12252.5p {vdd} 13785p {vdd}
+ 13815p 0 16910p 0 16940p {vdd} 20035p {vdd} 20065p 0 23160p 0
+ 23190p {vdd} 30972.5p {vdd} 31002.5p 0 34097.5p 0 34127.5p {vdd} 37222.5p {vdd}
+ 37252.5p 0 40347.5p 0 40377.5p {vdd} 43472.5p {vdd} 43502.5p 0 46597.5p 0
+ 46627.5p {vdd})
vs2p2 s2p2 0 pwl(0p {vdd} 5972.5p {vdd} 6002.5p 0 7535p 0 7565p {vdd} 9097.5p {vdd}
+ 9127.5p 0 12222.5p 0 12252.5p {vdd} 13785p {vdd} 13815p 0 16910p 0
+ 16940p {vdd} 18472.5p {vdd} 18502.5p 0 20035p 0 20065p {vdd} 24722.5p {vdd}
+ 24752.5p 0 29410p 0 29440p {vdd} 34097.5p {vdd} 34127.5p 0 37222.5p 0
+ 37252.5p {vdd} 40347.5p {vdd} 40377.5p 0 43472.5p 0 43502.5p {vdd} 46597.5p {vdd}
+ 46627.5p 0)
vs2p3 s2p3 0 pwl(0p 0 2847.5p 0 2877.5p {vdd} 9097.5p {vdd} 9127.5p 0 13785p 0
+ 13815p {vdd} 16910p {vdd} 16940p 0 18472.5p 0 18502.5p {vdd} 20035p {vdd}
+ 20065p 0 21597.5p 0 21627.5p {vdd} 23160p {vdd} 23190p 0 24722.5p 0
+ 24752.5p {vdd} 30972.5p {vdd} 31002.5p 0 34097.5p 0 34127.5p {vdd} 37222.5p {vdd}
+ 37252.5p 0 40347.5p 0 40377.5p {vdd} 43472.5p {vdd} 43502.5p 0 46597.5p 0
+ 46627.5p {vdd})
vs2p4 s2p4 0 pwl(0p 0 5972.5p 0 6002.5p {vdd} 7535p {vdd} 7565p 0 9097.5p 0
+ 9127.5p {vdd} 12222.5p {vdd} 12252.5p 0 15347.5p 0 15377.5p {vdd} 16910p {vdd}
+ 16940p 0 29410p 0 29440p {vdd} 34097.5p {vdd} 34127.5p 0 37222.5p 0
+ 37252.5p {vdd} 40347.5p {vdd} 40377.5p 0 43472.5p 0 43502.5p {vdd} 46597.5p {vdd}
+ 46627.5p 0)
vs2p5 s2p5 0 pwl(0p 0 5972.5p 0 6002.5p {vdd} 10660p {vdd} 10690p 0 12222.5p 0
+ 12252.5p {vdd} 13785p {vdd} 13815p 0 16910p 0 16940p {vdd} 23160p {vdd}
+ 23190p 0 29410p 0 29440p {vdd} 30972.5p {vdd} 31002.5p 0 34097.5p 0
+ 34127.5p {vdd} 37222.5p {vdd} 37252.5p 0 40347.5p 0 40377.5p {vdd} 43472.5p {vdd}
+ 43502.5p 0 46597.5p 0 46627.5p {vdd})
vs2p6 s2p6 0 pwl(0p 0 4410p 0 4440p {vdd} 10660p {vdd} 10690p 0 18472.5p 0
+ 18502.5p {vdd} 20035p {vdd} 20065p 0 21597.5p 0 21627.5p {vdd} 23160p {vdd}
+ 23190p 0 24722.5p 0 24752.5p {vdd} 27847.5p {vdd} 27877.5p 0 30972.5p 0
+ 31002.5p {vdd} 34097.5p {vdd} 34127.5p 0 37222.5p 0 37252.5p {vdd} 40347.5p {vdd}
+ 40377.5p 0 43472.5p 0 43502.5p {vdd} 46597.5p {vdd} 46627.5p 0)
vs3p0 s3p0 0 pwl(0p {vdd} 3238.125p {vdd} 3268.125p 0 4800.625p 0 4830.625p {vdd} 7925.625p {vdd}
+ 7955.625p 0 9488.125p 0 9518.125p {vdd} 15738.125p {vdd} 15768.125p 0 18863.125p 0
+ 18893.125p {vdd} 21988.125p {vdd} 22018.125p 0 23550.625p 0 23580.625p {vdd} 26675.625p {vdd}
+ 26705.625p 0 28238.125p 0 28268.125p {vdd} 29800.625p {vdd} 29830.625p 0 31363.125p 0
+ 31393.125p {vdd} 34488.125p {vdd} 34518.125p 0 37613.125p 0 37643.125p {vdd} 40738.125p {vdd}
+ 40768.125p 0 43863.125p 0 43893.125p {vdd} 46988.125p {vdd} 47018.125p 0)
vs3p1 s3p1 0 pwl(0p 0 3238.125p 0 3268.125p {vdd} 6363.125p {vdd} 6393.125p 0 9488.125p 0
+ 9518.125p {vdd} 12613.125p {vdd} 12643.125p 0 17300.625p 0 17330.625p {vdd} 18863.125p {vdd}
+ 18893.125p 0 21988.125p 0 22018.125p {vdd} 25113.125p {vdd} 25143.125p 0 28238.125p 0
+ 28268.125p {vdd} 31363.125p {vdd} 31393.125p 0 34488.125p 0 34518.125p {vdd} 37613.125p {vdd}
+ 37643.125p 0 40738.125p 0 40768.125p {vdd} 43863.125p {vdd} 43893.125p 0 46988.125p 0
+ 47018.125p {vdd})
vs3p2 s3p2 0 pwl(0p 0 3238.125p 0 3268.125p {vdd} 6363.125p {vdd} 6393.125p 0 12613.125p 0
+ 12643.125p {vdd} 17300.625p {vdd} 17330.625p 0 18863.125p 0 18893.125p {vdd} 20425.625p {vdd}
+ 20455.625p 0 21988.125p 0 22018.125p {vdd} 23550.625p {vdd} 23580.625p 0 25113.125p 0
+ 25143.125p {vdd} 26675.625p {vdd} 26705.625p 0 28238.125p 0 28268.125p {vdd} 29800.625p {vdd}
+ 29830.625p 0 31363.125p 0 31393.125p {vdd} 34488.125p {vdd} 34518.125p 0 37613.125p 0
+ 37643.125p {vdd} 40738.125p {vdd} 40768.125p 0 43863.125p 0 43893.125p {vdd} 46988.125p {vdd}
+ 47018.125p 0)
vs3p3 s3p3 0 pwl(0p 0 3238.125p 0 3268.125p {vdd} 6363.125p {vdd} 6393.125p 0 12613.125p 0
+ 12643.125p {vdd} 14175.625p {vdd} 14205.625p 0 18863.125p 0 18893.125p {vdd} 21988.125p {vdd}
+ 22018.125p 0 25113.125p 0 25143.125p {vdd} 26675.625p {vdd} 26705.625p 0 29800.625p 0
+ 29830.625p {vdd} 31363.125p {vdd} 31393.125p 0 34488.125p 0 34518.125p {vdd} 37613.125p {vdd}
+ 37643.125p 0 40738.125p 0 40768.125p {vdd} 43863.125p {vdd} 43893.125p 0 46988.125p 0
+ 47018.125p {vdd})
vs3p4 s3p4 0 pwl(0p 0 3238.125p 0 3268.125p {vdd} 4800.625p {vdd} 4830.625p 0 7925.625p 0
+ 7955.625p {vdd} 9488.125p {vdd} 9518.125p 0 11050.625p 0 11080.625p {vdd} 12613.125p {vdd}
+ 12643.125p 0 14175.625p 0 14205.625p {vdd} 15738.125p {vdd} 15768.125p 0 17300.625p 0
+ 17330.625p {vdd} 20425.625p {vdd} 20455.625p 0 21988.125p 0 22018.125p {vdd} 23550.625p {vdd}
+ 23580.625p 0 28238.125p 0 28268.125p {vdd} 29800.625p {vdd} 29830.625p 0 31363.125p 0
+ 31393.125p {vdd} 34488.125p {vdd} 34518.125p 0 37613.125p 0 37643.125p {vdd} 40738.125p {vdd}
+ 40768.125p 0 43863.125p 0 43893.125p {vdd} 46988.125p {vdd} 47018.125p 0)
vs3p5 s3p5 0 pwl(0p {vdd} 6363.125p {vdd} 6393.125p 0 9488.125p 0 9518.125p {vdd} 17300.625p {vdd}
+ 17330.625p 0 23550.625p 0 23580.625p {vdd} 25113.125p {vdd} 25143.125p 0 28238.125p 0
+ 28268.125p {vdd} 31363.125p {vdd} 31393.125p 0 34488.125p 0 34518.125p {vdd} 37613.125p {vdd}
+ 37643.125p 0 40738.125p 0 40768.125p {vdd} 43863.125p {vdd} 43893.125p 0 46988.125p 0
+ 47018.125p {vdd})
vs3p6 s3p6 0 pwl(0p {vdd} 3238.125p {vdd} 3268.125p 0 4800.625p 0 4830.625p {vdd} 6363.125p {vdd}
+ 6393.125p 0 9488.125p 0 9518.125p {vdd} 15738.125p {vdd} 15768.125p 0 17300.625p 0
+ 17330.625p {vdd} 18863.125p {vdd} 18893.125p 0 23550.625p 0 23580.625p {vdd} 25113.125p {vdd}
+ 25143.125p 0 29800.625p 0 29830.625p {vdd} 34488.125p {vdd} 34518.125p 0 37613.125p 0
+ 37643.125p {vdd} 40738.125p {vdd} 40768.125p 0 43863.125p 0 43893.125p {vdd} 46988.125p {vdd}
+ 47018.125p 0)

* one slice, 2 kohm comparator output impedance, 15 fF on every output (flop input and wire)
.subckt demux_tb_slice P0 P1 P2 P3 P4 P5 P6 CK RSTB START RUN
+ QE0 QE1 QE2 QE3 QE4 QE5 QE6 QO0 QO1 QO2 QO3 QO4 QO5 QO6 CLKD2 VDD
rd0 P0 D0 2k
rd1 P1 D1 2k
rd2 P2 D2 2k
rd3 P3 D3 2k
rd4 P4 D4 2k
rd5 P5 D5 2k
rd6 P6 D6 2k
xdemux D0 D1 D2 D3 D4 D5 D6 CK RSTB START RUN
+ QE0 QE1 QE2 QE3 QE4 QE5 QE6 QO0 QO1 QO2 QO3 QO4 QO5 QO6 CLKD2 VDD 0 demux
cqe0 QE0 0 15f
cqe1 QE1 0 15f
cqe2 QE2 0 15f
cqe3 QE3 0 15f
cqe4 QE4 0 15f
cqe5 QE5 0 15f
cqe6 QE6 0 15f
cqo0 QO0 0 15f
cqo1 QO1 0 15f
cqo2 QO2 0 15f
cqo3 QO3 0 15f
cqo4 QO4 0 15f
cqo5 QO5 0 15f
cqo6 QO6 0 15f
cclkd2 CLKD2 0 10f
crun RUN 0 5f
.ends

* four slices, reset released in a chain from the demux on CK3
xs0 s0p0 s0p1 s0p2 s0p3 s0p4 s0p5 s0p6 s1ck rstb run3 run0
+ s0qe0 s0qe1 s0qe2 s0qe3 s0qe4 s0qe5 s0qe6 s0qo0 s0qo1 s0qo2 s0qo3 s0qo4 s0qo5 s0qo6
+ s0clkd2 vddd demux_tb_slice
xs1 s1p0 s1p1 s1p2 s1p3 s1p4 s1p5 s1p6 s2ck rstb run0 run1
+ s1qe0 s1qe1 s1qe2 s1qe3 s1qe4 s1qe5 s1qe6 s1qo0 s1qo1 s1qo2 s1qo3 s1qo4 s1qo5 s1qo6
+ s1clkd2 vddd demux_tb_slice
xs2 s2p0 s2p1 s2p2 s2p3 s2p4 s2p5 s2p6 s3ck rstb rstb run2
+ s2qe0 s2qe1 s2qe2 s2qe3 s2qe4 s2qe5 s2qe6 s2qo0 s2qo1 s2qo2 s2qo3 s2qo4 s2qo5 s2qo6
+ s2clkd2 vddd demux_tb_slice
xs3 s3p0 s3p1 s3p2 s3p3 s3p4 s3p5 s3p6 s0ck rstb run2 run3
+ s3qe0 s3qe1 s3qe2 s3qe3 s3qe4 s3qe5 s3qe6 s3qo0 s3qo1 s3qo2 s3qo3 s3qo4 s3qo5 s3qo6
+ s3clkd2 vddd demux_tb_slice

.save v(vddd) i(vdut)
.save v(s0p0) v(s0p1) v(s0p2) v(s0p3) v(s0p4) v(s0p5) v(s0p6) v(s0clkd2) v(s0ck)
.save v(s0qe0) v(s0qe1) v(s0qe2) v(s0qe3) v(s0qe4) v(s0qe5) v(s0qe6)
.save v(s0qo0) v(s0qo1) v(s0qo2) v(s0qo3) v(s0qo4) v(s0qo5) v(s0qo6)
.save v(s1p0) v(s1p1) v(s1p2) v(s1p3) v(s1p4) v(s1p5) v(s1p6) v(s1clkd2) v(s1ck)
.save v(s1qe0) v(s1qe1) v(s1qe2) v(s1qe3) v(s1qe4) v(s1qe5) v(s1qe6)
.save v(s1qo0) v(s1qo1) v(s1qo2) v(s1qo3) v(s1qo4) v(s1qo5) v(s1qo6)
.save v(s2p0) v(s2p1) v(s2p2) v(s2p3) v(s2p4) v(s2p5) v(s2p6) v(s2clkd2) v(s2ck)
.save v(s2qe0) v(s2qe1) v(s2qe2) v(s2qe3) v(s2qe4) v(s2qe5) v(s2qe6)
.save v(s2qo0) v(s2qo1) v(s2qo2) v(s2qo3) v(s2qo4) v(s2qo5) v(s2qo6)
.save v(s3p0) v(s3p1) v(s3p2) v(s3p3) v(s3p4) v(s3p5) v(s3p6) v(s3clkd2) v(s3ck)
.save v(s3qe0) v(s3qe1) v(s3qe2) v(s3qe3) v(s3qe4) v(s3qe5) v(s3qe6)
.save v(s3qo0) v(s3qo1) v(s3qo2) v(s3qo3) v(s3qo4) v(s3qo5) v(s3qo6)

* The dynamic latches have no DC path, and without 1 Gohm on every node the operating
* point fails at ss and 0 C. The lane runs with the same shunt.
.option rshunt=1e9

.control
tran 2p 45.5n 0 10p

* supply current, seven frames of random data
meas tran idd_avg avg i(vdut) from=7531.25p to=29406.25p
let idd_ua = -idd_avg*1e6/4
let power_uw = idd_ua*v(vddd)[0]
echo "demux_idd_ua = $&idd_ua"
echo "demux_power_uw = $&power_uw"

linearize
let step = 2e-12
let vmid = v(vddd)[0]/2
let vlow = v(vddd)[0]*0.1
let vhigh = v(vddd)[0]*0.9

* CLKD2 held low in reset, then first rising edge one period after the release reaches
* each demux along the chain (CK3 at 4796.9 ps for slice 2, CK0 at 5187.5 ps for slice 3,
* CK1 at 5578.1 ps for slice 0, CK2 at 5968.75 ps for slice 1)
let reset_max = 0
let delay_max = -1
let delay_min = 1
compose first_edge values 5578.125e-12 5968.75e-12 4796.875e-12 5187.5e-12
foreach k 0 1 2 3
  let clkd2 = v(s{$k}clkd2)
  let reset_max = max(reset_max, vecmax(clkd2[0,1030]))
  let i = 1031
  while clkd2[i] lt vmid
    let i = i + 1
  end
  let delay_max = max(delay_max, i*step - first_edge[$k])
  let delay_min = min(delay_min, i*step - first_edge[$k])
end
let delay_max_ps = delay_max*1e12
let delay_min_ps = delay_min*1e12
echo "demux_clkd2_in_reset_max_v = $&reset_max"
echo "demux_ck_to_first_clkd2_max_ps = $&delay_max_ps"
echo "demux_ck_to_first_clkd2_min_ps = $&delay_min_ps"

* outputs between 10 % and 90 %
let busy = 0*time
foreach k 0 1 2 3
  foreach h e o
    foreach j 0 1 2 3 4 5 6
      let x = v(s{$k}q{$h}{$j})
      let busy = busy + (x gt vlow)*(x lt vhigh)
    end
  end
end

* stable window around each CLKHALF rising edge
* CLKHALF rises 2343.75 ps after the releasing CK0 edge and every 3125 ps after that.
* Frame 0 is skipped because it still holds the dividers' reset state.
let window_min = 1
let left_min = 1
let right_min = 1
let i = 1
while i le 13
  let half = 4406.25e-12 + 3125e-12*i
  let c = floor(half/step + 0.5)
  let a = c
  while (busy[a] eq 0) and (a gt c - 1000)
    let a = a - 1
  end
  let b = c
  while (busy[b] eq 0) and (b lt c + 1000)
    let b = b + 1
  end
  let left = (c - a)*step
  let right = (b - c)*step
  let window_min = min(window_min, left + right)
  let left_min = min(left_min, left)
  let right_min = min(right_min, right)
  let i = i + 1
end
let window_ps = window_min*1e12
let left_ps = left_min*1e12
let right_ps = right_min*1e12
let settle_ps = 1562.5 - left_ps
let change_ps = right_ps - 390.625
echo "demux_window_ps = $&window_ps"
echo "demux_clkhalf_margin_early_ps = $&left_ps"
echo "demux_clkhalf_margin_late_ps = $&right_ps"
echo "demux_settle_after_ck_ps = $&settle_ps"
echo "demux_change_after_ck_ps = $&change_ps"

* captured symbols against the pattern
* For every output we try the four symbol offsets of its own slice and keep the one
* that matches. The symbol index is m = 4n + k, sampled at 1281.25 ps + m UI, and its
* pattern is read half a period after it settles. Frame 1 is skipped as well, because its
* QO still holds the power-up state of the odd latches.
let errors = 0
let alternative_min = 1e9
foreach k 0 1 2 3
  foreach h e o
    let best_miss = 1e9
    let next_miss = 1e9
    let best_offset = 99
    let offset = $k - 8
    while offset le $k + 4
      let miss = 0
      let i = 2
      while i le 13
        let iq = floor((4406.25e-12 + 3125e-12*i)/step + 0.5)
        let m = 8*i + offset
        let ip = floor((1281.25e-12 + 390.625e-12*m + 1581.25e-12)/step + 0.5)
        foreach j 0 1 2 3 4 5 6
          let q = v(s{$k}q{$h}{$j})[iq] gt vmid
          let p = v(s{$k}p{$j})[ip] gt vmid
          let miss = miss + (q ne p)
        end
        let i = i + 1
      end
      if miss lt best_miss
        let next_miss = best_miss
        let best_miss = miss
        let best_offset = offset
      else
        let next_miss = min(next_miss, miss)
      end
      let offset = offset + 4
    end
    let errors = errors + best_miss
    let alternative_min = min(alternative_min, next_miss)
    let offset_{$k}{$h} = best_offset
    echo "s{$k}.q{$h} holds symbol 8i + $&best_offset at CLKHALF edge i, $&best_miss bits wrong"
  end
end
echo "demux_capture_errors = $&errors"
echo "demux_capture_next_offset_min_errors = $&alternative_min"

* symbol order in a CLKHALF frame, oldest first
set order = ""
set comma = ","
let first = 99
let last = -99
let offset = -8
while offset le 7
  foreach k 0 1 2 3
    foreach h e o
      let found = offset_{$k}{$h}
      if found eq offset
        if first eq 99
          set order = "s{$k}.q{$h}"
          let first = offset
        else
          set order = "$order$comma s{$k}.q{$h}"
        end
        let last = offset
      end
    end
  end
  let offset = offset + 1
end
let span = last - first
echo "demux_order = [$order]"
echo "demux_order_span_ui = $&span"
.endc
.end
