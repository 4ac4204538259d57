* demux window testbench: four slices, common reset, random then toggling data
.include header.spice
.include cells.spice

* Slice k clocks at 640 MHz, CKk rising at 500 ps + k UI + n periods (midpoints).
* RSTB is released 50 ps after the second CK0 rising edge (2062.5 ps).
* Dj of slice k changes 250 ps after each CKk falling edge. Symbols 0 to 71 (global
* index m = 4n + k) are random (seed 7) and later ones toggle every second symbol, so
* every output changes in every frame.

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
vs0p0 s0p0 0 pwl(0p {vdd} 1516.25p {vdd} 1546.25p 0 7766.25p 0 7796.25p {vdd} 10891.25p {vdd}
+ 10921.25p 0 12453.75p 0 12483.75p {vdd} 14016.25p {vdd} 14046.25p 0 20266.25p 0
+ 20296.25p {vdd} 21828.75p {vdd} 21858.75p 0 26516.25p 0 26546.25p {vdd} 28078.75p {vdd}
+ 28108.75p 0 29641.25p 0 29671.25p {vdd} 32766.25p {vdd} 32796.25p 0 35891.25p 0
+ 35921.25p {vdd} 39016.25p {vdd} 39046.25p 0 42141.25p 0 42171.25p {vdd} 45266.25p {vdd}
+ 45296.25p 0)
vs0p1 s0p1 0 pwl(0p 0 3078.75p 0 3108.75p {vdd} 4641.25p {vdd} 4671.25p 0 10891.25p 0
+ 10921.25p {vdd} 12453.75p {vdd} 12483.75p 0 15578.75p 0 15608.75p {vdd} 18703.75p {vdd}
+ 18733.75p 0 23391.25p 0 23421.25p {vdd} 26516.25p {vdd} 26546.25p 0 32766.25p 0
+ 32796.25p {vdd} 35891.25p {vdd} 35921.25p 0 39016.25p 0 39046.25p {vdd} 42141.25p {vdd}
+ 42171.25p 0 45266.25p 0 45296.25p {vdd})
vs0p2 s0p2 0 pwl(0p {vdd} 3078.75p {vdd} 3108.75p 0 4641.25p 0 4671.25p {vdd} 7766.25p {vdd}
+ 7796.25p 0 10891.25p 0 10921.25p {vdd} 12453.75p {vdd} 12483.75p 0 14016.25p 0
+ 14046.25p {vdd} 17141.25p {vdd} 17171.25p 0 20266.25p 0 20296.25p {vdd} 23391.25p {vdd}
+ 23421.25p 0 26516.25p 0 26546.25p {vdd} 28078.75p {vdd} 28108.75p 0 29641.25p 0
+ 29671.25p {vdd} 32766.25p {vdd} 32796.25p 0 35891.25p 0 35921.25p {vdd} 39016.25p {vdd}
+ 39046.25p 0 42141.25p 0 42171.25p {vdd} 45266.25p {vdd} 45296.25p 0)
vs0p3 s0p3 0 pwl(0p 0 3078.75p 0 3108.75p {vdd} 4641.25p {vdd} 4671.25p 0 10891.25p 0
+ 10921.25p {vdd} 12453.75p {vdd} 12483.75p 0 14016.25p 0 14046.25p {vdd} 15578.75p {vdd}
+ 15608.75p 0 18703.75p 0 18733.75p {vdd} 20266.25p {vdd} 20296.25p 0 23391.25p 0
+ 23421.25p {vdd} 24953.75p {vdd} 24983.75p 0 26516.25p 0 26546.25p {vdd} 29641.25p {vdd}
+ 29671.25p 0 32766.25p 0 32796.25p {vdd} 35891.25p {vdd} 35921.25p 0 39016.25p 0
+ 39046.25p {vdd} 42141.25p {vdd} 42171.25p 0 45266.25p 0 45296.25p {vdd})
vs0p4 s0p4 0 pwl(0p 0 6203.75p 0 6233.75p {vdd} 7766.25p {vdd} 7796.25p 0 9328.75p 0
+ 9358.75p {vdd} 12453.75p {vdd} 12483.75p 0 14016.25p 0 14046.25p {vdd} 23391.25p {vdd}
+ 23421.25p 0 24953.75p 0 24983.75p {vdd} 26516.25p {vdd} 26546.25p 0 28078.75p 0
+ 28108.75p {vdd} 32766.25p {vdd} 32796.25p 0 35891.25p 0 35921.25p {vdd} 39016.25p {vdd}
+ 39046.25p 0 42141.25p 0 42171.25p {vdd} 45266.25p {vdd} 45296.25p 0)
vs0p5 s0p5 0 pwl(0p 0 3078.75p 0 3108.75p {vdd} 7766.25p {vdd} 7796.25p 0 15578.75p 0
+ 15608.75p {vdd} 18703.75p {vdd} 18733.75p 0 20266.25p 0 20296.25p {vdd} 21828.75p {vdd}
+ 21858.75p 0 28078.75p 0 28108.75p {vdd} 29641.25p {vdd} 29671.25p 0 32766.25p 0
+ 32796.25p {vdd} 35891.25p {vdd} 35921.25p 0 39016.25p 0 39046.25p {vdd} 42141.25p {vdd}
+ 42171.25p 0 45266.25p 0 45296.25p {vdd})
vs0p6 s0p6 0 pwl(0p {vdd} 4641.25p {vdd} 4671.25p 0 7766.25p 0 7796.25p {vdd} 9328.75p {vdd}
+ 9358.75p 0 15578.75p 0 15608.75p {vdd} 17141.25p {vdd} 17171.25p 0 20266.25p 0
+ 20296.25p {vdd} 26516.25p {vdd} 26546.25p 0 29641.25p 0 29671.25p {vdd} 32766.25p {vdd}
+ 32796.25p 0 35891.25p 0 35921.25p {vdd} 39016.25p {vdd} 39046.25p 0 42141.25p 0
+ 42171.25p {vdd} 45266.25p {vdd} 45296.25p 0)
vs1p0 s1p0 0 pwl(0p 0 9719.375p 0 9749.375p {vdd} 11281.875p {vdd} 11311.875p 0 12844.375p 0
+ 12874.375p {vdd} 14406.875p {vdd} 14436.875p 0 19094.375p 0 19124.375p {vdd} 20656.875p {vdd}
+ 20686.875p 0 22219.375p 0 22249.375p {vdd} 25344.375p {vdd} 25374.375p 0 26906.875p 0
+ 26936.875p {vdd} 28469.375p {vdd} 28499.375p 0 30031.875p 0 30061.875p {vdd} 33156.875p {vdd}
+ 33186.875p 0 36281.875p 0 36311.875p {vdd} 39406.875p {vdd} 39436.875p 0 42531.875p 0
+ 42561.875p {vdd} 45656.875p {vdd} 45686.875p 0)
vs1p1 s1p1 0 pwl(0p 0 5031.875p 0 5061.875p {vdd} 8156.875p {vdd} 8186.875p 0 14406.875p 0
+ 14436.875p {vdd} 17531.875p {vdd} 17561.875p 0 22219.375p 0 22249.375p {vdd} 23781.875p {vdd}
+ 23811.875p 0 25344.375p 0 25374.375p {vdd} 30031.875p {vdd} 30061.875p 0 33156.875p 0
+ 33186.875p {vdd} 36281.875p {vdd} 36311.875p 0 39406.875p 0 39436.875p {vdd} 42531.875p {vdd}
+ 42561.875p 0 45656.875p 0 45686.875p {vdd})
vs1p2 s1p2 0 pwl(0p 0 3469.375p 0 3499.375p {vdd} 8156.875p {vdd} 8186.875p 0 9719.375p 0
+ 9749.375p {vdd} 14406.875p {vdd} 14436.875p 0 17531.875p 0 17561.875p {vdd} 20656.875p {vdd}
+ 20686.875p 0 22219.375p 0 22249.375p {vdd} 26906.875p {vdd} 26936.875p 0 30031.875p 0
+ 30061.875p {vdd} 33156.875p {vdd} 33186.875p 0 36281.875p 0 36311.875p {vdd} 39406.875p {vdd}
+ 39436.875p 0 42531.875p 0 42561.875p {vdd} 45656.875p {vdd} 45686.875p 0)
vs1p3 s1p3 0 pwl(0p 0 3469.375p 0 3499.375p {vdd} 11281.875p {vdd} 11311.875p 0 12844.375p 0
+ 12874.375p {vdd} 14406.875p {vdd} 14436.875p 0 15969.375p 0 15999.375p {vdd} 20656.875p {vdd}
+ 20686.875p 0 23781.875p 0 23811.875p {vdd} 25344.375p {vdd} 25374.375p 0 26906.875p 0
+ 26936.875p {vdd} 30031.875p {vdd} 30061.875p 0 33156.875p 0 33186.875p {vdd} 36281.875p {vdd}
+ 36311.875p 0 39406.875p 0 39436.875p {vdd} 42531.875p {vdd} 42561.875p 0 45656.875p 0
+ 45686.875p {vdd})
vs1p4 s1p4 0 pwl(0p {vdd} 5031.875p {vdd} 5061.875p 0 11281.875p 0 11311.875p {vdd} 12844.375p {vdd}
+ 12874.375p 0 17531.875p 0 17561.875p {vdd} 20656.875p {vdd} 20686.875p 0 23781.875p 0
+ 23811.875p {vdd} 25344.375p {vdd} 25374.375p 0 28469.375p 0 28499.375p {vdd} 33156.875p {vdd}
+ 33186.875p 0 36281.875p 0 36311.875p {vdd} 39406.875p {vdd} 39436.875p 0 42531.875p 0
+ 42561.875p {vdd} 45656.875p {vdd} 45686.875p 0)
vs1p5 s1p5 0 pwl(0p {vdd} 5031.875p {vdd} 5061.875p 0 8156.875p 0 8186.875p {vdd} 11281.875p {vdd}
+ 11311.875p 0 15969.375p 0 15999.375p {vdd} 19094.375p {vdd} 19124.375p 0 20656.875p 0
+ 20686.875p {vdd} 25344.375p {vdd} 25374.375p 0 33156.875p 0 33186.875p {vdd} 36281.875p {vdd}
+ 36311.875p 0 39406.875p 0 39436.875p {vdd} 42531.875p {vdd} 42561.875p 0 45656.875p 0
+ 45686.875p {vdd})
vs1p6 s1p6 0 pwl(0p 0 1906.875p 0 1936.875p {vdd} 9719.375p {vdd} 9749.375p 0 11281.875p 0
+ 11311.875p {vdd} 12844.375p {vdd} 12874.375p 0 19094.375p 0 19124.375p {vdd} 20656.875p {vdd}
+ 20686.875p 0 25344.375p 0 25374.375p {vdd} 26906.875p {vdd} 26936.875p 0 30031.875p 0
+ 30061.875p {vdd} 33156.875p {vdd} 33186.875p 0 36281.875p 0 36311.875p {vdd} 39406.875p {vdd}
+ 39436.875p 0 42531.875p 0 42561.875p {vdd} 45656.875p {vdd} 45686.875p 0)
vs2p0 s2p0 0 pwl(0p 0 2297.5p 0 2327.5p {vdd} 3860p {vdd} 3890p 0 5422.5p 0
+ 5452.5p {vdd} 11672.5p {vdd} 11702.5p 0 14797.5p 0 14827.5p {vdd} 21047.5p {vdd}
+ 21077.5p 0 25735p 0 25765p {vdd} 33547.5p {vdd} 33577.5p 0 36672.5p 0
+ 36702.5p {vdd} 39797.5p {vdd} 39827.5p 0 42922.5p 0 42952.5p {vdd} 46047.5p {vdd}
+ 46077.5p 0)
vs2p1 s2p1 0 pwl(0p 0 2297.5p 0 2327.5p {vdd} 3860p {vdd} 3890p 0 5422.5p 0
+ 5452.5p {vdd} 10110p {vdd} 10140p 0 11672.5p 0 11702.5p {vdd} 13235p {vdd}
+ 13265p 0 16360p 0 16390p {vdd} 19485p {vdd} 19515p 0 22610p 0
+ 22640p {vdd} 30422.5p {vdd} 30452.5p 0 33547.5p 0 33577.5p {vdd} 36672.5p {vdd}
+ 36702.5p 0 39797.5p 0 39827.5p {vdd} 42922.5p {vdd} 42952.5p 0 46047.5p 0
+ 46077.5p {vdd})
vs2p2 s2p2 0 pwl(0p {vdd} 5422.5p {vdd} 5452.5p 0 6985p 0 7015p {vdd} 8547.5p {vdd}
+ 8577.5p 0 11672.5p 0 11702.5p {vdd} 13235p {vdd} 13265p 0 16360p 0
+ 16390p {vdd} 17922.5p {vdd} 17952.5p 0 19485p 0 19515p {vdd} 24172.5p {vdd}
+ 24202.5p 0 28860p 0 28890p {vdd} 33547.5p {vdd} 33577.5p 0 36672.5p 0
+ 36702.5p {vdd} 39797.5p {vdd} 39827.5p 0 42922.5p 0 42952.5p {vdd} 46047.5p {vdd}
+ 46077.5p 0)
vs2p3 s2p3 0 pwl(0p 0 2297.5p 0 2327.5p {vdd} 8547.5p {vdd} 8577.5p 0 13235p 0
+ 13265p {vdd} 16360p {vdd} 16390p 0 17922.5p 0 17952.5p {vdd} 19485p {vdd}
+ 19515p 0 21047.5p 0 21077.5p {vdd} 22610p {vdd} 22640p 0 24172.5p 0
+ 24202.5p {vdd} 30422.5p {vdd} 30452.5p 0 33547.5p 0 33577.5p {vdd} 36672.5p {vdd}
+ 36702.5p 0 39797.5p 0 39827.5p {vdd} 42922.5p {vdd} 42952.5p 0 46047.5p 0
+ 46077.5p {vdd})
vs2p4 s2p4 0 pwl(0p 0 5422.5p 0 5452.5p {vdd} 6985p {vdd} 7015p 0 8547.5p 0
+ 8577.5p {vdd} 11672.5p {vdd} 11702.5p 0 14797.5p 0 14827.5p {vdd} 16360p {vdd}
+ 16390p 0 28860p 0 28890p {vdd} 33547.5p {vdd} 33577.5p 0 36672.5p 0
+ 36702.5p {vdd} 39797.5p {vdd} 39827.5p 0 42922.5p 0 42952.5p {vdd} 46047.5p {vdd}
+ 46077.5p 0)
vs2p5 s2p5 0 pwl(0p 0 5422.5p 0 5452.5p {vdd} 10110p {vdd} 10140p 0 11672.5p 0
+ 11702.5p {vdd} 13235p {vdd} 13265p 0 16360p 0 16390p {vdd} 22610p {vdd}
+ 22640p 0 28860p 0 28890p {vdd} 30422.5p {vdd} 30452.5p 0 33547.5p 0
+ 33577.5p {vdd} 36672.5p {vdd} 36702.5p 0 39797.5p 0 39827.5p {vdd} 42922.5p {vdd}
+ 42952.5p 0 46047.5p 0 46077.5p {vdd})
vs2p6 s2p6 0 pwl(0p 0 3860p 0 3890p {vdd} 10110p {vdd} 10140p 0 17922.5p 0
+ 17952.5p {vdd} 19485p {vdd} 19515p 0 21047.5p 0 21077.5p {vdd} 22610p {vdd}
+ 22640p 0 24172.5p 0 24202.5p {vdd} 27297.5p {vdd} 27327.5p 0 30422.5p 0
+ 30452.5p {vdd} 33547.5p {vdd} 33577.5p 0 36672.5p 0 36702.5p {vdd} 39797.5p {vdd}
+ 39827.5p 0 42922.5p 0 42952.5p {vdd} 46047.5p {vdd} 46077.5p 0)
vs3p0 s3p0 0 pwl(0p {vdd} 2688.125p {vdd} 2718.125p 0 4250.625p 0 4280.625p {vdd} 7375.625p {vdd}
+ 7405.625p 0 8938.125p 0 8968.125p {vdd} 15188.125p {vdd} 15218.125p 0 18313.125p 0
+ 18343.125p {vdd} 21438.125p {vdd} 21468.125p 0 23000.625p 0 23030.625p {vdd} 26125.625p {vdd}
+ 26155.625p 0 27688.125p 0 27718.125p {vdd} 29250.625p {vdd} 29280.625p 0 30813.125p 0
+ 30843.125p {vdd} 33938.125p {vdd} 33968.125p 0 37063.125p 0 37093.125p {vdd} 40188.125p {vdd}
+ 40218.125p 0 43313.125p 0 43343.125p {vdd} 46438.125p {vdd} 46468.125p 0)
vs3p1 s3p1 0 pwl(0p 0 2688.125p 0 2718.125p {vdd} 5813.125p {vdd} 5843.125p 0 8938.125p 0
+ 8968.125p {vdd} 12063.125p {vdd} 12093.125p 0 16750.625p 0 16780.625p {vdd} 18313.125p {vdd}
+ 18343.125p 0 21438.125p 0 21468.125p {vdd} 24563.125p {vdd} 24593.125p 0 27688.125p 0
+ 27718.125p {vdd} 30813.125p {vdd} 30843.125p 0 33938.125p 0 33968.125p {vdd} 37063.125p {vdd}
+ 37093.125p 0 40188.125p 0 40218.125p {vdd} 43313.125p {vdd} 43343.125p 0 46438.125p 0
+ 46468.125p {vdd})
vs3p2 s3p2 0 pwl(0p 0 2688.125p 0 2718.125p {vdd} 5813.125p {vdd} 5843.125p 0 12063.125p 0
+ 12093.125p {vdd} 16750.625p {vdd} 16780.625p 0 18313.125p 0 18343.125p {vdd} 19875.625p {vdd}
+ 19905.625p 0 21438.125p 0 21468.125p {vdd} 23000.625p {vdd} 23030.625p 0 24563.125p 0
+ 24593.125p {vdd} 26125.625p {vdd} 26155.625p 0 27688.125p 0 27718.125p {vdd} 29250.625p {vdd}
+ 29280.625p 0 30813.125p 0 30843.125p {vdd} 33938.125p {vdd} 33968.125p 0 37063.125p 0
+ 37093.125p {vdd} 40188.125p {vdd} 40218.125p 0 43313.125p 0 43343.125p {vdd} 46438.125p {vdd}
+ 46468.125p 0)
vs3p3 s3p3 0 pwl(0p 0 2688.125p 0 2718.125p {vdd} 5813.125p {vdd} 5843.125p 0 12063.125p 0
+ 12093.125p {vdd} 13625.625p {vdd} 13655.625p 0 18313.125p 0 18343.125p {vdd} 21438.125p {vdd}
+ 21468.125p 0 24563.125p 0 24593.125p {vdd} 26125.625p {vdd} 26155.625p 0 29250.625p 0
+ 29280.625p {vdd} 30813.125p {vdd} 30843.125p 0 33938.125p 0 33968.125p {vdd} 37063.125p {vdd}
+ 37093.125p 0 40188.125p 0 40218.125p {vdd} 43313.125p {vdd} 43343.125p 0 46438.125p 0
+ 46468.125p {vdd})
vs3p4 s3p4 0 pwl(0p 0 2688.125p 0 2718.125p {vdd} 4250.625p {vdd} 4280.625p 0 7375.625p 0
+ 7405.625p {vdd} 8938.125p {vdd} 8968.125p 0 10500.625p 0 10530.625p {vdd} 12063.125p {vdd}
+ 12093.125p 0 13625.625p 0 13655.625p {vdd} 15188.125p {vdd} 15218.125p 0 16750.625p 0
+ 16780.625p {vdd} 19875.625p {vdd} 19905.625p 0 21438.125p 0 21468.125p {vdd} 23000.625p {vdd}
+ 23030.625p 0 27688.125p 0 27718.125p {vdd} 29250.625p {vdd} 29280.625p 0 30813.125p 0
+ 30843.125p {vdd} 33938.125p {vdd} 33968.125p 0 37063.125p 0 37093.125p {vdd} 40188.125p {vdd}
+ 40218.125p 0 43313.125p 0 43343.125p {vdd} 46438.125p {vdd} 46468.125p 0)
vs3p5 s3p5 0 pwl(0p {vdd} 5813.125p {vdd} 5843.125p 0 8938.125p 0 8968.125p {vdd} 16750.625p {vdd}
+ 16780.625p 0 23000.625p 0 23030.625p {vdd} 24563.125p {vdd} 24593.125p 0 27688.125p 0
+ 27718.125p {vdd} 30813.125p {vdd} 30843.125p 0 33938.125p 0 33968.125p {vdd} 37063.125p {vdd}
+ 37093.125p 0 40188.125p 0 40218.125p {vdd} 43313.125p {vdd} 43343.125p 0 46438.125p 0
+ 46468.125p {vdd})
vs3p6 s3p6 0 pwl(0p {vdd} 2688.125p {vdd} 2718.125p 0 4250.625p 0 4280.625p {vdd} 5813.125p {vdd}
+ 5843.125p 0 8938.125p 0 8968.125p {vdd} 15188.125p {vdd} 15218.125p 0 16750.625p 0
+ 16780.625p {vdd} 18313.125p {vdd} 18343.125p 0 23000.625p 0 23030.625p {vdd} 24563.125p {vdd}
+ 24593.125p 0 29250.625p 0 29280.625p {vdd} 33938.125p {vdd} 33968.125p 0 37063.125p 0
+ 37093.125p {vdd} 40188.125p {vdd} 40218.125p 0 43313.125p 0 43343.125p {vdd} 46438.125p {vdd}
+ 46468.125p 0)

* one slice, 2 kohm comparator output impedance, 15 fF on every output (flop input and wire)
.subckt demux_tb_slice P0 P1 P2 P3 P4 P5 P6 CK RSTB
+ QE0 QE1 QE2 QE3 QE4 QE5 QE6 QO0 QO1 QO2 QO3 QO4 QO5 QO6 CLKD2 VDD
rd0 P0 D0 2k
rd1 P1 D1 2k
rd2 P2 D2 2k
rd3 P3 D3 2k
rd4 P4 D4 2k
rd5 P5 D5 2k
rd6 P6 D6 2k
xdemux D0 D1 D2 D3 D4 D5 D6 CK RSTB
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
.ends

* four slices
xs0 s0p0 s0p1 s0p2 s0p3 s0p4 s0p5 s0p6 s0ck rstb
+ s0qe0 s0qe1 s0qe2 s0qe3 s0qe4 s0qe5 s0qe6 s0qo0 s0qo1 s0qo2 s0qo3 s0qo4 s0qo5 s0qo6
+ s0clkd2 vddd demux_tb_slice
xs1 s1p0 s1p1 s1p2 s1p3 s1p4 s1p5 s1p6 s1ck rstb
+ s1qe0 s1qe1 s1qe2 s1qe3 s1qe4 s1qe5 s1qe6 s1qo0 s1qo1 s1qo2 s1qo3 s1qo4 s1qo5 s1qo6
+ s1clkd2 vddd demux_tb_slice
xs2 s2p0 s2p1 s2p2 s2p3 s2p4 s2p5 s2p6 s2ck rstb
+ s2qe0 s2qe1 s2qe2 s2qe3 s2qe4 s2qe5 s2qe6 s2qo0 s2qo1 s2qo2 s2qo3 s2qo4 s2qo5 s2qo6
+ s2clkd2 vddd demux_tb_slice
xs3 s3p0 s3p1 s3p2 s3p3 s3p4 s3p5 s3p6 s3ck rstb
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

* CLKD2 held low in reset, then first rising edge on the first CKk rise after release
* (CK1 at 2453.1 ps, CK2 at 2843.75 ps, CK3 at 3234.4 ps, CK0 at 3625 ps)
let reset_max = 0
let delay_max = -1
let delay_min = 1
compose first_edge values 3625e-12 2453.125e-12 2843.75e-12 3234.375e-12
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
* Frame 0 is skipped because its QO still holds the power-up state of the odd latches.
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
let settle_ps = 781.25 - left_ps
let change_ps = right_ps - 1171.875
echo "demux_window_ps = $&window_ps"
echo "demux_clkhalf_margin_early_ps = $&left_ps"
echo "demux_clkhalf_margin_late_ps = $&right_ps"
echo "demux_settle_after_ck_ps = $&settle_ps"
echo "demux_change_after_ck_ps = $&change_ps"

* captured symbols against the pattern
* For every output we try the four symbol offsets of its own slice and keep the one
* that matches. The symbol index is m = 4n + k, sampled at 1281.25 ps + m UI, and its
* pattern is read half a period after it settles.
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
      let i = 1
      while i le 13
        let iq = floor((4406.25e-12 + 3125e-12*i)/step + 0.5)
        let m = 8*i + offset
        let ip = floor((1281.25e-12 + 390.625e-12*m + 1031.25e-12)/step + 0.5)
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
