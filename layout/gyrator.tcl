# ----------------------------------------------------------------------
# gyrator.tcl  Magic layout of the gyrator block
# ----------------------------------------------------------------------
# Run from the output folder (make layout):
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc gyrator.tcl
# and it writes gyrator.gds there. Lengths are in um.

# ---------------------------------------------------------------- devices
# Each schematic device is drawn as `units` equal kit MOSFETs in parallel,
# each of `fingers` fingers, so one finger is w / (units * fingers) wide.
# The triode is 1.36 um in two fingers, since the generator centres a
# finger's width on the 5 nm grid and 0.675 um fingers come out 0.68 um.

#   device  model  w      l      units  fingers  drain   gate    source
set gm_term_devices {
    MPP     pmos   21     2      3      1        dp      vbp     vdd
    MPN     pmos   21     2      3      1        dn      vbp     vdd
    MQP     pmos   4      2      1      1        gp      vbp     vdd
    MQN     pmos   4      2      1      1        gn      vbp     vdd
    MFP     pmos   4      0.5    1      1        xp      vbs     dp
    MFN     pmos   4      0.5    1      1        xn      vbs     dn
    M1P     nmos   10     1      2      1        dp      inp     sp
    M1N     nmos   10     1      2      1        dn      inn     sn
    MGP     nmos   8      1      2      1        gp      gp      sp
    MGN     nmos   8      1      2      1        gn      gn      sn
    M3P     nmos   4      2      2      2        sp      xp      vss
    M3N     nmos   4      2      2      2        sn      xn      vss
    MXP     nmos   2      1      1      1        xp      xp      sp
    MXN     nmos   2      1      1      1        xn      xn      sn
    MSP     nmos   2      1      1      1        xp      vbn     vss
    MSN     nmos   2      1      1      1        xn      vbn     vss
    MR1     nmos   1.36   2.56   2      1        sp      vtune   sn
    MR2     nmos   1.36   2.56   2      1        sp      vtune   sn
    MOAP    pmos   5.95   2      1      1        pap     vbp     vdd
    MOAN    pmos   5.95   2      1      1        pan     vbp     vdd
    MMAP    pmos   2      2      1      1        pap     cmfba   vdd
    MMAN    pmos   2      2      1      1        pan     cmfba   vdd
    MKAP    pmos   16     1      1      2        oap     vbpc    pap
    MKAN    pmos   16     1      1      2        oan     vbpc    pan
    MCAP    nmos   16     1      1      2        oap     gp      cap
    MCAN    nmos   16     1      1      2        oan     gn      can
    M5AP    nmos   2      2      2      1        cap     xp      vss
    M5AN    nmos   2      2      2      1        can     xn      vss
    MOBP    pmos   5.95   2      1      1        pbp     vbp     vdd
    MOBN    pmos   5.95   2      1      1        pbn     vbp     vdd
    MMBP    pmos   2      2      1      1        pbp     cmfbb   vdd
    MMBN    pmos   2      2      1      1        pbn     cmfbb   vdd
    MKBP    pmos   16     1      1      2        obp     vbpc    pbp
    MKBN    pmos   16     1      1      2        obn     vbpc    pbn
    MCBP    nmos   8      1      1      1        obp     gp      cbp
    MCBN    nmos   8      1      1      1        obn     gn      cbn
    MNP     nmos   8      1      1      1        obp     gnp     ctp
    MNN     nmos   8      1      1      1        obn     gnn     ctn
    MTP     nmos   8      1      1      1        otp     gtp     ctp
    MTN     nmos   8      1      1      1        otn     gtn     ctn
    M5TP    nmos   1      2      1      1        ctp     xp      vss
    M5TN    nmos   1      2      1      1        ctn     xn      vss
    M5BP    nmos   1      2      1      1        cbp     xp      vss
    M5BN    nmos   1      2      1      1        cbn     xn      vss
    MIP     pmos   0.5    0.13   1      1        testb   test    vdd
    MIN     nmos   0.3    0.13   1      1        testb   test    vss
    MSNP    nmos   0.5    0.13   1      1        gp      testb   gnp
    MONP    nmos   0.5    0.13   1      1        gnp     test    vss
    MSTP    nmos   0.5    0.13   1      1        gp      test    gtp
    MOTP    nmos   0.5    0.13   1      1        gtp     testb   vss
    MSNN    nmos   0.5    0.13   1      1        gn      testb   gnn
    MONN    nmos   0.5    0.13   1      1        gnn     test    vss
    MSTN    nmos   0.5    0.13   1      1        gn      test    gtn
    MOTN    nmos   0.5    0.13   1      1        gtn     testb   vss
}

#   device  model  w      l      units  fingers  drain   gate    source
set cmfb_devices {
    MSP     nmos   8      0.5    2      1        sense   inp     tail_p
    MRP     nmos   8      0.5    2      1        out     vcm     tail_p
    MTP     nmos   2      2      1      1        tail_p  vbn     vss
    MSN     nmos   8      0.5    2      1        sense   inn     tail_n
    MRN     nmos   8      0.5    2      1        out     vcm     tail_n
    MTN     nmos   2      2      1      1        tail_n  vbn     vss
    MDO     pmos   4      2      1      1        out     out     vdd
    MDS     pmos   4      2      1      1        sense   sense   vdd
    MCS     pmos   4      2      1      1        catch   sense   vdd
    MCR     nmos   0.5    8      1      1        catch   vbn     vss
    MCP     pmos   1      1      1      1        inp     catch   vdd
    MCN     pmos   1      1      1      1        inn     catch   vdd
}

# ---------------------------------------------------------------- instances
# Cell pins that reach block nets; block-wide nets keep their names, and
# every other net becomes INSTANCE_NET.
set pin_map(xg1)  {inp n1p inn n1n oap nlp oan nln cmfba cmfbl obp n1n obn n1p
                   cmfbb cmfb1 otp n3n otn n3p}
set pin_map(xg3)  {inp n3p inn n3n oap nln oan nlp cmfba cmfbl obp n3n obn n3p
                   cmfbb cmfb3 otp n1n otn n1p}
set pin_map(xcml) {inp nlp inn nln out cmfbl}
set global_nets   {test vtune vcm vbp vbpc vbn vbs vdd vss}

set ports {n1p n1n n3p n3n nlp nln cmfb1 cmfb3 test vtune vcm vbp vbpc vbn vbs vdd vss}

# ---------------------------------------------------------------- rows
# Bottom to top. A token is INSTANCE/DEVICE with 1 for xg1, 3 for xg3 and
# c for xcml; d/DEVICE and dc/DEVICE are dummies of a gm_term or cmfb
# device's unit, tied to the rail of their well. Every unit keeps the
# schematic's finger width. A device of two or four fingers is split in
# two units and its group reads 1P 3P 1N 3N 3N 1N 3P 1P, so both cells
# and both sides share one centroid. MPP's three fingers take thirteen
# places around a centre dummy, each device's three summing to the same
# centroid. Single-finger devices stand in mirror order 1P 3P 3N 1N: a
# centroid for each pair would need narrower fingers, which shift the
# devices' currents.
#
# The triode pair opens both nfold and nsink, so its units stand in the
# same columns. Each triode device has one unit in each row at mirrored
# places, and all four share one centroid in x and y.
#
# The mirror copies stand in nsink with their masters, each copy unit
# beside a master unit. The group reads the same from both ends, so M3
# and M5A are centred. M5B and M5T of one cell and side are single fingers
# at mirrored places. Both feed output B in normal mode, so their sum keeps
# the centroid.
set rows {
    nswitch {d/MSNP 1/MIN 3/MIN 1/MSNP 3/MSNP 3/MSNN 1/MSNN 1/MONP 3/MONP 3/MONN 1/MONN
             1/MSTP 3/MSTP 3/MSTN 1/MSTN 1/MOTP 3/MOTP 3/MOTN 1/MOTN d/MSNP}
    ncasc  {d/MCAP 1/MCAP 3/MCAP 3/MCAN 1/MCAN d/MCAP
            d/MCBP 1/MCBP 3/MCBP 3/MCBN 1/MCBN 1/MNP 3/MNP 3/MNN 1/MNN
            1/MTP 3/MTP 3/MTN 1/MTN d/MCBP}
    nfold  {d/MR1 1/MR1 3/MR1 3/MR2 1/MR2 d/MR1
            d/MXP 1/MXP 3/MXP 3/MXN 1/MXN d/MXP d/MSP 1/MSP 3/MSP 3/MSN 1/MSN d/MSP}
    nsink  {d/MR1 1/MR2 3/MR2 3/MR1 1/MR1 d/MR1
            d/M3P 1/M3P 1/M5AP 3/M3P 3/M5AP 1/M3N 1/M5AN 3/M3N 3/M5AN
            1/M5BP 3/M5BP 1/M5BN 3/M5BN 3/M5TN 1/M5TN 3/M5TP 1/M5TP
            3/M5AN 3/M3N 1/M5AN 1/M3N 3/M5AP 3/M3P 1/M5AP 1/M3P d/M3P}
    ninput {d/M1P 1/M1P 3/M1P 1/M1N 3/M1N 3/M1N 1/M1N 3/M1P 1/M1P d/M1P
            d/MGP 1/MGP 3/MGP 1/MGN 3/MGN 3/MGN 1/MGN 3/MGP 1/MGP d/MGP}
    ncmfb  {dc/MSP c/MSP c/MRP c/MSN c/MRN c/MRN c/MSN c/MRP c/MSP dc/MSP
            dc/MTP c/MTP c/MTN dc/MTP dc/MCR c/MCR dc/MCR}
    pfold  {d/MQP 1/MQP 3/MQP 3/MQN 1/MQN d/MQP d/MFP 1/MFP 3/MFP 3/MFN 1/MFN d/MFP
            dc/MDO c/MDO c/MDS c/MCS dc/MDO dc/MCP c/MCP c/MCN dc/MCP}
    psource {d/MPP 1/MPP 3/MPP 1/MPN 3/MPN 1/MPN 3/MPN d/MPP 1/MPP 3/MPP 3/MPP 3/MPN 1/MPP 1/MPN d/MPP}
    pout   {d/MOAP 1/MOAP 3/MOAP 3/MOAN 1/MOAN 1/MOBP 3/MOBP 3/MOBN 1/MOBN d/MOAP
            d/MMAP 1/MMAP 3/MMAP 3/MMAN 1/MMAN 1/MMBP 3/MMBP 3/MMBN 1/MMBN d/MMAP}
    pcasc  {d/MKAP 1/MKAP 3/MKAP 3/MKAN 1/MKAN 1/MKBP 3/MKBP 3/MKBN 1/MKBN d/MKAP
            d/MIP 1/MIP 3/MIP d/MIP}
}

# ---------------------------------------------------------------- spines
# Vertical Metal4 columns, left to right, for every net that leaves one
# channel or is a port. A port's column runs to the nearer of the bottom
# and top edges, where it is labelled. Each vss entry is a shield column
# tied to every vss track it crosses; the shields and the quiet bias
# columns keep the ladder nodes and the common-mode lines apart.
set spines {
    vbn vcm vtune test vbs vbp vbpc
    vss n1p vss n1n vss n3p vss n3n vss
    cmfb1 vss cmfb3 vss cmfbl vss
    xg1_dp xg1_dn xg3_dp xg3_dn xg1_gp xg1_gn xg3_gp xg3_gn
    xg1_sp xg1_sn xg3_sp xg3_sn xg1_xp xg1_xn xg3_xp xg3_xn
    vss nlp vss
    xg1_pap xg1_pan xg3_pap xg3_pan xg1_pbp xg1_pbn xg3_pbp xg3_pbn
    xg1_cap xg1_can xg3_cap xg3_can
    vss nln vss
    xg1_cbp xg1_cbn xg3_cbp xg3_cbn xg1_ctp xg1_ctn xg3_ctp xg3_ctn
    xg1_gnp xg1_gnn xg3_gnp xg3_gnn xg1_gtp xg1_gtn xg3_gtp xg3_gtn
    xcml_sense xcml_catch xg1_testb xg3_testb
}

# ---------------------------------------------------------------- geometry
set unit_space    0.30   ;# Activ to Activ between units
set row_x0        2.40   ;# first unit
set track_pitch   0.60
set track_width   0.30
set stub_width    0.20
set spine_pitch   0.80
set spine_x0      2.70
set rail_width    0.60
set channel_edge  0.45   ;# unit to first track centre
set tap_height    1.00   ;# ntap strips 1 um wide
set block_margin  0.40

# CL: 4 x 2 units of 50 um, nlp and nln in a common-centroid pattern
# (top row to bottom), in a ring of 6 um dummies
set cap_side      50.0
set cap_gap       2.0
set dummy_side    6.0
set cap_rows      {{nlp nln} {nln nlp} {nln nlp} {nlp nln}}
set bus_width     3.0
set bus_offset    12.5   ;# TopMetal2 buses above and below a row's centre

# ---------------------------------------------------------------- drawing helpers
proc um {value} { return [format %.3fum [expr {round($value * 200.0) / 200.0}]] }

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc hwire {layer x1 x2 y width} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $h}] [expr {$y - $h}] [expr {max($x1, $x2) + $h}] [expr {$y + $h}]
}

proc vwire {layer x y1 y2 width} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y1, $y2) - $h}] [expr {$x + $h}] [expr {max($y1, $y2) + $h}]
}

# Via N joins metal N and N+1: a 0.2 um cut area on 0.3 um pads, or
# larger pads where the via sits in a stack and the pad is all the metal.
proc via {n x y {pad 0.30}} {
    set metals {- m1 m2 m3 m4 m5}
    set h [expr {$pad / 2.0}]
    rect [lindex $metals $n] [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    rect [lindex $metals [expr {$n + 1}]] [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    rect via$n [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc label_port {name layer x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
    port make
}

# ---------------------------------------------------------------- device table
proc read_table {instances table} {
    global device
    foreach {name model w l units fingers drain gate source} $table {
        foreach instance $instances {
            set device($instance/$name) [list $model $w $l $units $fingers $drain $gate $source]
        }
    }
}
read_table {1 3 d} $gm_term_devices
read_table {c dc} $cmfb_devices

proc block_net {instance net} {
    global pin_map global_nets
    set cell [dict get {1 xg1 3 xg3 c xcml} $instance]
    if {[dict exists $pin_map($cell) $net]} { return [dict get $pin_map($cell) $net] }
    if {$net in $global_nets} { return $net }
    return ${cell}_$net
}

# ---------------------------------------------------------------- units
# One kit cell for each unit shape, drawn once in a scratch cell and then
# placed with getcell. Terminal places come from the generator's labels.
proc unit_cell {model finger l fingers} {
    global unit
    set key $model/$finger/$l/$fingers
    if {[info exists unit($key)]} { return $key }
    set name unit[array size unit]
    # Under 0.42 um the generator's own vias and gate contact crowd the
    # drain and source Metal1, so short units get no vias and a gate
    # contact 0.08 um farther out, and their terminals escape on Metal1.
    set escape [expr {$l < 0.42}]
    set vias [expr {$escape ? {viasrc 0 viadrn 0 viagate 0 gate_to_polycont 0.30} : {}}]
    load scratch
    box 0um 0um 0um 0um
    magic::gencell sg13g2::sg13_lv_$model $name w $finger l $l nf $fingers botc 0 {*}$vias
    set def [instance list celldef $name]
    load $def
    select top cell
    set bbox [box values]
    set x0 [lindex $bbox 0]
    set y0 [lindex $bbox 1]
    set labels [expr {$fingers == 1 ? {D S G} : {D0 S1 G0 G1}}]
    foreach name $labels {
        findlabel $name
        set b [box values]
        dict set terminals $name [list [expr {[lindex $b 0] - $x0}] [expr {[lindex $b 1] - $y0}]]
    }
    # nwell around a pmos unit reaches 0.31 um past its Activ
    set well [expr {$model eq "pmos" ? 0.31 : 0.0}]
    set unit($key) [dict create def $def terminals $terminals well $well escape $escape finger $finger \
        width [expr {[lindex $bbox 2] - $x0 - 2 * $well}] height [expr {[lindex $bbox 3] - $y0}]]
    return $key
}

# ---------------------------------------------------------------- place rows
load gyrator
set count [dict create]
set y $block_margin
set row_right 0.0

foreach {row tokens} $rows {
    # unit shapes and row extent
    set keys {}
    set height 0.0
    set x $row_x0
    foreach token $tokens {
        lassign $device($token) model w l units fingers
        set key [unit_cell $model [expr {double($w) / ($units * $fingers)}] $l $fingers]
        lappend keys $key
        set height [expr {max($height, [dict get $unit($key) height])}]
        set x [expr {$x + [dict get $unit($key) width] + $unit_space}]
        if {![string match d* $token]} { dict incr count $token }
    }
    set row_right [expr {max($row_right, $x)}]
    dict set row_info $row [dict create tokens $tokens keys $keys height $height]
}

# every unit of every device is placed exactly once
foreach {token spec} [array get device] {
    if {[string match d* $token]} continue
    set units [lindex $spec 3]
    set placed_units [expr {[dict exists $count $token] ? [dict get $count $token] : 0}]
    if {$placed_units != $units} {
        error "device $token: $placed_units units placed, $units in the table"
    }
}

set rail_left  [expr {$rail_width / 2.0 + 0.2}]
set rail_left2 [expr {$rail_left + $rail_width + 0.3}]
set region_right [expr {$row_right + 2.4}]
set rail_right2 [expr {$region_right - $rail_width / 2.0 - 0.2}]
set rail_right  [expr {$rail_right2 - $rail_width - 0.3}]
set rails(vss) [list $rail_left $rail_right2]
set rails(vdd) [list $rail_left2 $rail_right]

# ---------------------------------------------------------------- terminals and channels
# A row of units has a gate channel above and a drain-source channel below;
# every terminal drops straight to its net's Metal3 track on a Metal2 stub.
proc terminals_of {token key x y} {
    global device unit
    lassign $device($token) model w l units fingers drain gate source
    if {[string match d* $token]} {
        set rail [expr {$model eq "pmos" ? "vdd" : "vss"}]
        lassign [list $rail $rail $rail] drain gate source
    } else {
        set instance [lindex [split $token /] 0]
        set drain  [block_net $instance $drain]
        set gate   [block_net $instance $gate]
        set source [block_net $instance $source]
    }
    set t [dict get $unit($key) terminals]
    set x0 [expr {$x - [dict get $unit($key) well]}]
    set result {}
    if {[dict get $unit($key) escape]} {
        # drain and source leave below the Activ, the gate above its contact
        set down [expr {[dict get $unit($key) finger] / 2.0 + 0.35}]
        foreach {name net kind step} [list D $drain sd -$down S $source sd -$down G $gate g 0.5] {
            lassign [dict get $t $name] tx ty
            set tx [expr {$x0 + $tx}]
            set ty [expr {$y + $ty}]
            lappend result [list $kind $net $tx [expr {$ty + $step}] $ty]
        }
    } elseif {$fingers == 1} {
        foreach {name net kind} [list D $drain sd S $source sd G $gate g] {
            lassign [dict get $t $name] tx ty
            lappend result [list $kind $net [expr {$x0 + $tx}] [expr {$y + $ty}]]
        }
    } else {
        lassign [dict get $t D0] dx dy
        lassign [dict get $t S1] sx sy
        lappend result [list sd $drain [expr {$x0 + $dx}] [expr {$y + $dy}]]
        lappend result [list sd $source [expr {$x0 + $sx}] [expr {$y + $sy}]]
        lappend result [list sd $drain [expr {$x0 + 2 * $sx - $dx}] [expr {$y + $dy}]]
        foreach name {G0 G1} {
            lassign [dict get $t $name] gx gy
            lappend result [list g $gate [expr {$x0 + $gx}] [expr {$y + $gy}]]
        }
    }
    return $result
}

proc ordered_nets {nets} {
    global spines
    set rails {}
    set listed {}
    set local {}
    foreach net [lsort -unique $nets] {
        if {$net in {vdd vss}} {
            lappend rails $net
        } elseif {$net in $spines} {
            lappend listed [list [lsearch $spines $net] $net]
        } else {
            lappend local $net
        }
    }
    set result $rails
    foreach item [lsort -integer -index 0 $listed] { lappend result [lindex $item 1] }
    return [concat $result $local]
}

load gyrator
set channels {}     ;# per channel and net: {net xmin xmax track}
set taps {}
set wells {}
foreach {row tokens} $rows {
    set info [dict get $row_info $row]
    set keys [dict get $info keys]
    set is_pmos [string match p* $row]

    # terminals of the row, placed at a provisional y of 0
    set terms {}
    set x $row_x0
    foreach token $tokens key $keys {
        foreach term [terminals_of $token $key $x 0.0] { lappend terms $term }
        set x [expr {$x + [dict get $unit($key) width] + $unit_space}]
    }
    set sd_nets {}
    set gate_nets {}
    foreach term $terms {
        if {[lindex $term 0] eq "sd"} { lappend sd_nets [lindex $term 1] } else { lappend gate_nets [lindex $term 1] }
    }
    set sd_nets [ordered_nets $sd_nets]
    set gate_nets [ordered_nets $gate_nets]

    # tap, then the drain-source channel, the units and the gate channel
    set tap_y [expr {$y + $tap_height / 2.0}]
    lappend taps [list $tap_y $is_pmos]
    set y [expr {$y + $tap_height + 0.4}]
    set sd_track {}
    set n [llength $sd_nets]
    foreach net $sd_nets {
        incr n -1
        dict set sd_track $net [expr {$y + $track_width / 2.0 + $n * $track_pitch}]
    }
    set y [expr {$y + [llength $sd_nets] * $track_pitch + $channel_edge}]
    set unit_y $y
    set y [expr {$y + [dict get $info height] + $channel_edge}]
    set gate_track {}
    set n 0
    foreach net $gate_nets {
        dict set gate_track $net [expr {$y + $track_width / 2.0 + $n * $track_pitch}]
        incr n
    }
    set y [expr {$y + [llength $gate_nets] * $track_pitch + 0.1}]
    if {$is_pmos} { lappend wells $tap_y $y }
    puts [format "row %-8s units %2d  drain-source tracks %2d  gate tracks %2d  height %6.2f" \
        $row [llength $tokens] [llength $sd_nets] [llength $gate_nets] [expr {$y - $tap_y + $tap_height / 2.0}]]

    # units and stubs
    set x $row_x0
    set extent [dict create]
    foreach token $tokens key $keys {
        set def [dict get $unit($key) def]
        set well [dict get $unit($key) well]
        box values [um [expr {$x - $well}]] [um $unit_y] [um [expr {$x - $well}]] [um $unit_y]
        getcell $def
        foreach term [terminals_of $token $key $x $unit_y] {
            lassign $term kind net tx ty from
            if {$from ne ""} {
                vwire m1 $tx $from $ty 0.26
                via 1 $tx $ty
            }
            set track [dict get [expr {$kind eq "sd" ? $sd_track : $gate_track}] $net]
            vwire m2 $tx $ty $track $stub_width
            via 2 $tx $track
            set k $row/$kind/$net
            if {[dict exists $extent $k]} {
                lassign [dict get $extent $k] lo hi
                dict set extent $k [list [expr {min($lo, $tx)}] [expr {max($hi, $tx)}] $track]
            } else {
                dict set extent $k [list $tx $tx $track]
            }
        }
        set x [expr {$x + [dict get $unit($key) width] + $unit_space}]
    }
    dict for {k v} $extent { lappend channels [concat [lindex [split $k /] 2] $v] }
}
# one more tap strip above the top row, whose tallest units lie farther
# than LU.a's 20 um from the strip below them
set tap_y [expr {$y + 0.3 + $tap_height / 2.0}]
lappend taps [list $tap_y $is_pmos]
if {$is_pmos} { lappend wells [expr {$tap_y + $tap_height / 2.0 + 0.4}] }
set y [expr {$tap_y + $tap_height / 2.0}]
set region_top [expr {$y + $block_margin}]

# ---------------------------------------------------------------- spines and tracks
set spine_x [dict create]
set shields {}
set i 0
foreach net $spines {
    set x [expr {$spine_x0 + $i * $spine_pitch}]
    if {$net eq "vss"} { lappend shields $x } else { dict set spine_x $net $x }
    incr i
}

# nets in one channel only and not a port need no spine
set spans [dict create]
foreach channel $channels {
    lassign $channel net lo hi track
    dict lappend spans $net $track
}
dict for {net tracks} $spans {
    if {$net in {vdd vss}} continue
    set needed [expr {[llength $tracks] > 1 || $net in $ports}]
    if {$needed && ![dict exists $spine_x $net]} { error "net $net needs a spine" }
    if {!$needed && [dict exists $spine_x $net]} { error "net $net is listed as a spine but stays in one channel" }
}

foreach channel $channels {
    lassign $channel net lo hi track
    if {$net in {vdd vss}} {
        lassign $rails($net) left right
        hwire m3 $left $right $track $track_width
        via 3 $left $track
        via 3 $right $track
    } elseif {[dict exists $spine_x $net]} {
        set sx [dict get $spine_x $net]
        hwire m3 [expr {min($lo, $sx)}] [expr {max($hi, $sx)}] $track $track_width
        via 3 $sx $track
    } else {
        hwire m3 $lo $hi $track $track_width
    }
}

dict for {net x} $spine_x {
    set tracks [dict get $spans $net]
    set lo [tcl::mathfunc::min {*}$tracks]
    set hi [tcl::mathfunc::max {*}$tracks]
    set spine_end($net) [list $lo $hi]
    if {$net in $ports} {
        set exit($net) [expr {$lo + $hi > $region_top ? "top" : "bottom"}]
    }
}

# ---------------------------------------------------------------- taps and wells
foreach tap $taps {
    lassign $tap ty is_pmos
    set x1 [expr {$rail_left - 0.3}]
    set x2 [expr {$region_right - 0.5}]
    if {$is_pmos} {
        rect nsd $x1 [expr {$ty - $tap_height / 2.0}] $x2 [expr {$ty + $tap_height / 2.0}]
        rect nsc [expr {$x1 + 0.07}] [expr {$ty - 0.08}] [expr {$x2 - 0.07}] [expr {$ty + 0.08}]
        set rail vdd
    } else {
        rect psd $x1 [expr {$ty - 0.15}] $x2 [expr {$ty + 0.15}]
        rect psc [expr {$x1 + 0.07}] [expr {$ty - 0.08}] [expr {$x2 - 0.07}] [expr {$ty + 0.08}]
        set rail vss
    }
    rect m1 [expr {$x1 + 0.02}] [expr {$ty - 0.2}] [expr {$x2 - 0.02}] [expr {$ty + 0.2}]
    foreach rx $rails($rail) {
        via 1 $rx $ty 0.40
        via 2 $rx $ty 0.40
        via 3 $rx $ty 0.40
    }
}
set well_lo [tcl::mathfunc::min {*}$wells]
set well_hi [tcl::mathfunc::max {*}$wells]
rect nwell [expr {$rail_left - 0.7}] [expr {$well_lo - $tap_height / 2.0 - 0.4}] [expr {$region_right - 0.1}] $well_hi

# ---------------------------------------------------------------- capacitor array
set cap_x0 [expr {$region_right + 3.0}]
set cap_y0 0.0
set cap_pitch [expr {$cap_side + $cap_gap}]
set frame 3.0     ;# Metal5 frame past the outer dummies, for their ties
set mim_x0 [expr {$cap_x0 + $frame}]
set mim_y0 [expr {$cap_y0 + $frame}]
set act_x0 [expr {$mim_x0 + $dummy_side + $cap_gap}]
set act_y0 [expr {$mim_y0 + $dummy_side + $cap_gap}]
set columns [llength [lindex $cap_rows 0]]
set cap_rows_n [llength $cap_rows]
set act_x1 [expr {$act_x0 + $columns * $cap_pitch - $cap_gap}]
set act_y1 [expr {$act_y0 + $cap_rows_n * $cap_pitch - $cap_gap}]
set mim_x1 [expr {$act_x1 + $cap_gap + $dummy_side}]
set mim_y1 [expr {$act_y1 + $cap_gap + $dummy_side}]
set cap_x1 [expr {$mim_x1 + $frame}]
set cap_y1 [expr {$mim_y1 + $frame}]

proc mim {w l x y} {
    # x y is the lower left corner of the MIM
    global mim_cell
    set key $w/$l
    if {![info exists mim_cell($key)]} {
        set name mim[array size mim_cell]
        load scratch
        box 0um 0um 0um 0um
        magic::gencell sg13g2::cap_cmim $name w $w l $l wmax 75 lmax 75
        set mim_cell($key) [instance list celldef $name]
    }
    load gyrator
    # the generator's bottom plate reaches 0.6 um past the MIM
    box values [um [expr {$x - 0.6}]] [um [expr {$y - 0.6}]] [um [expr {$x - 0.6}]] [um [expr {$y - 0.6}]]
    getcell $mim_cell($key)
}

load gyrator
rect m5 $cap_x0 $cap_y0 $cap_x1 $cap_y1

# active units
set r 0
foreach row_nets [lreverse $cap_rows] {
    set c 0
    foreach net $row_nets {
        mim $cap_side $cap_side [expr {$act_x0 + $c * $cap_pitch}] [expr {$act_y0 + $r * $cap_pitch}]
        incr c
    }
    incr r
}

# dummy ring, each tied by a TopMetal1 tab and TopVia1 to the frame
set xs [list $mim_x0]
for {set c 0} {$c < $columns} {incr c} { lappend xs [expr {$act_x0 + $c * $cap_pitch}] }
lappend xs [expr {$act_x1 + $cap_gap}]
set ys [list $mim_y0]
for {set r 0} {$r < $cap_rows_n} {incr r} { lappend ys [expr {$act_y0 + $r * $cap_pitch}] }
lappend ys [expr {$act_y1 + $cap_gap}]
set last_x [expr {[llength $xs] - 1}]
set last_y [expr {[llength $ys] - 1}]
for {set i 0} {$i <= $last_x} {incr i} {
    for {set j 0} {$j <= $last_y} {incr j} {
        set edge_x [expr {$i == 0 || $i == $last_x}]
        set edge_y [expr {$j == 0 || $j == $last_y}]
        if {!$edge_x && !$edge_y} continue
        set w [expr {$edge_x ? $dummy_side : $cap_side}]
        set l [expr {$edge_y ? $dummy_side : $cap_side}]
        set x [lindex $xs $i]
        set yy [lindex $ys $j]
        mim $w $l $x $yy
        # tab outwards, away from the array
        set cx [expr {$x + $w / 2.0}]
        set cy [expr {$yy + $l / 2.0}]
        if {$i == 0} {
            set tx [expr {$x - 2.0}]; set ty $cy
            rect m6 [expr {$x - 3.0}] [expr {$cy - 1.0}] [expr {$x + 1.0}] [expr {$cy + 1.0}]
        } elseif {$i == $last_x} {
            set tx [expr {$x + $w + 2.0}]; set ty $cy
            rect m6 [expr {$x + $w - 1.0}] [expr {$cy - 1.0}] [expr {$x + $w + 3.0}] [expr {$cy + 1.0}]
        } elseif {$j == 0} {
            set tx $cx; set ty [expr {$yy - 2.0}]
            rect m6 [expr {$cx - 1.0}] [expr {$yy - 3.0}] [expr {$cx + 1.0}] [expr {$yy + 1.0}]
        } else {
            set tx $cx; set ty [expr {$yy + $l + 2.0}]
            rect m6 [expr {$cx - 1.0}] [expr {$yy + $l - 1.0}] [expr {$cx + 1.0}] [expr {$yy + $l + 3.0}]
        }
        rect via5 [expr {$tx - 0.45}] [expr {$ty - 0.45}] [expr {$tx + 0.45}] [expr {$ty + 0.45}]
    }
}

# TopMetal2 buses: in each row one bus for each net, landing on its own
# unit, run left to the net's spine and stack down to Metal4 there
proc tm2_via {x y} {
    rect via6 [expr {$x - 0.95}] [expr {$y - 0.95}] [expr {$x + 0.95}] [expr {$y + 0.95}]
}
set r 0
foreach row_nets [lreverse $cap_rows] {
    set centre [expr {$act_y0 + $r * $cap_pitch + $cap_side / 2.0}]
    set c 0
    foreach net $row_nets {
        set side [expr {($r + $c) % 2 == 0 ? 1 : -1}]
        set by [expr {$centre + $side * $bus_offset}]
        set ux [expr {$act_x0 + $c * $cap_pitch + $cap_side / 2.0}]
        foreach dx {-12.5 12.5} { tm2_via [expr {$ux + $dx}] $by }
        set bx [dict get $spine_x $net]
        hwire m7 $bx [expr {$ux + 12.5}] $by $bus_width
        tm2_via $bx $by
        rect m6 [expr {$bx - 1.0}] [expr {$by - 1.0}] [expr {$bx + 1.0}] [expr {$by + 1.0}]
        rect via5 [expr {$bx - 0.45}] [expr {$by - 0.45}] [expr {$bx + 0.45}] [expr {$by + 0.45}]
        rect m5 [expr {$bx - 0.5}] [expr {$by - 0.5}] [expr {$bx + 0.5}] [expr {$by + 0.5}]
        via 4 $bx $by
        lassign $spine_end($net) s_lo s_hi
        set spine_end($net) [list [expr {min($s_lo, $by)}] [expr {max($s_hi, $by)}]]
        incr c
    }
    incr r
}

# ---------------------------------------------------------------- draw spines and rails
set rail_top [expr {max($region_top, $cap_y1)}]
set half [expr {$track_width / 2.0}]
dict for {net x} $spine_x {
    lassign $spine_end($net) lo hi
    if {[info exists exit($net)]} {
        if {$exit($net) eq "top"} { set hi [expr {$rail_top - $half}] } else { set lo $half }
    }
    vwire m4 $x $lo $hi $track_width
}
foreach x $shields {
    vwire m4 $x $half [expr {$region_top - $half}] $track_width
    foreach channel $channels {
        lassign $channel net lo hi track
        if {$net eq "vss"} { via 3 $x $track }
    }
}
foreach net {vss vdd} {
    foreach x $rails($net) {
        rect m4 [expr {$x - $rail_width / 2.0}] 0.0 [expr {$x + $rail_width / 2.0}] $rail_top
    }
}

# Metal5 straps from the right vss rail to the capacitor frame
set vss_right [lindex $rails(vss) 1]
foreach sy [list 2.0 [expr {$cap_y1 - 2.0}]] {
    rect m5 [expr {$vss_right - 0.5}] [expr {$sy - 1.0}] $cap_x0 [expr {$sy + 1.0}]
    via 4 $vss_right $sy
}

# ---------------------------------------------------------------- ports
foreach net $ports {
    if {$net in {vdd vss}} {
        label_port $net m4 [lindex $rails($net) 0] 0.5
    } else {
        set ly [expr {$exit($net) eq "top" ? $rail_top - 0.3 : 0.3}]
        label_port $net m4 [dict get $spine_x $net] $ly
    }
}

# ---------------------------------------------------------------- write
select top cell
gds write gyrator
puts "gyrator: wrote gyrator.gds, [format %.2f $cap_x1] x [format %.2f $rail_top] um"
quit -noprompt
