package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

# PLANTED FAULTS
# signoff applies each patch to a copy of the tree, so a patch that no longer
# applies to the code as it stands would leave its fault untried.
set patches [lsort [glob -nocomplain -directory [file join $root tests faults] *.patch]]

test faults-1.1 {the folder holds the planted faults} -body {
    expr {[llength $patches] > 0}
} -result 1

foreach path $patches {
    set name [file tail $path]

    test faults-2.$name "$name says in its first line that it is a deliberate test bug" -body {
        set handle [open $path]
        set first [gets $handle]
        close $handle
        string match "Deliberate test bug*" $first
    } -result 1

    test faults-3.$name "$name applies to the tree as it stands" -body {
        set here [pwd]
        cd $root
        try {
            set status [catch {exec patch --dry-run --batch --silent -p1 < $path} message]
        } finally {
            cd $here
        }
        list $status $message
    } -result {0 {}}
}

cleanupTests
