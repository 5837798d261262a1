# ----------------------------------------------------------------------------
# read_libs.tcl: OpenSTA reads every written Liberty cleanly
# ----------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
set libs [lsort [glob -nocomplain -directory $root build/lib/*/*.lib]]

if {[llength $libs] == 0} {
  puts "read_libs: FAIL, no Liberty found under build/lib/*/"
  exit 1
}

# read each library on its own log
# A clean read prints nothing, so every line in the log counts as a message.
# A syntax error is raised as a Tcl error and does not reach the log.
set failed 0
foreach lib $libs {
  set name   [string range $lib [string length $root/] end]
  set corner [file tail [file dirname $lib]]
  set log    $root/build/sta/$corner/[file rootname [file tail $lib]].log
  file mkdir [file dirname $log]

  log_begin $log
  set status [catch {read_liberty $lib} result]
  log_end

  set channel [open $log r]
  set messages [lsearch -all -inline -not -regexp [split [read $channel] "\n"] {^\s*$}]
  close $channel
  if {$status != 0} {
    lappend messages $result
  }

  if {[llength $messages] == 0} {
    puts "ok    $name"
  } else {
    puts "FAIL  $name"
    foreach message $messages {
      puts "      $message"
    }
    incr failed
  }
}

# every file must have become a library
set loaded [llength [get_libs -quiet *]]
if {$failed == 0 && $loaded != [llength $libs]} {
  puts "read_libs: FAIL, [llength $libs] files read but $loaded libraries loaded"
  exit 1
}

if {$failed > 0} {
  puts "read_libs: FAIL, $failed of [llength $libs] libraries with messages"
  exit 1
}
puts "read_libs: PASS, [llength $libs] Liberty files read with no message"
