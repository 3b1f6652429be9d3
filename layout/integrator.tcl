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
set pitch_x 13.5           ;# 5 um unit, its plate and an 8-track channel on the right
set pitch_y 10.0
set columns 9              ;# 7 active columns in a ring of dummies
set rows 6                 ;# 4 active rows in a ring of dummies
set array_x 7.0            ;# centre of the left dummy column
set array_y 38.6           ;# centre of the bottom dummy row
set bus_pitch 0.9
set switch_pitch 2.4
set down_pitch 0.65
set up_pitch 1.0           ;# wider, for the nodes that float in p2

# Top plates and the split node leave the array upwards to their own bus bank, with the
# top-plate switches above it. Bottom plates leave downwards to the bank of the
# bottom-plate switches. The input and reference pins never come near a node that
# floats in p2, and the banks' wires see the same neighbours.
set bottom_buses {
    vss outn outp binp br1p bup vcm bun br1n binn vinp vinn vrefp vrefn vdd
    ins insb inx inxb r1c r1cb r1h r1hb r1l r1lb r2c r2cb r2h r2hb r2l r2lb rsw rswb
}
set top_buses {
    sump vss sumn vcmi tpp vss tpn vdd xp vss xn vdd p1 p1b p2 p2b rsw rswb
}
set straps {vss vdd rsw rswb}    ;# nets with buses in both banks, joined on the left
set ports {vdd vss vinp vinn vrefp vrefn vcm vcmi sump sumn outp outn p1 p1b p2 p2b
           ins insb inx inxb r1c r1cb r1h r1hb r1l r1lb r2c r2cb r2h r2hb r2l r2lb rsw rswb}

set y_first $array_y
set y_last [expr {$array_y + $pitch_y * ($rows - 1)}]
set x_first $array_x
set x_last [expr {$array_x + $pitch_x * ($columns - 1)}]
set x_centre [expr {($x_first + $x_last) / 2.0}]

set index 0
foreach net $bottom_buses {
    set y [expr {$y_first - 6.0 - $bus_pitch * $index}]
    lappend bus_rows(bottom) [list $net $y]
    if {![info exists bus_y(bottom,$net)]} { set bus_y(bottom,$net) $y }
    incr index
}
set bottom_switch_y [expr {$y - 3.8}]
set index 0
foreach net $top_buses {
    set y [expr {$y_last + 5.0 + $bus_pitch * $index}]
    lappend bus_rows(top) [list $net $y]
    if {![info exists bus_y(top,$net)]} { set bus_y(top,$net) $y }
    incr index
}
set top_switch_y [expr {$y + 3.8}]

# Every wire that lands on a bus records where, so that each bus spans its own
# connections only.
proc land {bank net x} {
    global reach
    lappend reach($bank,$net) $x [expr {$x + 0.34}]
}

# Metal3 from the array down onto a bottom bus
proc drop_m3 {net x from} {
    global bus_y
    set y $bus_y(bottom,$net)
    rect metal3 $x [expr {$y - 0.2}] [expr {$x + 0.3}] $from
    rect metal3 [expr {$x - 0.02}] [expr {$y - 0.2}] [expr {$x + 0.32}] [expr {$y + 0.2}]
    rect via2 [expr {$x + 0.01}] [expr {$y - 0.14}] [expr {$x + 0.29}] [expr {$y + 0.14}]
    land bottom $net [expr {$x - 0.02}]
}

# Metal4 onto a bus through a short metal3 landing on the far side of the bus
proc land_m4 {bank net x from} {
    global bus_y
    set y $bus_y($bank,$net)
    if {$bank eq "top"} {
        rect metal4 $x $from [expr {$x + 0.3}] [expr {$y - 0.4}]
        rect metal4 [expr {$x - 0.02}] [expr {$y - 0.85}] [expr {$x + 0.32}] [expr {$y - 0.4}]
        rect metal3 [expr {$x - 0.02}] [expr {$y - 0.85}] [expr {$x + 0.32}] [expr {$y + 0.2}]
        rect via3 [expr {$x - 0.01}] [expr {$y - 0.8}] [expr {$x + 0.31}] [expr {$y - 0.45}]
    } else {
        rect metal4 $x [expr {$y + 0.4}] [expr {$x + 0.3}] $from
        rect metal4 [expr {$x - 0.02}] [expr {$y + 0.4}] [expr {$x + 0.32}] [expr {$y + 0.85}]
        rect metal3 [expr {$x - 0.02}] [expr {$y - 0.2}] [expr {$x + 0.32}] [expr {$y + 0.85}]
        rect via3 [expr {$x - 0.01}] [expr {$y + 0.45}] [expr {$x + 0.31}] [expr {$y + 0.8}]
    }
    rect via2 [expr {$x + 0.01}] [expr {$y - 0.14}] [expr {$x + 0.29}] [expr {$y + 0.14}]
    land $bank $net [expr {$x - 0.02}]
}

# Metal1 from a switch onto its bus
proc stub_m1 {bank net x from} {
    global bus_y
    set y $bus_y($bank,$net)
    if {$bank eq "top"} {
        rect metal1 $x [expr {$y - 0.2}] [expr {$x + 0.3}] $from
    } else {
        rect metal1 $x $from [expr {$x + 0.3}] [expr {$y + 0.2}]
    }
    rect via1 [expr {$x + 0.02}] [expr {$y - 0.13}] [expr {$x + 0.28}] [expr {$y + 0.13}]
    land $bank $net $x
}

# SWITCH CELLS
# The bottom row has its gate contacts on top, the top row underneath, both facing
# their buses.
proc switch_cell {name device w l side} {
    load $name
    box 0 0 0 0
    set contacts [expr {$side eq "top" ? {topc 0 botc 1} : {topc 1 botc 0}}]
    set parameters [dict merge [sky130::${device}_defaults] \
        [list w $w l $l nf 1 guard 0] $contacts]
    sky130::${device}_draw $parameters
    save $name
}

foreach side {bottom top} {
    foreach w {1 2} {
        switch_cell integrator_${side}_n$w sky130_fd_pr__nfet_01v8_lvt $w 0.15 $side
    }
    foreach {w tag} {1 1 1.5 1p5 3 3} {
        switch_cell integrator_${side}_p$tag sky130_fd_pr__pfet_01v8_lvt $w 0.35 $side
    }
}

load integrator

# MIM ARRAY
# Units by active row (bottom up) and column, each naming its top and bottom plate.
# Every bank has its centroid at the centre. Cu and Cs are single units, so only the
# P and N pair of each is centred, on the middle column, with the shunt units in the
# corners of the next columns to keep the split nodes short. The series unit carries
# the split node on its bottom plate, which also leaves upwards: above the cap on the
# P side and below it on the N side. In every channel a split node's track then
# neighbours only nets of its own side.
set unit_nets {
    cin_p  {tpp binp}   cin_n  {tpn binn}
    cr1_p  {tpp br1p}   cr1_n  {tpn br1n}
    ci_p   {sump outn}  ci_n   {sumn outp}
    cu_p   {xp bup}     cu_n   {xn bun}
    cs_p   {tpp xp}     cs_n   {tpn xn}
    csh_p  {xp vcm}     csh_n  {xn vcm}
}
set floorplan {
    {ci_n  ci_n  csh_n cu_n csh_p ci_p  ci_p}
    {cr1_n cr1_p ci_n  cs_n ci_p  cin_p cin_n}
    {cin_n cin_p ci_p  cs_p ci_n  cr1_p cr1_n}
    {ci_p  ci_p  csh_p cu_p csh_n ci_n  ci_n}
}

proc mim_unit {x y} {
    rect metal3 [expr {$x - 2.7}] [expr {$y - 2.7}] [expr {$x + 2.7}] [expr {$y + 2.7}]
    rect mimcap [expr {$x - 2.5}] [expr {$y - 2.5}] [expr {$x + 2.5}] [expr {$y + 2.5}]
    rect mimcc [expr {$x - 2.3}] [expr {$y - 2.3}] [expr {$x + 2.3}] [expr {$y + 2.3}]
    rect metal4 [expr {$x - 2.35}] [expr {$y - 2.35}] [expr {$x + 2.35}] [expr {$y + 2.35}]
}

# Bottom plate brought up to metal4 below (or above) the cap, 1.2 um clear of it
proc bottom_to_m4 {x y {sign -1}} {
    set near [expr {$y + $sign * 2.7}]
    set far [expr {$y + $sign * 4.3}]
    rect metal3 [expr {$x - 2.7}] [expr {min($near, $far)}] [expr {$x + 2.7}] [expr {max($near, $far)}]
    set near [expr {$y + $sign * 3.68}]
    set far [expr {$y + $sign * 4.0}]
    rect via3 [expr {$x - 1.0}] [expr {min($near, $far)}] [expr {$x + 1.0}] [expr {max($near, $far)}]
}

for {set column 0} {$column < $columns} {incr column} {
    set x [expr {$array_x + $pitch_x * $column}]

    # A dummy ties its plates together and joins the metal5 ring at its centre.
    for {set row 0} {$row < $rows} {incr row} {
        set y [expr {$array_y + $pitch_y * $row}]
        if {$column == 0 || $row == 0 || $column == $columns - 1 || $row == $rows - 1} {
            mim_unit $x $y
            bottom_to_m4 $x $y
            rect metal4 [expr {$x - 1.2}] [expr {$y - 4.1}] [expr {$x + 1.2}] [expr {$y - 2.0}]
            rect via4 [expr {$x - 0.59}] [expr {$y - 0.59}] [expr {$x + 0.59}] [expr {$y + 0.59}]
        }
    }
    if {$column == 0 || $column == $columns - 1} continue

    # Channel on the right of the column: metal3 tracks down, lowest unit nearest the
    # plate, then metal4 tracks up, highest unit nearest, so that no strip crosses a
    # track of its own layer.
    set down {}
    set up {}
    for {set active 0} {$active < $rows - 2} {incr active} {
        set unit [lindex $floorplan $active [expr {$column - 1}]]
        lassign [dict get $unit_nets $unit] top bottom
        if {$unit eq "cs_p"} {
            set up [linsert $up 0 [list $active $bottom above] [list $active $top top]]
        } elseif {$unit eq "cs_n"} {
            set up [linsert $up 0 [list $active $top top] [list $active $bottom below]]
        } else {
            lappend down [list $active $bottom]
            set up [linsert $up 0 [list $active $top top]]
        }
    }
    set track [expr {$x + 3.9}]
    foreach entry $down {
        lassign $entry active net
        set y [expr {$array_y + $pitch_y * ($active + 1)}]
        rect metal3 [expr {$x + 2.6}] [expr {$y - 2.2}] [expr {$track + 0.3}] [expr {$y - 1.6}]
        drop_m3 $net $track [expr {$y - 1.6}]
        set track [expr {$track + $down_pitch}]
    }
    set track [expr {$track + 0.2}]
    foreach entry $up {
        lassign $entry active net plate
        set y [expr {$array_y + $pitch_y * ($active + 1)}]
        if {$plate eq "top"} {
            mim_unit $x $y
            rect metal4 [expr {$x + 2.0}] [expr {$y + 1.6}] [expr {$track + 0.3}] [expr {$y + 2.2}]
            land_m4 top $net $track [expr {$y + 1.6}]
        } elseif {$plate eq "above"} {
            bottom_to_m4 $x $y 1
            rect metal4 [expr {$x - 1.2}] [expr {$y + 3.58}] [expr {$track + 0.3}] [expr {$y + 4.1}]
            land_m4 top $net $track [expr {$y + 3.58}]
        } else {
            bottom_to_m4 $x $y
            rect metal4 [expr {$x - 1.2}] [expr {$y - 4.1}] [expr {$track + 0.3}] [expr {$y - 3.58}]
            land_m4 top $net $track [expr {$y - 4.1}]
        }
        set track [expr {$track + $up_pitch}]
    }
}

# DUMMY RING
# The ring reaches vss through the corner dummy's plate tie.
rect metal5 [expr {$x_first - 0.9}] [expr {$y_first - 0.9}] [expr {$x_last + 0.9}] [expr {$y_first + 0.9}]
rect metal5 [expr {$x_first - 0.9}] [expr {$y_last - 0.9}] [expr {$x_last + 0.9}] [expr {$y_last + 0.9}]
rect metal5 [expr {$x_first - 0.9}] [expr {$y_first - 0.9}] [expr {$x_first + 0.9}] [expr {$y_last + 0.9}]
rect metal5 [expr {$x_last - 0.9}] [expr {$y_first - 0.9}] [expr {$x_last + 0.9}] [expr {$y_last + 0.9}]
land_m4 bottom vss [expr {$x_first - 0.15}] [expr {$y_first - 4.1}]

# SWITCHES
# Source on the left, gate in the middle, drain on the right, each straight to its bus.
proc place_switch {bank cell x y w l source gate drain} {
    box 0 0 0 0
    getcell $cell child 0 0 parent [um $x] [um $y]
    set half [expr {$w / 2.0}]
    set inner [expr {$l / 2.0 + 0.03}]
    set sign [expr {$bank eq "top" ? -1 : 1}]
    set y1 [expr {$y - $sign * $half}]
    set y2 [expr {$y + $sign * ($half - 0.2)}]
    rect metal1 [expr {$x - 1.0}] [expr {min($y1, $y2)}] [expr {$x - $inner}] [expr {max($y1, $y2)}]
    rect metal1 [expr {$x + $inner}] [expr {min($y1, $y2)}] [expr {$x + 1.0}] [expr {max($y1, $y2)}]
    stub_m1 $bank $source [expr {$x - 1.0}] $y1
    stub_m1 $bank $gate [expr {$x - 0.15}] [expr {$y + $sign * ($half + 0.05)}]
    stub_m1 $bank $drain [expr {$x + 0.7}] $y1
}

# One transmission gate a line: side a, NMOS gate, PMOS gate, side b, NMOS and PMOS width.
set gates(bottom) {
    binp ins insb vinp  2 3
    br1p r1c r1cb vcm   2 3
    br1p r1h r1hb vrefp 2 3
    br1p r1l r1lb vrefn 2 3
    bup  r2c r2cb vcm   2 3
    bup  r2h r2hb vrefp 2 3
    bup  r2l r2lb vrefn 2 3
    binp inx inxb binn  2 3
    outp rsw rswb outn  1 1.5
    bun  r2l r2lb vrefp 2 3
    bun  r2h r2hb vrefn 2 3
    bun  r2c r2cb vcm   2 3
    br1n r1l r1lb vrefp 2 3
    br1n r1h r1hb vrefn 2 3
    br1n r1c r1cb vcm   2 3
    binn ins insb vinn  2 3
}
set gates(top) {
    tpp  p1  p1b  vcmi  1 1
    tpp  p2  p2b  sump  1 1
    xp   p1  p1b  vcmi  1 1
    sump rsw rswb vcmi  1 1.5
    sumn rsw rswb vcmi  1 1.5
    xn   p1  p1b  vcmi  1 1
    tpn  p2  p2b  sumn  1 1
    tpn  p1  p1b  vcmi  1 1
}
set switch_y(bottom) $bottom_switch_y
set switch_y(top) $top_switch_y

foreach bank {bottom top} {
    set y $switch_y($bank)
    set count [expr {[llength $gates($bank)] / 6}]
    set pmos_x [expr {$x_centre - ($switch_pitch * $count + 2.0)}]
    set nmos_x [expr {$pmos_x + $switch_pitch * $count + 4.0}]
    set k 0
    foreach {a gate_n gate_p b w_n w_p} $gates($bank) {
        set tag [string map {. p} $w_p]
        place_switch $bank integrator_${bank}_p$tag [expr {$pmos_x + $switch_pitch * $k}] $y \
            $w_p 0.35 $a $gate_p $b
        place_switch $bank integrator_${bank}_n$w_n [expr {$nmos_x + $switch_pitch * $k}] $y \
            $w_n 0.15 $a $gate_n $b
        incr k
    }

    # BODY TAPS
    # A tap strip runs along the far side of each group.
    set sign [expr {$bank eq "top" ? -1 : 1}]
    set pmos_end [expr {$pmos_x + $switch_pitch * ($count - 1)}]
    set nmos_end [expr {$nmos_x + $switch_pitch * ($count - 1)}]
    set well_near [expr {$y + $sign * 2.4}]
    set well_far [expr {$y - $sign * 3.6}]
    rect nwell [expr {$pmos_x - 2.4}] [expr {min($well_near, $well_far)}] \
        [expr {$pmos_end + 1.6}] [expr {max($well_near, $well_far)}]
    set tap_y [expr {$y - $sign * 2.8}]
    foreach {tap contact x1 x2 net} [list nsd nsc [expr {$pmos_x - 2.0}] [expr {$pmos_end + 1.2}] vdd \
                                          psd psc [expr {$nmos_x - 2.0}] [expr {$nmos_end + 1.2}] vss] {
        rect $tap $x1 [expr {$tap_y - 0.3}] $x2 [expr {$tap_y + 0.3}]
        rect $contact [expr {$x1 + 0.2}] [expr {$tap_y - 0.1}] [expr {$x2 - 0.2}] [expr {$tap_y + 0.1}]
        rect locali [expr {$x1 + 0.1}] [expr {$tap_y - 0.2}] [expr {$x2 - 0.1}] [expr {$tap_y + 0.2}]
        rect viali [expr {$x1 + 0.2}] [expr {$tap_y - 0.1}] [expr {$x2 - 0.2}] [expr {$tap_y + 0.1}]
        rect metal1 [expr {$x1 + 0.1}] [expr {$tap_y - 0.2}] [expr {$x2 - 0.1}] [expr {$tap_y + 0.2}]
        stub_m1 $bank $net [expr {$x1 + 0.1}] [expr {$tap_y + $sign * 0.2}]
    }
}

# STRAPS
set x 0.3
foreach net $straps {
    set levels {}
    foreach bank {bottom top} {
        foreach entry $bus_rows($bank) {
            lassign $entry name y
            if {$name ne $net} continue
            lappend levels $y
            rect via1 [expr {$x + 0.07}] [expr {$y - 0.13}] [expr {$x + 0.33}] [expr {$y + 0.13}]
            lappend reach($bank,$net) $x
        }
    }
    set levels [lsort -real $levels]
    rect metal1 $x [expr {[lindex $levels 0] - 0.2}] [expr {$x + 0.4}] [expr {[lindex $levels end] + 0.2}]
    set x [expr {$x + 0.8}]
}

# BUSES
# Supplies and the nets joined on the left span their whole bank, so they shield too.
foreach bank {bottom top} {
    set ends {}
    foreach {key xs} [array get reach $bank,*] { lappend ends {*}$xs }
    set bank_right [lindex [lsort -real $ends] end]
    foreach entry $bus_rows($bank) {
        lassign $entry net y
        set xs [lsort -real $reach($bank,$net)]
        set left [lindex $xs 0]
        set right [lindex $xs end]
        if {[lsearch $straps $net] >= 0} {
            set right $bank_right
        }
        rect metal2 [expr {$left - 0.1}] [expr {$y - 0.2}] [expr {$right + 0.1}] [expr {$y + 0.2}]
        set port [lsearch $ports $net]
        if {$port >= 0 && ![info exists labelled($net)]} {
            set labelled($net) 1
            box [um [expr {$right - 0.1}]] [um $y] [um [expr {$right - 0.1}]] [um $y]
            label $net c metal2
            port make [expr {$port + 1}]
        }
    }
}

select top cell
save integrator
gds write integrator.gds
cd $root
quit -noprompt
