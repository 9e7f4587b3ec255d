# Integrator core layout

# Size every device: name, type, W and L in um, fingers, drain, gate, source
set devices {
    XSRST  n 8    0.15 1 out_int rst_g sum
    XDRST  n 4    0.15 1 sum rst_d sum
    XSIN   n 1    0.15 1 in in_g sum
    XDIN   n 0.5  0.15 1 sum in_d sum
    XSPARK n 2    0.15 1 in park_g vref
    XDPARK n 1    0.15 1 in park_d in
    XSFB   n 32   0.15 4 l fb_g sum
    XDFB   n 16   0.15 2 sum fb_d sum
    XSGND  n 2    1    1 l gnd_g vss
    XDGND  n 1    1    1 l gnd_d l
    XSL5   n 4    0.15 1 bit5 trim5_g l
    XDL5   n 2    0.15 1 bit5 trim5_b bit5
    XSR5   n 4    0.15 1 bit5 trim5_b vref
    XDR5   n 2    0.15 1 bit5 trim5_g bit5
    XSL4   n 2    0.15 1 bit4 trim4_g l
    XDL4   n 1    0.15 1 bit4 trim4_b bit4
    XSR4   n 2    0.15 1 bit4 trim4_b vref
    XDR4   n 1    0.15 1 bit4 trim4_g bit4
    XSL3   n 1    0.15 1 bit3 trim3_g l
    XDL3   n 0.5  0.15 1 bit3 trim3_b bit3
    XSR3   n 1    0.15 1 bit3 trim3_b vref
    XDR3   n 0.5  0.15 1 bit3 trim3_g bit3
    XSL2   n 1    0.15 1 bit2 trim2_g l
    XDL2   n 0.5  0.15 1 bit2 trim2_b bit2
    XSR2   n 1    0.15 1 bit2 trim2_b vref
    XDR2   n 0.5  0.15 1 bit2 trim2_g bit2
    XSL1   n 1    0.15 1 bit1 trim1_g l
    XDL1   n 0.5  0.15 1 bit1 trim1_b bit1
    XSR1   n 1    0.15 1 bit1 trim1_b vref
    XDR1   n 0.5  0.15 1 bit1 trim1_g bit1
    XSL0   n 1    0.15 1 bit0 trim0_g l
    XDL0   n 0.5  0.15 1 bit0 trim0_b bit0
    XSR0   n 1    0.15 1 bit0 trim0_b vref
    XDR0   n 0.5  0.15 1 bit0 trim0_g bit0

    XNRST1  n 0.5  0.15 1 rst_b int_rst vss
    XPRST1  p 1    0.15 1 rst_b int_rst vdd
    XNRST2  n 1    0.15 1 rst_g rst_b vss
    XPRST2  p 2    0.15 1 rst_g rst_b vdd
    XNRST3  n 0.5  0.15 1 rst_d rst_g vss
    XPRST3  p 1    0.15 1 rst_d rst_g vdd
    XNIN1   n 0.5  0.15 1 in_b int_in vss
    XPIN1   p 1    0.15 1 in_b int_in vdd
    XNIN2   n 1    0.15 1 in_g in_b vss
    XPIN2   p 2    0.15 1 in_g in_b vdd
    XNIN3   n 0.5  0.15 1 in_d in_g vss
    XPIN3   p 1    0.15 1 in_d in_g vdd
    XNPARK1 n 0.5  0.15 1 park_b int_park vss
    XPPARK1 p 1    0.15 1 park_b int_park vdd
    XNPARK2 n 1    0.15 1 park_g park_b vss
    XPPARK2 p 2    0.15 1 park_g park_b vdd
    XNPARK3 n 0.5  0.15 1 park_d park_g vss
    XPPARK3 p 1    0.15 1 park_d park_g vdd
    XNFB1   n 0.5  0.15 1 fb_b int_fb vss
    XPFB1   p 1    0.15 1 fb_b int_fb vdd
    XNFB2   n 4    0.15 1 fb_g fb_b vss
    XPFB2   p 8    0.15 2 fb_g fb_b vdd
    XNFB3   n 1    0.15 1 fb_d fb_g vss
    XPFB3   p 2    0.15 1 fb_d fb_g vdd
    XNGND1  n 0.5  0.15 1 gnd_b int_gnd vss
    XPGND1  p 1    0.15 1 gnd_b int_gnd vdd
    XNGND2  n 1    0.15 1 gnd_g gnd_b vss
    XPGND2  p 2    0.15 1 gnd_g gnd_b vdd
    XNGND3  n 0.5  0.15 1 gnd_d gnd_g vss
    XPGND3  p 1    0.15 1 gnd_d gnd_g vdd
    XNT5A   n 0.42 0.15 1 trim5_b trim5 vss
    XPT5A   p 0.84 0.15 1 trim5_b trim5 vdd
    XNT5B   n 0.42 0.15 1 trim5_g trim5_b vss
    XPT5B   p 0.84 0.15 1 trim5_g trim5_b vdd
    XNT4A   n 0.42 0.15 1 trim4_b trim4 vss
    XPT4A   p 0.84 0.15 1 trim4_b trim4 vdd
    XNT4B   n 0.42 0.15 1 trim4_g trim4_b vss
    XPT4B   p 0.84 0.15 1 trim4_g trim4_b vdd
    XNT3A   n 0.42 0.15 1 trim3_b trim3 vss
    XPT3A   p 0.84 0.15 1 trim3_b trim3 vdd
    XNT3B   n 0.42 0.15 1 trim3_g trim3_b vss
    XPT3B   p 0.84 0.15 1 trim3_g trim3_b vdd
    XNT2A   n 0.42 0.15 1 trim2_b trim2 vss
    XPT2A   p 0.84 0.15 1 trim2_b trim2 vdd
    XNT2B   n 0.42 0.15 1 trim2_g trim2_b vss
    XPT2B   p 0.84 0.15 1 trim2_g trim2_b vdd
    XNT1A   n 0.42 0.15 1 trim1_b trim1 vss
    XPT1A   p 0.84 0.15 1 trim1_b trim1 vdd
    XNT1B   n 0.42 0.15 1 trim1_g trim1_b vss
    XPT1B   p 0.84 0.15 1 trim1_g trim1_b vdd
    XNT0A   n 0.42 0.15 1 trim0_b trim0 vss
    XPT0A   p 0.84 0.15 1 trim0_b trim0 vdd
    XNT0B   n 0.42 0.15 1 trim0_g trim0_b vss
    XPT0B   p 0.84 0.15 1 trim0_g trim0_b vdd
    XNPED1  n 1    0.15 1 ped_b int_ped vss
    XPPED1  p 2    0.15 1 ped_b int_ped vdd
    XNPED2  n 8    0.15 1 ped_plate ped_b vss
    XPPED2  p 16   0.15 2 ped_plate ped_b vdd
}

# Size the capacitors in um
set unit_um 2
set plate_um 12.56
set pedestal_um 10.1

# Count the switches, the first devices above, whose source and drain face the analog channel
set switch_count 34

# Stack the driver rows above the switch row, lowest first, each named by its last device
set driver_rows {XPGND3 XPPED2}

# Cross from a driver row's output channel to its gate channel after these devices
set crossings {
    XPRST1 rst_b XPRST2 rst_g XPIN1 in_b XPIN2 in_g XPPARK1 park_b XPPARK2 park_g
    XPFB1 fb_b XPFB2 fb_g XPGND1 gnd_b XPGND2 gnd_g
    XPT5A trim5_b XPT4A trim4_b XPT3A trim3_b XPT2A trim2_b XPT1A trim1_b XPT0A trim0_b
    XPPED1 ped_b
}

# Order the analog channel, top track first
set analog_order {l bit5 bit4 bit3 bit2 bit1 bit0 vref sum out_int in}

# Map the bits of the core cells, top row first, with bit 0 in the centre
set core_map {
    {5 3 4 5 5 5 4 3 5}
    {5 4 2 5 5 5 2 4 5}
    {5 3 4 5 5 5 4 3 5}
    {5 4 4 1 0 1 4 4 5}
    {5 3 4 5 5 5 4 3 5}
    {5 4 2 5 5 5 2 4 5}
    {5 3 4 5 5 5 4 3 5}
}

# Give each column's left gap two bit lines, near line first, as bit and the rows it reaches down from the top.
# Every line runs the full height of the core. Below its reach it is cut, and the piece left over is tied to the
# vss shield in the gap above the bottom row, so a reach of 6 leaves no room and is refused.
# The reaches balance the lines' coupling to out_int between the bits, and the last entry fills the gap right of the core.
set core_lines {
    {5 7 5 7} {4 7 3 7} {2 7 4 7} {1 4 5 7} {0 4 5 7} {1 4 5 7} {2 7 4 7} {3 7 4 7} {5 7 5 7}
    {5 7 5 5}
}

# Set the least pitches in um.
# The column pitch fits two metal5 lines and their shield in each gap, and each fixed plate in two ring columns.
set analog_pitch 0.8
set logic_pitch 0.4
set column_pitch 11.2
set row_pitch 3.6

snap internal
drc off
load int_core_build

proc u {um} { return [expr {round($um * 200.0)}] }

proc rect {layer x0 y0 x1 y1} {
    box values [expr {min($x0, $x1)}] [expr {min($y0, $y1)}] [expr {max($x0, $x1)}] [expr {max($y0, $y1)}]
    paint $layer
}

# Paint a square centred on a point, its side in internal units
proc square {layer x y side} {
    set half [expr {$side / 2}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc mcon {x y} {
    square metal1 $x $y 58
    square mcon $x $y 34
}

# Keep via1 pads narrow across the track, so that a drain and a source via can sit side by side
proc via1 {x y} {
    rect metal1 [expr {$x - 26}] [expr {$y - 32}] [expr {$x + 26}] [expr {$y + 32}]
    rect metal2 [expr {$x - 32}] [expr {$y - 26}] [expr {$x + 32}] [expr {$y + 26}]
    square via1 $x $y 52
}

proc via2 {x y} {
    square metal2 $x $y 80
    square metal3 $x $y 100
    square via2 $x $y 56
}

proc via3 {x y} {
    square metal3 $x $y 100
    square metal4 $x $y 80
    square via3 $x $y 64
}

proc via4 {x y} {
    square metal4 $x $y 236
    square metal5 $x $y 320
    square via4 $x $y 236
}

proc stack {x y} {
    via2 $x $y
    via3 $x $y
    via4 $x $y
}

proc shift {b x y} {
    lassign $b x0 y0 x1 y1
    return [list [expr {$x0 + $x}] [expr {$y0 + $y}] [expr {$x1 + $x}] [expr {$y1 + $y}]]
}

proc centre_x {b} { return [expr {([lindex $b 0] + [lindex $b 2]) / 2}] }
proc centre_y {b} { return [expr {([lindex $b 1] + [lindex $b 3]) / 2}] }

# Read the layer boxes of a generated cell once, in its own coordinates
proc child_boxes {inst} {
    global child_cache
    set def [instance list celldef $inst]
    if {![info exists child_cache($def)]} {
        load $def
        select top cell
        set boxes [list whole [select bbox]]
        box values -1000000 -1000000 1000000 1000000
        foreach layer {nmos pmos metal1 locali pc ndiffc pdiffc mimcap mimcapcontact via3} {
            select clear
            select area $layer
            dict set boxes $layer [select bbox]
        }
        select clear
        set child_cache($def) $boxes
        load int_core_build
    }
    return $child_cache($def)
}

# Place a generated cell with its lower left corner at x y, and return its boxes in place
proc place {generator inst params x y} {
    box values 0 0 0 0
    magic::gencell sky130::$generator $inst {*}$params
    set boxes [child_boxes $inst]
    select cell $inst
    lassign [select bbox] now_x now_y
    set dx [expr {$x - $now_x}]
    set dy [expr {$y - $now_y}]
    if {$dx > 0} { move e $dx } elseif {$dx < 0} { move w [expr {-$dx}] }
    if {$dy > 0} { move n $dy } elseif {$dy < 0} { move s [expr {-$dy}] }
    select clear
    lassign [dict get $boxes whole] whole_x whole_y
    set placed {}
    dict for {layer b} $boxes {
        dict set placed $layer [shift $b [expr {$x - $whole_x}] [expr {$y - $whole_y}]]
    }
    return $placed
}

proc mim {inst side x y} {
    set params [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
    dict set params w $side
    dict set params l $side
    return [place sky130_fd_pr__cap_mim_m3_1 $inst $params $x $y]
}

# Collect pins as net, x, the y where the vertical starts, and channel
set pins {}
proc pin {net x y channel} {
    global pins
    lappend pins [list $net $x $y $channel]
}

# Place one MOS device with its gate contacts on the given side, and return its outline.
# Fingers share diffusion with every gate contact on one side, because at L = 0.15 the generator would
# otherwise alternate them top and bottom. A strap of poly, li and metal1 over the contact row merges the pads.
proc mos {name type w l nf drain gate source x y side part sd_channel gate_channel} {
    set generator sky130_fd_pr__${type}fet_01v8
    set gate_layer [expr {$type eq "n" ? "nmos" : "pmos"}]
    set contact_layer [expr {$type eq "n" ? "ndiffc" : "pdiffc"}]
    set body [expr {$type eq "n" ? "vss" : "vdd"}]
    set params [sky130::${generator}_defaults]
    dict set params w [expr {$w / double($nf)}]
    dict set params l $l
    dict set params nf $nf
    dict set params min_allc 0
    if {$side eq "top"} {
        dict set params topc 1
        dict set params botc 0
    } else {
        dict set params topc 0
        dict set params botc 1
    }
    set boxes [place $generator $name $params $x $y]
    set gate_box [dict get $boxes $gate_layer]
    set metal [dict get $boxes metal1]
    set ring [dict get $boxes locali]
    set whole [dict get $boxes whole]
    set middle [centre_y $gate_box]

    # Strap the gate contacts of a multi-finger device
    if {$nf > 1} {
        lassign [dict get $boxes pc] x0 y0 x1 y1
        foreach {layer grow_x grow_y} {poly 16 16 locali 8 0 metal1 12 6} {
            rect $layer [expr {$x0 - $grow_x}] [expr {$y0 - $grow_y}] [expr {$x1 + $grow_x}] [expr {$y1 + $grow_y}]
        }
    }

    # Take the gate pad from its own side, and tie sources to the ring on the other
    if {$side eq "top"} {
        pin $gate [centre_x $gate_box] [expr {[lindex $metal 3] - 23}] $gate_channel
        set ring_y [expr {[lindex $ring 1] + 17}]
    } else {
        pin $gate [centre_x $gate_box] [expr {[lindex $metal 1] + 23}] $gate_channel
        set ring_y [expr {[lindex $ring 3] - 17}]
    }

    # Find the diffusion stripes, sources outermost
    if {$nf == 1} {
        set stripes [list [expr {[lindex $gate_box 0] - 29}] [expr {[lindex $gate_box 2] + 29}]]
    } else {
        lassign [dict get $boxes $contact_layer] x0 y0 x1 y1
        set pitch [expr {($x1 - $x0 - 34) / $nf}]
        set stripes {}
        for {set stripe 0} {$stripe <= $nf} {incr stripe} {
            lappend stripes [expr {$x0 + 17 + $stripe * $pitch}]
        }
    }
    set index 0
    foreach stripe_x $stripes {
        if {$index % 2 == 1} {
            pin $drain $stripe_x $middle $sd_channel
        } else {
            # Tie the source to the guard ring where it is the body net
            if {$source eq $body} {
                rect locali [expr {$stripe_x - 17}] $middle [expr {$stripe_x + 17}] $ring_y
            }
            if {$source ne $body || $part eq "logic"} {
                pin $source $stripe_x $middle $sd_channel
            }
        }
        incr index
    }

    # Tie a switch guard ring up to the vss track at its top left corner
    if {$part eq "switch"} {
        set tie_x [expr {[lindex $ring 0] + 17}]
        set tie_y [expr {[lindex $ring 3] - 17}]
        mcon $tie_x $tie_y
        pin vss $tie_x $tie_y $gate_channel
    }
    return $whole
}

# Measure the unit and plate cells
# Place a probe of one side, read its outline and its MIM contact, and remove it again
proc probe_mim {inst side} {
    set probe [mim $inst $side 0 0]
    set whole [dict get $probe whole]
    select cell $inst
    delete
    return [list $probe $whole [expr {[lindex $whole 2] - [lindex $whole 0]}] \
        [expr {[lindex $whole 3] - [lindex $whole 1]}]]
}
lassign [probe_mim probe_unit $unit_um] unit_probe unit_whole unit_width unit_height
lassign [probe_mim probe_plate $plate_um] plate_probe plate_whole plate_width plate_height

# Lay out the array grid
set column_step [expr {max([u $column_pitch], $unit_width + [u 4.0])}]
set row_step [expr {max([u $row_pitch], $unit_height + [u 1.2])}]
set rows [llength $core_map]
set core_columns [llength [lindex $core_map 0]]
set array_x [u 1.5]
set array_y [u 1.5]
set gap [expr {$column_step - $unit_width}]
set plate_gap $gap
set plate_columns [expr {int(ceil(double($plate_width + $plate_gap) / $column_step))}]
set ring_columns [expr {$core_columns + 2 * $plate_columns + 2}]
set core_x [expr {$array_x + (1 + $plate_columns) * $column_step}]
set core_top [expr {$array_y + $rows * $row_step}]
set array_right [expr {$array_x + ($ring_columns - 1) * $column_step + $unit_width}]
set array_top [expr {$array_y + ($rows + 1) * $row_step + $unit_height}]

# Strap a dummy cell's top plate to its own bottom plate contact
proc dummy {inst x y} {
    global unit_um
    set boxes [mim $inst $unit_um $x $y]
    set plate [dict get $boxes mimcapcontact]
    set contact [dict get $boxes via3]
    set y [centre_y $plate]
    rect metal4 [lindex $plate 2] [expr {$y - 60}] [lindex $contact 2] [expr {$y + 60}]
}

# Place the dummy ring
set index 0
for {set column 0} {$column < $ring_columns} {incr column} {
    set x [expr {$array_x + $column * $column_step}]
    dummy XCD$index $x $array_y
    incr index
    dummy XCD$index $x [expr {$array_y + ($rows + 1) * $row_step}]
    incr index
}
for {set row 1} {$row <= $rows} {incr row} {
    set y [expr {$array_y + $row * $row_step}]
    dummy XCD$index $array_x $y
    incr index
    dummy XCD$index [expr {$array_x + ($ring_columns - 1) * $column_step}] $y
    incr index
}

# Place the core cells, each with a stub under both lines of its gap and a via to its own
set lines {}
set cell_count {0 0 0 0 0 0}
set line_margin [expr {($gap - [u 4.8]) / 2}]
for {set column 0} {$column <= $core_columns} {incr column} {
    lassign [lindex $core_lines $column] near near_rows far far_rows
    set x [expr {$core_x + $column * $column_step}]
    set near_x [expr {$x - $line_margin - 160}]
    set far_x [expr {$near_x - 640}]
    dict set lines $near_x [list bit$near $near_rows]
    dict set lines $far_x [list bit$far $far_rows]
    if {$column == $core_columns} break
    for {set row 0} {$row < $rows} {incr row} {
        set bit [lindex $core_map $row $column]
        set count [lindex $cell_count $bit]
        lset cell_count $bit [expr {$count + 1}]
        set y [expr {$core_top - $row * $row_step}]
        set boxes [mim XC${bit}_$count $unit_um $x $y]
        set plate [dict get $boxes mimcapcontact]
        set plate_y [centre_y $plate]
        rect metal4 $far_x [expr {$plate_y - 60}] [lindex $plate 0] [expr {$plate_y + 60}]
        square metal4 $near_x $plate_y 236
        square metal4 $far_x $plate_y 236
        if {$bit == $near && $row < $near_rows} {
            via4 $near_x $plate_y
        } elseif {$bit == $far && $row < $far_rows} {
            via4 $far_x $plate_y
        } else {
            puts "int_core: bit $bit in row $row has no line in column $column"
            quit -noprompt
        }
    }
}
set line_bottom [expr {$core_top - ($rows - 1) * $row_step - ($row_step - $unit_height) / 2}]

# Place the fixed plates either side of the core, symmetric about its centre, on the line l
set unit_offset [expr {[centre_x [dict get $unit_probe mimcap]] - [lindex $unit_whole 0]}]
set plate_offset [expr {[centre_x [dict get $plate_probe mimcap]] - [lindex $plate_whole 0]}]
set centre [expr {$core_x + ($core_columns - 1) / 2 * $column_step + $unit_offset}]
set reach [expr {($core_columns - 1) / 2 * $column_step + $unit_width - $unit_offset + $plate_gap + $plate_offset}]
set plate_y [expr {$array_y + (($rows + 1) * $row_step + $unit_height - $plate_height) / 2}]
foreach {inst side} {XCF0 -1 XCF1 1} {
    set x [expr {$centre + $side * $reach - $plate_offset}]
    set boxes [mim $inst $plate_um $x $plate_y]
    set plate [dict get $boxes mimcapcontact]
    set line_x [centre_x $plate]
    set line_y [expr {[lindex $plate 3] + [u 1.8]}]
    rect metal4 [expr {$line_x - 60}] [lindex $plate 3] [expr {$line_x + 60}] $line_y
    via4 $line_x $line_y
    dict set lines $line_x [list l 0]
    set plate_line_bottom $line_y
}

# Join the bottom plates with metal3 straps under the contact side of each column and a bar along the bottom ring row.
# Avoid a full metal3 sheet or a bar under the top ring row, because out_int under the stubs and lines loads the small bits most.
for {set column 0} {$column < $ring_columns} {incr column} {
    set x [expr {$array_x + $column * $column_step}]
    rect metal3 [expr {$x + $unit_width - [u 0.96]}] $array_y [expr {$x + $unit_width}] $array_top
}
rect metal3 $array_x $array_y $array_right [expr {$array_y + $unit_height}]

# Shield the bit lines from out_int with a metal3 strip under each gap, tied down to the vss rail.
# The strips keep 1.2 um from the bottom plates (capm.2b_a), so they start level with the bottom row of the core.
set shield_bottom [expr {$core_top - ($rows - 1) * $row_step}]
for {set column 0} {$column <= $core_columns} {incr column} {
    set x [expr {$core_x + $column * $column_step}]
    rect metal3 [expr {$x - $gap + 240}] $shield_bottom [expr {$x - 240}] $array_top
    set tie_x [expr {$x - $gap / 2}]
    via2 $tie_x [expr {$shield_bottom + 50}]
    rect metal2 [expr {$tie_x - 40}] [u 0.5] [expr {$tie_x + 40}] [expr {$shield_bottom + 50}]
    via1 $tie_x [u 0.5]
}
puts "int_core: placed the trim array, [llength [dict keys $lines]] metal5 lines"

# Stack the analog tracks above the array
set analog_step [u $analog_pitch]
set logic_step [u $logic_pitch]
set analog_base [expr {$array_top + [u 2.0]}]
set analog_y {}
set track [expr {[llength $analog_order] - 1}]
foreach net $analog_order {
    dict set analog_y $net [expr {$analog_base + $track * $analog_step}]
    incr track -1
}
set row_y [expr {[dict get $analog_y [lindex $analog_order 0]] + [u 1.6]}]

# Place the pedestal plate at the left end of the row
set boxes [mim XCJ $pedestal_um $array_x $row_y]
set pedestal_cap [dict get $boxes mimcap]
set pedestal_plate [dict get $boxes mimcapcontact]
set pedestal_whole [dict get $boxes whole]
set pedestal_x [centre_x $pedestal_cap]
set pedestal_top [lindex $pedestal_whole 3]

# Bring the pedestal plate's bottom plate up to the phase channel
rect metal3 [expr {$pedestal_x - 60}] [expr {$pedestal_top - 60}] [expr {$pedestal_x + 60}] [expr {$pedestal_top + [u 0.6]}]
via2 $pedestal_x [expr {$pedestal_top + [u 0.5]}]
rect metal2 [expr {$pedestal_x - 40}] [expr {$pedestal_top + [u 0.5]}] [expr {$pedestal_x + 40}] [expr {$pedestal_top + [u 1.1]}]
via1 $pedestal_x [expr {$pedestal_top + [u 1.1]}]
pin ped_plate $pedestal_x [expr {$pedestal_top + [u 1.1]}] over0

# Bring the top plate down to sum
set sum_y [dict get $analog_y sum]
set sum_x [expr {$pedestal_x - [u 2.0]}]
via2 $sum_x $sum_y
via3 $sum_x $sum_y
rect metal4 [expr {$sum_x - 60}] $sum_y [expr {$sum_x + 60}] [centre_y $pedestal_plate]
rect metal4 [expr {$sum_x - 60}] [expr {[centre_y $pedestal_plate] - 60}] [lindex $pedestal_plate 0] [expr {[centre_y $pedestal_plate] + 60}]
set analog_extra [list sum $sum_x]

# Spread the switches over the array's width
set switch_start [expr {[lindex $pedestal_whole 2] + [u 1.5]}]
set switch_cells 0
foreach {name type w l nf drain gate source} [lrange $devices 0 [expr {$switch_count * 8 - 1}]] {
    incr switch_cells $nf
}
set switch_gap [expr {max([u 0.6], ($array_right - $switch_start - $switch_cells * [u 2.2]) / $switch_cells)}]

# Split the devices into the switch row and the driver rows
set row_devices [list [lrange $devices 0 [expr {$switch_count * 8 - 1}]]]
set first [expr {$switch_count * 8}]
foreach last $driver_rows {
    set end [lsearch -exact $devices $last]
    if {$end < $first || $end % 8 != 0} {
        puts "int_core: no driver row can end at $last"
        quit -noprompt
    }
    lappend row_devices [lrange $devices $first [expr {$end + 7}]]
    set first [expr {$end + 8}]
}
if {$first != [llength $devices]} {
    puts "int_core: the devices after [lindex $driver_rows end] have no row"
    quit -noprompt
}
set row_count [llength $row_devices]
set channels {analog over0}
for {set row 1} {$row < $row_count} {incr row} {
    lappend channels under$row over$row
}

# Place the switch row
set switch_top [expr {$pedestal_top + [u 1.4]}]
set x $switch_start
foreach {name type w l nf drain gate source} [lindex $row_devices 0] {
    set whole [mos $name $type $w $l $nf $drain $gate $source $x $row_y top switch analog over0]
    set switch_top [expr {max($switch_top, [lindex $whole 3])}]
    set x [expr {[lindex $whole 2] + $switch_gap}]
}
set right_end $x

# Place the driver rows far above the core, to be lowered once the channels under them are packed.
# Every row has its own channel on each side, because pins reaching up from one row and down from the next
# would meet wherever two of them share an x. Odd rows face their gates up and even rows down.
set columns {}
set driver_boxes {}
set park_y [u 1000]
for {set row 1} {$row < $row_count} {incr row} {
    if {$row % 2} {
        lassign [list top under$row over$row] side sd_channel gate_channel
    } else {
        lassign [list bottom over$row under$row] side sd_channel gate_channel
    }
    set y [expr {$park_y + $row * [u 100]}]
    set top $y
    set x 0
    set names {}
    set first_pin [llength $pins]
    set first_column [llength $columns]
    foreach {name type w l nf drain gate source} [lindex $row_devices $row] {
        set whole [mos $name $type $w $l $nf $drain $gate $source $x $y $side logic $sd_channel $gate_channel]
        set top [expr {max($top, [lindex $whole 3])}]
        set x [expr {[lindex $whole 2] + [u 0.6]}]
        if {[dict exists $crossings $name]} {
            lappend columns [list [dict get $crossings $name] [expr {[lindex $whole 2] + [u 0.7]}] [list $sd_channel $gate_channel]]
            set x [expr {[lindex $whole 2] + [u 1.4]}]
        }
        lappend names $name
    }
    dict set driver_boxes $row [list $y $top $x $names $first_pin [llength $pins] $first_column [llength $columns]]
}
puts "int_core: placed [expr {[llength $devices] / 8}] devices in [expr {$row_count - 1}] driver rows, [llength $pins] pins"

# Move a driver row with its pins and crossings
proc lift {row dx dy} {
    global driver_boxes pins columns
    lassign [dict get $driver_boxes $row] y top right names first_pin last_pin first_column last_column
    box values [u -10] [expr {$y - [u 5]}] [u 2000] [expr {$top + [u 5]}]
    select area
    foreach name $names {
        select more cell $name
    }
    if {$dx > 0} { move e $dx } elseif {$dx < 0} { move w [expr {-$dx}] }
    if {$dy > 0} { move n $dy } elseif {$dy < 0} { move s [expr {-$dy}] }
    select clear
    for {set index $first_pin} {$index < $last_pin} {incr index} {
        lassign [lindex $pins $index] net pin_x pin_y channel
        lset pins $index [list $net [expr {$pin_x + $dx}] [expr {$pin_y + $dy}] $channel]
    }
    for {set index $first_column} {$index < $last_column} {incr index} {
        lset columns $index 1 [expr {[lindex $columns $index 1] + $dx}]
    }
    dict set driver_boxes $row [list [expr {$y + $dy}] [expr {$top + $dy}] [expr {$right + $dx}] $names \
        $first_pin $last_pin $first_column $last_column]
}

# Check whether the crossings join every channel a net has pins in
proc joined {used links} {
    set reached [lrange $used 0 0]
    set grown 1
    while {$grown} {
        set grown 0
        foreach link $links {
            lassign $link a b
            if {($a in $reached) != ($b in $reached)} {
                lappend reached [expr {$a in $reached ? $b : $a}]
                set grown 1
            }
        }
    }
    foreach channel $used {
        if {$channel ni $reached} { return 0 }
    }
    return 1
}

# Find the nets whose channels no crossing joins, such as a driver output and the switch gate it feeds
set net_channels {}
foreach item $pins {
    lassign $item net x y channel
    if {$net in {vss vdd}} continue
    if {![dict exists $net_channels $net] || $channel ni [dict get $net_channels $net]} {
        dict lappend net_channels $net $channel
    }
}
set links {}
foreach column $columns {
    lassign $column net x pair
    dict lappend links $net $pair
}
set risers {}
dict for {net used} $net_channels {
    set net_links [expr {[dict exists $links $net] ? [dict get $links $net] : {}}]
    if {[joined $used $net_links]} continue
    if {"analog" in $used} {
        puts "int_core: $net would have to rise through the switch row"
        quit -noprompt
    }
    set order [lsort -integer [lmap channel $used {lsearch $channels $channel}]]
    lappend risers $net [lmap index $order {lindex $channels $index}]
}

# Run the risers up the left end over the pedestal plate, clear of every pin rising from the switch row
proc clear {x blocked} {
    foreach other $blocked {
        if {abs($other - $x) < [u 0.6]} { return 0 }
    }
    return 1
}
set blocked {}
foreach item $pins {
    lassign $item net x y channel
    if {$channel eq "over0" && $y < $park_y} { lappend blocked $x }
}
set x $array_x
foreach {net used} $risers {
    while {![clear $x $blocked]} {
        incr x $logic_step
    }
    lappend columns [list $net $x $used]
    incr x $logic_step
}

# Start every driver row right of the risers
set row_left [expr {$x + [u 0.6]}]
set logic_end $row_left
for {set row 1} {$row < $row_count} {incr row} {
    lift $row $row_left 0
    set logic_end [expr {max($logic_end, [lindex [dict get $driver_boxes $row] 2])}]
}
set vss_x [expr {max($right_end, $logic_end, $array_right) + [u 1.0]}]
set vdd_x [expr {$vss_x + [u 1.0]}]
set right_edge [expr {$vdd_x + [u 1.5]}]
puts "int_core: [expr {[llength $risers] / 2}] risers, driver rows from x [format %.2f [expr {$row_left / 200.0}]] to [format %.2f [expr {$logic_end / 200.0}]]"

# Run the metal5 lines from the array up to their analog tracks
set tie_y [expr {$line_bottom + $row_step}]
dict for {line_x line} $lines {
    lassign $line net reach
    set top [dict get $analog_y $net]
    if {$net eq "l"} {
        set bottom $plate_line_bottom
    } elseif {$reach < $rows - 1} {
        set cut [expr {$core_top - ($reach - 1) * $row_step - ($row_step - $unit_height) / 2}]
        rect metal5 [expr {$line_x - 160}] $line_bottom [expr {$line_x + 160}] [expr {$cut - 160}]
        via4 $line_x $tie_y
        via3 $line_x $tie_y
        set bottom [expr {$cut + 160}]
    } elseif {$reach == $rows - 1} {
        puts "int_core: a line cut below row [expr {$rows - 2}] has no room for its tie"
        quit -noprompt
    } else {
        set bottom $line_bottom
    }
    rect metal5 [expr {$line_x - 160}] $bottom [expr {$line_x + 160}] $top
    stack $line_x $top
    lappend analog_extra $net $line_x
}

# Raise the bottom plates to out_int at both ends of the array
set out_y [dict get $analog_y out_int]
foreach riser_x [list [expr {$array_x + $unit_width / 2}] [expr {$array_right - $unit_width / 2}]] {
    rect metal3 [expr {$riser_x - 100}] [expr {$array_top - 100}] [expr {$riser_x + 100}] [expr {$out_y + 50}]
    via2 $riser_x $out_y
    lappend analog_extra out_int $riser_x
}

# Find the span of every net in each channel
proc widen {spans net x} {
    if {[dict exists $spans $net]} {
        lassign [dict get $spans $net] low high
        dict set spans $net [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    } else {
        dict set spans $net [list $x $x]
    }
    return $spans
}
set top_channel [lindex $channels end]
set spans [dict create]
foreach channel $channels {
    dict set spans $channel {}
}
foreach item $pins {
    lassign $item net x y channel
    if {$net eq "vdd" && $channel eq $top_channel} continue
    dict set spans $channel [widen [dict get $spans $channel] $net $x]
}
foreach {net x} $analog_extra {
    dict set spans analog [widen [dict get $spans analog] $net $x]
}
foreach column $columns {
    lassign $column net x used
    foreach channel $used {
        dict set spans $channel [widen [dict get $spans $channel] $net $x]
    }
}
foreach channel $channels {
    foreach {net x} [list vss $vss_x vdd $vdd_x] {
        if {[dict exists $spans $channel $net]} {
            dict set spans $channel [widen [dict get $spans $channel] $net $x]
        }
    }
}
foreach net {vref sum out_int} {
    dict set spans analog [widen [dict get $spans analog] $net 0]
}
set in_x [u 0.5]
dict set spans analog [widen [dict get $spans analog] in $in_x]

# Take every gate that no device drives as a port at the right edge
set driven {}
foreach {name type w l nf drain gate source} $devices {
    lappend driven $drain
}
set ports {}
foreach {name type w l nf drain gate source} $devices {
    if {$gate ni $driven && $gate ni $ports} { lappend ports $gate }
}
set port_channel {}
foreach net $ports {
    foreach channel $channels {
        if {[dict exists $spans $channel $net]} {
            dict set spans $channel [widen [dict get $spans $channel] $net $right_edge]
            dict set port_channel $net $channel
            break
        }
    }
}

# Pack tracks left to right, each net on the first track free at its left end
proc pack {spans} {
    set order [lsort -integer -index 1 [lmap {net span} $spans {list $net [lindex $span 0]}]]
    set ends {}
    set tracks {}
    foreach item $order {
        set net [lindex $item 0]
        lassign [dict get $spans $net] low high
        set chosen -1
        for {set track 0} {$track < [llength $ends]} {incr track} {
            if {[lindex $ends $track] + [u 1.2] < $low} {
                set chosen $track
                break
            }
        }
        if {$chosen < 0} {
            set chosen [llength $ends]
            lappend ends $high
        } else {
            lset ends $chosen $high
        }
        dict set tracks $net $chosen
    }
    return $tracks
}

# Pack each channel from the switch row up, and lower each driver row onto the channel under it
set track_y [dict create analog $analog_y]
set base [expr {$switch_top + [u 1.0]}]
foreach channel [lrange $channels 1 end] {
    if {[string match under* $channel]} {
        set row [string range $channel 5 end]
    } else {
        set row -1
    }
    dict set track_y $channel {}
    set count 0
    dict for {net track} [pack [dict get $spans $channel]] {
        dict set track_y $channel $net [expr {$base + $track * $logic_step}]
        set count [expr {max($count, $track + 1)}]
    }
    set depth [expr {$base + ($count - 1) * $logic_step}]
    puts "int_core: $channel channel, $count tracks"
    if {$row > 0} {
        lift $row 0 [expr {$depth + [u 1.0] - [lindex [dict get $driver_boxes $row] 0]}]
        set base [expr {[lindex [dict get $driver_boxes $row] 1] + [u 1.0]}]
    } else {
        set base [expr {$depth + [u 1.0]}]
    }
}
set vdd_y [expr {$depth + $logic_step + [u 0.6]}]
set top_edge [expr {$vdd_y + [u 1.0]}]
puts "int_core: packed the channels"

# Draw the tracks on metal2
dict for {channel spans_here} $spans {
    dict for {net span} $spans_here {
        lassign $span low high
        set y [dict get $track_y $channel $net]
        set half [expr {$channel eq "analog" ? 32 : 26}]
        rect metal2 [expr {max($low - 32, 0)}] [expr {$y - $half}] [expr {min($high + 32, $right_edge)}] [expr {$y + $half}]
    }
}

# Drop the verticals on metal1, the top channel's supply ones straight into the vdd rail
foreach item $pins {
    lassign $item net x y channel
    if {$net eq "vdd" && $channel eq $top_channel} {
        rect metal1 [expr {$x - 26}] $y [expr {$x + 26}] [expr {$vdd_y + [u 0.2]}]
        continue
    }
    set target [dict get $track_y $channel $net]
    rect metal1 [expr {$x - 26}] $y [expr {$x + 26}] $target
    via1 $x $target
}
foreach column $columns {
    lassign $column net x used
    set heights [lmap channel $used {dict get $track_y $channel $net}]
    rect metal1 [expr {$x - 26}] [tcl::mathfunc::min {*}$heights] [expr {$x + 26}] [tcl::mathfunc::max {*}$heights]
    foreach y $heights {
        via1 $x $y
    }
}

# Draw the rails and join them to every channel's supply tracks at the right end
rect metal1 0 0 $right_edge [u 1.0]
rect metal1 0 $vdd_y $right_edge $top_edge
foreach {net x from to} [list vss $vss_x [u 0.5] {} vdd $vdd_x {} [expr {$vdd_y + [u 0.5]}]] {
    set heights {}
    foreach channel $channels {
        if {[dict exists $track_y $channel $net]} { lappend heights [dict get $track_y $channel $net] }
    }
    if {![llength $heights]} continue
    if {$from eq ""} { set from [tcl::mathfunc::min {*}$heights] }
    if {$to eq ""} { set to [tcl::mathfunc::max {*}$heights] }
    rect metal1 [expr {$x - 60}] $from [expr {$x + 60}] $to
    foreach y $heights {
        via1 $x $y
    }
}

# Take the photodiode pin down the left side to the bottom edge
set in_y [dict get $analog_y in]
rect metal2 [expr {$in_x - 32}] 0 [expr {$in_x + 32}] $in_y

# Label the ports, numbered in the schematic's order
set port_order {in vref out_int sum trim5 trim4 trim3 trim2 trim1 trim0 int_in int_park int_rst int_fb int_gnd int_ped vdd vss}
proc port_label {net layer x0 y0 x1 y1} {
    global port_order
    box values $x0 $y0 $x1 $y1
    label $net c $layer
    port make [expr {[lsearch $port_order $net] + 1}]
}
foreach net {vref sum out_int} {
    set y [dict get $analog_y $net]
    port_label $net metal2 0 [expr {$y - 32}] [u 0.6] [expr {$y + 32}]
}
port_label in metal2 [expr {$in_x - 32}] 0 [expr {$in_x + 32}] [u 0.6]
foreach net $ports {
    set y [dict get $track_y [dict get $port_channel $net] $net]
    port_label $net metal2 [expr {$right_edge - [u 0.6]}] [expr {$y - 32}] $right_edge [expr {$y + 32}]
}
port_label vdd metal1 0 $vdd_y [u 1.0] $top_edge
port_label vss metal1 0 0 [u 1.0] [u 1.0]

# Report the pins
foreach net {vref sum out_int} {
    puts [format "int_core: %-8s metal2 left edge   x 0.00 y %.2f" $net [expr {[dict get $analog_y $net] / 200.0}]]
}
puts [format "int_core: %-8s metal2 bottom edge x %.2f y 0.00" in [expr {$in_x / 200.0}]]
foreach net $ports {
    puts [format "int_core: %-8s metal2 right edge  x %.2f y %.2f" $net [expr {$right_edge / 200.0}] [expr {[dict get $track_y [dict get $port_channel $net] $net] / 200.0}]]
}
puts [format "int_core: vdd rail metal1 y %.2f to %.2f, vss rail metal1 y 0.00 to 1.00, width %.2f" \
    [expr {$vdd_y / 200.0}] [expr {$top_edge / 200.0}] [expr {$right_edge / 200.0}]]

# Flatten into int_core and write it
flatten int_core
load int_core
file mkdir build/layout
cd build/layout
save int_core
gds write int_core
cd ../..
puts "int_core: wrote build/layout/int_core.mag and build/layout/int_core.gds"
quit -noprompt
