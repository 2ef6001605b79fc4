# Bytes of MOSFET lut files (format 4 or 5): file, header, payload and each
# parameter's block (its int32 length and range-coded bytes), and the
# predictor of each block (format 5).
# usage: tclsh tools/lut_blocks.tcl FILE.lut ...
foreach path $argv {
    set f [open $path rb]
    set d [read $f]
    close $f
    set pos [string first "\npayload " $d]
    set eol [string first \n $d [expr {$pos + 1}]]
    set head [string range $d 0 $pos-1]
    set raw [zlib decompress [string range $d [expr {$eol + 1}] end]]
    regexp -line {^format apexgrid-lut (\S+)$} $head -> ver
    regexp -line {^rows (\d+)$} $head -> rows
    regexp -line {^params (.*)$} $head -> params
    set modes {}
    if {[regexp -line {^predictor (.*)$} $head -> modes]} { set modes [lindex $modes 0] }
    set p [expr {4 * $rows}]
    set out {}
    foreach n [lindex $params 0] {
        binary scan $raw @${p}i len
        lappend out "$n [expr {4 + $len}][expr {[dict exists $modes $n] ? " ([dict get $modes $n])" : ""}]"
        incr p [expr {4 + $len}]
    }
    puts "[file tail $path]: format $ver, file [string length $d], header [string length $head], payload [expr {[string length $d] - $eol - 1}]"
    puts "  [join $out {, }]"
}
