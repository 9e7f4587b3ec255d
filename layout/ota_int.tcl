# Integrator amplifier layout

# Device sizes: finger width, length and fingers (resistors: width and length)
# The filter capacitors keep the schematic's total width in 24 um fingers, and
# XC1 is four plates whose total area is that of one 34.6 um plate.
array set size {
    XM1     {20 0.5 20}
    XM2     {20 0.5 20}
    XM3     {20 0.5 8}
    XM4     {10 1 6}
    XM5     {10 1 6}
    XM6     {6 0.5 4}
    XM7     {6 0.5 4}
    XM8     {12 0.5 4}
    XM9     {12 0.5 4}
    XM10    {14 1.5 9}
    XM11    {14 1.5 9}
    XM12    {10 0.5 8}
    XM13    {20 0.5 16}
    XM14    {24 0.5 2}
    XM15    {6 1 2}
    XM16    {8 0.5 1}
    XCVBP   {24 10 16}
    XCNSINK {24 10 4}
    XCNCASC {24 10 2}
    XR1A    {0.69 4.2}
    XR1B    {0.69 4.2}
    XR2     {0.69 8}
    XR3     {0.69 44}
    XR4     {0.69 21}
    XC1     {17.3 17.3 4}
}

# Tracks and columns
set busPitch 0.8
set levelPitch 0.75
set spinePitch 1.0
set columnTop 200.0
set columnWidth 40.0

# Each column has its own spines, so that wires from the two sides never
# share a track. Nets that both columns use are joined on metal4.
set spineNets(A) {out first vbp vdd vss ncasc nsink dref deg1 deg2}
set spineNets(B) {out first vbp vbpc vdd vss ncasc nsink tail top1 top2 mirror fold1 fold2 deg1 deg2 dref}
set spineLeft(A) 90.0
set spineLeft(B) [expr {$spineLeft(A) + [llength $spineNets(A)] * $spinePitch + 1.0}]

set pfet sky130_fd_pr__pfet_01v8
set nfet sky130_fd_pr__nfet_01v8
set root [pwd]
set shapes {}
set labels {}
set spineHits [dict create]
set column B

# Stop the batch run with a non-zero status, which an error alone does not give
proc fail {message} {
    puts stderr "ota_int: $message"
    exit 1
}

# Check that matched devices were resized together
foreach {one other} {XM1 XM2 XM4 XM5 XM6 XM7 XM8 XM9 XM10 XM11 XR1A XR1B} {
    if {$size($one) ne $size($other)} { fail "$one and $other must be the same size" }
}

snap internal
load ota_int_work -silent

proc u {x} { return [expr {round($x * 200.0)}] }

proc rect {layer x0 y0 x1 y1 {net -}} {
    set box [list [expr {min($x0, $x1)}] [expr {min($y0, $y1)}] [expr {max($x0, $x1)}] [expr {max($y0, $y1)}]]
    box {*}[lmap value $box {u $value}]
    paint $layer
    lappend ::shapes [list $layer {*}$box $net]
}

proc square {layer x y half {net -}} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}] $net
}

proc via1 {x y net} {
    square metal1 $x $y 0.16 $net
    square metal2 $x $y 0.16 $net
    square via1 $x $y 0.13
}

proc via2 {x y net} {
    square metal2 $x $y 0.19 $net
    square metal3 $x $y 0.2 $net
    square via2 $x $y 0.14
}

proc via3 {x y net} {
    square metal3 $x $y 0.22 $net
    square metal4 $x $y 0.22 $net
    square via3 $x $y 0.16
}

proc spineX {net {column ""}} {
    if {$column eq ""} { set column $::column }
    set index [lsearch -exact $::spineNets($column) $net]
    if {$index < 0} { return "" }
    return [expr {$::spineLeft($column) + $index * $::spinePitch}]
}

# Draw a horizontal wire and carry it on to the net's spine
proc line {net y lo hi {layer metal2}} {
    set spine [spineX $net]
    if {$spine ne ""} {
        set lo [expr {min($lo, $spine - 0.25)}]
        set hi [expr {max($hi, $spine + 0.25)}]
    }
    set half [dict get {metal1 0.2 metal2 0.18 metal3 0.25} $layer]
    rect $layer $lo [expr {$y - $half}] $hi [expr {$y + $half}] $net
    if {$spine eq ""} return
    if {$layer eq "metal1"} { via1 $spine $y $net }
    if {$layer ne "metal3"} { via2 $spine $y $net }
    dict lappend ::spineHits "$net $::column" $y
}

# Place a kit device with its left edge at x and its middle at height y
proc device {kind name x y params {turn 0}} {
    set p [sky130::${kind}_defaults]
    dict for {key value} $params { dict set p $key $value }
    box 0 0 0 0
    magic::gencell sky130::$kind $name {*}$p
    select cell $name
    if {$turn} { rotate 90 }
    lassign [box values] x0 y0 x1 y1
    move to [u $x] [expr {[u $y] - ($y1 - $y0) / 2}]
    select clear
    set width [expr {($x1 - $x0) / 200.0}]
    return [list [expr {$x + $width / 2.0}] $width [expr {($y1 - $y0) / 200.0}]]
}

# Draw a tap strip and tie it to its spine
proc tap {kind x0 x1 y net} {
    if {$kind eq "p"} { set diff psubdiff; set contact psubdiffcont } else { set diff nsubdiff; set contact nsubdiffcont }
    rect $diff $x0 [expr {$y - 0.3}] $x1 [expr {$y + 0.3}]
    rect locali [expr {$x0 + 0.1}] [expr {$y - 0.17}] [expr {$x1 - 0.1}] [expr {$y + 0.17}]
    rect $contact [expr {$x0 + 0.2}] [expr {$y - 0.085}] [expr {$x1 - 0.2}] [expr {$y + 0.085}]
    rect mcon [expr {$x0 + 0.3}] [expr {$y - 0.085}] [expr {$x1 - 0.3}] [expr {$y + 0.085}]
    line $net $y [expr {$x0 + 0.2}] [expr {$x1 - 0.2}] metal1
}

# Place a row of transistor units and wire it
#   units: {name kind w l nf strips gates} each, left to right
#   strips: the net of every diffusion strip, or - for a strip left alone
#   gates: one net for all fingers, or a net for each finger, where =L and =R
#   tie a dummy finger to its outer strip and =T ties a dummy unit to the tap {y net} below
#   levels: gate net -> {top|bottom index} of its bar above or below the row
proc row {x cy gap units levels tap buses {extend {}}} {
    set halfMax 0
    set minW 1e9
    foreach unit $units {
        set halfMax [expr {max($halfMax, [lindex $unit 2] / 2.0)}]
        set minW [expr {min($minW, [lindex $unit 2])}]
    }
    # Gate contacts sit further from a pfet's diffusion than from an nfet's.
    set padFar [expr {[lindex $units 0 1] eq $::pfet ? 0.435 : 0.39}]
    set padNear [expr {$padFar - 0.23}]

    # Place the units
    set placed {}
    foreach unit $units {
        lassign $unit name kind w l nf
        lassign [device $kind $name $x $cy [list w $w l $l nf $nf guard 0]] cx width
        lappend placed [list $cx {*}$unit]
        set x [expr {$x + $width + $gap}]
    }
    if {$::column eq "B" && $x - $gap > $::columnB + $::columnWidth} {
        fail "the row at $cy is wider than the column"
    }

    # Spread the buses over the narrowest diffusion
    set count [llength $buses]
    set pitch [expr {min($::busPitch, ($minW - 0.8) / max(1, $count - 1))}]
    if {$pitch < 0.55} { fail "the row at $cy has no room for $count buses" }
    set busY [dict create]
    for {set k 0} {$k < $count} {incr k} {
        dict set busY [lindex $buses $k] [expr {$cy + ($k - ($count - 1) / 2.0) * $pitch}]
    }

    # Drop the strips onto their buses
    set ends [dict create]
    foreach unit $placed {
        lassign $unit cx name kind w l nf strips
        for {set j 0} {$j <= $nf} {incr j} {
            set net [lindex $strips $j]
            if {$net eq "-"} continue
            set sx [expr {$cx + ($j - $nf / 2.0) * ($l + 0.29)}]
            via1 $sx [dict get $busY $net] $net
            dict lappend ends $net $sx
        }
    }
    dict for {net xs} $ends {
        line $net [dict get $busY $net] [expr {[tcl::mathfunc::min {*}$xs] - 0.16}] [expr {[tcl::mathfunc::max {*}$xs] + 0.16}]
    }

    # Raise the gates onto their bars
    set top [expr {$cy + $halfMax + $padFar}]
    set bottom [expr {$cy - $halfMax - $padFar}]
    set bars [dict create]
    foreach unit $placed {
        lassign $unit cx name kind w l nf strips gates
        set p [expr {$l + 0.29}]
        set half [expr {$l / 2.0 - 0.02}]
        set stub [expr {min($half, 0.23)}]
        set first [expr {$cx + (0.5 - $nf / 2.0) * $p}]
        set last [expr {$cx + ($nf - 0.5 - $nf / 2.0) * $p}]
        if {$gates eq "=T"} {
            lassign $tap tapY tapNet
            rect metal1 [expr {$first - $p / 2.0 - 0.115}] [expr {$tapY - 0.2}] [expr {$last + $p / 2.0 + 0.115}] [expr {$cy - $w / 2.0 + 0.3}] $tapNet
            continue
        }
        if {[llength $gates] == 1} {
            set fingers [list [list $first $gates]]
        } else {
            set fingers {}
            for {set i 0} {$i < $nf} {incr i} { lappend fingers [list [expr {$first + $i * $p}] [lindex $gates $i]] }
        }
        foreach finger $fingers {
            lassign $finger gx net
            if {$net in {=L =R}} {
                # Tie a dummy's gate contact to its outer strip, clear of the inner one.
                set outer [expr {$net eq "=L" ? $gx - $p / 2.0 : $gx + $p / 2.0}]
                set tie [lindex $strips [expr {$net eq "=L" ? 0 : $nf}]]
                rect metal1 [expr {min($outer - 0.115, $gx)}] [expr {$cy + $w / 2.0 - 0.3}] [expr {max($outer + 0.115, $gx)}] [expr {$cy + $w / 2.0 + $padFar}] $tie
                continue
            }
            lassign [dict get $levels $net] side level
            set sign [expr {$side eq "top" ? 1 : -1}]
            set padY0 [expr {$cy + $sign * ($w / 2.0 + $padNear)}]
            set padY1 [expr {$cy + $sign * ($w / 2.0 + $padFar)}]
            set ly [expr {$cy + $sign * ($halfMax + $padFar + 0.25 + $level * $::levelPitch)}]
            if {[llength $gates] == 1} {
                rect metal1 [expr {$first - $half}] $padY0 [expr {$last + $half}] $padY1 $net
            }
            rect metal1 [expr {$gx - $stub}] $padY0 [expr {$gx + $stub}] [expr {$ly + $sign * 0.16}] $net
            via1 $gx $ly $net
            dict lappend bars "$net $ly" $gx
            set top [expr {max($top, $ly + 0.2)}]
            set bottom [expr {min($bottom, $ly - 0.2)}]
        }
    }
    dict for {key xs} $bars {
        lassign $key net y
        set hi [expr {[tcl::mathfunc::max {*}$xs] + 0.16}]
        if {[dict exists $extend $net]} { set hi [dict get $extend $net] }
        line $net $y [expr {[tcl::mathfunc::min {*}$xs] - 0.16}] $hi
        set ::gateBar($net) [list $y $hi]
    }
    return [list $top $bottom $x]
}

# Place a standing poly resistor with its top end at y, and return its pads
proc resistor {name x top w l} {
    set height [expr {$l + 4.16}]
    lassign [device sky130_fd_pr__res_high_po_0p69 $name $x [expr {$top - $height / 2.0}] [list w $w l $l guard 0]] cx width drawn
    if {abs($drawn - $height) > 0.01} { fail "$name is $drawn um tall, not $height" }
    return [list $cx [expr {$top - 0.03}] [expr {$top - $height + 2.135}] [expr {$top - $height + 0.03}]]
}

# Place a poly resistor lying along x with its left end at x
proc flatResistor {name x cy w l} {
    set length [expr {$l + 4.16}]
    lassign [device sky130_fd_pr__res_high_po_0p69 $name $x $cy [list w $w l $l guard 0] 1] cx width
    if {abs($width - $length) > 0.01} { fail "$name is $width um long, not $length" }
    return [list $x [expr {$x + $length}]]
}

# Alternate two nets over the strips of a multi-finger device
proc alternate {fingers even odd} {
    set strips {}
    for {set j 0} {$j <= $fingers} {incr j} { lappend strips [expr {$j % 2 ? $odd : $even}] }
    return $strips
}

# Order units A B B A A B B A ...
proc abba {k} { return [expr {$k % 4 == 0 || $k % 4 == 3 ? "A" : "B"}] }

# Share each drain strip between two fingers of one side of the pair
proc pairPattern {n} {
    set strips {tail tail}
    set gates {=L}
    for {set k 0} {$k < $n} {incr k} {
        if {[abba $k] eq "A"} {
            lappend strips fold1 tail
            lappend gates inn inn
        } else {
            lappend strips fold2 tail
            lappend gates inp inp
        }
    }
    lappend strips tail
    lappend gates =R
    return [list $strips $gates]
}

# Interleave the mirror loads in one diffusion that ends on a drain strip at each side
proc mirrorPattern {n} {
    if {$n % 2 != 1} { fail "the mirror pattern takes an odd finger count" }
    set strips {top1 vdd}
    for {set k 0} {$k < ($n - 1) / 2} {incr k} { lappend strips top2 vdd top1 vdd }
    lappend strips top2
    return $strips
}

# Split a matched pair into two-finger units in ABBA order
proc cascodeUnits {name kind w l n stripsA stripsB gate} {
    set units {}
    for {set k 0} {$k < $n} {incr k} {
        if {[abba $k] eq "A"} { set strips $stripsA } else { set strips $stripsB }
        lappend units [list ${name}_$k $kind $w $l 2 $strips $gate]
    }
    return $units
}

proc widest {extent} { set ::rightEdge [expr {max($::rightEdge, $extent)}] }

# Column B: transistors, from the supply down
set columnB [expr {[spineX [lindex $spineNets(B) end]] + 2.5}]
set tapRight [expr {$columnB + $columnWidth}]
set rightEdge 0
set y [expr {$columnTop - 1.0}]
set wellTop [expr {$y + 0.8}]

# Place the tail, output and sink-reference sources
tap n $columnB $tapRight $y vdd
lassign $size(XM14) w14 l14 n14
lassign $size(XM3) w3 l3 n3
lassign $size(XM13) w13 l13 n13
set cy [expr {$y - 2.05 - max($w14, $w3, $w13) / 2.0 - 0.435}]
lassign [row $columnB $cy 1.0 [list \
    [list xm14 $pfet $w14 $l14 $n14 [alternate $n14 vdd ncasc] vbp] \
    [list xm3 $pfet $w3 $l3 $n3 [alternate $n3 vdd tail] vbp] \
    [list xm13 $pfet $w13 $l13 $n13 [alternate $n13 vdd out] vbp]] \
    {vbp {top 0}} {} {vdd ncasc tail out}] rowTop rowBottom rowRight
widest $rowRight
set vbpPinY [expr {[lindex $gateBar(vbp) 0] + 0.9}]
set y [expr {$rowBottom - 1.2}]

# Place the mirror loads between dummies tied to the tap below
tap n $columnB $tapRight $y vdd
lassign $size(XM10) w10 l10 n10
set cy [expr {$y - 2.085 - $w10 / 2.0}]
set tapY [expr {$cy - $w10 / 2.0 - 1.635}]
lassign [row $columnB $cy 1.0 [list \
    [list xd10l $pfet $w10 $l10 1 {- -} =T] \
    [list xm10 $pfet $w10 $l10 [expr {2 * $n10}] [mirrorPattern $n10] mirror] \
    [list xd10r $pfet $w10 $l10 1 {- -} =T]] \
    {mirror {top 0}} [list $tapY vdd] {vdd top1 top2}] rowTop rowBottom rowRight
widest $rowRight
set y $tapY

# Place the p cascodes
tap n $columnB $tapRight $y vdd
lassign $size(XM8) w8 l8 n8
set cy [expr {$y - 2.085 - $w8 / 2.0}]
lassign [row $columnB $cy 1.0 [cascodeUnits xm8 $pfet $w8 $l8 $n8 {top1 mirror top1} {top2 first top2} vbpc] \
    {vbpc {top 0}} {} {top1 mirror top2 first}] rowTop rowBottom rowRight
widest $rowRight
set vbpcPinY [expr {[lindex $gateBar(vbpc) 0] + 0.9}]
set wellBottom [expr {$rowBottom - 0.6}]
rect nwell [expr {$columnB - 0.8}] $wellBottom [expr {$tapRight + 1.0}] $wellTop

# Place the input pair in its own well, tied to the tail above and below
# The well is kept to the pair's width because its junction loads the tail.
set pairWellTop [expr {$wellBottom - 2.0}]
set tapAbove [expr {$pairWellTop - 0.8}]
lassign $size(XM1) pairW pairL pairN
lassign [pairPattern $pairN] strips gates
set cy [expr {$tapAbove - 2.085 - $pairW / 2.0}]
set pinEdge [expr {$tapRight + 4.0}]
lassign [row $columnB $cy 1.0 [list [list xm1 $pfet $pairW $pairL [expr {2 * $pairN + 2}] $strips $gates]] \
    {inn {top 0} inp {bottom 0}} {} {fold1 tail fold2} [list inn [expr {$pinEdge - 1.2}] inp [expr {$pinEdge - 1.2}]]] \
    rowTop rowBottom rowRight
widest $rowRight
set pairCy $cy
set pairRight [expr {$rowRight - 1.0}]
set y [expr {$rowBottom - 1.0}]
tap n $columnB $pairRight $tapAbove tail
tap n $columnB $pairRight $y tail
rect nwell [expr {$columnB - 0.8}] [expr {$y - 0.8}] [expr {$pairRight + 0.8}] $pairWellTop
set y [expr {$y - 2.3}]

# Place the n cascodes
lassign $size(XM6) w6 l6 n6
set cy [expr {$y - 1.84 - $w6 / 2.0}]
lassign [row $columnB $cy 1.0 [cascodeUnits xm6 $nfet $w6 $l6 $n6 {fold1 mirror fold1} {fold2 first fold2} ncasc] \
    {ncasc {top 0}} {} {fold1 mirror fold2 first}] rowTop rowBottom rowRight
widest $rowRight
set y [expr {$rowBottom - 1.0}]
tap p $columnB $tapRight $y vss

# Place the folding sinks as single fingers between dummies
lassign $size(XM4) w4 l4 n4
set units [list [list xd4l $nfet $w4 $l4 1 {- -} =T]]
for {set k 0} {$k < 2 * $n4} {incr k} {
    if {[abba $k] eq "A"} {
        lappend units [list xm4_$k $nfet $w4 $l4 1 {deg1 fold1} nsink]
    } else {
        lappend units [list xm5_$k $nfet $w4 $l4 1 {fold2 deg2} nsink]
    }
}
lappend units [list xd4r $nfet $w4 $l4 1 {- -} =T]
set cy [expr {$y - 1.84 - $w4 / 2.0}]
set tapY [expr {$cy - $w4 / 2.0 - 1.6}]
lassign [row $columnB $cy 0.6 $units {nsink {top 0}} [list $tapY vss] {deg1 fold1 fold2 deg2}] rowTop rowBottom rowRight
widest $rowRight
set y $tapY
tap p $columnB $tapRight $y vss

# Place the output sink and the sink reference
lassign $size(XM12) w12 l12 n12
lassign $size(XM16) w16 l16 n16
lassign $size(XM15) w15 l15 n15
set cy [expr {$y - 1.0 - max($w12, $w16, $w15) / 2.0 - 0.84 - 2 * $levelPitch}]
lassign [row $columnB $cy 1.0 [list \
    [list xm12 $nfet $w12 $l12 $n12 [alternate $n12 vss out] first] \
    [list xm16 $nfet $w16 $l16 $n16 {nsink nref} ncasc] \
    [list xm15 $nfet $w15 $l15 $n15 [alternate $n15 nref dref] nsink]] \
    {first {top 0} ncasc {top 1} nsink {top 2}} {} {vss out nsink nref dref}] rowTop rowBottom rowRight
widest $rowRight
set outPinY $cy
set y [expr {$rowBottom - 1.0}]
tap p $columnB $tapRight $y vss
set columnBBottom [expr {$y - 0.5}]

# Column A: filter capacitors, resistors and the Miller capacitor
set column A
set y [expr {$columnTop - 1.0}]
tap p 1.0 [expr {$spineLeft(A) - 6.0}] $y vss

# Place the bias filter in two rows, so that no channel is out of reach of a tap
lassign $size(XCVBP) wcv lcv ncv
foreach half {a b} {
    set cy [expr {$y - 1.84 - $wcv / 2.0}]
    lassign [row 1.0 $cy 1.0 [list [list xcvbp_$half $nfet $wcv $lcv [expr {$ncv / 2}] [alternate [expr {$ncv / 2}] vbp vbp] vdd]] \
        {vdd {top 0}} {} {vbp}] rowTop rowBottom rowRight
    set y [expr {$rowBottom - 1.0}]
    tap p 1.0 [expr {$rowRight - 1.0}] $y vss
}

# Place the sink and cascode filters
lassign $size(XCNSINK) wcs lcs ncs
lassign $size(XCNCASC) wcc lcc ncc
set cy [expr {$y - 1.84 - max($wcs, $wcc) / 2.0 - $levelPitch}]
lassign [row 1.0 $cy 1.0 [list \
    [list xcnsink $nfet $wcs $lcs $ncs [alternate $ncs vss vss] nsink] \
    [list xcncasc $nfet $wcc $lcc $ncc [alternate $ncc vss vss] ncasc]] \
    {nsink {top 0} ncasc {top 1}} {} {vss}] rowTop rowBottom rowRight
set y [expr {$rowBottom - 1.0}]
tap p 1.0 [expr {$rowRight - 1.0}] $y vss

# Lay the long resistors flat, with each end on its own track
foreach {name high low} {XR3 ncasc nsink XR4 dref vss} {
    lassign $size($name) w l
    set cy [expr {$y - 1.8}]
    lassign [flatResistor [string tolower $name] 2.0 $cy $w $l] x0 x1
    rect metal1 [expr {$x0 + 0.3}] $cy [expr {$x0 + 0.9}] [expr {$cy + 1.0}] $high
    via1 [expr {$x0 + 0.6}] [expr {$cy + 1.0}] $high
    line $high [expr {$cy + 1.0}] [expr {$x0 + 0.6}] [expr {$x0 + 0.6}]
    via1 [expr {$x1 - 0.6}] $cy $low
    line $low $cy [expr {$x1 - 0.6}] [expr {$x1 - 0.6}]
    set y [expr {$cy - 0.7}]
}

# Stand the degeneration pair between dummies, then the zero resistor
set top [expr {$y - 1.5}]
set x 2.0
set ties {}
set resistorBottom $top
set track 0
foreach {name high low} {dummy vss vss XR1A deg1 vss XR1B deg2 vss dummy vss vss XR2 first zero} {
    lassign $size([expr {$name eq "dummy" ? "XR1A" : $name}]) w l
    lassign [resistor [string tolower $name]_[expr {int($x)}] $x $top $w $l] rx a0 b0 b1
    set resistorBottom [expr {min($resistorBottom, $b1)}]
    if {$high eq "vss"} {
        rect metal1 [expr {$rx - 0.295}] $b0 [expr {$rx + 0.295}] $a0 vss
    } else {
        set trackY [expr {$a0 - 0.3 - $track * 0.6}]
        via1 $rx $trackY $high
        line $high $trackY $rx $rx
        incr track
    }
    if {$low eq "vss"} {
        lappend ties $rx $b0
    } else {
        set zeroX $rx
        set zeroY [expr {$b1 + 0.35}]
        via1 $rx $zeroY zero
        via2 $rx $zeroY zero
        via3 $rx $zeroY zero
        square metal3 $rx $zeroY 0.3 zero
    }
    set x [expr {$x + 2.0}]
}
set y [expr {$resistorBottom - 1.2}]
tap p 1.0 [expr {$x - 1.0}] $y vss
foreach {rx padTop} $ties {
    rect metal1 [expr {$rx - 0.295}] [expr {$y - 0.2}] [expr {$rx + 0.295}] $padTop vss
}

# Place the Miller capacitor as equal plates in a row, bottom plates on out
lassign $size(XC1) mimW mimL mimCount
set mimTop [expr {$y - 3.5}]
set mimHeight [expr {$mimL + 0.4}]
set mimCy [expr {$mimTop - $mimHeight / 2.0}]
set x 1.0
set plates {}
for {set k 0} {$k < $mimCount} {incr k} {
    lassign [device sky130_fd_pr__cap_mim_m3_1 xc1_$k $x $mimCy [list w $mimW l $mimL]] cx width height
    if {abs($height - $mimHeight) > 0.01} { fail "xc1_$k is $height um tall, not $mimHeight" }
    lappend plates $cx
    set x [expr {$x + $width + 1.5}]
}
set mimBottom [expr {$mimTop - $mimHeight}]
rect metal3 1.0 $mimBottom [expr {$x - 1.5}] $mimTop out
line out $mimCy [expr {$x - 1.6}] [expr {$x - 1.6}] metal3

# Join the top plates to the zero resistor above them
set barY [expr {$mimTop + 0.9}]
foreach cx $plates {
    rect metal4 [expr {$cx - 3.0}] [expr {$mimCy + 6.0}] [expr {$cx + 1.0}] [expr {$barY + 0.5}] zero
}
rect metal4 [expr {min([lindex $plates 0] - 3.0, $zeroX - 0.5)}] [expr {$barY - 0.5}] [expr {[lindex $plates end] + 1.0}] [expr {$barY + 0.5}] zero
rect metal4 [expr {$zeroX - 0.5}] [expr {$barY - 0.5}] [expr {$zeroX + 0.5}] [expr {$zeroY + 0.22}] zero
set columnABottom [expr {$mimBottom - 0.5}]

# Draw the supply rails
set pinEdge [expr {max($pinEdge, $rightEdge + 2.0)}]
set railTop [expr {$columnTop + 0.5}]
set railBottom [expr {min($columnABottom, $columnBBottom) - 0.5}]
rect metal2 0 $railTop $pinEdge [expr {$railTop + 2.0}] vdd
rect metal2 0 [expr {$railBottom - 2.0}] $pinEdge $railBottom vss
foreach column {A B} {
    via2 [spineX vdd] [expr {$railTop + 1.0}] vdd
    via2 [spineX vss] [expr {$railBottom - 1.0}] vss
    dict lappend spineHits "vdd $column" [expr {$railTop + 1.0}]
    dict lappend spineHits "vss $column" [expr {$railBottom - 1.0}]
}
set column B
lappend labels vdd metal2 [expr {$pinEdge - 2.0}] $railTop $pinEdge [expr {$railTop + 2.0}]
lappend labels vss metal2 [expr {$pinEdge - 2.0}] [expr {$railBottom - 2.0}] $pinEdge $railBottom

# Bring the inputs side by side at the middle of the pair
foreach {net offset} {inn 0.5 inp -0.5} {
    lassign $gateBar($net) barY barEnd
    set jogX [expr {$barEnd - 0.25}]
    set pinY [expr {$pairCy + $offset}]
    via2 $jogX $barY $net
    rect metal3 [expr {$jogX - 0.25}] [expr {min($barY, $pinY) - 0.25}] [expr {$jogX + 0.25}] [expr {max($barY, $pinY) + 0.25}] $net
    rect metal3 [expr {$jogX - 0.25}] [expr {$pinY - 0.25}] $pinEdge [expr {$pinY + 0.25}] $net
    lappend labels $net metal3 [expr {$pinEdge - 0.5}] [expr {$pinY - 0.25}] $pinEdge [expr {$pinY + 0.25}]
}

# Carry the bias and output pins over column B on metal4
foreach {net pinY} [list vbp $vbpPinY vbpc $vbpcPinY out $outPinY] {
    set spine [spineX $net B]
    via3 $spine $pinY $net
    dict lappend spineHits "$net B" $pinY
    rect metal4 [expr {$spine - 0.25}] [expr {$pinY - 0.25}] [expr {$pinEdge - 0.2}] [expr {$pinY + 0.25}] $net
    via3 [expr {$pinEdge - 0.45}] $pinY $net
    rect metal3 [expr {$pinEdge - 0.8}] [expr {$pinY - 0.25}] $pinEdge [expr {$pinY + 0.25}] $net
    lappend labels $net metal3 [expr {$pinEdge - 0.5}] [expr {$pinY - 0.25}] $pinEdge [expr {$pinY + 0.25}]
}

# Join the two spines of each shared net where both already run
proc freeOnMetal4 {y x0 x1} {
    foreach shape $::shapes {
        lassign $shape layer sx0 sy0 sx1 sy1
        if {$layer eq "metal4" && $sx0 < $x1 + 0.6 && $x0 < $sx1 + 0.6 && $sy0 < $y + 0.6 && $y < $sy1 + 0.6} { return 0 }
    }
    return 1
}

foreach net $spineNets(A) {
    if {$net in {vdd vss}} continue
    set left [spineX $net A]
    set right [spineX $net B]
    set spanA [dict get $spineHits "$net A"]
    set spanB [dict get $spineHits "$net B"]
    set low [expr {max([tcl::mathfunc::min {*}$spanA], [tcl::mathfunc::min {*}$spanB])}]
    set high [expr {min([tcl::mathfunc::max {*}$spanA], [tcl::mathfunc::max {*}$spanB])}]
    if {$low <= $high} {
        set joinY [expr {($low + $high) / 2.0}]
    } elseif {[tcl::mathfunc::max {*}$spanA] < $low} {
        set joinY $high
    } else {
        set joinY $low
    }
    for {set step 0} {![freeOnMetal4 [expr {$joinY + $step}] $left $right]} {incr step} {
        if {[freeOnMetal4 [expr {$joinY - $step - 1}] $left $right]} { set step [expr {-$step - 1}]; break }
    }
    set joinY [expr {$joinY + $step}]
    via3 $left $joinY $net
    via3 $right $joinY $net
    rect metal4 [expr {$left - 0.25}] [expr {$joinY - 0.25}] [expr {$right + 0.25}] [expr {$joinY + 0.25}] $net
    dict lappend spineHits "$net A" $joinY
    dict lappend spineHits "$net B" $joinY
}

# Draw the spines
dict for {key ys} $spineHits {
    lassign $key net column
    set x [spineX $net $column]
    rect metal3 [expr {$x - 0.25}] [expr {[tcl::mathfunc::min {*}$ys] - 0.25}] [expr {$x + 0.25}] [expr {[tcl::mathfunc::max {*}$ys] + 0.25}] $net
}

# Check the drawn wires for shorts and spacing between nets
set conflicts 0
dict for {layer gap} {metal1 0.14 metal2 0.14 metal3 0.3 metal4 0.3} {
    set list {}
    foreach shape $shapes {
        if {[lindex $shape 0] eq $layer && [lindex $shape 5] ne "-"} { lappend list [lrange $shape 1 5] }
    }
    set list [lsort -real -index 0 $list]
    set count [llength $list]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $list $i] ax0 ay0 ax1 ay1 anet
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $list $j] bx0 by0 bx1 by1 bnet
            if {$bx0 >= $ax1 + $gap} break
            if {$anet ne $bnet && $by0 < $ay1 + $gap && $ay0 < $by1 + $gap} {
                puts "$layer: $anet at ($ax0 $ay0 $ax1 $ay1) meets $bnet at ($bx0 $by0 $bx1 $by1)"
                incr conflicts
            }
        }
    }
}
puts "wire conflicts: $conflicts"
if {$conflicts} { fail "the wiring has $conflicts conflicts, so nothing was written" }

# Flatten and move the lower-left corner to the origin
select top cell
flatten ota_int
load ota_int
select top cell
lassign [box values] cellX0 cellY0
select area
move to 0 0
select clear
set shiftX [expr {$cellX0 / 200.0}]
set shiftY [expr {$cellY0 / 200.0}]

# Label the ports
set order {inp inn out vbp vbpc vdd vss}
puts "pins:"
foreach {net layer x0 y0 x1 y1} $labels {
    lassign [lmap value [list [expr {$x0 - $shiftX}] [expr {$y0 - $shiftY}] [expr {$x1 - $shiftX}] [expr {$y1 - $shiftY}]] {
        expr {round($value * 1000) / 1000.0}
    }] x0 y0 x1 y1
    box [u $x0] [u $y0] [u $x1] [u $y1]
    label $net c $layer
    port make [expr {[lsearch -exact $order $net] + 1}]
    puts [format "  %-5s %-6s x %.3f..%.3f  y %.3f..%.3f" $net $layer $x0 $x1 $y0 $y1]
}
select top cell
lassign [box values] cellX0 cellY0 cellX1 cellY1
puts [format "cell %.3f x %.3f um" [expr {($cellX1 - $cellX0) / 200.0}] [expr {($cellY1 - $cellY0) / 200.0}]]

# Write the cell
file mkdir $root/build/layout
cd $root/build/layout
save ota_int
gds write ota_int.gds
cd $root
puts "wrote build/layout/ota_int.mag and build/layout/ota_int.gds"
quit -noprompt
