# SPICE number reading

# Read a SPICE number with its scale suffix
proc spice_number {text} {
    if {![regexp -nocase {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?$} $text -> mantissa suffix]} {
        return ""
    }
    if {![string is double -strict $mantissa]} {
        return ""
    }
    set scale [dict create "" 1 t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15]
    return [expr {$mantissa*[dict get $scale [string tolower $suffix]]}]
}
