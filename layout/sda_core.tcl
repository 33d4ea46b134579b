# from the project's root, writes build/layout/sda_core.gds:
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/sda_core.tcl

# transistors as in the schematics: name, device, total w, l, fingers, drain gate source body
set transistors {
    MTAIL    pfet    288  8    72  tail    vbp     vdd     vdd
    MINP     pfet    200  0.25 20  foldn   vinp    tail    tail
    MINN     pfet    200  0.25 20  foldp   vinn    tail    tail
    MTOPP    pfet    104  8    26  topp    vbp     vdd     vdd
    MCASP    pfet    12   0.5  2   drivep  vbpc    topp    vdd
    MTOPN    pfet    104  8    26  topn    vbp     vdd     vdd
    MCASN    pfet    12   0.5  2   driven  vbpc    topn    vdd
    MNCP     nfet    16   1    2   drivep  vbnc    foldp   vss
    MNCN     nfet    16   1    2   driven  vbnc    foldn   vss
    MSINKPA  nfet    27   12   9   foldp   vbn     vss     vss
    MSINKPB  nfet    27   12   9   foldp   vbn     vss     vss
    MSINKPC  nfet    27   12   9   foldp   vbn     vss     vss
    MSINKPD  nfet    30   12   10  foldp   vbn     vss     vss
    MCMP     nfet    31.5 6    21  foldp   cmctl   vss     vss
    MSINKNA  nfet    27   12   9   foldn   vbn     vss     vss
    MSINKNB  nfet    27   12   9   foldn   vbn     vss     vss
    MSINKNC  nfet    27   12   9   foldn   vbn     vss     vss
    MSINKND  nfet    30   12   10  foldn   vbn     vss     vss
    MCMN     nfet    31.5 6    21  foldn   cmctl   vss     vss
    MSENSEP  nlvt    320  0.32 40  sum     outp    sourcep vss
    MREFP    nlvt    320  0.32 40  loadp   vref    refp    vss
    MTAILSP  nfet    84   12   28  sourcep vbn     vss     vss
    MTAILRP  nfet    84   12   28  refp    vbn     vss     vss
    MSENSEN  nlvt    320  0.32 40  sum     outn    sourcen vss
    MREFN    nlvt    320  0.32 40  loadn   vref    refn    vss
    MTAILSN  nfet    84   12   28  sourcen vbn     vss     vss
    MTAILRN  nfet    84   12   28  refn    vbn     vss     vss
    MSUM     pfet    64   2    8   sum     shift   sumdeg  vdd
    MMIRROR  pfet    64   2    8   cmctl   shift   mirrordeg vdd
    MSHIFT   nlvt    20   0.5  4   vdd     sum     shift   vss
    MSHIFTSINK nfet  120  12   40  shift   vbn     vss     vss
    MDIODECASCODE nfet 17 1    2   cmctl   vbnc    diodedrain vss
    MDIODE   nfet    21   6    14  diodedrain cmctl vss    vss
    CSUM     nfet    5    4    1   vss     sum     vss     vss
}

# res_high_po of w 0.35 as in the schematics: name, first node, last node, strings in parallel,
# segments a string, segment length
set resistors {
    RDEGP    refp    sourcep 1  2   16.5
    RDEGN    refn    sourcen 1  2   16.5
    RLOADN   loadn   vdd     1  2   40
    RLOADP   loadp   vdd     1  2   40
    RDUMMY   vss     vss     1  1   48
}

# the feedback network's res_high_po of w 1.41 as in the schematic: name, first node, last node,
# strings in parallel, units a string, unit length, body
set feedback {
    RINN     inp     vinn    5  10  413.87  vss
    RINP     inn     vinp    5  10  413.87  vss
    RGN      vinn    vss     3  9   422     vss
    RGP      vinp    vss     3  9   422     vss
    RFN      vinn    outp    1  8   422     outp
    RFP      vinp    outn    1  8   422     outn
}

# the feedback row from the left: each string of one side interleaved with its twin of the other side
# in the order ABBA, the middle rg pair mirrored, then rf in four like n-wells on the outputs, ABBA too,
# so that both outputs carry the same well capacitance
set feedback_row {
    {dummies 2 413.87}
    {pair RINN RINP 0} {pair RGN RGP 0} {pair RINN RINP 1} {pair RINN RINP 2}
    {pair RGP RGN 1} {pair RINN RINP 3} {pair RGN RGP 2} {pair RINN RINP 4}
    {dummies 2 413.87}
    {well RFN 0 4} {well RFP 0 4} {well RFP 4 8} {well RFN 4 8}
}

# res_high_po of w 1.41, one segment each, drawn side by side in one n-well on vdd:
# name, first node, last node, length
set wide_resistors {
    RSUM        sumdeg    vdd  56
    RMIRROR     mirrordeg vdd  56
    RWIDEDUMMY  vdd       vdd  56
}

# rows from the bottom, NAME/k one of k equal parts
# the input pair is common-centroid, the sense pairs and their tails interdigitated
set rows {
    {FEEDBACK RDUMMY RDEGN RDEGP RLOADN RLOADP RDUMMY RWIDEDUMMY RSUM RMIRROR RWIDEDUMMY}
    {MTAIL/4 MINP/2 MINN/2 MINN/2 MINP/2 MTAIL/4}
    {MTAIL/4 MTAIL/4 MCASP MCASN MSUM MMIRROR}
    {MTOPP/2 MTOPN/2 MSHIFT MDIODECASCODE MNCP MNCN}
    {MTOPN/2 MTOPP/2 MDIODE CSUM}
    {MCMP/3 MSINKPA MCMP/3 MSINKPB MCMP/3}
    {MSINKPC MSHIFTSINK/4 MSINKPD}
    {MCMN/3 MSINKNA MCMN/3 MSINKNB MCMN/3}
    {MSINKNC MSHIFTSINK/4 MSINKND}
    {MTAILSP/4 MTAILRP/4 MTAILSP/4 MTAILRP/4 MSHIFTSINK/4}
    {MTAILRP/4 MTAILSP/4 MTAILRP/4 MTAILSP/4 MSHIFTSINK/4}
    {MTAILSN/4 MTAILRN/4 MTAILSN/4 MTAILRN/4}
    {MTAILRN/4 MTAILSN/4 MTAILRN/4 MTAILSN/4
     MSENSEP/4 MREFP/4 MSENSEP/4 MREFP/4 MSENSEP/4 MREFP/4 MSENSEP/4 MREFP/4
     MSENSEN/4 MREFN/4 MSENSEN/4 MREFN/4 MSENSEN/4 MREFN/4 MSENSEN/4 MREFN/4}
}

set ports {vdd vss inp inn outp outn drivep driven vref foldp foldn vbp vbpc vbnc vbn}

# pitches in um
set track_pitch 0.9
set drop_pitch 0.9
set resistor_pitch 1.2
set instance_gap 1.0
set well_gap 2.0
set channel_margin 1.2

set kits {
    pfet sky130_fd_pr__pfet_01v8
    nfet sky130_fd_pr__nfet_01v8
    nlvt sky130_fd_pr__nfet_01v8_lvt
}

proc entry {table width name} {
    for {set index 0} {$index < [llength $table]} {incr index $width} {
        if {[lindex $table $index] eq $name} {return [lrange $table $index [expr {$index + $width - 1}]]}
    }
    error "$name is in no table"
}

proc grid {value} {
    return [expr {round($value * 200.0)}]
}

proc rect {layer x0 y0 x1 y1} {
    box values [grid $x0] [grid $y0] [grid $x1] [grid $y1]
    paint $layer
}

# via stacks, centred at x y
proc via12 {x y} {
    box values [grid [expr {$x - 0.13}]] [grid [expr {$y - 0.13}]] [grid [expr {$x + 0.13}]] [grid [expr {$y + 0.13}]]
    sky130::via1_draw
}

proc via23 {x y} {
    box values [grid [expr {$x - 0.14}]] [grid [expr {$y - 0.14}]] [grid [expr {$x + 0.14}]] [grid [expr {$y + 0.14}]]
    sky130::via2_draw
}

proc via13 {x y} {
    via12 $x $y
    via23 $x $y
}

# drops: m3 from a via up to the channel
set drops {}
proc drop {net x y} {
    global drops
    lappend drops [list $net $x $y]
}

drc off
snap internal
cellname create sda_core
load sda_core

# transistor part right of x, ring top at top, returns its width
proc place_transistor {name parts x top} {
    global transistors kits drop_pitch
    lassign [entry $transistors 9 $name] n kind w l nf d g s b
    if {$nf % $parts} {error "$name: $nf fingers do not split into $parts parts"}
    set fingers [expr {$nf / $parts}]
    set finger [expr {double($w) / $nf}]
    set nets {}
    foreach net [list $g $d $s $b] {
        if {[lsearch $nets $net] < 0} {lappend nets $net}
    }
    set pitch [expr {$l + 0.29}]
    set core [expr {$fingers * $pitch + 0.29}]
    set span [expr {[llength $nets] * $drop_pitch + 0.6}]
    set side [expr {max(0.5, ($span - $core) / 2.0 + 0.3)}]
    set cell [magic::gencell_makecell sky130::[dict get $kits $kind] w $finger l $l nf $fingers \
                  guard 1 viagt 100 set_y_to_guard 1.5 set_x_to_guard $side]
    load $cell
    set fixed [property FIXED_BBOX]
    load sda_core
    set half_width [expr {[lindex $fixed 2] / 200.0}]
    set half_height [expr {[lindex $fixed 3] / 200.0}]
    set xc [expr {$x + $half_width + 0.2}]
    set yc [expr {$top - $half_height}]
    box values [grid $xc] [grid $yc] [grid $xc] [grid $yc]
    getcell $cell child 0 0 parent [grid $xc] [grid $yc]

    # features relative to the centre
    set top_gate [expr {$finger / 2.0 + 0.16}]
    set strap_drain [expr {$finger / 4.0}]
    set strap_source [expr {-$finger / 4.0}]
    set first [expr {-$fingers * $pitch / 2.0}]
    set last [expr {$fingers * $pitch / 2.0}]
    set index 0
    foreach net $nets {
        set dx [expr {($index - ([llength $nets] - 1) / 2.0) * $drop_pitch}]
        incr index
        set xd [expr {$xc + $dx}]
        set lowest {}
        if {$net eq $g} {
            # both gate straps, since short gates alternate their contacts
            foreach sign {1 -1} {
                set y0 [expr {$yc + $sign * $top_gate}]
                set y1 [expr {$yc + $sign * ($top_gate + 0.26)}]
                set low [expr {min($y0, $y1)}]
                rect m1 [expr {$xc + min($first + $pitch / 2.0, $dx) - 0.2}] $low \
                    [expr {$xc + max($last - $pitch / 2.0, $dx) + 0.2}] [expr {$low + 0.26}]
                via13 $xd [expr {$low + 0.13}]
                lappend lowest [expr {$low + 0.13}]
            }
        }
        foreach {terminal strap start} [list $d $strap_drain 1 $s $strap_source 0] {
            if {$net ne $terminal} continue
            set y [expr {$yc + $strap}]
            set xs {}
            for {set column $start} {$column <= $fingers} {incr column 2} {
                set xcol [expr {$xc + $first + $column * $pitch}]
                via12 $xcol $y
                lappend xs $xcol
            }
            set left [expr {min([lindex $xs 0], $xd) - 0.13}]
            set right [expr {max([lindex $xs end], $xd) + 0.13}]
            rect m2 $left [expr {$y - 0.18}] $right [expr {$y + 0.18}]
            via23 $xd $y
            lappend lowest $y
        }
        if {$net eq $b} {
            set y [expr {$yc + $half_height}]
            via13 $xd $y
            lappend lowest $y
        }
        drop $net $xd [tcl::mathfunc::min {*}$lowest]
    }
    return [expr {2 * $half_width + 0.4}]
}

# resistor strings, both ends at the top
set resistor_cells {}
proc place_resistor {name x base} {
    global resistors resistor_pitch resistor_cells
    lassign [entry $resistors 6 $name] n first last strings units length
    if {![dict exists $resistor_cells $length]} {
        dict set resistor_cells $length [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 \
                                            w 0.35 l $length nx 1 guard 0]
        load sda_core
    }
    set cell [dict get $resistor_cells $length]
    set yc [expr {$base + $length / 2.0 + 2.2}]
    set head [expr {$length / 2.0 + 1.0}]
    for {set string 0} {$string < $strings} {incr string} {
        for {set unit 0} {$unit < $units} {incr unit} {
            set xc [expr {$x + 0.5}]
            box values [grid $xc] [grid $yc] [grid $xc] [grid $yc]
            getcell $cell child 0 0 parent [grid $xc] [grid $yc]
            if {$unit < $units - 1} {
                set sign [expr {$unit % 2 == 0 ? -1 : 1}]
                set y [expr {$yc + $sign * $head}]
                rect m1 [expr {$xc - 0.125}] [expr {$y - 0.15}] [expr {$xc + $resistor_pitch + 0.125}] [expr {$y + 0.15}]
            }
            if {$first eq $last} {
                # dummy: both ends on one net
                via12 $xc [expr {$yc - $head}]
                via12 $xc [expr {$yc + $head}]
                rect m2 [expr {$xc - 0.13}] [expr {$yc - $head}] [expr {$xc + 0.13}] [expr {$yc + $head}]
                via23 $xc [expr {$yc + $head}]
                drop $first $xc [expr {$yc + $head}]
            } elseif {$unit == 0} {
                via13 $xc [expr {$yc + $head}]
                drop $first $xc [expr {$yc + $head}]
            } elseif {$unit == $units - 1} {
                via13 $xc [expr {$yc + $head}]
                drop $last $xc [expr {$yc + $head}]
            }
            set x [expr {$x + $resistor_pitch}]
        }
    }
    return $x
}

# the kit's w 1.41 cell of count segments in a guard ring, placed right of x and above base;
# returns its centre and half sizes
proc place_wide_cell {length count x base} {
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_1p41 w 1.41 l $length nx $count \
                  guard 1 n_guard 1 viagt 100]
    load $cell
    set fixed [property FIXED_BBOX]
    load sda_core
    set half_width [expr {[lindex $fixed 2] / 200.0}]
    set half_height [expr {[lindex $fixed 3] / 200.0}]
    set xc [expr {$x + $half_width + 0.6}]
    set yc [expr {$base + $half_height + 0.8}]
    box values [grid $xc] [grid $yc] [grid $xc] [grid $yc]
    getcell $cell child 0 0 parent [grid $xc] [grid $yc]
    return [list $xc $yc $half_width $half_height]
}

# w 1.41 segments side by side in one cell, its guard ring on vdd, returns the right edge and height
# the kit's segment pitch at nx > 1
set wide_pitch 1.89
proc place_wide_resistors {names x base} {
    global wide_resistors wide_pitch
    set length {}
    foreach name $names {
        lassign [entry $wide_resistors 4 $name] n first last l
        if {$length ne "" && $l != $length} {error "$name: segments side by side need one length"}
        set length $l
    }
    set count [llength $names]
    lassign [place_wide_cell $length $count $x $base] xc yc half_width half_height
    set head [expr {$length / 2.0 + 1.0}]

    # ring on vdd, left of the first segment
    set xb [expr {$xc - $half_width + 0.6}]
    via13 $xb [expr {$yc + $half_height}]
    drop vdd $xb [expr {$yc + $half_height}]
    set index 0
    foreach name $names {
        lassign [entry $wide_resistors 4 $name] n first last
        set xs [expr {$xc + ($index - ($count - 1) / 2.0) * $wide_pitch}]
        incr index
        if {$first eq $last} {
            via12 $xs [expr {$yc - $head}]
            via12 $xs [expr {$yc + $head}]
            rect m2 [expr {$xs - 0.13}] [expr {$yc - $head}] [expr {$xs + 0.13}] [expr {$yc + $head}]
            via23 $xs [expr {$yc + $head}]
            drop $first $xs [expr {$yc + $head}]
        } else {
            # the lower end rises on metal3 beside the upper one
            via13 [expr {$xs - 0.36}] [expr {$yc + $head}]
            drop $first [expr {$xs - 0.36}] [expr {$yc + $head}]
            via13 [expr {$xs + 0.36}] [expr {$yc - $head}]
            drop $last [expr {$xs + 0.36}] [expr {$yc - $head}]
        }
    }
    return [list [expr {$xc + $half_width + 0.6}] [expr {$yc + $half_height + 0.8 - $base}]]
}

# feedback units of w 1.41 at the kit's pitch, bottoms on one line; returns the unit's centre
set unit_cells {}
proc place_unit {length x base} {
    global unit_cells
    if {![dict exists $unit_cells $length]} {
        dict set unit_cells $length [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_1p41 \
                                        w 1.41 l $length nx 1 guard 0]
        load sda_core
    }
    set xc [expr {$x + 0.945}]
    set yc [expr {$base + $length / 2.0 + 2.2}]
    box values [grid $xc] [grid $yc] [grid $xc] [grid $yc]
    getcell [dict get $unit_cells $length] child 0 0 parent [grid $xc] [grid $yc]
    return [list $xc $yc]
}

# joins two heads at height y: metal1 between neighbours, metal2 over the heads between
proc jumper {x0 x1 y} {
    global wide_pitch
    if {abs($x1 - $x0) < 1.5 * $wide_pitch} {
        rect m1 [expr {min($x0, $x1) - 0.3}] [expr {$y - 0.15}] [expr {max($x0, $x1) + 0.3}] [expr {$y + 0.15}]
    } else {
        via12 $x0 $y
        via12 $x1 $y
        rect m2 [expr {min($x0, $x1) - 0.13}] [expr {$y - 0.18}] [expr {max($x0, $x1) + 0.13}] [expr {$y + 0.18}]
    }
}

# node of a feedback string: its ends by their nets, the inner nodes by step
proc string_node {name string step} {
    global feedback
    lassign [entry $feedback 7 $name] n first last strings units
    if {$step == 0} {return $first}
    if {$step == $units} {return $last}
    return "[string tolower $name]${string}_$step"
}

# a dummy unit: both heads on net, which rises from the upper head
proc dummy_unit {net xc yc length} {
    set head [expr {$length / 2.0 + 1.0}]
    via12 $xc [expr {$yc - $head}]
    via12 $xc [expr {$yc + $head}]
    rect m2 [expr {$xc - 0.13}] [expr {$yc - $head}] [expr {$xc + 0.13}] [expr {$yc + $head}]
    via23 $xc [expr {$yc + $head}]
    drop $net $xc [expr {$yc + $head}]
}

# units of one string at centres xs, in series from the upper head of the first: joined alternately
# at the lower and upper heads, so an even count ends at the top and an odd one at the bottom
proc wire_string {name span xs yc length} {
    lassign $span string start stop
    set head [expr {$length / 2.0 + 1.0}]
    set count [llength $xs]
    for {set step 0} {$step < $count - 1} {incr step} {
        set sign [expr {$step % 2 == 0 ? -1 : 1}]
        jumper [lindex $xs $step] [lindex $xs [expr {$step + 1}]] [expr {$yc + $sign * $head}]
    }
    via13 [lindex $xs 0] [expr {$yc + $head}]
    drop [string_node $name $string $start] [lindex $xs 0] [expr {$yc + $head}]
    set sign [expr {$count % 2 == 0 ? 1 : -1}]
    via13 [lindex $xs end] [expr {$yc + $sign * $head}]
    drop [string_node $name $string $stop] [lindex $xs end] [expr {$yc + $sign * $head}]
}

# the feedback row right of x on base, returns the right edge and the height
proc place_feedback {x base} {
    global feedback feedback_row wide_pitch
    set height 0
    foreach group $feedback_row {
        set kind [lindex $group 0]
        if {$kind eq "dummies"} {
            lassign $group kind count length
            for {set unit 0} {$unit < $count} {incr unit} {
                lassign [place_unit $length $x $base] xc yc
                dummy_unit vss $xc $yc $length
                set x [expr {$x + $wide_pitch}]
            }
            set height [expr {max($height, $length + 4.4)}]
        } elseif {$kind eq "pair"} {
            # ABBA: A at positions 0, 3, 4, 7, 8 and so on
            lassign $group kind a b string
            lassign [entry $feedback 7 $a] n first last strings units length
            set centres [dict create $a {} $b {}]
            for {set position 0} {$position < 2 * $units} {incr position} {
                set name [expr {(($position + 1) / 2) % 2 == 0 ? $a : $b}]
                lassign [place_unit $length $x $base] xc yc
                dict lappend centres $name $xc
                set x [expr {$x + $wide_pitch}]
            }
            foreach name [list $a $b] {
                wire_string $name [list $string 0 $units] [dict get $centres $name] $yc $length
            }
            set height [expr {max($height, $length + 4.4)}]
        } else {
            lassign $group kind name start stop
            lassign [place_rf_well $name $start $stop [expr {$x + 1.0}] $base] x well_height
            set x [expr {$x + 1.0}]
            set height [expr {max($height, $well_height)}]
        }
    }
    return [list $x $height]
}

# units start to stop of a single-string resistor in one n-well on its body net, with a dummy at each
# end inside the ring; returns the right edge and the height
proc place_rf_well {name start stop x base} {
    global feedback wide_pitch
    lassign [entry $feedback 7 $name] n first last strings units length body
    set count [expr {$stop - $start + 2}]
    lassign [place_wide_cell $length $count $x $base] xc yc half_width half_height

    set xb [expr {$xc - $half_width + 0.6}]
    via13 $xb [expr {$yc + $half_height}]
    drop $body $xb [expr {$yc + $half_height}]
    set xs {}
    for {set index 0} {$index < $count} {incr index} {
        lappend xs [expr {$xc + ($index - ($count - 1) / 2.0) * $wide_pitch}]
    }
    dummy_unit $body [lindex $xs 0] $yc $length
    dummy_unit $body [lindex $xs end] $yc $length
    wire_string $name [list 0 $start $stop] [lrange $xs 1 end-1] $yc $length
    return [list [expr {$xc + $half_width + 0.6}] [expr {$yc + $half_height + 0.8 - $base}]]
}

proc kind_of {entry} {
    global transistors
    set name [lindex [split $entry /] 0]
    foreach {n kind w l nf d g s b} $transistors {
        if {$n eq $name} {return [list $kind $b]}
    }
    return {resistor vss}
}

set wide_names [lmap {n first last length} $wide_resistors {set n}]

# every transistor placed once in all, counted in parts of 720720, which every part count divides
set placed {}
foreach row $rows {
    foreach entry $row {
        lassign [split $entry /] name parts
        if {$parts eq ""} {set parts 1}
        dict incr placed $name [expr {720720 / $parts}]
    }
}
foreach {n kind w l nf d g s b} $transistors {
    if {![dict exists $placed $n] || [dict get $placed $n] != 720720} {error "$n is not placed exactly once"}
}

# rows and channels right of the spine
set every $ports
foreach {n kind w l nf d g s b} $transistors {lappend every $d $g $s $b}
foreach {n first last strings units length} $resistors {lappend every $first $last}
foreach {n first last strings units length body} $feedback {lappend every $first $last $body}
foreach {n first last length} $wide_resistors {lappend every $first $last}
set spine_width [expr {([llength [lsort -unique $every]] + 1) * $track_pitch}]
set x_start [expr {$spine_width + 1.0}]
set y 0.0
set channels {}
set right_edge 0
foreach row $rows {
    set drops {}
    set x $x_start
    set previous {}
    set wells {}
    if {[lindex [kind_of [lindex $row 0]] 0] eq "resistor"} {
        set height 0
        foreach entry $row {
            foreach {n first last strings units length} $resistors {
                if {$n eq $entry} {set height [expr {max($height, $length + 4.4)}]}
            }
        }
        set group {}
        foreach entry [concat $row end] {
            if {$entry eq "FEEDBACK"} {
                lassign [place_feedback $x $y] x feedback_height
                set height [expr {max($height, $feedback_height)}]
                set x [expr {$x + 1.0}]
                continue
            }
            if {$entry in $wide_names} {
                lappend group $entry
                continue
            }
            if {$group ne ""} {
                lassign [place_wide_resistors $group $x $y] x group_height
                set height [expr {max($height, $group_height)}]
                set group {}
            }
            if {$entry ne "end"} {set x [place_resistor $entry $x $y]}
        }
        set top [expr {$y + $height}]
    } else {
        set height 0
        foreach entry $row {
            set name [lindex [split $entry /] 0]
            foreach {n kind w l nf d g s b} $transistors {
                if {$n eq $name} {set height [expr {max($height, double($w) / $nf + 4.9)}]}
            }
        }
        set top [expr {$y + $height}]
        foreach entry $row {
            lassign [split $entry /] name parts
            if {$parts eq ""} {set parts 1}
            set here [kind_of $entry]
            if {$previous ne "" && $here ne $previous && "pfet" in [list [lindex $here 0] [lindex $previous 0]]} {
                set x [expr {$x + $well_gap}]
            }
            set width [place_transistor $name $parts $x $top]
            if {[lindex $here 0] eq "pfet"} {
                lappend wells [list [lindex $here 1] $x [expr {$x + $width}]]
            }
            set previous $here
            set x [expr {$x + $width + $instance_gap}]
        }
        # one well a run of one body net
        set run {}
        foreach well [concat $wells [list {end 0 0}]] {
            lassign $well net left right
            if {$run ne "" && [lindex $run 0] ne $net} {
                rect nwell [expr {[lindex $run 1] - 0.1}] [expr {$top - $height + 0.2}] \
                    [expr {[lindex $run 2] + 0.1}] [expr {$top + 0.4}]
                set run {}
            }
            if {$run eq ""} {set run [list $net $left $right]} else {lset run 2 $right}
        }
    }
    set right_edge [expr {max($right_edge, $x)}]
    # channel tracks, one a net
    set nets {}
    foreach item $drops {
        if {[lsearch $nets [lindex $item 0]] < 0} {lappend nets [lindex $item 0]}
    }
    set tracks {}
    set index 0
    foreach net $nets {
        dict set tracks $net [expr {$top + $channel_margin + $index * $track_pitch}]
        incr index
    }
    foreach item $drops {
        lassign $item net xd yd
        set yt [dict get $tracks $net]
        rect m3 [expr {$xd - 0.2}] [expr {$yd - 0.2}] [expr {$xd + 0.2}] [expr {$yt + 0.2}]
        via23 $xd $yt
    }
    lappend channels [list $tracks $drops]
    set y [expr {$top + 2 * $channel_margin + [llength $nets] * $track_pitch}]
}

# trunks for ports and nets between channels
set used {}
foreach channel $channels {
    foreach net [dict keys [lindex $channel 0]] {dict lappend used $net 1}
}
set trunks {}
set index 0
foreach net [concat $ports [dict keys $used]] {
    if {[dict exists $trunks $net]} continue
    if {[lsearch $ports $net] < 0 && [llength [dict get $used $net]] < 2} continue
    dict set trunks $net [expr {0.6 + $index * $track_pitch}]
    incr index
}
if {$index * $track_pitch + 0.6 > $spine_width} {error "the spine needs [expr {$index * $track_pitch}] um"}

dict for {net xt} $trunks {
    set low {}
    set high {}
    foreach channel $channels {
        set tracks [lindex $channel 0]
        if {[dict exists $tracks $net]} {
            set yt [dict get $tracks $net]
            if {$low eq ""} {set low $yt}
            set high $yt
            via23 $xt $yt
        }
    }
    set high [expr {max($high, $low + 1.0)}]
    rect m3 [expr {$xt - 0.2}] [expr {$low - 0.2}] [expr {$xt + 0.2}] [expr {$high + 0.2}]
    if {[lsearch $ports $net] >= 0} {
        box values [grid [expr {$xt - 0.2}]] [grid [expr {$low - 0.2}]] [grid [expr {$xt + 0.2}]] [grid [expr {$high + 0.2}]]
        label $net c m3
    }
}

# tracks from trunk or first drop to last drop
foreach channel $channels {
    lassign $channel tracks drops
    dict for {net yt} $tracks {
        set xs {}
        foreach item $drops {
            if {[lindex $item 0] eq $net} {lappend xs [lindex $item 1]}
        }
        if {[dict exists $trunks $net]} {lappend xs [dict get $trunks $net]}
        set xs [lsort -real $xs]
        rect m2 [expr {[lindex $xs 0] - 0.2}] [expr {$yt - 0.2}] [expr {[lindex $xs end] + 0.2}] [expr {$yt + 0.2}]
    }
}

select top cell
puts "sda_core: [expr {$right_edge}] um by $y um"
file mkdir build/layout
gds write build/layout/sda_core.gds
save build/layout/sda_core.mag
quit -noprompt
