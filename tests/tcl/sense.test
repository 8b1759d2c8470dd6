source [file join [file dirname [file normalize [info script]]] common.tcl]

# SENSE MARGIN

test sense-1.1 {margins of reads of 1 and of 0, with the sign of each} -body {
    set result [kaosa::sense_margin {{1 0.20 1.8} {0 -0.15 0.0} {1 0.12 1.8} {0 -0.30 0.0}} 0.9]
    list [dict get $result margin] [dict get $result one] [dict get $result zero] \
        [dict get $result errors]
} -result {0.12 0.12 0.15 0}

test sense-1.2 {the worst read of 0 is found whichever order the reads come in} -body {
    set a [kaosa::sense_margin {{0 -0.05 0.0} {0 -0.25 0.0} {1 0.3 1.8}} 0.9]
    set b [kaosa::sense_margin {{0 -0.25 0.0} {0 -0.05 0.0} {1 0.3 1.8}} 0.9]
    list [dict get $a margin] [dict get $b margin]
} -result {0.05 0.05}

test sense-1.3 {the worst read of 1 is found whichever order the reads come in} -body {
    set a [kaosa::sense_margin {{1 0.18 1.8} {1 0.11 1.8} {0 -0.4 0.0}} 0.9]
    set b [kaosa::sense_margin {{1 0.11 1.8} {1 0.18 1.8} {0 -0.4 0.0}} 0.9]
    list [dict get $a margin] [dict get $b margin]
} -result {0.11 0.11}

test sense-1.4 {a line on the wrong side gives a negative margin} -body {
    dict get [kaosa::sense_margin {{1 0.2 1.8} {0 0.04 1.8}} 0.9] margin
} -result -0.04

test sense-1.5 {DOUT on the wrong side of half is an error, for either bit} -body {
    dict get [kaosa::sense_margin {{1 0.2 0.3} {0 -0.2 1.7} {1 0.2 1.7} {0 -0.2 0.1}} 0.9] errors
} -result 2

test sense-1.6 {reads of one kind only are refused} -body {
    kaosa::sense_margin {{1 0.2 1.8} {1 0.3 1.8}} 0.9
} -returnCodes error -result {measure refused: no read of 0}

test sense-1.7 {a garbled read is refused} -body {
    kaosa::sense_margin {{1 0.2 1.8} {0 x 0.0}} 0.9
} -returnCodes error -match glob -result {measure refused: read '0 x 0.0' holds 'x'*}

test sense-1.8 {a read with a missing field is refused} -body {
    kaosa::sense_margin {{1 0.2 1.8} {0 -0.2}} 0.9
} -returnCodes error -match glob -result {measure refused: read '0 -0.2' is not*}

test sense-1.9 {a bit other than 0 or 1 is refused} -body {
    kaosa::sense_margin {{1 0.2 1.8} {2 -0.2 0.0}} 0.9
} -returnCodes error -result {measure refused: bit '2' is not 0 or 1}

test sense-1.10 {no reads at all are refused} -body {
    kaosa::sense_margin {} 0.9
} -returnCodes error -result {measure refused: no read of 1}

cleanupTests
