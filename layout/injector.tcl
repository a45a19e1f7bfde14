# injector.tcl: draws the charge injector (xschem/injector.sch) with the kit's Magic device
# generators and writes build/layout/injector.gds. Run from the project's root by `make layout`:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
#         layout/injector.tcl
#
# Floorplan (x to the right, y up; one tile per capacitor):
#
#   d d d d d d d d d      d  dummy: a capacitor alone, both plates on VSSA, no switches
#   d h h h s h h h d      h  a high-range unit (32); l the low-range unit (1)
#   d h h h h h h h d      s  a spare site of the 7 x 5 grid, drawn as a dummy
#   d h h h l h h h d
#   d h h h h h h h d      gate spines (Metal3) on the left; VREFB (Metal3) and IN (Metal4)
#   d h h h s h h h d      spines on the right; a VSSA strap (Metal1) outermost on both sides
#   d d d d d d d d d
#
# Common centroid: the low unit sits at the grid's centre and the 32 high units are point-
# symmetric about it (the spares are the ends of the centre column), so a linear gradient of MIM
# thickness across the array moves Q_H and 32 Q_L alike. The ring of dummies gives every unit the
# same neighbours (etch and MIM density); its plates sit on VSSA, so that none floats or carries a
# moving potential into the array. Each unit is its own instance: its own mismatch draw.
#
# A tile is a channel under a capacitor. The channel, bottom up: the gate tracks (Metal2) with a
# VSSA shield between the groups that switch apart; the four switches M1A M2A M1B M2B; the VSSA
# rail (Metal1) on its substrate tap; the VREFB track (Metal3); the IN track (Metal4); the stacks
# up to the plates (A: Metal5 bottom plate; B: MIM top plate, under TopMetal1).
# IN is kept away from the gate drives: its track is the highest of the channel, two metal levels
# and about 4 um above the gate tracks, with a VSSA shield, the switches and the VSSA rail
# between them, and its spine is on the side opposite the gate spines. IN enters each unit only
# at M2B's outer terminal, and B leaves its switches upwards, away from the gate tracks.

# ---- the kit, or a clear stop ----------------------------------------------------------------
proc fail {msg} {
    puts stderr "layout/injector.tcl: $msg"
    exit 1
}
if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
    fail "PDK_ROOT is not set: it must name the folder that holds the ihp-sg13g2 kit"
}
set kit [expr {[info exists env(KITNAME)] && $env(KITNAME) ne "" ? $env(KITNAME) : "ihp-sg13g2"}]
set magicrc [file join $env(PDK_ROOT) $kit libs.tech magic ihp-sg13g2.magicrc]
if {![file readable $magicrc]} {
    fail "no kit '$kit' under PDK_ROOT ($env(PDK_ROOT)): $magicrc is missing"
}
if {[catch {tech name} tname] || $tname ne "ihp-sg13g2" || [info commands sg13g2::cap_cmim_draw] eq ""} {
    fail "Magic was not started with the kit's rcfile (-rcfile $magicrc)"
}
set out [expr {[info exists env(LAYOUT_OUT)] && $env(LAYOUT_OUT) ne "" ? $env(LAYOUT_OUT) : "build/layout"}]

# ---- sizes (um) --------------------------------------------------------------------------------
# Gate tracks, bottom up, 0.6 um apart (0.3 wide): the low range's drives (drawn only in the row
# of the low unit), then the high range's, each phase's pair together, with a VSSA shield between
# the pairs that switch apart and one above the last (under the switches' terminals)
set SLOTS {G1A_L G1B_L VSSA G2A_L G2B_L VSSA G1A_H G1B_H VSSA G2A_H G2B_H VSSA}
proc slot_y {k} { return [expr {0.5 + 0.6 * $k}] }
set GATES [lsearch -all -inline -not $SLOTS VSSA]
set YD [expr {[slot_y [llength $SLOTS]] + 0.2}]  ;# the switches' origin: their Metal2 pads start 0.45 um above the last slot
set YR [expr {$YD + 1.25}]   ;# VSSA rail (0.6 wide) on its tap, 0.9 um above the switches' diffusion
set YV [expr {$YD + 2.25}]   ;# VREFB track (Metal3, 0.4 wide)
set YI [expr {$YD + 3.25}]   ;# IN track (Metal4, 0.4 wide)
set YL [expr {$YD + 2.95}]   ;# the plates' labels, between the two tracks
set YS [expr {$YD + 4.55}]   ;# centre of the plate stacks
set CX 5.75                  ;# capacitor centre: its Metal5 plate is 10.28 um square,
set CY [expr {$YS + 1.45 + 5.14}]   ;# 1.14 um above the B stack's Metal5 pad
set PX 11.5                  ;# tile pitch: 1.22 um between Metal5 plates in x
set PY [expr {$CY + 5.14 + 0.5}]
set NX 9                     ;# 7 unit columns and the ring
set NY 7                     ;# 5 unit rows and the ring
set XD {3.35 4.95 6.55 8.15} ;# M1A M2A M1B M2B, 1.6 um apart (0.47 um of field between)
set XA 4.15                  ;# A: between M1A and M2A
set XV 5.75                  ;# VREFB: between M2A and M1B
set XB 7.35                  ;# B: between M1B and M2B
set XI 8.565                 ;# IN: M2B's outer terminal

# ---- drawing helpers ---------------------------------------------------------------------------
proc um {v} { return [format %.3fum $v] }
proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}
# a contact of TYPE centred on (x, y), drawn SIZE square (Magic cuts the vias inside it)
proc cut {type x y size} {
    set h [expr {$size / 2.0}]
    rect $type [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}
proc label_on {layer x y name} {
    box values [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
}
# a port of the top cell: its label on metal, numbered in the schematic's order
set PORTS {IN VREFB VSSA G1A_L G1B_L G2A_L G2B_L G1A_H G1B_H G2A_H G2B_H}
proc port_on {layer x y name} {
    label_on $layer $x $y $name
    select area label
    port make [expr {[lsearch $::PORTS $name] + 1}]
    select clear
}
# an instance of CELL named NAME with its origin at (x, y)
proc place {cell name x y} {
    getcell $cell child 0 0 parent [um $x] [um $y]
    identify $name
}

# ---- the kit's devices -------------------------------------------------------------------------
# The unit capacitor: 9.08 um square, 125 fF (xschem/injector_unit.sch). C1, the MIM top plate,
# is B; C2, the Metal5 bottom plate, is A.
set cap [magic::gencell_makecell sg13g2::cap_cmim w 9.08 l 9.08]
# The switches: W 0.5 L 0.45, gate contact at the bottom only (towards the gate tracks), source
# and drain on Metal1 only (the stubs up are drawn here). Origin at the channel's centre; the
# terminals' contacts lie 0.415 um either side of it, from y -0.085 to 0.275.
set mos [magic::gencell_makecell sg13g2::sg13_hv_nmos w 0.5 l 0.45 topc 0 botc 1 \
             viasrc 0 viadrn 0 viagate 0]

# ---- the plate stacks, shared by units and dummies ---------------------------------------------
proc plate_stacks {} {
    global XA XB YS CY
    # A: Metal2 up to Metal5, and a Metal5 tab down from the plate
    foreach v {via2 via3 via4} { cut $v $XA $YS 0.4 }
    rect m5 [expr {$XA - 0.25}] [expr {$YS - 0.25}] [expr {$XA + 0.25}] [expr {$CY - 5.0}]
    # B: Metal2 up to a Metal5 pad, TopVia1 to a TopMetal1 tab from the top plate (TopMetal1 is
    # 1.64 um wide at least)
    foreach v {via2 via3 via4} { cut $v $XB $YS 0.4 }
    cut via5 $XB $YS 0.62
    rect m6 [expr {$XB - 0.82}] [expr {$YS - 0.82}] [expr {$XB + 0.82}] [expr {$CY - 4.0}]
}

# ---- the unit: one capacitor and its four switches (injector_unit) ----------------------------
load injector_unit -silent
place $cap c1 $CX $CY
foreach x $XD name {m1a m2a m1b m2b} { place $mos $name $x $YD }
set ylo [expr {$YD - 0.085}]
set yhi [expr {$YD + 0.275}]
set ymid [expr {$YD + 0.095}]
lassign $XD x1a x2a x1b x2b
# neighbours that share a net are bridged on Metal1: VSSA | M1A | A | M2A | VREFB | M1B | B | M2B | IN
rect m1 [expr {$x1a + 0.285}] $ylo [expr {$x2a - 0.285}] $yhi   ;# A
rect m1 [expr {$x2a + 0.285}] $ylo [expr {$x1b - 0.285}] $yhi   ;# VREFB
rect m1 [expr {$x1b + 0.285}] $ylo [expr {$x2b - 0.285}] $yhi   ;# B
# VSSA: M1A's outer terminal up to the rail
rect m1 [expr {$x1a - 0.545}] $ylo [expr {$x1a - 0.285}] [expr {$YR + 0.3}]
# Metal2 stubs up from the bridges: VREFB to its track, IN to its track, A and B to the stacks
foreach x [list $XA $XV $XB $XI] { cut via1 $x $ymid 0.29 }
rect m2 [expr {$XV - 0.15}] $ymid [expr {$XV + 0.15}] [expr {$YV + 0.4}]
cut via2 $XV [expr {$YV + 0.2}] 0.29
rect m2 [expr {$XI - 0.15}] $ymid [expr {$XI + 0.15}] [expr {$YI + 0.4}]
cut via2 $XI [expr {$YI + 0.2}] 0.4   ;# 0.4 square: the Metal3 pad's area (M3.d)
cut via3 $XI [expr {$YI + 0.2}] 0.4
rect m2 [expr {$XA - 0.15}] $ymid [expr {$XA + 0.15}] $YS
rect m2 [expr {$XB - 0.15}] $ymid [expr {$XB + 0.15}] $YS
plate_stacks
label_on m2 $XA $YL A
label_on m2 $XB $YL B

# ---- the dummy: a capacitor alone, both plates down to the VSSA rail --------------------------
load injector_dummy -silent
place $cap c1 $CX $CY
plate_stacks
foreach x [list $XA $XB] {
    rect m2 [expr {$x - 0.15}] [expr {$YR + 0.3}] [expr {$x + 0.15}] $YS
    cut via1 $x [expr {$YR + 0.3}] 0.29
}

# ---- the array ---------------------------------------------------------------------------------
load injector -silent
# The 7 x 5 grid, row by row from the bottom: l the low unit, h a high unit, s a spare (dummy)
set grid {
    {h h h s h h h}
    {h h h h h h h}
    {h h h l h h h}
    {h h h h h h h}
    {h h h s h h h}
}
set nh 0
set nd 0
for {set j 0} {$j < $NY} {incr j} {
    for {set i 0} {$i < $NX} {incr i} {
        set x [expr {$i * $PX}]
        set y [expr {$j * $PY}]
        set site d
        if {$i > 0 && $i < $NX - 1 && $j > 0 && $j < $NY - 1} {
            set site [lindex $grid $j-1 $i-1]
        }
        switch $site {
            l { set inst XL; set range L }
            h { set inst "XH\[[incr nh]\]"; set range H }
            default { place injector_dummy xd[incr nd] $x $y; continue }
        }
        place injector_unit [string tolower [string map {[ "" ] ""} $inst]] $x $y
        # gate stubs (Metal1): from each switch's gate contact down to its range's track
        foreach xd $XD g {G1A G2A G1B G2B} {
            set xg [expr {$x + $xd}]
            set yt [expr {$y + [slot_y [lsearch $SLOTS ${g}_$range]] + 0.15}]
            rect m1 [expr {$xg - 0.15}] [expr {$yt - 0.145}] [expr {$xg + 0.15}] [expr {$y + $YD - 0.3}]
            cut via1 $xg $yt 0.29
        }
        # the plates named as in the schematic (XH[k]/A becomes xh[k]_a in the flat extracted
        # netlist): the 32 high units are interchangeable, so LVS alone cannot name them, and
        # the channel benches set their plates' initial voltages by these names. Each label
        # sits on a patch of the stub's own Metal2 in this cell, as Magic's labels need.
        foreach xp [list $XA $XB] plate {A B} {
            set xp [expr {$x + $xp}]
            rect m2 [expr {$xp - 0.15}] [expr {$y + $YL - 0.1}] [expr {$xp + 0.15}] [expr {$y + $YL + 0.1}]
            label_on m2 $xp [expr {$y + $YL}] ${inst}_$plate
        }
    }
}
if {$nh != 32} { fail "the grid holds $nh high units, not 32" }

set xr [expr {$NX * $PX}]            ;# the array's right edge
set y0 $PY                            ;# the first unit row
set y1 [expr {($NY - 2) * $PY}]       ;# the last unit row
# left: the gate spines (Metal3), 1.2 um apart; right: VREFB (Metal3) and IN (Metal4); the
# VSSA straps (Metal1) outermost
proc spine_x {net} { return [expr {-1.0 - 1.2 * [lsearch $::GATES $net]}] }
set xsl [expr {[spine_x [lindex $GATES end]] - 2.0}]
set xvr [expr {$xr + 1.0}]
set xin [expr {$xr + 3.0}]
set xsr [expr {$xr + 5.0}]
for {set j 0} {$j < $NY} {incr j} {
    set y [expr {$j * $PY}]
    # the VSSA rail and its substrate tap, every tile row, strap to strap
    rect m1 $xsl [expr {$y + $YR}] [expr {$xsr + 1.0}] [expr {$y + $YR + 0.6}]
    rect hvpsd 0.5 [expr {$y + $YR}] [expr {$xr - 0.5}] [expr {$y + $YR + 0.6}]
    rect hvpsc 0.6 [expr {$y + $YR + 0.1}] [expr {$xr - 0.6}] [expr {$y + $YR + 0.5}]
    if {$j == 0 || $j == $NY - 1} continue
    # a unit row: its gate tracks from their spines across the row (the low range's only in the
    # low unit's row), its shields strap to strap, its VREFB and IN tracks to their spines
    set low [expr {"l" in [lindex $grid $j-1]}]
    foreach net $SLOTS k [lsearch -all $SLOTS *] {
        set yt [expr {$y + [slot_y $k]}]
        if {$net eq "VSSA"} {
            rect m2 $xsl $yt [expr {$xsr + 1.0}] [expr {$yt + 0.3}]
            foreach xs [list $xsl $xsr] { cut via1 [expr {$xs + 0.5}] [expr {$yt + 0.15}] 0.29 }
        } elseif {$low || [string match *_H $net]} {
            set xs [spine_x $net]
            rect m2 [expr {$xs - 0.2}] $yt [expr {$xr - 0.5}] [expr {$yt + 0.3}]
            cut via2 $xs [expr {$yt + 0.15}] 0.3
        }
    }
    rect m3 0.5 [expr {$y + $YV}] [expr {$xvr + 0.5}] [expr {$y + $YV + 0.4}]
    rect m4 0.5 [expr {$y + $YI}] [expr {$xin + 0.5}] [expr {$y + $YI + 0.4}]
}
foreach net $GATES {
    set xs [spine_x $net]
    rect m3 [expr {$xs - 0.2}] [expr {$y0 + 0.3}] [expr {$xs + 0.2}] [expr {$y1 + $YD}]
    port_on m3 $xs [expr {$y1 + $YD - 0.2}] $net
}
rect m3 [expr {$xvr - 0.5}] [expr {$y0 + $YV}] [expr {$xvr + 0.5}] [expr {$y1 + $YV + 0.4}]
port_on m3 $xvr [expr {$y1 + $YV + 0.2}] VREFB
rect m4 [expr {$xin - 0.5}] [expr {$y0 + $YI}] [expr {$xin + 0.5}] [expr {$y1 + $YI + 0.4}]
port_on m4 $xin [expr {$y1 + $YI + 0.2}] IN
foreach xs [list $xsl $xsr] {
    rect m1 $xs $YR [expr {$xs + 1.0}] [expr {($NY - 1) * $PY + $YR + 0.6}]
}
port_on m1 [expr {$xsr + 0.5}] [expr {($NY - 1) * $PY + $YR + 0.3}] VSSA

file mkdir $out
gds write [file join $out injector.gds]
puts "layout/injector.tcl: wrote [file join $out injector.gds] ($nh high units, 1 low, $nd dummies)"
exit 0
