# Production trim search
namespace eval trim {
    variable bits 7

    # Codes measured first by the predictive search
    variable anchors {32 96}

    # Largest miss of the prediction, in codes, that is still walked code by code
    variable walk 2

    # Distance from the target, in codes of the law, within which the predicted code
    # is taken without measuring a neighbour
    # Half a code less 0.1 for the array's nonlinearity, which the code range bench
    # puts well under 0.1 of a step.
    variable decided 0.4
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
# cache_name names a dict of codes already measured, which the search adds to.
proc trim::search {measure target {cache_name {}}} {
    variable bits
    if {$cache_name eq ""} {
        set cache [dict create]
    } else {
        upvar 1 $cache_name cache
    }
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

# Predict the code from the linear period law, then measure around the prediction
# The period falls linearly with the code, so two anchor codes give the law. The
# code nearest the prediction is measured, and kept when the law puts the target
# within decided codes of it. Otherwise the neighbours towards the target are
# measured until two of them hold it and the nearer is kept, and a miss of more
# than walk codes falls back to the binary search.
proc trim::predict {measure target} {
    variable bits
    variable anchors
    variable walk
    variable decided
    set cache [dict create]
    set top [expr {(1 << $bits) - 1}]

    # Fit the period law through the anchors
    lassign $anchors first second
    set period_first [expr {1.0 / [measured $measure $first cache]}]
    set period_second [expr {1.0 / [measured $measure $second cache]}]
    set slope [expr {($period_second - $period_first) / double($second - $first)}]
    if {$slope >= 0.0} {
        error "trim: the period does not fall from code $first to code $second"
    }
    set exact [expr {$first + (1.0 / $target - $period_first) / $slope}]
    set code [expr {min(max(int(round($exact)), 0), $top)}]
    puts [format "trim: law predicts code %.2f for %.6g Hz" $exact $target]

    # Keep the predicted code when the law decides it
    set frequency [measured $measure $code cache]
    set offset [expr {(1.0 / $target - 1.0 / $frequency) / $slope}]
    if {abs($offset) <= $decided || ($offset < 0 && $code == 0) || ($offset > 0 && $code == $top)} {
        puts [format "trim: code %d chosen for %.6g Hz, %.2f codes from the target" $code $target $offset]
        return $code
    }

    # Walk towards the target until a code and its neighbour hold it
    set direction [expr {$offset > 0 ? 1 : -1}]
    for {set steps 1} {$steps <= $walk} {incr steps} {
        set next [expr {$code + $direction}]
        set beyond [measured $measure $next cache]
        if {($beyond - $target) * ($frequency - $target) <= 0.0} {
            if {abs($beyond - $target) < abs($frequency - $target)} {
                set code $next
            }
            puts "trim: code $code chosen for [format %.6g $target] Hz"
            return $code
        }
        if {$next == 0 || $next == $top} {
            puts "trim: code $next chosen for [format %.6g $target] Hz at the end of the range"
            return $next
        }
        set code $next
        set frequency $beyond
    }
    puts "trim: the prediction missed by more than $walk codes and fell back to the binary search"
    return [search $measure $target cache]
}
