set root [pwd]
file mkdir build/layout
cd build/layout
foreach old [glob -nocomplain *.mag integrator.gds] { file delete $old }

drc off
snap internal

proc um {value} { format %.3fum $value }

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# GEOMETRY (um)
set pitch_x 12.0           ;# 5 um unit, its plate and a 4-track channel on the right
set pitch_y 10.0
set array_x 8.0            ;# centre of the left dummy column
set array_y 48.5           ;# centre of the bottom dummy row
set bus_pitch 0.9
set bus_low 4.0            ;# the last bus
set switch_pitch 2.4

# Every net of the core has one horizontal metal2 bus. The summing and split nodes sit
# between quiet nets. The input and DAC1 bottom plates lie side by side below the
# top-plate buses, so that the wires of both banks cross them equally often.
set buses {
    vss sump vcmi sumn vcm xp vrefp xn vrefn outn tpp vdd tpn outp
    binp br1p br1n binn bup bun vinp vinn
    p1 p1b p2 p2b ins insb inx inxb r1c r1cb r1h r1hb r1l r1lb
    r2c r2cb r2h r2hb r2l r2lb rsw rswb
}
set count [llength $buses]
set index 0
foreach net $buses {
    set bus_y($net) [expr {$bus_low + $bus_pitch * ($count - 1 - $index)}]
    incr index
}

# Units of the array by active row (bottom up) and column: top plate, bottom plate.
# Each bank has its centroid at the centre. Cu and Cs are single units, so only the
# P and N pair of each is centred, on the middle column.
set unit_nets {
    cin_p  {tpp binp}   cin_n  {tpn binn}
    cr1_p  {tpp br1p}   cr1_n  {tpn br1n}
    ci_p   {sump outn}  ci_n   {sumn outp}
    cu_p   {xp bup}     cu_n   {xn bun}
    cs_p   {tpp xp}     cs_n   {tpn xn}
    csh_p  {xp vcm}     csh_n  {xn vcm}
}
set floorplan {
    {ci_n  ci_n  ci_n  cs_n ci_p  ci_p  ci_p}
    {csh_p cr1_n cr1_p cu_n cin_p cin_n csh_n}
    {csh_n cin_n cin_p cu_p cr1_p cr1_n csh_p}
    {ci_p  ci_p  ci_p  cs_p ci_n  ci_n  ci_n}
}

# SWITCH CELLS
proc switch_cell {name device w l} {
    load $name
    box 0 0 0 0
    set parameters [dict merge [sky130::${device}_defaults] \
        [list w $w l $l nf 1 guard 0 botc 0 topc 1]]
    sky130::${device}_draw $parameters
    save $name
}

foreach w {1 2} {
    switch_cell integrator_n$w sky130_fd_pr__nfet_01v8_lvt $w 0.15
}
foreach {w tag} {1 1 1.5 1p5 3 3} {
    switch_cell integrator_p$tag sky130_fd_pr__pfet_01v8_lvt $w 0.35
}

load integrator

# BUSES
set ports {vdd vss vinp vinn vrefp vrefn vcm vcmi sump sumn outp outn p1 p1b p2 p2b
           ins insb inx inxb r1c r1cb r1h r1hb r1l r1lb r2c r2cb r2h r2hb r2l r2lb rsw rswb}
set left 0.0
set right 122.0
foreach net $buses {
    set y $bus_y($net)
    rect metal2 $left [expr {$y - 0.2}] $right [expr {$y + 0.2}]
    box [um [expr {$left + 0.3}]] [um $y] [um [expr {$left + 0.3}]] [um $y]
    label $net c metal2
    set port [lsearch $ports $net]
    if {$port >= 0} {
        port make [expr {$port + 1}]
    }
}

# Drop a metal3 wire from the array onto its bus.
proc drop_m3 {net x top} {
    global bus_y
    set y $bus_y($net)
    rect metal3 $x [expr {$y - 0.2}] [expr {$x + 0.3}] $top
    rect metal3 [expr {$x - 0.02}] [expr {$y - 0.2}] [expr {$x + 0.32}] [expr {$y + 0.2}]
    rect via2 [expr {$x + 0.01}] [expr {$y - 0.14}] [expr {$x + 0.29}] [expr {$y + 0.14}]
}

# Drop a metal4 wire onto its bus through a short metal3 landing above the bus.
proc drop_m4 {net x top} {
    global bus_y
    set y $bus_y($net)
    rect metal4 $x [expr {$y + 0.4}] [expr {$x + 0.3}] $top
    rect metal4 [expr {$x - 0.02}] [expr {$y + 0.4}] [expr {$x + 0.32}] [expr {$y + 0.85}]
    rect metal3 [expr {$x - 0.02}] [expr {$y - 0.2}] [expr {$x + 0.32}] [expr {$y + 0.85}]
    rect via3 [expr {$x - 0.01}] [expr {$y + 0.45}] [expr {$x + 0.31}] [expr {$y + 0.8}]
    rect via2 [expr {$x + 0.01}] [expr {$y - 0.14}] [expr {$x + 0.29}] [expr {$y + 0.14}]
}

# Drop a metal1 wire from a switch up onto its bus.
proc rise_m1 {net x bottom} {
    global bus_y
    set y $bus_y($net)
    rect metal1 $x $bottom [expr {$x + 0.3}] [expr {$y + 0.2}]
    rect via1 [expr {$x + 0.02}] [expr {$y - 0.13}] [expr {$x + 0.28}] [expr {$y + 0.13}]
}

# MIM ARRAY
proc mim_unit {x y} {
    rect metal3 [expr {$x - 2.7}] [expr {$y - 2.7}] [expr {$x + 2.7}] [expr {$y + 2.7}]
    rect mimcap [expr {$x - 2.5}] [expr {$y - 2.5}] [expr {$x + 2.5}] [expr {$y + 2.5}]
    rect mimcc [expr {$x - 2.3}] [expr {$y - 2.3}] [expr {$x + 2.3}] [expr {$y + 2.3}]
    rect metal4 [expr {$x - 2.35}] [expr {$y - 2.35}] [expr {$x + 2.35}] [expr {$y + 2.35}]
}

# A dummy ties its plates together below the cap and goes up to the metal5 ring.
proc dummy_unit {x y} {
    mim_unit $x $y
    rect metal3 [expr {$x - 2.7}] [expr {$y - 4.3}] [expr {$x + 2.7}] [expr {$y - 2.7}]
    rect metal4 [expr {$x - 1.2}] [expr {$y - 4.1}] [expr {$x + 1.2}] [expr {$y - 2.0}]
    rect via3 [expr {$x - 1.0}] [expr {$y - 4.0}] [expr {$x + 1.0}] [expr {$y - 3.68}]
    rect via4 [expr {$x - 0.59}] [expr {$y - 0.59}] [expr {$x + 0.59}] [expr {$y + 0.59}]
}

set columns 9
set rows 6
for {set column 0} {$column < $columns} {incr column} {
    for {set row 0} {$row < $rows} {incr row} {
        set x [expr {$array_x + $pitch_x * $column}]
        set y [expr {$array_y + $pitch_y * $row}]
        if {$column == 0 || $row == 0 || $column == $columns - 1 || $row == $rows - 1} {
            dummy_unit $x $y
            continue
        }

        # Channel tracks: the lowest unit takes the tracks nearest its plate, so no
        # strip crosses a track of its own layer.
        set active [expr {$row - 1}]
        lassign [dict get $unit_nets [lindex $floorplan $active [expr {$column - 1}]]] top bottom
        set track_m3 [expr {$x + 3.9 + 1.3 * $active}]
        set track_m4 [expr {$x + 4.55 + 1.3 * $active}]
        mim_unit $x $y
        rect metal3 [expr {$x + 2.6}] [expr {$y - 2.2}] [expr {$track_m3 + 0.3}] [expr {$y - 1.6}]
        drop_m3 $bottom $track_m3 [expr {$y - 1.6}]
        rect metal4 [expr {$x + 2.0}] [expr {$y + 1.6}] [expr {$track_m4 + 0.3}] [expr {$y + 2.2}]
        drop_m4 $top $track_m4 [expr {$y + 2.2}]
    }
}

# DUMMY RING
set x_first $array_x
set x_last [expr {$array_x + $pitch_x * ($columns - 1)}]
set y_first $array_y
set y_last [expr {$array_y + $pitch_y * ($rows - 1)}]
rect metal5 [expr {$x_first - 5.0}] [expr {$y_first - 3.0}] [expr {$x_last + 3.0}] [expr {$y_first + 3.0}]
rect metal5 [expr {$x_first - 5.0}] [expr {$y_last - 3.0}] [expr {$x_last + 3.0}] [expr {$y_last + 3.0}]
rect metal5 [expr {$x_first - 5.0}] [expr {$y_first - 3.0}] [expr {$x_first + 3.0}] [expr {$y_last + 3.0}]
rect metal5 [expr {$x_last - 3.0}] [expr {$y_first - 3.0}] [expr {$x_last + 3.0}] [expr {$y_last + 3.0}]
rect via4 [expr {$x_first - 4.6}] [expr {$y_first - 0.59}] [expr {$x_first - 3.42}] [expr {$y_first + 0.59}]
drop_m4 vss [expr {$x_first - 4.6}] [expr {$y_first + 0.59}]
rect metal4 [expr {$x_first - 4.6}] [expr {$bus_y(vss) + 0.4}] [expr {$x_first - 3.42}] [expr {$y_first + 0.59}]

# SWITCHES
# One transmission gate a row: side a, NMOS gate, PMOS gate, side b, NMOS and PMOS width.
set gates {
    tpp  p1  p1b  vcmi  1 1
    tpp  p2  p2b  sump  1 1
    xp   p1  p1b  vcmi  1 1
    binp ins insb vinp  2 3
    br1p r1c r1cb vcm   2 3
    br1p r1h r1hb vrefp 2 3
    br1p r1l r1lb vrefn 2 3
    bup  r2c r2cb vcm   2 3
    bup  r2h r2hb vrefp 2 3
    bup  r2l r2lb vrefn 2 3
    sump rsw rswb vcmi  1 1.5
    binp inx inxb binn  2 3
    outp rsw rswb outn  1 1.5
    sumn rsw rswb vcmi  1 1.5
    bun  r2l r2lb vrefp 2 3
    bun  r2h r2hb vrefn 2 3
    bun  r2c r2cb vcm   2 3
    br1n r1l r1lb vrefp 2 3
    br1n r1h r1hb vrefn 2 3
    br1n r1c r1cb vcm   2 3
    binn ins insb vinn  2 3
    xn   p1  p1b  vcmi  1 1
    tpn  p2  p2b  sumn  1 1
    tpn  p1  p1b  vcmi  1 1
}
set pmos_x 3.0
set nmos_x [expr {$pmos_x + $switch_pitch * 24 + 4.0}]

# Source on the left, gate in the middle, drain on the right, each straight up to its bus.
proc place_switch {cell x w l source gate drain} {
    box 0 0 0 0
    getcell $cell child 0 0 parent [um $x] 0um
    set half [expr {$w / 2.0}]
    set inner [expr {$l / 2.0 + 0.03}]
    rect metal1 [expr {$x - 1.0}] [expr {-$half}] [expr {$x - $inner}] [expr {$half - 0.2}]
    rect metal1 [expr {$x + $inner}] [expr {-$half}] [expr {$x + 1.0}] [expr {$half - 0.2}]
    rise_m1 $source [expr {$x - 1.0}] [expr {-$half}]
    rise_m1 $gate [expr {$x - 0.15}] [expr {$half + 0.05}]
    rise_m1 $drain [expr {$x + 0.7}] [expr {-$half}]
}

set k 0
foreach {a gate_n gate_p b w_n w_p} $gates {
    set tag [string map {. p} $w_p]
    place_switch integrator_p$tag [expr {$pmos_x + $switch_pitch * $k}] $w_p 0.35 $a $gate_p $b
    place_switch integrator_n$w_n [expr {$nmos_x + $switch_pitch * $k}] $w_n 0.15 $a $gate_n $b
    incr k
}

# BODY TAPS
set pmos_end [expr {$pmos_x + $switch_pitch * 23}]
set nmos_end [expr {$nmos_x + $switch_pitch * 23}]
rect nwell [expr {$pmos_x - 2.4}] -3.6 [expr {$pmos_end + 1.6}] 2.4
foreach {tap contact x1 x2 net} [list nsd nsc [expr {$pmos_x - 2.0}] [expr {$pmos_end + 1.2}] vdd \
                                      psd psc [expr {$nmos_x - 2.0}] [expr {$nmos_end + 1.2}] vss] {
    rect $tap $x1 -3.1 $x2 -2.5
    rect $contact [expr {$x1 + 0.2}] -2.9 [expr {$x2 - 0.2}] -2.7
    rect locali [expr {$x1 + 0.1}] -3.0 [expr {$x2 - 0.1}] -2.6
    rect viali [expr {$x1 + 0.2}] -2.9 [expr {$x2 - 0.2}] -2.7
    rect metal1 [expr {$x1 + 0.1}] -3.0 [expr {$x2 - 0.1}] -2.6
    rise_m1 $net [expr {$x1 + 0.1}] -2.6
}

select top cell
save integrator
gds write integrator.gds
cd $root
quit -noprompt
