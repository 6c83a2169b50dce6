# Reads the library named by OTIS_LIBERTY and prints its name and cell count
read_liberty $::env(OTIS_LIBERTY)
foreach library [get_libs *] {
  puts "library [get_name $library] cells [llength [get_lib_cells [get_name $library]/*]]"
}
exit
