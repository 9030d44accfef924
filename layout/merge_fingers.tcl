# usage: tclsh layout/merge_fingers.tcl EXTRACTED MERGED
# fingers are counted with m, not summed into w with ng: the kit's psp card gives
# a w=300u ng=30 device about 14 times the gate conductance at 2 GHz of thirty
# 10 um fingers, while m=30 reproduces the fingers exactly

namespace eval merge {}

proc merge::parameters {words} {
    set values [dict create]
    foreach word $words {
        if {![regexp {^([A-Za-z_]+)=(\S+)$} $word -> key value]} {
            error "device parameter '$word' is not of the form key=value"
        }
        dict set values [string tolower $key] $value
    }
    return $values
}

# spice value with a scale suffix, in base units
proc merge::number {text} {
    if {![regexp -nocase {^([-+]?[0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)(meg|[fpnumk])?$} $text -> mantissa suffix]} {
        error "'$text' is not a number"
    }
    set scale [dict create f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6]
    set factor 1.0
    if {$suffix ne ""} {
        set factor [dict get $scale [string tolower $suffix]]
    }
    return [expr {$mantissa * $factor}]
}

proc merge::is_mos {model} {
    return [regexp {^sg13_(hv|lv)_(nmos|pmos)$} $model]
}

proc merge::netlist {lines} {
    set output {}
    set groups [dict create]
    foreach line $lines {
        if {[string match {+*} $line]} {
            error "continuation lines are not read: '$line'"
        }
    }
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {![string match -nocase {x*} [lindex $words 0]] || [llength $words] < 6
                || ![merge::is_mos [lindex $words 5]]} {
            lappend output [list line $line]
            continue
        }
        lassign $words name drain gate source bulk model
        set values [merge::parameters [lrange $words 6 end]]
        foreach key {w l} {
            if {![dict exists $values $key]} {
                error "device $name has no $key"
            }
        }
        set length [merge::number [dict get $values l]]
        set width [merge::number [dict get $values w]]
        set pair [lsort [list $drain $source]]
        set key [list $model $gate $bulk $pair [format %.4g $length] [format %.4g $width]]
        if {![dict exists $groups $key]} {
            dict set groups $key [dict create name $name drain $drain source $source gate $gate \
                bulk $bulk model $model length [dict get $values l] width [dict get $values w] \
                count 0 ad 0.0 as 0.0 pd 0.0 ps 0.0 extra [dict remove $values w l m ad as pd ps]]
            lappend output [list device $key]
        }
        set group [dict get $groups $key]
        set flipped [expr {$drain ne [dict get $group drain]}]
        set copies 1
        if {[dict exists $values m]} {
            set copies [dict get $values m]
        }
        dict incr group count $copies
        foreach {own other} {ad as pd ps} {
            foreach {target source_key} [list $own [expr {$flipped ? $other : $own}] \
                    $other [expr {$flipped ? $own : $other}]] {
                if {[dict exists $values $source_key]} {
                    dict set group $target [expr {[dict get $group $target] \
                        + $copies * [merge::number [dict get $values $source_key]]}]
                }
            }
        }
        dict set groups $key $group
    }

    set lines {}
    foreach item $output {
        lassign $item kind value
        if {$kind eq "line"} {
            lappend lines $value
            continue
        }
        set group [dict get $groups $value]
        dict with group {
            set text [format "%s %s %s %s %s %s w=%s l=%s m=%d ad=%.6gp as=%.6gp pd=%.6gu ps=%.6gu" \
                $name $drain $gate $source $bulk $model $width $length $count \
                [expr {$ad / $count * 1e12}] [expr {$as / $count * 1e12}] \
                [expr {$pd / $count * 1e6}] [expr {$ps / $count * 1e6}]]
            dict for {key setting} $extra {
                append text " $key=$setting"
            }
        }
        lappend lines $text
    }
    return $lines
}

proc merge::main {argv} {
    if {[llength $argv] != 2} {
        error "usage: tclsh layout/merge_fingers.tcl EXTRACTED MERGED"
    }
    lassign $argv source target
    set channel [open $source]
    set text [read $channel]
    close $channel
    set lines [split [string trimright $text \n] \n]
    if {![string match {*.subckt *} $text] || ![string match {*.ends*} $text]} {
        error "$source holds no subcircuit"
    }
    set merged [merge::netlist $lines]
    set merged [linsert $merged 1 "* fingers merged by layout/merge_fingers.tcl from $source"]
    set channel [open $target w]
    puts $channel [join $merged \n]
    close $channel
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {merge::main $argv} message]} {
        puts stderr "merge_fingers: $message"
        exit 1
    }
}
