# A figure that cannot be given is an Error line, and the run then exits with status 1.

set failed 0

proc fail {message} {
  global failed
  puts "Error: gipicap: $message"
  set failed 1
}

proc finish {} {
  global failed
  exit [expr {$failed ? 1 : 0}]
}

# a figure that is a finite number no less than zero, else the reason it is not
proc figure_fault {value} {
  if {![string is double -strict $value]} { return "'$value' is not a number" }
  if {[catch {expr {$value * 0.0}}]} { return "'$value' is not finite" }
  if {$value < 0} { return "'$value' is negative" }
  return ""
}

proc net_of {pin} {
  return [get_full_name [get_nets -of_objects $pin]]
}

# the top-level ports on the net of pin
proc ports_on_net_of {pin} {
  set names {}
  foreach port [get_ports -quiet -of_objects [get_nets -of_objects $pin]] { lappend names [get_full_name $port] }
  return $names
}

# Ceff of each output edge, in the library's capacitance unit, from report_dcalc's pi model line.
# Two arcs to one output edge would leave the Ceff ambiguous, so they fail.
proc edge_ceffs {from to} {
  sta::redirect_string_begin
  set status [catch {report_dcalc -from $from -to $to -max -digits 9} message]
  set text [sta::redirect_string_end]
  if {$status} { error $message }

  set ceffs [dict create]
  set arcs [dict create]
  set edge ""
  foreach line [split $text "\n"] {
    if {[regexp {^\S+ [\^v] -> \S+ ([\^v])$} $line -> to]} {
      set edge [expr {$to eq "^" ? "rise" : "fall"}]
      if {[dict exists $arcs $edge]} { error "two arcs of $from -> $to reach the $edge output" }
      dict set arcs $edge 1
    } elseif {[regexp {^Pi model .*, Ceff=(\S+)$} $line -> ceff]} {
      if {$edge eq ""} { error "a pi model before any arc of $from -> $to" }
      dict set ceffs $edge $ceff
      set edge ""
    }
  }
  return $ceffs
}

# REQUEST

if {![info exists env(GIPICAP_DCALC)]} {
  fail "GIPICAP_DCALC names no request"
  finish
}
if {[catch {source $env(GIPICAP_DCALC)} message]} {
  fail "request $env(GIPICAP_DCALC): $message"
  finish
}
foreach name {liberty_files verilog_file design spef_file input_slew nets} {
  if {![info exists $name]} { fail "request $env(GIPICAP_DCALC) sets no $name" }
}
if {$failed} { finish }
if {[figure_fault $input_slew] ne "" || $input_slew == 0} { fail "input slew '$input_slew' is not a positive number" }
foreach entry $nets {
  if {[llength $entry] != 6} { fail "request entry '$entry' is not {net instance related_pin pin {sinks} {edges}}" }
}
if {$failed} { finish }

# Ceff is read in the library's capacitance unit, so every library must be in ns and pF.
foreach lib $liberty_files {
  if {[catch {open $lib r} channel]} {
    fail "cannot read $lib"
    continue
  }
  set text [read $channel]
  close $channel
  if {![regexp -nocase {time_unit\s*:\s*"?1ns"?\s*;} $text]
      || ![regexp -nocase {capacitive_load_unit\s*\(\s*1\s*,\s*"?pf"?\s*\)} $text]} {
    fail "$lib is not in ns and pF"
  }
}
if {$failed} { finish }

# DESIGN

foreach lib $liberty_files { read_liberty $lib }
read_verilog $verilog_file
link_design $design
read_spef $spef_file
# get_property times in ns
set_cmd_units -time ns -capacitance pF
set_delay_calculator dmp_ceff_elmore
# OpenSTA leaves clear and preset arcs out of delay calculation unless asked.
set sta_preset_clear_arcs_enabled 1

# Every other arc of the instance to the pin is disabled, because the pin's slew is the
# largest over the arcs that reach it.
foreach entry $nets {
  lassign $entry net instance related_pin pin sinks edges
  set related [get_pins -quiet $instance/$related_pin]
  if {[llength $related] != 1} {
    fail "net $net: no pin $instance/$related_pin"
    continue
  }
  set_assigned_transition $input_slew $related
  foreach arc [get_timing_edges -to $instance/$pin] {
    set from [get_property [get_property $arc from_pin] lib_pin_name]
    if {$from ne $related_pin} { set_disable_timing -from $from -to $pin [get_cells $instance] }
  }
}

# FIGURES

foreach entry $nets {
  lassign $entry net instance related_pin pin sinks edges
  set from $instance/$related_pin
  set to $instance/$pin

  # pins and edges
  set status [catch {
    set driver [get_pins -quiet $to]
    if {[llength $driver] != 1} { error "no pin $to" }
    if {[net_of $driver] ne $net} { error "$to is on net [net_of $driver]" }
    set arc [get_timing_edges -from $from -to $to]
    if {[llength $arc] != 1} { error "no timing edge $from -> $to" }
    set ceffs [edge_ceffs $from $to]

    set sink_pins {}
    set wires {}
    foreach sink $sinks {
      set sink_pin [get_pins -quiet $sink]
      if {[llength $sink_pin] == 0} {
        # get_pins finds no top-level port, and get_nets takes none
        set sink_pin [get_ports -quiet $sink]
        if {[llength $sink_pin] != 1} { error "no sink pin $sink, nor a port of that name" }
        if {[lsearch -exact [ports_on_net_of $driver] $sink] < 0} { error "sink port $sink is not on net $net" }
      } else {
        if {[llength $sink_pin] != 1} { error "no sink pin $sink" }
        if {[net_of $sink_pin] ne $net} { error "sink $sink is on net [net_of $sink_pin]" }
      }
      set wire [get_timing_edges -from $to -to $sink]
      if {[llength $wire] != 1} { error "no wire edge $to -> $sink" }
      lappend sink_pins $sink_pin
      lappend wires $wire
    }
  } message]
  if {$status} {
    fail "net $net: $message"
    continue
  }

  # get_property gives a delay of 0 for an output edge that no arc reaches, so an edge
  # stands only with its own arc and pi model in report_dcalc
  foreach edge $edges {
    set where "net $net edge $edge"
    if {![dict exists $ceffs $edge]} {
      fail "$where driver: report_dcalc gives no Ceff"
      continue
    }
    set delay [get_property $arc delay_max_$edge]
    set slew [get_property $driver slew_max_$edge]
    set ceff [dict get $ceffs $edge]
    set good 1
    foreach {name value} [list delay $delay slew $slew ceff $ceff] {
      set fault [figure_fault $value]
      if {$fault ne ""} {
        fail "$where driver: $name $fault"
        set good 0
      }
    }
    if {!$good} { continue }
    puts "gipicap net=$net edge=$edge point=driver delay=$delay slew=$slew ceff=$ceff"

    # each sink: the gate delay plus its wire delay
    set k 0
    foreach sink_pin $sink_pins wire $wires {
      incr k
      set wire_delay [get_property $wire delay_max_$edge]
      set sink_slew [get_property $sink_pin slew_max_$edge]
      set good 1
      foreach {name value} [list "wire delay" $wire_delay slew $sink_slew] {
        set fault [figure_fault $value]
        if {$fault ne ""} {
          fail "$where sink$k: $name $fault"
          set good 0
        }
      }
      if {!$good} { continue }
      puts [format "gipicap net=%s edge=%s point=sink%d delay=%.6f slew=%s" $net $edge $k \
              [expr {$delay + $wire_delay}] $sink_slew]
    }
  }
}

finish
