# =============================================================================
# kls_core.tcl    drawn core: gain-cell array, precharge, replica column
# =============================================================================

# Coordinates are in um. Every device comes from the kit's generators in
# sky130A.tcl and is placed by its origin.

# -----------------------------------------------------------------------------
# Drawing helpers
# -----------------------------------------------------------------------------

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc device {type args} {
    global made
    set key [list $type {*}$args]
    if {![info exists made($key)]} {
        set made($key) [magic::gencell_makecell sky130::sky130_fd_pr__$type guard 0 {*}$args]
    }
    return $made($key)
}

proc place {cell name x y {orient 0}} {
    box 0 0 0 0
    getcell $cell $orient child 0 0 parent ${x}um ${y}um
    identify $name
}

# pads run along y unless told
proc via1 {x y {along y}} {
    if {$along eq "y"} { set dx 0.13; set dy 0.16 } else { set dx 0.16; set dy 0.13 }
    foreach layer {m1 m2} {
        rect $layer [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
    }
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect m2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    rect m3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect m3 [expr {$x - 0.16}] [expr {$y - 0.2}] [expr {$x + 0.16}] [expr {$y + 0.2}]
    rect m4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# substrate (p) or well (n) tap, contacted up to metal1
proc tap {kind x y} {
    if {$kind eq "p"} { set diff psd; set cut psc } else { set diff nsd; set cut nsc }
    rect $diff [expr {$x - 0.205}] [expr {$y - 0.205}] [expr {$x + 0.205}] [expr {$y + 0.205}]
    rect $cut [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect li [expr {$x - 0.085}] [expr {$y - 0.2}] [expr {$x + 0.085}] [expr {$y + 0.2}]
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect m1 [expr {$x - 0.145}] [expr {$y - 0.16}] [expr {$x + 0.145}] [expr {$y + 0.16}]
}

proc pin {name layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make
}

proc mid {pair} { return [expr {([lindex $pair 0] + [lindex $pair 1]) / 2.0}] }

# -----------------------------------------------------------------------------
# Floorplan
# -----------------------------------------------------------------------------

set pitch_x     5.6
set pitch_y     3.6
set rows        16
set data        16
set columns     18
set replica     4
set array_top   [expr {$rows * $pitch_y}]
set split       [expr {$data * $pitch_x}]

# column lines inside a cell, left to right
set shield_a    {0.05 0.33}
set wbl_x       {0.55 0.85}
set shield_b    {1.8 2.1}
set rbl_x       {4.3 4.6}

# lines right of the replica column
set vss_line    {101.6 101.9}
set vdd_line    {102.3 102.6}
set wwlr_line   {103.0 103.3}
set rwlr_line   {103.7 104.0}

# horizontal buses and rails
set vss_top     {58.0 58.6}
set vss_bottom  {-0.9 -0.4}
set pre_vdd     {-2.1 -1.5}
set pre_line    {-4.0 -3.65}
set port_low    -5.0
set logic_vdd   {-6.75 -6.15}
set right_end   103.6

# logic: slots end at logic_end, tracks at this pitch
set logic_end   89.0
set track_pitch 0.5

# -----------------------------------------------------------------------------
# Bitcell
# -----------------------------------------------------------------------------

set write_fet [device nfet_g5v0d10v5 w 0.5 l 4 botc 0]
set read_fet  [device nfet_01v8 w 1.0 l 0.5 botc 0]
set cell_mim  [device cap_mim_m3_1 w 2 l 2]

load kls_bitcell
place $write_fet xwr 2.84 2.915
place $read_fet xrd 4.365 1.2 90
place $cell_mim xcs 2.53 1.8

# write drain to wbl
rect m1 0.56 2.6 0.83 2.92
via1 0.695 2.76

# read source to rwl_b, read drain to rbl
rect m1 3.71 0.1 4.71 0.92
rect m1 4.3 1.44 4.6 1.75
via1 4.45 1.595

# storage node: write source, read gate, MIM bottom plate
rect m1 4.87 0.97 5.10 3.01
rect m1 2.9 1.9 5.10 2.2
rect m2 2.9 1.8 3.5 2.3
via1 3.075 2.05
via2 3.3 2.05

# substrate tap on the middle shield
tap p 1.95 1.1
via1 1.95 1.1

# MIM top plates, one vss strap a column
rect m4 0.995 0 2.605 $pitch_y
save kls_bitcell

# -----------------------------------------------------------------------------
# Array and replica column
# -----------------------------------------------------------------------------

load kls_core
for {set r 0} {$r < $rows} {incr r} {
    for {set c 0} {$c < $columns} {incr c} {
        if {$c < $data} {
            set name xc${r}_$c
        } elseif {$c == $data} {
            set name xref$r
        } else {
            set name xtim$r
        }
        place kls_bitcell $name [expr {$c * $pitch_x}] [expr {$r * $pitch_y}]
    }
}

# row lines, cut between the data and replica columns
for {set r 0} {$r < $rows} {incr r} {
    set y [expr {$r * $pitch_y}]
    set rwl [list [expr {$y + 0.1}] [expr {$y + 0.5}]]
    set wwl [list [expr {$y + 3.17}] [expr {$y + 3.47}]]
    rect m1 -1.0 [lindex $rwl 0] [expr {$split - 0.1}] [lindex $rwl 1]
    rect m1 -1.0 [lindex $wwl 0] [expr {$split - 0.1}] [lindex $wwl 1]
    pin rwl_b$r m1 -1.0 [lindex $rwl 0] -0.7 [lindex $rwl 1]
    pin wwl$r m1 -1.0 [lindex $wwl 0] -0.7 [lindex $wwl 1]

    # replica rows: four written cells, the rest held off
    if {$r < $replica} {
        set rwl_to [mid $rwlr_line]
        set wwl_to [mid $wwlr_line]
    } else {
        set rwl_to [mid $vdd_line]
        set wwl_to [mid $vss_line]
    }
    rect m1 [expr {$split + 0.1}] [lindex $rwl 0] [expr {$rwl_to + 0.16}] [lindex $rwl 1]
    rect m1 [expr {$split + 0.1}] [lindex $wwl 0] [expr {$wwl_to + 0.16}] [lindex $wwl 1]
    via1 $rwl_to [mid $rwl] x
    via1 $wwl_to [mid $wwl] x
}

# Names for one storage node of each replica line. Their cells are alike, so
# the match leaves their nets unnamed, and benches probe them by these.
foreach {c name} [list $data xreplica_xref0_sn [expr {$data + 1}] xreplica_xtim0_sn] {
    set x [expr {$c * $pitch_x + 4.87}]
    rect m1 $x 1.9 [expr {$x + 0.23}] 2.2
    label $name c m1
}

# vss shields, one more closing the last column
for {set c 0} {$c <= $columns} {incr c} {
    set x [expr {$c * $pitch_x}]
    set lines [list $shield_a]
    if {$c < $columns} { lappend lines $shield_b }
    foreach line $lines {
        set x1 [expr {$x + [lindex $line 0]}]
        set x2 [expr {$x + [lindex $line 1]}]
        rect m2 $x1 [lindex $vss_bottom 0] $x2 [lindex $vss_top 1]
        via1 [expr {($x1 + $x2) / 2}] [mid $vss_bottom] x
        via1 [expr {($x1 + $x2) / 2}] [mid $vss_top] x
    }
}

# data bitlines
for {set c 0} {$c < $data} {incr c} {
    set x [expr {$c * $pitch_x}]
    set wx1 [expr {$x + [lindex $wbl_x 0]}]
    set wx2 [expr {$x + [lindex $wbl_x 1]}]
    set rx1 [expr {$x + [lindex $rbl_x 0]}]
    set rx2 [expr {$x + [lindex $rbl_x 1]}]
    rect m2 $wx1 0.3 $wx2 [expr {$array_top + 2.0}]
    pin wbl$c m2 $wx1 [expr {$array_top + 1.7}] $wx2 [expr {$array_top + 2.0}]
    rect m2 $rx1 $port_low $rx2 [expr {$array_top - 0.3}]
    pin rbl$c m2 $rx1 $port_low $rx2 [expr {$port_low + 0.3}]
}

# lines right of the replica column
set cut_y [expr {$replica * $pitch_y}]
set vss_x [mid $vss_line]
set vdd_x [mid $vdd_line]
rect m2 [lindex $wwlr_line 0] 0 [lindex $wwlr_line 1] [expr {$cut_y - 0.1}]
rect m2 [lindex $rwlr_line 0] 0 [lindex $rwlr_line 1] [expr {$cut_y - 3.1}]
pin wwlr m2 [lindex $wwlr_line 0] 0 [lindex $wwlr_line 1] 0.3
pin rwlr_b m2 [lindex $rwlr_line 0] 0 [lindex $rwlr_line 1] 0.3
rect m2 [lindex $vss_line 0] [mid $vss_bottom] [lindex $vss_line 1] [lindex $vss_top 1]
rect m2 [lindex $vdd_line 0] [mid $logic_vdd] [lindex $vdd_line 1] [expr {$array_top - 3.1}]

# vss buses, the array's MIM straps down to metal1 at the right end
rect m1 -1.0 [lindex $vss_bottom 0] [expr {$vss_x + 0.16}] [lindex $vss_bottom 1]
rect m1 -1.0 [lindex $vss_top 0] $right_end [lindex $vss_top 1]
pin vss m1 -1.0 [lindex $vss_bottom 0] -0.7 [lindex $vss_bottom 1]
via1 $vss_x [mid $vss_bottom] x
via1 $vss_x [mid $vss_top] x
rect m4 0.995 $array_top $right_end [expr {$array_top + 1.2}]
via3 103.3 58.4
rect m3 102.75 58.2 103.46 58.6
via2 102.9 58.4
rect m2 102.76 58.1 103.56 58.5
via1 103.4 58.3 x

# -----------------------------------------------------------------------------
# Precharge
# -----------------------------------------------------------------------------

set pre_fet [device pfet_01v8 w 1.0 l 0.15 topc 0 botc 1]
for {set c 0} {$c < $data} {incr c} {
    set x [expr {$c * $pitch_x}]
    place $pre_fet xmp$c [expr {$x + 4.23}] -3.18
    rect m1 [expr {$x + 3.895}] -3.0 [expr {$x + 4.125}] [lindex $pre_vdd 1]
    via1 [expr {$x + 4.45}] -3.0
    tap n [expr {$x + 1.0}] -1.8
}
rect nwell -1.0 -4.3 [expr {$split - 0.4}] -1.2
rect m1 -1.0 [lindex $pre_line 0] 89.2 [lindex $pre_line 1]
rect m1 -1.0 [lindex $pre_vdd 0] [expr {$vdd_x + 0.16}] [lindex $pre_vdd 1]
pin vdd m1 -1.0 [lindex $pre_vdd 0] -0.7 [lindex $pre_vdd 1]
via1 $vdd_x [mid $pre_vdd] x

# -----------------------------------------------------------------------------
# Replica logic and precharge driver
# -----------------------------------------------------------------------------

# One slot a column of the logic: a pFET over an nFET, each given as
# {name w l left gate right}. Left and right are the nets of its two
# diffusions, chosen so that the two devices of a slot hand the channel the
# same net wherever their stubs line up.
set slots {
    {{xpw3  1.0  0.15 vdd wrep   wrep_b} {xnw3  0.5  0.15 vss wrep   wrep_b}}
    {{xpw4  4.0  0.15 vdd wrep_b wblr}   {xnw4  2.0  0.15 vss wrep_b wblr}}
    {{xpt1  1.68 0.15 vdd rblt   tr1}    {xnt1  0.42 0.15 vss rblt   tr1}}
    {{xpt2  1.68 0.15 vdd tr1    tr2}    {xnt2  0.84 0.15 vss tr1    tr2}}
    {{xpt3  3.36 0.15 vdd tr2    trip}   {xnt3  1.68 0.15 vss tr2    trip}}
    {{xmpa  1.0  0.15 vdd clk    clkb}   {xmna  0.5  0.15 vss clk    clkb}}
    {{xmpb  4.0  0.15 vdd clkb   pre_b}  {xmnb  2.0  0.15 vss clkb   pre_b}}
    {{xmpr  4.0  0.15 vdd pre_b  ref}    -}
    {{xmpt  2.0  0.15 vdd pre_b  rblt}   -}
}

# diffusion half length, and the terminals of one FET that need the channel
proc half {spec} { return [expr {[lindex $spec 2] / 2.0 + 0.29}] }

proc ends {kind spec xc} {
    lassign $spec name w l left gate right
    set rail [expr {$kind eq "p" ? "vdd" : "vss"}]
    set found [list $gate [expr {$xc + $l / 2.0 + 0.64}]]
    foreach net [list $left $right] side {-1 1} {
        if {$net ne $rail} { lappend found $net [expr {$xc + $side * ($l / 2.0 + 0.145)}] }
    }
    return $found
}

# slot centres, right-aligned to logic_end
set width 0
foreach slot $slots {
    set a 0
    foreach spec $slot { if {$spec ne "-"} { set a [expr {max($a, [half $spec])}] } }
    set width [expr {$width + 2 * $a + 0.98}]
}
set x [expr {$logic_end - $width}]
set logic_start [expr {$x - 1.0}]
set centres {}
set widest {p 0 n 0}
foreach slot $slots {
    set a 0
    foreach spec $slot { if {$spec ne "-"} { set a [expr {max($a, [half $spec])}] } }
    set xc [expr {$x + $a}]
    lappend centres $xc
    foreach kind {p n} spec $slot {
        if {$spec eq "-"} { continue }
        dict set widest $kind [expr {max([dict get $widest $kind], [lindex $spec 1])}]
        foreach {net xe} [ends $kind $spec $xc] { lappend span($net) $xe }
    }
    set x [expr {$xc + $a + 0.98}]
}

# lines from the replica column and the precharge row
set ref_x  [expr {$data * $pitch_x + [mid $rbl_x]}]
set rblt_x [expr {($data + 1) * $pitch_x + [mid $rbl_x]}]
set wblr_x [list [expr {$data * $pitch_x + [mid $wbl_x]}] [expr {($data + 1) * $pitch_x + [mid $wbl_x]}]]
set pre_x  [expr {$logic_end}]
lappend span(ref) $ref_x
lappend span(rblt) $rblt_x
lappend span(wblr) {*}$wblr_x
lappend span(pre_b) $pre_x

# Tracks are shared by nets whose spans do not meet, filled from the left.
set track_ends {}
foreach item [lsort -real -index 1 [lmap net [array names span] {
        list $net [tcl::mathfunc::min {*}$span($net)]}]] {
    lassign $item net low
    if {[llength $span($net)] < 2} { error "net $net has one end only" }
    set k 0
    while {$k < [llength $track_ends] && [lindex $track_ends $k] > $low - 0.6} { incr k }
    set high [tcl::mathfunc::max {*}$span($net)]
    if {$k == [llength $track_ends]} { lappend track_ends $high } else { lset track_ends $k $high }
    set track_of($net) $k
}

# rows, channel and rails from the widest device of each row
set p_edge [expr {[lindex $logic_vdd 0] - 0.55 - [dict get $widest p]}]
set track_top [expr {$p_edge - 0.85}]
foreach net [array names track_of] {
    set track($net) [expr {$track_top - $track_of($net) * $track_pitch}]
}
set n_edge [expr {$track_top - ([llength $track_ends] - 1) * $track_pitch - 0.8}]
set rail_top [expr {$n_edge - [dict get $widest n] - 0.65}]
set logic_vss [list [expr {$rail_top - 0.6}] $rail_top]

# stub from a device terminal or an outside line to its net's track
set stubs {}
proc stub {net x y} {
    global track stubs
    set t $track($net)
    rect m2 [expr {$x - 0.13}] [expr {min($y, $t) - 0.16}] [expr {$x + 0.13}] [expr {max($y, $t) + 0.16}]
    via1 $x $t x
    lappend stubs [list $net $x [expr {min($y, $t)}] [expr {max($y, $t)}]]
}

# one FET: diffusion on its row edge, gate jogged right of the diffusion
proc fet {kind spec xc} {
    global p_edge n_edge logic_vdd logic_vss
    lassign $spec name w l left gate right
    set a [half $spec]
    if {$kind eq "p"} {
        set yc [expr {$p_edge + $w / 2.0}]
        set gy [expr {$p_edge - 0.32}]
        set rail vdd
        set rail_y [mid $logic_vdd]
        place [device pfet_01v8 w $w l $l topc 0 botc 1] $name $xc [expr {$yc - 0.18}]
    } else {
        set yc [expr {$n_edge - $w / 2.0}]
        set gy [expr {$n_edge + 0.275}]
        set rail vss
        set rail_y [mid $logic_vss]
        place [device nfet_01v8 w $w l $l topc 1 botc 0] $name $xc [expr {$yc + 0.155}]
    }

    set xg [expr {$xc + $a + 0.35}]
    set pad [expr {max($l / 2.0 - 0.02, 0.145)}]
    rect m1 [expr {$xc - $pad}] [expr {$gy - 0.115}] [expr {$xg + 0.13}] [expr {$gy + 0.115}]
    via1 $xg $gy
    stub $gate $xg $gy

    foreach net [list $left $right] side {-1 1} {
        set xs [expr {$xc + $side * ($l / 2.0 + 0.145)}]
        if {$net eq $rail} {
            rect m1 [expr {$xs - 0.115}] [expr {min($yc, $rail_y)}] [expr {$xs + 0.115}] [expr {max($yc, $rail_y)}]
        } else {
            rect m1 [expr {$xs - 0.13}] [expr {$yc - 0.16}] [expr {$xs + 0.13}] [expr {$yc + 0.16}]
            via1 $xs $yc
            stub $net $xs $yc
        }
    }
}

foreach slot $slots xc $centres {
    lassign $slot pspec nspec
    if {$pspec ne "-"} {
        fet p $pspec $xc
        tap n $xc [mid $logic_vdd]
    }
    if {$nspec ne "-"} {
        fet n $nspec $xc
        tap p $xc [mid $logic_vss]
    }
}

# rails and the pFET well
rect nwell $logic_start [expr {$p_edge - 0.7}] [expr {$logic_end + 0.5}] -6.0
rect m1 $logic_start [lindex $logic_vdd 0] [expr {$vdd_x + 0.16}] [lindex $logic_vdd 1]
rect m1 $logic_start [lindex $logic_vss 0] [expr {$vss_x + 0.16}] [lindex $logic_vss 1]
via1 $vdd_x [mid $logic_vdd] x
via1 $vss_x [mid $logic_vss] x

# outside lines into the channel
foreach net {ref rblt} line_x [list $ref_x $rblt_x] {
    rect m2 [expr {$line_x - 0.15}] $track($net) [expr {$line_x + 0.15}] [expr {$array_top - 0.3}]
    stub $net $line_x $track($net)
}
pin ref m2 [expr {$ref_x - 0.15}] $port_low [expr {$ref_x + 0.15}] [expr {$port_low + 0.3}]
foreach wx $wblr_x {
    rect m2 [expr {$wx - 0.15}] [expr {$cut_y + 0.2}] [expr {$wx + 0.15}] [lindex $vss_top 1]
    via1 $wx [mid $vss_top] x
    stub wblr $wx [expr {$cut_y - 0.2}]
}
via1 $pre_x [mid $pre_line]
stub pre_b $pre_x [mid $pre_line]

foreach net [array names track] {
    set t $track($net)
    rect m1 [expr {[tcl::mathfunc::min {*}$span($net)] - 0.16}] [expr {$t - 0.13}] \
        [expr {[tcl::mathfunc::max {*}$span($net)] + 0.16}] [expr {$t + 0.13}]
}
foreach net {clk trip wrep} {
    set x1 [expr {[tcl::mathfunc::min {*}$span($net)] - 0.16}]
    set t $track($net)
    pin $net m1 $x1 [expr {$t - 0.13}] [expr {$x1 + 0.3}] [expr {$t + 0.13}]
}

# -----------------------------------------------------------------------------
# MIMs of the replica column
# -----------------------------------------------------------------------------

# Each MIM's bottom plate is its line, reached by via2 between the plate and
# the kit's own bottom contact. The top plates share a metal4 bar to vss
# under the larger MIM.
set bar_top [expr {[lindex $logic_vss 0] - 1.2 - 2 * 5.7 - 0.6}]
foreach {name w net plate_x} [list xcref 11 ref $ref_x xctim 2 rblt $rblt_x] {
    set x [expr {$plate_x - $w / 2.0 + 0.1}]
    set y [expr {[lindex $logic_vss 0] - 1.2 - $w / 2.0 - 0.2}]
    place [device cap_mim_m3_1 w $w l $w] $name $x $y
    via2 $plate_x $y
    rect m2 [expr {$plate_x - 0.13}] $y [expr {$plate_x + 0.13}] $track($net)
    rect m4 [expr {$x - $w / 2.0 - 0.4}] [expr {$bar_top - 0.8}] [expr {$x + $w / 2.0 - 1.0}] \
        [expr {$y - $w / 2.0 + 0.4}]
    lappend bar_x [expr {$x - $w / 2.0 - 0.4}]
}
rect m4 [tcl::mathfunc::min {*}$bar_x] [expr {$bar_top - 0.8}] [expr {$vss_x + 0.2}] $bar_top
via3 $vss_x [expr {$bar_top - 0.4}]
rect m3 [expr {$vss_x - 0.2}] [expr {$bar_top - 0.6}] [expr {$vss_x + 0.2}] [expr {$bar_top + 0.4}]
via2 $vss_x [expr {$bar_top + 0.2}]
rect m2 [lindex $vss_line 0] [expr {$bar_top + 0.2}] [lindex $vss_line 1] [mid $vss_bottom]

# -----------------------------------------------------------------------------
# Stub check
# -----------------------------------------------------------------------------

# Stubs of different nets must keep metal2 spacing wherever they overlap.
foreach one $stubs {
    foreach other $stubs {
        lassign $one net1 x1 low1 high1
        lassign $other net2 x2 low2 high2
        if {$net1 ne $net2 && abs($x1 - $x2) < 0.41 && $low1 < $high2 + 0.46 && $low2 < $high1 + 0.46} {
            error "stubs of $net1 and $net2 collide at x $x1"
        }
    }
}

# -----------------------------------------------------------------------------
# Output
# -----------------------------------------------------------------------------

select top cell
writeall force
gds write kls_core.gds
puts "kls_core: logic from $logic_start um, [llength $track_ends] tracks"
quit -noprompt
