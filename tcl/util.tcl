# util: file helpers shared by the stages.
namespace eval util {
    proc write_file {path text} {
        set f [open $path w]
        puts -nonewline $f $text
        close $f
    }
    # files: dict relative path -> text, written under dir (folders made as needed)
    proc write_files {dir files} {
        dict for {rel text} $files {
            set path [file join $dir $rel]
            file mkdir [file dirname $path]
            write_file $path $text
        }
    }
    # the rows of a tab-separated table (blank and "#" lines skipped), each a list of ncol fields;
    # a row of another width is an error of who (the namespace that reads the table)
    proc read_tsv {path ncol who} {
        set rows {}
        foreach line [split [read_file $path] \n] {
            if {[string trim $line] eq "" || [string index $line 0] eq "#"} continue
            set f [split $line \t]
            if {[llength $f] != $ncol} { error "$who: $path: expected $ncol tab-separated fields: $line" }
            lappend rows $f
        }
        return $rows
    }
    proc read_file {path} {
        if {![file exists $path]} { error "missing file: $path" }
        set f [open $path r]
        set t [read $f]
        close $f
        return $t
    }
    # engineering format with unit
    proc eng {v unit} {
        if {$v == 0} { return "0 $unit" }
        foreach {exp pre} {12 T 9 G 6 M 3 k 0 {} -3 m -6 u -9 n -12 p -15 f -18 a} {
            if {abs($v) >= pow(10, $exp) * 0.9999} {
                return "[format %.4g [expr {$v / pow(10, $exp)}]] $pre$unit"
            }
        }
        return "[format %.4g $v] $unit"
    }
}
