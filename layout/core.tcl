# every terminal rises on metal3 to a metal4 track of its net in the channel above its row;
# nets that reach more than one channel, and the ports, join on metal3 spines at the left

set out_dir [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout"}]

# devices as in spice/ldo_core.sp: w is the total width, split evenly over nf fingers
# mos nets: drain gate source bulk; rppd: plus minus bulk, drawn as nx straight segments in series;
# cap_cmim: top plate, bottom plate
set devices {
    XPB   sg13_hv_pmos {IB_EA IB_EA VRECT VRECT}    2    2    1
    XPOFF sg13_hv_pmos {GATE EN VRECT VRECT}        1    0.4  1
    XPENI sg13_hv_pmos {ENB EN VRECT VRECT}         0.5  0.4  1
    XNENI sg13_hv_nmos {ENB EN VSS VSS}             0.5  0.45 1

    XPHV1 sg13_hv_pmos {HV1 LIGHT_H VRECT VRECT}    1    0.4  1
    XPHV2 sg13_hv_pmos {HEAVY_H ENB HV1 VRECT}      1    0.4  1
    XNHV1 sg13_hv_nmos {HEAVY_H LIGHT_H VSS VSS}    0.5  0.45 1
    XNHV2 sg13_hv_nmos {HEAVY_H ENB VSS VSS}        0.5  0.45 1

    XPT1  sg13_hv_pmos {TAILM IB_EA VRECT VRECT}    3    2    1
    XPT2  sg13_hv_pmos {TAILH IB_EA VRECT VRECT}    17   2    2
    XPTS  sg13_hv_pmos {TAILM LIGHT_H TAILH VRECT}  2    0.4  1
    XPTE  sg13_hv_pmos {TAILE ENB TAILM VRECT}      2    0.4  1
    XRT   rppd         {TAILE TAIL VSS}             0.5  40   2

    XPR   sg13_lv_pmos {FR VREF TAIL TAIL}          8    2    2
    XPF   sg13_lv_pmos {FL FBIN TAIL TAIL}          8    2    2

    XNSL  sg13_lv_nmos {FL VBNS SSL VSS}            2    4    2
    XRSL  rppd         {SSL VSS VSS}                0.5  454  6
    XNSR  sg13_lv_nmos {FR VBNS SSR VSS}            2    4    2
    XRSR  rppd         {SSR VSS VSS}                0.5  454  6
    XNHL  sg13_lv_nmos {FL VBNS SHL VSS}            12   4    2
    XRHL  rppd         {SHL WHL VSS}                3    454  6
    XNWL  sg13_hv_nmos {WHL HEAVY_H VSS VSS}        2    0.45 1
    XNHR  sg13_lv_nmos {FR VBNS SHR VSS}            12   4    2
    XRHR  rppd         {SHR WHR VSS}                3    454  6
    XNWR  sg13_hv_nmos {WHR HEAVY_H VSS VSS}        2    0.45 1

    XNCL  sg13_hv_nmos {DL VBNC FL VSS}             36   1    6
    XNCR  sg13_hv_nmos {GATE VBNC FR VSS}           36   1    6

    XRPL  rppd         {VRECT PSL VSS}              0.5  43   2
    XPLL  sg13_lv_pmos {PCL DL PSL PSL}             16   5    2
    XPCL  sg13_hv_pmos {DL VBP PCL PCL}             20   0.5  2
    XRPR  rppd         {VRECT PSR VSS}              0.5  43   2
    XPLR  sg13_lv_pmos {PCR DL PSR PSR}             16   5    2
    XPCR  sg13_hv_pmos {GATE VBP PCR PCR}           20   0.5  2

    XPNS  sg13_hv_pmos {VBNS IB_EA VRECT VRECT}     1.6  2    1
    XNRS  sg13_lv_nmos {VBNS VBNS SRS VSS}          0.5  4    1
    XRRS  rppd         {SRS VSS VSS}                0.5  1816 24

    XPRS  sg13_hv_pmos {VBNC IB_EA VRECT VRECT}     1.6  2    1
    XNRC  sg13_hv_nmos {VBNC VBNC SRC VSS}          0.5  8    1
    XRRC  rppd         {SRC VSS VSS}                0.5  3000 50
    XCNC  cap_cmim     {VBNC VSS}                   26   26   1

    XPRH  sg13_hv_pmos {VBH IB_EA VRECT VRECT}      1    2    1
    XNBM  sg13_hv_nmos {VBH VBH VSS VSS}            1    4    1
    XCBH  cap_cmim     {VBH VSS}                    26   26   1
    XRBP  rppd         {VRECT PBR VSS}              0.5  344  6
    XPBL  sg13_lv_pmos {PBL PBL PBR PBR}            20   5    2
    XPBP  sg13_hv_pmos {VBP VBP PBL PBL}            25   0.5  2
    XNBS  sg13_hv_nmos {VBP VBH VSS VSS}            0.69 4    1
    XNBH  sg13_hv_nmos {VBP VBH WBH VSS}            4.45 4    1
    XNBW  sg13_hv_nmos {WBH HEAVY_H VSS VSS}        1    0.45 1

    XNXC  sg13_hv_nmos {VRECT VBNC VFX VSS}         36   1    6
    XNXS  sg13_lv_nmos {VFX VBNS SXS VSS}           2    4    1
    XRXS  rppd         {SXS WXS VSS}                0.5  454  6
    XNXW  sg13_hv_nmos {WXS HEAVY_H VSS VSS}        1    0.45 1

    XCC1  cap_cmim     {VOUT FR}                    30   30   1
    XCC2  cap_cmim     {VOUT FR}                    30   30   1
    XCL1  cap_cmim     {VOUT CX}                    27.7 27.7 1
    XCL2  cap_cmim     {VOUT CX}                    27.7 27.7 1
    XCM1  cap_cmim     {FL VSS}                     30   30   1
    XCM2  cap_cmim     {FL VSS}                     30   30   1
    XCN1  cap_cmim     {CY VSS}                     27.7 27.7 1
    XCN2  cap_cmim     {CY VSS}                     27.7 27.7 1

    XNCX  sg13_hv_nmos {CX LIGHT_H FR VSS}          1    0.45 1
    XNCP  sg13_hv_nmos {CX HEAVY_H VFX VSS}         1    0.45 1
    XNCY  sg13_hv_nmos {CY LIGHT_H FL VSS}          1    0.45 1
    XNCQ  sg13_hv_nmos {CY HEAVY_H VFX VSS}         1    0.45 1

    XRD   rppd         {GATE GD VSS}                0.5  288  4
    XCD1  cap_cmim     {GD VRECT}                   21   21   1
    XCD2  cap_cmim     {GD VRECT}                   21   21   1
    XRH   rppd         {GATE GH VSS}                0.5  77   2
    XCH   cap_cmim     {GH NH}                      18   18   1
    XPSW  sg13_hv_pmos {NH LIGHT_H VRECT VRECT}     4    0.4  1

    XPP   sg13_hv_pmos {VOUT GATE VRECT VRECT}      200  0.4  20
}

# rows from the bottom up; a braced group is one generator call whose fingers
# alternate between the devices named, and dummy fingers are tied to the group's bulk.
# the damping network sits at the left ends, next to the spines, to keep its nodes short
set rows {
    {caps_lower {XCD1 XCH XCBH XCM1 XCC1 XCN1 XCL1}}
    {caps_upper {XCD2 XCNC XCL2 XCN2 XCC2 XCM2}}
    {resistors {XRD XRH XRRC XRRS XRSL XRSR XRXS XRHL XRHR XRBP XRPL XRPR XRT}}
    {nmos {
        {XNHL XNHR XNHR XNHL} {XNSL XNSR XNSR XNSL} {XNCL XNCR XNCR XNCL XNCL XNCR XNCR XNCL XNCL XNCR XNCR XNCL}
        XNWL XNWR XNXW XNXC XNXS XNRC XNRS XNBM XNBS XNBH XNBW
        XNCX XNCY XNCP XNCQ XNENI XNHV1 XNHV2
    }}
    {pmos {
        XPSW {dummy XPR XPF XPF XPR dummy} XPLL XPLR XPCL XPCR XPBL XPBP
        XPT2 XPT1 XPTS XPTE XPB XPNS XPRS XPRH XPOFF XPENI XPHV1 XPHV2 XPP
    }}
}

# drains on this net drop to a strap under the row instead of rising
set straps {pmos VOUT}

set ports {VRECT VSS VOUT FBIN VREF IB_EA EN LIGHT_H}
set wide_nets {VRECT VSS VOUT}

# high-impedance nets get a grounded track or spine on each side, because the control
# and bias lines beside them ride on the rail
set shielded {FBIN VREF FR FL CX CY}

# the damping network's inner nodes must couple to the rail, not to ground, so their tracks
# and spines go outside the rail's. the pass gate goes there too, next to the rail: beside the
# bias lines its wiring held it back on a fast rail rise, and the pass device opened
set rail_side {GATE GD GH NH}

# the pass gate's spine and tracks also run over a metal2 strip on the rail, which takes the
# coupling to the substrate that the long lines would otherwise have. in each channel its track
# goes first, to keep the climbs from the rows short, with a rail-tied track above it
set rail_floor {GATE}
set floor_margin 0.4

# geometry in um
set gap 2.5
set wide_width 2.0
set track_width 0.3
set track_space 0.5
set channel_margin 1.2
set spine_margin 3.0
set stub_width 0.2
set stub_pitch 0.42
set cap_gap 4.0
set strap_width 3.0

proc snap {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x0 y0 x1 y1} {
    set x0 [snap $x0]; set y0 [snap $y0]; set x1 [snap $x1]; set y1 [snap $y1]
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

proc square {layer x y half} {
    set x [snap $x]
    set y [snap $y]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc label_at {name} {
    box values -9999um -9999um -9999um -9999um
    findlabel $name
    set found [box values]
    if {[lindex $found 0] == -9999} {
        error "label $name not found"
    }
    return [list [expr {([lindex $found 0] + [lindex $found 2]) / 2.0}] \
                 [expr {([lindex $found 1] + [lindex $found 3]) / 2.0}]]
}

proc cell_box {name} {
    select clear
    select cell $name
    set bbox [box values]
    select clear
    return $bbox
}

proc place {name x y} {
    select clear
    select cell $name
    move to ${x}um ${y}um
    select clear
}

# the rail goes outside the signals with ground beside it, away from the high-impedance nodes
proc rail_last {nets} {
    global rail_side
    set outer [concat VOUT VSS VRECT $rail_side]
    set inner {}
    set order {}
    foreach net $nets {
        if {[lsearch -exact $outer $net] < 0} {lappend inner $net}
    }
    foreach net $outer {
        if {[lsearch -exact $nets $net] >= 0} {lappend order $net}
    }
    return [concat $inner $order]
}

proc with_shields {nets} {
    global shielded
    set order {}
    foreach net $nets {
        if {[lsearch -exact $shielded $net] >= 0} {
            if {[lindex $order end] ne "shield"} {lappend order shield}
            lappend order $net shield
        } else {
            lappend order $net
        }
    }
    return $order
}

proc floor_first {order} {
    global rail_floor
    set first {}
    foreach net $rail_floor {
        set at [lsearch -exact $order $net]
        if {$at >= 0} {
            set order [lreplace $order $at $at]
            lappend first $net rail_shield
        }
    }
    return [concat $first $order]
}

proc dropped {row_name net direction} {
    global straps
    return [expr {$direction eq "strap" && [dict exists $straps $row_name]
                  && [dict get $straps $row_name] eq $net}]
}

proc width_of {value} {
    global wide_nets wide_width track_width
    if {[lsearch -exact $wide_nets $value] >= 0} {
        return $wide_width
    }
    return $track_width
}

# terminals: kind m1 or m2 is the metal that the landing starts from, head a resistor end,
# m3 a landing drawn already
set terminals {}
proc terminal {x y net kind {direction up}} {
    global terminals row_index
    lappend terminals [list [snap $x] [snap $y] $net $kind $direction $row_index]
}

# device table lookup
set cap_max 0.0
foreach {name type nets w l nf} $devices {
    if {$type eq "cap_cmim"} {
        set cap_max [expr {max($cap_max, $w, $l)}]
    }
    set device_type($name) $type
    set device_nets($name) $nets
    set device_w($name) $w
    set device_l($name) $l
    set device_nf($name) $nf
}

proc mos_net {name pin} {
    global device_nets
    return [lindex $device_nets($name) [lsearch -exact {D G S B} $pin]]
}

# top right corner of the guard ring's centre line
proc ring_corner {name} {
    lassign [instance list abutment $name] x0 y0 x1 y1
    return [list $x1 $y1]
}

proc draw_mos_group {group x y} {
    global device_type device_w device_l device_nf
    set members [lsort -unique [lsearch -all -inline -not -exact $group dummy]]
    set first [lindex $members 0]
    set type $device_type($first)
    set l $device_l($first)
    set finger_w [expr {$device_w($first) / double($device_nf($first))}]
    set bulk [mos_net $first B]
    foreach member $members {
        if {$device_type($member) ne $type || $device_l($member) != $l
                || $device_w($member) / double($device_nf($member)) != $finger_w
                || [mos_net $member B] ne $bulk} {
            error "group $group mixes unlike devices"
        }
        if {[llength $group] > 1 && [llength [lsearch -all -exact $group $member]] != $device_nf($member)} {
            error "group $group does not hold all $device_nf($member) fingers of $member"
        }
    }
    set nf [llength $group]
    set cell [join $members _]
    if {[llength $group] == 1} {
        set cell $first
        set nf $device_nf($first)
    }
    box position ${x}um ${y}um
    if {[llength $group] == 1} {
        # the generator's gate metal2 comes within 0.105 um of the strip ends on a single
        # finger or a long gate, so the gate is drawn on metal1 only and lifted to metal2
        # here, under a ring moved up to make room
        magic::gencell sg13g2::$type $cell w [snap $finger_w] l $l nf $nf guard 1 \
            conn_gates 1 viagate 0 botc 0 set_y_to_guard 0.8
    } else {
        magic::gencell sg13g2::$type $cell w [snap $finger_w] l $l nf $nf guard 1 \
            conn_gates 0 doverlap 0
    }
    place $cell $x $y
    set bbox [cell_box $cell]

    if {[llength $group] == 1} {
        # shared diffusion: strips alternate drain and source from D0
        if {$nf == 1} {
            lassign [label_at $cell/D] x0 yc
            lassign [label_at $cell/S] x1 -
        } else {
            lassign [label_at $cell/D0] x0 yc
            lassign [label_at $cell/S1] x1 -
        }
        set pitch [expr {$x1 - $x0}]
        for {set k 0} {$k <= $nf} {incr k} {
            set pin [expr {$k % 2 ? "S" : "D"}]
            terminal [expr {$x0 + $k * $pitch}] $yc [mos_net $first $pin] m2 \
                [expr {$pin eq "D" ? "strap" : "up"}]
        }
        if {$nf >= 3} {
            lassign [label_at $cell/D2] x2 -
            if {abs($x2 - ($x0 + 2 * $pitch)) > 0.01} {
                error "$cell: drain strips are not where expected"
            }
        }
        # gate carried on metal2 left of the first strip, clear of the strip landings
        lassign [label_at $cell/G] gx gy
        rect m1 [expr {$gx - 0.18}] [expr {$gy - 0.08}] [expr {$gx + 0.18}] [expr {$gy + 0.6}]
        square via1 $gx [expr {$gy + 0.45}] 0.1
        set bar [expr {$gy + 0.45}]
        rect m2 [expr {$x0 - 0.75}] [expr {$bar - 0.145}] [expr {$gx + 0.2}] [expr {$bar + 0.145}]
        terminal [expr {$x0 - 0.5}] $bar [mos_net $first G] m2

        # narrow single fingers: strip metal grown outwards to the minimum area
        if {$nf == 1 && $finger_w < 0.8} {
            set half [expr {max(0.0, (0.16 / ($finger_w - 0.06) - 0.2))}]
            rect m2 [expr {$x0 - 0.1 - $half}] [expr {$yc - $finger_w / 2 + 0.03}] \
                [expr {$x0 + 0.1}] [expr {$yc + $finger_w / 2 - 0.03}]
            rect m2 [expr {$x1 - 0.1}] [expr {$yc - $finger_w / 2 + 0.03}] \
                [expr {$x1 + 0.1 + $half}] [expr {$yc + $finger_w / 2 - 0.03}]
        } elseif {$finger_w < 0.8} {
            error "$cell: fingers under 0.8 um need their own metal2 fix"
        }
    } else {
        if {$finger_w < 1.0} {
            error "$cell: split fingers under 1 um fall short of the metal2 area"
        }
        for {set k 0} {$k < $nf} {incr k} {
            set member [lindex $group $k]
            foreach pin {D S G} {
                lassign [label_at $cell/$pin$k] px py
                set net [expr {$member eq "dummy" ? $bulk : [mos_net $member $pin]}]
                terminal $px $py $net m2 [expr {$pin eq "D" ? "strap" : "up"}]
            }
        }
    }
    lassign [ring_corner $cell] rx ry
    terminal $rx $ry $bulk m1
    return $bbox
}

proc draw_resistor {name x y} {
    global device_type device_nets device_w device_l device_nf
    set nx $device_nf($name)
    if {$nx % 2} {
        error "$name: an odd segment count leaves one end at the bottom"
    }
    set segment [snap [expr {$device_l($name) / double($nx)}]]
    if {abs($segment * $nx - $device_l($name)) > 0.001 * $device_l($name)} {
        error "$name: segments do not add up to l"
    }
    box position ${x}um ${y}um
    magic::gencell sg13g2::$device_type($name) $name w $device_w($name) l $segment nx $nx \
        bar 0 guard 1
    place $name $x $y
    set bbox [cell_box $name]

    # segments in series, joined alternately at the bottom and the top
    for {set k 0} {$k < $nx - 1} {incr k} {
        set end [expr {$k % 2 ? "R1" : "R2"}]
        lassign [label_at $name/${end}_$k] ax ay
        lassign [label_at $name/${end}_[expr {$k + 1}]] bx -
        rect m2 $ax [expr {$ay - 0.15}] $bx [expr {$ay + 0.15}]
    }
    lassign $device_nets($name) plus minus bulk
    lassign [label_at $name/R1_0] px py
    terminal $px $py $plus head
    lassign [label_at $name/R1_[expr {$nx - 1}]] px py
    terminal $px $py $minus head
    lassign [ring_corner $name] rx ry
    terminal $rx $ry $bulk m1
    return $bbox
}

# mim unit with both plates brought up to metal3 above its top edge
proc draw_cap {name x y} {
    global device_w device_l device_nets
    box position ${x}um ${y}um
    magic::gencell sg13g2::cap_cmim $name w $device_w($name) l $device_l($name)
    place $name $x $y
    set bbox [cell_box $name]
    lassign $bbox x0 y0 x1 y1
    lassign $device_nets($name) top bottom
    set landing [expr {$y1 + 2.6}]

    # bottom plate: metal5 tab at the left
    set bx [expr {$x0 + 1.5}]
    rect m5 [expr {$bx - 0.6}] [expr {$y1 - 1.0}] [expr {$bx + 0.6}] [expr {$landing + 0.6}]
    square via4 $bx $landing 0.45
    square m4 $bx $landing 0.6
    square via3 $bx $landing 0.45
    terminal $bx $landing $bottom m3

    # top plate: topmetal1 tab from the plate's middle
    set tx [expr {($x0 + $x1) / 2.0}]
    rect m6 [expr {$tx - 1.0}] [expr {$y1 - 4.0}] [expr {$tx + 1.0}] [expr {$landing + 1.0}]
    square via5 $tx $landing 0.45
    square m5 $tx $landing 0.6
    square via4 $tx $landing 0.45
    square m4 $tx $landing 0.6
    square via3 $tx $landing 0.45
    terminal $tx $landing $top m3
    return [list $x0 $y0 $x1 [expr {$landing + 1.0}]]
}

proc landing {x y kind} {
    switch $kind {
        m1 {
            square m1 $x $y 0.2
            square via1 $x $y 0.1
            square m2 $x $y 0.2
            square via2 $x $y 0.1
        }
        m2 {
            square via2 $x $y 0.1
        }
        head {
            square m2 $x $y 0.2
            square via2 $x $y 0.1
        }
        m3 {}
    }
}

if {[catch {
    load ldo_core -silent
    box values 0 0 0 0
    units microns

    # devices, row by row
    set row_index 0
    set x_start 0.0
    set y 0.0
    set row_tops {}
    set row_bottoms {}
    foreach row $rows {
        lassign $row row_name entries
        set x $x_start
        set top $y
        set row_bottom $y
        if {[dict exists $straps $row_name]} {
            set y [expr {$y + $strap_width + 2.0}]
            set row_bottom $y
        }
        foreach entry $entries {
            if {$entry eq "space"} {
                set x [expr {$x + $cap_max + 1.2 + $cap_gap}]
                continue
            }
            set first [lindex $entry 0]
            if {$first eq "dummy"} {set first [lindex $entry 1]}
            switch -glob $device_type($first) {
                sg13_* {set bbox [draw_mos_group $entry $x $y]}
                rppd - rhigh {set bbox [draw_resistor $first $x $y]}
                cap_cmim {
                    # mim units sit centred on a common pitch, so that the upper and lower
                    # rows form columns
                    draw_cap $first [expr {$x + ($cap_max - $device_w($first)) / 2.0}] \
                        [expr {$y + ($cap_max - $device_l($first)) / 2.0}]
                    set bbox [list $x $y [expr {$x + $cap_max + 1.2}] [expr {$y + $cap_max + 4.8}]]
                }
            }
            set x [expr {[lindex $bbox 2] + ($device_type($first) eq "cap_cmim" ? $cap_gap : $gap)}]
            set top [expr {max($top, [lindex $bbox 3])}]
        }
        lappend row_bottoms $row_bottom
        lappend row_tops $top
        set row_right($row_index) $x

        # channel above the row: one metal4 track per net
        set nets {}
        foreach term $terminals {
            lassign $term tx ty net kind direction index
            if {$index == $row_index && ![dropped $row_name $net $direction]} {
                if {[lsearch -exact $nets $net] < 0} {lappend nets $net}
            }
        }
        set ty [expr {$top + $channel_margin}]
        set shield_ys($row_index) {}
        set rail_shield_ys($row_index) {}
        foreach net [floor_first [with_shields [rail_last $nets]]] {
            if {$net eq "shield"} {
                lappend shield_ys($row_index) [expr {$ty + $track_width / 2.0}]
                set ty [expr {$ty + $track_width + $track_space}]
                continue
            }
            if {$net eq "rail_shield"} {
                lappend rail_shield_ys($row_index) [expr {$ty + $track_width / 2.0}]
                set ty [expr {$ty + $track_width + $track_space}]
                continue
            }
            set w [width_of $net]
            if {[dict exists $straps $row_name] && $w > $track_width} {
                set w $strap_width
            }
            set track($row_index,$net) [expr {$ty + $w / 2.0}]
            set track_w($row_index,$net) $w
            set ty [expr {$ty + $w + $track_space}]
        }
        set channel_nets($row_index) $nets
        set y [expr {$ty + $channel_margin}]
        incr row_index
    }
    set row_count $row_index
    set y_top $y

    # which channels each net reaches
    set all_nets {}
    for {set r 0} {$r < $row_count} {incr r} {
        foreach net $channel_nets($r) {
            lappend reach($net) $r
            if {[lsearch -exact $all_nets $net] < 0} {lappend all_nets $net}
        }
    }
    foreach {row_name net} $straps {
        set r [lsearch -index 0 $rows $row_name]
        lappend reach($net) strap$r
        if {[lsearch -exact $all_nets $net] < 0} {lappend all_nets $net}
    }

    # spines for port nets and nets in more than one channel, left of the rows
    set spine_nets {}
    foreach net $all_nets {
        if {[llength $reach($net)] > 1 || [lsearch -exact $ports $net] >= 0} {
            lappend spine_nets $net
        }
    }
    foreach net $ports {
        if {[lsearch -exact $all_nets $net] < 0} {error "port $net has no terminal"}
    }
    set sx [expr {$x_start - $spine_margin}]
    set shield_xs {}
    foreach net [with_shields [rail_last $spine_nets]] {
        if {$net eq "shield"} {
            lappend shield_xs [expr {$sx - $track_width / 2.0}]
            set sx [expr {$sx - $track_width - $track_space}]
            continue
        }
        set w [width_of $net]
        set spine($net) [expr {$sx - $w / 2.0}]
        set sx [expr {$sx - $w - $track_space}]
    }

    # stubs: metal3 from each terminal to its track, checked for clashes in each channel
    set stubs {}
    set strap_vias {}
    set track_ends {}
    foreach term $terminals {
        lassign $term tx ty net kind direction r
        set row_name [lindex $rows $r 0]
        landing $tx $ty $kind
        if {[dropped $row_name $net $direction]} {
            set yt [expr {[lindex $row_bottoms $r] - 2.0 - $strap_width / 2.0}]
            set key strap$r
        } else {
            set yt $track($r,$net)
            set key $r
        }
        set ylo [expr {min($ty, $yt) - 0.15}]
        set yhi [expr {max($ty, $yt) + 0.15}]
        rect m3 [expr {$tx - $stub_width / 2}] $ylo [expr {$tx + $stub_width / 2}] $yhi
        if {[string match strap* $key]} {
            lappend strap_vias [list $tx $yt]
        } else {
            square via3 $tx $yt 0.1
        }
        lappend stubs [list $tx $ylo $yhi $net]
        dict lappend track_ends $key,$net $tx
    }

    # one via a drain strip onto the strap
    set count [llength $strap_vias]
    for {set k 0} {$k < $count} {incr k} {
        lassign [lindex $strap_vias $k] vx vy
        square via3 $vx $vy 0.1
    }
    set stubs [lsort -real -index 0 $stubs]
    for {set i 0} {$i < [llength $stubs]} {incr i} {
        lassign [lindex $stubs $i] xa ya0 ya1 na
        for {set j [expr {$i + 1}]} {$j < [llength $stubs]} {incr j} {
            lassign [lindex $stubs $j] xb yb0 yb1 nb
            if {$xb - $xa >= $stub_pitch} break
            if {$na ne $nb && $yb0 < $ya1 + 0.21 && $ya0 < $yb1 + 0.21} {
                error "metal3 stubs of $na and $nb clash at x $xa"
            }
        }
    }

    # tracks, straps and spines
    dict for {key xs} $track_ends {
        lassign [split $key ,] r net
        set xs [lsort -real $xs]
        set x0 [expr {[lindex $xs 0] - 0.3}]
        set x1 [expr {[lindex $xs end] + 0.3}]
        if {[info exists spine($net)]} {
            set x0 [expr {$spine($net) - [width_of $net] / 2.0}]
        }
        if {[string match strap* $r]} {
            set yt [expr {[lindex $row_bottoms [string range $r 5 end]] - 2.0 - $strap_width / 2.0}]
            set w $strap_width
        } else {
            set yt $track($r,$net)
            set w $track_w($r,$net)
        }
        rect m4 $x0 [expr {$yt - $w / 2.0}] $x1 [expr {$yt + $w / 2.0}]
        if {[lsearch -exact $rail_floor $net] >= 0} {
            rect m2 [expr {$x0 - $floor_margin}] [expr {$yt - $w / 2.0 - $floor_margin}] \
                [expr {$x1 + $floor_margin}] [expr {$yt + $w / 2.0 + $floor_margin}]
        }
        if {![info exists labelled($net)] && [lsearch -exact $ports $net] < 0} {
            # inner nets keep their schematic names in the extracted netlist for the benches' probes
            label $net c metal4
            set labelled($net) 1
        }
        if {[info exists spine($net)]} {
            lappend spine_ys($net) $yt
            set half [expr {[width_of $net] / 2.0}]
            set vh [expr {min($half, $w / 2.0) - 0.1}]
            square via3 $spine($net) $yt [expr {max(0.1, $vh)}]
        }
    }
    set y_bottom -4.0

    # shields: channel tracks from the ground spine across the row, and spines over the
    # whole height, each tied down wherever it crosses a ground track
    set ground_ys {}
    for {set r 0} {$r < $row_count} {incr r} {
        set half [expr {$track_width / 2.0}]
        foreach ys $shield_ys($r) {
            rect m4 [expr {$spine(VSS) - [width_of VSS] / 2.0}] [expr {$ys - $half}] \
                $row_right($r) [expr {$ys + $half}]
            square via3 $spine(VSS) $ys 0.1
            lappend spine_ys(VSS) $ys
            lappend ground_ys $ys
        }
        if {[info exists track($r,VSS)]} {
            lappend ground_ys $track($r,VSS)
        }
        foreach ys $rail_shield_ys($r) {
            rect m4 [expr {$spine(VRECT) - [width_of VRECT] / 2.0}] [expr {$ys - $half}] \
                $row_right($r) [expr {$ys + $half}]
            square via3 $spine(VRECT) $ys 0.1
            lappend spine_ys(VRECT) $ys
        }
    }
    foreach xs $shield_xs {
        rect m3 [expr {$xs - $track_width / 2.0}] $y_bottom [expr {$xs + $track_width / 2.0}] \
            [expr {$y_top - $channel_margin}]
        foreach ys $ground_ys {
            square via3 $xs $ys 0.1
        }
    }

    foreach net $spine_nets {
        set half [expr {[width_of $net] / 2.0}]
        set ys [lsort -real $spine_ys($net)]
        set ylo [expr {[lindex $ys 0] - 1.0}]
        if {[lsearch -exact $ports $net] >= 0} {
            set ylo $y_bottom
        }
        rect m3 [expr {$spine($net) - $half}] $ylo [expr {$spine($net) + $half}] \
            [expr {[lindex $ys end] + 1.0}]
        if {[lsearch -exact $ports $net] >= 0} {
            box values [snap [expr {$spine($net) - $half}]]um ${y_bottom}um \
                [snap [expr {$spine($net) + $half}]]um [expr {$y_bottom + 1.0}]um
            label $net c metal3
            port make
        }
    }

    # rail floors under the spines, joined to the rail's spine beside them
    foreach net $rail_floor {
        set half [expr {[width_of $net] / 2.0}]
        set ys [lsort -real $spine_ys($net)]
        set ylo [expr {[lindex $ys 0] - 1.0 - $floor_margin}]
        set yhi [expr {[lindex $ys end] + 1.0 + $floor_margin}]
        set rail_half [expr {[width_of VRECT] / 2.0}]
        rect m2 [expr {$spine($net) - $half - $floor_margin}] $ylo \
            [expr {$spine(VRECT) + $rail_half}] $yhi
        for {set yv [expr {$ylo + 0.5}]} {$yv < $yhi - 0.4} {set yv [expr {$yv + 5.0}]} {
            square via2 $spine(VRECT) $yv 0.1
        }
    }

    select top cell
    set bbox [box values]
    puts "ldo_core: [format %.2f [expr {[lindex $bbox 2] - [lindex $bbox 0]}]] x\
        [format %.2f [expr {[lindex $bbox 3] - [lindex $bbox 1]}]] um"
    file mkdir $out_dir
    gds write $out_dir/ldo_core.gds
} message]} {
    puts stderr "layout/core.tcl: $message"
    exit 1
}
quit -noprompt
