* ------------------------------------------------------------------
* no_idle.inc  demod stimulus without its idle line
* ------------------------------------------------------------------
* Copy of the demod stimulus with the idle line removed.
* bit_ns    200
* start_ns  100
* stop_ns   6700
* preamble  5
* trailing  2
* pattern   01101000110010111001
vphase phase 0 pwl(
+ 0 3.14159265
+ 150n 3.14159265
+ 300n 12.5663706
+ 500n 25.1327412
+ 700n 37.6991118
+ 900n 50.2654825
+ 1100n 62.8318531
+ 1300n 75.3982237
+ 1500n 81.681409
+ 1700n 87.9645943
+ 1900n 94.2477796
+ 2100n 100.530965
+ 2300n 106.81415
+ 2500n 119.380521
+ 2700n 125.663706
+ 2900n 131.946891
+ 3100n 144.513262
+ 3300n 150.796447
+ 3500n 163.362818
+ 3700n 175.929189
+ 3900n 188.495559
+ 4100n 194.778745
+ 4300n 201.06193
+ 4500n 213.6283
+ 4700n 226.194671
+ 4900n 232.477856
+ 5100n 245.044227
+ 5300n 251.327412
+ 5500n 257.610598
+ 5700n 263.893783
+ 5900n 276.460154
+ 6100n 289.026524
+ 6300n 295.309709
+ 6500n 301.592895
+ 6700n 307.87608
+ )
