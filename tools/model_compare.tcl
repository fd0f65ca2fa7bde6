# ============================================================================
# model_compare.tcl  figures of a run, and the model's error
# ============================================================================

# ---------------------------------------------------------------- figures
# Each name must be printed exactly once as "name = number" in text.
proc figures_read {text names} {
    set number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
    set figures [dict create]
    foreach name $names {
        set lines [regexp -all -inline -line "^\\s*$name\\s*=\\s*(\\S+)\\s*$" $text]
        if {[llength $lines] == 0} {
            error "figure $name is missing"
        }
        if {[llength $lines] > 2} {
            error "figure $name is printed more than once"
        }
        set value [lindex $lines 1]
        if {![regexp "^$number\$" $value]} {
            error "figure $name is not a number: $value"
        }
        dict set figures $name [expr {double($value)}]
    }
    return $figures
}

# ---------------------------------------------------------------- error
# Absolute error of the model's access against the transistors', in percent.
proc access_error_pct {model reference} {
    foreach value [list $model $reference] {
        if {![string is double -strict $value] || $value <= 0} {
            error "access time must be a positive number: $value"
        }
    }
    return [expr {abs($model - $reference) / $reference * 100.0}]
}
