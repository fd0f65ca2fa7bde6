# ============================================================================
# lobrf_column.tcl  Magic script drawing the 16-cell column
# ============================================================================
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/lobrf_column.tcl
# Writes build/layout/lobrf_column.gds. Coordinates are in um, x across the
# column and y along the bitline.

set out build/layout
set placed 0
file mkdir $out
units internal
snap internal

# ---------------------------------------------------------------- drawing procedures
proc u {value} { return [expr {round($value * 200.0)}] }

proc at {x0 y0 x1 y1} { box values [u $x0] [u $y0] [u $x1] [u $y1] }

proc rect {layer x0 y0 x1 y1} {
    at $x0 $y0 $x1 $y1
    paint $layer
}

# A kit device without guard ring, poly contacts or metal, with its gate
# centred at (x, y). The generators draw at the origin, so each size is drawn
# once in its own cell, placed and flattened in place, which lets neighbours
# share their diffusion contacts.
proc device {kind w l x y} {
    set name [string map {. p} "lobrf_${kind}_w${w}_l${l}"]
    if {[lsearch [cellname list allcells] $name] < 0} {
        load $name
        box values 0 0 0 0
        set params [sky130::sky130_fd_pr__${kind}_defaults]
        dict set params w $w
        dict set params l $l
        foreach key {guard topc botc full_metal viasrc viadrn viagate} {
            dict set params $key 0
        }
        sky130::sky130_fd_pr__${kind}_draw $params
        load $::drawing
    }
    box values 0 0 0 0
    getcell $name child 0 0 parent [u $x] [u $y]
    set instance device[incr ::placed]
    identify $instance
    flatten -doinplace $instance
}

# Cuts are drawn at their Magic size, centred at (x, y).
proc cut {layer x y} {
    set half [dict get {pc 0.085 mcon 0.085 via1 0.13 via2 0.14} $layer]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Wires along y (vertical) and along x (horizontal), by centre line and width
proc vwire {layer x width y0 y1} {
    rect $layer [expr {$x - $width / 2.0}] $y0 [expr {$x + $width / 2.0}] $y1
}
proc hwire {layer y width x0 x1} {
    rect $layer $x0 [expr {$y - $width / 2.0}] $x1 [expr {$y + $width / 2.0}]
}

# Poly contact with its poly pad long in y and its li pad long in x
proc polycontact {x y} {
    rect poly [expr {$x - 0.135}] [expr {$y - 0.165}] [expr {$x + 0.135}] [expr {$y + 0.165}]
    rect li   [expr {$x - 0.165}] [expr {$y - 0.085}] [expr {$x + 0.165}] [expr {$y + 0.085}]
    cut pc $x $y
}

# li to met1, with the met1 pad long in y unless along is x
proc mcon {x y {along y}} {
    if {$along eq "y"} {
        rect m1 [expr {$x - 0.115}] [expr {$y - 0.145}] [expr {$x + 0.115}] [expr {$y + 0.145}]
    } else {
        rect m1 [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$y + 0.115}]
    }
    cut mcon $x $y
}

# met1 to met2, with the met1 pad long in x and the met2 pad long in y
proc via1 {x y} {
    rect m1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    cut via1 $x $y
}

# met2 to met3, with the met2 pad long in y
proc via2 {x y} {
    rect m2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    rect m3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    cut via2 $x $y
}

proc pin {name layer x0 y0 x1 y1} {
    rect $layer $x0 $y0 $x1 $y1
    label $name c $layer
}

# ---------------------------------------------------------------- cell plan
# Storage gates at a + 0, 0.44, 0.88 and 1.32; read gates from b. M1 and NN0
# sit 0.57 apart so that the lvt implant clears the regular gate of NN0.
set a   0.60
set b   [expr {$a + 2.62}]
set gpd0 [expr {$a + 0.44}]
set gpd1 [expr {$a + 0.88}]
set gpg1 [expr {$a + 1.32}]
set gm1 [expr {$b + 0.44}]
set gn0 [expr {$b + 1.01}]
set gn1 [expr {$b + 1.45}]
set W   5.48

# Rows along y: select contacts, nfet centre, the two contact rows between
# nfets and pfets, pfet bottom edge, select contact above the pfets, height.
# Poly contacts keep 0.19 from n diffusion and 0.235 from p diffusion.
set yc0  0.445
set yn   0.93
set y1   1.415
set y2   1.875
set yp   2.195
set ysel 3.515
set H    3.95

# met2 tracks along the column. The VSS strap runs between wblb and lbl,
# so that lbl sees no write bitline beside it.
set x_wbl  [expr {$a - 0.22}]
set x_wblb [expr {$a + 1.54}]
set x_vss  [expr {$a + 1.97}]
set x_lbl  [expr {$b - 0.22}]
set x_vddp [expr {$b + 1.23}]
set x_vdd  [expr {$b + 1.65}]

# ============================================================================
# lobrf_bitcell
# ============================================================================
set drawing lobrf_bitcell
load $drawing
box values 0 0 0 0

# ---------------------------------------------------------------- devices
device nfet_01v8     0.42 0.15 $a    $yn
device nfet_01v8     0.42 0.15 $gpd0 $yn
device nfet_01v8     0.42 0.15 $gpd1 $yn
device nfet_01v8     0.42 0.15 $gpg1 $yn
device nfet_01v8_lvt 0.42 0.15 $b    $yn
device nfet_01v8_lvt 0.42 0.15 $gm1  $yn
device nfet_01v8     0.42 0.15 $gn0  $yn
device nfet_01v8     0.42 0.15 $gn1  $yn
device pfet_01v8     0.42 0.15 $gpd0 [expr {$yp + 0.21}]
device pfet_01v8     0.42 0.15 $gpd1 [expr {$yp + 0.21}]
device pfet_01v8     1.00 0.15 $gm1  [expr {$yp + 0.50}]
device pfet_01v8     0.84 0.15 $gn0  [expr {$yp + 0.42}]
device pfet_01v8     0.84 0.15 $gn1  [expr {$yp + 0.42}]

set ypc [expr {$yp + 0.21}]

# The shared VDDP contact of the select pfet and NP0 ends at NP0's narrower
# width. The select pfet's taller part above it is too short for a cut, so it
# is left as plain diffusion under li.
at [expr {$gm1 + 0.135}] [expr {$yp + 0.78}] [expr {$gm1 + 0.305}] [expr {$yp + 0.94}]
erase pdc
paint pdiff
rect li [expr {$gm1 + 0.135}] [expr {$yp + 0.70}] [expr {$gm1 + 0.305}] [expr {$yp + 1.02}]

# ---------------------------------------------------------------- wells, taps and rails
# Each rail is half of the one shared with the flipped neighbour. Its tap and
# via cuts are centred on the cell edge, so the two copies coincide. The taps
# end 0.18 inside the short edges to keep the n-well overlap of a lone column.
rect nwell 0 [expr {$yp - 0.35}] $W $H
rect psd 0.18 0 [expr {$W - 0.18}] 0.125
rect nsd 0.18 [expr {$H - 0.125}] [expr {$W - 0.18}] $H
foreach edge [list 0 $H] {
    set inner [expr {$edge == 0 ? 0.165 : $H - 0.165}]
    rect li 0 $edge $W $inner
    rect m1 0 $edge $W $inner
    rect [expr {$edge == 0 ? "psc" : "nsc"}] 0.30 [expr {$edge - 0.085}] [expr {$W - 0.30}] [expr {$edge + 0.085}]
    rect mcon 0.30 [expr {$edge - 0.085}] [expr {$W - 0.30}] [expr {$edge + 0.085}]
}

# ---------------------------------------------------------------- gate poly
# shared gates of the nfet and pfet rows
foreach x [list $gpd0 $gpd1 $gm1 $gn0 $gn1] {
    vwire poly $x 0.15 [expr {$yn + 0.21}] $yp
}
# pass gates and M2 reach down to their contacts, the select pfet up to its own
foreach x [list $a $gpg1 $b] {
    vwire poly $x 0.15 $yc0 [expr {$yn - 0.21}]
    polycontact $x $yc0
}
vwire poly $gm1 0.15 [expr {$yp + 1.0}] $ysel
polycontact $gm1 $ysel

# ---------------------------------------------------------------- supplies to devices
foreach x [list [expr {$a + 0.66}] [expr {$b + 0.725}] [expr {$b + 1.67}]] {
    vwire li $x 0.17 0 [expr {$yn - 0.15}]
}
vwire li [expr {$a + 0.66}] 0.17 [expr {$ypc + 0.15}] $H

# ---------------------------------------------------------------- cross-coupled pair
# q: drains joined on met1, gate of the q-side pair in row y2
polycontact $gpd1 $y2
hwire li $y2 0.17 [expr {$a + 0.135}] $gpd1
vwire m1 [expr {$a + 0.22}] 0.23 [expr {$yn - 0.145}] [expr {$ypc + 0.145}]
foreach y [list $yn $y2 $ypc] { mcon [expr {$a + 0.22}] $y }
# qb: the same in row y1, which runs on to the NOR gates
polycontact $gpd0 $y1
polycontact $gn1 $y1
hwire li $y1 0.17 $gpd0 $gn1
vwire m1 [expr {$a + 1.10}] 0.23 [expr {$yn - 0.145}] [expr {$ypc + 0.145}]
foreach y [list $yn $y1 $ypc] { mcon [expr {$a + 1.10}] $y }

# ---------------------------------------------------------------- read port
# x: M1-M2 node and select pfet drain, gate of NN0 and NP0 in row y2
vwire m1 [expr {$b + 0.22}] 0.23 [expr {$yn - 0.145}] [expr {$ypc + 0.145}]
foreach y [list $yn $y2 $ypc] { mcon [expr {$b + 0.22}] $y }
hwire li $y2 0.17 [expr {$b + 0.135}] $gn0
polycontact $gn0 $y2
# n: NOR output to the M2 gate below the nfet row and the NP1 drain above it
hwire m1 $yc0 0.26 [expr {$b - 0.145}] [expr {$b + 1.345}]
mcon $b $yc0 x
set yjog [expr {($y1 + $y2) / 2.0}]
vwire m1 [expr {$b + 1.23}] 0.23 $yc0 [expr {$yjog + 0.115}]
mcon [expr {$b + 1.23}] $yn
hwire m1 $yjog 0.23 [expr {$b + 1.115}] [expr {$b + 1.785}]
vwire m1 [expr {$b + 1.67}] 0.23 [expr {$yjog - 0.115}] [expr {$ypc + 0.145}]
mcon [expr {$b + 1.67}] $ypc
# VDDP: shared source of the select pfet and NP0
hwire m1 [expr {$yp + 0.42}] 0.26 [expr {$b + 0.61}] [expr {$x_vddp + 0.16}]
mcon [expr {$b + 0.725}] [expr {$yp + 0.42}]
via1 $x_vddp [expr {$yp + 0.42}]

# ---------------------------------------------------------------- selects
# wsel joins both pass gates on met1 and rises to its met3 track
hwire m1 $yc0 0.26 [expr {$a - 0.145}] [expr {$gpg1 + 0.145}]
mcon $a $yc0 x
mcon $gpg1 $yc0 x
via1 [expr {$a + 0.66}] $yc0
via2 [expr {$a + 0.66}] $yc0
hwire m3 $yc0 0.33 0 $W
# rsel enters at the select pfet's contact above the pfet row
mcon $gm1 $ysel x
via1 $gm1 $ysel
via2 $gm1 $ysel
hwire m3 $ysel 0.33 0 $W

# ---------------------------------------------------------------- bitlines and straps
foreach x [list $x_wbl $x_wblb $x_lbl] {
    mcon $x $yn
    via1 $x $yn
}
foreach x [list $x_wbl $x_wblb $x_lbl $x_vddp] {
    vwire m2 $x 0.14 0 $H
}
foreach x [list $x_vss $x_vdd] {
    vwire m2 $x 0.26 0 $H
}
cut via1 $x_vss 0
cut via1 $x_vdd $H

# ---------------------------------------------------------------- labels
pin wbl  m2 [expr {$x_wbl - 0.07}]  1.5 [expr {$x_wbl + 0.07}]  2.5
pin wblb m2 [expr {$x_wblb - 0.07}] 1.5 [expr {$x_wblb + 0.07}] 2.5
pin lbl  m2 [expr {$x_lbl - 0.07}]  1.5 [expr {$x_lbl + 0.07}]  2.5
pin VDDP m2 [expr {$x_vddp - 0.07}] 1.2 [expr {$x_vddp + 0.07}] 2.0
pin VSS  m1 2.0 0 3.0 0.165
pin VDD  m1 2.0 [expr {$H - 0.165}] 3.0 $H
pin wsel m3 0.1 [expr {$yc0 - 0.165}] 0.5 [expr {$yc0 + 0.165}]
pin rsel m3 0.1 [expr {$ysel - 0.165}] 0.5 [expr {$ysel + 0.165}]
pin q    m1 [expr {$a + 0.105}] 1.3 [expr {$a + 0.335}] 1.7
pin qb   m1 [expr {$a + 0.985}] 1.7 [expr {$a + 1.215}] 2.1
pin x    m1 [expr {$b + 0.105}] 1.3 [expr {$b + 0.335}] 1.7
pin n    m1 [expr {$b + 1.115}] 1.0 [expr {$b + 1.345}] 1.4
pin np   li [expr {$b + 1.145}] 2.6 [expr {$b + 1.315}] 2.9

# ============================================================================
# lobrf_column
# ============================================================================
set drawing lobrf_column
load $drawing
box values 0 0 0 0

# ---------------------------------------------------------------- cells
# Odd cells are flipped about their long edge, so that pairs share the VDD
# rail and n-well and neighbouring pairs share the VSS rail.
for {set k 0} {$k < 16} {incr k} {
    box values 0 0 0 0
    if {$k % 2} {
        getcell lobrf_bitcell child 0 0 parent 0 [u [expr {($k + 1) * $H}]] v
    } else {
        getcell lobrf_bitcell child 0 0 parent 0 [u [expr {$k * $H}]]
    }
    identify X$k
}

# ---------------------------------------------------------------- far end
# The last cell's VSS rail gets the other half of its tap and rail.
set top [expr {16 * $H}]
rect psd 0.18 $top [expr {$W - 0.18}] [expr {$top + 0.125}]
rect li 0 $top $W [expr {$top + 0.165}]
rect m1 0 $top $W [expr {$top + 0.165}]
vwire m2 $x_vss 0.26 $top [expr {$top + 0.165}]

# ---------------------------------------------------------------- select pins
for {set k 0} {$k < 16} {incr k} {
    if {$k % 2} {
        set yw [expr {($k + 1) * $H - $yc0}]
        set yr [expr {($k + 1) * $H - $ysel}]
    } else {
        set yw [expr {$k * $H + $yc0}]
        set yr [expr {$k * $H + $ysel}]
    }
    pin wsel$k m3 0.05 [expr {$yw - 0.165}] 1.0 [expr {$yw + 0.165}]
    pin rsel$k m3 0.05 [expr {$yr - 0.165}] 1.0 [expr {$yr + 0.165}]
}

# ============================================================================
# precharge and keeper, at the NAND end below cell 0
# ============================================================================
# The rows mirror a cell's: XKIN next to the shared VSS rail, the pfets in
# an n-well with its own tap and VDD rail at the bottom edge.
set gpre 0.90
set gkp  2.60
set ginv 4.30
set pn   [expr {-$yn}]
set p1   [expr {-$y1}]
set p2   [expr {-$y2}]
set pp   [expr {-$yp}]
set pvddp -3.20
set pbot -4.425

# ---------------------------------------------------------------- devices
device pfet_01v8 1.50 0.15 $gpre [expr {$pp - 0.75}]
device pfet_01v8 0.42 1.50 $gkp  [expr {$pp - 0.21}]
device pfet_01v8 0.42 0.15 $ginv [expr {$pp - 0.21}]
device nfet_01v8 0.42 0.15 $ginv $pn

# ---------------------------------------------------------------- wells, taps and rails
rect nwell 0 $pbot $W [expr {$pp + 0.35}]
rect psd 0.18 -0.125 [expr {$W - 0.18}] 0
rect li 0 -0.165 $W 0
rect m1 0 -0.165 $W 0
rect nsd 0.36 [expr {$pbot + 0.18}] [expr {$W - 0.36}] [expr {$pbot + 0.43}]
rect nsc 0.48 [expr {$pbot + 0.22}] [expr {$W - 0.48}] [expr {$pbot + 0.39}]
rect li 0 [expr {$pbot + 0.18}] $W [expr {$pbot + 0.43}]
rect m1 0 [expr {$pbot + 0.15}] $W [expr {$pbot + 0.46}]
rect mcon 0.48 [expr {$pbot + 0.22}] [expr {$W - 0.48}] [expr {$pbot + 0.39}]

# ---------------------------------------------------------------- gates
vwire poly $gpre 0.15 $pp $p2
polycontact $gpre $p2
vwire poly $gkp 0.27 $pp $p2
polycontact $gkp $p2
vwire poly $ginv 0.15 $pp [expr {$pn - 0.21}]
polycontact $ginv $p1

# ---------------------------------------------------------------- lbl
# precharge drain to keeper drain, then up to the keeper inverter's gate
set kd [expr {0.75 + 0.145}]
hwire li [expr {$pp - 0.24}] 0.17 [expr {$gpre + 0.135}] [expr {$gkp - $kd}]
vwire li [expr {$gkp - $kd}] 0.17 $p1 [expr {$pp - 0.21}]
hwire li $p1 0.17 [expr {$gkp - $kd - 0.085}] $ginv
mcon $x_lbl $p1 x
via1 $x_lbl $p1

# ---------------------------------------------------------------- kb
vwire m1 [expr {$ginv - 0.22}] 0.23 [expr {$pp - 0.355}] [expr {$pn + 0.145}]
mcon [expr {$ginv - 0.22}] $pn
mcon [expr {$ginv - 0.22}] [expr {$pp - 0.21}]
mcon [expr {$ginv - 0.22}] $p2
hwire li $p2 0.17 $gkp [expr {$ginv - 0.135}]

# ---------------------------------------------------------------- VDDP and VSS
foreach x [list [expr {$gkp + $kd}] [expr {$ginv + 0.22}]] {
    vwire li $x 0.17 [expr {$pvddp - 0.085}] [expr {$pp - 0.30}]
    mcon $x $pvddp x
}
mcon [expr {$gpre - 0.22}] $pvddp x
hwire m1 $pvddp 0.26 [expr {$gpre - 0.365}] [expr {$ginv + 0.365}]
via1 $x_vddp $pvddp
vwire li [expr {$ginv + 0.22}] 0.17 [expr {$pn + 0.15}] 0

# ---------------------------------------------------------------- tracks and pins
foreach x [list $x_wbl $x_wblb $x_lbl $x_vddp] {
    vwire m2 $x 0.14 $pbot 0
}
foreach x [list $x_vss $x_vdd] {
    vwire m2 $x 0.26 $pbot 0
}
cut via1 $x_vdd [expr {$pbot + 0.305}]
mcon $gpre $p2 x
via1 $gpre $p2
vwire m2 $gpre 0.14 $pbot $p2
foreach {name x width} [list wbl $x_wbl 0.14 wblb $x_wblb 0.14 lbl $x_lbl 0.14 \
        VDDP $x_vddp 0.14 pchb $gpre 0.14 VSS $x_vss 0.26 VDD $x_vdd 0.26] {
    pin $name m2 [expr {$x - $width / 2.0}] $pbot [expr {$x + $width / 2.0}] [expr {$pbot + 0.8}]
}

gds write $out/lobrf_column.gds
quit -noprompt
