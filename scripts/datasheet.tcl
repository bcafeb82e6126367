#!/usr/bin/env tclsh
# Datasheet from the last sign-off run

package require Tcl 8.6
package require json

namespace eval datasheet {
    variable corners {tt slow_cold fast_hot}
    variable units {uA µA us µs kohm kΩ deg °}
    variable plots {
        block_diagram plots/block_diagram.png
        response plots/response.png
        impulse plots/impulse.png
        startup plots/startup.png
        response_codes plots/response_codes.png
    }
    variable code_benches {0 filter_code0 1 filter 2 filter_code2 3 filter_code3}
    variable drawn {integ1 integ2}
    variable model_plots {
        model_response plots/model_response.png
        model_hd3 plots/model_hd3.png
        model_qp_gain plots/model_qp_gain.png
        model_table model.rst
    }
}

proc datasheet::fail {message} {
    return -code error -errorcode {DATASHEET FAILURE} $message
}

# Read a whole file, failing with what it was for
proc datasheet::read_file {path what {empty_allowed 0}} {
    if {![file readable $path]} {
        fail "$what $path is missing"
    }
    set channel [open $path r]
    fconfigure $channel -encoding utf-8
    set text [read $channel]
    close $channel
    if {!$empty_allowed && [string trim $text] eq ""} {
        fail "$what $path is empty"
    }
    return $text
}

# Take a number the run printed, which must be finite
proc datasheet::number {text where} {
    if {![string is double -strict $text] || [regexp -nocase {nan|inf} $text]} {
        fail "$where: '$text' is not a number"
    }
    return $text
}

# Read report.json: verdict, checks and the items of the spec check
proc datasheet::read_report {path} {
    set text [read_file $path "report"]
    if {[catch {json::json2dict $text} report]} {
        fail "report $path is not JSON ($report)"
    }
    foreach key {verdict checks} {
        if {![dict exists $report $key]} {
            fail "report $path has no $key"
        }
    }
    if {![dict exists $report checks spec items]} {
        fail "report $path has no spec check"
    }
    set items [dict create]
    foreach item [dict get $report checks spec items] {
        if {![dict exists $item name] || ![dict exists $item status]} {
            fail "report $path has a spec item without a name or status"
        }
        dict set items [dict get $item name] $item
    }
    dict set report spec_items $items
    return $report
}

# Split one row of a Markdown table, keeping escaped bars
proc datasheet::table_cells {line} {
    set line [string map {\\| \x01} [string trim $line]]
    if {[string index $line 0] ne "|" || [string index $line end] ne "|"} {
        return {}
    }
    lmap cell [split [string range $line 1 end-1] |] {string map {\x01 |} [string trim $cell]}
}

# Read spec/table.md: one dict a row, in the run's order
proc datasheet::read_table {path} {
    set text [read_file $path "table"]
    set lines [lmap line [split $text \n] {expr {[string trim $line] eq "" ? [continue] : $line}}]
    set header [table_cells [lindex $lines 0]]
    set expected {Row Limit Worst Unit Where Least Greatest Status}
    if {$header ne $expected} {
        fail "table $path: expected the columns [join $expected {, }], got \"[lindex $lines 0]\""
    }
    set rows {}
    set number 2
    foreach line [lrange $lines 2 end] {
        incr number
        set cells [table_cells $line]
        if {[llength $cells] != [llength $expected]} {
            fail "table $path line $number: expected [llength $expected] cells, got \"$line\""
        }
        set row [dict create]
        foreach key {row limit worst unit where least greatest status} cell $cells {
            dict set row $key $cell
        }
        lassign [status [dict get $row status] "table $path line $number"] word stretch
        dict set row met $word
        dict set row stretch $stretch
        if {$word ne "not measured"} {
            foreach key {worst least greatest} {
                number [dict get $row $key] "table $path line $number, $key"
            }
        }
        lappend rows $row
    }
    if {[llength $rows] == 0} {
        fail "table $path has no rows"
    }
    return $rows
}

# Reduce the run's status to met, missed or not measured, and whether stretch
proc datasheet::status {text where} {
    if {![regexp {^(met|missed|not measured)(?: on the [^()]+?)?( \(stretch\))?$} $text -> word stretch]} {
        fail "$where: unknown status \"$text\""
    }
    list $word [expr {$stretch ne ""}]
}

# Read spec/values.csv: row name to a list of {where value}
proc datasheet::read_values {path} {
    set text [read_file $path "values"]
    set lines [split [string trim $text] \n]
    if {[string trim [lindex $lines 0]] ne "row,where,value,unit,netlist"} {
        fail "values $path: expected the header row,where,value,unit,netlist, got \"[lindex $lines 0]\""
    }
    set values [dict create]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [split [string trim $line] ,]
        if {[llength $fields] != 5} {
            fail "values $path line $number: expected five fields, got \"$line\""
        }
        lassign $fields name where value
        if {$name eq "" || $where eq ""} {
            fail "values $path line $number: no row or place in \"$line\""
        }
        number $value "values $path line $number"
        if {[dict exists $values $name] && $where in [dict keys [dict get $values $name]]} {
            fail "values $path line $number: $name at $where is listed twice"
        }
        dict set values $name $where $value
    }
    return $values
}

# Parse one TOML value of the kinds the configuration uses
proc datasheet::toml_value {text where} {
    set text [string trim $text]
    if {[regexp {^"((?:[^"\\]|\\.)*)"\s*(#.*)?$} $text -> string]} {
        return [subst -nocommands -novariables $string]
    }
    if {[regexp {^\[(.*)\]\s*(#.*)?$} $text -> inside]} {
        return [lmap item [regexp -all -inline {"[^"]*"|[^,\s]+} $inside] {string trim $item \"}]
    }
    if {[regexp {^([^#]*?)\s*(#.*)?$} $text -> bare] && $bare ne ""} {
        return $bare
    }
    fail "$where: cannot read the value \"$text\""
}

# Read the rows and corners of a configuration and the files it includes.
# Included rows come first, as in the run's table, and are marked locked.
proc datasheet::read_config {path {origin project}} {
    set text [read_file $path "configuration"]
    set config [dict create name [file rootname [file tail $path]] corners {} specs {}]
    set section ""
    set entry {}
    set includes {}
    set number 0
    foreach line [concat [split $text \n] {{[[end]]}}] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[regexp {^\[\[?([\w.]+)\]\]?} $line -> next]} {
            if {$section eq "spec"} {
                dict set entry origin $origin
                dict lappend config specs $entry
            } elseif {$section eq "corner"} {
                dict lappend config corners $entry
            }
            set section $next
            set entry [dict create]
            continue
        }
        if {![regexp {^([\w-]+)\s*=\s*(.*)$} $line -> key value]} {
            fail "configuration $path line $number: cannot read \"$line\""
        }
        set value [toml_value $value "configuration $path line $number"]
        if {$section eq ""} {
            switch -- $key {
                include {lappend includes $value}
                name {dict set config name $value}
            }
        } else {
            dict set entry $key $value
        }
    }

    # put the included rows and corners ahead
    foreach include $includes {
        set included [read_config $include locked]
        dict set config specs [concat [dict get $included specs] [dict get $config specs]]
        dict set config corners [concat [dict get $included corners] [dict get $config corners]]
    }
    if {$origin eq "project" && [llength [dict get $config specs]] == 0} {
        fail "configuration $path has no \[\[spec\]\] rows"
    }
    return $config
}

# Read signoff/pending: key and reason
proc datasheet::read_pending {path} {
    set items {}
    # An empty list is the normal state once nothing is open.
    foreach line [split [read_file $path "pending list" 1] \n] {
        if {[string trim $line] eq "" || [string index [string trim $line] 0] eq "#"} {
            continue
        }
        if {![regexp {^(\S+)\s+(.+)$} [string trim $line] -> key reason]} {
            fail "pending list $path: no reason in \"$line\""
        }
        lappend items [list $key $reason]
    }
    return $items
}

# Tell the view of one run folder from the cells it simulated
proc datasheet::run_view {folder} {
    set text [read_file [file join $folder cells.spice] "cell list"]
    set extracted {}
    foreach {- cell} [regexp -all -inline -line {^\*\s*(\S+), extracted} $text] {
        lappend extracted $cell
    }
    set gates [expr {[llength [glob -nocomplain -directory $folder cosim*]] > 0}]
    list $extracted $gates
}

# Tell the view of a bench from its run folders, the same at every place
proc datasheet::bench_view {signoff bench places} {
    if {[regexp {^model} $bench]} {
        return [list model {} 0]
    }
    switch -- $bench {
        logic {return [list "RTL and gate netlist" {} 0]}
        flow {return [list "routed netlist" {} 0]}
    }
    set views {}
    foreach place $places {
        set folder [file join $signoff spec $bench [string map {" " _} $place]]
        if {![file isdirectory $folder]} {
            fail "run folder $folder is missing"
        }
        lappend views [run_view $folder]
    }
    if {[llength [lsort -unique $views]] != 1} {
        fail "bench $bench ran on different cells at different places"
    }
    lassign [lindex $views 0] extracted gates
    if {[llength $extracted] == 0} {
        return [list schematic {} $gates]
    }
    return [list "[join $extracted {, }] extracted, rest schematic" $extracted $gates]
}

# Format a value as the run's table does
proc datasheet::figure {value} {
    format %.5g $value
}

# Two printed figures agree to the table's five digits
proc datasheet::agree {printed value} {
    expr {abs($printed - $value) <= 1e-4 * max(abs($printed), abs($value)) + 1e-12}
}

# Least and greatest of a list of values, in any order
proc datasheet::range {values} {
    set sorted [lsort -real $values]
    list [lindex $sorted 0] [lindex $sorted end]
}

# Join the configuration, the run's table, its values and its report into
# the rows of the datasheet
proc datasheet::rows {config table values report signoff} {
    variable corners

    # match the run's rows to the configuration by their text
    set specs [dict create]
    foreach spec [dict get $config specs] {
        set key [expr {[dict exists $spec about] ? [dict get $spec about] : [dict get $spec name]}]
        if {[dict exists $specs $key]} {
            fail "two rows of the configuration read \"$key\""
        }
        dict set specs $key $spec
    }
    set found [dict create]
    foreach line $table {
        set key [dict get $line row]
        if {![dict exists $specs $key]} {
            fail "row \"$key\" of the run's table is not in the configuration"
        }
        dict set found $key $line
    }

    set rows {}
    set items [dict get $report spec_items]
    foreach spec [dict get $config specs] {
        set name [dict get $spec name]
        set key [expr {[dict exists $spec about] ? [dict get $spec about] : $name}]
        set bench [lindex [split [dict get $spec figure] .] 0]
        set row [dict create name $name about $key origin [dict get $spec origin] bench $bench]
        set places [expr {[dict exists $spec corners] ? [dict get $spec corners] : $corners}]
        set samples [expr {[dict exists $spec samples] ? [dict get $spec samples] : 0}]

        if {![dict exists $found $key]} {
            dict set row met "not in the run"
            dict set row limit [limit_text $spec]
            dict set row unit [expr {[dict exists $spec unit] ? [dict get $spec unit] : ""}]
            dict set row stretch [expr {[dict exists $spec stretch] && [dict get $spec stretch]}]
            dict set row places $places
            dict set row samples $samples
            lappend rows $row
            continue
        }
        set line [dict get $found $key]
        foreach field {limit unit met stretch} {
            dict set row $field [dict get $line $field]
        }
        dict set row places $places
        dict set row samples $samples
        set met [dict get $line met]

        # The run's report must agree with its table where it lists the row;
        # stretch rows have no item there.
        if {[dict exists $items $name]} {
            set given [dict get $items $name status]
            if {($met eq "met") != ($given eq "pass")} {
                fail "row $name is $met in the table but $given in the report"
            }
        }

        set measured [expr {[dict exists $values $name] ? [dict get $values $name] : {}}]
        if {$met eq "not measured"} {
            if {[dict size $measured] > 0} {
                fail "row $name is not measured in the table but has values"
            }
            lappend rows $row
            continue
        }
        if {[dict size $measured] == 0} {
            fail "row $name is $met but has no values"
        }

        # values at the corners, or the spread of the samples
        if {$samples > 0} {
            set drawn [dict filter $measured key "* sample *"]
            if {[dict size $drawn] != $samples || [dict size $drawn] != [dict size $measured]} {
                fail "row $name has [dict size $drawn] sample values of [dict size $measured], the configuration draws $samples"
            }
            dict set row spread [list {*}[range [dict values $drawn]] [dict size $drawn]]
        } else {
            foreach place $places {
                if {![dict exists $measured $place]} {
                    fail "row $name has no value at $place"
                }
                dict set row at $place [dict get $measured $place]
            }
        }

        # check the table's extremes and worst against the values
        lassign [range [dict values $measured]] least greatest
        foreach {field value} [list least $least greatest $greatest] {
            if {![agree [dict get $line $field] $value]} {
                fail "row $name: the table's $field [dict get $line $field] is not among the values ([figure $value])"
            }
        }
        set where [dict get $line where]
        if {![dict exists $measured $where] || ![agree [dict get $line worst] [dict get $measured $where]]} {
            fail "row $name: the table's worst [dict get $line worst] at $where is not among the values"
        }
        dict set row worst [list [dict get $measured $where] $where]
        dict set row view [bench_view $signoff $bench [dict keys $measured]]
        lappend rows $row
    }
    return $rows
}

# Write a limit from the configuration, for a row the run did not list
proc datasheet::limit_text {spec} {
    set parts {}
    if {[dict exists $spec min]} {
        lappend parts "at least [dict get $spec min]"
    }
    if {[dict exists $spec max]} {
        lappend parts "at most [dict get $spec max]"
    }
    join $parts ", "
}

# Print a unit as a reader expects it
proc datasheet::unit {text} {
    variable units
    if {[dict exists $units $text]} {
        return [dict get $units $text]
    }
    return $text
}

# Join names as in a sentence
proc datasheet::words {names} {
    if {[llength $names] < 2} {
        return [join $names]
    }
    return "[join [lrange $names 0 end-1] {, }] and [lindex $names end]"
}

# Name the view of a bench that a figure shows
proc datasheet::view_text {signoff bench places} {
    lassign [bench_view $signoff $bench $places] view - gates
    if {$gates} {
        append view ", logic at gate level"
    }
    return $view
}

# Escape a table cell
proc datasheet::cell {text} {
    string map {| \\|} $text
}

# Write a Markdown table
proc datasheet::markdown_table {header rows} {
    set lines [list "| [join $header { | }] |" "|[join [lrepeat [llength $header] ---] |]|"]
    foreach row $rows {
        lappend lines "| [join [lmap text $row {cell $text}] { | }] |"
    }
    join $lines \n
}

# One line of the specification table
proc datasheet::spec_line {row} {
    variable corners
    set met [dict get $row met]
    set cells [list "`[dict get $row name]` [dict get $row about]" [dict get $row limit] [unit [dict get $row unit]]]
    foreach corner $corners {
        if {$met eq "met" || $met eq "missed"} {
            if {[dict exists $row at $corner]} {
                set value [figure [dict get $row at $corner]]
                if {[lindex [dict get $row worst] 1] eq $corner} {
                    set value "**$value**"
                }
                lappend cells $value
            } else {
                lappend cells –
            }
        } elseif {[dict get $row samples] == 0 && $corner in [dict get $row places]} {
            lappend cells $met
        } else {
            lappend cells –
        }
    }
    if {[dict exists $row spread]} {
        lassign [dict get $row spread] least greatest count
        lappend cells "[figure $least] to [figure $greatest] ($count samples)"
    } elseif {[dict get $row samples] > 0} {
        lappend cells $met
    } else {
        lappend cells –
    }
    set status $met
    if {[dict get $row stretch]} {
        append status " (stretch)"
    }
    lappend cells $status
    if {[dict exists $row view]} {
        lappend cells [lindex [dict get $row view] 0]
    } else {
        lappend cells "not run"
    }
    return $cells
}

# Summarise the run's checks, one line for checks that say the same
proc datasheet::checks {report} {
    set groups [dict create]
    dict for {check result} [dict get $report checks] {
        set items [dict get $result items]
        set failed [lmap item $items {expr {[dict get $item status] eq "pass" ? [continue] : $item}}]
        if {$check eq "faults"} {
            set said [join [lmap item $items {expr {"[dict get $item name]: [dict get $item text]"}}] "; "]
        } elseif {[llength $items] > 0} {
            set said "[llength $failed] of [llength $items] items failed"
        } elseif {[llength [dict get $result notes]] > 0} {
            set said [lindex [dict get $result notes] 0]
        } else {
            set said ""
        }
        dict lappend groups [list [dict get $result status] $said] $check
    }
    set lines {}
    dict for {key names} $groups {
        lassign $key status said
        lappend lines [list [join $names ", "] $status $said]
    }
    return $lines
}

# Fill the text paragraphs to 76 columns, leaving tables, lists, headings
# and figures as they are
proc datasheet::reflow {text} {
    set blocks {}
    foreach block [regexp -all -inline {(?:[^\n]+\n?)+} $text] {
        set block [string trimright $block \n]
        if {[string index $block 0] in {| # ! < -}} {
            lappend blocks $block
            continue
        }
        set lines {}
        set line ""
        foreach word [regexp -all -inline {\S+} $block] {
            if {$line ne "" && [string length "$line $word"] > 76} {
                lappend lines $line
                set line $word
            } else {
                set line [expr {$line eq "" ? $word : "$line $word"}]
            }
        }
        lappend lines $line
        lappend blocks [join $lines \n]
    }
    return "[join $blocks \n\n]\n"
}

# Check that a committed figure exists
proc datasheet::check_figure {doc path} {
    if {![file exists [file join $doc $path]]} {
        fail "figure [file join $doc $path] is missing"
    }
}

# Write the whole document
proc datasheet::document {settings config rows report pending readme} {
    variable corners
    variable plots
    variable model_plots
    set run "`[dict get $settings command]` at commit [dict get $settings commit]"
    set text ""

    append text "<!-- Generated by make datasheet (scripts/datasheet.tcl) from $run. Do not edit. -->\n\n"
    append text "# aboard-notch\n\n"
    append text "Fully differential switched-capacitor low-pass notch biquad on IHP SG13G2\n\n"
    append text "aboard-notch picks out the 100 kHz tone of a power-management chip's\n"
    append text "loop-impedance monitor and rejects the buck converter's 250 kHz ripple. It\n"
    append text "is a Martin–Sedra type-I biquad clocked at 1.25 MHz, with its pole at\n"
    append text "100 kHz, a pole Q of 30, 28 dB of gain at the pole and its notch at 250 kHz.\n"
    append text "Both integrators are Nagaraj gain- and offset-compensated integrators, so the\n"
    append text "finite gain of the OTAs moves Qp only through a residue that falls as 1/A²,\n"
    append text "and the filter needs no trim. The filter runs from one supply and one\n"
    append text "reference current, and its own control logic sequences the reset and\n"
    append text "raises `ready` once the output is valid. An overload detector on the\n"
    append text "outputs lets the logic restart the integrators after an input beyond the\n"
    append text "operating range, which would otherwise leave the filter in a limit cycle.\n\n"
    append text "The specification, the checks and the curves below come from $run,\n"
    append text "unless a caption names another run. The verdict of that run was\n"
    append text "SIGNOFF [dict get $report verdict].\n\n"

    # block diagram, ports and conditions
    append text "## Block diagram\n\n"
    append text "!\[Block diagram\]([dict get $plots block_diagram])\n\n"
    append text "CF1, CF2, CF3 and CB1 are switched capacitors, shown with the phase in\n"
    append text "which they pass charge. Integrator 1 integrates in p1 and integrator 2 in p2.\n"
    append text "The diagram is drawn by `scripts/block_diagram.dot`.\n\n"
    append text "## Ports\n\n$readme\n\n"
    append text "## Operating conditions\n\n"
    append text [markdown_table {quantity min typical max unit notes} {
        {"supply vdd" 1.14 1.2 1.26 V "one supply for analog, clocks and logic"}
        {"temperature" −40 27 85 °C ""}
        {"clock clk" "" 1.25 "" MHz "duty 45 % to 55 %"}
        {"reference current iref" "" 10 "" µA "into the pin"}
        {"input common mode" "" "vdd/2" "" V ""}
        {"input at fp" "" "" 30 mVpp differential}
        {"input at 20 kHz" "" "" 0.77 Vpp "differential, plus 0.4 Vpp of ripple at 250 kHz"}
        {"output swing" "" "" 0.8 Vpp "differential, common mode vocm"}
        {"output load" "" "" 1 pF "on each of outp and outn"}
    }]
    append text "\n\nThe run signs the filter off at these corners of the configuration:\n\n"
    set lines {}
    foreach corner [dict get $config corners] {
        set models [lmap key {res cap hbt} {expr {[dict exists $corner $key] ? [dict get $corner $key] : "typical"}}]
        lappend lines [list [dict get $corner name] [dict get $corner process] [dict get $corner vdd] \
                           [dict get $corner temp] [join [lsort -unique $models] ", "]]
    }
    append text [markdown_table {corner MOS {supply (V)} {temperature (°C)} {resistors, capacitors, HBT}} $lines]
    append text "\n\n"

    # specification
    append text "## Specification\n\n"
    append text "Each row gives its limit, its figure at each corner and its spread over the\n"
    append text "mismatch samples, as printed by $run. The status is the run's own, and a\n"
    append text "stretch row gates nothing. The worst value that the run names for a row\n"
    append text "is printed in bold, and a dash marks a corner at which the row is not\n"
    append text "required. The view column names the cells the bench simulated:\n\n"
    set gate_benches {}
    foreach row $rows {
        if {[dict exists $row view] && [lindex [dict get $row view] 2]} {
            lappend gate_benches [dict get $row bench]
        }
    }
    set gate_benches [lsort -unique $gate_benches]
    set extracted_views {}
    foreach row $rows {
        if {[dict exists $row view] && [llength [lindex [dict get $row view] 1]] > 0} {
            lappend extracted_views [lrange [dict get $row view] 0 1]
        }
    }
    foreach view [lsort -unique $extracted_views] {
        lassign $view name cells
        append text "- *$name*: [words $cells] from the netlists extracted from\n"
        append text "  their layouts, every other block from its schematic.\n"
    }
    append text "- *schematic*: every block from its schematic.\n"
    append text "- *model*: the real-number model, with the OTA's transfer curve from its\n"
    append text "  schematic at the corner (\`model_match\` also runs the whole filter with\n"
    append text "  the drawn cells extracted).\n"
    append text "- *RTL and gate netlist*: the control logic's RTL and its synthesised\n"
    append text "  netlist with the kit's cell models, both in Icarus.\n"
    append text "- *routed netlist*: the netlist routed by the OpenROAD flow.\n"
    append text "- *not run*: the run has no value for the row (see the open items).\n\n"
    if {[llength $gate_benches] > 0} {
        append text "The benches [words [lmap name $gate_benches {expr {"`$name`"}}]] run the\n"
        append text "control logic at gate level inside ngspice (d_cosim).\n\n"
    }
    set header [list row limit unit {*}$corners mismatch status view]
    foreach {origin title} {locked "Locked rows" project "Rows of the project"} {
        set lines [lmap row $rows {expr {[dict get $row origin] eq $origin ? [spec_line $row] : [continue]}}]
        if {[llength $lines] == 0} continue
        append text "### $title\n\n[markdown_table $header $lines]\n\n"
    }

    # fsel codes
    append text "## Programmable pole frequency\n\n"
    append text "The two-bit code on the pins `fsel1` and `fsel0` selects one of four switching frequencies of the\n"
    append text "buck converter. The clock must be five times that frequency, so the notch\n"
    append text "sits on the ripple at fs/5, and the banked C1, C2 and CF3 hold the pole at\n"
    append text "100 kHz with Qp = 30. The DC gain is one at every code, so Hp rises with fs\n"
    append text "and the input at fp for 0.8 Vpp out falls (see Ports). Code 01 is the\n"
    append text "specified mode. The figures below come from the `filter` bench at each\n"
    append text "code's clock at tt ([view_text [dict get $settings signoff] filter_code3 tt]),\n"
    append text "fitted by `benches/filter_post.tcl`. The design Hp comes from\n"
    append text "`doc/refine_codes_run.txt`, and every code at every corner and mismatch\n"
    append text "sample is recorded in \[doc/modes.rst\](modes.rst).\n\n"
    append text [markdown_table {{`fsel1` `fsel0`} {fsw (kHz)} {fs (MHz)} {fp (kHz)} Qp {fz (kHz)} {Hp (dB)} {Hp, design (dB)} {notch (dB)} {supply (µA)}} \
                     [code_table [dict get $settings signoff] [dict get $settings refinement]]]
    append text "\n\n!\[Magnitude response at every fsel code\]([dict get $plots response_codes])\n\n"
    append text "*$run, `filter` bench at each code at tt. Each curve is the z-domain\n"
    append text "biquad fitted to that code's sampled impulse response, and each dotted\n"
    append text "line marks that code's fs/5.*\n\n"

    # checks and open items
    append text "## Checks of the run\n\n"
    append text "The checks of $run and their status:\n\n"
    append text [markdown_table {check status notes} [checks $report]]
    append text "\n\n## Open items\n\n"
    if {[llength $pending] == 0} {
        append text "`signoff/pending` is empty, so no item is open.\n\n"
    } else {
        append text "These items of `signoff/pending` are open. A row of the specification is\n"
        append text "listed as `notch:spec:ROW`.\n\n"
        append text [markdown_table {item reason} $pending]
        append text "\n\n"
    }

    # curves
    set from "From $run"
    append text "## Curves\n\n"
    append text "### Magnitude response\n\n"
    append text "!\[Magnitude response at tt, slow_cold and fast_hot\]([dict get $plots response])\n\n"
    append text "*$from, `filter` bench at tt, slow_cold and fast_hot ([view_text [dict get $settings signoff] filter $corners]).\n"
    append text "Each curve is the z-domain biquad fitted to the corner's\n"
    append text "sampled impulse response by `scripts/fit.tcl`, so it is the response of the\n"
    append text "output sampled at the end of p2. The record ends about one pole time\n"
    append text "constant after the pulse, too early for a DFT of the record.*\n\n"
    append text "### Impulse response\n\n"
    append text "!\[Impulse response at tt\]([dict get $plots impulse])\n\n"
    append text "*$from, `filter` bench at tt ([view_text [dict get $settings signoff] filter $corners]).\n"
    append text "The dots are the samples at the end of p2\n"
    append text "that the fit uses. The output moves in p1, so only these samples are valid.*\n\n"
    append text "### Start-up\n\n"
    append text "!\[Start-up transient at tt\]([dict get $plots startup])\n\n"
    append text "*$from, `startup` bench at tt ([view_text [dict get $settings signoff] startup tt]).\n"
    append text "The supply ramps with en low from arbitrary node charges, en rises, a\n"
    append text "20 kHz tone is applied and removed as en falls, and en rises again.*\n\n"
    append text "### Model\n\n"
    foreach {key title} {
        model_response "Magnitude response of the model"
        model_hd3 "HD3 against output amplitude"
        model_qp_gain "Qp against OTA gain"
    } {
        set path [dict get $model_plots $key]
        if {[dict get $settings model-plots] eq "missing"} {
            append text "$title: not yet made (`make model`, `doc/$path`).\n\n"
        } else {
            append text "!\[$title\]($path)\n\n"
        }
    }
    append text "*Made by `make model` from the real-number model with each corner's OTA\n"
    append text "transfer curve, as named in each figure.*\n\n"
    if {[dict get $settings model-plots] eq "missing"} {
        append text "The model's table is not yet made (`make model`, `doc/model.rst`).\n\n"
    } else {
        append text "The model's table is in \[doc/model.rst\](model.rst).\n\n"
    }
    variable drawn
    set found 0
    foreach cell $drawn {
        set gds build/core/$cell.gds
        if {![dict exists $report inputs $gds]} continue
        set png ${cell}_layout.png
        if {![file exists [file join [file dirname [dict get $settings output]] $png]]} {
            fail "the layout plot $png is missing"
        }
        set digest [string range [dict get $report inputs $gds] 0 11]
        append text "### Layout of $cell\n\n"
        append text "!\[Layout of $cell\]($png)\n\n"
        append text "*Drawn by `scripts/core.tcl` and plotted from the drawn cell by\n"
        append text "`make core-figure`, which you rerun after the layout changes.\n"
        append text "The run took the layout from `$gds` (SHA-256 starting\n"
        append text "$digest).*\n\n"
        incr found
    }
    if {$found == 0} {
        fail "the report lists no drawn cell among the run's inputs"
    }
    return "[string trimright $text]\n"
}

# Figures of one run folder: "name = number" lines of its logs
proc datasheet::run_figures {folder} {
    set figures [dict create]
    foreach name {run.log post.log} {
        set text [read_file [file join $folder $name] "log"]
        foreach {- figure value} [regexp -all -inline -line {^\s*(\w+)\s*=\s*(\S+)\s*$} $text] {
            dict set figures $figure $value
        }
    }
    return $figures
}

# Design Hp of each code from the refinement record
proc datasheet::design_hp {path} {
    set text [read_file $path "refinement record"]
    set hp [dict create]
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 10 && [lindex $fields 0] in {0 1 2 3} && [string is double -strict [lindex $fields end]]} {
            dict set hp [lindex $fields 0] [lindex $fields end]
        }
    }
    foreach code {0 1 2 3} {
        if {![dict exists $hp $code]} {
            fail "$path gives no design Hp for code $code"
        }
    }
    return $hp
}

# Table of every fsel code from the filter runs at tt
proc datasheet::code_table {signoff refinement} {
    variable code_benches
    set hp [design_hp $refinement]
    set rows {}
    dict for {code bench} $code_benches {
        set folder [file join $signoff spec $bench tt]
        set figures [run_figures $folder]
        set cells [list [format %02b $code] [lindex {200 250 312.5 400} $code] [lindex {1.0 1.25 1.5625 2.0} $code]]
        foreach {name format} {fp_khz %.2f qp %.2f fz_khz %.1f hp_db %.2f} {
            if {![dict exists $figures $name]} {
                fail "$folder printed no $name"
            }
            lappend cells [format $format [number [dict get $figures $name] "$name in $folder"]]
        }
        lappend cells [format %.3f [dict get $hp $code]]
        foreach {name format} {notch_db %.1f idd_ua %.0f} {
            if {![dict exists $figures $name]} {
                fail "$folder printed no $name"
            }
            lappend cells [format $format [number [dict get $figures $name] "$name in $folder"]]
        }
        lappend rows $cells
    }
    return $rows
}

# Take the ports table from the README
proc datasheet::ports {path} {
    set text [read_file $path "README"]
    if {![regexp {\n## Ports\n\n(\|[^\n]*\n(?:\|[^\n]*\n)+)} $text -> table]} {
        fail "$path has no Ports table"
    }
    return [string trimright $table]
}

# Parse --name value options
proc datasheet::options {arguments} {
    set settings [dict create signoff build/signoff/notch config signoff/notch.toml \
                      pending signoff/pending readme README.md output doc/datasheet.md \
                      refinement doc/refine_codes_run.txt command "" commit "" model-plots required]
    if {[llength $arguments] % 2} {
        fail "option [lindex $arguments end] has no value"
    }
    foreach {name value} $arguments {
        set key [string range $name 2 end]
        if {![string match --* $name] || ![dict exists $settings $key]} {
            fail "unknown option $name (known: --[join [dict keys $settings] {, --}])"
        }
        dict set settings $key $value
    }
    if {[dict get $settings command] eq "" || [dict get $settings commit] eq ""} {
        fail "the sign-off folder records neither the run's command nor its commit: give --command and --commit"
    }
    if {[dict get $settings model-plots] ni {required missing}} {
        fail "--model-plots is required or missing, got [dict get $settings model-plots]"
    }
    return $settings
}

proc datasheet::main {arguments} {
    variable plots
    variable model_plots
    set settings [options $arguments]
    set signoff [dict get $settings signoff]
    set output [dict get $settings output]
    set doc [file dirname $output]

    # read the run and the configuration
    puts "datasheet: reading $signoff"
    set report [read_report [file join $signoff report.json]]
    set table [read_table [file join $signoff spec table.md]]
    set values [read_values [file join $signoff spec values.csv]]
    set config [read_config [dict get $settings config]]
    if {[dict exists $report name] && [dict get $report name] ne [dict get $config name]} {
        fail "the report is of [dict get $report name], the configuration of [dict get $config name]"
    }
    set rows [rows $config $table $values $report $signoff]
    set pending [read_pending [dict get $settings pending]]
    set readme [ports [dict get $settings readme]]
    set counts [dict create]
    foreach row $rows {
        dict incr counts [dict get $row met]
    }
    puts "datasheet: [llength $rows] rows, [join [lmap {word count} $counts {expr {"$count $word"}}] {, }]"

    # check the figures
    foreach {key path} $plots {
        check_figure $doc $path
    }
    foreach {key path} $model_plots {
        if {[dict get $settings model-plots] eq "missing"} {
            if {![file exists [file join $doc $path]]} {
                puts "datasheet: [file join $doc $path] not yet made"
            }
        } else {
            check_figure $doc $path
        }
    }

    # write through a scratch file so that a failure leaves the old datasheet
    set text [reflow [document $settings $config $rows $report $pending $readme]]
    set scratch $output.new
    set channel [open $scratch w]
    fconfigure $channel -encoding utf-8
    puts -nonewline $channel $text
    close $channel
    file rename -force $scratch $output
    puts "datasheet: wrote $output"
}

if {[info script] eq $::argv0} {
    if {[catch {datasheet::main $argv} message options]} {
        if {[lindex [dict get $options -errorcode] 0] ne "DATASHEET"} {
            set message "internal error: $message"
        }
        puts stderr "datasheet: $message"
        exit 1
    }
}
