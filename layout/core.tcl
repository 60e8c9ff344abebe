# beadriver core layout
#
# Lengths are in um. Devices come from the kit's generators without guard rings; the script draws
# the wells and tap rings around groups of them. Wiring: metal1 runs vertically, metal2 horizontally.
# Each device carries a metal2 bus over its diffusion for each of its nets, which runs out to a
# vertical metal1 line of that net in a channel beside it.

set out [file normalize [file join [file dirname [info script]] .. build layout]]
file mkdir $out
cd $out
load core -force


# ---- Drawing helpers ----

proc um {v} { return [format %.3fum [expr {round($v * 200) / 200.0}]] }

proc at {x1 y1 x2 y2} { box [um $x1] [um $y1] [um $x2] [um $y2] }

proc rect {layer x1 y1 x2 y2} {
    at $x1 $y1 $x2 $y2
    paint $layer
}

# via1 centred on (x, y), with its metal1 and metal2 pads
proc via1 {x y} {
    at [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    sky130::via1_draw
}

# local-interconnect tap to metal2: mcon under via1
proc tapvia {x y} {
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    via1 $x $y
}

# horizontal metal2 bus and vertical metal1 line, 0.4 wide unless given
proc hbus {y x1 x2 {w 0.4}} {
    rect metal2 [expr {min($x1, $x2) - 0.2}] [expr {$y - $w / 2}] [expr {max($x1, $x2) + 0.2}] [expr {$y + $w / 2}]
}
proc vline {x y1 y2 {w 0.4} {ext 0.2}} {
    rect metal1 [expr {$x - $w / 2}] [expr {min($y1, $y2) - $ext}] [expr {$x + $w / 2}] [expr {max($y1, $y2) + $ext}]
}

# label a net on metal; ports also get their index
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
        box [list $x $y $x2 $y2] l $l]
}

# Join a device's gate pads with one metal1 bar
proc gatebar {dev} {
    set strips [dict get $dev strips]
    set pad [dict get $dev pad]
    rect metal1 [expr {[lindex $strips 0] + 0.2}] [expr {$pad - 0.115}] [expr {[lindex $strips end] - 0.2}] [expr {$pad + 0.115}]
}

# Connect strips to a bus at height y: via1 on every strip whose index is in the list
proc strapvias {dev y indices} {
    foreach i $indices {
        via1 [lindex [dict get $dev strips] $i] $y
    }
}

# every second strip index from a start
proc everyother {dev start} {
    set n [llength [dict get $dev strips]]
    set list {}
    for {set i $start} {$i < $n} {incr i 2} { lappend list $i }
    return $list
}

# Tap rings: the box is the ring's centre line
proc ptapring {x1 y1 x2 y2} {
    at $x1 $y1 $x2 $y2
    sky130::subconn_guard_draw
}
# straight p-tap across a well, centred on y
proc ptapline {x1 x2 y} {
    at $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    sky130::subconn_draw
}
proc nwellring {x1 y1 x2 y2} {
    at $x1 $y1 $x2 $y2
    sky130::nwell_draw
}

# ==== Stage 1: the input pair ====
# Two rows of ten single fingers, nfet_01v8_lvt 12.475/1.5 (each unit of 24.95 split in two).
# A and B are the drain units of XN1 (INP) and XN2 (INN), AS and BS their source units, which carry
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
    A  {INNER_A OUT1 INP}
    AS {TAIL INNER_A INP}
    B  {INNER_B MIRROR INN}
    BS {TAIL INNER_B INN}
    D  {TAIL TAIL TAIL}
}
set pairbus {TAIL INNER_A INNER_B OUT1 MIRROR}
set pairlines {OUT1 MIRROR INNER_A INNER_B TAIL INP INN}
foreach net $pairlines k {0 1 2 3 4 5 6} {
    set linex($net) [expr {$X0 + 27.4 + 0.9 * $k}]
}

# Draw a row of single fingers with its buses over the diffusion and its gate tracks above;
# the buses and tracks run right to their nets' lines. Returns the list of tracks and buses.
proc fingerrow {prefix type w l pitch x0 y0 kinds nets buses tracks} {
    global linex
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
    set xend [lindex [dict get [lindex $devices end] strips] end]
    # buses over the diffusion, spread over its width
    set step [expr {($w - 2.0) / ([llength $buses] - 1)}]
    set k 0
    foreach net $buses {
        set busy($net) [expr {$bottom + 1.0 + $k * $step}]
        hbus $busy($net) [lindex [dict get $dev0 strips] 0] $linex($net)
        via1 $linex($net) $busy($net)
        incr k
    }
    # gate tracks above the pads
    set k 0
    foreach net $tracks {
        set gatey($net) [expr {$pad + 0.75 + 0.7 * $k}]
        hbus $gatey($net) [lindex [dict get $dev0 strips] 0] $linex($net)
        via1 $linex($net) $gatey($net)
        incr k
    }
    foreach {kind dev} $devices {
        lassign [dict get $nets $kind] source drain gate
        lassign [dict get $dev strips] xs xd
        via1 $xs $busy($source)
        via1 $xd $busy($drain)
        if {$source eq $drain && $drain eq $gate} {
            # dummy: gate pad joined to both strips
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
        $kinds $fingernets $pairbus {INP INN}]
}
# lines joining the rows
array set b0 $pairrow(0)
array set b1 $pairrow(1)
foreach net {INNER_A INNER_B TAIL} {
    vline $linex($net) $b0($net) $b1($net)
}
foreach net {INP INN} {
    vline $linex($net) $b0(gate_$net) $b1(gate_$net)
}
# p-well tap ring at TAIL, inside the deep n-well
set ring [list [expr {$X0 - 0.9}] [expr {$Y0 - 0.9}] [expr {$X0 + 33.6}] [expr {$Y0 + 31.6}]]
ptapring {*}$ring
# a tap between the rows keeps every finger within 15 um of a tap
ptapline [lindex $ring 0] [lindex $ring 2] [expr {$Y0 + 15.3}]
rect mcon [expr {$linex(TAIL) - 0.085}] [expr {[lindex $ring 1] - 0.085}] [expr {$linex(TAIL) + 0.085}] [expr {[lindex $ring 1] + 0.085}]
vline $linex(TAIL) [lindex $ring 1] $b0(TAIL)
# the island's deep n-well, its n-well ring at VDD
set pairdnw [list [expr {[lindex $ring 0] - 2.15}] [expr {[lindex $ring 1] - 2.15}] [expr {[lindex $ring 2] + 2.15}] [expr {[lindex $ring 3] + 2.15}]]
at {*}$pairdnw
sky130::deep_nwell_draw

# ==== Stage 1: the mirror load ====
# The same pattern of pfet_01v8 fingers, 8.795/0.5 (each unit of 17.59 split in two), in an n-well at
# VDD at least 4.5 um from the island's deep n-well. P and Q are the drain units of XP1 (the diode,
# drain MIRROR) and XP2 (drain OUT1), PS and QS their source units; the dummies are off at VDD.
set loadrows {
    {D P Q P PS QS Q P Q D}
    {D Q P Q QS PS P Q P D}
}
set loadnets {
    P  {INNER_P1 MIRROR MIRROR}
    PS {VDD INNER_P1 MIRROR}
    Q  {INNER_P2 OUT1 MIRROR}
    QS {VDD INNER_P2 MIRROR}
    D  {VDD VDD VDD}
}
foreach net {INNER_P1 INNER_P2 VDD} k {2 3 4} {
    set linex($net) [expr {$X0 + 27.4 + 0.9 * $k}]
}
set L0 [expr {[lindex $pairdnw 3] + 4.5 + 1.2}]
foreach kinds $loadrows r {0 1} {
    set loadrow($r) [fingerrow load${r}_ pfet_01v8 8.795 0.5 2.1 $X0 [expr {$L0 + $r * 11.2}] \
        $kinds $loadnets {VDD INNER_P1 INNER_P2 MIRROR OUT1} {MIRROR}]
}
array set c0 $loadrow(0)
array set c1 $loadrow(1)
foreach net {INNER_P1 INNER_P2 VDD} {
    vline $linex($net) $c0($net) $c1($net)
}
# drains and gates of both stage-1 halves on one line each
vline $linex(OUT1) $b0(OUT1) $c1(OUT1)
vline $linex(MIRROR) $b0(MIRROR) $c1(gate_MIRROR)
# n-well and its tap ring at VDD, tapped where the VDD buses cross it
set loadring [list [expr {$X0 - 0.9}] [expr {$L0 - 0.9}] [expr {$X0 + 21.2}] [expr {$L0 + 22.2}]]
nwellring {*}$loadring
tapvia [lindex $loadring 2] $c0(VDD)
tapvia [lindex $loadring 2] $c1(VDD)
