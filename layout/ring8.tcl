# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/ring8.tcl
# writes build/layout/ring8.gds

# ring stage devices in row order: name kind W L fingers drain gate source
set stage_devices {
    M1  nfet 5    0.15 1 outn inp   tail
    M2  nfet 5    0.15 1 outp inn   tail
    M7  nfet 3.1  0.5  1 tail vdda  vss
    M8  nfet 3.3  0.5  1 tail vint  vss
    M9  nfet 2.65 0.5  1 tail vprop vss
    M11 nfet 0.42 0.15 1 en0  b0    vss
    M15 nfet 0.42 0.15 1 en1  b1    vss
    M19 nfet 0.42 0.15 1 en2  b2    vss
    M23 nfet 0.42 0.15 1 en3  b3    vss
    M12 nfet 0.42 0.15 1 swp0 en0   vss
    M13 nfet 0.42 0.15 1 swn0 en0   vss
    M16 nfet 0.5  0.15 1 swp1 en1   vss
    M17 nfet 0.5  0.15 1 swn1 en1   vss
    M20 nfet 1    0.15 1 swp2 en2   vss
    M21 nfet 1    0.15 1 swn2 en2   vss
    M24 nfet 2    0.15 1 swp3 en3   vss
    M25 nfet 2    0.15 1 swn3 en3   vss
    M5  pfet 4    0.15 1 outn outn  vdda
    M3  pfet 3.5  0.15 1 outn outp  vdda
    M4  pfet 3.5  0.15 1 outp outn  vdda
    M6  pfet 4    0.15 1 outp outp  vdda
    M26 pfet 0.42 0.15 1 swp0 en0   outp
    M27 pfet 0.42 0.15 1 swn0 en0   outn
    M28 pfet 0.42 0.15 1 swp1 en1   outp
    M29 pfet 0.42 0.15 1 swn1 en1   outn
    M30 pfet 0.42 0.15 1 swp2 en2   outp
    M31 pfet 0.42 0.15 1 swn2 en2   outn
    M32 pfet 0.42 0.15 1 swp3 en3   outp
    M33 pfet 0.42 0.15 1 swn3 en3   outn
    M10 pfet 0.84 0.15 1 en0  b0    vdda
    M14 pfet 0.84 0.15 1 en1  b1    vdda
    M18 pfet 0.84 0.15 1 en2  b2    vdda
    M22 pfet 0.84 0.15 1 en3  b3    vdda
}

# band capacitors: name W L top bottom
set stage_caps {
    C1 1.555 1.555 outp swp0
    C2 1.555 1.555 outn swn0
    C3 2.21  2.21  outp swp1
    C4 2.21  2.21  outn swn1
    C5 3.127 3.127 outp swp2
    C6 3.127 3.127 outn swn2
    C7 4.43  4.43  outp swp3
    C8 4.43  4.43  outn swn3
}

# phase buffer devices: name kind W L fingers drain gate source
set buffer_devices {
    M1 pfet 1   0.15 1 mid in  vdda
    M2 nfet 0.5 0.15 1 mid in  vss
    M3 pfet 3   0.15 1 out mid vdda
    M4 nfet 1.5 0.15 1 out mid vss
}

# row order of a unit: devices in runs of one kind, and the capacitors drawn over them;
# buffer k of the unit is named bk_M1 to bk_M4 and fills the room under the larger capacitors
set stage_row {
    {M1 M2 M7 M8 M9 M11 M15 M19 M23}             {}
    {M5 M3 M4 M6 M10 M14 M18 M22}                {}
    {b1_M2 b1_M4 M12 M13 M26 M27 b1_M1 b1_M3}    {C1 C2}
    {b0_M2 b0_M4 M16 M17 M28 M29 b0_M1 b0_M3}    {C3 C4}
    {b2_M2 b2_M4 M20 M21 M30 M31 b2_M1 b2_M3}    {C5 C6}
    {b3_M2 b3_M4 M24 M25 M32 M33 b3_M1 b3_M3}    {C7 C8}
}

# the four buffers of a unit, with the stage node that each one reads
set unit_buffers {0 outp 1 outp 2 outn 3 outn}

# metal3 track rows, the first one nearest the band; nets on one row must not overlap
set gate_tracks {{inp inn} outn {} {} outp}
set outer_tracks {
    {swp0 swp1 swp2 swp3} {swn0 swn1 swn2 swn3} {mid_0 mid_1 mid_2 mid_3} {out_0 out_1 out_2 out_3}
    en0 en1 en2 en3 tail b0 b1 b2 b3 vint vprop vdda vss
}
set shared_nets {vdda vint vprop b0 b1 b2 b3 vss}

# ring nodes of each stage (inp inn outp outn) and its buffer outputs
set stages {
    1 {r7 r3 r0 r4} {ph0 fvco ph4 match4}
    2 {r0 r4 r1 r5} {ph1 match1 ph5 match5}
    3 {r1 r5 r2 r6} {ph2 match2 ph6 match6}
    4 {r2 r6 r3 r7} {ph3 match3 ph7 match7}
}
set ports {vdda vss vint vprop b0 b1 b2 b3 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 fvco}

# 0.7 um keeps metal3 spacing between via pads on neighbouring tracks
set pitch 0.7
set gds_out build/layout/ring8.gds

# drawing helpers, all in um on the 5 nm grid
proc grid {v} {
    return [expr {round($v * 200.0) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

# via centres sit on a 10 nm grid, since Magic writes no cut for a via area centred between two 5 nm points
proc on_grid {v} {
    return [expr {round($v * 100.0) / 100.0}]
}

proc via1 {x y {m1_along v}} {
    set x [on_grid $x]
    set y [on_grid $y]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    if {$m1_along eq "v"} {
        rect m1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    } else {
        rect m1 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
    }
    rect m2 [expr {$x - 0.14}] [expr {$y - 0.18}] [expr {$x + 0.14}] [expr {$y + 0.18}]
}

proc via2 {x y} {
    set x [on_grid $x]
    set y [on_grid $y]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect m2 [expr {$x - 0.14}] [expr {$y - 0.19}] [expr {$x + 0.14}] [expr {$y + 0.19}]
    rect m3 [expr {$x - 0.19}] [expr {$y - 0.165}] [expr {$x + 0.19}] [expr {$y + 0.165}]
}

proc via3 {x y} {
    set x [on_grid $x]
    set y [on_grid $y]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect m3 [expr {$x - 0.21}] [expr {$y - 0.16}] [expr {$x + 0.21}] [expr {$y + 0.16}]
}

proc wire2 {x y1 y2} {
    set x [on_grid $x]
    rect m2 [expr {$x - 0.14}] $y1 [expr {$x + 0.14}] $y2
}

proc wire4 {x y1 y2} {
    set x [on_grid $x]
    rect m4 [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] $y2
}

proc place {cell x y {orient 0}} {
    box values [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    if {$orient == 0} {
        getcell $cell child 0 0
    } else {
        getcell $cell $orient child 0 0
    }
}

# one cell for each device size and gate side, drawn by the PDK generator around its origin
proc device_cell {kind w l side} {
    set name [string map {. p} "ring8_${kind}_w${w}_l${l}_$side"]
    if {[lsearch [cellname list allcells] $name] < 0} {
        set parent [cellname list self]
        load $name -silent
        box values 0 0 0 0
        set device sky130_fd_pr__${kind}_01v8
        if {$side eq "n"} {set contacts {topc 1 botc 0}} else {set contacts {topc 0 botc 1}}
        set params [dict merge [sky130::${device}_defaults] [list w $w l $l nf 1 guard 0] $contacts]
        sky130::${device}_draw $params
        load $parent -silent
    }
    return $name
}

proc cap_cell {w l} {
    set name [string map {. p} "ring8_cap_w${w}_l${l}"]
    if {[lsearch [cellname list allcells] $name] < 0} {
        load $name -silent
        box values 0 0 0 0
        set params [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] [list w $w l $l]]
        sky130::sky130_fd_pr__cap_mim_m3_1_draw $params
    }
    return $name
}

# substrate or well tap strip along x, with its contact to metal1 at x1
proc tap_strip {kind x1 x2 y} {
    if {$kind eq "p"} {lassign {psc psd} contact diffusion} else {lassign {nsc nsd} contact diffusion}
    rect li $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    rect $contact [expr {$x1 + 0.3}] [expr {$y - 0.085}] [expr {$x2 - 0.3}] [expr {$y + 0.085}]
    rect $diffusion $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    rect mcon [expr {$x1 + 0.3}] [expr {$y - 0.085}] [expr {$x1 + 0.47}] [expr {$y + 0.085}]
    rect m1 [expr {$x1 + 0.24}] [expr {$y - 0.145}] [expr {$x1 + 0.53}] [expr {$y + 0.145}]
}

# track rows and nets
array set track_row {}
foreach {channel rows} [list gate $gate_tracks outer $outer_tracks] {
    set i 0
    foreach row $rows {
        foreach net $row {
            set track_row($net) [list $channel $i]
        }
        incr i
    }
}

array set device_info {}
foreach {name kind w l nf d g s} $stage_devices {
    set device_info($name) [list $kind $w $l $nf $d $g $s]
}
foreach {k node} $unit_buffers {
    set rename [list in $node mid mid_$k out out_$k]
    foreach {name kind w l nf d g s} $buffer_devices {
        set nets {}
        foreach net [list $d $g $s] {
            if {[dict exists $rename $net]} {set net [dict get $rename $net]}
            lappend nets $net
        }
        set device_info(b${k}_$name) [list $kind $w $l $nf {*}$nets]
    }
}

proc gate_y {kind} {
    if {$kind eq "pfet"} {return 0.32}
    return 0.275
}

# capacitor cells first, since drawing one changes the edit cell
foreach {name w l top bottom} $stage_caps {
    cap_cell $w $l
    set cap_info($name) [list $w $l $top $bottom]
}

# unit cell: one stage with its four buffers, the band on its south side (y < 0)
load ring8_unit -silent
box values 0 0 0 0

# row geometry: devices stand on the row's band-side edge, so ring-node stubs stay short
set row_height 0
foreach list [list $stage_devices $buffer_devices] {
    foreach {name kind w l nf d g s} $list {
        set h [expr {$w / double($nf) + [gate_y $kind] + 0.26}]
        if {$h > $row_height} {set row_height $h}
    }
}
set gate_top [expr {0.5 + ([llength $gate_tracks] - 1) * $pitch}]
set row_bottom [expr {$gate_top + 0.6}]
set row_top [expr {$row_bottom + $row_height}]
set tap_y [expr {$row_top + 0.45}]
set outer_base [expr {$tap_y + 0.8}]

# capacitors keep 1.45 um from other metal3 (the kit asks 1.34 um from the MIM layer and 1.2 um from its plate)
set largest 0
foreach {name w l top bottom} $stage_caps {set largest [expr {max($largest, $l)}]}
set outer_base [expr {max($outer_base, $gate_top + $largest + 2.9 + 0.33)}]
set cap_y [expr {($gate_top + $outer_base) / 2.0}]

proc track_y {net} {
    global track_row pitch outer_base
    lassign $track_row($net) channel index
    if {$channel eq "gate"} {return [expr {0.5 + $index * $pitch}]}
    return [expr {$outer_base + $index * $pitch}]
}

proc channel_of {net} {
    global track_row
    if {[info exists track_row($net)]} {return [lindex $track_row($net) 0]}
    error "net $net has no track"
}

# nets that must carry the same wire run their stubs to the farthest track of their group
set equal_groups {{outp outn}}
array set stub_end {}
foreach group $equal_groups {
    set ys {}
    foreach net $group {lappend ys [track_y $net]}
    if {[channel_of [lindex $group 0]] eq "gate"} {
        set end [expr {[tcl::mathfunc::min {*}$ys] - 0.19}]
    } else {
        set end [expr {[tcl::mathfunc::max {*}$ys] + 0.19}]
    }
    foreach net $group {set stub_end($net) $end}
}
set node_depth $stub_end(outp)

array set track_span {}
proc touch {net x} {
    global track_span
    if {![info exists track_span($net)]} {
        set track_span($net) [list $x $x]
    } else {
        lassign $track_span($net) lo hi
        set track_span($net) [list [expr {min($lo, $x)}] [expr {max($hi, $x)}]]
    }
}

# vertical metal2 from a via1 at (x, y) to the net's track
array set pin_x {}
proc drop {net x y} {
    global stub_end pin_x
    set ty [track_y $net]
    set end $ty
    if {[info exists stub_end($net)]} {set end $stub_end($net)}

    # the first gate of the input pair also runs on to the unit's edge, where the band picks it up
    if {$net in {inp inn} && ![info exists pin_x($net)]} {
        set pin_x($net) $x
        set end 0
    }
    wire2 $x $end $y
    via2 $x $ty
    touch $net $x
}

# place one device and connect its three terminals
proc device {kind w l x nets} {
    global row_bottom row_top
    lassign $nets drain gate source
    if {[channel_of $gate] eq "outer"} {set side n} else {set side s}
    set half [expr {$w / 2.0}]
    if {$side eq "s"} {set reach [expr {$half + [gate_y $kind] + 0.13}]} else {set reach [expr {$half + 0.13}]}

    # a device with no ring-node terminal stands on the outer edge instead, which keeps the switch nodes short
    set outer 1
    foreach net $nets {
        if {[channel_of $net] ne "outer"} {set outer 0}
    }
    if {$outer} {
        set y [expr {$row_top - $w - 0.26 - [gate_y $kind] + $reach}]
    } else {
        set y [expr {$row_bottom + $reach}]
    }

    # the generator centres the bounding box, which the one gate contact makes longer on its side
    set shift [expr {([gate_y $kind] + 0.035) / 2.0}]
    if {$side eq "n"} {set origin_y [expr {$y + $shift}]} else {set origin_y [expr {$y - $shift}]}
    place [device_cell $kind $w $l $side] $x $origin_y

    set contact [expr {$l / 2.0 + 0.145}]
    set strip_y [expr {$half - 0.18}]
    foreach {net tx} [list $drain [expr {$x - $contact}] $source [expr {$x + $contact}]] {
        if {[channel_of $net] eq "outer"} {set ty [expr {$y + $strip_y}]} else {set ty [expr {$y - $strip_y}]}
        via1 $tx $ty v
        drop $net $tx $ty
    }
    set gx [expr {$x + $contact + 0.45}]
    set gy [expr {$half + [gate_y $kind]}]
    if {$side eq "n"} {set gy [expr {$y + $gy}]} else {set gy [expr {$y - $gy}]}
    rect m1 [expr {$x - 0.1}] [expr {$gy - 0.13}] $gx [expr {$gy + 0.13}]
    via1 $gx $gy h
    drop $gate $gx $gy
}

# one run of devices of one kind from x with its tap strip, returning the x after it
proc device_group {devices x {rename {}}} {
    global tap_y row_bottom
    set start $x
    set x [expr {$x + 0.55}]
    set first 1
    set previous 0
    foreach {kind w l nf d g s} $devices {
        set nets [list]
        foreach net [list $d $g $s] {
            if {[dict exists $rename $net]} {set net [dict get $rename $net]}
            lappend nets $net
        }
        for {set f 0} {$f < $nf} {incr f} {
            if {$first} {
                set x [expr {$x + $l / 2.0 + 0.47}]
                set first 0
            } else {
                set x [expr {$x + ($previous + $l) / 2.0 + 1.545}]
            }
            device $kind [expr {$w / double($nf)}] $l $x $nets
            set previous $l
        }
    }
    set end [expr {$x + $previous / 2.0 + 0.775}]

    # tap strip on the outer side, n-well over a PMOS run
    set tx [expr {$start + 0.385}]
    if {$kind eq "pfet"} {
        tap_strip n $start $end $tap_y
        via1 $tx $tap_y h
        drop vdda $tx $tap_y
        rect nwell [expr {$start - 0.2}] [expr {$row_bottom - 0.3}] [expr {$end + 0.2}] [expr {$tap_y + 0.4}]
    } else {
        tap_strip p $start $end $tap_y
        via1 $tx $tap_y h
        drop vss $tx $tap_y
    }
    return $end
}

# runs of one kind from a list of device names
proc runs {names} {
    global device_info
    set out {}
    set run {}
    set run_kind ""
    foreach name $names {
        set info $device_info($name)
        if {[lindex $info 0] ne $run_kind && $run ne {}} {
            lappend out $run
            set run {}
        }
        set run_kind [lindex $info 0]
        lappend run {*}$info
    }
    if {$run ne {}} {lappend out $run}
    return $out
}

proc cap_width {name} {
    global cap_info
    return [expr {[lindex $cap_info($name) 0] + 1.86}]
}

# band capacitors from x, top plate south to its ring node and bottom plate north to its switch node on metal4
proc caps {names x} {
    global cap_info cap_y node_depth
    set flip 0
    foreach name $names {
        lassign $cap_info($name) w l top bottom

        # the generator centres the plate with its contact column 1.4 um east of it, so the plate lies 0.73 um
        # west of the cell origin; the second capacitor of a pair is mirrored so that both contacts face the switches
        if {$flip} {
            set cx [expr {$x + $w / 2.0 + 1.66}]
            place [cap_cell $w $l] [expr {$cx - 0.73}] $cap_y h
            set bottom_x [expr {$cx - $w / 2.0 - 1.4}]
        } else {
            set cx [expr {$x + $w / 2.0 + 0.2}]
            place [cap_cell $w $l] [expr {$cx + 0.73}] $cap_y
            set bottom_x [expr {$cx + $w / 2.0 + 1.4}]
        }
        wire4 $cx $node_depth $cap_y
        via3 $cx [track_y $top]
        touch $top $cx
        wire4 $bottom_x $cap_y [track_y $bottom]
        via3 $bottom_x [track_y $bottom]
        touch $bottom $bottom_x
        set x [expr {$x + [cap_width $name] + 1.44}]
        set flip [expr {!$flip}]
    }
}

# stage row, each capacitor pair over the switches of its band
set group_gap 0.6
set x 0.5
foreach {names cap_names} $stage_row {
    set entry_start $x
    foreach run [runs $names] {
        set x [expr {[device_group $run $x] + $group_gap}]
    }
    if {$cap_names ne {}} {
        set needed 0
        foreach name $cap_names {set needed [expr {$needed + [cap_width $name] + 1.44}]}
        set span [expr {$x - $group_gap - $entry_start}]
        if {$span < $needed} {
            set x [expr {$entry_start + $needed + $group_gap}]
            set span $needed
        }
        caps $cap_names [expr {$entry_start + ($span - $needed + 1.44) / 2.0}]
    }
}

# output risers to the band
set x [expr {$x - 1.0}]
set riser_top [expr {max([track_y outp], [track_y outn]) + 0.19}]
foreach net {outp outn} {
    wire2 $x 0 $riser_top
    via2 $x [track_y $net]
    touch $net $x
    set pin_x($net) $x
    set x [expr {$x + 0.6}]
}
set unit_width [expr {$x + 0.4}]

# tracks, at least 0.76 um long for the metal3 area rule, with a check that nets sharing a row stay apart
foreach net [array names track_span] {
    lassign $track_span($net) lo hi
    if {$net in $shared_nets} {
        set lo 0
        set hi $unit_width
    } else {
        set grow [expr {max(0.21, (0.76 - ($hi - $lo)) / 2.0)}]
        set lo [expr {$lo - $grow}]
        set hi [expr {$hi + $grow}]
    }
    set track_extent($net) [list $lo $hi]
    set y [track_y $net]
    rect m3 $lo [expr {$y - 0.165}] $hi [expr {$y + 0.165}]
}
foreach a [array names track_extent] {
    foreach b [array names track_extent] {
        if {$a eq $b || $track_row($a) ne $track_row($b)} continue
        lassign $track_extent($a) alo ahi
        lassign $track_extent($b) blo bhi
        if {$alo < $bhi + 0.3 && $blo < $ahi + 0.3} {error "tracks $a and $b overlap on one row"}
    }
}

# top cell: stages 1 and 2 north of the band, 3 and 4 turned through 180 degrees south of it
load ring8 -silent
box values 0 0 0 0
set unit_y 2.5
set origins [list 1 0 $unit_y 0 2 $unit_width $unit_y 0 \
    3 [expr {2 * $unit_width}] -$unit_y 180 4 $unit_width -$unit_y 180]
foreach {stage ox oy orient} $origins {
    place ring8_unit $ox $oy $orient
    set origin($stage) [list $ox $oy $orient]
}

proc to_top {stage x y} {
    global origin
    lassign $origin($stage) ox oy orient
    if {$orient == 0} {return [list [expr {$ox + $x}] [expr {$oy + $y}]]}
    return [list [expr {$ox - $x}] [expr {$oy - $y}]]
}

# band: four node tracks between vss shields
set band_y {t0 1.05 t1 0.35 t2 -0.35 t3 -1.05}
set shield_y {1.75 -1.75}

# each node leaves its driving stage on one track and reaches the next stage on it
foreach {stage nodes outputs} $stages {
    lassign $nodes inp inn outp outn
    set driver($outp) [list $stage outp]
    set driver($outn) [list $stage outn]
    set receiver($inp) [list $stage inp]
    set receiver($inn) [list $stage inn]
}
set node_track {r0 t1 r4 t0 r2 t2 r6 t3 r1 t1 r5 t2 r3 t2 r7 t1}

set segments {}
foreach {node track} $node_track {
    set ty [dict get $band_y $track]
    set xs {}
    foreach end [list $driver($node) $receiver($node)] {
        lassign $end stage pin
        lassign [to_top $stage $pin_x($pin) 0] px py
        set far $ty
        # both ends of a hop within one row run to the inner track, so that every node has the same riser
        if {$py > 0 && $ty > 0} {set far [dict get $band_y t1]}
        if {$py < 0 && $ty < 0} {set far [dict get $band_y t2]}
        if {$py > 0} {wire2 $px [expr {$far - 0.19}] $py} else {wire2 $px $py [expr {$far + 0.19}]}
        via2 $px $ty
        lappend xs $px
    }
    lappend segments [list $node $track [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
}

# pad every segment to the longest, on the side away from the other segments of its track
set longest 0
foreach segment $segments {
    lassign $segment node track lo hi
    set longest [expr {max($longest, $hi - $lo)}]
}
foreach segment $segments {
    lassign $segment node track lo hi
    set extra [expr {$longest - ($hi - $lo)}]
    set left_free 1
    foreach other $segments {
        lassign $other onode otrack olo ohi
        if {$otrack eq $track && $onode ne $node && $ohi < $lo && $ohi > $lo - $extra - 1.0} {set left_free 0}
    }
    if {$left_free} {set lo [expr {$lo - $extra}]} else {set hi [expr {$hi + $extra}]}
    set ty [dict get $band_y $track]
    rect m3 [expr {$lo - 0.21}] [expr {$ty - 0.165}] [expr {$hi + 0.21}] [expr {$ty + 0.165}]
    set band_length($node) [expr {$hi - $lo}]
}

# shared nets join the two rows west of the units, vss through the band shields too
set cx -0.8
foreach net $shared_nets {
    lassign [to_top 1 0 [track_y $net]] dummy north_y
    lassign [to_top 4 $unit_width [track_y $net]] dummy south_y
    foreach y [list $north_y $south_y] {
        rect m3 [expr {$cx - 0.21}] [expr {$y - 0.165}] 0 [expr {$y + 0.165}]
        via2 $cx $y
    }
    wire2 $cx $south_y $north_y
    if {$net eq "vss"} {
        foreach y $shield_y {
            via2 $cx $y
        }
    }
    set connector($net) $cx
    set cx [expr {$cx - 0.7}]
}
foreach y $shield_y {
    rect m3 [expr {$connector(vss) - 0.21}] [expr {$y - 0.165}] [expr {2 * $unit_width}] [expr {$y + 0.165}]
}

# port labels, in the order of the schematic
array set port_at {}
foreach net $shared_nets {
    set port_at($net) [list m2 $connector($net) 0]
}
foreach {stage nodes outputs} $stages {
    foreach k {0 1 2 3} net $outputs {
        if {![string match match* $net]} {
            lassign $track_span(out_$k) lo hi
            set port_at($net) [list m3 {*}[to_top $stage [expr {($lo + $hi) / 2.0}] [track_y out_$k]]]
        }
    }
}
set index 1
foreach net $ports {
    lassign $port_at($net) layer x y
    rect $layer [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    label $net c $layer
    port make $index
    incr index
}

gds write $gds_out
select top cell
lassign [box values] x1 y1 x2 y2
puts "ring8: [format %.2f [magic::i2u [expr {$x2 - $x1}]]] x [format %.2f [magic::i2u [expr {$y2 - $y1}]]] um"
foreach node [lsort [array names band_length]] {
    puts "band $node [format %.2f $band_length($node)] um"
}
quit -noprompt
