snap internal
set out build/layout
file mkdir $out
cellname rename (UNNAMED) sacra_regulator
load sacra_regulator

# DRAWING HELPERS
# Every length is in um. Devices are drawn as rows of fingers: poly gates joined by a bar
# below or above the diffusion, one contacted stripe per source or drain, and a metal1
# stub from each stripe up to a metal2 track of its net. Metal3 trunks join the tracks.

# Internal units are 5 nm.
proc grid {value} { return [expr {int(round($value * 200.0))}] }

proc rect {layer x1 y1 x2 y2} {
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    paint $layer
}

set pitch 0.7
array set tracks {}

proc track {net x1 x2 yc} {
    rect m2 $x1 [expr {$yc - 0.17}] $x2 [expr {$yc + 0.17}]
    lappend ::tracks($net) [list $x1 $x2 $yc]
}

proc trackat {net x1} {
    foreach t $::tracks($net) { if {[lindex $t 0] == $x1} { return [lindex $t 2] } }
    error "no $net track from $x1"
}

proc via1 {xc yc} {
    rect m1 [expr {$xc - 0.13}] [expr {$yc - 0.16}] [expr {$xc + 0.13}] [expr {$yc + 0.16}]
    rect via1 [expr {$xc - 0.13}] [expr {$yc - 0.13}] [expr {$xc + 0.13}] [expr {$yc + 0.13}]
}

# Metal3 trunk at x joining every track of the net that it crosses between y1 and y2.
proc trunk {net x {y1 -1e9} {y2 1e9}} {
    set ys {}
    foreach t $::tracks($net) {
        lassign $t x1 x2 yc
        if {$x >= $x1 + 0.2 && $x <= $x2 - 0.2 && $yc >= $y1 && $yc <= $y2} { lappend ys $yc }
    }
    if {[llength $ys] < 2} { error "trunk $net at $x meets [llength $ys] track(s)" }
    set ys [lsort -real $ys]
    rect m3 [expr {$x - 0.2}] [expr {[lindex $ys 0] - 0.2}] [expr {$x + 0.2}] [expr {[lindex $ys end] + 0.2}]
    foreach yc $ys {
        rect via2 [expr {$x - 0.14}] [expr {$yc - 0.14}] [expr {$x + 0.14}] [expr {$yc + 0.14}]
    }
    return [list [lindex $ys 0] [lindex $ys end]]
}

proc pin {net x y {layer metal3} {port 1}} {
    box values [grid [expr {$x - 0.1}]] [grid [expr {$y - 0.1}]] [grid [expr {$x + 0.1}]] [grid [expr {$y + 0.1}]]
    label $net center $layer
    if {$port} { port make }
}

# Contacted poly: a pc square with li above it, reaching a track at yc through mcon and via1.
proc gatetap {xc ypc yc} {
    rect poly [expr {$xc - 0.165}] [expr {$ypc - 0.165}] [expr {$xc + 0.165}] [expr {$ypc + 0.165}]
    set lo [expr {min($ypc, $yc) - 0.165}]
    set hi [expr {max($ypc, $yc) + 0.165}]
    rect li [expr {$xc - 0.085}] $lo [expr {$xc + 0.085}] $hi
    rect pc [expr {$xc - 0.085}] [expr {$ypc - 0.085}] [expr {$xc + 0.085}] [expr {$ypc + 0.085}]
    via1 $xc $yc
    rect mcon [expr {$xc - 0.085}] [expr {$yc - 0.085}] [expr {$xc + 0.085}] [expr {$yc + 0.085}]
}

# One row of fingers. gates: one net per finger; fingers on the bottom net reach a bar
# below the diffusion, the others reach bars above it, one for each run of equal nets.
# regions: one net per source or drain stripe, "|" for a diffusion break. The track below
# carries the bottom net, the tracks above every other net. Returns the row's top.
proc row {fet x yb w l gates regions bot {above {}} {span {}}} {
    if {[string match p* $fet]} { set diff pdiff; set contact pdc } else { set diff ndiff; set contact ndc }
    set sd 0.29
    set breaks [llength [lsearch -all $regions |]]
    set length [expr {$breaks * 0.27 + [llength $gates] * $l + ([llength $regions] - $breaks) * $sd}]
    if {$span eq {}} { set span [list $x [expr {$x + $length}]] }
    lassign $span sx1 sx2

    # Vertical plan
    set ybelow [expr {$yb + 0.17}]
    set y0 [expr {$yb + 1.32}]
    set y1 [expr {$y0 + $w}]
    set ybar [expr {$y1 + 0.35}]
    set ya [expr {$ybar + 0.33 + 0.52}]
    if {[llength [lsearch -all -not $gates $bot]] == 0} { set ya [expr {$y1 + 0.6}] }
    if {[lsearch $gates $bot] >= 0} { track $bot $sx1 $sx2 $ybelow }

    # Tracks above: sources and drains first, then the upper gates
    set nets {}
    foreach r [concat $regions $gates $above] {
        if {$r ne "|" && $r ne $bot && [lsearch $nets $r] < 0} { lappend nets $r }
    }
    foreach r $regions { if {$r eq $bot && [lsearch $nets $r] < 0} { lappend nets $r } }
    set i 0
    foreach n $nets {
        set yc($n) [expr {$ya + $i * $::pitch}]
        track $n $sx1 $sx2 $yc($n)
        incr i
    }

    # Stripes and gates
    set xc $x
    set start $x
    set finger 0
    set count [llength $regions]
    set lower {}
    set upper {}
    for {set k 0} {$k < $count} {incr k} {
        set r [lindex $regions $k]
        if {$r eq "|"} {
            rect $diff $start $y0 $xc $y1
            set xc [expr {$xc + 0.27}]
            set start $xc
            continue
        }
        rect li [expr {$xc + 0.06}] [expr {$y0 - 0.04}] [expr {$xc + 0.23}] [expr {$y1 + 0.04}]
        rect m1 [expr {$xc + 0.03}] [expr {$y0 - 0.02}] [expr {$xc + 0.26}] [expr {$yc($r) + 0.16}]
        lappend stripes [list $xc $r]
        set xc [expr {$xc + $sd}]
        if {$k < $count - 1 && [lindex $regions [expr {$k + 1}]] ne "|"} {
            set g [lindex $gates $finger]
            if {$g eq $bot} {
                rect poly $xc [expr {$y0 - 0.68}] [expr {$xc + $l}] [expr {$y1 + 0.13}]
                lappend lower $xc
            } else {
                rect poly $xc [expr {$y0 - 0.13}] [expr {$xc + $l}] [expr {$ybar + 0.33}]
                lappend upper [list $xc $g]
            }
            lappend channels $xc
            incr finger
            set xc [expr {$xc + $l}]
        }
    }
    rect $diff $start $y0 $xc $y1

    # Bars, each with poly contacts at every fourth finger and the last
    set runs {}
    if {[llength $lower]} { lappend runs [list $bot $lower [expr {$y0 - 0.68}] $ybelow] }
    set last ""
    foreach u $upper {
        lassign $u gx g
        if {$g ne $last} { lappend runs [list $g {} $ybar $yc($g)]; set last $g }
        lset runs end 1 [concat [lindex $runs end 1] $gx]
    }
    foreach run $runs {
        lassign $run net xs ylo ytrack
        rect poly [lindex $xs 0] $ylo [expr {[lindex $xs end] + $l}] [expr {$ylo + 0.33}]
        set n 0
        foreach gx $xs {
            if {$n % 4 == 0 || $n == [llength $xs] - 1} {
                gatetap [expr {$gx + $l / 2.0}] [expr {$ylo + 0.165}] $ytrack
            }
            incr n
        }
    }

    # Channel types, then the stacked contacts and their vias
    foreach gx $channels { rect $fet $gx $y0 [expr {$gx + $l}] $y1 }
    foreach s $stripes {
        lassign $s xs r
        rect $contact [expr {$xs + 0.06}] [expr {$y0 + 0.04}] [expr {$xs + 0.23}] [expr {$y1 - 0.04}]
        rect mcon [expr {$xs + 0.06}] [expr {$y0 + 0.04}] [expr {$xs + 0.23}] [expr {$y1 - 0.04}]
        via1 [expr {$xs + 0.145}] $yc($r)
    }
    return [expr {$ya + ([llength $nets] - 1) * $::pitch + 0.17}]
}

# A tap strip under its own track: substrate or well contacts along a metal1 strip.
proc taprow {kind net x1 x2 yb} {
    if {$kind eq "n"} { set diff nsd; set contact nsc } else { set diff psd; set contact psc }
    set yc [expr {$yb + 0.205}]
    rect $diff $x1 $yb $x2 [expr {$yb + 0.41}]
    rect li [expr {$x1 + 0.06}] [expr {$yb + 0.12}] [expr {$x2 - 0.06}] [expr {$yb + 0.29}]
    rect m1 $x1 [expr {$yc - 0.16}] $x2 [expr {$yc + 0.16}]
    track $net $x1 $x2 $yc
    for {set x [expr {$x1 + 0.2}]} {$x + 0.37 < $x2} {set x [expr {$x + 1.0}]} {
        rect $contact $x [expr {$yb + 0.12}] [expr {$x + 0.17}] [expr {$yb + 0.29}]
        rect mcon $x [expr {$yb + 0.12}] [expr {$x + 0.17}] [expr {$yb + 0.29}]
    }
    for {set x [expr {$x1 + 0.5}]} {$x + 0.5 < $x2} {set x [expr {$x + 3.0}]} {
        rect via1 [expr {$x - 0.13}] [expr {$yc - 0.13}] [expr {$x + 0.13}] [expr {$yc + 0.13}]
    }
    return [expr {$yb + 0.41}]
}

# A row of res_high_po units, bodies vertical. Each unit is {top_net bottom_net}; the
# contact heads reach tracks above and below through metal1 stubs.
proc resrow {x yb w l units} {
    set head 2.16
    set body [expr {$l - 0.16}]
    set gap 1.2
    set below {}
    set above {}
    foreach u $units {
        lassign $u t b
        if {[lsearch $above $t] < 0} { lappend above $t }
        if {[lsearch $below $b] < 0} { lappend below $b }
    }
    set x2 [expr {$x + [llength $units] * ($w + $gap) - $gap}]
    set i 0
    foreach n $below {
        set ycb($n) [expr {$yb + 0.17 + $i * $::pitch}]
        track $n $x $x2 $ycb($n)
        incr i
    }
    set y0 [expr {$yb + 0.17 + ($i - 1) * $::pitch + 0.6}]
    set y1 [expr {$y0 + $head}]
    set y2 [expr {$y1 + $body}]
    set y3 [expr {$y2 + $head}]
    set i 0
    foreach n $above {
        set yca($n) [expr {$y3 + 0.6 + $i * $::pitch}]
        track $n $x $x2 $yca($n)
        incr i
    }
    set xc $x
    foreach u $units {
        lassign $u t b
        set xm [expr {$xc + $w / 2.0}]
        rect xhrpoly $xc $y1 [expr {$xc + $w}] $y2
        rect xpc $xc $y0 [expr {$xc + $w}] $y1
        rect xpc $xc $y2 [expr {$xc + $w}] $y3
        rect m1 [expr {$xc + 0.05}] [expr {$ycb($b) - 0.16}] [expr {$xc + $w - 0.05}] [expr {$y1 - 0.025}]
        rect m1 [expr {$xc + 0.05}] [expr {$y2 + 0.025}] [expr {$xc + $w - 0.05}] [expr {$yca($t) + 0.16}]
        rect mcon [expr {$xc + 0.08}] [expr {$y0 + 0.085}] [expr {$xc + $w - 0.08}] [expr {$y1 - 0.085}]
        rect mcon [expr {$xc + 0.08}] [expr {$y2 + 0.085}] [expr {$xc + $w - 0.08}] [expr {$y3 - 0.085}]
        via1 $xm $ycb($b)
        via1 $xm $yca($t)
        set xc [expr {$xc + $w + $gap}]
    }
    return [expr {$y3 + 0.6 + ($i - 1) * $::pitch + 0.17}]
}

proc repeat {count list} {
    set all {}
    for {set i 0} {$i < $count} {incr i} { lappend all {*}$list }
    return $all
}

# Fingers that share their source stripes: drains alternate with the source.
proc fingers {source pairs} {
    set regions [list $source]
    foreach d $pairs { lappend regions $d $source }
    return $regions
}

proc mim {x y w l} {
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + $w + 0.2}] [expr {$y + $l + 0.2}]
    rect mimcap $x $y [expr {$x + $w}] [expr {$y + $l}]
    rect m4 [expr {$x + 0.195}] [expr {$y + 0.195}] [expr {$x + $w - 0.195}] [expr {$y + $l - 0.195}]
    rect mimcc [expr {$x + 0.2}] [expr {$y + 0.2}] [expr {$x + $w - 0.2}] [expr {$y + $l - 0.2}]
}

proc top {args} { return [tcl::mathfunc::max {*}$args] }

# NMOS BAND
set y [taprow p vss 0 100 0]
set yb [expr {$y + 0.6}]
set band [top \
    [row nfet 1 $yb 10 1 [repeat 20 pre_gate] [fingers vss [repeat 10 vpuf]] pre_gate] \
    [row nfet 28 $yb 8 1 {pre_gate} {pre_gate vss} pre_gate {} {28 31}] \
    [row nfetlvt 32 $yb 8 0.5 [repeat 4 stage1] {vss amp_out vss amp_out vss} stage1 {} {32 36}] \
    [row nfet 38 $yb 0.42 0.15 {en_b} {stage1 vss} en_b {} {37 40}] \
    [row nfetlvt 41 $yb 1.2 4 {vss mirror mirror mirror mirror vss} \
        {vss vss | mirror vss stage1 vss mirror | vss vss} mirror] \
    [row nfet 69 $yb 1 4 {aref aref} {aref vss sense} aref] \
    [row nfet 80 $yb 0.42 0.15 {en} {en_b vss} en {} {79 82}] \
    [row nfet 83.5 $yb 1 0.15 {en} {pbias bias} en {} {82.5 85.5}] \
    [row nfet 87 $yb 2 0.15 {clamp} {vpuf vss} clamp {} {86 89}] \
    [row nfet 90.5 $yb 1 0.15 {preload_en} {pre_ref pre_gate} preload_en {} {89.5 92.5}] \
    [row nfet 94 $yb 0.42 0.15 {preload_en_b} {pre_gate vss} preload_en_b {} {93 96}] \
    [row nfet 97.5 $yb 0.42 0.15 {preload_en} {preload_en_b vss} preload_en {} {96.5 99.5}]]

# Lines from the NMOS band to the bands above
# The first stage's output is the most sensitive of these, so its line runs on top with a gap.
foreach {net y x1 x2} {en 6.8 68 83.5 pre_gate 7.5 25.5 95 mirror 8.9 20.5 42
        bias 9.6 8.5 85.5 pbias 10.3 9.5 84.5 amp_out 12.23 35 88 vss 12.93 0.5 99.5 vpuf 13.63 2.5 87
        en_b 14.33 37 87 preload_en 15.03 82.5 97.5 preload_en_b 15.73 83.5 98.5 sense 16.43 71 90.5
        pre_ref 17.13 21.5 91.5 assist 17.83 22.5 91.5 aref 18.53 23.5 70 stage1 19.4 19.5 92.5} {
    track $net $x1 $x2 $y
}
track pre_gate 27.0 28.2 1.18
track en 81.9 82.6 1.18

# RESISTOR, CAPACITOR AND PASS-DEVICE BAND
# Divider units from the bottom of the string: R0 R1 R2 above vfb, R3 R4 below it,
# interleaved as R0 R3 R1 R4 R2 between two dummies.
set yr 20.1
set bandr [top \
    [resrow 1 $yr 1 17.4 {{vss vss} {vpuf div1} {div3 vfb} {div2 div1} {div3 vss} {div2 vfb} {vss vss}}] \
    [resrow 18 $yr 1 15 {{stage1 zero1} {zero2 zero1} {zero2 zero3} {comp_mid zero3}}]]
mim 27.5 [expr {$yr + 1.2}] 30 30

set y [taprow n vdda 60 100 $yr]
set yb [expr {$y + 0.6}]
set bandp [top \
    [row pfet 61 $yb 8 0.35 [repeat 8 gate] [fingers vdda [repeat 4 vpuf]] gate {} {60.5 67}] \
    [row pfet 69 $yb 1 0.18 {en} {gate vdda} en {} {68 71}] \
    [row pfet 73 $yb 0.84 0.18 {en} {en_b vdda} en {} {72 75}] \
    [row pfet 76.5 $yb 1 0.18 {en_b} {pbias bias} en_b {} {75.5 78.5}] \
    [row pfet 80 $yb 0.42 0.18 {en} {bias vdda} en {} {79 82}] \
    [row pfet 83.5 $yb 0.84 0.18 {preload_en} {preload_en_b vdda} preload_en {} {82.5 85.5}] \
    [row pfet 87 $yb 1 0.35 {amp_out} {sense vdda} amp_out {} {86 89}] \
    [row pfet 90.5 $yb 1 0.5 {sense} {stage1 assist} sense {} {89.5 92.5}]]
rect nwell 59.6 [expr {$yr - 0.3}] 100.4 [expr {$bandp + 0.3}]

# PMOS BAND
set y0 [expr {[top $bandr $bandp [expr {$yr + 31.4}]] + 1.0}]
set y [taprow n vdda 0 100 $y0]
set y [expr {$y + 0.6}]
set y [row pfetlvt 1 $y 1 8 {vdda vramp vfb vfb vramp vdda} \
    {vdda vdda | mirror tail stage1 tail mirror | vdda vdda} vramp]
set y [row pfetlvt 1 [expr {$y + 0.4}] 1 8 {vdda vfb vramp vramp vfb vdda} \
    {vdda vdda | stage1 tail mirror tail stage1 | vdda vdda} vfb]
set y [taprow n vdda 0 100 [expr {$y + 0.3}]]

# Long-channel mirrors from the bias lines, ten finger pairs a row
set pool {}
foreach {count drain gate} {48 pre_ref pbias 24 tail bias 24 assist bias 4 aref bias} {
    for {set i 0} {$i < $count} {incr i} { lappend pool [list $drain $gate] }
}
for {set r 0} {$r < 10} {incr r} {
    set pairs [lrange $pool [expr {$r * 10}] [expr {$r * 10 + 9}]]
    set drains {}
    set gates {}
    foreach p $pairs { lappend drains [lindex $p 0]; lappend gates [lindex $p 1] [lindex $p 1] }
    set y [row pfet 1 [expr {$y + 0.2}] 0.5 4 $gates [fingers vdda $drains] [lindex $gates 0] {vdda}]
    if {$r % 4 == 3} { set y [taprow n vdda 0 100 [expr {$y + 0.3}]] }
}

# Second-stage load
for {set r 0} {$r < 2} {incr r} {
    set y [row pfet 1 [expr {$y + 0.2}] 0.5 1 [repeat 72 bias] [fingers vdda [repeat 36 amp_out]] bias]
}
set y [taprow n vdda 0 100 [expr {$y + 0.6}]]
rect nwell -0.4 [expr {$y0 - 0.3}] 100.4 [expr {$y + 0.3}]

# TRUNKS
# NMOS band, each device to its lines
foreach {net x} {pre_gate 26 pre_gate 28.7 vss 30.5 stage1 32.5 vss 34 amp_out 35.5 en_b 37.5 stage1 38.5 vss 39.5
        mirror 41.5 vss 42.5 stage1 43.5 aref 69.5 vss 70.5 sense 71.5 en_b 80.5 vss 81.5
        en 83 pbias 84 bias 85 vpuf 86.5 vss 88.5 preload_en 90 pre_ref 91 pre_gate 92
        preload_en_b 93.5 pre_gate 94.5 vss 95.5 preload_en 97 preload_en_b 98 vss 99} {
    trunk $net $x -1 [expr {$yr - 0.3}]
}

# Pass-device island
track gate 66 68.2 [trackat gate 68]
track bias 78 80.2 [trackat bias 75.5]
foreach {net x} {vdda 61 vpuf 62 gate 66.5 en 68.5 vdda 70.5 en 72.5 en_b 73.5 vdda 74.5
        en_b 76 pbias 77 bias 78 en 79.5 vdda 81.5 preload_en 83 preload_en_b 84 vdda 85
        vdda 86.5 amp_out 87.5 sense 88.5 sense 90 assist 91 stage1 92} {
    trunk $net $x [expr {$x == 61 ? $yr - 0.3 : 6.0}] [expr {$x == 61 ? $y0 + 1 : $bandp}]
}
trunk bias 79.9 $yr $bandp

# Resistors and the PMOS band
foreach {net x} {vss 2 vpuf 3 vfb 5 vramp 6 tail 7 vdda 8 bias 9 pbias 10
        stage1 20 mirror 21 pre_ref 22 assist 23 aref 24 amp_out 59.2} {
    set reach($net) [trunk $net $x]
}

# Miller capacitor: bottom plate to the zero resistor, top plate to the amplifier output
set ycomp [lindex [lindex $tracks(comp_mid) 0] 2]
track comp_mid 25 26.9 $ycomp
rect m3 26.0 [expr {$ycomp - 0.3}] 27.5 [expr {$ycomp + 0.3}]
rect via2 26.2 [expr {$ycomp - 0.14}] 26.75 [expr {$ycomp + 0.14}]
set ytop [expr {$yr + 20}]
rect m4 57 [expr {$ytop - 0.5}] 59.5 [expr {$ytop + 0.5}]
rect via3 59.04 [expr {$ytop - 0.16}] 59.36 [expr {$ytop + 0.16}]

# PINS
foreach {net trunk x} {vss vss 2 vpuf vpuf 3 vramp vramp 6 vdda vdda 8 pbias pbias 10 amp_out amp_out 59.2} {
    lassign $reach($trunk) low high
    pin $net $x [expr {($low + $high) / 2.0}]
}
foreach {net x y} {en 68.3 6.8 preload_en 82.8 15.03} { pin $net $x $y metal2 }
pin clamp 87.5 [trackat clamp 86] metal2
pin gate 64 [trackat gate 60.5] metal2
lassign $reach(vfb) low high
pin vfb 5 [expr {($low + $high) / 2.0}] metal3 0

select top cell
save $out/sacra_regulator
gds write $out/sacra_regulator.gds
puts "LAYOUT WRITTEN"
