# ----------------------------------------------------------------------
# csa.tcl    layout of the charge-sensitive amplifier core
# ----------------------------------------------------------------------

# Run by make in build/layout with Magic's sky130A startup file. Devices
# come from the kit's generators; wells, taps, wires and the MIM array
# are painted here. Coordinates are in um, fingers are vertical.

drc off
cellname create csa
load csa
box 0 0 0 0

# ----------------------------------------------------------------------
# drawing helpers
# ----------------------------------------------------------------------

proc um {value} { return [format %.3fum [expr {round($value * 200.0) / 200.0}]] }

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# wire of a given width along x or y
proc hwire {layer x1 x2 y width} { rect $layer $x1 [expr {$y - $width/2.0}] $x2 [expr {$y + $width/2.0}] }
proc vwire {layer x y1 y2 width} { rect $layer [expr {$x - $width/2.0}] $y1 [expr {$x + $width/2.0}] $y2 }

# vias centred on a point, through the kit's drawing procedures
proc via {level x y} {
    set half [dict get {1 0.13 2 0.14 3 0.16} $level]
    box [um [expr {$x - $half}]] [um [expr {$y - $half}]] [um [expr {$x + $half}]] [um [expr {$y + $half}]]
    sky130::via${level}_draw
}
proc stack {from to x y} {
    for {set level $from} {$level < $to} {incr level} {
        via $level $x $y
        if {$level > $from} { rect metal$level [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}] }
    }
}

proc port_label {name layer x y index} {
    box [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
    port make $index
}

# Devices come from the kit's generator with gate contacts on top only
# (both = 1: top and bottom, centred), placed by their diffusion's
# bottom edge. Stripe i is the source or drain column left of finger i.
set devices [dict create]
proc device {name kind w l nf cx ybot {both 0}} {
    set shift [expr {$both ? 0.0 : ([string match p* $kind] ? 0.18 : 0.155)}]
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$kind w $w l $l nf $nf guard 0 \
        topc 1 botc $both]
    box 0 0 0 0
    set instance [getcell $cell child 0 0 parent [um $cx] [um [expr {$ybot + $w/2.0 + $shift}]]]
    select cell $instance
    identify $name
    dict set ::devices $name [dict create l $l nf $nf cx $cx ybot $ybot ytop [expr {$ybot + $w}]]
}
proc param {name key} { dict get [dict get $::devices $name] $key }
proc sx {name i} { expr {[param $name cx] + ($i - [param $name nf]/2.0) * ([param $name l] + 0.29)} }
proc fx {name i} { expr {[sx $name $i] + ([param $name l] + 0.29)/2.0} }
proc gy {name {side top}} {
    expr {$side eq "top" ? [param $name ytop] + 0.30 : [param $name ybot] - 0.30}
}

# metal1 bar over the gate contacts of fingers first to last
proc gate {name first last {side top}} {
    set half [expr {[param $name l]/2.0 - 0.02}]
    hwire metal1 [expr {[fx $name $first] - $half}] [expr {[fx $name $last] + $half}] [gy $name $side] 0.28
}

# edge stripe tied to the gate contact beside it (diodes, dummies)
proc tie {name stripe {side top}} {
    set finger [expr {$stripe == 0 ? 0 : $stripe - 1}]
    set x [sx $name $stripe]
    set y [gy $name $side]
    set edge [expr {$side eq "top" ? [param $name ytop] - 0.1 : [param $name ybot] + 0.1}]
    vwire metal1 $x $edge [expr {$y + ($side eq "top" ? 0.14 : -0.14)}] 0.23
    hwire metal1 $x [fx $name $finger] $y 0.28
}

# stripes down to a rail, or through via1 to a metal2 bar at y
proc down {name stripes y} {
    foreach i $stripes { vwire metal1 [sx $name $i] $y [expr {[param $name ybot] + 0.1}] 0.23 }
}
proc sd {name stripes y} {
    set xs {}
    foreach i $stripes {
        set x [sx $name $i]
        lappend xs $x
        if {$y - 0.13 < [param $name ybot]} { vwire metal1 $x [expr {$y - 0.13}] [expr {[param $name ybot] + 0.1}] 0.23 }
        via 1 $x $y
    }
    hwire metal2 [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $y 0.36
}

# substrate and well taps: a contact strip with metal1 over it
proc tap {type x1 x2 y} {
    box [um $x1] [um [expr {$y - 0.085}]] [um $x2] [um [expr {$y + 0.085}]]
    if {$type eq "p"} {
        sky130::subconn_draw
    } else {
        paint nsc
        box grow e 0.08um; box grow w 0.08um
        paint li
        box grow e 0.04um; box grow w 0.04um
        paint nsd
    }
    box [um [expr {$x1 + 0.1}]] [um [expr {$y - 0.085}]] [um [expr {$x2 - 0.1}]] [um [expr {$y + 0.085}]]
    sky130::mcon_draw
    hwire metal1 $x1 $x2 $y 0.3
}

# ----------------------------------------------------------------------
# MIM array: Cf, Cinj at the centre, ring of dummies
# ----------------------------------------------------------------------

# An 11 x 11 grid of 4.8 um units at 6.6 um pitch. The pitch keeps each
# capm 1.34 um from every bottom plate of another net (capm.11), with
# room for a via2 tab beside a unit. Bottom plates (metal3) of the 80 Cf
# units merge into one fb plane. Top plates join on in through small
# contacts at their edges and metal4 bridges across the gaps. Hardly any
# metal4 lies over a capm, since Magic counts metal4 over capm as
# coupling to the bottom plate, which the capm itself shields. Dummy
# units short their top plate to their bottom plate on vss.

set pitch   6.6
set ax      130.0
set ay      10.0
proc cell_x {column} { expr {$::ax + $column * $::pitch} }
proc cell_y {row}    { expr {$::ay + $row * $::pitch} }
proc is_dummy {column row} { expr {$column == 0 || $row == 0 || $column == 10 || $row == 10} }
proc is_inject {column row} { expr {$column == 5 && $row == 5} }

proc mim_unit {x y} {
    rect metal3 [expr {$x - 2.55}] [expr {$y - 2.55}] [expr {$x + 2.55}] [expr {$y + 2.55}]
    rect mimcap [expr {$x - 2.4}] [expr {$y - 2.4}] [expr {$x + 2.4}] [expr {$y + 2.4}]
}

# top plate contact at the middle of one edge (dx, dy)
proc mim_contact {column row dx dy} {
    set x [expr {[cell_x $column] + $dx * 2.12}]
    set y [expr {[cell_y $row] + $dy * 2.12}]
    rect mimcapcontact [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect metal4 [expr {$x - 0.205}] [expr {$y - 0.205}] [expr {$x + 0.205}] [expr {$y + 0.205}]
}

for {set column 0} {$column <= 10} {incr column} {
    for {set row 0} {$row <= 10} {incr row} {
        mim_unit [cell_x $column] [cell_y $row]
    }
}

# bottom plates: fb plane over the Cf units, vss ring over the dummies
for {set column 0} {$column <= 10} {incr column} {
    for {set row 0} {$row <= 10} {incr row} {
        set x [cell_x $column]
        set y [cell_y $row]
        if {[is_inject $column $row]} continue
        foreach {right up} {1 0 0 1} {
            set next_column [expr {$column + $right}]
            set next_row [expr {$row + $up}]
            if {$next_column > 10 || $next_row > 10} continue
            if {[is_inject $next_column $next_row]} continue
            if {[is_dummy $column $row] != [is_dummy $next_column $next_row]} continue
            if {[is_dummy $column $row] && !($column == $next_column && ($column == 0 || $column == 10)) \
                    && !($row == $next_row && ($row == 0 || $row == 10))} continue
            rect metal3 [expr {$x - 2.55}] [expr {$y - 2.55}] \
                [expr {[cell_x $next_column] + 2.55}] [expr {[cell_y $next_row] + 2.55}]
        }
    }
}

# dummy shorts: top plate contact on the outer edge, via3 on a metal3 tab
for {set column 0} {$column <= 10} {incr column} {
    for {set row 0} {$row <= 10} {incr row} {
        if {![is_dummy $column $row]} continue
        set x [cell_x $column]
        set y [cell_y $row]
        if {$column == 0} {
            set dx -1; set dy 0
        } elseif {$column == 10} {
            set dx 1; set dy 0
        } elseif {$row == 0} {
            set dx 0; set dy -1
        } else {
            set dx 0; set dy 1
        }
        mim_contact $column $row $dx $dy
        set tab_x [expr {$x + $dx * 3.1}]
        set tab_y [expr {$y + $dy * 3.1}]
        rect metal3 [expr {$x + $dx * 2.5 - abs($dy) * 0.6}] [expr {$y + $dy * 2.5 - abs($dx) * 0.6}] \
            [expr {$tab_x + $dx * 0.3 + abs($dy) * 0.6}] [expr {$tab_y + $dy * 0.3 + abs($dx) * 0.6}]
        rect metal4 [expr {$x + $dx * 1.915 - abs($dy) * 0.6}] [expr {$y + $dy * 1.915 - abs($dx) * 0.6}] \
            [expr {$tab_x + $dx * 0.3 + abs($dy) * 0.6}] [expr {$tab_y + $dy * 0.3 + abs($dx) * 0.6}]
        via 3 $tab_x $tab_y
    }
}

# top plates: rows joined along x, rows joined by the outer columns.
# Cinj joins its left neighbour only, so that no in bridge crosses a gap
# above the plate's route.
proc bridge {column row right up} {
    set next_column [expr {$column + $right}]
    set next_row [expr {$row + $up}]
    mim_contact $column $row $right $up
    mim_contact $next_column $next_row [expr {-$right}] [expr {-$up}]
    rect metal4 [expr {[cell_x $column] + $right * 2.12 - $up * 0.205}] \
        [expr {[cell_y $row] + $up * 2.12 - $right * 0.205}] \
        [expr {[cell_x $next_column] - $right * 2.12 + $up * 0.205}] \
        [expr {[cell_y $next_row] - $up * 2.12 + $right * 0.205}]
}
for {set row 1} {$row <= 9} {incr row} {
    for {set column 1} {$column <= 8} {incr column} {
        if {$row == 5 && $column == 5} continue
        bridge $column $row 1 0
    }
}
foreach column {1 9} {
    for {set row 1} {$row <= 8} {incr row} { bridge $column $row 0 1 }
}

# plate: via2 tab right of Cinj, metal2 along row 5 under the fb plane
set plate_y [cell_y 5]
rect metal3 [expr {[cell_x 5] + 2.5}] [expr {$plate_y - 0.6}] [expr {[cell_x 5] + 2.83}] [expr {$plate_y + 0.6}]
via 2 [expr {[cell_x 5] + 2.64}] $plate_y
hwire metal2 [expr {[cell_x 5] + 2.64}] [expr {[cell_x 10] + 4.0}] $plate_y 0.5

# ----------------------------------------------------------------------
# folding sinks: one row of islands, common centroid
# ----------------------------------------------------------------------

# Twenty-three fingers of W 5 / L 4, in islands of their own diffusion
# since MN1, MN2 and MNB have sources of their own: B AA BB AA BB AA MNB
# BB AA BB AA BB A, with a vss dummy at each end. The centroids of MN1,
# MN2 and MNB all sit on MNB. Nets of each island's stripes, left first.
set islands {
    dummy {vss vss}    b1 {s2 foldr}        a2 {s1 foldl s1}  b2 {s2 foldr s2}
    a2 {s1 foldl s1}   b2 {s2 foldr s2}     a2 {s1 foldl s1}  nb {sb nbias}
    b2 {s2 foldr s2}   a2 {s1 foldl s1}     b2 {s2 foldr s2}  a2 {s1 foldl s1}
    b2 {s2 foldr s2}   a1 {foldl s1}        dummy {vss vss}
}
set sink_y 2.8
set x 1.5
set index 0
set gates {}
foreach {kind nets} $islands {
    set nf [expr {[llength $nets] - 1}]
    set width [expr {$nf * 4.29 + 0.29}]
    set name XSINK$index
    device $name nfet_01v8 5 4 $nf [expr {$x + $width/2.0}] $sink_y
    for {set i 0} {$i <= $nf} {incr i} { lappend stripes([lindex $nets $i]) [sx $name $i] }
    if {$kind eq "dummy"} {
        down $name {0 1} 1.2
        tie $name [expr {$index == 0 ? 0 : 1}]
    } else {
        lappend gates [fx $name 0] [fx $name [expr {$nf - 1}]]
    }
    if {$kind eq "nb"} { tie $name 1; set sb_x [sx $name 0] }
    set x [expr {$x + $width + 0.5}]
    incr index
}
tap p 1.0 124.0 1.2
hwire metal1 0.0 1.0 1.2 0.3

# nbias on every gate; drains and sources on metal2 bars over the row
hwire metal1 [expr {[tcl::mathfunc::min {*}$gates] - 1.98}] [expr {[tcl::mathfunc::max {*}$gates] + 1.98}] \
    [gy XSINK1] 0.28
proc bar {net y} {
    foreach x $::stripes($net) { via 1 $x $y }
    hwire metal2 [tcl::mathfunc::min {*}$::stripes($net)] [tcl::mathfunc::max {*}$::stripes($net)] $y 0.36
}
bar foldl 3.4
bar s1    4.4
bar s2    6.2
bar foldr 7.2
via 1 $sb_x 5.3

# ----------------------------------------------------------------------
# cascodes and the cascode bias diode
# ----------------------------------------------------------------------

device XMNC nfet_01v8 0.42 8   1 21.0 19.98
device XMN4 nfet_01v8 10   0.5 2 29.0 10.4
device XMN3 nfet_01v8 10   0.5 2 33.0 10.4
tap p 1.0 65.0 9.4
vwire metal1 0.6 1.2 9.4 0.4

# nbias: sink gates up to MPN's drain
via 1 10.0 [gy XSINK1]
vwire metal2 10.0 [gy XSINK1] 22.8 0.3

# vcasn diode and the cascode gates on one bar
down XMNC {0} 9.4
tie XMNC 1
hwire metal1 [expr {[fx XMNC 0] - 3.98}] [expr {[fx XMN3 1] + 0.23}] [gy XMN3] 0.28
via 1 17.5 [gy XMN3]
vwire metal2 17.5 [gy XMN3] 22.8 0.3

# cascode sources down to the folding nodes
sd XMN4 {0 2} 11.6
sd XMN3 {0 2} 11.6
hwire metal2 [sx XMN4 2] 30.3 11.6 0.36
hwire metal2 [sx XMN3 2] 34.3 11.6 0.36
stack 2 3 30.3 11.6
vwire metal3 30.3 7.2 11.6 0.4
stack 2 3 30.3 7.2
stack 2 3 34.3 11.6
vwire metal3 34.3 3.4 11.6 0.4
stack 2 3 34.3 3.4

# cascode drains: mirror to the top mirror's gates, out
sd XMN3 {1} 13.0
hwire metal2 [sx XMN3 1] 40.0 13.0 0.36
sd XMN4 {1} 13.0
hwire metal2 28.6 [sx XMN4 1] 13.0 0.36

# ----------------------------------------------------------------------
# top mirror resistor
# ----------------------------------------------------------------------

set resistor [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p69 w 0.69 l 40 guard 0]
box 0 0 0 0
select cell [getcell $resistor 90 child 0 0 parent [um 61.0] [um 17.5]]
identify XRTOP
vwire metal2 40.0 13.0 17.5 0.3
stack 1 3 40.0 17.5
stack 1 3 82.0 17.5

# ----------------------------------------------------------------------
# PMOS bias, top mirror and tail in one vdd well
# ----------------------------------------------------------------------

# The tail's 17 um fingers reach 19 um above the lower tap, so the well
# has a tap at its top edge as well (latch-up).
rect nwell 0.5 21.2 59.5 42.6
tap n 1.5 58.5 22.0
tap n 1.5 58.5 42.2
hwire metal1 0.0 1.5 22.0 0.3
hwire metal1 58.5 59.2 22.0 0.3
hwire metal1 58.5 59.2 42.2 0.3
vwire metal1 59.0 22.0 42.2 0.4

device XMPB pfet_01v8_lvt 4  2   1  4.0 37.0
device XMPN pfet_01v8_lvt 4  2   1  8.0 37.0
device XMPC pfet_01v8_lvt 2  2   1 12.0 39.0
device XMP1 pfet_01v8_lvt 5  1   4 20.0 26.0
device XMP2 pfet_01v8_lvt 5  1   4 31.0 26.0
device XMP3 pfet_01v8_lvt 5  0.5 2 40.0 26.0
device XMP4 pfet_01v8_lvt 5  0.5 2 44.0 26.0
device XMPT pfet_01v8_lvt 17 2   4 53.0 24.0

# bias_amp: diode MPB, gates of MPN, MPC and the tail MPT on one bar
tie XMPB 1
hwire metal1 0.0 [expr {[fx XMPT 3] + 0.98}] [gy XMPT] 0.28

# sources on the vdd rail
down XMPB {0} 22.0
down XMPN {0} 22.0
down XMPC {0} 22.0
down XMP1 {0 2 4} 22.0
down XMP2 {0 2 4} 22.0
down XMPT {0 2 4} 22.0

# nbias and vcasn drains
sd XMPN {1} 22.8
hwire metal2 [sx XMPN 1] 10.0 22.8 0.36
sd XMPC {1} 22.8
hwire metal2 [sx XMPC 1] 17.5 22.8 0.36

# top mirror: MP1 and MP2 gates on topgate, MP3 and MP4 gates on mirror
gate XMP1 0 3
gate XMP2 0 3
hwire metal1 [fx XMP1 3] 35.3 [gy XMP1] 0.28
gate XMP3 0 1
gate XMP4 0 1
hwire metal1 [fx XMP3 1] [fx XMP4 0] [gy XMP3] 0.28
sd XMP1 {1 3} 23.6
sd XMP3 {0 2} 23.6
hwire metal2 [sx XMP1 3] [sx XMP3 0] 23.6 0.36
sd XMP2 {1 3} 22.8
sd XMP4 {0 2} 22.8
hwire metal2 [sx XMP2 3] [sx XMP4 0] 22.8 0.36

# topgate: MP1 and MP2 gates, MP3 drain, resistor's right end
sd XMP3 {1} 25.0
hwire metal2 35.0 82.0 25.0 0.36
stack 1 3 35.0 [gy XMP1]
vwire metal3 35.0 25.0 [gy XMP1] 0.4
stack 2 3 35.0 25.0
vwire metal3 82.0 17.5 25.0 0.4
stack 2 3 82.0 25.0

# mirror: MP3 and MP4 gates down to the resistor's left end
stack 1 3 40.0 [gy XMP3]
vwire metal3 40.0 17.5 [gy XMP3] 0.4

# out: MP4 and MN4 drains, up to the load capacitor
sd XMP4 {1} 25.8
hwire metal2 28.6 [sx XMP4 1] 25.8 0.36
stack 2 3 28.6 13.0
stack 2 3 28.6 25.8
vwire metal3 28.6 0.0 44.3 0.4
via 3 28.6 44.3
hwire metal4 12.5 28.6 44.3 0.6
vwire metal4 12.5 44.3 45.8 0.6

# tail on to the pair
sd XMPT {1 3} 23.6
hwire metal2 [sx XMPT 1] 100.0 23.6 0.36

# ----------------------------------------------------------------------
# sink degeneration: RS1, RS2 and RSB's eleven units in one row
# ----------------------------------------------------------------------

# Fifteen W 2 / L 24 units at 2.48 um pitch, all one way up: dummy,
# RSB[0] to RSB[5], RS1, RS2, RSB[6] to RSB[10], dummy. RSB runs in
# series from sb at the bottom of the eleventh unit to vss at the top
# of the first. Sources come up on metal3 beside the tail.
set units [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p69 w 2 l 24 guard 0 nx 15]
box 0 0 0 0
set unit_x0 [expr {$sb_x - 13 * 2.48}]
select cell [getcell $units child 0 0 parent [um [expr {$unit_x0 + 7 * 2.48}]] [um 61.5]]
identify XRS
proc unit_x {k} { expr {$::unit_x0 + $k * 2.48} }
set bottom 48.5
set top 74.5

# series links between the ends of neighbouring units; RSB[5] to RSB[6]
# over RS1 and RS2 on metal2
foreach {first second} {12 11 10 9 6 5 4 3 2 1} {
    hwire metal1 [unit_x $second] [unit_x $first] $bottom 1.0
}
foreach {first second} {13 12 11 10 5 4 3 2} {
    hwire metal1 [unit_x $second] [unit_x $first] $top 1.0
}
via 1 [unit_x 9] $top
via 1 [unit_x 6] $top
hwire metal2 [unit_x 6] [unit_x 9] $top 0.36

# vss: tops of RSB[0], RS1, RS2 and the dummies, dummies' bottoms
hwire metal1 20.0 64.5 77.0 0.4
foreach k {0 1 7 8 14} { vwire metal1 [unit_x $k] $top 77.0 0.6 }
rect metal1 [expr {[unit_x 0] - 1.6}] 47.45 [expr {[unit_x 0] - 0.8}] 75.55
rect metal1 [expr {[unit_x 14] + 0.8}] 47.45 [expr {[unit_x 14] + 1.6}] 75.55

# s1, s2 and sb from the sink row
# source_up X Y0 Y1 UNIT: a sink's source from its bar at Y0 up metal3 at
# X to Y1, then across to its degeneration unit and down to the unit's end
proc source_up {x y0 y1 unit} {
  stack 2 3 $x $y0
  vwire metal3 $x $y0 $y1 0.4
  stack 2 3 $x $y1
  hwire metal2 [unit_x $unit] $x $y1 0.36
  vwire metal2 [unit_x $unit] $y1 $::bottom 0.3
  via 1 [unit_x $unit] $::bottom
}
source_up 60.5 4.4 45.5 7
source_up 61.5 6.2 46.4 8
stack 2 3 $sb_x 5.3
vwire metal3 $sb_x 5.3 $bottom 0.4
stack 1 3 $sb_x $bottom

# ----------------------------------------------------------------------
# input pair: ABBA, dummies at both ends, own well on tail
# ----------------------------------------------------------------------

# Eighteen fingers of W 25 / L 1 share their sources. Pairs of fingers
# alternate MI2 MI1 MI1 MI2 MI2 MI1 MI1 MI2, so both centroids sit at the
# middle. MI2's gates (in) are contacted on top, MI1's (vref) below.
rect nwell 98.6 10.6 124.4 39.8
device XMI pfet_01v8_lvt 25 1 18 111.5 12.5 1
tap n 99.6 123.4 39.0
tap n 99.6 123.4 11.4
foreach {stripe side rail} {0 top 39.0 18 top 39.0 0 bottom 11.4 18 bottom 11.4} {
    tie XMI $stripe $side
    vwire metal1 [sx XMI $stripe] [gy XMI $side] $rail 0.23
}

foreach {first last} {1 2 7 10 15 16} {
    gate XMI $first $last top
    via 1 [expr {([fx XMI $first] + [fx XMI $last])/2.0}] [gy XMI top]
}
hwire metal2 [fx XMI 1] [fx XMI 16] [gy XMI top] 0.36
foreach {first last} {3 6 11 14} {
    gate XMI $first $last bottom
    via 1 [expr {([fx XMI $first] + [fx XMI $last])/2.0}] [gy XMI bottom]
}
hwire metal2 [fx XMI 4.5] [fx XMI 12.5] [gy XMI bottom] 0.36

sd XMI {0 1 3 5 7 9 11 13 15 17 18} 23.6
sd XMI {4 6 12 14} 17.0
sd XMI {2 8 10 16} 19.0
hwire metal2 97.8 [sx XMI 4] 17.0 0.36
hwire metal2 97.0 [sx XMI 2] 19.0 0.36
stack 2 3 97.8 17.0
stack 2 3 97.0 19.0
vwire metal3 97.8 3.4 17.0 0.4
vwire metal3 97.0 7.2 19.0 0.4
stack 2 3 97.8 3.4
stack 2 3 97.0 7.2

# vref down to the bottom edge at its port
set vref_x 119.16
hwire metal2 [fx XMI 12.5] $vref_x [gy XMI bottom] 0.36
vwire metal2 $vref_x 0.0 [gy XMI bottom] 0.4

# ----------------------------------------------------------------------
# reset Mrst and replica Mrep: interleaved in their own well on fb
# ----------------------------------------------------------------------

# Eighteen fingers of W 10 / L 1: dummy, then pairs of fingers sharing a
# drain, Mrst Mrst Mrep Mrst Mrst Mrep Mrst Mrst (drains on in and vg),
# dummy. Mrep's centroid sits on Mrst's. Sources, dummies and the well
# are fb; every gate is vg.
rect nwell 98.6 41.1 124.4 54.0
device XMRESET pfet_01v8_lvt 10 1 18 111.5 43.0
tap n 99.2 123.8 41.9
hwire metal1 123.8 125.5 41.9 0.3
down XMRESET {0 1 3 5 7 9 11 13 15 17 18} 41.9
gate XMRESET 1 16
tie XMRESET 0
tie XMRESET 18
sd XMRESET {2 4 8 10 14 16} 44.0
sd XMRESET {6 12} 46.0
vwire metal2 [sx XMRESET 9] 46.0 [gy XMRESET] 0.3
via 1 [sx XMRESET 9] [gy XMRESET]

# in: pair gates, Mrst drains, array
vwire metal2 [sx XMRESET 3] [gy XMI top] 44.0 0.3
hwire metal2 [sx XMRESET 16] 124.8 44.0 0.36
vwire metal2 124.8 44.0 46.3 0.3
stack 2 4 124.8 46.3
hwire metal4 124.8 [cell_x 1] [expr {([cell_y 5] + [cell_y 6])/2.0}] 0.8

# fb: array plane, reset well, bottom edge
set fb_y [cell_y 4]
rect metal3 [expr {[cell_x 1] - 2.5}] [expr {$fb_y - 0.6}] [expr {[cell_x 1] - 2.83}] [expr {$fb_y + 0.6}]
via 2 [expr {[cell_x 1] - 2.64}] $fb_y
hwire metal2 125.5 [expr {[cell_x 1] - 2.64}] $fb_y 0.5
vwire metal2 125.5 0.0 41.9 0.5
via 1 125.5 41.9

# ----------------------------------------------------------------------
# reset bias: bias_reset diode and the replica's sink
# ----------------------------------------------------------------------

device XMNRD nfet_01v8 5 4 2 72.0 47.0
device XMNRS nfet_01v8 6 4 1 80.0 46.0
tap p 65.5 88.0 44.8
hwire metal1 64.5 65.5 44.8 0.3
down XMNRD {1} 44.8
down XMNRS {0} 44.8
tie XMNRD 0
tie XMNRD 2
hwire metal1 [expr {[fx XMNRD 0] - 2.4}] [expr {[fx XMNRS 0] + 1.98}] [gy XMNRD] 0.28
sd XMNRS {1} 46.0
hwire metal2 [sx XMNRS 1] [sx XMRESET 6] 46.0 0.36
via 1 68.3 [gy XMNRD]
vwire metal2 68.3 [gy XMNRD] 43.4 0.3
hwire metal2 0.0 68.3 43.4 0.3

# vss: substrate rails, reset bias tap, resistors, dummy ring
foreach y {1.2 9.4 44.8 77.0} { stack 1 3 64.5 $y }
vwire metal3 64.5 1.2 77.0 0.4
hwire metal1 124.0 [cell_x 1] 1.2 0.3
stack 1 3 [cell_x 1] 1.2
vwire metal3 [cell_x 1] 1.2 [expr {$ay - 2.5}] 0.6

# ----------------------------------------------------------------------
# load capacitor: 20 x 20 um MIM, out to vss
# ----------------------------------------------------------------------

# top plate contacted at its lower edge only, as in the array
rect metal3 2.35 45.35 22.65 65.65
rect mimcap 2.5 45.5 22.5 65.5
rect mimcapcontact 10.5 45.6 14.5 46.0
rect metal4 10.495 45.595 14.505 46.005
rect metal3 19.7 65.6 20.3 77.3
stack 1 3 20.0 77.0

# ----------------------------------------------------------------------
# ports
# ----------------------------------------------------------------------

vwire metal4 [expr {[cell_x 2] + 3.3}] [cell_y 9] 80.0 0.8
port_label in         metal4 [expr {[cell_x 2] + 3.3}] 79.8 1
port_label out        metal3 28.6 0.2 2
port_label fb         metal2 125.5 0.2 3
port_label vref       metal2 $vref_x 0.2 4
port_label plate      metal2 [expr {[cell_x 10] + 3.8}] $plate_y 5
port_label bias_amp   metal1 0.2 [gy XMPT] 6
port_label bias_reset metal2 0.2 43.4 7
port_label vdd        metal1 0.2 22.0 8
port_label vss        metal1 0.2 1.2 9

save csa
writeall force
gds write csa.gds
quit -noprompt
