* ============================================================================
* write_trip_missing.cir  write_trip_known without xt7.qb
* ============================================================================
VSEL  wsel0      0 pwl(0 0 5.3n 0 5.5n 1.8 10.4n 1.8 10.6n 0 15.3n 0 15.5n 1.8 20.4n 1.8
+ 20.6n 0 25.3n 0 25.5n 1.8 30.4n 1.8 30.6n 0)
VQ    xc0.x0.q   0 pwl(0 1.8 5.45n 1.8 5.65n 0 15.45n 0 16.05n 1.8 25.45n 1.8 25.65n 0)
VQB   xc0.x0.qb  0 pwl(0 0 5.45n 0 5.65n 1.8 15.45n 1.8 16.05n 0 25.45n 0 25.65n 1.8)
VT1Q  xt1.q  0 pwl(0 0 6.0n 0 6.2n 1.8 16.0n 1.8 16.2n 0 26.0n 0 26.2n 1.8)
VT1QB xt1.qb 0 pwl(0 1.8 6.0n 1.8 6.2n 0 16.0n 0 16.2n 1.8 26.0n 1.8 26.2n 0)
VT2Q  xt2.q  0 pwl(0 0 6.0n 0 6.2n 1.8 16.0n 1.8 16.2n 0 26.0n 0 26.2n 1.8)
VT2QB xt2.qb 0 pwl(0 1.8 6.0n 1.8 6.2n 0 16.0n 0 16.2n 1.8 26.0n 1.8 26.2n 0)
VT3Q  xt3.q  0 pwl(0 0 6.0n 0 6.2n 1.8 16.0n 1.8 16.2n 0 26.0n 0 26.2n 1.8)
VT3QB xt3.qb 0 pwl(0 1.8 6.0n 1.8 6.2n 0 16.0n 0 16.2n 1.8 26.0n 1.8 26.2n 0)
VT4Q  xt4.q  0 pwl(0 0 6.0n 0 6.2n 1.8 16.0n 1.8 16.2n 0 26.0n 0 26.2n 1.8)
VT4QB xt4.qb 0 pwl(0 1.8 6.0n 1.8 6.2n 0 16.0n 0 16.2n 1.8 26.0n 1.8 26.2n 0)
VT5Q  xt5.q  0 pwl(0 0)
VT5QB xt5.qb 0 pwl(0 1.8)
VT6Q  xt6.q  0 pwl(0 0)
VT6QB xt6.qb 0 pwl(0 1.8)
VT7Q  xt7.q  0 pwl(0 0)
