#!/usr/bin/env tclsh
# The cross-check's measurement cache (xmeas::measure_cached) is reused on content, never on file
# dates. On a scratch results folder (build/tests_xcache/) with a facts file and a waveform file,
# and xmeas::measure counted (it stands in for the measurement: what is tested is the reuse):
#   first call                                              -> measured
#   second call                                             -> reused
#   the waveform touched to a date after the cache, same bytes -> reused   (the former "newer than
#                                                                           every file" rule measured)
#   one byte of the facts file changed, date kept before the cache -> measured (the former rule reused)
#   the folder copied elsewhere (every date new)            -> reused
#   tclsh tests/xmeas_cache.tcl
set root [file dirname [file dirname [file normalize [info script]]]]
set ::ivtrak_nomain 1
source [file join $root tcl ivtrak.tcl]
set dir [file join $root build tests_xcache r]
file delete -force [file dirname $dir]
file mkdir $dir
util::write_file [file join $dir xhold_tt.txt] "# xhold_tt.txt\ntclk_s 5e-09\nvdd_v 1.4\n"
util::write_file [file join $dir xhold_tt.wave] "time v(outp)\n0 0.25\n1e-09 0.26\n"
# the results an hour old: every cache written below is newer
foreach f [glob -directory $dir *] { file mtime $f [expr {[clock seconds] - 3600}] }
set calls 0
rename xmeas::measure xmeas::measure_real
proc xmeas::measure {d} { incr ::calls; return [list figure $::calls] }
set failures 0
proc expect {what want} {
    global calls failures last
    set before $calls
    set got [xmeas::measure_cached $::dir]
    set did [expr {$calls > $before ? "measured" : "reused"}]
    if {$did eq $want} { puts "ok   $what: $did ($got)" } else { puts "FAIL $what: $did, want $want"; incr failures }
}
proc sha {f} { return [lindex [exec sha256sum $f] 0] }
set cache [file join $dir xmeas.dict]
expect "first call" measured
expect "second call" reused
# the waveform touched to a date after the cache, its bytes unchanged
set w [file join $dir xhold_tt.wave]
set s [sha $w]
file mtime $w [expr {[file mtime $cache] + 3600}]
if {[sha $w] ne $s || [file mtime $w] <= [file mtime $cache]} { puts "FAIL the touch did not move only the date"; incr failures }
expect "waveform touched after the cache, same bytes" reused
# one byte of the facts file changed, its date kept (before the cache's)
set f [file join $dir xhold_tt.txt]
set m [file mtime $f]
set t [util::read_file $f]
util::write_file $f [string replace $t end-1 end-1 5]
file mtime $f $m
if {[file mtime $f] != $m || [file mtime $f] >= [file mtime $cache] || [util::read_file $f] eq $t} {
    puts "FAIL the edit did not keep the date or did not change the bytes"; incr failures
}
expect "one byte of the facts file changed, date kept" measured
expect "after that measurement" reused
# the folder copied (every date new, the cache included)
set copy [file join [file dirname $dir] copy]
file copy $dir $copy
set dir $copy
expect "folder copied elsewhere" reused
if {$failures} { puts "XMEAS CACHE: FAIL ($failures)"; exit 1 }
puts "XMEAS CACHE: PASS (the cross-check cache follows content, not dates)"
