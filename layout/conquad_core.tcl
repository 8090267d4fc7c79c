# ==============================================================================
# conquad_core.tcl : drawn core, common-centroid units and straps
# ==============================================================================
# Run by make layout from the project root; LAYOUT_DIR names the output folder.

if {[info exists env(LAYOUT_DIR)]} {
    set out $env(LAYOUT_DIR)
} else {
    set out build/layout
}

drc off
snap internal
cellname create conquad_core
load conquad_core
catch {cellname delete (UNNAMED)}

# ------------------------------------------------------------------------------
# Drawing helpers (microns)
# ------------------------------------------------------------------------------

proc um {v} { return [format %.3fum $v] }

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# via1 bar along x, metal1 held to 0.005 um in y to clear the ring
proc via1 {x1 y1 x2 y2} {
    rect m1 [expr {$x1 - 0.05}] [expr {$y1 - 0.005}] [expr {$x2 + 0.05}] [expr {$y2 + 0.005}]
    rect m2 [expr {$x1 - 0.005}] [expr {$y1 - 0.05}] [expr {$x2 + 0.005}] [expr {$y2 + 0.05}]
    rect via1 $x1 $y1 $x2 $y2
}

proc via2 {x1 y1 x2 y2} {
    rect m2 [expr {$x1 - 0.1}] [expr {$y1 - 0.1}] [expr {$x2 + 0.1}] [expr {$y2 + 0.1}]
    rect m3 [expr {$x1 - 0.1}] [expr {$y1 - 0.1}] [expr {$x2 + 0.1}] [expr {$y2 + 0.1}]
    rect via2 $x1 $y1 $x2 $y2
}

# kit generator, drawn once per unit shape
proc unit {def args} {
    box values 0 0 0 0
    magic::gencell sg13g2::sg13_lv_nmos generated {*}$args
    set generated [instance list celldef generated]
    select cell generated
    delete
    cellname rename $generated $def
}

proc place {def name x y} {
    box values 0 0 0 0
    getcell $def child 0 0 parent [um $x] [um $y]
    identify $name
}

# ------------------------------------------------------------------------------
# Unit shapes
# ------------------------------------------------------------------------------
# Every unit has its own substrate ring, which keeps each N+ point within
# 6 um of a tie (LU.b), and neighbouring rings share their edge.  Gate
# contacts on both ends hold the ring 0.4 um off the gate (pSD.j).  The
# triode devices are drawn as two 5u halves, the followers as two units of
# three fingers and the sinks as four single fingers.

unit conquad_unit_triode w 5 l 54 nf 1 m 1 guard 1 topc 1 botc 1 \
    viadrn 30 viasrc 0 viagate 0
unit conquad_unit_follower w 10 l 18 nf 3 m 1 guard 1 topc 1 botc 1 \
    conn_gates 1 viadrn 30 viasrc -30 viagate 0
unit conquad_unit_sink w 10 l 40 nf 1 m 1 guard 1 topc 1 botc 1 \
    viadrn 0 viasrc 30 viagate 0

# half sizes between ring centre lines, and gate strip offsets
set triode_hx 27.70 ; set triode_hy 3.09 ; set triode_gate 2.72
set follow_hx 28.08 ; set follow_hy 5.59 ; set follow_gate 5.22
set sink_hx   20.70 ; set sink_hy   5.59 ; set sink_gate   5.22

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
# Sinks fill the left column, followers and triode halves the right one, and
# D1..D4 run as Metal3 trunks in the channel between them.  Each unit's straps
# leave it on Metal2 at its own height, so the follower rows sit half a pitch
# off the sink rows and the triode rows 0.14 um off, which keeps the straps
# entering the channel from either side at least 0.5 um apart.

set sink_x   $sink_hx
set chan_x0  [expr {2 * $sink_hx}]
set chan_x1  [expr {$chan_x0 + 6.0}]
set follow_x [expr {$chan_x1 + $follow_hx}]
set triode_x [expr {$chan_x1 + $triode_hx}]
set right_x0 [expr {$chan_x1 + 2 * $follow_hx}]

proc sink_y {k} {
    global sink_hy
    return [expr {$sink_hy * (1 + 2 * $k)}]
}
proc follow_y {i} {
    global follow_hy
    return [expr {$follow_hy * 2 * (8 + $i)}]
}
proc triode_y {j} {
    global sink_hy triode_hy
    return [expr {$sink_hy + 0.14 + $triode_hy * 2 * $j}]
}

# Metal3 trunks, 0.6 um wide on a 1.2 um pitch.  D1 and D3 follow YP, D2 and
# D4 follow YN, and the couplings D2-D3 and D1-D4 pass y to the output as
# 2jw(C23 - C14) y.  The order D1 D4 D3 D2 makes both pairs neighbours of
# equal length, so that they cancel.  D1-D2 and D3-D4 stay on one node each.
array set track {}
foreach net {D1 D4 D3 D2} i {0 1 2 3} {
    set track($net) [expr {$chan_x0 + 1.2 + 1.2 * $i}]
}

# grounded tracks either side of SP and SN give both the same neighbours
foreach net {YP YN GUARD1 SP SN GUARD2} i {0 1 2 3 4 5} {
    set track($net) [expr {$right_x0 + 1.2 + 1.2 * $i}]
}
set track(XP)  $track(YP)
set track(XN)  $track(YN)
set track(VBN) -2.3

proc strap_to {net x_from y1 y2} {
    global track
    set xt $track($net)
    if {$x_from < $xt} {
        rect m2 $x_from $y1 [expr {$xt + 0.3}] $y2
    } else {
        rect m2 [expr {$xt - 0.3}] $y1 $x_from $y2
    }
    set half [expr {max(0.2, ($y2 - $y1) / 2.0 - 0.1)}]
    set yc [expr {($y1 + $y2) / 2.0}]
    via2 [expr {$xt - 0.2}] [expr {$yc - $half}] [expr {$xt + 0.2}] [expr {$yc + $half}]
}

# ------------------------------------------------------------------------------
# Sinks: 16 units of 10u/40u, four per device
# ------------------------------------------------------------------------------
# Order 1234 4321 4321 1234 centres every sink on the column and gives the
# offset pairs (1+2, 3+4) and the feedthrough pairs (1+3, 2+4) equal second
# moments.

set sink_order {0 1 2 3 4 4 3 2 1 4 3 2 1 1 2 3 4 0}
set k 0
foreach device $sink_order {
    set x $sink_x
    set y [sink_y $k]
    place conquad_unit_sink [expr {$device ? "xs${device}_$k" : "xds_$k"}] $x $y
    set yg [expr {$y + $sink_gate}]

    # source or left column to ring
    rect m1 [expr {$x - 20.70}] [expr {$y - 0.45}] [expr {$x - 20.10}] [expr {$y + 0.45}]
    if {$device} {
        strap_to D$device [expr {$x + 20.09}] [expr {$y - 0.4}] [expr {$y + 0.4}]
        via1 [expr {$x - 17.0}] [expr {$yg - 0.1}] [expr {$x - 15.0}] [expr {$yg + 0.1}]
        strap_to VBN [expr {$x - 14.95}] [expr {$yg - 0.15}] [expr {$yg + 0.15}]
    } else {
        rect m1 [expr {$x + 20.10}] [expr {$y - 0.45}] [expr {$x + 20.70}] [expr {$y + 0.45}]
        rect m1 [expr {$x - 0.13}] [expr {$yg - 0.02}] [expr {$x + 0.13}] [expr {$yg + 0.33}]
    }
    incr k
}

# ------------------------------------------------------------------------------
# Followers: 8 units of 3 x 10u/18u, two per device
# ------------------------------------------------------------------------------
# Columns alternate D-net (outer left, inner right) and summing node.  The
# D-net straps run at the centre band, the summing-node straps at the top band
# and the gate straps on the bottom gate strip.  Order 1423 3241 centres every
# follower.  With two units a device their second moments can't be equal, so
# a curved gradient is not cancelled here as it is in the sinks.

set follow_order {0 1 4 2 3 3 2 4 1 0}
set follow_drain {1 SP 2 SP 3 SN 4 SN}
set follow_input {1 YP 2 YN 3 YP 4 YN}
set i 0
foreach device $follow_order {
    set x $follow_x
    set y [follow_y $i]
    place conquad_unit_follower [expr {$device ? "xf${device}_$i" : "xdf_$i"}] $x $y
    set yg [expr {$y - $follow_gate}]
    if {$device} {
        strap_to D$device [expr {$x + 9.29}] [expr {$y - 0.5}] [expr {$y + 0.5}]
        strap_to [dict get $follow_drain $device] [expr {$x - 9.29}] [expr {$y + 2.85}] [expr {$y + 3.85}]
        foreach finger {-18.38 0 18.38} {
            set xv [expr {$x + $finger}]
            via1 [expr {$xv - 1.0}] [expr {$yg - 0.1}] [expr {$xv + 1.0}] [expr {$yg + 0.1}]
        }
        strap_to [dict get $follow_input $device] [expr {$x - 19.43}] [expr {$yg - 0.15}] [expr {$yg + 0.15}]
    } else {
        # outer columns to the ring, inner ones to the gate strip
        rect m1 [expr {$x - 28.08}] [expr {$y - 0.45}] [expr {$x - 27.48}] [expr {$y + 0.45}]
        rect m1 [expr {$x + 27.48}] [expr {$y - 0.45}] [expr {$x + 28.08}] [expr {$y + 0.45}]
        foreach column {-9.19 9.19} {
            set xc [expr {$x + $column}]
            rect m1 [expr {$xc - 0.13}] [expr {$yg + 0.02}] [expr {$xc + 0.13}] [expr {$yg + 0.32}]
        }
        rect m1 [expr {$x - 0.13}] [expr {$yg - 0.33}] [expr {$x + 0.13}] [expr {$yg + 0.02}]
    }
    incr i
}

# ------------------------------------------------------------------------------
# Triode quad: 8 halves of 5u/54u, two per device
# ------------------------------------------------------------------------------
# Order MT1 MT4 MT2 MT3 MT3 MT2 MT4 MT1 centres every device on the column,
# so that MT1/MT4 and MT2/MT3 match device by device under a linear gradient.
# As in the followers, two units a device leave the second moments unequal.

set triode_order {0 1 4 2 3 3 2 4 1 0}
set triode_input {1 XP 2 XN 3 XN 4 XP}
set j 0
foreach device $triode_order {
    set x $triode_x
    set y [triode_y $j]
    place conquad_unit_triode [expr {$device ? "xt${device}_$j" : "xdt_$j"}] $x $y
    set yg [expr {$y + $triode_gate}]

    # source or right column to ring
    rect m1 [expr {$x + 27.10}] [expr {$y - 0.45}] [expr {$x + 27.70}] [expr {$y + 0.45}]
    if {$device} {
        strap_to D$device [expr {$x - 27.09}] [expr {$y - 0.4}] [expr {$y + 0.4}]
        via1 [expr {$x + 23.0}] [expr {$yg - 0.1}] [expr {$x + 25.0}] [expr {$yg + 0.1}]
        strap_to [dict get $triode_input $device] [expr {$x + 22.95}] [expr {$yg - 0.15}] [expr {$yg + 0.15}]
    } else {
        rect m1 [expr {$x - 27.70}] [expr {$y - 0.45}] [expr {$x - 27.10}] [expr {$y + 0.45}]
        rect m1 [expr {$x - 0.13}] [expr {$yg - 0.02}] [expr {$x + 0.13}] [expr {$yg + 0.33}]
    }
    incr j
}

# ------------------------------------------------------------------------------
# Trunks, substrate bridges and ports
# ------------------------------------------------------------------------------

set y_top [expr {2 * 18 * $sink_hy + 1.5}]
set y_bot -1.5

proc trunk {net y1 y2} {
    global track
    set x $track($net)
    rect m3 [expr {$x - 0.3}] $y1 [expr {$x + 0.3}] $y2
}

proc patch {x y} {
    rect m2 [expr {$x - 0.4}] [expr {$y - 0.4}] [expr {$x + 0.4}] [expr {$y + 0.4}]
    box values [um [expr {$x - 0.4}]] [um [expr {$y - 0.4}]] [um [expr {$x + 0.4}]] [um [expr {$y + 0.4}]]
}

proc pin {net x y} {
    via2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    patch $x $y
    label $net c metal2
    select area label
    port make
    select clear
}

foreach net {D1 D2 D3 D4} {
    trunk $net [expr {[triode_y 1] - 1.0}] [expr {[sink_y 16] + 1.0}]
    set x $track($net)
    box values [um [expr {$x - 0.3}]] [um [sink_y 9]] [um [expr {$x + 0.3}]] [um [expr {[sink_y 9] + 0.6}]]
    label $net c metal3
}
foreach net {YP YN GUARD1 SP SN GUARD2} {
    trunk $net [expr {[follow_y 0] - 0.5}] [expr {$y_top + 0.5}]
}
foreach net {XP XN} {
    trunk $net [expr {$y_bot - 0.5}] [expr {[triode_y 8] + 3.5}]
}
trunk VBN [expr {$y_bot - 0.5}] [expr {[sink_y 16] + 6.0}]

# guard tracks to the follower column's ring at its dummy rows
foreach i {0 9} {
    set y [follow_y $i]
    rect m1 [expr {$right_x0 - 0.06}] [expr {$y - 0.3}] [expr {$right_x0 + 0.5}] [expr {$y + 0.3}]
    via1 [expr {$right_x0 + 0.15}] [expr {$y - 0.2}] [expr {$right_x0 + 0.35}] [expr {$y + 0.2}]
    strap_to GUARD2 [expr {$right_x0 + 0.145}] [expr {$y - 0.3}] [expr {$y + 0.3}]
    via2 [expr {$track(GUARD1) - 0.2}] [expr {$y - 0.2}] [expr {$track(GUARD1) + 0.2}] [expr {$y + 0.2}]
}

# rings of the two columns joined across the channel
foreach j {0 1 2 3 4 5 6 7 8 9} {
    set y [triode_y $j]
    rect m1 $chan_x0 [expr {$y - 0.5}] $chan_x1 [expr {$y + 0.5}]
}
foreach i {0 1 2 3 4 5 6 7 8 9} {
    set y [follow_y $i]
    rect m1 $chan_x0 [expr {$y - 0.5}] $chan_x1 [expr {$y + 0.5}]
}

# ports in the order of the schematic
pin XP  $track(XP)  $y_bot
pin XN  $track(XN)  $y_bot
pin YP  $track(YP)  $y_top
pin YN  $track(YN)  $y_top
pin SP  $track(SP)  $y_top
pin SN  $track(SN)  $y_top
pin VBN $track(VBN) $y_bot

# ------------------------------------------------------------------------------
# VSS return
# ------------------------------------------------------------------------------
# The triode sources tie to the right edges of their rings and the sink
# sources to the left edges, and a unit ring is 0.16 um of Metal1.  A Metal1
# bar outside each of those column edges, a pad in the channel and a Metal1
# and Metal2 rail along the bottom edge carry the 54 uA to the VSS port, which
# is the whole rail.  The bars widen only vertical ring edges, which the
# units' inner Metal1 clears by 0.28 um (M1.e).

proc via1_array {x1 y1 x2 y2} {
    rect m1 $x1 $y1 $x2 $y2
    rect m2 $x1 $y1 $x2 $y2
    rect via1 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
}

# rail and the bars at the sink column's left and the triode column's right
set rail_y0  [expr {$y_bot - 0.4}]
set rail_y1  [expr {$y_bot + 0.6}]
set lbar_x0  -1.2
set rbar_x0  [expr {$chan_x1 + 2 * $triode_hx}]
set rbar_x1  [expr {$rbar_x0 + 1.2}]

rect m1 $lbar_x0 $rail_y0 $rbar_x1 $rail_y1
rect m2 $lbar_x0 $rail_y0 $rbar_x1 $rail_y1
rect m1 $lbar_x0 $rail_y0 0 [expr {[sink_y 17] + $sink_hy}]
rect m1 $rbar_x0 $rail_y0 $rbar_x1 [expr {[triode_y 9] + $triode_hy}]
rect m1 $chan_x0 $rail_y0 $chan_x1 [expr {[triode_y 0] + 0.5}]

via1_array $lbar_x0 $rail_y0 0 $rail_y1
via1_array $chan_x0 $rail_y0 $chan_x1 $rail_y1
via1_array $rbar_x0 $rail_y0 $rbar_x1 $rail_y1

box values [um $lbar_x0] [um $rail_y0] [um $rbar_x1] [um $rail_y1]
label VSS c metal2
select area label
port make
select clear

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

select top cell
puts "conquad_core bbox [box values]"
file mkdir $out
cd $out
writeall force
gds write conquad_core.gds
quit -noprompt
