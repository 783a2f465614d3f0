# Charge amplifier core extraction

set gds [file normalize build/gds/rdo_amp.gds]
set out [file normalize build/layout/rdo_amp.spice]
file mkdir build/layout/extract
cd build/layout/extract
drc off

# Flatten the layout under the core's own name
gds read $gds
load rdo_amp
cellname rename rdo_amp rdo_amp_rows
flatten rdo_amp
load rdo_amp
select top cell

# Extract devices and coupling capacitance
# Parallel fingers are merged, so the benches simulate about 170 devices
# instead of 630.
extract do local
extract no resistance
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice merge aggressive
extract all
ext2spice -o $out.raw

# Write each merged transistor as one device of nf fingers
# The kit scales mismatch by the device's own w and l, so a finger repeated
# with m would draw one finger's mismatch for the whole device.
set file [open $out.raw]
set lines [split [read $file] "\n"]
close $file
set file [open $out w]
foreach line $lines {
  if {[regexp {^X.*sky130_fd_pr__[np]fet.* M=(\d+)} $line -> count]} {
    regsub { M=\d+} $line "" line
    foreach key {w ad as pd ps} {
      if {[regexp " $key=(\[0-9.e+-\]+)" $line -> value]} {
        regsub " $key=\[0-9.e+-\]+" $line " $key=[expr {$value * $count}]" line
      }
    }
    append line " nf=$count"
  }
  puts $file $line
}
close $file
puts "extract: wrote $out"
quit -noprompt
