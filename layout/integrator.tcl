# Integrator layout

# Gap and wire columns between the amplifier and the core, in um from the amplifier's right edge
set gap 12.0
set supplyColumn {0.5 2.5}
set sumaEnd 5.0
set sumStart 6.0
set vrefColumn 7.5
set outColumn 9.5
set wire 0.5
set track 0.32

set root [pwd]
set ports {in vref out_int sum suma trim5 trim4 trim3 trim2 trim1 trim0 int_in int_park int_rst int_fb
    int_gnd int_ped vbp vbpc vdd vss}

proc fail {message} {
    puts stderr "integrator: $message"
    exit 1
}

proc u {um} { return [expr {round($um * 200.0)}] }

proc rect {layer x0 y0 x1 y1} {
    box [u [expr {min($x0, $x1)}]] [u [expr {min($y0, $y1)}]] [u [expr {max($x0, $x1)}]] [u [expr {max($y0, $y1)}]]
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc via1 {x y} {
    square metal1 $x $y 0.16
    square metal2 $x $y 0.16
    square via1 $x $y 0.13
}

proc via2 {x y} {
    square metal2 $x $y 0.19
    square metal3 $x $y 0.2
    square via2 $x $y 0.14
}

proc via3 {x y} {
    square metal3 $x $y 0.22
    square metal4 $x $y 0.22
    square via3 $x $y 0.16
}

# Step from metal4 to metal2, with a metal3 landing large enough for its minimum area
proc stack {x y} {
    via3 $x $y
    via2 $x $y
    square metal3 $x $y 0.26
}

# Read a cell's labelled pins, in um, from its .mag file
proc pins {cell} {
    set path build/layout/$cell.mag
    if {![file exists $path]} { fail "no $path; run its script first" }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set result {}
    foreach line [split $text "\n"] {
        if {![regexp {^[rf]label } $line]} { continue }
        set fields [regexp -all -inline {\S+} $line]
        set at 2
        if {[lindex $fields 2] eq "s"} { set at 3 }
        lassign [lrange $fields $at [expr {$at + 3}]] x0 y0 x1 y1
        dict set result [lindex $fields end] [list [lindex $fields 1] [expr {$x0 / 200.0}] [expr {$y0 / 200.0}] \
            [expr {$x1 / 200.0}] [expr {$y1 / 200.0}]]
    }
    return $result
}

proc centre {pin} {
    lassign $pin layer x0 y0 x1 y1
    return [expr {($y0 + $y1) / 2.0}]
}

proc size {cell} {
    load $cell
    select top cell
    lassign [box values] x0 y0 x1 y1
    return [list [expr {$x0 / 200.0}] [expr {$y0 / 200.0}] [expr {$x1 / 200.0}] [expr {$y1 / 200.0}]]
}

snap internal
drc off
addpath $root/build/layout

set amp [pins ota_int]
set core [pins int_core]
foreach name {inp inn out vbp vbpc vdd vss} {
    if {![dict exists $amp $name]} { fail "ota_int has no pin $name" }
}
foreach name {vref sum out_int in vdd vss} {
    if {![dict exists $core $name]} { fail "int_core has no pin $name" }
}
lassign [size ota_int] ampX0 ampY0 ampX1 ampY1
lassign [size int_core] coreX0 coreY0 coreX1 coreY1
if {$ampX0 != 0 || $ampY0 != 0 || $coreX0 != 0 || $coreY0 != 0} { fail "both cells must start at the origin" }

# Place the core so that its sum pin lines up with the amplifier's inverting input
set edge $ampX1
set coreX [expr {$edge + $gap}]
set coreY [expr {round(([centre [dict get $amp inn]] - [centre [dict get $core sum]]) * 200.0) / 200.0}]

# Start from an empty cell, because load would read an earlier integrator.mag
file delete -force build/layout/integrator.mag
load integrator -silent
box 0 0 0 0
getcell ota_int
box [u $coreX] [u $coreY] [u $coreX] [u $coreY]
getcell int_core

# Core pins in the top cell's coordinates
proc corePin {name} {
    global core coreX coreY
    lassign [dict get $core $name] layer x0 y0 x1 y1
    return [list $layer [expr {$x0 + $coreX}] [expr {$y0 + $coreY}] [expr {$x1 + $coreX}] [expr {$y1 + $coreY}]]
}

set yInn [centre [dict get $amp inn]]
set yInp [centre [dict get $amp inp]]
set yOut [centre [dict get $amp out]]
set ySum [centre [corePin sum]]
set yVref [centre [corePin vref]]
set yOutInt [centre [corePin out_int]]
set half [expr {$wire / 2}]
set halfTrack [expr {$track / 2}]

# Inverting input, ending at the suma pin beside the core's sum
rect metal3 [expr {$edge - 0.5}] [expr {$yInn - $half}] [expr {$edge + $sumaEnd}] [expr {$yInn + $half}]
rect metal2 [expr {$edge + $sumStart}] [expr {$ySum - $halfTrack}] [expr {$coreX + 0.1}] [expr {$ySum + $halfTrack}]

# Rise from an amplifier pin at height yFrom to a core pin at height yTo: metal3 out to the column,
# metal4 along it, and metal2 on to the core
proc riser {column yFrom yTo} {
    global edge half halfTrack coreX
    set x [expr {$edge + $column}]
    rect metal3 [expr {$edge - 0.5}] [expr {$yFrom - $half}] [expr {$x + 0.22}] [expr {$yFrom + $half}]
    via3 $x $yFrom
    rect metal4 [expr {$x - $half}] $yFrom [expr {$x + $half}] $yTo
    stack $x $yTo
    rect metal2 $x [expr {$yTo - $halfTrack}] [expr {$coreX + 0.1}] [expr {$yTo + $halfTrack}]
}

# Non-inverting input to VREF, rising over the sum strap on metal4
riser $vrefColumn $yInp $yVref

# Output to OUT_INT on metal4, clear of the input wires
riser $outColumn $yOut $yOutInt

# Supplies: each amplifier rail steps down the gap to the core's rail, which is extended into the gap
lassign $supplyColumn c0 c1
foreach net {vdd vss} {
    lassign [dict get $amp $net] layer ax0 ay0 ax1 ay1
    lassign [corePin $net] coreLayer cx0 cy0 cx1 cy1
    if {$layer ne "metal2" || $coreLayer ne "metal1"} { fail "$net rails are on $layer and $coreLayer" }
    rect metal2 [expr {$edge - 0.5}] $ay0 [expr {$edge + $c1}] $ay1
    set low [expr {min($ay0, $cy0)}]
    set high [expr {max($ay1, $cy1)}]
    rect metal2 [expr {$edge + $c0}] $low [expr {$edge + $c1}] $high
    rect metal2 [expr {$edge + $c0}] $cy0 [expr {$coreX - 1.5}] $cy1
    rect metal1 [expr {$coreX - 2.5}] $cy0 [expr {$coreX + 0.1}] $cy1
    set middle [expr {($cy0 + $cy1) / 2.0}]
    foreach offset {-1.0 -2.0} {
        via1 [expr {$coreX + $offset}] $middle
    }
}

# Label the ports, numbered in the schematic's order
proc portLabel {net layer x0 y0 x1 y1} {
    global ports
    box [u $x0] [u $y0] [u $x1] [u $y1]
    label $net c $layer
    port make [expr {[lsearch -exact $ports $net] + 1}]
}
portLabel suma metal3 [expr {$edge + $sumaEnd - 0.5}] [expr {$yInn - $half}] [expr {$edge + $sumaEnd}] [expr {$yInn + $half}]
portLabel sum metal2 [expr {$edge + $sumStart}] [expr {$ySum - $halfTrack}] [expr {$edge + $sumStart + 0.5}] [expr {$ySum + $halfTrack}]
foreach net {vbp vbpc} {
    portLabel $net {*}[dict get $amp $net]
}
foreach net $ports {
    if {$net in {sum suma vbp vbpc}} { continue }
    portLabel $net {*}[corePin $net]
}

# Report the placement
puts [format "integrator: core at x %.2f y %.2f, cell %.2f x %.2f um" $coreX $coreY \
    [expr {$coreX + $coreX1}] [expr {max($ampY1, $coreY + $coreY1)}]]

# Write the cell with its two children
cd $root/build/layout
save integrator
gds write integrator.gds
cd $root
puts "integrator: wrote build/layout/integrator.mag and build/layout/integrator.gds"
quit -noprompt
