# Comparator layout

# Start an empty cell
set out $env(LAYOUT_OUT)
drc off
snap internal
load comparator -silent

# Paint rectangles and vias in microns
proc u {v} { return [expr {int(round($v * 200.0))}] }
proc paint_rect {layer x1 y1 x2 y2} {
    box values [u [expr {min($x1, $x2)}]] [u [expr {min($y1, $y2)}]] [u [expr {max($x1, $x2)}]] [u [expr {max($y1, $y2)}]]
    paint $layer
}
proc centred {layer x y w h} {
    paint_rect $layer [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
}
proc via1 {x y} { centred m1 $x $y 0.26 0.32; centred m2 $x $y 0.32 0.26; centred via1 $x $y 0.26 0.26 }
proc via2 {x y} { centred m2 $x $y 0.37 0.28; centred m3 $x $y 0.33 0.33; centred via2 $x $y 0.28 0.28 }
proc via3 {x y} { centred m3 $x $y 0.32 0.38; centred m4 $x $y 0.33 0.33; centred via3 $x $y 0.32 0.32 }

# Swap a-side and b-side nets
set swap {fa fb inp inn sense_a sense_b pair_a pair_b latch_a latch_b fa_load fb_load fa_load_helper fb_load_helper
    outp_first outn_first outp_mid outn_mid outp outn detected_s1 detected_s2}
proc swapped {net extra} {
    foreach {a b} [concat $::swap $extra] {
        if {$net eq $a} { return $b }
        if {$net eq $b} { return $a }
    }
    return $net
}

# Stack channels and rows from the top
# A channel lists its metal2 tracks from the top; several nets may share a track side by side. A row
# that is "up" has its gates towards the channel above and its sources and drains towards the one below.
set pitch 0.42
proc build_stack {top items} {
    global chan rows track_y
    set y $top
    set previous ""
    set pending ""
    foreach item $items {
        set kind [lindex $item 0]
        if {$kind eq "channel"} {
            lassign $item kind name tracks
            set chan($name,top) $y
            set index 0
            foreach nets $tracks {
                foreach net $nets { set track_y($name,$net) [expr {$y - 0.21 - $index * $::pitch}] }
                incr index
            }
            set y [expr {$y - $index * $::pitch}]
            set chan($name,bottom) $y
            if {$pending ne ""} {
                lassign $rows($pending) baseline gates sd
                if {$gates eq "up"} { set rows($pending) [list $baseline $previous $name] } else { set rows($pending) [list $baseline $name $previous] }
                set pending ""
            }
            set previous $name
        } else {
            # Row: device type, gate side, widest device
            lassign $item kind name type side wide
            set pad [expr {$type eq "p" ? 0.435 : 0.39}]
            set height [expr {0.2 + $wide + $pad + 0.12}]
            if {$side eq "up"} { set baseline [expr {$y - $height + 0.2}] } else { set baseline [expr {$y - 0.2}] }
            set rows($name) [list $baseline $side {}]
            set rows($name,span) [list [expr {$y - $height}] $y]
            set pending $name
            set y [expr {$y - $height}]
        }
    }
    return $y
}

proc track {name net} {
    global track_y
    if {![info exists track_y($name,$net)]} { error "no track for $net in channel $name" }
    return $track_y($name,$net)
}

# Record landings and refuse clashes
proc land {name net x} { lappend ::reach($name,$net) $x }
proc clash {list x y1 y2 net room what} {
    upvar #0 $list found
    foreach {ox oy1 oy2 onet} [expr {[info exists found] ? $found : {}}] {
        if {$onet ne $net && abs($ox - $x) < $room && $y1 < $oy2 + 0.14 && $oy1 < $y2 + 0.14} {
            error "$what of $net at ($x, $y1..$y2) clashes with $onet at ($ox, $oy1..$oy2)"
        }
    }
    lappend found $x $y1 $y2 $net
}

# Join a terminal to its track
proc stub {name net x y} {
    set ty [track $name $net]
    if {$ty < $y} { set end [expr {$ty - 0.16}] } else { set end [expr {$ty + 0.16}] }
    clash ::stubs $x [expr {min($y, $end)}] [expr {max($y, $end)}] $net 0.40 "stub"
    paint_rect m1 [expr {$x - 0.13}] $y [expr {$x + 0.13}] $end
    via1 $x $ty
    land $name $net $x
}

# Place a kit transistor and wire it
# contacts lists the nf + 1 source and drain nets from left to right, gates the nf gate nets.
proc mos {model w l x rowname contacts gates} {
    global rows
    lassign $rows($rowname) baseline gate_chan sd_chan
    set nf [llength $gates]
    if {[llength $contacts] != $nf + 1} { error "a device at $x in $rowname needs [expr {$nf + 1}] contacts" }
    set p [string match pfet* $model]
    set bottom [expr {-$w / 2.0 - ($p ? 0.18 : 0.155)}]
    set pad [expr {$p ? 0.32 : 0.275}]
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$model w $w l $l nf $nf guard 0 topc 1 botc 0]
    if {[track $gate_chan [lindex $gates 0]] > $baseline} {
        getcell $cell child 0 0 parent [u $x] [u [expr {$baseline - $bottom}]]
        set padc [expr {$baseline + $w + $pad}]
    } else {
        getcell $cell v child 0 0 parent [u $x] [u [expr {$baseline + $bottom}]]
        set padc [expr {$baseline - $w - $pad}]
    }
    set half [expr {$l / 2.0 + 0.145}]
    set first [expr {$x - $nf * $half}]
    set index 0
    foreach net $contacts {
        stub $sd_chan $net [expr {$first + 2 * $index * $half}] $baseline
        incr index
    }
    set index 0
    foreach net $gates {
        stub $gate_chan $net [expr {$first + (2 * $index + 1) * $half}] $padc
        incr index
    }
}

# Place a device and its mirror image
proc pair {model w l x rowname contacts gates {extra {}}} {
    mos $model $w $l [expr {-$x}] $rowname $contacts $gates
    set mirrored {}
    foreach net $contacts { set mirrored [linsert $mirrored 0 [swapped $net $extra]] }
    set mirrored_gates {}
    foreach net $gates { set mirrored_gates [linsert $mirrored_gates 0 [swapped $net $extra]] }
    mos $model $w $l $x $rowname $mirrored $mirrored_gates
}

# Hang a stub without a device on a track, optionally rising into the row like a contact
proc spare_stub {rowname net x {reach 0}} {
    lassign $::rows($rowname) baseline gate_chan sd_chan
    lassign $::rows($rowname,span) low high
    stub $sd_chan $net $x $baseline
    if {$reach > 0} {
        set end [expr {$high - $baseline > $baseline - $low ? $baseline + $reach : $baseline - $reach}]
        paint_rect m1 [expr {$x - 0.13}] $baseline [expr {$x + 0.13}] $end
    }
}

# Place a tap
proc tap {x rowname net} {
    global rows
    lassign $rows($rowname) baseline gate_chan sd_chan
    set n [expr {[string match vdd* $net]}]
    if {[track $sd_chan $net] < $baseline} { set y [expr {$baseline + 0.3}] } else { set y [expr {$baseline - 0.3}] }
    centred [expr {$n ? "ntap" : "ptap"}] $x $y 0.47 0.47
    centred [expr {$n ? "nsc" : "psc"}] $x $y 0.17 0.17
    centred li $x $y 0.17 0.41
    centred mcon $x $y 0.17 0.17
    centred m1 $x $y 0.26 0.29
    stub $sd_chan $net $x $y
}

# Cover a row with n-well
proc well {rowname x1 x2} {
    lassign $::rows($rowname,span) y1 y2
    paint_rect nwell $x1 [expr {$y1 - 0.2}] $x2 [expr {$y2 + 0.2}]
}

# Join a net across channels in metal3
proc vertical {net x names {ends {}}} {
    set ys $ends
    foreach name $names {
        set y [track $name $net]
        lappend ys $y
        via2 $x $y
        land $name $net $x
    }
    set low [expr {[tcl::mathfunc::min {*}$ys] - 0.165}]
    set high [expr {[tcl::mathfunc::max {*}$ys] + 0.165}]
    if {$high - $low < 0.75} {
        set middle [expr {($high + $low) / 2.0}]
        set low [expr {$middle - 0.375}]
        set high [expr {$middle + 0.375}]
    }
    clash ::verticals $x $low $high $net 0.64 "vertical"
    paint_rect m3 [expr {$x - 0.165}] $low [expr {$x + 0.165}] $high
}

# Cut a track into pieces
proc cut {name net x} { lappend ::cuts($name,$net) $x }

# Draw each track piece over its landings
proc draw_tracks {} {
    global reach track_y cuts
    set spans {}
    set trouble {}
    foreach key [lsort [array names reach]] {
        lassign [split $key ,] name net
        set y $track_y($name,$net)
        set bounds [lsort -real [expr {[info exists cuts($key)] ? $cuts($key) : {}}]]
        set pieces {}
        foreach x [lsort -real $reach($key)] {
            set piece 0
            foreach bound $bounds { if {$x > $bound} { incr piece } }
            dict lappend pieces $piece $x
        }
        dict for {piece xs} $pieces {
            set left [expr {[tcl::mathfunc::min {*}$xs] - 0.25}]
            set right [expr {[tcl::mathfunc::max {*}$xs] + 0.25}]
            if {$right - $left < 0.6} { set right [expr {$left + 0.6}] }
            foreach {other oleft oright oy} $spans {
                if {abs($oy - $y) < 0.01 && $left < $oright + 0.14 && $oleft < $right + 0.14} {
                    lappend trouble "$name: $net [format %.2f $left]..[format %.2f $right] meets $other [format %.2f $oleft]..[format %.2f $oright]"
                }
            }
            if {[info exists ::env(LAYOUT_SPANS)]} { puts "SPAN $name [format %.2f $y] $net [format %.2f $left] [format %.2f $right]" }
            lappend spans $net $left $right $y
            paint_rect m2 $left [expr {$y - 0.14}] $right [expr {$y + 0.14}]
        }
    }
    if {[llength $trouble]} { error "tracks overlap:\n[join $trouble \n]" }
}

# Label a port on its metal, beside the via at (x, y)
proc pin {net layer x y {away -0.6}} {
    if {$layer eq "metal3"} { set y [expr {$y + $away}] } else { set x [expr {$x + 0.2}] }
    box values [u $x] [u $y] [u $x] [u $y]
    label $net c $layer
    port make
}

# Build the stack
# fa and fb lie mirrored about vdd_fia in channel m, and fa_load and fb_load about each other in
# channel ct, so that each net of a pair has the same neighbours.
puts "drawing the transistor rows"
set bottom [build_stack 0.0 {
    {channel t {run_b low_noise_b reset_b vdd_fia inn inp}}
    {row fia_p p up 4.0}
    {channel m {{fa_load_helper fb_load_helper} head {cr1_top cr2_top} fa vdd_fia fb {cr1_bottom cr2_bottom}
        tail vss {fa_load vmid fb_load}}}
    {row fia_n n down 2.0}
    {channel b {reset low_noise cr1_on tail inp inn vss latch_b fa fb latch_a fire}}
    {row latch_n n up 4.0}
    {channel l {vss fa fb pair_b sense_a sense_b pair_a latch_tail {outp_first outn_first} latch_a latch_b
        {outp outn} {outp_mid outn_mid} detected vdd}}
    {row latch_p p down 2.0}
    {channel g {fire start latch_b sense_a sense_b latch_a {outp_first outn_first} {outp_mid outn_mid}}}
    {row logic1_n n up 1.0}
    {channel n {vss {detected_s1 detected_s2 outp_first outn_first reset} {detected outp_mid outn_mid reset_b}
        {outp outn run_s rest_s2} {undecided_s fire_s resting run_s2} {cr1_on go_p} {valid low_noise_b rest_s1}
        {run_b decided undecided go_b start_b} {run valid_b low_noise} fire vdd}}
    {row logic2_p p down 2.0}
    {channel g2 {{start fire valid_b trig} {run lp_en reset_b} {outp_first outn_first low_noise cr1_on}
        {run_b detected} {decided low_noise_b resting reset} {undecided go_b ln_en} start_b}}
    {row logic2_n n up 1.0}
    {channel n2 {vss {low_noise_s reset} {cr1_on go_n} {valid low_noise_b reset_b} {run_b decided undecided go_b resting}
        {run valid_b low_noise start_b} fire {trim0_b trim1_b trim2_b trim3_b trim4_b} vdd}}
    {row trim_p p down 0.84}
    {channel gt {vdd {trim0 trim1 trim2 trim3 trim4} {trim0_b trim1_b trim2_b trim3_b trim4_b} reset vss}}
    {row trim_n n up 3.36}
    {channel ct {{trim0_b trim1_b trim2_b trim3_b trim4_b} vss {trim_unit4 trim_unit2 trim_unit0} {trim_unit3 trim_unit1 trim_fixed}
        {trim_mid4 trim_mid2 trim_fixed_mid} fa_load fb_load {trim_mid3 trim_mid1 trim_mid0}}}
}]

# Draw the FIA p-channel row
# The input pair is in common centroid (A B B A A B B A) with a dummy at each end.
mos pfet_01v8 4 0.18 -4.725 fia_p {vdd_fia vdd_fia} {vdd_fia}
mos pfet_01v8 4 0.18 -3.675 fia_p {fa head} {inp}
mos pfet_01v8 4 0.18 -2.625 fia_p {head fb} {inn}
mos pfet_01v8 4 0.18 -1.575 fia_p {fb head} {inn}
mos pfet_01v8 4 0.18 -0.525 fia_p {head fa} {inp}
mos pfet_01v8 4 0.18 0.525 fia_p {fa head} {inp}
mos pfet_01v8 4 0.18 1.575 fia_p {head fb} {inn}
mos pfet_01v8 4 0.18 2.625 fia_p {fb head} {inn}
mos pfet_01v8 4 0.18 3.675 fia_p {head fa} {inp}
mos pfet_01v8 4 0.18 4.725 fia_p {vdd_fia vdd_fia} {vdd_fia}
pair pfet_01v8 2 0.15 7.0 fia_p {cr1_top vdd_fia} {reset_b} {cr1_top cr2_top}
pair pfet_01v8 4 0.15 8.0 fia_p {head cr1_top} {run_b} {cr1_top cr2_top run_b low_noise_b}
pair pfet_01v8 0.42 0.15 10.0 fia_p {fa head} {reset_b}
mos pfet_01v8 0.42 0.15 -9.0 fia_p {fb fa} {reset_b}
mos pfet_01v8 0.42 0.15 9.0 fia_p {vmid head} {reset_b}
mos pfet_01v8 0.42 0.15 -11.0 fia_p {head tail} {reset_b}
pair pfet_01v8 1 0.15 12.0 fia_p {fa_load fa} {low_noise_b}
pair pfet_01v8 1 0.15 13.0 fia_p {fa_load_helper fa_load} {low_noise_b}
pair pfet_01v8 1 0.15 14.0 fia_p {fa_load_helper vdd_fia} {reset_b}
tap -15.0 fia_p vdd_fia
tap 15.0 fia_p vdd_fia
well fia_p -15.45 15.45

# Draw the FIA n-channel row
# The input pair is one ten-finger device, A A B B B B A A between two dummies on tail.
mos nfet_01v8_lvt 2 0.8 0.0 fia_n {tail tail fa tail fb tail fb tail fa tail tail} {tail inp inp inn inn inn inn inp inp tail}
pair nfet_01v8 2 0.15 7.0 fia_n {tail cr1_bottom} {cr1_on} {cr1_bottom cr2_bottom cr1_on low_noise}
pair nfet_01v8 2 0.15 8.0 fia_n {cr1_bottom vss} {reset} {cr1_bottom cr2_bottom}
pair nfet_01v8 0.42 0.15 10.0 fia_n {fa head} {reset}
mos nfet_01v8 0.42 0.15 -9.0 fia_n {fb fa} {reset}
mos nfet_01v8 0.42 0.15 9.0 fia_n {vmid head} {reset}
mos nfet_01v8 0.42 0.15 -11.0 fia_n {head tail} {reset}
pair nfet_01v8 1 0.15 12.0 fia_n {fa_load fa} {low_noise}
pair nfet_01v8 1 0.15 13.0 fia_n {fa_load_helper fa_load} {low_noise}
pair nfet_01v8 1 0.15 14.0 fia_n {fa_load vss} {reset}
tap -15.0 fia_n vss
tap 15.0 fia_n vss

# Balance the FIA rows
# The head and tail stubs at +11 mirror the head-tail gate at -11. fa faces the p-channel dummies' inner
# contacts, so fb gets one stub without a device to match.
foreach rowname {fia_p fia_n} {
    spare_stub $rowname head 10.78
    spare_stub $rowname tail 11.22
}
spare_stub fia_p fb 6.1

# Draw the latch n-channel row
# The detection devices are D A B B A D and the forced pair A B ... B A, both in common centroid.
mos nfet_01v8_lvt 0.75 0.15 -2.5 latch_n {vss vss} {vss}
mos nfet_01v8_lvt 0.75 0.15 -1.5 latch_n {sense_a fa} {fb}
mos nfet_01v8_lvt 0.75 0.15 -0.5 latch_n {sense_b fb} {fa}
mos nfet_01v8_lvt 0.75 0.15 0.5 latch_n {fb sense_b} {fa}
mos nfet_01v8_lvt 0.75 0.15 1.5 latch_n {fa sense_a} {fb}
mos nfet_01v8_lvt 0.75 0.15 2.5 latch_n {vss vss} {vss}
mos nfet_01v8_lvt 4 0.15 -5.0 latch_n {pair_a latch_tail} {fb}
mos nfet_01v8_lvt 4 0.15 -4.0 latch_n {latch_tail pair_b} {fa}
mos nfet_01v8_lvt 4 0.15 4.0 latch_n {pair_b latch_tail} {fa}
mos nfet_01v8_lvt 4 0.15 5.0 latch_n {latch_tail pair_a} {fb}
pair nfet_01v8 0.42 1.6 9.3 latch_n {vss latch_tail} {fire}
pair nfet_01v8 1 0.15 7.4 latch_n {pair_a latch_a} {latch_b}
tap -11.0 latch_n vss
tap 11.0 latch_n vss

# Draw the latch p-channel row
mos pfet_01v8 1 0.15 0.0 latch_p {vdd latch_tail} {fire}
pair pfet_01v8 0.42 0.15 1.0 latch_p {sense_a vdd} {start}
pair pfet_01v8 2 0.15 2.0 latch_p {detected vdd} {sense_a}
pair pfet_01v8 0.5 0.15 3.0 latch_p {pair_a vdd} {fire}
pair pfet_01v8 0.5 0.15 4.0 latch_p {latch_a vdd} {start}
pair pfet_01v8 1 0.15 5.0 latch_p {latch_a vdd} {latch_b}
pair pfet_01v8 0.42 0.15 6.2 latch_p {outp_first vdd} {latch_a}
pair pfet_01v8 1.68 0.15 7.2 latch_p {outp_mid vdd} {outp_first}
pair pfet_01v8 2 0.15 8.2 latch_p {outp vdd} {outp_mid}
pair pfet_01v8 2 0.15 9.2 latch_p {vdd outp} {outp_mid}
tap -10.2 latch_p vdd
tap 10.2 latch_p vdd
well latch_p -10.8 10.8

# Draw the first logic n-channel row
pair nfet_01v8 0.42 0.35 1.8 logic1_n {detected_s1 detected} {sense_a}
pair nfet_01v8 0.42 0.35 3.3 logic1_n {vss detected_s1} {sense_b}
pair nfet_01v8 1 0.15 6.2 logic1_n {outp_first vss} {latch_a}
pair nfet_01v8 0.84 0.15 7.2 logic1_n {outp_mid vss} {outp_first}
pair nfet_01v8 1 0.15 8.2 logic1_n {outp vss} {outp_mid}
pair nfet_01v8 1 0.15 9.2 logic1_n {vss outp} {outp_mid}
tap -10.2 logic1_n vss
tap 10.2 logic1_n vss

# Draw the second logic row pair
# The reset gate (a NOR3 of start, cr1_on and low_noise, then two inverters) fills the left end, and
# run is a NOR3 of start_b, fire and reset, so Cr1 connects only once the reset has let go. The reset
# input, which arrives last, is nearest run.
foreach gate {
    {-13.5  2 {vdd reset} {reset_b}        1 {vss reset} {reset_b}}
    {-12.5  2 {vdd reset_b} {resting}      1 {vss reset_b} {resting}}
    {-11.5  1 {resting rest_s2} {low_noise} 0.42 {resting vss} {low_noise}}
    {-10.5  1 {rest_s2 rest_s1} {cr1_on}   0.42 {vss resting} {cr1_on}}
    {-9.5   2 {start_b vdd} {start}        1 {start_b vss} {start}}
    {-8.5   2 {cr1_on vdd} {run_b}         1 {cr1_on vss} {run_b}}
    {-7.5   1 {rest_s1 vdd} {start}        1 {resting vss} {start}}
    {-6.5   2 {run_s run_s2} {fire}        0.42 {vss run} {fire}}
    {-5.5   2 {run_b vdd} {run}            1 {run_b vss} {run}}
    {-4.5   2 {run run_s2} {reset}         0.42 {run vss} {reset}}
    {-3.5   2 {run_s vdd} {start_b}        0.42 {vss run} {start_b}}
    {-2.5   0.84 {decided vdd} {undecided} 0.42 {decided vss} {undecided}}
    {-1.5   0.84 {valid_b vdd} {decided}   0.42 {valid_b vss} {decided}}
    {-0.5   0.84 {vdd undecided_s} {outp_first} 0.42 {vss undecided} {outp_first}}
    {0.5    0.84 {undecided_s undecided} {outn_first} 0.42 {undecided vss} {outn_first}}
    {1.5    2 {vdd valid} {valid_b}        1 {vss valid} {valid_b}}
    {2.5    0.42 {vdd low_noise_b} {ln_en} 0.42 {low_noise_s low_noise_b} {ln_en}}
    {3.5    0.42 {low_noise_b vdd} {run}   0.42 {vss low_noise_s} {run}}
    {4.5    2 {low_noise vdd} {low_noise_b} 1 {low_noise vss} {low_noise_b}}
    {5.5    2 {vdd fire_s} {start_b}       1 {vss fire} {start_b}}
    {6.5    2 {fire_s fire} {go_b}         1 {fire vss} {go_b}}
    {8.5    0.84 {go_p go_b} {trig}        0.42 {vss go_b} {trig}}
    {9.5    0.84 {vdd go_p} {detected}     0.42 {go_n vss} {detected}}
    {10.5   0.84 {go_p vdd} {lp_en}        0.42 {go_b go_n} {lp_en}}
} {
    lassign $gate x pw pc pg nw nc ng
    mos pfet_01v8 $pw 0.15 $x logic2_p $pc $pg
    mos nfet_01v8 $nw 0.15 $x logic2_n $nc $ng
}
tap -14.5 logic2_p vdd
tap 11.6 logic2_p vdd
tap -14.5 logic2_n vss
tap 11.6 logic2_n vss
well logic2_p -15.1 12.2

# Draw the trim switches
# Each group's fa_load switch mirrors its fb_load switch, so that both loads have the same neighbours,
# and the trim_b vertical runs over the reset switch, clear of both.
puts "drawing the trim switches"
foreach group {
    {4 -12.9 3.36 2 -10.4}
    {3 -5.9 3.36 1 -4.9}
    {2 -1.9 1.68 1 -0.9}
    {1 2.1 0.84 1 3.1}
    {0 6.1 0.42 1 7.1}
} {
    lassign $group k x w fingers turn
    for {set f 0} {$f < $fingers} {incr f} {
        mos nfet_01v8 $w 0.15 $x trim_n [expr {($fingers - 1 - $f) % 2 ? "trim_unit$k fa_load" : "fa_load trim_unit$k"}] "trim$k"
        set x [expr {$x + 1.0}]
    }
    for {set f 0} {$f < $fingers} {incr f} {
        mos nfet_01v8 $w 0.15 $x trim_n [expr {$f % 2 ? "vss trim_mid$k" : "trim_mid$k vss"}] reset
        set x [expr {$x + 1.0}]
    }
    for {set f 0} {$f < $fingers} {incr f} {
        mos nfet_01v8 $w 0.15 $x trim_n [expr {$f % 2 ? "fb_load trim_unit$k" : "trim_unit$k fb_load"}] "trim${k}_b"
        set x [expr {$x + 1.0}]
    }
    mos nfet_01v8 0.42 0.15 $x trim_n "trim${k}_b vss" "trim$k"
    mos pfet_01v8 0.84 0.15 $x trim_p "trim${k}_b vdd" "trim$k"
    vertical trim${k}_b $turn {n2 gt ct}
    lappend trim_pins trim$k $x
}
mos nfet_01v8 0.42 0.15 10.1 trim_n {fa_load trim_fixed} vss
mos nfet_01v8 0.42 0.15 11.1 trim_n {trim_fixed_mid vss} reset
mos nfet_01v8 0.42 0.15 12.1 trim_n {trim_fixed fb_load} vdd
tap -13.9 trim_n vss
tap 13.1 trim_n vss
tap -13.9 trim_p vdd
tap 10.1 trim_p vdd
well trim_p -14.5 10.7

# Join the channels
vertical vdd_fia -14.55 {t m}
vertical inp -4.2 {t b}
vertical inn 4.2 {t b}
# Reach tail on each side, so that the tail track in channel b stays short
vertical tail -5.2 {m b}
vertical tail 5.2 {m b}
cut b tail 0.0
vertical fa -2.0 {m b l}
vertical fb 2.0 {m b l}
vertical sense_a -2.6 {l g}
vertical sense_b 2.6 {l g}
vertical latch_a -6.8 {b l g}
vertical latch_b 6.8 {b l g}
vertical outp_first -7.7 {l g n g2}
vertical outn_first 7.7 {l g n g2}
vertical outp_mid -8.7 {l g n}
vertical outn_mid 8.7 {l g n}
vertical outp -9.7 {l n}
vertical outn 9.7 {l n}
vertical detected 0.0 {l n g2}
vertical cr1_on -10.4 {b n g2 n2}
vertical start_b -9.72 {n g2 n2}
vertical resting -9.0 {n g2 n2}
vertical reset_b -11.1 {t n g2 n2}
vertical run_b -11.8 {t g2}
vertical reset -12.5 {b n n2 gt}
vertical reset -6.8 {g2 n2}
vertical low_noise 10.4 {b n n2}
vertical low_noise_b 11.1 {t n g2 n2}
vertical fire -3.72 {g g2}
vertical run_b -5.72 {n g2 n2}
vertical run -4.72 {n g2 n2}
vertical decided -2.72 {n g2 n2}
vertical valid_b -1.72 {n g2 n2}
vertical undecided 0.72 {n g2 n2}
vertical valid 1.72 {n n2}
vertical go_b 8.72 {n g2 n2}
vertical vss -15.2 {m b l n n2 gt ct}
vertical fa_load -13.9 {m ct}
vertical fb_load 13.9 {m ct}

# Mirror the verticals beside fa_load on the fb_load side
# fire stands in for reset, and vdd for vss, so both reach as far down as their counterparts. start
# and low_noise come down on both sides, although the reset gate needs only the left-hand copies.
vertical fire 12.5 {b g n n2} [list [track gt reset]]
vertical start -13.2 {g g2}
vertical start 13.2 {g g2}
vertical low_noise -14.55 {b g2}
vertical low_noise 14.55 {b g2}
cut g2 start 0.0
cut g2 low_noise 0.0
vertical vdd 15.2 {l n n2 gt} [list [expr {$chan(m,bottom) - 0.5}] [track ct vss]]

# Draw the reservoir and load helper capacitors
# Metal3 must keep 1.34 um from every MIM capacitor but its own plate, so the verticals stop below
# the capacitors and metal4 climbs the rest.
puts "drawing the capacitors"

# Place a kit MIM capacitor, flipped to put its bottom-plate contact on the left
proc cap {w l x y {flip 0}} {
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $w l $l wmin 1 lmin 1 end_spacing 0.3]
    if {$flip} { getcell $cell h child 0 0 parent [u $x] [u $y] } else { getcell $cell child 0 0 parent [u $x] [u $y] }
}
# Rise from a track in metal3, then in metal4
proc climb {net x name y_end y_top {width 0.4}} {
    vertical $net $x [list $name] [list $y_end]
    via3 $x $y_end
    paint_rect m4 [expr {$x - $width / 2.0}] [expr {$y_end - 0.165}] [expr {$x + $width / 2.0}] $y_top
}

# Place the load helper capacitors, with Cr1 across the cell above them
# The climbs turn to metal4 below the top track of channel t, so that the helpers can sit as low as
# that track's metal3 allows. Cr1 is drawn 29.88 x 6.56 um, the area of the schematic's 14 x 14 um
# in the width of the cell. Its capacitor keeps 1.54 um from the helpers', so that each bottom plate
# stays 1.34 um clear of the other capacitor.
set y_end [expr {$chan(t,top) - 0.25}]
set cap_y [expr {$chan(t,top) + 5.05}]
set cr1_y [expr {$cap_y + 7.5 / 2.0 + 1.54 + 6.56 / 2.0}]
cap 7.5 7.5 -10.95 $cap_y 1
cap 7.5 7.5 10.95 $cap_y
cap 29.88 6.56 0.0 $cr1_y 1

# Join the helper plates to vss and their top plates to the load nodes
vertical vss -15.2 {m} [list $cap_y]
vertical vss 15.2 {m} [list $cap_y]
climb fa_load_helper -13.2 m $y_end [expr {$cap_y - 2.0}]
climb fb_load_helper 13.2 m $y_end [expr {$cap_y - 2.0}]

# Join Cr1 to its switches
# The bottom plate is reached along the gap above the helpers, from its contact at the left edge.
# A vss strip from the right helper's contact mirrors it over the other helper.
set gap_y [expr {$cap_y + 7.5 / 2.0 + 0.77}]
climb cr1_top -1.05 m $y_end [expr {$cr1_y - 2.5}]
climb cr1_bottom -3.15 m $y_end [expr {$gap_y + 0.2}] 0.48
paint_rect m4 -15.40 [expr {$gap_y - 0.2}] -2.91 [expr {$gap_y + 0.2}]
paint_rect m4 -15.40 [expr {$gap_y - 0.2}] -14.92 [expr {$cr1_y - 2.8}]
paint_rect m4 2.91 [expr {$gap_y - 0.2}] 15.16 [expr {$gap_y + 0.2}]
paint_rect m4 14.68 [expr {$cap_y + 3.5}] 15.16 [expr {$gap_y + 0.2}]

# Draw the trim array
# Upper units join trim_unit at their top plates through the left metal4 strip and trim_mid at their
# bottom plate through the right strip. Lower units hold trim_mid on their top plates over one vss
# plate. A dummy's top plate is tied to its own bottom plate.
set columns {
    {-13.68 4 0} {-11.72 4 4} {-9.76 4 4} {-7.80 4 4} {-5.84 4 4}
    {-2.72 3 4} {-0.76 3 4} {2.36 2 4} {5.48 1 2} {8.60 0 1} {11.72 f 1} {13.68 f 0}
}
set unit_top [expr {$chan(ct,bottom) - 2.0}]
set mid_top [expr {$unit_top - 3 * 1.84 - 2.56}]
set joint [expr {($unit_top - 3 * 1.84 + $mid_top) / 2.0}]
foreach column $columns {
    lassign $column o k active
    if {$k eq "f"} { set unit trim_fixed; set mid trim_fixed_mid } else { set unit trim_unit$k; set mid trim_mid$k }
    for {set r 0} {$r < 4} {incr r} {
        set y [expr {$unit_top - $r * 1.84}]
        cap 1 1 $o $y
        if {$r >= $active} { paint_rect m4 [expr {$o - 0.1}] [expr {$y - 0.15}] [expr {$o + 0.6}] [expr {$y + 0.15}] }
    }
    for {set r 0} {$r < 5} {incr r} {
        set y [expr {$mid_top - $r * 1.84}]
        cap 1 1 $o $y
        if {$r >= $active} { paint_rect m4 [expr {$o - 0.1}] [expr {$y - 0.15}] [expr {$o + 0.6}] [expr {$y + 0.15}] }
    }
    if {$active > 0} {
        set ty [track ct $unit]
        vertical $unit [expr {$o - 0.28}] {ct}
        via3 [expr {$o - 0.28}] $ty
        paint_rect m4 [expr {$o - 0.585}] [expr {$ty + 0.165}] [expr {$o + 0.025}] [expr {$unit_top - ($active - 1) * 1.84 - 0.305}]
        set my [track ct $mid]
        vertical $mid [expr {$o + 0.72}] {ct}
        via3 [expr {$o + 0.72}] $my
        paint_rect m4 [expr {$o + 0.48}] [expr {$my + 0.165}] [expr {$o + 0.96}] [expr {$joint - 0.15}]
        paint_rect m4 [expr {$o - 0.585}] [expr {$joint - 0.15}] [expr {$o + 0.96}] [expr {$joint + 0.15}]
        paint_rect m4 [expr {$o - 0.585}] [expr {$joint + 0.15}] [expr {$o + 0.025}] [expr {$mid_top - ($active - 1) * 1.84 - 0.305}]
    }
}
foreach group {{-13.68 -5.84} {-2.72 -0.76} {2.36 2.36} {5.48 5.48} {8.60 8.60} {11.72 13.68}} {
    lassign $group left right
    paint_rect m3 [expr {$left - 0.98}] [expr {$unit_top + 0.7}] [expr {$right + 0.98}] [expr {$unit_top - 3 * 1.84 - 0.7}]
}
paint_rect m3 -14.66 [expr {$mid_top + 0.7}] 14.66 [expr {$mid_top - 4 * 1.84 - 0.7}]

# Tie the lower plate to vss
set vy [track ct vss]
vertical vss -14.95 {ct}
via3 -14.95 $vy
paint_rect m4 -15.15 [expr {$mid_top - 0.15}] -14.75 [expr {$vy + 0.165}]
paint_rect m4 -15.15 [expr {$mid_top - 0.15}] -12.72 [expr {$mid_top + 0.15}]

# Draw Cr2 below the array
# Cr2 is drawn 28 x 9.14 um, the area of the schematic's 16 x 16 um in the width of the array.
# Metal4 comes down from channel m through the gaps between the array's plate groups, and the
# bottom plate is reached along the strip between the array and Cr2.
set cr2_top_edge [expr {$mid_top - 4 * 1.84 - 0.7 - 1.4}]
set cr2_y [expr {$cr2_top_edge - 9.14 / 2.0}]
cap 28 9.14 0.0 $cr2_y 1
set turn1 [expr {$chan(gt,top) - 0.3}]
set turn2 [expr {$turn1 - 0.8}]
set turn3 [expr {$cr2_top_edge + 0.63}]
climb cr2_bottom 6.5 m [track m cr2_bottom] [track m cr2_bottom]
climb cr2_top 7.5 m [track m cr2_top] [track m cr2_top]
paint_rect m4 6.3 [expr {$turn1 - 0.2}] 6.7 [track m cr2_bottom]
paint_rect m4 -4.35 [expr {$turn1 - 0.2}] 6.7 [expr {$turn1 + 0.2}]
paint_rect m4 -4.35 [expr {$turn3 - 0.2}] -3.85 [expr {$turn1 + 0.2}]
paint_rect m4 -14.46 [expr {$turn3 - 0.2}] -3.85 [expr {$turn3 + 0.2}]
paint_rect m4 -14.46 [expr {$cr2_top_edge - 1.0}] -13.98 [expr {$turn3 + 0.2}]
paint_rect m4 7.3 [expr {$turn2 - 0.2}] 7.7 [track m cr2_top]
paint_rect m4 0.8 [expr {$turn2 - 0.2}] 7.7 [expr {$turn2 + 0.2}]
paint_rect m4 0.8 [expr {$cr2_top_edge - 1.0}] 1.2 [expr {$turn2 + 0.2}]

# Give the tracks beside each net of a pair the same length
land m cr1_top -8.22
land m cr2_top 3.15
land m cr2_top 8.22
land m cr2_bottom 1.05
land b fa -5.0
land b fa 5.0
land l sense_b -1.72

# Match the reset gate's tracks beside fa_load on the fb_load side
# lp_en stands in for reset_b, and fire for reset.
land g2 low_noise 11.25
land g2 lp_en 13.5
land n fire 13.28
land n2 fire 13.28

# Run the supply tracks across the cell, so that both load verticals cross them
foreach name {b l n n2 gt ct} { land $name vss 15.2 }
foreach name {l n gt} { land $name vdd -15.2 }

# Run both load tracks across the array
land ct fa_load 13.9
land ct fb_load -13.9

puts "drawing the tracks"
draw_tracks

# Label the ports
pin inp metal3 -4.2 [track t inp]
pin inn metal3 4.2 [track t inn]
pin start metal3 -13.2 [track g start]
pin lp_en metal2 10.5 [track g2 lp_en]
pin ln_en metal2 2.5 [track g2 ln_en]
pin trig metal2 8.5 [track g2 trig]
pin outp metal3 -9.7 [track n outp] 0.6
pin outn metal3 9.7 [track n outn] 0.6
pin valid metal3 1.72 [track n valid]
pin vdd_fia metal3 -14.55 [track t vdd_fia]
pin vdd metal3 15.2 [track l vdd]
pin vss metal3 -15.2 [track m vss]
pin vmid metal2 8.78 [track m vmid]
foreach {net x} $trim_pins { pin $net metal2 $x [track gt $net] }
select top cell
gds write $out
puts "LAYOUT DONE"
quit -noprompt
