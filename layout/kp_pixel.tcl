proc q {v} { return [format "%.3fum" [expr {round($v * 200.0) / 200.0}]] }

proc r {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    box [q $x1] [q $y1] [q $x2] [q $y2]
    paint $layer
}

proc sq {layer x y wx {wy ""}} {
    if {$wy eq ""} { set wy $wx }
    r $layer [expr {$x - $wx / 2.0}] [expr {$y - $wy / 2.0}] [expr {$x + $wx / 2.0}] [expr {$y + $wy / 2.0}]
}

# vias with their metal pads; the pads are longer along the wire they join
proc mcon {x y} { sq li $x $y 0.29; sq m1 $x $y 0.29; sq mcon $x $y 0.17 }
proc via1 {x y} { sq m1 $x $y 0.26 0.32; sq m2 $x $y 0.32 0.26; sq via1 $x $y 0.26 }
proc via1h {x y} { sq m1 $x $y 0.32 0.26; sq m2 $x $y 0.32 0.26; sq via1 $x $y 0.26 }
proc via2 {x y} { sq m2 $x $y 0.37 0.28; sq m3 $x $y 0.37; sq via2 $x $y 0.28 }
proc via3 {x y} { sq m3 $x $y 0.38; sq m4 $x $y 0.38; sq via3 $x $y 0.32 }

proc hw {layer y x1 x2 w} { r $layer $x1 [expr {$y - $w / 2.0}] $x2 [expr {$y + $w / 2.0}] }
proc vw {layer x y1 y2 w} { r $layer [expr {$x - $w / 2.0}] $y1 [expr {$x + $w / 2.0}] $y2 }

# device placement: diffusion's lower edge at base, gates centred at x, w a finger;
# the gate contact sits above (pad top) or below (pad bottom); fingers share the diffusions between them
proc dev {name model x base w l {pad top} {owner ""} {nf 1}} {
    global P
    if {$owner ne ""} { load $owner }
    set p [string match *pfet* $model]
    set half [expr {($nf * $l + ($nf - 1) * 0.29) / 2.0}]
    set hx [expr {$half + 0.29 + ($p ? 0.18 : 0.0)}]
    set below [expr {$p ? 0.31 : 0.13}]
    if {$pad eq "top"} {
        set y0 [expr {$base - $below}]
        set opts {topc 1 botc 0}
    } else {
        set y0 [expr {$base - ($p ? 0.5 : 0.44)}]
        set opts {topc 0 botc 1}
    }
    box [q [expr {$x - $hx}]] [q $y0] [q [expr {$x - $hx}]] [q $y0]
    magic::gencell sky130::sky130_fd_pr__$model $name w $w l $l nf $nf guard 0 {*}$opts
    lassign [box values] bx1 by1 bx2 by2
    set g [expr {$p ? 0.32 : 0.275}]
    if {$owner ne ""} {
        # a gate contact long enough to stand alone in its own cell
        set gw [expr {max($half - 0.02, 0.145)}]
        if {$pad eq "top"} {
            set gy [expr {$base + $w + $g}]
            r m1 [expr {$x - $gw}] [expr {$gy - 0.135}] [expr {$x + $gw}] [expr {$gy + 0.16}]
        } else {
            set gy [expr {$base - $g}]
            r m1 [expr {$x - $gw}] [expr {$gy - 0.16}] [expr {$x + $gw}] [expr {$gy + 0.135}]
        }
        load $::home
    }
    set cx [expr {($bx1 + $bx2) / 400.0}]
    if {$pad eq "top"} {
        set db [expr {$by1 / 200.0 + $below}]
    } else {
        set db [expr {$by2 / 200.0 - ($p ? 0.31 : 0.13) - $w}]
    }
    if {abs($cx - $x) > 0.006 || abs($db - $base) > 0.006} {
        error "$name placed at $cx $db, not $x $base"
    }
    set gy [expr {$pad eq "top" ? $base + $w + $g : $base - $g}]
    set sx [expr {$half + 0.145}]
    set P($name) [list x $x base $base w $w l $l pad $pad \
        a [expr {$x - $sx}] b [expr {$x + $sx}] gy $gy \
        gw [expr {max($half - 0.02, 0.145)}] top [expr {$base + $w}]]
}

proc lab {name layer x y} {
    box [q [expr {$x - 0.07}]] [q [expr {$y - 0.07}]] [q [expr {$x + 0.07}]] [q [expr {$y + 0.07}]]
    label $name c $layer
}

proc pin {name key} { global P; return [dict get $P($name) $key] }

# kp_mem: twelve 3T bits stacked, BUS0 at the bottom
# each bit: write device, storage device (gate below), read device
set mem_pitch 1.3
set mem_strap 0.61
set mem_xs 4.2
set mem_xr 8.6
set mem_right 10.4
load kp_mem -silent
for {set i 0} {$i < 12} {incr i} {
    set b [expr {$i * $mem_pitch}]
    dev W$i nfet_01v8 0 $b 0.42 0.5
    dev S$i nfet_01v8 $mem_xs $b 0.42 6 bottom
    dev R$i nfet_01v8 $mem_xr $b 0.42 1
    set ym [expr {$b + 0.21}]
    # bus line: write and read devices, out to the right side
    via1 [pin W$i a] $ym
    via1 [pin R$i b] $ym
    hw m2 $ym [pin W$i a] $mem_right 0.26
    # storage node: write device to the storage gate, under the source; the drop sits right of
    # the contact's centre to keep clear of the write gate pad of the bit below
    vw m1 [expr {[pin W$i b] + 0.1}] [expr {$b + 0.1}] [expr {$b - 0.39}] 0.23
    hw m1 [pin S$i gy] [expr {[pin W$i b] - 0.015}] [expr {$mem_xs - 2.5}] 0.23
    # read node
    hw m1 $ym [pin S$i b] [pin R$i a] 0.23
    # storage source to the VSS line in metal2 above the bus line
    set yv [expr {$b + $mem_strap}]
    vw m1 [pin S$i a] [expr {$b + 0.1}] $yv 0.23
    via1 [pin S$i a] $yv
    hw m2 $yv -1.2 [pin S$i a] 0.26
    via1 -1.2 $yv
}
set mem_top [expr {12 * $mem_pitch}]
# substrate taps below the first bit and above the last
foreach y [list -0.75 [expr {$mem_top - $mem_pitch + 1.175}]] {
    r psubdiff -1.55 [expr {$y - 0.145}] 9.75 [expr {$y + 0.145}]
    r psubdiffcont -1.43 [expr {$y - 0.085}] 9.63 [expr {$y + 0.085}]
    r li -1.51 [expr {$y - 0.085}] 9.71 [expr {$y + 0.085}]
    mcon -1.2 $y
}
vw m1 0 -0.76 [expr {$mem_top + 0.02}] 0.2
vw m1 $mem_xr -0.78 [expr {$mem_top + 0.02}] 0.2
vw m1 -1.2 -0.9 [expr {$mem_top + 0.02}] 0.3
# a VSS line over the top bit and a metal3 roof over the top two keep the bus off C_S above
set mem_cover [expr {$mem_top - $mem_pitch + 1.1}]
via1 -1.2 $mem_cover
hw m2 $mem_cover -1.2 $mem_right 0.26
via2 -0.9 $mem_cover
r m3 -1.2 [expr {$mem_top - 2 * $mem_pitch}] $mem_right [expr {$mem_cover + 0.185}]

# rows of devices between channels of horizontal metal2 tracks;
# a row with pads on top sends its gates up and its diffusions down, a flipped row the reverse
# each pin drops a metal1 stub to its net's track; metal3 columns join a net's tracks
proc extent {orient devs} {
    set e 0
    foreach d $devs {
        lassign $d name model w l
        set p [string match *pfet* $model]
        set g [expr {$p ? 0.32 : 0.275}]
        set e [expr {max($e, $w + max($g + 0.115, $p ? 0.485 : 0.44))}]
    }
    return [expr {$orient eq "top" ? [list $e 0.64] : [list 0.64 $e]}]
}

proc row {id orient ytop body devs {strap ""}} {
    global R pins
    lassign [extent $orient $devs] up down
    set line [expr {$ytop - $up}]
    set xs {}
    set straps {}
    foreach d $devs {
        lassign $d name model w l x nets owner slot nf
        if {$nf eq ""} { set nf 1 }
        if {$slot eq ""} { set slot [expr {$nf * $l + ($nf - 1) * 0.29}] }
        if {$orient eq "top"} {
            dev $name $model $x $line $w $l top $owner $nf
            set sd [expr {$line + 0.1}]
        } else {
            dev $name $model $x [expr {$line - $w}] $w $l bottom $owner $nf
            set sd [expr {$line - 0.1}]
        }
        lassign $nets na ng nb
        set gs [expr {$orient eq "top" ? "up" : "down"}]
        set ss [expr {$orient eq "top" ? "down" : "up"}]
        # the diffusions from a to b alternate between the two channel nets
        set ends {}
        for {set k 0} {$k <= $nf} {incr k} {
            lappend ends [expr {$k % 2 ? $nb : $na}] [expr {[pin $name a] + $k * ($l + 0.29)}] [expr {$k == 0 ? "a" : $k == $nf ? "b" : "f$k"}]
        }
        foreach {n px k} $ends {
            if {"$name $k" in $::manual} continue
            if {$strap ne "" && $n eq $body} {
                lappend straps $px $sd
            } else {
                lappend pins [list $n $px $sd $ss $id]
            }
        }
        lappend pins [list $ng $x [pin $name gy] $gs $id]
        lappend xs [expr {$x - $slot / 2.0 - 0.29}] [expr {$x + $slot / 2.0 + 0.29}]
    }
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.6}]
    set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
    set ty [expr {$orient eq "top" ? $line - 0.495 : $line + 0.495}]
    set p [string match *pfet* [lindex $devs 0 1]]
    r [expr {$p ? "nsubdiff" : "psubdiff"}] $x1 [expr {$ty - 0.145}] $x2 [expr {$ty + 0.145}]
    r [expr {$p ? "nsubdiffcont" : "psubdiffcont"}] [expr {$x1 + 0.12}] [expr {$ty - 0.085}] [expr {$x2 - 0.12}] [expr {$ty + 0.085}]
    r li [expr {$x1 + 0.04}] [expr {$ty - 0.085}] [expr {$x2 - 0.04}] [expr {$ty + 0.085}]
    mcon [expr {$x1 + 0.2}] $ty
    if {$strap eq ""} {
        lappend pins [list $body [expr {$x1 + 0.2}] $ty [expr {$orient eq "top" ? "down" : "up"}] $id]
    }
    # a strapped row joins its body-net diffusions to its tap in local interconnect
    foreach {x y} $straps { vw li $x $y $ty 0.17 }
    if {$p} {
        set cells [list $::home]
        foreach d $devs {
            set o [lindex $d 6]
            if {$o ne "" && $o ni $cells} { lappend cells $o }
        }
        # the well goes into every cell with a device in the row, so that each stays clean alone
        foreach c $cells {
            load $c
            r nwell [expr {$x1 - 0.2}] [expr {$line - $down - 0.2}] [expr {$x2 + 0.2}] [expr {$line + $up + 0.2}]
        }
        load $::home
    }
    set R($id) [list line $line up $up down $down x1 $x1 x2 $x2]
    return [expr {$line - $down}]
}

# VX and INT keep the wider pitch to the tracks beside them
proc quiet {a b} {
    foreach n [concat $a $b] { if {$n in {VX INT}} { return 1 } }
    return 0
}

# a stack from the top: channels (nets top to bottom) and rows between them;
# a wide channel keeps 0.47 um pitch and 0.36 um edges throughout
proc stack {ytop items} {
    global C R pins order
    set pins {}
    set order {}
    set y $ytop
    foreach it $items {
        set kind [lindex $it 0]
        if {$kind eq "chan"} {
            lassign $it kind id nets wide
            set edge [expr {$wide ne "" ? 0.36 : 0.3}]
            set y [expr {$y - $edge}]
            set ys {}
            set last {}
            foreach t $nets {
                if {$last ne ""} {
                    set y [expr {$y - ($wide ne "" || [quiet $last $t] ? 0.47 : 0.42)}]
                }
                foreach n $t { dict set ys $n $y }
                set last $t
            }
            set y [expr {$y - $edge}]
            set C($id) $ys
        } else {
            lassign $it kind id orient body devs strap
            set y [row $id $orient $y $body $devs $strap]
        }
        lappend order $id
    }
    return $y
}

# stubs, tracks and columns; a stub that would pass another stub's via, or two nets meeting
# on one track, stops the build
proc wire_stack {columns} {
    global C R pins order
    foreach pn $pins {
        lassign $pn net x y dir rid
        set k [lsearch $order $rid]
        set ch [lindex $order [expr {$dir eq "up" ? $k - 1 : $k + 1}]]
        if {![dict exists $C($ch) $net]} { error "net $net has no track in $ch" }
        set ty [dict get $C($ch) $net]
        lappend stubs($ch) [list $net $x $y $ty]
        dict lappend span($ch) $net $x
    }
    foreach {net xs} $columns {
        foreach x $xs {
            set ys {}
            foreach ch [array names C] {
                if {[dict exists $C($ch) $net]} {
                    set ty [dict get $C($ch) $net]
                    lappend ys $ty
                    dict lappend span($ch) $net $x
                    via2 $x $ty
                }
            }
            vw m3 $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys] 0.3
        }
    }
    foreach ch [array names stubs] {
        set list $stubs($ch)
        foreach s $list {
            lassign $s net x y ty
            foreach o $list {
                lassign $o onet ox oy oty
                if {$onet eq $net || abs($ox - $x) >= 0.42} continue
                set lo [expr {min($y - 0.16, $ty - 0.13)}]; set hi [expr {max($y + 0.16, $ty + 0.13)}]
                set olo [expr {min($oy - 0.16, $oty - 0.13)}]; set ohi [expr {max($oy + 0.16, $oty + 0.13)}]
                if {$lo < $ohi + 0.14 && $olo < $hi + 0.14} {
                    error "in $ch, $net at $x crosses $onet at $ox"
                }
            }
            vw m1 $x $y $ty 0.23
            via1h $x $ty
            foreach o $list {
                lassign $o onet ox
                if {$onet eq $net && $ox > $x && $ox - $x < 0.42} { hw m1 $ty $x $ox 0.26 }
            }
        }
    }
    global T
    array unset T
    foreach ch [array names span] {
        foreach {net xs} $span($ch) {
            foreach {onet oxs} $span($ch) {
                if {$onet eq $net || [dict get $C($ch) $onet] != [dict get $C($ch) $net]} continue
                if {[tcl::mathfunc::min {*}$oxs] < [tcl::mathfunc::max {*}$xs] + 0.46 &&
                    [tcl::mathfunc::min {*}$xs] < [tcl::mathfunc::max {*}$oxs] + 0.46} {
                    error "in $ch, $net and $onet overlap on one track"
                }
            }
            set ty [dict get $C($ch) $net]
            set T($net,$ch) [list [tcl::mathfunc::min {*}$xs] $ty [tcl::mathfunc::max {*}$xs]]
            hw m2 $ty [expr {[tcl::mathfunc::min {*}$xs] - 0.16}] [expr {[tcl::mathfunc::max {*}$xs] + 0.16}] 0.26
        }
    }
}

# devices side by side from x0, a gap between diffusions
proc seq {x0 gap specs} {
    set out {}
    set x $x0
    foreach s $specs {
        # slot: a device drawn shorter than the room it keeps, so that the pins after it stay put;
        # nf: fingers side by side, sharing the diffusions between them
        lassign $s name model w l nets owner slot nf
        if {$nf eq ""} { set nf 1 }
        if {$slot eq ""} { set slot [expr {$nf * $l + ($nf - 1) * 0.29}] }
        set x [expr {$x + $slot / 2.0 + 0.29}]
        lappend out [list $name $model $w $l $x $nets $owner $slot $nf]
        set x [expr {$x + $slot / 2.0 + 0.29 + $gap}]
    }
    return $out
}

# diffusion pins wired by hand after the stack
set manual {{FM3 a}}

# kp_comp: mirror, input pair, second stage, latch, delay and one-shot;
# the small devices of kp_front and kp_sample share its rows and channels, each in its own cell
load kp_front -silent
load kp_sample -silent
load kp_comp -silent
set home kp_comp
set n nfet_01v8
set p pfet_01v8
set mirror3 [seq 3.0 0.4 [list [list M3 $n 0.6 16 {D2 D2 VSS}]]]
set mirror4 [seq 3.0 0.4 [list [list M4 $n 0.6 16 {S1 D2 VSS}] \
    [list SM5 $n 0.42 0.15 {VX AZ VREF} kp_sample]]]
set pair [seq 1.0 0.4 [list \
    [list MDL $p 3 3 {NT NT NT}] [list M1A $p 3 3 {S1 VX NT}] [list M2A $p 3 3 {NT VREF D2}] \
    [list M2B $p 3 3 {D2 VREF NT}] [list M1B $p 3 3 {NT VX S1}] [list MDR $p 3 3 {NT NT NT}]]]
set prowa [seq 1.0 0.4 [list \
    [list M9P $p 0.42 0.5 {SET S2 VDD}] [list M6 pfet_01v8_lvt 0.84 0.35 {N8 S1 S2}] \
    [list MW1P $p 0.42 0.35 {WB Q VDD}] [list M8 $p 2 0.5 {N8 VBC VDD}] [list M5 $p 0.42 1.4 {NT VX NS}] \
    [list MK2 $p 0.42 0.15 {S2 ON VDD}] [list MT $p 2 0.5 {NS PK VDD}] \
    [list MW2P $p 0.42 0.35 {VDD QDB WB}] [list MP1P $p 0.42 0.35 {PK EN VDD}] \
    [list MW3P $p 1 0.35 {WRT WB VDD}] [list MD3P $p 0.42 0.35 {VDD DL2 QDB}] \
    [list MP2P $p 0.42 0.35 {VDD QDB PK}] [list SM4 $p 0.42 0.15 {ADB AD VDD} kp_sample] \
    [list SM2 pfet_01v8_lvt 4 1.3 {INT ADB RAMP} kp_sample {} 3]]]
# FM4 keeps a 2 um slot so that its CG diffusion clears DL2's track and its VAB stub clears
# WN's stubs in the channel below
set prowb [seq 1.0 0.4 [list \
    [list ML1 $p 0.84 0.35 {VDD SET LA}] [list ML2 $p 0.84 0.35 {LA FORCE LB}] \
    [list ML3 $p 0.84 0.35 {LB Q QB}] [list ML7 $p 0.84 0.35 {VDD RLAT LC}] \
    [list ML8 $p 0.84 0.35 {LC QB Q}] [list MD1P $p 0.42 1 {VDD Q DL1}] \
    [list MD2P $p 0.42 3.3 {VDD DL1 DL2} {} 4] [list MO1P $p 0.42 0.35 {ON PK VDD}] \
    [list FM4 $p 0.84 1 {CG INT VAB} kp_front 2]]]
set nrowa [seq 1.0 0.4 [list \
    [list M7 nfet_01v8_lvt 2 0.5 {N7 S1 S2}] [list M9N $n 0.42 0.5 {SET S2 VSS}] \
    [list MK1 $n 0.42 0.15 {VSS PK S1}] [list ML5 $n 0.42 0.35 {VSS FORCE QB}] \
    [list ML4 $n 0.42 0.35 {VSS SET QB}] [list MK1B $n 0.42 0.15 {VSS RLAT S1}] \
    [list ML10 $n 0.42 0.35 {VSS QB Q}] [list ML6 $n 0.42 0.35 {QB Q VSS}] \
    [list MC $n 1 0.15 {N7 ON VSS}] [list ML9 $n 0.42 0.35 {VSS RLAT Q}] \
    [list MW3N $n 0.5 0.35 {WRT WB VSS}] [list MW1N $n 0.42 0.35 {WB Q WN}] \
    [list MW2N $n 0.42 0.35 {WN QDB VSS}] [list FM5 $n 0.42 1 {VSS INT CG} kp_front] \
    [list SM3 $n 0.42 0.15 {VSS AD ADB} kp_sample] \
    [list FM3 nfet_01v8_lvt 0.42 0.15 {VDD CG INT} kp_front] [list FM1 $n 2 1 {DET VBDI INT} kp_front] \
    [list SM1 nfet_01v8_lvt 2 0.15 {RAMP AD INT} kp_sample]]]
set nrowb [seq 1.0 0.4 [list \
    [list MD1N $n 0.42 6.5 {VSS Q DL1} {} 8] [list MO1N $n 0.42 0.35 {VSS PK ON}] \
    [list MCD1 $n 3 3 {VSS DL1 VSS}] [list MD2N $n 0.42 1 {DL2 DL1 VSS}] \
    [list MD3N $n 0.42 0.35 {VSS DL2 QDB}] [list MP2N $n 0.42 0.35 {VSS QDB PN}] \
    [list MP1N $n 0.42 0.35 {PN EN PK}] [list MCD2 $n 3 3 {VSS DL2 VSS}]]]
stack 0 [list \
    {chan chA {{D2}}} \
    [list row RM3 top VSS $mirror3] \
    {chan chB {{VREF} {D2} {VSS} {S1 VX}} wide} \
    [list row RM4 flip VSS $mirror4] \
    {chan chC {{D2 AZ} {VREF} {NT} {VX}} wide} \
    [list row RP top NT $pair] \
    {chan chD {{NT} {S2 D2 WRT INT} {SET S1} {N8 NS PK ADB CG} {WB QDB RAMP}}} \
    [list row RPA flip VDD $prowa strap] \
    {chan chE {{VBC QB ON EN} {RLAT QDB AD} {S2 S1 Q DL1 WB DL2 ADB} {SET FORCE PK} {VX INT}}} \
    [list row RPB top VDD $prowb strap] \
    {chan chF {{N7 DL2 CG INT} {LA LB LC Q WRT} {S2 QB ON WN ADB RAMP} {SET S1 DL1 WB VAB DET}}} \
    [list row RNA flip VSS $nrowa strap] \
    {chan chG {{FORCE QB ON WB INT} {RLAT QDB CG VBDI} {S2 Q AD} {S1 PK DL2} {SET DL1 EN}}} \
    [list row RNB top VSS $nrowb strap] \
    {chan chH {{DL1 PK} {ON DL2 QDB PN}}}]
# the right-hand blocks and the INT column sit as far left as the pair row lets C_S come
set shift 0.6
set intx [expr {26.4 - $shift}]
wire_stack [list INT $intx VSS {4.53} VX {5.37} VREF {7.2} S1 {3.34} D2 {10.19} SET {2.2} S2 {0.62} WB {14.47} PK {13.09} QDB {17.39} ON {11.91} DL2 {16.07} DL1 {11.02} ADB {19.85} CG {20.86} Q {8.44} QB {7.4} NT {9.11} WRT {18.21} RAMP {24.35} EN {21.7} AD {19.03} FORCE {6.25} RLAT {9.32}]

proc bbox {cell} {
    load $cell
    select top cell
    lassign [box values] x1 y1 x2 y2
    return [list [expr {$x1 / 200.0}] [expr {$y1 / 200.0}] [expr {$x2 / 200.0}] [expr {$y2 / 200.0}]]
}

# a built cell placed with its own coordinates shifted by dx dy
proc place {cell name dx dy} {
    lassign [bbox $cell] x1 y1
    load kp_pixel
    box [q [expr {$x1 + $dx}]] [q [expr {$y1 + $dy}]] [q [expr {$x1 + $dx}]] [q [expr {$y1 + $dy}]]
    getcell $cell child ll
    identify $name
}

# a port: a small patch of metal in the top cell under its label
proc port {name layer x y} {
    sq $layer $x $y 0.3 0.26
    lab $name $layer $x $y
}

array set comp_tracks [array get T]

# VSS of the two strapped n rows: their taps joined at the left edge, the bottom one up the VSS
# column to the mirror's track and the shield
set tap_na [expr {[dict get $R(RNA) line] + 0.495}]
set tap_nb [expr {[dict get $R(RNB) line] - 0.495}]
vw m1 [expr {[dict get $R(RNA) x1] + 0.2}] $tap_na $tap_nb 0.29
lassign $T(VSS,chB) x1 vsy x2
vw m3 4.53 $vsy $tap_nb 0.3
via2 4.53 $tap_nb
via1 4.53 $tap_nb
mcon 4.53 $tap_nb

# VDD of the two strapped p rows: their taps joined at the left edge; the one VDD drain of the
# upper n row (FM3) reaches the lower p row's tap, drawn on past that row's end
set tap_pa [expr {[dict get $R(RPA) line] + 0.495}]
set tap_pb [expr {[dict get $R(RPB) line] - 0.495}]
vw m1 [expr {[dict get $R(RPA) x1] + 0.2}] $tap_pa $tap_pb 0.29
# the upper p row's tap drawn on past the row's end, where VDD drops to it from the reset's well
set ax2 [dict get $R(RPA) x2]
r nwell [expr {$ax2 - 0.5}] [expr {$tap_pa - 0.43}] 25.5 [expr {$tap_pa + 0.47}]
r nsubdiff [expr {$ax2 - 0.5}] [expr {$tap_pa - 0.145}] 25.3 [expr {$tap_pa + 0.145}]
r nsubdiffcont [expr {$ax2 - 0.3}] [expr {$tap_pa - 0.085}] 25.18 [expr {$tap_pa + 0.085}]
r li [expr {$ax2 - 0.4}] [expr {$tap_pa - 0.085}] 25.26 [expr {$tap_pa + 0.085}]
mcon 25.0 $tap_pa
set drain [pin FM3 a]
set start [dict get $R(RPB) x2]
r nwell [expr {$start - 0.5}] [expr {$tap_pb - 0.43}] [expr {$drain + 0.6}] [expr {$tap_pb + 0.43}]
r nsubdiff [expr {$start - 0.5}] [expr {$tap_pb - 0.145}] [expr {$drain + 0.4}] [expr {$tap_pb + 0.145}]
r nsubdiffcont [expr {$start - 0.3}] [expr {$tap_pb - 0.085}] [expr {$drain + 0.2}] [expr {$tap_pb + 0.085}]
r li [expr {$start - 0.4}] [expr {$tap_pb - 0.085}] [expr {$drain + 0.3}] [expr {$tap_pb + 0.085}]
mcon $drain $tap_pb
vw m1 $drain [expr {[dict get $R(RNA) line] - 0.1}] $tap_pb 0.23
proc ctrack {net ch} { global comp_tracks; return $comp_tracks($net,$ch) }

# C_S over C_MOS at the top right, both on INT: INT floats while it integrates, so the bottom
# plate must face only INT and VSS (over the comparator it picked up the first stage's nodes)
set cs_x [expr {32.78 - $shift}]
set cs_y -6.45

# C_MOS: one large accumulation device on its own VSS well, under C_S
load kp_front
set home kp_front
row RCM top -0.3 VSS [list [list FM6 pfet_01v8_hvt 7.4 8 $cs_x {VSS INT VSS}]]
set cm_line [dict get $R(RCM) line]
set cm_gy [pin FM6 gy]
set cm_vss [expr {$cm_line - 0.95}]
foreach x [list [pin FM6 a] [pin FM6 b]] { vw m1 $x [expr {$cm_line + 0.1}] $cm_vss 0.23 }
vw m1 [expr {[dict get $R(RCM) x1] + 0.2}] [expr {$cm_line - 0.495}] $cm_vss 0.29
hw m1 $cm_vss [expr {26.2 - $shift}] [expr {[pin FM6 b] + 0.115}] 0.3

# C_S in kp_front: top plate VX, bottom plate INT; other metal3 keeps 1.34 um from its plate
box [q [expr {$cs_x - 7.03}]] [q [expr {$cs_y - 6.3}]] [q [expr {$cs_x - 7.03}]] [q [expr {$cs_y - 6.3}]]
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 C1 w 12.2 l 12.2
# the generator's strip joining the bottom plate up to metal4 is cut off: INT reaches the plate
# in metal3, and the strip would widen the core by 1.5 um
set mim [lsearch -inline [cellname list children kp_front] sky130_fd_pr__cap_mim_m3_1*]
load $mim
box [q 5.57] [q -6.4] [q 7.1] [q 6.4]
erase
load kp_front

# CG's capacitor below C_S, gate pad at the far side so that CG stays off the plate; its gate
# stops 0.17 um short of the plate's edge, its VSS line runs under the edge and its tap sits beside it
set cg_line -13.05
dev FMC nfet_01v8 [expr {29.8 - $shift}] [expr {$cg_line - 4}] 4 4 bottom
set cg_vss [expr {$cg_line + 0.35}]
foreach x [list [pin FMC a] [pin FMC b]] { vw m1 $x [expr {$cg_line - 0.1}] $cg_vss 0.23 }
hw m1 $cg_vss [expr {26.2 - $shift}] [expr {[pin FMC b] + 0.115}] 0.3
set tap_x [expr {26.9 - $shift}]
set tap_y [expr {$cg_line - 2}]
r psubdiff [expr {$tap_x - 0.3}] [expr {$tap_y - 0.3}] [expr {$tap_x + 0.3}] [expr {$tap_y + 0.3}]
r psubdiffcont [expr {$tap_x - 0.085}] [expr {$tap_y - 0.085}] [expr {$tap_x + 0.085}] [expr {$tap_y + 0.085}]
r li [expr {$tap_x - 0.18}] [expr {$tap_y - 0.085}] [expr {$tap_x + 0.18}] [expr {$tap_y + 0.085}]
mcon $tap_x $tap_y

# keep-alive switch beside CG's capacitor, gate pads joined, source onto the capacitor's VSS
set cg_base [expr {$cg_line - 4}]
dev FMS nfet_01v8 [expr {[pin FMC b] + 1.735}] $cg_base 0.42 2 bottom
hw m1 [pin FMC gy] [expr {[pin FMC x] + 1.9}] [expr {[pin FMS x] - 0.9}] 0.23
hw m1 [expr {$cg_base + 0.21}] [pin FMC b] [pin FMS a] 0.23

# keep-alive pair right of the switch, drain and gates joined and straight up into the plate's
# margin; its via2 stops 0.13 um below the capacitor layer, which via2 may come no nearer than 0.1 um
set mb_gy [expr {$cs_y - 6.37}]
dev FMB nfet_01v8 [expr {[pin FMS x] + 3.025}] [expr {$mb_gy - 0.275 - 3.36}] 3.36 1 top "" 2
set mb_x [pin FMB x]
vw m1 $mb_x [expr {[pin FMB top] - 0.1}] $mb_gy 0.23
hw m1 $mb_gy [expr {$mb_x - 0.2}] [expr {$mb_x + 0.2}] 0.23
via1 $mb_x $mb_gy
via2 $mb_x $mb_gy
# KQ: the pair's outer diffusions under it to the switch's drain
set kq [expr {[pin FMB base] - 0.3}]
foreach x [list [pin FMB a] [pin FMB b]] { vw m1 $x [expr {[pin FMB base] + 0.1}] $kq 0.23 }
hw m1 $kq [expr {[pin FMS b] - 0.115}] [expr {[pin FMB b] + 0.115}] 0.23

# the reset switch and its inverter under C_S's lower edge, between C_MOS's VSS line above and
# CG's capacitor's VSS line below; none of their nets moves while INT floats, and metal3 is the
# plate above them, so they reach it by the INT column. The p devices sit in a VDD well that keeps
# 1.27 um from C_MOS's VSS well, with its tap at the well's right end; all gate pads below their
# diffusions but the n half's, which takes RST from above. The reset's p half is two devices,
# VRST diffusions facing, short enough for the well
set rb -11.74
dev FM2A pfet_01v8 27.5 $rb 0.63 0.15 bottom
dev FM2B pfet_01v8 28.5 $rb 0.63 0.15 bottom
dev FM7 pfet_01v8 29.8 $rb 0.42 0.35 bottom
dev FM8 nfet_01v8 31.9 $rb 0.42 0.35 bottom
dev FM9 nfet_01v8_lvt 33.3 $rb 0.42 0.15 top
set rm [expr {$rb + 0.21}]
set tx 30.7
r nwell 26.95 -12.35 31.05 -10.3
r nsubdiff [expr {$tx - 0.145}] $rb [expr {$tx + 0.145}] [pin FM2A top]
r nsubdiffcont [expr {$tx - 0.085}] [expr {$rb + 0.12}] [expr {$tx + 0.085}] [expr {[pin FM2A top] - 0.12}]
r li [expr {$tx - 0.125}] [expr {$rb + 0.04}] [expr {$tx + 0.125}] [expr {[pin FM2A top] - 0.04}]
hw li $rm [pin FM7 b] $tx 0.17
# RST_N: the four gates below the diffusions
hw m1 -12.04 [pin FM2A x] [pin FM8 x] 0.26
# RST: the inverter's drains and the n half's gate above it, in metal2
set rgy [expr {[pin FM9 gy] + 0.05}]
foreach x [list [pin FM7 a] [pin FM8 a]] {
    via1 $x $rm
    vw m2 $x $rm $rgy 0.26
}
via1h [pin FM9 x] $rgy
hw m2 $rgy [pin FM7 a] [pin FM9 x] 0.26
# INT: the p half's INT diffusions joined above them and out in metal1 to a via; the n half's
# jogs out to the right; metal2 runs down from each to INT's track under the plate's edge
set jl [expr {[pin FM2A a] - 0.4}]
set jr [expr {[pin FM9 b] + 0.48}]
set ib [expr {[pin FM2A top] + 0.31}]
vw m1 [pin FM2A a] [expr {[pin FM2A top] - 0.1}] $ib 0.23
vw m1 [pin FM2B b] [expr {[pin FM2A top] - 0.1}] $ib 0.23
hw m1 $ib $jl [pin FM2B b] 0.23
hw m1 $rm [pin FM9 b] $jr 0.23
set inty -13.115
via1 $jl $ib
vw m2 $jl $ib $inty 0.26
via1 $jr $rm
vw m2 $jr $rm $inty 0.26
hw m2 $inty [expr {26.2 - $shift}] $jr 0.26
# VRST: the three VRST diffusions joined in metal2 under the devices
set vry -12.3
foreach x [list [pin FM2A b] [pin FM2B a] [pin FM9 a]] {
    via1 $x $rm
    vw m2 $x $rm $vry 0.26
}
hw m2 $vry [pin FM2A b] [pin FM9 a] 0.26
# VSS: the n devices' source and a substrate tap up to C_MOS's VSS line
vw m1 [pin FM8 b] [expr {$rb + 0.3}] $cm_vss 0.23
set st -10.0
r psubdiff 32.55 [expr {$st - 0.145}] 33.85 [expr {$st + 0.145}]
r psubdiffcont 32.67 [expr {$st - 0.085}] 33.73 [expr {$st + 0.085}]
r li 32.59 [expr {$st - 0.085}] 33.81 [expr {$st + 0.085}]
mcon 32.75 $st
vw m1 32.75 $st $cm_vss 0.23
# VDD: the well's tap up and over in metal2 to a metal1 drop onto the upper p row's tap, drawn on
# past that row's end
set vdx 25.0
set vdy -10.35
mcon $tx [expr {$rb + 0.4}]
vw m1 $tx [expr {$rb + 0.4}] $vdy 0.23
via1 $tx $vdy
hw m2 $vdy $vdx $tx 0.26
via1 $vdx $vdy
vw m1 $vdx $vdy $tap_pa 0.23

# kp_pixel: comparator rows on the left; C_S over C_MOS, CG's capacitor and the memory on the right
load kp_pixel -silent
place kp_comp xcomp 0 0
place kp_front xfront 0 0
place kp_sample xsample 0 0
set mx [expr {28.1 - $shift}]
set my [expr {$cg_line - 4.44 - $mem_top - 0.4}]
place kp_mem xmem $mx $my

# CG: the comparator-side column over in metal4 to the capacitor's gate
set cgy [pin FMC gy]
set cgx [expr {[pin FMC x] - 0.5}]
set ys {}
foreach {k v} [array get comp_tracks CG,*] { lappend ys [lindex $v 1] }
if {$cgy < [tcl::mathfunc::min {*}$ys] || $cgy > [tcl::mathfunc::max {*}$ys]} { error "CG column misses $cgy" }
via3 20.86 $cgy
hw m4 $cgy 20.67 [expr {$cgx + 0.19}] 0.3
via1 $cgx $cgy
via2 $cgx $cgy
via3 $cgx $cgy
sq m3 $cgx $cgy 0.5

# VX: from the pair's gate track up to metal4 and across to the top plate
lassign [ctrack VX chC] x1 vxy x2
set vxc 5.37
via3 $vxc $vxy
hw m4 $vxy [expr {$vxc - 0.19}] [expr {$cs_x - 6.0}] 0.5
lab VX m4 [expr {$vxc + 1.0}] $vxy

# shield: metal5 over C_S and its VX strap, tied to VSS through a stack on the VSS column
lassign [ctrack VSS chB] x1 vsy x2
set vsc 4.53
via3 $vsc $vsy
sq m4 $vsc $vsy 1.6
sq via4 $vsc $vsy 1.18
r m5 [expr {$vsc - 0.8}] [expr {$cs_y - 6.7}] [expr {$cs_x + 5.57}] -0.35

# INT: C_MOS's gate to the plate's left margin, and the comparator-side column into the plate
set ints [expr {$cs_x - 7.18}]
via1 [expr {$cs_x - 3.7}] $cm_gy
hw m2 $cm_gy $ints [expr {$cs_x - 3.7}] 0.26
via2 $ints $cm_gy
lassign [ctrack INT chD] x1 y x2
vw m3 $intx [expr {$y - 0.185}] $cs_y 0.37
lab INT m3 $intx [expr {$cs_y - 6.6}]

# VSS of C_MOS down to the memory's tap line
vw m1 [expr {$mx - 1.2}] [expr {$my + $mem_top}] $cm_vss 0.3

# WRT: out of the comparator's track, down a metal3 jog, onto the foot of the memory's write line
lassign [ctrack WRT chF] x1 wy x2
set wx [expr {25.68 - $shift}]
set wtop [expr {$my - 0.6}]
hw m2 $wy $x2 $wx 0.26
via2 $wx $wy
vw m3 $wx $wy $wtop 0.3
via2 $wx $wtop
hw m2 $wtop $wx $mx 0.26
via1 $mx $wtop
lab WRT m2 [expr {$wx + 0.8}] $wtop

# VSS: the bottom row's tap over to the memory's VSS line
set mvss [expr {$mx - 1.2}]
mcon [expr {[dict get $R(RNB) x2] - 0.2}] $tap_nb
hw m1 $tap_nb [expr {[dict get $R(RNB) x2] - 0.2}] $mvss 0.29
vw m1 $mvss $tap_nb [expr {$my - 0.9}] 0.3
port VSS m1 [expr {$mvss - 0.7}] $tap_nb

# ports on the left: VDD on the p rows' tie, tracks run out to the edge
port VDD m1 [expr {[dict get $R(RPA) x1] + 0.2}] [expr {($tap_pa + $tap_pb) / 2.0}]
foreach {n ch} {VREF chC VBC chE RLAT chE FORCE chG} {
    lassign [ctrack $n $ch] x1 y x2
    hw m2 $y 0.2 $x1 0.26
    port $n m2 0.35 $y
}
foreach {n ch} {RAMP chD AZ chC AD chE DET chF VBDI chG} {
    lassign [ctrack $n $ch] x1 y x2
    hw m2 $y $x2 [expr {25.5 - $shift}] 0.26
    port $n m2 [expr {25.35 - $shift}] $y
}
lassign [ctrack VAB chF] x1 y x2
port VAB m2 $x1 $y
port VRST m2 30.5 -12.3
port RST_N m1 29.0 -12.04
lassign [ctrack EN chE] x1 y x2
hw m2 $y $x2 [expr {25.1 - $shift}] 0.26
port EN m2 [expr {25.0 - $shift}] $y
port RD m1 [expr {$mx + $mem_xr}] [expr {$my - 0.65}]
for {set i 0} {$i < 12} {incr i} {
    port BUS$i m2 [expr {$mx + $mem_right - 0.15}] [expr {$my + $i * $mem_pitch + 0.21}]
}

# magic's own rule check of each cell alone, then the views
foreach cell {kp_mem kp_comp kp_front kp_sample kp_pixel} {
    load $cell
    select top cell
    drc check
    drc catchup
    puts "$cell: [drc list count total] drc errors in magic"
}
load kp_pixel
writeall force
gds write kp_pixel
quit -noprompt
