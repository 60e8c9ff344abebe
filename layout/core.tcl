# beadriver core layout

# Lengths are in um. Devices come from the kit's generators without guard rings; the script draws
# the wells and tap rings around groups of them. Wiring: metal1 runs vertically, metal2 horizontally.
# Each device carries a metal2 bus over its diffusion for each of its nets, which runs out to a
# vertical metal1 line of that net in a channel beside it.

set out [file normalize [file join [file dirname [info script]] .. build layout]]
file mkdir $out
cd $out
# Start from an empty cell: a core.mag left on disk would be read back under the new drawing.
file delete -force core.mag
load core -force

# ---- Drawing helpers ----

proc um {v} { return [format %.3fum [expr {round($v * 200) / 200.0}]] }

proc at {x1 y1 x2 y2} { box [um $x1] [um $y1] [um $x2] [um $y2] }

proc rect {layer x1 y1 x2 y2} {
    at $x1 $y1 $x2 $y2
    paint $layer
}

# Draw via1 with its pads, centred on (x, y)
proc via1 {x y} {
    at [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    sky130::via1_draw
}

# Tap local interconnect up to metal2
proc tapvia {x y} {
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    via1 $x $y
}

# Draw a metal2 bus across, a metal1 line up
proc hbus {y x1 x2 {w 0.4}} {
    rect metal2 [expr {min($x1, $x2) - 0.2}] [expr {$y - $w / 2}] [expr {max($x1, $x2) + 0.2}] [expr {$y + $w / 2}]
}
proc vline {x y1 y2 {w 0.4} {ext 0.2}} {
    rect metal1 [expr {$x - $w / 2}] [expr {min($y1, $y2) - $ext}] [expr {$x + $w / 2}] [expr {max($y1, $y2) + $ext}]
}

# Label a net, numbering the ports
set portindex 0
proc netlabel {net layer x y {port 0}} {
    global portindex
    at [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $net c $layer
    if {$port} {
        port make [incr portindex]
    }
}

# ---- Devices ----

# Place one generated MOSFET with the lower-left corner of its box at (x, y). Returns the x of each
# source/drain strip (left to right), the diffusion's bottom and top, the gate pads' centre line and
# the box. The gate contacts are on top only. A pfet's box is its own n-well, 0.18 um round the diffusion.
proc mos {name type x y w l nf} {
    set p [sky130::sky130_fd_pr__${type}_defaults]
    foreach {key value} [list w $w l $l nf $nf guard 0 botc 0 topc 1] { dict set p $key $value }
    at $x $y $x $y
    magic::gencell sky130::sky130_fd_pr__$type $name {*}$p
    select cell $name
    lassign [lmap v [box values] {expr {$v * 0.005}}] x1 y1 x2 y2
    move e [um [expr {$x - $x1}]]
    move n [um [expr {$y - $y1}]]
    select clear
    set x2 [expr {$x2 - $x1 + $x}]
    set y2 [expr {$y2 - $y1 + $y}]
    set well [expr {[string match p* $type] ? 0.18 : 0.0}]
    set strips {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend strips [expr {$x + $well + 0.145 + $i * ($l + 0.29)}]
    }
    set bottom [expr {$y + $well + 0.13}]
    set pad [expr {$y2 - ($well > 0 ? 0.18 : 0.165)}]
    return [dict create strips $strips bottom $bottom top [expr {$bottom + $w}] pad $pad \
        box [list $x $y $x2 $y2]]
}

# Join a device's gate pads
proc gatebar {dev} {
    set strips [dict get $dev strips]
    set pad [dict get $dev pad]
    rect metal1 [expr {[lindex $strips 0] + 0.2}] [expr {$pad - 0.13}] [expr {[lindex $strips end] - 0.2}] [expr {$pad + 0.13}]
}

# Draw tap rings round a centre line
proc ptapring {x1 y1 x2 y2} {
    at $x1 $y1 $x2 $y2
    sky130::subconn_guard_draw
}
# Draw a straight tap across a well
proc tapline {contact diffusion x1 x2 y} {
    rect $contact $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    rect locali [expr {$x1 - 0.08}] [expr {$y - 0.085}] [expr {$x2 + 0.08}] [expr {$y + 0.085}]
    rect $diffusion [expr {$x1 - 0.06}] [expr {$y - 0.085}] [expr {$x2 + 0.06}] [expr {$y + 0.085}]
}
proc ptapline {x1 x2 y} { tapline psc psd $x1 $x2 $y }
proc nwellring {x1 y1 x2 y2} {
    at $x1 $y1 $x2 $y2
    sky130::nwell_draw
}

# ==== Stage 1: the input pair ====
# Two rows of ten single fingers, nfet_01v8_lvt 12.475/1.5 (each unit of 24.95 split in two).
# A and B are the drain units of XN1 (GATEA) and XN2 (GATEB), AS and BS their source units, which carry
# 0.68 of the offset weight and so sit in the centre as a cross-quad; D is a dummy. Every finger has
# its source on the left strip, so all carry current the same way. Each composite's centroid is at
# the array's centre in both x and y.
set X0 4.0
set Y0 4.0
set pairrows {
    {D A B A AS BS B A B D}
    {D B A B BS AS A B A D}
}
# finger kinds: source strip net, drain strip net, gate net
set fingernets {
    A  {INNER_A DRAINA GATEA}
    AS {TAIL INNER_A GATEA}
    B  {INNER_B DRAINB GATEB}
    BS {TAIL INNER_B GATEB}
    D  {TAIL TAIL TAIL}
}
set pairbus {TAIL INNER_A INNER_B DRAINA DRAINB}
# lines of stage 1, to the right of the rows
foreach net {DRAINA DRAINB INNER_A INNER_B TAIL GATEA GATEB} k {0 1 2 3 4 5 6} {
    set colx($net) [expr {$X0 + 27.4 + 0.9 * $k}]
}

# Draw a row of single fingers with its buses over the diffusion and its gate tracks above; the
# buses and tracks run right to their nets' lines. Returns the heights of the buses and tracks.
proc fingerrow {prefix type w l pitch x0 y0 kinds nets buses tracks} {
    global colx
    set i 0
    set devices {}
    foreach kind $kinds {
        set dev [mos $prefix$i $type [expr {$x0 + $i * $pitch}] $y0 $w $l 1]
        lappend devices $kind $dev
        incr i
    }
    set dev0 [lindex $devices 1]
    set bottom [dict get $dev0 bottom]
    set pad [dict get $dev0 pad]
    # Spread the buses over the diffusion
    set step [expr {($w - 2.0) / ([llength $buses] - 1)}]
    set k 0
    foreach net $buses {
        set busy($net) [expr {$bottom + 1.0 + $k * $step}]
        hbus $busy($net) [lindex [dict get $dev0 strips] 0] $colx($net)
        via1 $colx($net) $busy($net)
        incr k
    }
    # Run the gate tracks above
    set k 0
    foreach net $tracks {
        set gatey($net) [expr {$pad + 0.75 + 0.7 * $k}]
        hbus $gatey($net) [lindex [dict get $dev0 strips] 0] $colx($net)
        via1 $colx($net) $gatey($net)
        incr k
    }
    foreach {kind dev} $devices {
        lassign [dict get $nets $kind] source drain gate
        lassign [dict get $dev strips] xs xd
        via1 $xs $busy($source)
        via1 $xd $busy($drain)
        if {$source eq $drain && $drain eq $gate} {
            # Tie the dummy's gate and strips
            rect metal1 [expr {$xs - 0.115}] [expr {[dict get $dev top] - 0.3}] [expr {$xd + 0.115}] [expr {$pad + 0.115}]
        } else {
            set xg [expr {($xs + $xd) / 2}]
            vline $xg $pad $gatey($gate) 0.26 0
            via1 $xg $gatey($gate)
        }
    }
    foreach net $tracks { set busy(gate_$net) $gatey($net) }
    return [array get busy]
}

set rowpitch 16.25
foreach kinds $pairrows r {0 1} {
    set pairrow($r) [fingerrow pair${r}_ nfet_01v8_lvt 12.475 1.5 2.7 $X0 [expr {$Y0 + $r * $rowpitch}] \
        $kinds $fingernets $pairbus {GATEA GATEB}]
}
# Join the rows
array set b0 $pairrow(0)
array set b1 $pairrow(1)
foreach net {INNER_A INNER_B TAIL} {
    vline $colx($net) $b0($net) $b1($net)
}
foreach net {GATEA GATEB} {
    vline $colx($net) $b0(gate_$net) $b1(gate_$net)
}
foreach net {DRAINA DRAINB} {
    vline $colx($net) $b0($net) $b1($net)
}
# Tap the p-well at TAIL
set ring [list [expr {$X0 - 0.9}] [expr {$Y0 - 0.9}] [expr {$X0 + 33.6}] [expr {$Y0 + 31.6}]]
ptapring {*}$ring
# A tap between the rows keeps every finger within 15 um of a tap.
ptapline [lindex $ring 0] [lindex $ring 2] [expr {$Y0 + 15.3}]
rect mcon [expr {$colx(TAIL) - 0.085}] [expr {[lindex $ring 1] - 0.085}] [expr {$colx(TAIL) + 0.085}] [expr {[lindex $ring 1] + 0.085}]
vline $colx(TAIL) [lindex $ring 1] $b0(TAIL)
# Isolate the island in deep n-well
set pairdnw [list [expr {[lindex $ring 0] - 2.15}] [expr {[lindex $ring 1] - 2.15}] [expr {[lindex $ring 2] + 2.15}] [expr {[lindex $ring 3] + 2.15}]]
at {*}$pairdnw
sky130::deep_nwell_draw

# ==== Stage 1: the mirror load ====
# The same pattern in four rows of pfet_01v8_lvt fingers, 8.36/0.8 (each unit of 33.44 split in four), in
# an n-well at VDD at least 4.5 um from the island's deep n-well. P and Q are the drain units of XP1
# (drain LOADA) and XP2 (drain LOADB), PS and QS their source units; the dummies are off at VDD. Both
# gates are on MIRROR, and the drain chopper makes one of the two the diode.
set loadrows {
    {D P Q P PS QS Q P Q D}
    {D Q P Q QS PS P Q P D}
    {D P Q P PS QS Q P Q D}
    {D Q P Q QS PS P Q P D}
}
set loadnets {
    P  {INNER_P1 LOADA MIRROR}
    PS {VDD INNER_P1 MIRROR}
    Q  {INNER_P2 LOADB MIRROR}
    QS {VDD INNER_P2 MIRROR}
    D  {VDD VDD VDD}
}
foreach net {LOADA LOADB INNER_P1 INNER_P2 VDD MIRROR} k {0 1 2 3 4 5} {
    set colx($net) [expr {$X0 + 27.4 + 0.9 * $k}]
}
set L0 [expr {[lindex $pairdnw 3] + 4.5 + 1.2}]
foreach kinds $loadrows r {0 1 2 3} {
    set loadrow($r) [fingerrow load${r}_ pfet_01v8_lvt 8.36 0.8 2.4 $X0 [expr {$L0 + $r * 11.2}] \
        $kinds $loadnets {VDD INNER_P1 INNER_P2 LOADA LOADB} {MIRROR}]
}
array set c0 $loadrow(0)
array set ctop $loadrow(3)
foreach net {INNER_P1 INNER_P2 VDD} {
    vline $colx($net) $c0($net) $ctop($net)
}

# ==== Stage 1: crossings to the spine ====
# The pair's lines rise and the load's fall into the gap between the island and the load, where each
# net of stage 1 crosses to the spine on its own metal2 track.
set gapy [expr {[lindex $pairdnw 3] + 0.75}]
foreach net {DRAINA DRAINB GATEA GATEB LOADA LOADB MIRROR} k {0 1 2 3 4 5 6} {
    set crossy($net) [expr {$gapy + 0.7 * $k}]
}
foreach net {DRAINA DRAINB} {
    vline $colx($net) $b1($net) $crossy($net)
}
foreach net {GATEA GATEB} {
    vline $colx($net) $b1(gate_$net) $crossy($net)
}
foreach net {LOADA LOADB} {
    vline $colx($net) $crossy($net) $ctop($net)
}
vline $colx(MIRROR) $crossy(MIRROR) $ctop(gate_MIRROR)
# Tap the n-well at VDD, round the fingers' boxes (1.74 x 9.17 um) and the top row's gate track
set loadring [list [expr {$X0 - 0.9}] [expr {$L0 - 0.9}] [expr {$X0 + 9 * 2.4 + 1.74 + 0.9}] \
    [expr {$L0 + 3 * 11.2 + 9.17 + 1.35}]]
nwellring {*}$loadring
foreach r {0 1 2 3} {
    array set row $loadrow($r)
    tapvia [lindex $loadring 2] $row(VDD)
}

# ==== Spine ====
# Vertical metal1 lines of the nets that join the stages, between stage 1 and the devices of stages 2
# and 3. Stage 1's nets come first, so that the input chopper's buses from the left cross no bus of the
# bands on the right. OUT1, GN and GP sit at the far end from the supplies and VOUT.
set spinenets {DRAINA DRAINB LOADA LOADB GATEA GATEB MIRROR INP INN IN0 IN1 DRAIN0B DRAIN1B CASCODEA CASCODEB
    INPUTA INPUTB PCAS VDD VSS NBIAS NCAS PBIAS PD ENL VOUT Z INNER REFP REFN REFPM REFNM BIASP BIASN FLOATPM
    FLOATNM SINK PLOCAL SIGNAL INNER2A INNER2B TAIL GN GP OUT1}
# The tail sits between the island and the spine.
set tailx [expr {[lindex $pairdnw 2] + 1.9}]
set spinex [expr {$tailx + 1.58 + 2.1}]
foreach net $spinenets {
    set linex($net) $spinex
    set spinex [expr {$spinex + 1.0}]
}
set BX [expr {$spinex + 1.5}]
# Note each spine via
proc spinevia {net y} {
    global linex spiney
    via1 $linex($net) $y
    lappend spiney($net) $y
}

# ==== Sizes ====
# Device type, total width, length and fingers of each device drawn in a band, as in the schematics.
# Stage 2's diode and mirror are drawn in halves, and its input in halves of the composite's units.
array set size {
    tail     {nfet_01v8 3.36 1 1}
    sink2    {nfet_01v8 1.68 1 1}
    sinkcas2 {nfet_01v8 6.72 1 2}
    feed2    {nfet_01v8 1.68 1 1}
    diode2   {nfet_01v8 6.72 4 1}
    mirror2  {nfet_01v8 6.72 4 1}
    source2  {pfet_01v8 63.75 2 4}
    local2   {pfet_01v8 63.75 2 4}
    input2   {pfet_01v8_lvt 16.72 0.8 2}
    mz       {nfet_01v8_lvt 3.2 0.5 1}
    gnoff    {nfet_01v8 3 0.5 1}
    invn     {nfet_01v8 3 0.5 1}
    biasnoff {nfet_01v8 3 0.5 1}
    invp     {pfet_01v8 2 0.5 1}
    gpoff    {pfet_01v8 2 0.5 1}
    biaspoff {pfet_01v8 2 0.5 1}
    out1off  {pfet_01v8 2 0.5 1}
    chopwide {nfet_01v8_lvt 37.2 0.35 6}
    chopnarrow {nfet_01v8_lvt 11.2 0.35 2}
    drainsw  {pfet_01v8_lvt 26.8 0.35 4}
    cascode  {pfet_01v8_lvt 11.64 0.35 2}
}
# Stage 3
array set size {
    outp     {pfet_01v8_lvt 174.5 0.35 25}
    refp1    {pfet_01v8_lvt 6.98 0.35 1}
    refp2s   {pfet_01v8_lvt 27.92 0.35 4}
    refp2d   {pfet_01v8_lvt 27.92 0.35 4}
    floatps  {pfet_01v8_lvt 55.84 0.35 8}
    floatpd  {pfet_01v8_lvt 55.84 0.35 8}
    source3  {pfet_01v8_lvt 4.76 1 1}
    outn     {nfet_01v8_lvt 140.75 0.5 25}
    refn1    {nfet_01v8_lvt 5.63 0.5 1}
    refn2s   {nfet_01v8_lvt 11.26 0.5 2}
    refn2d   {nfet_01v8_lvt 11.26 0.5 2}
    floatns  {nfet_01v8_lvt 22.52 0.5 4}
    floatnd  {nfet_01v8_lvt 22.52 0.5 4}
    sink3    {nfet_01v8 1.68 1 1}
}

# A band is a row of devices, left to right from x. Each spec is
#   size source drain gate diode [gap before the device]
# with the source on the even strips. Every source and drain net gets a bus over the diffusion and
# each gate net a track at or above the gate pads, all running to the spine. A diode joins its gate
# bar to its drains. Nets in extra get a bus with no strip on it, to tap a well. Devices of one band
# may differ in finger width: the buses stay over the narrowest and the tracks above the highest pad.
proc band {x y specs {extra {}}} {
    global linex size count
    set devs {}
    foreach spec $specs {
        lassign $spec key source drain gate diode gap
        lassign $size($key) type width length fingers
        if {$gap ne ""} { set x [expr {$x - 1.0 + $gap}] }
        set finger [expr {round($width / $fingers * 200) / 200.0}]
        set dev [mos ${key}_[incr count($key)] $type $x $y $finger $length $fingers]
        dict set dev nets [list $source $drain $gate $diode]
        lappend devs $dev
        set x [expr {[lindex [dict get $dev box] 2] + 1.0}]
    }
    set first [lindex $devs 0]
    set pad [tcl::mathfunc::max {*}[lmap dev $devs {dict get $dev pad}]]
    # Assign the gate tracks
    set tracks {}
    foreach dev $devs {
        lassign [dict get $dev nets] source drain gate diode
        if {!$diode && [lsearch $tracks $gate] < 0} { lappend tracks $gate }
    }
    foreach net $tracks k [lsearch -all $tracks *] {
        set gatey($net) [expr {$pad + 0.7 * $k}]
    }
    # Assign the buses
    set buses {}
    foreach dev $devs {
        lassign [dict get $dev nets] source drain gate diode
        foreach net [list $source $drain] {
            if {$net eq $drain && $diode && [info exists gatey($gate)]} continue
            if {[lsearch $buses $net] < 0} { lappend buses $net }
        }
    }
    lappend buses {*}$extra
    set bottom [dict get $first bottom]
    set top [tcl::mathfunc::min {*}[lmap dev $devs {dict get $dev top}]]
    set n [llength $buses]
    set step [expr {$n > 1 ? ($top - $bottom - 0.8) / ($n - 1) : 0}]
    foreach net $buses k [lsearch -all $buses *] {
        set busy($net) [expr {$bottom + 0.4 + $k * $step}]
        set busend($net) [expr {$x - 1.0}]
    }
    foreach dev $devs {
        lassign [dict get $dev nets] source drain gate diode
        set strips [dict get $dev strips]
        set devpad [dict get $dev pad]
        foreach xs $strips i [lsearch -all $strips *] {
            set net [expr {$i % 2 ? $drain : $source}]
            if {[info exists busy($net)] && !($net eq $drain && $diode && [info exists gatey($gate)])} {
                via1 $xs $busy($net)
                if {![info exists last($net)] || $xs > $last($net)} { set last($net) $xs }
                if {![info exists leftmost($net)] || $xs < $leftmost($net)} { set leftmost($net) $xs }
            }
        }
        gatebar $dev
        set xg [expr {([lindex $strips 0] + [lindex $strips 1]) / 2}]
        if {[info exists gatey($gate)]} {
            if {$gatey($gate) > $devpad} { vline $xg $devpad $gatey($gate) 0.26 0 }
            via1 $xg $gatey($gate)
            if {![info exists last($gate)] || $xg > $last($gate)} { set last($gate) $xg }
            if {![info exists leftmost($gate)] || $xg < $leftmost($gate)} { set leftmost($gate) $xg }
        }
        if {$diode} {
            # Join the drains to the gate
            set devtop [dict get $dev top]
            foreach xs $strips i [lsearch -all $strips *] {
                if {$i % 2} {
                    rect metal1 [expr {$xs - 0.115}] [expr {$devtop - 0.3}] [expr {$xs + 0.115}] [expr {$devpad + 0.13}]
                    rect metal1 [expr {min($xs, $xg)}] [expr {$devpad - 0.13}] [expr {max($xs, $xg)}] [expr {$devpad + 0.13}]
                }
            }
        }
    }
    # A band left of the spine runs its buses from its leftmost strip
    foreach net $buses {
        set end [expr {[info exists last($net)] ? $last($net) : $busend($net)}]
        if {[info exists leftmost($net)] && $leftmost($net) < $linex($net)} { set end $leftmost($net) }
        hbus $busy($net) $linex($net) $end
        spinevia $net $busy($net)
    }
    foreach net $tracks {
        set end [expr {$leftmost($net) < $linex($net) ? $leftmost($net) : $last($net)}]
        hbus $gatey($net) $linex($net) $end
        spinevia $net $gatey($net)
    }
    set result [dict create devs $devs pad $pad top [expr {$pad + 0.7 * max(0, [llength $tracks] - 1) + 0.2}] \
        bottom [lindex [dict get $first box] 1] right [expr {$x - 1.0}]]
    foreach net $buses { dict set result bus_$net $busy($net) }
    return $result
}

# ==== Stage 1: the tail, beside the island ====
# Its TAIL bus is level with the island's lower TAIL bus, which runs through it to the spine.
proc tapbus {band net x} {
    tapvia $x [dict get $band bus_$net]
}
set tailband [band $tailx [expr {$b0(TAIL) - 0.13 - 2.96}] {{tail VSS TAIL NBIAS 0}}]
lassign [dict get [lindex [dict get $tailband devs] 0] box] x1 y1 x2 y2
set tailring [list [expr {$x1 - 0.9}] [expr {$y1 - 0.9}] [expr {$x2 + 0.9}] [expr {$y2 + 0.9}]]
ptapring {*}$tailring
tapbus $tailband VSS [lindex $tailring 2]

# ==== Stages 2 and 3: NMOS in the substrate, tapped at VSS ====
set y 2.0
set nbands {}
foreach specs {
    {{sink2 VSS SINK NBIAS 0} {sink2 VSS SINK NBIAS 0}}
    {{sinkcas2 SINK GN NCAS 0}}
    {{feed2 VSS PLOCAL NBIAS 0}}
    {{sink3 VSS BIASP NBIAS 0}}
    {{diode2 VSS SIGNAL SIGNAL 1} {mirror2 VSS GN SIGNAL 0} {mirror2 VSS GN SIGNAL 0} {diode2 VSS SIGNAL SIGNAL 1}}
    {{refn1 VSS REFN REFN 1} {outn VSS VOUT GN 0}}
    {{mz INNER Z VDD 0}}
    {{gnoff VSS GN PD 0} {invn VSS ENL PD 0} {biasnoff VSS BIASN PD 0}}
} {
    set b [band $BX $y $specs]
    lappend nbands $b
    set y [expr {[dict get $b top] + 1.0}]
}
set right [tcl::mathfunc::max {*}[lmap b $nbands {dict get $b right}]]
set nring [list [expr {$BX - 0.9}] 1.1 [expr {$right + 0.9}] [expr {$y - 0.1}]]
ptapring {*}$nring
foreach b $nbands {
    if {[dict exists $b bus_VSS]} { tapbus $b VSS [lindex $nring 0] }
}

# Draw a ring's box round two devices of a band, with a margin
proc pairbox {first second margin} {
    lassign [dict get $first box] x1 y1 - ya
    lassign [dict get $second box] - yb x2 y2
    return [list [expr {$x1 - $margin}] [expr {min($y1, $yb) - $margin}] [expr {$x2 + $margin}] \
        [expr {max($ya, $y2) + $margin}]]
}

# ==== Stage 3: the floating NMOS and its reference diode ====
# Two p-well pockets in one deep n-well, at GN and at REFN, parted by n-well; the reference diode
# sits beside the floating device in the same orientation and finger width. Each is a stack of two
# segments on one gate, source segment first.
set y [expr {[lindex $nring 3] + 4.0}]
set dband [band [expr {$BX + 2.2}] $y {
    {refn2s REFN REFNM BIASN 0}
    {refn2d REFNM BIASN BIASN 1}
    {floatns GN FLOATNM BIASN 0 4.4}
    {floatnd FLOATNM GP BIASN 0}
} {VDD}]
lassign [dict get $dband devs] refn2s refn2d floatns floatnd
foreach pair [list [list $refn2s $refn2d] [list $floatns $floatnd]] net {REFN GN} {
    set pocket [pairbox {*}$pair 0.9]
    ptapring {*}$pocket
    tapbus $dband $net [lindex $pocket 0]
    lappend pockets $pocket
}
set dnw2 [list [expr {[lindex $pockets 0 0] - 2.15}] [expr {min([lindex $pockets 0 1], [lindex $pockets 1 1]) - 2.15}] \
    [expr {[lindex $pockets 1 2] + 2.15}] [expr {max([lindex $pockets 0 3], [lindex $pockets 1 3]) + 2.15}]]
at {*}$dnw2
sky130::deep_nwell_draw
# Part the pockets with n-well
set mid [expr {([lindex $pockets 0 2] + [lindex $pockets 1 0]) / 2}]
rect nwell [expr {$mid - 0.6}] [lindex $dnw2 1] [expr {$mid + 0.6}] [lindex $dnw2 3]
tapbus $dband VDD [expr {[lindex $dnw2 0] - 0.03}]

# ==== Stage 3: the floating PMOS and its reference diode, each in its own n-well ====
# Beside the deep n-well of their NMOS twins, 4.5 um from it, so that GN and GP stay short
set y [expr {[lindex $dnw2 3] + 0.4 + 4.5 + 0.265 + 0.9}]
set gband [band $BX $y {
    {refp2s REFP REFPM BIASP 0}
    {refp2d REFPM BIASP BIASP 1}
    {floatps GP FLOATPM BIASP 0 4.0}
    {floatpd FLOATPM GN BIASP 0}
}]
lassign [dict get $gband devs] refp2s refp2d floatps floatpd
foreach pair [list [list $refp2s $refp2d] [list $floatps $floatpd]] net {REFP GP} {
    set well [pairbox {*}$pair 0.9]
    nwellring {*}$well
    tapbus $gband $net [lindex $well 0]
    lappend welltops [lindex $well 3]
}
set gtop [expr {[tcl::mathfunc::max {*}$welltops] + 0.265}]

# ==== Stages 2 and 3: PMOS in an n-well at VDD ====
# GP's devices first, nearest the floating pair. Stage 2's source into GP: the four units and their
# diode interdigitated, the diode in the middle.
set pspecs {
    {{source2 VDD GP PLOCAL 0} {source2 VDD GP PLOCAL 0} {local2 VDD PLOCAL PLOCAL 1}
     {source2 VDD GP PLOCAL 0} {source2 VDD GP PLOCAL 0}}
    {{refp1 VDD REFP REFP 1} {outp VDD VOUT GP 0}}
    {{source3 VDD BIASN PBIAS 0}}
}
# Stage 2's input, XP1 and XP2, as the load's pattern in two rows of half units: A and B are halves of
# their drain units, AS and BS of their source units, crossed in the centre.
set inputnets {A {INNER2A INPUTA} AS {VDD INNER2A} B {INNER2B INPUTB} BS {VDD INNER2B}}
foreach kinds {{A B A AS BS B A B} {B A B BS AS A B A}} {
    lappend pspecs [lmap kind $kinds {list input2 {*}[dict get $inputnets $kind] OUT1 0}]
}
lappend pspecs {{invp VDD ENL PD 0} {gpoff VDD GP ENL 0}} {{biaspoff VDD BIASP ENL 0} {out1off VDD OUT1 ENL 0}}
# The four PCAS cascodes of stage 1's load and stage 2's input alike in one band, then stage 1's drain
# choppers: the pair's switches, then the load's
lappend pspecs {{cascode LOADA CASCODEA PCAS 0} {cascode LOADB CASCODEB PCAS 0} {cascode INPUTA SIGNAL PCAS 0}
    {cascode INPUTB SIGNAL PCAS 0}}
lappend pspecs {{drainsw OUT1 DRAINA DRAIN0B 0} {drainsw MIRROR DRAINB DRAIN0B 0} {drainsw MIRROR DRAINA DRAIN1B 0}
    {drainsw OUT1 DRAINB DRAIN1B 0} {drainsw MIRROR CASCODEA DRAIN0B 0} {drainsw OUT1 CASCODEB DRAIN0B 0}
    {drainsw OUT1 CASCODEA DRAIN1B 0} {drainsw MIRROR CASCODEB DRAIN1B 0}}

set y [expr {$gtop + 1.27 + 0.265 + 0.9}]
set pbands {}
foreach specs $pspecs {
    set b [band $BX $y $specs]
    lappend pbands $b
    set y [expr {[dict get $b top] + 1.0}]
    # An n-tap between bands keeps every finger within 15 um of a tap.
    lappend taplines $y
    set y [expr {$y + 1.0}]
}
set right [tcl::mathfunc::max {*}[lmap b $pbands {dict get $b right}]]
set pring [list [expr {$BX - 0.9}] [expr {[dict get [lindex $pbands 0] bottom] - 0.9}] [expr {$right + 0.9}] [expr {$y - 1.1}]]
nwellring {*}$pring
foreach ty [lrange $taplines 0 end-1] {
    tapline nsc nsd [lindex $pring 0] [lindex $pring 2] $ty
}
foreach b $pbands {
    if {[dict exists $b bus_VDD]} { tapbus $b VDD [lindex $pring 0] }
}


# ==== Miller capacitors on metal3 and metal4 ====
# Placed over the spine and stages 2 and 3, clear of the input pair. The top plates (metal4) are
# OUT1 and Z, the bottom plates (metal3) VOUT. Each plate comes down to metal2 through a tab.
proc mim {name w l nx ny x y} {
    set p [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
    foreach {key value} [list w $w l $l nx $nx ny $ny] { dict set p $key $value }
    at $x $y $x $y
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name {*}$p
    select cell $name
    lassign [lmap v [box values] {expr {$v * 0.005}}] x1 y1 x2 y2
    move e [um [expr {$x - $x1}]]
    move n [um [expr {$y - $y1}]]
    select clear
    return [list [expr {$x + ($x2 - $x1) / 2}] [expr {$y + ($y2 - $y1) / 2}] [expr {$x + $x2 - $x1}]]
}
# Step metal4 down to metal2
proc m4tom2 {x y} {
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal3 [expr {$x - 0.25}] [expr {$y - 1.05}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    m3tom2 $x [expr {$y - 0.7}]
}
proc m3tom2 {x y} {
    at [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    sky130::via2_draw
}

# Cm1: 2 x 2 plates of 24 x 24 um
lassign [mim cm1 24 24 2 2 [expr {$linex([lindex $spinenets 0]) - 1.0}] [expr {[lindex $dnw2 3] + 0.5}]] cx cy cm1right
# Join the top plates below
foreach sx {-14.52 12.54} {
    rect metal4 [expr {$cx + $sx}] [expr {$cy - 26.6}] [expr {$cx + $sx + 0.52}] [expr {$cy - 25.5}]
}
rect metal4 [expr {$cx - 14.52}] [expr {$cy - 27.2}] [expr {$cx + 13.06}] [expr {$cy - 26.0}]
# Join the bottom plates across
foreach sy {-20 18} {
    rect metal3 [expr {$cx - 0.7}] [expr {$cy + $sy}] [expr {$cx + 0.7}] [expr {$cy + $sy + 2}]
}
set cm1top [list [expr {$cx + 8.0}] [expr {$cy - 26.6}]]
rect metal3 [expr {$cx - 8.0}] [expr {$cy - 28.8}] [expr {$cx - 7.0}] [expr {$cy - 24.9}]
set cm1bottom [list [expr {$cx - 7.5}] [expr {$cy - 28.4}]]
m4tom2 {*}$cm1top
set y [expr {[lindex $cm1top 1] - 0.7}]
hbus $y [lindex $cm1top 0] $linex(OUT1)
spinevia OUT1 $y
m3tom2 {*}$cm1bottom
hbus [lindex $cm1bottom 1] [lindex $cm1bottom 0] $linex(VOUT)
spinevia VOUT [lindex $cm1bottom 1]

# Cm2: a column of two 22 x 22 um plates, which the generator joins, beside the output NMOS and the
# nulling NMOS and clear of Cm1. Their VOUT and Z buses reach the lower plate from the left.
foreach b $nbands {
    if {[dict exists $b bus_VOUT]} { set outnband $b }
    if {[dict exists $b bus_Z]} { set mzband $b }
}
set yv [dict get $outnband bus_VOUT]
set yz [dict get $mzband bus_Z]
set x [expr {max([lindex $nring 2], $cm1right) + 2.5}]
mim cm2 22 22 1 2 $x [expr {($yv + $yz) / 2 - 11.8}]
set xt [expr {$x - 1.67}]
rect metal4 [expr {$xt - 0.3}] [expr {$yz + 0.4}] [expr {$x + 0.93}] [expr {$yz + 1.0}]
m4tom2 $xt [expr {$yz + 0.7}]
hbus $yz [lindex [dict get [lindex [dict get $mzband devs] 0] strips] 0] $xt
rect metal3 [expr {$xt - 0.3}] [expr {$yv - 0.3}] [expr {$x + 0.43}] [expr {$yv + 0.3}]
m3tom2 $xt $yv
hbus $yv [lindex [dict get [lindex [dict get $outnband devs] 1] strips] 0] $xt

# ==== Stage 1: the input chopper, above the load ====
# Four lvt NMOS switches in a p-tap ring, the wide pair on the INP side. Their buses run right to the
# spine, clear of stage 1's lines, and only stage 1's nets, first on the spine, are on them.
set chopn [band [expr {$X0 + 0.9}] [expr {[lindex $loadring 3] + 3.0}] {{chopwide INP GATEA IN0 0}
    {chopnarrow INN GATEB IN0 0} {chopnarrow INN GATEA IN1 0} {chopwide INP GATEB IN1 0}}]
lassign [dict get [lindex [dict get $chopn devs] 0] box] x1 y1
set chopring [list [expr {$x1 - 0.9}] [expr {$y1 - 0.9}] [expr {[dict get $chopn right] + 0.9}] [expr {[dict get $chopn top] + 0.9}]]
ptapring {*}$chopring

# ==== Stage 1 to the spine ====
foreach net {DRAINA DRAINB GATEA GATEB LOADA LOADB MIRROR} {
    hbus $crossy($net) $colx($net) $linex($net)
    via1 $colx($net) $crossy($net)
    spinevia $net $crossy($net)
}
# Take TAIL and VDD across
hbus $b0(TAIL) $colx(TAIL) $linex(TAIL)
spinevia TAIL $b0(TAIL)
hbus $c0(VDD) $colx(VDD) $linex(VDD)
spinevia VDD $c0(VDD)
# Tie the island's ring to VDD
set y [expr {$Y0 + 15.3}]
hbus $y [expr {[lindex $pairdnw 2] + 0.03}] $linex(VDD)
tapvia [expr {[lindex $pairdnw 2] + 0.03}] $y
spinevia VDD $y

# ==== Spine lines ====
foreach net $spinenets {
    set ys [lsort -real $spiney($net)]
    vline $linex($net) [lindex $ys 0] [lindex $ys end] [expr {$net in {VDD VSS} ? 0.8 : 0.4}]
}

# ==== Labels ====
# Label the ports in order, then the probed nets
foreach net {VDD VSS} {
    netlabel $net metal1 $linex($net) [lindex [lsort -real $spiney($net)] 0] 1
}
foreach net {INP INN VOUT NBIAS NCAS PBIAS PCAS PD GN INNER IN0 IN1 DRAIN0B DRAIN1B} {
    netlabel $net metal1 $linex($net) [lindex [lsort -real $spiney($net)] 0] 1
}
foreach net {OUT1 GP Z TAIL BIASP BIASN MIRROR DRAINA DRAINB LOADA LOADB GATEA GATEB CASCODEA CASCODEB} {
    netlabel $net metal1 $linex($net) [lindex [lsort -real $spiney($net)] 0]
}

# ==== Write ====
select top cell
gds write core.gds
puts "core: [lmap v [box values] {expr {$v * 0.005}}] um"
