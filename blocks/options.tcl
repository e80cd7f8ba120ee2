namespace eval block {}

# command-line options over their defaults
proc block::options {defaults arguments} {
    if {[llength $arguments] % 2} {
        error "options come in pairs: $arguments"
    }
    set options $defaults
    foreach {key value} $arguments {
        if {![dict exists $options $key]} {
            error "unknown option $key (known: [dict keys $options])"
        }
        dict set options $key $value
    }
    return $options
}
