namespace eval pins {
    variable inputs  {rst_n start tm short k_word k_load vin}
    variable outputs {busy 1 done 1 upper 12 lower 6 result 22}   ;# pin and width
    variable signed  {upper lower result}
    variable backend ""
    variable channel ""
    variable record  {}
    variable source  ""
}

# BACK ENDS
# The model runs in vvp behind a pipe, one command and one reply a line.
proc pins::openModel {vvp args} {
    variable backend
    variable channel
    variable source
    pins::close
    if {![file exists $vvp]} { error "no model build at $vvp" }
    set channel [open |[list vvp -n $vvp {*}$args 2>@1] r+]
    fconfigure $channel -buffering line -translation lf
    set backend model
    set source $vvp
}

# A record holds the reads of one die in order, as pin and value pairs, with
# one step of the procedure a line. Drives and clocks are taken without a check.
proc pins::openRecord {path} {
    variable backend
    variable record
    variable source
    pins::close
    set file [open $path r]
    set text [read $file]
    ::close $file
    set record {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[regexp {^\s*(#|$)} $line]} continue
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] % 2} { lappend words "" }
        foreach {pin value} $words { lappend record [list $number $pin $value] }
    }
    set backend record
    set source $path
}

proc pins::close {} {
    variable backend
    variable channel
    if {$backend eq "model"} {
        set pipe $channel
        set channel ""
        set backend ""
        # Half-close, so the model sees the end of its input, then drain what it
        # prints on the way out to avoid a broken pipe.
        ::close $pipe write
        read $pipe
        ::close $pipe
    }
    set backend ""
}

# Sends one command and returns its reply.
proc pins::Transfer {command} {
    variable backend
    variable channel
    variable record
    variable source
    switch -- $backend {
        model {
            puts $channel $command
            if {[gets $channel reply] < 0} { error "model $source ended at '$command'" }
            if {[string match "error *" $reply]} { error "model $source: [string range $reply 6 end] at '$command'" }
            return $reply
        }
        record {
            if {![string match "read *" $command]} { return ok }
            set pin [lindex $command 1]
            if {[llength $record] == 0} { error "record $source ends before the read of $pin" }
            set record [lassign $record entry]
            lassign $entry number recordedPin value
            if {$recordedPin ne $pin} {
                error "record $source line $number holds $recordedPin where $pin is read"
            }
            return "$pin $value"
        }
        default { error "no pin back end is open" }
    }
}

# PIN ACCESS
proc pins::drive {pin value} {
    variable inputs
    if {$pin ni $inputs} { error "no input pin $pin" }
    if {$pin eq "vin" ? ![string is double -strict $value] : ![string is entier -strict $value]} {
        error "$pin cannot take '$value'"
    }
    Transfer "set $pin $value"
    return
}

# A cycle runs from one falling edge of clk to the next, so the inputs change half a
# period ahead of p1's rising edge, which takes them.
proc pins::clock {cycles} {
    if {![string is entier -strict $cycles] || $cycles < 0} { error "cannot clock '$cycles' cycles" }
    Transfer "clock $cycles"
    return
}

# Values arrive as binary of the pin's own width, so a short value is caught.
proc pins::sense {pin} {
    variable outputs
    variable signed
    if {![dict exists $outputs $pin]} { error "no output pin $pin" }
    set width [dict get $outputs $pin]
    set reply [Transfer "read $pin"]
    if {![regexp {^(\S+) (.*)$} $reply -> name bits] || $name ne $pin} {
        error "read of $pin gave '$reply'"
    }
    if {[regexp -nocase {^[01xz]+$} $bits] && [regexp -nocase {[xz]} $bits]} {
        error "$pin reads an unknown value '$bits'"
    }
    if {![regexp {^[01]+$} $bits]} { error "$pin reads '$bits', not a binary value" }
    if {[string length $bits] != $width} {
        error "$pin reads [string length $bits] bits where it has $width"
    }
    scan $bits %b value
    if {$pin in $signed && [string index $bits 0]} { incr value [expr {-(1 << $width)}] }
    return $value
}
