# Listed miss tests
package require tcltest 2.5
namespace import ::tcltest::*

set home [file normalize [file join [file dirname [info script]] ..]]
source [file join $home tests misses.tcl]

# Point the reader at a pending file of two rows
set ::misses::pending [makeFile "ammos:miss:*       any case\nammos:miss:known   a listed case\n" pending]

test misses-listed-fails "a listed miss that still fails passes" -body {
    ::misses::outcome known {expr {1 + 1}} 3
} -result pass

test misses-listed-passes "a listed miss that passes is reported" -body {
    ::misses::outcome known {expr {1 + 1}} 2
} -result {listed miss ammos:miss:known passed; drop its row}

test misses-unlisted "an unlisted case passes only on its expected result" -body {
    list [::misses::outcome other {expr {1 + 1}} 2] [::misses::outcome other {expr {1 + 1}} 3]
} -result {pass {fail: 2}}

test misses-error "a case that errors counts as failing" -body {
    list [::misses::outcome known {error broken} x] [::misses::outcome other {error broken} x]
} -result {pass {fail: broken}}

test misses-no-pending "a missing pending file fails" -body {
    set ::misses::pending [file join [temporaryDirectory] no_such_pending]
    catch {::misses::listed known} message
    set message
} -match glob -result {misses: * is missing}

cleanupTests
