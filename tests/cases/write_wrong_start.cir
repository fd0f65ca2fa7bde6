* ============================================================================
* write_wrong_start.cir  the cell starts at 0
* ============================================================================
VSEL  wsel0      0 pwl(0 0 5.3n 0 5.5n 1.8 10.4n 1.8 10.6n 0 15.3n 0 15.5n 1.8 20.4n 1.8
+ 20.6n 0 25.3n 0 25.5n 1.8 30.4n 1.8 30.6n 0)
VQ    xc0.x0.q   0 pwl(0 0 15.45n 0 15.65n 1.8 25.45n 1.8 25.65n 0)
VQB   xc0.x0.qb  0 pwl(0 1.8 15.45n 1.8 15.65n 0 25.45n 0 25.65n 1.8)
