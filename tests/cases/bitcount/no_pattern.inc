* ------------------------------------------------------------------
* no_pattern.inc  demod stimulus without its pattern line
* ------------------------------------------------------------------
* Copy of the demod stimulus with the pattern line removed.
* bit_ns    200
* start_ns  100
* stop_ns   5300
* preamble  4
* trailing  2
vphase phase 0 pwl(
+ 0 0
+ 100n 0
+ 300n 6.28318531
+ 500n 12.5663706
+ 700n 18.8495559
+ 900n 25.1327412
+ 1100n 37.6991118
+ 1300n 43.9822972
+ 1500n 50.2654825
+ 1700n 62.8318531
+ 1900n 69.1150384
+ 2100n 81.681409
+ 2300n 94.2477796
+ 2500n 106.81415
+ 2700n 113.097336
+ 2900n 119.380521
+ 3100n 131.946891
+ 3300n 144.513262
+ 3500n 150.796447
+ 3700n 163.362818
+ 3900n 169.646003
+ 4100n 175.929189
+ 4300n 182.212374
+ 4500n 194.778745
+ 4700n 207.345115
+ 4900n 213.6283
+ 5100n 219.911486
+ 5300n 226.194671
+ )
