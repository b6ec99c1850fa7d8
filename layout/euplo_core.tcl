# Euplo core layout

# ---- Devices ----
# One table a cell, as its schematic: name type W L fingers nets. NAME[ABC] stands for
# NAMEA, NAMEB and NAMEC, which are alike.
# mos: drain gate source bulk. W is the total width; the fingers are the drawn ones,
#      each W/fingers wide; types as in mos_layers.
# res: end end body. L is each segment's; the fingers are segments in series.
# mim: top bottom.
# a log device: two blocks on its node and one as its gate's diode, the level-shift follower
# and its floor of two vn units in series
proc log_device {name node gate floor W L fingers} {
    join [list "$name\[AB\] nfet $W $L $fingers $node $gate vss vss" \
        "${name}C nfet $W $L $fingers $gate $gate vss vss" \
        "${name}S nfet_lvt 40 0.5 4 vdd $node $gate vss" \
        "${name}F nfet 1 16 1 $gate vn $floor vss" \
        "${name}FF nfet 1 16 1 $floor vn vss vss"] \n
}

# the stage mirror and loop diode on the loop's nfet unit, and the diode's cascode
set unit {500 1 10}
proc stage_units {} {
    join [list "M3\[ABC\] nfet $::unit d1 d1 vss vss" "M4\[ABC\] nfet $::unit g5 d1 vss vss" \
        "M5K nfet 20 0.5 2 b vnc b5 vss" "M5\[ABC\] nfet $::unit b5 g5 vss vss"] \n
}

# the floating pair, each pfet in a well at its source, and the resistor between their sources
proc floating_pair {type W L fingers segment} {
    join [list "M1 $type $W $L $fingers d1 g6 a a" "M2 $type $W $L $fingers g5 g7 b b" \
        "R1 res 1.41 $segment 24 a b vss"] \n
}

set devices(xin) [join [list [log_device M6 in g6 m6f 300 0.25 12] [log_device M7 ib2 g7 m7f 300 0.25 12] \
    [floating_pair pfet_lvt 16 8 1 108] {
    MKD       pfet     16   8    1  vpk  vpk vdd vdd
    MKN       nfet     1    16   1  vpk  vn  vss vss
    MKA[0123] pfet     16   8    1  a    vpk vdd vdd
    MKB[0123] pfet     16   8    1  b    vpk vdd vdd
} [stage_units]] \n]
# the reference stage: segments 107.02 um, 0.9 % shorter than the input stage's, which centres the
# slope over the corners; the feeds drawn in two fingers each, for a common centroid
set devices(xref) [join [list [log_device M6 in g6 m6f 450 0.5 18] [log_device M7 ib2 g7 m7f 450 0.5 18] \
    [floating_pair pfet 200 10 10 107.02] {
    MKD       pfet     30   15   1  vpk  vpk kd  vdd
    MKD2      pfet     30   15   1  kd   vpk vdd vdd
    MKN       nfet     1    16   1  vpk  vn  vss vss
    MKA       pfet     45   15   2  a    vpk ka  vdd
    MKA2      pfet     45   15   2  ka   vpk vdd vdd
    MKB       pfet     45   15   2  b    vpk kb  vdd
    MKB2      pfet     45   15   2  kb   vpk vdd vdd
} [stage_units] {
    MDET      nfet     1    1    1  x    b   vss vss
    MPD       nfet     1    1    1  g5   x   vss vss
    MPU1      pfet     1    16   1  x    vss pu1 vdd
    MPU2      pfet     1    16   1  pu1  vss pu2 vdd
    MPU3      pfet     1    16   1  pu2  vss pu3 vdd
    MPU4      pfet     1    16   1  pu3  vss vdd vdd
}] \n]
set devices(core) [join [list "NC\[ABC\] nfet $unit nc g5in s vss" "ND\[ABC\] nfet $unit nd g5ref s vss" \
    "NE\[ABC\] nfet $unit ne g5ref s vss" [log_device MR replica gr mrf 300 0.25 12] [log_device MD dump gd mdf 300 0.25 12] {
    CR50      mim      20   25   1  r50     vss
    CR5       mim      25   25   1  r5      vss
}] \n]

# stage instances and the core nets on their ports; the ports in the schematic's order
set stages {
    xin  {in in  ib2 ib2 g5 g5in}
    xref {in r50 ib2 r5  g5 g5ref}
}
set globals {vdd vss vn vnc}
set ports   {vdd vss in ib2 dump replica r50 r5 nc nd ne s vn vnc}
# drains whose capacitance counts, contacted at one end of each finger
set quiet   {in ib2 g5in g5ref}

# ---- Placement ----
# island NAME BULK LEGEND ROW...: one guard ring around rows of fingers (mos), series
# segments (res) or capacitors (mim), one letter each, rows bottom to top; d is a
# dummy tied to BULK, t a tap strip, and a row < is the row before it, mirrored.
# Tap strips keep every finger within 15 um of a tap (LU.2, LU.3).
# match GROUP ISLAND LETTERS ...: these devices (- for all of the island's) must share
# one centroid.
set islands {}
set groups {}
proc island {name bulk legend args} { lappend ::islands $name [list $bulk $legend $args] }
proc match {group args} { dict set ::groups $group $args }
proc blocks {n letters} { join [lmap c [split $letters ""] {string repeat $c $n}] "" }

# R1 of the two stages, interleaved
island res vss {A xin.R1 B xref.R1} d[string repeat ABBA 12]d
match res res -

# the normalizing loop's fifteen units, five a row in each of two mirrored rows: chains of
# fifteen fingers on shared diffusion, NC, ND and NE on s, the stages' M5 between them
island unit vss {A xin.M5A B xin.M5B C xin.M5C D xref.M5A E xref.M5B F xref.M5C
        G NCA H NCB I NCC J NDA K NDB L NDC M NEA N NEB O NEC} \
    dGJKMNHILJOMGHKLtABCDEABFDCAEFBCtJNOIGKLMNHIJKOMtDEFABDECAFDBCEFtNGHLJOMIGKLNOHId <
match unit unit -

# the stages' mirrors, as the loop's units, the reference stage's in the middle
island mirror vss {A xref.M3A B xref.M3B C xref.M3C D xref.M4A E xref.M4B F xref.M4C
        G xin.M3A H xin.M3B I xin.M3C J xin.M4A K xin.M4B L xin.M4C} \
    dGHIJKGHLJIGKLHItABCDEABFDCAEFBCtDEFABDECAFDBCEFtJKLGHJKIGLJHIKLd <
match mirror mirror ABCDEF mirror GHIJKL

# the reference stage's log devices and their diodes
island logref vss {A xref.M6A B xref.M6B C xref.M6C D xref.M7A E xref.M7B F xref.M7C} \
    dC[string repeat ABDECCBAEDFF 2]ABt[string repeat DECCBAEDFFAB 2]DEFd <
match logref logref -

# the input stage's log devices, replica and dump: twelve alike blocks, the photodiode's
# and Ib2's in the row next to their level shifts
island login vss {A xin.M6A B xin.M6B C xin.M6C D xin.M7A E xin.M7B F xin.M7C
        G MRA H MRB I MRC J MDA K MDB L MDC} \
    d[blocks 12 ABDE]t[blocks 12 GH]d d[blocks 12 CFJ]t[blocks 12 KIL]d

# level shifts, cascodes, floors
island shiftin vss {A xin.M6S B xin.M7S E MRS F MDS} d[blocks 4 ABEF]d
island shiftref vss {C xref.M6S D xref.M7S} d[blocks 4 CD]d
island cascode vss {A xin.M5K B xref.M5K} dAABBd
island floorin vss {A xin.M6F B xin.M6FF C xin.M7FF D xin.M7F I MRF J MRFF K MDFF L MDF
        M xin.MKN} ABCD IJKL M
island floorref vss {E xref.M6F F xref.M6FF G xref.M7FF H xref.M7F N xref.MKN} EFGH N

# the reference stage's start-up detector and its pull-up
island startref vss {A xref.MDET B xref.MPD} dABd
island pullref vdd {A xref.MPU1 B xref.MPU2 C xref.MPU3 D xref.MPU4} ABCD

# the reference pair, halves A B B A, each in a well at its source
island pairA1 xref.a {A xref.M1} AAAAA
island pairB1 xref.b {B xref.M2} BBBBB
island pairB2 xref.b {B xref.M2} BBBBB
island pairA2 xref.a {A xref.M1} AAAAA
match pair pairA1 - pairB1 - pairB2 - pairA2 -
island pinA xin.a {A xin.M1} A
island pinB xin.b {B xin.M2} B

# feeds, with the reference stage's diode below them
island feedref vdd {A xref.MKA P xref.MKA2 B xref.MKB Q xref.MKB2 J xref.MKD K xref.MKD2} \
    tKtJt dPABQd <
match feedref feedref ABPQ
island feedin vdd {A xin.MKA0 B xin.MKA1 C xin.MKA2 E xin.MKA3 F xin.MKB0 G xin.MKB1
        H xin.MKB2 I xin.MKB3 K xin.MKD} dABFGKHICEd

island caps - {A CR50 B CR5} AB

# ---- Floorplan ----
# islands left of the m3 spines, bottom to top, then those right of them; the
# left column reaches the spines on m2, the right one on m4
set left  {res unit pairA1 pairB1 pairB2 pairA2 feedref}
set right {shiftin login floorin cascode mirror pinA pinB feedin floorref startref pullref shiftref logref caps}

# ---- Drawing rules (um) ----
# transistor types: diffusion, its contact, tap, tap contact, gate, gate contact offset
set mos_layers {
    nfet     {ndiff ndc psd psc nfet    0.275}
    nfet_lvt {ndiff ndc psd psc nfetlvt 0.275}
    pfet     {pdiff pdc nsd nsc pfet    0.32}
    pfet_lvt {pdiff pdc nsd nsc pfetlvt 0.32}
}
set grid        0.005
set diff_gap    0.28   ;# between diffusion breaks
set pitch       0.7    ;# tracks in a channel, and m4 runs to the spines
set track_w     0.3
set ring_gap    0.6    ;# from the devices and channels to the guard ring
set ring_w      0.41
set well_ext    0.18   ;# n-well beyond its n-tap ring (diff/tap.10)
set res_space   0.48   ;# between poly resistor segments
set res_gap     1.5    ;# from poly resistors to their guard ring
set dummy_lmax  2.0    ;# dummies of long devices stay short
set island_gap  1.63   ;# two wells 1.27 apart (nwell.2a)
set spine_pitch 1.1
set spine_w     0.5

# ---- Geometry helpers ----
proc snapped {x} { expr {round($x / $::grid)} }

proc rect {layer x1 y1 x2 y2} {
    box values [snapped [expr {min($x1,$x2)}]] [snapped [expr {min($y1,$y2)}]] \
        [snapped [expr {max($x1,$x2)}]] [snapped [expr {max($y1,$y2)}]]
    paint $layer
}

proc centred {layer x y w h} {
    rect $layer [expr {$x - $w/2.0}] [expr {$y - $h/2.0}] [expr {$x + $w/2.0}] [expr {$y + $h/2.0}]
}

proc via1 {x y} {
    centred via1 $x $y 0.26 0.26
    centred m1 $x $y 0.36 0.26
    centred m2 $x $y 0.26 0.36
}

proc via2 {x y} {
    centred via2 $x $y 0.28 0.28
    centred m2 $x $y 0.28 0.38
    centred m3 $x $y 0.38 0.33
}

proc via3 {x y} {
    centred via3 $x $y 0.32 0.32
    centred m3 $x $y 0.42 0.32
    centred m4 $x $y 0.33 0.33
}

# Pins are {net x ?dy?}; move them by dx.
proc shifted {pins dx} {
    lmap p $pins {lset p 1 [expr {[lindex $p 1] + $dx}]; set p}
}

# ---- Device table ----
proc stage_net {stage net} {
    set portmap [dict get $::stages $stage]
    if {[dict exists $portmap $net]} { return [dict get $portmap $net] }
    if {$net in $::globals} { return $net }
    return $stage.$net
}

foreach cell {xin xref core} {
    foreach line [split $devices($cell) \n] {
        if {[string trim $line] eq ""} continue
        set nets [lrange $line 5 end]
        if {$cell ne "core"} { set nets [lmap n $nets {stage_net $cell $n}] }
        set names [lindex $line 0]
        if {[regexp {^(.*)\[(.*)\]$} $names -> stem alike]} {
            set names [lmap c [split $alike ""] {string cat $stem $c}]
        }
        foreach name $names {
            if {$cell ne "core"} { set name $cell.$name }
            set device($name) [list {*}[lrange $line 1 4] $nets]
        }
    }
}

# Expand mirrored rows, and check that each device has as many fingers or segments
# as the table gives it.
set placed {}
foreach {name isl} $islands {
    lassign $isl bulk legend rows
    set rows [lmap row $rows {if {$row eq "<"} {set row [string reverse $prev]}; set prev $row}]
    lset islands [expr {[lsearch -exact $islands $name] + 1}] 2 $rows
    foreach ch [split [join $rows ""] ""] {
        if {$ch ni {d t}} { dict incr placed [dict get $legend $ch] }
    }
}
foreach name [lsort [array names device]] {
    set want [lindex $device($name) 3]
    set have [expr {[dict exists $placed $name] ? [dict get $placed $name] : 0}]
    if {$have != $want} { error "$name has $want fingers or segments but $have are placed" }
}

# ---- Channels ----
# A channel is a list of pins, wired on m2 tracks. Nets with pins in more than one
# channel, and ports, run on to their m3 spine at ::edge.
set channels {}
proc channel {pins} {
    lappend ::channels $pins
    return [expr {[llength $::channels] - 1}]
}

proc spine_bound {net} {
    expr {[dict get $::pins_of $net] > 1 || $net in $::ports}
}

# Assign tracks by the left-edge rule; returns items {net track lo hi spine}.
proc tracks {pins} {
    set spans {}
    foreach p $pins {
        lassign $p net x
        if {[dict exists $spans $net]} {
            lassign [dict get $spans $net] lo hi
            dict set spans $net [list [expr {min($lo, $x)}] [expr {max($hi, $x)}]]
        } else {
            dict set spans $net [list $x $x]
        }
    }
    set items {}
    dict for {net span} $spans {
        lassign $span lo hi
        set spine [spine_bound $net]
        if {$spine} {
            set lo [expr {min($lo, $::edge)}]
            set hi [expr {max($hi, $::edge)}]
        }
        lappend items [list $net $lo $hi $spine]
    }
    set ends {}
    set out {}
    foreach item [lsort -real -index 1 $items] {
        lassign $item net lo hi spine
        set t 0
        while {$t < [llength $ends] && [lindex $ends $t] > $lo - 0.8} { incr t }
        if {$t == [llength $ends]} { lappend ends $hi } else { lset ends $t $hi }
        lappend out [list $net $t $lo $hi $spine]
    }
    return $out
}

proc track_count {items} {
    set n 0
    foreach item $items { set n [expr {max($n, [lindex $item 1] + 1)}] }
    return $n
}

# Draw tracks from y0 up (dir 1) or down (dir -1); each pin gets a via1 and an m1
# stub from ystub, dy further from the channel.
proc draw_channel {items pins y0 dir ystub} {
    foreach item $items {
        lassign $item net t lo hi spine
        set y [expr {$y0 + $dir * $t * $::pitch}]
        rect m2 [expr {$lo - 0.13}] [expr {$y - $::track_w / 2}] [expr {$hi + 0.13}] [expr {$y + $::track_w / 2}]
        foreach p $pins {
            lassign $p pnet x dy
            if {$pnet ne $net} continue
            set dy [expr {$dy eq "" ? 0 : $dy}]
            rect m1 [expr {$x - 0.115}] $y [expr {$x + 0.115}] [expr {$ystub - $dir * $dy}]
            via1 $x $y
        }
        if {$spine} { lappend ::spine_taps [list $net m2 $::edge $y] }
    }
}

# ---- Transistor rows ----
# Fingers of a row as {device L drain gate source}; dummies (d) and tap strips (t)
# take the bulk net, dummies the length of their nearest device, at most dummy_lmax.
proc mos_fingers {legend row bulk} {
    set fingers {}
    set width ""
    foreach ch [split $row ""] {
        if {$ch in {d t}} {
            lappend fingers [list $ch "" $bulk $bulk $bulk]
            continue
        }
        set name [dict get $legend $ch]
        lassign $::device($name) type w l count nets
        lassign $nets drain gate source
        set fw [expr {double($w) / $count}]
        if {$width ne "" && abs($fw - $width) > 1e-6} { error "row $row mixes finger widths" }
        set width $fw
        lappend fingers [list $name $l $drain $gate $source]
    }
    set devices [lsearch -all -not -regexp -index 0 $fingers {^[dt]$}]
    foreach i [lsearch -all -index 0 $fingers d] {
        set nearest [lsort -integer -index 0 [lmap j $devices {list [expr {abs($j - $i)}] $j}]]
        lset fingers $i 1 [expr {min([lindex $fingers [lindex $nearest 0 1] 1], $::dummy_lmax)}]
    }
    return [list $fingers $width]
}

# How many fingers go on sharing diffusion from a column on net right.
proc chained {fingers right} {
    set n 0
    foreach f $fingers {
        lassign $f name - drain - source
        if {$name eq "t"} break
        if {$right eq $source} { set right $drain } elseif {$right eq $drain} { set right $source } else break
        incr n
    }
    return $n
}

# Orient each finger so that it shares diffusion with the one before where the nets
# allow, else break the diffusion, facing the side that chains on further. A tap
# strip breaks it too. Returns {columns gates diffusions xend}; a strip is a
# diffusion marked tap.
proc mos_place {fingers} {
    set columns {}
    set gates {}
    set diffusions {}
    set right ""
    set next 0.0
    set i 0
    foreach f $fingers {
        lassign $f name l drain gate source
        incr i
        if {$right ne "" && ($name eq "t" || $right ni [list $source $drain])} {
            lappend diffusions [list $start [expr {$col + 0.145}]]
            set next [expr {$col + 0.145 + $::diff_gap}]
            set right ""
        }
        if {$name eq "t"} {
            lappend diffusions [list $next [expr {$next + 0.29}] tap]
            lappend columns [list $drain [expr {$next + 0.145}]]
            set next [expr {$next + 0.29 + $::diff_gap}]
            continue
        }
        # keep neighbouring gate contacts 0.21 apart
        set offset [expr {max(0.145, 0.27 - $l / 2.0)}]
        if {$right eq $source} {
            set right $drain
        } elseif {$right eq $drain} {
            set right $source
        } else {
            set rest [lrange $fingers $i end]
            lassign [list $source $drain] left right
            if {[chained $rest $source] > [chained $rest $drain]} { lassign [list $drain $source] left right }
            set start $next
            set col [expr {$start + 0.145}]
            lappend columns [list $left $col]
        }
        set x1 [expr {$col + $offset}]
        set x2 [expr {$x1 + $l}]
        lappend gates [list $name $gate $x1 $x2]
        set col [expr {$x2 + $offset}]
        lappend columns [list $right $col]
    }
    if {$right ne ""} { lappend diffusions [list $start [expr {$col + 0.145}]] }
    return [list $columns $gates $diffusions [lindex $diffusions end 1]]
}

# Move a placed row by dx, or reflect it about x = a/2: x becomes o + m x.
proc moved {placed dx {a ""}} {
    lassign [expr {$a eq "" ? [list $dx 1] : [list $a -1]}] o m
    lassign $placed columns gates diffusions w
    set columns [lmap c $columns {lset c 1 [expr {$o + $m * [lindex $c 1]}]; set c}]
    set gates [lmap g $gates {
        lassign $g n net x1 x2
        lassign [lsort -real [list [expr {$o + $m * $x1}] [expr {$o + $m * $x2}]]] x1 x2
        list $n $net $x1 $x2
    }]
    set diffusions [lmap d $diffusions {
        lassign $d x1 x2
        lreplace $d 0 1 {*}[lsort -real [list [expr {$o + $m * $x1}] [expr {$o + $m * $x2}]]]
    }]
    if {$m < 0} { lassign [list [lreverse $columns] [lreverse $gates] [lreverse $diffusions] $a] columns gates diffusions w }
    return [list $columns $gates $diffusions $w {*}[lrange $placed 4 end]]
}

# ---- Island plans ----
# A plan holds what an island draws, with x from its first device, and its channels.
proc device_type {legend} {
    set types [lsort -unique [lmap {ch dev} $legend {lindex $::device($dev) 0}]]
    if {[llength $types] > 1} { error "island with $legend mixes device types $types" }
    return $types
}

# A row that reverses an earlier one is drawn as its mirror image; rows are centred,
# so that mirrored rows stay point-symmetric.
proc plan_mos {name bulk legend rows} {
    set planned {}
    set width 0
    foreach row $rows {
        set earlier [lsearch -exact $rows [string reverse $row]]
        if {$earlier >= 0 && $earlier < [llength $planned]} {
            set r [lindex $planned $earlier]
            set r [moved $r 0 [lindex $r 3]]
        } else {
            lassign [mos_fingers $legend $row $bulk] fingers fw
            set r [list {*}[mos_place $fingers] $fw]
        }
        lappend planned $r
        set width [expr {max($width, [lindex $r 3])}]
    }
    set rowplans {}
    foreach r $planned {
        lassign [moved $r [expr {($width - [lindex $r 3]) / 2.0}]] columns gates diffusions w fw
        set sd [channel $columns]
        set gp [channel [lmap g $gates {list [lindex $g 1] [expr {([lindex $g 2] + [lindex $g 3]) / 2.0}]}]]
        lappend rowplans [list $gates $diffusions $fw $sd $gp]
    }
    channel [list [list $bulk 0]]
    return [list kind mos type [device_type $legend] bulk $bulk rows $rowplans width $width]
}

# Segments of one width; each resistor's in series, row by row and left to right, at
# alternate ends. Shorter segments are centred on the longest, which the dummies take.
proc plan_res {name bulk legend rows} {
    set seglen 0
    foreach {ch dev} $legend {
        lassign $::device($dev) type w l
        dict set lengths $dev $l
        set seglen [expr {max($seglen, $l)}]
    }
    dict set lengths d $seglen
    set chain {}
    set rowplans {}
    set width 0.0
    foreach row $rows {
        set bottom {}
        set top {}
        set segments {}
        set x 0.0
        foreach ch [split $row ""] {
            if {$ch eq "d"} {
                set dev d
                lassign [list $bulk $bulk] lo hi
            } else {
                set dev [dict get $legend $ch]
                lassign $::device($dev) type w l count nets
                set k [dict get [dict incr chain $dev] $dev]
                set lo [expr {$k == 1 ? [lindex $nets 0] : "$dev.[expr {$k - 1}]"}]
                set hi [expr {$k == $count ? [lindex $nets 1] : "$dev.$k"}]
                if {$k % 2 == 0} { lassign [list $hi $lo] lo hi }
            }
            set l [dict get $lengths $dev]
            res_cell $w $l
            set dy [expr {($seglen - $l) / 2.0}]
            set xc [expr {$x + $w / 2.0}]
            lappend bottom [list $lo $xc $dy]
            lappend top [list $hi $xc $dy]
            lappend segments [list $dev $x $l $dy]
            set x [expr {$x + $w + $::res_space}]
        }
        set width [expr {max($width, $x - $::res_space)}]
        lappend rowplans [list $segments [channel $bottom] [channel $top]]
    }
    channel [list [list $bulk 0]]
    return [list kind res bulk $bulk w $w rows $rowplans width $width]
}

proc plan_mim {name bulk legend rows} {
    set caps {}
    foreach ch [split [lindex $rows 0] ""] {
        set dev [dict get $legend $ch]
        lassign $::device($dev) type w l count nets
        channel [list [list [lindex $nets 0] 0] [list [lindex $nets 1] 0]]
        lappend caps [list $dev $w $l $nets]
    }
    return [list kind mim caps $caps]
}

# ---- Island drawing ----
# A tap bar, ring_w wide; its contacts stop short of the ends, where li could not
# enclose them.
proc bar {x1 y1 x2 y2 tap contact} {
    set i [expr {($::ring_w - 0.17) / 2.0}]
    set e [expr {$::ring_w + 0.2}]
    rect $tap $x1 $y1 $x2 $y2
    rect li [expr {$x1 + $i}] [expr {$y1 + $i}] [expr {$x2 - $i}] [expr {$y2 - $i}]
    if {$x2 - $x1 > $y2 - $y1} {
        rect $contact [expr {$x1 + $e}] [expr {$y1 + $i}] [expr {$x2 - $e}] [expr {$y2 - $i}]
    } else {
        rect $contact [expr {$x1 + $i}] [expr {$y1 + $e}] [expr {$x2 - $i}] [expr {$y2 - $e}]
    }
}

proc ring {x1 y1 x2 y2 tap contact} {
    set w $::ring_w
    bar $x1 $y1 $x2 [expr {$y1 + $w}] $tap $contact
    bar $x1 [expr {$y2 - $w}] $x2 $y2 $tap $contact
    bar $x1 $y1 [expr {$x1 + $w}] $y2 $tap $contact
    bar [expr {$x2 - $w}] $y1 $x2 $y2 $tap $contact
}

# Tie a ring to its net's spine from the side that faces the spines.
proc ring_tie {net x1 x2 y} {
    set x [expr {$::edge > $x2 ? $x2 - $::ring_w / 2.0 : $x1 + $::ring_w / 2.0}]
    centred mcon $x $y 0.17 0.17
    centred m1 $x $y 0.23 0.29
    via1 $x $y
    rect m2 $x [expr {$y - $::track_w / 2}] $::edge [expr {$y + $::track_w / 2}]
    lappend ::spine_taps [list $net m2 $::edge $y]
}

# An island's right edge, its first finger's x and its first row's y, inside its ring and
# the given gap; sets the edge that its channels run on to their spines.
proc island_frame {plan x0 y0 side gap} {
    set inner [expr {$::ring_w + $gap}]
    set x2 [expr {$x0 + [dict get $plan width] + 2 * $inner}]
    set ::edge [expr {$side eq "right" ? $x2 + 0.3 : $x0 - 0.3}]
    list $x2 [expr {$x0 + $inner}] [expr {$y0 + $inner}]
}

# Draw a tap bar across an island at y; returns the next row's y.
proc tap_bar {x0 x2 y tap tcont gap} {
    bar $x0 $y $x2 [expr {$y + $::ring_w}] $tap $tcont
    expr {$y + $::ring_w + $gap}
}

# Pins and tracks of a row's two channels, moved by dx.
proc row_tracks {dx a b} {
    set apins [shifted [lindex $::channels $a] $dx]
    set bpins [shifted [lindex $::channels $b] $dx]
    list $apins [tracks $apins] $bpins [tracks $bpins]
}

# Each draw_* takes a plan and its lower left corner, sends its tracks toward the
# spines on side (left or right), and returns its upper right corner.
proc draw_mos {name plan x0 y0 side} {
    lassign [dict get $::mos_layers [dict get $plan type]] diff dcont tap tcont gate padgap
    lassign [island_frame $plan $x0 $y0 $side $::ring_gap] x2 dx y
    set tie ""
    foreach r [dict get $plan rows] {
        lassign $r gates diffusions fw sd gp
        # a tap bar between rows keeps every device near a tap
        if {$tie ne ""} { set y [tap_bar $x0 $x2 $y $tap $tcont $::ring_gap] }
        lassign [row_tracks $dx $sd $gp] sdpins sdtracks gpins gtracks

        # source and drain channel below, diffusion, gate channel above
        set ysd [expr {$y + ([track_count $sdtracks] - 1) * $::pitch}]
        set yd [expr {$ysd + 0.6}]
        set yt [expr {$yd + $fw}]
        if {$tie eq ""} { set tie [expr {$yd + $fw / 2.0}] }
        set strips {}
        foreach d $diffusions {
            lassign $d d1 d2 kind
            rect [expr {$kind eq "tap" ? $tap : $diff}] [expr {$d1 + $dx}] $yd [expr {$d2 + $dx}] $yt
            if {$kind eq "tap"} { lappend strips [expr {($d1 + $d2) / 2.0 + $dx}] }
        }
        foreach p $sdpins {
            lassign $p net x
            set strip [llength [lmap s $strips {if {abs($s - $x) > 0.01} continue; set s}]]
            set e [expr {$strip ? 0.12 : 0.06}]
            # a quiet net's diffusion is contacted at its channel's end only
            set ym [expr {$net in $::quiet ? $yd + 0.5 : $yt}]
            rect [expr {$strip ? $tcont : $dcont}] [expr {$x - 0.085}] [expr {$yd + $e}] [expr {$x + 0.085}] [expr {$ym - $e}]
            rect li [expr {$x - 0.085}] [expr {$yd - 0.02}] [expr {$x + 0.085}] [expr {$ym + 0.02}]
            rect mcon [expr {$x - 0.085}] [expr {$yd + 0.06}] [expr {$x + 0.085}] [expr {$ym - 0.06}]
            rect m1 [expr {$x - 0.115}] $yd [expr {$x + 0.115}] $ym
        }
        draw_channel $sdtracks $sdpins $ysd -1 $yd

        set yp [expr {$yt + $padgap}]
        foreach g $gates {
            lassign $g dev net g1 g2
            set xc [expr {($g1 + $g2) / 2.0 + $dx}]
            rect poly [expr {$g1 + $dx}] [expr {$yd - 0.13}] [expr {$g2 + $dx}] $yp
            rect $gate [expr {$g1 + $dx}] $yd [expr {$g2 + $dx}] $yt
            centred poly $xc $yp 0.33 0.33
            centred pc $xc $yp 0.17 0.17
            centred li $xc $yp 0.33 0.17
            centred mcon $xc $yp 0.17 0.17
            centred m1 $xc $yp 0.29 0.23
            lappend ::centres [list $name $dev $xc [expr {($yd + $yt) / 2.0}]]
        }
        set yg [expr {$yp + 0.6}]
        draw_channel $gtracks $gpins $yg 1 $yp
        set y [expr {$yg + ([track_count $gtracks] - 1) * $::pitch + $::track_w / 2 + $::ring_gap}]
    }

    # guard ring: n-well ties around pfets, substrate ties around nfets
    set y2 [expr {$y + $::ring_w}]
    ring $x0 $y0 $x2 $y2 $tap $tcont
    if {$diff eq "pdiff"} {
        set e $::well_ext
        rect nwell [expr {$x0 - $e}] [expr {$y0 - $e}] [expr {$x2 + $e}] [expr {$y2 + $e}]
    }
    ring_tie [dict get $plan bulk] $x0 $x2 $tie
    return [list $x2 $y2]
}

# Segments come from the kit's generator, one cell for each size.
set res_cells {}
proc res_cell {w l} {
    if {![dict exists $::res_cells "$w $l"]} {
        set gen [format "sky130_fd_pr__res_high_po_%dp%02d" [expr {int($w)}] [expr {round(fmod($w, 1) * 100)}]]
        dict set ::res_cells "$w $l" [magic::gencell_makecell sky130::$gen w $w l $l guard 0]
    }
    return [dict get $::res_cells "$w $l"]
}

proc draw_res {name plan x0 y0 side} {
    set w [dict get $plan w]
    lassign [island_frame $plan $x0 $y0 $side $::res_gap] x2 dx y
    set tie ""
    foreach r [dict get $plan rows] {
        lassign $r segments bottom top
        if {$tie ne ""} { set y [tap_bar $x0 $x2 $y psd psc $::res_gap] }
        lassign [row_tracks $dx $bottom $top] bpins btracks tpins ttracks

        # bottom channel, segments, top channel; a segment's ends sit 0.175 in
        set yb [expr {$y + ([track_count $btracks] - 1) * $::pitch}]
        set ys [expr {$yb + 0.6}]
        set height 0.0
        foreach s $segments {
            lassign $s dev x l dy
            set x [expr {$x + $dx}]
            box values [snapped $x] [snapped [expr {$ys + $dy}]] [snapped $x] [snapped [expr {$ys + $dy}]]
            getcell [res_cell $w $l]
            set h [expr {([lindex [box values] 3] - [lindex [box values] 1]) * $::grid}]
            set height [expr {max($height, $h)}]
            lappend ::centres [list $name $dev [expr {$x + $w / 2.0}] [expr {$ys + $dy + $h / 2.0}]]
        }
        if {$tie eq ""} { set tie [expr {$ys + $height / 2.0}] }
        set ytop [expr {$ys + $height}]
        draw_channel $btracks $bpins $yb -1 [expr {$ys + 0.175}]
        set yt [expr {$ytop + 0.6}]
        draw_channel $ttracks $tpins $yt 1 [expr {$ytop - 0.175}]
        set y [expr {$yt + ([track_count $ttracks] - 1) * $::pitch + $::track_w / 2 + $::res_gap}]
    }
    set y2 [expr {$y + $::ring_w}]
    ring $x0 $y0 $x2 $y2 psd psc
    ring_tie [dict get $plan bulk] $x0 $x2 $tie
    return [list $x2 $y2]
}

# Capacitors stack up; each plate leaves on m4, the top plate above the capacitor,
# the bottom plate from its contact strip on the right, below it.
proc draw_mim {name plan x0 y0 side} {
    set y [expr {$y0 + 1.0}]
    set x2 $x0
    foreach c [dict get $plan caps] {
        lassign $c dev w l nets
        lassign $nets top bottom
        set cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $w l $l]
        box values [snapped $x0] [snapped $y] [snapped $x0] [snapped $y]
        getcell $cell
        lassign [lmap v [box values] {expr {$v * $::grid}}] bx1 by1 bx2 by2
        set x2 [expr {max($x2, $bx2)}]
        set ::edge [expr {$side eq "right" ? $bx2 + 0.3 : $bx1 - 0.3}]
        set xb [expr {$bx2 - 0.26}]
        rect m4 [expr {$xb - 0.2}] [expr {$by1 - 1.0}] [expr {$xb + 0.2}] [expr {$by1 + 1.0}]
        lappend ::spine_taps [list $bottom m4 $xb [expr {$by1 - 0.8}]]
        set xt [expr {($bx1 + $bx2) / 2.0 - 1.0}]
        rect m4 [expr {$xt - 0.3}] [expr {$by2 - 1.0}] [expr {$xt + 0.3}] [expr {$by2 + 1.0}]
        lappend ::spine_taps [list $top m4 $xt [expr {$by2 + 0.7}]]
        set y [expr {$by2 + 3.0}]
    }
    return [list $x2 [expr {$y - 1.0}]]
}

# ---- Build ----
set out build/layout
file mkdir $out
units internal
cellname create euplo_core_draw
load euplo_core_draw

set plans {}
foreach {name isl} $islands {
    lassign $isl bulk legend rows
    set type [device_type $legend]
    set kind [expr {[dict exists $mos_layers $type] ? "mos" : $type}]
    dict set plans $name [plan_$kind $name $bulk $legend $rows]
}
foreach pins $channels {
    foreach net [lsort -unique [lmap p $pins {lindex $p 0}]] { dict incr pins_of $net }
}

set spine_taps {}
set centres {}
set map [open $out/islands.txt w]
proc draw_column {names x0 side} {
    set y 0.0
    set xmax $x0
    foreach name $names {
        set plan [dict get $::plans $name]
        lassign [draw_[dict get $plan kind] $name $plan $x0 $y $side] x2 y2
        puts [format "island %-9s %6.2f x %6.2f um" $name [expr {$x2 - $x0}] [expr {$y2 - $y}]]
        puts $::map [list $name $x0 $y $x2 $y2]
        set xmax [expr {max($xmax, $x2)}]
        set y [expr {$y2 + $::island_gap}]
    }
    return [list $xmax [expr {$y - $::island_gap}]]
}
lassign [draw_column $left 0.0 right] xleft yleft

# ---- Spines ----
# One m3 spine a net between the two columns, as short as its taps allow, ordered by
# the share of its taps that come from the right column; a port's spine ends one
# micron above its last tap, with the port's label.
set nets [lsort [lmap n [dict keys $pins_of] {if {![spine_bound $n]} continue; set n}]]
set x [expr {$xleft + 2.0}]
lassign [draw_column $right [expr {$x + [llength $nets] * $spine_pitch + 2.0 - $spine_pitch}] left] xright yright
close $map
set shares [lmap net $nets {
    set from [lmap t $spine_taps {if {[lindex $t 0] ne $net} continue; expr {[lindex $t 2] > $xleft + 1.0}}]
    list $net [expr {double([tcl::mathop::+ {*}$from]) / [llength $from]}]
}]
foreach share [lsort -real -index 1 $shares] {
    dict set spine_x [lindex $share 0] $x
    set x [expr {$x + $spine_pitch}]
}

dict for {net x} $spine_x {
    set ys {}
    foreach t $spine_taps {
        lassign $t tnet layer xfrom y
        if {$tnet ne $net} continue
        lappend ys $y
        if {$layer eq "m2" && $xfrom < $x} {
            rect m2 $xfrom [expr {$y - $track_w / 2}] $x [expr {$y + $track_w / 2}]
            via2 $x $y
            continue
        }
        # the right column comes in on m4, clear of the left column's m2
        if {$layer eq "m2"} {
            via2 $xfrom $y
            set xfrom [expr {$xfrom - 0.8}]
            rect m3 $xfrom [expr {$y - 0.165}] [expr {$xfrom + 0.8}] [expr {$y + 0.165}]
            via3 $xfrom $y
        }
        rect m4 $xfrom [expr {$y - 0.15}] $x [expr {$y + 0.15}]
        via3 $x $y
    }
    if {$ys eq {}} { error "net $net reaches no spine" }
    set lo [expr {[tcl::mathfunc::min {*}$ys] - 0.3}]
    set hi [expr {[tcl::mathfunc::max {*}$ys] + 0.3}]
    if {$net in $ports} { set hi [expr {$hi + 1.0}] }
    rect m3 [expr {$x - $spine_w / 2}] $lo [expr {$x + $spine_w / 2}] $hi
    dict set spine_top $net $hi
}

# ---- Matching ----
# Report how far apart the centroids of each matched group's devices lie.
dict for {group members} $groups {
    set points {}
    foreach {island letters} $members {
        lassign [dict get $islands $island] bulk legend
        set wanted [lmap {ch dev} $legend {if {$letters ne "-" && $ch ni [split $letters ""]} continue; set dev}]
        foreach c $centres {
            lassign $c isl dev xc yc
            if {$isl eq $island && $dev in $wanted} { dict lappend points $dev [list $xc $yc] }
        }
    }
    set cents [dict values [dict map {dev pts} $points {
        set n [llength $pts]
        list [expr {[tcl::mathop::+ {*}[lmap p $pts {lindex $p 0}]] / $n}] \
             [expr {[tcl::mathop::+ {*}[lmap p $pts {lindex $p 1}]] / $n}]
    }]]
    set spread 0.0
    foreach a $cents {
        foreach b $cents {
            set spread [expr {max($spread, hypot([lindex $a 0] - [lindex $b 0], [lindex $a 1] - [lindex $b 1]))}]
        }
    }
    puts [format "matched %-8s %2d devices, centroids within %.3f um" $group [llength $cents] $spread]
    if {$spread > 0.01} { error "matched group $group is not common-centroid" }
}

# ---- Flatten, label the ports and the core's own nets, write ----
select top cell
flatten euplo_core
load euplo_core
set i 0
foreach net [concat $ports [lsort [dict keys $spine_x]]] {
    if {[string match *.* $net] || [info exists labelled($net)]} continue
    set labelled($net) 1
    set x [dict get $spine_x $net]
    set y [dict get $spine_top $net]
    box values [snapped [expr {$x - 0.2}]] [snapped [expr {$y - 0.6}]] [snapped [expr {$x + 0.2}]] [snapped [expr {$y - 0.2}]]
    label $net c m3
    if {$net in $ports} { port make [incr i] }
}
select top cell
lassign [lmap v [box values] {expr {$v * $grid}}] bx1 by1 bx2 by2
puts [format "euplo_core: %.2f x %.2f um, %.0f um2" [expr {$bx2 - $bx1}] [expr {$by2 - $by1}] [expr {($bx2 - $bx1) * ($by2 - $by1)}]]
set here [pwd]
cd $out
save euplo_core
gds write euplo_core
cd $here
quit -noprompt
