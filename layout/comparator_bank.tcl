# teaflash comparator bank layout

source [file join [file dirname [info script]] draw.tcl]

# floorplan
set pitch 11.1 ;        # the frontend's output pitch
set columns 31
set half [expr {$pitch / 2.0}]
set in_half 0.925 ;     # half the spacing of the frontend's outp and outn pins
set x_first [expr {$pitch + 47.625 + $in_half}]
set x_last [expr {$x_first + ($columns - 1) * $pitch}]
set x_left_edge [expr {$x_first - $half}]
set x_right_edge [expr {$x_last + $half}]
set x_vss_left 52.0
set x_dvdd_left 53.0
set x_dvdd_right [expr {$x_right_edge + 0.8}]
set x_vss_right [expr {$x_right_edge + 1.8}]
set x_end [expr {$x_vss_right + 0.3}]
set y_top 72.7

# substrate and well rows
set y_ptap0 1.2
set y_ptap1 8.4 ;       # shield between the inputs and the clocked rows
set y_ntap_sa 19.9
set y_ntap_latch 28.9
set y_ptap3 35.6
set y_ptap5 43.4
set y_ptap6 50.8
set y_ntap_b1 57.8
set y_ntap_b2 65.8

# Run each spine on metal4 straight over the tap row or gate track where its columns take it,
# so that no column needs a riser from a spine row of its own.
set spine_sample {18.2 2.0}
set spine_correct {50.8 1.0}
set spine_correct_n {65.8 0.8}

# Cover only the lower part of each source and drain strip with metal1, where its wire leaves,
# so that the strips on either side of a gate face each other on li alone.
set strip_metal +50

set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8

# terminals waiting for their row's wiring, and metal2 tracks of the cell being drawn
set strips {}
set gates {}
array set span {}
set drawn_risers {}

proc fail {message} {
    puts "comparator_bank error: $message"
    quit -noprompt
}

# Draw one single-finger transistor with its diffusion from yb, gate contact above (or below).
proc fet {type w l x yb gate left right {side top}} {
    global strips gates nfet pfet
    set gen [expr {$type eq "n" ? $nfet : $pfet}]
    set offset [expr {$type eq "n" ? 0.155 : 0.18}]
    set yt [expr {$yb + $w}]
    if {$side eq "top"} {
        place $gen [list w $w l $l nf 1 guard 0 topc 1 botc 0 viasrc $::strip_metal viadrn $::strip_metal] \
            $x [expr {$yb + $w / 2.0 + $offset}]
        set y_pad [expr {$yt + ($type eq "n" ? 0.275 : 0.32)}]
    } else {
        place $gen [list w $w l $l nf 1 guard 0 topc 0 botc 1] $x [expr {$yb + $w / 2.0 - $offset}]
        set y_pad [expr {$yb - 0.275}]
    }
    lappend strips [list [strip $x $l 1 0] $left $yb] [list [strip $x $l 1 1] $right $yb]
    lappend gates [list $x $gate $y_pad]
}

# extend a metal2 track to x
proc reach {net y x} {
    global span
    set key "$net,[s $y]"
    if {[info exists span($key)]} {
        lassign $span($key) x1 x2
        set span($key) [list [expr {min($x1, $x)}] [expr {max($x2, $x)}]]
    } else {
        set span($key) [list $x $x]
    }
}

# Wire the waiting terminals of a row: supply strips down to the tap, other strips down to their
# track below the row, gates up to their track above it.
proc wire_row {supply y_tap under over} {
    global strips gates
    foreach terminal $strips {
        lassign $terminal x net yb
        if {$net eq $supply} {
            rect metal1 [expr {$x - 0.115}] $y_tap [expr {$x + 0.115}] [expr {$yb + 0.2}]
            continue
        }
        if {![dict exists $under $net]} { fail "no track below the row for $net" }
        set y [dict get $under $net]
        rect metal1 [expr {$x - 0.115}] $y [expr {$x + 0.115}] [expr {$yb + 0.2}]
        via1 $x $y
        reach $net $y $x
    }
    foreach terminal $gates {
        lassign $terminal x net y_pad
        if {![dict exists $over $net]} { fail "no gate track for $net" }
        set y [dict get $over $net]
        rect metal1 [expr {$x - 0.13}] $y_pad [expr {$x + 0.13}] $y
        via1 $x $y
        reach $net $y $x
    }
    set strips {}
    set gates {}
}

# metal3 riser of a net through its tracks at ys
proc riser {net x ys {y_from ""} {y_to ""}} {
    global drawn_risers
    set low [tcl::mathfunc::min {*}$ys]
    set high [tcl::mathfunc::max {*}$ys]
    if {$y_from ne ""} { set low [expr {min($low, $y_from)}] }
    if {$y_to ne ""} { set high [expr {max($high, $y_to)}] }
    foreach y $ys {
        via2 $x $y
        reach $net $y $x
    }
    vwire metal3 $x $low $high
    lappend drawn_risers [list $net $x $low $high]
}

# Draw every track of the cell, clipped to the cell's sides, and stop on two nets that would touch.
proc draw_tracks {edge} {
    global span drawn_risers
    set tracks {}
    foreach key [array names span] {
        lassign [split $key ,] net y
        lassign $span($key) x1 x2
        lappend tracks [list $net $y $x1 $x2]
        set left [expr {$x1 - 0.15}]
        set right [expr {$x2 + 0.15}]
        if {$edge > 0} {
            set left [expr {max($left, -$edge)}]
            set right [expr {min($right, $edge)}]
        }
        rect metal2 $left [expr {$y - 0.15}] $right [expr {$y + 0.15}]
    }
    foreach a $tracks {
        foreach b $tracks {
            lassign $a net_a y_a a1 a2
            lassign $b net_b y_b b1 b2
            if {$net_a eq $net_b} { continue }
            if {abs($y_a - $y_b) < 0.55 && $a1 - 0.2 < $b2 + 0.2 && $b1 - 0.2 < $a2 + 0.2} {
                fail "tracks $net_a at $y_a and $net_b at $y_b touch"
            }
        }
    }
    foreach a $drawn_risers {
        foreach b $drawn_risers {
            lassign $a net_a x_a a1 a2
            lassign $b net_b x_b b1 b2
            if {$net_a eq $net_b} { continue }
            if {abs($x_a - $x_b) < 0.75 && $a1 - 0.5 < $b2 && $b1 - 0.5 < $a2} {
                fail "risers $net_a at $x_a and $net_b at $x_b touch"
            }
        }
    }
    array unset span
    array set span {}
    set drawn_risers {}
}

# input dummy, every terminal tied down to the tap below the gate tracks
proc input_dummy {x yb y_tap} {
    global nfet
    place $nfet [list w 4 l 0.5 nf 1 guard 0 topc 0 botc 1] $x [expr {$yb + 2.0 - 0.155}]
    rect metal1 [expr {$x - 0.51}] [expr {$yb - 0.39}] [expr {$x + 0.51}] [expr {$yb + 0.3}]
    rect metal1 [expr {$x - 0.51}] $y_tap [expr {$x - 0.28}] [expr {$yb - 0.3}]
}

# column tile, axis at x = 0
edit bank_tile
box 0 0 0 0

# input pair, ABBA between dummies, gates facing the frontend
set y_inp 2.1
set y_inn 2.7
set y_in 3.5
input_dummy -3.75 $y_in $y_ptap0
input_dummy 3.75 $y_in $y_ptap0
fet n 4 0.5 -2.25 $y_in inp tail drain_p bottom
fet n 4 0.5 -0.75 $y_in inn drain_n tail bottom
fet n 4 0.5 0.75 $y_in inn tail drain_n bottom
fet n 4 0.5 2.25 $y_in inp drain_p tail bottom
set body [dict create tail {4.2 6.6} drain_p 5.0 drain_n 5.8]
foreach terminal $strips {
    lassign $terminal x net
    foreach y [dict get $body $net] {
        via1 $x $y
        reach $net $y $x
    }
}
foreach terminal $gates {
    lassign $terminal x net y_pad
    set y [expr {$net eq "inp" ? $y_inp : $y_inn}]
    rect metal1 [expr {$x - 0.13}] $y [expr {$x + 0.13}] $y_pad
    via1 $x $y
}
set strips {}
set gates {}

# Run drain_n as far as drain_p and put a tail track on either side, so that the two drains
# lie between the same neighbours over the same length.
reach drain_n 5.8 -1.855
reach drain_n 5.8 1.855

# Both input tracks span the whole group and both risers climb to the upper track, so that inp
# and inn see the same wiring and the same kickback path.
foreach net {inp inn} y [list $y_inp $y_inn] {
    reach $net $y -2.25
    reach $net $y 2.25
}
riser inp [expr {-$in_half}] [list $y_inp] 0.2 $y_inn
riser inn $in_half [list $y_inn] 0.2 $y_inn

# Run a vss line between the input tracks and the pair, tied to the dummies at both ends. The
# upper input track otherwise couples more to the tail and drains than the lower one, and the
# tail's kick at every clock edge then reads as about 4 mV of offset.
set y_input_shield 3.3
hwire metal2 $y_input_shield -3.75 3.75
via1 -3.75 $y_input_shield
via1 3.75 $y_input_shield

# Cross the set_n and reset_n gate tracks in opposite order in the nfet and pfet rows, so
# that each of them has the ntap row above it once and the clk_sample track beside it twice.
set yb 11.0
fet n 3 0.15 -0.5 $yb clk_sample vss tail
fet n 3 0.15 0.5 $yb clk_sample tail vss
fet n 6 0.15 -2.2 $yb reset_n set_n drain_p
fet n 6 0.15 2.2 $yb set_n drain_n reset_n
wire_row vss $y_ptap1 \
    [dict create tail 9.2 drain_p 9.8 drain_n 9.8 set_n 10.4 reset_n 10.4] \
    [dict create reset_n 17.6 clk_sample 18.2 set_n 18.8]

# cross-coupled and reset pfets
set yb 21.8
fet p 2 0.3 -3.25 $yb clk_sample dvdd drain_p
fet p 2 0.3 -1.95 $yb clk_sample dvdd set_n
fet p 4 0.15 -0.65 $yb reset_n dvdd set_n
fet p 4 0.15 0.65 $yb set_n reset_n dvdd
fet p 2 0.3 1.95 $yb clk_sample reset_n dvdd
fet p 2 0.3 3.25 $yb clk_sample drain_n dvdd
wire_row dvdd $y_ntap_sa \
    [dict create drain_p 20.7 drain_n 20.7 set_n 21.3 reset_n 21.3] \
    [dict create set_n 26.6 clk_sample 27.2 reset_n 27.8]

# SR latch pfets
set yb 30.8
fet p 1.5 0.15 -2.0 $yb set_n dvdd set
fet p 2.6 0.15 -0.7 $yb t dvdd tb
fet p 2.6 0.15 0.7 $yb tb t dvdd
fet p 1.5 0.15 2.0 $yb reset_n reset dvdd
wire_row dvdd $y_ntap_latch \
    [dict create set 29.7 reset 29.7 tb 30.3 t 30.3] \
    [dict create set_n 33.6 reset_n 33.6 t 34.2 tb 34.8]

# SR latch nfets
set yb 37.5
fet n 0.75 0.15 -3.25 $yb set_n vss set
fet n 3 0.15 -1.95 $yb set vss tb
fet n 0.5 0.15 -0.65 $yb t vss tb
fet n 0.5 0.15 0.65 $yb tb t vss
fet n 3 0.15 1.95 $yb reset t vss
fet n 0.75 0.15 3.25 $yb reset_n reset vss
wire_row vss $y_ptap3 \
    [dict create set 36.4 reset 36.4 tb 37.0 t 37.0] \
    [dict create set_n 41.2 set 41.2 reset 41.2 reset_n 41.2 t 41.8 tb 42.4]

# correction stack nfets
set y_thermometer 48.6 ;   # t_below and t share this track, tb and tb_above the next
set y_tb 49.2
set yb 45.9
fet n 2 0.15 -2.6 $yb t_below dynamic stack_1
fet n 2 0.15 -1.3 $yb t stack_1 stack_2
fet n 2 0.15 0.0 $yb tb_above stack_2 foot
fet n 2 0.15 1.3 $yb clk_correct foot vss
wire_row vss $y_ptap5 \
    [dict create dynamic 44.2 stack_2 44.8 stack_1 45.4 foot 45.4] \
    [dict create t_below $y_thermometer t $y_thermometer tb $y_tb tb_above $y_tb clk_correct 49.8]

# t and tb hop to the neighbouring columns on metal2
reach t_below $y_thermometer -$half
reach t $y_thermometer $half
reach tb $y_tb -$half
reach tb_above $y_tb $half

# domino, keeper and output nfets
set yb 53.3
fet n 0.42 0.15 -3.25 $yb dynamic vss domino
fet n 1.5 0.15 -1.95 $yb domino vss pull_down
fet n 1.5 0.15 -0.65 $yb clk_correct pull_down held
fet n 0.42 0.15 0.65 $yb clk_correct_n held keep_down
fet n 0.42 0.15 1.95 $yb onehot keep_down vss
fet n 1 0.15 3.25 $yb held onehot vss
wire_row vss $y_ptap6 \
    [dict create domino 51.6 onehot 51.6 held 52.2 pull_down 52.8 keep_down 52.8] \
    [dict create dynamic 55.6 clk_correct_n 55.6 domino 56.2 onehot 56.2 clk_correct 56.8 held 56.8]

# precharge, domino and output pfets
set yb 60.3
fet p 0.42 1 -3.6 $yb domino dvdd dynamic
fet p 0.6 0.15 -2.0 $yb clk_correct dvdd dynamic
fet p 3 0.15 -0.7 $yb dynamic dvdd domino
fet p 2 0.15 2.0 $yb held onehot dvdd
wire_row dvdd $y_ntap_b1 \
    [dict create dynamic 58.6 domino 59.2 onehot 59.8] \
    [dict create domino 64.2 clk_correct 64.2 dynamic 64.8 held 64.8]

# clocked pull-up and keeper pfets
set yb 67.7
fet p 2 0.15 -1.95 $yb domino dvdd pull_up
fet p 2 0.15 -0.65 $yb clk_correct_n pull_up held
fet p 0.42 0.15 0.65 $yb clk_correct held keep_up
fet p 0.42 0.15 1.95 $yb onehot keep_up dvdd
wire_row dvdd $y_ntap_b2 \
    [dict create pull_up 66.6 keep_up 66.6 held 67.2] \
    [dict create domino 70.5 clk_correct_n 70.5 clk_correct 71.1 onehot 71.7]

# risers of the StrongARM and latch
riser tail 0 {4.2 6.6 9.2}
riser drain_p -1.5 {5.0 9.8 20.7}
riser drain_n 1.5 {5.8 9.8 20.7}
riser set_n -2.9 {10.4 18.8 21.3 26.6 33.6 41.2}
riser reset_n 2.9 {10.4 17.6 21.3 27.8 33.6 41.2}
riser clk_sample -4.0 {18.2 27.2}
riser clk_sample 4.0 {18.2 27.2}
riser set -1.5 {29.7 36.4 41.2}
riser reset 1.5 {29.7 36.4 41.2}
riser tb -0.5 [list 30.3 34.8 37.0 42.4 $y_tb]
riser t 0.5 [list 30.3 34.2 37.0 41.8 $y_thermometer]

# risers of the correction cell
riser dynamic -4.3 {44.2 55.6 58.6 64.8}
riser clk_correct_n 4.3 {55.6 70.5}
riser domino -2.9 {51.6 56.2 59.2 64.2 70.5}
riser clk_correct -1.5 {49.8 56.8 64.2 71.1}
riser held 2.9 {52.2 56.8 64.8 67.2}
riser onehot 0 {51.6 56.2 59.8 71.7} "" [expr {$y_top - 0.2}]

draw_tracks $half
set tile_devices $count
select top cell
set tile_box [box values]

# top cell
edit comparator_bank
box 0 0 0 0

# columns
lassign $tile_box tile_llx tile_lly
for {set k 1} {$k <= $columns} {incr k} {
    set xc [expr {$x_first + ($k - 1) * $pitch}]
    set px [s [expr {$xc + $tile_llx / 200.0}]]
    set py [s [expr {$tile_lly / 200.0}]]
    box ${px}um ${py}um ${px}um ${py}um
    getcell bank_tile
}
set count [expr {$count + ($columns - 1) * $tile_devices}]

# clock taps from the spines down onto every column's risers
lassign $spine_sample y_sample w_sample
lassign $spine_correct y_correct w_correct
lassign $spine_correct_n y_correct_n w_correct_n
for {set k 1} {$k <= $columns} {incr k} {
    set xc [expr {$x_first + ($k - 1) * $pitch}]
    via3 [expr {$xc - 4.0}] $y_sample
    via3 [expr {$xc + 4.0}] $y_sample
    via3 [expr {$xc - 1.5}] $y_correct
    via3 [expr {$xc + 4.3}] $y_correct_n
}

# Run a vss line on metal3 along every column boundary and beside both end columns, over the
# StrongARM and latch. Without it set_n(k) couples to reset_n(k-1) and the end columns face the
# supply straps, which moved each comparator's offset by about 1.7 mV with the decision of each
# neighbour and by about 3 mV at the ends. The line stops short of the clk_sample risers, which
# already stand between the boundary and set_n or reset_n there, to keep it off the clock.
for {set k 1} {$k <= $columns + 1} {incr k} {
    set x [expr {$x_first + ($k - 1.5) * $pitch}]
    vwire metal3 $x $y_ptap0 17.4
    vwire metal3 $x 28.0 $y_ptap5
    foreach y [list $y_ptap0 $y_ptap1 $y_ptap3 $y_ptap5] { via2 $x $y }
}

# Run the li of each tie row 0.1 um past its ends, because the last contact of a row
# can land 0.05 um from the end, short of the li enclosure rule.
proc tie {kind x1 x2 y} {
    $kind $x1 $x2 $y
    rect li [expr {$x1 - 0.05}] [expr {$y - 0.15}] [expr {$x2 + 0.05}] [expr {$y + 0.15}]
}

# substrate and well ties, kept clear of the clock driver
foreach y [list $y_ptap0 $y_ptap1] {
    tie ptap 0.5 [expr {$x_end - 0.2}] $y
}
foreach y [list $y_ptap3 $y_ptap5 $y_ptap6] {
    tie ptap [expr {$x_vss_left - 0.3}] [expr {$x_end - 0.2}] $y
}
set x_well_left [expr {$x_dvdd_left - 0.5}]
set x_well_right [expr {$x_dvdd_right + 0.6}]
rect nwell $x_well_left 19.3 $x_well_right 34.1
rect nwell $x_well_left 57.1 $x_well_right 70.5
foreach y [list $y_ntap_sa $y_ntap_latch $y_ntap_b1 $y_ntap_b2] {
    tie ntap [expr {$x_well_left + 0.2}] [expr {$x_well_right - 0.2}] $y
}

# t0 and tb32 tied high
rect metal2 [expr {$x_dvdd_left - 0.15}] [expr {$y_thermometer - 0.15}] $x_left_edge [expr {$y_thermometer + 0.15}]
via2 $x_dvdd_left $y_thermometer
rect metal2 $x_right_edge [expr {$y_tb - 0.15}] [expr {$x_dvdd_right + 0.15}] [expr {$y_tb + 0.15}]
via2 $x_dvdd_right $y_tb

# clock driver nfets, one finger per device
set driver_n {
    clk clk_buffer_n {2}
    clk_buffer_n clk_buffer {4 4}
    clk_buffer clk_sample_n {4 4 4 2}
    clk_sample_n clk_sample {4 4 4 4 4 4 4 4 4}
    clk_buffer clk_correct {4 4 4 4 4 4 4}
    clk_correct clk_correct_n {4 4 4}
    clk_sample_n clk_encode {3}
}
set driver_p {
    clk clk_buffer_n {4}
    clk_buffer_n clk_buffer {8 8 4}
    clk_buffer clk_sample_n {8 8 8 8 8}
    clk_sample_n clk_sample {8 8 8 8 8 8 8 8 8 8 8 8 8 8}
    clk_buffer clk_correct {8 8 8 8 8 8 8 8 8}
    clk_correct clk_correct_n {8 8 8}
    clk_sample_n clk_encode {8}
}
set y_driver_tap_n 14.9
set y_driver_tap_p 28.0
set driver_under_n [dict create clk_correct_n 15.7 clk_buffer_n 16.3 clk_buffer 16.9 clk_sample_n 17.5 clk_sample 18.1 clk_correct 18.7 clk_encode 19.3]
set driver_over_n [dict create clk 24.5 clk_buffer_n 25.1 clk_buffer 25.7 clk_sample_n 26.3 clk_correct 26.9]
set driver_under_p [dict create clk_buffer_n 28.8 clk_buffer 29.4 clk_sample_n 30.0 clk_sample 30.6 clk_correct 31.2 clk_encode 31.8 clk_correct_n 32.4]
set driver_over_p [dict create clk 41.8 clk_buffer_n 42.4 clk_buffer 43.0 clk_sample_n 43.6 clk_correct 44.2]

set x 2.0
foreach {input output widths} $driver_n {
    foreach w $widths {
        fet n $w 0.15 $x 19.8 $input vss $output
        set x [expr {$x + 1.1}]
    }
}
wire_row vss $y_driver_tap_n $driver_under_n $driver_over_n

# clock driver pfets
set x 2.0
foreach {input output widths} $driver_p {
    foreach w $widths {
        fet p $w 0.15 $x 32.9 $input dvdd $output
        set x [expr {$x + 1.1}]
    }
}
set x_driver_right [expr {$x + 0.5}]
wire_row dvdd $y_driver_tap_p $driver_under_p $driver_over_p
ptap 0.5 [expr {$x_vss_left + 0.3}] $y_driver_tap_n
rect nwell 0.5 27.2 [expr {$x_driver_right + 0.5}] 41.5
tie ntap 0.9 $x_driver_right $y_driver_tap_p
hwire metal2 $y_driver_tap_p $x_driver_right $x_dvdd_left

# clock driver risers, and the outputs to the spines and the top edge
riser clk 1.0 {24.5 41.8}
riser clk_buffer_n 44.5 {16.3 25.1 28.8 42.4}
riser clk_buffer 45.5 {16.9 25.7 29.4 43.0}
riser clk_sample_n 46.5 {17.5 26.3 30.0 43.6}
riser clk_sample 47.5 [list 18.1 30.6] $y_sample
riser clk_correct 48.5 [list 18.7 26.9 31.2 44.2] "" $y_correct
riser clk_encode 49.5 {19.3 31.8} "" [expr {$y_top - 0.2}]
riser clk_correct_n 50.5 [list 15.7 32.4] "" $y_correct_n
reach clk 24.5 0.15
draw_tracks 0

# spines, end-fed from the driver's risers (skew estimate in the design notes)
set x_spine_end [expr {$x_last + 4.6}]
foreach {x_start y w} [list 47.5 $y_sample $w_sample 48.5 $y_correct $w_correct 50.5 $y_correct_n $w_correct_n] {
    via3 $x_start $y
    rect metal4 [expr {$x_start - 0.25}] [expr {$y - $w / 2.0}] $x_spine_end [expr {$y + $w / 2.0}]
}

# supply straps at both ends of the row
set vss_rows [list $y_ptap0 $y_ptap1 $y_driver_tap_n $y_ptap3 $y_ptap5 $y_ptap6]
set dvdd_rows [list $y_ntap_sa $y_driver_tap_p $y_ntap_latch $y_thermometer $y_ntap_b1 $y_ntap_b2]
vwire metal3 $x_vss_left $y_ptap0 $y_ptap6 0.6
foreach y $vss_rows { via2 $x_vss_left $y }
vwire metal3 $x_vss_right $y_ptap0 $y_ptap6 0.6
foreach y [lsearch -all -inline -not $vss_rows $y_driver_tap_n] { via2 $x_vss_right $y }
vwire metal3 $x_dvdd_left $y_ntap_sa $y_ntap_b2 0.6
foreach y $dvdd_rows { via2 $x_dvdd_left $y }
vwire metal3 $x_dvdd_right $y_ntap_sa $y_ntap_b2 0.6
foreach y [list $y_ntap_sa $y_ntap_latch $y_tb $y_ntap_b1 $y_ntap_b2] { via2 $x_dvdd_right $y }

# ports
for {set k 1} {$k <= $columns} {incr k} {
    set xc [expr {$x_first + ($k - 1) * $pitch}]
    set xp [expr {$xc - $in_half}]
    set xn [expr {$xc + $in_half}]
    pin inp$k metal3 [expr {$xp - 0.2}] 0 [expr {$xp + 0.2}] 0.6
    pin inn$k metal3 [expr {$xn - 0.2}] 0 [expr {$xn + 0.2}] 0.6
    pin onehot$k metal3 [expr {$xc - 0.2}] [expr {$y_top - 0.6}] [expr {$xc + 0.2}] $y_top
}
pin clk metal2 0 24.35 0.8 24.65
pin clk_encode metal3 49.3 [expr {$y_top - 0.6}] 49.7 $y_top
pin vss metal3 [expr {$x_vss_left - 0.3}] $y_ptap0 [expr {$x_vss_left + 0.3}] [expr {$y_ptap0 + 1.0}]
pin dvdd metal3 [expr {$x_dvdd_left - 0.3}] $y_ntap_sa [expr {$x_dvdd_left + 0.3}] [expr {$y_ntap_sa + 1.0}]

# write
select top cell
lassign [box values] llx lly urx ury
set width [expr {($urx - $llx) / 200.0}]
set height [expr {($ury - $lly) / 200.0}]
puts "comparator_bank: [s $width] um x [s $height] um, column pitch $pitch um, $count kit devices with the dummies"
if {[info exists env(BANK_GDS)]} {
    gds write $env(BANK_GDS)
}
quit -noprompt
