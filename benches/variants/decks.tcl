# Run as: tclsh benches/variants/decks.tcl   (writes every variant's strike and leakage
# decks, and the chosen variant's as the decks of benches/)
set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root tools text.tcl]

# VARIANTS
# Struck nets past n0 to n3, each with its probe; the C-element variants add the
# midpoints of the output stacks. strike_nets.sp strikes every one, strike_window.sp the
# storage and data nets.
set chosen own_nets_c
set variants {
    shared_db    {data {db} input d}
    split_db     {data {db1 db3} input d}
    own_nets     {data {db1 db3 d0 d2 de} input d}
    three_access {data {db1 db3} input d}
}
foreach name [dict keys $variants] {
    dict set variants ${name}_c [dict merge [dict get $variants $name] {output {qp qn}}]
}
set titles {
    shared_db    "dice_lat_1 as first drawn, one DB net for the n1 and n3 access devices"
    split_db     "dice_lat_1 with one DB inverter per access device of n1 and n3"
    own_nets     "dice_lat_1 with one data net per access device"
    three_access "dice_lat_1 written through n0 from D and through n1 and n3, n2 by the loop"
}

proc source_line {index node} {
    return "idut$index $node VGND exp(0 {-push_dut$index*amplitude} {strike_at} {tau_rise} {strike_at} {tau_fall})"
}

# Internal nets of a CDL subcircuit, n0 to n3 first and the rest in the order of first use.
proc internal_nets {path} {
    set ports {}
    set nets {}
    foreach line [split [read_text $path] \n] {
        if {[regexp -nocase {^\.subckt\s+\S+\s+(.*)$} $line -> words]} {
            set ports [string tolower $words]
        } elseif {[regexp -nocase {^x} $line]} {
            foreach net [lrange $line 1 4] {
                set net [string tolower $net]
                if {$net ni $ports && $net ni $nets} {
                    lappend nets $net
                }
            }
        }
    }
    set storage [lmap net {n0 n1 n2 n3} {expr {$net in $nets ? $net : [continue]}}]
    return [concat $storage [lmap net $nets {expr {$net in $storage ? [continue] : $net}}]]
}

# Diffusion kinds of each internal net of a CDL subcircuit: a dict from net to a list
# holding n for an nfet source or drain and p for a pfet one.
proc diffusions {path} {
    set kinds [dict create]
    foreach line [split [read_text $path] \n] {
        if {![regexp -nocase {^x\S*\s+(\S+)\s+\S+\s+(\S+)\s+\S+\s+(\S+)} $line -> drain source model]} {
            continue
        }
        set kind [expr {[string match -nocase *pfet* $model] ? "p" : "n"}]
        foreach net [list $drain $source] {
            dict lappend kinds [string tolower $net] $kind
        }
    }
    return $kinds
}

# LEAK DECK
# Every internal net gets a nodeset. The storage nodes and Q default to the opposite
# stored value and the other nets to 0, and the transient replaces them all.
proc leak_deck {name title cdl offsum path kit_suffix} {
    set nets [internal_nets $cdl]
    set params {}
    set nodesets {}
    foreach data {0 1} {
        foreach stored {0 1} {
            set state d${data}_q$stored
            set words {}
            set sets {}
            foreach net [concat $nets q] {
                switch -regexp -- $net {
                    {^(n0|n2|q)$} {set value [expr {$stored ? 0 : "{vdd}"}]}
                    {^(n1|n3)$} {set value [expr {$stored ? "{vdd}" : 0}]}
                    default {set value 0}
                }
                lappend words ns_dut_${state}_$net=$value
                set node [expr {$net eq "q" ? "q_dut_$state" : "xdut_$state.$net"}]
                lappend sets "v($node)={ns_dut_${state}_$net}"
            }
            lappend params ".param [join $words]"
            lappend nodesets ".nodeset [join $sets]"
        }
    }
    if {$offsum eq ""} {
        set devices "* OFF DEVICES\n* The strip drawer draws only the chosen variant, so this one has no off-device sum."
        set control ""
        set print ""
    } else {
        set devices [string trimright [read_text $offsum]]
        set control "* OFF-CURRENT SUM\nlet offsum_pw = -v(lone) * i(vlone) * 1e12\nlet offsum_error_pct = 100 * abs(offsum_pw - d1_q0_pw) / d1_q0_pw\n"
        set print "offsum_pw offsum_error_pct"
    }
    set map [list NAME $name TITLE $title DUT_NODESET_PARAMS [join $params \n] \
        DUT_NODESETS [join $nodesets \n] DUT_NODES $nets OFFSUM_DEVICES $devices \
        OFFSUM_CONTROL $control OFFSUM_PRINT $print KIT_SUFFIX $kit_suffix]
    write_text $path [string trimright [string map $map [read_text [file join $::root benches variants leak.template]]] \n]
}

# STRIKE DECKS
proc decks {name variant title folder rig suffix cdl} {
    set nets {n0 n1 n2 n3}
    set probes {xdut.n0 xdut.n1 xdut.n2 xdut.n3}
    foreach net [dict get $variant data] {
        lappend nets $net
        lappend probes xdut.$net
    }
    set window_nets $nets
    set window_probes $probes
    set window_clamped $probes
    if {[dict exists $variant output]} {
        foreach net [dict get $variant output] {
            lappend nets $net
            lappend probes xdut.$net
            lappend window_clamped xdut.$net
        }
    }
    lappend nets [dict get $variant input]
    lappend probes [dict get $variant input]

    set map [list TITLE $title NAME $name RIG $rig]
    # D stands for its driver's output, which has both diffusions.
    set kinds [dict merge [diffusions $cdl] [dict create [dict get $variant input] {n p}]]
    set rise {}
    set sink {}
    foreach net $nets {
        if {![dict exists $kinds $net]} {
            error "$name: $net has no diffusion in [file tail $cdl]"
        }
        lappend rise [expr {"p" in [dict get $kinds $net]}]
        lappend sink [expr {"n" in [dict get $kinds $net]}]
    }
    lappend map NETS_RISE $rise NETS_SINK $sink
    foreach key {NAMES ENTRIES STORED LEVELS PUSHES CHARGES DELAYS} {
        set fixed($key) {}
    }
    foreach line [split [read_text [file join $::root tests cases strike_nets fixed_cases.txt]] \n] {
        if {[regexp {^\s*(#|$)} $line]} {
            continue
        }
        if {[llength $line] != 7} {
            error "fixed_cases.txt: unreadable line: $line"
        }
        lassign $line case net stored level push charge delay
        set pattern [expr {$net eq "db" ? {^db\d?$} : "^$net\$"}]
        set entries [lsearch -all -regexp $nets $pattern]
        if {![llength $entries]} {
            error "fixed_cases.txt: $case strikes $net, which $name has no net for"
        }
        foreach entry $entries {
            lappend fixed(NAMES) $case
            lappend fixed(ENTRIES) $entry
            lappend fixed(STORED) $stored
            lappend fixed(LEVELS) $level
            lappend fixed(PUSHES) [dict get {up 1 down -1} $push]
            lappend fixed(CHARGES) $charge
            lappend fixed(DELAYS) $delay
        }
    }
    foreach key [array names fixed] {
        lappend map FIXED_$key $fixed($key)
    }
    # Every net of the cell is clamped at the start of a run, the struck ones first in the
    # order of their entries.
    foreach {key list_nets list_probes clamped} [list NETS $nets $probes $probes \
            WINDOW $window_nets $window_probes $window_clamped] {
        set indices {}
        set params {}
        set sources {}
        set inverted {}
        foreach net $list_nets probe $list_probes {
            set index [llength $indices]
            lappend indices $index
            lappend params push_dut$index=0
            lappend sources [source_line $index $probe]
            lappend inverted [regexp {^(n1|n3|db\d?|de)$} $net]
        }
        set clamp_params {}
        set clamps {}
        foreach probe $clamped {
            set index [llength $clamp_params]
            lappend clamp_params ic_dut$index=0
            lappend clamps "v($probe)={ic_dut$index}"
        }
        lappend clamp_params ic_out=0
        lappend clamps "v(q)={ic_out}"
        lappend map ${key}_INDICES $indices ${key}_NETS $list_nets ${key}_PROBES $list_probes \
            ${key}_PARAMS $params ${key}_SOURCES [join $sources \n] ${key}_INVERTED $inverted \
            ${key}_IC_PARAMS $clamp_params ${key}_IC $clamps ${key}_CLAMPED $clamped
    }
    foreach deck {strike_nets strike_window} {
        set template [read_text [file join $::root benches variants $deck.template]]
        write_text [file join $folder $deck$suffix.sp] [string trimright [string map $map $template] \n]
    }
}

foreach name [dict keys $variants] {
    set base [regsub {_c$} $name {}]
    set title [dict get $titles $base]
    if {$base ne $name} {
        append title ", Q from a C-element of n1 and n3"
    }
    set folder [file join $root benches variants $name]
    set cdl [file join $root cells dice_lat_1 variants $name.cdl]
    set offsum [file join $folder offsum.sp]
    if {![file exists $offsum]} {
        set offsum ""
    }
    decks $name [dict get $variants $name] $title $folder ../../strike {} $cdl
    leak_deck $name $title $cdl $offsum [file join $folder leak.sp] #
    if {$name eq $chosen} {
        decks $name [dict get $variants $name] $title [file join $root benches] strike _dice_lat_1 $cdl
        leak_deck $name $title $cdl $offsum [file join $root benches leak_dice_lat_1.sp] {}
    }
}
