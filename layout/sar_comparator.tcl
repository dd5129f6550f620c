# DEVICES: name model W L fingers drain gate source (sizes as in xschem/sar_comparator.sch)
set devices {
    M1      nfet_01v8      20    0.5   4  om    INP   tail
    M2      nfet_01v8      20    0.5   4  op    INN   tail
    M3      pfet_01v8_lvt  51    2     8  om    om    VDD
    M4      pfet_01v8_lvt  51    2     8  op    op    VDD
    M5      pfet_01v8_lvt  22    2     4  om    op    VDD
    M6      pfet_01v8_lvt  22    2     4  op    om    VDD
    MTAIL   nfet_01v8      96    1     16 tail  nb    VSS
    MBIAS   nfet_01v8      12    1     2  nb    nb    VSS
    MLBIAS  nfet_01v8      12    1     2  lsrc  IBIAS VSS
    MLCLK   nfet_01v8      4     0.15  1  ls    CKC   lsrc
    ML1     nfet_01v8_lvt  30    0.5   4  LP    op    ls
    ML2     nfet_01v8_lvt  30    0.5   4  LN    om    ls
    ML3     nfet_01v8      4     0.3   1  xa    xb    LP
    ML4     nfet_01v8      4     0.3   1  xb    xa    LN
    ML5     pfet_01v8      4     0.3   1  xa    xb    VDD
    ML6     pfet_01v8      4     0.3   1  xb    xa    VDD
    MRA     pfet_01v8      1     0.15  1  xa    CKC   VDD
    MRB     pfet_01v8      1     0.15  1  xb    CKC   VDD
    MRP     pfet_01v8      4     0.15  1  LP    CKC   VDD
    MRN     pfet_01v8      4     0.15  1  LN    CKC   VDD
    MEQN    nfet_01v8      2     0.15  1  op    eq    om
    MEQP    pfet_01v8      4     0.15  1  om    eqb   op
    MTP     pfet_01v8      1     0.15  1  tm    ckb   VDD
    MTS     nfet_01v8      1     0.15  1  tm    ckb   ts
    MTI     nfet_01v8      2     1     1  ts    nb    VSS
    MPD     nfet_01v8      4     0.15  1  nb    benb  VSS
    MTD     nfet_01v8      2     0.15  1  ts    benb  VSS
}

# CAPACITORS AND RESISTOR: name W L top bottom side (cap_mim_m3_1, res_high_po_0p35)
set capacitors {
    CFP     16    16    LP     VSS  west
    CFN     16    16    LN     VSS  east
    CBIASN  10    10    nb     VSS  west
    CBIAS   10    10    IBIAS  VSS  west
    CT      3     3     tm     VSS  west
}
set resistor {RB 0.35 20 nb IBIAS}

# ROWS, bottom to top: segments, then tracks {net y exits}. A segment lists its fingers (d a dummy, a leading -
# starts at a drain), or is "cc A B" (dummy, half of A, all of B, half of A, dummy: common centroid) or "pair A B"
# (dummy, A, B, dummy: mirrored). y is from the row centre, top and bottom being the rows of gate contacts; a
# gate takes the track of its net farthest from the centre, a contact the one over its diffusion.
# The loads put op's fingers outside, where the input pair puts om's, so that op and om carry equal wiring.
set rows {
    tail      {{cc MTAIL MBIAS} {-MPD}}
              {nb top w  benb top e  tail 1.6 e  nb 0 w  VSS -1.6 we}
    input     {{cc M1 M2}}
              {INP top w  om 0.7 e  tail 0 e  op -0.7 w  INN bottom e}
    diode     {{cc M4 M3}}
              {om top e  om 1.6 e  VDD 0 we  op -1.6 w  op bottom w}
    cross     {{cc M6 M5}}
              {op top w  om 0.8 e  VDD 0 we  op -0.8 w  om bottom e}
    equalizerp {{MEQP}}
              {eqb top e  op 0.6 w  om -0.6 e}
    equalizern {{-MEQN}}
              {eq top e  op 0.4 w  om -0.4 e}
    latchtail {{MLBIAS} {-MLCLK} {-MLBIAS}}
              {ls 1.0 {}  VSS 2.3 we  lsrc -1.0 {}  CKC -2.8 we  IBIAS bottom w}
    latchpair {{pair ML1 ML2}}
              {op top w  om top e  LP 2.2 w  LN 2.2 e  ls -1.0 {}}
    latchcross {{ML3} {-ML4}}
              {xb 1.2 e  LP 0.4 w  LN 0.4 e  xa -0.4 w}
    timern    {{-MTS} {-MTI} {-MTD}}
              {ckb top w  tm 0.25 w  ts -0.25 {}  VSS 0.6 e  nb bottom w  benb bottom e}
    latchpmos {{-ML5 ML6}}
              {xb 1.2 e  VDD 0 we  xa -1.2 w}
    reset     {{-MRP} {-MRA} {MRB} {MRN}}
              {CKC top we  VDD 0.25 we  xa -0.25 w  xb -0.25 e  LP -1.2 w  LN -1.2 e}
    timerp    {{-MTP}}
              {ckb top w  tm 0.25 w  VDD -0.25 we}
}

# COLUMNS on metal 3, from the rows outwards (- a free place), paired nets and the clock at mirrored places.
# The latch's own nets run beside its rows, the others beyond the widest row; ls joins its two rows on the axis.
set columns(west) {op - nb IBIAS - - VDD VSS}
set columns(east) {om benb - tail eq eqb VDD VSS}
set latch_columns(west) {LP xa - CKC ckb tm}
set latch_columns(east) {LN xb - CKC}
set latch_rows {equalizerp equalizern latchtail latchpair latchcross timern latchpmos reset timerp}
set columns(axis) {ls}

# KIT-CELL ROWS on top: cells {cell {pin net ...} mirrored}, then tracks {net level exits}
# The SR latch is mirrored about the axis: OUTP buffer, set gate, xa buffer, tap, and their mirror images.
set cell_rows {
    timer     {inv_1 {A CKC Y ckb} 0  inv_1 {A tm Y tmb} 0  nor2_1 {B tmb Y eq A CKC} 0  inv_1 {A eq Y eqb} 0
               tapvpwrvgnd_1 {} 0  inv_1 {A BEN Y benb} 0}
              {CKC 1.9 we  ckb 0.55 w  tmb 1.19 {}  eq 0.55 e  eqb down e  tm down w  BEN edge {}  benb 1.0 e}
    srlatch   {inv_2 {A qb Y OUTP} 0  nor2_1 {B q Y qb A sa} 0  inv_1 {A xa Y sa} 0  tapvpwrvgnd_1 {} 0
               inv_1 {A xb Y sb} 1  nor2_1 {B qb Y q A sb} 1  inv_2 {A q Y OUTN} 1}
              {qb 1.9 {}  q 0.55 {}  sa m1 {}  sb m1 {}  xa up w  xb up e  OUTP edge {}  OUTN edge {}}
}

set ports {INP INN CKC OUTP OUTN LP LN IBIAS BEN VDD VSS}
set row_gap 1.2
set well_gap 2.0
set column_pitch 1.0
set column_width 0.4
set track_height 0.3

# GEOMETRY HELPERS
proc on_grid {value} { return [expr {round($value * 200.0) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    box values [on_grid [expr {min($x1, $x2)}]]um [on_grid [expr {min($y1, $y2)}]]um \
        [on_grid [expr {max($x1, $x2)}]]um [on_grid [expr {max($y1, $y2)}]]um
    paint $layer
}

proc square {layer x y half} {
    set x [on_grid $x]
    set y [on_grid $y]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# metal 1 grows along the strip or pad it lands on, metal 2 along its track or stub
proc via1 {x y m1dir m2dir} {
    set x [on_grid $x]
    set y [on_grid $y]
    square via1 $x $y 0.13
    set grow(ns) {0.13 0.18}
    set grow(ew) {0.18 0.13}
    lassign $grow($m1dir) hx hy
    rect m1 [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}]
    lassign $grow($m2dir) hx hy
    rect m2 [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}]
}

proc via2 {x y {m2dir ew}} {
    set x [on_grid $x]
    set y [on_grid $y]
    square via2 $x $y 0.14
    lassign [expr {$m2dir eq "ew" ? {0.19 0.15} : {0.15 0.19}}] hx hy
    rect m2 [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}]
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.19}] [expr {$x + 0.2}] [expr {$y + 0.19}]
}

proc via3 {x y} {
    set x [on_grid $x]
    set y [on_grid $y]
    square via3 $x $y 0.16
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.21}] [expr {$x + 0.2}] [expr {$y + 0.21}]
    square m4 $x $y 0.165
}

proc mcon {x y} {
    set x [on_grid $x]
    set y [on_grid $y]
    square mcon $x $y 0.085
    rect m1 [expr {$x - 0.115}] [expr {$y - 0.145}] [expr {$x + 0.115}] [expr {$y + 0.145}]
}

proc place {cell x y {orient {}}} {
    box values 0 0 0 0
    getcell $cell {*}$orient child 0 0 parent [on_grid $x]um [on_grid $y]um
}

proc fixed_bbox {cell} {
    load $cell
    set box [property FIXED_BBOX]
    load sar_comparator
    return [lmap value $box {expr {$value * 0.005}}]
}

array set gencells {}
proc device_cell {device args} {
    global gencells
    set key [list $device {*}$args]
    if {![info exists gencells($key)]} {
        set gencells($key) [magic::gencell_makecell sky130::sky130_fd_pr__$device {*}$args]
    }
    return $gencells($key)
}

# TRACKS AND COLUMNS
# A track is {net y xmin xmax exits edge reach}; it is drawn last, once every column is placed. An exit with no
# column ends at the edge, where a port is labelled; reach is how far it covers the vias at its ends.
set tracks {}
array set column_y {}

proc track {net y x1 x2 exits {edge {}} {reach 0.18}} {
    global tracks
    lappend tracks [list $net [on_grid $y] [expr {min($x1, $x2)}] [expr {max($x1, $x2)}] $exits $edge $reach]
}

# the nearest column of a net beyond x, westwards (-1) or eastwards (1)
proc column_beyond {net x sign} {
    global column_at
    set best {}
    foreach key [array names column_at $net,*] {
        set column $column_at($key)
        if {$sign * ($column - $x) > 0 && ($best eq {} || abs($column - $x) < abs($best - $x))} { set best $column }
    }
    return $best
}

proc column_reach {net x y} {
    global column_y
    lappend column_y($net,$x) $y
}

# DEVICE ROW
array set device {}
foreach {name model width length fingers drain gate source} $devices {
    set device($name) [list $model $width $length $fingers $drain $gate $source]
}

proc gate_offset {model} { return [expr {[string match pfet* $model] ? 0.32 : 0.275}] }

# nets of the contacts: a finger takes the other terminal from its neighbour's, a dummy repeats it
proc contact_nets {fingers from_drain} {
    global device
    set first {}
    foreach name $fingers {
        if {$name ne "d"} { set first $name; break }
    }
    lassign $device($first) - - - - drain - source
    set net [expr {$from_drain ? $drain : $source}]
    set nets [list $net]
    foreach name $fingers {
        if {$name ne "d"} {
            lassign $device($name) - - - - drain - source
            if {$net eq $drain} {
                set net $source
            } elseif {$net eq $source} {
                set net $drain
            } else {
                error "finger $name does not share a contact net with its neighbour"
            }
        }
        lappend nets $net
    }
    return $nets
}

proc fingers_of {segment} {
    global device
    lassign $segment form a b
    if {$form ni {cc pair}} { return $segment }
    set count_a [lindex $device($a) 3]
    set count_b [lindex $device($b) 3]
    if {$form eq "pair"} { return [list d {*}[lrepeat $count_a $a] {*}[lrepeat $count_b $b] d] }
    if {$count_a % 2} { error "$a needs an even finger count for a common centroid" }
    set half [lrepeat [expr {$count_a / 2}] $a]
    return [list d {*}$half {*}[lrepeat $count_b $b] {*}$half d]
}

proc draw_row {name segments row_tracks y_bottom} {
    global device
    set kind {}
    set parts {}
    set half_height 0
    set segments [lmap segment $segments {fingers_of $segment}]
    foreach segment $segments {
        set from_drain [string match -* [lindex $segment 0]]
        set fingers [lmap finger $segment {string trimleft $finger -}]
        set real [lsearch -all -inline -not -exact $fingers d]
        lassign $device([lindex $real 0]) model width length count
        set finger_width [on_grid [expr {double($width) / $count}]]
        foreach finger $real {
            lassign $device($finger) other_model other_width other_length other_count
            if {$other_model ne $model || $other_length != $length ||
                abs(double($other_width) / $other_count - $finger_width) > 0.005} {
                error "row $name mixes $finger with [lindex $real 0]"
            }
        }
        set kind [string index $model 0]
        set natural [expr {$finger_width / 2 + [gate_offset $model] + 0.51}]
        set half_height [expr {max($half_height, $natural)}]
        lappend parts [list $model $finger_width $length $fingers $from_drain]
    }
    set pad_row 0
    foreach part $parts {
        lassign $part model finger_width
        set pad_row [expr {max($pad_row, $finger_width / 2 + [gate_offset $model])}]
    }
    set row_tracks [string map [list top $pad_row bottom -$pad_row] $row_tracks]

    # equal rings in a row, so that one supply track runs over every top and bottom side
    set cells {}
    set total 0
    foreach part $parts {
        lassign $part model finger_width length fingers
        set core [expr {$finger_width / 2 + [gate_offset $model] + 0.165}]
        set cell [device_cell $model w $finger_width l $length nf [llength $fingers] guard 1 \
            topc 1 botc 1 viagt 100 viagb 100 viagl 0 viagr 0 \
            set_y_to_guard [on_grid [expr {$half_height - $core}]]]
        lassign [fixed_bbox $cell] x1 y1 x2 y2
        lappend cells [list $cell [expr {$x2 - $x1}]]
        set ring_half $y2
        set total [expr {$total + $x2 - $x1 + 0.8}]
    }
    set half_height $ring_half
    set y [on_grid [expr {$y_bottom + $half_height + 0.2}]]
    set x [expr {-($total - 0.8) / 2}]

    set vias {}
    foreach part $parts placed $cells {
        lassign $part model finger_width length fingers from_drain
        lassign $placed cell span
        set xc [expr {$x + $span / 2}]
        place $cell $xc $y
        set count [llength $fingers]
        set pitch [expr {$length + 0.29}]
        set pad [expr {$finger_width / 2 + [gate_offset $model]}]
        set supply [expr {[string match pfet* $model] ? "VDD" : "VSS"}]
        set nets [contact_nets $fingers $from_drain]

        # contacts, on the track of their net over the diffusion
        for {set k 0} {$k <= $count} {incr k} {
            set cx [expr {$xc + ($k - $count / 2.0) * $pitch}]
            set net [lindex $nets $k]
            set found 0
            foreach {track_net track_y exits} $row_tracks {
                if {$track_net eq $net && abs($track_y) <= $finger_width / 2 - 0.18} {
                    via1 $cx [expr {$y + $track_y}] ns ew
                    lappend vias $net [expr {$y + $track_y}] $cx
                    set found 1
                    break
                }
            }
            if {!$found} { error "row $name: no track over the diffusion for $net" }
        }

        # gates, from the pad on the track's side; a dummy's gate ties to its outer contact, shorting it whole
        for {set i 0} {$i < $count} {incr i} {
            set gx [expr {$xc + ($i + 0.5 - $count / 2.0) * $pitch}]
            set finger [lindex $fingers $i]
            if {$finger eq "d"} {
                set outer_x [expr {$gx + ($i < $count / 2 ? -0.5 : 0.5) * $pitch}]
                rect m1 [expr {$outer_x - 0.115}] [expr {$y + $finger_width / 2 - 0.2}] $gx [expr {$y + $pad + 0.115}]
                continue
            }
            set net [lindex $device($finger) 5]
            set best {}
            foreach {track_net track_y exits} $row_tracks {
                if {$track_net eq $net && ($best eq {} || abs($track_y) > abs($best))} { set best $track_y }
            }
            if {$best eq {}} { error "row $name: no track for gate net $net" }
            set side [expr {$best > 0 ? 1 : -1}]
            set pad_y [expr {$y + $side * $pad}]
            # the pad left unused keeps the minimum metal 1 area
            if {$length < 0.5} {
                set unused [expr {$y - $side * $pad}]
                rect m1 [expr {$gx - 0.18}] [expr {$unused - 0.13}] [expr {$gx + 0.18}] [expr {$unused + 0.13}]
            }
            via1 $gx $pad_y ew ew
            if {abs($pad_y - ($y + $best)) > 0.005} {
                rect m2 [expr {$gx - 0.13}] $pad_y [expr {$gx + 0.13}] [expr {$y + $best}]
            }
            lappend vias $net [expr {$y + $best}] $gx
        }

        # ring supply: vias on the top and bottom sides
        lassign [fixed_bbox $cell] - - ring_x2
        set reach [expr {$ring_x2 - 0.45}]
        set steps [expr {max(1, int(2 * $reach / 1.5))}]
        for {set s 0} {$s <= $steps} {incr s} {
            set vx [expr {$xc - $reach + 2 * $reach * $s / $steps}]
            foreach side {1 -1} {
                via1 $vx [expr {$y + $side * $half_height}] ew ew
            }
        }
        lappend vias $supply [expr {$y + $half_height}] [expr {$xc - $reach}] \
            $supply [expr {$y + $half_height}] [expr {$xc + $reach}] \
            $supply [expr {$y - $half_height}] [expr {$xc - $reach}] \
            $supply [expr {$y - $half_height}] [expr {$xc + $reach}]
        set x [expr {$x + $span + 0.8}]
    }
    set half_width [expr {($total - 0.8) / 2 + 0.2}]

    # one track per net and height, over all its vias
    foreach {net track_y exits} $row_tracks {
        set xs {}
        foreach {via_net via_y via_x} $vias {
            if {$via_net eq $net && abs($via_y - ($y + $track_y)) < 0.005} { lappend xs $via_x }
        }
        if {$xs eq {}} { error "row $name: track $net at $track_y has no via" }
        track $net [expr {$y + $track_y}] [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $exits \
            [expr {$half_width + 0.4}]
    }
    foreach side {1 -1} {
        track $supply [expr {$y + $side * $half_height}] -$half_width $half_width we
    }

    # one well over the row
    if {$kind eq "p"} {
        rect nwell [expr {-$half_width - 0.3}] [expr {$y - $half_height - 0.4}] \
            [expr {$half_width + 0.3}] [expr {$y + $half_height + 0.4}]
    }
    return [list $y $half_height $half_width $kind]
}

# LAYOUT
cellname create sar_comparator
load sar_comparator
snap internal

set y_bottom 0
set previous {}
set core_half 0
array set row_at {}
foreach {name segments row_tracks} $rows {
    set first [lsearch -inline -not -exact [string map {- {}} [fingers_of [lindex $segments 0]]] d]
    set kind [string index [lindex $device($first) 0] 0]
    if {$previous ne {} && $previous ne $kind} { set y_bottom [expr {$y_bottom + $well_gap - $row_gap}] }
    set row_at($name) [draw_row $name $segments $row_tracks $y_bottom]
    lassign $row_at($name) y half_height half_width
    if {$previous eq "p" && $kind eq "p"} {
        set well_half [expr {max($half_width, $previous_half) + 0.3}]
        rect nwell -$well_half $previous_top $well_half [expr {$y - $half_height}]
    }
    set previous $kind
    set previous_top [expr {$y + $half_height}]
    set previous_half $half_width
    set core_half [expr {max($core_half, $half_width)}]
    set y_bottom [expr {$y + $half_height + 0.2 + $row_gap}]
}

# KIT-CELL ROWS
# A pin is the centre of its label square in the kit's layout, the one nearest the pin line where there are several.
# nor2_1 labels its output above input B, so its output is reached where its local interconnect crosses the pin line.
set pin_line 1.19
set pin_spot(sky130_fd_sc_hd__nor2_1,Y) {0.69 1.19}
proc pin_box {cell pin} {
    global pin_spot pin_line
    if {[info exists pin_spot($cell,$pin)]} { return $pin_spot($cell,$pin) }
    set file [open $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/mag/$cell.mag]
    set text [read $file]
    close $file
    set best {}
    foreach line [split $text \n] {
        if {[lindex $line 0] eq "flabel" && [lindex $line 1] eq "locali" && [lindex $line end] eq $pin} {
            lassign [lrange $line 3 6] x1 y1 x2 y2
            set centre [list [expr {($x1 + $x2) * 0.0025}] [expr {($y1 + $y2) * 0.0025}]]
            if {$best eq {} || abs([lindex $centre 1] - $pin_line) < abs([lindex $best 1] - $pin_line)} {
                set best $centre
            }
        }
    }
    if {$best eq {}} { error "no pin $pin in $cell" }
    return $best
}

proc cell_width {cell} {
    load $cell
    set box [property FIXED_BBOX]
    load sar_comparator
    return [expr {([lindex $box 2] - [lindex $box 0]) * 0.005}]
}

# levels: a height in the row (the pin line joins neighbouring pins), m1 (a bridge over the pins between two),
# up or down (metal 3 out of the row to a track beyond it), or edge (metal 3 up to a port label)
proc draw_cells {name cells cell_tracks y_bottom} {
    global pin_line outputs
    set cell_height 2.72
    set width 0
    foreach {cell pins flip} $cells { set width [expr {$width + [cell_width sky130_fd_sc_hd__$cell]}] }
    set y [on_grid $y_bottom]
    set x [expr {-$width / 2}]
    array set pins_of {}
    foreach {cell pins flip} $cells {
        set cell sky130_fd_sc_hd__$cell
        set cell_span [cell_width $cell]
        if {$flip} { place $cell [expr {$x + $cell_span}] $y h } else { place $cell $x $y }
        foreach {pin net} $pins {
            lassign [pin_box $cell $pin] px py
            set px [expr {$flip ? $x + $cell_span - $px : $x + $px}]
            mcon $px [expr {$y + $py}]
            lappend pins_of($net) $px [expr {$y + $py}]
        }
        set x [expr {$x + $cell_span}]
    }
    set half_width [expr {$width / 2 + 0.2}]

    foreach {net level exits} $cell_tracks {
        if {![info exists pins_of($net)]} { error "cell row $name: no pin on $net" }
        set xs {}
        foreach {px py} $pins_of($net) {
            lappend xs $px
            switch -- $level {
                m1 {}
                up - down - edge {
                    via1 $px $py ns ns
                    via2 $px $py ns
                    set out [expr {$level eq "down" ? $y - 0.8 : $y + $cell_height + 0.8}]
                    rect m3 [expr {$px - 0.2}] $py [expr {$px + 0.2}] $out
                    if {$level eq "edge"} {
                        set outputs($net) [list $px $out]
                    } else {
                        via2 $px $out
                    }
                }
                default {
                    via1 $px $py ns ns
                    rect m2 [expr {$px - 0.13}] $py [expr {$px + 0.13}] [expr {$y + $level}]
                }
            }
        }
        set x1 [tcl::mathfunc::min {*}$xs]
        set x2 [tcl::mathfunc::max {*}$xs]
        switch -- $level {
            m1 {
                set bridge [expr {$y + $pin_line + 0.51}]
                foreach px [list $x1 $x2] {
                    rect m1 [expr {$px - 0.115}] [expr {$y + $pin_line}] [expr {$px + 0.115}] $bridge
                }
                rect m1 [expr {$x1 - 0.115}] [expr {$bridge - 0.115}] [expr {$x2 + 0.115}] [expr {$bridge + 0.115}]
            }
            edge {}
            up - down {
                track $net [expr {$level eq "down" ? $y - 0.8 : $y + $cell_height + 0.8}] $x1 $x2 $exits
            }
            default {
                track $net [expr {$y + $level}] $x1 $x2 $exits [expr {$half_width + 0.4}] 0.13
            }
        }
    }

    # rails: metal 1 beyond the cells, onto supply tracks
    foreach {net rail_y} [list VSS $y VDD [expr {$y + $cell_height}]] {
        rect m1 -$half_width [expr {$rail_y - 0.24}] $half_width [expr {$rail_y + 0.24}]
        foreach side {-1 1} { via1 [expr {$side * $half_width}] $rail_y ew ew }
        track $net $rail_y -$half_width $half_width we
    }
    return [list [expr {$y + $cell_height / 2}] [expr {$cell_height / 2}] $half_width c]
}

foreach {name cells cell_tracks} $cell_rows {
    set y_bottom [expr {$y_bottom + $well_gap - $row_gap}]
    set row_at($name) [draw_cells $name $cells $cell_tracks $y_bottom]
    lassign $row_at($name) y half_height half_width
    set y_bottom [expr {$y + $half_height + 0.2 + $row_gap}]
}
set latch_width [expr {2 * [tcl::mathfunc::max {*}[lmap {row_name row_cells row_levels} $cell_rows {lindex $row_at($row_name) 2}]]}]

# COLUMN POSITIONS
set latch_half [expr {max($latch_width / 2, [tcl::mathfunc::max {*}[lmap row $latch_rows {lindex $row_at($row) 2}]])}]
foreach side {west east} sign {-1 1} {
    foreach {list base} [list $columns($side) $core_half $latch_columns($side) $latch_half] {
        set k 0
        foreach net $list {
            if {$net ne "-"} {
                set column_at($net,$side) [on_grid [expr {$sign * ($base + 1.2 + $k * $column_pitch)}]]
            }
            incr k
        }
    }
}
foreach net $columns(axis) { set column_at($net,axis) 0 }
set outer [expr {$core_half + 1.2 + ([llength $columns(west)] - 1) * $column_pitch + 0.2}]

# PASSIVES beyond the columns
# cap_mim_m3_1: plate centre 0.73 um left of the cell origin, metal 3 reaching W/2 + 0.93 either side, and the
# bottom-plate strip on the right; the west cells are mirrored so that the strip faces away from the core
proc capacitor {width length top bottom side x_near y_center} {
    global column_at
    set cell [device_cell cap_mim_m3_1 w $width l $length]
    set sign [expr {$side eq "west" ? -1 : 1}]
    set half [expr {$width / 2.0 + 0.93}]
    set xc [expr {$sign * ($x_near + $half)}]
    place $cell $xc $y_center [expr {$side eq "west" ? "h" : ""}]

    # top plate on metal 4 to its column
    set top_x $column_at($top,$side)
    rect m4 [expr {$xc - $sign * ($width / 2.0 - 0.5)}] [expr {$y_center - 1.0}] $top_x [expr {$y_center + 1.0}]
    via3 $top_x $y_center
    column_reach $top $top_x $y_center

    # bottom plate on metal 3 to the supply column beside it
    set bottom_x $column_at($bottom,$side)
    set bridge_y [expr {$y_center - $length / 2.0 + 0.5}]
    rect m3 [expr {$xc - $sign * $half}] [expr {$bridge_y - 0.4}] $bottom_x [expr {$bridge_y + 0.4}]
    column_reach $bottom $bottom_x $bridge_y
    return [expr {2 * $half}]
}

set anchor(CFP) [lindex $row_at(latchpair) 0]
set anchor(CFN) [lindex $row_at(latchpair) 0]
set anchor(CBIASN) [expr {[lindex $row_at(tail) 0] + 3.0}]
set anchor(CBIAS) [expr {$anchor(CBIASN) + 14.0}]
set anchor(CT) [lindex $row_at(timerp) 0]
set passive_width 0
foreach {name width length top bottom side} $capacitors {
    set span [capacitor $width $length $top $bottom $side [expr {$outer + 1.6}] $anchor($name)]
    set passive_width [expr {max($passive_width, $span)}]
}

# resistor, upright, its ends to their columns on metal 2
lassign $resistor name width length end_low end_high
set cell [device_cell res_high_po_0p35 w $width l $length]
set resistor_x [expr {-($outer + 1.6 + $passive_width + 2.5)}]
set resistor_y [expr {($anchor(CBIASN) + $anchor(CBIAS)) / 2}]
place $cell $resistor_x $resistor_y
foreach net [list $end_low $end_high] sign {-1 1} {
    set end_y [expr {$resistor_y + $sign * ($length / 2.0 + 1.0)}]
    via1 $resistor_x $end_y ns ew
    track $net $end_y $resistor_x $resistor_x e
}

# TRACKS, then the columns they reach
foreach item $tracks {
    lassign $item net y x1 x2 exits edge reach
    if {$edge eq {}} { set edge [expr {$core_half + 0.6}] }
    set x1 [expr {$x1 - $reach}]
    set x2 [expr {$x2 + $reach}]
    if {[info exists column_at($net,axis)]} {
        set x1 [expr {min($x1, -0.2)}]
        set x2 [expr {max($x2, 0.2)}]
    }
    foreach {exit sign} {w -1 e 1} {
        if {[string first $exit $exits] < 0} continue
        set column [column_beyond $net [expr {$sign < 0 ? $x1 : $x2}] $sign]
        if {$column eq {}} {
            set column [expr {$sign * $edge}]
        } else {
            via2 $column $y
            column_reach $net $column $y
        }
        if {$sign < 0} { set x1 [expr {min($x1, $column - 0.2)}] } else { set x2 [expr {max($x2, $column + 0.2)}] }
    }
    if {[info exists column_at($net,axis)] && $x1 < 0 && $x2 > 0} {
        via2 0 $y
        column_reach $net 0 $y
    }
    set half [expr {$track_height / 2}]
    rect m2 $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
    set track_end($net,w) [list $x1 $y]
    set track_end($net,e) [list $x2 $y]
}

foreach key [array names column_y] {
    lassign [split $key ,] net x
    set ys $column_y($key)
    set y1 [expr {[tcl::mathfunc::min {*}$ys] - 0.21}]
    set y2 [expr {[tcl::mathfunc::max {*}$ys] + 0.21}]
    rect m3 [expr {$x - $column_width / 2}] $y1 [expr {$x + $column_width / 2}] $y2
    set column_top($net) [list $x $y2]
}

# PORT LABELS on metal, in this cell
proc port_label {net x y layer} {
    box values [on_grid [expr {$x - 0.1}]]um [on_grid [expr {$y - 0.1}]]um [on_grid [expr {$x + 0.1}]]um [on_grid [expr {$y + 0.1}]]um
    label $net c $layer
    port make
}
foreach net $ports {
    if {$net eq "INP"} {
        lassign $track_end($net,w) x y
        port_label $net [expr {$x + 0.15}] $y m2
    } elseif {$net eq "INN"} {
        lassign $track_end($net,e) x y
        port_label $net [expr {$x - 0.15}] $y m2
    } elseif {[info exists outputs($net)]} {
        lassign $outputs($net) x y
        port_label $net $x [expr {$y - 0.15}] m3
    } else {
        lassign $column_top($net) x y
        port_label $net $x [expr {$y - 0.15}] m3
    }
}

# OUTPUT
select top cell
puts "sar_comparator: [lmap value [box values] {format %.3f [expr {$value * 0.005}]}] um"
drc check
drc catchup
puts "sar_comparator: Magic DRC [drc list count total]"
file mkdir build/layout
gds write build/layout/sar_comparator.gds
quit -noprompt
