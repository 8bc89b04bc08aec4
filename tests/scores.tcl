# Scores for ranking tests

# Score plain margins
proc margins_score {margins {band 0.03} {constraint 0.5}} {
    set entries {}
    set index 0
    foreach margin $margins {
        lappend entries [dict create row row$index corner tt margin $margin kind row band $band]
        incr index
    }
    lappend entries [dict create row area corner tt margin 0.1 kind row band 0.0]
    lappend entries [dict create row headroom corner tt margin $constraint kind constraint]
    return [::hipla::rank::score $entries]
}

proc choose_of {scores} {
    return [::hipla::rank::choose $scores [::hipla::rank::anchor $scores]]
}

