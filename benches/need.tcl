# Sign-off's environment for command benches

# The value of environment variable name; a bench that runs without it stops, naming itself ($::who)
proc need {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        puts stderr "$::who: $name is not set"
        exit 2
    }
    return $::env($name)
}
