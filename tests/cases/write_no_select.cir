* ============================================================================
* write_no_select.cir  the select never rises
* ============================================================================
VSEL  wsel0      0 pwl(0 0)
VQ    xc0.x0.q   0 pwl(0 1.8)
VQB   xc0.x0.qb  0 pwl(0 0)
