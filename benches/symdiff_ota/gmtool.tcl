# Gm against the sizing tool's prediction

proc fail {message} {
    puts stderr "gmtool: $message"
    exit 1
}

# Take a decimal number and refuse anything else, Inf and NaN included
proc number {text what} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]} {
        fail "$what is not a number: \"$text\""
    }
    set value [expr {double($text)}]
    if {abs($value) > 1.7976931348623157e308} {
        fail "$what is not a finite number: \"$text\""
    }
    return $value
}

proc slurp {path what} {
    if {![file isfile $path] || ![file readable $path]} {
        fail "$what $path is missing or unreadable"
    }
    if {[catch {
        set channel [open $path r]
        set text [read $channel]
        close $channel
    } message]} {
        fail "$what $path cannot be read: $message"
    }
    return $text
}

# Find the one value under a key, reading the dict as a list to see repeats
proc entry {table key label where} {
    if {[catch {dict size $table}]} {
        fail "$where is not a Tcl dict"
    }
    set values {}
    foreach {name value} $table {
        if {$name eq $key} {
            lappend values $value
        }
    }
    if {[llength $values] == 0} {
        fail "$where holds no $label"
    }
    if {[llength $values] > 1} {
        fail "$where holds $label [llength $values] times"
    }
    return [lindex $values 0]
}

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh benches/symdiff_ota/gmtool.tcl PARAMETER_FILE"
    exit 2
}
set parameter_file [lindex $argv 0]

# Check the run's settings
foreach name {SIGNOFF_DIR SIGNOFF_PROCESS SIGNOFF_TEMP} {
    if {![info exists env($name)] || $env($name) eq ""} {
        fail "$name is not set"
    }
}
set process $env(SIGNOFF_PROCESS)
set temp_text $env(SIGNOFF_TEMP)
set temp [number $temp_text SIGNOFF_TEMP]

# Take the measured Gm from the deck's log
set log [file join $env(SIGNOFF_DIR) run.log]
set found {}
foreach line [split [slurp $log "run log"] \n] {
    if {[regexp {^\s*gm0_ns\s*=\s*(.*?)\s*$} $line -> value]} {
        lappend found $value
    }
}
if {[llength $found] == 0} {
    fail "the run printed no gm0_ns in $log"
}
if {[llength $found] > 1} {
    fail "the run printed gm0_ns [llength $found] times in $log: [join $found {, }]"
}
set measured [number [lindex $found 0] "measured gm0_ns"]

# Read the parameter file less its comment lines
set kept {}
foreach line [split [slurp $parameter_file "parameter file"] \n] {
    if {[string index $line 0] ne "#"} {
        lappend kept $line
    }
}
set parameters [join $kept \n]

# Look up the process
set where "parameter file $parameter_file"
set predictions [entry $parameters gm0_ns gm0_ns $where]
set by_temp [entry $predictions $process "prediction for process $process" "gm0_ns in $where"]

# Look up the temperature by value, so 27 and 27.0 match
set where "gm0_ns $process in parameter file $parameter_file"
if {[catch {dict size $by_temp}]} {
    fail "$where is not a Tcl dict"
}
set matches {}
foreach {key value} $by_temp {
    if {[number $key "temperature \"$key\" in $where"] == $temp} {
        lappend matches $value
    }
}
if {[llength $matches] == 0} {
    fail "$where holds no prediction at $temp_text C"
}
if {[llength $matches] > 1} {
    fail "$where holds [llength $matches] predictions at $temp_text C: [join $matches {, }]"
}
set predicted [number [lindex $matches 0] "predicted gm0_ns for $process at $temp_text C"]
if {$predicted <= 0} {
    fail "predicted gm0_ns for $process at $temp_text C is not positive: [lindex $matches 0]"
}

# Print the error against the prediction
puts "gmtool: measured $measured nS, predicted $predicted nS at $process and $temp_text C"
puts [format "gm_error_pct = %.4f" [expr {100.0 * ($measured - $predicted) / $predicted}]]
