# OTA core layout

# Device sizes: type, finger width (um), length (um), fingers of each device,
# in the order of netlist/ota_core.spice. A line draws both sides of the
# devices named after it, and every place below is worked out from this table.
set size(tail)     {pmos 10.685 0.5  20} ;# XTAIL
set size(pair)     {pmos 11.68  0.2  8}  ;# XPAIRP XPAIRN
set size(sink)     {nmos 11.34  1.0  5}  ;# XSINKP XSINKN
set size(sinkcm)   {nmos 11.34  1.0  5}  ;# XSINKCP XSINKCN
set size(ncas)     {nmos 8.76   0.2  8}  ;# XNCASP XNCASN
set size(pcas)     {pmos 10.685 0.2  16} ;# XPCASP XPCASN
set size(load)     {pmos 10.665 0.5  14} ;# XLOADP XLOADN
set size(bntail)   {pmos 6.12   0.5  2}  ;# XBNTAILP XBNTAILN
set size(bnpair)   {pmos 4.9    0.2  2}  ;# XBNPAIRIP XBNPAIRRP and side N
set size(bnsink)   {nmos 3.485  1.0  2}  ;# XBNSINKIP XBNSINKRP and side N
set size(bncas)    {nmos 5.56   0.3  1}  ;# XBNCASIP XBNCASRP and side N
set size(bnmirror) {pmos 3.9    0.3  1}  ;# XBNMIRRP XBNMIROP and side N
set size(bptail)   {nmos 4.68   1.0  2}  ;# XBPTAILP XBPTAILN
set size(bppair)   {nmos 5.56   0.3  2}  ;# XBPPAIRIP XBPPAIRRP and side N
set size(bpsource) {pmos 8.395  0.5  2}  ;# XBPSRCIP XBPSRCRP and side N
set size(bpcas)    {pmos 2.78   0.3  2}  ;# XBPCASIP XBPCASRP and side N
set size(bpmirror) {nmos 0.96   0.5  1}  ;# XBPMIRRP XBPMIROP and side N
set size(strap)    {rsil 1.0    0.5  1}  ;# XSTRAPNP XSTRAPNN XSTRAPPP XSTRAPPN XSTRAPCM
set size(capout)   {cmim 26.2   26.2 1}  ;# XCOP XCON
set size(capunit)  {cmim 4.08   4.08 1}  ;# XCSP1 to XCSN4, XCRP1 to XCRN4
set size(switchn)  {nmos 0.5    0.13 1}  ;# XSOPN XSONN XSCP XSCN XTOPN XTONN XTCP XTCN
set size(switchp)  {pmos 1.0    0.13 1}  ;# XSOPP XSONP XTOPP XTONP

set root [file normalize [file join [file dirname [info script]] ..]]
file mkdir [file join $root build layout_work] [file join $root build gds]
cd [file join $root build layout_work]
drc off

# Drawing on the 5 nm grid
proc snap5 {v} {expr {round($v * 200.0) / 200.0}}
proc um {v} {return "[snap5 $v]um"}
proc setbox {x0 y0 x1 y1} {
    box values [um [expr {min($x0, $x1)}]] [um [expr {min($y0, $y1)}]] \
        [um [expr {max($x0, $x1)}]] [um [expr {max($y0, $y1)}]]
}
proc fill {layer x0 y0 x1 y1} {setbox $x0 $y0 $x1 $y1; paint $layer}

# Shapes of the cell being drawn, {layer net x0 y0 x1 y1}, for clash checks and vias
set space {m1 0.18 m2 0.21 m3 0.21 m4 0.21 m5 0.24}
proc land {layer net x0 y0 x1 y1} {
    lappend ::shapes [list $layer $net [expr {min($x0, $x1)}] [expr {min($y0, $y1)}] \
        [expr {max($x0, $x1)}] [expr {max($y0, $y1)}]]
}
proc rect {layer net x0 y0 x1 y1} {
    lassign [list [expr {min($x0, $x1)}] [expr {min($y0, $y1)}] \
        [expr {max($x0, $x1)}] [expr {max($y0, $y1)}]] x0 y0 x1 y1
    foreach shape $::shapes {
        lassign $shape layer2 net2 a0 b0 a1 b1
        if {$layer2 ne $layer || $net2 eq $net} continue
        set gap [expr {hypot(max($a0 - $x1, $x0 - $a1, 0), max($b0 - $y1, $y0 - $b1, 0))}]
        if {$gap < [dict get $::space $layer]} {
            puts "CLASH $::cell $layer $net ($x0 $y0 $x1 $y1) with $net2 ($a0 $b0 $a1 $b1)"
            incr ::clashes
        }
    }
    fill $layer $x0 $y0 $x1 $y1
    land $layer $net $x0 $y0 $x1 $y1
    lappend ::drawn [list $layer $net $x0 $y0 $x1 $y1]
}
proc track {net y x0 x1 {width 0.3}} {rect m3 $net $x0 [expr {$y - $width / 2}] $x1 [expr {$y + $width / 2}]}
proc trunk {net x y0 y1 {width 0.4}} {rect m4 $net [expr {$x - $width / 2}] $y0 [expr {$x + $width / 2}] $y1}

# Start a cell; finish it with its vias
proc begin {name} {
    set ::cell $name
    set ::shapes {}
    set ::drawn {}
    cellname create $name
    load $name
}
proc spots {lo hi} {
    set length [expr {$hi - $lo}]
    if {$length < 1.2} {return [list [expr {($lo + $hi) / 2}]]}
    set count [expr {int(($length - 0.4) / 0.8) + 1}]
    set first [expr {($lo + $hi) / 2 - ($count - 1) * 0.4}]
    set result {}
    for {set i 0} {$i < $count} {incr i} {lappend result [expr {$first + $i * 0.8}]}
    return $result
}
proc vias {} {
    set cuts {}
    foreach {lower upper cut} {m1 m2 via1 m2 m3 via2 m3 m4 via3 m4 m5 via4} {
        set above [lsearch -all -inline -index 0 $::shapes $upper]
        foreach a [lsearch -all -inline -index 0 $::shapes $lower] {
            lassign $a - net ax0 ay0 ax1 ay1
            foreach b [lsearch -all -inline -index 1 $above $net] {
                lassign $b - - bx0 by0 bx1 by1
                set x0 [expr {max($ax0, $bx0)}]; set x1 [expr {min($ax1, $bx1)}]
                set y0 [expr {max($ay0, $by0)}]; set y1 [expr {min($ay1, $by1)}]
                if {$x1 - $x0 < 0.199 || $y1 - $y0 < 0.199} continue
                set xs [spots $x0 $x1]; set ys [spots $y0 $y1]
                set spare [expr {[llength $xs] * [llength $ys] > 1}]
                set room [list [expr {$x0 + 0.105}] [expr {$x1 - 0.105}] [expr {$y0 + 0.105}] [expr {$y1 - 0.105}]]
                foreach x $xs {
                    foreach y $ys {lappend cuts [list $spare $cut [snap5 $x] [snap5 $y] $room]}
                }
            }
        }
    }
    # A cut that overlaps one of a neighbouring layer off centre leaves Magic
    # no room for contacts: it moves within its overlap, or a spare one goes.
    set kept {}
    foreach entry [lsort -integer -index 0 $cuts] {
        lassign $entry spare cut x y room
        lassign $room xlo xhi ylo yhi
        set placed 0
        foreach step {0 0.05 -0.05 0.1 -0.1 0.15 -0.15 0.2 -0.2 0.25 -0.25} {
            foreach axis {x y} {
                set cx $x; set cy $y
                if {$axis eq "x"} {set cx [snap5 [expr {$x + $step}]]} else {set cy [snap5 [expr {$y + $step}]]}
                if {$step != 0 && ($cx < $xlo - 0.001 || $cx > $xhi + 0.001 || $cy < $ylo - 0.001 || $cy > $yhi + 0.001)} continue
                set verdict [fits $kept $cut $cx $cy]
                if {$verdict eq "same"} {set placed 1; break}
                if {$verdict eq "free"} {lappend kept [list $cut $cx $cy]; set placed 1; break}
                if {$spare} break
            }
            if {$placed || $spare} break
        }
        if {!$placed && !$spare} {
            puts "VIA CONFLICT $::cell $cut $x $y"
            incr ::clashes
        }
    }
    foreach entry $kept {
        lassign $entry cut x y
        fill $cut [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
    set ::cuts $kept
}
proc fits {kept cut x y} {
    set order {via1 1 via2 2 via3 3 via4 4}
    foreach other $kept {
        lassign $other cut2 x2 y2
        set dx [expr {abs($x - $x2)}]; set dy [expr {abs($y - $y2)}]
        set step [expr {abs([dict get $order $cut] - [dict get $order $cut2])}]
        if {$step == 0 && $dx < 0.001 && $dy < 0.001} {return same}
        if {$step == 0 && $dx < 0.409 && $dy < 0.409} {return clash}
        if {$step == 1 && $dx < 0.2 && $dy < 0.2 && $dx + $dy > 0.001} {return clash}
    }
    return free
}

# Tap strip with its metal stack up to Metal3
proc tap {kind net x0 x1 y} {
    if {$kind eq "p"} {set diff psd; set contact psc} else {set diff nsd; set contact nsc}
    fill $diff $x0 [expr {$y - 0.22}] $x1 [expr {$y + 0.22}]
    fill m1 [expr {$x0 + 0.02}] [expr {$y - 0.15}] [expr {$x1 - 0.02}] [expr {$y + 0.15}]
    fill $contact [expr {$x0 + 0.07}] [expr {$y - 0.15}] [expr {$x1 - 0.07}] [expr {$y + 0.15}]
    land m1 $net [expr {$x0 + 0.02}] [expr {$y - 0.15}] [expr {$x1 - 0.02}] [expr {$y + 0.15}]
    rect m2 $net $x0 [expr {$y - 0.2}] $x1 [expr {$y + 0.2}]
    rect m3 $net $x0 [expr {$y - 0.2}] $x1 [expr {$y + 0.2}]
}

# Widen a tap's Metal3 beyond x0 x1 to take in the places xs
proc reach {net y x0 x1 xs} {
    if {![llength $xs]} return
    set lo [tcl::mathfunc::min {*}$xs]; set hi [tcl::mathfunc::max {*}$xs]
    if {$lo < $x0} {rect m3 $net [expr {$lo - 0.3}] [expr {$y - 0.2}] $x0 [expr {$y + 0.2}]}
    if {$hi > $x1} {rect m3 $net $x1 [expr {$y - 0.2}] [expr {$hi + 0.3}] [expr {$y + 0.2}]}
}

# MOSFET cells: gate contacts pushed out by 0.6 um leave room for Metal2 around them
proc mosfet {key nf {topc 1} {botc 1} {conn 1}} {
    lassign $::size($key) type w l
    set conn [expr {$nf > 1 ? $conn : 0}]
    set params [list w $w l $l nf $nf conn_gates $conn topc $topc botc $botc gate_to_polycont 0.6]
    if {![info exists ::made($params)]} {
        set ::made($params) [magic::gencell_makecell sg13g2::sg13_lv_$type \
            {*}[dict merge [sg13g2::sg13_lv_${type}_defaults] $params]]
        load $::cell
    }
    return $::made($params)
}
proc geometry {key nf} {
    lassign $::size($key) type w l
    set dx [expr {$l + 0.38}]
    set hs [expr {$l < 0.42 && $w >= 0.58 ? $w / 2 - 0.135 : $w / 2 - 0.03}]
    set pad [expr {max(0.2, $l >= 0.42 ? $l - 0.22 : $l - 0.14)}]
    return [dict create w $w l $l dx $dx hs $hs gy [expr {$w / 2 + 0.6}] pad $pad \
        half [expr {$nf * $dx / 2 + 0.15}]]
}
proc place {cell x y {orient 0}} {
    box values [um $x] [um $y] [um $x] [um $y]
    if {$orient eq "0"} {
        getcell $cell child 0 0 parent [um $x] [um $y]
    } else {
        getcell $cell $orient child 0 0 parent [um $x] [um $y]
    }
}

# Place a MOSFET centred at x y with its stripes' nets from left to right
proc mos {key nf x y stripes {topc 1} {botc 1} {conn 1}} {
    # the generator centres the cell, not the channel, when one gate contact is left out
    set shift [expr {(($topc ? 0.75 : 0.18) - ($botc ? 0.75 : 0.18)) / 2}]
    place [mosfet $key $nf $topc $botc $conn] $x [expr {$y + $shift}]
    set g [geometry $key $nf]
    dict with g {}
    for {set k 0} {$k <= $nf} {incr k} {
        set xs [expr {$x + ($k - $nf / 2.0) * $dx}]
        land m2 [lindex $stripes $k] [expr {$xs - 0.1}] [expr {$y - $hs}] [expr {$xs + 0.1}] [expr {$y + $hs}]
    }
    return $g
}

# Metal2 over the gate pads on one side (1 top, -1 bottom), one net or one per finger.
# It is a little larger than the pads, whose place may round by 5 nm.
proc gatefill {key nf x y gates side} {
    set g [geometry $key $nf]
    dict with g {}
    set yg [expr {$y + $side * $gy}]
    if {[llength $gates] == 1} {
        set reach [expr {max($nf * $dx / 2, $pad / 2)}]
        rect m2 $gates [expr {$x - $reach}] [expr {$yg - 0.16}] [expr {$x + $reach}] [expr {$yg + 0.16}]
        return $yg
    }
    for {set j 0} {$j < $nf} {incr j} {
        set xg [expr {$x + ($j + 0.5 - $nf / 2.0) * $dx}]
        rect m2 [lindex $gates $j] [expr {$xg - $pad / 2}] [expr {$yg - 0.16}] [expr {$xg + $pad / 2}] [expr {$yg + 0.16}]
    }
    return $yg
}

# Stripe nets of interleaved fingers: the outer net a at every fourth stripe,
# b between, and the shared net on the odd stripes
proc shared {a common b nf} {
    set result {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend result [expr {$k % 2 ? $common : ($k % 4 ? $b : $a)}]
    }
    return $result
}
# Stripe nets of two interleaved devices that trade places when the row is turned
# end for end: the shared net takes the ends when each device has an even number
# of fingers, and the outer nets otherwise
proc interleave {a common b nf} {
    if {($nf / 2) % 2} {return [shared $a $common $b $nf]}
    set result {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend result [expr {$k % 2 ? ($k % 4 == 1 ? $a : $b) : $common}]
    }
    return $result
}
proc unit {source drain nf} {
    set result {}
    for {set k 0} {$k <= $nf} {incr k} {lappend result [expr {$k % 2 ? $drain : $source}]}
    return $result
}
proc fingers {key} {lindex $::size($key) 3}
proc lunique {items} {
    set result {}
    foreach item $items {if {$item ni $result} {lappend result $item}}
    return $result
}

# Two-row cell: a PMOS row over an NMOS row, the gates facing a middle channel
# and the stripes reaching out to channels above and below. Devices are
# {key nf stripes gate well}; pins run to the right edge; span widens the tracks
# of a net, or of a net in one channel when keyed region,net.
proc reaches {span region net} {
    set xs {}
    foreach key [list $net $region,$net] {
        if {[dict exists $span $key]} {lappend xs {*}[dict get $span $key]}
    }
    return $xs
}
proc rowcell {name pdevs ndevs pins {span {}} {trunkxs {}}} {
    # trunkxs: net and x of trunks fixed by the caller, in the cell's own x
    begin $name
    puts "drawing $name"
    # devices left to right, wells 1.8 um apart
    set right 0
    foreach row {pdevs ndevs} top {0 1} {
        set cursor 0.6
        set well ""
        set placed {}
        foreach dev [set $row] {
            lassign $dev key nf stripes gate devwell
            set g [geometry $key $nf]
            set gap [expr {$cursor == 0.6 ? 0 : ($devwell ne $well ? 3.0 : 0.7)}]
            set x [expr {$cursor + $gap + [dict get $g half]}]
            set cursor [expr {$x + [dict get $g half]}]
            set well $devwell
            lappend placed [list $key $nf $stripes $gate $devwell $x $g]
        }
        set $row $placed
        set right [expr {max($right, $cursor)}]
    }

    # channel nets
    set taps {}
    foreach dev $pdevs {dict lappend taps [lindex $dev 4] [lindex $dev 5]}
    set topnets {}; set botnets {}; set midn {}; set midp {}
    foreach dev $pdevs {
        foreach net [lindex $dev 2] {if {$net ne [lindex $dev 4]} {lappend topnets $net}}
        lappend midp [lindex $dev 3]
    }
    foreach dev $ndevs {
        foreach net [lindex $dev 2] {if {$net ne "VSS"} {lappend botnets $net}}
        lappend midn [lindex $dev 3]
    }
    set topnets [lunique $topnets]; set botnets [lunique $botnets]
    set midnets [lunique [concat $midn $midp]]

    # rows of tracks, from the substrate tap up
    set y(ptap,VSS) 0
    set level 0.4
    foreach net $botnets {set level [expr {$level + 0.6}]; set y(bot,$net) $level}
    set maxw 0
    foreach dev $ndevs {set maxw [expr {max($maxw, [dict get [lindex $dev 6] w])}]}
    set ygn [expr {$level + 0.4 + $maxw + 0.6}]
    set level [expr {$ygn + 0.1}]
    foreach net $midnets {set level [expr {$level + 0.6}]; set y(mid,$net) $level}
    set ygp [expr {$level + 0.7}]
    set maxw 0
    foreach dev $pdevs {set maxw [expr {max($maxw, [dict get [lindex $dev 6] w])}]}
    set level [expr {$ygp + 0.6 + $maxw}]
    foreach net $topnets {set level [expr {$level + 0.6}]; set y(top,$net) $level}
    set yntap [expr {$level + 0.8}]
    dict for {net -} $taps {set y(ntap,$net) $yntap}

    # trunks for nets in more than one channel, right of the devices
    set regions {}
    foreach key [array names y] {
        lassign [split $key ,] region net
        dict lappend regions $net $region
    }
    # a well's own net climbs inside its well, where its tap is
    dict for {net group} $taps {
        set x0 1e9; set x1 -1e9
        foreach dev $pdevs {
            if {[lindex $dev 4] ne $net} continue
            set half [dict get [lindex $dev 6] half]
            set x0 [expr {min($x0, [lindex $dev 5] - $half)}]
            set x1 [expr {max($x1, [lindex $dev 5] + $half)}]
        }
        set wells($net) [list $x0 $x1]
    }
    set trunks {}
    set xt [expr {$right + 1.0}]
    foreach net [lsort [dict keys $regions]] {
        if {[llength [dict get $regions $net]] < 2} continue
        if {[info exists wells($net)]} {
            lappend trunks $net [expr {[lindex $wells($net) 0] + 0.4}]
            continue
        }
        if {[dict exists $trunkxs $net]} {
            lappend trunks $net [dict get $trunkxs $net]
            continue
        }
        lappend trunks $net $xt
        set xt [expr {$xt + 0.8}]
    }
    set width [expr {max($right + 0.8, $xt)}]

    # devices and their Metal2 runs to the channels
    foreach dev $pdevs {
        lassign $dev key nf stripes gate well x g
        set yc [expr {$ygp + [dict get $g gy]}]
        mos $key $nf $x $yc $stripes 0 1
        set dx [dict get $g dx]; set hs [dict get $g hs]
        for {set k 0} {$k <= $nf} {incr k} {
            set net [lindex $stripes $k]
            set xs [expr {$x + ($k - $nf / 2.0) * $dx}]
            if {$net ne $well} {lappend xs_(top,$net) $xs}
            # runs into a tap end inside its Metal2, short of its Metal1 and Metal3
            set to [expr {$net eq $well ? $y(ntap,$net) - 0.1 : $y(top,$net) + 0.15}]
            rect m2 $net [expr {$xs - 0.1}] [expr {$yc + $hs - 0.2}] [expr {$xs + 0.1}] $to
        }
        lappend xs_(mid,$gate) $x
        # a solid gate strip leaves no notch where the run meets the pads
        gatefill $key $nf $x $yc $gate -1
        rect m2 $gate [expr {$x - 0.1}] [expr {$y(mid,$gate) - 0.15}] [expr {$x + 0.1}] $ygp
    }
    foreach dev $ndevs {
        lassign $dev key nf stripes gate well x g
        set yc [expr {$ygn - [dict get $g gy]}]
        mos $key $nf $x $yc $stripes 1 0
        set dx [dict get $g dx]; set hs [dict get $g hs]
        for {set k 0} {$k <= $nf} {incr k} {
            set net [lindex $stripes $k]
            set xs [expr {$x + ($k - $nf / 2.0) * $dx}]
            if {$net ne "VSS"} {lappend xs_(bot,$net) $xs}
            set to [expr {$net eq "VSS" ? 0.1 : $y(bot,$net) - 0.15}]
            rect m2 $net [expr {$xs - 0.1}] $to [expr {$xs + 0.1}] [expr {$yc - $hs + 0.2}]
        }
        lappend xs_(mid,$gate) $x
        gatefill $key $nf $x $yc $gate 1
        rect m2 $gate [expr {$x - 0.1}] $ygn [expr {$x + 0.1}] [expr {$y(mid,$gate) + 0.15}]
    }

    set pinys {}
    foreach net $pins {
        foreach region {mid top ntap bot ptap} {
            if {[info exists y($region,$net)]} {
                set pinregion($net) $region
                dict set pinys $net $y($region,$net)
                break
            }
        }
    }

    # wells and taps
    dict for {net group} $taps {
        lassign $wells($net) x0 x1
        fill nwell [expr {$x0 - 0.51}] [expr {$ygp + 0.1}] [expr {$x1 + 0.51}] [expr {$yntap + 0.6}]
        tap n $net $x0 $x1 $yntap
        reach $net $yntap $x0 $x1 [concat [reaches $span ntap $net] [expr {[info exists pinregion($net)] ? $width : {}}]]
        set extent(ntap,$net) 1
    }
    tap p VSS 0.3 [expr {$width - 0.3}] 0
    reach VSS 0 0.3 [expr {$width - 0.3}] [concat [reaches $span ptap VSS] [expr {"VSS" in $pins ? $width : {}}]]
    set extent(ptap,VSS) 1

    # tracks; a pin takes its middle track, else its top or bottom one, to the right edge
    foreach key [lsort [array names y]] {
        lassign [split $key ,] region net
        if {[info exists extent($key)]} continue
        set xs [reaches $span $region $net]
        if {[dict exists $trunks $net]} {lappend xs [dict get $trunks $net]}
        if {[info exists xs_($key)]} {lappend xs {*}$xs_($key)}
        set x0 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}]
        set x1 [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]
        if {[info exists pinregion($net)] && $pinregion($net) eq $region} {set x1 $width}
        track $net $y($key) $x0 $x1
    }
    dict for {net xt} $trunks {
        set ys {}
        foreach region [dict get $regions $net] {lappend ys $y($region,$net)}
        trunk $net $xt [expr {[tcl::mathfunc::min {*}$ys] - 0.2}] [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
    }
    vias
    set exported [lsearch -all -inline -regexp $::shapes {^m[34] }]
    return [dict create width $width height [expr {$yntap + 0.6}] pins $pinys shapes $exported]
}

# NMOS-cascode booster: input IN, output BNO
set fn [fingers bnsink]
set boostn [rowcell ota_booster_n [list \
    [list bnpair [fingers bnpair] [unit BNS BNFI [fingers bnpair]] IN BNS] \
    [list bnpair [fingers bnpair] [unit BNS BNFR [fingers bnpair]] VREFN BNS] \
    [list bntail [fingers bntail] [unit VDD BNS [fingers bntail]] VBP VDD] \
    [list bnmirror [expr {2 * [fingers bnmirror]}] [shared BND VDD BNO [expr {2 * [fingers bnmirror]}]] BND VDD] \
] [list \
    [list bncas [fingers bncas] [unit BNFI BNO [fingers bncas]] VBNC] \
    [list bnsink [expr {2 * $fn}] [shared BNFI VSS BNFR [expr {2 * $fn}]] VBN] \
    [list bncas [fingers bncas] [unit BNFR BND [fingers bncas]] VBNC] \
] {VDD VSS VBP IN VREFN VBN VBNC BNO}]

# PMOS-cascode booster: input IN, output BPO
set boostp [rowcell ota_booster_p [list \
    [list bpsource [expr {2 * [fingers bpsource]}] [shared BPFI VDD BPFR [expr {2 * [fingers bpsource]}]] VBP VDD] \
    [list bpcas [fingers bpcas] [unit BPFI BPO [fingers bpcas]] VBPC VDD] \
    [list bpcas [fingers bpcas] [unit BPFR BPD [fingers bpcas]] VBPC VDD] \
] [list \
    [list bppair [fingers bppair] [unit BPS BPFI [fingers bppair]] IN] \
    [list bptail [fingers bptail] [unit BPS VSS [fingers bptail]] VBN] \
    [list bppair [fingers bppair] [unit BPS BPFR [fingers bppair]] VREFP] \
    [list bpmirror [expr {2 * [fingers bpmirror]}] [shared BPD VSS BPO [expr {2 * [fingers bpmirror]}]] BPD] \
] {VDD VSS VBP IN VREFP VBN VBPC BPO}]

# Cascode row of two-finger units, each side given as {source drain gate}, which
# turned about its centre trades the sides. The gate lines' heights go into rowy as
# KEYtop and KEYbot. Returns the half width and the tracks over the row.
proc cascoderow {key y pside nside lines} {
    set hx [expr {[fingers $key] / 2 * [pitch $key] + 0.3}]
    foreach x [row [fingers $key] [pitch $key]] first [centred [fingers $key]] {
        if {$first} {set side $pside} else {set side $nside}
        lassign $side source drain gate
        # each unit is contacted on its own gate line's side only, so that no
        # gate pad of one side lies under the other side's gate line
        mos $key 2 $x $y [list $source $drain $source] $first [expr {!$first}]
        dict set ::rowy ${key}[expr {$first ? "top" : "bot"}] [gatefill $key 2 $x $y $gate [expr {$first ? 1 : -1}]]
    }
    track [lindex $pside 2] [dict get $::rowy ${key}top] -$hx $hx
    track [lindex $nside 2] [dict get $::rowy ${key}bot] -$hx $hx
    return [list $hx [tracks $lines $y [band $key 2] -$hx $hx]]
}

# Top cell
begin ota_core
puts "drawing ota_core"
proc half {key nf} {dict get [geometry $key $nf] half}
proc width {key} {lindex $::size($key) 1}
proc pitch {key} {expr {2 * ([lindex $::size($key) 2] + 0.38) + 0.64}}
proc row {count pitch} {
    set result {}
    for {set i 0} {$i < $count} {incr i} {lappend result [expr {($i - ($count - 1) / 2.0) * $pitch}]}
    return $result
}
proc abba {i} {expr {($i % 4) in {0 3}}}
# Sides of a row of units, 1 for side P: ABBA from the left, and the right half
# the left half turned end for end with the sides exchanged
proc centred {count} {
    if {$count % 2} {error "a row of $count units cannot be split between the sides"}
    set left {}
    for {set i 0} {$i < $count / 2} {incr i} {lappend left [abba $i]}
    set right {}
    foreach first [lreverse $left] {lappend right [expr {!$first}]}
    return [concat $left $right]
}
# Tracks spread evenly over a band, listed from the top. A list that reads the same
# turned end for end with P and N exchanged gives both sides the same neighbours.
proc tracks {nets yc band x0 x1} {
    set step [expr {2.0 * $band / ([llength $nets] - 1)}]
    # close tracks are narrowed below the wide-line width, which needs more space
    set width [expr {$step >= 0.65 ? 0.4 : min(0.38, floor(($step - 0.22) * 200) / 200.0)}]
    if {$width < 0.2} {error "no room for [llength $nets] tracks over [expr {2 * $band}] um"}
    set result {}
    foreach net $nets {
        set y [expr {$yc + $band}]
        track $net $y $x0 $x1 $width
        lappend result $net $y
        set band [expr {$band - $step}]
    }
    return $result
}
# the middle between two stripes of a device centred on the axis, next inside x
proc between {key nf x} {
    set dx [dict get [geometry $key $nf] dx]
    set k [expr {floor($x / $dx + $nf / 2.0 - 0.5)}]
    return [expr {($k + 0.5 - $nf / 2.0) * $dx}]
}
proc first {pairs net} {lindex $pairs [expr {[lsearch -exact $pairs $net] + 1}]}
proc band {key nf} {expr {[dict get [geometry $key $nf] hs] - 0.35}}
set rowy {}

# sinks: four devices in one diffusion, drains of a side in pairs, gates in ABBA order
# from the left on side P and from the right on side N
lassign $size(sink) - - - nsink
if {[lrange $size(sinkcm) 1 3] ne [lrange $size(sink) 1 3]} {error "the CMFB sinks must be sized as the sinks"}
set nf [expr {4 * $nsink}]
set stripes [interleave XP VSS XN $nf]
set drained(XP) {}; set drained(XN) {}
for {set j 0} {$j < $nf} {incr j} {
    set drain [lindex $stripes $j]
    if {$drain eq "VSS"} {set drain [lindex $stripes [expr {$j + 1}]]}
    lappend drained($drain) $j
}
set gates [lrepeat $nf VBN]
foreach drain {XP XN} order [list $drained(XP) [lreverse $drained(XN)]] {
    set i 0
    foreach j $order {
        lset gates $j [expr {[abba $i] ? "VBN" : "VCMFBG"}]
        incr i
    }
}
set ys 0
set hx [expr {[half sink $nf] + 0.3}]
set sinkhx $hx
# gates of the two sinks stay apart here, so each finger keeps its own contacts
mos sink $nf 0 $ys $stripes 1 1 0
dict set rowy sinktop [gatefill sink $nf 0 $ys $gates 1]
dict set rowy sinkbot [gatefill sink $nf 0 $ys $gates -1]
track VBN [dict get $rowy sinktop] -$hx $hx
track VCMFBG [dict get $rowy sinkbot] -$hx $hx
tracks {VSS XP VSS XN VSS} $ys [band sink $nf] -$hx $hx
set xmax $hx

# substrate tap over the sinks
set yptap [expr {[dict get $rowy sinktop] + 1.0}]

# Lanes of the main trunks, either side of the axis
set xlane 1.8
set inlane 0.7
set outlane [expr {[fingers ncas] / 2 * [pitch ncas] - 0.9}]
set ylane [expr {$outlane + 2.1}]
set vsslane [between sink $nf [expr {min(11.0, $sinkhx - 0.5)}]]
if {$vsslane < $outlane + 1.0} {error "the sink row is too narrow for a VSS trunk clear of the outputs"}

# NMOS cascodes between two substrate taps, with a VSS line parting the sides
set yn [snap5 [expr {$yptap + 1.0 + [width ncas] / 2 + 0.6}]]
lassign [cascoderow ncas $yn {XP OUTP GNP} {XN OUTN GNN} {OUTP XP OUTN VSS OUTP XN OUTN}] hx ncastracks
set ncasx [row [fingers ncas] [pitch ncas]]
if {$hx < $vsslane + 0.3} {
    track VSS [first $ncastracks VSS] [expr {-$vsslane - 0.3}] [expr {$vsslane + 0.3}]
}
set yptop [expr {[dict get $rowy ncastop] + 1.0}]
foreach y [list $yptap $yptop] {tap p VSS [expr {-max($xmax, $hx)}] [expr {max($xmax, $hx)}] $y}
set xmax [expr {max($xmax, $hx)}]

# input pair: two rows of units, ABBA under BAAB, with a shorted dummy at each end
set units [expr {[fingers pair] / 4}]
set pairx [row [expr {2 * $units + 2}] [pitch pair]]
set hx [expr {[lindex $pairx end] + [half pair 2] + 0.3}]
set gyp [expr {[width pair] / 2 + 0.6}]
# The outer gate lines of the pair lie as far from the substrate tap below as from
# the well tap above, which is the distance that keeps the wells 1.8 um apart.
set tapgap 2.3
set yp1 [snap5 [expr {$yptop + $tapgap + $gyp}]]
set yntail [expr {$yp1 + $gyp + 1.0}]
set yp2 [snap5 [expr {$yntail + 1.0 + $gyp}]]
set inys {}
foreach yp [list $yp1 $yp2] flip {0 1} {
    set i 0
    set span(INP) {}; set span(INN) {}
    foreach x $pairx {
        if {$i == 0 || $i == 2 * $units + 1} {
            mos pair 2 $x $yp {TAIL TAIL TAIL}
            foreach side {1 -1} {
                set yg [gatefill pair 2 $x $yp TAIL $side]
                track TAIL $yg [expr {$x - 0.5}] [expr {$x + 0.5}]
            }
        } else {
            if {[abba [expr {$i - 1}]] != $flip} {set side {XN INP}} else {set side {XP INN}}
            lassign $side drain gate
            mos pair 2 $x $yp [list TAIL $drain TAIL]
            set top [gatefill pair 2 $x $yp $gate 1]
            set bottom [gatefill pair 2 $x $yp $gate -1]
            lappend inys $top $bottom
            lappend span($gate) $x
        }
        incr i
    }
    set xs $span(INP)
    track INP $top [expr {[tcl::mathfunc::min {*}$xs] - 0.6}] [expr {[tcl::mathfunc::max {*}$xs] + 0.6}]
    set xs $span(INN)
    track INN $bottom [expr {[tcl::mathfunc::min {*}$xs] - 0.6}] [expr {[tcl::mathfunc::max {*}$xs] + 0.6}]
    tracks {TAIL XP TAIL XN TAIL} $yp [band pair 2] -$hx $hx
}
tap n TAIL -$hx $hx $yntail
fill nwell [expr {-$hx - 0.3}] [expr {$yp1 - [width pair] / 2 - 0.5}] \
    [expr {$hx + 0.3}] [expr {$yp2 + [width pair] / 2 + 0.5}]

# PMOS cascodes between two well taps, with a VDD line parting the sides
set gyc [expr {[width pcas] / 2 + 0.6}]
set yc [expr {ceil(($yp2 + $gyp + $tapgap + 1.0 + $gyc) * 200) / 200.0}]
lassign [cascoderow pcas $yc {YP OUTP GPP} {YN OUTN GPN} {OUTP YP OUTN VDD OUTP YN OUTN}] hx pcastracks
set pcashx $hx
set yvtap [expr {[dict get $rowy pcastop] + 1.0}]
set yvbot [expr {[dict get $rowy pcasbot] - 1.0}]
set vddlane [between load [expr {2 * [fingers load]}] [expr {min(11.0, $pcashx - 0.5)}]]

# loads with the tail split at both ends, tops aligned for one gate line
set nl [expr {2 * [fingers load]}]
set nt [expr {[fingers tail] / 2}]
set wl [width load]; set wt [width tail]
set yl [snap5 [expr {$yvtap + 0.8 + max($wl, $wt) - $wl / 2}]]
set ytail [expr {$yl + ($wl - $wt) / 2}]
mos load $nl 0 $yl [interleave YP VDD YN $nl] 1 0
set gate [gatefill load $nl 0 $yl VBP 1]
set xt [expr {[half load $nl] + 0.7 + [half tail $nt]}]
foreach x [list -$xt $xt] stripes [list [unit TAIL VDD $nt] [lreverse [unit TAIL VDD $nt]]] {
    mos tail $nt $x $ytail $stripes 1 0
    gatefill tail $nt $x $ytail VBP 1
}
set hx [expr {$xt + [half tail $nt] + 0.3}]
dict set rowy loadtop $gate
track VBP $gate -$hx $hx
set high [expr {min($yl + [dict get [geometry load $nl] hs], $ytail + [dict get [geometry tail $nt] hs]) - 0.35}]
set low [expr {max($yl - [dict get [geometry load $nl] hs], $ytail - [dict get [geometry tail $nt] hs]) + 0.35}]
tracks {VDD YP TAIL VDD TAIL YN VDD} [expr {($high + $low) / 2}] [expr {($high - $low) / 2}] -$hx $hx
foreach y [list $yvbot $yvtap] {tap n VDD [expr {-max($hx, $pcashx)}] [expr {max($hx, $pcashx)}] $y}
fill nwell [expr {-max($hx, $pcashx) - 0.3}] [expr {$yvbot - 0.6}] \
    [expr {max($hx, $pcashx) + 0.3}] [expr {$ytail + $wt / 2 + 0.5}]
set xmax [expr {max($xmax, $hx, $pcashx)}]
set maintop [expr {$gate + 0.6}]

# Main trunks
set dummyx [lindex $pairx end]
set trunkplan [list XP -$xlane XN $xlane INP -$inlane INN $inlane TAIL -$dummyx TAIL $dummyx \
    OUTP -$outlane OUTN $outlane YP -$ylane YN $ylane VDD -$vddlane VDD $vddlane VSS -$vsslane VSS $vsslane]

# Side columns: straps next to the rows, then one trunk per net, then the boosters
set strapx [expr {$xmax + 1.3}]
set sidenets {X Y VBN VBP VDD VSS VCMFB BNO BPO VREFN VBNC VREFP VBPC}
set i 0
foreach net $sidenets {
    set sidex($net) [expr {$xmax + 2.8 + 0.8 * $i}]
    incr i
}
set boostx [expr {$sidex(VBPC) + 0.6}]
set dir(P) -1; set dir(N) 1

# Copy a subcell's Metal3 and Metal4 into the top cell's list, nets renamed
proc import {info x0 y0 flip names} {
    foreach shape [dict get $info shapes] {
        lassign $shape layer net a0 b0 a1 b1
        if {[dict exists $names $net]} {set net [dict get $names $net]}
        if {$flip} {
            land $layer $net [expr {$x0 - $a1}] [expr {$y0 + $b0}] [expr {$x0 - $a0}] [expr {$y0 + $b1}]
        } else {
            land $layer $net [expr {$x0 + $a0}] [expr {$y0 + $b0}] [expr {$x0 + $a1}] [expr {$y0 + $b1}]
        }
    }
}
# Run a line from x0 to the side column of net, at y; lines from the rows are kept
# so that the boosters can be moved clear of them
proc toside {net y x0 s {column {}} {width 0.3}} {
    if {$column eq ""} {set column $net}
    set outside [expr {abs($x0) > $::sidex($column)}]
    set x1 [expr {$s * ($::sidex($column) + ($outside ? -0.3 : 0.3))}]
    rect m3 $net $x0 [expr {$y - $width / 2}] $x1 [expr {$y + $width / 2}]
    if {!$outside} {lappend ::sidelines($s) [list $y $column $width]}
}

# Row lines out to the side columns
foreach s {P N} {
    set t $dir($s)
    set x [expr {$t * ([lindex [lsort -real $ncasx] end] + [half ncas 2] + 0.3)}]
    toside X$s [first $ncastracks X$s] $x $t X 0.4
    toside Y$s [first $pcastracks Y$s] [expr {$t * $pcashx}] $t Y 0.4
    toside VBN [dict get $rowy sinktop] [expr {$t * [half sink [expr {4 * $nsink}]]}] $t
    toside VBP [dict get $rowy loadtop] [expr {$t * $xmax}] $t
    toside VDD $yvtap [expr {$t * $xmax}] $t VDD 0.4
    toside VDD $yvbot [expr {$t * $xmax}] $t VDD 0.4
    toside VSS $yptap 0 $t VSS 0.4
    toside VSS $yptop 0 $t VSS 0.4
}

# Gate straps: the gate line ends on one terminal and the booster's output
# leaves the other, on the side of the line away from the neighbouring tap
proc strap {from to y s column away} {
    set x [expr {$s * $::strapx}]
    set params [dict merge [sg13g2::rsil_defaults] \
        [list w [lindex $::size(strap) 1] l [lindex $::size(strap) 2] bar 0 guard 0]]
    place [magic::gencell_makecell sg13g2::rsil {*}$params] $x [expr {$y + $away * 0.45}] \
        [expr {$away > 0 ? 0 : "v"}]
    load $::cell
    set yf [expr {$y + $away * 0.9}]
    rect m2 $to [expr {$x - 0.43}] [expr {$y - 0.16}] [expr {$x + 0.43}] [expr {$y + 0.16}]
    rect m2 $from [expr {$x - 0.43}] [expr {$yf - 0.16}] [expr {$x + 0.43}] [expr {$yf + 0.16}]
    rect m3 $to 0 [expr {$y - 0.15}] [expr {$x + $s * 0.5}] [expr {$y + 0.15}]
    toside $from $yf [expr {$x - $s * 0.5}] $s $column
}
strap BNOP GNP [dict get $rowy ncastop] -1 BNO -1
strap BNON GNN [dict get $rowy ncasbot] 1 BNO 1
strap BPOP GPP [dict get $rowy pcastop] -1 BPO -1
strap BPON GPN [dict get $rowy pcasbot] 1 BPO 1
strap VCMFB VCMFBG [dict get $rowy sinkbot] -1 VCMFB 1

# Lines above the rows joining the booster references and bias of both sides
set y [expr {$maintop + 0.6}]
foreach net {VREFN VBNC VREFP VBPC} {
    track $net $y [expr {-$sidex($net) - 0.3}] [expr {$sidex($net) + 0.3}]
    foreach s {-1 1} {lappend sidelines($s) [list $y $net 0.3]}
    set y [expr {$y + 0.6}]
}
set top [expr {$y + 0.4}]

# Boosters, the P copy on the left and the N copy mirrored on the right, each
# moved from its place until its pin lines keep 1 um from the lines from the rows:
# the NMOS-cascode one up, away from the switch lines below it, the other one down.
# The rows put a net's lines at other heights on the two sides, so a pin line that
# ran closer would couple to one side only. Rows too short for that take 0.25 um.
proc clear {info y0 margin} {
    dict for {pin y} [dict get $info pins] {
        set column [expr {$pin eq "IN" ? [dict get $info in] : $pin}]
        foreach s {-1 1} {
            foreach line $::sidelines($s) {
                lassign $line ym cm wm
                if {$::sidex($column) - $::sidex($cm) < 0.85 && abs($y0 + $y - $ym) < (0.3 + $wm) / 2 + $margin} {
                    return 0
                }
            }
        }
    }
    return 1
}
dict set boostn in X
dict set boostp in Y
foreach {info cell base step names} [list \
    $boostn ota_booster_n [expr {[dict get $rowy sinkbot] - 0.6}] 0.1 {IN X BNO BNO BNS BNS BNFI BNFI BNFR BNFR BND BND} \
    $boostp ota_booster_p [expr {$maintop - [dict get $boostp height]}] -0.1 {IN Y BPO BPO BPS BPS BPFI BPFI BPFR BPFR BPD BPD}] {
    foreach margin {1.0 0.25} {
        for {set k 0} {$k < 100 && ![clear $info [expr {$base + $step * $k}] $margin]} {incr k} {}
        if {$k < 100} break
    }
    if {$k == 100} {error "no place for $cell clear of the row lines"}
    # the cell and its imported lines must sit on the same grid, or their vias part by 5 nm
    set y0 [snap5 [expr {$base + $step * $k}]]
    foreach s {P N} {
        set flip [expr {$s eq "N"}]
        set x0 [snap5 [expr {$dir($s) * ($boostx + [dict get $info width])}]]
        place $cell $x0 $y0 [expr {$flip ? "h" : 0}]
        set renamed {}
        foreach {pin net} $names {lappend renamed $pin $net$s}
        import $info $x0 $y0 $flip $renamed
        dict for {pin y} [dict get $info pins] {
            set column [expr {$pin eq "IN" ? [dict get $info in] : $pin}]
            set net [expr {[dict exists $renamed $pin] ? [dict get $renamed $pin] : $pin}]
            toside $net [expr {$y0 + $y}] [expr {$dir($s) * ($boostx + 0.1)}] $dir($s) $column
        }
    }
}

# CMFB switches and capacitors of side P left of the axis, side N their mirror
# image. No line of one side runs beside the other side's lines or plates, so
# every wiring capacitance of a P net has its equal on the mirrored N net.
set outer [expr {$boostx + max([dict get $boostn width], [dict get $boostp width])}]
set capp [expr {[width capunit] + 1.52}]
set outplate [expr {[width capout] / 2 + 0.6}]

# Capacitor columns from the axis out, sense units next to the axis and
# outermost, refresh units between, so that both groups share one centre
set kinds {sense refresh refresh sense}
set columns {}
for {set k 0} {$k < 4} {incr k} {lappend columns [expr {($k + 0.5) * $capp}]}

# output capacitors under the booster columns, or beyond them when too wide
set outx [expr {max($outer - $outplate - 0.6, [lindex $columns end] + $capp / 2 + 1.0 + $outplate)}]

# Switch cell of side P, its own x measured from switchx. Lines of the shared
# nets reach the axis, where they meet the mirrored cell's, and the side columns;
# the side's own lines reach only its capacitors and its output capacitor.
set switchx -8.0
proc local {x} {expr {$x - $::switchx}}
set lines [dict create \
    bot,OUT [list [local [expr {-$outx - $outplate + 2.5}]]] \
    VCMFB [list [local -$sidex(VCMFB)] [local 0]] \
    VBN [list [local -$sidex(VBN)]] \
    VDD [list [local -$sidex(VDD)] [local 0]] \
    VSS [list [local -$sidex(VSS)] [local 0]]]
foreach dx {-5.5 -1.5 2.5} {dict lappend lines VSS [local [expr {-$outx + $dx}]]}
foreach net {PH1 PH2 PH1B PH2B} {dict set lines $net [list [local 0]]}
foreach kind $kinds cx $columns {
    if {$kind eq "sense"} {set topnet VCMFB; set bottomnet OUT} else {set topnet RC; set bottomnet RO}
    dict lappend lines bot,$bottomnet [local [expr {-$cx - 1.4}]]
    dict lappend lines $topnet [local -$cx]
}
set trunkxs [list OUT [local -$outlane] RO [local [expr {-[lindex $columns 1] - 1.4}]] VCMO [local 0]]
set saved $::shapes
set saveddrawn $::drawn
set switches [rowcell ota_cmfb_switch {
    {switchp 1 {OUT RO} PH1B VDD}
    {switchp 1 {VCMO RO} PH2B VDD}
} {
    {switchn 1 {OUT RO} PH1}
    {switchn 1 {VCMO RO} PH2}
    {switchn 1 {VBN RC} PH2}
    {switchn 1 {VCMFB RC} PH1}
} {} $lines $trunkxs]
set ::cell ota_core
set ::shapes $saved
set ::drawn $saveddrawn
load ota_core
if {$switchx + [dict get $switches width] > -1.0} {error "the CMFB switches of side P reach the axis"}
set yswitch [expr {[dict get $rowy sinkbot] - 1.0 - [dict get $switches height]}]
foreach s {P N} {
    set flip [expr {$s eq "N"}]
    set x0 [expr {-$dir($s) * $switchx}]
    place ota_cmfb_switch $x0 $yswitch [expr {$flip ? "h" : 0}]
    import $switches $x0 $yswitch $flip [list RO RO$s RC RC$s OUT OUT$s]
}

# Sense and refresh capacitors, two units a column. Top plates join per
# column on TopMetal1; bottom plates rise on the column's outer side.
proc cell_cmim {key} {
    set w [lindex $::size($key) 1]
    magic::gencell_makecell sg13g2::cap_cmim {*}[dict merge [sg13g2::cap_cmim_defaults] [list w $w l $w]]
}
set unitcell [cell_cmim capunit]
load ota_core
set yland [expr {$yswitch - 1.2}]
set cy0 [expr {$yland - [width capunit] / 2 - 1.4}]
set cy1 [expr {$cy0 - $capp}]
set plate [expr {[width capunit] / 2 + 0.6}]
set edge [expr {[width capunit] / 2 - 0.2}]
set risers {}
foreach s {P N} {
    set t $dir($s)
    foreach kind $kinds column $columns {
        set cx [expr {$t * $column}]
        if {$kind eq "sense"} {set topnet VCMFB; set bottomnet OUT$s} else {set topnet RC$s; set bottomnet RO$s}
        foreach cy [list $cy0 $cy1] {
            place $unitcell $cx $cy [expr {$s eq "N" ? "h" : 0}]
            land m5 $bottomnet [expr {$cx - $plate}] [expr {$cy - $plate}] [expr {$cx + $plate}] [expr {$cy + $plate}]
        }
        lappend risers $bottomnet [expr {$cx + $t * 1.4}] [expr {$cy1 - 2.0}]
        lappend risers $topnet $cx [expr {$yland - 0.4}]
        fill m6 [expr {$cx - $edge}] [expr {$cy1 - $edge}] [expr {$cx + $edge}] [expr {$yland + 0.7}]
        rect m5 $topnet [expr {$cx - 0.5}] [expr {$yland - 0.5}] [expr {$cx + 0.5}] [expr {$yland + 0.5}]
        fill via5 [expr {$cx - 0.31}] [expr {$yland - 0.31}] [expr {$cx + 0.31}] [expr {$yland + 0.31}]
    }
}

# Output capacitors under the booster columns, bottom plates on VSS
set outcell [cell_cmim capout]
load ota_core
set plate $outplate
set cy [expr {$yland - $plate - 0.8}]
foreach s {P N} {
    set cx [expr {$dir($s) * $outx}]
    place $outcell $cx $cy [expr {$s eq "N" ? "h" : 0}]
    land m5 VSS [expr {$cx - $plate}] [expr {$cy - $plate}] [expr {$cx + $plate}] [expr {$cy + $plate}]
    set xo [expr {$cx + $dir($s) * ($plate - 2.5)}]
    fill m6 [expr {$xo - 1.5}] [expr {$cy + $plate - 2.5}] [expr {$xo + 1.5}] [expr {$yland + 0.7}]
    rect m5 OUT$s [expr {$xo - 0.5}] [expr {$yland - 0.5}] [expr {$xo + 0.5}] [expr {$yland + 0.5}]
    fill via5 [expr {$xo - 0.31}] [expr {$yland - 0.31}] [expr {$xo + 0.31}] [expr {$yland + 0.31}]
    lappend risers OUT$s $xo [expr {$yland - 0.4}]
    foreach dx {-5.5 -1.5 2.5} {
        lappend risers VSS [expr {$cx - $dir($s) * $dx}] [expr {$cy - $plate + 1.0}]
    }
}

# Trunks run between the farthest Metal3 lines of their net that they cross; the
# two trunks of a pair take the same height, so that each side meets the same lines
proc crossing {net x {ylo -1e9} {yhi 1e9} {extra {}}} {
    set ys $extra
    foreach shape [lsearch -all -inline -index 1 $::shapes $net] {
        lassign $shape layer - x0 y0 x1 y1
        if {$layer ne "m3" || $x0 > $x - 0.2 || $x1 < $x + 0.2} continue
        if {($y0 + $y1) / 2 < $ylo || ($y0 + $y1) / 2 > $yhi} continue
        lappend ys $y0 $y1
    }
    if {[llength $ys] < 2} {error "no lines of $net cross x = $x"}
    return $ys
}
proc autotrunk {net x {ylo -1e9} {yhi 1e9} {extra {}}} {
    set ys [crossing $net $x $ylo $yhi $extra]
    trunk $net $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
}
proc pairtrunk {net1 x1 net2 x2 {ylo -1e9} {yhi 1e9} {extra {}}} {
    set ys [concat [crossing $net1 $x1 $ylo $yhi $extra] [crossing $net2 $x2 $ylo $yhi $extra]]
    set y0 [tcl::mathfunc::min {*}$ys]; set y1 [tcl::mathfunc::max {*}$ys]
    trunk $net1 $x1 $y0 $y1
    trunk $net2 $x2 $y0 $y1
}
set mainbottom [expr {[dict get $rowy sinkbot] - 0.5}]
foreach {net1 x1 net2 x2} $trunkplan {
    switch $net1 {
        OUTP {pairtrunk $net1 $x1 $net2 $x2}
        INP {pairtrunk $net1 $x1 $net2 $x2 $mainbottom $top [concat $top $inys]}
        default {pairtrunk $net1 $x1 $net2 $x2 $mainbottom $top}
    }
}
foreach column $sidenets {
    if {$column eq "VCMFB"} {
        autotrunk VCMFB -$sidex(VCMFB)
        continue
    }
    set nets [expr {$column in {X Y BNO BPO} ? [list ${column}P ${column}N] : [list $column $column]}]
    pairtrunk [lindex $nets 0] -$sidex($column) [lindex $nets 1] $sidex($column)
}
foreach {net x y} $risers {autotrunk $net $x -1e9 [expr {$yswitch + 20}] [list $y]}
puts "wiring ota_core"
vias
if {[info exists ::clashes]} {error "$::clashes clashes between nets, listed above"}

# Labels: every port and every inner net, on its own metal in this cell
# A net drawn only in a subcell gets a patch of its metal here to carry the label,
# which keeps off the vias so that Magic leaves it on the metal.
proc tag {net} {
    foreach list [list $::drawn $::shapes] {
        foreach layer {m4 m3} {
            foreach shape [lsearch -all -inline -index 1 $list $net] {
                lassign $shape layer2 - x0 y0 x1 y1
                if {$layer2 ne $layer} continue
                foreach f {0.5 0.4 0.6 0.3 0.7 0.2 0.8} {
                    if {$x1 - $x0 > $y1 - $y0} {
                        set x [expr {$x0 + $f * ($x1 - $x0)}]; set y [expr {($y0 + $y1) / 2}]
                    } else {
                        set x [expr {($x0 + $x1) / 2}]; set y [expr {$y0 + $f * ($y1 - $y0)}]
                    }
                    set free 1
                    foreach cut $::cuts {
                        lassign $cut - cx cy
                        if {abs($cx - $x) < 0.4 && abs($cy - $y) < 0.4} {set free 0; break}
                    }
                    if {$free} break
                }
                if {!$free} continue
                if {$list ne $::drawn} {
                    if {$x1 - $x0 > $y1 - $y0} {
                        fill $layer [expr {$x - 0.3}] $y0 [expr {$x + 0.3}] $y1
                    } else {
                        fill $layer $x0 [expr {$y - 0.3}] $x1 [expr {$y + 0.3}]
                    }
                }
                box values [um $x] [um $y] [um $x] [um $y]
                label $net c $layer
                return
            }
        }
    }
    error "no metal to label $net"
}
foreach net {INP INN OUTP OUTN VCMO PH1 PH1B PH2 PH2B VBP VBPC VBNC VBN VREFP VREFN VDD VSS
             TAIL XP XN YP YN GNP GNN GPP GPN VCMFB VCMFBG RCP RCN ROP RON
             BNOP BNSP BNFIP BNFRP BNDP BNON BNSN BNFIN BNFRN BNDN
             BPOP BPSP BPFIP BPFRP BPDP BPON BPSN BPFIN BPFRN BPDN} {
    tag $net
}

# Save the cells and write the GDS
select top cell
lassign [box values] x0 y0 x1 y1
puts [format "ota_core is %.2f x %.2f um" [expr {$x1 - $x0}] [expr {$y1 - $y0}]]
cellname delete "(UNNAMED)"
writeall force
gds write [file join $root build gds ota_core.gds]
puts "wrote [file join $root build gds ota_core.gds]"
quit -noprompt
