# Production trim search
namespace eval trim {
    variable bits 7
}

# Measure one code through the caller's command, caching and checking the result
proc trim::measured {measure code cache_name} {
    upvar 1 $cache_name cache
    if {[dict exists $cache $code]} {
        return [dict get $cache $code]
    }
    puts "trim: measuring code $code"
    if {[catch {uplevel #0 [list {*}$measure $code]} value]} {
        error "trim: measurement of code $code failed, search stopped: $value"
    }
    if {![string is double -strict $value] || [catch {expr {$value > 0}} positive] || !$positive} {
        error "trim: measurement of code $code gave no frequency: $value"
    }
    puts [format "trim: code %d gives %.6g Hz" $code $value]
    dict set cache $code $value
    return $value
}

# Binary-search the code whose frequency lies nearest the target
# A higher code gives a higher frequency. The search keeps the highest code at or
# below the target, then compares it with the next code up and keeps the nearer.
proc trim::search {measure target} {
    variable bits
    set cache [dict create]
    set code 0
    for {set bit [expr {$bits - 1}]} {$bit >= 0} {incr bit -1} {
        set trial [expr {$code | (1 << $bit)}]
        if {[measured $measure $trial cache] <= $target} {
            set code $trial
        }
    }

    # Compare with the next code up
    set top [expr {(1 << $bits) - 1}]
    set low [measured $measure $code cache]
    if {$code < $top && $low < $target} {
        set high [measured $measure [expr {$code + 1}] cache]
        if {abs($high - $target) < abs($low - $target)} {
            incr code
        }
    }
    puts "trim: code $code chosen for [format %.6g $target] Hz"
    return $code
}
