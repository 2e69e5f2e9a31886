# Clock gates that drive a fanout-sized group need no tree of their own, which would add buffers that
# switch at every enabled edge. The tree builder takes the names without the database's escapes.
set small_gated_nets {}
foreach inst [[ord::get_db_block] getInsts] {
    if {[[$inst getMaster] getName] eq "sg13g2_lgcp_1"} {
        set net [[$inst findITerm GCLK] getNet]
        if {[llength [$net getITerms]] <= 9} {
            lappend small_gated_nets [string map {\\ {}} [$net getName]]
        }
    }
}
set_cts_config -skip_nets $small_gated_nets
