# Decks for command benches: signoff's header and cells, the kit's standard
# cells, and the project's own files with $ROOT expanded, run by ngspice in
# the bench's run folder.

namespace eval spicedeck {}

proc spicedeck::text {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path]
    set content [read $channel]
    close $channel
    return $content
}

# The signoff environment a command bench needs.
proc spicedeck::environment {} {
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST PDK_ROOT} {
        if {![info exists ::env($name)]} {
            error "$name is not set"
        }
    }
}

# Title, header, cells and standard cells, followed by BODY.
proc spicedeck::compose {title body} {
    set stdcells [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
    if {![file readable $stdcells]} {
        error "missing $stdcells"
    }
    set deck "$title\n"
    append deck [text $::env(SIGNOFF_HEADER)] "\n"
    append deck [text $::env(SIGNOFF_NETLIST)] "\n"
    append deck ".include $stdcells\n"
    append deck [inline $body] "\n.end\n"
    return $deck
}

# $ROOT expanded, and every .include of a project file replaced by that file,
# so that $ROOT inside it is expanded too.
proc spicedeck::inline {text} {
    set root [pwd]
    set result {}
    foreach line [split [string map [list {$ROOT} $root] $text] \n] {
        if {[regexp -nocase {^\s*\.include\s+(\S+)\s*$} $line -> path]
                && [string first $root [file normalize $path]] == 0} {
            lappend result "* from $path" [inline [text $path]]
        } else {
            lappend result $line
        }
    }
    return [join $result \n]
}

# A project deck without its title line and .end, with $ROOT left for compose.
proc spicedeck::body {path} {
    set lines [split [text $path] \n]
    set kept {}
    foreach line [lrange $lines 1 end] {
        if {[string trim $line] eq ".end"} {
            break
        }
        lappend kept $line
    }
    return [join $kept \n]
}

# Writes NAME.sp in the run folder and runs it; returns the log. Fails on a
# non-zero exit and on any error line, as a deck bench would.
proc spicedeck::run {name deck} {
    return [dict get [run_all [list $name $deck]] $name]
}

# Runs several decks side by side, one ngspice each; returns name -> log.
proc spicedeck::run_all {decks} {
    set folder $::env(SIGNOFF_DIR)
    file copy -force [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] \
        [file join $folder .spiceinit]
    set saved [pwd]
    cd $folder
    set ::env(PDK) ihp-sg13g2
    set pipes {}
    foreach {name deck} $decks {
        set channel [open $name.sp w]
        puts $channel $deck
        close $channel
        lappend pipes $name [open [list |sh -c "exec ngspice -b $name.sp > $name.log 2>&1"] w]
    }
    set failed {}
    foreach {name pipe} $pipes {
        if {[catch {close $pipe}]} {
            lappend failed $name
        }
    }
    cd $saved
    set logs [dict create]
    foreach {name deck} $decks {
        set log [text [file join $folder $name.log]]
        if {$name in $failed} {
            error "ngspice failed on $name.sp, see [file join $folder $name.log]"
        }
        foreach line [split $log \n] {
            if {[regexp {^\s*Error} $line]} {
                error "ngspice reported '$line' in [file join $folder $name.log]"
            }
        }
        dict set logs $name $log
    }
    return $logs
}
