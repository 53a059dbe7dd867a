namespace eval files {}

proc files::fail {message} {
    return -code error -errorcode {FILES FAIL} $message
}

proc files::read_file {path} {
    if {![file isfile $path]} {
        fail "no file $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc files::write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}
