# MAG_FILE=build/mag/ox_inv_4.mag GDS_FILE=out/ox_inv_4.gds magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc scripts/mag2gds.tcl

proc fail {message} {
    puts stderr "mag2gds: $message"
    exit 1
}

proc check_rect {where words} {
    if {[lindex $words 0] ne "rect" || [llength $words] != 5} {
        fail "$where: expected \"rect x1 y1 x2 y2\""
    }
    lassign [lrange $words 1 end] x1 y1 x2 y2
    foreach value [list $x1 $y1 $x2 $y2] {
        if {![string is entier -strict $value]} {
            fail "$where: \"$value\" is not an integer"
        }
    }
    if {$x1 >= $x2 || $y1 >= $y2} {
        fail "$where: empty rectangle"
    }
}

# Magic drops rect lines it cannot parse without a word and falls back to an
# empty cell on a bad header, so the file is checked here before it is loaded.
proc check_mag {path} {
    set channel [open $path r]
    set lines [split [read $channel] "\n"]
    close $channel

    if {[string trim [lindex $lines 0]] ne "magic"} {
        fail "$path: first line must be \"magic\""
    }

    set section ""
    set tech ""
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set where "$path:$number"
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0} {
            continue
        }
        if {$section eq "end"} {
            fail "$where: text after << end >>"
        }

        if {[regexp {^<< (\S+) >>$} [string trim $line] -> name]} {
            if {$name ni {labels properties end} && [tech layers $name] eq ""} {
                fail "$where: unknown layer \"$name\""
            }
            set section $name
            continue
        }

        set keyword [lindex $words 0]
        switch -- $section {
            "" {
                switch -- $keyword {
                    tech { set tech [lindex $words 1] }
                    magscale - timestamp {}
                    default { fail "$where: unexpected header line" }
                }
            }
            labels {
                if {$keyword ni {flabel rlabel label port}} {
                    fail "$where: unexpected label line"
                }
            }
            properties {
                if {$keyword ne "string"} {
                    fail "$where: unexpected property line"
                }
            }
            default {
                check_rect $where $words
            }
        }
    }

    if {$tech ne [tech name]} {
        fail "$path: technology \"$tech\" is not \"[tech name]\""
    }
    if {$section ne "end"} {
        fail "$path: missing << end >>"
    }
}

# Arguments
foreach name {MAG_FILE GDS_FILE} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set"
    }
}
set mag_file [file normalize $::env(MAG_FILE)]
set gds_file [file normalize $::env(GDS_FILE)]
if {[file extension $mag_file] ne ".mag" || ![file readable $mag_file]} {
    fail "cannot read $mag_file"
}
check_mag $mag_file

# Load by full path so that a cell of the same name in the kit's libraries is
# never picked up instead.
set cell [file rootname [file tail $mag_file]]
if {[catch {load [file rootname $mag_file]} message]} {
    fail "load failed: $message"
}
if {[cellname list self] ne $cell} {
    fail "$cell was not loaded"
}

# GDS output
file delete -force $gds_file
cif ostyle gdsii
if {[catch {gds write $gds_file} message]} {
    fail "gds write failed: $message"
}
if {![file exists $gds_file] || [file size $gds_file] == 0} {
    fail "no GDS written to $gds_file"
}
exit 0
