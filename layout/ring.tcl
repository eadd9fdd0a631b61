# Drawn ring

# Set device sizes: total width and length in um, fingers
set starve_p_w 16.0; set starve_p_l 0.2;  set starve_p_nf 4
set excess_p_w 4.0;  set excess_p_l 0.2;  set excess_p_nf 1
set switch_p_w 2.75; set switch_p_l 0.13; set switch_p_nf 1
set side_p_w 2.0;    set side_p_l 0.13;   set side_p_nf 1
set starve_n_w 6.0;  set starve_n_l 0.2;  set starve_n_nf 2
set excess_n_w 2.0;  set excess_n_l 0.2;  set excess_n_nf 1
set switch_n_w 2.0;  set switch_n_l 0.13; set switch_n_nf 1
set foot_n_w 6.0;    set foot_n_l 0.13;   set foot_n_nf 2
set clear_p_w 1.0;   set clear_p_l 0.13;  set clear_p_nf 1
set clear_n_w 0.5;   set clear_n_l 0.13;  set clear_n_nf 1
set start_a_p_w 1.0; set start_a_p_l 0.13; set start_a_p_nf 1
set start_a_n_w 0.5; set start_a_n_l 0.13; set start_a_n_nf 1
set start_b_p_w 1.5; set start_b_p_l 0.13; set start_b_p_nf 1
set start_b_n_w 1.0; set start_b_n_l 0.13; set start_b_n_nf 1

set output build/layout/ring.gds

# Offset the tap stubs. The in-stubs of facing tiles sit 2*offset apart on
# the shared rail, so every run, the fold and the return included, has one length.
set offset 0.35

# Define drawing helpers
proc snap {value} {expr {round($value * 200) / 200.0}}
proc rect {layer x1 y1 x2 y2} {
    box values [snap [expr {min($x1, $x2)}]] [snap [expr {min($y1, $y2)}]] \
        [snap [expr {max($x1, $x2)}]] [snap [expr {max($y1, $y2)}]]
    paint $layer
}
proc via {n x y} {
    box values [snap [expr {$x - 0.1}]] [snap [expr {$y - 0.1}]] [snap [expr {$x + 0.1}]] [snap [expr {$y + 0.1}]]
    # The kit's via procedures read the box in internal units.
    units internal
    sg13g2::via${n}_draw
    units microns
}
proc stack {x y from to} {
    for {set n $from} {$n < $to} {incr n} {
        via $n $x $y
        if {$n + 1 < $to} {rect m[expr {$n + 1}] [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]}
    }
}
proc text {name x y layer} {
    box values [snap $x] [snap $y] [snap $x] [snap $y]
    label $name c $layer
}
proc place {cell x y {orient 0}} {
    box values 0 0 0 0
    getcell $cell $orient child 0 0 parent [snap $x]um [snap $y]um
}
proc pitch {l} {expr {$l + 0.38}}
proc half {l nf} {expr {$nf * [pitch $l] / 2 + 0.15}}

# Generate device cells, finger widths rounded to 10 nm
load ring_scratch
array set finger {}
array set cell {}
foreach {name kind contact bias vias} {
    starve_p pmos top 1 both  excess_p pmos top 1 both  switch_p pmos top 0 none  side_p pmos bottom 0 source
    starve_n nmos top 1 both  excess_n nmos top 1 both  switch_n nmos bottom 0 none  foot_n nmos bottom 0 both
    clear_p pmos top 0 source  clear_n nmos bottom 0 source
    start_a_p pmos top 0 source  start_a_n nmos bottom 0 source
    start_b_p pmos top 0 source  start_b_n nmos bottom 0 source
} {
    set nf [set ${name}_nf]
    set finger($name) [expr {round([set ${name}_w] / $nf * 100) / 100.0}]
    set parameters [sg13g2::sg13_lv_${kind}_defaults]
    dict set parameters w $finger($name)
    dict set parameters l [set ${name}_l]
    dict set parameters nf $nf
    dict set parameters topc [expr {$contact eq "top"}]
    dict set parameters botc [expr {$contact eq "bottom"}]
    dict set parameters conn_gates [expr {$nf > 1}]
    dict set parameters viagate [expr {100 * $bias}]
    dict set parameters viasrc [expr {$vias eq "none" ? 0 : 100}]
    dict set parameters viadrn [expr {$vias eq "both" ? 100 : 0}]
    dict set parameters guard 0
    dict set parameters doports 0
    box values 0 0 0 0
    set instance [magic::gencell_create sg13_lv_$kind sg13g2 $parameters]
    set cell($name) [instance list celldef $instance]
    set contact_of($name) $contact
    select cell $instance
    delete
}

# Place rows of the tile, bottom to top
set wide_p [expr {max($finger(starve_p), $finger(excess_p), $finger(switch_p))}]
set wide_n [expr {max($finger(starve_n), $finger(switch_n), $finger(foot_n))}]
set y_vdd 0.55
set y_pb 1.5
set y_pt [expr {$y_pb + $wide_p}]
set y_pg [expr {$y_pt + 0.22}]
set y_vbp $y_pg
set y_vbpx [expr {$y_pg + 0.43}]
set y_mid [expr {$y_pg + 1.08}]
set y_nb [expr {$y_mid + 0.8}]
set y_nt [expr {$y_nb + $wide_n}]
set y_ng [expr {$y_nt + 0.22}]
set y_vbn $y_ng
set y_vbnx [expr {$y_ng + 0.43}]
set y_vss [expr {$y_ng + 1.18}]
set y_np [expr {$y_pb + $finger(side_p) - 0.35}]
set y_nn [expr {$y_nt - $finger(excess_n) + 0.6}]
set y_foot [expr {$y_nt - 0.7}]
set y_start 0.15
set y_clear 0.6

# Place columns of the tile, left to right
proc right_of {name x gap next} {
    global ${name}_l ${name}_nf ${next}_l ${next}_nf
    expr {$x + [half [set ${name}_l] [set ${name}_nf]] + $gap + [half [set ${next}_l] [set ${next}_nf]]}
}
set x(switch_p) 0.0
set x(switch_n) 0.0
set x(side_p) [right_of switch_p 0.0 0.21 side_p]
set x(foot_n) [expr {$x(side_p) + ($foot_n_nf - 1) * [pitch $foot_n_l] / 2}]
set x(starve_p) [right_of side_p $x(side_p) 0.21 starve_p]
set x(excess_p) [right_of starve_p $x(starve_p) 0.21 excess_p]
set x(starve_n) [right_of foot_n $x(foot_n) 0.21 starve_n]
set x(excess_n) [right_of starve_n $x(starve_n) 0.21 excess_n]
foreach name {clear_p clear_n start_a_p start_a_n start_b_p start_b_n} {set x($name) 0.0}
set right [expr {max($x(excess_p) + [half $excess_p_l $excess_p_nf], $x(excess_n) + [half $excess_n_l $excess_n_nf])}]
set pitch [expr {ceil(($right + 0.21 + [half $switch_p_l 1]) * 20) / 20.0}]
set x_in -0.75
set x_out [expr {$x_in + ceil(($pitch + 6 * $offset + 0.5) / 2 * 20) / 20.0}]
set x_drain [expr {[pitch $switch_p_l] / 2}]

# Find device origins. PMOS with a top contact hang from y_pt and the others
# stand on y_pb; NMOS with a bottom contact stand on y_nb and the others hang
# from y_nt. The generator centres the poly, so a one-sided contact shifts
# the diffusion by 95 nm.
proc origin {name} {
    global finger contact_of y_pb y_pt y_nb y_nt
    set shift [expr {$contact_of($name) eq "top" ? -0.095 : 0.095}]
    set w $finger($name)
    if {[string match *_p $name]} {
        set centre [expr {$contact_of($name) eq "top" ? $y_pt - $w / 2 : $y_pb + $w / 2}]
    } else {
        set centre [expr {$contact_of($name) eq "top" ? $y_nt - $w / 2 : $y_nb + $w / 2}]
    }
    expr {$centre - $shift}
}
proc bottom {name} {global finger; expr {[origin $name] + ($::contact_of($name) eq "top" ? -0.095 : 0.095) - $finger($name) / 2}}
proc top {name} {global finger; expr {[bottom $name] + $finger($name)}}
proc columns {name} {
    global x ${name}_l ${name}_nf
    set nf [set ${name}_nf]
    set list {}
    for {set j 0} {$j <= $nf} {incr j} {lappend list [expr {$x($name) + ($j - $nf / 2.0) * [pitch [set ${name}_l]]}]}
    return $list
}
proc gate {name} {
    set list [columns $name]
    set middle [expr {[llength $list] / 2}]
    expr {([lindex $list [expr {$middle - 1}]] + [lindex $list $middle]) / 2}
}
proc devices {names} {
    global cell x
    foreach name $names {place $cell($name) $x($name) [origin $name]}
}

# Tie source and drain columns. Even columns of a starving, excess or foot
# device go to its rail, odd ones to the inner node.
proc to_track {name parity y} {
    set j 0
    foreach column [columns $name] {
        if {$j % 2 == $parity} {via 2 $column $y}
        incr j
    }
}
proc to_rail {name parity y} {
    set j 0
    foreach column [columns $name] {
        if {$j % 2 == $parity} {
            if {$y < [bottom $name]} {
                rect m1 [expr {$column - 0.13}] $y [expr {$column + 0.13}] [expr {[bottom $name] + 0.1}]
            } else {
                rect m1 [expr {$column - 0.13}] [expr {[top $name] - 0.1}] [expr {$column + 0.13}] $y
            }
        }
        incr j
    }
}
proc track {y x1 x2} {rect m3 [expr {$x1 - 0.145}] [expr {$y - 0.1}] [expr {$x2 + 0.145}] [expr {$y + 0.1}]}

set element_devices {starve_p excess_p switch_p side_p starve_n excess_n switch_n foot_n}

# Tie gates to a rail, either by a bar to the first column or straight up
proc bridge {name} {
    global x
    set first [lindex [columns $name] 0]
    if {$::contact_of($name) eq "top"} {
        set pad [expr {[top $name] + 0.22}]
        set end [expr {[top $name] - 0.1}]
    } else {
        set pad [expr {[bottom $name] - 0.22}]
        set end [expr {[bottom $name] + 0.1}]
    }
    rect m1 [expr {$first - 0.13}] [expr {$pad - 0.08}] $x($name) [expr {$pad + 0.08}]
    rect m1 [expr {$first - 0.13}] $pad [expr {$first + 0.13}] $end
}
proc jumper {name} {
    global x y_ng y_vss
    rect m1 [expr {$x($name) - 0.11}] $y_ng [expr {$x($name) + 0.11}] [expr {$y_vss - 0.35}]
}

# Draw the element tile, even or odd. The dummy has the same devices and
# wiring, but every device sits on its own rail and its stubs stop short of
# the tap runs.
proc element {mode} {
    global x y_pb y_pt y_pg y_mid y_nb y_nt y_ng y_vss y_vbpx y_vbnx y_np y_nn y_foot
    global x_in x_out x_drain pitch offset y_start y_clear element_devices
    set dummy [expr {$mode eq "dummy"}]
    load ring_[expr {$dummy ? "dummy" : "element_$mode"}]
    devices $element_devices

    # tie supplies
    to_rail starve_p 0 0.85
    to_rail excess_p 0 0.85
    to_rail foot_n 0 [expr {$y_vss - 0.35}]
    if {$dummy} {
        foreach {name parity} {starve_p 1 excess_p 1 switch_p 0 switch_p 1} {to_rail $name $parity 0.85}
        foreach {name parity} {foot_n 1 switch_n 0 switch_n 1} {to_rail $name $parity [expr {$y_vss - 0.35}]}
    }

    # join inner nodes
    to_track starve_p 1 $y_np
    to_track excess_p 1 $y_np
    stack [lindex [columns switch_p] 0] $y_np 1 3
    via 2 [lindex [columns side_p] 1] $y_np
    track $y_np [lindex [columns switch_p] 0] [lindex [columns excess_p] end]
    to_track starve_n 1 $y_nn
    to_track excess_n 1 $y_nn
    stack [lindex [columns switch_n] 0] $y_nn 1 3
    track $y_nn [lindex [columns switch_n] 0] [lindex [columns excess_n] end]
    to_track starve_n 0 $y_foot
    to_track excess_n 0 $y_foot
    to_track foot_n 1 $y_foot
    track $y_foot [lindex [columns foot_n] 1] [lindex [columns excess_n] end]

    # connect bias gates
    rect m2 [expr {$x(excess_p) - 0.13}] [expr {$y_pg - 0.145}] [expr {$x(excess_p) + 0.13}] [expr {$y_vbpx + 0.145}]
    rect m2 [expr {$x(excess_n) - 0.13}] [expr {$y_ng - 0.145}] [expr {$x(excess_n) + 0.13}] [expr {$y_vbnx + 0.145}]
    switch $mode {
        even {
            via 2 [gate starve_p] $y_pg
            via 2 [gate starve_n] $y_ng
            via 2 $x(excess_p) $y_vbpx
            jumper excess_n
        }
        odd {
            via 2 [gate starve_p] $y_pg
            via 2 [gate starve_n] $y_ng
            bridge excess_p
            via 2 $x(excess_n) $y_vbnx
        }
        dummy {
            foreach name {starve_p excess_p switch_p switch_n foot_n} {bridge $name}
            foreach name {starve_n excess_n} {jumper $name}
        }
    }

    # join side gates in poly
    if {!$dummy} {
        rect poly [expr {$x(side_p) - 0.065}] [expr {[top side_p] - 0.01}] [expr {$x(side_p) + 0.065}] [expr {$y_nb - 0.2}]
    }

    # Join the output drains. The switches carry no metal 2 over their
    # columns, which would couple each tap to np and nn.
    set drain [lindex [columns side_p] 0]
    set stub_end [expr {$dummy ? $y_vss - 0.45 : $y_vss}]
    set y_link [expr {max($y_pb, [bottom switch_p]) + 0.1}]
    rect m1 $x_drain $y_link $drain [expr {$y_link + 0.2}]
    via 1 $x_drain [expr {$y_pt - 0.2}]
    via 1 $x_drain [expr {$y_nb + 0.2}]
    rect m2 [expr {$x_drain - 0.1}] [expr {$y_pt - 0.3}] [expr {$x_drain + 0.1}] [expr {$y_nb + 0.3}]
    if {$dummy} {
        box values [expr {$x_drain - 0.1}] [expr {$y_mid - 0.6}] [expr {$x_drain + 0.1}] [expr {$y_mid - 0.3}]
        erase m2
    }
    stack $x_drain $y_mid 2 4
    rect m4 [expr {$x_drain - 0.1}] [expr {$y_mid - 0.1}] [expr {$x_out + 0.1}] [expr {$y_mid + 0.1}]
    rect m4 [expr {$x_out - 0.1}] [expr {$y_mid - 0.1}] [expr {$x_out + 0.1}] $stub_end
    if {!$dummy} {via 4 $x_out $y_vss}

    # draw edge tracks
    foreach y_track [list $y_start $y_clear] {
        rect m3 [expr {$x_in + $offset + 0.15}] [expr {$y_track - 0.1}] [expr {$x_in + $offset + $pitch - 0.15}] [expr {$y_track + 0.1}]
    }

    # Shield the out-stub from the next tile's in-stub. The two are one net
    # within a row but not at the fold, so without the vss shield the fold
    # and the return would lack the shielding that every other tap has.
    set x_shield [expr {($x_out + $pitch + $x_in) / 2}]
    rect m4 [expr {$x_shield - 0.1}] [expr {$y_mid - 0.1}] [expr {$x_shield + 0.1}] [expr {$y_vss - 0.05}]
    stack $x_shield [expr {$y_vss - 0.15}] 1 4

    # join input gates
    set x_bar -0.45
    set y_low [expr {$y_nb - 0.22}]
    if {!$dummy} {
        rect m1 [expr {$x_bar - 0.13}] [expr {$y_pg - 0.08}] 0.0 [expr {$y_pg + 0.08}]
        rect m1 [expr {$x_bar - 0.13}] $y_pg [expr {$x_bar + 0.13}] $y_mid
    }
    rect m1 [expr {$x_bar - 0.13}] $y_mid [expr {$x_bar + 0.13}] $y_low
    rect m1 [expr {$x_bar - 0.13}] [expr {$y_low - 0.08}] 0.0 [expr {$y_low + 0.08}]
    rect m1 [expr {$x_in - 0.15}] [expr {$y_mid - 0.15}] [expr {$x_bar + 0.13}] [expr {$y_mid + 0.15}]
    stack $x_in $y_mid 1 4
    rect m4 [expr {$x_in - 0.1}] [expr {$y_mid - 0.1}] [expr {$x_in + 0.1}] $stub_end
    if {!$dummy} {via 4 $x_in $y_vss}
}

# Draw an inverter in the frame of an element tile, its output on metal 3
# at y_out
proc inverter {name y_out} {
    global x_drain y_pt y_pg y_nb y_vss
    load ring_inverter_$name
    devices [list ${name}_p ${name}_n]
    to_rail ${name}_n 0 [expr {$y_vss - 0.35}]
    to_rail ${name}_p 0 0.85
    rect m1 -0.13 $y_pg 0.13 [expr {$y_nb - 0.22}]
    rect m2 [expr {$x_drain - 0.1}] [expr {min($y_out - 0.145, $y_pt - 0.3)}] [expr {$x_drain + 0.1}] [expr {$y_nb + 0.2}]
    via 2 $x_drain $y_out
}

# Draw side ties. The side gate goes down to the start edge track, which
# is tied to vdd in elements 0 to 29, or to the cleared line at element 30.
# The dummy under those lines takes vdd straight from the rail.
proc tie {name} {
    global x y_pb y_start y_clear
    load ring_tie_$name
    set y_gate [expr {$y_pb - 0.22}]
    set x_tie [expr {$x(side_p) - 0.3}]
    set x_track [expr {$x(starve_p) + 0.3}]
    if {$name eq "pass"} {
        rect m1 [expr {$x(side_p) - 0.13}] 0.85 [expr {$x(side_p) + 0.13}] [expr {$y_gate + 0.05}]
        return
    }
    rect m1 [expr {$x_tie - 0.15}] [expr {$y_gate - 0.105}] [expr {$x(side_p) + 0.13}] [expr {$y_gate + 0.105}]
    via 1 $x_tie $y_gate
    rect m2 [expr {$x_tie - 0.1}] [expr {$y_start - 0.145}] [expr {$x_tie + 0.1}] $y_gate
    via 2 $x_tie [expr {$name eq "clear" ? $y_clear : $y_start}]
    if {$name in {supply clear}} {
        rect m2 [expr {$x_track - 0.2}] [expr {$y_start - 0.145}] [expr {$x_track + 0.2}] [expr {$y_start + 0.3}]
        via 2 $x_track $y_start
        via 1 $x_track [expr {$y_start + 0.2}]
    }
    if {$name eq "supply"} {stack [expr {$x_track + 0.7}] $y_clear 1 3}
}

foreach mode {even odd dummy} {element $mode}
inverter clear $y_clear
inverter start_a $y_mid
inverter start_b $y_start
foreach name {supply pass start clear} {tie $name}

# Frame the tiles. Row a runs left to right, and row b is turned half round
# above it and runs back, so the two rows share the vss rail.
proc frame {row column} {
    global pitch x_in offset y_vss
    if {$row eq "a"} {return [list [expr {$column * $pitch}] 0.0 0]}
    return [list [expr {($column + 1) * $pitch + 2 * $x_in + 2 * $offset}] [expr {2 * $y_vss}] 180]
}
proc slot {element} {expr {$element < 16 ? [list a $element] : [list b [expr {31 - $element}]]}}
proc put {cell row column} {
    lassign [frame $row $column] x0 y0 orient
    place $cell $x0 $y0 $orient
}
proc at {row column x y} {
    lassign [frame $row $column] x0 y0 orient
    if {$orient == 0} {return [list [expr {$x0 + $x}] [expr {$y0 + $y}]]}
    return [list [expr {$x0 - $x}] [expr {$y0 - $y}]]
}

# Place the elements
load ring
for {set k 0} {$k < 32} {incr k} {
    put ring_element_[expr {$k % 2 ? "odd" : "even"}] {*}[slot $k]
    put ring_tie_[expr {$k == 31 ? "start" : $k == 30 ? "clear" : "supply"}] {*}[slot $k]
}

# Place dummies and inverters
foreach {row column} {a -1 a 16 b -1 b 16} {
    put ring_dummy $row $column
    put ring_tie_[expr {"$row$column" eq "b-1" ? "pass" : "supply"}] $row $column
}
put ring_inverter_clear b -2
put ring_inverter_start_b b -3
put ring_inverter_start_a b -4

# Leave room for the end straps
set x_buffer_end [expr {[half $start_a_p_l $start_a_p_nf] + 0.1}]
set first [expr {min([lindex [at a -1 -0.5 0] 0], [lindex [at b -4 $x_buffer_end 0] 0]) - 0.5}]
set last [expr {max([lindex [at a 16 $right 0] 0], [lindex [at b 16 -0.5 0] 0]) + 0.5}]
set left_straps [expr {$first - 3.0}]
set right_straps [expr {$last + 3.0}]

# Draw rails, wells and bias lines
proc mirror {row value} {expr {$row eq "a" ? $value : 2 * $::y_vss - $value}}
foreach row {a b} {
    interp alias {} y {} mirror $row
    rect nwell [expr {$left_straps - 0.3}] [y 0] [expr {$right_straps + 0.3}] [y [expr {$y_pt + 0.5}]]
    rect nsd [expr {$left_straps}] [y [expr {$y_vdd - 0.2}]] $right_straps [y [expr {$y_vdd + 0.2}]]
    rect nsc [expr {$left_straps + 0.07}] [y [expr {$y_vdd - 0.08}]] [expr {$right_straps - 0.07}] [y [expr {$y_vdd + 0.08}]]
    rect m1 [expr {$left_straps - 0.3}] [y [expr {$y_vdd - 0.35}]] [expr {$right_straps + 0.3}] [y [expr {$y_vdd + 0.35}]]
    foreach line {vbp vbpx vbn vbnx} {
        set yl [set y_$line]
        rect m3 [expr {$left_straps - 0.3}] [y [expr {$yl - 0.1}]] [expr {$right_straps + 0.3}] [y [expr {$yl + 0.1}]]
    }
}
rect psd $left_straps [expr {$y_vss - 0.2}] $right_straps [expr {$y_vss + 0.2}]
rect psc [expr {$left_straps + 0.07}] [expr {$y_vss - 0.08}] [expr {$right_straps - 0.07}] [expr {$y_vss + 0.08}]
rect m1 [expr {$left_straps - 0.3}] [expr {$y_vss - 0.4}] [expr {$right_straps + 0.3}] [expr {$y_vss + 0.4}]

# Strap the rows at both ends
set j 0
foreach line {vdd vbp vbpx vbn vbnx} {
    set yl [set y_$line]
    set yb [expr {2 * $y_vss - $yl}]
    foreach xs [list [expr {$left_straps + 0.3 + 0.6 * $j}] [expr {$right_straps - 0.3 - 0.6 * $j}]] {
        rect m2 [expr {$xs - 0.13}] [expr {$yl - 0.145}] [expr {$xs + 0.13}] [expr {$yb + 0.145}]
        set n [expr {$line eq "vdd" ? 1 : 2}]
        via $n $xs $yl
        via $n $xs $yb
    }
    text $line [expr {$left_straps + 0.3 + 0.6 * $j}] $y_vss m2
    incr j
}
text vss [expr {$left_straps + 4.0}] [expr {$y_vss + 0.3}] m1

# Draw tap runs on the shared rail. A run within one row carries a stub of
# 2*offset beyond its driver, so that it is as long as the fold and the return.
for {set k 0} {$k < 32} {incr k} {
    set next [expr {($k + 1) % 32}]
    set from [lindex [at {*}[slot $k] $x_out 0] 0]
    set to [lindex [at {*}[slot $next] $x_in 0] 0]
    if {($k < 16) == ($next < 16)} {
        set from [expr {$from + ($from < $to ? -2 : 2) * $offset}]
    }
    rect m5 [expr {min($from, $to) - 0.1}] [expr {$y_vss - 0.1}] [expr {max($from, $to) + 0.1}] [expr {$y_vss + 0.1}]
    text tap$k [expr {($from + $to) / 2}] $y_vss m5
}

# Draw start and clear lines
set y_start_b [expr {2 * $y_vss - $y_start}]
set y_clear_b [expr {2 * $y_vss - $y_clear}]
set x_start [lindex [at b 0 [expr {$x_in + $offset + 0.15}] 0] 0]
set x_clear [lindex [at b 1 [expr {$x_in + $offset + 0.15}] 0] 0]
set x_inverter [lindex [at b -2 $x_drain 0] 0]
set x_buffer [lindex [at b -3 $x_drain 0] 0]
rect m3 [expr {$x_buffer - 0.145}] [expr {$y_start_b - 0.1}] $x_start [expr {$y_start_b + 0.1}]
rect m3 [expr {$x_inverter - 0.145}] [expr {$y_clear_b - 0.1}] $x_clear [expr {$y_clear_b + 0.1}]
foreach {name column} {start_n -4 clr -2} {
    lassign [at b $column 0 $y_mid] xc yc
    rect m1 [expr {$xc - 0.13}] [expr {$yc - 0.13}] [expr {$xc + 0.13}] [expr {$yc + 0.13}]
    text $name $xc $yc m1
}

# Join the buffer inverters. The line lands on the second gate beside its
# bar, since the drain stripe of metal 2 runs next to the bar.
lassign [at b -4 $x_drain $y_mid] xa ya
lassign [at b -3 -0.6 $y_mid] xb yb
track $ya $xa $xb
stack $xb $yb 1 3
rect m1 [lindex [at b -3 0 0] 0] [expr {$yb - 0.13}] [expr {$xb + 0.2}] [expr {$yb + 0.13}]

# Write the layout
select top cell
file mkdir [file dirname $output]
gds write $output
quit -noprompt
