# First integrator layout

# OTA1 devices, from design/ota1.sch (tail, input pair, folded cascodes with boosters,
# CMFB switches Ms1 to Ms8); name type finger_w l nf gate outer inner
set ota_devices {
    Mb0    n 2    0.5  1  ibias ibias vss
    Mb1    n 1    0.5  1  ibias vbp   vss
    Mb2    n 1    0.5  1  ibias vbpc  vss
    Mpb    p 4    0.5  1  vbp   vbp   vdd
    Mpbc   p 1.5  1    1  vbpc  vbpc  vdd
    Mtail  p 5    0.5  24 vbp   vdd   tail
    Min1a  p 6    0.13 4  vg_n  tail  foldn
    Min1b  p 6    0.13 4  vg_n  tail  foldn
    Min2a  p 6    0.13 4  vg_p  tail  foldp
    Min2b  p 6    0.13 4  vg_p  tail  foldp
    Msink1 n 4.17 0.5  6  cmt   vss   foldn
    Msink2 n 4.17 0.5  6  cmt   vss   foldp
    Mnc1   n 4    0.3  4  casn  foldn von
    Mnc2   n 4    0.3  4  casp  foldp vop
    Mpc1   p 5    0.5  12 vbpc  srcn  von
    Mpc2   p 5    0.5  12 vbpc  srcp  vop
    Mps1   p 5    0.5  8  vbp   vdd   srcn
    Mps2   p 5    0.5  8  vbp   vdd   srcp
    Mbn1   n 7    0.5  2  foldn vss   casn
    Mbn2   n 7    0.5  2  foldp vss   casp
    Mbp1   p 3    0.5  2  vbp   vdd   casn
    Mbp2   p 3    0.5  2  vbp   vdd   casp
    Ms1    n 0.5  0.5  1  phi1  vop   refp
    Ms2    n 0.5  0.5  1  phi1  von   refn
    Ms3    n 0.5  0.5  1  phi1  cmc   refbp
    Ms4    n 0.5  0.5  1  phi1  cmc   refbn
    Ms5    n 0.5  0.5  1  phi2  vcm   refp
    Ms6    n 0.5  0.5  1  phi2  vcm   refn
    Ms7    n 0.5  0.5  1  phi2  ibias refbp
    Ms8    n 0.5  0.5  1  phi2  ibias refbn
}

# OTA1 capacitors: name size top bottom
set ota_caps {
    Crp 7   refp refbp
    Crn 7   refn refbn
    Csp 4.5 vop  cmc
    Csn 4.5 von  cmc
}

# OTA1 rows, bottom to top; each row's gates go to the channel below it, drains and
# sources to the channel above
set ota_rows {
    ota_n1 {tap vss Mb0 Mb1 Mb2 Ms1 Ms2 Ms5 Ms6 tap vss Ms3 Ms7 Ms4 Ms8 tap vss}
    ota_n2 {tap vss Mnc1 Mbn1 Msink1 tap vss Msink2 Mbn2 Mnc2 tap vss}
    ota_p1 {well vdd {ntap vdd Mpc1 Min1a Min2a ntap vdd Min2b Min1b Mpc2 ntap vdd}}
    ota_p2 {well vdd {ntap vdd Mpb Mpbc Mbp1 Mps1 ntap vdd Mtail ntap vdd Mps2 Mbp2 ntap vdd}}
}

# Build folders
set outdir build/int1
file mkdir $outdir/mag
drc off
locking disable
snap internal

# Geometry helpers (microns)
proc q {v} { return [format %.3f [expr {round($v / 0.005) * 0.005}]] }

proc rect {layer x1 y1 x2 y2} {
    set xa [expr {min($x1, $x2)}]; set xb [expr {max($x1, $x2)}]
    set ya [expr {min($y1, $y2)}]; set yb [expr {max($y1, $y2)}]
    box values [q $xa]um [q $ya]um [q $xb]um [q $yb]um
    paint $layer
}

proc vwire {layer x y1 y2} { rect $layer [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2 }
proc hwire {layer y x1 x2} { rect $layer $x1 [expr {$y - 0.1}] $x2 [expr {$y + 0.1}] }
proc cut {layer x y {half 0.1}} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc pin {net layer x y} {
    global port_order
    box values [q [expr {$x - 0.05}]]um [q [expr {$y - 0.05}]]um [q [expr {$x + 0.05}]]um [q [expr {$y + 0.05}]]um
    label $net c $layer
    select clear
    select area label
    port make [expr {[lsearch $port_order $net] + 1}]
    select clear
}

# Device cells from the kit generators, with their bounding box and contact positions
proc device_cell {type w l nf} {
    global cellinfo outdir
    set key $type/$w/$l/$nf
    if {[info exists cellinfo($key)]} { return $key }
    set generator [expr {$type eq "n" ? "sg13g2::sg13_lv_nmos" : "sg13g2::sg13_lv_pmos"}]
    set params [list w $w l $l nf $nf topc 0 botc 1 conn_gates [expr {$nf > 1}] guard 0 viagate 0]
    set cell [magic::gencell_makecell $generator {*}$params]

    # read the drawn cell back for its extent and its contact labels
    cellname filepath $cell $outdir/mag
    writeall force $cell
    set handle [open $outdir/mag/$cell.mag]
    set text [read $handle]
    close $handle
    set labels {}
    set bbox {1e9 1e9 -1e9 -1e9}
    set layer ""
    foreach line [split $text \n] {
        regexp {^<< (\S+) >>} $line -> layer
        if {$layer ne "checkpaint" && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            set bbox [list [expr {min([lindex $bbox 0], $x1 * 0.005)}] [expr {min([lindex $bbox 1], $y1 * 0.005)}] \
                [expr {max([lindex $bbox 2], $x2 * 0.005)}] [expr {max([lindex $bbox 3], $y2 * 0.005)}]]
        }
        if {[regexp {^rlabel \S+ (-?\d+) (-?\d+) \S+ \S+ \S+ (\S+)} $line -> x y name]} {
            dict set labels $name [list [expr {$x * 0.005}] [expr {$y * 0.005}]]
        }
    }
    lassign [dict get $labels [expr {$nf > 1 ? "D0" : "D"}]] drain_x strip_y
    set pitch [expr {[lindex [dict get $labels [expr {$nf > 1 ? "S1" : "S"}]] 0] - $drain_x}]
    set gate_y [lindex [dict get $labels G] 1]
    set cellinfo($key) [dict create cell $cell bbox $bbox pitch $pitch first_x $drain_x gate_y $gate_y strip_y $strip_y nf $nf]
    return $key
}

proc cap_cell {size} {
    global capcell
    if {![info exists capcell($size)]} {
        set capcell($size) [magic::gencell_makecell sg13g2::cap_cmim w $size l $size]
    }
    return $capcell($size)
}

proc place {cell x y} {
    box values [q $x]um [q $y]um [q $x]um [q $y]um
    getcell $cell child 0 0 parent [q $x]um [q $y]um
}

proc add_up {row net x y} {
    global up
    lappend up($row) [list $net $x $y]
}
proc add_down {row net x y} {
    global down
    lappend down($row) [list $net $x $y]
}

# Draw one MOS with its base (lowest edge) at y and its left edge at x; returns the right edge
proc draw_mos {row name x base} {
    global devices cellinfo
    set device $devices($name)
    set info $cellinfo([dict get $device key])
    set bbox [dict get $info bbox]
    set ox [expr {$x - [lindex $bbox 0]}]
    set oy [expr {$base - [lindex $bbox 1]}]
    place [dict get $info cell] $ox $oy
    catch {identify $name}
    global element_x
    set element_x($name) $x

    set nf [dict get $info nf]
    set pitch [dict get $info pitch]
    set top [expr {$oy + [lindex $bbox 3]}]
    set strip [expr {$oy + [dict get $info strip_y]}]
    set outer_y [expr {$top + 0.35}]
    set inner_y [expr {$top + 0.85}]
    set columns {}
    set first [expr {$ox + [dict get $info first_x]}]
    for {set i 0} {$i <= $nf} {incr i} { lappend columns [expr {$first + $i * $pitch}] }

    # lift every column above the device for the straps
    foreach column $columns { vwire metal2 $column $strip [expr {$top + 1.0}] }

    # outer and inner straps
    foreach set {outer inner} start {0 1} y [list $outer_y $inner_y] {
        set xs {}
        for {set i $start} {$i <= $nf} {incr i 2} { lappend xs [lindex $columns $i] }
        if {[llength $xs] > 1} {
            hwire metal3 $y [expr {[lindex $xs 0] - 0.15}] [expr {[lindex $xs end] + 0.15}]
            foreach column $xs { cut via2 $column $y }
        }
        set middle [lindex $xs [expr {[llength $xs] / 2}]]
        add_up $row [dict get $device $set] $middle [expr {$top + 0.9}]
    }

    # gate: via stack below the gate contacts, down to the channel on metal4
    set gates {}
    for {set i 0} {$i < $nf} {incr i} { lappend gates [expr {$first + ($i + 0.5) * $pitch}] }
    set gate_x [lindex $gates [expr {$nf / 2}]]
    set gate_y [expr {$oy + [dict get $info gate_y]}]

    # The generator's gate vias sit too near the source and drain strips at l = 0.5 um, so the
    # gates are joined on metal1 only and the via stack hangs below the gate contacts.
    set stack_y [expr {$gate_y - 0.45}]
    rect metal1 [expr {$gate_x - 0.15}] [expr {$stack_y - 0.15}] [expr {$gate_x + 0.15}] $gate_y
    cut via1 $gate_x $stack_y
    vwire metal2 $gate_x [expr {$stack_y - 0.6}] [expr {$stack_y + 0.15}]
    cut via2 $gate_x $stack_y
    vwire metal3 $gate_x [expr {$stack_y - 0.65}] [expr {$stack_y + 0.15}]
    cut via3 $gate_x $stack_y
    add_down $row [dict get $device gate] $gate_x $stack_y
    return [expr {$ox + [lindex $bbox 2]}]
}

# Substrate or well tap column, tied up to its channel
proc draw_tap {row type net x base} {
    set cx [expr {$x + 0.22}]
    set top [expr {$base + 1.4}]
    if {$type eq "tap"} {
        rect psc [expr {$cx - 0.15}] [expr {$base + 0.07}] [expr {$cx + 0.15}] [expr {$top - 0.07}]
        rect psd [expr {$cx - 0.22}] $base [expr {$cx + 0.22}] $top
    } else {
        rect nsc [expr {$cx - 0.15}] [expr {$base + 0.07}] [expr {$cx + 0.15}] [expr {$top - 0.07}]
        rect nsd [expr {$cx - 0.22}] $base [expr {$cx + 0.22}] $top
    }
    rect metal1 [expr {$cx - 0.15}] $base [expr {$cx + 0.15}] $top
    cut via1 $cx [expr {$top - 0.2}]
    add_up $row $net $cx [expr {$top - 0.2}]
    return [expr {$x + 0.44}]
}

# Kit inverter, input and output up to the channel; rails stretched to the right for the supply taps
proc draw_inv {row name input output x base} {
    place sg13g2_inv_1 $x $base
    catch {identify $name}
    set ax [expr {$x + 0.4675}]
    set ay [expr {$base + 1.685}]
    set yx [expr {$x + 0.97}]
    set yy [expr {$base + 2.6}]
    cut via1 $ax $ay
    cut via1 $yx $yy
    add_up $row $input $ax $ay
    add_up $row $output $yx $yy
    rect metal1 [expr {$x + 1.44}] [expr {$base + 3.56}] [expr {$x + 2.6}] [expr {$base + 4.0}]
    rect metal1 [expr {$x + 1.44}] [expr {$base - 0.22}] [expr {$x + 2.6}] [expr {$base + 0.22}]
    cut via1 [expr {$x + 1.75}] [expr {$base + 3.78}]
    cut via1 [expr {$x + 2.3}] $base
    add_up $row vdd [expr {$x + 1.75}] [expr {$base + 3.78}]
    add_up $row vss [expr {$x + 2.3}] $base
    return [expr {$x + 2.6}]
}

# Place a row from left to right: MOS from the device table, taps, n-well islands and gaps;
# returns its top edge
proc draw_row {row elements x base} {
    global row_right
    set top $base
    set previous ""
    set i 0
    while {$i < [llength $elements]} {
        set item [lindex $elements $i]
        switch $item {
            tap - ntap {
                set net [lindex $elements [expr {$i + 1}]]
                if {$previous ne ""} { set x [expr {$x + 0.6}] }
                set x [draw_tap $row $item $net $x $base]
                set top [expr {max($top, $base + 1.4)}]
                incr i 2
            }
            well {
                set net [lindex $elements [expr {$i + 1}]]
                set inner [lindex $elements [expr {$i + 2}]]
                if {$previous ne ""} { set x [expr {$x + 1.2}] }
                set left $x
                set x [expr {$x + 0.35}]
                set welltop [draw_row $row $inner $x $base]
                set x [expr {$row_right + 0.35}]
                rect nwell $left [expr {$base - 0.35}] $x [expr {$welltop + 0.1}]
                set top [expr {max($top, $welltop)}]
                incr i 3
            }
            gap {
                set x [expr {$x + [lindex $elements [expr {$i + 1}]]}]
                incr i 2
                continue
            }
            default {
                global devices cellinfo
                if {$previous ne ""} { set x [expr {$x + 0.6}] }
                set bbox [dict get $cellinfo([dict get $devices($item) key]) bbox]
                set x [draw_mos $row $item $x $base]
                set top [expr {max($top, $base + [lindex $bbox 3] - [lindex $bbox 1])}]
                incr i
            }
        }
        set previous $item
    }
    set row_right $x
    return $top
}

# Channels: horizontal metal3 tracks between rows, one entry a track (nets in one entry
# share the track and must not overlap)
proc channel {name entries y0} {
    global track channel_nets channel_y
    set y [expr {$y0 + 0.4}]
    set channel_nets($name) {}
    foreach entry $entries {
        foreach net $entry {
            set track($name,$net) $y
            lappend channel_nets($name) $net
        }
        set y [expr {$y + 0.5}]
    }
    set channel_y($name) [list $y0 [expr {$y + 0.1}]]
    return [expr {$y + 0.1}]
}

proc need_track {name net} {
    global track
    if {![info exists track($name,$net)]} {
        puts stderr "int1: no track for $net in channel $name"
        exit 1
    }
    return $track($name,$net)
}

# Stubs and tracks of one channel: metal2 from the row below, metal4 from above
proc draw_channel {name below above} {
    global up down drops track trunk_x span
    set below_pins [expr {[info exists up($below)] ? $up($below) : {}}]
    set above_pins {}
    if {$above ne "" && [info exists down($above)]} { set above_pins $down($above) }
    if {[info exists drops($name)]} { set above_pins [concat $above_pins $drops($name)] }
    foreach pin $below_pins {
        lassign $pin net x y
        set ty [need_track $name $net]
        vwire metal2 $x [expr {$y - 0.15}] [expr {$ty + 0.15}]
        cut via2 $x $ty
        lappend span($name,$net) $x
    }
    foreach pin $above_pins {
        lassign $pin net x y
        set ty [need_track $name $net]
        vwire metal4 $x [expr {$ty - 0.15}] [expr {$y + 0.15}]
        cut via3 $x $ty
        lappend span($name,$net) $x
    }
}

proc draw_tracks {name} {
    global channel_nets track trunk_x span
    foreach net $channel_nets($name) {
        set ty $track($name,$net)
        set xs [expr {[info exists span($name,$net)] ? $span($name,$net) : {}}]
        if {[info exists trunk_x($net)]} {
            lappend xs $trunk_x($net)
            cut via3 $trunk_x($net) $ty
        }
        if {[llength $xs] == 0} { continue }
        set xs [lsort -real $xs]
        hwire metal3 $ty [expr {[lindex $xs 0] - 0.15}] [expr {[lindex $xs end] + 0.15}]
    }
}

# MIM capacitor with both plates dropped on metal4 to the channel below it
proc mim {name size cx cy top_net bottom_net channel} {
    global drops
    place [cap_cell $size] $cx $cy
    catch {identify $name}
    set half [expr {$size / 2.0}]
    set bottom_x [expr {$cx - $half + 0.5}]
    cut via4 $bottom_x [expr {$cy - $half}]
    lappend drops($channel) [list $bottom_net $bottom_x [expr {$cy - $half + 0.15}]]
    set top_x [expr {$cx + $half - 1.35}]
    set pad_y [expr {$cy - $half - 1.6}]
    rect metal6 [expr {$top_x - 0.95}] [expr {$pad_y - 0.95}] [expr {$top_x + 0.95}] $cy
    cut via5 $top_x $pad_y 0.31
    cut via4 $top_x $pad_y
    lappend drops($channel) [list $top_net $top_x [expr {$pad_y + 0.15}]]
}

# Device table entry
proc mos {name type w l nf gate outer inner} {
    global devices
    set devices($name) [dict create type $type w $w l $l nf $nf gate $gate outer $outer inner $inner \
        key [device_cell $type $w $l $nf]]
}

# Port order of the int1 subcircuit
set port_order {vinp vinn t1_0 t1_1 t1_2 t1_3 t1_4 t1_5 t1_6 t1_7 t2_0 t2_1 t2_2 t2_3
    vop von vfp vfn cmc cmt vrefp vcm vrefn vcmi ibias
    phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db vdd vss}

# Kit inverter, read as drawn
gds readonly true
gds read $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds

# OTA1
foreach {name type w l nf gate outer inner} $ota_devices {
    mos $name $type $w $l $nf $gate $outer $inner
}

# Bootstrapped input switches (bootsw), one a side
foreach side {p n} {
    set b xbs$side
    set vin vin$side
    set vout bot_$side
    mos ${b}_m1  n 14 0.13 1 ${b}_g   $vin     $vout
    mos ${b}_m4  n 2  0.13 1 ${b}_g   $vin     ${b}_bot
    mos ${b}_m5  n 2  0.13 1 phi1db   ${b}_bot vss
    mos ${b}_m6  n 2  0.13 1 vdd      ${b}_g   ${b}_gx
    mos ${b}_m7  n 2  0.13 1 phi1db   ${b}_gx  vss
    mos ${b}_m8  n 1  0.13 1 ${b}_g   ${b}_pg  ${b}_bot
    mos ${b}_m9  n 1  0.13 1 phi1d    ${b}_pg  ${b}_bot
    mos ${b}_m2  p 2  0.13 1 ${b}_g   ${b}_top vdd
    mos ${b}_m3  p 4  0.13 1 ${b}_pg  ${b}_g   ${b}_top
    mos ${b}_m10 p 1  0.13 1 phi1d    ${b}_pg  vdd
}

# Top-plate switches and the bottom-plate short
mos xtpc n 4 0.13 4 phi1 top_p vcmi
mos xtnc n 4 0.13 4 phi1 top_n vcmi
mos xtpv n 4 0.13 4 phi2 top_p vg_p
mos xtnv n 4 0.13 4 phi2 top_n vg_n
mos xsh_n n 5 0.5 6 phi2d  bot_p bot_n
mos xsh_p p 5 0.5 6 phi2db bot_p bot_n

# DAC units: DAC1 (xu0 to xu7) and DAC2a (xh0 to xh3); prefix, code, complement and the finger
# widths of int1_dac's wp, wn, wt and wr (their totals over 4, 2, 2 and 1 fingers)
set dac_units {}
for {set k 0} {$k < 8} {incr k} { lappend dac_units [list xu$k t1_$k t1b_$k 4 3 6 2] }
for {set k 0} {$k < 4} {incr k} { lappend dac_units [list xh$k t2_$k t2b_$k 1 0.75 1.5 1] }
foreach unit $dac_units {
    lassign $unit u t tb wp wn wt wr
    mos ${u}_rp n $wr 0.5  1 phi1d  ${u}_plate_p vcm
    mos ${u}_rn n $wr 0.5  1 phi1d  ${u}_plate_n vcm
    mos ${u}_sn n $wn 0.13 2 $tb    ${u}_steer_p vrefn
    mos ${u}_nn n $wn 0.13 2 $t     ${u}_steer_n vrefn
    mos ${u}_gpn n $wt 0.13 2 phi2d ${u}_plate_p ${u}_steer_p
    mos ${u}_gnn n $wt 0.13 2 phi2d ${u}_plate_n ${u}_steer_n
    mos ${u}_sp p $wp 0.13 4 $tb    ${u}_steer_p vrefp
    mos ${u}_np p $wp 0.13 4 $t     ${u}_steer_n vrefp
    mos ${u}_gpp p $wt 0.13 2 phi2db ${u}_plate_p ${u}_steer_p
    mos ${u}_gnp p $wt 0.13 2 phi2db ${u}_plate_n ${u}_steer_n
}

# Top cell
load int1
box values 0 0 0 0
set x0 30.0

# Channel plan, bottom to top
set dac_t {}
set dac_tb {}
set steer_p {}
set steer_n {}
set plates {}
foreach unit $dac_units {
    lassign $unit u t tb
    lappend dac_t $t
    lappend dac_tb $tb
    lappend steer_p ${u}_steer_p
    lappend steer_n ${u}_steer_n
    lappend plates [list ${u}_plate_p] [list ${u}_plate_n]
}

set plan [list \
    ch0    {phi1 phi2 ibias} \
    ota_n1 {} \
    ch1    {vss ibias vbp vbpc vop von refp refn refbp refbn cmc vcm casn casp foldn foldp cmt} \
    ota_n2 {} \
    ch2    {vss foldn foldp von vop casn casp vbpc vg_n vg_p} \
    ota_p1 {} \
    ch3    {vdd srcn srcp von vop tail foldn foldp vbp vbpc} \
    ota_p2 {} \
    ch4    {vdd vbp vbpc casn casp srcn srcp tail xbsp_g xbsn_g phi1db phi1d phi1 phi2 phi2d
            xbsp_top xbsp_bot xbsn_top xbsn_bot} \
    sw_n   {} \
    ch5    {vss vinp vinn bot_p bot_n xbsp_bot xbsn_bot xbsp_g xbsn_g {xbsp_gx xbsn_gx} xbsp_pg xbsn_pg
            top_p top_n vcmi vg_p vg_n phi1d phi2db} \
    sw_p   {} \
    ch6    {vdd xbsp_top xbsn_top xbsp_g xbsn_g xbsp_pg xbsn_pg bot_p bot_n} \
    inv    {} \
    chg    [list vss vdd $dac_t $dac_tb phi1d phi2d phi2db] \
    dac    {} \
    cht    [concat {vss vdd vcm vrefn vrefp} [list $steer_p $steer_n] $plates {bot_p bot_n vfp vfn top_p top_n vg_p vg_n}] \
]

set rows(ota_n1) [lindex $ota_rows 1]
set rows(ota_n2) [lindex $ota_rows 3]
set rows(ota_p1) [lindex $ota_rows 5]
set rows(ota_p2) [lindex $ota_rows 7]
set rows(sw_n) {tap vss xbsp_m1 xbsp_m4 xbsp_m5 xbsp_m6 xbsp_m7 xbsp_m8 xbsp_m9 tap vss
    xbsn_m1 xbsn_m4 xbsn_m5 xbsn_m6 xbsn_m7 xbsn_m8 xbsn_m9 tap vss
    xtpc xtpv tap vss xtnv xtnc tap vss xsh_n tap vss}
set rows(sw_p) {well xbsp_top {ntap xbsp_top xbsp_m2 xbsp_m3} well vdd {ntap vdd xbsp_m10}
    well xbsn_top {ntap xbsn_top xbsn_m2 xbsn_m3} well vdd {ntap vdd xbsn_m10 xsh_p ntap vdd}}
set rows(dac) {}
foreach unit $dac_units {
    set u [lindex $unit 0]
    lappend rows(dac) tap vss ${u}_rp ${u}_rn ${u}_sn ${u}_nn ${u}_gpn ${u}_gnn \
        well vdd [list ntap vdd ${u}_sp ${u}_np ${u}_gpp ${u}_gnp] gap 1.0
}

# Stack the rows and channels
set y 0.0
set order {}
foreach {name spec} $plan {
    lappend order $name
    if {[string match ch* $name]} {
        set y [channel $name $spec $y]
        set y [expr {$y + 0.9}]
    } elseif {$name eq "inv"} {
        set row_base(inv) [expr {$y + 0.4}]
        set y [expr {$y + 4.4 + 1.0}]
    } else {
        set base [expr {$y + 0.4}]
        set top [draw_row $name $rows($name) $x0 $base]
        set row_base($name) $base
        set row_end($name) $row_right
        set y [expr {$top + 1.6}]
    }
}

# Code inverters, each under its DAC unit
foreach unit $dac_units {
    lassign $unit u t tb
    draw_inv inv xinv_$u $t $tb $element_x(${u}_rp) $row_base(inv)
}

# OTA1 capacitors beside the OTA rows, dropped to ch1
set cap_x [expr {max($row_end(ota_n2), $row_end(ota_p1), $row_end(ota_p2)) + 8.0}]
set cap_y [expr {[lindex $channel_y(ch1) 1] + 8.0}]
foreach {name size top bottom} $ota_caps position {{0 0} {12 0} {0 12} {12 12}} {
    lassign $position dx dy
    mim x$name $size [expr {$cap_x + $dx}] [expr {$cap_y + $dy}] $top $bottom ch1
}

# Bootstrap capacitors beside the switch rows, dropped to ch4
set cap_x [expr {max($row_end(sw_n), $row_end(sw_p)) + 12.0}]
set cap_y [expr {[lindex $channel_y(ch4) 1] + 12.0}]
mim xbsp_c1 16 $cap_x $cap_y xbsp_top xbsp_bot ch4
mim xbsn_c1 16 [expr {$cap_x + 22.0}] $cap_y xbsn_top xbsn_bot ch4

# MIM array: Cs, DAC1, DAC2a and Ci1 units of both sides, common centroid about the
# array centre, with a ring of dummy units. Upper half as drawn; the lower half is its
# point mirror with the sides swapped. S is Cs, D a DAC1 unit, H a DAC2a unit, V is Ci1.
set upper_rows {
    6 {0 {S p} 1 {D p 0} 2 {D n 4} 3 {S n} 4 {S n} 5 {D n 5} 6 {D p 1} 7 {S p}}
    5 {0 {S n} 1 {H p 0} 2 {H n 2} 3 {S p} 4 {S p} 5 {H n 3} 6 {H p 1} 7 {S n}}
    4 {0 {V p} 1 {V n} 2 {V n} 3 {V p} 4 {V p} 5 {V n} 6 {V n} 7 {V p}}
    3 {4 {D p 2} 5 {D n 6} 6 {D n 7} 7 {D p 3}}
}
set units {}
foreach {r columns} $upper_rows {
    foreach {c unit} $columns {
        set swapped [lreplace $unit 1 1 [expr {[lindex $unit 1] eq "p" ? "n" : "p"}]]
        lappend units [list $r $c $unit] [list [expr {6 - $r}] [expr {7 - $c}] $swapped]
    }
}

set pitch 9.0
set array_x [expr {$x0 + 10.0}]
set array_y [expr {$y + 3.0}]
proc array_centre {column row} {
    global array_x array_y pitch
    return [list [expr {$array_x + $column * $pitch + 4.5}] [expr {$array_y + $row * $pitch + 4.5}]]
}

# nets of each unit
proc unit_nets {unit} {
    lassign $unit kind side index
    switch $kind {
        S { return [list top_$side bot_$side 7] }
        D { return [list top_$side xu${index}_plate_$side 7] }
        H { return [list top_$side xh${index}_plate_$side 4.95] }
        V { return [list vg_$side vf$side 7] }
    }
}

# bottom-plate tracks on metal4 under each column
foreach entry [lsort -index 0 -integer $units] {
    lassign $entry r c unit
    lassign [unit_nets $unit] top bottom size
    if {![info exists column_nets($c)] || [lsearch $column_nets($c) $bottom] < 0} {
        lappend column_nets($c) $bottom
    }
}

foreach entry $units {
    lassign $entry r c unit
    lassign [unit_nets $unit] top bottom size
    set side [lindex $unit 1]
    lassign [array_centre [expr {$c + 1}] [expr {$r + 1}]] cx cy
    set shift [expr {$size < 7 ? ($side eq "p" ? 0.7 : -0.7) : 0.0}]
    set name [string map {" " ""} "xc_[lindex $unit 0]$side[lindex $unit 2]_$r$c"]
    place [cap_cell $size] $cx [expr {$cy + $shift}]
    catch {identify $name}
    set track_y [expr {$side eq "p" ? $cy + 2.0 : $cy - 2.0}]
    cut via6 $cx $track_y 0.95
    set bottom_x [expr {$cx - 1.75 + 0.5 * [lsearch $column_nets($c) $bottom]}]
    cut via4 $bottom_x [expr {$cy + $shift}]
    lappend drops(cht) [list $bottom [q $bottom_x] [expr {$cy + $shift + 0.15}]]
}

# dummy ring: plates joined on metal5 and topmetal1, tied to vss
set last_column 9
set last_row 8
for {set c 0} {$c <= $last_column} {incr c} {
    foreach r [list 0 $last_row] {
        lassign [array_centre $c $r] cx cy
        place [cap_cell 7] $cx $cy
    }
}
for {set r 1} {$r < $last_row} {incr r} {
    foreach c [list 0 $last_column] {
        lassign [array_centre $c $r] cx cy
        place [cap_cell 7] $cx $cy
    }
}
lassign [array_centre 0 0] left bottom
lassign [array_centre $last_column $last_row] right top
foreach {x1 y1 x2 y2} [list $left $bottom $right $bottom $left $top $right $top \
        $left $bottom $left $top $right $bottom $right $top] {
    rect metal5 [expr {$x1 - 4.1}] [expr {$y1 - 4.1}] [expr {$x2 + 4.1}] [expr {$y2 + 4.1}]
    rect metal6 [expr {$x1 - 1.0}] [expr {$y1 - 1.0}] [expr {$x2 + 1.0}] [expr {$y2 + 1.0}]
}
set tie_x [expr {$left + 4.5}]
cut via5 $tie_x $bottom 0.31
cut via4 $tie_x [expr {$bottom - 3.5}]
lappend drops(cht) [list vss $tie_x [expr {$bottom - 3.35}]]

# top-plate rows on topmetal2, joined by topmetal1 trunks at both sides
set trunk_left(top_p) [expr {$array_x - 3.0}]
set trunk_left(vg_p) [expr {$array_x - 7.0}]
set trunk_right(top_n) [expr {$array_x + 10 * $pitch + 3.0}]
set trunk_right(vg_n) [expr {$array_x + 10 * $pitch + 7.0}]
lassign [array_centre 1 1] first_x lowest_y
lassign [array_centre 8 7] last_x highest_y
for {set r 0} {$r < 7} {incr r} {
    lassign [array_centre 1 [expr {$r + 1}]] cx cy
    set ci [expr {$r == 2 || $r == 4}]
    set p_net [expr {$ci ? "vg_p" : "top_p"}]
    set n_net [expr {$ci ? "vg_n" : "top_n"}]
    set p_x $trunk_left($p_net)
    set n_x $trunk_right($n_net)
    rect metal7 [expr {$p_x - 1.0}] [expr {$cy + 1.0}] [expr {$last_x + 1.0}] [expr {$cy + 3.0}]
    rect metal7 [expr {$first_x - 1.0}] [expr {$cy - 3.0}] [expr {$n_x + 1.0}] [expr {$cy - 1.0}]
    cut via6 $p_x [expr {$cy + 2.0}] 0.95
    cut via6 $n_x [expr {$cy - 2.0}] 0.95
}
set pad_y [expr {$array_y - 3.0}]
foreach {net x} [concat [array get trunk_left] [array get trunk_right]] {
    rect metal6 [expr {$x - 1.0}] [expr {$pad_y - 1.0}] [expr {$x + 1.0}] [expr {$highest_y + 3.0}]
    cut via5 $x $pad_y 0.31
    cut via4 $x $pad_y
    lappend drops(cht) [list $net $x [expr {$pad_y + 0.15}]]
}

# Trunks on metal4 left of the rows, for every net in more than one channel
set channels {}
foreach name $order { if {[string match ch* $name]} { lappend channels $name } }
set trunk_nets {}
foreach name $channels {
    foreach net $channel_nets($name) {
        incr net_channels($net)
        if {$net_channels($net) == 2} { lappend trunk_nets $net }
    }
}
set i 0
foreach net $trunk_nets {
    set trunk_x($net) [expr {$x0 - 1.5 - 0.5 * $i}]
    incr i
}

# Stubs and tracks
for {set i 0} {$i < [llength $order]} {incr i} {
    set name [lindex $order $i]
    if {![string match ch* $name]} { continue }
    set below [expr {$i > 0 ? [lindex $order [expr {$i - 1}]] : ""}]
    set above [expr {$i < [llength $order] - 1 ? [lindex $order [expr {$i + 1}]] : ""}]
    draw_channel $name $below $above
    draw_tracks $name
}
foreach net $trunk_nets {
    set ys {}
    foreach name $channels {
        if {[info exists track($name,$net)]} { lappend ys $track($name,$net) }
    }
    set ys [lsort -real $ys]
    vwire metal4 $trunk_x($net) [expr {[lindex $ys 0] - 0.15}] [expr {[lindex $ys end] + 0.15}]
    set trunk_mid($net) [lindex $ys 0]
}

# Ports, on the trunk or on the track of each net; phi1b and phi2b reach no device
set spare_y -3.0
foreach net $port_order {
    if {[info exists trunk_x($net)]} {
        pin $net metal4 $trunk_x($net) $trunk_mid($net)
        continue
    }
    set found 0
    foreach name $channels {
        if {[info exists span($name,$net)]} {
            pin $net metal3 [lindex [lsort -real $span($name,$net)] 0] $track($name,$net)
            set found 1
            break
        }
    }
    if {!$found} {
        hwire metal3 $spare_y $x0 [expr {$x0 + 2.0}]
        pin $net metal3 [expr {$x0 + 1.0}] $spare_y
        set spare_y [expr {$spare_y - 1.0}]
    }
}

# Write the layout
select top cell
puts "int1: layout box [box values]"
gds write $outdir/int1.gds
puts "int1: wrote $outdir/int1.gds"
quit -noprompt
