# ============================================================================
# ermo_vco.tcl  Feed, ring and restorers of the drawn core
# ============================================================================

# ----------------------------------------------------------------------------
# Device sizes (w l, um), one finger each
# ----------------------------------------------------------------------------
set ring_main_p  {100  0.7}
set ring_main_n  {40   0.7}
set ring_latch_p {13   0.7}
set ring_latch_n {5.2  0.7}
set ring_skip_p  {2.5  0.7}
set ring_skip_n  {3    0.7}
set feed_segment {2    3.2}

# restorer
set rest_tail     {0.3  1.6}
set rest_pair     {2    1}
set rest_diode    {0.15 0.25}
set rest_cross    {0.2  0.25}
set rest_pulldown {1.5  0.25}
set rest_pullup   {0.15 0.45}
set rest_out_p    {0.15 0.13}
set rest_out_n    {0.6  0.13}

# restorer, in the order placed to keep its nets short:
# name type size drain gate source
set restorer_devices {
    Mpo  p rest_out_p    out  b    vdd
    Mno  n rest_out_n    out  b    vss
    Pb   p rest_pullup   b    a    vdd
    Pa   p rest_pullup   a    b    vdd
    Nb   n rest_pulldown b    y    vss
    Na   n rest_pulldown a    x    vss
    Nc1  n rest_cross    x    y    vss
    Nd2  n rest_diode    y    y    vss
    Nc2  n rest_cross    y    x    vss
    M2   p rest_pair     y    inn  tail
    Nd1  n rest_diode    x    x    vss
    M1   p rest_pair     x    inp  tail
    Mt   p rest_tail     tail vss  vdd
}

# feed, left to right: segment, top net, bottom net
set feed_segments {
    D  vss  vss
    A1 vin  t1
    B1 bot  b1
    A2 t2   t1
    B2 b2   b1
    A3 t2   t3
    B3 b2   b3
    A4 top  t3
    B4 vss  b3
    D  vss  vss
}

# ----------------------------------------------------------------------------
# Grid
# ----------------------------------------------------------------------------
set stages      11
set track_pitch 0.8
set gate_reach  0.6
set margin      3.6
set feed_pitch  4.0

# Stages are interleaved along the row, so that every phase net, with its
# next stage and its skip stage, spans at most five cells and none returns
# along the whole row.
set stage_order {0 10 1 9 2 8 3 7 4 6 5}

# Phase rows of the ring channel (k of pk and nk), shared only by phases
# whose cells do not overlap. The rows with one phase go next to the top rail.
set phase_rows {
    {1}
    {7}
    {2}
    {0 6}
    {9 3}
    {10 4}
    {8 5}
}

# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------
proc on_grid {value} { return [expr {round($value * 200.0) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    set xa [on_grid [expr {min($x1, $x2)}]]
    set xb [on_grid [expr {max($x1, $x2)}]]
    set ya [on_grid [expr {min($y1, $y2)}]]
    set yb [on_grid [expr {max($y1, $y2)}]]
    box ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Pads are long enough for the minimum metal area, along the track on metal4
# and along the riser elsewhere.
proc stack {x y from to} {
    for {set level $from} {$level <= $to} {incr level} {
        if {$level == 4} {
            rect metal4 [expr {$x - 0.25}] [expr {$y - 0.15}] [expr {$x + 0.25}] [expr {$y + 0.15}]
        } else {
            rect metal$level [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
        }
    }
    for {set level $from} {$level < $to} {incr level} { square via$level $x $y 0.1 }
}

proc riser {layer x y1 y2 {half 0.15}} {
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - 0.15}] \
        [expr {$x + $half}] [expr {max($y1, $y2) + 0.15}]
}

# Nets are named base/cell for one cell's own wires and base alone for the
# rails, and a channel holds one track height for each base name.
proc track_y {channel net} {
    global track
    return [dict get $track $channel [lindex [split $net /] 0]]
}

proc hit {channel net x {via 3}} {
    global points
    stack $x [track_y $channel $net] $via [expr {$via + 1}]
    lappend points($channel|$net) $x
}

proc draw_tracks {} {
    global points
    foreach key [array names points] {
        lassign [split $key |] channel net
        set y [track_y $channel $net]
        set xs [lsort -real $points($key)]
        set x1 [expr {[lindex $xs 0] - 0.25}]
        set x2 [expr {max([lindex $xs end] + 0.25, $x1 + 1.0)}]
        rect metal4 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
    }
}

# Places a generated device by its contact labels, since a device with one
# gate contact is not centred in its cell. Returns the labels' offsets.
proc place {generator name cx cy parameters {ends {D S}}} {
    box 0 0 0 0
    magic::gencell sg13g2::$generator $name {*}$parameters
    select clear
    set found {}
    foreach label $ends {
        findlabel $name/$label
        lassign [box values] x1 y1 x2 y2
        lappend found [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]
    }
    lassign $found xa ya xb yb
    set x0 [expr {($xa + $xb) / 2.0}]
    set y0 [expr {($ya + $yb) / 2.0}]
    select cell $name
    set dx [on_grid [expr {$cx - $x0}]]
    set dy [on_grid [expr {$cy - $y0}]]
    if {$dx != 0} { move [expr {$dx > 0 ? "e" : "w"}] [expr {abs($dx)}]um }
    if {$dy != 0} { move [expr {$dy > 0 ? "n" : "s"}] [expr {abs($dy)}]um }
    select clear
    return [list [expr {$xa - $x0}] [expr {$ya - $y0}] [expr {$xb - $x0}] [expr {$yb - $y0}]]
}

# offset of a label from the centre between the drain and source labels
proc label_offset {name label} {
    findlabel $name/$label
    lassign [box values] x1 y1 x2 y2
    set gx [expr {($x1 + $x2) / 2.0}]
    set gy [expr {($y1 + $y2) / 2.0}]
    findlabel $name/D
    lassign [box values] x1 y1 x2 y2
    findlabel $name/S
    lassign [box values] x3 y3 x4 y4
    return [list [expr {$gx - ($x1 + $x2 + $x3 + $x4) / 4.0}] [expr {$gy - ($y1 + $y2 + $y3 + $y4) / 4.0}]]
}

# ----------------------------------------------------------------------------
# MOS device with risers to its channel
# ----------------------------------------------------------------------------
# The channel lies below a PMOS and above an NMOS. The drain riser leaves on
# the left, the source riser on the right, and the gate riser from the poly
# contact on the channel side.
proc line_offset {l} { return [on_grid [expr {max($l / 2.0 + 0.19, 0.53)}]] }

proc mos {name type w l cx cy channel drain gate source {line_x 0}} {
    global gate_reach
    set toward [expr {$type eq "p" ? -1 : 1}]
    set generator [expr {$type eq "p" ? "sg13_lv_pmos" : "sg13_lv_nmos"}]
    set far [expr {$type eq "p" ? "topc" : "botc"}]
    set parameters [list w $w l $l nf 1 guard 0 viagate 0 $far 0]
    # a narrow device's full-width gate contact comes too near its drain
    if {$w < 0.3} { lappend parameters polycov 50 }
    lassign [place $generator $name $cx $cy $parameters] drain_x - - -
    lassign [label_offset $name G] - gate_dy
    set contact_x [expr {abs($drain_x)}]
    set contact_y [expr {$cy + $toward * max($w / 2.0 - 0.2, 0)}]
    if {$line_x == 0} { set line_x [line_offset $l] }

    foreach side {-1 1} net [list $drain $source] {
        set xc [expr {$cx + $side * $contact_x}]
        if {$w < 0.6} {
            rect metal1 [expr {$xc - $side * 0.1}] [expr {$contact_y + $toward * 0.08}] \
                [expr {$xc + $side * 0.35}] [expr {$contact_y - $toward * 0.2}]
        }
        set xl [expr {$cx + $side * $line_x}]
        rect metal2 [expr {$xc - 0.1}] [expr {$contact_y - 0.4}] [expr {$xc + 0.1}] [expr {$contact_y + 0.4}]
        square via2 $xc $contact_y 0.1
        rect metal3 [expr {$xc - $side * 0.15}] [expr {$contact_y - 0.15}] \
            [expr {$xl + $side * 0.15}] [expr {$contact_y + 0.15}]
        riser metal3 $xl $contact_y [track_y $channel $net]
        hit $channel $net $xl
    }

    set gate_y [expr {$cy + $gate_dy}]
    set stack_y [expr {$gate_y + $toward * $gate_reach}]
    rect metal1 [expr {$cx - 0.1}] $gate_y [expr {$cx + 0.1}] [expr {$stack_y + $toward * 0.25}]
    stack $cx $stack_y 1 3
    riser metal3 $cx $stack_y [track_y $channel $gate]
    hit $channel $gate $cx
}

# ----------------------------------------------------------------------------
# Taps
# ----------------------------------------------------------------------------
# A tap strip lies under its rail's track. Its stacks sit beside the
# contacts, where no riser passes.
proc tap {kind x1 x2 y stacks} {
    set diffusion [expr {$kind eq "n" ? "nsd" : "psd"}]
    set contact   [expr {$kind eq "n" ? "nsc" : "psc"}]
    rect $diffusion $x1 [expr {$y - 0.85}] $x2 [expr {$y + 0.35}]
    rect metal1 [expr {$x1 + 0.1}] [expr {$y - 0.7}] [expr {$x2 - 0.1}] [expr {$y + 0.2}]
    rect $contact [expr {$x1 + 0.2}] [expr {$y - 0.6}] [expr {$x2 - 0.2}] [expr {$y - 0.36}]
    foreach x $stacks { stack $x $y 1 3 }
}

# Tall devices also need a tie within 20 um of every point (LU.a, LU.b), so
# tap fingers rise from the strips between the columns.
proc finger {kind x y1 y2} {
    set diffusion [expr {$kind eq "n" ? "nsd" : "psd"}]
    set contact   [expr {$kind eq "n" ? "nsc" : "psc"}]
    rect $diffusion [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] $y2
    rect metal1 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] [expr {$y2 - 0.1}]
    rect $contact [expr {$x - 0.08}] [expr {$y1 + 0.6}] [expr {$x + 0.08}] [expr {$y2 - 0.2}]
}

proc label_on {name x y layer port} {
    box [on_grid [expr {$x - 0.1}]]um [on_grid [expr {$y - 0.1}]]um [on_grid [expr {$x + 0.1}]]um [on_grid [expr {$y + 0.1}]]um
    label $name c $layer
    if {$port} { port make }
}

# ----------------------------------------------------------------------------
# Start
# ----------------------------------------------------------------------------
set out_dir build/layout
load ermo_vco
snap internal

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
set track [dict create]
set row 0
dict set track ring top 0.0
foreach indices $phase_rows {
    foreach side {p n} {
        incr row
        foreach k $indices { dict set track ring $side$k [expr {-$row * $track_pitch}] }
    }
}
foreach net {bot vss} {
    incr row
    dict set track ring $net [expr {-$row * $track_pitch}]
}
set ring_p_base 2.0
set ring_n_top  [expr {[dict get $track ring vss] - 1.6}]
set ring_n_tall [expr {max([lindex $ring_main_n 0], [lindex $ring_latch_n 0], [lindex $ring_skip_n 0])}]
set ring_p_tall [expr {max([lindex $ring_main_p 0], [lindex $ring_latch_p 0], [lindex $ring_skip_p 0])}]
set ring_vss_y  [expr {$ring_n_top - $ring_n_tall - 1.6}]

# Restorer rows: the nets with mostly PMOS terminals (b, tail, a) lie next
# to the PMOS and x and y next to the NMOS, which keeps their risers short.
set rest_top [expr {$ring_vss_y - 12.0}]
set row 0
foreach net {vdd b tail a inp inn out x y vss} {
    dict set track rest $net [expr {$rest_top - $row * $track_pitch}]
    incr row
}
set rest_p_base [expr {$rest_top + 2.0}]
set rest_n_top  [expr {[dict get $track rest vss] - 1.6}]
set rest_n_tall 0
foreach {name type size d g s} $restorer_devices {
    if {$type eq "n"} { set rest_n_tall [expr {max($rest_n_tall, [lindex [set $size] 0])}] }
}
set rest_vss_y  [expr {$rest_n_top - $rest_n_tall - 1.6}]

# Ring columns: NMOS risers fall halfway between the PMOS risers
set ring_l_max 0
foreach size {ring_main_p ring_main_n ring_latch_p ring_latch_n ring_skip_p ring_skip_n} {
    set ring_l_max [expr {max($ring_l_max, [lindex [set $size] 1])}]
}
set ring_columns 6
set riser_step   [on_grid [expr {max(1.2, $ring_l_max / 2.0 + 0.5)}]]
set column_pitch [expr {3 * $riser_step}]
set n_shift      [expr {$riser_step / 2.0}]
set ring_span    [expr {1.5 + ($ring_columns - 1) * $column_pitch + $n_shift + $riser_step + 0.5}]

# Restorer columns
set rest_x 0.5
set rest_columns {}
foreach {name type size d g s} $restorer_devices {
    lassign [set $size] w l
    set half [expr {[line_offset $l] + 0.15}]
    # a narrow device's metal1 pads reach past its risers
    if {$w < 0.6} { set half [expr {max($half, $l / 2.0 + 0.41)}] }
    lappend rest_columns [expr {$rest_x + $half}]
    set rest_x [expr {$rest_x + 2 * $half + 0.5}]
}
set pitch [on_grid [expr {max($ring_span, $rest_x) + $margin}]]
set cells [expr {$stages + 2}]
set ring_x0 0.0
set ring_x1 [expr {$ring_x0 + $cells * $pitch}]

# margin lanes of a cell
proc lane {cell number} {
    global ring_x0 pitch margin
    return [expr {$ring_x0 + ($cell + 1) * $pitch - $margin + 0.3 + 0.6 * $number}]
}

# ----------------------------------------------------------------------------
# Delay cells
# ----------------------------------------------------------------------------
# Cells 0 and 12 are dummies, and the stages fill the cells between in
# stage_order. A dummy NMOS sits on vss rather than bot, because Magic gives a
# device with all terminals on one net that net's whole diffusion area.
proc cell_of {stage} {
    global stage_order
    return [expr {[lsearch -exact $stage_order $stage] + 1}]
}

# A stage's inputs come from one and two stages back, crossed where they
# pass stage 0, so that the ring inverts once.
proc stage_nets {stage} {
    global stages
    set back1 [expr {($stage + $stages - 1) % $stages}]
    set back2 [expr {($stage + $stages - 2) % $stages}]
    set nets [dict create outp p$stage outn n$stage]
    if {$stage >= 1} {
        dict set nets inp p$back1; dict set nets inn n$back1
    } else {
        dict set nets inp n$back1; dict set nets inn p$back1
    }
    if {$stage >= 2} {
        dict set nets skp p$back2; dict set nets skn n$back2
    } else {
        dict set nets skp n$back2; dict set nets skn p$back2
    }
    return $nets
}

proc delay_cell {cell dummy} {
    global ring_main_p ring_main_n ring_latch_p ring_latch_n ring_skip_p ring_skip_n
    global column_pitch n_shift ring_p_base ring_n_top ring_x0 pitch riser_step stage_order
    set order {
        ring_main_p  outn inp  ring_main_n  outn inp
        ring_latch_p outn outp ring_latch_n outn outp
        ring_skip_p  outn skp  ring_skip_n  outn skp
        ring_skip_p  outp skn  ring_skip_n  outp skn
        ring_latch_p outp outn ring_latch_n outp outn
        ring_main_p  outp inn  ring_main_n  outp inn
    }
    if {!$dummy} { set nets [stage_nets [lindex $stage_order [expr {$cell - 1}]]] }
    set column 0
    foreach {psize pd pg nsize nd ng} $order {
        set px [expr {$ring_x0 + $cell * $pitch + 1.5 + $column * $column_pitch}]
        set nx [expr {$px + $n_shift}]
        lassign [set $psize] pw pl
        lassign [set $nsize] nw nl
        if {$dummy} {
            lassign {top top top vss vss vss} pd pg ps nd ng ns
        } else {
            foreach pin {pd pg nd ng} { set $pin [dict get $nets [set $pin]] }
            set ps top; set ns bot
        }
        mos mp${column}_$cell p $pw $pl $px [expr {$ring_p_base + $pw / 2.0}] ring $pd $pg $ps $riser_step
        mos mn${column}_$cell n $nw $nl $nx [expr {$ring_n_top - $nw / 2.0}] ring $nd $ng $ns $riser_step
        incr column
    }
}

for {set cell 0} {$cell < $cells} {incr cell} {
    delay_cell $cell [expr {$cell == 0 || $cell == $cells - 1}]
}

# ----------------------------------------------------------------------------
# Ring wells, taps and rails
# ----------------------------------------------------------------------------
rect nwell [expr {$ring_x0 - 1.2}] [expr {[dict get $track ring top] - 1.6}] \
    [expr {$ring_x1 + 0.6}] [expr {$ring_p_base + $ring_p_tall + 0.6}]
set top_stacks {}
set vss_stacks {}
for {set cell 0} {$cell < $cells} {incr cell} {
    lappend top_stacks [lane $cell 0] [lane $cell 4]
    lappend vss_stacks [lane $cell 0] [lane $cell 3] [lane $cell 4]
}
tap n [expr {$ring_x0 - 0.8}] $ring_x1 [dict get $track ring top] $top_stacks
tap p [expr {$ring_x0 - 0.8}] $ring_x1 $ring_vss_y $vss_stacks
for {set cell 0} {$cell < $cells} {incr cell} {
    for {set column -1} {$column < $ring_columns} {incr column} {
        set px [expr {$ring_x0 + $cell * $pitch + 1.5 + $column * $column_pitch}]
        set finger_x [expr {$px + $column_pitch / 2.0}]
        finger n $finger_x [dict get $track ring top] [expr {$ring_p_base + $ring_p_tall}]
        finger p [expr {$finger_x + $n_shift}] $ring_vss_y $ring_n_top
    }
}
foreach x $top_stacks { hit ring top $x }
dict set track ring_rail vss $ring_vss_y
foreach x $vss_stacks { hit ring_rail vss $x }
foreach cell [list 0 [expr {$cells - 1}]] {
    set x [lane $cell 3]
    riser metal3 $x $ring_vss_y [dict get $track ring vss]
    hit ring vss $x
}
foreach net {top bot} { lappend points(ring|$net) $ring_x0 $ring_x1 }

# ----------------------------------------------------------------------------
# Restorers
# ----------------------------------------------------------------------------
for {set stage 0} {$stage < $stages} {incr stage} {
    set cell [cell_of $stage]
    set x0 [expr {$ring_x0 + $cell * $pitch}]
    foreach {name type size d g s} $restorer_devices x $rest_columns {
        lassign [set $size] w l
        set nets {}
        foreach net [list $d $g $s] {
            lappend nets [expr {$net in {vdd vss} ? $net : "$net/$cell"}]
        }
        set cy [expr {$type eq "p" ? $rest_p_base + $w / 2.0 : $rest_n_top - $w / 2.0}]
        mos ${name}_$cell $type $w $l [expr {$x0 + $x}] $cy rest {*}$nets
    }

    # phase wires, all of one length
    foreach ring_net [list p$stage n$stage] rest_net {inp inn} number {1 2} {
        set x [lane $cell $number]
        hit ring $ring_net $x 4
        hit rest $rest_net/$cell $x 4
        rect metal5 [expr {$x - 0.15}] [track_y rest $rest_net] [expr {$x + 0.15}] [track_y ring $ring_net]
    }
}

set rest_x0 [expr {$ring_x0 + $pitch}]
set rest_x1 [expr {$ring_x0 + ($stages + 1) * $pitch}]
rect nwell [expr {$rest_x0 - 0.6}] [expr {[dict get $track rest vdd] - 1.6}] \
    [expr {$rest_x1 + 0.6}] [expr {$rest_p_base + 2.6}]
set vdd_stacks {}
set rest_vss_stacks {}
for {set cell 1} {$cell <= $stages} {incr cell} {
    lappend vdd_stacks [lane $cell 0] [lane $cell 4]
    lappend rest_vss_stacks [lane $cell 0] [lane $cell 4]
}
tap n $rest_x0 $rest_x1 [dict get $track rest vdd] $vdd_stacks
tap p $rest_x0 $rest_x1 $rest_vss_y $rest_vss_stacks
foreach x $vdd_stacks { hit rest vdd $x }
dict set track rest_rail vss $rest_vss_y
foreach x $rest_vss_stacks {
    hit rest_rail vss $x
    riser metal3 $x $rest_vss_y [dict get $track rest vss]
    hit rest vss $x
}

# ----------------------------------------------------------------------------
# Feed
# ----------------------------------------------------------------------------
lassign $feed_segment feed_w feed_l
set feed_cy [expr {-4 * $track_pitch}]
set feed_reach [expr {$feed_l / 2.0 + 0.28}]
set feed_x0 [expr {$ring_x0 - 8.0 - ([llength $feed_segments] / 3 - 1) * $feed_pitch}]
set row 0
foreach net {vin t2 top bot b2 vss} {
    dict set track feed_top $net [expr {$feed_cy + $feed_reach + 2.0 + $row * $track_pitch}]
    incr row
}
set row 0
foreach net {t1 t3 b1 b3 vss} {
    dict set track feed_bottom $net [expr {$feed_cy - $feed_reach - 2.0 - $row * $track_pitch}]
    incr row
}

# Every segment's strap rises from its own contact to its net's track.
set column 0
foreach {segment upper lower} $feed_segments {
    set cx [expr {$feed_x0 + $column * $feed_pitch}]
    set ends [place rppd r${segment}_$column $cx $feed_cy [list w $feed_w l $feed_l bar 0 guard 0] {R1 R2}]
    foreach end_y [list [lindex $ends 1] [lindex $ends 3]] net [list $upper $lower] channel {feed_top feed_bottom} {
        set yc [expr {$feed_cy + $end_y}]
        square via2 $cx $yc 0.1
        riser metal3 $cx $yc [track_y $channel $net]
        hit $channel $net $cx
    }
    incr column
}

# Feed to ring, on metal5 beside the dummy cell
set feed_x1 [expr {$feed_x0 + ($column - 1) * $feed_pitch + 1.5}]
set spine_top [expr {$feed_x1 + 1.5}]
set spine_bot [expr {$feed_x1 + 3.0}]
set spine_vss [expr {$feed_x1 + 4.5}]
foreach net {top bot} x [list $spine_top $spine_bot] {
    hit feed_top $net $x 4
    hit ring $net $x 4
    rect metal5 [expr {$x - 0.2}] [track_y feed_top $net] [expr {$x + 0.2}] [track_y ring $net]
}
foreach channel {feed_top feed_bottom ring_rail rest_rail} {
    hit $channel vss $spine_vss 4
}
rect metal5 [expr {$spine_vss - 0.2}] $rest_vss_y [expr {$spine_vss + 0.2}] [track_y feed_top vss]

# ----------------------------------------------------------------------------
# Phase track lengths
# ----------------------------------------------------------------------------
# Every phase track is drawn as long as the longest, within the cells of
# its own phase, so that the ring phases carry nearly the same wiring.
set phase_cells [dict create]
set phase_range [dict create]
for {set stage 0} {$stage < $stages} {incr stage} {
    foreach net [dict values [stage_nets $stage]] {
        dict lappend phase_cells $net [cell_of $stage]
    }
}
set phase_span 0
set track_length 0
dict for {net cells_used} $phase_cells {
    set phase_span [expr {max($phase_span, [tcl::mathfunc::max {*}$cells_used] - [tcl::mathfunc::min {*}$cells_used])}]
    set xs [lsort -real $points(ring|$net)]
    set track_length [expr {max($track_length, [lindex $xs end] - [lindex $xs 0])}]
}
dict for {net cells_used} $phase_cells {
    set first [tcl::mathfunc::min {*}$cells_used]
    set last  [expr {min($first + $phase_span, $stages)}]
    set first [expr {$last - $phase_span}]
    set left  [expr {$ring_x0 + $first * $pitch + 0.3}]
    set right [expr {$ring_x0 + ($last + 1) * $pitch - 0.75}]
    set xs [lsort -real $points(ring|$net)]
    set x1 [lindex $xs 0]
    set x2 [expr {min($x1 + $track_length, $right)}]
    set x1 [expr {max($x2 - $track_length, $left)}]
    lappend points(ring|$net) $x1 $x2
    dict set phase_range $net [list $first $last]
}

# Stop rather than short two phases when stage_order and phase_rows disagree.
foreach indices $phase_rows {
    set ranges {}
    foreach k $indices { lappend ranges [dict get $phase_range p$k] }
    set ranges [lsort -integer -index 0 $ranges]
    for {set i 1} {$i < [llength $ranges]} {incr i} {
        if {[lindex $ranges $i 0] <= [lindex $ranges [expr {$i - 1}] 1]} {
            error "phase row {$indices} holds overlapping phases"
        }
    }
}

draw_tracks

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------
label_on vin [lindex [lsort -real $points(feed_top|vin)] 0] [track_y feed_top vin] metal4 1
label_on vdd [lindex [lsort -real $points(rest|vdd)] 0] [track_y rest vdd] metal4 1
label_on vss [expr {$spine_vss}] $ring_vss_y metal4 1
for {set stage 0} {$stage < $stages} {incr stage} {
    set cell [cell_of $stage]
    set x [lindex [lsort -real $points(rest|out/$cell)] 0]
    label_on ph$stage $x [track_y rest out] metal4 1
}
for {set stage 0} {$stage < $stages} {incr stage} {
    set cell [cell_of $stage]
    label_on p$stage [lane $cell 1] [track_y ring p$stage] metal4 0
    label_on n$stage [lane $cell 2] [track_y ring n$stage] metal4 0
}

# ----------------------------------------------------------------------------
# Write
# ----------------------------------------------------------------------------
select top cell
puts "ermo_vco bbox [box values]"
gds write $out_dir/magic.gds
quit -noprompt
