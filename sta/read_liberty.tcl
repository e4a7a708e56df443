# KISETTA_LIBERTY holds one Liberty path per line
set count 0
foreach path [split [string trim $::env(KISETTA_LIBERTY)] "\n"] {
    read_liberty $path
    incr count
}
puts "kisetta libraries read: $count"
