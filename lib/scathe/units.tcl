# Values with units, as users write them: 41mV, 20ps, 1.44fF, 16fC, 0.7V, 25C, 1e12/cm2.
# Every command option that carries a physical quantity is read by `value` (or `values` for a
# list) with a kind from the one table below, which gives its unit, plausible range and example;
# no command states a unit or a range of its own. A bare number is an error, never read in a
# default unit: read as SI, `measure_delay -slew 20` is a 20 s edge and a 72130 s transient.
#
# The rule (printed by `help units`):
# - A unit is required. Only 0 may be written bare (0 is 0 in every unit), where the option's
#   range holds 0.
# - The last letter is the unit (V s F C A), what stands before it the prefix (f p n u m k).
#   Both match without case (41mv, 20PS, 1.44ff), except m: lower-case m is milli, and an
#   upper-case M (mega, which no quantity here is) is refused with a message, never guessed.
#   So 1.44f is 1.44 F (farad), not femto. µ is read as u.
# - A temperature is in degrees Celsius, written 25C or -40C, with no prefix.
# - An interface-trap density is per cm^2: 1e12/cm2, 1e12/cm^2, 1e12cm^-2 or 1e12cm-2.
# - Values come back in SI (V, s, F, C, A); a temperature in C, a density in cm^-2.

namespace eval scathe::units {
    # m (milli) is matched by case in `read`.
    variable prefix {f 1e-15 p 1e-12 n 1e-9 u 1e-6 k 1e3}
    variable unit_word {V voltage s time F capacitance C charge A current degC temperature /cm2 density}
    # Units messages show a value in: scale and text.
    variable show {ps {1e-12 ps} fF {1e-15 fF} mV {1e-3 mV} V {1 V} fC {1e-15 fC} C {1 C} /cm2 {1 cm^-2}}

    # Kinds of quantity: unit, plausible range min..max (an end listed in `open` is excluded),
    # the unit a message shows the value in, an example, and why the range is that range.
    variable kinds {
        slew        {unit s    min 0.1ps   max 10ns     show ps   example 20ps     why "the header's grids span 5..320 ps; 0.1 ps is sharper than any driver, 10 ns slower than any on-chip edge at 7 nm"}
        load        {unit F    min 0.01fF  max 10pF     show fF   example 1.44fF   why "0.01 fF is about a tenth of one fin's gate; 10 pF is more than any standard cell drives"}
        wire_load   {unit F    min 0       max 10pF     show fF   example 1fF      why "a net may have no wire; 10 pF as for a load"}
        shift       {unit V    min 0       max 200mV    show mV   example 41mV     why "0 is fresh; end of life is 77 mV in Impact of NBTI on Increasing the Susceptibility of FinFET to Radiation, section III.B; 200 mV leaves room for harsher stress"}
        aged_shift  {unit V    min 0       max 200mV    show mV   example 41mV     open min why "as shift; a report that always holds the fresh row wants ages above 0"}
        density     {unit /cm2 min 0       max 2e12/cm2 show /cm2 example 1e12/cm2 why "the span of the table (same paper, section III.B) that maps a trap density to a shift"}
        supply      {unit V    min 0       max 1.2V     show V    example 0.7V     open min why "the kit's corners are 0.63..0.77 V; above 1.2 V the 7 nm devices are far outside their rating"}
        temperature {unit degC min -100C   max 200C     show C    example 25C      why "the kit is rated -40..125 C (set_corner flags results outside it extrapolated); beyond -100..200 C no standard cell operates"}
        charge      {unit C    min 0.01fC  max 1000fC   show fC   example 16fC     why "0.01 fC is the default Qcrit resolution; 1 pC is over 200 times the 4.2 fC of the heavy-ion strike in the FinFET paper, section IV.B"}
        resolution  {unit C    min 0.001fC max 10fC     show fC   example 0.01fC   why "0.001 fC is about 6 electrons; coarser than 10 fC says nothing about Qcrit values of a few fC"}
        ceiling     {unit C    min 0.1fC   max 1000fC   show fC   example 80fC     why "search ceiling, 80 fC by default; Qcrit of the kit's storage nodes is a few fC; 1 pC as for a strike charge"}
        qs          {unit C    min 0.01fC  max 100fC    show fC   example 1fC      why "the charge collection efficiency of SER ~ exp(-Qcrit/Qs), 1 fC by default; two decades either side"}
        pulse_rise  {unit s    min 0.1ps   max 1ns      show ps   example 1ps      why "strike-current rise constant; 1 ps is the typical value of Soft error hardening enhancement analysis of NBTI tolerant Schmitt trigger circuit, section 3.1; a decade below, 1 ns above"}
        pulse_fall  {unit s    min 1ps     max 10ns     show ps   example 50ps     why "strike-current fall constant; 50 ps is the typical value of the same section; 10 ns bounds the decks' stop time"}
        period      {unit s    min 10ps    max 100ns    show ps   example 500ps    why "no flop-to-flop path of the kit fits in 10 ps; 100 ns (10 MHz) is slower than any use and bounds sim_path's transient"}
        strike_time {unit s    min 0       max 100ns    show ps   example 400ps    why "after the launch edge, within the longest period"}
    }
}

# read TEXT UNIT CMD LABEL EXAMPLE -> value of TEXT, written with UNIT (V s F C A, degC or /cm2),
# in SI. Messages name the command and the option (LABEL) and show EXAMPLE. No range check.
proc scathe::units::read {text unit cmd label example} {
    variable prefix
    variable unit_word
    set word [dict get $unit_word $unit]
    set t [string map {µ u} [string trim $text]]
    if {[string is double -strict $t]} {
        if {$t == 0} { return 0.0 }
        set base [dict get {V volts s seconds F farads C coulombs A amperes degC "degrees Celsius" /cm2 "per cm^2"} $unit]
        scathe_error 112 "${cmd}: $label $t has no unit (a bare number is not taken as $base); write a $word with its unit, such as $example."
    }
    if {![regexp {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?)\s*(\S+)$} $t -> num suf]} {
        scathe_error 110 "${cmd}: cannot read $label '$text' as a $word; write a number and its unit, such as $example."
    }
    switch -- $unit {
        /cm2 {
            if {![regexp -nocase {^(/cm\^?2|cm\^?-2)$} $suf]} {
                scathe_error 111 "${cmd}: $label $text has unit '$suf', expected a density per cm^2; write for example $example (or 1e12cm^-2)."
            }
            return [expr {double($num)}]
        }
        degC {
            if {$suf ni {C c}} {
                scathe_error 111 "${cmd}: $label $text has unit '$suf', expected a temperature in degrees Celsius, written with C and no prefix, such as $example."
            }
            return [expr {double($num)}]
        }
    }
    set u [string index $suf end]
    set pre [string range $suf 0 end-1]
    if {[string length $pre] > 1 || ![string equal -nocase $u $unit]} {
        set what ""
        foreach {sym w} $unit_word { if {[string length $pre] <= 1 && [string equal -nocase $u $sym]} { set what " (a $w)" } }
        if {$pre eq "" && ([dict exists $prefix [string tolower $u]] || $u in {m M})} { set what " (a prefix without its unit)" }
        scathe_error 111 "${cmd}: $label $text has unit '$suf'$what, expected a $word in $unit; write for example $example."
    }
    switch -- $pre {
        "" { return [expr {double($num)}] }
        m  { return [expr {$num * 1e-3}] }
        M  { scathe_error 114 "${cmd}: $label $text: upper-case M is mega, which no $word here is; write m for milli (${num}m$unit)." }
    }
    set p [string tolower $pre]
    if {![dict exists $prefix $p]} {
        scathe_error 110 "${cmd}: $label $text has prefix '$pre', not one of f p n u m k; write for example $example."
    }
    return [expr {$num * [dict get $prefix $p]}]
}

# parse_quantity TEXT UNIT ?CMD? -> value in SI; a unit is required, no range (the shipped
# Liberty header's units, 1ps and 1ff, are read with it).
proc scathe::units::parse_quantity {text unit {cmd ""}} {
    return [read $text $unit $cmd value "1[dict get {V mV s ps F fF C fC A uA} $unit]"]
}

# kind NAME -> the kind's dict with min_si and max_si added.
proc scathe::units::kind {name} {
    variable kinds
    if {![dict exists $kinds $name]} { error "scathe::units: no quantity kind '$name'" }
    set k [dict get $kinds $name]
    foreach e {min max} { dict set k ${e}_si [read [dict get $k $e] [dict get $k unit] units $e [dict get $k example]] }
    if {![dict exists $k open]} { dict set k open {} }
    return $k
}

# range_text NAME -> "0.1ps..10ns", or "0..1.2V, 0 excluded".
proc scathe::units::range_text {name} {
    set k [kind $name]
    set s "[dict get $k min]..[dict get $k max]"
    foreach e [dict get $k open] { append s ", [dict get $k $e] excluded" }
    return $s
}

# value CMD OPT TEXT KIND -> SI value of an option, after the unit and range checks of KIND.
proc scathe::units::value {cmd opt text kind} {
    variable show
    set k [kind $kind]
    set ex [dict get $k example]
    set v [read $text [dict get $k unit] $cmd $opt $ex]
    # An end matches within rounding (10000ps is 10ns), an open end is excluded beyond it.
    set lo [dict get $k min_si]
    set hi [dict get $k max_si]
    set tlo [expr {1e-9 * abs($lo)}]
    set thi [expr {1e-9 * abs($hi)}]
    set below [expr {"min" in [dict get $k open] ? $v <= $lo + $tlo : $v < $lo - $tlo}]
    set above [expr {"max" in [dict get $k open] ? $v >= $hi - $thi : $v > $hi + $thi}]
    if {$below || $above} {
        lassign [dict get $show [dict get $k show]] scale stext
        set note ""
        if {[dict get $k unit] eq "F" && [regexp {[0-9.]\s*[fF]$} [string trim $text]]} {
            set note "; a lone f is the unit farad, not femto"
        }
        scathe_error 113 "${cmd}: $opt [string trim $text] (read as [format %g [expr {$v / $scale}]] $stext$note) is outside the plausible range [range_text $kind]; write a [dict get $scathe::units::unit_word [dict get $k unit]] such as $ex."
    }
    return $v
}

# values CMD OPT LIST KIND ?ALLOW_EMPTY? -> list of SI values, each checked as by `value`.
proc scathe::units::values {cmd opt list kind {allow_empty 0}} {
    if {[catch {llength $list}]} {
        scathe_error 110 "${cmd}: $opt wants a Tcl list of values such as {[dict get [kind $kind] example]}."
    }
    if {![llength $list] && !$allow_empty} {
        scathe_error 115 "${cmd}: $opt is empty; give at least one value, such as {[dict get [kind $kind] example]}."
    }
    return [lmap x $list { value $cmd $opt $x $kind }]
}

# in VALUE SCALE -> number in the given scale (e.g. 1e-12 for ps) with 6 significant digits.
proc scathe::units::in {value scale} {
    return [format %.6g [expr {$value / $scale}]]
}

# help_text -> the rule and every kind with its unit, range and example (for `help units`).
proc scathe::units::help_text {} {
    variable kinds
    set out "Every quantity takes its unit: 20ps, 1.44fF, 41mV, 16fC, 0.7V, 25C, 1e12/cm2. A bare number is an error\n"
    append out "(only 0 may be bare, where the range holds 0). Prefixes f p n u m k and units V s F C A match without\n"
    append out "case (41mv = 41mV), except M: m is milli, upper-case M (mega) is refused. The last letter is the unit:\n"
    append out "1.44f is 1.44 farad. A temperature is in C with no prefix; a trap density is per cm^2 (1e12/cm2, 1e12cm^-2).\n"
    append out "Plausible ranges, checked before any deck is written:\n"
    dict for {name k} $kinds {
        append out [format "  %-12s %-5s %-26s e.g. %-9s %s\n" $name [dict get $k unit] [range_text $name] [dict get $k example] [dict get $k why]]
    }
    return $out
}

# A change in %, "%+.Nf%", to the resolution it was found with: RES (the search step or shown
# resolution) and BASE (the value it changes from) in one unit. One decimal where a step is under
# 0.1% of BASE (clock-to-output: 0.01 ps on 50 ps is 0.02%), none where it is coarser (a 0.05 ps
# step on a 9.5 ps setup is 0.5%; a 0.01 fC step on a 2 fC Qcrit is 0.5%).
proc scathe::units::pct {change_pct res base} {
    set d [expr {100.0 * $res / abs($base) < 0.1 ? 1 : 0}]
    return [format "%+.${d}f%%" $change_pct]
}
