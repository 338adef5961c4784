# fercal_stage drawn from the sky130 device generators; run by `make layout`

set out build/layout
file mkdir $out
snap internal
drc off

proc u {v} { expr {int(round($v * 200.0))} }

proc rect {layer x0 y0 x1 y1} {
    box values [u [expr {min($x0, $x1)}]] [u [expr {min($y0, $y1)}]] \
        [u [expr {max($x0, $x1)}]] [u [expr {max($y0, $y1)}]]
    paint $layer
}

proc hwire {layer y x0 x1 w} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {min($x0, $x1) - $h}] [expr {$y - $h}] [expr {max($x0, $x1) + $h}] [expr {$y + $h}]
}

proc vwire {layer x y0 y1 w} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y0, $y1) - $h}] [expr {$x + $h}] [expr {max($y0, $y1) + $h}]
}

proc square {layer x y s} {
    set h [expr {$s / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# cut, lower pad, upper pad
array set viadef {
    via1 {0.26 m1 0.32 m2 0.32}
    via2 {0.28 m2 0.40 m3 0.40}
    via3 {0.32 m3 0.40 m4 0.40}
    via4 {1.18 m4 1.30 m5 1.60}
}

proc via {kind x y} {
    lassign $::viadef($kind) cut lower lowpad upper uppad
    square $lower $x $y $lowpad
    square $upper $x $y $uppad
    square $kind $x $y $cut
}

proc label_port {name layer x y} {
    square $layer $x $y 0.3
    box values [u $x] [u $y] [u $x] [u $y]
    label $name c $layer
    port make
}

# device cells

proc makecell {gen args} {
    set p [sky130::${gen}_defaults]
    foreach {k v} $args { dict set p $k $v }
    set cell [magic::gencell_makecell sky130::$gen {*}$p]
    if {![info exists ::geometry($cell)]} {
        load $cell
        cellname filepath $cell $::out
        save
        set ::geometry($cell) [parse_mag $::out/$cell.mag]
    }
    return $cell
}

proc parse_mag {file} {
    set f [open $file]
    set layer ""
    set rects [dict create]
    foreach line [split [read $f] \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {
            dict lappend rects $layer [list [expr {$a / 200.0}] [expr {$b / 200.0}] \
                [expr {$c / 200.0}] [expr {$d / 200.0}]]
        }
    }
    close $f
    return $rects
}

proc bbox {rects} {
    set x0 1e9; set y0 1e9; set x1 -1e9; set y1 -1e9
    foreach r $rects {
        lassign $r a b c d
        set x0 [expr {min($x0, $a)}]; set y0 [expr {min($y0, $b)}]
        set x1 [expr {max($x1, $c)}]; set y1 [expr {max($y1, $d)}]
    }
    return [list $x0 $y0 $x1 $y1]
}

# Terminals of a one-finger transistor drawn with its gate contact below: the gate is the
# lowest li-metal1 contact, source and drain the left and right ones.
proc mos_pins {cell} {
    set cuts [lsort -real -index 1 [dict get $::geometry($cell) viali]]
    set gate [lindex $cuts 0]
    set sd [lsort -real -index 0 [lrange $cuts 1 end]]
    lassign [lindex $sd 0] a b c d
    set s [list [expr {($a + $c) / 2.0}] [expr {$b - 0.06}] [expr {$d + 0.06}]]
    lassign [lindex $sd 1] a b c d
    set dr [list [expr {($a + $c) / 2.0}] [expr {$b - 0.06}] [expr {$d + 0.06}]]
    lassign $gate a b c d
    set g [list [expr {($a + $c) / 2.0}] [expr {($b + $d) / 2.0}] [expr {$b - 0.06}] [expr {$d + 0.06}]]
    return [list $s $dr $g]
}

proc place {cell x y} {
    box values [u $x] [u $y] [u $x] [u $y]
    getcell $cell child 0 0
}

# risers: one vertical metal3 line per net, right of the transistor rows

# Each pair of halves has a quiet net between its two lines, so neither half couples more
# to the other's output than its own does.
set riser_nets {XP XN YP YN BI EI ENB en init OUTP VCP OUTN VSS GNP VBN GNN AVDD SUMP VCN SUMN}
set riser_x0 38.0
set i 0
foreach net $riser_nets {
    set riser($net) [expr {$riser_x0 + $i * 1.0}]
    set span($net) {}
    incr i
}

proc touch {net y} { lappend ::span($net) $y }

# metal2 bus from x0 to the net's riser
proc bus {net y x0} {
    set xr $::riser($net)
    hwire m2 $y $x0 $xr 0.32
    via via2 $xr $y
    touch $net $y
}

# Transistor row. Each unit is {cell source drain gate}, or {cell dummy}; units sit at
# a fixed pitch with their gate contacts on one line. Source and drain run up in metal1 to the
# buses above the row, gates down to the buses below. Returns the row's lowest and highest y.
set pitch 1.6
proc mosrow {units x0 yg sdnets gnets} {
    set top -1e9
    set bottom 1e9
    foreach unit $units {
        lassign [mos_pins [lindex $unit 0]] s d g
        set top [expr {max($top, [lindex $s 2] - [lindex $g 1], [lindex $d 2] - [lindex $g 1])}]
        set bottom [expr {min($bottom, [lindex $g 2] - ([lindex $g 1]))}]
    }
    set sdbase [expr {$yg + $top + 0.7}]
    set gbase [expr {$yg + $bottom - 0.7}]
    set k 0
    set buses {}
    foreach net $sdnets {
        set yb [expr {$sdbase + $k * 0.7}]
        if {![info exists ysd($net)]} { set ysd($net) $yb }
        lappend buses $net $yb
        incr k
    }
    set k 0
    foreach net $gnets {
        set yb [expr {$gbase - $k * 0.7}]
        if {![info exists yga($net)]} { set yga($net) $yb }
        lappend buses $net $yb
        incr k
    }

    set x $x0
    foreach unit $units {
        set cell [lindex $unit 0]
        lassign [mos_pins $cell] s d g
        set y [expr {$yg - [lindex $g 1]}]
        place $cell $x $y
        if {[lindex $unit 1] eq "dummy"} {
            # every terminal on the supply, so LVS drops it
            rect m1 [expr {$x + [lindex $s 0] - 0.115}] [expr {$y + [lindex $g 2]}] \
                [expr {$x + [lindex $d 0] + 0.115}] [expr {$y + max([lindex $s 2], [lindex $d 2])}]
            lappend ::dummies [list $x $yg]
        } else {
            lassign $unit cell sn dn gn
            foreach pin [list $s $d] net [list $sn $dn] {
                set px [expr {$x + [lindex $pin 0]}]
                vwire m1 $px [expr {$y + [lindex $pin 2] - 0.2}] $ysd($net) 0.23
                via via1 $px $ysd($net)
            }
            set gx [expr {$x + [lindex $g 0]}]
            vwire m1 $gx $yg $yga($gn) 0.23
            via via1 $gx $yga($gn)
        }
        set x [expr {$x + $::pitch}]
    }
    foreach {net yb} $buses { bus $net $yb [expr {$x0 - 0.6}] }
    return [list [expr {$gbase - ([llength $gnets] - 1) * 0.7}] \
        [expr {$sdbase + ([llength $sdnets] - 1) * 0.7}]]
}

# tap strip along a contact box 0.17 wide
proc tapstrip {kind x0 y0 x1 y1} {
    if {$kind eq "n"} { set diff nsd; set cont nsc } else { set diff psd; set cont psc }
    rect $diff [expr {$x0 - 0.12}] [expr {$y0 - 0.12}] [expr {$x1 + 0.12}] [expr {$y1 + 0.12}]
    rect li [expr {$x0 - 0.08}] [expr {$y0 - 0.08}] [expr {$x1 + 0.08}] [expr {$y1 + 0.08}]
    rect m1 [expr {$x0 - 0.06}] [expr {$y0 - 0.06}] [expr {$x1 + 0.06}] [expr {$y1 + 0.06}]
    rect $cont $x0 $y0 $x1 $y1
    rect viali $x0 $y0 $x1 $y1
}

# ladder of tap strips: horizontal ones at ys, joined by two sides
proc ladder {kind xl xr ys} {
    foreach y $ys {
        tapstrip $kind $xl [expr {$y - 0.085}] $xr [expr {$y + 0.085}]
    }
    set ylo [lindex $ys 0]
    set yhi [lindex $ys end]
    foreach x [list $xl $xr] {
        tapstrip $kind [expr {$x - 0.085}] [expr {$ylo - 0.085}] [expr {$x + 0.085}] [expr {$yhi + 0.085}]
    }
}

set dummies {}
cellname create fercal_stage
load fercal_stage
box values 0 0 0 0

# transistor cells

set m1cell [makecell sky130_fd_pr__pfet_01v8 w 5 l 0.5 guard 0 topc 0]
set m2cell [makecell sky130_fd_pr__pfet_01v8 w 5 l 0.15 guard 0 topc 0]
set m3cell [makecell sky130_fd_pr__nfet_01v8 w 5 l 0.15 guard 0 topc 0]
set m4cell [makecell sky130_fd_pr__nfet_01v8 w 5 l 0.3 guard 0 topc 0]
set tgn [makecell sky130_fd_pr__nfet_01v8 w 2 l 0.15 guard 0 topc 0]
set tgp [makecell sky130_fd_pr__pfet_01v8 w 2 l 0.25 guard 0 topc 0]
set drn [makecell sky130_fd_pr__nfet_01v8 w 1 l 0.15 guard 0 topc 0]
set drp $tgp
set smn [makecell sky130_fd_pr__nfet_01v8 w 0.42 l 0.15 guard 0 topc 0]
set smp [makecell sky130_fd_pr__pfet_01v8 w 0.42 l 0.25 guard 0 topc 0]
set inp [makecell sky130_fd_pr__pfet_01v8 w 0.84 l 0.25 guard 0 topc 0]
load fercal_stage

# unit orders: A is the positive half, B the negative one
proc halves {cell pattern a b} {
    set units {}
    foreach letter [split $pattern ""] {
        if {$letter eq "A"} { lappend units [concat $cell $a] } else { lappend units [concat $cell $b] }
    }
    return $units
}

# row of matched halves with a dummy at each end; returns the next row's y
proc matched_row {cell pattern a b sdnets gnets y} {
    set units [concat [list [list $cell dummy]] [halves $cell $pattern $a $b] [list [list $cell dummy]]]
    set yg [expr {$y + 1.0 + [llength $gnets] * 0.7 + 0.9}]
    lassign [mosrow $units [rowx [llength $units]] $yg $sdnets $gnets] lo hi
    return [expr {$hi + 1.0}]
}

set xl 0.0
set xcenter 16.0
proc rowx {n} { expr {$::xcenter - ($n - 1) * $::pitch / 2.0} }

# NMOS rows, bottom up: small devices, M4, M3
set nrows {}
set y 94.0
set taps_n [list $y]

set units [list [list $smn VSS GNP ENB]]
lappend units {*}[halves $tgn ABBA {VBN GNP EI} {VBN GNN EI}]
lappend units [list $smn VSS GNN ENB] [list $drn VSS BI init] [list $drn VSS EI BI] [list $smn VSS ENB en]
set yg [expr {$y + 4.6}]
lassign [mosrow $units [rowx [llength $units]] $yg {BI EI ENB VSS GNP VBN GNN VSS} {ENB EI init BI en}] lo hi
set y [expr {$hi + 1.0}]
lappend taps_n $y

set y [matched_row $m4cell ABBAABBAABBAABBA {VSS YP GNP} {VSS YN GNN} {VSS YP YN} {GNP VSS GNN} $y]
lappend taps_n $y

set y [matched_row $m3cell ABBAABBA {YP OUTP VCN} {YN OUTN VCN} {YP YN OUTP OUTN} {VCN} $y]
lappend taps_n $y
ladder p $xl [expr {2 * $xcenter}] $taps_n
set ndummies $dummies
set dummies {}

# PMOS rows in one n-well, bottom up: M2, M1, small devices
set y [expr {$y + 3.0}]
set nwell_bottom [expr {$y - 0.6}]
set taps_p [list $y]

set y [matched_row $m2cell ABBAABBA {XP OUTP VCP} {XN OUTN VCP} {XP XN OUTP OUTN} {VCP} $y]
lappend taps_p $y

set y [matched_row $m1cell ABBAABBA {AVDD XP SUMP} {AVDD XN SUMN} {AVDD XP XN} {SUMP AVDD SUMN} $y]
lappend taps_p $y

set units [list [list $smp AVDD SUMP en]]
lappend units {*}[halves $tgp ABBA {VBN GNP BI} {VBN GNN BI}]
lappend units [list $smp AVDD SUMN en] [list $drp AVDD BI init] [list $drp AVDD EI BI] [list $inp AVDD ENB en]
set yg [expr {$y + 1.0 + 2 * 0.7 + 0.9}]
lassign [mosrow $units [rowx [llength $units]] $yg {SUMP AVDD SUMN AVDD GNP VBN GNN AVDD BI EI ENB} {en BI init}] lo hi
set y [expr {$hi + 1.0}]
lappend taps_p $y
ladder n $xl [expr {2 * $xcenter}] $taps_p
rect nwell [expr {$xl - 0.6}] $nwell_bottom [expr {2 * $xcenter + 0.6}] [expr {$y + 0.6}]
set pdummies $dummies
set transistor_top $y

# dummies tied to the nearest ladder side
foreach d $ndummies {
    lassign $d x yd
    if {$x < $xcenter} { hwire m1 $yd $xl $x 0.3 } else { hwire m1 $yd $x [expr {2 * $xcenter}] 0.3 }
}
foreach d $pdummies {
    lassign $d x yd
    if {$x < $xcenter} { hwire m1 $yd $xl $x 0.3 } else { hwire m1 $yd $x [expr {2 * $xcenter}] 0.3 }
}

# ladders to the supply risers
set x [expr {2 * $xcenter}]
foreach ytap [list [lindex $taps_n 0] [lindex $taps_n end]] {
    via via1 $x $ytap
    bus VSS $ytap $x
}
foreach ytap [list [lindex $taps_p 0] [lindex $taps_p end]] {
    via via1 $x $ytap
    bus AVDD $ytap $x
}

# amplifier and CMFB capacitors in one row: Cc at the ends, the four Ccm as GNP GNN GNN GNP

set cc [makecell sky130_fd_pr__cap_mim_m3_1 w 15.5 l 15.5]
set ccm [makecell sky130_fd_pr__cap_mim_m3_1 w 12 l 12]
load fercal_stage

proc cap_pins {cell} {
    set g $::geometry($cell)
    return [list [bbox [dict get $g metal3]] [bbox [dict get $g mimcapcontact]] [bbox [dict get $g mimcap]]]
}

set caps [list [list $cc SUMP GNP] [list $ccm GNP OUTP] [list $ccm GNN OUTP] \
    [list $ccm GNN OUTN] [list $ccm GNP OUTN] [list $cc SUMN GNN]]
set ycap 118.0
set x [expr {$riser_x0 + [llength $riser_nets] * 1.0 + 4.0}]
set topnets {SUMP GNP VSS GNN SUMN}
set botnets {GNP VSS GNN VSS OUTP OUTN}
set capx {}
set plate_top -1e9
set plate_bottom 1e9
foreach cap $caps {
    lassign [cap_pins [lindex $cap 0]] plate top mim
    set x [expr {$x - [lindex $plate 0]}]
    lappend capx $x
    place [lindex $cap 0] $x $ycap
    set plate_top [expr {max($plate_top, $ycap + [lindex $plate 3])}]
    set plate_bottom [expr {min($plate_bottom, $ycap + [lindex $plate 1])}]
    set x [expr {$x + [lindex $plate 2] + 3.0}]
}
set capx_end $x

# top plates up to metal5 buses, bottom plates down to metal4 buses
set k 0
set topbus {}
foreach net $topnets {
    set yb [expr {$plate_top + 2.5 + $k * 3.2}]
    if {![info exists ytop($net)]} { set ytop($net) $yb }
    lappend topbus $net $yb
    incr k
}
set k 0
set botbus {}
foreach net $botnets {
    set yb [expr {$plate_bottom - 1.0 - $k * 1.0}]
    if {![info exists ybot($net)]} { set ybot($net) $yb }
    lappend botbus $net $yb
    incr k
}
foreach cap $caps cx $capx {
    lassign $cap cell tnet bnet
    lassign [cap_pins $cell] plate top mim
    set tx [expr {$cx + ([lindex $top 0] + [lindex $top 2]) / 2.0}]
    vwire m4 $tx [expr {$ycap + [lindex $top 3] - 1.0}] $ytop($tnet) 1.3
    via via4 $tx $ytop($tnet)
    set bx [expr {$cx + ([lindex $plate 0] + [lindex $plate 2]) / 2.0}]
    vwire m3 $bx [expr {$ycap + [lindex $plate 1] + 1.0}] $ybot($bnet) 1.0
    via via3 $bx $ybot($bnet)
}
foreach {net yb} $topbus {
    set xr $riser($net)
    hwire m5 $yb $xr [lindex $capx end] 1.6
    via via4 $xr $yb
    via via3 $xr $yb
    touch $net $yb
}
foreach {net yb} $botbus {
    set xr $riser($net)
    hwire m4 $yb $xr [lindex $capx end] 0.6
    via via3 $xr $yb
    touch $net $yb
}

# capacitor array: 8 columns by 4 rows of 11 x 11 um units in a ring of dummies
#
# Each column is split into a lower half (rows 0 and 1) and an upper half (rows 2 and 3), and
# each half holds one Cs and one Cf unit of one set and side, so every capacitor has its
# centroid in the middle of the array. Set B is set A mirrored about the middle row, so both
# sets see the same gradients and the same wiring. Bottom plates leave each half on metal2
# lines right of the column, top plates on a metal5 strap over it, the lower halves downwards
# and the upper halves upwards.

set plan {
    {CSBP CSBN CSAN CSAP CFAP CFAN CFBN CFBP}
    {CFBP CFBN CFAN CFAP CSAP CSAN CSBN CSBP}
    {CFAP CFAN CFBN CFBP CSBP CSBN CSAN CSAP}
    {CSAP CSAN CSBN CSBP CFBP CFBN CFAN CFAP}
}

set unit [makecell sky130_fd_pr__cap_mim_m3_1 w 11 l 11]
load fercal_stage
lassign [cap_pins $unit] uplate utop umim
set px 17.0
set py 12.6
set ymid [expr {1.5 * $py}]
set mirror {TAP TBP TBP TAP TAN TBN TBN TAN CSAP CSBP CSBP CSAP CFAP CFBP CFBP CFAP
    CSAN CSBN CSBN CSAN CFAN CFBN CFBN CFAN}
set bottom_order {CSAP CFAP CSBP CFBP CSAN CFAN CSBN CFBN}
set top_order {TAP TBN TAN TBP}
set utx [expr {([lindex $utop 0] + [lindex $utop 2]) / 2.0}]

# metal3 buses for bottom plates, metal4 buses for top plates, below the array and mirrored above
set k 0
foreach net $bottom_order {
    set ybus($net,0) [expr {-20.2 - $k * 1.2}]
    set ybus([dict get $mirror $net],1) [expr {2 * $ymid + 20.2 + $k * 1.2}]
    incr k
}
# Top-plate buses sit between grounded metal4 shields, so no top plate couples sideways to another
# top plate or to the bottom-plate buses.
set k 0
foreach net $top_order {
    set ybus($net,0) [expr {-32.7 - $k * 4.4}]
    set ybus([dict get $mirror $net],1) [expr {2 * $ymid + 32.7 + $k * 4.4}]
    incr k
}
set shield_y {}
for {set k 0} {$k <= [llength $top_order]} {incr k} {
    lappend shield_y [expr {-30.5 - $k * 4.4}] [expr {2 * $ymid + 30.5 + $k * 4.4}]
}

for {set r -1} {$r <= 4} {incr r} {
    for {set c -1} {$c <= 8} {incr c} {
        place $unit [expr {$c * $px}] [expr {$r * $py}]
    }
}

# Rows 0 and 3 take the inner line, rows 1 and 2 the outer one. The top-plate via sits on a
# metal4 tab in the gap next to the unit, because a via4 over the generator's MIM contact is
# an overlap of contacts between cells that Magic refuses.
for {set r 0} {$r < 4} {incr r} {
    set side [expr {$r > 1}]
    set line [expr {$r == 0 || $r == 3 ? 7.3 : 8.6}]
    set tab [expr {$side ? 6.2 : -6.2}]
    set ry [expr {$r * $py}]
    for {set c 0} {$c < 8} {incr c} {
        set net [lindex $plan [expr {3 - $r}] $c]
        set cx [expr {$c * $px}]
        set lx [expr {$cx + $line}]
        hwire m3 $ry [expr {$cx + [lindex $uplate 2] - 0.3}] $lx 0.6
        via via2 $lx $ry
        vwire m2 $lx $ry $ybus($net,$side) 0.5
        via via2 $lx $ybus($net,$side)
        lappend bottom_reach $lx
        set ty [expr {$ry + $tab}]
        vwire m4 [expr {$cx + $utx}] $ry $ty 1.3
        via via4 [expr {$cx + $utx}] $ty
        set strap($c,$side) [string map {CS T CF T} $net]
    }
}
for {set c 0} {$c < 8} {incr c} {
    foreach side {0 1} r {1 2} {
        set tnet $strap($c,$side)
        set sx [expr {$c * $px + $utx}]
        vwire m5 $sx [expr {$r * $py + ($side ? 6.2 : -6.2)}] $ybus($tnet,$side) 3.0
        via via4 $sx $ybus($tnet,$side)
        lappend top_reach $sx
    }
}

# Each net's bus pair is joined left of the array, metal2 for bottom plates and metal5 for top
# plates. Every bus runs the array's full width, so each top-plate strap crosses every other net's
# bus and the couplings of the P and N plates stay equal.
set bottom_end [tcl::mathfunc::max {*}$bottom_reach]
set top_end [tcl::mathfunc::max {*}$top_reach]
proc join_buses {net jx xend bus bus_width cut join join_width} {
    foreach side {0 1} {
        hwire $bus $::ybus($net,$side) $jx $xend $bus_width
        via $cut $jx $::ybus($net,$side)
    }
    vwire $join $jx $::ybus($net,0) $::ybus($net,1) $join_width
    label_port $net $bus [expr {$jx + $join_width}] $::ybus($net,0)
}
set k 0
foreach net $bottom_order {
    join_buses $net [expr {-26.0 - $k * 1.0}] $bottom_end m3 0.6 via2 m2 0.5
    incr k
}
set k 0
set shield_x {}
foreach net $top_order {
    set jx [expr {-37.0 - $k * 7.0}]
    join_buses $net $jx $top_end m4 0.8 via4 m5 1.6
    lappend shield_x [expr {$jx + 3.5}]
    incr k
}
lappend shield_x [expr {$jx - 3.5}]

# shields: metal4 lines between the top-plate buses, metal5 lines between their joins, tied to VSS
# on the right through the dummy ring's tie
set shield_right [expr {8 * $px + [lindex $uplate 2] + 5.0}]
set shield_lo [tcl::mathfunc::min {*}$shield_y]
set shield_hi [tcl::mathfunc::max {*}$shield_y]
foreach y $shield_y {
    hwire m4 $y [lindex $shield_x end] $shield_right 0.6
    foreach x $shield_x { via via4 $x $y }
}
foreach x $shield_x { vwire m5 $x $shield_lo $shield_hi 1.6 }
vwire m4 $shield_right $shield_lo $shield_hi 1.0

# dummy ring: both plates joined on metal4, the ring tied to VSS
proc dummy {c r} { expr {$c < 0 || $c > 7 || $r < 0 || $r > 3} }
for {set r -1} {$r <= 4} {incr r} {
    for {set c -1} {$c <= 8} {incr c} {
        if {![dummy $c $r]} continue
        set cx [expr {$c * $px}]
        set cy [expr {$r * $py}]
        rect m4 [expr {$cx + [lindex $utop 2] - 0.2}] [expr {$cy - 4.0}] [expr {$cx + [lindex $uplate 2] - 0.1}] [expr {$cy + 4.0}]
        if {$c < 8 && [dummy [expr {$c + 1}] $r]} {
            rect m4 [expr {$cx + [lindex $uplate 2] - 0.3}] [expr {$cy - 2.0}] [expr {$cx + $px + [lindex $utop 0] + 0.3}] [expr {$cy + 2.0}]
        }
        if {$r < 4 && [dummy $c [expr {$r + 1}]]} {
            rect m4 [expr {$cx + $utx - 2.0}] [expr {$cy + [lindex $utop 3] - 0.3}] [expr {$cx + $utx + 2.0}] [expr {$cy + $py + [lindex $utop 1] + 0.3}]
        }
    }
}
set vx [expr {8 * $px + [lindex $uplate 2] + 3.0}]
set vy [expr {4 * $py}]
hwire m4 $vy [expr {8 * $px + [lindex $uplate 2] - 0.3}] $shield_right 2.0
via via3 $vx $vy
set vtop [expr {[lindex $taps_n 0] - 6.0}]
vwire m3 $vx $vy $vtop 1.0
via via3 $vx $vtop
hwire m4 $vtop $riser(VSS) $vx 1.0
via via3 $riser(VSS) $vtop
touch VSS $vtop

# risers and port labels
foreach net $riser_nets {
    set ys [lsort -real $span($net)]
    vwire m3 $riser($net) [lindex $ys 0] [lindex $ys end] 0.4
}
foreach net {AVDD VSS SUMP SUMN OUTP OUTN VBN VCN VCP init en} {
    set yend [lindex [lsort -real $span($net)] end]
    vwire m3 $riser($net) $yend [expr {$yend + 1.5}] 0.4
    label_port $net m3 $riser($net) [expr {$yend + 1.5}]
}

# write out
cellname filepath fercal_stage $out
save
gds write $out/fercal_stage.gds
quit -noprompt
