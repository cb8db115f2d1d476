# Ustov clock tree names
# The tree's buffers and nets are named after the clock ports (in_vec[0]). The final report
# writes such a name to its SPEF in a form that reads back as no object, and those nets then
# lose their parasitics, so the brackets are replaced here once the tree is built.
set block [ord::get_db_block]

# Rename the tree's instances
foreach inst [$block getInsts] {
    set name [$inst getName]
    if {[string match {*in_vec\[*} $name]} {
        $inst rename [string map {[ _ ] {}} $name]
    }
}

# Rename the tree's nets, leaving the port nets alone
foreach net [$block getNets] {
    set name [$net getName]
    if {[string match {*in_vec\[*} $name] && [llength [$net getBTerms]] == 0} {
        $net rename [string map {[ _ ] {}} $name]
    }
}
