# Runs every .test file of a folder at global level and ends the process with the
# suite's verdict and a closing count line. A failing test that signoff/pending lists as
# misses:FOLDER/NAME is reported as a listed miss and does not fail the suite; a listed
# test that passes does, so that its row is removed.
proc listed_misses {name here} {
    set path [file join [file dirname [file dirname $here]] signoff pending]
    set misses {}
    set f [open $path]
    set prefix "misses:$name/"
    foreach line [split [read $f] \n] {
        lassign [split [string trim $line]] key
        set reason [string trim [string range [string trim $line] [string length $key] end]]
        if {[string equal -length [string length $prefix] $prefix $key] && $reason ne ""} {
            lappend misses [string range $key [string length $prefix] end]
        }
    }
    close $f
    return $misses
}

proc run_suite {name here {setup {}}} {
    if {[catch {
        package require tcltest
        set ::suite_misses [listed_misses $name $here]
        set ::suite_failed {}
        set ::suite_ran {}

        # note each failing test by name
        rename ::tcltest::test ::tcltest::test_counted
        proc ::tcltest::test {test args} {
            set before $::tcltest::numTests(Failed)
            set skipped $::tcltest::numTests(Skipped)
            uplevel 1 [list ::tcltest::test_counted $test {*}$args]
            if {$::tcltest::numTests(Skipped) == $skipped} {
                lappend ::suite_ran $test
            }
            if {$::tcltest::numTests(Failed) > $before} {
                lappend ::suite_failed $test
            }
        }

        uplevel #0 $setup
        tcltest::configure -testdir $here -singleproc 1
        foreach file [lsort [glob -directory $here *.test]] {
            uplevel #0 [list source $file]
        }
    } message]} {
        puts stderr "$name: $message"
        exit 2
    }

    set total $tcltest::numTests(Total)
    set passed $tcltest::numTests(Passed)
    set failed $tcltest::numTests(Failed)
    tcltest::cleanupTests
    set unlisted 0
    foreach test $::suite_failed {
        if {$test in $::suite_misses} {
            puts "listed miss: $name/$test"
        } else {
            incr unlisted
        }
    }
    set stale 0
    foreach test $::suite_misses {
        if {$test ni $::suite_ran} {
            puts "misses:$name/$test is listed but no such test ran"
            incr stale
        } elseif {$test ni $::suite_failed} {
            puts "misses:$name/$test is listed but the test passes; remove its row"
            incr stale
        }
    }
    set listed [expr {$failed - $unlisted}]
    if {$listed > 0} {
        puts "$listed listed misses, not counted as failures"
    }
    puts "$passed passed, [expr {$unlisted + $stale}] failed"
    exit [expr {$unlisted > 0 || $stale > 0 || $total == 0}]
}
