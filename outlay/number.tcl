# Decimal number forms

namespace eval outlay::number {}

# Return 1 for a finite decimal number. Tcl itself takes Inf, NaN, 0x10,
# 0b11 and 0o17 as numbers, reads 010 as octal 8 and 1e400 as Inf, so the
# form is matched first and the value checked after.
proc outlay::number::decimal {value} {
    if {![regexp {^[+-]?(0|[1-9][0-9]*)(\.[0-9]+)?([eE][+-]?[0-9]+)?$} $value]} {
        return 0
    }
    return [expr {abs(double($value)) < Inf}]
}

# Return 1 for a whole number written in decimal
proc outlay::number::whole {value} {
    return [regexp {^[+-]?(0|[1-9][0-9]{0,17})$} $value]
}
