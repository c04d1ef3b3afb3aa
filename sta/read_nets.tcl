# Reads one set of nets with the written library and the cells left out of it, which still drive
# and receive nets of the sets: NETS_CORNER and NETS_SET name it.
set corner $::env(NETS_CORNER)
set set $::env(NETS_SET)
foreach lib [lsort [glob -nocomplain liberty/$corner/*.lib left-out/$corner/*.lib]] {
  read_liberty $lib
}
read_verilog tests/cases/nets/$corner/$set.v
link_design nets_$set
read_spef tests/cases/nets/$corner/$set.spef
report_parasitic_annotation -report_unannotated
