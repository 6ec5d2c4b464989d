# ---------------------------------------------------------------------------
# atten_cells.tcl  drawn attenuator core, seven cells in line order
# ---------------------------------------------------------------------------
drc off
snap internal

# leaf netlists and output GDS, relative to the run folder (make layout)
set netdir [expr {[info exists env(ATTEN_NETLISTS)] ? $env(ATTEN_NETLISTS) : "../xschem"}]
set gdsout [expr {[info exists env(ATTEN_GDS)] ? $env(ATTEN_GDS) : "atten_cells.gds"}]
set corenet [expr {[info exists env(ATTEN_CORE)] ? $env(ATTEN_CORE) : "../../spice/atten_core.spice"}]
set line   {att_pi8 att_t4 att_st05 att_t2 att_st1 att_pi8 att_pi8}

# ===========================================================================
# Geometry helpers (microns, snapped to the 5 nm grid)
# ===========================================================================

proc s {v} { return [format %.3f [expr {round($v * 200.0) / 200.0}]] }

proc rect {layer x1 y1 x2 y2} {
    box values [s $x1]um [s $y1]um [s $x2]um [s $y2]um
    paint $layer
}

# square-ish cut region centred on a point
proc cut {layer x y wx wy} {
    rect $layer [expr {$x - $wx / 2.0}] [expr {$y - $wy / 2.0}] \
                [expr {$x + $wx / 2.0}] [expr {$y + $wy / 2.0}]
}

proc inst_bbox {inst} {
    select clear
    select cell $inst
    set b [box values]
    select clear
    return $b
}

# Place a generated device or a cell with its lower left corner at x y.
# Bounding box of the cell being edited.
proc top_box {} {
    select top cell
    set bb [box values]
    select clear
    return $bb
}

proc place_at {inst x y} {
    set b [inst_bbox $inst]
    set dx [expr {$x - [lindex $b 0]}]
    set dy [expr {$y - [lindex $b 1]}]
    select clear
    select cell $inst
    if {$dx > 1e-4} { move e [s $dx]um } elseif {$dx < -1e-4} { move w [s [expr {-$dx}]]um }
    if {$dy > 1e-4} { move n [s $dy]um } elseif {$dy < -1e-4} { move s [s [expr {-$dy}]]um }
    select clear
    return [inst_bbox $inst]
}

proc gen {device inst x y rotate args} {
    box values [s $x]um [s $y]um [s $x]um [s $y]um
    magic::gencell sg13g2::$device $inst {*}$args
    if {$rotate} {
        select clear
        select cell $inst
        rotate 90
        select clear
    }
    return [place_at $inst $x $y]
}

proc use_cell {cell inst x y} {
    box values [s $x]um [s $y]um [s $x]um [s $y]um
    getcell $cell
    identify $inst
    select clear
    return [place_at $inst $x $y]
}

proc port_label {name layer x y index} {
    cut $layer $x $y 0.4 0.4
    box values [s $x]um [s $y]um [s $x]um [s $y]um
    label $name c $layer
    port make $index
}

# Kit wiring resistance (ohm a square, ohm a cut) of the variants of its Magic
# extraction file: high (hrhc, the wcs values), typical (the default variant)
# and low (lrhc). ATTEN_WIRING picks one, high unless set; the drawing is the
# same for each, and only the resistance table follows it.
set wiring [expr {[info exists env(ATTEN_WIRING)] ? $env(ATTEN_WIRING) : "high"}]
set kitsheet(high)    {metal1 0.135 metal2 0.103 metal3 0.103 metal4 0.103 metal5 0.103 metal6 0.021 metal7 0.015}
set kitsheet(typical) {metal1 0.110 metal2 0.088 metal3 0.088 metal4 0.088 metal5 0.088 metal6 0.018 metal7 0.011}
set kitsheet(low)     {metal1 0.085 metal2 0.073 metal3 0.073 metal4 0.073 metal5 0.073 metal6 0.015 metal7 0.007}
set kitcut(high)      {ndiffc 22.0 pc 20.0 via1 20.0 via2 20.0 via3 20.0 via4 20.0 via5 4.0 via6 2.2}
set kitcut(typical)   {ndiffc 17.0 pc 15.0 via1 9.0 via2 9.0 via3 9.0 via4 9.0 via5 2.2 via6 1.1}
set kitcut(low)       {ndiffc 8.0 pc 8.0 via1 5.0 via2 5.0 via3 5.0 via4 5.0 via5 1.0 via6 0.5}
if {![info exists kitsheet($wiring)]} { error "ATTEN_WIRING $wiring is none of high, typical and low" }
array set sheet $kitsheet($wiring)
array set cutres $kitcut($wiring)

# cut size, spacing and border of Magic's GDS output
array set cutrule {
    ndiffc {0.16 0.18 0.0}
    via1   {0.19 0.22 0.005}
    via2   {0.19 0.22 0.005}
    via3   {0.19 0.22 0.005}
    via4   {0.19 0.22 0.005}
    via5   {0.42 0.42 0.1}
    via6   {0.9  1.06 0.5}
}

# least side of an array with the wider spacing, and that spacing
array set largerule {
    ndiffc {1.51 0.20}
    via1   {1.42 0.29}
    via2   {1.42 0.29}
    via3   {1.42 0.29}
    via4   {1.42 0.29}
}

proc cut_count {layer wx wy} {
    global cutrule largerule
    lassign $cutrule($layer) size space border
    # Magic spaces the cuts wider where the array fills a large square.
    if {[info exists largerule($layer)]} {
        lassign $largerule($layer) side wide
        if {min($wx, $wy) >= $side} { set space $wide }
    }
    set n 1
    foreach w [list $wx $wy] {
        set n [expr {$n * max(0, int(floor(($w - 2.0 * $border + $space + 1e-6) / ($size + $space))))}]
    }
    return $n
}

proc cut_ohms {layer count} {
    global cutres
    if {$count < 1} { error "no $layer cut where one is needed" }
    return [expr {$cutres($layer) / double($count)}]
}

proc wire_ohms {layer length width} {
    global sheet
    return [expr {$sheet($layer) * max(0.0, $length) / $width}]
}

# ===========================================================================
# Inductance of drawn lines (pH, microns)
# ===========================================================================

proc bar_ph {length width thick} {
    if {$length <= 0.0} { return 0.0 }
    set sum [expr {$width + $thick}]
    return [expr {0.2 * $length * (log(2.0 * $length / $sum) + 0.5 + 0.2235 * $sum / $length)}]
}

# kit capacitance (typical) of undrawn TopMetal1 of a given width, fF
proc metal6_ff {length width} {
    return [expr {max(0.0, $length) * ($width * 5.649 + 2.0 * 37.383) * 1e-3}]
}

# via array over a region, returning its cut count
proc cuts {layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    return [cut_count $layer [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
}

# via stack from metal1 up to metal3 at one point
proc stack13 {x y} {
    cut metal1 $x $y 0.4 0.4
    cut via1 $x $y 0.2 0.2
    cut metal2 $x $y 0.4 0.4
    cut via2 $x $y 0.2 0.2
    cut metal3 $x $y 0.4 0.4
}

# ===========================================================================
# Netlist reading
# ===========================================================================

proc to_um {value} {
    set value [string trim $value "'"]
    if {[regexp {^([-0-9.eE+]+)([munpf]?)$} $value -> num suffix]} {
        switch -- $suffix {
            m { return [expr {$num * 1e3}] }
            u { return [expr {$num * 1.0}] }
            n { return [expr {$num * 1e-3}] }
            p { return [expr {$num * 1e-6}] }
            default { return [expr {$num * 1e6}] }
        }
    }
    error "unreadable size $value"
}

proc params {words} {
    set result [dict create]
    foreach word $words {
        if {[regexp {^([A-Za-z_]+)=(.*)$} $word -> key value]} { dict set result $key $value }
    }
    return $result
}

# .param values of the core netlist, in pH
proc core_params {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    set values [dict create]
    foreach text [split [string map {"\n+" " "} $text] "\n"] {
        if {![regexp -nocase {^\s*\.param\s+(.*)$} $text -> rest]} continue
        foreach {- name value} [regexp -all -inline {([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)} $rest] {
            if {![regexp -nocase {^([0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)([pn]?)$} $value -> number unit]} {
                error "unreadable .param $name=$value in $path"
            }
            set scale [dict get {p 1.0 n 1000.0 {} 1e12} [string tolower $unit]]
            dict set values [string tolower $name] [expr {$number * $scale}]
        }
    }
    return $values
}

# Elements of one leaf subcircuit, and swstack's resistor lengths as Tcl expressions of ng.
proc read_leaf {cell} {
    global netdir
    set path [file join $netdir $cell.spice]
    set handle [open $path]
    set lines [split [string map {"\n+" " "} [read $handle]] "\n"]
    close $handle

    set elements {}
    set stack {}
    set where ""
    foreach text $lines {
        set words [regexp -all -inline {\S+} $text]
        if {[llength $words] == 0 || [string index [lindex $words 0] 0] eq "*"} continue
        set head [string tolower [lindex $words 0]]
        if {$head eq ".subckt"} { set where [lindex $words 1]; continue }
        if {$head eq ".ends"} { set where ""; continue }
        if {$where eq $cell && [string index $head 0] eq "x"} {
            set model ""
            set nodes {}
            foreach word [lrange $words 1 end] {
                if {[string first "=" $word] >= 0} break
                lappend nodes $word
            }
            set model [lindex $nodes end]
            set nodes [lrange $nodes 0 end-1]
            lappend elements [list [lindex $words 0] $model $nodes [params $words]]
        } elseif {$where eq "swstack" && [string index $head 0] eq "x"} {
            set p [params $words]
            if {[string match -nocase "xr*" $head]} {
                dict set stack [string toupper [lindex $words 0]] \
                    [list [dict get $p w] [string trim [dict get $p l] "'"]]
            }
        }
    }
    if {[llength $elements] == 0} { error "no elements of $cell in $path" }
    return [list $elements $stack]
}

# Length in microns of one swstack resistor at a given ng.
proc stack_length {stack name ng} {
    set expression [lindex [dict get $stack $name] 1]
    set expression [regsub -all {\mng\M} $expression "($ng)"]
    return [expr {[expr $expression] * 1e6}]
}

# ===========================================================================
# swstack: two series devices drawn as one device of 2*ng fingers
# ===========================================================================
# Diffusion strips run d mid s mid d ..., so every inner strip is shared by a
# finger of each device. Fingers next to a d strip form the first device (g1,
# poly bus on top) and fingers next to an s strip the second (g2, bus below).

set stack_pins [dict create]

proc draw_swstack {w ng lgate lds wgate wds role} {
    global stack_pins
    set name [string map {. p} "swstack_w${w}_ng${ng}_$role"]
    if {[dict exists $stack_pins $name]} { return $name }

    # The generator's contacts, short and centred, serve the inner node only.
    # The device is flattened, and the d and s strips trade their centre
    # contact for a column that runs from their own edge to the far band's
    # edge, so only the short inner contacts face a terminal's metal1 across
    # a finger.
    set coverage 0.2
    set pitch 0.51
    set fingers [expr {2 * $ng}]
    set wf [expr {round($w / $ng * 100.0) / 100.0}]
    set h [expr {$wf / 2.0}]
    set xd [expr {$ng * $pitch + 0.15}]

    load $name
    set b [gen sg13_lv_nmos mos 0 0 0 w $wf l 0.13 nf $fingers topc 0 botc 0 guard 0 \
               viasrc 0 viadrn 0 diffcov [expr {round($coverage * 100)}]]
    set cx [expr {([lindex $b 0] + [lindex $b 2]) / 2.0}]
    set cy [expr {([lindex $b 1] + [lindex $b 3]) / 2.0}]
    # the device is re-centred on the origin
    select clear; select cell mos
    if {$cx > 0} { move w [s $cx]um }
    if {$cy > 0} { move s [s $cy]um }
    select clear
    flatten -doinplace mos
    select top cell
    erase labels
    select clear

    # gate buses
    set g1 {}
    set g2 {}
    for {set j 0} {$j < $fingers} {incr j} {
        set xf [expr {($j - $ng + 0.5) * $pitch}]
        if {$j % 4 == 0 || $j % 4 == 3} { lappend g1 $xf } else { lappend g2 $xf }
    }
    foreach {fingerset sign} [list $g1 1 $g2 -1] {
        foreach xf $fingerset {
            set y1 [expr {$sign * $h}]
            set y2 [expr {$sign * ($h + 0.66)}]
            rect poly [expr {$xf - 0.065}] [expr {min($y1, $y2)}] [expr {$xf + 0.065}] [expr {max($y1, $y2)}]
        }
        set ya [expr {$sign * ($h + 0.36)}]
        set yb [expr {$sign * ($h + 0.66)}]
        rect poly [expr {[lindex $fingerset 0] - 0.16}] [expr {min($ya, $yb)}] \
                  [expr {[lindex $fingerset end] + 0.16}] [expr {max($ya, $yb)}]
    }

    # contact columns of the d and s strips
    set centre [expr {($wf - 0.14) * $coverage / 2.0}]
    set edge [expr {$h - 0.07}]
    set length [expr {min(0.6, $edge - $centre - 0.25)}]
    if {$length < 0.3} { error "$name: fingers too narrow for the straps" }
    set bh 0.26
    # Outer strips get two rows of via1 cuts on a widened metal1 that stays clear of the inner contacts.
    set inner [expr {min($edge - $length, max(0.5, $centre + 0.26))}]
    set band(s) [expr {-($inner - 0.05 + $h + 0.05) / 2.0}]
    set band(mid) 0.0
    set band(d) [expr {($inner - 0.05 + $h + 0.05) / 2.0}]
    set contact(d) [expr {($edge - $inner + 0.05) / 2.0}]
    set contact(s) [expr {-$contact(d)}]
    set length [expr {$edge + $inner - 0.05}]
    # Shunt straps take three columns of via1: the shunt arm's series
    # resistance sets the cell's phase more than its fringe does.
    set strap [expr {$role eq "shunt" ? 0.525 : 0.32}]
    # The d and s plates of a series stack face each other along the whole
    # device on metal3 to metal5, so they are pulled 0.45 um apart, past the
    # band's outer edge, which leaves one row of via2 cuts.
    set pull [expr {$role eq "series" ? 0.45 : 0.0}]
    array set via1count {d 0 s 0}
    array set strips {d 0 s 0}

    # drain, inner and source bands on metal2
    for {set k 0} {$k <= $fingers} {incr k} {
        set xk [expr {($k - $ng) * $pitch}]
        if {$k % 2 == 1} { set net mid } elseif {$k % 4 == 0} { set net d } else { set net s }
        if {$net ne "mid"} {
            box values [s [expr {$xk - 0.08}]]um [s [expr {-$centre}]]um [s [expr {$xk + 0.08}]]um [s $centre]um
            erase ndiffc
            paint ndiff
            box values [s [expr {$xk - 0.14}]]um [s [expr {-$centre - 0.01}]]um [s [expr {$xk + 0.14}]]um [s [expr {$centre + 0.01}]]um
            erase metal1
            set ya [expr {$contact($net) - $length / 2.0}]
            set yb [expr {$contact($net) + $length / 2.0}]
            rect ndiffc [expr {$xk - 0.08}] $ya [expr {$xk + 0.08}] $yb
            # metal1 endcap at the column's inner end
            set yend [expr {$net eq "d" ? $ya : $yb}]
            rect metal1 [expr {$xk - 0.08}] [expr {$yend - 0.07}] [expr {$xk + 0.08}] [expr {$yend + 0.07}]
            set sign [expr {$net eq "d" ? 1 : -1}]
            set y1 [expr {$sign * $inner}]
            set y2 [expr {$sign * ($h + 0.05)}]
            rect metal1 [expr {$xk - $strap}] [expr {min($y1, $y2)}] [expr {$xk + $strap}] [expr {max($y1, $y2)}]
            set y1 [expr {$sign * ($inner + 0.05)}]
            set y2 [expr {$sign * $h}]
            incr via1count($net) [cuts via1 [expr {$xk - $strap + 0.01}] [expr {min($y1, $y2)}] [expr {$xk + $strap - 0.01}] [expr {max($y1, $y2)}]]
            incr strips($net)
        } else {
            cut via1 $xk $band($net) 0.2 0.2
        }
    }

    # resistor rows: g1 R1 g R2 g2, then d R3 mid R4 s
    set rowg [expr {$h + 0.66 + 0.8 + 0.25}]
    set rowd [expr {$rowg + 1.2}]
    set lenr(g) [expr {$lgate + 0.86}]
    set lenr(d) [expr {$lds + 0.86}]
    set xg0 [expr {-$xd}]
    for {set k 0} {$k < 40} {incr k} {
        set xd0 [expr {-$xd + $k * 0.35}]
        set x(g1)  [expr {$xg0 + 0.17}]
        set x(g)   [expr {$xg0 + $lenr(g) + 0.3}]
        set x(g2)  [expr {$xg0 + 2 * $lenr(g) + 0.6 - 0.17}]
        set x(d)   [expr {$xd0 + 0.17}]
        set x(mid) [expr {$xd0 + $lenr(d) + 0.3}]
        set x(s)   [expr {$xd0 + 2 * $lenr(d) + 0.6 - 0.17}]
        set ok 1
        foreach a [array names x] {
            foreach c [array names x] {
                if {$a ne $c && abs($x($a) - $x($c)) < 0.75} { set ok 0 }
            }
        }
        if {$ok} break
    }
    if {!$ok} { error "$name: no room for the stack's verticals" }
    set x(vss) [expr {min($xg0, $xd0) - 1.0}]

    foreach {inst row x0 len rw} [list r1 $rowg $xg0 $lgate $wgate r2 $rowg [expr {$xg0 + $lenr(g) + 0.6}] $lgate $wgate \
                                       r3 $rowd $xd0 $lds $wds r4 $rowd [expr {$xd0 + $lenr(d) + 0.6}] $lds $wds] {
        gen rppd $inst $x0 [expr {$row - $rw / 2.0}] 1 w [s $rw] l [s $len] guard 0 bar 0
    }
    foreach {row x0 key} [list $rowg $xg0 g $rowd $xd0 d] {
        rect metal2 [expr {$x0 + $lenr($key) - 0.375}] [expr {$row - 0.18}] \
                    [expr {$x0 + $lenr($key) + 0.975}] [expr {$row + 0.18}]
    }
    set ytop [expr {$rowd + 0.85}]

    # Gate contacts only on the two fingers nearest the vertical: the poly bus
    # joins the rest, and a full metal1 strap would add its fringe to the gate
    # node, which floats behind the gate resistor.
    foreach {net sign} {g1 1 g2 -1} {
        set fingerset [expr {$sign > 0 ? $g1 : $g2}]
        set yc [expr {$sign * ($h + 0.51)}]
        set near {}
        foreach xf $fingerset { lappend near [list [expr {abs($xf - $x($net))}] $xf] }
        set contacted {}
        foreach item [lrange [lsort -real -index 0 $near] 0 1] { lappend contacted [lindex $item 1] }
        foreach xf $contacted { cut pc $xf $yc 0.16 0.16 }
        set xa [expr {min([tcl::mathfunc::min {*}$contacted] - 0.1, $x($net) - 0.2)}]
        set xb [expr {max([tcl::mathfunc::max {*}$contacted] + 0.1, $x($net) + 0.2)}]
        rect metal1 $xa [expr {$yc - 0.16}] $xb [expr {$yc + 0.16}]
        stack13 $x($net) $yc
        rect metal3 [expr {$x($net) - 0.2}] [expr {min($yc, $rowg) - 0.2}] \
                    [expr {$x($net) + 0.2}] [expr {max($yc, $rowg) + 0.2}]
        cut via2 $x($net) $rowg 0.2 0.2
        cut metal2 $x($net) $rowg 0.4 0.5
    }

    # bands reach their verticals, and 0.05 um past the outer via1 of a wide strap
    set wide [expr {$h + 0.1 - $inner}]
    set overhang [expr {$strap > 0.35 ? $strap + 0.05 : 0.35}]
    foreach net {d mid s} {
        set xa [expr {min(-$ng * $pitch - $overhang, $x($net) - 0.2)}]
        set xb [expr {max($ng * $pitch + $overhang, $x($net) + 0.2)}]
        set bw [expr {$net eq "mid" ? $bh : $wide}]
        rect metal2 $xa [expr {$band($net) - $bw / 2.0}] $xb [expr {$band($net) + $bw / 2.0}]
        cut via2 $x($net) $band($net) 0.2 0.2
        cut via2 $x($net) $rowd 0.2 0.2
        cut metal2 $x($net) $rowd 0.4 0.5
    }
    foreach net {d mid s} {
        rect metal3 [expr {$x($net) - 0.2}] [expr {$band($net) - 0.2}] [expr {$x($net) + 0.2}] [expr {$rowd + 0.2}]
    }
    cut via2 $x(g) $rowg 0.2 0.2

    # Terminal plates: metal3 over each band wherever no vertical crosses it,
    # metal4 over the whole band with via3 wherever both lie, then a metal5
    # vertical, so the line lands on the device itself. A series stack takes
    # its input from above and its output from below, each over the whole
    # device. A shunt stack sends both up, d over the left half and s over the
    # right half, with via4 only under each terminal's own metal5.
    set span [expr {$ng * $pitch}]
    set ybottom [expr {-$h - 2.4}]
    set crossing(d) [list $x(g2) $x(mid) $x(s)]
    set crossing(s) [list $x(g2)]
    set whole [list [expr {-$span - 0.3}] [expr {$span + 0.3}]]
    if {$role eq "series"} {
        set plate(d) $whole
        set plate(s) $whole
    } else {
        set plate(d) [list [expr {-$span - 0.3}] -0.3]
        set plate(s) [list 0.3 [expr {$span + 0.3}]]
    }
    foreach net {d s} {
        set percolumn [cut_count ndiffc 0.16 $length]
        set contacts [expr {$strips($net) * $percolumn}]
        # contacts outside the strap reach it along the 0.16 um column
        set spread [expr {[wire_ohms metal1 [expr {($inner + $inner - 0.05) / 2.0}] 0.16] / $strips($net)}]
        set y1 [expr {$band($net) - $wide / 2.0}]
        set y2 [expr {$band($net) + $wide / 2.0}]
        set shift [expr {$role eq "series" ? ($net eq "d" ? $pull : -$pull) : 0.0}]
        set q1 [expr {$y1 + $shift}]
        set q2 [expr {$y2 + $shift}]
        set v1 [expr {max($y1, $q1)}]
        set v2 [expr {min($y2, $q2)}]
        set crossings $crossing($net)
        if {$role eq "series" && $pull > 0} { lappend crossings [expr {$net eq "d" ? $x(g1) : $x(g2)}] }
        set segments [list $whole]
        foreach xc [lsort -unique -real $crossings] {
            set kept {}
            foreach seg $segments {
                lassign $seg a b
                if {$xc + 0.45 <= $a || $xc - 0.45 >= $b} { lappend kept $seg; continue }
                if {$xc - 0.45 - $a >= 0.7} { lappend kept [list $a [expr {$xc - 0.45}]] }
                if {$b - $xc - 0.45 >= 0.7} { lappend kept [list [expr {$xc + 0.45}] $b] }
            }
            set segments $kept
        }
        set n2 0
        set n3 0
        foreach seg $segments {
            lassign $seg a b
            rect metal3 $a $q1 $b $q2
            incr n2 [cuts via2 [expr {$a + 0.06}] [expr {$v1 + 0.06}] [expr {$b - 0.06}] [expr {$v2 - 0.06}]]
            incr n3 [cuts via3 [expr {$a + 0.06}] [expr {$q1 + 0.06}] [expr {$b - 0.06}] [expr {$q2 - 0.06}]]
        }
        lassign $whole wa wb
        rect metal4 $wa $q1 $wb $q2

        # Under its own half a shunt plate is 1.5 um high, past the band, d up
        # over the gate bus and s down towards the substrate tie. That gives
        # three rows of via4 and keeps the array under 1.42 um, past which
        # Magic spaces the cuts 0.29 um apart and cut_count would overstate them.
        lassign $plate($net) pa pb
        set reach [expr {$role eq "shunt" ? 1.5 - ($q2 - $q1) : 0.0}]
        set r1 [expr {$net eq "s" ? $q1 - $reach : $q1}]
        set r2 [expr {$net eq "d" ? $q2 + $reach : $q2}]
        rect metal4 $pa $r1 $pb $r2
        set n4 [cuts via4 [expr {$pa + 0.06}] [expr {$r1 + 0.06}] [expr {$pb - 0.06}] [expr {$r2 - 0.06}]]
        set width [expr {$pb - $pa}]
        set xm [expr {($pa + $pb) / 2.0}]
        # The s plate of a shunt stack also covers the left half's band on
        # metal5, with via4 over it. The d plate cannot take the right half:
        # the vss strap of the p half runs down over it on metal5 (draw_cell).
        set open [expr {$role eq "shunt" ? $span : 0.0}]
        if {$role eq "shunt" && $net eq "s"} {
            rect metal5 $wa $q1 [expr {$pa + 0.1}] $q2
            incr n4 [cuts via4 [expr {$wa + 0.06}] [expr {$q1 + 0.06}] [expr {$pa - 0.06}] [expr {$q2 - 0.06}]]
            set open 0.0
        }
        set riser $width
        set feed 0.0
        if {$role eq "series" && $net eq "s"} {
            rect metal5 $pa $ybottom $pb $q2
            lassign [list $ybottom [expr {$y1 - $ybottom}]] ypin rise
        } elseif {$role eq "series"} {
            rect metal5 $pa $q1 $pb $ytop
            lassign [list $ytop [expr {$ytop - $y2}]] ypin rise
        } else {
            # The metal4 and metal5 plates feed a vertical in their middle
            # from both sides. The d vertical is 6 um wide, or the plate's
            # width where that is less, up to its pin. The s vertical is 3 um
            # wide only where it crosses the d band, so it lies over little
            # of the d plate.
            rect metal5 $pa $r1 $pb $r2
            if {$net eq "d"} { set neck [expr {min(6.0, $width)}] } else { set neck 3.0 }
            set feed [expr {[wire_ohms metal5 [expr {($width - $neck) / 6.0}] [expr {$r2 - $r1}]] / 4.0}]
            if {$net eq "d"} {
                rect metal5 [expr {$xm - $neck / 2.0}] $r2 [expr {$xm + $neck / 2.0}] $ytop
                lassign [list $ytop [expr {$ytop - $r2}]] ypin rise
                set riser $neck
            } else {
                set top [expr {$band(d) + $wide / 2.0}]
                rect metal5 [expr {$xm - $neck / 2.0}] $r2 [expr {$xm + $neck / 2.0}] $top
                rect metal5 $pa $top $pb $ytop
                lassign [list $ytop [expr {$ytop - $top}]] ypin rise
                set feed [expr {$feed + [wire_ohms metal5 [expr {$top - $r2}] $neck]
                                + [wire_ohms metal5 [expr {($width - $neck) / 6.0}] [expr {$ytop - $top}]] / 2.0}]
            }
        }

        # A band fed along its length from one end counts a third of its
        # squares. With whole plates only the spread between via2 rows
        # remains. The band past a shunt plate's end is fed that way, on
        # metal2 and metal4 side by side, and the reach of its metal4 plate
        # from the band side.
        if {$role eq "series"} {
            set along [wire_ohms metal2 [expr {$span / 6.0}] $wide]
        } else {
            set m2 [wire_ohms metal2 [expr {$open / 3.0}] $wide]
            set m4 [wire_ohms metal4 [expr {$open / 3.0}] [expr {$q2 - $q1}]]
            set far [expr {$open > 0.0 ? $m2 * $m4 / ($m2 + $m4) : 0.0}]
            set along [expr {$far + [wire_ohms metal4 [expr {$reach / 3.0}] $width]}]
        }
        set ohms [expr {[cut_ohms ndiffc $contacts] + $spread + [cut_ohms via1 $via1count($net)]
                        + $along
                        + [cut_ohms via2 $n2] + [cut_ohms via3 $n3] + [cut_ohms via4 $n4]
                        + $feed + [wire_ohms metal5 $rise $riser]}]
        set terminal($net) [list $ohms $xm $width $ypin]
        puts [format "%s %s: %d contacts, via1 %d, via2 %d, via3 %d, via4 %d cuts, %.3f ohm to the pin" \
                  $name $net $contacts $via1count($net) $n2 $n3 $n4 $ohms]
    }
    rect metal3 [expr {$x(g) - 0.2}] [expr {$rowg - 0.2}] [expr {$x(g) + 0.2}] $ytop

    # substrate tie under the device
    set yt [expr {-$h - 2.0}]
    rect ptap [expr {$x(vss) - 0.4}] [expr {$yt - 0.3}] [expr {$xd}] [expr {$yt + 0.3}]
    rect ptapc [expr {$x(vss) - 0.25}] [expr {$yt - 0.08}] [expr {$xd - 0.15}] [expr {$yt + 0.08}]
    rect metal1 [expr {$x(vss) - 0.3}] [expr {$yt - 0.2}] [expr {$xd - 0.1}] [expr {$yt + 0.2}]
    stack13 $x(vss) $yt
    rect metal3 [expr {$x(vss) - 0.2}] [expr {$yt - 0.2}] [expr {$x(vss) + 0.2}] $ytop

    # pins: net, x, y, width, layer, resistance down to the strips
    set pins {}
    set index 1
    foreach net {d s g vss} {
        if {$net in {d s}} {
            lassign $terminal($net) ohms xp width ypin
            set layer metal5
        } else {
            lassign [list 0.0 $x($net) 0.4 $ytop] ohms xp width ypin
            set layer metal3
        }
        set ylabel [expr {$ypin > 0 ? $ypin - 0.4 : $ypin}]
        box values [s [expr {$xp - 0.2}]]um [s $ylabel]um [s [expr {$xp + 0.2}]]um [s [expr {$ylabel + 0.4}]]um
        label $net c $layer
        port make $index
        incr index
        lappend pins [list $net $xp $ypin $width $layer $ohms]
    }

    set bb [top_box]
    dict set stack_pins $name [list $bb $pins]
    return $name
}

# ===========================================================================
# Half cell: elements in one row, input line above, output line below
# ===========================================================================

set half_ports [dict create]

# line, inner-node and vss tracks on TopMetal1
set linewidth 4.0
set innerwidth 3.0
# width of a metal5 vertical where it passes under a TopMetal1 track
set underwidth 6.0
set linegap 1.8

# local net name of a p-side node
proc local_net {node} {
    if {$node in {ctl ctlb vss}} { return $node }
    if {[string index $node end] ne "p"} { error "node $node is not on the p side" }
    return [string range $node 0 end-1]
}

# a stack between the line's input and output is the series bypass
proc stack_role {nets} {
    return [expr {[lrange $nets 0 1] eq {in out} ? "series" : "shunt"}]
}

# Resistors are symmetric, so the line node is put on the pad nearer the series element.
proc facing {item net toward} {
    lassign $item ename model nets p
    if {$model ni {rppd rsil}} { return $item }
    set first [lindex $nets 0]
    set second [lindex $nets 1]
    if {($toward eq "right" && $first eq $net) || ($toward eq "left" && $second eq $net)} {
        set nets [lreplace $nets 0 1 $second $first]
    }
    return [list $ename $model $nets $p]
}

# Via stack from a resistor head to a metal5 pad, edge being the end of the
# head. The metal1 to metal4 pads cover the whole head and reach 2 um beyond
# it, where more rows of via1 join the head's metal1 to its metal2. The
# metal5 pad and its via4 cover only va..vb, where the other head's vertical
# passes beside it. Returns the pad's centre and its resistance from the
# head.
proc head_stack {x1 x2 va vb edge sign} {
    set inner [expr {$edge - 0.28 * $sign}]
    set outer [expr {$edge + 2.0 * $sign}]
    set ylo [expr {min($inner, $outer)}]
    set yhi [expr {max($inner, $outer)}]
    set m1 [expr {$edge - 0.3 * $sign}]
    rect metal1 $x1 [expr {min($m1, $outer)}] $x2 [expr {max($m1, $outer)}]
    set start [expr {$edge + 0.19 * $sign}]
    set n1 [cuts via1 [expr {$x1 + 0.06}] [expr {min($start, $outer - 0.06 * $sign)}] \
                [expr {$x2 - 0.06}] [expr {max($start, $outer - 0.06 * $sign)}]]
    set ohms [cut_ohms via1 $n1]
    foreach metal {metal2 metal3 metal4} via {via2 via3 via4} a [list $x1 $x1 $va] b [list $x2 $x2 $vb] {
        rect $metal $x1 $ylo $x2 $yhi
        set n [cuts $via [expr {$a + 0.06}] [expr {$ylo + 0.06}] [expr {$b - 0.06}] [expr {$yhi - 0.06}]]
        set ohms [expr {$ohms + [cut_ohms $via $n]}]
    }
    # the far part of the metal4 pad feeds the via4 array from one side
    set ohms [expr {$ohms + [wire_ohms metal4 [expr {($x2 - $x1 - ($vb - $va)) / 3.0}] [expr {$yhi - $ylo}]]}]
    rect metal5 $va $ylo $vb $yhi
    return [list [expr {($ylo + $yhi) / 2.0}] $ohms]
}

# A metal5 vertical from x1 to x2 keeps only underwidth about xc between y1
# and y2, where it passes under a TopMetal1 track that is not its own.
proc narrow_under {x1 x2 xc y1 y2} {
    global underwidth
    foreach {a b} [list $x1 [expr {$xc - $underwidth / 2.0}] [expr {$xc + $underwidth / 2.0}] $x2] {
        box values [s $a]um [s $y1]um [s $b]um [s $y2]um
        erase metal5
    }
}

# Vertical from a pin to its track, with the cuts that the track's layer
# needs. Returns the resistance from the pin to the track's centre.
proc land {px py pw player tracks net} {
    global underwidth
    lassign [dict get $tracks $net] layer ybottom width
    set ytop [expr {$ybottom + $width}]
    set yc [expr {$ybottom + $width / 2.0}]
    set x1 [expr {$px - $pw / 2.0}]
    set x2 [expr {$px + $pw / 2.0}]
    set ohms 0.0

    # A capacitor's TopMetal1 plate reaches its line directly, which must be
    # the nearest TopMetal1 track on that side.
    if {$player eq "metal6"} {
        if {$layer ne "metal6"} { error "TopMetal1 pin on $net, whose track is $layer" }
        set ylow [expr {min($py, $ybottom)}]
        set yhigh [expr {max($py, $ytop)}]
        dict for {other spec} $tracks {
            lassign $spec olayer oy owidth
            if {$other ne $net && $olayer eq "metal6" && $oy < $yhigh && $oy + $owidth > $ylow} {
                error "TopMetal1 pin on $net crosses track $other"
            }
        }
        rect metal6 $x1 $ylow $x2 $yhigh
        return [wire_ohms metal6 [expr {abs($yc - $py)}] $pw]
    }
    if {$player eq "metal5"} {
        set ylow [expr {min($py, $ybottom, $yc - 0.5)}]
        set yhigh [expr {max($py, $ytop, $yc + 0.5)}]
        if {$layer ne "metal6"} { error "metal5 pin on $net, whose track is $layer" }
        rect metal5 $x1 $ylow $x2 $yhigh
        set narrow 0.0
        # wide verticals narrow to underwidth where they pass under another line track
        dict for {other spec} $tracks {
            lassign $spec olayer oy owidth
            if {$other eq $net || $olayer ne "metal6" || $oy + $owidth < $ylow || $oy > $yhigh || $pw <= $underwidth} continue
            narrow_under $x1 $x2 $px [expr {$oy - 0.6}] [expr {$oy + $owidth + 0.6}]
            set narrow [expr {$narrow + $owidth + 1.2}]
        }
        set ohms [expr {[wire_ohms metal5 [expr {abs($yc - $py) - $narrow}] $pw] + [wire_ohms metal5 $narrow [expr {min($pw, $underwidth)}]]}]
        set n [cuts via5 $x1 [expr {$ybottom + 0.32}] $x2 [expr {$ytop - 0.32}]]
        return [expr {$ohms + [cut_ohms via5 $n]}]
    }
    set ylow [expr {min($py - 0.15, $ybottom)}]
    set yhigh [expr {max($py + 0.15, $ytop)}]
    rect metal3 $x1 $ylow $x2 $yhigh
    set ohms [wire_ohms metal3 [expr {abs($yc - $py)}] $pw]
    if {$layer eq "metal4"} {
        set n [cuts via3 [expr {$px - ($pw - 0.1) / 2.0}] [expr {$ybottom + 0.05}] [expr {$px + ($pw - 0.1) / 2.0}] [expr {$ytop - 0.05}]]
        return [expr {$ohms + [cut_ohms via3 $n]}]
    }
    set padw [expr {max($pw, 2.0)}]
    set p1 [expr {$px - $padw / 2.0}]
    set p2 [expr {$px + $padw / 2.0}]
    set n3 [cuts via3 [expr {$px - ($pw - 0.1) / 2.0}] [expr {$ybottom + 0.06}] [expr {$px + ($pw - 0.1) / 2.0}] [expr {$ytop - 0.06}]]
    rect metal4 $p1 $ybottom $p2 $ytop
    set n4 [cuts via4 [expr {$p1 + 0.06}] [expr {$ybottom + 0.06}] [expr {$p2 - 0.06}] [expr {$ytop - 0.06}]]
    rect metal5 $p1 $ybottom $p2 $ytop
    set n5 [cuts via5 $p1 [expr {$ybottom + 0.32}] $p2 [expr {$ytop - 0.32}]]
    return [expr {$ohms + [cut_ohms via3 $n3] + [cut_ohms via4 $n4] + [cut_ohms via5 $n5]}]
}

# layer, width and gap above of each track
proc track_spec {net} {
    global linewidth linegap innerwidth
    if {$net in {in vss}} { return [list metal6 $linewidth $linegap] }
    if {$net in {ctl ctlb}} { return {metal4 0.6 0.6} }
    return [list metal6 $innerwidth $linegap]
}

# height of a track's lower edge over the input track's, or of the space above the last
proc track_offset {order net} {
    set offset 0.0
    foreach other $order {
        if {$other eq "out"} continue
        if {$other eq $net} { return $offset }
        lassign [track_spec $other] layer width gap
        set offset [expr {$offset + $width + $gap}]
    }
    if {$net eq "end"} { return $offset }
    error "no track $net"
}

proc draw_half {cell} {
    global half_ports stack_pins linewidth linegap
    set name "half_[string range $cell 4 end]"
    if {[dict exists $half_ports $name]} { return $name }
    lassign [read_leaf $cell] elements stack

    # p and n sides must be equal, because the n side is the same cell moved
    set side(p) {}
    set side(n) {}
    foreach element $elements {
        lassign $element ename model nodes p
        set key [string tolower [string index $ename end]]
        if {$key ni {p n}} { error "$cell: element $ename is on neither side" }
        lappend side($key) [list [string range $ename 0 end-1] $model [dict remove $p m]]
    }
    if {[lsort $side(p)] ne [lsort $side(n)]} { error "$cell: p and n sides differ" }

    # groups: input side, series, output side, and shunt parts reached through
    # an inner node, which go to the outer ends
    set group(in) {}
    set group(both) {}
    set group(out) {}
    set inner {}
    set overhead {}
    foreach element $elements {
        lassign $element ename model nodes p
        if {[string tolower [string index $ename end]] ne "p"} continue
        set nets {}
        foreach node $nodes { lappend nets [local_net $node] }
        set item [list [string tolower $ename] $model $nets $p]
        set line [expr {("in" in $nets) + 2 * ("out" in $nets)}]
        # DC returns sit above the tracks, out of the row
        if {$model in {rppd rsil} && "vss" in [lrange $nets 0 1] && $line in {1 2}
            && [to_um [dict get $p w]] < 2.0} {
            lappend overhead $item
            continue
        }
        switch -- $line {
            1 { lappend group(in) [facing $item in right] }
            2 { lappend group(out) [facing $item out left] }
            3 { lappend group(both) $item }
            default { lappend inner $item }
        }
    }

    # inner parts: side and distance from the line, by shared inner nets
    set reach [dict create]
    foreach key {in out} {
        foreach item $group($key) {
            foreach net [lindex $item 2] { if {$net ni {in out ctl ctlb vss}} { dict set reach $net [list $key 0] } }
        }
    }
    set left {}
    set right {}
    for {set level 1} {[llength $inner] > 0 && $level < 10} {incr level} {
        set rest {}
        set found {}
        foreach item $inner {
            set place ""
            foreach net [lindex $item 2] {
                if {[dict exists $reach $net] && [lindex [dict get $reach $net] 1] < $level} {
                    set place [lindex [dict get $reach $net] 0]
                    break
                }
            }
            if {$place eq ""} { lappend rest $item; continue }
            lappend found [list $place $item]
        }
        foreach entry $found {
            lassign $entry place item
            foreach net [lindex $item 2] {
                if {$net ni {in out ctl ctlb vss} && ![dict exists $reach $net]} { dict set reach $net [list $place $level] }
            }
            if {$place eq "in"} { set left [linsert $left 0 $item] } else { lappend right $item }
        }
        set inner $rest
    }
    set left [concat $inner $left]
    set ranked [concat $left $group(in) $group(both) $group(out) $right]

    # nets of the tracks, in the order their pins are met
    set order {in out}
    foreach element $ranked {
        lassign $element ename model nets
        set used [expr {$model eq "swstack" ? $nets : [lrange $nets 0 1]}]
        foreach net $used { if {$net ni $order && $net ni {ctl ctlb vss}} { lappend order $net } }
    }
    lappend order ctl ctlb vss

    # build the swstack cells first, since load switches the edit cell
    foreach element $ranked {
        lassign $element ename model nets p
        if {$model eq "swstack"} {
            set ng [dict get $p ng]
            draw_swstack [to_um [dict get $p w]] $ng \
                [stack_length $stack XR1 $ng] [stack_length $stack XR3 $ng] \
                [to_um [lindex [dict get $stack XR1] 0]] [to_um [lindex [dict get $stack XR3] 0]] [stack_role $nets]
        }
    }

    set bypass 0
    foreach element $ranked {
        if {[lindex $element 1] eq "swstack" && [stack_role [lindex $element 2]] eq "series"} { set bypass 1 }
    }

    load $name
    set x 0.0
    set top 0.0
    set pins {}
    foreach element $ranked {
        lassign $element ename model nets p
        switch -- $model {
            swstack {
                set ng [dict get $p ng]
                set sname [draw_swstack [to_um [dict get $p w]] $ng \
                               [stack_length $stack XR1 $ng] [stack_length $stack XR3 $ng] \
                               [to_um [lindex [dict get $stack XR1] 0]] [to_um [lindex [dict get $stack XR3] 0]] \
                               [stack_role $nets]]
                load $name
                lassign [dict get $stack_pins $sname] sbb spins
                set b [use_cell $sname $ename $x 0]
                set ox [expr {[lindex $b 0] - [lindex $sbb 0]}]
                set oy [expr {[lindex $b 1] - [lindex $sbb 1]}]
                foreach pin $spins net $nets {
                    lassign $pin - px py pw layer ohms
                    lappend pins [list $net [expr {$px + $ox}] [expr {$py + $oy}] $pw $layer $ohms $ename]
                }
            }
            rppd - rsil {
                set rw [to_um [dict get $p w]]
                set rl [to_um [dict get $p l]]
                if {$rw >= 2.0} {
                    set b [gen $model $ename $x 0 0 w [s $rw] l [s $rl] guard 0 bar 0]
                    lassign $b x1 y1 x2 y2
                    # An output leaves downward from the lower head, so both
                    # heads take the whole width. Two heads that both leave
                    # upward share it, the upper one on the left.
                    if {[lindex $nets 0] eq "out"} { set nets [lreplace $nets 0 1 [lindex $nets 1] out] }
                    set xm [expr {($x1 + $x2) / 2.0}]
                    set xa [expr {$x1 + 0.25}]
                    set xb [expr {$x2 - 0.25}]
                    if {[lindex $nets 1] eq "out"} {
                        set spans [list [list $xa $xb $xa $xb] [list $xa $xb $xa $xb]]
                    } else {
                        set spans [list [list $xa $xb $xa [expr {$xm - 0.35}]] [list $xa $xb [expr {$xm + 0.35}] $xb]]
                    }
                    foreach net [lrange $nets 0 1] span $spans edge [list $y2 $y1] sign {1 -1} {
                        lassign $span a c va vb
                        lassign [head_stack $a $c $va $vb $edge $sign] yp ohms
                        lappend pins [list $net [expr {($va + $vb) / 2.0}] $yp [expr {$vb - $va}] metal5 $ohms $ename]
                    }
                    set b [list $x1 [expr {$y1 - 2.0}] $x2 [expr {$y2 + 2.0}]]
                } else {
                    set b [gen $model $ename $x 0 1 w [s $rw] l [s $rl] guard 0 bar 0]
                    lassign $b x1 y1 x2 y2
                    set yc [expr {($y1 + $y2) / 2.0}]
                    foreach net [lrange $nets 0 1] xp [list [expr {$x1 + 0.17}] [expr {$x2 - 0.17}]] {
                        cut via2 $xp $yc 0.2 0.2
                        cut metal2 $xp $yc 0.4 0.5
                        cut metal3 $xp $yc 0.4 0.4
                        lappend pins [list $net $xp $yc 0.4 metal3 [cut_ohms via2 [cut_count via2 0.2 0.2]] $ename]
                    }
                }
            }
            cap_cmim {
                set cw [to_um [dict get $p w]]
                set cl [to_um [dict get $p l]]
                set b [gen cap_cmim $ename $x 0 0 w [s $cw] l [s $cl]]
                lassign $b x1 y1 x2 y2
                lassign [lrange $nets 0 1] topnet bottomnet
                set xm [expr {($x1 + $x2) / 2.0}]
                # The metal5 bottom plate is its own pad: across the whole cap
                # where the top plate reaches a line, else on the left half,
                # beside the top plate's island.
                set a [expr {$x1 + 0.3}]
                set c [expr {$topnet in {in out} ? $x2 - 0.3 : $xm - 0.5}]
                set yp [expr {$bottomnet eq "out" ? $y1 + 0.3 : $y2 - 0.3}]
                lappend pins [list $bottomnet [expr {($a + $c) / 2.0}] $yp [expr {$c - $a}] metal5 \
                                  [wire_ohms metal5 [expr {$cl / 3.0}] [expr {$c - $a}]] $ename]
                # The TopMetal1 plate reaches a line directly. For an inner
                # node it drops through TopVia1 to a metal5 island above the
                # cap, on the right half.
                if {$topnet in {in out}} {
                    set a [expr {min($x1 + 0.8, $xm - 0.82)}]
                    set c [expr {max($x2 - 0.8, $xm + 0.82)}]
                    set yp [expr {$topnet eq "out" ? $y1 + 0.9 : $y2 - 0.9}]
                    lappend pins [list $topnet [expr {($a + $c) / 2.0}] $yp [expr {$c - $a}] metal6 0.0 $ename]
                    set b [list $x1 $y1 $x2 $y2]
                } else {
                    set a [expr {$xm + 0.5}]
                    set c [expr {max($x2 - 0.8, $a + 1.7)}]
                    set yi [expr {$y2 + 0.4}]
                    set yj [expr {$y2 + 2.4}]
                    rect metal6 $a [expr {$y2 - 1.5}] $c $yj
                    rect metal5 $a $yi $c $yj
                    # TopMetal1 encloses TopVia1 by 0.42 um
                    set n [cuts via5 [expr {$a + 0.32}] [expr {$yi + 0.1}] [expr {$c - 0.32}] [expr {$yj - 0.32}]]
                    lappend pins [list $topnet [expr {($a + $c) / 2.0}] [expr {($yi + $yj) / 2.0}] [expr {$c - $a}] metal5 \
                                      [expr {[cut_ohms via5 $n] + [wire_ohms metal6 2.4 [expr {$c - $a}]]}] $ename]
                    set b [list $x1 $y1 $x2 $yj]
                }
            }
            default { error "$cell: no drawing for model $model" }
        }
        set x [expr {[lindex $b 2] + 1.5}]
        set top [expr {max($top, [lindex $b 3])}]
    }
    set xend [expr {$x - 1.5}]

    # tracks: the output below the row, the input first above it, vss last
    # the MIM top plates' TopMetal1 tabs in the row need the line's spacing
    set y0 [expr {$top + 2.0}]
    set margin(ctl) -4.0
    set margin(ctlb) -3.0
    set margin(vss) -2.0
    set ports {}
    set tracks {}
    dict set tracks out [list metal6 [expr {-2.0 - $linewidth}] $linewidth]
    foreach net $order {
        if {$net eq "out"} continue
        lassign [track_spec $net] layer width gap
        dict set tracks $net [list $layer [expr {$y0 + [track_offset $order $net]}] $width]
    }
    set y [expr {$y0 + [track_offset $order end]}]
    set landing [dict create]
    foreach net $order {
        lassign [dict get $tracks $net] layer ybottom width
        set yc [expr {$ybottom + $width / 2.0}]
        set xs {}
        foreach pin $pins {
            lassign $pin pnet px py pw player pohms ename
            if {$pnet ne $net} continue
            lappend xs [expr {$px - $pw / 2.0}] [expr {$px + $pw / 2.0}]
            dict set landing $ename,$net,$player [land $px $py $pw $player $tracks $net]
        }
        # a control input that the cell leaves unused keeps a short track, so the port still lands
        if {[llength $xs] == 0 && $net in {ctl ctlb}} { set xs [list [expr {$margin($net) + 1.0}]] }
        if {[llength $xs] == 0} { error "$cell: net $net has no pin" }
        set xa [expr {[tcl::mathfunc::min {*}$xs] - 0.3}]
        set xb [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]
        if {$net in {ctl ctlb}} {
            set xa [expr {$margin($net) - 0.3}]
            cut via3 $margin($net) $yc 0.3 0.5
        }
        if {$layer eq "metal6"} {
            set xa [expr {$xa - 0.7}]
            set xb [expr {$xb + 0.7}]
        }
        rect $layer $xa $ybottom $xb [expr {$ybottom + $width}]
        dict set ports $net [list $xa $xb $yc $ybottom $width]
    }

    # DC returns above the tracks; the line pad must clear every vertical below
    set yr [expr {$y + 0.4}]
    foreach item $overhead {
        lassign $item ename model nets p
        if {"in" ni $nets} { error "$cell: DC return $ename is not on the input" }
        set net in
        set b [gen $model $ename 0 $yr 1 w [s [to_um [dict get $p w]]] l [s [to_um [dict get $p l]]] guard 0 bar 0]
        set length [expr {[lindex $b 2] - [lindex $b 0]}]
        lassign [dict get $ports $net] xa xb
        set start [expr {$net eq "in" ? $xb - 2.0 : $xa + 2.0}]
        set step [expr {$net eq "in" ? -0.05 : 0.05}]
        set xline ""
        for {set k 0} {$k < 4000} {incr k} {
            set candidate [expr {$start + $k * $step}]
            set clear 1
            foreach pin $pins {
                if {[lindex $pin 0] ne $net && abs([lindex $pin 1] - $candidate) < [lindex $pin 3] / 2.0 + 1.5} { set clear 0; break }
            }
            if {$clear} { set xline $candidate; break }
        }
        if {$xline eq ""} { error "$cell: no room for the line pad of $ename" }
        # The line pad faces the series element. Where the input track ends
        # at a bypass with nothing before it, the resistor turns the other
        # way so that it stays over the row.
        if {$net eq "in" && ($xline + 0.17 - $length >= 0.0 || $xline - 0.17 + $length > $xend)} {
            set x1 [expr {$xline + 0.17 - $length}]
            set xother [expr {$x1 + 0.17}]
        } elseif {$net eq "in"} {
            set x1 [expr {$xline - 0.17}]
            set xother [expr {$x1 + $length - 0.17}]
        } else {
            set x1 [expr {$xline - 0.17}]
            set xother [expr {$x1 + $length - 0.17}]
        }
        set b [place_at $ename $x1 $yr]
        set yc [expr {([lindex $b 1] + [lindex $b 3]) / 2.0}]
        foreach padnet [list $net vss] xp [list $xline $xother] {
            cut via2 $xp $yc 0.2 0.2
            cut metal2 $xp $yc 0.4 0.5
            land $xp $yc 0.4 metal3 $tracks $padnet
            lassign [dict get $ports $padnet] xa xb yt ybottom width
            if {$xp - 1.5 < $xa || $xp + 1.5 > $xb} {
                rect metal6 [expr {min($xa, $xp - 1.5)}] $ybottom [expr {max($xb, $xp + 1.5)}] [expr {$ybottom + $width}]
                dict set ports $padnet [list [expr {min($xa, $xp - 1.5)}] [expr {max($xb, $xp + 1.5)}] $yt $ybottom $width]
            }
        }
    }

    # Ports sit on the line at the series element, the bypass stack where
    # there is one, so the coil current reaches it without crossing the cell.
    set series ""
    foreach item $group(both) {
        if {[lindex $item 1] eq "swstack"} { set series [lindex $item 0]; break }
    }
    if {$series eq ""} { set series [lindex $group(both) 0 0] }
    set through 0.0
    foreach net {in out} {
        set found ""
        foreach pin $pins {
            lassign $pin pnet px py pw player pohms ename
            if {$pnet eq $net && [string tolower $ename] eq $series} { set found $px; set layer $player }
        }
        if {$found eq ""} { error "$cell: series element $series has no $net pin" }
        dict set ports port_$net $found
        set through [expr {$through + [dict get $landing $series,$net,$layer]}]
    }

    # Each line and inner-node track carries its current between the pins
    # along it, so it is one resistor between each two neighbouring pins.
    # A resistor or capacitor pin counts its own cuts and its landing.
    set stacks {}
    foreach element $ranked {
        if {[lindex $element 1] eq "swstack"} { lappend stacks [string tolower [lindex $element 0]] }
    }
    set segments {}
    set passives {}
    foreach net $order {
        if {$net in {ctl ctlb vss}} continue
        lassign [dict get $tracks $net] layer ybottom width
        set along {}
        foreach pin $pins {
            lassign $pin pnet px py pw player pohms ename
            if {$pnet ne $net} continue
            lappend along [list $px $ename]
            if {$ename ni $stacks} {
                lappend passives [list $ename $net [expr {$pohms + [dict get $landing $ename,$net,$player]}]]
            }
        }
        set along [lsort -real -index 0 $along]
        for {set k 1} {$k < [llength $along]} {incr k} {
            lassign [lindex $along [expr {$k - 1}]] xa ea
            lassign [lindex $along $k] xb eb
            lappend segments [list $net $ea $eb [wire_ohms $layer [expr {$xb - $xa}] $width]]
        }
    }
    dict set ports segments $segments
    dict set ports passives $passives

    # resistance of each stack terminal, strips to track
    set terminals {}
    foreach pin $pins {
        lassign $pin pnet px py pw player pohms ename
        if {$ename ni $stacks || $player ne "metal5"} continue
        lappend terminals [list $ename $pnet [expr {$pohms + [dict get $landing $ename,$pnet,metal5]}] $px $pw $py $pohms]
    }
    dict set ports through $through
    dict set ports terminals $terminals
    dict set ports series $series

    set bb [top_box]
    dict set half_ports $name [list $bb $ports]
    return $name
}

# ===========================================================================
# Attenuator cell: n half below, p half above, moved and never mirrored
# ===========================================================================

set cell_info [dict create]

proc draw_cell {cell} {
    global half_ports cell_info linewidth halfpitch underwidth
    set name "core_[string range $cell 4 end]"
    if {[dict exists $cell_info $name]} { return $name }
    set half [draw_half $cell]
    lassign [dict get $half_ports $half] hbb ports

    load $name
    set hn [use_cell $half xn 0 0]
    set height [expr {[lindex $hn 3] - [lindex $hn 1]}]
    set hp [use_cell $half xp 0 [expr {[lindex $hn 1] + $halfpitch}]]
    set dy [expr {[lindex $hp 1] - [lindex $hn 1]}]
    set ox [expr {[lindex $hn 0] - [lindex $hbb 0]}]
    set oy [expr {[lindex $hn 1] - [lindex $hbb 1]}]

    # join the two halves' control tracks at the left margin
    set margin(ctl) -4.0
    set margin(ctlb) -3.0
    set points [dict create]
    foreach net {ctl ctlb} {
        set yn [expr {[lindex [dict get $ports $net] 2] + $oy}]
        set xm [expr {$margin($net) + $ox}]
        rect metal3 [expr {$xm - 0.25}] [expr {$yn - 0.35}] [expr {$xm + 0.25}] [expr {$yn + $dy + 0.35}]
        dict set points $net [list $xm [expr {$yn + $dy}]]
    }

    # The n half's vss track, between the halves, is the cell's local vss
    # node. Each p shunt stack reaches down to it on metal5 under its own
    # source plate, so the p and n arms return through a few microns.
    lassign [dict get $ports out] - - - outbottom outwidth
    lassign [dict get $ports vss] xa xb yc ybottom width
    set yv [expr {$ybottom + $oy}]
    set shunts {}
    foreach item [dict get $ports terminals] {
        lassign $item ename net ohms px pw py
        if {$net ne "vss"} continue
        set x1 [expr {$px + $ox - $pw / 2.0}]
        set x2 [expr {$px + $ox + $pw / 2.0}]
        rect metal5 $x1 $yv $x2 [expr {$py + $oy + $dy}]
        set n [cuts via5 $x1 [expr {$yv + 0.32}] $x2 [expr {$yv + $width - 0.32}]]

        # narrow to underwidth under the p half's output line
        set narrow 0.0
        if {$pw > $underwidth} {
            set yo [expr {$outbottom + $oy + $dy}]
            narrow_under $x1 $x2 [expr {$px + $ox}] [expr {$yo - 0.6}] [expr {$yo + $outwidth + 0.6}]
            set narrow [expr {$outwidth + 1.2}]
        }
        set rise [expr {$py + $dy - $ybottom - $width / 2.0}]
        set strap [expr {[wire_ohms metal5 [expr {$rise - $narrow}] $pw] + [wire_ohms metal5 $narrow [expr {min($pw, $underwidth)}]] + [cut_ohms via5 $n]}]
        lappend shunts [list $ename $ohms [expr {[lindex $item 6] + $strap}]]
    }
    dict set points vss [list [expr {$xa + $ox}] [expr {$yc + $oy}] [expr {$xb + $ox}]]

    foreach key {in out} {
        lassign [dict get $ports $key] xa xb yc
        set xe [dict get $ports port_$key]
        dict set points ${key}n [list [expr {$xe + $ox}] [expr {$yc + $oy}] [expr {$xa + $ox}] [expr {$xb + $ox}]]
        dict set points ${key}p [list [expr {$xe + $ox}] [expr {$yc + $oy + $dy}] [expr {$xa + $ox}] [expr {$xb + $ox}]]
    }
    dict set points through [dict get $ports through]
    dict set points terminals [dict get $ports terminals]
    dict set points shunts $shunts
    dict set points series [dict get $ports series]
    dict set points segments [dict get $ports segments]
    dict set points passives [dict get $ports passives]

    set bb [top_box]
    dict set cell_info $name [list $bb $points]
    return $name
}

# ===========================================================================
# Coil footprints
# ===========================================================================
# The kit has no inductor model, so the line coils stay lumped. Each coil's
# footprint is the keep-out of the kit's inductor2 generator (2 um wire,
# 2.1 um space) at the turns and diameter that give its inductance by the
# current-sheet expression for an octagon, which meets the generator's own
# estimates (33.3 pH at one turn, 221.5 pH at two) within 4 %.

proc octagon_ph {diameter width space turns} {
    set outer [expr {$diameter + 2.0 * $turns * $width + 2.0 * ($turns - 1) * $space}]
    set mean [expr {($outer + $diameter) / 2.0}]
    set fill [expr {($outer - $diameter) / ($outer + $diameter)}]
    return [expr {4e-7 * 3.14159265 * $turns * $turns * $mean * 1e-6 * 1.07 / 2.0
                  * (log(2.29 / $fill) + 0.19 * $fill * $fill) * 1e12}]
}

proc coil_shape {ph} {
    set best ""
    foreach turns {1 2 3} {
        set low 25.35
        if {[octagon_ph $low 2.0 2.1 $turns] > $ph} continue
        set high 400.0
        while {$high - $low > 0.01} {
            set mid [expr {($low + $high) / 2.0}]
            if {[octagon_ph $mid 2.0 2.1 $turns] < $ph} { set low $mid } else { set high $mid }
        }
        set outer [expr {$high + 4.0 * $turns + 4.2 * ($turns - 1)}]
        if {$best eq "" || $outer < [lindex $best 2]} { set best [list $turns [format %.2f $high] $outer] }
    }
    # a value under the smallest one-turn coil keeps that coil's shape, whose
    # forced feeds then leave the section to the line alone
    if {$best eq ""} { set best [list 1 25.35 29.35] }
    return $best
}

# footprint side of one coil, from the generator drawn in a scratch cell
proc coil_footprint {turns diameter} {
    load coil_probe
    select top cell
    delete
    box values 0 0 0 0
    magic::gencell sg13g2::inductor2 probe diameter $diameter width 2.0 space 2.1 turns $turns
    set b [inst_bbox probe]
    return [expr {max([lindex $b 2] - [lindex $b 0], [lindex $b 3] - [lindex $b 1])}]
}

# ===========================================================================
# Top cell
# ===========================================================================

set coreparams [core_params $corenet]

# Every cell's p half sits one pitch above its n half, the tallest half and
# 2 um, so that the p and n lines of every section jog alike between cells.
set halfpitch 0.0
foreach cell [lsort -unique $line] {
    set half [draw_half $cell]
    lassign [dict get $half_ports $half] hbb
    set halfpitch [expr {max($halfpitch, [lindex $hbb 3] - [lindex $hbb 1] + 2.0)}]
}
foreach cell [lsort -unique $line] { draw_cell $cell }

# wanted inductance of each section a side, line and coil together
set wanted {}
for {set k 0} {$k <= 7} {incr k} {
    if {![dict exists $coreparams section_l$k]} { error "no .param section_l$k in $corenet" }
    lappend wanted [dict get $coreparams section_l$k]
}

# least coil the generator draws, one turn at its smallest inner diameter
set leastcoil [octagon_ph 25.35 2.0 2.1 1]

# turns, inner diameter and footprint side of one coil value
set footprint_cache [dict create]
proc footprint_of {ph} {
    global footprint_cache
    lassign [coil_shape $ph] turns diameter
    if {![dict exists $footprint_cache "$turns $diameter"]} {
        dict set footprint_cache "$turns $diameter" [coil_footprint $turns $diameter]
        load atten_cells
    }
    return [list $turns $diameter [dict get $footprint_cache "$turns $diameter"]]
}

# kit capacitance (typical) of undrawn line, fF
proc line_ff {length} {
    global linewidth
    return [metal6_ff $length $linewidth]
}

# A gap with a coil holds its two feeds side by side at TopMetal1 spacing,
# and a gap without one the jog of the line from output to input track.
set feedpitch [expr {($linewidth + 1.64) / 2.0}]
set gapcoil 13.0
set gapline 8.0

# a coil's port edge lies coilrise past its line's centre, and an end
# footprint endclear beyond the cell
set coilrise [expr {$linewidth / 2.0 + 1.64}]
set endclear 2.0

# Geometry of a cell with its vss node on the bus: width, top, bottom, and for
# each line port the x from the left edge, the y and the drawn track's ends.
proc cell_shape {name busy} {
    global cell_info
    lassign [dict get $cell_info $name] bb points
    set oy [expr {$busy - [lindex [dict get $points vss] 1]}]
    set shape [dict create width [expr {[lindex $bb 2] - [lindex $bb 0]}] \
                   top [expr {[lindex $bb 3] + $oy}] bottom [expr {[lindex $bb 1] + $oy}]]
    foreach key {inp inn outp outn} {
        lassign [dict get $points $key] px py xa xb
        set x0 [lindex $bb 0]
        dict set shape $key [list [expr {$px - $x0}] [expr {$py + $oy}] [expr {$xa - $x0}] [expr {$xb - $x0}]]
    }
    return $shape
}

# absolute port point of a placed cell: x, y and its track's ends
proc port_point {item key} {
    lassign $item index b ox oy points
    lassign [dict get $points $key] px py xa xb
    return [list [expr {$px + $ox}] [expr {$py + $oy}] [expr {$xa + $ox}] [expr {$xb + $ox}]]
}

# one feed along its track and across: name, length, undrawn length
proc feed_leg {port along drawn across} {
    set length [expr {$along + $across}]
    return [list $port $length [expr {max(0.0, $along - $drawn) + $across}]]
}

# R, L and C of each feed. The two feeds of a section with the line alone
# share the whole line's inductance by length.
proc finish_feeds {legs lumped} {
    global linewidth
    set result {}
    set total 0.0
    foreach leg $legs { set total [expr {$total + [lindex $leg 1]}] }
    foreach leg $legs {
        lassign $leg port length bare
        if {$lumped} {
            set ph [expr {[bar_ph $total $linewidth 2.0] * $length / $total}]
        } else {
            set ph [bar_ph $length $linewidth 2.0]
        }
        lappend result [list $port $length $bare [wire_ohms metal6 $length $linewidth] $ph [line_ff $bare]]
    }
    return $result
}

# Feeds to the coils of a section, the p coil above its line and the n coil
# below, each with its ports feedpitch either side of its centre. prev and
# next hold the port x, port y and drawn track end of each side, or nothing
# at the core's ends.
proc coil_feeds {k xcp ycp xcn ycn prev next} {
    global feedpitch
    set legs {}
    foreach side {p n} xc [list $xcp $xcn] yc [list $ycp $ycn] {
        if {[dict exists $prev $side]} {
            lassign [dict get $prev $side] px py xend
            lappend legs [feed_leg b[expr {$k - 1}]$side [expr {$xc - $feedpitch - $px}] [expr {$xend - $px}] [expr {abs($yc - $py)}]]
        }
        if {[dict exists $next $side]} {
            lassign [dict get $next $side] px py xend
            lappend legs [feed_leg a$k$side [expr {$px - $xc - $feedpitch}] [expr {$px - $xend}] [expr {abs($yc - $py)}]]
        }
    }
    return [finish_feeds $legs 0]
}

# feeds of an inner section with the line alone, split at the gap's centre xm
proc line_feeds {k xm prev next} {
    set result {}
    foreach side {p n} {
        lassign [dict get $prev $side] lx ly lend
        lassign [dict get $next $side] rx ry rend
        set jog [expr {abs($ry - $ly) / 2.0}]
        set legs [list [feed_leg b[expr {$k - 1}]$side [expr {$xm - $lx}] [expr {$lend - $lx}] $jog] \
                       [feed_leg a$k$side [expr {$rx - $xm}] [expr {$rx - $rend}] $jog]]
        set result [concat $result [finish_feeds $legs 1]]
    }
    return $result
}

# feed of an end section with the line alone, from the cell port to the core's port
proc end_feeds {port length drawn} {
    set legs {}
    foreach side {p n} { lappend legs [feed_leg $port$side $length $drawn 0.0] }
    return [finish_feeds $legs 0]
}

proc feed_sum {feeds side} {
    set sum 0.0
    foreach feed $feeds {
        if {[string index [lindex $feed 0] end] eq $side} { set sum [expr {$sum + [lindex $feed 4]}] }
    }
    return $sum
}

proc feed_mean {feeds} {
    return [expr {([feed_sum $feeds p] + [feed_sum $feeds n]) / 2.0}]
}

# input ports of a cell shape placed at x: port x, port y, drawn track start
proc entry_ports {shape x} {
    set ports [dict create]
    foreach s {p n} {
        lassign [dict get $shape in$s] px py xa xb
        dict set ports $s [list [expr {$x + $px}] $py [expr {$x + $xa}]]
    }
    return $ports
}

# bar length that carries a given inductance on the line
proc line_length {ph} {
    global linewidth
    set low 0.0
    set high 5000.0
    while {$high - $low > 0.005} {
        set mid [expr {($low + $high) / 2.0}]
        if {[bar_ph $mid $linewidth 2.0] < $ph} { set low $mid } else { set high $mid }
    }
    return $low
}

# Cells in line order on the vss bus, the first at x = 0. Each section gets a
# coil where its wanted inductance reaches the feeds that a footprint forces
# plus the least coil, and otherwise its two cells are spaced so that the line
# alone carries it. Coils of a section lie above the p line and below the n
# line, the n coil shifted along the line against the p coil so that every
# port reaches its two coils by feeds of one length. The end coils lie
# beyond the core's ends.
load atten_cells
set busy 0.0
foreach cell [lsort -unique $line] {
    set name "core_[string range $cell 4 end]"
    lassign [dict get $cell_info $name] bb points
    set busy [expr {max($busy, [lindex [dict get $points vss] 1] - [lindex $bb 1])}]
}

set placed {}
set feedlines {}
set footprints {}
set sections {}
array set fpright {p -1e9 n -1e9}
set xr 0.0
for {set k 0} {$k <= 7} {incr k} {
    set ph [lindex $wanted $k]
    set prev [dict create]
    set previous ""
    if {$k > 0} {
        set xr [lindex [lindex $placed end 1] 2]
        set previous [cell_shape "core_[string range [lindex $line [expr {$k - 1}]] 4 end]" $busy]
        foreach s {p n} {
            lassign [port_point [lindex $placed end] out$s] px py xa xb
            dict set prev $s [list $px $py $xb]
        }
    }
    set next ""
    if {$k < 7} { set next [cell_shape "core_[string range [lindex $line $k] 4 end]" $busy] }

    if {$k == 0 || $k == 7} {
        # end section: the line from the port to the core's edge, or a coil beyond it
        if {$k == 0} {
            set ends [entry_ports $next 0.0]
            lassign [dict get $ends p] px py xtrack
            set inside $px
            set drawn [expr {$px - $xtrack}]
        } else {
            lassign [dict get $prev p] px py xtrack
            set inside [expr {$xr - $px}]
            set drawn [expr {$xtrack - $px}]
        }
        set port [expr {$k == 0 ? "a0" : "b6"}]
        set leastline [feed_mean [end_feeds $port $inside $drawn]]
        set coil $leastcoil
        set leastfoot ""
        for {set pass 0} {$pass < 6} {incr pass} {
            lassign [footprint_of $coil] turns diameter side
            set xc [expr {$k == 0 ? -$endclear - $side / 2.0 : $xr + $endclear + $side / 2.0}]
            if {$k == 0} {
                set ycp [expr {[lindex [dict get $ends p] 1] + $coilrise}]
                set ycn [expr {[lindex [dict get $ends n] 1] - $coilrise}]
                set feeds [coil_feeds 0 $xc $ycp $xc $ycn {} $ends]
            } else {
                set ycp [expr {[lindex [dict get $prev p] 1] + $coilrise}]
                set ycn [expr {[lindex [dict get $prev n] 1] - $coilrise}]
                set feeds [coil_feeds 7 $xc $ycp $xc $ycn $prev {}]
            }
            set forced [feed_mean $feeds]
            if {$leastfoot eq ""} { set leastfoot [expr {$forced + $leastcoil}] }
            if {$ph < $leastfoot} break
            set coil [expr {max($ph - $forced, $leastcoil)}]
        }
        if {$ph >= $leastfoot} {
            set kind coil
            set gap 0.0
            lappend footprints [list xl$k $coil $turns $diameter $side $xc $ycp $xc $ycn]
        } else {
            set kind line
            set length [expr {max([line_length $ph], $inside)}]
            set gap [expr {$length - $inside}]
            set feeds [end_feeds $port $length $drawn]
            set coil 0.0
            set xedge [expr {$k == 0 ? $px - $length : $px + $length}]
            set endports [expr {$k == 0 ? $ends : $prev}]
            lappend footprints [list xl$k 0.0 0 0.0 0.0 $xedge [lindex [dict get $endports p] 1] $xedge [lindex [dict get $endports n] 1]]
        }
    } else {
        # inner section, line alone at the closest spacing first
        set trial [entry_ports $next [expr {$xr + $gapline}]]
        set leastline [feed_mean [line_feeds $k [expr {$xr + $gapline / 2.0}] $prev $trial]]

        # coil heights and the shift of the p coil against the n coil
        set top [expr {max([dict get $previous top], [dict get $next top])}]
        set bottom [expr {min([dict get $previous bottom], [dict get $next bottom])}]
        set ay [dict create]
        foreach s {p n} {
            dict set by $s [lindex [dict get $prev $s] 1]
            dict set ay $s [lindex [dict get $trial $s] 1]
        }
        set shift [expr {([dict get $by p] + [dict get $by n] - [dict get $ay p] - [dict get $ay n]) / 2.0}]
        set sum [expr {([dict get $by p] + [dict get $by n] + [dict get $ay p] + [dict get $ay n]) / 2.0}]
        set ycp [expr {max($top, $sum - $bottom)}]
        set ycn [expr {$sum - $ycp}]

        set coil $leastcoil
        set leastfoot ""
        for {set pass 0} {$pass < 6} {incr pass} {
            lassign [footprint_of $coil] turns diameter side
            set gap [expr {max($gapcoil + abs($shift), 2.0 * ($fpright(p) + $side / 2.0 - $xr) - $shift,
                                2.0 * ($fpright(n) + $side / 2.0 - $xr) + $shift)}]
            set xcn [expr {$xr + $gap / 2.0 - $shift / 2.0}]
            set xcp [expr {$xcn + $shift}]
            set feeds [coil_feeds $k $xcp $ycp $xcn $ycn $prev [entry_ports $next [expr {$xr + $gap}]]]
            set forced [feed_mean $feeds]
            if {$leastfoot eq ""} { set leastfoot [expr {$forced + $leastcoil}] }
            if {$ph < $leastfoot} break
            set coil [expr {max($ph - $forced, $leastcoil)}]
        }
        if {$ph >= $leastfoot} {
            set kind coil
            lappend footprints [list xl$k $coil $turns $diameter $side $xcp $ycp $xcn $ycn]
            set fpright(p) [expr {$xcp + $side / 2.0}]
            set fpright(n) [expr {$xcn + $side / 2.0}]
        } else {
            # spacing for the wanted line: the line runs from port to port and jogs once
            set kind line
            set coil 0.0
            set low $gapline
            set high [expr {$gapline + 5000.0}]
            if {$leastline < $ph} {
                while {$high - $low > 0.005} {
                    set mid [expr {($low + $high) / 2.0}]
                    set trial [entry_ports $next [expr {$xr + $mid}]]
                    if {[feed_mean [line_feeds $k [expr {$xr + $mid / 2.0}] $prev $trial]] < $ph} { set low $mid } else { set high $mid }
                }
            }
            set gap $low
            set feeds [line_feeds $k [expr {$xr + $gap / 2.0}] $prev [entry_ports $next [expr {$xr + $gap}]]]
            lappend footprints [list xl$k 0.0 0 0.0 0.0 [expr {$xr + $gap / 2.0}] [dict get $ay p] [expr {$xr + $gap / 2.0}] [dict get $ay n]]
        }
    }
    set feedlines [concat $feedlines $feeds]
    lappend sections [list $k $ph $kind $gap $leastline $leastfoot $feeds $coil]

    if {$next ne ""} {
        set x [expr {$k == 0 ? 0.0 : $xr + $gap}]
        set name "core_[string range [lindex $line $k] 4 end]"
        set cellbb [lindex [dict get $cell_info $name] 0]
        set y [expr {$busy - ([lindex [dict get [lindex [dict get $cell_info $name] 1] vss] 1] - [lindex $cellbb 1])}]
        set b [use_cell $name x$k $x $y]
        lappend placed [list $k $b [expr {[lindex $b 0] - [lindex $cellbb 0]}] [expr {[lindex $b 1] - [lindex $cellbb 1]}] \
                            [lindex [dict get $cell_info $name] 1]]
    }
}
set xend $xr

# every footprint must clear each cell and every other footprint on its side
set boxes {}
foreach item $footprints {
    lassign $item fname ph turns diameter side xcp ycp xcn ycn
    if {$side == 0} continue
    lappend boxes [list $fname p [expr {$xcp - $side / 2.0}] $ycp [expr {$xcp + $side / 2.0}] [expr {$ycp + $side}]]
    lappend boxes [list $fname n [expr {$xcn - $side / 2.0}] [expr {$ycn - $side}] [expr {$xcn + $side / 2.0}] $ycn]
}
foreach box $boxes {
    lassign $box fname fside x1 y1 x2 y2
    foreach cellitem $placed {
        lassign [lindex $cellitem 1] cx1 cy1 cx2 cy2
        if {$cx2 > $x1 + 1e-3 && $cx1 < $x2 - 1e-3 && $cy2 > $y1 + 1e-3 && $cy1 < $y2 - 1e-3} {
            error "footprint $fname$fside overlaps cell [lindex $cellitem 0]"
        }
    }
    foreach other $boxes {
        lassign $other oname oside ox1 oy1 ox2 oy2
        if {$oname eq $fname && $oside eq $fside} continue
        if {$ox2 > $x1 + 1e-3 && $ox1 < $x2 - 1e-3 && $oy2 > $y1 + 1e-3 && $oy1 < $y2 - 1e-3} {
            error "footprint $fname$fside overlaps footprint $oname$oside"
        }
    }
}

# vss bus on TopMetal1 through every cell's local node, ports at both ends
rect metal6 0 [expr {$busy - $linewidth / 2.0}] $xend [expr {$busy + $linewidth / 2.0}]

# ports in the schematic's order
set number 1
foreach item $placed {
    lassign $item index b ox oy points
    foreach {port key} [list a${index}p inp a${index}n inn b${index}p outp b${index}n outn] {
        lassign [dict get $points $key] px py
        port_label $port metal6 [expr {$px + $ox}] [expr {$py + $oy}] $number
        incr number
    }
}
foreach net {ctl ctlb} {
    foreach item $placed {
        lassign $item index b ox oy points
        lassign [dict get $points $net] px py
        port_label $net$index metal3 [expr {$px + $ox}] [expr {$py + $oy}] $number
        incr number
    }
}
port_label vss metal6 1.0 $busy $number
box values [s [expr {$xend - 1.0}]]um [s $busy]um [s [expr {$xend - 1.0}]]um [s $busy]um
label vss c metal6

# ===========================================================================
# Feed lines, coils and sections
# ===========================================================================
# A feed runs from the cell's port along its track and across to the coil
# port, to the middle of the gap where an inner section has no coil, or to
# the core's port where an end section has none. Its inductance is the
# straight-bar value for the whole length (for an inner section with no coil,
# the share by length of the whole line's value), and its capacitance only
# for the part that is not drawn, since the drawn track is in the
# extraction. Both are estimates. A section without a coil joins its two
# feeds in the core netlist.

set coiled {}
foreach item $sections { lappend coiled [expr {[lindex $item 2] eq "coil"}] }

# node of each feed's coil side in atten_core
proc feed_node {port coiled} {
    regexp {^([ab])(\d)([pn])$} $port -> end index side
    if {$end eq "a"} {
        if {[lindex $coiled $index]} { return $port }
        return [expr {$index == 0 ? "in$side" : "b[expr {$index - 1}]$side"}]
    }
    if {$index == 6 && ![lindex $coiled 7]} { return out$side }
    return $port
}

set handle [open feed_lines.spice w]
puts $handle "* feed lines from each cell port to its coil, estimated by layout/atten_cells.tcl"
puts $handle "* name  coil side  cell side  vss  feed  r (wcs)  l  c (undrawn part only)"
foreach item $feedlines {
    lassign $item port length bare ohms ph ff
    if {[string index $port 0] eq "a"} {
        set entry [format "xf%-5s %-6s %-10s vss  feed  r=%.4f  l=%.1fp  c=%.2ff" $port $port ${port}_cell $ohms $ph $ff]
    } else {
        set entry [format "xf%-5s %-10s %-6s vss  feed  r=%.4f  l=%.1fp  c=%.2ff" $port ${port}_cell $port $ohms $ph $ff]
    }
    puts $handle [format "* %s: %.1f um, %.1f um of it undrawn" $port $length $bare]
    puts $handle $entry
    puts $entry
}
puts $handle ""
puts $handle "* line coils of atten_core, written by layout/atten_cells.tcl: each the"
puts $handle "* section's wanted inductance less its feeds"
foreach item $sections {
    lassign $item k ph kind gap leastline leastfoot feeds coil
    if {$kind ne "coil"} continue
    foreach side {p n} {
        set from [expr {$k == 0 ? "in$side" : "b[expr {$k - 1}]$side"}]
        set to [expr {$k == 7 ? "out$side" : "a$k$side"}]
        set value [expr {$ph - [feed_sum $feeds $side]}]
        puts $handle [format "xl%d%s  %-5s %-5s coil  l=%.1fp" $k $side $from $to $value]
    }
}
puts $handle ""
puts $handle "* cells and feeds in atten_core, written by layout/atten_cells.tcl"
set nodes {}
for {set k 0} {$k < 7} {incr k} {
    foreach port [list a${k}p a${k}n b${k}p b${k}n] { lappend nodes [feed_node $port $coiled] }
}
puts $handle "xfed  [join [lrange $nodes 0 15] " "]"
puts $handle "+ [join [lrange $nodes 16 end] " "]"
puts $handle "+ ctl0 ctl1 ctl2 ctl3 ctl4 ctl5 ctl6 ctlb0 ctlb1 ctlb2 ctlb3 ctlb4 ctlb5 ctlb6 vss  atten_fed"
close $handle

# wanted against drawn inductance, each section and side
set handle [open sections.txt w]
puts $handle "# line sections written by layout/atten_cells.tcl (pH a side, gap in um): section, wanted, least with the line alone, least with a footprint, line p, line n, coil p, coil n, total p, total n, gap, kind"
foreach item $sections {
    lassign $item k ph kind gap leastline leastfoot feeds coil
    set row [list xl$k $ph $leastline $leastfoot]
    foreach side {p n} { lappend row [feed_sum $feeds $side] }
    foreach side {p n} { lappend row [expr {$kind eq "coil" ? $ph - [feed_sum $feeds $side] : 0.0}] }
    foreach side {p n} { lappend row [expr {$kind eq "coil" ? $ph : [feed_sum $feeds $side]}] }
    lappend row $gap $kind
    puts $handle [format "%-4s %7.1f %7.1f %7.1f %7.1f %7.1f %7.1f %7.1f %7.1f %7.1f %8.2f %s" {*}$row]
    puts [format "section %s: %s" xl$k [join $row " "]]
}
close $handle

set handle [open footprints.txt w]
puts $handle "# coil footprints written by layout/atten_cells.tcl: name, pH, turns, inner diameter, side, p centre x, bottom of the p footprint, n centre x, top of the n footprint (um); side 0 for a section with the line alone, at the middle of its gap or its core port and the p and n line heights"
foreach item $footprints {
    lassign $item name ph turns diameter side xcp ycp xcn ycn
    puts $handle [format "%-4s %6.1f %d %7.2f %7.2f %8.2f %7.2f %8.2f %7.2f" $name $ph $turns $diameter $side $xcp $ycp $xcn $ycn]
    if {$side > 0} {
        puts [format "coil %s %.0f pH: %d turns, %.2f um inside, footprint %.1f um" $name $ph $turns $diameter $side]
    } else {
        puts [format "coil %s: no footprint" $name]
    }
}
close $handle

# Resistance at the wiring values picked above: through path of each cell
# side (port, series element, port), each stack terminal to its track, each
# shunt arm to the local vss node, each resistor and capacitor pin to its
# track, and each track between two neighbouring pins. The high-end table is
# resistance.txt, the others resistance_typical.txt and resistance_low.txt.
set table [expr {$wiring eq "high" ? "resistance.txt" : "resistance_$wiring.txt"}]
set handle [open $table w]
puts $handle "# resistance with $wiring wiring values written by layout/atten_cells.tcl (ohm): kind, cell, side, element, ohms; segment rows name the track and the elements at its two ends"
foreach item $placed {
    lassign $item index b ox oy points
    set cell "[string range [lindex $line $index] 4 end]_$index"
    foreach side {p n} {
        puts $handle [format "through   %-8s %s  %-10s %.4f" $cell $side [dict get $points series] [dict get $points through]]
        foreach term [dict get $points terminals] {
            lassign $term ename net ohms
            puts $handle [format "terminal  %-8s %s  %-10s %.4f" $cell $side "$ename.$net" $ohms]
        }
        foreach shunt [dict get $points shunts] {
            lassign $shunt ename nohms pohms
            puts $handle [format "vss       %-8s %s  %-10s %.4f" $cell $side $ename [expr {$side eq "n" ? $nohms : $pohms}]]
        }
        foreach passive [dict get $points passives] {
            lassign $passive ename net ohms
            puts $handle [format "pin       %-8s %s  %-10s %.4f" $cell $side "$ename.$net" $ohms]
        }
        foreach segment [dict get $points segments] {
            lassign $segment net ea eb ohms
            puts $handle [format "segment   %-8s %s  %-4s %-6s %-6s %.4f" $cell $side $net $ea $eb $ohms]
        }
    }
}
close $handle
set handle [open $table]
puts [read $handle]
close $handle

select top cell
puts "atten_cells bbox [box values]"
writeall force
gds write $gdsout
puts "wrote $gdsout"
quit -noprompt
