# ------------------------------------------------------------------------------
# jab_core.tcl  drawn rectifier core, Magic with the IHP generators
# ------------------------------------------------------------------------------
# Run from build/layout with the kit's magicrc; writes jab_core.mag, the
# generated device cells and jab_core.gds (for pictures only) there.

# ==== sizes ===================================================================
# Widths are totals over all fingers, in um. The pump capacitor of each stage is
# drawn as split(x) by split(y) units of pump_w/split(x) by pump_l/split(y).

array set size {
    diode_w       10.0
    diode_l       0.45
    diode_ng      4
    pump_w        20.0
    pump_l        20.0
    pump_split    {2 2}
    hold_w        10.0
    hold_l        10.0
    series_w      225.0
    series_l      0.45
    series_ng     20
    par_w         10.0
    par_l         0.45
    par_ng        2
}

# ==== floorplan constants =====================================================

set bar_half      0.2          ;# metal3 bars and tracks
set line_half     0.2          ;# metal4 lines
set bus_pitch     1.2
set track_pitch   1.2
set cap_gap       2.4          ;# between pump units in a row, holds one drop
set row_gap       1.2
set device_gap    2.0

set line_clear    1.2          ;# between metal4 lines of different nets

set classes {1357 26 1357 4 1357 26 1357}
set buses {vss vout ser1357 serb1357 ser26 serb26 ser4 serb4
           parhb1357 parhb26 parhb4 parl1357 parl26 parl4}

# ==== drawing helpers =========================================================

proc snap {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}

proc via {layer x y {w 0.3} {h 0.3}} {
    rect $layer [expr {$x - $w / 2}] [expr {$y - $h / 2}] [expr {$x + $w / 2}] [expr {$y + $h / 2}]
}

# metal3 bar from x1 to x2 at y
proc bar {y x1 x2} {
    global bar_half
    rect m3 [expr {min($x1, $x2)}] [expr {$y - $bar_half}] [expr {max($x1, $x2)}] [expr {$y + $bar_half}]
}

# metal4 line at x from y1 to y2
proc line {x y1 y2} {
    global line_half
    rect m4 [expr {$x - $line_half}] [expr {min($y1, $y2)}] [expr {$x + $line_half}] [expr {max($y1, $y2)}]
}

proc tap3 {x y} {
    via via3 $x $y
}

# First x from start on that keeps clear of every x in avoid.
proc free_x {start avoid clear} {
    set x $start
    set moved 1
    while {$moved} {
        set moved 0
        foreach other $avoid {
            if {abs($x - $other) < $clear - 1e-6} {
                set x [expr {$other + $clear}]
                set moved 1
            }
        }
    }
    return $x
}

proc pin {name layer x y} {
    box values [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    label $name c $layer
    select area label
    port make
    select clear
}

# ==== devices =================================================================

# Place a generated MOS with its centre at x y. The dict gives the strap points:
# strip pitch, strip span, bar rows, the left ring contact and the top gate bar.
proc device {model wtotal l ng x y} {
    set finger [expr {$wtotal / $ng}]
    set cell [magic::gencell_makecell sg13g2::$model w $finger l $l nf $ng \
                  guard 1 full_metal 1 conn_gates 1 topc 1 botc 1 viasrc 80 viadrn 80]
    getcell $cell child 0 0 parent [snap $x]um [snap $y]um
    set pitch [expr {$l + 0.38}]
    set span  [expr {$ng / 2.0 * $pitch}]
    return [dict create x $x y $y ng $ng pitch $pitch span $span \
                d [expr {$y + $finger / 4.0}] s [expr {$y - $finger / 4.0}] \
                ring [expr {$x - $span - 0.51}] gate [expr {$y + $finger / 2.0 + 0.22}] \
                half_w [expr {$span + 1.5}] half_h [expr {$finger / 2.0 + 1.5}]]
}

# Bar in row d (upper) or s (lower) over the even or odd strips, out to every
# x in reach.
proc strap {dev strips row reach} {
    set ng    [dict get $dev ng]
    set pitch [dict get $dev pitch]
    set x0    [expr {[dict get $dev x] - [dict get $dev span]}]
    set y     [dict get $dev $row]
    set first [expr {$strips eq "even" ? 0 : 1}]
    for {set i $first} {$i <= $ng} {incr i 2} {
        via via2 [expr {$x0 + $i * $pitch}] $y 0.2 0.3
    }
    set x_last [expr {$x0 + $ng * $pitch}]
    bar $y [tcl::mathfunc::min [expr {$x0 - 0.1}] {*}$reach] [tcl::mathfunc::max [expr {$x_last + 0.1}] {*}$reach]
}

# Guard ring to metal3 at row y, just outside the ring's left contact.
proc ring_tap {dev y} {
    set xr [dict get $dev ring]
    rect m1 [expr {$xr - 0.5}] [expr {$y - 0.2}] [expr {$xr + 0.08}] [expr {$y + 0.2}]
    via via1 [expr {$xr - 0.3}] $y
    via via2 [expr {$xr - 0.3}] $y
    via m2 [expr {$xr - 0.3}] $y 0.4 0.4
    bar $y [expr {$xr - 0.5}] [expr {$xr + 0.6}]
}

# Gate bar to a metal3 patch at x, with a via3 up to a metal4 line.
proc gate_tap {dev x {up 1}} {
    set y [dict get $dev gate]
    via via2 $x $y 0.3 0.2
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.25}] [expr {$x + 0.2}] [expr {$y + 0.25}]
    if {$up} {tap3 $x $y}
}

# Diode-connected rectifier PMOS: gate, drain and well on the upper bar. The
# drain is the inner strip, so the outer strips are the source, the emitter of
# the substrate PNP, with the area that jab_substrate gives it.
proc diode {x y} {
    global size
    set dev [device sg13_hv_pmos $size(diode_w) $size(diode_l) $size(diode_ng) $x $y]
    gate_tap $dev $x 0
    rect m3 [expr {$x - 0.2}] [dict get $dev d] [expr {$x + 0.2}] [dict get $dev gate]
    ring_tap $dev [dict get $dev d]
    return $dev
}

proc capacitor {w l x y} {
    set cell [magic::gencell_makecell sg13g2::cap_cmim w $w l $l]
    getcell $cell child 0 0 parent [snap $x]um [snap $y]um
}

# ==== Dickson stage ===========================================================
# Two diodes stacked on the left, the hold capacitor on the right. The mid line
# rises into the channel, so it keeps clear of the pump drops there.

proc stage_plan {x0 drops} {
    global size line_clear
    set span  [expr {$size(diode_ng) / 2.0 * ($size(diode_l) + 0.38)}]
    set x_lo  [expr {$x0 + 1.0}]
    set xd    [expr {$x_lo + 0.7 + $span + 1.5}]
    set x_mid [free_x [expr {$xd + $span + 1.5 + 0.8}] $drops $line_clear]
    set x_hi  [expr {$x_mid + 1.0 + $size(hold_w) + 1.2 + 1.7}]
    return [dict create lo $x_lo diode $xd mid $x_mid hi $x_hi]
}

# Returns the ends of the three lines: lo and hi leave downwards, mid upwards.
proc stage {x0 y0 drops} {
    global size
    set plan  [stage_plan $x0 $drops]
    set hw    [expr {$size(diode_w) / $size(diode_ng)}]
    set dhalf [expr {$hw / 2.0 + 1.5}]
    set xd    [dict get $plan diode]
    set y1    [expr {$y0 + $dhalf}]
    set y2    [expr {$y1 + 2 * $dhalf + 2.0}]
    set x_lo  [dict get $plan lo]
    set x_mid [dict get $plan mid]
    set x_hi  [dict get $plan hi]

    # hold capacitor
    set plate_x [expr {$size(hold_w) / 2.0 + 0.6}]
    set xc      [expr {$x_mid + 1.0 + $plate_x}]
    set yc      [expr {($y1 + $y2) / 2.0}]
    capacitor $size(hold_w) $size(hold_l) $xc $yc

    # lower diode: mid from lo
    set m1 [diode $xd $y1]
    strap $m1 odd d $x_mid
    strap $m1 even s [list $x_lo [expr {$xc - $plate_x + 0.3}]]
    tap3 $x_mid [dict get $m1 d]
    tap3 $x_lo  [dict get $m1 s]

    # bottom plate to the source bar, through the plate's left margin
    set x_plate [expr {$xc - $plate_x + 0.3}]
    set plate_y [expr {$size(hold_l) / 2.0 + 0.6}]
    set y_plate [expr {min(max([dict get $m1 s], $yc - $plate_y + 0.3), $yc + $plate_y - 0.3)}]
    via via4 $x_plate $y_plate
    via m4 $x_plate $y_plate 0.4 0.4
    line $x_plate $y_plate [dict get $m1 s]
    via via3 $x_plate [dict get $m1 s]
    via m4 $x_plate [dict get $m1 s] 0.4 0.4

    # upper diode: hi from mid
    set m2 [diode $xd $y2]
    strap $m2 odd d $x_hi
    strap $m2 even s $x_mid
    tap3 $x_mid [dict get $m2 s]
    tap3 $x_hi  [dict get $m2 d]

    # top plate to the hi line through TopVia1
    set top_half [expr {$size(hold_w) / 2.0 - 0.2}]
    rect m6 [expr {$xc + $top_half - 1.0}] [expr {$yc - 0.85}] [expr {$x_hi + 0.85}] [expr {$yc + 0.85}]
    rect m5 [expr {$x_hi - 0.7}] [expr {$yc - 0.7}] [expr {$x_hi + 0.7}] [expr {$yc + 0.7}]
    via via5 $x_hi $yc 0.62 0.62
    via via4 $x_hi [expr {$yc - 0.2}]

    line $x_mid [expr {[dict get $m1 d] - 0.2}] [expr {$y2 + $dhalf}]
    return [dict create lo [list $x_lo [expr {[dict get $m1 s] + 0.2}]] \
                        mid [list $x_mid [expr {$y2 + $dhalf}]] \
                        hi [list $x_hi [expr {[dict get $m2 d] + 0.2}]] \
                        top [expr {$y2 + $dhalf}]]
}

# ==== junction switch network =================================================
# Stacked from the bottom: lo to vss, hi to vout, series NMOS, series PMOS.
# Every net has one metal4 line; the bars reach it and a via3 joins them. hi and
# lo come from the stages; the other lines take the free places from the left,
# the series gates' within their gate bar and the parallel devices' where the
# device fits in the network's width.

proc swnet {xc y0 half x_hi x_lo lines} {
    global size device_gap line_clear
    set series_span [expr {$size(series_ng) / 2.0 * ($size(series_l) + 0.38)}]
    set par_reach   [expr {$size(par_ng) / 2.0 * ($size(par_l) + 0.38) + 1.5}]
    set taken [list $x_hi $x_lo]
    foreach {net from to} [list \
            ser   [expr {$xc - $series_span + 0.3}] [expr {$xc + $series_span - 0.3}] \
            serb  [expr {$xc - $series_span + 0.3}] [expr {$xc + $series_span - 0.3}] \
            parl  [expr {$xc - $half + $par_reach}] [expr {$xc + $half - $par_reach}] \
            parhb [expr {$xc - $half + $par_reach}] [expr {$xc + $half - $par_reach}] \
            vss   [expr {$xc - $half + 0.5}]        [expr {$xc + $half - 0.5}] \
            vout  [expr {$xc - $half + 0.5}]        [expr {$xc + $half - 0.5}]] {
        set x($net) [free_x $from $taken $line_clear]
        if {$x($net) > $to} {error "no place for the $net line of the switch network at $xc"}
        lappend taken $x($net)
    }

    set par_half    [expr {$size(par_w) / $size(par_ng) / 2.0 + 1.5}]
    set series_half [expr {$size(series_w) / $size(series_ng) / 2.0 + 1.5}]
    set y_pn [expr {$y0 + $par_half}]
    set y_pp [expr {$y_pn + 2 * $par_half + $device_gap}]
    set y_sn [expr {$y_pp + $par_half + $series_half + $device_gap}]
    set y_sp [expr {$y_sn + 2 * $series_half + $device_gap}]

    # lo to vss
    set pn [device sg13_hv_nmos $size(par_w) $size(par_l) $size(par_ng) $x(parl) $y_pn]
    strap $pn even d $x_lo
    strap $pn odd s $x(vss)
    ring_tap $pn [dict get $pn s]
    gate_tap $pn $x(parl)
    tap3 $x_lo [dict get $pn d]
    tap3 $x(vss) [dict get $pn s]

    # hi to vout
    set pp [device sg13_hv_pmos $size(par_w) $size(par_l) $size(par_ng) $x(parhb) $y_pp]
    strap $pp even d $x(vout)
    strap $pp odd s $x_hi
    ring_tap $pp [dict get $pp d]
    gate_tap $pp $x(parhb)
    tap3 $x(vout) [dict get $pp d]
    tap3 $x_hi [dict get $pp s]

    # series NMOS, body on vss
    set sn [device sg13_hv_nmos $size(series_w) $size(series_l) $size(series_ng) $xc $y_sn]
    strap $sn even d $x_hi
    strap $sn odd s $x_lo
    ring_tap $sn $y_sn
    bar $y_sn [expr {[dict get $sn ring] - 0.5}] $x(vss)
    gate_tap $sn $x(serb)
    tap3 $x_hi [dict get $sn d]
    tap3 $x_lo [dict get $sn s]
    tap3 $x(vss) $y_sn

    # series PMOS, well on hi
    set sp [device sg13_hv_pmos $size(series_w) $size(series_l) $size(series_ng) $xc $y_sp]
    strap $sp even d $x_lo
    strap $sp odd s $x_hi
    ring_tap $sp [dict get $sp s]
    gate_tap $sp $x(ser)
    tap3 $x_lo [dict get $sp d]
    tap3 $x_hi [dict get $sp s]

    # lines down to the buses
    set ends [dict create \
        vss   [list $x(vss)   $y_sn] \
        vout  [list $x(vout)  [dict get $pp d]] \
        parl  [list $x(parl)  [dict get $pn gate]] \
        parhb [list $x(parhb) [dict get $pp gate]] \
        ser   [list $x(ser)   [dict get $sp gate]] \
        serb  [list $x(serb)  [dict get $sn gate]]]
    dict for {net end} $ends {
        lassign $end xl yl
        set bus [dict get $lines $net]
        line $xl [expr {$yl + 0.2}] [expr {$bus - 0.2}]
        tap3 $xl $bus
    }
    return [dict create hi [dict get $pp s] lo [dict get $pn d] top [expr {$y_sp + $series_half}]]
}

# ==== top cell ================================================================

drc off
load jab_core -silent

lassign $size(pump_split) split_x split_y
set units       [expr {$split_x * $split_y}]
set unit_w      [expr {$size(pump_w) / $split_x}]
set unit_l      [expr {$size(pump_l) / $split_y}]
set plate_x     [expr {$unit_w / 2.0 + 0.6}]
set plate_y     [expr {$unit_l / 2.0 + 0.6}]
set cap_pitch   [expr {2 * $plate_x + $cap_gap}]
set columns     [expr {4 * $units}]
set width       [expr {$columns * $cap_pitch}]

# drops of the pump units, which the mid risers must keep clear of
set drops {}
for {set c 0} {$c < $columns} {incr c} {
    lappend drops [expr {$c * $cap_pitch + $cap_gap / 2.0}] [expr {$c * $cap_pitch + $cap_gap + $plate_x}]
}

# A stage needs room for a shifted mid line and the next stage's lo line.
set stage_width [expr {[dict get [stage_plan 0 {}] hi] + $line_clear + 3.0}]
set stage_pitch [expr {max($stage_width, $width / 8.0)}]
set right       [expr {max(8 * $stage_pitch, $width)}]

# ---- buses -------------------------------------------------------------------

set y 0.5
foreach net $buses {
    set bus_y($net) $y
    bar $y -1.0 [expr {$right + 1.0}]
    pin $net m3 -0.8 $y
    set y [expr {$y + $bus_pitch}]
}
set y_switch [expr {$y + 1.5}]

# ---- switch networks ---------------------------------------------------------

set y_stage 0
for {set j 1} {$j <= 7} {incr j} {
    set class [lindex $classes [expr {$j - 1}]]
    set xc    [expr {$j * $stage_pitch}]
    set lines [dict create vss $bus_y(vss) vout $bus_y(vout) \
                   ser $bus_y(ser$class) serb $bus_y(serb$class) \
                   parhb $bus_y(parhb$class) parl $bus_y(parl$class)]
    set x_hi  [dict get [stage_plan [expr {$xc - $stage_pitch}] $drops] hi]
    set x_lo  [dict get [stage_plan $xc $drops] lo]
    set sw($j) [swnet $xc $y_switch [expr {$stage_pitch / 2.0 - 0.5}] $x_hi $x_lo $lines]
    set y_stage [expr {max($y_stage, [dict get $sw($j) top] + 2.0)}]
}

# ---- stages ------------------------------------------------------------------

set y_channel 0
for {set k 1} {$k <= 8} {incr k} {
    set st($k) [stage [expr {($k - 1) * $stage_pitch}] $y_stage $drops]
    set y_channel [expr {max($y_channel, [dict get $st($k) top] + 1.5)}]
}

# stage lines down to the switches, or to the rails at the ends
for {set k 1} {$k <= 8} {incr k} {
    lassign [dict get $st($k) lo] x_lo y_lo
    lassign [dict get $st($k) hi] x_hi y_hi
    if {$k == 1} {
        line $x_lo $y_lo [expr {$bus_y(vss) - 0.2}]
        tap3 $x_lo $bus_y(vss)
    } else {
        set y_end [dict get $sw([expr {$k - 1}]) lo]
        line $x_lo $y_lo [expr {$y_end - 0.2}]
        pin lo$k m4 $x_lo [expr {$y_lo - 0.5}]
    }
    if {$k == 8} {
        line $x_hi $y_hi [expr {$bus_y(vout) - 0.2}]
        tap3 $x_hi $bus_y(vout)
    } else {
        set y_end [dict get $sw($k) hi]
        line $x_hi $y_hi [expr {$y_end - 0.2}]
        pin hi$k m4 $x_hi [expr {$y_hi - 0.5}]
    }
}

# ---- pump capacitor array ----------------------------------------------------
# Two rows; the first runs 1..8 8..1 and so on, the second is its mirror, so
# every unit has a partner of the same stage reflected through the centre.

set row_pattern {}
while {[llength $row_pattern] < $columns} {
    lappend row_pattern 1 2 3 4 5 6 7 8 8 7 6 5 4 3 2 1
}
set row(0) [lrange $row_pattern 0 [expr {$columns - 1}]]
set row(1) [lreverse $row(0)]
foreach k {1 2 3 4 5 6 7 8} {
    if {[llength [lsearch -all [concat $row(0) $row(1)] $k]] != $units} {
        error "the pump pattern gives stage $k other than $units units; use an even unit count"
    }
}

set y_track(1) [expr {$y_channel + 0.5}]
for {set k 2} {$k <= 8} {incr k} {
    set y_track($k) [expr {$y_track([expr {$k - 1}]) + $track_pitch}]
}
set y_row(0) [expr {$y_track(8) + 1.5 + $plate_y}]
set y_row(1) [expr {$y_row(0) + 2 * $plate_y + $row_gap}]

for {set k 1} {$k <= 8} {incr k} {
    lassign [dict get $st($k) mid] x_mid y_mid
    line $x_mid $y_mid [expr {$y_track($k) + 0.2}]
    tap3 $x_mid $y_track($k)
    pin mid$k m4 $x_mid [expr {$y_mid - 0.5}]
    set track_x($k) [list $x_mid]
}

for {set r 0} {$r <= 1} {incr r} {
    for {set c 0} {$c < $columns} {incr c} {
        set k  [lindex $row($r) $c]
        set x0 [expr {$c * $cap_pitch}]
        set xc [expr {$x0 + $cap_gap + $plate_x}]
        capacitor $unit_w $unit_l $xc $y_row($r)
        set y_bottom [expr {$y_row($r) - $plate_y}]
        if {$r == 0} {
            set x_drop $xc
        } else {
            set x_drop [expr {$x0 + $cap_gap / 2.0}]
            rect m5 [expr {$x0 + 0.7}] $y_bottom [expr {$x0 + $cap_gap + 0.01}] [expr {$y_bottom + 0.8}]
        }
        via via4 $x_drop [expr {$y_bottom + 0.3}]
        line $x_drop [expr {$y_bottom + 0.45}] [expr {$y_track($k) - 0.2}]
        tap3 $x_drop $y_track($k)
        lappend track_x($k) $x_drop
    }
}

for {set k 1} {$k <= 8} {incr k} {
    set xs [lsort -real $track_x($k)]
    bar $y_track($k) [expr {[lindex $xs 0] - 0.3}] [expr {[lindex $xs end] + 0.3}]
}

# risers and drops share the channel, so none may sit on another's x
set all_x {}
for {set k 1} {$k <= 8} {incr k} {set all_x [concat $all_x $track_x($k)]}
set all_x [lsort -real $all_x]
foreach a [lrange $all_x 0 end-1] b [lrange $all_x 1 end] {
    if {$b - $a < 0.8} {error "channel lines closer than 0.8 um at $a and $b"}
}

# rf on TopMetal1 over every top plate
set top_half_x [expr {$unit_w / 2.0 - 0.2}]
set top_half_y [expr {$unit_l / 2.0 - 0.2}]
set rf_x1 [expr {$cap_gap + $plate_x - $top_half_x}]
set rf_x2 [expr {($columns - 1) * $cap_pitch + $cap_gap + $plate_x + $top_half_x}]
rect m6 $rf_x1 [expr {$y_row(0) - $top_half_y}] $rf_x2 [expr {$y_row(1) + $top_half_y}]
pin rf m6 [expr {$rf_x1 + 1.0}] $y_row(0)

# ---- write -------------------------------------------------------------------

select top cell
puts "jab_core: [box values] um, stage pitch $stage_pitch um"
writeall force
gds write jab_core
quit -noprompt
