# ==============================================================================
# alder_comparator.tcl : drawn preamplifier, trim and latch
# ==============================================================================

set root [file normalize [file join [file dirname [info script]] ..]]
set out  [file join $root build layout]
file mkdir $out
cd $out

# A cell left by an earlier run would be loaded and drawn over.
foreach old [glob -nocomplain *.mag alder_comparator.gds] { file delete $old }

drc off
units microns
snap internal
load alder_comparator -silent

# ------------------------------------------------------------------------------
# Grid and pitches (um)
# ------------------------------------------------------------------------------

set track_pitch  0.7
set device_gap   0.4
set trunk_pitch  1.2
set row_gap      0.4
set well_gap     4.0
set spine_x0     20.0

# ------------------------------------------------------------------------------
# Paint helpers
# ------------------------------------------------------------------------------

proc um {value} { return [format %.3f [expr {round($value * 200.0) / 200.0}]] }

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc via {cut lower upper x y} {
    rect $lower [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
    rect $upper [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
    rect $cut   [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via1 {x y} { via via1 metal1 metal2 $x $y }
proc via2 {x y} { via via2 metal2 metal3 $x $y }

proc spot {name} {
    goto $name
    return [lrange [box values] 0 1]
}

proc bounds {instance} {
    select cell $instance
    set values [box values]
    select clear
    return $values
}

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------
# A device is {kind w l drain gate source}. Kind n or p, a gate named @PORT is
# only labelled on its own contact. Every device comes from the kit generator
# with its gate contact on top and no vias, so the wiring below sets them.

set count 0

proc place {kind w l x y} {
    global count
    incr count
    set name "M$count"
    box values [um $x] [um $y] [um $x] [um $y]
    magic::gencell sg13g2::sg13_lv_${kind}mos $name w $w l $l nf 1 botc 0 \
        viasrc 0 viadrn 0 viagate 0 guard 0
    return $name
}

# ------------------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------------------
# A row has a tie strip at the bottom, a band of metal2 tracks for drains and
# sources, the devices, and a band of tracks for the gates. The tie strip is
# the row's rail, so rail terminals drop straight onto it.

set rows {}

proc closeness {net} {
    if {$net in {OUTP OUTN}} { return 2 }
    if {[string match xtrim.\[de\]* $net]} { return 1 }
    return 0
}

proc row {kind devices args} {
    global rows track_pitch
    set options [dict merge [dict create full 0 lower {} upper {} pitch $track_pitch group {}] $args]
    set tie [expr {$kind eq "n" ? "VSS" : "VDD"}]
    set lower {}
    set upper {}
    foreach device $devices {
        if {[lindex $device 0] eq "at"} { continue }
        lassign $device dkind w l drain gate source
        foreach net [list $drain $source] {
            if {$net ne $tie && [lsearch -exact $lower $net] < 0} { lappend lower $net }
        }
        if {[string index $gate 0] ne "@" && [lsearch -exact $upper $gate] < 0} { lappend upper $gate }
    }
    # The preamplifier's outputs take the tracks next to the devices, then
    # the unit source nodes, which load them through the switches.
    set ranked {}
    foreach net $lower { lappend ranked [list [closeness $net] $net] }
    set lower {}
    foreach item [lsort -index 0 -integer $ranked] { lappend lower [lindex $item 1] }
    set near {}
    set far {}
    foreach net $upper { if {$net in {OUTP OUTN}} { lappend near $net } else { lappend far $net } }
    set upper [concat $near $far]

    # A given order replaces the one found, for mirrored tracks in the latch.
    if {[dict get $options lower] ne ""} { set lower [dict get $options lower] }
    if {[dict get $options upper] ne ""} { set upper [dict get $options upper] }
    lappend rows [dict merge $options [dict create kind $kind tie $tie devices $devices lower $lower upper $upper]]
}

# ------------------------------------------------------------------------------
# Tail and bias array
# ------------------------------------------------------------------------------
# 261 tail and 43 bias cells of W 1 L 4, sharing gate and source, fill a
# 24 x 13 core in a ring of dummies. Each slot takes the group furthest behind
# its share, so the groups spread evenly over the core.

set cell_columns 24
set cell_rows    13
set groups {tail 261 bias 43 spare 8}
set drains {tail xpre.tail bias NBIAS spare VSS}
set slots [expr {$cell_columns * $cell_rows}]
foreach {group size} $groups { set placed($group) 0 }
set cell_dummy {n 1 4 VSS VSS VSS}
set cell_array {}
for {set r 0} {$r < $cell_rows} {incr r} {
    set line [list $cell_dummy]
    for {set c 0} {$c < $cell_columns} {incr c} {
        set index [expr {$r * $cell_columns + $c + 1}]
        set best ""
        set lag -1e9
        foreach {group size} $groups {
            set behind [expr {double($size) * $index / $slots - $placed($group)}]
            if {$behind > $lag} { set lag $behind; set best $group }
        }
        incr placed($best)
        set drain [dict get $drains $best]
        set gate [expr {$best eq "spare" ? "VSS" : "NBIAS"}]
        lappend line [list n 1 4 $drain $gate VSS]
    }
    lappend line $cell_dummy
    lappend cell_array $line
}
set dummy_row [lrepeat [expr {$cell_columns + 2}] $cell_dummy]
row n $dummy_row group "tail and bias"
foreach line $cell_array { row n $line group "tail and bias" }
row n $dummy_row group "tail and bias"

# ------------------------------------------------------------------------------
# Trim sinks and switches
# ------------------------------------------------------------------------------
# Each core row holds one unit, 20 tail cells as four in series by five in
# parallel, between two dummy cells, with a row of dummies above and below.
# The cells are ordered by their place in the stack, top first, so the drain
# node is short: it hangs on a preamplifier output, and a row-long track
# added about 12 fF to it.
# The unit in row r is number bitrev(r) + 1 (five bits), so consecutive
# thermometer units sit half, a quarter or an eighth of the column apart and
# a gradient averages out along the code. Row 31 is a dummy. Each unit's two
# NMOS switches sit at the left end of its row, so the unit's drain node
# stays short; it loads a preamplifier output through the switch that is on.
# Beside them, the unit's twin (five cells off, on node xtrim.e) and its two
# switches load the other output, so each output carries 31 such nodes at
# every code.

set switch_n_at 4.0
set array_at    8.0
set unit_series   4
set unit_parallel 5

proc reversed {value bits} {
    set result 0
    for {set bit 0} {$bit < $bits} {incr bit} {
        set result [expr {($result << 1) | (($value >> $bit) & 1)}]
    }
    return $result
}

for {set r 0} {$r < 32} {incr r} { set unit_in_row([reversed $r 5]) [expr {$r + 1}] }

set unit_cells [expr {$unit_series * $unit_parallel}]
set dummy_row [concat [list [list at $array_at]] [lrepeat [expr {$unit_cells + $unit_parallel + 2}] $cell_dummy]]
row n $dummy_row group trim
for {set r 0} {$r < 32} {incr r} {
    set k $unit_in_row($r)
    if {$k > 31} {
        row n $dummy_row group trim
        continue
    }
    # series nodes from VSS up to the drain
    set nodes [list VSS]
    for {set s 1} {$s < $unit_series} {incr s} { lappend nodes xtrim.u${k}_$s }
    lappend nodes xtrim.d$k
    set to_outp [list n 0.5 0.5 OUTP TH$k xtrim.d$k]
    set to_outn [list n 0.5 0.5 OUTN THB$k xtrim.d$k]
    set twin_outp [list n 0.5 0.5 OUTP THB$k xtrim.e$k]
    set twin_outn [list n 0.5 0.5 OUTN TH$k xtrim.e$k]
    set line [list $to_outp $twin_outp [list at $switch_n_at] $to_outn $twin_outn \
                   [list at $array_at]]
    for {set p 0} {$p < $unit_parallel} {incr p} { lappend line [list n 1 4 xtrim.e$k VSS VSS] }
    lappend line $cell_dummy
    for {set s [expr {$unit_series - 1}]} {$s >= 0} {incr s -1} {
        for {set p 0} {$p < $unit_parallel} {incr p} {
            lappend line [list n 1 4 [lindex $nodes [expr {$s + 1}]] NBIAS [lindex $nodes $s]]
        }
    }
    lappend line $cell_dummy
    row n $line group trim
}
row n $dummy_row group trim

# ------------------------------------------------------------------------------
# Input pair
# ------------------------------------------------------------------------------
# Four fingers a side in ABBA BAAB order, so both centroids fall on the middle.

set pair_a {n 10 1 OUTN TOPN xpre.tail}
set pair_b {n 10 1 OUTP TOPP xpre.tail}
set pair_dummy {n 10 1 VSS VSS VSS}
row n [list $pair_dummy $pair_a $pair_b $pair_b $pair_a $pair_b $pair_a $pair_a $pair_b $pair_dummy] \
    group "input pair"

# ------------------------------------------------------------------------------
# StrongARM latch and output SR latch
# ------------------------------------------------------------------------------
# Mirrored about the middle, the OUTN side (node XA) left and the OUTP side right.
# LCK's gate track lies above both regenerating nodes' tracks and beside
# neither, so its edge kicks both alike. Beside one of them only, it left the
# drawn latch's threshold more than 1 mV (at the input) from the preamp's.

row n {
    {n 1   0.13 xlatch.bm    COMP  VSS}
    {n 1   0.13 xlatch.compb xlatch.rstb  xlatch.bm}
    {n 0.5 0.13 xlatch.rstb  xlatch.outn VSS}
    {n 0.5 0.13 xlatch.outn LCK   VSS}
    {n 1   0.13 xlatch.outn xlatch.outp VSS}
    {n 0.5 0.13 xlatch.xa    LCK   VSS}
    {n 0.5 0.13 xlatch.xb    LCK   VSS}
    {n 1   0.13 xlatch.outp xlatch.outn VSS}
    {n 0.5 0.13 xlatch.outp LCK   VSS}
    {n 0.5 0.13 xlatch.setb  xlatch.outp VSS}
    {n 1   0.13 COMP  xlatch.setb  xlatch.qm}
    {n 1   0.13 xlatch.qm    xlatch.compb VSS}
} full 1 pitch 1.0 center latch_center group latch \
  lower {xlatch.compb|COMP xlatch.bm|xlatch.qm xlatch.rstb|xlatch.setb xlatch.xa|xlatch.xb xlatch.outn|xlatch.outp} \
  upper {xlatch.rstb|xlatch.setb xlatch.outn xlatch.outp xlatch.compb LCK COMP}

# latch PMOS
row p {
    {p 1   0.13 xlatch.compb COMP  VDD}
    {p 1   0.13 xlatch.compb xlatch.rstb  VDD}
    {p 1   0.13 xlatch.rstb  xlatch.outn VDD}
    {p 2   0.13 xlatch.outn xlatch.outp xlatch.xa}
    {p 2   0.5  xlatch.xa    OUTP  xlatch.tail}
    {p 2   0.5  xlatch.xa    OUTP  xlatch.tail}
    {p 2   0.13 xlatch.tail LCK   VDD}
    {p 2   0.13 xlatch.tail LCK   VDD}
    {p 2   0.5  xlatch.xb    OUTN  xlatch.tail}
    {p 2   0.5  xlatch.xb    OUTN  xlatch.tail}
    {p 2   0.13 xlatch.outp xlatch.outn xlatch.xb}
    {p 1   0.13 xlatch.setb  xlatch.outp VDD}
    {p 1   0.13 COMP  xlatch.setb  VDD}
    {p 1   0.13 COMP  xlatch.compb VDD}
} full 1 pitch 1.0 center latch_center group latch \
  lower {xlatch.tail xlatch.compb|COMP xlatch.rstb|xlatch.setb xlatch.xa|xlatch.xb xlatch.outn|xlatch.outp} \
  upper {OUTP OUTN xlatch.rstb|xlatch.setb xlatch.outn xlatch.outp xlatch.compb LCK COMP}

# ------------------------------------------------------------------------------
# Preamplifier loads
# ------------------------------------------------------------------------------
# Diode loads in four W 1 fingers each and the cross-coupled pair in two,
# mirrored about the middle of the row.

set load_dummy {p 1 2 VDD VDD VDD}
set diode_n {p 1 2 OUTN OUTN VDD}
set diode_p {p 1 2 OUTP OUTP VDD}
set cross_n {p 1 2 OUTN OUTP VDD}
set cross_p {p 1 2 OUTP OUTN VDD}
row p [list $load_dummy $diode_n $diode_p $cross_n $cross_p $diode_p $diode_n \
           $diode_n $diode_p $cross_p $cross_n $diode_p $diode_n $load_dummy] \
    group loads

# ------------------------------------------------------------------------------
# Spine
# ------------------------------------------------------------------------------
# Every net with more than one track gets a metal3 trunk left of the rows.

set mirrored {}
foreach entry $rows {
    foreach slot [concat [list [dict get $entry tie]] [dict get $entry lower] [dict get $entry upper]] {
        set nets [split $slot |]
        if {[llength $nets] == 2} { lappend mirrored {*}$nets }
        foreach net $nets {
            if {[info exists uses($net)]} { incr uses($net) } else { set uses($net) 1 }
        }
    }
}
set trunks {}
foreach net [lsort -dictionary [array names uses]] {
    if {$uses($net) > 1 || $net in {NBIAS VDD}} { lappend trunks $net }
}
set right_side {}
foreach {left right} $mirrored { lappend right_side $right }
set spine_trunks {}
foreach net $trunks {
    if {$net ni [concat OUTP OUTN $right_side]} { lappend spine_trunks $net }
}
set index 0
foreach net $spine_trunks {
    set trunk_x($net) [expr {$spine_x0 + $trunk_pitch * $index}]
    incr index
}
set row_x0 [expr {$spine_x0 + $trunk_pitch * $index + 2.0}]

# OUTP and OUTN run over the switch columns of the trim rows, 0.6 um right
# of the switch drains (drain contact 0.46 um inside the switch's cell).
set trunk_x(OUTP) [expr {$row_x0 + 0.46 + 0.6}]
set trunk_x(OUTN) [expr {$row_x0 + $switch_n_at + 0.46 + 0.6}]
# The latch's right-hand nets get trunks mirrored about its middle.
set latch_center [expr {$row_x0 + 26.0}]
foreach {left right} $mirrored {
    if {[info exists trunk_x($left)]} {
        set trunk_x($right) [expr {2.0 * $latch_center - $trunk_x($left)}]
    }
}
foreach net $trunks {
    set trunk_low($net) 1e9
    set trunk_high($net) -1e9
}

proc tap {net y} {
    global trunk_x trunk_low trunk_high
    via2 $trunk_x($net) $y
    if {$y < $trunk_low($net)}  { set trunk_low($net) $y }
    if {$y > $trunk_high($net)} { set trunk_high($net) $y }
}

# ------------------------------------------------------------------------------
# Row drawing
# ------------------------------------------------------------------------------

set labels {}

proc track {net y xs} {
    global trunk_x track_at
    if {[info exists trunk_x($net)]} {
        lappend xs $trunk_x($net)
        tap $net $y
    }
    set xs [lsort -real $xs]
    set track_at($net) [list metal2 [expr {([lindex $xs 0] + [lindex $xs end]) / 2.0}] $y]
    rect metal2 [expr {[lindex $xs 0] - 0.17}] [expr {$y - 0.15}] [expr {[lindex $xs end] + 0.17}] [expr {$y + 0.15}]
}

proc device_width {kind w l} {
    global widths count
    if {![info exists widths($kind,$w,$l)]} {
        set name [place $kind $w $l -500 -500]
        lassign [bounds $name] x1 y1 x2 y2
        select cell $name
        delete
        incr count -1
        set widths($kind,$w,$l) [expr {$x2 - $x1}]
    }
    return $widths($kind,$w,$l)
}

proc draw_row {entry y0} {
    global row_x0 device_gap labels trunk_x well_gap
    set track_pitch [dict get $entry pitch]
    set kind  [dict get $entry kind]
    set tie   [dict get $entry tie]
    set lower [dict get $entry lower]
    set upper [dict get $entry upper]

    # A centred row is laid out about the middle that its option names, so
    # mirrored halves match.
    set x_start $row_x0
    if {[dict exists $entry center]} {
        set width [expr {-$device_gap}]
        foreach device [dict get $entry devices] {
            lassign $device dkind w l
            set width [expr {$width + [device_width $dkind $w $l] + $device_gap}]
        }
        upvar #0 [dict get $entry center] middle
        set x_start [expr {$middle - $width / 2.0}]
    }

    # Track heights. A slot "A|B" holds two mirrored nets, A on the left half
    # and B on the right. An empty 1.4 um lane parts the static nets from the
    # ones that load the preamplifier, to keep their coupling low.
    set ty [expr {$y0 + 1.1}]
    set last 0
    foreach slot $lower {
        if {[closeness $slot] > 0 && $last == 0 && $ty > $y0 + 1.1} { set ty [expr {$ty + 1.4}] }
        set last [closeness $slot]
        foreach net [split $slot |] { set lower_y($net) $ty }
        set ty [expr {$ty + $track_pitch}]
    }
    set device_y [expr {$ty + 0.3}]

    # devices
    set x $x_start
    set top $device_y
    set placed {}
    foreach device [dict get $entry devices] {
        if {[lindex $device 0] eq "at"} {
            set x [expr {$row_x0 + [lindex $device 1]}]
            continue
        }
        lassign $device dkind w l drain gate source
        set name [place $dkind $w $l $x $device_y]
        lassign [bounds $name] x1 y1 x2 y2
        set x [expr {$x2 + $device_gap}]
        if {$y2 > $top} { set top $y2 }
        lappend placed [list $name $drain $gate $source]
    }
    set x_end [expr {$x - $device_gap}]
    set gate_base [expr {$top + 0.6}]
    set index 0
    foreach slot $upper {
        foreach net [split $slot |] { set upper_y($net) [expr {$gate_base + $track_pitch * $index}] }
        incr index
    }

    # tie strip
    set plus [expr {$kind eq "n" ? "psd" : "nsd"}]
    set contact [expr {$kind eq "n" ? "psc" : "nsc"}]
    set tie_y [expr {$y0 + 0.25}]
    rect $plus [expr {$x_start - 1.0}] $y0 [expr {$x_end + 0.3}] [expr {$y0 + 0.5}]
    rect $contact [expr {$x_start - 0.9}] [expr {$y0 + 0.1}] [expr {$x_end + 0.2}] [expr {$y0 + 0.4}]
    via1 [expr {$x_start - 0.7}] $tie_y
    track $tie $tie_y [list [expr {$x_start - 0.7}]]

    # drains, sources and gates
    foreach net [array names lower_y] { set on_lower($net) {} }
    foreach net [array names upper_y] { set on_upper($net) {} }
    foreach item $placed {
        lassign $item name drain gate source
        foreach {pin net} [list D $drain S $source] {
            lassign [spot $name/$pin] px py
            if {$net eq $tie} {
                rect metal1 [expr {$px - 0.13}] $tie_y [expr {$px + 0.13}] $py
            } else {
                set ty $lower_y($net)
                rect metal1 [expr {$px - 0.13}] $ty [expr {$px + 0.13}] $py
                via1 $px $ty
                lappend on_lower($net) $px
            }
        }
        lassign [spot $name/G] gx gy
        if {[string index $gate 0] eq "@"} {
            # A lone gate contact is below the Metal1 area rule (M1.d).
            rect metal1 [expr {$gx - 0.13}] $gy [expr {$gx + 0.13}] [expr {$gy + 0.5}]
            lappend labels [string range $gate 1 end] metal1 $gx $gy
        } else {
            set ty $upper_y($gate)
            rect metal1 [expr {$gx - 0.13}] $gy [expr {$gx + 0.13}] $ty
            via1 $gx $ty
            lappend on_upper($gate) $gx
        }
    }

    # A full row runs every track to its end (a mirrored net to its own
    # end), so mirrored nets see equal wire.
    foreach band {lower upper} {
        foreach slot [set $band] {
            set nets [split $slot |]
            foreach net $nets {
                set ends {}
                if {[dict get $entry full]} {
                    if {[llength $nets] == 1} {
                        set ends [list $x_start $x_end]
                    } elseif {$net eq [lindex $nets 0]} {
                        set ends [list $x_start]
                    } else {
                        set ends [list $x_end]
                    }
                }
                set ys [set ${band}_y($net)]
                set xs [set on_${band}($net)]
                track $net $ys [concat $xs $ends]
            }
        }
    }
    set y_end [expr {$gate_base + $track_pitch * [llength $upper] + 0.1}]
    if {$kind eq "p"} {
        rect nwell [expr {$x_start - 1.5}] [expr {$y0 - 0.5}] [expr {$x_end + 1.0}] [expr {$y_end + 0.2}]
    }
    return [list $y_end $x_end $x_start]
}

# ------------------------------------------------------------------------------
# Rows, bottom to top
# ------------------------------------------------------------------------------
# The NMOS rows come first, then a gap to the well of the PMOS rows.

set y 0.0
set right 0.0
set last_kind n
foreach entry $rows {
    set kind [dict get $entry kind]
    if {$kind ne $last_kind} { set y [expr {$y + $well_gap}] }
    lassign [draw_row $entry $y] y_end x_end x_start
    set group [dict get $entry group]
    if {$group ne ""} {
        if {![info exists group_box($group)]} {
            set group_box($group) [list [expr {$x_start - 1.5}] $y [expr {$x_end + 1.0}] $y_end]
        }
        lassign $group_box($group) gx1 gy1 gx2 gy2
        set group_box($group) [list [expr {min($gx1, $x_start - 1.5)}] $gy1 \
                                    [expr {max($gx2, $x_end + 1.0)}] $y_end]
    }
    if {$x_end > $right} { set right $x_end }
    set y [expr {$y_end + $row_gap}]
    set last_kind $kind
}
set top $y

# ------------------------------------------------------------------------------
# Bias resistor
# ------------------------------------------------------------------------------
# The 0.5 x 1000 um rppd is drawn as seven straight 142.86 um bars in series,
# because Magic extracts the generator's snake with a wrong length.

set bars 7
set bar_pitch 2.0
set bar_names {}
for {set i 0} {$i < $bars} {incr i} {
    box values [um [expr {2.0 + $bar_pitch * $i}]] 4.0 [um [expr {2.0 + $bar_pitch * $i}]] 4.0
    magic::gencell sg13g2::rppd R$i w 0.5 l 142.86 nx 1 bar 0 guard 0 vias 0
    lappend bar_names R$i
}
for {set i 0} {$i < $bars - 1} {incr i} {
    set end [expr {$i % 2 == 0 ? "R1" : "R2"}]
    lassign [spot R$i/$end] xa ya
    lassign [spot R[expr {$i + 1}]/$end] xb yb
    rect metal1 [expr {$xa - 0.2}] [expr {$ya - 0.15}] [expr {$xb + 0.2}] [expr {$ya + 0.15}]
}
lassign [bounds R0] x1 y1
lassign [bounds R[expr {$bars - 1}]] - - x2 y2
set group_box(resistor) [list $x1 $y1 $x2 $y2]
lassign [spot R0/R2] xa ya
via1 $xa $ya
track VDD $ya [list $xa]
lassign [spot R[expr {$bars - 1}]/R1] xb yb
via1 $xb $yb
track NBIAS $yb [list $xb]

# ------------------------------------------------------------------------------
# Trunks and labels
# ------------------------------------------------------------------------------

foreach net $trunks {
    rect metal3 [expr {$trunk_x($net) - 0.25}] [expr {$trunk_low($net) - 0.3}] \
                [expr {$trunk_x($net) + 0.25}] [expr {$trunk_high($net) + 0.3}]
}

proc pin {net layer x y} {
    box values [um [expr {$x - 0.05}]] [um [expr {$y - 0.05}]] [um [expr {$x + 0.05}]] [um [expr {$y + 0.05}]]
    label $net c $layer
}

# Inner nets carry the schematic's hierarchical names (xlatch.compb), so a
# probe written for the schematic finds them in the extraction.
foreach {net layer x y} $labels { set label_at($net) [list $layer $x $y] }
foreach net [array names uses] {
    if {[info exists trunk_x($net)]} {
        set label_at($net) [list metal3 $trunk_x($net) [expr {($trunk_low($net) + $trunk_high($net)) / 2.0}]]
    } else {
        set label_at($net) $track_at($net)
    }
}

set ports [list TOPP TOPN LCK]
for {set k 1} {$k <= 31} {incr k} { lappend ports TH$k }
for {set k 1} {$k <= 31} {incr k} { lappend ports THB$k }
lappend ports COMP VDD VSS
foreach net $ports {
    lassign $label_at($net) layer x y
    pin $net $layer $x $y
    port make
}
foreach net [lsort -dictionary [array names uses]] {
    if {$net ni $ports} {
        lassign $label_at($net) layer x y
        pin $net $layer $x $y
    }
}

# ------------------------------------------------------------------------------
# Device groups
# ------------------------------------------------------------------------------
# Each group's box (um), one a line after a tab, for the labels of the
# datasheet's layout picture (tools/layout_png.py).

set file [open alder_comparator_groups.txt w]
foreach group [lsort [array names group_box]] {
    puts $file "$group\t[join [lmap value $group_box($group) {format %.2f $value}]]"
}
close $file

# ------------------------------------------------------------------------------
# Write
# ------------------------------------------------------------------------------
# The generated devices are subcells, so they are written before the GDS.

select top cell
writeall force
gds write alder_comparator.gds

# Magic writes no EXTBlock (111/0) for rppd. It is added over each bar's
# poly, grown by 0.18 um as the kit's own PCell draws it.
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
exec $python - alder_comparator.gds << {
import sys
import klayout.db as db

layout = db.Layout()
layout.read(sys.argv[1])
top = layout.top_cell()
poly = db.Region(top.begin_shapes_rec(layout.layer(5, 0)))
bodies = db.Region(top.begin_shapes_rec(layout.layer(128, 0)))
block = (poly + bodies).merged().interacting(bodies).sized(180)
top.shapes(layout.layer(111, 0)).insert(block.merged())
layout.write(sys.argv[1])
}
# ------------------------------------------------------------------------------
# Merged extraction
# ------------------------------------------------------------------------------
# Parallel devices on the same nets are merged into one with m, and every
# coupling capacitance is kept, so the extraction simulates about as fast as
# the schematic. Magic's MOS lines lack the kit's pre_layout=0, which tells
# the model that junction areas come from the layout.

flatten alder_comparator_flat
load alder_comparator_flat
extract do local
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice merge conservative
ext2spice -o alder_comparator_merged.spice

# Magic gives each rppd bar's body a node of its own, tied to nothing but
# capacitors, which leaves the DC operating point singular. The kit's rppd
# model carries that body capacitance itself, so capacitors on a node that
# no device or port reaches are dropped.

set file [open alder_comparator_merged.spice]
set netlist [read $file]
close $file
regsub -all {alder_comparator_flat} $netlist alder_comparator netlist
regsub -all -line {^(X\S+ .* sg13_lv_[np]mos .*)$} $netlist {\1 pre_layout=0} netlist
regsub -all {\n\+} $netlist { } netlist

set reached {}
foreach line [split $netlist \n] {
    if {[regexp {^\.subckt \S+ (.*)$} $line -> ports]} { foreach net $ports { dict set reached $net 1 } }
    if {[regexp {^X} $line]} {
        foreach word [lrange $line 1 end] {
            if {[string match sg13_* $word] || $word eq "rppd"} { break }
            dict set reached $word 1
        }
    }
}
set kept {}
set dropped 0
foreach line [split $netlist \n] {
    if {[regexp {^C\S* (\S+) (\S+) } $line -> one two] && \
        (![dict exists $reached $one] || ![dict exists $reached $two])} {
        incr dropped
        continue
    }
    lappend kept $line
}
set file [open alder_comparator_merged.spice w]
puts $file [join $kept \n]
close $file
puts "merged extraction: $dropped capacitors on floating nodes dropped"

puts "alder_comparator: $count transistors, [llength $rows] rows, [llength $trunks] trunks"
quit -noprompt
