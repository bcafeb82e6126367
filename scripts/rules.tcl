# Latch-up and wide-metal spacing check of a layout

namespace eval rules {
    variable runset [file join [file dirname [file normalize [info script]]] rules.drc]
    variable categories {
        LU_b
        M1_wide M2_wide M3_wide M4_wide M5_wide
        M1_wide10 M2_wide10 M3_wide10 M4_wide10 M5_wide10
        TM2_wide
    }
}

# Count the items of each category in a KLayout report database.  Every
# category of the runset must be listed, so that a report cut short or
# written by another runset is refused.
proc rules::read_report {path} {
    variable categories
    if {![file readable $path]} {
        error "no report at $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {![regexp {<report-database>(.*)</report-database>\s*$} $text -> body]} {
        error "$path is not a whole report database"
    }
    if {![regexp {<categories>(.*?)</categories>\s*<cells>} $body -> listed]} {
        error "$path has no category list"
    }

    # categories
    set counts [dict create]
    foreach {-> name} [regexp -all -inline {<category>\s*<name>([^<]*)</name>} $listed] {
        dict set counts $name 0
    }
    foreach name $categories {
        if {![dict exists $counts $name]} {
            error "$path lacks the category $name"
        }
    }

    # items
    if {![regexp {<items>(.*)</items>} $body -> items] && ![regexp {<items/>} $body]} {
        error "$path has no item list"
    }
    if {[info exists items]} {
        set blocks [regexp -all -inline {<item>.*?</item>} $items]
        if {[regexp -all {<item>} $items] != [llength $blocks]} {
            error "$path has an item that is not closed"
        }
        foreach block $blocks {
            if {![regexp {<category>'?([^<']*)'?</category>} $block -> name]} {
                error "$path has an item without a category"
            }
            if {![dict exists $counts $name]} {
                error "$path has an item of the unknown category $name"
            }
            dict incr counts $name
        }
    }
    return $counts
}

# Run the runset on a layout and return the two violation counts
proc rules::check {layout report} {
    variable runset
    variable categories
    if {![file readable $layout]} {
        error "no layout at $layout"
    }
    if {![file readable $runset]} {
        error "no runset at $runset"
    }
    if {[auto_execok klayout] eq ""} {
        error "klayout is not on the PATH"
    }
    file mkdir [file dirname $report]
    file delete $report

    # run KLayout in batch, passing its log through
    puts "rules: checking $layout"
    flush stdout
    set command [list klayout -b -r $runset -rd input=[file normalize $layout] -rd report=[file normalize $report]]
    set channel [open |[concat $command [list 2>@1]] r]
    while {[gets $channel line] >= 0} {
        puts "  $line"
        flush stdout
    }
    if {[catch {close $channel} message]} {
        error "klayout failed: $message"
    }

    # sum the categories
    set counts [read_report $report]
    set wide 0
    foreach name [lrange $categories 1 end] {
        incr wide [dict get $counts $name]
    }
    return [list [dict get $counts LU_b] $wide $counts]
}

proc rules::main {arguments} {
    if {[llength $arguments] < 1 || [llength $arguments] > 2} {
        puts stderr "usage: tclsh scripts/rules.tcl LAYOUT.gds \[REPORT.lyrdb\]"
        exit 2
    }
    set layout [lindex $arguments 0]
    set report [lindex $arguments 1]
    if {$report eq ""} {
        set report [file join build rules [file rootname [file tail $layout]].lyrdb]
    }
    if {[catch {check $layout $report} result]} {
        puts stderr "rules: $result"
        exit 2
    }
    lassign $result lu wide counts
    dict for {name count} $counts {
        if {$count > 0} {
            puts "rules: $name $count"
        }
    }
    puts "lu_b_violations = $lu"
    puts "wide_space_violations = $wide"
    puts "rules: report in $report"
    exit [expr {$lu + $wide > 0}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    rules::main $argv
}
