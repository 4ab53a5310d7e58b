# Tintap core layout
set here [file dirname [file normalize [info script]]]
foreach part {resistors mirrors} {
    if {[file exists $here/$part.tcl]} { source $here/$part.tcl }
}
quit -noprompt
