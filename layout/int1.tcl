# First integrator layout

# OTA1 devices, from design/ota1.sch: name, type, finger width, length, fingers, gate, and the nets
# of the outer and inner strips; the input pair is split in halves for the common centroid
set ota_devices {
    Mb0    n 2.95  0.5  1  ibias ibias vss
    Mb1    n 1.475 0.5  1  ibias vbp   vss
    Mb2    n 1.475 0.5  1  ibias vbpc  vss
    Mpb    p 4     0.5  1  vbp   vbp   vdd
    Mpbc   p 2     1    1  vbpc  vbpc  vdd
    Mtail  p 6     0.5  24 vbp   vdd   tail
    Min1a  p 6     0.13 6  vg_n  tail  foldn
    Min1b  p 6     0.13 6  vg_n  tail  foldn
    Min2a  p 6     0.13 6  vg_p  tail  foldp
    Min2b  p 6     0.13 6  vg_p  tail  foldp
    Msink1 n 6     0.5  6  cmt   vss   foldn
    Msink2 n 6     0.5  6  cmt   vss   foldp
    Mnc1   n 6     0.3  4  casn  foldn von
    Mnc2   n 6     0.3  4  casp  foldp vop
    Mpc1   p 6     0.5  20 vbpc  srcn  von
    Mpc2   p 6     0.5  20 vbpc  srcp  vop
    Mps1   p 5     0.5  8  vbp   vdd   srcn
    Mps2   p 5     0.5  8  vbp   vdd   srcp
    Mbn1   n 6     0.5  1  foldn vss   casn
    Mbn2   n 6     0.5  1  foldp vss   casp
    Mbp1   p 3     0.5  2  vbp   vdd   casn
    Mbp2   p 3     0.5  2  vbp   vdd   casp
    Ms1    n 0.5   0.5  1  phi1  vop   refp
    Ms2    n 0.5   0.5  1  phi1  von   refn
    Ms3    n 0.5   0.5  1  phi1  cmc   refbp
    Ms4    n 0.5   0.5  1  phi1  cmc   refbn
    Ms5    n 0.5   0.5  1  phi2  vcm   refp
    Ms6    n 0.5   0.5  1  phi2  vcm   refn
    Ms7    n 0.5   0.5  1  phi2  ibias refbp
    Ms8    n 0.5   0.5  1  phi2  ibias refbn
    Md3    n 0.3   0.5  1  phi1b cmc   cmc
    Md4    n 0.3   0.5  1  phi1b cmc   cmc
}

# Stacks of channels and rows, bottom to top. The upper stack is drawn mirrored, so that its
# drains and sources face the array below it.
set stacks {
    left  {chL0 L1 chL1 L2 chL2 L3 chL3 L4 chL4 L5 chL5}
    right {chR0 sw_n chR1 sw_p chR2}
    lower {chD0 D2 chD1 D1 ch_lo}
    upper {ch_hi U1 chU1 U2 chU0}
}

# OTA1, compensation and top-plate switch rows, left of the array
set rows(L1) {cap xCrn 7 refn refbn cap xCsn 4.5 von cmc tap vss xcmn tap vss Ms4 Md4 Ms8 Ms2 Ms6 tap vss
    Mb0 Mb1 Mb2 tap vss Ms5 Ms1 Ms7 Md3 Ms3 tap vss xcmp tap vss cap xccomp 8 ccp ccn cap xCsp 4.5 vop cmc
    cap xCrp 7 refp refbp}
set rows(L2) {tap vss Mnc1 Mbn1 tap vss well vdd {ntap vdd Mbp1} tap vss Msink1 tap vss Msink2 tap vss
    well vdd {ntap vdd Mbp2} tap vss Mbn2 Mnc2 tap vss}
set switches {gap 2.0 tap vss xtpc xtpv tap vss xtnv xtnc tap vss}
set rows(L3) {well vdd {ntap vdd Min1a Min2a ntap vdd Min2b Min1b ntap vdd}}
set rows(L4) {well vdd {ntap vdd Mps1 Mpc1 ntap vdd Mpc2 Mps2 ntap vdd}}
set rows(L5) {well vdd {ntap vdd Mpb Mpbc ntap vdd Mtail ntap vdd}}

# Bootstrapped switches and the bottom-plate short, right of the array, mirrored about the short
set rows(sw_n) {tap vss xbsp_m9 xbsp_m8 xbsp_m7 xbsp_m6 xbsp_m5 xbsp_m4 xbsp_m1 tap vss xsh_n tap vss
    well vdd {ntap vdd xsh_p ntap vdd} tap vss xbsn_m1 xbsn_m4 xbsn_m5 xbsn_m6 xbsn_m7 xbsn_m8 xbsn_m9 tap vss}
set rows(sw_p) {cap xbsp_c1 16 xbsp_top xbsp_bot well xbsp_top {ntap xbsp_top xbsp_m3 xbsp_m2}
    well vdd {ntap vdd xbsp_m10} gap 4.0 well vdd {ntap vdd xbsn_m10}
    well xbsn_top {ntap xbsn_top xbsn_m2 xbsn_m3} cap xbsn_c1 16 xbsn_top xbsn_bot}

# Channel plans: one entry a track, nets in one entry share it, "-" leaves a track empty and "*"
# packs the remaining nets; quiet nets get a track of their own between empty ones
set plan(chL2) {vss vdd casn casp foldn foldp von vop - vcmi - top_n - top_p - vg_n - - vg_p}
set quiet {vop von foldn foldp tail casn casp bot_p bot_n vbp vbpc cmc cmt}

# Nets with a trunk at the outer edges of the layout, nearest first: the bias lines inside, the
# supplies between them and the references, the clocks and codes outside. Any other net in more
# than one channel of a stack gets a trunk of its own beside its devices.
set global_nets {vbp vbpc ibias vdd vrefp vss vrefn vcm cmt cmc vcmi vinp vinn
    phi1d phi1db phi2d phi2db phi1 phi1b phi2 phi2b
    t1_0 t1_1 t1_2 t1_3 t1_4 t1_5 t1_6 t1_7 t2_0 t2_1 t2_2 t2_3}

# Port order of the int1 subcircuit
set port_order {vinp vinn t1_0 t1_1 t1_2 t1_3 t1_4 t1_5 t1_6 t1_7 t2_0 t2_1 t2_2 t2_3
    vop von vfp vfn cmc cmt vrefp vcm vrefn vcmi ibias
    phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db vdd vss}

# Folders and Magic settings
set outdir build/int1
file mkdir $outdir/mag
drc off
locking disable
snap internal

# Geometry helpers (microns). Nothing is drawn while dry is set, and while flip is set a row is
# drawn mirrored about the line y = flip.
set dry 0
set flip ""

proc q {v} { return [format %.3f [expr {round($v / 0.005) * 0.005}]] }

proc fy {y} {
    global flip
    if {$flip eq ""} { return $y }
    return [expr {2.0 * $flip - $y}]
}

proc rect {layer x1 y1 x2 y2} {
    global dry
    if {$dry} { return }
    set y1 [fy $y1]
    set y2 [fy $y2]
    set xa [expr {min($x1, $x2)}]; set xb [expr {max($x1, $x2)}]
    set ya [expr {min($y1, $y2)}]; set yb [expr {max($y1, $y2)}]
    box values [q $xa]um [q $ya]um [q $xb]um [q $yb]um
    paint $layer
}

proc vwire {layer x y1 y2 {half 0.1}} { rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2 }
proc hwire {layer y x1 x2 {half 0.1}} { rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}] }
proc cut {layer x y {half 0.1}} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# landing pad of a via stack, big enough for the minimum area
proc pad {layer x y} { vwire $layer $x [expr {$y - 0.375}] [expr {$y + 0.375}] }

proc pin {net layer x y} {
    global port_order
    box values [q [expr {$x - 0.05}]]um [q [expr {$y - 0.05}]]um [q [expr {$x + 0.05}]]um [q [expr {$y + 0.05}]]um
    label $net c $layer
    select clear
    select area label
    port make [expr {[lsearch $port_order $net] + 1}]
    select clear
}

proc place {cell x y name} {
    global dry flip
    if {$dry} { return }
    set y [fy $y]
    box values [q $x]um [q $y]um [q $x]um [q $y]um
    if {$flip eq ""} {
        getcell $cell child 0 0 parent [q $x]um [q $y]um
    } else {
        getcell $cell v child 0 0 parent [q $x]um [q $y]um
    }
    if {$name ne ""} { catch {identify $name} }
}

# Device cells from the kit generators, with their bounding box and contact positions
proc device_cell {type w l nf} {
    global cellinfo outdir
    set key $type/$w/$l/$nf
    if {[info exists cellinfo($key)]} { return $key }
    set generator [expr {$type eq "n" ? "sg13g2::sg13_lv_nmos" : "sg13g2::sg13_lv_pmos"}]
    set params [list w $w l $l nf $nf topc 0 botc 1 conn_gates [expr {$nf > 1}] guard 0 viagate 0 \
        viasrc 0 viadrn 0]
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
        if {[string match *diffc $layer] && [regexp {^rect -?\d+ -?\d+ -?\d+ (-?\d+)} $line -> y2]} {
            set strip_top [expr {max([info exists strip_top] ? $strip_top : -1e9, $y2 * 0.005)}]
        }
        if {[regexp {^rlabel \S+ (-?\d+) (-?\d+) \S+ \S+ \S+ (\S+)} $line -> x y name]} {
            dict set labels $name [list [expr {$x * 0.005}] [expr {$y * 0.005}]]
        }
    }
    lassign [dict get $labels [expr {$nf > 1 ? "D0" : "D"}]] drain_x strip_y
    set pitch [expr {[lindex [dict get $labels [expr {$nf > 1 ? "S1" : "S"}]] 0] - $drain_x}]
    set gate_y [lindex [dict get $labels G] 1]
    set cellinfo($key) [dict create cell $cell bbox $bbox pitch $pitch first_x $drain_x gate_y $gate_y strip_y $strip_y \
        strip_top $strip_top nf $nf]
    return $key
}

proc cap_cell {size} {
    global capcell
    if {![info exists capcell($size)]} {
        set capcell($size) [magic::gencell_makecell sg13g2::cap_cmim w $size l $size]
    }
    return $capcell($size)
}

proc mos {name type w l nf gate outer inner} {
    global devices
    set devices($name) [dict create type $type w $w l $l nf $nf gate $gate outer $outer inner $inner \
        key [device_cell $type $w $l $nf]]
}

# Pins and metal4 blockages. A pin is a stub end that a channel track picks up: metal2 from a row's
# drains and sources, metal4 from gates and from the array, tm1 and via3 for the trunks that come
# from the array. A blockage keeps the trunks of one stack apart from the metal4 of its slots.
proc add_pin {channel net x y layer} {
    global pins
    lappend pins($channel) [list $net $x $y $layer]
}

proc block {slot x1 x2} {
    global blocked
    lappend blocked($slot) [list $x1 $x2]
}

proc add_up {row net x y} {
    global row_up
    add_pin $row_up($row) $net $x [fy $y] metal2
}

proc add_down {row net x y} {
    global row_down
    add_pin $row_down($row) $net $x [fy $y] metal4
    block $row_down($row) [expr {$x - 0.1}] [expr {$x + 0.1}]
    block $row [expr {$x - 0.1}] [expr {$x + 0.1}]
}

# One MOS with its lowest edge at base and its left edge at x; returns the right edge
proc draw_mos {row name x base} {
    global devices cellinfo
    set device $devices($name)
    set info $cellinfo([dict get $device key])
    set bbox [dict get $info bbox]
    set ox [expr {$x - [lindex $bbox 0]}]
    set oy [expr {$base - [lindex $bbox 1]}]
    place [dict get $info cell] $ox $oy $name

    set nf [dict get $info nf]
    set pitch [dict get $info pitch]
    set top [expr {$oy + [lindex $bbox 3]}]
    set strip [expr {$oy + [dict get $info strip_y]}]
    set outer_y [expr {$top + 0.35}]
    set inner_y [expr {$top + 0.85}]
    set columns {}
    set first [expr {$ox + [dict get $info first_x]}]
    for {set i 0} {$i <= $nf} {incr i} { lappend columns [expr {$first + $i * $pitch}] }

    # The generator puts no via1 on the source and drain strips, so that their metal2 does not run
    # the height of the fingers beside each other: each strip is lifted from its top end only.
    set strip_top [expr {$oy + [dict get $info strip_top]}]
    set via_y [expr {$strip_top - 0.16}]
    set metal_y1 [expr {$via_y - 0.16}]
    set metal_y2 $strip_top

    # narrow fingers get more metal1, for its minimum area and room for the via
    if {[dict get $device w] < 0.5} {
        set via_y [expr {$strip + 0.35}]
        set metal_y1 [expr {$strip - 0.1}]
        set metal_y2 [expr {$strip + 0.55}]
    }
    foreach column $columns {
        rect metal1 [expr {$column - 0.115}] $metal_y1 [expr {$column + 0.115}] $metal_y2
        cut via1 $column $via_y
        vwire metal2 $column [expr {$via_y - 0.15}] [expr {$top + 1.0}]
    }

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

    # The generator's gate vias sit too near the source and drain strips at l = 0.5 um, so the
    # gates are joined on metal1 only and the via stack hangs below the gate contacts.
    set gates {}
    for {set i 0} {$i < $nf} {incr i} { lappend gates [expr {$first + ($i + 0.5) * $pitch}] }
    set gate_x [lindex $gates [expr {$nf / 2}]]
    set gate_y [expr {$oy + [dict get $info gate_y]}]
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
    set contact [expr {$type eq "tap" ? "psc" : "nsc"}]
    set diffusion [expr {$type eq "tap" ? "psd" : "nsd"}]
    rect $contact [expr {$cx - 0.15}] [expr {$base + 0.07}] [expr {$cx + 0.15}] [expr {$top - 0.07}]
    rect $diffusion [expr {$cx - 0.22}] $base [expr {$cx + 0.22}] $top
    rect metal1 [expr {$cx - 0.15}] $base [expr {$cx + 0.15}] $top
    cut via1 $cx [expr {$top - 0.2}]
    add_up $row $net $cx [expr {$top - 0.2}]
    return [expr {$x + 0.44}]
}

# Kit inverter: input and output down to the gate channel, rails stretched to the right for the
# supply vias
proc draw_inv {row name input output x base} {
    place sg13g2_inv_1 $x $base $name
    foreach net [list $input $output] px [list [expr {$x + 0.4675}] [expr {$x + 0.97}]] \
            py [list [expr {$base + 1.685}] [expr {$base + 2.6}]] {
        foreach layer {via1 via2 via3} { cut $layer $px $py }
        foreach layer {metal2 metal3} { pad $layer $px $py }
        add_down $row $net $px $py
    }
    rect metal1 [expr {$x + 1.44}] [expr {$base + 3.56}] [expr {$x + 2.6}] [expr {$base + 4.0}]
    rect metal1 [expr {$x + 1.44}] [expr {$base - 0.22}] [expr {$x + 2.6}] [expr {$base + 0.22}]
    cut via1 [expr {$x + 1.75}] [expr {$base + 3.78}]
    cut via1 [expr {$x + 2.3}] $base
    add_up $row vdd [expr {$x + 1.75}] [expr {$base + 3.78}]
    add_up $row vss [expr {$x + 2.3}] $base
    return [expr {$x + 2.6}]
}

# MIM capacitor in a row, both plates up to the channel above: the bottom plate through a via
# stack under its corner, the top plate through a pad above it
proc draw_cap {row name size top_net bottom_net x base} {
    set half [expr {$size / 2.0}]
    set cx [expr {$x + $half + 0.6}]
    set cy [expr {$base + $half + 0.6}]
    place [cap_cell $size] $cx $cy $name

    set bottom_x [expr {$cx - $half + 0.5}]
    set bottom_y [expr {$cy + $half - 0.3}]
    foreach layer {via4 via3 via2} { cut $layer $bottom_x $bottom_y }
    foreach layer {metal3 metal4} { pad $layer $bottom_x $bottom_y }
    add_up $row $bottom_net $bottom_x $bottom_y

    set top_x [expr {$cx + $half - 1.35}]
    set pad_y [expr {$cy + $half + 1.6}]
    rect metal6 [expr {$top_x - 0.95}] $cy [expr {$top_x + 0.95}] [expr {$pad_y + 0.95}]
    cut via5 $top_x $pad_y 0.31
    foreach layer {via4 via3 via2} { cut $layer $top_x $pad_y }
    foreach layer {metal3 metal4} { pad $layer $top_x $pad_y }
    add_up $row $top_net $top_x $pad_y
    foreach column [list $bottom_x $top_x] { block $row [expr {$column - 0.2}] [expr {$column + 0.2}] }
    return [expr {$x + $size + 1.2}]
}

# Place a row from left to right: MOS from the device table, taps, n-well islands, inverters,
# capacitors and gaps; returns its top edge
proc draw_row {row elements x base} {
    global row_right devices cellinfo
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
            inv {
                lassign [lrange $elements [expr {$i + 1}] [expr {$i + 3}]] name input output
                if {$previous ne ""} { set x [expr {$x + 1.2}] }
                set x [draw_inv $row $name $input $output $x $base]
                set x [expr {$x + 0.6}]
                set top [expr {max($top, $base + 4.2)}]
                incr i 4
            }
            cap {
                lassign [lrange $elements [expr {$i + 1}] [expr {$i + 4}]] name size top_net bottom_net
                if {$previous ne ""} { set x [expr {$x + 0.6}] }
                set x [draw_cap $row $name $size $top_net $bottom_net $x $base]
                set top [expr {max($top, $base + $size + 1.2 + 2.6)}]
                incr i 5
            }
            default {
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

# Kit inverter, read as drawn
gds readonly true
gds read $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds

# OTA1 and the switches of int1 around it
foreach {name type w l nf gate outer inner} $ota_devices {
    mos $name $type $w $l $nf $gate $outer $inner
}
mos xcmp n 4 0.5 2 phi2db vop ccp
mos xcmn n 4 0.5 2 phi2db von ccn
mos xtpc n 4 0.13 4 phi1 top_p vcmi
mos xtnc n 4 0.13 4 phi1 top_n vcmi
mos xtpv n 4 0.13 4 phi2 top_p vg_p
mos xtnv n 4 0.13 4 phi2 top_n vg_n

# Bootstrapped input switches (bootsw), one a side, and the bottom-plate short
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
    set code($u) [list $t $tb]
}

# MIM array: Cs, DAC1, DAC2a and Ci1 units of both sides, common centroid about the array centre,
# inside a ring of dummy units. Upper half as drawn; the lower half is its point mirror, with the
# sides swapped except for Ci1. S is Cs, D a DAC1 unit, H a DAC2a unit, V is Ci1. The DAC units lie
# in the outer rows, next to their drivers above and below the array; Cs leaves to the right and
# Ci1 to the left. Ci1 fills half a row a side, so its top-plate tracks cross fewer units.
set upper_rows {
    6 {0 {D p 0} 1 {D n 4} 2 {D p 1} 3 {D n 5} 4 {D n 6} 5 {D p 2} 6 {D n 7} 7 {D p 3}}
    5 {0 {S p} 1 {H p 0} 2 {H n 2} 3 {S n} 4 {S n} 5 {H n 3} 6 {H p 1} 7 {S p}}
    4 {0 {V p} 1 {V p} 2 {V p} 3 {V p} 4 {V n} 5 {V n} 6 {V n} 7 {V n}}
    3 {4 {S p} 5 {S n} 6 {S n} 7 {S p}}
}
set units {}
foreach {r columns} $upper_rows {
    foreach {c unit} $columns {
        set mirrored $unit
        if {[lindex $unit 0] ne "V"} {
            set mirrored [lreplace $unit 1 1 [expr {[lindex $unit 1] eq "p" ? "n" : "p"}]]
        }
        lappend units [list $r $c $unit] [list [expr {6 - $r}] [expr {7 - $c}] $mirrored]
    }
}

# Each row has a top-plate track over the upper and one over the lower half of its units. The side
# on top alternates from row to row, so that the tracks facing each other across a gap are of one
# side; where they are of one net (rows 0 and 1, rows 5 and 6) they become one track in the gap.
set track_up {0 p 1 n 2 p 3 n 4 p 5 n 6 p}
set gap_track {0 up 1 down 5 up 6 down}

set pitch 9.0
set array_x 0.0
set array_y 0.0
set array_right [expr {$array_x + 10 * $pitch}]
set array_top [expr {$array_y + 9 * $pitch}]
proc unit_centre {column row} {
    global array_x array_y pitch
    return [list [expr {$array_x + ($column + 1) * $pitch + 4.5}] [expr {$array_y + ($row + 1) * $pitch + 4.5}]]
}

# nets of each unit: top plate, bottom plate, size
proc unit_nets {unit} {
    lassign $unit kind side index
    switch $kind {
        S { return [list top_$side bot_$side 7] }
        D { return [list top_$side xu${index}_plate_$side 7] }
        H { return [list top_$side xh${index}_plate_$side 4.95] }
        V { return [list vg_$side vf$side 7] }
    }
}

# Top-plate trunks on topmetal1 left of the array, and the bottom-plate trunks of Ci1 (left) and
# Cs (right) on metal4 beside it
set top_trunk(top_p) [expr {$array_x - 4.5}]
set top_trunk(top_n) [expr {$array_x - 9.5}]
set top_trunk(vg_n) [expr {$array_x - 14.5}]
set top_trunk(vg_p) [expr {$array_x - 19.5}]
set bus_trunk(vfp) [expr {$array_x - 0.8}]
set bus_trunk(vfn) [expr {$array_x - 2.3}]
set bus_trunk(bot_p) [expr {$array_right + 0.8}]
set bus_trunk(bot_n) [expr {$array_right + 2.3}]
set left_edge [expr {$top_trunk(vg_p) - 3.5}]
set right_start [expr {$array_right + 4.0}]

# DAC drivers: each half of a unit (the switches of one plate) sits above or below the array on the
# side of its plate, in two rows a side ordered by the plate's column; the half with the p plate
# holds the unit's inverter
proc half_elements {u side} {
    global code
    lassign $code($u) t tb
    if {$side eq "p"} {
        return [list inv xinv_$u $t $tb tap vss ${u}_rp ${u}_sn ${u}_gpn well vdd [list ntap vdd ${u}_sp ${u}_gpp]]
    }
    return [list tap vss ${u}_rn ${u}_nn ${u}_gnn well vdd [list ntap vdd ${u}_np ${u}_gnp]]
}
set driver_rows {
    U1 {xu0 p xh0 p xh2 n xh3 n xh1 p xu3 p}
    U2 {xu4 n xu1 p xu5 n xu6 n xu2 p xu7 n}
    D1 {xu3 n xh1 n xh3 p xh2 p xh0 n xu0 n}
    D2 {xu7 p xu2 n xu6 p xu5 p xu1 n xu4 p}
}
foreach {row halves} $driver_rows {
    set rows($row) {}
    foreach {u side} $halves {
        if {[llength $rows($row)]} { lappend rows($row) gap 1.0 }
        set rows($row) [concat $rows($row) [half_elements $u $side]]
    }
}

# Slots: channels and rows of every stack, with the channels each row feeds. A normal row sends its
# drains and sources up and its gates down; the upper stack is mirrored.
foreach {stack slots} $stacks {
    set index 0
    foreach name $slots {
        set slot_stack($name) $stack
        set slot_index($name) $index
        if {[string match ch* $name]} {
            lappend channels $name
            set channel_side($name) [dict get {left left right right lower right upper both} $stack]
        } else {
            set below [lindex $slots [expr {$index - 1}]]
            set above [lindex $slots [expr {$index + 1}]]
            if {$stack eq "upper"} {
                set row_up($name) $below
                set row_down($name) $above
            } else {
                set row_up($name) $above
                set row_down($name) $below
            }
        }
        incr index
    }
}
set rows(L2) [concat $rows(L2) $switches]

# Draw every row at its x and base, both zero until placed
proc draw_rows {} {
    global stacks rows row_x row_base row_height row_width flip row_right
    foreach {stack slots} $stacks {
        foreach name $slots {
            if {[string match ch* $name]} { continue }
            set x [expr {[info exists row_x($name)] ? $row_x($name) : 0.0}]
            set base [expr {[info exists row_base($name)] ? $row_base($name) : 0.0}]
            set flip ""
            if {$stack eq "upper" && [info exists row_height($name)]} {
                set flip [expr {$base + $row_height($name) / 2.0}]
            }
            set top [draw_row $name $rows($name) $x $base]
            set flip ""
            set row_height($name) [expr {$top - $base}]
            set row_width($name) [expr {$row_right - $x}]
        }
    }
}

# Array: units, top-plate tracks, bottom-plate drops and buses; with dry set it only gives the pins
proc draw_array {} {
    global units top_trunk bus_trunk bus_y track_up gap_track
    set top_tracks {}
    foreach entry $units {
        lassign $entry r c unit
        lassign [unit_nets $unit] top bottom size
        lassign $unit kind side index
        lassign [unit_centre $c $r] cx cy
        set up [expr {[dict get $track_up $r] eq $side}]
        set shift [expr {$size < 7 ? ($up ? 0.7 : -0.7) : 0.0}]
        set name [string map {" " ""} "xc_$kind$side$index\_$r$c"]
        place [cap_cell $size] $cx [expr {$cy + $shift}] $name

        # top plate to its row track, or to the track in the gap
        set via_y [expr {$up ? $cy + 2.0 : $cy - 2.0}]
        cut via6 $cx $via_y 0.95
        set track_y $via_y
        if {[dict exists $gap_track $r] && [dict get $gap_track $r] eq ($up ? "up" : "down")} {
            set track_y [expr {$up ? $cy + 4.5 : $cy - 4.5}]
            rect metal7 [expr {$cx - 1.0}] [expr {$up ? $via_y - 1.0 : $via_y + 1.0}] [expr {$cx + 1.0}] $track_y
        }
        dict lappend top_tracks [list $top $track_y] $cx

        # bottom plate: DAC plates drop to the driver channels, Cs and Ci1 join their buses
        if {$kind eq "D" || $kind eq "H"} {
            set inner [expr {$r == 5 || $r == 1}]
            set drop_x [expr {$cx + ($inner ? 2.5 : -2.5)}]
            set drop_y [expr {$cy + $shift}]
            cut via4 $drop_x $drop_y
            set channel [expr {$r >= 4 ? "ch_hi" : "ch_lo"}]
            add_pin $channel $bottom $drop_x $drop_y metal4
            block $channel [expr {$drop_x - 0.1}] [expr {$drop_x + 0.1}]
        } else {
            set bus [expr {$side eq "p" ? $cy - 1.6 : $cy + 1.6}]
            cut via4 $cx $bus
            cut via3 $cx $bus
            pad metal4 $cx $bus
            dict lappend buses [list $bottom $bus] $cx
        }
    }

    # top-plate tracks on topmetal2, to their trunk on topmetal1
    foreach {key xs} $top_tracks {
        lassign $key net y
        set x_trunk $top_trunk($net)
        set xs [lsort -real $xs]
        rect metal7 [expr {$x_trunk - 1.0}] [expr {$y - 1.0}] [expr {[lindex $xs end] + 1.0}] [expr {$y + 1.0}]
        cut via6 $x_trunk $y 0.95
        lappend top_track_y($net) $y
    }

    # bottom-plate buses on metal3, to their trunk beside the array
    foreach {key xs} $buses {
        lassign $key net y
        set x_trunk $bus_trunk($net)
        set xs [lsort -real $xs]
        set x1 [expr {min([lindex $xs 0], $x_trunk) - 0.3}]
        set x2 [expr {max([lindex $xs end], $x_trunk) + 0.3}]
        hwire metal3 $y $x1 $x2 0.3
        cut via3 $x_trunk $y
        lappend bus_y($net) $y
    }

    # dummy ring: plates joined on metal5 and topmetal1, dropped to vss in the lower channel
    for {set c -1} {$c <= 8} {incr c} {
        foreach r {-1 7} {
            lassign [unit_centre $c $r] cx cy
            place [cap_cell 7] $cx $cy ""
        }
    }
    for {set r 0} {$r <= 6} {incr r} {
        foreach c {-1 8} {
            lassign [unit_centre $c $r] cx cy
            place [cap_cell 7] $cx $cy ""
        }
    }
    lassign [unit_centre -1 -1] left bottom
    lassign [unit_centre 8 7] right top
    foreach {x1 y1 x2 y2} [list $left $bottom $right $bottom $left $top $right $top \
            $left $bottom $left $top $right $bottom $right $top] {
        rect metal5 [expr {$x1 - 4.1}] [expr {$y1 - 4.1}] [expr {$x2 + 4.1}] [expr {$y2 + 4.1}]
        rect metal6 [expr {$x1 - 1.0}] [expr {$y1 - 1.0}] [expr {$x2 + 1.0}] [expr {$y2 + 1.0}]
    }
    set tie_x [expr {$left + 4.5}]
    cut via5 $tie_x $bottom 0.31
    cut via4 $tie_x [expr {$bottom - 3.5}]
    add_pin ch_lo vss $tie_x [expr {$bottom - 3.5}] metal4
    block ch_lo [expr {$tie_x - 0.1}] [expr {$tie_x + 0.1}]
    return [array get top_track_y]
}

# First pass: widths and heights of the rows
set dry 1
draw_rows

# Place the rows: the OTA centred left of the array with the top-plate switches at the end of L2
# nearest the array, the switch rows right of it, and the drivers centred under and over it
set dry 1
set saved $rows(L2)
set rows(L2) [lrange $saved 0 end-[llength $switches]]
draw_rows
set ota_width $row_width(L2)
set rows(L2) $saved
set switch_width [expr {$row_width(L2) - $ota_width}]
set widest 0.0
foreach name {L1 L3 L4 L5} { set widest [expr {max($widest, $row_width($name))}] }
set ota_centre [expr {$left_edge - max($widest / 2.0, $ota_width / 2.0 + $switch_width)}]
foreach name {L1 L3 L4 L5} { set row_x($name) [expr {$ota_centre - $row_width($name) / 2.0}] }
set row_x(L2) [expr {$ota_centre - $ota_width / 2.0}]
foreach name {sw_n sw_p} { set row_x($name) $right_start }
set array_centre [expr {($array_x + $array_right) / 2.0}]
foreach name {U1 U2 D1 D2} { set row_x($name) [expr {$array_centre - $row_width($name) / 2.0}] }

# Second pass: pins at their final x
array unset pins
array unset blocked
draw_rows
set top_track_list [draw_array]

# Pins that the trunks from the array bring: top plates drop from topmetal1 into chL2, the Cs
# bottom plates reach chR1 on their metal4 trunks
foreach net {top_p top_n vg_p vg_n} {
    add_pin chL2 $net $top_trunk($net) 0 tm1
    block chL2 [expr {$top_trunk($net) - 0.5}] [expr {$top_trunk($net) + 0.5}]
}
foreach net {bot_p bot_n} {
    add_pin chR1 $net $bus_trunk($net) 0 via3
}
foreach {stack nets} {left {top_p top_n vg_p vg_n vfp vfn} right {bot_p bot_n}} {
    foreach slot [dict get $stacks $stack] {
        foreach net $nets {
            set x [expr {[info exists top_trunk($net)] ? $top_trunk($net) : $bus_trunk($net)}]
            block $slot [expr {$x - 0.5}] [expr {$x + 0.5}]
        }
    }
}

# Nets of every channel, and the stacks each net appears in
foreach name $channels {
    set channel_nets($name) {}
    if {![info exists pins($name)]} { continue }
    foreach item $pins($name) {
        set net [lindex $item 0]
        if {[lsearch -exact $channel_nets($name) $net] < 0} { lappend channel_nets($name) $net }
        if {![info exists net_channels($net)] || [lsearch -exact $net_channels($net) $name] < 0} {
            lappend net_channels($net) $name
        }
    }
}

# Outer trunks: left of the OTA for the channels of the left stack, right of everything for those
# of the right and lower stacks; the upper stack's channels reach both
set left_limit 1e9
foreach name {L1 L2 L3 L4 L5} { set left_limit [expr {min($left_limit, $row_x($name))}] }
set right_limit -1e9
foreach name {sw_n sw_p U1 U2 D1 D2} { set right_limit [expr {max($right_limit, $row_x($name) + $row_width($name))}] }
set left_count 0
set right_count 0
set trunk_order [lsort -unique [concat $global_nets [array names net_channels]]]
foreach net [concat $global_nets $trunk_order] {
    if {[info exists far_done($net)]} { continue }
    set far_done($net) 1
    if {[lsearch -exact $global_nets $net] < 0 || ![info exists net_channels($net)]} { continue }
    set sides {}
    foreach name $net_channels($net) { lappend sides $channel_side($name) }
    set needs_left [expr {[lsearch -exact $sides left] >= 0}]
    set needs_right [expr {[lsearch -exact $sides right] >= 0}]
    if {[llength $net_channels($net)] < 2 && !($needs_left && $needs_right)} { continue }
    if {$needs_left && $needs_right && [lsearch -exact $sides both] < 0} {
        puts stderr "int1: $net joins the left and right stacks through no upper channel"
        exit 1
    }
    if {!$needs_left && !$needs_right} { set needs_right 1 }
    if {$needs_left} {
        set far_left($net) [expr {$left_limit - 1.5 - 1.0 * $left_count}]
        incr left_count
    }
    if {$needs_right} {
        set far_right($net) [expr {$right_limit + 1.5 + 1.0 * $right_count}]
        incr right_count
    }
}

# Trunks of their own for the other nets in more than one channel of a stack, at the free metal4
# column nearest the middle of their pins
proc slot_range {names} {
    global slot_index
    set indices {}
    foreach name $names { lappend indices $slot_index($name) }
    return [list [tcl::mathfunc::min {*}$indices] [tcl::mathfunc::max {*}$indices]]
}

proc column_free {stack first last x} {
    global stacks blocked
    set slots [dict get $stacks $stack]
    for {set i $first} {$i <= $last} {incr i} {
        set slot [lindex $slots $i]
        if {![info exists blocked($slot)]} { continue }
        foreach interval $blocked($slot) {
            lassign $interval x1 x2
            if {$x + 0.1 + 0.25 > $x1 && $x - 0.1 - 0.25 < $x2} { return 0 }
        }
    }
    return 1
}

foreach net [lsort [array names net_channels]] {
    if {[lsearch -exact $global_nets $net] >= 0 || [llength $net_channels($net)] < 2} { continue }
    set stack $slot_stack([lindex $net_channels($net) 0])
    foreach name $net_channels($net) {
        if {$slot_stack($name) ne $stack} {
            puts stderr "int1: $net spans two stacks"
            exit 1
        }
    }
    set xs {}
    foreach name $net_channels($net) {
        foreach item $pins($name) {
            if {[lindex $item 0] eq $net} { lappend xs [lindex $item 1] }
        }
    }
    set xs [lsort -real $xs]
    set middle [lindex $xs [expr {[llength $xs] / 2}]]
    lassign [slot_range $net_channels($net)] first last
    set found ""
    for {set step 0} {$step < 400} {incr step} {
        foreach x [list [expr {$middle + 0.05 * $step}] [expr {$middle - 0.05 * $step}]] {
            if {[column_free $stack $first $last $x]} { set found $x; break }
        }
        if {$found ne ""} { break }
    }
    if {$found eq ""} {
        puts stderr "int1: no free column for the trunk of $net"
        exit 1
    }
    # keep the next trunk well away, because trunks run side by side over several rows
    set local_trunk($net) [q $found]
    set slots [dict get $stacks $stack]
    for {set i $first} {$i <= $last} {incr i} {
        block [lindex $slots $i] [expr {$found - 1.0}] [expr {$found + 1.0}]
    }
}

# Extent of each net's track in each channel: its pins and the trunks it meets there
proc track_extent {name net} {
    global pins far_left far_right local_trunk channel_side
    set xs {}
    foreach item $pins($name) {
        if {[lindex $item 0] eq $net} { lappend xs [lindex $item 1] }
    }
    set side $channel_side($name)
    if {[info exists far_left($net)] && $side ne "right"} { lappend xs $far_left($net) }
    if {[info exists far_right($net)] && $side ne "left"} { lappend xs $far_right($net) }
    if {[info exists local_trunk($net)]} { lappend xs $local_trunk($net) }
    set xs [lsort -real $xs]
    set x1 [expr {[lindex $xs 0] - 0.15}]
    set x2 [expr {[lindex $xs end] + 0.15}]

    # a track must hold the minimum metal3 area
    set short [expr {0.8 - ($x2 - $x1)}]
    if {$short > 0} {
        set x1 [expr {$x1 - $short / 2.0}]
        set x2 [expr {$x2 + $short / 2.0}]
    }
    return [list $x1 $x2]
}

# Tracks of each channel: the plan's entries in order, then the rest packed left to right, the
# quiet nets alone between empty tracks
foreach name $channels {
    set entries [expr {[info exists plan($name)] ? $plan($name) : "*"}]
    set listed {}
    foreach entry $entries { if {$entry ne "*" && $entry ne "-"} { lappend listed {*}$entry } }
    set rest {}
    foreach net $channel_nets($name) {
        if {[lsearch -exact $listed $net] < 0} { lappend rest $net }
    }
    if {[llength $rest] && [lsearch -exact $entries *] < 0} {
        puts stderr "int1: channel $name has no track for $rest"
        exit 1
    }
    set tracks {}
    foreach entry $entries {
        if {$entry eq "-"} { lappend tracks {}; continue }
        if {$entry ne "*"} {
            set present {}
            foreach net $entry { if {[lsearch -exact $channel_nets($name) $net] >= 0} { lappend present $net } }
            if {[llength $present]} { lappend tracks $present }
            continue
        }
        set loud {}
        foreach net $rest {
            if {[lsearch -exact $quiet $net] >= 0} {
                if {[llength $tracks] && [llength [lindex $tracks end]]} { lappend tracks {} }
                lappend tracks [list $net] {}
            } else {
                lappend loud [concat [track_extent $name $net] [list $net]]
            }
        }
        set packed {}
        set ends {}
        foreach item [lsort -real -index 0 $loud] {
            lassign $item x1 x2 net
            set placed 0
            for {set k 0} {$k < [llength $packed]} {incr k} {
                if {[lindex $ends $k] + 0.5 <= $x1} {
                    lset packed $k [concat [lindex $packed $k] [list $net]]
                    lset ends $k $x2
                    set placed 1
                    break
                }
            }
            if {!$placed} { lappend packed [list $net]; lappend ends $x2 }
        }
        set tracks [concat $tracks $packed]
    }
    set channel_tracks($name) $tracks
}

# Stack the slots: channels from their track count, rows from their height
proc stack_heights {stack} {
    global stacks channel_tracks row_height
    set y 0.0
    set offsets {}
    foreach name [dict get $stacks $stack] {
        if {[string match ch* $name]} {
            lappend offsets $name $y
            set y [expr {$y + 0.4 + 0.5 * [llength $channel_tracks($name)] + 0.1}]
        } else {
            set y [expr {$y + 1.4}]
            lappend offsets $name $y
            set y [expr {$y + $row_height($name) + 1.6}]
        }
    }
    return [list $offsets $y]
}

proc stack_at {stack origin} {
    global row_base channel_y
    lassign [stack_heights $stack] offsets total
    foreach {name offset} $offsets {
        if {[string match ch* $name]} {
            set channel_y($name) [expr {$origin + $offset}]
        } else {
            set row_base($name) [expr {$origin + $offset}]
        }
    }
}

# lower stack ends below the array, upper starts above it
lassign [stack_heights lower] offsets total
stack_at lower [expr {$array_y - 1.0 - $total}]
stack_at upper [expr {$array_top + 1.0}]

# the left stack ends level with the top of the array, which puts chL2 between the Ci1 rows
lassign [stack_heights left] offsets total
stack_at left [expr {$array_top - $total}]

# the right stack puts chR1 level with the lower Ci1 row, clear of the Cs buses
lassign [stack_heights right] offsets total
set chr1 [dict get $offsets chR1]
set chr1_height [expr {0.5 + 0.5 * [llength $channel_tracks(chR1)]}]
stack_at right [expr {$array_y + 3.5 * $pitch - $chr1 - $chr1_height / 2.0}]

foreach name $channels {
    set y [expr {$channel_y($name) + 0.4}]
    foreach entry $channel_tracks($name) {
        foreach net $entry { set track($name,$net) $y }
        set y [expr {$y + 0.5}]
    }
}

# Final pass: draw
load int1
box values 0 0 0 0
set dry 0
array unset pins
array unset blocked
draw_rows
set top_track_list [draw_array]
array set top_track_y $top_track_list
foreach net {top_p top_n vg_p vg_n} { add_pin chL2 $net $top_trunk($net) 0 tm1 }
foreach net {bot_p bot_n} { add_pin chR1 $net $bus_trunk($net) 0 via3 }

# Stubs: metal2 from the rows' drains, metal4 from gates and the array; trunks from the array end
# in a via stack
foreach name $channels {
    if {![info exists pins($name)]} { continue }
    foreach item $pins($name) {
        lassign $item net x y layer
        set ty $track($name,$net)
        switch $layer {
            metal2 {
                vwire metal2 $x [expr {min($y, $ty) - 0.15}] [expr {max($y, $ty) + 0.15}]
                cut via2 $x $ty
            }
            metal4 {
                vwire metal4 $x [expr {min($y, $ty) - 0.15}] [expr {max($y, $ty) + 0.15}]
                cut via3 $x $ty
            }
            tm1 {
                cut via3 $x $ty
                cut via4 $x $ty
                pad metal4 $x $ty
                cut via5 $x $ty 0.31
                lappend top_track_y($net) $ty
            }
            via3 {
                cut via3 $x $ty
                lappend bus_y($net) $ty
            }
        }
    }
}

# Tracks, and the trunks' vias on them
foreach name $channels {
    foreach entry $channel_tracks($name) {
        foreach net $entry {
            set ty $track($name,$net)
            lassign [track_extent $name $net] x1 x2
            hwire metal3 $ty $x1 $x2
            set side $channel_side($name)
            if {[info exists far_left($net)] && $side ne "right"} { cut via3 $far_left($net) $ty; lappend trunk_y(L,$net) $ty }
            if {[info exists far_right($net)] && $side ne "left"} { cut via3 $far_right($net) $ty; lappend trunk_y(R,$net) $ty }
            if {[info exists local_trunk($net)]} { cut via3 $local_trunk($net) $ty; lappend trunk_y(T,$net) $ty }
        }
    }
}

# Metal4 trunks
foreach key [array names trunk_y] {
    lassign [split $key ,] kind net
    set x [dict get {L far_left R far_right T local_trunk} $kind]
    set x [set ${x}($net)]
    set ys [lsort -real $trunk_y($key)]
    vwire metal4 $x [expr {[lindex $ys 0] - 0.15}] [expr {[lindex $ys end] + 0.15}]
}

# Topmetal1 trunks of the top plates and metal4 trunks of the bottom-plate buses
foreach net {top_p top_n vg_p vg_n} {
    set ys [lsort -real $top_track_y($net)]
    set x $top_trunk($net)
    rect metal6 [expr {$x - 1.0}] [expr {[lindex $ys 0] - 1.0}] [expr {$x + 1.0}] [expr {[lindex $ys end] + 1.0}]
}
foreach net {vfp vfn bot_p bot_n} {
    set ys [lsort -real $bus_y($net)]
    vwire metal4 $bus_trunk($net) [expr {[lindex $ys 0] - 0.2}] [expr {[lindex $ys end] + 0.2}] 0.2
}

# Ports: on a trunk, or on the track of a net in one channel; phi2b reaches no device
set spare_y [expr {$channel_y(chD0) - 2.0}]
foreach net $port_order {
    if {[info exists far_right($net)]} {
        pin $net metal4 $far_right($net) [lindex [lsort -real $trunk_y(R,$net)] 0]
    } elseif {[info exists far_left($net)]} {
        pin $net metal4 $far_left($net) [lindex [lsort -real $trunk_y(L,$net)] 0]
    } elseif {[info exists local_trunk($net)]} {
        pin $net metal4 $local_trunk($net) [lindex [lsort -real $trunk_y(T,$net)] 0]
    } elseif {[info exists bus_trunk($net)]} {
        pin $net metal4 $bus_trunk($net) [lindex [lsort -real $bus_y($net)] 0]
    } elseif {[info exists net_channels($net)]} {
        set name [lindex $net_channels($net) 0]
        lassign [track_extent $name $net] x1 x2
        pin $net metal3 [expr {$x1 + 0.15}] $track($name,$net)
    } else {
        set x [expr {$right_limit - 2.0}]
        hwire metal3 $spare_y $x [expr {$x + 2.0}]
        pin $net metal3 [expr {$x + 1.0}] $spare_y
        set spare_y [expr {$spare_y - 1.0}]
    }
}

# Write the layout
select top cell
puts "int1: layout box [box values]"
gds write $outdir/int1.gds
puts "int1: wrote $outdir/int1.gds"
quit -noprompt
